# ------------------------------------------------------------------------------
# test_compression.py  stepped-power compression on a known cubic
# ------------------------------------------------------------------------------

import csv

import numpy as np
import pytest

from helpers import parse_figures, run_deck, run_module, time_grid, write_raw
from measure import compression
from measure.common import MeasureError

F0           = 2.45e9
STEP_CYCLES  = 24
LEVELS       = np.arange(-30, 7)
R_SOURCE     = 50.0
A1           = 4.0
A3           = 12.41
VCC          = 1.5
ICC          = 20e-3
VREF         = 0.9
IREF         = 0.5e-3
P_DC         = VCC * ICC + VREF * IREF


def staircase(a1=A1, a3=A3, vcc_sign=-1.0):
    """Stepped-power transient of y = a1 x - a3 x^3 with a matched input."""
    step = STEP_CYCLES / F0
    time = time_grid(len(LEVELS) * step, 1 / (80 * F0))
    index = np.minimum((time / step).astype(int), len(LEVELS) - 1)
    pav = LEVELS[index].astype(float)
    amplitude = np.sqrt(2 * R_SOURCE * 10 ** ((pav - 30) / 10))
    phase = 2 * np.pi * F0 * time
    x = amplitude * np.cos(phase)
    return {
        "time":                   time,
        "v(pav)":                 pav,
        "v(rfout)":               a1 * x - a3 * x ** 3,
        "v(rfin)":                x,
        "i(vsense)":              x / R_SOURCE,
        "v(vcc)":                 np.full_like(time, VCC),
        "i(vvcc)":                vcc_sign * (ICC + 4e-3 * np.cos(2 * phase)),
        "v(iref)":                np.full_like(time, VREF),
        "i(viref)":               -np.full_like(time, IREF),
        "v(xdut.q1.c)":           VCC + 0.3 * np.sin(phase),
        "v(xdut.q1.b)":           0.85 + 0.05 * np.sin(phase),
        "v(xdut.q1.e)":           np.full_like(time, 0.05),
        "i(xdut.vib)":            -3e-6 + 1e-6 * np.cos(phase),
        "v(xdut.q2.c)":           VCC + 0.5 * np.sin(phase),
        "v(xdut.q2.b)":           0.85 + 0.05 * np.sin(phase),
        "v(xdut.q2.e)":           np.full_like(time, 0.05),
        "v(xdut.vcas)":           1.9 + 0.04 * np.sin(2 * phase),
    }


def closed_form():
    """P1dB from the cubic: fundamental gain 1 - 0.75 (a3/a1) A^2 = 10^(-1/20)."""
    compressed = 10 ** (-1 / 20)
    amplitude_squared = (1 - compressed) * 4 / 3 * A1 / A3
    pav_w = amplitude_squared / (2 * R_SOURCE)
    pout_w = (A1 * compressed) ** 2 * pav_w
    return {
        "p1db_in_dbm": 10 * np.log10(pav_w) + 30,
        "p1db_dbm":    10 * np.log10(pout_w) + 30,
        "pae_pct":     100 * (pout_w - pav_w) / P_DC,
    }


@pytest.fixture(scope="module")
def cubic_raw(tmp_path_factory):
    return write_raw(tmp_path_factory.mktemp("cubic") / "pcomp.raw", staircase())


# ------------------------------------------------------------------------------
# Known cubic
# ------------------------------------------------------------------------------

def test_closed_form_is_the_textbook_one():
    assert (1 - 10 ** (-1 / 20)) * 4 / 3 == pytest.approx(0.145, abs=1e-3)


