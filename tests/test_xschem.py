import os
import re
import shutil
import subprocess
from pathlib import Path
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SYMBOL = ROOT / "xschem" / "rinola.sym"
NETLIST = ROOT / "netlist" / "rinola.spice"
SWAPPED_PINS = ROOT / "tests" / "cases" / "rinola_sym_swapped_pins.patch"

TRIM_CODE = 32
EXPECTED_PIN_NETS = {
    "VDD": "VDD",
    "VSS": "GND",
    "VREF": "VREF",
    "VIP": "VIP",
    "VOUT": "VOUT",
    "UNITY": "GND",
    "PD": "GND",
}
for bit in range(6):
    EXPECTED_PIN_NETS[f"TRIM{bit}"] = "VDD" if TRIM_CODE >> bit & 1 else "GND"

EXPECTED_ELEMENTS = {
    "rload": (["VOUT", "GND"], "10k"),
    "cload": (["VOUT", "GND"], "10p"),
    "rsrc": (["VIP", "SIG"], "1k"),
    "vsig": (["SIG", "GND"], "{vref}"),
    "rref": (["VREF", "REFSRC"], "10"),
    "vrefsrc": (["REFSRC", "GND"], "{vref}"),
    "vsup": (["VDD", "GND"], "pwl(0 0 10u {vdd})"),
}


def symbol_pins(path):
    pins = []
    for line in Path(path).read_text().splitlines():
        if line.startswith("B 5 "):
            match = re.search(r"\bname=(\S+?)[\s}]", line)
            assert match, f"pin without a name in {path}: {line}"
            pins.append(match.group(1))
    return pins


def symbol_attributes(path):
    text = Path(path).read_text()
    match = re.search(r"^K \{(.*?)^\}", text, re.S | re.M)
    assert match, f"no K block in {path}"
    return match.group(1)


def subckt_pins(path, cell):
    text = re.sub(r"\n\+", " ", Path(path).read_text())
    for line in text.splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == cell:
            return [word for word in words[2:] if "=" not in word]
    raise AssertionError(f"no .subckt {cell} in {path}")


def pin_order_errors(symbol, netlist):
    drawn = [pin.lower() for pin in symbol_pins(symbol)]
    wanted = subckt_pins(netlist, "rinola")
    if len(drawn) != len(wanted):
        return [f"{len(drawn)} pins in the symbol, {len(wanted)} in the .subckt"]
    return [f"pin {index + 1}: symbol {a}, .subckt {b}"
            for index, (a, b) in enumerate(zip(drawn, wanted)) if a != b]


def netlist_with_make(out, path=None):
    environment = dict(os.environ)
    if path is not None:
        environment["PATH"] = path
    return subprocess.run(
        [shutil.which("make"), "--no-print-directory", "-C", str(ROOT), "xschem", f"XSCHEM_OUT={out}"],
        capture_output=True, text=True, env=environment, timeout=120)


def deck_elements(deck):
    elements = {}
    control = False
    for line in deck.splitlines():
        if line.lower().startswith((".control", ".endc")):
            control = line.lower().startswith(".control")
            continue
        if control or not line or line[0] in "*.+":
            continue
        name, rest = line.split(None, 1)
        elements[name.lower()] = rest
    return elements


def test_symbol_pins_follow_subckt():
    assert pin_order_errors(SYMBOL, NETLIST) == []
    assert symbol_pins(SYMBOL) == ["VDD", "VSS", "VREF", "VIP", "VOUT", "UNITY", "TRIM5", "TRIM4",
                                   "TRIM3", "TRIM2", "TRIM1", "TRIM0", "PD"]


def test_symbol_is_subcircuit_rinola():
    attributes = symbol_attributes(SYMBOL)
    assert re.search(r"^type=subcircuit$", attributes, re.M)
    assert re.search(r'^format="@name @pinlist rinola"$', attributes, re.M)


def test_swapped_pins_fail_the_order_check(tmp_path):
    (tmp_path / "xschem").mkdir()
    shutil.copy(SYMBOL, tmp_path / "xschem" / "rinola.sym")
    applied = subprocess.run(["patch", "-p1", "-d", str(tmp_path), "-i", str(SWAPPED_PINS)],
                             capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr

    errors = pin_order_errors(tmp_path / "xschem" / "rinola.sym", NETLIST)
    assert errors == ["pin 3: symbol vip, .subckt vref", "pin 4: symbol vref, .subckt vip"]


def test_netlisted_deck_connects_the_bench(tmp_path):
    result = netlist_with_make(tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    deck = (tmp_path / "rinola_tb.spice").read_text()
    elements = deck_elements(deck)

    dut = elements["xdut"].split()
    assert dut[-1] == "rinola"
    pins = symbol_pins(SYMBOL)
    assert dict(zip(pins, dut[:-1])) == EXPECTED_PIN_NETS
    assert len(dut) - 1 == len(pins)

    for name, (nodes, value) in EXPECTED_ELEMENTS.items():
        words = elements[name].split(None, 2)
        assert words[:2] == nodes, name
        assert words[2].split(" m=")[0] == value, name

    assert f".include {NETLIST}" in deck.splitlines()
    assert re.search(r"^\.lib \S+/ihp-sg13g2/libs\.tech/ngspice/models/cornerMOShv\.lib mos_tt$", deck, re.M)
    assert "IS MISSING" not in deck


def test_missing_xschem_fails_the_target(tmp_path):
    directories = [folder for folder in os.environ["PATH"].split(os.pathsep)
                   if folder and not os.access(os.path.join(folder, "xschem"), os.X_OK)]
    result = netlist_with_make(tmp_path, os.pathsep.join(directories))
    assert result.returncode != 0
    assert "xschem not found" in result.stdout + result.stderr
    assert not (tmp_path / "rinola_tb.spice").exists()


@pytest.mark.parametrize("log, status, message", [
    ("live.log", 0, "xschem_tb: VOUT 1.5009 V, supply 835.07 uA"),
    ("failed.log", 2, "xschem_tb printed no vout_v and idd_ua"),
    ("dead.log", 2, "xschem_tb is not live: VOUT 0.30829 V, supply 0.21 uA"),
    ("absent.log", 2, "xschem_tb left no log"),
])
def test_run_of_the_netlisted_testbench_is_judged_by_its_figures(log, status, message):
    result = subprocess.run([shutil.which("make"), "--no-print-directory", "-C", str(ROOT), "xschem-check",
                             f"XSCHEM_LOG={CASES / 'xschem_run' / log}"], capture_output=True, text=True)
    assert result.returncode == status
    assert message in result.stdout + result.stderr
