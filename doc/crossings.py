#!/usr/bin/env python3
"""Writes doc/crossings.md: the benches' figures at the crossed corners against the rows' limits.

`make crossings` runs the benches op, cm, trim, loop, startup, comparator, step, cal, trial and psrr through
`signoff sim signoff/crossings.toml BENCH --corner NAME --samples 0 [--at code=N]` at each corner
that signoff/crossings.toml adds to the specification's three, one run a folder:
build/crossings/CORNER/BENCH (or BENCH_cN), with what signoff printed beside it in the same name
and .txt, and build/crossings/run.txt (start, end, commit). This script then reads:

  the rows      every [[spec]] of signoff/llatune.limits.toml and signoff/llatune.toml whose
                figure one of those benches prints, but for rows that the specification bounds at
                the typical corner alone (corners = ["tt"]); their limits as the files give them
  the corners   the [[corner]] entries of signoff/crossings.toml
  each run      signoff's line for it in the .txt (a run that signoff voided, or whose line is
                absent, is "run failed"; one with no .txt is "not run"), and the figures that it
                printed, "name = number", in the logs of its one point folder
                (spec/BENCH/POINT/run.log, post.log, command.log), read as signoff reads them

and writes one table line for each corner, row and code: the figure (the worst where it was
printed more than once), the row's limit, and whether it holds; then the supply current (the cal
bench's idd_ua at the supply row's codes) at the specification's corners and the crossed ones.
A figure that was not printed, or printed with no number, is "missing"; a figure of a run that failed or was not run is neither
met nor a zero: every such line counts as a miss, as does a figure beyond its limit. A value at
its limit holds. Exits 1 when any line is not met, 2 when it can't write the table.

usage: doc/crossings.py [--runs build/crossings] [--out doc/crossings.md]
"""
import argparse
import datetime
import math
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ("op", "cm", "trim", "loop", "startup", "comparator", "step", "cal", "trial", "psrr")
LIMITS_FILE = "signoff/llatune.limits.toml"
ROW_FILES = (LIMITS_FILE, "signoff/llatune.toml")
CORNER_FILE = "signoff/crossings.toml"
LOGS = ("run.log", "post.log", "command.log")
# the supply current (design review R35): the cal bench's idd_ua at these codes, at the
# specification's corners and the crossed ones; the codes are the supply row's
SUPPLY_CODES = (0, 341, 512, 682, 1023)
SUPPLY_FIGURE = "idd_ua"

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
# a printed figure, as signoff reads one: "name = value", perhaps after an ngspice vector's plot
VALUE = re.compile(r"\s*(?:(?:const|[a-z]+\d+)\.)?([A-Za-z_]\w*)\s*=\s*(\S*)(.*)")
FAILED = re.compile(r"\s*(?:error: measure\s+(\S+)|\.?meas(?:ure)?\s+\w+\s+(\S+).*failed!)", re.I)
# signoff sim's line for a run that gave figures: "name=value, ..." (", and N more" when long)
FIGURE_LIST = re.compile(r"\w+=\S+(?:, \w+=\S+)*(?: and \d+ more)?")

MET, MISSED, MISSING, NOT_RUN, FAILED_RUN = "met", "missed", "missing", "not run", "run failed"


# ---------------------------------------------------------------- rows and corners

def load_toml(path):
    with open(path, "rb") as fh:
        return tomllib.load(fh)


def load_rows(root=ROOT):
    """The rows that the crossings judge, in the files' order: (row, codes) with codes a list of
    the row's input codes, or [None] for a row with none."""
    chosen = []
    for name in ROW_FILES:
        for row in load_toml(Path(root) / name).get("spec", []):
            bench = row.get("figure", "").partition(".")[0]
            if bench not in BENCHES or row.get("corners") == ["tt"]:
                continue
            at = dict(row.get("at", {}))
            codes = at.pop("code", None)
            # a row that sign-off runs at both supply and temperature ends is judged here at each
            # crossed corner's own supply and temperature
            at.pop("vdd", None)
            at.pop("temp", None)
            if at:
                raise SystemExit(f"crossings.py: row {row['name']} sets {', '.join(at)}, which the "
                                 "crossings runs don't: give it its own runs first")
            codes = codes if isinstance(codes, list) else [codes]
            chosen.append((row, [None if c is None else int(c) for c in codes]))
    if not chosen:
        raise SystemExit("crossings.py: no row found in " + ", ".join(ROW_FILES))
    return chosen


