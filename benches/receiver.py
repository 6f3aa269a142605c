#!/usr/bin/env python3
"""Whole-receiver bench: gain trim at 27 C and 1.8 V, then three transients at the corner."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lockin import decks, demod, gain_search  # noqa: E402

# the tone and reference frequency; a corner's tone_hz parameter sets it
REF_HZ = float(os.environ.get("SIGNOFF_TONE_HZ", gain_search.TONE_HZ))
TONE_A = 1e-6
DC_A = gain_search.DC_A
# The in-phase run goes on to 150 ms for the servo's settling, which tia_dc_mv fits over 70 to
# 150 ms. The output is read over 70 to 110 ms in every run, so the other two end there.
STOP_S = 0.150
SHORT_STOP_S = 0.110
SETTLE_S = 0.070
FULL_SCALE_V = 0.5
# 20 us steps at most at 1 kHz: the trapezoidal integration of the rectified tone reads about
# (pi f h)^2/3 low, 0.13% at 20 us and 0.8% at 50 us (tt, 150 ms runs), so the step scales with 1/f
MAX_STEP_S = 20e-6 * gain_search.TONE_HZ / REF_HZ


def main():
    sign = decks.Sign.from_environment()

    print(f"tone_hz = {REF_HZ:g}")

    # gain trim at 27 C and 1.8 V for this process
    trim = gain_search.find(sign)
    code = trim["code"]
    print(f"gain_code = {code}")
    print(f"filter_dc_gain = {trim['filter_gain']:.5f}")
    print(f"core_z14_kohm = {trim['transimpedance'][14] / 1e3:.4f}")
    print(f"predicted_gain_kohm = {trim['predicted'] / 1e3:.4f}")
    print(f"max_step_pct = {trim['max_step_pct']:.4f}")
    print(f"min_step_pct = {trim['min_step_pct']:.4f}")
    print(f"cpu_trim_s = {trim['cpu_s']:.1f}")

    # three transients at the corner
    runs = {"in_phase": (DC_A, TONE_A), "inverted": (DC_A, -TONE_A), "no_dc": (0.0, TONE_A)}
    jobs = {}
    for name, (dc_a, tone_a) in runs.items():
        stop_s = STOP_S if name == "in_phase" else SHORT_STOP_S
        deck = decks.receiver_transient(sign, code, tone_a, dc_a, name, REF_HZ, MAX_STEP_S, stop_s)
        jobs[name] = decks.start(deck, sign.folder, name)
    vout = {}
    for name, job in jobs.items():
        _, cpu = decks.finish(job)
        print(f"cpu_{name}_s = {cpu:.1f}")
        data = demod.read_wrdata(sign.folder / f"{name}.txt",
                                 ["time", "out_p", "out_n", "tia_p", "tia_n", "idd", "ipd"])
        ipd_dc, _ = demod.check_stimulus(data["time"], data["ipd"], REF_HZ, SETTLE_S, *runs[name])
        print(f"ipd_{name}_ua = {ipd_dc * 1e6:.4f}")
        window = data["time"] <= SHORT_STOP_S + 1e-9
        vout[name] = demod.period_mean(data["time"][window], (data["out_p"] - data["out_n"])[window],
                                       REF_HZ, SETTLE_S)
        if name == "in_phase":
            tia = data["tia_p"] - data["tia_n"]
            tia_window = demod.period_mean(data["time"], tia, REF_HZ, SETTLE_S)
            tia_settled, tau = demod.settled_mean(data["time"], tia, REF_HZ, SETTLE_S, STOP_S)
            idd = demod.period_mean(data["time"], data["idd"], REF_HZ, SETTLE_S)

    print(f"vout_mv = {vout['in_phase'] * 1e3:.3f}")
    print(f"vout_inverted_mv = {vout['inverted'] * 1e3:.3f}")
    print(f"gain_kohm = {(vout['in_phase'] - vout['inverted']) / (2 * TONE_A) / 1e3:.3f}")
    print(f"dc_shift_pct = {abs(vout['in_phase'] - vout['no_dc']) / FULL_SCALE_V * 100:.4g}")
    # The servo is still pulling the residual in at the end of the run (its loop corner is a few
    # hertz), so the row takes the larger of the measured mean and its settled value.
    print(f"tia_dc_window_mv = {tia_window * 1e3:.4g}")
    print(f"tia_dc_settled_mv = {tia_settled * 1e3:.4g}")
    print(f"servo_tau_ms = {tau * 1e3:.3g}")
    print(f"tia_dc_mv = {max(abs(tia_window), abs(tia_settled)) * 1e3:.4g}")
    print(f"idd_ua = {idd * 1e6:.2f}")


if __name__ == "__main__":
    decks.bench_main(main, "receiver")
