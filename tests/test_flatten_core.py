# ------------------------------------------------------------------------------
# test_flatten_core.py  flat core netlist with the extractor's names
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import flatten_core  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "flatten"


def flat(tmp_path, top_text=None):
    top = CASES / "top.spice"
    if top_text is not None:
        top = tmp_path / "top.spice"
        top.write_text(top_text)
    return flatten_core.main([str(top), str(CASES / "leaves.spice")])


def test_inner_nets_and_devices_take_the_extractor_names(tmp_path, capsys):
    assert flat(tmp_path) == 0
    lines = [line for line in capsys.readouterr().out.splitlines() if not line.startswith("*")]
    assert lines == [
        ".subckt core vcc vss in out",
        "Xstage_XQ1 mid in xstage_e vss npn13G2 Nx=4",
        "Xstage_XR1 xstage_e vss vss rsil w=2u l=3.5u m=1 b=0",
        "Xstage_XR2 vcc mid vss rppd w=2u l=1.8u m=1 b=0",
        "Xload_XC1 mid out cap_cmim w=30u l=30u m=1",
        ".ends core",
    ]


def test_wrong_node_count_fails(tmp_path, capsys):
    text = (CASES / "top.spice").read_text().replace("Xload  mid out vss     load", "Xload mid out load")
    assert flat(tmp_path, text) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "gives 2 nodes to load, which has 3" in captured.err


def test_unknown_leaf_fails(tmp_path, capsys):
    text = (CASES / "top.spice").read_text().replace("vss     load", "vss     sink")
    assert flat(tmp_path, text) == 1
    assert "no netlist for sink" in capsys.readouterr().err


def test_garbled_netlist_fails(tmp_path, capsys):
    assert flat(tmp_path, ".subckt core a b\nXone a\n.ends\n") == 1
    assert "not an instance line" in capsys.readouterr().err
    assert flat(tmp_path, ".subckt core a b\n") == 1
    assert "has no .ends" in capsys.readouterr().err


def test_missing_subcircuit_fails(tmp_path, capsys):
    assert flatten_core.main([str(CASES / "leaves.spice"), str(CASES / "leaves.spice")]) == 1
    assert "holds no .subckt core" in capsys.readouterr().err


def test_mos_leaf_keeps_bulk_and_inner_nets(tmp_path, capsys):
    top = tmp_path / "top.spice"
    top.write_text(".subckt core vcc vss_out\nXclamp vcc vss_out clamp\n.ends core\n")
    leaf = tmp_path / "clamp.spice"
    leaf.write_text(".subckt clamp vcc vss_out\n*.PININFO vcc:B vss_out:B\n"
                    "XM2 gate rc vcc vcc sg13_hv_pmos w=76u l=0.4u ng=2 m=1\n"
                    "XM1 vcc gate vss_out vss_out sg13_hv_nmos w=1596u l=0.45u ng=42 m=1\n"
                    "XQ1 vcc vss_out vss_out vss_out npn13G2 Nx=10\n.ends\n")
    assert flatten_core.main([str(top), str(leaf)]) == 0
    lines = [line for line in capsys.readouterr().out.splitlines() if not line.startswith("*")]
    assert lines == [
        ".subckt core vcc vss_out",
        "Xclamp_XM2 xclamp_gate xclamp_rc vcc vcc sg13_hv_pmos w=76u l=0.4u ng=2 m=1",
        "Xclamp_XM1 vcc xclamp_gate vss_out vss_out sg13_hv_nmos w=1596u l=0.45u ng=42 m=1",
        "Xclamp_XQ1 vcc vss_out vss_out vss_out npn13G2 Nx=10",
        ".ends core",
    ]
