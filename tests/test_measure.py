import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import pump_post
import pump_sequence as seq
from model.measure import (MeasureError, best_line_inl, cycle_charges, half_slopes,
                           largest_magnitude, read_wrdata, time_average, window_averages)
from pump_post import slope_kink

CASES = ROOT / "tests/cases"


# WRDATA FILES

def test_wrdata_header_and_values():
    table = read_wrdata(CASES / "wrdata_good.dat")
    assert list(table) == ["time", "i(vmeter)", "v(idle)", "v(out)", "v(vbn)"]
    assert len(table["time"]) == 7
    assert table["i(vmeter)"][3] == pytest.approx(7.99640128e-07)
    assert table["v(out)"][6] == pytest.approx(6.4e-03)


@pytest.mark.parametrize("name, message", [
    ("no_such_file.dat", "not found"),
    ("wrdata_empty.dat", "empty"),
    ("wrdata_short_row.dat", "line 6: 4 fields"),
    ("wrdata_text_field.dat", "line 5: not a number"),
    ("wrdata_time_reversed.dat", "decreases"),
])
def test_bad_wrdata_fails(name, message):
    with pytest.raises(MeasureError, match=message):
        read_wrdata(CASES / name)


# CYCLE CHARGE

def pulse_train(widths, amplitude=100e-6, period=25e-9, ramp=20e-12):
    """Trapezoid pulses starting at each period, sampled on an uneven grid."""
    corners = [0.0]
    levels = [0.0]
    for k, width in enumerate(widths):
        start = (k + 0.5) * period
        corners += [start, start + ramp, start + width, start + width + ramp]
        levels += [0.0, amplitude, amplitude, 0.0]
    corners.append(len(widths) * period)
    levels.append(0.0)
    uneven = np.cumsum(np.resize([7e-12, 13e-12, 29e-12], 4000))
    uneven = uneven[uneven < corners[-1]]
    time = np.union1d(corners, uneven)
    return time, np.interp(time, corners, levels)


def test_full_scale_pulse_gives_500_fc():
    time, current = pulse_train([5e-9])
    charge = cycle_charges(time, current, [0.0, 25e-9]) * 1e15
    assert charge[0] == pytest.approx(500, rel=1e-3)


def test_negative_pulse_gives_negative_charge():
    time, current = pulse_train([5e-9], amplitude=-100e-6)
    charge = cycle_charges(time, current, [0.0, 25e-9]) * 1e15
    assert charge[0] == pytest.approx(-500, rel=1e-3)


def test_each_window_gets_its_own_cycle():
    widths = [1e-9, 2e-9, 3e-9, 4e-9]
    time, current = pulse_train(widths)
    charges = cycle_charges(time, current, np.arange(5) * 25e-9) * 1e15
    assert charges == pytest.approx([100, 200, 300, 400], rel=1e-3)

    # A window edge that lands mid-waveform is integrated up to that instant only.
    split = cycle_charges(time, current, [0.0, 13.0e-9, 25e-9]) * 1e15
    assert split[0] + split[1] == pytest.approx(charges[0], rel=1e-9)
    assert split[0] == pytest.approx(100e-6 * (13.0e-9 - 12.5e-9 - 10e-12) * 1e15, rel=1e-6)


def test_window_end_inside_a_ramp_is_interpolated():
    charges = cycle_charges([0.0, 10e-9], [0.0, 100e-6], [0.0, 5e-9, 10e-9]) * 1e15
    assert charges == pytest.approx([125, 375], rel=1e-9)


def test_edges_off_by_one_cycle_give_the_neighbour():
    time, current = pulse_train([1e-9, 2e-9, 3e-9, 4e-9])
    shifted = cycle_charges(time, current, np.arange(1, 5) * 25e-9) * 1e15
    assert shifted == pytest.approx([200, 300, 400], rel=1e-3)
    assert abs(shifted[0] - 100) > 50


def test_bad_windows_fail():
    time, current = pulse_train([5e-9])
    with pytest.raises(MeasureError, match="outside"):
        cycle_charges(time, current, [0.0, 30e-9])
    with pytest.raises(MeasureError, match="increasing"):
        cycle_charges(time, current, [10e-9, 5e-9])
    with pytest.raises(MeasureError, match="samples"):
        cycle_charges(time, current[:-1], [0.0, 10e-9])



