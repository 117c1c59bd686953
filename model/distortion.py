"""Where the transistors' distortion comes from: the thd run again with one block at a time
replaced by a linear stand-in of the same small-signal values, fitted in the same run.
The harmonics are phasors, so the difference from the whole circuit is the removed block's share."""

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from measure import thd, thd_bench
from model import bench, blocks, decks, fit

PARALLEL = 3


def linear_core(params):
    """The first stage as a transconductance with its offset, output resistance, capacitances
    and lumped pole, and no other nonlinearity."""
    tau_resistance = 1e3
    tau_capacitance = 1 / (2 * np.pi * tau_resistance * params["fp1"])
    vos = params["lsb"] * (32 - params["code0"])
    return f""".subckt core_linear vdd vss inp inn x vbp vbpc vbnc vbn t5 t4 t3 t2 t1 t0
bve ve vss v = v(inp) - v(inn) + {vos:.6e}
rlag ve vlag {tau_resistance}
clag vlag vss {tau_capacitance:.6e}
bgm x vss i = {params['gm1']:.8e}*v(vlag) - ({params['vx0']:.8f} - v(x))/{params['r1']:.6e}
cx x vss {params['core_cx']:.6e}
cin inp vss {params['cin']:.6e}
.ends core_linear
"""


def linear_output(params):
    """The output stage as its small-signal transconductance and output conductance, with the
    same miller network and capacitances."""
    return f""".subckt out_linear vdd vss x out vbo
bdrv vdd out i = {params['p0']:.8e} + {params['p1']:.8e}*(v(x) - {params['vg0']:.8f}) - {params['go']:.8e}*(v(out) - {params['vo0']:.6f})
cgs x vdd {params['cgs']:.6e}
rz x zc {params['rz']:.6e}
cc zc out {params['cc']:.6e}
co out vss {params['co_stage']:.6e}
.ends out_linear
"""


def linear_divider(params):
    unit = params["rdiv"] / 4
    return f""".subckt divider_linear vdd vss out ref unity sense
r1 out f1 {unit:.6e}
r2 f1 f2 {unit:.6e}
r3 f2 sense {unit:.6e}
r4 sense ref {unit:.6e}
.ends divider_linear
"""


VARIANTS = {
    "whole": {},
    "linear_divider": {"divider": "xfb vdd vss vout vref unity sense divider_linear"},
    "linear_first_stage": {"core": "xcore vdd vss vip inn x vbp vbpc vbnc vbn trim5 trim4 trim3 trim2 trim1 trim0 core_linear"},
    "linear_output_stage": {"output": "xout vdd vss x vout vbo out_linear"},
    "output_stage_alone": {"core": "xcore vdd vss vip inn x vbp vbpc vbnc vbn trim5 trim4 trim3 trim2 trim1 trim0 core_linear",
                           "divider": "xfb vdd vss vout vref unity sense divider_linear"},
}


def variant_deck(env, header, name, params):
    swaps = VARIANTS[name]
    top = decks.top_level(**swaps)
    stand_ins = linear_core(params) + linear_output(params) + linear_divider(params)
    text = (decks.ROOT / "benches" / "thd.sp").read_text()
    text = text.replace(".include dut.spice", top + stand_ins + decks.fixture())
    text = text.replace(".include pins.spice", f".include {decks.PINS}")
    text = text.replace("thd_wave.txt", f"{name}_wave.txt")
    body = "\n".join(text.splitlines()[1:])
    return f"rinola thd, {name.replace('_', ' ')}\n{header}\n.include {env['SIGNOFF_NETLIST']}\n{body}\n"


def harmonics(folder, name):
    live, _ = thd_bench.figures(folder / f"{name}_wave.txt")
    if not live:
        raise fit.FitError(f"{name} is not alive")
    time, vout = thd.load_wrdata(folder / f"{name}_wave.txt")[0]
    phasors = thd.spectrum(time, vout, thd_bench.F0, thd_bench.PERIODS)
    # harmonics against the fundamental, each turned by k times the fundamental's phase
    turn = np.exp(-1j * np.angle(phasors[1]))
    return {k: phasors[k] / abs(phasors[1]) * turn ** k for k in (2, 3)}


def db(value):
    return 20 * np.log10(max(abs(value), np.finfo(float).tiny))


def main():
    env = os.environ
    folder = Path(env.get("SIGNOFF_DIR", "."))
    vref = float(env.get("SIGNOFF_VREF", 1.5))
    header = decks.header(env["SIGNOFF_HEADER"])

    rest = blocks.closed_loop(env, folder)
    vx = rest["rest_vx"]
    with ThreadPoolExecutor(PARALLEL) as pool:
        core_log = pool.submit(decks.run, folder, "core", blocks.first_stage_deck(env, rest))
        out_log = pool.submit(decks.run, folder, "out", blocks.output_stage_deck(env, rest))
        divider_log = pool.submit(decks.run, folder, "divider", blocks.divider_deck(env))
        core = decks.figures(core_log.result(), ["core_cx", "core_cin", "core_lag_10meg_deg"])
        out = decks.figures(out_log.result(), ["out_cx", "out_cxo", "out_rz", "out_cout"])
        divider_log.result()

    params = {}
    params.update(fit.first_stage(folder, vx)[0])
    params.update(fit.output_stage(folder, vx, vref)[0])
    params.update(fit.divider(folder, vref)[0])
    params.update(fit.capacitances(core, out, fit.wire_loads()))
    params.update(fit.stage_pole(core))
    params["core_cx"] = core["core_cx"]
    params["cgs"] = out["out_cx"] - out["out_cxo"]
    params["co_stage"] = out["out_cout"] - out["out_cxo"]

    with ThreadPoolExecutor(PARALLEL) as pool:
        futures = {name: pool.submit(decks.run, folder, name, variant_deck(env, header, name, params))
                   for name in VARIANTS}
        for future in futures.values():
            future.result()
    results = {name: harmonics(folder, name) for name in VARIANTS}

    whole = results["whole"]
    print("run                     HD2 dBc   phase   HD3 dBc   phase")
    for name, result in results.items():
        print(f"{name:22s} {db(result[2]):8.2f} {np.degrees(np.angle(result[2])):7.1f} "
              f"{db(result[3]):8.2f} {np.degrees(np.angle(result[3])):7.1f}")
    print("share of each block (whole minus the run without it)")
    shares = {"divider": "linear_divider", "first_stage": "linear_first_stage",
              "output_stage": "linear_output_stage"}
    for block, name in shares.items():
        for k in (2, 3):
            print(f"{block}_hd{k}_dbc = {db(whole[k] - results[name][k]):.2f}")
    for k in (2, 3):
        print(f"whole_hd{k}_dbc = {db(whole[k]):.2f}")
        print(f"output_stage_alone_hd{k}_dbc = {db(results['output_stage_alone'][k]):.2f}")
        print(f"all_linear_residue_hd{k}_dbc = "
              f"{db(sum(results[name][k] for name in shares.values()) - 2 * whole[k]):.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (decks.SimulationError, fit.FitError, thd.MeasureError, KeyError, OSError) as error:
        print(f"distortion split failed: {error}", file=sys.stderr)
        sys.exit(1)
