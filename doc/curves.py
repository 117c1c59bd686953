"""Draws the datasheet's curves in doc/plots/ from the sign-off runs that `make curves` leaves in
build/curves/, and writes doc/plots/curves_runs.txt, which names those runs.

    python3 doc/curves.py [RUNS [PLOTS]]
"""

import csv
import re
import shlex
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from matplotlib.lines import Line2D  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.settling import clean  # noqa: E402
from measure.steps_bench import BAND, LSB_BAND, SPAN, STEPS  # noqa: E402
from measure.thd import MeasureError  # noqa: E402
from measure.thd import load_wrdata as load_record  # noqa: E402

LIMITS = (ROOT / "signoff" / "rinola.limits.toml", ROOT / "signoff" / "rinola.toml")
CORNER_COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ff_hot": "tab:red"}
SIZE = (6.4, 4.2)
DPI = 100
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$", re.M)

# readouts from a curve must agree with the figures the bench printed
UGF_TOLERANCE = 0.02
PHASE_TOLERANCE_DEG = 1.0
DENSITY_TOLERANCE = 0.03
SETTLE_TOLERANCE_US = 0.01
PSRR_TOLERANCE_DB = 0.1
PSRR_BAND = (100.0, 10e6)
# how much of each step and of the power-down record the plots show, s
STEP_SHOWN = 1.5e-6
POWERDOWN_SHOWN = (30e-6, 180e-6)
WAKE_SHOWN = 6e-6


class CurveError(Exception):
    pass


def load_wrdata(path, vectors):
    """Scale and vectors of a wrdata file that holds `vectors` (scale, value) column pairs."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except OSError as error:
        raise CurveError(f"cannot read {path}: {error.strerror or error}") from None
    except ValueError as error:
        raise CurveError(f"{path} is not a numeric wrdata table: {error}") from None
    if data.shape[0] < 2:
        raise CurveError(f"{path} holds {data.shape[0]} rows, expected a sweep")
    if data.shape[1] != 2 * vectors:
        raise CurveError(f"{path} has {data.shape[1]} columns, expected {2 * vectors}")
    if not np.all(np.isfinite(data)):
        raise CurveError(f"{path} contains NaN or infinite values")

    scale = data[:, 0]
    for column in range(2, data.shape[1], 2):
        if not np.allclose(data[:, column], scale, rtol=1e-9, atol=0):
            raise CurveError(f"{path}: column {column + 1} is not the same sweep as column 1")
    if scale[0] <= 0 or np.any(np.diff(scale) <= 0):
        raise CurveError(f"{path}: the frequency is not positive and rising")
    return scale, [data[:, column] for column in range(1, data.shape[1], 2)]


def read_figures(path):
    """Every 'name = number' line of a log, the last one of a name winning."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise CurveError(f"cannot read {path}: {error.strerror or error}") from None
    return {name.lower(): word for name, word in FIGURE.findall(text)}


def figure(figures, name, path):
    if name not in figures:
        raise CurveError(f"{path} prints no {name}")
    try:
        value = float(figures[name])
    except ValueError:
        raise CurveError(f"{path}: {name} = {figures[name]} is not a number") from None
    if not np.isfinite(value):
        raise CurveError(f"{path}: {name} is {value}")
    return value


def read_record(path):
    """The date, commit, command and exit status of one `signoff sim`, as the Makefile wrote them."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise CurveError(f"cannot read {path}: {error.strerror or error}") from None
    record = dict(re.findall(r"^(\w+) = (.*)$", text, re.M))
    for key in ("date", "commit", "command", "status"):
        if not record.get(key):
            raise CurveError(f"{path} names no {key}")
    if not record["status"].isdigit():
        raise CurveError(f"{path}: status {record['status']} is not an exit code")
    return record


def option(command, name):
    words = shlex.split(command)
    values = [words[index + 1] for index, word in enumerate(words[:-1]) if word == name]
    if not values:
        raise CurveError(f"the command '{command}' has no {name}")
    return values


def corners_of(command):
    return option(command, "--corner")[-1].split(",")


def sweep_of(command, parameter):
    for value in option(command, "--at"):
        name, _, words = value.partition("=")
        if name == parameter:
            try:
                return [float(word) for word in words.split(",")]
            except ValueError:
                raise CurveError(f"--at {value} is not a list of numbers") from None
    raise CurveError(f"the command '{command}' sweeps no {parameter}")


def read_values(path):
    """Row name to {where: value} from a run's spec/values.csv."""
    try:
        with open(path, newline="") as handle:
            lines = list(csv.DictReader(handle))
    except OSError as error:
        raise CurveError(f"cannot read {path}: {error.strerror or error}") from None
    values = {}
    for line in lines:
        try:
            values.setdefault(line["row"], {})[line["where"]] = float(line["value"])
        except (KeyError, TypeError, ValueError):
            raise CurveError(f"{path}: cannot read the line {line}") from None
    return values


