"""Folding of input blockers by the switched branches, from single-bin DFTs
of whole-filter transients."""

import math
from dataclasses import dataclass

import numpy as np

from . import fixture

SWITCHING_HZ = 1 / fixture.PERIOD
WHOLE_TOLERANCE = 1e-9      # relative, on the number of periods in a window
POINTS_PER_CYCLE = 16       # least time points per period of the fastest tone
SERIES_BELOW = 0.05         # phase step of a segment under which the series is used


@dataclass(frozen=True)
class Blocker:
    label: str
    centre_hz: float        # the line of the switching that folds it
    offset_hz: float        # signed distance from that line

    @property
    def frequency(self):
        return self.centre_hz + self.offset_hz

    @property
    def fold_hz(self):
        return abs(self.offset_hz)

    def fold_bin(self, window):
        return round(self.fold_hz * window)


# WINDOW

def check_window(frequencies, start, stop):
    """Refuse a window that holds no whole number of periods of each
    frequency or of the switching period."""
    if not (math.isfinite(start) and math.isfinite(stop) and stop > start):
        raise ValueError(f"window [{start!r}, {stop!r}] s is empty or not finite")
    length = stop - start
    for frequency in (*frequencies, SWITCHING_HZ):
        if not (math.isfinite(frequency) and frequency > 0):
            raise ValueError(f"frequency must be positive, got {frequency!r}")
        periods = frequency * length
        whole = round(periods)
        if whole < 1 or abs(periods - whole) > WHOLE_TOLERANCE * periods:
            raise ValueError(f"a window of {length:g} s holds {periods:.9g} periods of {frequency:g} Hz, "
                             f"not a whole number")


def _record(t, v, start, stop):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise ValueError(f"time and signal must be 1-D arrays of one length, got {t.shape} and {v.shape}")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("time or signal holds a NaN or infinite value")
    if np.any(np.diff(t) < 0):
        raise ValueError("time points are not monotonic")
    slack = WHOLE_TOLERANCE * (stop - start)
    if start < t[0] - slack or stop > t[-1] + slack:
        raise ValueError(f"window [{start:g}, {stop:g}] s lies outside the record [{t[0]:g}, {t[-1]:g}] s")

    # Cut the record at the window's ends, then drop the repeated time
    # points that ngspice writes at breakpoints.
    inside = (t > start) & (t < stop)
    t_cut = np.concatenate(([start], t[inside], [stop]))
    v_cut = np.concatenate(([np.interp(start, t, v)], v[inside], [np.interp(stop, t, v)]))
    keep = np.concatenate((np.diff(t_cut) > 0, [True]))
    return t_cut[keep], v_cut[keep]


# SINGLE-BIN DFT

def _weights(theta):
    """Integrals over [0, 1] of (1 - u) exp(-j theta u) and u exp(-j theta u)."""
    c = 1j * theta
    first = np.empty_like(c)
    second = np.empty_like(c)
    small = np.abs(theta) < SERIES_BELOW
    cs = c[small]
    term = np.ones_like(cs)
    first_sum = np.zeros_like(cs)
    second_sum = np.zeros_like(cs)
    for n in range(8):
        first_sum += term / ((n + 1) * (n + 2))
        second_sum += term / (n + 2)
        term = term * (-cs) / (n + 1)
    first[small] = first_sum
    second[small] = second_sum
    cb = c[~small]
    whole = -np.expm1(-cb) / cb
    second[~small] = (1 - np.exp(-cb) * (1 + cb)) / cb ** 2
    first[~small] = whole - second[~small]
    return first, second


