# ------------------------------------------------------------------------------
# test_sparams.py  S-parameter figures on known two-ports
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from helpers import parse_figures, run_deck, run_module, truncate
from measure import sparams
from measure.common import MeasureError
from measure.raw import read_raw

ATTENUATION = 10 ** (-10 / 20)


def sweeps(directory):
    wide = sparams.network_from_raw(read_raw(directory / "sp_wide.raw"))
    band = sparams.network_from_raw(read_raw(directory / "sp_band.raw"))
    return wide, band


def flat(frequency, s11, s12, s21, s22):
    ones = np.ones(len(frequency))
    return sparams.network(frequency, s11 * ones, s12 * ones, s21 * ones, s22 * ones)


# ------------------------------------------------------------------------------
# Known two-ports through ngspice
# ------------------------------------------------------------------------------

def test_attenuator_cli(tmp_path):
    run_deck("attenuator_10db.cir", tmp_path)
    result = run_module("measure.sparams", "--wide", tmp_path / "sp_wide.raw", "--band", tmp_path / "sp_band.raw")
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)
    assert list(figures) == ["s21_db", "s11_max_db", "s11_max_ghz", "k_min", "k_min_ghz",
                             "delta_max", "delta_max_ghz", "s21_low_db", "s21_high_db"]
    assert figures["s21_db"] == pytest.approx(-10.0, abs=1e-3)
    assert figures["s21_low_db"] == pytest.approx(-10.0, abs=1e-3)
    assert figures["s21_high_db"] == pytest.approx(-10.0, abs=1e-3)
    assert figures["s11_max_db"] < -60
    assert 2.40 <= figures["s11_max_ghz"] <= 2.48

    # matched attenuator of voltage ratio a: K = (1 + a^4) / (2 a^2), |delta| = a^2
    assert figures["k_min"] == pytest.approx((1 + ATTENUATION ** 4) / (2 * ATTENUATION ** 2), rel=1e-4)
    assert figures["k_min"] == pytest.approx(5.05, rel=1e-4)
    assert figures["delta_max"] == pytest.approx(0.1, rel=1e-4)


def test_lpad(tmp_path):
    # series 50 ohm then shunt 50 ohm: ABCD = [[2, 50], [0.02, 1]], so
    # S11 = 0.2, S22 = -0.2, S21 = S12 = 0.4, delta = -0.2, K = 3
    run_deck("lpad.cir", tmp_path)
    wide, band = sweeps(tmp_path)
    assert band.s[:, 0, 0].real == pytest.approx(0.2, abs=1e-6)
    assert band.s[:, 1, 1].real == pytest.approx(-0.2, abs=1e-6)
    assert band.s[:, 1, 0].real == pytest.approx(0.4, abs=1e-6)
    figures = sparams.figures(wide, band)
    assert figures["s21_db"] == pytest.approx(20 * np.log10(0.4), abs=1e-4)
    assert figures["s11_max_db"] == pytest.approx(20 * np.log10(0.2), abs=1e-4)
    assert figures["k_min"] == pytest.approx(3.0, rel=1e-5)
    assert figures["delta_max"] == pytest.approx(0.2, rel=1e-5)
    assert sparams.delta(band).real == pytest.approx(-0.2, abs=1e-6)


