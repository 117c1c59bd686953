"""Production trim of Rinola's offset: a six-step successive approximation of the
trim code from the unity-gain output reading, then the trimmed offset read cold and hot."""

import argparse
import operator
import os
import re
import subprocess
import sys
from pathlib import Path

from measure import liveness

BITS = 6
TRIM_TEMP = 27.0
READ_TEMPS = {"cold": -20.0, "hot": 85.0}
EDGE_AT = 2e-6
EDGE = 10e-9
SETTLE = 30e-6
AVERAGE = 2e-6
REPEAT_TOLERANCE = 1e-6
ENVIRONMENT = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
USAGE = """It runs inside signoff as bench {bench}, which sets SIGNOFF_HEADER, SIGNOFF_NETLIST,
SIGNOFF_DIR and SIGNOFF_VDD for each corner and sample. For two mismatch samples at the
typical corner:

  signoff sim signoff/rinola.toml {bench} --corner tt --samples 2 -j 1"""


class TrimError(RuntimeError):
    pass


class CodeError(TrimError, ValueError):
    pass


def check_code(code):
    """The code as an int. A code the six pins cannot carry raises rather than wrapping."""
    top = (1 << BITS) - 1
    try:
        whole = operator.index(code)
    except TypeError:
        raise CodeError(f"trim code {code!r} is not an integer in 0 to {top}") from None
    if not 0 <= whole <= top:
        raise CodeError(f"trim code {whole} is outside 0 to {top}")
    return whole


def search(read):
    """Successive approximation over the code. read(code) returns the input-referred offset
    in volts. A higher code moves the offset up, so a bit is kept while the reading stays
    at or below zero. Of the two codes that bracket zero, the nearer one is kept when both
    were read."""
    readings = {}
    code = 0
    for bit in reversed(range(BITS)):
        trial = code | (1 << bit)
        readings[trial] = read(trial)
        if readings[trial] <= 0:
            code = trial
    candidates = [c for c in (code, code + 1) if c in readings]
    if candidates:
        code = min(candidates, key=lambda c: abs(readings[c]))
    return code, readings


def pin_levels(code, vdd):
    code = check_code(code)
    return [vdd * ((code >> bit) & 1) for bit in reversed(range(BITS))]


def deck(header, netlist, fixture, vdd, vref, old_code, new_code, temp):
    """One trim step on the benches' fixture (sar load, 10 ohm reference): unity gain at
    the reference, the code pins edging from the previous code to the new one, and the
    output read once it has settled."""
    header_text = re.sub(r"(?m)^\.temp\s+\S+", f".temp {temp}", Path(header).read_text())
    old = pin_levels(old_code, vdd)
    new = pin_levels(new_code, vdd)
    pins = "\n".join(
        f"vt{bit} trim{bit} 0 pwl(0 {a} {EDGE_AT} {a} {EDGE_AT + EDGE} {b})"
        for bit, a, b in zip(reversed(range(BITS)), old, new))
    stop = EDGE_AT + SETTLE
    return f"""rinola trim step
{header_text}
.include {netlist}
.include {fixture}
vsig sig 0 {vref}
rsrc sig vip 1k
vsup vdd 0 {vdd}
vunity unity 0 {vdd}
vpd pd 0 0
{pins}

* gear integration rides through the code edge, where trapezoidal stalls on vbp
.options method=gear reltol=1e-4
.control
save v(vout) v(vip) v(vdd) v(xdut.xa.vbp) i(vsup)
tran 20n {stop}
let offset = v(vout) - v(vip)
let gap = v(vdd) - v(xdut.xa.vbp)
let idd = -i(vsup)
meas tran vos avg offset from={stop - AVERAGE} to={stop - 1e-9}
meas tran vout_end find v(vout) at={stop - 1e-9}
meas tran gap_end find gap at={stop - 1e-9}
meas tran idd_end avg idd from={stop - AVERAGE} to={stop - 1e-9}
echo "reading $&vos $&vout_end $&gap_end $&idd_end"
.endc
.end
"""


