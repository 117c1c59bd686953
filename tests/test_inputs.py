import importlib.util
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from model import blocks, decks
from records import model as records_model
from tester.trim import Bench, CodeError, check_code, pin_levels
from onpath import tool

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
TOOLS = ("signoff", "ngspice", "magic", "netgen", "klayout", "openvaf", "python3")
ENVIRONMENT = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_VREF")

spec = importlib.util.spec_from_file_location("bench_table", ROOT / "benches" / "table.py")
bench_table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench_table)


@pytest.fixture(scope="module")
def project(tmp_path_factory):
    """A copy of the project without build/, so that every make target starts from nothing."""
    copy = tmp_path_factory.mktemp("project") / "rinola"
    shutil.copytree(ROOT, copy, ignore=shutil.ignore_patterns("build", ".git", "__pycache__", ".pytest_cache"))
    return copy


@pytest.fixture
def stubs(tmp_path):
    """Stand-ins for every tool a make target could start, each logging its call."""
    folder = tmp_path / "stubs"
    folder.mkdir()
    calls = tmp_path / "calls.log"
    for name in TOOLS:
        path = folder / name
        path.write_text(f'#!/bin/sh\necho "{name} $*" >> {calls}\n')
        path.chmod(0o755)
    return folder, calls


def make(project, stubs, *arguments):
    folder, _ = stubs
    environment = {name: value for name, value in os.environ.items() if name not in ("MAKEFLAGS", "MFLAGS")}
    environment["PATH"] = f"{folder}{os.pathsep}{environment['PATH']}"
    return subprocess.run([tool("make"), "--no-print-directory", "-C", str(project), *arguments,
                           f"PYTHON={folder / 'python3'}", f"PYTHON_EXE={folder / 'python3'}"],
                          capture_output=True, text=True, timeout=60, env=environment)


def nothing_ran(project, stubs):
    _, calls = stubs
    assert not calls.exists(), calls.read_text()
    assert not (project / "build").exists()


# trim code in the benches' decks

def pins_deck(tmp_path, code):
    shutil.copy(ROOT / "benches" / "pins.spice", tmp_path / "pins.spice")
    deck = tmp_path / "pins_code.sp"
    deck.write_text((CASES / "pins_code.sp").read_text() + f".param code={code}\n.end\n")
    result = subprocess.run([tool("ngspice"), "-b", deck.name], cwd=tmp_path, capture_output=True,
                            text=True, timeout=60)
    return result.returncode, result.stdout + result.stderr


@pytest.mark.parametrize("code", [0, 37, 63, "63.0"])
def test_deck_splits_a_code_into_six_pins(tmp_path, code):
    status, log = pins_deck(tmp_path, code)
    assert status == 0, log
    levels = [float(line.split("=")[1]) for line in log.splitlines() if line.startswith("v(trim")]
    assert levels == pytest.approx(pin_levels(int(float(code)), 3.3))


@pytest.mark.parametrize("code, message", [
    ("64", "trim code 64 is outside 0 to 63"),
    ("64.0", "trim code 64 is outside 0 to 63"),
    ("-1", "trim code -1 is outside 0 to 63"),
    ("-1.0", "trim code -1 is outside 0 to 63"),
    ("32.5", "trim code 32.5 is not an integer in 0 to 63"),
])
def test_deck_refuses_a_code_the_pins_cannot_carry(tmp_path, code, message):
    status, log = pins_deck(tmp_path, code)
    assert status != 0
    assert message in log
    assert "v(trim5)" not in log


def test_deck_refuses_a_code_that_is_not_a_number(tmp_path):
    status, log = pins_deck(tmp_path, "abc")
    assert status != 0
    assert "abc" in log
    assert "v(trim5)" not in log


# trim code in the tester and the model

@pytest.mark.parametrize("code", [64, -1, 32.5, 32.0, "abc", "32", None, 1 << 40])
def test_check_code_refuses(code):
    with pytest.raises(CodeError, match="trim code"):
        check_code(code)


@pytest.mark.parametrize("code", [0, 31, 63, np.int64(17)])
def test_check_code_keeps(code):
    assert check_code(code) == int(code)


@pytest.mark.parametrize("code", [64, -1, 32.5])
def test_every_code_input_refuses(tmp_path, code):
    with pytest.raises(CodeError):
        pin_levels(code, 3.3)
    with pytest.raises(CodeError):
        blocks.trim_sources(code, 3.3)
    with pytest.raises(CodeError):
        decks.transistors({}, code=code)
    with pytest.raises(CodeError):
        records_model.deck("title", {}, 27, 3.3, "", "", code=code)


