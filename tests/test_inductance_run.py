# ------------------------------------------------------------------------------
# test_inductance_run.py  loop inductance estimate, search, runs and record
# ------------------------------------------------------------------------------

import sys
import tomllib

import pytest

from helpers import CASES, REPO, list_table_rows

sys.path.insert(0, str(REPO / "tools"))
import inductance_run  # noqa: E402
from inductance_run import GeometryError, SimulationError  # noqa: E402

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
                                  "--run-dir", str(tmp_path / "run"), "--coupling-at", "0p,1p"])
    assert status == 1
    assert "length or width is not a number" in capsys.readouterr().err
    assert not (tmp_path / "run").exists()


def test_missing_geometry_stops_the_run(tmp_path, capsys):
    status = inductance_run.main(["--geometry", str(tmp_path / "loops.csv"),
                                  "--run-dir", str(tmp_path / "run"), "--coupling-at", "0p,1p"])
    assert status == 1
    assert "no such loop geometry file" in capsys.readouterr().err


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
    for leaf in ("driver", "bias", "enclamp", "supply", "clamp"):
        assert cells[leaf] == {"name": leaf, "schematic": f"build/xschem/{leaf}.spice"}
    for cell in project["cell"]:
        if cell["name"] not in ("core", "output"):
            assert cells[cell["name"]] == cell
    benches = {bench["name"]: bench for bench in written["bench"]}
    assert set(benches) == {"sparams_package"}
    project_benches = {bench["name"]: bench for bench in project["bench"]}
    assert benches["sparams_package"] == project_benches["sparams_package"]
    assert "--stability-ghz 30" in benches["sparams_package"]["post"]


def test_loop_bench_is_the_package_to_40_ghz():
    deck = (REPO / "benches/sparams_package.sp").read_text()
    assert "Xdut" not in deck
    assert ".include benches/package.inc" in deck
    assert ".include design/pad.spice" in deck
    assert "Vpaddle paddle 0 0" in deck
    assert "sp dec 100 0.1e9 40e9" in deck
    package = (REPO / "benches/package.inc").read_text()
    assert "Xdut rfin rfout vcc vss vss_out en iref ribtankdriver" in package


# ------------------------------------------------------------------------------
# Board deck
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("text, value", [
    ("10p", 10e-12), ("0.1", 0.1), ("1.5n", 1.5e-9), ("2meg", 2e6), ("3MEG", 3e6),
    ("4k", 4e3), ("1e-12", 1e-12), ("0.3nH", 0.3e-9), (".5", 0.5),
])
def test_spice_numbers(text, value):
    assert inductance_run.spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["ten", "p10", "1.2.3", "", "{l_board}"])
def test_spice_number_refuses_garbled_text(text):
    with pytest.raises(ValueError):
        inductance_run.spice_number(text)


def test_project_board_deck_holds_the_board_condition():
    assert inductance_run.check_board_deck() == "benches/sparams_board.sp"
    parameters = inductance_run.deck_parameters(REPO / "benches/sparams_board.sp")
    assert parameters["l_board"] == pytest.approx(10e-12)
    assert parameters["k_ground"] == pytest.approx(0.1)
    assert inductance_run.coupled_wires(REPO / "benches/sparams_board.sp", "k_ground") == [
        {"lgnd3", "lgnd_out1"}]


NEAREST = "Kground Lgnd3 Lgnd_out1 {k_ground}"


def board_config(tmp_path, params, couplings=(NEAREST,)):
    deck = tmp_path / "board.sp"
    deck.write_text("* board.sp  test deck\n" + "".join(f".param {line}\n" for line in params)
                    + "Lboard paddle 0 {l_board}\n" + "".join(f"{line}\n" for line in couplings)
                    + ".end\n")
    config = tmp_path / "board.toml"
    config.write_text(f'[[bench]]\nname = "sparams_board"\ndeck = "{deck}"\n')
    return config


def test_board_deck_with_the_wires_in_either_order(tmp_path):
    config = board_config(tmp_path, ["l_board = 10p", "k_ground = 0.1"], ["kground lgnd_out1 LGND3 {K_GROUND}"])
    assert inductance_run.check_board_deck(config) == str(tmp_path / "board.sp")


