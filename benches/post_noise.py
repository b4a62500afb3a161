"""Post script of the noise bench: integrated and spot output noise, and each block's share.

Reads from $SIGNOFF_DIR noise.dat (ngspice wrdata of onoise_spectrum: frequency, V/rtHz),
noise_spectra.dat (wrdata of every vector of the noise1 plot, one scale column, with names: each
device's output noise density) and noise_contributions.txt (`print all` of noise2: each device's
noise integrated from 10 kHz to 1 MHz), and prints
  vn_uvrms                 output noise from 10 kHz to 1 MHz (measure.integrate_noise)
  vn100k_nv                output spot noise at 100 kHz (measure.spot)
  share_<block>_pct        each block's share of the output noise power over the band
  share100k_<block>_pct    the same at 100 kHz
and, as notes, the six largest devices. Blocks: ladder, divider, pair (with its tail), mirror,
trim_dac, well (the pair's well filter), bias (the bias block, the diode and PB's filter), rest
(the second stage, the replica, the trial reset, the comparator, the logic), outside (the
bench's own: the references' source resistance, the varactor bank's wire).
A schematic core's devices are placed by their instance names. An extracted core's devices are
renumbered, so they are placed from the extracted subcircuit in the run's cells.spice: devices
joined through unlabelled nets (every terminal of a resistor, a transistor's drain and source,
and the gate of a transistor longer than 0.5 um other than the pair's) form groups, and a group is
placed by what it holds or touches (RULES). A missing or unreadable file, or a device that no rule
places, exits non-zero.
"""
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from measure import integrate_noise, read_wrdata, spot  # noqa: E402

GROUPS = ("ladder", "divider", "pair", "mirror", "trim_dac", "well", "bias", "rest", "outside")

# schematic instance paths, first match wins
NAMES = [
    ("ladder", (".xlad.",)),
    ("bias", (".xbias.", ".xbuf.xmpb.", ".xbuf.xrpb", ".xbuf.xspn.", ".xbuf.xspp.")),
    ("well", (".xbuf.xrw", ".xbuf.xcw.", ".xbuf.xsw.")),
    ("divider", (".xbuf.xr1", ".xbuf.xr2", ".xbuf.xsfb.", ".xbuf.xsin.")),
    ("pair", (".xbuf.xm1.", ".xbuf.xm2.", ".xbuf.xmt.")),
    ("mirror", (".xbuf.xm3.", ".xbuf.xm4.")),
    ("trim_dac", (".xtd.",)),
    ("rest", (".xbuf.", ".xcmp.")),
]

PARTS = {"id", "1overf", "rd", "rs", "rg", "igs", "igd", "igb", "corl",
         "rbdb", "rbpb", "rbpd", "rbps", "rbsb"}


class Dev:
    def __init__(self, model, nets, w, l):
        self.model, self.nets, self.w, self.l = model, nets, w, l

    def has(self, model, w=None, l=None):
        return (model in self.model and (w is None or abs(self.w - w) < 1e-6)
                and (l is None or abs(self.l - l) < 1e-6))


# an extracted group's block: the first rule that holds
RULES = [
    ("trim_dac", lambda g, nets: any(d.has("nfet_01v8", l=20) for d in g)
     or any(n.startswith("TRIM") for n in nets)),
    ("pair", lambda g, nets: any(d.has("pfet_01v8_lvt", l=6) for d in g)),
    ("divider", lambda g, nets: any(d.has("res_high_po_2p85") for d in g)
     or bool({"FB", "SENSE"} & nets)),
    ("mirror", lambda g, nets: all(d.has("nfet_01v8_lvt", w=11, l=4) for d in g)),
    ("well", lambda g, nets: "VW" in nets),
    ("bias", lambda g, nets: "IBIAS" in nets),
    ("rest", lambda g, nets: True),
]


def inner(net):
    return "#" in net


def extracted_core(path):
    """{instance (lower case): block} for the extracted llatune_core in cells.spice, or None
    when the core there is the schematic one."""
    devs, on = {}, False
    with open(path) as fh:
        for line in fh:
            tok = line.split()
            if not tok:
                continue
            if tok[0].lower() == ".subckt" and len(tok) > 1 and tok[1] == "llatune_core":
                on = True
                continue
            if not on:
                continue
            if tok[0].lower() == ".ends":
                break
            if not tok[0].upper().startswith("X"):
                continue
            k = next((i for i, t in enumerate(tok) if t.startswith("sky130_fd_pr__")), None)
            if k is None:
                return None          # a subcircuit call: the schematic core
            par = dict(t.lower().split("=", 1) for t in tok[k + 1:] if "=" in t)
            devs[tok[0].lower()] = Dev(tok[k], tok[1:k], float(par.get("w", 0)), float(par.get("l", 0)))
    if not devs:
        sys.exit(f"post_noise: no llatune_core in {path}")
    parent = {n: n for n in devs}

    def find(a):
        while parent[a] != a:
            parent[a] = parent[parent[a]]
            a = parent[a]
        return a

    owner = {}
    for name, d in devs.items():
        if "cap_mim" in d.model:
            continue
        if "fet" in d.model:
            links = [d.nets[0], d.nets[2]]
            if d.l > 0.5 and not d.has("pfet_01v8_lvt", l=6):
                links.append(d.nets[1])
        else:
            links = d.nets[:2]
        for n in links:
            if inner(n):
                if n in owner:
                    parent[find(name)] = find(owner[n])
                else:
                    owner[n] = name
    groups = {}
    for name in devs:
        groups.setdefault(find(name), []).append(name)
    out = {}
    for members in groups.values():
        g = [devs[m] for m in members]
        nets = {n for d in g for n in d.nets if not inner(n)}
        block = next(b for b, rule in RULES if rule(g, nets))
        for m in members:
            out[m] = block
    return out


