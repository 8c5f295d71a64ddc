import math

import pytest

from saltune.biquad import f0_q, f3db, gain_db

R = 21e3
C = 15e-12
RATE = 1 / (R * C)


def test_butterworth():
    aq = RATE / 0.7071
    f0, q = f0_q(RATE, aq, RATE)
    assert q == pytest.approx(0.7071, rel=1e-6)
    assert f0 == pytest.approx(505.3e3, rel=1e-4)
    assert f3db(RATE, aq, RATE) == pytest.approx(f0, rel=1e-4)
    assert gain_db(f0, RATE, RATE, aq, RATE) == pytest.approx(-3.01, abs=0.01)


def test_q_of_one():
    f0, q = f0_q(RATE, RATE, RATE)
    assert q == pytest.approx(1.0)
    assert f3db(RATE, RATE, RATE) / f0 == pytest.approx(1.272, abs=1e-3)
    assert gain_db(f0, RATE, RATE, RATE, RATE) == pytest.approx(0.0, abs=1e-9)


def test_unequal_integrators():
    # f0 takes the product of the two loop rates, Q the ratio to the loss
    f0, q = f0_q(RATE, RATE / 0.5, 4 * RATE)
    assert f0 == pytest.approx(2 * RATE / (2 * math.pi))
    assert q == pytest.approx(1.0)
    assert f0_q(4 * RATE, RATE / 0.5, RATE) == pytest.approx((f0, q))


def test_dc_gain():
    assert gain_db(0.0, 2 * RATE, RATE, RATE / 0.7071, RATE) == pytest.approx(6.02, abs=0.005)
    assert gain_db([0.0, 1.0], 0.5 * RATE, RATE, RATE, RATE)[0] == pytest.approx(-6.02, abs=0.005)


@pytest.mark.parametrize("rates", [(0.0, RATE, RATE), (RATE, -RATE, RATE), (RATE, RATE, float("nan"))])
def test_bad_rates(rates):
    with pytest.raises(ValueError, match="rate"):
        f3db(*rates)
    with pytest.raises(ValueError, match="rate"):
        gain_db(1e5, RATE, *rates)


def test_bad_frequency():
    with pytest.raises(ValueError, match="frequency"):
        gain_db(-1.0, RATE, RATE, RATE, RATE)