@pytest.mark.parametrize("params, couplings, message", [
    (["l_board = 10p"], [NEAREST], "sets no .param k_ground"),
    (["l_board = 20p", "k_ground = 0.1"], [NEAREST], "sets l_board = 2e-11, the board condition is 1e-11"),
    (["l_board = 10p", "k_ground = 0.2"], [NEAREST], "sets k_ground = 0.2, the board condition is 0.1"),
    (["l_board = 10p", "k_ground = tenth"], [NEAREST], "k_ground = tenth is not a number"),
    (["l_board = 10p", "k_ground = 0.1"], [], "does not couple Lgnd3 and Lgnd_out1"),
    (["l_board = 10p", "k_ground = 0.1"], ["Kground Lgnd Lgnd_out {k_ground}"], "does not couple"),
    (["l_board = 10p", "k_ground = 0.1"], ["Kground Lgnd1 Lgnd_out1 {k_ground}"], "does not couple"),
    (["l_board = 10p", "k_ground = 0.1"], [NEAREST, "Kother Lgnd2 Lgnd_out2 {k_ground}"], "them alone"),
])
def test_board_deck_off_the_board_condition(tmp_path, params, couplings, message):
    with pytest.raises(SimulationError, match=message):
        inductance_run.check_board_deck(board_config(tmp_path, params, couplings))


def test_board_deck_that_is_missing(tmp_path):
    config = tmp_path / "board.toml"
    config.write_text(f'[[bench]]\nname = "sparams_board"\ndeck = "{tmp_path / "absent.sp"}"\n')
    with pytest.raises(SimulationError, match="no such deck"):
        inductance_run.check_board_deck(config)


# ------------------------------------------------------------------------------
# Patch and run folders
# ------------------------------------------------------------------------------

def test_patch_returns_the_loops_to_vss_out(tmp_path):
    runner = inductance_run.Runner(tmp_path, netlist=CASES / "output_two_grounds.spice")
    config = runner.variant(tmp_path / "0p2nH", 0.2)
    netlist = (tmp_path / "0p2nH" / "output.spice").read_text()
    for cell in range(1, 5):
        assert f"XC{cell + 4} bt{cell} lp{cell} cap_cmim" in netlist
        assert f"Lloop{cell} lp{cell} vss_out {{L_loop}}" in netlist
    assert netlist.count(".param L_loop=") == 1
    assert ".param L_loop=0.2n" in netlist
    cells = {cell["name"]: cell for cell in tomllib.loads(config.read_text())["cell"]}
    assert cells["output"]["schematic"].endswith("0p2nH/output.spice")


def test_patch_refuses_the_single_ground_cell(tmp_path):
    single = tmp_path / "output.spice"
    single.write_text((CASES / "output_two_grounds.spice").read_text()
                      .replace(" vss_out", " vss").replace("vss vss\n", "vss\n"))
    runner = inductance_run.Runner(tmp_path / "run", netlist=single)
    with pytest.raises(SimulationError, match="does not apply"):
        runner.variant(tmp_path / "run" / "0nH", 0)


def test_run_folder_of_a_swept_parameter(tmp_path):
    for name in ("tt_k_ground_0.0", "fast_cold_k_ground_0.0"):
        (tmp_path / "spec" / "sparams_board" / name).mkdir(parents=True)
    found = inductance_run.run_folder(tmp_path, "sparams_board", "tt", "k_ground")
    assert found.name == "tt_k_ground_0.0"
    assert inductance_run.run_folder(tmp_path, "sparams_board", "tt", "l_board") is None
    assert inductance_run.run_folder(tmp_path, "sparams_board", "tt") is None
    assert inductance_run.run_folder(tmp_path, "sparams_package", "tt") is None


def test_swept_run_folders(tmp_path):
    base = tmp_path / "spec" / "coupling"
    for name in ("tt_c_ground_0.0", "tt_c_ground_0.05p", "tt_c_ground_1e-13", "fast_cold_c_ground_0p",
                 "tt_c_vcc_vss_0p"):
        (base / name).mkdir(parents=True)
    runs = inductance_run.swept_runs(tmp_path, "coupling", "tt", "c_ground")
    assert sorted(runs) == pytest.approx([0, 0.05e-12, 1e-13])
    assert runs[0].name == "tt_c_ground_0.0"
    (base / "tt_c_ground_x").mkdir()
    with pytest.raises(SimulationError, match="no value of c_ground"):
        inductance_run.swept_runs(tmp_path, "coupling", "tt", "c_ground")