READING = re.compile(r"^reading\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.M)
FAILED = re.compile(r"(?im)^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|failed!")


def parse(log):
    """The offset in volts from one step's log; anything unreadable or a dead circuit raises."""
    if FAILED.search(log):
        raise TrimError("ngspice reported an error")
    found = READING.findall(log)
    if len(found) != 1:
        raise TrimError("no single reading in the log")
    try:
        vos, vout, gap, idd = (float(value) for value in found[0])
    except ValueError as error:
        raise TrimError(f"garbled reading: {found[0]}") from error
    if not liveness.alive(vout, gap, idd):
        raise TrimError(f"circuit not alive: vout {vout:.4f} V, vdd - vbp {gap:.3f} V, supply {idd * 1e6:.1f} uA")
    return vos


def volts(environment, name, default=None):
    text = environment.get(name, default)
    try:
        return float(text)
    except ValueError:
        raise TrimError(f"{name}={text} is not a number of volts") from None


def missing_environment(environment):
    return [name for name in ENVIRONMENT if not environment.get(name)]


class Bench:
    def __init__(self, environment):
        missing = missing_environment(environment)
        if missing:
            names = ", ".join(missing[:-1]) + " and " + missing[-1] if len(missing) > 1 else missing[0]
            raise TrimError(f"{names} not set, so this was not started by signoff sim (see --help)")
        self.vdd = volts(environment, "SIGNOFF_VDD")
        self.vref = volts(environment, "SIGNOFF_VREF", "1.5")
        self.header = environment["SIGNOFF_HEADER"]
        self.netlist = environment["SIGNOFF_NETLIST"]
        self.folder = Path(environment["SIGNOFF_DIR"])
        self.fixture = Path("benches/dut.spice").resolve()
        self.code = 1 << (BITS - 1)
        self.runs = 0

    def read(self, code, temp=TRIM_TEMP):
        code = check_code(code)
        self.runs += 1
        path = self.folder / f"step{self.runs:02d}.sp"
        path.write_text(deck(self.header, self.netlist, self.fixture, self.vdd, self.vref, self.code, code, temp))
        result = subprocess.run(["ngspice", "-b", path.name], cwd=self.folder, capture_output=True, text=True)
        log = result.stdout + result.stderr
        path.with_suffix(".log").write_text(log)
        if result.returncode != 0:
            raise TrimError(f"ngspice exited {result.returncode} in {path.name}")
        self.code = code
        return parse(log)


def arguments(argv=None, bench="trim", description=__doc__):
    parser = argparse.ArgumentParser(prog=f"python3 -m tester.{bench}", description=description,
                                     epilog=USAGE.format(bench=bench),
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    return parser.parse_args(argv)


def main():
    bench = Bench(os.environ)
    mid = 1 << (BITS - 1)

    untrimmed = bench.read(mid)
    again = bench.read(mid)
    if abs(again - untrimmed) > REPEAT_TOLERANCE:
        raise TrimError(f"two runs of one sample disagree: {untrimmed:.6e} V and {again:.6e} V")

    code, readings = search(bench.read)
    for step, (trial, value) in enumerate(readings.items(), 1):
        print(f"step {step}: code {trial:2d} reads {value * 1e3:+.4f} mV")
    trimmed = {name: bench.read(code, temp) for name, temp in READ_TEMPS.items()}
    residual = bench.read(code)

    print(f"vos_untrimmed_mv = {untrimmed * 1e3:.5f}")
    print(f"code = {code}")
    print(f"vos_trimmed_mv = {residual * 1e3:.5f}")
    print(f"vos_cold_mv = {trimmed['cold'] * 1e3:.5f}")
    print(f"vos_hot_mv = {trimmed['hot'] * 1e3:.5f}")
    print(f"simulations = {bench.runs}")


if __name__ == "__main__":
    arguments()
    try:
        main()
    except (TrimError, KeyError, OSError) as error:
        print(f"trim failed: {error}", file=sys.stderr)
        sys.exit(1)
