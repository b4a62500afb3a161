#!/usr/bin/env python3
"""Command bench `drift`: how far the trimmed offset moves when the temperature moves after trim
(design review R12).

signoff runs it once for each corner and mismatch sample, with the models, the corner's supply
and parameters and the seed in $SIGNOFF_HEADER and the blocks (the core and the bias) in
$SIGNOFF_NETLIST. It writes one ngspice deck that includes both: the core with the bias block
making IBIAS, INP from an ideal source at midscale (0.4 V), the loop closed (SENSE joined to OUT),
OUT loaded with cload and the varactor bank. One run keeps its mismatch draw across the analyses,
so both temperatures see the same die:
  at -40 C: the trim code swept 0..63 (one DC sweep), offset V(INP) - V(FB) at each code;
  at 85 C: the same sweep.
For each end of the range, the code whose offset is nearest zero there (what the trim finds, to
within half a step) is read at the other end. Prints
  drift_cold_to_hot_mv   offset at 85 C with the code trimmed at -40 C
  drift_hot_to_cold_mv   offset at -40 C with the code trimmed at 85 C
  offset_mv              the larger magnitude of the two
and the two trim codes. Exits non-zero when a variable is missing, ngspice fails, or a sweep
comes back short.
"""
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
from fit import TRIM_SOURCES  # noqa: E402  (the trim code's bits from the swept source Vtc)

TEMPS = (-40, 85)

DECK = """llatune drift: trimmed offset at one end of the temperature range, read at the other
.include {header}
.include {netlist}
.include {root}/benches/varactor_bank.spice
.param vin=0.4
.nodeset v(out)=0.8 v(fb)=0.4
Vdd vdd 0 {{vdd}}
Vinp inp 0 {{vin}}
Vrh vrh 0 {{vrefh}}
Vtc tc 0 0
{trim}
Vcal cal 0 0
Vnul nul 0 {{vdd}}
Xdut vdd 0 inp out out fb ibias t5 t4 t3 t2 t1 t0 cal nul 0 vrh llatune_core
Xbias vdd 0 ibias llatune_bias
Cl out 0 {{cload}}
Cbk out bk 1
Rbk bk vbk 1G
Vbk vbk 0 0.8
Xbank bk varactor_bank
.control
set num_threads=1
{sweeps}
.endc
.end
"""

SWEEP = """option temp={temp}
dc Vtc 0 63 1
let vos = (v(inp) - v(fb))*1e3
print vos > {out}
"""


def read_print(path):
    """The values of one vector that ngspice's `print` wrote: index, sweep value, vector."""
    vals = []
    pat = re.compile(r"^\s*(\d+)\s+(\S+)\s+(\S+)\s*$")
    for line in Path(path).read_text().splitlines():
        m = pat.match(line)
        if m:
            vals.append(float(m.group(3)))
    return vals


def main():
    env = os.environ
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        if not env.get(key):
            sys.exit(f"drift: {key} is not set")
    root = Path(__file__).resolve().parent.parent
    work = Path(env["SIGNOFF_DIR"])
    outs = {t: work / f"vos_{'m' if t < 0 else 'p'}{abs(t)}.txt" for t in TEMPS}
    sweeps = "".join(SWEEP.format(temp=t, out=outs[t].name) for t in TEMPS)
    deck = work / "drift.sp"
    deck.write_text(DECK.format(header=env["SIGNOFF_HEADER"], netlist=env["SIGNOFF_NETLIST"],
                                root=root, sweeps=sweeps, trim=TRIM_SOURCES))
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=work, capture_output=True, text=True)
    (work / "drift.log").write_text(run.stdout + run.stderr)
    bad = re.search(r"^\s*(Error|Fatal)\b.*$|simulation\(s\) aborted|Timestep too small",
                    run.stdout + run.stderr, re.M)
    if run.returncode != 0 or bad:
        sys.exit(f"drift: ngspice failed: {bad.group(0) if bad else run.returncode}")
    vos = {}
    for t in TEMPS:
        if not outs[t].is_file():
            sys.exit(f"drift: ngspice wrote no {outs[t].name}")
        vos[t] = read_print(outs[t])
        if len(vos[t]) != 64:
            sys.exit(f"drift: {outs[t].name} holds {len(vos[t])} codes, expected 64")
    cold, hot = TEMPS
    k_cold = min(range(64), key=lambda k: abs(vos[cold][k]))
    k_hot = min(range(64), key=lambda k: abs(vos[hot][k]))
    c2h = vos[hot][k_cold]
    h2c = vos[cold][k_hot]
    print(f"code_cold = {k_cold}")
    print(f"code_hot = {k_hot}")
    print(f"drift_cold_to_hot_mv = {c2h:.5f}")
    print(f"drift_hot_to_cold_mv = {h2c:.5f}")
    print(f"offset_mv = {max(abs(c2h), abs(h2c)):.5f}")


if __name__ == "__main__":
    main()
