# ------------------------------------------------------------------------------
# test_residual.py  RMS kick residual at the end of a run
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from helpers import parse_figures, run_module, time_grid, write_raw
from measure import residual
from measure.common import MeasureError


def kick(t_stop=40e-9, ripple=3e-3):
    time = time_grid(t_stop, 5e-12, seed=11)
    vout = 0.2 + 0.5 * np.exp(-time / 2e-9) + ripple * np.sin(2 * np.pi * 1e9 * time)
    return time, vout


def test_sine_residual(tmp_path):
    time, vout = kick()
    path = write_raw(tmp_path / "kick.raw", {"time": time, "v(rfout)": vout})
    result = run_module("measure.residual", path)
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)
    assert list(figures) == ["kick_residual_mv"]
    assert figures["kick_residual_mv"] == pytest.approx(3 / np.sqrt(2), rel=1e-3)


def test_window_option():
    time, vout = kick(ripple=0.0)
    late = residual.kick_residual(time, vout, 5e-9)
    early = residual.kick_residual(time, vout, 38e-9)
    assert late < 1e-6
    assert early > 1e-3


def test_window_longer_than_run():
    time, vout = kick(t_stop=3e-9)
    with pytest.raises(MeasureError, match="outside the simulated time"):
        residual.kick_residual(time, vout, 5e-9)
