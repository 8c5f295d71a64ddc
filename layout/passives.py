import math

import gdstk

import devices

# LAYERS
LI, MET1, MET2, MET3, MET4, MET5 = (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (72, 20)
METALS = [LI, MET1, MET2, MET3, MET4, MET5]
TEXT = {LI: (67, 5), MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}
# cut between a metal and the next: layer, size, spacing, enclosure used here
CUTS = {LI: ((67, 44), 0.17, 0.19, 0.08), MET1: ((68, 44), 0.15, 0.17, 0.085),
        MET2: ((69, 44), 0.2, 0.2, 0.085), MET3: ((70, 44), 0.2, 0.2, 0.09),
        MET4: ((71, 44), 0.8, 0.8, 0.31)}
DNWELL, NWELL, TAP, NSDM, PSDM, LICON = (64, 18), (64, 20), (65, 44), (93, 44), (94, 20), (66, 44)


# DRAWING HELPERS
def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                             layer=layer[0], datatype=layer[1]))


def cuts(cell, layer, size, space, x0, y0, x1, y1):
    """An array of square cuts centred in a box."""
    pitch = size + space
    nx = max(1, int((x1 - x0 - size) / pitch + 1e-6) + 1)
    ny = max(1, int((y1 - y0 - size) / pitch + 1e-6) + 1)
    left = (x0 + x1 - (nx - 1) * pitch - size) / 2
    bottom = (y0 + y1 - (ny - 1) * pitch - size) / 2
    for i in range(nx):
        for j in range(ny):
            x, y = left + i * pitch, bottom + j * pitch
            rect(cell, layer, x, y, x + size, y + size)


def via(cell, x0, y0, x1, y1, bottom, top):
    """Pads on every metal from bottom to top over one box, with cut arrays between them."""
    x0, x1 = min(x0, x1), max(x0, x1)
    y0, y1 = min(y0, y1), max(y0, y1)
    first, last = METALS.index(bottom), METALS.index(top)
    for metal in METALS[first:last + 1]:
        rect(cell, metal, x0, y0, x1, y1)
    for metal in METALS[first:last]:
        layer, size, space, enclosure = CUTS[metal]
        cuts(cell, layer, size, space, x0 + enclosure, y0 + enclosure, x1 - enclosure, y1 - enclosure)


def label(cell, text, metal, x, y):
    layer, texttype = TEXT[metal]
    cell.add(gdstk.Label(text, (x, y), layer=layer, texttype=texttype))


def place(cell, child, x, y, rotation=0, x_reflection=False):
    cell.add(gdstk.Reference(child, (x, y), rotation=rotation, x_reflection=x_reflection))


# CAPACITOR ARRAY
# Both cint arrays in one 4 x 4 array. A units are XCP (top sm, bottom outp),
# B units XCN (top sp, bottom outn); both centroids sit at the array's centre.
PATTERN = ["ABBA", "BAAB", "BAAB", "ABBA"]  # rows from the bottom
UNIT = 30.46  # cint unit, W = L as in circuits/cint.spice
# Places are kept on the grid of a 30.6 um unit, whose met3 bottom plate is
# 32.46 x 31.0 um, so the plates sit 0.14 um apart further than that.
PLATE_W, PLATE_H = 32.46, 31.0
GAP = 4.5  # between plates: one 2 um bus, 1.45 um from the next unrelated capm (capm.11)
BUS = (GAP - 2.0) / 2  # bus offset in its gap
# The outer buses serve one row or column of units and are half as wide, so
# the net on three buses carries the same metal as the net on two.
BUS_W = [1.0, 2.0, 2.0, 2.0, 1.0]
# Row buses (met4, top plates): gap, net, bottom and top inside the gap. The
# middle gap holds one bus of each net, so sm and sp have three buses each,
# mirrored about the array's middle. A met4 line's capacitance is mostly
# fringe, about the same a unit length at 1 or 2 um width, so the nets match
# only when their bus lengths do.
ROW_BUSES = [(0, "sm", 1.75, 2.75), (1, "sp", 1.25, 3.25), (2, "sm", 0.8, 1.8),
             (2, "sp", 2.7, 3.7), (3, "sm", 1.25, 3.25), (4, "sp", 1.75, 2.75)]
