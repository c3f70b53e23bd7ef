# ------------------------------------------------------------------------------
# test_raw.py  raw file reader and CLI failure paths
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from helpers import run_deck, run_module, truncate, write_raw
from measure import compression, envelope, residual, sparams, twotone
from measure.raw import RawError, read_raw


@pytest.fixture(scope="module")
def attenuator(tmp_path_factory):
    return run_deck("attenuator_10db.cir", tmp_path_factory.mktemp("attenuator"))


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def test_binary_and_ascii_agree(attenuator):
    binary = read_raw(attenuator / "sp_wide.raw")
    ascii = read_raw(attenuator / "sp_band.raw")
    assert set(binary) == {"frequency", "s_1_1", "s_1_2", "s_2_1", "s_2_2"}
    assert set(ascii) == set(binary)
    assert binary["frequency"].dtype == np.float64
    assert np.iscomplexobj(binary["s_2_1"]) and np.iscomplexobj(ascii["s_2_1"])
    assert binary["frequency"][0] == pytest.approx(1e8)
    assert ascii["frequency"][-1] == pytest.approx(2.48e9)
    assert np.abs(binary["s_2_1"]) == pytest.approx(10 ** (-0.5), rel=1e-4)
    assert np.abs(ascii["s_2_1"]) == pytest.approx(10 ** (-0.5), rel=1e-4)


def test_plot_selection(tmp_path):
    run_deck("transient_two_plots.cir", tmp_path)
    last = read_raw(tmp_path / "tran.raw")
    assert last.plot_name == "Operating Point"
    assert last["v(rfout)"] == pytest.approx([0.6])
    assert last["i(vvcc)"] == pytest.approx([-6e-3])

    first = read_raw(tmp_path / "tran.raw", plot=0)
    assert first.plot_name == "Transient Analysis"
    assert first["time"][-1] == pytest.approx(2e-9)
    assert first["v(rfout)"][-1] == pytest.approx(0.6, rel=1e-3)

    by_name = read_raw(tmp_path / "tran.raw", plot="transient analysis")
    assert len(by_name["time"]) == len(first["time"])

    with pytest.raises(RawError, match="no plot"):
        read_raw(tmp_path / "tran.raw", plot=5)


def test_second_plot_cut_in_header(tmp_path):
    run_deck("transient_two_plots.cir", tmp_path)
    data = (tmp_path / "tran.raw").read_bytes()
    cut = data.index(b"Plotname: Operating Point") + 40
    (tmp_path / "cut.raw").write_bytes(data[:cut])
    with pytest.raises(RawError, match="cut.raw.*incomplete"):
        read_raw(tmp_path / "cut.raw")


def test_missing_vector_names_file(tmp_path):
    path = write_raw(tmp_path / "small.raw", {"time": [0.0, 1.0], "v(rfout)": [0.0, 1.0]})
    vectors = read_raw(path)
    assert vectors["v(rfout)"][1] == 1.0
    with pytest.raises(RawError, match="small.raw.*v\\(pav\\)"):
        vectors["v(pav)"]


# ------------------------------------------------------------------------------
# Bad files
# ------------------------------------------------------------------------------

def test_truncated_binary(attenuator, tmp_path):
    path = truncate(attenuator / "sp_wide.raw", tmp_path / "half.raw")
    with pytest.raises(RawError, match="half.raw"):
        read_raw(path)


def test_truncated_ascii(attenuator, tmp_path):
    path = truncate(attenuator / "sp_band.raw", tmp_path / "half.raw")
    with pytest.raises(RawError, match="half.raw"):
        read_raw(path)


def test_garbled(tmp_path):
    path = tmp_path / "garbled.raw"
    path.write_bytes(np.random.default_rng(3).bytes(4000))
    with pytest.raises(RawError, match="garbled.raw"):
        read_raw(path)


def test_bad_header(tmp_path):
    path = tmp_path / "header.raw"
    path.write_text("Title: x\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: two\n"
                    "No. Points: 3\nVariables:\n\t0\ttime\ttime\nBinary:\n" + "x" * 64)
    with pytest.raises(RawError, match="header.raw"):
        read_raw(path)


def test_empty_and_missing(tmp_path):
    (tmp_path / "empty.raw").write_bytes(b"")
    with pytest.raises(RawError, match="empty.raw"):
        read_raw(tmp_path / "empty.raw")
    with pytest.raises(RawError, match="nothing.raw"):
        read_raw(tmp_path / "nothing.raw")


def test_zero_points(tmp_path):
    path = tmp_path / "zero.raw"
    path.write_text("Title: x\nDate: x\nCommand: ngspice-45\nPlotname: Transient Analysis\n"
                    "Flags: real\nNo. Variables: 2\nNo. Points: 0\nVariables:\n"
                    "\t0\ttime\ttime\n\t1\tv(rfout)\tvoltage\nBinary:\n")
    with pytest.raises(RawError, match="zero.raw"):
        read_raw(path)


# ------------------------------------------------------------------------------
# CLIs on bad files
# ------------------------------------------------------------------------------

CLIS = [
    (compression, []),
    (twotone, []),
    (envelope, ["--t-en", "1e-9", "--pav-dbm", "-10"]),
    (residual, []),
]


@pytest.mark.parametrize("module, options", CLIS)
def test_cli_fails_on_bad_files(attenuator, tmp_path, capsys, module, options):
    truncated = truncate(attenuator / "sp_wide.raw", tmp_path / "half.raw")
    garbled = tmp_path / "garbled.raw"
    garbled.write_bytes(b"\x00\xff" * 500)
    for path in (truncated, garbled, tmp_path / "missing.raw"):
        assert module.main([str(path), *options]) != 0
        captured = capsys.readouterr()
        assert captured.out == ""
        assert path.name in captured.err
        assert len(captured.err.strip().splitlines()) == 1


def test_cli_process_fails_on_truncated_file(attenuator, tmp_path):
    truncated = truncate(attenuator / "sp_wide.raw", tmp_path / "half.raw")
    result = run_module("measure.compression", truncated)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "half.raw" in result.stderr


def test_sparams_cli_fails_on_bad_files(attenuator, tmp_path, capsys):
    truncated = truncate(attenuator / "sp_band.raw", tmp_path / "half.raw")
    for path in (truncated, tmp_path / "missing.raw"):
        assert sparams.main(["--wide", str(attenuator / "sp_wide.raw"), "--band", str(path)]) != 0
        captured = capsys.readouterr()
        assert captured.out == ""
        assert path.name in captured.err
        assert len(captured.err.strip().splitlines()) == 1


def test_cli_missing_vector(tmp_path, capsys):
    path = write_raw(tmp_path / "novout.raw", {"time": np.linspace(0, 1e-8, 200), "v(rfin)": np.zeros(200)})
    assert residual.main([str(path)]) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "v(rfout)" in captured.err


def test_cli_bad_arguments(capsys):
    assert compression.main(["x.raw", "--hbt", "q1=v(c),v(b)"]) != 0
    assert envelope.main(["x.raw"]) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert len(captured.err.strip().splitlines()) == 2
