import re

import pytest

from saltune import edgesources, spice


@pytest.fixture
def texts():
    return {path.stem: path.read_text() for path in (spice.ROOT / "circuits").glob("*.spice")}


def gate_lines(text, kind):
    return re.findall(rf"^X[GK]\S*\s.*\s{kind}\s", text, re.MULTILINE)


def test_design_keeps_every_gate(texts):
    found = edgesources.variant("design", texts)
    assert found["sw2r"] == texts["sw2r"]
    assert len(gate_lines(found["sw2r"], "tgate")) == 6


def test_ideal_connecting_swaps_only_the_connecting_gates(texts):
    found = edgesources.variant("ideal_connecting", texts)["sw2r"]
    swapped = gate_lines(found, "tgate_ideal")
    assert len(swapped) == 4 and all(line.startswith("XG") for line in swapped)
    assert all(line.startswith("XK") for line in gate_lines(found, "tgate"))


def test_int1_branches_take_the_ideal_copy(texts):
    found = edgesources.variant("int1_ideal_connecting", texts)
    assert len(re.findall(r"\ssw2r_ideal\s", found["int1"])) == 3
    assert found["int2"] == texts["int2"]
    copy = found["sw2r"].split(".subckt sw2r_ideal")[1]
    assert len(gate_lines(copy, "tgate_ideal")) == 4
    assert len(gate_lines(found["sw2r"].split(".subckt sw2r_ideal")[0], "tgate")) == 6


def test_sense_caps_shrink(texts):
    found = edgesources.variant("no_sense_caps", texts)["cmfb"]
    assert len(re.findall(r"^XCS[12]\s.*W=1 L=1", found, re.MULTILINE)) == 2


def test_unknown_variant(texts):
    with pytest.raises(ValueError):
        edgesources.variant("no_such", texts)
