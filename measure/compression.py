# ------------------------------------------------------------------------------
# compression.py  stepped-power gain compression, P1dB and PAE
# ------------------------------------------------------------------------------

import csv
import sys
from dataclasses import dataclass

import numpy as np

from measure.common import (MeasureError, Parser, R_LOAD, check_time, cycle_window,
                            first_crossing, format_figures, parse_pair, run, tone_amplitude,
                            tone_dbm, window_mean, window_points, window_samples)
from measure.raw import read_raw

F0              = 2.45e9
CYCLES          = 20
SMALL_STEPS     = 3
COMPRESSION_DB  = 1.0

# Smallest change of v(pav) taken as a step edge, in dB. The staircase moves
# by whole dB, so this only rejects solver noise on the node.
EDGE_DB         = 1e-3

# Relative spread allowed between step lengths before the staircase is
# rejected as malformed.
STEP_SPREAD     = 0.02

# Sign that turns the saved current into the current flowing into the pin.
# ngspice reports a source current from + through the source to -, so the
# current drawn from a supply or reference source is -i(v...).
IIN_SIGN        = +1.0
IVCC_SIGN       = -1.0
IREF_SIGN       = -1.0


@dataclass
class Step:
    t_start: float
    t_stop: float
    pav_dbm: float


# ------------------------------------------------------------------------------
# Staircase
# ------------------------------------------------------------------------------

def find_steps(time, pav):
    """Split the v(pav) staircase into steps of constant level."""
    time = check_time(time)
    pav = np.asarray(pav, dtype=float)
    moving = np.abs(np.diff(pav)) > EDGE_DB

    # An edge may take several samples when the source has a finite rise
    # time. A step runs from the sample after one edge settles to the
    # sample before the next edge starts.
    starts = [0]
    stops = []
    index = 0
    while index < len(moving):
        if moving[index]:
            stops.append(index)
            while index < len(moving) and moving[index]:
                index += 1
            starts.append(index)
        else:
            index += 1
    stops.append(len(time) - 1)

    steps = [Step(float(time[start]), float(time[stop]), float(pav[stop]))
             for start, stop in zip(starts, stops)]
    if len(steps) < SMALL_STEPS + 1:
        raise MeasureError(f"v(pav) shows {len(steps)} steps, at least {SMALL_STEPS + 1} are needed")

    # the last step may end early when the run was cut short
    lengths = np.array([step.t_stop - step.t_start for step in steps[:-1]])
    if len(lengths) > 1 and np.ptp(lengths) > STEP_SPREAD * np.median(lengths) + 2 * np.max(np.diff(time)):
        raise MeasureError("v(pav) steps are not of equal length")
    return steps


# ------------------------------------------------------------------------------
# Per-step figures
# ------------------------------------------------------------------------------

@dataclass
class Options:
    f0: float = F0
    cycles: int = CYCLES
    r_load: float = R_LOAD
    iin_sign: float = IIN_SIGN
    ivcc_sign: float = IVCC_SIGN
    iref_sign: float = IREF_SIGN


def step_windows(steps, f0, cycles):
    windows = []
    for number, step in enumerate(steps):
        t_start, t_stop = cycle_window(step.t_stop, f0, cycles)
        if t_start < step.t_start:
            raise MeasureError(f"step {number} at {step.pav_dbm:.6g} dBm is shorter than {cycles} cycles")
        windows.append((t_start, t_stop))
    return windows


def power_table(vectors, options=Options()):
    """Per-step available power, output power and gain, and the step windows."""
    time = check_time(vectors["time"])
    steps = find_steps(time, vectors["v(pav)"])
    windows = step_windows(steps, options.f0, options.cycles)

    vout = vectors["v(rfout)"]
    pav, pout = [], []
    for step, (t_start, t_stop) in zip(steps, windows):
        points = window_points(t_start, t_stop, options.f0)
        pav.append(step.pav_dbm)
        pout.append(tone_dbm(tone_amplitude(time, vout, options.f0, t_start, t_stop, points), options.r_load))

    pav, pout = np.array(pav), np.array(pout)
    return {"pav": pav, "pout": pout, "gain": pout - pav}, windows


