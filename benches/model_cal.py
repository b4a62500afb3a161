#!/usr/bin/env python3
"""Command bench `model_cal`: the start-up trim of the Verilog-A model by the SAR in cosimulation,
over native offsets across the whole trim range, at this corner.

signoff runs it once for each corner, with the models, the corner and the temperature in
$SIGNOFF_HEADER and the blocks (the core extracted, the bias) in $SIGNOFF_NETLIST. In its run
folder it:
  1. runs the core's block runs (model/fit.py, core_block and core_fit) on the transistors of
     this corner: the buffer's gain, poles, output resistance and the trim DAC's six weights wt_b;
     the ladder keeps the model's defaults (in CAL = 1 OUT does not depend on it);
  2. writes `params`, compiles model/llatune.va with OpenVAF into llatune.osdi;
  3. sweeps the native offset vos0 in quarter steps over the whole trim range: from half a step
     below the offset that trim code 0 cancels (0 V) to half a step above the one code 63
     cancels (-sum wt_b), step = the fit's mean step -sum(wt_b)/63; 4 * 64 + 1 cases;
  4. for each case runs a transient of the model with the SAR (rtl/llatune_cal.sv, Icarus through
     d_cosim, build/rtl/llatune_cal_cosim.vvp from `make cosim`) wired as in benches/cal.spice:
     supplies ramped in 1 us, rst_n released 2 us after VDD reaches 1.62 V (TWAIT below), the
     clock at fclk, the logic's outputs on VDD driving LD, TRIM, CAL, NULLEN, ARST and CMPCLK of
     the model, the model's CMPOUT back into the SAR, OUT loaded with cload and the varactor bank.
     One case to an ngspice run (Icarus runs one simulation per process), two runs at once;
  5. reads the final trim code and done at the end of each run. The closed-loop offset is
     vos(T_final) = vos0 + sum wt_b * T_b from the fitted weights: the model's V(VLAD) - V(FB)
     is inside the compiled model and can't be probed, and vos(T) is what the model's closed
     loop uses as its offset (model/llatune.va).
A case fails when done never rose, or when
    |vos(T_final)| > (largest adjacent-code step of the fitted DAC) / 2 + RESIDUAL.
Prints (name = number):
    failures            failed cases (the project row model_cal: 0 at every corner)
    cases               cases run
    worst_residual_mv   the largest |vos(T_final)| less half the largest step, over the cases
    worst_offset_mv     the largest |vos(T_final)|
    half_step_mv        half the largest adjacent-code step of the fitted DAC
    code_mismatches     cases whose final code differs from an ideal SAR's on the same weights
    done_missing        cases in which done never rose
    done_cycle_max      the latest clock edge of done, counted from rst_n (when every case has it)
    reruns              cases run again because the cosimulation fell out of step
Writes model_cal.dat (vos0, expected code, final code, final offset, done, done's clock cycle,
max step) in the run folder.
Exits non-zero when a simulation fails or a value can't be read.
"""
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import fit  # noqa: E402

COSIM = ROOT / "build" / "rtl" / "llatune_cal_cosim.vvp"

# Residual beyond half a trim step that the transistor trim leaves: the transistor cal bench's
# worst |offset_mv| over 3 corners x 20 samples, 0.222 mV (ff, sample 7; `signoff run` of commit
# f71d5dc in CI), less half the largest trim step at that corner, 0.284 mV / 2 = 0.142 mV (the
# trim_step row, ff sample 16, same run). What is left, 0.08 mV, is what the transistors add to
# the ideal half-step outcome (settling, the comparator, the half-step unit's error); the model
# is held to the same allowance beyond its own half step.
RESIDUAL = 0.08e-3

