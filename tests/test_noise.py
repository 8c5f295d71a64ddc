import numpy as np
import pytest

from saltune.noise import combine_phases, duty_weights, filter_noise, nv_per_rthz, phase_losses

BOLTZMANN = 1.380649e-23
FOUR_KT = 4 * BOLTZMANN * 300.15
R1 = 14.25e3
R2 = 32.07e3
DUTY = 27 / 64


def resistor_phases(order):
    phases = [(FOUR_KT * R1, R1, DUTY), (FOUR_KT * R2, R2, 1 - DUTY)][::order]
    return [list(column) for column in zip(*phases)]


@pytest.mark.parametrize("order", [1, -1])
def test_switched_resistor(order):
    v2 = combine_phases(*resistor_phases(order))
    assert v2 == pytest.approx(FOUR_KT * 21.0e3, rel=0.01)


def test_naive_average_differs():
    v2_by_phase, _, weights = resistor_phases(1)
    naive = np.dot(v2_by_phase, weights)
    combined = combine_phases(*resistor_phases(1))
    assert naive / combined - 1 == pytest.approx(0.17, abs=0.01)


def test_spectrum_and_density():
    flat = np.full(5, FOUR_KT * R1)
    v2 = combine_phases([flat, 2 * flat], [R1, R1], [0.25, 0.75])
    assert v2 == pytest.approx(1.75 * flat)
    assert nv_per_rthz(FOUR_KT * 21.0e3) == pytest.approx(18.66, abs=0.01)


@pytest.mark.parametrize("args, message", [
    (([1e-16, 2e-16], [R1, R2], [0.5, 0.4]), "sum"),
    (([1e-16, 2e-16], [R1], [0.5, 0.5]), "per phase"),
    (([1e-16, float("nan")], [R1, R2], [0.5, 0.5]), "PSD of phase 1"),
    (([1e-16, -2e-16], [R1, R2], [0.5, 0.5]), "PSD of phase 1"),
    (([1e-16, 2e-16], [R1, 0.0], [0.5, 0.5]), "resistance of phase 1"),
    (([1e-16, 2e-16], [R1, R2], [1.5, -0.5]), "not negative"),
    (([], [], []), "per phase"),
])
def test_bad_input(args, message):
    with pytest.raises(ValueError, match=message):
        combine_phases(*args)


def test_bad_density():
    with pytest.raises(ValueError):
        nv_per_rthz(-1e-18)


# DUTY WEIGHTS
def test_combination_with_an_open_share():
    open_share = 0.02
    weights = [(1 - open_share) / 2] * 2
    v2 = combine_phases([FOUR_KT * R1] * 2, [R1] * 2, weights, open_share)
    assert v2 == pytest.approx(FOUR_KT * R1 / (1 - open_share))
    with pytest.raises(ValueError, match="sum"):
        combine_phases([FOUR_KT * R1] * 2, [R1] * 2, [0.5, 0.5], open_share)
    with pytest.raises(ValueError, match="open share"):
        combine_phases([FOUR_KT * R1] * 2, [R1] * 2, [0.5, 0.5], -0.01)


def test_duty_weights():
    assert duty_weights(27) == pytest.approx((27 / 64, 37 / 64, 0.0))
    assert duty_weights(27, (0.004, 0.003)) == pytest.approx((27 / 64 - 0.004, 37 / 64 - 0.003, 0.007))
    assert duty_weights(0, (0.004, 0.003)) == (0.0, 1.0, 0.0)
    assert duty_weights(64, (0.004, 0.003)) == (1.0, 0.0, 0.0)
    for level in (-1, 65, 27.5):
        with pytest.raises(ValueError, match="level"):
            duty_weights(level)
    with pytest.raises(ValueError, match="no time"):
        duty_weights(1, (0.02, 0.0))


def test_phase_losses():
    period = 100e-9
    p1_loss, p2_loss = phase_losses(16, 50e-9 - 0.4e-9, 50e-9 - 0.3e-9, period)
    assert p1_loss == pytest.approx(0.004) and p2_loss == pytest.approx(0.003)
    # swapped widths swap the losses
    assert phase_losses(16, 50e-9 - 0.3e-9, 50e-9 - 0.4e-9, period) == pytest.approx((0.003, 0.004))
    with pytest.raises(ValueError, match="open"):
        phase_losses(16, 50.2e-9, 50.2e-9, period)
    with pytest.raises(ValueError, match="switching duty"):
        phase_losses(0, 0.0, period, period)
    with pytest.raises(ValueError, match="p2 width"):
        phase_losses(16, 49e-9, float("nan"), period)


def plan_phases(r_input_p1, r_input_p2):
    """Resistor-only phases: the PSD of each is 4kT times its input resistance."""
    return {"vn_p1": np.sqrt(FOUR_KT * r_input_p1), "vn_p0": np.sqrt(FOUR_KT * r_input_p2),
            "rin_p1": r_input_p1, "rin_p0": r_input_p2}


def test_filter_noise_follows_the_level():
    values = plan_phases(R1, R2)
    expected = nv_per_rthz(FOUR_KT / (27 / 64 / R1 + 37 / 64 / R2))
    assert filter_noise(values, 27) == pytest.approx(expected, rel=1e-9)
    assert filter_noise(values, 0) == pytest.approx(nv_per_rthz(FOUR_KT * R2), rel=1e-9)
    assert filter_noise(values, 64) == pytest.approx(nv_per_rthz(FOUR_KT * R1), rel=1e-9)
    assert filter_noise(values, 9) > filter_noise(values, 27) > filter_noise(values, 45)
    # dead time raises the density by the root of the lost conductance
    losses = (0.004, 0.004)
    on_r1, on_r2 = 27 / 64 - 0.004, 37 / 64 - 0.004
    assert filter_noise(values, 27, losses) == pytest.approx(nv_per_rthz(FOUR_KT / (on_r1 / R1 + on_r2 / R2)))


def test_filter_noise_needs_every_figure():
    values = plan_phases(R1, R2)
    del values["rin_p0"]
    with pytest.raises(KeyError):
        filter_noise(values, 27)
