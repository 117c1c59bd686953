"""Runs the short benches at the crossings of the specification's ranges, outside CI.

The corners of the locked limits are joined by the crossings (slow at 85 C and 3.0 V, fast
at 85 C and 3.0 V, fast at -20 C and 3.6 V, and each process with the other passive
extreme) in a configuration written to build/crossings/, which is not a sign-off.
"""

import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FOLDER = ROOT / "build" / "crossings"
BENCHES = ["openloop", "supply", "startup", "noise", "thd", "unity", "steps", "psrr", "powerdown"]

CROSSINGS = [
    ("ss_hot_low", "ss", 3.0, 85, "wcs"),
    ("ff_hot_low", "ff", 3.0, 85, "bcs"),
    ("ff_cold_high", "ff", 3.6, -20, "bcs"),
    ("tt_passives_wcs", "tt", 3.3, 27, "wcs"),
    ("ss_passives_bcs", "ss", 3.0, -20, "bcs"),
    ("ff_passives_wcs", "ff", 3.6, 85, "wcs"),
]


def corner(name, process, vdd, temp, passives):
    return (f'[[corner]]\nname = "{name}"\nprocess = "{process}"\nvdd = {vdd}\ntemp = {temp}\n'
            f'res = "{passives}"\ncap = "{passives}"\nhbt = "{passives}"\nparams = {{vref = 1.5}}\n')


def write_configuration():
    limits = (ROOT / "signoff" / "rinola.limits.toml").read_text()
    crossings = "\n".join(corner(*entry) for entry in CROSSINGS)
    position = re.search(r"(?m)^\[\[spec\]\]", limits).start()
    FOLDER.mkdir(parents=True, exist_ok=True)
    (FOLDER / "crossings.limits.toml").write_text(limits[:position] + crossings + "\n" + limits[position:])

    configuration = (ROOT / "signoff" / "rinola.toml").read_text()
    configuration = configuration.replace('include = "signoff/rinola.limits.toml"',
                                          'include = "build/crossings/crossings.limits.toml"')
    configuration = configuration[:re.search(r"(?m)^\[\[fault\]\]", configuration).start()]
    path = FOLDER / "crossings.toml"
    path.write_text(configuration)
    return path.relative_to(ROOT)


def main():
    configuration = write_configuration()
    status = 0
    for bench in BENCHES:
        result = subprocess.run(["signoff", "sim", str(configuration), bench], cwd=ROOT)
        status = status or result.returncode
    return status


if __name__ == "__main__":
    sys.exit(main())
