# ------------------------------------------------------------------------------
# current_density.py  every DC path of the drawn core against the kit's limits
# ------------------------------------------------------------------------------
#
# current_density.py RUN [--paths layout/current_paths.csv] [--lef LEF] [--fill DOC]
#
# RUN is the folder of one compression run (signoff sim ... compression --out
# RUN). The branch currents are the means over the step that the compression
# bench takes as P1dB, the step nearest to the input P1dB; each path's current
# is multiplied by FACTOR and set against the kit's DC limit (LEF
# DCCURRENTDENSITY AVERAGE): per um of width for a metal, per cut for a via.
# A path whose current the bench cannot give carries a value of its own in
# the CSV, and the table says so. Exit 1 if any path is over its limit, 2 if
# an input cannot be read.

import argparse
import csv
import os
import re
import sys
import textwrap
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tools"))
from measure.common import MeasureError, window_mean, window_points  # noqa: E402
from measure.compression import compression_point, step_table  # noqa: E402
from measure.raw import RawError, read_raw  # noqa: E402
from corner_table import list_table  # noqa: E402

PATHS   = ROOT / "layout" / "current_paths.csv"
LEF     = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
FACTOR  = 1.5
COLUMNS = ["path", "layer", "size", "current", "fallback_ma"]
BLOCK   = "current-density table"


class DensityError(Exception):
    pass


# ------------------------------------------------------------------------------
# Kit limits
# ------------------------------------------------------------------------------

def read_limits(path):
    """{layer: (kind, limit)} from a LEF: ROUTING in mA/um, CUT in mA a cut."""
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        raise DensityError(f"cannot read the kit's LEF {path}: {error.strerror}") from None
    limits = {}
    for match in re.finditer(r"^LAYER\s+(\S+)\s*\n(.*?)^END\s+\1\b", text, re.MULTILINE | re.DOTALL):
        name, body = match.groups()
        kind = re.search(r"^\s*TYPE\s+(\w+)", body, re.MULTILINE)
        value = re.search(r"^\s*DCCURRENTDENSITY\s+AVERAGE\s+([-+0-9.eE]+)\s*;", body, re.MULTILINE)
        if kind and value and kind.group(1) in ("ROUTING", "CUT"):
            limits[name] = (kind.group(1).lower(), float(value.group(1)))
    if not limits:
        raise DensityError(f"{path}: no layer with a DCCURRENTDENSITY AVERAGE")
    return limits


def default_lef():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise DensityError("PDK_ROOT is not set, and no --lef was given")
    return Path(pdk) / LEF


# ------------------------------------------------------------------------------
# Paths
# ------------------------------------------------------------------------------

def read_paths(path, limits, keys):
    """Rows of the CSV, checked: a known layer, a positive size (a whole
    number of cuts on a via), and either a known current or a value of its own."""
    try:
        with open(path, newline="") as handle:
            lines = [line for line in handle if line.strip() and not line.lstrip().startswith("#")]
    except OSError as error:
        raise DensityError(f"cannot read {path}: {error.strerror}") from None
    reader = csv.DictReader(lines)
    if reader.fieldnames != COLUMNS:
        raise DensityError(f"{path}: columns are {','.join(reader.fieldnames or [])}, "
                           f"expected {','.join(COLUMNS)}")
    rows = []
    for number, row in enumerate(reader, 2):
        if None in row or any(row[key] is None for key in COLUMNS):
            raise DensityError(f"{path}: row {number} does not hold {len(COLUMNS)} fields")
        row = {key: row[key].strip() for key in COLUMNS}
        where = f"{path}: row {number} ({row['path'] or 'no name'})"
        if not row["path"]:
            raise DensityError(f"{where}: no path name")
        if row["layer"] not in limits:
            raise DensityError(f"{where}: layer {row['layer']!r} has no DC limit in the kit's LEF")
        try:
            size = float(row["size"])
        except ValueError:
            raise DensityError(f"{where}: size {row['size']!r} is not a number") from None
        kind = limits[row["layer"]][0]
        if not size > 0 or (kind == "cut" and size != int(size)):
            raise DensityError(f"{where}: size {row['size']!r} is not a positive "
                               + ("number of cuts" if kind == "cut" else "width"))
        fallback = None
        if row["current"] == "-":
            try:
                fallback = float(row["fallback_ma"])
            except ValueError:
                raise DensityError(f"{where}: no current from the bench and no value of its own") from None
            if not fallback >= 0:
                raise DensityError(f"{where}: its own current must not be negative")
        elif row["current"] not in keys:
            raise DensityError(f"{where}: unknown current {row['current']!r}")
        elif row["fallback_ma"]:
            raise DensityError(f"{where}: a current from the bench and a value of its own")
        rows.append({**row, "size": size, "kind": kind, "fallback": fallback})
    if not rows:
        raise DensityError(f"{path}: no path")
    return rows


