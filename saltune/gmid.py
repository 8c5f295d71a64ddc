"""gm/ID tables of the kit's 1.8 V transistors, generated with ngspice."""

import os
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

from . import spice

TABLE_DIR = Path("build/gmid")

# DEVICES AND CONDITIONS
DEVICES = {
    "nfet_01v8_lvt": ("n", (0.15, 0.25, 0.5, 1.0, 2.0, 4.0)),
    "pfet_01v8_lvt": ("p", (0.35, 0.5, 1.0, 2.0, 4.0)),
    "nfet_01v8": ("n", (0.15, 0.25, 0.5, 1.0, 2.0, 4.0)),
    "pfet_01v8": ("p", (0.15, 0.25, 0.5, 1.0, 2.0, 4.0)),
}
CORNERS = {
    "tt": ("tt", 27.0),
    "ss_cold": ("ss", -40.0),
    "ff_hot": ("ff", 85.0),
}
WIDTH = 5.0           # um, one finger
VDS = (0.2, 0.9)      # V, tail-like and mid-supply
VGS_STEP = 0.01
VGS_MAX = 1.8
TRIODE_VDS = 1e-3
TRIODE_VGS = (0.5, 1.2, 0.01)
QUANTITIES = ("id", "gm", "gds", "cgg", "vth", "vdsat")


def _instance(device, index):
    return f"x{device}_{index}"


def _opvar(device, index, quantity):
    return f"@m.{_instance(device, index)}.msky130_fd_pr__{device}[{quantity}]"


def deck(corner, data_dir):
    """Netlist of one corner: every device and length in parallel, swept together."""
    section, temp = CORNERS[corner]
    lines = [f"gmid tables {corner}", f".lib {spice.kit_path(spice.COMBINED_LIB)} {section}", f".temp {temp}",
             ".option nopage", "vgn gn 0 0", "vgp gp 0 0", "vdn dn 0 0.9", "vdp dp 0 -0.9"]

    # DEVICE ARRAY
    for device, (polarity, lengths) in DEVICES.items():
        for index, length in enumerate(lengths):
            area = f"ad={0.29 * WIDTH:.4g} as={0.29 * WIDTH:.4g} pd={2 * WIDTH + 0.58:.4g} ps={2 * WIDTH + 0.58:.4g}"
            lines.append(f"{_instance(device, index)} d{polarity} g{polarity} 0 0 sky130_fd_pr__{device} "
                         f"W={WIDTH} L={length} {area}")

    # SWEEPS
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for polarity in ("n", "p"):
        sign = 1 if polarity == "n" else -1
        saves = [_opvar(d, i, q) for d, (pol, lengths) in DEVICES.items() if pol == polarity
                 for i in range(len(lengths)) for q in QUANTITIES]
        for vds in VDS:
            lines.append("save " + " ".join(saves))
            lines.append(f"alter vd{polarity} dc = {sign * vds}")
            lines.append(f"dc vg{polarity} 0 {sign * VGS_MAX} {sign * VGS_STEP}")
            lines.append(f"wrdata {data_dir}/{polarity}_{vds}.dat " + " ".join(saves))
        low, high, step = TRIODE_VGS
        lines.append("save " + " ".join(_opvar(d, i, "gds") for d, (pol, lengths) in DEVICES.items()
                                        if pol == polarity for i in range(len(lengths))))
        lines.append(f"alter vd{polarity} dc = {sign * TRIODE_VDS}")
        lines.append(f"dc vg{polarity} {sign * low} {sign * high} {sign * step}")
        lines.append(f"wrdata {data_dir}/{polarity}_triode.dat " + " ".join(
            _opvar(d, i, "gds") for d, (pol, lengths) in DEVICES.items() if pol == polarity
            for i in range(len(lengths))))
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def _read(path):
    with open(path) as handle:
        names = handle.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    return {name: data[:, k] for k, name in enumerate(names)}


def generate(corner, table_dir=TABLE_DIR):
    """Run one corner and write table_dir/CORNER.npz."""
    table_dir = Path(table_dir).resolve()
    table_dir.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory(dir=table_dir) as work:
        netlist = Path(work) / f"{corner}.sp"
        netlist.write_text(deck(corner, work))
        run = subprocess.run(["ngspice", "-b", str(netlist)], capture_output=True, text=True,
                             cwd=work, env={**os.environ, "SPICE_ASCIIRAWFILE": "1"})
        (table_dir / f"{corner}.log").write_text(run.stdout + run.stderr)
        if run.returncode != 0:
            raise RuntimeError(f"ngspice failed for {corner}, see {table_dir / (corner + '.log')}")

        tables = {}
        for device, (polarity, lengths) in DEVICES.items():
            tables[f"{device}.lengths"] = np.array(lengths)
            for vds in VDS:
                data = _read(Path(work) / f"{polarity}_{vds}.dat")
                sweep = np.abs(next(iter(data.values())))
                tables[f"{device}.vgs"] = sweep
                for quantity in QUANTITIES:
                    rows = [data[_opvar(device, i, quantity)] for i in range(len(lengths))]
                    values = np.array(rows)
                    if quantity in ("id", "vdsat", "vth"):
                        values = np.abs(values)
                    if quantity in ("id", "gm", "gds", "cgg"):
                        values = values / WIDTH
                    tables[f"{device}.{quantity}.{vds}"] = values
            data = _read(Path(work) / f"{polarity}_triode.dat")
            tables[f"{device}.triode_vgs"] = np.abs(next(iter(data.values())))
            tables[f"{device}.triode_gon"] = np.array(
                [data[_opvar(device, i, "gds")] for i in range(len(lengths))]) / WIDTH
    np.savez(table_dir / f"{corner}.npz", **tables)
    return table_dir / f"{corner}.npz"


