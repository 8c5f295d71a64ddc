"""The benches that write their own decks, one function a bench, each
printing its figures as name = value for signoff."""

import argparse
import resource
import sys
import time

import numpy as np

from . import alias, biquad, edges, filterdeck, fixture, levels, loopbench, modelbench, rampslope, spectrum, spice, trim
from . import noise as noise_sum
from .post import NORMAL_FROM, say

TARGET = 500e3
TRIM_TEMP = 27
TRIM_VDD = 1.8
CODES = 16


def trimmed(corner):
    """Production trim at 27 C and 1.8 V: the code and its ramp-slope rates."""
    found = {}

    def measure(code):
        found[code] = rampslope.evaluate(corner, code, TRIM_TEMP, TRIM_VDD, tag=f"trim_code{code}",
                                         schedule=rampslope.CUTOFF_SCHEDULE)
        return found[code]["f3db"]

    code, f_code, _ = trim.binary_search_code(measure, TARGET, bits=4)
    return code, found[code]


def code_range(corner):
    cutoffs = []
    for code in range(CODES):
        result = rampslope.evaluate(corner, code, tag=f"code{code}", schedule=rampslope.CUTOFF_SCHEDULE)
        cutoffs.append(result["f3db"])
        say(f"f_code{code}_khz", result["f3db"] / 1e3)
    largest, smallest = levels.code_steps_pct(cutoffs)
    say("max_step_pct", largest)
    say("min_step_pct", smallest)


def cutoff(corner):
    code, rates = trimmed(corner)
    now = rampslope.evaluate(corner, code, tag="measure", schedule=rampslope.CUTOFF_SCHEDULE)
    report = trim.trim_report(code, rates["f3db"], now["f3db"], TARGET)
    say("f_khz", now["f3db"] / 1e3)
    say("code", code)
    say("residue_pct", report["residue_pct"])
    say("drift_pct", report["drift_pct"])


def filter_sine(corner, code=None):
    """Gains at 100 kHz and 500 kHz at the trimmed code, or at a given code
    with the ramp slopes taken at that code."""
    if code is None:
        code, rates = trimmed(corner)
    else:
        rates = rampslope.evaluate(corner, code, tag=f"code{code}")
    gains = filterdeck.sine_gains(corner, code)
    # Rin's rate only scales both gains, so R3's stands in for it
    model = (biquad.gain_db(500e3, rates["r3"], rates["r3"], rates["rq"], rates["r2"])
             - biquad.gain_db(100e3, rates["r3"], rates["r3"], rates["rq"], rates["r2"]))
    say("code", code)
    say("biquad_f_khz", rates["f3db"] / 1e3)
    say("biquad_q", biquad.f0_q(rates["r3"], rates["rq"], rates["r2"])[1])
    say("gain_100k_db", gains[100e3])
    say("gain_500k_db", gains[500e3])
    say("rel_gain_500k_db", gains[500e3] - gains[100e3])
    say("biquad_rel_gain_500k_db", float(model))
    say("biquad_error_db", gains[500e3] - gains[100e3] - float(model))


def loop(corner):
    found, operating = loopbench.run(corner)
    for name, value in sorted(operating.items()):
        say(name, value * 1e6 if "_ua_" in name else value)
    for (name, mode, phase), (unity, margin) in sorted(found.items()):
        say(f"{name}_{mode}_{phase}_pm_deg", margin)
        say(f"{name}_{mode}_{phase}_ugf_mhz", unity / 1e6)
    say("pm_opamp_deg", loopbench.worst_margin(found, ["dm"]))
    say("pm_cmfb_deg", loopbench.worst_margin(found, ["cm"]))


def int2_loop(corner):
    """int2's loops alone, drawn and extracted, loaded by int1 as schematic."""
    found, operating = loopbench.run(corner, amplifiers=("int2",))
    for name, value in sorted(operating.items()):
        if name.startswith("int2"):
            say(name, value)
    for (name, mode, phase), (unity, margin) in sorted(found.items()):
        say(f"{mode}_{phase}_pm_deg", margin)
        say(f"{mode}_{phase}_ugf_mhz", unity / 1e6)
    say("pm_deg", loopbench.worst_margin(found, ["dm", "cm"], amplifiers=("int2",)))


