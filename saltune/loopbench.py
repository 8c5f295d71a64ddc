"""Phase margins of both op-amps' differential and common-mode loops in the
filter, at both static clock phases, by double injection at each op-amp's
outputs."""

import re

import numpy as np

from . import fixture, loopgain, spice, wrdata

AMPLIFIERS = ("int1", "int2")
OUTPUTS = {"int1": ("bpp", "bpn"), "int2": ("outp", "outn")}    # load side of each probe
MODES = {"dm": -1, "cm": +1}            # sign of the n-side injection
PROBE = """VTP xap outp DC 0 AC {{lg_v_{name}}}
VTN xan outn DC 0 AC {{lg_v_{name}*lg_sign}}
ITP 0 xap DC 0 AC {{lg_i_{name}}}
ITN 0 xan DC 0 AC {{lg_i_{name}*lg_sign}}"""


def probed(level):
    """The integrator's own file with its op-amp's outputs taken out through
    a probe, so the bench needs no copy of the integrator."""
    text = (spice.ROOT / "circuits" / f"{level}.spice").read_text()
    pattern = re.compile(r"^(XA\s+\S+\s+\S+\s+)outp\s+outn\b", re.MULTILINE)
    if len(pattern.findall(text)) != 1:
        raise ValueError(f"circuits/{level}.spice has no single op-amp line 'XA ... outp outn' to probe")
    text = pattern.sub(r"\1xap xan", text)
    text = re.sub(rf"^\.subckt\s+{level}\b", f".subckt {level}_probe", text, flags=re.MULTILINE)
    text = re.sub(r"^\.ends", PROBE.format(name=level) + "\n.ends", text, flags=re.MULTILINE)
    return text


def deck(corner, duty_high):
    vdd = corner.vdd
    vcm = vdd / 2
    lines = [f"* saltune loop gain, {'p1' if duty_high else 'p2'} held"]
    lines += corner.preamble()
    params = " ".join(f"lg_v_{name}=0 lg_i_{name}=0" for name in AMPLIFIERS)
    lines.append(f".param {params} lg_sign=-1")
    for level in AMPLIFIERS:
        lines.append(probed(level))
    lines += fixture.supplies(vdd)
    lines += [f"VDUTY dutys 0 {vdd if duty_high else 0:g}", f"RDUTY dutys duty {fixture.CLOCK_OHMS}"]
    lines += fixture.phases()
    lines += [
        "* FILTER",
        "X1 inp inn outn outp bpp bpn bpp bpn p1 p1b p2 p2b vcm vbn vdd 0 int1_probe",
        "X2 bpp bpn outp outn p1 p1b p2 p2b vcm vbn vdd 0 int2_probe",
    ]
    lines += fixture.filter_io(vcm)
    lines += fixture.nodesets(vdd, duty_high)
    lines += [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "op",
    ]
    # Headroom of the tail, first-stage common mode and second-stage current
    for unit in ("1", "2"):
        tail = f"@m.x{unit}.xa.xm0.msky130_fd_pr__nfet_01v8"
        second = f"@m.x{unit}.xa.xm5.msky130_fd_pr__pfet_01v8_lvt"
        lines += [
            f"let headroom = {tail}[vds] - {tail}[vdsat]",
            f"echo int{unit}_tail_headroom_v = $&headroom",
            f"let first = (v(x{unit}.xa.o1p) + v(x{unit}.xa.o1n)) / 2",
            f"echo int{unit}_first_stage_cm_v = $&first",
            f"let second = {second}[id]",
            f"echo int{unit}_second_stage_ua = $&second",
        ]
    for name in AMPLIFIERS:
        unit = name[-1]
        for mode, sign in MODES.items():
            op = "-" if sign < 0 else "+"
            for injection in ("v", "i"):
                lines += [
                    f"alterparam lg_sign={sign}",
                    f"alterparam lg_{injection}_{name}=1",
                    "reset",
                    "ac dec 40 1k 3G",
                    f"let xd = v(x{unit}.xap) {op} v(x{unit}.xan)",
                    f"let yd = v({OUTPUTS[name][0]}) {op} v({OUTPUTS[name][1]})",
                    f"let il = i(v.x{unit}.vtp) {op} i(v.x{unit}.vtn)",
                    f"wrdata {name}_{mode}_{injection}.txt xd yd il",
                    f"alterparam lg_{injection}_{name}=0",
                ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def loop_of(workdir, name, mode):
    volt = wrdata.read_wrdata(workdir / f"{name}_{mode}_v.txt", complex_data=True)
    curr = wrdata.read_wrdata(workdir / f"{name}_{mode}_i.txt", complex_data=True)
    t_v = -volt["xd"] / volt["yd"]
    injected = 2.0                       # one unit on each side
    t_i = (injected - curr["il"]) / curr["il"]
    frequency = np.real(volt["frequency"])
    return frequency, loopgain.middlebrook(t_v, t_i)


def run(corner):
    """Margins by (amplifier, mode, phase), and the operating point figures."""
    found = {}
    operating = {}
    for duty_high in (True, False):
        phase = "p1" if duty_high else "p2"
        workdir = corner.workdir / f"loop_{phase}"
        log = spice.run(deck(corner, duty_high), workdir, f"loop_{phase}")
        for name, value in spice.measures(log).items():
            operating[f"{name}_{phase}"] = value
        for name in AMPLIFIERS:
            for mode in MODES:
                frequency, loop = loop_of(workdir, name, mode)
                unity, margin = loopgain.margins(frequency, loop)
                found[(name, mode, phase)] = (unity, margin)
    return found, operating


def worst_margin(found, mode):
    """Smallest phase margin of one mode over both amplifiers and phases."""
    margins = [margin for (name, kind, phase), (unity, margin) in found.items() if kind == mode]
    if len(margins) != len(AMPLIFIERS) * 2:
        raise ValueError(f"{len(margins)} {mode} loops measured, {len(AMPLIFIERS) * 2} expected")
    return min(margins)
