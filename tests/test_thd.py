import numpy as np
import pytest

from measure import thd

F0 = 10e3
PERIODS = 8


def simulator_time(periods=9.37, steps_per_period=2000, seed=1):
    """Time points with step sizes spread over a factor of ten, like an adaptive transient."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.2, 2.0, int(periods * steps_per_period * 1.2))
    steps *= 1 / (F0 * steps_per_period * steps.mean())
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time[time <= periods / F0]


def waveform(time, amplitude=1.0, harmonics=None, dc=1.5, phase=0.3):
    value = dc + amplitude * np.sin(2 * np.pi * F0 * time + phase)
    for order, (dbc, sign) in (harmonics or {}).items():
        value += sign * amplitude * 10 ** (dbc / 20) * np.sin(order * (2 * np.pi * F0 * time + phase))
    return value


def write_wrdata(path, *waves):
    columns = []
    for time, value in waves:
        columns += [time, value]
    np.savetxt(path, np.column_stack(columns), fmt="%.10e")
    return str(path)


def measure(value, time):
    return thd.distortion(time, value, F0, PERIODS)


# distortion figures

def test_pure_sine():
    time = simulator_time()
    result = measure(waveform(time), time)
    assert result["thd_dbc"] < -120
    assert result["fundamental_v"] == pytest.approx(1.0, rel=1e-3)
    assert result["dc_v"] == pytest.approx(1.5, abs=1e-6)


def test_known_hd2_and_hd3():
    time = simulator_time()
    result = measure(waveform(time, harmonics={2: (-60, 1), 3: (-70, 1)}), time)
    assert result["hd2_dbc"] == pytest.approx(-60, abs=0.2)
    assert result["hd3_dbc"] == pytest.approx(-70, abs=0.2)
    expected = 10 * np.log10(10 ** -6 + 10 ** -7)
    assert result["thd_dbc"] == pytest.approx(expected, abs=0.2)


def test_floor_with_small_hd2():
    time = simulator_time()
    result = measure(waveform(time, harmonics={2: (-110, 1)}), time)
    assert result["hd2_dbc"] == pytest.approx(-110, abs=1.0)


def test_fundamental_amplitude():
    time = simulator_time()
    result = measure(waveform(time, amplitude=1.0, harmonics={2: (-60, 1)}), time)
    assert result["fundamental_v"] == pytest.approx(1.0, rel=1e-3)


def test_harmonic_sign_does_not_change_thd():
    time = simulator_time()
    positive = measure(waveform(time, harmonics={2: (-65, 1), 3: (-72, 1)}), time)
    negative = measure(waveform(time, harmonics={2: (-65, -1), 3: (-72, -1)}), time)
    assert negative["thd_dbc"] == pytest.approx(positive["thd_dbc"], abs=0.01)
    assert negative["hd2_dbc"] == pytest.approx(-65, abs=0.2)


@pytest.mark.parametrize("hd2, hd3", [(-62, -75), (-75, -62)])
def test_hd2_and_hd3_kept_apart(hd2, hd3):
    time = simulator_time()
    result = measure(waveform(time, harmonics={2: (hd2, 1), 3: (hd3, 1)}), time)
    assert result["hd2_dbc"] == pytest.approx(hd2, abs=0.2)
    assert result["hd3_dbc"] == pytest.approx(hd3, abs=0.2)


def test_non_uniform_steps_match_uniform():
    harmonics = {2: (-80, 1), 3: (-90, -1), 5: (-95, 1)}
    uniform = np.arange(0, 9.5 / F0, 1 / (F0 * 2000))
    jittered = simulator_time(periods=9.5, seed=7)
    reference = measure(waveform(uniform, harmonics=harmonics), uniform)
    result = measure(waveform(jittered, harmonics=harmonics), jittered)
    for name in ("thd_dbc", "hd2_dbc", "hd3_dbc"):
        assert result[name] == pytest.approx(reference[name], abs=0.05)
    assert result["hd2_dbc"] == pytest.approx(-80, abs=0.2)


# gain at the fundamental

def test_gain_ratio_and_phase():
    time = simulator_time()
    source = (time, waveform(time, amplitude=0.25, dc=1.5))
    output = (time, waveform(time, amplitude=1.0, dc=1.5, phase=0.3 - np.radians(30)))
    magnitude, phase = thd.gain(source, output, F0, PERIODS)
    assert magnitude == pytest.approx(4.0, abs=1e-4)
    assert phase == pytest.approx(-30, abs=0.01)
    magnitude, phase = thd.gain(output, source, F0, PERIODS)
    assert magnitude == pytest.approx(0.25, abs=1e-5)
    assert phase == pytest.approx(30, abs=0.01)


# command line

def test_command_line(tmp_path, capsys):
    time = simulator_time()
    path = write_wrdata(tmp_path / "wave.txt",
                        (time, waveform(time, amplitude=1.0, harmonics={2: (-60, 1)})),
                        (time, waveform(time, amplitude=0.25)))
    assert thd.main([path, "--f0", "10000", "--periods", "8", "--input", "1"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["hd2_dbc"]) == pytest.approx(-60, abs=0.2)
    assert float(printed["fundamental_v"]) == pytest.approx(1.0, rel=1e-3)
    assert float(printed["gain"]) == pytest.approx(4.0, abs=1e-4)


def test_missing_file(tmp_path, capsys):
    assert thd.main([str(tmp_path / "none.txt"), "--f0", "10000", "--periods", "8"]) != 0
    assert "cannot read" in capsys.readouterr().err


@pytest.mark.parametrize("text", ["", "time value\n1 2\n", "0 1\n1e-6 x\n", "0\n1e-6\n"])
def test_empty_or_garbled_file(tmp_path, text):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(thd.MeasureError):
        thd.load_wrdata(str(path))
    assert thd.main([str(path), "--f0", "10000", "--periods", "8"]) != 0


def test_nan_values(tmp_path):
    time = simulator_time()
    value = waveform(time)
    value[len(value) // 2] = np.nan
    path = write_wrdata(tmp_path / "nan.txt", (time, value))
    with pytest.raises(thd.MeasureError, match="NaN"):
        thd.load_wrdata(path)
    assert thd.main([path, "--f0", "10000", "--periods", "8"]) != 0


def test_record_too_short(tmp_path, capsys):
    time = simulator_time(periods=7.5)
    path = write_wrdata(tmp_path / "short.txt", (time, waveform(time)))
    assert thd.main([path, "--f0", "10000", "--periods", "8"]) != 0
    assert "shorter than 8 periods" in capsys.readouterr().err
