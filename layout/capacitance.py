import re
import sys
from collections import defaultdict

VALUE = re.compile(r"^([0-9.eE+-]+)([a-zA-Z]*)$")
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def farads(text):
    number, unit = VALUE.match(text).groups()
    return float(number) * SCALE[unit[:1].lower()]


def pairs(netlist):
    """Wiring capacitance of an extracted netlist, in fF, summed by unordered net pair."""
    total = defaultdict(float)
    for line in open(netlist):
        fields = line.split()
        if len(fields) >= 4 and fields[0][0] in "Cc":
            a, b = sorted(fields[1:3])
            total[a, b] += farads(fields[3]) * 1e15
    return total


def main(netlist, nets):
    total = pairs(netlist)
    rows = sorted(total.items(), key=lambda item: -item[1])
    for (a, b), value in rows:
        if not nets or a in nets or b in nets:
            print(f"{a:>24} {b:<24} {value:8.2f}")


if __name__ == "__main__":
    main(sys.argv[1], set(sys.argv[2:]))