def point(where):
    """Corner and parameters of a 'where' such as 'tt amp=0.25'."""
    corner, *settings = where.split()
    parameters = {}
    for setting in settings:
        name, _, word = setting.partition("=")
        try:
            parameters[name] = float(word)
        except ValueError:
            parameters[name] = word
    return corner, parameters


def folder_name(where):
    return re.sub(r"[^\w.+-]", "_", where)


def netlists(log_path):
    """The sim's own words on which cells were schematics. The core must have been the extraction."""
    try:
        text = Path(log_path).read_text()
    except OSError as error:
        raise CurveError(f"cannot read {log_path}: {error.strerror or error}") from None
    match = re.search(r"^Not a sign-off\. (.*?); runs in", text, re.M)
    if not match:
        raise CurveError(f"{log_path} does not say which netlists ran")
    if re.search(r"\brinola_core\b", match[1]):
        raise CurveError(f"{log_path}: rinola_core ran from its schematic ({match[1]}), run make extract")
    if failed := re.findall(r"^row (\w+), not measured.*$", text, re.M):
        raise CurveError(f"{log_path}: no value for the row {', '.join(failed)}, a run failed")
    return match[1]


class Bench:
    """One `signoff sim` of a bench under RUNS: its record, log, values and run folders."""

    def __init__(self, runs, name, row):
        self.name = name
        self.out = runs / name
        self.record = read_record(runs / f"{name}.run")
        self.log = runs / f"{name}.log"
        self.netlists = netlists(self.log)
        self.values = read_values(self.out / "spec" / "values.csv")
        self.row = row
        self.corners = corners_of(self.record["command"])
        self.folders = []

    def folder(self, corner, **parameters):
        """A run's folder, once the sim gave its row a value there."""
        wanted = (corner, parameters)
        found = [where for where in self.values.get(self.row, {}) if point(where) == wanted]
        if not found:
            words = " ".join([corner] + [f"{name}={value:g}" for name, value in parameters.items()])
            raise CurveError(f"{self.name}: the run at {words} gave the row {self.row} no value, see {self.log}")
        path = self.out / "spec" / self.name / folder_name(found[0])
        if not path.is_dir():
            raise CurveError(f"{path} is missing")
        self.folders.append(path)
        return path

    def run_folder(self, corner):
        """A run's folder for a bench whose rows were not judged in this run (no samples)."""
        path = self.out / "spec" / self.name / folder_name(corner)
        if not path.is_dir():
            raise CurveError(f"{path} is missing, see {self.log}")
        self.folders.append(path)
        return path

    def note(self):
        if self.record["status"] != "0":
            return f"signoff sim exited {self.record['status']} with every run complete, so a row was missed (see {self.log})"
        return None


def waves(path, names):
    """The vectors of a transient wrdata file, each on its own cleaned time axis."""
    try:
        pairs = load_record(path)
        if len(pairs) != len(names):
            raise CurveError(f"{path} holds {len(pairs)} vectors, expected {', '.join(names)}")
        return dict(zip(names, (clean(time, value) for time, value in pairs)))
    except MeasureError as error:
        raise CurveError(f"{path}: {error}") from None


def crossing(frequency, gain_db):
    """First downward 0 dB crossing, interpolated in log frequency."""
    below = np.nonzero((gain_db[:-1] >= 0) & (gain_db[1:] < 0))[0]
    if below.size == 0:
        raise CurveError("the gain never falls through 0 dB")
    index = below[0]
    share = gain_db[index] / (gain_db[index] - gain_db[index + 1])
    return float(np.exp(np.log(frequency[index]) + share * np.log(frequency[index + 1] / frequency[index])))