SW2R_HALF_SLOTS = (0, 1, 2, 31, 32)
RATIO = 9 / 4


def sw2r_ratio(corner):
    """G(n)/G(0) of each branch against the ideal 1 + n/32 (R2/R1 - 1); the
    gate Ron is benches/sw2r.sp's."""
    rates = {n: rampslope.evaluate(corner, 8, tag=f"slots{n}", half_slots=n) for n in SW2R_HALF_SLOTS}
    error = 0.0
    for branch in ("r2", "r3", "rq"):
        for n in SW2R_HALF_SLOTS[1:]:
            ratio = rates[n][branch] / rates[0][branch]
            ideal = 1 + n / 32 * (RATIO - 1)
            say(f"g{n}_{branch}_ratio", ratio)
            say(f"g{n}_{branch}_error_pct", 100 * (ratio / ideal - 1))
            error = max(error, abs(100 * (ratio / ideal - 1)))
    say("ratio_error_pct", error)


NOISE_DECK = spice.ROOT / "benches/noise.sp"
DUTY_RTL = spice.ROOT / "rtl/duty_gen.sv"


def code_table():
    """The generator's level of each code, as its RTL holds it."""
    return levels.read_sv_table(DUTY_RTL.read_text())


WIDTH_HALF_SLOTS = 16


def _noise_deck(corner):
    """benches/noise.sp under the corner's models and cells, which take the
    place of its own includes."""
    lines = NOISE_DECK.read_text().splitlines()
    body = [line for line in lines[1:] if not line.lower().startswith(".include")]
    return "\n".join([f"* {lines[0]}"] + corner.preamble() + body) + "\n"


def _phase_width_deck(corner):
    vdd = corner.vdd
    vcm = vdd / 2
    period = fixture.PERIOD
    lines = ["* saltune phase widths at a pulse duty"]
    lines += corner.preamble()
    lines += fixture.supplies(vdd)
    lines += fixture.pulse_duty(WIDTH_HALF_SLOTS, vdd)
    lines.append("XDUT inp inn outp outn vcm duty ibias vdd 0 saltune_core")
    lines += fixture.filter_io(vcm)
    lines += fixture.core_nodesets(vdd)
    lines += [".control", "save v(xdut.p1) v(xdut.p2)", f"tran 20p {4.5 * period:g}"]
    # p2 is high from the start, so its third rise opens the third period's p2 pulse
    for phase in ("p1", "p2"):
        lines.append(f"meas tran {phase}_rise when v(xdut.{phase})={vdd / 2:g} rise=3")
    lines.append(f"meas tran p1_fall when v(xdut.p1)={vdd / 2:g} fall=3")
    lines.append(f"meas tran p2_fall when v(xdut.p2)={vdd / 2:g} fall=4")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def phase_losses(corner):
    """Share of the period that p1 and p2 each lose to the dead time, from the
    core's own phase path and gate loads."""
    log = spice.run(_phase_width_deck(corner), corner.workdir / "phase_width", "phase_width")
    times = spice.measures(log)
    order = [times["p1_rise"], times["p1_fall"], times["p2_rise"], times["p2_fall"]]
    if order != sorted(order):
        raise ValueError(f"phase edges out of order: p1 {order[0]:g} to {order[1]:g} s, "
                         f"p2 {order[2]:g} to {order[3]:g} s")
    return noise_sum.phase_losses(WIDTH_HALF_SLOTS, order[1] - order[0], order[3] - order[2], fixture.PERIOD)


