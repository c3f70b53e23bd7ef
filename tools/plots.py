# ------------------------------------------------------------------------------
# plots.py  datasheet curves from a signoff run folder
# ------------------------------------------------------------------------------

import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure.raw import read_raw  # noqa: E402

CORNERS = ["tt", "slow_cold", "slow_hot", "fast_cold", "fast_hot"]


def compression(run, out, label):
    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.2), dpi=90)
    for corner in CORNERS:
        table = run / "compression" / corner / "compression.csv"
        if not table.exists():
            raise SystemExit(f"plots: no {table}")
        rows = list(csv.DictReader(table.open()))
        pav = np.array([float(row["pav_dbm"]) for row in rows])
        left.plot(pav, [float(row["pout_dbm"]) for row in rows], label=corner)
        right.plot(pav, [float(row["gain_db"]) for row in rows], label=corner)
    left.set(xlabel="available input power (dBm)", ylabel="output power (dBm)")
    right.set(xlabel="available input power (dBm)", ylabel="transducer gain (dB)")
    left.axhline(10, color="grey", linewidth=0.8, linestyle="--")
    for axis in (left, right):
        axis.grid(alpha=0.3)
    right.legend(fontsize=7)
    figure.suptitle(f"Compression at 2.45 GHz ({label})", fontsize=9)
    figure.tight_layout()
    figure.savefig(out / "compression.png")


def sparams(run, out, label):
    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.2), dpi=90)
    for corner in CORNERS:
        wide = read_raw(run / "sparams" / corner / "sp_wide.raw")
        frequency = wide["frequency"] / 1e9
        left.semilogx(frequency, 20 * np.log10(np.abs(wide["s_2_1"])), label=corner)
        right.semilogx(frequency, 20 * np.log10(np.abs(wide["s_1_1"])), label=corner)
    left.set(xlabel="frequency (GHz)", ylabel="|S21| (dB)")
    right.set(xlabel="frequency (GHz)", ylabel="|S11| (dB)")
    for axis in (left, right):
        axis.axvspan(2.40, 2.48, color="grey", alpha=0.2)
        axis.grid(alpha=0.3, which="both")
    right.axhline(-8, color="grey", linewidth=0.8, linestyle="--")
    left.legend(fontsize=7)
    figure.suptitle(f"S-parameters ({label})", fontsize=9)
    figure.tight_layout()
    figure.savefig(out / "sparams.png")


def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet curves from a signoff run")
    parser.add_argument("run", help="spec folder of a signoff run, e.g. build/signoff/ribtankdriver/spec")
    parser.add_argument("out", help="folder for the PNG files")
    parser.add_argument("--label", default="schematic")
    args = parser.parse_args(argv)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    compression(Path(args.run), out, args.label)
    sparams(Path(args.run), out, args.label)
    return 0


if __name__ == "__main__":
    sys.exit(main())
