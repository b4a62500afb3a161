#!/usr/bin/env python3
"""llatune_core, drawn: the buffer and its trim DAC (`make layout`).

The core is six parts, each drawn by its own gdstk module from device cells that the kit's
Magic generators make (the Tcl script beside each module):
  lin   the input stage: the common-centroid pfet_01v8_lvt pair in its own well (VW), the
        nfet_01v8_lvt mirror, the tail and the bias diode, the CAL switches, RPB's bridge
        XSPN/XSPP and the well's switch XSW                           (layout/lin.py)
  lout  the output stage: M6 with its replica M11 in the middle of its row and MD beside it, M7,
        Mz, M10/MF, the NULLEN switches                               (layout/lout.py)
  lrs   the trial reset: the phase switches RG6 and SX, the transconductor RA/RB with its tail
        RT and mirror, X's clamp MXC/MXP, and the phase logic with its delay RDL/CDL
                                                                      (layout/lrs.py)
  ltd   the trim DAC: one array of stacked units, each binary group about the centre, dummies
        round it, and its switches                                    (layout/ltd.py)
  lcp   the passives: Cc, CFF and CPB as MIM columns (top plates on X, FB, PB), the
        interdigitated divider, RPB, over a p-tap grid on VSS          (layout/lcp.py)
  lwf   the pair's well filter: RW from VDD to VW, the MOS capacitor CW from VW to VSS
                                                                      (layout/lwf.py)
  lpb   PB's MOS capacitor CPC, PB to VDD                             (layout/lpb.py)
This script runs the generators, places the parts and draws the wires between them:
horizontal runs on met3 in the channels between the parts (the parts use met3 inside), vertical
runs on met4 (no part but lcp's MIMs uses met4, so they may cross a part: ltd's come down over
lout, lrs's over lout's output row), a via3 at every corner, and via stacks down to the parts'
pads. Every port of the core is labelled on met4 in the top cell, and so are the inner nets that
benches probe (TP, TN, PB, X, G11, XR, VW). Writes build/layout/llatune_core.gds, then extracts it
for simulation (layout/pex.py: build/layout/llatune_core_pex.spice).
"""
import os
import subprocess
import sys
from pathlib import Path

import gdstk

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
OUT = ROOT / "build" / "layout"

M2, V2, M3, V3, M4 = (69, 20), (69, 44), (70, 20), (70, 44), (71, 20)
LABEL4 = (71, 5)
W3, W4 = 0.8, 0.8           # signal wire widths on met3 and met4
WP = 2.0                    # supply wires


# the drawing primitives are the passives' (grid, rectangles, cut arrays)
from lcp import rect, snap, vias as cuts  # noqa: E402


def via3(cell, x, y, half):
    """met3 to met4 over a square of 2 * half centred at (x, y)."""
    rect(cell, M3, x - half, y - half, x + half, y + half)
    rect(cell, M4, x - half, y - half, x + half, y + half)
    cuts(cell, V3, 0.2, 0.2, x - half + 0.1, y - half + 0.1, x + half - 0.1, y + half - 0.1)


def via2(cell, x, y, half):
    """met2 to met3 over a square of 2 * half centred at (x, y)."""
    rect(cell, M2, x - half, y - half, x + half, y + half)
    rect(cell, M3, x - half, y - half, x + half, y + half)
    cuts(cell, V2, 0.2, 0.2, x - half + 0.1, y - half + 0.1, x + half - 0.1, y + half - 0.1)


# ---------------------------------------------------------------- the parts

