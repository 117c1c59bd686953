"""Where the transistors' distortion comes from: the thd run again with one block at a time
replaced by a linear stand-in of the same small-signal values, fitted in the same run.
The harmonics are phasors, so the difference from the whole circuit is the removed block's share."""

import os
import re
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


def divider_variant(suffix, drop=(), add=(), bars=None):
    """fb_divider under its own name with some devices taken out, some added, and its rhigh
    bars as plain resistors of the given value if bars is set."""
    lines, dropped = [], set()
    for line in decks.DIVIDER.read_text().splitlines():
        words = line.split()
        device = words[0].lower() if words else ""
        if device in drop:
            dropped.add(device)
            continue
        if bars is not None and re.fullmatch(r"x(rf|rg)\d+", device):
            line = f"r{device[1:]} {words[1]} {words[2]} {bars:.6e}"
        if device == ".ends":
            lines.extend(add)
        lines.append(line)
    if dropped != set(drop):
        raise decks.SimulationError(f"fb_divider lacks {', '.join(sorted(set(drop) - dropped))}")
    text = "\n".join(lines) + "\n"
    return re.sub(r"\bfb_divider\b", f"fb_divider_{suffix}", text)


def divider_line(suffix):
    return f"xfb vdd vss vout vref unity sense fb_divider_{suffix}"


GATES = ("xsfn", "xsfp", "xson", "xsop")

VARIANTS = {
    "whole": {},
    "linear_divider": {"divider": "xfb vdd vss vout vref unity sense divider_linear"},
    "linear_first_stage": {"core": "xcore vdd vss vip inn x vbp vbpc vbnc vbn trim5 trim4 trim3 trim2 trim1 trim0 core_linear"},
    "linear_output_stage": {"output": "xout vdd vss x vout vbo out_linear"},
    "output_stage_alone": {"core": "xcore vdd vss vip inn x vbp vbpc vbnc vbn trim5 trim4 trim3 trim2 trim1 trim0 core_linear",
                           "divider": "xfb vdd vss vout vref unity sense divider_linear"},

    # parts of fb_divider
    "gate_short": {"divider": divider_line("gate_short")},
    "tap_gate_short": {"divider": divider_line("tap_gate_short")},
    "tap_gate_shunted": {"divider": divider_line("tap_gate_shunted")},
    "no_out_gate": {"divider": divider_line("no_out_gate")},
    "no_cf": {"divider": divider_line("no_cf")},
    "plain_bars": {"divider": divider_line("plain_bars")},

    # the whole circuit at half the time step, for the simulator's share
    "whole_step_5n": {"step": "5n"},
}


def divider_variants(params):
    """The copies of fb_divider that split the divider's share. A shunted gate keeps its own
    charge on the tap but has an ideal short across, so it shows the on-resistance alone."""
    unit = params["rdiv"] / 16
    return (divider_variant("gate_short", drop=GATES, add=["vgate sense fb 0"])
            + divider_variant("tap_gate_short", drop=GATES[:2], add=["vgate sense fb 0"])
            + divider_variant("no_out_gate", drop=GATES[2:])
            + divider_variant("tap_gate_shunted", add=["vgate sense fb 0"])
            + divider_variant("no_cf", drop=("xcf",))
            + divider_variant("plain_bars", bars=unit))


def variant_deck(env, header, name, params):
    swaps = dict(VARIANTS[name])
    step = swaps.pop("step", "10n")
    top = decks.top_level(**swaps)
    stand_ins = linear_core(params) + linear_output(params) + linear_divider(params) + divider_variants(params)
    text = (decks.ROOT / "benches" / "thd.sp").read_text()
    text = text.replace(".include dut.spice", top + stand_ins + decks.fixture())
    text = text.replace(".include pins.spice", f".include {decks.PINS}")
    text = text.replace("thd_wave.txt", f"{name}_wave.txt")
    text, count = re.subn(r"(?m)^tran 10n (\S+) 0 10n uic$", rf"tran {step} \1 0 {step} uic", text)
    if count != 1:
        raise decks.SimulationError(f"thd.sp has {count} tran lines of the expected form")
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
    print("share of each part of fb_divider (whole minus the run without it)")
    parts = {"gates": "gate_short", "tap_gate": "tap_gate_short", "tap_gate_resistance": "tap_gate_shunted",
             "out_gate": "no_out_gate", "cf": "no_cf", "bars": "plain_bars"}
    for part, name in parts.items():
        for k in (2, 3):
            print(f"divider_{part}_hd{k}_dbc = {db(whole[k] - results[name][k]):.2f}")
    for k in (2, 3):
        print(f"step_halved_change_hd{k}_dbc = {db(whole[k] - results['whole_step_5n'][k]):.2f}")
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
