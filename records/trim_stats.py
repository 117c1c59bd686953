"""make trim-stats: the tester's six-step trim on 200 samples of the Verilog-A model, whose
offset terms come from mismatch samples of the transistors simulated in the same run."""

import argparse
import re
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from measure import liveness  # noqa: E402
from records import model, statistics  # noqa: E402
from tester.mismatch import CODES, TEMPS, figure_name  # noqa: E402
from tester.trim import BITS, TRIM_TEMP, search  # noqa: E402

TRANSISTOR_SAMPLES = 30
MODEL_SAMPLES = 200
SEED = 7
LIMIT = 1.5e-3
TIGHT = 0.4e-3
VDD = 3.3
HISTOGRAM = model.ROOT / "doc" / "plots" / "trim_offset.png"
RECORDED = model.ROOT / "doc" / "trim_samples.rst"
READING = re.compile(r"^reading (\S+) (\S+)\s*$", re.M)


def transistor_readings(folder):
    """{sample: {(code, temp): volts}} from the mismatch bench's command logs."""
    logs = sorted(Path(folder).glob("spec/mismatch/tt_sample_*/command.log"),
                  key=lambda path: int(path.parent.name.rsplit("_", 1)[-1]))
    if not logs:
        raise model.ModelError(f"no mismatch sample under {folder}")
    names = [figure_name(code, where) for where in TEMPS for code in CODES]
    samples = {}
    for path in logs:
        found = model.figures(path.read_text(), names)
        samples[int(path.parent.name.rsplit("_", 1)[-1])] = {
            (code, temp): found[figure_name(code, where)] * 1e-3 for where, temp in TEMPS.items() for code in CODES}
    return samples


def recorded_trim(path=RECORDED):
    """Per-sample rows of the trim bench's recorded table: untrimmed, code, trimmed, cold, hot."""
    text = Path(path).read_text()
    rows = re.findall(r"^   \* - (\d+)\n     - (\S+)\n     - (\S+)\n     - (\S+)\n     - (\S+)\n     - (\S+)$", text, re.M)
    if not rows:
        raise model.ModelError(f"no sample rows in {path}")
    source = re.search(r"``(.+?)``", text)
    return source.group(1) if source else "unnamed run", {
        int(row[0]): [float(value) * (1 if index == 1 else 1e-3) for index, value in enumerate(row[1:])] for row in rows}


class ModelTrim:
    """One model sample on the tester: a .op in unity gain at the reference for each reading."""

    def __init__(self, parameters, folder, window):
        self.parameters = parameters
        self.folder = Path(folder)
        self.window = window
        self.runs = 0

    def read(self, code, temp=TRIM_TEMP):
        self.runs += 1
        control = "op\nlet offset = v(vout) - v(vip)\nlet level = v(vout)\necho \"reading $&offset $&level\""
        text = model.deck(f"rinola_va trim step {self.runs}", self.parameters, temp, VDD,
                          f"vsig sig 0 dc {model.VREF}", control, code=code, unity=1)
        log = model.run(text, self.folder, f"step{self.runs:02d}")
        found = READING.findall(log)
        if len(found) != 1:
            raise model.ModelError(f"no single reading in {self.folder}/step{self.runs:02d}.log")
        offset, level = (float(value) for value in found[0])
        if abs(level - model.VREF) >= self.window["live_vout"]:
            raise model.ModelError(f"model output {level:.4f} V off the reference in {self.folder}")
        return offset

    def trim(self):
        code, readings = search(self.read)
        final = readings[code] if code in readings else self.read(code)
        return {"untrimmed": readings[1 << (BITS - 1)], "code": code, "trimmed": final,
                "cold": self.read(code, TEMPS["cold"]), "hot": self.read(code, TEMPS["hot"])}


def model_systematic(parameters, folder, window):
    """The model's own unity-gain offset with its offset terms at zero."""
    quiet = dict(parameters, vos0=0.0, vos_tc=0.0, lsb=0.0, lsb_tc=0.0)
    return ModelTrim(quiet, folder, window).read(32)


def trim_all(base, draws, folder, window, jobs=2):
    def one(index):
        parameters = dict(base, **{name: float(draws[name][index]) for name in ("vos0", "vos_tc", "lsb", "lsb_tc")})
        return ModelTrim(parameters, Path(folder) / f"sample_{index + 1:03d}", window).trim()

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(one, range(len(draws["vos0"]))))


