#!/usr/bin/env python3
"""Offset-trim bench: the whole receiver with the trim logic in Icarus through d_cosim.

Modulation off, 10 uA of DC, reference at 1 kHz, trim_wait = 64 cycles a bit.
"""

import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lockin import decks, demod, gain_search  # noqa: E402

REF_HZ = gain_search.TONE_HZ
DC_A = gain_search.DC_A
TRIM_WAIT = 2
WAIT_CYCLES = 16 << TRIM_WAIT
# The operating point sees the logic outputs low (code 0), so the filter settles to code 16 first.
# The start rises between reference edges, so the synchroniser never samples it mid-swing.
UNTRIMMED_FROM_S = 0.040
START_S = 0.06025
# synchroniser, settling interval and five bits, then one more interval to settle
DONE_S = START_S + (3 + 6 * WAIT_CYCLES) / REF_HZ
FINAL_FROM_S = DONE_S + 0.030
POWERUP_S = 0.8
STOP_S = FINAL_FROM_S + 0.020


def compile_logic(folder):
    root = decks.ROOT
    result = subprocess.run(
        ["iverilog", "-g2012", "-s", "offset_trim_cosim", "-o", "offset_trim.vvp",
         str(root / "rtl" / "offset_trim.sv"), str(root / "rtl" / "offset_trim_cosim.sv")],
        cwd=folder, capture_output=True, text=True)
    if result.returncode != 0:
        raise decks.BenchError(f"iverilog failed: {result.stderr.strip()}")


def receiver_only(sign, title, gain_code, ref_hz=REF_HZ):
    """The receiver with its photodiode (10 uA, no tone), reference and gain code."""
    deck = decks.preamble(sign, title)
    deck += "vdd vdd 0 {vdd}\n"
    deck += decks.PHOTODIODE.format(idc=DC_A, stimulus="")
    deck += decks.reference_clock(ref_hz)
    deck += decks.code_sources("gt", gain_code, [f"gain_trim{bit}" for bit in range(5)])
    deck += decks.RECEIVER
    return deck


def receiver_part(sign, title, gain_code):
    """The receiver as receiver_only, with the host inputs of the trim logic."""
    vdd = sign.vdd
    deck = receiver_only(sign, title, gain_code)

    # host inputs: reset released at 1 ms, a start pulse of three reference periods
    deck += f"vrst rst_n 0 pwl(0 0 1m 0 1.01m {vdd})\n"
    deck += f"vstart trim_start 0 pwl(0 0 {START_S} 0 {START_S + 10e-9} {vdd} {START_S + 3e-3} {vdd} {START_S + 3e-3 + 10e-9} 0)\n"
    deck += f"vw1 trim_wait1 0 {vdd if TRIM_WAIT & 2 else 0}\nvw0 trim_wait0 0 {vdd if TRIM_WAIT & 1 else 0}\n"
    # the logic's outputs reach the DAC pins through 1 kOhm
    deck += "rhalf half_drive dac_half 1k\nrcmpen cmpen_drive cmp_en 1k\n"
    deck += "".join(f"rc{bit} c{bit}_drive dac{bit} 1k\n" for bit in range(5))
    return deck


# the logic's outputs at their power-on value (all low), held by sources
STATIC_OUTPUTS = "vcmpen cmpen_drive 0 0\nvhalf half_drive 0 0\n" + "".join(
    f"vc{bit} c{bit}_drive 0 0\n" for bit in range(5))

# Nodes that a source holds in both decks get no hint, nor does the node between the photocurrent
# source and its ammeter, which has no diagonal matrix entry for KLU to put a hint on.
HELD_NODES = {"vdd", "rst_n", "trim_start", "trim_wait0", "trim_wait1", "pd_i"}


