import math


def _positive(name, value):
    value = float(value)
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"{name} must be a positive finite number, got {value!r}")
    return value


def worst_slopes(m, C, R1, R2, T, k=1.0):
    """Worst output slopes of the switched-2R lossy integrator for a ramp input.

    Closed-form tracking response of "Slew-rate analysis of switched-resistor
    lossy OPAMP-RC integrators", Section II (switched-2R integrator and its
    effective resistance) and Section III.B (tracking response and worst
    slopes, equations 2 to 7), checked against its Table I.

    Normalisation, as re-derived here. The input is a ramp of slope k (V/s),
    standing in for a sine near its zero crossing, and the output is taken
    inverted so that it follows the input. R = 1 / (m/R1 + (1-m)/R2) is the
    equivalent resistor, and the continuous-R integrator with R follows the
    ramp with slope exactly k. During the R1 phase (length mT, starting at
    t = 0) and the R2 phase (length (1-m)T) the output deviation from the
    continuous-R response, e = v - k t, relaxes towards k C (R - Ri) with time
    constant Ri C. Periodic steady state gives the deviation -b at the start
    of the R1 phase and +c at its end:

        x1 = exp(-m T / (R1 C)),  x2 = exp(-(1-m) T / (R2 C))
        b = k C [(R2 - R)(1 - x2) - (R - R1)(1 - x1) x2] / (1 - x1 x2)
        c = k C (R - R1)(1 - x1) - b x1

    The output slope in phase i is (k R C - e) / (Ri C), which is monotonic
    within the phase. The low-R slope is largest at the start of the R1 phase,
    (k R C + b) / (R1 C), equation 6. The high-R slope rises through the R2
    phase from (k R C - c) / (R2 C) to (k R C + b) / (R2 C) at its end, which
    is equation 7 evaluated at t = (1-m)T. Both slopes are in V/s and scale
    with k, so k = 1 gives the ratio to the continuous-R slope.

    m is the share of the period on R1, with R1 < R2. Returns
    (low_R_slope, high_R_slope).
    """
    m = float(m)
    if not (math.isfinite(m) and 0.0 < m < 1.0):
        raise ValueError(f"duty m must lie strictly between 0 and 1, got {m!r} "
                         "(m = 0 or 1 is a plain resistor with slope k)")
    C = _positive("C", C)
    R1 = _positive("R1", R1)
    R2 = _positive("R2", R2)
    T = _positive("T", T)
    k = _positive("k", k)
    if not R1 < R2:
        raise ValueError(f"R1 must be the lower resistor (R1 = {R1:g}, R2 = {R2:g})")

    R = 1.0 / (m / R1 + (1.0 - m) / R2)
    tau1 = R1 * C
    tau2 = R2 * C
    x1 = math.exp(-m * T / tau1)
    x2 = math.exp(-(1.0 - m) * T / tau2)

    # PERIODIC STEADY STATE
    b = k * C * ((R2 - R) * (1.0 - x2) - (R - R1) * (1.0 - x1) * x2) / (1.0 - x1 * x2)
    c = k * C * (R - R1) * (1.0 - x1) - b * x1

    # SLOPES AT THE PHASE EDGES
    low_r = max(k * R * C + b, k * R * C - c) / tau1
    high_r = max(k * R * C - c, k * R * C + b) / tau2
    return low_r, high_r


def min_slew_v_per_us(amplitude, frequency, m, C, R1, R2, T, margin=3.0):
    """Op-amp slew rate (V/us) for a sine of the given peak amplitude per side.

    The continuous slope 2 pi f A is scaled by the worst-slope ratio of the
    switched-2R integrator (low-R worst slope over the continuous-R slope at
    the same m, from worst_slopes) and by a margin factor, 3 by default for
    out-of-band signals. The ratio uses the ramp approximation, so the sine
    period must be long against the switching period T.
    """
    amplitude = _positive("amplitude", amplitude)
    frequency = _positive("frequency", frequency)
    margin = _positive("margin", margin)
    T = _positive("T", T)
    if frequency * T > 0.1:
        raise ValueError(f"sine at {frequency:g} Hz is too fast for the ramp approximation "
                         f"with a {T:g} s switching period")

    ratio = worst_slopes(m, C, R1, R2, T, k=1.0)[0]
    return 2.0 * math.pi * frequency * amplitude * ratio * margin / 1e6
