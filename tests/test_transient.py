import numpy as np
import pytest

from saltune.transient import period_average, settle_time, step_gain_db, window_max, window_mean

PERIOD = 100e-9


def record(stop=4e-6, points=40001):
    return np.linspace(0, stop, points)


def test_period_average_removes_ripple():
    time = record()
    value = 0.3 + 0.05 * np.sin(2 * np.pi * time / PERIOD)
    grid, average = period_average(time, value)
    assert np.allclose(average, 0.3, atol=1e-5)


def test_settle_time_of_an_exponential_against_tolerance():
    time = record()
    tau = 0.4e-6
    decay = 0.1 * np.exp(-(time - 0.5e-6) / tau) * (time > 0.5e-6)
    ripple = 0.02 * np.sin(2 * np.pi * time / PERIOD)
    found = settle_time(time, {"out": decay + ripple}, 0.5e-6, 0.01, 0.05)
    assert found == pytest.approx(tau * np.log(10), rel=0.03)


def test_settle_time_takes_the_slower_signal_in_either_order():
    time = record()
    fast = 0.1 * np.exp(-time / 0.2e-6)
    slow = 0.1 * np.exp(-time / 0.5e-6)
    one = settle_time(time, {"fast": fast, "slow": slow}, 0, 0.01, 0.05)
    two = settle_time(time, {"slow": slow, "fast": fast}, 0, 0.01, 0.05)
    assert one == two == pytest.approx(0.5e-6 * np.log(10), rel=0.03)


def test_settle_time_against_an_offset_final_value():
    time = record()
    tau = 0.4e-6
    decay = 0.1 * np.exp(-(time - 0.5e-6) / tau) * (time > 0.5e-6)
    found = settle_time(time, {"out": 0.02 + decay}, 0.5e-6, 0.01, 0.05)
    assert found == pytest.approx(tau * np.log(10), rel=0.03)


def test_settle_time_fails_when_latched_off_the_common_mode():
    time = record()
    with pytest.raises(ValueError, match="common mode"):
        settle_time(time, {"out": 0.1 + 0 * time}, 0, 0.01, 0.05)


def test_settle_time_fails_when_still_moving():
    time = record()
    with pytest.raises(ValueError, match="still moving"):
        settle_time(time, {"out": 0.045 * np.clip((time - 3e-6) / 1e-6, 0, 1)}, 0, 0.01, 0.05)


def test_step_gain_of_a_gain_of_two():
    time = record()
    vin = 0.1 * (time > 1e-6) + 0.003
    vout = 2 * 0.1 * (time > 1e-6) - 0.02
    gain = step_gain_db(time, vin, vout, (0.2e-6, 0.8e-6), (3e-6, 3.8e-6))
    assert gain == pytest.approx(6.0206, abs=1e-3)


def test_step_gain_rejects_an_inverted_output_and_a_flat_input():
    time = record()
    vin = 0.1 * (time > 1e-6)
    with pytest.raises(ValueError):
        step_gain_db(time, vin, -vin, (0.2e-6, 0.8e-6), (3e-6, 3.8e-6))
    with pytest.raises(ValueError):
        step_gain_db(time, 0 * time, vin, (0.2e-6, 0.8e-6), (3e-6, 3.8e-6))


def test_window_mean_outside_record_fails():
    time = record()
    with pytest.raises(ValueError):
        window_mean(time, time, 3e-6, 5e-6)


def test_window_max_takes_the_peak_inside_and_the_ends():
    time = record()
    spike = np.where(np.abs(time - 1e-6) < 1e-12, 0.4, 0.0) + 0.1 * time / time[-1]
    assert window_max(time, spike, 0.5e-6, 2e-6) == pytest.approx(0.425)
    assert window_max(time, spike, 2e-6, 3e-6) == pytest.approx(0.075)
    with pytest.raises(ValueError):
        window_max(time, spike, 3e-6, 5e-6)
