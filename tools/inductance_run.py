# ------------------------------------------------------------------------------
# inductance_run.py  inductance and pin coupling records, package and board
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
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

sys.path.insert(0, str(ROOT / "tools"))
from corner_table import TableError, list_table, load_config, title  # noqa: E402

CONFIG      = "signoff/ribtankdriver.toml"
NETLIST     = "build/xschem/output.spice"
PATCH       = "tests/cases/bypass_loop.patch"
GEOMETRY    = "layout/loops.csv"
RUN_DIR     = "build/inductance"
CORNERS     = ["tt", "fast_cold"]
GOAL_CORNER = "fast_cold"

LOOP_SWEEP_NH     = [0, 0.05, 0.1, 0.15, 0.2, 0.3, 0.4, 0.6, 0.8, 1.0, 1.5, 2.0]
LOOP_TOLERANCE_NH = 0.01
LOOP_MARGIN       = 2
PACKAGE_GROUND_NH = 0.3
PACKAGE_VCC_NH    = 1.0

# Three signoff calls at a time, each running its corners one after the
# other, keep to three simulations on the shared machine.
JOBS = 3

LOOP_BENCH     = "sparams_package"
BOARD_BENCH    = "sparams_board"
WIDE_BENCHES   = ["sparams_package", "sparams_board"]
COUPLING_BENCH = "coupling"
COUPLING_DECK  = "benches/inductance/coupling.sp"

LOOP_FIGURES     = ["k_wide_min", "k_wide_min_ghz", "s22_wide_max", "s21_db"]
BOARD_FIGURES    = ["k_min", "k_min_ghz", "s21_db", "s11_max_db", "s21_low_db", "s21_high_db"]
WIDE_FIGURES     = ["k_wide_min", "k_wide_min_ghz", "s11_wide_max", "s11_wide_max_ghz",
                    "s22_wide_max", "s22_wide_max_ghz"]
COUPLING_FIGURES = ["k_min", "k_min_ghz"]


@dataclass(frozen=True)
class Sweep:
    parameter: str
    title: str
    unit: str
    scale: str
    values: tuple
    tolerance: float
    goal: float
    decimals: int


BOARD_SWEEPS = [
    Sweep("l_board", "paddle to board l_board", "pH", "p",
          (0, 2, 5, 10, 15, 20, 30, 50, 100), 1, 20, 2),
    Sweep("k_ground", "ground-wire coupling k_ground", "", "",
          (0, 0.02, 0.05, 0.1, 0.15, 0.2, 0.3, 0.5), 0.01, 0.2, 3),
]

# Each board sweep holds the other parameter at the board condition, which
# the deck must set as its own default.
BOARD_HELD    = {"l_board": 10e-12, "k_ground": 0.1}
BOARD_COUPLED = ("Lgnd3", "Lgnd_out1")

# capacitance added in the package: parameter, between, goal (pF)
COUPLINGS = [
    ("c_ground",  "vss and vss_out", 0.3),
    ("c_vcc_vss", "VCC and vss",     0.3),
    ("c_vcc_out", "VCC and vss_out", 5.0),
]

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


CORE_LEAVES = ("driver", "output", "bias", "enclamp", "supply", "clamp")


def project_bench(project, name, source=CONFIG):
    benches = [bench for bench in project.get("bench", []) if bench["name"] == name]
    if len(benches) != 1:
        raise SimulationError(f"{source} lists no {name} bench")
    return benches[0]


def write_config(path, output_netlist, source=CONFIG):
    """Configuration with the project's cells, options and package bench, output swapped."""
    with open(ROOT / source, "rb") as handle:
        project = tomllib.load(handle)
    # A drawn core is replaced by its schematic leaves, because the loops are
    # inductances that extraction cannot carry.
    cells = [dict(cell) for cell in project.get("cell", []) if cell["name"] != "core"]
    listed = {cell["name"] for cell in cells}
    cells += [{"name": leaf, "schematic": f"build/xschem/{leaf}.spice"}
              for leaf in CORE_LEAVES if leaf not in listed]
    output = [cell for cell in cells if cell["name"] == "output"]
    if len(output) != 1 or "layout" in output[0]:
        raise SimulationError(f"{source} lists no schematic-only output cell to patch")
    output[0]["schematic"] = output_netlist

    # the loops run in the project's own package bench, which reads K to 30 GHz
    benches = [project_bench(project, LOOP_BENCH, source)]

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


SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


