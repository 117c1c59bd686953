"""Figures of the psrr bench from the curve and the two states that its deck writes."""

import os
import sys
from pathlib import Path

import numpy as np

from measure import liveness
from measure.thd import MeasureError, load_wrdata

SPOTS = {"psrr_100_db": 100.0, "psrr_1k_db": 1e3, "psrr_10k_db": 10e3, "psrr_100k_db": 100e3,
         "psrr_1meg_db": 1e6, "psrr_10meg_db": 10e6}

# the operating point that ac uses against the end of the live transient
AGREE_VOUT = 1e-3
AGREE_GAP = 5e-3
AGREE_IDD = 0.01


def load_curve(path):
    """Frequency, rejection in dB and phase in degrees of a wrdata file of two vectors."""
    waves = load_wrdata(path)
    if len(waves) != 2:
        raise MeasureError(f"{path} holds {len(waves)} vectors, expected the rejection and its phase")
    (frequency, rejection), (other, phase) = waves
    if frequency.size < 2:
        raise MeasureError(f"{path} holds {frequency.size} rows, expected a sweep")
    if not np.allclose(other, frequency, rtol=1e-9, atol=0):
        raise MeasureError(f"{path}: the phase is not on the same sweep as the rejection")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{path}: the frequency is not positive and rising")
    return frequency, rejection, phase


def at(frequency, rejection, wanted):
    """The rejection at one frequency, interpolated in log frequency within the sweep."""
    if not frequency[0] <= wanted <= frequency[-1]:
        raise MeasureError(f"{wanted:g} Hz lies outside the sweep, {frequency[0]:g} to {frequency[-1]:g} Hz")
    return float(np.interp(np.log10(wanted), np.log10(frequency), rejection))


def zero_crossing(frequency, rejection):
    """The lowest frequency where the rejection falls to 0 dB, or None if it stays above."""
    if rejection[0] <= 0:
        raise MeasureError(f"no rejection at the start of the sweep ({rejection[0]:.3g} dB at {frequency[0]:g} Hz)")
    below = np.nonzero(rejection <= 0)[0]
    if below.size == 0:
        return None
    index = below[0]
    low, high = np.log10(frequency[index - 1]), np.log10(frequency[index])
    share = rejection[index - 1] / (rejection[index - 1] - rejection[index])
    return float(10 ** (low + share * (high - low)))


def load_state(path):
    """vout, vdd - v(vbp) and the drawn supply current at the end of the start and at the
    operating point, from lines 'start V GAP IDD' and 'op V GAP IDD'."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    states = {}
    for line in lines:
        words = line.split()
        if not words:
            continue
        if len(words) != 4 or words[0] not in ("start", "op") or words[0] in states:
            raise MeasureError(f"{path}: unexpected line '{line}'")
        try:
            values = [float(word) for word in words[1:]]
        except ValueError:
            raise MeasureError(f"{path}: unparsed line '{line}'") from None
        if not all(np.isfinite(values)):
            raise MeasureError(f"{path}: '{line}' is not finite")
        states[words[0]] = dict(zip(("vout", "gap", "idd"), values))
    missing = [name for name in ("start", "op") if name not in states]
    if missing:
        raise MeasureError(f"{path} lacks the {' and the '.join(missing)} state")
    return states["start"], states["op"]


def agree(start, op):
    return (abs(op["vout"] - start["vout"]) <= AGREE_VOUT and abs(op["gap"] - start["gap"]) <= AGREE_GAP
            and abs(op["idd"] - start["idd"]) <= AGREE_IDD * abs(start["idd"]))


def figures(folder, limits=None):
    """(verdict, figures): verdict is 'live', or why no rejection figure is given."""
    start, op = load_state(Path(folder) / "psrr_state.txt")
    result = {"vout_start_v": start["vout"], "vbp_gap_start_v": start["gap"], "idd_start_ua": start["idd"] * 1e6,
              "vout_op_v": op["vout"], "vbp_gap_op_v": op["gap"], "idd_op_ua": op["idd"] * 1e6}
    if not liveness.alive(start["vout"], start["gap"], start["idd"], limits=limits):
        return "dead: output, vbp or supply current out of its live window at the start, no psrr figure", result
    if not liveness.alive(op["vout"], op["gap"], op["idd"], limits=limits):
        return "dead: output, vbp or supply current out of its live window at the operating point, no psrr figure", result
    if not agree(start, op):
        return "the operating point is not the state that the start reached, no psrr figure", result

    frequency, rejection, _ = load_curve(Path(folder) / "psrr_curve.txt")
    for name, spot in SPOTS.items():
        result[name] = at(frequency, rejection, spot)
    crossing = zero_crossing(frequency, rejection)
    if crossing is None:
        return f"live, and the rejection stays above 0 dB up to {frequency[-1]:g} Hz", result
    result["zero_db_mhz"] = crossing / 1e6
    return "live", result


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        verdict, result = figures(folder)
    except (MeasureError, liveness.WindowError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, number in result.items():
        print(f"{name} = {number:.6g}")
    if verdict != "live":
        print(verdict)
    return 0


if __name__ == "__main__":
    sys.exit(main())
