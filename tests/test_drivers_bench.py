import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "drivers.sp"
CASES = ROOT / "tests" / "cases"

VDD = 3.3
FIRST = 35e-9
PERIOD = 25e-9
WIDTH = 2e-9
RAMP = 250e-12
PULSES = 6


# STUB GATES

def ramp(points, middle, rising, length=RAMP):
    low, high = (0.0, VDD) if rising else (VDD, 0.0)
    points += [(middle - length / 2, low), (middle + length / 2, high)]


def source(name, node, start_high, edges):
    points = [(0.0, VDD if start_high else 0.0)]
    for middle, rising, length in sorted(edges):
        ramp(points, middle, rising, length)
    text = " ".join(f"{time * 1e9:.6f}n {level:g}" for time, level in points)
    return f"{name} {node} 0 pwl({text})"


def gates(p_rise, p_fall, n_rise, n_fall, slow=None, skip=None, glitch=None, up_set=False):
    """PWL sources on the four gates with the given overlaps in ps, one entry a pulse."""
    waves = {"su_b": [], "si_b": [], "sd": [], "si": []}
    for k in range(PULSES):
        if k == skip:
            continue
        start = FIRST + k * PERIOD
        stop = start + WIDTH
        waves["su_b"] += [(start, False, RAMP), (stop + p_fall[k] * 1e-12, True, RAMP)]
        waves["si_b"] += [(start + p_rise[k] * 1e-12, True, RAMP), (stop, False, RAMP)]
        waves["sd"] += [(start, True, RAMP), (stop + n_fall[k] * 1e-12, False, RAMP)]
        waves["si"] += [(start + n_rise[k] * 1e-12, False, RAMP), (stop, True, RAMP)]
    if slow:
        gate, index, length = slow
        middle, rising, _ = waves[gate][index]
        waves[gate][index] = (middle, rising, length)
    if glitch:
        waves[glitch] += [(FIRST + 10e-9, True, RAMP), (FIRST + 11e-9, False, RAMP)]
    start_high = {"su_b": True, "si_b": False, "sd": False, "si": True}
    lines = [source(f"v{gate}", gate, start_high[gate], edges) for gate, edges in waves.items()]
    up = f"vup up 0 {VDD if up_set else 0}"
    return "\n".join(lines), up


def run(tmp_path, waves):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    text = DECK.read_text()
    control = text[text.index(".control"):]
    stub = (CASES / "drivers_stub.sp").read_text()
    sources, up = waves
    deck = stub.replace("{gates}", sources).replace("{up}", up) + control
    (tmp_path / "drivers.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "drivers.sp"], cwd=tmp_path, capture_output=True, text=True,
                            timeout=120)
    log = result.stdout + result.stderr
    figures = {name: float(value) for name, value in re.findall(r"^(\w+_ps) = (\S+)$", log, re.M)}
    return result.returncode, figures, log


P_RISE = [12, 8, 15, 10, 9, 11]
P_FALL = [7, 14, 6, 9, 10, 8]
N_RISE = [10, 9, 13, 4, 9, 12]
N_FALL = [8, 11, 6, 9, 18, 8]


# KNOWN ANSWERS

def test_known_overlaps_and_edge(tmp_path):
    code, figures, log = run(tmp_path, gates(P_RISE, P_FALL, N_RISE, N_FALL))
    assert code == 0, log
    assert figures["p_overlap_min_ps"] == pytest.approx(6, abs=0.05)
    assert figures["p_overlap_max_ps"] == pytest.approx(15, abs=0.05)
    assert figures["n_overlap_min_ps"] == pytest.approx(4, abs=0.05)
    assert figures["n_overlap_max_ps"] == pytest.approx(18, abs=0.05)
    # pulse 4: 10 ps on the P fall against 18 ps on the N fall; pulse 3: 10 against 4 on the rise
    assert figures["pn_difference_ps"] == pytest.approx(8, abs=0.05)
    assert figures["edge_ps"] == pytest.approx(0.8 * RAMP * 1e12, abs=0.5)


def test_break_before_make_is_negative(tmp_path):
    p_rise = list(P_RISE)
    p_rise[2] = -5
    n_fall = list(N_FALL)
    n_fall[1] = -3
    code, figures, log = run(tmp_path, gates(p_rise, P_FALL, N_RISE, n_fall))
    assert code == 0, log
    assert figures["p_overlap_min_ps"] == pytest.approx(-5, abs=0.05)
    assert figures["n_overlap_min_ps"] == pytest.approx(-3, abs=0.05)


@pytest.mark.parametrize("pulse", [0, 5])
def test_worst_difference_found_at_either_end(tmp_path, pulse):
    n_rise = list(P_RISE)
    n_fall = list(P_FALL)
    n_rise[pulse] += 7
    n_fall[5 - pulse] -= 3
    code, figures, log = run(tmp_path, gates(P_RISE, P_FALL, n_rise, n_fall))
    assert code == 0, log
    assert figures["pn_difference_ps"] == pytest.approx(7, abs=0.05)


@pytest.mark.parametrize("gate, index", [("su_b", 1), ("si", 10)])
def test_slowest_edge_found_on_any_gate(tmp_path, gate, index):
    waves = gates(P_RISE, P_FALL, N_RISE, N_FALL, slow=(gate, index, 2 * RAMP))
    code, figures, log = run(tmp_path, waves)
    assert code == 0, log
    assert figures["edge_ps"] == pytest.approx(1.6 * RAMP * 1e12, abs=0.5)


# BROKEN INPUTS

@pytest.mark.parametrize("waves, message", [
    (dict(skip=3), "crosses VDD/2 10 times"),
    (dict(glitch="sd"), "sd crosses VDD/2 14 times"),
    (dict(up_set=True), "came up with UP or DN set"),
])
def test_broken_gates_fail(tmp_path, waves, message):
    code, figures, log = run(tmp_path, gates(P_RISE, P_FALL, N_RISE, N_FALL, **waves))
    assert code != 0
    assert message in log
    assert not figures
