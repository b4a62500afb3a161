"""Post script of the trial bench: eight trim trials, each after a kept or a dropped bit.

Reads run.log (the deck's `trial_dc` and `trial_case` lines) and trial_0 .. trial_7 (ngspice
wrdata: a time column before each of V(OUT), V(TN), V(Q)) from $SIGNOFF_DIR; the clock frequency
and the supply from $SIGNOFF_FCLK and $SIGNOFF_VDD. Times, as benches/trial.spice sets them (T = 1/fclk): the previous trial's
decision at 39T, ARST from 40T to 45T, the trial's decision at 79T; Q is read 0.9T after each.
Prints
  trial_decisions   how many of the eight cases end right: the previous trial kept (Q = 0) or
                    dropped (Q = 1) as set, and the trial's Q = 1 for a positive residual, 0 for
                    a negative one
  tn_start_mv       the largest |V(TN) - TN's trip level| at ARST's fall (the trip level: V(TN)
                    where the open-loop DC sweep at the trial's code crosses VREFH)
  tn_unsettled_mv   the largest |V(TN) - its settled level| at ARST's fall (settled: the DC
                    operating point with ARST high at the trial's code and current)
  out_unsettled_mv  the same for V(OUT)
  out_settled_mv    the largest |settled V(OUT) - VREFH|: where the reset holds OUT
  lean_step         the trial's lean, in steps, from its +-1/4 outcomes after each kind of previous
                    bit: 1/4 * (a - b) / (a + b), a and b how far OUT ends above and below VREFH
                    (zero for a trial that starts at its trip); the larger in magnitude
  istep_na          the current into TN that one trim step balances
Exits non-zero when a file or a line is missing or a case's waveform is short.
"""
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from measure import read_wrdata  # noqa: E402

NCASES = 8
T_PREV, T_REL, T_DEC, T_READ = 39, 45, 79, 0.9


def fields(line):
    """`name value name value ...` after the line's tag, as a dict of floats."""
    toks = line.split()[1:]
    if len(toks) % 2:
        raise ValueError(f"odd field count: {line!r}")
    return {toks[i]: float(toks[i + 1]) for i in range(0, len(toks), 2)}


def main():
    run_dir = os.environ.get("SIGNOFF_DIR")
    if not run_dir:
        sys.exit("post_trial: SIGNOFF_DIR is not set")
    fclk = float(os.environ.get("SIGNOFF_FCLK", "nan"))
    if not np.isfinite(fclk) or fclk <= 0:
        sys.exit("post_trial: SIGNOFF_FCLK is not set")
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not np.isfinite(vdd) or vdd <= 0:
        sys.exit("post_trial: SIGNOFF_VDD is not set")
    tper = 1 / fclk
    with open(os.path.join(run_dir, "run.log"), encoding="utf-8", errors="replace") as fh:
        log = fh.read().splitlines()
    dc = [fields(l) for l in log if l.startswith("trial_dc ")]
    cases = {}
    for l in log:
        if l.startswith("trial_case "):
            f = fields(re.sub(r"^trial_case (\d+)", r"trial_case case \1", l))
            cases[int(f["case"])] = f
    if len(dc) != 1 or sorted(cases) != list(range(NCASES)):
        sys.exit(f"post_trial: run.log holds {len(dc)} trial_dc lines and cases {sorted(cases)}")
    dc = dc[0]
    vth, tn_trip, istep = dc["vth"], dc["tn_trip"], dc["istep"]
    if not istep > 0:
        sys.exit(f"post_trial: a step's current is {istep} A: code up must need more current into TN")

    right = 0
    tn_start, tn_uns, out_uns, out_set = [], [], [], []
    ends = {}
    for k in range(NCASES):
        c = cases[k]
        t, y = read_wrdata(os.path.join(run_dir, f"trial_{k}"), ncols=2)
        if y.shape[0] != 3 or t[-1] < (T_DEC + T_READ) * tper:
            sys.exit(f"post_trial: trial_{k} is short or holds {y.shape[0]} vectors")
        out, tn, q = y
        qprev = float(np.interp((T_PREV + T_READ) * tper, t, q)) > vdd / 2
        qtrial = float(np.interp((T_DEC + T_READ) * tper, t, q)) > vdd / 2
        prev_ok = qprev == (c["prev"] < 0)      # prev +1: kept (trial at C - 3), -1: dropped
        trial_ok = qtrial == (c["r"] > 0)
        right += int(prev_ok and trial_ok)
        t_rel = T_REL * tper - 1e-9
        tn_rel, out_rel = float(np.interp(t_rel, t, tn)), float(np.interp(t_rel, t, out))
        tn_start.append(abs(tn_rel - tn_trip))
        tn_uns.append(abs(tn_rel - c["tn_settled"]))
        out_uns.append(abs(out_rel - c["out_settled"]))
        out_set.append(abs(c["out_settled"] - vth))
        ends[(c["prev"], c["r"])] = float(np.interp(T_DEC * tper, t, out)) - vth
        print(f"note: case {k}: previous {'kept' if c['prev'] > 0 else 'dropped'} "
              f"(Q {int(qprev)}), residual {c['r']:+.2f} step (Q {int(qtrial)}), "
              f"TN at release {(tn_rel - tn_trip) * 1e3:+.3f} mV from trip, "
              f"OUT at the decision {ends[(c['prev'], c['r'])] * 1e3:+.1f} mV from VREFH"
              f"{'' if prev_ok and trial_ok else '  WRONG'}")
    leans = []
    for prev in (1.0, -1.0):
        a, b = ends[(prev, 0.25)], -ends[(prev, -0.25)]
        leans.append(0.25 * (a - b) / (a + b) if a + b > 0 else float("nan"))
    lean = max(leans, key=lambda v: abs(v) if np.isfinite(v) else np.inf)

    print(f"trial_decisions = {right}")
    print(f"tn_start_mv = {max(tn_start) * 1e3:.4f}")
    print(f"tn_unsettled_mv = {max(tn_uns) * 1e3:.4f}")
    print(f"out_unsettled_mv = {max(out_uns) * 1e3:.3f}")
    print(f"out_settled_mv = {max(out_set) * 1e3:.3f}")
    print(f"lean_step = {lean:.4f}")
    print(f"istep_na = {istep * 1e9:.3f}")


if __name__ == "__main__":
    main()
