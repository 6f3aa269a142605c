import math

import numpy as np
import pytest

from lockin import demod, recovery

REF_HZ = 1000.0
BAND = 0.005


def run(stop_s=0.2, points=40001):
    time = np.linspace(0.0, stop_s, points)
    return time, np.full_like(time, 0.1)


def measure(time, output, start_s=0.05, end_s=0.07, final_s=0.02):
    return recovery.recovery(time, output, REF_HZ, start_s, end_s, final_s, BAND, 0.01)


def test_exponential_return_from_the_end_of_the_disturbance():
    # 100 mV, pulled to 0 from 50 to 70 ms, then back with a 10 ms time constant: the period means
    # enter 5 mV at 10 ms x ln 20 = 30.0 ms, so the last period outside ends at 100 ms
    time, output = run()
    output[(time >= 0.05) & (time < 0.07)] = 0.0
    after = time >= 0.07
    output[after] = 0.1 - 0.1 * np.exp(-(time[after] - 0.07) / 0.01)
    result = measure(time, output)
    assert result.seconds == pytest.approx(0.030, abs=1.1e-3)
    assert result.before == pytest.approx(0.1, abs=1e-4)
    assert result.settled == pytest.approx(0.1, abs=1e-6)
    assert result.excursion == pytest.approx(0.1, rel=0.01)


def test_step_back_counts_from_the_end_not_the_start():
    time, output = run()
    output[(time >= 0.05) & (time < 0.1)] = 0.110
    result = measure(time, output)
    assert result.seconds == pytest.approx(0.030, abs=1e-9)


def test_inside_the_band_is_no_recovery():
    time, output = run()
    output[(time >= 0.05) & (time < 0.1)] = 0.1 + 0.8 * BAND
    result = measure(time, output)
    assert result.seconds == 0.0
    assert result.excursion == pytest.approx(0.8 * BAND, rel=0.01)


@pytest.mark.parametrize("first, second", [(0.02, -0.015), (-0.02, 0.015)])
def test_the_later_excursion_sets_the_time_whatever_its_sign(first, second):
    time, output = run()
    output[(time >= 0.07) & (time < 0.08)] += first
    output[(time >= 0.11) & (time < 0.12)] += second
    result = measure(time, output)
    assert result.seconds == pytest.approx(0.050, abs=1e-9)
    assert result.excursion == pytest.approx(0.02, rel=1e-3)


@pytest.mark.parametrize("first, second", [(1.5, 1.2), (1.2, 1.5)])
def test_peak_takes_the_larger_of_two(first, second):
    time = np.linspace(0.0, 0.1, 1001)
    values = np.full_like(time, 0.9)
    values[300] = first
    values[700] = second
    assert recovery.peak(time, values, 0.02) == 1.5
    # before the start does not count
    assert recovery.peak(time, values, 0.05) == second


def test_not_returned_by_the_end_of_the_run():
    time, output = run()
    output[time >= 0.05] = 0.0
    output[time >= 0.195] = 0.1
    assert measure(time, output).seconds is None


def test_return_inside_the_final_window_does_not_count():
    time, output = run()
    output[(time >= 0.05) & (time < 0.19)] = 0.0
    assert measure(time, output).seconds is None


def test_a_different_final_state_shows_as_a_shift():
    time, output = run()
    output[time >= 0.07] = 0.12
    result = measure(time, output)
    assert result.shift == pytest.approx(0.02)
    assert result.seconds == 0.0


def test_drift_of_ringing_before_the_disturbance():
    time = np.linspace(0.0, 0.1, 10001)
    ringing = 0.1 + 0.01 * np.exp(-time / 0.02) * np.cos(2 * math.pi * 30 * time)
    assert abs(recovery.drift(time, ringing, 0.05, 0.01)) > 0.1 * BAND
    assert abs(recovery.drift(time, np.full_like(time, 0.1), 0.05, 0.01)) < 1e-12


def test_window_mean_of_a_ramp():
    time = np.linspace(0.0, 0.01, 11)
    assert recovery.window_mean(time, time, 0.002, 0.006) == pytest.approx(0.004)


def test_garbled_waveforms_fail():
    time, output = run()
    broken = output.copy()
    broken[5000] = np.nan
    with pytest.raises(demod.WaveformError):
        measure(time, broken)
    with pytest.raises(demod.WaveformError):
        measure(time[::-1], output)
    with pytest.raises(demod.WaveformError):
        measure(time, output[:-1])
    # too short for a final window after the disturbance
    with pytest.raises(demod.WaveformError):
        measure(time[time <= 0.08], output[time <= 0.08])
    with pytest.raises(demod.WaveformError):
        recovery.peak(time, output, 0.3)


def test_missing_waveform_file_fails(tmp_path):
    with pytest.raises(demod.WaveformError):
        demod.read_wrdata(tmp_path / "pulse.txt", ["time", "out_p", "out_n"])