def test_bypassed_pad(tmp_path):
    run_deck("bypassed_pad.cir", tmp_path)
    wide, band = sweeps(tmp_path)
    series, capacitance, shunt, z0 = 50.0, 1e-12, 50.0, 50.0

    # ABCD of a series Z then a shunt R is [[1 + Z/R, Z], [1/R, 1]]
    def closed_form(frequency):
        z = series / (1 + 2j * np.pi * frequency * capacitance * series)
        a, b, c, d = 1 + z / shunt, z, 1 / shunt, 1.0
        denominator = a + b / z0 + c * z0 + d
        s11 = (a + b / z0 - c * z0 - d) / denominator
        s22 = (-a + b / z0 - c * z0 + d) / denominator
        s21 = 2 / denominator
        return s11, s21, s22

    for ntwk in (wide, band):
        s11, s21, s22 = closed_form(ntwk.f)
        assert np.abs(ntwk.s[:, 0, 0] - s11).max() < 1e-6
        assert np.abs(ntwk.s[:, 1, 0] - s21).max() < 1e-6
        assert np.abs(ntwk.s[:, 0, 1] - s21).max() < 1e-6
        assert np.abs(ntwk.s[:, 1, 1] - s22).max() < 1e-6

    # K falls from 3 (the bare pad) towards 1 (a shunt resistor) as C bypasses
    frequency = np.concatenate([wide.f, band.f])
    s11, s21, s22 = closed_form(frequency)
    delta = np.abs(s11 * s22 - s21 * s21)
    k = (1 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + delta ** 2) / (2 * np.abs(s21) ** 2)
    figures = sparams.figures(wide, band)
    assert k[np.argmin(frequency)] == pytest.approx(3.0, rel=1e-3)
    assert figures["k_min"] == pytest.approx(k.min(), rel=1e-5)
    assert figures["k_min"] < 1.5
    assert figures["k_min_ghz"] == pytest.approx(10.0)
    assert figures["delta_max"] == pytest.approx(delta.max(), rel=1e-5)
    assert figures["delta_max_ghz"] == pytest.approx(frequency[np.argmax(delta)] / 1e9)

    centre_s11, centre_s21, _ = closed_form(np.array([2.45e9]))
    assert figures["s21_db"] == pytest.approx(20 * np.log10(np.abs(centre_s21[0])), abs=1e-3)
    band_s11 = 20 * np.log10(np.abs(closed_form(band.f)[0]))
    assert figures["s11_max_db"] == pytest.approx(band_s11.max(), abs=1e-6)
    assert figures["s11_max_ghz"] == pytest.approx(band.f[np.argmax(band_s11)] / 1e9)


# ------------------------------------------------------------------------------
# Out-of-band gain
# ------------------------------------------------------------------------------

RESONANCE = 10 ** 9.85


def series_rlc_s21(frequency, resistance=50.0, inductance=5.054058485739955e-10, capacitance=1e-12):
    # series Z between two 50 ohm ports: S21 = 2 Z0 / (2 Z0 + Z)
    omega = 2 * np.pi * frequency
    z = resistance + 1j * omega * inductance + 1 / (1j * omega * capacitance)
    return 100.0 / (100.0 + z)


def test_series_rlc_out_of_band(tmp_path):
    run_deck("series_rlc.cir", tmp_path)
    wide, band = sweeps(tmp_path)
    assert np.abs(wide.s[:, 1, 0] - series_rlc_s21(wide.f)).max() < 1e-6
    figures = sparams.figures(wide, band)

    # at resonance only the 50 ohm is left: S21 = 100 / 150
    assert figures["s21_high_db"] == pytest.approx(20 * np.log10(2 / 3), abs=1e-4)
    assert sparams.s21_max(wide)[1] == pytest.approx(RESONANCE, rel=1e-9)

    # 1.2 GHz lies between sweep points and is read on the straight line between them
    between = np.interp(1.2e9, wide.f, np.abs(series_rlc_s21(wide.f)))
    assert figures["s21_low_db"] == pytest.approx(20 * np.log10(between), abs=1e-5)
    assert figures["s21_low_db"] == pytest.approx(20 * np.log10(abs(series_rlc_s21(1.2e9))), abs=0.02)
    assert figures["s21_low_db"] == pytest.approx(-5.9, abs=0.1)


