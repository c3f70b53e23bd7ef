# ------------------------------------------------------------------------------
# corner_table.py  every bench's figures at every corner, as RST
# ------------------------------------------------------------------------------

import argparse
import math
import re
import sys
import textwrap
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

BENCHES = ["sparams", "sparams_package", "sparams_board", "compression", "function", "hbm", "iq", "offstate", "enleak", "twotone",
           "hbm_vcc", "hbm_rfin_vcc", "hbm_rfout", "powerup", "powerup_fast", "rf_package"]
CORNERS = ["tt", "slow_cold", "slow_hot", "fast_cold", "fast_hot"]
NOTES   = {
    "hbm": "Each corner runs at -40 and 105 C, the temperatures of the HBM rows.",
    "enleak": "Each corner runs at 105 C and 2.7 V, the conditions of the en_leak row.",
    "twotone": "The tones are -22 dBm each at every corner, 10 dB below the input P1dB at tt.",
}
CROSSING_NOTES = {
    "hbm": "At a crossing corner the testbench runs once at the corner's own temperature "
           "(``--at temp=T``), not at the -40 and 105 C at which the HBM rows are set at tt.",
    "enleak": "Each crossing runs at 105 C and 2.7 V, the conditions of the en_leak row, "
              "with the corner's process and passive corners.",
}
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?|^[-+]?(nan|inf)", re.IGNORECASE)


class TableError(Exception):
    pass


# ------------------------------------------------------------------------------
# Logs
# ------------------------------------------------------------------------------

def split_values(text):
    """NAME=NUMBER items of one figure line, or None when any item is not one."""
    values = {}
    for item in text.split(", "):
        name, separator, value = item.partition("=")
        if not separator or not re.fullmatch(r"\w+", name) or not NUMBER.match(value):
            return None
        values[name] = value
    return values


def printed(folder):
    """NAME = NUMBER lines that a run's deck and post printed."""
    values = {}
    for name in ("run.log", "post.log"):
        path = folder / name
        if path.exists():
            for line in path.read_text(errors="replace").splitlines():
                match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
                if match and NUMBER.match(match.group(2)):
                    values.setdefault(match.group(1), match.group(2))
    return values


def figures(log):
    """Figures that signoff sim prints for one run, per condition.

    signoff cuts a long line short ("... and 14 more"); the rest is then read
    from the run's own folder beside the log."""
    runs = []
    for line in log.read_text(errors="replace").splitlines():
        match = re.match(r"^(\w+) ([^\s:]+)(.*?): (.*)$", line)
        if not match or line.startswith("row "):
            continue
        text = match.group(4)
        cut = re.search(r" and \d+ more$", text)
        values = split_values(text[:cut.start()] if cut else text)
        if values:
            condition = match.group(3).strip()
            if cut:
                folder = (Path(str(log)[:-len(".log")]) / "spec" / match.group(1)
                          / f"{match.group(2)} {condition}".strip().replace(" ", "_").replace("=", "_"))
                values = {**printed(folder), **values}
            runs.append((condition, values))
    return runs


def failure(log):
    """signoff's own words on a run that printed no figure."""
    if not log.exists():
        return "no log"
    for line in log.read_text(errors="replace").splitlines():
        match = re.match(r"^\w+ [^\s:]+.*?: (.*)$", line)
        if match and not line.startswith("row ") and split_values(match.group(1)) is None:
            return match.group(1).replace(f"{ROOT}/", "")
    return "no figure printed"


def cells_view(cells):
    """How a run simulated the core, from signoff's list of the bench's cells, or None.

    Magic writes the wiring resistance of an "rc" extraction as Rw elements."""
    lines = Path(cells).read_text(errors="replace").splitlines()
    if any(line.startswith("* core, extracted") for line in lines):
        if any(line.startswith("Rw") for line in lines):
            return "extracted core with resistance"
        return "extracted core"
    if any(line.strip() == "* core" for line in lines):
        return "schematic"
    return None


