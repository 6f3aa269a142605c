#!/usr/bin/env python3
"""Overload recovery of the whole receiver: one disturbance of the photocurrent, named on the command line."""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import offset_trim  # noqa: E402
from lockin import decks, demod, gain_search, recovery  # noqa: E402

REF_HZ = gain_search.TONE_HZ
TONE_A = 1e-6
DC_A = gain_search.DC_A
FULL_SCALE_V = 0.5
BAND_V = 0.01 * FULL_SCALE_V
EDGE_S = 1e-6
# From the operating point the output rings for longer at ss_cold: at 60 ms it still moved 0.69 mV
# between the last two 10 ms windows, against 0.11 mV at tt and ff_hot.
PRESETTLE_S = 0.080
BEFORE_S = 0.010
FINAL_S = 0.020
# The pre-settle must leave the output flat to a tenth of the band, so ringing from the operating
# point is not counted as recovery.
DRIFT_V = 0.1 * BAND_V
# The offset of the rectified tone that a 50 us step leaves (about 0.8%) is the same before and
# after the disturbance, so it cancels in the recovery.
MAX_STEP_S = 50e-6
# working state: the servo sources lift the TIA inputs about 0.1 V above vcm; the second state
# has in_p near 1.5 V
LIFT_V = (0.04, 0.16)


@dataclass
class Case:
    base_a: float
    added_a: float
    # None for a step that stays
    width_s: float | None
    room_s: float

    def end_s(self):
        return PRESETTLE_S + EDGE_S + (self.width_s or 0.0)

    def stop_s(self):
        return self.end_s() + self.room_s + FINAL_S

    def after_a(self):
        return self.base_a + (self.added_a if self.width_s is None else 0.0)

    def pwl(self):
        start = PRESETTLE_S
        points = [(0, 0), (start, 0), (start + EDGE_S, self.added_a)]
        if self.width_s is not None:
            points += [(start + self.width_s, self.added_a), (start + self.width_s + EDGE_S, 0)]
        return "pwl(" + " ".join(f"{time:.9g} {current:.6g}" for time, current in points) + ")"


CASES = {
    "dc_step": Case(base_a=0.0, added_a=DC_A, width_s=None, room_s=0.200),
    "overload": Case(base_a=DC_A, added_a=30e-6, width_s=0.020, room_s=0.300),
    "pulse": Case(base_a=DC_A, added_a=100e-6, width_s=50e-6, room_s=0.170),
}

SAVES = {"out_p": "v(out_p)", "out_n": "v(out_n)", "tia_p": "v(xreceiver.tia_p)",
         "tia_n": "v(xreceiver.tia_n)", "in_p": "v(in_p)", "in_n": "v(in_n)", "vcm": "v(xreceiver.vcm)",
         "ipd": "i(vpd)"}


def receiver_part(sign, code, case, title):
    deck = decks.preamble(sign, title)
    deck += decks.TRANSIENT_OPTIONS
    # the receiver transients' truncation-error factor, as the comparator stays idle here too
    deck += ".option trtol=14\n"
    deck += "vdd vdd 0 {vdd}\n"
    deck += decks.PHOTODIODE.format(idc=case.base_a, stimulus=f"sin({case.base_a} {TONE_A} {REF_HZ})")
    # disturbance, in parallel with the photodiode source so that vpd reads it too
    deck += f"idist pd_k pd_i dc 0 {case.pwl()}\n"
    deck += decks.reference_clock(REF_HZ)
    deck += decks.code_sources("gt", code, [f"gain_trim{bit}" for bit in range(5)])
    deck += decks.code_sources("dac", 16, [f"dac{bit}" for bit in range(5)])
    deck += decks.logic_source("half", "dac_half", 0)
    deck += decks.logic_source("cmpen", "cmp_en", 0)
    deck += decks.RECEIVER
    return deck