QUARTERS = 4            # cases per trim step
TRAMP = 1e-6            # supply ramp, as benches/cal.spice
# rst_n is released TWAIT after VDD reaches 1.62 V. The reset rule's 20 us (benches/cal.spice)
# is for the transistor bias to start; the model has no bias and starts at its operating point,
# held by the SAR's reset state, so 20 us would simulate nothing and cost 0.2 s a case.
TWAIT = 2e-6
TAIL = 1e-6             # run on after done, to read the settled state
# One case to an ngspice run: Icarus's runtime (libvvp) runs one simulation per process; a second
# d_cosim instance in the same circuit stops with "This VVP simulation has already run and can
# not be reused" and a crash, and a second `tran` can't restart it either.
WORKERS = 2             # runs at once, each ngspice on one thread
# Largest time step: 10 ns reads the sine clock's edges to within 10 ns. A run whose cosimulation
# falls out of step is run again with the next (at tt: none of 257 at 10 ns; 3 at 20 ns).
TMAX = (10e-9, 7e-9, 13e-9)
DESYNC = re.compile(r"time reversal .* in Icarus Shim|XSPICE time is behind vtime")
CODE = 512              # the user code D, passed to LD at done

OUTS = ["done", "cmpclk", "arst", "nullen", "cal", "tr5", "tr4", "tr3", "tr2", "tr1", "tr0",
        "ld9", "ld8", "ld7", "ld6", "ld5", "ld4", "ld3", "ld2", "ld1", "ld0"]
DIG = " ".join(f"{n}_d" for n in OUTS)
FLT = " ".join(f"{n}_f" for n in OUTS)
TRIMS = [f"tr{b}" for b in range(5, -1, -1)]

DECK = """llatune model_cal: the model trimmed by the SAR, case {i}, vos0 = {vos0_mv:.6f} mV
.control
pre_osdi {osdi}
.endc
.include {header}
.include {root}/benches/varactor_bank.spice

* ---- supplies and references, ramped together (benches/cal.spice)
Vdd vdd 0 PWL(0 0 {tramp} {vdd})
Vrh rh 0 PWL(0 0 {tramp} {vrefh})
Vrl rl 0 PWL(0 0 {tramp} {vrefl})
Rrh rh vrefh {rref}
Rrl rl vrefl {rref}

* ---- clock, reset and D (logic levels: the bridge reads them at vdd/2). The clock is a sine:
* the bridge reads its rising edges at (k + 1/2) / fclk, as cal.spice's pulse, without the
* pulse's four breakpoints a period (a run took 8859 time points with the pulse, 3595 with this).
Vclk clk 0 SIN({vth} {vth} {fclk} 0 0 180)
Vrst rstn 0 PWL(0 0 {trel} 0 {trel1} {vdd})
{dsrc}

* ---- the SAR in cosimulation, wired as benches/cal.spice
Ain [clk rstn cmpout d9 d8 d7 d6 d5 d4 d3 d2 d1 d0]
+   [clk_d rstn_d q_d d9_d d8_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d] a2d
.model a2d adc_bridge in_low={vth} in_high={vth} rise_delay=100p fall_delay=100p
Acal [clk_d rstn_d q_d d9_d d8_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d]
+    [{dig}] llcal
* delay 1 ns (cal.spice: 100 ps): with 100 ps, 1 run in 257 at tt rejected an analog step after
* Icarus had run past it ("time reversal in Icarus Shim VPI"); with 1 ns, none of the 257
.model llcal d_cosim simulation="ivlng" delay=1n
+ sim_args=["{cosim}"]
Aout [{dig}]
+    [{flt}] d2a
.model d2a dac_bridge out_low=0 out_high={vdd} out_undef={vth} t_rise=1n t_fall=1n
* the logic runs on VDD: its outputs follow the ramp
{bsrc}

* ---- the model, this case's native offset; OUT loaded as every bench, SENSE joined to OUT
.model llat llatune {params} vos0={vos0:.9g}
Nmod vdd 0 vrefh vrefl out out ld9 ld8 ld7 ld6 ld5 ld4 ld3 ld2 ld1 ld0
+ tr5 tr4 tr3 tr2 tr1 tr0 cal nullen arst cmpclk cmpout llat
Cl out 0 {cload}
Xbank out varactor_bank

.control
set num_threads=1
set numdgt=9
save v(done) {trims}
tran 2n {tstop:.9g} 0 {tmax:.3g}
{meas}
wrdata {dones} v(done)
.endc
.end
"""


