"""Settling, slew and overshoot of a step in a transient record."""

import numpy as np

from measure.thd import MeasureError


def clean(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 3:
        raise MeasureError("record is too short or its vectors differ in length")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time is not monotonic")
    if not np.all(np.isfinite(value)):
        raise MeasureError("record contains NaN or infinite values")

    # ngspice repeats time points at breakpoints, keep the later sample
    keep = np.append(np.diff(time) > 0, True)
    return time[keep], value[keep]


def window(time, value, start, end):
    inside = (time >= start) & (time <= end)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"record holds no samples from {start:.6g} to {end:.6g} s")
    return time[inside], value[inside]


def mean(time, value, start, end):
    """Time average of value from start to end."""
    t, v = window(time, value, start, end)
    return float(np.sum(0.5 * (v[1:] + v[:-1]) * np.diff(t)) / (t[-1] - t[0]))


def at(time, value, instant):
    if not time[0] <= instant <= time[-1]:
        raise MeasureError(f"record does not reach {instant:.6g} s")
    return float(np.interp(instant, time, value))


def settling(time, value, start, end, band, span):
    """Seconds from start until value stays within band of its settled value, the mean over the
    last span before end, and that value. The step must leave the band, and settle before the span."""
    time, value = clean(time, value)
    final = mean(time, value, end - span, end)
    t, v = window(time, value, start, end)
    error = np.abs(v - final)
    outside = np.flatnonzero(error > band)
    if outside.size == 0:
        raise MeasureError(f"no step at {start:.6g} s: the record never leaves the {band:.3g} band")
    last = outside[-1]
    if last + 1 >= t.size or t[last + 1] > end - span:
        raise MeasureError(f"step at {start:.6g} s does not settle before {end - span:.6g} s")

    # linear crossing of the band between the last sample outside and the first inside
    fraction = (error[last] - band) / (error[last] - error[last + 1])
    crossing = t[last] + fraction * (t[last + 1] - t[last])
    return crossing - start, final


def slew(time, value, start, end, initial, final):
    """Mean slope in V/s between 10 % and 90 % of the step from initial to final."""
    time, value = clean(time, value)
    t, v = window(time, value, start, end)
    step = final - initial
    if step == 0:
        raise MeasureError("step of zero height")
    progress = (v - initial) / step
    crossings = []
    for level in (0.1, 0.9):
        above = np.flatnonzero(progress >= level)
        if above.size == 0 or above[0] == 0:
            raise MeasureError(f"step at {start:.6g} s does not cross {100 * level:.0f} % inside its window")
        k = above[0]
        crossings.append(np.interp(level, progress[k - 1:k + 1], t[k - 1:k + 1]))
    if crossings[1] <= crossings[0]:
        raise MeasureError(f"step at {start:.6g} s crosses 90 % before 10 %")
    return 0.8 * step / (crossings[1] - crossings[0])


def overshoot(time, value, start, end, final, direction):
    """Largest excursion past final in the step's direction (+1 rising, -1 falling), 0 if none."""
    time, value = clean(time, value)
    _, v = window(time, value, start, end)
    return max(0.0, float(np.max(direction * (v - final))))
