"""make spectra: 64k-point spectra of the Verilog-A model at 100 Hz and 1 kHz, 2 Vpp out in
gain 4, at three corners, each without and with the amplifier's own input noise."""

import argparse
import math
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from measure.thd import HARMONICS, MeasureError, load_wrdata  # noqa: E402
from records import model  # noqa: E402
from records.spectrum import flicker_fit, measures, noise_sequence, relative, uniform  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
POINTS = 65536
TONES = {"100hz": (100.0, 31), "1khz": (1e3, 331)}
AMPLITUDE = 0.25
SETTLE = 10e-3
SEED = 20
OPTIONS = ".options reltol=1e-6 abstol=1e-13 vntol=1e-9 chgtol=1e-17"
PLOTS = model.ROOT / "doc" / "plots"
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
RECORDS = {"model": "model alone (numerical floor)", "noise": "with the amplifier's input noise"}


def noise_densities(folder):
    """en_10k_nv, en_1hz_nv and en_lf_uvrms of each corner's noise bench log."""
    found = {}
    for corner in CORNERS:
        log = Path(folder) / "spec" / "noise" / corner / "run.log"
        if not log.is_file():
            raise model.ModelError(f"no noise bench log at {log}")
        text = log.read_text()
        if "dead:" in text:
            raise model.ModelError(f"the noise bench found the circuit dead at {corner}")
        found[corner] = model.figures(text, ["en_10k_nv", "en_1hz_nv", "en_lf_uvrms"])
    return found


def noise_figures(figures):
    """The noise bench's figures in volts, in the order of flicker_fit."""
    return figures["en_10k_nv"] * 1e-9, figures["en_1hz_nv"] * 1e-9, figures["en_lf_uvrms"] * 1e-6


def record(fit, f0, periods, folder, name, noise=None):
    """One transient of the model, returned as POINTS uniform samples of vout over whole periods.
    noise, a periodic sequence on the same samples, is added in series with the sine."""
    span = periods / f0
    step = span / POINTS
    settle = math.ceil(SETTLE / step)
    start = settle * step
    sine = f"sin({model.VREF} {AMPLITUDE} {f0:.10g} 0)"
    if noise is None:
        source = f"vsig sig 0 dc {model.VREF} {sine}"
    else:
        # the sequence wraps round into the settling time, so the source has no step at the window
        index = (np.arange(settle + POINTS + 1) - settle) % POINTS
        pairs = "\n".join(f"+ {k * step:.15e} {noise[i]:.9e}" for k, i in enumerate(index))
        source = f"vsig sine 0 dc {model.VREF} {sine}\nvnoise sig sine pwl(\n{pairs}\n+ )"
    control = (f"tran {step:.15g} {start + span:.15g} {start - 2 * step:.15g} {step:.15g}\n"
               "wrdata wave.txt v(vout)")
    model.run(model.deck(f"rinola_va spectrum, {name}", fit["parameters"], fit["temp"], fit["vdd"], source,
                         control, options=OPTIONS), folder / name, "record")
    (time, value), = load_wrdata(folder / name / "wave.txt")
    return uniform(time, value, span, POINTS)


