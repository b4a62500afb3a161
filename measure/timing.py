"""Time-domain figures: settling time and windowed means."""

import numpy as np

from ._check import as_pair


def window_mean(t, v, t1, t2):
    """Time-weighted mean of v over [t1, t2] on a non-uniform time grid.

    v is taken as linear between samples (the trapezoid rule); v is
    interpolated at t1 and t2.  Raises ValueError if the window is empty or
    reaches outside the record.
    """
    t, v = as_pair(t, v, "t", "v")
    if not t2 > t1:
        raise ValueError(f"window [{t1}, {t2}] is empty")
    if t1 < t[0] or t2 > t[-1]:
        raise ValueError(f"window [{t1}, {t2}] is outside the record [{t[0]}, {t[-1]}]")
    inside = (t > t1) & (t < t2)
    tt = np.concatenate(([t1], t[inside], [t2]))
    vv = np.concatenate(([np.interp(t1, t, v)], v[inside], [np.interp(t2, t, v)]))
    return float(np.sum(0.5 * (vv[1:] + vv[:-1]) * np.diff(tt)) / (t2 - t1))


def settle_time(t, v, t_edge, v_final=None, band=1e-3):
    """Settling time: from t_edge to the last exit of v from v_final ± band.

    v_final defaults to the time-weighted mean of the last 2 % of the record.
    The exit instant is interpolated linearly between the two samples around
    it.  Returns 0.0 if v is inside the band from t_edge on.

    Raises ValueError if t_edge is outside the record, band is not positive,
    or the record ends outside the band (it never settled).
    """
    t, v = as_pair(t, v, "t", "v")
    if not band > 0:
        raise ValueError(f"band must be positive, got {band}")
    if not (t[0] <= t_edge < t[-1]):
        raise ValueError(f"t_edge {t_edge} is outside the record [{t[0]}, {t[-1]})")
    if v_final is None:
        span = t[-1] - t[0]
        v_final = window_mean(t, v, t[-1] - 0.02 * span, t[-1])
    err = v - v_final
    if abs(err[-1]) > band:
        raise ValueError(f"record ends {err[-1]:.3g} from the final value, outside ±{band:g}: not settled")
    after = np.nonzero(t >= t_edge)[0]
    out = after[np.abs(err[after]) > band]
    if len(out) == 0:
        return 0.0
    i = out[-1]  # last sample outside the band; sample i+1 is inside
    e0, e1 = err[i], err[i + 1]
    level = np.sign(e0) * band
    frac = (e0 - level) / (e0 - e1)
    t_exit = t[i] + frac * (t[i + 1] - t[i])
    return float(t_exit - t_edge)
