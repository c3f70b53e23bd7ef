# ------------------------------------------------------------------------------
# inductance_run.py  bypass loop and ground return inductance runs
# ------------------------------------------------------------------------------

import argparse
import csv
import json
import math
import re
import shutil
import subprocess
import sys
import textwrap
import threading
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

CONFIG    = "signoff/ribtankdriver.toml"
NETLIST   = "build/xschem/output.spice"
PATCH     = "tests/cases/bypass_loop.patch"
GEOMETRY  = "layout/loops.csv"
RUN_DIR   = "build/inductance"
CORNERS   = ["tt", "fast_cold"]

LOOP_SWEEP_NH       = [0, 0.05, 0.1, 0.15, 0.2, 0.3, 0.4, 0.6, 0.8, 1.0, 1.5, 2.0]
LOOP_TOLERANCE_NH   = 0.01
GROUND_SWEEP_PH     = [0, 5, 10, 20, 50, 100, 300]
GROUND_TOLERANCE_PH = 1
PACKAGE_GROUND_NH   = 0.3
PACKAGE_VCC_NH      = 1.0
LOOP_MARGIN         = 2

# Two signoff calls at a time, each with two ngspice runs, keep to four
# simulations on the shared machine.
JOBS = 2

BENCHES = {
    "ground_return": "benches/inductance/ground_return.sp",
    "drawn_loop":    "benches/inductance/drawn_loop.sp",
}
LOOP_FIGURES   = ["k_wide_min", "k_wide_min_ghz", "s22_max"]
GROUND_FIGURES = ["k_min", "k_min_ghz", "s21_db", "s11_max_db"]

# Conductor thickness in um, from the kit's sg13g2_typ.itf
THICKNESS_UM = {
    "metal1":    0.42,
    "metal2":    0.49,
    "metal3":    0.49,
    "metal4":    0.49,
    "metal5":    0.49,
    "topmetal1": 2.0,
    "topmetal2": 3.0,
}
THICKNESS_SOURCE = "ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf"
LAYER_ALIASES = {"m1": "metal1", "m2": "metal2", "m3": "metal3", "m4": "metal4", "m5": "metal5",
                 "tm1": "topmetal1", "tm2": "topmetal2"}
GEOMETRY_COLUMNS = ["loop", "segment", "layer", "length_um", "width_um"]


class GeometryError(Exception):
    pass


class SimulationError(Exception):
    pass


# ------------------------------------------------------------------------------
# Strip inductance
# ------------------------------------------------------------------------------

def strip_inductance(length, width, thickness):
    """Partial self-inductance in H of a flat straight strip, sizes in m."""
    if min(length, width, thickness) <= 0:
        raise ValueError("strip sizes must be positive")
    section = width + thickness
    return 2e-7 * length * (math.log(2 * length / section) + 0.5 + 0.2235 * section / length)


def segment_thickness_um(layer, width_um):
    # A via stack is taken as a square column as wide as its row says.
    if layer == "via":
        return width_um
    return THICKNESS_UM[layer]


def layer_name(text):
    name = text.strip().lower()
    name = LAYER_ALIASES.get(name, name)
    if name != "via" and name not in THICKNESS_UM:
        raise KeyError(text)
    return name


