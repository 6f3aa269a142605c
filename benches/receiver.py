#!/usr/bin/env python3
"""Whole-receiver bench: gain trim at 27 C and 1.8 V, then three transients at the corner."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lockin import decks, demod, gain_trim  # noqa: E402

REF_HZ = 1000.0
TONE_A = 1e-6
DC_A = 10e-6
STOP_S = 0.150
SETTLE_S = 0.070
FULL_SCALE_V = 0.5
TRIM_VDD = 1.8
TRIM_TEMP = 27
# The trim segments are in series, so code 0 and each bit alone give every code.
MEASURED_CODES = (0, 1, 2, 4, 8, 16)


def code_sources(prefix, code, nodes):
    return "".join(decks.logic_source(f"{prefix}{bit}", nodes[bit], (code >> bit) & 1) for bit in range(5))


def core_deck(sign):
    """Core transimpedance (AC, 1 kHz) at code 0 and at each bit alone, loaded as by the mixer and filter."""
    deck = decks.preamble(sign, "* gain trim: core transimpedance", temp=TRIM_TEMP, vdd=TRIM_VDD)
    deck += "vdd vdd 0 {vdd}\n"
    deck += decks.PHOTODIODE.format(idc=DC_A, stimulus="ac 1")
    deck += code_sources("gt", 0, [f"gain_trim{bit}" for bit in range(5)])
    deck += ("xbias vdd 0 vcm ib_tia ib_servo ib_lpf ib_cmp bias\n"
             "xcore vdd 0 in_p in_n tia_p tia_n tia_p tia_n tia_p tia_n vcm ib_tia ib_servo"
             " gain_trim0 gain_trim1 gain_trim2 gain_trim3 gain_trim4 core\n")
    # mixer switches and filter input gates
    deck += "cload_p tia_p 0 12p\ncload_n tia_n 0 12p\n"

    control = [".control"]
    for code in MEASURED_CODES:
        for bit in range(5):
            level = TRIM_VDD if (code >> bit) & 1 else 0
            control.append(f"alter vgt{bit} dc = {level}")
        control += ["ac lin 1 1k 1k",
                    "let z = real(v(tia_p) - v(tia_n))",
                    f'echo "trim z{code} $&z"']
    control += [".endc", ".end", ""]
    return deck + "\n".join(control)


def filter_deck(sign):
    """The filter's DC gain from two operating points, driven through 10 kOhm like the mixer."""
    deck = decks.preamble(sign, "* gain trim: filter DC gain", temp=TRIM_TEMP, vdd=TRIM_VDD)
    deck += "vdd vdd 0 {vdd}\n"
    deck += "xbias vdd 0 vcm ib_tia ib_servo ib_lpf ib_cmp bias\n"
    deck += "ediff_p fin_pd vcm vdiff 0 0.5\nediff_n fin_nd vcm vdiff 0 -0.5\nvdiff vdiff 0 0.05\n"
    deck += "rfin_p fin_pd fin_p 10k\nrfin_n fin_nd fin_n 10k\n"
    deck += ("xlpf vdd 0 fin_p fin_n fout_p fout_n vcm ib_lpf fd0 fd1 fd2 fd3 fd4 fd_half lpf\n"
             "cload_p fout_p 0 6p\ncload_n fout_n 0 6p\n")
    deck += code_sources("fd", 16, [f"fd{bit}" for bit in range(5)])
    deck += decks.logic_source("fdh", "fd_half", 0)
    deck += "\n".join([
        ".control",
        "dc vdiff -0.05 0.05 0.1",
        "let out_diff = v(fout_p) - v(fout_n)", "let in_diff = v(fin_p) - v(fin_n)",
        "let gain = (out_diff[1] - out_diff[0]) / (in_diff[1] - in_diff[0])",
        'echo "trim filter_gain $&gain"',
        ".endc", ".end", ""])
    return deck


