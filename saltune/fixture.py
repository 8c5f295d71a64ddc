"""Deck pieces shared by the benches that write their own decks."""

from .spice import ROOT

PERIOD = 100e-9             # switching period, 16 clocks of 160 MHz
CLOCK_PERIOD = 6.25e-9
SOURCE_OHMS = 100           # signal source impedance, each side
CLOCK_OHMS = 50
LOAD_FARADS = 2e-12         # output load, each side
GENERATOR = ROOT / "build/logic/duty_gen.vvp"


def supplies(vdd):
    return [
        "* SUPPLY AND BIAS",
        f"VDD vdd 0 {vdd:g}",
        "IB vdd ibias 10u",
        "RIB vdd ibias 1Meg",
    ]


# d_cosim cannot take back a time step. An output that lands behind the
# analog solution truncates the step, and a retry that falls further back
# leaves Icarus ahead of ngspice ("time reversal in Icarus Shim VPI"). The
# generator's outputs are therefore delayed by more than the longest time step
# of any bench (1 ns), and the clock runs early by the same amount less the
# old 1 ps, so the duty edges keep the times that the analog clock gave them
# (its 0.2 ns ramps crossed vdd/2 0.1 ns after each slot start).
GENERATOR_DELAY = 1.5e-9
CLOCK_PHASE_DEG = 180 - 360 * (0.1e-9 + 1e-12 - GENERATOR_DELAY) / CLOCK_PERIOD


def generator_inputs(code, vdd, reset_release=20e-9):
    """Reset and the code pins."""
    lines = [
        "* GENERATOR INPUTS",
        f"VRST rst_n 0 PWL(0 0 {reset_release:.6g} 0 {reset_release + 0.2e-9:.6g} {vdd:g})",
    ]
    for bit in range(4):
        lines.append(f"VC{bit} code{bit} 0 {vdd * ((code >> bit) & 1):g}")
    return lines


def generator(code, vdd, reset_release=20e-9):
    """The duty generator in Icarus, clocked by a digital 160 MHz oscillator,
    and its bridge into the kit's buf_4, which the design itself contains."""
    if not GENERATOR.exists():
        raise FileNotFoundError(f"{GENERATOR} is missing; run make logic")
    lines = generator_inputs(code, vdd, reset_release)
    lines += [
        "* CLOCK",
        # Only the generator's RTL takes the clock, so it stays digital: an
        # analog clock through a bridge puts a breakpoint at each of its corners.
        "VOSC osc_control 0 0",
        "AOSC osc_control clk_d clock_160m",
        f".model clock_160m d_osc(cntl_array=[-1 1] freq_array=[{1 / CLOCK_PERIOD:.6g} {1 / CLOCK_PERIOD:.6g}] "
        f"duty_cycle=0.5 init_phase={CLOCK_PHASE_DEG:.8g} rise_delay=1p fall_delay=1p)",
        "* DUTY GENERATOR",
        # Icarus takes a vector port most significant bit first
        "AIN [rst_n code3 code2 code1 code0] [rst_d c3_d c2_d c1_d c0_d] adc_in",
        f".model adc_in adc_bridge(in_low={vdd / 2:g} in_high={vdd / 2:g} rise_delay=1p fall_delay=1p)",
        "AGEN [clk_d rst_d c3_d c2_d c1_d c0_d] [duty_d] duty_gen",
        f'.model duty_gen d_cosim simulation="ivlng" sim_args=["{GENERATOR}"] delay={GENERATOR_DELAY:g}',
        "AOUT [duty_d] [duty] dac_out",
        # The generator's output is unknown until its first clock edge, so the
        # operating point takes it as low, the level that reset holds.
        f".model dac_out dac_bridge(out_low=0 out_high={vdd:g} out_undef=0 t_rise=0.1n t_fall=0.1n)",
    ]
    return lines


