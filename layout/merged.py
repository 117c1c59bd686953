"""Magic's flat extraction of a drawn leaf with its fingers merged back into the schematic's devices."""

import re
import sys
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
EXTRACTED = ROOT / "build" / "extracted"
CELLS = ("rinola_core", "bias", "out_stage", "fb_divider")
MOS = ("sg13_hv_nmos", "sg13_hv_pmos")
PASSED = ("rppd", "rhigh", "cap_cmim")
SUMMED = ("w", "l", "ad", "as", "pd", "ps")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class MergeError(ValueError):
    pass


def number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)([fpnum]?)", text.strip().lower())
    if not match:
        raise MergeError(f"not a number: {text}")
    return float(match.group(1)) * SCALE[match.group(2)]


def parse_mos(tokens):
    drain, gate, source, bulk, model = tokens[1:6]
    parameters = {}
    for token in tokens[6:]:
        key, equals, value = token.partition("=")
        if not equals:
            raise MergeError(f"unexpected token {token} on {tokens[0]}")
        parameters[key.lower()] = value
    for key in ("w", "l"):
        if key not in parameters:
            raise MergeError(f"{tokens[0]} has no {key}")
    return drain, gate, source, bulk, model, parameters


def merge(text):
    """The merged netlist as text, and the counts of fingers, devices and dropped dummies.
    Fingers with the same model, length, gate, bulk and pair of source and drain nets become
    one device of their summed width with ng fingers and summed junction terms. A finger with
    every terminal on one net is a shorted dummy and is dropped."""
    header, footer, capacitors = [], [], []
    groups = defaultdict(list)
    fingers = dropped = 0
    inside = False
    for line in text.splitlines():
        tokens = line.split()
        if not tokens or tokens[0].startswith("*"):
            (capacitors if inside else header).append(line)
            continue
        word = tokens[0].lower()
        if word == ".subckt":
            inside = True
            header.append(line)
        elif word == ".ends":
            footer.append(line)
            inside = False
        elif word.startswith("x") and len(tokens) > 5 and tokens[5] in MOS:
            fingers += 1
            drain, gate, source, bulk, model, parameters = parse_mos(tokens)
            if drain == gate == source == bulk:
                dropped += 1
                continue
            # a finger drawn the other way round has its drain and source exchanged
            ends = tuple(sorted((drain, source)))
            flipped = (drain, source) != ends
            groups[(model, parameters["l"], gate, bulk, ends)].append((flipped, parameters))
        elif word.startswith("x") and any(token in PASSED for token in tokens[3:5]):
            capacitors.append(line)
        elif word[0] in "cr" and len(tokens) >= 4:
            capacitors.append(line)
        else:
            raise MergeError(f"unread line: {line}")
    if not header or not footer:
        raise MergeError("no .subckt ... .ends in the netlist")
    if not groups:
        raise MergeError("no MOS device in the netlist")

    devices = []
    for index, ((model, length, gate, bulk, (first, second)), members) in enumerate(sorted(groups.items())):
        total = defaultdict(float)
        for flipped, parameters in members:
            total["w"] += number(parameters["w"])
            # junction terms follow the net they sit on, whichever way the finger was drawn
            for near, far in (("ad", "as"), ("pd", "ps")):
                on_first, on_second = (far, near) if flipped else (near, far)
                total[near] += number(parameters.get(on_first, "0"))
                total[far] += number(parameters.get(on_second, "0"))
        # every other parameter (pre_layout) must agree across the fingers and is passed on
        others = {tuple(sorted((k, v) for k, v in parameters.items() if k not in SUMMED)) for _, parameters in members}
        if len(others) != 1:
            raise MergeError(f"fingers of {model} on {first}, {gate}, {second} differ in {sorted(others)}")
        rest = "".join(f" {k}={v}" for k, v in others.pop())
        devices.append(
            f"X{index} {first} {gate} {second} {bulk} {model} w={total['w'] * 1e6:.6g}u l={length} "
            f"ng={len(members)} ad={total['ad']:.6g} pd={total['pd']:.6g} as={total['as']:.6g} "
            f"ps={total['ps']:.6g}{rest}")
    merged = "\n".join(header + devices + capacitors + footer) + "\n"
    return merged, fingers, len(devices), dropped


def main(argv=None):
    args = sys.argv[1:] if argv is None else argv
    if len(args) != 1 or args[0] not in CELLS:
        print(f"usage: python3 layout/merged.py CELL, CELL one of {', '.join(CELLS)}", file=sys.stderr)
        return 2
    cell = args[0]
    source = EXTRACTED / f"{cell}.spice"
    target = EXTRACTED / f"{cell}_merged.spice"
    if not source.exists():
        print(f"merged: {source.relative_to(ROOT)} is missing, run signoff extract first", file=sys.stderr)
        return 1
    try:
        text, fingers, devices, dropped = merge(source.read_text())
    except MergeError as error:
        print(f"merged: {cell}: {error}", file=sys.stderr)
        return 1
    target.write_text("* generated by layout/merged.py from Magic's extraction, do not edit\n" + text)
    print(f"merged: {fingers} fingers into {devices} devices, {dropped} shorted dummies dropped, "
          f"wrote {target.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