def spread(values, scale=1e3):
    values = np.asarray(values) * scale
    return f"mean {values.mean():+.3f}, sigma {values.std(ddof=1):.3f}, from {values.min():+.3f} to {values.max():+.3f}"


def histogram(cold, hot, path):
    figure, axis = plt.subplots(figsize=(6.4, 3.6), dpi=90)
    edges = np.linspace(-1.6, 1.6, 65)
    axis.hist(np.asarray(cold) * 1e3, bins=edges, histtype="step", color="tab:blue", label="read at -20 C")
    axis.hist(np.asarray(hot) * 1e3, bins=edges, histtype="step", color="tab:red", label="read at 85 C")
    for bound, style, label in ((TIGHT, ":", f"{TIGHT * 1e3:g} mV"), (LIMIT, "--", f"{LIMIT * 1e3:g} mV limit")):
        for sign in (-1, 1):
            axis.axvline(sign * bound * 1e3, color="black", linestyle=style, linewidth=0.8,
                         label=label if sign > 0 else None)
    axis.set_xlabel("trimmed input offset (mV)")
    axis.set_ylabel("model samples per bin")
    axis.set_title(f"Verilog-A model, {len(cold)} samples trimmed at 27 C in unity gain", fontsize=9)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def report_transistors(samples, terms, log):
    log()
    log(f"transistor samples at tt, unity gain at {model.VREF} V (mV at codes {', '.join(map(str, CODES))}):")
    log(f"{'sample':>6} " + " ".join(f"{f'{code}@{temp:g}C':>9}" for temp in TEMPS.values() for code in CODES)
        + f" {'lsb uV':>7} {'tc ppm/K':>8} {'drift uV/K':>10} {'bow uV':>7} {'curve uV':>8}")
    for row, (sample, readings) in enumerate(samples.items()):
        log(f"{sample:6d} " + " ".join(f"{readings[code, temp] * 1e3:+9.4f}" for temp in TEMPS.values() for code in CODES)
            + f" {terms['lsb'][row] * 1e6:7.2f} {terms['lsb_tc'][row] * 1e6:8.0f} {terms['drift_untrimmed'][row] * 1e6:+10.3f}"
            f" {terms['bow'][row] * 1e6:+7.1f} {terms['curvature'][row] * 1e6:+8.2f}")
    untrimmed = terms["untrimmed"] * 1e3
    log()
    log(f"untrimmed offset (code 32, 27 C) over {len(samples)} samples: sigma {untrimmed.std(ddof=1):.3f} mV, "
        f"mean {untrimmed.mean():+.3f} mV")
    log(f"lsb at 27 C: {spread(terms['lsb'], 1e6)} uV per code")
    log(f"lsb temperature coefficient: {spread(terms['lsb_tc'], 1e6)} ppm/K")
    log(f"code0 (mean offset zero at 27 C): {terms['code0']:.3f}; code of zero mean drift: {terms['drift_crossing']:.3f}")
    log(f"vos0 at code0: {spread(terms['vos0'])} mV")
    log(f"vos_tc at code0: {spread(terms['vos_tc'], 1e6)} uV/K")
    log(f"drift of the untrimmed offset (code 32): {spread(terms['drift_untrimmed'], 1e6)} uV/K")
    log(f"correlation of vos0 and vos_tc: {np.corrcoef(terms['vos0'], terms['vos_tc'])[0, 1]:+.3f}")
    log(f"bow of code 32 off the line through codes {CODES[0]} and {CODES[-1]}: {spread(terms['bow'], 1e6)} uV")
    log(f"curvature of the untrimmed offset off its drift line: at most {np.abs(terms['curvature']).max() * 1e6:.2f} uV")