def interpolate(frequency, value, at, log_value=False):
    if not frequency[0] <= at <= frequency[-1]:
        raise CurveError(f"{at:g} Hz is outside the sweep ({frequency[0]:g} to {frequency[-1]:g} Hz)")
    if log_value:
        return float(np.exp(np.interp(np.log(at), np.log(frequency), np.log(value))))
    return float(np.interp(np.log(at), np.log(frequency), value))


def agree(name, read, printed, tolerance, relative=True, where=""):
    error = abs(read - printed) / abs(printed) if relative else abs(read - printed)
    if error > tolerance:
        raise CurveError(f"{where}: {name} from the curve is {read:.5g}, the bench printed {printed:.5g}")


def limit(row, bound):
    rows = {entry["name"]: entry for path in LIMITS for entry in tomllib.loads(path.read_text()).get("spec", [])}
    return rows[row][bound]


def footer(chart, *benches):
    words = "; ".join(f"{bench.out} ({bench.record['date']}, commit {bench.record['commit']})" for bench in benches)
    chart.text(0.01, 0.01, f"runs: {words}", fontsize=6.5, color="0.4")


def new_figure(rows=1):
    chart, axes = plt.subplots(rows, 1, figsize=SIZE, dpi=DPI, sharex=True, squeeze=False)
    return chart, axes[:, 0]


def save(chart, path):
    chart.savefig(path, dpi=DPI, metadata={"Software": None})
    plt.close(chart)


def read_openloop(runs):
    bench = Bench(runs, "openloop", "ugf")
    curves, lines = {}, []
    for corner in bench.corners:
        folder = bench.folder(corner)
        log = folder / "run.log"
        frequency, (gain_db, phase_deg) = load_wrdata(folder / "openloop_amp.txt", 2)
        figures = read_figures(log)
        ugf_mhz, margin, margin_gain4, dc_gain = (figure(figures, name, log)
                                                  for name in ("ugf_mhz", "pm_deg", "pm_gain4_deg", "dc_gain_db"))

        unity = crossing(frequency, gain_db)
        agree("f_u", unity / 1e6, ugf_mhz, UGF_TOLERANCE, where=str(folder))
        agree("phase margin", 180 + interpolate(frequency, phase_deg, unity), margin,
              PHASE_TOLERANCE_DEG, relative=False, where=str(folder))
        curves[corner] = (frequency, gain_db, phase_deg, ugf_mhz * 1e6, margin)
        lines.append(f"openloop {corner}: f_u = {ugf_mhz:.2f} MHz, phase margin = {margin:.1f} deg, "
                     f"gain-4 margin = {margin_gain4:.1f} deg, dc gain = {dc_gain:.1f} dB ({folder})")
    return bench, curves, lines


def draw_openloop(bench, curves, path):
    chart, (magnitude, phase) = new_figure(2)
    for corner, (frequency, gain_db, phase_deg, unity, margin) in curves.items():
        colour = CORNER_COLOURS.get(corner)
        magnitude.semilogx(frequency, gain_db, color=colour,
                           label=f"{corner}: $f_u$ {unity / 1e6:.1f} MHz, PM {margin:.1f}°")
        phase.semilogx(frequency, phase_deg, color=colour)
        for axes in (magnitude, phase):
            axes.axvline(unity, color=colour, linestyle=":", linewidth=0.8)
        magnitude.plot(unity, 0, "o", color=colour, markersize=4)
        phase.plot(unity, margin - 180, "o", color=colour, markersize=4)
        phase.annotate("", xy=(unity, margin - 180), xytext=(unity, -180),
                       arrowprops={"arrowstyle": "<->", "color": colour, "linewidth": 0.8})

    magnitude.axhline(0, color="0.6", linewidth=0.6)
    phase.axhline(-180, color="0.6", linewidth=0.6)
    magnitude.set_ylabel("|A| (dB)")
    phase.set_ylabel("phase of A (deg)")
    phase.set_xlabel("frequency (Hz)")
    phase.set_ylim(-200, 10)
    phase.set_yticks([-180, -135, -90, -45, 0])
    magnitude.set_title("Open-loop gain A = VOUT/(VIP - VFB)", fontsize=10)
    magnitude.legend(fontsize=8, loc="lower left")
    for axes in (magnitude, phase):
        axes.grid(True, which="major", linewidth=0.4)
    chart.tight_layout(rect=(0, 0.03, 1, 1))
    footer(chart, bench)
    save(chart, path)


