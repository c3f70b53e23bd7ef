# ------------------------------------------------------------------------------
# fit.py  two-stage gain and AM-AM model, fit and composition
# ------------------------------------------------------------------------------

import csv
import math
from dataclasses import dataclass, replace

import numpy as np
from scipy.optimize import lsq_linear

R_REF          = 50.0
SMALL_STEPS    = 3
KNOTS          = 12
PHASES         = 512
MIN_POINTS     = 5

# The table spans from the drive at which a stage is KNEE_DB compressed, or
# at least a factor MIN_SPAN below the top, to the last step before
# FIT_LIMIT_DB. A stage that never reaches KNEE_DB gets LINEAR_SPAN.
KNEE_DB        = 0.03
FIT_LIMIT_DB   = 4.0
MIN_SPAN       = 2.0
LINEAR_SPAN    = 4.0

# Weight of the slopes' second differences against the fit's residual in
# relative amplitude. More knots than steps leave the table free between
# steps, and a cascade of memoryless stages responds to the driver's whole
# waveform there, so the table is kept the smoothest that follows the steps.
SMOOTHING      = 0.01


class FitError(Exception):
    pass


@dataclass
class Table:
    """Odd, piecewise-linear AM-AM of an open-circuit source.

    Through the origin and (drives[k], sources[k]), with the last segment's
    slope beyond the last knot.
    """
    drives: np.ndarray
    sources: np.ndarray
    rms_error_db: float = 0.0
    points: int = 0

    def __post_init__(self):
        self.drives = np.asarray(self.drives, dtype=float)
        self.sources = np.asarray(self.sources, dtype=float)
        if self.drives.shape != (KNOTS,) or self.sources.shape != (KNOTS,):
            raise FitError(f"an AM-AM table has {KNOTS} knots")
        if not (np.all(np.diff(self.drives) > 0) and self.drives[0] > 0):
            raise FitError("AM-AM knots do not rise from a positive drive")

    def __call__(self, drive):
        drive = np.asarray(drive, dtype=float)
        magnitude = np.abs(drive)
        level = np.interp(magnitude, np.concatenate(([0.0], self.drives)),
                          np.concatenate(([0.0], self.sources)))
        slope = (self.sources[-1] - self.sources[-2]) / (self.drives[-1] - self.drives[-2])
        level = np.where(magnitude > self.drives[-1], self.sources[-1] + slope * (magnitude - self.drives[-1]),
                         level)
        return np.sign(drive) * level


@dataclass
class Model:
    """Small-signal parameters of both stages, and their AM-AM tables.

    driver_gain_db is the driver's available gain from a reference source,
    and cascode_gain_db the cascode's gain from the driver's available power
    to the load, so the amplifier's |S21| is their sum in dB.
    """
    input_resistance: float
    driver_gain_db: float
    driver_output_resistance: float
    cascode_input_resistance: float
    cascode_gain_db: float
    output_resistance: float
    driver: Table = None
    cascode: Table = None
    reference_resistance: float = R_REF

    @property
    def gain_db(self):
        return self.driver_gain_db + self.cascode_gain_db


# ------------------------------------------------------------------------------
# Linear composition
# ------------------------------------------------------------------------------

def impedance(reflection, z0=R_REF):
    return z0 * (1 + reflection) / (1 - reflection)


def port_resistance(reflection, z0=R_REF):
    """Resistance with the port's return loss, on the side of z0 that its real part lies."""
    magnitude = abs(reflection)
    if magnitude >= 1.0:
        raise FitError(f"port reflection {magnitude:.4g} is not below 1, the port is active")
    ratio = (1.0 + magnitude) / (1.0 - magnitude)
    return z0 * ratio if np.real(reflection) >= 0 else z0 / ratio


@dataclass
class Interstage:
    driver_output: complex
    cascode_input: complex


def check_two_ports(driver_s, cascode_s):
    for name, s in (("driver", driver_s), ("cascode", cascode_s)):
        if np.shape(s) != (2, 2) or not np.all(np.isfinite(s)):
            raise FitError(f"{name} two-port is not a finite 2 by 2 matrix")
    for name, reflection in (("driver output", driver_s[1, 1]), ("cascode input", cascode_s[0, 0])):
        if abs(reflection) >= 1.0:
            raise FitError(f"{name} reflection {abs(reflection):.4g} is not below 1, the port is active")


def interstage(driver_s, cascode_s, z0=R_REF):
    """The driver's output impedance from a z0 source, the cascode's input impedance into a z0 load."""
    check_two_ports(driver_s, cascode_s)
    return Interstage(driver_output=complex(impedance(driver_s[1, 1], z0)),
                      cascode_input=complex(impedance(cascode_s[0, 0], z0)))


