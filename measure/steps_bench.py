"""Figures of the steps bench from the waveforms its deck writes (vout, the source, vdd - v(vbp) and the supply current)."""

import sys

from measure import liveness
from measure.settling import at, clean, mean, overshoot, settling, slew
from measure.thd import MeasureError, load_wrdata
from measure.post import report

# schedule of benches/steps.sp, s
LIVENESS_AT = 29e-6
STEPS = (("up", 35e-6, 40e-6, +1), ("down", 40e-6, 45e-6, -1))
RECOVERIES = (("over", 70e-6, 80e-6), ("under", 100e-6, 110e-6))
SPAN = 0.5e-6
# half an lsb and one lsb of a 12-bit sar over 2 v
BAND = 0.24e-3
LSB_BAND = 0.49e-3
# every edge of the schedule moves the source by at least this much
SOURCE_STEP = 0.1


def check_source(time, source, starts):
    for start in starts:
        change = abs(at(time, source, start + 10e-9) - at(time, source, start - 10e-9))
        if change < SOURCE_STEP:
            raise MeasureError(f"the source does not step at {start:.6g} s: the deck and this schedule differ")


def figures(path):
    waves = load_wrdata(path)
    if len(waves) != 4:
        raise MeasureError(f"{path} holds {len(waves)} vectors, expected vout, sig, the vbp gap and idd")
    (time, vout), (_, source), (_, gap), (_, idd) = waves
    time, vout = clean(time, vout)
    _, source = clean(waves[1][0], source)
    _, gap = clean(waves[2][0], gap)
    _, idd = clean(waves[3][0], idd)

    out, bias, supply = (at(time, wave, LIVENESS_AT) for wave in (vout, gap, idd))
    result = {"vout_start_v": out, "vbp_gap_v": bias, "idd_start_ua": supply * 1e6}
    if not liveness.alive(out, bias, supply):
        return False, result

    check_source(time, source, [start for _, start, _, _ in STEPS] + [start for _, start, _ in RECOVERIES])

    settle = {}
    for name, start, end, direction in STEPS:
        initial = mean(time, vout, start - SPAN, start)
        settle[name], final = settling(time, vout, start, end, BAND, SPAN)
        result[f"settle_{name}_us"] = settle[name] * 1e6
        result[f"settle_{name}_lsb_us"] = settling(time, vout, start, end, LSB_BAND, SPAN)[0] * 1e6
        result[f"slew_{name}_v_us"] = abs(slew(time, vout, start, end, initial, final)) * 1e-6
        result[f"overshoot_{name}_mv"] = overshoot(time, vout, start, end, final, direction) * 1e3
    recover = {}
    for name, start, end in RECOVERIES:
        recover[name], final = settling(time, vout, start, end, BAND, SPAN)
        result[f"recover_{name}_us"] = recover[name] * 1e6
        result[f"mid_scale_{name}_v"] = final
    result["settle_us"] = max(settle.values()) * 1e6
    result["recover_us"] = max(recover.values()) * 1e6
    return True, result


def main():
    return report("steps_wave.txt", figures, "before the steps, no settling figure")


if __name__ == "__main__":
    sys.exit(main())
