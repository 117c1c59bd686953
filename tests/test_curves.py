import importlib.util
import shutil
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

spec = importlib.util.spec_from_file_location("curves", ROOT / "doc" / "curves.py")
curves = importlib.util.module_from_spec(spec)
spec.loader.exec_module(curves)

# the openloop case is 80 dB with poles at 1 khz and 30 mhz, 4 points a decade
POLES = (1e3, 30e6)


def response(frequency):
    return 1e4 / ((1 + 1j * frequency / POLES[0]) * (1 + 1j * frequency / POLES[1]))


UNITY = brentq(lambda frequency: abs(response(frequency)) - 1, 1e6, 1e8)
MARGIN = 180 + np.degrees(np.angle(response(UNITY)))


def noise_density(frequency):
    return 10e-9 * np.sqrt(1 + 1e3 / frequency)


def test_openloop_case_reads_as_two_vectors_on_one_sweep():
    frequency, (gain_db, phase_deg) = curves.load_wrdata(CASES / "curves_openloop_amp.txt", 2)
    assert frequency.size == 25
    assert frequency[0] == pytest.approx(100) and frequency[-1] == pytest.approx(1e8)
    assert gain_db[0] == pytest.approx(20 * np.log10(abs(response(100))), abs=1e-6)
    assert phase_deg[-1] == pytest.approx(np.degrees(np.angle(response(1e8))), abs=1e-6)


def test_unity_crossing_and_margin_of_the_openloop_case():
    frequency, (gain_db, phase_deg) = curves.load_wrdata(CASES / "curves_openloop_amp.txt", 2)
    unity = curves.crossing(frequency, gain_db)
    assert unity == pytest.approx(UNITY, rel=0.01)
    assert 180 + curves.interpolate(frequency, phase_deg, unity) == pytest.approx(MARGIN, abs=1)


def test_noise_case_at_one_hertz_and_ten_kilohertz():
    frequency, (density,) = curves.load_wrdata(CASES / "curves_noise_density.txt", 1)
    for at in (1.0, 10e3):
        assert curves.interpolate(frequency, density, at, log_value=True) == pytest.approx(noise_density(at), rel=0.01)
    with pytest.raises(curves.CurveError, match="outside the sweep"):
        curves.interpolate(frequency, density, 0.1)


def test_no_crossing_is_an_error():
    with pytest.raises(curves.CurveError, match="0 dB"):
        curves.crossing(np.array([1.0, 10.0, 100.0]), np.array([40.0, 30.0, 20.0]))


@pytest.mark.parametrize("name, vectors, message", [
    ("curves_garbled.txt", 2, "not a numeric wrdata table"),
    ("curves_absent.txt", 2, "cannot read"),
    ("curves_openloop_amp.txt", 1, "has 4 columns, expected 2"),
    ("curves_noise_density.txt", 2, "has 2 columns, expected 4"),
])
def test_a_garbled_missing_or_wrong_file_fails(name, vectors, message):
    with pytest.raises(curves.CurveError, match=message):
        curves.load_wrdata(CASES / name, vectors)


def test_nan_and_a_second_sweep_fail(tmp_path):
    data = np.loadtxt(CASES / "curves_openloop_amp.txt")
    broken = data.copy()
    broken[3, 1] = np.nan
    np.savetxt(tmp_path / "nan.txt", broken)
    with pytest.raises(curves.CurveError, match="NaN"):
        curves.load_wrdata(tmp_path / "nan.txt", 2)
    broken = data.copy()
    broken[:, 2] *= 2
    np.savetxt(tmp_path / "sweep.txt", broken)
    with pytest.raises(curves.CurveError, match="not the same sweep"):
        curves.load_wrdata(tmp_path / "sweep.txt", 2)