def linear_model(driver_s, cascode_s, z0=R_REF):
    """Small-signal model of the two stages from their two-ports at one frequency.

    driver_s runs from the amplifier's input to the interstage, cascode_s from
    the interstage to the amplifier's output, both in z0.
    """
    stages = interstage(driver_s, cascode_s, z0)
    for name, value in (("driver output", stages.driver_output), ("cascode input", stages.cascode_input)):
        if value.real <= 0:
            raise FitError(f"{name} impedance {value:.4g} ohm has no positive real part")
    source, load = driver_s[1, 1], cascode_s[0, 0]

    driver_available = abs(driver_s[1, 0]) ** 2 / (1 - abs(source) ** 2)
    cascode_transducer = ((1 - abs(source) ** 2) * abs(cascode_s[1, 0]) ** 2
                          / abs(1 - cascode_s[0, 0] * source) ** 2)
    amplifier_input = driver_s[0, 0] + driver_s[0, 1] * driver_s[1, 0] * load / (1 - driver_s[1, 1] * load)
    amplifier_output = (cascode_s[1, 1] + cascode_s[0, 1] * cascode_s[1, 0] * source
                        / (1 - cascode_s[0, 0] * source))
    return Model(input_resistance=float(port_resistance(amplifier_input, z0)),
                 driver_gain_db=float(10 * np.log10(driver_available)),
                 driver_output_resistance=stages.driver_output.real,
                 cascode_input_resistance=stages.cascode_input.real,
                 cascode_gain_db=float(10 * np.log10(cascode_transducer)),
                 output_resistance=float(port_resistance(amplifier_output, z0)),
                 reference_resistance=z0)


# ------------------------------------------------------------------------------
# Model equations
# ------------------------------------------------------------------------------

def watts(pav_dbm):
    return 1e-3 * 10.0 ** (np.asarray(pav_dbm, dtype=float) / 10.0)


def driver_drive(pav_dbm, model):
    """Peak drive of the driver's open-circuit source for a sine of available power pav_dbm."""
    available = 10.0 ** (model.driver_gain_db / 10.0)
    return np.sqrt(8.0 * model.driver_output_resistance * available * watts(pav_dbm))


def cascode_drive(pav_dbm, model):
    """Peak drive of the cascode's open-circuit source for pav_dbm available from the driver."""
    r_out, r_ref = model.output_resistance, model.reference_resistance
    transducer = 10.0 ** (model.cascode_gain_db / 10.0)
    return np.sqrt(2.0 * r_ref * transducer * watts(pav_dbm)) * (r_out + r_ref) / r_ref


def voltage_gains(model):
    """Open-circuit voltage gains of the two sources, as the Verilog-A module computes them."""
    r_in, r_ref = model.input_resistance, model.reference_resistance
    r_driver, r_cascode, r_out = (model.driver_output_resistance, model.cascode_input_resistance,
                                  model.output_resistance)
    driver = (math.sqrt(10.0 ** (model.driver_gain_db / 10.0) * r_driver / r_ref)
              * (r_in + r_ref) / r_in)
    cascode = (math.sqrt(10.0 ** (model.cascode_gain_db / 10.0) / (4.0 * r_driver * r_ref))
               * (r_driver + r_cascode) * (r_out + r_ref) / r_cascode)
    return driver, cascode


def sine():
    return np.sin(2.0 * np.pi * (np.arange(PHASES) + 0.5) / PHASES)


def fundamental(waveforms):
    return 2.0 * np.mean(waveforms * sine(), axis=-1)


def compression_db(drive, curve):
    """Fundamental gain of a memoryless AM-AM curve against its small-signal gain."""
    drive = np.atleast_1d(np.asarray(drive, dtype=float))
    return 20.0 * np.log10(fundamental(curve(np.outer(drive, sine()))) / drive)


def output_dbm(pav_dbm, model):
    """Fundamental output power of the cascaded stages into the reference load.

    The driver's whole waveform, harmonics included, drives the cascode, as
    in the Verilog-A module.
    """
    pav_dbm = np.atleast_1d(np.asarray(pav_dbm, dtype=float))
    driver_source = model.driver(np.outer(driver_drive(pav_dbm, model), sine()))
    # cascode drive volts per open-circuit volt of the driver
    ratio = cascode_drive(0.0, model) / math.sqrt(8.0 * model.driver_output_resistance * 1e-3)
    cascode_source = model.cascode(ratio * driver_source)
    r_out, r_ref = model.output_resistance, model.reference_resistance
    load_peak = fundamental(cascode_source) * r_ref / (r_out + r_ref)
    return 10.0 * np.log10(load_peak ** 2 / (2.0 * r_ref) / 1e-3)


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
    beyond = np.flatnonzero(compression <= -FIT_LIMIT_DB)
    stop = len(pav) if len(beyond) == 0 else int(beyond[0]) + 1
    if stop < MIN_POINTS:
        raise FitError(f"only {stop} steps lie before {FIT_LIMIT_DB:g} dB of compression")
    return pav[:stop], compression[:stop]


def knots(drives, compression):
    """Geometric knots from the drive at KNEE_DB of compression to the last drive."""
    top = drives[-1]
    reached = np.flatnonzero(compression <= -KNEE_DB)
    if len(reached) == 0 or reached[0] == 0:
        low = top / LINEAR_SPAN
    else:
        index = int(reached[0])
        fraction = (KNEE_DB + compression[index - 1]) / (compression[index - 1] - compression[index])
        low = min(drives[index - 1] * (drives[index] / drives[index - 1]) ** fraction, top / MIN_SPAN)
    return np.geomspace(low, top, KNOTS)