def test_repeated_breakpoint_keeps_the_charge():
    time, current = pulse_train([5e-9])
    index = len(time) // 2
    time = np.insert(time, index, time[index])
    current = np.insert(current, index, current[index])
    charges = cycle_charges(time, current, [0.0, 25e-9])
    assert charges[0] == pytest.approx(500e-15, rel=1e-3)



def test_window_averages_of_a_ramp():
    time = np.cumsum(np.resize([3e-12, 11e-12, 5e-12], 4000))
    time = np.concatenate(([0.0], time))
    level = 0.8 + 2e3 * time
    edges = [5e-9, 10e-9, 20e-9]
    averages = window_averages(time, level, edges)
    assert averages == pytest.approx([0.8 + 2e3 * 7.5e-9, 0.8 + 2e3 * 15e-9], rel=1e-9)
    assert window_averages(time, 2 * level, edges) == pytest.approx(2 * averages)


# LINEARITY

def kinked(d=0.01, lower="negative"):
    phase = np.arange(-5, 6) * 1e-9
    slope = 100e-6
    charge = slope * phase
    half = phase < 0 if lower == "negative" else phase > 0
    charge[half] *= 1 - d
    return phase, charge, slope * 5e-9


def test_kink_of_one_percent_gives_0273():
    phase, charge, full_scale = kinked()
    inl, slope, intercept = best_line_inl(phase, charge, full_scale)
    assert inl == pytest.approx(0.273, abs=0.001)
    assert slope == pytest.approx(0.995 * 100e-6, rel=1e-3)


def test_kink_in_either_half_gives_the_same_inl():
    lower_negative = best_line_inl(*kinked(lower="negative"))[0]
    lower_positive = best_line_inl(*kinked(lower="positive"))[0]
    assert lower_negative == pytest.approx(lower_positive, rel=0.02)


def test_full_scale_factor_of_two_is_caught():
    phase, charge, full_scale = kinked()
    assert best_line_inl(phase, charge, 2 * full_scale)[0] == pytest.approx(0.273 / 2, abs=0.001)


def test_bad_full_scale_fails():
    phase, charge, _ = kinked()
    with pytest.raises(MeasureError, match="full scale"):
        best_line_inl(phase, charge, -500e-15)


def test_slope_kink_is_positive_less_negative_over_their_mean():
    phase, charge, _ = kinked(lower="negative")
    assert slope_kink(phase, charge) == pytest.approx(100 * 1e-6 / 99.5e-6, rel=1e-9)
    phase, charge, _ = kinked(lower="positive")
    assert slope_kink(phase, charge) == pytest.approx(-100 * 1e-6 / 99.5e-6, rel=1e-9)
    phase, charge, _ = kinked(d=0.02, lower="negative")
    assert slope_kink(phase, charge) == pytest.approx(100 * 2e-6 / 99e-6, rel=1e-9)


def test_slope_kink_of_a_falling_curve_fails():
    phase, charge, _ = kinked()
    with pytest.raises(MeasureError, match="not positive"):
        slope_kink(phase, -charge)


def test_slope_kink_needs_both_halves():
    phase, charge, _ = kinked()
    with pytest.raises(MeasureError, match="negative half"):
        slope_kink(phase[phase >= 0], charge[phase >= 0])


def test_half_slopes_keep_their_order():
    phase, charge, _ = kinked(lower="negative")
    negative, positive = half_slopes(phase, charge)
    assert negative == pytest.approx(99e-6, rel=1e-9)
    assert positive == pytest.approx(100e-6, rel=1e-9)

    phase, charge, _ = kinked(lower="positive")
    negative, positive = half_slopes(phase, charge)
    assert negative == pytest.approx(100e-6, rel=1e-9)
    assert positive == pytest.approx(99e-6, rel=1e-9)


@pytest.mark.parametrize("values, expected", [
    ([0.002, -0.009, 0.004], -0.009),
    ([-0.002, 0.009, -0.004], 0.009),
    ([0.005, -0.003], 0.005),
    ([-0.003, 0.005], 0.005),
    ([-0.005, 0.003], -0.005),
    ([0.003, -0.005], -0.005),
])
def test_largest_magnitude_keeps_sign(values, expected):
    assert largest_magnitude(values) == expected


