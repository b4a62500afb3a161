"""Block runs of llatune on transistors and the fit of the Verilog-A model's parameters.

Used by the command benches `model` and `model_cal` (signoff/llatune.toml) and by `make model`.
Each block run is one ngspice deck that includes signoff's header (models, corner, temperature,
seed) and netlist (the blocks, the core extracted once drawn), so a run at a mismatch sample
measures that sample's devices.

Ladder (llatune_ladder, references through rref as in every bench): two operating points, codes
341 and 682, so that every bit's leg sees both references. From the node voltages and each
resistor's current (ngspice `savecurrents`):
    rl_k  = (V(n_k) - V(b_k)) / I_leg_k            a leg's resistors, parallel strings together
    ronh_k, ronl_k = (V(b_k) - V(ref)) / I_leg_k   its switch, from the code where it conducts
    rs_k  = (V(n_(k-1)) - V(n_k)) / I_series_k
    rt, ront                                        the termination and its always-on switch
Each value is taken at the code where its element carries the larger current.

Core (llatune_core with the bias block making IBIAS), INP from an ideal source:
    trim sweep, loop closed, INP = 0.4 V:   vos(T) = V(INP) - V(FB), T = 0..63; a least-squares
        fit vos(T) = vos0 + sum wt_b * bit_b(T) gives the trim DAC's weights
    T* = the code whose vos is nearest zero (what the trim finds)
    INP swept 0.15..0.65 V at T*: the closed-loop gain G (slope) and vmid = V(OUT) at 0.4 V
    loop opened at AC (1 GH / 1 F at SENSE, the divider copied as OUT's load, as the trim bench):
        the loaded open-loop gain a_l and its -3 dB frequency fp, with Mz biased; fp_cal with
        Mz off (NULLEN = 0); the output impedance from 1 A injected into OUT, inputs quiet
    the divider's resistance from the current into SENSE
    .noise at OUT, loop closed, INP = 0.4 V: density at 1 kHz and 100 kHz
Fit: rout = 1/(1/Zout - 1/Rdiv); a0 = a_l (Rdiv + rout) / Rdiv (the model's a0 is unloaded);
    vmid = V(OUT) (1 + rout / Rdiv), the unloaded level at which vos was taken;
    1 + r1/r2 = V(SENSE) / V(FB) with r1 + r2 = Rdiv; along the INP sweep, the input-referred
    error that the divider and the finite gain don't explain, e(vin) = vin - vout (r2/(r1+r2))
    - (vout - vmid)/a_l, zero at 0.4 V, as a polynomial cm1 u + .. + cm5 u^5, u = (vin - 0.4)/0.25
    (the pair's common-mode rejection, steep near INP = 0.15 V at ff);
    en_w and fc from the noise less the
    divider's own (4kT (r1||r2) G^2), referred to the input by G.
"""
import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
KB = 1.380649e-23

LADDER_CODES = (341, 682)


class RunError(RuntimeError):
    pass


ERROR = re.compile(r"(?i)\berror\b|singular matrix|timestep too small|no convergence")


