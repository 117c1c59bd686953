import json
import math
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from sizing import fit as fitting
from sizing.roles import CC_UNITS, FIXED, INSTANCES, LEAF_WIRING, WIRE_LOADS, wire_sum
from sizing.gp import GPError, Problem, equal, greater_equal, less_equal, monomial, variable
from sizing.devices import (BOLTZMANN, Corner, Device, evaluate, gm_id_lookup, nmos_mirror_gain, resistor_length,
                            round_grid, sizes_entry, table_factor, triode_size, use_passives, vgs_lookup)
from sizing.sweep import CORNERS, TABLES, load_passives, load_table

ROOT = Path(__file__).resolve().parent.parent
SIZES = ROOT / "sizing" / "sizes.json"
COMMAND = "python3 -m sizing.design"

KIRCHHOFF_TOLERANCE = 0.01

# targets, at every corner unless a corner is named
GAIN_DB = 95.0
UNITY_HZ = 12e6
# the program read f_u 12.00 MHz where the transistors gave 11.07 at ss_cold and 10.78 at the
# ss, 3.0 V, 85 C crossing, so the constraint carries that error to land 12 MHz at both
UNITY_ERROR = 12.00 / 10.78
POLE_RATIO = 4.0
POLE_RATIO_LOW_OUTPUT = 2.5
# rz puts the miller zero at this multiple of f_u, below p2, as a lead for the unity-mode loop,
# whose 1 kohm source into the pair's input capacitance costs about 11 deg at ff_hot
ZERO_OVER_UNITY = 3.0
PHASE_MARGIN_DEG = 62.0
NOISE_10K = 18e-9
FLICKER_1HZ = 0.75e-6
# where the 1 Hz goal can't be met, the 1 Hz flicker is minimised within this supply, which
# keeps the measured current (about 6 % above the program's) clear of the 900 uA limit
SUPPLY_CAP = 800.0
OFFSET_SIGMA = 0.7e-3
GM_DRIFT = 0.01
COMMON_MODE_SWING = 0.25
TRIM_SPAN = 12e-3
TRIM_UNITS = 63
# halving this bought the unity-mode loop 1.1 deg at ff_hot but cost 1.8 dB of thd at tt, which
# took model_thd past its limit, so the gates stay at 1 kohm
GATE_RON = 1000.0

# circuit around the amplifier
LOAD_RESISTANCE = 10e3
DIVIDER_TOP, DIVIDER_BOTTOM = 30e3, 10e3
LOAD_CAPACITANCE_FF = 10000.0
VREF = 1.5
VIP_MAX, VIP_MIN = 1.75, 1.25
VOUT_MAX, VOUT_MIN = 2.5, 0.5
SATURATION_MARGIN = 0.05
INPUT_CAPACITANCE_FF = 4000.0

# mismatch per device, mV um
PELGROM_P, PELGROM_N = 4.5, 7.0

# bias core: pmos beta multiplier, the K device in its own well with R_S at its source,
# equal nmos below, plus the out_stage contract diode
BIAS_K = 4
I_REF = 5.0
BIAS_LENGTH = 2.0
BIAS_GM_ID = 9.0
BIAS_N_LENGTH = 4.0
BIAS_N_DENSITY = 0.5
BRANCH_SHARE = 0.5
RS_UNITS = 4
RS_WIDTH = 2.0
CONTRACT_DIODE = dict(w=10.0, l=1.0, ng=2, current=20.0)
STARTUP_PULLUP_UA = 0.33

# source degeneration in rppd of the folding sinks and the mirror, volts across each at tt.
# it cuts their flicker current by 1 + gm R, which the noise terms bound from above by 1/R
SINK_DEGENERATION = 0.2
MIRROR_DEGENERATION = 0.1
DEGENERATION_WIDTH = {"sink": 4.0, "mirror": 2.0, "bias_n": 1.0}

# tail current window, held within half of its design value at every corner
TAIL_WINDOW = (80.0, 240.0)
TAIL_WINDOW_MARGIN = 1.05

# avalanche at the nmos cascode's drain caps the first stage above this vds, seen at ff_hot
NCAS_VDS_MAX = 2.3
FOLD_POLE_RATIO = 5.0
# the mirror carries half the signal, so its pole comes with a zero at twice its frequency and
# costs at 4 f_u about the phase that a real pole costs at 8 f_u
MIRROR_POLE_RATIO = 4.0

# wiring of the drawn core on fa, x and md, fF, from its extraction (signoff extract, first
# drawn core); the schematic carries no wire loads for it
CORE_WIRE_FOLD = 280.0
CORE_WIRE_X = 16.0
CORE_WIRE_MIRROR = 20.0
WIRE_FOLD = CORE_WIRE_FOLD
WIRE_X = CORE_WIRE_X + LEAF_WIRING["out_stage"]["x"] + wire_sum("rinola", "xcw_x")
WIRE_MIRROR = CORE_WIRE_MIRROR
# cc's bottom plates (74 fF by hand) are left out of the output load. They are 0.7 % of
# it, and with them the program lands on another grid point that would resize the drawn core
WIRE_OUT = LEAF_WIRING["out_stage"]["out"] + wire_sum("rinola", "xcw_vout")

RZ_WIDTH = 4.0
# the kit's largest mim device (rule mim.g) and the largest value its pcell draws
MIM_AREA_MAX = 5625.0
MIM_CAP_MAX_FF = 8000.0
DIVIDER_UNIT = 10e3
# four equal segments a unit, so that R_F is twelve and R_G four straight bars in one
# common-centroid row
DIVIDER_SEGMENTS = 4
DIVIDER_BARS = (DIVIDER_TOP + DIVIDER_BOTTOM) / DIVIDER_UNIT * DIVIDER_SEGMENTS
# rhigh mismatch in the kit's r3_cmc model: rsh 5 %um over sqrt(W L), W and L 0.01 um a device
RHIGH_SHEET_SIGMA = 0.05
RHIGH_WIDTH_SIGMA = 0.01
RHIGH_LENGTH_SIGMA = 0.01
GAIN_SIGMA = 0.0015
TRIODE_LENGTH = 4.0
TRIODE_MIN_WIDTH = 1.0
GATE_LENGTH = 0.5
GATE_FINGER = 5.0

# grids of the node voltages and the load share of the driver current
FOLD_VOLTAGES = (0.60, 0.70, 0.80)
MIRROR_VOLTAGES = (0.30, 0.35, 0.40)
LOAD_SHARES = (0.20, 0.25, 0.30, 0.35, 0.40, 0.45, 0.50)
REFINE_ROUNDS = 4

AREA_WEIGHT = 1e-4

# finger counts that the layout's patterns need: the pair's four rows of abba over baab in
# 2-finger groups take a multiple of eight, every interdigitated pair an even count
FINGER_MULTIPLE = {"pair": 8, "sink": 2, "ncas": 2, "pcas": 2, "mirror": 2}
LENGTH_RANGE = (0.5, 4.0)
WIDTH_RANGE = (0.5, 2000.0)
GM_ID_RANGE = (7.0, 18.0)


class CurrentSumError(RuntimeError):
    pass


