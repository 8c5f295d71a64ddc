"""Loop gain by double injection at one break point (Middlebrook, as Tian
applies it): one run with a series voltage and one with a shunt current."""

import math

import numpy as np


def middlebrook(t_v, t_i):
    """T = (Tv Ti - 1) / (Tv + Ti + 2).

    Tv is -v(x)/v(y) for a series voltage from the driver side x to the load
    side y. Ti is i_d/i_l for a current injected at the break, where i_d
    flows into the driver's output and i_l into the load.
    """
    t_v = np.asarray(t_v, dtype=complex)
    t_i = np.asarray(t_i, dtype=complex)
    if t_v.shape != t_i.shape:
        raise ValueError(f"voltage and current runs differ in length: {t_v.shape} and {t_i.shape}")
    return (t_v * t_i - 1) / (t_v + t_i + 2)


def margins(frequency, loop):
    """Unity-gain frequency (Hz) and phase margin (deg) at the first
    downward crossing of |T| = 1. A loop that is positive feedback at low
    frequency gives a negative margin."""
    frequency = np.asarray(frequency, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != loop.shape or frequency.size < 2:
        raise ValueError("frequency and loop gain must be 1-D arrays of one length")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(loop))):
        raise ValueError("loop gain holds a NaN or infinite value")
    if np.any(np.diff(frequency) <= 0):
        raise ValueError("frequency points must rise")
    magnitude = np.abs(loop)
    if magnitude[0] <= 1:
        raise ValueError(f"loop gain is {magnitude[0]:.3g} at {frequency[0]:.3g} Hz, not above 1")
    below = np.nonzero(magnitude <= 1)[0]
    if below.size == 0:
        raise ValueError(f"loop gain stays above 1 up to {frequency[-1]:.3g} Hz")
    k = below[0]
    # A loop of two integrators starts near -180 deg, so the unwrapped phase
    # is referred to (-270, 90] at the lowest frequency.
    phase = np.degrees(np.unwrap(np.angle(loop)))
    if phase[0] > 90:
        phase -= 360

    # Log-linear interpolation between the two points around the crossing
    x0, x1 = math.log10(frequency[k - 1]), math.log10(frequency[k])
    y0, y1 = math.log10(magnitude[k - 1]), math.log10(magnitude[k])
    share = (0 - y0) / (y1 - y0)
    unity = 10 ** (x0 + share * (x1 - x0))
    margin = 180 + phase[k - 1] + share * (phase[k] - phase[k - 1])
    return unity, float(margin)