def case_deck(sign, code, name, hints=""):
    case = CASES[name]
    deck = receiver_part(sign, code, case, f"* receiver recovery, {name}") + hints
    return deck + decks.transient_control(name, MAX_STEP_S, case.stop_s(), list(SAVES.values()), SAVES)


def powerup_deck(sign, code, name):
    """The case's receiver from a supply ramp with the reference held low, as the trim bench starts one."""
    deck = receiver_part(sign, code, CASES[name], f"* receiver recovery, {name}: power-up")
    return decks.powerup_control(deck, REF_HZ, offset_trim.POWERUP_S, f"{name}_powerup")


def lift(data, index):
    return (data["in_p"][index] + data["in_n"][index]) / 2 - data["vcm"][index]


def simulate(sign, code, name):
    """Run the case from its operating point, or from a power-up state where that is not the working one.

    Returns the waveforms, the CPU seconds and whether the power-up was needed.
    """
    columns = ["time", *SAVES]
    try:
        _, cpu = decks.run(case_deck(sign, code, name), sign.folder, name)
        data = demod.read_wrdata(sign.folder / f"{name}.txt", columns)
        if LIFT_V[0] <= lift(data, 0) <= LIFT_V[1]:
            return data, cpu, 0
        print(f"{name}: operating point with the TIA inputs {lift(data, 0) * 1e3:.0f} mV from vcm, "
              "not the working state; starting from a power-up", file=sys.stderr)
    except decks.BenchError as error:
        if "Transient op" not in str(error):
            raise
        cpu = 0.0
    _, cpu_powerup = decks.run(powerup_deck(sign, code, name), sign.folder, f"{name}_powerup")
    hints = offset_trim.nodesets(offset_trim.final_state(sign.folder / f"{name}_powerup.raw"))
    _, cpu_case = decks.run(case_deck(sign, code, name, hints), sign.folder, name)
    data = demod.read_wrdata(sign.folder / f"{name}.txt", columns)
    return data, cpu + cpu_powerup + cpu_case, 1


def window(data, start_s, end_s):
    """The columns from just before start_s to just after end_s, for the stimulus checks."""
    time = data["time"]
    inside = (time >= start_s - 2 * MAX_STEP_S) & (time <= end_s + 2 * MAX_STEP_S)
    return {column: values[inside] for column, values in data.items()}


