"""Figures of the thd bench from the waveforms its deck writes (vout, the source and the tail current)."""

import os
import sys
from pathlib import Path

import numpy as np

from measure.liveness import TAIL_RANGE, VOUT_WINDOW
from measure.thd import MeasureError, distortion, gain, load_wrdata

F0 = 10e3
PERIODS = 3
LIVENESS_AT = 19e-6


def alive(time, vout, itail):
    """Output at the reference and the tail within half of its design current, just before the sine."""
    index = np.searchsorted(time, LIVENESS_AT)
    if index >= time.size:
        raise MeasureError("record ends before the liveness point")
    out, tail = vout[index], abs(itail[index])
    return abs(out - 1.5) < VOUT_WINDOW and TAIL_RANGE[0] < tail < TAIL_RANGE[1], out, tail


def figures(path):
    waves = load_wrdata(path)
    if len(waves) != 3:
        raise MeasureError(f"{path} holds {len(waves)} vectors, expected vout, sig and itail")
    (time, vout), source, (_, itail) = waves
    live, out, tail = alive(time, vout, itail)
    result = {"vout_start_v": out, "itail_ua": tail * 1e6}
    if live:
        result.update(distortion(time, vout, F0, PERIODS))
        result["gain_vv"] = gain(source, (time, vout), F0, PERIODS)[0]
    return live, result


def main():
    path = Path(os.environ.get("SIGNOFF_DIR", ".")) / "thd_wave.txt"
    try:
        live, result = figures(path)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, number in result.items():
        print(f"{name} = {number:.6g}")
    if not live:
        print("dead: output or tail current out of range before the sine, no thd figure")
    return 0


if __name__ == "__main__":
    sys.exit(main())
