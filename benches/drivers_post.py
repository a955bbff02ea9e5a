#!/usr/bin/env python3
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model.measure import MeasureError, find_vectors, read_table, read_wrdata, run_folder

DATA_FILE = "drivers.dat"
TABLE_FILES = {"p": "probe_p.dat", "n": "probe_n.dat"}

THRESHOLD = 1e-6     # 1% of the 100 uA cell current
SETTLE = 30e-9       # the first cycle is left out
PULSES = 6
WINDOW = 1e-9        # each side of a changeover, or half the way to the next one

# header spellings ngspice may use
VECTORS = {
    "vdd": ("v(vdd)", "vdd"),
    "su_b": ("v(xdut.xopen.su_b)",),
    "si_b": ("v(xdut.xopen.si_b)",),
    "sd": ("v(xdut.xopen.sd)",),
    "si": ("v(xdut.xopen.si)",),
    "p": ("v(xdut.xopen.xcore.p)",),
    "n": ("v(xdut.xopen.xcore.n)",),
    "out": ("v(out)", "out"),
    "idle": ("v(xdut.idle)",),
}
TABLE_COLUMNS = {
    "p": ("v(pg)", "v(ps)", "v(pd)", "i(vpd)"),
    "n": ("v(ng)", "v(ns)", "v(nd)", "i(vnd)"),
}


# SWITCH TABLES

@dataclass
class SwitchTable:
    """Forward channel current of a switch on a grid of gate and source voltage, drain fixed."""
    gate: np.ndarray
    source: np.ndarray
    drain: float
    current: np.ndarray     # [source, gate]

    def __call__(self, gate, source, drain):
        """Current at the given terminal voltages.

        All three terminals are shifted together so that the drain sits at the
        table's drain voltage, which leaves out only the body effect of that shift.
        """
        shift = self.drain - np.asarray(drain, dtype=float)
        gate = np.asarray(gate, dtype=float) + shift
        source = np.asarray(source, dtype=float) + shift
        for name, values, grid in (("gate", gate, self.gate), ("source", source, self.source)):
            if np.any(values < grid[0]) or np.any(values > grid[-1]):
                raise MeasureError(
                    f"{name} voltage {values.min():.4g} to {values.max():.4g} V lies outside the switch "
                    f"table ({grid[0]:.4g} to {grid[-1]:.4g} V)")
        return bilinear(self.source, self.gate, self.current, source, gate)


def bilinear(rows, columns, values, row_at, column_at):
    i = np.clip(np.searchsorted(rows, row_at, side="right") - 1, 0, len(rows) - 2)
    j = np.clip(np.searchsorted(columns, column_at, side="right") - 1, 0, len(columns) - 2)
    u = (row_at - rows[i]) / (rows[i + 1] - rows[i])
    v = (column_at - columns[j]) / (columns[j + 1] - columns[j])
    return ((1 - u) * (1 - v) * values[i, j] + (1 - u) * v * values[i, j + 1]
            + u * (1 - v) * values[i + 1, j] + u * v * values[i + 1, j + 1])


def read_switch_table(path, kind):
    """A switch table from a dc sweep of gate (inner) and source (outer) at one drain voltage."""
    table = read_table(path)
    names = {name.lower(): name for name in table}
    missing = [column for column in TABLE_COLUMNS[kind] if column not in names]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)}")
    gate, source, drain, current = (table[names[column]] for column in TABLE_COLUMNS[kind])

    gates = np.unique(gate)
    sources = np.unique(source)
    if len(gates) < 2 or len(sources) < 2 or len(gate) != len(gates) * len(sources):
        raise MeasureError(f"{path}: {len(gate)} rows do not fill a grid of {len(gates)} gate "
                           f"and {len(sources)} source voltages")
    if np.ptp(drain) > 1e-9:
        raise MeasureError(f"{path}: the drain voltage is not fixed")
    order = np.lexsort((gate, source))
    if not (np.array_equal(gate[order], np.tile(gates, len(sources)))
            and np.array_equal(source[order], np.repeat(sources, len(gates)))):
        raise MeasureError(f"{path}: rows do not form a regular grid")

    # The PMOS probe's current leaves through its drain source, the NMOS probe's enters it.
    forward = current if kind == "p" else -current
    return SwitchTable(gates, sources, float(drain[0]), forward[order].reshape(len(sources), len(gates)))


# WAVEFORMS


def crossings(time, values, level, rising):
    """Instants at which values cross level in one direction, by linear interpolation."""
    above = values > level
    index = np.flatnonzero(above[1:] != above[:-1])
    index = index[above[index + 1] == rising]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def gate_edges(vectors, gate, half):
    """Rising and falling VDD/2 crossings of a gate after the settling cycle."""
    time = vectors["time"]
    rises = crossings(time, vectors[gate], half, True)
    falls = crossings(time, vectors[gate], half, False)
    rises = rises[rises >= SETTLE]
    falls = falls[falls >= SETTLE]
    if len(rises) != PULSES or len(falls) != PULSES:
        raise MeasureError(f"{gate} crosses VDD/2 {len(rises) + len(falls)} times after "
                           f"{SETTLE * 1e9:g} ns, not twice in each of {PULSES} cycles")
    return rises, falls


