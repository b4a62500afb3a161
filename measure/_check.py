"""Shared argument checks."""

import numpy as np


def as_pair(x, y, xname="x", yname="y", complex_ok=False):
    """Return x, y as 1-D arrays of equal length (>= 2), x finite and non-decreasing."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=complex if complex_ok and np.iscomplexobj(y) else float)
    if x.ndim != 1 or y.ndim != 1:
        raise ValueError(f"{xname} and {yname} must be 1-D")
    if len(x) != len(y):
        raise ValueError(f"{xname} has {len(x)} points, {yname} has {len(y)}")
    if len(x) < 2:
        raise ValueError(f"need at least two points, got {len(x)}")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ValueError(f"{xname} or {yname} holds non-finite values")
    if np.any(np.diff(x) < 0):
        raise ValueError(f"{xname} must be non-decreasing")
    return x, y