def check_current_sums(nodes, tolerance=KIRCHHOFF_TOLERANCE):
    """nodes maps a node name to (currents in, currents out); raise if any sum is off."""
    report = []
    for name, (entering, leaving) in nodes.items():
        total_in = float(sum(entering))
        total_out = float(sum(leaving))
        scale = max(abs(total_in), abs(total_out))
        if scale <= 0:
            raise CurrentSumError(f"node {name} carries no current")
        error = (total_in - total_out) / scale
        report.append((name, total_in, total_out, error))
    bad = [r for r in report if abs(r[3]) > tolerance]
    if bad:
        text = ", ".join(f"{n} ({100 * e:+.2f} %)" for n, _, _, e in bad)
        raise CurrentSumError(f"current sums off by more than {100 * tolerance:g} %: {text}")
    return report


def load_share_search(solve, shares=LOAD_SHARES, rounds=REFINE_ROUNDS):
    """Solve at each load share, then refine around the best; solve returns (cost, result) or None."""
    tried = {}

    def attempt(share):
        if share not in tried:
            tried[share] = solve(share)
        return tried[share]

    grid = sorted(shares)
    for share in grid:
        attempt(share)
    step = (grid[-1] - grid[0]) / max(len(grid) - 1, 1)
    for _ in range(rounds):
        feasible = [(r[0], s) for s, r in tried.items() if r is not None]
        if not feasible:
            break
        best = min(feasible)[1]
        step /= 2
        for share in (best - step, best + step):
            if 0 < share < 1:
                attempt(share)
    feasible = [(r[0], s, r[1]) for s, r in tried.items() if r is not None]
    if not feasible:
        raise GPError("no load share gave a feasible program")
    cost, share, result = min(feasible, key=lambda item: item[0])
    return share, result, len(tried)


# bias core solved on the tables

def bias_core(tables, nmos_tables):
    """pmos tables by corner; the diode and the K device both sit at VSB = 0, the K device at a high VSD"""
    pmos_tt = tables["tt"]
    density = gm_id_lookup(pmos_tt, BIAS_LENGTH, BIAS_GM_ID)
    width = round_grid(I_REF / density)
    diode_tt = vgs_lookup(pmos_tt, BIAS_LENGTH, 0.7)
    k_device_tt = vgs_lookup(pmos_tt, BIAS_LENGTH, 2.0)
    gain_tt = nmos_mirror_gain(nmos_tables["tt"], BIAS_N_DENSITY, BIAS_N_LENGTH)
    k_current = I_REF / gain_tt
    resistance = (diode_tt(I_REF / width, 0.0) - k_device_tt(k_current / (BIAS_K * width), 0.0)) / k_current
    currents = {}
    for corner, table in tables.items():
        diode = vgs_lookup(table, BIAS_LENGTH, 0.7)
        k_device = vgs_lookup(table, BIAS_LENGTH, 2.0)
        gain = nmos_mirror_gain(nmos_tables[corner], BIAS_N_DENSITY, BIAS_N_LENGTH)
        r = resistance * table_factor(corner)

        def balance(current):
            return diode(gain * current / width, 0.0) - k_device(current / (BIAS_K * width), 0.0) - current * r
        currents[corner] = gain * brentq(balance, 0.3 * I_REF, 3.0 * I_REF, xtol=1e-9)
    return dict(width=width, length=BIAS_LENGTH, resistance_megohm=resistance,
                vgs=diode_tt(I_REF / width, 0.0), currents=currents)


# the program

ROLES = {
    "pair": "pmos", "tail": "pmos", "sink": "nmos", "ncas": "nmos", "pcas": "pmos",
    "mirror": "pmos", "driver": "pmos", "osink": "nmos", "bias_n": "nmos", "dac_unit": "pmos",
}