def noise(corner):
    """Input-referred noise at 100 kHz at mid code and at the trimmed code,
    estimated from .noise with the phases held static; the worse is the row's."""
    table = code_table()
    code, _ = trimmed(corner)
    losses = phase_losses(corner)
    values = spice.measures(spice.run(_noise_deck(corner), corner.workdir / "noise", "noise"))
    for name in ("vn_p1", "vn_p0", "rin_p1", "rin_p0"):
        if name not in values:
            raise ValueError(f"the noise deck printed no {name}")
    say("vn_p1_nv_rthz", values["vn_p1"] * 1e9)
    say("vn_p2_nv_rthz", values["vn_p0"] * 1e9)
    say("rin_p1_kohm", values["rin_p1"] / 1e3)
    say("rin_p2_kohm", values["rin_p0"] / 1e3)
    say("p1_loss_pct", 100 * losses[0])
    say("p2_loss_pct", 100 * losses[1])
    worst = 0.0
    for label, which in (("mid", filterdeck.MID_CODE), ("trim", code)):
        density = noise_sum.filter_noise(values, table[which], losses)
        say(f"{label}_code", which)
        say(f"{label}_level", table[which])
        say(f"vn_{label}_nv_rthz", density)
        worst = max(worst, density)
    say("vn_nv_rthz", worst)


LEVEL_HALF_SLOTS = tuple(range(0, 33, 4))
GENERATOR_CODES = (1, 8, 15)


def level_cutoffs(corner):
    """Ramp-slope cutoff against the level at 27 C and 1.8 V, from a pulse duty
    at even levels and from the generator at a few codes of its table."""
    for n in LEVEL_HALF_SLOTS:
        result = rampslope.evaluate(corner, None, TRIM_TEMP, TRIM_VDD, tag=f"level{2 * n}", half_slots=n)
        say(f"f_level{2 * n}_khz", result["f3db"] / 1e3)
        for branch in ("r3", "rq", "r2"):
            say(f"{branch}_level{2 * n}_per_us", result[branch] / 1e6)
    table = code_table()
    for code in GENERATOR_CODES:
        result = rampslope.evaluate(corner, code, TRIM_TEMP, TRIM_VDD, tag=f"gen_code{code}")
        say(f"gen_code{code}_level", table[code])
        say(f"gen_code{code}_khz", result["f3db"] / 1e3)


def int1_edges(corner):
    """int1's output common mode around the phase edges in filter_step's
    step, on a 0.1 ns grid, and the headroom of int1's op-amp devices."""
    vcm = corner.vdd / 2
    step, at, stop = 0.2, 0.6e-6, 2.0e-6
    sources = [
        f"VSP inp_s 0 PWL(0 {vcm:g} {at:g} {vcm:g} {at + 1e-9:g} {vcm + step / 2:g})",
        f"VSN inn_s 0 PWL(0 {vcm:g} {at:g} {vcm:g} {at + 1e-9:g} {vcm - step / 2:g})",
    ]
    data = filterdeck.run(corner, filterdeck.MID_CODE, sources, stop, "edges", step="0.1n",
                          probes=edges.probes(), saves=edges.saves())
    t = data["time"]
    window = (NORMAL_FROM, stop - fixture.PERIOD)
    inside = (t >= window[0]) & (t <= window[1])

    high, low = edges.spikes(t, data["cmbp"], *window)
    say("cm_spike_high_mv", high * 1e3)
    say("cm_spike_low_mv", low * 1e3)
    half = np.abs(data["dbp"][inside]) / 2
    say("cm_min_v", data["cm1"][inside].min())
    say("cm_max_v", data["cm1"][inside].max())
    say("output_min_v", (data["cm1"][inside] - half).min())
    say("output_max_v", (data["cm1"][inside] + half).max())

    least, cost = np.inf, 0.0
    for device in edges.DEVICES:
        instant, average = edges.headroom(t, data[f"hr_{device}"], *window)
        say(f"{device}_headroom_v", instant)
        say(f"{device}_average_headroom_v", average)
        least = min(least, instant)
        cost = max(cost, average - instant)
    say("min_headroom_v", least)
    say("headroom_cost_mv", cost * 1e3)


MODEL_SWEEP_STEP_PS = 25   # the code sweep only orders the codes


