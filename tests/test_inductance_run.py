# ------------------------------------------------------------------------------
# test_inductance_run.py  loop inductance estimate, search and configuration
# ------------------------------------------------------------------------------

import sys
import tomllib

import pytest

from helpers import CASES, REPO

sys.path.insert(0, str(REPO / "tools"))
import inductance_run  # noqa: E402
from inductance_run import GeometryError  # noqa: E402

# 100 um x 10 um strip, 0.5 um thick, by hand: w + t = 10.5 um, 2 l / (w + t) = 19.048,
# ln 19.048 = 2.94694, 0.2235 x 10.5 / 100 = 0.02347, so
# L = 2e-7 x 100e-6 x (2.94694 + 0.5 + 0.02347) = 69.408 pH
STRIP_100_10_PH = 69.408


# ------------------------------------------------------------------------------
# Strip and loop inductance
# ------------------------------------------------------------------------------

def test_strip_known_value():
    henry = inductance_run.strip_inductance(100e-6, 10e-6, 0.5e-6)
    assert henry * 1e12 == pytest.approx(STRIP_100_10_PH, rel=1e-4)


def test_strip_grows_with_length_and_shrinks_with_width():
    base = inductance_run.strip_inductance(100e-6, 10e-6, 0.5e-6)
    assert inductance_run.strip_inductance(200e-6, 10e-6, 0.5e-6) > 2 * base
    assert inductance_run.strip_inductance(100e-6, 20e-6, 0.5e-6) < base


@pytest.mark.parametrize("sizes", [(0, 1e-6, 1e-6), (1e-6, -1e-6, 1e-6), (1e-6, 1e-6, 0)])
def test_strip_refuses_empty_sizes(sizes):
    with pytest.raises(ValueError):
        inductance_run.strip_inductance(*sizes)


def test_loops_sum_their_segments():
    loops = inductance_run.read_loops(CASES / "loops.csv")
    assert list(loops) == ["1", "2"]
    assert [segment[1] for segment in loops["1"]] == ["metal2", "via", "topmetal1"]
    assert loops["2"][0][1] == "metal3"

    strip = inductance_run.strip_inductance
    expected = (strip(100e-6, 10e-6, 0.49e-6) + strip(4e-6, 2e-6, 2e-6)
                + strip(50e-6, 5e-6, 2e-6))
    assert inductance_run.loop_inductance(loops["1"]) == pytest.approx(expected, rel=1e-12)
    assert inductance_run.loop_inductance(loops["2"]) == pytest.approx(strip(100e-6, 10e-6, 0.49e-6))


# ------------------------------------------------------------------------------
# Bad geometry
# ------------------------------------------------------------------------------

def test_missing_geometry(tmp_path):
    with pytest.raises(GeometryError, match="no such loop geometry file"):
        inductance_run.read_loops(tmp_path / "loops.csv")


def test_garbled_geometry():
    with pytest.raises(GeometryError, match="line 4: length or width is not a number"):
        inductance_run.read_loops(CASES / "loops_garbled.csv")


def test_geometry_without_width():
    with pytest.raises(GeometryError, match="columns are loop,segment,layer,length_um, expected"):
        inductance_run.read_loops(CASES / "loops_columns.csv")


@pytest.mark.parametrize("row, message", [
    ("1,a,Metal9,10,1", "unknown layer 'Metal9'"),
    ("1,a,Metal1,-10,1", "must be positive"),
    ("1,a,Metal1,10", "does not hold five fields"),
    ("1,a,Metal1,10,1,2", "does not hold five fields"),
    ("1,a,Metal1,10,", "does not hold five fields"),
])
def test_bad_rows(tmp_path, row, message):
    path = tmp_path / "loops.csv"
    path.write_text("loop,segment,layer,length_um,width_um\n" + row + "\n")
    with pytest.raises(GeometryError, match=message):
        inductance_run.read_loops(path)


def test_empty_geometry(tmp_path):
    path = tmp_path / "loops.csv"
    path.write_text("# nothing drawn\n")
    with pytest.raises(GeometryError, match="holds no rows"):
        inductance_run.read_loops(path)


def test_garbled_geometry_stops_the_run(tmp_path, capsys):
    status = inductance_run.main(["--geometry", str(CASES / "loops_garbled.csv"),
                                  "--run-dir", str(tmp_path / "run")])
    assert status == 1
    assert "length or width is not a number" in capsys.readouterr().err


# ------------------------------------------------------------------------------
# Search
# ------------------------------------------------------------------------------

def test_bisect_passing_below():
    threshold = 0.37
    good, bad = inductance_run.bisect(lambda x: x <= threshold, 0.0, 1.0, 0.01)
    assert good <= threshold < bad
    assert bad - good <= 0.01


def test_bisect_passing_above():
    threshold = 0.37
    good, bad = inductance_run.bisect(lambda x: x >= threshold, 1.0, 0.0, 0.01)
    assert bad < threshold <= good
    assert good - bad <= 0.01


def test_bisect_refuses_zero_tolerance():
    with pytest.raises(ValueError):
        inductance_run.bisect(lambda x: True, 0.0, 1.0, 0.0)


@pytest.mark.parametrize("threshold, expected", [
    (0.25, (0.2, 0.3)),
    (-1.0, (None, 0.0)),
    (9.0, (0.6, None)),
])
def test_bracket(threshold, expected):
    sweep = [0.6, 0.0, 0.1, 0.2, 0.3]
    assert inductance_run.bracket(sweep, lambda x: x <= threshold) == expected


# ------------------------------------------------------------------------------
# Configuration
# ------------------------------------------------------------------------------

def test_config_swaps_only_the_output_cell(tmp_path):
    path = tmp_path / "inductance.toml"
    inductance_run.write_config(path, "build/inductance/loop/0nH/output.spice")
    written = tomllib.loads(path.read_text())
    with open(REPO / inductance_run.CONFIG, "rb") as handle:
        project = tomllib.load(handle)

    assert written["include"] == project["include"]
    assert written["spice"] == project["spice"]
    cells = {cell["name"]: cell for cell in written["cell"]}
    assert "core" not in cells
    assert cells["output"] == {"name": "output", "schematic": "build/inductance/loop/0nH/output.spice"}
    for leaf in ("driver", "bias", "enclamp", "supply"):
        assert cells[leaf] == {"name": leaf, "schematic": f"build/xschem/{leaf}.spice"}
    for cell in project["cell"]:
        if cell["name"] not in ("core", "output"):
            assert cells[cell["name"]] == cell
    benches = {bench["name"]: bench for bench in written["bench"]}
    assert benches["sparams"] == next(b for b in project["bench"] if b["name"] == "sparams")
    assert benches["ground_return"]["deck"] == "benches/inductance/ground_return.sp"
    assert benches["drawn_loop"]["deck"] == "benches/inductance/drawn_loop.sp"


def test_labels_are_folder_names():
    assert inductance_run.label(0, "nH") == "0nH"
    assert inductance_run.label(0.05, "nH") == "0p05nH"
    assert inductance_run.label(15.625, "pH") == "15p625pH"
