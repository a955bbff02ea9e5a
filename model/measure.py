import os
import sys
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


def run_folder():
    """The bench's run folder, from signoff's SIGNOFF_DIR or the first argument."""
    folder = os.environ.get("SIGNOFF_DIR") or (sys.argv[1] if len(sys.argv) > 1 else "")
    if not folder:
        raise MeasureError("no run folder: set SIGNOFF_DIR or give the folder as the first argument")
    return Path(folder)


# FILES

def read_table(path):
    """Columns of a whitespace-separated file whose first line names them."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: file not found")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: file is empty")

    names = lines[0].split()
    if len(names) < 2:
        raise MeasureError(f"{path}: header names fewer than two columns")
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: header repeats a column name")
    if len(lines) < 2:
        raise MeasureError(f"{path}: no data rows")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(
                f"{path}, line {number}: {len(fields)} fields where the header has {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}, line {number}: not a number: {line.strip()!r}") from None
        if not all(np.isfinite(values)):
            raise MeasureError(f"{path}, line {number}: value is not finite: {line.strip()!r}")
        rows.append(values)

    data = np.array(rows)
    return {name: data[:, column] for column, name in enumerate(names)}


def read_wrdata(path):
    """Vectors of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    table = read_table(path)
    scale_name = next(iter(table))
    # ngspice writes a breakpoint's instant twice, so equal neighbours are kept.
    if np.any(np.diff(table[scale_name]) < 0):
        raise MeasureError(f"{path}: column {scale_name!r} decreases")
    return table


def find_vectors(table, path, spellings):
    """The scale as "time" and each named vector, by the first of its spellings that the table holds."""
    names = {name.lower(): name for name in table}
    vectors = {"time": table[next(iter(table))]}
    for key, choices in spellings.items():
        found = [names[choice] for choice in choices if choice in names]
        if not found:
            raise MeasureError(f"{path}: no vector {choices[0]} among {', '.join(table)}")
        vectors[key] = table[found[0]]
    return vectors


# CHECKS

def _vector(values, what):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1:
        raise MeasureError(f"{what} must be one-dimensional")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{what} holds a value that is not finite")
    return array


def _increasing(values, what):
    if not np.all(np.diff(values) > 0):
        raise MeasureError(f"{what} is not strictly increasing")


def _not_decreasing(values, what):
    if np.any(np.diff(values) < 0):
        raise MeasureError(f"{what} decreases")


# INTEGRALS

def cumulative_integral(time, values, at):
    """Integral of a piecewise linear waveform from time[0] to each instant in at."""
    time = _vector(time, "time")
    values = _vector(values, "waveform")
    at = _vector(at, "integration limits")
    if len(time) != len(values):
        raise MeasureError(f"time has {len(time)} samples and the waveform {len(values)}")
    if len(time) < 2:
        raise MeasureError("waveform needs at least two samples")
    _not_decreasing(time, "time")
    if np.any(at < time[0]) or np.any(at > time[-1]):
        raise MeasureError(
            f"integration limits {at.min():.6g} to {at.max():.6g} s lie outside the waveform "
            f"({time[0]:.6g} to {time[-1]:.6g} s)")

    steps = np.diff(time) * (values[1:] + values[:-1]) / 2
    running = np.concatenate(([0.0], np.cumsum(steps)))

    index = np.clip(np.searchsorted(time, at, side="right") - 1, 0, len(time) - 2)
    start = time[index]
    level = np.interp(at, time, values)
    return running[index] + (at - start) * (values[index] + level) / 2


def _window_edges(edges):
    edges = _vector(edges, "window edges")
    if len(edges) < 2:
        raise MeasureError("window edges need at least two instants")
    _increasing(edges, "window edges")
    return edges


def cycle_charges(time, current, edges):
    """Charge in each window [edges[k], edges[k+1]) by the trapezoid rule."""
    edges = _window_edges(edges)
    return np.diff(cumulative_integral(time, current, edges))


def window_averages(time, values, edges):
    """Time average of a waveform in each window [edges[k], edges[k+1])."""
    edges = _window_edges(edges)
    return np.diff(cumulative_integral(time, values, edges)) / np.diff(edges)


def time_average(time, values, start, stop):
    """Mean of a waveform over [start, stop], weighted by time rather than by sample."""
    if not stop > start:
        raise MeasureError(f"averaging span {start:.6g} to {stop:.6g} s is empty")
    first, last = cumulative_integral(time, values, [start, stop])
    return (last - first) / (stop - start)


# LINEARITY

def _line(x, y, what):
    x = _vector(x, f"{what} phase")
    y = _vector(y, f"{what} charge")
    if len(x) != len(y):
        raise MeasureError(f"{what}: {len(x)} phases and {len(y)} charges")
    if len(np.unique(x)) < 2:
        raise MeasureError(f"{what}: a line needs two distinct phases")
    slope, intercept = np.polyfit(x, y, 1)
    return slope, intercept


def best_line_inl(phase, charge, full_scale):
    """Largest deviation from the least-squares line in % of full scale, slope and intercept."""
    if not np.isfinite(full_scale) or full_scale <= 0:
        raise MeasureError(f"full scale must be positive, got {full_scale!r}")
    slope, intercept = _line(phase, charge, "best line")
    deviation = np.asarray(charge, dtype=float) - (slope * np.asarray(phase, dtype=float) + intercept)
    return 100 * np.max(np.abs(deviation)) / full_scale, slope, intercept


def half_slopes(phase, charge):
    """Slopes of lines fitted to phase <= 0 and to phase >= 0."""
    phase = _vector(phase, "phase")
    charge = _vector(charge, "charge")
    if len(phase) != len(charge):
        raise MeasureError(f"{len(phase)} phases and {len(charge)} charges")
    negative = phase <= 0
    positive = phase >= 0
    slope_negative, _ = _line(phase[negative], charge[negative], "negative half")
    slope_positive, _ = _line(phase[positive], charge[positive], "positive half")
    return slope_negative, slope_positive


# EXTREMES

def largest_magnitude(values):
    """The value of largest magnitude, with its sign."""
    values = _vector(values, "values")
    if len(values) == 0:
        raise MeasureError("no values to pick from")
    return values[np.argmax(np.abs(values))]
