#!/usr/bin/env python3
"""llatune_lrs: the buffer's trial reset (ARST), drawn with gdstk: the phase switches RG6 and SX,
the transconductor RA/RB with its tail RT, mirror and switches, X's clamp MXC/MXP, and the
phase logic (ARST's inverter, the delay RDL/CDL, the NORs and inverters that make RSA, RSB,
RSBB, CLMP and CLMPB).

Device cells from the kit's Magic generators (layout/lrs_devices.tcl, every cell named lrs_*);
the primitives (rectangles, cuts, tap rings, met2 stubs to a bus, the spacing check) are
layout/lout.py's. Floorplan, left to right:
  RT      16 fingers w=16 l=1 in its own n-tap ring; gate bars (PB) joined by a met1 line on the
          left, to the PB pad outside the ring; met2 bands over its source (VDD) and drain (RT)
          strips run right to the bus.
  stack A the analog devices, one table line each (cell, strip nets, gate, name): the PMOS in an
          n-well island with its n-tap ring, the NMOS under it in a p-tap ring; a strip on the
          ring's own net goes on met1 to the ring, every other pin by a met2 stub on a row of
          its own (lout's Lay.free/take) right to its bus column.
  bus     met3 columns, one a net, each ending in its pad at the foot (the ports): stack A's
          nets on the left, the logic's on the right, the nets both use between.
  stack B the logic, drawn like stack A, its stubs running left to the bus.
  delay   RDL (an 8-fold snake) and CDL in a p-tap ring of their own, stubs left to the bus.
Ports are met3 pads (PB at the left, the rest at the foot), each with a 70/5 label; no met4.
"""
import os
import subprocess
import sys

import gdstk

from lout import Column, Dev, Lay, LI, LVTN, M1, M2, M3, MCON, NSDM, NWELL, PSDM, snap

PREFIX = "lrs"
TOP = "llatune_lrs"
HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
OUTDIR = os.path.join(ROOT, "build", "layout", PREFIX)

PORTS = ["PB", "VDD", "VSS", "TN", "OUT", "X", "XR", "G11", "ARST", "NULLEN", "VREFH"]

# the stacks, top to bottom: (cell, strip nets (left, right), gate, name); a left strip on the
# ring's net (VDD in an island, VSS in a ring) goes straight to the ring. A two-finger cell has
# its left net on both outer strips.
PMOS_A = (("lrs_p4", ("RT", "RS"), "RSBB", "RS"),
          ("lrs_pab", ("RS", "RA"), "OUT", "RA"),
          ("lrs_pab", ("RS", "TN"), "VREFH", "RB"),
          ("lrs_p4", ("XR", "X"), "CLMPB", "MXP"))
NMOS_A = (("lrs_ns", ("VSS", "RS"), "RSBB", "RSD"),
          ("lrs_ns", ("VSS", "RA"), "RSBB", "RMO"),
          ("lrs_nm", ("VSS", "RA"), "RA", "RMA"),
          ("lrs_nm", ("VSS", "TN"), "RA", "RMB"),
          ("lrs_nrg", ("G11", "TN"), "RSA", "RG6"),
          ("lrs_nsx", ("X", "TN"), "RSB", "SX"),
          ("lrs_nxc", ("XR", "X"), "CLMP", "MXC"))
PMOS_B = (("lrs_p1", ("VDD", "ARSTB"), "ARST", "I3P"),
          ("lrs_p1", ("VDD", "ARSTD"), "DL", "I6P"),
          ("lrs_p1", ("VDD", "ARSTDB"), "ARSTD", "I7P"),
          ("lrs_p2", ("VDD", "RSAN"), "ARSTB", "I8P1"),
          ("lrs_p2", ("RSAN", "RSA"), "ARSTD", "I8P2"),
          ("lrs_p2", ("VDD", "RSBN"), "ARSTB", "I9P1"),
          ("lrs_p2", ("RSBN", "RSB"), "ARSTDB", "I9P2"),
          ("lrs_p1", ("VDD", "RSBB"), "RSB", "I10P"),
          ("lrs_p2", ("VDD", "CN"), "NULLEN", "I4P1"),
          ("lrs_p2", ("CN", "CLMP"), "RSB", "I4P2"),
          ("lrs_p1", ("VDD", "CLMPB"), "CLMP", "I5P"))