def netlist(log):
    """Which netlists the run simulated: signoff's list of the bench's cells, else its closing line."""
    run = Path(str(log)[:-len(".log")]) if str(log).endswith(".log") else None
    for cells in sorted(run.glob("spec/*/*/cells.spice")) if run and run.is_dir() else []:
        view = cells_view(cells)
        if view:
            return view
    text = log.read_text(errors="replace") if log.exists() else ""
    # The closing line names only the cells simulated from their schematic,
    # and is the same whether a drawn core beside them was extracted or not.
    closing = re.search(r"^Not a sign-off\. Schematic of (.*?); runs in", text, re.MULTILINE)
    if closing:
        return f"schematic of {closing.group(1)}"
    if re.search(r"^Not a sign-off\..*extract", text, re.MULTILINE | re.IGNORECASE):
        return "extracted"
    return "unknown"


def number(text):
    match = NUMBER.match(text)
    return float(match.group(0))


# ------------------------------------------------------------------------------
# Configuration
# ------------------------------------------------------------------------------

def read_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise TableError(f"configuration not found: {path}") from None
    except tomllib.TOMLDecodeError as error:
        raise TableError(f"cannot read {path}: {error}") from None


def load_config(path, root=ROOT):
    """The file's own corners, and the rows and cells of it and its includes."""
    path = Path(path)
    config = read_toml(path)
    chain, seen = [config], {path.resolve()}
    include = config.get("include")
    while include:
        included = (root / include).resolve()
        if included in seen:
            raise TableError(f"{path}: include loop through {include}")
        seen.add(included)
        chain.append(read_toml(included))
        include = chain[-1].get("include")

    rows, cells, every = [], [], []
    for part in chain:
        rows += part.get("spec", [])
        cells += part.get("cell", [])
        every += [corner for corner in part.get("corner", [])
                  if corner.get("name") not in [known.get("name") for known in every]]
    for row in rows:
        check_row(path, row)

    corners = config.get("corner", [])
    for corner in every:
        for key in ("name", "process", "vdd", "temp"):
            if key not in corner:
                raise TableError(f"{path}: corner {corner.get('name', '?')} has no {key}")
    return {"corners": corners, "every_corner": every, "rows": rows, "cells": cells}


def check_row(path, row):
    name = row.get("name", "?")
    if "." not in str(row.get("figure", "")):
        raise TableError(f"{path}: row {name} has no figure BENCH.NAME")
    for key in ("min", "max"):
        if key in row and (isinstance(row[key], bool) or not isinstance(row[key], (int, float))):
            raise TableError(f"{path}: row {name} has a {key} that is not a number: {row[key]!r}")


# ------------------------------------------------------------------------------
# Judging
# ------------------------------------------------------------------------------

def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    parts = []
    if "min" in row:
        parts.append(f"≥ {row['min']:g}{unit}")
    if "max" in row:
        parts.append(f"≤ {row['max']:g}{unit}")
    text = ", ".join(parts)
    if row.get("corners"):
        text += f" (set at {', '.join(row['corners'])})"
    if row.get("stretch"):
        text += " (stretch)"
    return text


def judge(row, value):
    """Shortfall against the row's limit: 0 when met, None for no value."""
    if math.isnan(value):
        return None
    shortfall = 0.0
    if "min" in row and value < row["min"]:
        shortfall = row["min"] - value
    if "max" in row and value > row["max"]:
        shortfall = value - row["max"]
    return shortfall


def worst(row, values):
    if not values:
        return None
    if any(math.isnan(value) for value in values):
        return math.nan
    return min(values) if "min" in row else max(values)


def verdict(row, value):
    if value is None:
        return "**RUN FAILED**"
    shortfall = judge(row, value)
    if shortfall is None:
        return "**MISSED**, no value"
    if shortfall > 0:
        return f"**MISSED** {value:.5g}, by {shortfall:.3g}"
    return f"{value:.5g}"


# ------------------------------------------------------------------------------
# RST
# ------------------------------------------------------------------------------