def test_figures_from_a_log(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("No. of Data Rows : 201\nugf                 =  1.501665e+07\nugf_mhz = 15.0167\n"
                   "pm_deg = nan\nnote = text\nugf_mhz = 15.5\n")
    figures = curves.read_figures(log)
    assert curves.figure(figures, "ugf_mhz", log) == 15.5
    assert curves.figure(figures, "ugf", log) == pytest.approx(1.501665e7)
    for name, message in (("pm_deg", "is nan"), ("note", "not a number"), ("dc_gain_db", "prints no dc_gain_db")):
        with pytest.raises(curves.CurveError, match=message):
            curves.figure(figures, name, log)


def test_where_and_command():
    assert curves.point("tt amp=0.0625") == ("tt", {"amp": 0.0625})
    assert curves.folder_name("tt amp=0.0625") == "tt_amp_0.0625"
    command = "signoff sim signoff/rinola.toml thd --corner tt,ff_hot --at amp=0.125,0.25 -j 2 --out build/curves/thd"
    assert curves.corners_of(command) == ["tt", "ff_hot"]
    assert curves.sweep_of(command, "amp") == [0.125, 0.25]
    with pytest.raises(curves.CurveError):
        curves.sweep_of(command, "f0")


CORNERS = ("tt", "ss_cold", "ff_hot")
AMPLITUDES = (0.125, 0.25)
NETLISTS = "Not a sign-off. Schematic of bias, out_stage, fb_divider; runs in {}/spec\n"


def write_bench(runs, name, row, wheres, extra=""):
    out = runs / name
    (out / "spec").mkdir(parents=True)
    command = f"signoff sim signoff/rinola.toml {name} --corner {','.join(CORNERS)}{extra} -j 2 --out {out}"
    (runs / f"{name}.run").write_text(f"date = 2000-01-01T00:00:00Z\ncommit = 0000000\ncommand = {command}\nstatus = 0\n")
    (runs / f"{name}.log").write_text(NETLISTS.format(out))
    (out / "spec" / "values.csv").write_text(
        "row,where,value,unit,netlist\n" + "".join(f"{row},{where},1,x,schematic\n" for where in wheres))
    folders = []
    for where in wheres:
        folder = out / "spec" / name / curves.folder_name(where)
        folder.mkdir(parents=True)
        folders.append(folder)
    return folders


@pytest.fixture
def runs(tmp_path):
    runs = tmp_path / "curves"
    for folder in write_bench(runs, "openloop", "ugf", CORNERS):
        shutil.copy(CASES / "curves_openloop_amp.txt", folder / "openloop_amp.txt")
        (folder / "run.log").write_text(f"dc_gain_db = 80\nugf_mhz = {UNITY / 1e6:.6g}\npm_deg = {MARGIN:.6g}\n"
                                        "pm_gain4_deg = 60\n")
    wheres = [f"{corner} amp={amplitude:g}" for corner in CORNERS for amplitude in AMPLITUDES]
    for folder, where in zip(write_bench(runs, "thd", "thd", wheres, " --at amp=0.125,0.25"), wheres):
        amplitude = curves.point(where)[1]["amp"]
        (folder / "post.log").write_text(f"thd_dbc = -100\nhd2_dbc = -101\nhd3_dbc = -110\nfundamental_v = {4 * amplitude}\n")
    for folder in write_bench(runs, "noise", "noise", CORNERS):
        shutil.copy(CASES / "curves_noise_density.txt", folder / "noise_density.txt")
        (folder / "run.log").write_text(f"en_10k_nv = {noise_density(10e3) * 1e9:.6g}\n"
                                        f"en_1hz_nv = {noise_density(1.0) * 1e9:.6g}\nen_lf_uvrms = 1.5\n")
    for folder in write_bench(runs, "steps", "settling", CORNERS):
        write_steps(folder)
    for folder in write_bench(runs, "psrr", "psrr", CORNERS):
        write_psrr(folder)
    for folder in write_bench(runs, "powerdown", "pd_current", CORNERS):
        write_powerdown(folder)
    return runs


# steps: one pole of TAU from 1 to 2 v at 35 us and back at 40 us, on a 1 ns grid
TAU = 50e-9


def step_wave(time):
    vout = np.full(time.shape, 1.0)
    rising = (time >= 35e-6) & (time < 40e-6)
    vout[rising] = 2.0 - np.exp(-(time[rising] - 35e-6) / TAU)
    falling = time >= 40e-6
    start = 2.0 - np.exp(-5e-6 / TAU)
    vout[falling] = 1.0 + (start - 1.0) * np.exp(-(time[falling] - 40e-6) / TAU)
    return vout


def write_columns(path, time, vectors):
    np.savetxt(path, np.column_stack([column for vector in vectors for column in (time, vector)]))


def write_steps(folder):
    time = np.concatenate([np.linspace(0, 34e-6, 35), np.arange(34e-6 + 1e-9, 45e-6, 1e-9)])
    source = np.where((time >= 35e-6) & (time < 40e-6), 1.625, 1.375)
    write_columns(folder / "steps_wave.txt", time,
                  [step_wave(time), source, np.full(time.shape, 0.83), np.full(time.shape, 835e-6)])
    settle = {band: TAU * np.log(1.0 / band) * 1e6 for band in (0.24e-3, 0.49e-3)}
    (folder / "post.log").write_text("".join(
        f"settle_{name}_us = {settle[0.24e-3]:.6g}\nsettle_{name}_lsb_us = {settle[0.49e-3]:.6g}\n"
        f"slew_{name}_v_us = 10\n" for name in ("up", "down")))


def rejection(frequency):
    return 90 - 20 * np.log10(1 + frequency / 300)


def write_psrr(folder):
    frequency = np.logspace(1, 9, 81)
    write_columns(folder / "psrr_curve.txt", frequency, [rejection(frequency), np.zeros(frequency.shape)])
    (folder / "post.log").write_text("".join(f"{name} = {rejection(at):.6g}\n" for name, at in
                                             (("psrr_100_db", 100), ("psrr_10k_db", 1e4), ("psrr_100k_db", 1e5))))


def write_powerdown(folder):
    time = np.linspace(0, 180e-6, 18001)
    high = (time >= 40e-6) & (time < 140e-6)
    vout = np.where(high, 0.3, 1.5)
    write_columns(folder / "powerdown_wave.txt", time,
                  [vout, np.full(time.shape, 3.3), np.full(time.shape, 0.83), np.where(high, 1e-9, 835e-6),
                   np.where(high, 30e-6, 0), np.where(high, 3.3, 0)])
    (folder / "post.log").write_text("wake_us = 3\nidd_pd_na = 0.1\nvout_pd_v = 0.3\nvref_pd_ua = 30\n")


def test_plots_and_record_from_complete_runs(runs, tmp_path, capsys):
    plots = tmp_path / "plots"
    assert curves.main(["curves.py", str(runs), str(plots)]) == 0
    for name in ("openloop.png", "thd_amplitude.png", "noise_density.png", "steps.png", "psrr.png", "powerdown.png"):
        assert (plots / name).stat().st_size > 0
    record = (plots / "curves_runs.txt").read_text()
    assert record.startswith("Generated by doc/curves.py")
    assert "--at amp=0.125,0.25" in record and "commit: 0000000" in record
    printed = capsys.readouterr().out
    assert f"openloop ff_hot: f_u = {UNITY / 1e6:.2f} MHz, phase margin = {MARGIN:.1f} deg" in printed
    assert "thd tt amp=0.25: output = 2.000 Vpp, THD = -100.0 dBc" in printed
    assert "noise tt: 316.4 nV/rtHz at 1 Hz, 10.49 nV/rtHz at 10 kHz" in printed
    assert "steps ss_cold down: 0.417 us to 0.24 mV, 0.381 us to 0.49 mV" in printed
    assert f"psrr ff_hot: {rejection(100):.1f} dB at 100 Hz" in printed


@pytest.mark.parametrize("damage, message", [
    (lambda runs: (runs / "noise/spec/noise/ff_hot/noise_density.txt").unlink(), "cannot read"),
    (lambda runs: shutil.copy(CASES / "curves_garbled.txt", runs / "openloop/spec/openloop/tt/openloop_amp.txt"),
     "not a numeric wrdata table"),
    (lambda runs: (runs / "thd/spec/values.csv").write_text("row,where,value,unit,netlist\nthd,tt amp=0.125,1,x,s\n"),
     "gave the row thd no value"),
    (lambda runs: (runs / "thd.log").write_text("Not a sign-off. Schematic of bias, rinola_core; runs in x\n"),
     "from its schematic"),
    (lambda runs: (runs / "noise.run").unlink(), "cannot read"),
    (lambda runs: (runs / "openloop/spec/openloop/tt/run.log").write_text("ugf_mhz = 3\npm_deg = 60\n"
                                                                         "pm_gain4_deg = 60\ndc_gain_db = 80\n"),
     "from the curve"),
    (lambda runs: (runs / "steps/spec/steps/tt/post.log").write_text("settle_up_us = 0.2\nsettle_down_us = 0.4\n"),
     "settling of the up edge from the curve"),
    (lambda runs: (runs / "psrr/spec/psrr/ff_hot/post.log").write_text("psrr_100_db = 20\n"),
     "PSRR at 100 Hz from the curve"),
    (lambda runs: (runs / "powerdown/spec/powerdown/tt/post.log").write_text("wake_us = 3\n"), "prints no idd_pd_na"),
])
def test_a_failed_missing_or_garbled_run_fails_and_draws_nothing(runs, tmp_path, capsys, damage, message):
    damage(runs)
    plots = tmp_path / "plots"
    assert curves.main(["curves.py", str(runs), str(plots)]) == 1
    assert message in capsys.readouterr().err
    assert not plots.exists()


spec = importlib.util.spec_from_file_location("characteristics", ROOT / "doc" / "characteristics.py")
characteristics = importlib.util.module_from_spec(spec)
spec.loader.exec_module(characteristics)


def test_swing_where_thd_crosses_its_bound():
    assert characteristics.swing_at_bound([(3.0, -50.0), (1.0, -100.0), (2.0, -90.0)]) == (2.5, True)
    assert characteristics.swing_at_bound([(1.0, -100.0), (2.0, -90.0)]) == (2.0, False)
    with pytest.raises(characteristics.CurveError, match="already at 1.000 Vpp"):
        characteristics.swing_at_bound([(1.0, -60.0), (2.0, -50.0)])


@pytest.fixture
def characterised(runs):
    for folder in write_bench(runs, "supply", "supply_current", CORNERS):
        (folder / "run.log").write_text("idd_ua = 835.07\n")
    for folder in write_bench(runs, "unity", "unity_gain", CORNERS):
        (folder / "post.log").write_text("gain_vv = 0.99999861\n")
    for corner in CORNERS:
        with open(runs / "steps" / "spec" / "steps" / corner / "post.log", "a") as log:
            log.write("".join(f"overshoot_{name}_mv = 1\n" for name in ("up", "down")))
            log.write("recover_over_us = 0.5\nrecover_under_us = 0.6\n")
    write_bench(runs, "static_gain", "gain_mismatch", [], " --samples 0")
    for corner in CORNERS:
        folder = runs / "static_gain" / "spec" / "static_gain" / corner
        folder.mkdir(parents=True)
        (folder / "post.log").write_text("vref_low_ua = 25.8\nvref_high_ua = -25.9\n")
    for corner in CORNERS:
        for amplitude, thd in zip(AMPLITUDES, (-90, -50)):
            log = runs / "thd" / "spec" / "thd" / curves.folder_name(f"{corner} amp={amplitude:g}") / "post.log"
            log.write_text(f"thd_dbc = {thd}\nfundamental_v = {4 * amplitude}\n")
    return runs


def datasheet(tmp_path, text="Intro\n\n.. characteristics: generated\n.. end of characteristics\n\nNotes\n"):
    path = tmp_path / "datasheet.rst"
    path.write_text(text.replace(".. characteristics: generated", characteristics.START))
    return path


def test_characteristics_at_every_corner(characterised, tmp_path):
    path = datasheet(tmp_path)
    assert characteristics.main(["characteristics.py", str(characterised), str(path)]) == 0
    text = path.read_text()
    assert text.startswith("Intro\n") and text.endswith(".. end of characteristics\n\nNotes\n")
    rows = text.split("   * - ")
    supply = next(row for row in rows if row.startswith("supply current\n     - PD low"))
    assert supply.split("\n     - ")[3:8] == ["835", "835", "835", "835", "835"]
    swing = next(row for row in rows if row.startswith("output swing"))
    assert "\n     - 1.50\n" in swing
    assert "0.999999" in next(row for row in rows if row.startswith("unity-mode gain"))
    assert "- static_gain: ``signoff sim signoff/rinola.toml static_gain --corner tt,ss_cold,ff_hot --samples 0" in text


@pytest.mark.parametrize("damage, message", [
    (lambda runs: (runs / "supply.run").unlink(), "cannot read"),
    (lambda runs: (runs / "static_gain/spec/static_gain/ff_hot/post.log").write_text("vref_low_ua = 1\n"),
     "prints no vref_high_ua"),
    (lambda runs: shutil.rmtree(runs / "unity/spec/unity/ss_cold"), "is missing"),
])
def test_characteristics_from_a_missing_run_leave_the_datasheet(characterised, tmp_path, capsys, damage, message):
    path = datasheet(tmp_path)
    before = path.read_text()
    damage(characterised)
    assert characteristics.main(["characteristics.py", str(characterised), str(path)]) == 1
    assert message in capsys.readouterr().err
    assert path.read_text() == before


def test_characteristics_need_one_pair_of_markers(characterised, tmp_path, capsys):
    path = datasheet(tmp_path, "no markers\n")
    assert characteristics.main(["characteristics.py", str(characterised), str(path)]) == 1
    assert "no single pair of characteristics markers" in capsys.readouterr().err
