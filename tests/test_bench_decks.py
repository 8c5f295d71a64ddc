import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DECKS = sorted((ROOT / "benches").rglob("*.sp")) + sorted((ROOT / "benches/include").glob("*.inc"))


def branch_sizes(text, pattern):
    return {match[0].lower(): tuple(float(value) for value in match[1:]) for match in re.findall(pattern, text, re.M)}


def test_gate_ron_deck_has_the_integrator_sizes():
    int1 = (ROOT / "circuits/int1.spice").read_text()
    deck = (ROOT / "benches/sw2r.sp").read_text()
    branches = branch_sizes(int1, r"^X(RIN|R3|RQ)\s.*\blu=([\d.]+) wn=([\d.]+) wp=([\d.]+)")
    assert set(branches) == {"rin", "r3", "rq"}
    for name, (length, wn, wp) in branches.items():
        gates = re.findall(rf"^XG{name}(?:lo|hi)\s.*\btgate wn=([\d.]+) wp=([\d.]+)\s*$", deck, re.M | re.I)
        units = re.findall(rf"^XR{name}\d\s.*\bsky130_fd_pr__res_high_po W=2\.85 L=([\d.]+)\s*$", deck, re.M | re.I)
        assert [tuple(map(float, gate)) for gate in gates] == [(wn, wp)] * 2, name
        assert [float(unit) for unit in units] == [length] * 4, name


@pytest.mark.parametrize("path", DECKS, ids=lambda path: str(path.relative_to(ROOT)))
def test_no_fixed_kit_path(path):
    text = path.read_text()
    assert "/opt/" not in text
    for line in re.findall(r"(?im)^\.(?:lib|include)\s+(\S*sky130A\S*)", text):
        assert line.startswith("$PDK_ROOT/"), line


@pytest.mark.parametrize("path", [path for path in DECKS if path.suffix == ".sp"],
                         ids=lambda path: str(path.relative_to(ROOT)))
def test_deck_opens_with_a_title_and_ends(path):
    lines = path.read_text().splitlines()
    assert lines[0].strip() and not lines[0].startswith((".", "*"))
    assert lines[-1].strip().lower() == ".end"
