#!/usr/bin/env python3
"""Writes the llatune datasheet (doc/datasheet.md) and its plots (doc/plots/*.png) from the
signoff runs.

Reads what `signoff run signoff/llatune.toml` and `signoff run signoff/llatune_core.toml` leave
under RUNS/llatune/ and RUNS/llatune_core/ (RUNS is build/signoff unless --runs says otherwise):
report.json, spec/values.csv, spec/table.md and the benches' run folders spec/<bench>/<run>/.
The rows' names, limits and corners come from the two configurations and their limits files;
each row must stand in the run's table.md with the same limit, or the run is not the
configuration's and the script stops. The pins come from the top subcircuit in cells/llatune.spice
and the ports of rtl/llatune_cal.sv; the departures from the specification from the list
DEPARTURES below, whose every entry names a heading of doc/failures.md or doc/plan-changes.md
that must exist.

Plots (matplotlib, Agg, 6 x 3.5 in at 100 dpi), each naming the run folders it read:
  loop.png    loop gain and phase at tt, ss and ff, code 512 (loop bench, loop.dat, measure's
              double-injection formula)
  noise.png   output noise density at the three corners, 85 C, and each block's share of the
              integrated noise power (noise bench, noise.dat and post.log)
  psrr.png    VDD to OUT against frequency at the three corners, codes 0, 512 and 1023 (psrr
              bench, psrr.dat and post.log)
  step.png    the 256-code step from code 384 at the three corners (step bench, step.dat)
  trim.png    the start-up trim: OUT, trim code and comparator clock (cal bench, cal.dat, tt,
              code 512, no mismatch)
  model.png   DNL and INL against code over the model bench's seeds (spec/model/<corner>_sample_<N>/
              model.dat: one '#' header line, then columns code vout_v dnl_lsb inl_lsb for codes
              0..1023)

The supply current at every corner comes from `make crossings` (build/crossings/, through
doc/crossings.py's reader), which must have run in the same checkout.

Anything missing (a run folder, a data file, a figure, a row without values, a heading) is named
on stderr and the script exits 1 without writing, or, with --partial, writes the datasheet with a
banner naming what is missing and still exits 1.

usage: build/venv/bin/python doc/datasheet.py [--runs build/signoff] [--out doc] [--partial]
"""
import argparse
import csv
import datetime
import hashlib
import json
import os
import re
import shutil
import subprocess
import sys
import tempfile
import tomllib
from pathlib import Path

import numpy as np

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from measure import middlebrook, read_wrdata  # noqa: E402
import crossings  # noqa: E402  (the supply current's table, read from make crossings' runs)
sys.path.insert(0, str(ROOT / "model"))
from fit import read_params, values  # noqa: E402  (the model bench's own readers)
sys.path.insert(0, str(ROOT / "benches"))
from post_cal import NAMES as CAL_NAMES  # noqa: E402  (cal.dat's columns, as the cal bench writes them)

CORNERS = ("tt", "ss", "ff")
CONFIGS = ("llatune", "llatune_core")
FIGSIZE, DPI = (6.0, 3.5), 100
COLORS = {"tt": "tab:blue", "ss": "tab:green", "ff": "tab:red"}

# Departures from the specification. Each names the document and heading (a '## ' heading or a
# bold paragraph title of Design failures) that holds its cause; the script checks that the
# heading exists. Figures come from the run where a row is named.
DEPARTURES = [
    {
        "title": "Spot noise at 100 kHz above the stretch row",
        "row": "noise_100k",
        "text": "The stretch row asks at most 50 nV/rtHz at 100 kHz. The first stage's mirror, "
                "the feedback divider and the ladder share the noise; the mirror's gm/ID is set by "
                "the pair's headroom at INP = 0.15 V, so it cannot fall, and three attempts each "
                "broke another row; the divider's 2 x 25 kOhm, which the open-loop gain at ff, "
                "85 C, 1.62 V needs, adds to it.",
        "refs": [("failures.md", "Spot noise at 100 kHz over 50 nV/rtHz at ss (stretch row)"),
                 ("failures.md", "noise_100k: three attempts, not adopted"),
                 ("plan-changes.md", "4. The divider at 2 x 25 kOhm")],
    },
    {
        "title": "Supply rejection short of the project's rows at ss and at code 1023",
        "row": "psrr",
        "text": "A VCO's tuning line takes supply ripple as it takes noise; the project asks VDD "
                "to OUT at most -40 dB from 10 kHz to 1 MHz and -30 dB at any frequency to 10 MHz. "
                "The pair's own well and PB's filter take the paths through the well and the bias; "
                "what is left is I7, whose output conductance and gate-drain capacitance reach OUT "
                "where I7 has least room (ss, 1.62 V, code 1023), and a cascode has no room there.",
        "refs": [("failures.md", "What is left at ss, code 1023, is I7 itself"),
                 ("plan-changes.md", "21. Supply rejection: the pair's own well and PB's filter (design review R41 to R44)")],
    },
    {
        "title": "A reset rule for rst_n",
        "row": "release_wait",
        "text": "The specification sets no minimum reset time. rst_n must stay low until at least "
                "20 us after VDD reaches 1.62 V with the references valid: the bias needs up to "
                "10 us to start and the trim DAC's gate line up to 9 us at ss to settle.",
        "refs": [("plan-changes.md", "10. Reset rule for rst_n"),
                 ("failures.md", "6 of 60 seeds trimmed wrong on the drawn core: offsets to -2.86 mV at ss")],
    },
    {
        "title": "An extra step in each trim trial (output ARST)",
        "row": None,
        "text": "The specification's trim opens the loop, ties the inputs to the mid-ladder tap "
                "and turns the nulling device off. The SAR also resets the second stage to the "
                "comparator's trip from each decision to four cycles into the next trial (ARST): "
                "M6's gate to the replica's level G11 for about 70 ns, then OUT servoed to VREFH "
                "through M6's gate by a transconductor with Cc as its Miller capacitor, so that "
                "each trial starts at its trip whatever the last decision was. ARST is a port of "
                "the analog top; VREFH is a port of the core.",
        "refs": [("plan-changes.md", "7. A reset of M6's gate during trim (port ARST)"),
                 ("plan-changes.md", "19. The trial's reset to the trip, in two phases (design review R32, R36, R37)"),
                 ("failures.md", "The SAR read a stale OUT: 3 of 20 seeds outside +-0.4 mV (cal bench, tt)")],
    },
    {
        "title": "A reset synchroniser in the SAR, and five cycles from the loop's closing to done",
        "row": "trim_done",
        "text": "rst_n's release reaches the SAR's state through two flops on CLK, so that a "
                "power-on reset that knows nothing of CLK is safe. To keep DONE within 256 cycles "
                "of RST_N, DONE now rises five cycles after CAL falls instead of seven; Mz still "
                "gets eight cycles before the loop closes.",
        "refs": [("plan-changes.md", "15. A reset synchroniser in the SAR"),
                 ("failures.md", "An asynchronous release of rst_n could end the trim on code 0")],
    },
]

# The analog top's pins (cells/llatune.spice); every pin of the subcircuit must be here.
PIN_TEXT = {
    "VDD": ("supply", "1.62 to 1.98 V"),
    "VSS": ("ground", "0 V"),
    "VREFH": ("reference in", "ladder top, {vrefh} V through at most {rref} ohm; also the comparator's reference"),
    "VREFL": ("reference in", "ladder bottom, {vrefl} V through at most {rref} ohm"),
    "OUT": ("analog out", "2 x the ladder voltage, 0.3 to 1.3 V, into {cload_pf} pF and the varactor bank"),
    "SENSE": ("analog in", "top of the feedback divider: join to OUT at the load"),
    "LD9..LD0": ("digital in", "ladder code, from the SAR's ld[9:0] (0 / VDD)"),
    "TRIM5..TRIM0": ("digital in", "trim DAC code, from the SAR's trim[5:0]"),
    "CAL": ("digital in", "from the SAR: 1 opens the loop for trim"),
    "NULLEN": ("digital in", "from the SAR: 1 biases the nulling device Mz"),
    "ARST": ("digital in", "from the SAR: 1 holds M6's gate at the replica level G11"),
    "CMPCLK": ("digital in", "from the SAR: the comparator's clock"),
    "CMPOUT": ("digital out", "to the SAR's cmp: 1 when OUT is above VREFH at CMPCLK's rise"),
}

