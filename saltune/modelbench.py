"""Parameters of the real-number model from block benches at one corner,
and the model's runs in Icarus."""

import math
import shutil
import subprocess
from pathlib import Path

import numpy as np

from . import biquad, filterdeck, fixture, noise, rampslope, spice, spectrum, wrdata

MODEL_SOURCES = [spice.ROOT / "rtl/duty_gen.sv", spice.ROOT / "model/saltune_model.sv"]
TONE_HZ = 500e3


# INTEGRATING CAPACITANCE

def cint_deck(corner):
    lines = ["* saltune cint capacitance at 1 MHz"]
    lines += corner.preamble()
    lines += [
        "VT top 0 DC 0 AC 1",
        "XC top 0 cint",
        ".control",
        "ac lin 1 1meg 1meg",
        "let farads = imag(-i(vt)) / (2 * pi * 1e6)",
        "echo cint_farads = $&farads",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def cint_farads(corner):
    values = spice.measures(spice.run(cint_deck(corner), corner.workdir / "model_cint", "cint"))
    if "cint_farads" not in values:
        raise ValueError("the cint deck printed no capacitance")
    return values["cint_farads"]


# OPEN-LOOP OP-AMP

def _branch(level, instance, inputs, outputs, tag):
    ends = [f"{tag}e{side}" for side in ("1p", "1n", "2p", "2n")]
    sizes = rampslope._branch_sizes(level, instance)
    lines = [f"X{tag} {inputs[0]} {inputs[1]} {outputs[0]} {outputs[1]} {' '.join(ends)} "
             f"p1 p1b p2 p2b vcm 0 sw2r {sizes}"]
    return lines + [f"C{node} {node} 0 15f" for node in ends]


# Branches into each summing node, and the branches that each output drives,
# as (file, instance). In the deck every far end sits at vcm.
SUMMING_BRANCHES = {"int1": [("int1", "XRIN"), ("int1", "XR3"), ("int1", "XRQ")],
                    "int2": [("int2", "XR2")]}
OUTPUT_BRANCHES = {"int1": [("int1", "XRQ"), ("int2", "XR2")], "int2": [("int1", "XR3")]}
OUTPUT_FARADS = {"int1": 150e-15, "int2": fixture.LOAD_FARADS + 50e-15}


def openloop_deck(corner, integrator):
    """One integrator's op-amp and CMFB, its capacitors from the outputs back
    to a quiet node at vcm, its branches into the summing nodes and the
    branches that its outputs drive, with the phases held on p2. The
    capacitors load the outputs as in the loop, but carry no signal from the
    summing nodes into them, so that the gain is the op-amp's own. Ammeters
    between the sources and the summing nodes read the rest of each
    summing node's admittance."""
    vdd = corner.vdd
    vcm = vdd / 2
    lines = [f"* saltune open-loop op-amp of {integrator}"]
    lines += corner.preamble()
    lines += fixture.supplies(vdd)
    lines += [
        "XB ibias vbn vdd 0 bias",
        "XV vcm vdd 0 vcm_ref",
        f"VFAR far 0 {vcm:g}",
        "* PHASES HELD ON P2",
        "VP1 p1 0 0",
        f"VP1B p1b 0 {vdd:g}",
        f"VP2 p2 0 {vdd:g}",
        "VP2B p2b 0 0",
        "* SUMMING NODES",
        f"VSP xsp 0 DC {vcm:g} AC 0.5",
        f"VSM xsm 0 DC {vcm:g} AC -0.5",
        "VAP xsp sp 0",
        "VAM xsm sm 0",
        "CWSP sp 0 30f",
        "CWSM sm 0 30f",
        "* AMPLIFIER",
        "XA sp sm outp outn cmc vbn vdd 0 stup ota",
        "XF outp outn vcm cmc vbn vdd 0 stup cmfb",
        "XCP far outp cint",
        "XCN far outn cint",
        f"CLP outp 0 {OUTPUT_FARADS[integrator]:g}",
        f"CLN outn 0 {OUTPUT_FARADS[integrator]:g}",
    ]
    for index, (level, instance) in enumerate(SUMMING_BRANCHES[integrator]):
        lines += _branch(level, instance, ("far", "far"), ("sm", "sp"), f"s{index}")
    for index, (level, instance) in enumerate(OUTPUT_BRANCHES[integrator]):
        lines += _branch(level, instance, ("outp", "outn"), ("far", "far"), f"o{index}")
    lines += [
        f".nodeset v(outp)={vcm:g} v(outn)={vcm:g}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "ac dec 20 10 3g",
        "let gain = (v(outp) - v(outn)) / (v(sp) - v(sm))",
        "let admittance = i(vap) / v(sp)",
        "wrdata openloop.txt gain admittance",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def fit_two_poles(frequency, gain):
    """DC gain, gain-bandwidth and second pole (rad/s) of A0 / ((1 + s/p1)
    (1 + s/p2)) that match the measured gain at the lowest frequency and in
    magnitude and phase at the unity-gain frequency."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != gain.shape or frequency.size < 3:
        raise ValueError("frequency and gain must be 1-D arrays of one length")
    if np.any(np.diff(frequency) <= 0):
        raise ValueError("frequencies must rise")
    magnitude = np.abs(gain)
    a0 = magnitude[0]
    if not a0 > 10:
        raise ValueError(f"DC gain of {a0:g} is too low for an op-amp")
    below = np.nonzero(magnitude < 1)[0]
    if below.size == 0 or below[0] == 0:
        raise ValueError("the gain does not cross unity inside the sweep")
    k = below[0]
    # unity crossing, interpolated in log frequency and log magnitude
    weight = math.log(magnitude[k - 1]) / (math.log(magnitude[k - 1]) - math.log(magnitude[k]))
    unity = math.exp(math.log(frequency[k - 1]) + weight * (math.log(frequency[k]) - math.log(frequency[k - 1])))
    phase = np.unwrap(np.angle(gain))
    if abs(phase[0]) > 0.1:
        raise ValueError(f"the gain's phase at {frequency[0]:g} Hz is {math.degrees(phase[0]):.1f} deg, "
                         f"so it is not a non-inverting DC gain")
    lag = -(phase[k - 1] + weight * (phase[k] - phase[k - 1]))
    if not math.pi / 2 < lag < math.pi:
        raise ValueError(f"phase lag of {math.degrees(lag):.1f} deg at unity does not fit two poles")

    omega = 2 * math.pi * unity
    pole1 = omega / a0
    for _ in range(50):
        pole2 = omega / math.tan(lag - math.atan(omega / pole1))
        pole1 = omega / math.sqrt((a0 / math.hypot(1, omega / pole2)) ** 2 - 1)
    return {"a0": float(a0), "gbw": float(a0 * pole1), "p2": float(pole2), "unity_hz": unity,
            "pm_deg": 180 - math.degrees(lag)}


def openloop(corner, integrator):
    workdir = corner.workdir / f"model_openloop_{integrator}"
    spice.run(openloop_deck(corner, integrator), workdir, "openloop")
    data = wrdata.read_wrdata(workdir / "openloop.txt")
    frequency = np.real(data["frequency"])
    found = fit_two_poles(frequency, data["gain"])
    # The input pair's Miller capacitance falls with frequency, so the
    # summing node's capacitance is read at the tone that the model runs.
    probe = TONE_HZ
    admittance = np.interp(probe, frequency, data["admittance"].real) \
        + 1j * np.interp(probe, frequency, data["admittance"].imag)
    found["cx"] = float(admittance.imag / (2 * math.pi * probe))
    return found


# MODEL RUNS

STEP_PS = 10
PARAMETER_ORDER = ["C1", "CX1", "C2", "CX2", "A0_1", "GBW_1", "P2_1", "A0_2", "GBW_2", "P2_2",
                   "GIN_R1", "GIN_R2", "G3_R1", "G3_R2", "GQ_R1", "GQ_R2", "G2_R1", "G2_R2",
                   "GAP1", "GAP2", "RS"]
# model parameter of each branch's conductance on R1 and on R2
CONDUCTANCE = {"rin": ("GIN_R1", "GIN_R2"), "r3": ("G3_R1", "G3_R2"), "rq": ("GQ_R1", "GQ_R2"),
               "r2": ("G2_R1", "G2_R2")}


def capacitance(params):
    """Integrating capacitance of the integrator that each branch feeds."""
    return {"rin": params["C1"], "r3": params["C1"], "rq": params["C1"], "r2": params["C2"]}


def params_header(params, corner_name, step_ps=STEP_PS):
    missing = [name for name in PARAMETER_ORDER if name not in params]
    if missing:
        raise ValueError(f"model parameters missing: {missing}")
    lines = [f"// saltune model parameters at {corner_name}, written by saltune.modelbench"]
    for name in PARAMETER_ORDER:
        value = float(params[name])
        if not math.isfinite(value) or value < 0:
            raise ValueError(f"model parameter {name} = {value!r} is not a finite, non-negative number")
        lines.append(f"localparam real {name} = {value:.9e};")
    lines.append(f"localparam int STEP_PS = {step_ps};")
    return "\n".join(lines) + "\n"


def _tool(name):
    path = shutil.which(name)
    if path is None:
        raise FileNotFoundError(f"{name} is not on PATH; the model runs in Icarus")
    return path


def run_model(workdir, testbench, params, corner_name, overrides=(), record="model.txt", step_ps=STEP_PS):
    """Compile the model with its parameter file in workdir and run one
    testbench; return the written record as a dict of arrays."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / "saltune_params.svh").write_text(params_header(params, corner_name, step_ps))
    image = workdir / f"{testbench}.vvp"
    sources = MODEL_SOURCES + [spice.ROOT / "model" / f"{testbench}.sv"]
    command = [_tool("iverilog"), "-g2012", "-I", str(workdir), "-s", testbench, "-o", str(image)]
    command += [f"-P{testbench}.{name}={value}" for name, value in overrides]
    compiled = subprocess.run(command + [str(path) for path in sources], capture_output=True, text=True)
    if compiled.returncode != 0:
        raise RuntimeError(f"iverilog failed on the model:\n{compiled.stderr[-2000:]}")
    result = subprocess.run([_tool("vvp"), "-n", str(image), f"+out={record}"], cwd=workdir,
                            capture_output=True, text=True)
    (workdir / f"{testbench}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "ERROR" in result.stdout:
        raise RuntimeError(f"the model run {testbench} failed; see {workdir / (testbench + '.log')}")
    return read_record(workdir / record)


def read_record(path):
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"the model wrote no record at {path}")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise ValueError(f"the model record {path} holds no samples")
    names = lines[0].split()
    values = np.loadtxt(lines[1:], ndmin=2)
    if values.shape[1] != len(names) or not np.all(np.isfinite(values)):
        raise ValueError(f"the model record {path} is garbled")
    return {name: values[:, index] for index, name in enumerate(names)}


def model_rates(workdir, params, corner_name, duty_high):
    """Ramp-slope rates of the model's integrators with the duty held."""
    data = run_model(workdir, "saltune_ramp_tb", params, corner_name, [("DUTY", int(duty_high))],
                     record="ramp.txt")
    return rampslope.rates(data, rampslope.INT1_WITH_RIN)


def calibrate(workdir, params, measured, corner_name, rounds=3):
    """Branch conductances whose model ramp slopes match the transistors'
    at levels 0 (R2 held) and 64 (R1 held). measured maps 0 and 64 to the
    transistors' rates. The model carries the op-amps' finite gain, the
    source resistance and the parked resistors, so the slopes are matched
    by iteration, starting from G = C x rate."""
    params = dict(params)
    farads = capacitance(params)
    for branch, (on_r1, on_r2) in CONDUCTANCE.items():
        params[on_r1] = measured[64][branch] * farads[branch]
        params[on_r2] = measured[0][branch] * farads[branch]
    worst = None
    for round_number in range(rounds):
        worst = 0.0
        for level, duty_high in ((0, False), (64, True)):
            found = model_rates(Path(workdir) / f"ramp_level{level}_round{round_number}", params,
                                corner_name, duty_high)
            for branch, names in CONDUCTANCE.items():
                ratio = measured[level][branch] / found[branch]
                params[names[0 if duty_high else 1]] *= ratio
                worst = max(worst, abs(ratio - 1))
    return params, worst


# WHOLE FILTER AS TRANSISTORS

TONE_AMPLITUDE = 0.05       # peak, differential
TONE_START = 3e-6           # settling before the window
TONE_PERIODS = 2            # periods of the tone in the window


def transistor_gain_db(corner, code):
    """Gain at the tone from the input pins to the outputs, with the tone
    from a source through 100 Ohm per side."""
    vcm = corner.vdd / 2
    half = TONE_AMPLITUDE / 2
    sources = [
        f"VSP inp_s 0 SIN({vcm:g} {half:g} {TONE_HZ:g})",
        f"VSN inn_s 0 SIN({vcm:g} {-half:g} {TONE_HZ:g})",
    ]
    stop = TONE_START + TONE_PERIODS / TONE_HZ
    data = filterdeck.run(corner, code, sources, stop, f"model_transistors_code{code}")
    return spectrum.tone_gain_db(data["time"], data["vin"], data["vout"], TONE_HZ, TONE_START, TONE_PERIODS)


def model_gain_db(workdir, params, corner_name, code, step_ps=STEP_PS, overrides=()):
    stop = TONE_START + TONE_PERIODS / TONE_HZ
    data = run_model(workdir, "saltune_model_tb", params, corner_name,
                     [("CODE", code), ("AMPLITUDE", TONE_AMPLITUDE), ("F1", TONE_HZ), ("STOP", stop),
                      *overrides], step_ps=step_ps)
    return spectrum.tone_gain_db(data["time"], data["vin"], data["vout"], TONE_HZ, TONE_START, TONE_PERIODS)


# AVERAGED CONDUCTANCES

def averaged_rates(params, level, losses):
    """G/C of each branch averaged over the period at a level, with the
    share that each phase loses to the dead time."""
    on_r1, on_r2, _ = noise.duty_weights(level, losses)
    farads = capacitance(params)
    return {branch: (on_r1 * params[names[0]] + on_r2 * params[names[1]]) / farads[branch]
            for branch, names in CONDUCTANCE.items()}


def biquad_gain_db(params, level, losses, frequency=TONE_HZ):
    """Gain of the continuous biquad of the averaged conductances, with ideal op-amps."""
    rates = averaged_rates(params, level, losses)
    return biquad.gain_db(frequency, rates["rin"], rates["r3"], rates["rq"], rates["r2"])


def cutoff_from_gain(params, level, losses, gain_db):
    """-3 dB frequency of the lowpass with the averaged conductances' DC gain
    and Q whose gain at the tone is gain_db: the cutoff that a gain measured
    at the tone stands for."""
    rates = averaged_rates(params, level, losses)
    f0, q = biquad.f0_q(rates["r3"], rates["rq"], rates["r2"])
    dc_db = 20 * math.log10(rates["rin"] / rates["r3"])
    target = 10 ** ((gain_db - dc_db) / 20)

    # |H/H0| = 1 / sqrt((1 - x)^2 + x / Q^2) with x = (f/f0)^2 falls past its peak
    def magnitude(x):
        return 1 / math.sqrt((1 - x) ** 2 + x / q ** 2)

    low, high = max(0.0, 1 - 1 / (2 * q * q)), 1e4
    if not magnitude(high) < target < magnitude(low):
        raise ValueError(f"a gain of {gain_db:.3f} dB at {TONE_HZ:g} Hz fits no lowpass of Q {q:.3f}")
    for _ in range(100):
        middle = (low + high) / 2
        if magnitude(middle) > target:
            low = middle
        else:
            high = middle
    scale = TONE_HZ / math.sqrt(low) / f0
    return biquad.f3db(rates["r3"] * scale, rates["rq"] * scale, rates["r2"] * scale)
