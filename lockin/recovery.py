"""Recovery of the demodulated output after a disturbance of the photocurrent.

The output is averaged over each reference period, periods counted from time zero as the reference
starts there. The settled value is the mean over the final window, and the output has recovered at
the end of the last period whose mean lies outside the settled value +- band. A recovery that ends
inside the final window, or never, counts as not returned, since the settled value would then rest
on the recovery itself.
"""

import math
from dataclasses import dataclass

import numpy as np

from .demod import WaveformError


@dataclass
class Recovery:
    before: float
    settled: float
    # largest distance of a period mean from the settled value, from the start of the disturbance
    excursion: float
    # seconds from the end of the disturbance, None when the output has not returned
    seconds: float | None

    @property
    def shift(self):
        return self.settled - self.before


def checked(time, values):
    """time and values as float arrays, refused unless equal in length, finite and time increasing."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or time.size < 2:
        raise WaveformError("time and values must be equal arrays of two or more points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise WaveformError("values that are not finite")
    if np.any(np.diff(time) <= 0):
        raise WaveformError("time does not increase")
    return time, values


def window_mean(time, values, start_s, end_s):
    """Mean of a piecewise-linear waveform from start_s to end_s, which it must cover."""
    time, values = checked(time, values)
    if not end_s > start_s:
        raise WaveformError(f"empty window {start_s:g} to {end_s:g} s")
    if time[0] > start_s + 1e-12 or time[-1] < end_s - 1e-12:
        raise WaveformError(f"waveform from {time[0]:g} to {time[-1]:g} s does not cover {start_s:g} to {end_s:g} s")
    inside = (time > start_s) & (time < end_s)
    t = np.concatenate(([start_s], time[inside], [end_s]))
    v = np.concatenate(([np.interp(start_s, time, values)], values[inside], [np.interp(end_s, time, values)]))
    return float(np.sum(np.diff(t) * (v[1:] + v[:-1]) / 2.0)) / (end_s - start_s)


def period_edges(ref_hz, start_s, stop_s):
    """Reference period edges from the period that holds start_s to the last whole period before stop_s."""
    if ref_hz <= 0:
        raise ValueError("reference frequency must be positive")
    # a time printed a hair off an edge still counts as on it
    first = math.floor(start_s * ref_hz * (1 + 1e-9))
    last = math.floor(stop_s * ref_hz * (1 + 1e-9))
    if last <= first:
        raise WaveformError(f"no whole reference period between {start_s:g} and {stop_s:g} s")
    return np.arange(first, last + 1) / ref_hz


def recovery(time, output, ref_hz, start_s, end_s, final_s, band, before_s):
    """Recovery of output from a disturbance between start_s and end_s.

    The value before is the mean over the before_s preceding start_s, the settled value the mean
    over the last final_s of the waveform.
    """
    time, output = checked(time, output)
    if not 0 < before_s <= start_s <= end_s:
        raise ValueError("the window before must end where the disturbance starts, and the disturbance must end after it starts")
    stop_s = float(time[-1])
    final_from = stop_s - final_s
    if final_from < end_s:
        raise WaveformError(f"the run ends at {stop_s:g} s, before a final window of {final_s:g} s after the disturbance")
    before = window_mean(time, output, start_s - before_s, start_s)
    settled = window_mean(time, output, final_from, stop_s)

    edges = period_edges(ref_hz, start_s, stop_s)
    means = np.array([window_mean(time, output, low, high) for low, high in zip(edges[:-1], edges[1:])])
    outside = np.flatnonzero(np.abs(means - settled) > band)
    returned = float(edges[outside[-1] + 1]) if outside.size else float(edges[0])
    excursion = float(np.max(np.abs(means - settled)))
    if returned > final_from:
        return Recovery(before, settled, excursion, None)
    return Recovery(before, settled, excursion, max(0.0, returned - end_s))


def drift(time, values, start_s, window_s):
    """Change of the mean from the window before start_s - window_s to the window before start_s."""
    return (window_mean(time, values, start_s - window_s, start_s)
            - window_mean(time, values, start_s - 2 * window_s, start_s - window_s))


def peak(time, values, start_s):
    """Largest value from start_s to the end of the waveform."""
    time, values = checked(time, values)
    after = time >= start_s
    if not np.any(after):
        raise WaveformError(f"waveform ends at {time[-1]:g} s, before {start_s:g} s")
    return float(np.max(values[after]))
