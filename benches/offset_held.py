#!/usr/bin/env python3
"""Held-code offset of the whole receiver: a static offset code, modulation off, 10 uA of DC."""

import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import offset_trim  # noqa: E402
from lockin import decks, demod, gain_search  # noqa: E402

UNTRIMMED_CODE = 16
HELD_HZ = (100.0, 1000.0, 2000.0)
# From the operating point the output starts about 100 mV off and rings for some 90 ms (seed 2 at
# tt: -102 mV at the start, then within 1 uV of its final 0.1114 mV from 100 ms on).
SETTLE_S = 0.100
WINDOW_S = 0.020
WINDOW_PERIODS = 4


def held_part(sign, gain_code, code, ref_hz, title):
    """The trim bench's receiver with the offset code and the half step held by static sources.

    The receiver, its instance name and the header come first and in the same order as in the trim
    deck, so ngspice draws the same mismatch for it from the sample's seed.
    """
    deck = offset_trim.receiver_only(sign, title, gain_code, ref_hz)
    deck += decks.code_sources("dac", code, [f"dac{bit}" for bit in range(5)])
    deck += decks.logic_source("half", "dac_half", 0)
    deck += decks.logic_source("cmpen", "cmp_en", 0)
    deck += decks.TRANSIENT_OPTIONS
    return deck


def powerup_deck(sign, gain_code, code, ref_hz):
    """The held receiver from a supply ramp with the reference low, as the trim bench starts one."""
    deck = held_part(sign, gain_code, code, ref_hz, f"* held offset code {code}: power-up")
    return decks.powerup_control(deck, ref_hz, offset_trim.POWERUP_S, "held_powerup")


def held_deck(sign, gain_code, code, ref_hz, name, hints=None):
    deck = held_part(sign, gain_code, code, ref_hz, f"* held offset code {code} at {ref_hz:g} Hz")
    if hints is None:
        deck += ".nodeset v(out_p)={vdd/2} v(out_n)={vdd/2} v(xreceiver.mid_p)={vdd/2} v(xreceiver.mid_n)={vdd/2}\n"
    else:
        deck += hints

    # the trim deck's 50 us step, shortened with the reference period above 1 kHz
    step = min(50e-6, 50e-6 * gain_search.TONE_HZ / ref_hz)
    stop = SETTLE_S + max(WINDOW_S, WINDOW_PERIODS / ref_hz)
    deck += decks.transient_control(name, step, stop, ["v(out_p)", "v(out_n)"],
                                    {"out_p": "v(out_p)", "out_n": "v(out_n)"})
    return deck


def held_offset(sign, gain_code, code, ref_hz):
    """Mean of out_p - out_n in volts over whole reference periods after settling, and the CPU seconds.

    Where ngspice finds no operating point (seed 3 at tt), the run starts from the state that a
    power-up with the same code reaches, as the trim bench does.
    """
    name = f"held_{ref_hz:g}hz"
    try:
        _, cpu = decks.run(held_deck(sign, gain_code, code, ref_hz, name), sign.folder, name)
    except decks.BenchError as error:
        if "Transient op" not in str(error):
            raise
        print(f"{name}_from_powerup = 1")
        _, cpu_powerup = decks.run(powerup_deck(sign, gain_code, code, ref_hz), sign.folder, "held_powerup")
        hints = offset_trim.nodesets(offset_trim.final_state(sign.folder / "held_powerup.raw"))
        _, cpu = decks.run(held_deck(sign, gain_code, code, ref_hz, name, hints), sign.folder, name)
        cpu += cpu_powerup
    return demod.demodulated_output(sign.folder / f"{name}.txt", ref_hz, SETTLE_S), cpu


def untrimmed(sign):
    search = gain_search.find(sign)
    print(f"gain_code = {search['code']}")
    offset, cpu = held_offset(sign, search["code"], UNTRIMMED_CODE, gain_search.TONE_HZ)
    print(f"cpu_held_s = {cpu:.1f}")
    print(f"untrimmed_mv = {offset * 1e3:.3f}")


def held(sign):
    result = offset_trim.trim(sign)

    # The 1 kHz run repeats the trim deck's own final window with the code held by static sources,
    # so any difference from trimmed_signed_mv shows a different mismatch draw or start.
    offsets = {}
    for ref_hz in HELD_HZ:
        offset, cpu = held_offset(sign, result["gain_code"], result["code"], ref_hz)
        offsets[ref_hz] = offset
        print(f"cpu_held_{ref_hz:g}hz_s = {cpu:.1f}")
        print(f"held_{ref_hz:g}hz_mv = {offset * 1e3:.3f}")
    print(f"held_draw_diff_mv = {(offsets[1000.0] - result['trimmed_v']) * 1e3:.3f}")
    print(f"held_offset_mv = {max(abs(offsets[100.0]), abs(offsets[2000.0])) * 1e3:.3f}")


def chosen(seed):
    """Whether this sample is one of the seeds that make mismatch picked (OFFSET_SEEDS, commas
    between them); with no list every sample runs."""
    picked = os.environ.get("OFFSET_SEEDS", "").strip()
    if not picked:
        return True
    try:
        return int(seed) in {int(word) for word in picked.split(",")}
    except ValueError:
        raise decks.BenchError(f"unreadable seed list '{picked}' or seed '{seed}'") from None


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--untrimmed", action="store_true",
                        help=f"code {UNTRIMMED_CODE} at 1 kHz with no trim, instead of the trim and its held code")
    arguments = parser.parse_args()
    sign = decks.Sign.from_environment()
    if not chosen(os.environ.get("SIGNOFF_SEED", "")):
        print("seed_chosen = 0")
        return
    if arguments.untrimmed:
        untrimmed(sign)
    else:
        held(sign)


if __name__ == "__main__":
    decks.bench_main(main, "offset_held")
