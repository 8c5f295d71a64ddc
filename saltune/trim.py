import math


def _frequency(name, value):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"{name} must be a positive frequency, got {value!r} Hz")
    return value


def binary_search_code(measure, target_hz=500e3, bits=4):
    """Trim code whose cutoff is nearest the target, by successive approximation.

    measure(code) returns the cutoff (Hz) and must rise with the code. The
    search takes one measurement per bit and finds the highest code at or
    below the target, then measures the code above it if that was not
    measured, and keeps the nearer of the two (the upper one on an exact
    tie). A target outside the range gives the end code. Returns (code, f_code, measurements), where
    measurements maps every measured code to its cutoff.
    """
    target_hz = _frequency("target", target_hz)
    if int(bits) != bits or bits < 1:
        raise ValueError(f"bits must be a positive whole number, got {bits!r}")
    top = (1 << int(bits)) - 1
    measurements = {}

    def take(code):
        try:
            value = measure(code)
        except Exception as error:
            raise RuntimeError(f"cutoff measurement at code {code} failed: {error}") from error
        measurements[code] = _frequency(f"cutoff at code {code}", value)
        return measurements[code]

    # SUCCESSIVE APPROXIMATION
    lower = 0
    for bit in reversed(range(int(bits))):
        trial = lower | (1 << bit)
        if take(trial) <= target_hz:
            lower = trial
    if lower not in measurements:
        take(lower)

    # BRACKETING CODE
    upper = lower + 1
    if measurements[lower] <= target_hz and upper <= top and upper not in measurements:
        take(upper)

    # MONOTONIC CHECK
    codes = sorted(measurements)
    for below, above in zip(codes, codes[1:]):
        if not measurements[above] > measurements[below]:
            raise ValueError(f"cutoff does not rise with the code: {measurements[below]:.6g} Hz at code "
                             f"{below}, {measurements[above]:.6g} Hz at code {above}")

    # NEARER CODE
    # An exact tie keeps the upper code, because the resistor drift at 85 C
    # (down) is larger than at -40 C (up).
    if measurements[lower] > target_hz or upper > top:
        code = lower
    elif target_hz - measurements[lower] < measurements[upper] - target_hz:
        code = lower
    else:
        code = upper
    return code, measurements[code], measurements


def trim_report(code, f_trim_hz, f_now_hz, target):
    """27 C trim residue and the drift since trim, in %, kept apart."""
    f_trim_hz = _frequency("trimmed cutoff", f_trim_hz)
    f_now_hz = _frequency("present cutoff", f_now_hz)
    target = _frequency("target", target)
    return {
        "code": int(code),
        "residue_pct": (f_trim_hz / target - 1) * 100,
        "drift_pct": (f_now_hz / f_trim_hz - 1) * 100,
        "error_pct": (f_now_hz / target - 1) * 100,
    }
