import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import recovery_post
from model.measure import MeasureError

CASES = ROOT / "tests/cases"
SCRIPT = ROOT / "benches/recovery_post.py"

PERIOD = 25e-9
EDGE = 150e-12
RAMP = 20e-12
FIRST = 50e-9
AMPLITUDE = 100e-6


def waveform(down_fc, extra=2):
    """REF and the meter current of cycles that each draw down_fc from OUT, ahead of the REF edge."""
    ref_t, ref_v = [0.0], [0.0]
    cur_t, cur_v = [0.0], [0.0]
    cycles = len(down_fc) + extra
    for k in range(cycles):
        edge = FIRST + k * PERIOD
        ref_t += [edge - EDGE / 2, edge + EDGE / 2, edge + PERIOD / 2 - EDGE / 2, edge + PERIOD / 2 + EDGE / 2]
        ref_v += [0.0, 3.3, 3.3, 0.0]
        charge = down_fc[k] * 1e-15 if k < len(down_fc) else 0.0
        start = edge - abs(charge) / AMPLITUDE
        level = -AMPLITUDE if charge > 0 else AMPLITUDE
        cur_t += [start - RAMP / 2, start + RAMP / 2, edge - RAMP / 2, edge + RAMP / 2]
        cur_v += [0.0, level, level, 0.0]
    stop = FIRST + cycles * PERIOD
    ref_t.append(stop)
    ref_v.append(0.0)
    cur_t.append(stop)
    cur_v.append(0.0)
    time = np.union1d(np.union1d(ref_t, cur_t), np.arange(0, stop, 37e-12))
    return {"time": time, "meter": np.interp(time, cur_t, cur_v), "ref": np.interp(time, ref_t, ref_v)}


def write_case(vectors, path):
    rows = np.column_stack([vectors["time"], vectors["meter"], vectors["ref"]])
    lines = [" time            i(vmeter)       v(ref)"]
    lines += [" ".join(f"{value: .8e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def run_script(tmp_path, case):
    if case is not None:
        shutil.copy(CASES / case, tmp_path / recovery_post.DATA_FILE)
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    return subprocess.run([sys.executable, str(SCRIPT)], env=environment, capture_output=True, text=True)


# CHARGE PER CYCLE

@pytest.mark.parametrize("down, first, least, largest", [
    ([250, 100, 300, 150], 250, 100, 300),
    ([150, 300, 100, 250], 150, 100, 300),
])
def test_known_down_charges(down, first, least, largest):
    figures = recovery_post.figures(waveform(down))
    assert figures["down_first_fc"] == pytest.approx(first, abs=0.5)
    assert figures["down_min_fc"] == pytest.approx(least, abs=0.5)
    assert figures["down_max_fc"] == pytest.approx(largest, abs=0.5)


def test_charge_up_is_negative():
    figures = recovery_post.figures(waveform([-80, 50, 60, 70]))
    assert figures["down_first_fc"] == pytest.approx(-80, abs=0.5)
    assert figures["down_min_fc"] == pytest.approx(-80, abs=0.5)


def test_only_the_first_cycles_count():
    figures = recovery_post.figures(waveform([200, 150, 180, 190, 20]))
    assert figures["down_min_fc"] == pytest.approx(150, abs=0.5)


# REFERENCE EDGES

def test_rising_edges_found():
    vectors = waveform([0, 0, 0])
    edges = recovery_post.rising_edges(vectors["time"], vectors["ref"])
    expected = FIRST + PERIOD * np.arange(5)
    assert edges == pytest.approx(expected, abs=1e-12)


def test_falling_edges_not_taken():
    vectors = waveform([0, 0, 0])
    edges = recovery_post.rising_edges(vectors["time"], 3.3 - vectors["ref"])
    assert edges[0] == pytest.approx(FIRST + PERIOD / 2, abs=1e-12)


def test_flat_clock_fails():
    vectors = waveform([100, 100, 100, 100])
    with pytest.raises(MeasureError, match="never switches"):
        recovery_post.rising_edges(vectors["time"], np.zeros_like(vectors["time"]))


def test_too_few_cycles_fail():
    with pytest.raises(MeasureError, match="whole cycles"):
        recovery_post.figures(waveform([100, 100], extra=0))


def test_uneven_edges_fail():
    time = np.linspace(0, 100e-9, 11)
    with pytest.raises(MeasureError, match="evenly spaced"):
        recovery_post.cycle_windows(time, np.array([10e-9, 35e-9, 70e-9]), 2)


# SCRIPT

def test_script_prints_figures(tmp_path):
    result = run_script(tmp_path, "recovery_good.dat")
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(printed["down_first_fc"]) == pytest.approx(250, abs=0.5)
    assert float(printed["down_min_fc"]) == pytest.approx(100, abs=0.5)
    assert float(printed["down_max_fc"]) == pytest.approx(300, abs=0.5)


@pytest.mark.parametrize("case, message", [
    (None, "not found"),
    ("recovery_garbled.dat", "not a number"),
    ("recovery_no_ref.dat", "no vector v(ref)"),
])
def test_script_fails_on_bad_input(tmp_path, case, message):
    result = run_script(tmp_path, case)
    assert result.returncode != 0
    assert message in result.stderr
    assert "down_first_fc" not in result.stdout