def amplitude(t, v, frequency, start, stop, tones=()):
    """Complex amplitude of v at frequency over [start, stop], v taken as
    piecewise linear between its time points: A exp(j phi) for
    A cos(2 pi f t + phi). tones lists every other tone of the run; the
    window must hold whole periods of each and of the switching period."""
    check_window([frequency, *tones], start, stop)
    t, v = _record(t, v, start, stop)
    fastest = max(frequency, *tones, SWITCHING_HZ)
    longest = float(np.max(np.diff(t)))
    if longest * fastest * POINTS_PER_CYCLE > 1:
        raise ValueError(f"a step of {longest:g} s in the window leaves fewer than {POINTS_PER_CYCLE} "
                         f"points per period of {fastest:g} Hz")
    omega = 2 * math.pi * frequency
    step = np.diff(t)
    first, second = _weights(omega * step)
    integral = np.sum(step * np.exp(-1j * omega * t[:-1]) * (v[:-1] * first + v[1:] * second))
    return complex(2 * integral / (stop - start))


def peak(t, v, frequency, start, stop, tones=()):
    """Peak amplitude of v at frequency, as amplitude() reads it."""
    return abs(amplitude(t, v, frequency, start, stop, tones))


# FOLD FIGURE

def fold_db(blocker_in, fold_out, reference_in, reference_out):
    """Attenuation (dB) of a fold against the in-band response at the fold
    frequency: output at the fold over the blocker at the input, against
    output over input of an in-band tone at that frequency."""
    for name, value in (("blocker input", blocker_in), ("fold output", fold_out),
                        ("reference input", reference_in), ("reference output", reference_out)):
        if not (math.isfinite(value) and value > 0):
            raise ValueError(f"{name} amplitude must be positive, got {value!r}")
    return float(-20 * math.log10((fold_out / blocker_in) / (reference_out / reference_in)))


# SECOND-ORDER PRODUCTS

def collisions(frequencies, targets, spacing, tolerance=1.0):
    """Sums and differences of two frequencies (a frequency with itself
    included), folded by any multiple of spacing, that land within
    tolerance (Hz) of a target. Each target must lie below spacing / 2.
    Returns (first, second, sign, target) tuples."""
    for target in targets:
        if not 0 < target < spacing / 2:
            raise ValueError(f"target {target:g} Hz is not between 0 and half of {spacing:g} Hz")
    found = []
    for index, first in enumerate(frequencies):
        for second in frequencies[index:]:
            for sign in (+1, -1):
                remainder = (first + sign * second) % spacing
                for image in (remainder, spacing - remainder):
                    found += [(first, second, sign, target) for target in targets
                              if abs(image - target) <= tolerance]
    return found


def product_bins(blockers, window):
    """Even bins from the second up to the one above the highest fold, where
    second-order products land, in Hz."""
    highest = max(blocker.fold_bin(window) for blocker in blockers)
    return tuple(n / window for n in range(2, highest + 2, 2))


def check_plan(blockers, spacing, window):
    """Refuse a set of blockers whose folds share a bin, reach another
    blocker's bin, or meet a sum or difference of two tones of the same run
    folded by a multiple of spacing (the blocker run and the in-band
    reference run, whose tones sit on the fold bins)."""
    folds = [blocker.fold_hz for blocker in blockers]
    bins = [blocker.fold_bin(window) for blocker in blockers]
    if len(set(bins)) != len(bins) or min(bins) < 1:
        raise ValueError(f"fold bins {bins} of a {window:g} s window are not distinct and above DC")
    tolerance = 0.5 / window
    for blocker in blockers:
        remainder = blocker.frequency % spacing
        hits = [fold for fold in folds
                for image in (remainder, spacing - remainder) if abs(image - fold) < tolerance]
        if hits != [blocker.fold_hz]:
            raise ValueError(f"blocker {blocker.label} at {blocker.frequency:g} Hz folds onto "
                             f"{', '.join(f'{hit:g}' for hit in hits) or 'no fold bin'} Hz")
    for tones in ([blocker.frequency for blocker in blockers], folds):
        found = collisions(tones, folds, spacing, tolerance)
        if found:
            first, second, sign, target = found[0]
            raise ValueError(f"{first:g} {'+' if sign > 0 else '-'} {second:g} Hz folds onto the fold bin "
                             f"at {target:g} Hz")
