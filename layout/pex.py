#!/usr/bin/env python3
"""The drawn core's own extraction, for simulation (`make layout` runs it after the drawing).

Magic extracts build/layout/llatune_core.gds flat with every capacitance (cthresh 0), as
signoff's own extraction does, but with `ext2spice merge conservative`: fingers in parallel
(same terminals, same W and L) become one instance with M = the count. The netlist simulates the
same devices and wires with a tenth of the instances (the extracted core drops from 802 to about
113), which is what keeps one start-up transient on the extracted core within minutes.

Written here after Magic:
  - the subcircuit line, with the schematic's ports in its order (Magic's top cell has labels,
    not ports);
  - for each merged instance, mult = M beside M: the kit's mismatch scales with
    1/sqrt(W L mult), so a merged pair keeps the spread of its fingers averaged, as in the
    schematic (m = N mult = N);
  - '/' in Magic's hierarchical net names becomes '_'.
Output: build/layout/llatune_core_pex.spice (signoff/llatune.toml and llatune_core.toml name it
as the core's `extracted` netlist; signoff matches it against the schematic). Exits non-zero when
Magic fails or a port is missing.
"""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "layout"
PORTS = ("VDD VSS INP OUT SENSE FB IBIAS TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CAL NULLEN ARST").split()

TCL = """crashbackups stop
drc off
gds read {gds}
load llatune_core
select top cell
expand
extract do local
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice merge conservative
extract no resistance
extract do aliases
extract all
ext2spice -o {raw}
quit -noprompt
"""


def main():
    gds = OUT / "llatune_core.gds"
    work = OUT / "pex"
    work.mkdir(parents=True, exist_ok=True)
    raw = work / "llatune_core_merged.spice"
    final = OUT / "llatune_core_pex.spice"
    for stale in (raw, final):
        if stale.exists():
            stale.unlink()
    if not gds.exists():
        sys.exit(f"pex.py: {gds} is missing (make layout draws it)")
    (work / "extract.tcl").write_text(TCL.format(gds=gds, raw=raw))
    rc = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/magic/sky130A.magicrc"
    res = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), "extract.tcl"],
                         cwd=work, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (work / "extract.log").write_text(res.stdout)
    if res.returncode != 0 or not raw.exists():
        sys.exit(f"pex.py: Magic failed (see {work / 'extract.log'})")

    lines, body, nets = raw.read_text().splitlines(), [], set()
    for line in lines:
        if line.lower().startswith(".subckt") or line.lower().startswith(".ends"):
            continue
        if line.startswith("X") or line.startswith("C") or line.startswith("R"):
            line = line.replace("/", "_")
            m = re.search(r"\bM=(\d+)\b", line)
            if m and int(m.group(1)) > 1:
                line += f" mult={m.group(1)}"
            toks = line.split()
            nets.update(t for t in toks[1:] if "=" not in t)
        body.append(line)
    missing = [p for p in PORTS if p not in nets]
    if missing:
        sys.exit(f"pex.py: ports not found in the extraction: {' '.join(missing)}")
    n_dev = sum(1 for l in body if l.startswith("X"))
    n_cap = sum(1 for l in body if l.startswith("C"))
    text = [f"* llatune_core, extracted by Magic from build/layout/llatune_core.gds with parallel",
            f"* fingers merged (layout/pex.py; generated, not committed): {n_dev} instances, {n_cap} capacitors",
            f".subckt llatune_core {' '.join(PORTS)}"]
    text += [l for l in body if l.strip() and not l.startswith("*")]
    text.append(".ends llatune_core")
    final.write_text("\n".join(text) + "\n")
    print(f"pex.py: {final} ({n_dev} instances, {n_cap} capacitors)")


if __name__ == "__main__":
    main()
