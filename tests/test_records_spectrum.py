import math

import numpy as np
import pytest

from measure.thd import MeasureError
from records.spectrum import (band_power, bin_power, flicker_fit, harmonic_bin, measures, noise_sequence, relative,
                              uniform)

POINTS = 4096
PERIODS = 31
RATE = 100e3


def tone(harmonics=(), amplitude=1.0, dc=1.5, points=POINTS, periods=PERIODS):
    phase = 2 * np.pi * periods * np.arange(points) / points
    value = dc + amplitude * np.sin(phase + 0.4)
    for order, dbc in harmonics:
        value += amplitude * 10 ** (dbc / 20) * np.cos(order * phase + 0.1 * order)
    return value


def test_known_harmonics():
    found = measures(tone([(2, -80.0), (3, -90.0)]), PERIODS, RATE)
    expected = 10 * math.log10(10 ** -8 + 10 ** -9)
    assert found["thd_dbc"] == pytest.approx(expected, abs=0.01)
    assert found["sfdr_db"] == pytest.approx(80.0, abs=0.01)
    assert found["spur_hz"] == pytest.approx(2 * PERIODS * RATE / POINTS)
    assert found["fundamental_v"] == pytest.approx(1.0, rel=1e-9)


def test_largest_spur_in_either_order():
    lower = measures(tone([(2, -95.0), (5, -85.0)]), PERIODS, RATE)
    upper = measures(tone([(2, -85.0), (5, -95.0)]), PERIODS, RATE)
    assert lower["sfdr_db"] == pytest.approx(85.0, abs=0.01)
    assert upper["sfdr_db"] == pytest.approx(85.0, abs=0.01)
    assert lower["spur_hz"] == pytest.approx(5 * PERIODS * RATE / POINTS)
    assert upper["spur_hz"] == pytest.approx(2 * PERIODS * RATE / POINTS)