# ------------------------------------------------------------------------------
# Branch currents
# ------------------------------------------------------------------------------

def hbt(name, terminal):
    return f"i(@q.xdut.xcore.{name}.qnpn13g2[{terminal}])"


CELLS  = range(1, 5)
SAVED  = ([hbt(f"xoutput_xq{k}", "ie") for k in CELLS]
          + [hbt(f"xoutput_xq{k + 4}", terminal) for k in CELLS for terminal in ("ic", "ib")]
          + [hbt("xdriver_xq1", "ic"), hbt("xdriver_xq1", "ie"), hbt("xbias_xq2", "ie"),
             hbt("xbias_xq3", "ic"), hbt("xbias_xq3", "ie"), hbt("xbias_xq4", "ic"),
             hbt("xbias_xq4", "ie"), "i(vvcc)", "i(viref)"])

# what each current is, for the table
CARRIES = {
    "cell_e":     "emitter current of the busiest output cell",
    "cell_m":     "top emitter current of the busiest output cell",
    "cell_c":     "collector current of the busiest output cell",
    "top_base":   "base current of the busiest top device",
    "coll":       "the four cells' collector current",
    "vss_out":    "the four cells' emitter current",
    "vcas_cells": "the four top bases' current from vcas",
    "vb_out":     "the four bottom bases' current",
    "drv_e":      "driver's emitter current",
    "drv_c":      "driver's collector current",
    "drv_b":      "driver's base current",
    "vcc":        "VCC pin current (driver and bias)",
    "vccf_bias":  "vccf current into the bias",
    "rcas":       "vcas divider's top resistor current",
    "sink_c":     "vcas sink's collector current",
    "sink_e":     "vcas sink's emitter current",
    "helper_c":   "beta helper's collector current",
    "helper_e":   "beta helper's emitter current",
    "ref":        "reference device's emitter current",
    "iref":       "IREF pin current",
    "vss":        "vss pin current",
    "vss_bias":   "bias return into vss",
    "bias_small": "bias returns other than the sink's",
}


def branch_currents(means):
    """Currents in mA, all positive, from the step means of the saved vectors (A)."""
    ie_b = [abs(means[hbt(f"xoutput_xq{k}", "ie")]) for k in CELLS]
    ic_t = [abs(means[hbt(f"xoutput_xq{k + 4}", "ic")]) for k in CELLS]
    ib_t = [means[hbt(f"xoutput_xq{k + 4}", "ib")] for k in CELLS]
    ie_d, ic_d = abs(means[hbt("xdriver_xq1", "ie")]), abs(means[hbt("xdriver_xq1", "ic")])
    sink_c, sink_e = abs(means[hbt("xbias_xq4", "ic")]), abs(means[hbt("xbias_xq4", "ie")])
    supply, iref = -means["i(vvcc)"], means["i(viref)"]
    vcc = supply - sum(ic_t)
    vss = supply + iref - sum(ie_b)
    amps = {
        "cell_e":     max(ie_b),
        "cell_m":     max(c + b for c, b in zip(ic_t, ib_t)),
        "cell_c":     max(ic_t),
        "top_base":   max(abs(b) for b in ib_t),
        "coll":       sum(ic_t),
        "vss_out":    sum(ie_b),
        "vcas_cells": abs(sum(ib_t)),
        "vb_out":     abs(sum(e - c - b for e, c, b in zip(ie_b, ic_t, ib_t))),
        "drv_e":      ie_d,
        "drv_c":      ic_d,
        "drv_b":      abs(ie_d - ic_d),
        "vcc":        vcc,
        "vccf_bias":  vcc - ic_d,
        "rcas":       abs(sink_c + sum(ib_t)),
        "sink_c":     sink_c,
        "sink_e":     sink_e,
        "helper_c":   abs(means[hbt("xbias_xq3", "ic")]),
        "helper_e":   abs(means[hbt("xbias_xq3", "ie")]),
        "ref":        abs(means[hbt("xbias_xq2", "ie")]),
        "iref":       abs(iref),
        "vss":        vss,
        "vss_bias":   vss - ie_d,
        "bias_small": vss - ie_d - sink_e,
    }
    return {key: value * 1e3 for key, value in amps.items()}


def find_raw(run):
    run = Path(run)
    if run.is_file():
        return run
    raws = sorted(run.glob("**/compression.raw"))
    if len(raws) != 1:
        raise DensityError(f"{run}: expected one compression.raw, found {len(raws)}")
    return raws[0]


