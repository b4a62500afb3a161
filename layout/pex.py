#!/usr/bin/env python3
"""The drawn core's own extraction, for simulation (`make layout` runs it after the drawing).

Magic reads build/layout/llatune_core.gds, flattens it (`flatten`: one cell, so that every
capacitance between the parts' wires and the top cell's wires is found, as in signoff's flat
extraction; extracting the hierarchy and writing it flat lost a fifth of it, design review R20),
and extracts it with every capacitance (cthresh 0) and `ext2spice merge conservative`: fingers
in parallel (same terminals, same W and L) become one instance with M = the count. The netlist
simulates the same devices and wires with a tenth of the instances (802 fingers become about
113), which keeps one start-up transient on the extracted core within minutes. What it holds:
the devices, and each net's capacitance to the substrate and to other nets; no wire resistance.
tests/pex_caps.py compares each net's total capacitance with Magic's flat extraction of the
same GDS without merging (it fails beyond 1 %).

Written here after Magic:
  - the subcircuit line, with the schematic's ports in its order (Magic's top cell has labels,
    not ports);
  - for each merged instance, mult = M beside M: the kit's mismatch scales with
    1/sqrt(W L mult), so a merged pair keeps the spread of its fingers averaged, as in the
    schematic (m = N mult = N);
  - '/' in Magic's net names becomes '_'.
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
PORTS = ("VDD VSS INP OUT SENSE FB IBIAS TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CAL NULLEN ARST "
         "VREFH").split()

# Magic: the drawn core read from its GDS, flattened into one cell, extracted with every
# capacitance (the .ext file keeps each device's position, size and nets); `then` holds the
# ext2spice lines that write a netlist from it, or nothing.
FLAT_EXTRACT = """crashbackups stop
drc off
gds read {gds}
load llatune_core
flatten {flat}
load {flat}
select top cell
extract do local
extract do aliases
extract no resistance
extract all
{then}
quit -noprompt
"""


def flat_extract(gds, work, flat, then="", name="extract"):
    """Run Magic's flat extraction of gds in the folder work (script name.tcl, log name.log) and
    return the path of its .ext file. Exits the program when Magic fails or writes no .ext."""
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    ext = work / f"{flat}.ext"
    if ext.exists():
        ext.unlink()
    (work / f"{name}.tcl").write_text(FLAT_EXTRACT.format(gds=gds, flat=flat, then=then))
    rc = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/magic/sky130A.magicrc"
    res = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), f"{name}.tcl"],
                         cwd=work, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (work / f"{name}.log").write_text(res.stdout)
    if res.returncode != 0 or not ext.exists():
        sys.exit(f"Magic's extraction of {gds} failed (see {work / f'{name}.log'})")
    return ext


def capacitance_by_net(lines):
    """Total capacitance on each net, in fF, from a SPICE netlist's C lines.

    Each capacitor counts on both of its nets; a value is a number with an optional SPICE
    scale letter (f, p, n, u, a) and optional unit letters after it ('0.99f', '1.2p', '3e-15').
    Raises ValueError on a C line that has no two nets and a value, or a value that does not
    read as a number.
    """
    scale = {"a": 1e-3, "f": 1.0, "p": 1e3, "n": 1e6, "u": 1e9, "m": 1e12}
    caps = {}
    for line in lines:
        toks = line.split()
        if not toks or not toks[0][:1].upper() == "C":
            continue
        if len(toks) < 4:
            raise ValueError(f"capacitor line without two nets and a value: {line!r}")
        m = re.fullmatch(r"([-+0-9.eE]+)([afpnum]?)[a-zA-Z]*", toks[3])
        if not m:
            raise ValueError(f"capacitance does not read as a number: {line!r}")
        try:
            v = float(m.group(1)) * (scale[m.group(2).lower()] if m.group(2) else 1e15)
        except ValueError:
            raise ValueError(f"capacitance does not read as a number: {line!r}") from None
        for net in (t.replace("/", "_") for t in toks[1:3]):
            caps[net] = caps.get(net, 0.0) + v
    return caps


def compare_capacitance(ref, got, rel=0.01, floor_ff=0.01):
    """Nets whose total capacitance in `got` differs from `ref` by more than rel (relative to
    ref) and more than floor_ff; a net missing on either side counts as 0 fF there. Returns a
    list of (net, ref_fF, got_fF), worst first."""
    bad = []
    for net in sorted(set(ref) | set(got)):
        r, g = ref.get(net, 0.0), got.get(net, 0.0)
        if abs(g - r) > floor_ff and abs(g - r) > rel * abs(r):
            bad.append((net, r, g))
    return sorted(bad, key=lambda b: -abs(b[2] - b[1]))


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
    flat_extract(gds, work, "llatune_core_flat",
                 then="ext2spice lvs\next2spice subcircuit top on\next2spice cthresh 0\n"
                      f"ext2spice merge conservative\next2spice -o {raw}")
    if not raw.exists():
        sys.exit(f"pex.py: Magic wrote no netlist (see {work / 'extract.log'})")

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