def test_largest_magnitude_of_nothing_fails():
    with pytest.raises(MeasureError):
        largest_magnitude([])


# PUMP BENCH WAVEFORM

PUMP_CURRENT = 100e-6
HISTORY = 0.004           # fraction of the previous cycle's charge carried into the next
LEAK = 50e-9              # constant current, removed by the zero-error reference
STEP_PS = 50
IDLE_POWER = 1.5e-3       # W
PULSE_POWER = 2e-3        # W, for 2 ns of every 25 ns cycle
POWER_MW = 1.66


def power_trace(pulse=PULSE_POWER, sequence=seq):
    """Supply power with a pulse in every cycle, dense samples on the pulses as a simulator takes them."""
    phases, measurements = sequence.sequence()
    first, last = pump_post.measured_span(measurements, sequence)
    corners = [sequence.T0 - sequence.PERIOD]
    levels = [0.0]
    for cycle in range(len(phases)):
        start = sequence.reference_edge(cycle) + 1e-9
        corners += [start, start + 0.1e-9, start + 2e-9, start + 2.1e-9]
        levels += [0.0, pulse, pulse, 0.0]
    corners.append(sequence.stop_time())
    levels.append(0.0)
    sparse = corners[0] + np.cumsum(np.resize([0.37e-9, 0.91e-9, 1.53e-9], 4000))
    dense = np.concatenate([np.arange(start, start + 2.1e-9, 5e-12) for start in corners[1:-1:4]])
    time = np.union1d(np.union1d(corners, dense), sparse[sparse < corners[-1]])
    power = IDLE_POWER + np.interp(time, corners, levels)

    # Spikes outside the measured cycles, which the average must leave out
    for instant in (first - 3e-9, last + 3e-9):
        power[np.argmin(np.abs(time - instant))] += 50e-3
    return time, power


def synthetic_pump(kink=0.0, out_steps=(), sequence=seq, leak=LEAK, history=HISTORY, lower="negative"):
    """Vectors that a pump bench with a known history term and leak would write."""
    phases, measurements = sequence.sequence()
    start_ps = round((sequence.T0 - sequence.PERIOD) * 1e12)
    stop_ps = round(sequence.stop_time() * 1e12)
    grid_ps = np.arange(start_ps, stop_ps + 1, STEP_PS)
    current = np.full(grid_ps.shape, leak)
    scale = {"negative": (1.0, 1 - kink), "positive": (1 - kink, 1.0)}[lower]

    def pulse(begin_ps, end_ps, amplitude):
        current[(grid_ps > begin_ps) & (grid_ps <= end_ps)] += amplitude

    previous = 0.0
    for cycle, phase in enumerate(phases):
        t_ref_ps = round(sequence.reference_edge(cycle) * 1e12)
        width_ps = round(abs(phase) * 1e12)
        if phase > 0:
            pulse(t_ref_ps, t_ref_ps + width_ps, PUMP_CURRENT * scale[0])
        elif phase < 0:
            pulse(t_ref_ps - width_ps, t_ref_ps, -PUMP_CURRENT * scale[1])
        if previous:
            pulse(t_ref_ps + 8000, t_ref_ps + 9000, history * PUMP_CURRENT * previous / 1e-9)
        previous = phase

    time = grid_ps * 1e-12
    out = np.full(time.shape, 1.5)
    idle = out.copy()
    vbn = np.full(time.shape, 0.8)
    sweep = {m.phase: m for m in measurements if m.name == "sweep"}

    def at(cycle, offset):
        return np.argmin(np.abs(time - (sequence.reference_edge(cycle) + offset)))

    idle[at(sweep[5e-9].cycle, 2e-9)] += 0.020
    idle[at(sweep[5e-9].cycle, 9e-9)] -= 0.007
    idle[at(sweep[-5e-9].cycle, -2e-9)] -= 0.012
    idle[at(sweep[-5e-9].cycle, 9e-9)] += 0.004
    def inside(cycle):
        start, stop = sequence.window(cycle)
        return (time > start + 1e-9) & (time < stop - 1e-9)

    for phase, step in out_steps:
        out[inside(sweep[phase].cycle)] += step
    vbn[inside(sweep[-5e-9].cycle)] += 30e-6
    vbn[inside(sweep[2e-9].cycle)] -= 20e-6
    vbn[at(sweep[0.0].cycle, 3e-9)] += 1e-3     # a ripple spike of one sample
    vbn[at(0, 0)] += 5e-3        # before the first measured window, so not counted
    power = np.interp(time, *power_trace(sequence=sequence))
    return {"time": time, "meter": current, "idle": idle, "out": out, "vbn": vbn, "power": power}