def read_loops(path):
    """Segments of each drawn loop as {loop: [(segment, layer, length_um, width_um)]}."""
    path = Path(path)
    if not path.is_file():
        raise GeometryError(f"{path}: no such loop geometry file")
    with open(path, newline="") as handle:
        kept = [(number, line) for number, line in enumerate(handle, 1)
                if line.strip() and not line.lstrip().startswith("#")]
    if not kept:
        raise GeometryError(f"{path}: holds no rows")
    numbers = [number for number, _ in kept]
    reader = csv.DictReader(line for _, line in kept)
    header = [name.strip() for name in reader.fieldnames or []]
    if header != GEOMETRY_COLUMNS:
        raise GeometryError(f"{path}: columns are {','.join(header)}, expected {','.join(GEOMETRY_COLUMNS)}")

    loops = {}
    for index, row in enumerate(reader, 1):
        number = numbers[index]
        if None in row or None in row.values() or "" in (value.strip() for value in row.values()):
            raise GeometryError(f"{path}: line {number} does not hold five fields")
        row = {key.strip(): value.strip() for key, value in row.items()}
        try:
            layer = layer_name(row["layer"])
        except KeyError:
            raise GeometryError(f"{path}: line {number}: unknown layer {row['layer']!r}") from None
        try:
            length_um = float(row["length_um"])
            width_um = float(row["width_um"])
        except ValueError:
            raise GeometryError(f"{path}: line {number}: length or width is not a number") from None
        if not (length_um > 0 and width_um > 0 and math.isfinite(length_um + width_um)):
            raise GeometryError(f"{path}: line {number}: length and width must be positive")
        loops.setdefault(row["loop"], []).append((row["segment"], layer, length_um, width_um))
    if not loops:
        raise GeometryError(f"{path}: holds no rows")
    return loops


def loop_inductance(segments):
    """Sum of the segments' partial self-inductances in H, mutual terms left out."""
    return sum(strip_inductance(length_um * 1e-6, width_um * 1e-6,
                                segment_thickness_um(layer, width_um) * 1e-6)
               for _, layer, length_um, width_um in segments)


# ------------------------------------------------------------------------------
# Search
# ------------------------------------------------------------------------------

def bracket(values, passes):
    """Last passing and first failing value of an ascending sweep (None where absent)."""
    last = None
    for value in sorted(values):
        if not passes(value):
            return last, value
        last = value
    return last, None


def bisect(passes, good, bad, tolerance):
    """Narrow a passing and a failing value to within tolerance; either may be the larger."""
    if tolerance <= 0:
        raise ValueError("tolerance must be positive")
    while abs(bad - good) > tolerance:
        middle = (good + bad) / 2
        if passes(middle):
            good = middle
        else:
            bad = middle
    return good, bad


# ------------------------------------------------------------------------------
# Configuration
# ------------------------------------------------------------------------------

def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, str):
        return json.dumps(value)
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    if isinstance(value, dict):
        return "{" + ", ".join(f"{key} = {toml_value(item)}" for key, item in value.items()) + "}"
    raise TypeError(f"no TOML form for {value!r}")


def toml_table(header, table):
    width = max(len(key) for key in table)
    return [header] + [f"{key:<{width}} = {toml_value(value)}" for key, value in table.items()] + [""]


CORE_LEAVES = ("driver", "output", "bias", "enclamp", "supply")


def write_config(path, output_netlist, source=CONFIG):
    """Configuration with the project's cells, options and sparams bench, output swapped."""
    with open(ROOT / source, "rb") as handle:
        project = tomllib.load(handle)
    # A drawn core is replaced by its schematic leaves, because the loops and
    # the ground return are inductances that extraction cannot carry.
    cells = [dict(cell) for cell in project.get("cell", []) if cell["name"] != "core"]
    listed = {cell["name"] for cell in cells}
    cells += [{"name": leaf, "schematic": f"build/xschem/{leaf}.spice"}
              for leaf in CORE_LEAVES if leaf not in listed]
    output = [cell for cell in cells if cell["name"] == "output"]
    if len(output) != 1 or "layout" in output[0]:
        raise SimulationError(f"{source} lists no schematic-only output cell to patch")
    output[0]["schematic"] = output_netlist
    sparams = [bench for bench in project.get("bench", []) if bench["name"] == "sparams"]
    if len(sparams) != 1:
        raise SimulationError(f"{source} lists no sparams bench")
    benches = [sparams[0]] + [{"name": name, "deck": deck, "post": sparams[0]["post"]}
                              for name, deck in BENCHES.items()]

    lines = [f"# {Path(path).name}  {source} with the patched output cell, written by",
             "# tools/inductance_run.py", "",
             f"include = {toml_value(project['include'])}", ""]
    for cell in cells:
        lines += toml_table("[[cell]]", cell)
    if "spice" in project:
        lines += toml_table("[spice]", project["spice"])
    for bench in benches:
        lines += toml_table("[[bench]]", bench)
    Path(path).write_text("\n".join(lines))


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def label(value, unit):
    return f"{value:.4f}".rstrip("0").rstrip(".").replace(".", "p") + unit


