import sys
from pathlib import Path

import gdstk

import passives
from passives import LI, LICON, MET1, MET2, MET3, MET4, NSDM, NWELL, PSDM, TAP, cuts, label, place, rect, via

try:
    import amplifier
except ImportError:
    amplifier = None

# FLOORPLAN
# Capacitors lower left, amplifier lower right, resistor row and gates above;
# the summing nodes run in the channel between capacitors and amplifier.
HEIGHT = 226.0
CAPS = (8.0, 18.0)  # guard's lower-left corner
AMP = (182.0, 20.0)  # lower-left corner of the amplifier's 130 x 130 um place
AMP_SIZE = 130.0
MARGIN = 8.0  # from the amplifier's right side to the cell's edge
ROW = (63.0, 193.5)  # centre of the resistor row
GATES = (139.5, 184.0)
RAIL = 3.0  # width of both rings and of the vdd rail, met1 and met2
VDD_RING, VSS_RING = 0.0, 4.0  # inset of each ring from the cell's edge
VCM_X, VBN_X = 175.0, 178.0  # channel verticals, met3, 0.8 um wide
VCM_TURN = 170.0  # vcm leaves the channel for the gates here
E_X = {"1P": 116.0, "1N": 119.0, "2P": 122.0, "2N": 125.0}  # resistor ends down to the gates, met3
AMP_PINS = {"sp", "sm", "aop", "aon", "outp", "outn", "vcm", "vbn", "vdd", "vss"}
VSS_TAB = 20.0  # left side of the vss tab to the bottom edge
PHASE_X = {"p1": 57.8, "p1b": 59.0, "p2": 60.2, "p2b": 61.4}  # bundle risers to the top edge, gates' x


