import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import drivers_post  # noqa: E402
from model.measure import MeasureError  # noqa: E402

POST = ROOT / "benches" / "drivers_post.py"
VDD = 3.3
OUT = 1.5
P_LEVEL = 1.6
N_LEVEL = 1.4
FIRST = 35e-9
PERIOD = 25e-9
WIDTH = 2e-9
RAMP = 250e-12
STEP = 1e-12

# Each switch carries K times its gate drive beyond VT, so it passes 1 uA
# with its gate 10 mV beyond threshold.
K = 1e-4
VT = 0.8
P_SWITCH = P_LEVEL - VT - 0.01
N_SWITCH = N_LEVEL + VT + 0.01

# From the centre of a 250 ps ramp to the instant the gate passes the switch's 1 uA level
P_LAG = (VDD / 2 - P_SWITCH) / VDD * RAMP
N_LAG = (N_SWITCH - VDD / 2) / VDD * RAMP

P_RISE = [200, 180, 230, 210, 190, 205]
P_FALL = [170, 220, 160, 190, 200, 185]
N_RISE = [150, 140, 170, 95, 150, 160]
N_FALL = [130, 160, 120, 150, 210, 135]


# TABLES

def write_table(folder, kind, gates=np.arange(-0.2, 3.5 + 1e-9, 0.05), sources=np.arange(0.3, 2.7 + 1e-9, 0.05),
                drop_row=False):
    rows = []
    for source in sources:
        for gate in gates:
            if kind == "p":
                forward = K * max(0.0, source - gate - VT)
                current = forward
            else:
                forward = K * max(0.0, gate - source - VT)
                current = -forward
            rows.append((gate, gate, source, OUT, current))
    if drop_row:
        rows.pop(7)
    names = drivers_post.TABLE_COLUMNS[kind]
    lines = [" v-sweep " + " ".join(names)] + [" ".join(f"{value:.10e}" for value in row) for row in rows]
    (folder / drivers_post.TABLE_FILES[kind]).write_text("\n".join(lines) + "\n")


# WAVEFORMS

def gate_wave(time, start_high, edges):
    level = np.full(time.shape, VDD if start_high else 0.0)
    for centre, rising, length in sorted(edges):
        low, high = (0.0, VDD) if rising else (VDD, 0.0)
        ramp = np.clip((time - (centre - length / 2)) / length, 0, 1)
        after = time >= centre - length / 2
        level = np.where(after, low + (high - low) * ramp, level)
    return level


def waveforms(p_rise=P_RISE, p_fall=P_FALL, n_rise=N_RISE, n_fall=N_FALL, skip=None, slow=None, shallow=None,
              p_bump=None, p_offset=0.0):
    time = np.arange(0, 190e-9, STEP)
    edges = {"su_b": [], "si_b": [], "sd": [], "si": []}
    for k in range(6):
        if k == skip:
            continue
        start = FIRST + k * PERIOD
        stop = start + WIDTH
        edges["su_b"] += [(start, False, RAMP), (stop + p_fall[k] * 1e-12, True, RAMP)]
        edges["si_b"] += [(start + p_rise[k] * 1e-12, True, RAMP), (stop, False, RAMP)]
        edges["sd"] += [(start, True, RAMP), (stop + n_fall[k] * 1e-12, False, RAMP)]
        edges["si"] += [(start + n_rise[k] * 1e-12, False, RAMP), (stop, True, RAMP)]
    if slow:
        gate, index = slow
        centre, rising, _ = edges[gate][index]
        edges[gate][index] = (centre, rising, 2 * RAMP)
    start_high = {"su_b": True, "si_b": False, "sd": False, "si": True}
    vectors = {"time": time, "vdd": np.full(time.shape, VDD)}
    for gate in edges:
        vectors[gate] = gate_wave(time, start_high[gate], edges[gate])
    if shallow:
        # the falling gate of one changeover stops at 1 V, above the switch's threshold
        centre = FIRST + shallow * PERIOD
        inside = (time > centre - RAMP) & (time < centre + 1.2e-9)
        vectors["su_b"][inside] = np.maximum(vectors["su_b"][inside], 1.0)
    vectors["p"] = np.full(time.shape, P_LEVEL + p_offset)
    vectors["n"] = np.full(time.shape, N_LEVEL)
    if p_bump:
        pulse, height = p_bump
        centre = FIRST + pulse * PERIOD + 400e-12
        vectors["p"] += height * np.clip(1 - np.abs(time - centre) / 100e-12, 0, None)
    vectors["out"] = np.full(time.shape, OUT)
    vectors["idle"] = np.full(time.shape, OUT)
    return vectors