class Runner:
    def __init__(self, run_dir, patch=PATCH, netlist=NETLIST, config=CONFIG):
        self.run_dir = Path(run_dir)
        self.patch = ROOT / patch
        self.netlist = ROOT / netlist
        self.config = config
        self.lock = threading.Lock()
        self.variants = {}

    def relative(self, path):
        path = Path(path).resolve()
        return path.relative_to(ROOT).as_posix() if path.is_relative_to(ROOT) else path.as_posix()

    def variant(self, folder, loop_nh):
        """Folder holding a patched output cell with L_loop set, and its configuration."""
        with self.lock:
            if folder in self.variants:
                return self.variants[folder]
            folder.mkdir(parents=True, exist_ok=True)
            netlist = folder / "output.spice"
            shutil.copyfile(self.netlist, netlist)
            result = subprocess.run(["patch", "--fuzz", "0", "--no-backup-if-mismatch", "-s",
                                     str(netlist), str(self.patch)], capture_output=True, text=True)
            if result.returncode != 0:
                raise SimulationError(f"{self.relative(self.patch)} does not apply to "
                                      f"{self.relative(self.netlist)}: {result.stdout}{result.stderr}")
            text = netlist.read_text()
            text, count = re.subn(r"^\.param L_loop=.*$", f".param L_loop={loop_nh:.6g}n", text, flags=re.M)
            if count != 1:
                raise SimulationError(f"{self.relative(self.patch)} leaves {count} .param L_loop lines")
            netlist.write_text(text)
            config = folder / "inductance.toml"
            write_config(config, self.relative(netlist), self.config)
            self.variants[folder] = config
            return config

    def simulate(self, config, bench, out, corners, at=None):
        """Figures of one bench at each corner, from the post.log of each run."""
        out = Path(out)
        command = ["signoff", "sim", self.relative(config), bench, "--corner", ",".join(corners),
                   "--samples", "0", "-j", str(len(corners)), "--out", self.relative(out)]
        if at:
            command += ["--at", at]
        out.parent.mkdir(parents=True, exist_ok=True)
        log = out.with_name(out.name + ".log")
        with open(log, "w") as handle:
            status = subprocess.run(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT).returncode

        # signoff exits 1 when a limits row misses, so success is judged by the figures
        figures = {}
        for corner in corners:
            folders = [path for path in (out / "spec" / bench).glob(f"{corner}*")
                       if path.name == corner or path.name.startswith(corner + "_l_")]
            if len(folders) != 1 or not (folders[0] / "post.log").is_file():
                tail = "".join(log.read_text().splitlines(True)[-8:])
                raise SimulationError(f"{bench} at {corner} left no figures (exit {status}, "
                                      f"{self.relative(log)}):\n{tail}")
            values = {}
            for line in (folders[0] / "post.log").read_text().splitlines():
                match = re.match(r"^\s*(\w+)\s*=\s*(\S+)\s*$", line)
                if not match:
                    continue
                try:
                    values[match.group(1)] = float(match.group(2))
                except ValueError:
                    raise SimulationError(f"{self.relative(folders[0])}/post.log: "
                                          f"{match.group(1)} is not a number") from None
            values["run"] = self.relative(folders[0])
            figures[corner] = values
        return figures


# ------------------------------------------------------------------------------
# Sweeps
# ------------------------------------------------------------------------------

def loop_passes(figures):
    return figures["k_wide_min"] >= 1 and figures["s22_max"] < 1


def ground_passes(figures):
    return figures["k_min"] >= 1


