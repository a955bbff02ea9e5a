#!/usr/bin/env python3
from pathlib import Path

from pump_sequence import (EDGE, PERIOD, Measurement, clock_pair, contiguous_windows, periods_between,
                           spice_time, stimulus, window_at)

START = 25e-9
T0 = 0.1e-6

# The bench starts from the operating point, so the sweep needs no power-on
# wait, only the lead-in that the matching loop and IDLE take to reach their
# switching state.
SWEEP_STEPS_NS = (0, -0.25, 0.25, -0.5, 0.5, -1, 1, -2, 2, -3, 3, -4, 4)
SWEEP_PHASES = tuple(step * 1e-9 for step in SWEEP_STEPS_NS)
HISTORY_PHASE = 5e-9
ZERO_CYCLES = 2

INCLUDE = Path(__file__).with_name("charge_stimulus.inc")


def sequence():
    """Phase errors of the cycles from T0, and the measured cycles among them."""
    phases = []
    measurements = []

    def zeros():
        phases.extend([0.0] * ZERO_CYCLES)

    def measure(name, phase, reference):
        phases.append(phase)
        measurements.append(Measurement(name, phase, len(phases) - 1, reference))

    # PHASE SWEEP
    for phase in SWEEP_PHASES:
        zeros()
        measure("sweep", phase, len(phases) - 1)

    # FULL SCALE AND HISTORY PAIR
    # The -5 and +5 ns points of the sweep are the conditioning cycles of the
    # pair. Each +5 ns cycle after them keeps their zero-error reference.
    for name, previous in (("after_minus", -HISTORY_PHASE), ("after_plus", HISTORY_PHASE)):
        zeros()
        reference = len(phases) - 1
        measure("sweep", previous, reference)
        measure(name, HISTORY_PHASE, reference)

    return phases, measurements


def reference_edge(cycle):
    return T0 + cycle * PERIOD


def window(cycle):
    return window_at(T0, cycle)


def window_edges(count):
    """Edges of the contiguous windows of cycles 0 to count - 1."""
    return contiguous_windows(T0, range(count))


def window_edges_of(cycles):
    """Edges of the contiguous windows of a run of consecutive cycles."""
    return contiguous_windows(T0, cycles)


def stop_time():
    """End of the last window, and one edge more."""
    phases, _ = sequence()
    return window(len(phases) - 1)[1] + EDGE


def lead_in_cycles():
    return periods_between(START, T0)


# CLOCK EDGES

def clock_edges():
    """Rising and falling 50% instants of REF and DIV, as (time, level) with level 0 or 1."""
    phases, _ = sequence()
    return clock_pair([0.0] * lead_in_cycles() + phases, START)


# STIMULUS FILE

def render():
    reference, divider = clock_edges()
    return stimulus("charge_sequence.py", stop_time(),
                    [("vref_src", "ref_src", reference), ("vdiv_src", "div_src", divider)])


def main():
    INCLUDE.write_text(render())
    print(f"wrote {INCLUDE}")
    print(f"tstop = {spice_time(stop_time())}")


if __name__ == "__main__":
    main()
