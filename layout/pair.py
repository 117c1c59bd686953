import json
import warnings
from pathlib import Path

import gdstk

import devices as dv

SIZES = Path(__file__).resolve().parent.parent / "sizing" / "sizes.json"

ROW_GAP = 300          # poly extent to poly extent of stacked rows, over gat.b1 (0.25)
GATE_STRAP = 300       # metal2 gate strap, a via1 with 55 nm each side
RAIL_TO_STRAP = 300    # metal2 rail end to a gate strap, over mn.e (0.24)
M1_SPACE_WIDE = 220    # next to the ring metal1 (0.36 wide), section 5.16 m1.e
WELL_GAP = 2300        # ring activ to ring activ: nw.e (0.24) twice and 1.82 of pwell, section 5.1 nw.b1 (1.80)
DRAIN_STRAP = 1000     # metal3 for fa and fb
DRAIN_PITCH = 3000     # centre of the array to a drain strap
TAIL_STRAP = 3000      # metal3 for cs
PORT = 1000            # length of a port box from the piece's edge


def device_sizes(cell="fc_stage"):
    with open(SIZES) as f:
        return json.load(f)["devices"][cell]


def _nm_box(box):
    return tuple(dv.nm(v) for v in box)


def _boxes(ports, net, layer):
    return [_nm_box(b) for lay, b in ports.get(net, []) if lay == dv.LAYER[layer]]


def _buses(ports, net):
    activ = _nm_box(ports["@activ"])
    return [b for b in _boxes(ports, net, "metal1") if b[3] <= activ[1] or b[1] >= activ[3]]


def _extent(ports):
    return dv.grow(_nm_box(ports["@tgo"]), -dv.TGO_OVER_GATE)


def _place(top, cell, ports, x, y):
    top.add(gdstk.Reference(cell, (x / 1000, y / 1000)))
    return dv.moved(ports, x / 1000, y / 1000)


def _bus_via(cell, bus, x):
    # the bus (0.26) is narrower than via_array's pad, so the cut sits on it with
    # 35 nm of side enclosure (v1.c) and the metal1 runs on to the strap
    half = dv.VIA // 2
    y = (bus[1] + bus[3]) // 2
    if x < bus[0]:
        dv.rect(cell, "metal1", (x - half - dv.VIA_ENDCAP, bus[1], bus[0], bus[3]))
    else:
        dv.rect(cell, "metal1", (bus[2], bus[1], x + half + dv.VIA_ENDCAP, bus[3]))
    dv.rect(cell, "via1", (x - half, y - half, x + half, y + half))


def _to_ring(cell, bus, ring_inner, sides=("left", "right")):
    overlap = 100
    if "left" in sides:
        dv.rect(cell, "metal1", (ring_inner[0] - overlap, bus[1], bus[0], bus[3]))
    if "right" in sides:
        dv.rect(cell, "metal1", (bus[2], bus[1], ring_inner[2] + overlap, bus[3]))


def _strap_channel(rail_x0, rail_x1):
    """x of the left and right gate straps' centres, and the ring inner edges
    that keep the via's metal1 clear of the ring."""
    left = rail_x0 - RAIL_TO_STRAP - GATE_STRAP // 2
    right = rail_x1 + RAIL_TO_STRAP + GATE_STRAP // 2
    reach = dv.VIA // 2 + dv.VIA_ENDCAP + M1_SPACE_WIDE - dv.TIE_METAL_INSET
    return left, right, left - reach, right + reach


def _rails(ports_list):
    boxes = [b for p in ports_list for net in p if not net.startswith("@")
             for b in _boxes(p, net, "metal2")]
    return min(b[0] for b in boxes), max(b[2] for b in boxes)


