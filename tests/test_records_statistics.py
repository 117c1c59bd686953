import json

import numpy as np
import pytest

from records import model, statistics
from records.trim_stats import recorded_trim, transistor_readings
from tester.mismatch import CODES, TEMPS, figure_name

CODE0 = 31.4
SAMPLES = [
    {"vos0": -0.6e-3, "vos_tc": 1.5e-6, "lsb": 0.44e-3, "lsb_tc": 3000e-6},
    {"vos0": 0.2e-3, "vos_tc": -0.5e-6, "lsb": 0.42e-3, "lsb_tc": 3400e-6},
    {"vos0": 0.9e-3, "vos_tc": 2.0e-6, "lsb": 0.45e-3, "lsb_tc": 3100e-6},
    {"vos0": -0.5e-3, "vos_tc": -1.0e-6, "lsb": 0.43e-3, "lsb_tc": 3300e-6},
]


def offset(terms, code, temp, code0=CODE0, curve=0.0, bow=0.0):
    delta = temp - statistics.TNOM
    return (terms["vos0"] + terms["vos_tc"] * delta + terms["lsb"] * (1 + terms["lsb_tc"] * delta) * (code - code0)
            + curve * delta ** 2 + bow * (code == 32))


def readings(terms, **options):
    return {(code, temp): offset(terms, code, temp, **options) for temp in TEMPS.values() for code in CODES}


def test_fit_recovers_a_linear_sample():
    terms = SAMPLES[1]
    fit = statistics.fit_sample(readings(terms))
    assert fit["lsb"] == pytest.approx(terms["lsb"], rel=1e-9)
    assert fit["g"] == pytest.approx(terms["lsb"] * terms["lsb_tc"], rel=1e-9)
    assert fit["untrimmed"] == pytest.approx(terms["vos0"] + terms["lsb"] * (32 - CODE0), abs=1e-12)
    assert fit["drift"] == pytest.approx(terms["vos_tc"] + terms["lsb"] * terms["lsb_tc"] * (32 - CODE0), abs=1e-14)
    assert abs(fit["bow"]) < 1e-12 and abs(fit["curvature"]) < 1e-12


def test_fit_keeps_the_mid_code_and_reports_a_bow():
    terms = SAMPLES[0]
    fit = statistics.fit_sample(readings(terms, bow=-50e-6))
    assert fit["untrimmed"] == pytest.approx(offset(terms, 32, 27.0) - 50e-6, abs=1e-12)
    assert fit["lsb"] == pytest.approx(terms["lsb"], rel=1e-9)
    assert fit["bow"] == pytest.approx(-50e-6, abs=1e-12)


def test_fit_holds_the_drift_through_room_temperature():
    terms = SAMPLES[2]
    fit = statistics.fit_sample(readings(terms, curve=2e-9))
    assert fit["untrimmed"] == pytest.approx(offset(terms, 32, 27.0), abs=1e-12)
    # slope of 2e-9 dT^2 through dT = 0 over dT = -47 and 58
    slope = 2e-9 * (47 ** 3 * -1 + 58 ** 3) / (47 ** 2 + 58 ** 2)
    assert fit["drift"] == pytest.approx(offset(terms, 32, 28.0) - offset(terms, 32, 27.0) + slope, rel=1e-6)
    assert abs(fit["curvature"]) > 1e-6


def test_terms_of_a_sample_set():
    terms = statistics.model_terms([statistics.fit_sample(readings(sample)) for sample in SAMPLES])
    # the sample set's vos0 average to zero, so code0 is recovered
    assert terms["code0"] == pytest.approx(CODE0, abs=1e-9)
    for name in ("vos0", "vos_tc", "lsb", "lsb_tc"):
        assert terms[name] == pytest.approx([sample[name] for sample in SAMPLES], rel=1e-6, abs=1e-12)
    untrimmed = [offset(sample, 32, statistics.TNOM) for sample in SAMPLES]
    drift = [(offset(sample, 32, 85) - offset(sample, 32, -20)) / 105 for sample in SAMPLES]
    assert terms["untrimmed"] == pytest.approx(untrimmed, abs=1e-12)
    assert terms["drift_untrimmed"] == pytest.approx(drift, abs=1e-14)


