#!/usr/bin/env python3
from pathlib import Path

from pump_sequence import PERIOD, clock_pair, contiguous_windows, periods_between, spice_time, stimulus, window_at

START = 0.1e-6
T0 = 0.8e-6

PULSE = 20e-9
RUN_CYCLES = 10
ZERO_CYCLES = 16

# The phase of the shifted clock may fall by less than half a period from one
# cycle to the next, or its edges would come out of order. The turn from the
# leading run to the lagging one therefore passes through these phases.
TURN = (10e-9, 0.0, -10e-9)

INCLUDE = Path(__file__).with_name("acquisition_stimulus.inc")


def sequence():
    """Phase of the shifted clock against the regular one, for each cycle from T0."""
    return [PULSE] * RUN_CYCLES + list(TURN) + [-PULSE] * RUN_CYCLES + [0.0] * ZERO_CYCLES


def first_zero_cycle():
    return RUN_CYCLES + len(TURN) + RUN_CYCLES


def reference_edge(cycle):
    return T0 + cycle * PERIOD


def window(cycle):
    return window_at(T0, cycle)


def window_edges(cycles):
    """Edges of the contiguous windows of a run of consecutive cycles."""
    return contiguous_windows(T0, cycles)


def stop_time():
    return T0 + len(sequence()) * PERIOD


def lead_in_cycles():
    return periods_between(START, T0)


# CLOCK EDGES

def clock_edges():
    """Rising and falling 50% instants of the regular and the shifted clock."""
    return clock_pair([0.0] * lead_in_cycles() + sequence(), START)


# STIMULUS FILE

def render():
    regular, shifted = clock_edges()
    return stimulus("acquisition_sequence.py", stop_time(),
                    [("vregular", "regular", regular), ("vshifted", "shifted", shifted)])


def main():
    INCLUDE.write_text(render())
    print(f"wrote {INCLUDE}")
    print(f"tstop = {spice_time(stop_time())}")


if __name__ == "__main__":
    main()
