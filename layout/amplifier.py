import sys

import gdstk

import devices

NAME = "int2_amplifier"

# LAYERS
MET1, MET2, MET3, MET4 = (68, 20), (69, 20), (70, 20), (71, 20)
VIA1, VIA2, VIA3, CAPM = (68, 44), (69, 44), (70, 44), (89, 44)
TEXT = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}

# FLOORPLAN
WIDTH = 120.0
AXIS = WIDTH / 2
RAIL = 3.0
TRACK = 0.4          # met2 track width
LINE = 0.5           # met3 line width
DROP = 0.4           # met3 drop onto a stripe
NMOS = dict(topc=1, botc=0, viagb=100)   # gates on top, sources down to the ring's vss bar
PMOS_UP = dict(topc=0, botc=1, viagt=100)


def snap(value):
    return round(round(value / 0.005) * 0.005, 3)


class Canvas:
    def __init__(self):
        self.cell = gdstk.Cell(NAME)
        self.pins = {}
        self.kit_cells = {}

    def kit(self, name, kind, **params):
        """One cell per name, however often it is placed."""
        if name not in self.kit_cells:
            self.kit_cells[name] = mim(name, params["w"]) if kind is None else devices.draw(name, kind, **params)[0]
        return self.kit_cells[name]

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def square(self, layer, x, y, size):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def hline(self, layer, x0, x1, y, width=TRACK):
        x0, x1 = sorted((x0, x1))
        self.rect(layer, x0 - width / 2, y - width / 2, x1 + width / 2, y + width / 2)

    def vline(self, layer, x, y0, y1, width=LINE):
        y0, y1 = sorted((y0, y1))
        self.rect(layer, x - width / 2, y0 - width / 2, x + width / 2, y1 + width / 2)

    def via1(self, x, y):
        self.square(VIA1, x, y, 0.15)
        self.square(MET1, x, y, 0.32)
        self.square(MET2, x, y, 0.32)

    def via2(self, x, y):
        self.square(VIA2, x, y, 0.2)
        self.square(MET2, x, y, 0.4)
        self.square(MET3, x, y, 0.4)

    def via3(self, x, y):
        self.square(VIA3, x, y, 0.2)
        self.square(MET3, x, y, 0.4)
        self.square(MET4, x, y, 0.4)

    def drop(self, x, y0, y1):
        """met3 line from a stripe's via stack at y0 to a met2 track at y1."""
        self.via1(x, y0)
        self.via2(x, y0)
        self.via2(x, y1)
        self.vline(MET3, x, y0, y1, DROP)

    def pin(self, net, layer, x0, y0, x1, y1):
        self.rect(layer, x0, y0, x1, y1)
        self.pins.setdefault(net, []).append((layer[0], layer[1], snap(min(x0, x1)), snap(min(y0, y1)),
                                              snap(max(x0, x1)), snap(max(y0, y1))))
        layer_text, texttype = TEXT[layer]
        self.cell.add(gdstk.Label(net, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)), layer=layer_text,
                                  texttype=texttype))


def boxes(cell, layer):
    found = []
    for polygon in cell.polygons:
        if (polygon.layer, polygon.datatype) == layer:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            found.append((x0, y0, x1, y1))
    return found


class Device:
    """A kit device from Magic's generator, placed by the lower-left corner of its bounding box."""

    def __init__(self, canvas, name, kind, left, bottom, **params):
        self.canvas = canvas
        self.cell = canvas.kit(name, kind, **params)
        (bx0, by0), (bx1, by1) = self.cell.bounding_box()
        self.left, self.bottom = snap(left), snap(bottom)
        self.right, self.top = snap(left + bx1 - bx0), snap(bottom + by1 - by0)
        self.origin = (self.left - bx0, self.bottom - by0)
        canvas.cell.add(gdstk.Reference(self.cell, self.origin))

    def box(self, x0, y0, x1, y1):
        ox, oy = self.origin
        return (snap(x0 + ox), snap(y0 + oy), snap(x1 + ox), snap(y1 + oy))

    @property
    def cx(self):
        return snap((self.left + self.right) / 2)