PITCH_X, PITCH_Y = PLATE_W + GAP, PLATE_H + GAP
STRAP = (-1.235, -0.225)  # unit's met4 top-plate strap, x from its centre
CORE_W, CORE_H = 4 * PITCH_X + GAP, 4 * PITCH_Y + GAP


def unit_centre(column, row):
    return GAP + column * PITCH_X + PLATE_W / 2, GAP + row * PITCH_Y + PLATE_H / 2


def nearest(gap, bottom, row):
    """True when a bus of the gap below or above the row is the one nearest the row."""
    heights = [b0 for g, _, b0, _ in ROW_BUSES if g == gap]
    return (gap == row and bottom == max(heights)) or (gap == row + 1 and bottom == min(heights))


def capacitors():
    """The array with its met3 guard; the origin is the guard's lower-left corner."""
    # A 1 um met4 strap on the top plate in place of full cover: with met4 over
    # the whole plate, Magic's extraction adds met4-to-met3 overlap in parallel.
    # The generator's 30 um limit sits in its parameter check, which this call
    # does not pass through, so the unit keeps its 30.46 um.
    unit, _ = devices.draw("cint_unit", "sky130_fd_pr__cap_mim_m3_1", w=UNIT, l=UNIT,
                           ccov=1, top_metal_width=1.0)
    cell = gdstk.Cell("int2_capacitors")
    guard = 2.0
    ox = oy = guard  # core origin inside the guard
    for row, line in enumerate(PATTERN):
        for column, kind in enumerate(line):
            cx, cy = unit_centre(column, row)
            cx, cy = cx + ox, cy + oy
            place(cell, unit, cx, cy)

            # bottom plate to the column bus on the left (even) or right side
            left = (column % 2 == 0) == (kind == "A")
            side = -1 if left else 1
            rect(cell, MET3, cx + side * (PLATE_W / 2 - 0.5), cy - PLATE_H / 2, cx + side * (PLATE_W + GAP) / 2,
                 cy + PLATE_H / 2)

            # top plate to its net's bus in the gap below or above
            net = "sm" if kind == "A" else "sp"
            gap, y0, y1 = next((g, b0, b1) for g, n, b0, b1 in ROW_BUSES if n == net and nearest(g, b0, row))
            x0, x1 = cx + STRAP[0], cx + STRAP[1]
            end = oy + gap * PITCH_Y + (y1 if gap == row + 1 else y0)
            rect(cell, MET4, x0, cy + (15.0 if gap == row + 1 else -15.0), x1, end)

    # column buses (met3, bottom plates): even ones outp, odd ones outn; they
    # leave through the bottom of the guard to collectors on met2
    collector = {"outp": oy - 6.0, "outn": oy - 9.0}
    for index, bus in enumerate(BUS_W):
        net = "outp" if index % 2 == 0 else "outn"
        x = ox + index * PITCH_X + (GAP - bus) / 2
        rect(cell, MET3, x, collector[net] - 1.0, x + bus, oy + CORE_H - 1.0)
        via(cell, x, collector[net] - 1.0, x + bus, collector[net] + 1.0, MET2, MET3)
    width = 2 * guard + CORE_W
    for net, y in collector.items():
        rect(cell, MET2, ox + BUS, y - 1.0, width + 2.0, y + 1.0)

    # row buses joined by two spines on the right; sp crosses the sm spine on met5
    sm_x, sp_x = width + 1.0, width + 6.0
    for gap, net, y0, y1 in ROW_BUSES:
        y0, y1 = oy + gap * PITCH_Y + y0, oy + gap * PITCH_Y + y1
        if net == "sm":
            rect(cell, MET4, ox, y0, sm_x + 2.0, y1)
        else:
            middle = (y0 + y1) / 2
            rect(cell, MET4, ox, y0, sm_x - 1.0, y1)
            via(cell, sm_x - 2.6, middle - 0.8, sm_x - 1.0, middle + 0.8, MET4, MET5)
            rect(cell, MET5, sm_x - 2.6, middle - 0.8, sp_x + 1.8, middle + 0.8)
            via(cell, sp_x + 0.2, middle - 0.8, sp_x + 1.8, middle + 0.8, MET4, MET5)
    top = oy + CORE_H
    rect(cell, MET4, sm_x, oy + ROW_BUSES[0][2], sm_x + 2.0, top)
    rect(cell, MET4, sp_x, oy + PITCH_Y + ROW_BUSES[1][2], sp_x + 2.0, top)

    # guard ring; its bottom side is cut where the column buses leave and
    # joined again on met2
    height = 2 * guard + CORE_H
    rect(cell, MET3, 0, 0, guard, height)
    rect(cell, MET3, width - guard, 0, width, height)
    rect(cell, MET3, 0, height - guard, width, height)
    ends = [0] + [ox + index * PITCH_X + BUS + x for index in range(5) for x in (-1.0, 3.0)] + [width]
    for x0, x1 in zip(ends[::2], ends[1::2]):
        rect(cell, MET3, x0, 0, x1, guard)
        via(cell, x0 + 0.2, 0.2, x1 - 0.2, guard - 0.2, MET2, MET3)
    rect(cell, MET2, 0.2, 0.2, width - 0.2, guard - 0.2)

    pins = {"sm": (sm_x, top, sm_x + 2.0), "sp": (sp_x, top, sp_x + 2.0),
            "outp": collector["outp"], "outn": collector["outn"], "size": (width, height)}
    return cell, pins


