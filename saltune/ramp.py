import numpy as np

MIN_POINTS = 3
GRID_POINTS = 20001


def _trace(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise ValueError(f"time and voltage must be 1-D arrays of one length, got {t.shape} and {v.shape}")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("time or voltage holds a NaN or infinite value")
    if np.any(np.diff(t) < 0):
        raise ValueError("time points are not monotonic")
    return t, v


def _running_integral(t, v, x):
    """Integral of the piecewise-linear v from t[0] to each x, exact."""
    area = np.concatenate(([0.0], np.cumsum(np.diff(t) * (v[1:] + v[:-1]) / 2)))
    index = np.clip(np.searchsorted(t, x, side="right") - 1, 0, len(t) - 2)
    v_x = np.interp(x, t, v)
    return area[index] + (x - t[index]) * (v[index] + v_x) / 2


def window_slope(t, v, t_start, t_stop, period=None):
    """Least-squares slope (V/s) of v(t) over [t_start, t_stop].

    The fit is taken in continuous time on the linearly interpolated trace, so
    the dense time points that ngspice writes around switching edges carry no
    extra weight. With period given, v is first averaged over one period,
    which removes a periodic ripple exactly, and the window must be longer
    than one period.
    """
    t, v = _trace(t, v)
    if not t_stop > t_start:
        raise ValueError(f"window [{t_start:g}, {t_stop:g}] s is empty")
    if t_start < t[0] or t_stop > t[-1]:
        raise ValueError(f"window [{t_start:g}, {t_stop:g}] s lies outside the data "
                         f"[{t[0]:g}, {t[-1]:g}] s")
    inside = np.count_nonzero((t >= t_start) & (t <= t_stop))
    if inside < MIN_POINTS:
        raise ValueError(f"only {inside} time points in the window, at least {MIN_POINTS} needed")

    if period is None:
        grid = np.linspace(t_start, t_stop, GRID_POINTS)
        values = np.interp(grid, t, v)
    else:
        if not period > 0:
            raise ValueError(f"period must be positive, got {period!r}")
        # The running average of a linear ramp is linear, so any span of it
        # gives the slope exactly; one period or less leaves nothing to fit.
        if t_stop - t_start <= period * (1 + 1e-9):
            raise ValueError(f"window of {t_stop - t_start:g} s is not longer than one period of {period:g} s")
        grid = np.linspace(t_start, t_stop - period, GRID_POINTS)
        values = (_running_integral(t, v, grid + period) - _running_integral(t, v, grid)) / period

    centred = grid - grid.mean()
    return float(np.dot(centred, values - values.mean()) / np.dot(centred, centred))


def g_over_c(slope_pos, slope_neg, dv, inverting=True):
    """Branch G/C (1/s) from the slopes of the +dV and -dV steps.

    The half difference cancels the op-amp offset, which adds the same slope
    to both steps.
    """
    slope_pos = float(slope_pos)
    slope_neg = float(slope_neg)
    dv = float(dv)
    if not (np.isfinite(slope_pos) and np.isfinite(slope_neg) and np.isfinite(dv)):
        raise ValueError("slopes and step must be finite")
    if dv <= 0:
        raise ValueError(f"step dV must be positive, got {dv:g} V")

    rate = (slope_neg - slope_pos) / (2 * dv)
    if not inverting:
        rate = -rate
    if rate <= 0:
        kind = "inverting" if inverting else "non-inverting"
        raise ValueError(f"G/C of {rate:g} 1/s is not positive for the {kind} integrator "
                         f"(slopes {slope_pos:g} and {slope_neg:g} V/s): steps swapped or wrong sign")
    return rate
