# SKY130 device drawing for the core layout, in integer nanometres

import math

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44),
    "poly": (66, 20), "licon": (66, 44), "polyres": (66, 13),
    "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "via4": (71, 44), "met5": (72, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44), "rpm": (86, 20),
    "capm": (89, 44), "cap2m": (97, 44),
    "met2_text": (69, 5), "boundary": (235, 4),
}

# pitch of the met3 pins that leave a group upwards
PIN_PITCH = 900


def snap(value):
    return int(5 * math.floor(value / 5 + 0.5))


class Canvas:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.index = {key: self.layout.layer(*pair) for key, pair in LAYERS.items()}

    def rect(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((snap(x1), snap(x2)))
        y1, y2 = sorted((snap(y1), snap(y2)))
        self.cell.shapes(self.index[layer]).insert(db.Box(x1, y1, x2, y2))

    def square(self, layer, x, y, size):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def text(self, layer, x, y, string):
        self.cell.shapes(self.index[layer]).insert(db.Text(string, db.Trans(snap(x), snap(y))))

    def via1(self, x, y):
        self.square("via1", x, y, 150)
        self.square("met1", x, y, 320)
        self.square("met2", x, y, 320)

    def via2(self, x, y):
        self.square("via2", x, y, 200)
        self.square("met2", x, y, 380)
        self.square("met3", x, y, 500)

    def via3(self, x, y):
        self.square("via3", x, y, 200)
        self.square("met3", x, y, 500)
        self.square("met4", x, y, 500)

    def vwire(self, layer, x, y1, y2, width):
        self.rect(layer, x - width / 2, y1, x + width / 2, y2)

    def hwire(self, layer, y, x1, x2, width):
        self.rect(layer, x1, y - width / 2, x2, y + width / 2)

    def write(self, path):
        self.layout.write(path)


def spread(start, stop, size, pitch):
    """Centres of as many cuts of size at pitch as fit in [start, stop], the row centred."""
    count = max(1, int((stop - start - size) // pitch) + 1)
    used = size + (count - 1) * pitch
    first = start + (stop - start - used) / 2 + size / 2
    return [snap(first + index * pitch) for index in range(count)]


# MOSFET unit: one diffusion with nf vertical gates
#
# Sources (even columns) run down to a met1 bar, drains (odd columns) up to a met1 bar above
# the poly gate bar, and S, D and G each climb on met2 to the top of the group.

SD = 300  # source or drain column between gates


def fet_extent(length, finger, fingers):
    width = fingers * length + (fingers + 1) * SD
    return {"left": -900, "right": width + 1100, "bottom": -620, "top": finger + 1070}


def draw_fet(canvas, x0, y0, unit, pin_top):
    """Draws one unit with its diffusion's lower-left corner at (x0, y0); returns its pins."""
    length, finger, fingers = unit["l"], unit["wf"], unit["nf"]
    pitch = length + SD
    width = fingers * length + (fingers + 1) * SD

    canvas.rect("diff", x0, y0, x0 + width, y0 + finger)
    canvas.rect("nsdm" if unit["kind"] == "n" else "psdm", x0 - 125, y0 - 125, x0 + width + 125, y0 + finger + 125)
    if unit["lvt"]:
        canvas.rect("lvtn", x0 - 180, y0 - 180, x0 + width + 180, y0 + finger + 180)

    # gates and their bar
    for index in range(fingers):
        left = x0 + SD + index * pitch
        canvas.rect("poly", left, y0 - 130, left + length, y0 + finger + 600)
    canvas.rect("poly", x0 + SD, y0 + finger + 250, x0 + width, y0 + finger + 600)
    contacts = spread(x0 + SD + 80, x0 + width - 80, 170, 340)
    for x in contacts:
        canvas.square("licon", x, y0 + finger + 425, 170)
    canvas.rect("npc", contacts[0] - 185, y0 + finger + 240, contacts[-1] + 185, y0 + finger + 610)
    gate_x = x0 + width + 900
    canvas.rect("li", contacts[0] - 165, y0 + finger + 340, gate_x + 165, y0 + finger + 510)
    canvas.square("mcon", gate_x, y0 + finger + 425, 170)
    canvas.via1(gate_x, y0 + finger + 425)

    # source and drain columns
    cuts = spread(y0 + 60, y0 + finger - 60, 170, 340)
    li_bottom, li_top = cuts[0] - 165, cuts[-1] + 165
    vias = spread(li_bottom, li_top, 170, 360)
    sources, drains = [], []
    for column in range(fingers + 1):
        x = x0 + SD / 2 + column * pitch
        for y in cuts:
            canvas.square("licon", x, y, 170)
        canvas.rect("li", x - 85, li_bottom, x + 85, li_top)
        for y in vias:
            canvas.square("mcon", x, y, 170)
        if column % 2 == 0:
            canvas.rect("met1", x - 115, y0 - 300, x + 115, vias[-1] + 145)
            sources.append(x)
        else:
            canvas.rect("met1", x - 115, vias[0] - 145, x + 115, y0 + finger + 750)
            drains.append(x)

    source_x = x0 - 700
    canvas.rect("met1", source_x - 160, y0 - 620, sources[-1] + 115, y0 - 300)
    canvas.via1(source_x, y0 - 460)
    canvas.rect("met1", drains[0] - 115, y0 + finger + 750, drains[-1] + 115, y0 + finger + 1070)
    drain_x = min(drains, key=lambda x: abs(x - (x0 + width / 2)))
    canvas.via1(drain_x, y0 + finger + 910)

    pins = []
    for x, y, net in ((source_x, y0 - 460, unit["s"]), (drain_x, y0 + finger + 910, unit["d"]), (gate_x, y0 + finger + 425, unit["g"])):
        canvas.vwire("met2", x, y, pin_top + 190, 320)
        pins.append((x, net))
    return pins


def draw_ring(canvas, left, bottom, right, top, kind):
    """A tap ring on the centre line given: p+ taps for the substrate, n+ taps for an n-well."""
    half = 205
    implant = "psdm" if kind == "p" else "nsdm"
    sides = ((left - half, bottom - half, right + half, bottom + half), (left - half, top - half, right + half, top + half),
             (left - half, bottom - half, left + half, top + half), (right - half, bottom - half, right + half, top + half))
    for x1, y1, x2, y2 in sides:
        canvas.rect("tap", x1, y1, x2, y2)
        canvas.rect(implant, x1 - 125, y1 - 125, x2 + 125, y2 + 125)
        canvas.rect("li", x1 + 40, y1 + 40, x2 - 40, y2 - 40)
        canvas.rect("met1", x1 + 40, y1 + 40, x2 - 40, y2 - 40)
    for y in (bottom, top):
        for x in spread(left - half + 120, right + half - 120, 170, 500):
            canvas.square("licon", x, y, 170)
            canvas.square("mcon", x, y, 170)
    for x in (left, right):
        for y in spread(bottom + 400, top - 400, 170, 500):
            canvas.square("licon", x, y, 170)
            canvas.square("mcon", x, y, 170)


def fet_group(canvas, x0, y0, units, kind, gap=600):
    """Units side by side in one tap ring (and one n-well for p units); returns extent and pins."""
    margin = 600
    extents = [fet_extent(unit["l"], unit["wf"], unit["nf"]) for unit in units]
    ring_left = x0 + 205
    x = ring_left + 205 + margin
    y = y0 + 205 + 205 + margin + 620
    places = []
    for extent in extents:
        places.append(x - extent["left"])
        x = places[-1] + extent["right"] + gap
    right_edge = places[-1] + extents[-1]["right"]
    top_edge = y + max(extent["top"] for extent in extents)
    ring = (ring_left, y0 + 205, right_edge + margin + 205, top_edge + margin + 205)
    pin_top = ring[3] + 205 + 600

    pins = []
    for unit, x in zip(units, places):
        pins += draw_fet(canvas, x, y, unit, pin_top)
    supply = "vss" if kind == "n" else "vdd"
    draw_ring(canvas, *ring, "p" if kind == "n" else "n")
    canvas.via1(ring[0], ring[3])
    canvas.vwire("met2", ring[0], ring[3], pin_top + 190, 320)
    pins.append((ring[0], supply))
    if kind == "p":
        canvas.rect("nwell", ring[0] - 605, ring[1] - 605, ring[2] + 605, ring[3] + 605)
    for x, _ in pins:
        canvas.via2(x, pin_top)
    right = ring[2] + 205 + (400 if kind == "p" else 0)
    return {"right": right, "pin_top": pin_top, "pins": pins}


# High-resistance poly: one straight column per resistor
#
# A resistor split into segments would gain a head, and its resistance, per segment, while LVS
# holds the summed length to the schematic's. One column keeps exactly the schematic's two heads.
#
# Resistors in series are joined head to head on met1 (level 1) or met2 (level 2), which lets two
# interdigitated strings cross. A top head leaves on met3 above its own column, a bottom head
# jogs on met2 into the gap on its right and leaves on met3 from there.

HEAD = 2080


def draw_head(canvas, x, width, y_from, y_to):
    """Slotted contacts, li and met1 over one resistor head between y_from and y_to (the slot's span)."""
    slots = spread(x + 80, x + width - 80, 190, 710) if width > 690 else [x + width / 2]
    for cx in slots:
        canvas.rect("licon", cx - 95, y_from, cx + 95, y_to)
    low, high = min(y_from, y_to), max(y_from, y_to)
    canvas.rect("li", x, low - 80, x + width, high + 80)
    columns = spread(x + 40, x + width - 40, 170, 360)
    rows = spread(low + 40, high - 40, 170, 360)
    for cx in columns:
        for cy in rows:
            canvas.square("mcon", cx, cy, 170)
    pad = (columns[0] - 145, rows[0] - 145, columns[-1] + 145, rows[-1] + 145)
    canvas.rect("met1", *pad)
    return pad


def column_gap(width):
    return 1500 if width < 690 else 900


def resistor_group(canvas, x0, y0, columns):
    """columns: dicts with w, l, chain, index, level and optional pin_top, pin_bottom. Returns extent and pins."""
    margin = 600
    ring_left = x0 + 205
    base = y0 + 410 + margin + 3300 + 300
    lefts, x = [], ring_left + 205 + margin + 200
    for column in columns:
        lefts.append(x)
        x += column["w"] + column_gap(column["w"])
    right_edge = x + 200
    tallest = max(column["l"] for column in columns)
    ring = (ring_left, y0 + 205, right_edge + margin + 205, base + tallest + 3300 + margin + 205)
    pin_top = ring[3] + 205 + 600

    pads = {}
    for index, (column, left) in enumerate(zip(columns, lefts)):
        width, length = column["w"], column["l"]
        canvas.rect("poly", left, base - HEAD, left + width, base + length + HEAD)
        canvas.rect("polyres", left, base, left + width, base + length)
        pads[(index, "bottom")] = draw_head(canvas, left, width, base - 2000, base)
        pads[(index, "top")] = draw_head(canvas, left, width, base + length, base + length + 2000)
    first, last = lefts[0], lefts[-1] + columns[-1]["w"]
    canvas.rect("rpm", first - 200, base - HEAD - 200, last + 200, base + tallest + HEAD + 200)
    canvas.rect("psdm", first - 110, base - HEAD - 110, last + 110, base + tallest + HEAD + 110)
    canvas.rect("npc", first - 95, base - HEAD - 95, last + 95, base + tallest + HEAD + 95)

    def centre(index):
        return lefts[index] + columns[index]["w"] / 2

    def head_y(index, side):
        return base + columns[index]["l"] + 1040 if side == "top" else base - 1040

    def jumper(a, b, side):
        level = columns[a]["level"]
        sign = 1 if side == "top" else -1
        origin = base + max(columns[a]["l"], columns[b]["l"]) if side == "top" else base
        if level == 1:
            bar_y = origin + sign * 2540
            for index in (a, b):
                pad = pads[(index, side)]
                canvas.rect("met1", pad[0], head_y(index, side), pad[2], bar_y + sign * 160)
            canvas.hwire("met1", bar_y, centre(a) - 115, centre(b) + 115, 320)
        else:
            bar_y = origin + sign * 3140
            for index in (a, b):
                canvas.via1(centre(index), head_y(index, side))
                canvas.vwire("met2", centre(index), head_y(index, side), bar_y + sign * 160, 320)
            canvas.hwire("met2", bar_y, centre(a) - 160, centre(b) + 160, 320)

    for chain in {column["chain"] for column in columns}:
        order = [place for _, place in sorted((column["index"], place) for place, column in enumerate(columns) if column["chain"] == chain)]
        for step in range(len(order) - 1):
            a, b = sorted((order[step], order[step + 1]))
            jumper(a, b, "top" if step % 2 == 0 else "bottom")

    pins = []
    for index, column in enumerate(columns):
        x = centre(index)
        if column.get("pin_top"):
            y = head_y(index, "top")
            canvas.via1(x, y)
            canvas.via2(x, y)
            canvas.vwire("met3", x, y, pin_top, 400)
            pins.append((x, column["pin_top"]))
        if column.get("pin_bottom"):
            y = head_y(index, "bottom")
            gap_x = lefts[index] + column["w"] + column_gap(column["w"]) / 2
            canvas.via1(x, y)
            canvas.hwire("met2", y, x, gap_x, 320)
            canvas.via2(gap_x, y)
            canvas.vwire("met3", gap_x, y, pin_top, 400)
            pins.append((gap_x, column["pin_bottom"]))
    for x, _ in pins:
        canvas.via2(x, pin_top)

    draw_ring(canvas, *ring, "p")
    canvas.via1(ring[0], ring[3])
    canvas.vwire("met2", ring[0], ring[3], pin_top + 190, 320)
    canvas.via2(ring[0], pin_top)
    pins.append((ring[0], "vss"))
    return {"right": ring[2] + 205, "pin_top": pin_top, "pins": pins}


# MIM capacitors: nx by ny units on one met3 bottom plate under one met4 top plate
#
# With stacked = True a cap_mim_m3_2 unit sits on the met4 over each cap_mim_m3_1 unit, shifted
# right so that the lower unit's via3 strip stays clear of it, and met5 on top joins met3.

def mim_group(canvas, x0, y0, nx, ny, size, top_net, bottom_net, stacked=False):
    gap = 1500
    shift = 3000 if stacked else 0
    pitch = size + gap + shift
    ear = 3300 if stacked else 0
    left = x0 + 300 + ear
    bottom = y0 + 300
    units = [(left + i * pitch, bottom + j * (size + gap)) for i in range(nx) for j in range(ny)]
    capm_right = units[-1][0] + size
    capm_top = units[-1][1] + size
    pin_top = capm_top + 1750

    canvas.rect("met3", left - 300, bottom - 300, capm_right + 300, capm_top + 300)
    for x, y in units:
        canvas.rect("capm", x, y, x + size, y + size)
        for cx in spread(x + 140, x + 1340, 200, 400):
            for cy in spread(y + 140, y + size - 140, 200, 400):
                canvas.square("via3", cx, cy, 200)
        if stacked:
            canvas.rect("cap2m", x + shift, y, x + shift + size, y + size)
            for cx in spread(x + shift + size - 2800, x + shift + size - 350, 800, 1600):
                for cy in spread(y + 350, y + size - 350, 800, 1600):
                    canvas.square("via4", cx, cy, 800)

    plate_right = capm_right + shift + (140 if stacked else 0)
    plate_low = bottom - (140 if stacked else 0)
    plate_high = capm_top + (140 if stacked else 0)
    canvas.rect("met4", left, plate_low, plate_right, plate_high)

    # pins: bottom plate on a met3 tab at the left, top plate through via3 at the right
    bottom_x = left - 50
    canvas.rect("met3", left - 300, capm_top, left + 200, pin_top + 250)
    top_x = plate_right - 250
    canvas.rect("met4", top_x - 250, plate_high - 10, top_x + 250, pin_top + 250)
    canvas.via3(top_x, pin_top)
    canvas.square("met3", top_x, pin_top, 500)

    if stacked:
        canvas.rect("met5", left + shift, bottom, capm_right + shift, capm_top)
        ear_x = left - 300 - 1800
        ear_y = bottom + 2000
        canvas.rect("met3", left - 300 - 3000, ear_y - 800, left - 300, ear_y + 800)
        canvas.rect("met4", ear_x - 700, ear_y - 700, ear_x + 700, ear_y + 700)
        for cx in (ear_x - 500, ear_x + 500):
            for cy in (ear_y - 500, ear_y + 500):
                canvas.square("via3", cx, cy, 200)
        canvas.square("via4", ear_x, ear_y, 800)
        canvas.rect("met5", ear_x - 800, ear_y - 800, left + shift + 200, ear_y + 800)
    right = plate_right + 300
    return {"right": right, "pin_top": pin_top, "pins": [(bottom_x, bottom_net), (top_x, top_net)]}
