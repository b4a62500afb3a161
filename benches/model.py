#!/usr/bin/env python3
"""Command bench `model`: the Verilog-A model of llatune built from this corner's block runs, run
over all 1024 codes, and held against the transistors.

signoff runs it once for each corner and mismatch sample, with the models, the corner and the
seed in $SIGNOFF_HEADER and the blocks (ladder, core, bias, comparator; the core extracted) in
$SIGNOFF_NETLIST. In its run folder it:
  1. runs, side by side, the ladder's block run (model/fit.py) on the transistor ladder of this
     sample, the core's block runs (model/fit.py), and OpenVAF's build of model/llatune.va into
     llatune.osdi (the parameters are the instance's, so the build is the same for every run);
  2. fits the buffer's parameters, this sample's: its offset and trim weights, and the bend of
     its transfer near the ends of the input range, which shows in INL;
  3. writes `params`;
  4. runs the model in ngspice over codes 0..1023 (DC sweep, references through rref, trim at
     T*), writes model.dat (code, vout, dnl, inl) and prints
        dnl_lsb   largest |DNL|, measured LSB (V(1023) - V(0)) / 1023
        inl_lsb   largest |INL|, endpoint fit, same LSB
  5. at a nominal run, runs the whole transistor chain (cells/llatune.spice: ladder, extracted
     core, comparator, bias) at the same trim code, LD static, loop closed, loaded as every
     bench, one operating point at each of the 16 codes, and prints
        dc_error_lsb   largest |V_model(OUT) - V_transistors(OUT)| at the 16 codes below, in
                       ideal LSB (vrefh - vrefl) * 2 / 1024
Exits non-zero when a simulation fails or a figure can't be read.
"""
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import fit  # noqa: E402

CODES16 = (0, 1, 128, 255, 256, 384, 511, 512, 513, 640, 767, 768, 896, 1000, 1022, 1023)

DRIVE = """Vdd vdd 0 {vdd}
Vrh rh 0 {vrefh}
Vrl rl 0 {vrefl}
Rrh rh vrefh {rref}
Rrl rl vrefl {rref}
Vcode c 0 0
{ld}
{trim}
Vcal cal 0 0
Vnul nul 0 {vdd}
Varst arst 0 0
Vck cmpclk 0 0
Cl out 0 {cload}
Cbk out bk 1
Rbk bk vbk 1G
Vbk vbk 0 0.8
Xbank bk varactor_bank
"""

MODEL_DECK = """llatune model: the Verilog-A model over all codes
.control
pre_osdi {osdi}
.endc
.include {header}
.include {root}/benches/varactor_bank.spice
{drive}
.model llat llatune {params}
Nmod vdd 0 vrefh vrefl out out ld9 ld8 ld7 ld6 ld5 ld4 ld3 ld2 ld1 ld0
+ t5 t4 t3 t2 t1 t0 cal nul arst cmpclk cmpout llat
.control
set num_threads=1
set numdgt=12
dc Vcode 0 1023 1
wrdata model_sweep.txt v(out)
.endc
.end
"""

CHAIN_DECK = """llatune model: the whole transistor chain, DC at 16 codes
.include {header}
.include {netlist}
.include {root}/cells/llatune.spice
.include {root}/benches/varactor_bank.spice
.nodeset v(out)=0.8 {nodesets}
{drive}
Xdut vdd 0 vrefh vrefl out out ld9 ld8 ld7 ld6 ld5 ld4 ld3 ld2 ld1 ld0
+ t5 t4 t3 t2 t1 t0 cal nul arst cmpclk cmpout llatune
.control
set num_threads=1
set numdgt=12
save v(out)
foreach c {codes}
  alter vcode dc=$c
  op
  let vo = v(out)
  echo "chain_code_$c = $&vo"
end
.endc
.end
"""


def read_sweep(path, n=1024):
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[0] != n:
        raise fit.RunError(f"{path}: {data.shape} points, expected {n}")
    codes = np.rint(data[:, 0]).astype(int)
    if not np.array_equal(codes, np.arange(n)):
        raise fit.RunError(f"{path}: the sweep's codes are not 0..{n - 1}")
    return data[:, 1]


def linearity(v):
    lsb = (v[-1] - v[0]) / (len(v) - 1)
    dnl = np.diff(v) / lsb - 1
    inl = (v - v[0]) / lsb - np.arange(len(v))
    return lsb, np.concatenate([[0.0], dnl]), inl


