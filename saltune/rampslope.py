"""Branch conductances of both integrators from ramp slopes, at one code."""

import re
from dataclasses import dataclass

from . import biquad, fixture, ramp, spice, wrdata

STEP = 0.1                  # differential step, V


@dataclass(frozen=True)
class Schedule:
    """Step schedule of a ramp evaluation, in switching periods."""
    settle: float = 3       # before the first half window
    window: float = 5       # each half window
    skip: float = 1         # after each step, before the fit
    # An odd level alternates n and n+1 half slots, so the slope repeats every
    # two periods. The fit runs on a running average over that repeat, which
    # removes the ripple exactly. A fit over three periods with no average
    # read odd levels up to 0.5% low.
    average: int = 2

    def bounds(self, index):
        start = (self.settle + index * self.window) * fixture.PERIOD
        return start, start + self.window * fixture.PERIOD


SCHEDULE = Schedule()
# The trims, code_range and cutoff read only the cutoff, which this schedule
# gives within 0.02% of the full one at odd and even levels (the ramp_windows
# record). The model's ramp testbench keeps the full schedule.
CUTOFF_SCHEDULE = Schedule(settle=2, window=3.5, skip=1, average=2)

# Half windows, in periods from the start: branch, sign.
INT1 = [("r3", +1), ("r3", -1), ("rq", +1), ("rq", -1)]
INT2 = [("r2", +1), ("r2", -1)]
# Rin's windows come first where the input conductance is needed too
INT1_WITH_RIN = [("rin", +1), ("rin", -1)] + INT1


# int1's outputs drive these branches in saltune_core: file, instance.
# Every ramp run carries them. They lower int1's loop gain, and without them
# int1's rates read 0.35 to 0.59% high at tt.
NEXT_STAGE = [("int2", "XR2"), ("int1", "XRQ")]


def _branch_sizes(level, instance):
    """Parameters of one sw2r instance line, as written in its file."""
    text = (spice.ROOT / "circuits" / f"{level}.spice").read_text()
    line = re.search(rf"^{instance}\s[^$\n]*\bsw2r\b([^$\n]*)", text, re.MULTILINE)
    if not line or "lu=" not in line.group(1):
        raise ValueError(f"circuits/{level}.spice has no sized sw2r instance {instance}")
    return " ".join(line.group(1).split())


def _end_farads():
    """Wire estimate of int1's resistor ends."""
    text = (spice.ROOT / "circuits/int1.spice").read_text()
    line = re.search(r"^CWRQE1P\s+\S+\s+\S+\s+(\S+)", text, re.MULTILINE)
    if not line:
        raise ValueError("circuits/int1.spice has no resistor end estimate CWRQE1P")
    return line.group(1)


def next_stage(vcm):
    """int1's outputs loaded by int2's R2 branch and int1's own RQ, each
    into a summing node held at vcm, with the resistor ends' wire estimates."""
    end = _end_farads()
    # The load's gates get a phase path of their own, so that the measured
    # branches keep the edges of the core's four branches.
    lines = [
        "* NEXT STAGE OF INT1",
        "XBUFL duty 0 0 vdd vdd dutybl sky130_fd_sc_hd__buf_4",
        "XNOL dutybl lp1 lp1b lp2 lp2b vdd 0 nonoverlap",
        "CWDL dutybl 0 20f",
        f"VSUM sum 0 {vcm:g}",
    ]
    for level, instance in NEXT_STAGE:
        name = f"L{instance[1:]}".lower()
        ends = [f"{name}e{side}" for side in ("1p", "1n", "2p", "2n")]
        lines.append(f"X{name} o1p o1n sum sum {' '.join(ends)} lp1 lp1b lp2 lp2b vcm 0 sw2r "
                     f"{_branch_sizes(level, instance)}")
        lines += [f"C{node} {node} 0 {end}" for node in ends]
    return lines


