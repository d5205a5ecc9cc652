# ----------------------------------------------------------------------------
# base.py
# Readers of ngspice dumps and the checks every figure makes of its trace
# ----------------------------------------------------------------------------
"""Readers of ngspice dumps and the checks every figure makes of its trace."""

import math
import os

import numpy as np

RF_HZ = 2.4e9
LO_HZ = 2.5e9
IF_HZ = 100e6
WINDOW = 20e-9

# Uniform grid step: far below the 40 ps period of the 25 GHz harmonics.
GRID_STEP = 0.5e-12

# Window edges may miss the data by this share of the window (print rounding).
EDGE_SLACK = 1e-6


class MeasureError(Exception):
    """A figure cannot be measured from the given data."""


# Readers

def resolve(path):
    """A relative path is read from $SIGNOFF_DIR, else the current folder."""
    path = os.fspath(path)
    if os.path.isabs(path):
        return path
    base = os.environ.get("SIGNOFF_DIR") or os.getcwd()
    return os.path.join(base, path)


def read_lines(path):
    try:
        with open(resolve(path), encoding="utf-8") as handle:
            return handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise MeasureError(f"{path} is not a text file") from None


def read_wave(path, columns, scale="time"):
    """Return the scale (time, or v-sweep or frequency) and the named columns
    of an ngspice wrdata file."""
    lines = [(number, line.split()) for number, line in enumerate(read_lines(path), 1)]
    lines = [(number, fields) for number, fields in lines if fields]
    if not lines:
        raise MeasureError(f"{path}: empty file")

    header = lines[0][1]
    if header[0] != scale:
        raise MeasureError(f"{path}: header must start with '{scale}', found '{header[0]}'")
    if len(set(header)) != len(header):
        raise MeasureError(f"{path}: repeated column name in header")
    for name in columns:
        if name not in header:
            raise MeasureError(f"{path}: no column '{name}' (header: {' '.join(header)})")

    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(header):
            raise MeasureError(
                f"{path} line {number}: {len(fields)} values, header has {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path} line {number}: not a number row") from None
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than 2 data rows")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        row = int(np.argmax(~np.all(np.isfinite(data), axis=1)))
        raise MeasureError(f"{path}: NaN or infinite value in data row {row + 1}")
    time = data[:, 0]
    if not np.all(np.diff(time) > 0):
        row = int(np.argmax(np.diff(time) <= 0))
        raise MeasureError(f"{path}: {scale} not strictly increasing at data row {row + 2}")
    return time, {name: data[:, header.index(name)] for name in columns}


def read_values(path, keys=None):
    """Return the `name = value` lines of a file as a dict of floats."""
    values = {}
    for number, line in enumerate(read_lines(path), 1):
        text = line.strip()
        if not text or text.startswith(("#", "*")):
            continue
        name, equals, value = text.partition("=")
        name = name.strip()
        if not equals or not name or len(name.split()) != 1:
            raise MeasureError(f"{path} line {number}: not a 'name = value' line")
        try:
            number_value = float(value)
        except ValueError:
            raise MeasureError(f"{path} line {number}: value of '{name}' is not a number") from None
        if not math.isfinite(number_value):
            raise MeasureError(f"{path} line {number}: value of '{name}' is not finite")
        if name in values:
            raise MeasureError(f"{path} line {number}: '{name}' given twice")
        values[name] = number_value
    for key in keys or ():
        if key not in values:
            raise MeasureError(f"{path}: no value '{key}'")
    return values


# Trace and window checks

def check_trace(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise MeasureError("time and value must be 1-D arrays of one length")
    if len(t) < 2:
        raise MeasureError("fewer than 2 samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("NaN or infinite sample")
    if not np.all(np.diff(t) > 0):
        raise MeasureError("time not strictly increasing")
    return t, v


def check_window(t, t_start, window):
    if not (math.isfinite(t_start) and math.isfinite(window) and window > 0):
        raise MeasureError(f"bad window: start {t_start!r} s, length {window!r} s")
    slack = EDGE_SLACK * window
    if t_start < t[0] - slack or t_start + window > t[-1] + slack:
        raise MeasureError(
            f"window {t_start:.4g} s to {t_start + window:.4g} s is outside the data "
            f"({t[0]:.4g} s to {t[-1]:.4g} s)")


def window_samples(t, v, t_start, window):
    """Samples inside the window with interpolated end points."""
    t_end = t_start + window
    inside = (t > t_start) & (t < t_end)
    times = np.concatenate(([t_start], t[inside], [t_end]))
    values = np.concatenate(([np.interp(t_start, t, v)], v[inside], [np.interp(t_end, t, v)]))
    return times, values


def uniform_grid(t_start, window, count):
    """count instants spread evenly over [t_start, t_start + window)."""
    return t_start + window * np.arange(count) / count


def crossings(t, v, level, rising):
    """Times where v crosses level upward (rising) or downward, interpolated."""
    above = v > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = v[index], v[index + 1]
    return t[index] + (level - v0) / (v1 - v0) * (t[index + 1] - t[index])
