"""llatune_ltd: layout of the buffer's 6-bit trim DAC (cells/llatune_trimdac.spice).

draw(lib) places the device cells of layout/ltd_devices.tcl (already in lib) and draws every wire.

Floorplan (x to the right, y up):
  - the unit array: one column of 72 rows, each row one unit = eight nfet_01v8 w=1 l=20 in series
    (A..H, left to right, joined drain to source on met1), with one dummy device at each end of
    every row and a dummy row at the bottom and the top (the dummy ring: gate, drain and source
    on VSS), and a p-tap ring on VSS around it. A row spans the whole width, so every unit sees
    the same x; along y the groups are placed in mirrored pairs about the centre (common
    centroid): 32, 16, 8, 4, 2, 1 units and the 8 diode units interleaved, the single units of
    group 0 and of the half step in the two central rows.
  - the schematic's groups are m=N instances with one inner node each (U51, U52 ... U57), so the
    seven inner nodes of a group's N stacks are joined by met2 tracks over B..H; the group's
    drain (D5..D0, DH, VBA) by met2 tracks over A. The gates are one met1 bar along a row, on
    the VBT track over A in the diode's rows and on the VBTU track beside it in the others.
  - left of the array, one slice per bit: XSN, XSP, the inverter (XIN, XIP), then the half unit's
    switches; device terminals go down (source/drain) or up (gate) on met2 to met3 tracks; TN,
    TP, VSS and VDD are met2 buses at the left, the ports are met3 pads.
  - over the array, the reference band, drawn as the slices are, in two rows: the PB copy
    (XBP1..XBP5, 4 fingers each, into XDO), the OTA (XOLA, XOLB, XOT, XOA, XOB, XOC), XMX, XMN,
    XHLP, XPDN and XCBA; above them MP's four units and MC's one, side by side with MC in the
    middle. Nets used in more than one place meet on met2 risers right of the rows; right of the
    risers RT, twelve bars side by side between two dummies, in its own p-tap ring. The VBT and
    VBA tracks of the array run up into the band; PB and VREFH have pads at the left.
  - left of the array's top, XRF (VBT to VBTU) in a p-tap ring against the array's, its ends on
    met3 across to the VBT and VBTU tracks.
"""
import os
import subprocess
import sys

import gdstk

PREFIX = "ltd"
CELL = "llatune_ltd"
GRID = 0.005

LI, MCON, M1, V1, M2, V2, M3 = (67, 20), (67, 44), (68, 20), (68, 44), (69, 20), (69, 44), (70, 20)
TAP, PSDM, NSDM, LICON = (65, 44), (94, 20), (93, 44), (66, 44)
LABEL = {M1: (68, 5), M2: (69, 5), M3: (70, 5)}


def snap(v):
    return round(round(v / GRID) * GRID, 3)