NMOS_B = (("lrs_ns", ("VSS", "ARSTB"), "ARST", "I3N"),
          ("lrs_ns", ("VSS", "ARSTD"), "DL", "I6N"),
          ("lrs_ns", ("VSS", "ARSTDB"), "ARSTD", "I7N"),
          ("lrs_ns", ("VSS", "RSA"), "ARSTB", "I8N1"),
          ("lrs_ns", ("VSS", "RSA"), "ARSTD", "I8N2"),
          ("lrs_ns", ("VSS", "RSB"), "ARSTB", "I9N1"),
          ("lrs_ns", ("VSS", "RSB"), "ARSTDB", "I9N2"),
          ("lrs_ns", ("VSS", "RSBB"), "RSB", "I10N"),
          ("lrs_ns", ("VSS", "CLMP"), "NULLEN", "I4N1"),
          ("lrs_ns", ("VSS", "CLMP"), "RSB", "I4N2"),
          ("lrs_ns", ("VSS", "CLMPB"), "CLMP", "I5N"))
LVT = ("RA", "RB", "MXC")           # their own LVT implant (pfet/nfet_01v8_lvt)
# bus columns, left to right
ORDER = ["OUT", "VREFH", "RS", "RT", "RA", "TN", "X", "XR", "G11",
         "VDD", "RSBB", "RSA", "RSB", "CLMP", "CLMPB", "VSS",
         "ARST", "ARSTB", "NULLEN", "DL", "ARSTD", "ARSTDB", "RSAN", "RSBN", "CN"]
GAP = 1.0                           # between columns' edges


