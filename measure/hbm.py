# ------------------------------------------------------------------------------
# hbm.py  zap extremes and HBM waveform check
# ------------------------------------------------------------------------------

import sys

import numpy as np

from measure.common import MeasureError, Parser, check_time, first_crossing, parse_pair, run, worst
from measure.raw import read_raw

# waveform limits of the standard into a short
IPEAK_A  = (0.60, 0.74)
RISE_NS  = (2.0, 10.0)
DECAY_NS = (130.0, 170.0)


def waveform(time, current):
    """Peak, 10-90 % rise and peak-to-36.8 % decay of a discharge current."""
    time = check_time(time)
    current = np.abs(np.asarray(current, dtype=float))
    peak, t_peak = worst(time, current, largest=True)
    if peak <= 0:
        raise MeasureError("discharge current never leaves zero")
    rising = time <= t_peak
    t10 = first_crossing(time[rising], current[rising], 0.1 * peak, falling=False).x
    t90 = first_crossing(time[rising], current[rising], 0.9 * peak, falling=False).x
    falling = time >= t_peak
    t37 = first_crossing(time[falling], current[falling], np.exp(-1.0) * peak, falling=True).x
    return peak, (t90 - t10) * 1e9, (t37 - t_peak) * 1e9


def figure_spec(text, option):
    """NAME=VEC[,VEC...] as a figure name and its vectors."""
    name, vectors = parse_pair(text, option)
    names = [vector.strip() for vector in vectors.split(",") if vector.strip()]
    if not names:
        raise MeasureError(f"{option} expects NAME=VEC[,VEC...], got '{text}'")
    return name, names


def extreme(vectors, names, largest):
    values = []
    for name in names:
        if name not in vectors:
            raise MeasureError(f"raw file has no vector {name}")
        values.append(float(np.max(vectors[name]) if largest else np.min(vectors[name])))
    return max(values) if largest else min(values)


def measure(argv):
    parser = Parser(prog="measure.hbm", description="HBM zap extremes and network waveform")
    parser.add_argument("raw", help="transient raw file of a zap bench")
    parser.add_argument("--base", action="append", default=[], metavar="VEC",
                        help="driver base voltage vector, one per zapped copy (vbase_max_v, vbase_min_v)")
    parser.add_argument("--max", action="append", default=[], metavar="NAME=VEC[,VEC]",
                        help="figure NAME, the highest value of the vectors")
    parser.add_argument("--min", action="append", default=[], metavar="NAME=VEC[,VEC]",
                        help="figure NAME, the lowest value of the vectors")
    parser.add_argument("--short", required=True, metavar="VEC", help="current of the network into a short")
    args = parser.parse_args(argv)
    if not (args.base or args.max or args.min):
        raise MeasureError("no figure asked for: give --base, --max or --min")

    vectors = read_raw(args.raw)
    time = vectors["time"]
    if args.short not in vectors:
        raise MeasureError(f"raw file has no vector {args.short}")
    peak, rise, decay = waveform(time, vectors[args.short])

    # network out of the standard's window voids the run
    for name, value, (low, high) in (("ipeak_a", peak, IPEAK_A), ("rise_ns", rise, RISE_NS),
                                     ("decay_ns", decay, DECAY_NS)):
        if not low <= value <= high:
            raise MeasureError(f"HBM network {name} = {value:.4g} lies outside {low} to {high}")

    figures = {}
    if args.base:
        figures["vbase_max_v"] = extreme(vectors, args.base, largest=True)
        figures["vbase_min_v"] = extreme(vectors, args.base, largest=False)
    for text, largest, option in ([(text, True, "--max") for text in args.max]
                                  + [(text, False, "--min") for text in args.min]):
        name, names = figure_spec(text, option)
        if name in figures:
            raise MeasureError(f"figure {name} is asked for twice")
        figures[name] = extreme(vectors, names, largest)
    figures.update({"ipeak_a": peak, "rise_ns": rise, "decay_ns": decay})
    return figures


def main(argv=None):
    return run(measure, argv, "measure.hbm")


if __name__ == "__main__":
    sys.exit(main())
