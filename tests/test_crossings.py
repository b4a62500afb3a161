"""Tests of doc/crossings.py: reading the crossings runs and judging their figures.

The runs in tests/cases/crossings/ are written by hand in the form that `make crossings` leaves
(its README says what each one holds)."""

import math
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))
import crossings  # noqa: E402

RUNS = Path(__file__).resolve().parent / "cases" / "crossings"


def ok_run(**figures):
    return crossings.Run(folder="x", status="ok", figures={k: list(v) for k, v in figures.items()})


# ---------------------------------------------------------------- judging

MIN_ROW = {"name": "phase_margin", "figure": "loop.pm_deg", "min": 55, "unit": "deg"}
MAX_ROW = {"name": "settling", "figure": "step.settle_ns", "max": 1500, "unit": "ns"}
BAND_ROW = {"name": "offset", "figure": "cal.offset_mv", "min": -0.4, "max": 0.4, "unit": "mV"}


@pytest.mark.parametrize("row, value, verdict", [
    (MIN_ROW, 60.0, "met"), (MIN_ROW, 55.0, "met"), (MIN_ROW, 54.99, "missed"),
    (MAX_ROW, 1200.0, "met"), (MAX_ROW, 1500.0, "met"), (MAX_ROW, 1500.1, "missed"),
    (BAND_ROW, 0.1, "met"), (BAND_ROW, -0.4, "met"), (BAND_ROW, 0.4, "met"),
    (BAND_ROW, -0.41, "missed"), (BAND_ROW, 0.41, "missed"),
])
def test_judge_within_at_and_beyond(row, value, verdict):
    quantity = row["figure"].split(".")[1]
    assert crossings.judge(row, ok_run(**{quantity: [value]}))[1] == verdict


def test_judge_takes_the_worst_of_repeated_values():
    value, verdict = crossings.judge(MIN_ROW, ok_run(pm_deg=[70.0, 50.0, 65.0]))
    assert verdict == "missed" and value == "50"


@pytest.mark.parametrize("figures", [{}, {"pm_deg": []}, {"pm_deg": [math.nan]}, {"pm_deg": [60.0, math.nan]}])
def test_missing_figure_is_a_miss(figures):
    value, verdict = crossings.judge(MIN_ROW, ok_run(**figures))
    assert verdict == "missing" and value == "—"


@pytest.mark.parametrize("status", ["not run", "run failed"])
def test_run_that_gave_nothing_is_a_miss(status):
    run = crossings.Run(folder="x", status=status, figures={"pm_deg": [80.0]})
    assert crossings.judge(MIN_ROW, run)[1] == status


def test_limit_text():
    assert crossings.limit_text(MIN_ROW) == ">= 55 deg"
    assert crossings.limit_text(MAX_ROW) == "<= 1500 ns"
    assert crossings.limit_text(BAND_ROW) == "-0.4 to 0.4 mV"


# ---------------------------------------------------------------- reading

def test_read_figures_as_signoff_reads_them():
    text = "Doing analysis at TEMP = 85\nheadroom_mv = 44.187\nac1.pm_deg = 7.1e+01\nx = failed\n"
    found = crossings.read_figures(text)
    assert found["headroom_mv"] == [44.187] and found["pm_deg"] == [71.0]
    assert math.isnan(found["x"][0]) and "doing" not in found


def test_good_run():
    run = crossings.read_run(RUNS, "ss_hot_low", "op", 0)
    assert run.status == "ok" and run.date
    assert run.figures["headroom_mv"] == [44.187] and run.folder.endswith("ss_hot_low/op_c0")
    row = {"name": "headroom", "figure": "op.headroom_mv", "min": 50, "unit": "mV"}
    assert crossings.judge(row, run) == ("44.19", "missed")
    row = {"name": "m6_current", "figure": "op.i_m6_ua", "min": 110, "unit": "uA"}
    assert crossings.judge(row, run) == ("279.6", "met")


def test_voided_run_is_failed_even_with_figures_in_its_log():
    run = crossings.read_run(RUNS, "ss_hot_low", "loop", 512)
    assert run.status == "run failed" and "no such vector" in run.why
    assert crossings.judge(MIN_ROW, run)[1] == "run failed"