def model_parameters(corner, workdir):
    """The model's parameters from this corner's block benches: cint, each
    op-amp open loop, the phase path's dead time and the ramp slopes at
    levels 0 and 64, matched by the model's own ramps."""
    params = {"RS": fixture.SOURCE_OHMS}
    params["C1"] = params["C2"] = modelbench.cint_farads(corner)
    for number, integrator in ((1, "int1"), (2, "int2")):
        found = modelbench.openloop(corner, integrator)
        params[f"A0_{number}"] = found["a0"]
        params[f"GBW_{number}"] = found["gbw"]
        params[f"P2_{number}"] = found["p2"]
        params[f"CX{number}"] = found["cx"]
        say(f"{integrator}_a0", found["a0"])
        say(f"{integrator}_unity_mhz", found["unity_hz"] / 1e6)
        say(f"{integrator}_p2_mhz", found["p2"] / (2e6 * np.pi))
        say(f"{integrator}_cx_pf", found["cx"] * 1e12)
    losses = phase_losses(corner)
    params["GAP1"], params["GAP2"] = (loss * fixture.PERIOD for loss in losses)
    say("gap1_ns", params["GAP1"] * 1e9)
    say("gap2_ns", params["GAP2"] * 1e9)
    measured = {level: rampslope.evaluate(corner, None, tag=f"model_level{level}", half_slots=level // 2,
                                          int1=rampslope.INT1_WITH_RIN)
                for level in (0, 64)}
    params, residue = modelbench.calibrate(workdir, params, measured, corner.name)
    say("c_pf", params["C1"] * 1e12)
    for branch, names in modelbench.CONDUCTANCE.items():
        say(f"{branch}_r1_kohm", 1e-3 / params[names[0]])
        say(f"{branch}_r2_kohm", 1e-3 / params[names[1]])
    say("calibration_residue_pct", 100 * residue)
    return params, losses


def model(corner):
    """The real-number model with its parameters from this corner's block
    benches, against the whole filter as transistors at mid code."""
    workdir = corner.workdir / "model"
    params, losses = model_parameters(corner, workdir)

    # MODEL AND TRANSISTORS AT MID CODE
    table = code_table()
    level = table[filterdeck.MID_CODE]
    model_db = modelbench.model_gain_db(workdir / "tone", params, corner.name, filterdeck.MID_CODE)
    transistors_db = modelbench.transistor_gain_db(corner, filterdeck.MID_CODE)
    biquad_db = float(modelbench.biquad_gain_db(params, level, losses))
    say("model_gain_500k_db", model_db)
    say("transistor_gain_500k_db", transistors_db)
    say("biquad_gain_500k_db", biquad_db)
    say("model_minus_biquad_db", model_db - biquad_db)
    say("transistor_minus_biquad_db", transistors_db - biquad_db)
    say("gain_error_db", model_db - transistors_db)

    # CUTOFF AGAINST THE CODE
    previous, disorder = None, 0
    for code in range(CODES):
        gain = modelbench.model_gain_db(workdir / f"sweep_code{code}", params, corner.name, code,
                                        step_ps=MODEL_SWEEP_STEP_PS)
        cutoff = modelbench.cutoff_from_gain(params, table[code], losses, gain)
        say(f"f_code{code}_khz", cutoff / 1e3)
        if previous is not None and cutoff <= previous:
            disorder += 1
            print(f"model cutoff at code {code} does not rise: {cutoff / 1e3:.2f} kHz after "
                  f"{previous / 1e3:.2f} kHz", file=sys.stderr)
        previous = cutoff
    say("cutoff_order_errors", disorder)


RESPONSE_CODES = (0, 8, 15)
COMB_STEP_HZ = 50e3
COMB_TONES = 40             # 50 kHz to 2 MHz; no sum or difference of two reaches 5 MHz
COMB_START, COMB_WINDOW = 5e-6, 20e-6
SIDEBAND_HZ = 125e3