def filter_ports():
    """The 100 Ohm source resistors from inp_s and inn_s, and the 2 pF loads."""
    return [
        "* SOURCE RESISTORS AND LOADS",
        f"RSP inp_s inp {SOURCE_OHMS}",
        f"RSN inn_s inn {SOURCE_OHMS}",
        f"CLP outp 0 {LOAD_FARADS:g}",
        f"CLN outn 0 {LOAD_FARADS:g}",
    ]


def filter_io(vcm):
    """Inputs held at vcm through 100 Ohm, and the 2 pF loads."""
    return [f"VSP inp_s 0 {vcm:g}", f"VSN inn_s 0 {vcm:g}"] + filter_ports()


def pulse_duty(half_slots, vdd):
    """A duty pulse of a whole number of half slots from a 50 Ohm source with
    0.2 ns edges, in place of the generator, for block benches."""
    width = half_slots * PERIOD / 32
    if half_slots <= 0:
        source = "VDUTY dutys 0 0"
    elif half_slots >= 32:
        source = f"VDUTY dutys 0 {vdd:g}"
    else:
        source = f"VDUTY dutys 0 PULSE(0 {vdd:g} 5n 0.2n 0.2n {width - 0.2e-9:.6g} {PERIOD:.6g})"
    return ["* DUTY PULSE", source, f"RDUTY dutys duty {CLOCK_OHMS}"]


def phases(duty="duty"):
    """The core's phase path, as saltune_core has it."""
    return [
        "* PHASES",
        f"XBUF {duty} 0 0 vdd vdd dutyb sky130_fd_sc_hd__buf_4",
        "XNO dutyb p1 p1b p2 p2b vdd 0 nonoverlap",
        "CWD dutyb 0 20f",
        "* REFERENCES",
        "XB ibias vbn vdd 0 bias",
        "XV vcm vdd 0 vcm_ref",
    ]


def core_wiring():
    """saltune_core's output wire estimates, for benches that build the core
    from its integrators."""
    text = (ROOT / "circuits/saltune_core.spice").read_text()
    lines = [line.replace(" vss ", " 0 ") for line in text.splitlines() if line.startswith(("CWOP", "CWON"))]
    if len(lines) != 2:
        raise ValueError("circuits/saltune_core.spice has no two output wire estimates")
    return ["* OUTPUT WIRING"] + lines


def nodesets(vdd, duty_high, prefix="", outputs=("outp", "outn", "bpp", "bpn")):
    """Starting guesses for the operating point: loop nodes at mid supply and
    the phases in the held state. Without them ngspice falls back to a
    transient operating point."""
    high, low = (f"{vdd:g}", "0") if duty_high else ("0", f"{vdd:g}")
    nodes = " ".join(f"v({name})={vdd / 2:g}" for name in outputs)
    return [
        f".nodeset {nodes}",
        f".nodeset v({prefix}p1)={high} v({prefix}p1b)={low} v({prefix}p2)={low} v({prefix}p2b)={high}",
    ]


def core_nodesets(vdd):
    """Nodesets of a saltune_core instance named XDUT, with reset holding p2."""
    return nodesets(vdd, False, prefix="xdut.", outputs=("outp", "outn", "xdut.bpp", "xdut.bpn"))


def pwl(points):
    return "PWL(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"


def steps(name, node_p, node_n, vcm, levels, edge=1e-9):
    """A differential source through 100 Ohm per side. levels lists
    (time, dv) pairs: from that time on the pair sits at vcm +- dv/2,
    reached by an edge of 1 ns. It starts at vcm."""
    points_p = [(0.0, vcm)]
    points_n = [(0.0, vcm)]
    dv_now = 0.0
    for time, dv in levels:
        points_p += [(time, vcm + dv_now / 2), (time + edge, vcm + dv / 2)]
        points_n += [(time, vcm - dv_now / 2), (time + edge, vcm - dv / 2)]
        dv_now = dv
    return [
        f"V{name}P {name}sp 0 {pwl(points_p)}",
        f"R{name}P {name}sp {node_p} {SOURCE_OHMS}",
        f"V{name}N {name}sn 0 {pwl(points_n)}",
        f"R{name}N {name}sn {node_n} {SOURCE_OHMS}",
    ]