def block_of(dev, core):
    """The block of a noise generator's device path (lower case, dots)."""
    path = "." + dev.lower()
    if ".xdut." not in path:
        return "outside"
    m = re.search(r"\.xcore\.(x[0-9]+)\.", path + ".")
    if core is not None and m:
        if m.group(1) not in core:
            sys.exit(f"post_noise: {dev}: no such device in the extracted core")
        return core[m.group(1)]
    return next((b for b, pats in NAMES if any(p in path for p in pats)), None)


def device(name, head):
    """The device of a noise vector's name (head + '.', '_r.' or '_' + path), or None for the
    total, the spectrum and a device's parts."""
    if not name.startswith(head):
        return None
    rest = name[len(head):]
    for sep in (".", "_r.", "_"):
        if rest.startswith(sep) and len(rest) > len(sep):
            dev = rest[len(sep):]
            last = dev.rsplit(".", 1)[-1]
            if last in PARTS or last.endswith("_thermal") or last.endswith("_1overf"):
                return None
            return None if dev == "spectrum" else dev
    return None


def contributors(path):
    """Each device's total integrated output noise (V rms), its parts left out."""
    out = {}
    pat = re.compile(r"^\s*(\S+)\s*=\s*([-+0-9.eE]+)\s*$")
    with open(path) as fh:
        for line in fh:
            m = pat.match(line)
            if not m:
                continue
            dev = device(m.group(1), "onoise_total")
            if dev is not None:
                out[dev] = float(m.group(2))
    return out


def densities_at(path, f0):
    """Each device's output noise density (V/rtHz) at f0, from a single-scale wrdata file."""
    with open(path) as fh:
        head = fh.readline().split()
        rows = [[float(t) for t in line.split()] for line in fh if line.strip()]
    data = np.array(rows)
    if data.ndim != 2 or data.shape[1] != len(head):
        sys.exit(f"post_noise: {path}: {len(head)} names for {data.shape} values")
    f = data[:, 0]
    out = {}
    for k, name in enumerate(head):
        dev = device(name, "onoise")
        if dev is not None and not dev.startswith("total"):
            col = data[:, k]
            out[dev] = spot(f, col, f0) if np.all(col > 0) else 0.0
    return out


def shares(values, core):
    """{block: percent of the power} of {device: V}."""
    total = sum(v * v for v in values.values())
    if total <= 0:
        sys.exit("post_noise: no noise power")
    share = dict.fromkeys(GROUPS, 0.0)
    for dev, v in values.items():
        block = block_of(dev, core)
        if block is None:
            sys.exit(f"post_noise: {dev}: no block places it")
        share[block] += v * v
    return {b: 100 * p / total for b, p in share.items()}


def main():
    run_dir = os.environ.get("SIGNOFF_DIR")
    if not run_dir:
        sys.exit("post_noise: SIGNOFF_DIR is not set")
    f, y = read_wrdata(os.path.join(run_dir, "noise.dat"), ncols=2)
    if y.shape[0] != 1:
        sys.exit(f"post_noise: noise.dat holds {y.shape[0]} vectors, expected 1")
    s = y[0]
    print(f"vn_uvrms = {integrate_noise(f, s, 1e4, 1e6) * 1e6:.4f}")
    print(f"vn100k_nv = {spot(f, s, 1e5) * 1e9:.4f}")
    core = extracted_core(os.path.join(run_dir, "cells.spice"))
    band = contributors(os.path.join(run_dir, "noise_contributions.txt"))
    if not band:
        sys.exit("post_noise: no contributions in noise_contributions.txt")
    spot100k = densities_at(os.path.join(run_dir, "noise_spectra.dat"), 1e5)
    for tag, values in (("share", band), ("share100k", spot100k)):
        for block, pct in shares(values, core).items():
            print(f"{tag}_{block}_pct = {pct:.2f}")
    total = sum(v * v for v in band.values())
    for name, v in sorted(band.items(), key=lambda kv: -kv[1])[:6]:
        print(f"note: {name}: {v * 1e6:.2f} uVrms, {100 * v * v / total:.1f} % of the power")


if __name__ == "__main__":
    main()
