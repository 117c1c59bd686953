import argparse
import csv
import json
import math
import re
import sys
from pathlib import Path

from measure.drawn import netlist_label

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
# figures that compare works out from other parts of sizes.json
DERIVED = ("tail_ua", "supply_ua")
# the supply is a tt figure, in the program as in the specification
TT_ONLY = ("supply_ua",)
MEASURED = {row for _, _, row in FIGURES if row}
COLUMNS = ("row", "where", "value", "netlist")


class InputError(RuntimeError):
    pass


class RunError(InputError):
    pass


def shown(path):
    path = Path(path)
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def read_text(path, error):
    path = Path(path)
    if not path.is_file():
        raise error(f"{shown(path)} is missing")
    try:
        text = path.read_text()
    except UnicodeDecodeError:
        raise error(f"{shown(path)} is not text") from None
    if not text.strip():
        raise error(f"{shown(path)} is empty")
    return text


def read_json(path, error=InputError):
    try:
        document = json.loads(read_text(path, error))
    except json.JSONDecodeError as fault:
        raise error(f"{shown(path)} is not valid JSON ({fault.msg} at line {fault.lineno}), "
                    f"truncated or damaged") from None
    if not isinstance(document, dict):
        raise error(f"{shown(path)} holds no JSON object")
    return document


def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def figure_of(document, path, *keys):
    value = document
    for key in keys:
        if not isinstance(value, dict) or key not in value:
            raise InputError(f"{shown(path)} has no {'/'.join(keys)}")
        value = value[key]
    if not is_number(value):
        raise InputError(f"{shown(path)} holds {value!r} at {'/'.join(keys)}, not a number")
    return float(value)


def load_sizes(path=SIZES):
    """the program's document, with every part that compare reads present"""
    document = read_json(path)
    for key in ("corners", "devices", "predicted", "currents_tt"):
        if key not in document:
            raise InputError(f"{shown(path)} has no {key}")
    corners = document["corners"]
    if not isinstance(corners, list) or not corners:
        raise InputError(f"{shown(path)} names no corner")
    for corner in corners:
        for key, _, _ in FIGURES:
            if key not in DERIVED:
                figure_of(document, path, "predicted", corner, key)
        figure_of(document, path, "predicted", corner, "devices", "tail", "current_ua")
    figure_of(document, path, "currents_tt", "supply")
    figure_of(document, path, "offset_sigma_mv")
    figure_of(document, path, "gain_sigma_percent")
    table = document["devices"]
    if not isinstance(table, dict) or not all(isinstance(rows, dict) for rows in table.values()):
        raise InputError(f"{shown(path)} holds no device table")
    for cell, rows in table.items():
        for name, row in rows.items():
            if not isinstance(row, dict) or "model" not in row or "role" not in row:
                raise InputError(f"{shown(path)} has no model or role for {name} in {cell}")
            for key in ("c",) if row["model"] == "cparasitic" else ("w", "l"):
                figure_of(document, path, "devices", cell, name, key)
    return document


def value_in(entry, values, line):
    text = entry["value"].strip()
    if not text:
        raise RunError(f"{shown(values)} line {line}: blank value for {entry['row']}")
    try:
        value = float(text)
    except ValueError:
        raise RunError(f"{shown(values)} line {line}: value '{text}' of {entry['row']} is not a number") from None
    if not math.isfinite(value):
        raise RunError(f"{shown(values)} line {line}: value '{text}' of {entry['row']} is not a finite number")
    return value