def test_post_figures(tmp_path):
    path = tmp_path / "post.log"
    path.write_text("k_min = -0.748677\nk_min_ghz = 5.30884\nwarning: slow\n")
    assert inductance_run.post_figures(path) == {"k_min": -0.748677, "k_min_ghz": 5.30884}
    path.write_text("k_min = -0.748677\ns21_db = abc\n")
    with pytest.raises(SimulationError, match="s21_db is not a number"):
        inductance_run.post_figures(path)


# ------------------------------------------------------------------------------
# Sweeps and record
# ------------------------------------------------------------------------------

def write_run(folder, figures):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "post.log").write_text("".join(f"{name} = {value}\n" for name, value in figures.items()))
    return folder


def test_read_run(tmp_path):
    folder = write_run(tmp_path / "run", {"k_min": 1.25, "k_min_ghz": 10})
    figures = inductance_run.read_run(folder, ["k_min", "k_min_ghz"])
    assert (figures["k_min"], figures["k_min_ghz"]) == (1.25, 10)
    assert figures["run"].endswith("/run")


@pytest.mark.parametrize("text, message", [
    ("k_min = 1.25\n", "printed no k_min_ghz"),
    ("k_min = nan\nk_min_ghz = 10\n", "k_min without a finite value"),
    ("k_min = inf\nk_min_ghz = 10\n", "k_min without a finite value"),
    ("k_min = 1.2.5\nk_min_ghz = 10\n", "k_min is not a number"),
    ("", "printed no k_min, k_min_ghz"),
])
def test_read_run_refuses_missing_or_garbled_figures(tmp_path, text, message):
    (tmp_path / "post.log").write_text(text)
    with pytest.raises(SimulationError, match=message):
        inductance_run.read_run(tmp_path, ["k_min", "k_min_ghz"])


def test_read_run_without_a_post_log(tmp_path):
    with pytest.raises(SimulationError, match="holds no post.log"):
        inductance_run.read_run(tmp_path, ["k_min"])


def board_figures(k_value):
    return {"k_min": k_value, "k_min_ghz": 5.3, "s21_db": 21.0, "s11_max_db": -14.2,
            "s21_low_db": 17.4, "s21_high_db": 20.5}


def fake_sweep(threshold, calls=None):
    """Board figures of a circuit whose K reaches 1 exactly at threshold."""
    def evaluate(value, corners):
        if calls is not None:
            calls.append((value, tuple(corners)))
        return {corner: {**board_figures(2 - value / threshold if threshold else 0.5),
                         "run": f"runs/{value}/{corner}"} for corner in corners}
    return evaluate


def test_board_sweep_finds_a_known_limit():
    sweep = inductance_run.BOARD_SWEEPS[0]
    calls = []
    points, limits = inductance_run.sweep_and_search(
        fake_sweep(13.3, calls), list(sweep.values), inductance_run.k_passes, sweep.tolerance,
        inductance_run.CORNERS)
    assert sorted(points) == sorted(sweep.values)
    for corner in inductance_run.CORNERS:
        limit = limits[corner]
        assert limit["largest"] <= 13.3 < limit["first_fail"]
        assert limit["first_fail"] - limit["largest"] <= sweep.tolerance
        assert limit["bisection"]
    assert not inductance_run.goal_reached(limits, sweep)

    # bracket 10 to 15 pH, then 12.5 passes, 13.75 fails, 13.125 passes and the step is 0.625
    assert (limits["fast_cold"]["largest"], limits["fast_cold"]["first_fail"]) == (13.125, 13.75)
    assert inductance_run.sweep_limit_text(limits["fast_cold"], sweep) == "13.12 pH (fails at 13.75 pH)"


