import math

import pytest

from saltune.slew import min_slew_v_per_us, worst_slopes

# Table I of the cited paper, retyped: m, low-R slope, high-R slope
TABLE_I = [(0.25, 1.521, 0.869), (0.5, 1.331, 0.760), (0.75, 1.160, 0.663)]
PAPER = dict(C=3e-12, R1=4e3, R2=7e3, T=10e-9, k=1.0)


@pytest.mark.parametrize("m, low, high", TABLE_I)
def test_table_one(m, low, high):
    low_r, high_r = worst_slopes(m, **PAPER)
    assert low_r == pytest.approx(low, rel=0.01)
    assert high_r == pytest.approx(high, rel=0.01)


def test_slopes_fall_with_duty():
    slopes = [worst_slopes(m, **PAPER) for m, _, _ in TABLE_I]
    assert slopes[0][0] > slopes[1][0] > slopes[2][0]
    assert slopes[0][1] > slopes[1][1] > slopes[2][1]


def test_slopes_scale_with_ramp():
    base = worst_slopes(0.5, **PAPER)
    doubled = worst_slopes(0.5, 3e-12, 4e3, 7e3, 10e-9, k=2.0)
    assert doubled[0] == pytest.approx(2 * base[0], rel=1e-12)
    assert doubled[1] == pytest.approx(2 * base[1], rel=1e-12)


def test_limits():
    # slow switching at small m: the R1 phase starts from the R2 ramp
    low_r, _ = worst_slopes(1e-6, 15e-12, 14.25e3, 32.07e3, 100e-9)
    assert low_r == pytest.approx(32.07 / 14.25, rel=1e-3)

    # fast switching: the ramp current splits as R/R1 and R/R2
    resistance = 1 / (0.5 / 14.25e3 + 0.5 / 32.07e3)
    low_r, high_r = worst_slopes(0.5, 15e-12, 14.25e3, 32.07e3, 1e-13)
    assert low_r == pytest.approx(resistance / 14.25e3, rel=1e-4)
    assert high_r == pytest.approx(resistance / 32.07e3, rel=1e-4)


def test_min_slew():
    ratio = worst_slopes(0.5, **PAPER)[0]
    slew = min_slew_v_per_us(1.0, 1e6, 0.5, 3e-12, 4e3, 7e3, 10e-9)
    assert slew == pytest.approx(2 * math.pi * 1.331 * 3, rel=0.01)
    assert min_slew_v_per_us(1.0, 1e6, 0.5, 3e-12, 4e3, 7e3, 10e-9, margin=1.0) == \
        pytest.approx(2 * math.pi * ratio, rel=1e-12)


@pytest.mark.parametrize("args", [
    (0.5, 3e-12, 7e3, 4e3, 10e-9),
    (0.0, 3e-12, 4e3, 7e3, 10e-9),
    (1.0, 3e-12, 4e3, 7e3, 10e-9),
    (0.5, float("nan"), 4e3, 7e3, 10e-9),
    (0.5, 3e-12, 4e3, 7e3, -10e-9),
    (0.5, 3e-12, None, 7e3, 10e-9),
])
def test_bad_input(args):
    with pytest.raises((ValueError, TypeError)):
        worst_slopes(*args)


def test_bad_slew_input():
    with pytest.raises(ValueError, match="amplitude"):
        min_slew_v_per_us(0.0, 1e6, 0.5, 3e-12, 4e3, 7e3, 10e-9)
    with pytest.raises(ValueError, match="ramp approximation"):
        min_slew_v_per_us(0.25, 20e6, 0.5, 3e-12, 4e3, 7e3, 10e-9)
