import csv
import json
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "netlist"
SIZES = ROOT / "sizing" / "sizes.json"
RUN = ROOT / "build" / "signoff" / "rinola"

CELLS = ("bias", "fc_stage", "trim_dac", "out_stage", "fb_divider", "rinola_core", "rinola")
PRIMITIVES = ("sg13_hv_nmos", "sg13_hv_pmos", "rppd", "rhigh", "cap_cmim", "cparasitic")
TOLERANCE = 1e-6

# program figure, label, and the row of the sign-off run that measures it
FIGURES = [
    ("gm1_us", "gm1 (uS)", None), ("gm2_us", "gm2 (uS)", None), ("f_u_mhz", "f_u (MHz)", "ugf"),
    ("p2_mhz", "p2 (MHz)", None), ("fold_pole_mhz", "fold pole (MHz)", None),
    ("mirror_pole_mhz", "mirror pole (MHz)", None),
    ("phase_margin_estimate_deg", "phase margin (deg)", "phase_margin"), ("gain_db", "dc gain (dB)", "dc_gain"),
    ("first_stage_db", "first stage (dB)", None), ("noise_10k_nv", "noise 10 kHz (nV/rtHz)", "noise"),
    ("gate_ron_ohm", "gate ron (ohm)", None), ("tail_ua", "tail (uA)", None),
    ("supply_ua", "supply (uA)", "supply_current"),
]


class RunError(RuntimeError):
    pass


def measured_run(folder=RUN):
    """Per-corner figures of the last sign-off run, and a line that names it."""
    report = Path(folder) / "report.json"
    values = Path(folder) / "spec" / "values.csv"
    if not report.exists() or not values.exists():
        raise RunError(f"no sign-off run in {folder}: run 'signoff run signoff/rinola.toml' first")
    document = json.loads(report.read_text())
    rows, netlists, sigma = {}, set(), None
    with values.open() as handle:
        for entry in csv.DictReader(handle):
            where = entry["where"].split()[0]
            try:
                value = float(entry["value"])
            except ValueError:
                raise RunError(f"garbled value in {values}: {entry}") from None
            netlists.add(entry["netlist"])
            if entry["row"] == "offset_untrimmed_sigma":
                sigma = value
                continue
            if "sample" in entry["where"]:
                continue
            rows.setdefault(where, {})[entry["row"]] = value
    if not rows:
        raise RunError(f"{values} holds no figure")
    # the values say schematic whenever any block is, the inputs tell the extracted core
    if any(name.endswith(".gds") or name.startswith("build/extracted/") for name in document.get("inputs", {})):
        netlists = {"extracted core"}
    shown = Path(folder).relative_to(ROOT) if Path(folder).is_relative_to(ROOT) else Path(folder)
    name = f"{shown}/report.json ({document.get('name')}, {document.get('verdict')}, {', '.join(sorted(netlists))})"
    return name, rows, sigma

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumk])?", text.strip().lower())
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match.group(1)) * SCALE.get(match.group(2) or "", 1.0)


def parse(path):
    """instances of one subcircuit file: name -> (target, parameters, line number)"""
    instances = {}
    for count, raw in enumerate(Path(path).read_text().splitlines(), 1):
        line = raw.split("$")[0].strip()
        if not line.lower().startswith("x"):
            continue
        tokens = line.split()
        parameters = {}
        target = None
        for token in tokens[1:]:
            if "=" in token:
                key, value = token.split("=", 1)
                parameters[key.lower()] = value
            else:
                target = token
        instances[tokens[0].lower()] = (target, parameters, count)
    return instances


def netlist_values(model, parameters):
    if model == "cparasitic":
        return dict(c=number(parameters["c"]) * 1e15)
    values = dict(w=number(parameters["w"]) * 1e6, l=number(parameters["l"]) * 1e6)
    if model.startswith("sg13_hv"):
        values["ng"] = int(parameters.get("ng", "1"))
    return values


