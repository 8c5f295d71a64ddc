import pytest

from saltune import drivers


def test_known_load():
    # 300 fF at 0.12 ns wants 182 Ohm: 1600/182 = 8.8 um and 5250/182 = 28.9 um
    assert drivers.size_driver(300.0, 0.12) == (9.0, 29.0)


def test_load_and_edge_scale_the_widths():
    wn, wp = drivers.size_driver(200.0, 0.2)
    for doubled in (drivers.size_driver(400.0, 0.2), drivers.size_driver(200.0, 0.1)):
        assert doubled[0] == pytest.approx(2 * wn, abs=drivers.GRID_UM)
        assert doubled[1] == pytest.approx(2 * wp, abs=drivers.GRID_UM)
    assert wp >= 3 * wn


def test_loads_follow_the_gate_lists():
    result = drivers.phase_drivers()
    assert result["p"]["load_ff"] == pytest.approx(sum(drivers.PHASE_GATES_N_UM) * 1.04 + 60)
    assert result["pb"]["load_ff"] == pytest.approx(sum(drivers.PHASE_GATES_P_UM) * 1.36 + 60)
    # NMOS gates are twice as wide as PMOS here, so the true net is heavier
    assert result["p"]["load_ff"] > result["pb"]["load_ff"]
    assert result["p"]["wp_um"] > result["pb"]["wp_um"]


@pytest.mark.parametrize("load, edge", [(0, 0.1), (-5, 0.1), (100, 0), (100, -1)])
def test_bad_inputs_fail(load, edge):
    with pytest.raises(ValueError):
        drivers.size_driver(load, edge)


def test_bad_gate_list_fails():
    with pytest.raises(ValueError):
        drivers.gate_load_ff([40, 0, 20], 1.0)


def test_report_lines():
    lines = drivers.report_lines()
    assert all(isinstance(line, str) for line in lines)
    assert any(line.startswith("p1, p2") for line in lines)
    assert any(line.startswith("p1b, p2b") for line in lines)
