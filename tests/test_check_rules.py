import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import check_rules  # noqa: E402
from check_rules import RuleError  # noqa: E402

SCRIPT = ROOT / "layout" / "check_rules.py"
ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL4 = (50, 0)
TOPMETAL2 = (134, 0)


def draw(path, boxes):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("TOP")
    for layer, box in boxes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def tie(x=0.0, y=0.0):
    return [(ACTIV, (x, y, x + 1, y + 1)), (PSD, (x - 0.2, y - 0.2, x + 1.2, y + 1.2))]


def figures(path):
    lines, violations = check_rules.check(path)
    return lines, violations


def lu_b(path):
    lines, violations = figures(path)
    line = next(line for line in lines if "LU.b" in line)
    return float(line.split("= ")[1].split()[0]), violations


def least_space(path, rule, layer):
    lines, violations = figures(path)
    line = next(line for line in lines if f"{rule} {layer} " in line)
    return line.split("= ")[1].split(" (")[0], violations


# LU.B

@pytest.mark.parametrize("reach, passes", [(19.9, True), (20.1, False), (10.0, True), (40.0, False)])
def test_n_plus_along_an_axis(tmp_path, reach, passes):
    path = draw(tmp_path / "axis.gds", tie() + [(ACTIV, (1.5, 0, 1 + reach, 1))])
    worst, violations = lu_b(path)
    assert worst == pytest.approx(reach, abs=0.011)
    assert (not violations) == passes


@pytest.mark.parametrize("distance, passes", [(19.9, True), (20.1, False)])
def test_n_plus_on_the_diagonal(tmp_path, distance, passes):
    # A square reach would take in the corner out to 28 um.
    offset = distance / 2 ** 0.5
    far = 1 + offset
    path = draw(tmp_path / "diagonal.gds", tie() + [(ACTIV, (far - 0.4, far - 0.4, far, far))])
    worst, violations = lu_b(path)
    assert worst == pytest.approx(distance, abs=0.011)
    assert (not violations) == passes


def test_every_part_of_an_area_counts(tmp_path):
    # The area touches the tie's reach but its far end lies 30 um away.
    path = draw(tmp_path / "long.gds", tie() + [(ACTIV, (2, 0, 31, 1))])
    worst, violations = lu_b(path)
    assert worst == pytest.approx(30, abs=0.011)
    assert violations


def test_n_plus_in_a_well_is_ignored(tmp_path):
    path = draw(tmp_path / "well.gds", tie() + [(ACTIV, (2, 0, 5, 1)), (ACTIV, (60, 0, 62, 1)),
                                                (NWELL, (58, -2, 64, 3))])
    worst, violations = lu_b(path)
    assert worst == pytest.approx(4, abs=0.011)
    assert not violations


def test_n_plus_without_a_tie_fails(tmp_path):
    path = draw(tmp_path / "no_tie.gds", [(ACTIV, (0, 0, 2, 1))])
    lines, violations = figures(path)
    assert violations
    assert "inf" in next(line for line in lines if "LU.b" in line)


# WIDE-METAL SPACING

def two_lines(path, layer, width, gap, run, other=0.2):
    return draw(path, [(layer, (0, 0, width, run)), (layer, (width + gap, 0, width + gap + other, run))])


@pytest.mark.parametrize("rule, layer, gds, width, gap, passes", [
    ("Mn.e", "Metal2", METAL2, 0.4, 0.24, True),
    ("Mn.e", "Metal2", METAL2, 0.4, 0.23, False),
    ("Mn.e", "Metal4", METAL4, 0.4, 0.23, False),
    ("M1.e", "Metal1", METAL1, 0.31, 0.22, True),
    ("M1.e", "Metal1", METAL1, 0.31, 0.21, False),
    ("Mn.e", "Metal2", METAL2, 0.4, 0.12, False),
    ("Mn.e", "Metal2", METAL2, 0.4, 0.48, True),
])
def test_space_beside_a_wide_line(tmp_path, rule, layer, gds, width, gap, passes):
    path = two_lines(tmp_path / "lines.gds", gds, width, gap, 2.0)
    shown, violations = least_space(path, rule, layer)
    assert shown == f"{gap:.3f} um"
    assert (not violations) == passes


def test_short_run_and_narrow_line_pass(tmp_path):
    path = two_lines(tmp_path / "short.gds", METAL2, 0.4, 0.15, 0.9)
    assert not figures(path)[1]
    path = two_lines(tmp_path / "narrow.gds", METAL2, 0.39, 0.15, 2.0)
    assert not figures(path)[1]


@pytest.mark.parametrize("gap, passes", [(0.6, True), (0.55, False)])
def test_lines_wider_and_longer_than_10_um(tmp_path, gap, passes):
    path = two_lines(tmp_path / "wide.gds", METAL2, 10.5, gap, 11.0)
    shown, violations = least_space(path, "Mn.f", "Metal2")
    assert shown == f"{gap:.3f} um"
    assert (not violations) == passes


@pytest.mark.parametrize("gap, run, passes", [(5.0, 60.0, True), (4.9, 60.0, False), (4.0, 49.0, True)])
def test_top_metal_2(tmp_path, gap, run, passes):
    path = two_lines(tmp_path / "top.gds", TOPMETAL2, 5.5, gap, run, other=3.0)
    assert (not figures(path)[1]) == passes


@pytest.mark.parametrize("first, second", [(0.20, 0.23), (0.23, 0.20)])
def test_least_space_found_in_either_place(tmp_path, first, second):
    path = draw(tmp_path / "three.gds", [(METAL2, (0, 0, 0.4, 2)), (METAL2, (-first - 0.2, 0, -first, 2)),
                                          (METAL2, (0.4 + second, 0, 0.6 + second, 2))])
    shown, violations = least_space(path, "Mn.e", "Metal2")
    assert shown == "0.200 um"
    assert len(violations) == 2


# BROKEN INPUTS

def run(*paths):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, paths)], capture_output=True, text=True)


def test_clean_layout_exits_zero(tmp_path):
    result = run(two_lines(tmp_path / "clean.gds", METAL2, 0.4, 0.3, 2.0))
    assert result.returncode == 0, result.stderr
    assert "0.300 um" in result.stdout


def test_violation_exits_non_zero(tmp_path):
    result = run(two_lines(tmp_path / "close.gds", METAL2, 0.4, 0.2, 2.0))
    assert result.returncode == 1
    assert "violation: close.gds: Mn.e Metal2 space 0.200 um" in result.stdout


def test_missing_garbled_and_empty_files_fail(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58 this is no stream")
    empty = tmp_path / "empty.gds"
    layout = db.Layout()
    layout.create_cell("TOP")
    layout.write(str(empty))
    for path, message in ((tmp_path / "missing.gds", "file not found"), (garbled, "not a readable layout"),
                          (empty, "is empty")):
        with pytest.raises(RuleError, match=message):
            check_rules.check(path)
        result = run(path)
        assert result.returncode == 1
        assert message in result.stderr