def test_spur_off_the_harmonics_sets_sfdr_and_floor_only():
    record = tone([(3, -100.0)])
    record += 10 ** (-70 / 20) * np.sin(2 * np.pi * 777 * np.arange(POINTS) / POINTS)
    found = measures(record, PERIODS, RATE)
    assert found["sfdr_db"] == pytest.approx(70.0, abs=0.01)
    assert found["thd_dbc"] == pytest.approx(-100.0, abs=0.01)
    assert found["floor_dbc"] == pytest.approx(-70.0, abs=0.01)
    assert found["floor_bin_dbc"] == pytest.approx(-70.0 - 10 * math.log10(POINTS // 2 - 10), abs=0.01)


def test_eleventh_harmonic_is_floor_not_thd():
    found = measures(tone([(11, -90.0)]), PERIODS, RATE)
    assert found["thd_dbc"] < -250
    assert found["floor_dbc"] == pytest.approx(-90.0, abs=0.01)


def test_white_floor_matches_its_density():
    density = 20e-9
    noise = noise_sequence(POINTS, RATE, density, 0.0, seed=3)
    assert noise.std() == pytest.approx(density * math.sqrt(RATE / 2), rel=0.05)
    found = measures(tone(amplitude=1.0) + noise, PERIODS, RATE)
    expected = 10 * math.log10(density ** 2 * RATE / 2 / 0.5)
    assert found["floor_dbc"] == pytest.approx(expected, abs=0.3)
    assert found["noise_uvrms"] == pytest.approx(density * math.sqrt(RATE / 2) * 1e6, rel=0.05)


def test_flicker_part_follows_its_slope():
    noise = noise_sequence(POINTS * 16, RATE, 1e-9, 1e-12, seed=5)
    steeper = noise_sequence(POINTS * 16, RATE, 0.0, 1e-12, seed=5, slope=2.0)
    power = bin_power(steeper)
    frequency = np.arange(power.size) * RATE / steeper.size
    ratio = power[(frequency > 200) & (frequency < 400)].mean() / power[(frequency > 2e3) & (frequency < 4e3)].mean()
    assert ratio == pytest.approx(100, rel=0.3)
    power = bin_power(noise)
    frequency = np.arange(power.size) * RATE / noise.size
    low = power[(frequency > 200) & (frequency < 400)].mean() / (RATE / noise.size)
    high = power[(frequency > 20e3) & (frequency < 40e3)].mean() / (RATE / noise.size)
    assert low == pytest.approx(1e-18 + 1e-12 * math.log(2) / 200, rel=0.3)
    assert high == pytest.approx(1e-18 + 1e-12 * math.log(2) / 20e3, rel=0.1)


def test_noise_is_repeatable_by_seed():
    assert np.array_equal(noise_sequence(64, RATE, 1e-9, 0, 11), noise_sequence(64, RATE, 1e-9, 0, 11))
    assert not np.array_equal(noise_sequence(64, RATE, 1e-9, 0, 11), noise_sequence(64, RATE, 1e-9, 0, 12))


@pytest.mark.parametrize("white, flicker, slope", [(13e-9, 1.56e-12, 1.14), (9e-9, 1.3e-12, 1.0), (20e-9, 4e-12, 0.9)])
def test_flicker_fit_recovers_a_density(white, flicker, slope):
    at_1hz = math.sqrt(white ** 2 + flicker)
    at_10k = math.sqrt(white ** 2 + flicker / 10e3 ** slope)
    band = math.sqrt(band_power(white ** 2, flicker, slope, (0.5, 150.0)))
    found = flicker_fit(at_10k, at_1hz, band)
    assert found == pytest.approx((white, flicker, slope), rel=1e-6)


def test_band_power_of_one_over_f():
    assert band_power(0.0, 1.0, 1.0, (0.5, 150.0)) == pytest.approx(math.log(300))
    assert band_power(1.0, 0.0, 1.0, (0.5, 150.0)) == pytest.approx(149.5)
    assert band_power(0.0, 1.0, 2.0, (1.0, 4.0)) == pytest.approx(0.75)


@pytest.mark.parametrize("figures", [(14.5e-9, 1250e-9, 20e-6), (14.5e-9, 1250e-9, 0.1e-6), (20e-9, 10e-9, 2e-6),
                                     (0.0, 1250e-9, 2e-6)])
def test_flicker_fit_refuses_figures_it_cannot_meet(figures):
    with pytest.raises(MeasureError):
        flicker_fit(*figures)


def test_folded_harmonic_bins():
    assert harmonic_bin(2, 31, 64) == 2
    assert harmonic_bin(3, 31, 128) == 128 - 93


def test_relative_puts_the_fundamental_at_zero():
    levels = relative(tone([(2, -60.0)]), PERIODS)
    assert levels[PERIODS] == pytest.approx(0.0)
    assert levels[2 * PERIODS] == pytest.approx(-60.0, abs=0.01)


def test_uniform_resamples_the_last_span():
    time = np.linspace(0, 1.2, 50001)
    value = np.sin(2 * np.pi * 5 * time)
    samples = uniform(time, value, 1.0, 256)
    grid = 0.2 + np.arange(256) / 256
    assert np.allclose(samples, np.sin(2 * np.pi * 5 * grid), atol=1e-9)


@pytest.mark.parametrize("periods", [32, 0, 2.5, 300])
def test_incoherent_or_folded_records_fail(periods):
    with pytest.raises(MeasureError):
        measures(tone(), periods, RATE)


@pytest.mark.parametrize("record", [np.array([]), np.ones(15), np.full(POINTS, np.nan), np.ones((64, 2))])
def test_garbled_records_fail(record):
    with pytest.raises(MeasureError):
        measures(record, PERIODS, RATE)


def test_record_without_fundamental_fails():
    with pytest.raises(MeasureError):
        measures(np.full(POINTS, 1.5), PERIODS, RATE)