def build(corners, fold, mirror_drop, share, bias, flicker_goal=True):
    w = {r: variable(f"w_{r}") for r in ROLES}
    l = {r: variable(f"l_{r}") for r in ROLES}
    i_pair, i_cas, i_sink = variable("i_pair"), variable("i_cas"), variable("i_sink")
    i_unit, i_driver, i_osink = variable("i_unit"), variable("i_driver"), variable("i_osink")
    cc, w_gate = variable("cc"), variable("w_gate")
    w_bar, l_bar, c_feedback = variable("w_bar"), variable("l_bar"), variable("c_feedback")
    load_rest = VREF / LOAD_RESISTANCE * 1e6
    w["bias_p"], l["bias_p"] = monomial(bias["width"]), monomial(bias["length"])
    l["bias_n"] = monomial(BIAS_N_LENGTH)

    constraints = [
        # the driver current is the variable, tied to the load and the sink by this share
        equal("driver load share", load_rest, share * i_driver),
        equal("sink share", i_osink, (1 - share) * i_driver),
        # out_stage sink mirrors the contract diode, so its density and length are fixed
        equal("osink contract", w["osink"], i_osink * (CONTRACT_DIODE["w"] / CONTRACT_DIODE["current"])),
        equal("osink length", l["osink"], CONTRACT_DIODE["l"]),
        greater_equal("fold sum", i_sink, i_pair + i_cas + (TRIM_UNITS / 2) * i_unit),
        less_equal("trim within branch", TRIM_UNITS * i_unit, i_cas),
        # tail and sinks are ratioed copies of the vbp and vbn diodes
        equal("tail mirrors bias_p", w["tail"], w["bias_p"] * (2 / I_REF) * i_pair),
        equal("tail and bias_p length", l["tail"], l["bias_p"]),
        equal("sink mirrors bias_n", w["sink"], w["bias_n"] * (1 / I_REF) * i_sink),
        equal("sink and bias_n length", l["sink"], l["bias_n"]),
        # the tail stays within half of its design value over the corners
        less_equal("tail window high", 2 * corners["ff_hot"].current * i_pair, TAIL_WINDOW[1] / TAIL_WINDOW_MARGIN),
        greater_equal("tail window low", 2 * corners["ss_cold"].current * i_pair,
                      TAIL_WINDOW[0] * TAIL_WINDOW_MARGIN),
    ]

    devices = {}
    for name, corner in corners.items():
        k = corner.current
        vdd = corner.vdd
        vsg_pair_guess = 0.85
        d = {
            "pair": Device(corner, "pmos", k * i_pair, w["pair"], l["pair"], VREF + vsg_pair_guess - fold),
            "tail": Device(corner, "pmos", 2 * k * i_pair, w["tail"], l["tail"], vdd - VREF - vsg_pair_guess),
            "tail_low": Device(corner, "pmos", 2 * k * i_pair, w["tail"], l["tail"],
                               max(vdd - VIP_MAX - 0.95, 0.25)),
            "sink": Device(corner, "nmos", k * i_sink, w["sink"], l["sink"],
                           fold - SINK_DEGENERATION * k * corner.rppd),
            "ncas": Device(corner, "nmos", k * i_cas, w["ncas"], l["ncas"], min(vdd - 0.9 - fold, NCAS_VDS_MAX),
                           cascode=True),
            "pcas": Device(corner, "pmos", k * i_cas, w["pcas"], l["pcas"], 0.9 - mirror_drop, cascode=True),
            "mirror": Device(corner, "pmos", k * i_cas, w["mirror"], l["mirror"], mirror_drop),
            # driver and sink currents as monomials of the driver current at this share
            "driver": Device(corner, "pmos", (k * (1 - share) + share) * i_driver, w["driver"], l["driver"],
                             vdd - VREF),
            "driver_low": Device(corner, "pmos", (k * (1 - share) + share * load_low() / load_rest) * i_driver,
                                 w["driver"], l["driver"], vdd - VOUT_MIN),
            "driver_high": Device(corner, "pmos", (k * (1 - share) + share * load_high() / load_rest) * i_driver,
                                  w["driver"], l["driver"], vdd - VOUT_MAX),
            "osink": Device(corner, "nmos", k * (1 - share) * i_driver, w["osink"], l["osink"], VREF),
            "osink_low": Device(corner, "nmos", k * (1 - share) * i_driver, w["osink"], l["osink"], VOUT_MIN),
            "bias_p": Device(corner, "pmos", k * I_REF * monomial(1.0), w["bias_p"], l["bias_p"], 0.8),
            "bias_n": Device(corner, "nmos", k * I_REF * monomial(1.0), w["bias_n"], l["bias_n"], 0.7),
            "dac_unit": Device(corner, "pmos", k * i_unit, w["dac_unit"], l["dac_unit"], vdd - fold - 0.2),
        }
        devices[name] = d
        constraints += corner_constraints(name, corner, d, cc, fold, mirror_drop, flicker_goal)

    tt = devices["tt"]
    constraints += [
        # the dac unit is shorter than a ratioed copy would be, so it mirrors by gate voltage at tt
        equal("dac unit mirrors bias_p", tt["dac_unit"].vgs(), tt["bias_p"].vgs()),
        equal("trim step", i_unit, tt["pair"].gm() * (TRIM_SPAN / TRIM_UNITS)),
        greater_equal("dac unit L", l["dac_unit"], l["bias_p"]),
        less_equal("input capacitance", tt["pair"].cgg(), INPUT_CAPACITANCE_FF),
        # offset before trim, tt, in mV^2
        less_equal("offset sigma", 2 * PELGROM_P ** 2 / (w["pair"] * l["pair"])
                   + 2 * PELGROM_N ** 2 * (tt["sink"].gm() / tt["pair"].gm()) ** 2 / (w["sink"] * l["sink"])
                   + 2 * PELGROM_P ** 2 * (tt["mirror"].gm() / tt["pair"].gm()) ** 2 / (w["mirror"] * l["mirror"]),
                   (OFFSET_SIGMA * 1e3) ** 2),
        # transmission gate at ss_cold, equal n and p widths
        less_equal("gate on-resistance", corners["ss_cold"].gate_ron_w10 * 10.0 / w_gate, GATE_RON),
        # divider bars: their ratio's spread, and C_F across R_F on the tap's pole at ss_cold,
        # where rhigh at wcs and cold gives the largest divider resistance
        equal("divider bar squares", l_bar / w_bar, DIVIDER_UNIT / DIVIDER_SEGMENTS / corners["tt"].rhigh_square),
        less_equal("gain sigma", gain_variance(w_bar, l_bar), GAIN_SIGMA ** 2),
        greater_equal("C_F on the tap pole", (DIVIDER_TOP / DIVIDER_BOTTOM) * corners["ss_cold"].cmim * c_feedback,
                      tap_capacitance(corners["ss_cold"], devices["ss_cold"]["pair"], w_gate, w_bar, l_bar)),
    ]

    supply = 2 * i_pair + 2 * i_cas + TRIM_UNITS * i_unit + i_driver + bias_supply()
    # a small area term picks the smallest devices where the objective does not care
    area = sum((w[r] * l[r] for r in ROLES), monomial(0.5, w_gate=1))
    area += DIVIDER_BARS * w_bar * l_bar + c_feedback / corners["tt"].cmim_density
    bounds = {f"w_{r}": WIDTH_RANGE for r in ROLES}
    bounds.update({f"l_{r}": LENGTH_RANGE for r in ROLES})
    bounds.update(i_pair=(1.0, 1000.0), i_cas=(1.0, 1000.0), i_sink=(1.0, 2000.0), i_unit=(0.01, 10.0),
                  i_driver=(10.0, 5000.0), i_osink=(1.0, 5000.0), cc=(100.0, 1e5), w_gate=WIDTH_RANGE,
                  w_bar=(0.5, 100.0), l_bar=(0.5, 500.0), c_feedback=(10.0, 1e4))
    if flicker_goal == "budget":
        constraints.append(less_equal("supply cap", supply, SUPPLY_CAP))
        _, flicker = noise_terms(corners["tt"], tt["pair"], tt["sink"], tt["mirror"])
        problem = Problem(1e12 * flicker(1.0) + 0.1 * AREA_WEIGHT * area, constraints, bounds)
    else:
        problem = Problem(supply + AREA_WEIGHT * area, constraints, bounds)
    problem.supply = supply
    return problem, devices


GUESS = dict(i_pair=80.0, i_cas=40.0, i_sink=130.0, i_unit=0.25, i_driver=450.0, i_osink=300.0, cc=13000.0,
             w_gate=20.0, w_bar=10.0, l_bar=20.0, c_feedback=1000.0,
             w_pair=200.0, l_pair=2.0, w_tail=100.0, l_tail=2.0, w_sink=60.0, l_sink=2.0,
             w_ncas=40.0, l_ncas=1.0, w_pcas=60.0, l_pcas=1.0, w_mirror=60.0, l_mirror=2.0,
             w_driver=200.0, l_driver=0.5, w_osink=150.0, l_osink=1.0, w_bias_n=10.0, l_bias_n=2.0,
             w_dac_unit=1.0, l_dac_unit=4.0)


def gain_variance(w_bar, l_bar):
    """(sigma(G)/G)^2 of 1 + R_F/R_G from independent equal bars: the ratio's relative variance is
    the bar's over the bars in R_F plus over those in R_G, times (R_F/(R_F + R_G))^2"""
    bars_top = DIVIDER_TOP / DIVIDER_UNIT * DIVIDER_SEGMENTS
    bars_bottom = DIVIDER_BOTTOM / DIVIDER_UNIT * DIVIDER_SEGMENTS
    share = (DIVIDER_TOP / (DIVIDER_TOP + DIVIDER_BOTTOM)) ** 2 * (1 / bars_top + 1 / bars_bottom)
    bar = (RHIGH_SHEET_SIGMA ** 2 / (w_bar * l_bar) + RHIGH_WIDTH_SIGMA ** 2 / w_bar ** 2
           + RHIGH_LENGTH_SIGMA ** 2 / l_bar ** 2)
    return share * bar