def spice_number(text):
    """Value of a SPICE number with its scale letters (10p, 1.5n, 2meg)."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*",
                         text.strip().lower())
    if not match:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SCALES.get(match.group(2), 1.0)


def deck_parameters(path):
    """The .param values that a deck sets, names in lower case."""
    parameters = {}
    for line in Path(path).read_text().splitlines():
        match = re.match(r"^\s*\.param\s+(\w+)\s*=\s*(\S+)\s*$", line, re.IGNORECASE)
        if match:
            try:
                parameters[match.group(1).lower()] = spice_number(match.group(2))
            except ValueError:
                raise SimulationError(f"{path}: .param {match.group(1)} = {match.group(2)} "
                                      "is not a number") from None
    return parameters


def coupled_wires(path, parameter):
    """Inductor pairs that the deck's K lines couple by {parameter}, in lower case."""
    pattern = rf"^\s*k\w*\s+(\w+)\s+(\w+)\s+\{{{parameter}\}}\s*$"
    return [frozenset(match.groups()) for match in
            re.finditer(pattern, Path(path).read_text().lower(), re.MULTILINE)]


def check_board_deck(source=CONFIG):
    """The board deck must hold the board condition that each sweep keeps."""
    with open(ROOT / source, "rb") as handle:
        deck = project_bench(tomllib.load(handle), BOARD_BENCH, source)["deck"]
    path = ROOT / deck
    if not path.is_file():
        raise SimulationError(f"{deck}: no such deck")
    parameters = deck_parameters(path)
    for name, value in BOARD_HELD.items():
        if name not in parameters:
            raise SimulationError(f"{deck} sets no .param {name}")
        if not math.isclose(parameters[name], value, rel_tol=1e-9):
            raise SimulationError(f"{deck} sets {name} = {parameters[name]:g}, "
                                  f"the board condition is {value:g}")
    if coupled_wires(path, "k_ground") != [frozenset(wire.lower() for wire in BOARD_COUPLED)]:
        raise SimulationError(f"{deck} does not couple {' and '.join(BOARD_COUPLED)}, and them alone, "
                              "by {k_ground}")
    return deck


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def label(value, unit):
    return f"{value:.4f}".rstrip("0").rstrip(".").replace(".", "p") + unit


def run_folder(out, bench, corner, parameter=None):
    """The one folder that signoff sim left for a corner, or None."""
    prefix = f"{corner}_{parameter.lower()}_" if parameter else None
    folders = [path for path in (Path(out) / "spec" / bench).glob(f"{corner}*")
               if (path.name.startswith(prefix) if prefix else path.name == corner)]
    return folders[0] if len(folders) == 1 else None


def swept_runs(out, bench, corner, parameter):
    """Folders that signoff sim --at left for a corner, by swept value."""
    prefix = f"{corner}_{parameter.lower()}_"
    runs = {}
    for path in (Path(out) / "spec" / bench).glob(prefix + "*"):
        try:
            runs[spice_number(path.name[len(prefix):])] = path
        except ValueError:
            raise SimulationError(f"{relative(path)}: no value of {parameter} in its name") from None
    return runs


def post_figures(path):
    """NAME = NUMBER lines of a post.log; a value that is not a number stops the run."""
    values = {}
    for line in Path(path).read_text().splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if not match:
            continue
        try:
            values[match.group(1)] = float(match.group(2))
        except ValueError:
            raise SimulationError(f"{path}: {match.group(1)} is not a number") from None
    return values


def relative(path):
    path = Path(path).resolve()
    return path.relative_to(ROOT).as_posix() if path.is_relative_to(ROOT) else path.as_posix()


def log_tail(out, lines=8):
    log = Path(out).with_name(Path(out).name + ".log")
    if not log.is_file():
        return f" ({relative(log)} is missing)"
    return f" ({relative(log)}):\n" + "".join(log.read_text(errors="replace").splitlines(True)[-lines:])


def read_run(folder, needed):
    """Figures of one run folder; each needed one must be there and finite."""
    path = Path(folder) / "post.log"
    if not path.is_file():
        raise SimulationError(f"{relative(folder)} holds no post.log")
    values = post_figures(path)
    missing = [name for name in needed if name not in values]
    if missing:
        raise SimulationError(f"{relative(folder)} printed no {', '.join(missing)}")
    unread = [name for name in needed if not math.isfinite(values[name])]
    if unread:
        raise SimulationError(f"{relative(folder)} printed {', '.join(unread)} without a finite value")
    return {**values, "run": relative(folder)}