def tie(cell, x0, y0, x1, y1, implant):
    rect(cell, TAP, x0, y0, x1, y1)
    rect(cell, implant, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    cuts(cell, LICON, 0.17, 0.17, x0 + 0.12, y0 + 0.12, x1 - 0.12, y1 - 0.12)
    via(cell, x0, y0, x1, y1, LI, MET1)


def ring(cell, inset, width, height, implant):
    """A ring of met1 and met2, RAIL wide, with a tap strip along its middle."""
    outer = (inset, inset, width - inset, height - inset)
    inner = (inset + RAIL, inset + RAIL, width - inset - RAIL, height - inset - RAIL)
    x0, y0, x1, y1 = outer
    sides = [(x0, y0, x1, inner[1]), (x0, inner[3], x1, y1), (x0, y0, inner[0], y1), (inner[2], y0, x1, y1)]
    for sx0, sy0, sx1, sy1 in sides:
        rect(cell, MET1, sx0, sy0, sx1, sy1)
        rect(cell, MET2, sx0, sy0, sx1, sy1)
    for sx0, sy0, sx1, sy1 in sides[:2]:
        via(cell, sx0 + RAIL, sy0 + 0.3, sx1 - RAIL, sy1 - 0.3, MET1, MET2)
        tie(cell, sx0 + 1.0, sy0 + 1.0, sx1 - 1.0, sy1 - 1.0, implant)
    for sx0, sy0, sx1, sy1 in sides[2:]:
        via(cell, sx0 + 0.3, sy0 + RAIL, sx1 - 0.3, sy1 - RAIL, MET1, MET2)
        tie(cell, sx0 + 1.0, sy0 + 2.0, sx1 - 1.0, sy1 - 2.0, implant)


def amplifier_pins(wanted):
    """The amplifier cell and one pin box a net, in top-cell coordinates."""
    if not wanted:
        return None, {}
    if amplifier is None:
        print("int2: layout/amplifier.py is missing, its place is left empty", file=sys.stderr)
        return None, {}
    cell, pins = amplifier.draw()
    missing = sorted(AMP_PINS - set(pins))
    if missing:
        print(f"int2: int2_amplifier has no pin {', '.join(missing)}, its place is left empty", file=sys.stderr)
        return None, {}
    (x0, y0), (x1, y1) = cell.bounding_box()
    if x1 - x0 > AMP_SIZE or y1 - y0 > AMP_SIZE:
        raise SystemExit(f"int2_amplifier is {x1 - x0:.1f} x {y1 - y0:.1f} um, over its {AMP_SIZE:.0f} um place")
    boxes = {}
    for net, shapes in pins.items():
        layer, datatype, bx0, by0, bx1, by1 = shapes[0]
        boxes[net] = ((layer, datatype), AMP[0] + bx0, AMP[1] + by0, AMP[0] + bx1, AMP[1] + by1)
    return cell, boxes


def build(with_amplifier=True):
    top = gdstk.Cell("int2")
    caps, cp = passives.capacitors()
    row, rp = passives.resistors({chain: x + 0.4 - ROW[0] for chain, x in E_X.items()})
    gates, gp = passives.gates()
    amp, ap = amplifier_pins(with_amplifier)
    place(top, caps, *CAPS)
    place(top, row, *ROW)
    place(top, gates, *GATES)
    if amp is not None:
        place(top, amp, *AMP)
    width = AMP[0] + (amp.bounding_box()[1][0] if amp is not None else AMP_SIZE) + MARGIN

    # RINGS
    # vdd outside over an n-well tie, vss inside over a substrate tie; vss
    # reaches the bottom edge on a met3 tab over the vdd ring.
    rect(top, NWELL, 0, 0, width, RAIL)
    rect(top, NWELL, 0, HEIGHT - RAIL, width, HEIGHT)
    rect(top, NWELL, 0, 0, RAIL, HEIGHT)
    rect(top, NWELL, width - RAIL, 0, width, HEIGHT)
    ring(top, VDD_RING, width, HEIGHT, NSDM)
    ring(top, VSS_RING, width, HEIGHT, PSDM)
    inside = VSS_RING + RAIL  # inner edge of the vss ring
    tab = (VSS_TAB, VSS_TAB + RAIL)
    rect(top, MET3, tab[0], 0, tab[1], inside)
    via(top, tab[0], VSS_RING + 0.3, tab[1], inside - 0.3, MET2, MET3)
    label(top, "vss", MET3, sum(tab) / 2, 0.5)

    # capacitor guard to the bottom of the vss ring
    gx = CAPS[0]
    rect(top, MET3, gx, VSS_RING + 0.5, gx + 2.0, CAPS[1] + 2.0)
    via(top, gx, VSS_RING + 0.5, gx + 2.0, inside - 0.5, MET2, MET3)

    # resistor ring: left strap to the left of the vss ring, right strap to its top
    rx, ry = ROW
    left, right = rp["vss"]
    rect(top, MET1, inside - 0.5, ry - 0.5, rx + left[0] + 0.165, ry + 0.5)
    rect(top, MET1, rx + right[0] - 0.3, ry + right[2] - 0.5, rx + right[0] + 0.3, HEIGHT - inside + 0.5)

    # BRANCH INPUTS
    # Both enter on met3 over the rings; ap drops to met2 inside the vss ring
    # to pass under the an vertical.
    for name, offset in (("ap", 1.5), ("an", -1.5)):
        x, _ = rp[name]
        y0, y1 = ry + offset - 0.3, ry + offset + 0.3
        if name == "ap":
            rect(top, MET3, 0, y0, inside + 1.1, y1)
            via(top, inside + 0.3, y0, inside + 1.1, y1, MET2, MET3)
            rect(top, MET2, inside + 0.3, y0, rx + x + 0.4, y1)
            via(top, rx + x - 0.4, y0, rx + x + 0.4, y1, MET2, MET3)
        else:
            rect(top, MET3, 0, y0, rx + x + 0.4, y1)
        label(top, name, MET3, 0.5, ry + offset)

    # RESISTOR ENDS TO THE GATES
    # A staircase: the lowest track turns down first, so no end crosses another.
    gxo, gyo = GATES
    for chain, x in E_X.items():
        name = "e" + chain[0] + chain[1].lower()
        _, track = rp[name]
        _, line = gp["e"][name]
        via(top, x - 0.4, ry + track - 0.3, x + 0.4, ry + track + 0.3, MET2, MET3)
        rect(top, MET3, x - 0.4, gyo + line - 0.3, x + 0.4, ry + track + 0.3)
        rect(top, MET3, x - 0.4, gyo + line - 0.3, gxo + gp["e"][name][0], gyo + line + 0.3)

    # PHASE BUNDLE
    # Enters from the top edge; the shields go to the top rail on the left.
    for name, x in PHASE_X.items():
        _, y = gp["phase"][name]
        x0 = gxo + x - 0.4
        via(top, x0, gyo + y - 0.3, x0 + 0.8, gyo + y + 0.3, MET3, MET4)
        rect(top, MET4, x0, gyo + y - 0.3, x0 + 0.8, HEIGHT)
        label(top, name, MET4, x0 + 0.4, HEIGHT - 0.5)
    shield_x = gxo - 2.8
    for y in gp["shields"]:
        via(top, shield_x, gyo + y - 0.3, shield_x + 0.8, gyo + y + 0.3, MET3, MET4)
    rect(top, MET4, shield_x, gyo + gp["shields"][0] - 0.3, shield_x + 0.8, HEIGHT - VSS_RING - 0.3)
    via(top, shield_x, HEIGHT - inside + 0.3, shield_x + 0.8, HEIGHT - VSS_RING - 0.3, MET2, MET4)

    # SUMMING NODES
    # Both leave the gates on met4 and drop onto the capacitor spines.
    cx, cy = CAPS
    caps_top = cy + cp["size"][1] - 2.0
    for name in ("sm", "sp"):
        x0, x1, y = gp[name]
        spine0, _, spine1 = cp[name]
        xs = [gxo + x0, gxo + x1, cx + spine0, cx + spine1]
        rect(top, MET4, min(xs), gyo + y, max(xs), gyo + y + 2.0)
        rect(top, MET4, cx + spine0, caps_top, cx + spine1, gyo + y + 2.0)

    # SUPPLIES OF THE GATES
    # vdd: the deep n-well's tap ring down to the vdd rail, which sits on the
    # amplifier's top stripe (or on top of its empty place) and crosses the
    # vss ring on met3 to the vdd ring
    top_y = ap["vdd"][4] if amp is not None else AMP[1] + AMP_SIZE
    rail = (top_y, top_y + RAIL)
    x0, y0, x1, y1 = gp["vdd"]
    vdd_x = gxo + x1 - 4.0
    rect(top, MET2, vdd_x, rail[0], vdd_x + 1.0, gyo + y1)
    via(top, vdd_x, gyo + y0, vdd_x + 1.0, gyo + y1, MET1, MET2)
    end = width - inside - 1.0
    rect(top, MET2, AMP[0], rail[0], end, rail[1])
    rect(top, MET1, AMP[0], rail[0], end, rail[1])
    via(top, AMP[0] + 1.0, rail[0] + 0.3, end - 2.0, rail[1] - 0.3, MET1, MET2)
    via(top, end - 2.0, rail[0], end, rail[1], MET2, MET3)
    rect(top, MET3, end - 2.0, rail[0], width - VDD_RING - 0.3, rail[1])
    via(top, width - RAIL, rail[0], width - VDD_RING - 0.3, rail[1], MET2, MET3)
    label(top, "vdd", MET2, width - 0.5, sum(rail) / 2)

    # vcm: bottom edge, up the channel, over to the gates' right-hand join
    vx0, vy0, vx1, vy1 = gp["vcm"]
    join = gxo + gp["width"] + 0.9
    rect(top, MET3, VCM_X, 0, VCM_X + 0.8, VCM_TURN + 0.4)
    rect(top, MET3, VCM_X, VCM_TURN - 0.4, join + 0.6, VCM_TURN + 0.4)
    rect(top, MET3, join, VCM_TURN - 0.4, join + 0.6, gyo + vy0 + 1.2)
    via(top, join, gyo + vy0, join + 0.6, gyo + vy0 + 1.2, MET1, MET3)
    label(top, "vcm", MET3, VCM_X + 0.4, 0.5)

    # OUTPUTS
    # Collectors of the bottom plates run right on met2; each output drops to
    # the bottom edge on met3 and, with the amplifier in, rises to its pin.
    drops = {"outp": 170.0, "outn": 172.5}
    if amp is not None:
        drops = {net: (ap[net][1] + ap[net][3]) / 2 - 0.4 for net in ("outp", "outn")}
    for net, x in drops.items():
        y = cy + cp[net]
        rect(top, MET2, cx + 10.0, y - 1.0, x + 0.8, y + 1.0)
        via(top, x, y - 1.0, x + 0.8, y + 1.0, MET2, MET3)
        if amp is not None:
            rise(top, x, ap[net])
        else:
            rect(top, MET3, x, 0, x + 0.8, y + 1.0)
        label(top, net, MET3, x + 0.4, 0.5)

    if amp is not None:
        wire_amplifier(top, ap, cp)
    return top


def rise(top, x, pin):
    """A met3 line from the bottom edge to just below a bottom pin, then met2 into it.

    The pin's own via2 sits inside the amplifier, so the via2 here stays below it.
    """
    y = pin[2]
    rect(top, MET3, x, 0, x + 0.8, y - 0.9)
    via(top, x, y - 1.7, x + 0.8, y - 0.9, MET2, MET3)
    rect(top, MET2, x, y - 1.7, x + 0.8, y + 0.5)


def wire_amplifier(top, ap, cp):
    """Joins the amplifier's pins to the rails, the channel and the bottom edge."""
    # op-amp outputs straight down to the bottom edge
    for net in ("aop", "aon"):
        _, x0, y0, x1, y1 = ap[net]
        x = (x0 + x1) / 2 - 0.4
        rise(top, x, ap[net])
        label(top, net, MET3, x + 0.4, 0.5)

    # vss stripe down to the vss ring at both ends
    _, x0, y0, x1, y1 = ap["vss"]
    for x in (x0, x1 - 2.0):
        rect(top, MET1, x, VSS_RING + RAIL - 0.5, x + 2.0, y1)

    # bias and vcm from the channel
    for net, x in (("vbn", VBN_X), ("vcm", VCM_X)):
        _, x0, y0, x1, y1 = ap[net]
        y = (y0 + y1) / 2
        rect(top, MET2, x, y - 0.4, x0 + 0.5, y + 0.4)
        via(top, x, y - 0.4, x + 0.8, y + 0.4, MET2, MET3)
    rect(top, MET3, VBN_X, 0, VBN_X + 0.8, (ap["vbn"][2] + ap["vbn"][4]) / 2 + 0.4)
    label(top, "vbn", MET3, VBN_X + 0.4, 0.5)

    # summing nodes: amplifier inputs onto the spines
    cx, _ = CAPS
    for net in ("sm", "sp"):
        _, x0, y0, x1, y1 = ap[net]
        y = (y0 + y1) / 2
        spine0, _, spine1 = cp[net]
        rect(top, MET2, cx + spine0, y - 0.4, x0 + 0.5, y + 0.4)
        via(top, cx + spine0, y - 0.4, cx + spine1, y + 0.4, MET2, MET4)


def main(out, with_amplifier):
    top = build(with_amplifier)
    library = gdstk.Library()
    library.add(top, *top.dependencies(True))
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(out)


if __name__ == "__main__":
    main(sys.argv[1], "--without-amplifier" not in sys.argv[2:])
