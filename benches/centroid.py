"""Command bench `centroid`: the common centroids of the drawn core (design review R21).

Magic reads build/layout/llatune_core.gds, flattens it and extracts it (its .ext file keeps each
device's position, size and nets), into $SIGNOFF_DIR. The devices are grouped by their nets, as
the schematic joins them, and the distance between the W.L-weighted centroids of each pair of
groups that the circuit needs matched is printed, in um:
  pair_um      the pair's two halves: pfet_01v8_lvt l = 6 with gate INP (XM1) against the rest (XM2)
  mirror_um    the mirror's two halves: nfet_01v8_lvt l = 4 with drain TP (XM3) against drain TN (XM4)
  m6_m11_um    M6 (nfet_01v8_lvt w = 20, gate TN, drain OUT) against M11 (gate and drain G11)
  trim_b<k>_um each trim group (its units joined through their stack nodes, named by the TRIM<k>
               gate of the switch at its top) against the centre of the array (all units that
               carry current, the bias diode and the half-step unit with them)
  trim_group_um the largest of trim_b1 to trim_b5 (groups of two units or more)
  divider_um   R1 (the res_high_po units from SENSE to FB) against R2 (FB to VSS)
and, as notes, the finger and row pitches that the rows' limits come from. Dummies (every
terminal on one net, or the gate on a supply) belong to no group. A missing layout, a Magic
failure, a group that is not found, sizes that do not read as drawn, or a drawing whose
transistor fingers differ from the netlist under sign-off ($SIGNOFF_NETLIST) exit non-zero.
"""
import os
import sys
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from measure import offset, read_ext_devices, separation  # noqa: E402

sys.path.insert(0, str(ROOT / "layout"))
from pex import flat_extract  # noqa: E402

SUPPLIES = {"VDD", "VSS"}


def kind(d, model, w=None, l=None):
    return (d.model == f"sky130_fd_pr__{model}" and (w is None or abs(d.w - w) < 1e-3)
            and (l is None or abs(d.l - l) < 1e-3))


def is_dummy(d):
    nets = {d.gate, *d.terms}
    return len(nets) == 1 or d.gate in SUPPLIES and not d.model.startswith("sky130_fd_pr__res")


def components(devs, stop):
    """Groups of devices joined through their terminals' nets, not through the nets in stop."""
    parent = list(range(len(devs)))

    def find(i):
        while parent[i] != i:
            parent[i] = parent[parent[i]]
            i = parent[i]
        return i
    by_net = defaultdict(list)
    for i, d in enumerate(devs):
        for n in d.terms:
            if n not in stop:
                by_net[n].append(i)
    for idx in by_net.values():
        for j in idx[1:]:
            parent[find(j)] = find(idx[0])
    groups = defaultdict(list)
    for i in range(len(devs)):
        groups[find(i)].append(devs[i])
    return list(groups.values())


def need(cond, what):
    if not cond:
        sys.exit(f"centroid: {what}")


def pitch(devs, axis):
    """Smallest non-zero spacing of the devices' positions along an axis (0: x, 1: y), um."""
    v = sorted({round(d[1 + axis], 3) for d in devs})
    steps = [b - a for a, b in zip(v, v[1:]) if b - a > 0.01]
    return min(steps) if steps else 0.0


def same_drawing(devs, netlist):
    """Exits unless the netlist under sign-off ($SIGNOFF_NETLIST, the core's extraction with
    parallel fingers merged, m = count) holds as many transistor fingers of each model, W and L
    as the drawing read here: the centroids are then those of the circuit that is signed off."""
    need(netlist and Path(netlist).is_file(), "SIGNOFF_NETLIST is not set or not a file")
    count = defaultdict(int)
    for line in Path(netlist).read_text().splitlines():
        toks = line.split()
        if not toks or not toks[0].upper().startswith("X"):
            continue
        model = next((t for t in toks if t.startswith("sky130_fd_pr__") and "fet" in t), None)
        if model is None:
            continue
        kv = dict(t.split("=", 1) for t in toks if "=" in t)
        try:
            key = (model, round(float(kv["w"]), 3), round(float(kv["l"]), 3))
            count[key] += int(float(kv.get("m", kv.get("M", "1"))))
        except (KeyError, ValueError):
            need(False, f"a transistor of the netlist without w, l or m: {line[:80]!r}")
    drawn = defaultdict(int)
    for d in devs:
        if "fet" in d.model:
            drawn[(d.model, round(d.w, 3), round(d.l, 3))] += 1
    need(count, f"no transistor in {netlist}")
    diff = {k: (drawn.get(k, 0), count.get(k, 0)) for k in set(drawn) | set(count)
            if drawn.get(k, 0) != count.get(k, 0)}
    need(not diff, "the drawing and the netlist under sign-off differ in fingers (drawn, netlist): "
         + "; ".join(f"{k[0][14:]} w {k[1]} l {k[2]}: {v}" for k, v in sorted(diff.items()))
         + " (make layout)")
    print(f"note: the drawing and the netlist under sign-off hold the same {sum(count.values())} "
          "transistor fingers")


