"""Datasheet records: the output offset over mismatch samples and the plots of
the step and frequency responses, from the runs that signoff leaves behind."""

import argparse
import math
import re
import sys
import textwrap
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from . import wrdata  # noqa: E402

PASSBAND_GAIN = 2.0          # 6 dB
OFFSET_FIGURES = ("offset_mv", "cm_offset_mv")


# OFFSET OVER MISMATCH
def sample_figures(folder, names=OFFSET_FIGURES):
    """Figures of each mismatch sample's command.log under a bench folder,
    in sample order. A sample without every figure fails."""
    folder = Path(folder)
    runs = {}
    for run in folder.glob("*_sample_*"):
        match = re.search(r"_sample_(\d+)$", run.name)
        if match and run.is_dir():
            runs[int(match.group(1))] = run
    if not runs:
        raise ValueError(f"no mismatch samples under {folder}")
    found = []
    for number in sorted(runs):
        log = runs[number] / "command.log"
        if not log.is_file():
            raise ValueError(f"sample {number} has no command.log")
        text = log.read_text()
        figures = {}
        for name in names:
            values = re.findall(rf"^{re.escape(name)} = ([-+\d.eE]+)\s*$", text, re.MULTILINE)
            if len(values) != 1:
                raise ValueError(f"sample {number} prints {name} {len(values)} times")
            figures[name] = float(values[0])
        found.append((number, figures))
    return found


def statistics(values):
    """Mean, sample sigma and the value farthest from zero, with its index."""
    values = [float(value) for value in values]
    if len(values) < 2:
        raise ValueError("a sigma needs at least two samples")
    if any(math.isnan(value) for value in values):
        raise ValueError("a sample figure is not a number")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    worst = max(range(len(values)), key=lambda index: abs(values[index]))
    return {"mean": mean, "sigma": sigma, "worst": values[worst], "worst_index": worst, "count": len(values)}


def offset_table(folder, expected=None):
    samples = sample_figures(folder)
    if expected is not None and len(samples) != expected:
        raise ValueError(f"{len(samples)} samples under {folder}, {expected} expected")
    rows = []
    for name, label, scale in (("offset_mv", "differential output offset", 1.0),
                               ("offset_mv", "differential offset, input-referred", 1 / PASSBAND_GAIN),
                               ("cm_offset_mv", "output common mode against vcm", 1.0)):
        stats = statistics([figures[name] * scale for _, figures in samples])
        stats["sample"] = samples[stats["worst_index"]][0]
        rows.append((label, stats))
    lines = ["| Figure | Mean (mV) | Sigma (mV) | Worst (mV) | Worst sample |", "|---|---|---|---|---|"]
    for label, stats in rows:
        lines.append(f"| {label} | {stats['mean']:.3f} | {stats['sigma']:.3f} | {stats['worst']:.3f} | "
                     f"{stats['sample']} |")
    lines.append(f"\n{len(samples)} samples")
    return "\n".join(lines)


# STEP RESPONSE
def step_plot(record, out, caption):
    data = wrdata.read_wrdata(record)
    for name in ("time", "vin", "vout"):
        if name not in data:
            raise ValueError(f"{record} has no vector {name}")
    time = data["time"] * 1e6
    fig, axis = plt.subplots(figsize=(7, 3.5))
    axis.plot(time, data["vin"] * 1e3, label="input, differential")
    axis.plot(time, data["vout"] * 1e3, label="output, differential")
    axis.set_xlabel("time (us)")
    axis.set_ylabel("mV")
    axis.set_title(caption, fontsize=9)
    axis.legend(loc="lower right")
    axis.grid(True, alpha=0.3)
    fig.tight_layout()
    fig.savefig(out, dpi=90)
    plt.close(fig)