def test_pump_figures_recover_known_values():
    results = pump_post.figures(synthetic_pump())
    assert results["full_scale_fc"] == pytest.approx(500, abs=0.01)
    assert results["inl_pct"] == pytest.approx(0, abs=0.001)
    assert results["slope_neg_fc_per_ns"] == pytest.approx(100, abs=0.01)
    assert results["slope_pos_fc_per_ns"] == pytest.approx(100, abs=0.01)
    assert results["idle_step_pos_mv"] == pytest.approx(20)
    assert results["idle_step_neg_mv"] == pytest.approx(-12)
    assert results["vbn_drift_uv"] == pytest.approx(50 * 23 / 25, rel=0.02)
    assert results["vbn_ripple_uv"] == pytest.approx(1000, rel=1e-3)
    assert results["power_mw"] == pytest.approx(POWER_MW, rel=1e-3)


def test_history_term_is_recovered():
    results = pump_post.figures(synthetic_pump())
    assert results["q5_after_plus_fc"] == pytest.approx(500 + HISTORY * 500, abs=0.01)
    assert results["q5_after_minus_fc"] == pytest.approx(500 - HISTORY * 500, abs=0.01)
    assert results["history_fc"] == pytest.approx(2 * HISTORY * 500, abs=0.01)
    assert results["history_signed_fc"] == pytest.approx(2 * HISTORY * 500, abs=0.01)


def test_history_of_the_other_sign_keeps_its_sign():
    results = pump_post.figures(synthetic_pump(history=-HISTORY))
    assert results["q5_after_plus_fc"] == pytest.approx(500 - HISTORY * 500, abs=0.01)
    assert results["history_fc"] == pytest.approx(2 * HISTORY * 500, abs=0.01)
    assert results["history_signed_fc"] == pytest.approx(-2 * HISTORY * 500, abs=0.01)


# ZERO-ERROR CHARGE

@pytest.mark.parametrize("leak", [LEAK, -2 * LEAK])
def test_zero_error_charge_and_its_offset(leak):
    # A constant leak gives each zero-error cycle leak * 25 ns, and the phase
    # offset is that charge over 100 uA.
    results = pump_post.figures(synthetic_pump(leak=leak))
    assert results["zero_fc"] == pytest.approx(leak * 25e-9 * 1e15, rel=1e-6)
    assert results["zero_abs_fc"] == pytest.approx(abs(leak) * 25e-9 * 1e15, rel=1e-6)
    assert results["zero_offset_ps"] == pytest.approx(leak * 25e-9 / 100e-6 * 1e12, rel=1e-6)
    assert results["full_scale_fc"] == pytest.approx(500, abs=0.01)


def test_zero_error_charge_counts_only_the_cycles_before_the_first_phase_error():
    phases, _ = seq.sequence()
    first = next(cycle for cycle, phase in enumerate(phases) if phase != 0)
    vectors = synthetic_pump()
    start, stop = seq.window(first)
    vectors["meter"] = vectors["meter"] + np.where((vectors["time"] > start + 1e-9) &
                                                   (vectors["time"] < stop - 1e-9), 1e-6, 0.0)
    assert pump_post.zero_charge(vectors) * 1e15 == pytest.approx(LEAK * 25e-9 * 1e15, rel=1e-6)
    start, stop = seq.window(first - 1)
    vectors["meter"] = vectors["meter"] + np.where((vectors["time"] >= start + 1e-9) &
                                                   (vectors["time"] < start + 2e-9), first * 1e-6, 0.0)
    assert pump_post.zero_charge(vectors) * 1e15 == pytest.approx(LEAK * 25e-9 * 1e15 + 1, rel=1e-6)


# OUTPUT LEVEL