def read_thd(runs):
    bench = Bench(runs, "thd", "thd")
    amplitudes = sweep_of(bench.record["command"], "amp")
    curves, lines = {}, []
    for corner in bench.corners:
        points = []
        for amplitude in amplitudes:
            folder = bench.folder(corner, amp=amplitude)
            log = folder / "post.log"
            figures = read_figures(log)
            swing = 2 * figure(figures, "fundamental_v", log)
            values = [figure(figures, name, log) for name in ("thd_dbc", "hd2_dbc", "hd3_dbc")]
            points.append((swing, *values))
            lines.append(f"thd {corner} amp={amplitude:g}: output = {swing:.3f} Vpp, THD = {values[0]:.1f} dBc, "
                         f"HD2 = {values[1]:.1f} dBc, HD3 = {values[2]:.1f} dBc ({folder})")
        curves[corner] = np.array(sorted(points)).T
    return bench, curves, lines


def draw_thd(bench, curves, path):
    chart, (axes,) = new_figure()
    for corner, (swing, total, second, third) in curves.items():
        colour = CORNER_COLOURS.get(corner)
        axes.plot(swing, total, "o-", color=colour, markersize=4)
        axes.plot(swing, second, "--", color=colour, linewidth=1)
        axes.plot(swing, third, ":", color=colour, linewidth=1.2)

    bound = limit("thd", "max")
    axes.plot(2, bound, "kv", markersize=7, markerfacecolor="none")
    axes.annotate(f"limit {bound:g} dBc at 2 Vpp", (2, bound), xytext=(6, -3),
                  textcoords="offset points", fontsize=8, va="top")
    handles = [Line2D([], [], color=CORNER_COLOURS.get(corner), label=corner) for corner in curves]
    handles += [Line2D([], [], color="0.3", linestyle=style, marker=marker, markersize=4, label=label)
                for style, marker, label in (("-", "o", "THD"), ("--", "", "HD2"), (":", "", "HD3"))]
    axes.legend(handles=handles, fontsize=8, ncol=2, loc="upper left")
    axes.set_xlabel("output amplitude (Vpp)")
    axes.set_ylabel("distortion (dBc)")
    axes.set_title("THD at 10 kHz, gain 4, 1 kΩ source, 10 kΩ ∥ 10 pF load", fontsize=10)
    axes.grid(True, linewidth=0.4)
    chart.tight_layout(rect=(0, 0.03, 1, 1))
    footer(chart, bench)
    save(chart, path)


def read_noise(runs):
    bench = Bench(runs, "noise", "noise")
    curves, lines = {}, []
    for corner in bench.corners:
        folder = bench.folder(corner)
        log = folder / "run.log"
        frequency, (density,) = load_wrdata(folder / "noise_density.txt", 1)
        if np.any(density <= 0):
            raise CurveError(f"{folder / 'noise_density.txt'}: a density is not positive")
        figures = read_figures(log)
        spot = {at: figure(figures, name, log) for at, name in ((1.0, "en_1hz_nv"), (10e3, "en_10k_nv"))}
        low_band = figure(figures, "en_lf_uvrms", log)

        density_nv = density * 1e9
        for at, printed in spot.items():
            agree(f"density at {at:g} Hz", interpolate(frequency, density_nv, at, log_value=True), printed,
                  DENSITY_TOLERANCE, where=str(folder))
        curves[corner] = (frequency, density_nv, spot)
        lines.append(f"noise {corner}: {spot[1.0]:.4g} nV/rtHz at 1 Hz, {spot[10e3]:.4g} nV/rtHz at 10 kHz, "
                     f"{low_band:.3g} uVrms from 0.5 to 150 Hz ({folder})")
    return bench, curves, lines