def test_code0_follows_a_common_shift():
    shifted = [readings(sample, code0=35.0) for sample in SAMPLES]
    terms = statistics.model_terms([statistics.fit_sample(one) for one in shifted])
    assert terms["code0"] == pytest.approx(35.0, abs=1e-9)


def test_draws_are_seeded_and_keep_the_pairs():
    terms = statistics.model_terms([statistics.fit_sample(readings(sample)) for sample in SAMPLES])
    first = statistics.draw(terms, 50, seed=3)
    again = statistics.draw(terms, 50, seed=3)
    other = statistics.draw(terms, 50, seed=4)
    assert all(np.array_equal(first[name], again[name]) for name in first)
    assert not np.array_equal(first["vos0"], other["vos0"])
    pairs = {(round(sample["lsb"], 12), round(sample["lsb_tc"], 9)) for sample in SAMPLES}
    assert {(round(a, 12), round(b, 9)) for a, b in zip(first["lsb"], first["lsb_tc"])} <= pairs


def test_draws_follow_the_joint_normal():
    terms = statistics.model_terms([statistics.fit_sample(readings(sample)) for sample in SAMPLES])
    many = statistics.draw(terms, 40000, seed=1)
    assert many["vos0"].mean() == pytest.approx(terms["vos0"].mean(), abs=2e-5)
    assert many["vos0"].std() == pytest.approx(terms["vos0"].std(ddof=1), rel=0.03)
    assert many["vos_tc"].std() == pytest.approx(terms["vos_tc"].std(ddof=1), rel=0.03)
    wanted = np.corrcoef(terms["vos0"], terms["vos_tc"])[0, 1]
    assert np.corrcoef(many["vos0"], many["vos_tc"])[0, 1] == pytest.approx(wanted, abs=0.03)


def test_trimmed_worst_in_either_order():
    cold = [0.1e-3, -0.5e-3, 1.6e-3, 0.0]
    hot = [0.2e-3, 0.3e-3, -0.2e-3, -1.7e-3]
    forward = statistics.trimmed(cold, hot, 1.5e-3, 0.4e-3)
    backward = statistics.trimmed(hot, cold, 1.5e-3, 0.4e-3)
    assert forward["worst"] == pytest.approx(1.7e-3) and backward["worst"] == pytest.approx(1.7e-3)
    assert (forward["worst_sample"], forward["worst_at"]) == (3, "hot")
    assert (backward["worst_sample"], backward["worst_at"]) == (3, "cold")
    assert forward["within_tight"] == pytest.approx(0.25)
    assert forward["within_limit"] == pytest.approx(0.5)


@pytest.mark.parametrize("cold, hot", [([], []), ([1e-3], [1e-3, 0]), ([np.nan], [0.0])])
def test_trimmed_refuses_bad_sets(cold, hot):
    with pytest.raises(statistics.StatisticsError):
        statistics.trimmed(cold, hot, 1.5e-3, 0.4e-3)


def test_fit_refuses_missing_or_bad_readings():
    some = readings(SAMPLES[0])
    with pytest.raises(statistics.StatisticsError):
        statistics.fit_sample({key: value for key, value in some.items() if key != (63, 85.0)})
    with pytest.raises(statistics.StatisticsError):
        statistics.fit_sample({key: value for key, value in some.items() if key[1] != 27.0})
    with pytest.raises(statistics.StatisticsError):
        statistics.fit_sample({key: value for key, value in some.items() if key[0] != 0})
    with pytest.raises(statistics.StatisticsError):
        statistics.fit_sample({key: (np.nan if key == (0, 27.0) else value) for key, value in some.items()})
    with pytest.raises(statistics.StatisticsError):
        statistics.fit_sample({(code, 27.0): 1e-3 * code for code in CODES})