def model_records(corner):
    """Records through the model at this corner's parameters, outside CI:
    the frequency response at codes 0, 8 and 15 from a comb of tones, and
    at tt the clock sidebands of the HD3 tone, the output during a code
    change and the cutoff against the clock's duty cycle."""
    workdir = corner.workdir / "model"
    params, losses = model_parameters(corner, workdir)
    (corner.workdir / f"saltune_params_{corner.name}.svh").write_text(modelbench.params_header(params, corner.name))
    table = code_table()

    # FREQUENCY RESPONSE
    rows = ["corner,code,frequency_hz,gain_db"]
    for code in RESPONSE_CODES:
        data = modelbench.run_model(workdir / f"comb_code{code}", "saltune_model_tb", params, corner.name,
                                    [("CODE", code), ("TONES", COMB_TONES), ("F1", COMB_STEP_HZ),
                                     ("AMPLITUDE", 0.005), ("STOP", COMB_START + COMB_WINDOW)])
        gains = []
        for k in range(1, COMB_TONES + 1):
            frequency = k * COMB_STEP_HZ
            gain = spectrum.tone_gain_db(data["time"], data["vin"], data["vout"], frequency, COMB_START,
                                         round(COMB_WINDOW * frequency))
            gains.append(gain)
            rows.append(f"{corner.name},{code},{frequency:.0f},{gain:.5f}")
        frequencies = COMB_STEP_HZ * np.arange(1, COMB_TONES + 1)
        drop = gains[0] - np.asarray(gains)
        past = int(np.nonzero(drop > 3)[0][0])
        f3db = np.exp(np.interp(3, drop[past - 1:past + 1], np.log(frequencies[past - 1:past + 1])))
        say(f"code{code}_gain_100k_db", gains[1])
        say(f"code{code}_gain_500k_db", gains[9])
        say(f"code{code}_f3db_khz", f3db / 1e3)
        rates = modelbench.averaged_rates(params, table[code], losses)
        say(f"code{code}_biquad_f3db_khz", biquad.f3db(rates["r3"], rates["rq"], rates["r2"]) / 1e3)
    (corner.workdir / "response.csv").write_text("\n".join(rows) + "\n")
    if corner.name != "tt":
        return

    # CLOCK SIDEBANDS OF THE HD3 TONE
    stop = 5e-6 + 8e-6
    data = modelbench.run_model(workdir / "sidebands", "saltune_model_tb", params, corner.name,
                                [("CODE", filterdeck.MID_CODE), ("F1", SIDEBAND_HZ), ("AMPLITUDE", 0.2),
                                 ("STOP", stop)])
    for label, centre in (("alternation", 5e6), ("clock", 10e6)):
        low, high = spectrum.sidebands_dbc(data["time"], data["vout"], SIDEBAND_HZ, 5e-6, centre,
                                           n_periods=round(8e-6 * SIDEBAND_HZ))
        say(f"{label}_low_dbc", low)
        say(f"{label}_high_dbc", high)

    # CODE CHANGE WHILE RUNNING
    # A DC input, so the output should hold its level: the passband gain
    # does not move with the code.
    for first, second in ((0, 15), (15, 0)):
        change, stop = 4e-6, 8e-6
        data = modelbench.run_model(workdir / f"change_{first}_{second}", "saltune_model_tb", params,
                                    corner.name, [("CODE", first), ("CODE2", second), ("CODE_TIME", change),
                                                  ("AMPLITUDE", 0.0), ("OFFSET", 0.1), ("STOP", stop)])
        t, v = data["time"], data["vout"]
        average = np.convolve(v, np.ones(200) / 200, mode="same")     # two switching periods
        final = average[(t > stop - 1e-6) & (t < stop - 0.2e-6)].mean()
        after = (t > change) & (t < stop - 0.2e-6)
        moved = np.abs(average - final) > 1e-3
        settled = t[after][~moved[after]]
        late = t[after][moved[after]]
        say(f"change_{first}_{second}_peak_mv", 1e3 * np.abs(v[after] - final).max())
        say(f"change_{first}_{second}_settle_us", 1e6 * ((late.max() if late.size else change) - change))
        if settled.size == 0:
            raise ValueError(f"the output never settles after the code change {first} to {second}")

    # CUTOFF AGAINST THE CLOCK'S DUTY CYCLE
    for code in (1, filterdeck.MID_CODE):
        for duty in (0.45, 0.5, 0.55):
            gain = modelbench.model_gain_db(workdir / f"clock_duty{round(100 * duty)}_code{code}", params,
                                            corner.name, code, overrides=[("CLOCK_DUTY", duty)])
            cutoff = modelbench.cutoff_from_gain(params, table[code], losses, gain)
            say(f"code{code}_clock{round(100 * duty)}_f3db_khz", cutoff / 1e3)


