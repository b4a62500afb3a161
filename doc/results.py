#!/usr/bin/env python3
"""Writes the README's table of results from a signoff run.

Reads build/signoff/llatune/spec/values.csv and build/signoff/llatune_core/spec/values.csv (every
figure that `signoff run signoff/llatune.toml` and `signoff run signoff/llatune_core.toml` judged:
row, where, value, unit, netlist) and the rows' limits from the two configurations and their
locked limits files, and replaces the text between the README's markers
"<!-- results: begin -->" and "<!-- results: end -->" with one table line per row: its limit and,
at each corner, the worst figure (the one nearest its limit or past it) with the number of values,
whether the row is met, missed or not measured, and the netlist column as signoff wrote it. The
runs are named by the text given with --run. Each corner's column names its supply, temperature
and passives as the locked limits files set them (the two configurations must agree); a row whose
bench runs at another condition says so beside its name: a row's `at` temperature or supply, a
bench with no corners (`no_corners`), or a bench that sets its own temperatures (OWN_CONDITIONS).

usage: doc/results.py --run "signoff runs that ended 2026-12-25 08:40 UTC on 1234567" [--readme README.md]
"""
import argparse
import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BEGIN, END = "<!-- results: begin -->", "<!-- results: end -->"
CORNERS = ("tt", "ss", "ff")


CONFIGS = ("llatune", "llatune_core")

# Rows whose bench sets a condition of its own that no `at` shows (the bench's docstring says it).
OWN_CONDITIONS = {
    "drift": "trimmed at -40 C, read at 85 C, and the other way",
}


def corners():
    """Each corner's conditions from the locked limits files: name -> header text. The
    configurations must set the same corners."""
    seen = {}
    for name in CONFIGS:
        with open(ROOT / f"signoff/{name}.limits.toml", "rb") as fh:
            for c in tomllib.load(fh).get("corner", []):
                key = (c.get("process"), c.get("vdd"), c.get("temp"), c.get("res"), c.get("cap"))
                if seen.setdefault(c["name"], key) != key:
                    sys.exit(f"results.py: corner {c['name']} differs between the configurations: "
                             f"{seen[c['name']]} and {key} in signoff/{name}.limits.toml")
    out = {}
    for n in CORNERS:
        if n not in seen:
            sys.exit(f"results.py: no corner {n} in the limits files")
        _, vdd, temp, res, cap = seen[n]
        text = f"{n}: {vdd:g} V, {temp:g} C"
        if res and res == cap:
            text += f", res and cap {res}"
        else:
            text += "".join(f", {k} {v}" for k, v in (("res", res), ("cap", cap)) if v)
        out[n] = text
    return out


def no_corner_benches():
    """Benches that run without the analog corners (`no_corners`)."""
    out = set()
    for name in CONFIGS:
        with open(ROOT / f"signoff/{name}.toml", "rb") as fh:
            for b in tomllib.load(fh).get("bench", []):
                if b.get("no_corners"):
                    out.add(b["name"])
    return out


def row_label(spec, free):
    """The row's name and, in brackets, any condition of its own (see the module's docstring)."""
    def val(v, unit=""):
        vs = v if isinstance(v, list) else [v]
        return " and ".join(f"{x:g}" if isinstance(x, (int, float)) else str(x) for x in vs) + unit

    notes = []
    at = spec.get("at", {})
    if "temp" in at:
        notes.append(f"at {val(at['temp'], ' C')}")
    if "vdd" in at:
        notes.append(f"at {val(at['vdd'], ' V')}")
    notes += [f"{k} = {val(v)}" for k, v in at.items() if k not in ("code", "temp", "vdd")]
    if spec["figure"].split(".")[0] in free:
        notes.append("no analog corner")
    if spec["name"] in OWN_CONDITIONS:
        notes.append(OWN_CONDITIONS[spec["name"]])
    return spec["name"] + (f" ({'; '.join(notes)})" if notes else "")


def rows():
    out = []
    for name in CONFIGS:
        for f in (f"signoff/{name}.limits.toml", f"signoff/{name}.toml"):
            with open(ROOT / f, "rb") as fh:
                out += tomllib.load(fh).get("spec", [])
    return out


def margin(spec, v):
    """Distance inside the limits (negative when outside)."""
    m = []
    if "min" in spec:
        m.append(v - spec["min"])
    if "max" in spec:
        m.append(spec["max"] - v)
    return min(m)


def limit_text(spec):
    u = spec.get("unit", "")
    if "min" in spec and "max" in spec:
        return f"{spec['min']:g} to {spec['max']:g} {u}".strip()
    if "min" in spec:
        return f">= {spec['min']:g} {u}".strip()
    return f"<= {spec['max']:g} {u}".strip()


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--run", required=True)
    ap.add_argument("--readme", default=str(ROOT / "README.md"))
    a = ap.parse_args()
    vals, nets = {}, {}
    for name in CONFIGS:
        path = ROOT / "build/signoff" / name / "spec/values.csv"
        if not path.is_file():
            sys.exit(f"results.py: {path} not found: run signoff run signoff/{name}.toml first")
        with open(path, newline="") as fh:
            for r in csv.DictReader(fh):
                corner = r["where"].split()[0]
                try:
                    v = float(r["value"])
                except ValueError:
                    sys.exit(f"results.py: unreadable value {r['value']!r} for {r['row']}")
                vals.setdefault(r["row"], {}).setdefault(corner, []).append(v)
                nets.setdefault(r["row"], set()).add(r["netlist"])
    heads, free = corners(), no_corner_benches()
    lines = [f"Figures of the {a.run} (`signoff run signoff/llatune.toml` and "
             "`signoff run signoff/llatune_core.toml`); at each corner the worst value and, in "
             "brackets, how many were judged; the netlist column as signoff wrote it. Each "
             "corner's column names its supply and temperature (and res_high_po and MIM where "
             "they are not typical) as the locked limits file sets them; a row run at another "
             "condition names it beside the row.", "",
             "| row | limit | " + " | ".join(heads[c] for c in CORNERS) + " | status | netlist |",
             "|---|---|---|---|---|---|---|"]
    for spec in rows():
        name = spec["name"]
        cells, status = [], "met"
        got = vals.get(name, {})
        for c in CORNERS:
            vs = got.get(c)
            if not vs:
                cells.append("—")
                continue
            w = min(vs, key=lambda v: margin(spec, v))
            cells.append(f"{w:.4g} ({len(vs)})")
            if margin(spec, w) < 0:
                status = "missed"
        if not got:
            status = "not measured"
        if spec.get("stretch"):
            status += " (stretch)"
        net = ", ".join(sorted(nets.get(name, ()))) or "—"
        lines.append(f"| {row_label(spec, free)} | {limit_text(spec)} | " + " | ".join(cells)
                     + f" | {status} | {net} |")
    text = Path(a.readme).read_text()
    if BEGIN not in text or END not in text:
        sys.exit("results.py: the README has no results markers")
    head, rest = text.split(BEGIN, 1)
    _, tail = rest.split(END, 1)
    Path(a.readme).write_text(head + BEGIN + "\n" + "\n".join(lines) + "\n" + END + tail)


if __name__ == "__main__":
    main()
