"""Post script of the noise bench: integrated and spot output noise, and the main contributors.

Reads noise.dat (ngspice wrdata of onoise_spectrum: frequency, V/rtHz) from $SIGNOFF_DIR and
prints vn_uvrms (10 kHz to 1 MHz, measure.integrate_noise) and vn100k_nv (measure.spot at
100 kHz). From noise_contributions.txt (ngspice's integrated noise of each device, V rms, as
`print all` wrote it) it prints, as notes, the six largest contributors with their share of the
noise power, and each block's share (ladder, divider, pair, mirror, second stage, trim DAC,
bias), grouped by the schematic's instance names; on an extracted core, whose devices are
renumbered, the core's devices that no name places are summed as "core, unplaced". A missing or
unreadable file exits non-zero.
"""
import os
import re
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from measure import integrate_noise, read_wrdata, spot  # noqa: E402


# block: patterns of the device's instance path (schematic names), first match wins
BLOCKS = [
    ("ladder", (".xlad.",)),
    ("bias", (".xbias.", ".xbuf.xmpb.", ".xbuf.xrpb")),
    ("divider", (".xbuf.xr1", ".xbuf.xr2", ".xbuf.xsfb.", ".xbuf.xsin.")),
    ("pair", (".xbuf.xm1.", ".xbuf.xm2.", ".xbuf.xmt.")),
    ("mirror", (".xbuf.xm3.", ".xbuf.xm4.")),
    ("second stage", (".xbuf.",)),
    ("trim DAC", (".xtd.",)),
    ("core, unplaced", (".xcore.",)),
]

PARTS = {"id", "1overf", "rd", "rs", "rg", "igs", "igd", "igb", "corl"}


def contributors(path):
    """Each device's total integrated output noise (V rms), its parts left out."""
    out = {}
    pat = re.compile(r"^\s*(\S+)\s*=\s*([-+0-9.eE]+)\s*$")
    with open(path) as fh:
        for line in fh:
            m = pat.match(line)
            if not m:
                continue
            name = m.group(1)
            for head in ("onoise_total.", "onoise_total_r."):
                if name.startswith(head):
                    dev = name[len(head):]
                    last = dev.rsplit(".", 1)[-1]
                    if last in PARTS or last.endswith("_thermal") or last.endswith("_1overf"):
                        break
                    out[dev] = float(m.group(2))
                    break
    return out


def main():
    run_dir = os.environ.get("SIGNOFF_DIR")
    if not run_dir:
        sys.exit("post_noise: SIGNOFF_DIR is not set")
    f, y = read_wrdata(os.path.join(run_dir, "noise.dat"), ncols=2)
    if y.shape[0] != 1:
        sys.exit(f"post_noise: noise.dat holds {y.shape[0]} vectors, expected 1")
    s = y[0]
    vn = integrate_noise(f, s, 1e4, 1e6)
    print(f"vn_uvrms = {vn * 1e6:.4f}")
    print(f"vn100k_nv = {spot(f, s, 1e5) * 1e9:.4f}")
    c = contributors(os.path.join(run_dir, "noise_contributions.txt"))
    if not c:
        sys.exit("post_noise: no contributions in noise_contributions.txt")
    total = sum(v * v for v in c.values())
    for name, v in sorted(c.items(), key=lambda kv: -kv[1])[:6]:
        print(f"note: {name}: {v * 1e6:.2f} uVrms, {100 * v * v / total:.1f} % of the power")
    share = {}
    for name, v in c.items():
        path = "." + name.lower()
        block = next((b for b, pats in BLOCKS if any(p in path for p in pats)), "other")
        share[block] = share.get(block, 0.0) + v * v
    for block, p in sorted(share.items(), key=lambda kv: -kv[1]):
        print(f"note: block {block}: {100 * p / total:.1f} % of the power")


if __name__ == "__main__":
    main()
