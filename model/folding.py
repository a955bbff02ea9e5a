import numpy as np

from model.measure import MeasureError

REFERENCE_HZ = 40e6
ACCUMULATOR_BITS = 20


# MODULATOR

def mash111(fraction, cycles, seed=1, bits=ACCUMULATOR_BITS):
    """Divider offsets y[n] of a third-order MASH 1-1-1, and the fraction that its word gives.

    The first accumulator takes a one-LSB random dither, so that a rational
    fraction does not leave spurs in place of noise. The dither is differenced
    before it is added: a white dither would integrate into a phase random walk
    that swamps the band below 100 kHz.
    """
    if not 0 <= fraction < 1:
        raise ValueError(f"fraction {fraction} is outside [0, 1)")
    if cycles < 3:
        raise ValueError(f"{cycles} cycles are too few")
    modulus = 1 << bits
    word = int(round(fraction * modulus))
    dither = np.diff(np.random.default_rng(seed).integers(0, 2, cycles + 1))

    first = second = third = 0
    carries = np.zeros((3, cycles), dtype=np.int64)
    for n in range(cycles):
        first += word + int(dither[n])
        carries[0, n], first = divmod(first, modulus)
        second += first
        carries[1, n], second = divmod(second, modulus)
        third += second
        carries[2, n], third = divmod(third, modulus)

    c1, c2, c3 = carries
    return c1 + np.diff(c2, prepend=0) + np.diff(c3, n=2, prepend=[0, 0]), word / modulus


def phase_errors(offsets, fraction, vco_period):
    """Time by which each reference edge leads its divider edge, in s.

    A divider count above the mean ratio puts the divider edge late, which
    the pump answers with UP. The fraction must be the word's own, as any
    difference from the true mean integrates into a phase ramp.
    """
    return vco_period * np.cumsum(offsets - fraction)


# LOCK POINT

def locked_offset(charge, errors, span=5e-9, steps=60):
    """Static phase offset at which the pump's mean charge a cycle is zero.

    A locked loop shifts every phase error by this offset, so a bent charge
    curve moves the operating point as well as folding noise.
    """
    def mean_charge(offset):
        return float(np.mean(charge(errors + offset)))

    low, high = -span - errors.min(), span - errors.max()
    if low > high:
        raise MeasureError(f"phase errors span {np.ptp(errors) * 1e9:.3g} ns, more than +-{span * 1e9:.3g} ns")
    at_low, at_high = mean_charge(low), mean_charge(high)
    if at_low > 0 or at_high < 0:
        raise MeasureError("the mean charge does not change sign inside the charge curve's span")
    for _ in range(steps):
        middle = (low + high) / 2
        if mean_charge(middle) > 0:
            high = middle
        else:
            low = middle
    return (low + high) / 2


# SPECTRUM

def welch(samples, rate, segment=8192):
    """One-sided power spectral density by Hann-windowed averaged periodograms, half overlap."""
    samples = np.asarray(samples, dtype=float)
    if samples.size < segment:
        raise MeasureError(f"{samples.size} samples are fewer than one segment of {segment}")
    window = np.hanning(segment)
    scale = 1.0 / (rate * np.sum(window ** 2))
    step = segment // 2
    starts = range(0, samples.size - segment + 1, step)

    power = np.zeros(segment // 2 + 1)
    for start in starts:
        piece = samples[start:start + segment]
        spectrum = np.fft.rfft((piece - piece.mean()) * window)
        power += np.abs(spectrum) ** 2
    power *= scale / len(starts)
    power[1:-1] *= 2
    return np.fft.rfftfreq(segment, 1.0 / rate), power


def band_mean(frequency, density, low, high):
    inside = (frequency >= low) & (frequency <= high)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"fewer than two spectral lines between {low:.3g} and {high:.3g} Hz")
    return float(np.mean(density[inside]))


# FOLDED NOISE

def folded_noise(charge, errors, band, reference_hz=REFERENCE_HZ, segment=8192):
    """In-band output current noise density (A^2/Hz) of a pump with this charge curve.

    The pump's charge a cycle is its output current averaged over the reference
    period, so the current noise is the charge sequence times the reference rate.
    """
    offset = locked_offset(charge, errors)
    current = charge(errors + offset) * reference_hz
    frequency, density = welch(current, reference_hz, segment)
    return band_mean(frequency, density, *band), offset


def input_phase_noise_dbc(current_density, pump_current, divider_ratio):
    """Phase noise at the VCO output in dBc/Hz that an in-band pump current noise gives.

    The phase detector and pump give I / 2 pi amperes a radian of reference
    phase, and the loop multiplies reference phase by the divider ratio.
    """
    phase_density = current_density / (pump_current / (2 * np.pi)) ** 2 * divider_ratio ** 2
    return 10 * np.log10(phase_density / 2)