def deck_text(i, vos0, params, p, osdi, header, tstop, tmax, trel, dones):
    vdd = p["vdd"]
    dsrc = "\n".join(f"Vd{k} d{k} 0 {vdd if (CODE >> k) & 1 else 0}" for k in range(9, -1, -1))
    bsrc = "\n".join(f"B{n} {n} 0 V = v(vdd)*v({n}_f)/{vdd}" for n in OUTS)
    tend = tstop - 0.5 * TAIL
    meas = "\n".join(f"meas tran fin_{n} find v({n}) at={tend:.9g}" for n in ["done"] + TRIMS)
    return DECK.format(i=i, vos0=vos0, vos0_mv=vos0 * 1e3, osdi=osdi, header=header, root=ROOT,
                       tramp=TRAMP, vdd=vdd, vrefh=p["vrefh"], vrefl=p["vrefl"], rref=p["rref"],
                       vth=vdd / 2, fclk=p["fclk"], trel=trel, trel1=trel + 1e-9, dsrc=dsrc,
                       dig=DIG, flt=FLT, cosim=COSIM, bsrc=bsrc, params=params,
                       cload=p["cload"], trims=" ".join(f"v({t})" for t in TRIMS),
                       tstop=tstop, tmax=tmax, meas=meas, dones=dones)


def trim_vos(wt, t):
    """vos(T) - vos0: the trim DAC's part of the offset at code t."""
    return sum(wt[b] for b in range(6) if (t >> b) & 1)


def ideal_sar(vos0, wt, whalf):
    """The SAR's outcome on the model's equations: a trial bit is kept when the comparator
    reads OUT below VREFH, i.e. -vos(T) - whalf < 0."""
    t = 0
    for b in range(5, -1, -1):
        trial = t | (1 << b)
        if not (-(vos0 + trim_vos(wt, trial)) - whalf > 0):
            t = trial
    return t


def done_time(path, vth):
    """First time done rises through vth (None when it never does)."""
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 2 or data.shape[0] < 100:
        raise fit.RunError(f"{path}: {data.shape}, expected two columns")
    t, v = data[:, 0], data[:, 1]
    idx = np.nonzero((v[:-1] < vth) & (v[1:] >= vth))[0]
    return None if len(idx) == 0 else float(t[idx[0] + 1])


def ngspice_case(deck, log):
    """Run one case's deck (as fit.ngspice). Returns (output, desync): desync when the Icarus
    shim reports that the analog solver went back behind the time Icarus had reached; any other
    error line, or a non-zero exit, raises."""
    rc, out, lines = fit.run_ngspice(deck, log)
    desync = any(DESYNC.search(l) for l in lines)
    bad = fit.error_lines(lines, allowed=DESYNC)
    if rc != 0 or bad:
        raise fit.RunError(f"ngspice failed on {deck}: rc={rc} {bad[:3]}")
    return out, desync


def run_case(work, i, vos0, params, p, osdi, header, tstop, trel):
    """One case: (final trim code, done at the end, time done rose or None, max step used).
    A run in which the cosimulation fell out of step is not read: the case is run again with
    the next max step, and fails the bench when every one does."""
    deck = work / f"cal_{i:03d}.sp"
    dones = work / f"cal_{i:03d}_done.txt"
    for tmax in TMAX:
        deck.write_text(deck_text(i, vos0, params, p, osdi, header, tstop, tmax, trel, dones))
        text, desync = ngspice_case(deck, work / f"cal_{i:03d}.log")
        if not desync:
            break
    else:
        raise fit.RunError(f"{deck.name}: the cosimulation fell out of step (time reversal in "
                           f"the Icarus shim) at every max step {TMAX}")
    vals = fit.values(text)
    keys = ["fin_done"] + [f"fin_{t}" for t in TRIMS]
    missing = [k for k in keys if k not in vals]
    if missing:
        raise fit.RunError(f"{deck.name}: {missing} not printed")
    lv = {k: vals[k] > p["vdd"] / 2 for k in keys}
    code = sum(1 << b for b in range(6) if lv[f"fin_tr{b}"])
    return code, lv["fin_done"], done_time(dones, p["vdd"] / 2), tmax


