"""Centroids of drawn devices, read from Magic's extraction (.ext) of a flat layout."""

import re
from typing import NamedTuple

import numpy as np


class Device(NamedTuple):
    """One device of a Magic .ext file."""
    model: str          # e.g. sky130_fd_pr__pfet_01v8_lvt
    x: float            # a point of its channel or body, um
    y: float
    w: float            # um (a resistor's width from its model name, or its w=)
    l: float            # um
    gate: str           # a transistor's gate, a resistor's body, a capacitor's first terminal
    terms: tuple        # the other terminals' nets (source and drain, or the two ends)


def read_ext_devices(path):
    """The devices of a Magic .ext file, with positions and sizes in um.

    The length unit comes from the `scale rscale cscale lscale` line: lscale * 1e-8 um (500000
    in sky130A's extraction, whose unit is 5 nm); positions, w= and l= share it. The caller
    checks a known size against it. Raises ValueError when the file has no device, a device
    comes before the scale line, or a device line does not parse.
    """
    unit = None
    devs = []
    with open(path, encoding="ascii", errors="strict") as fh:
        for lineno, line in enumerate(fh, 1):
            if line.startswith("scale "):
                toks = line.split()
                unit = float(toks[3]) * 1e-8
                continue
            if not line.startswith("device "):
                continue
            if unit is None:
                raise ValueError(f"{path}:{lineno}: a device before the scale line")
            m = re.match(r'device (\S+) (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) (.*)$', line.rstrip())
            if not m:
                raise ValueError(f"{path}:{lineno}: cannot parse device line: {line.rstrip()!r}")
            model = m.group(2)
            x, y = int(m.group(3)) * unit, int(m.group(4)) * unit
            rest = m.group(7)
            params = dict(re.findall(r'(\w+)=(\S+)', rest.split('"', 1)[0]))
            nets = re.findall(r'"([^"]*)"', rest)
            if len(nets) < 3:
                raise ValueError(f"{path}:{lineno}: a device with fewer than two terminals")
            try:
                l = float(params["l"]) * unit if "l" in params else 0.0
                if "w" in params:
                    w = float(params["w"]) * unit
                else:
                    mw = re.search(r"_(\d+)p(\d+)$", model)
                    w = float(f"{mw.group(1)}.{mw.group(2)}") if mw else 0.0
            except ValueError:
                raise ValueError(f"{path}:{lineno}: a size does not read as a number") from None
            # nets[0] is the substrate; then the gate (or body), then the other terminals
            devs.append(Device(model, x, y, w, l, nets[1], tuple(nets[2:])))
    if not devs:
        raise ValueError(f"{path}: no devices")
    return devs


def centroid(devs):
    """W.L-weighted centroid (x, y) of a list of devices (Device or (x, y, w, l) tuples).

    Raises ValueError on an empty list or a zero total weight."""
    if len(devs) == 0:
        raise ValueError("no devices: no centroid")
    a = np.array([(d[1], d[2], d[3], d[4]) if isinstance(d, Device) else d for d in devs],
                 dtype=float)
    wt = a[:, 2] * a[:, 3]
    if not np.all(np.isfinite(a)) or wt.sum() <= 0:
        raise ValueError("devices without area or with non-finite positions")
    return float((a[:, 0] * wt).sum() / wt.sum()), float((a[:, 1] * wt).sum() / wt.sum())


def separation(a, b):
    """Distance between the W.L-weighted centroids of two groups of devices, um."""
    (xa, ya), (xb, yb) = centroid(a), centroid(b)
    return float(np.hypot(xa - xb, ya - yb))


def offset(group, whole):
    """Distance of a group's centroid from the centroid of a whole (e.g. an array), um."""
    return separation(group, whole)