def run_currents(run):
    """Branch currents (mA) at the P1dB step of a compression run, and the step."""
    raw = find_raw(run)
    try:
        vectors = read_raw(raw)
    except (RawError, OSError) as error:
        raise DensityError(f"cannot read {raw}: {error}") from None
    missing = [name for name in SAVED if name not in vectors]
    if missing:
        raise DensityError(f"{raw}: the run did not save {', '.join(missing)}")
    try:
        table, windows = step_table(vectors)
        _, crossing = compression_point(table)
    except MeasureError as error:
        raise DensityError(f"{raw}: {error}") from None
    step = min(range(len(table["pav"])), key=lambda index: abs(table["pav"][index] - crossing.x))
    t_start, t_stop = windows[step]
    points = window_points(t_start, t_stop, 2.45e9)
    means = {name: window_mean(vectors["time"], vectors[name], t_start, t_stop, points) for name in SAVED}
    return branch_currents(means), {"raw": raw, "pav": float(table["pav"][step]), "p1db_in": crossing.x}


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

def judge(rows, limits, currents, factor=FACTOR):
    judged = []
    for row in rows:
        measured = row["fallback"] is None
        current = currents[row["current"]] if measured else row["fallback"]
        limit = limits[row["layer"]][1] * row["size"]
        judged.append({**row, "measured": measured, "current_ma": current,
                       "design_ma": factor * current, "limit_ma": limit,
                       "use": factor * current / limit})
    return judged


def number(value):
    return f"{value:.3g}" if value < 100 else f"{value:.0f}"


def rst(judged, step, run_name, factor=FACTOR):
    over = [row for row in judged if row["use"] > 1]
    lines = [f"The following table sets each DC path of the core against the kit's limit at "
             f"{factor:g} times its current. The currents are the means over the step at "
             f"{step['pav']:g} dBm of available power, the step that the compression testbench "
             f"takes as P1dB (input P1dB {step['p1db_in']:.2f} dBm), of ``{run_name}``, read from "
             f"its raw file by tools/current_density.py. A path whose current the testbench "
             f"cannot give is marked so and carries the value of layout/current_paths.csv. The "
             f"limits are the kit's DCCURRENTDENSITY AVERAGE: per um of width on a metal, per "
             f"cut on a via. Cut counts are those of build/layout/core.gds."]
    lines = textwrap.wrap(" ".join(lines), 88, break_on_hyphens=False, break_long_words=False) + [""]
    body = []
    for row in judged:
        size = f"{row['size']:g} um" if row["kind"] == "routing" else f"{row['size']:g} cuts"
        carries = (CARRIES[row["current"]] if row["measured"]
                   else "from the CSV: the testbench cannot give it")
        use = f"{100 * row['use']:.0f} %"
        if row["use"] > 1:
            use = f"**OVER** {use}"
        body.append([row["path"], row["layer"], size, carries, number(row["current_ma"]),
                     number(row["design_ma"]), number(row["limit_ma"]), use])
    lines += list_table(["path", "layer", "width or cuts", "carries", "current (mA)",
                         f"{factor:g} x (mA)", "limit (mA)", "of limit"], body)
    verdict = (f"{len(over)} of {len(judged)} paths are over their limit."
               if over else f"All {len(judged)} paths are within their limits.")
    return "\n".join(lines + [verdict]), over


def fill(doc, block, name=BLOCK):
    """Put the block between the document's comment lines '.. NAME begins'
    and '.. NAME ends'."""
    begin, end = f".. {name} begins", f".. {name} ends"
    try:
        text = Path(doc).read_text()
    except OSError as error:
        raise DensityError(f"cannot read {doc}: {error.strerror}") from None
    pattern = re.compile(re.escape(begin) + r"\n.*?" + re.escape(end), re.DOTALL)
    if len(pattern.findall(text)) != 1:
        raise DensityError(f"{doc}: expected one block between '{begin}' and '{end}'")
    Path(doc).write_text(pattern.sub(lambda _: f"{begin}\n\n{block}\n\n{end}", text))


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="current_density.py")
    parser.add_argument("run", help="folder of a compression run, or its compression.raw")
    parser.add_argument("--paths", default=str(PATHS), help="DC paths (CSV)")
    parser.add_argument("--lef", help="the kit's technology LEF (default under $PDK_ROOT)")
    parser.add_argument("--factor", type=float, default=FACTOR, help="margin on the P1dB currents")
    parser.add_argument("--name", help="the run's command, for the table's sentence")
    parser.add_argument("--fill", help="write the table into this document between its markers")
    args = parser.parse_args(argv)
    try:
        limits = read_limits(args.lef or default_lef())
        rows = read_paths(args.paths, limits, CARRIES)
        currents, step = run_currents(args.run)
        judged = judge(rows, limits, currents, args.factor)
        text, over = rst(judged, step, args.name or args.run, args.factor)
        if args.fill:
            fill(args.fill, text)
        else:
            print(text)
    except DensityError as error:
        print(f"current_density.py: {error}", file=sys.stderr)
        return 2
    for row in over:
        print(f"current_density.py: {row['path']} ({row['layer']}) carries {row['design_ma']:.3g} mA, "
              f"over its {row['limit_ma']:.3g} mA", file=sys.stderr)
    return 1 if over else 0


if __name__ == "__main__":
    sys.exit(main())
