import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("tables", ROOT / "doc" / "tables.py")
tables = importlib.util.module_from_spec(spec)
spec.loader.exec_module(tables)

STEP_MV = 2.0


def offsets(**given):
    """Seeds 1 to 32 at 0.1 mV (a fifth of a step from code 16), with given seeds set apart."""
    found = {seed: 0.1 for seed in range(1, 33)}
    found.update({int(name[1:]): value for name, value in given.items()})
    return found


def test_half_step_distance():
    assert tables.half_step_distance(1.0, STEP_MV) == pytest.approx(0.0)
    assert tables.half_step_distance(-3.0, STEP_MV) == pytest.approx(0.0)
    assert tables.half_step_distance(4.0, STEP_MV) == pytest.approx(0.5)
    # a factor of 2 in the step moves an offset from half a step onto a code
    assert tables.half_step_distance(1.0, 2 * STEP_MV) == pytest.approx(0.25)
    with pytest.raises(ValueError):
        tables.half_step_distance(1.0, 0.0)


def test_fixed_largest_and_half_step_seeds():
    chosen, reasons = tables.picked_seeds(offsets(s20=-12.0, s21=8.6, s22=11.5, s23=3.1, s30=5.0), STEP_MV)
    assert chosen == [1, 2, 3, 4, 5, 6, 7, 8, 20, 21, 22, 30]
    assert reasons[30] == ["nearest half a step"]
    assert reasons[20] == ["among the three largest untrimmed offsets"]
    assert 23 not in chosen


def test_largest_in_either_order_and_sign():
    first, _ = tables.picked_seeds(offsets(s10=-7.0, s11=6.0, s12=-5.0, s13=4.2), STEP_MV)
    second, _ = tables.picked_seeds(offsets(s10=5.0, s11=-6.0, s12=7.0, s13=4.2), STEP_MV)
    assert [seed for seed in first if seed > 8] == [10, 11, 12]
    assert [seed for seed in second if seed > 8] == [10, 11, 12]


def test_half_step_seed_may_be_among_the_fixed_ones():
    chosen, reasons = tables.picked_seeds(offsets(s3=2.95, s20=-12.0, s21=8.6, s22=11.5), STEP_MV)
    assert chosen == [1, 2, 3, 4, 5, 6, 7, 8, 20, 21, 22]
    assert reasons[3] == ["one of seeds 1 to 8", "nearest half a step"]


def test_missing_untrimmed_runs():
    chosen, _ = tables.picked_seeds({seed: 0.1 * seed for seed in range(2, 33)}, STEP_MV)
    assert 1 not in chosen and chosen[:7] == [2, 3, 4, 5, 6, 7, 8]
    with pytest.raises(ValueError):
        tables.picked_seeds({seed: 0.1 for seed in range(1, 9)}, STEP_MV)
