# ------------------------------------------------------------------------------
# tankloss.py  input tank dissipative loss and driver input impedance
# ------------------------------------------------------------------------------

import sys

import numpy as np

from measure.common import MeasureError, Parser, run
from measure.raw import read_raw

F0 = 2.45e9

# Relative excess of output over input power still taken as a lossless tank.
# Anything beyond it means a sense source is reversed.
PASSIVE_TOLERANCE = 1e-9


def port_power(voltage, current):
    """Real power in watts from peak phasors, current flowing into the port."""
    return 0.5 * np.real(np.asarray(voltage) * np.conj(np.asarray(current)))


def at_frequency(frequency, values, f0):
    frequency = np.real(np.asarray(frequency, dtype=complex))
    values = np.asarray(values)
    if len(frequency) == 0:
        raise MeasureError("sweep holds no points")
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError("sweep frequencies are not strictly increasing")
    if not frequency[0] * (1 - 1e-9) <= f0 <= frequency[-1] * (1 + 1e-9):
        raise MeasureError(f"{f0 / 1e9:.6g} GHz lies outside the sweep "
                           f"{frequency[0] / 1e9:.6g} to {frequency[-1] / 1e9:.6g} GHz")
    if np.iscomplexobj(values):
        return complex(np.interp(f0, frequency, values.real) + 1j * np.interp(f0, frequency, values.imag))
    return float(np.interp(f0, frequency, values))


def figures(frequency, v_in, i_in, v_out, i_out, f0=F0):
    """Loss between the tank's input and the driver's input, and the driver's impedance.

    i_in flows into the tank and i_out out of the tank into the driver."""
    p_in = at_frequency(frequency, port_power(v_in, i_in), f0)
    p_out = at_frequency(frequency, port_power(v_out, i_out), f0)
    if p_in <= 0:
        raise MeasureError(f"power into the tank is {p_in:.6g} W, not positive")
    if p_out <= 0:
        raise MeasureError(f"power into the driver is {p_out:.6g} W, not positive")
    if p_out > p_in * (1 + PASSIVE_TOLERANCE):
        raise MeasureError(f"tank delivers {p_out:.6g} W from {p_in:.6g} W, "
                           f"check the orientation of the sense sources")

    z_in = at_frequency(frequency, np.asarray(v_out) / np.asarray(i_out), f0)
    return {
        "tank_loss_db": 10.0 * np.log10(p_in / p_out),
        "zin_re_ohm":   z_in.real,
        "zin_im_ohm":   z_in.imag,
    }


def measure(argv):
    parser = Parser(prog="measure.tankloss", description="Tank dissipative loss into the driver's input")
    parser.add_argument("raw", help="AC raw file of the tankloss bench")
    parser.add_argument("--f0", type=float, default=F0, help="frequency of the figures in Hz")
    parser.add_argument("--v-in", default="v(rfin)", metavar="VEC", help="voltage at the tank's input")
    parser.add_argument("--i-in", default="i(vtank)", metavar="VEC", help="current into the tank")
    parser.add_argument("--v-out", default="v(in)", metavar="VEC", help="voltage at the driver's input")
    parser.add_argument("--i-out", default="i(vin)", metavar="VEC", help="current into the driver")
    args = parser.parse_args(argv)

    vectors = read_raw(args.raw)
    return figures(vectors["frequency"], vectors[args.v_in], vectors[args.i_in],
                   vectors[args.v_out], vectors[args.i_out], args.f0)


def main(argv=None):
    return run(measure, argv, "measure.tankloss")


if __name__ == "__main__":
    sys.exit(main())