def draw(lib):
    lay = Lay(lib)
    lay.top = gdstk.Cell(TOP)
    top = lay.top
    ports = {}

    # ============================================================ bus columns and the stacks' x
    xA = 0.0                                   # stack A's centre
    hwA = 1.7
    cols = {}
    x = snap(xA + hwA + 4.0)
    for net in ORDER:
        w = 1.2 if net in ("VDD", "VSS") else 0.6
        cols[net] = Column(net, x + w / 2, w)
        x = snap(x + w + GAP)
    cdl = lay.cells["lrs_cdl"]
    hwB = 1.7                                  # stack B's rings
    xB = snap(x - GAP + 4.0 + hwB)
    ystk = 0.0                                 # the stacks' top (the island rings' outer edge)

    # ============================================================ RT, left of stack A
    rtc = lay.cells["lrs_rt"]
    (cx0, cy0), (cx1, cy1) = rtc.bounding_box()
    # its ring 2.9 um left of the island's (their n-wells 2.1 um apart)
    rTx1 = snap(xA - hwA - 2.1 - 0.8)
    xT = snap(rTx1 - 1.2 - cx1)
    yT = snap(ystk - 1.2 - cy1)
    RT = Dev(lay, "lrs_rt", xT, yT, ("VDD", "RT"), "PB", "RT")
    xpb1 = snap(RT.bbox[0] - 0.3)
    xpb0 = snap(xpb1 - 0.6)
    lay.rect(M1, xpb0, RT.ptop[0][1], RT.ptop[-1][2], RT.ptop[0][3] + 0.3, "PB")
    lay.rect(M1, xpb0, RT.pbot[0][1] - 0.3, RT.pbot[-1][2], RT.pbot[0][3], "PB")
    lay.rect(M1, xpb0, RT.pbot[0][1] - 0.3, xpb1, RT.ptop[0][3] + 0.3, "PB")
    rT = (snap(xpb0 - 1.2), snap(RT.bbox[1] - 1.2), rTx1, snap(RT.bbox[3] + 1.2))
    lay.ring(*rT, "n", "VDD")
    lay.rect(NWELL, rT[0] - 0.4, rT[1] - 0.4, rT[2] + 0.4, rT[3] + 0.4)
    for layer in (PSDM, LVTN):
        lay.fill([RT], layer)
    # PB pad: the gate line through via1 and met2 out past the ring's left side to a met3 pad
    ypb = snap(yT)
    lay.via1(xpb0, ypb - 0.3, xpb1, ypb + 0.3, "PB", m1=False)
    lay.rect(M2, rT[0] - 2.4, ypb - 0.3, xpb1, ypb + 0.3, "PB")
    ports["PB"] = lay.rect(M3, rT[0] - 2.6, ypb - 1.0, rT[0] - 0.6, ypb + 1.0, "PB")
    lay.via2(rT[0] - 2.4, ypb - 0.3, rT[0] - 0.8, ypb + 0.3, "PB", m2=False, m3=False)
    # bands over the strips, one row each, taken before the stacks' pins; the VDD band ties
    # the ring's right side
    bands = []
    for net, y in (("VDD", snap(yT - 5.0)), ("RT", snap(yT - 6.0))):
        ks = [k for k in range(len(RT.strips)) if RT.strip_net(k) == net]
        x0 = RT.sx(ks[0])
        lay.take(y, 0.33, (x0 - 0.165, cols[net].x1), net)
        for k in ks:
            lay.pin(RT.sx(k), y, net)
        if net == "VDD":
            lay.via1(rT[2] - 0.41, y - 0.165, rT[2], y + 0.165, "VDD", m1=False, m2=False)
        bands.append((x0, y, net))

    # ============================================================ the stacks
    cur = ystk

    def place(cellname, nets, gate, name, pmos, local, xc, ring0, side):
        """lout's switch placement: a device under cur centred at xc, its pins on free rows
        (side +1: the bus to the right, -1: to the left); ring0 the ring's left side."""
        nonlocal cur
        c = lay.cells[cellname]
        (cx0_, _), (cx1_, cy1_) = c.bounding_box()
        m1s = [p.bounding_box() for p in c.polygons if (p.layer, p.datatype) == M1]
        pad = [b for b in m1s if b[1][1] - b[0][1] < 0.3][0]
        y = snap(cur - cy1_)
        while True:
            if pmos:
                yg = pad[1][1] - 0.165
                pins = [yg, yg + 0.5, yg + 1.0]
            else:
                yg = pad[0][1] + 0.165
                pins = [yg, yg - 0.5, yg - 1.0]
            pn = [gate, nets[1], nets[0]]
            if side > 0:
                xrs = [(xc + cx0_ - 0.2, cols[n].x1) for n in pn]
            else:
                xrs = [(cols[n].x0, xc + cx1_ + 0.2) for n in pn]
            if nets[0] == local:
                pins, pn, xrs = pins[:2], pn[:2], xrs[:2]
            if all(lay.free(y + p, 0.33, xr, n) for p, xr, n in zip(pins, xrs, pn)):
                break
            y = snap(y - 0.05)
        d = Dev(lay, cellname, xc, y, nets, gate, name)
        pins = [snap(y + p) for p in pins]
        for p, xr, n in zip(pins, xrs, pn):
            lay.take(p, 0.33, xr, n)
        gs = d.ptop or d.pbot
        g = gs[0]
        gx = snap((g[0] + g[2]) / 2)
        if len(gs) > 1:                        # the fingers' gate pads joined
            lay.rect(M1, gs[0][0], g[1], gs[-1][2], g[3], gate)
        if pmos:
            lay.rect(M1, g[0], pins[0] - 0.165, g[2], g[3], gate)
        else:
            lay.rect(M1, g[0], g[1], g[2], pins[0] + 0.165, gate)
        lay.via1(gx - 0.075 - 0.09, pins[0] - 0.165, gx + 0.075 + 0.09, pins[0] + 0.165, gate,
                 m1=False)
        out = [(gx, pins[0], gate)]
        if nets[0] == local:
            assert len(d.strips) == 2, name
            r = d.strips[0]
            yp = snap(pins[1] + (0.5 if pmos else -0.5))
            lay.rect(M1, r[0], min(r[1], yp - 0.165), r[2], max(r[3], yp + 0.165), local)
            lay.rect(M1, ring0, yp - 0.165, r[2], yp + 0.165, local)
            pins = pins + [yp]
        for k, yp in ((1, pins[1]), (0, pins[2])):
            if k == 0 and nets[0] == local:
                continue
            ks = range(k, len(d.strips), 2)
            for kk in ks:
                r = d.strips[kk]
                lay.rect(M1, r[0], min(r[1], yp - 0.165), r[2], max(r[3], yp + 0.165), nets[k])
                lay.pin(d.sx(kk), yp, nets[k])
            # the stub starts at the strip furthest from the bus
            x = d.sx(ks[0]) if side > 0 else d.sx(ks[-1])
            out.append((x, yp, nets[k]))
        cur = snap(min(d.bbox[1], min(pins) - 0.165) - 0.45)
        return d, out

    def tie(ring, net, side):
        """The ring's side towards the bus to its column by a stub on a free row near its foot."""
        ytie = snap(ring[1] + 0.205)
        if side > 0:
            xr, xv = (ring[2] - 0.5, cols[net].x1), ring[2] - 0.41
        else:
            xr, xv = (cols[net].x0, ring[0] + 0.5), ring[0]
        while not lay.free(ytie, 0.33, xr, net):
            ytie = snap(ytie + 0.05)
        lay.take(ytie, 0.33, xr, net)
        lay.via1(xv, ytie - 0.165, xv + 0.41, ytie + 0.165, net, m1=False)
        return (snap(xv + 0.205), ytie, net)

    pins = []
    rings = []

    def stack(xc, hw, pmos_devs, nmos_devs, side, hwn=None):
        nonlocal cur
        hwn = hwn or hw
        x0, x1 = snap(xc - hw), snap(xc + hw)
        # n-well island: the PMOS
        cur = snap(ystk - 1.0)
        yisl = cur
        pis = []
        for cellname, nets, gate, name in pmos_devs:
            d, p = place(cellname, nets, gate, name, True, "VDD", xc, x0, side)
            pis.append(d)
            pins.extend(p)
        lay.fill(pis, PSDM)
        lay.fill([d for d in pis if d.name in LVT], LVTN)
        rI = (x0, snap(min(d.bbox[1] for d in pis) - 1.0), x1, snap(yisl + 1.0))
        lay.ring(*rI, "n", "VDD")
        lay.rect(NWELL, rI[0] - 0.4, rI[1] - 0.4, rI[2] + 0.4, rI[3] + 0.4)
        pins.append(tie(rI, "VDD", side))
        # p-tap ring: the NMOS
        n0, n1 = snap(xc - hwn), snap(xc + hwn)
        cur = snap(rI[1] - 0.4 - 1.0 - 1.0)
        ysw = cur
        sws = []
        for cellname, nets, gate, name in nmos_devs:
            d, p = place(cellname, nets, gate, name, False, "VSS", xc, n0, side)
            sws.append(d)
            pins.extend(p)
        lay.fill(sws, NSDM)
        lay.fill([d for d in sws if d.name in LVT], LVTN)
        rS = (n0, snap(min(d.bbox[1] for d in sws) - 1.0), n1, snap(ysw + 1.0))
        lay.ring(*rS, "p", "VSS")
        pins.append(tie(rS, "VSS", side))
        rings.extend([rI, rS])
        return rI, rS

    stack(xA, hwA, PMOS_A, NMOS_A, +1)
    rIB, rSB = stack(xB, hwB, PMOS_B, NMOS_B, -1)

    # ============================================================ the delay, right of stack B
    # a p-tap ring (VSS) holding CDL (left) and RDL (right), tops level with stack B's island
    (dx0, dy0), (dx1, dy1) = cdl.bounding_box()
    rdl = lay.cells["lrs_rdl"]
    (ex0, ey0), (ex1, ey1) = rdl.bounding_box()
    rD0 = snap(rIB[2] + 2.0)
    xC = snap(rD0 + 1.2 - dx0)
    yC = snap(ystk - 1.2 - dy1)
    CDL = Dev(lay, "lrs_cdl", xC, yC, ("VSS", "VSS"), "DL", "CDL")
    # CDL's strips straight down to the ring's foot; its gate pad (top) by a stub to DL
    xE = snap(xC + dx1 + 1.5 - ex0)
    terms = [p.bounding_box() for p in rdl.polygons if (p.layer, p.datatype) == LI]
    # RDL: the two ends' rows (0.7 apart, on their li1 pads) must be free of the stacks' pins
    yE = snap(ystk - 1.4 - ey1)
    xrE = [(cols[n].x0, xE + ex1 + 0.2) for n in ("ARSTB", "DL")]
    while True:
        ty = [snap(yE + terms[0][0][1] + 0.4), snap(yE + terms[0][0][1] + 1.1)]
        if all(lay.free(y, 0.33, xr, n) for y, xr, n in zip(ty, xrE, ("ARSTB", "DL"))):
            break
        yE = snap(yE - 0.05)
    top.add(gdstk.Reference(rdl, (xE, yE)))
    for (a, b), yp, net in zip(sorted(terms), ty, ("ARSTB", "DL")):
        x0_, y0_, x1_, y1_ = snap(xE + a[0]), snap(yE + a[1]), snap(xE + b[0]), snap(yE + b[1])
        lay.cuts(MCON, x0_, y0_ + 0.1, x1_, y1_ - 0.1, 0.17, 0.19)
        xm = snap((x0_ + x1_) / 2)
        lay.rect(M1, xm - 0.165, y0_, xm + 0.165, y1_, net)
        lay.take(yp, 0.33, (cols[net].x0, xm + 0.2), net)
        lay.pin(xm, yp, net)
        pins.append((xm, yp, net))
    # CDL's gate: a row free from its pad to DL's column
    g = CDL.ptop
    yg = snap(g[0][1] + 0.165)
    while not lay.free(yg, 0.33, (cols["DL"].x0, xC + 0.5), "DL"):
        yg = snap(yg + 0.05)
    lay.rect(M1, g[0][0], g[0][1], g[-1][2], max(g[0][3], yg + 0.165), "DL")
    lay.take(yg, 0.33, (cols["DL"].x0, xC + 0.5), "DL")
    lay.pin(xC, yg, "DL")
    pins.append((xC, yg, "DL"))
    lay.fill([CDL], NSDM)
    rD = (rD0, snap(min(CDL.bbox[1], yE + ey0) - 1.4), snap(xE + ex1 + 1.4),
          snap(max(ystk, yg + 0.165 + 0.6, yE + ey1 + 1.4)))
    lay.ring(*rD, "p", "VSS")
    for r in CDL.strips:
        lay.rect(M1, r[0], rD[1] + 0.2, r[2], r[3], "VSS")
    rings.append(rD)
    pins.append(tie(rD, "VSS", -1))

    # stubs: the stacks' pins, then RT's bands (from their leftmost strip); where two rows of a
    # net overlap on its column, the second lands on the first's via2 (two overlapping cuts
    # would make one too long)
    cuts = {}
    for x, y, net in pins + bands:
        c = cols[net]
        if any(0 < abs(y - v) < 0.5 for v in cuts.get(net, [])):
            if c.x > x:
                lay.rect(M2, x - 0.165, y - 0.165, c.x1, y + 0.165, net)
            else:
                lay.rect(M2, c.x0, y - 0.165, x + 0.165, y + 0.165, net)
            c.ys += [y - 0.165, y + 0.165]
            continue
        cuts.setdefault(net, []).append(y)
        lay.stub(x, y, c)

    # ============================================================ columns down to the pads
    ylow = min(min(c.ys) for c in cols.values() if c.ys)
    ypad1 = snap(min([ylow, rT[1]] + [r[1] for r in rings]) - 1.0)
    ypad0 = snap(ypad1 - 1.8)
    for net, c in cols.items():
        assert c.ys, net
        lay.rect(M3, c.x0, ypad1 - 0.1, c.x1, max(c.ys), net)
        if net in PORTS:
            ports[net] = lay.rect(M3, c.x0 - 0.3, ypad0, c.x1 + 0.3, ypad1, net)

    # the cell's lower left corner to the origin
    (bx, by), _ = top.bounding_box()
    bx, by = snap(bx), snap(by)
    for p in top.polygons:
        p.translate(-bx, -by)
    for r in top.references:
        r.origin = (snap(r.origin[0] - bx), snap(r.origin[1] - by))
    ports = {n: (snap(a - bx), snap(b - by), snap(c - bx), snap(d - by))
             for n, (a, b, c, d) in ports.items()}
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