class Mos(Device):
    """Stripes are the source and drain met1 columns from left to right; finger f lies
    between stripes f and f + 1 and has its gate pad on one side only."""

    def __init__(self, canvas, name, kind, left, bottom, **params):
        super().__init__(canvas, name, kind, left, bottom, **params)
        metal = [self.box(*b) for b in boxes(self.cell, MET1)]
        self.stripes = sorted((b for b in metal if b[3] - b[1] > 1.0), key=lambda b: b[0])
        thin = sorted((b for b in metal if b[3] - b[1] < 0.3), key=lambda b: b[2] - b[0])
        self.bar = thin[-1]
        self.pads = sorted(thin[:-1], key=lambda b: b[0])
        self.gates_up = self.pads[0][1] > self.stripes[0][3]

    def sx(self, stripe):
        b = self.stripes[stripe]
        return snap((b[0] + b[2]) / 2)

    def mid(self, fraction=0.5):
        b = self.stripes[0]
        return snap(b[1] + fraction * (b[3] - b[1]))

    def to_bar(self, *stripes):
        for stripe in stripes:
            x0, y0, x1, y1 = self.stripes[stripe]
            if self.bar[1] > y1:
                self.canvas.rect(MET1, x0, y1 - 0.01, x1, self.bar[3])
            else:
                self.canvas.rect(MET1, x0, self.bar[1], x1, y0 + 0.01)

    def taps(self, y, *stripes):
        for stripe in stripes:
            self.canvas.via1(self.sx(stripe), y)

    def gate(self, first, last, y=None, x=None):
        """Joins the pads of fingers first..last; with y, a met1 stub leaves from x
        (the bar's centre by default) to a via1 at y."""
        p0, p1 = self.pads[first], self.pads[last]
        self.canvas.rect(MET1, p0[0], p0[1], p1[2], p1[3])
        if y is None:
            return
        if x is None:
            x = snap((p0[0] + p1[2]) / 2)
        start = p0[1] if self.gates_up else p0[3]
        self.canvas.rect(MET1, x - 0.13, start, x + 0.13, y)
        self.canvas.via1(x, y)
        return x

    def diode(self, stripe, finger):
        """Joins an outer stripe, or one between two pads of the same bar, to a gate pad."""
        s, p = self.stripes[stripe], self.pads[finger]
        between = 0 < stripe < len(self.stripes) - 1
        if self.gates_up:
            top = p[3] if not between else p[1] + 0.01
            self.canvas.rect(MET1, s[0], s[3] - 0.01, s[2], top)
        else:
            bottom = p[1] if not between else p[3] - 0.01
            self.canvas.rect(MET1, s[0], bottom, s[2], s[1] + 0.01)
        if not between:
            self.canvas.rect(MET1, min(s[0], p[0]), p[1], max(s[2], p[2]), p[3])


class Resistor(Device):
    """Heads are the met1 ends of the segments; near ends face down."""

    def __init__(self, canvas, name, left, bottom, **params):
        super().__init__(canvas, name, "sky130_fd_pr__res_high_po_1p41", left, bottom, **params)
        metal = [self.box(*b) for b in boxes(self.cell, MET1)]
        heads = [b for b in metal if b[2] - b[0] < 2.0]
        self.bar = max(metal, key=lambda b: b[2] - b[0])
        centre = (self.bottom + self.top) / 2
        self.near = sorted((b for b in heads if b[1] < centre), key=lambda b: b[0])
        self.far = sorted((b for b in heads if b[1] > centre), key=lambda b: b[0])

    @staticmethod
    def x(head):
        return snap((head[0] + head[2]) / 2)

    def join(self, heads, first, last):
        """met1 between two neighbouring heads."""
        a, b = heads[first], heads[last]
        self.canvas.rect(MET1, a[0], a[1], b[2], b[3])


