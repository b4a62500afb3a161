"""llatune_lin: the buffer's input stage (PMOS pair, NMOS mirror, tail, bias diode, CAL switches).

draw(lib) places the device cells that layout/lin_devices.tcl generated with the kit's Magic
generators (already read into lib) and draws every wire, ring and pad itself.

Floorplan, left to right:
  input pair: two 24-finger rows (w16 l6), units of two fingers ABBA.../BAAB... (common
  centroid both ways; row 2 is mirrored and shifted one finger so that no two channel stubs
  meet), one dummy finger at each row end (tied to VW), in one n-tap ring on VW, the pair's
  own well, with an n-tap bar (li) along the channel; S, TP, TN run in the channel between the
  rows, the gate lines INP/INN outside the rows; the VW pad inside the ring at its left end;
  a 5.5 um gap with the INP/INN joins (met3, the INP pad on it) and the TP/TN jogs (met2);
  top right: tail + bias diode in one 28-finger row (w16 l2, the diode's 4 fingers in the
  middle) and the inverter's PMOS, in one n-tap ring on VDD; its S bus is the pair's S1 line;
  right of the tail, the well's switch XSW and RPB's bridge XSPP (gates on CALB);
  bottom right: a p-tap ring (VSS) round the NMOS mirror (24 fingers, drain strips ABBA ABBA
  ABBA, a dummy at each end) and the CAL switches with the inverter's NMOS; over the CAL pad,
  the bridge's XSPN (gate on CAL), joined to XSPP by met3 lines (PB, IBIAS) with their pads.
VDD is a met2 rail along the top, VSS a met2 rail along the bottom; signal pads are met3.
Nothing on met4 or above.
"""
import os
import subprocess
import sys

import gdstk

PREFIX = "lin"
CELL = "llatune_lin"

DIFF = (65, 20)
TAP = (65, 44)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
M1 = (68, 20)
V1 = (68, 44)
M2 = (69, 20)
V2 = (69, 44)
M3 = (70, 20)
NSDM = (93, 44)
PSDM = (94, 20)
NWELL = (64, 20)

G = 0.005  # grid


def snap(v):
    return round(round(v / G) * G, 4)


class Dev:
    """Terminal shapes of one placed device cell, read from its GDS polygons."""

    def __init__(self, top, cell, x, y, refl=False):
        top.add(gdstk.Reference(cell, (x, y), x_reflection=refl))
        dif = [p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == DIFF]
        dy0 = min(b[0][1] for b in dif)
        dy1 = max(b[1][1] for b in dif)

        def tf(b):
            (a, c), (d, e) = b
            if refl:
                c, e = -e, -c
            return (snap(a + x), snap(c + y), snap(d + x), snap(e + y))

        self.strips, self.gates = [], []
        for p in cell.polygons:
            if (p.layer, p.datatype) != M1:
                continue
            b = p.bounding_box()
            ym = (b[0][1] + b[1][1]) / 2
            (self.strips if dy0 <= ym <= dy1 else self.gates).append(tf(b))
        self.strips.sort()
        self.gates.sort()
        self.bbox = tf(cell.bounding_box())
        self.diff = tf(((min(b[0][0] for b in dif), dy0), (max(b[1][0] for b in dif), dy1)))


def xc(b):
    return snap((b[0] + b[2]) / 2)


def yc(b):
    return snap((b[1] + b[3]) / 2)


