# ------------------------------------------------------------------------------
# raw.py  ngspice raw file reader
# ------------------------------------------------------------------------------

import logging
from pathlib import Path

import numpy as np


class RawError(Exception):
    pass


class RawData(dict):
    """Vectors of one plot, keyed by lower-case ngspice name."""

    def __init__(self, path, plot_name, vectors):
        super().__init__(vectors)
        self.path = Path(path)
        self.plot_name = plot_name

    def __missing__(self, name):
        known = ", ".join(sorted(self))
        raise RawError(f"{self.path}: no vector '{name}' in plot '{self.plot_name}' (has {known})")


# ------------------------------------------------------------------------------
# Reader
# ------------------------------------------------------------------------------

def _load_plots(path):
    from spicelib import RawRead

    # spicelib logs its own complaints before raising, so keep it quiet here
    # and report one line through RawError instead.
    logging.getLogger("spicelib").setLevel(logging.CRITICAL)

    raw = RawRead(path, dialect="ngspice", verbose=False)
    plots = list(raw.plots)

    # Data is read lazily by spicelib. Read every plot now so that a file cut
    # short in any plot is rejected, not only when the last one is used.
    for plot in plots:
        plot.read_trace_data(plot.get_trace_names())

    # spicelib drops a plot whose header was cut off without a word, which
    # would make an earlier plot look like the last one.
    headers = path.read_bytes().count(b"Plotname:")
    if headers > len(plots):
        raise RawError(f"{path}: plot {len(plots) + 1} of {headers} is incomplete")
    return plots


def _select(plots, plot, path):
    if plot is None:
        return plots[-1]
    if isinstance(plot, int):
        try:
            return plots[plot]
        except IndexError:
            raise RawError(f"{path}: no plot {plot} (file holds {len(plots)})") from None
    for candidate in plots:
        if candidate.get_plot_name().strip().lower() == str(plot).strip().lower():
            return candidate
    names = ", ".join(candidate.get_plot_name() for candidate in plots)
    raise RawError(f"{path}: no plot named '{plot}' (has {names})")


def read_raw(path, plot=None):
    """Return the vectors of one plot of an ngspice raw file.

    plot is an index into the plots of the file or a plot name such as
    'Transient Analysis'. The last plot is taken by default. The scale
    vector (time, frequency) is returned real even in a complex plot.
    """
    path = Path(path)
    if not path.is_file():
        raise RawError(f"{path}: no such raw file")
    if path.stat().st_size == 0:
        raise RawError(f"{path}: raw file is empty")

    try:
        plots = _load_plots(path)
    except RawError:
        raise
    except Exception as error:
        detail = str(error).strip().splitlines()[0] if str(error).strip() else type(error).__name__
        raise RawError(f"{path}: unreadable raw file ({detail})") from error
    if not plots:
        raise RawError(f"{path}: raw file holds no complete plot")

    selected = _select(plots, plot, path)
    names = selected.get_trace_names()
    vectors = {}
    try:
        for index, name in enumerate(names):
            wave = np.asarray(selected.get_wave(name))
            if index == 0 and np.iscomplexobj(wave) and not np.any(wave.imag):
                wave = wave.real
            vectors[name.lower()] = np.array(wave)
    except Exception as error:
        raise RawError(f"{path}: unreadable raw file ({error})") from error

    plot_name = selected.get_plot_name()
    if not vectors or min(len(wave) for wave in vectors.values()) == 0:
        raise RawError(f"{path}: plot '{plot_name}' holds no points")
    for name, wave in vectors.items():
        if not np.all(np.isfinite(wave)):
            raise RawError(f"{path}: vector '{name}' holds non-finite values")
    return RawData(path, plot_name, vectors)
