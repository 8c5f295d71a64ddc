import numpy as np

LEVELS = 65                 # duty m = level / 64 of the period on R1
CODES = 16
F_CODE0_MAX = 440e3         # range_low
F_CODE15_MIN = 560e3        # range_high
F_CODE8 = 500e3
STEP_TOLERANCE = 1e-9


def _cutoffs(f_by_corner):
    if not f_by_corner:
        raise ValueError("no corner given")
    table = {}
    for corner, f in f_by_corner.items():
        f = np.asarray(f, dtype=float)
        if f.shape != (LEVELS,):
            raise ValueError(f"corner {corner}: need {LEVELS} cutoffs by level, got shape {f.shape}")
        if not np.all(np.isfinite(f)) or np.any(f <= 0):
            raise ValueError(f"corner {corner}: cutoffs must be positive and finite")
        table[corner] = f
    return table


def _levels(table):
    try:
        levels = [int(level) for level in table]
    except (TypeError, ValueError):
        raise ValueError(f"table must hold whole-number levels, got {table!r}") from None
    if len(levels) != CODES:
        raise ValueError(f"table needs {CODES} levels, got {len(levels)}")
    if any(level != value for level, value in zip(levels, table)):
        raise ValueError(f"table must hold whole-number levels, got {list(table)!r}")
    if min(levels) < 0 or max(levels) > LEVELS - 1:
        raise ValueError(f"levels must lie in 0..{LEVELS - 1}, got {levels}")
    for code in range(CODES - 1):
        if levels[code + 1] <= levels[code]:
            raise ValueError(f"table is not monotonic: level {levels[code]} at code {code}, "
                             f"{levels[code + 1]} at code {code + 1}")
    return levels


def interpolate_levels(levels, f):
    """Cutoffs of all 65 levels, linear in level between measured ones.

    The conductance is linear in the duty, so linear interpolation is exact
    for an ideal branch. Levels 0 and 64 must be among the measured ones.
    """
    levels = np.asarray(levels, dtype=float)
    f = np.asarray(f, dtype=float)
    if levels.ndim != 1 or levels.shape != f.shape or levels.size < 2:
        raise ValueError(f"need matching lists of at least two levels and cutoffs, got {levels.shape} and {f.shape}")
    if not (np.all(np.isfinite(f)) and np.all(f > 0)):
        raise ValueError("cutoffs must be positive and finite")
    if np.any(np.diff(levels) <= 0):
        raise ValueError(f"measured levels must rise, got {levels.tolist()}")
    if levels[0] != 0 or levels[-1] != LEVELS - 1:
        raise ValueError(f"measured levels must include 0 and {LEVELS - 1}, got {levels.tolist()}")
    return np.interp(np.arange(LEVELS), levels, f)


def code_steps_pct(cutoffs):
    """Largest and smallest step (%) between adjacent codes of measured
    cutoffs, which must rise with the code."""
    cutoffs = np.asarray(cutoffs, dtype=float)
    if cutoffs.ndim != 1 or cutoffs.size < 2:
        raise ValueError("at least two cutoffs are needed")
    if not np.all(np.isfinite(cutoffs)) or np.any(cutoffs <= 0):
        raise ValueError("cutoffs must be positive and finite")
    steps = (cutoffs[1:] / cutoffs[:-1] - 1) * 100
    if np.any(steps <= 0):
        code = int(np.argmax(steps <= 0))
        raise ValueError(f"cutoff does not rise from code {code} to {code + 1}: "
                         f"{cutoffs[code]:.6g} then {cutoffs[code + 1]:.6g}")
    return float(steps.max()), float(steps.min())


def _steps_pct(levels, f):
    values = f[levels]
    return (values[1:] / values[:-1] - 1) * 100


def check_table(table, f_by_corner, max_step_pct=6.5, f_code0_max_hz=None, f_code15_min_hz=None):
    """Check a code-to-level table and return its worst step (%) per corner.

    The range rows are checked too when their limits are given.
    """
    levels = _levels(table)
    cutoffs = _cutoffs(f_by_corner)
    worst = {}
    for corner, f in cutoffs.items():
        steps = _steps_pct(levels, f)
        code = int(np.argmax(steps))
        if np.any(steps <= 0):
            raise ValueError(f"corner {corner}: cutoff does not rise at code {int(np.argmin(steps)) + 1}")
        if steps[code] > max_step_pct:
            raise ValueError(f"corner {corner}: step of {steps[code]:.2f}% from code {code} to {code + 1} "
                             f"is above {max_step_pct}%")
        if f_code0_max_hz is not None and f[levels[0]] > f_code0_max_hz:
            raise ValueError(f"corner {corner}: {f[levels[0]] / 1e3:.1f} kHz at code 0 is above "
                             f"{f_code0_max_hz / 1e3:g} kHz")
        if f_code15_min_hz is not None and f[levels[-1]] < f_code15_min_hz:
            raise ValueError(f"corner {corner}: {f[levels[-1]] / 1e3:.1f} kHz at code {CODES - 1} is below "
                             f"{f_code15_min_hz / 1e3:g} kHz")
        worst[corner] = float(steps[code])
    return worst


