import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import acquisition_post as post
import acquisition_sequence as seq
from model.measure import MeasureError
from test_pump_sequence import parse_pwl, rising_edges

CASES = ROOT / "tests/cases"
PERIOD = 25e-9


# SEQUENCE AND STIMULUS

def test_sequence_runs_up_turns_and_runs_down():
    phases = seq.sequence()
    assert phases[:10] == [20e-9] * 10
    assert phases[10:13] == [10e-9, 0.0, -10e-9]
    assert phases[13:23] == [-20e-9] * 10
    assert phases[23:] == [0.0] * 16
    assert seq.first_zero_cycle() == 23


def test_committed_stimulus_is_current():
    assert (ROOT / "benches/acquisition_stimulus.inc").read_text() == seq.render()


def test_shifted_edges_follow_the_phases():
    text = seq.render()
    regular, _ = rising_edges(*parse_pwl(text, "vregular"))
    shifted, _ = rising_edges(*parse_pwl(text, "vshifted"))
    lead_in = seq.lead_in_cycles()
    assert len(regular) == len(shifted) == lead_in + len(seq.sequence())
    assert regular[lead_in] == pytest.approx(seq.T0, abs=1e-13)
    offsets = shifted[lead_in:] - regular[lead_in:]
    assert offsets == pytest.approx(seq.sequence(), abs=1e-13)

    # Each rising edge of the shifted clock comes after its previous falling edge.
    assert np.all(np.diff(shifted) > PERIOD / 2)


# IDLE ERROR

def idle_waveform(low, high):
    time = np.linspace(0, 100e-9, 1001)
    out = np.full_like(time, 0.5)
    idle = out.copy()
    idle[200] += low
    idle[700] += high
    return {"time": time, "idle": idle, "out": out}


@pytest.mark.parametrize("low, high", [(-0.030, 0.020), (-0.020, 0.030)])
def test_idle_error_keeps_both_extremes(low, high):
    found_low, found_high = post.idle_error(idle_waveform(low, high), 0.0, 100e-9)
    assert found_low == pytest.approx(low)
    assert found_high == pytest.approx(high)


def test_idle_error_outside_the_waveform_fails():
    with pytest.raises(MeasureError, match="spans"):
        post.idle_error(idle_waveform(-0.01, 0.01), 0.0, 200e-9)


# SETTLING

def drifting_charges(first_extra, drift=0.4e-15, level=-9e-15):
    cycles = np.arange(seq.ZERO_CYCLES)
    charges = level + drift * cycles
    charges[0] += first_extra
    return charges


@pytest.mark.parametrize("extra", [3e-15, -1.5e-15])
def test_settling_is_measured_against_the_trend(extra):
    difference, steady = post.settling(drifting_charges(extra))
    assert difference == pytest.approx(extra, abs=1e-18)
    assert steady == pytest.approx(-9e-15, abs=1e-18)


def test_settling_ignores_a_slow_drift():
    difference, _ = post.settling(drifting_charges(0.0, drift=1e-15))
    assert abs(difference) < 1e-18


def test_settling_needs_every_zero_cycle():
    with pytest.raises(MeasureError, match="zero-error charges"):
        post.settling(np.zeros(seq.ZERO_CYCLES - 1))


# WHOLE FIGURES

def synthetic_run(first_extra, low=-0.040, high=0.030):
    """Meter current with a known charge in each zero-error window, and an IDLE error."""
    phases = seq.sequence()
    first_zero = seq.first_zero_cycle()
    stop = seq.window(len(phases) - 1)[1] + 1e-9
    ramp = 1e-12
    corners = [0.0]
    levels = [0.0]
    for index, cycle in enumerate(range(first_zero, len(phases))):
        start = seq.reference_edge(cycle)
        amplitude = drifting_charges(first_extra)[index] / (1e-9 + ramp)
        corners += [start, start + ramp, start + 1e-9, start + 1e-9 + ramp]
        levels += [0.0, amplitude, amplitude, 0.0]
    corners.append(stop)
    levels.append(0.0)
    time = np.union1d(corners, np.arange(0, stop, 10e-12))
    meter = np.interp(time, corners, levels)
    out = np.full_like(time, 0.5)
    idle = out.copy()
    idle[np.searchsorted(time, seq.reference_edge(3))] += low
    idle[np.searchsorted(time, seq.reference_edge(15))] += high
    return {"time": time, "meter": meter, "idle": idle, "out": out}


def test_figures_of_a_known_run():
    results = post.figures(synthetic_run(2.0e-15))
    assert results["settle_fc"] == pytest.approx(2.0, abs=0.01)
    assert results["settle_signed_fc"] == pytest.approx(2.0, abs=0.01)
    assert results["idle_error_mv"] == pytest.approx(40.0, abs=1e-6)
    assert results["idle_low_mv"] == pytest.approx(-40.0, abs=1e-6)
    assert results["idle_high_mv"] == pytest.approx(30.0, abs=1e-6)


def test_figures_keep_the_sign_of_the_settling():
    results = post.figures(synthetic_run(-2.0e-15, low=-0.020, high=0.045))
    assert results["settle_fc"] == pytest.approx(2.0, abs=0.01)
    assert results["settle_signed_fc"] == pytest.approx(-2.0, abs=0.01)
    assert results["idle_error_mv"] == pytest.approx(45.0, abs=1e-6)


def test_run_that_stops_early_fails():
    run = synthetic_run(0.0)
    keep = run["time"] < seq.reference_edge(seq.first_zero_cycle() + 3)
    with pytest.raises(MeasureError):
        post.figures({name: values[keep] for name, values in run.items()})


# FILES

def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(ROOT / "benches/acquisition_post.py")],
                          env=environment, capture_output=True, text=True)


def test_missing_data_file_fails(tmp_path):
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "not found" in result.stderr
    assert " = " not in result.stdout


def test_missing_vector_fails(tmp_path):
    (tmp_path / post.DATA_FILE).write_text((CASES / "acquisition_no_idle.dat").read_text())
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "no vector idle" in result.stderr


def test_garbled_data_fails(tmp_path):
    (tmp_path / post.DATA_FILE).write_text((CASES / "wrdata_text_field.dat").read_text())
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "not a number" in result.stderr