def mim(name, side):
    """A kit MIM whose top plate is reached by a met4 strap over a via3 row.

    The generator covers the whole top plate with met4, which Magic extracts as met4 to
    met3 overlap in parallel with the capacitor, so only the capm and a bottom plate 0.2 um
    wider are kept and the strap is added by the caller.
    """
    kit = devices.draw(name, "sky130_fd_pr__cap_mim_m3_1", w=side, l=side)[0]
    capm = boxes(kit, CAPM)[0]
    cell = gdstk.Cell(name + "_plate")
    cell.add(gdstk.rectangle(capm[:2], capm[2:], layer=CAPM[0], datatype=CAPM[1]))
    cell.add(gdstk.rectangle((capm[0] - 0.2, capm[1] - 0.2), (capm[2] + 0.2, capm[3] + 0.2),
                             layer=MET3[0], datatype=MET3[1]))
    return cell


class Mim(Device):
    def __init__(self, canvas, name, side, left, bottom):
        super().__init__(canvas, name, None, left, bottom, w=side)
        self.capm = (snap(self.left + 0.2), snap(self.bottom + 0.2), snap(self.right - 0.2), snap(self.top - 0.2))

    def strap(self, y, x_inner, x_outer):
        """Top plate: a 2 um met4 strap at y from x_inner (inside the capm) to a via3 at x_outer."""
        c = self.canvas
        c.hline(MET4, x_inner, x_outer, y, width=2.0)
        lo, hi = sorted((x_inner, x_outer))
        x = max(lo, self.capm[0] + 0.4)
        while x <= min(hi, self.capm[2] - 0.4):
            for dy in (-0.4, 0.4):
                c.square(VIA3, x, y + dy, 0.2)
            x = snap(x + 0.4)
        c.via3(x_outer, y)


# LEVELS
Y_MIDDLE = 19.5          # bottom of the middle row (input pair, CMFB transistors)
Y_CAPS = 38.0            # bottom of the capacitor row
Y_SECOND = 72.3          # bottom of the second-stage row
Y_LOADS = 91.3           # bottom of the load row
HEIGHT = 105.85
SM_Y, SP_Y = 34.9, 36.4
VBN_PIN_Y, VCM_PIN_Y = 16.5, 18.0
# met2 tracks of the middle row's left part, and of the channel between the two top rows
MIDDLE = dict(vdd=27.4, pref=28.0, det=28.6, stup=29.2, cmr=29.8, cmc=30.4, vbn=31.0, vcm=31.6, ocm=32.2,
              out=32.8)
CHANNEL = dict(o1=86.9, cmc=87.5, cmr=88.1, stup=88.7, det=89.3, pref=89.9, vbp=90.5)
# met3 lines down the left edge, from the channel to the middle row
COLUMN = dict(vdd=2.5, cmc=3.5, cmr=4.5, stup=5.5, det=6.5, pref=7.5)
OUTP_X, AOP_X, OCM_X = 16.0, 36.0, 9.5


def mirror(x):
    return snap(WIDTH - x)


# BOTTOM ROW
def sink_row(c):
    """XET (2), XM9 (28), XM0 (16), XM10 (28), XET (2) in one device of w = 10 um fingers, vbn
    on every gate and every even stripe on vss."""
    row = Mos(c, "amp_sink", "sky130_fd_pr__nfet_01v8", AXIS - 30.8, RAIL - 0.24, w=10, l=0.5, nf=76, **NMOS)
    row.to_bar(*range(0, 77, 2))
    row.gate(0, 75)
    low, high = row.mid(0.2), row.mid(0.5)
    row.taps(low, 1, 75)
    row.taps(high, *range(3, 74, 2))
    c.hline(MET2, row.sx(1), row.sx(75), low)
    c.hline(MET2, row.sx(3), row.sx(29), high)
    c.hline(MET2, row.sx(31), row.sx(45), high)
    c.hline(MET2, row.sx(47), row.sx(73), high)

    # vbn leaves the gate bar on both sides and rises to the middle row
    pad = row.pads[0]
    y = snap((pad[1] + pad[3]) / 2)
    for x, inner in ((row.left - 1.3, row.pads[0][2]), (row.right + 1.3, row.pads[-1][0])):
        c.rect(MET1, x, pad[1], inner, pad[3])
        c.via1(x, y)
        c.via2(x, y)
        c.vline(MET3, x, y, MIDDLE["vbn"], DROP)
        c.via2(x, MIDDLE["vbn"])
    left = row.left - 1.3
    c.via2(left, VBN_PIN_Y)
    c.hline(MET2, 0.2, left, VBN_PIN_Y)
    c.pin("vbn", MET2, 0, VBN_PIN_Y - 0.5, 1.5, VBN_PIN_Y + 0.5)
    return row, low, high