def write_waveforms(folder, vectors):
    names = ["time"] + [drivers_post.VECTORS[key][0] for key in drivers_post.VECTORS]
    keys = ["time"] + list(drivers_post.VECTORS)
    data = np.column_stack([vectors[key] for key in keys])
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in data[::5]]
    (folder / drivers_post.DATA_FILE).write_text("\n".join(lines) + "\n")


def tables(folder):
    write_table(folder, "p")
    write_table(folder, "n")
    return {kind: drivers_post.read_switch_table(folder / name, kind)
            for kind, name in drivers_post.TABLE_FILES.items()}


def expected(delays, lag):
    return [delay - 2 * lag * 1e12 for delay in delays]


# KNOWN ANSWERS

def test_table_reads_back_the_current(tmp_path):
    table = tables(tmp_path)
    assert table["p"](0.3, 1.6, 1.5) == pytest.approx(K * 0.5, rel=1e-9)
    assert table["n"](2.7, 1.4, 1.5) == pytest.approx(K * 0.5, rel=1e-9)
    # A drain away from the table's moves all three terminals with it.
    assert table["p"](0.4, 1.7, 1.6) == pytest.approx(K * 0.5, rel=1e-9)
    assert table["p"](1.0, 1.6, 1.5) == 0


def test_known_overlaps(tmp_path):
    results = drivers_post.figures(waveforms(), tables(tmp_path))
    p = expected(P_RISE, P_LAG) + expected(P_FALL, P_LAG)
    n = expected(N_RISE, N_LAG) + expected(N_FALL, N_LAG)
    assert results["p_overlap_min_ps"] == pytest.approx(min(p), abs=0.3)
    assert results["p_overlap_max_ps"] == pytest.approx(max(p), abs=0.3)
    assert results["n_overlap_min_ps"] == pytest.approx(min(n), abs=0.3)
    assert results["n_overlap_max_ps"] == pytest.approx(max(n), abs=0.3)
    assert results["edge_ps"] == pytest.approx(0.8 * RAMP * 1e12, abs=0.5)
    assert results["p_excursion_mv"] == pytest.approx(0, abs=1e-6)


def test_threshold_twice_as_high_is_seen(tmp_path, monkeypatch):
    normal = drivers_post.figures(waveforms(), tables(tmp_path))
    monkeypatch.setattr(drivers_post, "THRESHOLD", 2e-6)
    doubled = drivers_post.figures(waveforms(), tables(tmp_path))
    # 10 mV more gate drive on each of the two crossings, at 13.2 mV/ps
    assert normal["p_overlap_min_ps"] - doubled["p_overlap_min_ps"] == pytest.approx(1.515, abs=0.3)


def test_break_before_make_is_negative(tmp_path):
    p_rise = list(P_RISE)
    p_rise[2] = 100
    n_fall = list(N_FALL)
    n_fall[4] = 40
    results = drivers_post.figures(waveforms(p_rise=p_rise, n_fall=n_fall), tables(tmp_path))
    assert results["p_overlap_min_ps"] == pytest.approx(100 - 2 * P_LAG * 1e12, abs=0.3)
    assert results["p_overlap_min_ps"] < 0
    assert results["n_overlap_min_ps"] == pytest.approx(40 - 2 * N_LAG * 1e12, abs=0.3)


@pytest.mark.parametrize("pulse", [0, 5])
def test_worst_found_at_either_end(tmp_path, pulse):
    p_rise = [200] * 6
    p_fall = [200] * 6
    p_rise[pulse] = 150
    p_fall[5 - pulse] = 260
    results = drivers_post.figures(waveforms(p_rise=p_rise, p_fall=p_fall), tables(tmp_path))
    assert results["p_overlap_min_ps"] == pytest.approx(150 - 2 * P_LAG * 1e12, abs=0.3)
    assert results["p_overlap_max_ps"] == pytest.approx(260 - 2 * P_LAG * 1e12, abs=0.3)