def test_s21_high_looks_only_from_5_to_10_ghz():
    frequency = np.array([0.1e9, 1.2e9, 4.9e9, 5e9, 7e9, 10e9, 12e9])
    s21 = np.array([9.0, 0.5, 8.0, 0.2, 0.4, 0.3, 7.0])
    wide = sparams.network(frequency, 0 * s21, 0.01 + 0 * s21, s21, 0 * s21)
    value, where = sparams.s21_max(wide)
    assert value == pytest.approx(20 * np.log10(0.4))
    assert where == 7e9
    assert sparams.s21_db_at(wide, 1.2e9) == pytest.approx(20 * np.log10(0.5))


def test_s21_low_needs_the_sweep_to_reach_1p2_ghz():
    wide = flat(np.array([2e9, 5e9, 10e9]), 0.0, 0.3, 0.3, 0.0)
    band = flat(BAND, 0.0, 0.3, 0.3, 0.0)
    with pytest.raises(MeasureError, match="1.2 GHz lies outside the sweep"):
        sparams.figures(wide, band)


def test_s21_high_needs_points_from_5_to_10_ghz():
    wide = flat(np.array([0.1e9, 1e9, 4e9, 10.5e9]), 0.0, 0.3, 0.3, 0.0)
    with pytest.raises(MeasureError, match="no sweep point within 5 to 10 GHz"):
        sparams.s21_max(wide)


def test_truncated_sweep_prints_nothing(tmp_path):
    run_deck("series_rlc.cir", tmp_path)
    truncate(tmp_path / "sp_wide.raw", tmp_path / "half.raw")
    result = run_module("measure.sparams", "--wide", tmp_path / "half.raw", "--band", tmp_path / "sp_band.raw")
    assert result.returncode != 0
    assert result.stdout == ""


# ------------------------------------------------------------------------------
# Worst-value picks
# ------------------------------------------------------------------------------

BAND = np.array([2.40e9, 2.44e9, 2.48e9])
WIDE = np.array([0.1e9, 1e9, 10e9])


@pytest.mark.parametrize("order", [1, -1])
def test_k_min_either_end(order):
    # K of a matched attenuator falls as its loss falls
    ratios = np.array([0.9, 0.5, 0.3])[::order]
    wide = sparams.network(WIDE, 0 * ratios, ratios, ratios, 0 * ratios)
    band = flat(BAND, 0.0, 0.3, 0.3, 0.0)
    value, frequency = sparams.k_min([wide, band])
    assert value == pytest.approx((1 + 0.9 ** 4) / (2 * 0.9 ** 2))
    assert frequency == (0.1e9 if order == 1 else 10e9)

    value, frequency = sparams.delta_max([wide, band])
    assert value == pytest.approx(0.81)
    assert frequency == (0.1e9 if order == 1 else 10e9)


@pytest.mark.parametrize("order", [1, -1])
def test_s11_max_either_end(order):
    s11 = np.array([0.5, 0.1, 0.2])[::order]
    band = sparams.network(BAND, s11, 0.1 + 0 * s11, 2 + 0 * s11, 0 * s11)
    value, frequency = sparams.s11_max(band)
    assert value == pytest.approx(20 * np.log10(0.5))
    assert frequency == (2.40e9 if order == 1 else 2.48e9)


def test_worst_in_band_sweep():
    wide = flat(WIDE, 0.0, 0.3, 0.3, 0.0)
    band = flat(BAND, 0.0, 0.8, 0.8, 0.0)
    value, frequency = sparams.k_min([wide, band])
    assert value == pytest.approx((1 + 0.8 ** 4) / (2 * 0.8 ** 2))
    assert frequency == 2.40e9


def test_s21_interpolated_at_centre():
    frequency = np.array([2.40e9, 2.44e9, 2.46e9, 2.48e9])
    s21 = np.array([1.0, 2.0, 4.0, 8.0])
    band = sparams.network(frequency, 0 * s21, 0.01 + 0 * s21, s21, 0 * s21)
    assert sparams.s21_db_at(band) == pytest.approx(20 * np.log10(3.0))


