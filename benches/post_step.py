"""Post script of the step bench: settling after the step up and after the step down.

Reads step.dat (ngspice wrdata: time, V(OUT)) from $SIGNOFF_DIR. The edges are at t1 = 1 us and
t2 = 6 us, the record ends at 11 us (as benches/step.spice sets them). For each edge,
measure.settle_time on the record from the edge to the next one (or the end), with the band
+-1 mV about the mean of the last 2 % of that window. Prints settle_up_ns, settle_down_ns,
settle_ns (the larger) and step_mv (OUT's step). A record that never settles exits non-zero.
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from measure import read_wrdata, settle_time  # noqa: E402

T1, T2, TEND = 1e-6, 6e-6, 11e-6


def main():
    run_dir = os.environ.get("SIGNOFF_DIR")
    if not run_dir:
        sys.exit("post_step: SIGNOFF_DIR is not set")
    t, y = read_wrdata(os.path.join(run_dir, "step.dat"), ncols=2)
    v = y[0]
    if t[-1] < TEND * 0.999:
        sys.exit(f"post_step: the record ends at {t[-1]:.3g} s, before {TEND:g} s")
    res = {}
    for name, a, b in (("up", T1, T2), ("down", T2, TEND)):
        sel = (t >= a - 0.2e-6) & (t <= b)
        res[name] = settle_time(t[sel], v[sel], a, band=1e-3)
        print(f"settle_{name}_ns = {res[name] * 1e9:.3f}")
    before = np.interp(T1 - 10e-9, t, v)
    after = np.interp(T2 - 10e-9, t, v)
    print(f"step_mv = {(after - before) * 1e3:.3f}")
    print(f"settle_ns = {max(res.values()) * 1e9:.3f}")


if __name__ == "__main__":
    main()
