import numpy as np
import pytest

from measure import static_gain_bench, unity_bench
from measure.levels import largest_deviation, read_record, settled, slope
from measure.thd import MeasureError

CASES = "tests/cases"


def uneven_time(stop, count=4000, seed=3):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.1, 3.0, count)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time * stop / time[-1]


def corners(start, levels, hold, edge=100e-9, rest=1.5):
    points_t, points_v = [0.0, start], [rest, rest]
    for k, level in enumerate(levels):
        points_t += [start + k * hold + edge, start + (k + 1) * hold]
        points_v += [level, level]
    return points_t, points_v


def staircase(start, levels, hold):
    """The bench's input: rest until start, then each level for hold seconds behind a linear edge.
    Returns it with its corners, which the simulator keeps as time points."""
    points_t, points_v = corners(start, levels, hold)
    return (lambda time: np.interp(time, points_t, points_v)), points_t


def record(path, stop, vip, vout_of, gap=0.83, idd=830e-6):
    wave, breakpoints = vip
    time = np.union1d(uneven_time(stop), [t for t in breakpoints if t <= stop])
    vin = wave(time)
    vout = vout_of(vin)
    columns = [time, vout, time, vin, time, np.full_like(time, gap), time, np.full_like(time, idd)]
    np.savetxt(path, np.column_stack(columns), fmt="%.12e")
    return path


def test_settled_is_a_time_average():
    time = uneven_time(1.0)
    assert settled(time, 2.0 + 0 * time, 0.2, 0.4) == pytest.approx(2.0)
    assert settled(time, 3.0 * time, 0.2, 0.4) == pytest.approx(0.9, rel=1e-6)


def test_settled_refuses_a_window_off_the_record():
    time = uneven_time(1.0)
    with pytest.raises(MeasureError):
        settled(time, time, 0.5, 1.2)
    with pytest.raises(MeasureError):
        settled(time, time, 0.4, 0.4)


def test_slope_in_both_orders():
    assert slope([1.25, 1.75], [0.5, 2.5]) == pytest.approx(4.0)
    assert slope([1.75, 1.25], [2.5, 0.5]) == pytest.approx(4.0)
    assert slope([1.25, 1.5, 1.75], [1.75, 1.5, 1.25]) == pytest.approx(-1.0)
    with pytest.raises(MeasureError):
        slope([1.5, 1.5], [1.0, 2.0])


def test_deviation_is_signed_and_the_largest():
    inputs = np.array([1.25, 1.375, 1.5, 1.625, 1.75])

    def deviation(offsets, order=slice(None)):
        return largest_deviation(inputs[order], (inputs + np.array(offsets))[order])

    assert deviation([2e-4, 0, 0, 0, -1e-4]) == pytest.approx(2e-4)
    assert deviation([2e-4, 0, 0, 0, -1e-4], slice(None, None, -1)) == pytest.approx(2e-4)
    assert deviation([-1e-4, 0, 0, 0, 3e-4]) == pytest.approx(3e-4)
    assert deviation([-5e-4, 1e-4, 1e-4, 1e-4, 1e-4]) == pytest.approx(-6e-4)
    with pytest.raises(MeasureError):
        largest_deviation([1.25, 1.75], [1.25, 1.75])


def test_unity_record_with_known_gain(tmp_path):
    vip = staircase(40e-6, unity_bench.LEVELS, 5e-6)
    # the bow is even, so the slope between the ends keeps 1.0002 and the top end deviates most
    path = record(tmp_path / "unity_wave.txt", 66e-6, vip,
                  lambda v: 1.5 + 1.0002 * (v - 1.5) + 2e-4 + 4e-3 * (v - 1.5) ** 2)
    live, result = unity_bench.figures(path)
    assert live
    assert result["gain_vv"] == pytest.approx(1.0002, abs=1e-7)
    assert result["deviation_uv"] == pytest.approx(300.0, abs=0.1)
    assert result["offset_mv"] == pytest.approx(0.2, abs=1e-4)


def test_dead_record_gives_no_figure(tmp_path):
    vip = staircase(40e-6, unity_bench.LEVELS, 5e-6)
    path = record(tmp_path / "unity_wave.txt", 66e-6, vip, lambda v: v, gap=0.01)
    live, result = unity_bench.figures(path)
    assert not live
    assert "gain_vv" not in result and "deviation_uv" not in result


def test_gain_record_with_known_gain(tmp_path):
    vip = staircase(40e-6, static_gain_bench.LEVELS, 5e-6)
    path = record(tmp_path / "static_gain_wave.txt", 51e-6, vip, lambda v: 1.5 + 3.99 * (v - 1.5) - 4e-3)
    time = uneven_time(51e-6)
    np.savetxt(tmp_path / "static_gain_vref.txt", np.column_stack([time, (1.5 - vip[0](time) * 4 + 4.5) / 40e3]))
    live, result = static_gain_bench.figures(path)
    assert live
    assert result["gain_vv"] == pytest.approx(3.99, abs=1e-6)
    assert result["vout_low_v"] == pytest.approx(1.5 - 3.99 * 0.25 - 4e-3, abs=1e-6)
    assert result["vref_low_ua"] == pytest.approx(25, abs=1e-3)
    assert result["vref_high_ua"] == pytest.approx(-25, abs=1e-3)


def test_gain_record_without_the_reference_current_fails(tmp_path):
    vip = staircase(40e-6, static_gain_bench.LEVELS, 5e-6)
    path = record(tmp_path / "static_gain_wave.txt", 51e-6, vip, lambda v: 4 * v - 4.5)
    with pytest.raises(MeasureError, match="static_gain_vref.txt"):
        static_gain_bench.figures(path)


def test_levels_in_the_wrong_order_fail(tmp_path):
    vip = staircase(40e-6, static_gain_bench.LEVELS[::-1], 5e-6)
    path = record(tmp_path / "static_gain_wave.txt", 51e-6, vip, lambda v: 4 * v - 4.5)
    with pytest.raises(MeasureError):
        static_gain_bench.figures(path)


def test_short_record_fails(tmp_path):
    vip = staircase(40e-6, static_gain_bench.LEVELS, 5e-6)
    path = record(tmp_path / "static_gain_wave.txt", 47e-6, vip, lambda v: 4 * v - 4.5)
    with pytest.raises(MeasureError):
        static_gain_bench.figures(path)


def test_missing_and_garbled_records_fail(tmp_path):
    with pytest.raises(MeasureError):
        read_record(tmp_path / "none.txt", 39.9e-6, (1.25, 1.75), ((43e-6, 45e-6), (48e-6, 50e-6)))
    with pytest.raises(MeasureError):
        read_record(f"{CASES}/levels_garbled.txt", 39.9e-6, (1.25, 1.75), ((43e-6, 45e-6), (48e-6, 50e-6)))
