"""The model bench: block simulations at the run's corner, the model's parameters fitted to
them, then the transistors and the model side by side at 10 kHz."""

import json
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from measure import thd, thd_bench
from model import blocks, decks, fit

BENCHES = decks.ROOT / "benches"
PARALLEL = 3
UNITS = {"gm1": "S", "gm1_a1": "1/V", "gm1_a2": "1/V2", "imax": "A", "r1": "ohm", "r1_a1": "1/V",
         "r1_a2": "1/V2", "vx0": "V", "c1": "F", "rz": "ohm", "cc": "F", "vg0": "V", "p0": "A",
         "p1": "S", "p2": "A/V2", "p3": "A/V3", "go": "S", "go2": "A/V2", "go3": "A/V3", "gou": "A/V2",
         "vo0": "V", "co": "F", "rdiv": "ohm", "k1": "", "k2": "1/V", "k3": "1/V2", "cin": "F",
         "cin_inn": "F", "rtap": "ohm", "cf": "F", "vt0": "V", "tspan": "V", "ctap": "F",
         "ron_tap": "ohm", "ron_out": "ohm",
         "lsb": "V", "code0": "", "vos0": "V", "vcm0": "V", "iq": "A", "fp1": "Hz", "uspan": "V", "wspan": "V",
         "tnom": "C"}
UNITS.update({f"{name}_a{order}": "1/V" if order == 1 else f"1/V{order}"
              for name, top in (("ctap", fit.TAP_ORDER), ("ron_tap", fit.GATE_ORDER), ("ron_out", fit.GATE_ORDER))
              for order in range(1, top + 1)})
SLEW_LOW, SLEW_HIGH = 1.35, 1.65


def transistor_deck(name, title, extra=""):
    """A bench deck of the project run on the netlists of this run: its includes of the
    top level, fixture, pins and live window point at the project's files."""
    text = (BENCHES / name).read_text()
    swaps = {".include dut.spice": decks.top_level() + decks.fixture(),
             ".include ../netlist/rinola.spice": decks.top_level(),
             ".include fixture.spice": f".include {decks.FIXTURE}",
             ".include pins.spice": f".include {decks.PINS}",
             ".include liveness.spice": f".include {BENCHES / 'liveness.spice'}"}
    lines = []
    for line in text.splitlines():
        lines.append(swaps.get(line.strip(), line))
    body = "\n".join(lines[1:])
    return f"{title}\n{extra}{body}\n"


def model_card(params):
    values = " ".join(f"{name}={value:.10g}" for name, value in sorted(params.items()))
    return f".model rinola_fit rinola_va {values}\n"


def model_instance(params):
    return (model_card(params) + f".include {decks.FIXTURE}\n"
            "ndut vdd 0 vref vip vout unity trim5 trim4 trim3 trim2 trim1 trim0 pd rinola_fit\n")


def model_thd_deck(header, params):
    stimulus = (BENCHES / "thd.sp").read_text().split(".control")[0]
    stimulus = stimulus.replace(".include dut.spice", model_instance(params))
    stimulus = stimulus.replace(".include pins.spice", f".include {decks.PINS}")
    body = "\n".join(stimulus.splitlines()[1:])
    return f"""rinola model thd
{header}
{body}
.control
save v(vout) v(sig)
tran 10n 420u 0 10n uic
wrdata model_wave.txt v(vout) v(sig)
.endc
.end
"""


def slew_stimulus():
    return f"""vsup vdd 0 pwl(0 0 10u {{vdd}})
vsig vip 0 pwl(0 {SLEW_LOW} 20u {SLEW_LOW} 20.001u {SLEW_HIGH} 26u {SLEW_HIGH} 26.001u {SLEW_LOW})
.options method=gear reltol=1e-4
.control
save v(vout)
tran 1n 32u 0 1n uic
let top = 1.5 + 4*({SLEW_HIGH} - 1.5)
let bottom = 1.5 + 4*({SLEW_LOW} - 1.5)
let span = top - bottom
meas tran rise_a when v(vout)=bottom+0.2*span rise=1 from=20u
meas tran rise_b when v(vout)=bottom+0.8*span rise=1 from=20u
meas tran fall_a when v(vout)=top-0.2*span fall=1 from=26u
meas tran fall_b when v(vout)=top-0.8*span fall=1 from=26u
let slew_rise = 0.6*span/(rise_b - rise_a)/1e6
let slew_fall = 0.6*span/(fall_b - fall_a)/1e6
echo "slew_rise_vus = $&slew_rise"
echo "slew_fall_vus = $&slew_fall"
.endc
.end
"""


def transistor_slew_deck(env):
    return f"""rinola slew
{decks.transistors(env)}
{slew_stimulus()}"""


def model_slew_deck(header, params):
    return f"""rinola model slew
{header}
{model_instance(params)}
.param code=32 unity_on=0
.include {decks.PINS}
{slew_stimulus()}"""


