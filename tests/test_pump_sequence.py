import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import pump_post
import pump_sequence as seq

DECK = ROOT / "benches/pump.sp"
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def parse_pwl(text, source):
    """Breakpoints of one PWL source in the stimulus text, levels in units of vdd."""
    block = re.search(rf"^{source} \S+ 0 pwl\(\n(.*?)^\+ \)$", text, re.M | re.S)
    assert block, f"no PWL source {source}"
    fields = " ".join(line[1:] for line in block.group(1).splitlines()).split()
    assert len(fields) % 2 == 0
    times = np.array([float(field.rstrip("n")) * 1e-9 for field in fields[0::2]])
    levels = np.array([{"0": 0, "{vdd}": 1}[field] for field in fields[1::2]])
    return times, levels


def rising_edges(times, levels):
    """Mid-points of the 0 to vdd ramps."""
    rising = np.nonzero((levels[:-1] == 0) & (levels[1:] == 1))[0]
    return (times[rising] + times[rising + 1]) / 2, times[rising + 1] - times[rising]


@pytest.fixture(scope="module")
def waveforms():
    text = seq.render()
    return parse_pwl(text, "vref_src"), parse_pwl(text, "vdiv_src")


def test_pwl_time_strictly_increases(waveforms):
    for times, _ in waveforms:
        assert times[0] == 0
        assert np.all(np.diff(times) > 0)


def test_edges_are_150_ps_and_clocks_start_low(waveforms):
    for times, levels in waveforms:
        edges, durations = rising_edges(times, levels)
        assert durations == pytest.approx(150e-12, abs=0.1e-12)
        assert edges[0] == pytest.approx(seq.START, abs=0.1e-12)
        assert np.all(levels[times < seq.START - 75e-12] == 0)


def test_windows_hold_the_right_edges(waveforms):
    (ref_times, ref_levels), (div_times, div_levels) = waveforms
    ref_edges, _ = rising_edges(ref_times, ref_levels)
    div_edges, _ = rising_edges(div_times, div_levels)
    _, measurements = seq.sequence()

    for measurement in measurements:
        start, stop = seq.window(measurement.cycle)
        ref = ref_edges[(ref_edges >= start) & (ref_edges < stop)]
        div = div_edges[(div_edges >= start) & (div_edges < stop)]
        assert len(ref) == 1 and len(div) == 1
        assert ref[0] == pytest.approx(seq.reference_edge(measurement.cycle), abs=0.1e-12)
        assert div[0] - ref[0] == pytest.approx(measurement.phase, abs=0.1e-12)


def test_positive_phase_means_up_pulse(waveforms):
    (ref_times, ref_levels), (div_times, div_levels) = waveforms
    ref_edges, _ = rising_edges(ref_times, ref_levels)
    div_edges, _ = rising_edges(div_times, div_levels)
    _, measurements = seq.sequence()
    plus = next(m for m in measurements if m.name == "sweep" and m.phase == 5e-9)
    minus = next(m for m in measurements if m.name == "sweep" and m.phase == -5e-9)

    # An ideal phase detector: UP from the REF edge until the DIV edge, DN the other way.
    for measurement, sign in ((plus, 1), (minus, -1)):
        start, stop = seq.window(measurement.cycle)
        ref = ref_edges[(ref_edges >= start) & (ref_edges < stop)][0]
        div = div_edges[(div_edges >= start) & (div_edges < stop)][0]
        assert np.sign(div - ref) == sign
        assert abs(div - ref) == pytest.approx(5e-9, abs=0.1e-12)


