#!/usr/bin/env python3
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import pump_sequence as seq
from model.measure import (MeasureError, best_line_inl, cycle_charges, find_vectors, half_slopes,
                           largest_magnitude, read_wrdata, run_folder, time_average, window_averages)

DATA_FILE = "pump.dat"
CURRENT = 100e-6       # nominal pump current, for the static phase offset

# header spellings ngspice may use
VECTORS = {
    "meter": ("i(vmeter)", "vmeter#branch"),
    "idle": ("v(idle)", "idle"),
    "out": ("v(out)", "out"),
    "vbn": ("v(vbn)", "vbn"),
    "power": ("power",),
}


def samples_in(vectors, name, start, stop):
    inside = (vectors["time"] >= start) & (vectors["time"] < stop)
    if not np.any(inside):
        raise MeasureError(f"no samples of {name} between {start:.6g} and {stop:.6g} s")
    return vectors[name][inside]


def net_charges(vectors, sequence=seq):
    """Charge of each measured cycle less that of its zero-error reference, in C."""
    phases, measurements = sequence.sequence()
    charges = cycle_charges(vectors["time"], vectors["meter"], sequence.window_edges(len(phases)))
    return {m: charges[m.cycle] - charges[m.reference] for m in measurements}


def sweep_charges(vectors, sequence=seq):
    """Phase errors of the sweep in order, and their net charges."""
    net = net_charges(vectors, sequence)
    sweep = sorted((m for m in net if m.name == "sweep"), key=lambda m: m.phase)
    return np.array([m.phase for m in sweep]), np.array([net[m] for m in sweep])


def slope_kink(phase, charge):
    """Positive half's slope less the negative half's, over their mean, in %."""
    negative, positive = half_slopes(phase, charge)
    mean = (negative + positive) / 2
    if not mean > 0:
        raise MeasureError(f"mean slope {mean:.6g} C/s is not positive; charge must rise with phase")
    return 100 * (positive - negative) / mean


def zero_charge(vectors, sequence=seq):
    """Mean charge of the zero-error cycles before the first phase error, in C."""
    phases, _ = sequence.sequence()
    count = next((cycle for cycle, phase in enumerate(phases) if phase != 0), len(phases))
    if count == 0:
        raise MeasureError("the sequence holds no zero-error cycle before its first phase error")
    charges = cycle_charges(vectors["time"], vectors["meter"], sequence.window_edges(count))
    return charges.mean()


