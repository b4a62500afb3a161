"""Post script of the cal bench: the start-up trim and the DAC's state after it.

Reads cal.dat (ngspice wrdata with vector names: a time column before each of V(OUT), V(INP)
(the ladder output), V(FB), V(X), V(G11), I(VDD), I(VREFH source), V(DONE), V(NULLEN), V(CAL),
V(CMPCLK), V(TRIM5..0), V(RSTN), V(VDD), V(VW)) from $SIGNOFF_DIR; the clock frequency from
$SIGNOFF_FCLK. Clock edges are at 0.5/fclk + k/fclk (benches/cal.spice). Prints
  offset_mv     mean of V(INP) - V(FB) from 2 us to 4 us after done (measure.window_mean)
  idd_ua        mean of -I(VDD) - I(VREFH) over the same window
  trim_code     the trim code at the end
  done_cycle    the number of rising clock edges after rst_n rises, up to and including the one
                that set done
  x_swing_mv    the largest |V(X) - V(G11)| from rst_n's rise to NULLEN's rise
  x_min_v, g11_min_v                  the lowest V(X), V(G11) over the same window
  x_high_margin_v, g11_high_margin_v  VDD + 0.2 V less the highest V(X), V(G11) there
  out_jump_mv   the largest |V(OUT) - V(OUT) just before NULLEN rose| in the 8 cycles after
  cmpclk_after  1 if CMPCLK rose at any time after done, else 0
  wait_us       from VDD reaching 1.62 V (or 99.9 % of its final value, if lower) to rst_n's rise
  well_mv       the largest |V(VDD) - V(VW)|, the pair's well under VDD's level, from done to the
                end of the offset's window
Exits non-zero when the file is missing, a column is short or done never rose.
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from measure import read_wrdata, window_mean  # noqa: E402

NAMES = ["out", "inp", "fb", "x", "g11", "ivdd", "ivrh", "done", "nullen", "cal", "cmpclk",
         "tr5", "tr4", "tr3", "tr2", "tr1", "tr0", "rstn", "vdd", "vw"]


def first_rise(t, v, level, after=0.0):
    """First time after `after` that v rises through level (linear interpolation)."""
    idx = np.nonzero((t[:-1] >= after) & (v[:-1] < level) & (v[1:] >= level))[0]
    if len(idx) == 0:
        return None
    i = idx[0]
    return float(t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i]))


def main():
    run_dir = os.environ.get("SIGNOFF_DIR")
    if not run_dir:
        sys.exit("post_cal: SIGNOFF_DIR is not set")
    fclk = float(os.environ.get("SIGNOFF_FCLK", "nan"))
    if not np.isfinite(fclk) or fclk <= 0:
        sys.exit("post_cal: SIGNOFF_FCLK is not set")
    t, y = read_wrdata(os.path.join(run_dir, "cal.dat"), ncols=2)
    if y.shape[0] != len(NAMES):
        sys.exit(f"post_cal: cal.dat holds {y.shape[0]} vectors, expected {len(NAMES)}")
    w = dict(zip(NAMES, y))
    vdd = float(w["vdd"][-1])
    half = vdd / 2

    t_rel = first_rise(t, w["rstn"], half)
    if t_rel is None:
        sys.exit("post_cal: rst_n never rose")
    t_done = first_rise(t, w["done"], half, after=t_rel)
    if t_done is None:
        sys.exit("post_cal: done never rose: the trim did not finish")
    t_null = first_rise(t, w["nullen"], half, after=t_rel)
    if t_null is None:
        sys.exit("post_cal: nullen never rose")

    t_vdd = first_rise(t, w["vdd"], min(1.62, 0.999 * vdd))
    if t_vdd is None:
        sys.exit("post_cal: VDD never reached 1.62 V")
    edges = 0.5 / fclk + np.arange(int(t[-1] * fclk) + 2) / fclk
    done_cycle = int(np.sum((edges > t_rel) & (edges <= t_done)))

    a, b = t_done + 2e-6, t_done + 4e-6
    offset = window_mean(t, w["inp"] - w["fb"], a, b)
    idd = window_mean(t, -w["ivdd"] - w["ivrh"], a, b)

    bits = [w[f"tr{k}"][-1] > half for k in range(5, -1, -1)]
    trim = int(sum(int(bit) << (5 - i) for i, bit in enumerate(bits)))

    sel = (t >= t_rel) & (t <= t_null)
    x_swing = float(np.max(np.abs(w["x"][sel] - w["g11"][sel])))
    levels = {}
    for name in ("x", "g11"):
        levels[f"{name}_min_v"] = float(np.min(w[name][sel]))
        levels[f"{name}_high_margin_v"] = float(np.min(w["vdd"][sel] + 0.2 - w[name][sel]))
    v0 = float(np.interp(t_null - 1e-9, t, w["out"]))
    sel = (t >= t_null) & (t <= t_null + 8 / fclk)
    jump = float(np.max(np.abs(w["out"][sel] - v0)))
    after = first_rise(t, w["cmpclk"], half, after=t_done)

    print(f"offset_mv = {offset * 1e3:.5f}")
    print(f"idd_ua = {idd * 1e6:.3f}")
    print(f"trim_code = {trim}")
    print(f"done_cycle = {done_cycle}")
    print(f"x_swing_mv = {x_swing * 1e3:.2f}")
    for name, value in levels.items():
        print(f"{name} = {value:.4f}")
    print(f"out_jump_mv = {jump * 1e3:.2f}")
    print(f"cmpclk_after = {0 if after is None else 1}")
    print(f"release_us = {t_rel * 1e6:.4f}")
    print(f"wait_us = {(t_rel - t_vdd) * 1e6:.2f}")
    print(f"done_us = {t_done * 1e6:.4f}")
    sel = (t >= t_done) & (t <= b)
    print(f"well_mv = {float(np.max(np.abs(w['vdd'][sel] - w['vw'][sel]))) * 1e3:.4f}")


if __name__ == "__main__":
    main()