class Runner:
    def __init__(self, run_dir, patch=PATCH, netlist=NETLIST, config=CONFIG):
        self.run_dir = Path(run_dir)
        self.patch = ROOT / patch
        self.netlist = ROOT / netlist
        self.config = config
        self.lock = threading.Lock()
        self.variants = {}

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
                raise SimulationError(f"{relative(self.patch)} does not apply to "
                                      f"{relative(self.netlist)}: {result.stdout}{result.stderr}")
            text = netlist.read_text()
            text, count = re.subn(r"^\.param L_loop=.*$", f".param L_loop={loop_nh:.6g}n", text, flags=re.M)
            if count != 1:
                raise SimulationError(f"{relative(self.patch)} leaves {count} .param L_loop lines")
            netlist.write_text(text)
            config = folder / "inductance.toml"
            write_config(config, relative(netlist), self.config)
            self.variants[folder] = config
            return config

    def simulate(self, config, bench, out, corners, needed, at=None):
        """Figures of one bench at each corner, from the post.log of each run."""
        out = Path(out)
        command = ["signoff", "sim", relative(config), bench, "--corner", ",".join(corners),
                   "--samples", "0", "-j", "1", "--out", relative(out)]
        if at:
            command += ["--at", at]
        out.parent.mkdir(parents=True, exist_ok=True)
        with open(out.with_name(out.name + ".log"), "w") as handle:
            status = subprocess.run(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT).returncode

        # signoff exits 1 when a limits row misses, so success is judged by the figures
        figures = {}
        for corner in corners:
            folder = run_folder(out, bench, corner, at.partition("=")[0] if at else None)
            if folder is None:
                raise SimulationError(f"{bench} at {corner} left no run folder (exit {status}"
                                      f"{log_tail(out)}")
            figures[corner] = read_run(folder, needed)
        return figures


# ------------------------------------------------------------------------------
# Sweeps
# ------------------------------------------------------------------------------

def loop_passes(figures):
    return figures["k_wide_min"] >= 1 and figures["s22_wide_max"] < 1


def k_passes(figures):
    return figures["k_min"] >= 1


def sweep_and_search(evaluate, values, passes, tolerance, corners):
    """Sweep points for every corner, then each corner's largest passing value."""
    with ThreadPoolExecutor(JOBS) as pool:
        points = dict(zip(values, pool.map(lambda value: evaluate(value, corners), values)))

    def search(corner):
        checked = {}

        def corner_passes(value):
            if value in points:
                return passes(points[value][corner])
            if value not in checked:
                checked[value] = evaluate(value, [corner])[corner]
            return passes(checked[value])

        good, bad = bracket(values, corner_passes)
        if good is not None and bad is not None:
            good, bad = bisect(corner_passes, good, bad, tolerance)
        return {"largest": good, "first_fail": bad, "bisection": dict(sorted(checked.items()))}

    with ThreadPoolExecutor(len(corners)) as pool:
        limits = dict(zip(corners, pool.map(search, corners)))
    return points, limits


def goal_reached(limits, sweep):
    largest = limits[GOAL_CORNER]["largest"]
    return largest is not None and largest >= sweep.goal


def loop_run(runner):
    folder = runner.run_dir / "loop"

    def evaluate(loop_nh, corners):
        variant = folder / label(loop_nh, "nH")
        config = runner.variant(variant, loop_nh)
        out = variant / ("run" if len(corners) > 1 else f"run.{corners[0]}")
        return runner.simulate(config, LOOP_BENCH, out, corners, LOOP_FIGURES)

    return sweep_and_search(evaluate, LOOP_SWEEP_NH, loop_passes, LOOP_TOLERANCE_NH, CORNERS)


def board_run(runner, sweep):
    # the board rows are judged on the extracted core, so the sweeps are too
    config = ROOT / runner.config
    folder = runner.run_dir / sweep.parameter

    def evaluate(value, corners):
        out = folder / (label(value, sweep.unit) + ("" if len(corners) > 1 else f".{corners[0]}"))
        return runner.simulate(config, BOARD_BENCH, out, corners, BOARD_FIGURES,
                               at=f"{sweep.parameter}={value:.6g}{sweep.scale}")

    return sweep_and_search(evaluate, list(sweep.values), k_passes, sweep.tolerance, CORNERS)


def drawn_run(runner, loops):
    estimates = {name: loop_inductance(segments) for name, segments in loops.items()}
    loop_nh = LOOP_MARGIN * max(estimates.values()) * 1e9
    variant = runner.run_dir / "drawn"
    config = runner.variant(variant, loop_nh)
    figures = runner.simulate(config, LOOP_BENCH, variant / "run", CORNERS, LOOP_FIGURES)
    return {"loops": loops, "estimates": estimates, "loop_nh": loop_nh, "figures": figures}


# ------------------------------------------------------------------------------
# Records run by make
# ------------------------------------------------------------------------------

def wide_record(folder, corners):
    """K, |S11| and |S22| to 30 GHz of the package and board benches, by bench and corner."""
    record = {}
    for bench in WIDE_BENCHES:
        for corner in corners:
            out = Path(folder) / f"{bench}.{corner}"
            run = run_folder(out, bench, corner)
            if run is None:
                raise SimulationError(f"{relative(out)} holds no run of {bench} at {corner}{log_tail(out)}")
            record[bench, corner] = read_run(run, WIDE_FIGURES)
    return record


