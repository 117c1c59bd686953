"""Measures of a coherently sampled record: THD, SFDR and the noise floor, and a seeded
noise sequence with a white and a 1/f part."""

import math

import numpy as np
from scipy.optimize import brentq

from measure.thd import HARMONICS, MeasureError, resample


def uniform(time, value, span, points):
    """The last span seconds of a simulator record on points uniform samples."""
    # thd.resample takes whole periods of f0, so the record is handed over as one period
    return resample(time, value, 1 / span, 1, points)


def harmonic_bin(order, periods, points):
    """The bin of a harmonic, folded about the Nyquist bin."""
    index = (order * periods) % points
    return min(index, points - index)


def bin_power(samples):
    """Mean-square value of each bin from DC to Nyquist, in the record's units squared."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or samples.size < 16 or samples.size % 2:
        raise MeasureError("a record must be one even run of at least 16 samples")
    if not np.all(np.isfinite(samples)):
        raise MeasureError("the record contains NaN or infinite values")
    spectrum = np.fft.rfft(samples) / samples.size
    power = 2 * np.abs(spectrum) ** 2
    power[0] /= 2
    power[-1] /= 2
    return power


def check_coherent(periods, points):
    if periods < 1 or int(periods) != periods:
        raise MeasureError("periods must be a positive integer")
    if math.gcd(int(periods), points) != 1:
        raise MeasureError(f"{periods} periods in {points} points repeat the same samples, so the record is not coherent")
    if max(HARMONICS) * periods >= points // 2:
        raise MeasureError(f"harmonic {max(HARMONICS)} of {periods} periods lies beyond the Nyquist bin")


def relative(samples, periods):
    """Each bin's power in dB relative to the fundamental (dBc), DC included."""
    power = bin_power(samples)
    check_coherent(periods, len(samples))
    fundamental = power[int(periods)]
    if not fundamental > np.delete(power, [0, int(periods)]).max():
        raise MeasureError(f"bin {periods} is not the largest tone, so it holds no fundamental")
    return 10 * np.log10(np.maximum(power, np.finfo(float).tiny) / fundamental)


def measures(samples, periods, rate):
    """THD over the harmonics of measure.thd, SFDR against the largest other bin, and the
    noise floor over every bin that is neither DC, the fundamental nor one of those harmonics.
    floor_dbc is the floor integrated from the first bin to Nyquist, floor_bin_dbc its mean
    per bin."""
    power = bin_power(samples)
    points = len(samples)
    check_coherent(periods, points)
    periods = int(periods)
    fundamental = power[periods]

    harmonics = sorted({harmonic_bin(order, periods, points) for order in HARMONICS})
    noise = np.ones(power.size, dtype=bool)
    noise[[0, periods, *harmonics]] = False
    others = power.copy()
    others[[0, periods]] = 0
    spur = int(np.argmax(others))
    if not fundamental > others[spur]:
        raise MeasureError(f"bin {periods} is not the largest tone, so it holds no fundamental")
    tiny = np.finfo(float).tiny
    floor = power[noise].sum()
    return {
        "fundamental_v": math.sqrt(2 * fundamental),
        "thd_dbc": 10 * math.log10(max(power[harmonics].sum(), tiny) / fundamental),
        "sfdr_db": 10 * math.log10(fundamental / max(others[spur], tiny)),
        "spur_hz": spur * rate / points,
        "floor_dbc": 10 * math.log10(max(floor, tiny) / fundamental),
        "floor_bin_dbc": 10 * math.log10(max(floor / noise.sum(), tiny) / fundamental),
        "noise_uvrms": math.sqrt(floor) * 1e6,
    }


def band_power(white_squared, flicker, slope, band):
    """Integral of white^2 + flicker / f^slope over band, in V^2."""
    low, high = band
    if math.isclose(slope, 1.0):
        part = math.log(high / low)
    else:
        part = (high ** (1 - slope) - low ** (1 - slope)) / (1 - slope)
    return white_squared * (high - low) + flicker * part


def flicker_fit(white_at, at_1hz, band_rms, band=(0.5, 150.0), at=10e3):
    """White density (V/rtHz), flicker coefficient and slope of w^2 + k / f^slope through
    the density at 1 Hz, the density at a white-region frequency and the rms over a band."""
    if not 0 < white_at < at_1hz or band_rms <= 0:
        raise MeasureError("the densities must be positive with the 1 Hz one above the white-region one")

    def parts(slope):
        flicker = (at_1hz ** 2 - white_at ** 2) / (1 - at ** -slope)
        return white_at ** 2 - flicker * at ** -slope, flicker

    def excess(slope):
        white_squared, flicker = parts(slope)
        return band_power(white_squared, flicker, slope, band) - band_rms ** 2

    slopes = [slope for slope in np.linspace(0.5, 2.0, 301) if parts(slope)[0] > 0]
    for low, high in zip(slopes, slopes[1:]):
        if excess(low) * excess(high) <= 0:
            slope = brentq(excess, low, high, xtol=1e-12)
            white_squared, flicker = parts(slope)
            return math.sqrt(white_squared), flicker, slope
    raise MeasureError("no flicker slope from 0.5 to 2 meets both densities and the band's rms with a white part left")


def noise_sequence(points, rate, white, flicker, seed, slope=1.0):
    """A periodic sequence of points samples at rate whose one-sided density is
    white^2 + flicker / f^slope (V^2/Hz) at every bin, with random phases and Rayleigh magnitudes."""
    if points % 2 or points < 16:
        raise MeasureError("noise length must be even and at least 16")
    rng = np.random.default_rng(seed)
    frequency = np.arange(points // 2 + 1) * rate / points
    density = np.zeros(frequency.size)
    density[1:] = white ** 2 + flicker / frequency[1:] ** slope
    scale = np.sqrt(points * rate * density / 2)
    spectrum = scale * (rng.standard_normal(frequency.size) + 1j * rng.standard_normal(frequency.size)) / math.sqrt(2)
    spectrum[-1] = scale[-1] * rng.standard_normal()
    return np.fft.irfft(spectrum, points)