def check_stimulus(name, case, data, stop_s):
    """Hold the photocurrent that the run applied to the case, and print it."""
    start = PRESETTLE_S
    before = window(data, start - BEFORE_S, start)
    dc, _ = demod.check_stimulus(before["time"], before["ipd"], REF_HZ, start - BEFORE_S, case.base_a, TONE_A)
    print(f"{name}_ipd_before_ua = {dc * 1e6:.4f}")
    final = window(data, stop_s - FINAL_S, stop_s)
    dc, _ = demod.check_stimulus(final["time"], final["ipd"], REF_HZ, stop_s - FINAL_S, case.after_a(), TONE_A)
    print(f"{name}_ipd_after_ua = {dc * 1e6:.4f}")

    if case.width_s is None:
        return
    if case.width_s >= 3 / REF_HZ:
        # whole periods inside the disturbance, clear of its edges
        low, high = start + 1 / REF_HZ, start + (round(case.width_s * REF_HZ) - 1) / REF_HZ
        inside = window(data, low, high)
        dc, _ = demod.check_stimulus(inside["time"], inside["ipd"], REF_HZ, low, case.base_a + case.added_a, TONE_A)
        print(f"{name}_ipd_during_ua = {dc * 1e6:.4f}")
        return
    # a pulse within one period: the period's mean above the DC is its charge, as the tone cancels
    low = math.floor(start * REF_HZ * (1 + 1e-9)) / REF_HZ
    high = low + 1 / REF_HZ
    if start + case.width_s + EDGE_S > high:
        raise decks.BenchError(f"{name}: the pulse does not fit in one reference period")
    charge = (recovery.window_mean(data["time"], data["ipd"], low, high) - case.base_a) / REF_HZ
    asked = case.added_a * case.width_s
    print(f"{name}_pulse_charge_nc = {charge * 1e9:.4f}")
    if abs(charge - asked) > 0.01 * asked:
        raise demod.WaveformError(f"pulse charge {charge:.4g} C, the run asked for {asked:.4g} C")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("case", choices=list(CASES))
    name = parser.parse_args().case
    case = CASES[name]
    sign = decks.Sign.from_environment()

    trim = gain_search.find(sign)
    print(f"gain_code = {trim['code']}")
    print(f"cpu_trim_s = {trim['cpu_s']:.1f}")

    data, cpu, powered = simulate(sign, trim["code"], name)
    print(f"cpu_{name}_s = {cpu:.1f}")
    print(f"{name}_from_powerup = {powered}")
    time = data["time"]
    stop = case.stop_s()
    if time[-1] < stop - MAX_STEP_S:
        raise demod.WaveformError(f"{name}: the waveform ends at {time[-1]:g} s, before {stop:g} s")
    check_stimulus(name, case, data, stop)

    # working state from the operating point to the disturbance
    start = PRESETTLE_S
    print(f"{name}_start_ms = {start * 1e3:g}")
    print(f"{name}_in_lift_mv = {lift(data, 0) * 1e3:.2f}")
    in_cm = (data["in_p"] + data["in_n"]) / 2 - data["vcm"]
    lift_before = recovery.window_mean(time, in_cm, start - BEFORE_S, start)
    print(f"{name}_in_lift_before_mv = {lift_before * 1e3:.2f}")
    failures = []
    if not LIFT_V[0] <= lift_before <= LIFT_V[1]:
        failures.append(f"the TIA inputs sit {lift_before * 1e3:.0f} mV from vcm before the disturbance, "
                        "so the receiver is not in its working state")

    output = data["out_p"] - data["out_n"]
    drift = recovery.drift(time, output, start, BEFORE_S)
    print(f"{name}_presettle_drift_mv = {drift * 1e3:.4f}")
    if abs(drift) > DRIFT_V:
        failures.append(f"the output still drifts {drift * 1e3:.3f} mV in the last {BEFORE_S * 1e3:g} ms "
                        "before the disturbance")

    result = recovery.recovery(time, output, REF_HZ, start, case.end_s(), FINAL_S, BAND_V, BEFORE_S)
    print(f"{name}_before_mv = {result.before * 1e3:.3f}")
    print(f"{name}_settled_mv = {result.settled * 1e3:.3f}")
    print(f"{name}_shift_mv = {result.shift * 1e3:.3f}")
    print(f"{name}_excursion_mv = {result.excursion * 1e3:.3f}")
    drift = recovery.drift(time, output, time[-1], FINAL_S / 2)
    print(f"{name}_final_drift_mv = {drift * 1e3:.4f}")
    if abs(drift) > DRIFT_V:
        failures.append(f"the output still drifts {drift * 1e3:.3f} mV over the final window")
    print(f"{name}_in_p_peak_v = {recovery.peak(time, data['in_p'], start):.4f}")
    tia = data["tia_p"] - data["tia_n"]
    print(f"{name}_tia_end_mv = {recovery.window_mean(time, tia, stop - FINAL_S, time[-1]) * 1e3:.3f}")
    if abs(result.shift) > BAND_V:
        failures.append(f"the output settles {result.shift * 1e3:.2f} mV from its value before the disturbance, "
                        "a different final state")
    if result.seconds is None:
        print(f"{name}_recovery_ms = failed")
        failures.append(f"the output has not returned within {BAND_V * 1e3:g} mV of its settled value "
                        f"{case.room_s * 1e3:g} ms after the disturbance")
    else:
        print(f"{name}_recovery_ms = {result.seconds * 1e3:.1f}")
    if failures:
        raise decks.BenchError(f"{name}: " + "; ".join(failures))


if __name__ == "__main__":
    decks.bench_main(main, "recovery")
