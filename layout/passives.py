"""Capacitor array, branch resistors and branch gates of int2, with the drawing helpers of the top cell."""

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
DNWELL, NWELL, TAP, NSDM, LICON = (64, 18), (64, 20), (65, 44), (93, 44), (66, 44)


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
PLATE_W, PLATE_H = 32.46, 31.0  # unit's met3 bottom plate
GAP = 4.5  # between plates: one 2 um bus, 1.45 um from the next unrelated capm (capm.11)
BUS = (GAP - 2.0) / 2  # bus offset in its gap
PITCH_X, PITCH_Y = PLATE_W + GAP, PLATE_H + GAP
STRAP = (-1.735, 0.275)  # unit's met4 top-plate strap, x from its centre
CORE_W, CORE_H = 4 * PITCH_X + GAP, 4 * PITCH_Y + GAP


def unit_centre(column, row):
    return GAP + column * PITCH_X + PLATE_W / 2, GAP + row * PITCH_Y + PLATE_H / 2


def capacitors():
    """The array with its met3 guard; the origin is the guard's lower-left corner."""
    # A 2 um met4 strap on the top plate in place of full cover: with met4 over
    # the whole plate, Magic's extraction adds met4-to-met3 overlap in parallel.
    unit, _ = devices.draw("cint_unit", "sky130_fd_pr__cap_mim_m3_1", w=30.6, l=30.6,
                           ccov=1, top_metal_width=2.0)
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
            if left:
                rect(cell, MET3, cx - PLATE_W / 2, cy - PLATE_H / 2, cx - PLATE_W / 2 - BUS - 0.5, cy + PLATE_H / 2)
            else:
                rect(cell, MET3, cx + PLATE_W / 2, cy - PLATE_H / 2, cx + PLATE_W / 2 + BUS + 0.5, cy + PLATE_H / 2)

            # top plate to the row bus below (even) or above
            down = (row % 2 == 0) == (kind == "A")
            x0, x1 = cx + STRAP[0], cx + STRAP[1]
            if down:
                rect(cell, MET4, x0, cy - 15.0, x1, cy - PLATE_H / 2 - BUS - 0.5)
            else:
                rect(cell, MET4, x0, cy + 15.0, x1, cy + PLATE_H / 2 + BUS + 0.5)

    # column buses (met3, bottom plates): even ones outp, odd ones outn; they
    # leave through the bottom of the guard to collectors on met2
    collector = {"outp": oy - 6.0, "outn": oy - 9.0}
    for index in range(5):
        net = "outp" if index % 2 == 0 else "outn"
        x = ox + index * PITCH_X + BUS
        rect(cell, MET3, x, collector[net] - 1.0, x + 2.0, oy + CORE_H - 1.0)
        via(cell, x, collector[net] - 1.0, x + 2.0, collector[net] + 1.0, MET2, MET3)
    width = 2 * guard + CORE_W
    for net, y in collector.items():
        rect(cell, MET2, ox + BUS, y - 1.0, width + 10.0, y + 1.0)

    # row buses (met4, top plates): even ones sm, odd ones sp, joined by two
    # spines on the right; sp crosses the sm spine on met5
    sm_x, sp_x = width + 1.0, width + 6.0
    for index in range(5):
        y = oy + index * PITCH_Y + BUS
        if index % 2 == 0:
            rect(cell, MET4, ox, y, sm_x + 2.0, y + 2.0)
        else:
            rect(cell, MET4, ox, y, sm_x - 1.0, y + 2.0)
            via(cell, sm_x - 2.6, y + 0.2, sm_x - 1.0, y + 1.8, MET4, MET5)
            rect(cell, MET5, sm_x - 2.6, y + 0.2, sp_x + 1.6, y + 1.8)
            via(cell, sp_x, y + 0.2, sp_x + 1.6, y + 1.8, MET4, MET5)
    top = oy + CORE_H
    rect(cell, MET4, sm_x, oy + BUS, sm_x + 2.0, top)
    rect(cell, MET4, sp_x, oy + PITCH_Y + BUS + 0.2, sp_x + 1.6, top)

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

    pins = {"sm": (sm_x, top, sm_x + 2.0), "sp": (sp_x, top, sp_x + 1.6),
            "outp": collector["outp"], "outn": collector["outn"], "size": (width, height),
            "guard": (0, height - guard, width, height)}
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
    on a top head. The ends run on their top tracks to x = right.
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
        segments[1].append((bars[-1], right))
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
        pins["e" + chain[0] + chain[1].lower()] = (right, track_y(chain, 1))
    return cell, pins
