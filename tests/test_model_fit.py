import json

import numpy as np
import pytest

from model import bench, blocks, decks, fit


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