def list_table(header, rows):
    out = [".. list-table::", "   :header-rows: 1", ""]
    for cells in [header] + rows:
        out.append(f"   * - {cells[0]}".rstrip())
        out += [f"     - {cell}".rstrip() for cell in cells[1:]]
    return out + [""]


def title(text, mark):
    return [text, mark * len(text), ""]


def collect(folder, benches, corners):
    """Every run's figures; a run without any is kept with its reason."""
    runs = {}
    for bench in benches:
        for corner in corners:
            log = folder / f"{bench}.{corner}.log"
            found = figures(log) if log.exists() else []
            runs[bench, corner] = {
                "conditions": found,
                "failure": None if found else failure(log),
                "netlist": netlist(log),
                "run": f"{folder.as_posix()}/{bench}.{corner}",
            }
    return runs


def bench_table(bench, corners, runs):
    names = []
    for corner in corners:
        for _, values in runs[bench, corner]["conditions"]:
            names += [name for name in values if name not in names]
    rows = []
    for corner in corners:
        run = runs[bench, corner]
        if run["failure"]:
            rows.append([corner, run["run"], run["netlist"], f"failed: {run['failure']}"]
                        + [""] * max(len(names) - 1, 0))
        for condition, values in run["conditions"]:
            rows.append([f"{corner} {condition}".rstrip(), run["run"], run["netlist"]]
                        + [values.get(name, "") for name in names])
    return list_table(["corner", "run", "netlist"] + (names or ["result"]), rows)


def row_table(rows, benches, corners, runs, command=None):
    """Each row's worst figure per corner against its limit; command(bench)
    adds a column that names the command of the row's runs."""
    body = []
    misses = unmeasured = 0
    for row in rows:
        bench, figure = row["figure"].split(".", 1)
        if bench not in benches or row.get("samples"):
            continue
        cells = [row["name"], f"``{row['figure']}``", limit_text(row)]
        for corner in corners:
            run = runs[bench, corner]
            values = [number(found[figure]) for _, found in run["conditions"] if figure in found]
            value = worst(row, values)
            if run["conditions"] and value is None:
                cells.append("**NOT MEASURED**, not printed")
                unmeasured += 1
                continue
            cells.append(verdict(row, value))
            misses += cells[-1].startswith("**MISSED")
        if command:
            cells.append(command(bench))
        body.append(cells)
    header = ["row", "figure", "limit"] + corners + (["command"] if command else [])
    return list_table(header, body), misses, unmeasured


def crossings(folder, config_path, benches):
    config = load_config(config_path)
    corners = [corner["name"] for corner in config["corners"]]
    if not corners:
        raise TableError(f"{config_path}: no [[corner]] of its own")
    runs = collect(folder, benches, corners)
    failed = [key for key, run in runs.items() if run["failure"]]
    netlists = sorted({run["netlist"] for run in runs.values() if not run["failure"]}) or ["none"]
    sources = ", ".join(f"{cell['name']} ({cell.get('layout') or cell.get('schematic')})"
                        for cell in config["cells"])
    command = (f"tools/corner_table.py --config {config_path} --benches {','.join(benches)} "
               f"{folder.as_posix()}")

    heading = "ribtankdriver: runs at the crossing corners"
    intro = (f"This file is generated by ``make crossings`` (``{command}``) from the logs of "
             f"its runs in {folder.as_posix()}. Every testbench ran once at each crossing corner "
             f"with ``signoff sim --samples 0``, outside CI. The cells were simulated in ngspice "
             f"from these netlists: {sources}. The runs report the following netlists: "
             f"{', '.join(netlists)}. A run that printed no figure is listed as failed, "
             f"with signoff's reason, and each figure names the run folder that made it.")
    out = ["=" * len(heading), heading, "=" * len(heading), "",
           *textwrap.wrap(intro, 88, break_on_hyphens=False, break_long_words=False), ""]

    out += title("1. Corners", "-")
    out += [f"The crossing corners are defined in {config_path}, beside the corners of",
            "the configuration that it includes. They are listed in the following table.", ""]
    out += list_table(["corner", "process", "res", "cap", "hbt", "vdd (V)", "temp (C)"],
                      [[corner["name"], corner["process"], corner.get("res", "typ"),
                        corner.get("cap", "typ"), corner.get("hbt", "typ"),
                        f"{corner['vdd']:g}", f"{corner['temp']:g}"]
                       for corner in config["corners"]])

    table, misses, unmeasured = row_table(config["rows"], benches, corners, runs)
    out += title("2. Rows", "-")
    out += ["The following table sets the worst figure of each run against its row's limit,",
            "read from the configuration and its includes. A miss is marked **MISSED** with",
            "its distance from the limit. A row whose figure the run did not print is marked",
            "**NOT MEASURED**, and a row whose run failed **RUN FAILED**. A row set at tt alone",
            "is judged here for information, because its specification names no crossing.", ""]
    out += table

    for index, bench in enumerate(benches, 3):
        note = CROSSING_NOTES.get(bench, "")
        out += title(f"{index}. {bench}", "-")
        out += [f"The {bench} testbench printed the following figures. {note}".rstrip(), ""]
        out += bench_table(bench, corners, runs)

    summary = (f"{len(runs)} runs, {len(failed)} failed, {misses} row misses, "
               f"{unmeasured} rows not measured")
    return "\n".join(out), summary


