import numpy as np
import pytest

from saltune import fixture, rampslope

R1 = 14.25e3
R2 = 32.07e3
C = 15e-12
PERIOD = fixture.PERIOD
HALF_SLOT = PERIOD / 32


def record(half_slots_by_period, shift=0.0, offset=0.0, schedule=None):
    """Both integrators' differential outputs under a step schedule (the
    bench's by default), with one branch whose R1 share follows the given
    half slots period after period, the periods starting shift seconds late."""
    schedule = schedule or rampslope.SCHEDULE
    stop = schedule.bounds(len(rampslope.INT1))[0]
    edges, conductance = [], []
    for period in range(-1, round(stop / PERIOD) + 1):
        start = period * PERIOD + shift
        on = half_slots_by_period[period % len(half_slots_by_period)] * HALF_SLOT
        edges += [start, start + on]
        conductance += [1 / R1, 1 / R2]
    edges = np.array(edges)
    t = np.union1d(edges[(edges > 0) & (edges < stop)], np.linspace(0, stop, 4001))
    index = np.searchsorted(edges, t[:-1], side="right") - 1
    g = np.array(conductance)[index]
    data = {"time": t}
    for vector, windows in (("d1", rampslope.INT1), ("d2", rampslope.INT2)):
        drive = np.zeros(len(t) - 1)
        for number, (_, sign) in enumerate(windows):
            start, end = schedule.bounds(number)
            drive[(t[:-1] >= start) & (t[:-1] < end)] = sign * rampslope.STEP
        slope = (-g * drive + offset) / C
        data[vector] = np.concatenate(([0.0], np.cumsum(slope * np.diff(t))))
    return data


def mean_rate(half_slots_by_period):
    shares = np.array(half_slots_by_period) / 32
    return float(np.mean(shares / R1 + (1 - shares) / R2)) / C


@pytest.mark.parametrize("pattern", [(13, 14), (14, 13), (1, 0), (16,)])
@pytest.mark.parametrize("shift", [0.0, 20e-9, 65e-9])
def test_rates_of_alternating_levels(pattern, shift):
    found = rampslope.rates(record(pattern, shift, offset=2e-3 / R1))
    for branch in ("r3", "rq", "r2"):
        assert found[branch] == pytest.approx(mean_rate(pattern), rel=2e-4)


@pytest.mark.parametrize("pattern", [(13, 14), (1, 0), (16,)])
@pytest.mark.parametrize("shift", [0.0, 65e-9])
def test_short_schedule_of_the_cutoff_benches(pattern, shift):
    schedule = rampslope.CUTOFF_SCHEDULE
    found = rampslope.rates(record(pattern, shift, offset=2e-3 / R1, schedule=schedule), schedule=schedule)
    for branch in ("r3", "rq", "r2"):
        assert found[branch] == pytest.approx(mean_rate(pattern), rel=2e-4)


@pytest.mark.parametrize("pattern", [(7, 7, 7, 8), (1, 0, 0, 1)])
def test_four_period_rotation_on_five_period_windows(pattern):
    # A pattern that repeats every four periods, averaged over its repeat,
    # still fits inside today's five-period half windows.
    schedule = rampslope.Schedule(settle=3, window=5, skip=0.5, average=4)
    found = rampslope.rates(record(pattern, 20e-9, schedule=schedule), schedule=schedule)
    for branch in ("r3", "rq", "r2"):
        assert found[branch] == pytest.approx(mean_rate(pattern), rel=2e-4)


def test_three_period_fit_reads_odd_levels_wrong(monkeypatch):
    monkeypatch.setattr(rampslope, "SCHEDULE", rampslope.Schedule(window=4, average=1))
    wrong = rampslope.rates(record((13, 14)), schedule=rampslope.SCHEDULE)["r2"]
    assert abs(wrong / mean_rate((13, 14)) - 1) > 3e-3


def test_missing_vector():
    data = record((16,))
    del data["d2"]
    with pytest.raises(KeyError):
        rampslope.rates(data)


def test_short_record():
    data = record((16,))
    short = data["time"] < rampslope.SCHEDULE.bounds(len(rampslope.INT1) - 1)[0]
    with pytest.raises(ValueError, match="outside"):
        rampslope.rates({name: values[short] for name, values in data.items()})


def test_next_stage_copies_the_branches_that_int1_drives():
    lines = rampslope.next_stage(0.9)
    branches = [line.split() for line in lines if line.startswith("Xl")]
    assert [words[1:5] for words in branches] == [["o1p", "o1n", "sum", "sum"]] * 2
    assert branches[0][-4:] == ["lu=30", "wn=37.7", "wp=18.9", "wpark=1.3"]
    assert branches[1][-4:] == ["lu=20.83", "wn=53.3", "wp=26.6", "wpark=1.3"]
    assert all(words[9:13] == ["lp1", "lp1b", "lp2", "lp2b"] for words in branches)
    ends = [line.split()[1] for line in lines if line.startswith("Cl")]
    assert len(ends) == 8 and all(line.endswith(" 15f") for line in lines if line.startswith("Cl"))


def test_deck_carries_the_next_stage_unless_bare():
    corner = type("Corner", (), {"vdd": 1.8, "preamble": lambda self, temp=None, vdd=None: []})()
    assert "Xlr2" in rampslope.deck(corner, None, half_slots=16)
    assert "Xlr2" not in rampslope.deck(corner, None, half_slots=16, loaded=False)


def test_missing_branch_instance():
    with pytest.raises(ValueError, match="XR9"):
        rampslope._branch_sizes("int1", "XR9")