def coupling_record(folder, values):
    """K in the package at each added capacitance (values rising), and the largest that keeps K >= 1."""
    record = {}
    for name, _, _ in COUPLINGS:
        for corner in CORNERS:
            out = Path(folder) / f"{name}.{corner}"
            runs = swept_runs(out, COUPLING_BENCH, corner, name)
            if sorted(runs) != values:
                found = ", ".join(f"{value:g}" for value in sorted(runs)) or "none"
                raise SimulationError(f"{relative(out)} holds runs at {found} F, not at the "
                                      f"{len(values)} values of the sweep{log_tail(out)}")
            points = {value: read_run(runs[value], COUPLING_FIGURES) for value in values}
            largest, first_fail = bracket(values, lambda value: k_passes(points[value]))
            record[name, corner] = {"points": points, "largest": largest, "first_fail": first_fail}
    return record


# ------------------------------------------------------------------------------
# Document
# ------------------------------------------------------------------------------

def para(text):
    return textwrap.wrap(text, 88, break_on_hyphens=False, break_long_words=False) + [""]


def corner_rows(corners):
    return [[corner["name"], corner["process"], corner.get("res", "typ"), corner.get("cap", "typ"),
             corner.get("hbt", "typ"), f"{corner['vdd']:g}", f"{corner['temp']:g}"] for corner in corners]


def verdict(passed):
    return "pass" if passed else "**FAIL**"


def number(value, decimals):
    return f"{value:.{decimals}f}".rstrip("0").rstrip(".")


def quantity(value, unit, decimals):
    return f"{number(value, decimals)} {unit}".rstrip()


def limit_text(limit, unit, sweep, decimals=None):
    if decimals is None:
        decimals = 3 if unit == "nH" else 2
    if limit["largest"] is None:
        return f"none (fails at {quantity(sweep[0], unit, decimals)}, the lowest value)"
    if limit["first_fail"] is None:
        return f"{quantity(sweep[-1], unit, decimals)} or more (no failure in the sweep)"
    return (f"{quantity(limit['largest'], unit, decimals)} "
            f"(fails at {quantity(limit['first_fail'], unit, decimals)})")


def sweep_limit_text(limit, sweep):
    return limit_text(limit, sweep.unit, sweep.values, sweep.decimals)


def goal_text(limits, sweep):
    goal = quantity(sweep.goal, sweep.unit, sweep.decimals)
    return f"{goal}: reached" if goal_reached(limits, sweep) else f"{goal}: **not reached**"


def coupling_limit_text(limit, values):
    scaled = {key: None if limit[key] is None else limit[key] * 1e12 for key in ("largest", "first_fail")}
    return limit_text(scaled, "pF", [value * 1e12 for value in values], 3)


def coupling_goal_reached(limit, goal_pf):
    return limit["largest"] is not None and limit["largest"] * 1e12 >= goal_pf * (1 - 1e-9)


def coupling_goal_text(limit, goal_pf):
    return f"{goal_pf:g} pF: {'reached' if coupling_goal_reached(limit, goal_pf) else '**not reached**'}"


def series_text(items):
    return " and ".join(items) if len(items) < 3 else ", ".join(items[:-1]) + " and " + items[-1]


def missed_at_lowest(limits):
    return [corner for corner in CORNERS if limits[corner]["largest"] is None]


def worst_corner(limits):
    return min(CORNERS, key=lambda corner: (limits[corner]["largest"] is not None,
                                            limits[corner]["largest"] or 0))


def wide_misses(wide, bench):
    return [corner for (name, corner), figures in wide.items()
            if name == bench and figures["k_wide_min"] < 1]


def point_rows(points, limits, figures_of):
    rows = []
    for corner in CORNERS:
        merged = {value: figures[corner] for value, figures in points.items()}
        merged.update(limits[corner]["bisection"])
        for value in sorted(merged):
            rows.append([corner, number(value, 4)] + figures_of(merged[value])
                        + [f"``{merged[value]['run']}``"])
    return rows


def board_section(number_text, sweep, result, held_text):
    points, limits = result
    unit = f" ({sweep.unit})" if sweep.unit else ""
    out = title(f"{number_text}. {sweep.title[0].upper()}{sweep.title[1:]}", "-")
    out += para(
        f"The {BOARD_BENCH} testbench is run with {sweep.parameter} swept and {held_text}. "
        f"The bisection points stop within {number(sweep.tolerance, sweep.decimals)}"
        f"{' ' + sweep.unit if sweep.unit else ''}. The results are listed in the following table.")
    rows = point_rows(points, limits, lambda figures: [
        f"{figures['k_min']:.4g}", f"{figures['k_min_ghz']:.3g}", f"{figures['s21_db']:.2f}",
        f"{figures['s11_max_db']:.2f}", f"{figures['s21_low_db']:.2f}", f"{figures['s21_high_db']:.2f}",
        verdict(k_passes(figures))])
    out += list_table(["corner", f"{sweep.parameter}{unit}", "K min", "at (GHz)", "S21 (dB)",
                       "S11 max (dB)", "S21 1.2 GHz (dB)", "S21 max 5 to 10 GHz (dB)", "result",
                       "run folder"], rows)
    worst = worst_corner(limits)
    missed = missed_at_lowest(limits)
    if missed:
        out += para(f"K is below 1 at {series_text(missed)} already at the lowest value of "
                    f"{sweep.parameter}, {quantity(sweep.values[0], sweep.unit, sweep.decimals)}, so "
                    "the sweep sets no largest value there.")
    elif limits[worst]["first_fail"] is None:
        out += para(f"K stays at or above 1 at both corners over the whole sweep, up to "
                    f"{quantity(sweep.values[-1], sweep.unit, sweep.decimals)}.")
    else:
        out += para(f"Both corners keep K at or above 1 up to {sweep_limit_text(limits[worst], sweep)}, "
                    f"a value set by {worst}.")
    goal = quantity(sweep.goal, sweep.unit, sweep.decimals)
    if goal_reached(limits, sweep):
        out += para(f"The goal of {goal} at {GOAL_CORNER} is reached.")
    else:
        out += para(f"The goal of {goal} at {GOAL_CORNER} is not reached.")
    return out


