"""int1's output common mode at the phase edges and its op-amp's headroom there."""

import numpy as np

from . import transient

# Op-amp devices in the signal path: instance, kit model.
DEVICES = {
    "xm0": "nfet_01v8",
    "xm1": "nfet_01v8_lvt",
    "xm2": "nfet_01v8_lvt",
    "xm3a": "pfet_01v8_lvt",
    "xm4a": "pfet_01v8_lvt",
    "xm3b": "pfet_01v8_lvt",
    "xm4b": "pfet_01v8_lvt",
    "xm5": "pfet_01v8_lvt",
    "xm6": "pfet_01v8_lvt",
    "xm9": "nfet_01v8",
    "xm10": "nfet_01v8",
}


def _vector(amplifier, device):
    return f"@m.{amplifier}.{device}.msky130_fd_pr__{DEVICES[device]}"


def saves(amplifier="xdut.x1.xa"):
    return [f"{_vector(amplifier, device)}[{field}]" for device in DEVICES for field in ("vds", "vdsat")]


def probes(amplifier="xdut.x1.xa"):
    """VDS beyond VDSAT of each device, as a magnitude so that one sign
    serves both kinds, and int1's absolute output common mode."""
    found = [("cm1", "(v(xdut.bpp) + v(xdut.bpn)) / 2")]
    for device in DEVICES:
        vector = _vector(amplifier, device)
        found.append((f"hr_{device}", f"abs({vector}[vds]) - abs({vector}[vdsat])"))
    return found


def spikes(time, value, start, stop):
    """Highest and lowest excursion of value from its own period average
    over [start, stop]."""
    grid, average = transient.period_average(time, value)
    inside = (time >= start) & (time <= stop)
    if not inside.any() or start < grid[0] or stop > grid[-1]:
        raise ValueError(f"window [{start:g}, {stop:g}] s lies outside the averaged record")
    excursion = value[inside] - np.interp(time[inside], grid, average)
    return float(excursion.max()), float(excursion.min())


def headroom(time, value, start, stop):
    """Least headroom over [start, stop], and the least of its period average."""
    grid, average = transient.period_average(time, value)
    inside = (time >= start) & (time <= stop)
    within = (grid >= start) & (grid <= stop)
    if not inside.any() or not within.any():
        raise ValueError(f"window [{start:g}, {stop:g}] s lies outside the record")
    return float(value[inside].min()), float(average[within].min())