def draw_noise(bench, curves, path):
    chart, (axes,) = new_figure()
    for corner, (frequency, density_nv, spot) in curves.items():
        colour = CORNER_COLOURS.get(corner)
        axes.loglog(frequency, density_nv, color=colour,
                    label=f"{corner}: {spot[1.0]:.0f} nV at 1 Hz, {spot[10e3]:.1f} nV at 10 kHz")
        axes.plot(list(spot), list(spot.values()), "o", color=colour, markersize=4)

    bound = limit("noise", "max")
    axes.plot(10e3, bound, "kv", markersize=7, markerfacecolor="none")
    axes.annotate(f"limit {bound:g} nV/√Hz", (10e3, bound), xytext=(6, 2), textcoords="offset points", fontsize=8)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input-referred density (nV/√Hz)")
    axes.set_title("Output noise density over the gain of 4, source noiseless", fontsize=10)
    axes.legend(fontsize=8, loc="upper right")
    axes.grid(True, which="major", linewidth=0.4)
    chart.tight_layout(rect=(0, 0.03, 1, 1))
    footer(chart, bench)
    save(chart, path)


def settled_after(time, value, start, end):
    """Time since start and the error from the mean over the last SPAN before end."""
    tail = (time >= end - SPAN) & (time <= end)
    inside = (time >= start) & (time <= start + STEP_SHOWN)
    if np.count_nonzero(tail) < 2 or np.count_nonzero(inside) < 2:
        raise CurveError(f"the record holds too few samples around the step at {start:.6g} s")
    final = float(np.mean(value[tail]))
    return time[inside] - start, value[inside] - final, final


def band_exit(since, error, band):
    """Last time the error leaves the band, s."""
    outside = np.flatnonzero(np.abs(error) > band)
    if outside.size == 0 or outside[-1] + 1 >= since.size:
        raise CurveError(f"the step never enters the {band * 1e3:.2f} mV band inside the plot")
    return float(since[outside[-1] + 1])


def read_steps(runs):
    bench = Bench(runs, "steps", "settling")
    curves, lines = {}, []
    for corner in bench.corners:
        folder = bench.folder(corner)
        log = folder / "post.log"
        figures = read_figures(log)
        time, vout = waves(folder / "steps_wave.txt", ("vout", "sig", "gap", "idd"))["vout"]
        edges = {}
        for name, start, end, _ in STEPS:
            since, error, final = settled_after(time, vout, start, end)
            printed = figure(figures, f"settle_{name}_us", log)
            read = band_exit(since, error, BAND) * 1e6
            agree(f"settling of the {name} edge", read, printed, SETTLE_TOLERANCE_US, relative=False,
                  where=str(folder))
            edges[name] = (since, error, final, printed)
            lines.append(f"steps {corner} {name}: {printed:.3f} us to {BAND * 1e3:.2f} mV, "
                         f"{figure(figures, f'settle_{name}_lsb_us', log):.3f} us to {LSB_BAND * 1e3:.2f} mV, "
                         f"slew {figure(figures, f'slew_{name}_v_us', log):.2f} V/us ({folder})")
        curves[corner] = edges
    return bench, curves, lines


def draw_steps(bench, curves, path):
    chart, (level, error_axes) = new_figure(2)
    for corner, edges in curves.items():
        colour = CORNER_COLOURS.get(corner)
        for name, style in (("up", "-"), ("down", "--")):
            since, error, final, settle = edges[name]
            level.plot(since * 1e6, error + final, style, color=colour, linewidth=1)
            error_axes.plot(since * 1e6, error * 1e3, style, color=colour, linewidth=1)
            error_axes.plot(settle, 0, "o", color=colour, markersize=3)

    for sign in (1, -1):
        error_axes.axhline(sign * BAND * 1e3, color="0.4", linewidth=0.7, linestyle=":")
    error_axes.set_ylim(-2, 2)
    level.set_ylabel("VOUT (V)")
    error_axes.set_ylabel("error (mV)")
    error_axes.set_xlabel("time after the input step (us)")
    level.set_title(f"1 V steps in gain 4, settling band ±{BAND * 1e3:.2f} mV", fontsize=10)
    handles = [Line2D([], [], color=CORNER_COLOURS.get(corner), label=corner) for corner in curves]
    handles += [Line2D([], [], color="0.3", linestyle=style, label=label)
                for style, label in (("-", "rising, 1 to 2 V"), ("--", "falling, 2 to 1 V"))]
    level.legend(handles=handles, fontsize=8, ncol=2, loc="center right")
    for axes in (level, error_axes):
        axes.grid(True, linewidth=0.4)
    chart.tight_layout(rect=(0, 0.03, 1, 1))
    footer(chart, bench)
    save(chart, path)