def sense_caps(c):
    """XCS1 and XCS2 at the two ends of the bottom row: top plates to outp and outn, bottom
    plates up to ocm."""
    for x, x_out, net in ((3.0, OUTP_X, "outp"), (mirror(3.0 + 10.4), mirror(OUTP_X), "outn")):
        cap = Mim(c, "amp_sensecap", 10, x, RAIL + 0.8)
        inner = cap.capm[2] - 6 if x_out > cap.right else cap.capm[0] + 6
        cap.strap(snap((cap.bottom + cap.top) / 2), inner, x_out)
        c.vline(MET3, x_out, 0.75, MIDDLE["out"])
        c.via2(x_out, MIDDLE["out"])
        c.via2(x_out, 0.75)
        c.pin(net, MET2, x_out - 0.6, 0, x_out + 0.6, 1.5)
        x_ocm = OCM_X if x_out < AXIS else mirror(OCM_X)
        c.vline(MET3, x_ocm, cap.top - 0.5, MIDDLE["ocm"])
        c.via2(x_ocm, MIDDLE["ocm"])
    c.hline(MET2, OCM_X, mirror(OCM_X), MIDDLE["ocm"])


# MIDDLE ROW
def pair(c):
    """XM1 (A, gates on sp) and XM2 (B, on sm) as A A B B B B A A with shared drains and a
    tail-shorted dummy at each end."""
    dev = Mos(c, "amp_pair", "sky130_fd_pr__nfet_01v8_lvt", AXIS - 7.23, Y_MIDDLE, w=12.5, l=1, nf=10, **NMOS)
    tail, o1p, o1n = dev.mid(0.12), dev.mid(0.32), dev.mid(0.52)
    dev.taps(tail, 0, 1, 3, 5, 7, 9, 10)
    dev.taps(o1p, 2, 8)
    dev.taps(o1n, 4, 6)
    c.hline(MET2, dev.sx(0), dev.sx(10), tail)
    dev.diode(0, 0)
    dev.diode(10, 9)
    dev.gate(3, 6, SM_Y)
    dev.gate(1, 2, SP_Y)
    right = dev.gate(7, 8, SP_Y)
    c.hline(MET2, 0.2, AXIS, SM_Y)
    c.hline(MET2, 0.2, right, SP_Y)
    c.pin("sm", MET2, 0, SM_Y - 0.5, 1.5, SM_Y + 0.5)
    c.pin("sp", MET2, 0, SP_Y - 0.5, 1.5, SP_Y + 0.5)
    return dev, tail, o1p, o1n