# The SAR's ports: which are the IP's user pins and which join the analog top.
PORT_JOIN = {
    "clk": "user pin CLK ({fclk_mhz:g} MHz: the clock the trim is shown at)", "rst_n": "user pin RST_N",
    "d": "user pins D[9:0]",
    "done": "user pin DONE", "cmp": "CMPOUT", "ld": "LD9..LD0", "trim": "TRIM5..TRIM0",
    "cal": "CAL", "nullen": "NULLEN", "cmpclk": "CMPCLK", "arst": "ARST",
}


class Missing:
    """Collects what a run lacks, so that one pass names all of it."""

    def __init__(self):
        self.items = []

    def add(self, what):
        self.items.append(what)
        print(f"datasheet.py: missing: {what}", file=sys.stderr)


MISSING = Missing()


# The runs may lie in another checkout (CI's) or in any folder given by --runs; paths are written
# relative to this checkout, else to the checkout holding the runs, else to the runs folder
# (as RUNS/...), so that the datasheet names no folder of the machine it was made on.
RUNS_DIR, RUNS_TOP = None, None


def rel(p):
    p = Path(p).resolve()
    for base, prefix in ((ROOT, ""), (RUNS_TOP, ""), (RUNS_DIR, "RUNS/")):
        if base is None:
            continue
        try:
            return prefix + str(p.relative_to(base))
        except ValueError:
            pass
    return str(p)


# ---------------------------------------------------------------- configurations and runs

def load_toml(path):
    with open(ROOT / path, "rb") as fh:
        return tomllib.load(fh)


def config_rows(name):
    """The rows of one configuration: its limits file's first, then its own."""
    out = []
    for f in (f"signoff/{name}.limits.toml", f"signoff/{name}.toml"):
        for r in load_toml(f).get("spec", []):
            r = dict(r)
            r["config"] = name
            r["locked"] = f.endswith(".limits.toml")
            out.append(r)
    return out


def corner_params():
    lim = load_toml("signoff/llatune.limits.toml")
    return {c["name"]: c for c in lim["corner"]}


def report_label(run_dir):
    """How a run is named: its folder, the report's own stamps, and the file's."""
    rp = run_dir / "report.json"
    rep = json.loads(rp.read_text())
    stamp = [f"signoff {rep.get('version', '?')}", f"verdict {rep.get('verdict', '?')}"]
    date = rep.get("date") or rep.get("time") or rep.get("started")
    commit = rep.get("commit")
    if date:
        stamp.append(f"date {date}")
    if commit:
        stamp.append(f"commit {commit}")
    if not date and not commit:
        stamp.append("no date or commit in the report")
    mtime = datetime.datetime.fromtimestamp(rp.stat().st_mtime, datetime.timezone.utc)
    sha = hashlib.sha256(rp.read_bytes()).hexdigest()[:12]
    stamp.append(f"report.json written {mtime:%Y-%m-%d %H:%M} UTC, sha256 {sha}")
    return rep, "; ".join(stamp)


def checkout_top(run_dir):
    """The checkout that holds the run folder (within four levels up), or None."""
    top = run_dir.resolve()
    for _ in range(4):
        top = top.parent
        if (top / ".git").exists():
            return top
    return None


def checkout_state(run_dir):
    """The git state of the checkout that holds the run folder, at generation time (its HEAD and
    whether tracked files differ; not its place on this machine)."""
    top = checkout_top(run_dir)
    if top is None:
        return None
    try:
        head = subprocess.run(["git", "-C", str(top), "rev-parse", "--short=7", "HEAD"],
                              capture_output=True, text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "--no-optional-locks", "-C", str(top), "status",
                                "--porcelain", "--untracked-files=no"],
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return None
    n = len(dirty.splitlines()) if dirty else 0
    return f"HEAD {head}" + (f", {n} tracked files changed" if n else ", no tracked file changed")


def read_values(run_dir, config):
    path = run_dir / "spec/values.csv"
    vals = {}
    if not path.is_file():
        MISSING.add(f"{rel(path)} (signoff run signoff/{config}.toml)")
        return vals
    with open(path, newline="") as fh:
        for r in csv.DictReader(fh):
            try:
                v = float(r["value"])
            except ValueError:
                sys.exit(f"datasheet.py: {rel(path)}: unreadable value {r['value']!r} for {r['row']}")
            vals.setdefault(r["row"], []).append((r["where"], v, r["netlist"]))
    return vals


def read_table(run_dir, config):
    """The run's table.md: row text -> (limit text, status text)."""
    path = run_dir / "spec/table.md"
    out = {}
    if not path.is_file():
        MISSING.add(f"{rel(path)} (signoff run signoff/{config}.toml)")
        return out
    for line in path.read_text().splitlines():
        if not line.startswith("| ") or line.startswith("| Row ") or line.startswith("|---"):
            continue
        cells = [c.strip().replace("\\|", "|") for c in re.split(r"(?<!\\)\|", line)[1:-1]]
        if len(cells) != 8:
            sys.exit(f"datasheet.py: {rel(path)}: unparsed line: {line}")
        out[cells[0]] = (cells[1], cells[7])
    return out


def limit_text(spec):
    parts = []
    if "min" in spec:
        parts.append(f"at least {spec['min']:g}")
    if "max" in spec:
        parts.append(f"at most {spec['max']:g}")
    return ", ".join(parts)


from results import margin  # noqa: E402  (distance inside a row's limits, as the README's table)


def folder_of(where):
    """values.csv's 'where' ('ff code=512 sample 7') -> run folder name ('ff_code_512_sample_7')."""
    return where.replace("=", "_").replace(" ", "_")


def core_netlist(folder):
    """Which netlist of the core a run simulated, from the header comments of its cells.spice
    ('* llatune_core, extracted by the project' or '* llatune_buffer' ...)."""
    f = folder / "cells.spice"
    if not f.is_file():
        MISSING.add(f"{rel(f)} (the netlist a run simulated)")
        return "?"
    cells = {}
    with open(f) as fh:
        for line in fh:
            m = re.match(r"^\* (llatune\w*)(, extracted by (.+?))?\s*$", line)
            if m and not cells.get(m.group(1)):
                cells[m.group(1)] = m.group(3)
    if "llatune_core" in cells:
        return f"core extracted (by {cells['llatune_core']})" if cells["llatune_core"] else "core schematic"
    if "llatune_buffer" in cells:
        return "core from the schematic buffer and trim DAC"
    return "no core"


def pending_reason(rep, name):
    for it in rep.get("checks", {}).get("spec", {}).get("items", []):
        if it.get("name") == name:
            return it.get("pending") or it.get("text")
    for n in rep.get("checks", {}).get("spec", {}).get("notes", []):
        if n.startswith(f"stretch row {name},"):
            return n
    return None


