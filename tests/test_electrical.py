import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "plots"))

from electrical import TableError, read_values, spread

CASES = ROOT / "tests/cases/electrical"


def test_values_grouped_by_row():
    values = read_values(CASES / "values_good.csv")
    assert [where for where, _ in values["loop_phase_margin"]][:2] == ["tt vout=0.5", "tt vout=2.5"]
    assert len(values["mismatch_worst"]) == 3


def test_least_typical_largest_over_corners():
    values = read_values(CASES / "values_good.csv")
    assert spread(values["loop_phase_margin"]) == ("85.2", "93.2 to 96.7", "98.8")


def test_worst_in_either_order():
    # The largest sits at slow_cold in the file and the least at fast_hot; reversed, the same.
    entries = read_values(CASES / "values_good.csv")["mismatch_worst"]
    assert spread(entries) == ("0.007", "0.009", "0.023")
    assert spread(entries[::-1]) == ("0.007", "0.009", "0.023")


def test_no_typical_corner_leaves_typical_empty():
    assert spread([("slow_cold", 1.0), ("fast_hot", 2.0)]) == ("1", "", "2")


@pytest.mark.parametrize("name, message", [
    ("no_such.csv", "not found"),
    ("values_garbled.csv", "line 2"),
    ("values_empty.csv", "no values"),
])
def test_bad_values_fail(name, message):
    with pytest.raises(TableError, match=message):
        read_values(CASES / name)
