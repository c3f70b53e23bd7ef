# ------------------------------------------------------------------------------
# fit.py  Rapp AM-AM fit of a stepped-power compression table
# ------------------------------------------------------------------------------

import csv
import math
import sys
from dataclasses import asdict, dataclass

import numpy as np
from scipy.optimize import least_squares

R_REF            = 50.0
SMALL_STEPS      = 3
COMPRESSION_DB   = 1.0
FIT_LIMIT_DB     = 3.0
MIN_POINTS       = 5
KNEE_MIN         = 0.5
KNEE_MAX         = 20.0
PHASES           = 512


class FitError(Exception):
    pass


@dataclass
class Ports:
    gain_db: float
    input_resistance: float = R_REF
    output_resistance: float = R_REF
    reference_resistance: float = R_REF


@dataclass
class Fit:
    saturation_voltage: float
    knee: float
    rms_error_db: float
    points: int


# ------------------------------------------------------------------------------
# Model equations
# ------------------------------------------------------------------------------

def source_gain(ports):
    """Open-circuit voltage gain that gives |S21| = gain_db between the ports."""
    r_in, r_out, r_ref = ports.input_resistance, ports.output_resistance, ports.reference_resistance
    return 10.0 ** (ports.gain_db / 20.0) * (r_in + r_ref) * (r_out + r_ref) / (2.0 * r_in * r_ref)


def rapp(drive, saturation, knee):
    drive = np.asarray(drive, dtype=float)
    return drive / (1.0 + (np.abs(drive) / saturation) ** (2.0 * knee)) ** (0.5 / knee)


def drive_amplitude(pav_dbm, ports):
    """Peak drive of the output source for a sine of available power pav_dbm."""
    r_in, r_ref = ports.input_resistance, ports.reference_resistance
    source_peak = np.sqrt(8.0 * r_ref * 1e-3 * 10.0 ** (np.asarray(pav_dbm, dtype=float) / 10.0))
    return source_gain(ports) * source_peak * r_in / (r_in + r_ref)


def compression_db(drive, saturation, knee):
    """Fundamental gain of the memoryless Rapp source against its small-signal gain."""
    drive = np.atleast_1d(np.asarray(drive, dtype=float))
    phase = 2.0 * np.pi * (np.arange(PHASES) + 0.5) / PHASES
    sine = np.sin(phase)
    output = rapp(np.outer(drive, sine), saturation, knee)
    fundamental = 2.0 * np.mean(output * sine, axis=1)
    return 20.0 * np.log10(fundamental / drive)


def output_dbm(pav_dbm, ports, saturation, knee):
    """Fundamental output power into the reference load."""
    pav_dbm = np.asarray(pav_dbm, dtype=float)
    return pav_dbm + ports.gain_db + compression_db(drive_amplitude(pav_dbm, ports), saturation, knee)


# ------------------------------------------------------------------------------
# Fit
# ------------------------------------------------------------------------------

def check_curve(pav_dbm, gain_db):
    pav = np.asarray(pav_dbm, dtype=float)
    gain = np.asarray(gain_db, dtype=float)
    if pav.ndim != 1 or gain.shape != pav.shape:
        raise FitError(f"available power and gain differ in shape ({pav.shape} and {gain.shape})")
    if len(pav) < MIN_POINTS:
        raise FitError(f"{len(pav)} steps given, at least {MIN_POINTS} are needed")
    if not (np.all(np.isfinite(pav)) and np.all(np.isfinite(gain))):
        raise FitError("available power or gain holds a value that is not a finite number")
    if np.any(np.diff(pav) <= 0):
        raise FitError("available power does not rise from step to step")
    return pav, gain


