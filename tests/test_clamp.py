# ------------------------------------------------------------------------------
# test_clamp.py  supply clamp currents and the probe list
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from measure import clamp, clamp_probes
from measure.common import MeasureError
from helpers import time_grid, write_raw

SLOW_MAIN = "i(@n.xdut1.xcore.x7.nsg13_hv_nmos[ide])"
SLOW_PULL = "i(@n.xdut1.xcore.x3.nsg13_hv_pmos[ide])"
FAST_MAIN = "i(@n.xdut2.xcore.x7.nsg13_hv_nmos[ide])"


def ramp_raw(path, slow_peak=0.4e-3, fast_peak=0.3, slow_end=0.2e-6, fast_end=0.5e-6):
    """Two copies: the slow one's current is split over two devices."""
    time = time_grid(40e-6, 20e-9)
    bump = np.exp(-((time - 10e-6) / 2e-6) ** 2)
    fast = fast_peak * np.exp(-((time - 1e-6) / 0.4e-6) ** 2) + fast_end * (time > 3e-6)
    supply = -(30e-3 * np.clip(time / 20e-6, 0, 1))
    vcc = 2.7 + 0.05 * np.sin(2 * np.pi * time / 1e-6)
    return write_raw(path, {"time": time,
                            SLOW_MAIN: 0.75 * (slow_peak * bump + slow_end),
                            SLOW_PULL: 0.25 * (slow_peak * bump + slow_end),
                            FAST_MAIN: fast,
                            "i(vvcc1)": supply, "i(vvcc2)": 0.5 * supply,
                            "v(vcc)": vcc})


def test_peak_end_supply_and_ripple(tmp_path):
    raw = ramp_raw(tmp_path / "powerup.raw")
    figures = clamp.measure([str(raw), "--peak-ma", "peak=xdut1.xcore",
                             "--end-ua", "end=xdut1.xcore@40e-6",
                             "--supply-ma", "iq=i(vvcc1)", "--pp-v", "ripple=v(vcc)"])
    assert figures["peak"] == pytest.approx(0.4 + 0.2e-3, rel=2e-3)
    assert figures["end"] == pytest.approx(0.2, rel=1e-3)
    assert figures["iq"] == pytest.approx(30.0, rel=1e-3)
    assert figures["ripple"] == pytest.approx(0.1, rel=1e-3)


def test_end_windows_take_each_copy_at_its_own_time(tmp_path):
    raw = ramp_raw(tmp_path / "powerup.raw")
    early = clamp.measure([str(raw), "--end-ua", "end=xdut2.xcore@2e-6"])
    late = clamp.measure([str(raw), "--end-ua", "end=xdut2.xcore@21e-6"])
    assert early["end"] > 1e3
    assert late["end"] == pytest.approx(0.5, rel=1e-3)


def test_worst_copy_in_either_order(tmp_path):
    raw = ramp_raw(tmp_path / "powerup.raw")
    forward = clamp.measure([str(raw), "--end-ua", "end=xdut1.xcore@40e-6,xdut2.xcore@40e-6",
                             "--peak-ma", "peak=xdut1.xcore,xdut2.xcore"])
    backward = clamp.measure([str(raw), "--end-ua", "end=xdut2.xcore@40e-6,xdut1.xcore@40e-6",
                              "--peak-ma", "peak=xdut2.xcore,xdut1.xcore"])
    assert forward == backward
    assert forward["end"] == pytest.approx(0.5, rel=1e-3)
    assert forward["peak"] == pytest.approx(300.0, rel=1e-3)


def test_supply_of_either_source_in_either_order(tmp_path):
    raw = ramp_raw(tmp_path / "powerup.raw")
    forward = clamp.measure([str(raw), "--supply-ma", "iq=i(vvcc1),i(vvcc2)"])
    backward = clamp.measure([str(raw), "--supply-ma", "iq=i(vvcc2),i(vvcc1)"])
    assert forward == backward == {"iq": pytest.approx(30.0, rel=1e-3)}


def test_leakage_below_the_solver_noise_is_never_negative(tmp_path):
    raw = ramp_raw(tmp_path / "powerup.raw", slow_peak=0.0, slow_end=-3e-12)
    figures = clamp.measure([str(raw), "--end-ua", "end=xdut1.xcore@40e-6"])
    assert figures["end"] == pytest.approx(3e-6, rel=1e-3)


def test_copy_without_clamp_currents_fails(tmp_path):
    raw = ramp_raw(tmp_path / "powerup.raw")
    with pytest.raises(MeasureError, match="no clamp current under xdut3"):
        clamp.measure([str(raw), "--end-ua", "end=xdut3.xcore"])