def test_output_level_in_the_window():
    first, last = pump_post.measured_span(seq.sequence()[1])
    for steps in (((1e-9, 0.004), (-2e-9, -0.006)), ((1e-9, -0.006), (-2e-9, 0.004))):
        results = pump_post.figures(synthetic_pump(out_steps=steps))
        assert results["out_low_v"] == pytest.approx(1.494, abs=1e-9)
        assert results["out_high_v"] == pytest.approx(1.504, abs=1e-9)
        shift = (results["out_mean_v"] - 1.5) * (last - first) / 23e-9
        assert shift == pytest.approx(-0.002, rel=0.03)


def test_output_level_outside_the_window_is_not_counted():
    results = pump_post.figures(synthetic_pump(out_steps=((-5e-9, 0.0),)))
    assert results["out_mean_v"] == pytest.approx(1.5, abs=1e-12)
    assert results["out_low_v"] == results["out_high_v"] == pytest.approx(1.5)


def test_pump_kink_reaches_the_inl_figure():
    # A best line through the fifteen points of the sweep turns a kink d into 0.29 d.
    results = pump_post.figures(synthetic_pump(kink=0.01))
    assert results["full_scale_fc"] == pytest.approx(500, abs=0.01)
    assert results["full_scale_neg_fc"] == pytest.approx(495, abs=0.01)
    assert results["inl_pct"] == pytest.approx(0.290, abs=0.001)
    assert results["slope_neg_fc_per_ns"] == pytest.approx(99, abs=0.01)
    assert results["slope_pos_fc_per_ns"] == pytest.approx(100, abs=0.01)
    assert results["kink_pct"] == pytest.approx(100 * 1 / 99.5, abs=0.001)
    assert results["kink_abs_pct"] == pytest.approx(100 * 1 / 99.5, abs=0.001)


def test_pump_kink_of_the_other_half_is_negative():
    results = pump_post.figures(synthetic_pump(kink=0.01, lower="positive"))
    assert results["full_scale_fc"] == pytest.approx(495, abs=0.01)
    assert results["full_scale_neg_fc"] == pytest.approx(500, abs=0.01)
    assert results["slope_pos_fc_per_ns"] == pytest.approx(99, abs=0.01)
    assert results["kink_pct"] == pytest.approx(-100 * 1 / 99.5, abs=0.001)
    assert results["kink_abs_pct"] == pytest.approx(100 * 1 / 99.5, abs=0.001)


# SUPPLY POWER

def test_power_is_a_time_average_over_the_measured_cycles():
    time, power = power_trace()
    first, last = pump_post.measured_span(seq.sequence()[1])
    average = pump_post.average_power({"time": time, "power": power}, first, last)
    assert average * 1e3 == pytest.approx(POWER_MW, rel=1e-3)

    # The dense samples on the pulses pull a plain sample mean far off.
    inside = (time >= first) & (time <= last)
    assert abs(np.mean(power[inside]) * 1e3 - POWER_MW) > 0.1 * POWER_MW


def test_power_pulse_of_twice_the_height_is_caught():
    time, power = power_trace(pulse=2 * PULSE_POWER)
    first, last = pump_post.measured_span(seq.sequence()[1])
    average = pump_post.average_power({"time": time, "power": power}, first, last) * 1e3
    assert average == pytest.approx(IDLE_POWER * 1e3 + 2 * (POWER_MW - IDLE_POWER * 1e3), rel=1e-3)
    assert average != pytest.approx(POWER_MW, rel=0.05)


def test_time_average_of_a_ramp():
    assert time_average([0.0, 1e-9, 4e-9], [0.0, 1.0, 4.0], 1e-9, 3e-9) == pytest.approx(2.0, rel=1e-12)
    with pytest.raises(MeasureError, match="empty"):
        time_average([0.0, 1e-9], [1.0, 1.0], 1e-9, 1e-9)
    with pytest.raises(MeasureError, match="outside"):
        time_average([0.0, 1e-9], [1.0, 1.0], 0.0, 2e-9)


def test_negative_power_is_not_reported():
    vectors = synthetic_pump()
    vectors["power"] = -vectors["power"]
    results = pump_post.figures(vectors)
    assert isinstance(results["power_mw"], MeasureError)
    assert "not positive" in str(results["power_mw"])


# POST SCRIPT

