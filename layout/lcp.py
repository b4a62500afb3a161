"""llatune_lcp: the core's passives, drawn. Cc, CFF and CPB (MIM arrays), the feedback divider
and RPB.

Cells from the kit's Magic generators (layout/llatune_core.tcl; found here by their instance
names lcp_*), placed and wired with gdstk. draw(lib) returns the cell and its ports
{name: (layer, datatype, box)}; the core's top script (layout/llatune_core.py) places it.

- Cc (X to OUT, six 30 x 25 um units), CFF (FB to SENSE, four 30 x 30 um) and CPB (PB to VDD, one
  unit) are the generator's columns (it joins the plates along a column): the top plate (the
  first net: capm, met4) on X, FB and PB, the bottom plate (met3, the side with the larger
  capacitance to the substrate) on OUT, SENSE and VDD, driven nodes (design review R22); the
  bottom plate is reached through a met3 tongue at the array's right edge.
- The divider: R1 (SENSE to FB) and R2 (FB to VSS) each four equal res_high_po units (w = 2.85,
  l = 55) in series, interdigitated A B B A A B B A between a dummy at each end (dummies' ends on
  VSS), so that both halves see the same gradients; series links on met2 tracks above and below
  the bars.
- RPB (IBIAS to PB), a 5-fold snake beside them (the generator's), its ends at its top and foot.
- The substrate under all of them is tapped to VSS (R22): a p-tap ring round the passives, a
  p-tap strip between every two bars and above the bars, and p-tap strips across under the MIM
  columns (the kit's DRC decks, KLayout's and Magic's, allow tap under capm; the strips keep
  1.1 um or more from the resistors' implant, farther than the generator's own guard ring).
"""
import gdstk

GRID = 0.005
M1, V1, M2, V2, M3, V3, M4 = (68, 20), (68, 44), (69, 20), (69, 44), (70, 20), (70, 44), (71, 20)
TAP, LICON, LI, MCON, PSDM = (65, 44), (66, 44), (67, 20), (67, 44), (94, 20)
TW = 0.41            # p-tap strip width (tap enclosing one licon row by 0.12)
PITCH = 6.0          # divider bars, centre to centre
ORDER = "DABBAABBAD"
MIM_Y = 4.0          # the MIMs' lower edge: y from 0 to MIM_Y is left for the core's wires


def snap(v):
    return round(round(v / GRID) * GRID, 3)


