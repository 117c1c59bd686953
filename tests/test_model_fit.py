import json

import numpy as np
import pytest

from model import bench, blocks, decks, distortion, fit


def write(path, *columns):
    np.savetxt(path, np.column_stack(columns))


def synthetic_first_stage(folder, gm1=1.2e-3, a1=-0.01, a2=0.02, vos=2e-4, lsb=4e-4, code0=31.2,
                          imax=80e-6, r1=2e7, vx=2.5):
    vd = np.arange(-blocks.SWEEP_VD, blocks.SWEEP_VD + 1e-9, blocks.STEP_VD)
    for index, cm in enumerate(blocks.SWEEP_CM):
        d = cm - 1.5
        gm = gm1 * (1 + a1 * d + a2 * d * d)
        write(folder / f"cm{index}.txt", vd, -imax * np.tanh(gm * (vd + vos) / imax))
    for code in blocks.CODES:
        offset = lsb * (code - code0)
        write(folder / f"code{code}.txt", vd, -imax * np.tanh(gm1 * (vd + offset) / imax))
    low = -np.arange(0, blocks.LARGE_VD + 1e-9, 0.005)
    write(folder / "large_low.txt", low, -imax * np.tanh(gm1 * (low + vos) / imax))
    write(folder / "large_high.txt", -low, -imax * np.tanh(gm1 * (-low + vos) / imax))
    x = np.arange(vx - 0.2, vx + 0.2 + 1e-9, 0.005)
    ux = x - vx
    write(folder / "xsweep.txt", x, -(ux + 3.0 * ux ** 2) / r1)


def test_first_stage_recovers_its_polynomial(tmp_path):
    synthetic_first_stage(tmp_path)
    params, errors, diagnostics = fit.first_stage(tmp_path, 2.5)
    assert params["gm1"] == pytest.approx(1.2e-3, rel=1e-3)
    assert params["gm1_a1"] == pytest.approx(-0.01, abs=1e-3)
    assert params["gm1_a2"] == pytest.approx(0.02, abs=3e-3)
    assert params["lsb"] == pytest.approx(4e-4, rel=1e-3)
    assert params["code0"] == pytest.approx(31.2, abs=0.02)
    assert params["imax"] == pytest.approx(80e-6, rel=1e-3)
    assert params["r1"] == pytest.approx(2e7, rel=1e-3)
    assert params["r1_a1"] == pytest.approx(3.0, rel=1e-3)
    assert params["r1_a2"] == pytest.approx(0.0, abs=1e-3)
    assert set(errors) >= {"gm1", "gm1_a1", "lsb", "imax", "r1"}


def test_first_stage_without_a_crossing_fails(tmp_path):
    synthetic_first_stage(tmp_path, vos=0.1)
    with pytest.raises(fit.FitError):
        fit.first_stage(tmp_path, 2.5)


def test_output_stage_recovers_its_terms(tmp_path):
    vx, vref = 2.5, 1.5
    count_u = int(round(2 * blocks.SWEEP_U / blocks.STEP_U)) + 1
    count_w = int(round(2 * blocks.SWEEP_W / blocks.STEP_W)) + 1
    x = vx - blocks.SWEEP_U + blocks.STEP_U * np.arange(count_u)
    u = np.tile(x, count_w) - vx
    w = np.repeat(vref - blocks.SWEEP_W + blocks.STEP_W * np.arange(count_w), count_u) - vref
    current = 150e-6 - 6e-3 * u + 0.02 * u ** 2 - 0.01 * u ** 3 - 50e-6 * w - 2e-6 * w ** 2 + 1e-4 * u * w
    write(tmp_path / "grid.txt", u + vx, current)
    params, _, _ = fit.output_stage(tmp_path, vx, vref)
    assert params["p1"] == pytest.approx(-6e-3, rel=1e-6)
    assert params["p2"] == pytest.approx(0.02, rel=1e-6)
    assert params["go"] == pytest.approx(50e-6, rel=1e-6)
    assert params["go2"] == pytest.approx(2e-6, rel=1e-6)
    assert params["gou"] == pytest.approx(-1e-4, rel=1e-6)


