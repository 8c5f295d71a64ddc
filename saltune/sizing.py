"""First-cut sizes of the op-amp, CMFB, bias tree, vcm divider and switch gates."""

import importlib.util
import math
import sys

from saltune.gmid import Table

K_BOLTZMANN = 1.380649e-23

# REQUIREMENTS
VDD_MIN = 1.7
VCM_MIN = 0.83            # summing node at ss_cold
C_FEEDBACK = 15e-12
C_SUMMING = 0.3e-12
C_LOAD = 2.5e-12          # bench load and wiring
LOOP_UNITY_MIN = 100e6
SLEW_MIN = 5.0            # V/us, used when no worst-slope function is found
NOISE_MAX = 10e-9
R1_BRANCHES = {"Rin": 7.13e3, "RQ": 10.08e3, "R2": 14.25e3, "R3": 14.25e3}
RON_FRACTION = 0.01
RON_DESIGN = 0.008         # 20% below the 1% limit, for the body effect the table leaves out
SWING_MARGIN = 0.05       # V, source and drain at vcm +- 50 mV

# DESIGN CHOICES
BIAS_UNIT = 10e-6
MIRROR = ("nfet_01v8", 0.5, 19.0)        # device, L, gm/ID for vbn and every device on it
INPUT = ("nfet_01v8_lvt", 1.0, 15.0)
LOAD = ("pfet_01v8_lvt", 1.0, 9.0)
SECOND = ("pfet_01v8_lvt", 0.5, 9.0)
ERROR_PAIR = ("nfet_01v8_lvt", 0.5, 18.0)
TAIL_UNITS = 16
SINK_UNITS = 28
CMFB_TAIL_UNITS = 4
FIXED_LOAD_UNITS = 5
LOAD_UNITS = 7                           # per branch; tail and load-bias mirror give 7.4 and 5.9 units at tt
CMFB_LOAD_RATIO = 1.12                   # balances the error pair at tt in ota_loop.sp
STARTUP_SINK_UNITS = 0.75
ABSOLUTE_PULL_UP = 2.5e-6                # a quarter bias unit
ABSOLUTE_SENSE_W = 2.0
PULL_DOWN_MARGIN = 3.0                   # start-up pull-down against the fixed first-stage loads, which run high at the corners
STUP_HIGH = 0.9                          # stup from the detect follower, V
GBW_TARGET = 125e6
SENSE_R = 40e3
SENSE_SEGMENTS = 6         # equal segments a side, interleaved in the layout
SENSE_C = 0.2e-12
VCM_CURRENT = 5e-6
VCM_CAP = 5e-12
SHEET_RES = 325.0         # res_high_po, Ohm per square
MIM_DENSITY = 2e-15       # F per um^2
PARK_RON_MAX = 3e3


# EQUATIONS
def feedback_factor(c_feedback, c_summing, c_input):
    return c_feedback / (c_feedback + c_summing + c_input)


def miller_cap(gm1, gbw):
    return gm1 / (2 * math.pi * gbw)


def second_pole(gm2, c_load, c_first, cc):
    """Non-dominant pole (Hz) of the Miller op-amp with pole splitting."""
    return gm2 * cc / (2 * math.pi * (c_first * cc + c_load * cc + c_first * c_load))


def nulling_resistor(gm2, cc, pole):
    """Rz that puts the left-half-plane zero 1/(2 pi Cc (Rz - 1/gm2)) on the given pole."""
    return 1 / gm2 + 1 / (2 * math.pi * pole * cc)


def thermal_noise(gm1, gm_load, temperature, gamma=2.0 / 3.0):
    """Differential input-referred white noise density (V/rtHz) of the first stage."""
    kt4 = 4 * K_BOLTZMANN * (temperature + 273.15)
    return math.sqrt(2 * kt4 * gamma / gm1 * (1 + gm_load / gm1))


def gate_ron(gon_n, gon_p, wn, wp):
    return 1 / (gon_n * wn + gon_p * wp)


def gate_widths(gon_n, gon_p, ron_max, ratio):
    """Smallest wn, with wp = ratio * wn, that keeps Ron at or below ron_max (um, 0.1 um grid)."""
    wn = 1 / (ron_max * (gon_n + ratio * gon_p))
    wn = math.ceil(wn * 10 - 1e-9) / 10
    return wn, round(ratio * wn, 1)


def divider(vdd, current):
    return vdd / current / 2