def magic(tcl, out, env=None):
    """Runs one part's device script through Magic in batch; out is the GDS it writes."""
    rc = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/magic/sky130A.magicrc"
    out.parent.mkdir(parents=True, exist_ok=True)
    if out.exists():
        out.unlink()    # a file left by an earlier build must not pass for this run's
    run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(tcl), str(out)],
                         cwd=ROOT, capture_output=True, text=True, stdin=subprocess.DEVNULL,
                         env=dict(os.environ, **(env or {})))
    if run.returncode or not out.is_file():
        sys.exit(f"llatune_core: Magic failed on {tcl}:\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
    return gdstk.read_gds(str(out))


def parts():
    """Each part drawn from its own device cells: {name: (cell, ports, device library)}."""
    import lcp
    import lin
    import lout
    import lpb
    import lrs
    import ltd
    import lwf
    out = {}
    for name, mod, env in (("lin", lin, None), ("lout", lout, None), ("lrs", lrs, None),
                           ("lwf", lwf, None), ("lpb", lpb, None),
                           ("ltd", ltd, {"LTD_DEVICES_GDS": str(OUT / "ltd" / "ltd_devices.gds")})):
        lib = magic(HERE / f"{name}_devices.tcl", OUT / name / f"{name}_devices.gds", env)
        for c in list(lib.cells):
            if not c.name.startswith(name + "_") or c.name in (f"{name}_devtop", f"{name}_devices",
                                                               f"{name}_devices_top"):
                lib.remove(c)
        cell, ports = mod.draw(lib)
        out[name] = (cell, ports, lib)
    lib = magic(HERE / "llatune_core.tcl", OUT / "lcp" / "lcp_devices.gds")
    cell, ports = lcp.draw(lib)
    out["lcp"] = (cell, ports, lib)
    return out


# ---------------------------------------------------------------- the top

class Top:
    """The top cell: the placed parts and the wires between them, each shape kept with its net
    so that a wire of one net that touches another's is found before any check runs."""

    def __init__(self, drawn):
        self.cell = gdstk.Cell("llatune_core")
        self.drawn = drawn
        self.at = {}
        self.shapes = []                 # (layer, net, box)

    def place(self, name, x, y):
        """Part `name` with its bounding box's lower-left corner at (x, y)."""
        cell = self.drawn[name][0]
        (x0, y0), _ = cell.bounding_box()
        self.at[name] = (snap(x - x0), snap(y - y0))
        self.cell.add(gdstk.Reference(cell, self.at[name]))

    def box(self, name):
        (x0, y0), (x1, y1) = self.drawn[name][0].bounding_box()
        dx, dy = self.at[name]
        return (x0 + dx, y0 + dy, x1 + dx, y1 + dy)

    def pad(self, name, port):
        """A part's port pad in top coordinates: (layer, centre x, centre y, box)."""
        layer, dtype, (x0, y0, x1, y1) = self.drawn[name][1][port]
        dx, dy = self.at[name]
        b = (x0 + dx, y0 + dy, x1 + dx, y1 + dy)
        return (layer, dtype), snap((b[0] + b[2]) / 2), snap((b[1] + b[3]) / 2), b

    def add(self, layer, net, x0, y0, x1, y1):
        rect(self.cell, layer, x0, y0, x1, y1)
        self.shapes.append((layer, net, (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))))

    def hrun(self, net, y, x0, x1, w=W3):
        """A horizontal run on met3."""
        self.add(M3, net, min(x0, x1) - w / 2, y - w / 2, max(x0, x1) + w / 2, y + w / 2)

    def vrun(self, net, x, y0, y1, w=W4):
        """A vertical run on met4."""
        self.add(M4, net, x - w / 2, min(y0, y1) - w / 2, x + w / 2, max(y0, y1) + w / 2)

    def corner(self, net, x, y, w=W4):
        """A via3 where a met3 run meets a met4 run."""
        h = max(w / 2, 0.3)
        via3(self.cell, x, y, h)
        self.shapes.append((M3, net, (x - h, y - h, x + h, y + h)))
        self.shapes.append((M4, net, (x - h, y - h, x + h, y + h)))

    def drop(self, net, part, port, to=M4, w=W4, at=None):
        """Vias from a pad up to met3 or met4 at its centre (or at `at`, a point on the pad);
        returns the point."""
        layer, x, y, b = self.pad(part, port)
        if at is not None:
            x, y = at
        h = max(w / 2, 0.3)
        if layer == M2:
            via2(self.cell, x, y, h)
            self.shapes.append((M3, net, (x - h, y - h, x + h, y + h)))
        if to == M4 and layer in (M2, M3):
            self.corner(net, x, y, w)
        return x, y

    def path(self, net, pts, w=W4):
        """A Manhattan path through pts: horizontal legs on met3, vertical legs on met4, a via3
        wherever the path turns."""
        for (xa, ya), (xb, yb) in zip(pts, pts[1:]):
            if abs(ya - yb) < 1e-6:
                self.hrun(net, ya, xa, xb, w)
            elif abs(xa - xb) < 1e-6:
                self.vrun(net, xa, ya, yb, w)
            else:
                raise ValueError(f"{net}: leg {(xa, ya)} to {(xb, yb)} is not Manhattan")
        for (xa, ya), (xb, yb), (xc, yc) in zip(pts, pts[1:], pts[2:]):
            if (abs(ya - yb) < 1e-6) != (abs(yb - yc) < 1e-6):
                self.corner(net, xb, yb, w)

    def label(self, net, x, y):
        self.cell.add(gdstk.Label(net, (snap(x), snap(y)), layer=LABEL4[0], texttype=LABEL4[1]))

    def check(self):
        """Two shapes of different nets on one layer must keep 0.3 um apart (met3, met4)."""
        bad = []
        for i, (la, na, a) in enumerate(self.shapes):
            for lb, nb, b in self.shapes[i + 1:]:
                if la != lb or na == nb:
                    continue
                if a[0] < b[2] + 0.3 and b[0] < a[2] + 0.3 and a[1] < b[3] + 0.3 and b[1] < a[3] + 0.3:
                    bad.append(f"{na} and {nb} on {la}: {a} / {b}")
        if bad:
            sys.exit("llatune_core: wires too close:\n  " + "\n  ".join(bad[:20]))