def tap_capacitance(corner, pair, w_gate, w_bar, l_bar):
    """What loads the tap, fF: the pair's gate through the sense gate (its source follows the inverting
    input by half, its drain sits on the low-impedance fold), both sense gates, the wires at the tap
    and the sense node, and the divider's substrate capacitance. Of a uniform RC line from VOUT the
    whole of R_F's capacitance acts at the tap to first order, because its far end swings four
    times the tap, and a third of R_G's."""
    bars_top = DIVIDER_TOP / DIVIDER_UNIT * DIVIDER_SEGMENTS
    bars_bottom = DIVIDER_BOTTOM / DIVIDER_UNIT * DIVIDER_SEGMENTS
    bar = corner.rhigh_substrate * w_bar * l_bar + corner.rhigh_edge * 2 * (w_bar + l_bar)
    wires = LEAF_WIRING["fb_divider"]["tap"] + LEAF_WIRING["fb_divider"]["sense"] + wire_sum("rinola", "xcw_inn")
    return ((pair.cgg() + pair.cgd()) / 2 + corner.gate_cap_w10 * w_gate / 10.0 + wires
            + (bars_top + bars_bottom / 3) * bar)


def bias_supply():
    """core, vbn, vbo, vbnc and vbpc branches and the start-up pull-up, uA at tt"""
    return (3 + 2 * BRANCH_SHARE) * I_REF + CONTRACT_DIODE["current"] + STARTUP_PULLUP_UA


def load_low():
    return (VOUT_MIN / LOAD_RESISTANCE + (VOUT_MIN - VREF) / (DIVIDER_TOP + DIVIDER_BOTTOM)) * 1e6


def load_high():
    return (VOUT_MAX / LOAD_RESISTANCE + (VOUT_MAX - VREF) / (DIVIDER_TOP + DIVIDER_BOTTOM)) * 1e6


def load_conductance():
    return (1 / LOAD_RESISTANCE + 1 / (DIVIDER_TOP + DIVIDER_BOTTOM)) * 1e6


def node_capacitances(d, cc):
    c_x = d["driver"].cgg() + d["ncas"].cdb() + d["ncas"].cgd() + d["pcas"].cdb() + d["pcas"].cgd() + WIRE_X
    c_load = LOAD_CAPACITANCE_FF + d["driver"].cdb() + d["osink"].cdb() + WIRE_OUT
    c_fold = (d["sink"].cdb() + d["sink"].cgd() + d["pair"].cdb() + d["pair"].cgd() + d["ncas"].cgg()
              + WIRE_FOLD)
    c_mirror = 2 * d["mirror"].cgg() + d["ncas"].cdb() + d["pcas"].cdb() + WIRE_MIRROR
    return c_x, c_load, c_fold, c_mirror


def noise_terms(corner, pair, sink, mirror):
    """Input-referred thermal density and flicker(f) of the first stage, V^2/Hz. A degenerated
    device passes gm / (1 + gm R) of its gate noise, bounded by 1/R for flicker and its drain
    thermal noise by 1/(4 R); the resistor adds 4kT/R."""
    gm1 = pair.gm()
    g_sink = sink.current / (SINK_DEGENERATION * corner.current * corner.rppd)
    g_mirror = mirror.current / (MIRROR_DEGENERATION * corner.current * corner.rppd)
    resistor = 4 * BOLTZMANN * corner.kelvin * 1e6
    thermal = 2 * (pair.thermal() / gm1
                   + (sink.thermal() * g_sink / 4 + resistor * g_sink) / gm1 ** 2
                   + (mirror.thermal() * g_mirror / 4 + resistor * g_mirror) / gm1 ** 2)

    def flicker(frequency):
        return 2 * (pair.flicker(frequency) + (g_sink / gm1) ** 2 * sink.flicker(frequency)
                    + (g_mirror / gm1) ** 2 * mirror.flicker(frequency))

    return thermal, flicker


def corner_constraints(name, corner, d, cc, fold, mirror_drop, flicker_goal):
    out = []
    vdd = corner.vdd
    cc_c = cc * corner.cmim
    gm1 = d["pair"].gm()
    gm2 = d["driver"].gm()

    def tag(text):
        return f"{text} [{name}]"

    # gain
    first = (d["ncas"].gds() * (d["sink"].gds() + d["pair"].gds()) / d["ncas"].gm()
             + d["pcas"].gds() * d["mirror"].gds() / d["pcas"].gm())
    second = load_conductance() + d["driver"].gds() + d["osink"].gds()
    out.append(less_equal(tag("dc gain"), first * second / (gm1 * gm2), 10 ** (-GAIN_DB / 20)))

    # poles and phase
    c_x, c_load, c_fold, c_mirror = node_capacitances(d, cc_c)
    omega_u = gm1 / cc_c
    if name == "ss_cold":
        out.append(less_equal(tag("unity-gain frequency"), 2 * math.pi * UNITY_HZ * UNITY_ERROR * 1e-9 * cc_c / gm1,
                              1.0))
    second_pole = (c_x * c_load + cc_c * (c_x + c_load)) / (gm2 * cc_c)
    out.append(less_equal(tag("p2 over f_u"), POLE_RATIO * omega_u * second_pole, 1.0))
    gm2_low = d["driver_low"].gm()
    out.append(less_equal(tag("p2 over f_u at 0.5 V out"),
                          POLE_RATIO_LOW_OUTPUT * omega_u * (c_x * c_load + cc_c * (c_x + c_load)) / (gm2_low * cc_c),
                          1.0))
    # folding node and mirror poles well above f_u
    out.append(less_equal(tag("fold pole over f_u"), FOLD_POLE_RATIO * omega_u * c_fold / d["ncas"].gm(), 1.0))
    # the degenerated diode's conductance is gm / (1 + gm R), so the pole time constant gains c R
    r_mirror = MIRROR_DEGENERATION * corner.rppd * corner.current / d["mirror"].current
    mirror_time = c_mirror / d["mirror"].gm() + c_mirror * r_mirror
    out.append(less_equal(tag("mirror pole over f_u"), MIRROR_POLE_RATIO * omega_u * mirror_time, 1.0))
    if name == "ff_hot":
        phase = omega_u * (second_pole + c_fold / d["ncas"].gm() + mirror_time / 2)
        out.append(less_equal(tag("phase margin"), phase, math.radians(90 - PHASE_MARGIN_DEG)))

    # noise, V^2/Hz, scaled to nV^2/Hz
    scale = 1e18
    pair, sink, mirror = d["pair"], d["sink"], d["mirror"]
    thermal, flicker = noise_terms(corner, pair, sink, mirror)
    flicker_10k = flicker(1e4)
    divider = divider_noise(corner)
    if name == "ff_hot":
        budget = NOISE_10K ** 2 - divider
        if budget <= 0:
            raise GPError("the divider alone exceeds the noise target")
        out.append(less_equal(tag("noise at 10 kHz"), scale * (thermal + flicker_10k), scale * budget))
    flicker_1 = flicker(1.0)
    if name == "tt" and flicker_goal is True:
        out.append(less_equal(tag("flicker at 1 Hz"), 1e12 * flicker_1, 1e12 * FLICKER_1HZ ** 2))

    # headroom
    out.append(less_equal(tag("input pair and tail headroom"),
                          d["pair"].vgs() + d["tail_low"].vdsat(), vdd - VIP_MAX - SATURATION_MARGIN))
    if name == "ss_cold":
        out.append(less_equal(tag("input pair VSG"), d["pair"].vgs(), vdd - VIP_MAX - 0.30))
    sink_drop = SINK_DEGENERATION * corner.current * corner.rppd
    mirror_drop_r = MIRROR_DEGENERATION * corner.current * corner.rppd
    out.append(less_equal(tag("sink saturation"), d["sink"].vdsat(), fold - sink_drop - SATURATION_MARGIN))
    out.append(less_equal(tag("mirror saturation"), d["mirror"].vdsat(), mirror_drop - SATURATION_MARGIN))
    out.append(less_equal(tag("ncas at X"), d["driver"].vgs() + d["ncas"].vdsat(),
                          vdd - fold - SATURATION_MARGIN))
    out.append(less_equal(tag("pcas at X"), d["pcas"].vdsat() + mirror_drop + mirror_drop_r + SATURATION_MARGIN,
                          d["driver"].vgs()))
    out.append(less_equal(tag("pcas at mirror input"), d["pcas"].vdsat() + mirror_drop + SATURATION_MARGIN,
                          d["mirror"].vgs()))
    out.append(greater_equal(tag("X low limit"), d["driver"].vgs(), 0.6))
    if vdd - fold > NCAS_VDS_MAX:
        out.append(greater_equal(tag("ncas VDS below avalanche"), d["driver"].vgs(), vdd - fold - NCAS_VDS_MAX))
    out.append(less_equal(tag("X high limit"), d["driver"].vgs(), vdd - 0.6))
    out.append(less_equal(tag("driver saturation at 2.5 V"), d["driver_high"].vdsat(),
                          0.35 if name == "ss_cold" else vdd - VOUT_MAX - 0.15))
    out.append(less_equal(tag("osink saturation at 0.5 V"), d["osink_low"].vdsat(), 0.30))

    # gm1 drift over the common mode: tail output conductance and the pair's own drain term
    alpha = 1 + corner.fit(d["pair"].region, "gm_id").exponents[0][0]
    drain = abs(corner.fit(d["pair"].region, "gm_id").exponents[0][2]) * COMMON_MODE_SWING / d["pair"].vds
    if drain >= GM_DRIFT:
        raise GPError(f"pair drain term alone moves gm1 by {100 * drain:.2f} % at {name}")
    out.append(less_equal(tag("gm1 drift over common mode"),
                          alpha * COMMON_MODE_SWING * d["tail_low"].model("gds_id"), GM_DRIFT - drain))

    # stay inside the fitted region
    for role in ("pair", "tail", "sink", "ncas", "pcas", "mirror", "driver", "osink", "dac_unit", "bias_n"):
        out.append(greater_equal(tag(f"{role} gm/ID min"), d[role].gm_id(), GM_ID_RANGE[0]))
        out.append(less_equal(tag(f"{role} gm/ID max"), d[role].gm_id(), GM_ID_RANGE[1]))
    return out