def test_terms_refuse_a_falling_trim_or_too_few_samples():
    falling = [dict(sample, lsb=-sample["lsb"]) for sample in SAMPLES]
    with pytest.raises(statistics.StatisticsError):
        statistics.model_terms([statistics.fit_sample(readings(sample)) for sample in falling])
    with pytest.raises(statistics.StatisticsError):
        statistics.model_terms([statistics.fit_sample(readings(sample)) for sample in SAMPLES[:2]])


def write_logs(folder, samples, mangle=None):
    for number, terms in enumerate(samples, 1):
        lines = [f"{figure_name(code, where)} = {offset(terms, code, temp) * 1e3:.5f}"
                 for where, temp in TEMPS.items() for code in CODES]
        text = "\n".join(lines + ["simulations = 10"]) + "\n"
        if mangle and number == 2:
            text = mangle(text)
        path = folder / "spec" / "mismatch" / f"tt_sample_{number}" / "command.log"
        path.parent.mkdir(parents=True)
        path.write_text(text)


def test_mismatch_logs_are_read_in_sample_order(tmp_path):
    samples = SAMPLES * 3
    write_logs(tmp_path, samples)
    found = transistor_readings(tmp_path)
    assert list(found) == list(range(1, len(samples) + 1))
    assert found[10][63, 85.0] == pytest.approx(offset(samples[9], 63, 85), abs=1e-8)


@pytest.mark.parametrize("mangle", [
    lambda text: text.replace("vos_63_hot_mv", "vos_63_warm_mv"),
    lambda text: text.replace("vos_0_cold_mv = ", "vos_0_cold_mv = x"),
    lambda text: text + "vos_32_room_mv = 0.1\n",
])
def test_bad_mismatch_logs_fail(tmp_path, mangle):
    write_logs(tmp_path, SAMPLES, mangle)
    with pytest.raises(model.ModelError):
        transistor_readings(tmp_path)


def test_no_mismatch_logs_fail(tmp_path):
    with pytest.raises(model.ModelError):
        transistor_readings(tmp_path)


def test_recorded_trim_table(tmp_path):
    path = tmp_path / "table.rst"
    path.write_text("Generated from ``signoff run x``\n\n   * - 1\n     - -0.059\n     - 32\n     - -0.059\n"
                    "     - -0.071\n     - -0.042\n   * - 2\n     - +0.678\n     - 31\n     - +0.172\n     - +0.150\n"
                    "     - +0.200\n")
    source, rows = recorded_trim(path)
    assert source == "signoff run x"
    assert rows[2] == pytest.approx([0.678e-3, 31, 0.172e-3, 0.150e-3, 0.200e-3])
    path.write_text("no table here\n")
    with pytest.raises(model.ModelError):
        recorded_trim(path)


def params_file(tmp_path, drop=None, add=None):
    parameters = {name: 1.0 for name in model.FITTED}
    parameters.pop(drop, None)
    parameters.update(add or {})
    path = tmp_path / "model_params.json"
    path.write_text(json.dumps({"corner": "tt", "temp": 27, "vdd": 3.3, "parameters": parameters, "errors": {}}))
    return path


def test_model_params_are_complete(tmp_path):
    fit = model.load_params(params_file(tmp_path))
    assert fit["corner"] == "tt" and fit["vdd"] == 3.3 and len(fit["parameters"]) == len(model.FITTED)


def test_model_parameters_come_from_the_source():
    names = model.model_parameters()
    assert set(model.FITTED) | set(model.MISMATCH_SET) <= set(names)


@pytest.mark.parametrize("drop, add", [("gm1", None), (None, {"gain": 4.0}), (None, {"cc": float("nan")})])
def test_model_params_refuse_gaps(tmp_path, drop, add):
    with pytest.raises(model.ModelError):
        model.load_params(params_file(tmp_path, drop, add))


def test_figures_must_appear_once():
    assert model.figures("a = 1\nb = 2.5e-3\n", ["a", "b"]) == {"a": 1.0, "b": 2.5e-3}
    with pytest.raises(model.ModelError):
        model.figures("a = 1\na = 2\n", ["a"])
    with pytest.raises(model.ModelError):
        model.figures("a = 1\n", ["b"])