def rect(cell, layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def vias(cell, cut, size, space, x0, y0, x1, y1):
    """An array of square cuts of `size` at `space` centred in the box."""
    pitch = size + space
    nx = max(1, int((x1 - x0 - size) // pitch) + 1)
    ny = max(1, int((y1 - y0 - size) // pitch) + 1)
    sx = snap((x0 + x1) / 2 - ((nx - 1) * pitch + size) / 2)
    sy = snap((y0 + y1) / 2 - ((ny - 1) * pitch + size) / 2)
    for i in range(nx):
        for j in range(ny):
            x, y = snap(sx + i * pitch), snap(sy + j * pitch)
            rect(cell, cut, x, y, x + size, y + size)


def via1(cell, x0, y0, x1, y1):
    """met1 to met2 over the box (both metals drawn), cuts 0.15 at 0.17, enclosed by 0.09."""
    rect(cell, M1, x0, y0, x1, y1)
    rect(cell, M2, x0, y0, x1, y1)
    vias(cell, V1, 0.15, 0.17, x0 + 0.09, y0 + 0.09, x1 - 0.09, y1 - 0.09)


def via2(cell, x0, y0, x1, y1):
    """met2 to met3, cuts 0.2 at 0.2, enclosed by 0.1."""
    rect(cell, M2, x0, y0, x1, y1)
    rect(cell, M3, x0, y0, x1, y1)
    vias(cell, V2, 0.2, 0.2, x0 + 0.1, y0 + 0.1, x1 - 0.1, y1 - 0.1)


def tapbar(cell, x0, y0, x1, y1, metal=False):
    """A p-tap strip: tap and li with one licon row (and met1 with mcons if metal), in p+
    implant; the cuts keep TW + 0.25 from both ends, where the strip meets another."""
    for layer in (TAP, LI) + ((M1,) if metal else ()):
        rect(cell, layer, x0, y0, x1, y1)
    rect(cell, PSDM, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    e = TW + 0.25
    if x1 - x0 > y1 - y0:
        vias(cell, LICON, 0.17, 0.17, x0 + e, y0 + 0.12, x1 - e, y1 - 0.12)
        if metal:
            vias(cell, MCON, 0.17, 0.19, x0 + e, y0 + 0.06, x1 - e, y1 - 0.06)
    else:
        vias(cell, LICON, 0.17, 0.17, x0 + 0.12, y0 + e, x1 - 0.12, y1 - e)
        if metal:
            vias(cell, MCON, 0.17, 0.19, x0 + 0.06, y0 + e, x1 - 0.06, y1 - e)


def find_cell(lib, instance):
    """The generated cell whose instance in the generator's top carries this name."""
    for c in lib.cells:
        for r in c.references:
            for prop in r.properties:
                if prop[0] == "S_GDS_PROPERTY" and prop[2].rstrip(b"\x00").decode() == instance:
                    return r.cell
    raise KeyError(f"lcp: no generated cell named {instance}")


def pads(cell, layer):
    """Boxes of a cell's shapes on one layer, lowest first."""
    boxes = [p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == layer]
    return sorted(((x0, y0, x1, y1) for (x0, y0), (x1, y1) in boxes), key=lambda b: b[1])


def place_mim(top, lib, instance, ox, oy, top_net, bot_net, ports):
    """A generated MIM array with its lower-left corner at (ox, oy)."""
    cell = find_cell(lib, instance)
    (x0, y0), (x1, y1) = cell.bounding_box()
    dx, dy = ox - x0, oy - y0
    top.add(gdstk.Reference(cell, (dx, dy)))
    # bottom plate: the array's met3 reaches its right edge; a tongue of met3 out to a pad
    cy = (y0 + y1) / 2 + dy
    rect(top, M3, x1 + dx - 1.0, cy - 1.5, x1 + dx + 4.0, cy + 1.5)
    ports[bot_net] = (*M3, (x1 + dx + 1.0, cy - 1.5, x1 + dx + 4.0, cy + 1.5))
    # top plate: the lowest unit's met4 plate (the largest shapes are the units' plates; the
    # generator joins them along the column); its port is a pad at its centre
    m4 = [p for p in cell.polygons if (p.layer, p.datatype) == M4]
    amax = max(p.area() for p in m4)
    big = min((p for p in m4 if p.area() > 0.9 * amax), key=lambda p: p.bounding_box()[0][1])
    (px0, py0), (px1, py1) = big.bounding_box()
    cx, cyy = (px0 + px1) / 2 + dx, (py0 + py1) / 2 + dy
    ports[top_net] = (*M4, (cx - 2.0, cyy - 2.0, cx + 2.0, cyy + 2.0))
    return (ox, oy, x1 + dx + 4.0, oy + (y1 - y0))


def draw(lib):
    top = gdstk.Cell("llatune_lcp")
    ports = {}
    # top plate first: X over OUT, FB over SENSE (R22), PB over VDD
    cc = place_mim(top, lib, "lcp_cc", 0.0, MIM_Y, "X", "OUT", ports)
    cff = place_mim(top, lib, "lcp_cff", cc[2] + 6.0, MIM_Y, "FB", "SENSE", ports)
    box = place_mim(top, lib, "lcp_cpb", cff[2] + 6.0, MIM_Y, "PB", "VDD", ports)
    mim_x1, mim_y1 = box[2], max(cc[3], cff[3], box[3])
    # MIM ports must not clash with the divider's: the divider's own pads take other names
    mim_ports = dict(ports)
    ports.clear()
    for net, p in mim_ports.items():
        ports[f"{net}@mim"] = p

    # ---- divider bars and RPB in a row below the MIMs (negative y)
    rdiv = find_cell(lib, "lcp_rdiv")
    end = pads(rdiv, M1)                   # bottom pad, top pad
    (rx0, ry0), (rx1, ry1) = rdiv.bounding_box()
    oy = -20.0 - ry1                        # bars' top 20 um under y = 0
    bars = []
    for i, kind in enumerate(ORDER):
        x = 4.0 + i * PITCH
        top.add(gdstk.Reference(rdiv, (x, oy)))
        lo = tuple(v + (x if k % 2 == 0 else oy) for k, v in enumerate(end[0]))
        hi = tuple(v + (x if k % 2 == 0 else oy) for k, v in enumerate(end[-1]))
        bars.append((kind, lo, hi))
    a = [(lo, hi) for k, lo, hi in bars if k == "A"]
    b = [(lo, hi) for k, lo, hi in bars if k == "B"]
    d = [(lo, hi) for k, lo, hi in bars if k == "D"]
    y_top = max(hi[3] for _, _, hi in bars)
    y_bot = min(lo[1] for _, lo, _ in bars)

    def cx(p):
        return (p[0] + p[2]) / 2

    def leg(pad, y):
        """A via1 on an end pad and a met2 leg from it to height y."""
        px, py = cx(pad), (pad[1] + pad[3]) / 2
        hw = max(0.3, min(pad[2] - pad[0], pad[3] - pad[1]) / 2 - 0.2)
        via1(top, px - hw, py - hw, px + hw, py + hw)
        lo_, hi_ = sorted((py, y))
        rect(top, M2, cx(pad) - 0.5, lo_ - 0.5, cx(pad) + 0.5, hi_ + 0.5)

    def link(ends, track_y):
        """End pads joined by a met3 track at track_y, each through a met2 leg and a via2."""
        for pad in ends:
            leg(pad, track_y)
            via2(top, cx(pad) - 0.5, track_y - 0.5, cx(pad) + 0.5, track_y + 0.5)
        xs_ = sorted(cx(pad) for pad in ends)
        rect(top, M3, xs_[0] - 0.5, track_y - 0.5, xs_[-1] + 0.5, track_y + 0.5)

    above = [y_top + 1.5 + k * 1.6 for k in range(4)]
    below = [y_bot - 1.5 - k * 1.6 for k in range(5)]
    # R1: SENSE = A0.top; A0.bot-A1.bot; A1.top-A2.top; A2.bot-A3.bot; A3.top = FB
    link([a[0][0], a[1][0]], below[0])
    link([a[1][1], a[2][1]], above[0])
    link([a[2][0], a[3][0]], below[1])
    # R2: FB = B0.top; B0.bot-B1.bot; B1.top-B2.top; B2.bot-B3.bot; B3.top = VSS
    link([b[0][0], b[1][0]], below[2])
    link([b[1][1], b[2][1]], above[1])
    link([b[2][0], b[3][0]], below[3])
    # FB: A3.top with B0.top; VSS: B3.top with the dummies' tops, and the dummies' bottoms
    link([a[3][1], b[0][1]], above[2])
    link([b[3][1], d[0][1], d[1][1]], above[3])
    link([d[0][0], d[1][0]], below[4])
    for dd in d:      # each dummy's two ends joined over its body
        rect(top, M2, cx(dd[0]) - 0.5, (dd[0][1] + dd[0][3]) / 2, cx(dd[0]) + 0.5, (dd[1][1] + dd[1][3]) / 2)

    def port_pad(pad, name, y):
        """A met3 pad at height y over an end pad's met2 leg."""
        leg(pad, y + 1.5)
        via2(top, cx(pad) - 1.5, y, cx(pad) + 1.5, y + 3.0)
        ports[name] = (*M3, (cx(pad) - 1.5, y, cx(pad) + 1.5, y + 3.0))

    y_up = above[-1] + 3.0
    port_pad(a[0][1], "SENSE", y_up)
    port_pad(b[0][1], "FB", y_up + 4.0)
    port_pad(d[1][1], "VSS", y_up)

    # ---- RPB, right of the divider
    rpb = find_cell(lib, "lcp_rpb")
    rend = pads(rpb, LI)                   # w = 0.35: li ends only, mcon and met1 drawn here
    (qx0, qy0), (qx1, qy1) = rpb.bounding_box()
    x = 4.0 + len(ORDER) * PITCH + 4.0
    y = oy + ry1 - qy1
    top.add(gdstk.Reference(rpb, (x, y)))
    lo = (rend[0][0] + x, rend[0][1] + y, rend[0][2] + x, rend[0][3] + y)
    hi = (rend[-1][0] + x, rend[-1][1] + y, rend[-1][2] + x, rend[-1][3] + y)
    for e in (lo, hi):
        rect(top, M1, e[0], e[1], e[2], e[3])
        vias(top, MCON, 0.17, 0.19, e[0], e[1] + 0.1, e[2], e[3] - 0.1)
    port_pad(hi, "IBIAS", y_up)
    port_pad(lo, "PB", below[-1] - 6.0)

    # ---- the substrate under the passives, tapped to VSS (R22): a ring round them all (met1 on
    # it), strips between the bars and above them (the bars' implant edge 1.1 um or more away),
    # and strips across under the MIM columns every 12 um
    bx0 = 4.0 + rx0 - 3.0                       # the ring's left side, 3 um left of bar 0
    bx1 = max(mim_x1, x + qx1) + 2.0
    by0 = oy + ry0 - 1.2 - TW                   # under the bars' implant by 1.2 um
    by1 = mim_y1 + 1.0 + TW
    tapbar(top, bx0, by0, bx1, by0 + TW, metal=True)
    tapbar(top, bx0, by1 - TW, bx1, by1, metal=True)
    tapbar(top, bx0, by0, bx0 + TW, by1, metal=True)
    tapbar(top, bx1 - TW, by0, bx1, by1, metal=True)
    yb1 = oy + ry1 + 1.2                        # over the bars' implant by 1.2 um
    tapbar(top, bx0, yb1, bx1, yb1 + TW)
    for i in range(len(ORDER)):                 # between the bars, and between the last and RPB
        xm = 4.0 + (i + 0.5) * PITCH if i < len(ORDER) - 1 else (4.0 + i * PITCH + x) / 2
        tapbar(top, xm - TW / 2, by0, xm + TW / 2, yb1 + TW)
    n = int((mim_y1 - MIM_Y) // 12.0)
    for k in range(n + 1):                      # under the MIMs, from their lower edge up
        yk = MIM_Y - 1.0 + k * (mim_y1 - MIM_Y + 1.0) / (n + 1)
        tapbar(top, bx0, yk, bx1, yk + TW)
    # the ring to VSS: met1 from the left dummy's lower end pad to the ring's left side
    pd = d[0][0]
    rect(top, M1, bx0, pd[1], pd[2], pd[3])
    return top, ports
