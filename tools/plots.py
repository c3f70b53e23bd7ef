# ------------------------------------------------------------------------------
# plots.py  datasheet curves from signoff run folders
# ------------------------------------------------------------------------------

import argparse
import csv
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure.common import MeasureError  # noqa: E402
from measure.envelope import SETTLE_DB, envelope, settling_time  # noqa: E402
from measure.raw import RawError, read_raw  # noqa: E402

CORNERS = ["tt", "slow_cold", "slow_hot", "fast_cold", "fast_hot"]
SIZE    = (8, 3)
DPI     = 90


class PlotError(Exception):
    pass


def read_table(path, columns):
    """Named columns of a compression.csv, every value finite."""
    if not path.exists():
        raise PlotError(f"no {path}")
    with path.open(newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise PlotError(f"{path} holds no steps")
    table = {}
    for column in columns:
        try:
            values = np.array([float(row[column]) for row in rows])
        except (KeyError, TypeError, ValueError):
            raise PlotError(f"{path}: column {column} is missing or holds a value that is not a number") from None
        if not np.all(np.isfinite(values)):
            raise PlotError(f"{path}: column {column} holds a value that is not finite")
        table[column] = values
    return table


def read_vectors(path, names, plot=None):
    try:
        vectors = read_raw(path, plot)
    except RawError as error:
        raise PlotError(str(error)) from None
    missing = [name for name in names if name not in vectors]
    if missing:
        raise PlotError(f"{path}: no vector {', '.join(missing)}")
    return [vectors[name] for name in names]


def finish(figure, path, title):
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    plt.close(figure)


# ------------------------------------------------------------------------------
# Curves of one bench at every corner
# ------------------------------------------------------------------------------

def compression_curves(folders, path, label):
    """Output power, gain and PAE against available power; folders maps corner to run folder."""
    figure, (left, middle, right) = plt.subplots(1, 3, figsize=(9, 3.2), dpi=DPI)
    for corner, folder in folders.items():
        table = read_table(Path(folder) / "compression.csv", ("pav_dbm", "pout_dbm", "gain_db", "pae_pct"))
        left.plot(table["pav_dbm"], table["pout_dbm"], label=corner)
        middle.plot(table["pav_dbm"], table["gain_db"], label=corner)
        right.plot(table["pav_dbm"], table["pae_pct"], label=corner)
    left.set(xlabel="available input power (dBm)", ylabel="output power (dBm)")
    middle.set(xlabel="available input power (dBm)", ylabel="transducer gain (dB)")
    right.set(xlabel="available input power (dBm)", ylabel="PAE (%)")
    left.axhline(10, color="grey", linewidth=0.8, linestyle="--")
    right.axhline(10, color="grey", linewidth=0.8, linestyle="--")
    for axis in (left, middle, right):
        axis.grid(alpha=0.3)
    middle.legend(fontsize=7)
    finish(figure, Path(path), f"Compression and PAE at 2.45 GHz, every corner ({label})")


def sparams_curves(folders, path, label):
    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.2), dpi=DPI)
    for corner, folder in folders.items():
        frequency, s21, s11 = read_vectors(Path(folder) / "sp_wide.raw", ("frequency", "s_2_1", "s_1_1"))
        left.semilogx(frequency / 1e9, 20 * np.log10(np.abs(s21)), label=corner)
        right.semilogx(frequency / 1e9, 20 * np.log10(np.abs(s11)), label=corner)
    left.set(xlabel="frequency (GHz)", ylabel="|S21| (dB)")
    right.set(xlabel="frequency (GHz)", ylabel="|S11| (dB)")
    for axis in (left, right):
        axis.axvspan(2.40, 2.48, color="grey", alpha=0.2)
        axis.grid(alpha=0.3, which="both")
    right.axhline(-8, color="grey", linewidth=0.8, linestyle="--")
    left.legend(fontsize=7)
    finish(figure, Path(path), f"S-parameters, 50 ohm ports, every corner ({label})")


def compression(run, out, label):
    compression_curves({corner: run / "compression" / corner for corner in CORNERS},
                       out / "compression.png", label)


def sparams(run, out, label):
    sparams_curves({corner: run / "sparams" / corner for corner in CORNERS}, out / "sparams.png", label)


# ------------------------------------------------------------------------------
# Transients
# ------------------------------------------------------------------------------