class Drawer:
    def __init__(self, cell):
        self.cell = cell

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def via1(self, x, y):
        self.rect(V1, x - 0.075, y - 0.075, x + 0.075, y + 0.075)
        self.rect(M1, x - 0.145, y - 0.16, x + 0.145, y + 0.16)
        self.rect(M2, x - 0.14, y - 0.16, x + 0.14, y + 0.16)

    def via2(self, x, y):
        self.rect(V2, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.rect(M2, x - 0.14, y - 0.185, x + 0.14, y + 0.185)
        self.rect(M3, x - 0.2, y - 0.2, x + 0.2, y + 0.2)

    def mcon(self, x, y):
        self.rect(MCON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        self.rect(LI, x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        self.rect(M1, x - 0.145, y - 0.19, x + 0.145, y + 0.19)

    def vline(self, layer, x, y0, y1, w):
        self.rect(layer, x - w / 2, min(y0, y1), x + w / 2, max(y0, y1))

    def hline(self, layer, y, x0, x1, w):
        self.rect(layer, min(x0, x1), y - w / 2, max(x0, x1), y + w / 2)

    def label(self, layer, text, x, y):
        lay = LABEL[layer]
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=lay[0], texttype=lay[1]))


class Dev:
    """A device cell's terminal shapes, read from the GDS: met1 source/drain strips (sds, left to
    right; L and R the outer two), the gate pads (top, bottom; one a finger) and the guard ring's
    left side on li1."""

    def __init__(self, cell):
        self.cell = cell
        self.name = cell.name
        (bx0, by0), (bx1, by1) = cell.bounding_box()
        self.bbox = (bx0, by0, bx1, by1)
        sds, top, bot = [], [], []
        for p in cell.polygons:
            if (p.layer, p.datatype) != M1:
                continue
            (x0, y0), (x1, y1) = p.bounding_box()
            if y1 - y0 > x1 - x0:
                sds.append((x0, y0, x1, y1))
            else:
                (top if y0 > 0 else bot).append((x0, y0, x1, y1))
        self.sds = sorted(sds)
        self.L, self.R = self.sds[0], self.sds[-1]
        top.sort()
        self.gtop = (top[0][0], top[0][1], top[-1][2], top[-1][3])  # the fingers' pads as one
        self.gbots = sorted(bot)
        rings = []
        for p in cell.polygons:
            if (p.layer, p.datatype) != LI:
                continue
            (x0, y0), (x1, y1) = p.bounding_box()
            if y1 - y0 > 4 * (x1 - x0) and x0 < self.L[0] - 0.2:
                rings.append((x0, y0, x1, y1))
        rings.sort()
        self.ring_left = rings[0] if rings else None


class Placed:
    def __init__(self, drw, dev, x, y):
        self.d, self.dev, self.x, self.y = drw, dev, snap(x), snap(y)
        drw.cell.add(gdstk.Reference(dev.cell, (self.x, self.y)))

    def sd(self, k):
        """Widen source/drain strip k to take a via1; return the via's place."""
        x0, y0, x1, y1 = self.dev.sds[k]
        x0, x1, y0, y1 = x0 + self.x, x1 + self.x, y0 + self.y, y1 + self.y
        self.d.rect(M1, x0 - 0.03, y0, x1 + 0.03, y1)
        xc, yc = (x0 + x1) / 2, (y0 + y1) / 2
        self.d.via1(xc, yc)
        return snap(xc), snap(yc)

    def gate(self):
        """The top gate pads joined on met1, a via1 at their middle."""
        x0, y0, x1, y1 = self.dev.gtop
        xc = self.x + (x0 + x1) / 2
        yv = self.y + y0 + 0.16
        self.d.rect(M1, self.x + x0, self.y + y0, self.x + x1, self.y + y0 + 0.32)
        self.d.via1(xc, yv)
        return snap(xc), snap(yv)

    def pad_bottom(self):
        """The unused bottom gate pads, grown to met1's minimum area."""
        for x0, y0, x1, y1 in self.dev.gbots:
            self.d.rect(M1, self.x + x0, self.y + y1 - 0.32, self.x + x1, self.y + y1)

    def guard(self):
        x0, y0, x1, y1 = self.dev.ring_left
        xc, yc = self.x + (x0 + x1) / 2, self.y
        self.d.mcon(xc, yc)
        self.d.via1(xc, yc)
        return snap(xc), snap(yc)


# ----------------------------------------------------------------------------------------------
# the unit array

NCOL = 10  # left dummy, A..H, right dummy
NSER = NCOL - 2  # devices in series in a unit
XPITCH = 21.0
ROW = 1.9
NUNITS = 72
NROWS = NUNITS + 2
JOG = (-0.315, 0.005)  # met1 strip across a row, relative to the device origin
GBAR_Y = 0.62  # via1 on the gate bar, relative to the device origin

DRAIN_NETS = ["D5", "D4", "D3", "D2", "D1", "D0", "DH", "VBT", "VBA", "VBTU"]
MULTI = ["G5", "G4", "G3", "G2", "G1", "DB"]  # groups whose inner nodes are joined by tracks
DRAIN_OF = {"G5": "D5", "G4": "D4", "G3": "D3", "G2": "D2", "G1": "D1", "G0": "D0",
            "GH": "DH", "DB": "VBA"}  # the diode's top drain is VBA (MC, XHLP's gate)


def colx(c):
    return 10.5 + XPITCH * c


ROW_TAP = 2.3  # pitch across a p-tap strip: taps between rows 1-2, 3-4, ... (every unit has one)
TAP_Y = 1.15  # the strip's centre above the lower row's origin
NSDM_Y = (-0.78, 0.47)  # the unit cell's nsdm, drawn as one band along each row


def rowy(r):
    """Origin of row r: the two central rows (36, 37) are a plain row pitch apart."""
    return sum(ROW_TAP if k % 2 == 1 else ROW for k in range(r))


def assign_rows():
    """Group of each unit row (rows 1..72): mirrored pairs about the centre, interleaved so that
    each group is spread along the column; the two single units in the two central rows."""
    targets = {"G5": 16, "G4": 8, "DB": 4, "G3": 4, "G2": 2, "G1": 1}
    npos = sum(targets.values())  # 35 pairs
    done = {g: 0 for g in targets}
    half = []
    for p in range(npos):
        best = max(targets, key=lambda g: (targets[g] * (p + 1) / npos - done[g], targets[g]))
        done[best] += 1
        half.append(best)
    rows = {}
    for u, g in enumerate(half):
        rows[1 + u] = g
        rows[1 + (NUNITS - 1 - u)] = g
    rows[1 + npos] = "G0"
    rows[2 + npos] = "GH"
    assert len(rows) == NUNITS
    return rows


def track_x(col, i):
    return colx(col) - 8.0 + 0.8 * i


def draw_array(d, unit):
    rows = assign_rows()
    xl = [colx(c) for c in range(NCOL)]
    (ux0, uy0), (ux1, uy1) = unit.cell.bounding_box()
    Lx0, Lx1 = unit.L[0], unit.L[2]
    Rx0, Rx1 = unit.R[0], unit.R[2]
    gx1 = unit.gtop[2]
    gy0, gy1 = unit.gtop[1], unit.gtop[3]
    vias = {}  # track net -> list of y of via1
    last = NCOL - 1

    def via_on(net, x, y):
        d.via1(x, y)
        vias.setdefault((net, snap(x)), []).append(y)

    vss_x = [xl[0], xl[last]]
    for r in range(NROWS):
        y = rowy(r)
        for c in range(NCOL):
            Placed(d, unit, xl[c], y)
        d.rect(NSDM, xl[0] + ux0, y + NSDM_Y[0], xl[-1] + ux1, y + NSDM_Y[1])
        jy0, jy1 = y + JOG[0], y + JOG[1]
        jyc = (jy0 + jy1) / 2
        if r == 0 or r == NROWS - 1:
            # dummy row: every terminal on VSS
            d.rect(M1, xl[0] + Lx0, jy0, xl[-1] + Rx1, jy1)
            d.rect(M1, xl[0] - gx1, y + gy0, xl[-1] + gx1, y + gy1)
            for x in vss_x:
                via_on("VSS", x, jyc)
                via_on("VSS", x, y + GBAR_Y)
            continue
        g = rows[r]
        # end dummies: drain and source joined on met1, gate and both on VSS
        d.rect(M1, xl[0] + Lx0, jy0, xl[0] + Rx1, jy1)
        d.rect(M1, xl[last] + Lx0, jy0, xl[last] + Rx1, jy1)
        for x in vss_x:
            via_on("VSS", x, jyc)
            via_on("VSS", x, y + GBAR_Y)
        # gate bar of A..H: VBT in the diode's rows, VBTU (behind XRF) in the others
        d.rect(M1, xl[1] - gx1, y + gy0, xl[NSER] + gx1, y + gy1)
        gnet = "VBT" if g == "DB" else "VBTU"
        via_on(gnet, track_x(1, DRAIN_NETS.index(gnet)), y + GBAR_Y)
        # H's source to the right dummy (VSS)
        d.rect(M1, xl[NSER] + Rx0, jy0, xl[last] + Lx1, jy1)
        # drain of A to its group's drain track
        drain = DRAIN_OF[g]
        tx = track_x(1, DRAIN_NETS.index(drain))
        d.rect(M1, xl[1] + Lx0, jy0, tx + 0.16, jy1)
        via_on(drain, tx, jyc)
        # inner nodes: A-B, B-C, ... G-H
        for k in range(NSER - 1):
            xa, xb = xl[1 + k], xl[2 + k]
            if g in MULTI:
                tx = track_x(2 + k, MULTI.index(g))
                d.rect(M1, xa + Rx0, jy0, tx + 0.16, jy1)
                via_on(f"{g}_n{k + 1}", tx, jyc)
            else:
                d.rect(M1, xa + Rx0, jy0, xb + Lx1, jy1)
    return rows, vias


def res_pads(cell):
    """A res_high_po cell's met1 end pads, (top ones, bottom ones), each left to right."""
    m1 = sorted((b[0][0], b[0][1], b[1][0], b[1][1]) for b in
                (p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == M1))
    return sorted(r for r in m1 if r[1] > 0), sorted(r for r in m1 if r[3] < 0)


def draw_ring(d, x0, y0, x1, y1, w=0.6):
    """p-tap ring (tap, psdm, licon, li1, mcon, met1) whose inner edge is (x0, y0, x1, y1)."""
    sides = [(x0 - w, y0 - w, x1 + w, y0), (x0 - w, y1, x1 + w, y1 + w),
             (x0 - w, y0, x0, y1), (x1, y0, x1 + w, y1)]
    for sx0, sy0, sx1, sy1 in sides:
        d.rect(TAP, sx0, sy0, sx1, sy1)
        d.rect(PSDM, sx0 - 0.125, sy0 - 0.125, sx1 + 0.125, sy1 + 0.125)
        d.rect(LI, sx0, sy0, sx1, sy1)
        d.rect(M1, sx0, sy0, sx1, sy1)
    for horiz, (sx0, sy0, sx1, sy1) in zip([1, 1, 0, 0], sides):
        if horiz:
            n = int((sx1 - sx0 - 0.6) / 0.5)
            cy = (sy0 + sy1) / 2
            for i in range(n + 1):
                cx = sx0 + 0.3 + 0.5 * i
                d.rect(LICON, cx - 0.085, cy - 0.085, cx + 0.085, cy + 0.085)
                d.rect(MCON, cx - 0.085, cy - 0.085, cx + 0.085, cy + 0.085)
        else:
            n = int((sy1 - sy0 - 0.6) / 0.5)
            cx = (sx0 + sx1) / 2
            for i in range(n + 1):
                cy = sy0 + 0.3 + 0.5 * i
                d.rect(LICON, cx - 0.085, cy - 0.085, cx + 0.085, cy + 0.085)
                d.rect(MCON, cx - 0.085, cy - 0.085, cx + 0.085, cy + 0.085)


# ----------------------------------------------------------------------------------------------
# switch slices and the reference band

TRACK_W = 0.4
TRACK_P = 0.9
STUB_W = 0.28
PAD = 1.5
SLICE_PITCH = 13.0


def slices_spec():
    """(name, devices, below nets, above nets, connectors): devices are (cell, x offset, strip
    nets, gate, guard); a connector joins a net's above and below tracks at an x offset."""
    out = []
    for b in range(6):
        out.append((f"S{b}",
                    [("ltd_nsw", 0.0, (f"D{b}", "TN"), f"TRIM{b}", "VSS"),       # XSN: from TN when 1
                     ("ltd_nsw", 3.0, (f"D{b}", "TP"), f"TB{b}", "VSS"),         # XSP: from TP when 0
                     ("ltd_nsw", 6.0, (f"TB{b}", "VSS"), f"TRIM{b}", "VSS"),     # XIN
                     ("ltd_pinv", 10.0, (f"TB{b}", "VDD"), f"TRIM{b}", "VDD")],  # XIP
                    [f"D{b}", f"TB{b}", "TN", "TP", "VSS", "VDD"],
                    [f"TRIM{b}", f"TB{b}"],
                    [(4.5, f"TB{b}")]))
    out.append(("SH",
                [("ltd_nsw", 3.0, ("DH", "TP"), "CAL", "VSS"),        # XSPH: from TP while CAL
                 ("ltd_psw", 10.0, ("DH", "VDD"), "CAL", "VDD")],     # XSDH: from VDD while CAL low
                ["DH", "TP", "VSS", "VDD"], ["CAL"], []))
    return out


# The reference band over the array: two rows (lower first) of devices, each (cell, strip nets
# from the left, alternating over the fingers, gate, guard ring), left to right.
MP_UNIT = [("ltd_mp", ("VDD", "MPS"), "GP", "VDD"), ("ltd_mp", ("MPS", "GP"), "GP", "VDD")]
MC_UNIT = [("ltd_mp", ("VDD", "MCS"), "GP", "VDD"), ("ltd_mp", ("MCS", "VBA"), "GP", "VDD")]
BAND = [
    ([("ltd_bp", ("VDD", "BP1"), "PB", "VDD"),          # XBP1..XBP5
      ("ltd_bp", ("BP1", "BP2"), "PB", "VDD"),
      ("ltd_bp", ("BP2", "BP3"), "PB", "VDD"),
      ("ltd_bp", ("BP3", "BP4"), "PB", "VDD"),
      ("ltd_bp", ("BP4", "ND"), "PB", "VDD"),
      ("ltd_ol", ("VDD", "OA"), "OA", "VDD"),           # XOLA
      ("ltd_ol", ("VDD", "OO"), "OA", "VDD"),           # XOLB
      ("ltd_n44", ("VSS", "ND"), "ND", "VSS"),          # XDO
      ("ltd_n44", ("VSS", "OS"), "ND", "VSS"),          # XOT
      ("ltd_mx", ("VSS", "GP"), "ND", "VSS"),           # XMX
      ("ltd_oab", ("OS", "OA"), "VREFH", "VSS"),        # XOA
      ("ltd_oab", ("OS", "OO"), "Q", "VSS"),            # XOB
      ("ltd_oc", ("VSS", "VSS"), "OO", "VSS"),          # XOC
      ("ltd_mn", ("Q", "GP"), "OO", "VSS"),             # XMN
      ("ltd_hlp", ("VBT", "VDD"), "VBA", "VSS"),        # XHLP
      ("ltd_pdn", ("VBT", "VSS"), "VBT", "VSS"),        # XPDN
      ("ltd_cba", ("VSS", "VSS"), "VBA", "VSS")],       # XCBA
     ["VDD", "VSS", "BP1", "BP2", "BP3", "BP4", "ND", "OA", "OO", "OS", "Q", "GP", "VBT", "VBA"],
     ["PB", "ND", "OA", "VREFH", "Q", "OO", "VBA", "VBT"]),
    (MP_UNIT * 2 + MC_UNIT + MP_UNIT * 2,               # MP's four units, MC's in the middle
     ["VDD", "MPS", "MCS", "GP", "VBA"], ["GP"]),
]
RISERS = ["ND", "OA", "OO", "Q", "GP", "VBA", "VBT"]  # nets with tracks in more than one place
BAND_PADS = ["PB", "VREFH"]
BAND_X0 = -14.0  # the band's left edge, right of the buses
BAND_GAP = 1.4  # between guard rings (n-well spacing 1.27)


def row(d, devs, y, devices, below, above):
    """Devices (cell, x, strip nets, gate, guard) centred on y: every source/drain strip and guard
    ring down, every gate up, on a met2 stub to its net's met3 track under or over the row.
    Returns the tracks' heights and the stubs' x of each net."""
    h = max(devs[c].bbox[3] for c, *_ in devices)
    yb = {n: snap(y - h - 0.8 - TRACK_P * k) for k, n in enumerate(below)}
    ya = {n: snap(y + h + 0.8 + TRACK_P * k) for k, n in enumerate(above)}
    xs = {}

    def stub(net, x, yv, up=False):
        tgt = ya[net] if up else yb[net]
        d.rect(M2, x - STUB_W / 2, min(yv, tgt) - 0.19, x + STUB_W / 2, max(yv, tgt) + 0.19)
        d.via2(x, tgt)
        xs.setdefault(net, []).append(x)

    for cname, x, nets, ng, ngd in devices:
        p = Placed(d, devs[cname], x, y)
        for k in range(len(p.dev.sds)):
            stub(nets[k % 2], *p.sd(k))
        stub(ng, *p.gate(), up=True)
        stub(ngd, *p.guard())
        p.pad_bottom()
    return yb, ya, xs


BUSES = {"TP": (-2.0, 0.5), "TN": (-3.0, 0.5), "VSS": (-4.2, 0.8), "VDD": (-5.6, 0.8)}
PORT_PAD_DX = -8.0  # centre of the left pads, from the slice origin


def draw(lib):
    cells = {c.name: c for c in lib.cells}
    top = gdstk.Cell(CELL)
    d = Drawer(top)
    devs = {n: Dev(cells[n]) for n in ("ltd_unit", "ltd_nsw", "ltd_pinv", "ltd_psw", "ltd_bp",
                                       "ltd_mp", "ltd_ol", "ltd_n44", "ltd_mx", "ltd_oab",
                                       "ltd_oc", "ltd_mn", "ltd_hlp", "ltd_pdn", "ltd_cba")}
    unit = devs["ltd_unit"]
    ports = {}

    def pad(net, xc, yc):
        h = PAD / 2
        d.rect(M3, xc - h, yc - h, xc + h, yc + h)
        d.label(M3, net, xc, yc)
        ports[net] = (M3[0], M3[1], (snap(xc - h), snap(yc - h), snap(xc + h), snap(yc + h)))

    # ---- array
    rows, vias = draw_array(d, unit)
    (ux0, uy0), (ux1, uy1) = unit.cell.bounding_box()
    ax0, ax1 = colx(0) + ux0, colx(NCOL - 1) + ux1
    ay0, ay1 = rowy(0) + uy0, rowy(NROWS - 1) + uy1
    m = 1.0
    draw_ring(d, ax0 - m, ay0 - m, ax1 + m, ay1 + m)
    ring_y = (ay0 - m - 0.3, ay1 + m + 0.3)
    ring_xl = ax0 - m - 0.3
    # p-tap strips between row pairs (latch-up distance), on li1 into the ring's sides
    for r in range(1, NROWS - 2, 2):
        yt = rowy(r) + TAP_Y
        sx0, sx1 = ax0 - m - 0.3, ax1 + m + 0.3
        d.rect(TAP, sx0, yt - 0.205, sx1, yt + 0.205)
        d.rect(PSDM, sx0, yt - 0.33, sx1, yt + 0.33)
        d.rect(LI, sx0, yt - 0.165, sx1, yt + 0.165)
        n = int((ax1 - ax0 + 1.0) / 0.5)
        for i in range(n + 1):
            cx = ax0 - 0.5 + 0.5 * i
            d.rect(LICON, cx - 0.085, yt - 0.085, cx + 0.085, yt + 0.085)
    # VSS tracks over the end dummies, onto the ring at both ends
    for c in (0, NCOL - 1):
        x = colx(c)
        d.vline(M2, x, ring_y[0], ring_y[1], 0.3)
        d.via1(x, ring_y[0])
        d.via1(x, ring_y[1])

    # ---- slices
    x0 = -15.0
    y = 8.0
    drain_conn = {}  # drain net -> y of its met3 tracks
    bus_y = {n: [] for n in BUSES}
    for name, devices, below, above, conns in slices_spec():
        placed = [(c, x0 + dx, nets, g, gd) for c, dx, nets, g, gd in devices]
        yb, ya, xs = row(d, devs, y, placed, below, above)
        for dx, net in conns:
            x = x0 + dx
            d.vline(M2, x, yb[net] - 0.19, ya[net] + 0.19, STUB_W)
            d.via2(x, yb[net])
            d.via2(x, ya[net])
            xs[net].append(x)
        for net, yt in list(yb.items()) + list(ya.items()):
            xlo, xhi = min(xs[net]), max(xs[net])
            if net in BUSES:
                xb = x0 + BUSES[net][0]
                d.via2(xb, yt)
                bus_y[net].append(yt)
                xlo = min(xlo, xb)
            elif net in DRAIN_NETS:
                tx = track_x(1, DRAIN_NETS.index(net))
                d.via2(tx, yt)
                drain_conn.setdefault(net, []).append(yt)
                xhi = max(xhi, tx)
            elif net in ya and net not in yb:
                xp = x0 + PORT_PAD_DX
                pad(net, xp, yt)
                xlo = min(xlo, xp)
            d.hline(M3, yt, xlo - 0.2, xhi + 0.2, TRACK_W)
        y = snap(y + SLICE_PITCH)
    ytop = y - SLICE_PITCH + 6.0  # the bus pads over the last slice

    # ---- the reference band over the array: its rows' tracks run right to one met2 riser a
    # net (RISERS), left to the VDD and VSS buses and to the pads of PB and VREFH; the lower
    # row's VBT and VBA tracks, its lowest, take the array's VBT and VBA tracks
    tracks = []  # (net, y, stubs' x, on the array's tracks)
    yt0 = snap(ring_y[1] + 0.3 + 1.2)  # the lowest track, 1.2 um over the array's ring
    xend = BAND_X0
    for i, (spec, below, above) in enumerate(BAND):
        h = max(devs[c].bbox[3] for c, *_ in spec)
        yr = snap(yt0 + TRACK_P * (len(below) - 1) + 0.8 + h)
        placed, x = [], BAND_X0
        for c, nets, g, gd in spec:
            b = devs[c].bbox
            placed.append((c, x - b[0], nets, g, gd))
            x = snap(x - b[0] + b[2] + BAND_GAP)
        xend = max(xend, x)
        yb, ya, xs = row(d, devs, yr, placed, below, above)
        tracks += [(n, yt, xs.get(n, []), i == 0) for n, yt in yb.items()]
        tracks += [(n, yt, xs.get(n, []), False) for n, yt in ya.items()]
        yt0 = snap(max(ya.values()) + TRACK_P)
    y_mp = yr  # MP's row
    xr = {n: snap(xend + 0.6 + TRACK_P * k) for k, n in enumerate(RISERS)}
    riser_ys = {n: [] for n in RISERS}
    bus_top = {}
    for net, yt, xs_, low in tracks:
        pts = list(xs_)
        if net in ("VDD", "VSS"):
            xb = x0 + BUSES[net][0]
            d.via2(xb, yt)
            bus_top[net] = max(bus_top.get(net, yt), yt)
            pts.append(xb)
        if net in BAND_PADS:
            pad(net, x0 + PORT_PAD_DX, yt)
            pts.append(x0 + PORT_PAD_DX)
        if net in RISERS:
            d.via2(xr[net], yt)
            riser_ys[net].append(yt)
            pts.append(xr[net])
        if low and net in DRAIN_NETS:
            tx = track_x(1, DRAIN_NETS.index(net))
            d.via2(tx, yt)
            drain_conn.setdefault(net, []).append(yt)
            pts.append(tx)
        d.hline(M3, yt, min(pts) - 0.2, max(pts) + 0.2, TRACK_W)

    # ---- RT right of the risers: bar 0 and bar 13 dummies (both ends on VSS), bars 1..12 in
    # series on met1 links, bottom and top by turns, from Q (bar 1's top) to VSS (bar 12's top);
    # a p-tap ring round it 1.2 um off the bars' implant, strapped on met1 to the array's ring
    rtc = cells["ltd_rt"]
    tops, bots = res_pads(rtc)
    (rx0, ry0), (rx1, ry1) = rtc.bounding_box()
    yq = snap(y_mp)  # Q's met3, level with MP's row (no track there)
    ox = snap(xr[RISERS[-1]] + 1.0 + 0.6 + 1.2 - rx0)
    oy = snap(yq - (tops[1][1] + tops[1][3]) / 2)
    top.add(gdstk.Reference(rtc, (ox, oy)))
    T = [(a + ox, b + oy, c + ox, e + oy) for a, b, c, e in tops]
    B = [(a + ox, b + oy, c + ox, e + oy) for a, b, c, e in bots]
    ri = (ox + rx0 - 1.2, oy + ry0 - 1.2, ox + rx1 + 1.2, oy + ry1 + 1.2)  # the ring's inner edge
    draw_ring(d, *ri)
    assert ri[2] + 0.6 < ax1 + m + 0.6 and ri[1] - 0.6 > ring_y[1] + 0.3, "RT off the array"
    for k in range(1, 12):  # links
        a, b = (B[k], B[k + 1]) if k % 2 else (T[k], T[k + 1])
        d.rect(M1, a[0], a[1], b[2], a[3])
    d.rect(M1, T[12][0], T[12][1], T[13][2], T[12][3])
    for pd_ in (T[0], B[0]):
        d.rect(M1, ri[0], pd_[1], pd_[2], pd_[3])
    for pd_ in (T[13], B[13]):
        d.rect(M1, pd_[0], pd_[1], ri[2], pd_[3])
    xs_ = snap(ri[0] - 0.3)
    d.rect(M1, xs_ - 0.3, ring_y[1], xs_ + 0.3, ri[1])
    xq = snap((T[1][0] + T[1][2]) / 2)
    d.via1(xq, yq)
    d.via2(xq, yq)
    d.via2(xr["Q"], yq)
    riser_ys["Q"].append(yq)
    d.hline(M3, yq, xr["Q"] - 0.2, xq + 0.2, TRACK_W)
    for n, ys in riser_ys.items():
        d.vline(M2, xr[n], min(ys) - 0.19, max(ys) + 0.19, 0.3)

    # ---- XRF left of the array's top: its ring's right side against the array ring's left
    # side, their top sides in line; the top end (VBT) and the bottom end (VBTU) on met3 right
    # to their tracks over A
    rfc = cells["ltd_rf"]
    (ftop,), (fbot,) = res_pads(rfc)
    (fx0, fy0), (fx1, fy1) = rfc.bounding_box()
    ox = snap(ax0 - m - 0.6 - 0.6 - 1.2 - fx1)
    oy = snap(ay1 + m - 1.2 - fy1)
    top.add(gdstk.Reference(rfc, (ox, oy)))
    fi = (ox + fx0 - 1.2, oy + fy0 - 1.2, ox + fx1 + 1.2, oy + fy1 + 1.2)
    draw_ring(d, *fi)
    assert fi[1] - 0.6 > ytop + 1.0, "XRF on the slices"
    for net, (a, b, c, e) in (("VBT", ftop), ("VBTU", fbot)):
        xc, yc = snap(ox + (a + c) / 2), snap(oy + (b + e) / 2)
        tx = track_x(1, DRAIN_NETS.index(net))
        d.via1(xc, yc)
        d.via2(xc, yc)
        d.via2(tx, yc)
        d.hline(M3, yc, xc - 0.2, tx + 0.2, TRACK_W)
        drain_conn.setdefault(net, []).append(yc)

    # ---- array tracks (met2) for drains and inner nodes
    for (net, x), ys in vias.items():
        if net == "VSS":
            continue
        lo, hi = min(ys), max(ys)
        if net in drain_conn:
            lo, hi = min([lo] + drain_conn[net]), max([hi] + drain_conn[net])
        d.vline(M2, x, lo - 0.19, hi + 0.19, 0.3)

    # ---- buses and their pads (VDD and VSS on up to the band); VSS bus to the ring
    ylo = min(min(v) for v in bus_y.values()) - 0.4
    for i, net in enumerate(["TP", "TN", "VSS", "VDD"]):
        bx, bw = BUSES[net]
        xb = x0 + bx
        yp = ytop + 1.0 + 2.2 * i
        d.vline(M2, xb, ylo, max(yp + 0.7, bus_top.get(net, yp) + 0.2), bw)
        for k in (-1, 0, 1):
            d.via2(xb, yp + 0.45 * k)
        pad(net, xb, yp)
    xv = x0 + BUSES["VSS"][0]
    for ys in (ylo - 1.5,):
        d.vline(M2, xv, ys - 0.3, ylo, BUSES["VSS"][1])
        d.via2(xv, ys)
        d.hline(M3, ys, xv - 0.2, ring_xl - 0.5, TRACK_W)
        d.via2(ring_xl - 0.5, ys)
        d.hline(M2, ys, ring_xl - 0.5, ring_xl, 0.4)
        d.via1(ring_xl, ys)
    # the cell's lower left corner at the origin
    (bx, by), _ = top.bounding_box()
    bx, by = snap(bx), snap(by)
    for p in top.polygons:
        p.translate(-bx, -by)
    for ref in top.references:
        ref.origin = (snap(ref.origin[0] - bx), snap(ref.origin[1] - by))
    for lab in top.labels:
        lab.origin = (snap(lab.origin[0] - bx), snap(lab.origin[1] - by))
    ports = {n: (l, dt, (snap(x0 - bx), snap(y0 - by), snap(x1 - bx), snap(y1 - by)))
             for n, (l, dt, (x0, y0, x1, y1)) in ports.items()}
    return top, ports


def build_devices(gds):
    here = os.path.dirname(os.path.abspath(__file__))
    tcl = os.path.join(here, f"{PREFIX}_devices.tcl")
    rc = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "magic", "sky130A.magicrc")
    env = dict(os.environ, LTD_DEVICES_GDS=gds)
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rc, tcl], check=True, env=env,
                   stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL, stdin=subprocess.DEVNULL)


if __name__ == "__main__":
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    out = os.path.join(root, "build", "layout", PREFIX)
    os.makedirs(out, exist_ok=True)
    devgds = os.path.join(out, f"{PREFIX}_devices.gds")
    build_devices(devgds)
    lib = gdstk.read_gds(devgds)
    for c in [c for c in lib.cells if not c.name.startswith(PREFIX + "_") or c.name.endswith("_top")]:
        lib.remove(c)
    top, ports = draw(lib)
    lib.add(top)
    lib.write_gds(os.path.join(out, f"{PREFIX}.gds"))
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"{CELL}: {x1 - x0:.2f} x {y1 - y0:.2f} um, {(x1 - x0) * (y1 - y0):.0f} um2", file=sys.stderr)
    for k, v in ports.items():
        print(k, v, file=sys.stderr)