def wide_section(wide, corners):
    out = title("3. K to 30 GHz in the package and on the board", "-")
    out += para(
        "The package condition is that of benches/sparams_package.sp. VCC is fed through "
        f"{PACKAGE_VCC_NH:g} nH, and each ground pin is a group of three pads, each with its own "
        f"{PACKAGE_GROUND_NH:g} nH and 50 mohm bond wire to the paddle, the three wires of a group "
        "coupled by 0.3. Every pad carries its capacitance to the substrate, extracted from the "
        "kit's bondpad (cell pad). The paddle is the bench ground, to which the RF ports return. "
        "The board condition is described in section 6.")
    out += para(
        f"The {' and '.join(WIDE_BENCHES)} testbenches of {CONFIG} are run at every corner by "
        f"``signoff sim {CONFIG} BENCH --corner CORNER --samples 0 -j 1 --out "
        f"{RUN_DIR}/wide/BENCH.CORNER``. K is Rollett's factor from 0.1 to 30 GHz, given by its "
        "lowest value and that value's frequency, and \\|S11\\| and \\|S22\\| are their largest "
        "magnitudes over the same range. The goal is K >= 1. These figures are a record and gate "
        "nothing, and the k_package and k_board rows take K from 0.1 to 10 GHz only. The results "
        "are listed in the following table.")
    rows = []
    for bench in WIDE_BENCHES:
        for corner in corners:
            figures = wide[bench, corner]
            rows.append([bench, corner, f"{figures['k_wide_min']:.4g}", f"{figures['k_wide_min_ghz']:.3g}",
                         f"{figures['s11_wide_max']:.4f}", f"{figures['s11_wide_max_ghz']:.3g}",
                         f"{figures['s22_wide_max']:.4f}", f"{figures['s22_wide_max_ghz']:.3g}",
                         "reached" if figures["k_wide_min"] >= 1 else "**not reached**",
                         f"``{figures['run']}``"])
    out += list_table(["testbench", "corner", "K min", "at (GHz)", "\\|S11\\| max", "at (GHz)",
                       "\\|S22\\| max", "at (GHz)", "K >= 1", "run folder"], rows)
    out += para(wide_summary(wide, corners))
    return out


def wide_summary(wide, corners):
    places = dict(zip(WIDE_BENCHES, ("in the package", "on the board")))
    missed = {bench: wide_misses(wide, bench) for bench in WIDE_BENCHES}
    reached = [places[bench] for bench in WIDE_BENCHES if not missed[bench]]
    if len(reached) == len(WIDE_BENCHES):
        return "The goal of K >= 1 from 0.1 to 30 GHz is reached in the package and on the board at every corner."

    def at(corners_missed):
        return "every corner" if len(corners_missed) == len(corners) else series_text(corners_missed)

    package, board = (missed[bench] for bench in WIDE_BENCHES)
    if package == board:
        where = f"in the package and on the board at {at(package)}"
    else:
        where = " and ".join(f"{places[bench]} at {at(missed[bench])}" for bench in WIDE_BENCHES if missed[bench])
    text = f"The goal of K >= 1 from 0.1 to 30 GHz is not reached {where}."
    if reached:
        text += f" It is reached {reached[0]} at every corner."
    return text


