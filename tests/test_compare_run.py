import json

import pytest

from sizing.compare import RunError, measured_run

VALUES = """row,where,value,unit,netlist
ugf,tt,14.9,MHz,extracted
ugf,ss_cold,12.3,MHz,extracted
phase_margin,ff_hot,70.2,deg,extracted
startup,tt temp=-20,10.01,us,extracted
offset_trimmed_hot,tt sample 1,-0.05,mV,extracted
offset_untrimmed_sigma,"tt, sigma of 30 samples",0.54,mV,extracted
"""


def run(folder, values=VALUES, report=None):
    (folder / "spec").mkdir(parents=True)
    (folder / "spec" / "values.csv").write_text(values)
    (folder / "report.json").write_text(json.dumps(report or {"name": "rinola", "verdict": "OPEN"}))
    return folder


def test_reads_each_corner_and_the_sigma(tmp_path):
    name, rows, sigma = measured_run(run(tmp_path / "r"))
    assert rows["tt"]["ugf"] == 14.9 and rows["ss_cold"]["ugf"] == 12.3
    assert rows["ff_hot"]["phase_margin"] == 70.2
    assert sigma == 0.54
    assert "offset_trimmed_hot" not in rows["tt"]
    assert "OPEN" in name and "extracted" in name


def test_no_run_fails(tmp_path):
    with pytest.raises(RunError):
        measured_run(tmp_path / "none")


@pytest.mark.parametrize("values", [VALUES.replace("14.9", "fast"), "row,where,value,unit,netlist\n"])
def test_garbled_or_empty_values_fail(tmp_path, values):
    with pytest.raises(RunError):
        measured_run(run(tmp_path / "r", values))