def typical_only(root=ROOT):
    """The rows of those benches that the specification bounds at the typical corner alone."""
    return [row["name"] for name in ROW_FILES for row in load_toml(Path(root) / name).get("spec", [])
            if row.get("figure", "").partition(".")[0] in BENCHES and row.get("corners") == ["tt"]]


def load_corners(root=ROOT):
    corners = load_toml(Path(root) / CORNER_FILE).get("corner", [])
    if not corners:
        raise SystemExit(f"crossings.py: {CORNER_FILE} adds no [[corner]]")
    return corners


# ---------------------------------------------------------------- runs

@dataclass
class Run:
    folder: str                     # build/crossings/CORNER/BENCH[_cN], as the table names it
    status: str = NOT_RUN           # "ok", NOT_RUN or FAILED_RUN
    why: str = ""
    date: str = ""                  # when signoff's output was last written, UTC
    figures: dict = field(default_factory=dict)


def run_name(bench, code):
    return bench if code is None else f"{bench}_c{code}"


def read_figures(text, figures=None):
    """{name in lower case: [values]} of the lines 'name = value'; nan where a line has no number
    or a measure failed."""
    figures = {} if figures is None else figures
    for line in text.split("\n"):
        failed = FAILED.match(line)
        if failed:
            figures.setdefault((failed[1] or failed[2]).lower(), []).append(math.nan)
            continue
        m = VALUE.match(line)
        if m and m[3].strip() != "bytes.":
            real = re.fullmatch(rf"({NUMBER})(,-?0\.0*e\+00)?", m[2])
            figures.setdefault(m[1].lower(), []).append(float(real[1]) if real else math.nan)
    return figures