def test_board_sweep_that_fails_at_its_lowest_value():
    sweep = inductance_run.BOARD_SWEEPS[1]
    points, limits = inductance_run.sweep_and_search(
        fake_sweep(0), list(sweep.values), inductance_run.k_passes, sweep.tolerance,
        inductance_run.CORNERS)
    for corner in inductance_run.CORNERS:
        assert limits[corner] == {"largest": None, "first_fail": 0, "bisection": {}}
    assert not inductance_run.goal_reached(limits, sweep)
    assert inductance_run.sweep_limit_text(limits["tt"], sweep) == "none (fails at 0, the lowest value)"


def test_board_section_of_a_sweep_without_a_failure():
    sweep = inductance_run.BOARD_SWEEPS[1]
    result = inductance_run.sweep_and_search(fake_sweep(1000), list(sweep.values), inductance_run.k_passes,
                                             sweep.tolerance, inductance_run.CORNERS)
    text = " ".join(inductance_run.board_section("8", sweep, result, "l_board held at 10 pH"))
    assert "K stays at or above 1 at both corners over the whole sweep, up to 0.5." in text
    assert "The goal of 0.2 at fast_cold is reached." in text


def loop_figures(k_value, s22):
    return {"k_wide_min": k_value, "k_wide_min_ghz": 5.6, "s22_wide_max": s22, "s21_db": 20.7}


# ------------------------------------------------------------------------------
# Records run by make
# ------------------------------------------------------------------------------

EVERY_CORNER = ["tt", "slow_cold", "slow_hot", "fast_cold", "fast_hot"]
COUPLING_AT  = "0p,0.05p,0.1p,0.3p,1p,5p,10p"


def wide_runs(folder, k_of, skip=()):
    for bench in inductance_run.WIDE_BENCHES:
        for corner in EVERY_CORNER:
            if (bench, corner) not in skip:
                write_run(folder / f"{bench}.{corner}" / "spec" / bench / corner, {
                    "k_wide_min": k_of(bench, corner), "k_wide_min_ghz": 11.2, "s11_wide_max": 0.85,
                    "s11_wide_max_ghz": 0.1, "s22_wide_max": 1.07, "s22_wide_max_ghz": 11.9})
    return folder


def test_wide_record_known_answer(tmp_path):
    passing = {("sparams_package", "slow_hot"), ("sparams_board", "tt")}
    folder = wide_runs(tmp_path, lambda bench, corner: 1.2 if (bench, corner) in passing else -0.4)
    wide = inductance_run.wide_record(folder, EVERY_CORNER)
    assert len(wide) == 10
    assert wide["sparams_board", "fast_hot"]["k_wide_min"] == -0.4
    assert wide["sparams_board", "tt"]["s22_wide_max_ghz"] == 11.9
    assert inductance_run.wide_misses(wide, "sparams_package") == ["tt", "slow_cold", "fast_cold", "fast_hot"]
    assert inductance_run.wide_misses(wide, "sparams_board") == ["slow_cold", "slow_hot", "fast_cold", "fast_hot"]
    assert inductance_run.wide_summary(wide, EVERY_CORNER) == (
        "The goal of K >= 1 from 0.1 to 30 GHz is not reached in the package at tt, slow_cold, fast_cold "
        "and fast_hot and on the board at slow_cold, slow_hot, fast_cold and fast_hot.")


@pytest.mark.parametrize("good, bad", [("tt", "fast_cold"), ("fast_cold", "tt")])
def test_wide_record_names_the_corner_that_misses(tmp_path, good, bad):
    values = {good: 1.01, bad: 0.99}
    folder = wide_runs(tmp_path, lambda bench, corner: values.get(corner, 1.2))
    wide = inductance_run.wide_record(folder, ["tt", "fast_cold"])
    assert inductance_run.wide_misses(wide, "sparams_package") == [bad]
    assert inductance_run.wide_summary(wide, ["tt", "fast_cold"]) == (
        f"The goal of K >= 1 from 0.1 to 30 GHz is not reached in the package and on the board at {bad}.")