# HAND-OVER

@dataclass
class Changeover:
    pair: str           # "p" or "n"
    name: str
    centre: float
    on: str             # gate of the switch that turns on
    off: str            # gate of the switch that turns off
    start: float = 0.0
    stop: float = 0.0


SWITCHES = {
    # gate: (table, drain vector, source node)
    "su_b": ("p", "out", "p"),
    "si_b": ("p", "idle", "p"),
    "sd": ("n", "out", "n"),
    "si": ("n", "idle", "n"),
}


def changeovers(vectors, half):
    """Every hand-over of both pairs, in time order within each pair."""
    edges = {gate: gate_edges(vectors, gate, half) for gate in SWITCHES}
    found = []
    for k in range(PULSES):
        found += [
            Changeover("p", f"UP rise {k + 1}", (edges["su_b"][1][k] + edges["si_b"][0][k]) / 2, "su_b", "si_b"),
            Changeover("p", f"UP fall {k + 1}", (edges["si_b"][1][k] + edges["su_b"][0][k]) / 2, "si_b", "su_b"),
            Changeover("n", f"DN rise {k + 1}", (edges["sd"][0][k] + edges["si"][1][k]) / 2, "sd", "si"),
            Changeover("n", f"DN fall {k + 1}", (edges["si"][0][k] + edges["sd"][1][k]) / 2, "si", "sd"),
        ]

    # A pulse as short as the reset delay puts two changeovers of a pair
    # within 1 ns, so each window ends half way to its neighbour.
    for pair in ("p", "n"):
        own = sorted((change for change in found if change.pair == pair), key=lambda change: change.centre)
        for k, change in enumerate(own):
            change.start = change.centre - WINDOW
            change.stop = change.centre + WINDOW
            if k > 0:
                change.start = max(change.start, (own[k - 1].centre + change.centre) / 2)
            if k < len(own) - 1:
                change.stop = min(change.stop, (change.centre + own[k + 1].centre) / 2)
    return found


def switch_current(vectors, tables, gate, inside):
    kind, drain, source = SWITCHES[gate]
    return tables[kind](vectors[gate][inside], vectors[source][inside], vectors[drain][inside])


def overlap(vectors, tables, change):
    """Time both switches carry more than THRESHOLD, negative for a break, and the node's excursion."""
    time = vectors["time"]
    inside = (time >= change.start) & (time <= change.stop)
    if np.count_nonzero(inside) < 3:
        raise MeasureError(f"{change.name}: too few samples around the changeover")
    span = time[inside]
    on = switch_current(vectors, tables, change.on, inside)
    off = switch_current(vectors, tables, change.off, inside)
    if not (on[0] < THRESHOLD < on[-1] and off[-1] < THRESHOLD < off[0]):
        raise MeasureError(f"{change.name}: the switches do not hand over between "
                           f"{change.start * 1e9:.4g} and {change.stop * 1e9:.4g} ns")

    make = crossings(span, on, THRESHOLD, True)[0]
    release = crossings(span, off, THRESHOLD, False)[-1]
    node = vectors[change.pair][inside]
    return release - make, np.max(np.abs(node - node[0]))


def ten_ninety(vectors, gate, supply):
    """Slowest 10-90% edge of a gate after the settling cycle."""
    time = vectors["time"]
    slowest = 0.0
    for rising in (True, False):
        first, second = (0.1, 0.9) if rising else (0.9, 0.1)
        start = crossings(time, vectors[gate], first * supply, rising)
        stop = crossings(time, vectors[gate], second * supply, rising)
        start, stop = start[start >= SETTLE], stop[stop >= SETTLE]
        if len(start) != len(stop):
            raise MeasureError(f"{gate}: edges at 10% and 90% do not pair up")
        slowest = max(slowest, np.max(stop - start))
    return slowest


def figures(vectors, tables):
    supply = vectors["vdd"][0]
    half = supply / 2
    results = {"p": [], "n": []}
    excursion = {"p": 0.0, "n": 0.0}
    for change in changeovers(vectors, half):
        time, swing = overlap(vectors, tables, change)
        results[change.pair].append(time)
        excursion[change.pair] = max(excursion[change.pair], swing)

    p, n = np.array(results["p"]), np.array(results["n"])
    return {
        "p_overlap_min_ps": p.min() * 1e12,
        "p_overlap_max_ps": p.max() * 1e12,
        "n_overlap_min_ps": n.min() * 1e12,
        "n_overlap_max_ps": n.max() * 1e12,
        "pn_difference_ps": np.max(np.abs(p - n)) * 1e12,
        "p_excursion_mv": excursion["p"] * 1e3,
        "n_excursion_mv": excursion["n"] * 1e3,
        "edge_ps": max(ten_ninety(vectors, gate, supply) for gate in SWITCHES) * 1e12,
    }


def main():
    try:
        folder = run_folder()
        path = folder / DATA_FILE
        vectors = find_vectors(read_wrdata(path), path, VECTORS)
        tables = {kind: read_switch_table(folder / name, kind) for kind, name in TABLE_FILES.items()}
        results = figures(vectors, tables)
    except MeasureError as error:
        print(f"drivers_post: {error}", file=sys.stderr)
        return 1

    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
