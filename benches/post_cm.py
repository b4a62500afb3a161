"""Post script of the cm bench: the input-referred error's change over the input range.

Reads cm.dat (ngspice wrdata after `dc`: the sweep and V(INP), the sweep and V(INP) - V(FB))
from $SIGNOFF_DIR and prints
  cm_error_mv  the largest |err - err(0.4 V)| over INP from VREFL to VREFH (measure.cm_error)
  err_0v4_mv   err at INP = 0.4 V (the trim code is fixed, so this is the untrimmed offset)
and, as a note, the input level of the largest change. A missing or unreadable file exits
non-zero.
"""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from measure import cm_error, read_wrdata  # noqa: E402


def main():
    run_dir = os.environ.get("SIGNOFF_DIR")
    if not run_dir:
        sys.exit("post_cm: SIGNOFF_DIR is not set")
    _, y = read_wrdata(os.path.join(run_dir, "cm.dat"), ncols=2)
    if y.shape[0] != 2:
        sys.exit(f"post_cm: cm.dat holds {y.shape[0]} vectors, expected 2")
    vin, err = y
    r = cm_error(vin, err, 0.4)
    print(f"note: largest change at INP = {r.at:.3f} V")
    print(f"err_0v4_mv = {r.ref * 1e3:.5f}")
    print(f"cm_error_mv = {r.worst * 1e3:.5f}")


if __name__ == "__main__":
    main()