def test_wide_summary_of_one_condition_that_meets_the_goal(tmp_path):
    folder = wide_runs(tmp_path, lambda bench, corner: 1.1 if bench == "sparams_board" or corner == "tt" else 0.9)
    wide = inductance_run.wide_record(folder, EVERY_CORNER)
    assert inductance_run.wide_summary(wide, EVERY_CORNER) == (
        "The goal of K >= 1 from 0.1 to 30 GHz is not reached in the package at slow_cold, slow_hot, "
        "fast_cold and fast_hot. It is reached on the board at every corner.")


@pytest.mark.parametrize("k_value, text", [
    (1.0, "The goal of K >= 1 from 0.1 to 30 GHz is reached in the package and on the board at every corner."),
    (0.5, "The goal of K >= 1 from 0.1 to 30 GHz is not reached in the package and on the board at every corner."),
])
def test_wide_summary_of_all_or_none(tmp_path, k_value, text):
    wide = inductance_run.wide_record(wide_runs(tmp_path, lambda bench, corner: k_value), EVERY_CORNER)
    assert inductance_run.wide_summary(wide, EVERY_CORNER) == text


def test_wide_record_with_a_run_missing(tmp_path):
    folder = wide_runs(tmp_path, lambda bench, corner: 1.2, skip=[("sparams_board", "fast_hot")])
    with pytest.raises(SimulationError, match="holds no run of sparams_board at fast_hot"):
        inductance_run.wide_record(folder, EVERY_CORNER)


def test_wide_record_with_a_garbled_figure(tmp_path):
    folder = wide_runs(tmp_path, lambda bench, corner: 1.2)
    post = folder / "sparams_package.slow_cold" / "spec" / "sparams_package" / "slow_cold" / "post.log"
    post.write_text(post.read_text().replace("s22_wide_max = 1.07", "s22_wide_max = 1,07"))
    with pytest.raises(SimulationError, match="s22_wide_max is not a number"):
        inductance_run.wide_record(folder, EVERY_CORNER)


def coupling_runs(folder, k_of, texts=COUPLING_AT.split(",")):
    for name, _, _ in inductance_run.COUPLINGS:
        for corner in inductance_run.CORNERS:
            for text in texts:
                value_pf = inductance_run.spice_number(text) * 1e12
                write_run(folder / f"{name}.{corner}" / "spec" / "coupling" / f"{corner}_{name}_{text}",
                          {"k_min": k_of(name, corner, value_pf), "k_min_ghz": 10})
    return folder


def test_sweep_values():
    assert inductance_run.sweep_values("0p,0.05p,1e-13") == pytest.approx([0, 0.05e-12, 1e-13])
    for text in ("0.1p,0.05p", "0p,0p", "-1p,0p", "0p,x", "0p,,1p"):
        with pytest.raises(ValueError):
            inductance_run.sweep_values(text)


def test_coupling_record_known_answer(tmp_path):
    # K falls through 1 at 0.2 pF for c_ground, 0.07 pF for c_vcc_vss and 7 pF for c_vcc_out
    limits = {"c_ground": 0.2, "c_vcc_vss": 0.07, "c_vcc_out": 7}
    folder = coupling_runs(tmp_path, lambda name, corner, value: 1 + (limits[name] - value) / 10)
    values = inductance_run.sweep_values(COUPLING_AT)
    record = inductance_run.coupling_record(folder, values)
    assert (record["c_ground", "tt"]["largest"], record["c_ground", "tt"]["first_fail"]) == (0.1e-12, 0.3e-12)
    assert (record["c_vcc_vss", "tt"]["largest"], record["c_vcc_vss", "tt"]["first_fail"]) == (0.05e-12, 0.1e-12)
    assert (record["c_vcc_out", "fast_cold"]["largest"], record["c_vcc_out", "fast_cold"]["first_fail"]) == (5e-12, 10e-12)
    assert record["c_ground", "tt"]["points"][0.3e-12]["k_min"] == pytest.approx(0.99)
    assert inductance_run.coupling_limit_text(record["c_ground", "tt"], values) == \
        "0.1 pF (fails at 0.3 pF)"
    assert not inductance_run.coupling_goal_reached(record["c_ground", "tt"], 0.3)
    assert inductance_run.coupling_goal_reached(record["c_vcc_out", "tt"], 5)


