# ------------------------------------------------------------------------------
# common.py  shared signal helpers and CLI plumbing
# ------------------------------------------------------------------------------

import argparse
import math
import sys
from dataclasses import dataclass

import numpy as np

from measure.raw import RawError

POINTS_PER_CYCLE = 64
R_LOAD           = 50.0


class MeasureError(Exception):
    pass


# ------------------------------------------------------------------------------
# Power units
# ------------------------------------------------------------------------------

def dbm(watts):
    watts = np.asarray(watts, dtype=float)
    with np.errstate(divide="ignore"):
        result = 10.0 * np.log10(watts) + 30.0
    return float(result) if result.ndim == 0 else result


def db_mag(value):
    with np.errstate(divide="ignore"):
        result = 20.0 * np.log10(np.abs(value))
    return float(result) if np.ndim(result) == 0 else result


def tone_power(amplitude, r_load=R_LOAD):
    """Power in watts of a sine of peak amplitude into r_load."""
    return np.abs(amplitude) ** 2 / (2.0 * r_load)


def tone_dbm(amplitude, r_load=R_LOAD):
    return dbm(tone_power(amplitude, r_load))


# ------------------------------------------------------------------------------
# Windows and resampling
# ------------------------------------------------------------------------------

def check_time(time):
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or len(time) < 2:
        raise MeasureError("time vector holds fewer than two points")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time vector is not monotonic")
    return time


def cycle_window(t_stop, frequency, cycles):
    """Start and stop of the last whole cycles ending at t_stop."""
    if cycles < 1:
        raise MeasureError(f"window needs at least one cycle, got {cycles}")
    return t_stop - cycles / frequency, t_stop


def uniform_grid(t_start, t_stop, points):
    """Uniform grid over one window with the stop point left out."""
    return t_start + (t_stop - t_start) * np.arange(points) / points


def resample(time, values, t_start, t_stop, points):
    """Interpolate a waveform on the ngspice grid onto a uniform grid."""
    span = time[-1] - time[0]
    tolerance = 1e-9 * span
    if t_start < time[0] - tolerance or t_stop > time[-1] + tolerance:
        raise MeasureError(
            f"window {t_start:.6g} s to {t_stop:.6g} s lies outside the simulated "
            f"time {time[0]:.6g} s to {time[-1]:.6g} s")
    if t_stop <= t_start:
        raise MeasureError("window has zero length")
    grid = uniform_grid(t_start, t_stop, points)
    return grid, np.interp(grid, time, values)


def window_points(t_start, t_stop, frequency, points_per_cycle=POINTS_PER_CYCLE):
    return max(points_per_cycle, int(math.ceil((t_stop - t_start) * frequency * points_per_cycle)))


def window_samples(time, values, t_start, t_stop):
    """Raw samples inside a window, ends interpolated, for peak values."""
    inside = (time > t_start) & (time < t_stop)
    ends = np.interp([t_start, t_stop], time, values)
    return np.concatenate(([ends[0]], values[inside], [ends[1]]))


# ------------------------------------------------------------------------------
# Single-bin DFT
# ------------------------------------------------------------------------------

def dft_bin(grid, samples, frequency):
    """Peak phasor at one frequency of uniform samples over whole periods."""
    if frequency == 0:
        return complex(np.mean(samples))
    return complex(2.0 * np.mean(samples * np.exp(-2j * np.pi * frequency * grid)))


def tone_amplitude(time, values, frequency, t_start, t_stop, points=None):
    if points is None:
        points = window_points(t_start, t_stop, frequency)
    grid, samples = resample(time, values, t_start, t_stop, points)
    return dft_bin(grid, samples, frequency)


def window_mean(time, values, t_start, t_stop, points):
    _, samples = resample(time, values, t_start, t_stop, points)
    return float(np.mean(samples))


# ------------------------------------------------------------------------------
# Searches
# ------------------------------------------------------------------------------

@dataclass
class Crossing:
    index: int
    fraction: float
    x: float

    def at(self, values):
        """Value of another quantity at the crossing, interpolated alike."""
        values = np.asarray(values, dtype=float)
        if self.fraction == 0.0:
            return float(values[self.index])
        low, high = values[self.index - 1], values[self.index]
        return float(low + self.fraction * (high - low))


def first_crossing(x, y, level, falling=True):
    """First point where y passes level, linearly interpolated in x.

    index is the first sample on or beyond the level and fraction the
    position between index - 1 (0) and index (1).
    """
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    beyond = y <= level if falling else y >= level
    hits = np.flatnonzero(beyond)
    if len(hits) == 0:
        edge = "falls to" if falling else "rises to"
        raise MeasureError(f"curve never {edge} {level:.6g} within the sweep")
    index = int(hits[0])
    if index == 0:
        return Crossing(0, 0.0, float(x[0]))
    fraction = float((level - y[index - 1]) / (y[index] - y[index - 1]))
    return Crossing(index, fraction, float(x[index - 1] + fraction * (x[index] - x[index - 1])))


def worst(x, y, largest=True):
    """Extreme value of y and the x where it occurs (first one on a tie)."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if len(y) == 0:
        raise MeasureError("no points to pick a worst value from")
    index = int(np.argmax(y) if largest else np.argmin(y))
    return float(y[index]), float(x[index])


# ------------------------------------------------------------------------------
# CLI plumbing
# ------------------------------------------------------------------------------

class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise MeasureError(f"bad arguments: {message}")


def parse_pair(text, option):
    name, separator, value = text.partition("=")
    if not separator or not name or not value:
        raise MeasureError(f"{option} expects NAME=VALUE, got '{text}'")
    return name.strip(), value.strip()


def format_figures(figures):
    for name, value in figures.items():
        if value is None or not math.isfinite(value):
            raise MeasureError(f"{name} could not be computed ({value})")
    return "".join(f"{name} = {value:.6g}\n" for name, value in figures.items())


def run(measure, argv, prog):
    """Run one CLI: print every figure or, on failure, none."""
    try:
        text = format_figures(measure(argv))
    except (RawError, MeasureError) as error:
        print(f"{prog}: error: {error}", file=sys.stderr)
        return 1
    except (OSError, ValueError) as error:
        print(f"{prog}: error: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(text)
    return 0