# BRANCH RESISTORS
# 29 bars of 2.85 x 30 um in one guard ring, numbered from -14 to 14. The
# four chains have their centroids exactly at bar 0: R1P on +-5 and +-13, R1N
# on +-7 and +-12 (second moments 194 and 193), R2N mirrors R2P. Dummies at
# both ends and in the centre.
ROW = ("D 1P 1N 2N 2N 2P 2P 1N 2N 1P 2P 2P 2P 2P D 2N 2N 2N 2N 1P 2P 1N 2N 2N 2P 2P 1N 1P D").split()
BAR_PITCH = 3.33
HEAD = 16.0  # head centre above and below the row's centre
TRACKS = {"1P": 0, "1N": 1, "2P": 2, "2N": 3}  # track order from the row outwards, on both sides
TRACK_Y0, TRACK_PITCH, TRACK_W = 19.0, 1.2, 0.6
RING_X = 48.61  # guard ring's side, centre line


def track_y(chain, side):
    return side * (TRACK_Y0 + TRACK_PITCH * TRACKS[chain])


def resistors(right):
    """The branch's resistor row, centred on the origin, with its wiring.

    Every chain starts at ap or an (R1 on its top head, R2 on its bottom head)
    and runs through its bars from left to right, alternating sides, so it ends
    on a top head. The ends run on their top tracks to x = right[chain].
    """
    row, _ = devices.draw("sw2r_resistors", "sky130_fd_pr__res_high_po_2p85", l=30, nx=len(ROW))
    cell = gdstk.Cell("int2_resistors")
    place(cell, row, 0, 0)
    x_of = {index: (index - len(ROW) // 2) * BAR_PITCH for index in range(len(ROW))}
    inputs = {"P": -51.0, "N": -53.0}  # ap and an, met3 verticals left of the row

    for index, chain in enumerate(ROW):
        x = x_of[index]
        if chain == "D":
            # dummy shorted to the guard ring (vss) at both heads
            for side in (1, -1):
                rect(cell, LI, x - 0.3, side * 16.9, x + 0.3, side * 17.65)

    for chain in TRACKS:
        bars = [x_of[index] for index, name in enumerate(ROW) if name == chain]
        start = 1 if chain[0] == "1" else -1
        # one segment per link: link k lies on the start side for even k
        segments = {1: [], -1: []}
        segments[start].append((inputs[chain[1]], bars[0]))
        for k in range(len(bars) - 1):
            side = -start if k % 2 == 0 else start
            segments[side].append((bars[k], bars[k + 1]))
        segments[1].append((bars[-1], right[chain]))
        for side, spans in segments.items():
            y = track_y(chain, side)
            for x0, x1 in spans:
                rect(cell, MET2, x0 - 0.3, y - TRACK_W / 2, x1 + 0.3, y + TRACK_W / 2)
        for x in bars:
            for side in (1, -1):
                y = track_y(chain, side)
                rect(cell, MET1, x - 0.25, side * HEAD, x + 0.25, y)
                via(cell, x - 0.25, y - 0.3, x + 0.25, y + 0.3, MET1, MET2)

    # ap and an: from the R1 start on top to the R2 start below
    for polarity, x in inputs.items():
        top, bottom = track_y("1" + polarity, 1), track_y("2" + polarity, -1)
        rect(cell, MET3, x - 0.4, bottom - 0.4, x + 0.4, top + 0.4)
        for y in (top, bottom):
            via(cell, x - 0.4, y - 0.3, x + 0.4, y + 0.3, MET2, MET3)

    # guard ring to met1 on both sides
    for x in (-RING_X, RING_X):
        via(cell, x - 0.165, -16.0, x + 0.165, 16.0, LI, MET1)

    pins = {"ap": (inputs["P"], track_y("2P", -1)), "an": (inputs["N"], track_y("2N", -1)),
            "vss": [(-RING_X, -16.0, 16.0), (RING_X, -16.0, 16.0)]}
    for chain in TRACKS:
        pins["e" + chain[0] + chain[1].lower()] = (right[chain], track_y(chain, 1))
    return cell, pins


# BRANCH GATES
# One column a transmission gate: the NMOS at y = 0 in the deep n-well, the
# PMOS above it in the vcm n-well. Terminal a (resistor end) joins in the
# middle band, terminal b (summing node) on a met4 riser at the right, and
# the two gate drops on met4 at the left come down from the phase bundle.
PMOS_Y = 19.0
N_B, N_VCM, N_A = (-7.4, -6.8), (-6.6, -6.0), (6.8, 7.4)  # met2, met1, met2
P_A, P_VCM, P_B = (12.0, 12.6), (12.4, 13.0), (25.6, 26.2)  # met2, met1, met2
RISER, N_DROP, P_DROP = (2.5, 3.3), (-3.3, -2.5), (-4.8, -4.0)  # met4, x from the column's centre
SHIELD = (-0.4, 0.4)  # met4, vss
COLUMN = (-5.5, 4.0)  # x extent, so columns abut at a 9.5 um pitch
E_LINES = {"e1p": 8.6, "e1n": 9.8, "e2p": 11.0, "e2n": 12.2}  # met3
PHASES = {"p1": 28.1, "p1b": 29.3, "p2": 30.5, "p2b": 31.7}  # met3
SHIELDS = (26.9, 32.9)  # vss, met3


def boxes(cell, layer):
    found = []
    for polygon in cell.get_polygons(layer=layer[0], datatype=layer[1]):
        (x0, y0), (x1, y1) = polygon.bounding_box()
        found.append((x0, y0, x1, y1))
    return found


def device(cell, mos, y, a_bar, b_bar, vcm_line):
    """Places one generator MOS at (0, y) and draws its combs, gate and body ties."""
    place(cell, mos, 0, y)
    met1 = boxes(mos, MET1)
    strips = sorted((b for b in met1 if b[3] - b[1] > 1.0), key=lambda b: b[0])
    pads = [b for b in met1 if b[3] - b[1] <= 1.0]
    reach = strips[-1][2] + 0.015

    # source and drain combs: a on the even strips, b on the odd ones
    for index, (x0, y0, x1, y1) in enumerate(strips):
        x = (x0 + x1) / 2
        via(cell, x - 0.13, y + y0 + 0.2, x + 0.13, y + y1 - 0.2, MET1, MET2)
        bar = a_bar if index % 2 == 0 else b_bar
        end = y + y0 + 0.2 if bar[0] > y else y + y1 - 0.2
        rect(cell, MET2, x - 0.13, end, x + 0.13, bar[0] if bar[0] > y else bar[1])
    rect(cell, MET2, -reach, a_bar[0], reach, a_bar[1])
    rect(cell, MET2, -reach, b_bar[0], RISER[1], b_bar[1])

    # gate: top and bottom pads joined round the left side, then a tab
    side = strips[0][0] - 0.015 - 0.16
    for top in (True, False):
        row = [b for b in pads if (b[1] > 0) == top]
        rect(cell, MET1, side - 0.25, y + row[0][1], max(b[2] for b in row), y + row[0][3])
    low = min(b[1] for b in pads)
    high = max(b[3] for b in pads)
    rect(cell, MET1, side - 0.25, y + low, side, y + high)
    drop = N_DROP if vcm_line == N_VCM else P_DROP
    rect(cell, MET1, drop[0], y - 0.3, side, y + 0.3)
    via(cell, drop[0], y - 0.45, drop[1], y + 0.45, MET1, MET4)

    # body: the guard ring's lower side to the vcm line
    ring = min((b for b in boxes(mos, LI) if b[2] - b[0] > 1.0), key=lambda b: b[1])
    half = (ring[2] - ring[0]) / 2 - 0.4
    via(cell, -half, y + ring[1] - 0.08, half, y + ring[3] + 0.08, LI, MET1)
    rect(cell, MET1, -0.3, vcm_line[1], 0.3, y + ring[1])


def column(name, nmos, pmos, nmos_phase, pmos_phase, b_line=None):
    """One transmission gate; b_line names the e-line that a parking gate's b joins."""
    cell = gdstk.Cell(name)
    device(cell, nmos, 0, N_A, N_B, N_VCM)
    device(cell, pmos, PMOS_Y, P_A, P_B, P_VCM)
    for low, high in (N_VCM, P_VCM):
        rect(cell, MET1, COLUMN[0], low, COLUMN[1], high)

    # a: NMOS a-bar to PMOS a-bar through the e-lines
    rect(cell, MET2, -0.3, N_A[0], 0.3, P_A[1])

    # b: riser from the NMOS b-bar to the PMOS b-bar
    for low, high in (N_B, P_B):
        via(cell, RISER[0], low, RISER[1], high, MET2, MET4)
    bottom = N_B[0] if b_line else -11.0
    rect(cell, MET4, RISER[0], bottom, RISER[1], P_B[1])
    if b_line:
        y = E_LINES[b_line]
        via(cell, RISER[0], y - 0.3, RISER[1], y + 0.3, MET3, MET4)

    # gate drops to the bundle
    for (x0, x1), y0, phase in ((N_DROP, 0, nmos_phase), (P_DROP, PMOS_Y, pmos_phase)):
        y = PHASES[phase]
        rect(cell, MET4, x0, y0 - 0.45, x1, y + 0.3)
        via(cell, x0, y - 0.3, x1, y + 0.3, MET3, MET4)

    # vss shield between the drops and the riser, down from the bundle's shields
    rect(cell, MET4, SHIELD[0], -1.0, SHIELD[1], SHIELDS[1] + 0.3)
    for y in SHIELDS:
        via(cell, SHIELD[0], y - 0.3, SHIELD[1], y + 0.3, MET3, MET4)
    return cell


def gates():
    """The six gates of the branch, p side on the left, mirrored n side on the right."""
    main_n, _ = devices.draw("tgate_nmos", "sky130_fd_pr__nfet_01v8_lvt", w=9.425, l=0.15, nf=4)
    main_p, _ = devices.draw("tgate_pmos", "sky130_fd_pr__pfet_01v8_lvt", w=9.45, l=0.35, nf=2)
    park_n, _ = devices.draw("park_nmos", "sky130_fd_pr__nfet_01v8_lvt", w=1.3, l=0.15, nf=1)
    park_p, _ = devices.draw("park_pmos", "sky130_fd_pr__pfet_01v8_lvt", w=1.3, l=0.35, nf=1)
    g1 = column("int2_gate1", main_n, main_p, "p1", "p1b")
    g2 = column("int2_gate2", main_n, main_p, "p2", "p2b")
    k1 = column("int2_park1", park_n, park_p, "p2", "p2b", b_line="e1n")
    k2 = column("int2_park2", park_n, park_p, "p1", "p1b", b_line="e2n")

    # columns from the left: XG2P XG1P XK1 | XK2 XG1N XG2N; a (e-line) of each
    cell = gdstk.Cell("int2_gates")
    pitch = COLUMN[1] - COLUMN[0]
    order = [(g2, "e2p", False), (g1, "e1p", False), (k1, "e1p", False),
             (k2, "e2p", True), (g1, "e1n", True), (g2, "e2n", True)]
    centres = []
    for index, (child, line, mirrored) in enumerate(order):
        x = index * pitch + (COLUMN[1] if mirrored else -COLUMN[0])
        place(cell, child, x, 0, rotation=math.pi if mirrored else 0, x_reflection=mirrored)
        centres.append(x)
        y = E_LINES[line]
        via(cell, x - 0.4, y - 0.3, x + 0.4, y + 0.3, MET2, MET3)
    width = len(order) * pitch
    axis = width / 2

    # e-lines from the left edge to their last tap
    last = {"e1p": centres[2], "e1n": centres[4], "e2p": centres[3], "e2n": centres[5]}
    last["e1n"] = max(last["e1n"], centres[2] + RISER[1])
    for line, y in E_LINES.items():
        rect(cell, MET3, -3.0, y - 0.3, last[line] + 0.4, y + 0.3)

    # phase bundle between vss shields, all across the block
    for y in list(PHASES.values()) + list(SHIELDS):
        rect(cell, MET3, -3.0, y - 0.3, width + 5.0, y + 0.3)

    # summing nodes: the two p-side risers (sm), the two n-side ones (sp)
    for name, pair in (("sm", centres[:2]), ("sp", centres[4:])):
        xs = [x + (-RISER[1] if x > axis else RISER[0]) for x in pair]
        rect(cell, MET4, min(xs), -11.0, max(xs) + RISER[1] - RISER[0], -9.0)

    # deep n-well with its n-well ring and n-tap ring (vdd)
    dn = (1.0, -8.0, width - 1.0, 8.0)
    rect(cell, DNWELL, *dn)
    x0, y0, x1, y1 = dn
    for inner in ((x0 - 0.4, y0 - 0.4, x0 + 1.03, y1 + 0.4), (x1 - 1.03, y0 - 0.4, x1 + 0.4, y1 + 0.4),
                  (x0 - 0.4, y0 - 0.4, x1 + 0.4, y0 + 1.03), (x0 - 0.4, y1 - 1.03, x1 + 0.4, y1 + 0.4)):
        rect(cell, NWELL, *inner)
    e0, f0, e1, f1 = x0 - 0.03, y0 - 0.03, x1 + 0.03, y1 + 0.03  # tap ring's centre line
    for bx0, by0, bx1, by1 in ((e0, f0, e1, f0), (e0, f1, e1, f1), (e0, f0, e0, f1), (e1, f0, e1, f1)):
        rect(cell, TAP, bx0 - 0.185, by0 - 0.185, bx1 + 0.185, by1 + 0.185)
        rect(cell, NSDM, bx0 - 0.31, by0 - 0.31, bx1 + 0.31, by1 + 0.31)
        rect(cell, LI, bx0 - 0.085, by0 - 0.085, bx1 + 0.085, by1 + 0.085)
        horizontal = by0 == by1
        cuts(cell, LICON, 0.17, 0.17, bx0 - 0.085 + (0.3 if horizontal else 0), by0 - 0.085 + (0 if horizontal else 0.3),
             bx1 + 0.085 - (0.3 if horizontal else 0), by1 + 0.085 - (0 if horizontal else 0.3))
    via(cell, e0 + 2.0, f0 - 0.165, e1 - 2.0, f0 + 0.165, LI, MET1)

    # PMOS n-well, tapped to vcm by the gates' own rings
    rect(cell, NWELL, 3.0, 12.9, width - 3.0, 25.1)

    # vcm lines joined at both ends
    for x in (-1.5, width + 0.9):
        rect(cell, MET1, x, N_VCM[0], x + 0.6, P_VCM[1])
    for low, high in (N_VCM, P_VCM):
        rect(cell, MET1, -1.5, low, width + 1.5, high)

    pins = {"width": width, "e": {line: (-3.0, y) for line, y in E_LINES.items()},
            "phase": {name: (width + 5.0, y) for name, y in PHASES.items()}, "shields": SHIELDS,
            "sm": (centres[0] + RISER[0], centres[1] + RISER[1], -11.0),
            "sp": (centres[5] - RISER[1], centres[4] - RISER[0], -11.0),
            "vdd": (e0 + 2.0, f0 - 0.165, e1 - 2.0, f0 + 0.165), "vcm": (-1.5, N_VCM[0], -0.9, P_VCM[1])}
    return cell, pins