@pytest.mark.parametrize("good, bad", [("tt", "fast_cold"), ("fast_cold", "tt")])
def test_coupling_record_keeps_each_corner_apart(tmp_path, good, bad):
    limits = {good: 1, bad: 0.03}
    folder = coupling_runs(tmp_path, lambda name, corner, value: 1.1 if value <= limits[corner] else 0.9)
    record = inductance_run.coupling_record(folder, inductance_run.sweep_values(COUPLING_AT))
    assert record["c_ground", good]["largest"] == 1e-12
    assert record["c_ground", bad]["largest"] == 0


def test_coupling_record_stops_at_the_first_failure(tmp_path):
    # K recovers above 1 at 1 pF and more, but the sweep has already failed at 0.1 pF
    folder = coupling_runs(tmp_path, lambda name, corner, value: 0.9 if 0.1 <= value <= 0.3 else 1.1)
    record = inductance_run.coupling_record(folder, inductance_run.sweep_values(COUPLING_AT))
    assert (record["c_vcc_vss", "tt"]["largest"], record["c_vcc_vss", "tt"]["first_fail"]) == (0.05e-12, 0.1e-12)


@pytest.mark.parametrize("k_value, text, reached", [
    (1.1, "10 pF or more (no failure in the sweep)", True),
    (0.9, "none (fails at 0 pF, the lowest value)", False),
])
def test_coupling_record_at_the_ends_of_the_sweep(tmp_path, k_value, text, reached):
    values = inductance_run.sweep_values(COUPLING_AT)
    record = inductance_run.coupling_record(coupling_runs(tmp_path, lambda *_: k_value), values)
    limit = record["c_vcc_out", "tt"]
    assert inductance_run.coupling_limit_text(limit, values) == text
    assert inductance_run.coupling_goal_reached(limit, 5) is reached


@pytest.mark.parametrize("texts", [COUPLING_AT.split(",")[:-1], COUPLING_AT.split(",") + ["20p"]])
def test_coupling_record_with_runs_missing_or_extra(tmp_path, texts):
    folder = coupling_runs(tmp_path, lambda *_: 1.1, texts)
    with pytest.raises(SimulationError, match="not at the 7 values of the sweep"):
        inductance_run.coupling_record(folder, inductance_run.sweep_values(COUPLING_AT))


def test_coupling_record_with_a_garbled_figure(tmp_path):
    folder = coupling_runs(tmp_path, lambda *_: 1.1)
    (folder / "c_vcc_vss.fast_cold" / "spec" / "coupling" / "fast_cold_c_vcc_vss_1p" / "post.log").write_text(
        "k_min = nan\nk_min_ghz = 10\n")
    with pytest.raises(SimulationError, match="k_min without a finite value"):
        inductance_run.coupling_record(folder, inductance_run.sweep_values(COUPLING_AT))


def test_coupling_goal_reached():
    assert inductance_run.coupling_goal_reached({"largest": 0.3e-12}, 0.3)
    assert not inductance_run.coupling_goal_reached({"largest": 0.2e-12}, 0.3)
    assert not inductance_run.coupling_goal_reached({"largest": None}, 0.3)


# ------------------------------------------------------------------------------
# Document
# ------------------------------------------------------------------------------

def record(board_threshold, tmp_path):
    corners = inductance_run.CORNERS
    loop_points = {value: {corner: {**loop_figures(-0.77, 1.5), "run": f"loop/{value}/{corner}"}
                           for corner in corners} for value in inductance_run.LOOP_SWEEP_NH}
    loop = (loop_points, {corner: {"largest": None, "first_fail": 0, "bisection": {}} for corner in corners})
    boards = [inductance_run.sweep_and_search(
        fake_sweep(board_threshold * sweep.goal), list(sweep.values), inductance_run.k_passes,
        sweep.tolerance, corners) for sweep in inductance_run.BOARD_SWEEPS]
    loops = inductance_run.read_loops(CASES / "loops.csv")
    drawn = {"loops": loops, "estimates": {name: 20e-12 for name in loops}, "loop_nh": 0.04,
             "figures": {corner: {**loop_figures(-0.77, 1.5), "run": f"drawn/{corner}"} for corner in corners}}
    every = inductance_run.load_config(REPO / inductance_run.CONFIG)["every_corner"]
    wide = inductance_run.wide_record(wide_runs(tmp_path / "wide", lambda bench, corner: (
        1.2 if board_threshold and corner != "fast_hot" else -0.4)), EVERY_CORNER)
    values = inductance_run.sweep_values(COUPLING_AT)
    coupling = inductance_run.coupling_record(coupling_runs(
        tmp_path / "coupling", lambda name, corner, value: 1 + (board_threshold * 6 - value) / 10
        if board_threshold else 0.9), values)
    return inductance_run.document("tools/inductance_run.py", loop, boards, drawn, "loops.csv", wide,
                                   coupling, values, every)


