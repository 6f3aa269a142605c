import math

import numpy as np
import pytest

from lockin import model


def ideal_receiver(rf=100e3, dc_gain=2.0, tia=None, unit=None, rise=0.0, fall=0.0, offset=0.0):
    core = model.Core(rf_ohm=rf, pole_hz=1e12, servo_hz=1e-9, temp_c=27.0)
    mixer = model.Mixer(rise_delay_s=rise, fall_delay_s=fall, on_resistance_ohm=1e3, load_farad=1e-12)
    x = np.linspace(-0.6, 0.6, 61)
    lpf = model.Filter(transfer=model.Transfer(x, dc_gain * x + offset), f0_hz=30.0, q=0.707,
                       dac_step_v=-2e-3, input_unit=unit or model.linear_transfer(1.0))
    return model.Receiver(core=core, tia=tia or model.linear_transfer(10e-6), mixer=mixer, filter=lpf)


# arithmetic with a flat filter and an ideal mixer

def test_gain_is_two_over_pi_times_rf_times_filter_gain():
    receiver = ideal_receiver(rf=100e3, dc_gain=2.0)
    assert receiver.gain(1000.0) == pytest.approx(2 / math.pi * 100e3 * 2.0, rel=1e-6)


def test_output_of_a_tone_matches_the_small_signal_gain():
    receiver = ideal_receiver(rf=100e3, dc_gain=2.0)
    assert receiver.output(1e-6, 1000.0) == pytest.approx(2 / math.pi * 0.1 * 2.0, rel=1e-4)


def test_reference_in_antiphase_gives_a_negative_output():
    # switching half a period late swaps the halves
    receiver = ideal_receiver(rise=0.5e-3, fall=0.5e-3)
    assert receiver.gain(1000.0) == pytest.approx(-2 / math.pi * 100e3 * 2.0, rel=1e-6)


def test_reference_in_quadrature_gives_nothing():
    receiver = ideal_receiver(rise=0.25e-3, fall=0.25e-3)
    assert abs(receiver.gain(1000.0)) < 1e-6 * 100e3


def test_feedback_pole_lowers_the_in_phase_gain():
    receiver = ideal_receiver()
    receiver.core.pole_hz = 1000.0
    # Re{1 / (1 + j)} = 1/2
    assert receiver.gain(1000.0) == pytest.approx(0.5 * 2 / math.pi * 100e3 * 2.0, rel=1e-6)


def test_servo_corner_lowers_the_in_phase_gain():
    receiver = ideal_receiver()
    receiver.core.servo_hz = 100.0
    # Re{j / (1 + j)} = 1/2 at the corner
    assert receiver.gain(100.0) == pytest.approx(0.5 * 2 / math.pi * 100e3 * 2.0, rel=1e-6)


def test_rf_drift_scales_the_gain():
    receiver = ideal_receiver()
    receiver.core.tc1 = 1e-3
    assert receiver.gain(1000.0, 87.0) / receiver.gain(1000.0, 27.0) == pytest.approx(1.06, rel=1e-9)


def test_offset_adds_filter_dac_and_mixer_terms():
    receiver = ideal_receiver(offset=1e-3)
    receiver.mixer.offset_v = 0.5e-3
    assert receiver.offset(1000.0, code=18) == pytest.approx(1e-3 + 2.0 * 0.5e-3 + 2 * -2e-3)
    assert receiver.output(0.0, 1000.0, code=18) == pytest.approx(receiver.offset(1000.0, code=18), abs=1e-9)


def test_duty_error_passes_a_share_of_the_tia_dc():
    # straight path on 10 us longer than half a period at 1 kHz: D = 0.51
    receiver = ideal_receiver(rise=0.0, fall=10e-6)
    assert receiver.mixer.dc_share(1000.0) == pytest.approx(0.02, rel=1e-9)


# nonlinearity

def test_linear_units_give_no_linearity_error():
    _, worst = ideal_receiver().linearity_pct([1e-6, 5e-6], 1000.0)
    assert worst < 1e-3


def test_compressive_tia_gives_the_mean_of_its_rectified_output():
    # a cubic TIA, y = x - x^3 / (3 a^2): the rectified mean of sin - k sin^3 is (2/pi)(1 - 2k/3)
    a = 20e-6
    x = np.linspace(-10e-6, 10e-6, 2001)
    tia = model.Transfer(x, x - x ** 3 / (3 * a ** 2))
    receiver = ideal_receiver(tia=tia)
    tone = 5e-6
    k = tone ** 2 / (3 * a ** 2)
    expected = 2 / math.pi * (1 - 2 * k / 3) * 100e3 * tone * 2.0
    assert receiver.output(tone, 1000.0) == pytest.approx(expected, rel=1e-3)
    errors, worst = receiver.linearity_pct([tone], 1000.0)
    assert worst == pytest.approx(2 * k / 3 * 100, rel=2e-2)
    assert errors[0] < 0


def test_expanding_filter_transfer_raises_the_output():
    # a filter whose DC transfer gains 10% above 0.2 V in reads 10% high there
    x = np.linspace(-0.6, 0.6, 241)
    y = np.where(np.abs(x) <= 0.2, 2 * x, np.sign(x) * (0.4 + 2.2 * (np.abs(x) - 0.2)))
    receiver = ideal_receiver()
    receiver.filter.transfer = model.Transfer(x, y)
    # 0.3 V at the mixer output: 0.4 + 2.2 * 0.1
    tone = 0.3 / (2 / math.pi * 100e3)
    assert receiver.output(tone, 1000.0) == pytest.approx(0.62, rel=1e-3)


