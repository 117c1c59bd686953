import json
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from sizing import compare

CASE = Path(__file__).parent / "cases" / "compare_run"


@pytest.fixture
def inputs(tmp_path):
    sizes = tmp_path / "sizes.json"
    shutil.copy(compare.SIZES, sizes)
    run = tmp_path / "run"
    shutil.copytree(CASE, run)
    return sizes, run


def run_compare(sizes, run, capsys):
    with pytest.raises(SystemExit) as stop:
        compare.main(["--sizes", str(sizes), "--run", str(run)])
    out, err = capsys.readouterr()
    return stop.value.code, out, err


def assert_plain_failure(sizes, run, capsys, path, fault):
    code, out, err = run_compare(sizes, run, capsys)
    assert code == 1
    assert out == ""
    lines = err.splitlines()
    assert len(lines) == 1, err
    assert lines[0].startswith(f"compare: {path}"), lines[0]
    assert fault in lines[0], lines[0]


def edit_json(path, change):
    document = json.loads(path.read_text())
    change(document)
    path.write_text(json.dumps(document, indent=1))


def edit_values(run, change):
    values = run / "spec" / "values.csv"
    values.write_text(change(values.read_text()))


def test_good_inputs_print_every_figure_beside_its_measurement(inputs, capsys):
    sizes, run = inputs
    compare.main(["--sizes", str(sizes), "--run", str(run)])
    out, err = capsys.readouterr()
    assert err == ""
    assert "compare: " in out and "devices agree" in out
    assert "measured: " in out and "(rinola, PASS, extracted rinola_core)" in out
    paired = [line for line in out.splitlines() if line.startswith("  f_u (MHz)")]
    assert [line.split()[-1] for line in paired] == ["15.620", "12.880", "19.040"]
    assert sum(line.startswith("  supply (uA)") for line in out.splitlines()) == 1
    assert "measured 0.489" in out
    # every figure with a row carries both columns, at each corner it is measured at
    for _, label, row in compare.FIGURES:
        lines = [line for line in out.splitlines() if line.startswith(f"  {label} ")]
        if row:
            assert len(lines) == (1 if row == "supply_current" else 3), label
            assert all(len(line[len(label) + 2:].split()) == 2 for line in lines), lines


# sizes.json

def test_sizes_missing(inputs, capsys):
    sizes, run = inputs
    sizes.unlink()
    assert_plain_failure(sizes, run, capsys, sizes, "is missing")


@pytest.mark.parametrize("text", ["", "\n  \n"])
def test_sizes_blank(inputs, capsys, text):
    sizes, run = inputs
    sizes.write_text(text)
    assert_plain_failure(sizes, run, capsys, sizes, "is empty")


