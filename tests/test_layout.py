import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
import passives  # noqa: E402


def centroid(places):
    return sum(places) / len(places)


def test_branch_chains_share_the_centre_bar():
    row = passives.ROW
    centre = (len(row) - 1) / 2
    counts = {"1P": 4, "1N": 4, "2P": 9, "2N": 9}
    for chain, count in counts.items():
        places = [index for index, unit in enumerate(row) if unit == chain]
        assert len(places) == count
        assert centroid(places) == pytest.approx(centre)
    assert [index for index, unit in enumerate(row) if unit == "D"] == [0, centre, len(row) - 1]


def test_capacitor_units_in_common_centroid():
    pattern = passives.PATTERN
    for kind in "AB":
        places = [(column, row) for row, line in enumerate(pattern) for column, unit in enumerate(line) if unit == kind]
        assert len(places) == 8
        assert centroid([c for c, _ in places]) == pytest.approx(1.5)
        assert centroid([r for _, r in places]) == pytest.approx(1.5)