def write_pump_dat(folder, vectors, names=("i(vmeter)", "v(idle)", "v(out)", "v(vbn)", "power"), extra=()):
    keys = ("meter", "idle", "out", "vbn", "power")[:len(names)]
    columns = [vectors["time"]] + [vectors[key] for key in keys]
    columns += [np.full(vectors["time"].shape, 1e-3)] * len(extra)
    header = " time " + " ".join(names + tuple(extra))
    np.savetxt(folder / "pump.dat", np.column_stack(columns), fmt="%.8e", header=header, comments="")


def run_post(*arguments, folder=None):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, str(ROOT / "benches/pump_post.py"), *arguments],
                          cwd=ROOT, env=environment, capture_output=True, text=True, timeout=120)


def printed(result):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in result.stdout.splitlines())}


def test_post_prints_every_figure(tmp_path):
    write_pump_dat(tmp_path, synthetic_pump())
    result = run_post(folder=tmp_path)
    assert result.returncode == 0, result.stderr
    figures = printed(result)
    assert list(figures) == ["full_scale_fc", "full_scale_neg_fc", "inl_pct", "slope_neg_fc_per_ns", "slope_pos_fc_per_ns",
                             "kink_pct", "kink_abs_pct", "q5_after_plus_fc", "q5_after_minus_fc",
                             "history_fc", "history_signed_fc", "zero_fc", "zero_abs_fc", "zero_offset_ps",
                             "idle_step_pos_mv", "idle_step_neg_mv", "vbn_drift_uv", "vbn_ripple_uv",
                             "out_mean_v", "out_low_v", "out_high_v", "power_mw"]
    assert figures["full_scale_fc"] == pytest.approx(500, abs=0.01)
    assert figures["power_mw"] == pytest.approx(POWER_MW, rel=1e-3)


def test_post_takes_the_folder_as_argument(tmp_path):
    write_pump_dat(tmp_path, synthetic_pump(), names=("vmeter#branch", "idle", "out", "vbn", "power"))
    result = run_post(str(tmp_path))
    assert result.returncode == 0, result.stderr
    assert printed(result)["q5_after_minus_fc"] == pytest.approx(498, abs=0.01)


def test_post_reads_let_vectors_and_extra_columns(tmp_path):
    write_pump_dat(tmp_path, synthetic_pump(), names=("i(vmeter)", "idle", "v(out)", "vbn", "power"),
                   extra=("v(spare)",))
    result = run_post(folder=tmp_path)
    assert result.returncode == 0, result.stderr
    assert printed(result)["idle_step_neg_mv"] == pytest.approx(-12)


def test_post_fails_without_data(tmp_path):
    result = run_post(folder=tmp_path)
    assert result.returncode != 0
    assert "not found" in result.stderr
    assert result.stdout == ""


def test_post_fails_without_folder():
    result = run_post()
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr


def test_post_fails_on_missing_vector(tmp_path):
    write_pump_dat(tmp_path, synthetic_pump(), names=("i(vmeter)", "v(idle)", "v(out)", "v(vbp)", "power"))
    result = run_post(folder=tmp_path)
    assert result.returncode != 0
    assert "v(vbn)" in result.stderr


def test_post_fails_without_power(tmp_path):
    write_pump_dat(tmp_path, synthetic_pump(), names=("i(vmeter)", "v(idle)", "v(out)", "v(vbn)"))
    result = run_post(folder=tmp_path)
    assert result.returncode != 0
    assert "no vector power" in result.stderr
    assert result.stdout == ""


def test_post_fails_on_short_waveform(tmp_path):
    vectors = {name: values[: len(values) // 2] for name, values in synthetic_pump().items()}
    write_pump_dat(tmp_path, vectors)
    result = run_post(folder=tmp_path)
    assert result.returncode != 0
    assert "ends at" in result.stderr


def test_post_prints_nothing_for_a_figure_it_cannot_compute(tmp_path):
    vectors = synthetic_pump()
    vectors["meter"] = -vectors["meter"]
    write_pump_dat(tmp_path, vectors)
    result = run_post(folder=tmp_path)
    figures = printed(result)
    assert figures["full_scale_fc"] == pytest.approx(-500, abs=0.01)
    assert "inl_pct" not in figures
    assert "inl_pct not computed" in result.stderr
