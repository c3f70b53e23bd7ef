# ------------------------------------------------------------------------------
# test_current_density.py  DC paths against the kit's limits, and the emitter
# wiring resistance of a resistance-extracted core
# ------------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import numpy as np
import pytest

from helpers import write_raw
from test_compression import staircase

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import current_density  # noqa: E402
import emitter_wiring  # noqa: E402

LEF = """VERSION 5.7 ;
LAYER Metal1
  TYPE ROUTING ;
  DCCURRENTDENSITY AVERAGE 1 ;
END Metal1

LAYER Via1
  TYPE CUT ;
  DCCURRENTDENSITY AVERAGE 0.4 ;
END Via1

LAYER TopMetal1
  TYPE ROUTING ;
  DCCURRENTDENSITY AVERAGE 15 ;
END TopMetal1
"""

HEADER = "path,layer,size,current,fallback_ma\n"

# branch currents of the synthetic run, in A (ngspice's signs)
CELL_E = [-7.0e-3, -7.2e-3, -6.9e-3, -7.1e-3]
TOP_C  = [6.95e-3, 7.15e-3, 6.85e-3, 7.05e-3]
TOP_B  = [0.03e-3] * 4
SUPPLY = -35.0e-3


def saved_run(tmp_path, drop=()):
    vectors = staircase()
    ones = np.ones_like(vectors["time"])
    currents = {}
    for k in range(4):
        currents[f"xoutput_xq{k + 1}", "ie"] = CELL_E[k]
        currents[f"xoutput_xq{k + 5}", "ic"] = TOP_C[k]
        currents[f"xoutput_xq{k + 5}", "ib"] = TOP_B[k]
    currents.update({("xdriver_xq1", "ic"): 5.0e-3, ("xdriver_xq1", "ie"): -5.04e-3,
                     ("xbias_xq2", "ie"): -0.2e-3, ("xbias_xq3", "ic"): 0.15e-3,
                     ("xbias_xq3", "ie"): -0.151e-3, ("xbias_xq4", "ic"): 2.1e-3,
                     ("xbias_xq4", "ie"): -2.12e-3})
    for (device, terminal), value in currents.items():
        name = current_density.hbt(device, terminal)
        if name not in drop:
            vectors[name] = value * ones
    vectors["i(vvcc)"] = SUPPLY * ones
    run = tmp_path / "run" / "spec" / "compression" / "fast_hot"
    run.mkdir(parents=True)
    write_raw(run / "compression.raw", vectors)
    return tmp_path / "run"


def density(tmp_path, capsys, rows, drop=()):
    lef = tmp_path / "tech.lef"
    lef.write_text(LEF)
    paths = tmp_path / "paths.csv"
    paths.write_text(HEADER + rows)
    status = current_density.main([str(saved_run(tmp_path, drop)), "--paths", str(paths),
                                   "--lef", str(lef)])
    captured = capsys.readouterr()
    return status, captured.out, captured.err


def table_rows(text):
    rows = []
    for line in text.splitlines():
        if line.startswith("   * - "):
            rows.append([line[7:]])
        elif line.startswith("     - "):
            rows[-1].append(line[7:])
    return rows


# ------------------------------------------------------------------------------
# Known values
# ------------------------------------------------------------------------------

def test_busiest_cell_against_its_cuts(tmp_path, capsys):
    status, out, err = density(tmp_path, capsys, "emitter to ballast,Via1,40,cell_e,\n"
                                                  "collector bus,TopMetal1,10,coll,\n")
    assert status == 0, err
    header, via, bus = table_rows(out)
    assert header[4:7] == ["current (mA)", "1.5 x (mA)", "limit (mA)"]
    # busiest emitter 7.2 mA, 1.5 times 10.8 mA, against 40 cuts of 0.4 mA
    assert via[1:3] == ["Via1", "40 cuts"]
    assert via[4:] == ["7.2", "10.8", "16", "68 %"]
    # the four collectors, 28 mA, on 10 um of TopMetal1
    assert bus[4:] == ["28", "42", "150", "28 %"]
    assert "All 2 paths are within their limits." in out


def test_derived_currents():
    means = {current_density.hbt(f"xoutput_xq{k + 1}", "ie"): CELL_E[k] for k in range(4)}
    means.update({current_density.hbt(f"xoutput_xq{k + 5}", "ic"): TOP_C[k] for k in range(4)})
    means.update({current_density.hbt(f"xoutput_xq{k + 5}", "ib"): TOP_B[k] for k in range(4)})
    means.update({current_density.hbt("xdriver_xq1", "ic"): 5.0e-3,
                  current_density.hbt("xdriver_xq1", "ie"): -5.04e-3,
                  current_density.hbt("xbias_xq2", "ie"): -0.2e-3,
                  current_density.hbt("xbias_xq3", "ic"): 0.15e-3,
                  current_density.hbt("xbias_xq3", "ie"): -0.151e-3,
                  current_density.hbt("xbias_xq4", "ic"): 2.1e-3,
                  current_density.hbt("xbias_xq4", "ie"): -2.12e-3,
                  "i(vvcc)": SUPPLY, "i(viref)": 0.2e-3})
    amps = current_density.branch_currents(means)
    assert amps["vcc"] == pytest.approx(35.0 - 28.0)
    assert amps["vccf_bias"] == pytest.approx(7.0 - 5.0)
    assert amps["vss"] == pytest.approx(35.0 + 0.2 - 28.2)
    assert amps["bias_small"] == pytest.approx(7.0 - 5.04 - 2.12)
    assert amps["vb_out"] == pytest.approx(28.2 - 28.0 - 0.12)


