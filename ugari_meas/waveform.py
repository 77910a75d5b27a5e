"""Reading ngspice `wrdata` files and finding threshold crossings."""
import math
import os

import numpy as np

from . import MeasureError


class BadLine(Exception):
    """Raised by a read_lines parser for a line it refuses; its text says why."""


def read_lines(path, parse, garbled="not a line of the deck"):
    """The lines of a bench's text file, each parsed: [(line number, parse(words)), ...] for
    every non-blank line, in order. parse(words) may keep what it reads itself and return
    None. Raises MeasureError on a missing file, `PATH:N: GARBLED: 'line'` where parse raises
    ValueError, and `PATH:N: text` where it raises BadLine(text)."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    out = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words:
                continue
            try:
                out.append((number, parse(words)))
            except BadLine as bad:
                raise MeasureError(f"{path}:{number}: {bad}") from None
            except ValueError:
                raise MeasureError(f"{path}:{number}: {garbled}: {line.strip()[:60]!r}") from None
    return out


def read_rows(path, width=None):
    """The rows of a file of numbers (blank lines skipped): a list of (line number, [floats]).
    Raises MeasureError on a missing file, a line that is not numbers, or (where width is
    given) a row of another width."""
    def row(words):
        values = [float(word) for word in words]
        if width is not None and len(values) != width:
            raise BadLine(f"{len(values)} columns, expected {width}")
        return values
    return read_lines(path, row, "not a row of numbers")


def read_columns(path, names):
    """Read an ngspice `wrdata` file written as `wrdata FILE v(a) v(b) ...`.

    ngspice writes a time column before every vector, so a row holds 2*len(names) numbers:
    t a t b ... . Returns {"t": t, name: values, ...}. Raises MeasureError on a missing or
    empty file, a line that is not numbers, a row of the wrong width, or time that goes back.
    """
    rows = [values for _, values in read_rows(path, 2 * len(names))]
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: holds nan or inf")
    t = data[:, 0]
    if np.any(np.diff(t) < 0):
        raise MeasureError(f"{path}: time goes backwards")
    out = {"t": t}
    for k, name in enumerate(names):
        out[name] = data[:, 2 * k + 1]
    return out


def signal_arrays(t, d, what, least=3, rising=True):
    """t and d as float arrays, checked for a reader of one signal: equal 1-D arrays of `least`
    or more samples, finite, time rising (where `rising`; else never going back); MeasureError
    naming `what` otherwise."""
    t = np.asarray(t, dtype=float)
    d = np.asarray(d, dtype=float)
    if t.ndim != 1 or t.shape != d.shape or t.size < least:
        raise MeasureError(f"{what}: time and signal must be equal 1-D arrays of {least} or more samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(d))):
        raise MeasureError(f"{what}: the waveform holds nan or inf")
    if rising and np.any(np.diff(t) <= 0):
        raise MeasureError(f"{what}: time does not rise")
    if np.any(np.diff(t) < 0):
        raise MeasureError(f"{what}: time goes backwards")
    return t, d


def crossings(t, v, level, rising=True):
    """Times where v crosses level (rising or falling), by linear interpolation between samples."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float) - level
    if t.shape != v.shape or t.size < 2:
        raise MeasureError("crossings: time and value must be equal arrays of two or more samples")
    if rising:
        idx = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    else:
        idx = np.nonzero((v[:-1] > 0) & (v[1:] <= 0))[0]
    dv = v[idx + 1] - v[idx]
    frac = -v[idx] / np.where(dv == 0, 1.0, dv)
    return t[idx] + frac * (t[idx + 1] - t[idx])


def wrap_deg(x):
    """Wrap degrees into [-180, 180)."""
    return (np.asarray(x, dtype=float) + 180.0) % 360.0 - 180.0


def finite(name, value):
    if value is None or not math.isfinite(value):
        raise MeasureError(f"{name} is not a finite number")
    return value
