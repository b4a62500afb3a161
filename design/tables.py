#!/usr/bin/env python3
"""gm/ID tables of the four SKY130 devices llatune is sized with (`make tables`).

For each of nfet_01v8, nfet_01v8_lvt, pfet_01v8 and pfet_01v8_lvt, one ngspice
deck sweeps |VGS| from 0 to 1.8 V in 5 mV steps at |VDS| = 0.9 V, VSB = 0,
W = 10 um, tt models at 27 C, with one instance for each L.  The device's own
operating-point vectors give id, gm, gds and the gate capacitance; the table
build/tables/<device>.csv has the columns

    L [um], vgs [V, magnitude], id_per_w [A/um], gm_id [1/V], gm_gds, ft [Hz]

with ft = gm / (2 pi (cgg + cgso + cgdo)): BSIM4's cgg is the intrinsic gate
capacitance only, so the two overlap capacitances are added to it.

The decks run in parallel, at most four at a time, one ngspice thread each.
Exits non-zero when PDK_ROOT or the model library is missing, when a run
fails, or when a table comes out empty or short.
"""

import csv
import math
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from measure import read_wrdata  # noqa: E402

OUT = ROOT / "build" / "tables"
W = 10.0            # um
VDS = 0.9           # V, magnitude
VGS_MAX = 1.8       # V
VGS_STEP = 0.005    # V
NPTS = int(round(VGS_MAX / VGS_STEP)) + 1
CORNER = "tt"
TEMP = 27
DEVICES = {
    "nfet_01v8": [0.15, 0.5, 1, 2, 4],
    "nfet_01v8_lvt": [0.15, 0.5, 1, 2, 4],
    "pfet_01v8": [0.15, 0.5, 1, 2, 4],
    "pfet_01v8_lvt": [0.35, 0.5, 1, 2, 4, 6],   # the kit's pfet_01v8_lvt starts at L = 0.35 um
}
QUANTS = ["id", "gm", "gds", "cgg", "cgso", "cgdo"]


def model_lib():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        sys.exit("tables: PDK_ROOT is not set")
    lib = Path(pdk) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not lib.is_file():
        sys.exit(f"tables: model library {lib} not found")
    return lib


def vec(device, k, q):
    return f"@m.xl{k}.msky130_fd_pr__{device}[{q}]"


def deck(device, lengths, lib, data):
    sign = -1 if device.startswith("pfet") else 1
    lines = [
        f"gm/ID table of sky130_fd_pr__{device}, W = {W} um, |VDS| = {VDS} V, {CORNER} {TEMP} C",
        f".lib {lib} {CORNER}",
        f".temp {TEMP}",
        ".option scale=1.0u",
        f"Vd d 0 {sign * VDS}",
        "Vg g 0 0",
    ]
    for k, L in enumerate(lengths):
        lines.append(f"Xl{k} d g 0 0 sky130_fd_pr__{device} w={W} l={L} nf=1")
    vecs = [vec(device, k, q) for k in range(len(lengths)) for q in QUANTS]
    lines += [
        ".control",
        "set num_threads=1",
        "save " + " ".join(vecs),
        f"dc Vg 0 {sign * VGS_MAX} {sign * VGS_STEP}",
        f"wrdata {data} " + " ".join(vecs),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run(device, lengths, lib):
    sp = OUT / f"{device}.sp"
    data = OUT / f"{device}.data"
    log = OUT / f"{device}.log"
    csv_path = OUT / f"{device}.csv"
    for stale in (data, csv_path):      # a failed run must not leave an old table behind
        stale.unlink(missing_ok=True)
    sp.write_text(deck(device, lengths, lib, data))
    with open(log, "w") as fh:
        rc = subprocess.run(["ngspice", "-b", str(sp)], stdout=fh, stderr=subprocess.STDOUT,
                            cwd=OUT).returncode
    if rc != 0:
        raise RuntimeError(f"{device}: ngspice exited {rc}, see {log}")
    if not data.exists() or data.stat().st_size == 0:
        raise RuntimeError(f"{device}: ngspice wrote no data, see {log}")
    vgs, y = read_wrdata(data, ncols=2)
    if len(vgs) != NPTS or y.shape[0] != len(lengths) * len(QUANTS):
        raise RuntimeError(f"{device}: expected {NPTS} points of {len(lengths) * len(QUANTS)} "
                           f"vectors, got {y.shape}")
    rows = []
    for k, L in enumerate(lengths):
        q = {name: np.abs(y[k * len(QUANTS) + j]) for j, name in enumerate(QUANTS)}
        cg = q["cgg"] + q["cgso"] + q["cgdo"]
        for i in range(len(vgs)):
            idd, gm, gds = q["id"][i], q["gm"][i], q["gds"][i]
            if idd <= 0 or gds <= 0 or cg[i] <= 0:
                continue  # leakage floor at VGS = 0 can read exactly zero
            rows.append((L, abs(vgs[i]), idd / W, gm / idd, gm / gds, gm / (2 * math.pi * cg[i])))
    if len(rows) < 0.9 * NPTS * len(lengths):
        raise RuntimeError(f"{device}: only {len(rows)} usable points")
    tmp = csv_path.with_suffix(".csv.tmp")
    with open(tmp, "w", newline="") as fh:
        w = csv.writer(fh)
        w.writerow(["L", "vgs", "id_per_w", "gm_id", "gm_gds", "ft"])
        for r in rows:
            w.writerow([f"{r[0]:g}", f"{r[1]:.4f}"] + [f"{x:.6e}" for x in r[2:]])
    tmp.replace(csv_path)
    return csv_path, len(rows)



def main():
    lib = model_lib()
    OUT.mkdir(parents=True, exist_ok=True)
    failed = False
    with ThreadPoolExecutor(max_workers=4) as ex:
        futs = {d: ex.submit(run, d, ls, lib) for d, ls in DEVICES.items()}
        for d, fut in futs.items():
            try:
                path, n = fut.result()
                print(f"tables: {d}: {n} points -> {path.relative_to(ROOT)}")
            except Exception as e:  # report every device, then fail
                print(f"tables: {d}: FAILED: {e}", file=sys.stderr)
                failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