def core_rc(folder, config_path, benches):
    """The specification's rows on the core extracted with resistance, at
    every corner of the configuration and its includes."""
    config = load_config(config_path)
    corners = [corner["name"] for corner in config["every_corner"]]
    if not corners:
        raise TableError(f"{config_path}: no [[corner]] in it or its includes")
    rc = [cell["name"] for cell in config["cells"] if cell.get("parasitics") == "rc" and cell.get("layout")]
    if not rc:
        raise TableError(f"{config_path}: no drawn cell is extracted with parasitics = \"rc\"")
    runs = collect(folder, benches, corners)
    failed = [key for key, run in runs.items() if run["failure"]]
    netlists = sorted({run["netlist"] for run in runs.values() if not run["failure"]}) or ["none"]
    sources = ", ".join(f"{cell['name']} ({cell.get('layout') or cell.get('schematic')}"
                        + (f", extracted with parasitics \"{cell['parasitics']}\")" if cell.get("layout") else ")")
                        for cell in config["cells"])
    folder_text = folder.as_posix()
    command = (f"tools/corner_table.py --config {config_path} --record core-rc "
               f"--benches {','.join(benches)} {folder_text}")

    def run_command(bench):
        return (f"``signoff sim {config_path} {bench} --corner CORNER --samples 0 -j 1 "
                f"--out {folder_text}/{bench}.CORNER``")

    heading = "ribtankdriver: the core extracted with resistance"
    named = ", ".join(benches[:-1]) + f" and {benches[-1]}" if len(benches) > 1 else benches[0]
    intro = (f"This file is generated by ``make core-rc`` (``{command}``) from the logs of its "
             f"runs in {folder_text}, outside CI. The drawn {' and '.join(rc)} is simulated "
             f"from Magic's extraction of its layout with the resistance of every wire and via as "
             f"well as the capacitance, in place of the capacitance-only extraction that CI "
             f"simulates. The cells were simulated in ngspice from these netlists: {sources}. The "
             f"runs report the following netlists: {', '.join(netlists)}. The {named} "
             f"testbenches are those of signoff/ribtankdriver.toml, with the same decks and "
             f"posts, and each ran once at each corner, each run in its own folder with the "
             f"command that the table names (CORNER is the column's corner).")
    out = ["=" * len(heading), heading, "=" * len(heading), "",
           *textwrap.wrap(intro, 88, break_on_hyphens=False, break_long_words=False), ""]

    table, misses, unmeasured = row_table(config["rows"], benches, corners, runs, run_command)
    out += title("1. Rows", "-")
    out += ["The following table sets the worst figure of each run on the core extracted with",
            "resistance against the specification's limit, read from the configuration and",
            "its includes. A miss is marked **MISSED** with its distance from the limit. A row",
            "whose figure the run did not print is marked **NOT MEASURED**, and a row whose run",
            "failed **RUN FAILED**. A row set at tt alone is judged here at every corner for",
            "information.", ""]
    out += table

    # benches whose figures the configuration judges in no row, such as the
    # project's own package rows, which live beside the core's cell
    judged = {row["figure"].split(".", 1)[0] for row in config["rows"]}
    section = 2
    for bench in benches:
        if bench in judged:
            continue
        out += title(f"{section}. {bench}", "-")
        out += [f"No row of {config_path} judges the {bench} testbench. It printed the following",
                "figures.", ""]
        out += bench_table(bench, corners, runs)
        section += 1

    if failed:
        out += title(f"{section}. Failed runs", "-")
        out += ["The following runs printed no figure. Each names signoff's reason.", ""]
        out += list_table(["run", "reason"], [[runs[key]["run"], runs[key]["failure"]]
                                              for key in failed])

    summary = (f"{len(runs)} runs, {len(failed)} failed, {misses} row misses, "
               f"{unmeasured} rows not measured")
    return "\n".join(out), summary


