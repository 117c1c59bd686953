TRIM_BITS = 6
# cc in equal cap_cmim instances, each within mim.g (5625 um2) and the pcell's 8 pF
CC_UNITS = 2

# devices that no posynomial constraint binds, with the reason for each size
FIXED = {
    "startup_pullup": dict(model="sg13_hv_pmos", w=0.5, l=35.0, ng=1,
                           reason="four in series give about 0.33 uA that stays on, small beside the 5 uA core"),
    "startup_sense": dict(model="sg13_hv_nmos", w=4.0, l=1.0, ng=1,
                          reason="sinks several times the pull-up once nb is up"),
    "startup_kick": dict(model="sg13_hv_nmos", w=4.0, l=1.0, ng=1,
                         reason="pulls vbp down while the core is dead"),
    "dac_switch": dict(model="sg13_hv_pmos", w=2.0, l=0.5, ng=1,
                       reason="in series with a current source, so only its leakage and capacitance matter"),
    "logic_n": dict(model="sg13_hv_nmos", w=1.0, l=0.5, ng=1, reason="drives gate load only"),
    "logic_p": dict(model="sg13_hv_pmos", w=2.0, l=0.5, ng=1, reason="drives gate load only"),
    "startup_cut": dict(model="sg13_hv_pmos", w=1.0, l=0.5, ng=1,
                        reason="in series with the 140 um long pull-up chain, so only its leakage matters"),
    "startup_hold": dict(model="sg13_hv_nmos", w=1.0, l=0.5, ng=1,
                         reason="holds st low against the cut pull-up's leakage in power-down"),
    "pd_switch_p": dict(model="sg13_hv_pmos", w=1.0, l=0.5, ng=1,
                        reason="holds a bias line at vdd once every branch on it is off, against leakage only"),
    "pd_switch_n": dict(model="sg13_hv_nmos", w=1.0, l=0.5, ng=1,
                        reason="holds a bias line at vss once every branch on it is off, against leakage only"),
    "vbp_cap": dict(model="sg13_hv_pmos", w=200.0, l=10.0, ng=20,
                    reason="about 10 pF of gate on vbp against the tail's kick from cs, the size that brought "
                           "settling at ss_cold under 0.5 us on the steps bench"),
    "x_pullup": dict(model="sg13_hv_pmos", w=1.0, l=0.5, ng=1,
                     reason="holds x at vdd against leakage, about 2 fF on x so that p2 does not move"),
}

# estimated wire loads between the blocks, in rinola.spice until the macro is drawn, fF
WIRE_LOADS = {
    "rinola": {"xcw_inn": 20.0, "xcw_x": 15.0, "xcw_vout": 40.0, "xcw_vref": 20.0},
}

# the program's allowance for the wiring inside the drawn leaves on x, vout and the tap, fF.
# the leaves are simulated from their extractions and their schematics carry no wire loads;
# these are the estimates that the sizes were found with. the first drawn leaves extract
# more (make extract at commit f69a62a): 138 fF on x and 246 fF on out in out_stage, 67 fF
# on fb and 15 fF on sense in fb_divider. the margins are judged on those extractions
LEAF_WIRING = {
    "out_stage": {"x": 20.0, "out": 50.0},
    "fb_divider": {"tap": 10.0, "sense": 10.0},
}

# instance to role, one list a cell
INSTANCES = {
    "bias": [
        ("xp1", "bias_p"), ("xp2", "bias_pk"), ("xr1", "rs_unit"), ("xr2", "rs_unit"), ("xr3", "rs_unit"),
        ("xr4", "rs_unit"), ("xn1", "bias_n"), ("xn2", "bias_n"),
        ("xsu1", "startup_pullup"), ("xsu4", "startup_pullup"), ("xsu5", "startup_pullup"),
        ("xsu6", "startup_pullup"), ("xsu2", "startup_sense"), ("xsu3", "startup_kick"),
        ("xp3", "bias_p"), ("xn3", "bias_n"), ("xrn3", "bias_n_degeneration"),
        ("xp4", "bias_po"), ("xn4", "bias_o"),
        ("xp5", "bias_pb"), ("xn5", "ncas_replica"), ("xn6", "ncas_foot"),
        ("xn7", "bias_nb"), ("xrn7", "bias_nb_degeneration"), ("xp6", "pcas_replica"), ("xp7", "pcas_foot"),
        ("xcp", "vbp_cap"), ("xsuc", "startup_cut"), ("xsuh", "startup_hold"), ("xpdn", "logic_n"), ("xpdp", "logic_p"),
        ("xop1", "pd_switch_p"), ("xop2", "pd_switch_p"), ("xon1", "pd_switch_n"), ("xon2", "pd_switch_n"),
        ("xon3", "pd_switch_n"), ("xon4", "pd_switch_n"),
    ],
    "fc_stage": [
        ("xtail", "tail"), ("xm1", "pair"), ("xm2", "pair"), ("xs1", "sink"), ("xs2", "sink"),
        ("xrs1", "sink_degeneration"), ("xrs2", "sink_degeneration"),
        ("xc1", "ncas"), ("xc2", "ncas"), ("xp1", "mirror"), ("xp2", "mirror"),
        ("xrm1", "mirror_degeneration"), ("xrm2", "mirror_degeneration"), ("xp3", "pcas"),
        ("xp4", "pcas"),
    ],
    "out_stage": [("xmp", "driver"), ("xmn", "osink"), ("xrz", "rz")]
    + [(f"xcc{unit}", "cc") for unit in range(1, CC_UNITS + 1)]
    + [("xpdn", "logic_n"), ("xpdp", "logic_p"), ("xpx", "x_pullup")],
    "fb_divider": [(f"xrf{bar}", "divider_bar") for bar in range(1, 13)]
    + [(f"xrg{bar}", "divider_bar") for bar in range(1, 5)]
    + [
        ("xcf", "feedback_cap"), ("xsfn", "tg_n"), ("xsfp", "tg_p"), ("xson", "tg_n"), ("xsop", "tg_p"),
        ("xmin", "logic_n"), ("xmip", "logic_p"),
    ],
    "trim_dac": [
        item
        for bit in reversed(range(TRIM_BITS))
        for item in [(f"xi{bit}n", "logic_n"), (f"xi{bit}p", "logic_p")]
        + [(f"xu{bit}_{unit}", "dac_unit") for unit in range(2 ** bit)]
        + [(f"xsa{bit}", "dac_switch"), (f"xsb{bit}", "dac_switch")]
    ],
}

for _cell, _loads in WIRE_LOADS.items():
    INSTANCES[_cell] = INSTANCES.get(_cell, []) + [(name, "wire") for name in _loads]


def wire_sum(cell, *names):
    return sum(WIRE_LOADS[cell][name] for name in names)
