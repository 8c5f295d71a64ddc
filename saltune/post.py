"""Figures that signoff's plain decks leave in their logs."""

import argparse
import os
import sys
from pathlib import Path

from . import noise as noise_sum
from .spice import measures

DUTY_MID = 27 / 64          # p1 share at code 8


def noise(values):
    """Input-referred noise at 100 kHz from the two static phases, combined
    as currents through each phase's input resistance. Op-amp noise folded
    from the switching harmonics is not in it."""
    psd = [values["vn_p1"] ** 2, values["vn_p0"] ** 2]
    resistance = [values["rin_p1"], values["rin_p0"]]
    combined = noise_sum.combine_phases(psd, resistance, [DUTY_MID, 1 - DUTY_MID])
    return {
        "vn_nv_rthz": noise_sum.nv_per_rthz(combined),
        "vn_p1_nv_rthz": values["vn_p1"] * 1e9,
        "vn_p2_nv_rthz": values["vn_p0"] * 1e9,
        "rin_p1_kohm": values["rin_p1"] / 1e3,
        "rin_p2_kohm": values["rin_p0"] / 1e3,
    }


POSTS = {"noise": noise}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(POSTS))
    parser.add_argument("--log", help="deck log (default: run.log in SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    log = Path(args.log) if args.log else Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
    if not log.is_file():
        print(f"no deck log at {log}", file=sys.stderr)
        return 1
    try:
        figures = POSTS[args.bench](measures(log.read_text()))
    except (KeyError, ValueError) as error:
        print(f"{args.bench}: figure missing or wrong in {log}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
