#!/usr/bin/env python3
"""Draws doc/llatune_core_layout.png from build/layout/llatune_core.gds (`make layout-png`).

The layout is flattened and its wells, diffusion, poly, metals 1 to 4 and MIM plates are filled
in colour with matplotlib (contacts and vias are left out, so that the wiring stays readable).
usage: doc/plot_layout.py [GDS] [PNG]
"""
import sys
from pathlib import Path

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
LAYERS = [  # (layer, datatype), colour, alpha, name
    ((64, 20), "#c8e6c9", 0.35, "nwell"),
    ((65, 20), "#66bb6a", 0.55, "diff"),
    ((66, 20), "#e53935", 0.55, "poly"),
    ((67, 20), "#8d6e63", 0.35, "li1"),
    ((68, 20), "#1e88e5", 0.35, "met1"),
    ((69, 20), "#8e24aa", 0.30, "met2"),
    ((70, 20), "#00acc1", 0.25, "met3"),
    ((71, 20), "#fdd835", 0.25, "met4"),
    ((89, 44), "#fb8c00", 0.30, "capm"),
]


def main():
    gds = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/layout/llatune_core.gds"
    png = Path(sys.argv[2]) if len(sys.argv) > 2 else ROOT / "doc/llatune_core_layout.png"
    if not gds.is_file():
        sys.exit(f"plot_layout: {gds} not found (make layout)")
    lib = gdstk.read_gds(str(gds))
    top = lib.top_level()
    if len(top) != 1:
        sys.exit(f"plot_layout: {gds} has {len(top)} top cells, expected 1")
    cell = top[0].copy("flat").flatten()
    (x0, y0), (x1, y1) = cell.bounding_box()
    fig, ax = plt.subplots(figsize=(7, 7 * (y1 - y0) / (x1 - x0)), dpi=110)
    for (layer, dtype), colour, alpha, name in LAYERS:
        polys = [p.points for p in cell.polygons if p.layer == layer and p.datatype == dtype]
        if polys:
            ax.add_collection(PolyCollection(polys, facecolors=colour, edgecolors="none",
                                             alpha=alpha, label=name))
    for lab in cell.labels:
        if lab.texttype == 5 and lab.layer in (69, 70, 71):
            ax.annotate(lab.text, lab.origin, fontsize=5, ha="center", va="center")
    ax.set_xlim(x0, x1)
    ax.set_ylim(y0, y1)
    ax.set_aspect("equal")
    ax.set_xlabel("um")
    ax.set_title(f"llatune_core, {x1 - x0:.0f} x {y1 - y0:.0f} um (build/layout/llatune_core.gds)",
                 fontsize=8)
    ax.legend(loc="upper center", bbox_to_anchor=(0.5, -0.07), fontsize=5, ncol=9)
    fig.tight_layout()
    fig.savefig(png)
    print(f"plot_layout: {png}")


if __name__ == "__main__":
    main()