def read_psrr(runs):
    bench = Bench(runs, "psrr", "psrr")
    curves, lines = {}, []
    for corner in bench.corners:
        folder = bench.folder(corner)
        log = folder / "post.log"
        figures = read_figures(log)
        frequency, (rejection_db, _) = load_wrdata(folder / "psrr_curve.txt", 2)
        spots = {}
        for at, name in ((100.0, "psrr_100_db"), (10e3, "psrr_10k_db"), (100e3, "psrr_100k_db")):
            spots[at] = figure(figures, name, log)
            agree(f"PSRR at {at:g} Hz", interpolate(frequency, rejection_db, at), spots[at],
                  PSRR_TOLERANCE_DB, relative=False, where=str(folder))
        shown = (frequency >= PSRR_BAND[0]) & (frequency <= PSRR_BAND[1])
        curves[corner] = (frequency[shown], rejection_db[shown], spots)
        lines.append(f"psrr {corner}: " + ", ".join(f"{value:.1f} dB at {at:g} Hz" for at, value in spots.items())
                     + f" ({folder})")
    return bench, curves, lines


def draw_psrr(bench, curves, path):
    chart, (axes,) = new_figure()
    for corner, (frequency, rejection_db, spots) in curves.items():
        colour = CORNER_COLOURS.get(corner)
        axes.semilogx(frequency, rejection_db, color=colour,
                      label=f"{corner}: {spots[10e3]:.1f} dB at 10 kHz")
        axes.plot(list(spots), list(spots.values()), "o", color=colour, markersize=4)

    bound = limit("psrr", "min")
    axes.plot(10e3, bound, "k^", markersize=7, markerfacecolor="none")
    axes.annotate(f"limit {bound:g} dB", (10e3, bound), xytext=(6, -10), textcoords="offset points", fontsize=8)
    axes.axhline(0, color="0.6", linewidth=0.6)
    axes.set_xlim(*PSRR_BAND)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("rejection, VDD to VOUT (dB)")
    axes.set_title("Supply rejection in gain 4", fontsize=10)
    axes.legend(fontsize=8, loc="upper right")
    axes.grid(True, which="major", linewidth=0.4)
    chart.tight_layout(rect=(0, 0.03, 1, 1))
    footer(chart, bench)
    save(chart, path)


def read_powerdown(runs):
    bench = Bench(runs, "powerdown", "pd_current")
    curves, lines = {}, []
    for corner in bench.corners:
        folder = bench.folder(corner)
        log = folder / "post.log"
        figures = read_figures(log)
        record = waves(folder / "powerdown_wave.txt", ("vout", "vdd", "gap", "idd", "iref", "pd"))
        wake, current, level = (figure(figures, name, log) for name in ("wake_us", "idd_pd_na", "vout_pd_v"))
        curves[corner] = (record["vout"], record["idd"], record["pd"], wake)
        lines.append(f"powerdown {corner}: {current:.3g} nA and VOUT {level:.3f} V with PD high, "
                     f"wake-up {wake:.2f} us ({folder})")
    return bench, curves, lines


