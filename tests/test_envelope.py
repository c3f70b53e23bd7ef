# ------------------------------------------------------------------------------
# test_envelope.py  EN settling on a synthetic exponential envelope
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from helpers import parse_figures, run_module, time_grid, write_raw
from measure import envelope
from measure.common import MeasureError

F0      = 2.45e9
T_EN    = 5e-9
TAU     = 4e-9
PAV     = -10.0
GAIN    = 15.0
LEAK    = 0.01


def enable_edge(t_stop=T_EN + 50e-9, leak=LEAK):
    """Output that rises as 1 - exp(-t / tau) from a leakage floor at EN."""
    time = time_grid(t_stop, 1 / (60 * F0), seed=5)
    final = np.sqrt(2 * 50 * 10 ** ((PAV + GAIN - 30) / 10))
    rise = np.where(time > T_EN, 1 - np.exp(-(time - T_EN) / TAU), 0.0)
    amplitude = final * (leak + (1 - leak) * rise)
    return time, amplitude * np.cos(2 * np.pi * F0 * time)


def expected_settling(leak=LEAK, band_db=0.5):
    # (1 - leak) exp(-t / tau) = 1 - 10^(-band / 20)
    return TAU * np.log((1 - leak) / (1 - 10 ** (-band_db / 20)))


def test_settling_and_gain(tmp_path):
    time, vout = enable_edge()
    path = write_raw(tmp_path / "enable.raw", {"time": time, "v(rfout)": vout})
    result = run_module("measure.envelope", path, "--t-en", T_EN, "--pav-dbm", PAV, "--before")
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)
    assert list(figures) == ["gain_db", "settle_ns", "gain_off_db"]
    assert figures["gain_db"] == pytest.approx(GAIN, abs=0.02)
    assert expected_settling() == pytest.approx(11.50e-9, abs=0.01e-9)
    # windows are 1.6 ns apart, and the dB deviation is interpolated between
    # their centres, so 0.2 ns is the resolution of the figure here
    assert figures["settle_ns"] == pytest.approx(expected_settling() * 1e9, abs=0.2)
    assert figures["gain_off_db"] == pytest.approx(GAIN + 20 * np.log10(LEAK), abs=0.05)


def test_settling_band_option():
    time, vout = enable_edge()
    figures = envelope.figures(time, vout, T_EN, PAV, band_db=0.1)
    assert figures["settle_ns"] == pytest.approx(expected_settling(band_db=0.1) * 1e9, abs=0.2)
    assert "gain_off_db" not in figures


def test_falling_envelope():
    time, vout = enable_edge()
    settled = time > T_EN
    reversed_vout = np.where(settled, vout * np.exp(-(time - T_EN) / TAU), vout)
    figures = envelope.figures(time, reversed_vout, T_EN, PAV)
    assert figures["gain_db"] < GAIN - 40
    assert figures["settle_ns"] > 0


def test_already_settled():
    time = time_grid(20e-9, 1 / (60 * F0))
    vout = 0.1 * np.cos(2 * np.pi * F0 * time)
    figures = envelope.figures(time, vout, 2e-9, PAV)
    assert figures["settle_ns"] == pytest.approx(2 / F0 * 1e9)


def test_edge_after_run():
    time, vout = enable_edge(t_stop=T_EN + 1e-9)
    with pytest.raises(MeasureError, match="fewer than two windows"):
        envelope.figures(time, vout, T_EN, PAV)