def test_sizes_truncated(inputs, capsys):
    sizes, run = inputs
    text = sizes.read_text()
    sizes.write_text(text[:len(text) // 2])
    assert_plain_failure(sizes, run, capsys, sizes, "is not valid JSON")


def test_sizes_not_an_object(inputs, capsys):
    sizes, run = inputs
    sizes.write_text("[1, 2]\n")
    assert_plain_failure(sizes, run, capsys, sizes, "holds no JSON object")


@pytest.mark.parametrize("key", ["predicted", "devices", "corners", "currents_tt"])
def test_sizes_without_a_part(inputs, capsys, key):
    sizes, run = inputs
    edit_json(sizes, lambda document: document.pop(key))
    assert_plain_failure(sizes, run, capsys, sizes, f"has no {key}")


def test_sizes_without_a_printed_figure(inputs, capsys):
    sizes, run = inputs
    edit_json(sizes, lambda document: document["predicted"]["ss_cold"].pop("gain_db"))
    assert_plain_failure(sizes, run, capsys, sizes, "has no predicted/ss_cold/gain_db")


@pytest.mark.parametrize("value", ["", None, "12.3", float("nan")])
def test_sizes_figure_not_a_number(inputs, capsys, value):
    sizes, run = inputs
    edit_json(sizes, lambda document: document["predicted"]["tt"].update(f_u_mhz=value))
    assert_plain_failure(sizes, run, capsys, sizes, "at predicted/tt/f_u_mhz, not a number")


def test_sizes_device_without_width(inputs, capsys):
    sizes, run = inputs
    edit_json(sizes, lambda document: document["devices"]["fc_stage"]["xm1"].pop("w"))
    assert_plain_failure(sizes, run, capsys, sizes, "has no devices/fc_stage/xm1/w")


# report.json

def test_report_missing(inputs, capsys):
    sizes, run = inputs
    (run / "report.json").unlink()
    assert_plain_failure(sizes, run, capsys, run / "report.json", "is missing")


def test_report_blank(inputs, capsys):
    sizes, run = inputs
    (run / "report.json").write_text("")
    assert_plain_failure(sizes, run, capsys, run / "report.json", "is empty")


def test_report_truncated(inputs, capsys):
    sizes, run = inputs
    report = run / "report.json"
    report.write_text(report.read_text()[:40])
    assert_plain_failure(sizes, run, capsys, report, "is not valid JSON")


def test_report_without_verdict(inputs, capsys):
    sizes, run = inputs
    edit_json(run / "report.json", lambda document: document.pop("verdict"))
    assert_plain_failure(sizes, run, capsys, run / "report.json", "has no verdict")


# values.csv

def test_values_missing(inputs, capsys):
    sizes, run = inputs
    values = run / "spec" / "values.csv"
    values.unlink()
    assert_plain_failure(sizes, run, capsys, values, "is missing")


def test_values_blank(inputs, capsys):
    sizes, run = inputs
    values = run / "spec" / "values.csv"
    values.write_text("")
    assert_plain_failure(sizes, run, capsys, values, "is empty")


def test_values_header_only(inputs, capsys):
    sizes, run = inputs
    edit_values(run, lambda text: text.splitlines()[0] + "\n")
    assert_plain_failure(sizes, run, capsys, run / "spec" / "values.csv", "holds no figure")


def test_values_truncated_line(inputs, capsys):
    sizes, run = inputs
    edit_values(run, lambda text: text[:text.index("ugf,ss_cold,") + len("ugf,ss_cold,12")])
    assert_plain_failure(sizes, run, capsys, run / "spec" / "values.csv", "does not have the header's 5 fields")


@pytest.mark.parametrize("column", ["value", "where", "netlist"])
def test_values_missing_column(inputs, capsys, column):
    sizes, run = inputs

    def drop(text):
        lines = [line.split(",") for line in text.replace('"tt, sigma of 30 samples"', "tt sigma").splitlines()]
        index = lines[0].index(column)
        return "\n".join(",".join(f for i, f in enumerate(line) if i != index) for line in lines) + "\n"
    edit_values(run, drop)
    assert_plain_failure(sizes, run, capsys, run / "spec" / "values.csv", f"has no column {column}")


def test_values_blank_value(inputs, capsys):
    sizes, run = inputs
    edit_values(run, lambda text: text.replace("noise,ss_cold,14.97,", "noise,ss_cold,,"))
    assert_plain_failure(sizes, run, capsys, run / "spec" / "values.csv", "line 12: blank value for noise")


@pytest.mark.parametrize("value", ["fast", "1.2.3", "nan", "inf"])
def test_values_unparseable_number(inputs, capsys, value):
    sizes, run = inputs
    edit_values(run, lambda text: text.replace("ugf,tt,15.62,", f"ugf,tt,{value},"))
    assert_plain_failure(sizes, run, capsys, run / "spec" / "values.csv", f"line 5: value '{value}' of ugf")


@pytest.mark.parametrize("row, corner", [("ugf", "ss_cold"), ("dc_gain", "tt"), ("noise", "ff_hot"),
                                         ("phase_margin", "ff_hot"), ("supply_current", "tt")])
def test_values_without_a_printed_figure(inputs, capsys, row, corner):
    sizes, run = inputs
    edit_values(run, lambda text: "".join(line for line in text.splitlines(keepends=True)
                                          if not line.startswith(f"{row},{corner},")))
    assert_plain_failure(sizes, run, capsys, run / "spec" / "values.csv", f"has no {row} at {corner}")


def test_values_without_the_sigma(inputs, capsys):
    sizes, run = inputs
    edit_values(run, lambda text: "".join(line for line in text.splitlines(keepends=True)
                                          if not line.startswith("offset_untrimmed_sigma,")))
    assert_plain_failure(sizes, run, capsys, run / "spec" / "values.csv", "has no offset_untrimmed_sigma")


def test_values_with_a_figure_twice(inputs, capsys):
    sizes, run = inputs
    edit_values(run, lambda text: text + "ugf,tt,11.0,MHz,extracted\n")
    assert_plain_failure(sizes, run, capsys, run / "spec" / "values.csv", "a second ugf at tt")


# the command itself

def test_command_fails_without_a_traceback(inputs):
    sizes, run = inputs
    sizes.write_text(sizes.read_text()[:1000])
    result = subprocess.run([sys.executable, "-m", "sizing.compare", "--sizes", str(sizes), "--run", str(run)],
                            cwd=Path(__file__).parent.parent, capture_output=True, text=True, timeout=60)
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr.splitlines() == [result.stderr.strip()]
    assert result.stderr.startswith(f"compare: {sizes} is not valid JSON")
    assert "Traceback" not in result.stderr