def coupling_section(coupling, values):
    out = title("4. Capacitance between the pins", "-")
    added = series_text([f"{name} between {between}" for name, between, _ in COUPLINGS])
    out += para(
        f"The {COUPLING_BENCH} testbench ({COUPLING_DECK}, bench {COUPLING_BENCH} of "
        "benches/inductance/coupling.toml) is sparams_package.sp with three capacitors added on "
        f"the die's side of the bond wires, each set by its own parameter: {added}. "
        "ngspice accepts a 0 F capacitor, so each is swept alone from 0 with the other two at 0, by "
        f"``signoff sim benches/inductance/coupling.toml {COUPLING_BENCH} --corner CORNER --samples 0 "
        "-j 1 --at NAME=VALUES``. K is k_min, the figure of the k_package row, from 0.1 to 10 GHz. "
        "The largest value met is the last value below the first at which K falls below 1, so it is "
        "no finer than the sweep's steps.")
    out += para(
        "K and the frequency of its lowest value are listed in the following table, with values below "
        f"1 in bold. Each run is in {RUN_DIR}/coupling/NAME.CORNER/spec/{COUPLING_BENCH}/CORNER_NAME_VALUE.")
    header = ["added (pF)"] + [f"{name}, {corner}" for name, _, _ in COUPLINGS for corner in CORNERS]
    rows = []
    for value in values:
        cells = [number(value * 1e12, 3)]
        for name, _, _ in COUPLINGS:
            for corner in CORNERS:
                figures = coupling[name, corner]["points"][value]
                k_text = f"{figures['k_min']:.4g}" if k_passes(figures) else f"**{figures['k_min']:.4g}**"
                cells.append(f"{k_text} ({figures['k_min_ghz']:.3g} GHz)")
        rows.append(cells)
    out += list_table(header, rows)
    sentences = []
    for name, _, goal in COUPLINGS:
        missed = [corner for corner in CORNERS if not coupling_goal_reached(coupling[name, corner], goal)]
        if missed:
            sentences.append(f"The goal of {goal:g} pF for {name} is not reached at {series_text(missed)}.")
        else:
            sentences.append(f"The goal of {goal:g} pF for {name} is reached at {series_text(CORNERS)}.")
    out += para(" ".join(sentences))
    return out


