# ------------------------------------------------------------------------------
# sparams.py  S-parameter figures from ngspice .sp sweeps
# ------------------------------------------------------------------------------

import sys

import numpy as np

from measure.common import MeasureError, Parser, db_mag, run, worst
from measure.raw import read_raw

F_CENTER  = 2.45e9
BAND_LOW  = 2.40e9
BAND_HIGH = 2.48e9
WIDE_LOW  = 0.1e9
WIDE_HIGH = 10e9
STABILITY_HIGH = 30e9
Z0        = 50.0

# out-of-band gain, printed for the gain budget and judged by no row
GAIN_LOW       = 1.2e9
GAIN_HIGH_FROM = 5e9
GAIN_HIGH_TO   = 10e9

# Sweep points that land on an edge of a range can carry rounding from the
# simulator's frequency stepping, so ranges are widened by this fraction.
EDGE_TOLERANCE = 1e-9


# ------------------------------------------------------------------------------
# Network
# ------------------------------------------------------------------------------

def network(frequency, s11, s12, s21, s22, z0=Z0):
    import skrf

    frequency = np.real(np.asarray(frequency))
    if len(frequency) == 0:
        raise MeasureError("sweep holds no points")
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError("sweep frequencies are not strictly increasing")
    s = np.empty((len(frequency), 2, 2), dtype=complex)
    s[:, 0, 0] = s11
    s[:, 0, 1] = s12
    s[:, 1, 0] = s21
    s[:, 1, 1] = s22
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=s, z0=z0)


def network_from_raw(vectors, z0=Z0):
    return network(vectors["frequency"], vectors["s_1_1"], vectors["s_1_2"],
                   vectors["s_2_1"], vectors["s_2_2"], z0=z0)


def delta(ntwk):
    s = ntwk.s
    return s[:, 0, 0] * s[:, 1, 1] - s[:, 0, 1] * s[:, 1, 0]


def rollett_k(ntwk):
    return np.asarray(ntwk.stability, dtype=float)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def in_range(frequency, low, high):
    margin = EDGE_TOLERANCE * high
    return (frequency >= low - margin) & (frequency <= high + margin)


def s21_db_at(ntwk, frequency=F_CENTER):
    f = ntwk.f
    if not f[0] <= frequency <= f[-1]:
        raise MeasureError(f"{frequency / 1e9:.6g} GHz lies outside the sweep "
                           f"{f[0] / 1e9:.6g} to {f[-1] / 1e9:.6g} GHz")
    return db_mag(np.interp(frequency, f, np.abs(ntwk.s[:, 1, 0])))


def s11_max(ntwk, low=BAND_LOW, high=BAND_HIGH):
    """Worst |S11| in dB over a band and its frequency in Hz."""
    inside = in_range(ntwk.f, low, high)
    if not np.any(inside):
        raise MeasureError(f"no sweep point within {low / 1e9:.6g} to {high / 1e9:.6g} GHz")
    return worst(ntwk.f[inside], db_mag(ntwk.s[inside, 0, 0]), largest=True)


def s21_max(ntwk, low=GAIN_HIGH_FROM, high=GAIN_HIGH_TO):
    """Highest |S21| in dB over a range and its frequency in Hz."""
    inside = in_range(ntwk.f, low, high)
    if not np.any(inside):
        raise MeasureError(f"no sweep point within {low / 1e9:.6g} to {high / 1e9:.6g} GHz")
    return worst(ntwk.f[inside], db_mag(ntwk.s[inside, 1, 0]), largest=True)


def merged(networks, low=WIDE_LOW, high=WIDE_HIGH):
    """Frequency, K and |delta| of several sweeps merged and cut to a range."""
    frequency = np.concatenate([ntwk.f for ntwk in networks])
    k = np.concatenate([rollett_k(ntwk) for ntwk in networks])
    magnitude = np.concatenate([np.abs(delta(ntwk)) for ntwk in networks])
    inside = in_range(frequency, low, high)
    if not np.any(inside):
        raise MeasureError(f"no sweep point within {low / 1e9:.6g} to {high / 1e9:.6g} GHz")
    order = np.argsort(frequency[inside], kind="stable")
    return frequency[inside][order], k[inside][order], magnitude[inside][order]


