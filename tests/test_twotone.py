# ------------------------------------------------------------------------------
# test_twotone.py  OIP3 of a known cubic
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from helpers import parse_figures, run_module, time_grid, write_raw
from measure import twotone
from measure.common import MeasureError

F1    = 2.4495e9
F2    = 2.4505e9
A1    = 4.0
A3    = 12.41
R     = 50.0


def two_tone(amplitude, t_stop=1.2e-6):
    time = time_grid(t_stop, 1 / (60 * F2), seed=7)
    x = amplitude * (np.cos(2 * np.pi * F1 * time) + np.cos(2 * np.pi * F2 * time + 0.4))
    return time, A1 * x - A3 * x ** 3


def dbm(amplitude):
    return 10 * np.log10(amplitude ** 2 / (2 * R)) + 30


def test_oip3_of_cubic(tmp_path):
    amplitude = 0.01
    time, vout = two_tone(amplitude)
    path = write_raw(tmp_path / "twotone.raw", {"time": time, "v(rfout)": vout})
    result = run_module("measure.twotone", path, "--f1", F1, "--f2", F2)
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)
    assert list(figures) == ["pout_tone_dbm", "im3_dbm", "oip3_dbm"]

    # per tone a1 A - 9/4 a3 A^3, per product 3/4 a3 A^3
    assert figures["pout_tone_dbm"] == pytest.approx(dbm(A1 * amplitude - 2.25 * A3 * amplitude ** 3), abs=0.02)
    assert figures["im3_dbm"] == pytest.approx(dbm(0.75 * A3 * amplitude ** 3), abs=0.05)

    # intercept from the small-signal terms: A_ip3^2 = 4 a1 / (3 a3)
    oip3 = 10 * np.log10(A1 ** 2 * 4 * A1 / (3 * A3) / (2 * R)) + 30
    assert figures["oip3_dbm"] == pytest.approx(oip3, abs=0.2)


def test_oip3_does_not_depend_on_drive():
    low = twotone.figures(*two_tone(0.005), F1, F2)
    high = twotone.figures(*two_tone(0.01), F1, F2)
    assert high["im3_dbm"] - low["im3_dbm"] == pytest.approx(3 * 20 * np.log10(2), abs=0.05)
    assert high["oip3_dbm"] == pytest.approx(low["oip3_dbm"], abs=0.05)


def test_window_is_whole_beat_periods():
    time = np.linspace(0, 3.5e-6, 11)
    assert twotone.window(time, F1, F2, 2.5e-6) == pytest.approx((1.5e-6, 3.5e-6))
    with pytest.raises(MeasureError, match="beat period"):
        twotone.window(time, F1, F2, 0.5e-6)


def test_run_shorter_than_window():
    time, vout = two_tone(0.01, t_stop=0.6e-6)
    with pytest.raises(MeasureError, match="outside the simulated time"):
        twotone.figures(time, vout, F1, F2)