def document(command, loop, boards, drawn, geometry, wide, coupling, coupling_values, corners):
    points, limits = loop
    l_board, k_ground = BOARD_SWEEPS
    held = {"l_board": f"{BOARD_HELD['l_board'] * 1e12:g} pH", "k_ground": f"{BOARD_HELD['k_ground']:g}"}
    wires = " and ".join(BOARD_COUPLED)
    corner_names = [corner["name"] for corner in corners]
    heading = "ribtankdriver: inductance and coupling in the package and on the board"
    out = ["..", "   This file is generated by make inductance. Do not edit it.", "",
           "=" * len(heading), heading, "=" * len(heading), ""]
    out += para(
        "Each of the four cascode top devices in the output cell holds its base at RF ground "
        "through its own cap_cmim (XC5 to XC8, from bt1 to bt4 to vss_out). Inductance in the loop "
        "from the base through that capacitor to the cell's emitter return turns the common-base "
        "top device into a negative resistance at high frequency.")
    out += para(
        "The amplifier has two ground pins, GND (vss) for the input side and GND_OUT (vss_out) "
        "for the output stage, the supply filter and the substrate. Each is a group of three "
        "pads, and each pad is bonded to the package's paddle by its own wire. Capacitance "
        "between vss and vss_out, or from VCC to either ground, closes a loop through these wires "
        "that can make the amplifier unstable. On the board the paddle reaches the board ground "
        "through l_board, to which the RF source and load return, so l_board is common to the "
        "input and the output. The nearest wires of the two groups "
        f"({wires}) run side by side and are coupled by k_ground, which carries the output's "
        "return current into the input's ground. Magic extracts no inductance, so the extracted "
        "core cannot show any of these effects, and they are set here as lumped elements.")
    out += para(
        f"This file is generated by ``make inductance`` (``{command}``), outside CI. Every figure "
        "is simulated in ngspice by ``signoff sim --samples 0 -j 1`` with the models, corners and "
        f"options of {CONFIG}. The make recipe runs the records of sections 3 and 4, and the tool "
        "reads them and runs the sweeps of the other sections. The records and the board sweeps run "
        "on the core extracted from its layout (capacitance only), as the package and board rows "
        "are judged, so every on-chip link between vss and vss_out is included. The loop sweeps "
        "and the drawn-loop check run on the schematic netlists (build/xschem), because the loop "
        f"is patched into the output cell: a copy of {NETLIST} patched by {PATCH}, which returns "
        "each bypass capacitor to vss_out through an inductor of L_loop. Each figure names the run "
        f"folder under {RUN_DIR} that made it.")

    # summary
    out += title("1. Summary", "-")
    out += para(wide_summary(wide, corner_names) + " Section 3 gives the figures at each corner.")
    out += para("The largest value that keeps each condition met is listed in the following "
                "table, at each corner, with its goal.")
    loop_condition = "K >= 1 and \\|S22\\| < 1, 0.1 to 30 GHz, in the package"
    package_condition = "K >= 1, 0.1 to 10 GHz, in the package"
    board_condition = "K >= 1, 0.1 to 10 GHz, on the board"
    summary = []
    for corner in CORNERS:
        summary.append(["bypass loop L_loop, each of four", corner, loop_condition,
                        limit_text(limits[corner], "nH", LOOP_SWEEP_NH), "", f"{RUN_DIR}/loop"])
    for name, between, goal in COUPLINGS:
        for corner in CORNERS:
            limit = coupling[name, corner]
            summary.append([f"capacitance {name} between {between}", corner, package_condition,
                            coupling_limit_text(limit, coupling_values),
                            coupling_goal_text(limit, goal), f"{RUN_DIR}/coupling"])
    for sweep, (_, sweep_limits) in zip(BOARD_SWEEPS, boards):
        other = "k_ground" if sweep.parameter == "l_board" else "l_board"
        for corner in CORNERS:
            summary.append([f"{sweep.title} ({other} {held[other]})", corner, board_condition,
                            sweep_limit_text(sweep_limits[corner], sweep),
                            goal_text(sweep_limits, sweep) if corner == GOAL_CORNER else "",
                            f"{RUN_DIR}/{sweep.parameter}"])
    for corner in CORNERS:
        figures = drawn["figures"][corner]
        summary.append(["drawn loops, doubled", corner, loop_condition,
                        f"{drawn['loop_nh']:.3g} nH: {verdict(loop_passes(figures))}", "",
                        f"{RUN_DIR}/drawn"])
    out += list_table(["quantity", "corner", "condition", "largest value met", "goal", "runs"], summary)

    # corners
    out += title("2. Corners", "-")
    out += para(f"The records of K to 30 GHz run at every corner, and the sweeps at "
                f"{series_text(CORNERS)}, where the gain is highest. The corners are those of "
                "signoff/ribtankdriver.limits.toml, listed in the following table.")
    out += list_table(["corner", "process", "res", "cap", "hbt", "vdd (V)", "temp (C)"], corner_rows(corners))

    out += wide_section(wide, corner_names)
    out += coupling_section(coupling, coupling_values)

    # bypass loop
    out += title("5. Bypass loop inductance", "-")
    out += para(
        f"The {LOOP_BENCH} testbench, the package of section 3, is run with the same L_loop in all "
        "four bypass loops. K is Rollett's factor from "
        "0.1 to 30 GHz and \\|S22\\| is its largest magnitude over that range. The sweep points are "
        "followed by the bisection points of each corner, which stop within "
        f"{LOOP_TOLERANCE_NH:g} nH. The results are listed in the following table.")
    rows = point_rows(points, limits, lambda figures: [
        f"{figures['k_wide_min']:.4g}", f"{figures['k_wide_min_ghz']:.3g}",
        f"{figures['s22_wide_max']:.4f}", f"{figures['s21_db']:.2f}", verdict(loop_passes(figures))])
    out += list_table(["corner", "L_loop (nH)", "K min", "at (GHz)", "\\|S22\\| max", "S21 (dB)", "result",
                       "run folder"], rows)
    worst = worst_corner(limits)
    missed = missed_at_lowest(limits)
    if missed:
        out += para(f"The condition is missed at {series_text(missed)} already with L_loop = "
                    f"{LOOP_SWEEP_NH[0]:g}, so the sweep sets no largest loop inductance there. "
                    "That miss comes from the circuit in the package, not from the loops.")
    else:
        out += para(f"Both corners tolerate {limit_text(limits[worst], 'nH', LOOP_SWEEP_NH)} in every "
                    f"loop, a value set by {worst}. A drawn loop must stay below it with margin.")
        out += para("Near the limit K falls steeply with L_loop, and it is read at the testbench's "
                    "40 points a decade, so a dip narrower than that step can be missed and the "
                    "limit is no finer than that grid.")

    # board
    out += title("6. Board condition", "-")
    out += para(
        f"The {BOARD_BENCH} testbench (benches/sparams_board.sp) is the package of section 3 on "
        "the board. The paddle reaches the board ground through l_board, the RF ports return to "
        "the board ground, and k_ground couples the nearest wires of the two ground groups, "
        f"{BOARD_COUPLED[0]} of GND and {BOARD_COUPLED[1]} of GND_OUT. The other wires are coupled "
        "only within their own group. Its default board condition is "
        f"l_board = {held['l_board']} and k_ground = {held['k_ground']}, which the run checks in "
        "the deck together with the two coupled wires. The bypass loops are at 0. K is taken from "
        "0.1 to 10 GHz, S21 at 2.45 GHz, S11 as its largest value from 2.40 to 2.48 GHz, and the "
        "out-of-band gain as S21 at 1.2 GHz and its highest value from 5 to 10 GHz.")
    out += board_section("7", l_board, boards[0], f"k_ground held at {held['k_ground']}")
    out += board_section("8", k_ground, boards[1], f"l_board held at {held['l_board']}")

    # drawn loops
    out += title("9. Drawn loop estimate", "-")
    out += para(
        "A straight segment of length l, width w and thickness t (in m) is taken as a flat strip "
        "of partial self-inductance L = 2e-7 l (ln(2 l / (w + t)) + 0.5 + 0.2235 (w + t) / l) H "
        "(Grover, Ruehli). A loop's estimate is the sum over its segments, with mutual inductance "
        f"left out, and the run uses {LOOP_MARGIN:g} times the largest loop's estimate in every loop. "
        "A via stack is a column of square section, so its t is its width. The metal thicknesses "
        f"are those of the kit's $PDK_ROOT/{THICKNESS_SOURCE}, listed in the following table.")
    out += list_table(["layer", "t (um)"], [[name.replace("metal", "Metal").replace("topMetal", "TopMetal"),
                                             f"{value:g}"] for name, value in THICKNESS_UM.items()])
    out += para(f"The segments of {geometry} give the estimates in the following table.")
    rows = []
    for name, segments in drawn["loops"].items():
        length = sum(segment[2] for segment in segments)
        rows.append([name, f"{len(segments)}", f"{length:.4g}",
                     f"{drawn['estimates'][name] * 1e12:.1f}"])
    out += list_table(["loop", "segments", "path length (um)", "estimate (pH)"], rows)
    out += para(
        f"The {LOOP_BENCH} testbench of section 5 is run with {drawn['loop_nh']:.3g} nH in every "
        "loop. The results are listed in the following table.")
    rows = []
    for corner in CORNERS:
        figures = drawn["figures"][corner]
        rows.append([corner, f"{figures['k_wide_min']:.4g}", f"{figures['k_wide_min_ghz']:.3g}",
                     f"{figures['s22_wide_max']:.4f}", f"{figures['s21_db']:.2f}",
                     verdict(loop_passes(figures)), f"``{figures['run']}``"])
    out += list_table(["corner", "K min", "at (GHz)", "\\|S22\\| max", "S21 (dB)", "result",
                       "run folder"], rows)
    return "\n".join(out).rstrip() + "\n"


