"""Noise figures from a .noise spectral density."""

import numpy as np

from ._check import as_pair


def spot(f, y, f0):
    """Value of y at f0 by log-log interpolation (power laws are exact).

    Raises ValueError if f0 is outside the grid or f or y is not positive.
    """
    f, y = as_pair(f, y, "f", "y")
    if np.any(f <= 0) or np.any(y <= 0):
        raise ValueError("log-log interpolation needs positive f and y")
    if np.any(np.diff(f) <= 0):
        raise ValueError("f must be increasing")
    if not (f[0] <= f0 <= f[-1]):
        raise ValueError(f"f0 = {f0:g} is outside the grid [{f[0]:g}, {f[-1]:g}]")
    return float(10.0 ** np.interp(np.log10(f0), np.log10(f), np.log10(y)))


def integrate_noise(f, psd_v_per_rthz, f1, f2):
    """RMS noise over [f1, f2] from a spectral density in V/rtHz.

    The power density psd² is integrated by the trapezoid rule on the
    simulator's own frequency points inside (f1, f2); the density at f1 and
    f2 is found by log-log interpolation (`spot`).  Returns V rms.

    Raises ValueError if f1 >= f2 or the band reaches outside the grid.
    """
    f, s = as_pair(f, psd_v_per_rthz, "f", "psd")
    if not f2 > f1:
        raise ValueError(f"band [{f1:g}, {f2:g}] is empty")
    s1 = spot(f, s, f1)
    s2 = spot(f, s, f2)
    inside = (f > f1) & (f < f2)
    ff = np.concatenate(([f1], f[inside], [f2]))
    pp = np.concatenate(([s1], s[inside], [s2])) ** 2
    return float(np.sqrt(np.sum(0.5 * (pp[1:] + pp[:-1]) * np.diff(ff))))