def step_table(vectors, options=Options()):
    """Per-step available power, output power, gain, DC power, input power and PAE."""
    table, windows = power_table(vectors, options)
    time = vectors["time"]
    pin_wave = vectors["v(rfin)"] * options.iin_sign * vectors["i(vsense)"]
    vcc_wave = vectors["v(vcc)"] * options.ivcc_sign * vectors["i(vvcc)"]
    iref_wave = vectors["v(iref)"] * options.iref_sign * vectors["i(viref)"]
    icc_wave = options.ivcc_sign * vectors["i(vvcc)"]

    rows = {name: [] for name in ("pdc", "pin", "pae", "idc")}
    for pout, (t_start, t_stop) in zip(table["pout"], windows):
        points = window_points(t_start, t_stop, options.f0)
        pdc = (window_mean(time, vcc_wave, t_start, t_stop, points)
               + window_mean(time, iref_wave, t_start, t_stop, points))
        pin = window_mean(time, pin_wave, t_start, t_stop, points)
        pout_w = 10.0 ** ((pout - 30.0) / 10.0)
        rows["pdc"].append(pdc)
        rows["pin"].append(pin)
        rows["pae"].append(100.0 * (pout_w - pin) / pdc if pdc > 0 else np.nan)
        rows["idc"].append(window_mean(time, icc_wave, t_start, t_stop, points))

    table.update({name: np.array(values) for name, values in rows.items()})
    return table, windows


def compression_point(table, small_steps=SMALL_STEPS, compression_db=COMPRESSION_DB):
    """Small-signal gain and the interpolated 1 dB compression point."""
    gain = table["gain"]
    small_signal = float(np.mean(gain[:small_steps]))
    try:
        crossing = first_crossing(table["pav"], gain, small_signal - compression_db)
    except MeasureError:
        raise MeasureError(
            f"gain never falls {compression_db:g} dB below {small_signal:.4g} dB "
            f"up to {table['pav'][-1]:.4g} dBm available power") from None
    if crossing.index < small_steps:
        raise MeasureError("gain is already compressed within the small-signal steps")
    return small_signal, crossing


# ------------------------------------------------------------------------------
# Device stress
# ------------------------------------------------------------------------------

def hbt_stress(vectors, collector, base, emitter, t_start, t_stop, points):
    time = vectors["time"]
    vce = vectors[collector] - vectors[emitter]
    vcb = vectors[collector] - vectors[base]
    return (window_mean(time, vce, t_start, t_stop, points),
            float(np.max(window_samples(time, vce, t_start, t_stop))),
            float(np.max(window_samples(time, vcb, t_start, t_stop))))


def parse_group(text):
    name, value = parse_pair(text, "--group")
    members = [member.strip() for member in value.split(",")]
    if not all(members):
        raise MeasureError(f"--group expects NAME=hbt,hbt,..., got '{text}'")
    return name, members


def parse_hbt(text):
    name, value = parse_pair(text, "--hbt")
    nodes = [node.strip().lower() for node in value.split(",")]
    if len(nodes) != 3 or not all(nodes):
        raise MeasureError(f"--hbt expects NAME=c_vec,b_vec,e_vec, got '{text}'")
    return name, nodes


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def rated_input(table_pav, peaks, limit):
    """Highest available power up to which every step's peak stays at or below limit."""
    peaks = np.asarray(peaks, dtype=float)
    if peaks[0] > limit:
        raise MeasureError(f"peak Vcb {peaks[0]:.4g} V exceeds {limit:.4g} V already at "
                           f"{table_pav[0]:.4g} dBm")
    over = np.nonzero(peaks > limit)[0]
    last = len(peaks) - 1 if len(over) == 0 else over[0] - 1
    return float(table_pav[last])


def step_peak_vcb(vectors, members, windows):
    """Highest peak Vcb over a group's devices in every step."""
    time = vectors["time"]
    peaks = []
    for t_start, t_stop in windows:
        peaks.append(max(float(np.max(window_samples(time, vectors[collector] - vectors[base], t_start, t_stop)))
                         for collector, base, _ in members))
    return peaks


