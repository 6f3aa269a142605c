# Layout of the TIA and DC-servo core (spice/core.spice), written to build/layout/core.gds

# Devices sit in tap-ringed groups along rows. Each terminal rises to a met3 pin, drops onto a met2
# track in the channel above its row, and nets that span channels meet on met4 trunks at the left.

import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from devices import Canvas, PIN_PITCH, fet_group, mim_group, resistor_group, snap  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUTPUT = os.path.join(ROOT, "build", "layout", "core.gds")

TRACK_PITCH = 800
TRUNK_PITCH = 1200
ROW_GAP = 3000


# schematic

def read_subckts(path, found=None):
    """Subcircuits of a SPICE file and its includes: name -> (ports, [(instance, nets, model, params)])."""
    found = {} if found is None else found
    lines = []
    for raw in open(path):
        line = raw.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    current = None
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".include":
            read_subckts(os.path.join(os.path.dirname(path), words[1].strip("\"'")), found)
        elif keyword == ".subckt":
            current = found[words[1]] = (words[2:], [])
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword.startswith("x"):
            model = next(word for word in words if "=" not in word and word.startswith("sky130_fd_pr__")) \
                if any(word.startswith("sky130_fd_pr__") for word in words) else words[-1]
            position = words.index(model)
            params = dict(word.split("=") for word in words[position + 1:] if "=" in word)
            current[1].append((words[0], words[1:position], model, params))
    return found


def flat_devices():
    """Devices of the core with their nets as seen from the top (sub-circuit nets as xtia.n)."""
    subckts = read_subckts(os.path.join(ROOT, "spice", "core.spice"))
    ports, instances = subckts["core"]
    result = {}
    for instance, nets, model, _ in instances:
        inner_ports, inner = subckts[model]
        mapping = dict(zip(inner_ports, nets))
        for name, terminals, device, params in inner:
            result[f"{instance}.{name}"] = {
                "nets": [mapping.get(net, f"{instance}.{net}") for net in terminals],
                "model": device,
                "w": float(params.get("w", 0)),
                "l": float(params.get("l", 0)),
            }
    return ports, result


PORTS, DEVICES = flat_devices()


# device units

def fet(name, units=1, fingers=1):
    """The units of one transistor, each a diffusion with fingers gates."""
    device = DEVICES[name]
    drain, gate, source, _ = device["nets"]
    model = device["model"]
    width = device["w"] / units / fingers
    unit = {"name": name, "kind": "p" if "pfet" in model else "n", "lvt": model.endswith("_lvt"),
            "l": snap(device["l"] * 1000), "wf": snap(width * 1000), "nf": fingers, "d": drain, "g": gate, "s": source}
    assert abs(unit["wf"] * units * fingers - device["w"] * 1000) < 1, name
    return [dict(unit) for _ in range(units)]


def dummy(like, supply):
    unit = dict(like)
    unit.update(name="dummy", d=supply, g=supply, s=supply)
    return unit


def centroid(a, b, pattern, supply=None):
    """Units of a and b in a pattern such as "ABBAABBA"; D is a dummy shaped like a."""
    a, b = list(a), list(b)
    units = []
    for letter in pattern:
        if letter == "A":
            units.append(a.pop())
        elif letter == "B":
            units.append(b.pop())
        else:
            units.append(dummy(units[-1] if units else (a or b)[0], supply))
    assert not a and not b
    return units


def chain(names, chain_name, level=1):
    """Resistors in series, one column each, joined head to head; every end and junction gets a pin."""
    columns = []
    for index, name in enumerate(names):
        device = DEVICES[name]
        start, end, _ = device["nets"]
        column = {"w": snap(device["w"] * 1000), "l": snap(device["l"] * 1000), "chain": chain_name, "index": index,
                  "level": level, "name": name}
        # column k meets column k + 1 at the top when k is even, so the free heads alternate
        if index == 0:
            column["pin_bottom"] = start
        column["pin_top" if index % 2 == 0 else "pin_bottom"] = end
        columns.append(column)
    return columns


def interleave(first, second):
    return [column for pair in zip(first, second) for column in pair]


# MIM capacitors, unit by unit as in the schematic

def mim(prefix):
    units = sorted(name for name in DEVICES if re.fullmatch(re.escape(prefix) + r"(_\d+)?", name))
    sizes = {(DEVICES[name]["w"], DEVICES[name]["l"]) for name in units}
    nets = {tuple(DEVICES[name]["nets"]) for name in units}
    assert units and len(sizes) == 1 and len(nets) == 1, prefix
    (width, length), = sizes
    assert width == length, prefix
    top, bottom = nets.pop()
    return len(units), snap(width * 1000), top, bottom


