import numpy as np
import pytest

from saltune.ramp import g_over_c, window_slope

# PLAN VALUES
R1 = 14.25e3
R2 = 32.07e3
DUTY = 27 / 64
C = 15e-12
PERIOD = 100e-9
STEP = 0.1
OFFSET = 1.5e-3
G = DUTY / R1 + (1 - DUTY) / R2
G_SUM = (2 + 1 + 1 / 0.7071) * G        # Rin, R3 and RQ all see the offset
HOLD = 16 * PERIOD


def integrator_record(first_sign, seed=1):
    """Inverting switched-2R integrator driven by +-STEP, with the op-amp offset."""
    knots = np.arange(0, 2 * HOLD / PERIOD) * PERIOD
    edges = np.sort(np.concatenate((knots, knots + DUTY * PERIOD, [2 * HOLD])))
    drive = np.where(edges[:-1] < HOLD, first_sign, -first_sign) * STEP
    in_r1 = np.arange(len(edges) - 1) % 2 == 0
    conductance = np.where(in_r1, 1 / R1, 1 / R2)
    slope = (-conductance * drive + G_SUM * OFFSET) / C
    v = np.concatenate(([0.0], np.cumsum(slope * np.diff(edges))))

    # extra points at random times, as a variable-step simulator writes them
    rng = np.random.default_rng(seed)
    extra = rng.uniform(0, 2 * HOLD, 3000)
    t = np.sort(np.concatenate((edges, extra)))
    return t, np.interp(t, edges, v)


def measure(record, first_sign):
    first = window_slope(*record, 4 * PERIOD, 12 * PERIOD, period=PERIOD)
    second = window_slope(*record, HOLD + 4 * PERIOD, HOLD + 12 * PERIOD, period=PERIOD)
    return (first, second) if first_sign > 0 else (second, first)


@pytest.mark.parametrize("first_sign", [1, -1])
def test_offset_cancels(first_sign):
    record = integrator_record(first_sign)
    slope_pos, slope_neg = measure(record, first_sign)
    assert g_over_c(slope_pos, slope_neg, STEP) == pytest.approx(G / C, rel=1e-3)

    single = -slope_pos / STEP
    assert single / (G / C) - 1 == pytest.approx(-(G_SUM / G) * OFFSET / STEP, rel=0.01)
    assert abs(single / (G / C) - 1) == pytest.approx(0.066, abs=0.001)


def test_straight_line_non_uniform():
    rng = np.random.default_rng(2)
    t = np.sort(rng.uniform(0, 1e-6, 500)) ** 1.5 * 1e3
    v = 0.3 - 2.5e5 * t
    assert window_slope(t, v, 0.1e-6, 0.9e-6) == pytest.approx(-2.5e5, rel=1e-9)


def test_ripple_without_period():
    record = integrator_record(1)
    slope = window_slope(*record, 4 * PERIOD, 12 * PERIOD)
    assert slope == pytest.approx(-STEP * G / C + G_SUM * OFFSET / C, rel=0.01)


def test_non_inverting_sign():
    assert g_over_c(3e5, -3e5, 0.1, inverting=False) == pytest.approx(3e6)
    with pytest.raises(ValueError, match="not positive"):
        g_over_c(3e5, -3e5, 0.1)
    with pytest.raises(ValueError, match="not positive"):
        g_over_c(-3e5, 3e5, 0.1, inverting=False)


@pytest.mark.parametrize("dv", [0.0, -0.1, float("nan")])
def test_bad_step(dv):
    with pytest.raises(ValueError):
        g_over_c(-3e5, 3e5, dv)


def test_bad_window():
    t = np.linspace(0, 1e-6, 11)
    v = -t * 1e5
    with pytest.raises(ValueError, match="outside"):
        window_slope(t, v, 0.5e-6, 1.5e-6)
    with pytest.raises(ValueError, match="time points"):
        window_slope(t, v, 0.41e-6, 0.49e-6)
    with pytest.raises(ValueError, match="monotonic"):
        window_slope(t[::-1], v, 0.1e-6, 0.9e-6)
    with pytest.raises(ValueError, match="one period"):
        window_slope(t, v, 0.1e-6, 0.6e-6, period=0.5e-6)
    with pytest.raises(ValueError, match="NaN"):
        window_slope(t, np.where(t > 0.5e-6, np.nan, v), 0.1e-6, 0.9e-6)
    with pytest.raises(ValueError, match="length"):
        window_slope(t, v[:-1], 0.1e-6, 0.9e-6)


def test_window_of_exactly_two_periods():
    # the ramp bench's second window, whose bounds come out a rounding error short
    t = np.linspace(0, 2e-6, 2001)
    v = -t * 1e5
    start, stop = 9 * 100e-9, (3 + 2 * 5) * 100e-9
    assert stop - start < 4 * 100e-9
    assert window_slope(t, v, start, stop, period=2 * 100e-9) == pytest.approx(-1e5)