def resistor_length(resistance, width):
    """Drawn length of a res_high_po of the given width: the kit's model adds
    one head resistance of 345.8 Ohm um / (w + 0.156) and 0.247 um of length."""
    head = 345.8 / (width + 0.156)
    return (resistance - head) / SHEET_RES * width - 0.247


def mim_side(capacitance):
    return math.sqrt(capacitance / MIM_DENSITY)


# REPORT
class Report:
    def __init__(self):
        self.lines = []

    def section(self, title):
        self.lines.append("")
        self.lines.append(title)

    def add(self, name, value, reason):
        self.lines.append(f"  {name:<24} {value:<18} {reason}")

    def text(self):
        return "\n".join(self.lines).lstrip("\n")


def _density(table, spec):
    device, length, gmid = spec
    return table.at_gmid(device, length, gmid, "id")


def size_bias(report, table, slow):
    device, length, gmid = MIRROR
    density = _density(table, MIRROR)
    unit = round(BIAS_UNIT / density, 1)
    vdsat = table.at_gmid(device, length, gmid, "vdsat", vds=0.2)
    density_slow = BIAS_UNIT / unit
    vgs_slow = _interp_vgs(slow, device, length, density_slow, 0.2)
    vdsat_slow = slow.at_vgs(device, length, vgs_slow, "vdsat", vds=0.2)
    report.section("BIAS TREE")
    report.add("mirror unit", f"{device} W={unit} L={length}",
               f"10 uA at gm/ID = {gmid:g} is {density * 1e6:.3f} uA/um (tt), so W = 10 uA / density")
    report.add("vbn", f"{table.at_gmid(device, length, gmid, 'vgs'):.3f} V",
               f"VGS of the unit at tt, {vgs_slow:.3f} V at ss_cold")
    report.add("unit VDSAT", f"{vdsat * 1e3:.0f} mV",
               f"tt at VDS = 0.2 V, {vdsat_slow * 1e3:.0f} mV at ss_cold, against 80 mV for the tail")
    report.add("diode", f"1 unit, nf=1", "10 uA from ibias")
    report.add("supply current", f"{BIAS_UNIT * 1e6:.0f} uA", "the diode alone; every mirror sits in its own block")
    return unit


def _interp_density(table, device, length, vgs, vds):
    return table.at_vgs(device, length, vgs, "id", vds=vds)


def _interp_vgs(table, device, length, density, vds):
    import numpy as np
    vgs, current = table.curve(device, length, "id", vds)
    return float(np.interp(density, current, vgs))