def test_transfer_outside_its_sweep_fails():
    receiver = ideal_receiver(tia=model.linear_transfer(2e-6))
    with pytest.raises(model.ModelError):
        receiver.output(5e-6, 1000.0)


def test_transfer_refuses_a_sweep_that_is_not_monotonic():
    x = np.linspace(-1, 1, 21)
    with pytest.raises(model.ModelError):
        model.Transfer(x, np.sin(4 * x))


def test_transfer_refuses_a_sweep_that_misses_zero():
    x = np.linspace(0.1, 1, 21)
    with pytest.raises(model.ModelError):
        model.Transfer(x, x)


# fits from known responses

def test_fit_core_recovers_rf_and_both_corners():
    truth = model.Core(rf_ohm=78e3, pole_hz=2e5, servo_hz=2.5, temp_c=27.0)
    f = np.geomspace(0.05, 1e6, 300)
    fitted = model.fit_core(f, truth.transimpedance(f), 27.0)
    assert fitted.rf_ohm == pytest.approx(78e3, rel=1e-3)
    assert fitted.pole_hz == pytest.approx(2e5, rel=1e-2)
    assert fitted.servo_hz == pytest.approx(2.5, rel=1e-2)
    assert fitted.cf_farad == pytest.approx(1 / (2 * math.pi * 78e3 * 2e5), rel=1e-2)


def test_fit_core_refuses_a_sweep_without_a_pass_band():
    f = np.geomspace(10, 1e3, 20)
    with pytest.raises(model.ModelError):
        model.fit_core(f, 1e5 * f, 27.0)


def test_fit_drift_recovers_both_coefficients():
    temps = [-20.0, 27.0, 85.0]
    rf = [100e3 * (1 + 5e-4 * (t - 27) + 1e-6 * (t - 27) ** 2) for t in temps]
    tc1, tc2 = model.fit_drift(temps, rf, 27.0)
    assert tc1 == pytest.approx(5e-4, rel=1e-6)
    assert tc2 == pytest.approx(1e-6, rel=1e-6)


def test_fit_biquad_recovers_f0_and_q():
    f = np.geomspace(0.5, 2000, 200)
    s = 1j * f / 30.0
    h = 2.0 / (1 + s / 0.707 + s * s)
    dc_gain, f0, q = model.fit_biquad(f, h)
    assert dc_gain == pytest.approx(2.0, rel=1e-3)
    assert f0 == pytest.approx(30.0, rel=1e-3)
    assert q == pytest.approx(0.707, rel=1e-2)


def test_fit_mixer_measures_each_edge_on_its_own():
    period = 1e-3
    t = np.arange(0, 2 * period, 1e-8)
    ref = np.where((t % period) < period / 2, 1.8, 0.0)
    straight = ((t - 3e-8) % period) < period / 2 - 3e-8 + 5e-8
    out = np.where(straight, 0.05, -0.05)
    rise, fall = model.fit_mixer(t, ref, out, 0.05, 1.8, 1000.0)
    assert rise == pytest.approx(3e-8, abs=2e-8)
    assert fall == pytest.approx(5e-8, abs=2e-8)
    assert fall > rise


def test_root_sum_and_error():
    assert model.root_sum({"a": 3.0, "b": 4.0}) == pytest.approx(5.0)
    assert model.error_pct(102.0, 100.0) == pytest.approx(2.0)
    assert model.error_pct(98.0, 100.0) == pytest.approx(-2.0)
    with pytest.raises(model.ModelError):
        model.error_pct(1.0, 0.0)
    with pytest.raises(model.ModelError):
        model.root_sum({})


# model noise against the whole core's total, with the model bench's figures at tt and ff_hot

NOISE_PARTS = {"tia": 0.74, "loads": 0.013, "servo": 1.79, "bias": 1.09}
NOISE_TOTAL = 2.216
FF_HOT_PARTS = {"tia": 0.7819, "loads": 0.01406, "servo": 2.278, "bias": 0.8312}
FF_HOT_TOTAL = 2.525


@pytest.mark.parametrize("parts, total", [(NOISE_PARTS, NOISE_TOTAL), (FF_HOT_PARTS, FF_HOT_TOTAL)])
def test_noise_agrees_with_every_part(parts, total):
    error = model.noise_error_pct(parts, total)
    assert error == pytest.approx(abs(math.sqrt(sum(value ** 2 for value in parts.values())) / total - 1) * 100)
    assert error < model.NOISE_TOLERANCE_PCT


@pytest.mark.parametrize("parts, total", [(NOISE_PARTS, NOISE_TOTAL), (FF_HOT_PARTS, FF_HOT_TOTAL)])
@pytest.mark.parametrize("left_out", ["tia", "servo", "bias"])
def test_noise_without_a_part_fails(parts, total, left_out):
    kept = {name: value for name, value in parts.items() if name != left_out}
    assert model.noise_error_pct(kept, total) > model.NOISE_TOLERANCE_PCT


@pytest.mark.parametrize("parts, total", [
    ({}, NOISE_TOTAL),
    ({**NOISE_PARTS, "bias": None}, NOISE_TOTAL),
    ({**NOISE_PARTS, "bias": 0.0}, NOISE_TOTAL),
    ({**NOISE_PARTS, "bias": "1.09"}, NOISE_TOTAL),
    ({**NOISE_PARTS, "bias": float("nan")}, NOISE_TOTAL),
    (NOISE_PARTS, 0.0),
    (NOISE_PARTS, None),
])
def test_noise_refuses_missing_or_garbled_figures(parts, total):
    with pytest.raises(model.ModelError):
        model.noise_error_pct(parts, total)
