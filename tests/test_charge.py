import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import charge_post
import charge_sequence as seq
import pump_post
from test_measure import HISTORY, LEAK, printed, synthetic_pump
from test_pump_sequence import control_lines, parse_pwl, rising_edges

DECK = ROOT / "benches/charge.sp"


# SEQUENCE

def test_sequence_layout():
    phases, measurements = seq.sequence()
    sweep = sorted((m for m in measurements if m.name == "sweep"), key=lambda m: m.phase)
    assert [m.phase * 1e9 for m in sweep] == pytest.approx(
        [-5, -4, -3, -2, -1, -0.5, -0.25, 0, 0.25, 0.5, 1, 2, 3, 4, 5], abs=1e-9)
    for measurement in measurements:
        assert phases[measurement.reference - seq.ZERO_CYCLES + 1:measurement.reference + 1] == \
            [0.0] * seq.ZERO_CYCLES

    history = {m.name: m for m in measurements if m.name != "sweep"}
    for name, previous in (("after_plus", 5e-9), ("after_minus", -5e-9)):
        measurement = history[name]
        assert measurement.phase == 5e-9
        assert phases[measurement.cycle - 1] == previous
        assert measurement.reference == measurement.cycle - 2
        conditioning = next(m for m in sweep if m.cycle == measurement.cycle - 1)
        assert conditioning.reference == measurement.reference
    assert phases[:seq.ZERO_CYCLES + 1] == [0.0] * (seq.ZERO_CYCLES + 1)


def test_first_phase_error_follows_the_zero_error_cycles():
    phases, _ = seq.sequence()
    first = next(cycle for cycle, phase in enumerate(phases) if phase != 0)
    assert first == 2 * seq.ZERO_CYCLES + 1
    assert phases[first] == pytest.approx(-0.25e-9)


def test_windows_hold_the_right_edges():
    text = seq.render()
    ref_edges, durations = rising_edges(*parse_pwl(text, "vref_src"))
    div_edges, _ = rising_edges(*parse_pwl(text, "vdiv_src"))
    assert durations == pytest.approx(150e-12, abs=0.1e-12)
    assert ref_edges[0] == pytest.approx(seq.START, abs=0.1e-12)
    assert len(ref_edges) == seq.lead_in_cycles() + len(seq.sequence()[0])

    _, measurements = seq.sequence()
    for measurement in measurements:
        start, stop = seq.window(measurement.cycle)
        ref = ref_edges[(ref_edges >= start) & (ref_edges < stop)]
        div = div_edges[(div_edges >= start) & (div_edges < stop)]
        assert len(ref) == 1 and len(div) == 1
        assert div[0] - ref[0] == pytest.approx(measurement.phase, abs=0.1e-12)


def test_stop_time_covers_the_last_window():
    phases, _ = seq.sequence()
    assert seq.stop_time() > seq.window(len(phases) - 1)[1]
    match = re.search(r"^\.param tstop=([0-9.]+)n$", seq.render(), re.M)
    assert match
    assert float(match.group(1)) * 1e-9 == pytest.approx(seq.stop_time(), abs=1e-15)


def test_committed_stimulus_is_current():
    assert seq.INCLUDE.read_text() == seq.render()


# DECK

def test_deck_runs_to_the_stimulus_stop_time():
    runs = [fields for fields in control_lines(DECK) if fields[0].lower() == "tran"]
    assert len(runs) == 1
    assert runs[0][2] == "$&tstop_run"
    assert re.search(r"^\.csparam tstop_run = \{tstop\}$", DECK.read_text(), re.M)
    assert ".include charge_stimulus.inc" in DECK.read_text()


def test_deck_writes_every_vector_the_post_script_reads():
    lines = [[field.lower() for field in fields] for fields in control_lines(DECK)]
    writes = [fields for fields in lines if fields[0] == "wrdata"]
    assert len(writes) == 1
    assert writes[0][1] == charge_post.DATA_FILE
    written = set(writes[0][2:])
    for key, spellings in pump_post.VECTORS.items():
        assert written & set(spellings), f"{DECK.name} does not write {spellings[0]}"


# FIGURES

def test_charge_figures_recover_known_values():
    results = pump_post.figures(synthetic_pump(sequence=seq), seq)
    assert results["full_scale_fc"] == pytest.approx(500, abs=0.01)
    assert results["slope_pos_fc_per_ns"] == pytest.approx(100, abs=0.01)
    assert results["kink_pct"] == pytest.approx(0, abs=0.001)
    assert results["q5_after_plus_fc"] == pytest.approx(500 + HISTORY * 500, abs=0.01)
    assert results["q5_after_minus_fc"] == pytest.approx(500 - HISTORY * 500, abs=0.01)
    assert results["history_signed_fc"] == pytest.approx(2 * HISTORY * 500, abs=0.01)
    assert results["zero_fc"] == pytest.approx(LEAK * 25e-9 * 1e15, rel=1e-6)
    assert results["zero_offset_ps"] == pytest.approx(LEAK * 25e-9 / 100e-6 * 1e12, rel=1e-6)


