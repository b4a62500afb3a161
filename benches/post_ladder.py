"""Post script of the ladder bench: DNL, INL, span and reference current over 1024 codes.

Reads ladder.dat (ngspice wrdata: code, VLAD, code, current out of the VREFH source) from
$SIGNOFF_DIR and prints `dnl_lsb`, `inl_lsb`, `vlad_span_v` and `iref_max_ua`.
DNL and INL are in the measured LSB, (V(1023) - V(0)) / 1023, INL with an endpoint fit.
Uses measure.dnl_inl when the project's measure package provides it, and checks it against
the same figures computed here; any missing file, short record or disagreement exits non-zero.
"""
import os
import sys

import numpy as np


def local_dnl_inl(v):
    lsb = (v[-1] - v[0]) / (len(v) - 1)
    dnl = np.diff(v) / lsb - 1.0
    inl = (v - (v[0] + lsb * np.arange(len(v)))) / lsb
    return float(np.max(np.abs(dnl))), float(np.max(np.abs(inl)))


def main():
    run_dir = os.environ.get("SIGNOFF_DIR")
    if not run_dir:
        sys.exit("post_ladder: SIGNOFF_DIR is not set")
    path = os.path.join(run_dir, "ladder.dat")
    data = np.loadtxt(path, ndmin=2)
    if data.shape != (1024, 4):
        sys.exit(f"post_ladder: {path} has shape {data.shape}, expected (1024, 4)")
    code, v, iref = data[:, 0], data[:, 1], data[:, 3]
    if not np.array_equal(code, np.arange(1024)):
        sys.exit("post_ladder: codes are not 0..1023 in order")
    if not np.all(np.isfinite(v)):
        sys.exit("post_ladder: non-finite VLAD")
    dnl, inl = local_dnl_inl(v)
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    if os.path.isdir(os.path.join(root, "measure")):
        sys.path.insert(0, root)
        import measure
        if hasattr(measure, "dnl_inl"):
            res = measure.dnl_inl(v)
            if abs(res[0] - dnl) > 1e-9 or abs(res[1] - inl) > 1e-9:
                sys.exit(f"post_ladder: measure.dnl_inl gives {res[0]}, {res[1]}; "
                         f"local {dnl}, {inl}")
    print(f"dnl_lsb = {dnl:.5f}")
    print(f"inl_lsb = {inl:.5f}")
    print(f"vlad_span_v = {v[-1] - v[0]:.6f}")
    print(f"iref_max_ua = {np.max(iref) * 1e6:.3f}")


if __name__ == "__main__":
    main()
