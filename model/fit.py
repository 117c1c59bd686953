"""Fits of the model's parameters to the block simulations, each with its error."""

import re

import numpy as np
from scipy.optimize import curve_fit

from model import blocks, decks

CM_SPAN = 0.25
OUTPUT_TERMS = ((0, 0), (1, 0), (2, 0), (3, 0), (0, 1), (0, 2), (0, 3), (1, 1))
OUTPUT_NAMES = ("p0", "p1", "p2", "p3", "go", "go2", "go3", "gou")
OUTPUT_SIGNS = (1, 1, 1, 1, -1, -1, -1, -1)
U_SPAN = 0.04
DIVIDER_ORDER = 3
GATE_ORDER = 3
TAP_ORDER = 7
SLEW_RUNS = 4
SLEW_TOLERANCE = 0.005


class FitError(RuntimeError):
    pass


def table(path, columns):
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise FitError(f"cannot read {path}: {error}") from None
    if data.shape[1] != columns or data.shape[0] < 5 or not np.all(np.isfinite(data)):
        raise FitError(f"{path} is not a {columns}-column table of numbers")
    return data


def relative(error, value):
    return abs(error / value) if value else float("inf")


def zero_crossing(vd, current, half_width=0.004):
    """Input offset and transconductance where the stage's output current crosses zero."""
    if np.sign(current[0]) == np.sign(current[-1]):
        raise FitError("the output current does not cross zero in the sweep")
    order = np.argsort(current)
    offset = float(np.interp(0.0, current[order], vd[order]))
    near = np.abs(vd - offset) <= half_width
    if near.sum() < 8:
        raise FitError("too few points about the zero crossing")
    slope = np.polynomial.polynomial.polyfit(vd[near] - offset, current[near], 3)[1]
    return offset, float(slope)


