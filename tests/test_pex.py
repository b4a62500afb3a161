"""Tests of the extraction's capacitance readers (layout/pex.py), on small written netlists."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
from pex import capacitance_by_net, compare_capacitance  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def test_capacitance_by_net_sums_both_ends_and_scales():
    c = capacitance_by_net((CASES / "pex_caps_small.spice").read_text().splitlines())
    assert c["OUT"] == pytest.approx(1.75)
    assert c["IN"] == pytest.approx(2000.25)
    assert c["a_10_20#"] == pytest.approx(3.0)
    assert c["VSUBS"] == pytest.approx(2004.5)


def test_capacitance_by_net_refuses_garbled_line():
    with pytest.raises(ValueError):
        capacitance_by_net(["C0 OUT VSUBS one.five"])
    with pytest.raises(ValueError):
        capacitance_by_net(["C0 OUT"])


def test_compare_capacitance_finds_a_net_one_fifth_short():
    ref = {"FB": 100.0, "PB": 50.0, "VDD": 1000.0}
    assert compare_capacitance(ref, dict(ref)) == []
    assert compare_capacitance(ref, {"FB": 100.9, "PB": 50.0, "VDD": 1000.0}) == []
    bad = compare_capacitance(ref, {"FB": 79.0, "PB": 50.0, "VDD": 1000.0})
    assert bad == [("FB", 100.0, 79.0)]


def test_compare_capacitance_counts_a_missing_net():
    bad = compare_capacitance({"FB": 10.0, "X": 5.0}, {"FB": 10.0})
    assert bad == [("X", 5.0, 0.0)]
