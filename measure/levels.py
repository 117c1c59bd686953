"""Settled levels of a stepped input and the output that follows it."""

import numpy as np

from measure import liveness
from measure.thd import MeasureError, load_wrdata

POINTS = 201
INPUT_TOLERANCE = 2e-3


def settled(time, value, start, stop):
    """Time average of value from start to stop, on a uniform grid because the simulator's steps are not."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.size < 2 or np.any(np.diff(time) < 0):
        raise MeasureError("time is not monotonic or has fewer than two points")
    if not stop > start:
        raise MeasureError(f"empty window from {start:g} to {stop:g} s")
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the record ({time[0]:g} to {time[-1]:g} s)")
    keep = np.append(np.diff(time) > 0, True)
    grid = np.linspace(start, stop, POINTS)
    return float(np.mean(np.interp(grid, time[keep], value[keep])))


def slope(inputs, outputs):
    """Gain between the two ends of the input range."""
    inputs = np.asarray(inputs, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    if inputs.size < 2 or inputs.size != outputs.size:
        raise MeasureError("a slope needs two or more input and output levels")
    low, high = np.argmin(inputs), np.argmax(inputs)
    span = inputs[high] - inputs[low]
    if span <= 0:
        raise MeasureError("the input levels do not differ")
    return float((outputs[high] - outputs[low]) / span)


def largest_deviation(inputs, outputs):
    """Largest change of output minus input away from its value at the middle input level, signed."""
    inputs = np.asarray(inputs, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    if inputs.size < 3 or inputs.size != outputs.size:
        raise MeasureError("a deviation needs three or more input and output levels")
    offset = outputs - inputs
    middle = np.argmin(np.abs(inputs - np.median(inputs)))
    change = offset - offset[middle]
    return float(change[np.argmax(np.abs(change))])


def read_record(path, live_at, levels, windows):
    """Levels of the input and output from a record of vout, vip, vdd - v(vbp) and the supply current.
    Returns the live flag, the start's readings and the settled levels; each input level must be
    where the deck put it, so that a deck and its windows cannot drift apart unseen."""
    waves = load_wrdata(path)
    if len(waves) != 4:
        raise MeasureError(f"{path} holds {len(waves)} vectors, expected vout, vip, the vbp gap and idd")
    (time, vout), (_, vip), (_, gap), (_, idd) = waves
    if len(levels) != len(windows):
        raise MeasureError("one window is needed for each input level")
    index = np.searchsorted(time, live_at)
    if index >= time.size:
        raise MeasureError("record ends before the liveness point")
    start = {"vout_start_v": float(vout[index]), "vbp_gap_v": float(gap[index]),
             "idd_start_ua": float(idd[index]) * 1e6}
    live = liveness.alive(vout[index], gap[index], idd[index])
    inputs, outputs = [], []
    for nominal, (begin, end) in zip(levels, windows):
        reading = settled(time, vip, begin, end)
        if abs(reading - nominal) > INPUT_TOLERANCE:
            raise MeasureError(f"input reads {reading:.4f} V from {begin:g} s where the deck sets {nominal:g} V")
        inputs.append(reading)
        outputs.append(settled(time, vout, begin, end))
    return live, start, np.array(inputs), np.array(outputs)
