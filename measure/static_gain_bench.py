"""Figures of the static gain bench: closed-loop gain of the whole circuit between two input levels."""

import sys

from measure.levels import read_record, settled, slope
from measure.post import report
from measure.thd import MeasureError, load_wrdata

LIVE_AT = 39.9e-6
LEVELS = (1.25, 1.75)
# each level is held 5 us from 40 us on, and read over its last 2 us
WINDOWS = ((43e-6, 45e-6), (48e-6, 50e-6))


def figures(path):
    live, result, inputs, outputs = read_record(path, LIVE_AT, LEVELS, WINDOWS)
    if live:
        result["gain_vv"] = slope(inputs, outputs)
        result["vout_low_v"], result["vout_high_v"] = outputs
        result["vref_low_ua"], result["vref_high_ua"] = reference_load(path.with_name("static_gain_vref.txt"))
    return live, result


def reference_load(path):
    """Current sourced by VREF at each level, uA, negative when VREF sinks."""
    waves = load_wrdata(path)
    if len(waves) != 1:
        raise MeasureError(f"{path} holds {len(waves)} vectors, expected the VREF current")
    time, current = waves[0]
    return [settled(time, current, begin, end) * 1e6 for begin, end in WINDOWS]


def main():
    return report("static_gain_wave.txt", figures, "before the steps, no gain figure", digits=8)


if __name__ == "__main__":
    sys.exit(main())