def test_output_grid_of_the_wrong_size_fails(tmp_path):
    write(tmp_path / "grid.txt", np.linspace(2.4, 2.6, 50), np.linspace(1e-4, 2e-4, 50))
    with pytest.raises(fit.FitError):
        fit.output_stage(tmp_path, 2.5, 1.5)


def test_garbled_table_fails(tmp_path):
    (tmp_path / "divider.txt").write_text("1 2 3 4\n1 2 nan 4\n")
    with pytest.raises(fit.FitError):
        fit.divider(tmp_path, 1.5)


def test_stage_pole_rejects_a_lead():
    with pytest.raises(fit.FitError):
        fit.stage_pole({"core_lag_10meg_deg": -3.0})
    assert fit.stage_pole({"core_lag_10meg_deg": 45.0})["fp1"] == pytest.approx(10e6)


def test_top_level_swaps_one_instance():
    text = decks.top_level(divider="xfb vdd vss vout fb vref unity divider_linear")
    assert "divider_linear" in text and " fb_divider" not in text
    assert "rinola_core" in text


def test_figures_reject_missing_and_garbled_lines():
    with pytest.raises(decks.SimulationError):
        decks.figures("a = 1\n", ["a", "b"])
    with pytest.raises(decks.SimulationError):
        decks.figures("a = 1.2.3\n", ["a"])
    assert decks.figures("a = -1.5e-3\n", ["a"]) == {"a": -1.5e-3}


def test_transistor_deck_points_at_the_project():
    text = bench.transistor_deck("thd.sp", "title")
    assert ".include dut.spice" not in text and ".include pins.spice" not in text
    assert "xdut vdd 0 vref vip" in text and str(decks.PINS) in text


def test_model_card_lists_every_parameter():
    card = bench.model_card({"gm1": 1.2e-3, "k1": 0.25})
    assert card.startswith(".model rinola_fit rinola_va ") and "gm1=0.0012" in card


def tap_rows(vref=1.5, rtap=7.25e3, cf=0.7e-12, c0=0.28e-12, slope=0.1, curve=-0.5, k1=0.25):
    rows = []
    for vout in vref + np.arange(-1.1, 1.1 + 1e-9, 0.05):
        level = k1 * (vout - vref)
        c_tap = c0 * (1 + slope * level + curve * level ** 2)
        rows.append([vout, vref + level, cf + c_tap, 1 / rtap, cf, k1 / rtap])
    return rows


def test_tap_recovers_its_capacitance():
    params, errors, diagnostics = fit.tap(tap_rows(), 1.5)
    assert params["rtap"] == pytest.approx(7.25e3, rel=1e-9)
    assert params["cf"] == pytest.approx(0.7e-12, rel=1e-9)
    assert params["ctap"] == pytest.approx(0.28e-12, rel=1e-6)
    assert params["ctap_a1"] == pytest.approx(0.1, abs=1e-4)
    assert params["ctap_a2"] == pytest.approx(-0.5, abs=1e-3)
    assert params["tspan"] == pytest.approx(0.275, abs=1e-9)
    assert params["vt0"] == 1.5
    assert diagnostics["tap_k1_ac"] == pytest.approx(0.25, rel=1e-9)
    assert errors["ctap"] < 1e-6


def test_tap_with_c_f_larger_than_the_total_fails():
    rows = [row[:4] + [row[2] * 2] + row[5:] for row in tap_rows()]
    with pytest.raises(fit.FitError):
        fit.tap(rows, 1.5)


def test_tap_with_too_few_points_fails():
    with pytest.raises(fit.FitError):
        fit.tap(tap_rows()[:10], 1.5)