def test_own_value_is_marked(tmp_path, capsys):
    status, out, _ = density(tmp_path, capsys, "EN resistor,Metal1,1,-,0.001\n")
    assert status == 0
    row = table_rows(out)[1]
    assert row[3] == "from the CSV: the testbench cannot give it"
    assert row[4:] == ["0.001", "0.0015", "1", "0 %"]


@pytest.mark.skipif(not os.environ.get("PDK_ROOT"), reason="PDK_ROOT is not set")
def test_kit_limits():
    limits = current_density.read_limits(current_density.default_lef())
    assert limits["Metal1"] == ("routing", 1.0)
    assert limits["Metal3"] == ("routing", 2.0)
    assert limits["TopMetal1"] == ("routing", 15.0)
    assert limits["Via4"] == ("cut", 0.4)
    assert limits["TopVia1"] == ("cut", 1.4)


# ------------------------------------------------------------------------------
# Failures
# ------------------------------------------------------------------------------

def test_over_limit_fails(tmp_path, capsys):
    status, out, err = density(tmp_path, capsys, "ballast head,Metal1,5,cell_e,\n"
                                                  "emitter to ballast,Via1,40,cell_e,\n")
    assert status == 1
    assert table_rows(out)[1][7] == "**OVER** 216 %"
    assert "1 of 2 paths are over their limit." in out
    assert "ballast head (Metal1) carries 10.8 mA, over its 5 mA" in err


@pytest.mark.parametrize("rows, message", [
    ("emitter,Via1,forty,cell_e,\n", "size 'forty' is not a number"),
    ("emitter,Via1,40.5,cell_e,\n", "is not a positive number of cuts"),
    ("emitter,Via9,40,cell_e,\n", "layer 'Via9' has no DC limit"),
    ("emitter,Via1,40,cell_x,\n", "unknown current 'cell_x'"),
    ("emitter,Via1,40\n", "does not hold 5 fields"),
    ("emitter,Via1,40,-,\n", "no current from the bench and no value of its own"),
    ("emitter,Via1,40,cell_e,3\n", "a current from the bench and a value of its own"),
])
def test_garbled_csv_fails(tmp_path, capsys, rows, message):
    status, out, err = density(tmp_path, capsys, rows)
    assert status == 2 and out == ""
    assert message in err


def test_run_without_the_currents_fails(tmp_path, capsys):
    missing = current_density.hbt("xbias_xq3", "ie")
    status, out, err = density(tmp_path, capsys, "emitter,Via1,40,cell_e,\n", drop=[missing])
    assert status == 2 and out == ""
    assert f"did not save {missing}" in err


def test_fill_needs_its_markers(tmp_path):
    doc = tmp_path / "doc.rst"
    doc.write_text("Title\n\n.. current-density table begins\n\nold\n\n.. current-density table ends\n")
    current_density.fill(doc, "new table")
    assert "new table" in doc.read_text() and "old" not in doc.read_text()
    doc.write_text("Title without markers\n")
    with pytest.raises(current_density.DensityError, match="expected one block"):
        current_density.fill(doc, "new table")


# ------------------------------------------------------------------------------
# Emitter wiring resistance
# ------------------------------------------------------------------------------

NETLIST = """* core, extracted by Magic
.subckt core vss vss_out
{cells}
.ends
"""


def wiring_netlist(tmp_path):
    cells = []
    for k in range(1, 5):
        cells += [
            f"X{k} xoutput_e{k}__t0 vss_out__c{k} vss rsil l=40.6u w=18u postsim=1",
            f"Rw{k}a xoutput_e{k} xoutput_e{k}__t0 0.3",
            f"Rw{k}b vss_out__c{k} vss_out__n{k} 0.2",
            f"Rw{k}c vss_out__n{k} vss_out 0.4",
            f"Rw{k}d vss_out__n{k} vss_out 0.4",
        ]
    path = tmp_path / "core.spice"
    path.write_text(NETLIST.format(cells="\n".join(cells)))
    return path


def test_wiring_series_and_parallel(tmp_path, capsys):
    status = emitter_wiring.main([str(wiring_netlist(tmp_path))])
    out = capsys.readouterr().out
    assert status == 0
    rows = table_rows(out)
    # 0.3 up, 0.2 + 0.4 || 0.4 down, less the model's two heads of 4.5/18 ohm
    assert rows[1] == ["1", "0.300", "0.400", "0.700", "0.500", "0.200"]


def test_wiring_without_resistors_fails(tmp_path, capsys):
    path = tmp_path / "core.spice"
    path.write_text("* core, extracted by Magic\nX1 a b vss rsil l=40.6u w=18u\n")
    assert emitter_wiring.main([str(path)]) == 2
    assert "no wiring resistor" in capsys.readouterr().err
