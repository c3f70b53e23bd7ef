# ------------------------------------------------------------------------------
# model_curves.py  AM-AM curves and cards of the fitted model
# ------------------------------------------------------------------------------

import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tools"))
from corner_table import list_table  # noqa: E402
from model.fit import CARD_PARAMETERS, FitError, model_card, model_from_card  # noqa: E402

CORNERS = ["tt", "slow_cold", "slow_hot", "fast_cold", "fast_hot"]


class CurvesError(Exception):
    pass


# ------------------------------------------------------------------------------
# Run folders
# ------------------------------------------------------------------------------

def run_folder(root, corner):
    folder = root / corner / "spec" / "model" / corner
    if not folder.is_dir():
        raise CurvesError(f"{folder}: no model run for {corner}")
    return folder


def read_steps(path):
    if not path.is_file():
        raise CurvesError(f"{path}: no such table")
    rows = list(csv.DictReader(path.open()))
    if not rows:
        raise CurvesError(f"{path}: empty table")
    try:
        return {key: np.array([float(row[key]) for row in rows]) for key in ("pav_dbm", "pout_dbm", "gain_db")}
    except (KeyError, TypeError, ValueError):
        raise CurvesError(f"{path}: pav_dbm, pout_dbm or gain_db missing or not a number") from None


def read_card(path):
    """Parameters of the one .model card that the model bench wrote."""
    if not path.is_file():
        raise CurvesError(f"{path}: no such card")
    words = path.read_text().replace("\n+", " ").split()
    if len(words) < 3 or words[0] != ".model" or words[2] != "ribtankdriver_model":
        raise CurvesError(f"{path}: not a ribtankdriver_model card")
    values = dict(word.split("=", 1) for word in words[3:] if "=" in word)
    missing = [name for name in CARD_PARAMETERS if name not in values]
    if missing:
        raise CurvesError(f"{path}: card lacks {', '.join(missing)}")
    try:
        return {name: float(values[name]) for name in CARD_PARAMETERS}
    except ValueError:
        raise CurvesError(f"{path}: a card parameter is not a number") from None


def read_figures(folder):
    """name = value lines that the model bench printed."""
    log = folder / "command.log"
    if not log.is_file():
        raise CurvesError(f"{log}: no such log")
    figures = {}
    for line in log.read_text().splitlines():
        name, separator, value = line.partition(" = ")
        if separator:
            figures[name.strip()] = float(value)
    for name in ("p1db_dbm", "p1db_transistor_dbm", "p1db_error_db"):
        if name not in figures:
            raise CurvesError(f"{log}: no {name}")
    return figures


def load(root):
    runs = {}
    for corner in CORNERS:
        folder = run_folder(root, corner)
        runs[corner] = {
            "model":       read_steps(folder / "model_steps.csv"),
            "transistors": read_steps(folder / "transistor_steps.csv"),
            "card":        read_card(folder / "model_card.spice"),
            "figures":     read_figures(folder),
            "extracted":   "* core, extracted by Magic" in (folder / "cells.spice").read_text(),
        }
    return runs


# ------------------------------------------------------------------------------
# Outputs
# ------------------------------------------------------------------------------

def plot(runs, path):
    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.2), dpi=90)
    for index, corner in enumerate(CORNERS):
        color = f"C{index}"
        model, transistors = runs[corner]["model"], runs[corner]["transistors"]
        left.plot(model["pav_dbm"], model["pout_dbm"], color=color, label=corner)
        right.plot(model["pav_dbm"], model["gain_db"], color=color, label=corner)
        left.plot(transistors["pav_dbm"][::3], transistors["pout_dbm"][::3], "o", color=color, markersize=2.5)
        right.plot(transistors["pav_dbm"][::3], transistors["gain_db"][::3], "o", color=color, markersize=2.5)
    left.set(xlabel="available input power (dBm)", ylabel="output power (dBm)")
    right.set(xlabel="available input power (dBm)", ylabel="transducer gain (dB)")
    for axis in (left, right):
        axis.grid(alpha=0.3)
    right.legend(fontsize=7)
    figure.suptitle("AM-AM of the composed Verilog-A model (lines) and the extracted-core transistors (points)",
                    fontsize=9)
    figure.tight_layout()
    figure.savefig(path)


def cards(runs, command):
    lines = ["* ------------------------------------------------------------------------------",
             "* cards.spice  fitted ribtankdriver_model cards, one per corner",
             "* ------------------------------------------------------------------------------",
             "",
             "* Generated by tools/model_curves.py from the runs of",
             f"* `{command}`.",
             "* Each card was fitted by the model testbench to the driver and cascode",
             "* block runs at its corner.",
             ""]
    for corner in CORNERS:
        try:
            model = model_from_card(runs[corner]["card"])
        except FitError as error:
            raise CurvesError(f"{corner}: {error}") from None
        lines.append(model_card(f"ribtankdriver_{corner}", model))
    return "\n".join(lines)


def table(runs, command):
    header = ["Corner", "Gain (dB)", "Driver gain (dB)", "Cascode gain (dB)", "Driver output (ohm)",
              "Cascode input (ohm)", "P1dB, model (dBm)", "P1dB, transistors (dBm)", "Error (dB)"]
    rows = []
    for corner in CORNERS:
        card, figures = runs[corner]["card"], runs[corner]["figures"]
        rows.append([corner, f"{card['driver_gain_db'] + card['cascode_gain_db']:.2f}",
                     f"{card['driver_gain_db']:.2f}", f"{card['cascode_gain_db']:.2f}",
                     f"{card['driver_output_resistance']:.0f}", f"{card['cascode_input_resistance']:.0f}",
                     f"{figures['p1db_dbm']:.2f}", f"{figures['p1db_transistor_dbm']:.2f}",
                     f"{figures['p1db_error_db']:.3f}"])
    lines = [".. generated by tools/model_curves.py", "",
             f"The following table was made by ``{command}``. Each model was composed from",
             "the driver and cascode block runs at its corner, and its P1dB is from the",
             "compiled model in a stepped-power testbench. The transistor P1dB is from the",
             "extracted core in the same testbench.", ""]
    return "\n".join(lines + list_table(header, rows)[:-1]) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="AM-AM curves, cards and table of the fitted model")
    parser.add_argument("runs", help="folder holding one signoff sim --out folder per corner")
    parser.add_argument("--png", required=True, help="AM-AM and gain plot")
    parser.add_argument("--cards", required=True, help="SPICE file of the fitted cards")
    parser.add_argument("--table", required=True, help="reStructuredText table of the fits")
    parser.add_argument("--command", default="make model-curves", help="command named in the outputs")
    args = parser.parse_args(argv)

    try:
        runs = load(Path(args.runs))
        not_extracted = [corner for corner in CORNERS if not runs[corner]["extracted"]]
        if not_extracted:
            raise CurvesError(f"the core was not extracted at {', '.join(not_extracted)}")
        written = {args.cards: cards(runs, args.command), args.table: table(runs, args.command)}
    except (CurvesError, OSError) as error:
        print(f"model_curves: error: {error}", file=sys.stderr)
        return 1
    plot(runs, args.png)
    for path, text in written.items():
        Path(path).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