def cmfb_transistors(c, sink_src):
    """XSA4, XSA1, XSA5, XSU2 and the error pair, left of the input pair; every gate on a
    stub up to its track, every drain on a met3 drop."""
    m = MIDDLE
    sa4 = Mos(c, "amp_xsa4", "sky130_fd_pr__nfet_01v8", 17.5, Y_MIDDLE, w=2.5, l=0.5, nf=1, **NMOS)
    sa1 = Mos(c, "amp_xsa1", "sky130_fd_pr__nfet_01v8_lvt", 20.85, Y_MIDDLE, w=2, l=1, nf=1, **NMOS)
    sa5 = Mos(c, "amp_xsa5", "sky130_fd_pr__nfet_01v8", 24.7, Y_MIDDLE, w=2, l=0.5, nf=1, **NMOS)
    su2 = Mos(c, "amp_xsu2", "sky130_fd_pr__nfet_01v8", 28.55, Y_MIDDLE, w=7.5, l=0.5, nf=1, **NMOS)
    for dev in (sa4, sa1, su2):
        dev.to_bar(1)
    c.drop(sa4.sx(0), sa4.mid(), m["pref"])
    sa4.gate(0, 0, m["vbn"])
    c.drop(sa1.sx(0), sa1.mid(), m["det"])
    sa1.gate(0, 0, m["ocm"])
    c.drop(sa5.sx(0), sa5.mid(), m["vdd"])
    c.drop(sa5.sx(1), sa5.mid(), m["stup"])
    x_det = sa5.gate(0, 0, m["det"])
    c.drop(su2.sx(0), su2.mid(0.1), m["stup"])
    su2.gate(0, 0, m["vbn"])
    c.hline(MET2, COLUMN["vdd"], sa5.sx(0), m["vdd"])
    c.hline(MET2, COLUMN["pref"], sa4.sx(0), m["pref"])
    c.hline(MET2, COLUMN["det"], x_det, m["det"])
    c.hline(MET2, sa4.pads[0][0], su2.pads[0][2], m["vbn"])

    # error pair: dummy, XE1, XE2, XE2, XE1, dummy
    err = Mos(c, "amp_error", "sky130_fd_pr__nfet_01v8_lvt", 38.0, Y_MIDDLE, w=6, l=0.5, nf=6, **NMOS)
    src, cmc, cmr = err.mid(0.12), err.mid(0.88), err.mid(0.5)
    err.taps(src, 2, 4)
    err.taps(cmc, 0, 1, 5, 6)
    err.diode(0, 0)
    err.diode(6, 5)
    c.hline(MET2, err.sx(2), err.right + 0.8, src)
    c.hline(MET2, err.sx(0), err.sx(6), cmc)
    x_src = snap(err.right + 0.8)
    c.via2(x_src, src)
    c.vline(MET3, x_src, sink_src, src, DROP)
    c.via2(x_src, sink_src)
    c.via2(err.sx(1), cmc)
    c.vline(MET3, err.sx(1), cmc, m["cmc"], DROP)
    c.via2(err.sx(1), m["cmc"])
    c.drop(err.sx(3), cmr, m["cmr"])
    err.gate(1, 1, m["ocm"])
    err.gate(4, 4, m["ocm"])
    x_vcm = err.gate(2, 3, m["vcm"])
    c.hline(MET2, COLUMN["cmc"], err.sx(1), m["cmc"])
    c.hline(MET2, COLUMN["cmr"], err.sx(3), m["cmr"])

    # vcm enters on the left edge
    c.hline(MET2, 0.2, 1.0, VCM_PIN_Y)
    c.pin("vcm", MET2, 0, VCM_PIN_Y - 0.5, 1.5, VCM_PIN_Y + 0.5)
    c.via2(1.0, VCM_PIN_Y)
    c.vline(MET3, 1.0, VCM_PIN_Y, m["vcm"], DROP)
    c.via2(1.0, m["vcm"])
    c.hline(MET2, 1.0, x_vcm, m["vcm"])
    return [sa4, sa1, sa5, su2, err]


def pull_down(c, x_right, o1p, o1n):
    """XMS1 and XMS2 as one device: o1p, vss, o1n."""
    dev = Mos(c, "amp_pull", "sky130_fd_pr__nfet_01v8", x_right - 3.14, Y_MIDDLE, w=8, l=0.5, nf=2, **NMOS)
    dev.to_bar(1)
    dev.taps(o1p, 0)
    dev.taps(o1n, 2)
    x = dev.gate(0, 1, MIDDLE["stup"])
    c.hline(MET2, COLUMN["stup"], x, MIDDLE["stup"])
    return dev


