# ==============================================================
# waves.py   Waveform loading, crossings and sampling
# ==============================================================

import math
import os
from pathlib import Path

import numpy as np


class WaveError(Exception):
    """A waveform that cannot be read or a figure that cannot be decided."""


# --------------------------------------------------------------
# Paths and supply
# --------------------------------------------------------------

def resolve(path):
    """Absolute path, relative ones taken from $SIGNOFF_DIR or the current folder."""
    path = Path(path)
    if path.is_absolute():
        return path
    base = os.environ.get("SIGNOFF_DIR") or os.getcwd()
    return Path(base) / path


def supply(vdd=None):
    """VDD from the argument, else from $SIGNOFF_VDD."""
    text = vdd if vdd is not None else os.environ.get("SIGNOFF_VDD")
    if text is None or str(text).strip() == "":
        raise WaveError("no supply voltage: give --vdd or set SIGNOFF_VDD")
    try:
        value = float(text)
    except ValueError:
        raise WaveError(f"supply voltage {text!r} is not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise WaveError(f"supply voltage {text!r} is not a positive number")
    return value


# --------------------------------------------------------------
# Loading
# --------------------------------------------------------------

class Waves:
    """Columns of one wrdata file, named by position."""

    def __init__(self, path, names, data):
        self.path    = path
        self.names   = list(names)
        self.time    = data[:, 0]
        self.columns = {name: data[:, index] for index, name in enumerate(names)}

    def __getitem__(self, name):
        return self.columns[name]

    def __contains__(self, name):
        return name in self.columns


def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


def load(path, names):
    """Read a wrdata file whose columns must be exactly `names`, time first."""
    path = resolve(path)
    if not path.is_file():
        raise WaveError(f"{path}: no such file")
    lines = path.read_text(errors="replace").splitlines()
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise WaveError(f"{path}: empty file")

    header = lines[0].split()
    if not header or all(_is_number(token) for token in header):
        raise WaveError(f"{path}: line 1 is not a header of vector names")
    if len(header) != len(names):
        raise WaveError(f"{path}: {len(header)} columns ({' '.join(header)}), "
                        f"expected {len(names)} ({' '.join(names)})")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        tokens = line.split()
        if len(tokens) != len(names):
            raise WaveError(f"{path}: line {number} has {len(tokens)} fields, "
                            f"expected {len(names)}")
        try:
            row = [float(token) for token in tokens]
        except ValueError:
            raise WaveError(f"{path}: line {number} is not numeric: {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise WaveError(f"{path}: line {number} holds NaN or infinity")
        rows.append(row)
    if len(rows) < 2:
        raise WaveError(f"{path}: fewer than two rows of data")

    data = np.array(rows, dtype=float)
    steps = np.diff(data[:, 0])
    if np.any(steps <= 0):
        bad = int(np.argmax(steps <= 0)) + 3
        raise WaveError(f"{path}: time does not increase at line {bad}")
    return Waves(path, names, data)


# --------------------------------------------------------------
# Crossings and sampling
# --------------------------------------------------------------

def crossings(time, values, level, edge="any"):
    """Times where `values` crosses `level`, linearly interpolated.

    A sample at or above the level counts as high. `edge` is rise, fall or any.
    """
    if edge not in ("rise", "fall", "any"):
        raise ValueError(f"unknown edge {edge!r}")
    high = values >= level
    rise = ~high[:-1] & high[1:]
    fall = high[:-1] & ~high[1:]
    chosen = {"rise": rise, "fall": fall, "any": rise | fall}[edge]
    index = np.nonzero(chosen)[0]
    v0, v1 = values[index], values[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) / (v1 - v0) * (t1 - t0)


def first_crossing(time, values, level, edge, after=None):
    """First crossing at or after `after`, or None."""
    found = crossings(time, values, level, edge)
    if after is not None:
        found = found[found >= after]
    return float(found[0]) if found.size else None


def sample(time, values, at):
    """Value at time `at`, linearly interpolated."""
    return float(np.interp(at, time, values))


def span(time, values, start, stop):
    """Samples over [start, stop], with both ends interpolated."""
    inside = (time > start) & (time < stop)
    return np.concatenate(([sample(time, values, start)],
                           values[inside],
                           [sample(time, values, stop)]))
