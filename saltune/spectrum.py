import math

import numpy as np

SAMPLES_PER_CYCLE = 64      # raw points per cycle of the highest harmonic read


def _spectrum(t, v, f0, t_start, n_periods, n_points, harmonic):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise ValueError(f"time and signal must be 1-D arrays of one length, got {t.shape} and {v.shape}")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("time or signal holds a NaN or infinite value")
    if np.any(np.diff(t) < 0):
        raise ValueError("time points are not monotonic")
    if not (math.isfinite(f0) and f0 > 0):
        raise ValueError(f"frequency must be positive, got {f0!r}")
    if int(n_periods) != n_periods or n_periods < 1:
        raise ValueError(f"n_periods must be a positive whole number, got {n_periods!r}")
    n_periods = int(n_periods)

    # COHERENT WINDOW
    length = n_periods / f0
    t_stop = t_start + length
    slack = 1e-9 * length
    if t_start < t[0] - slack or t_stop > t[-1] + slack:
        raise ValueError(f"record [{t[0]:g}, {t[-1]:g}] s does not cover {n_periods} period(s) "
                         f"from {t_start:g} s to {t_stop:g} s")
    highest = harmonic * n_periods
    if n_points < 2 * highest + 2:
        raise ValueError(f"{n_points} points cannot resolve bin {highest}")
    inside = np.count_nonzero((t >= t_start - slack) & (t <= t_stop + slack))
    if inside < SAMPLES_PER_CYCLE * highest:
        raise ValueError(f"only {inside} time points in the window, at least "
                         f"{SAMPLES_PER_CYCLE * highest} needed for harmonic {harmonic}")

    # Linear interpolation onto the uniform grid, with no window, since the
    # record spans a whole number of periods.
    grid = t_start + np.arange(n_points) * (length / n_points)
    values = np.interp(grid, t, v)
    return np.fft.rfft(values) / n_points, n_periods


def harmonic_amplitude(t, v, f0, t_start, n_periods=1, harmonic=1, n_points=4096):
    """Peak amplitude of one harmonic of f0, from a coherent FFT."""
    if int(harmonic) != harmonic or harmonic < 1:
        raise ValueError(f"harmonic must be a positive whole number, got {harmonic!r}")
    spectrum, n_periods = _spectrum(t, v, f0, t_start, n_periods, n_points, int(harmonic))
    return float(2 * abs(spectrum[int(harmonic) * n_periods]))


def hd3_dbc(t, v, f0, t_start, n_periods=1, n_points=4096):
    """Third harmonic relative to the fundamental (dBc), from a coherent FFT."""
    spectrum, n_periods = _spectrum(t, v, f0, t_start, n_periods, n_points, 3)
    first = abs(spectrum[n_periods])
    if first == 0:
        raise ValueError(f"no fundamental at {f0:g} Hz")
    third = max(abs(spectrum[3 * n_periods]), 1e-300)
    return float(20 * math.log10(third / first))


def tone_gain_db(t, vin, vout, f, t_start, n_periods):
    """Gain (dB) at f, from the fundamentals of output and input.

    Several tones can share the record if the window holds a whole number of
    periods of each, as one 10 us window does for 100 kHz and 500 kHz.
    """
    amplitude_in = harmonic_amplitude(t, vin, f, t_start, n_periods)
    amplitude_out = harmonic_amplitude(t, vout, f, t_start, n_periods)
    if amplitude_in == 0 or amplitude_out == 0:
        raise ValueError(f"input or output carries no tone at {f:g} Hz")
    return float(20 * math.log10(amplitude_out / amplitude_in))


def sidebands_dbc(t, v, f0, t_start, centre, n_periods=1, n_points=16384):
    """Components at centre - f0 and centre + f0 relative to the fundamental
    (dBc), from a coherent FFT. centre must be a whole multiple of f0."""
    ratio = centre / f0
    if not (math.isfinite(ratio) and ratio >= 2 and abs(ratio - round(ratio)) < 1e-9):
        raise ValueError(f"a centre of {centre:g} Hz is not a whole multiple of {f0:g} Hz above 2 f0")
    fundamental = harmonic_amplitude(t, v, f0, t_start, n_periods, n_points=n_points)
    if fundamental == 0:
        raise ValueError(f"no fundamental at {f0:g} Hz")
    found = []
    for harmonic in (round(ratio) - 1, round(ratio) + 1):
        amplitude = harmonic_amplitude(t, v, f0, t_start, n_periods, harmonic=harmonic, n_points=n_points)
        found.append(float(20 * math.log10(max(amplitude, 1e-300) / fundamental)))
    return tuple(found)