def synthetic_gates(folder, vref=1.5, tap=(240.0, 0.8, 0.9, 1.5), out=(260.0, 1.3, 0.6, -0.3),
                    sign=1, rtap=7.25e3):
    current = blocks.GATE_CURRENT
    vout = np.arange(vref - blocks.SWEEP_W, vref + blocks.SWEEP_W + 1e-9, blocks.STEP_W)
    for polarity, name in ((1, "plus"), (-1, "minus")):
        fb = vref + 0.25 * (vout - vref) + polarity * current * rtap
        level = fb - vref
        r = tap[0] * (1 + level * (tap[1] + level * (tap[2] + level * tap[3])))
        write(folder / f"gate_tap_{name}.txt", vout, fb, vout, fb + sign * polarity * current * r)
        level = vout - vref
        r = out[0] * (1 + level * (out[1] + level * (out[2] + level * out[3])))
        write(folder / f"gate_out_{name}.txt", vout, vout, vout, vout + sign * polarity * current * r)


def test_sense_gates_recover_their_cubics(tmp_path):
    synthetic_gates(tmp_path)
    params, errors = fit.sense_gates(tmp_path, 1.5, 0.275, blocks.SWEEP_W)
    assert params["ron_tap"] == pytest.approx(240, rel=1e-3)
    assert params["ron_tap_a1"] == pytest.approx(0.8, rel=1e-2)
    assert params["ron_tap_a2"] == pytest.approx(0.9, rel=1e-2)
    assert params["ron_out"] == pytest.approx(260, rel=1e-6)
    assert params["ron_out_a1"] == pytest.approx(1.3, rel=1e-6)
    assert params["ron_out_a3"] == pytest.approx(-0.3, rel=1e-6)
    assert max(errors.values()) < 1e-3


def test_sense_gate_of_the_wrong_sign_fails(tmp_path):
    synthetic_gates(tmp_path, sign=-1)
    with pytest.raises(fit.FitError):
        fit.sense_gates(tmp_path, 1.5, 0.275, blocks.SWEEP_W)


def test_slew_match_meets_a_sublinear_rate():
    def rate_of(imax, step):
        rate = 7.0 * (imax / 100e-6) ** 0.6
        return rate, {"slew_rise_vus": rate, "slew_fall_vus": rate}

    imax, rates, runs = fit.match_slew(rate_of, 80e-6, 7.5)
    assert rates["slew_rise_vus"] == pytest.approx(7.5, rel=fit.SLEW_TOLERANCE)
    assert imax == pytest.approx(100e-6 * (7.5 / 7.0) ** (1 / 0.6), rel=0.01)
    assert runs <= fit.SLEW_RUNS


def test_slew_match_rejects_a_dead_model():
    with pytest.raises(fit.FitError):
        fit.match_slew(lambda imax, step: (0.0, {}), 80e-6, 7.5)


def test_points_reads_rows_and_rejects_garbled_ones():
    log = "tap_point 1 2 3\nother 4\ntap_point 4 5 6\n"
    assert decks.points(log, "tap_point", 3) == [[1, 2, 3], [4, 5, 6]]
    with pytest.raises(decks.SimulationError):
        decks.points(log, "tap_point", 4)
    with pytest.raises(decks.SimulationError):
        decks.points("tap_point 1 x 3\n", "tap_point", 3)
    with pytest.raises(decks.SimulationError):
        decks.points("other 1\n", "tap_point", 1)


def test_divider_variant_drops_and_adds_devices():
    text = distortion.divider_variant("probe", drop=distortion.GATES[:2], add=["vgate sense fb 0"])
    assert text.startswith(".subckt fb_divider_probe ") or "\n.subckt fb_divider_probe " in text
    assert "xsfn" not in text and "xsfp" not in text and "xson" in text
    assert text.index("vgate sense fb 0") < text.index(".ends fb_divider_probe")
    with pytest.raises(decks.SimulationError):
        distortion.divider_variant("probe", drop=("xnone",))


def test_divider_variant_makes_plain_bars():
    text = distortion.divider_variant("plain", bars=2.5e3)
    devices = [line for line in text.splitlines() if line[:1] in ("x", "r")]
    assert not [line for line in devices if " rhigh " in line]
    assert sum(line.endswith(" 2.500000e+03") for line in devices) == 16