# ------------------------------------------------------------------------------
# CLI
# ------------------------------------------------------------------------------

def sweep_values(text):
    """Values of an --at list (0p,0.1p), which must rise from 0 or more."""
    values = [spice_number(item) for item in text.split(",")]
    if values[0] < 0 or any(later <= earlier for earlier, later in zip(values, values[1:])):
        raise ValueError(f"{text} does not rise from 0 or more")
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(prog="inductance_run.py",
                                     description="bypass loop, pin coupling, paddle and ground-wire runs")
    parser.add_argument("--geometry", default=GEOMETRY, help="drawn loop segments (CSV)")
    parser.add_argument("--run-dir", default=RUN_DIR, help="run folder, holding the records in wide and coupling")
    parser.add_argument("--coupling-at", type=sweep_values, required=True,
                        help="the --at values of the coupling record (0p,0.1p,...)")
    parser.add_argument("--doc", help="write the RST document here")
    args = parser.parse_args(argv)

    command = "tools/inductance_run.py " + " ".join(argv if argv is not None else sys.argv[1:])
    runner = Runner(ROOT / args.run_dir)
    try:
        geometry = Path(args.geometry)
        loops = read_loops(geometry if geometry.exists() else ROOT / geometry)
        check_board_deck()
        corners = load_config(ROOT / CONFIG)["every_corner"]
        wide = wide_record(runner.run_dir / "wide", [corner["name"] for corner in corners])
        coupling = coupling_record(runner.run_dir / "coupling", args.coupling_at)

        for name in ["drawn", "loop"] + [sweep.parameter for sweep in BOARD_SWEEPS]:
            shutil.rmtree(runner.run_dir / name, ignore_errors=True)
        drawn = drawn_run(runner, loops)
        loop = loop_run(runner)
        boards = [board_run(runner, sweep) for sweep in BOARD_SWEEPS]
    except (GeometryError, SimulationError, TableError) as error:
        print(f"inductance_run.py: {error}", file=sys.stderr)
        return 1

    text = document(command.strip(), loop, boards, drawn, args.geometry, wide, coupling,
                    args.coupling_at, corners)
    (runner.run_dir / "inductance.rst").write_text(text)
    if args.doc:
        Path(args.doc).write_text(text)
    print(wide_summary(wide, [corner["name"] for corner in corners]))
    for corner in CORNERS:
        print(f"{corner}: bypass loop {limit_text(loop[1][corner], 'nH', LOOP_SWEEP_NH)}")
        for name, _, goal in COUPLINGS:
            limit = coupling[name, corner]
            print(f"{corner}: {name} {coupling_limit_text(limit, args.coupling_at)}, "
                  f"goal {coupling_goal_text(limit, goal).replace('**', '')}")
        for sweep, (_, limits) in zip(BOARD_SWEEPS, boards):
            print(f"{corner}: {sweep.parameter} {sweep_limit_text(limits[corner], sweep)}")
        print(f"{corner}: drawn loops at {drawn['loop_nh']:.3g} nH "
              f"{'pass' if loop_passes(drawn['figures'][corner]) else 'FAIL'}")
    for sweep, (_, limits) in zip(BOARD_SWEEPS, boards):
        print(f"goal {sweep.parameter} {goal_text(limits, sweep).replace('**', '')} at {GOAL_CORNER}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
