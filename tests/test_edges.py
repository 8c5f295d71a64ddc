import numpy as np
import pytest

from saltune import edges

PERIOD = 100e-9


def record(stop=2e-6, points=200001):
    return np.linspace(0, stop, points)


def test_spikes_against_the_period_average():
    time = record()
    phase = np.mod(time, PERIOD)
    pulse = 0.045 * ((phase > 10e-9) & (phase < 12e-9)) - 0.03 * ((phase > 60e-9) & (phase < 62e-9))
    value = 0.9 + 0.01 * time / time[-1] + pulse
    high, low = edges.spikes(time, value, 0.2e-6, 1.8e-6)
    # the pulses shift the period average by 0.3 mV
    assert high == pytest.approx(0.045 - 0.0003, abs=2e-5)
    assert low == pytest.approx(-0.03 - 0.0003, abs=2e-5)


def test_headroom_of_a_dip():
    time = record()
    dip = 0.05 * ((np.mod(time, PERIOD) > 10e-9) & (np.mod(time, PERIOD) < 12e-9))
    least, average = edges.headroom(time, 0.2 - dip, 0.2e-6, 1.8e-6)
    assert least == pytest.approx(0.15)
    assert average == pytest.approx(0.199, abs=1e-4)


def test_window_outside_the_record():
    time = record()
    with pytest.raises(ValueError):
        edges.spikes(time, 0 * time, 0.2e-6, 1.99e-6)
    with pytest.raises(ValueError):
        edges.headroom(time, 0 * time, 2.1e-6, 2.2e-6)


def test_probes_name_every_device_once():
    names = [name for name, _ in edges.probes()]
    assert names[0] == "cm1"
    assert sorted(names[1:]) == sorted(f"hr_{device}" for device in edges.DEVICES)
    assert len(edges.saves()) == 2 * len(edges.DEVICES)
    assert "@m.xdut.x1.xa.xm5.msky130_fd_pr__pfet_01v8_lvt[vdsat]" in edges.saves()
