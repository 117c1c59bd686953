"""Figures of the thd bench from the waveforms its deck writes (vout, the source, vdd - v(vbp) and the supply current)."""

import sys

import numpy as np

from measure import liveness
from measure.thd import MeasureError, distortion, gain, load_wrdata
from measure.post import report

F0 = 10e3
PERIODS = 3
LIVENESS_AT = 19e-6


def alive(time, vout, gap, idd):
    """The live window just before the sine, from nets only."""
    index = np.searchsorted(time, LIVENESS_AT)
    if index >= time.size:
        raise MeasureError("record ends before the liveness point")
    out, bias, supply = vout[index], gap[index], idd[index]
    return liveness.alive(out, bias, supply), out, bias, supply


def figures(path):
    waves = load_wrdata(path)
    if len(waves) != 4:
        raise MeasureError(f"{path} holds {len(waves)} vectors, expected vout, sig, the vbp gap and idd")
    (time, vout), source, (_, gap), (_, idd) = waves
    live, out, bias, supply = alive(time, vout, gap, idd)
    result = {"vout_start_v": out, "vbp_gap_v": bias, "idd_start_ua": supply * 1e6}
    if live:
        result.update(distortion(time, vout, F0, PERIODS))
        result["gain_vv"] = gain(source, (time, vout), F0, PERIODS)[0]
    return live, result


def main():
    return report("thd_wave.txt", figures, "before the sine, no thd figure")


if __name__ == "__main__":
    sys.exit(main())
