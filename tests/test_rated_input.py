# ------------------------------------------------------------------------------
# test_rated_input.py  rated RFIN from compression runs at 2.7 V
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import rated_input  # noqa: E402


def test_bound_is_parsed_with_a_negative_temperature():
    assert rated_input.parse_bound("-40=2.50") == (-40.0, 2.5)


def test_garbled_bound_is_an_error():
    with pytest.raises(Exception, match="TEMP=VOLTS"):
        rated_input.parse_bound("2.50")


def test_missing_runs_fail(tmp_path, capsys):
    assert rated_input.main([str(tmp_path), "--bound=-40=2.5", "--bound=27=2.34", "--bound=105=2.12"]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "expected one compression.raw, found 0" in captured.err


def test_missing_bound_fails(tmp_path, capsys):
    run = tmp_path / "tt" / "spec" / "compression" / "tt_vdd_2.7"
    run.mkdir(parents=True)
    (run / "compression.raw").write_text("not a raw file")
    assert rated_input.main([str(tmp_path), "--bound=-40=2.5"]) == 1
    assert "no Vcb bound given for 27 C" in capsys.readouterr().err
