"""Figures of the whole-filter decks under benches/, read from what a run
wrote in its folder ($SIGNOFF_DIR): filter.txt and times.txt."""

import argparse
import math
import os
import re
import sys
from pathlib import Path

from . import fixture, spectrum, transient, wrdata

SETTLED_V = 0.01
# A mismatch draw leaves the outputs some mV off vcm, so each signal settles
# to its own final value; one farther off than the inputs' common-mode range
# is latched or lost.
OFFSET_LIMIT_V = 0.05
NORMAL_FROM = 0.2e-6         # first periods after reset release are left out
WAVES = ("vin", "vout", "cmout", "cmbp", "dbp", "stup1", "stup2")


def say(name, value):
    print(f"{name} = {value:.6g}", flush=True)


# RUN FILES

def read_times(path):
    """name = value lines that a deck echoed, as a dict of floats."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no times file at {path}")
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        try:
            value = float(match.group(2)) if match else math.nan
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise ValueError(f"{path}:{number}: not a line 'name = number': {line.strip()[:60]!r}")
        found[match.group(1).lower()] = value
    return found


def read_run(folder, needed):
    """The waveforms and the named times of one run."""
    folder = Path(folder)
    data = wrdata.read_wrdata(folder / "filter.txt")
    missing = [name for name in WAVES if name not in data]
    if missing:
        raise ValueError(f"{folder / 'filter.txt'} has no {', '.join(missing)}")
    times = read_times(folder / "times.txt")
    missing = [name for name in needed if name not in times]
    if missing:
        raise ValueError(f"{folder / 'times.txt'} has no {', '.join(missing)}")
    return data, times


# FIGURES

def offsets(data, window):
    """Differential and common-mode offsets (mV) of the outputs and of int1's
    outputs, the common modes against vcm."""
    for name, vector in (("offset_mv", "vout"), ("bp_offset_mv", "dbp"), ("cm_offset_mv", "cmout"),
                         ("bp_cm_offset_mv", "cmbp")):
        say(name, transient.window_mean(data["time"], data[vector], *window) * 1e3)


def stup_peaks(data, windows, label="max"):
    """Highest voltage of each integrator's start-up line over the windows."""
    for number in (1, 2):
        peak = max(transient.window_max(data["time"], data[f"stup{number}"], *window) for window in windows)
        say(f"stup_int{number}_{label}_v", peak)


def settled_us(data, since):
    signals = {name: data[name] for name in ("vout", "cmout", "dbp", "cmbp")}
    return transient.settle_time(data["time"], signals, since, SETTLED_V, OFFSET_LIMIT_V) * 1e6


def filter_step(folder):
    data, times = read_run(folder, ("step_at", "stop_time"))
    at, stop = times["step_at"], times["stop_time"]
    before = (at - 4 * fixture.PERIOD, at)
    after = (stop - 6 * fixture.PERIOD, stop)
    say("gain_db", transient.step_gain_db(data["time"], data["vin"], data["vout"], before, after))
    offsets(data, before)
    stup_peaks(data, [(NORMAL_FROM, stop)])


def hd3(folder):
    data, times = read_run(folder, ("frequency", "window_start"))
    frequency, start = times["frequency"], times["window_start"]
    say("hd3_dbc", spectrum.hd3_dbc(data["time"], data["vout"], frequency, start))
    say("input_hd3_dbc", spectrum.hd3_dbc(data["time"], data["vin"], frequency, start))
    say("out_amplitude_v", spectrum.harmonic_amplitude(data["time"], data["vout"], frequency, start))
    # The 5 MHz alternation of odd levels and the 10 MHz switching, each +- the tone
    for label, centre in (("alternation", 5e6), ("clock", 10e6)):
        low, high = spectrum.sidebands_dbc(data["time"], data["vout"], frequency, start, centre)
        say(f"{label}_low_dbc", low)
        say(f"{label}_high_dbc", high)


def startup(folder):
    data, times = read_run(folder, ("ramp_start",))
    say("settle_us", settled_us(data, times["ramp_start"]))


def restart(folder):
    data, times = read_run(folder, ("hold_at", "release_at", "stop_time"))
    low, release, stop = times["hold_at"], times["release_at"], times["stop_time"]
    offsets(data, (stop - 6 * fixture.PERIOD, stop))
    stup_peaks(data, [(NORMAL_FROM, low), (stop - 2e-6, stop)])
    stup_peaks(data, [(low, release + 1e-6)], label="hold_max")
    say("recover_us", settled_us(data, release))


BENCHES = {"filter_step": filter_step, "hd3": hd3, "startup": startup, "restart": restart}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures of a whole-filter deck's run.")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("folder", nargs="?", help="the run's folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    folder = args.folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        parser.error("give the run's folder or set SIGNOFF_DIR")
    try:
        BENCHES[args.bench](folder)
    except ValueError as error:
        print(f"{args.bench} failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