def report_model(results, label, log):
    untrimmed = np.array([result["untrimmed"] for result in results])
    trimmed = np.array([result["trimmed"] for result in results])
    cold = np.array([result["cold"] for result in results])
    hot = np.array([result["hot"] for result in results])
    codes = np.array([result["code"] for result in results])
    figures = statistics.trimmed(cold, hot, LIMIT, TIGHT)
    log(f"{label}: untrimmed offset sigma {untrimmed.std(ddof=1) * 1e3:.3f} mV; codes {codes.min()} to {codes.max()}")
    log(f"  trimmed at 27 C: {spread(trimmed)} mV")
    log(f"  read at -20 C:   {spread(cold)} mV")
    log(f"  read at 85 C:    {spread(hot)} mV")
    log(f"  worst |offset| {figures['worst'] * 1e3:.3f} mV (sample {figures['worst_sample'] + 1}, {figures['worst_at']}); "
        f"within {TIGHT * 1e3:g} mV at both: {figures['within_tight']:.1%}; "
        f"within the specification's {LIMIT * 1e3:g} mV at both: {figures['within_limit']:.1%}")
    return cold, hot, codes


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m records.trim_stats")
    parser.add_argument("--out", default="build/records/trim")
    args = parser.parse_args(argv)
    out = (model.ROOT / args.out).resolve()
    if out.exists():
        shutil.rmtree(out)
    log = model.Log(out / "trim_stats.log")
    try:
        log(model.stamp("trim-stats"))
        window = liveness.window()
        model.signoff_sim("model", ["tt"], out / "model", jobs=1)
        fit = model.model_fits(out / "model", ["tt"])["tt"]
        model.signoff_sim("mismatch", ["tt"], out / "mismatch", samples=TRANSISTOR_SAMPLES)
        samples = transistor_readings(out / "mismatch")
        if len(samples) != TRANSISTOR_SAMPLES:
            raise model.ModelError(f"{len(samples)} mismatch samples, expected {TRANSISTOR_SAMPLES}")
        terms = statistics.model_terms([statistics.fit_sample(readings) for readings in samples.values()])
        report_transistors(samples, terms, log)

        base = dict(fit["parameters"], code0=terms["code0"], tnom=statistics.TNOM)
        systematic = model_systematic(base, out / "systematic", window)
        log()
        log(f"model at tt from the model bench: lsb {fit['parameters']['lsb'] * 1e6:.2f} uV, code0 "
            f"{fit['parameters']['code0']:.3f} (replaced by the samples' own); its own unity-gain offset "
            f"{systematic * 1e6:+.3f} uV, taken off vos0")

        own = {name: terms[name] - (systematic if name == "vos0" else 0) for name in ("vos0", "vos_tc", "lsb", "lsb_tc")}
        replayed = trim_all(base, own, out / "replayed", window)
        draws = statistics.draw(terms, MODEL_SAMPLES, SEED)
        draws["vos0"] = draws["vos0"] - systematic
        trimmed = trim_all(base, draws, out / "samples", window)

        log()
        log(f"vos0 and vos_tc from a joint normal of the {len(samples)} samples' values, lsb and lsb_tc as the pair "
            f"of a sample picked at random, numpy seed {SEED}")
        report_model(replayed, f"model on the {len(samples)} transistor samples' own terms", log)
        cold, hot, _ = report_model(trimmed, f"model, {MODEL_SAMPLES} drawn samples", log)
        histogram(cold, hot, HISTOGRAM)
        log("plot: doc/plots/trim_offset.png")

        source, recorded = recorded_trim()
        log()
        log(f"trim bench on the transistors, as recorded in doc/trim_samples.rst ({source}):")
        common = [sample for sample in samples if sample in recorded]
        if common:
            shift = max(abs(recorded[sample][0] - samples[sample][32, TRIM_TEMP]) for sample in common)
            log(f"  its untrimmed offsets differ from this run's by at most {shift * 1e6:.2f} uV over {len(common)} samples")
        rows = list(recorded.values())
        figures = statistics.trimmed([row[3] for row in rows], [row[4] for row in rows], LIMIT, TIGHT)
        log(f"  worst |offset| {figures['worst'] * 1e3:.3f} mV, within {TIGHT * 1e3:g} mV at both: "
            f"{figures['within_tight']:.1%}, within {LIMIT * 1e3:g} mV: {figures['within_limit']:.1%}")
        pairs = [(recorded[sample], replayed[row]) for row, sample in enumerate(samples) if sample in recorded]
        agree = sum(bench[1] == own["code"] for bench, own in pairs)
        apart = max(max(abs(bench[3] - own["cold"]), abs(bench[4] - own["hot"])) for bench, own in pairs)
        log(f"  the model on the samples' own terms lands on the trim bench's code in {agree} of {len(pairs)} samples; "
            f"its trimmed offsets at -20 and 85 C lie within {apart * 1e3:.3f} mV of the trim bench's")
    except (model.ModelError, statistics.StatisticsError, liveness.WindowError, OSError) as error:
        log(f"trim-stats failed: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
