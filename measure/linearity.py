"""Static linearity of a DAC transfer curve."""

from typing import NamedTuple

import numpy as np


class Linearity(NamedTuple):
    """Result of `dnl_inl`."""
    dnl_max: float      # largest |DNL| in measured LSB
    inl_max: float      # largest |INL| in measured LSB, endpoint fit
    dnl: np.ndarray     # DNL of each of the n-1 steps (step k: code k -> k+1)
    inl: np.ndarray     # INL at each of the n codes
    lsb: float          # measured LSB, (v[-1] - v[0]) / (n - 1)


def dnl_inl(v):
    """DNL and INL of a DAC from its output at every code, in order.

    v holds 2^N levels (for example 1024).  The measured LSB is
    (v[-1] - v[0]) / (n - 1); DNL of step k is (v[k+1] - v[k]) / LSB - 1;
    INL at code k is (v[k] - v[0] - k·LSB) / LSB (endpoint fit, zero at both
    ends).  Returns a `Linearity` (dnl_max, inl_max, dnl, inl, lsb).

    Raises ValueError if n is not a power of two (at least 2), v holds
    non-finite values, or the end points are equal.
    """
    v = np.asarray(v, dtype=float)
    n = v.size
    if v.ndim != 1 or n < 2 or (n & (n - 1)):
        raise ValueError(f"need 2^N output levels in a 1-D array, got shape {v.shape}")
    if not np.all(np.isfinite(v)):
        raise ValueError("v holds non-finite values")
    lsb = (v[-1] - v[0]) / (n - 1)
    if lsb == 0:
        raise ValueError("end points are equal: no LSB")
    dnl = np.diff(v) / lsb - 1.0
    inl = (v - v[0] - lsb * np.arange(n)) / lsb
    return Linearity(float(np.max(np.abs(dnl))), float(np.max(np.abs(inl))), dnl, inl, float(lsb))