def size_opamp(report, table, slow, unit, slew):
    report.section("OP-AMP")
    mirror_device, mirror_length, _ = MIRROR

    # tail and sinks
    tail = TAIL_UNITS * BIAS_UNIT
    report.add("tail", f"{mirror_device} W={TAIL_UNITS * unit:g} nf={TAIL_UNITS} L={mirror_length}",
               f"{TAIL_UNITS} units, {tail * 1e6:.0f} uA, one device without cascode for headroom")
    sink = SINK_UNITS * BIAS_UNIT
    report.add("sinks", f"{mirror_device} W={SINK_UNITS * unit:g} nf={SINK_UNITS} L={mirror_length}",
               f"{SINK_UNITS} units, {sink * 1e6:.0f} uA per side")

    # input pair
    device, length, gmid = INPUT
    branch = tail / 2
    gm1 = gmid * branch
    width_in = round(branch / _density(table, INPUT))
    c_input = width_in * table.at_gmid(device, length, gmid, "cgg") / 2
    vgs_slow = _interp_vgs(slow, device, length, branch / width_in, 0.9)
    report.add("input pair", f"{device} W={width_in} L={length}",
               f"gm/ID = {gmid:g} at {branch * 1e6:.0f} uA gives gm1 = {gm1 * 1e3:.2f} mS; L = 1 for flicker noise")
    report.add("tail headroom", f"{VCM_MIN - vgs_slow:.3f} V",
               f"VCM_MIN {VCM_MIN} V minus VGS {vgs_slow:.3f} V (ss_cold, VSB = 0; body effect takes about 30 mV more)")

    # Miller capacitor
    beta = feedback_factor(C_FEEDBACK, C_SUMMING, c_input)
    cc = miller_cap(gm1, GBW_TARGET)
    report.add("feedback factor", f"{beta:.3f}",
               f"Cf / (Cf + Cp + Cgs/2) = 15 / (15 + 0.3 + {c_input * 1e12:.2f}) pF")
    report.add("Cc", f"{cc * 1e12:.2f} pF",
               f"gm1 / (2 pi GBW) with GBW = {GBW_TARGET / 1e6:.0f} MHz, loop unity {beta * GBW_TARGET / 1e6:.0f} MHz")
    report.add("Cc MIM", f"W=L={mim_side(cc):.1f} um", "2 fF/um^2")

    # loads
    device, length, gmid = LOAD
    load_density = _density(table, LOAD)
    finger = round(BIAS_UNIT / load_density, 1)
    units = LOAD_UNITS
    report.add("load finger", f"{device} W={finger} L={length}",
               f"10 uA at gm/ID = {gmid:g} ({load_density * 1e6:.3f} uA/um), VDSAT "
               f"{table.at_gmid(device, length, gmid, 'vdsat') * 1e3:.0f} mV")
    report.add("fixed load", f"nf={FIXED_LOAD_UNITS} W={FIXED_LOAD_UNITS * finger:g}",
               f"{FIXED_LOAD_UNITS} of {units} fingers, mirrored from a local 10 uA diode (1 finger); "
               "7 rather than 8 because the tail (VDS 0.2 to 0.3 V) and the load-bias sink (VDS 1.1 V) "
               "deliver 7.4 and 5.9 units at tt")
    cmfb_fingers = units - FIXED_LOAD_UNITS
    report.add("CMFB load", f"nf={cmfb_fingers} W={CMFB_LOAD_RATIO * cmfb_fingers * finger:.1f}",
               f"the other {cmfb_fingers} fingers, {CMFB_LOAD_RATIO:g}x the CMFB diode so the error pair is balanced at tt")
    fixed_current = FIXED_LOAD_UNITS * BIAS_UNIT
    pull_density = _interp_density(table, "nfet_01v8", 0.5, STUP_HIGH, 0.9)
    pull_width = math.ceil(PULL_DOWN_MARGIN * fixed_current / pull_density)
    report.add("start-up pull-down", f"nfet_01v8 W={pull_width:g} L=0.5",
               f"{PULL_DOWN_MARGIN:g}x the {fixed_current * 1e6:.0f} uA fixed loads at VGS = {STUP_HIGH:g} V "
               f"({pull_density * 1e6:.1f} uA/um)")

    # second stage
    device, length, gmid = SECOND
    gm2 = gmid * sink
    width_2 = round(sink / _density(table, SECOND))
    c_first = width_2 * table.at_gmid(device, length, gmid, "cgg") + 0.05e-12
    c_series = 1 / (1 / C_FEEDBACK + 1 / (C_SUMMING + c_input))
    c_load = C_LOAD + c_series + 0.2e-12
    pole = second_pole(gm2, c_load, c_first, cc)
    rz = nulling_resistor(gm2, cc, pole)
    p3 = 1 / (2 * math.pi * rz * c_first)
    report.add("second stage", f"{device} W={width_2} L={length}",
               f"gm/ID = {gmid:g} at {sink * 1e6:.0f} uA, gm2 = {gm2 * 1e3:.2f} mS")
    report.add("output load", f"{c_load * 1e12:.2f} pF",
               f"2.5 pF + Cf in series with the summing node ({c_series * 1e12:.2f} pF) + 0.2 pF junctions")
    report.add("second pole", f"{pole / 1e6:.0f} MHz",
               f"gm2 Cc / (2 pi (C1 Cc + CL Cc + C1 CL)), C1 = {c_first * 1e12:.2f} pF")
    report.add("Rz", f"{rz:.0f} Ohm",
               f"1/gm2 + 1/(2 pi p2 Cc): zero on p2, leaving p3 = 1/(2 pi Rz C1) = {p3 / 1e6:.0f} MHz")
    report.add("Rz res_high_po", f"W=1.41 L={resistor_length(rz, 1.41):.1f}", "325 Ohm/sq")

    # slew and noise
    slew_first = tail / cc / 1e6
    slew_second = (sink - 0.6 / 6e3) / (c_load + cc) / 1e6
    report.add("slew", f"{min(slew_first, slew_second):.0f} V/us",
               f"min(Itail/Cc = {slew_first:.0f}, (Isink - 0.6 V/6 kOhm)/(CL + Cc) = {slew_second:.0f}) "
               f"against {slew:.2f} V/us")
    gm_load = LOAD[2] * branch
    noise = thermal_noise(gm1, gm_load, 85.0)
    report.add("white noise", f"{noise * 1e9:.1f} nV/rtHz",
               f"sqrt(2 4kT (2/3)/gm1 (1 + gm3/gm1)) at 85 C; flicker from .noise only")
    report.add("supply current", f"{(tail + 2 * sink + BIAS_UNIT) * 1e6:.0f} uA",
               "tail, two sinks and the local load-bias diode")
    return {"gm1": gm1, "gm2": gm2, "cc": cc, "rz": rz, "c_input": c_input}


