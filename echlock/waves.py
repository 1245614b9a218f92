import math
from pathlib import Path

import numpy as np


# WRDATA TABLES

def read_table(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns the columns by name, the scale (for example time) first.
    """
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    lines = [(number, line.split())
             for number, line in enumerate(path.read_text().splitlines(), start=1)]
    lines = [(number, fields) for number, fields in lines if fields]
    if not lines:
        raise ValueError(f"{path}: empty file")

    names = lines[0][1]
    if any(_is_number(name) for name in names):
        raise ValueError(f"{path}: first line is not a header of vector names")
    if len(set(names)) != len(names):
        # several scale columns mean wr_singlescale was not set
        raise ValueError(f"{path}: repeated column names {names}")
    if len(lines) < 2:
        raise ValueError(f"{path}: header but no rows")

    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(names):
            raise ValueError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number in {fields}") from None
        if not all(math.isfinite(value) for value in values):
            raise ValueError(f"{path}:{number}: non-finite value in {fields}")
        rows.append(values)

    data = np.array(rows, dtype=float)
    scale = data[:, 0]
    if np.any(np.diff(scale) <= 0):
        bad = lines[int(np.argmax(np.diff(scale) <= 0)) + 2][0]
        raise ValueError(f"{path}:{bad}: scale {names[0]} is not strictly increasing")
    return {name: data[:, column].copy() for column, name in enumerate(names)}


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


# EDGES

def crossings(t, v, level, edge="rise"):
    """Times where v crosses level, interpolated linearly between samples.

    A sample equal to the level counts as above it, so a waveform that only
    touches the level gives one rise and one fall at that sample.
    """
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")
    t = _vector(t, "t")
    v = _vector(v, "v")
    if t.size != v.size:
        raise ValueError(f"t has {t.size} samples and v has {v.size}")
    if np.any(np.diff(t) <= 0):
        raise ValueError("t is not strictly increasing")
    level = float(level)
    if not math.isfinite(level):
        raise ValueError("level is not finite")

    above = v >= level
    if edge == "rise":
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    t0, t1 = t[index], t[index + 1]
    v0, v1 = v[index], v[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def window_frequencies(edges, starts, stops):
    """Frequency of the edges in each window [start, stop), (count - 1) / (last - first)."""
    edges = _vector(edges, "edges")
    if np.any(np.diff(edges) <= 0):
        raise ValueError("edges are not strictly increasing")
    starts = np.atleast_1d(np.asarray(starts, dtype=float))
    stops = np.atleast_1d(np.asarray(stops, dtype=float))
    if starts.ndim != 1 or starts.shape != stops.shape or starts.size == 0:
        raise ValueError("starts and stops must be equal, non-empty 1-D lists")
    if not (np.all(np.isfinite(starts)) and np.all(np.isfinite(stops))):
        raise ValueError("window limits are not finite")
    if np.any(stops <= starts):
        raise ValueError("every window must end after it starts")

    first = np.searchsorted(edges, starts, side="left")
    last = np.searchsorted(edges, stops, side="left")
    count = last - first
    if np.any(count < 3):
        window = int(np.argmax(count < 3))
        raise ValueError(
            f"window {window} [{starts[window]:.6g}, {stops[window]:.6g}) "
            f"holds {count[window]} edges, needs 3")
    return (count - 1) / (edges[last - 1] - edges[first])


def mean_over(t, v, start, stop):
    """Time average of v over [start, stop]: trapezoids between the samples, both ends interpolated."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if not (t[0] <= start < stop <= t[-1]):
        raise ValueError(f"[{start:.4e}, {stop:.4e}] lies outside the record")
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, v)], v[inside], [np.interp(stop, t, v)]))
    return float(np.trapezoid(values, times)) / (stop - start)


def levels_at(t, v, instants, level):
    """1 where v is above level at each instant, else 0, interpolated between samples."""
    t = _vector(t, "t")
    v = _vector(v, "v")
    instants = _vector(instants, "instants")
    if t.shape != v.shape:
        raise ValueError("t and v differ in length")
    if np.any(np.diff(t) <= 0):
        raise ValueError("t is not strictly increasing")
    if instants.min() < t[0] or instants.max() > t[-1]:
        raise ValueError("an instant lies outside the record")
    return (np.interp(instants, t, v) > level).astype(int)


def _vector(values, name):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise ValueError(f"{name} must be a non-empty 1-D array")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{name} holds non-finite values")
    return values
