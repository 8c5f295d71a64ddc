import math

import numpy as np
import pytest

from saltune import spectrum
from saltune.spectrum import harmonic_amplitude, hd3_dbc, tone_gain_db

F0 = 125e3
SETTLE = 5e-6


def ngspice_times(stop, points, seed=3):
    """Uneven time points, as a variable-step simulator writes them."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.2, 1.8, points)
    return np.concatenate(([0.0], np.cumsum(steps) * stop / steps.sum()))


def tone(t, f, amplitude, phase=0.0):
    return amplitude * np.sin(2 * math.pi * f * t + phase)


def test_third_harmonic():
    t = ngspice_times(SETTLE + 1 / F0, 40000)
    v = 0.9 + tone(t, F0, 0.2) + tone(t, 3 * F0, 0.2 * 10 ** (-40 / 20), 0.7)
    assert hd3_dbc(t, v, F0, SETTLE) == pytest.approx(-40, abs=0.1)
    assert harmonic_amplitude(t, v, F0, SETTLE) == pytest.approx(0.2, rel=1e-3)


def test_third_harmonic_not_swapped():
    t = ngspice_times(SETTLE + 2 / F0, 60000)
    v = tone(t, F0, 0.2) + tone(t, 2 * F0, 0.02) + tone(t, 3 * F0, 0.002)
    assert hd3_dbc(t, v, F0, SETTLE, n_periods=2) == pytest.approx(-40, abs=0.1)
    assert harmonic_amplitude(t, v, F0, SETTLE, n_periods=2, harmonic=2) == pytest.approx(0.02, rel=1e-3)


def test_second_harmonic_only():
    t = ngspice_times(SETTLE + 1 / F0, 40000)
    v = tone(t, F0, 0.2) + tone(t, 2 * F0, 0.02, 0.3)
    assert hd3_dbc(t, v, F0, SETTLE) < -100


def test_two_tones():
    t = ngspice_times(15e-6, 60000)
    vin = tone(t, 100e3, 0.1) + tone(t, 500e3, 0.1, 1.0)
    vout = tone(t, 100e3, 0.2, -0.2) + tone(t, 500e3, 0.1 * 10 ** (3 / 20), -1.5)
    assert harmonic_amplitude(t, vout, 100e3, SETTLE) == pytest.approx(0.2, rel=1e-3)
    assert tone_gain_db(t, vin, vout, 100e3, SETTLE, 1) == pytest.approx(6.02, abs=0.01)
    assert tone_gain_db(t, vin, vout, 500e3, SETTLE, 5) == pytest.approx(3.0, abs=0.01)


def test_short_record():
    t = ngspice_times(SETTLE + 0.9 / F0, 40000)
    v = tone(t, F0, 0.2)
    with pytest.raises(ValueError, match="does not cover"):
        hd3_dbc(t, v, F0, SETTLE)


def test_coarse_record():
    t = np.linspace(0, SETTLE + 1 / F0, 200)
    with pytest.raises(ValueError, match="time points"):
        hd3_dbc(t, tone(t, F0, 0.2), F0, SETTLE)


def test_garbled_record():
    t = ngspice_times(SETTLE + 1 / F0, 40000)
    v = tone(t, F0, 0.2)
    with pytest.raises(ValueError, match="monotonic"):
        hd3_dbc(t[::-1], v, F0, SETTLE)
    v[20000] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        hd3_dbc(t, v, F0, SETTLE)
    with pytest.raises(ValueError, match="no tone"):
        tone_gain_db(t, np.zeros_like(t), tone(t, F0, 0.2), F0, SETTLE, 1)
    with pytest.raises(ValueError, match="n_periods"):
        hd3_dbc(t, tone(t, F0, 0.2), F0, SETTLE, n_periods=1.5)


def test_sidebands_read_each_side():
    f0, start = 125e3, 5e-6
    t = np.linspace(0, start + 1 / f0, 300001)
    v = (0.4 * np.sin(2 * np.pi * f0 * t)
         + 0.4 * 10 ** (-50 / 20) * np.sin(2 * np.pi * (10e6 - f0) * t)
         + 0.4 * 10 ** (-46 / 20) * np.sin(2 * np.pi * (10e6 + f0) * t))
    low, high = spectrum.sidebands_dbc(t, v, f0, start, 10e6)
    assert low == pytest.approx(-50, abs=0.1)
    assert high == pytest.approx(-46, abs=0.1)
    quiet = spectrum.sidebands_dbc(t, v, f0, start, 5e6)
    assert max(quiet) < -100


@pytest.mark.parametrize("centre", [10.1e6, 125e3, float("nan")])
def test_sidebands_need_a_whole_multiple(centre):
    t = np.linspace(0, 13e-6, 20001)
    with pytest.raises(ValueError):
        spectrum.sidebands_dbc(t, np.sin(2 * np.pi * 125e3 * t), 125e3, 5e-6, centre)