def divider_noise(corner):
    parallel = DIVIDER_TOP * DIVIDER_BOTTOM / (DIVIDER_TOP + DIVIDER_BOTTOM) * corner.rhigh
    return 4 * BOLTZMANN * corner.kelvin * parallel


# evaluation at the optimum

def predictions(corners, devices, values, bias):
    result = {}
    for name, corner in corners.items():
        d = devices[name]
        cc = values["cc"] * corner.cmim
        e = {r: {q: evaluate(getattr(d[r], q)(), values) for q in ("gm", "gds", "cgg", "cgd", "cdb", "vgs", "vdsat")}
             for r in ("pair", "tail", "sink", "ncas", "pcas", "mirror", "driver", "osink", "dac_unit")}
        for r in e:
            e[r]["current_ua"] = evaluate(d[r].current, values)
        gm1, gm2 = e["pair"]["gm"], e["driver"]["gm"]
        c_x, c_load, c_fold, c_mirror = (evaluate(c, values) for c in node_capacitances(d, cc))
        rout1 = 1 / (e["ncas"]["gds"] * (e["sink"]["gds"] + e["pair"]["gds"]) / e["ncas"]["gm"]
                     + e["pcas"]["gds"] * e["mirror"]["gds"] / e["pcas"]["gm"])
        second = load_conductance() + e["driver"]["gds"] + e["osink"]["gds"]
        gain = gm1 * rout1 * gm2 / second
        f_u = gm1 * 1e-6 / (2 * math.pi * cc * 1e-15)
        p2 = gm2 * 1e-6 * cc / (c_x * c_load + cc * (c_x + c_load)) / 1e-15 / (2 * math.pi)
        p_fold = e["ncas"]["gm"] * 1e-6 / (c_fold * 1e-15) / (2 * math.pi)
        r_mirror = MIRROR_DEGENERATION * corner.rppd / values["i_cas"] * 1e6
        r_sink = SINK_DEGENERATION * corner.rppd / values["i_sink"] * 1e6
        g_mirror = e["mirror"]["gm"] * 1e-6 / (1 + e["mirror"]["gm"] * 1e-6 * r_mirror)
        g_sink = e["sink"]["gm"] * 1e-6 / (1 + e["sink"]["gm"] * 1e-6 * r_sink)
        p_mirror = g_mirror / (c_mirror * 1e-15) / (2 * math.pi)
        phase = 90 - math.degrees(math.atan(f_u / p2) + math.atan(f_u / p_fold)
                                  + math.atan(f_u / p_mirror) - math.atan(f_u / (2 * p_mirror)))
        # exact degeneration here, where the program only bounds it
        pair, sink, mirror = d["pair"], d["sink"], d["mirror"]
        kt = 4 * BOLTZMANN * corner.kelvin
        gamma = {r: evaluate(d[r].thermal(), values) / (kt * 1e6) for r in ("pair", "sink", "mirror")}
        g1 = gm1 * 1e-6

        def degenerated(role, g, r):
            gm = e[role]["gm"] * 1e-6
            return gamma[role] * gm * (g / gm) ** 2 + (g * r) ** 2 / r

        thermal = 2 * kt * (gamma["pair"] / g1 + (degenerated("sink", g_sink, r_sink)
                                                  + degenerated("mirror", g_mirror, r_mirror)) / g1 ** 2)

        def flicker(f):
            return 2 * (evaluate(pair.flicker(f), values) + (g_sink / g1) ** 2 * evaluate(sink.flicker(f), values)
                        + (g_mirror / g1) ** 2 * evaluate(mirror.flicker(f), values))
        divider = divider_noise(corner)
        rz = (1 + (c_x + c_load) / cc + c_x * c_load / cc ** 2) / (gm2 * 1e-6)
        result[name] = dict(
            devices=e, gm1_us=gm1, gm2_us=gm2, rout1_mohm=rout1, gain_db=20 * math.log10(gain),
            first_stage_db=20 * math.log10(gm1 * rout1), f_u_mhz=f_u / 1e6, p2_mhz=p2 / 1e6,
            p2_over_f_u=p2 / f_u, fold_pole_mhz=p_fold / 1e6, mirror_pole_mhz=p_mirror / 1e6,
            sink_gm_r=e["sink"]["gm"] * 1e-6 * r_sink, mirror_gm_r=e["mirror"]["gm"] * 1e-6 * r_mirror,
            phase_margin_estimate_deg=phase, c_x_ff=c_x, c_load_ff=c_load, cc_ff=cc,
            rz_for_zero_on_p2_ohm=rz,
            noise_10k_nv=math.sqrt(thermal + flicker(1e4) + divider) * 1e9,
            noise_transistors_10k_nv=math.sqrt(thermal + flicker(1e4)) * 1e9,
            noise_divider_nv=math.sqrt(divider) * 1e9,
            flicker_1hz_uv=math.sqrt(flicker(1.0)) * 1e6,
            bias_core_ua=bias["currents"][name],
            gate_ron_ohm=corner.gate_ron_w10 * 10.0 / values["w_gate"],
            **feedback_figures(corner, d, values),
        )
    tt = result["tt"]["devices"]
    sigma = math.sqrt(2 * PELGROM_P ** 2 / (values["w_pair"] * values["l_pair"])
                      + 2 * PELGROM_N ** 2 * (tt["sink"]["gm"] / tt["pair"]["gm"]) ** 2
                      / (values["w_sink"] * values["l_sink"])
                      + 2 * PELGROM_P ** 2 * (tt["mirror"]["gm"] / tt["pair"]["gm"]) ** 2
                      / (values["w_mirror"] * values["l_mirror"]))
    return result, sigma


