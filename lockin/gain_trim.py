"""Gain-trim search: the code whose conversion gain lands nearest the target."""

import math

# The drift of res_high_po from 27 C is +3.35% at 85 C and -2.1% at -20 C, so a trim to
# 99.4 kOhm at 27 C centres the conversion gain over temperature.
TARGET_OHM = 99.4e3
MIXER_GAIN = 2.0 / math.pi
CODES = range(32)


def conversion_gain(transimpedance_ohm, filter_gain):
    """Conversion gain of the chain for a square reference in phase with the tone."""
    return transimpedance_ohm * MIXER_GAIN * filter_gain


def choose_code(transimpedance_by_code, filter_gain, target_ohm=TARGET_OHM):
    """Return (code, predicted conversion gain) nearest the target.

    transimpedance_by_code maps each gain code 0 to 31 to the core's measured differential
    transimpedance (in-phase, at the tone frequency) in ohms.
    """
    if filter_gain <= 0:
        raise ValueError(f"filter gain {filter_gain} is not positive")
    missing = [code for code in CODES if code not in transimpedance_by_code]
    if missing:
        raise ValueError(f"no transimpedance for codes {missing}")
    for code in CODES:
        if not transimpedance_by_code[code] > 0:
            raise ValueError(f"transimpedance at code {code} is not positive")

    best = min(CODES, key=lambda code: (
        abs(conversion_gain(transimpedance_by_code[code], filter_gain) - target_ohm), code))
    return best, conversion_gain(transimpedance_by_code[best], filter_gain)


def step_pct(transimpedance_by_code, filter_gain, target_ohm=TARGET_OHM):
    """Change of the conversion gain from each code to the next, in % of the target.

    A code missing or out of order raises ValueError. The steps are those of the trimmed chain,
    so a process whose resistors run high has larger steps than one whose resistors run low.
    """
    if filter_gain <= 0:
        raise ValueError(f"filter gain {filter_gain} is not positive")
    missing = [code for code in CODES if code not in transimpedance_by_code]
    if missing:
        raise ValueError(f"no transimpedance for codes {missing}")
    return [100 * conversion_gain(transimpedance_by_code[code + 1] - transimpedance_by_code[code],
                                  filter_gain) / target_ohm for code in CODES[:-1]]
