"""Figures of the unity bench: gain over the input range in unity mode and the largest deviation."""

import sys

from measure.levels import largest_deviation, read_record, slope
from measure.post import report

LIVE_AT = 39.9e-6
LEVELS = (1.25, 1.375, 1.5, 1.625, 1.75)
# each level is held 5 us from 40 us on, and read over its last 2 us
WINDOWS = tuple((43e-6 + 5e-6 * k, 45e-6 + 5e-6 * k) for k in range(len(LEVELS)))


def figures(path):
    live, result, inputs, outputs = read_record(path, LIVE_AT, LEVELS, WINDOWS)
    if live:
        result["gain_vv"] = slope(inputs, outputs)
        result["deviation_uv"] = largest_deviation(inputs, outputs) * 1e6
        result["offset_mv"] = (outputs[2] - inputs[2]) * 1e3
    return live, result


def main():
    return report("unity_wave.txt", figures, "before the steps, no unity figure", digits=8)


if __name__ == "__main__":
    sys.exit(main())