class Drawer:
    def __init__(self, cell):
        self.c = cell

    def rect(self, lay, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.c.add(gdstk.rectangle((x0, y0), (x1, y1), layer=lay[0], datatype=lay[1]))

    def via1(self, x, y):
        x, y = snap(x), snap(y)
        self.rect(V1, x - 0.075, y - 0.075, x + 0.075, y + 0.075)
        self.rect(M1, x - 0.16, y - 0.16, x + 0.16, y + 0.16)
        self.rect(M2, x - 0.16, y - 0.16, x + 0.16, y + 0.16)

    def via2(self, x, y):
        x, y = snap(x), snap(y)
        self.rect(V2, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.rect(M2, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        self.rect(M3, x - 0.25, y - 0.25, x + 0.25, y + 0.25)

    def hline(self, lay, x0, x1, y, w=0.5):
        self.rect(lay, x0, y - w / 2, x1, y + w / 2)

    def vline(self, lay, x, y0, y1, w=0.5):
        self.rect(lay, x - w / 2, y0, x + w / 2, y1)

    def v1row(self, x0, x1, y, pitch=0.5):
        """A row of bare via1 squares between a ring's met1 side and a met2 rail."""
        n = int((x1 - x0 - 0.15) // pitch) + 1
        s = x0 + ((x1 - x0) - (0.15 + (n - 1) * pitch)) / 2
        for i in range(n):
            x = snap(s + i * pitch)
            self.rect(V1, x, y - 0.075, x + 0.15, y + 0.075)

    def cuts(self, x0, y0, x1, y1, end=0.0, metal=True):
        """licon and mcon rows centred in the strip x0..x1 / y0..y1 (along its long side),
        keeping 'end' um clear at both ends."""
        horiz = (x1 - x0) >= (y1 - y0)
        a, b = (x0, x1) if horiz else (y0, y1)
        w = (y1 - y0) if horiz else (x1 - x0)
        a, b = a + end, b - end
        for cut, sz, pitch in ((LICON, 0.17, 0.34), (MCON, 0.17, 0.36))[:2 if metal else 1]:
            n = int((b - a - 0.24 - sz) // pitch) + 1
            s0 = snap(a + ((b - a) - (sz + (n - 1) * pitch)) / 2)
            o = snap((x0 if not horiz else y0) + (w - sz) / 2)
            for i in range(n):
                p = snap(s0 + i * pitch)
                if horiz:
                    self.rect(cut, p, o, p + sz, o + sz)
                else:
                    self.rect(cut, o, p, o + sz, p + sz)

    def tapbar(self, x0, y0, x1, y1, kind, end=0.0, metal=True):
        for lay in (TAP, LI, M1) if metal else (TAP, LI):
            self.rect(lay, x0, y0, x1, y1)
        e = 0.125
        self.rect(NSDM if kind == "n" else PSDM, x0 - e, y0 - e, x1 + e, y1 + e)
        self.cuts(x0, y0, x1, y1, end, metal)

    def ring(self, x0, y0, x1, y1, kind, w=0.41):
        """Tap ring (outer box x0..x1, y0..y1) on tap/li/met1 with licon and mcon rows.
        kind 'n': n-tap in an n-well (VDD); 'p': p-tap in the substrate (VSS)."""
        self.tapbar(x0, y0, x1, y0 + w, kind)
        self.tapbar(x0, y1 - w, x1, y1, kind)
        self.tapbar(x0, y0, x0 + w, y1, kind, end=w + 0.1)
        self.tapbar(x1 - w, y0, x1, y1, kind, end=w + 0.1)
        if kind == "n":
            self.rect(NWELL, x0 - 0.25, y0 - 0.25, x1 + 0.25, y1 + 0.25)

    def label(self, lay, text, x, y):
        self.c.add(gdstk.Label(text, (snap(x), snap(y)), layer=lay[0], texttype=5))


def groups(pattern):
    """Consecutive units of one letter -> (letter, first finger, last finger); 2 fingers/unit."""
    out = []
    for u, ch in enumerate(pattern):
        if out and out[-1][0] == ch:
            out[-1][2] = 2 * u + 1
        else:
            out.append([ch, 2 * u, 2 * u + 1])
    return out


def draw(lib):
    cells = {c.name: c for c in lib.cells}
    top = gdstk.Cell(CELL)
    d = Drawer(top)
    W = 0.5            # bus / line width
    RW = 0.41          # ring width
    ports = {}

    def pad3(name, x, y, xv=None, yv=None, key=None):
        """A 1.6 x 1.6 met3 pad centred at (x, y), fed by a via2 at (xv, yv); a second pad of
        a net is the port `key`."""
        if xv is not None:
            d.via2(xv, yv)
        b = (snap(x - 0.8), snap(y - 0.8), snap(x + 0.8), snap(y + 0.8))
        d.rect(M3, *b)
        d.label(M3, name, x, y)
        ports[key or name] = (M3[0], M3[1], b)

    # ------------------------------------------------------------ input pair
    pair, pdum = cells["lin_pair"], cells["lin_pdum"]
    P1 = "ABBAABBAABBA"           # row 1 units (A = XM1: gate INP, drain TN)
    P2 = "BAABBAABBAAB"           # row 2 units (B = XM2: gate INN, drain TP)
    Y1 = snap(-pair.bounding_box()[0][1])          # row 1 bottom edge at y = 0
    Y2 = snap(-4.1 + pair.bounding_box()[0][1])    # row 2 (mirrored) top edge at y = -4.1
    r1 = Dev(top, pair, 0, Y1)
    pitch = snap(xc(r1.strips[1]) - xc(r1.strips[0]))
    r2 = Dev(top, pair, pitch, Y2, refl=True)      # shifted one finger: no stub meets another
    yS1, yTP, yTN, yS2 = -0.7, -1.6, -2.5, -3.4    # channel buses (met2)
    dgap = 1.0
    pw = (pdum.bounding_box()[1][0] - pdum.bounding_box()[0][0]) / 2
    pdw = max(b[1][0] for b in (p.bounding_box() for p in pdum.polygons if (p.layer, p.datatype) == DIFF))
    dums = []
    for r, y, refl in ((r1, Y1, False), (r2, Y2, True)):
        dums.append(Dev(top, pdum, snap(r.diff[0] - dgap - pdw), y, refl))
        dums.append(Dev(top, pdum, snap(r.diff[2] + dgap + pdw), y, refl))

    # sources / drains into the channel
    drains = {"TN": [], "TP": []}
    for r, pat, up in ((r1, P1, False), (r2, P2, True)):
        for k, s in enumerate(r.strips):
            if k % 2 == 0:
                net, y = "S", (yS2 if up else yS1)
            else:
                net = "TN" if pat[(k - 1) // 2] == "A" else "TP"
                y = yTN if net == "TN" else yTP
                drains[net].append(xc(s))
            if up:
                d.rect(M1, s[0], s[3] - 0.05, s[2], y)
            else:
                d.rect(M1, s[0], y, s[2], s[1] + 0.05)
            d.via1(xc(s), y)

    # gate groups and gate lines
    gl = {}
    for r, pat, up in ((r1, P1, False), (r2, P2, True)):
        g = r.gates
        if not up:
            bt = g[0][3] + 0.35
            yl = {"INP": bt + 0.6, "INN": bt + 1.5}
        else:
            bt = g[0][1] - 0.35
            yl = {"INP": bt - 0.6, "INN": bt - 1.5}
        first = {}
        for ch, f0, f1 in groups(pat):
            net = "INP" if ch == "A" else "INN"
            x0, x1 = g[f0][0], g[f1][2]
            if not up:
                d.rect(M1, x0, g[f0][1], x1, bt)
            else:
                d.rect(M1, x0, bt, x1, g[f0][3])
            xm = snap((x0 + x1) / 2)
            d.rect(M1, xm - 0.16, bt, xm + 0.16, yl[net])
            d.via1(xm, yl[net])
            first.setdefault(net, xm)
        gl[up] = (yl, first)

    # the pair's ring
    px0 = min(dm.bbox[0] for dm in dums) - dgap
    px1 = max(dm.bbox[2] for dm in dums) + dgap
    py1 = gl[False][0]["INN"] + W / 2 + 0.5
    py0 = gl[True][0]["INN"] - W / 2 - 0.5
    pairL, pairR = snap(px0 - RW), snap(px1 + RW)
    Ytop, Ybot = snap(py1 + RW), snap(py0 - RW)
    d.ring(pairL, Ybot, pairR, Ytop, "n")
    # an n-tap bar (tap and li only: the channel's met1 stubs cross it) between the rows, so
    # that every p-diffusion has an n-tap within 15 um (LU.3); it joins the ring's sides
    d.tapbar(pairL + 0.05, -2.255, pairR - 0.05, -1.845, "n", end=0.5, metal=False)
    # VW: the ring's left side on met1 to a pad left of row 2's dummy
    x_vw, y_vw = snap(pairL + 6.3), -12.0
    d.rect(M1, pairL + 0.2, y_vw - 0.16, x_vw + 0.16, y_vw + 0.16)
    d.via1(x_vw, y_vw)
    pad3("VW", x_vw, y_vw, x_vw, y_vw)
    # dummies: gate, source, drain to the ring (VW)
    for dm, refl in zip(dums, (False, False, True, True)):
        s0, s1, gp = dm.strips[0], dm.strips[1], dm.gates[0]
        if not refl:
            ty0, ty1 = s0[3] - 0.3, gp[3]
        else:
            ty0, ty1 = gp[1], s0[1] + 0.3
        d.rect(M1, s0[0], ty0, s1[2], ty1)
        if xc(dm.bbox) < 0:
            d.rect(M1, pairL + 0.2, ty0, s0[0] + 0.05, ty1)
        else:
            d.rect(M1, s1[2] - 0.05, ty0, pairR - 0.2, ty1)

    # x of the joins in the gap right of the pair: INP/INN on met3, TN/TP on met2
    x_inp, x_inn = snap(pairR + 1.0), snap(pairR + 2.6)
    x_tn, x_tp = snap(pairR + 3.5), snap(pairR + 4.5)
    xR = snap(pairR + 5.5)                 # outer left edge of the tail's and the mirror's rings

    # gate lines: row 1's end in the gap; row 2's go on to the switches (set below)
    for up in (False, True):
        yl, first = gl[up]
        if not up:
            d.hline(M2, first["INP"] - 0.25, x_inp + 0.25, yl["INP"])
            d.hline(M2, first["INN"] - 0.25, x_inn + 0.25, yl["INN"])
        d.via2(x_inp, yl["INP"])
        d.via2(x_inn, yl["INN"])
    y_fi, y_fn = gl[True][0]["INP"], gl[True][0]["INN"]
    d.vline(M3, x_inp, y_fi - 0.25, gl[False][0]["INP"] + 0.25)
    d.vline(M3, x_inn, y_fn - 0.25, gl[False][0]["INN"] + 0.25)
    pad3("INP", x_inp, 10.0)

    # channel buses; S2 joins S1 at the pair's left end, S1 runs on to the tail
    x_sj = snap(xc(r1.strips[0]) - 1.0)
    d.vline(M2, x_sj, yS2 - 0.25, yS1 + 0.25)
    d.hline(M2, x_sj - 0.25, xc(r2.strips[-1]) + 0.25, yS2)
    d.hline(M2, min(drains["TP"]) - 0.25, x_tp + 0.25, yTP)
    d.hline(M2, min(drains["TN"]) - 0.25, x_tn + 0.25, yTN)

    # ------------------------------------------------------------ tail + diode
    tail = cells["lin_tail"]
    Yt = snap(yS1 + 0.7 - tail.bounding_box()[0][1])     # its S bus on the pair's S1 line
    tw = (tail.bounding_box()[1][0] - tail.bounding_box()[0][0]) / 2
    Xt = snap(xR + RW + 1.0 + tw)
    t = Dev(top, tail, Xt, Yt)
    nf = len(t.gates)
    mid = nf // 2          # diode: fingers mid-2 .. mid+1, drain strips mid-1 and mid+1
    bt = t.gates[0][3] + 0.35
    y_pb, y_ib = snap(bt + 0.6), snap(bt + 1.5)
    assert y_ib + 0.2 + 0.5 <= Ytop - RW
    grp = [(0, mid - 3), (mid - 2, mid + 1), (mid + 2, nf - 1)]
    xs = []
    for f0, f1 in grp:
        d.rect(M1, t.gates[f0][0], t.gates[f0][1], t.gates[f1][2], bt)
        xs.append(snap((t.gates[f0][0] + t.gates[f1][2]) / 2))
    # diode: its drain strips join its gate bar
    for k in (mid - 1, mid + 1):
        s = t.strips[k]
        d.rect(M1, t.gates[k - 1][2], s[3] - 0.05, t.gates[k][0], t.gates[k][1] + 0.05)
    for x in (xs[0], xs[2]):
        d.rect(M1, x - 0.16, bt, x + 0.16, y_pb)
        d.via1(x, y_pb)
    d.hline(M2, xs[0] - 0.25, xs[2] + 0.25, y_pb)
    d.rect(M1, xs[1] - 0.16, bt, xs[1] + 0.16, y_ib)
    d.via1(xs[1], y_ib)
    pad3("PB", xs[0], y_pb - 0.55, xs[0], y_pb)
    pad3("IBIAS", xs[1], y_ib - 0.55, xs[1], y_ib)
    yb = t.bbox[1]
    ySt, yVt = snap(yb - 0.7), snap(yb - 1.6)
    sdr, src = [], []
    for k, s in enumerate(t.strips):
        if k in (mid - 1, mid + 1):
            continue
        y = yVt if k % 2 == 0 else ySt
        (src if k % 2 == 0 else sdr).append(xc(s))
        d.rect(M1, s[0], y, s[2], s[1] + 0.05)
        d.via1(xc(s), y)
    d.hline(M2, x_sj - 0.25, max(sdr) + 0.25, yS1)      # S1 = the tail's S bus
    # the mirror's row (below, in the p-tap ring) sets the x of everything right of it: its left
    # dummy 1 um inside the ring, then the 24 fingers, then the right dummy (dgap between them)
    mir, ndum = cells["lin_mir"], cells["lin_ndum"]
    nw = max(b[1][0] for b in (p.bounding_box() for p in ndum.polygons if (p.layer, p.datatype) == DIFF))
    nbw = ndum.bounding_box()[1][0]
    mdw = max(b[1][0] for b in (p.bounding_box() for p in mir.polygons if (p.layer, p.datatype) == DIFF))
    xdl = snap(xR + RW + 1.0 + nbw)
    Xm = snap(xdl + nw + dgap + mdw)
    xdr = snap(Xm + mdw + dgap + nw)
    swh = cells["lin_sw"].bounding_box()[1][0]
    # the inverter's PMOS sits in the tail's ring, right of the tail, and right of the mirror's
    # row by the switches' column (x_ip - 5.6 is the leftmost switch, 3 um clear of the dummy)
    x_ip = snap(max(t.bbox[2] + 1.0 + 1.7, xdr + nbw + 3.0 + swh + 5.6 + 0.5))
    tL, tR = xR, snap(x_ip + 1.7 + RW)
    tB = snap(yVt - W / 2 - 0.6 - RW)
    d.ring(tL, tB, tR, Ytop, "n")
    d.hline(M2, tL, max(src) + 0.25, yVt)
    d.via1(tL + RW / 2, yVt)

    invp = cells["lin_invp"]
    Yi = snap(tB + RW + 1.7)
    ip = Dev(top, invp, x_ip, Yi)
    s = ip.strips[0]                                       # source: down to the ring (VDD)
    d.rect(M1, s[0], tB + RW - 0.1, s[2], s[1] + 0.05)
    s = ip.strips[1]                                       # drain: CALB
    d.rect(M1, s[0], Yi - 1.2, s[2], s[1] + 0.05)
    d.via1(xc(s), Yi - 1.2)
    x_calb_v = xc(s)
    gp = ip.gates[0]                                       # gate: CAL, routed to the right
    d.rect(M1, gp[0], gp[1], x_ip + 1.16, gp[3] + 0.1)
    d.rect(M1, x_ip + 0.84, Yi - 1.36, x_ip + 1.16, gp[3] + 0.1)
    d.via1(x_ip + 1.0, Yi - 1.2)
    x_cal_v = snap(x_ip + 1.0)

    # ------------------------------------------------------------ mirror and switches
    rT = snap(tB - 0.25 - 1.5)             # p-tap ring top, clear of the tail's n-well
    xr0, xr1 = snap(xR + RW), snap(tR - RW)   # p-tap ring inner left / right
    m0 = Dev(gdstk.Cell("tmp"), mir, 0, 0)
    Ym = snap(rT - RW - 0.6 - W / 2 - (m0.gates[0][3] + 0.45 - 0.3))   # TP line under the ring top
    m = Dev(top, mir, Xm, Ym)
    mdl = Dev(top, ndum, xdl, Ym)
    mdr = Dev(top, ndum, xdr, Ym)
    # drain strips, each shared by two fingers, in the pattern ABBA ABBA ABBA (A = XM3, the
    # diode on TP; B = XM4 on TN): both halves have their centroid at the row's centre
    MIR = "ABBA" * 3
    assert len(MIR) == len(m.strips) // 2
    diode = [2 * j + 1 for j, ch in enumerate(MIR) if ch == "A"]
    g = m.gates
    bt = snap(g[0][3] + 0.45)
    yTPm = snap(bt - 0.3)
    d.rect(M1, g[0][0], g[0][1], g[-1][2], bt)
    for k in diode:                        # XM3 drains (TP) join the gate bar
        s = m.strips[k]
        d.rect(M1, g[k - 1][2], s[3] - 0.05, g[k][0], g[k][1] + 0.05)
    for gp in g:
        d.via1(xc(gp), yTPm)
    yb = m.bbox[1]
    yVm, yTNm = snap(yb - 0.7), snap(yb - 1.6)
    assert yTNm - 0.25 > y_fi + 0.25 + 1.0
    tn = []
    for k, s in enumerate(m.strips):
        if k % 2 == 0:
            y = yVm
        elif k in diode:
            continue
        else:
            y = yTNm
            tn.append(xc(s))
        d.rect(M1, s[0], y, s[2], s[1] + 0.05)
        d.via1(xc(s), y)
    d.hline(M2, xr0 - RW, mdr.strips[1][2], yVm)
    d.via1(xr0 - RW / 2, yVm)
    # dummies: gate, source, drain to VSS (left one to the ring, right one to the VSS bus)
    for dm, left in ((mdl, True), (mdr, False)):
        s0_, s1_, gp = dm.strips[0], dm.strips[1], dm.gates[0]
        d.rect(M1, s0_[0], s0_[3] - 0.3, s1_[2], gp[3])
        if left:
            d.rect(M1, xr0 - 0.2, s0_[3] - 0.3, s0_[0] + 0.05, gp[3])
        else:
            for s in (s0_, s1_):
                d.rect(M1, s[0], yVm, s[2], s[1] + 0.05)
                d.via1(xc(s), yVm)
    # TP / TN from the pair's channel
    d.vline(M2, x_tp, yTPm - 0.25, yTP + 0.25)
    d.hline(M2, x_tp - 0.25, xc(g[-1]) + 0.25, yTPm)
    d.vline(M2, x_tn, yTNm - 0.25, yTN + 0.25)
    d.hline(M2, x_tn - 0.25, max(tn) + 0.25, yTNm)
    pad3("TP", Xm + 5.0, yTPm, Xm + 5.0, yTPm)
    pad3("TN", Xm, yTNm, Xm, yTNm)

    # switches, right of the mirror and left of the inverter's PMOS:
    # XSFB (FB-INN, gate CALB), XSIN (INN-INP, gate CAL), XI1N (CALB-VSS, gate CAL)
    sw, invn = cells["lin_sw"], cells["lin_invn"]
    s0 = Dev(gdstk.Cell("tmp"), sw, 0, 0)
    Ys = snap(y_fi + W / 2 + 0.5 - s0.strips[0][1])
    x_n, x_s, x_f = snap(x_ip - 1.6), snap(x_ip - 3.6), snap(x_ip - 5.6)
    xn = Dev(top, invn, x_n, Ys)
    xsin = Dev(top, sw, x_s, Ys)
    xsfb = Dev(top, sw, x_f, Ys)
    assert xsfb.bbox[0] - 3.0 > mdr.bbox[2] and x_f - 2.8 > xc(g[-1]) + 0.6
    y_cal = snap(xsin.gates[0][3] + 0.7)
    y_calb = snap(y_cal + 0.9)
    assert y_calb + 0.25 + 0.5 < rT - RW
    # row 2's gate lines run on as the switches' feeds
    yl, first = gl[True]
    d.hline(M2, first["INP"] - 0.25, xc(xsin.strips[1]) + 0.25, y_fi)
    d.hline(M2, first["INN"] - 0.25, xc(xsin.strips[0]) + 0.25, y_fn)
    for s, y in ((xsin.strips[1], y_fi), (xsin.strips[0], y_fn), (xsfb.strips[1], y_fn)):
        d.rect(M1, s[0], y, s[2], s[1] + 0.05)
        d.via1(xc(s), y)
    # FB, out to the left
    s = xsfb.strips[0]
    d.rect(M1, x_f - 1.36, Ys - 0.16, s[2], Ys + 0.16)
    d.via1(x_f - 1.2, Ys)
    d.rect(M2, x_f - 2.0, Ys - 0.2, x_f - 1.04, Ys + 0.2)
    pad3("FB", x_f - 2.0, Ys, x_f - 1.8, Ys)
    # gates
    for dv, y in ((xsin, y_cal), (xn, y_cal), (xsfb, y_calb)):
        gp = dv.gates[0]
        x = xc(gp)
        d.rect(M1, x - 0.16, gp[1], x + 0.16, y)
        d.via1(x, y)
    # XI1N: source to the ring's right side, drain up to CALB
    s = xn.strips[1]
    d.rect(M1, s[0], s[1], xr1 + 0.2, s[3])
    s = xn.strips[0]
    d.rect(M1, x_n - 1.045, s[1], s[2], s[1] + 0.23)
    d.rect(M1, x_n - 1.045, s[1], x_n - 0.725, y_calb)
    d.via1(x_n - 0.885, y_calb)
    d.hline(M2, xc(xsin.gates[0]) - 0.25, x_cal_v + 0.15, y_cal)
    d.hline(M2, xc(xsfb.gates[0]) - 0.25, x_calb_v + 0.15, y_calb)
    d.rect(M2, x_cal_v - 0.15, y_cal - 0.25, x_cal_v + 0.15, Yi - 1.2)
    d.rect(M2, x_calb_v - 0.15, y_calb - 0.25, x_calb_v + 0.15, Yi - 1.2)
    pad3("CAL", x_ip - 2.4, y_cal, x_ip - 2.4, y_cal)

    # ------------------------------------------------------------ RPB's bridge, the well's switch
    # XSPN over the CAL pad (its gate down to the pad on met3), XSPP above it in the tail's ring;
    # their PB (left) and IBIAS (right) strips on met3 lines, each with its pad at the top
    x_b = snap(x_ip - 2.4)
    x_pb3, x_ib3 = snap(x_b - 1.3), snap(x_b + 1.3)
    spn = Dev(top, cells["lin_spn"], x_b, -9.5)
    y_spp, y_cb = 3.0, 1.6                  # XSPP's centre, the CALB line under the gates
    spp = Dev(top, cells["lin_spp"], x_b, y_spp)
    gp = spn.gates[0]
    y_g = snap(gp[1] - 0.3)
    d.rect(M1, x_b - 0.16, y_g, x_b + 0.16, gp[3])
    d.via1(x_b, y_g)
    d.via2(x_b, y_g)
    d.vline(M3, x_b, y_cal, y_g)
    ys = {}
    for dv in (spn, spp):
        s0_, s1_ = dv.strips
        ya, yb_ = snap(s0_[3] - 0.25), snap(s1_[1] + 0.25)
        d.via1(xc(s0_), ya)
        d.hline(M2, x_pb3, xc(s0_), ya, 0.32)
        d.via2(x_pb3, ya)
        d.via1(xc(s1_), yb_)
        d.hline(M2, xc(s1_), x_ib3, yb_, 0.32)
        d.via2(x_ib3, yb_)
        ys[dv] = (ya, yb_)
    y_p = snap(y_spp + 1.6)
    d.vline(M3, x_pb3, ys[spn][0] - 0.25, y_p)
    d.vline(M3, x_ib3, ys[spn][1] - 0.25, y_p)
    pad3("PB", x_pb3, y_p, key="PB@sp")
    pad3("IBIAS", x_ib3, y_p, key="IBIAS@sp")
    # XSW, left of them: source strip up to the ring's top (VDD), drain to the VW@sw pad
    x_sw, x_vs = snap(x_b - 5.245), snap(x_b - 3.445)
    sww = Dev(top, cells["lin_sww"], x_sw, 3.5)
    s0_, s1_ = sww.strips
    d.rect(M1, s0_[0], s0_[3] - 0.05, s0_[2], Ytop - RW + 0.2)
    d.via1(xc(s1_), 3.5)
    d.hline(M2, xc(s1_), x_vs, 3.5, 0.32)
    pad3("VW", x_vs, 3.5, x_vs, 3.5, key="VW@sw")
    # CALB: up from the inverter's drain and left under XSPP's and XSW's gates
    for dv in (spp, sww):
        gp = dv.gates[0]
        d.rect(M1, xc(gp) - 0.16, y_cb, xc(gp) + 0.16, gp[3])
        d.via1(xc(gp), y_cb)
    d.rect(M2, x_calb_v - 0.15, Yi - 1.2, x_calb_v + 0.15, y_cb + 0.16)
    d.hline(M2, x_sw - 0.16, x_calb_v + 0.15, y_cb, 0.32)
    d.ring(xR, Ybot, tR, rT, "p")

    # ------------------------------------------------------------ rails
    X0, X1 = pairL, tR
    d.rect(M2, X0, Ytop - RW, X1, Ytop - RW + 2.0)
    d.rect(M2, X0, Ybot + RW - 2.0, X1, Ybot + RW)
    d.v1row(tL + 0.3, tR - 0.3, Ytop - RW / 2)       # the tail's ring; the pair's is VW
    d.v1row(xr0, xr1, Ybot + RW / 2)
    d.label(M2, "VDD", (X0 + X1) / 2, Ytop - RW + 1.0)
    d.label(M2, "VSS", (X0 + X1) / 2, Ybot + RW - 1.0)
    ports["VDD"] = (M2[0], M2[1], (X0, snap(Ytop - RW), X1, snap(Ytop - RW + 2.0)))
    ports["VSS"] = (M2[0], M2[1], (X0, snap(Ybot + RW - 2.0), X1, snap(Ybot + RW)))

    if top.name not in [c.name for c in lib.cells]:
        lib.add(top)
    return top, ports


if __name__ == "__main__":
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    out = os.path.join(root, "build", "layout", PREFIX)
    os.makedirs(out, exist_ok=True)
    devgds = os.path.join(out, f"{PREFIX}_devices.gds")
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile",
                          f"{pdk}/sky130A/libs.tech/magic/sky130A.magicrc",
                          os.path.join(root, "layout", f"{PREFIX}_devices.tcl")],
                         cwd=root, capture_output=True, text=True)
    if run.returncode or not os.path.exists(devgds):
        sys.exit(run.stdout + run.stderr)
    lib = gdstk.read_gds(devgds)
    for c in list(lib.cells):
        if not c.name.startswith(PREFIX + "_") or c.name == "lin_devtop":
            lib.remove(c)
    cell, ports = draw(lib)
    lib.write_gds(os.path.join(out, f"{PREFIX}.gds"))
    bb = cell.bounding_box()
    print(f"{CELL}: {bb[1][0]-bb[0][0]:.2f} x {bb[1][1]-bb[0][1]:.2f} um")
    for k, v in ports.items():
        print(k, v)
