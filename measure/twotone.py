# ------------------------------------------------------------------------------
# twotone.py  OIP3 from a two-tone transient
# ------------------------------------------------------------------------------

import math
import sys

import numpy as np

from measure.common import (MeasureError, Parser, R_LOAD, check_time, dft_bin,
                            resample, run, tone_dbm)
from measure.raw import read_raw

F1                = 2.4495e9
F2                = 2.4505e9
WINDOW_S          = 1e-6
POINTS_PER_PERIOD = 16


def window(time, f1, f2, window_s):
    """Last whole multiple of the beat period that fits in window_s."""
    beat = 1.0 / abs(f2 - f1)
    periods = math.floor(window_s / beat * (1 + 1e-9))
    if periods < 1:
        raise MeasureError(f"window of {window_s:.6g} s is shorter than one beat period of {beat:.6g} s")
    t_stop = float(time[-1])
    return t_stop - periods * beat, t_stop


def tones(time, vout, f1, f2, window_s=WINDOW_S, r_load=R_LOAD):
    """Output power in dBm of both tones and both third-order products."""
    if f1 == f2 or f1 <= 0 or f2 <= 0:
        raise MeasureError(f"tones must be distinct and positive, got {f1:.6g} and {f2:.6g} Hz")
    time = check_time(time)
    t_start, t_stop = window(time, f1, f2, window_s)
    top = 3.0 * max(f1, f2)
    points = int(math.ceil((t_stop - t_start) * top * POINTS_PER_PERIOD))
    grid, samples = resample(time, np.asarray(vout, dtype=float), t_start, t_stop, points)
    frequencies = {"f1": f1, "f2": f2, "im3_low": 2 * f1 - f2, "im3_high": 2 * f2 - f1}
    return {name: tone_dbm(dft_bin(grid, samples, frequency), r_load)
            for name, frequency in frequencies.items()}


def figures(time, vout, f1=F1, f2=F2, window_s=WINDOW_S, r_load=R_LOAD):
    powers = tones(time, vout, f1, f2, window_s, r_load)
    pout_tone = (powers["f1"] + powers["f2"]) / 2.0
    im3 = (powers["im3_low"] + powers["im3_high"]) / 2.0
    return {
        "pout_tone_dbm": pout_tone,
        "im3_dbm":       im3,
        "oip3_dbm":      pout_tone + (pout_tone - im3) / 2.0,
    }


def measure(argv):
    parser = Parser(prog="measure.twotone", description="OIP3 from a two-tone transient")
    parser.add_argument("raw", help="transient raw file with time and v(rfout)")
    parser.add_argument("--f1", type=float, default=F1, help="lower tone in Hz")
    parser.add_argument("--f2", type=float, default=F2, help="upper tone in Hz")
    parser.add_argument("--window-s", type=float, default=WINDOW_S,
                        help="longest window at the end of the run, cut to whole beat periods")
    parser.add_argument("--rload", type=float, default=R_LOAD, help="load resistance in ohm")
    args = parser.parse_args(argv)

    vectors = read_raw(args.raw)
    return figures(vectors["time"], vectors["v(rfout)"], args.f1, args.f2, args.window_s, args.rload)


def main(argv=None):
    return run(measure, argv, "measure.twotone")


if __name__ == "__main__":
    sys.exit(main())
