"""Demodulation extractor for the receiver benches."""

import math
from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    """A waveform that is missing, truncated or unreadable."""


def read_wrdata(path, names):
    """Read an ngspice wrdata file (wr_singlescale, wr_vecnames) into a dict of arrays.

    Every name must be a column, and every row must hold a finite number in each column.
    Rows that repeat a time stamp keep the later one.
    """
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no waveform file")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise WaveformError(f"{path}: no data rows")

    header = lines[0].split()
    missing = [name for name in names if name not in header]
    if missing:
        raise WaveformError(f"{path}: no column {', '.join(missing)} (has {', '.join(header)})")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise WaveformError(f"{path}:{number}: {len(fields)} fields, expected {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise WaveformError(f"{path}:{number}: {error}") from None

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: values that are not finite")
    time = data[:, 0]
    step = np.diff(time)
    if np.any(step < 0):
        raise WaveformError(f"{path}: time goes backwards")
    # ngspice prints a breakpoint twice when its neighbours agree to the printed digits
    data = data[np.append(step > 0, True)]
    return {name: data[:, header.index(name)] for name in header}


def _window(time, ref_hz, settle_s):
    """Start and end of the whole reference periods after settling."""
    if ref_hz <= 0:
        raise ValueError("reference frequency must be positive")
    period = 1.0 / ref_hz
    if time[0] > settle_s + 1e-12:
        raise WaveformError(f"waveform starts at {time[0]:g} s, after the settling time {settle_s:g} s")
    periods = math.floor((time[-1] - settle_s) / period * (1 + 1e-9))
    if periods < 1:
        raise WaveformError(
            f"waveform ends at {time[-1]:g} s, before one whole period after {settle_s:g} s")
    return settle_s, settle_s + periods * period


def _integral(time, values, start, end):
    """Integral of a piecewise-linear waveform from start to end."""
    inside = (time > start) & (time < end)
    t = np.concatenate(([start], time[inside], [end]))
    v = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(end, time, values)]))
    return float(np.sum(np.diff(t) * (v[1:] + v[:-1]) / 2.0))


def period_mean(time, values, ref_hz, settle_s):
    """Mean of a waveform over the whole reference periods after settle_s."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.shape != values.shape or time.size < 2:
        raise WaveformError("time and values must be equal arrays of two or more points")
    start, end = _window(time, ref_hz, settle_s)
    return _integral(time, values, start, end) / (end - start)


def tone(time, values, ref_hz, settle_s, phase_s=0.0):
    """In-phase and quadrature peak amplitudes of the tone at ref_hz.

    The reference is sin(2 pi f (t - phase_s)), so a tone in phase with it gives a positive
    in-phase amplitude and an inverted tone a negative one.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.shape != values.shape or time.size < 2:
        raise WaveformError("time and values must be equal arrays of two or more points")
    start, end = _window(time, ref_hz, settle_s)

    # fine uniform grid, so the products are integrated as accurately as the waveform itself
    points = max(64 * round((end - start) * ref_hz), 2 * time.size)
    grid = np.linspace(start, end, points + 1)
    signal = np.interp(grid, time, values)
    angle = 2.0 * math.pi * ref_hz * (grid - phase_s)
    scale = 2.0 / (end - start)
    in_phase = scale * _integral(grid, signal * np.sin(angle), start, end)
    quadrature = scale * _integral(grid, signal * np.cos(angle), start, end)
    return in_phase, quadrature


def check_stimulus(time, current, ref_hz, settle_s, dc_a, tone_a):
    """Mean and tone of the photodiode current that a run applied, held to what it asked for.

    A transient takes a source's function and ignores its DC value, so a deck can quietly run
    without its DC. Both must lie within 1% of the request; a run that asks for no DC is held to
    1% of its tone. Returns the measured mean and in-phase amplitude.
    """
    mean = period_mean(time, current, ref_hz, settle_s)
    in_phase, _ = tone(time, current, ref_hz, settle_s)
    tolerance = 0.01 * max(abs(dc_a), abs(tone_a))
    if abs(mean - dc_a) > tolerance:
        raise WaveformError(f"photodiode DC {mean:.4g} A, the run asked for {dc_a:.4g} A")
    if abs(in_phase - tone_a) > 0.01 * abs(tone_a):
        raise WaveformError(f"photodiode tone {in_phase:.4g} A, the run asked for {tone_a:.4g} A")
    return mean, in_phase


def settled_mean(time, values, ref_hz, start_s, end_s, flat=5e-6):
    """Final value and time constant of a slow exponential settling, from three window means.

    The span from start_s to end_s is cut into three equal windows of whole reference periods.
    Their means y1, y2 and y3 of a + b exp(-t/tau) keep the same ratio r = (y3 - y2)/(y2 - y1),
    so a = y3 + (y3 - y2) r/(1 - r) and tau = -window/ln r. A span that moves by less than flat
    counts as settled (tau 0); one that moves away or rings is an error.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    period = 1.0 / ref_hz
    periods = math.floor((end_s - start_s) / period * (1 + 1e-9)) // 3
    if periods < 1:
        raise WaveformError(f"{start_s:g} to {end_s:g} s holds fewer than three reference periods")
    if time[0] > start_s + 1e-12 or time[-1] < start_s + 3 * periods * period - 1e-12:
        raise WaveformError(f"waveform from {time[0]:g} to {time[-1]:g} s does not cover {start_s:g} to {end_s:g} s")
    window = periods * period
    means = [_integral(time, values, start_s + k * window, start_s + (k + 1) * window) / window for k in range(3)]
    first, second, third = means
    if abs(third - first) < flat:
        return third, 0.0
    if first == second:
        raise WaveformError("settling is not exponential: the first two windows are equal")
    ratio = (third - second) / (second - first)
    if not 0 < ratio < 1:
        raise WaveformError(f"settling is not exponential: window means {first:.4g}, {second:.4g}, {third:.4g}")
    return third + (third - second) * ratio / (1 - ratio), -window / math.log(ratio)


def demodulated_output(path, ref_hz, settle_s, positive="out_p", negative="out_n"):
    """Mean of positive - negative over whole reference periods, from a wrdata file, in volts."""
    data = read_wrdata(path, ["time", positive, negative])
    return period_mean(data["time"], data[positive] - data[negative], ref_hz, settle_s)



def period_means(time, values, ref_hz):
    """Means over each whole reference period from the start of the waveform, and the periods' edges."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.shape != values.shape or time.size < 2:
        raise WaveformError("time and values must be equal arrays of two or more points")
    start, end = _window(time, ref_hz, time[0])
    edges = start + np.arange(round((end - start) * ref_hz) + 1) / ref_hz
    means = np.array([_integral(time, values, edges[k], edges[k + 1]) * ref_hz for k in range(edges.size - 1)])
    return means, edges


def entry_time(means, edges, target, band):
    """Time from which every period mean stays within target +- band: the end of the last period outside.

    None when the last period is outside, so the waveform never settled within the run.
    """
    outside = np.flatnonzero(np.abs(np.asarray(means) - target) > band)
    if outside.size == 0:
        return float(edges[0])
    if outside[-1] == len(means) - 1:
        return None
    return float(edges[outside[-1] + 1])