def sweep_and_search(evaluate, values, passes, tolerance, corners, needed):
    """Sweep points for every corner, then each corner's largest passing value."""
    def checked_evaluate(value, corners):
        figures = evaluate(value, corners)
        for corner in corners:
            missing = [name for name in needed if name not in figures[corner]]
            if missing:
                raise SimulationError(f"{figures[corner]['run']} printed no {', '.join(missing)}")
        return figures

    with ThreadPoolExecutor(JOBS) as pool:
        points = dict(zip(values, pool.map(lambda value: checked_evaluate(value, corners), values)))

    def search(corner):
        checked = {}

        def corner_passes(value):
            if value in points:
                return passes(points[value][corner])
            if value not in checked:
                checked[value] = checked_evaluate(value, [corner])[corner]
            return passes(checked[value])

        good, bad = bracket(values, corner_passes)
        if good is not None and bad is not None:
            good, bad = bisect(corner_passes, good, bad, tolerance)
        return {"largest": good, "first_fail": bad, "bisection": dict(sorted(checked.items()))}

    with ThreadPoolExecutor(len(corners)) as pool:
        limits = dict(zip(corners, pool.map(search, corners)))
    return points, limits


def loop_run(runner):
    folder = runner.run_dir / "loop"

    def evaluate(loop_nh, corners):
        variant = folder / label(loop_nh, "nH")
        config = runner.variant(variant, loop_nh)
        out = variant / ("run" if len(corners) > 1 else f"run.{corners[0]}")
        return runner.simulate(config, "sparams", out, corners)

    return sweep_and_search(evaluate, LOOP_SWEEP_NH, loop_passes, LOOP_TOLERANCE_NH, CORNERS, LOOP_FIGURES)


def ground_run(runner):
    config = runner.variant(runner.run_dir / "loop" / label(0, "nH"), 0)
    folder = runner.run_dir / "ground"

    def evaluate(ground_ph, corners):
        out = folder / (label(ground_ph, "pH") + ("" if len(corners) > 1 else f".{corners[0]}"))
        return runner.simulate(config, "ground_return", out, corners, at=f"L_gnd={ground_ph:.6g}p")

    return sweep_and_search(evaluate, GROUND_SWEEP_PH, ground_passes, GROUND_TOLERANCE_PH, CORNERS,
                            GROUND_FIGURES)


def drawn_run(runner, geometry):
    loops = read_loops(geometry)
    estimates = {name: loop_inductance(segments) for name, segments in loops.items()}
    loop_nh = LOOP_MARGIN * max(estimates.values()) * 1e9
    variant = runner.run_dir / "drawn"
    config = runner.variant(variant, loop_nh)
    figures = runner.simulate(config, "drawn_loop", variant / "run", CORNERS)
    for corner in CORNERS:
        missing = [name for name in LOOP_FIGURES + ["s21_db"] if name not in figures[corner]]
        if missing:
            raise SimulationError(f"{figures[corner]['run']} printed no {', '.join(missing)}")
    return {"loops": loops, "estimates": estimates, "loop_nh": loop_nh, "figures": figures}


# ------------------------------------------------------------------------------
# Document
# ------------------------------------------------------------------------------

def title(text, rule):
    return [text, rule * len(text), ""]


def para(text):
    return textwrap.wrap(text, 88, break_on_hyphens=False, break_long_words=False) + [""]


def list_table(header, rows):
    out = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        out.append(f"   * - {row[0]}")
        out += [f"     - {cell}" if cell != "" else "     -" for cell in row[1:]]
    return out + [""]


def corner_rows(config=CONFIG):
    with open(ROOT / config, "rb") as handle:
        project = tomllib.load(handle)
    with open(ROOT / project["include"], "rb") as handle:
        limits = tomllib.load(handle)
    corners = {corner["name"]: corner for corner in limits.get("corner", [])}
    return [[name, corners[name]["process"], corners[name].get("res", "typ"),
             corners[name].get("cap", "typ"), corners[name].get("hbt", "typ"),
             f"{corners[name]['vdd']:g}", f"{corners[name]['temp']:g}"] for name in CORNERS]


