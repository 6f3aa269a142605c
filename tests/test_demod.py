import math

import numpy as np
import pytest

from lockin import demod


REF_HZ = 1000.0


def square_mixed(amplitude, dc=0.0, phase_s=0.0, ref_hz=REF_HZ, end_s=0.02, points=20001):
    """A tone commutated by a square reference, as the mixer output."""
    time = np.linspace(0.0, end_s, points)
    tone = amplitude * np.sin(2 * math.pi * ref_hz * (time - phase_s))
    reference = np.where(np.sin(2 * math.pi * ref_hz * time) >= 0, 1.0, -1.0)
    return time, tone * reference + dc


def write_wrdata(path, columns, rows=None):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)]
    for row in data[:rows]:
        lines.append(" ".join(f"{value:.9e}" for value in row))
    path.write_text("\n".join(lines) + "\n")


def test_period_mean_of_mixed_tone_is_two_over_pi():
    time, mixed = square_mixed(0.1)
    assert demod.period_mean(time, mixed, REF_HZ, 0.005) == pytest.approx(0.2 / math.pi, rel=1e-3)


def test_period_mean_sees_inverted_tone_and_dc():
    time, mixed = square_mixed(-0.05, dc=0.01)
    assert demod.period_mean(time, mixed, REF_HZ, 0.0) == pytest.approx(-0.1 / math.pi + 0.01, rel=1e-3)


def test_period_mean_uses_whole_periods_only():
    # a ramp window that ends mid-period would bias the mean of a sine
    time = np.linspace(0.0, 0.0105, 10501)
    values = np.sin(2 * math.pi * REF_HZ * time) + 0.25
    assert demod.period_mean(time, values, REF_HZ, 0.0) == pytest.approx(0.25, abs=1e-4)


def test_tone_amplitude_and_sign():
    time = np.linspace(0.0, 0.01, 10001)
    in_phase, quadrature = demod.tone(time, 2e-6 * np.sin(2 * math.pi * REF_HZ * time), REF_HZ, 0.0)
    assert in_phase == pytest.approx(2e-6, rel=1e-3)
    assert abs(quadrature) < 1e-9

    in_phase, _ = demod.tone(time, -1e-6 * np.sin(2 * math.pi * REF_HZ * time), REF_HZ, 0.0)
    assert in_phase == pytest.approx(-1e-6, rel=1e-3)


def test_tone_catches_a_factor_of_two():
    time = np.linspace(0.0, 0.01, 10001)
    in_phase, _ = demod.tone(time, 1.0 * np.sin(2 * math.pi * REF_HZ * time), REF_HZ, 0.0)
    assert in_phase != pytest.approx(0.5, rel=0.1)
    assert in_phase != pytest.approx(2.0, rel=0.1)


def test_swapped_reference_phase_flips_the_output():
    in_phase_time, in_phase = square_mixed(0.1)
    _, swapped = square_mixed(0.1, phase_s=0.5 / REF_HZ)
    assert demod.period_mean(in_phase_time, in_phase, REF_HZ, 0.0) > 0.06
    assert demod.period_mean(in_phase_time, swapped, REF_HZ, 0.0) < -0.06


def test_quadrature_reference_gives_no_output():
    time, mixed = square_mixed(0.1, phase_s=0.25 / REF_HZ)
    # the 1 us sampling of the switching edges leaves about 2e-4
    assert abs(demod.period_mean(time, mixed, REF_HZ, 0.0)) < 1e-3


def test_demodulated_output_from_file(tmp_path):
    time, mixed = square_mixed(0.1)
    path = tmp_path / "run.txt"
    write_wrdata(path, {"time": time, "out_p": 0.9 + mixed / 2, "out_n": 0.9 - mixed / 2})
    assert demod.demodulated_output(path, REF_HZ, 0.005) == pytest.approx(0.2 / math.pi, rel=1e-3)


def test_missing_file_fails(tmp_path):
    with pytest.raises(demod.WaveformError, match="no waveform file"):
        demod.demodulated_output(tmp_path / "absent.txt", REF_HZ, 0.0)


def test_missing_column_fails(tmp_path):
    time, mixed = square_mixed(0.1)
    path = tmp_path / "run.txt"
    write_wrdata(path, {"time": time, "out_p": mixed})
    with pytest.raises(demod.WaveformError, match="no column out_n"):
        demod.demodulated_output(path, REF_HZ, 0.0)


def test_truncated_waveform_fails(tmp_path):
    time, mixed = square_mixed(0.1)
    path = tmp_path / "run.txt"
    write_wrdata(path, {"time": time, "out_p": mixed, "out_n": 0 * mixed}, rows=3000)
    with pytest.raises(demod.WaveformError, match="before one whole period"):
        demod.demodulated_output(path, REF_HZ, 0.005)


def test_cut_last_line_fails(tmp_path):
    time, mixed = square_mixed(0.1)
    path = tmp_path / "run.txt"
    write_wrdata(path, {"time": time, "out_p": mixed, "out_n": 0 * mixed})
    text = path.read_text()
    path.write_text(text[: text.rindex(" ")] + "\n")
    with pytest.raises(demod.WaveformError, match="fields"):
        demod.demodulated_output(path, REF_HZ, 0.0)


@pytest.mark.parametrize("bad", ["nan", "1.0e-0x", "inf"])
def test_garbled_value_fails(tmp_path, bad):
    time, mixed = square_mixed(0.1)
    path = tmp_path / "run.txt"
    write_wrdata(path, {"time": time, "out_p": mixed, "out_n": 0 * mixed})
    lines = path.read_text().splitlines()
    fields = lines[500].split()
    fields[1] = bad
    lines[500] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(demod.WaveformError):
        demod.demodulated_output(path, REF_HZ, 0.0)


