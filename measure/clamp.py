# ------------------------------------------------------------------------------
# clamp.py  supply clamp current, supply current and ripple
# ------------------------------------------------------------------------------

import sys

import numpy as np

from measure.common import MeasureError, Parser, check_time, parse_pair, resample, run, window_samples
from measure.raw import read_raw

WINDOW_POINTS = 2000


def targets(text, option):
    """NAME=ITEM[@T_END][,ITEM[@T_END]...] as a name and (item, end time or None) pairs."""
    name, items = parse_pair(text, option)
    found = []
    for item in items.split(","):
        item, _, end = item.strip().partition("@")
        if not item:
            raise MeasureError(f"{option} '{text}' names an empty item")
        try:
            found.append((item, float(end) if end else None))
        except ValueError:
            raise MeasureError(f"{option} '{text}': end time '{end}' is no number in seconds") from None
    return name, found


def clamp_current(vectors, prefix):
    """Magnitude of the sum of the clamp's device currents that clamp_probes
    saved under one core copy. An off clamp's leakage is as small as the
    solver's noise, which must not make it negative."""
    # ngspice writes a saved device quantity as i(@n.path.device[ide])
    start = f"@n.{prefix.lower()}."
    names = [name for name in vectors
             if name.removeprefix("i(").startswith(start) and name.removesuffix(")").endswith("[ide]")]
    if not names:
        raise MeasureError(f"raw file holds no clamp current under {prefix}")
    return np.abs(np.sum([vectors[name] for name in names], axis=0))


def signal(vectors, item):
    if item not in vectors:
        raise MeasureError(f"raw file has no vector {item}")
    return vectors[item]


def bounds(time, end, width):
    """Start and stop of the window of the given width that ends at end (default the last point)."""
    end = time[-1] if end is None else end
    if end > time[-1] * (1 + 1e-9) or end - width < time[0]:
        raise MeasureError(f"window {end - width:.4g} s to {end:.4g} s lies outside the run "
                           f"({time[0]:.4g} s to {time[-1]:.4g} s)")
    return end - width, min(end, time[-1])


def window_mean(time, values, end, width):
    return float(np.mean(resample(time, values, *bounds(time, end, width), WINDOW_POINTS)[1]))


def measure(argv):
    parser = Parser(prog="measure.clamp", description="supply clamp current, supply current and ripple")
    parser.add_argument("raw", help="transient raw file with the clamp currents of measure.clamp_probes")
    parser.add_argument("--peak-ma", action="append", default=[], metavar="NAME=COPY[,COPY]",
                        help="highest clamp current of the core copies over the whole run, mA")
    parser.add_argument("--end-ua", action="append", default=[], metavar="NAME=COPY[@T][,COPY[@T]]",
                        help="highest of the copies' mean clamp currents over the window ending at T, uA")
    parser.add_argument("--supply-ma", action="append", default=[], metavar="NAME=VEC[@T][,VEC[@T]]",
                        help="highest mean current drawn through the sources over the window, mA")
    parser.add_argument("--pp-v", action="append", default=[], metavar="NAME=VEC[@T]",
                        help="largest peak-to-peak of the vectors over the window, V")
    parser.add_argument("--window-ns", type=float, default=1000.0, help="averaging window (default 1000 ns)")
    args = parser.parse_args(argv)
    if not (args.peak_ma or args.end_ua or args.supply_ma or args.pp_v):
        raise MeasureError("no figure asked for")
    if args.window_ns <= 0:
        raise MeasureError("the window must be longer than zero")

    vectors = read_raw(args.raw)
    time = check_time(vectors["time"])
    width = args.window_ns * 1e-9
    figures = {}

    def add(name, value):
        if name in figures:
            raise MeasureError(f"figure {name} is asked for twice")
        figures[name] = value

    for text in args.peak_ma:
        name, items = targets(text, "--peak-ma")
        if any(end is not None for _, end in items):
            raise MeasureError(f"--peak-ma '{text}' takes the whole run, no end time")
        add(name, 1e3 * max(float(np.max(clamp_current(vectors, item))) for item, _ in items))
    for text in args.end_ua:
        name, items = targets(text, "--end-ua")
        add(name, 1e6 * max(window_mean(time, clamp_current(vectors, item), end, width) for item, end in items))
    for text in args.supply_ma:
        name, items = targets(text, "--supply-ma")
        # ngspice's source current flows into the + node, so the drawn current is its negative
        add(name, 1e3 * max(-window_mean(time, signal(vectors, item), end, width) for item, end in items))
    for text in args.pp_v:
        name, items = targets(text, "--pp-v")
        spans = [np.ptp(window_samples(time, signal(vectors, item), *bounds(time, end, width)))
                 for item, end in items]
        add(name, float(max(spans)))
    return figures


def main(argv=None):
    return run(measure, argv, "measure.clamp")


if __name__ == "__main__":
    sys.exit(main())
