import math
import shutil

import numpy as np
import pytest

from saltune import biquad, modelbench, rampslope

C = 15e-12
R1 = {"rin": 4.7e3, "r3": 9.4e3, "rq": 6.65e3, "r2": 9.4e3}   # cutoff near 500 kHz on R2
IDEAL = {"A0_1": 1e6, "GBW_1": 1e10, "P2_1": 2e10, "A0_2": 1e6, "GBW_2": 1e10, "P2_2": 2e10}


def params(**changes):
    values = {"C1": C, "C2": C, "CX1": 1e-12, "CX2": 0.5e-12, "GAP1": 0.35e-9, "GAP2": 0.45e-9, "RS": 100}
    values.update(IDEAL)
    for branch, (on_r1, on_r2) in modelbench.CONDUCTANCE.items():
        values[on_r1] = 1 / R1[branch]
        values[on_r2] = 1 / (2.25 * R1[branch])
    values.update(changes)
    return values


@pytest.fixture(autouse=True)
def icarus():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is needed for the model and was not found on PATH")


def test_ramp_rate_carries_the_gain_bandwidth(tmp_path):
    # A ramp reads G / (C + sum G / GBW): 3.4% low on R2 at GBW = 2 pi 20 MHz
    gbw = 2 * math.pi * 20e6
    values = params(RS=0, A0_1=1e5, GBW_1=gbw, P2_1=2e10, A0_2=1e5, GBW_2=gbw, P2_2=2e10)
    found = modelbench.model_rates(tmp_path, values, "test", duty_high=False)
    total = sum(values[modelbench.CONDUCTANCE[branch][1]] for branch in ("rin", "r3", "rq"))
    for branch in ("rin", "r3", "rq"):
        g = values[modelbench.CONDUCTANCE[branch][1]]
        assert found[branch] == pytest.approx(g / (C + total / gbw), rel=3e-3)
    g2 = values["G2_R2"]
    assert found["r2"] == pytest.approx(g2 / (C + g2 / gbw), rel=3e-3)


def test_ramp_rate_with_r1_held(tmp_path):
    values = params(RS=0)
    found = modelbench.model_rates(tmp_path, values, "test", duty_high=True)
    total = sum(1 / R1[branch] for branch in ("rin", "r3", "rq"))
    for branch in ("rin", "r3", "rq"):
        assert found[branch] == pytest.approx(1 / R1[branch] / (C + total / values["GBW_1"]), rel=1e-3)
    assert found["r2"] == pytest.approx(1 / R1["r2"] / (C + 1 / R1["r2"] / values["GBW_2"]), rel=1e-3)


def test_ramp_reads_low_through_the_source_resistance(tmp_path):
    # Each driven branch sees its pins pulled down by its own current and by
    # its parked resistor: G / (1 + RS (G + G_parked)), about 1% here
    values = params(RS=100)
    found = modelbench.model_rates(tmp_path, values, "test", duty_high=True)
    total = sum(1 / R1[branch] for branch in ("rin", "r3", "rq"))
    for branch in ("rin", "r3", "rq"):
        g, parked = 1 / R1[branch], 1 / (2.25 * R1[branch])
        expected = g / (1 + 100 * (g + parked)) / (C + total / values["GBW_1"])
        assert found[branch] == pytest.approx(expected, rel=1e-3)


def loop_gain_db(values, frequency):
    """Gain of the Tow-Thomas loop on the R2s, each op-amp A0 / ((1 + s A0/GBW)(1 + s/P2)),
    solved as a linear system for vx1, vo1, vx2, vo2 with 1 V at the pins."""
    s = 2j * math.pi * frequency
    amplifier = [values[f"A0_{n}"] / ((1 + s * values[f"A0_{n}"] / values[f"GBW_{n}"]) * (1 + s / values[f"P2_{n}"]))
                 for n in (1, 2)]
    gin, g3, gq, g2 = (values[modelbench.CONDUCTANCE[branch][1]] for branch in ("rin", "r3", "rq", "r2"))
    c1, c2, cx1, cx2 = values["C1"], values["C2"], values["CX1"], values["CX2"]
    matrix = np.array([
        [-(gin + g3 + gq + s * c1 + s * cx1), gq + s * c1, 0, -g3],
        [amplifier[0], 1, 0, 0],
        [0, g2, -(g2 + s * c2 + s * cx2), s * c2],
        [0, 0, amplifier[1], 1],
    ])
    solution = np.linalg.solve(matrix, np.array([-gin, 0, 0, 0]))
    return 20 * math.log10(abs(solution[3]))


