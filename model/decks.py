"""ngspice decks of the model bench and the distortion split, on the cells that signoff supplies."""

import re
import subprocess
from pathlib import Path

from tester.trim import check_code

ROOT = Path(__file__).resolve().parent.parent
RINOLA = ROOT / "netlist" / "rinola.spice"
DIVIDER = ROOT / "netlist" / "fb_divider.spice"
FIXTURE = ROOT / "benches" / "fixture.spice"
PINS = ROOT / "benches" / "pins.spice"
FAILED = re.compile(r"(?im)^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|failed!|"
                    r"no such vector|doanalyses|unrecognized parameter|errors occurred|can't find model")
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eEinfa]+)\s*$", re.M)


class SimulationError(RuntimeError):
    pass


def header(path):
    return Path(path).read_text()


def top_level(core=None, divider=None, output=None):
    """rinola.spice with the core, the divider or the output stage instance swapped for a
    stand-in, for the distortion split. The wiring stays the netlist's own."""
    text = RINOLA.read_text()
    for name, line in (("xcore", core), ("xfb", divider), ("xout", output)):
        if line is None:
            continue
        text, count = re.subn(rf"(?m)^{name}\s.*$", line, text)
        if count != 1:
            raise SimulationError(f"{RINOLA.name} has {count} instances named {name}")
    return text


def fixture():
    """The sar load, the reference and the dut line of benches/dut.spice."""
    return (f".include {FIXTURE}\n"
            "xdut vdd 0 vref vip vout unity trim5 trim4 trim3 trim2 trim1 trim0 pd rinola\n")


def transistors(env, code=32, unity_on=0):
    """The run's models and netlists, the top level in its fixture, and the code and unity pins."""
    code = check_code(code)
    return f"""{header(env['SIGNOFF_HEADER'])}
.include {env['SIGNOFF_NETLIST']}
{top_level()}
{fixture()}
.param code={code} unity_on={unity_on}
.include {PINS}
"""


def run(folder, name, text, timeout=3600):
    """Run one deck in folder, return its log; any ngspice error raises."""
    path = Path(folder) / f"{name}.sp"
    path.write_text(text)
    try:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True,
                                text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{name}: ngspice ran past {timeout} s") from None
    log = result.stdout + result.stderr
    path.with_suffix(".log").write_text(log)
    if result.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited {result.returncode}")
    if FAILED.search(log):
        raise SimulationError(f"{name}: ngspice reported an error, see {path.with_suffix('.log')}")
    return log


def figures(log, names):
    """The named 'name = number' lines of a log; a missing or garbled one raises."""
    found = {}
    for name, number in FIGURE.findall(log):
        found[name] = number
    values = {}
    for name in names:
        if name not in found:
            raise SimulationError(f"log lacks {name}")
        try:
            values[name] = float(found[name])
        except ValueError:
            raise SimulationError(f"garbled figure {name} = {found[name]}") from None
    return values


def points(log, name, columns):
    """The rows of 'name v1 v2 ...' lines of a log as a table; none, or a garbled one, raises."""
    rows = []
    for line in log.splitlines():
        words = line.split()
        if not words or words[0] != name:
            continue
        try:
            row = [float(word) for word in words[1:]]
        except ValueError:
            raise SimulationError(f"garbled {name} line: {line.strip()}") from None
        if len(row) != columns:
            raise SimulationError(f"{name} line has {len(row)} numbers, expected {columns}")
        rows.append(row)
    if not rows:
        raise SimulationError(f"log lacks {name} lines")
    return rows