def program_values(row):
    if row["model"] == "cparasitic":
        return dict(c=row["c"])
    values = dict(w=row["w"], l=row["l"])
    if row["model"].startswith("sg13_hv"):
        values["ng"] = row.get("ng", 1)
    return values


def text_of(values):
    if "c" in values:
        return f"c={values['c']:g}f"
    text = f"w={values['w']:g} l={values['l']:g}"
    return text + (f" ng={values['ng']}" if "ng" in values else "")


def check(netlist=NETLIST, sizes=SIZES):
    """rows of (cell, instance, role, program, netlist, problem); problem is '' when they agree"""
    document = json.loads(Path(sizes).read_text())
    table = document["devices"]
    rows = []
    for cell in CELLS:
        path = Path(netlist) / f"{cell}.spice"
        if not path.exists():
            rows.append((cell, "", "", "", "", "netlist file missing"))
            continue
        program = table.get(cell, {})
        seen = set()
        for name, (target, parameters, line) in parse(path).items():
            if "m" in parameters:
                rows.append((cell, name, "", "", "", f"m= on line {line}"))
            for key in ("as", "ad"):
                if key in parameters and number(parameters[key]) != 0:
                    rows.append((cell, name, "", "", "", f"{key} is not 0 on line {line}"))
            if target not in PRIMITIVES:
                continue
            seen.add(name)
            drawn = netlist_values(target, parameters)
            if name not in program:
                rows.append((cell, name, "", "", text_of(drawn), "no role in sizes.json"))
                continue
            row = program[name]
            wanted = program_values(row)
            problem = ""
            if row["model"] != target:
                problem = f"model {target}, program has {row['model']}"
            elif set(wanted) != set(drawn) or any(abs(drawn[k] - wanted[k]) > TOLERANCE * max(1.0, abs(wanted[k]))
                                                  for k in wanted):
                problem = f"differs on line {line}"
            rows.append((cell, name, row["role"], text_of(wanted), text_of(drawn), problem))
        for name in sorted(set(program) - seen):
            rows.append((cell, name, program[name]["role"], text_of(program_values(program[name])), "",
                         "missing from the netlist"))
    return rows


def figures(document, measured, sigma):
    predicted = document["predicted"]
    lines = []
    for corner in document["corners"]:
        p = dict(predicted[corner])
        p["tail_ua"] = p["devices"]["tail"]["current_ua"]
        if corner == "tt":
            p["supply_ua"] = document["currents_tt"]["supply"]
        m = measured.get(corner, {})
        lines.append(f"\n{corner}")
        lines.append(f"  {'figure':24s} {'program':>10s} {'measured':>10s}")
        for key, label, row in FIGURES:
            if key not in p:
                continue
            seen = m.get(row) if row else None
            lines.append(f"  {label:24s} {p[key]:10.3f} " + (f"{seen:10.3f}" if seen is not None else f"{'':>10s}"))
    lines.append(f"\noffset sigma before trim (mV): program {document['offset_sigma_mv']:.3f}"
                 + (f", measured {sigma:.3f}" if sigma is not None else ""))
    lines.append(f"gain sigma from the divider (%): program {document['gain_sigma_percent']:.3f}")
    return lines


def main():
    rows = check()
    bad = [r for r in rows if r[5]]
    print(f"{'cell':11s} {'instance':9s} {'role':15s} {'program':28s} {'netlist':28s}")
    for cell, name, role, wanted, drawn, problem in rows:
        print(f"{cell:11s} {name:9s} {role:15s} {wanted:28s} {drawn:28s} {problem}")
    document = json.loads(SIZES.read_text())
    try:
        name, measured, sigma = measured_run()
    except RunError as error:
        print(f"\ncompare: {error}", file=sys.stderr)
        sys.exit(1)
    print(f"\nmeasured: {name}")
    print("\n".join(figures(document, measured, sigma)))
    if bad:
        print(f"\ncompare: {len(bad)} device(s) differ from the program or have no role", file=sys.stderr)
        sys.exit(1)
    print(f"\ncompare: {len(rows)} devices agree with {SIZES.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