def test_static_loop_is_the_biquad(tmp_path):
    # Code 0 holds p2, so with near-ideal op-amps the loop is the biquad of the R2s
    values = params()
    gain = modelbench.model_gain_db(tmp_path, values, "test", 0, step_ps=10)
    rates = {branch: 1 / (2.25 * R1[branch] * C) for branch in R1}
    expected = biquad.gain_db(modelbench.TONE_HZ, rates["rin"], rates["r3"], rates["rq"], rates["r2"])
    assert gain == pytest.approx(expected, abs=0.01)


def test_finite_gain_bandwidth_loop(tmp_path):
    # A slow op-amp moves the gain at 500 kHz by 0.04 dB here; the model
    # must follow the loop's own transfer function
    gbw = 2 * math.pi * 30e6
    slow = params(A0_1=400, GBW_1=gbw, P2_1=2 * math.pi * 60e6, A0_2=500, GBW_2=gbw, P2_2=2 * math.pi * 50e6)
    finite = modelbench.model_gain_db(tmp_path, slow, "test", 0, step_ps=10)
    expected = loop_gain_db(slow, modelbench.TONE_HZ)
    assert abs(expected - loop_gain_db(params(), modelbench.TONE_HZ)) > 0.03
    assert finite == pytest.approx(expected, abs=0.01)


def two_poles(frequency, a0, gbw, p2):
    s = 2j * math.pi * frequency
    return a0 / ((1 + s * a0 / gbw) * (1 + s / p2))


def test_fit_two_poles_recovers_them():
    frequency = np.logspace(1, 9.5, 400)
    found = modelbench.fit_two_poles(frequency, two_poles(frequency, 400, 4.7e8, 4e8))
    assert found["a0"] == pytest.approx(400, rel=1e-3)
    assert found["gbw"] == pytest.approx(4.7e8, rel=1e-2)
    assert found["p2"] == pytest.approx(4e8, rel=1e-2)


@pytest.mark.parametrize("case", ["no crossing", "inverted", "short"])
def test_fit_two_poles_rejects_bad_sweeps(case):
    frequency = np.logspace(1, 9.5, 400)
    gain = two_poles(frequency, 400, 4.7e8, 4e8)
    if case == "no crossing":
        frequency, gain = frequency[:200], gain[:200]
    elif case == "inverted":
        gain = -gain
    else:
        frequency, gain = frequency[:2], gain[:2]
    with pytest.raises(ValueError):
        modelbench.fit_two_poles(frequency, gain)


def test_cutoff_from_gain_inverts_the_biquad():
    values = params()
    losses = (0.0035, 0.0045)
    rates = modelbench.averaged_rates(values, 27, losses)
    expected = biquad.f3db(rates["r3"], rates["rq"], rates["r2"])
    gain = float(modelbench.biquad_gain_db(values, 27, losses))
    assert modelbench.cutoff_from_gain(values, 27, losses, gain) == pytest.approx(expected, rel=1e-6)
    # 0.1 dB more gain at 500 kHz stands for a higher cutoff
    assert modelbench.cutoff_from_gain(values, 27, losses, gain + 0.1) > expected * 1.005


def test_averaged_rates_follow_the_level():
    values = params()
    low = modelbench.averaged_rates(values, 0, (0.0035, 0.0045))
    high = modelbench.averaged_rates(values, 64, (0.0035, 0.0045))
    assert low["r3"] == pytest.approx(1 / (2.25 * R1["r3"] * C))
    assert high["r3"] == pytest.approx(1 / (R1["r3"] * C))


@pytest.mark.parametrize("name, value", [("C1", float("nan")), ("GBW_1", -1.0)])
def test_header_rejects_bad_parameters(name, value):
    with pytest.raises(ValueError):
        modelbench.params_header(params(**{name: value}), "test")


def test_header_needs_every_parameter():
    values = params()
    del values["GAP2"]
    with pytest.raises(ValueError):
        modelbench.params_header(values, "test")


def test_garbled_record_fails(tmp_path):
    (tmp_path / "model.txt").write_text("time vin vout\n1e-9 0.1\n2e-9 0.2 0.3\n")
    with pytest.raises(ValueError):
        modelbench.read_record(tmp_path / "model.txt")
    with pytest.raises(ValueError):
        modelbench.read_record(tmp_path / "missing.txt")


def test_ramp_schedule_with_rin():
    assert rampslope.INT1_WITH_RIN[:2] == [("rin", 1), ("rin", -1)]
