import math

import pytest

from saltune import sizing


def test_miller_cap_and_feedback_factor():
    assert sizing.miller_cap(1.2e-3, 125e6) == pytest.approx(1.528e-12, rel=1e-3)
    assert sizing.feedback_factor(15e-12, 0.3e-12, 0.2e-12) == pytest.approx(15 / 15.5)


def test_nulling_resistor_cancels_pole():
    gm2, cc, pole = 2.5e-3, 1.5e-12, 100e6
    rz = sizing.nulling_resistor(gm2, cc, pole)
    zero = 1 / (2 * math.pi * cc * (rz - 1 / gm2))
    assert zero == pytest.approx(pole)
    assert rz == pytest.approx(400 + 1061.0, rel=1e-3)


def test_second_pole_reduces_to_gm_over_cl():
    assert sizing.second_pole(2e-3, 2e-12, 1e-18, 1e-6) == pytest.approx(2e-3 / (2 * math.pi * 2e-12), rel=1e-3)


def test_thermal_noise_hand_value():
    # 2 x 4kT (2/3) / 1 mS at 300 K with no load term: 4.70 nV/rtHz
    assert sizing.thermal_noise(1e-3, 0.0, 26.85) == pytest.approx(4.70e-9, rel=1e-2)


def test_gate_widths_meet_ron_and_round_up():
    gon_n, gon_p = 2e-4, 6e-5
    wn, wp = sizing.gate_widths(gon_n, gon_p, 71.3, 0.5)
    assert sizing.gate_ron(gon_n, gon_p, wn, wp) <= 71.3 + 0.1
    assert wn == pytest.approx(1 / (71.3 * (gon_n + 0.5 * gon_p)), abs=0.1)
    # the quoted check: wn = wp = 10 um
    assert sizing.gate_ron(3.17e-4, 5.07e-5, 10, 10) == pytest.approx(272, rel=0.01)


def test_divider_and_geometry():
    assert sizing.divider(1.8, 5e-6) == pytest.approx(180e3)
    # (1500 - 345.8 / 1.566) / 325 x 1.41 - 0.247
    assert sizing.resistor_length(1.5e3, 1.41) == pytest.approx(5.303, rel=1e-3)
    assert sizing.mim_side(2e-12) == pytest.approx(31.62, rel=1e-3)


def test_report_needs_tables(tmp_path, monkeypatch):
    monkeypatch.setattr(sizing.Table, "load", classmethod(lambda cls, corner: (_ for _ in ()).throw(
        FileNotFoundError("no gm/ID table: run `python -m saltune.gmid` first"))))
    with pytest.raises(FileNotFoundError, match="saltune.gmid"):
        sizing.main()
