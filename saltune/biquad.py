import math

import numpy as np


def _rates(**rates):
    values = []
    for name, value in rates.items():
        value = float(value)
        if not math.isfinite(value) or value <= 0:
            raise ValueError(f"rate {name} must be positive and finite, got {value!r} 1/s")
        values.append(value)
    return values


def f0_q(a3, aq, a2):
    """Natural frequency (Hz) and Q of the Tow-Thomas loop."""
    a3, aq, a2 = _rates(a3=a3, aq=aq, a2=a2)
    w0 = math.sqrt(a2 * a3)
    return w0 / (2 * math.pi), w0 / aq


def f3db(a3, aq, a2):
    """-3 dB frequency (Hz) of the lowpass, relative to its DC gain."""
    f0, q = f0_q(a3, aq, a2)

    # |H/H0|^2 = 1/2 with x = (f/f0)^2 gives x^2 - (2 - 1/Q^2) x - 1 = 0
    p = 2 - 1 / q**2
    x = (p + math.sqrt(p * p + 4)) / 2
    return f0 * math.sqrt(x)


def gain_db(f, a_in, a3, aq, a2):
    """Lowpass gain (dB) at f (Hz), where H(s) = a_in a2 / (s^2 + s aq + a2 a3)."""
    a_in, a3, aq, a2 = _rates(a_in=a_in, a3=a3, aq=aq, a2=a2)
    f = np.asarray(f, dtype=float)
    if not np.all(np.isfinite(f)) or np.any(f < 0):
        raise ValueError("frequency must be finite and not negative")

    s = 2j * math.pi * f
    h = a_in * a2 / (s * s + s * aq + a2 * a3)
    gain = 20 * np.log10(np.abs(h))
    return float(gain) if gain.ndim == 0 else gain
