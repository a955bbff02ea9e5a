import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "plots"))

from montecarlo import samples
from noise import contributions
from model.measure import MeasureError
from runs import run_folder

CASES = ROOT / "tests/cases/montecarlo"


def test_samples_read_in_order():
    assert list(samples(CASES / "good", "1.5")) == [-0.152292, 0.75]


@pytest.mark.parametrize("case, vout, message", [
    ("good", "2.5", "no samples"),
    ("garbled", "1.5", "0 lines"),
    ("twice", "1.5", "2 lines"),
])
def test_bad_samples_fail(case, vout, message):
    with pytest.raises(MeasureError, match=message):
        samples(CASES / case, vout)


def test_run_folder_names_corner_and_condition():
    assert run_folder(CASES / "good", "spread", "tt", vout="1.5", sample="1").name == "tt_vout_1.5_sample_1"
    with pytest.raises(MeasureError, match="no run of spread"):
        run_folder(CASES / "good", "spread", "fast_hot", vout="1.5")


# NOISE CONTRIBUTIONS

def test_noise_contributions_in_picoamperes():
    groups, circuit = contributions(ROOT / "tests/cases/noise_plot/good")
    assert groups["replica_source"] == pytest.approx(3.9)
    assert groups["total"] == pytest.approx(7.5)
    assert circuit == pytest.approx(7.38751)


@pytest.mark.parametrize("case, message", [
    ("short", "no replica_source"),
    ("no_circuit", "0 lines of noise_circuit_pa"),
    ("missing", "not found"),
])
def test_bad_noise_contributions_fail(case, message):
    with pytest.raises(MeasureError, match=message):
        contributions(ROOT / "tests/cases/noise_plot" / case)
