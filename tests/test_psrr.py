import math
from pathlib import Path

import numpy as np
import pytest

from measure import psrr
from measure.thd import MeasureError

CASES = Path(__file__).resolve().parent / "cases"
LIVE = "start 1.5009 0.83284 0.00083507\nop 1.5009 0.83284 0.00083507\n"


def sweep(start=10.0, stop=1e9, per_decade=50):
    decades = math.log10(stop / start)
    return start * 10 ** (np.arange(int(round(decades * per_decade)) + 1) / per_decade)


def one_pole(frequency, dc_db=60.0, pole=1e3):
    """Rejection that falls 20 dB a decade above the pole, 0 dB near dc_db's decades above it."""
    return dc_db - 10 * np.log10(1 + (frequency / pole) ** 2)


def write_curve(folder, frequency, rejection, phase=None):
    phase = np.zeros_like(frequency) if phase is None else phase
    path = Path(folder) / "psrr_curve.txt"
    np.savetxt(path, np.column_stack([frequency, rejection, frequency, phase]), fmt="%.10e")
    return path


def write_state(folder, text=LIVE):
    path = Path(folder) / "psrr_state.txt"
    path.write_text(text)
    return path


# spot figures and the 0 db crossing

def test_spot_on_one_pole():
    frequency = sweep()
    rejection = one_pole(frequency)
    assert psrr.at(frequency, rejection, 10e3) == pytest.approx(60 - 10 * math.log10(101), abs=0.02)
    assert psrr.at(frequency, rejection, 100.0) == pytest.approx(60 - 10 * math.log10(1.01), abs=0.02)
    assert psrr.at(frequency, rejection, 1e6) == pytest.approx(0.0, abs=0.02)


def test_spot_between_points_is_log_interpolated():
    frequency = np.array([1e3, 1e5])
    rejection = np.array([60.0, 20.0])
    assert psrr.at(frequency, rejection, 1e4) == pytest.approx(40.0)


def test_spot_outside_sweep_fails():
    frequency = sweep(100.0, 1e6)
    with pytest.raises(MeasureError):
        psrr.at(frequency, one_pole(frequency), 10e6)


def test_zero_crossing_of_one_pole():
    frequency = sweep()
    crossing = psrr.zero_crossing(frequency, one_pole(frequency))
    assert crossing == pytest.approx(1e3 * math.sqrt(1e6 - 1), rel=0.005)


def test_zero_crossing_is_the_first_fall():
    # below 0 db from 4 mhz to 30 mhz, as the amplifier's curve dips and climbs again
    frequency = sweep()
    rejection = one_pole(frequency, dc_db=72.0, pole=1e3) + 20 * np.log10(1 + (frequency / 3e7) ** 2)
    crossing = psrr.zero_crossing(frequency, rejection)
    assert crossing == pytest.approx(10 ** (72 / 20) * 1e3, rel=0.02)


def test_zero_crossing_absent_or_at_the_start():
    frequency = sweep(10.0, 1e5)
    assert psrr.zero_crossing(frequency, one_pole(frequency)) is None
    with pytest.raises(MeasureError):
        psrr.zero_crossing(frequency, -one_pole(frequency))


# input files

def test_curve_reads_rejection_and_phase(tmp_path):
    frequency = sweep(10.0, 1e6, 10)
    write_curve(tmp_path, frequency, one_pole(frequency), np.full(frequency.size, 45.0))
    read, rejection, phase = psrr.load_curve(tmp_path / "psrr_curve.txt")
    assert np.allclose(read, frequency) and np.allclose(rejection, one_pole(frequency))
    assert np.all(phase == 45.0)


def test_curve_garbled_or_missing_fails(tmp_path):
    with pytest.raises(MeasureError):
        psrr.load_curve(CASES / "curves_garbled.txt")
    with pytest.raises(MeasureError):
        psrr.load_curve(tmp_path / "psrr_curve.txt")
    frequency = sweep(10.0, 1e6, 10)
    path = tmp_path / "psrr_curve.txt"
    np.savetxt(path, np.column_stack([frequency, one_pole(frequency), frequency * 2, frequency]))
    with pytest.raises(MeasureError):
        psrr.load_curve(path)
    np.savetxt(path, np.column_stack([frequency[::-1], one_pole(frequency), frequency[::-1], frequency]))
    with pytest.raises(MeasureError):
        psrr.load_curve(path)


def test_state_lines(tmp_path):
    start, op = psrr.load_state(write_state(tmp_path, "op 1.49 0.8 0.0007\nstart 1.51 0.9 0.0009\n"))
    assert start == {"vout": 1.51, "gap": 0.9, "idd": 0.0009}
    assert op == {"vout": 1.49, "gap": 0.8, "idd": 0.0007}


@pytest.mark.parametrize("text", ["start 1.5 0.8 0.0008\n", "start 1.5 0.8 0.0008\nop 1.5 0.8\n",
                                  "start 1.5 0.8 0.0008\nop 1.5 0.8 nan\n", "start 1.5 0.8 0.0008\nop 1.5 0.8 x\n",
                                  "start 1.5 0.8 0.0008\nstart 1.5 0.8 0.0008\nop 1.5 0.8 0.0008\n", ""])
def test_state_incomplete_or_garbled_fails(tmp_path, text):
    with pytest.raises(MeasureError):
        psrr.load_state(write_state(tmp_path, text))


# the bench's verdict

def test_live_run_gives_every_figure(tmp_path):
    frequency = sweep()
    write_curve(tmp_path, frequency, one_pole(frequency))
    write_state(tmp_path)
    verdict, result = psrr.figures(tmp_path)
    assert verdict == "live"
    assert result["psrr_10k_db"] == pytest.approx(60 - 10 * math.log10(101), abs=0.02)
    assert result["psrr_10meg_db"] == pytest.approx(-20.0, abs=0.05)
    assert result["zero_db_mhz"] == pytest.approx(1.0, rel=0.005)
    assert result["idd_start_ua"] == pytest.approx(835.07)


@pytest.mark.parametrize("text", [
    "start 1.5009 0.0 0.0\nop 1.5009 0.83284 0.00083507\n",
    "start 1.5009 0.83284 0.00083507\nop 0.30 3.3 0.0\n",
    "start 1.5009 0.83284 0.00083507\nop 1.5009 0.83284 0.00070\n",
    "start 1.5009 0.83284 0.00083507\nop 1.5040 0.83284 0.00083507\n",
])
def test_dead_or_moved_state_gives_no_rejection(tmp_path, text):
    frequency = sweep()
    write_curve(tmp_path, frequency, one_pole(frequency))
    write_state(tmp_path, text)
    verdict, result = psrr.figures(tmp_path)
    assert verdict != "live"
    assert not any(name in result for name in (*psrr.SPOTS, "zero_db_mhz"))


def test_main_fails_without_files(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert psrr.main() == 1
    write_state(tmp_path)
    assert psrr.main() == 1
    assert "psrr_10k_db" not in capsys.readouterr().out