def model_openloop_deck(header, params):
    """The model's own gain A = vout/(vip - vfb) at its resting point, read in unity mode,
    where the tap is vout itself."""
    return f"""rinola model open loop
{header}
{model_instance(params)}
.param code=32 unity_on=1
.include {decks.PINS}
vsup vdd 0 {{vdd}}
vsig vip 0 dc {{vref}} ac 1
.control
ac dec 20 0.1 1g
let amp = v(vout)/(v(vip) - v(vout))
let amp_mag = mag(amp)
let amp_phase = 180/pi*cph(amp)
meas ac ugf when amp_mag=1 fall=1
meas ac amp_phase_u find amp_phase at=ugf
let dc_gain = 20*log10(amp_mag[0])
let ugf_mhz = ugf/1e6
let pm = 180 + amp_phase_u
echo "dc_gain_db = $&dc_gain"
echo "ugf_mhz = $&ugf_mhz"
echo "pm_deg = $&pm"
.endc
.end
"""


def model_distortion(folder, name):
    waves = thd.load_wrdata(folder / f"{name}_wave.txt")
    if len(waves) != 2:
        raise fit.FitError(f"{name}_wave.txt holds {len(waves)} vectors, expected vout and sig")
    (time, vout), source = waves
    result = thd.distortion(time, vout, thd_bench.F0, thd_bench.PERIODS)
    result["gain_vv"] = thd.gain(source, (time, vout), thd_bench.F0, thd_bench.PERIODS)[0]
    return result


def run_model_thd(folder, header, params, name):
    text = model_thd_deck(header, params).replace("model_wave.txt", f"{name}_wave.txt")
    decks.run(folder, name, text)
    return model_distortion(folder, name)