def summary_rows(text):
    table = text.split("\n1. Summary\n", 1)[1].split("\n2. Corners\n", 1)[0]
    return list_table_rows(table.splitlines())


def test_record_of_a_circuit_that_fails_everywhere(tmp_path):
    text = record(0, tmp_path)
    rows = summary_rows(text)
    assert rows[0] == ["quantity", "corner", "condition", "largest value met", "goal", "runs"]
    loop = [row for row in rows if row[0].startswith("bypass loop")]
    assert [row[3] for row in loop] == ["none (fails at 0 nH, the lowest value)"] * 2
    board = {(row[0].split(" (")[0], row[1]): row for row in rows if "board" in row[0] or "coupling" in row[0]}
    assert board["paddle to board l_board", "tt"][3] == "none (fails at 0 pH, the lowest value)"
    assert board["paddle to board l_board", "fast_cold"][4] == "20 pH: **not reached**"
    assert board["ground-wire coupling k_ground", "fast_cold"][3] == "none (fails at 0, the lowest value)"
    assert board["ground-wire coupling k_ground", "fast_cold"][4] == "0.2: **not reached**"
    drawn = [row for row in rows if row[0].startswith("drawn")]
    assert [row[3] for row in drawn] == ["0.04 nH: **FAIL**"] * 2
    assert "pass" not in " ".join(row[3] for row in rows[1:])
    assert "K is below 1 at tt and fast_cold already at the lowest value of l_board, 0 pH" in " ".join(text.split())
    assert "The goal of 20 pH at fast_cold is not reached." in " ".join(text.split())
    coupling = [row for row in rows if row[0].startswith("capacitance")]
    assert len(coupling) == 6
    assert {row[3] for row in coupling} == {"none (fails at 0 pF, the lowest value)"}
    assert [row[4] for row in coupling] == ["0.3 pF: **not reached**"] * 4 + ["5 pF: **not reached**"] * 2
    assert ("The goal of K >= 1 from 0.1 to 30 GHz is not reached in the package and on the board at "
            "every corner.") in " ".join(text.split())
    assert "The goal of 5 pF for c_vcc_out is not reached at tt and fast_cold." in " ".join(text.split())


def test_record_of_a_circuit_that_meets_the_goals(tmp_path):
    text = record(1.6, tmp_path)
    rows = summary_rows(text)
    goals = [row[4] for row in rows[1:] if row[4]]
    assert goals == ["0.3 pF: reached"] * 4 + ["5 pF: reached"] * 2 + ["20 pH: reached", "0.2: reached"]
    # K reaches 1 at 1.6 x 6 = 9.6 pF, between 5 and 10 pF
    assert [row[3] for row in rows if row[0].startswith("capacitance")] == ["5 pF (fails at 10 pF)"] * 6
    assert "is not reached in the package and on the board at fast_hot." in " ".join(text.split())
    assert "The goal of 0.3 pF for c_ground is reached at tt and fast_cold." in " ".join(text.split())
    assert "K stays at or above 1 at both corners over the whole sweep" not in text
    board = [row for row in rows if row[0].startswith("paddle")]
    # K reaches 1 at 1.6 x 20 = 32 pH, bisected from 30 and 50 pH to within 1 pH
    assert board[0][3] == "31.88 pH (fails at 32.5 pH)"
    assert [row[1] for row in board] == ["tt", "fast_cold"]


def test_labels_are_folder_names():
    assert inductance_run.label(0, "nH") == "0nH"
    assert inductance_run.label(0.05, "nH") == "0p05nH"
    assert inductance_run.label(15.625, "pH") == "15p625pH"
