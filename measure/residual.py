# ------------------------------------------------------------------------------
# residual.py  RMS output kick after the quiescent-current settle
# ------------------------------------------------------------------------------

import sys

import numpy as np

from measure.common import MeasureError, Parser, check_time, resample, run
from measure.raw import read_raw

WINDOW_NS  = 5.0
MIN_POINTS = 4096


def kick_residual(time, vout, window_s):
    """RMS of the output about its mean over the last window_s, in volts."""
    time = check_time(time)
    if window_s <= 0:
        raise MeasureError(f"window must be positive, got {window_s:.6g} s")
    t_stop = float(time[-1])
    t_start = t_stop - window_s
    inside = np.count_nonzero(time >= t_start)
    _, samples = resample(time, np.asarray(vout, dtype=float), t_start, t_stop, max(MIN_POINTS, 8 * inside))
    return float(np.sqrt(np.mean((samples - np.mean(samples)) ** 2)))


def measure(argv):
    parser = Parser(prog="measure.residual", description="RMS residual of v(rfout) at the end of a run")
    parser.add_argument("raw", help="transient raw file with time and v(rfout)")
    parser.add_argument("--window-ns", type=float, default=WINDOW_NS, help="window at the end of the run in ns")
    args = parser.parse_args(argv)

    vectors = read_raw(args.raw)
    return {"kick_residual_mv": kick_residual(vectors["time"], vectors["v(rfout)"], args.window_ns * 1e-9) * 1e3}


def main(argv=None):
    return run(measure, argv, "measure.residual")


if __name__ == "__main__":
    sys.exit(main())
