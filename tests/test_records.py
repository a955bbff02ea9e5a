import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import records

CURRENT = 100e-6
PHASES = np.round(np.arange(-5e-9, 5e-9 + 0.025e-9, 0.05e-9), 15)


def pump(kink=0.0, memory=0.0):
    """A charge curve with a slope step of kink at zero and a share memory of the previous phase."""
    def delivered(values, phase, previous_phase=0.0):
        slope = CURRENT * (1 + kink) if phase > 0 else CURRENT
        return slope * phase + memory * previous_phase
    return delivered


def test_straight_curve_has_no_inl(monkeypatch):
    monkeypatch.setattr(records.charge, "delivered_charge", pump())
    figures = records.linearity_figures(None, PHASES)
    assert figures["inl_pct"] == pytest.approx(0, abs=1e-9)
    assert figures["full_scale"] == pytest.approx(500e-15)
    assert figures["history"] == pytest.approx(0, abs=1e-24)


def test_kink_gives_its_known_inl(monkeypatch):
    # A least-squares line through a symmetric grid turns a kink d into close to 0.27 d.
    monkeypatch.setattr(records.charge, "delivered_charge", pump(kink=0.02))
    figures = records.linearity_figures(None, PHASES)
    assert 0.2 * 2 / 1.02 < figures["inl_pct"] < 0.35 * 2 / 1.02


def test_history_keeps_its_sign(monkeypatch):
    monkeypatch.setattr(records.charge, "delivered_charge", pump(memory=1e-7))
    assert records.linearity_figures(None, PHASES)["history"] == pytest.approx(1e-15)
    monkeypatch.setattr(records.charge, "delivered_charge", pump(memory=-1e-7))
    assert records.linearity_figures(None, PHASES)["history"] == pytest.approx(-1e-15)


def test_net_curve_subtracts_the_zero_cycle(monkeypatch):
    monkeypatch.setattr(records.charge, "delivered_charge", lambda values, phase, previous_phase=0.0: 1e-15 + CURRENT * phase)
    assert records.net_curve(None, np.array([0.0, 1e-9]))[1] == pytest.approx(100e-15)


def test_missing_pump_run_fails(tmp_path):
    with pytest.raises(records.MeasureError, match="not found"):
        records.bench_points(tmp_path)