def segment_responses(drives, edges):
    """Fundamental, per unit drive, of each unit-slope segment of an odd piecewise-linear curve."""
    wave = np.abs(np.outer(drives, sine()))
    sign = np.sign(np.outer(drives, sine()))
    lower = np.concatenate(([0.0], edges[:-1]))
    columns = []
    for number, (low, high) in enumerate(zip(lower, edges)):
        span = np.inf if number == len(edges) - 1 else high - low
        columns.append(fundamental(sign * np.clip(wave - low, 0.0, span)) / drives)
    return np.array(columns).T


def fit_table(pav_dbm, gain_db, drive):
    """AM-AM table whose describing function follows a measured compression curve.

    drive maps available power in dBm to the source's small-signal peak
    drive. The first segment keeps unit slope, so that the small-signal gain
    stays the two-ports', every segment's slope is non-negative, and the
    slopes' curvature is held down by SMOOTHING.
    """
    pav, gain = check_curve(pav_dbm, gain_db)
    pav, compression = fitted_range(pav, gain)
    drives = np.asarray(drive(pav), dtype=float)
    if not (np.all(np.isfinite(drives)) and np.all(drives > 0)):
        raise FitError("the drive of a step is not a positive number")

    edges = knots(drives, compression)
    responses = segment_responses(drives, edges)
    curvature = np.diff(np.eye(KNOTS), 2, axis=0)
    system = np.vstack([responses[:, 1:], SMOOTHING * curvature[:, 1:]])
    target = np.concatenate([10.0 ** (compression / 20.0) - responses[:, 0], -SMOOTHING * curvature[:, 0]])
    result = lsq_linear(system, target, bounds=(0.0, np.inf), method="bvls")
    if not result.success:
        raise FitError(f"the AM-AM table did not converge: {result.message}")

    slopes = np.concatenate(([1.0], result.x))
    sources = np.cumsum(slopes * np.diff(np.concatenate(([0.0], edges))))
    error = 20.0 * np.log10(responses @ slopes) - compression
    return Table(drives=edges, sources=sources, rms_error_db=float(np.sqrt(np.mean(error ** 2))),
                 points=len(pav))


def fit_stages(model, driver_table, cascode_table):
    """The model with both stages' AM-AM fitted to their block runs."""
    driver = fit_table(driver_table["pav"], driver_table["gain"], lambda pav: driver_drive(pav, model))
    cascode = fit_table(cascode_table["pav"], cascode_table["gain"], lambda pav: cascode_drive(pav, model))
    return replace(model, driver=driver, cascode=cascode)


# ------------------------------------------------------------------------------
# Cards and tables
# ------------------------------------------------------------------------------

SCALARS = ("reference_resistance", "input_resistance", "output_resistance", "driver_gain_db",
           "driver_output_resistance", "cascode_input_resistance", "cascode_gain_db")
STAGES  = ("driver", "cascode")


def table_names(stage):
    return ([f"{stage}_drive{number}" for number in range(1, KNOTS + 1)]
            + [f"{stage}_source{number}" for number in range(1, KNOTS + 1)])


CARD_PARAMETERS = SCALARS + tuple(name for stage in STAGES for name in table_names(stage))


def model_card(name, model):
    lines = [f".model {name} ribtankdriver_model"]
    scalars = [f"{key}={float(getattr(model, key)):.6g}" for key in SCALARS]
    lines += ["+ " + " ".join(scalars[:3]), "+ " + " ".join(scalars[3:])]
    for stage in STAGES:
        table = getattr(model, stage)
        for kind, values in (("drive", table.drives), ("source", table.sources)):
            words = [f"{stage}_{kind}{number}={value:.6g}" for number, value in enumerate(values, start=1)]
            lines += ["+ " + " ".join(words[start:start + 6]) for start in range(0, KNOTS, 6)]
    return "\n".join(lines) + "\n"


def model_from_card(values):
    missing = [name for name in CARD_PARAMETERS if name not in values]
    if missing:
        raise FitError(f"card lacks {', '.join(missing)}")
    tables = {stage: Table([values[f"{stage}_drive{number}"] for number in range(1, KNOTS + 1)],
                           [values[f"{stage}_source{number}"] for number in range(1, KNOTS + 1)])
              for stage in STAGES}
    return Model(**{key: values[key] for key in SCALARS}, **tables)


def model_figures(model):
    return {
        "gain_db":                      model.gain_db,
        "input_resistance_ohm":         model.input_resistance,
        "output_resistance_ohm":        model.output_resistance,
        "driver_gain_db":               model.driver_gain_db,
        "driver_output_resistance_ohm": model.driver_output_resistance,
        "driver_fit_rms_db":            model.driver.rms_error_db,
        "cascode_input_resistance_ohm": model.cascode_input_resistance,
        "cascode_gain_db":              model.cascode_gain_db,
        "cascode_fit_rms_db":           model.cascode.rms_error_db,
    }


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