def main():
    drawn = parts()
    t = Top(drawn)
    # ---- floorplan: the input stage along the bottom; above a channel, the passives and the
    # output stage side by side, and the trim DAC over the output stage. lout leaves met4 free:
    # ltd's wires come down over it on met4, between lout's foot pads and its OUT pad: TN, TP
    # and VSS straight down from ltd's pad staircase, CAL, VDD, PB and VDD again from verticals
    # 12, 9, 6 and 3 um left of it (PB between the two VDDs); VREFH from one 15 um left of it,
    # which turns over lout to lrs
    t.place("lin", 0.0, 0.0)
    yrow = 73.2
    t.place("lcp", 0.0, yrow)
    t.place("lout", 135.0, yrow)
    x_ltd = t.pad("lout", "VSS")[3][2] + 13.0
    t.place("ltd", x_ltd, t.box("lout")[3] + 5.0)
    x_vref, x_cal, x_vdd2, x_pb, x_vdd = (x_ltd - d for d in (15.0, 12.0, 9.0, 6.0, 3.0))
    # the trial reset right of lout's PMOS block, 2.35 um over its output row's p-tap ring (lout's
    # OUT pad sits 1 um over it)
    t.place("lrs", t.pad("lout", "PB")[3][2] + 2.0, t.pad("lout", "OUT")[3][1] + 1.35)
    assert t.box("lrs")[3] + 1.0 < t.box("ltd")[1] and t.box("lrs")[2] < t.box("ltd")[2]
    assert t.pad("ltd", "TP")[3][2] + 3.0 < t.pad("lout", "OUT")[3][0]
    # the well filter right of lin and lout, under lrs and ltd
    t.place("lwf", t.box("lout")[2] + 3.0, 0.0)
    assert t.box("lwf")[3] + 3.0 < t.box("lrs")[1] and t.box("lwf")[2] < t.box("ltd")[2]
    # PB's capacitor over the passives, left of ltd's verticals, its top 9 um under ltd's (lpb's
    # origin is its lower left corner)
    (_, _), (wpb, hpb) = drawn["lpb"][0].bounding_box()
    t.place("lpb", x_vref - 2.0 - wpb, t.box("ltd")[3] - 9.0 - hpb)
    assert t.box("lcp")[3] + 3.0 < t.box("lpb")[1]
    # channel tracks (met3) between the input stage and the row above; PB's between two VDD
    # tracks (VDDa, VDDb), away from X and OUT
    y = dict(VW=47.7, TN=49.0, TP=50.6, CAL=52.2, FB=53.8, IBIAS=55.4, VDDa=57.0, PB=58.6,
             VDDb=60.2, X=61.8, OUT=63.4, VSS=65.8, G11=68.2, XR=69.8, NULLEN=71.4)

    def up(net, part, port, yt, w=W4):
        """A pad straight up or down on met4 to its channel track."""
        x, yp = t.drop(net, part, port, w=w)
        t.path(net, [(x, yp), (x, yt)], w)
        t.corner(net, x, yt, w)
        return x

    def track(net, xs, w=W3):
        t.hrun(net, y[net], min(xs), max(xs), w)

    # TN: lin, lout, ltd, lrs;  TP: lin, ltd
    track("TN", [up("TN", "lin", "TN", y["TN"], 0.6), up("TN", "lout", "TN", y["TN"], 0.6),
                 up("TN", "ltd", "TN", y["TN"], 0.6), up("TN", "lrs", "TN", y["TN"], 0.6)], 0.6)
    track("TP", [up("TP", "lin", "TP", y["TP"], 0.6), up("TP", "ltd", "TP", y["TP"], 0.6)], 0.6)
    # VW: the pair's ring, XSW's drain (lin) and the filter (lwf)
    track("VW", [up("VW", "lin", "VW", y["VW"]), up("VW", "lin", "VW@sw", y["VW"]),
                 up("VW", "lwf", "VW", y["VW"])], 0.6)
    # CAL: lin, and ltd through a met3 stub into the channel left of it
    x0 = up("CAL", "lin", "CAL", y["CAL"])
    _, yc = t.drop("CAL", "ltd", "CAL", to=M3)
    t.path("CAL", [(t.pad("ltd", "CAL")[1], yc), (x_cal, yc), (x_cal, y["CAL"])])
    t.corner("CAL", x_cal, y["CAL"])
    track("CAL", [x0, x_cal])
    # FB: lin; lcp's divider tap and CFF's top plate (met4, from its centre straight down) joined
    # by a met3 run in the gap under the MIMs, then down right of CFF to the channel
    x0 = up("FB", "lin", "FB", y["FB"])
    _, xf, yf, _ = t.pad("lcp", "SENSE@mim")    # CFF's bottom-plate tongue, at its right
    xfv = xf + 0.5
    _, xp, yp, _ = t.pad("lcp", "FB@mim")
    # the gap between the divider's pads and the MIMs (lcp's y = 0 to MIM_Y, its own y)
    import lcp
    yg = t.at["lcp"][1] + lcp.MIM_Y - 3.0
    xd, yd = t.drop("FB", "lcp", "FB")
    t.path("FB", [(xp, yp), (xp, yg)])
    t.corner("FB", xp, yg)
    t.path("FB", [(xd, yd), (xd, yg), (xfv, yg), (xfv, y["FB"])])
    t.corner("FB", xfv, y["FB"])
    track("FB", [x0, xfv])
    # SENSE: the divider's top and CFF's bottom plate (the tongue), over the gap
    xs, ys = t.drop("SENSE", "lcp", "SENSE")
    t.drop("SENSE", "lcp", "SENSE@mim", at=(xfv, yf))
    t.path("SENSE", [(xs, ys), (xs, yg + 1.6), (xfv, yg + 1.6), (xfv, yf)])
    t.label("SENSE", xfv, yf)
    # IBIAS: lin (the diode, and RPB's bridge); lcp's RPB end, out of the passives to the right,
    # then down
    x0 = up("IBIAS", "lin", "IBIAS", y["IBIAS"])
    xi, yi = t.drop("IBIAS", "lcp", "IBIAS")
    xr = t.box("lcp")[2] + 5.0
    t.path("IBIAS", [(xi, yi), (xi, yg - 1.6), (xr, yg - 1.6), (xr, y["IBIAS"])])
    t.corner("IBIAS", xr, y["IBIAS"])
    track("IBIAS", [x0, xr, up("IBIAS", "lin", "IBIAS@sp", y["IBIAS"])])
    # PB: lin (the tail, and RPB's bridge), RPB's other end, CPB's top plate, lout (straight
    # down over its output row) and ltd (through a stub to its vertical)
    xs_pb = [up("PB", "lin", "PB", y["PB"]), up("PB", "lcp", "PB", y["PB"]),
             up("PB", "lout", "PB", y["PB"]), up("PB", "lin", "PB@sp", y["PB"])]
    _, xc, yc, _ = t.pad("lcp", "PB@mim")
    t.path("PB", [(xc, yc), (xc, y["PB"])])
    t.corner("PB", xc, y["PB"])
    xs_pb.append(xc)
    _, yy = t.drop("PB", "ltd", "PB", to=M3)
    t.path("PB", [(t.pad("ltd", "PB")[1], yy), (x_pb, yy), (x_pb, y["PB"])])
    t.corner("PB", x_pb, y["PB"])
    # CPC's gate (lpb): PB's vertical on up over ltd's stub, across on met3
    _, xk, yk, _ = t.pad("lpb", "PB")
    t.path("PB", [(x_pb, yy), (x_pb, yk), (xk, yk)])
    xs_pb.append(x_pb)
    track("PB", xs_pb)
    # X: lout, lrs and Cc's top plate (met4, down from 9 um right of its centre)
    x0 = up("X", "lout", "X", y["X"])
    _, xo, yo, _ = t.pad("lcp", "X@mim")
    xov = xo + 9.0
    t.path("X", [(xov, yo), (xov, y["X"])])
    t.corner("X", xov, y["X"])
    track("X", [x0, xov, up("X", "lrs", "X", y["X"])])
    # G11, XR, NULLEN: lout's pads to lrs's (RG6, X's clamp, the clamp's NOR), under lout's foot
    for net in ("G11", "XR", "NULLEN"):
        track(net, [up(net, "lout", net, y[net]), up(net, "lrs", net, y[net])])
    # OUT: lout's OUT spine and Cc's bottom plate (tongue at the column's right)
    x0 = up("OUT", "lout", "OUT", y["OUT"])
    _, xx, yx, _ = t.pad("lcp", "OUT@mim")
    xxv = xx + 3.0
    t.drop("OUT", "lcp", "OUT@mim", to=M3)
    t.path("OUT", [(xx, yx), (xxv, yx), (xxv, y["OUT"])])
    t.corner("OUT", xxv, y["OUT"])
    track("OUT", [x0, xxv, up("OUT", "lrs", "OUT", y["OUT"])])
    # VSS: lout, ltd, the divider, lrs, lwf's ring; down to lin's VSS rail at the left
    xs_vss = [up("VSS", "lout", "VSS", y["VSS"], WP), up("VSS", "ltd", "VSS", y["VSS"], 0.6),
              up("VSS", "lcp", "VSS", y["VSS"], WP), up("VSS", "lrs", "VSS", y["VSS"], 1.2),
              up("VSS", "lwf", "VSS", y["VSS"], WP)]
    _, _, yr, rb = t.pad("lin", "VSS")
    xv = rb[0] + 3.0
    t.drop("VSS", "lin", "VSS", w=WP, at=(xv, yr))
    t.path("VSS", [(xv, yr), (xv, y["VSS"])], WP)
    t.corner("VSS", xv, y["VSS"], WP)
    track("VSS", xs_vss + [xv], WP)
    # VDD: lout, ltd (through a stub, down on both sides of PB's vertical), CPB's bottom plate
    # and lrs, each down onto lin's VDD rail; across the channel tracks VDDa and VDDb on both
    # sides of PB's, over PB's length, tied to each of them
    _, _, yr, rb = t.pad("lin", "VDD")
    xs_vdd = []
    x, yp = t.drop("VDD", "lout", "VDD", w=1.2)
    t.path("VDD", [(x, yp), (x, yr)], 1.2)
    t.drop("VDD", "lin", "VDD", w=1.2, at=(x, yr))
    xs_vdd.append(x)
    _, yv = t.drop("VDD", "ltd", "VDD", to=M3, w=0.6)
    t.path("VDD", [(t.pad("ltd", "VDD")[1], yv), (x_vdd2, yv), (x_vdd2, yr)], 1.2)
    t.path("VDD", [(x_vdd, yv), (x_vdd, yr)], 1.2)
    t.corner("VDD", x_vdd, yv, 1.2)
    for x in (x_vdd, x_vdd2):
        t.drop("VDD", "lin", "VDD", w=1.2, at=(x, yr))
        xs_vdd.append(x)
    _, xm, ym, _ = t.pad("lcp", "VDD@mim")
    t.drop("VDD", "lcp", "VDD@mim", w=1.2)
    t.path("VDD", [(xm, ym), (xm, yr)], 1.2)
    t.drop("VDD", "lin", "VDD", w=1.2, at=(xm, yr))
    xs_vdd.append(xm)
    x, yp = t.drop("VDD", "lrs", "VDD", w=1.2)
    t.path("VDD", [(x, yp), (x, yr)], 1.2)
    t.drop("VDD", "lin", "VDD", w=1.2, at=(x, yr))
    xs_vdd.append(x)
    for k in ("VDDa", "VDDb"):
        t.hrun("VDD", y[k], min(xs_pb) - 1.0, max(xs_pb) + 1.0)
        for x in xs_vdd:
            if min(xs_pb) - 1.0 <= x <= max(xs_pb) + 1.0:
                t.corner("VDD", x, y[k], 1.2)
    # and lwf's (RW's top end): from the rail's right end along it on met3, then up
    xe = rb[2] - 2.0
    t.drop("VDD", "lin", "VDD", to=M3, w=1.2, at=(xe, yr))
    _, xw, yw, _ = t.pad("lwf", "VDD")
    t.path("VDD", [(xe, yr), (xw, yr), (xw, yw)], 1.2)
    t.drop("VDD", "lwf", "VDD", w=1.2)
    # and lpb's (CPC's ring): the vertical left of PB's on up from ltd's stub, across on met3
    _, xk, yk, _ = t.pad("lpb", "VDD")
    t.path("VDD", [(x_vdd2, yv), (x_vdd2, yk), (xk, yk)], 1.2)
    # PB into lrs: up lout's PB pad on met4, across on met3 to lrs's PB pad
    _, xl, yl, _ = t.pad("lout", "PB")
    _, xq, yq, _ = t.pad("lrs", "PB")
    t.path("PB", [(xl, yl), (xl, yq), (xq, yq)])
    # VREFH: ltd's pad (by its reference) left to a vertical 12 um left of ltd, down into the gap
    # over lout, across on met3 and down over lout and lrs on met4 to lrs's pad
    _, yv = t.drop("VREFH", "ltd", "VREFH", to=M3)
    _, xv, yl, _ = t.pad("lrs", "VREFH")
    y_gap = snap((t.box("lout")[3] + t.box("ltd")[1]) / 2)
    t.path("VREFH", [(t.pad("ltd", "VREFH")[1], yv), (x_vref, yv), (x_vref, y_gap), (xv, y_gap),
                     (xv, yl)])
    # ---- labels: every port of the core on metal, and the inner nets that benches probe
    for net, part in (("INP", "lin"), ("NULLEN", "lout"), ("G11", "lout"), ("XR", "lout"),
                      ("ARST", "lrs"), ("VREFH", "lrs")) + tuple(
                          (f"TRIM{k}", "ltd") for k in range(6)):
        x, yy = t.drop(net, part, net)
        t.label(net, x, yy)
    for net, part in (("TN", "lin"), ("TP", "lin"), ("CAL", "lin"), ("FB", "lin"), ("VW", "lin"),
                      ("IBIAS", "lin"), ("PB", "lin"), ("X", "lout"), ("OUT", "lout"),
                      ("VSS", "lout"), ("VDD", "lout")):
        _, x, yy, _ = t.pad(part, net)
        t.label(net, x, yy)
    t.check()
    lib = gdstk.Library("llatune_core")
    for name, (cell, _, dev) in drawn.items():
        for c in [cell] + cell.dependencies(True):
            if c.name not in {k.name for k in lib.cells}:
                lib.add(c)
    lib.add(t.cell)
    OUT.mkdir(parents=True, exist_ok=True)
    lib.write_gds(str(OUT / "llatune_core.gds"))
    (x0, y0), (x1, y1) = t.cell.bounding_box()
    print(f"llatune_core: {x1 - x0:.1f} x {y1 - y0:.1f} um, {(x1 - x0) * (y1 - y0):.0f} um2 "
          f"-> {OUT / 'llatune_core.gds'}")
    # the core's own extraction for simulation, from the GDS just written
    import pex
    pex.main()


if __name__ == "__main__":
    main()