# LOOKUP
class Table:
    """Per-micron device data of one corner, looked up by gm/ID or by VGS."""

    def __init__(self, arrays, corner="tt"):
        self.arrays = dict(arrays)
        self.corner = corner

    @classmethod
    def load(cls, corner="tt", table_dir=TABLE_DIR):
        path = Path(table_dir) / f"{corner}.npz"
        if not path.exists():
            raise FileNotFoundError(f"no gm/ID table {path}: run `python -m saltune.gmid` (make gmid) first")
        with np.load(path) as data:
            return cls({key: data[key] for key in data.files}, corner)

    def devices(self):
        return sorted({key.split(".")[0] for key in self.arrays})

    def _row(self, device, length, quantity, vds):
        if f"{device}.lengths" not in self.arrays:
            raise KeyError(f"unknown device {device!r}; the tables hold {', '.join(self.devices())}")
        lengths = self.arrays[f"{device}.lengths"]
        matches = np.flatnonzero(np.isclose(lengths, length))
        if matches.size == 0:
            raise KeyError(f"{device} has no table at L = {length} um; lengths are {list(lengths)}")
        key = f"{device}.{quantity}.{vds}"
        if key not in self.arrays:
            raise KeyError(f"no {quantity!r} at VDS = {vds} V for {device}")
        return self.arrays[key][matches[0]]

    def curve(self, device, length, quantity, vds=0.9):
        """VGS and one quantity; derived ones are gmid, intrinsic_gain, ft, overdrive and vgs."""
        vgs = self.arrays.get(f"{device}.vgs")
        if quantity == "gmid":
            values = self._row(device, length, "gm", vds) / self._row(device, length, "id", vds)
        elif quantity == "intrinsic_gain":
            values = self._row(device, length, "gm", vds) / self._row(device, length, "gds", vds)
        elif quantity == "ft":
            values = self._row(device, length, "gm", vds) / (2 * np.pi * self._row(device, length, "cgg", vds))
        elif quantity == "overdrive":
            values = vgs - self._row(device, length, "vth", vds)
        elif quantity == "vgs":
            self._row(device, length, "id", vds)
            values = vgs
        else:
            values = self._row(device, length, quantity, vds)
        return vgs, values

    def at_vgs(self, device, length, vgs, quantity, vds=0.9):
        sweep, values = self.curve(device, length, quantity, vds)
        return float(np.interp(vgs, sweep, values))

    def at_gmid(self, device, length, gmid, quantity, vds=0.9):
        """Quantity at a gm/ID, taken on the falling side of gm/ID above its peak."""
        sweep, ratio = self.curve(device, length, "gmid", vds)
        _, values = self.curve(device, length, quantity, vds)
        peak = int(np.nanargmax(ratio))
        falling = ratio[peak:][::-1]
        if not falling[0] <= gmid <= falling[-1]:
            raise ValueError(f"gm/ID = {gmid} is outside {falling[0]:.2f} to {falling[-1]:.2f} for {device} L = {length}")
        return float(np.interp(gmid, falling, values[peak:][::-1]))

    def on_conductance(self, device, length, vgs):
        """Triode conductance per um at VDS near 0 and VSB = 0."""
        if f"{device}.lengths" not in self.arrays:
            raise KeyError(f"unknown device {device!r}; the tables hold {', '.join(self.devices())}")
        lengths = self.arrays[f"{device}.lengths"]
        matches = np.flatnonzero(np.isclose(lengths, length))
        if matches.size == 0:
            raise KeyError(f"{device} has no triode table at L = {length} um")
        return float(np.interp(vgs, self.arrays[f"{device}.triode_vgs"],
                               self.arrays[f"{device}.triode_gon"][matches[0]]))


def main(argv=None):
    corners = (argv if argv else sys.argv[1:]) or list(CORNERS)
    for corner in corners:
        path = generate(corner)
        table = Table.load(corner)
        gmid = table.at_vgs("nfet_01v8_lvt", 0.15, 0.6, "gmid")
        print(f"{path}: nfet_01v8_lvt L=0.15 at VGS = 0.6 V has gm/ID = {gmid:.1f} /V")


if __name__ == "__main__":
    main()