def first_stage(folder, rest_vx):
    """gm1 and its common-mode polynomial, the offset against common mode and code,
    the current limit and the output resistance."""
    offsets, slopes = [], []
    for index, cm in enumerate(blocks.SWEEP_CM):
        data = table(folder / f"cm{index}.txt", 2)
        offset, slope = zero_crossing(data[:, 0], data[:, 1])
        offsets.append(offset)
        slopes.append(slope)
    cm = np.asarray(blocks.SWEEP_CM) - 1.5
    gm = -np.asarray(slopes)
    if np.any(gm <= 0):
        raise FitError("the first stage's transconductance has the wrong sign")
    inside = np.abs(cm) <= CM_SPAN + 1e-9
    coefficients, covariance = np.polyfit(cm[inside], gm[inside], 2, cov=True)
    a2, a1, gm1 = coefficients
    errors = np.sqrt(np.diag(covariance))
    vos_cm = np.polynomial.polynomial.polyfit(cm[inside], -np.asarray(offsets)[inside], 2)

    params = {"gm1": gm1, "gm1_a1": a1 / gm1, "gm1_a2": a2 / gm1, "vcm0": 1.5}
    errs = {"gm1": relative(errors[2], gm1), "gm1_a1": relative(errors[1], a1),
            "gm1_a2": relative(errors[0], a2)}
    diagnostics = {"vos_cm1_uv_per_v": vos_cm[1] * 1e6, "vos_cm2_uv_per_v2": vos_cm[2] * 1e6}

    # offset against code
    codes, code_offsets = [], []
    for code in blocks.CODES:
        data = table(folder / f"code{code}.txt", 2)
        codes.append(code)
        code_offsets.append(-zero_crossing(data[:, 0], data[:, 1])[0])
    codes = np.asarray(codes, dtype=float)
    code_offsets = np.asarray(code_offsets)
    (lsb, intercept), covariance = np.polyfit(codes, code_offsets, 1, cov=True)
    if lsb <= 0:
        raise FitError("a higher code does not raise the offset")
    params["lsb"] = lsb
    params["code0"] = -intercept / lsb
    params["vos0"] = 0.0
    errs["lsb"] = relative(np.sqrt(covariance[0, 0]), lsb)
    residual = code_offsets - np.polyval([lsb, intercept], codes)
    errs["code0"] = float(np.max(np.abs(residual)) / lsb / max(abs(params["code0"]), 1))
    diagnostics["offset_code32_uv"] = float(code_offsets[list(blocks.CODES).index(32)] * 1e6)
    diagnostics["code_residual_lsb"] = float(np.max(np.abs(residual)) / lsb)

    # current limit from the large sweep, about the offset
    # swept outward from zero in two halves, since a sweep that starts fully steered can
    # lose the bias at ss_cold
    data = np.vstack([table(folder / "large_low.txt", 2)[::-1], table(folder / "large_high.txt", 2)[1:]])
    vd, current = data[:, 0], data[:, 1]
    centre = offsets[list(np.round(blocks.SWEEP_CM, 4)).index(1.5)]

    def limited(v, imax, shift):
        return -imax * np.tanh(gm1 * (v - centre) / imax) + shift

    try:
        (imax, shift), covariance = curve_fit(limited, vd, current, p0=(np.max(np.abs(current)), 0.0))
    except RuntimeError as error:
        raise FitError(f"current limit: {error}") from None
    params["imax"] = abs(imax)
    errs["imax"] = float(np.sqrt(np.mean((limited(vd, imax, shift) - current) ** 2)) / abs(imax))

    # output conductance against x
    data = table(folder / "xsweep.txt", 2)
    ux = data[:, 0] - rest_vx
    near = np.abs(ux) <= U_SPAN + 1e-9
    if near.sum() < 6:
        raise FitError("too few points of the x sweep within the fit's span")
    drawn = -(data[near, 1] - np.interp(0.0, ux, data[:, 1]))
    (c3, c2, c1, _), covariance = np.polyfit(ux[near], drawn, 3, cov=True)
    if c1 <= 0:
        raise FitError("the first stage's output conductance has the wrong sign")
    spread = np.sqrt(np.diag(covariance))
    params.update(r1=1 / c1, r1_a1=c2 / c1, r1_a2=c3 / c1, vx0=rest_vx)
    errs.update(r1=relative(spread[2], c1), r1_a1=relative(spread[1], c2), r1_a2=relative(spread[0], c3))
    return params, errs, diagnostics


def output_stage(folder, rest_vx, vref):
    """The current into vout on the grid of x and vout, as a polynomial in both."""
    data = table(folder / "grid.txt", 2)
    count_u = int(round(2 * blocks.SWEEP_U / blocks.STEP_U)) + 1
    count_w = int(round(2 * blocks.SWEEP_W / blocks.STEP_W)) + 1
    if data.shape[0] != count_u * count_w:
        raise FitError(f"grid has {data.shape[0]} points, expected {count_u} x {count_w}")
    u = np.tile(rest_vx - blocks.SWEEP_U + blocks.STEP_U * np.arange(count_u), count_w) - rest_vx
    w = np.repeat(vref - blocks.SWEEP_W + blocks.STEP_W * np.arange(count_w), count_u) - vref
    if np.max(np.abs(u + rest_vx - data[:, 0])) > 1e-6:
        raise FitError("grid's x column is not the expected sweep")
    inside = np.abs(u) <= U_SPAN + 1e-9
    matrix = np.stack([u[inside] ** i * w[inside] ** j for i, j in OUTPUT_TERMS], axis=1)
    current = data[inside, 1]
    coefficients, _, _, _ = np.linalg.lstsq(matrix, current, rcond=None)
    residual = current - matrix @ coefficients
    sigma2 = residual @ residual / (len(current) - len(OUTPUT_TERMS))
    covariance = sigma2 * np.linalg.inv(matrix.T @ matrix)
    params, errs = {"vg0": rest_vx, "vo0": vref}, {}
    for name, sign, value, variance in zip(OUTPUT_NAMES, OUTPUT_SIGNS, coefficients, np.diag(covariance)):
        params[name] = sign * value
        errs[name] = relative(np.sqrt(variance), value)
    if params["p1"] >= 0:
        raise FitError("the output stage does not invert")
    diagnostics = {"output_fit_rms_na": float(np.sqrt(np.mean(residual ** 2)) * 1e9)}
    return params, errs, diagnostics


