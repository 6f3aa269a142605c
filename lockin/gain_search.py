"""The gain trim of a process, simulated: the core's transimpedance and the filter's DC gain at
27 C and 1.8 V, then the code that gain_trim.choose_code picks from them.

The trim segments of Rf are in series, so code 0 and each bit alone give every code.
"""

from . import decks, gain_trim

TRIM_VDD = 1.8
TRIM_TEMP = 27
TONE_HZ = 1000.0
DC_A = 10e-6
MEASURED_CODES = (0, 1, 2, 4, 8, 16)


def core_deck(sign):
    """Core transimpedance (AC at the tone) at code 0 and at each bit alone, loaded as by the mixer and filter."""
    deck = decks.preamble(sign, "* gain trim: core transimpedance", temp=TRIM_TEMP, vdd=TRIM_VDD)
    deck += "vdd vdd 0 {vdd}\n"
    deck += decks.PHOTODIODE.format(idc=DC_A, stimulus="ac 1")
    deck += decks.code_sources("gt", 0, [f"gain_trim{bit}" for bit in range(5)])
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
        control += [f"ac lin 1 {TONE_HZ} {TONE_HZ}",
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
    deck += ("xlpf vdd 0 fin_p fin_n fout_p fout_n fmid_p fmid_n fmid_p fmid_n fout_p fout_n vcm ib_lpf fd0 fd1 fd2 fd3 fd4 fd_half lpf\n"
             "cload_p fout_p 0 6p\ncload_n fout_n 0 6p\n")
    deck += decks.code_sources("fd", 16, [f"fd{bit}" for bit in range(5)])
    deck += decks.logic_source("fdh", "fd_half", 0)
    deck += "\n".join([
        ".control",
        "dc vdiff -0.05 0.05 0.1",
        "let out_diff = v(fout_p) - v(fout_n)", "let in_diff = v(fin_p) - v(fin_n)",
        "let gain = (out_diff[1] - out_diff[0]) / (in_diff[1] - in_diff[0])",
        'echo "trim filter_gain $&gain"',
        ".endc", ".end", ""])
    return deck


def choose(found):
    """The code from the logged values: z0 and z1, z2, z4, z8, z16 (ohms) and filter_gain."""
    if "filter_gain" not in found:
        raise decks.BenchError("trim: no filter gain in the log")
    missing = [code for code in MEASURED_CODES if f"z{code}" not in found]
    if missing:
        raise decks.BenchError(f"trim: no transimpedance for codes {missing} in the log")
    measured = {code: found[f"z{code}"] for code in MEASURED_CODES}
    transimpedance = {code: measured[0] + sum(measured[1 << bit] - measured[0]
                                              for bit in range(5) if (code >> bit) & 1)
                      for code in gain_trim.CODES}
    code, predicted = gain_trim.choose_code(transimpedance, found["filter_gain"])
    steps = gain_trim.step_pct(transimpedance, found["filter_gain"])
    return {"code": code, "filter_gain": found["filter_gain"], "transimpedance": transimpedance,
            "predicted": predicted, "max_step_pct": max(steps), "min_step_pct": min(steps)}


def find(sign):
    """Simulate both decks; return the code, what it rests on and the CPU seconds."""
    jobs = [decks.start(core_deck(sign), sign.folder, "trim_core"),
            decks.start(filter_deck(sign), sign.folder, "trim_filter")]
    found, cpu = {}, 0.0
    for job in jobs:
        log, seconds = decks.finish(job)
        found.update(decks.values(log, "trim"))
        cpu += seconds
    result = choose(found)
    result["cpu_s"] = cpu
    return result