def test_window_outside_the_run_fails(tmp_path):
    raw = ramp_raw(tmp_path / "powerup.raw")
    with pytest.raises(MeasureError, match="outside the run"):
        clamp.measure([str(raw), "--end-ua", "end=xdut1.xcore@50e-6"])


def test_garbled_raw_fails(tmp_path, capsys):
    raw = ramp_raw(tmp_path / "powerup.raw")
    data = raw.read_bytes()
    raw.write_bytes(data[: len(data) // 2])
    assert clamp.main([str(raw), "--end-ua", "end=xdut1.xcore"]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "error" in captured.err


def test_missing_raw_fails(tmp_path, capsys):
    assert clamp.main([str(tmp_path / "none.raw"), "--end-ua", "end=xdut1.xcore"]) == 1
    assert capsys.readouterr().out == ""


# ------------------------------------------------------------------------------
# Probe list
# ------------------------------------------------------------------------------

SCHEMATIC = """* core over a clamp leaf
.subckt core vcc vss vss_out en
Xbias vccf vss en bias
Xclamp vcc vss_out clamp
.ends core
.subckt bias vccf vss en
XM1 b en vccf vss sg13_hv_nmos w=10u l=0.45u ng=1 m=1
.ends
.subckt clamp vcc vss_out
XM2 gate rc vcc vcc sg13_hv_pmos w=76u l=0.4u ng=2 m=1
XM3 gate rc vss_out vss_out sg13_hv_nmos w=38u l=0.45u ng=1 m=1
XM1 vcc gate vss_out vss_out sg13_hv_nmos w=1596u l=0.45u ng=42 m=1
.ends
"""

EXTRACTED = """* flat core, devices numbered by the extractor
.subckt core vcc vss vss_out en
X0 xbias_b en vss vss_out sg13_hv_nmos ad=1.9p w=10u l=0.45u
X1 vss_out xclamp_gate vcc vss_out sg13_hv_nmos ad=1.9p w=38u l=0.45u
X2 vcc xclamp_gate
+ vss_out vss_out sg13_hv_nmos ad=1.9p w=38u l=0.45u
C0 vcc vss_out 1p
.ends core
"""


def probe_file(tmp_path, text, *instances):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(text)
    out = tmp_path / "probes.cir"
    status = clamp_probes.main([str(netlist), *instances, "--out", str(out)])
    return status, out


def saved(out):
    line = [line for line in out.read_text().splitlines() if line.startswith("set clamp_probes")][0]
    return line.split("(")[1].split(")")[0].replace('"', "").split()


def test_schematic_probes_follow_the_hierarchy(tmp_path):
    status, out = probe_file(tmp_path, SCHEMATIC, "xdut1.xcore", "xdut2.xcore")
    assert status == 0
    assert out.read_text().startswith("* clamp probes\n.control\n")
    assert saved(out) == [
        "@n.xdut1.xcore.xclamp.xm2.nsg13_hv_pmos[ide]",
        "@n.xdut1.xcore.xclamp.xm1.nsg13_hv_nmos[ide]",
        "@n.xdut2.xcore.xclamp.xm2.nsg13_hv_pmos[ide]",
        "@n.xdut2.xcore.xclamp.xm1.nsg13_hv_nmos[ide]",
    ]


def test_extracted_probes_take_either_end_on_vcc(tmp_path):
    status, out = probe_file(tmp_path, EXTRACTED, "xdut.xcore")
    assert status == 0
    assert saved(out) == ["@n.xdut.xcore.x1.nsg13_hv_nmos[ide]", "@n.xdut.xcore.x2.nsg13_hv_nmos[ide]"]


def test_core_without_clamp_fails(tmp_path, capsys):
    text = EXTRACTED.replace("X1 vss_out xclamp_gate vcc", "X1 vss_out xclamp_gate vccf").replace(
        "X2 vcc xclamp_gate", "X2 vccf xclamp_gate")
    status, out = probe_file(tmp_path, text, "xdut.xcore")
    assert status == 1
    assert not out.exists()
    assert "no sg13_hv_nmos of core sits on vcc" in capsys.readouterr().err


def test_garbled_netlist_fails(tmp_path, capsys):
    status, out = probe_file(tmp_path, EXTRACTED.replace(".ends core\n", ""), "xdut.xcore")
    assert status == 1
    assert not out.exists()
    assert "has no .ends" in capsys.readouterr().err


def test_missing_netlist_fails(tmp_path):
    out = tmp_path / "probes.cir"
    assert clamp_probes.main([str(tmp_path / "none.spice"), "xdut.xcore", "--out", str(out)]) == 1
    assert not out.exists()