def run_ngspice(deck, log):
    """Run one ngspice deck in batch; write stdout and stderr to log. Returns (returncode,
    stdout, the lines of both). stdout and stderr are read apart: ngspice's notes (stderr)
    would otherwise break printed tables."""
    res = subprocess.run(["ngspice", "-b", str(deck)], cwd=str(Path(deck).parent),
                         stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    Path(log).write_text(res.stdout + "\n--- stderr\n" + res.stderr)
    return res.returncode, res.stdout, (res.stdout + "\n" + res.stderr).splitlines()


def error_lines(lines, allowed=None):
    """The lines that report an error, less those matching `allowed`."""
    return [l for l in lines if ERROR.search(l) and "errors" not in l.lower()
            and not (allowed and allowed.search(l))]


def ngspice(deck, log):
    """Run one ngspice deck in batch; raise when it fails or reports an error."""
    rc, out, lines = run_ngspice(deck, log)
    bad = error_lines(lines)
    if rc != 0 or bad:
        raise RunError(f"ngspice failed on {deck}: rc={rc} {bad[:3]}")
    return out


def values(text):
    """name = number lines printed by a deck or a command (names lower case; a name may be a
    vector's, such as v(xlad.n0) or @r.xlad.xrl02.rbody[i])."""
    out = {}
    for m in re.finditer(r"^\s*(\S+)\s*=\s*([-+0-9.eE]+)\s*$", text, re.M):
        out[m.group(1).lower()] = float(m.group(2))
    return out


def env_params():
    """The corner's supply and parameters as signoff sets them."""
    e = os.environ
    return {"vdd": float(e["SIGNOFF_VDD"]), "temp": float(e["SIGNOFF_TEMP"]),
            "vrefh": float(e.get("SIGNOFF_VREFH", 0.65)), "vrefl": float(e.get("SIGNOFF_VREFL", 0.15)),
            "rref": float(e.get("SIGNOFF_RREF", 5)), "cload": float(e.get("SIGNOFF_CLOAD", 10e-12))}


def level_sources(prefix, nbits, vdd, code):
    """Static sources for a code's bits: V<prefix><b> on node <prefix><b>, 0 or vdd, MSB first."""
    return "\n".join(f"V{prefix}{b} {prefix}{b} 0 {vdd if (code >> b) & 1 else 0}"
                     for b in range(nbits - 1, -1, -1))


def bit_sources(prefix, ctrl, nbits, vdd):
    """B-sources for the bits of the integer on node ctrl (a swept source): node <prefix><b>
    at vdd when bit b is 1, MSB first."""
    return "\n".join(
        f"B{prefix}{b} {prefix}{b} 0 V = {vdd}*(floor((v({ctrl})+0.5)/{2 ** b})"
        f" - 2*floor((v({ctrl})+0.5)/{2 ** (b + 1)}))" for b in range(nbits - 1, -1, -1))


# ------------------------------------------------------------------ ladder
def leg_names(k):
    """(top node, bottom node, resistor instances at the bottom, series instances at the top)."""
    top = "vlad" if k == 9 else f"xlad.n{k}"
    if k <= 5:
        legs = [f"xrl{k}2"]
        ser = [f"xrs{k}"] if k >= 1 else []
    else:
        legs = [f"xrl{k}a4", f"xrl{k}b4"]
        ser = [f"xrs{k}a1", f"xrs{k}b1"]
    return top, f"xlad.b{k}", legs, ser


def ladder_deck(header, netlist, p, code):
    probes = ["v(vrefh)", "v(vrefl)", "v(xlad.t_b)", "v(xlad.n0)", "@r.xlad.xrt_2.rbody[i]"]
    for k in range(10):
        top, bot, legs, ser = leg_names(k)
        probes += [f"v({top})", f"v({bot})"] + [f"@r.xlad.{r}.rbody[i]" for r in legs + ser]
    prints = "\n".join(f"print {x}" for x in dict.fromkeys(probes))
    return f"""llatune model: ladder block run at code {code}
.include {header}
.include {netlist}
.options savecurrents
Vdd vdd 0 {p['vdd']}
Vrh rh 0 {p['vrefh']}
Vrl rl 0 {p['vrefl']}
Rrh rh vrefh {p['rref']}
Rrl rl vrefl {p['rref']}
{level_sources('ld', 10, p['vdd'], code)}
Xlad vdd 0 vrefh vrefl ld9 ld8 ld7 ld6 ld5 ld4 ld3 ld2 ld1 ld0 vlad llatune_ladder
.control
set num_threads=1
set numdgt=12
op
{prints}
.endc
.end
"""


def ladder_block(work, header, netlist, p):
    """The ladder's network values at this corner and sample (Ohm)."""
    ops = []
    for code in LADDER_CODES:
        deck = Path(work) / f"ladder_{code}.sp"
        deck.write_text(ladder_deck(header, netlist, p, code))
        ops.append((code, values(ngspice(deck, Path(work) / f"ladder_{code}.log"))))

    def v(op, node):
        key = f"v({node})"
        if key not in op and node == "vlad":
            key = "vlad"
        for cand in (key, node, key.replace("v(", "").replace(")", "")):
            if cand in op:
                return op[cand]
        raise RunError(f"ladder block run: {node} not printed")

    def i(op, names):
        try:
            return sum(op[f"@r.xlad.{r}.rbody[i]"] for r in names)
        except KeyError as exc:
            raise RunError(f"ladder block run: current {exc} not printed")

    out = {}
    for k in range(10):
        top, bot, legs, ser = leg_names(k)
        best = max(ops, key=lambda co: abs(i(co[1], legs)))[1]
        out[f"rl{k}"] = (v(best, top) - v(best, bot)) / i(best, legs)
        for code, op in ops:
            ref = "vrefh" if (code >> k) & 1 else "vrefl"
            name = f"ronh{k}" if ref == "vrefh" else f"ronl{k}"
            out[name] = (v(op, bot) - v(op, ref)) / i(op, legs)
        if ser:
            prev = "xlad.n0" if k == 1 else f"xlad.n{k - 1}"
            best = max(ops, key=lambda co: abs(i(co[1], ser)))[1]
            out[f"rs{k}"] = (v(best, prev) - v(best, top)) / i(best, ser)
    best = max(ops, key=lambda co: abs(i(co[1], ["xrt_2"])))[1]
    it = i(best, ["xrt_2"])
    out["rt"] = (v(best, "xlad.n0") - v(best, "xlad.t_b")) / it
    out["ront"] = (v(best, "xlad.t_b") - v(best, "vrefl")) / it
    for key, val in out.items():
        if not (val > 0 and math.isfinite(val)):
            raise RunError(f"ladder block run: {key} = {val}")
    return out


# ------------------------------------------------------------------ core
TRIM_SOURCES = bit_sources("t", "tc", 6, "{vdd}")   # the trim code from source Vtc


def core_nodesets(core, ibias="ibias"):
    """Nodesets for the bias and the trim DAC's TP and TN of the core instance `core`, near their
    levels, as the trim bench sets them: from OUT and FB alone, every DC point of a deck that
    holds the core fell back to gmin stepping."""
    return f"v({ibias})={{vdd-0.78}} v({core}.tp)=0.5 v({core}.tn)=0.5"

DIV_COPY = "\n".join(
    f"XRr{j} {'rep' if j == 0 else f'r{j}'} {0 if j == 7 else f'r{j + 1}'} 0 "
    "sky130_fd_pr__res_high_po w=2.85 l=55" for j in range(8))


def core_deck(header, netlist, p):
    return f"""llatune model: core block runs (trim sweep, closed-loop gain, open loop, output impedance, noise)
.include {header}
.include {netlist}
.include {ROOT}/benches/varactor_bank.spice
.param vdd={p['vdd']}
.nodeset v(out)=0.8 v(fb)=0.4 {core_nodesets('xdut')}
Vdd vdd 0 {p['vdd']}
Vinp inp 0 dc 0.4 ac 1
Vrh vrh 0 {p['vrefh']}
Iout 0 out dc 0 ac 0
Vtc tc 0 0
{TRIM_SOURCES}
Vcal cal 0 0
Vnul nul 0 {p['vdd']}
Xdut vdd 0 inp out sense fb ibias t5 t4 t3 t2 t1 t0 cal nul 0 vrh llatune_core
Xbias vdd 0 ibias llatune_bias
Lbrk out sense 1e9
Cbrk sense 0 1
Crep out rep 1
{DIV_COPY}
Cl out 0 {p['cload']}
Cbk out bk 1
Rbk bk vbk 1G
Vbk vbk 0 0.8
Xbank bk varactor_bank
.control
set num_threads=1
set numdgt=12
dc Vtc 0 63 1
let vos = v(inp) - v(fb)
print vos
let tstar = 0
let best = 1
let j = 0
while j < 64
  if abs(vos[j]) < best
    let best = abs(vos[j])
    let tstar = j
  end
  let j = j + 1
end
print tstar
alter vtc dc=tstar
dc Vinp 0.15 0.651 0.01
let vout_sweep = v(out)
let vin_sweep = v(inp)
print vout_sweep vin_sweep
op
let vmid = v(out)
let idiv = lbrk#branch
let vsense = v(sense)
let vfbop = v(fb)
print vmid idiv vsense vfbop
ac dec 10 1 1e8
let al = mag(v(out)/(v(inp) - v(fb)))
print al
alter vnul dc=0
ac dec 10 1 1e8
let alcal = mag(v(out)/(v(inp) - v(fb)))
print alcal
alter vnul dc={p['vdd']}
alter vinp ac=0
alter iout ac=1
ac lin 1 1 1
let zout = mag(v(out))
print zout
alter iout ac=0
alter vinp ac=1
alter lbrk 1e-9
alter cbrk 1e-18
noise v(out) Vinp lin 2 1e3 1e5
setplot previous
let sn = onoise_spectrum
print sn
.endc
.end
"""


def _table(text, name):
    """One vector from ngspice's `print` tables (index, sweep, vectors...): rows of (sweep,
    value) for every table whose header names it."""
    rows = []
    idx = None
    for line in text.splitlines():
        cols = line.split()
        if cols and cols[0] == "Index":
            names = [c.lower() for c in cols]
            idx = names.index(name) if name in names else None
            continue
        if idx is not None and cols and cols[0].isdigit() and len(cols) > idx:
            rows.append((float(cols[1]), float(cols[idx])))
    return np.array(rows).reshape(-1, 2)


def _vector(text, name):
    """The values of one vector from ngspice's `print` tables."""
    return _table(text, name)[:, 1]


def corner_freq(f, mag, level):
    """First frequency where mag falls below level (log interpolation)."""
    for j in range(1, len(f)):
        if mag[j] < level <= mag[j - 1]:
            t = (math.log(mag[j - 1]) - math.log(level)) / (math.log(mag[j - 1]) - math.log(mag[j]))
            return math.exp(math.log(f[j - 1]) + t * (math.log(f[j]) - math.log(f[j - 1])))
    raise RunError("open loop: no -3 dB point below 100 MHz")


def core_block(work, header, netlist, p):
    deck = Path(work) / "core.sp"
    deck.write_text(core_deck(header, netlist, p))
    text = ngspice(deck, Path(work) / "core.log")
    (Path(work) / "core.print").write_text(text)
    return text


def core_fit(text, p):
    vos = _vector(text, "vos")
    if len(vos) != 64:
        raise RunError(f"core block run: trim sweep has {len(vos)} points")
    bits = np.array([[(t >> b) & 1 for b in range(6)] for t in range(64)], float)
    a = np.hstack([np.ones((64, 1)), bits])
    coef, *_ = np.linalg.lstsq(a, vos, rcond=None)
    tstar = int(np.argmin(np.abs(vos)))
    vout = _vector(text, "vout_sweep")
    vin = _vector(text, "vin_sweep")
    if len(vout) < 40 or len(vout) != len(vin):
        raise RunError("core block run: INP sweep short")
    g = np.polyfit(vin, vout, 1)[0]
    v = values(text)
    for key in ("vmid", "idiv", "vsense", "vfbop", "zout"):
        if key not in v:
            raise RunError(f"core block run: {key} not printed")
    rdiv = abs(v["vsense"] / v["idiv"])
    # open-loop gain curves: (frequency, magnitude)
    def curve(name):
        rows = _table(text, name)
        if len(rows) < 20:
            raise RunError(f"core block run: {name} curve short")
        return rows[:, 0], rows[:, 1]
    f, al = curve("al")
    fc_, alc = curve("alcal")
    a_l = al[0]
    fp = corner_freq(f, al, a_l / math.sqrt(2))
    fp_cal = corner_freq(fc_, alc, alc[0] / math.sqrt(2))
    zout = v["zout"]
    if zout >= rdiv:
        raise RunError(f"core block run: Zout {zout} not below the divider {rdiv}")
    rout = 1 / (1 / zout - 1 / rdiv)
    a0 = a_l * (rdiv + rout) / rdiv
    ratio = v["vsense"] / v["vfbop"]
    r2 = rdiv / ratio
    r1 = rdiv - r2
    # the input-referred error along the INP sweep beyond the divider and the finite gain:
    # e(vin) = vin - vout / ratio - (vout - vmid) / a_l, taken as 0 at 0.4 V, fitted by
    # cm1 u + ... + cm5 u^5 with u = (vin - 0.4) / 0.25
    e = vin - vout / ratio - (vout - v["vmid"]) / a_l
    e = e - np.interp(0.4, vin, e)
    u = (vin - 0.4) / 0.25
    basis = np.vstack([u ** j for j in range(1, 6)]).T
    cm, *_ = np.linalg.lstsq(basis, e, rcond=None)
    cm_resid = float(np.max(np.abs(basis @ cm - e)))
    sn = _vector(text, "sn")
    if len(sn) != 2:
        raise RunError("core block run: noise has no two points")
    tk = p["temp"] + 273.15
    div_n = 4 * KB * tk * (r1 * r2 / rdiv) * g * g
    # S(f) = Sw (1 + fc / f) at 1 kHz and 100 kHz, the divider's own noise taken out
    s1 = max(sn[0] ** 2 - div_n, 1e-40)
    s2 = max(sn[1] ** 2 - div_n, 1e-40)
    r = s1 / s2
    fc = max((r - 1) / (1e-3 - r * 1e-5), 0.0) if r < 100 else 1e5
    en_w = math.sqrt(s2 / (1 + fc / 1e5)) / g
    return {
        "a0": a0, "fp": fp, "fp_cal": fp_cal, "rout": rout, "r1": r1, "r2": r2,
        "vmid": v["vmid"] * (1 + rout / rdiv), "vos0": coef[0],
        "wt0": coef[1], "wt1": coef[2], "wt2": coef[3], "wt3": coef[4], "wt4": coef[5], "wt5": coef[6],
        "whalf": abs(coef[1]) / 2, "en_w": en_w, "fc": fc, "vcm0": 0.4, "vcms": 0.25,
        "cm1": cm[0], "cm2": cm[1], "cm3": cm[2], "cm4": cm[3], "cm5": cm[4],
    }, {"tstar": tstar, "vos_table": vos.tolist(), "g_cl": g, "a_loaded": a_l, "zout": zout,
        "rdiv": rdiv, "cm_fit_max_v": cm_resid, "trim_fit_rms_v": float(np.sqrt(np.mean((a @ coef - vos) ** 2)))}


def write_params(path, params, comment):
    lines = [f"* {c}" for c in comment.splitlines()]
    lines += [f"{k} = {params[k]:.9g}" for k in sorted(params)]
    Path(path).write_text("\n".join(lines) + "\n")


def read_params(path):
    out = {}
    for line in Path(path).read_text().splitlines():
        if line.startswith("*") or not line.strip():
            continue
        k, val = line.split("=")
        out[k.strip()] = float(val)
    return out


def build_osdi(out):
    res = subprocess.run(["openvaf", str(ROOT / "model" / "llatune.va"), "-o", str(out)],
                         stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if res.returncode != 0 or not Path(out).exists():
        raise RunError("openvaf failed:\n" + res.stdout[-2000:])