def measured_run(folder=RUN):
    """Per-corner figures of the last sign-off run, and a line that names it."""
    report = Path(folder) / "report.json"
    values = Path(folder) / "spec" / "values.csv"
    for path in (report, values):
        if not path.is_file():
            raise RunError(f"{shown(path)} is missing: run 'signoff run signoff/rinola.toml' first")
    document = read_json(report, RunError)
    for key in ("name", "verdict"):
        if not isinstance(document.get(key), str) or not document[key].strip():
            raise RunError(f"{shown(report)} has no {key}")
    rows, netlists, sigma, seen = {}, set(), None, {}
    reader = csv.DictReader(read_text(values, RunError).splitlines())
    missing = [c for c in COLUMNS if c not in (reader.fieldnames or [])]
    if missing:
        raise RunError(f"{shown(values)} has no column {', '.join(missing)}")
    for entry in reader:
        line = reader.line_num
        if None in entry or any(entry[c] is None for c in reader.fieldnames):
            raise RunError(f"{shown(values)} line {line} does not have the header's {len(reader.fieldnames)} fields")
        for column in ("row", "where", "netlist"):
            if not entry[column].strip():
                raise RunError(f"{shown(values)} line {line}: blank {column}")
        value = value_in(entry, values, line)
        netlists.add(entry["netlist"])
        if entry["row"] == "offset_untrimmed_sigma":
            sigma = value
            continue
        if "sample" in entry["where"]:
            continue
        where = entry["where"].split()[0]
        if entry["row"] in MEASURED and (where, entry["row"]) in seen:
            raise RunError(f"{shown(values)} line {line}: a second {entry['row']} at {where}, "
                           f"after line {seen[(where, entry['row'])]}")
        seen[(where, entry["row"])] = line
        rows.setdefault(where, {})[entry["row"]] = value
    if not rows:
        raise RunError(f"{shown(values)} holds no figure")
    # the values say schematic whenever any block is, the inputs tell the drawn leaves
    label = netlist_label(document.get("inputs", {}))
    if label:
        netlists = {label}
    name = f"{shown(report)} ({document['name']}, {document['verdict']}, {', '.join(sorted(netlists))})"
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
    table = load_sizes(sizes)["devices"]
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
            try:
                for key in ("as", "ad"):
                    if key in parameters and number(parameters[key]) != 0:
                        rows.append((cell, name, "", "", "", f"{key} is not 0 on line {line}"))
                if target not in PRIMITIVES:
                    continue
                seen.add(name)
                drawn = netlist_values(target, parameters)
            except (KeyError, ValueError):
                rows.append((cell, name, "", "", "", f"unreadable size on line {line}"))
                continue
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


def figures(document, measured, sigma, values=RUN / "spec" / "values.csv"):
    """lines of the program's figures beside the run's; a figure with a row must have been measured"""
    predicted = document["predicted"]
    lines = []
    for corner in document["corners"]:
        p = dict(predicted[corner])
        p["tail_ua"] = p["devices"]["tail"]["current_ua"]
        if corner == "tt":
            p["supply_ua"] = document["currents_tt"]["supply"]
        m = measured.get(corner, {})
        paired, alone = [], []
        for key, label, row in FIGURES:
            if key in TT_ONLY and corner != "tt":
                continue
            if row is None:
                alone.append(f"  {label:24s} {p[key]:10.3f}")
                continue
            if row not in m:
                raise RunError(f"{shown(values)} has no {row} at {corner}")
            paired.append(f"  {label:24s} {p[key]:10.3f} {m[row]:10.3f}")
        lines.append(f"\n{corner}")
        lines.append(f"  {'figure':24s} {'program':>10s} {'measured':>10s}")
        lines += paired
        lines.append(f"  {'figure, program only':24s} {'program':>10s}")
        lines += alone
    if sigma is None:
        raise RunError(f"{shown(values)} has no offset_untrimmed_sigma")
    lines.append(f"\noffset sigma before trim (mV): program {document['offset_sigma_mv']:.3f}, measured {sigma:.3f}")
    lines.append(f"gain sigma from the divider (%): program {document['gain_sigma_percent']:.3f}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sizing.compare")
    parser.add_argument("--sizes", type=Path, default=SIZES)
    parser.add_argument("--run", type=Path, default=RUN, help="folder of a signoff run of signoff/rinola.toml")
    parser.add_argument("--netlist", type=Path, default=NETLIST)
    args = parser.parse_args(argv)

    try:
        document = load_sizes(args.sizes)
        rows = check(args.netlist, args.sizes)
        run, measured, sigma = measured_run(args.run)
        lines = figures(document, measured, sigma, args.run / "spec" / "values.csv")
    except InputError as error:
        print(f"compare: {error}", file=sys.stderr)
        sys.exit(1)

    bad = [r for r in rows if r[5]]
    print(f"{'cell':11s} {'instance':9s} {'role':15s} {'program':28s} {'netlist':28s}")
    for cell, name, role, wanted, drawn, problem in rows:
        print(f"{cell:11s} {name:9s} {role:15s} {wanted:28s} {drawn:28s} {problem}")
    print(f"\nmeasured: {run}")
    print("\n".join(lines))
    if bad:
        print(f"\ncompare: {len(bad)} device(s) differ from the program or have no role", file=sys.stderr)
        sys.exit(1)
    print(f"\ncompare: {len(rows)} devices agree with {shown(args.sizes)}")


if __name__ == "__main__":
    main()