def bias_mirror(c, x_riser):
    """XM8 on the right: drain straight up the vbp line, gate on the right vbn track."""
    dev = Mos(c, "amp_xm8", "sky130_fd_pr__nfet_01v8", 105.3, Y_MIDDLE, w=10, l=0.5, nf=1, **NMOS)
    dev.to_bar(1)
    x = dev.gate(0, 0, MIDDLE["vbn"])
    c.hline(MET2, x_riser, x, MIDDLE["vbn"])
    c.drop(dev.sx(0), dev.mid(), CHANNEL["vbp"])
    return dev


# CAPACITOR ROW
def sense_resistors(c):
    """XRS1 (A) and XRS2 (B) as A B B A A B B A A B B A, near ends facing down:
    A runs outp, N0, F0-F3, N3-N4, F4-F7, N7-N8, F8-F11, N11, ocm;
    B runs outn, N10, F10-F9, N9-N6, F6-F5, N5-N2, F2-F1, N1, ocm."""
    res = Resistor(c, "amp_sense", AXIS - 11.875, Y_CAPS, w=1.41, l=27.72, nx=12, viagb=100)
    near, far = res.near, res.far
    n1 = snap((near[0][1] + near[0][3]) / 2 - 0.45)
    n2 = snap(n1 + 0.9)
    f1 = snap((far[0][1] + far[0][3]) / 2)
    x = [Resistor.x(head) for head in near]
    for a, b in ((3, 4), (7, 8)):
        res.join(near, a, b)
    for a, b in ((1, 2), (5, 6), (9, 10)):
        res.join(far, a, b)
    for a, b in ((0, 3), (4, 7), (8, 11)):
        c.via1(x[a], f1)
        c.via1(x[b], f1)
        c.hline(MET2, x[a], x[b], f1)
    for a, b in ((2, 5), (6, 9)):
        c.via1(x[a], n1)
        c.via1(x[b], n1)
        c.hline(MET2, x[a], x[b], n1)
    c.via1(x[1], n2)
    c.via1(x[11], n2)
    c.hline(MET2, x[1], x[11], n2)
    c.via2(x[1], n2)
    c.vline(MET3, x[1], MIDDLE["ocm"], n2, DROP)
    c.via2(x[1], MIDDLE["ocm"])
    for head, target in ((0, OUTP_X), (10, mirror(OUTP_X))):
        c.drop(x[head], n1, MIDDLE["out"])
        c.hline(MET2, x[head], target, MIDDLE["out"])
    return res


def miller(c, res, o1p_x):
    """XRZP and XCCP left of the sense resistors, XRZN and XCCN mirrored on the right."""
    for side in (1, -1):
        null_left = res.left - 0.5 - 2.96 if side == 1 else res.right + 0.5
        null = Resistor(c, "amp_null", null_left, Y_CAPS, w=1.41, l=5.2, nx=1, viagb=100)
        z_x = snap(null.cx - 0.55 * side)
        z_y = snap((null.near[0][1] + null.near[0][3]) / 2)
        c.via1(z_x, z_y)
        c.via2(z_x, z_y)
        c.via3(z_x, z_y)
        c.square(MET3, z_x, z_y, 0.5)
        far_y = snap((null.far[0][1] + null.far[0][3]) / 2)
        line = o1p_x if side == 1 else mirror(o1p_x)
        c.via1(line, far_y)
        c.via2(line, far_y)
        bar = res.bar
        c.rect(MET1, null.bar[2] if side == 1 else null.bar[0], bar[1], bar[0] if side == 1 else bar[2], bar[3])

        capm_edge = snap(z_x - 1.6 * side)
        plate = capm_edge + 0.2 * side
        cap_left = plate - 28.0 if side == 1 else plate
        cap = Mim(c, "amp_miller", 27.6, cap_left, Y_CAPS + 0.3)
        cap.strap(z_y, capm_edge - 8.0 * side, z_x)


