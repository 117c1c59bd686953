import csv
import json
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "sizing"
TABLES = BUILD / "tables"

CORNERS = {
    "tt": dict(mos="mos_tt", res="res_typ", cap="cap_typ", hbt="hbt_typ", dio="dio_tt",
               temp=27, vdd=3.3, note="tt, 3.3 V, 27 C"),
    "ss_cold": dict(mos="mos_ss", res="res_wcs", cap="cap_wcs", hbt="hbt_wcs", dio="dio_ss",
                    temp=-20, vdd=3.0, note="ss, 3 V, -20 C, res wcs, cap wcs, hbt wcs"),
    "ff_hot": dict(mos="mos_ff", res="res_bcs", cap="cap_bcs", hbt="hbt_bcs", dio="dio_ff",
                   temp=85, vdd=3.6, note="ff, 3.6 V, 85 C, res bcs, cap bcs, hbt bcs"),
}

DEVICES = {"nmos": "sg13_hv_nmos", "pmos": "sg13_hv_pmos"}

# sweep grid
LENGTHS = [0.5, 1.0, 2.0, 4.0]
VDS_VALUES = [0.25, 0.3, 0.4, 0.55, 0.7, 1.0, 1.4, 2.0]
VSB_VALUES = [0.0, 0.15, 0.35]
VGS_START, VGS_STOP, VGS_STEP = 0.40, 1.40, 0.01
SWEEP_W = 10.0
SWEEP_NG = 2

OP_PARAMS = ["ids", "gm", "gds", "cgg", "cgs", "cgd", "cdd", "cgsol", "cgdol", "cjd",
             "vth", "vdss", "sfl", "sid"]

COLUMNS = ["l", "vds", "vsb", "vgs", "id_w", "gm_id", "gds_id", "cgg_w", "cgs_w", "cgd_w",
           "cdb_w", "vth", "vdsat", "gamma", "kf"]

BOLTZMANN = 1.380649e-23
MAX_PROCESSES = 2


def pdk_models():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise SystemExit("sweep: PDK_ROOT is not set")
    return Path(pdk) / "ihp-sg13g2" / "libs.tech" / "ngspice"


def write_spiceinit(folder):
    osdi = pdk_models() / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    for name in ["mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi"]:
        lines.append(f"osdi {osdi / name}")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def header(corner):
    models = pdk_models() / "models"
    c = CORNERS[corner]
    return "\n".join([
        f"* run at {c['note']}",
        f".lib {models / 'cornerMOSlv.lib'} {c['mos']}",
        f".lib {models / 'cornerMOShv.lib'} {c['mos']}",
        f".lib {models / 'cornerRES.lib'} {c['res']}",
        f".lib {models / 'cornerCAP.lib'} {c['cap']}",
        f".lib {models / 'cornerHBT.lib'} {c['hbt']}",
        f".lib {models / 'cornerDIO.lib'} {c['dio']}",
        f".include {models / 'sg13g2_bondpad.lib'}",
        ".option seed=1 ",
        f".temp {c['temp']}",
        f".param vdd={c['vdd']}",
        ".param vref=1.5",
    ]) + "\n"


def instances(lengths=LENGTHS):
    for length in lengths:
        il = LENGTHS.index(length)
        for iv, vds in enumerate(VDS_VALUES):
            for ib, vsb in enumerate(VSB_VALUES):
                yield f"m{il}_{iv}_{ib}", length, vds, vsb


