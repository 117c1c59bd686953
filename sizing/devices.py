import math

import numpy as np

from sizing import fit as fitting
from sizing.sweep import CORNERS

BOLTZMANN = 1.380649e-23

# flicker exponents of the kit's sg13_hv models (efo)
FLICKER_EXPONENT = {"nmos": 1.0, "pmos": 1.152}

GRID_NM = 5
FINGER_MAX = 10.0


# corners and devices built from the fits

class Corner:
    def __init__(self, name, fits, passives, tt_passives, factor, swing):
        self.name = name
        self.fits = fits
        self.vdd = CORNERS[name]["vdd"]
        self.kelvin = CORNERS[name]["temp"] + 273.15
        self.rppd = passives["rppd_sheet"] / tt_passives["rppd_sheet"]
        self.rhigh = passives["rhigh_sheet"] / tt_passives["rhigh_sheet"]
        self.cmim = passives["cmim_area"] / tt_passives["cmim_area"]
        self.cmim_density = passives["cmim_area"] * 1e3
        self.rhigh_square = passives["rhigh_square"]
        self.rhigh_substrate = passives["rhigh_substrate_ff_um2"]
        self.rhigh_edge = passives["rhigh_edge_ff_um"]
        self.gate_cap_w10 = passives["gate_cap_w10_ff"]
        self.current = factor
        node = np.array(passives["gate_node"])
        ron = np.array(passives["gate_ron_w10"])
        # the gate sees the output over its whole swing, as the openloop bench reads it
        low, high = swing
        keep = (node >= low - 1e-9) & (node <= high + 1e-9)
        self.gate_ron_w10 = float(ron[keep].max())

    def fit(self, region, quantity):
        return self.fits[f"{self.name}/{region}/{quantity}"]


def region_for(kind, vds, cascode=False):
    prefix = "n" if kind == "nmos" else "p"
    if cascode:
        return f"{prefix}_cas"
    return f"{prefix}_low" if vds <= 0.55 else f"{prefix}_high"


def clamp_vds(region, vds):
    low, high = fitting.REGIONS[region]["vds"]
    return min(max(vds, low), high)


class Device:
    """One role at one corner: current (uA), W and L (um) as GP expressions, VDS fixed."""

    def __init__(self, corner, kind, current, width, length, vds, cascode=False):
        self.corner = corner
        self.kind = kind
        self.current = current
        self.width = width
        self.length = length
        self.region = region_for(kind, vds, cascode)
        self.vds = clamp_vds(self.region, vds)

    def model(self, quantity):
        f = self.corner.fit(self.region, quantity)
        density = self.current / self.width
        total = None
        for c, (a_j, a_l, a_v) in zip(f.coefficients, f.exponents):
            term = (c * self.vds ** a_v) * density ** a_j * self.length ** a_l
            total = term if total is None else total + term
        return total

    def gm(self):
        return self.current * self.model("gm_id")

    def gm_id(self):
        return self.model("gm_id")

    def gds(self):
        return self.current * self.model("gds_id")

    def vgs(self):
        return self.model("vgs")

    def vdsat(self):
        return self.model("vdsat")

    def cgg(self):
        return self.width * self.model("cgg_w")

    def cgd(self):
        return self.width * self.model("cgd_w")

    def cdb(self):
        return self.width * self.model("cdb_w")

    def thermal(self):
        """drain noise over gm squared, in V^2/Hz per uS of gm"""
        return 4 * BOLTZMANN * self.corner.kelvin * 1e6 * self.model("gamma")

    def flicker(self, frequency):
        """gate-referred flicker density, V^2/Hz"""
        return self.model("kf") / (self.width * self.length) / frequency ** FLICKER_EXPONENT[self.kind]


def evaluate(expression, values):
    return float(expression(values)) if hasattr(expression, "terms") else float(expression)


# look-ups on the sweep tables

def vgs_lookup(table, length, vds=0.7):
    keep = (table["l"] == length) & (table["vds"] == vds)
    curves = {}
    for vsb in sorted(set(table["vsb"][keep])):
        mask = keep & (table["vsb"] == vsb)
        order = np.argsort(table["id_w"][mask])
        curves[vsb] = (np.log(table["id_w"][mask][order]), table["vgs"][mask][order])
    levels = sorted(curves)

    def vgs(density, vsb):
        values = [np.interp(math.log(density), *curves[v]) for v in levels]
        return float(np.interp(vsb, levels, values))
    return vgs


def gm_id_lookup(table, length, gm_id, vds=0.7):
    keep = (table["l"] == length) & (table["vds"] == vds) & (table["vsb"] == 0)
    order = np.argsort(table["gm_id"][keep])
    return float(np.exp(np.interp(gm_id, table["gm_id"][keep][order],
                                  np.log(table["id_w"][keep][order]))))


def nmos_mirror_gain(table, density, length):
    """drain current at VDS = 2.0 V over that of the diode at 0.7 V, at equal gate voltage"""
    keep = (table["l"] == length) & (table["vsb"] == 0)
    low = keep & (table["vds"] == 0.7)
    high = keep & (table["vds"] == 2.0)
    order = np.argsort(table["id_w"][low])
    vgs = np.interp(math.log(density), np.log(table["id_w"][low][order]), table["vgs"][low][order])
    order_high = np.argsort(table["vgs"][high])
    return float(np.interp(vgs, table["vgs"][high][order_high], table["id_w"][high][order_high])) / density


def triode_size(table, vgs, vds, current, length, min_width):
    """W and L of a triode device carrying current at the given VGS and VDS, from the curves at length"""
    keep = (table["l"] == length) & (table["vsb"] == 0)
    levels = sorted(set(table["vds"][keep]))
    density = []
    for level in levels:
        mask = keep & (table["vds"] == level)
        order = np.argsort(table["vgs"][mask])
        density.append(np.interp(vgs, table["vgs"][mask][order], np.log(table["id_w"][mask][order])))
    width = current / float(np.exp(np.interp(vds, levels, density)))
    # a narrow device is made longer instead, with the triode current taken as W/L
    if width < min_width:
        length = length * min_width / width
        width = min_width
    return width, length


# passives

# rppd sheet resistance by corner, filled once the sweep's passives are read
_PASSIVES = {}


def use_passives(passives):
    _PASSIVES.update(passives)


def table_factor(corner):
    return _PASSIVES[corner]["rppd_sheet"] / _PASSIVES["tt"]["rppd_sheet"]


def resistor_length(resistance, width, kind, passives):
    """drawn length for a resistance at tt, with the head resistance of both contacts"""
    return (resistance - passives[f"{kind}_end_um"] / width) * width / passives[f"{kind}_square"]


# drawn sizes

def round_grid(value, grid_nm=GRID_NM):
    step = grid_nm * 1e-3
    return round(max(value, step) / step) * step


def sizes_entry(width, length, current=None, model=None, finger_max=FINGER_MAX, multiple=1):
    count = max(1, math.ceil(width / finger_max - 1e-9))
    count = multiple * math.ceil(count / multiple)
    finger = round_grid(width / count)
    entry = dict(w=round(finger * count, 3), l=round(round_grid(length), 3), ng=count, w_finger=finger)
    if model is not None:
        entry["model"] = model
    if current is not None:
        entry["current_ua"] = current
    return entry
