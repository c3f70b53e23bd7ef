# ------------------------------------------------------------------------------
# helpers.py  synthetic raw files and ngspice runs for the tests
# ------------------------------------------------------------------------------

import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

REPO = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
NGSPICE = shutil.which("ngspice") or "/usr/local/bin/ngspice"


# ------------------------------------------------------------------------------
# Raw files
# ------------------------------------------------------------------------------

def _kind(name):
    if name == "time":
        return "time"
    if name.startswith("i("):
        return "current"
    return "voltage"


def write_raw(path, vectors, plot_name="Transient Analysis"):
    """Write real vectors as an ngspice binary raw file, first one the scale."""
    names = list(vectors)
    columns = [np.asarray(vectors[name], dtype="<f8") for name in names]
    points = len(columns[0])
    header = [
        "Title: synthetic",
        "Date: Thu Jan  1 00:00:00  1970",
        "Command: ngspice-45",
        f"Plotname: {plot_name}",
        "Flags: real",
        f"No. Variables: {len(names)}",
        f"No. Points: {points}",
        "Variables:",
    ]
    header += [f"\t{index}\t{name}\t{_kind(name)}" for index, name in enumerate(names)]
    header.append("Binary:")
    with open(path, "wb") as handle:
        handle.write(("\n".join(header) + "\n").encode("ascii"))
        handle.write(np.column_stack(columns).astype("<f8").tobytes())
    return Path(path)


def time_grid(t_stop, step, seed=1):
    """Non-uniform time grid such as ngspice writes, about step apart."""
    rng = np.random.default_rng(seed)
    count = int(np.ceil(t_stop / step))
    grid = (np.arange(count + 1) + rng.uniform(-0.3, 0.3, count + 1)) * step
    grid[0] = 0.0
    grid[-1] = t_stop
    return np.sort(np.clip(grid, 0.0, t_stop))


def truncate(source, target):
    data = Path(source).read_bytes()
    Path(target).write_bytes(data[: len(data) // 2])
    return Path(target)


# ------------------------------------------------------------------------------
# ngspice
# ------------------------------------------------------------------------------

def run_deck(deck, directory):
    """Run a deck from tests/cases in batch mode inside directory."""
    if not Path(NGSPICE).exists():
        pytest.skip("ngspice is not installed")
    directory = Path(directory)
    (directory / ".spiceinit").write_text("set num_threads=1\n")
    shutil.copy(CASES / deck, directory / deck)
    result = subprocess.run([NGSPICE, "-b", deck], cwd=directory, capture_output=True,
                            text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    return directory


# ------------------------------------------------------------------------------
# CLIs
# ------------------------------------------------------------------------------

def run_module(module, *arguments):
    """Run one measure CLI as the benches do."""
    return subprocess.run([sys.executable, "-m", module, *map(str, arguments)], cwd=REPO,
                          capture_output=True, text=True, timeout=120)


def parse_figures(text):
    figures = {}
    for line in text.splitlines():
        name, separator, value = line.partition(" = ")
        assert separator, f"stray line on stdout: {line!r}"
        figures[name] = float(value)
    return figures


# ------------------------------------------------------------------------------
# Documents
# ------------------------------------------------------------------------------

def list_table_rows(lines):
    """Rows of an rst list-table, as lists of cells."""
    rows = []
    for line in lines:
        if line.startswith("   * - "):
            rows.append([line[7:]])
        elif line.startswith("     - "):
            rows[-1].append(line[7:])
        elif line == "     -":
            rows[-1].append("")
    return rows
