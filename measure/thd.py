import argparse
import sys
import warnings

import numpy as np

HARMONICS = range(2, 11)
POINTS_PER_PERIOD = 1024


class MeasureError(ValueError):
    pass


def load_wrdata(path):
    """Return a list of (time, value) arrays, one pair for each vector in the file."""
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")
            data = np.loadtxt(path, ndmin=2)
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    except ValueError as error:
        raise MeasureError(f"{path} is not a numeric wrdata table: {error}") from None
    if data.size == 0:
        raise MeasureError(f"{path} holds no data")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} contains NaN or infinite values")

    # paired columns (time value time value ...) or one time column with wr_singlescale
    columns = data.shape[1]
    if columns >= 2 and columns % 2 == 0:
        pairs = [(data[:, k], data[:, k + 1]) for k in range(0, columns, 2)]
    elif columns >= 3:
        pairs = [(data[:, 0], data[:, k]) for k in range(1, columns)]
    else:
        raise MeasureError(f"{path} has {columns} column, expected time and value")
    return pairs


def resample(time, value, f0, periods, points_per_period=POINTS_PER_PERIOD):
    """The last whole periods on a uniform grid, by quadratic interpolation."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if np.any(np.diff(time) < 0):
        raise MeasureError("time is not monotonic")

    # ngspice repeats time points at breakpoints, keep the later sample
    keep = np.append(np.diff(time) > 0, True)
    time, value = time[keep], value[keep]
    if time.size < 3:
        raise MeasureError("record has fewer than three time points")

    span = periods / f0
    start = time[-1] - span
    if start < time[0] - 1e-9 * span:
        raise MeasureError(
            f"record spans {time[-1] - time[0]:.6g} s, shorter than {periods} periods ({span:.6g} s)")
    count = periods * points_per_period
    grid = np.clip(start + np.arange(count) * (span / count), time[0], time[-1])

    # linear interpolation would leave an error near (w h)^2 / 12 that lands on the
    # harmonics when the steps are regular, so a three-point fit is used instead
    j = np.clip(np.searchsorted(time, grid, side="right") - 1, 1, time.size - 2)
    t0, t1, t2 = time[j - 1], time[j], time[j + 1]
    y0, y1, y2 = value[j - 1], value[j], value[j + 1]
    return (y0 * (grid - t1) * (grid - t2) / ((t0 - t1) * (t0 - t2))
            + y1 * (grid - t0) * (grid - t2) / ((t1 - t0) * (t1 - t2))
            + y2 * (grid - t0) * (grid - t1) / ((t2 - t0) * (t2 - t1)))


def spectrum(time, value, f0, periods, points_per_period=POINTS_PER_PERIOD):
    """Complex amplitude of DC and harmonics 1 to 10 (index k is harmonic k)."""
    if periods < 1 or int(periods) != periods:
        raise MeasureError("periods must be a positive integer")
    periods = int(periods)
    samples = resample(time, value, f0, periods, points_per_period)
    bins = np.fft.rfft(samples) / samples.size
    phasors = 2 * bins[[k * periods for k in range(max(HARMONICS) + 1)]]
    phasors[0] = bins[0].real
    return phasors


def distortion(time, value, f0, periods, points_per_period=POINTS_PER_PERIOD):
    phasors = spectrum(time, value, f0, periods, points_per_period)
    magnitude = np.abs(phasors)
    fundamental = magnitude[1]
    if fundamental == 0:
        raise MeasureError("no fundamental in the record")
    harmonic_power = sum(magnitude[k] ** 2 for k in HARMONICS)
    floor = np.finfo(float).tiny
    return {
        "thd_dbc": float(10 * np.log10(max(harmonic_power, floor) / fundamental ** 2)),
        "hd2_dbc": float(20 * np.log10(max(magnitude[2], floor) / fundamental)),
        "hd3_dbc": float(20 * np.log10(max(magnitude[3], floor) / fundamental)),
        "fundamental_v": float(fundamental),
        "dc_v": float(phasors[0].real),
    }


def gain(input_wave, output_wave, f0, periods, points_per_period=POINTS_PER_PERIOD):
    """Output over input at the fundamental, as (magnitude, phase in degrees)."""
    reference = spectrum(*input_wave, f0, periods, points_per_period)[1]
    if reference == 0:
        raise MeasureError("no fundamental in the input record")
    ratio = spectrum(*output_wave, f0, periods, points_per_period)[1] / reference
    return float(abs(ratio)), float(np.degrees(np.angle(ratio)))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.thd",
                                     description="THD of an ngspice wrdata transient")
    parser.add_argument("file")
    parser.add_argument("--f0", type=float, required=True, help="fundamental in Hz")
    parser.add_argument("--periods", type=int, required=True,
                        help="whole periods at the end of the record to analyse")
    parser.add_argument("--signal", type=int, default=0, help="vector index of the output")
    parser.add_argument("--input", type=int, help="vector index of the input, prints the gain")
    parser.add_argument("--points", type=int, default=POINTS_PER_PERIOD,
                        help="resampled points per period")
    args = parser.parse_args(argv)

    try:
        if args.f0 <= 0 or args.periods < 1 or args.points < 32:
            raise MeasureError("f0, periods and points must be positive (points at least 32)")
        waves = load_wrdata(args.file)
        for index in [args.signal] + ([] if args.input is None else [args.input]):
            if not 0 <= index < len(waves):
                raise MeasureError(f"vector {index} not in {args.file} ({len(waves)} vectors)")
        result = distortion(*waves[args.signal], args.f0, args.periods, args.points)
        if args.input is not None:
            magnitude, phase = gain(waves[args.input], waves[args.signal],
                                    args.f0, args.periods, args.points)
            result["gain"] = magnitude
            result["gain_phase_deg"] = phase
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for name, number in result.items():
        print(f"{name} = {number:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
