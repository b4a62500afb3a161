#!/usr/bin/env python3
"""Check the hand-written netlists against the gm/ID budgets.

Reads design/budgets.toml (a list of [[device]] entries), derives each device's
width from the gm/ID tables (`make tables`):

    Id = id            (or gm / gm_id when the budget is a transconductance)
    W  = Id / (m · ID/W(device, L, gm_id))

and compares it with the instance line in the cell's SPICE file
(X<name> nodes... sky130_fd_pr__<device> w=.. l=.. [m=..]).  Prints one row
per device and exits 1 when any width differs by more than max(10 %, 0.1 um),
L, m or the device type differ, an instance or cell file is missing, the budget
file is malformed, or the tables are missing (run `make tables`).

usage: sizing.py [--budgets design/budgets.toml] [--tables build/tables] [--root .]
"""

import argparse
import re
import sys
import tomllib
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
import gmid  # noqa: E402

W_REL, W_ABS, L_ABS = 0.10, 0.1, 1e-6
REQUIRED = ("cell", "instance", "device", "L", "gm_id")


class BudgetError(ValueError):
    """The budget file or a netlist line cannot be read."""


def load_budgets(path):
    """The [[device]] entries of a budget file, checked for their keys."""
    with open(path, "rb") as fh:
        data = tomllib.load(fh)
    entries = data.get("device", [])
    if not entries:
        raise BudgetError(f"{path}: no [[device]] entries: nothing to check")
    for k, e in enumerate(entries, 1):
        missing = [key for key in REQUIRED if key not in e]
        if missing:
            raise BudgetError(f"{path}: device {k}: missing {', '.join(missing)}")
        if ("id" in e) == ("gm" in e):
            raise BudgetError(f"{path}: device {k} ({e['instance']}): give exactly one of id or gm")
        e.setdefault("m", 1)
    return entries


def logical_lines(text):
    """SPICE lines with '+' continuations joined and comments removed."""
    out = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].split(";", 1)[0].rstrip()
        s = line.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+") and out:
            out[-1] += " " + s[1:]
        else:
            out.append(s)
    return out


def _number(text, where):
    try:
        return float(text)
    except ValueError:
        raise BudgetError(f"{where}: cannot read {text!r} as a number in um") from None


def parse_instance(path, instance):
    """(model, params) of instance in a SPICE file, or None if it is not there.

    params holds w, l and m (m defaults to 1) as floats, in um as the kit takes them.
    """
    text = Path(path).read_text()
    for line in logical_lines(text):
        line = re.sub(r"\s*=\s*", "=", line)
        toks = line.split()
        if toks[0].lower() != instance.lower():
            continue
        names = [t for t in toks[1:] if "=" not in t]
        params = {}
        for t in toks[1:]:
            if "=" in t:
                k, v = t.split("=", 1)
                params[k.lower()] = v
        if not names:
            raise BudgetError(f"{path}: {instance}: no model name")
        where = f"{path}: {instance}"
        for k in ("w", "l"):
            if k not in params:
                raise BudgetError(f"{where}: no {k}=")
        return names[-1], {"w": _number(params["w"], where), "l": _number(params["l"], where),
                           "m": _number(params.get("m", "1"), where)}
    return None


def derive_width(entry, id_per_w):
    """Derived W (um) of one budget entry; id_per_w(device, L, gm_id) in A/um."""
    idd = entry["id"] if "id" in entry else entry["gm"] / entry["gm_id"]
    return idd / (entry["m"] * id_per_w(entry["device"], entry["L"], entry["gm_id"]))


def check(entries, root, id_per_w):
    """Rows (cell, instance, W derived, W netlist, L, m, status) and an overall pass flag."""
    rows, ok = [], True
    for e in entries:
        w_der = derive_width(e, id_per_w)
        cell = Path(root) / e["cell"]
        status, w_net, l_net, m_net = "ok", None, None, None
        if not cell.is_file():
            status = f"cell file {e['cell']} missing"
        else:
            found = parse_instance(cell, e["instance"])
            if found is None:
                status = "instance missing"
            else:
                model, p = found
                w_net, l_net, m_net = p["w"], p["l"], p["m"]
                problems = []
                if model.lower() != f"sky130_fd_pr__{e['device']}".lower():
                    problems.append(f"device is {model}")
                if abs(l_net - e["L"]) > L_ABS:
                    problems.append(f"L is {l_net:g}, budget {e['L']:g}")
                if m_net != e["m"]:
                    problems.append(f"m is {m_net:g}, budget {e['m']:g}")
                if abs(w_net - w_der) > max(W_REL * w_der, W_ABS):
                    problems.append(f"W off by {100 * (w_net / w_der - 1):+.1f} %")
                if problems:
                    status = "; ".join(problems)
        if status != "ok":
            ok = False
        rows.append((e["cell"], e["instance"], e["device"], e["L"], e["gm_id"],
                     w_der, w_net, l_net, m_net, status))
    return rows, ok


def fmt(x, spec):
    return "-" if x is None else format(x, spec)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--budgets", default=str(HERE / "budgets.toml"))
    ap.add_argument("--tables", default=str(gmid.TABLES))
    ap.add_argument("--root", default=str(ROOT))
    a = ap.parse_args(argv)
    try:
        entries = load_budgets(a.budgets)
    except (OSError, tomllib.TOMLDecodeError, BudgetError) as e:
        print(f"sizing: {e}", file=sys.stderr)
        return 1
    try:
        for dev in sorted({e["device"] for e in entries}):
            gmid.load(dev, a.tables)
    except gmid.TablesMissing as e:
        print(f"sizing: {e}", file=sys.stderr)
        return 1

    def lookup(device, L, g):
        return gmid.id_per_w(device, L, g, a.tables)

    try:
        rows, ok = check(entries, a.root, lookup)
    except (BudgetError, ValueError, OSError) as e:
        print(f"sizing: {e}", file=sys.stderr)
        return 1
    print(f"{'cell':<28} {'instance':<10} {'device':<14} {'L':>5} {'gm/ID':>5} "
          f"{'W derived':>9} {'W netlist':>9} {'L net':>5} {'m':>3}  status")
    for c, i, d, L, g, wd, wn, ln, mn, st in rows:
        print(f"{c:<28} {i:<10} {d:<14} {L:>5g} {g:>5g} {wd:>9.2f} {fmt(wn, '9.2f'):>9} "
              f"{fmt(ln, '5g'):>5} {fmt(mn, '3g'):>3}  {st}")
    bad = sum(r[-1] != "ok" for r in rows)
    print(f"sizing: {len(rows) - bad} of {len(rows)} devices match their budgets")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
