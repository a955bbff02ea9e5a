import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model.folding import (band_mean, folded_noise, input_phase_noise_dbc, locked_offset, mash111,
                           phase_errors, welch)
from model.measure import MeasureError

CURRENT = 100e-6
VCO_PERIOD = 1 / 868e6


def linear_pump(phase):
    return CURRENT * phase


def kinked_pump(phase):
    return np.where(phase > 0, 1.02 * CURRENT * phase, CURRENT * phase)


# MODULATOR

def test_mash_mean_is_the_fraction():
    offsets, fraction = mash111(0.3, 20000)
    assert fraction == pytest.approx(0.3, abs=1e-6)
    assert offsets.mean() == pytest.approx(fraction, abs=1e-3)


def test_mash_offsets_stay_in_third_order_range():
    offsets, _ = mash111(0.7075, 20000)
    assert offsets.min() >= -3 and offsets.max() <= 4
    assert offsets.min() < 0 and offsets.max() > 1


def test_mash_noise_is_third_order_shaped():
    # 60 dB a decade at low frequency: a decade down in frequency takes the
    # density down by far more than a first- or second-order shaper would.
    offsets, fraction = mash111(0.7075, 2 ** 17)
    frequency, density = welch(offsets - fraction, 40e6)
    low = band_mean(frequency, density, 0.2e6, 0.4e6)
    high = band_mean(frequency, density, 2e6, 4e6)
    assert 10 * np.log10(high / low) > 50


def test_mash_seed_fixes_the_sequence():
    assert np.array_equal(mash111(0.5, 1000, seed=3)[0], mash111(0.5, 1000, seed=3)[0])


@pytest.mark.parametrize("fraction", [-0.1, 1.0])
def test_mash_rejects_fraction_outside_range(fraction):
    with pytest.raises(ValueError, match="outside"):
        mash111(fraction, 100)


def test_phase_error_sign():
    # One cycle counted long puts the divider edge late: the reference leads.
    errors = phase_errors(np.array([0, 1, 0, 0]), 0.25, 1e-9)
    assert errors[1] > errors[0]
    assert errors[1] - errors[0] == pytest.approx(0.75e-9)


# SPECTRUM

def test_welch_white_noise_density():
    rate = 1e6
    samples = np.random.default_rng(5).normal(0, 2.0, 2 ** 16)
    frequency, density = welch(samples, rate, segment=1024)
    assert band_mean(frequency, density, 1e3, 4e5) == pytest.approx(2 * 2.0 ** 2 / rate, rel=0.1)


def test_welch_too_short_fails():
    with pytest.raises(MeasureError, match="fewer than one segment"):
        welch(np.zeros(100), 1e6, segment=1024)


def test_band_without_lines_fails():
    with pytest.raises(MeasureError, match="fewer than two"):
        band_mean(np.array([0.0, 1e6]), np.array([1.0, 1.0]), 10.0, 20.0)


# LOCK POINT

def test_locked_offset_of_a_linear_pump_cancels_the_mean():
    errors = np.array([1e-9, 2e-9, -0.5e-9])
    assert locked_offset(linear_pump, errors) == pytest.approx(-errors.mean(), abs=1e-15)


def test_locked_offset_moves_with_a_kink():
    errors = np.array([-2e-9, 2e-9])
    offset = locked_offset(kinked_pump, errors)
    assert offset < 0
    assert np.mean(kinked_pump(errors + offset)) == pytest.approx(0, abs=1e-20)


def test_locked_offset_fails_outside_the_curve():
    with pytest.raises(MeasureError, match="more than"):
        locked_offset(linear_pump, np.array([-6e-9, 6e-9]))


def test_locked_offset_fails_without_a_sign_change():
    with pytest.raises(MeasureError, match="does not change sign"):
        locked_offset(lambda phase: np.full_like(phase, 1e-15), np.array([0.0, 1e-9]))


# FOLDED NOISE

def test_kink_folds_noise_into_the_band():
    errors = phase_errors(*mash111(0.7075, 2 ** 16), VCO_PERIOD)
    ideal, _ = folded_noise(linear_pump, errors, (10e3, 100e3))
    kinked, _ = folded_noise(kinked_pump, errors, (10e3, 100e3))
    assert kinked > 100 * ideal


def test_double_current_gives_four_times_the_density():
    errors = phase_errors(*mash111(0.7075, 2 ** 15), VCO_PERIOD)
    single, _ = folded_noise(kinked_pump, errors, (10e3, 100e3))
    double, _ = folded_noise(lambda phase: 2 * kinked_pump(phase), errors, (10e3, 100e3))
    assert double == pytest.approx(4 * single, rel=1e-6)


def test_phase_noise_of_a_known_density():
    # 1 pA/rtHz on a 100 uA pump is 2 pi 1e-8 rad/rtHz at the reference.
    level = input_phase_noise_dbc(1e-24, 100e-6, 1.0)
    assert level == pytest.approx(10 * np.log10((2 * np.pi * 1e-8) ** 2 / 2))
    assert input_phase_noise_dbc(1e-24, 100e-6, 10.0) == pytest.approx(level + 20)