def test_empty_file_fails(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text("")
    with pytest.raises(demod.WaveformError, match="no data rows"):
        demod.demodulated_output(path, REF_HZ, 0.0)


def test_time_going_backwards_fails(tmp_path):
    time, mixed = square_mixed(0.1)
    time[100], time[101] = time[101], time[100]
    path = tmp_path / "run.txt"
    write_wrdata(path, {"time": time, "out_p": mixed, "out_n": 0 * mixed})
    with pytest.raises(demod.WaveformError, match="goes backwards"):
        demod.demodulated_output(path, REF_HZ, 0.0)


def test_repeated_time_stamps_keep_the_later_row(tmp_path):
    time, mixed = square_mixed(0.1)
    path = tmp_path / "run.txt"
    write_wrdata(path, {"time": np.insert(time, 101, time[100]), "out_p": np.insert(mixed, 101, 5.0),
                        "out_n": np.insert(0 * mixed, 101, 0.0)})
    data = demod.read_wrdata(path, ["time", "out_p"])
    assert data["time"].size == time.size
    assert data["out_p"][100] == 5.0


def photodiode_current(dc_a, tone_a, end_s=0.02, points=20001):
    time = np.linspace(0.0, end_s, points)
    return time, dc_a + tone_a * np.sin(2 * math.pi * REF_HZ * time)


def test_stimulus_with_its_dc_passes():
    time, current = photodiode_current(10e-6, 1e-6)
    mean, in_phase = demod.check_stimulus(time, current, REF_HZ, 0.005, 10e-6, 1e-6)
    assert mean == pytest.approx(10e-6, rel=1e-4)
    assert in_phase == pytest.approx(1e-6, rel=1e-3)


def test_stimulus_without_its_dc_fails():
    # the source written 'dc 10u sin(0 1u 1k)': the transient carries the tone alone
    time, current = photodiode_current(0.0, 1e-6)
    with pytest.raises(demod.WaveformError, match="photodiode DC"):
        demod.check_stimulus(time, current, REF_HZ, 0.005, 10e-6, 1e-6)


def test_stimulus_dc_off_by_two_percent_fails():
    time, current = photodiode_current(9.8e-6, 1e-6)
    with pytest.raises(demod.WaveformError, match="photodiode DC"):
        demod.check_stimulus(time, current, REF_HZ, 0.005, 10e-6, 1e-6)


def test_stimulus_asked_without_dc_is_held_to_its_tone():
    time, current = photodiode_current(0.0, 1e-6)
    demod.check_stimulus(time, current, REF_HZ, 0.005, 0.0, 1e-6)
    time, current = photodiode_current(0.05e-6, 1e-6)
    with pytest.raises(demod.WaveformError, match="photodiode DC"):
        demod.check_stimulus(time, current, REF_HZ, 0.005, 0.0, 1e-6)


def test_stimulus_with_inverted_tone_fails():
    time, current = photodiode_current(10e-6, -1e-6)
    with pytest.raises(demod.WaveformError, match="photodiode tone"):
        demod.check_stimulus(time, current, REF_HZ, 0.005, 10e-6, 1e-6)


def test_settled_mean_finds_final_value_and_time_constant():
    time = np.linspace(0.0, 0.15, 150001)
    values = 1.3e-3 - 0.2e-3 * np.exp(-time / 0.062) + 0.5e-3 * np.sin(2 * math.pi * REF_HZ * time)
    final, tau = demod.settled_mean(time, values, REF_HZ, 0.06, 0.15)
    assert final == pytest.approx(1.3e-3, rel=1e-3)
    assert tau == pytest.approx(0.062, rel=1e-2)


def test_settled_mean_of_a_flat_waveform():
    time = np.linspace(0.0, 0.15, 15001)
    final, tau = demod.settled_mean(time, np.full(time.size, 35e-6), REF_HZ, 0.06, 0.15)
    assert final == pytest.approx(35e-6)
    assert tau == 0.0


def test_settled_mean_fails_on_a_growing_residual():
    time = np.linspace(0.0, 0.15, 15001)
    with pytest.raises(demod.WaveformError, match="not exponential"):
        demod.settled_mean(time, 1e-3 * np.exp(time / 0.05), REF_HZ, 0.06, 0.15)


def test_settled_mean_fails_on_a_short_waveform():
    time = np.linspace(0.0, 0.1, 10001)
    with pytest.raises(demod.WaveformError, match="does not cover"):
        demod.settled_mean(time, np.zeros(time.size), REF_HZ, 0.06, 0.15)


def test_period_means_of_a_settling_tone():
    time = np.linspace(0.0, 0.0105, 21001)
    values = np.sin(2 * math.pi * REF_HZ * time) + 1.0 - np.exp(-time / 2e-3)
    means, edges = demod.period_means(time, values, REF_HZ)
    assert edges == pytest.approx(np.arange(11) * 1e-3)
    expected = [1.0 - 2.0 * (math.exp(-k / 2) - math.exp(-(k + 1) / 2)) for k in range(10)]
    assert means == pytest.approx(expected, abs=1e-5)


def test_entry_time_is_the_end_of_the_last_period_outside():
    edges = np.arange(7) * 1e-3
    means = np.array([0.0, 0.5, 0.995, 1.02, 0.996, 1.0])
    assert demod.entry_time(means, edges, 1.0, 0.01) == pytest.approx(4e-3)
    assert demod.entry_time(np.ones(6), edges, 1.0, 0.01) == 0.0
    assert demod.entry_time(means[:4], edges[:5], 1.0, 0.01) is None
