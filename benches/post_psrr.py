"""Post script of the psrr bench: VDD to OUT gain of the whole chain, and each path's share.

Reads psrr.dat (ngspice wrdata after three `ac` sweeps: for each of h_all, h_well and h_well_pb,
the frequency and a real and an imaginary column; 1 V of AC on VDD, so V(OUT) is the gain) from
$SIGNOFF_DIR and prints, in dB:
  g10k_db, g100k_db, g1m_db   the gain at 10 kHz, 100 kHz and 1 MHz
  worst_db, worst_khz         the largest gain from 10 kHz to 1 MHz, and where
  peak_db, peak_mhz           the largest gain over the sweep (1 kHz to 10 MHz), and where
  well_<...>_db               the same five figures with the pair's well held to VSS at AC
  well_pb_<...>_db            with the well held and PB held to VDD at AC
Any missing file or bad record exits non-zero.
"""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from measure import gain_db, read_wrdata, worst_db  # noqa: E402


def figures(f, h):
    g = {f"g{tag}_db": gain_db(f, h, f0) for tag, f0 in (("10k", 1e4), ("100k", 1e5), ("1m", 1e6))}
    g["worst_db"], at = worst_db(f, h, 1e4, 1e6)
    g["worst_khz"] = at / 1e3
    g["peak_db"], at = worst_db(f, h, f[0], f[-1])
    g["peak_mhz"] = at / 1e6
    return g


def main():
    run_dir = os.environ.get("SIGNOFF_DIR")
    if not run_dir:
        sys.exit("post_psrr: SIGNOFF_DIR is not set")
    f, y = read_wrdata(os.path.join(run_dir, "psrr.dat"), ncols=3)
    if y.shape[0] != 3:
        sys.exit(f"post_psrr: psrr.dat holds {y.shape[0]} vectors, expected 3")
    if not (f[0] <= 1e3 * 1.001 and f[-1] >= 1e7 * 0.999):
        sys.exit(f"post_psrr: the sweep runs {f[0]:g} to {f[-1]:g} Hz, not 1 kHz to 10 MHz")
    for head, h in zip(("", "well_", "well_pb_"), y):
        for name, v in figures(f, h).items():
            print(f"{head}{name} = {v:.4f}")


if __name__ == "__main__":
    main()
