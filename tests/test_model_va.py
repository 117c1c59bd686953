import math
import re
import subprocess
from pathlib import Path

import pytest

from measure import thd
from onpath import tool

ROOT = Path(__file__).resolve().parents[1]
SOURCE = ROOT / "model" / "rinola.va"
CASES = ROOT / "tests" / "cases"

GM1 = 1.2e-3
CC = 12.3e-12
IMAX = 80e-6
LSB = 0.38e-3
CODE0 = 31.5
TNOM = 27
F0 = 10e3

FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")
OFFSET = re.compile(r"^offset code (\d+) temp (\S+) = (\S+) vos = (\S+)\s*$")
TROUBLE = re.compile(r"error|failed|unrecognized|warning|not available|no such", re.IGNORECASE)


@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    target = folder / "rinola.osdi"
    result = subprocess.run([tool("openvaf"), str(SOURCE), "-o", str(target)],
                            capture_output=True, text=True, timeout=120)
    if result.returncode != 0 or not target.is_file():
        pytest.fail(f"openvaf failed on {SOURCE.name}:\n{result.stdout}{result.stderr}")
    return target


def simulate(osdi, deck):
    """Run a deck beside the compiled model and return its log."""
    # ngspice ignores a misspelt model parameter with a warning and exits 0, so the log
    # is searched as well as the exit code
    result = subprocess.run([tool("ngspice"), "-b", "-n", "-D", f"rinola_osdi={osdi}", str(CASES / deck)],
                            cwd=osdi.parent, capture_output=True, text=True, timeout=120)
    log = result.stdout + result.stderr
    trouble = [line for line in log.splitlines() if TROUBLE.search(line)]
    if result.returncode != 0 or trouble:
        pytest.fail(f"{deck} (exit {result.returncode}):\n" + "\n".join(trouble or log.splitlines()[-20:]))
    return log


def figures(log, *names):
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        pytest.fail(f"no figure for {', '.join(missing)} in the log")
    return found


def test_closed_loop_gain(osdi):
    found = figures(simulate(osdi, "model_gain.sp"), "gain4", "gain1")
    assert found["gain4"] == pytest.approx(4, rel=0.01)
    assert found["gain1"] == pytest.approx(1, rel=0.001)


def test_open_loop_response(osdi):
    found = figures(simulate(osdi, "model_openloop.sp"), "ugf", "phase_margin", "dc_gain_db")
    assert found["ugf"] == pytest.approx(GM1 / (2 * math.pi * CC), rel=0.2)
    assert found["phase_margin"] > 45
    assert found["dc_gain_db"] > 100


def test_offset_against_code_and_temperature(osdi):
    # the deck's model card sets these three, the rest are the defaults
    vos0, vos_tc, lsb_tc = 0.5e-3, 10e-6, 1e-3

    points = []
    for line in simulate(osdi, "model_offset.sp").splitlines():
        match = OFFSET.match(line.strip())
        if match:
            points.append(tuple(float(group) for group in match.groups()))
    assert sorted((code, celsius) for code, celsius, _, _ in points) == [
        (code, celsius) for code in (0, 32, 63) for celsius in (-20, 27, 85)]

    for code, celsius, offset, vos in points:
        delta = celsius - TNOM
        expected = vos0 + vos_tc * delta + LSB * (1 + lsb_tc * delta) * (code - CODE0)
        assert vos == pytest.approx(expected, abs=2e-7)
        assert offset == pytest.approx(expected, abs=0.02 * LSB)

    by_point = {(code, celsius): offset for code, celsius, offset, _ in points}
    for celsius in (-20, 27, 85):
        step = (by_point[63, celsius] - by_point[0, celsius]) / 63
        assert step == pytest.approx(LSB * (1 + lsb_tc * (celsius - TNOM)), rel=0.005)


def test_hd2_follows_gm_against_common_mode(osdi):
    simulate(osdi, "model_hd2.sp")
    waves = thd.load_wrdata(osdi.parent / "model_hd2.txt")
    assert len(waves) == 2
    flat, slope = (thd.distortion(time, value, F0, 2) for time, value in waves)

    # gm moves by a1 * d about ve = w cc vout / gm1, so the output carries a1 ve / 2 at 2 f0
    a1 = 0.5
    error_voltage = 2 * math.pi * F0 * CC * slope["fundamental_v"] / GM1
    expected = 20 * math.log10(a1 * error_voltage / 2)
    assert slope["hd2_dbc"] == pytest.approx(expected, abs=2)
    assert flat["hd2_dbc"] < -130
    assert flat["fundamental_v"] == pytest.approx(1.0, rel=0.01)


def test_slew(osdi):
    found = figures(simulate(osdi, "model_slew.sp"), "slew_rise", "slew_fall")
    assert found["slew_rise"] == pytest.approx(IMAX / CC, rel=0.2)
    assert found["slew_fall"] == pytest.approx(IMAX / CC, rel=0.2)


def test_power_down(osdi):
    found = figures(simulate(osdi, "model_powerdown.sp"), "idd_on", "vout_on", "idd_gain4", "vout_gain4",
                    "iref_gain4", "idd_unity", "vout_unity", "vout_down", "idd_down_drawn", "vout_woken")

    # the default divider of 40 kohm from the 10 ohm reference into the 10 kohm load
    rdiv, rref, rload = 40e3, 10, 10e3
    expected = 1.5 * rload / (rload + rdiv + rref)
    for mode in ("gain4", "unity"):
        assert abs(found[f"idd_{mode}"]) < 1e-12
        assert found[f"vout_{mode}"] == pytest.approx(expected, rel=1e-4)
    assert found["iref_gain4"] == pytest.approx(1.5 / (rload + rdiv + rref), rel=1e-4)
    assert abs(found["idd_down_drawn"]) < 1e-12
    assert found["vout_down"] == pytest.approx(expected, rel=1e-4)

    # awake before and after
    assert found["idd_on"] > 0.5e-3
    assert found["vout_on"] == pytest.approx(1.5, abs=5e-3)
    assert found["vout_woken"] == pytest.approx(found["vout_on"], abs=1e-4)


def test_hd2_from_the_tap_and_its_gate(osdi):
    simulate(osdi, "model_tap.sp")
    waves = thd.load_wrdata(osdi.parent / "model_tap.txt")
    assert len(waves) == 3
    flat, tap, gate = (thd.distortion(time, value, F0, 2) for time, value in waves)

    # a charge c0 (v + a1 v^2 / 2) on the tap draws c0 a1 a^2 w / 2 at 2 f0 through rtap, and the
    # loop puts that drop on the output over k1, so hd2 is rtap c0 a1 a w / 2 with a = 0.25 V
    amplitude, omega = 0.25, 2 * math.pi * F0
    assert tap["hd2_dbc"] == pytest.approx(20 * math.log10(7.5e3 * 1e-12 * amplitude * omega / 2), abs=1)

    # the gate carries cin_inn's current, so its drop at 2 f0 is ron a1 cin_inn a^2 w / 2
    assert gate["hd2_dbc"] == pytest.approx(20 * math.log10(2e3 * 3e-12 * amplitude * omega / 2), abs=1)
    assert flat["hd2_dbc"] < -130
    assert flat["fundamental_v"] == pytest.approx(1.0, rel=0.01)
