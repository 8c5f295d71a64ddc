import numpy as np
import pytest

from saltune.loopgain import margins, middlebrook


def driver_and_load(gain, r_out, r_load):
    """A driver of output resistance r_out behind -gain v(y), into r_load:
    the two injection ratios and the true loop gain."""
    r = r_out / r_load
    t_v = gain + r
    t_i = (1 + gain) / r
    return t_v, t_i, gain / (1 + r)


@pytest.mark.parametrize("r_out, r_load", [(1e3, 10e3), (10e3, 1e3)])
def test_middlebrook_recovers_loaded_gain(r_out, r_load):
    t_v, t_i, true = driver_and_load(100.0, r_out, r_load)
    assert middlebrook(t_v, t_i) == pytest.approx(true, rel=1e-12)
    assert middlebrook(t_i, t_v) == pytest.approx(true, rel=1e-12)


def test_middlebrook_rejects_unequal_runs():
    with pytest.raises(ValueError):
        middlebrook([1, 2], [1, 2, 3])


def two_pole(frequency, dc, p1, p2):
    s = 1j * frequency
    return dc / ((1 + s / p1) * (1 + s / p2))


def test_margins_of_two_pole_loop():
    frequency = np.logspace(2, 10, 2001)
    loop = two_pole(frequency, 1e4, 1e3, 10e6)
    unity, margin = margins(frequency, loop)
    # |T| = 1 near sqrt of GBW * p2 for p2 < GBW
    exact_unity = 7.86e6
    assert unity == pytest.approx(exact_unity, rel=0.01)
    assert margin == pytest.approx(180 - 90 - np.degrees(np.arctan(exact_unity / 10e6)), abs=0.3)


def test_margins_reads_a_smaller_margin_for_a_lower_second_pole():
    frequency = np.logspace(2, 10, 2001)
    wide = margins(frequency, two_pole(frequency, 1e4, 1e3, 30e6))[1]
    narrow = margins(frequency, two_pole(frequency, 1e4, 1e3, 3e6))[1]
    assert wide > 70 and narrow < 40


def test_margins_of_a_two_integrator_loop_with_damping():
    frequency = np.logspace(2, 10, 4001)
    s = 2j * np.pi * frequency
    w0 = 2 * np.pi * 1e6
    loop = w0**2 / (s * (s + w0 / 0.707)) * 1 / (1 + s / (2 * np.pi * 1e9))
    unity, margin = margins(frequency, loop)
    assert 90 > margin > 60


def test_margins_of_positive_feedback_is_negative():
    frequency = np.logspace(2, 10, 2001)
    assert margins(frequency, -two_pole(frequency, 1e4, 1e3, 10e6))[1] < 0


def test_margins_fails_with_no_crossing_or_unequal_arrays():
    frequency = np.logspace(2, 10, 201)
    with pytest.raises(ValueError):
        margins(frequency, two_pole(frequency, 1e9, 1e9, 1e12))
    with pytest.raises(ValueError):
        margins(frequency[:10], two_pole(frequency, 1e4, 1e3, 10e6))


def test_worst_margin_over_both_amplifiers_and_phases():
    from saltune.loopbench import worst_margin
    found = {
        ("int1", "dm", "p1"): (2e8, 72.0), ("int1", "dm", "p2"): (2e8, 61.0),
        ("int2", "dm", "p1"): (2e8, 69.0), ("int2", "dm", "p2"): (2e8, 70.0),
        ("int1", "cm", "p1"): (1e7, 80.0), ("int1", "cm", "p2"): (1e7, 79.0),
        ("int2", "cm", "p1"): (1e7, 58.0), ("int2", "cm", "p2"): (1e7, 78.0),
    }
    assert worst_margin(found, ["dm"]) == 61.0
    assert worst_margin(found, ["cm"]) == 58.0
    assert worst_margin(found, ["dm", "cm"], amplifiers=("int2",)) == 58.0
    assert worst_margin(found, ["dm", "cm"], amplifiers=("int1",)) == 61.0
    del found[("int2", "cm", "p1")]
    with pytest.raises(ValueError):
        worst_margin(found, ["cm"])
    with pytest.raises(ValueError):
        worst_margin(found, ["dm", "cm"], amplifiers=("int2",))
