#!/usr/bin/env python3
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model.measure import MeasureError, find_vectors, read_table, read_wrdata, run_folder

DATA_FILE = "drivers.dat"
POWER_FILE = "drivers_power.dat"
TABLE_FILES = {"p": "probe_p.dat", "n": "probe_n.dat"}

THRESHOLD = 1e-6     # 1% of the 100 uA cell current
SETTLE = 30e-9       # the first cycle is left out
PULSES = 6
WINDOW = 1e-9        # each side of a changeover, or half the way to the next one
LEAST_SWING = 0.2    # V, a gate that moves less than this does not switch

# five whole cycles of the 40 MHz clocks, from the REF edge after the first cycle
POWER_START = 35e-9
POWER_PERIOD = 25e-9
POWER_CYCLES = 5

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
POWER_VECTORS = {
    "supply": ("v(vdd_drivers)", "vdd_drivers"),
    "current": ("i(vdd_drivers)",),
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


def gate_levels(vectors, gate):
    """Low and high level of a gate after the settling cycle.

    The gates swing between levels that follow P and N, so each gate's edges
    are timed at its own mid level and not at VDD/2.
    """
    settled = vectors[gate][vectors["time"] >= SETTLE]
    if len(settled) == 0:
        raise MeasureError(f"{gate}: no samples after {SETTLE * 1e9:g} ns")
    low, high = float(np.min(settled)), float(np.max(settled))
    if high - low < LEAST_SWING:
        raise MeasureError(f"{gate} swings {(high - low) * 1e3:.4g} mV, less than {LEAST_SWING * 1e3:g} mV")
    return low, high


def gate_edges(vectors, gate):
    """Rising and falling mid-level crossings of a gate after the settling cycle."""
    time = vectors["time"]
    low, high = gate_levels(vectors, gate)
    middle = (low + high) / 2
    rises = crossings(time, vectors[gate], middle, True)
    falls = crossings(time, vectors[gate], middle, False)
    rises = rises[rises >= SETTLE]
    falls = falls[falls >= SETTLE]
    if len(rises) != PULSES or len(falls) != PULSES:
        raise MeasureError(f"{gate} crosses its mid level {len(rises) + len(falls)} times after "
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


def changeovers(vectors):
    """Every hand-over of both pairs, in time order within each pair."""
    edges = {gate: gate_edges(vectors, gate) for gate in SWITCHES}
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


def plateaus(vectors, gate):
    """Resting low and high level of a gate, time-weighted medians of each half of its range."""
    time = vectors["time"]
    low, high = gate_levels(vectors, gate)
    middle = (low + high) / 2
    inside = time >= SETTLE
    values = vectors[gate][inside]
    weights = np.gradient(time[inside])
    levels = []
    for half in (values < middle, values >= middle):
        order = np.argsort(values[half])
        cumulative = np.cumsum(weights[half][order])
        levels.append(float(values[half][order][np.searchsorted(cumulative, cumulative[-1] / 2)]))
    return levels


def ten_ninety(vectors, gate):
    """Slowest 10-90% edge of a gate, of its own resting swing, after the settling cycle.

    The level of a reduced-swing gate ripples after each edge and may cross the
    10% and 90% lines again, so each edge is taken from the last crossing of its
    first line before its mid-level crossing to the first crossing of its second
    line after it.
    """
    time = vectors["time"]
    low, high = plateaus(vectors, gate)
    rises, falls = gate_edges(vectors, gate)
    slowest = 0.0
    for rising, middles in ((True, rises), (False, falls)):
        first, second = (0.1, 0.9) if rising else (0.9, 0.1)
        start = crossings(time, vectors[gate], low + first * (high - low), rising)
        stop = crossings(time, vectors[gate], low + second * (high - low), rising)
        before = np.searchsorted(start, middles) - 1
        after = np.searchsorted(stop, middles)
        if np.any(before < 0) or np.any(after >= len(stop)):
            raise MeasureError(f"{gate}: an edge does not pass both its 10% and 90% levels")
        slowest = max(slowest, np.max(stop[after] - start[before]))
    return slowest


def supply_power(vectors):
    """Mean power drawn from the supply over whole clock cycles."""
    time = vectors["time"]
    start, stop = POWER_START, POWER_START + POWER_CYCLES * POWER_PERIOD
    if time[0] > start or time[-1] < stop:
        raise MeasureError(f"the supply current covers {time[0] * 1e9:.4g} to {time[-1] * 1e9:.4g} ns, "
                           f"not {start * 1e9:.4g} to {stop * 1e9:.4g} ns")
    grid = np.union1d(time[(time > start) & (time < stop)], [start, stop])
    # The current of a voltage source flows into its positive terminal.
    power = -np.interp(grid, time, vectors["supply"]) * np.interp(grid, time, vectors["current"])
    return float(np.sum((power[1:] + power[:-1]) / 2 * np.diff(grid)) / (stop - start))


def figures(vectors, tables):
    results = {"p": [], "n": []}
    excursion = {"p": 0.0, "n": 0.0}
    for change in changeovers(vectors):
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
        "edge_ps": max(ten_ninety(vectors, gate) for gate in SWITCHES) * 1e12,
        "p_off_v": min(gate_levels(vectors, gate)[1] for gate in ("su_b", "si_b")),
        "n_off_v": max(gate_levels(vectors, gate)[0] for gate in ("sd", "si")),
    }


def main():
    try:
        folder = run_folder()
        path = folder / DATA_FILE
        vectors = find_vectors(read_wrdata(path), path, VECTORS)
        tables = {kind: read_switch_table(folder / name, kind) for kind, name in TABLE_FILES.items()}
        results = figures(vectors, tables)
        path = folder / POWER_FILE
        results["power_uw"] = supply_power(find_vectors(read_wrdata(path), path, POWER_VECTORS)) * 1e6
    except MeasureError as error:
        print(f"drivers_post: {error}", file=sys.stderr)
        return 1

    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
