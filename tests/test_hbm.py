# ------------------------------------------------------------------------------
# test_hbm.py  HBM waveform and driver-base figures
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from measure import hbm
from measure.common import MeasureError
from helpers import time_grid, write_raw

TAU_RISE  = 2.0e-9
TAU_DECAY = 150e-9


def pulse(time, peak_scale=0.667):
    """Double-exponential discharge, 1 kV through 1500 ohm."""
    shape = np.exp(-time / TAU_DECAY) - np.exp(-time / TAU_RISE)
    return peak_scale * shape / shape.max()


def expected():
    time = np.linspace(0, 600e-9, 600001)
    current = pulse(time)
    peak_index = int(np.argmax(current))
    t10 = time[np.argmax(current >= 0.1 * current[peak_index])]
    t90 = time[np.argmax(current >= 0.9 * current[peak_index])]
    after = time[peak_index:][current[peak_index:] <= np.exp(-1) * current[peak_index]][0]
    return current[peak_index], (t90 - t10) * 1e9, (after - time[peak_index]) * 1e9


def bench_raw(path, base_scale=1.0, current_scale=1.0):
    time = time_grid(600e-9, 50e-12)
    current = pulse(time) * current_scale
    base_pos = 0.6 * base_scale * (1 - np.exp(-time / 5e-9)) * np.exp(-time / 40e-9) / 0.7
    base_neg = -0.55 * base_scale * np.sin(np.pi * np.clip(time / 20e-9, 0, 1))
    return write_raw(path, {"time": time, "v(xdutp.in)": base_pos, "v(xdutn.in)": base_neg,
                            "i(vshort)": -current})


ARGS = ["--base", "v(xdutp.in)", "--base", "v(xdutn.in)", "--short", "i(vshort)"]


def test_waveform_figures(tmp_path):
    raw = bench_raw(tmp_path / "hbm.raw")
    figures = hbm.measure([str(raw)] + ARGS)
    peak, rise, decay = expected()
    assert figures["ipeak_a"] == pytest.approx(peak, rel=2e-3)
    assert figures["rise_ns"] == pytest.approx(rise, rel=0.02)
    assert figures["decay_ns"] == pytest.approx(decay, rel=0.01)


def test_base_extremes_from_both_copies(tmp_path):
    raw = bench_raw(tmp_path / "hbm.raw")
    figures = hbm.measure([str(raw)] + ARGS)
    time = time_grid(600e-9, 50e-12)
    high = np.max(0.6 * (1 - np.exp(-time / 5e-9)) * np.exp(-time / 40e-9) / 0.7)
    assert figures["vbase_max_v"] == pytest.approx(high, rel=1e-6)
    assert figures["vbase_min_v"] == pytest.approx(-0.55, rel=1e-3)
    assert figures["vbase_min_v"] < 0 < figures["vbase_max_v"]


def test_base_order_does_not_matter(tmp_path):
    raw = bench_raw(tmp_path / "hbm.raw")
    forward = hbm.measure([str(raw)] + ARGS)
    swapped = hbm.measure([str(raw), "--base", "v(xdutn.in)", "--base", "v(xdutp.in)",
                           "--short", "i(vshort)"])
    assert forward["vbase_max_v"] == swapped["vbase_max_v"]
    assert forward["vbase_min_v"] == swapped["vbase_min_v"]


def test_network_outside_standard_fails(tmp_path):
    raw = bench_raw(tmp_path / "hbm.raw", current_scale=2.0)
    with pytest.raises(MeasureError, match="ipeak_a"):
        hbm.measure([str(raw)] + ARGS)


def test_missing_file_fails(tmp_path, capsys):
    assert hbm.main([str(tmp_path / "none.raw")] + ARGS) != 0
    assert capsys.readouterr().out == ""


def test_garbled_file_fails(tmp_path, capsys):
    raw = tmp_path / "garbled.raw"
    raw.write_bytes(b"Title: x\nPlotname: y\nNo. Variables: two\n\x00\x01")
    assert hbm.main([str(raw)] + ARGS) != 0
    assert capsys.readouterr().out == ""


def test_named_extremes(tmp_path):
    raw = bench_raw(tmp_path / "hbm.raw")
    figures = hbm.measure([str(raw), "--max", "pin_max_v=v(xdutp.in),v(xdutn.in)",
                           "--min", "pin_min_v=v(xdutn.in)", "--short", "i(vshort)"])
    assert figures["pin_min_v"] == pytest.approx(-0.55, rel=1e-3)
    assert figures["pin_max_v"] > 0
    assert "vbase_max_v" not in figures


def test_unknown_vector_fails(tmp_path):
    raw = bench_raw(tmp_path / "hbm.raw")
    with pytest.raises(MeasureError, match="no vector"):
        hbm.measure([str(raw), "--max", "pin_max_v=v(nowhere)", "--short", "i(vshort)"])


def test_malformed_figure_fails(tmp_path):
    raw = bench_raw(tmp_path / "hbm.raw")
    with pytest.raises(MeasureError, match="NAME=VAL"):
        hbm.measure([str(raw), "--max", "pin_max_v", "--short", "i(vshort)"])
