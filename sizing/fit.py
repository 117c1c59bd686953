import json
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from sizing.sweep import BUILD, CORNERS, TABLES, load_table

FITS = BUILD / "fits.json"
VARIABLES = ("j", "l", "vds")

# regions of the design: device kind, well bias, drain range (V), gm/ID range (1/V)
REGIONS = {
    "p_low": dict(kind="pmos", vsb=0.0, vds=(0.25, 0.7), gm_id=(7.0, 18.0)),
    "p_high": dict(kind="pmos", vsb=0.0, vds=(0.4, 2.0), gm_id=(7.0, 18.0)),
    "p_cas": dict(kind="pmos", vsb=0.35, vds=(0.25, 1.2), gm_id=(7.0, 18.0)),
    "n_low": dict(kind="nmos", vsb=0.0, vds=(0.25, 0.7), gm_id=(7.0, 18.0)),
    "n_high": dict(kind="nmos", vsb=0.0, vds=(0.4, 2.0), gm_id=(7.0, 18.0)),
    "n_cas": dict(kind="nmos", vsb=0.35, vds=(0.7, 2.0), gm_id=(7.0, 18.0)),
}

# quantity: posynomial terms (1 is a monomial), unit scale applied to the table
QUANTITIES = {
    "gm_id": (1, 1.0),
    "gds_id": (3, 1.0),
    "vgs": (1, 1.0),
    "vdsat": (2, 1.0),
    "cgg_w": (2, 1e9),
    "cgd_w": (2, 1e9),
    "cdb_w": (2, 1e9),
    "gamma": (1, 1.0),
    "kf": (1, 1e12),
}

SEEDS = (1, 2, 3, 4, 5, 6)
SATURATION_MARGIN = 0.1


@dataclass
class Fit:
    coefficients: list
    exponents: list
    variables: tuple = VARIABLES
    max_error: float = float("nan")
    mean_error: float = float("nan")
    points: int = 0
    extra: dict = field(default_factory=dict)

    @property
    def terms(self):
        return len(self.coefficients)

    def __call__(self, **values):
        total = 0.0
        for c, a in zip(self.coefficients, self.exponents):
            term = c
            for name, power in zip(self.variables, a):
                term = term * np.asarray(values[name], dtype=float) ** power
            total = total + term
        return total

    def to_dict(self):
        return dict(coefficients=list(map(float, self.coefficients)),
                    exponents=[list(map(float, a)) for a in self.exponents],
                    variables=list(self.variables), max_error=self.max_error,
                    mean_error=self.mean_error, points=self.points)

    @classmethod
    def from_dict(cls, data):
        return cls(data["coefficients"], data["exponents"], tuple(data["variables"]),
                   data["max_error"], data["mean_error"], data["points"])


def relative_errors(fit, x, z):
    values = fit(**{n: x[:, i] for i, n in enumerate(fit.variables)})
    return np.abs(values - z) / np.abs(z)


def monomial_fit(x, z, variables=VARIABLES):
    x = np.asarray(x, dtype=float)
    z = np.asarray(z, dtype=float)
    if np.any(x <= 0) or np.any(z <= 0):
        raise ValueError("monomial fit needs positive data")
    design = np.column_stack([np.log(x), np.ones(len(z))])
    solution, *_ = np.linalg.lstsq(design, np.log(z), rcond=None)
    fit = Fit([float(np.exp(solution[-1]))], [list(solution[:-1])], tuple(variables))
    return finish(fit, x, z)


def posynomial_fit(x, z, terms, variables=VARIABLES, seeds=SEEDS):
    x = np.asarray(x, dtype=float)
    z = np.asarray(z, dtype=float)
    start = monomial_fit(x, z, variables)
    if terms == 1:
        return start
    logx = np.log(x)
    logz = np.log(z)
    n = x.shape[1]

    def unpack(p):
        p = p.reshape(terms, n + 1)
        return p[:, :n], p[:, n]

    def residual(p):
        a, b = unpack(p)
        s = logx @ a.T + b
        top = s.max(axis=1)
        return top + np.log(np.exp(s - top[:, None]).sum(axis=1)) - logz

    def jacobian(p):
        a, b = unpack(p)
        s = logx @ a.T + b
        w = np.exp(s - s.max(axis=1)[:, None])
        w /= w.sum(axis=1)[:, None]
        blocks = [np.column_stack([w[:, [k]] * logx, w[:, k]]) for k in range(terms)]
        return np.hstack(blocks)

    best = start
    base = np.concatenate([start.exponents[0], [np.log(start.coefficients[0]) - np.log(terms)]])
    for seed in seeds:
        rng = np.random.default_rng(seed)
        guess = np.tile(base, terms) + rng.normal(0.0, 0.5, terms * (n + 1))
        result = least_squares(residual, guess, jac=jacobian, method="trf", max_nfev=400)
        a, b = unpack(result.x)
        if np.any(np.abs(b) > 300):
            continue
        fit = finish(Fit(list(np.exp(b)), [list(row) for row in a], tuple(variables)), x, z)
        if fit.mean_error < best.mean_error:
            best = fit
    return best


def finish(fit, x, z):
    error = relative_errors(fit, x, z)
    fit.max_error = float(error.max())
    fit.mean_error = float(error.mean())
    fit.points = int(len(z))
    return fit


def region_data(table, region):
    vds_low, vds_high = region["vds"]
    gm_low, gm_high = region["gm_id"]
    keep = ((np.abs(table["vsb"] - region["vsb"]) < 1e-9)
            & (table["vds"] >= vds_low - 1e-9) & (table["vds"] <= vds_high + 1e-9)
            & (table["gm_id"] >= gm_low) & (table["gm_id"] <= gm_high)
            & (table["vds"] >= table["vdsat"] + SATURATION_MARGIN))
    x = np.column_stack([table["id_w"][keep], table["l"][keep], table["vds"][keep]])
    data = {name: table[name][keep] for name in table}
    return x, data


def fit_all(tables=TABLES, corners=tuple(CORNERS), quiet=False):
    fits = {}
    for corner in corners:
        cache = {}
        for region_name, region in REGIONS.items():
            if region["kind"] not in cache:
                cache[region["kind"]] = load_table(region["kind"], corner, tables)
            x, data = region_data(cache[region["kind"]], region)
            for quantity, (terms, scale) in QUANTITIES.items():
                fit = posynomial_fit(x, data[quantity] * scale, terms)
                fits[f"{corner}/{region_name}/{quantity}"] = fit
    if not quiet:
        print_errors(fits)
    return fits


def print_errors(fits, out=sys.stdout):
    out.write(f"{'fit':32s} {'terms':>5s} {'points':>6s} {'max err':>8s} {'mean err':>8s}\n")
    for key, fit in fits.items():
        out.write(f"{key:32s} {fit.terms:5d} {fit.points:6d} {100 * fit.max_error:7.2f}% "
                  f"{100 * fit.mean_error:7.2f}%\n")


def save(fits, path=FITS):
    Path(path).write_text(json.dumps({k: f.to_dict() for k, f in fits.items()}, indent=1))


def load(path=FITS):
    return {k: Fit.from_dict(v) for k, v in json.loads(Path(path).read_text()).items()}


def main():
    if not (TABLES / "nmos_tt.csv").exists():
        raise SystemExit("fit: no tables, run python3 -m sizing.sweep first")
    fits = fit_all()
    save(fits)
    print(f"fit: {len(fits)} fits written to {FITS.relative_to(BUILD.parent.parent)}")


if __name__ == "__main__":
    main()