@pytest.mark.parametrize("lower, sign", [("negative", 1), ("positive", -1)])
def test_charge_kink_keeps_its_sign(lower, sign):
    # Slopes of 100 and 98 fC/ns differ by 2.02% of their mean.
    results = pump_post.figures(synthetic_pump(kink=0.02, lower=lower, sequence=seq), seq)
    assert results["kink_pct"] == pytest.approx(sign * 200 / 99, abs=0.001)
    assert results["kink_abs_pct"] == pytest.approx(200 / 99, abs=0.001)


@pytest.mark.parametrize("history", [HISTORY, -HISTORY])
def test_charge_history_keeps_its_sign(history):
    results = pump_post.figures(synthetic_pump(history=history, sequence=seq), seq)
    assert results["history_signed_fc"] == pytest.approx(2 * history * 500, abs=0.01)
    assert results["history_fc"] == pytest.approx(2 * HISTORY * 500, abs=0.01)


@pytest.mark.parametrize("leak", [-LEAK, 3 * LEAK])
def test_charge_zero_error_charge_keeps_its_sign(leak):
    results = pump_post.figures(synthetic_pump(leak=leak, sequence=seq), seq)
    assert results["zero_fc"] == pytest.approx(leak * 25e-9 * 1e15, rel=1e-6)
    assert results["zero_abs_fc"] == pytest.approx(abs(leak) * 25e-9 * 1e15, rel=1e-6)


# POST SCRIPT

def write_charge_dat(folder, vectors, names=("i(vmeter)", "idle", "v(out)", "vbn", "power")):
    keys = ("meter", "idle", "out", "vbn", "power")[:len(names)]
    columns = [vectors["time"]] + [vectors[key] for key in keys]
    header = " time " + " ".join(names)
    np.savetxt(folder / charge_post.DATA_FILE, np.column_stack(columns), fmt="%.8e", header=header,
               comments="")


def run_post(folder):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, str(ROOT / "benches/charge_post.py")], cwd=ROOT,
                          env=environment, capture_output=True, text=True, timeout=120)


def test_post_prints_the_charge_figures(tmp_path):
    write_charge_dat(tmp_path, synthetic_pump(kink=0.01, sequence=seq))
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = printed(result)
    assert figures["full_scale_fc"] == pytest.approx(500, abs=0.01)
    assert figures["kink_pct"] == pytest.approx(100 / 99.5, abs=0.001)
    assert figures["zero_abs_fc"] == pytest.approx(LEAK * 25e-9 * 1e15, rel=1e-5)


def test_post_fails_without_data(tmp_path):
    write_charge_dat(tmp_path, synthetic_pump(sequence=seq))
    (tmp_path / charge_post.DATA_FILE).rename(tmp_path / "pump.dat")
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "charge.dat: file not found" in result.stderr
    assert result.stdout == ""


def test_post_fails_on_a_garbled_line(tmp_path):
    write_charge_dat(tmp_path, synthetic_pump(sequence=seq))
    path = tmp_path / charge_post.DATA_FILE
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "not a number" in result.stderr
    assert result.stdout == ""


def test_post_fails_on_a_run_that_stopped_early(tmp_path):
    vectors = synthetic_pump(sequence=seq)
    keep = vectors["time"] < seq.window(len(seq.sequence()[0]) - 1)[0]
    write_charge_dat(tmp_path, {name: values[keep] for name, values in vectors.items()})
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "ends at" in result.stderr
    assert result.stdout == ""


def test_post_fails_on_a_run_of_another_sequence(tmp_path, monkeypatch):
    # A stimulus with three zero-error cycles before each point runs longer
    # than the committed sequence, and its cycles fall in other windows.
    monkeypatch.setattr(seq, "ZERO_CYCLES", 3)
    write_charge_dat(tmp_path, synthetic_pump(sequence=seq))
    monkeypatch.undo()
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "was not written from this sequence" in result.stderr
    assert result.stdout == ""


def test_check_stop_takes_either_order_of_the_mismatch():
    vectors = synthetic_pump(sequence=seq)
    pump_post.check_stop(vectors, seq)
    for shift in (-25e-9, 25e-9):
        shifted = dict(vectors, time=vectors["time"] + shift)
        with pytest.raises(pump_post.MeasureError, match="ends at"):
            pump_post.check_stop(shifted, seq)


def test_post_fails_on_missing_vector(tmp_path):
    write_charge_dat(tmp_path, synthetic_pump(sequence=seq), names=("i(vmeter)", "idle", "v(out)", "vbn"))
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "no vector power" in result.stderr