def divider(folder, vref):
    data = table(folder / "divider.txt", 4)
    w = data[:, 0] - vref
    coefficients, covariance = np.polyfit(w, data[:, 1] - vref, DIVIDER_ORDER, cov=True)
    k3, k2, k1, _ = coefficients
    spread = np.sqrt(np.diag(covariance))
    (slope, _), slope_covariance = np.polyfit(w, data[:, 3], 1, cov=True)
    params = {"k1": k1, "k2": k2, "k3": k3, "rdiv": 1 / abs(slope)}
    errs = {"k1": relative(spread[2], k1), "k2": relative(spread[1], k2), "k3": relative(spread[0], k3),
            "rdiv": relative(np.sqrt(slope_covariance[0, 0]), slope)}
    return params, errs


def gate_polynomial(level, resistance, span, name):
    """One sense gate's on-resistance as a cubic in its level, relative to its value at the centre."""
    if np.any(resistance <= 0):
        raise FitError(f"{name}: the gate's voltage falls with the current into sense")
    inside = np.abs(level) <= span + 1e-9
    if inside.sum() < 2 * (GATE_ORDER + 1):
        raise FitError(f"{name}: too few points within {span} V of the centre")
    coefficients = np.polynomial.polynomial.polyfit(level[inside], resistance[inside], GATE_ORDER)
    fitted = np.polynomial.polynomial.polyval(level[inside], coefficients)
    if np.any(fitted <= 0):
        raise FitError(f"{name}: the fitted on-resistance is not positive over its span")
    r0 = coefficients[0]
    params = {name: r0}
    params.update({f"{name}_a{order}": coefficients[order] / r0 for order in range(1, GATE_ORDER + 1)})
    errors = {name: float(np.max(np.abs(fitted - resistance[inside])) / r0)}
    return params, errors


def sense_gates(folder, vref, tspan, wspan):
    """The tap gate's on-resistance in gain 4 and the output gate's in unity mode, each from
    two opposite currents into sense."""
    current = 2 * blocks.GATE_CURRENT
    params, errors = {}, {}
    for gate, span, name, label in (("tap", tspan, "ron_tap", "tap gate"), ("out", wspan, "ron_out", "output gate")):
        plus, minus = table(folder / f"gate_{gate}_plus.txt", 4), table(folder / f"gate_{gate}_minus.txt", 4)
        if plus.shape != minus.shape:
            raise FitError(f"the {label}'s two sweeps differ in length")
        level = (plus[:, 1] + minus[:, 1]) / 2 - vref
        resistance = ((plus[:, 3] - minus[:, 3]) - (plus[:, 1] - minus[:, 1])) / current
        found, found_errors = gate_polynomial(level, resistance, span, name)
        params.update(found)
        errors.update(found_errors)
    return params, errors


