"""Tests of the measure package on synthetic records with closed-form answers."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure import (centroid, cm_error, dnl_inl, gain_db, integrate_noise,  # noqa: E402
                     loop_margins, middlebrook, offset, read_ext_devices, read_wrdata,
                     separation, settle_time, spot, window_mean, worst_db)

CASES = Path(__file__).resolve().parent / "cases"


# ---------------------------------------------------------------- read_wrdata
# The files in tests/cases come from `ngspice -b wrdata_rc.sp` run in tests/cases:
# an RC-RC ladder (R = 1 kOhm, C = 1 nF) under .ac and a 3k/1k divider under .dc.

def rc_ladder(f):
    """v(b), v(c) of the RC-RC ladder for 1 V at its input."""
    src = 2j * math.pi * f * 1e3 * 1e-9          # s·R·C
    vb = 1.0 / (2.0 + src - 1.0 / (1.0 + src))
    return vb, vb / (1.0 + src)


def test_read_wrdata_complex_without_header():
    f, y = read_wrdata(CASES / "wrdata_ac_noheader.txt")
    assert y.shape == (2, 7) and np.iscomplexobj(y)
    np.testing.assert_allclose(f, np.logspace(3, 6, 7), rtol=1e-8)
    vb, vc = rc_ladder(f)
    np.testing.assert_allclose(y[0], vb, rtol=1e-6, atol=1e-8)
    np.testing.assert_allclose(y[1], vc, rtol=1e-6, atol=1e-8)


def test_read_wrdata_complex_with_header():
    f, y, names = read_wrdata(CASES / "wrdata_ac_header.txt", with_names=True)
    assert names == ["v(c)"] and y.shape == (1, 7)
    np.testing.assert_allclose(y[0], rc_ladder(f)[1], rtol=1e-6, atol=1e-8)


def test_read_wrdata_real_with_header():
    x, y, names = read_wrdata(CASES / "wrdata_dc_header.txt", with_names=True)
    assert names == ["v(q)", "v(p)"]
    np.testing.assert_allclose(x, [0, 0.25, 0.5, 0.75, 1.0])
    np.testing.assert_allclose(y[0], x / 4)
    np.testing.assert_allclose(y[1], x)


def test_read_wrdata_raises_on_unparsed_line():
    with pytest.raises(ValueError, match="cannot parse"):
        read_wrdata(CASES / "wrdata_bad.txt")


def test_read_wrdata_raises_on_empty_and_ragged(tmp_path):
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(ValueError, match="no data"):
        read_wrdata(empty)
    ragged = tmp_path / "ragged.txt"
    ragged.write_text("0 1\n1 2 3\n")
    with pytest.raises(ValueError, match="columns"):
        read_wrdata(ragged)
    wrong = tmp_path / "wrong.txt"
    wrong.write_text("0 1 0 2\n1 2 5 3\n")         # second group's scale differs
    with pytest.raises(ValueError):
        read_wrdata(wrong, ncols=2)


# ---------------------------------------------------------------- settle_time

TAU, STEP, T_EDGE = 50e-9, 0.256, 1e-6


def first_order_step(dt=TAU / 2000, t_end=3e-6):
    t = np.arange(0, t_end + dt / 2, dt)
    v = 0.3 + np.where(t > T_EDGE, STEP * (1 - np.exp(-(t - T_EDGE) / TAU)), 0.0)
    return t, v


def test_settle_time_first_order_step():
    t, v = first_order_step()
    expect = TAU * math.log(STEP / 1e-3)          # tau·ln(step/band)
    got = settle_time(t, v, T_EDGE, v_final=0.3 + STEP, band=1e-3)
    assert got == pytest.approx(expect, rel=1e-5)
    # default final value: mean of the last 2 % (settled to 1e-17 there)
    assert settle_time(t, v, T_EDGE, band=1e-3) == pytest.approx(expect, rel=1e-5)


def test_settle_time_falling_step_on_nonuniform_grid():
    rng = np.random.default_rng(1)
    t = np.sort(np.concatenate(([0.0, 3e-6], rng.uniform(0, 3e-6, 200000))))
    v = 1.0 - np.where(t > T_EDGE, STEP * (1 - np.exp(-(t - T_EDGE) / TAU)), 0.0)
    got = settle_time(t, v, T_EDGE, v_final=1.0 - STEP, band=1e-3)
    assert got == pytest.approx(TAU * math.log(STEP / 1e-3), rel=1e-4)


def test_settle_time_raises_when_not_settled():
    t, v = first_order_step(t_end=1.2e-6)          # ends 4 tau after the edge
    with pytest.raises(ValueError, match="not settled"):
        settle_time(t, v, T_EDGE, v_final=0.3 + STEP, band=1e-3)


def test_settle_time_raises_on_bad_edge_and_band():
    t, v = first_order_step()
    with pytest.raises(ValueError):
        settle_time(t, v, 5e-6)
    with pytest.raises(ValueError):
        settle_time(t, v, T_EDGE, band=0)


# ---------------------------------------------------------------- window_mean

def test_window_mean_on_ramp_nonuniform():
    rng = np.random.default_rng(2)
    t = np.sort(np.concatenate(([0.0, 10.0], rng.uniform(0, 10, 57))))
    v = 3.0 * t - 2.0
    # mean of a ramp over [t1, t2] is its value at the middle
    assert window_mean(t, v, 1.234, 7.89) == pytest.approx(3.0 * (1.234 + 7.89) / 2 - 2.0, rel=1e-12)


def test_window_mean_raises():
    t = np.linspace(0, 1, 11)
    with pytest.raises(ValueError):
        window_mean(t, t, 0.5, 0.5)
    with pytest.raises(ValueError):
        window_mean(t, t, -0.1, 0.5)
    with pytest.raises(ValueError):
        window_mean(t, t[:-1], 0.1, 0.5)


# ---------------------------------------------------------------- loop gain

A0, P1, P2 = 1e4, 1e3, 8e6                           # dc gain, poles in Hz


def two_pole(f):
    s = 1j * f
    return A0 / ((1 + s / P1) * (1 + s / P2))


def two_pole_closed_form():
    # |T(jf)| = 1: u = f², u²/(p1²p2²) + u(1/p1² + 1/p2²) + 1 - A0² = 0
    a, b, c = 1 / (P1 * P2) ** 2, 1 / P1 ** 2 + 1 / P2 ** 2, 1 - A0 ** 2
    fu = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    pm = 180 - math.degrees(math.atan(fu / P1) + math.atan(fu / P2))
    return fu, pm


def return_ratios(f, T):
    """Tv and Ti of a loop whose break sees source impedance Zs and load Zl.

    Zs: 2 kOhm output resistance with 1 pF; Zl: 10 kOhm + 2 pF in series.
    Tv = T(1 + Zs/Zl) + Zs/Zl, Ti = T(1 + Zl/Zs) + Zl/Zs.
    """
    w = 2 * math.pi * f
    zs = 2e3 / (1 + 1j * w * 2e3 * 1e-12)
    zl = 10e3 + 1 / (1j * w * 2e-12)
    r = zs / zl
    return T * (1 + r) + r, T * (1 + 1 / r) + 1 / r


def test_loop_margins_two_pole_closed_form():
    f = np.logspace(0, 9, 2001)
    m = loop_margins(f, two_pole(f))
    fu, pm = two_pole_closed_form()
    assert m["fu"] == pytest.approx(fu, rel=2e-3)
    assert m["pm_deg"] == pytest.approx(pm, abs=0.05)
    assert m["dc_gain_db"] == pytest.approx(80.0, abs=1e-3)
    assert m["gm_db"] == math.inf and m["f180"] is None and m["n_cross"] == 1


def test_middlebrook_recovers_T_from_both_injections():
    f = np.logspace(0, 9, 2001)
    T = two_pole(f)
    tv, ti = return_ratios(f, T)
    np.testing.assert_allclose(middlebrook(tv, ti), T, rtol=1e-9)
    # either injection alone is wrong here; the combination gives the closed form
    fu, pm = two_pole_closed_form()
    assert abs(loop_margins(f, tv)["pm_deg"] - pm) > 1.0
    m = loop_margins(f, middlebrook(tv, ti))
    assert m["pm_deg"] == pytest.approx(pm, abs=0.05)
    assert m["fu"] == pytest.approx(fu, rel=2e-3)


def test_middlebrook_equal_impedances():
    # Zs = Zl: Tv = Ti = 2T + 1, and the formula must give back T exactly
    T = two_pole(np.logspace(0, 9, 50))
    np.testing.assert_allclose(middlebrook(2 * T + 1, 2 * T + 1), T, rtol=1e-12)


def test_gain_margin_three_pole():
    # T = A/(1 + jf/p)³: phase -180 deg at f = p·√3, where |T| = A/8
    A, p = 20.0, 1e5
    f = np.logspace(2, 8, 3001)
    m = loop_margins(f, A / (1 + 1j * f / p) ** 3)
    assert m["f180"] == pytest.approx(p * math.sqrt(3), rel=1e-3)
    assert m["gm_db"] == pytest.approx(20 * math.log10(8 / A), abs=0.01)


def test_loop_margins_raises_without_crossing():
    f = np.logspace(0, 3, 31)
    with pytest.raises(ValueError, match="0 dB"):
        loop_margins(f, two_pole(f))                # |T| > 1 over the whole grid
    with pytest.raises(ValueError):
        loop_margins(f[::-1], two_pole(f))
    fw = np.logspace(0, 9, 91)
    with pytest.raises(ValueError, match="positive at low frequency"):
        loop_margins(fw, -two_pole(fw))             # T of the wrong sign
    with pytest.raises(ValueError):
        middlebrook(np.ones(3), np.ones(4))


# ---------------------------------------------------------------- noise

def test_integrate_white_noise():
    f = np.logspace(2, 8, 121)
    d = 43e-9
    assert integrate_noise(f, np.full_like(f, d), 1e4, 1e6) == pytest.approx(d * math.sqrt(1e6 - 1e4), rel=1e-12)


def test_integrate_rising_noise_and_spot():
    # psd² = a·f is linear in f (trapezoid exact) and psd is a power law (log-log exact)
    a = 1e-21
    f = np.logspace(2, 8, 37)                        # band edges fall between grid points
    psd = np.sqrt(a * f)
    f1, f2 = 1.5e4, 7.3e5
    assert integrate_noise(f, psd, f1, f2) == pytest.approx(math.sqrt(a * (f2 ** 2 - f1 ** 2) / 2), rel=1e-10)
    assert spot(f, psd, 1e5 * 1.37) == pytest.approx(math.sqrt(a * 1.37e5), rel=1e-10)
    # 1/f density: spot exact by log-log interpolation
    assert spot(f, 1e-6 / f, 3.3e3) == pytest.approx(1e-6 / 3.3e3, rel=1e-10)


def test_noise_raises():
    f = np.logspace(2, 8, 37)
    psd = np.full_like(f, 1e-8)
    with pytest.raises(ValueError):
        integrate_noise(f, psd, 1e6, 1e4)
    with pytest.raises(ValueError):
        integrate_noise(f, psd, 10.0, 1e6)
    with pytest.raises(ValueError):
        spot(f, psd, 1e9)
    with pytest.raises(ValueError):
        spot(f, -psd, 1e5)


# ---------------------------------------------------------------- supply gain

def resonance(f, f0=4e6, q=3.0, a=1e-3):
    """A zero at the origin over a second-order pole pair: a·s/(1 + s/(w0 q) + s²/w0²)."""
    s = 2j * math.pi * f
    w0 = 2 * math.pi * f0
    return a * s / w0 / (1 + s / (w0 * q) + (s / w0) ** 2)


def test_gain_db_power_law_exact():
    f = np.logspace(3, 7, 81)
    h = 1e-3 * f / 1e4 * (1 + 0j)                     # +20 dB a decade: linear in dB over log f
    assert gain_db(f, h, 1.37e5) == pytest.approx(-60 + 20 * math.log10(13.7), abs=1e-9)
    assert gain_db(f, h, 1e3) == pytest.approx(-80, abs=1e-9)


def test_worst_db_finds_band_edge_and_peak():
    f = np.logspace(3, 7, 81)
    h = resonance(f)
    g, at = worst_db(f, h, 1e4, 1e6)                  # rising all through the band: its top edge
    assert at == 1e6
    assert g == pytest.approx(20 * math.log10(abs(resonance(1e6))), abs=0.05)
    g, at = worst_db(f, h, 1e3, 1e7)                  # the peak near f0, q = 3: about a·q
    assert at == pytest.approx(4e6, rel=0.06)
    assert g == pytest.approx(20 * math.log10(1e-3 * 3), abs=0.3)


def test_supply_gain_raises():
    f = np.logspace(3, 7, 41)
    h = resonance(f)
    with pytest.raises(ValueError):
        gain_db(f, h, 2e7)
    with pytest.raises(ValueError):
        gain_db(f, 0 * h, 1e5)
    with pytest.raises(ValueError):
        worst_db(f, h, 1e6, 1e4)
    with pytest.raises(ValueError):
        gain_db(f[::-1], h, 1e5)


# ---------------------------------------------------------------- DNL and INL

def binary_dac(weights):
    n = len(weights)
    codes = np.arange(2 ** n)
    return np.array([sum(w for k, w in enumerate(weights) if (c >> k) & 1) for c in codes], float)


def test_dnl_inl_three_bit_known():
    # MSB 2 % heavy: levels 0 1 2 3 4.08 5.08 6.08 7.08
    r = dnl_inl(binary_dac([1.0, 2.0, 4.08]))
    lsb = 7.08 / 7
    assert r.lsb == pytest.approx(lsb)
    assert r.dnl_max == pytest.approx(1.08 / lsb - 1)
    assert r.inl_max == pytest.approx((3 * lsb - 3) / lsb)
    assert r.dnl[3] == pytest.approx(1.08 / lsb - 1) and r.dnl[0] == pytest.approx(1 / lsb - 1)
    assert r.inl[0] == 0 and r.inl[-1] == pytest.approx(0, abs=1e-12)


def test_dnl_inl_ten_bit_msb_error():
    # 10 bits, MSB short by e LSB: midscale step is 1 - e, so DNL there is (1 - e)/lsb - 1
    e = 0.6
    w = [2.0 ** k for k in range(10)]
    w[9] -= e
    v = 0.3 + 0.977e-3 * binary_dac(w)               # on an output scale and offset
    r = dnl_inl(v)
    lsb = (1023 - e) / 1023
    assert r.dnl[511] == pytest.approx((1 - e) / lsb - 1, rel=1e-9)
    assert r.dnl_max == pytest.approx(1 - (1 - e) / lsb, rel=1e-9)
    assert r.inl_max == pytest.approx(511 * (1 - lsb) / lsb, rel=1e-9)   # at code 511


def test_dnl_inl_raises():
    with pytest.raises(ValueError):
        dnl_inl(np.arange(1000.0))
    with pytest.raises(ValueError):
        dnl_inl(np.zeros(8))
    with pytest.raises(ValueError):
        dnl_inl(np.array([0, 1, np.nan, 3.0]))


# ---------------------------------------------------------------- design/sizing.py
# Its comparison logic on tests/cases/sizing_cell.spice against sizing_budgets.toml,
# with a synthetic gm/ID table (ID/W = 1 uA/um at gm/ID = 20), so no simulator is needed.

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "design"))
import sizing  # noqa: E402

EXPECT = {"XMA": "ok", "XMB": "W off", "XMC": "ok", "XMD": "L is", "XME": "device is",
          "XMF": "m is", "XMG": "ok", "XMS": "ok", "XMH": "instance missing"}


def synthetic_tables(tmp_path):
    """A table where log(ID/W) is linear in gm/ID: 1 uA/um at 20, 10 uA/um at 10."""
    rows = ["L,vgs,id_per_w,gm_id,gm_gds,ft"]
    for L in (0.5, 1.0):
        for vgs in np.linspace(0.3, 1.5, 61):
            g = 25.0 - 15.0 * (vgs - 0.3) / 1.2
            rows.append(f"{L},{vgs:.3f},{1e-6 * 10 ** ((20 - g) / 10):.9e},{g:.6f},100,1e9")
    for dev in ("nfet_01v8",):
        (tmp_path / f"{dev}.csv").write_text("\n".join(rows) + "\n")
    return tmp_path


def test_sizing_match_and_drift():
    entries = sizing.load_budgets(CASES / "sizing_budgets.toml")
    rows, ok = sizing.check(entries, ROOT, lambda device, L, g: 1e-6)
    assert not ok
    status = {r[1]: r[-1] for r in rows}
    for inst, want in EXPECT.items():
        assert status[inst].startswith(want), (inst, status[inst])
    derived = {r[1]: r[5] for r in rows}
    assert derived["XMA"] == pytest.approx(10.0) and derived["XMG"] == pytest.approx(10.0)
    assert derived["XMS"] == pytest.approx(0.5)
    assert "+20.0 %" in status["XMB"]


def test_sizing_main_with_tables(tmp_path, capsys):
    tables = synthetic_tables(tmp_path)
    rc = sizing.main(["--budgets", str(CASES / "sizing_budgets.toml"), "--tables", str(tables),
                      "--root", str(ROOT)])
    out = capsys.readouterr().out
    assert rc == 1 and "4 of 9 devices match" in out
    # the matching entries alone pass
    good = tmp_path / "good.toml"
    text = (CASES / "sizing_budgets.toml").read_text()
    blocks = text.split("\n\n")
    keep = [b for b in blocks if "[[device]]" in b and any(f'"{i}"' in b for i in ("XMA", "XMC", "XMG", "XMS"))]
    good.write_text("\n\n".join(keep) + "\n")
    assert sizing.main(["--budgets", str(good), "--tables", str(tables), "--root", str(ROOT)]) == 0


def test_sizing_fails_without_tables(tmp_path, capsys):
    rc = sizing.main(["--budgets", str(CASES / "sizing_budgets.toml"), "--tables", str(tmp_path / "none"),
                      "--root", str(ROOT)])
    assert rc == 1 and "make tables" in capsys.readouterr().err


def test_sizing_rejects_bad_budgets(tmp_path):
    empty = tmp_path / "empty.toml"
    empty.write_text("# nothing\n")
    assert sizing.main(["--budgets", str(empty)]) == 1
    both = tmp_path / "both.toml"
    both.write_text('[[device]]\ncell="c"\ninstance="X1"\ndevice="nfet_01v8"\nL=1\ngm_id=10\nid=1e-6\ngm=1e-5\n')
    with pytest.raises(sizing.BudgetError):
        sizing.load_budgets(both)
    assert sizing.main(["--budgets", str(tmp_path / "absent.toml")]) == 1


# ---------------------------------------------------------------- cm_error

def test_cm_error_known_bend_up():
    # flat at 10 uV, then a bend that rises 0.3 mV over the last 50 mV
    vin = np.linspace(0.15, 0.65, 101)
    err = 1e-5 + np.where(vin > 0.6, 0.3e-3 * (vin - 0.6) / 0.05, 0.0)
    r = cm_error(vin, err, 0.4)
    assert r.worst == pytest.approx(0.3e-3, rel=1e-9)
    assert r.at == pytest.approx(0.65)
    assert r.ref == pytest.approx(1e-5)


def test_cm_error_known_bend_down():
    # the bend of the pair running short of room: err falls 1.9 mV towards INP = 0.15 V
    vin = np.linspace(0.15, 0.65, 101)
    err = -0.2e-3 - np.where(vin < 0.2, 1.9e-3 * (0.2 - vin) / 0.05, 0.0)
    r = cm_error(vin, err, 0.4)
    assert r.worst == pytest.approx(1.9e-3, rel=1e-9)
    assert r.at == pytest.approx(0.15)


def test_cm_error_interpolates_reference_between_points():
    vin = np.array([0.15, 0.35, 0.45, 0.65])
    err = np.array([0.0, 1.0, 3.0, 2.0])          # err(0.4) = 2.0 by interpolation
    r = cm_error(vin, err, 0.4)
    assert r.ref == pytest.approx(2.0)
    assert r.worst == pytest.approx(2.0) and r.at == pytest.approx(0.15)


@pytest.mark.parametrize("vin, err", [
    ([0.15, 0.4, 0.65], [0.0, float("nan"), 0.0]),   # a garbled value
    ([0.15, 0.4, 0.4, 0.65], [0.0, 0.0, 0.0, 0.0]),  # a repeated input level
    ([0.65, 0.4, 0.15], [0.0, 0.0, 0.0]),            # a sweep that runs backwards
    ([0.15, 0.4], [0.0]),                            # unequal lengths
    ([0.45, 0.65], [0.0, 0.0]),                      # 0.4 V outside the sweep
])
def test_cm_error_refuses_bad_input(vin, err):
    with pytest.raises(ValueError):
        cm_error(vin, err, 0.4)


# ---------------------------------------------------------------- centroids

def row(pattern, pitch=2.0, w=16.0, l=6.0):
    """Devices of a one-row pattern such as 'ABBA', split into the A and B groups."""
    groups = {"A": [], "B": []}
    for i, c in enumerate(pattern):
        groups[c].append((i * pitch, 0.0, w, l))
    return groups["A"], groups["B"]


def test_centroid_abba_gives_zero():
    a, b = row("ABBAABBA")
    assert separation(a, b) == pytest.approx(0.0, abs=1e-12)


def test_centroid_aabb_one_pitch_from_the_centre():
    a, b = row("AABB", pitch=2.0)
    assert offset(a, a + b) == pytest.approx(2.0)      # one pitch from the common centre
    assert separation(a, b) == pytest.approx(4.0)      # so two pitches apart


def test_centroid_weights_by_area():
    # a device of four times the area pulls the centroid four times as hard
    assert centroid([(0.0, 0.0, 1.0, 1.0), (5.0, 0.0, 2.0, 2.0)]) == pytest.approx((4.0, 0.0))


def test_centroid_refuses_empty_and_zero_area():
    with pytest.raises(ValueError):
        centroid([])
    with pytest.raises(ValueError):
        centroid([(0.0, 0.0, 0.0, 1.0)])


def test_read_ext_devices_units_and_nets():
    d = read_ext_devices(CASES / "centroid_small.ext")
    assert len(d) == 3
    assert d[0].model == "sky130_fd_pr__pfet_01v8_lvt"
    assert (d[0].w, d[0].l) == pytest.approx((16.0, 6.0))
    assert (d[1].x, d[1].y) == pytest.approx((10.0, 0.0))
    assert d[0].gate == "INP" and d[0].terms == ("TN", "S")
    assert d[2].w == pytest.approx(2.85) and d[2].terms == ("FB", "R1B")


def test_read_ext_devices_refuses_garbled(tmp_path):
    bad = tmp_path / "bad.ext"
    bad.write_text("scale 1000 1 500000\ndevice msubckt sky130_fd_pr__nfet_01v8 zero 0 1 1 l=30\n")
    with pytest.raises(ValueError):
        read_ext_devices(bad)
    nodev = tmp_path / "nodev.ext"
    nodev.write_text("scale 1000 1 500000\n")
    with pytest.raises(ValueError):
        read_ext_devices(nodev)