def test_figure_that_the_post_script_did_not_print_is_missing():
    run = crossings.read_run(RUNS, "ss_hot_low", "step", 0)
    assert run.status == "ok"
    assert crossings.judge(MAX_ROW, run)[1] == "missing"


def test_failed_measure_is_missing_and_repeats_give_the_worst():
    run = crossings.read_run(RUNS, "ss_hot_low", "startup", None)
    bias = {"name": "bias_current", "figure": "startup.ibias_ua", "min": 5, "max": 15, "unit": "uA"}
    start = {"name": "bias_start_1us", "figure": "startup.tsettle_1us_us", "max": 10, "unit": "us"}
    assert crossings.judge(bias, run)[1] == "missing"
    assert crossings.judge(start, run) == ("12.5", "missed")


def test_run_never_started():
    run = crossings.read_run(RUNS, "ss_hot_low", "cal", 512)
    assert run.status == "not run" and not run.date


# ---------------------------------------------------------------- rows, the Makefile, the table

def test_rows_from_the_project_files():
    rows = {row["name"]: codes for row, codes in crossings.load_rows()}
    assert rows["phase_margin"] == [0, 512, 1023] and rows["settling"] == [0, 384, 767]
    assert rows["offset"] == [512] and rows["open_loop_gain"] == [None]
    assert "supply_current" not in rows and "noise" not in rows and "logic" not in rows


def test_makefile_runs_every_run_that_the_rows_need():
    text = (ROOT / "Makefile").read_text().replace("\\\n", " ")
    listed = re.search(r"(?m)^CROSS_BENCHES\s*:=(.*)$", text)[1].split()
    made = {(b, None if k == "-" else int(k)) for b, k in (word.split(":") for word in listed)}
    needed = {(row["figure"].split(".")[0], code) for row, codes in crossings.load_rows() for code in codes}
    assert needed <= made


def test_table_counts_every_line_that_is_not_met():
    text, counts = crossings.render(RUNS)
    assert text.startswith("# llatune at crossed corners") and "Generated by `doc/crossings.py`" in text
    line = next(ln for ln in text.split("\n") if ln.startswith("| ss_hot_low | op 0 | m6_current"))
    assert "| met |" in line and "ss_hot_low/op_c0" in line
    assert re.search(r"\d{4}-\d\d-\d\d \d\d:\d\d UTC", line)
    # m6_current at code 0, bias_start_100us and startup_branch hold; every other line does not
    assert counts["ss_hot_low"][0] == 3
    assert counts["ff_hot_low"][0] == 0      # no run of that corner in the cases: all not run


# ---------------------------------------------------------------- the supply current

def write_cal(runs, corner, code, idd):
    """A good cal run at CORNER and CODE that printed idd_ua, as `make crossings` leaves it."""
    name = f"cal_c{code}"
    point = runs / corner / name / "spec" / "cal" / f"{corner}_code_{code}.0"
    point.mkdir(parents=True)
    (point / "post.log").write_text(f"offset_mv = 0.01\nidd_ua = {idd}\n")
    (runs / corner / f"{name}.txt").write_text(
        f"cal {corner} code={code}.0: offset_mv=0.01, idd_ua={idd}\nexit status 0\n")


def test_supply_table_gives_each_code_and_the_least_mean_most(tmp_path):
    corners = [c["name"] for c in crossings.supply_corners()]
    assert corners[:3] == ["tt", "ss", "ff"] and len(corners) > 3
    for k, code in enumerate(crossings.SUPPLY_CODES):
        write_cal(tmp_path, "tt", code, 400.0 + 10 * k)
    for code in crossings.SUPPLY_CODES[:-1]:
        write_cal(tmp_path, "ss", code, 300.0)
    lines, read, unread = crossings.supply_table(tmp_path)
    tt = next(ln for ln in lines if ln.startswith("| tt |"))
    assert tt.endswith("| 400.0 | 410.0 | 420.0 | 430.0 | 440.0 | 400.0 | 420.0 | 440.0 |")
    ss = next(ln for ln in lines if ln.startswith("| ss |"))
    # the run at code 1023 was not started: no least, mean or most
    assert ss.endswith("| 300.0 | not run | — | — | — |")
    assert read == 9
    assert unread == 5 * len(corners) - 9
