"""Reading the tables that the benches write with ngspice's wrdata."""

import math
from pathlib import Path

import numpy as np


class WaveError(ValueError):
    """A table is missing, empty or unreadable."""


def number(text, what, error=WaveError):
    """text as a finite float, or error naming what."""
    try:
        value = float(text)
    except ValueError:
        raise error(f"unreadable {what}: {text}") from None
    if not math.isfinite(value):
        raise error(f"{what} is not finite: {text}")
    return value


def read_table(path, columns=None):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict of numpy arrays keyed by the header names. A complex
    vector comes as two columns of the same name and is joined into one
    complex array.
    """
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"no table {path.name}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise WaveError(f"{path.name} holds no data")
    header = lines[0]
    try:
        rows = np.array([[float(x) for x in line] for line in lines[1:]])
    except ValueError as error:
        raise WaveError(f"{path.name}: unreadable number ({error})") from None
    if rows.ndim != 2 or not np.all(np.isfinite(rows)):
        raise WaveError(f"{path.name}: ragged or non-finite rows")

    # a complex vector is written as two columns under one repeated name
    names = [header[0]]
    pairs = []
    index = 1
    while index < len(header):
        complex_column = index + 1 < len(header) and header[index + 1] == header[index]
        names.append(header[index])
        pairs.append(complex_column)
        index += 2 if complex_column else 1
    if rows.shape[1] != len(header):
        raise WaveError(f"{path.name}: {rows.shape[1]} columns for {len(header)} names")

    table = {names[0]: rows[:, 0]}
    column = 1
    for name, complex_column in zip(names[1:], pairs):
        if complex_column:
            table[name] = rows[:, column] + 1j * rows[:, column + 1]
            column += 2
        else:
            table[name] = rows[:, column]
            column += 1
    for name in columns or ():
        if name not in table:
            raise WaveError(f"{path.name} has no column {name}")
    return table


def crossings(t, v, level, rising=True):
    """Times at which v crosses level in the given direction, linearly interpolated."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float) - level
    if rising:
        index = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    else:
        index = np.nonzero((v[:-1] > 0) & (v[1:] <= 0))[0]
    fraction = -v[index] / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def value_at(t, v, when):
    """v at time when, linearly interpolated; when must lie inside the record."""
    t = np.asarray(t, dtype=float)
    if not t[0] <= when <= t[-1] or math.isnan(when):
        raise WaveError(f"time {when:g} s is outside the record")
    return float(np.interp(when, t, v))