def static_deck(sign, gain_code):
    """The receiver's operating point with the logic's outputs at their power-on value (all low).

    With the logic in d_cosim, ngspice solves the operating point with its Sparse solver between
    event passes, and for some mismatch draws gmin and source stepping then fail (seed 8 at tt). The
    same circuit with static inputs converges, and its node voltages start the trim deck's solution.
    """
    deck = receiver_part(sign, "* offset trim: operating point with static logic outputs", gain_code)
    deck += STATIC_OUTPUTS
    # the filter's nodes start at vcm, which true gmin stepping needs for some draws
    deck += ".nodeset v(out_p)={vdd/2} v(out_n)={vdd/2} v(xreceiver.mid_p)={vdd/2} v(xreceiver.mid_n)={vdd/2}\n"
    deck += "\n".join([".control", "op", "print all", ".endc", ".end", ""])
    return deck


def powerup_deck(sign, gain_code):
    """The receiver from a supply ramp, with the logic's outputs low and the reference held low.

    For some mismatch draws of the extracted core gmin and source stepping fail on the static
    operating point too, and ngspice's transient operating point lands on a second solution with
    the TIA saturated (seed 3 at tt: in_p at 1.47 V). A real power-up reaches the working state, and
    POWERUP_S leaves the servo settled to about 1% at ss_cold (130 ms time constant). Only the last
    points are kept, as an ASCII raw file.
    """
    deck = receiver_part(sign, "* offset trim: power-up with static logic outputs", gain_code)
    deck += STATIC_OUTPUTS
    deck += decks.TRANSIENT_OPTIONS
    return decks.powerup_control(deck, REF_HZ, POWERUP_S, "static_powerup")


def operating_point(log):
    """Node voltages from the 'name = value' lines that 'print all' wrote."""
    values = {}
    for line in log.splitlines():
        name, sep, value = line.partition(" = ")
        name = name.strip()
        if not sep or " " in name:
            continue
        try:
            values[name] = float(value)
        except ValueError:
            raise decks.BenchError(f"unreadable operating point line '{line.strip()}'") from None
    return values


def final_state(path):
    """Node voltages at the last point of an ASCII raw file."""
    path = Path(path)
    if not path.is_file():
        raise decks.BenchError(f"{path.name}: no raw file")
    lines = path.read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        first = lines.index("Variables:") + 1
        start = lines.index("Values:") + 1
    except (StopIteration, ValueError):
        raise decks.BenchError(f"{path.name}: not an ASCII raw file") from None
    names = [line.split()[1] for line in lines[first:first + count]]
    # points are separated by blank lines
    block = [line for line in lines[start:] if line.strip()]
    if len(block) < count or len(block) % count:
        raise decks.BenchError(f"{path.name}: {len(block)} value lines for {count} variables")
    last = block[-count:]
    try:
        numbers = [float(last[0].split()[1])] + [float(line) for line in last[1:]]
    except (IndexError, ValueError):
        raise decks.BenchError(f"{path.name}: unreadable values") from None
    return {name[2:-1]: value for name, value in zip(names, numbers) if name.startswith("v(")}


def nodesets(values):
    """.nodeset lines for every node voltage, held nodes and internal device nodes left out."""
    lines = [f".nodeset v({name})={value:.9g}" for name, value in values.items()
             if "#" not in name and name not in HELD_NODES and not name.endswith("_drive")]
    if not any("xreceiver.mid_p" in line for line in lines):
        raise decks.BenchError("static state: no filter node")
    return "".join(line + "\n" for line in lines)