def test_sequence_layout():
    phases, measurements = seq.sequence()
    sweep = [m for m in measurements if m.name == "sweep"]
    assert [m.phase * 1e9 for m in sweep] == pytest.approx(
        [0, -0.25, 0.25, -0.5, 0.5, -1, 1, -2, 2, -3, 3, -4, 4, -5, 5], abs=1e-9)
    for measurement in measurements:
        assert phases[measurement.reference - 3:measurement.reference + 1] == [0.0] * 4
        gap = 1 if measurement.name == "sweep" else 2
        assert measurement.reference == measurement.cycle - gap

    history = {m.name: m for m in measurements if m.name != "sweep"}
    assert phases[history["after_plus"].cycle - 1] == 5e-9
    assert phases[history["after_minus"].cycle - 1] == -5e-9
    assert history["after_plus"].phase == history["after_minus"].phase == 5e-9
    assert phases[-2:] == [0.0, 0.0]
    assert seq.window(len(phases) - 1)[1] <= seq.stop_time()


def test_committed_stimulus_is_current():
    assert seq.INCLUDE.read_text() == seq.render()


def test_stimulus_states_stop_time():
    text = seq.render()
    assert text.startswith("* ")
    match = re.search(r"^\.param tstop=([0-9.]+)n$", text, re.M)
    assert match
    assert float(match.group(1)) * 1e-9 == pytest.approx(seq.stop_time(), abs=1e-15)


def test_ngspice_reads_the_stimulus(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    _, measurements = seq.sequence()
    plus = next(m for m in measurements if m.name == "sweep" and m.phase == 5e-9)
    rise = plus.cycle + seq.lead_in_cycles() + 1
    deck = tmp_path / "stimulus.sp"
    deck.write_text("\n".join([
        "* stimulus check",
        ".param vdd=3.0",
        f".include {seq.INCLUDE}",
        "rref ref_src 0 1k",
        "rdiv div_src 0 1k",
        ".tran 0.05n {tstop}",
        ".control",
        "set num_threads=1",
        "run",
        f"meas tran ref_plus when v(ref_src)=1.5 rise={rise}",
        f"meas tran div_plus when v(div_src)=1.5 rise={rise}",
        "meas tran top max v(div_src)",
        "meas tran stop max time",
        ".endc",
        ".end",
        ""]))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True,
                            text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    values = dict(re.findall(r"^(\w+)\s+=\s+(\S+)", result.stdout, re.M))

    assert float(values["ref_plus"]) == pytest.approx(seq.reference_edge(plus.cycle), abs=1e-12)
    assert float(values["div_plus"]) == pytest.approx(seq.reference_edge(plus.cycle) + 5e-9, abs=1e-12)
    assert float(values["top"]) == pytest.approx(3.0)
    assert float(values["stop"]) == pytest.approx(seq.stop_time(), rel=1e-9)


# PUMP DECK

def spice_number(text):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?s?", text.lower())
    assert match, f"not a SPICE number: {text}"
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def control_lines(deck=DECK):
    block = re.search(r"^\.control$(.*?)^\.endc$", deck.read_text(), re.M | re.S | re.I)
    assert block, f"{deck.name} has no .control block"
    return [line.split() for line in block.group(1).splitlines() if line.strip()]


def test_spice_numbers():
    assert spice_number("3225n") == pytest.approx(3.225e-6)
    assert spice_number("20p") == pytest.approx(20e-12)
    assert spice_number("1meg") == pytest.approx(1e6)
    assert spice_number("3.2e-6") == pytest.approx(3.2e-6)


def test_deck_runs_to_the_stop_time():
    runs = [fields for fields in control_lines() if fields[0].lower() == "tran"]
    assert len(runs) == 1, f"{DECK.name} should hold one tran line"
    assert len(runs[0]) >= 3
    assert spice_number(runs[0][2]) == pytest.approx(seq.stop_time(), abs=1e-12)


def test_deck_writes_every_vector_the_post_script_reads():
    lines = [[field.lower() for field in fields] for fields in control_lines()]
    assert ["set", "wr_singlescale"] in lines and ["set", "wr_vecnames"] in lines
    writes = [fields for fields in lines if fields[0] == "wrdata"]
    assert len(writes) == 1, f"{DECK.name} should hold one wrdata line"
    assert writes[0][1] == pump_post.DATA_FILE
    written = set(writes[0][2:])
    for key, spellings in pump_post.VECTORS.items():
        assert written & set(spellings), f"{DECK.name} does not write {spellings[0]}"
