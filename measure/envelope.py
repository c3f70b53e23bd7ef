# ------------------------------------------------------------------------------
# envelope.py  enable settling and gain from the output envelope
# ------------------------------------------------------------------------------

import sys

import numpy as np

from measure.common import (MeasureError, Parser, R_LOAD, check_time, run,
                            tone_amplitude, tone_dbm, window_points)
from measure.raw import read_raw

F0        = 2.45e9
CYCLES    = 4
SETTLE_DB = 0.5


def envelope(time, vout, t_en, f0=F0, cycles=CYCLES, r_load=R_LOAD):
    """Fundamental output power in consecutive windows after the EN edge.

    Returns the window centres relative to t_en and the power in dBm.
    """
    time = check_time(time)
    length = cycles / f0
    count = int(np.floor((time[-1] - t_en) / length * (1 + 1e-9)))
    if t_en < time[0] or count < 2:
        raise MeasureError(f"fewer than two windows of {cycles} cycles between the EN edge "
                           f"at {t_en:.6g} s and the end of the run at {time[-1]:.6g} s")
    points = window_points(0.0, length, f0)
    centres = []
    powers = []
    for index in range(count):
        t_start = t_en + index * length
        amplitude = tone_amplitude(time, vout, f0, t_start, t_start + length, points)
        centres.append(t_start + length / 2 - t_en)
        powers.append(tone_dbm(amplitude, r_load))
    return np.array(centres), np.array(powers)


def settling_time(centres, powers, band_db=SETTLE_DB):
    """Time at which the envelope enters and then stays within the band
    around its final value, interpolated between window centres."""
    deviation = np.abs(powers - powers[-1])
    outside = np.flatnonzero(deviation > band_db)
    if len(outside) == 0:
        return float(centres[0])
    index = int(outside[-1])
    fraction = (deviation[index] - band_db) / (deviation[index] - deviation[index + 1])
    return float(centres[index] + fraction * (centres[index + 1] - centres[index]))


def gain_before(time, vout, t_en, pav_dbm, f0=F0, cycles=CYCLES, r_load=R_LOAD):
    time = check_time(time)
    t_start = t_en - cycles / f0
    amplitude = tone_amplitude(time, vout, f0, t_start, t_en)
    return tone_dbm(amplitude, r_load) - pav_dbm


def figures(time, vout, t_en, pav_dbm, f0=F0, cycles=CYCLES, r_load=R_LOAD,
            band_db=SETTLE_DB, before=False):
    centres, powers = envelope(time, vout, t_en, f0, cycles, r_load)
    if not np.all(np.isfinite(powers)):
        raise MeasureError("output is exactly zero in a window after the EN edge")
    result = {
        "gain_db":   float(powers[-1] - pav_dbm),
        "settle_ns": settling_time(centres, powers, band_db) * 1e9,
    }
    if before:
        result["gain_off_db"] = gain_before(time, vout, t_en, pav_dbm, f0, cycles, r_load)
    return result


def measure(argv):
    parser = Parser(prog="measure.envelope", description="Gain and EN settling time from the output envelope")
    parser.add_argument("raw", help="transient raw file with time and v(rfout)")
    parser.add_argument("--t-en", type=float, required=True, help="time of the EN edge in s")
    parser.add_argument("--pav-dbm", type=float, required=True, help="available source power in dBm")
    parser.add_argument("--f0", type=float, default=F0, help="carrier frequency in Hz")
    parser.add_argument("--cycles", type=int, default=CYCLES, help="whole cycles in each envelope window")
    parser.add_argument("--rload", type=float, default=R_LOAD, help="load resistance in ohm")
    parser.add_argument("--settle-db", type=float, default=SETTLE_DB, help="settling band in dB either side")
    parser.add_argument("--before", action="store_true", help="also report the gain just before the EN edge")
    args = parser.parse_args(argv)
    if args.cycles < 1:
        raise MeasureError(f"--cycles must be at least 1, got {args.cycles}")

    vectors = read_raw(args.raw)
    return figures(vectors["time"], vectors["v(rfout)"], args.t_en, args.pav_dbm, args.f0,
                   args.cycles, args.rload, args.settle_db, args.before)


def main(argv=None):
    return run(measure, argv, "measure.envelope")


if __name__ == "__main__":
    sys.exit(main())
