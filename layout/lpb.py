#!/usr/bin/env python3
"""llatune_lpb: PB's MOS capacitor CPC (PB to VDD), drawn with gdstk.

Device cells from the kit's Magic generators (layout/lpb_devices.tcl, every cell named lpb_*);
the primitives are layout/lout.py's. In one n-tap ring (VDD) in an n-well on VDD:
  CPC  34 gates of pfet_01v8_lvt w=10 l=10 in 5 rows (7, 7, 7, 7, 6 fingers): each row's gate
       pads joined by a met1 bar (PB) along its top, its source/drain strips by a met1 bar (VDD)
       along its foot over an n-tap strip; the gate bars joined by a met2 line at the rows' right
       end, with the PB pad at the top row.
Ports are met3 pads right of the ring (PB at the top, VDD near the foot), each with a 70/5 label;
no met4.
"""
import sys

import gdstk

from lout import Dev, Lay, LI, M1, M2, M3, MCON, NSDM, NWELL, TAP, LICON, snap

TOP = "llatune_lpb"

PORTS = ["PB", "VDD"]
ROWS = ["lpb_c7"] * 4 + ["lpb_c6"]
PITCH = 12.0           # rows
TW = 0.41              # tap strips and ring


def draw(lib):
    lay = Lay(lib)
    lay.top = gdstk.Cell(TOP)
    top = lay.top
    ports = {}

    def tapbar(x0, y0, x1, y1):
        """A horizontal n-tap strip (VDD) with licon and mcon rows."""
        lay.rect(TAP, x0, y0, x1, y1)
        lay.rect(LI, x0, y0, x1, y1, "VDD")
        lay.rect(M1, x0, y0, x1, y1, "VDD")
        lay.cuts(LICON, x0 + 0.25, y0 + 0.12, x1 - 0.25, y1 - 0.12, 0.17, 0.17)
        lay.cuts(MCON, x0 + 0.25, y0 + 0.06, x1 - 0.25, y1 - 0.06, 0.17, 0.19)
        lay.rect(NSDM, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)

    # ============================================================ CPC
    # rows left-aligned on their diffusion's left end
    dl = {c: [p for p in lay.cells[c].polygons if (p.layer, p.datatype) == (65, 20)][0]
          .bounding_box()[0][0] for c in set(ROWS)}
    rows = [Dev(lay, c, -dl[c], k * PITCH, ("VDD", "VDD"), "PB", f"CPC_{k}")
            for k, c in enumerate(ROWS)]
    r0 = rows[0]
    sbot = min(s[1] for s in r0.strips)           # the strips' foot (the diffusion's)
    ybar = snap(sbot - 1.01)                      # foot bar: over the tap strip, 0.6 under the diffusion
    x_t0 = snap(min(r.bbox[0] for r in rows) - 0.3)   # tap strips' left end
    rx0 = snap(x_t0 - TW)
    x_pb = snap(max(r.bbox[2] for r in rows) + 1.2)   # the PB line, right of the rows
    rx1 = snap(x_pb + 0.8 + TW)
    for k, r in enumerate(rows):
        g = r.ptop
        yg0, yg1 = g[0][1], snap(g[0][1] + 0.395)
        lay.rect(M1, g[0][0], yg0, x_pb + 0.165, yg1, "PB")
        lay.via1(x_pb - 0.165, yg0, x_pb + 0.165, yg1, "PB", m1=False)
        yb = snap(k * PITCH + ybar)
        if k > 0:                                 # row 0's foot strip is the ring's
            tapbar(x_t0, yb, rx1 - TW, yb + TW)
        lay.rect(M1, x_t0, yb, x_pb - 0.5, snap(k * PITCH + sbot), "VDD")
    ytop = snap(rows[-1].ptop[0][1] + 0.395)
    lay.rect(M2, x_pb - 0.165, rows[0].ptop[0][1], x_pb + 0.165, ytop, "PB")

    # ============================================================ the ring (VDD), the well
    ry0 = snap(ybar)
    ry1 = snap(ytop + 0.45 + TW)
    lay.ring(rx0, ry0, rx1, ry1, "n", "VDD")
    lay.rect(NWELL, rx0 - 0.4, ry0 - 0.4, rx1 + 0.4, ry1 + 0.4)
    # PB pad: on the PB line at the top row's gate bar, out through the ring's right side on met2
    yp = snap(rows[-1].ptop[0][1] + 0.2)
    lay.rect(M2, x_pb - 0.165, yp - 0.3, rx1 + 1.6, yp + 0.3, "PB")
    lay.via2(rx1 + 0.2, yp - 0.3, rx1 + 1.6, yp + 0.3, "PB", m2=False)
    ports["PB"] = lay.rect(M3, rx1 + 0.2, yp - 1.0, rx1 + 2.4, yp + 1.0, "PB")
    # VDD pad: the ring's right side, a quarter up
    ys = snap(ry0 + 0.25 * (ry1 - ry0))
    lay.via1(rx1 - TW, ys - 1.0, rx1, ys + 1.0, "VDD", m1=False)
    lay.rect(M2, rx1 - TW, ys - 1.0, rx1 + 1.6, ys + 1.0, "VDD")
    lay.via2(rx1 - 0.2, ys - 1.0, rx1 + 1.6, ys + 1.0, "VDD", m2=False)
    ports["VDD"] = lay.rect(M3, rx1 - 0.4, ys - 1.0, rx1 + 1.6, ys + 1.0, "VDD")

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
        sys.exit(f"lpb: {len(errs)} spacing conflicts between nets")

    if top.name not in [c.name for c in lib.cells]:
        lib.add(top)
    return top, {n: (70, 20, ports[n]) for n in PORTS}