def read_run(runs, corner, bench, code):
    """The run of BENCH at CORNER (and CODE) under the folder runs."""
    runs = Path(runs)
    name = run_name(bench, code)
    out, txt = runs / corner / name, runs / corner / f"{name}.txt"
    run = Run(folder=str(out))
    if not txt.is_file():
        run.why = f"no {txt.name}: the run was not started"
        return run
    run.date = datetime.datetime.fromtimestamp(txt.stat().st_mtime, datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    printed = txt.read_text(errors="replace")
    line = re.search(rf"(?m)^{re.escape(bench)} {re.escape(corner)}(?: \S+)*?: (.*)$", printed)
    run.status = FAILED_RUN
    if not line:
        last = [ln for ln in printed.strip().split("\n") if ln.strip() and not ln.startswith("exit status")]
        run.why = "signoff printed no line for the run" + (f": {last[-1][:160]}" if last else "")
        return run
    if not FIGURE_LIST.fullmatch(line[1].strip()):
        run.why = f"signoff: {line[1].strip()[:200]}"
        return run
    points = sorted(p for p in (out / "spec" / bench).glob("*") if p.is_dir()) if (out / "spec" / bench).is_dir() else []
    if len(points) != 1:
        run.why = f"{len(points)} point folders under {name}/spec/{bench}, not one"
        return run
    for log in LOGS:
        if (points[0] / log).is_file():
            read_figures((points[0] / log).read_text(errors="replace"), run.figures)
    run.status = "ok"
    return run


# ---------------------------------------------------------------- judging

def limit_text(row):
    unit = row.get("unit", "")
    if "min" in row and "max" in row:
        text = f"{row['min']:g} to {row['max']:g} {unit}"
    elif "min" in row:
        text = f">= {row['min']:g} {unit}"
    else:
        text = f"<= {row['max']:g} {unit}"
    return text.strip() + " (stretch)" * bool(row.get("stretch"))


def margin(row, value):
    """How far inside the row's limits the value lies (negative beyond them)."""
    sides = [value - row["min"]] if "min" in row else []
    sides += [row["max"] - value] if "max" in row else []
    return min(sides)


def judge(row, run):
    """(value text, verdict) of the row's figure in this run. Only MET holds."""
    if run.status != "ok":
        return "—", run.status
    quantity = row["figure"].partition(".")[2].lower()
    values = run.figures.get(quantity)
    if not values or not all(math.isfinite(v) for v in values):
        return "—", MISSING
    worst = min(values, key=lambda v: margin(row, v))
    return f"{worst:.4g}", MET if margin(row, worst) >= 0 else MISSED


# ---------------------------------------------------------------- the supply current

def supply_corners(root=ROOT):
    """The specification's corners, then the crossed ones."""
    return load_toml(Path(root) / LIMITS_FILE).get("corner", []) + load_corners(root)


def supply_header():
    """The supply current table's heading and rule lines."""
    return ["| corner | conditions | " + " | ".join(f"code {c} (uA)" for c in SUPPLY_CODES)
            + " | least (uA) | mean (uA) | most (uA) |",
            "|---|---|" + "---|" * (len(SUPPLY_CODES) + 3)]


def supply_table(runs, root=ROOT):
    """(lines of the supply current's table, figures read, figures not read): one line a corner,
    the cal bench's idd_ua at each code, then the least, the mean and the most of the five; a
    corner with a figure not read has no least, mean or most."""
    lines, read, unread = [], 0, 0
    for corner in supply_corners(root):
        cells, vals = [], []
        for code in SUPPLY_CODES:
            run = read_run(runs, corner["name"], "cal", code)
            v = run.figures.get(SUPPLY_FIGURE, []) if run.status == "ok" else []
            if v and all(math.isfinite(x) for x in v):
                vals.append(max(v))
                cells.append(f"{max(v):.1f}")
            else:
                cells.append(run.status if run.status != "ok" else MISSING)
        read += len(vals)
        unread += len(SUPPLY_CODES) - len(vals)
        whole = len(vals) == len(SUPPLY_CODES)
        summary = [f"{min(vals):.1f}", f"{sum(vals) / len(vals):.1f}", f"{max(vals):.1f}"] if whole else ["—"] * 3
        lines.append(f"| {corner['name']} | {corner_text(corner)} | " + " | ".join(cells + summary) + " |")
    return lines, read, unread


# ---------------------------------------------------------------- the table

def corner_text(corner):
    return (f"{corner['process']}, {corner['vdd']:g} V, {corner['temp']:g} C, "
            f"res {corner.get('res', 'typ')}, cap {corner.get('cap', 'typ')}")


def build_table(runs, root=ROOT):
    """(lines of the table, {corner: [met, not met]}, [notes on the runs that failed])."""
    rows, corners = load_rows(root), load_corners(root)
    lines, counts, notes, seen = [], {}, [], {}
    order = []                      # (bench, code, row): bench by bench as they run, codes rising
    for bench in BENCHES:
        codes = sorted({c for row, cs in rows if row["figure"].startswith(bench + ".") for c in cs},
                       key=lambda c: -1 if c is None else c)
        order += [(bench, code, row) for code in codes for row, cs in rows
                  if row["figure"].startswith(bench + ".") and code in cs]
    for corner in corners:
        cname = corner["name"]
        counts[cname] = [0, 0]
        for bench, code, row in order:
            key = (cname, bench, code)
            if key not in seen:
                seen[key] = read_run(runs, cname, bench, code)
                if seen[key].status != "ok":
                    notes.append(f"`{seen[key].folder}`: {seen[key].status}, {seen[key].why}")
            run = seen[key]
            value, verdict = judge(row, run)
            counts[cname][verdict != MET] += 1
            where = f"`{run.folder}`" + (f", {run.date}" if run.date else "")
            lines.append(f"| {cname} | {bench}" + (f" {code}" if code is not None else "")
                         + f" | {row['name']} | {row['figure']} | {value} {row.get('unit', '')}".rstrip()
                         + f" | {limit_text(row)} | {verdict} | {where} |")
    return lines, counts, notes


def render(runs, root=ROOT):
    runs = Path(runs)
    lines, counts, notes = build_table(runs, root)
    stamp = (runs / "run.txt").read_text().strip().split("\n") if (runs / "run.txt").is_file() else ["no run.txt"]
    stamp = [s.strip() for s in stamp if s.strip()]
    out = [
        "# llatune at crossed corners",
        "",
        "Generated by `doc/crossings.py` (`make crossings`, which runs the benches and then "
        "`build/venv/bin/python doc/crossings.py --runs build/crossings --out doc/crossings.md`); "
        "do not edit by hand.",
        "",
        f"Runs: `{runs}/` (" + "; ".join(stamp) + "). "
        "Each run is `signoff sim signoff/crossings.toml BENCH --corner CORNER --samples 0` "
        "(with `--at code=N` where the bench's rows set codes), on the extracted core (the op "
        "bench on its schematic blocks, as in signoff/llatune.toml). Not a sign-off: the "
        "specification's corners are tt, ss and ff; these are its extremes crossed. Rows that "
        "sign-off runs at both supply ends and both temperature ends are judged here at each "
        "corner's own supply and temperature.",
        "",
        "Every run is the nominal one, with no mismatch: the rows with samples ("
        + ", ".join(row["name"] for row, _ in load_rows(root) if row.get("samples"))
        + ") are judged here on that run alone. Rows that the specification bounds at the typical "
        "corner only are left out (" + (", ".join(typical_only(root)) or "none") + "). A figure "
        "that a run did not print is \"missing\", one of a run that failed or was not started is "
        "\"run failed\" or \"not run\"; each counts as not met.",
        "",
        "| corner | conditions | met | not met |",
        "|---|---|---|---|",
    ]
    for corner in load_corners(root):
        met, bad = counts[corner["name"]]
        out.append(f"| {corner['name']} | {corner_text(corner)} | {met} | {bad} |")
    out += ["", "| corner | bench, code | row | figure | value | limit | holds | run |",
            "|---|---|---|---|---|---|---|---|", *lines]
    supply, read, unread = supply_table(runs, root)
    out += ["", "## Supply current", "",
            "The cal bench's `idd_ua` (current from VDD and into the ladder from VREFH, after trim) "
            "at each code of the supply row, at the specification's corners and the crossed ones: "
            "`build/crossings/CORNER/cal_cN`, the same nominal runs (design review R35). The "
            "specification bounds it at typical only (500 uA, row supply_current); the least, mean "
            "and most of the five codes are given for the datasheet. A figure not read counts as "
            "not met.", "", *supply_header(), *supply]
    counts = dict(counts)
    counts["supply current"] = [read, unread]
    if notes:
        out += ["", "Runs that gave no figures:", ""] + [f"- {n}" for n in notes]
    return "\n".join(out) + "\n", counts


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--runs", default="build/crossings", help="the runs' folder (default build/crossings)")
    ap.add_argument("--out", default="doc/crossings.md")
    args = ap.parse_args(argv)
    if not Path(args.runs).is_dir():
        print(f"crossings.py: no folder {args.runs}: `make crossings` makes it", file=sys.stderr)
        return 2
    text, counts = render(args.runs)
    Path(args.out).write_text(text)
    bad = sum(c[1] for c in counts.values())
    total = sum(sum(c) for c in counts.values())
    print(f"crossings.py: {args.out}: {total - bad} of {total} figures met, {bad} not met "
          "(missed, missing, failed or not run)")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
