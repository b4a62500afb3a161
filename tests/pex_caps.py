#!/usr/bin/env python3
"""The extraction for simulation keeps Magic's capacitance (design review R20).

Extracts build/layout/llatune_core.gds again with Magic, flat and without merging any device
(layout/pex.py's flat_extract, written out without ext2spice's merging), and compares each net's
total capacitance with the netlist that layout/pex.py wrote (build/layout/llatune_core_pex.spice). Prints the number of
nets, both totals and the largest difference; exits non-zero when a net differs by more than 1 %
(and 0.01 fF), when either netlist is missing or unreadable, when either extraction holds a
subcell (not flat), or when Magic fails.
Run by `make layout` after the drawing; writes its work to build/layout/pex_ref/.
"""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
from pex import capacitance_by_net, compare_capacitance, flat_extract  # noqa: E402


def main():
    build = ROOT / "build" / "layout"
    gds, pex = build / "llatune_core.gds", build / "llatune_core_pex.spice"
    for f in (gds, pex):
        if not f.exists():
            sys.exit(f"pex_caps: {f} is missing (make layout)")
    work = build / "pex_ref"
    work.mkdir(parents=True, exist_ok=True)
    out = work / "llatune_core_flat.spice"
    if out.exists():
        out.unlink()
    ext = flat_extract(gds, work, "llatune_core_ref", name="ref",
                       then=f"ext2spice lvs\next2spice cthresh 0\next2spice merge none\next2spice -o {out}")
    if not out.exists():
        sys.exit(f"pex_caps: Magic wrote no netlist (see {work / 'ref.log'})")
    # both come from layout/pex.py's flat_extract: each .ext must hold one cell, no subcell, or a
    # hierarchical extraction (design review R20) would pass against itself
    for e in (ext, build / "pex" / "llatune_core_flat.ext"):
        if not e.exists():
            sys.exit(f"pex_caps: {e} is missing (make layout)")
        if any(line.startswith("use ") for line in e.read_text().splitlines()):
            sys.exit(f"pex_caps: {e} uses subcells: the extraction is not flat")
    ref = capacitance_by_net(out.read_text().splitlines())
    got = capacitance_by_net(pex.read_text().splitlines())
    if not ref:
        sys.exit("pex_caps: Magic's flat extraction holds no capacitance")
    bad = compare_capacitance(ref, got)
    tr, tg = sum(ref.values()) / 2, sum(got.values()) / 2
    print(f"pex_caps: {len(ref)} nets; total {tr:.1f} fF (Magic, flat) against {tg:.1f} fF "
          f"(layout/pex.py)")
    for net, r, g in bad[:10]:
        print(f"pex_caps: {net}: {r:.3f} fF (Magic, flat) against {g:.3f} fF")
    if bad:
        sys.exit(f"pex_caps: {len(bad)} nets differ by more than 1 %")
    print("pex_caps: every net within 1 %")


if __name__ == "__main__":
    main()
