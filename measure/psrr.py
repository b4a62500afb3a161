"""Supply-to-output gain figures from an AC sweep."""

import numpy as np

from ._check import as_pair


def gain_db(f, h, f0):
    """|h| in dB at f0, interpolated linearly in dB over log f.

    Raises ValueError if f0 is outside the grid, f is not increasing and positive, or |h| is 0.
    """
    f, h = as_pair(f, h, "f", "h", complex_ok=True)
    if np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise ValueError("f must be positive and increasing")
    a = np.abs(h)
    if np.any(a <= 0):
        raise ValueError("|h| must be positive")
    if not (f[0] <= f0 <= f[-1]):
        raise ValueError(f"f0 = {f0:g} is outside the grid [{f[0]:g}, {f[-1]:g}]")
    return float(np.interp(np.log10(f0), np.log10(f), 20 * np.log10(a)))


def worst_db(f, h, f1, f2):
    """Largest |h| in dB over [f1, f2] (grid points inside it and both ends), and its frequency."""
    if not f1 < f2:
        raise ValueError("f1 must be below f2")
    f, h = as_pair(f, h, "f", "h", complex_ok=True)
    pts = [(gain_db(f, h, f1), f1), (gain_db(f, h, f2), f2)]
    inside = (f > f1) & (f < f2)
    pts += [(20 * np.log10(abs(v)), float(x)) for x, v in zip(f[inside], h[inside])]
    g, at = max(pts)
    return float(g), float(at)