def main():
    run_dir = os.environ.get("SIGNOFF_DIR")
    need(run_dir, "SIGNOFF_DIR is not set")
    gds = ROOT / "build" / "layout" / "llatune_core.gds"
    need(gds.exists(), f"{gds} is missing (make layout)")
    work = Path(run_dir)
    ext = flat_extract(gds, work, "llatune_core_flat", name="centroid_magic")
    every = read_ext_devices(ext)
    same_drawing(every, os.environ.get("SIGNOFF_NETLIST"))
    devs = [d for d in every if not is_dummy(d)]

    # the pair
    pair = [d for d in devs if kind(d, "pfet_01v8_lvt", 16, 6)]
    a = [d for d in pair if d.gate == "INP"]
    b = [d for d in pair if d.gate != "INP"]
    need(len(a) == len(b) == 24, f"the pair reads {len(a)} + {len(b)} fingers of w 16 l 6, "
         "not 24 + 24 (a size or the length unit not as drawn)")
    print(f"note: the pair's finger pitch {pitch(pair, 0):.3f} um, row pitch {pitch(pair, 1):.3f} um")
    print(f"pair_um = {separation(a, b):.4f}")

    # the mirror
    mir = [d for d in devs if kind(d, "nfet_01v8_lvt", 11, 4)]
    a = [d for d in mir if "TP" in d.terms and d.gate == "TP" and "TN" not in d.terms]
    b = [d for d in mir if "TN" in d.terms]
    need(a and b and len(a) == len(b), f"the mirror reads {len(a)} + {len(b)} fingers")
    print(f"note: the mirror's finger pitch {pitch(mir, 0):.3f} um")
    print(f"mirror_um = {separation(a, b):.4f}")

    # M6 and M11
    m6 = [d for d in devs if kind(d, "nfet_01v8_lvt", 20) and d.gate == "TN" and "OUT" in d.terms]
    m11 = [d for d in devs if kind(d, "nfet_01v8_lvt", 20) and d.gate == "G11" and "G11" in d.terms]
    need(m6 and m11, f"M6 reads {len(m6)} fingers, M11 {len(m11)}")
    print(f"note: M6's finger pitch {pitch(m6 + m11, 0):.3f} um, {len(m6)} fingers; M11 {len(m11)}")
    print(f"m6_m11_um = {separation(m6, m11):.4f}")

    # the trim DAC's array: units joined into groups through their stack nodes
    units = [d for d in devs if kind(d, "nfet_01v8", 1, 20)]
    need(units, "no trim units (nfet_01v8 w 1 l 20)")
    switches = [d for d in devs if d.model == "sky130_fd_pr__nfet_01v8" and d.l < 1]
    label = {}
    for grp in components(units, stop=SUPPLIES):
        nets = {n for d in grp for n in d.terms} - SUPPLIES
        gates = {s.gate for s in switches if nets & set(s.terms)}
        bits = sorted(g for g in gates if g.startswith("TRIM"))
        if bits:
            need(len(bits) == 1, f"a trim group switched by {bits}")
            label[f"b{bits[0][4:]}"] = grp
        elif "CAL" in gates:
            label["half"] = grp
        else:
            label.setdefault("other", []).extend(grp)
    need(all(f"b{k}" in label for k in range(6)), f"trim groups found: {sorted(label)}")
    print(f"note: the trim array's finger pitch {pitch(units, 0):.3f} um, row pitch "
          f"{pitch(units, 1):.3f} um; groups {', '.join(f'{k} {len(v)}' for k, v in sorted(label.items()))}")
    worst = 0.0
    for k in range(6):
        s = offset(label[f"b{k}"], units)
        print(f"trim_b{k}_um = {s:.4f}")
        if k >= 1:
            worst = max(worst, s)
    print(f"trim_group_um = {worst:.4f}")

    # the divider
    rs = [d for d in devs if d.model.startswith("sky130_fd_pr__res_high_po_2p85")]
    r1, r2 = [], []
    for grp in components(rs, stop={"SENSE", "FB", "VSS"}):
        nets = {n for d in grp for n in d.terms}
        if "SENSE" in nets and "FB" in nets:
            r1 += grp
        elif "FB" in nets and "VSS" in nets:
            r2 += grp
    need(r1 and r2 and len(r1) == len(r2), f"the divider reads R1 {len(r1)} units, R2 {len(r2)}")
    print(f"note: the divider's unit pitch {pitch(r1 + r2, 0):.3f} um (x), {pitch(r1 + r2, 1):.3f} um (y)")
    print(f"divider_um = {separation(r1, r2):.4f}")


if __name__ == "__main__":
    main()