def mos_deck(corner, kind, length):
    # pmos is mirrored about ground: source at 0, gate and drain negative, well positive
    sign = 1 if kind == "nmos" else -1
    lines = [f"* {kind} sweep at {corner}, l={length}u", f".include header_{corner}.sp", "vg g 0 0"]
    saves = []
    for name, length, vds, vsb in instances([length]):
        lines.append(f"vd_{name} d_{name} 0 {sign * vds}")
        lines.append(f"vb_{name} b_{name} 0 {-sign * vsb}")
        lines.append(f"x{name} d_{name} g 0 b_{name} {DEVICES[kind]} "
                     f"w={SWEEP_W}u l={length}u ng={SWEEP_NG}")
        saves += [f"@n.x{name}.n{DEVICES[kind]}[{p}]" for p in OP_PARAMS]
    start, stop, step = sign * VGS_START, sign * VGS_STOP, sign * VGS_STEP
    lines += [
        ".control",
        "save " + " ".join(saves),
        f"dc vg {start} {stop} {step}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {kind}_{corner}_{LENGTHS.index(length)}.txt " + " ".join(saves),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def passive_deck(corner):
    # rppd and rhigh at 1 V, cap_cmim at 1 MHz, transmission gate at 10 mV across. the sense
    # switch's capacitance is one gate on and one off with the sense and tap ends tied, and
    # rhigh's substrate capacitance comes from two sizes to split its area and edge terms
    return f"""* passives and gate at {corner}
.include header_{corner}.sp
vr1 r1 0 1
xr1 r1 0 0 rppd w=1u l=10u
vr2 r2 0 1
xr2 r2 0 0 rhigh w=1u l=10u
vr3 r3 0 1
xr3 r3 0 0 rppd w=2u l=40u
vr4 r4 0 1
xr4 r4 0 0 rhigh w=2u l=20u
vc1 c1 0 dc 0 ac 1
xc1 c1 0 cap_cmim w=10u l=10u
vdd vdd 0 {CORNERS[corner]['vdd']}
va a 0 1.5
vab a b 0.01
xn a vdd b 0 sg13_hv_nmos w=10u l=0.5u ng=2
xp a 0 b vdd sg13_hv_pmos w=10u l=0.5u ng=2
vbb bb 0 0
vs s 0 dc 1.5 ac 1
vo o 0 1.5
xsn s vdd s 0 sg13_hv_nmos w=10u l=0.5u ng=2
xsp s 0 s vdd sg13_hv_pmos w=10u l=0.5u ng=2
xon o 0 s 0 sg13_hv_nmos w=10u l=0.5u ng=2
xop o vdd s vdd sg13_hv_pmos w=10u l=0.5u ng=2
vsub1 sub1 0 dc 0 ac 1
xsub1 sub1 sub1 0 rhigh w=10u l=20u
vsub2 sub2 0 dc 0 ac 1
xsub2 sub2 sub2 0 rhigh w=20u l=40u
.control
op
let rppd = 1/abs(i(vr1))
let rhigh = 1/abs(i(vr2))
let rppd_long = 1/abs(i(vr3))
let rhigh_long = 1/abs(i(vr4))
echo "rppd $&rppd"
echo "rhigh $&rhigh"
echo "rppd_long $&rppd_long"
echo "rhigh_long $&rhigh_long"
ac lin 1 1meg 1meg
let cmim = abs(imag(i(vc1)))/(2*pi*1e6)
echo "cmim $&cmim"
let gate_cap = abs(imag(i(vs)))/(2*pi*1e6)
let rhigh_cap_small = abs(imag(i(vsub1)))/(2*pi*1e6)
let rhigh_cap_large = abs(imag(i(vsub2)))/(2*pi*1e6)
echo "gate_cap $&gate_cap"
echo "rhigh_cap_small $&rhigh_cap_small"
echo "rhigh_cap_large $&rhigh_cap_large"
dc va 0.2 {CORNERS[corner]['vdd'] - 0.2:.2f} 0.05
wrdata gate_{corner}.txt i(vab)
.endc
.end
"""


def run_deck(deck_path):
    env = dict(os.environ, SPICE_USERINIT_DIR=str(BUILD), OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=deck_path.parent, env=env,
                            capture_output=True, text=True)
    if result.returncode != 0:
        sys.stderr.write(result.stdout[-2000:] + result.stderr[-2000:])
        raise SystemExit(f"sweep: ngspice failed on {deck_path.name}")
    return result.stdout


def read_wrdata(path):
    with open(path) as handle:
        names = handle.readline().split()
        data = np.loadtxt(handle, ndmin=2)
    return names, data


def mos_table(corner, kind, length):
    names, data = read_wrdata(BUILD / f"{kind}_{corner}_{LENGTHS.index(length)}.txt")
    column = {n: i for i, n in enumerate(names)}
    vgs = np.abs(data[:, 0])
    kelvin = CORNERS[corner]["temp"] + 273.15
    rows = []
    for name, length, vds, vsb in instances([length]):
        def get(p):
            return data[:, column[f"@n.x{name}.n{DEVICES[kind]}[{p}]"]]
        ids = np.abs(get("ids"))
        # ngspice has been seen to hand back one stale operating point for every step
        if np.ptp(ids) <= 1e-3 * ids.max():
            raise SystemExit(f"sweep: {kind} {name} at {corner} did not follow the gate sweep")
        gm = np.abs(get("gm"))
        gds = np.abs(get("gds"))
        width = SWEEP_W * 1e-6
        area = width * length * 1e-6
        cgg = get("cgg") + get("cgsol") + get("cgdol")
        cgs = get("cgs") + get("cgsol")
        cgd = get("cgd") + get("cgdol")
        cdb = get("cdd") + get("cjd") - get("cgd")
        gamma = get("sid") / (4 * BOLTZMANN * kelvin * gm)
        kf = get("sfl") / gm ** 2 * area
        for k in range(len(vgs)):
            if ids[k] <= 0 or gm[k] <= 0:
                continue
            rows.append([length, vds, vsb, vgs[k], ids[k] / width, gm[k] / ids[k], gds[k] / ids[k],
                         cgg[k] / width, cgs[k] / width, cgd[k] / width, cdb[k] / width,
                         abs(get("vth")[k]), abs(get("vdss")[k]), gamma[k], kf[k]])
    return rows


PASSIVE_NAMES = ("rppd", "rhigh", "cmim", "rppd_long", "rhigh_long", "gate_cap", "rhigh_cap_small",
                 "rhigh_cap_large")


def passive_results(corner, stdout):
    values = {}
    for line in stdout.splitlines():
        parts = line.split()
        if len(parts) == 2 and parts[0] in PASSIVE_NAMES:
            values[parts[0]] = float(parts[1])
    if set(values) != set(PASSIVE_NAMES):
        raise SystemExit(f"sweep: passive values missing at {corner}")
    names, data = read_wrdata(BUILD / f"gate_{corner}.txt")
    node = data[:, 0]
    resistance = 0.01 / np.abs(data[:, 1])
    # 10 x 20 um and 20 x 40 um against C = area W L + edge 2 (W + L)
    small, large = values["rhigh_cap_small"] * 1e15, values["rhigh_cap_large"] * 1e15
    edge = (4 * small - large) / 120.0
    area = (small - 60.0 * edge) / 200.0
    return {
        "rppd_sheet": values["rppd"] / 10.0,
        "rhigh_sheet": values["rhigh"] / 10.0,
        "cmim_area": values["cmim"] / 100e-12,
        # w=1u l=10u and w=2u against R = sheet l/w + end/w
        "rppd_square": (values["rppd_long"] - values["rppd"] / 2) / 15.0,
        "rppd_end_um": values["rppd"] - 10.0 * (values["rppd_long"] - values["rppd"] / 2) / 15.0,
        "rhigh_square": (values["rhigh_long"] - values["rhigh"] / 2) / 5.0,
        "rhigh_end_um": values["rhigh"] - 10.0 * (values["rhigh_long"] - values["rhigh"] / 2) / 5.0,
        "gate_node": node.tolist(),
        "gate_ron_w10": resistance.tolist(),
        "gate_cap_w10_ff": values["gate_cap"] * 1e15,
        "rhigh_substrate_ff_um2": area,
        "rhigh_edge_ff_um": edge,
    }


def main():
    BUILD.mkdir(parents=True, exist_ok=True)
    TABLES.mkdir(parents=True, exist_ok=True)
    write_spiceinit(BUILD)
    for corner in CORNERS:
        (BUILD / f"header_{corner}.sp").write_text(header(corner))

    decks = []
    for corner in CORNERS:
        for kind in DEVICES:
            for length in LENGTHS:
                path = BUILD / f"sweep_{kind}_{corner}_{LENGTHS.index(length)}.sp"
                path.write_text(mos_deck(corner, kind, length))
                decks.append(("mos", corner, (kind, length), path))
        path = BUILD / f"passive_{corner}.sp"
        path.write_text(passive_deck(corner))
        decks.append(("passive", corner, None, path))

    with ThreadPoolExecutor(max_workers=MAX_PROCESSES) as pool:
        outputs = list(pool.map(lambda item: run_deck(item[3]), decks))

    passives = {}
    tables = {}
    for (what, corner, item, path), stdout in zip(decks, outputs):
        if what == "passive":
            passives[corner] = passive_results(corner, stdout)
        else:
            tables.setdefault((item[0], corner), []).extend(mos_table(corner, *item))
    count = 0
    for (kind, corner), rows in tables.items():
        count += len(rows)
        with open(TABLES / f"{kind}_{corner}.csv", "w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(COLUMNS)
            writer.writerows(rows)
    (TABLES / "passives.json").write_text(json.dumps(passives, indent=1))

    print(f"sweep: {count} bias points from {len(decks)} ngspice runs in {len(tables)} tables")
    for corner, p in passives.items():
        print(f"  {corner:8s} rppd {p['rppd_sheet']:7.1f} ohm/sq  rhigh {p['rhigh_sheet']:7.1f} ohm/sq"
              f"  cmim {p['cmim_area'] * 1e3:5.3f} fF/um2  gate {max(p['gate_ron_w10']):6.0f} ohm worst, "
              f"{p['gate_cap_w10_ff']:5.1f} fF (w=10u)  rhigh to substrate {p['rhigh_substrate_ff_um2'] * 1e3:4.1f} aF/um2")


def load_table(kind, corner, folder=TABLES):
    with open(Path(folder) / f"{kind}_{corner}.csv") as handle:
        reader = csv.reader(handle)
        names = next(reader)
        data = np.array([[float(v) for v in row] for row in reader])
    return {n: data[:, i] for i, n in enumerate(names)}


def load_passives(folder=TABLES):
    return json.loads((Path(folder) / "passives.json").read_text())


if __name__ == "__main__":
    main()