def trim_deck(sign, gain_code, hints):
    vdd = sign.vdd
    deck = receiver_part(sign, "* offset trim of the whole receiver", gain_code)
    deck += decks.TRANSIENT_OPTIONS
    deck += hints

    # logic, with bridges of 10 ns edges driving the DAC pins
    # one threshold, so no input is ever unknown to the logic
    threshold = vdd / 2
    deck += (f".model to_logic adc_bridge in_low={threshold} in_high={threshold}"
             " rise_delay=10n fall_delay=10n\n")
    deck += f".model to_pins dac_bridge out_low=0 out_high={vdd} t_rise=10n t_fall=10n\n"
    # d_cosim cannot step the logic back. With its 1 ns default, an output that the logic makes
    # between analog steps cuts the step to 0.3 ns past it, and a rejected step there puts ngspice
    # behind the logic ('time reversal in Icarus Shim'). 10 ns of clock-to-output lets the output
    # go straight out on the nanosecond steps around a reference edge.
    deck += '.model trim_logic d_cosim simulation="ivlng" sim_args=["offset_trim.vvp"] delay=10n\n'
    deck += ("atolog [trim_wait1 trim_wait0 cmp_out trim_start rst_n ref]"
             " [d_w1 d_w0 d_cmp d_start d_rst d_ref] to_logic\n")
    # d_cosim lists each vector's most significant bit first
    deck += ("alogic [d_w1 d_w0 d_cmp d_start d_rst d_ref]"
             " [d_en d_done d_half d_c4 d_c3 d_c2 d_c1 d_c0] trim_logic\n")
    deck += ("atopins [d_en d_done d_half d_c4 d_c3 d_c2 d_c1 d_c0]"
             " [cmpen_drive trim_done half_drive c4_drive c3_drive c2_drive c1_drive c0_drive] to_pins\n")

    outputs = {"out_p": "v(out_p)", "out_n": "v(out_n)", "done": "v(trim_done)"}
    outputs.update({f"c{bit}": f"v(c{bit}_drive)" for bit in range(5)})
    deck += decks.transient_control("trim", 50e-6, STOP_S, list(outputs.values()), outputs)
    return deck


def trim(sign):
    """Run the trim at the gain code of the process and print its figures; return the gain and held codes."""
    compile_logic(sign.folder)
    # the receiver runs at the gain code found for its process, as the receiver bench finds it
    search = gain_search.find(sign)
    print(f"gain_code = {search['code']}")
    print(f"cpu_gain_search_s = {search['cpu_s']:.1f}")
    try:
        log, cpu_op = decks.run(static_deck(sign, search["code"]), sign.folder, "static_op")
        state, powered = operating_point(log), 0
    except decks.BenchError as error:
        if "Transient op" not in str(error):
            raise
        _, cpu_op = decks.run(powerup_deck(sign, search["code"]), sign.folder, "static_powerup")
        state, powered = final_state(sign.folder / "static_powerup.raw"), 1
    print(f"static_from_powerup = {powered}")
    print(f"cpu_static_op_s = {cpu_op:.1f}")
    _, cpu = decks.run(trim_deck(sign, search["code"], nodesets(state)), sign.folder, "trim")
    print(f"cpu_trim_s = {cpu:.1f}")

    data = demod.read_wrdata(sign.folder / "trim.txt", ["time", "out_p", "out_n", "done", "c0", "c1", "c2", "c3", "c4"])
    time = data["time"]
    output = data["out_p"] - data["out_n"]
    if data["done"][-1] < sign.vdd / 2:
        raise decks.BenchError("trim_done never rose")
    code = sum((1 << bit) for bit in range(5) if data[f"c{bit}"][-1] > sign.vdd / 2)

    # untrimmed: code 16 with the half step off, before the start
    before = time <= START_S
    untrimmed = demod.period_mean(time[before], output[before], REF_HZ, UNTRIMMED_FROM_S)
    trimmed = demod.period_mean(time, output, REF_HZ, FINAL_FROM_S)
    print(f"offset_code = {code}")
    print(f"untrimmed_mv = {untrimmed * 1e3:.3f}")
    print(f"trimmed_signed_mv = {trimmed * 1e3:.3f}")
    print(f"offset_mv = {abs(trimmed) * 1e3:.3f}")
    print(f"headroom_lsb = {min(code, 31 - code)}")
    return {"gain_code": search["code"], "code": code, "trimmed_v": trimmed}


def main():
    trim(decks.Sign.from_environment())


if __name__ == "__main__":
    decks.bench_main(main, "offset_trim")