def test_cubic_figures(cubic_raw, tmp_path):
    table_path = tmp_path / "steps.csv"
    result = run_module("measure.compression", cubic_raw, "--table", table_path,
                        "--hbt", "q1=v(xdut.q1.c),v(xdut.q1.b),v(xdut.q1.e)",
                        "--current", "q1_ib=i(xdut.vib)")
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)
    expected = closed_form()

    assert figures["gain_db"] == pytest.approx(20 * np.log10(A1), abs=0.02)
    assert figures["p1db_dbm"] == pytest.approx(expected["p1db_dbm"], abs=0.05)
    assert figures["p1db_in_dbm"] == pytest.approx(expected["p1db_in_dbm"], abs=0.05)
    assert figures["pae_pct"] == pytest.approx(expected["pae_pct"], rel=0.02)
    assert figures["idc_ma"] == pytest.approx(ICC * 1e3, rel=1e-3)

    # the cubic peaks at A = sqrt(a1 / (3 a3)) on the input
    peak = np.sqrt(A1 / (3 * A3))
    expected_psat = 10 * np.log10((A1 * peak - 0.75 * A3 * peak ** 3) ** 2 / 100) + 30
    assert figures["psat_dbm"] == pytest.approx(expected_psat, abs=0.2)

    assert figures["q1_vce_dc_v"] == pytest.approx(VCC - 0.05, abs=1e-3)
    assert figures["q1_vce_pk_v"] == pytest.approx(VCC - 0.05 + 0.3, abs=2e-3)
    assert figures["q1_vcb_pk_v"] == pytest.approx(VCC - 0.85 + 0.25, abs=2e-3)
    assert figures["q1_ib_ua"] == pytest.approx(-3.0, abs=0.01)
    assert figures["q1_ib_min_ma"] == pytest.approx(-4e-3, abs=1e-5)

    with open(table_path) as handle:
        rows = list(csv.DictReader(handle))
    assert len(rows) == len(LEVELS)
    assert float(rows[0]["pav_dbm"]) == -30
    assert float(rows[0]["gain_db"]) == pytest.approx(20 * np.log10(A1), abs=0.02)
    assert float(rows[0]["pdc_mw"]) == pytest.approx(P_DC * 1e3, rel=1e-3)
    assert float(rows[0]["pin_mw"]) == pytest.approx(1e-3, rel=1e-2)


@pytest.mark.parametrize("order", [("q1", "q2"), ("q2", "q1")])
def test_group_takes_the_highest_vcb(cubic_raw, order):
    devices = {"q1": "q1=v(xdut.q1.c),v(xdut.q1.b),v(xdut.q1.e)",
               "q2": "q2=v(xdut.q2.c),v(xdut.q2.b),v(xdut.q2.e)"}
    result = run_module("measure.compression", cubic_raw,
                        "--hbt", devices[order[0]], "--hbt", devices[order[1]],
                        "--group", f"top={order[0]},{order[1]}", "--ripple", "vcas=v(xdut.vcas)")
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)
    assert figures["q2_vcb_pk_v"] == pytest.approx(VCC - 0.85 + 0.45, abs=2e-3)
    assert figures["top_vcb_pk_v"] == pytest.approx(figures["q2_vcb_pk_v"])
    assert figures["top_vcb_pk_v"] > figures["q1_vcb_pk_v"] + 0.15
    assert figures["vcas_pp_v"] == pytest.approx(0.08, abs=1e-3)


def test_rated_input_is_the_last_step_below_the_limit():
    vectors = staircase()
    swing = np.sqrt(2 * R_SOURCE * 10 ** ((vectors["v(pav)"] - 30) / 10))
    vectors["v(xdut.q2.c)"] = VCC + 20 * swing * np.sin(2 * np.pi * F0 * vectors["time"])
    hbts = [("q2", ("v(xdut.q2.c)", "v(xdut.q2.b)", "v(xdut.q2.e)"))]
    # the base swings 0.05 V in phase, so peak Vcb = VCC - 0.9 + 20 A and
    # 1.5 V is crossed where A = 0.045 V, at -16.9 dBm
    crossing_dbm = 10 * np.log10(0.045 ** 2 / (2 * R_SOURCE)) + 30
    table, windows = compression.step_table(vectors)
    peaks = compression.step_peak_vcb(vectors, [nodes for _, nodes in hbts], windows)
    assert compression.rated_input(table["pav"], peaks, 1.5) == np.floor(crossing_dbm) == -17


@pytest.mark.parametrize("order", [1, -1])
def test_rated_input_stops_at_the_first_excess(order):
    pav = np.arange(-5, 0)
    peaks = np.array([1.0, 1.1, 2.5, 1.2, 1.3])
    if order == -1:
        peaks = np.array([1.0, 1.1, 1.2, 1.3, 2.5])
    assert compression.rated_input(pav, peaks, 2.0) == (-4 if order == 1 else -2)


def test_rated_input_over_the_limit_at_once():
    with pytest.raises(MeasureError, match="already"):
        compression.rated_input(np.arange(-5, 0), np.full(5, 3.0), 2.0)