def verdict(passed):
    return "pass" if passed else "**FAIL**"


def number(value, decimals):
    return f"{value:.{decimals}f}".rstrip("0").rstrip(".")


def limit_text(limit, unit, sweep):
    decimals = 3 if unit == "nH" else 2
    if limit["largest"] is None:
        return f"none (fails at {number(sweep[0], decimals)} {unit})"
    if limit["first_fail"] is None:
        return f"{number(sweep[-1], decimals)} {unit} or more (no failure in the sweep)"
    return (f"{number(limit['largest'], decimals)} {unit} "
            f"(fails at {number(limit['first_fail'], decimals)} {unit})")


def point_rows(points, limits, figures_of):
    rows = []
    for corner in CORNERS:
        merged = {value: figures[corner] for value, figures in points.items()}
        merged.update(limits[corner]["bisection"])
        for value in sorted(merged):
            rows.append([corner, number(value, 4)] + figures_of(merged[value])
                        + [f"``{merged[value]['run']}``"])
    return rows


def document(command, loop, ground, drawn, geometry):
    points, limits = loop
    ground_points, ground_limits = ground
    heading = "ribtankdriver: inductance in the bypass loops and the ground return"
    out = ["..", "   This file is generated by make inductance. Do not edit it.", "",
           "=" * len(heading), heading, "=" * len(heading), ""]
    out += para(
        "Each of the four cascode top devices in the output cell holds its base at RF ground "
        "through its own cap_cmim (XC5 to XC8, from bt1 to bt4 to vss). Inductance in the loop "
        "from the base through that capacitor to the cell's emitter return turns the common-base "
        "top device into a negative resistance at high frequency. Inductance that the RF ports' "
        "ground shares with the amplifier's ground pin (vss) feeds the output current back into "
        "the input. Magic extracts no inductance, so the extracted core cannot show either effect, "
        "and both are set here as lumped inductors.")
    out += para(
        f"This file is generated by ``make inductance`` (``{command}``), outside CI. Every figure "
        "comes from the schematic netlists (build/xschem), simulated in ngspice by ``signoff sim "
        "--samples 0`` with the models, corners and options of signoff/ribtankdriver.toml. The "
        f"output cell is a copy of {NETLIST} patched by {PATCH}, which returns each bypass "
        "capacitor to vss through an inductor of L_loop (0 for the ground-return run). Each "
        f"figure names the run folder under {RUN_DIR} that made it.")

    # summary
    out += title("1. Summary", "-")
    out += para("The largest inductance that keeps each condition met is listed in the following "
                "table, at each corner.")
    loop_condition = "K >= 1 and \\|S22\\| < 1, 0.1 to 30 GHz"
    summary = []
    for corner in CORNERS:
        summary.append(["bypass loop L_loop, each of four", corner, loop_condition,
                        limit_text(limits[corner], "nH", LOOP_SWEEP_NH), f"{RUN_DIR}/loop"])
    for corner in CORNERS:
        summary.append(["shared ground return L_gnd", corner, "K >= 1, 0.1 to 10 GHz",
                        limit_text(ground_limits[corner], "pH", GROUND_SWEEP_PH), f"{RUN_DIR}/ground"])
    if drawn is None:
        summary.append(["drawn loops, doubled", "tt, fast_cold", loop_condition,
                        "not run: no drawn loop geometry yet", ""])
    else:
        for corner in CORNERS:
            figures = drawn["figures"][corner]
            summary.append(["drawn loops, doubled", corner, loop_condition,
                            f"{drawn['loop_nh']:.3g} nH: {verdict(loop_passes(figures))}", f"{RUN_DIR}/drawn"])
    out += list_table(["inductance", "corner", "condition", "largest value met", "runs"], summary)

    # conditions
    out += title("2. Corners", "-")
    out += para("Both runs are made at the typical corner and at fast_cold, where the gain is "
                "highest. The corners are those of signoff/ribtankdriver.limits.toml, listed in the "
                "following table.")
    out += list_table(["corner", "process", "res", "cap", "hbt", "vdd (V)", "temp (C)"], corner_rows())

    # bypass loop
    out += title("3. Bypass loop inductance", "-")
    out += para(
        "The sparams testbench (benches/sparams.sp, swept to 40 GHz) is run with the same L_loop "
        "in all four bypass loops. K is Rollett's factor from 0.1 to 30 GHz and \\|S22\\| is its "
        "largest magnitude over that range. The sweep points are followed by the bisection points "
        f"of each corner, which stop within {LOOP_TOLERANCE_NH:g} nH. The results are listed in the "
        "following table.")
    rows = point_rows(points, limits, lambda figures: [
        f"{figures['k_wide_min']:.4g}", f"{figures['k_wide_min_ghz']:.3g}",
        f"{figures['s22_max']:.4f}", verdict(loop_passes(figures))])
    out += list_table(["corner", "L_loop (nH)", "K min", "at (GHz)", "\\|S22\\| max", "result",
                       "run folder"], rows)
    worst = min(CORNERS, key=lambda corner: (limits[corner]["largest"] is not None,
                                             limits[corner]["largest"] or 0))
    out += para(f"Both corners tolerate {limit_text(limits[worst], 'nH', LOOP_SWEEP_NH)} in every loop, "
                f"a value set by {worst}. A drawn loop must stay below it with margin.")
    out += para("Near the limit K falls steeply with L_loop, and it is read at the testbench's "
                "40 points a decade, so a dip narrower than that step can be missed and the limit "
                "is no finer than that grid.")

    # ground return
    out += title("4. Ground return inductance", "-")
    out += para(
        "The ground_return testbench (benches/inductance/ground_return.sp) returns the RF ports, "
        "the supply and the reference to the bench ground and places L_gnd between the "
        "amplifier's vss pin and that ground, so L_gnd is common to the input and the output. "
        "The bypass loops are at 0. L_gnd = 0 repeats the sparams testbench. K is taken from 0.1 "
        "to 10 GHz, S21 at 2.45 GHz and S11 as its largest value from 2.40 to 2.48 GHz. The "
        f"bisection points stop within {GROUND_TOLERANCE_PH:g} pH. The results are listed in the "
        "following table.")
    rows = point_rows(ground_points, ground_limits, lambda figures: [
        f"{figures['k_min']:.4g}", f"{figures['k_min_ghz']:.3g}", f"{figures['s21_db']:.2f}",
        f"{figures['s11_max_db']:.2f}", verdict(ground_passes(figures))])
    out += list_table(["corner", "L_gnd (pH)", "K min", "at (GHz)", "S21 (dB)", "S11 max (dB)",
                       "result", "run folder"], rows)
    worst = min(CORNERS, key=lambda corner: (ground_limits[corner]["largest"] is not None,
                                             ground_limits[corner]["largest"] or 0))
    text = limit_text(ground_limits[worst], "pH", GROUND_SWEEP_PH)
    if ground_limits[worst]["largest"] is None:
        out += para(f"No swept value keeps K at or above 1 at {worst}.")
    else:
        out += para(f"Both corners tolerate {text} of shared ground return, a value set by {worst}.")
    shifts = []
    for corner in CORNERS:
        low, high = ground_points[GROUND_SWEEP_PH[0]][corner], ground_points[GROUND_SWEEP_PH[-1]][corner]
        shifts.append(f"{high['s21_db'] - low['s21_db']:+.2f} dB at {corner}")
    out += para(
        f"Note that {GROUND_SWEEP_PH[-1]:g} pH between the ground pin and the bench ground moves S21 "
        f"by {' and '.join(shifts)} against L_gnd = 0, because vss is its own net and not ngspice's "
        "global node. The ports of sparams_package.sp return to the vss pin, so that testbench "
        "does not carry this shared inductance.")

    # drawn loops
    out += title("5. Drawn loop estimate", "-")
    out += para(
        "A straight segment of length l, width w and thickness t (in m) is taken as a flat strip "
        "of partial self-inductance L = 2e-7 l (ln(2 l / (w + t)) + 0.5 + 0.2235 (w + t) / l) H "
        "(Grover, Ruehli). A loop's estimate is the sum over its segments, with mutual inductance "
        f"left out, and the run uses {LOOP_MARGIN:g} times the largest loop's estimate in every loop. "
        "A via stack is a column of square section, so its t is its width. The metal thicknesses "
        f"are those of the kit's $PDK_ROOT/{THICKNESS_SOURCE}, listed in the following table.")
    out += list_table(["layer", "t (um)"], [[name.replace("metal", "Metal").replace("topMetal", "TopMetal"),
                                             f"{value:g}"] for name, value in THICKNESS_UM.items()])
    if drawn is None:
        out += para(f"Not run: no drawn loop geometry yet ({geometry} is not there).")
    else:
        out += para(f"The segments of {geometry} give the estimates in the following table.")
        rows = []
        for name, segments in drawn["loops"].items():
            length = sum(segment[2] for segment in segments)
            rows.append([name, f"{len(segments)}", f"{length:.4g}",
                         f"{drawn['estimates'][name] * 1e12:.1f}"])
        out += list_table(["loop", "segments", "path length (um)", "estimate (pH)"], rows)
        out += para(
            f"The drawn_loop testbench (benches/inductance/drawn_loop.sp) is sparams_package.sp swept "
            f"to 40 GHz: the RF ports return to the vss pin, vss reaches the bench ground through "
            f"{PACKAGE_GROUND_NH:g} nH and VCC is fed through {PACKAGE_VCC_NH:g} nH. Every loop holds "
            f"{drawn['loop_nh']:.3g} nH. The results are listed in the following table.")
        rows = []
        for corner in CORNERS:
            figures = drawn["figures"][corner]
            rows.append([corner, f"{figures['k_wide_min']:.4g}", f"{figures['k_wide_min_ghz']:.3g}",
                         f"{figures['s22_max']:.4f}", f"{figures['s21_db']:.2f}",
                         verdict(loop_passes(figures)), f"``{figures['run']}``"])
        out += list_table(["corner", "K min", "at (GHz)", "\\|S22\\| max", "S21 (dB)", "result",
                           "run folder"], rows)
    return "\n".join(out).rstrip() + "\n"


