"""Figures of the whole-filter transients: settling, step gain and HD3."""

import numpy as np

from . import fixture, ramp, spectrum


def period_average(time, value, period=fixture.PERIOD, points=4001):
    """Running mean over one switching period, on a uniform grid, each
    value stamped at the centre of its period."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.size < 2 or time[-1] - time[0] < 2 * period:
        raise ValueError("record shorter than two switching periods")
    area = np.concatenate(([0.0], np.cumsum(np.diff(time) * (value[1:] + value[:-1]) / 2)))
    grid = np.linspace(time[0], time[-1] - period, points)
    ahead = np.interp(grid + period, time, area)
    here = np.interp(grid, time, area)
    return grid + period / 2, (ahead - here) / period


def _window(time, value, start, stop):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if not (time[0] <= start < stop <= time[-1]):
        raise ValueError(f"window [{start:g}, {stop:g}] s lies outside the record")
    return time, value


def window_mean(time, value, start, stop):
    """Mean of value over [start, stop] by the trapezoid rule."""
    time, value = _window(time, value, start, stop)
    grid = np.linspace(start, stop, 20001)
    return float(np.trapezoid(np.interp(grid, time, value), grid) / (stop - start))


def window_max(time, value, start, stop):
    """Largest value over [start, stop], the samples inside and both ends."""
    time, value = _window(time, value, start, stop)
    inside = value[(time > start) & (time < stop)]
    ends = np.interp([start, stop], time, value)
    return float(np.max(np.concatenate((inside, ends))))


def settle_time(time, signals, since, tolerance, offset_limit, final=1e-6):
    """Time from since until every signal's period average stays within
    tolerance of its own settled value, the mean over the last final seconds.
    Raises if a settled value lies more than offset_limit from zero (latched
    or not at its common mode) or if a signal still moves in that last part."""
    last = since
    for name, value in signals.items():
        grid, average = period_average(time, value)
        tail = grid >= grid[-1] - final
        settled = float(np.mean(average[tail]))
        if abs(settled) > offset_limit:
            raise ValueError(f"{name} settles {settled * 1e3:.1f} mV from its common mode")
        outside = np.nonzero((np.abs(average - settled) > tolerance) & (grid >= since))[0]
        if outside.size and tail[outside[-1]]:
            raise ValueError(f"{name} is still moving {(average[-1] - settled) * 1e3:.1f} mV "
                             f"from its settled value in the last {final * 1e6:g} us")
        if outside.size:
            last = max(last, grid[outside[-1] + 1])
    return last - since


def step_gain_db(time, vin, vout, before, after):
    """Gain (dB) from the change of the window means across a step."""
    change_in = window_mean(time, vin, *after) - window_mean(time, vin, *before)
    change_out = window_mean(time, vout, *after) - window_mean(time, vout, *before)
    if abs(change_in) < 1e-6:
        raise ValueError("the input did not step")
    if change_out / change_in <= 0:
        raise ValueError(f"output moved against the input: {change_out:.4g} V for {change_in:.4g} V")
    return float(20 * np.log10(change_out / change_in))