def test_bench_refuses_a_code_before_any_simulation(tmp_path):
    bench = Bench({"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice",
                   "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "3.3"})
    with pytest.raises(CodeError, match="trim code 64 is outside 0 to 63"):
        bench.read(64)
    assert bench.runs == 0
    assert list(tmp_path.iterdir()) == []


# the trim tester's command line

def run_tester(project, module, *arguments, **settings):
    environment = {name: value for name, value in os.environ.items() if name not in ENVIRONMENT}
    environment.update(settings)
    return subprocess.run([sys.executable, "-m", module, *arguments], cwd=project, capture_output=True,
                          text=True, timeout=60, env=environment)


@pytest.mark.parametrize("bench", ["trim", "mismatch"])
def test_tester_help(project, bench):
    result = run_tester(project, f"tester.{bench}", "--help")
    assert result.returncode == 0
    assert result.stdout.startswith(f"usage: python3 -m tester.{bench}")
    assert f"signoff sim signoff/rinola.toml {bench} --corner tt --samples 2 -j 1" in result.stdout


@pytest.mark.parametrize("bench", ["trim", "mismatch"])
def test_tester_refuses_an_unknown_argument(project, bench):
    result = run_tester(project, f"tester.{bench}", "--code", "12")
    assert result.returncode == 2
    assert result.stderr.startswith(f"usage: python3 -m tester.{bench}")
    assert "unrecognized arguments: --code 12" in result.stderr


@pytest.mark.parametrize("bench", ["trim", "mismatch"])
def test_tester_names_the_missing_environment(project, bench):
    result = run_tester(project, f"tester.{bench}")
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr.strip() == (
        f"{bench} failed: SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and SIGNOFF_VDD not set, "
        "so this was not started by signoff sim (see --help)")


def test_tester_names_a_bad_supply(project, tmp_path):
    result = run_tester(project, "tester.trim", SIGNOFF_HEADER="header.spice", SIGNOFF_NETLIST="cells.spice",
                        SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="3.3V")
    assert result.returncode == 1
    assert result.stderr.strip() == "trim failed: SIGNOFF_VDD=3.3V is not a number of volts"


# make bench at more than one corner

@pytest.mark.parametrize("corner", ["tt", "ss_cold", "ff_hot"])
def test_bench_keeps_each_corner_in_its_own_folder(project, stubs, corner):
    result = make(project, stubs, "-n", "bench", f"CORNER={corner}")
    assert result.returncode == 0, result.stderr
    assert f"--corner {corner} --out build/bench/{corner}/$bench" in result.stdout
    assert f"benches/table.py build/bench/{corner} thd openloop" in result.stdout
    assert "build/signoff" not in result.stdout
    nothing_ran(project, stubs)


@pytest.mark.parametrize("corner", ["", "../signoff", "tt ss_cold", ".."])
def test_bench_refuses_a_corner_that_is_no_folder_name(project, stubs, corner):
    result = make(project, stubs, "bench", f"CORNER={corner}")
    assert result.returncode != 0
    assert f"CORNER='{corner}' is not a corner name" in result.stderr
    nothing_ran(project, stubs)


def test_bench_table_prints_row_names(capsys):
    assert bench_table.main([str(CASES / "bench_tables" / "tt"), "openloop", "supply"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == bench_table.HEADER
    assert [line.split("|")[1].strip() for line in lines[2:]] == [
        "dc_gain", "ugf", "phase_margin", "stability_gain4", "stability_unity", "supply_current"]
    assert lines[-1] == "| supply_current | at most 900 | 835.07 | uA | tt | 835.07 | 835.07 | met on the schematic |"


def test_bench_table_refuses_an_unknown_row(capsys):
    assert bench_table.main([str(CASES / "bench_tables" / "garbled"), "supply"]) == 1
    assert "reads 'supply current when idle" in capsys.readouterr().err


def test_bench_table_refuses_a_missing_bench(capsys):
    assert bench_table.main([str(CASES / "bench_tables" / "tt"), "openloop", "thd"]) == 1
    error = capsys.readouterr().err
    assert "no table from bench thd" in error
    assert str(Path("tt") / "thd" / "spec" / "table.md") in error


# a wrong PDK_ROOT

@pytest.mark.parametrize("target", ["op", "bench", "extract", "sweep", "signoff", "test", "all"])
def test_missing_pdk_root_stops_every_kit_target(project, stubs, target):
    result = make(project, stubs, target, "PDK_ROOT=/nonexistent")
    assert result.returncode != 0
    assert "PDK_ROOT=/nonexistent does not exist" in result.stderr
    nothing_ran(project, stubs)


def test_pdk_root_without_the_kit_stops(project, stubs, tmp_path):
    empty = tmp_path / "kits"
    empty.mkdir()
    result = make(project, stubs, "op", f"PDK_ROOT={empty}")
    assert result.returncode != 0
    assert f"PDK_ROOT={empty} has no ihp-sg13g2 folder" in result.stderr
    nothing_ran(project, stubs)

    (empty / "ihp-sg13g2").mkdir()
    result = make(project, stubs, "op", f"PDK_ROOT={empty}")
    assert result.returncode != 0
    assert f"PDK_ROOT={empty} has no ngspice models in ihp-sg13g2" in result.stderr
    nothing_ran(project, stubs)
