import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model.gmid import (COLUMNS, GmidError, log_slope, lookup, read_gmid_table, sweep,
                        write_table)

CASES = ROOT / "tests/cases"
THERMAL_VOLTAGE = 1.380649e-23 * 300.15 / 1.602176634e-19


# ARITHMETIC

def exponential(vgs, slope_factor, scale=1e-15):
    return scale * np.exp(vgs / (slope_factor * THERMAL_VOLTAGE))


def test_exponential_gives_inverse_slope():
    vgs = np.arange(0, 0.4, 0.01)
    gm_id = log_slope(vgs, exponential(vgs, 1.3))
    assert np.allclose(gm_id, 1 / (1.3 * THERMAL_VOLTAGE), rtol=0.005)


def test_current_scale_does_not_move_gm_id():
    vgs = np.arange(0, 0.4, 0.01)
    single = log_slope(vgs, exponential(vgs, 1.3))
    double = log_slope(vgs, exponential(vgs, 1.3, scale=2e-15))
    assert np.allclose(single, double, rtol=1e-9)


def test_slope_factor_of_two_is_caught():
    vgs = np.arange(0, 0.4, 0.01)
    steep = log_slope(vgs, exponential(vgs, 1.3))
    shallow = log_slope(vgs, exponential(vgs, 2.6))
    assert np.allclose(steep / shallow, 2.0, rtol=0.005)


def test_gds_over_id_along_vds():
    vds = np.array([1.49, 1.50, 1.51])
    current = 1e-6 * (1 + 0.05 * vds)
    assert log_slope(vds, current)[1] == pytest.approx(0.05 / (1 + 0.05 * 1.5), rel=1e-4)


def test_non_positive_current_fails():
    with pytest.raises(GmidError, match="positive"):
        log_slope([0.0, 0.01, 0.02], [1e-12, 0.0, 2e-12])


# TABLE READER

def test_missing_table_fails():
    with pytest.raises(GmidError, match="not found"):
        read_gmid_table(CASES / "no_such_table.csv")


def test_garbled_table_fails():
    with pytest.raises(GmidError, match="line 3"):
        read_gmid_table(CASES / "gmid_garbled.csv")


def test_empty_table_fails():
    with pytest.raises(GmidError, match="empty"):
        read_gmid_table(CASES / "gmid_empty.csv")


# LOOKUP

def ekv_rows(l_um, scale, slope_factor=1.3):
    """Rows of an EKV-shaped device, whose gm/ID falls from 1/(n UT) with VGS."""
    vgs = np.round(np.arange(0, 3.31, 0.01), 6)
    rows = []
    for vds in (0.5, 1.5):
        x = vgs / (2 * slope_factor * THERMAL_VOLTAGE)
        current = scale * np.log1p(np.exp(x)) ** 2
        gm_id = log_slope(vgs, current)
        for k in range(len(vgs)):
            rows.append((l_um, vds, vgs[k], current[k], gm_id[k], 0.01 * scale * 1e6, 0.4, 0.1))
    return rows


def test_lookup_returns_the_point_on_the_table(tmp_path):
    path = tmp_path / "table.csv"
    write_table(path, ekv_rows(2.0, 1e-7) + ekv_rows(4.0, 2e-7))
    table = read_gmid_table(path)
    assert tuple(table) == COLUMNS

    point = lookup(table, 2.0, 8.0, 1.5)
    rows = [row for row in ekv_rows(2.0, 1e-7) if row[1] == 1.5]
    vgs = np.array([row[2] for row in rows])
    gm_id = np.array([row[4] for row in rows])
    expected_vgs = np.interp(8.0, gm_id[::-1], vgs[::-1])
    assert point["vgs"] == pytest.approx(expected_vgs, abs=1e-6)
    assert point["id_per_um"] == pytest.approx(
        np.interp(expected_vgs, vgs, [row[3] for row in rows]), rel=0.01)


def test_lookup_interpolates_in_length(tmp_path):
    path = tmp_path / "table.csv"
    write_table(path, ekv_rows(2.0, 1e-7) + ekv_rows(4.0, 2e-7))
    table = read_gmid_table(path)
    short = lookup(table, 2.0, 8.0, 1.5)
    long = lookup(table, 4.0, 8.0, 1.5)
    middle = lookup(table, 3.0, 8.0, 1.5)
    assert long["id_per_um"] == pytest.approx(2 * short["id_per_um"], rel=1e-4)
    assert middle["id_per_um"] == pytest.approx(1.5 * short["id_per_um"], rel=1e-4)


def test_lookup_outside_the_table_fails(tmp_path):
    path = tmp_path / "table.csv"
    write_table(path, ekv_rows(2.0, 1e-7) + ekv_rows(4.0, 2e-7))
    table = read_gmid_table(path)
    with pytest.raises(GmidError, match="outside"):
        lookup(table, 3.0, 40.0, 1.5)
    with pytest.raises(GmidError, match="outside"):
        lookup(table, 5.0, 8.0, 1.5)
    with pytest.raises(GmidError, match="VDS"):
        lookup(table, 2.0, 8.0, 1.0)


# NGSPICE

def test_tt_sweep_of_one_length(tmp_path):
    written = sweep(tmp_path, corners=("tt",), lengths=(3.0,))
    assert sorted(path.name for path in written) == ["sg13_hv_nmos_tt.csv", "sg13_hv_pmos_tt.csv"]
    for path in written:
        table = read_gmid_table(path)
        assert len(table["vgs"]) == 2 * 331
        assert 20 < table["gm_id"].max() < 40
        point = lookup(table, 3.0, 8.0, 1.5)
        assert 0.5 < point["vgs"] < 1.2
        assert 0.05e-6 < point["id_per_um"] < 5e-6