def feedback_figures(corner, d, values):
    """The tap's load and the feedback pole that it makes without C_F, through the divider's
    Thevenin resistance and the sense gate"""
    tap = evaluate(tap_capacitance(corner, d["pair"], variable("w_gate"), variable("w_bar"), variable("l_bar")),
                   values)
    thevenin = DIVIDER_TOP * DIVIDER_BOTTOM / (DIVIDER_TOP + DIVIDER_BOTTOM) * corner.rhigh
    gate = corner.gate_ron_w10 * 10.0 / values["w_gate"]
    c_feedback = values["c_feedback"] * corner.cmim
    return dict(tap_capacitance_ff=tap, feedback_cap_ff=c_feedback,
                feedback_pole_mhz=1 / (2 * math.pi * (thevenin + gate) * tap * 1e-15) / 1e6,
                feedback_zero_mhz=1 / (2 * math.pi * DIVIDER_TOP * corner.rhigh * c_feedback * 1e-15) / 1e6)


def current_nodes(values, corners):
    load_rest = VREF / LOAD_RESISTANCE * 1e6
    nodes = {}
    for name, corner in corners.items():
        k = corner.current
        nodes[f"FA {name}"] = ([k * values["i_sink"]],
                               [k * values["i_pair"], k * values["i_cas"], k * TRIM_UNITS / 2 * values["i_unit"]])
        nodes[f"FB {name}"] = nodes[f"FA {name}"]
        nodes[f"tail {name}"] = ([2 * k * values["i_pair"]], [k * values["i_pair"], k * values["i_pair"]])
        nodes[f"VOUT {name}"] = ([k * values["i_osink"] + load_rest], [k * values["i_osink"], load_rest])
    nodes["VOUT driver tt"] = ([values["i_driver"]], [values["i_osink"], load_rest])
    return nodes


def fit_errors_at_optimum(corners, devices, values, tables):
    """relative error of each fit against the nearest table point at the device's own bias"""
    rows = []
    for name in corners:
        d = devices[name]
        for role in ("pair", "tail", "sink", "ncas", "pcas", "mirror", "driver", "osink"):
            device = d[role]
            region = fitting.REGIONS[device.region]
            table = tables[(device.kind, name)]
            length = values[f"l_{role}"]
            current = evaluate(device.current, values)
            density = current / values[f"w_{role}"]
            lengths = np.array(sorted(set(table["l"])))
            vdss = np.array(sorted(set(table["vds"])))
            near_l = lengths[np.argmin(np.abs(np.log(lengths / length)))]
            near_v = vdss[np.argmin(np.abs(vdss - device.vds))]
            mask = (table["l"] == near_l) & (table["vds"] == near_v) & (np.abs(table["vsb"] - region["vsb"]) < 1e-9)
            order = np.argsort(table["id_w"][mask])
            log_j = np.log(table["id_w"][mask][order])
            for quantity in ("gm_id", "gds_id", "vgs", "vdsat", "cgg_w"):
                scale = fitting.QUANTITIES[quantity][1]
                truth = np.interp(math.log(density), log_j, table[quantity][mask][order] * scale)
                f = corners[name].fit(device.region, quantity)
                model = float(f(j=density, l=near_l, vds=near_v))
                rows.append((name, role, quantity, near_l, near_v, density, truth, model, model / truth - 1))
    return rows


