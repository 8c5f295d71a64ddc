import numpy as np
import pytest

from saltune.noise import combine_phases, nv_per_rthz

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