def cap_array(prefix, nx, ny):
    count, size, top, bottom = mim(prefix)
    assert count == nx * ny, prefix
    return ("mim", dict(nx=nx, ny=ny, size=size, top_net=top, bottom_net=bottom))


def stacked_array(lower, upper, nx, ny):
    count, size, top, bottom = mim(lower)
    count2, size2, top2, bottom2 = mim(upper)
    assert count == count2 == nx * ny and size == size2
    assert top == bottom2 and bottom == top2, "the stacked plates on met4 must be one net"
    return ("mim", dict(nx=nx, ny=ny, size=size, top_net=top, bottom_net=bottom, stacked=True))


# floor plan

T = "xtia."
S = "xservo."


def single(*names):
    return [column for name in names for column in chain([name], name)]


# resistors
feedback_p = chain([T + name for name in ("xrb_p", "xrs4_p", "xrs3_p", "xrs2_p", "xrs1_p", "xrs0_p")], "fb_p")
feedback_n = chain([T + name for name in ("xrb_n", "xrs4_n", "xrs3_n", "xrs2_n", "xrs1_n", "xrs0_n")], "fb_n", level=2)
tia_res = single(*(T + name for name in ("xra_p", "xra_n", "xrc1", "xrc2", "xrz_p", "xrz_n")))
servo_res = single(*(S + name for name in ("xrps_p", "xrps_n", "xrst_p", "xrst_n", "xroi_p", "xroi_n",
                                            "xrtail1", "xrtail2", "xrtail3", "xrtail4", "xrb", "xrtail5", "xrtail6",
                                            "xrtail7", "xrtail8", "xrleg", "xrpd", "xrpr", "xrt", "xrot")))

# gain-trim switches and their inverters
trim_p, trim_n = [], []
for bit in range(5):
    # fingers of at most 20 um, as the switches halve from bit to bit
    for side in "pn":
        trim_p += fet(T + f"xt{bit}p{side}", 1, max(1, round(DEVICES[T + f"xt{bit}p{side}"]["w"] / 20)))
        trim_n += fet(T + f"xt{bit}n{side}", 1, max(1, round(DEVICES[T + f"xt{bit}n{side}"]["w"] / 20)))
inverters_p = [unit for bit in range(5) for unit in fet(T + f"xi{bit}p")]
inverters_n = [unit for bit in range(5) for unit in fet(T + f"xi{bit}n")]

# TIA amplifier
input_pair = centroid(fet(T + "xm1", 4, 1), fet(T + "xm2", 4, 1), "DABBAABBAD", "vss")
tia_n = fet(T + "xmb") + fet(T + "xmc5") + fet(T + "xm5") \
    + centroid(fet(T + "xm8", 2, 1), fet(T + "xm9", 2, 1), "ABBA") \
    + centroid(fet(T + "xmc1", 2, 1), fet(T + "xmc2", 2, 1), "ABBA")
tia_p = centroid(fet(T + "xm3", 2, 1), fet(T + "xm4", 2, 1), "ABBA") \
    + centroid(fet(T + "xm6", 2, 1), fet(T + "xm7", 2, 1), "ABBA") \
    + centroid(fet(T + "xmc3"), fet(T + "xmc4"), "AB")

# servo NMOS
steering = centroid(fet(S + "xmst_p", 4, 2), fet(S + "xmst_n", 4, 2), "DABBAABBAD", "vss")
servo_tail = fet(S + "xmtail", 2, 8) + fet(S + "xmb", 1, 2) + fet(S + "xmleg") + fet(S + "xmot")
servo_n = fet(S + "xmlegc") + fet(S + "xmncas") \
    + centroid(fet(S + "xmi_p"), fet(S + "xmi_n"), "AB") \
    + fet(S + "xmnc1") + fet(S + "xmnc2") \
    + fet(S + "xmnk_p") + fet(S + "xmnk_n") + fet(S + "xmno_p") + fet(S + "xmno_n") \
    + fet(S + "xmna_p", 1, 2) + fet(S + "xmna_n", 1, 2)

# servo PMOS
sources = centroid(fet(S + "xmps_p", 2, 1), fet(S + "xmps_n", 2, 1), "DABBAD", "vdd")
servo_p1 = fet(S + "xmpd") + fet(S + "xmpr") + fet(S + "xmpcas") + fet(S + "xmpncas") + fet(S + "xmct") \
    + fet(S + "xmc1") + fet(S + "xmc2") \
    + fet(S + "xmpb_p") + fet(S + "xmpb_n") + fet(S + "xmpk_p") + fet(S + "xmpk_n") + fet(S + "xmcm_p") + fet(S + "xmcm_n")
