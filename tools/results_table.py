# ------------------------------------------------------------------------------
# results_table.py  results table from a signoff values.csv
# ------------------------------------------------------------------------------

import argparse
import csv
import sys
import tomllib
from pathlib import Path

CORNERS = ["tt", "slow_cold", "slow_hot", "fast_cold", "fast_hot"]


def load_rows(config):
    """Rows of a configuration and of every file it includes."""
    data = tomllib.loads(Path(config).read_text())
    rows = []
    include = data.get("include")
    for path in [include] if isinstance(include, str) else include or []:
        rows += load_rows(path)
    return rows + data.get("spec", [])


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


def main(argv=None):
    parser = argparse.ArgumentParser(description="markdown results table from values.csv")
    parser.add_argument("config")
    parser.add_argument("values")
    args = parser.parse_args(argv)

    measured = {}
    with open(args.values, newline="") as handle:
        for record in csv.DictReader(handle):
            measured.setdefault(record["row"], []).append(
                (record["where"], float(record["value"]), record["netlist"]))

    print("| Row | Figure | Limit | tt | Worst | Where | Netlist |")
    print("|---|---|---|---|---|---|---|")
    for row in load_rows(args.config):
        values = [(where, value) for where, value, _ in measured.get(row["name"], [])]
        netlists = sorted({netlist for _, _, netlist in measured.get(row["name"], [])})
        typical = [value for where, value in values if where == "tt"]
        bad = worst(row, values)
        print(f"| {row['name']} | {row['figure']} | {limit_text(row)} | "
              f"{f'{typical[0]:.4g}' if typical else '–'} | "
              f"{f'{bad[1]:.4g}' if bad else 'not measured'} | {bad[0] if bad else '–'} | "
              f"{', '.join(netlists) or '–'} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
