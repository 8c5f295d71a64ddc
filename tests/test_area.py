import gdstk
import pytest

from saltune import area

CHILD = """
.subckt leg a b lu=10 wn=2
XR a m vss sky130_fd_pr__res_high_po W=1 L={lu} $ resistor body
XN m b vss vss sky130_fd_pr__nfet_01v8 W={wn} L=0.5 ad={0.29*wn} as={0.29*wn}
.ends
"""

TOP = CHILD + """
.subckt top a b vdd vss
.param wp=3
XL1 a b leg lu=20
XL2 a b
+ leg wn=4
XC a b sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XP a b vdd vdd sky130_fd_pr__pfet_01v8_lvt W={wp} L=1
XB a vss vss vdd vdd b sky130_fd_sc_hd__buf_4
CW a vss 50f
.ends
"""

LIBERTY = """
cell ("sky130_fd_sc_hd__buf_2") {
    area : 5.0;
}
cell ("sky130_fd_sc_hd__buf_4") {
    leakage_power () { value : 0.004; }
    area : 7.5;
}
cell ("sky130_fd_sc_hd__buf_8") {
    area : 11.0;
}
"""


def test_device_areas_of_a_hierarchy():
    circuits = area.parse(TOP)
    totals = area.device_areas(circuits, "top", cell_areas={"sky130_fd_sc_hd__buf_4": 7.5}, mos_overhead=4)
    # legs: R 1 x 20 and 1 x 10, N 2 x 0.5 and 4 x 0.5; P 3 x 1
    assert totals["resistor"] == pytest.approx(30)
    assert totals["mos"] == pytest.approx(4 * (1 + 2 + 3))
    assert totals["mim"] == pytest.approx(100)
    assert totals["cell"] == pytest.approx(7.5)


def test_overhead_applies_to_mos_alone():
    circuits = area.parse(TOP)
    cells = {"sky130_fd_sc_hd__buf_4": 7.5}
    one = area.device_areas(circuits, "top", cell_areas=cells, mos_overhead=1)
    two = area.device_areas(circuits, "top", cell_areas=cells, mos_overhead=2)
    assert two["mos"] == pytest.approx(2 * one["mos"])
    assert two["resistor"] == one["resistor"] and two["mim"] == one["mim"]


def test_expressions_and_suffixes():
    assert area.value("{0.29*wn + 1}", {"wn": 10}) == pytest.approx(3.9)
    assert area.value("2.5u", {}) == pytest.approx(2.5e-6)
    assert area.value("1Meg", {}) == pytest.approx(1e6)
    with pytest.raises(area.AreaError):
        area.value("{lx*2}", {"wn": 1})


@pytest.mark.parametrize("text", [
    ".subckt a x\nXN x x 0 0 sky130_fd_pr__nfet_01v8 L=0.5\n.ends\n",
    ".subckt a x\nXN x x 0 0 nokit_nfet W=1 L=1\n.ends\n",
    ".subckt a x\nXN x x 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1\n",
    ".subckt a x\nXL x x leg lx=2\n.ends\n" + CHILD,
])
def test_bad_netlists_fail(text):
    with pytest.raises(area.AreaError):
        area.device_areas(area.parse(text), "a")


def test_kit_cell_without_area_fails():
    with pytest.raises(area.AreaError):
        area.device_areas(area.parse(TOP), "top", cell_areas={})


def test_liberty_area_takes_its_own_cell():
    assert area.liberty_area(LIBERTY, "sky130_fd_sc_hd__buf_4") == 7.5
    assert area.liberty_area(LIBERTY, "sky130_fd_sc_hd__buf_8") == 11.0
    with pytest.raises(area.AreaError):
        area.liberty_area(LIBERTY, "sky130_fd_sc_hd__buf_1")


def test_synth_area():
    log = "   Chip area for module '\\duty_gen': 790.758400\n"
    assert area.synth_area(log, "duty_gen") == pytest.approx(790.7584)
    with pytest.raises(area.AreaError):
        area.synth_area("Number of cells: 85\n", "duty_gen")


def test_drawn_size(tmp_path):
    library = gdstk.Library()
    cell = library.new_cell("int2")
    cell.add(gdstk.rectangle((0, 0), (310, 226), layer=68))
    other = library.new_cell("top")
    other.add(gdstk.rectangle((0, 0), (10, 5), layer=68))
    path = tmp_path / "int2.gds"
    library.write_gds(str(path))
    assert area.drawn_size(path, "int2") == pytest.approx((310, 226))
    with pytest.raises(area.AreaError):
        area.drawn_size(path, "int1")
    with pytest.raises(area.AreaError):
        area.drawn_size(tmp_path / "none.gds", "int2")


def test_layout_factor_from_the_drawn_block(monkeypatch):
    text = """
.subckt int1 a
XC a 0 sky130_fd_pr__cap_mim_m3_1 W=10 L=20
.ends
.subckt int2 a
XC a 0 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
.ends
"""
    monkeypatch.setattr(area, "ANALOG_BLOCKS", ("int1", "int2"))
    synth = "Chip area for module '\\duty_gen': 50\n"
    rows, factor, total = area.report(text, LIBERTY, synth, {"int2": (20, 15)})
    assert factor == pytest.approx(3.0)
    by_block = {row["block"]: row for row in rows}
    assert by_block["int1"]["macro"] == pytest.approx(600)
    assert by_block["int2"]["macro"] == pytest.approx(300)
    assert total == pytest.approx(600 + 300 + 7.5 + 50)