servo_p2 = fet(S + "xmpa_p", 1, 5) + fet(S + "xmpa_n", 1, 5) + fet(S + "xmpc1", 2, 2)

# rows from the bottom: capacitors beside the resistors, which are as tall, then the transistors
rows = [
    [cap_array(T + "xcf_p", 2, 2), cap_array(T + "xcf_n", 2, 2), ("res", interleave(feedback_p, feedback_n)), ("res", tia_res),
     ("res", servo_res)],
    [cap_array(T + "xcc_p", 2, 2), cap_array(T + "xcc_n", 2, 2), stacked_array(S + "xci1", S + "xci2", 2, 2),
     cap_array(S + "xccm_p", 1, 1), cap_array(S + "xccm_n", 1, 1)],
    [("p", trim_p + inverters_p), ("n", trim_n + inverters_n), ("p", sources)],
    [("n", input_pair), ("n", tia_n), ("p", tia_p)],
    [("n", steering), ("n", servo_tail), ("p", servo_p2)],
    [("n", servo_n), ("p", servo_p1)],
]

# every device of the schematic must be drawn

def drawn_names():
    names = []
    for row in rows:
        for kind, content in row:
            if kind in ("n", "p"):
                names += [unit["name"] for unit in content if unit["name"] != "dummy"]
            elif kind == "res":
                names += [column["name"] for column in content]
    return set(names)


mims = {name for name in DEVICES if DEVICES[name]["model"].startswith("sky130_fd_pr__cap_mim")}
missing = set(DEVICES) - drawn_names() - mims
assert not missing, f"not drawn: {sorted(missing)}"


# drawing

def build():
    canvas = Canvas("core")
    channels = []
    y = 0
    for row in rows:
        x = 0
        pins, top = [], y
        for kind, content in row:
            if kind in ("n", "p"):
                drawn = fet_group(canvas, x, y, content, kind)
            elif kind == "res":
                drawn = resistor_group(canvas, x, y, content)
            else:
                drawn = mim_group(canvas, x, y, **content)
            pins += [(px, drawn["pin_top"], net) for px, net in drawn["pins"]]
            top = max(top, drawn["pin_top"])
            x = drawn["right"] + ROW_GAP
        pins.sort()
        for (x1, _, _), (x2, _, _) in zip(pins, pins[1:]):
            assert x2 - x1 >= PIN_PITCH, f"pins too close at x = {x1 / 1000} um"
        nets = sorted({net for _, _, net in pins})
        first = top + 1000
        tracks = {net: first + index * TRACK_PITCH for index, net in enumerate(nets)}
        channels.append((pins, tracks))
        y = first + len(nets) * TRACK_PITCH + ROW_GAP

    # nets on more than one channel get a trunk in the spine
    count = {}
    for _, tracks in channels:
        for net in tracks:
            count[net] = count.get(net, 0) + 1
    spine_nets = sorted(net for net in count if count[net] > 1)
    trunk_x = {net: -ROW_GAP - index * TRUNK_PITCH for index, net in enumerate(reversed(spine_nets))}

    for pins, tracks in channels:
        for px, py, net in pins:
            canvas.vwire("met3", px, py, tracks[net], 400)
            canvas.via2(px, tracks[net])
        for net, ty in tracks.items():
            xs = [px for px, _, pin_net in pins if pin_net == net]
            left = trunk_x.get(net, min(xs))
            canvas.hwire("met2", ty, left - 200, max(xs) + 200, 400)
            if net in trunk_x:
                canvas.via2(left, ty)
                canvas.via3(left, ty)

    for net, x in trunk_x.items():
        ys = [tracks[net] for _, tracks in channels if net in tracks]
        canvas.vwire("met4", x, min(ys) - 250, max(ys) + 250, 600)

    # port labels on the first track of each port
    for port in PORTS:
        for pins, tracks in channels:
            if port in tracks:
                xs = [px for px, _, net in pins if net == port]
                canvas.text("met2_text", min(xs), tracks[port], port)
                break
        else:
            raise SystemExit(f"port {port} has no pin")

    return canvas


def render(gds, png, pixels=1000):
    """A picture of the layout in the kit's layer colours."""
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(gds, False)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp"))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, pixels, pixels)


if __name__ == "__main__":
    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    canvas = build()
    canvas.write(OUTPUT)
    box = canvas.cell.bbox()
    print(f"{OUTPUT}: {box.width() / 1000:.1f} x {box.height() / 1000:.1f} um")
    if len(sys.argv) == 3 and sys.argv[1] == "--png":
        render(OUTPUT, sys.argv[2])