def _vstrap(cell, layer, x, width, y0, y1):
    box = (x - width // 2, y0, x + width // 2, y1)
    dv.rect(cell, layer, box)
    return box


def _row_patterns(fingers, rows):
    if rows % 2 or fingers % (2 * rows):
        raise ValueError(f"{fingers} fingers do not fill {rows} rows of 2-finger groups")
    groups = fingers // rows
    first = ("ABBA" * groups)[:groups]
    second = first.translate(str.maketrans("AB", "BA"))
    return ["D" + "".join(c * 2 for c in g) + "D" for g in [first, second] * (rows // 2)]


def _centroids(rows):
    """Gate centroids (x, y) of A and B over placed rows given as (pattern, ports, l)."""
    sums = {"A": [0, 0, 0], "B": [0, 0, 0]}
    for pattern, ports, length in rows:
        activ = _nm_box(ports["@activ"])
        pitch = length + dv.SD_WIDTH
        for i, c in enumerate(pattern):
            if c in sums:
                sums[c][0] += activ[0] + dv.SD_WIDTH + i * pitch + length / 2
                sums[c][1] += (activ[1] + activ[3]) / 2
                sums[c][2] += 1
    return {c: (s[0] / s[2], s[1] / s[2]) for c, s in sums.items()}


def pair(name="pair", rows=4, tail_rows=2):
    """The input pair (xm1, xm2) in a common-centroid array on its own cs well,
    and the tail (xtail) above it in a vdd well.

    Returns (cell, bbox um, ports) where ports maps fa, fb, inp, inn, vbp, vdd and
    cs to (metal layer name, box um). fa, fb, inp and inn are on the bottom edge,
    vbp and vdd on the top edge, cs lies on the tail strap between the wells.
    """
    sizes = device_sizes()
    xm1, xm2, tail = sizes["xm1"], sizes["xm2"], sizes["xtail"]
    if any(xm1[k] != xm2[k] for k in ("w", "l", "ng")):
        raise ValueError("xm1 and xm2 differ in size")
    w_pair, l_pair = xm1["w"] / xm1["ng"], xm1["l"]
    w_tail, l_tail = tail["w"] / tail["ng"], tail["l"]
    top = gdstk.Cell(name)

    # pair rows, a dummy row at each end and a tie strip across the middle
    nets = {"A": {"d": "fa", "g": "inp", "s": "cs"},
            "B": {"d": "fb", "g": "inn", "s": "cs"}}
    shorted = {"A": {"d": "cs", "g": "cs", "s": "cs"}}
    patterns = _row_patterns(xm1["ng"], rows)
    width = len(patterns[0])
    specs = [("dummy_bottom", "A" * width, shorted, "bottom", None)]
    for i, pattern in enumerate(patterns):
        # the upper half is gated from above, so the array mirrors about its
        # middle with A and B exchanged. Rails read fa, cs, fb downwards in every row.
        side = "bottom" if i < rows // 2 else "top"
        order = ["fa", "cs", "fb"] if side == "bottom" else ["fb", "cs", "fa"]
        specs.append((f"row{i}", pattern, nets, side, order))
    specs.append(("dummy_top", "A" * width, shorted, "top", None))

    placed = []
    y = 0
    tie = None
    for k, (label, pattern, row_nets, side, order) in enumerate(specs):
        cell, ports = dv.mos(f"{name}_{label}", "pmos", w_pair, l_pair, pattern=pattern,
                             nets=row_nets, dummy="cs", gate_side=side, rail_order=order,
                             well=False)
        if k == rows // 2 + 1:
            # tie strip outside the thick oxide, so tgo.b (0.27) on both sides
            tgo_top = placed[-1][1]["@tgo"][3]
            tie = (dv.nm(tgo_top) + dv.TGO_TO_ACT, dv.nm(tgo_top) + dv.TGO_TO_ACT + dv.TIE_WIDTH)
            y = tie[1] + dv.TGO_TO_ACT + dv.TGO_OVER_GATE
        ports = _place(top, cell, ports, 0, y - _extent(ports)[1])
        placed.append((pattern, ports, row_nets))
        y = _extent(ports)[3] + ROW_GAP

    centres = _centroids([(p, ports, dv.nm(l_pair)) for p, ports, n in placed if n is nets])
    if abs(centres["A"][0] - centres["B"][0]) > 1 or abs(centres["A"][1] - centres["B"][1]) > 1:
        raise ValueError(f"centroids differ: {centres}")

    # cs ring, with room for the gate straps at both sides
    row_ports = [ports for _, ports, _ in placed]
    rail_x0, rail_x1 = _rails(row_ports)
    inp_x, inn_x, ring_x0, ring_x1 = _strap_channel(rail_x0, rail_x1)
    tgo = dv.union_box(_nm_box(p["@tgo"]) for p in row_ports)
    inner = dv.grow(tgo, dv.TGO_TO_ACT)
    inner = (min(inner[0], ring_x0), inner[1], max(inner[2], ring_x1), inner[3])
    # the tie strip across the middle keeps lu.a (20 um), which the ring's own
    # reach warning cannot see
    with warnings.catch_warnings():
        warnings.filterwarnings("ignore", message="ring cs")
        cs_ring = dv.ring(top, "ntap", dv.um_box(inner), "cs")
    cs_bottom, cs_top, cs_left, cs_right = (_nm_box(b) for _, b in cs_ring["cs"])
    outer = _nm_box(cs_ring["@outer"])
    bottom_edge = outer[1] - dv.NW_ENC_NTIE

    strip = (inner[0] + dv.ACT_SPACE, tie[0], inner[2] - dv.ACT_SPACE, tie[1])
    strip_metal = _nm_box(dv.tap(top, "ntap", dv.um_box(strip), "cs")["cs"][0][1])
    dv.rect(top, "metal1", (inner[0] - 100, strip_metal[1], strip_metal[0] + 100, strip_metal[3]))
    dv.rect(top, "metal1", (strip_metal[2] - 100, strip_metal[1], inner[2] + 100, strip_metal[3]))

    # gates: inp at the left, inn at the right, dummies to the ring
    gate_top = 0
    for ports in row_ports:
        for bus in _buses(ports, "inp"):
            _bus_via(top, bus, inp_x)
            gate_top = max(gate_top, bus[3])
        for bus in _buses(ports, "inn"):
            _bus_via(top, bus, inn_x)
            gate_top = max(gate_top, bus[3])
        for bus in _buses(ports, "cs"):
            _to_ring(top, bus, inner)
    gate_top += dv.VIA_ENDCAP
    inp = _vstrap(top, "metal2", inp_x, GATE_STRAP, bottom_edge, gate_top)
    inn = _vstrap(top, "metal2", inn_x, GATE_STRAP, bottom_edge, gate_top)

    # drains, one metal3 strap each, equal in length
    centre = (rail_x0 + rail_x1) // 2
    drain_top = max(b[3] for p in row_ports for net in ("fa", "fb")
                    for b in _boxes(p, net, "metal2"))
    fa = _vstrap(top, "metal3", centre - DRAIN_PITCH, DRAIN_STRAP, bottom_edge, drain_top)
    fb = _vstrap(top, "metal3", centre + DRAIN_PITCH, DRAIN_STRAP, bottom_edge, drain_top)
    for ports in row_ports:
        for net, strap in (("fa", fa), ("fb", fb)):
            for rail in _boxes(ports, net, "metal2"):
                dv.via_array(top, 2, dv.um_box((strap[0], rail[1], strap[2], rail[3])))

    # tail rows in the vdd well above
    counts = [tail["ng"] // tail_rows] * tail_rows
    counts[0] += tail["ng"] - sum(counts)
    tail_nets = {"A": {"d": "cs", "g": "vbp", "s": "vdd"}}
    supply = {"A": {"d": "vdd", "g": "vdd", "s": "vdd"}}
    pitch = dv.nm(l_tail) + dv.SD_WIDTH
    span = (max(counts) + 2) * pitch + dv.SD_WIDTH
    if any(n % 2 for n in counts):
        span += dv.ACT_SPACE + pitch + dv.SD_WIDTH
    x = dv.snap(centre - span // 2)
    y = outer[3] + WELL_GAP + dv.TIE_WIDTH + dv.TGO_TO_ACT + dv.TGO_OVER_GATE
    tail_ports = []
    for i, n in enumerate(counts):
        # an odd row ends on its drain, where a dummy sharing the strip would stay
        # in LVS, so that end gets a dummy on its own activ instead
        pattern = "D" + "A" * n + ("D" if n % 2 == 0 else "")
        cell, ports = dv.mos(f"{name}_tail{i}", "pmos", w_tail, l_tail, pattern=pattern,
                             nets=tail_nets, dummy="vdd", rail_order=["vdd", "cs"], well=False)
        origin_y = y - _extent(ports)[1]
        ports = _place(top, cell, ports, x, origin_y)
        tail_ports.append(ports)
        if n % 2:
            cell, ports = dv.mos(f"{name}_tail{i}_end", "pmos", w_tail, l_tail, pattern="A",
                                 nets=supply, dummy="vdd", well=False)
            end_x = dv.nm(tail_ports[-1]["@activ"][2]) + dv.ACT_SPACE
            tail_ports.append(_place(top, cell, ports, end_x, origin_y))
        y = max(_extent(p)[3] for p in tail_ports) + ROW_GAP

    # vdd ring, with room for the vbp strap at the left
    rail_x0, rail_x1 = _rails(tail_ports)
    vbp_x, _, ring_x0, _ = _strap_channel(rail_x0, rail_x1)
    tgo = dv.union_box(_nm_box(p["@tgo"]) for p in tail_ports)
    inner = dv.grow(tgo, dv.TGO_TO_ACT)
    inner = (min(inner[0], ring_x0), inner[1], inner[2], inner[3])
    vdd_ring = dv.ring(top, "ntap", dv.um_box(inner), "vdd")
    vdd_bottom, vdd_top, vdd_left, vdd_right = (_nm_box(b) for _, b in vdd_ring["vdd"])
    top_edge = _nm_box(vdd_ring["@outer"])[3] + dv.NW_ENC_NTIE

    # an end dummy's rail lies under the extension of its row's vdd rail
    extended = []
    for ports in tail_ports:
        for bus in _buses(ports, "vbp"):
            _bus_via(top, bus, vbp_x)
        for bus in _buses(ports, "vdd"):
            _to_ring(top, bus, inner, sides=("right",))
        for rail in _boxes(ports, "vdd", "metal2"):
            if any(rail[1] < y1 and rail[3] > y0 for y0, y1 in extended):
                continue
            extended.append((rail[1], rail[3]))
            dv.rect(top, "metal2", (rail[2], rail[1], vdd_right[0], rail[3]))
            dv.via_array(top, 1, dv.um_box((vdd_right[0], rail[1], vdd_right[2], rail[3])))
    vbp_bottom = min(b[1] for p in tail_ports for b in _buses(p, "vbp")) - dv.VIA_ENDCAP
    vbp = _vstrap(top, "metal2", vbp_x, GATE_STRAP, vbp_bottom, top_edge)

    vdd_x0 = centre + TAIL_STRAP
    dv.via_array(top, 1, dv.um_box((vdd_x0, vdd_top[1], vdd_top[2], vdd_top[3])))
    vdd = (vdd_x0, min(vdd_top[1], top_edge - PORT), vdd_top[2], top_edge)
    dv.rect(top, "metal2", vdd)

    # tail strap from the tail drains down over the pair sources
    cs_rails = [b for p in row_ports + tail_ports for b in _boxes(p, "cs", "metal2")]
    cs = _vstrap(top, "metal3", centre, TAIL_STRAP, min(b[1] for b in cs_rails),
                 max(b[3] for b in cs_rails))
    for rail in cs_rails:
        if rail[0] < cs[0] and rail[2] > cs[2]:
            dv.via_array(top, 2, dv.um_box((cs[0], rail[1], cs[2], rail[3])))
    stack = (cs[0], cs_top[1], cs[2], cs_top[3])
    dv.via_array(top, 1, dv.um_box(stack))
    dv.via_array(top, 2, dv.um_box(stack))

    # ports
    x0 = min(outer[0], _nm_box(vdd_ring["@outer"])[0]) - dv.NW_ENC_NTIE
    x1 = max(outer[2], _nm_box(vdd_ring["@outer"])[2]) + dv.NW_ENC_NTIE
    bbox = dv.um_box((x0, bottom_edge, x1, top_edge))
    at_bottom = lambda b: (b[0], bottom_edge, b[2], bottom_edge + PORT)
    at_top = lambda b: (b[0], top_edge - PORT, b[2], top_edge)
    ports = {
        "fa": ("metal3", at_bottom(fa)),
        "fb": ("metal3", at_bottom(fb)),
        "inp": ("metal2", at_bottom(inp)),
        "inn": ("metal2", at_bottom(inn)),
        "vbp": ("metal2", at_top(vbp)),
        "vdd": ("metal2", at_top(vdd)),
        "cs": ("metal3", (cs[0], outer[3], cs[2], outer[3] + WELL_GAP)),
    }
    return top, bbox, {net: (layer, dv.um_box(box)) for net, (layer, box) in ports.items()}


if __name__ == "__main__":
    out = Path(__file__).resolve().parent.parent / "build" / "gds"
    out.mkdir(parents=True, exist_ok=True)
    cell, bbox, ports = pair()
    for net, (layer, box) in ports.items():
        dv.label(cell, layer, net, box)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell, *cell.dependencies(True))
    library.write_gds(str(out / "pair.gds"))
    print(f"pair: {bbox[2] - bbox[0]:.2f} x {bbox[3] - bbox[1]:.2f} um, box {bbox}")
    for net, (layer, box) in ports.items():
        print(f"  {net:4} {layer} {box}")