def transient_deck(sign, code, tone_a, dc_a, name):
    deck = decks.preamble(sign, f"* receiver transient, {name}")
    deck += "vdd vdd 0 {vdd}\n"
    deck += decks.PHOTODIODE.format(idc=dc_a, stimulus=f"sin(0 {tone_a} {REF_HZ})")
    deck += decks.reference_clock(REF_HZ)
    deck += code_sources("gt", code, [f"gain_trim{bit}" for bit in range(5)])
    deck += code_sources("dac", 16, [f"dac{bit}" for bit in range(5)])
    deck += decks.logic_source("half", "dac_half", 0)
    deck += ("xreceiver vdd 0 in_p in_n ref out_p out_n gain_trim0 gain_trim1 gain_trim2 gain_trim3"
             " gain_trim4 cmp_out dac0 dac1 dac2 dac3 dac4 dac_half receiver\n")
    deck += "\n".join([
        ".control",
        "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
        "save v(out_p) v(out_n) v(xreceiver.tia_p) v(xreceiver.tia_n) i(vdd)",
        f"tran 20u {STOP_S} 0 20u",
        "let out_p = v(out_p)", "let out_n = v(out_n)",
        "let tia_p = v(xreceiver.tia_p)", "let tia_n = v(xreceiver.tia_n)",
        "let idd = -i(vdd)",
        f"wrdata {name}.txt out_p out_n tia_p tia_n idd",
        ".endc", ".end", ""])
    return deck


def main():
    sign = decks.Sign.from_environment()

    # gain trim at 27 C and 1.8 V for this process
    jobs = [decks.start(core_deck(sign), sign.folder, "trim_core"),
            decks.start(filter_deck(sign), sign.folder, "trim_filter")]
    found, cpu = {}, 0.0
    for job in jobs:
        log, seconds = decks.finish(job)
        found.update(decks.values(log, "trim"))
        cpu += seconds
    if "filter_gain" not in found:
        raise decks.BenchError("trim: no filter gain in the log")
    filter_gain = found["filter_gain"]
    measured = {code: found.get(f"z{code}", float("nan")) for code in MEASURED_CODES}
    transimpedance = {code: measured[0] + sum(measured[1 << bit] - measured[0]
                                              for bit in range(5) if (code >> bit) & 1)
                      for code in range(32)}
    code, predicted = gain_trim.choose_code(transimpedance, filter_gain)
    print(f"gain_code = {code}")
    print(f"filter_dc_gain = {filter_gain:.5f}")
    print(f"core_z14_kohm = {transimpedance[14] / 1e3:.4f}")
    print(f"predicted_gain_kohm = {predicted / 1e3:.4f}")
    print(f"cpu_trim_s = {cpu:.1f}")

    # three transients at the corner
    runs = {"in_phase": (TONE_A, DC_A), "inverted": (-TONE_A, DC_A), "no_dc": (TONE_A, 0.0)}
    jobs = {name: decks.start(transient_deck(sign, code, tone_a, dc_a, name), sign.folder, name)
            for name, (tone_a, dc_a) in runs.items()}
    vout = {}
    for name, job in jobs.items():
        _, cpu = decks.finish(job)
        print(f"cpu_{name}_s = {cpu:.1f}")
        data = demod.read_wrdata(sign.folder / f"{name}.txt", ["time", "out_p", "out_n", "tia_p", "tia_n", "idd"])
        vout[name] = demod.period_mean(data["time"], data["out_p"] - data["out_n"], REF_HZ, SETTLE_S)
        if name == "in_phase":
            tia_dc = demod.period_mean(data["time"], data["tia_p"] - data["tia_n"], REF_HZ, SETTLE_S)
            idd = demod.period_mean(data["time"], data["idd"], REF_HZ, SETTLE_S)

    print(f"vout_mv = {vout['in_phase'] * 1e3:.3f}")
    print(f"vout_inverted_mv = {vout['inverted'] * 1e3:.3f}")
    print(f"gain_kohm = {(vout['in_phase'] - vout['inverted']) / (2 * TONE_A) / 1e3:.3f}")
    print(f"dc_shift_pct = {abs(vout['in_phase'] - vout['no_dc']) / FULL_SCALE_V * 100:.4g}")
    print(f"tia_dc_mv = {abs(tia_dc) * 1e3:.4g}")
    print(f"idd_ua = {idd * 1e6:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (decks.BenchError, demod.WaveformError, ValueError) as error:
        print(f"receiver bench failed: {error}", file=sys.stderr)
        sys.exit(1)