def size_cmfb(report, table, unit, opamp):
    report.section("CMFB")
    mirror_device, mirror_length, _ = MIRROR
    tail = CMFB_TAIL_UNITS * BIAS_UNIT
    device, length, gmid = ERROR_PAIR
    width = round(tail / 2 / _density(table, ERROR_PAIR), 1)
    gm_error = gmid * tail / 2
    gm_diode = LOAD[2] * tail / 2
    gm_load = LOAD[2] * CMFB_LOAD_RATIO * tail / 2
    gain = gm_error / 2 / gm_diode
    unity = gain * gm_load / (2 * math.pi * opamp["cc"])
    report.add("sense resistors", f"{SENSE_R / 1e3:.0f} kOhm, {SENSE_SEGMENTS} segments of W=1.41 "
               f"L={resistor_length(SENSE_R / SENSE_SEGMENTS, 1.41):.2f}",
               "large against the 6 kOhm load, small enough for a fast sense node")
    report.add("shunt caps", f"{SENSE_C * 1e12:.1f} pF, W=L={mim_side(SENSE_C):.0f} um",
               "Rs Cs far above the error-pair gate so the sense is flat")
    report.add("error tail", f"{mirror_device} W={CMFB_TAIL_UNITS * unit:g} nf={CMFB_TAIL_UNITS} L={mirror_length}",
               f"{CMFB_TAIL_UNITS} units, {tail * 1e6:.0f} uA")
    report.add("error pair", f"{device} W={width} L={length}", f"gm/ID = {gmid:g} at {tail / 2 * 1e6:.0f} uA")
    report.add("cmc diodes", f"{LOAD[0]} nf=2 L={LOAD[1]}", f"same finger as the op-amp loads, {tail / 2 * 1e6:.0f} uA")
    report.add("CMFB load ratio", f"{CMFB_LOAD_RATIO:g}",
               "the output common-mode error is 2 (I_cmfb_load - I_tail/2) / gm_e, so the ratio is set for zero at tt")
    report.add("CM loop unity", f"{unity / 1e6:.0f} MHz",
               f"(gm_e/2)/gm_d x gm_load / (2 pi Cc) = {gain:.2f} x {gm_load * 1e3:.2f} mS / {opamp['cc'] * 1e12:.2f} pF")
    report.add("start-up source", f"{LOAD[0]} W=half finger", "a quarter of the reference diode: 5 uA in normal operation, 10 uA when latched")
    report.add("start-up sink", f"{mirror_device} W={STARTUP_SINK_UNITS * unit:g} L={mirror_length}",
               f"{STARTUP_SINK_UNITS:g} unit: the source wins only when over 75% of the tail is on the vcm side")
    size_absolute_detect(report, table)


def size_absolute_detect(report, table):
    """The second start-up detect, which needs no vcm: latched outputs pull
    vcm down through the gate bodies, so the first detect cannot see them."""
    pull_up = ABSOLUTE_PULL_UP
    density = _interp_density(table, "nfet_01v8_lvt", 1.0, 0.9, 0.9)
    width = ABSOLUTE_SENSE_W
    vgs_trip = _interp_vgs(table, "nfet_01v8_lvt", 1.0, pull_up / width, 0.9)
    report.add("absolute detect", f"nfet_01v8_lvt W={width:g} L=1",
               f"sinks {density * width * 1e6:.0f} uA at a 0.9 V output common mode against the "
               f"{pull_up * 1e6:.1f} uA pull-up, trips below {vgs_trip:.2f} V (tt)")
    report.add("detect pull-up", f"pfet_01v8_lvt W=5 L=1, 2 of them",
               f"mirror of a quarter bias unit, {pull_up * 1e6:.1f} uA")
    report.add("detect follower", "nfet_01v8 W=2 L=0.5", "drives stup to about 0.9 V over the 7.5 uA sink")