def deck(corner, code, temp=None, vdd=None, half_slots=None, loaded=True, int1=INT1, schedule=SCHEDULE):
    vdd = corner.vdd if vdd is None else vdd
    vcm = vdd / 2
    stop = schedule.bounds(len(int1))[0]
    levels = {"rin": [], "r3": [], "rq": [], "r2": []}
    for windows in (int1, INT2):
        for index, (branch, sign) in enumerate(windows):
            start, end = schedule.bounds(index)
            levels[branch] += [(start, sign * STEP), (end, 0.0)]
    for branch in levels:
        merged = []
        for time, dv in levels[branch]:
            if merged and abs(merged[-1][0] - time) < 1e-15:
                merged[-1] = (time, dv)
            else:
                merged.append((time, dv))
        levels[branch] = merged

    what = f"code {code}" if half_slots is None else f"{half_slots} half slots"
    lines = [f"* saltune ramp slopes at {what}"]
    lines += corner.preamble(temp=temp, vdd=vdd)
    lines += fixture.supplies(vdd)
    if half_slots is None:
        lines += fixture.generator(code, vdd)
    else:
        lines += fixture.pulse_duty(half_slots, vdd)
    lines += fixture.phases()
    lines += [
        "* INTEGRATORS",
        "X1 inp inn fp fn qp qn o1p o1n p1 p1b p2 p2b vcm vbn vdd 0 int1",
        "X2 ap an o2p o2n o2p o2n p1 p1b p2 p2b vcm vbn vdd 0 int2",
        f"CLP o2p 0 {fixture.LOAD_FARADS:g}",
        f"CLN o2n 0 {fixture.LOAD_FARADS:g}",
    ]
    if loaded:
        lines += next_stage(vcm)
    lines += ["* BRANCH SOURCES"]
    lines += fixture.steps("SI", "inp", "inn", vcm, levels["rin"])
    lines += fixture.steps("SF", "fp", "fn", vcm, levels["r3"])
    lines += fixture.steps("SQ", "qp", "qn", vcm, levels["rq"])
    lines += fixture.steps("SA", "ap", "an", vcm, levels["r2"])
    lines += [
        f".ic v(o1p)={vcm:g} v(o1n)={vcm:g} v(o2p)={vcm:g} v(o2n)={vcm:g}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "save v(o1p) v(o1n) v(o2p) v(o2n)",
        f"tran 1n {stop:.6g}",
        "let d1 = v(o1p) - v(o1n)",
        "let d2 = v(o2p) - v(o2n)",
        "wrdata ramp.txt d1 d2",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def rates(data, int1=INT1, schedule=SCHEDULE):
    """G/C of R3 and RQ (int1) and R2 (int2), and of Rin where int1's
    windows drive it, 1/s, from the written ramps."""
    time = data["time"]
    slopes = {}
    for vector, windows in (("d1", int1), ("d2", INT2)):
        for index, (branch, sign) in enumerate(windows):
            start, end = schedule.bounds(index)
            slope = ramp.window_slope(time, data[vector], start + schedule.skip * fixture.PERIOD, end,
                                      period=schedule.average * fixture.PERIOD)
            slopes[(branch, sign)] = slope
    branches = [branch for branch, sign in int1 + INT2 if sign > 0]
    return {branch: ramp.g_over_c(slopes[(branch, +1)], slopes[(branch, -1)], STEP) for branch in branches}


def evaluate(corner, code, temp=None, vdd=None, tag=None, half_slots=None, loaded=True, int1=INT1,
             schedule=SCHEDULE):
    """Run one ramp evaluation; return the rates and the cutoff in Hz."""
    name = tag or f"ramp_code{code}"
    workdir = corner.workdir / name
    spice.run(deck(corner, code, temp, vdd, half_slots, loaded, int1, schedule), workdir, name)
    data = wrdata.read_wrdata(workdir / "ramp.txt")
    found = rates(data, int1, schedule)
    found["f3db"] = biquad.f3db(found["r3"], found["rq"], found["r2"])
    return found
