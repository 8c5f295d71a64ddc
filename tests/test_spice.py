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