# ------------------------------------------------------------------------------
# CLI
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="inductance_run.py",
                                     description="bypass loop and ground return inductance runs")
    parser.add_argument("--geometry", default=GEOMETRY, help="drawn loop segments (CSV)")
    parser.add_argument("--run-dir", default=RUN_DIR, help="run folder")
    parser.add_argument("--doc", help="write the RST document here")
    args = parser.parse_args(argv)

    command = "tools/inductance_run.py " + " ".join(argv if argv is not None else sys.argv[1:])
    runner = Runner(ROOT / args.run_dir)
    try:
        if runner.run_dir.exists():
            shutil.rmtree(runner.run_dir)
        runner.run_dir.mkdir(parents=True)
        geometry = Path(args.geometry)
        drawn = None
        if (ROOT / geometry).exists() or geometry.exists():
            drawn = drawn_run(runner, geometry if geometry.exists() else ROOT / geometry)
        loop = loop_run(runner)
        ground = ground_run(runner)
    except (GeometryError, SimulationError) as error:
        print(f"inductance_run.py: {error}", file=sys.stderr)
        return 1

    text = document(command.strip(), loop, ground, drawn, args.geometry)
    (runner.run_dir / "inductance.rst").write_text(text)
    if args.doc:
        Path(args.doc).write_text(text)
    for corner in CORNERS:
        print(f"{corner}: bypass loop {limit_text(loop[1][corner], 'nH', LOOP_SWEEP_NH)}, "
              f"ground return {limit_text(ground[1][corner], 'pH', GROUND_SWEEP_PH)}")
    if drawn is None:
        print("drawn loops: not run, no drawn loop geometry yet")
    return 0


if __name__ == "__main__":
    sys.exit(main())
