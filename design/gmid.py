"""gm/ID look-up in the tables written by design/tables.py (`make tables`).

All functions take the device name (nfet_01v8, nfet_01v8_lvt, pfet_01v8,
pfet_01v8_lvt), L in um and a gm/ID in 1/V, and interpolate on the table's
moderate-to-strong-inversion branch (from the largest gm/ID to VGS = 1.8 V,
where gm/ID falls with VGS).  An L between two table lengths is interpolated
linearly in log L; an L or gm/ID outside the table raises ValueError.  The
tables were swept at |VDS| = 0.9 V, VSB = 0, tt, 27 C.
"""

import csv
from functools import lru_cache
from pathlib import Path

import numpy as np

TABLES = Path(__file__).resolve().parent.parent / "build" / "tables"
QUANTITIES = ("vgs", "id_per_w", "gm_gds", "ft")


class TablesMissing(FileNotFoundError):
    """The gm/ID tables have not been built: run `make tables`."""


@lru_cache(maxsize=None)
def load(device, tables_dir=None):
    """Return {L: {column: array}} for one device, each L's rows sorted by VGS."""
    path = Path(tables_dir or TABLES) / f"{device}.csv"
    if not path.is_file():
        raise TablesMissing(f"{path} not found: run `make tables` first")
    cols = {}
    with open(path, newline="") as fh:
        for row in csv.DictReader(fh):
            L = float(row["L"])
            d = cols.setdefault(L, {k: [] for k in ("vgs", "id_per_w", "gm_id", "gm_gds", "ft")})
            for k in d:
                d[k].append(float(row[k]))
    if not cols:
        raise TablesMissing(f"{path} is empty: run `make tables` again")
    out = {}
    for L, d in cols.items():
        a = {k: np.array(v) for k, v in d.items()}
        order = np.argsort(a["vgs"])
        a = {k: v[order] for k, v in a.items()}
        # keep the branch where gm/ID falls strictly with VGS, from its peak on
        start = int(np.argmax(a["gm_id"]))
        keep = [start]
        for i in range(start + 1, len(a["vgs"])):
            if a["gm_id"][i] < a["gm_id"][keep[-1]]:
                keep.append(i)
        out[L] = {k: v[keep] for k, v in a.items()}
    return out


def lengths(device, tables_dir=None):
    """The table's channel lengths for a device, in um, ascending."""
    return sorted(load(device, tables_dir))


def _at_L(tab, L, gm_id, quantity):
    g = tab["gm_id"][::-1]            # ascending
    q = tab[quantity][::-1]
    if not (g[0] <= gm_id <= g[-1]):
        raise ValueError(f"gm/ID {gm_id:g} is outside the table's {g[0]:.2f} .. {g[-1]:.2f} 1/V")
    if quantity in ("id_per_w", "ft"):
        return float(10 ** np.interp(gm_id, g, np.log10(q)))
    return float(np.interp(gm_id, g, q))


def lookup(device, L, gm_id, quantity, tables_dir=None):
    """quantity (vgs, id_per_w, gm_gds or ft) at channel length L and gm/ID."""
    if quantity not in QUANTITIES:
        raise ValueError(f"quantity must be one of {QUANTITIES}")
    tabs = load(device, tables_dir)
    Ls = sorted(tabs)
    for Lt in Ls:
        if abs(Lt - L) <= 1e-9:
            return _at_L(tabs[Lt], L, gm_id, quantity)
    if not (Ls[0] < L < Ls[-1]):
        raise ValueError(f"L = {L:g} um is outside the {device} table's {Ls[0]:g} .. {Ls[-1]:g} um")
    k = int(np.searchsorted(Ls, L))
    L0, L1 = Ls[k - 1], Ls[k]
    q0 = _at_L(tabs[L0], L0, gm_id, quantity)
    q1 = _at_L(tabs[L1], L1, gm_id, quantity)
    frac = (np.log(L) - np.log(L0)) / (np.log(L1) - np.log(L0))
    return float(q0 + frac * (q1 - q0))


def id_per_w(device, L, gm_id, tables_dir=None):
    """Drain current per um of width, A/um."""
    return lookup(device, L, gm_id, "id_per_w", tables_dir)


def vgs(device, L, gm_id, tables_dir=None):
    """|VGS| in V (at |VDS| = 0.9 V, VSB = 0)."""
    return lookup(device, L, gm_id, "vgs", tables_dir)


def gm_gds(device, L, gm_id, tables_dir=None):
    """Intrinsic gain gm/gds."""
    return lookup(device, L, gm_id, "gm_gds", tables_dir)


def ft(device, L, gm_id, tables_dir=None):
    """Transit frequency gm / (2 pi Cgg), Hz."""
    return lookup(device, L, gm_id, "ft", tables_dir)


if __name__ == "__main__":
    import sys
    if len(sys.argv) != 4:
        sys.exit("usage: gmid.py DEVICE L GM_ID")
    dev, L, g = sys.argv[1], float(sys.argv[2]), float(sys.argv[3])
    for q in QUANTITIES:
        print(f"{q} = {lookup(dev, L, g, q):.4g}")