def row_table(runs):
    """Every row of both configurations at each of its corners, as markdown lines, plus the
    rows that the run did not meet."""
    lines, unmet = [], []
    for config in CONFIGS:
        run_dir, rep, vals, table = runs[config]
        if not table:
            continue  # its table.md is missing, already named
        for spec in config_rows(config):
            name = spec["name"]
            about = spec.get("about", "")
            lim = limit_text(spec)
            if about not in table:
                MISSING.add(f"row {config}:{name} is not in {rel(run_dir / 'spec/table.md')} "
                            "(the run predates the configuration)")
                continue
            t_lim, status = table[about]
            want = [p.strip() for p in t_lim.split(",")]
            if sorted(want) != sorted(p.strip() for p in lim.split(",")):
                sys.exit(f"datasheet.py: row {name}: the run judged '{t_lim}', the configuration "
                         f"says '{lim}': the run is not this configuration's")
            bench = spec["figure"].split(".")[0]
            unit = spec.get("unit", "")
            kind = "stretch, " if spec.get("stretch") else ""
            kind += "specification" if spec["locked"] else "project"
            corners = spec.get("corners", list(CORNERS))
            got = vals.get(name, [])
            head = f"**{name}** ({kind}): {about}".replace("|", "\\|")
            if not got:
                why = pending_reason(rep, name) or "no values in the run"
                MISSING.add(f"figure {config}:{spec['figure']} (row {name}): {why}")
                lines.append(f"| {head} | all | {lim} {unit} | — | — | 0 | — | {status}: "
                             + why.replace("|", "\\|") + " |")
                unmet.append((name, config, status, why))
                continue
            if "met" not in status.split() or "missed" in status or "not" in status:
                unmet.append((name, config, status, None))
            first = True
            for c in corners:
                at = [(w, v, n) for (w, v, n) in got if w.split()[0] == c]
                if not at:
                    MISSING.add(f"figure {config}:{spec['figure']} at {c} (row {name})")
                    lines.append(f"| {head if first else ''} | {c} | {lim} {unit} | — | — | 0 | — | "
                                 "missing |")
                    first = False
                    continue
                w, v, _ = min(at, key=lambda x: margin(spec, x[1]))
                nets = ", ".join(sorted({n for (_, _, n) in at}))
                folder = run_dir / "spec" / bench / folder_of(w)
                if not folder.is_dir():
                    MISSING.add(f"run folder {rel(folder)} (row {name}, worst at {w})")
                    core = "?"
                else:
                    core = core_netlist(folder)
                m = margin(spec, v)
                if m < 0 and "missed" not in status:
                    sys.exit(f"datasheet.py: row {name} at {c}: {v:g} is outside {lim} but the "
                             f"run's table.md says '{status}': values.csv and table.md disagree")
                run = f"{config}: spec/{bench}/{folder_of(w)}"
                lines.append(f"| {head if first else ''} | {c} | {lim} {unit} | {v:.4g} | "
                             f"{m:+.4g} | {len(at)} | {nets}; {core} | {run}"
                             + (f"; {status}" if first else "") + " |")
                first = False
    return lines, unmet


# ---------------------------------------------------------------- run folders and data files

def need_file(path, what):
    if not Path(path).is_file():
        MISSING.add(f"{rel(path)} ({what})")
        return False
    return True


