import importlib.util
from pathlib import Path

import numpy as np
import pytest

DOC = Path(__file__).resolve().parent.parent / "doc"


def load(name):
    spec = importlib.util.spec_from_file_location(name, DOC / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


results = load("results")
trim_table = load("trim_table")

VALUES = """row,where,value,unit,netlist
thd,tt,-99.5,dBc,schematic
thd,ss_cold,-98.2,dBc,schematic
ugf,tt,13.4,MHz,schematic
ugf,ss_cold,11.1,MHz,schematic
gain,tt,3.997,V/V,schematic
gain,ff_hot,4.035,V/V,schematic
"""


def rows_of(text):
    return {line.split("|")[1].strip(): line for line in text.splitlines() if line.startswith("| ")}


@pytest.mark.parametrize("order", [1, -1])
def test_worst_is_nearest_its_limit_in_either_order(tmp_path, order):
    lines = VALUES.splitlines()
    path = tmp_path / "values.csv"
    path.write_text("\n".join([lines[0]] + lines[1:][::order]) + "\n")
    table = rows_of(results.table(path, "test run"))
    assert "| -98.2 |" in table["thd"] and "ss_cold" in table["thd"]
    assert "| 11.1 |" in table["ugf"] and "ss_cold" in table["ugf"]
    assert "| 4.035 |" in table["gain"] and "ff_hot" in table["gain"] and "yes" in table["gain"]
    assert "not measured" in table["model_thd"]


def test_a_missed_row_reads_no(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(VALUES.replace("-98.2", "-65.0"))
    assert "| no (binding) |" in rows_of(results.table(path, "test run"))["thd"]


def test_datasheet_table_names_the_model(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(VALUES + "model_thd,tt,0.1,dB,schematic\n")
    text = results.rst_table(path, "test run")
    assert text.startswith(".. list-table::")
    block = text.split("   * - model_thd")[1].split("   * - ")[0]
    assert "- model, schematic" in block and "- 0.1" in block
    assert "not measured" in text.split("   * - supply_current")[1].split("   * - ")[0]


def test_missing_results_block_fails(tmp_path):
    page = tmp_path / "page.rst"
    page.write_text("no block here\n")
    with pytest.raises(ValueError):
        results.replace(page, results.RST_START, results.RST_END, "table")


def test_margin_sign():
    assert results.margin({"max": -70}, -80) == 10
    assert results.margin({"min": 10}, 9) == -1
    assert results.margin({"min": 3.96, "max": 4.04}, 4.03) == pytest.approx(0.01)


def test_drift_slope_known_answer():
    correction = np.array([-3.0, 1.0, 2.0, -0.5])
    assert trim_table.slope(correction, 0.25 * correction) == pytest.approx(0.25)
    assert trim_table.slope(correction, -0.1 * correction) == pytest.approx(-0.1)


def test_sample_parse_needs_every_figure():
    log = "vos_untrimmed_mv = 1.2\ncode = 29\nvos_trimmed_mv = 0.1\nvos_cold_mv = 0.2\nvos_hot_mv = -0.1\n"
    assert trim_table.sample(log)["code"] == 29
    with pytest.raises(ValueError):
        trim_table.sample(log.replace("vos_hot_mv = -0.1\n", ""))


extraction_table = load("extraction_table")

SCHEMATIC = """row,where,value,unit,netlist
ugf,tt,14.9,MHz,schematic
ugf,ss_cold,12.3,MHz,schematic
startup,tt temp=-20,10.0,us,schematic
startup,tt temp=85,12.0,us,schematic
offset_trimmed_hot,tt sample 1,-0.3,mV,schematic
offset_trimmed_hot,tt sample 2,0.2,mV,schematic
"""
EXTRACTED = SCHEMATIC.replace("schematic", "extracted").replace("14.9", "14.1").replace("-0.3", "0.1")


def test_extraction_table_pairs_figures_and_folds_variants(tmp_path):
    (tmp_path / "s.csv").write_text(SCHEMATIC)
    (tmp_path / "e.csv").write_text(EXTRACTED)
    (tmp_path / "core.json").write_text('{"figures": {"rinola_core.area_um2": 25073}}')
    (tmp_path / "bias.json").write_text('{"figures": {"bias.area_um2": 4120.4, "bias.wiring_fF": 310}}')
    text = extraction_table.table(tmp_path / "s.csv", "run s", tmp_path / "e.csv", "run e",
                                  f"{tmp_path / 'core.json'},{tmp_path / 'bias.json'}", "run c")
    body = text.split("   * - row")[1]
    assert "* - ugf\n     - tt\n     - 14.9\n     - 14.1" in body
    assert "* - startup\n     - tt\n     - 12\n     - 12" in body
    assert "* - offset_trimmed_hot\n     - tt, worst sample\n     - -0.3\n     - 0.2" in body
    assert "rinola_core 25073 um², bias 4120 um²" in text


def test_extraction_table_refuses_garbled_input(tmp_path):
    (tmp_path / "s.csv").write_text(SCHEMATIC.replace("12.3", "slow"))
    (tmp_path / "e.csv").write_text(EXTRACTED)
    (tmp_path / "core.json").write_text('{"figures": {}}')
    with pytest.raises(extraction_table.TableError):
        extraction_table.table(tmp_path / "s.csv", "", tmp_path / "e.csv", "", tmp_path / "core.json", "")


crossings_table = load("crossings_table")


def test_crossings_table_places_each_figure_and_marks_the_missing(tmp_path):
    for bench in crossings_table.BENCHES:
        folder = tmp_path / f"crossings.sim.{bench}" / "spec"
        folder.mkdir(parents=True)
        rows = {"openloop": "ugf,ss_hot_low,12.07,MHz,extracted\nugf,tt,15.02,MHz,extracted\n",
                "startup": "startup,tt temp=-20,10.01,us,extracted\nstartup,tt temp=85,10.03,us,extracted\n",
                "powerdown": "wakeup,ff_cold_high,3.31,us,extracted\n"}
        (folder / "values.csv").write_text("row,where,value,unit,netlist\n" + rows.get(bench, ""))
    text = crossings_table.table(crossings_table.read(tmp_path), "test run")
    locked, own = text.split("Rows of the project's own")
    blocks = {block.split("\n")[0].strip(): block for block in locked.split("   * - ")[1:]}
    assert "     - 12.07" in blocks["ss_hot_low"] and "     - 15.02" in blocks["tt"]
    assert "     - 10.01, 10.03" in blocks["tt"]
    assert "not run" in blocks["ff_hot"]
    blocks = {block.split("\n")[0].strip(): block for block in own.split("   * - ")[1:]}
    assert "     - 3.31" in blocks["ff_cold_high"] and "3.31" not in blocks["ff_hot"]


def test_crossings_table_fails_without_a_bench(tmp_path):
    with pytest.raises(FileNotFoundError):
        crossings_table.read(tmp_path)


def test_results_name_the_extracted_leaves_from_the_run_inputs(tmp_path):
    spec = tmp_path / "run" / "spec"
    spec.mkdir(parents=True)
    (spec / "values.csv").write_text(VALUES)
    (tmp_path / "run" / "report.json").write_text('{"inputs": {"build/extracted/rinola_core_merged.spice": "0"}}')
    assert "| extracted rinola_core |" in rows_of(results.table(spec / "values.csv", "test run"))["thd"]
    (tmp_path / "run" / "report.json").write_text(
        '{"inputs": {"build/extracted/rinola_core_merged.spice": "0", "build/extracted/bias_merged.spice": "0", '
        '"build/extracted/out_stage_merged.spice": "0", "build/extracted/fb_divider_merged.spice": "0"}}')
    assert "| extracted leaves |" in rows_of(results.table(spec / "values.csv", "test run"))["thd"]
    (tmp_path / "run" / "report.json").write_text('{"inputs": {"build/gds/bias.gds": "0"}}')
    assert "| extracted bias |" in rows_of(results.table(spec / "values.csv", "test run"))["thd"]
    (tmp_path / "run" / "report.json").write_text('{"inputs": {"netlist/bias.spice": "0"}}')
    assert "| schematic |" in rows_of(results.table(spec / "values.csv", "test run"))["thd"]


def test_a_figure_near_its_limit_keeps_the_digits_that_show_the_gap(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(VALUES + "unity_gain,tt,0.9999986,V/V,schematic\nunity_gain,ff_hot,0.9999934,V/V,schematic\n")
    row = rows_of(results.table(path, "test run"))["unity_gain"]
    assert "| 0.999993 |" in row and "| 0.999993 to 0.999999 |" in row and "ff_hot" in row
    assert "| 4.035 |" in rows_of(results.table(path, "test run"))["gain"]
