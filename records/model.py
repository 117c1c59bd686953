"""The Verilog-A model in the benches' fixture, the runs that feed it and the record of a run."""

import datetime
import json
import math
import re
import subprocess
from pathlib import Path

from tester.trim import FAILED, check_code

ROOT = Path(__file__).resolve().parent.parent
OSDI = ROOT / "build" / "model" / "rinola.osdi"
CONFIG = "signoff/rinola.toml"
SOURCE = ROOT / "model" / "rinola.va"
FITTED = ("gm1", "vcm0", "gm1_a1", "gm1_a2", "imax", "r1", "vx0", "c1", "rz", "cc", "vg0", "p0", "p1",
          "p2", "p3", "go", "vo0", "co", "rdiv", "k1", "k2", "k3", "cin", "lsb", "code0", "tnom", "iq",
          "rtap", "cf", "vt0", "tspan", "ctap", "ctap_a1", "ctap_a2", "ctap_a3", "ron_tap", "ron_tap_a1",
          "ron_out", "ron_out_a1", "cin_inn")
MISMATCH_SET = ("vos0", "vos_tc", "lsb_tc")
PORTS = "vdd 0 vref vip vout unity trim5 trim4 trim3 trim2 trim1 trim0 pd"
VREF = 1.5
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.M)


class ModelError(RuntimeError):
    pass


def model_parameters(path=SOURCE):
    names = re.findall(r"(?m)^\s*parameter\s+real\s+(\w+)", Path(path).read_text())
    if not names:
        raise ModelError(f"no parameters in {path}")
    return names


def load_params(path):
    """One corner's fit from the model bench: parameters of the model only, and at least
    those that the bench must fit."""
    try:
        data = json.loads(Path(path).read_text())
        parameters = {name: float(value) for name, value in data["parameters"].items()}
        corner, temp, vdd = str(data["corner"]), float(data["temp"]), float(data["vdd"])
    except (OSError, ValueError, KeyError, TypeError, AttributeError) as error:
        raise ModelError(f"{path}: {error}") from None
    unknown = sorted(set(parameters) - set(model_parameters()))
    missing = [name for name in FITTED if name not in parameters]
    if unknown or missing:
        raise ModelError(f"{path}: " + "; ".join(filter(None, [
            unknown and f"unknown parameters {', '.join(unknown)}", missing and f"missing {', '.join(missing)}"])))
    if not all(math.isfinite(value) for value in parameters.values()):
        raise ModelError(f"{path}: a parameter is not finite")
    return {"corner": corner, "temp": temp, "vdd": vdd, "parameters": parameters, "errors": data.get("errors", {})}


def card(parameters):
    values = [f"+ {name}={value:.10g}" for name, value in parameters.items()]
    return "\n".join([".model card rinola_va", *values])


def deck(title, parameters, temp, vdd, source, control, code=32, unity=0, options=""):
    """The model in the transistors' fixture: sar load, 10 ohm reference and the code and
    unity pins from the supply. source drives node sig, which reaches vip through 1 kohm."""
    code = check_code(code)
    return f"""{title}
.temp {temp}
.param vref={VREF} code={code} unity_on={unity}
.include {ROOT / 'benches' / 'fixture.spice'}
.include {ROOT / 'benches' / 'pins.spice'}
{card(parameters)}
ndut {PORTS} card
vsup vdd 0 {vdd}
{source}
rsrc sig vip 1k
{options}
.control
pre_osdi {OSDI}
set num_threads=1
{control}
.endc
.end
"""


def run(text, folder, name):
    """Runs one deck in batch mode; an ngspice error or a missing model fails."""
    if not OSDI.is_file():
        raise ModelError(f"no compiled model at {OSDI} (make model)")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    path.with_suffix(".log").write_text(log)
    if result.returncode != 0 or FAILED.search(log):
        raise ModelError(f"ngspice failed on {path}")
    return log


def signoff_sim(bench, corners, out, samples=None, jobs=2):
    """One signoff sim of a bench into its own folder; its output goes to the caller's log."""
    command = ["signoff", "sim", CONFIG, bench, "--corner", ",".join(corners), "-j", str(jobs), "--out", str(out)]
    if samples:
        command += ["--samples", str(samples)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (Path(out).parent / f"{bench}.log").write_text(" ".join(command) + "\n" + result.stdout + result.stderr)
    if result.returncode != 0:
        raise ModelError(f"{' '.join(command)} exited {result.returncode}: {(result.stderr or result.stdout).strip()[-400:]}")
    return result.stdout


def figures(text, names=None):
    """The "name = number" lines of a log; every name asked for must be there once."""
    found = {}
    for name, number in FIGURE.findall(text):
        try:
            found.setdefault(name, []).append(float(number))
        except ValueError:
            raise ModelError(f"unparsed figure {name} = {number}") from None
    for name in names or ():
        if len(found.get(name, [])) != 1:
            raise ModelError(f"{name} printed {len(found.get(name, []))} times, expected once")
    return {name: values[-1] for name, values in found.items()}


def model_fits(out, corners):
    """model_params.json of every corner under a model bench's folder."""
    fits = {}
    for path in sorted(Path(out).rglob("model_params.json")):
        fit = load_params(path)
        if fit["corner"] in fits:
            raise ModelError(f"two fits for corner {fit['corner']} under {out}")
        fits[fit["corner"]] = fit
    missing = [corner for corner in corners if corner not in fits]
    if missing:
        raise ModelError(f"no model_params.json for {', '.join(missing)} under {out}")
    return fits


def stamp(target):
    """The make target, the commit (with uncommitted changes noted) and the date of a run."""
    def git(*arguments):
        result = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True)
        if result.returncode != 0:
            raise ModelError(f"git {' '.join(arguments)}: {result.stderr.strip()}")
        return result.stdout.strip()

    commit = git("rev-parse", "--short", "HEAD")
    changed = git("status", "--porcelain", "--untracked-files=no")
    date = datetime.datetime.now().astimezone().strftime("%Y-%m-%d %H:%M %Z")
    return f"make {target} at commit {commit}{' with uncommitted changes' if changed else ''}, {date}"


class Log:
    """Prints and keeps the lines of a target's log in its run folder."""

    def __init__(self, path):
        self.path = Path(path)
        self.path.parent.mkdir(parents=True, exist_ok=True)
        self.path.write_text("")

    def __call__(self, line=""):
        print(line, flush=True)
        with self.path.open("a") as file:
            file.write(line + "\n")
