import math

import numpy as np
import pytest

from measure import powerdown_bench, steps_bench
from measure.settling import overshoot, settling, slew
from measure.thd import MeasureError

BAND = 0.24e-3


def grid(end, step=1e-9, seed=3):
    """Uneven time points, like an adaptive transient."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.3, 1.7, int(1.1 * end / step)) * step
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time[time <= end]


def exponential(time, start, initial, final, tau):
    after = np.clip(time - start, 0, None)
    return np.where(time < start, initial, final + (initial - final) * np.exp(-after / tau))


def write(path, time, *values):
    np.savetxt(path, np.column_stack([column for value in values for column in (time, value)]), fmt="%.12e")
    return path


# settling time

@pytest.mark.parametrize("initial, final", [(1.0, 2.0), (2.0, 1.0)])
def test_single_pole_settles_in_tau_log(initial, final):
    time = grid(5e-6)
    tau = 100e-9
    value = exponential(time, 1e-6, initial, final, tau)
    seconds, settled = settling(time, value, 1e-6, 5e-6, BAND, 0.5e-6)
    assert settled == pytest.approx(final, abs=1e-9)
    assert seconds == pytest.approx(tau * math.log(1.0 / BAND), rel=2e-3)


def test_slow_tail_sets_the_time():
    time = grid(5e-6)
    value = exponential(time, 1e-6, 1.0, 2.0, 30e-9) + exponential(time, 1e-6, 2e-3, 0.0, 250e-9) - 2e-3 * (time < 1e-6)
    seconds, _ = settling(time, value, 1e-6, 5e-6, BAND, 0.5e-6)
    assert seconds == pytest.approx(250e-9 * math.log(2e-3 / BAND), rel=0.02)


def test_band_is_around_the_settled_value_not_the_ideal_one():
    time = grid(5e-6)
    value = exponential(time, 1e-6, 1.0, 2.0012, 100e-9)
    seconds, settled = settling(time, value, 1e-6, 5e-6, BAND, 0.5e-6)
    assert settled == pytest.approx(2.0012, abs=1e-9)
    assert seconds == pytest.approx(100e-9 * math.log(1.0012 / BAND), rel=2e-3)


def test_no_step_fails():
    time = grid(5e-6)
    with pytest.raises(MeasureError, match="never leaves"):
        settling(time, np.full_like(time, 1.5), 1e-6, 5e-6, BAND, 0.5e-6)


def test_step_that_has_not_settled_fails():
    time = grid(5e-6)
    value = exponential(time, 1e-6, 1.0, 2.0, 1e-6)
    with pytest.raises(MeasureError, match="does not settle"):
        settling(time, value, 1e-6, 5e-6, BAND, 0.5e-6)


@pytest.mark.parametrize("damage", ["nan", "backwards"])
def test_garbled_record_fails(damage):
    time = grid(5e-6)
    value = exponential(time, 1e-6, 1.0, 2.0, 100e-9)
    if damage == "nan":
        value[100] = np.nan
    else:
        time = time[::-1].copy()
    with pytest.raises(MeasureError):
        settling(time, value, 1e-6, 5e-6, BAND, 0.5e-6)


# slew and overshoot

@pytest.mark.parametrize("initial, final", [(1.0, 2.0), (2.0, 1.0)])
def test_ramp_slew(initial, final):
    time = grid(2e-6)
    rate = 10e6
    value = np.clip(initial + np.sign(final - initial) * rate * np.clip(time - 0.5e-6, 0, None),
                    min(initial, final), max(initial, final))
    assert slew(time, value, 0.5e-6, 2e-6, initial, final) == pytest.approx(np.sign(final - initial) * rate, rel=1e-3)


def test_overshoot_in_the_step_direction_only():
    time = grid(3e-6)
    after = np.clip(time - 0.5e-6, 0, None)
    ringing = 2.0 - np.exp(-after / 100e-9) * np.cos(2 * np.pi * after / 400e-9)
    value = np.where(time < 0.5e-6, 1.0, ringing)
    omega, tau = 2 * np.pi / 400e-9, 100e-9
    lag = math.atan(1 / (omega * tau))
    peak = math.exp(-(math.pi - lag) / omega / tau) * math.cos(lag)
    assert overshoot(time, value, 0.5e-6, 3e-6, 2.0, +1) == pytest.approx(peak, rel=1e-3)
    assert overshoot(time, 3.0 - value, 0.5e-6, 3e-6, 1.0, -1) == pytest.approx(peak, rel=1e-3)
    assert overshoot(time, exponential(time, 0.5e-6, 1.0, 2.0, 100e-9), 0.5e-6, 3e-6, 2.0, +1) == 0.0


# steps bench

def steps_record(path, taus, recovery=(150e-9, 150e-9), gap=0.83, offset=1.2e-3):
    time = grid(110e-6, step=2e-9)
    levels = [(0.0, 1.5), (30e-6, 1.0), (35e-6, 2.0), (40e-6, 1.0), (45e-6, 1.5),
              (50e-6, 3.3), (70e-6, 1.5), (80e-6, 0.0), (100e-6, 1.5)]
    edge_tau = {35e-6: taus[0], 40e-6: taus[1], 70e-6: recovery[0], 100e-6: recovery[1]}
    vout = np.full_like(time, levels[0][1] + offset)
    source = np.full_like(time, 1.5)
    for (start, level), (_, previous) in zip(levels[1:], levels[:-1]):
        tau = edge_tau.get(start, 50e-9)
        after = time >= start
        now = vout[np.searchsorted(time, start) - 1]
        vout[after] = exponential(time[after], start, now, level + offset, tau)
        source[after] = 1.5 + (level - 1.5) / 4
    return write(path, time, vout, source, np.full_like(time, gap), np.full_like(time, 835e-6))


@pytest.mark.parametrize("taus", [(60e-9, 90e-9), (90e-9, 60e-9)])
def test_steps_worst_edge_either_order(tmp_path, taus):
    live, result = steps_bench.figures(steps_record(tmp_path / "steps_wave.txt", taus))
    assert live
    assert result["settle_us"] == pytest.approx(90e-3 * math.log(1.0 / BAND), rel=0.01)
    assert result["settle_up_us"] == pytest.approx(taus[0] * 1e6 * math.log(1.0 / BAND), rel=0.01)
    assert result["settle_down_us"] == pytest.approx(taus[1] * 1e6 * math.log(1.0 / BAND), rel=0.01)
    assert result["settle_up_lsb_us"] == pytest.approx(taus[0] * 1e6 * math.log(1.0 / steps_bench.LSB_BAND), rel=0.01)
    assert result["settle_down_lsb_us"] == pytest.approx(taus[1] * 1e6 * math.log(1.0 / steps_bench.LSB_BAND), rel=0.01)


@pytest.mark.parametrize("recovery", [(100e-9, 200e-9), (200e-9, 100e-9)])
def test_steps_worst_recovery_either_order(tmp_path, recovery):
    live, result = steps_bench.figures(steps_record(tmp_path / "steps_wave.txt", (60e-9, 60e-9), recovery))
    assert live
    assert result["recover_over_us"] == pytest.approx(recovery[0] * 1e6 * math.log(1.8 / BAND), rel=0.01)
    assert result["recover_under_us"] == pytest.approx(recovery[1] * 1e6 * math.log(1.5 / BAND), rel=0.01)
    assert result["recover_us"] == pytest.approx(max(result["recover_over_us"], result["recover_under_us"]))
    assert result["mid_scale_over_v"] == pytest.approx(1.5012, abs=1e-9)


def test_steps_dead_bias_gives_no_figure(tmp_path):
    live, result = steps_bench.figures(steps_record(tmp_path / "steps_wave.txt", (60e-9, 60e-9), gap=0.0))
    assert not live
    assert "settle_us" not in result and "recover_us" not in result


def test_steps_schedule_mismatch_fails(tmp_path):
    path = steps_record(tmp_path / "steps_wave.txt", (60e-9, 60e-9))
    data = np.loadtxt(path)
    data[:, 3] = 1.5
    np.savetxt(path, data)
    with pytest.raises(MeasureError, match="does not step"):
        steps_bench.figures(path)


def test_steps_garbled_file_fails(tmp_path):
    path = tmp_path / "steps_wave.txt"
    path.write_text("0 1.5 0 1.5\n1e-9 oops 1e-9 1.5\n")
    with pytest.raises(MeasureError):
        steps_bench.figures(path)


# powerdown bench

def powerdown_record(path, tau=1e-6, restart=True, dip=0.05, leak=2e-9, fall=140e-6):
    time = grid(180e-6, step=5e-9)
    vdd = np.full_like(time, 3.3)
    pd = np.where((time >= 40e-6) & (time < fall), 3.3, 0.0)
    vout = np.where(time < 40e-6, 1.5, 0.3)
    if restart:
        after = time >= fall
        vout[after] = 1.5 + (0.3 - 1.5) * np.exp(-(time[after] - fall) / tau)
        vout[after] -= dip * np.exp(-(time[after] - fall) / 1e-6)
    off = (time >= 40e-6) & ((time < fall) | (not restart))
    gap = np.where(off, 0.0, 0.83)
    idd = np.where(off, leak, 835e-6)
    iref = np.where(off, 30e-6, 0.0)
    return write(path, time, vout, vdd, gap, idd, iref, pd)


def test_powerdown_figures(tmp_path):
    live, result = powerdown_bench.figures(powerdown_record(tmp_path / "powerdown_wave.txt"))
    assert live
    assert result["idd_pd_na"] == pytest.approx(2.0, rel=1e-6)
    assert result["vref_pd_ua"] == pytest.approx(30.0, rel=1e-6)
    assert result["vout_pd_v"] == pytest.approx(0.3, abs=1e-9)
    assert result["wake_us"] == pytest.approx(math.log((1.2 + 0.05) / 0.49e-3), rel=2e-3)
    assert result["fall_excursion_mv"] == pytest.approx(-250.0, abs=6)
    assert result["rise_excursion_mv"] == pytest.approx(-300.0, abs=1e-6)


def test_powerdown_dip_below_ground_is_seen(tmp_path):
    live, result = powerdown_bench.figures(powerdown_record(tmp_path / "powerdown_wave.txt", dip=0.5))
    assert result["fall_excursion_mv"] == pytest.approx(200.0, abs=6)


def test_powerdown_no_restart_gives_no_wake_figure(tmp_path):
    live, result = powerdown_bench.figures(powerdown_record(tmp_path / "powerdown_wave.txt", restart=False))
    assert not live
    assert "wake_us" not in result


def test_powerdown_pd_that_never_falls_fails(tmp_path):
    with pytest.raises(MeasureError, match="never falls"):
        powerdown_bench.figures(powerdown_record(tmp_path / "powerdown_wave.txt", fall=200e-6))
