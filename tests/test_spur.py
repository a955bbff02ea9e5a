import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import spur
from model.measure import MeasureError

LEAKAGE_DECK = ROOT / "benches/leakage.sp"


# RIPPLE AND SPUR

def test_filter_is_the_shunt_capacitor_at_the_reference():
    assert abs(spur.filter_impedance(40e6)) == pytest.approx(1 / (2 * math.pi * 40e6 * 47e-12), rel=1e-3)
    assert abs(spur.filter_impedance(1e3)) == pytest.approx(1 / (2 * math.pi * 1e3 * 517e-12), rel=1e-3)


def test_one_femtocoulomb_a_cycle():
    # 1 fC on 47 pF is 21.3 uV peak to peak, a sawtooth whose fundamental is
    # that over pi, 6.77 uV. At 1 MHz/V that swings the VCO by 6.77 Hz, a
    # modulation index of 1.69e-7 at 40 MHz, and each sideband is half of it.
    peak_to_peak, fundamental = spur.ripple(1e-15)
    assert peak_to_peak == pytest.approx(21.28e-6, rel=1e-3)
    assert fundamental == pytest.approx(21.28e-6 / math.pi, rel=1e-3)
    assert spur.spur_dbc(fundamental) == pytest.approx(20 * math.log10(6.773 / 80e6), abs=0.01)
    assert spur.spur_dbc(fundamental, 10e6) == pytest.approx(spur.spur_dbc(fundamental) + 20, abs=1e-9)


def test_twice_the_charge_is_6_db():
    once = spur.spur_dbc(spur.ripple(1e-15)[1])
    twice = spur.spur_dbc(spur.ripple(2e-15)[1])
    assert twice - once == pytest.approx(6.02, abs=0.01)


@pytest.mark.parametrize("leak, zero", [(1e-9, -0.5e-15), (-1e-9, 0.5e-15), (-1e-9, -0.5e-15)])
def test_both_terms_count_at_full_size_whatever_their_signs(leak, zero):
    assert spur.cycle_charge(leak, zero) == pytest.approx(25e-18 + 0.5e-15, rel=1e-12)


def test_no_ripple_gives_no_spur():
    with pytest.raises(MeasureError):
        spur.spur_dbc(0.0)


# RUN FOLDERS

def write_runs(spec, leak=(-0.02, 0.01, 0.3), zero=(0.8, -0.4), pump_zero=1.2, corner="fast_hot"):
    folder = spec / "leakage" / corner
    folder.mkdir(parents=True)
    lines = ["Note: a line ngspice writes"]
    for name, value in zip(("low", "mid", "high"), leak):
        lines += [f"leak_{name}_na = {value}", f"idle_offset_{name}_mv = 9.1"]
    (folder / "run.log").write_text("\n".join(lines) + "\n")
    for vout, value in zip((0.5, 2.5), zero):
        folder = spec / "charge" / f"{corner}_vout_{vout}"
        folder.mkdir(parents=True)
        (folder / "post.log").write_text(f"full_scale_fc = 497.1\nzero_fc = {value}\nzero_abs_fc = {abs(value)}\n")
    if pump_zero is not None:
        folder = spec / "pump" / corner
        folder.mkdir(parents=True)
        (folder / "post.log").write_text(f"zero_fc = {pump_zero}\n")


def test_rows_read_each_voltage_from_its_own_run(tmp_path):
    write_runs(tmp_path)
    table = spur.rows([tmp_path], "fast_hot")
    assert [row[0] for row in table] == [0.5, 1.5, 2.5]
    assert [row[1] for row in table] == pytest.approx([-0.02e-9, 0.01e-9, 0.3e-9])
    assert [row[2] for row in table] == pytest.approx([0.8e-15, 1.2e-15, -0.4e-15])
    assert table[2][3] == pytest.approx((0.3e-9 * 25e-9 + 0.4e-15) / 47e-12, rel=1e-9)


def test_runs_are_found_across_spec_folders(tmp_path):
    write_runs(tmp_path / "first")
    write_runs(tmp_path / "second", leak=(1.0, 1.0, 1.0), zero=(2.0, 2.0), pump_zero=2.0)
    shutil.rmtree(tmp_path / "first" / "leakage")
    shutil.rmtree(tmp_path / "first" / "pump")
    table = spur.rows([tmp_path / "first", tmp_path / "second"], "fast_hot")
    assert [row[1] for row in table] == pytest.approx([1e-9, 1e-9, 1e-9])
    assert [row[2] for row in table] == pytest.approx([0.8e-15, 2.0e-15, -0.4e-15])


def test_rows_without_a_pump_run_count_the_leakage_alone(tmp_path):
    write_runs(tmp_path, pump_zero=None)
    table = spur.rows([tmp_path], "fast_hot")
    assert table[1][2] is None
    assert table[1][3] == pytest.approx(0.01e-9 * 25e-9 / 47e-12, rel=1e-9)


def test_missing_leakage_run_fails(tmp_path):
    write_runs(tmp_path)
    shutil.rmtree(tmp_path / "leakage" / "fast_hot")
    with pytest.raises(MeasureError, match="no run of the leakage bench at fast_hot"):
        spur.rows([tmp_path], "fast_hot")


def test_garbled_figure_fails(tmp_path):
    write_runs(tmp_path)
    (tmp_path / "charge" / "fast_hot_vout_0.5" / "post.log").write_text("zero_fc = 0.8.1\n")
    with pytest.raises(MeasureError, match="not a number"):
        spur.rows([tmp_path], "fast_hot")


def test_missing_figure_fails(tmp_path):
    write_runs(tmp_path)
    log = tmp_path / "leakage" / "fast_hot" / "run.log"
    log.write_text(log.read_text().replace("leak_high_na = 0.3", "leak_high_na not computed"))
    with pytest.raises(MeasureError, match="no figure leak_high_na"):
        spur.rows([tmp_path], "fast_hot")


def test_script_prints_a_table_and_fails_on_a_missing_run(tmp_path):
    write_runs(tmp_path)
    result = subprocess.run([sys.executable, str(ROOT / "benches/spur.py"), str(tmp_path)],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    assert len([line for line in result.stdout.splitlines() if line.startswith("| ")]) == 4

    result = subprocess.run([sys.executable, str(ROOT / "benches/spur.py"), str(tmp_path), "--corner", "tt"],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "no run of the leakage bench at tt" in result.stderr


# LEAKAGE DECK

STAND_IN = """.subckt brimatch VDD VSS IREF UP DN OUT
rleak {end} OUT 1e9
ridle OUT idle 1
rref IREF VSS 1k
.ends brimatch
.param vdd=3.3
"""


@pytest.mark.parametrize("end, expected_na", [("VDD", (2.8, 1.8, 0.8)), ("VSS", (-0.5, -1.5, -2.5))])
def test_leakage_deck_sign_and_voltages(tmp_path, end, expected_na):
    # A leak from VDD charges the filter up and reads positive, one to ground
    # reads negative, and each figure belongs to its own output voltage.
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    text = LEAKAGE_DECK.read_text()
    assert ".include ../spice/brimatch.spice" in text
    text = text.replace(".include ../spice/brimatch.spice", STAND_IN.format(end=end))
    (tmp_path / "leakage.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "leakage.sp"], cwd=tmp_path, capture_output=True, text=True,
                            timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    values = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M))
    leaks = [float(values[name]) for name in spur.LEAKAGE_FIGURES.values()]
    assert leaks == pytest.approx(expected_na, rel=1e-3)
    assert float(values["idle_offset_high_mv"]) == pytest.approx(0, abs=1e-6)