def fitted_range(pav, gain):
    """Steps up to the first one compressed by FIT_LIMIT_DB, and the measured compression."""
    compression = gain - np.mean(gain[:SMALL_STEPS])
    if np.min(compression) > -COMPRESSION_DB:
        raise FitError(
            f"the curve never compresses by {COMPRESSION_DB:g} dB up to {pav[-1]:.4g} dBm "
            f"(least gain {np.min(compression):+.3g} dB from small signal), so it sets no saturation")
    beyond = np.flatnonzero(compression <= -FIT_LIMIT_DB)
    stop = len(pav) if len(beyond) == 0 else int(beyond[0]) + 1
    if stop < MIN_POINTS:
        raise FitError(f"only {stop} steps lie before {FIT_LIMIT_DB:g} dB of compression")
    return pav[:stop], compression[:stop]


def fit_rapp(pav_dbm, gain_db, ports):
    """Saturation voltage and knee of the Rapp source that fit a compression curve.

    Only the curve's shape is fitted. Its own small-signal gain is a free
    parameter, because its first steps are already slightly compressed, and
    the model takes its gain from the ports' gain_db.
    """
    pav, gain = check_curve(pav_dbm, gain_db)
    pav, compression = fitted_range(pav, gain)
    drive = drive_amplitude(pav, ports)

    def residual(vector):
        return compression_db(drive, math.exp(vector[0]), vector[1]) + vector[2] - compression

    # start from the drive at which the curve is 1 dB down, at several knees
    one_db = drive[int(np.argmin(np.abs(compression + COMPRESSION_DB)))]
    best = None
    for knee in (0.6, 1.0, 2.0, 4.0):
        start = np.array([math.log(one_db), knee, 0.0])
        result = least_squares(residual, start, bounds=([-20.0, KNEE_MIN, -3.0], [20.0, KNEE_MAX, 3.0]),
                               xtol=1e-12, ftol=1e-12, gtol=1e-12)
        if best is None or result.cost < best.cost:
            best = result
    if not best.success:
        raise FitError(f"least squares did not converge: {best.message}")

    rms = float(np.sqrt(np.mean(best.fun ** 2)))
    return Fit(saturation_voltage=float(math.exp(best.x[0])), knee=float(best.x[1]),
               rms_error_db=rms, points=len(pav))


# ------------------------------------------------------------------------------
# Tables and cards
# ------------------------------------------------------------------------------

def read_table(path):
    """Available power and gain columns of a compression CSV table."""
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise FitError(f"{path}: {error.strerror}") from None
    if not rows or "pav_dbm" not in rows[0] or "gain_db" not in rows[0]:
        raise FitError(f"{path}: no pav_dbm and gain_db columns")
    try:
        pav = [float(row["pav_dbm"]) for row in rows]
        gain = [float(row["gain_db"]) for row in rows]
    except (TypeError, ValueError):
        raise FitError(f"{path}: a pav_dbm or gain_db entry is not a number") from None
    return np.array(pav), np.array(gain)


def model_card(name, ports, fit):
    values = asdict(ports)
    values.update(saturation_voltage=fit.saturation_voltage, knee=fit.knee)
    parameters = " ".join(f"{key}={value:.6g}" for key, value in values.items())
    return f".model {name} ribtankdriver_model {parameters}\n"


def figures(ports, fit):
    return {
        "gain_db":              ports.gain_db,
        "input_resistance_ohm":  ports.input_resistance,
        "output_resistance_ohm": ports.output_resistance,
        "saturation_voltage_v": fit.saturation_voltage,
        "knee":                 fit.knee,
        "fit_rms_db":           fit.rms_error_db,
    }


def main(argv=None):
    import argparse

    parser = argparse.ArgumentParser(prog="model.fit",
                                     description="Fit the Rapp knee and saturation to a compression table")
    parser.add_argument("table", help="CSV with pav_dbm and gain_db columns")
    parser.add_argument("--gain-db", type=float, required=True, help="small-signal |S21| in dB")
    parser.add_argument("--input-resistance", type=float, default=R_REF)
    parser.add_argument("--output-resistance", type=float, default=R_REF)
    args = parser.parse_args(argv)

    ports = Ports(args.gain_db, args.input_resistance, args.output_resistance)
    try:
        fit = fit_rapp(*read_table(args.table), ports)
    except FitError as error:
        print(f"model.fit: error: {error}", file=sys.stderr)
        return 1
    for name, value in figures(ports, fit).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
