"""Unity-gain offset of one mismatch sample at three trim codes and three temperatures,
on the trim bench's deck and liveness checks, for the trim statistics of the model."""

import os
import sys

from tester.trim import READ_TEMPS, REPEAT_TOLERANCE, TRIM_TEMP, Bench, TrimError, arguments

CODES = (0, 32, 63)
TEMPS = {"cold": READ_TEMPS["cold"], "room": TRIM_TEMP, "hot": READ_TEMPS["hot"]}


def figure_name(code, where):
    return f"vos_{code}_{where}_mv"


def main():
    bench = Bench(os.environ)

    first = bench.read(32, TEMPS["room"])
    again = bench.read(32, TEMPS["room"])
    if abs(again - first) > REPEAT_TOLERANCE:
        raise TrimError(f"two runs of one sample disagree: {first:.6e} V and {again:.6e} V")

    readings = {(32, "room"): first}
    for where, temp in TEMPS.items():
        for code in CODES:
            if (code, where) not in readings:
                readings[code, where] = bench.read(code, temp)

    for where in TEMPS:
        for code in CODES:
            print(f"{figure_name(code, where)} = {readings[code, where] * 1e3:.5f}")
    print(f"simulations = {bench.runs}")


if __name__ == "__main__":
    arguments(bench="mismatch", description=__doc__)
    try:
        main()
    except (TrimError, KeyError, OSError) as error:
        print(f"mismatch failed: {error}", file=sys.stderr)
        sys.exit(1)
