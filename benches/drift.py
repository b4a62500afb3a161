#!/usr/bin/env python3
"""Command bench `drift`: how far the trimmed offset moves when the temperature moves after trim
(design review R12, R34).

signoff runs it once for each corner and mismatch sample, with the models, the corner's supply
and parameters and the seed in $SIGNOFF_HEADER and the blocks (the core and the bias) in
$SIGNOFF_NETLIST. It writes one ngspice deck that includes both: the core with the bias block
making IBIAS, INP from an ideal source at midscale (0.4 V, the ladder's level at code 512, which
the SAR holds in trim), OUT loaded with cload and the varactor bank. One run keeps its mismatch
draw across the analyses, so both temperatures see the same die. At each of -40 C and 85 C:
  trim state: CAL = 1 (loop open, both inputs on INP, the half-step unit on), NULLEN = 0,
      ARST = 0; the trim code swept 0..63 (one DC sweep), OUT at each code;
  closed loop: CAL = 0, NULLEN = 1; the same sweep, offset V(INP) - V(FB) at each code.
The SAR's own decisions are read off the trim-state sweep: from code 0, for bits 5 to 0, the
trial bit is kept while OUT is below VREFH (the comparator's Q = 0), as rtl/llatune_cal.sv does
at each trial's end. At DC the first stage's imbalance at the trip takes the open-loop OUT to
one side of VREFH, which is the side that the trial's 34 free cycles reach (the trial bench);
the comparator's own offset, under a millivolt at OUT, is left out. Prints
  code_cold, code_hot     the SAR's code at -40 C and at 85 C
  offset_cold_mv, offset_hot_mv   the offset with that code at its own temperature
  drift_cold_to_hot_mv    offset at 85 C with the code trimmed at -40 C
  drift_hot_to_cold_mv    offset at -40 C with the code trimmed at 85 C
  offset_mv               the larger magnitude of the two drifts
Exits non-zero when a variable is missing, ngspice fails, a sweep comes back short, or the
trim-state sweep never crosses VREFH.
"""
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
# the trim code's bits from the swept source Vtc; the nodesets of a deck that holds the core
from fit import TRIM_SOURCES, core_nodesets  # noqa: E402

TEMPS = (-40, 85)

DECK = """llatune drift: trimmed offset at one end of the temperature range, read at the other
.include {header}
.include {netlist}
.include {root}/benches/varactor_bank.spice
.param vin=0.4
.nodeset v(out)=0.8 v(fb)=0.4 {nodesets}
Vdd vdd 0 {{vdd}}
Vinp inp 0 {{vin}}
Vrh vrh 0 {{vrefh}}
Vtc tc 0 0
{trim}
Vcs cs 0 1
Bcal cal 0 V = {{vdd}}*v(cs)
Bnul nul 0 V = {{vdd}}*(1 - v(cs))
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
alter vcs dc=1
dc Vtc 0 63 1
let vo = v(out)
print vo > {trip}
alter vcs dc=0
dc Vtc 0 63 1
let vos = (v(inp) - v(fb))*1e3
print vos > {out}
"""


def sar(out, trip):
    """The SAR's code: from 0, bits 5..0, a trial bit kept while OUT is below the trip."""
    code = 0
    for b in range(5, -1, -1):
        if out[code | 1 << b] < trip:
            code |= 1 << b
    return code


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
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VREFH"):
        if not env.get(key):
            sys.exit(f"drift: {key} is not set")
    root = Path(__file__).resolve().parent.parent
    work = Path(env["SIGNOFF_DIR"])
    tag = {t: f"{'m' if t < 0 else 'p'}{abs(t)}" for t in TEMPS}
    outs = {t: work / f"vos_{tag[t]}.txt" for t in TEMPS}
    trips = {t: work / f"out_trim_{tag[t]}.txt" for t in TEMPS}
    sweeps = "".join(SWEEP.format(temp=t, out=outs[t].name, trip=trips[t].name) for t in TEMPS)
    deck = work / "drift.sp"
    deck.write_text(DECK.format(header=env["SIGNOFF_HEADER"], netlist=env["SIGNOFF_NETLIST"],
                                root=root, sweeps=sweeps, trim=TRIM_SOURCES,
                                nodesets=core_nodesets("xdut")))
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=work, capture_output=True, text=True)
    (work / "drift.log").write_text(run.stdout + run.stderr)
    bad = re.search(r"^\s*(Error|Fatal)\b.*$|simulation\(s\) aborted|Timestep too small",
                    run.stdout + run.stderr, re.M)
    if run.returncode != 0 or bad:
        sys.exit(f"drift: ngspice failed: {bad.group(0) if bad else run.returncode}")
    vrefh = float(env["SIGNOFF_VREFH"])
    vos, out = {}, {}
    for t in TEMPS:
        for f, d in ((outs[t], vos), (trips[t], out)):
            if not f.is_file():
                sys.exit(f"drift: ngspice wrote no {f.name}")
            d[t] = read_print(f)
            if len(d[t]) != 64:
                sys.exit(f"drift: {f.name} holds {len(d[t])} codes, expected 64")
        if not min(out[t]) < vrefh < max(out[t]):
            sys.exit(f"drift: in trim at {t} C OUT spans {min(out[t]):.3f} to {max(out[t]):.3f} V "
                     f"and never crosses VREFH ({vrefh} V)")
    cold, hot = TEMPS
    k_cold = sar(out[cold], vrefh)
    k_hot = sar(out[hot], vrefh)
    c2h = vos[hot][k_cold]
    h2c = vos[cold][k_hot]
    print(f"code_cold = {k_cold}")
    print(f"code_hot = {k_hot}")
    print(f"offset_cold_mv = {vos[cold][k_cold]:.5f}")
    print(f"offset_hot_mv = {vos[hot][k_hot]:.5f}")
    print(f"drift_cold_to_hot_mv = {c2h:.5f}")
    print(f"drift_hot_to_cold_mv = {h2c:.5f}")
    print(f"offset_mv = {max(abs(c2h), abs(h2c)):.5f}")


if __name__ == "__main__":
    main()