def role_sizes(values, bias, predicted, passives, tables, fold, mirror_drop):
    values = dict(values, l_bias_n=BIAS_N_LENGTH)
    tt = predicted["tt"]
    sheet = passives["tt"]
    sizes = {}
    for role, kind in ROLES.items():
        sizes[role] = sizes_entry(values[f"w_{role}"], values[f"l_{role}"],
                                  I_REF if role == "bias_n" else tt["devices"][role]["current_ua"],
                                  model=f"sg13_hv_{kind}", multiple=FINGER_MULTIPLE.get(role, 1))
    osink_finger = CONTRACT_DIODE["w"] / CONTRACT_DIODE["ng"]
    sizes["osink"] = sizes_entry(values["w_osink"], values["l_osink"], tt["devices"]["osink"]["current_ua"],
                                 "sg13_hv_nmos", finger_max=osink_finger)
    sizes["osink"]["mirror_ratio"] = values["i_osink"] / CONTRACT_DIODE["current"]

    # bias core and its output branches
    width, length = bias["width"], bias["length"]
    sizes["bias_p"] = sizes_entry(width, length, I_REF, "sg13_hv_pmos")
    sizes["bias_pk"] = sizes_entry(BIAS_K * width, length, I_REF, "sg13_hv_pmos")
    sizes["bias_po"] = sizes_entry(width * CONTRACT_DIODE["current"] / I_REF, length, CONTRACT_DIODE["current"],
                                   "sg13_hv_pmos")
    sizes["bias_o"] = dict(model="sg13_hv_nmos", w=CONTRACT_DIODE["w"], l=CONTRACT_DIODE["l"],
                           ng=CONTRACT_DIODE["ng"], w_finger=CONTRACT_DIODE["w"] / CONTRACT_DIODE["ng"],
                           current_ua=CONTRACT_DIODE["current"])
    branch = BRANCH_SHARE * I_REF
    sizes["bias_pb"] = sizes_entry(BRANCH_SHARE * width, length, branch, "sg13_hv_pmos")
    sizes["bias_nb"] = sizes_entry(BRANCH_SHARE * values["w_bias_n"], values["l_bias_n"], branch, "sg13_hv_nmos")
    cascode_share = branch / values["i_cas"]
    sizes["ncas_replica"] = sizes_entry(cascode_share * values["w_ncas"], values["l_ncas"], branch, "sg13_hv_nmos")
    sizes["pcas_replica"] = sizes_entry(cascode_share * values["w_pcas"], values["l_pcas"], branch, "sg13_hv_pmos")
    foot_n = triode_size(tables[("nmos", "tt")], fold + tt["devices"]["ncas"]["vgs"], fold, branch,
                         TRIODE_LENGTH, TRIODE_MIN_WIDTH)
    # the replica holds the mirror's source resistor and its vsd together
    held = mirror_drop + MIRROR_DEGENERATION
    foot_p = triode_size(tables[("pmos", "tt")], held + tt["devices"]["pcas"]["vgs"], held, branch,
                         TRIODE_LENGTH, TRIODE_MIN_WIDTH)
    sizes["ncas_foot"] = sizes_entry(*foot_n, branch, "sg13_hv_nmos")
    sizes["pcas_foot"] = sizes_entry(*foot_p, branch, "sg13_hv_pmos")
    resistance = bias["resistance_megohm"] * 1e6
    sizes["rs_unit"] = dict(model="rppd", w=RS_WIDTH,
                            l=round(round_grid(resistor_length(resistance / RS_UNITS, RS_WIDTH, "rppd", sheet)), 3),
                            resistance_ohm=resistance / RS_UNITS, units=RS_UNITS)

    # source degeneration, the same drop on the vbn diodes keeps the sink ratios
    def degeneration(drop, current, width):
        resistance = drop / (current * 1e-6)
        return dict(model="rppd", w=width,
                    l=round(round_grid(resistor_length(resistance, width, "rppd", sheet)), 3),
                    resistance_ohm=resistance, drop_v=drop)

    sizes["sink_degeneration"] = degeneration(SINK_DEGENERATION, values["i_sink"], DEGENERATION_WIDTH["sink"])
    sizes["mirror_degeneration"] = degeneration(MIRROR_DEGENERATION, values["i_cas"], DEGENERATION_WIDTH["mirror"])
    sizes["bias_n_degeneration"] = degeneration(SINK_DEGENERATION, I_REF, DEGENERATION_WIDTH["bias_n"])
    sizes["bias_nb_degeneration"] = degeneration(SINK_DEGENERATION, branch, DEGENERATION_WIDTH["bias_n"])

    # compensation
    rz = miller_resistance(predicted, {c: predicted_rppd(c) for c in predicted})
    sizes["rz"] = dict(model="rppd", w=RZ_WIDTH, l=round(round_grid(resistor_length(rz, RZ_WIDTH, "rppd", sheet)), 3),
                       resistance_ohm=rz)
    side = round(round_grid(math.sqrt(values["cc"] / CC_UNITS / (sheet["cmim_area"] * 1e3))), 3)
    if side ** 2 > MIM_AREA_MAX or values["cc"] / CC_UNITS > MIM_CAP_MAX_FF:
        raise SystemExit(f"design: cc of {values['cc'] / 1e3:.2f} pF needs more than {CC_UNITS} mim instances")
    sizes["cc"] = dict(model="cap_cmim", w=side, l=side, capacitance_ff=values["cc"], units=CC_UNITS)

    # divider, C_F and gate
    bar = DIVIDER_UNIT / DIVIDER_SEGMENTS
    width = round(round_grid(values["w_bar"]), 3)
    sizes["divider_bar"] = dict(model="rhigh", w=width,
                                l=round(round_grid(resistor_length(bar, width, "rhigh", sheet)), 3),
                                resistance_ohm=bar, bars=int(DIVIDER_BARS))
    side = round(round_grid(math.sqrt(values["c_feedback"] / (sheet["cmim_area"] * 1e3))), 3)
    sizes["feedback_cap"] = dict(model="cap_cmim", w=side, l=side, capacitance_ff=values["c_feedback"])
    sizes["tg_n"] = sizes_entry(values["w_gate"], GATE_LENGTH, model="sg13_hv_nmos", finger_max=GATE_FINGER)
    sizes["tg_p"] = sizes_entry(values["w_gate"], GATE_LENGTH, model="sg13_hv_pmos", finger_max=GATE_FINGER)

    for role, fixed in FIXED.items():
        sizes[role] = dict(fixed, w_finger=fixed["w"] / fixed["ng"])
    return sizes


def miller_resistance(predicted, rppd):
    """Rz at tt, ohm. Rz = 1/gm2 + 1/(k gm1) puts the zero at k f_u, and the corner that needs the
    most sets it, so the zero lies at or below k f_u everywhere. It must never lie above p2."""
    rz = max((1e6 / p["gm2_us"] + 1e6 / (ZERO_OVER_UNITY * p["gm1_us"])) / rppd[c] for c, p in predicted.items())
    above = [c for c, p in predicted.items() if rz * rppd[c] < p["rz_for_zero_on_p2_ohm"]]
    if above:
        raise SystemExit(f"design: the miller zero lies above p2 at {', '.join(above)}")
    return rz


def predicted_rppd(corner):
    return table_factor(corner)


def netlist_devices(sizes):
    table = {}
    for cell, instances in INSTANCES.items():
        rows = {}
        for name, role in instances:
            if role == "wire":
                rows[name] = dict(role=role, model="cparasitic", c=WIRE_LOADS[cell][name])
                continue
            size = sizes[role]
            row = dict(role=role, model=size["model"], w=size["w"], l=size["l"])
            if "ng" in size:
                row["ng"] = size["ng"]
            rows[name] = row
        table[cell] = rows
    return table


def search(corners, bias, flicker_goal):
    best = None
    solved = 0
    for fold in FOLD_VOLTAGES:
        for mirror_drop in MIRROR_VOLTAGES:
            def solve(share):
                nonlocal solved
                problem, devices = build(corners, fold, mirror_drop, share, bias, flicker_goal)
                solved += 1
                try:
                    solution = problem.solve(GUESS, diagnose=False)
                except GPError:
                    return None
                return solution.objective, (solution, devices, problem)
            try:
                share, (solution, devices, problem), count = load_share_search(solve)
            except GPError:
                print(f"  V(FA) {fold:.2f} V, mirror VSD {mirror_drop:.2f} V: infeasible")
                continue
            supply = problem.supply(solution.values)
            print(f"  V(FA) {fold:.2f} V, mirror VSD {mirror_drop:.2f} V: best load share {share:.4f}, "
                  f"supply {supply:.1f} uA ({count} programs)")
            if best is None or solution.objective < best[0]:
                best = (solution.objective, fold, mirror_drop, share, solution, devices)
    return best, solved


