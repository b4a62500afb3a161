"""Post script of the loop bench: loop gain and margins from the double injection.

Reads loop.dat (ngspice wrdata after `ac`: for each of V(SENSE), V(OUT) of copy A and
I(N->SENSE), I(N->OUT) of copy B, the frequency and a real and an imaginary column) from
$SIGNOFF_DIR and prints
  t_dc_db   |T| at the lowest frequency
  fu_mhz    unity-gain frequency of T
  pm_deg    phase margin
  gm_db     gain margin; where the phase of T never reaches -180 degrees below the top of the
            sweep, the attenuation of T at the top of the sweep (a lower bound), with a note
Any missing file, bad record or loop that never crosses 0 dB exits non-zero.
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from measure import loop_margins, middlebrook, read_wrdata  # noqa: E402


def main():
    run_dir = os.environ.get("SIGNOFF_DIR")
    if not run_dir:
        sys.exit("post_loop: SIGNOFF_DIR is not set")
    f, y = read_wrdata(os.path.join(run_dir, "loop.dat"), ncols=3)
    if y.shape[0] != 4:
        sys.exit(f"post_loop: loop.dat holds {y.shape[0]} vectors, expected 4")
    vx, vy, ix, iy = y
    tv = -vy / vx
    ti = iy / ix
    t = middlebrook(tv, ti)
    m = loop_margins(f, t)
    print(f"t_dc_db = {m['dc_gain_db']:.4f}")
    print(f"fu_mhz = {m['fu'] / 1e6:.5f}")
    print(f"pm_deg = {m['pm_deg']:.4f}")
    if m["f180"] is None:
        att = -20.0 * np.log10(abs(t[-1]))
        print(f"note: the phase of T stays above -180 deg up to {f[-1]:.3g} Hz; "
              f"gm_db is |T| there, a lower bound")
        print(f"gm_db = {att:.4f}")
    else:
        print(f"gm_db = {m['gm_db']:.4f}")
    if m["n_cross"] != 1:
        print(f"note: |T| crosses 0 dB downward {m['n_cross']} times")
    print(f"n_cross = {m['n_cross']}")


if __name__ == "__main__":
    main()