WINDOW_POINTS = (("code8", 8, None), ("code10", 10, None), ("level0", None, 0), ("level64", None, 32))


def ramp_windows(corner):
    """Rates and cutoff under the short schedule of the cutoff benches against
    the full one, at an odd and an even level of the generator and at both
    ends of the duty."""
    worst = 0.0
    for label, code, half_slots in WINDOW_POINTS:
        full = rampslope.evaluate(corner, code, tag=f"full_{label}", half_slots=half_slots)
        short = rampslope.evaluate(corner, code, tag=f"short_{label}", half_slots=half_slots,
                                   schedule=rampslope.CUTOFF_SCHEDULE)
        say(f"full_{label}_khz", full["f3db"] / 1e3)
        say(f"short_{label}_khz", short["f3db"] / 1e3)
        for branch in ("r3", "rq", "r2", "f3db"):
            say(f"{label}_{branch}_change_pct", 100 * (short[branch] / full[branch] - 1))
        worst = max(worst, abs(100 * (short["f3db"] / full["f3db"] - 1)))
    for name, schedule in (("full", rampslope.SCHEDULE), ("short", rampslope.CUTOFF_SCHEDULE)):
        say(f"{name}_periods", schedule.bounds(len(rampslope.INT1))[0] / fixture.PERIOD)
    say("max_f3db_change_pct", worst)


LOAD_POINTS = (("level0", None, 0), ("code8", 8, None), ("level64", None, 32))


def ramp_load(corner):
    """Ramp-slope rates with int1's outputs bare and loaded by their next
    stage, at both ends of the duty and at mid code."""
    worst = 0.0
    for label, code, half_slots in LOAD_POINTS:
        bare = rampslope.evaluate(corner, code, tag=f"bare_{label}", half_slots=half_slots, loaded=False)
        loaded = rampslope.evaluate(corner, code, tag=f"loaded_{label}", half_slots=half_slots)
        for branch in ("r3", "rq", "r2", "f3db"):
            change = 100 * (loaded[branch] / bare[branch] - 1)
            scale = 1e3 if branch == "f3db" else 1e6
            unit = "khz" if branch == "f3db" else "per_us"
            say(f"{branch}_{label}_bare_{unit}", bare[branch] / scale)
            say(f"{branch}_{label}_loaded_{unit}", loaded[branch] / scale)
            say(f"{branch}_{label}_change_pct", change)
            if branch != "f3db":
                worst = max(worst, abs(change))
    say("max_change_pct", worst)


# ALIAS
# One blocker near each line of the input branch's conductance, each folding
# onto an odd multiple of 50 kHz in a 20 us window. A sum or difference of
# two tones of a run is then an even multiple, and so is any fold of it by
# 5 MHz, so no second-order product meets a fold bin (check_plan refuses a
# list that breaks this). Third-order products of the 50 mV tones can land
# there, and hd3 already reads below -100 dBc for one tone of 0.2 V.
ALIAS_BLOCKERS = (
    alias.Blocker("fclk", 10e6, -50e3),
    alias.Blocker("2fclk", 20e6, 150e3),
    alias.Blocker("3fclk", 30e6, -250e3),
    alias.Blocker("4fclk", 40e6, 350e3),
    alias.Blocker("5mhz", 5e6, 450e3),
)
ALIAS_WORST_OF = ("fclk", "2fclk", "3fclk", "5mhz")
ALIAS_LINES_HZ = 5e6        # odd levels repeat every two periods
ALIAS_AMPLITUDE = 0.05      # peak, differential, each tone
ALIAS_START, ALIAS_WINDOW = 3e-6, 20e-6


def _switching_periods(data, vdd, start, stop):
    """Rising edges of the duty line in [start, stop)."""
    high = data["duty_line"] > vdd / 2
    rises = data["time"][1:][~high[:-1] & high[1:]]
    return int(np.count_nonzero((rises >= start) & (rises < stop)))


