"""The live window of benches/liveness.spice, for the benches written in Python."""

import re
from pathlib import Path

DECK = Path(__file__).resolve().parent.parent / "benches" / "liveness.spice"
SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6}


class WindowError(ValueError):
    pass


def window(path=DECK):
    values = {}
    for line in Path(path).read_text().splitlines():
        if line.lower().startswith(".param"):
            for name, number, suffix in re.findall(r"(\w+)=([-+0-9.eE]+)([mu]?)(?=\s|$)", line):
                values[name] = float(number) * SCALE[suffix]
    wanted = ("live_vout", "live_gap_min", "live_gap_max", "live_idd_min", "live_idd_max")
    missing = [name for name in wanted if name not in values]
    if missing:
        raise WindowError(f"{path} lacks {', '.join(missing)}")
    return values


def alive(vout, gap, idd, vref=1.5, limits=None):
    """vout and vdd - v(vbp) in volts, idd the supply current drawn in amperes"""
    w = limits or window()
    return (abs(vout - vref) < w["live_vout"] and w["live_gap_min"] < gap < w["live_gap_max"]
            and w["live_idd_min"] < idd < w["live_idd_max"])