def main():
    env = os.environ
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        if key not in env:
            print(f"model_cal.py: {key} is not set", file=sys.stderr)
            return 2
    if not COSIM.is_file():
        print(f"model_cal.py: {COSIM} missing (make cosim)", file=sys.stderr)
        return 2
    work = Path(env["SIGNOFF_DIR"])
    header, netlist = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]
    p = fit.env_params()
    p["fclk"] = float(env.get("SIGNOFF_FCLK", 10e6))

    # 1-2: the corner's buffer and trim DAC, the model compiled
    text = fit.core_block(work, header, netlist, p)
    core, info = fit.core_fit(text, p)
    corner = env.get("SIGNOFF_CORNER", "?")
    fit.write_params(work / "params", core,
                     f"llatune model parameters for model_cal, corner {corner}; written by "
                     "benches/model_cal.py from the core block runs in this folder (model/fit.py); "
                     "the ladder keeps the model's defaults")
    osdi = work / "llatune.osdi"
    fit.build_osdi(osdi)
    wt = [core[f"wt{b}"] for b in range(6)]
    whalf = core["whalf"]
    span = -trim_vos(wt, 63)                   # offset that code 63 cancels
    step = span / 63                           # mean step
    steps = [abs(trim_vos(wt, t + 1) - trim_vos(wt, t)) for t in range(63)]
    half = max(steps) / 2
    limit = half + RESIDUAL
    print(f"trim_code_native = {info['tstar']}")
    print(f"mean_step_mv = {step * 1e3:.5f}")
    print(f"half_step_mv = {half * 1e3:.5f}")

    # 3: native offsets, quarter steps from -step/2 to span + step/2
    ks = range(-QUARTERS // 2, 63 * QUARTERS + QUARTERS // 2 + 1)
    vos0s = [k * step / QUARTERS for k in ks]

    # 4: the runs, one case to an ngspice, WORKERS at once
    vdd = p["vdd"]
    trel = TRAMP * min(1.62, vdd) / vdd + TWAIT
    tstop = trel + 256 / p["fclk"] + TAIL
    params = " ".join(f"{k}={v:.9g}" for k, v in sorted(core.items()) if k != "vos0")
    pool = ThreadPoolExecutor(max_workers=WORKERS)
    try:
        futs = [pool.submit(run_case, work, i, v, params, p, osdi, header, tstop, trel)
                for i, v in enumerate(vos0s)]
        results = [f.result() for f in futs]
    finally:
        # on a failed run, the cases not started yet are dropped
        pool.shutdown(wait=True, cancel_futures=True)

    # 5: outcomes
    failures = mism = nodone = reruns = 0
    worst = 0.0
    cycles = []
    with open(work / "model_cal.dat", "w") as fh:
        fh.write("# vos0_mv expected_code final_code final_offset_mv done done_cycle tmax_ns  "
                 f"(benches/model_cal.py; limit |offset| <= {limit * 1e3:.4f} mV)\n")
        for (code, done, tdone, tmax), vos0 in zip(results, vos0s):
            exp = ideal_sar(vos0, wt, whalf)
            off = vos0 + trim_vos(wt, code)
            # rising clock edges after rst_n's rise up to done's (edges at (k + 1/2) / fclk)
            cyc = -1 if tdone is None else (math.floor(tdone * p["fclk"] - 0.5)
                                            - math.floor(trel * p["fclk"] - 0.5))
            bad = (not done) or tdone is None or abs(off) > limit
            failures += bad
            mism += code != exp
            nodone += (not done) or tdone is None
            worst = max(worst, abs(off))
            reruns += tmax != TMAX[0]
            cycles.append(cyc)
            fh.write(f"{vos0 * 1e3:.6f} {exp} {code} {off * 1e3:.6f} {int(done)} {cyc} "
                     f"{tmax * 1e9:g}\n")
    print(f"failures = {failures}")
    print(f"cases = {len(vos0s)}")
    print(f"worst_residual_mv = {(worst - half) * 1e3:.5f}")
    print(f"worst_offset_mv = {worst * 1e3:.5f}")
    print(f"code_mismatches = {mism}")
    print(f"done_missing = {nodone}")
    if nodone == 0:
        print(f"done_cycle_max = {max(cycles)}")
    print(f"reruns = {reruns}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (fit.RunError, OSError, ValueError) as exc:
        print(f"model_cal.py: {exc}", file=sys.stderr)
        sys.exit(1)
