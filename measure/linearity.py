"""Static linearity of a DAC transfer curve."""

from typing import NamedTuple

import numpy as np

from ._check import as_pair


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


class CmError(NamedTuple):
    """Result of `cm_error`."""
    worst: float        # largest |err - err(vref)|, in err's unit
    at: float           # input level of the largest change
    ref: float          # err at vref, interpolated


def cm_error(vin, err, vref=0.4):
    """Largest change of an input-referred error over an input sweep, from its value at vref.

    vin is the swept input level (strictly increasing), err the error V(INP) - V(FB) at each
    level; err(vref) is interpolated linearly between the two nearest points.  Returns a
    `CmError` (worst, at, ref).

    Raises ValueError on arrays of unequal length or fewer than two points, non-finite values,
    an input that does not increase at every step, or vref outside the sweep.
    """
    vin, err = as_pair(vin, err, "vin", "err")
    if np.any(np.diff(vin) <= 0):
        raise ValueError("vin must increase at every step")
    if not vin[0] <= vref <= vin[-1]:
        raise ValueError(f"vref {vref} lies outside the sweep {vin[0]} .. {vin[-1]}")
    ref = float(np.interp(vref, vin, err))
    d = np.abs(err - ref)
    k = int(np.argmax(d))
    return CmError(float(d[k]), float(vin[k]), ref)
