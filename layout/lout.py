#!/usr/bin/env python3
"""llatune_lout: the buffer's output stage and its bias switches, drawn with gdstk.

Device cells come from the kit's Magic generators (layout/lout_devices.tcl, every cell named
lout_*, no guard rings); this script places them and draws every wire, tap ring and pad.

Floorplan (x right, y up):
  top     n-well on VDD, n-tap ring and n-tap strips between rows: M7 (52 fingers w=32 l=2) as
          104 fingers of w=16 in 4 rows of 26, so that no p-diffusion is 15 um from a tap (LU.3);
          MR, its 3-finger copy, as 2 x 3 of w=16 at the left end of the upper two rows.
          Source/drain strips reach met2 bands (VDD / OUT / ZB over MR) through via1 columns;
          met3 spines run down over the bands: VDD (left), OUT (right, on down to M6), ZB (over
          MR). Gate bars on met1 (PB) join a met1 line on the right, with the PB pad.
  bottom  right: row N1 in a p-tap ring, MD | dummy | M6 (24) | M11 | M6 (24) | dummy | MZ, all
          w=20 fingers of one height and orientation: M11, M6's replica, in the middle of M6's
          48 fingers (one centroid), MD its copy beside the row, MZ at M6's gate: M6's top gate
          bar (TN) runs on over M11, the dummy and MZ to MZ's TN source strips; G11 leaves from
          M11's bottom bar. met2 bands: VSS / OUT / VSS / OUT+XR / VSS.
          Under N1: M10 | MF side by side (turned a quarter), in their own p-tap ring.
          middle: a bus of met3 columns, one a net, each ending in its pad at the foot.
          left: the switches in an n-well island with its n-tap ring (I2P, TZP) and in a
          p-tap ring (I2N, MZO, TZN); X's clamp (MXC, MXP) is lrs's.
          Every pin reaches its bus column by a met2 stub on a row of its own (Lay.free/take).
Ports are pads on met3 (VDD and VSS too, at the bus's foot), each with a 70/5 label.
met4 and above are left free.
"""
import os
import subprocess
import sys

import gdstk

PREFIX = "lout"
TOP = "llatune_lout"
HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
OUTDIR = os.path.join(ROOT, "build", "layout", PREFIX)

NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
M1 = (68, 20)
VIA1 = (68, 44)
M2 = (69, 20)
VIA2 = (69, 44)
M3 = (70, 20)
NSDM = (93, 44)
PSDM = (94, 20)
LVTN = (125, 44)
SPACE = {LI: 0.17, M1: 0.14, M2: 0.14, M3: 0.3}

PORTS = ["VDD", "VSS", "PB", "TN", "OUT", "X", "NULLEN", "G11", "XR"]


def snap(v):
    return round(round(v / 0.005) * 0.005, 3)


class Dev:
    """A placed device cell and its terminal shapes (absolute coordinates)."""

    def __init__(self, lay, cellname, x, y, nets, gate, name, rot=False):
        """rot: turned a quarter counter-clockwise (the fingers then lie along x)."""
        self.name = name
        self.cell = lay.cells[cellname]
        self.x, self.y = snap(x), snap(y)
        lay.top.add(gdstk.Reference(self.cell, (self.x, self.y),
                                    rotation=(3.141592653589793 / 2 if rot else 0)))

        def tr(x0, y0, x1, y1):
            if rot:
                x0, y0, x1, y1 = -y1, x0, -y0, x1
            return (snap(x0 + self.x), snap(y0 + self.y), snap(x1 + self.x), snap(y1 + self.y))

        (bx0, by0), (bx1, by1) = self.cell.bounding_box()
        self.bbox = tr(bx0, by0, bx1, by1)
        self.layers = {}
        strips, ptop, pbot = [], [], []
        for p in self.cell.polygons:
            (x0, y0), (x1, y1) = p.bounding_box()
            r = tr(x0, y0, x1, y1)
            key = (p.layer, p.datatype)
            b = self.layers.get(key)
            self.layers[key] = r if b is None else (min(b[0], r[0]), min(b[1], r[1]),
                                                    max(b[2], r[2]), max(b[3], r[3]))
            if key == M1:
                if (y1 - y0) > (x1 - x0):
                    strips.append((x0, r))
                else:
                    (ptop if y0 > 0 else pbot).append((x0, r))
        self.strips = [r for _, r in sorted(strips)]
        self.ptop = [r for _, r in sorted(ptop)]
        self.pbot = [r for _, r in sorted(pbot)]
        self.nets = nets
        self.gate = gate
        for i, r in enumerate(self.strips):
            lay.shapes.append((M1, r, nets[i % 2]))
        for r in self.ptop + self.pbot:
            lay.shapes.append((M1, r, gate))

    def sx(self, i):
        r = self.strips[i]
        return snap((r[0] + r[2]) / 2)

    def sy(self, i):
        r = self.strips[i]
        return snap((r[1] + r[3]) / 2)

    def strip_net(self, i):
        return self.nets[i % 2]


class Column:
    def __init__(self, net, x, w):
        self.net, self.x, self.w = net, snap(x), w
        self.ys = []

    @property
    def x0(self):
        return snap(self.x - self.w / 2)

    @property
    def x1(self):
        return snap(self.x + self.w / 2)