def _best_path(cost, allowed, combine):
    """Cheapest increasing path through the allowed levels of every code."""
    best = np.where(allowed[0], 0.0, np.inf)
    back = np.zeros((CODES, LEVELS), dtype=int)
    for code in range(1, CODES):
        total = combine(best[:, None], cost)
        total[~np.triu(np.ones((LEVELS, LEVELS), dtype=bool), 1)] = np.inf
        back[code] = np.argmin(total, axis=0)
        best = np.where(allowed[code], total[back[code], np.arange(LEVELS)], np.inf)
    if not np.isfinite(best).any():
        return np.inf, None
    level = int(np.argmin(best))
    path = [level]
    for code in range(CODES - 1, 0, -1):
        level = int(back[code][level])
        path.append(level)
    return float(best.min()), path[::-1]


def derive_table(f_by_corner, typical="tt", margin_pct=1.0, code8_window_pct=2.0,
                 f_code0_max_hz=F_CODE0_MAX, f_code15_min_hz=F_CODE15_MIN, f_code8_hz=F_CODE8):
    """Code-to-level table from the cutoffs of every level at every corner.

    Code 0 and code 15 meet the range rows with margin_pct to spare at every
    corner, and code 8 sits within code8_window_pct below f_code8_hz at the
    typical corner. Among such tables the one whose worst step over all
    corners is smallest is kept, and of those the one with the most even
    steps. Returns the table and its worst step (%) per corner.
    """
    cutoffs = _cutoffs(f_by_corner)
    if typical not in cutoffs:
        raise ValueError(f"typical corner {typical!r} is missing")
    corners = list(cutoffs)
    stack = np.array([cutoffs[corner] for corner in corners])

    # END AND MIDDLE CODES
    low_limit = f_code0_max_hz * (1 - margin_pct / 100)
    high_limit = f_code15_min_hz * (1 + margin_pct / 100)
    low_ok = np.all(stack <= low_limit, axis=0)
    high_ok = np.all(stack >= high_limit, axis=0)
    typical_f = cutoffs[typical]
    middle_ok = (typical_f < f_code8_hz) & (typical_f >= f_code8_hz * (1 - code8_window_pct / 100))
    if not low_ok.any():
        corner = corners[int(np.argmax(stack[:, 0]))]
        raise ValueError(f"no level meets code 0 at or below {low_limit / 1e3:.1f} kHz: level 0 gives "
                         f"{stack[:, 0].max() / 1e3:.1f} kHz at {corner}")
    if not high_ok.any():
        corner = corners[int(np.argmin(stack[:, -1]))]
        raise ValueError(f"no level meets code {CODES - 1} at or above {high_limit / 1e3:.1f} kHz: "
                         f"level {LEVELS - 1} gives {stack[:, -1].min() / 1e3:.1f} kHz at {corner}")
    if not middle_ok.any():
        raise ValueError(f"no level lies within {code8_window_pct}% below {f_code8_hz / 1e3:g} kHz "
                         f"at {typical}")
    allowed = np.ones((CODES, LEVELS), dtype=bool)
    allowed[0] = low_ok
    allowed[CODES // 2] = middle_ok
    allowed[CODES - 1] = high_ok

    # STEP BETWEEN ANY TWO LEVELS
    ratio = stack[:, None, :] / stack[:, :, None]
    rising = np.triu(np.ones((LEVELS, LEVELS), dtype=bool), 1) & np.all(ratio > 1, axis=0)
    step = np.where(rising, np.log(np.max(ratio, axis=0)), np.inf)

    # SMALLEST WORST STEP, THEN MOST EVEN
    worst, _ = _best_path(step, allowed, np.maximum)
    if not np.isfinite(worst):
        raise ValueError("no monotonic table meets the range and middle-code rows")
    even_cost = np.where(step <= worst + STEP_TOLERANCE, step**2, np.inf)
    _, table = _best_path(even_cost, allowed, np.add)
    return table, check_table(table, cutoffs, max_step_pct=np.inf)


def write_sv_table(table):
    """Case statement of the RTL's code-to-level function."""
    levels = _levels(table)
    lines = ["    case (value)"]
    for code, level in enumerate(levels):
        label = "default:" if code == CODES - 1 else f"4'd{code}:"
        lines.append(f"      {label:<9}code_level = 7'd{level};")
    lines.append("    endcase")
    return "\n".join(lines) + "\n"
