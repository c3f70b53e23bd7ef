# ------------------------------------------------------------------------------
# test_core_compression.py  schematic against extracted compression record
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import core_compression  # noqa: E402

FIGURES = {"gain_db": 25.5, "p1db_dbm": 12.7, "p1db_in_dbm": -11.8, "pae_pct": 21.0, "psat_dbm": 16.4,
           "idc_ma": 32.5, "top_vcb_pk_v": 1.8, "vcas_pp_v": 0.02}


def fake_run(folder, kind, figures):
    post = folder / "spec" / "compression" / "tt"
    post.mkdir(parents=True)
    (post / "post.log").write_text("".join(f"{name} = {value}\n" for name, value in figures.items()))
    core = "* core" if kind == "schematic" else "* core, extracted by Magic"
    (post / "cells.spice").write_text(f"* The cells of bench compression\n* tank\n{core}\n* coil\n")
    return folder


def test_difference_is_extracted_less_schematic(tmp_path, capsys):
    schematic = fake_run(tmp_path / "schematic", "schematic", FIGURES)
    extracted = fake_run(tmp_path / "extracted", "extracted", dict(FIGURES, p1db_dbm=12.2, gain_db=26.0))
    assert core_compression.main([str(schematic), str(extracted)]) == 0
    text = capsys.readouterr().out
    assert "- Output P1dB\n     - dBm\n     - 12.70\n     - 12.20\n     - -0.50" in text
    assert "- Small-signal gain\n     - dB\n     - 25.50\n     - 26.00\n     - +0.50" in text


def test_runs_in_the_wrong_order_fail(tmp_path, capsys):
    schematic = fake_run(tmp_path / "schematic", "schematic", FIGURES)
    extracted = fake_run(tmp_path / "extracted", "extracted", FIGURES)
    assert core_compression.main([str(extracted), str(schematic)]) == 1
    assert "not the schematic one" in capsys.readouterr().err


def test_missing_figure_fails(tmp_path, capsys):
    schematic = fake_run(tmp_path / "schematic", "schematic", FIGURES)
    short = dict(FIGURES)
    del short["vcas_pp_v"]
    extracted = fake_run(tmp_path / "extracted", "extracted", short)
    assert core_compression.main([str(schematic), str(extracted)]) == 1
    assert "no vcas_pp_v" in capsys.readouterr().err


def test_missing_run_fails(tmp_path, capsys):
    assert core_compression.main([str(tmp_path / "none"), str(tmp_path / "none")]) == 1
    assert capsys.readouterr().out == ""
