"""Figures of the powerdown bench from the waveforms its deck writes (vout, vdd, vdd - v(vbp), the
supply current, the current sourced by VREF and the pd pin)."""

import sys

import numpy as np

from measure import liveness
from measure.settling import at, clean, mean, settling
from measure.thd import MeasureError, load_wrdata
from measure.post import report

# the current is averaged over the last QUIET before pd falls, at least SETTLE after it rose
QUIET = 20e-6
SETTLE = 40e-6
# the final value is the mean over the last SPAN of the record, and liveness is read just before
# each pd edge and at the end
SPAN = 5e-6
BEFORE = 1e-6
BAND = 0.49e-3
# vout's excursion past the rails is read this long after each pd edge
EDGE = 10e-6


def edges(time, pd, vdd):
    """Times at which pd crosses half the supply, rising then falling."""
    high = pd > 0.5 * vdd
    rising = np.flatnonzero(high[1:] & ~high[:-1])
    if rising.size == 0:
        raise MeasureError("pd never rises")
    falling = np.flatnonzero(~high[1:] & high[:-1])
    falling = falling[falling > rising[0]]
    if falling.size == 0:
        raise MeasureError("pd never falls after it rises")
    return float(time[rising[0] + 1]), float(time[falling[0] + 1])


def excursion(time, vout, vdd, start, end):
    """Largest distance of vout past either rail from start to end, V; negative while inside both."""
    inside = (time >= start) & (time <= end)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"record holds no samples from {start:.6g} to {end:.6g} s")
    return float(np.max(np.maximum(vout[inside] - vdd[inside], -vout[inside])))


def live_at(time, vout, gap, idd, instant, average):
    out = at(time, vout, instant)
    bias = at(time, gap, instant)
    supply = mean(time, idd, instant - average, instant)
    return liveness.alive(out, bias, supply), out, bias, supply


def figures(path):
    waves = load_wrdata(path)
    if len(waves) != 6:
        raise MeasureError(f"{path} holds {len(waves)} vectors, expected vout, vdd, the vbp gap, idd, iref and pd")
    time = clean(*waves[0])[0]
    vout, vdd, gap, idd, iref, pd = (clean(t, v)[1] for t, v in waves)
    rise, fall = edges(time, pd, vdd)
    end = time[-1]
    if fall - rise < SETTLE + QUIET:
        raise MeasureError(f"pd is high for {fall - rise:.6g} s, too short to settle")

    live, out, bias, supply = live_at(time, vout, gap, idd, rise - BEFORE, SPAN)
    result = {"vout_start_v": out, "vbp_gap_v": bias, "idd_start_ua": supply * 1e6}
    if not live:
        return False, result

    result["idd_pd_na"] = mean(time, idd, fall - QUIET, fall - BEFORE) * 1e9
    result["vref_pd_ua"] = mean(time, iref, fall - QUIET, fall - BEFORE) * 1e6
    result["vout_pd_v"] = mean(time, vout, fall - QUIET, fall - BEFORE)
    result["rise_excursion_mv"] = excursion(time, vout, vdd, rise - BEFORE, rise + EDGE) * 1e3
    result["fall_excursion_mv"] = excursion(time, vout, vdd, fall - BEFORE, fall + EDGE) * 1e3

    live, out, bias, supply = live_at(time, vout, gap, idd, end, SPAN)
    result.update({"vout_end_v": out, "vbp_gap_end_v": bias, "idd_end_ua": supply * 1e6})
    if not live:
        return False, result
    result["wake_us"] = settling(time, vout, fall, end, BAND, SPAN)[0] * 1e6
    return True, result


def main():
    return report("powerdown_wave.txt", figures, "before pd or at the end, no power-down figure")


if __name__ == "__main__":
    sys.exit(main())
