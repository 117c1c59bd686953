"""Figures of the static gain bench: closed-loop gain of the whole circuit between two input levels."""

import os
import sys
from pathlib import Path

from measure import liveness
from measure.levels import read_record, slope
from measure.thd import MeasureError

LIVE_AT = 39.9e-6
LEVELS = (1.25, 1.75)
# each level is held 5 us from 40 us on, and read over its last 2 us
WINDOWS = ((43e-6, 45e-6), (48e-6, 50e-6))


def figures(path):
    live, result, inputs, outputs = read_record(path, LIVE_AT, LEVELS, WINDOWS)
    if live:
        result["gain_vv"] = slope(inputs, outputs)
        result["vout_low_v"], result["vout_high_v"] = outputs
    return live, result


def main():
    path = Path(os.environ.get("SIGNOFF_DIR", ".")) / "static_gain_wave.txt"
    try:
        live, result = figures(path)
    except (MeasureError, liveness.WindowError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, number in result.items():
        print(f"{name} = {number:.8g}")
    if not live:
        print("dead: output, vbp or supply current out of its live window before the steps, no gain figure")
    return 0


if __name__ == "__main__":
    sys.exit(main())