def main():
    env = os.environ
    folder = Path(env.get("SIGNOFF_DIR", "."))
    vref = float(env.get("SIGNOFF_VREF", 1.5))
    header = decks.header(env["SIGNOFF_HEADER"])

    rest = blocks.closed_loop(env, folder)
    vx = rest["rest_vx"]

    # block and transistor runs, a few at a time
    jobs = {
        "thd": transistor_deck("thd.sp", "rinola thd, transistors",
                               f"{header}\n.include {env['SIGNOFF_NETLIST']}\n"),
        "openloop": transistor_deck("openloop.sp", "rinola open loop, transistors",
                                    f"{header}\n.include {env['SIGNOFF_NETLIST']}\n"),
        "core": blocks.first_stage_deck(env, rest),
        "out": blocks.output_stage_deck(env, rest),
        "divider": blocks.divider_deck(env),
        "slew": transistor_slew_deck(env),
    }
    with ThreadPoolExecutor(PARALLEL) as pool:
        futures = {name: pool.submit(decks.run, folder, name, text) for name, text in jobs.items()}
        logs = {name: future.result() for name, future in futures.items()}

    core = decks.figures(logs["core"], ["core_cx", "core_cin", "core_lag_10meg_deg"])
    out = decks.figures(logs["out"], ["out_cx", "out_cxo", "out_rz", "out_cout"])
    live, transistors = thd_bench.figures(folder / "thd_wave.txt")
    if not live:
        raise fit.FitError("the transistors' thd run is not alive")
    if "dead" in logs["openloop"]:
        raise fit.FitError("the transistors' open-loop run is not alive")
    openloop = decks.figures(logs["openloop"], ["dc_gain_db", "ugf_mhz", "pm_deg"])
    slew = decks.figures(logs["slew"], ["slew_rise_vus", "slew_fall_vus"])

    # fits
    params, errors = {}, {}
    first, first_errors, diagnostics = fit.first_stage(folder, vx)
    second, second_errors, output_diagnostics = fit.output_stage(folder, vx, vref)
    tap, tap_errors = fit.divider(folder, vref)
    load, load_errors, tap_diagnostics = fit.tap(decks.points(logs["divider"], "tap_point", 6), vref)
    gates, gate_errors = fit.sense_gates(folder, vref, load["tspan"], blocks.SWEEP_W)
    for part, part_errors in ((first, first_errors), (second, second_errors), (tap, tap_errors),
                              (load, load_errors), (gates, gate_errors)):
        params.update(part)
        errors.update(part_errors)
    params.update(fit.capacitances(core, out, fit.wire_loads()))
    params.update(fit.stage_pole(core))
    params["uspan"] = fit.U_SPAN
    params["wspan"] = blocks.SWEEP_W
    params["iq"] = -rest["rest_idd"] - rest["rest_vout"] / 10e3
    params["tnom"] = float(env.get("SIGNOFF_TEMP", 27))
    params = {name: float(value) for name, value in params.items()}
    diagnostics.update(output_diagnostics)
    diagnostics.update(tap_diagnostics)

    # the current limit from the transistors' slew, since the stage slews past its dc limit
    diagnostics["imax_dc_ua"] = params["imax"] * 1e6
    transistor_rate = (slew["slew_rise_vus"] + slew["slew_fall_vus"]) / 2

    def model_rate(imax, step):
        deck = model_slew_deck(header, dict(params, imax=imax))
        rates = decks.figures(decks.run(folder, f"model_slew_{step}", deck), ["slew_rise_vus", "slew_fall_vus"])
        return (rates["slew_rise_vus"] + rates["slew_fall_vus"]) / 2, rates

    params["imax"], rates, steps = fit.match_slew(model_rate, params["imax"], transistor_rate)
    mean = (rates["slew_rise_vus"] + rates["slew_fall_vus"]) / 2
    errors["imax"] = abs(mean - transistor_rate) / transistor_rate
    diagnostics["slew_match_runs"] = steps

    (folder / "model_params.json").write_text(json.dumps({
        "corner": env.get("SIGNOFF_CORNER"), "temp": params["tnom"], "vdd": float(env["SIGNOFF_VDD"]),
        "parameters": params, "errors": {name: float(value) for name, value in errors.items()},
        "diagnostics": {name: float(value) for name, value in diagnostics.items()}}, indent=1))

    # the model against the transistors
    without_cm = dict(params, gm1_a1=0.0, gm1_a2=0.0)
    linear_tap = dict(params, **{f"ctap_a{order}": 0.0 for order in range(1, fit.TAP_ORDER + 1)})
    linear_gates = dict(params, **{f"{gate}_a{order}": 0.0 for gate in ("ron_tap", "ron_out")
                                   for order in range(1, fit.GATE_ORDER + 1)})
    with ThreadPoolExecutor(PARALLEL) as pool:
        model_thd = pool.submit(run_model_thd, folder, header, params, "model_thd")
        model_nocm = pool.submit(run_model_thd, folder, header, without_cm, "model_thd_nocm")
        model_tap = pool.submit(run_model_thd, folder, header, linear_tap, "model_thd_linear_tap")
        model_gates = pool.submit(run_model_thd, folder, header, linear_gates, "model_thd_linear_gates")
        model_open = pool.submit(decks.run, folder, "model_openloop", model_openloop_deck(header, params))
        model_slew = pool.submit(decks.run, folder, "model_slew", model_slew_deck(header, params))
        model = model_thd.result()
        nocm = model_nocm.result()
        flat_tap = model_tap.result()
        flat_gates = model_gates.result()
        model_loop = decks.figures(model_open.result(), ["dc_gain_db", "ugf_mhz", "pm_deg"])
        model_rates = decks.figures(model_slew.result(), ["slew_rise_vus", "slew_fall_vus"])

    for name in sorted(params):
        error = errors.get(name)
        note = f"fit error {100 * error:.3g} %" if error is not None else "measured or set"
        print(f"parameter {name} {params[name]:.6e} {UNITS.get(name, '')} ({note})")
    for name, value in sorted(diagnostics.items()):
        print(f"diagnostic {name} {value:.4g}")

    figures = {
        "thd_error_db": abs(model["thd_dbc"] - transistors["thd_dbc"]),
        "thd_dbc": model["thd_dbc"], "hd2_dbc": model["hd2_dbc"], "hd3_dbc": model["hd3_dbc"],
        "gain_vv": model["gain_vv"],
        "thd_transistors_dbc": transistors["thd_dbc"], "hd2_transistors_dbc": transistors["hd2_dbc"],
        "hd3_transistors_dbc": transistors["hd3_dbc"], "gain_transistors_vv": transistors["gain_vv"],
        "thd_nocm_dbc": nocm["thd_dbc"], "thd_error_nocm_db": abs(nocm["thd_dbc"] - transistors["thd_dbc"]),
        "thd_linear_tap_dbc": flat_tap["thd_dbc"], "thd_linear_gates_dbc": flat_gates["thd_dbc"],
        "dc_gain_db": model_loop["dc_gain_db"], "dc_gain_transistors_db": openloop["dc_gain_db"],
        "ugf_mhz": model_loop["ugf_mhz"], "ugf_transistors_mhz": openloop["ugf_mhz"],
        "pm_deg": model_loop["pm_deg"], "pm_transistors_deg": openloop["pm_deg"],
        "slew_rise_vus": model_rates["slew_rise_vus"], "slew_rise_transistors_vus": slew["slew_rise_vus"],
        "slew_fall_vus": model_rates["slew_fall_vus"], "slew_fall_transistors_vus": slew["slew_fall_vus"],
    }
    for name, value in figures.items():
        if not np.isfinite(value):
            raise fit.FitError(f"{name} is not a number")
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (decks.SimulationError, fit.FitError, thd.MeasureError, KeyError, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