def figures(vectors, options=Options(), hbts=(), currents=(), ripples=(), groups=()):
    table, windows = step_table(vectors, options)
    if not np.all(table["pdc"] > 0):
        raise MeasureError("DC power is not positive in every step, check the supply current signs")
    small_signal, crossing = compression_point(table)

    nearest = int(np.argmin(np.abs(table["pav"] - crossing.x)))
    t_start, t_stop = windows[nearest]
    points = window_points(t_start, t_stop, options.f0)

    result = {
        "gain_db":     small_signal,
        "p1db_dbm":    crossing.at(table["pout"]),
        "p1db_in_dbm": crossing.x,
        "pae_pct":     crossing.at(table["pae"]),
        "psat_dbm":    float(np.max(table["pout"])),
        "idc_ma":      float(table["idc"][0]) * 1e3,
    }
    for name, (collector, base, emitter) in hbts:
        vce_dc, vce_peak, vcb_peak = hbt_stress(vectors, collector, base, emitter, t_start, t_stop, points)
        result[f"{name}_vce_dc_v"] = vce_dc
        result[f"{name}_vce_pk_v"] = vce_peak
        result[f"{name}_vcb_pk_v"] = vcb_peak
    for name, vector in currents:
        result[f"{name}_ua"] = window_mean(vectors["time"], vectors[vector], t_start, t_stop, points) * 1e6
        result[f"{name}_min_ma"] = float(np.min(window_samples(vectors["time"], vectors[vector], t_start, t_stop))) * 1e3
    for name, vector in ripples:
        result[f"{name}_pp_v"] = float(np.ptp(window_samples(vectors["time"], vectors[vector], t_start, t_stop)))
    for name, members in groups:
        missing = [member for member in members if f"{member}_vcb_pk_v" not in result]
        if missing:
            raise MeasureError(f"--group {name} names devices without --hbt: {', '.join(missing)}")
        result[f"{name}_vcb_pk_v"] = max(result[f"{member}_vcb_pk_v"] for member in members)
    return result, table


TABLE_COLUMNS = (("pav", "pav_dbm", 1.0), ("pout", "pout_dbm", 1.0), ("gain", "gain_db", 1.0),
                 ("pdc", "pdc_mw", 1e3), ("pin", "pin_mw", 1e3), ("pae", "pae_pct", 1.0))


def write_table(path, table):
    columns = [column for column in TABLE_COLUMNS if column[0] in table]
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow([header for _, header, _ in columns])
        for index in range(len(table["pav"])):
            writer.writerow([f"{table[key][index] * scale:.6g}" for key, _, scale in columns])


def sign(text):
    value = float(text)
    if value not in (1.0, -1.0):
        raise ValueError(f"sign must be +1 or -1, got {text}")
    return value


def measure(argv):
    parser = Parser(prog="measure.compression",
                    description="Gain, P1dB, PAE and stress from a stepped-power transient")
    parser.add_argument("raw", help="transient raw file")
    parser.add_argument("--f0", type=float, default=F0, help="carrier frequency in Hz")
    parser.add_argument("--cycles", type=int, default=CYCLES, help="whole cycles measured at the end of each step")
    parser.add_argument("--rload", type=float, default=R_LOAD, help="load resistance in ohm")
    parser.add_argument("--iin-sign", type=sign, default=IIN_SIGN,
                        help="+1 when i(vsense) flows into the RFIN pin (default), -1 when out of it")
    parser.add_argument("--ivcc-sign", type=sign, default=IVCC_SIGN,
                        help="-1 when i(vvcc) is the ngspice source current, so the drawn current is -i(vvcc) (default)")
    parser.add_argument("--iref-sign", type=sign, default=IREF_SIGN,
                        help="sign of i(viref) for the current drawn from the reference source, -1 by default")
    parser.add_argument("--hbt", action="append", default=[], metavar="NAME=C,B,E",
                        help="report Vce and Vcb of a device at the step nearest P1dB")
    parser.add_argument("--current", action="append", default=[], metavar="NAME=VEC",
                        help="report the mean of a current vector at the step nearest P1dB in uA")
    parser.add_argument("--ripple", action="append", default=[], metavar="NAME=VEC",
                        help="report the peak-to-peak value of a node at the step nearest P1dB in V")
    parser.add_argument("--group", action="append", default=[], metavar="NAME=HBT,HBT",
                        help="report the highest peak Vcb over the named --hbt devices")
    parser.add_argument("--table", help="write the per-step figures to this CSV file")
    args = parser.parse_args(argv)

    options = Options(f0=args.f0, cycles=args.cycles, r_load=args.rload,
                      iin_sign=args.iin_sign, ivcc_sign=args.ivcc_sign, iref_sign=args.iref_sign)
    hbts = [parse_hbt(text) for text in args.hbt]
    currents = [(name, vector.lower()) for name, vector in
                (parse_pair(text, "--current") for text in args.current)]

    ripples = [(name, vector.lower()) for name, vector in
               (parse_pair(text, "--ripple") for text in args.ripple)]
    groups = [parse_group(text) for text in args.group]

    result, table = figures(read_raw(args.raw), options, hbts, currents, ripples, groups)
    format_figures(result)
    if args.table:
        write_table(args.table, table)
    return result


def main(argv=None):
    return run(measure, argv, "measure.compression")


if __name__ == "__main__":
    sys.exit(main())