def hbm_curves(raws, path, label, t_stop=100e-9):
    """Driver base of the +1 kV and -1 kV copies; raws maps a legend entry to an hbm.raw."""
    figure, (left, right) = plt.subplots(1, 2, figsize=SIZE, dpi=DPI, sharex=True)
    for name, raw in raws.items():
        time, positive, negative = read_vectors(raw, ("time", "v(xdutp.in)", "v(xdutn.in)"))
        shown = time <= t_stop
        left.plot(time[shown] * 1e9, positive[shown], label=name)
        right.plot(time[shown] * 1e9, negative[shown], label=name)
    left.set(xlabel="time (ns)", ylabel="driver base (V)", title="+1 kV, v(xdutp.in)")
    right.set(xlabel="time (ns)", ylabel="driver base (V)", title="-1 kV, v(xdutn.in)")
    left.axhline(1.2, color="grey", linewidth=0.8, linestyle="--")
    right.axhline(-0.8, color="grey", linewidth=0.8, linestyle="--")
    for axis in (left, right):
        axis.title.set_fontsize(8)
        axis.grid(alpha=0.3)
    left.legend(fontsize=7)
    finish(figure, Path(path), f"Driver base during HBM on RFIN ({label})")


# zap panels: raw file key, title, vectors with their legends, time shown, limits
ZAP_PANELS = [
    ("hbm_vcc", "VCC against the ground pins",
     [("v(vcc_pos)", "+1 kV"), ("v(vcc_neg)", "-1 kV")], "VCC (V)", 2e-6, (3.6, -2.0)),
    ("hbm_rfin_vcc", "RFIN against VCC",
     [("vbase_pos", "+1 kV"), ("vbase_neg", "-1 kV")], "driver base (V)", 250e-9, (1.2, -0.8)),
    ("hbm_rfout", "RFOUT",
     [("coll_gp", "+1 kV, grounds"), ("coll_gn", "-1 kV, grounds"), ("coll_vp", "+1 kV, VCC"),
      ("coll_vn", "-1 kV, VCC")], "collectors to GND_OUT (V)", 250e-9, (3.6, -2.0)),
]


def zap_curves(raws, path, label):
    """The protected node of each zap testbench; raws maps hbm_vcc, hbm_rfin_vcc, hbm_rfout to raw files."""
    figure, axes = plt.subplots(1, len(ZAP_PANELS), figsize=(SIZE[0] * 1.5, SIZE[1]), dpi=DPI)
    for axis, (key, title, vectors, ylabel, t_stop, limits) in zip(axes, ZAP_PANELS):
        if key not in raws:
            raise PlotError(f"no raw file for {key}")
        values = read_vectors(raws[key], ("time",) + tuple(name for name, _ in vectors))
        time = values[0]
        shown = time <= t_stop
        scale, unit = (1e6, "us") if t_stop > 1e-6 else (1e9, "ns")
        for (_, legend), trace in zip(vectors, values[1:]):
            axis.plot(time[shown] * scale, trace[shown], label=legend, linewidth=0.9)
        for limit in limits:
            axis.axhline(limit, color="grey", linewidth=0.8, linestyle="--")
        axis.set(xlabel=f"time ({unit})", ylabel=ylabel, title=title)
        axis.title.set_fontsize(8)
        axis.grid(alpha=0.3)
        axis.legend(fontsize=6)
    finish(figure, Path(path), f"Zaps at +/-1 kV HBM ({label})")


def envelope_curve(raw, path, label, t_en, pav_dbm):
    """Fundamental output power after the EN edge, with the settling time marked."""
    time, vout = read_vectors(raw, ("time", "v(rfout)"))
    try:
        centres, powers = envelope(time, vout, t_en)
        settle = settling_time(centres, powers)
    except MeasureError as error:
        raise PlotError(f"{raw}: {error}") from None
    if not np.all(np.isfinite(powers)) or not math.isfinite(settle):
        raise PlotError(f"{raw}: envelope holds values that are not finite")
    figure, axis = plt.subplots(figsize=SIZE, dpi=DPI)
    axis.plot(centres * 1e9, powers, marker=".", markersize=3)
    axis.axhspan(powers[-1] - SETTLE_DB, powers[-1] + SETTLE_DB, color="grey", alpha=0.2)
    axis.axvline(settle * 1e9, color="grey", linewidth=0.8, linestyle="--")
    axis.annotate(f"settled at {settle * 1e9:.1f} ns", (settle * 1e9, powers[-1] - SETTLE_DB),
                  xytext=(6, -14), textcoords="offset points", fontsize=7)
    axis.set(xlabel="time after EN rises (ns)", ylabel="output power (dBm)")
    axis.grid(alpha=0.3)
    finish(figure, Path(path), f"Output envelope after EN rises, {pav_dbm:g} dBm available ({label})")


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet curves from a signoff run")
    parser.add_argument("run", help="spec folder of a signoff run, e.g. build/signoff/ribtankdriver/spec")
    parser.add_argument("out", help="folder for the PNG files")
    parser.add_argument("--label", default="schematic")
    args = parser.parse_args(argv)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    try:
        compression(Path(args.run), out, args.label)
        sparams(Path(args.run), out, args.label)
    except PlotError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