def test_group_of_unknown_device_is_an_error(cubic_raw):
    result = run_module("measure.compression", cubic_raw,
                        "--hbt", "q1=v(xdut.q1.c),v(xdut.q1.b),v(xdut.q1.e)", "--group", "top=q1,q9")
    assert result.returncode != 0
    assert "q9" in result.stderr


def test_step_table_signs():
    table, _ = compression.step_table(staircase())
    assert np.all(table["pdc"] == pytest.approx(P_DC, rel=1e-3))
    assert np.all(table["pin"] > 0)
    assert 10 * np.log10(table["pin"][10]) + 30 == pytest.approx(LEVELS[10], abs=0.02)
    assert np.all(table["idc"] == pytest.approx(ICC, rel=1e-3))


def test_supply_sign_option(tmp_path, capsys):
    path = write_raw(tmp_path / "positive.raw", staircase(vcc_sign=+1.0))
    assert compression.main([str(path)]) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "DC power" in captured.err

    assert compression.main([str(path), "--ivcc-sign", "+1"]) == 0
    assert parse_figures(capsys.readouterr().out)["pae_pct"] == pytest.approx(closed_form()["pae_pct"], rel=0.02)


def test_input_sign_matters():
    vectors = staircase()
    normal = compression.figures(vectors)[0]
    reversed_sign = compression.figures(vectors, compression.Options(iin_sign=-1.0))[0]
    assert reversed_sign["pae_pct"] > normal["pae_pct"] * 1.1


# ------------------------------------------------------------------------------
# Failures
# ------------------------------------------------------------------------------

def test_linear_amplifier_is_an_error(tmp_path, capsys):
    path = write_raw(tmp_path / "linear.raw", staircase(a3=0.0))
    with pytest.raises(MeasureError, match="never falls"):
        compression.figures(staircase(a3=0.0))
    assert compression.main([str(path), "--table", str(tmp_path / "steps.csv")]) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "never falls" in captured.err
    assert not (tmp_path / "steps.csv").exists()


def test_short_steps_are_an_error():
    vectors = staircase()
    with pytest.raises(MeasureError, match="shorter than"):
        compression.figures(vectors, compression.Options(cycles=40))


def test_unequal_steps_are_an_error():
    vectors = staircase()
    pav = vectors["v(pav)"].copy()
    pav[(vectors["time"] > 5 * STEP_CYCLES / F0) & (vectors["time"] < 5.5 * STEP_CYCLES / F0)] += 1
    vectors["v(pav)"] = pav
    with pytest.raises(MeasureError, match="equal length"):
        compression.find_steps(vectors["time"], vectors["v(pav)"])


def test_ramped_edges():
    # a finite rise time spreads each edge over several samples
    step = STEP_CYCLES / F0
    time = np.linspace(0, 8 * step, 8001)
    level = np.clip((time % step) / (0.02 * step), 0, 1)
    pav = -30 + np.floor(time / step) - 1 + level
    pav[time < 0.02 * step] = -30
    steps = compression.find_steps(time, pav)
    assert len(steps) == 8
    assert [step.pav_dbm for step in steps] == pytest.approx(list(range(-30, -22)))
    assert all(b.t_start - a.t_stop < 0.03 * step for a, b in zip(steps, steps[1:]))


# ------------------------------------------------------------------------------
# Real ngspice staircase
# ------------------------------------------------------------------------------

def test_ngspice_staircase(tmp_path):
    # same cubic built from behavioural sources, with a PWL staircase and a
    # non-uniform ngspice time grid
    run_deck("stepped_cubic.cir", tmp_path)
    result = run_module("measure.compression", tmp_path / "pcomp.raw")
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)
    assert list(figures) == ["gain_db", "p1db_dbm", "p1db_in_dbm", "pae_pct", "psat_dbm", "idc_ma"]
    expected = closed_form()
    assert figures["gain_db"] == pytest.approx(20 * np.log10(A1), abs=0.02)
    assert figures["p1db_dbm"] == pytest.approx(expected["p1db_dbm"], abs=0.05)
    assert figures["pae_pct"] == pytest.approx(expected["pae_pct"], rel=0.02)
    assert figures["idc_ma"] == pytest.approx(20.0, rel=1e-6)