def test_no_band_points():
    with pytest.raises(MeasureError):
        sparams.s11_max(flat(WIDE, 0.1, 0.1, 0.1, 0.1))
    with pytest.raises(MeasureError):
        sparams.s21_db_at(flat(np.array([1e9, 2e9]), 0.1, 0.1, 0.1, 0.1))


# ------------------------------------------------------------------------------
# Wide stability range
# ------------------------------------------------------------------------------

def matched_k(ratio, s22):
    # S11 = 0 and S12 = S21 = ratio, so |delta| = ratio^2
    return (1 - s22 ** 2 + ratio ** 4) / (2 * ratio ** 2)


@pytest.mark.parametrize("order", [1, -1])
def test_k_wide_reaches_past_the_main_range(order):
    # the least stable point lies above 10 GHz, at 20 or 30 GHz by order
    frequency = np.array([0.1e9, 5e9, 10e9, 20e9, 30e9])
    above = [0.9, 0.5][::order]
    ratios = np.array([0.3, 0.2, 0.25] + above)
    wide = sparams.network(frequency, 0 * ratios, ratios, ratios, 0.1 + 0 * ratios)
    band = flat(BAND, 0.0, 0.1, 0.1, 0.1)
    figures = sparams.figures(wide, band, 30e9)
    assert figures["k_min"] == pytest.approx(matched_k(0.3, 0.1), rel=1e-6)
    assert figures["k_min_ghz"] == pytest.approx(0.1)
    assert figures["k_wide_min"] == pytest.approx(matched_k(0.9, 0.1), rel=1e-6)
    assert figures["k_wide_min_ghz"] == pytest.approx(20.0 if order == 1 else 30.0)
    assert figures["s22_wide_max"] == pytest.approx(0.1)


@pytest.mark.parametrize("order", [1, -1])
def test_largest_reflections_to_30_ghz(order):
    # |S11| peaks at 1.05 and |S22| at 0.98 above 10 GHz, at 15 or 30 GHz by order
    frequency = np.array([0.1e9, 5e9, 10e9, 15e9, 30e9])
    s11 = np.array([0.2, 0.3, 0.4] + [1.05, 0.6][::order])
    s22 = np.array([0.5, 0.4, 0.7] + [0.98, 0.9][::-order])
    wide = sparams.network(frequency, s11, 0.01 + 0 * s11, 0.1 + 0 * s11, s22)
    band = flat(BAND, 0.1, 0.01, 0.1, 0.3)
    figures = sparams.figures(wide, band, 30e9)
    assert figures["s11_wide_max"] == pytest.approx(1.05)
    assert figures["s11_wide_max_ghz"] == pytest.approx(15.0 if order == 1 else 30.0)
    assert figures["s22_wide_max"] == pytest.approx(0.98)
    assert figures["s22_wide_max_ghz"] == pytest.approx(30.0 if order == 1 else 15.0)


def test_largest_reflection_is_not_sign_blind():
    # a reflection of -1.2 is larger in magnitude than +0.9
    frequency = np.array([0.1e9, 10e9, 20e9, 30e9])
    s22 = np.array([0.1, 0.9, -1.2, 0.3])
    wide = sparams.network(frequency, 0 * s22, 0.01 + 0 * s22, 0.1 + 0 * s22, s22)
    figures = sparams.figures(wide, flat(BAND, 0.1, 0.01, 0.1, 0.1), 30e9)
    assert figures["s22_wide_max"] == pytest.approx(1.2)
    assert figures["s22_wide_max_ghz"] == pytest.approx(20.0)


def test_k_wide_needs_the_sweep_to_reach_it(tmp_path):
    run_deck("attenuator_10db.cir", tmp_path)
    result = run_module("measure.sparams", "--wide", tmp_path / "sp_wide.raw", "--band", tmp_path / "sp_band.raw",
                        "--stability-ghz", "30")
    assert result.returncode != 0
    assert "short of 30 GHz" in result.stderr
    assert result.stdout == ""
