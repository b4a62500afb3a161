"""llatune measurement code: figures from ngspice output, numpy only.

Every function fails loudly (raises ValueError) on input it cannot measure,
so a bench's post-processing can never pass silently on a bad record.
"""

from .wrdata import read_wrdata
from .timing import settle_time, window_mean
from .loop import middlebrook, loop_margins
from .noise import integrate_noise, spot
from .psrr import gain_db, worst_db
from .linearity import cm_error, dnl_inl
from .centroid import Device, centroid, offset, read_ext_devices, separation

__all__ = [
    "read_wrdata",
    "settle_time",
    "window_mean",
    "middlebrook",
    "loop_margins",
    "integrate_noise",
    "spot",
    "gain_db",
    "worst_db",
    "dnl_inl",
    "cm_error",
    "Device",
    "read_ext_devices",
    "centroid",
    "separation",
    "offset",
]
