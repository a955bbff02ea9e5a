#!/usr/bin/env python3
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import acquisition_sequence as seq
from model.measure import MeasureError, cycle_charges, find_vectors, read_wrdata, run_folder

DATA_FILE = "acquisition.dat"

# header spellings ngspice may use
VECTORS = {
    "meter": ("i(vmeter)", "vmeter#branch"),
    "idle": ("idle", "v(idle)"),
    "out": ("v(out)", "out"),
}

# The steady zero-error charge is a straight line through these zero-error
# cycles, counted from the first, carried back to the first one. The line takes
# out the slow return of OUT through the loop filter and the OTA's sense filter,
# which would otherwise be counted as settling of IDLE.
STEADY_CYCLES = range(4, seq.ZERO_CYCLES)


def idle_error(vectors, start, stop):
    """Most negative and most positive IDLE - OUT between start and stop, in V."""
    time = vectors["time"]
    if time[0] > start or time[-1] < stop:
        raise MeasureError(f"waveform spans {time[0]:.6g} to {time[-1]:.6g} s, "
                           f"not {start:.6g} to {stop:.6g} s")
    inside = (time >= start) & (time <= stop)
    difference = vectors["idle"][inside] - vectors["out"][inside]
    return difference.min(), difference.max()


def settling(charges):
    """First zero-error charge less the steady one, and the steady one, in C."""
    charges = np.asarray(charges, dtype=float)
    if len(charges) != seq.ZERO_CYCLES:
        raise MeasureError(f"{len(charges)} zero-error charges where the sequence has {seq.ZERO_CYCLES}")
    index = np.array(STEADY_CYCLES)
    slope, intercept = np.polyfit(index, charges[index], 1)
    steady = intercept
    return charges[0] - steady, steady


def figures(vectors):
    phases = seq.sequence()
    first_zero = seq.first_zero_cycle()
    start = seq.window(0)[0]
    stop = seq.window(len(phases) - 1)[1]
    results = {}

    low, high = idle_error(vectors, start, stop)
    results["idle_error_mv"] = max(-low, high) * 1e3
    results["idle_low_mv"] = low * 1e3
    results["idle_high_mv"] = high * 1e3

    inside = (vectors["time"] >= start) & (vectors["time"] <= stop)
    results["out_low_v"] = vectors["out"][inside].min()
    results["out_high_v"] = vectors["out"][inside].max()

    zero_cycles = range(first_zero, len(phases))
    charges = cycle_charges(vectors["time"], vectors["meter"], seq.window_edges(zero_cycles))
    difference, steady = settling(charges)
    results["settle_fc"] = abs(difference) * 1e15
    results["settle_signed_fc"] = difference * 1e15
    results["zero_first_fc"] = charges[0] * 1e15
    results["zero_steady_fc"] = steady * 1e15
    return results


def main():
    try:
        path = run_folder() / DATA_FILE
        vectors = find_vectors(read_wrdata(path), path, VECTORS)
        results = figures(vectors)
    except MeasureError as error:
        print(f"acquisition_post: {error}", file=sys.stderr)
        return 1

    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