# TOP ROWS
def second_stage(c):
    """XM5 over XCCP, XM6 over XCCN, the cmc-driven loads XM3B and XM4B (o1p, o1n, o1n, o1p
    drains as A B B A) between them; sources down to one vdd bar."""
    PB = dict(topc=1, botc=0, viagb=100)
    devs = []
    for x in (30.0, mirror(30.0)):
        dev = Mos(c, "amp_second", "sky130_fd_pr__pfet_01v8_lvt", x - 5.575, Y_SECOND, w=12, l=0.5, nf=12, **PB)
        dev.to_bar(*range(0, 13, 2))
        y = dev.mid(0.5)
        dev.taps(y, *range(1, 12, 2))
        c.hline(MET2, dev.sx(1), dev.sx(11), y)
        c.via2(x, y)
        c.vline(MET3, x, Y_CAPS + 28.0, y, 1.0)
        dev.gate(0, 11, CHANNEL["o1"])
        devs.append(dev)
    loads = Mos(c, "amp_loadcm", "sky130_fd_pr__pfet_01v8_lvt", AXIS - 3.415, Y_SECOND, w=11.2, l=1, nf=4, **PB)
    loads.to_bar(1, 3)
    o1p, o1n = loads.mid(0.35), loads.mid(0.65)
    loads.taps(o1p, 0, 4)
    loads.taps(o1n, 2)
    loads.gate(0, 3, CHANNEL["cmc"])
    bar_top = devs[0].bar[3]
    c.rect(MET1, devs[0].left, Y_SECOND - 0.4, devs[1].right, bar_top)
    return devs, loads, o1p, o1n


def loads_row(c):
    """XM3A (5), XD1 (2), XD2 (2), XM4A (5): o1p on stripes 0, 2, 4, cmc on 6, cmr on 8, o1n on
    10, 12, 14; sources up to the vdd rail."""
    dev = Mos(c, "amp_load", "sky130_fd_pr__pfet_01v8_lvt", AXIS - 9.865, Y_LOADS, w=10, l=1, nf=14, **PMOS_UP)
    dev.to_bar(*range(1, 14, 2))
    y = dev.mid(0.5)
    dev.taps(y, 0, 2, 4, 10, 12, 14)
    x_left = dev.gate(0, 4, CHANNEL["vbp"])
    dev.gate(9, 13, CHANNEL["vbp"])
    dev.diode(6, 5)
    dev.diode(8, 7)
    dev.gate(5, 6, CHANNEL["cmc"])
    x_cmr = dev.gate(7, 8, CHANNEL["cmr"])
    return dev, y, x_left, x_cmr


def cmfb_top(c):
    """XSU1, and XSA3 with XSA2 (pref, vdd, det), in the load row's left end."""
    su1 = Mos(c, "amp_xsu1", "sky130_fd_pr__pfet_01v8_lvt", 9.0, HEIGHT - 2.71 - 6.84, w=5, l=1, nf=1, **PMOS_UP)
    su1.to_bar(1)
    c.drop(su1.sx(0), su1.mid(), CHANNEL["stup"])
    x_cmr = su1.gate(0, 0, CHANNEL["cmr"])
    ref = Mos(c, "amp_pref", "sky130_fd_pr__pfet_01v8_lvt", su1.right + 1.5, su1.bottom, w=5, l=1, nf=2, **PMOS_UP)
    ref.to_bar(1)
    ref.diode(0, 0)
    x_pref = ref.gate(0, 1, CHANNEL["pref"])
    c.drop(ref.sx(2), ref.mid(), CHANNEL["det"])
    c.hline(MET2, COLUMN["stup"], su1.sx(0), CHANNEL["stup"])
    c.hline(MET2, COLUMN["pref"], x_pref, CHANNEL["pref"])
    c.hline(MET2, COLUMN["det"], ref.sx(2), CHANNEL["det"])