def test_excursion_of_the_source_node(tmp_path):
    results = drivers_post.figures(waveforms(p_bump=(3, 0.05)), tables(tmp_path))
    assert results["p_excursion_mv"] == pytest.approx(50, abs=0.5)
    assert results["n_excursion_mv"] == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("gate, index", [("su_b", 1), ("si", 10)])
def test_slowest_edge_on_any_gate(tmp_path, gate, index):
    results = drivers_post.figures(waveforms(slow=(gate, index)), tables(tmp_path))
    assert results["edge_ps"] == pytest.approx(1.6 * RAMP * 1e12, abs=0.5)


def test_post_prints_every_figure(tmp_path):
    write_table(tmp_path, "p")
    write_table(tmp_path, "n")
    write_waveforms(tmp_path, waveforms())
    write_power(tmp_path, supply_current(120e-6))
    result = subprocess.run([sys.executable, str(POST), str(tmp_path)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert list(printed) == ["p_overlap_min_ps", "p_overlap_max_ps", "n_overlap_min_ps", "n_overlap_max_ps",
                             "pn_difference_ps", "p_excursion_mv", "n_excursion_mv", "edge_ps", "p_off_v", "n_off_v",
                             "power_uw"]
    assert float(printed["p_overlap_min_ps"]) == pytest.approx(min(expected(P_RISE + P_FALL, P_LAG)), abs=0.5)
    assert float(printed["power_uw"]) == pytest.approx(120e-6 * VDD * 1e6, rel=1e-3)


# REDUCED SWING

def test_gates_timed_at_their_own_levels(tmp_path):
    # P gates between 0 and 1 V, N gates between 2 V and VDD, edges in the same places
    vectors = waveforms()
    for gate in ("su_b", "si_b"):
        vectors[gate] = vectors[gate] * (1.0 / VDD)
    for gate in ("sd", "si"):
        vectors[gate] = 2.0 + vectors[gate] * ((VDD - 2.0) / VDD)
    results = drivers_post.figures(vectors, tables(tmp_path))
    assert results["p_off_v"] == pytest.approx(1.0, abs=1e-6)
    assert results["n_off_v"] == pytest.approx(2.0, abs=1e-6)
    assert results["edge_ps"] == pytest.approx(0.8 * RAMP * 1e12, abs=0.5)

    # The P switch passes 1 uA at 0.79 V, 29% of the swing above the mid level, so
    # each changeover gains 2 x 0.29 of a ramp against the full swing's loss.
    p_lag = (0.5 - P_SWITCH) / 1.0 * RAMP
    p = expected(P_RISE + P_FALL, p_lag)
    assert results["p_overlap_min_ps"] == pytest.approx(min(p), abs=0.3)
    assert results["p_overlap_max_ps"] == pytest.approx(max(p), abs=0.3)


def test_ripple_on_the_off_level_leaves_the_edge_time(tmp_path):
    # SI_B dips 15% of its swing 200 ps after each rising edge ends, and recovers
    vectors = waveforms()
    time = vectors["time"]
    for k in range(6):
        end = FIRST + k * PERIOD + P_RISE[k] * 1e-12 + RAMP / 2
        vectors["si_b"] -= 0.15 * VDD * np.clip(1 - np.abs(time - end - 300e-12) / 100e-12, 0, None)
    results = drivers_post.figures(vectors, tables(tmp_path))
    assert results["edge_ps"] == pytest.approx(0.8 * RAMP * 1e12, abs=0.5)


@pytest.mark.parametrize("pair", ["p", "n"])
def test_off_level_is_the_worse_of_the_pair(tmp_path, pair):
    vectors = waveforms()
    first, second = ("su_b", "si_b") if pair == "p" else ("sd", "si")
    if pair == "p":
        vectors[first] = vectors[first] * (2.0 / VDD)
        vectors[second] = vectors[second] * (2.2 / VDD)
    else:
        vectors[first] = 1.0 + vectors[first] * ((VDD - 1.0) / VDD)
        vectors[second] = 1.3 + vectors[second] * ((VDD - 1.3) / VDD)
    results = drivers_post.figures(vectors, tables(tmp_path))
    assert results[f"{pair}_off_v"] == pytest.approx(2.0 if pair == "p" else 1.3, abs=1e-6)

    vectors[first], vectors[second] = vectors[second], vectors[first].copy()
    results = drivers_post.figures(vectors, tables(tmp_path))
    assert results[f"{pair}_off_v"] == pytest.approx(2.0 if pair == "p" else 1.3, abs=1e-6)


# POWER

def supply_current(mean, ripple=0.0):
    # a spike at each 40 MHz cycle on a steady current, drawn from the supply
    time = np.arange(0, 170e-9, 10e-12)
    spikes = ripple * np.clip(1 - np.abs(((time - 1e-9) % 25e-9) - 0.5e-9) / 0.5e-9, 0, None)
    spikes -= ripple * 0.5e-9 / 25e-9
    return time, -(mean + spikes)


def write_power(folder, current, name=None):
    time, values = current
    lines = ["time " + " ".join(drivers_post.POWER_VECTORS[key][0] for key in ("supply", "current"))]
    lines += [f"{t:.12e} {VDD:.12e} {value:.12e}" for t, value in zip(time, values)]
    (folder / (name or drivers_post.POWER_FILE)).write_text("\n".join(lines) + "\n")


def test_power_of_a_known_current(tmp_path):
    write_power(tmp_path, supply_current(45e-6, ripple=2e-3))
    vectors = drivers_post.find_vectors(drivers_post.read_wrdata(tmp_path / drivers_post.POWER_FILE),
                                        tmp_path / drivers_post.POWER_FILE, drivers_post.POWER_VECTORS)
    assert drivers_post.supply_power(vectors) == pytest.approx(45e-6 * VDD, rel=2e-3)


def test_power_needs_the_whole_window(tmp_path):
    time, values = supply_current(45e-6)
    keep = time < 150e-9
    write_power(tmp_path, (time[keep], values[keep]))
    vectors = drivers_post.find_vectors(drivers_post.read_wrdata(tmp_path / drivers_post.POWER_FILE),
                                        tmp_path / drivers_post.POWER_FILE, drivers_post.POWER_VECTORS)
    with pytest.raises(MeasureError, match="supply current covers"):
        drivers_post.supply_power(vectors)


# BROKEN INPUTS

@pytest.mark.parametrize("change, message", [
    (dict(skip=3), "crosses its mid level 10 times"),
    (dict(shallow=2), "do not hand over"),
    (dict(p_offset=1.5), "outside the switch table"),
])
def test_broken_waveforms_fail(tmp_path, change, message):
    with pytest.raises(MeasureError, match=message):
        drivers_post.figures(waveforms(**change), tables(tmp_path))


def test_gate_that_does_not_switch_fails(tmp_path):
    vectors = waveforms()
    vectors["si"] = np.full(vectors["time"].shape, 1.0)
    with pytest.raises(MeasureError, match="si swings 0 mV"):
        drivers_post.figures(vectors, tables(tmp_path))


def test_incomplete_table_fails(tmp_path):
    write_table(tmp_path, "p", drop_row=True)
    with pytest.raises(MeasureError, match="grid"):
        drivers_post.read_switch_table(tmp_path / drivers_post.TABLE_FILES["p"], "p")


def test_missing_and_garbled_files_fail(tmp_path):
    write_table(tmp_path, "p")
    write_waveforms(tmp_path, waveforms())
    write_power(tmp_path, supply_current(45e-6))
    result = subprocess.run([sys.executable, str(POST), str(tmp_path)], capture_output=True, text=True)
    assert result.returncode != 0
    assert "not found" in result.stderr

    write_table(tmp_path, "n")
    path = tmp_path / drivers_post.TABLE_FILES["n"]
    path.write_text(path.read_text().replace("e-01", "e-O1", 1))
    result = subprocess.run([sys.executable, str(POST), str(tmp_path)], capture_output=True, text=True)
    assert result.returncode != 0
    assert "not a number" in result.stderr
    assert result.stdout == ""

    write_table(tmp_path, "n")
    (tmp_path / drivers_post.POWER_FILE).unlink()
    result = subprocess.run([sys.executable, str(POST), str(tmp_path)], capture_output=True, text=True)
    assert result.returncode != 0
    assert "not found" in result.stderr
    assert result.stdout == ""