def main():
    if not (TABLES / "nmos_tt.csv").exists():
        raise SystemExit("design: no tables, run python3 -m sizing.sweep first")
    if not fitting.FITS.exists():
        raise SystemExit("design: no fits, run python3 -m sizing.fit first")
    fits = fitting.load()
    passives = load_passives()
    use_passives(passives)
    tables = {(kind, c): load_table(kind, c) for kind in ("nmos", "pmos") for c in CORNERS}
    bias = bias_core({c: tables[("pmos", c)] for c in CORNERS}, {c: tables[("nmos", c)] for c in CORNERS})
    corners = {c: Corner(c, fits, passives[c], passives["tt"], bias["currents"][c] / I_REF, (VOUT_MIN, VOUT_MAX))
               for c in CORNERS}

    print("corners: " + ", ".join(f"{c} (current factor {corners[c].current:.3f}, rppd {corners[c].rppd:.3f}, "
                                  f"cmim {corners[c].cmim:.3f})" for c in CORNERS))
    best, solved = search(corners, bias, flicker_goal=True)
    flicker_goal_met = best is not None
    if best is None:
        print(f"flicker goal at 1 Hz cannot be met at any grid point, minimising it within {SUPPLY_CAP:g} uA")
        best, more = search(corners, bias, flicker_goal="budget")
        solved += more
    if best is None:
        raise SystemExit("design: every grid point is infeasible")

    _, fold, mirror_drop, share, solution, devices = best
    values = solution.values
    objective = (2 * values["i_pair"] + 2 * values["i_cas"] + TRIM_UNITS * values["i_unit"] + values["i_driver"]
                 + bias_supply())
    print(f"\nbest: V(FA) {fold:.2f} V, mirror VSD {mirror_drop:.2f} V, load share {share:.4f}, "
          f"{solved} programs solved, supply {objective:.1f} uA at tt")

    nodes = current_nodes(values, corners)
    try:
        sums = check_current_sums(nodes)
    except CurrentSumError as error:
        print(f"design: {error}", file=sys.stderr)
        sys.exit(1)

    predicted, sigma = predictions(corners, devices, values, bias)
    gain_sigma = math.sqrt(gain_variance(values["w_bar"], values["l_bar"]))
    margins = solution.margins()
    fit_rows = fit_errors_at_optimum(corners, devices, values, tables)

    sizes = role_sizes(values, bias, predicted, passives, tables, fold, mirror_drop)
    devices_table = netlist_devices(sizes)

    currents = dict(tail=2 * values["i_pair"], pair=values["i_pair"], cascode_branch=values["i_cas"],
                    sink=values["i_sink"], dac_unit=values["i_unit"], dac_total=TRIM_UNITS * values["i_unit"],
                    driver=values["i_driver"], osink=values["i_osink"],
                    load_at_rest=VREF / LOAD_RESISTANCE * 1e6, bias=bias_supply(),
                    supply=objective)

    print_report(sizes, currents, predicted, sigma, gain_sigma, margins, fit_rows, sums, fits)

    document = dict(
        generated_by=COMMAND,
        units=dict(w="um", l="um", current="uA", gm="uS", gds="uS", capacitance="fF", frequency="MHz",
                   noise="nV/rtHz at 10 kHz, uV/rtHz at 1 Hz", sigma="mV"),
        corners=list(CORNERS),
        grid=dict(fold_voltage=fold, mirror_vsd=mirror_drop, load_share=share, programs=solved),
        flicker_goal_met=flicker_goal_met,
        sizes=sizes,
        devices=devices_table,
        currents_tt=currents,
        predicted=predicted,
        offset_sigma_mv=sigma,
        gain_sigma_percent=100 * gain_sigma,
        bias_core=dict(width=bias["width"], length=bias["length"], k=BIAS_K, i_ref_ua=I_REF,
                       rs_ohm=bias["resistance_megohm"] * 1e6, core_current_ua=bias["currents"]),
        margins=[dict(name=n, kind=k, value=f, margin=m) for n, k, f, m in margins],
        current_sums=[dict(node=n, into=a, out=b, error=e) for n, a, b, e in sums],
        fit_errors_at_optimum=[dict(corner=c, role=r, quantity=q, l=l, vds=v, density=j, table=t, fit=m, error=e)
                               for c, r, q, l, v, j, t, m, e in fit_rows],
    )
    SIZES.write_text(json.dumps(document, indent=1) + "\n")
    print(f"\nwrote {SIZES.relative_to(ROOT)}")


def print_report(sizes, currents, predicted, sigma, gain_sigma, margins, fit_rows, sums, fits):
    print("\nsizes (um)")
    print(f"  {'role':14s} {'W':>9s} {'L':>6s} {'ng':>4s} {'I (uA)':>9s}")
    for role, s in sizes.items():
        if "ng" in s:
            current = s.get("current_ua")
            text = f"{current:9.3f}" if current is not None else ""
            print(f"  {role:14s} {s['w']:9.3f} {s['l']:6.3f} {s['ng']:4d} {text}")
    for role in ("sink_degeneration", "mirror_degeneration", "bias_n_degeneration", "bias_nb_degeneration"):
        print(f"  {role} {sizes[role]['resistance_ohm'] / 1e3:.2f} kohm (w {sizes[role]['w']} l {sizes[role]['l']} um)")
    print(f"  cc {sizes['cc']['capacitance_ff'] / 1e3:.2f} pF ({sizes['cc']['units']} x {sizes['cc']['w']} x "
          f"{sizes['cc']['l']} um), "
          f"rz {sizes['rz']['resistance_ohm']:.0f} ohm, R_S {sizes['rs_unit']['resistance_ohm'] * RS_UNITS:.0f} ohm")
    bar = sizes["divider_bar"]
    print(f"  divider {bar['bars']} rhigh bars of {bar['w']} x {bar['l']} um "
          f"({bar['bars'] * bar['w'] * bar['l']:.0f} um2), C_F {sizes['feedback_cap']['capacitance_ff']:.0f} fF "
          f"({sizes['feedback_cap']['w']} x {sizes['feedback_cap']['l']} um)")
    print("\nbranch currents at tt (uA)")
    for name, value in currents.items():
        print(f"  {name:15s} {value:9.3f}")
    print("\npredicted")
    keys = ["gain_db", "first_stage_db", "f_u_mhz", "p2_mhz", "p2_over_f_u", "fold_pole_mhz", "mirror_pole_mhz",
            "phase_margin_estimate_deg", "noise_10k_nv", "noise_transistors_10k_nv", "flicker_1hz_uv",
            "gm1_us", "gm2_us", "c_x_ff", "rz_for_zero_on_p2_ohm", "gate_ron_ohm", "sink_gm_r", "mirror_gm_r",
            "tap_capacitance_ff", "feedback_cap_ff", "feedback_pole_mhz", "feedback_zero_mhz"]
    print(f"  {'':28s}" + "".join(f"{c:>12s}" for c in predicted))
    for key in keys:
        print(f"  {key:28s}" + "".join(f"{predicted[c][key]:12.3f}" for c in predicted))
    print(f"  offset sigma before trim {sigma:.3f} mV")
    print(f"  gain sigma from the divider {100 * gain_sigma:.3f} % (bound {100 * GAIN_SIGMA:g} %)")
    print("\nconstraint margins (1/f - 1, equalities as f - 1)")
    for name, kind, f, margin in margins:
        print(f"  {name:45s} {kind:2s} {100 * margin:9.3f} %")
    print("\ncurrent sums")
    for name, a, b, e in sums:
        print(f"  {name:18s} in {a:9.3f} out {b:9.3f} uA  {100 * e:+.4f} %")
    print("\nfit errors at the optimum (fit against table, nearest L and VDS)")
    for c, r, q, l, v, j, t, m, e in fit_rows:
        print(f"  {c:8s} {r:8s} {q:7s} L {l:3.1f} VDS {v:4.2f} j {j:7.4f}  table {t:10.4g} fit {m:10.4g} "
              f"{100 * e:+7.2f} %")
    print("\nfits used, over their regions (max, mean)")
    for key, f in fits.items():
        print(f"  {key:30s} {100 * f.max_error:6.2f} % {100 * f.mean_error:6.2f} %")


if __name__ == "__main__":
    main()
