#!/usr/bin/env python3
"""Whole-receiver power-up: the supply ramps from 0 V with the photodiode current already flowing."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lockin import decks, demod, gain_search  # noqa: E402

REF_HZ = gain_search.TONE_HZ
TONE_A = 1e-6
RAMP_S = 10e-6
STOP_S = 0.400
MAX_STEP_S = 20e-6
OUTPUT_BAND = 0.01
# the output holds when the means of the last three 40 ms windows agree to a tenth of its band
HOLD_WINDOW_S = 0.040
HOLD_SPREAD = 0.001
NODE_BAND_V = 5e-3
CASES = {"dc0": 0.0, "dc10": gain_search.DC_A}

# common modes and bias nodes, each against its value in the operating point at full supply
NODES = {
    "tia_in_cm": "(v(in_p) + v(in_n)) / 2",
    "tia_out_cm": "(v(xreceiver.tia_p) + v(xreceiver.tia_n)) / 2",
    "vcm": "v(xreceiver.vcm)",
    "ib_tia": "v(xreceiver.ib_tia)",
    "ib_servo": "v(xreceiver.ib_servo)",
    "ib_lpf": "v(xreceiver.ib_lpf)",
    "ib_cmp": "v(xreceiver.ib_cmp)",
}


def supply_logic(name, node, level):
    """A logic input that follows the supply, through 1 kOhm as the pads would."""
    value = "v = v(vdd)" if level else "v = 0"
    return f"b{name} {name}_drive 0 {value}\nr{name} {name}_drive {node} 1k\n"


def powerup_deck(sign, gain_code, dc_a, name):
    deck = decks.preamble(sign, f"* receiver power-up, {name}")
    deck += decks.TRANSIENT_OPTIONS
    # the receiver transients' truncation-error factor, as the comparator stays idle here too
    deck += ".option trtol=14\n"
    # the operating point takes the dc value, the transient the ramp from 0 V
    deck += f"vdd vdd 0 dc {{vdd}} pwl(0 0 {RAMP_S:g} {{vdd}})\n"
    deck += decks.PHOTODIODE.format(idc=dc_a, stimulus=f"sin({dc_a} {TONE_A} {REF_HZ})")

    # reference and codes swing to the supply as it ramps
    period = 1.0 / REF_HZ
    deck += f"vref_unit ref_unit 0 pulse(0 1 0 10n 10n {period / 2 - 10e-9:.9g} {period:.9g})\n"
    deck += "bref ref_drive 0 v = v(vdd) * v(ref_unit)\nrref ref_drive ref 1k\n"
    deck += "".join(supply_logic(f"gt{bit}", f"gain_trim{bit}", (gain_code >> bit) & 1) for bit in range(5))
    deck += "".join(supply_logic(f"dac{bit}", f"dac{bit}", (16 >> bit) & 1) for bit in range(5))
    deck += supply_logic("half", "dac_half", 0)
    deck += supply_logic("cmpen", "cmp_en", 0)
    deck += decks.RECEIVER

    control = [".control", *decks.WRDATA_HEAD, "op"]
    for node, expression in NODES.items():
        control += [f"let {node} = {expression}", f'echo "op {node} $&{node}"']
    control += ["save v(out_p) v(out_n) v(in_p) v(in_n) v(xreceiver.tia_p) v(xreceiver.tia_n)"
                " v(xreceiver.vcm) v(xreceiver.ib_tia) v(xreceiver.ib_servo) v(xreceiver.ib_lpf) v(xreceiver.ib_cmp)",
                f"tran {MAX_STEP_S:g} {STOP_S} 0 {MAX_STEP_S:g}",
                "let out = v(out_p) - v(out_n)"]
    control += [f"let {node} = {expression}" for node, expression in NODES.items()]
    control += [f"wrdata {name}.txt out {' '.join(NODES)}", ".endc", ".end", ""]
    return deck + "\n".join(control)


def judge(name, data, operating):
    """Print the case's figures and return how many of its checks failed."""
    time = data["time"]
    failures = 0

    # output: final value, whether it holds, and when it enters 1% of it
    means, edges = demod.period_means(time, data["out"], REF_HZ)
    count = round(HOLD_WINDOW_S * REF_HZ)
    windows = [means[len(means) - (k + 1) * count:len(means) - k * count].mean() for k in range(3)]
    final = windows[0]
    spread = (max(windows) - min(windows)) / abs(final)
    entry = demod.entry_time(means, edges, final, OUTPUT_BAND * abs(final))
    print(f"{name}_out_final_mv = {final * 1e3:.3f}")
    print(f"{name}_out_spread_pct = {spread * 100:.4f}")
    if spread > HOLD_SPREAD or entry is None:
        failures += 1
        print(f"{name}: the output does not hold its final value within the {STOP_S * 1e3:g} ms run",
              file=sys.stderr)
    print(f"{name}_out_settle_ms = {(entry if entry is not None else STOP_S) * 1e3:.2f}")

    # common modes and bias against the operating point
    for node in NODES:
        means, edges = demod.period_means(time, data[node], REF_HZ)
        error = means[-1] - operating[node]
        entry = demod.entry_time(means, edges, operating[node], NODE_BAND_V)
        print(f"{name}_{node}_error_mv = {error * 1e3:.3f}")
        print(f"{name}_{node}_settle_ms = {(entry if entry is not None else STOP_S) * 1e3:.2f}")
        if entry is None:
            failures += 1
            print(f"{name}: {node} ends {error * 1e3:.2f} mV from its operating value", file=sys.stderr)
    return failures


def main():
    sign = decks.Sign.from_environment()
    trim = gain_search.find(sign)
    print(f"gain_code = {trim['code']}")

    jobs = {name: decks.start(powerup_deck(sign, trim["code"], dc_a, name), sign.folder, name)
            for name, dc_a in CASES.items()}
    failures = 0
    for name, job in jobs.items():
        log, cpu = decks.finish(job)
        print(f"cpu_{name}_s = {cpu:.1f}")
        operating = decks.values(log, "op")
        missing = [node for node in NODES if node not in operating]
        if missing:
            raise decks.BenchError(f"{name}: no operating value for {', '.join(missing)}")
        data = demod.read_wrdata(sign.folder / f"{name}.txt", ["time", "out", *NODES])
        failures += judge(name, data, operating)
    print(f"powerup_failures = {failures}")


if __name__ == "__main__":
    decks.bench_main(main, "receiver_powerup")