def draw_powerdown(bench, curves, path):
    chart, (level, supply, wake_axes) = plt.subplots(3, 1, figsize=(SIZE[0], SIZE[1] * 1.4), dpi=DPI)
    edges = None
    for corner, ((time, vout), (current_time, idd), (pd_time, pd), wake) in curves.items():
        colour = CORNER_COLOURS.get(corner)
        high = pd > 0.5 * np.max(pd)
        rising, falling = np.flatnonzero(high[1:] & ~high[:-1]), np.flatnonzero(~high[1:] & high[:-1])
        if rising.size == 0 or falling.size == 0:
            raise CurveError(f"{bench.name} {corner}: PD does not rise and fall in the record")
        edges = (pd_time[rising[0] + 1], pd_time[falling[0] + 1])

        shown = (time >= POWERDOWN_SHOWN[0]) & (time <= POWERDOWN_SHOWN[1])
        level.plot(time[shown] * 1e6, vout[shown], color=colour, linewidth=1, label=corner)
        shown = (current_time >= POWERDOWN_SHOWN[0]) & (current_time <= POWERDOWN_SHOWN[1])
        supply.semilogy(current_time[shown] * 1e6, np.maximum(np.abs(idd[shown]), 1e-12), color=colour, linewidth=1)
        shown = (time >= edges[1] - 0.5e-6) & (time <= edges[1] + WAKE_SHOWN)
        wake_axes.plot((time[shown] - edges[1]) * 1e6, vout[shown], color=colour, linewidth=1,
                       label=f"{corner}: {wake:.2f} us to 0.49 mV")
        wake_axes.plot(wake, np.interp(edges[1] + wake * 1e-6, time, vout), "o", color=colour, markersize=3)

    for axes in (level, supply):
        axes.axvspan(edges[0] * 1e6, edges[1] * 1e6, color="0.92")
        axes.set_xlabel("time (us)")
    for axes in (level, supply, wake_axes):
        axes.grid(True, linewidth=0.4)
    level.text(edges[0] * 1e6 + 2, 2.4, "PD high", fontsize=8)
    level.set_ylim(0, 3)
    level.set_ylabel("VOUT (V)")
    supply.set_ylabel("supply (A)")
    wake_axes.set_ylabel("VOUT (V)")
    wake_axes.set_xlabel("time after PD falls (us)")
    level.set_title("Power-down and wake-up, gain 4, input at VREF", fontsize=10)
    level.legend(fontsize=8, loc="center right")
    wake_axes.legend(fontsize=8, loc="lower right")
    chart.tight_layout(rect=(0, 0.03, 1, 1))
    footer(chart, bench)
    save(chart, path)


PLOTS = (
    ("openloop.png", "open-loop gain and phase of the amplifier", read_openloop, draw_openloop),
    ("thd_amplitude.png", "THD, HD2 and HD3 against output amplitude", read_thd, draw_thd),
    ("noise_density.png", "input-referred noise density", read_noise, draw_noise),
    ("steps.png", "1 V step response and its settling", read_steps, draw_steps),
    ("psrr.png", "supply rejection from 100 Hz to 10 MHz", read_psrr, draw_psrr),
    ("powerdown.png", "power-down and wake-up", read_powerdown, draw_powerdown),
)


def describe(png, title, bench):
    record = bench.record
    others = bench.netlists
    if others.startswith("Schematic of "):
        others = "the schematics of " + others.removeprefix("Schematic of ")
    return [
        f"{png}: {title}",
        f"  date: {record['date']}",
        f"  commit: {record['commit']}",
        f"  corners: {', '.join(bench.corners)}",
        f"  netlists: rinola_core from its merged extraction, {others}",
        f"  command: {record['command']}",
        f"  runs under {bench.out / 'spec' / bench.name}: {', '.join(folder.name for folder in bench.folders)}",
        "",
    ]


def main(argv):
    if len(argv) > 3:
        print(__doc__, file=sys.stderr)
        return 2
    runs = Path(argv[1]) if len(argv) > 1 else ROOT / "build" / "curves"
    plots = Path(argv[2]) if len(argv) > 2 else ROOT / "doc" / "plots"

    # every run is read before any plot is drawn, so a failure leaves the old set whole
    try:
        read = [(png, title, draw, *reader(runs)) for png, title, reader, draw in PLOTS]
    except CurveError as error:
        print(f"curves: {error}", file=sys.stderr)
        return 1

    plots.mkdir(parents=True, exist_ok=True)
    record = ["Generated by doc/curves.py (make curves) from the sign-off runs below. Do not edit.", ""]
    for png, title, draw, bench, curves, lines in read:
        print("\n".join(lines))
        if note := bench.note():
            print(f"note: {bench.name}: {note}")
        draw(bench, curves, plots / png)
        print(f"wrote {plots / png}")
        record += describe(png, title, bench)
    record.append("block_diagram.png: drawn by doc/block_diagram.py, no simulation")
    (plots / "curves_runs.txt").write_text("\n".join(record) + "\n")
    print(f"wrote {plots / 'curves_runs.txt'}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
