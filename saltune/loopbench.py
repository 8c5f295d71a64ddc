"""Phase margins of both op-amps' differential and common-mode loops in the
filter, at both static clock phases, by double injection at each op-amp's
outputs."""

import re
import sys

import numpy as np

from . import fixture, loopgain, spice, wrdata

AMPLIFIERS = ("int1", "int2")
OUTPUTS = {"int1": ("bpp", "bpn"), "int2": ("outp", "outn")}    # load side of each probe
# Op-amp side of each probe, and its injection sources
INNER = {"int1": ("x1.xap", "x1.xan"), "int2": ("aop", "aon")}
SOURCES = {"int1": ("v.x1.vtp", "v.x1.vtn"), "int2": ("vtp2", "vtn2")}
MODES = {"dm": -1, "cm": +1}            # sign of the n-side injection


def probe(name, inner_p, inner_n, outer_p, outer_n, prefix=""):
    """Zero-valued voltage and current injections between an op-amp's outputs
    and the nets they drive, one pair a side."""
    return [
        f"VTP{prefix} {inner_p} {outer_p} DC 0 AC {{lg_v_{name}}}",
        f"VTN{prefix} {inner_n} {outer_n} DC 0 AC {{lg_v_{name}*lg_sign}}",
        f"ITP{prefix} 0 {inner_p} DC 0 AC {{lg_i_{name}}}",
        f"ITN{prefix} 0 {inner_n} DC 0 AC {{lg_i_{name}*lg_sign}}",
    ]


def probed(level):
    """int1's own file with its op-amp's outputs taken out through a probe,
    so the bench needs no copy of the integrator. int2 has its op-amp's
    outputs as ports, and its probe sits outside it."""
    text = (spice.ROOT / "circuits" / f"{level}.spice").read_text()
    pattern = re.compile(r"^(XA\s+\S+\s+\S+\s+)outp\s+outn\b", re.MULTILINE)
    if len(pattern.findall(text)) != 1:
        raise ValueError(f"circuits/{level}.spice has no single op-amp line 'XA ... outp outn' to probe")
    text = pattern.sub(r"\1xap xan", text)
    text = re.sub(rf"^\.subckt\s+{level}\b", f".subckt {level}_probe", text, flags=re.MULTILINE)
    lines = "\n".join(probe(level, "xap", "xan", "outp", "outn"))
    text = re.sub(r"^\.ends", lines + "\n.ends", text, flags=re.MULTILINE)
    return text


TAIL = "@m.x1.xa.xm0.msky130_fd_pr__nfet_01v8"
SECOND = "@m.x1.xa.xm5.msky130_fd_pr__pfet_01v8_lvt"


HEADROOM_NETS = ("tail", "o1p", "o1n")


def inner_node(corner, name):
    """Names of the op-amp's inner nets in the integrator's instance: the
    schematic's hierarchy, or the flat names of an extracted int2. None when
    the extraction does not carry the schematic's names."""
    instance = "x" + name[-1]
    if corner.netlist and spice.is_flat(corner.netlist, name):
        if not spice.has_nets(corner.netlist, name, [f"xa_{net}" for net in HEADROOM_NETS]):
            return None
        return lambda net: f"{instance}.xa_{net}"
    return lambda net: f"{instance}.xa.{net}"


def deck(corner, duty_high, amplifiers=AMPLIFIERS):
    vdd = corner.vdd
    vcm = vdd / 2
    lines = [f"* saltune loop gain, {'p1' if duty_high else 'p2'} held"]
    lines += corner.preamble()
    params = " ".join(f"lg_v_{name}=0 lg_i_{name}=0" for name in AMPLIFIERS)
    lines.append(f".param {params} lg_sign=-1")
    lines.append(probed("int1"))
    lines += fixture.supplies(vdd)
    lines += [f"VDUTY dutys 0 {vdd if duty_high else 0:g}", f"RDUTY dutys duty {fixture.CLOCK_OHMS}"]
    lines += fixture.phases()
    lines += [
        "* FILTER",
        "X1 inp inn outn outp bpp bpn bpp bpn p1 p1b p2 p2b vcm vbn vdd 0 int1_probe",
        "X2 bpp bpn aop aon outp outn p1 p1b p2 p2b vcm vbn vdd 0 int2",
    ]
    lines += probe("int2", "aop", "aon", "outp", "outn", prefix="2")
    lines += fixture.core_wiring()
    lines += fixture.filter_io(vcm)
    lines += fixture.nodesets(vdd, duty_high)
    lines += [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "op",
    ]
    # Headroom of the tail, first-stage common mode and second-stage current.
    # int1 is always the schematic, so its devices can be named. A drawn int2
    # is flat and renumbered, so only its nets are read.
    lines += [
        f"let headroom = {TAIL}[vds] - {TAIL}[vdsat]",
        "echo int1_tail_headroom_v = $&headroom",
        f"let second = {SECOND}[id]",
        "echo int1_second_stage_ua = $&second",
    ]
    for name in AMPLIFIERS:
        node = inner_node(corner, name)
        # The extraction takes the schematic's net names only where its LVS
        # matches, so a circuit fault planted in a shared block leaves them out.
        if node is None:
            print(f"{name}: its extraction has no nets named after the schematic, so its headroom is not read",
                  file=sys.stderr)
            continue
        lines += [
            f"let vds = v({node('tail')})",
            f"echo {name}_tail_vds_v = $&vds",
            f"let first = (v({node('o1p')}) + v({node('o1n')})) / 2",
            f"echo {name}_first_stage_cm_v = $&first",
        ]
    for name in amplifiers:
        for mode, sign in MODES.items():
            op = "-" if sign < 0 else "+"
            for injection in ("v", "i"):
                lines += [
                    f"alterparam lg_sign={sign}",
                    f"alterparam lg_{injection}_{name}=1",
                    "reset",
                    "ac dec 40 1k 3G",
                    f"let xd = v({INNER[name][0]}) {op} v({INNER[name][1]})",
                    f"let yd = v({OUTPUTS[name][0]}) {op} v({OUTPUTS[name][1]})",
                    f"let il = i({SOURCES[name][0]}) {op} i({SOURCES[name][1]})",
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


def run(corner, amplifiers=AMPLIFIERS):
    """Margins by (amplifier, mode, phase), and the operating point figures."""
    found = {}
    operating = {}
    for duty_high in (True, False):
        phase = "p1" if duty_high else "p2"
        workdir = corner.workdir / f"loop_{phase}"
        log = spice.run(deck(corner, duty_high, amplifiers), workdir, f"loop_{phase}")
        for name, value in spice.measures(log).items():
            operating[f"{name}_{phase}"] = value
        for name in amplifiers:
            for mode in MODES:
                frequency, loop = loop_of(workdir, name, mode)
                unity, margin = loopgain.margins(frequency, loop)
                found[(name, mode, phase)] = (unity, margin)
    return found, operating


def worst_margin(found, modes, amplifiers=AMPLIFIERS):
    """Smallest phase margin of the given modes over the amplifiers and both
    phases."""
    margins = [margin for (name, kind, phase), (unity, margin) in found.items()
               if kind in modes and name in amplifiers]
    expected = len(amplifiers) * len(modes) * 2
    if len(margins) != expected:
        raise ValueError(f"{len(margins)} {'/'.join(modes)} loops measured, {expected} expected")
    return min(margins)
