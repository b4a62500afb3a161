#!/usr/bin/env python3
"""llatune_lwf: the pair's well filter, drawn with gdstk: RW (VDD to VW) and CW (VW to VSS).

Device cells from the kit's Magic generators (layout/lwf_devices.tcl, every cell named lwf_*);
the primitives are layout/lout.py's. Floorplan, left to right, in one p-tap ring (VSS):
  RW   220 um of res_high_po w=0.35, the generator's 5-fold snake: its foot end on VW, its top
       end on the VDD pad.
  CW   64 gates of nfet_01v8 w=10 l=10 in 8 rows of 8 fingers: each row's gate pads joined by a
       met1 bar (VW) along its top, its source/drain strips by a met1 bar (VSS) along its foot
       over a p-tap strip; the gate bars joined by a met2 line at the rows' left end, with the
       VW pad.
Ports are met3 pads (VW, VDD, and VSS on the ring's left side), each with a 70/5 label; no met4.
"""
import sys

import gdstk

from lout import Dev, Lay, LI, M1, M2, M3, MCON, PSDM, TAP, LICON, snap

TOP = "llatune_lwf"

PORTS = ["VW", "VDD", "VSS"]
NROW = 8
PITCH = 12.0           # CW's rows
TW = 0.41              # tap strips and ring


def draw(lib):
    lay = Lay(lib)
    lay.top = gdstk.Cell(TOP)
    top = lay.top
    ports = {}

    def tapbar(x0, y0, x1, y1):
        """A horizontal p-tap strip (VSS) with licon and mcon rows."""
        lay.rect(TAP, x0, y0, x1, y1)
        lay.rect(LI, x0, y0, x1, y1, "VSS")
        lay.rect(M1, x0, y0, x1, y1, "VSS")
        lay.cuts(LICON, x0 + 0.25, y0 + 0.12, x1 - 0.25, y1 - 0.12, 0.17, 0.17)
        lay.cuts(MCON, x0 + 0.25, y0 + 0.06, x1 - 0.25, y1 - 0.06, 0.17, 0.19)
        lay.rect(PSDM, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)

    # ============================================================ CW
    cw = lay.cells["lwf_cw"]
    rows = [Dev(lay, "lwf_cw", 0.0, k * PITCH, ("VSS", "VSS"), "VW", f"CW_{k}") for k in range(NROW)]
    r0 = rows[0]
    dx0 = r0.layers[(65, 20)][0]                  # diffusion's left end
    sbot = min(s[1] for s in r0.strips)           # the strips' foot (the diffusion's)
    ybar = snap(sbot - 1.01)                      # foot bar: over the tap strip, 0.6 under the diffusion
    x_t0 = snap(r0.bbox[0] - 0.3)                 # tap strips' left end, 1.2 clear of RW
    rx1 = snap(r0.bbox[2] + 0.6 + TW)             # ring's right side (outer edge)
    x_vw = snap(r0.ptop[0][0] + 0.5)              # the VW line over the first fingers
    for k, r in enumerate(rows):
        g = r.ptop
        yg0, yg1 = g[0][1], snap(g[0][1] + 0.395)
        lay.rect(M1, g[0][0], yg0, g[-1][2], yg1, "VW")
        lay.via1(x_vw - 0.165, yg0, x_vw + 0.165, yg1, "VW", m1=False)
        yb = snap(k * PITCH + ybar)
        if k > 0:                                 # row 0's foot strip is the ring's
            tapbar(x_t0, yb, rx1 - TW, yb + TW)
        lay.rect(M1, x_t0, yb, rx1 - TW, snap(k * PITCH + sbot), "VSS")
    ytop = snap(rows[-1].ptop[0][1] + 0.395)
    lay.rect(M2, x_vw - 0.165, rows[0].ptop[0][1], x_vw + 0.165, ytop, "VW")

    # ============================================================ RW, left of CW
    rw = lay.cells["lwf_rw"]
    (ex0, ey0), (ex1, ey1) = rw.bounding_box()
    xR = snap(x_t0 - 1.2 - ex1)
    yR = snap((ybar + ytop) / 2 - (ey0 + ey1) / 2)
    top.add(gdstk.Reference(rw, (xR, yR)))
    ends = sorted((p.bounding_box() for p in rw.polygons if (p.layer, p.datatype) == LI),
                  key=lambda b: b[0][1])
    pts = []
    for (a, b), net in zip(ends, ("VW", "VDD")):
        x0_, y0_, x1_, y1_ = snap(xR + a[0]), snap(yR + a[1]), snap(xR + b[0]), snap(yR + b[1])
        lay.cuts(MCON, x0_, y0_ + 0.1, x1_, y1_ - 0.1, 0.17, 0.19)
        xm, ym = snap((x0_ + x1_) / 2), snap((y0_ + y1_) / 2)
        lay.rect(M1, xm - 0.165, y0_, xm + 0.165, y1_, net)
        lay.via1(xm - 0.165, ym - 0.165, xm + 0.165, ym + 0.165, net)
        pts.append((xm, ym))
    # foot end (VW) on met2 to the VW line
    (xa, ya), (xb, yb) = pts
    lay.rect(M2, xa - 0.165, ya - 0.165, x_vw + 0.165, ya + 0.165, "VW")
    # top end: the VDD pad
    lay.via2(xb - 0.3, yb - 0.3, xb + 0.3, yb + 0.3, "VDD")
    ports["VDD"] = lay.rect(M3, xb - 0.8, yb - 0.8, xb + 0.8, yb + 0.8, "VDD")
    # the VW pad on the VW line, between rows 3 and 4
    yv = snap((rows[3].ptop[0][1] + rows[4].bbox[1]) / 2)
    lay.via2(x_vw - 0.165, yv - 0.3, x_vw + 0.165, yv + 0.3, "VW", ix=0.065)
    ports["VW"] = lay.rect(M3, x_vw - 0.8, yv - 0.8, x_vw + 0.8, yv + 0.8, "VW")

    # ============================================================ the ring (VSS)
    rx0 = snap(xR + ex0 - 1.2 - TW)
    ry0 = snap(ybar)
    ry1 = snap(ytop + 0.45 + TW)
    lay.ring(rx0, ry0, rx1, ry1, "p", "VSS")
    # VSS pad: the ring's left side, three quarters up (over the VW and VDD runs from the left)
    ys = snap(ry0 + 0.75 * (ry1 - ry0))
    lay.via1(rx0, ys - 1.0, rx0 + TW, ys + 1.0, "VSS", m1=False)
    lay.rect(M2, rx0 - 1.6, ys - 1.0, rx0 + TW, ys + 1.0, "VSS")
    lay.via2(rx0 - 1.6, ys - 1.0, rx0 + 0.2, ys + 1.0, "VSS", m2=False)
    ports["VSS"] = lay.rect(M3, rx0 - 1.6, ys - 1.0, rx0 + 0.4, ys + 1.0, "VSS")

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
        sys.exit(f"lwf: {len(errs)} spacing conflicts between nets")

    if top.name not in [c.name for c in lib.cells]:
        lib.add(top)
    return top, {n: (70, 20, ports[n]) for n in PORTS}