def plot(tone, f0, periods, spectra, path):
    rate = POINTS * f0 / periods
    frequency = np.arange(1, POINTS // 2 + 1) * rate / POINTS
    figure, axes = plt.subplots(2, 1, figsize=(6.4, 5.6), sharex=True, sharey=True, dpi=90)
    for axis, (kind, title) in zip(axes, RECORDS.items()):
        for corner in CORNERS:
            axis.semilogx(frequency, spectra[kind, corner][1:], linewidth=0.4, color=COLOURS[corner], label=corner)
        axis.set_title(title, fontsize=9)
        axis.set_ylabel("power per bin (dBc)")
        axis.grid(True, which="major", linewidth=0.3)
        axis.legend(fontsize=7, loc="upper right")
    axes[-1].set_xlabel("frequency (Hz)")
    axes[-1].set_ylim(-250, 10)
    figure.suptitle(f"Verilog-A model, {f0:g} Hz, 2 Vpp out in gain 4, {POINTS} points, {periods} periods", fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def make_records(fits, densities, folder, log, jobs=2):
    folder = Path(folder)
    tasks = {}
    for number, (tone, (f0, periods)) in enumerate(TONES.items()):
        rate = POINTS * f0 / periods
        for place, corner in enumerate(CORNERS):
            white, flicker, slope = flicker_fit(*noise_figures(densities[corner]))
            noise = noise_sequence(POINTS, rate, white, flicker, SEED + 10 * number + place, slope)
            tasks[tone, "model", corner] = (fits[corner], f0, periods, folder, f"{tone}_{corner}_model", None)
            tasks[tone, "noise", corner] = (fits[corner], f0, periods, folder, f"{tone}_{corner}_noise", noise)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {key: pool.submit(record, *arguments) for key, arguments in tasks.items()}
        samples = {key: future.result() for key, future in futures.items()}

    results = {}
    for tone, (f0, periods) in TONES.items():
        rate = POINTS * f0 / periods
        log()
        log(f"{f0:g} Hz: {periods} periods in {POINTS} points, fs {rate:.1f} Hz, bin {rate / POINTS:.3f} Hz, "
            f"THD over harmonics {min(HARMONICS)} to {max(HARMONICS)}, floor from bin 1 to Nyquist "
            f"({rate / 2 / 1e3:.2f} kHz) without DC, fundamental and those harmonics")
        log(f"{'corner':8} {'record':6} {'fund V':>8} {'THD dBc':>8} {'SFDR dB':>8} {'spur Hz':>9} "
            f"{'floor/bin dBc':>13} {'floor dBc':>9} {'noise uVrms':>11}")
        spectra = {}
        for kind in RECORDS:
            for corner in CORNERS:
                found = measures(samples[tone, kind, corner], periods, rate)
                results[tone, kind, corner] = found
                spectra[kind, corner] = relative(samples[tone, kind, corner], periods)
                log(f"{corner:8} {kind:6} {found['fundamental_v']:8.5f} {found['thd_dbc']:8.1f} {found['sfdr_db']:8.1f} "
                    f"{found['spur_hz']:9.1f} {found['floor_bin_dbc']:13.1f} {found['floor_dbc']:9.1f} "
                    f"{found['noise_uvrms']:11.2f}")
        plot(tone, f0, periods, spectra, PLOTS / f"spectra_{tone}.png")
        log(f"plot: doc/plots/spectra_{tone}.png")
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m records.spectra")
    parser.add_argument("--out", default="build/records/spectra")
    args = parser.parse_args(argv)
    out = (model.ROOT / args.out).resolve()
    if out.exists():
        shutil.rmtree(out)
    log = model.Log(out / "spectra.log")
    try:
        log(model.stamp("spectra"))
        # one corner at a time, because the model bench runs three ngspice processes of its own
        model.signoff_sim("model", CORNERS, out / "model", jobs=1)
        fits = model.model_fits(out / "model", CORNERS)
        for corner in CORNERS:
            fit = fits[corner]
            worst = max(fit["errors"].items(), key=lambda item: abs(item[1]), default=("none", 0.0))
            log(f"model at {corner}: {fit['vdd']:g} V, {fit['temp']:g} C, largest fit error {worst[0]} {worst[1]:+.2%}")

        model.signoff_sim("noise", CORNERS, out / "noise")
        densities = noise_densities(out / "noise")
        for corner in CORNERS:
            figures = densities[corner]
            white, flicker, slope = flicker_fit(*noise_figures(figures))
            log(f"noise at {corner}: en_10k_nv = {figures['en_10k_nv']:.2f}, en_1hz_nv = {figures['en_1hz_nv']:.1f}, "
                f"en_lf_uvrms = {figures['en_lf_uvrms']:.3f}; input source {white * 1e9:.2f} nV/rtHz white and "
                f"{math.sqrt(flicker) * 1e9:.1f} nV/rtHz at 1 Hz falling as f^-{slope / 2:.3f}")

        make_records(fits, densities, out / "records", log)
    except (model.ModelError, MeasureError, OSError) as error:
        log(f"spectra failed: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
