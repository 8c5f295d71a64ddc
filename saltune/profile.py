"""CPU, time points and matrix load of each bench's runs, read from the
ngspice logs that a signoff sim folder holds."""

import argparse
import re
import sys
from pathlib import Path

from .spice import measures

PERIOD = 100e-9
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
# ngspice takes every figure but the elapsed one from getrusage, so they are
# CPU seconds and do not grow on a loaded machine.
USAGE = {
    "elapsed_s": r"Total elapsed time \(seconds\)",
    "reading_s": r"Netlist loading time",
    "expansion_s": r"Subckt and Param expansion time",
    "parsing_s": r"Netlist parsing time",
    "analysis_s": r"Total analysis time \(seconds\)",
    "load_s": r"Matrix load time",
    "accepted": r"Accepted timepoints",
}
CPU_PARTS = ("reading_s", "expansion_s", "parsing_s", "analysis_s")


def spice_number(word):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", word.strip().lower())
    if not match:
        raise ValueError(f"not a number: {word!r}")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def usage(log):
    """Run statistics that rusage all printed at the end of a log."""
    found = {}
    for key, label in USAGE.items():
        values = re.findall(rf"^{label}\s*=\s*(\S+)", log, re.MULTILINE)
        if not values:
            raise ValueError(f"the log holds no '{label.replace(chr(92), '')}' line; was rusage all run?")
        found[key] = float(values[-1])
    return found


def stop_time(deck, folder):
    """Simulated time of the deck's transient, or None where it runs none.
    A stop given as $&name is read from times.txt in the run's folder."""
    match = re.search(r"^\s*tran\s+\S+\s+(\S+)", deck, re.MULTILINE | re.IGNORECASE)
    if not match:
        return None
    word = match.group(1)
    if word.startswith("$&"):
        times = measures((Path(folder) / "times.txt").read_text())
        name = word[2:].lower()
        if name not in times:
            raise ValueError(f"{folder}/times.txt has no {name}")
        return times[name]
    return spice_number(word)


def run_profile(log_path):
    """Usage of one ngspice run and the time that it simulated."""
    log_path = Path(log_path)
    found = usage(log_path.read_text(errors="replace"))
    deck = log_path.with_suffix(".sp")
    found["simulated_s"] = stop_time(deck.read_text(), log_path.parent) if deck.exists() else None
    return found


def bench_profile(folder):
    """Summed usage of every ngspice run under a bench's folder at one
    point, and the CPU that a command bench printed for itself."""
    folder = Path(folder)
    logs = sorted(path for path in folder.rglob("*.log")
                  if path.with_suffix(".sp").exists() and path.name != "command.log")
    if not logs:
        raise ValueError(f"{folder} holds no ngspice run")
    total = {"runs": 0, "spice_cpu_s": 0.0, "analysis_s": 0.0, "load_s": 0.0, "accepted": 0, "periods": 0.0}
    for log in logs:
        run = run_profile(log)
        total["runs"] += 1
        total["spice_cpu_s"] += sum(run[key] for key in CPU_PARTS)
        for key in ("analysis_s", "load_s"):
            total[key] += run[key]
        if run["simulated_s"]:
            total["accepted"] += run["accepted"]
            total["periods"] += run["simulated_s"] / PERIOD
    command = folder / "command.log"
    printed = measures(command.read_text()) if command.exists() else {}
    total["cpu_s"] = printed.get("cpu_s", total["spice_cpu_s"])
    return total


def point_folder(root, bench, point):
    """The bench's folder at one point: the point's own name, or the one
    folder whose name starts with it (signoff adds temp and vdd)."""
    exact = Path(root) / bench / point
    if exact.is_dir():
        return exact
    found = sorted(Path(root, bench).glob(f"{point}_*"))
    if len(found) != 1:
        raise ValueError(f"{Path(root) / bench} holds {len(found)} folders of point {point}, not one")
    return found[0]


def table(root, benches, point="tt"):
    rows = ["| bench | ngspice runs | CPU s | time points per 100 ns | matrix load share |",
            "|---|---|---|---|---|"]
    for bench in benches:
        found = bench_profile(point_folder(root, bench, point))
        points = f"{found['accepted'] / found['periods']:.0f}" if found["periods"] else "no transient"
        share = found["load_s"] / found["analysis_s"] if found["analysis_s"] else 0.0
        rows.append(f"| {bench} | {found['runs']} | {found['cpu_s']:.0f} | {points} | {100 * share:.0f}% |")
    return "\n".join(rows)


def whole_run(root, benches):
    """CPU of every point of each bench in a whole run, summed."""
    rows = ["| bench | points | ngspice runs | CPU s |", "|---|---|---|---|"]
    for bench in benches:
        folders = sorted(path for path in Path(root, bench).iterdir() if path.is_dir())
        if not folders:
            raise ValueError(f"{Path(root) / bench} holds no point")
        found = [bench_profile(folder) for folder in folders]
        rows.append(f"| {bench} | {len(found)} | {sum(item['runs'] for item in found)} | "
                    f"{sum(item['cpu_s'] for item in found):.0f} |")
    return "\n".join(rows)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("root", type=Path, help="the spec folder of a signoff sim run")
    parser.add_argument("benches", nargs="+")
    parser.add_argument("--point", default="tt", help="corner, or the start of a point's folder name")
    parser.add_argument("--every-point", action="store_true", help="sum the CPU of every point instead")
    args = parser.parse_args(argv)
    try:
        print(whole_run(args.root, args.benches) if args.every_point else table(args.root, args.benches, args.point))
    except (OSError, ValueError) as error:
        print(f"profile: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
