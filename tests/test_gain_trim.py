import pytest

from lockin import decks, gain_search, gain_trim


def ideal_core(rf14=39.27e3, scale=1.0):
    """Differential transimpedance 2 Rf of each code, 1.25% of Rf14 a step."""
    return {code: scale * 2 * rf14 * (1 + (code - 14) * 0.0125) for code in range(32)}


def test_conversion_gain_of_the_nominal_chain():
    assert gain_trim.conversion_gain(78.54e3, 2.0) == pytest.approx(100.0e3, rel=1e-4)


def test_nominal_core_picks_the_code_nearest_99_4_kohm():
    code, gain = gain_trim.choose_code(ideal_core(), 2.0)
    # 99.4 / 100.0 is -0.6%, about half a step below code 14
    assert code == 14 or code == 13
    assert abs(gain - 99.4e3) <= 0.0125 * 100e3 / 2


@pytest.mark.parametrize("scale, expected", [(0.85, 28), (1.15, 3)])
def test_resistor_corners_move_the_code(scale, expected):
    code, gain = gain_trim.choose_code(ideal_core(scale=scale), 2.0)
    assert code == expected
    assert gain == pytest.approx(99.4e3, abs=0.0125 * 100e3 * scale)


def test_low_filter_gain_raises_the_code():
    high, _ = gain_trim.choose_code(ideal_core(), 2.0)
    low, _ = gain_trim.choose_code(ideal_core(), 1.9)
    assert low > high


def test_tie_breaks_to_the_lower_code():
    core = {code: 1000.0 * code + 1000.0 for code in range(32)}
    target = gain_trim.conversion_gain(core[5], 2.0) + gain_trim.conversion_gain(1000.0, 2.0) / 2
    code, _ = gain_trim.choose_code(core, 2.0, target)
    assert code == 5


@pytest.mark.parametrize("bad", [{}, {code: 1.0 for code in range(31)}])
def test_missing_codes_fail(bad):
    with pytest.raises(ValueError, match="no transimpedance"):
        gain_trim.choose_code(bad, 2.0)


def test_non_positive_values_fail():
    core = ideal_core()
    core[7] = float("nan")
    with pytest.raises(ValueError, match="not positive"):
        gain_trim.choose_code(core, 2.0)
    with pytest.raises(ValueError, match="not positive"):
        gain_trim.choose_code(ideal_core(), 0.0)


def logged(rf14=39.27e3, filter_gain=2.0):
    """The values a gain-search log holds for an ideal core: code 0 and each bit alone."""
    core = ideal_core(rf14)
    found = {f"z{code}": core[code] for code in gain_search.MEASURED_CODES}
    found["filter_gain"] = filter_gain
    return found


def test_search_rebuilds_every_code_from_the_single_bits():
    result = gain_search.choose(logged())
    core = ideal_core()
    for code in range(32):
        assert result["transimpedance"][code] == pytest.approx(core[code], rel=1e-12)
    assert result["code"] == gain_trim.choose_code(core, 2.0)[0]


@pytest.mark.parametrize("key", ["filter_gain", "z0", "z16"])
def test_search_without_a_logged_value_fails(key):
    found = logged()
    del found[key]
    with pytest.raises(decks.BenchError, match="no filter gain|no transimpedance"):
        gain_search.choose(found)


def test_steps_of_an_even_core_are_1_25_percent():
    steps = gain_trim.step_pct(ideal_core(), 2.0, target_ohm=2.0 * 2 * 39.27e3 * gain_trim.MIXER_GAIN)
    assert len(steps) == 31
    assert min(steps) == pytest.approx(1.25, abs=1e-9)
    assert max(steps) == pytest.approx(1.25, abs=1e-9)


def test_steps_follow_the_resistor_corner():
    target = 2.0 * 2 * 39.27e3 * gain_trim.MIXER_GAIN
    high = gain_trim.step_pct(ideal_core(scale=1.15), 2.0, target_ohm=target)
    low = gain_trim.step_pct(ideal_core(scale=0.85), 2.0, target_ohm=target)
    assert max(high) == pytest.approx(1.4375, abs=1e-9)
    assert min(low) == pytest.approx(1.0625, abs=1e-9)


def test_uneven_msb_shows_at_the_carry():
    # bit 4 one LSB too large: code 15 to 16 doubles while the others stay
    core = {code: 1000.0 * code + (1000.0 if code >= 16 else 0.0) for code in range(32)}
    steps = gain_trim.step_pct(core, 2.0, target_ohm=gain_trim.conversion_gain(1000.0, 2.0) * 100)
    assert steps[15] == pytest.approx(2.0)
    assert min(steps) == pytest.approx(1.0)
    assert steps.index(max(steps)) == 15


def test_steps_need_every_code():
    core = ideal_core()
    del core[31]
    with pytest.raises(ValueError):
        gain_trim.step_pct(core, 2.0)
    with pytest.raises(ValueError):
        gain_trim.step_pct(ideal_core(), 0.0)
