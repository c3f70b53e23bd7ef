# ------------------------------------------------------------------------------
# test_tankloss.py  tank dissipative loss on known pads
# ------------------------------------------------------------------------------

import shutil

import numpy as np
import pytest

from helpers import CASES, parse_figures, run_deck, run_module, truncate
from measure import tankloss
from measure.common import MeasureError

FREQUENCY = np.array([2.40e9, 2.45e9, 2.50e9])

# L-pad of shunt 100 ohm and series 10 ohm into 40 + j30 ohm, 1 V at its input:
# the load takes 40/3400 of the 84/3400 drawn, so P_in / P_out = 2.1.
PAD_LOSS_DB = 10 * np.log10(2.1)
LOAD        = 40 + 30j


def pad_phasors(scale=1.0):
    v_in = np.ones(3, dtype=complex) * scale
    i_out = v_in / (10 + LOAD)
    i_in = v_in / 100 + i_out
    v_out = i_out * LOAD
    return v_in, i_in, v_out, i_out


@pytest.fixture(scope="module")
def pad(tmp_path_factory):
    return run_deck("tankloss_pad.cir", tmp_path_factory.mktemp("pad"))


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_port_power_takes_real_part():
    assert tankloss.port_power(2.0, 1.0) == pytest.approx(1.0)
    assert tankloss.port_power(1j, 1.0) == pytest.approx(0.0)
    assert tankloss.port_power(1 + 1j, 1 - 1j) == pytest.approx(0.0)
    assert tankloss.port_power(1 + 1j, 1 + 1j) == pytest.approx(1.0)


def test_pad_loss_and_load():
    figures = tankloss.figures(FREQUENCY, *pad_phasors())
    assert figures["tank_loss_db"] == pytest.approx(PAD_LOSS_DB, abs=1e-9)
    assert figures["tank_loss_db"] == pytest.approx(3.2222, abs=1e-4)
    assert figures["zin_re_ohm"] == pytest.approx(40.0, rel=1e-9)
    assert figures["zin_im_ohm"] == pytest.approx(30.0, rel=1e-9)


def test_loss_independent_of_drive_and_phase():
    figures = tankloss.figures(FREQUENCY, *pad_phasors(scale=0.3 * np.exp(0.7j)))
    assert figures["tank_loss_db"] == pytest.approx(PAD_LOSS_DB, abs=1e-9)
    assert figures["zin_im_ohm"] == pytest.approx(30.0, rel=1e-9)


def test_lossless_tank():
    v_in, _, _, _ = pad_phasors()
    i = v_in / LOAD
    figures = tankloss.figures(FREQUENCY, v_in, i, v_in, i)
    assert figures["tank_loss_db"] == pytest.approx(0.0, abs=1e-12)


def test_interpolates_between_points():
    v_in, i_in, v_out, i_out = pad_phasors()
    i_in = i_in * np.array([1.0, 1.0, 1.2])
    figures = tankloss.figures(FREQUENCY, v_in, i_in, v_out, i_out, f0=2.475e9)
    p_in = 0.5 * np.real(i_in[1]) * 1.1
    p_out = 0.5 * np.abs(i_out[0]) ** 2 * 40
    assert figures["tank_loss_db"] == pytest.approx(10 * np.log10(p_in / p_out), abs=1e-9)


def test_reversed_output_sense_fails():
    v_in, i_in, v_out, i_out = pad_phasors()
    with pytest.raises(MeasureError, match="driver"):
        tankloss.figures(FREQUENCY, v_in, i_in, v_out, -i_out)


def test_reversed_input_sense_fails():
    v_in, i_in, v_out, i_out = pad_phasors()
    with pytest.raises(MeasureError, match="tank"):
        tankloss.figures(FREQUENCY, v_in, -i_in, v_out, i_out)


def test_gain_fails():
    v_in, i_in, v_out, i_out = pad_phasors()
    with pytest.raises(MeasureError, match="orientation"):
        tankloss.figures(FREQUENCY, v_in, i_out * 0.5, v_out, i_out)


def test_frequency_outside_sweep_fails():
    with pytest.raises(MeasureError, match="outside the sweep"):
        tankloss.figures(FREQUENCY, *pad_phasors(), f0=2.6e9)


# ------------------------------------------------------------------------------
# Through ngspice
# ------------------------------------------------------------------------------

def test_pad_through_ngspice(pad):
    result = run_module("measure.tankloss", pad / "tankloss.raw")
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)
    assert list(figures) == ["tank_loss_db", "zin_re_ohm", "zin_im_ohm"]
    assert figures["tank_loss_db"] == pytest.approx(PAD_LOSS_DB, abs=1e-4)
    assert figures["zin_re_ohm"] == pytest.approx(40.0, rel=1e-4)
    assert figures["zin_im_ohm"] == pytest.approx(30.0, rel=1e-4)


# ------------------------------------------------------------------------------
# Bad files
# ------------------------------------------------------------------------------

def test_bad_files_fail(pad, tmp_path, capsys):
    truncated = truncate(pad / "tankloss.raw", tmp_path / "half.raw")
    garbled = shutil.copy(CASES / "tankloss_garbled.raw", tmp_path / "tankloss_garbled.raw")
    noise = tmp_path / "noise.raw"
    noise.write_bytes(np.random.default_rng(5).bytes(3000))
    for path in (truncated, garbled, noise, tmp_path / "missing.raw"):
        assert tankloss.main([str(path)]) != 0
        captured = capsys.readouterr()
        assert captured.out == ""
        assert path.name in str(captured.err)
        assert len(captured.err.strip().splitlines()) == 1


def test_missing_vector_fails(pad, capsys):
    assert tankloss.main([str(pad / "tankloss.raw"), "--i-out", "i(vsense)"]) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "i(vsense)" in captured.err