def covered(networks, high):
    top = max(ntwk.f[-1] for ntwk in networks)
    if top < high * (1 - EDGE_TOLERANCE):
        raise MeasureError(f"sweeps end at {top / 1e9:.6g} GHz, short of {high / 1e9:.6g} GHz")


def reflection_max(networks, port, low=WIDE_LOW, high=WIDE_HIGH):
    """Largest |Sii| of several sweeps over a range and its frequency in Hz."""
    frequency = np.concatenate([ntwk.f for ntwk in networks])
    magnitude = np.concatenate([np.abs(ntwk.s[:, port, port]) for ntwk in networks])
    inside = in_range(frequency, low, high)
    if not np.any(inside):
        raise MeasureError(f"no sweep point within {low / 1e9:.6g} to {high / 1e9:.6g} GHz")
    return worst(frequency[inside], magnitude[inside], largest=True)


def k_min(networks, low=WIDE_LOW, high=WIDE_HIGH):
    frequency, k, _ = merged(networks, low, high)
    return worst(frequency, k, largest=False)


def delta_max(networks, low=WIDE_LOW, high=WIDE_HIGH):
    frequency, _, magnitude = merged(networks, low, high)
    return worst(frequency, magnitude, largest=True)


def figures(wide, band, stability_high=None):
    covered([wide, band], WIDE_HIGH)
    s11_db, s11_hz = s11_max(band)
    k_value, k_hz = k_min([wide, band])
    delta_value, delta_hz = delta_max([wide, band])
    high_db, _ = s21_max(wide)
    result = {
        "s21_db":        s21_db_at(band),
        "s11_max_db":    s11_db,
        "s11_max_ghz":   s11_hz / 1e9,
        "k_min":         k_value,
        "k_min_ghz":     k_hz / 1e9,
        "delta_max":     delta_value,
        "delta_max_ghz": delta_hz / 1e9,
        "s21_low_db":    s21_db_at(wide, GAIN_LOW),
        "s21_high_db":   high_db,
    }
    if stability_high is not None:
        covered([wide, band], stability_high)
        k_wide, k_wide_hz = k_min([wide, band], WIDE_LOW, stability_high)
        result["k_wide_min"] = k_wide
        result["k_wide_min_ghz"] = k_wide_hz / 1e9
        for name, port in (("s11", 0), ("s22", 1)):
            value, hz = reflection_max([wide, band], port, WIDE_LOW, stability_high)
            result[f"{name}_wide_max"] = value
            result[f"{name}_wide_max_ghz"] = hz / 1e9
    return result


# ------------------------------------------------------------------------------
# CLI
# ------------------------------------------------------------------------------

def measure(argv):
    parser = Parser(prog="measure.sparams",
                    description="S21, S11, K, delta and out-of-band S21 from the .sp sweeps")
    parser.add_argument("--wide", required=True, help="raw file of the 0.1 to 10 GHz sweep")
    parser.add_argument("--band", required=True, help="raw file of the 2.40 to 2.48 GHz sweep")
    parser.add_argument("--z0", type=float, default=Z0, help="port impedance in ohm")
    parser.add_argument("--stability-ghz", type=float,
                        help=f"also report K, |S11| and |S22| from {WIDE_LOW / 1e9:g} GHz up to this frequency")
    args = parser.parse_args(argv)

    wide = network_from_raw(read_raw(args.wide), args.z0)
    band = network_from_raw(read_raw(args.band), args.z0)
    high = None if args.stability_ghz is None else args.stability_ghz * 1e9
    return figures(wide, band, high)


def main(argv=None):
    return run(measure, argv, "measure.sparams")


if __name__ == "__main__":
    sys.exit(main())
