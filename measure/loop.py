"""Loop gain from Middlebrook's double injection, and its margins."""

import numpy as np


def middlebrook(tv, ti):
    """Loop gain T from the voltage and current return ratios.

    Middlebrook's double injection measures, at one break point, the voltage
    return ratio Tv (series voltage injection) and the current return ratio
    Ti (shunt current injection).  With Zs/Zl the ratio of the source-side
    to the load-side impedance at the break, Tv = T(1 + Zs/Zl) + Zs/Zl and
    Ti = T(1 + Zl/Zs) + Zl/Zs, whence

        T = (Tv·Ti - 1) / (Tv + Ti + 2).

    tv, ti : complex arrays on the same frequency grid.  Returns complex T.
    Raises ValueError on a shape mismatch or non-finite input.
    """
    tv = np.asarray(tv, dtype=complex)
    ti = np.asarray(ti, dtype=complex)
    if tv.shape != ti.shape:
        raise ValueError(f"tv has shape {tv.shape}, ti {ti.shape}")
    if not (np.all(np.isfinite(tv)) and np.all(np.isfinite(ti))):
        raise ValueError("tv or ti holds non-finite values")
    den = tv + ti + 2.0
    if np.any(den == 0):
        raise ValueError("Tv + Ti + 2 is zero at some frequency")
    return (tv * ti - 1.0) / den


def _log_cross(f, y, level):
    """Indices i where y crosses level downward between f[i] and f[i+1]."""
    return np.nonzero((y[:-1] >= level) & (y[1:] < level))[0]


def _interp_log(f, i, y, level):
    """log10(f) where y (linear in log f between i and i+1) equals level."""
    lf0, lf1 = np.log10(f[i]), np.log10(f[i + 1])
    frac = (y[i] - level) / (y[i] - y[i + 1])
    return lf0 + frac * (lf1 - lf0)


def loop_margins(f, T):
    """Unity-gain frequency, phase margin, dc gain and gain margin of T(f).

    T is the loop gain (return ratio), positive real at low frequency for a
    negative-feedback loop.  |T| is interpolated linearly in dB against
    log f; the phase is unwrapped from the first point (taken in
    (-180, 180] degrees) and interpolated against log f.

    Returns a dict:
      fu          first frequency where |T| falls through 1 (0 dB)
      pm_deg      180 + phase of T at fu, in degrees
      dc_gain_db  20·log10|T| at the first frequency
      f180        first frequency where the phase falls through -180 deg,
                  or None
      gm_db       -20·log10|T| at f180, or inf when the phase never
                  reaches -180 deg inside the grid
      n_cross     number of downward 0 dB crossings in the grid

    Raises ValueError when |T| never falls through 0 dB, when the phase at
    the first frequency is beyond ±120 degrees (T of the wrong sign), or on a bad grid
    (fewer than two points, non-positive or non-increasing frequencies).
    """
    f = np.asarray(f, dtype=float)
    T = np.asarray(T, dtype=complex)
    if f.ndim != 1 or f.shape != T.shape or len(f) < 2:
        raise ValueError("f and T must be 1-D arrays of the same length >= 2")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(T))):
        raise ValueError("f or T holds non-finite values")
    if np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise ValueError("f must be positive and increasing")
    mag_db = 20.0 * np.log10(np.abs(T))
    phase = np.degrees(np.unwrap(np.angle(T)))
    if abs(phase[0]) > 120.0:
        raise ValueError(
            f"phase of T is {phase[0]:.0f} deg at {f[0]:g} Hz: T should be the return ratio, "
            "positive at low frequency (check the sign of the injection, or start lower)")
    cross = _log_cross(f, mag_db, 0.0)
    if len(cross) == 0:
        raise ValueError(
            f"|T| never falls through 0 dB between {f[0]:g} and {f[-1]:g} Hz "
            f"(from {mag_db[0]:.1f} dB to {mag_db[-1]:.1f} dB)")
    i = cross[0]
    lfu = _interp_log(f, i, mag_db, 0.0)
    fu = 10.0 ** lfu
    lf = np.log10(f)
    ph_u = np.interp(lfu, lf[i:i + 2], phase[i:i + 2])
    pm = 180.0 + ph_u

    c180 = _log_cross(f, phase, -180.0)
    if len(c180):
        j = c180[0]
        lf180 = _interp_log(f, j, phase, -180.0)
        g = np.interp(lf180, lf[j:j + 2], mag_db[j:j + 2])
        f180, gm = 10.0 ** lf180, -g
    else:
        f180, gm = None, float("inf")
    return {
        "fu": float(fu),
        "pm_deg": float(pm),
        "dc_gain_db": float(mag_db[0]),
        "f180": None if f180 is None else float(f180),
        "gm_db": float(gm),
        "n_cross": int(len(cross)),
    }
