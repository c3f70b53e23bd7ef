# ------------------------------------------------------------------------------
# results_table.py  results table from a signoff values.csv
# ------------------------------------------------------------------------------

import argparse
import csv
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from corner_table import cells_view  # noqa: E402

CORNERS = ["tt", "slow_cold", "slow_hot", "fast_cold", "fast_hot"]
HEADER  = ("Row", "Figure", "Limit", "tt", "Worst", "Where", "Netlist", "Run")

# figures that come from the fitted model rather than from the netlist itself
MODEL_FIGURES = {
    "model.p1db_dbm":      "model fitted to the {view}",
    "model.p1db_error_db": "model against the {view}",
}


def load_rows(config):
    """Rows of a configuration and of every file it includes, with the file's kind."""
    data = tomllib.loads(Path(config).read_text())
    rows = []
    include = data.get("include")
    for path in [include] if isinstance(include, str) else include or []:
        rows += load_rows(path)
    locked = str(config).endswith(".limits.toml")
    return rows + [dict(row, own=not locked) for row in data.get("spec", [])]


def limit_text(row):
    text = []
    if "min" in row:
        text.append(f"≥ {row['min']:g}")
    if "max" in row:
        text.append(f"≤ {row['max']:g}")
    unit = row.get("unit", "")
    return (" ".join(text) + (f" {unit}" if unit else "")) + (" (stretch)" if row.get("stretch") else "")


def worst(row, values):
    """Worst value and where, by the row's own bound."""
    if not values:
        return None
    pick = min if "min" in row else max
    return pick(values, key=lambda item: item[1])


def core_view(run):
    """How a run simulated the core, from signoff's list of the bench's cells."""
    cells = run / "cells.spice"
    view = cells_view(cells) if cells.exists() else None
    if view is None:
        raise SystemExit(f"results_table: {cells} is missing or names no core")
    return view


def read_values(path, rows):
    """Values of each row with where they were taken; the netlist comes from the run itself."""
    figures = {row["name"]: row["figure"] for row in rows}
    spec = Path(path).parent
    measured = {}
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            figure = figures[record["row"]]
            bench = figure.split(".")[0]
            folder = record["where"].replace(" ", "_").replace("=", "_")
            view = core_view(spec / bench / folder)
            netlist = MODEL_FIGURES.get(figure, "{view}").format(view=view)
            measured.setdefault(record["row"], []).append((record["where"], float(record["value"]), netlist))
    return measured


def table_rows(config, measured, run):
    for row in load_rows(config):
        values = [(where, value) for where, value, _ in measured.get(row["name"], [])]
        netlists = sorted({netlist for _, _, netlist in measured.get(row["name"], [])})
        typical = [value for where, value in values if where == "tt"]
        bad = worst(row, values)
        name = f"{row['name']} (project)" if row["own"] else row["name"]
        yield (name, row["figure"], limit_text(row),
               f"{typical[0]:.4g}" if typical else "–",
               f"{bad[1]:.4g}" if bad else "not measured", bad[0] if bad else "–",
               ", ".join(netlists) or "–", run)


def markdown(rows):
    lines = ["| " + " | ".join(HEADER) + " |", "|" + "---|" * len(HEADER)]
    return "\n".join(lines + ["| " + " | ".join(row) + " |" for row in rows]) + "\n"


def restructured(rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [HEADER] + list(rows):
        lines.append(f"   * - {row[0]}")
        lines.extend(f"     - {cell}" for cell in row[1:])
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="results table from signoff values.csv files")
    parser.add_argument("--run", nargs=2, action="append", required=True, metavar=("CONFIG", "VALUES"),
                        help="a configuration and the values.csv of its signoff run")
    parser.add_argument("--format", choices=("markdown", "rst"), default="markdown")
    args = parser.parse_args(argv)

    rows = []
    for config, values in args.run:
        measured = read_values(values, load_rows(config))
        rows += table_rows(config, measured, f"signoff run {config}")
    print(markdown(rows) if args.format == "markdown" else restructured(rows), end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