def alias_folds(corner):
    """Input blockers folded into the band by the switched branches, against
    the in-band response at each fold frequency, at the trimmed code."""
    alias.check_plan(ALIAS_BLOCKERS, ALIAS_LINES_HZ, ALIAS_WINDOW)
    code, _ = trimmed(corner)
    level = code_table()[code]
    start, stop = ALIAS_START, ALIAS_START + ALIAS_WINDOW
    vcm = corner.vdd / 2
    blocked_tones = [blocker.frequency for blocker in ALIAS_BLOCKERS]
    reference_tones = [blocker.fold_hz for blocker in ALIAS_BLOCKERS]
    runs = {}
    for name, tones in (("blockers", blocked_tones), ("reference", reference_tones)):
        sources = filterdeck.sine_sources(vcm, tones, ALIAS_AMPLITUDE)
        runs[name] = filterdeck.run(corner, code, sources, stop, f"alias_{name}",
                                    probes=[("duty_line", "v(duty)")], saves=["v(duty)"])

        # A generator that never started leaves the branches unswitched and
        # the folds at the numerical floor, which would read as a pass.
        periods = _switching_periods(runs[name], corner.vdd, start, stop)
        expected = 0 if level in (0, 64) else round(ALIAS_WINDOW / fixture.PERIOD)
        if abs(periods - expected) > 1:
            raise RuntimeError(f"the duty line rose {periods} times in the {name} run's window at "
                               f"level {level}, not {expected}")

    blocked, reference = runs["blockers"], runs["reference"]
    say("code", code)
    worst = np.inf
    inputs, gains = [], []
    for blocker in ALIAS_BLOCKERS:
        fold = blocker.fold_hz
        blocker_in = alias.peak(blocked["time"], blocked["vin"], blocker.frequency, start, stop, blocked_tones)
        fold_out = alias.peak(blocked["time"], blocked["vout"], fold, start, stop, blocked_tones)
        reference_in = alias.peak(reference["time"], reference["vin"], fold, start, stop, reference_tones)
        reference_out = alias.peak(reference["time"], reference["vout"], fold, start, stop, reference_tones)
        figure = alias.fold_db(blocker_in, fold_out, reference_in, reference_out)
        inputs.append(blocker_in)
        gains.append(reference_out / reference_in)
        say(f"fold_{blocker.label}_khz", fold / 1e3)
        say(f"gain_{blocker.label}_db", 20 * np.log10(reference_out / reference_in))
        say(f"fold_{blocker.label}_db", figure)
        if blocker.label in ALIAS_WORST_OF:
            worst = min(worst, figure)

    # Largest second-order product, against the in-band response at the
    # lowest fold, to show that the odd fold bins need no correction.
    product = max(alias.peak(blocked["time"], blocked["vout"], frequency, start, stop, blocked_tones)
                  for frequency in alias.product_bins(ALIAS_BLOCKERS, ALIAS_WINDOW))
    lowest = int(np.argmin(reference_tones))
    say("products_db", -20 * np.log10(product / max(inputs) / gains[lowest]))
    say("worst_db", worst)


BENCHES = {"alias": alias_folds, "code_range": code_range, "cutoff": cutoff, "filter_sine": filter_sine,
           "loop": loop, "int2_loop": int2_loop, "sw2r_ratio": sw2r_ratio,
           "noise": noise, "level_cutoffs": level_cutoffs, "ramp_load": ramp_load, "ramp_windows": ramp_windows,
           "int1_edges": int1_edges,
           "model": model, "model_records": model_records}
FIXED_CODE = {"filter_sine"}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--code", type=int, choices=range(CODES), metavar="0..15",
                        help="a fixed trim code in place of the trim (filter_sine)")
    args = parser.parse_args(argv)
    options = {}
    if args.code is not None:
        if args.bench not in FIXED_CODE:
            parser.error(f"{args.bench} takes no fixed code")
        options["code"] = args.code
    corner = spice.Corner()
    start = time.process_time()
    try:
        BENCHES[args.bench](corner, **options)
    except (spice.SimulationError, ValueError, RuntimeError, FileNotFoundError) as error:
        print(f"{args.bench} failed: {error}", file=sys.stderr)
        return 1
    say("cpu_s", time.process_time() + _children_cpu() - start)
    return 0


def _children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


if __name__ == "__main__":
    sys.exit(main())