def corner_runs(folder):
    heading = "ribtankdriver: runs at every corner"
    out = ["=" * len(heading), heading, "=" * len(heading), "",
           "This file is generated by tools/corner_table.py from the logs of ``make corners``,",
           "which runs every testbench once at each of the five corners with",
           "``signoff sim --samples 0`` on the netlists of signoff/ribtankdriver.toml. The runs",
           "report the following netlists: "
           + ", ".join(sorted({netlist(log) for log in folder.glob("*.log")}) or ["none"]) + ".",
           "A run that printed no figure is listed as failed.", ""]
    for index, bench in enumerate(BENCHES, 1):
        out += title(f"{index}. {bench}", "-")
        out += [f"The {bench} testbench printed the following figures. {NOTES.get(bench, '')}".rstrip(), "",
                ".. list-table::", "   :header-rows: 1", ""]
        rows = []
        for corner in CORNERS:
            log = folder / f"{bench}.{corner}.log"
            runs = figures(log) if log.exists() else []
            if not runs:
                rows.append((corner, "", {"result": "failed, see build/corners"}))
            rows += [(corner, condition, values) for condition, values in runs]
        names = []
        for _, _, values in rows:
            names += [name for name in values if name not in names]
        out.append("   * - corner")
        out += [f"     - {name}" for name in names]
        for corner, condition, values in rows:
            out.append(f"   * - {corner} {condition}".rstrip())
            out += [f"     - {values.get(name, '')}" for name in names]
        out.append("")
    return "\n".join(out)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="corner_table.py")
    parser.add_argument("folder", nargs="?", help="folder of BENCH.CORNER.log files")
    parser.add_argument("--config", help="crossing configuration: its own corners, judged against its rows")
    parser.add_argument("--benches", default=",".join(BENCHES), help="benches, with commas or spaces between them")
    parser.add_argument("--list", action="store_true", help="print the configuration's own corners and temperatures")
    parser.add_argument("--record", choices=["crossings", "core-rc"], default="crossings",
                        help="with --config: the crossing corners (the configuration's own), or the core "
                             "extracted with resistance (every corner of the configuration and its includes)")
    args = parser.parse_args(argv)

    try:
        if args.list:
            if not args.config:
                parser.error("--list needs --config")
            for corner in load_config(args.config)["corners"]:
                print(corner["name"], f"{corner['temp']:g}")
            return 0
        if not args.folder:
            parser.error("the folder of logs is missing")
        folder = Path(args.folder)
        if not folder.is_dir():
            raise TableError(f"no such folder: {folder}")
        if not args.config:
            print(corner_runs(folder))
            return 0
        benches = re.split(r"[,\s]+", args.benches.strip())
        record = core_rc if args.record == "core-rc" else crossings
        text, summary = record(folder, args.config, benches)
        print(text)
        print(f"corner_table.py: {summary}", file=sys.stderr)
        return 0
    except TableError as error:
        print(f"corner_table.py: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
