"""Datasheet plots from the runs that signoff leaves under build/signoff."""

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from . import wrdata  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")


def _runs(build, bench):
    """Run folders of a bench, from the whole run if there is one, else from
    signoff sim of that bench."""
    for folder in ("saltune", f"saltune.sim.{bench}"):
        found = sorted(path for path in (Path(build) / folder / "spec" / bench).glob("*") if path.is_dir())
        if found:
            return found
    return []


def code_range(build, out):
    fig, axis = plt.subplots(figsize=(6, 4))
    plotted = 0
    for run in _runs(build, "code_range"):
        log = run / "command.log"
        if not log.is_file():
            continue
        values = dict(re.findall(r"^f_code(\d+)_khz = ([\d.eE+-]+)$", log.read_text(), re.MULTILINE))
        if len(values) != 16:
            raise ValueError(f"{log} holds {len(values)} of the 16 code cutoffs")
        codes = range(16)
        axis.plot(codes, [float(values[str(code)]) for code in codes], "o-", label=run.name.split("_temp")[0])
        plotted += 1
    if not plotted:
        raise ValueError(f"no code_range run under {build}")
    axis.axhline(440, color="grey", linestyle=":")
    axis.axhline(560, color="grey", linestyle=":")
    axis.axhline(500, color="grey", linestyle="--")
    axis.set_xlabel("trim code")
    axis.set_ylabel("cutoff from ramp slopes (kHz)")
    axis.set_title("Code range at 27 C, int2 extracted")
    axis.legend()
    axis.grid(True, alpha=0.3)
    fig.tight_layout()
    fig.savefig(out / "code_range.png", dpi=90)
    plt.close(fig)


def filter_sine(build, out):
    runs = [run for run in _runs(build, "filter_sine") if (run / "sine/filter.txt").is_file()]
    if not runs:
        raise ValueError(f"no filter_sine run with a written record under {build}")
    data = wrdata.read_wrdata(runs[0] / "sine/filter.txt")
    time = data["time"] * 1e6
    fig, axis = plt.subplots(figsize=(7, 3.5))
    axis.plot(time, data["vin"] * 1e3, label="input, differential")
    axis.plot(time, data["vout"] * 1e3, label="output, differential")
    axis.set_xlabel("time (us)")
    axis.set_ylabel("mV")
    axis.set_title("100 kHz and 500 kHz tones at the trimmed code, tt, int2 extracted")
    axis.legend(loc="upper right")
    axis.grid(True, alpha=0.3)
    fig.tight_layout()
    fig.savefig(out / "filter_sine.png", dpi=90)
    plt.close(fig)


PLOTS = {"filter_sine": filter_sine, "code_range": code_range}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("build", help="signoff's build folder, such as build/signoff")
    parser.add_argument("out", help="folder for the PNG files")
    parser.add_argument("plots", nargs="*", help=f"any of {', '.join(sorted(PLOTS))} (default: all)")
    args = parser.parse_args(argv)
    unknown = set(args.plots) - set(PLOTS)
    if unknown:
        parser.error(f"unknown plot {', '.join(sorted(unknown))}")
    args.plots = args.plots or sorted(PLOTS)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    status = 0
    for plot in (PLOTS[name] for name in args.plots):
        try:
            plot(args.build, out)
        except (ValueError, OSError) as error:
            print(f"{plot.__name__}: {error}", file=sys.stderr)
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