def main():
    c = Canvas()

    # bottom row, vss rail and the pins of the bottom edge
    sink, sink_src, sink_drains = sink_row(c)
    sense_caps(c)
    for x, net in ((AOP_X, "aop"), (mirror(AOP_X), "aon")):
        c.via2(x, sink_drains)
        c.via2(x, 0.75)
        c.vline(MET3, x, 0.75, Y_CAPS + 0.5)
        c.pin(net, MET2, x - 0.6, 0, x + 0.6, 1.5)
    c.pin("vss", MET1, 0, 0, WIDTH, RAIL)

    # middle row, its vss bar and the bar's two ties to the rail
    inputs, tail, o1p, o1n = pair(c)
    c.via2(AXIS, sink_drains)
    c.via2(AXIS, tail)
    c.vline(MET3, AXIS, sink_drains, tail, DROP)
    cmfb = cmfb_transistors(c, sink_src)
    pull = pull_down(c, inputs.left - 1.0, o1p, o1n)
    xm8 = bias_mirror(c, sink.right + 1.3)
    c.rect(MET1, cmfb[0].left, inputs.bar[1], xm8.right, inputs.bar[3])
    for x in (23.0, mirror(23.0)):
        c.rect(MET1, x - 0.5, 0, x + 0.5, inputs.bar[3])

    # capacitor row; the resistor ring's vss goes down to the middle row's bar
    res = sense_resistors(c)
    o1p_x = snap(res.left - 0.5 - 2.96 + 1.48 + 0.3)
    miller(c, res, o1p_x)
    c.rect(MET1, res.right - 1.6, inputs.bar[1], res.right - 0.6, res.bar[3])

    # top rows and vdd rail
    second, loads, loads_o1p, loads_o1n = second_stage(c)
    load, load_y, x_vbp, x_cmr = loads_row(c)
    cmfb_top(c)
    xm7 = Mos(c, "amp_xm7", "sky130_fd_pr__pfet_01v8_lvt", 100.0, Y_LOADS, w=10, l=1, nf=1, **PMOS_UP)
    xm7.to_bar(1)
    xm7.diode(0, 0)
    xm7.gate(0, 0, CHANNEL["vbp"])
    c.pin("vdd", MET1, 0, HEIGHT - RAIL, WIDTH, HEIGHT)

    # o1p and o1n lines from the loads down to the input pair
    ch = CHANNEL
    for line, ys in ((o1p_x, (o1p, loads_o1p)), (mirror(o1p_x), (o1n, loads_o1n))):
        c.vline(MET3, line, ys[0], load_y)
        for y in ys + (ch["o1"], load_y):
            c.via2(line, y)
    c.hline(MET2, o1p_x, inputs.sx(8), o1p)
    c.hline(MET2, pull.sx(2), mirror(o1p_x), o1n)
    c.hline(MET2, o1p_x, loads.sx(4), loads_o1p)
    c.hline(MET2, loads.sx(2), mirror(o1p_x), loads_o1n)
    c.hline(MET2, o1p_x, load.sx(4), load_y)
    c.hline(MET2, load.sx(10), mirror(o1p_x), load_y)
    c.hline(MET2, second[0].cx, o1p_x, ch["o1"])
    c.hline(MET2, mirror(o1p_x), second[1].cx, ch["o1"])

    # channel tracks between the top rows
    c.hline(MET2, x_vbp, xm8.sx(0), ch["vbp"])
    c.hline(MET2, COLUMN["cmc"], AXIS, ch["cmc"])
    c.hline(MET2, COLUMN["cmr"], x_cmr, ch["cmr"])

    # left column
    for net, x in COLUMN.items():
        top = HEIGHT - RAIL / 2 if net == "vdd" else ch[net]
        c.vline(MET3, x, MIDDLE[net], top, DROP)
        c.via2(x, MIDDLE[net])
        c.via2(x, top)
    c.via1(COLUMN["vdd"], HEIGHT - RAIL / 2)

    # vdd straps from the second-stage bar to the rail
    for x in (52.5, mirror(52.5)):
        for y in (Y_SECOND - 0.2, HEIGHT - RAIL / 2):
            c.via1(x, y)
            c.via2(x, y)
        c.vline(MET3, x, Y_SECOND - 0.2, HEIGHT - RAIL / 2, 1.0)
    return c


def draw():
    c = main()
    return c.cell, c.pins


if __name__ == "__main__":
    cell, pins = draw()
    library = gdstk.Library()
    library.add(cell, *cell.dependencies(True))
    library.write_gds(sys.argv[1])