def figures(vectors, sequence=seq):
    """Each figure's value, or the MeasureError that kept it from being computed."""
    _, measurements = sequence.sequence()
    net = net_charges(vectors, sequence)
    sweep = sorted((m for m in measurements if m.name == "sweep"), key=lambda m: m.phase)
    history = {m.name: m for m in measurements if m.name != "sweep"}
    sweep_phase = np.array([m.phase for m in sweep])
    sweep_charge = np.array([net[m] for m in sweep])
    full_scale = net[sweep[-1]]
    results = {}

    def record(name, compute):
        try:
            results[name] = compute()
        except MeasureError as error:
            results[name] = error

    # CHARGE
    record("full_scale_fc", lambda: full_scale * 1e15)
    record("full_scale_neg_fc", lambda: -net[sweep[0]] * 1e15)
    record("inl_pct", lambda: best_line_inl(sweep_phase, sweep_charge, full_scale)[0])
    record("slope_neg_fc_per_ns", lambda: half_slopes(sweep_phase, sweep_charge)[0] * 1e6)
    record("slope_pos_fc_per_ns", lambda: half_slopes(sweep_phase, sweep_charge)[1] * 1e6)
    record("kink_pct", lambda: slope_kink(sweep_phase, sweep_charge))
    record("kink_abs_pct", lambda: abs(slope_kink(sweep_phase, sweep_charge)))
    record("q5_after_plus_fc", lambda: net[history["after_plus"]] * 1e15)
    record("q5_after_minus_fc", lambda: net[history["after_minus"]] * 1e15)
    record("history_fc", lambda: abs(net[history["after_plus"]] - net[history["after_minus"]]) * 1e15)
    record("history_signed_fc", lambda: (net[history["after_plus"]] - net[history["after_minus"]]) * 1e15)

    # ZERO-ERROR CHARGE
    # The loop settles where the phase error cancels this charge, at minus
    # zero_offset_ps.
    record("zero_fc", lambda: zero_charge(vectors, sequence) * 1e15)
    record("zero_abs_fc", lambda: abs(zero_charge(vectors, sequence)) * 1e15)
    record("zero_offset_ps", lambda: zero_charge(vectors, sequence) / CURRENT * 1e12)

    # IDLE STEP
    step = {"pos": sweep[-1], "neg": sweep[0]}
    for sense, measurement in step.items():
        def idle_step(cycle=measurement.cycle):
            start, stop = sequence.window(cycle)
            difference = samples_in(vectors, "idle", start, stop) - samples_in(vectors, "out", start, stop)
            return largest_magnitude(difference) * 1e3
        record(f"idle_step_{sense}_mv", idle_step)

    # BIAS DRIFT
    first, last = measured_span(measurements, sequence)

    # The drift compares cycle averages, so the ripple that each cycle's
    # switching leaves on VBN is reported apart from it.
    cycles = range(min(m.cycle for m in measurements), max(m.cycle for m in measurements) + 1)

    def vbn_drift():
        levels = window_averages(vectors["time"], vectors["vbn"], sequence.window_edges_of(cycles))
        return (levels.max() - levels.min()) * 1e6

    def vbn_ripple():
        spans = [samples_in(vectors, "vbn", *sequence.window(cycle)) for cycle in cycles]
        return max(span.max() - span.min() for span in spans) * 1e6
    record("vbn_drift_uv", vbn_drift)
    record("vbn_ripple_uv", vbn_ripple)

    # OUTPUT LEVEL
    def out_level():
        return time_average(vectors["time"], vectors["out"], first, last)

    record("out_mean_v", out_level)
    record("out_low_v", lambda: samples_in(vectors, "out", first, last).min())
    record("out_high_v", lambda: samples_in(vectors, "out", first, last).max())

    # POWER
    record("power_mw", lambda: average_power(vectors, first, last) * 1e3)

    return results


def measured_span(measurements, sequence=seq):
    """Start of the first measured window and end of the last."""
    first = min(m.cycle for m in measurements)
    last = max(m.cycle for m in measurements)
    return sequence.window(first)[0], sequence.window(last)[1]


def average_power(vectors, start, stop):
    """Time average of the supply power in W."""
    power = time_average(vectors["time"], vectors["power"], start, stop)
    if not power > 0:
        raise MeasureError(f"average supply power {power:.6g} W is not positive; power must be -i(vdd) * v(vdd)")
    return power


def check_stop(vectors, sequence):
    """The run must end where the sequence ends, or its stimulus came from another sequence."""
    end = vectors["time"][-1]
    if abs(end - sequence.stop_time()) > 1e-12:
        raise MeasureError(f"waveform ends at {end:.9g} s and the sequence at {sequence.stop_time():.9g} s; "
                           f"the run's stimulus was not written from this sequence")


def report(data_file, sequence, script):
    """Print every figure of a run folder's waveforms, and the exit status."""
    try:
        path = run_folder() / data_file
        vectors = find_vectors(read_wrdata(path), path, VECTORS)
        check_stop(vectors, sequence)
        results = figures(vectors, sequence)
    except MeasureError as error:
        print(f"{script}: {error}", file=sys.stderr)
        return 1

    for name, value in results.items():
        if isinstance(value, MeasureError):
            print(f"{script}: {name} not computed: {value}", file=sys.stderr)
        else:
            print(f"{name} = {value:.6g}")
    return 0


def main():
    return report(DATA_FILE, seq, "pump_post")


if __name__ == "__main__":
    sys.exit(main())