def size_vcm(report):
    report.section("VCM DIVIDER")
    resistance = divider(1.8, VCM_CURRENT)
    report.add("each resistor", f"{resistance / 1e3:.0f} kOhm", f"1.8 V / {VCM_CURRENT * 1e6:.0f} uA / 2")
    report.add("res_high_po", f"W=0.69 L={resistor_length(resistance, 0.69):.0f}", "325 Ohm/sq")
    report.add("decoupling", f"2 x {VCM_CAP * 0.5e12:.1f} pF, W=L={mim_side(VCM_CAP / 2):.1f} um",
               f"one to each rail, corner {1 / (2 * math.pi * resistance / 2 * VCM_CAP) / 1e3:.0f} kHz "
               f"with the divider's {resistance / 2e3:.0f} kOhm")


def size_gates(report, slow):
    report.section("TRANSMISSION GATES (ss_cold, 1.7 V, vcm +- 50 mV)")
    vdd = VDD_MIN
    vcm = vdd / 2
    worst = []
    for offset in (-SWING_MARGIN, SWING_MARGIN):
        level = vcm + offset
        worst.append((slow.on_conductance("nfet_01v8_lvt", 0.15, vdd - level),
                      slow.on_conductance("pfet_01v8_lvt", 0.35, level)))
    gon_n, gon_p = min(worst, key=lambda pair: pair[0] * 1 + pair[1] * 0.5)
    report.add("on-conductance", f"n {gon_n * 1e6:.0f} uS/um, p {gon_p * 1e6:.0f} uS/um",
               "triode table at VDS near 0, worst end of the window, body effect of 50 mV neglected")
    for name, r1 in R1_BRANCHES.items():
        wn, wp = gate_widths(gon_n, gon_p, RON_DESIGN * r1, 0.5)
        report.add(f"{name} gate", f"wn={wn:g} wp={wp:g}",
                   f"Ron = {gate_ron(gon_n, gon_p, wn, wp):.1f} Ohm, sized for 0.8% of R1 against the 1% limit "
                   f"of {RON_FRACTION * r1:.1f} Ohm; "
                   "wp = wn/2 balances channel charge (L 0.35 against 0.15)")
    wn, wp = gate_widths(gon_n, gon_p, PARK_RON_MAX, 1.0)
    wn, wp = max(wn, 0.42), max(wp, 0.42)
    report.add("parking gate", f"wn={wn:g} wp={wp:g}",
               f"Ron = {gate_ron(gon_n, gon_p, wn, wp):.0f} Ohm, a few kOhm is enough")


def slew_target(report):
    try:
        from saltune.slew import min_slew_v_per_us
    except ImportError:
        report.add("slew target", f"{SLEW_MIN:g} V/us", "saltune.slew not found, architecture figure used")
        return SLEW_MIN
    R1 = R1_BRANCHES["Rin"]
    # The lowest switching level of the code table (3/64) gives the steepest slope.
    shares = (3 / 64, 0.1, 0.25, 0.5)
    value = max(min_slew_v_per_us(0.25, 500e3, m, C_FEEDBACK, R1, 2.25 * R1, 100e-9) for m in shares)
    report.add("slew target", f"{value:.2f} V/us",
               "0.25 V peak at 500 kHz, worst switched-2R slope of the Rin branch over m = 3/64 to 0.5, margin 3")
    return max(value, SLEW_MIN)


def drivers(report):
    if importlib.util.find_spec("saltune.drivers") is None:
        report.section("DRIVERS")
        report.add("drivers", "-", "driver sizes are not in this report (saltune/drivers.py not found)")
        return
    from saltune import drivers as module
    report.section("DRIVERS")
    if not hasattr(module, "report_lines"):
        report.add("drivers", "-", "saltune.drivers has no report_lines(), driver sizes are not in this report")
        return
    for line in module.report_lines():
        report.lines.append(f"  {line}")


def build(table, slow):
    report = Report()
    report.section("SLEW")
    slew = slew_target(report)
    unit = size_bias(report, table, slow)
    opamp = size_opamp(report, table, slow, unit, slew)
    size_cmfb(report, table, unit, opamp)
    size_vcm(report)
    size_gates(report, slow)
    drivers(report)
    return report


def main():
    report = build(Table.load("tt"), Table.load("ss_cold"))
    print(report.text())


if __name__ == "__main__":
    sys.exit(main())
