import pytest

from saltune import spice


def test_measures_reads_echo_and_meas_lines():
    log = "\n".join([
        "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000",
        "analog_a            =  -1.822513e-03 from=  1.000000e-06 to=  2.000000e-06",
        "dead_12a            =  4.188795e-10 targ=  2.482291e-07 trig=  2.478102e-07",
        "vn_p1 = 4.57384E-07",
        "v(out) = 3",
    ])
    found = spice.measures(log)
    assert found["analog_a"] == pytest.approx(-1.822513e-3)
    assert found["dead_12a"] == pytest.approx(4.188795e-10)
    assert found["vn_p1"] == pytest.approx(4.57384e-7)
    assert "v(out)" not in found and "temp" not in found


def test_run_fails_on_a_deck_error(tmp_path):
    deck = "bad deck\nR1 a 0 1k\nX1 a b nokit_cell\n.control\nop\n.endc\n.end\n"
    with pytest.raises(spice.SimulationError):
        spice.run(deck, tmp_path, "bad")


def test_run_returns_the_log_of_a_good_deck(tmp_path):
    deck = "divider\nV1 a 0 1\nR1 a b 1k\nR2 b 0 3k\n.control\nop\necho vb = $&v(b)\n.endc\n.end\n"
    log = spice.run(deck, tmp_path, "good")
    assert spice.measures(log)["vb"] == pytest.approx(0.75)


def test_defined_subcircuits_lists_each_name(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n.subckt int2 a b\nR1 a b 1k\n.ends\n  .SUBCKT Ota x y\n.ends\n* .subckt note z\n")
    assert spice.defined_subcircuits(netlist) == {"int2", "ota"}


def test_defined_subcircuits_fails_on_a_missing_netlist(tmp_path):
    with pytest.raises(FileNotFoundError):
        spice.defined_subcircuits(tmp_path / "none.spice")


def test_is_flat_tells_an_extraction_from_a_schematic(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt int2 a b\nXA a b c ota\nXR2 a b sw2r lu=30\n.ends\n"
                       ".subckt int1 a b\nX0 a b vss sky130_fd_pr__res_high_po w=2.85 l=30\nC1 a 0 1f\n.ends\n")
    assert not spice.is_flat(netlist, "int2")
    assert spice.is_flat(netlist, "int1")
    assert not spice.is_flat(netlist, "int3")


def test_has_nets_reads_only_the_named_subcircuit(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt int2 a b\nX0 xa_tail b vss sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends\n"
                       ".subckt int1 a b\nX0 xa_o1p b vss sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends\n")
    assert spice.has_nets(netlist, "int2", ["xa_tail"])
    assert not spice.has_nets(netlist, "int2", ["xa_tail", "xa_o1p"])
    assert not spice.has_nets(netlist, "int3", ["xa_tail"])