class Lay:
    def __init__(self, lib):
        self.cells = {c.name: c for c in lib.cells}
        self.top = gdstk.Cell(TOP)
        self.shapes = []   # (layer, rect, net) of every metal shape whose net is known
        self.used = []     # (y0, y1) rows taken by met2 stubs in the bus region

    # ------------------------------------------------------------ primitives
    def rect(self, layer, x0, y0, x1, y1, net=None):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.top.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))
        if layer in SPACE:
            self.shapes.append((layer, (x0, y0, x1, y1), net))
        return (x0, y0, x1, y1)

    def cuts(self, layer, x0, y0, x1, y1, s, sp):
        """Square cuts of size s, spacing sp, centred in the region (x0,y0,x1,y1)."""
        nx = int((x1 - x0 - s + 1e-6) // (s + sp)) + 1
        ny = int((y1 - y0 - s + 1e-6) // (s + sp)) + 1
        if x1 - x0 < s - 1e-6 or y1 - y0 < s - 1e-6:
            raise ValueError(f"no room for a cut {layer} in {(x0, y0, x1, y1)}")
        tx = nx * s + (nx - 1) * sp
        ty = ny * s + (ny - 1) * sp
        sx = snap(x0 + (x1 - x0 - tx) / 2)
        sy = snap(y0 + (y1 - y0 - ty) / 2)
        for i in range(nx):
            for j in range(ny):
                cx, cy = snap(sx + i * (s + sp)), snap(sy + j * (s + sp))
                self.top.add(gdstk.rectangle((cx, cy), (snap(cx + s), snap(cy + s)),
                                             layer=layer[0], datatype=layer[1]))

    def via1(self, x0, y0, x1, y1, net, m1=True, m2=True):
        if m1:
            self.rect(M1, x0, y0, x1, y1, net)
        if m2:
            self.rect(M2, x0, y0, x1, y1, net)
        self.cuts(VIA1, x0 + 0.09, y0 + 0.09, x1 - 0.09, y1 - 0.09, 0.15, 0.17)

    def via2(self, x0, y0, x1, y1, net, ix=0.09, iy=0.09, m2=True, m3=True):
        if m2:
            self.rect(M2, x0, y0, x1, y1, net)
        if m3:
            self.rect(M3, x0, y0, x1, y1, net)
        self.cuts(VIA2, x0 + ix, y0 + iy, x1 - ix, y1 - iy, 0.2, 0.2)

    def pin(self, x, y, net):
        """A via1 landing (met1 and met2 squares 0.33) centred on (x, y)."""
        self.via1(x - 0.165, y - 0.165, x + 0.165, y + 0.165, net)

    def ring(self, x0, y0, x1, y1, kind, net, w=0.41):
        """Tap ring whose outer edge is (x0,y0,x1,y1): tap, implant, licon, li, mcon, met1."""
        imp = PSDM if kind == "p" else NSDM
        sides = [(x0, y0, x1, y0 + w), (x0, y1 - w, x1, y1),
                 (x0, y0 + w, x0 + w, y1 - w), (x1 - w, y0 + w, x1, y1 - w)]
        for k, (a, b, c, d) in enumerate(sides):
            self.rect(TAP, a, b, c, d)
            self.rect(LI, a, b, c, d, net)
            self.rect(M1, a, b, c, d, net)
            if k < 2:
                self.cuts(LICON, a + 0.12, b + 0.12, c - 0.12, d - 0.12, 0.17, 0.17)
                self.cuts(MCON, a + 0.06, b + 0.06, c - 0.06, d - 0.06, 0.17, 0.19)
            else:
                self.cuts(LICON, a + 0.12, b + 0.25, c - 0.12, d - 0.25, 0.17, 0.17)
                self.cuts(MCON, a + 0.06, b + 0.25, c - 0.06, d - 0.25, 0.17, 0.19)
        g = 0.125
        self.rect(imp, x0 - g, y0 - g, x1 + g, y0 + w + g)
        self.rect(imp, x0 - g, y1 - w - g, x1 + g, y1 + g)
        self.rect(imp, x0 - g, y0 - g, x0 + w + g, y1 + g)
        self.rect(imp, x1 - w - g, y0 - g, x1 + g, y1 + g)

    def fill(self, devs, layer):
        """One rectangle of an implant or marker over the union of the devices' own."""
        bs = [d.layers[layer] for d in devs if layer in d.layers]
        if bs:
            self.rect(layer, min(b[0] for b in bs), min(b[1] for b in bs),
                      max(b[2] for b in bs), max(b[3] for b in bs))

    # ------------------------------------------------------------ stubs to the bus
    def free(self, y, h=0.33, xr=(-1e9, 1e9), net=None):
        """Is a met2 row at y (height h) spanning xr clear of the rows taken? A row of the
        same net may overlap one (they merge), but not come closer than the spacing."""
        for a, b, c, d, n in self.used:
            if xr[1] + 0.14 <= c - 1e-6 or xr[0] - 0.14 >= d + 1e-6:
                continue
            if y + h / 2 + 0.14 <= a - 1e-6 or y - h / 2 - 0.14 >= b + 1e-6:
                continue
            if net is not None and n == net and y + h / 2 >= a and y - h / 2 <= b:
                continue
            return False
        return True

    def take(self, y, h=0.33, xr=(-1e9, 1e9), net=None):
        self.used.append((snap(y - h / 2), snap(y + h / 2), xr[0], xr[1], net))

    def stub(self, x, y, col, h=0.33):
        """met2 from a pin at x (already landed) to a bus column at row y, via2 there."""
        if col.x > x:
            self.rect(M2, x - 0.165, y - h / 2, col.x1, y + h / 2, col.net)
        else:
            self.rect(M2, col.x0, y - h / 2, x + 0.165, y + h / 2, col.net)
        self.via2(col.x0, y - h / 2, col.x1, y + h / 2, col.net, ix=0.09, iy=0.065, m2=False)
        col.ys += [y - h / 2, y + h / 2]

    # ------------------------------------------------------------ checks
    def check(self):
        """Different nets on one metal closer than its spacing: a short or a gap DRC finds."""
        errs = []
        for layer, sp in SPACE.items():
            items = sorted((r, n) for (l, r, n) in self.shapes if l == layer and n is not None)
            active = []
            for r, n in items:
                active = [(q, m) for (q, m) in active if q[2] + sp > r[0] - 1e-6]
                for q, m in active:
                    if m != n and q[1] < r[3] + sp - 1e-6 and r[1] < q[3] + sp - 1e-6:
                        errs.append((layer, n, r, m, q))
                active.append((r, n))
        return errs


# ---------------------------------------------------------------------- the part
def draw(lib):
    lay = Lay(lib)
    top = lay.top
    ports = {}

    # ============================================================ PMOS block
    # M7: 52 fingers w=32 drawn as 104 of w=16 (4 rows of 26) so that no p-diffusion lies
    # further than 15 um from an n-tap (LU.3); MR likewise as 2 rows of 3 at the upper rows' left.
    m7c = lay.cells["lout_m7"]
    (_, _), (m7hw, m7hh) = m7c.bounding_box()          # half width/height of the cell
    xM7 = 42.0
    rgap = 2.0                                         # between rows' cells: an n-tap strip
    nrow = 4
    yrow = [snap(100.0 - k * (2 * m7hh + rgap)) for k in range(nrow)]
    m7d = [p for p in m7c.polygons if (p.layer, p.datatype) == DIFF][0].bounding_box()
    mrc = lay.cells["lout_mr"]
    mrd = [p for p in mrc.polygons if (p.layer, p.datatype) == DIFF][0].bounding_box()
    xMR = snap(xM7 + m7d[0][0] - 0.6 - mrd[1][0])
    rows = []
    for k, y in enumerate(yrow):
        row = [Dev(lay, "lout_m7", xM7, y, ("VDD", "OUT"), "PB", f"M7_{k}")]
        if k < 2:
            row.insert(0, Dev(lay, "lout_mr", xMR, y, ("VDD", "ZB"), "PB", f"MR_{k}"))
        rows.append(row)
        for layer in (PSDM, LVTN):
            lay.fill(row, layer)
    pdevs = [d for row in rows for d in row]

    # bands: 5 a row, VDD on even, OUT (ZB over MR) on odd
    nb, gap = 5, 0.9
    M7t = rows[0][-1]
    s0, s1 = M7t.strips[0][1] - yrow[0], M7t.strips[0][3] - yrow[0]
    bh = (s1 - s0 - (nb - 1) * gap) / nb
    xOUT = snap(xM7 + 20.0)
    xVDDs = snap(xM7 - 20.0)
    wOUT, wVDD = 2.5, 2.5

    def bands(devs, yc):
        for i in range(nb):
            y0 = snap(yc + s0 + i * (bh + gap))
            y1 = snap(y0 + bh)
            if i % 2 == 0:
                xs = [d.sx(k) for d in devs for k in range(len(d.strips)) if k % 2 == 0]
                lay.rect(M2, min(xs) - 0.165, y0, max(xs) + 0.165, y1, "VDD")
                for d in devs:
                    for k in range(0, len(d.strips), 2):
                        lay.via1(d.sx(k) - 0.165, y0, d.sx(k) + 0.165, y1, "VDD", m2=False)
                lay.via2(xVDDs - wVDD / 2, y0, xVDDs + wVDD / 2, y1, "VDD", m2=False)
            else:
                for d in devs:
                    net = d.nets[1]
                    xs = [d.sx(k) for k in range(1, len(d.strips), 2)]
                    lay.rect(M2, min(xs) - 0.165, y0, max(xs) + 0.165, y1, net)
                    for k in range(1, len(d.strips), 2):
                        lay.via1(d.sx(k) - 0.165, y0, d.sx(k) + 0.165, y1, net, m2=False)
                    if net == "OUT":
                        lay.via2(xOUT - wOUT / 2, y0, xOUT + wOUT / 2, y1, "OUT", m2=False)
                    else:
                        lay.via2(xMR - 0.5, y0, xMR + 0.5, y1, "ZB", m2=False)

    for row, y in zip(rows, yrow):
        bands(row, y)

    # gate bars (PB) on met1, top and bottom of every row, joined by the PB line on the right
    xpb0 = snap(M7t.bbox[2] + 0.3)
    xpb1 = snap(xpb0 + 0.6)
    for row in rows:
        lay.rect(M1, row[0].ptop[0][0], row[0].ptop[0][1], xpb1, row[0].ptop[0][3] + 0.3, "PB")
        lay.rect(M1, row[0].pbot[0][0], row[0].pbot[0][1] - 0.3, xpb1, row[0].pbot[0][3], "PB")
    lay.rect(M1, xpb0, rows[-1][0].pbot[0][1] - 0.3, xpb1, rows[0][0].ptop[0][3] + 0.3, "PB")
    # PB pad: met3 at the PB line between rows 1 and 2
    ymid = snap((rows[1][0].bbox[1] + rows[2][0].bbox[3]) / 2)
    lay.via1(xpb0, ymid - 0.3, xpb1, ymid + 0.3, "PB", m1=False)
    lay.rect(M2, xpb0, ymid - 0.3, xpb1 + 1.5, ymid + 0.3, "PB")
    pbpad = lay.rect(M3, xpb1 - 0.4, ymid - 1.0, xpb1 + 1.6, ymid + 1.0, "PB")
    lay.via2(xpb1 + 0.4, ymid - 0.3, xpb1 + 1.5, ymid + 0.3, "PB", m2=False, m3=False)
    ports["PB"] = pbpad

    # n-tap ring, n-tap strips between the rows, n-well
    pb = (min(d.bbox[0] for d in pdevs), min(d.bbox[1] for d in pdevs),
          max(d.bbox[2] for d in pdevs), max(d.bbox[3] for d in pdevs))
    rP = (snap(pb[0] - 1.2), snap(pb[1] - 1.2), snap(xpb1 + 1.2), snap(pb[3] + 1.2))
    lay.ring(*rP, "n", "VDD")
    for k in range(nrow - 1):
        yc = snap((rows[k][0].bbox[1] + rows[k + 1][0].bbox[3]) / 2)
        a, b = snap(yc - 0.205), snap(yc + 0.205)
        lay.rect(TAP, rP[0], a, rP[2], b)
        lay.rect(LI, rP[0], a, rP[2], b, "VDD")
        lay.rect(NSDM, rP[0], a - 0.125, rP[2], b + 0.125)
        lay.cuts(LICON, rP[0] + 0.8, a + 0.12, rP[2] - 0.8, b - 0.12, 0.17, 0.17)
    lay.rect(NWELL, rP[0] - 0.4, rP[1] - 0.4, rP[2] + 0.4, rP[3] + 0.4)
    # tie the ring to the VDD spine where it crosses the ring's bottom
    yr = rP[1]
    lay.via1(xVDDs - 1.0, yr, xVDDs + 1.0, yr + 0.41, "VDD", m1=False)
    lay.via2(xVDDs - 1.0, yr, xVDDs + 1.0, yr + 0.41, "VDD", ix=0.09, iy=0.065, m2=False)

    # ============================================================ row N1
    n4 = lay.cells["lout_n4"]
    dum = lay.cells["lout_dum"]
    m6c = lay.cells["lout_m6"]
    mzc = lay.cells["lout_mz"]

    def dhw(c):
        return [p for p in c.polygons if (p.layer, p.datatype) == DIFF][0].bounding_box()[1][0]

    def dyc(c):
        """The diffusion's centre in y: cells with gate contacts on one side only are offset."""
        b = [p for p in c.polygons if (p.layer, p.datatype) == DIFF][0].bounding_box()
        return (b[0][1] + b[1][1]) / 2

    # one row, left to right: MD | dummy | M6 (24) | M11 (4) | M6 (24) | dummy | MZ, every
    # diffusion gN apart. M11 sits in the middle of M6's 48 fingers, so that its centroid is
    # M6's (Rz tracks 1/gm6, design review R23); the end dummies give both halves of M6 the same
    # neighbours. The row's left edge keeps the bus's columns (10 at 2.2 um, left of the row's
    # ring) 4.5 um right of MR's ZB spine, so that the ZB and VDD jogs above cross no column;
    # the OUT spine then lands on M6's left half.
    gN = 0.6
    yN1 = snap(rP[1] - 0.4 - 2.0 - 1.2 - 10.46)
    xrow = snap(xMR + 4.5 + 0.9 + 9 * 2.2 + 1.6 + 1.0)
    xMD = snap(xrow + dhw(n4))
    xDl = snap(xMD + dhw(n4) + gN + dhw(dum))
    xM6L = snap(xDl + dhw(dum) + gN + dhw(m6c))
    assert xM6L - dhw(m6c) + 1.0 < xOUT - wOUT / 2 and xOUT + wOUT / 2 < xM6L + dhw(m6c) - 1.0
    xM11 = snap(xM6L + dhw(m6c) + gN + dhw(n4))
    xM6R = snap(xM11 + dhw(n4) + gN + dhw(m6c))
    xDr = snap(xM6R + dhw(m6c) + gN + dhw(dum))
    xMZ = snap(xDr + dhw(dum) + gN + dhw(mzc))
    M6L = Dev(lay, "lout_m6", xM6L, yN1, ("VSS", "OUT"), "TN", "M6L")
    M6R = Dev(lay, "lout_m6", xM6R, yN1, ("VSS", "OUT"), "TN", "M6R")
    MZ = Dev(lay, "lout_mz", xMZ, yN1 - dyc(mzc), ("TN", "X"), "ZG", "MZ")
    # M11 and MD: 4 fingers each, strips VSS | G11 | VSS | G11 | VSS (MD: XR for G11), gate
    # contacts at the bottom only, so that M6's top gate bar (TN) runs on over M11
    M11 = Dev(lay, "lout_n4", xM11, yN1 - dyc(n4), ("VSS", "G11"), "G11", "M11")
    MD = Dev(lay, "lout_n4", xMD, yN1 - dyc(n4), ("VSS", "XR"), "XR", "MD")
    # the dummies: one finger each, gate (bottom contact), source and drain on VSS
    DL = Dev(lay, "lout_dum", xDl, yN1 - dyc(dum), ("VSS", "VSS"), "VSS", "DL")
    DR = Dev(lay, "lout_dum", xDr, yN1 - dyc(dum), ("VSS", "VSS"), "VSS", "DR")
    ndevs = [MD, DL, M6L, M11, M6R, DR, MZ]
    for layer in (NSDM, LVTN):
        lay.fill(ndevs, layer)
    nbb = (min(d.bbox[0] for d in ndevs), min(d.bbox[1] for d in ndevs),
           max(d.bbox[2] for d in ndevs), max(d.bbox[3] for d in ndevs))
    rN1 = (snap(nbb[0] - 1.0), snap(nbb[1] - 1.6), snap(nbb[2] + 1.6), snap(nbb[3] + 1.0))
    lay.ring(*rN1, "p", "VSS")

    # N1 bands: VSS / OUT / VSS / OUT+XR / VSS (OUT runs on over M11's strips, unconnected)
    t0, t1 = M6L.strips[0][1] - yN1, M6L.strips[0][3] - yN1
    nbn, gapn = 5, 1.0
    bhn = (t1 - t0 - (nbn - 1) * gapn) / nbn
    nband = []
    for i in range(nbn):
        y0 = snap(yN1 + t0 + i * (bhn + gapn))
        nband.append((y0, snap(y0 + bhn)))
    vss_x = [d.sx(k) for d in (MD, DL, M6L, M11, M6R) for k in range(0, len(d.strips), 2)]
    vss_x += [DL.sx(1), DR.sx(0), DR.sx(1)]
    for i in (0, 2, 4):
        y0, y1 = nband[i]
        lay.rect(M2, min(vss_x) - 0.165, y0, max(vss_x) + 0.165, y1, "VSS")
        for x in vss_x:
            lay.via1(x - 0.165, y0, x + 0.165, y1, "VSS", m2=False)
    for i in (1, 3):
        y0, y1 = nband[i]
        xs = [d.sx(k) for d in (M6L, M6R) for k in range(1, len(d.strips), 2)]
        lay.rect(M2, min(xs) - 0.165, y0, max(xs) + 0.165, y1, "OUT")
        for x in xs:
            lay.via1(x - 0.165, y0, x + 0.165, y1, "OUT", m2=False)
        lay.via2(xOUT - wOUT / 2, y0, xOUT + wOUT / 2, y1, "OUT", m2=False)
    # MZ: X bands on bands 1 and 3, joined by a met2 line on MZ's right that goes down
    xzx = [MZ.sx(k) for k in range(1, len(MZ.strips), 2)]
    xXv = snap(MZ.strips[-1][2] + 0.5)
    for i in (1, 3):
        y0, y1 = nband[i]
        lay.rect(M2, min(xzx) - 0.165, y0, xXv + 0.4, y1, "X")
        for x in xzx:
            lay.via1(x - 0.165, y0, x + 0.165, y1, "X", m2=False)
    # M6's top gate bar runs on over M11, the right dummy and MZ; MZ's TN strips reach it
    gt = M6L.ptop
    lay.rect(M1, gt[0][0], gt[0][1], MZ.strips[-1][2], gt[0][3] + 0.3, "TN")
    for k in range(0, len(MZ.strips), 2):
        r = MZ.strips[k]
        lay.rect(M1, r[0], r[3] - 0.1, r[2], gt[0][1] + 0.1, "TN")
    gb = M6L.pbot
    lay.rect(M1, gb[0][0], gb[0][1] - 0.6, gb[-1][2], gb[0][3], "TN")
    lay.rect(M1, M6R.pbot[0][0], gb[0][1], M6R.pbot[-1][2], gb[0][3], "TN")
    zb = MZ.pbot
    lay.rect(M1, zb[0][0], zb[0][1] - 0.6, zb[-1][2], zb[0][3], "ZG")
    # diodes M11 (G11) and MD (XR): a met1 bar over the fingers' gate pads (bottom), the drain
    # strips run down into it
    for d in (M11, MD):
        ps = d.pbot
        lay.rect(M1, ps[0][0], ps[0][1] - (0.6 if d is M11 else 0), ps[-1][2], ps[0][3], d.gate)
        for k in range(1, len(d.strips), 2):
            r = d.strips[k]
            lay.rect(M1, r[0], ps[0][1], r[2], r[1] + 0.2, d.gate)
    # dummies: the gate pad and both strips joined on met1 (VSS through the bands)
    for d in (DL, DR):
        s0_, s1_, p = d.strips[0], d.strips[1], d.pbot[0]
        lay.rect(M1, s0_[0], p[1], s1_[2], s0_[1] + 0.2, "VSS")

    # ============================================================ bus columns
    order = ["ZB", "VDD", "NULLEN", "NULLB", "ZG", "X", "TN", "XR", "G11", "VSS"]
    pitch = 2.2
    xbus1 = snap(rN1[0] - 1.6)
    cols = {}
    for k, net in enumerate(reversed(order)):
        w = 1.2 if net in ("VDD", "VSS") else 0.6
        cols[net] = Column(net, xbus1 - 0.9 - k * pitch, w)

    # N1 exits to the left: VSS (band 2, whole), G11 (band 1), XR (band 3)
    yv = snap((nband[2][0] + nband[2][1]) / 2)
    y0, y1 = snap(yv - 0.75), snap(yv + 0.75)
    lay.rect(M2, cols["VSS"].x0, y0, MD.sx(0), y1, "VSS")
    lay.via2(cols["VSS"].x0, y0, cols["VSS"].x1, y1, "VSS", m2=False)
    cols["VSS"].ys += [y0, y1]
    lay.take(snap((y0 + y1) / 2), y1 - y0, (cols["VSS"].x0, MD.sx(0)), "VSS")
    lay.via1(rN1[0], y0, rN1[0] + 0.41, y1, "VSS", m1=False, m2=False)   # ties the N1 ring
    for net, i, d in (("XR", 3, MD),):
        y = snap((nband[i][0] + nband[i][1]) / 2)
        y0, y1 = snap(y - 0.25), snap(y + 0.25)
        lay.rect(M2, cols[net].x0, y0, d.sx(1) + 0.165, y1, net)
        lay.via1(d.sx(1) - 0.165, nband[i][0], d.sx(1) + 0.165, nband[i][1], net)
        lay.via2(cols[net].x0, y0, cols[net].x1, y1, net, m2=False)
        cols[net].ys += [y0, y1]
        lay.take(y, y1 - y0, (cols[net].x0, d.sx(1) + 0.165), net)

    # N1 exits at the bottom: TN (M6's bottom gate bar), ZG (MZ's), X (MZ's X line)
    ych = snap(rN1[1] - 0.8)
    yTN, yZG, yX, yG = ych, snap(ych - 0.5), snap(ych - 1.0), snap(ych - 1.7)
    xtn = snap(gb[0][0] + 0.5)
    lay.via1(xtn - 0.165, gb[0][1] - 0.6, xtn + 0.165, gb[0][1] - 0.27, "TN", m1=False)
    lay.rect(M2, xtn - 0.165, yTN - 0.165, xtn + 0.165, gb[0][1] - 0.27, "TN")
    lay.rect(M2, cols["TN"].x0, yTN - 0.165, xtn + 0.165, yTN + 0.165, "TN")
    xzg = snap(zb[0][0] + 0.3)
    lay.via1(xzg - 0.165, zb[0][1] - 0.6, xzg + 0.165, zb[0][1] - 0.27, "ZG", m1=False)
    lay.rect(M2, xzg - 0.165, yZG - 0.165, xzg + 0.165, zb[0][1] - 0.27, "ZG")
    lay.rect(M2, cols["ZG"].x0, yZG - 0.165, xzg + 0.165, yZG + 0.165, "ZG")
    lay.rect(M2, xXv, yX - 0.165, xXv + 0.4, nband[3][1], "X")
    lay.rect(M2, cols["X"].x0, yX - 0.165, xXv + 0.4, yX + 0.165, "X")
    # G11: from M11's bar (the row's middle) down on met3 over the lines above, then met2
    xg = snap((M11.pbot[0][0] + M11.pbot[-1][2]) / 2)
    yb = snap(M11.pbot[0][1] - 0.6)
    lay.via1(xg - 0.3, yb, xg + 0.3, yb + 0.6, "G11", m1=False)
    lay.via2(xg - 0.3, yb, xg + 0.3, yb + 0.6, "G11", m2=False)
    lay.rect(M3, xg - 0.3, yG - 0.3, xg + 0.3, yb + 0.6, "G11")
    lay.via2(xg - 0.3, yG - 0.3, xg + 0.3, yG + 0.3, "G11", m3=False)
    lay.rect(M2, cols["G11"].x0, yG - 0.165, xg + 0.3, yG + 0.165, "G11")
    for net, y in (("TN", yTN), ("ZG", yZG), ("X", yX), ("G11", yG)):
        lay.via2(cols[net].x0, y - 0.165, cols[net].x1, y + 0.165, net, ix=0.09, iy=0.065,
                 m2=False)
        cols[net].ys += [y - 0.165, y + 0.165]
        lay.take(y, 0.33, (cols[net].x0, 1e9), net)

    # ============================================================ switches (left)
    ystk = snap(rN1[3] - 1.2)          # the stack's top
    xA = snap(cols[order[0]].x0 - 12.0)  # switch column
    cur = ystk
    xring0, xring1 = snap(xA - 1.7), snap(xA + 1.7)   # the switch rings' outer sides

    def place(cellname, nets, gate, name, pmos, local):
        """Place a one-finger switch under cur, pins on free rows; returns the Dev and pins.
        A left strip on the ring's own net (local) goes on met1 straight to the ring's left side."""
        nonlocal cur
        c = lay.cells[cellname]
        (cx0, cy0), (cx1, cy1) = c.bounding_box()
        m1s = [p.bounding_box() for p in c.polygons if (p.layer, p.datatype) == M1]
        pad = [b for b in m1s if b[1][1] - b[0][1] < 0.3][0]
        y = snap(cur - cy1)
        while True:
            if pmos:
                yg = pad[1][1] - 0.165
                pins = [yg, yg + 0.5, yg + 1.0]
            else:
                yg = pad[0][1] + 0.165
                pins = [yg, yg - 0.5, yg - 1.0]
            pn = [gate, nets[1], nets[0]]
            xrs = [(xA - 1.0, cols[n].x1) for n in pn]
            if nets[0] == local:
                pins, pn, xrs = pins[:2], pn[:2], xrs[:2]
            if all(lay.free(y + p, 0.33, xr, n) for p, xr, n in zip(pins, xrs, pn)):
                break
            y = snap(y - 0.05)
        d = Dev(lay, cellname, xA, y, nets, gate, name)
        pins = [snap(y + p) for p in pins]
        for p, xr, n in zip(pins, xrs, pn):
            lay.take(p, 0.33, xr, n)
        # gate pin: met1 patch on the pad, then via1
        g = (d.ptop or d.pbot)[0]
        gx = snap((g[0] + g[2]) / 2)
        if pmos:
            lay.rect(M1, g[0], pins[0] - 0.165, g[2], g[3], gate)
        else:
            lay.rect(M1, g[0], g[1], g[2], pins[0] + 0.165, gate)
        lay.via1(gx - 0.075 - 0.09, pins[0] - 0.165, gx + 0.075 + 0.09, pins[0] + 0.165, gate,
                 m1=False)
        out = [(gx, pins[0], gate)]
        # strip 1 (right) on pins[1], strip 0 (left) on pins[2] or to the ring
        if nets[0] == local:
            r = d.strips[0]
            yp = snap(pins[1] + (0.5 if pmos else -0.5))
            lay.rect(M1, r[0], min(r[1], yp - 0.165), r[2], max(r[3], yp + 0.165), local)
            lay.rect(M1, xring0, yp - 0.165, r[2], yp + 0.165, local)
            pins = pins + [yp]
        for k, yp in ((1, pins[1]), (0, pins[2])):
            if k == 0 and nets[0] == local:
                continue
            r = d.strips[k]
            x = d.sx(k)
            lay.rect(M1, r[0], min(r[1], yp - 0.165), r[2], max(r[3], yp + 0.165), nets[k])
            lay.pin(x, yp, nets[k])
            out.append((x, yp, nets[k]))
        cur = snap(min(d.bbox[1], min(pins) - 0.165) - 0.45)
        return d, out

    pins = []
    # n-well island: I2P, TZP (its n-well 1.3 um under the big one)
    cur = snap(rP[1] - 0.4 - 1.3 - 0.4 - 1.0)
    yisl = cur
    pis = []
    for cellname, nets, gate, name in (("lout_pi2", ("VDD", "NULLB"), "NULLEN", "I2P"),
                                       ("lout_ptz", ("ZB", "ZG"), "NULLB", "TZP")):
        d, p = place(cellname, nets, gate, name, True, "VDD")
        pis.append(d)
        pins += p
    lay.fill(pis, PSDM)
    bb = (min(d.bbox[0] for d in pis), min(d.bbox[1] for d in pis),
          max(d.bbox[2] for d in pis), max(d.bbox[3] for d in pis))
    rI = (xring0, snap(bb[1] - 1.0), xring1, snap(yisl + 1.0))
    lay.ring(*rI, "n", "VDD")
    lay.rect(NWELL, rI[0] - 0.4, rI[1] - 0.4, rI[2] + 0.4, rI[3] + 0.4)
    ytie = snap(rI[1] + 0.205)
    xr = (rI[2] - 0.5, cols["VDD"].x1)
    while not lay.free(ytie, 0.33, xr, "VDD"):
        ytie = snap(ytie + 0.05)
    lay.take(ytie, 0.33, xr, "VDD")
    lay.via1(rI[2] - 0.41, ytie - 0.165, rI[2], ytie + 0.165, "VDD", m1=False)
    pins.append((snap(rI[2] - 0.205), ytie, "VDD"))
    # p-tap ring with I2N, MZO, TZN
    cur = snap(rI[1] - 0.4 - 1.0 - 1.0)
    ysw = cur
    sws = []
    for cellname, nets, gate, name in (("lout_ni2", ("VSS", "NULLB"), "NULLEN", "I2N"),
                                       ("lout_nsw", ("VSS", "ZG"), "NULLB", "MZO"),
                                       ("lout_nsw", ("ZB", "ZG"), "NULLEN", "TZN")):
        d, p = place(cellname, nets, gate, name, False, "VSS")
        sws.append(d)
        pins += p
    lay.fill(sws, NSDM)
    bb = (min(d.bbox[0] for d in sws), min(d.bbox[1] for d in sws),
          max(d.bbox[2] for d in sws), max(d.bbox[3] for d in sws))
    rS = (xring0, snap(bb[1] - 1.0), xring1, snap(ysw + 1.0))
    lay.ring(*rS, "p", "VSS")
    ytie = snap(rS[1] + 0.205)
    xr = (rS[2] - 0.5, cols["VSS"].x1)
    while not lay.free(ytie, 0.33, xr, "VSS"):
        ytie = snap(ytie + 0.05)
    lay.take(ytie, 0.33, xr, "VSS")
    lay.via1(rS[2] - 0.41, ytie - 0.165, rS[2], ytie + 0.165, "VSS", m1=False)
    pins.append((snap(rS[2] - 0.205), ytie, "VSS"))

    # M10 | MF under row N1, right of the bus, turned a quarter (fingers along x), MF beside
    # M10, in their own p-tap ring; their stubs run left to the bus
    n8 = lay.cells["lout_n8"]
    hw8 = dhw(n8)
    (_, _), (n8hw, n8hh) = n8.bounding_box()
    xM10 = snap(cols["VSS"].x1 + 1.0 + 1.0 + n8hh)
    xpin8 = snap(xM10 - n8hh + 1.1)
    top8 = min(yG - 0.165 - 0.6, rN1[1] - 0.6)
    y8 = snap(top8 - 1.0 - n8hw - (2 * hw8 + gN))
    nets8 = ("G11", "ZB", "VDD", "XR")
    while True:
        rows8 = [y8 - 0.645, y8 + 0.645, y8 + 2 * hw8 + gN - 0.645, y8 + 2 * hw8 + gN + 0.645]
        xr8 = [(cols[n].x0, xpin8 + 0.165) for n in nets8]
        if all(lay.free(y, 0.33, xr, n) for y, xr, n in zip(rows8, xr8, nets8)):
            break
        y8 = snap(y8 - 0.05)
    # turned: cell strip 0 (x<0) lies below, strip 1 above; the cell's top pads at the left end
    M10 = Dev(lay, "lout_n8", xM10, y8, ("G11", "ZB"), "ZB", "M10", rot=True)
    MF = Dev(lay, "lout_n8", xM10, snap(y8 + 2 * hw8 + gN), ("VDD", "XR"), "ZB", "MF", rot=True)
    lay.fill([M10, MF], NSDM)
    lay.fill([M10, MF], LVTN)
    pa, pc = M10.ptop[0], MF.ptop[0]
    bar = lay.rect(M1, pa[0] - 0.3, pa[1], pa[2], pc[3], "ZB")
    r = M10.strips[1]
    lay.rect(M1, bar[2] - 0.1, r[1], r[0] + 0.1, r[3], "ZB")
    bb = (M10.bbox[0], M10.bbox[1], MF.bbox[2], MF.bbox[3])
    r8 = (snap(bb[0] - 1.0), snap(bb[1] - 1.0), snap(bb[2] + 1.0), snap(bb[3] + 1.0))
    lay.ring(*r8, "p", "VSS")
    # pins near the strips' left ends: G11 (M10 strip 0), ZB (M10 strip 1, the diode's drain),
    # VDD (MF strip 0), XR (MF strip 1)
    for d, k in ((M10, 0), (M10, 1), (MF, 0), (MF, 1)):
        n = d.strip_net(k)
        y = d.sy(k)
        lay.take(y, 0.33, (cols[n].x0, xpin8 + 0.165), n)
        lay.pin(xpin8, y, n)
        pins.append((xpin8, y, n))
    cand = [snap(r8[3] - 0.3 - 0.05 * k) for k in range(0, 400)]
    xr = (cols["VSS"].x0, r8[0] + 0.5)
    y = [c for c in cand if r8[1] + 0.2 <= c and lay.free(c, 0.33, xr, "VSS")][0]
    lay.take(y, 0.33, xr, "VSS")
    lay.via1(r8[0], y - 0.165, r8[0] + 0.41, y + 0.165, "VSS", m1=False)
    pins.append((snap(r8[0] + 0.205), y, "VSS"))

    # stubs
    for x, y, net in pins:
        lay.stub(x, y, cols[net])

    # ============================================================ spines and columns
    # OUT spine: from the top of P1's bands down to N1's lowest OUT band
    ytopP = snap(yrow[0] + s1)
    lay.rect(M3, xOUT - wOUT / 2, nband[1][0], xOUT + wOUT / 2, ytopP, "OUT")
    yout = snap(rN1[3] + 1.0)
    ports["OUT"] = (xOUT - wOUT / 2, yout, xOUT + wOUT / 2, snap(yout + 2.5))
    # ZB from MR down, a jog to its column
    yjz = snap(rN1[3] + 0.5)
    yjv = snap(yjz + 1.5)
    lay.rect(M3, xMR - 0.5, yjz - 0.5, xMR + 0.5, ytopP, "ZB")
    c = cols["ZB"]
    lay.rect(M3, min(c.x0, xMR - 0.5), yjz - 0.5, max(c.x1, xMR + 0.5), yjz + 0.5, "ZB")
    c.ys.append(yjz + 0.5)
    # VDD spine down to a jog to its column
    lay.rect(M3, xVDDs - wVDD / 2, yjv - 0.6, xVDDs + wVDD / 2, ytopP, "VDD")
    c = cols["VDD"]
    lay.rect(M3, min(c.x0, xVDDs - wVDD / 2), yjv - 0.6, max(c.x1, xVDDs + wVDD / 2),
             yjv + 0.6, "VDD")
    c.ys.append(yjv + 0.6)
    # columns down to the pads
    ylow = min(min(c.ys) for c in cols.values() if c.ys)
    ypad1 = snap(min(ylow, r8[1], rS[1], rN1[1]) - 1.0)
    ypad0 = snap(ypad1 - 1.8)
    for net, c in cols.items():
        if not c.ys:
            continue
        lay.rect(M3, c.x0, ypad1 - 0.1, c.x1, max(c.ys), net)
        if net in PORTS:
            ports[net] = lay.rect(M3, c.x - 0.9, ypad0, c.x + 0.9, ypad1, net)
        elif min(c.ys) < ypad1:
            pass

    # the cell's lower left corner to the origin
    (bx, by), _ = top.bounding_box()
    bx, by = snap(bx), snap(by)
    for p in top.polygons:
        p.translate(-bx, -by)
    for r in top.references:
        r.origin = (snap(r.origin[0] - bx), snap(r.origin[1] - by))
    ports = {n: (snap(a - bx), snap(b - by), snap(c - bx), snap(d - by))
             for n, (a, b, c, d) in ports.items()}

    # labels on the pads
    for net, (x0, y0, x1, y1) in ports.items():
        top.add(gdstk.Label(net, ((x0 + x1) / 2, (y0 + y1) / 2), layer=70, texttype=5))

    errs = lay.check()
    for e in errs[:40]:
        print("CHECK", e, file=sys.stderr)
    if errs:
        print(f"CHECK: {len(errs)} spacing conflicts between nets", file=sys.stderr)
    lay.errs = errs

    if top.name not in [c.name for c in lib.cells]:
        lib.add(top)
    return top, {n: (70, 20, ports[n]) for n in PORTS}


def main():
    os.makedirs(OUTDIR, exist_ok=True)
    dev_gds = os.path.join(OUTDIR, f"{PREFIX}_devices.gds")
    tcl = os.path.join(HERE, f"{PREFIX}_devices.tcl")
    rc = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "magic", "sky130A.magicrc")
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rc, tcl, dev_gds], cwd=ROOT,
                   check=True, stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
    lib = gdstk.read_gds(dev_gds)
    for c in list(lib.cells):
        if c.name == f"{PREFIX}_devices":
            lib.remove(c)
    top, ports = draw(lib)
    out = os.path.join(OUTDIR, f"{PREFIX}.gds")
    lib.write_gds(out)
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"{out}: {TOP} {x1 - x0:.2f} x {y1 - y0:.2f} um")
    for n, p in ports.items():
        print(f"  {n:7s} {p}")


if __name__ == "__main__":
    main()