# FREQUENCY RESPONSE
def read_response(path):
    """Rows of a model_records response.csv: {(corner, code): (frequencies, gains)}."""
    path = Path(path)
    lines = path.read_text().splitlines()
    if not lines or lines[0].strip() != "corner,code,frequency_hz,gain_db":
        raise ValueError(f"{path} has no response header")
    curves = {}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split(",")
        try:
            corner, code, frequency, gain = fields[0], int(fields[1]), float(fields[2]), float(fields[3])
        except (IndexError, ValueError):
            raise ValueError(f"{path}:{number}: not a response row: {line[:60]!r}") from None
        if len(fields) != 4 or not (math.isfinite(frequency) and math.isfinite(gain)) or frequency <= 0:
            raise ValueError(f"{path}:{number}: not a response row: {line[:60]!r}")
        frequencies, gains = curves.setdefault((corner, code), ([], []))
        frequencies.append(frequency)
        gains.append(gain)
    if not curves:
        raise ValueError(f"{path} holds no response rows")
    return curves


def transistor_points(log):
    """Gains at 100 kHz and 500 kHz and the code of a filter_sine run's command.log."""
    text = Path(log).read_text()
    values = dict(re.findall(r"^(code|gain_100k_db|gain_500k_db) = ([-\d.eE+]+)$", text, re.MULTILINE))
    if set(values) != {"code", "gain_100k_db", "gain_500k_db"}:
        raise ValueError(f"{log} lacks the code or a gain")
    return int(float(values["code"])), {100e3: float(values["gain_100k_db"]), 500e3: float(values["gain_500k_db"])}


def response_plot(records, logs, out, caption):
    curves = {}
    for path in sorted(Path(records).glob("*/response.csv")):
        curves.update(read_response(path))
    if not curves:
        raise ValueError(f"no response.csv under {records}")
    fig, axis = plt.subplots(figsize=(7, 4.2))
    styles = {"tt": "-", "ss_cold": "--", "ff_hot": ":"}
    colours = {0: "tab:blue", 8: "tab:green", 15: "tab:red"}
    for (corner, code), (frequencies, gains) in sorted(curves.items()):
        axis.semilogx([f / 1e3 for f in frequencies], gains, styles.get(corner, "-"),
                      color=colours.get(code, "black"), label=f"model, code {code}, {corner}")
    for log in logs:
        code, points = transistor_points(log)
        axis.semilogx([f / 1e3 for f in points], list(points.values()), "o", color=colours.get(code, "black"),
                      markerfacecolor="none", label=f"transistors, code {code}, tt")
    axis.axhline(3.0, color="grey", linestyle=":", linewidth=0.8)
    axis.set_xlabel("frequency (kHz)")
    axis.set_ylabel("gain from the input pins (dB)")
    axis.set_title("\n".join(textwrap.wrap(caption, 80)), fontsize=8)
    axis.legend(fontsize=7, ncol=2)
    axis.grid(True, which="both", alpha=0.3)
    fig.tight_layout()
    fig.savefig(out, dpi=90)
    plt.close(fig)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    offset = commands.add_parser("offset", help="offset table of a mismatch run")
    offset.add_argument("folder", help="the bench's folder, such as build/records/offset/spec/filter_step")
    offset.add_argument("--samples", type=int, help="the number of samples that must be there")
    step = commands.add_parser("step", help="plot of a filter_step run's filter.txt")
    step.add_argument("record", help="filter.txt of a filter_step run")
    step.add_argument("out", help="the PNG to write")
    step.add_argument("--caption", required=True, help="title naming the run")
    response = commands.add_parser("response", help="plot of the model's frequency response")
    response.add_argument("records", help="the model_records bench's folder, with CORNER/response.csv")
    response.add_argument("out", help="the PNG to write")
    response.add_argument("--points", nargs="*", default=[], help="command.log of filter_sine runs")
    response.add_argument("--caption", required=True, help="title naming the runs")
    args = parser.parse_args(argv)
    try:
        if args.command == "offset":
            print(offset_table(args.folder, args.samples))
        elif args.command == "step":
            step_plot(args.record, args.out, args.caption)
        else:
            response_plot(args.records, args.points, args.out, args.caption)
    except (ValueError, OSError) as error:
        print(f"{args.command}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