def tap(rows, vref):
    """The tap's norton resistance, C_F as seen from the tap, and the rest of the tap's
    capacitance as a polynomial in its level, from its admittance at each output level."""
    data = np.asarray(rows, dtype=float)
    if data.ndim != 2 or data.shape[1] != 6 or data.shape[0] < 2 * (TAP_ORDER + 1):
        raise FitError("too few tap points")
    if not np.all(np.isfinite(data)):
        raise FitError("a tap point is not a number")
    level = data[:, 1] - vref
    c_total, g_total, c_forward, g_forward = data[:, 2], data[:, 3], data[:, 4], data[:, 5]
    if np.any(g_total <= 0) or np.any(c_forward <= 0):
        raise FitError("the tap's conductance or C_F is not positive")
    c_tap = c_total - c_forward
    coefficients = np.polynomial.polynomial.polyfit(level, c_tap, TAP_ORDER)
    residual = np.polynomial.polynomial.polyval(level, coefficients) - c_tap
    c0 = coefficients[0]
    if c0 <= 0 or np.any(c_tap <= 0):
        raise FitError("the tap's capacitance to ground is not positive")
    span = float(min(level.max(), -level.min()))
    if span <= 0:
        raise FitError("the tap points do not straddle the centre")
    params = {"rtap": 1 / np.mean(g_total), "cf": np.mean(c_forward), "ctap": c0, "vt0": vref, "tspan": span}
    params.update({f"ctap_a{order}": coefficients[order] / c0 for order in range(1, TAP_ORDER + 1)})
    errors = {"rtap": float(np.std(g_total) / np.mean(g_total)),
              "cf": float(np.std(c_forward) / np.mean(c_forward)),
              "ctap": float(np.max(np.abs(residual)) / c0)}
    diagnostics = {"tap_k1_ac": float(np.mean(g_forward / g_total)),
                   "tap_fit_max_af": float(np.max(np.abs(residual)) * 1e18),
                   "ctap_span_ff": float((c_tap.max() - c_tap.min()) * 1e15)}
    return params, errors, diagnostics


def match_slew(rate_of, imax, target):
    """The current limit whose slew rate meets target: one proportional step from the dc limit,
    then secant steps, at most SLEW_RUNS runs. Returns the closest run's limit, its rates and
    the number of runs."""
    tried = []
    for step in range(SLEW_RUNS):
        rate, rates = rate_of(imax, step)
        if not rate > 0:
            raise FitError(f"the model slews at {rate} V/us with imax = {imax:.4g} A")
        tried.append((abs(rate / target - 1), imax, rate, rates))
        if tried[-1][0] <= SLEW_TOLERANCE:
            break
        if len(tried) == 1 or tried[-1][2] == tried[-2][2]:
            imax *= target / rate
        else:
            (_, previous, previous_rate, _), (_, latest, latest_rate, _) = tried[-2], tried[-1]
            imax = latest + (target - latest_rate) * (latest - previous) / (latest_rate - previous_rate)
        if imax <= 0:
            raise FitError("the slew match drove imax below zero")
    _, best, _, rates = min(tried, key=lambda entry: entry[0])
    return best, rates, len(tried)


def stage_pole(core):
    """The first stage's poles past the dominant one, lumped into one from its phase lag at 10 MHz."""
    lag = core["core_lag_10meg_deg"]
    if not 0 < lag < 80:
        raise FitError(f"first stage lags {lag:.2f} deg at 10 MHz")
    return {"fp1": 10e6 / np.tan(np.radians(lag))}


def capacitances(core, out, wires):
    """x, vout and input capacitances from the block admittances, with the top level's wires."""
    cc = out["out_cxo"]
    params = {"cc": cc, "rz": out["out_rz"], "c1": core["core_cx"] + out["out_cx"] - cc + wires["x"],
              "co": out["out_cout"] - cc + wires["vout"], "cin": core["core_cin"],
              "cin_inn": core["core_cin"] + wires["inn"]}
    for name in ("cc", "c1", "co", "cin", "cin_inn"):
        if params[name] <= 0:
            raise FitError(f"{name} came out at {params[name]:.3e} F")
    return params


def wire_loads():
    """The wire loads that rinola.spice hangs on x, vout and inn."""
    loads = {}
    for node in ("x", "vout", "inn"):
        pattern = rf"(?m)^xcw_{node}\s+{node}\s+\S+\s+cparasitic\s+c=([0-9.]+)f"
        found = [float(value) * 1e-15 for value in re.findall(pattern, decks.RINOLA.read_text())]
        if len(found) != 1:
            raise FitError(f"rinola.spice has {len(found)} wire loads on {node}")
        loads[node] = found[0]
    return loads
