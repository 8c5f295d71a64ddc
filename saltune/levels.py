import argparse
import re
import sys
from pathlib import Path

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


def read_sv_table(text):
    """Code-to-level table from the RTL's case statement."""
    match = re.search(r"function\s+automatic\s+logic\s*\[6:0\]\s*code_level\b(.*?)endfunction", text, re.DOTALL)
    if not match:
        raise ValueError("no code_level function in the RTL")
    found = {}
    for label, level in re.findall(r"^\s*(4'd\d+|default)\s*:\s*code_level\s*=\s*7'd(\d+)\s*;", match.group(1),
                                   re.MULTILINE):
        code = CODES - 1 if label == "default" else int(label[3:])
        if code in found:
            raise ValueError(f"code {code} appears twice in the RTL table")
        found[code] = int(level)
    if sorted(found) != list(range(CODES)):
        raise ValueError(f"the RTL table covers codes {sorted(found)}, not 0..{CODES - 1}")
    return _levels([found[code] for code in range(CODES)])


def replace_sv_table(text, table):
    """The RTL with its case statement replaced by the table's."""
    pattern = re.compile(r"^    case \(value\)\n.*?^    endcase\n", re.DOTALL | re.MULTILINE)
    match = re.search(r"function\s+automatic\s+logic\s*\[6:0\]\s*code_level\b.*?endfunction", text, re.DOTALL)
    if not match or len(pattern.findall(match.group(0))) != 1:
        raise ValueError("no single case statement in the RTL's code_level function")
    body = pattern.sub(lambda _: write_sv_table(table), match.group(0))
    return text[:match.start()] + body + text[match.end():]


def margins_pct(table, f_by_corner, f_code0_max_hz=F_CODE0_MAX, f_code15_min_hz=F_CODE15_MIN):
    """Margin (%) of code 0 below range_low's limit and of code 15 above
    range_high's, each at its worst corner, with that corner."""
    levels = _levels(table)
    cutoffs = _cutoffs(f_by_corner)
    low = {corner: (1 - f[levels[0]] / f_code0_max_hz) * 100 for corner, f in cutoffs.items()}
    high = {corner: (f[levels[-1]] / f_code15_min_hz - 1) * 100 for corner, f in cutoffs.items()}
    low_corner = min(low, key=low.get)
    high_corner = min(high, key=high.get)
    return (low[low_corner], low_corner), (high[high_corner], high_corner)


# MEASURED LEVELS FROM A BENCH LOG
def read_level_cutoffs(text):
    """Measured levels and cutoffs (Hz) from the lines f_levelL_khz = value."""
    found = {}
    for level, value in re.findall(r"^f_level(\d+)_khz = (\S+)\s*$", text, re.MULTILINE):
        try:
            found[int(level)] = float(value) * 1e3
        except ValueError:
            raise ValueError(f"level {level}: cutoff {value!r} is not a number") from None
    if not found:
        raise ValueError("no f_levelL_khz lines")
    levels = sorted(found)
    return levels, [found[level] for level in levels]


def read_generator_cutoffs(text):
    """Code, level and cutoff (Hz) of each generator run in a bench log."""
    levels = dict(re.findall(r"^gen_code(\d+)_level = (\S+)\s*$", text, re.MULTILINE))
    cutoffs = dict(re.findall(r"^gen_code(\d+)_khz = (\S+)\s*$", text, re.MULTILINE))
    if set(levels) != set(cutoffs):
        raise ValueError("generator runs without both a level and a cutoff")
    return [(int(code), int(float(levels[code])), float(cutoffs[code]) * 1e3)
            for code in sorted(levels, key=int)]


# TABLE SCRIPT
CORNERS = ("tt", "ss_cold", "ff_hot")
MARGIN_PCT = 1.5
MAX_STEP_PCT = 6.6


def _corner_logs(folder):
    folder = Path(folder)
    logs = {}
    for corner in CORNERS:
        log = folder / corner / "command.log"
        if not log.is_file():
            raise ValueError(f"no bench log for {corner} at {log}")
        logs[corner] = log.read_text()
    return logs


def main(argv=None):
    parser = argparse.ArgumentParser(description="Code-to-level table from measured level cutoffs.")
    parser.add_argument("folder", help="the level_cutoffs bench's folder, one subfolder per corner")
    parser.add_argument("--write", metavar="RTL", help="write the table into this RTL file")
    args = parser.parse_args(argv)
    try:
        logs = _corner_logs(args.folder)
        measured = {corner: read_level_cutoffs(text) for corner, text in logs.items()}
        cutoffs = {corner: interpolate_levels(*found) for corner, found in measured.items()}
        table, worst = derive_table(cutoffs, margin_pct=MARGIN_PCT)
        check_table(table, cutoffs, max_step_pct=MAX_STEP_PCT,
                    f_code0_max_hz=F_CODE0_MAX * (1 - MARGIN_PCT / 100),
                    f_code15_min_hz=F_CODE15_MIN * (1 + MARGIN_PCT / 100))
        (low, low_corner), (high, high_corner) = margins_pct(table, cutoffs)
        generator = {corner: read_generator_cutoffs(text) for corner, text in logs.items()}
    except ValueError as error:
        print(f"levels: {error}", file=sys.stderr)
        return 1

    # MEASURED
    for corner, (levels, f) in measured.items():
        print(f"{corner}: " + " ".join(f"{level}:{value / 1e3:.2f}" for level, value in zip(levels, f)))
    for corner, runs in generator.items():
        for code, level, f in runs:
            error = (f / cutoffs[corner][level] - 1) * 100
            print(f"{corner}: generator code {code} (level {level}) {f / 1e3:.2f} kHz, "
                  f"{error:+.2f}% from the interpolated level")

    # TABLE
    print("code  " + " ".join(f"{code:>3}" for code in range(CODES)))
    print("level " + " ".join(f"{level:>3}" for level in table))
    for corner, f in cutoffs.items():
        print(f"{corner}: " + " ".join(f"{f[level] / 1e3:.1f}" for level in table) + " kHz")
        print(f"{corner}: worst step {worst[corner]:.2f}%")
    print(f"range_low margin {low:.2f}% ({low_corner}), range_high margin {high:.2f}% ({high_corner})")
    print(f"code 8 at tt: {cutoffs['tt'][table[CODES // 2]] / 1e3:.2f} kHz")

    if args.write:
        rtl = Path(args.write)
        rtl.write_text(replace_sv_table(rtl.read_text(), table))
        print(f"table written to {rtl}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