def post_figures(path):
    """name = number lines of a post.log or command.log."""
    out = {}
    for line in Path(path).read_text().splitlines():
        m = re.match(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if m:
            out[m.group(1)] = float(m.group(2))
    return out


def footer(fig, text):
    fig.text(0.005, 0.005, text, fontsize=5.5, color="0.35", ha="left", va="bottom")


def save(fig, path):
    fig.savefig(path, dpi=DPI)
    plt.close(fig)


def plot_loop(run_dir, out):
    folders = [run_dir / "spec/loop" / f"{c}_code_512" for c in CORNERS]
    if not all([need_file(f / "loop.dat", "loop bench, code 512") for f in folders]):
        return None
    fig, (ax1, ax2) = plt.subplots(2, 1, figsize=FIGSIZE, sharex=True)
    notes = []
    for c, f in zip(CORNERS, folders):
        fr, y = read_wrdata(f / "loop.dat", ncols=3)
        if y.shape[0] != 4:
            sys.exit(f"datasheet.py: {rel(f / 'loop.dat')}: {y.shape[0]} vectors, expected 4")
        vx, vy, ix, iy = y
        t = middlebrook(-vy / vx, iy / ix)
        ax1.semilogx(fr, 20 * np.log10(np.abs(t)), color=COLORS[c], label=c)
        ax2.semilogx(fr, np.degrees(np.unwrap(np.angle(t))), color=COLORS[c])
        if need_file(f / "post.log", "loop bench's figures"):
            p = post_figures(f / "post.log")
            if "pm_deg" not in p or "fu_mhz" not in p:
                MISSING.add(f"pm_deg or fu_mhz in {rel(f / 'post.log')}")
            else:
                notes.append(f"{c}: fu {p['fu_mhz']:.2f} MHz, PM {p['pm_deg']:.1f} deg")
    ax1.axhline(0, color="0.6", lw=0.6)
    ax2.axhline(-180, color="0.6", lw=0.6)
    ax1.set_ylabel("|T| (dB)")
    ax2.set_ylabel("phase of T (deg)")
    ax2.set_xlabel("frequency (Hz)")
    ax1.legend(fontsize=7, loc="lower left")
    ax1.set_title("Loop gain T, code 512 (" + "; ".join(notes) + ")", fontsize=7.5)
    for a in (ax1, ax2):
        a.grid(True, which="both", lw=0.3)
        a.tick_params(labelsize=7)
        a.yaxis.label.set_size(8)
    ax2.xaxis.label.set_size(8)
    src = "llatune, bench loop, spec/loop/{tt,ss,ff}_code_512/loop.dat"
    footer(fig, src)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    save(fig, out / "loop.png")
    return src, notes


def block_shares(post_log, tag="share"):
    """{block: percent} from the noise bench's share_<block>_pct (over the band) or
    share100k_<block>_pct (at 100 kHz) figures."""
    shares = {}
    for line in Path(post_log).read_text().splitlines():
        m = re.match(rf"^{tag}_([a-z0-9_]+)_pct = ([0-9.]+)$", line)
        if m:
            shares[m.group(1).replace("_", " ")] = float(m.group(2))
    return shares


def plot_psrr(run_dir, out):
    codes = (0, 512, 1023)
    folders = {(c, k): run_dir / "spec/psrr" / f"{c}_code_{k}" for c in CORNERS for k in codes}
    if not all([need_file(f / "psrr.dat", "psrr bench") for f in folders.values()]):
        return None
    fig, ax = plt.subplots(1, 1, figsize=FIGSIZE)
    figs = {}
    for (c, k), f in folders.items():
        fr, y = read_wrdata(f / "psrr.dat", ncols=3)
        if y.shape[0] != 3:
            sys.exit(f"datasheet.py: {rel(f / 'psrr.dat')}: {y.shape[0]} vectors, expected 3")
        ax.semilogx(fr, 20 * np.log10(np.abs(y[0])), color=COLORS[c],
                    ls={0: ":", 512: "-", 1023: "--"}[k], lw=0.9, label=f"{c}, code {k}")
        if need_file(f / "post.log", "psrr bench's figures"):
            figs[(c, k)] = post_figures(f / "post.log")
            if "worst_db" not in figs[(c, k)] or "peak_db" not in figs[(c, k)]:
                MISSING.add(f"worst_db or peak_db in {rel(f / 'post.log')}")
    ax.axhline(-40, color="0.6", lw=0.6, ls="--")
    ax.axhline(-30, color="0.6", lw=0.6, ls=":")
    ax.axvspan(1e4, 1e6, color="0.93", zorder=0)
    ax.set_xlabel("frequency (Hz)", fontsize=8)
    ax.set_ylabel("VDD to OUT (dB)", fontsize=8)
    ax.legend(fontsize=6, ncol=3, loc="upper left")
    ax.grid(True, which="both", lw=0.3)
    ax.tick_params(labelsize=7)
    ax.set_title("Supply to output gain, whole chain (rows: -40 dB over 10 kHz to 1 MHz, "
                 "-30 dB peak)", fontsize=7.5)
    src = "llatune, bench psrr, spec/psrr/{tt,ss,ff}_code_{0,512,1023}/psrr.dat"
    footer(fig, src)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    save(fig, out / "psrr.png")
    return src, figs


def plot_noise(run_dir, out):
    folders = [run_dir / "spec/noise" / f"{c}_code_512_temp_85" for c in CORNERS]
    ok = all([need_file(f / "noise.dat", "noise bench, code 512, 85 C") for f in folders])
    ok = all([need_file(f / "post.log", "noise bench's figures and block shares") for f in folders]) and ok
    if not ok:
        return None
    fig, (ax1, ax2) = plt.subplots(1, 2, figsize=FIGSIZE, gridspec_kw={"width_ratios": [1.5, 1]})
    shares, figs = {}, {}
    for c, f in zip(CORNERS, folders):
        fr, y = read_wrdata(f / "noise.dat", ncols=2)
        ax1.semilogx(fr, y[0] * 1e9, color=COLORS[c], label=c)
        shares[c] = block_shares(f / "post.log")
        shares[c + " 100k"] = block_shares(f / "post.log", "share100k")
        figs[c] = post_figures(f / "post.log")
        if not shares[c] or not shares[c + " 100k"]:
            MISSING.add(f"block shares (share_<block>_pct, share100k_<block>_pct) in {rel(f / 'post.log')}")
        if "vn_uvrms" not in figs[c] or "vn100k_nv" not in figs[c]:
            MISSING.add(f"vn_uvrms or vn100k_nv in {rel(f / 'post.log')}")
    ax1.axvline(1e5, color="0.6", lw=0.6)
    ax1.axhline(50, color="0.6", lw=0.6, ls="--")
    ax1.set_xlabel("frequency (Hz)", fontsize=8)
    ax1.set_ylabel("output noise (nV/rtHz)", fontsize=8)
    ax1.legend(fontsize=7)
    ax1.grid(True, which="both", lw=0.3)
    ax1.tick_params(labelsize=7)
    ax1.set_title("Output noise density, code 512, 85 C", fontsize=7.5)
    band = {c: shares[c] for c in CORNERS}
    blocks = sorted({b for s in band.values() for b in s if max(v.get(b, 0.0) for v in band.values()) >= 0.5},
                    key=lambda b: -max(s.get(b, 0.0) for s in band.values()))
    yy = np.arange(len(blocks))
    h = 0.8 / len(CORNERS)
    for k, c in enumerate(CORNERS):
        ax2.barh(yy + (k - 1) * h, [shares[c].get(b, 0.0) for b in blocks], height=h,
                 color=COLORS[c], label=c)
    ax2.set_yticks(yy, blocks, fontsize=7)
    ax2.invert_yaxis()
    ax2.set_xlabel("share of the noise power,\n10 kHz to 1 MHz (%)", fontsize=7.5)
    ax2.tick_params(labelsize=7)
    ax2.grid(True, axis="x", lw=0.3)
    src = "llatune, bench noise, spec/noise/{tt,ss,ff}_code_512_temp_85/noise.dat and post.log"
    footer(fig, src)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    save(fig, out / "noise.png")
    return src, shares, figs


def plot_step(run_dir, out):
    folders = [run_dir / "spec/step" / f"{c}_code_384" for c in CORNERS]
    if not all([need_file(f / "step.dat", "step bench, code 384") for f in folders]):
        return None
    fig, (ax1, ax2) = plt.subplots(1, 2, figsize=FIGSIZE)
    settle = {}
    for c, f in zip(CORNERS, folders):
        t, y = read_wrdata(f / "step.dat", ncols=2)
        v = y[0]
        ax1.plot(t * 1e6, v, color=COLORS[c], label=c, lw=0.9)
        # after the up edge at 1 us: the error from the level just before the down edge at 6 us
        sel = (t >= 0.9e-6) & (t <= 3.0e-6)
        vf = np.interp(6e-6 - 10e-9, t, v)
        ax2.plot((t[sel] - 1e-6) * 1e9, (v[sel] - vf) * 1e3, color=COLORS[c], lw=0.9)
        if need_file(f / "post.log", "step bench's figures"):
            p = post_figures(f / "post.log")
            if "settle_up_ns" not in p:
                MISSING.add(f"settle_up_ns in {rel(f / 'post.log')}")
            else:
                settle[c] = p
    for s in (1, -1):
        ax2.axhline(s, color="0.5", lw=0.6, ls="--")
    ax2.set_ylim(-5, 5)
    ax1.set_xlabel("time (us)", fontsize=8)
    ax1.set_ylabel("OUT (V)", fontsize=8)
    ax2.set_xlabel("time after the up edge (ns)", fontsize=8)
    ax2.set_ylabel("OUT - final (mV), band +-1 mV", fontsize=8)
    ax1.legend(fontsize=7)
    ax1.set_title("Code 384 to 640 at 1 us and back at 6 us", fontsize=7.5)
    ax2.set_title("Settling up: " + ", ".join(f"{c} {p['settle_up_ns']:.0f} ns"
                                               for c, p in settle.items()), fontsize=7.5)
    for a in (ax1, ax2):
        a.grid(True, lw=0.3)
        a.tick_params(labelsize=7)
    src = "llatune, bench step, spec/step/{tt,ss,ff}_code_384/step.dat"
    footer(fig, src)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    save(fig, out / "step.png")
    return src, settle




def plot_trim(run_dir, out):
    f = run_dir / "spec/cal/tt_code_512"
    if not need_file(f / "cal.dat", "cal bench, tt, code 512, no mismatch"):
        return None
    t, y = read_wrdata(f / "cal.dat", ncols=2)
    if y.shape[0] != len(CAL_NAMES):
        sys.exit(f"datasheet.py: {rel(f / 'cal.dat')}: {y.shape[0]} vectors, expected {len(CAL_NAMES)}")
    w = dict(zip(CAL_NAMES, y))
    half = w["vdd"] / 2
    code = sum((w[f"tr{b}"] > half).astype(int) << b for b in range(6))
    us = t * 1e6
    fig, (a1, a2, a3) = plt.subplots(3, 1, figsize=FIGSIZE, sharex=True,
                                     gridspec_kw={"height_ratios": [2, 1.3, 1]})
    a1.plot(us, w["out"], lw=0.7, color="tab:blue", label="OUT")
    a1.plot(us, 2 * w["inp"], lw=0.7, color="0.5", ls="--", label="2 x ladder")
    a1.set_ylabel("V", fontsize=8)
    a1.legend(fontsize=6.5, loc="upper right")
    a2.step(us, code, where="post", lw=0.8, color="tab:purple")
    a2.set_ylabel("trim code", fontsize=8)
    a3.plot(us, w["cmpclk"] / w["vdd"].max(), lw=0.6, color="tab:orange", label="CMPCLK")
    a3.plot(us, w["rstn"] / w["vdd"].max() * 1.1, lw=0.6, color="0.4", label="RST_N")
    a3.plot(us, w["done"] / w["vdd"].max() * 1.2, lw=0.8, color="tab:green", label="DONE")
    a3.set_yticks([])
    a3.legend(fontsize=6, loc="center left", ncol=3)
    a3.set_xlabel("time (us)", fontsize=8)
    p = post_figures(f / "post.log") if need_file(f / "post.log", "cal bench's figures") else {}
    for k in ("trim_code", "offset_mv", "done_cycle", "done_us"):
        if k not in p:
            MISSING.add(f"{k} in {rel(f / 'post.log')}")
    if all(k in p for k in ("trim_code", "offset_mv", "done_cycle")):
        a1.set_title(f"Start-up trim, tt, code 512: trim code {p['trim_code']:.0f}, done at clock "
                     f"{p['done_cycle']:.0f}, offset after trim {p['offset_mv']:+.3f} mV", fontsize=7.5)
    for a in (a1, a2, a3):
        a.grid(True, lw=0.3)
        a.tick_params(labelsize=7)
    src = "llatune, bench cal, spec/cal/tt_code_512/cal.dat"
    footer(fig, src)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    save(fig, out / "trim.png")
    return src, p


def read_model_dat(path):
    lines = Path(path).read_text().splitlines()
    if not lines or not lines[0].startswith("#"):
        sys.exit(f"datasheet.py: {rel(path)}: no '#' header line")
    try:
        a = np.array([[float(x) for x in ln.split()] for ln in lines[1:] if ln.strip()])
    except ValueError:
        sys.exit(f"datasheet.py: {rel(path)}: a line that is not four numbers")
    if a.shape != (1024, 4) or not np.array_equal(a[:, 0], np.arange(1024)):
        sys.exit(f"datasheet.py: {rel(path)}: expected codes 0..1023 in four columns, got {a.shape}")
    return a


def plot_model(run_dir, out, rows):
    spec = next((r for r in rows if r["name"] == "dnl"), None)
    if spec is None:
        sys.exit("datasheet.py: no row dnl in signoff/llatune.limits.toml")
    n = int(spec.get("samples", 0))
    corners = spec.get("corners", list(CORNERS))
    base = run_dir / "spec/model"
    if not base.is_dir():
        MISSING.add(f"run folder {rel(base)} (bench model: the DNL and INL plot)")
        return None
    data = {}
    for c in corners:
        for s in range(1, n + 1):
            f = base / f"{c}_sample_{s}" / "model.dat"
            if need_file(f, f"bench model, {c} sample {s}"):
                data[(c, s)] = read_model_dat(f)
    if len(data) != n * len(corners):
        return None
    fig, (a1, a2) = plt.subplots(2, 1, figsize=FIGSIZE, sharex=True)
    worst = {}
    for col, ax, name in ((2, a1, "DNL"), (3, a2, "INL")):
        stack = np.array([d[:, col] for d in data.values()])
        keys = list(data.keys())
        k = int(np.argmax(np.abs(stack).max(axis=1)))
        worst[name] = (float(np.abs(stack).max()), keys[k])
        codes = np.arange(1024)
        ax.fill_between(codes, stack.min(axis=0), stack.max(axis=0), color="tab:blue", alpha=0.3,
                        lw=0, label=f"range over {len(keys)} runs")
        ax.plot(codes, stack[k], lw=0.5, color="tab:blue",
                label=f"worst: {keys[k][0]} sample {keys[k][1]}")
        for s in (1, -1):
            ax.axhline(s, color="0.5", lw=0.6, ls="--")
        ax.set_ylabel(f"{name} (LSB)", fontsize=8)
        ax.legend(fontsize=6.5, loc="upper right")
        ax.grid(True, lw=0.3)
        ax.tick_params(labelsize=7)
    a2.set_xlabel("code", fontsize=8)
    a1.set_title(f"Model, {n} seeds of ladder mismatch at each of {', '.join(corners)}: "
                 f"largest |DNL| {worst['DNL'][0]:.3f}, |INL| {worst['INL'][0]:.3f} LSB", fontsize=7.5)
    src = f"llatune, bench model, spec/model/{{{','.join(corners)}}}_sample_{{1..{n}}}/model.dat"
    footer(fig, src)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    save(fig, out / "model.png")
    return src, worst


def drift_table(run_dir):
    base = run_dir / "spec/drift"
    spec = next(r for r in config_rows("llatune") if r["name"] == "drift")
    n = int(spec.get("samples", 0))
    rows = []
    for c in spec.get("corners", list(CORNERS)):
        for s in range(1, n + 1):
            f = base / f"{c}_sample_{s}" / "command.log"
            if not need_file(f, f"drift bench, {c} sample {s}"):
                continue
            p = post_figures(f)
            keys = ("code_cold", "code_hot", "drift_cold_to_hot_mv", "drift_hot_to_cold_mv", "offset_mv")
            if not all(k in p for k in keys):
                MISSING.add(f"{', '.join(k for k in keys if k not in p)} in {rel(f)}")
                continue
            rows.append((c, s, *[p[k] for k in keys]))
    return spec, rows


# ---------------------------------------------------------------- pins, headings

def top_pins():
    text = (ROOT / "cells/llatune.spice").read_text()
    m = re.search(r"^\.subckt\s+llatune\s+(.*?)\n(?!\+)", text, re.M | re.S)
    if not m:
        sys.exit("datasheet.py: no '.subckt llatune' in cells/llatune.spice")
    pins = m.group(1).replace("\n+", " ").split()
    # group bus bits: LD9 .. LD0 -> LD9..LD0
    out, i = [], 0
    while i < len(pins):
        mm = re.match(r"^([A-Z]+)(\d+)$", pins[i])
        if mm:
            j = i
            while j + 1 < len(pins) and re.match(rf"^{mm.group(1)}\d+$", pins[j + 1]):
                j += 1
            if j > i:
                out.append(f"{pins[i]}..{pins[j]}")
                i = j + 1
                continue
        out.append(pins[i])
        i += 1
    return out


def rtl_ports():
    text = (ROOT / "rtl/llatune_cal.sv").read_text()
    m = re.search(r"module\s+llatune_cal\s*\((.*?)\);", text, re.S)
    if not m:
        sys.exit("datasheet.py: no 'module llatune_cal (...)' in rtl/llatune_cal.sv")
    ports = []
    for d, w, n in re.findall(r"(input|output)\s+logic\s*(\[[^\]]+\])?\s*(\w+)", m.group(1)):
        ports.append((n, d, w))
    desc = {}
    head = text.split("// Ports")[-1].split("// Sequence")[0]
    for line in head.splitlines():
        mm = re.match(r"^//\s{3}(\w+)(\[[^\]]+\])?\s+(.*)$", line)
        if mm:
            desc[mm.group(1)] = mm.group(3).strip()
        elif desc and re.match(r"^//\s{10,}\S", line):
            last = list(desc)[-1]
            desc[last] += " " + line[2:].strip()
    return ports, desc


def headings(path):
    """'## ' headings and bold paragraph titles of a document, and its title."""
    text = path.read_text()
    title = next((ln[2:].strip() for ln in text.splitlines() if ln.startswith("# ")), path.name)
    hs = {ln[3:].strip() for ln in text.splitlines() if ln.startswith("## ")}
    hs |= {b.rstrip(".") for b in re.findall(r"^\*\*(.+?)\*\*", text, re.M)}
    return title, hs


# ---------------------------------------------------------------- the document

def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--runs", default="build/signoff", help="folder holding llatune/ and llatune_core/")
    ap.add_argument("--out", default="doc", help="where datasheet.md and plots/ go")
    ap.add_argument("--partial", action="store_true",
                    help="write even when something is missing (with a banner); still exits 1")
    a = ap.parse_args()
    runs_dir = Path(a.runs) if Path(a.runs).is_absolute() else ROOT / a.runs
    global RUNS_DIR, RUNS_TOP
    RUNS_DIR, RUNS_TOP = runs_dir.resolve(), checkout_top(runs_dir / "llatune")
    out = Path(a.out) if Path(a.out).is_absolute() else ROOT / a.out
    out.mkdir(parents=True, exist_ok=True)
    # plots are drawn in a scratch folder under build/ and moved only once all is written
    (ROOT / "build").mkdir(exist_ok=True)
    tmp_plots = Path(tempfile.mkdtemp(prefix="datasheet_plots_", dir=ROOT / "build"))
    try:
        generate(a, runs_dir, out, tmp_plots)
    finally:
        shutil.rmtree(tmp_plots, ignore_errors=True)


def printed(path):
    """name = number lines of a command bench's log."""
    if not path.is_file():
        MISSING.add(f"{rel(path)}")
        return {}
    return values(path.read_text())


def model_tables(run_dir):
    """The model's nominal runs (parameters, agreement with the transistors at 16 codes), the
    calibration record of the model (model_cal) and the flow's figures."""
    pars, errs, cals = {}, {}, {}
    for c in CORNERS:
        d = run_dir / "spec" / "model" / c
        pf, ef = d / "params", d / "dc_error.dat"
        if not pf.is_file() or not ef.is_file():
            MISSING.add(f"{rel(pf)} or {rel(ef)} (bench model, {c}, nominal)")
            continue
        pars[c] = read_params(pf)
        errs[c] = np.loadtxt(ef, comments="#")
        cals[c] = printed(run_dir / "spec" / "model_cal" / c / "command.log")
    flow = printed(run_dir / "spec" / "flow" / "tt" / "command.log")
    return pars, errs, cals, flow


def generate(a, runs_dir, out, tmp_plots):

    runs, labels = {}, {}
    for config in CONFIGS:
        rd = runs_dir / config
        if not (rd / "report.json").is_file():
            MISSING.add(f"{rel(rd / 'report.json')} (signoff run signoff/{config}.toml)")
            continue
        rep, labels[config] = report_label(rd)
        runs[config] = (rd, rep, read_values(rd, config), read_table(rd, config))
    if len(runs) != len(CONFIGS):
        sys.exit(f"datasheet.py: {len(MISSING.items)} missing; nothing written")

    rows_main = config_rows("llatune")
    params = corner_params()
    main_dir = runs["llatune"][0]
    core_rep = runs["llatune_core"][1]

    table, unmet = row_table(runs)
    loop = plot_loop(main_dir, tmp_plots)
    noise = plot_noise(main_dir, tmp_plots)
    psrr = plot_psrr(main_dir, tmp_plots)
    step = plot_step(main_dir, tmp_plots)
    trim = plot_trim(main_dir, tmp_plots)
    model = plot_model(main_dir, tmp_plots, rows_main)
    drift_spec, drift_rows = drift_table(main_dir)
    mpars, merrs, mcals, flow = model_tables(main_dir)

    area = core_rep.get("figures", {}).get("llatune_core.area_um2")
    if area is None:
        MISSING.add(f"figure llatune_core.area_um2 in {rel(runs['llatune_core'][0] / 'report.json')}")
    layout_png = ROOT / "doc/llatune_core_layout.png"
    if not layout_png.is_file():
        MISSING.add(f"{rel(layout_png)} (make layout-png)")

    docs = {}
    for fn in ("failures.md", "plan-changes.md"):
        docs[fn] = headings(ROOT / "doc" / fn)
    for d in DEPARTURES:
        for fn, h in d["refs"]:
            if h not in docs[fn][1]:
                MISSING.add(f"heading '{h}' in {docs[fn][0]} (doc/{fn}), named by the departure "
                            f"'{d['title']}'")

    pins = top_pins()
    for p in pins:
        if p not in PIN_TEXT:
            sys.exit(f"datasheet.py: pin {p} of the llatune subcircuit has no line in PIN_TEXT")
    for p in PIN_TEXT:
        if p not in pins:
            sys.exit(f"datasheet.py: PIN_TEXT names {p}, which the llatune subcircuit lacks")
    ports, port_desc = rtl_ports()
    for n, _, _ in ports:
        if n not in PORT_JOIN or n not in port_desc:
            sys.exit(f"datasheet.py: port {n} of llatune_cal has no join or no header description")

    if MISSING.items and not a.partial:
        sys.exit(f"datasheet.py: {len(MISSING.items)} missing (named above); nothing written "
                 "(--partial writes what there is)")

    # ------------------------------------------------ text
    tt = params["tt"]["params"]
    lsb_mv = (tt["vrefh"] - tt["vrefl"]) * 2 / 1024 * 1e3
    # The clock of every trim run: the corners' parameter fclk (the same at each corner). The
    # trim is shown at this clock only; the rules of use allow no other (design review, section
    # 'Review of the drawn core, the model and the datasheet', R19).
    fclks = {k["params"]["fclk"] for k in params.values()}
    if len(fclks) != 1:
        sys.exit(f"datasheet.py: the corners set different fclk ({sorted(fclks)}): the rules of use "
                 "name one clock")
    fclk = fclks.pop()
    fclk_mhz = fclk / 1e6
    trim_us = 256 / fclk * 1e6
    md = []
    w = md.append
    w("# llatune datasheet")
    w("")
    if RUNS_TOP is None:
        where = "the folder given by --runs (RUNS below)"
    else:
        where = (f"`{rel(runs_dir)}` of "
                 + ("this checkout" if RUNS_TOP == ROOT else "another checkout of the project"))
    w(f"Generated by `doc/datasheet.py` (do not edit by hand) from the signoff runs in {where}:")
    for config in CONFIGS:
        w(f"- configuration `signoff/{config}.toml`: `{rel(runs[config][0])}/` ({labels[config]})")
    state = checkout_state(main_dir)
    if state:
        w(f"- the checkout holding those runs, when this file was generated: {state} (this is not "
          "a stamp of the runs)")
    w("")
    w("Every figure below names its configuration, bench and run folder (under `spec/` of the "
      "configuration's run).")
    w("")
    if MISSING.items:
        w("> **INCOMPLETE: written with --partial. Missing:**")
        for m in MISSING.items:
            w(f"> - {m}")
        w("")

    w("## What it is")
    w("")
    w("llatune turns a 10-bit code into a quiet DC voltage for the coarse varactor bank of a "
      "SKY130 VCO; noise on its output is phase noise, so output noise is its main figure. An "
      f"R-2R ladder of poly resistors between VREFL ({tt['vrefl']} V) and VREFH ({tt['vrefh']} V), "
      "each driven from an on-chip reference buffer, feeds a two-stage Miller buffer with a gain "
      "of two, so OUT spans 0.3 V to 1.3 V into 10 pF and the varactor bank. A 6-bit current DAC "
      "in the buffer's first stage cancels the buffer's input offset: at start-up a SAR (RTL) "
      "opens the loop, reads the open-loop output against VREFH with a StrongARM comparator and "
      "sets the trim code in 256 clock cycles, then closes the loop. A beta-multiplier biases it "
      "all. Supply 1.62 V to 1.98 V, -40 C to 85 C.")
    w("")
    w(f"Transfer: OUT = 2 x (VREFL + (VREFH - VREFL) x code / 1024); 1 LSB at OUT = "
      f"{lsb_mv:.3f} mV with the nominal references.")
    w("")
    w("## Pins")
    w("")
    w("The analog top, subcircuit `llatune` (`cells/llatune.spice`), in its port order:")
    w("")
    w("| pin | kind | level, use |")
    w("|---|---|---|")
    fmt = {"vrefh": tt["vrefh"], "vrefl": tt["vrefl"], "rref": tt["rref"],
           "cload_pf": f"{tt['cload'] * 1e12:g}"}
    for p in pins:
        kind, text = PIN_TEXT[p]
        w(f"| {p} | {kind} | {text.format(**fmt)} |")
    w("")
    w("The start-up logic, module `llatune_cal` (`rtl/llatune_cal.sv`), beside it; digital "
      "levels are 0 and VDD:")
    w("")
    w("| port | direction | joins | function (the RTL's header) |")
    w("|---|---|---|---|")
    for n, d, wd in ports:
        w(f"| {n}{wd} | {d} | {PORT_JOIN[n].format(fclk_mhz=fclk_mhz)} | {port_desc[n]} |")
    w("")
    w("Conditions of the runs (the specification's corners):")
    w("")
    w("| corner | process | VDD | temperature | VREFH, VREFL | reference source | load | clock |")
    w("|---|---|---|---|---|---|---|---|")
    for c in CORNERS:
        k = params[c]
        pp = k["params"]
        w(f"| {c} | {k['process']} | {k['vdd']} V | {k['temp']} C | {pp['vrefh']} V, "
          f"{pp['vrefl']} V | {pp['rref']} ohm | {pp['cload'] * 1e12:g} pF + varactor bank | "
          f"{pp['fclk'] / 1e6:g} MHz |")
    w("")

    w("## Rules of use")
    w("")
    w("1. Hold RST_N low until at least 20 us after VDD reaches 1.62 V with VREFH and VREFL "
      "valid. The bias is required to start within 10 us (rows bias_start_1us and "
      "bias_start_100us), and the trim DAC's gate line needs about 9 us at ss (Design failures, "
      "'6 of 60 seeds trimmed wrong on the drawn core'); a trim begun earlier reads a buffer "
      "that is not yet biased.")
    w(f"2. Run CLK at {fclk_mhz:g} MHz from RST_N's rise until DONE. The trim takes 256 rising "
      f"edges ({trim_us:g} us); DONE rises on the 256th. {fclk_mhz:g} MHz is the clock of every "
      "trim run of these signoff runs (the corners' parameter fclk): the trim's accuracy is shown "
      "at that clock only, and no other clock is allowed during a trim. The flow's closure at "
      "50 MHz is timing alone (The start-up logic through the flow).")
    w("3. After DONE the clock may stop: every registered output holds, and LD follows D "
      "without a clock edge.")
    w("4. A new RST_N pulse trims again. RST_N asserts asynchronously: in reset LD is 512 "
      "whatever D is (LD = DONE ? D : 512), and OUT is not valid (the loop is open; held at "
      "VREFH while RST_N is low) until DONE rises again. After a release with the clock stopped the logic stays in the reset state "
      "until the clock runs.")
    w("5. RST_N may rise at any time: its release reaches the SAR's state through two flops on "
      "CLK, so the sequence starts on the third rising edge (Changes to the plan of record, "
      "section 15).")
    w("6. Join SENSE to OUT at the load, so that the feedback divider senses the level the "
      "varactors see.")
    w("")
    cal_row = {r["name"]: r for r in rows_main}
    vals = runs["llatune"][2]
    for nm in ("release_wait", "trim_done"):
        got = vals.get(nm, [])
        if got:
            vs = [v for (_, v, _) in got]
            u = cal_row[nm].get("unit", "")
            w(f"- Row `{nm}` ({cal_row[nm]['about']}): {min(vs):g} to {max(vs):g}"
              f"{' ' + u if u else ''} over {len(vs)} runs of the cal bench "
              "(llatune: spec/cal/*_code_512_sample_*).")
    w("")

    w("## Modes")
    w("")
    w("| mode | when | CAL | NULLEN | ARST | CMPCLK | TRIM | DONE | LD | OUT |")
    w("|---|---|---|---|---|---|---|---|---|---|")
    w("| reset | RST_N low (no clock needed) | 1: loop open, inputs on the mid-ladder tap | 0: Mz "
      "off, X clamped | 1: OUT servoed to VREFH through M6's gate | 0 | 0 | 0 | 512 | at VREFH, "
      "not valid (open loop) |")
    w("| trim | RST_N high, clock running, DONE low (edges counted from RST_N's rise; the first "
      "two release the reset synchroniser) | 1 until edge 251 | 1 from edge 243 | low while "
      "each trial integrates, high from each decision to four cycles into the next | one-cycle "
      "pulse at edges 40i + 41, i = 0..5 | bits 5..0 tried in turn, 40 cycles each | 0, 1 at edge "
      "256 | 512 | not valid |")
    w("| run | DONE high | 0: loop closed | 1 | 0 | 0 | held | 1 | D | 2 x ladder |")
    w("| clock stopped | DONE high, CLK stopped | 0 | 1 | 0 | 0 | held | 1 | D (combinational) | "
      "2 x ladder |")
    w("")
    if trim:
        src, p = trim
        w("![trim transient](plots/trim.png)")
        w("")
        w(f"The start-up trim at tt, code 512, no mismatch ({src}); its post-processing read "
          + ", ".join(f"{k} = {p[k]:g}" for k in ("trim_code", "done_cycle", "offset_mv",
                                                    "release_us", "wait_us", "done_us") if k in p)
          + ".")
        w("")

    w("## Rows at every corner")
    w("")
    w("Each row of both configurations: the specification's rows (locked), the project's own "
      "rows and the drawn core's row. At each corner the worst value (nearest its limit or past "
      "it), its margin to the limit (negative: outside), how many values were judged, the "
      "netlist column of `values.csv` as signoff wrote it followed by the netlist of the core "
      "that the worst value's run simulated (read from the header of that run folder's "
      "`cells.spice`), and the run folder of the worst value with the run's status of the row. In "
      "configuration llatune (kind models) signoff writes `schematic` when any block of a bench "
      "comes from its SPICE file and `configured` when every block has its netlist from the "
      "configuration; configuration llatune_core's row runs on the extracted core alone "
      "(`layout`).")
    w("")
    w("| row | corner | limit | worst | margin | values | netlist | run of the worst; row status |")
    w("|---|---|---|---|---|---|---|---|")
    md.extend(table)
    w("")

    w("## Supply current")
    w("")
    cross = ROOT / "build" / "crossings"
    if cross.is_dir():
        lines, _, unread = crossings.supply_table(cross)
        stamp = (cross / "run.txt").read_text().split("\n") if (cross / "run.txt").is_file() else []
        stamp = "; ".join(x.strip() for x in stamp if x.strip()) or "no run.txt"
        w("Current from VDD plus the current into the ladder from VREFH, after trim (the cal bench's "
          "`idd_ua`), at the codes of row `supply_current`, at the specification's corners and the "
          "crossed ones (design review R35), from `make crossings` (`build/crossings/`: " + stamp
          + "): nominal runs on the extracted core, no mismatch. The specification bounds it at "
          "typical only (500 uA); the least, mean and most over the five codes of each corner:")
        w("")
        md.extend(crossings.supply_header() + lines)
        if unread:
            MISSING.add(f"{unread} supply current figure(s) in {rel(cross)} (make crossings)")
    else:
        MISSING.add("build/crossings (make crossings: the supply current at every corner, design review R35)")
    w("")

    w("## Loop")
    w("")
    if loop:
        w("![loop gain](plots/loop.png)")
        w("")
        w(f"Loop gain T from double injection ({loop[0]}): " + "; ".join(loop[1]) + ".")
        w("")
    w("## Noise")
    w("")
    if noise:
        src, shares, figs = noise
        w("![noise](plots/noise.png)")
        w("")
        w(f"Output noise at code 512 and 85 C ({src}). Integrated 10 kHz to 1 MHz and spot at "
          "100 kHz: " + "; ".join(f"{c} {figs[c].get('vn_uvrms', float('nan')):.1f} uVrms, "
                                  f"{figs[c].get('vn100k_nv', float('nan')):.1f} nV/rtHz"
                                  for c in CORNERS) + ". Each block's share of the output noise "
          "power, over the band and at 100 kHz, as the noise bench places the devices (the "
          "extracted core's devices by the groups they form, `benches/post_noise.py`); blocks "
          "under 0.5 % at every corner are left out of the plot:")
        w("")
        names = sorted({b for s in shares.values() for b in s},
                       key=lambda b: -max(s.get(b, 0.0) for s in shares.values()))
        w("| block | " + " | ".join(f"{c}, band | {c}, 100 kHz" for c in CORNERS) + " |")
        w("|---|" + "---|---|" * len(CORNERS))
        for b in names:
            w(f"| {b} | " + " | ".join(f"{shares[c].get(b, 0.0):.1f} % | "
                                        f"{shares[c + ' 100k'].get(b, 0.0):.1f} %" for c in CORNERS) + " |")
        w("")
    w("## Supply rejection")
    w("")
    if psrr:
        src, figs = psrr
        w("![psrr](plots/psrr.png)")
        w("")
        w(f"VDD to OUT with 1 V of AC on the supply that every block shares, loop closed, 10 pF "
          f"and the varactor bank ({src}). The pair's well is held to VSS at AC by its own filter "
          "and PB is filtered towards VDD (`doc/plan-changes.md`); what is left at 1 MHz and above is "
          "I7's output conductance and its gate-drain capacitance into OUT, largest at code 1023 "
          "where I7 has least room. Figures in dB; 'well held' and 'well and PB held' are the "
          "bench's variants with those nodes held at AC, which show each path's share:")
        w("")
        w("| corner | code | 10 kHz | 100 kHz | 1 MHz | worst, 10 kHz to 1 MHz | peak (MHz) | "
          "1 MHz, well held | 1 MHz, well and PB held |")
        w("|---|---|---|---|---|---|---|---|---|")
        for (c, k), p in figs.items():
            w(f"| {c} | {k} | {p.get('g10k_db', float('nan')):.1f} | {p.get('g100k_db', float('nan')):.1f} | "
              f"{p.get('g1m_db', float('nan')):.1f} | {p.get('worst_db', float('nan')):.1f} | "
              f"{p.get('peak_db', float('nan')):.1f} ({p.get('peak_mhz', float('nan')):.2f}) | "
              f"{p.get('well_g1m_db', float('nan')):.1f} | {p.get('well_pb_g1m_db', float('nan')):.1f} |")
        w("")
    w("## Step")
    w("")
    if step:
        src, settle = step
        w("![step](plots/step.png)")
        w("")
        w(f"A 256-code step up from code 384 and back ({src}); settling to +-1 mV, up / down: "
          + "; ".join(f"{c} {p['settle_up_ns']:.0f} / {p.get('settle_down_ns', float('nan')):.0f} ns"
                      for c, p in settle.items()) + ".")
        w("")

    w("## DNL and INL (model)")
    w("")
    if model:
        src, worst = model
        w("![DNL and INL](plots/model.png)")
        w("")
        w(f"From the model over its seeds of ladder mismatch ({src}): largest |DNL| "
          f"{worst['DNL'][0]:.3f} LSB ({worst['DNL'][1][0]} sample {worst['DNL'][1][1]}), largest "
          f"|INL| {worst['INL'][0]:.3f} LSB ({worst['INL'][1][0]} sample {worst['INL'][1][1]}), "
          "in the measured LSB (V(1023) - V(0)) / 1023.")
    else:
        w("Not produced: the model bench's run folders are missing (named at the top).")
    w("")

    w("## The model")
    w("")
    w("`model/llatune.va` (Verilog-A, continuous time; OpenVAF) takes its parameters from block "
      "runs of each corner (`model/fit.py`). The nominal run of each corner (llatune: "
      "spec/model/<corner>/params and dc_error.dat):")
    w("")
    w("| corner | open-loop gain (dB) | dominant pole (Hz) | pole with Mz off (Hz) | Rout open loop (kOhm) | "
      "input noise (nV/rtHz) | 1/f corner (kHz) | model - transistors, largest (LSB) |")
    w("|---|---|---|---|---|---|---|---|")
    for c in CORNERS:
        if c in mpars:
            q, e = mpars[c], merrs[c]
            w(f"| {c} | {20 * np.log10(q['a0']):.1f} | {q['fp']:.0f} | {q['fp_cal']:.0f} | "
              f"{q['rout'] / 1e3:.1f} | {q['en_w'] * 1e9:.1f} | {q['fc'] / 1e3:.1f} | "
              f"{np.max(np.abs(e[:, 3])):.3f} |")
    w("")
    w("The open-loop gain here is the model's unloaded a0; the row open_loop_gain is the loaded "
      "gain with Mz off. The agreement is taken at 16 codes against the whole transistor chain "
      "with the extracted core, at the trim code that the core's own trim sweep finds (row "
      "model_dc).")
    w("")
    w("The calibration record (bench model_cal: the SAR in d_cosim around the model, native "
      "offsets across the trim range in quarter steps; llatune: spec/model_cal/<corner>/command.log):")
    w("")
    w("| corner | trims | failures | largest offset after trim (mV) | half step (mV) |")
    w("|---|---|---|---|---|")
    for c in CORNERS:
        q = mcals.get(c, {})
        if all(k in q for k in ("cases", "failures", "worst_offset_mv", "half_step_mv")):
            w(f"| {c} | {q['cases']:.0f} | {q['failures']:.0f} | {q['worst_offset_mv']:.3f} | "
              f"{q['half_step_mv']:.3f} |")
        else:
            MISSING.add(f"model_cal figures at {c}")
    w("")
    w("## The start-up logic through the flow")
    w("")
    if all(k in flow for k in ("drc_violations", "setup_slack_slow_10mhz_ns", "hold_slack_fast_10mhz_ns",
                               "setup_slack_slow_50mhz_ns", "hold_slack_fast_50mhz_ns")):
        meets50 = ("meets" if min(flow["setup_slack_slow_50mhz_ns"], flow["hold_slack_fast_50mhz_ns"]) >= 0
                   else "misses")
        w("`llatune_cal` through the kit's stock OpenROAD flow on sky130hd (`flow/run.sh`; llatune: "
          "spec/flow/tt/command.log): routed DRC violations "
          f"{flow['drc_violations']:.0f}; worst setup slack at ss -40 C 1.60 V "
          f"{flow['setup_slack_slow_10mhz_ns']:.2f} ns at 10 MHz and "
          f"{flow['setup_slack_slow_50mhz_ns']:.2f} ns at 50 MHz; worst hold slack at ff -40 C "
          f"1.95 V {flow['hold_slack_fast_10mhz_ns']:.3f} ns at 10 MHz and "
          f"{flow['hold_slack_fast_50mhz_ns']:.3f} ns at 50 MHz, each with 5 % derates and the "
          f"routed parasitics. The 50 MHz figures are timing alone: the logic {meets50} setup and "
          "hold at 50 MHz; the trim's accuracy is not shown there, and a trim at 50 MHz is "
          "outside the rules of use. The trim is shown at "
          f"{fclk_mhz:g} MHz only (Rules of use, rule 2). At 50 MHz the nominal die ended on trim "
          "code 32 instead of 33, with an offset of 0.338 mV (`signoff sim signoff/llatune.toml "
          "cal --corner tt --samples 0 --at fclk=50e6`; a run of Design review of the plan of "
          "record, section 'Review of the drawn core, the model and the datasheet', R19).")
    else:
        MISSING.add("the flow bench's figures (llatune: spec/flow/tt/command.log)")
    w("")

    w("## Offset drift after trim")
    w("")
    w(f"Row `drift` ({drift_spec['about']}; limit {limit_text(drift_spec)} "
      f"{drift_spec.get('unit', '')}{', stretch' if drift_spec.get('stretch') else ''}). The "
      "drift bench trims one die at one end of -40 C to 85 C (the code that the SAR decides "
      "there, its trials read off a DC sweep of the trim code in the trim state: loop open, "
      "half-step unit on, Mz off) and reads the offset at the other end, both ways, on the "
      "extracted core with the bias; one line per mismatch sample (llatune: spec/drift/<corner>_sample_<N>/command.log).")
    w("")
    w("| corner | sample | code at -40 C | code at 85 C | -40 C code read at 85 C (mV) | "
      "85 C code read at -40 C (mV) | row's figure (mV) |")
    w("|---|---|---|---|---|---|---|")
    for c, s, cc, ch, d1, d2, o in drift_rows:
        w(f"| {c} | {s} | {cc:.0f} | {ch:.0f} | {d1:+.3f} | {d2:+.3f} | {o:.3f} |")
    if drift_rows:
        ov = np.array([r[6] for r in drift_rows])
        lim = drift_spec.get("max")
        out_n = int(np.sum(ov > lim)) if lim is not None else 0
        w("")
        w(f"Largest {ov.max():.3f} mV, median {np.median(ov):.3f} mV; {out_n} of {len(ov)} samples "
          f"above {lim:g} mV.")
    w("")

    w("## The drawn core")
    w("")
    w(f"![llatune_core layout]({os.path.relpath(layout_png, out)})")
    w("")
    if area is not None:
        w(f"`llatune_core` (the buffer and its trim DAC) drawn: {area:,.0f} um2 "
          f"(`llatune_core.area_um2`, configuration llatune_core, {labels['llatune_core']}). "
          "Its DRC, LVS and extraction are checks of that run: "
          + "; ".join(f"{k} {v['status']}" for k, v in core_rep.get("checks", {}).items()
                      if k in ("drc", "lvs", "pex")) + ". "
          "The benches simulate the project's extraction (`layout/pex.py`): Magic's extraction "
          "of the flattened GDS, with the devices and every capacitance to the substrate and "
          "between nets, no wire resistance, parallel fingers merged; `tests/pex_caps.py` holds "
          "each net's total capacitance within 1 % of Magic's unmerged flat extraction. The "
          "MIMs' top plates face X, FB and PB, the substrate under the passives is tapped to VSS, "
          "and the rows `pair_centroid`, `mirror_centroid`, `m6_m11_centroid`, "
          "`trim_group_centroid`, `trim_b0_centroid` and `divider_centroid` hold the drawing's "
          "common centroids (centroid bench).")
    w("")

    w("## Departures from the specification")
    w("")
    t_f, t_p = docs["failures.md"][0], docs["plan-changes.md"][0]
    w(f"Causes and attempts are in [{t_f}]({os.path.relpath(ROOT / 'doc/failures.md', out)}) and "
      f"[{t_p}]({os.path.relpath(ROOT / 'doc/plan-changes.md', out)}), under the headings named.")
    w("")
    for d in DEPARTURES:
        w(f"**{d['title']}.** {d['text']}")
        if d["row"]:
            got = vals.get(d["row"], [])
            spec = cal_row.get(d["row"], {})
            if got and spec:
                wv, v, _ = min(got, key=lambda x: margin(spec, x[1]))
                w(f"Row `{d['row']}`: worst {v:g} {spec.get('unit', '')} at {wv} against "
                  f"{limit_text(spec)} (llatune: spec/{spec['figure'].split('.')[0]}/{folder_of(wv)}).")
        refs = "; ".join(f"{docs[fn][0]}, '{h}'" for fn, h in d["refs"])
        w(f"See {refs}.")
        w("")
    if unmet:
        w("Rows that these runs did not meet or did not measure:")
        w("")
        for name, config, status, why in unmet:
            w(f"- `{name}` ({config}): {status}" + (f"; {why}" if why else ""))
        w("")

    (out / "datasheet.md").write_text("\n".join(md) + "\n")
    plots = out / "plots"
    plots.mkdir(exist_ok=True)
    for f in plots.glob("*.png"):
        f.unlink()
    for f in tmp_plots.glob("*.png"):
        shutil.move(str(f), plots / f.name)
    print(f"datasheet.py: wrote {rel(out / 'datasheet.md')} and "
          f"{len(list(plots.glob('*.png')))} plots in {rel(plots)}")
    if MISSING.items:
        sys.exit(f"datasheet.py: {len(MISSING.items)} missing (named above and in the banner)")


if __name__ == "__main__":
    main()
