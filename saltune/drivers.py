"""Sizing of the final phase drivers of the nonoverlap block."""

import math

# Transmission gates on each phase pair, from the sizing report (um): the
# connecting gates of Rin, RQ, R3 and R2, then the four parking gates
PHASE_GATES_N_UM = (75.3, 75.3, 53.3, 53.3, 37.7, 37.7, 37.7, 37.7, 1.3, 1.3, 1.3, 1.3)
PHASE_GATES_P_UM = (37.6, 37.6, 26.6, 26.6, 18.9, 18.9, 18.9, 18.9, 1.3, 1.3, 1.3, 1.3)

# DEVICE FIGURES
# Read from an ngspice tt run at 1.8 V and 27 C: gate charge of a tgate with
# its channel at vcm for a full 0 to 1.8 V swing, and 10-90 % edges of an
# nfet_01v8 / pfet_01v8 inverter (L = 0.15) into 1 pF, taken as 2.2 R C.
GATE_FF_PER_UM_N = 1.04     # nfet_01v8_lvt, L = 0.15, gate on p1/p2
GATE_FF_PER_UM_P = 1.36     # pfet_01v8_lvt, L = 0.35, gate on p1b/p2b
R_OHM_UM_N = 1600.0         # nfet_01v8 pull-down
R_OHM_UM_P = 5250.0         # pfet_01v8 pull-up

WIRE_FF = 60.0              # 600 um of met2 per phase net at 0.1 fF/um
EDGE_NS = 0.12              # 10-90 % target at the gates
GRID_UM = 0.5


def gate_load_ff(widths_um, ff_per_um, wire_ff=WIRE_FF):
    if any(width <= 0 for width in widths_um):
        raise ValueError("gate widths must be positive")
    if ff_per_um <= 0 or wire_ff < 0:
        raise ValueError("capacitance figures must be positive")
    return sum(widths_um) * ff_per_um + wire_ff


def size_driver(load_ff, edge_ns=EDGE_NS):
    """NMOS and PMOS widths (um) that give a 10-90 % edge of edge_ns into load_ff."""
    if load_ff <= 0 or edge_ns <= 0:
        raise ValueError("load and edge time must be positive")
    resistance = edge_ns * 1e-9 / (2.2 * load_ff * 1e-15)
    wn = math.ceil(R_OHM_UM_N / resistance / GRID_UM) * GRID_UM
    wp = math.ceil(R_OHM_UM_P / resistance / GRID_UM) * GRID_UM
    return wn, wp


def phase_drivers(gates_n_um=PHASE_GATES_N_UM, gates_p_um=PHASE_GATES_P_UM, edge_ns=EDGE_NS,
                  wire_ff=WIRE_FF):
    """Load and driver widths of the true net (NMOS gates) and the bar net (PMOS gates)."""
    result = {}
    for net, gates_um, ff_per_um in (("p", gates_n_um, GATE_FF_PER_UM_N), ("pb", gates_p_um, GATE_FF_PER_UM_P)):
        load = gate_load_ff(gates_um, ff_per_um, wire_ff)
        wn, wp = size_driver(load, edge_ns)
        result[net] = {"load_ff": load, "wn_um": wn, "wp_um": wp}
    return result


def report_lines(gates_n_um=PHASE_GATES_N_UM, gates_p_um=PHASE_GATES_P_UM, edge_ns=EDGE_NS,
                 wire_ff=WIRE_FF):
    drivers = phase_drivers(gates_n_um, gates_p_um, edge_ns, wire_ff)
    lines = [f"Phase drivers: {len(gates_n_um)} gates per phase, {sum(gates_n_um):.1f} um NMOS and "
             f"{sum(gates_p_um):.1f} um PMOS, {wire_ff:.0f} fF wire, {edge_ns * 1e3:.0f} ps 10-90 % target",
             f"{'net':<10}{'load fF':>9}{'Wn um':>8}{'Wp um':>8}"]
    for net, label in (("p", "p1, p2"), ("pb", "p1b, p2b")):
        row = drivers[net]
        lines.append(f"{label:<10}{row['load_ff']:>9.0f}{row['wn_um']:>8.1f}{row['wp_um']:>8.1f}")
    return lines


if __name__ == "__main__":
    print("\n".join(report_lines()))
