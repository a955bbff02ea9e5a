#!/usr/bin/env python3
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model.measure import MeasureError, cycle_charges, find_vectors, read_wrdata, run_folder

DATA_FILE = "recovery.dat"
CYCLES = 4

# header spellings ngspice may use
VECTORS = {
    "meter": ("i(vmeter)", "vmeter#branch"),
    "ref": ("v(ref)", "ref"),
}


def rising_edges(time, clock):
    """Instants where the clock rises through half its swing, interpolated."""
    time = np.asarray(time, dtype=float)
    clock = np.asarray(clock, dtype=float)
    swing = clock.max() - clock.min()
    if not swing > 0:
        raise MeasureError("the reference clock never switches")
    level = clock.min() + swing / 2
    above = clock >= level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    edges = []
    for k in index:
        if time[k + 1] == time[k]:
            edges.append(time[k])
            continue
        fraction = (level - clock[k]) / (clock[k + 1] - clock[k])
        edges.append(time[k] + fraction * (time[k + 1] - time[k]))
    return np.array(edges)


def cycle_windows(time, edges, count):
    """Edges of count contiguous windows, each centred on a reference edge."""
    if len(edges) < 2:
        raise MeasureError(f"{len(edges)} reference edges, a period needs two")
    periods = np.diff(edges)
    period = periods.mean()
    if np.any(np.abs(periods - period) > 0.01 * period):
        raise MeasureError("reference edges are not evenly spaced")
    starts = edges - period / 2
    inside = (starts >= time[0]) & (edges + period / 2 <= time[-1])
    starts = starts[inside]
    if len(starts) < count:
        raise MeasureError(f"{len(starts)} whole cycles in the waveform, {count} needed")
    return np.append(starts[:count], starts[count - 1] + period)


def figures(vectors, count=CYCLES):
    """Down charge of the first cycle and the least and largest of the first count cycles, in fC."""
    edges = rising_edges(vectors["time"], vectors["ref"])
    windows = cycle_windows(vectors["time"], edges, count)
    down = -cycle_charges(vectors["time"], vectors["meter"], windows) * 1e15
    return {
        "down_first_fc": down[0],
        "down_min_fc": down.min(),
        "down_max_fc": down.max(),
    }


def main():
    folder = run_folder()
    path = folder / DATA_FILE
    vectors = find_vectors(read_wrdata(path), path, VECTORS)
    for name, value in figures(vectors).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"recovery_post: {error}", file=sys.stderr)
        sys.exit(1)