def mismatch_drawn(header):
    text = Path(header).read_text()
    if ".param MC_MM_SWITCH=1" in text:
        return True
    if ".param MC_MM_SWITCH=0" in text:
        return False
    raise fit.RunError("header: MC_MM_SWITCH not set; can't tell a sample from a nominal run")


def main():
    env = os.environ
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        if key not in env:
            print(f"model.py: {key} is not set", file=sys.stderr)
            return 2
    work = Path(env["SIGNOFF_DIR"])
    header, netlist = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]
    p = fit.env_params()
    sample = mismatch_drawn(header)

    # ladder, core and the model's build, side by side
    osdi = work / "llatune.osdi"
    with ThreadPoolExecutor(max_workers=3) as pool:
        ladder = pool.submit(fit.ladder_block, work, header, netlist, p)
        core_run = pool.submit(fit.core_block, work, header, netlist, p)
        build = pool.submit(fit.build_osdi, osdi)
        params, text = ladder.result(), core_run.result()
        build.result()
    core, info = fit.core_fit(text, p)
    params.update(core)
    tstar = info["tstar"]
    print(f"trim_code = {tstar}")
    print(f"closed_loop_gain = {info['g_cl']:.6f}")
    print(f"open_loop_gain_db = {20 * np.log10(info['a_loaded']):.2f}")
    print(f"trim_fit_rms_uv = {info['trim_fit_rms_v'] * 1e6:.3f}")
    print(f"cm_fit_max_uv = {info['cm_fit_max_v'] * 1e6:.3f}")
    fit.write_params(work / "params", params,
                     f"llatune model parameters, corner {env.get('SIGNOFF_CORNER', '?')}, "
                     f"{'mismatch sample' if sample else 'nominal'}; written by benches/model.py "
                     f"from the block runs in this folder (model/fit.py); trim code T* = {tstar}")

    drive = DRIVE.format(ld=fit.bit_sources("ld", "c", 10, p["vdd"]),
                         trim=fit.level_sources("t", 6, p["vdd"], tstar), **p)
    pstr = " ".join(f"{k}={v:.9g}" for k, v in sorted(params.items()))
    deck = work / "model.sp"
    deck.write_text(MODEL_DECK.format(osdi=osdi, header=header, root=ROOT, drive=drive, params=pstr))
    fit.ngspice(deck, work / "model.log")
    vm = read_sweep(work / "model_sweep.txt")
    lsb, dnl, inl = linearity(vm)
    with open(work / "model.dat", "w") as fh:
        fh.write("# code vout_v dnl_lsb inl_lsb  (benches/model.py, this run's model)\n")
        for c in range(1024):
            fh.write(f"{c} {vm[c]:.9f} {dnl[c]:.5f} {inl[c]:.5f}\n")
    print(f"lsb_mv = {lsb * 1e3:.5f}")
    print(f"dnl_lsb = {np.max(np.abs(dnl)):.4f}")
    print(f"inl_lsb = {np.max(np.abs(inl)):.4f}")

    if not sample:
        deck = work / "chain.sp"
        deck.write_text(CHAIN_DECK.format(header=header, netlist=netlist, root=ROOT, drive=drive,
                                          nodesets=fit.core_nodesets("xdut.xcore", "xdut.ibias"),
                                          codes=" ".join(str(c) for c in CODES16)))
        got = fit.values(fit.ngspice(deck, work / "chain.log"))
        vt = {}
        for c in CODES16:
            if f"chain_code_{c}" not in got:
                raise fit.RunError(f"whole chain: no operating point at code {c}")
            vt[c] = got[f"chain_code_{c}"]
        ideal = (p["vrefh"] - p["vrefl"]) * 2 / 1024
        err = [(vm[c] - vt[c]) / ideal for c in CODES16]
        with open(work / "dc_error.dat", "w") as fh:
            fh.write("# code vout_model_v vout_transistors_v error_lsb\n")
            for c, e in zip(CODES16, err):
                fh.write(f"{c} {vm[c]:.9f} {vt[c]:.9f} {e:.4f}\n")
        print(f"dc_error_lsb = {max(abs(e) for e in err):.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (fit.RunError, OSError, ValueError) as exc:
        print(f"model.py: {exc}", file=sys.stderr)
        sys.exit(1)
