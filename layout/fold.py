import json
import pathlib

import gdstk

import devices as dev

ROOT = pathlib.Path(__file__).resolve().parent.parent
SIZES = ROOT / "sizing" / "sizes.json"
CELL = "fc_stage"

LINE = 0.5          # metal3 verticals
BIAS_LINE = 0.3     # metal2 bias runs
PAD = (dev.VIA + 2 * dev.VIA_ENDCAP) / 1000
LINE_SPACE = 0.6
DRAIN_RAIL = 0.5
SOURCE_RAIL = 2.0
RISER_SPACE = 2.0   # fa and fb to their neighbouring risers (x, vbpc)
WELL_GAP = 1.0      # p+ ring to the mirror's nwell, over nw.f
VBN_OFFSET = 0.9    # vbn riser beside each sink row end
SINK_MARGIN = 1.5   # ring clearance at the sink row ends, room for the vbn riser


def r(value):
    return round(value * 200) / 200


def box(cell, layer, b):
    return dev.rect(cell, layer, tuple(dev.nm(v) for v in b))


def place(top, cell, ports, x, y):
    x, y = r(x), r(y)
    top.add(gdstk.Reference(cell, (x, y)))
    return dev.moved(ports, x, y)


def shapes(ports, net, layer):
    return [b for lay, b in ports[net] if lay == dev.LAYER[layer]]


def rail(ports, net):
    return shapes(ports, net, "metal2")[0]


def bus(ports, net):
    """The metal1 gate bus of a net, the one shape outside the activ rows."""
    activ = ports["@activ"]
    return [b for b in shapes(ports, net, "metal1") if b[3] <= activ[1] or b[1] >= activ[3]][0]


def strips(ports, net):
    activ = ports["@activ"]
    return sorted((b for b in shapes(ports, net, "metal1") if activ[1] <= b[1] < activ[3]),
                  key=lambda b: b[0])


def bus_via(cell, x, bus_box, up=2):
    # the bus is only 0.26 high, so metal1 keeps the bus height; the metal2 and
    # metal3 pads take the endcap along x only, which keeps them 0.24 (m2.e) from
    # the rails over the activ
    half = dev.VIA / 2000
    y = r((bus_box[1] + bus_box[3]) / 2)
    side = half + dev.VIA_ENC_SIDE / 2000
    box(cell, "metal1", (x - PAD / 2, bus_box[1], x + PAD / 2, bus_box[3]))
    box(cell, "via1", (x - half, y - half, x + half, y + half))
    if up == 3:
        # a lone pad, wide enough for the metal2 minimum area (m2.d, 0.144 um2)
        box(cell, "metal2", (x - 0.4, y - side, x + 0.4, y + side))
        box(cell, "via2", (x - half, y - half, x + half, y + half))
        box(cell, "metal3", (x - PAD / 2, y - side, x + PAD / 2, y + side))
    else:
        box(cell, "metal2", (x - PAD / 2, y - side, x + PAD / 2, y + side))
    return y


def riser(cell, x, y0, y1, landings):
    """A metal3 vertical at x with via2 arrays on the metal2 boxes given."""
    line = dev.strap(cell, "metal3", (x - LINE / 2, y0, x + LINE / 2, y1))
    for land in landings:
        dev.via_array(cell, 2, (x - LINE / 2, land[1], x + LINE / 2, land[3]))
    return line


def extend(cell, rail_box, x):
    """Run a metal2 rail sideways until it covers a riser at x."""
    x0 = min(rail_box[0], x - LINE / 2)
    x1 = max(rail_box[2], x + LINE / 2)
    return dev.strap(cell, "metal2", (x0, rail_box[1], x1, rail_box[3]))


def row_rails(cell, ports, order):
    """Metal2 rails across a placed sink row, top to bottom in order.

    The rails of mos() fill the finger width and put some 30 fF of metal2 over the
    4 um gates on each of fa and fb, so the drain rails here are narrow.
    """
    span = strips(ports, "vss")[0]
    y0, y1 = span[1], span[3]
    middle = r((y0 + y1) / 2)
    size = {net: SOURCE_RAIL if net == "vss" else DRAIN_RAIL for net in order}
    heights = {order[0]: (y1 - size[order[0]], y1), order[2]: (y0, y0 + size[order[2]]),
               order[1]: (middle - size[order[1]] / 2, middle + size[order[1]] / 2)}
    half = dev.VIA / 2000
    out = {}
    for net, (bottom, top) in heights.items():
        ends = strips(ports, net)
        centre = r((bottom + top) / 2)
        for strip in ends:
            x = r((strip[0] + strip[2]) / 2)
            box(cell, "via1", (x - half, centre - half, x + half, centre + half))
        x0 = r((ends[0][0] + ends[0][2]) / 2) - PAD / 2
        x1 = r((ends[-1][0] + ends[-1][2]) / 2) + PAD / 2
        out[net] = dev.strap(cell, "metal2", (x0, bottom, x1, top))
    return out


def load_sizes():
    devices = json.loads(SIZES.read_text())["devices"][CELL]

    def finger(name):
        d = devices[name]
        if d["ng"] % 2:
            raise ValueError(f"{name}: ng {d['ng']} is odd, the rows end on sources")
        return d["w"] / d["ng"], d["l"], d["ng"]

    return finger


def sink_patterns(fingers):
    # 2-finger groups alternate along each row and swap between the rows, so both
    # devices have the same x centroid and every row ends on a vss source
    groups = fingers // 2
    lower = "".join("AB"[i % 2] * 2 for i in range(groups))
    upper = lower.translate(str.maketrans("AB", "BA"))
    return "D" + upper + "D", "D" + lower + "D"


def mirror_pattern(fingers):
    groups = fingers // 2
    seq = "ABBA" * (groups // 2) + "AB" * (groups % 2)
    return "D" + "".join(c * 2 for c in seq) + "D"


def fold(name="fold"):
    """The folding sinks, nmos cascodes and pmos cascode mirror of fc_stage.

    Returns (cell, bbox, ports): bbox in um with the origin at the lower sink
    row's activ corner, ports {net: (metal name, box um)} on the piece's edges.
    fa, fb, x, vbpc and vdd are on the top edge, vss and vbnc on the bottom and
    vbn on the left (repeated on the right edge, unlabelled).
    """
    finger = load_sizes()
    top = gdstk.Cell(name)
    cells = []

    # sink rows
    w, l, ng = finger("xs1")
    if finger("xs2") != (w, l, ng):
        raise ValueError("xs1 and xs2 differ")
    sink_nets = {"A": {"d": "fa", "g": "vbn", "s": "vss"},
                 "B": {"d": "fb", "g": "vbn", "s": "vss"}}
    upper_pattern, lower_pattern = sink_patterns(ng)
    rows = []
    for tag, pattern, side in (("lower", lower_pattern, "bottom"), ("upper", upper_pattern, "top")):
        cell, ports = dev.mos(f"{name}_sinks_{tag}", "nmos", w, l, pattern=pattern,
                              nets=sink_nets, dummy="vss", gate_side=side, rails=False)
        cells.append(cell)
        rows.append((cell, ports))
    pitch = r(rows[0][1]["@tgo"][3] - rows[1][1]["@tgo"][1])
    lower = place(top, rows[0][0], rows[0][1], 0, 0)
    upper = place(top, rows[1][0], rows[1][1], 0, pitch)

    # the upper row is flipped, so the vss rails face each other and each drain net
    # has one rail beside a vbn bus and one in the middle of a row
    sink_rail = [row_rails(top, lower, ["vss", "fa", "fb"]),
                 row_rails(top, upper, ["fa", "fb", "vss"])]
    width = lower["@activ"][2]
    centre = r(width / 2)

    # nmos cascodes
    w, l, ng = finger("xc1")
    cascode = {}
    for inst, drain, source in (("xc1", "x", "fa"), ("xc2", "md", "fb")):
        cell, ports = dev.mos(f"{name}_{inst}", "nmos", w, l, fingers=ng,
                              nets={"A": {"d": drain, "g": "vbnc", "s": source}},
                              rail_order=[drain, source])
        cells.append(cell)
        cascode[inst] = (cell, ports)
    ncas_width = cascode["xc1"][1]["@activ"][2]
    ncas_y = r(upper["@tgo"][3] - cascode["xc1"][1]["@tgo"][1])

    # pmos mirror and cascodes
    w, l, ng = finger("xp1")
    mirror_cell, mirror_ports = dev.mos(
        f"{name}_mirror", "pmos", w, l, pattern=mirror_pattern(ng),
        nets={"A": {"d": "px", "g": "md", "s": "vdd"},
              "B": {"d": "pd", "g": "md", "s": "vdd"}},
        dummy="vdd", rail_order=["px", "vdd", "pd"])
    cells.append(mirror_cell)
    w, l, ng = finger("xp3")
    pcascode = {}
    for inst, drain, source in (("xp3", "x", "px"), ("xp4", "md", "pd")):
        cell, ports = dev.mos(f"{name}_{inst}", "pmos", w, l, fingers=ng,
                              nets={"A": {"d": drain, "g": "vbpc", "s": source}},
                              rail_order=[source, drain])
        cells.append(cell)
        pcascode[inst] = (cell, ports)
    pcas_width = pcascode["xp3"][1]["@activ"][2]

    # riser columns: x and vbpc just outside the mirror's well, fa and fb outside them
    offset = r(pcas_width / 2 + 1.4)
    tgo = mirror_ports["@tgo"]
    well_half = max((tgo[2] - tgo[0]) / 2, offset + pcas_width / 2 + dev.TGO_OVER_GATE / 1000) \
        + (dev.TGO_TO_ACT + dev.TIE_WIDTH + dev.NW_ENC_NTIE) / 1000
    inner_column = r(well_half + LINE_SPACE + LINE / 2)
    outer_column = r(inner_column + LINE + RISER_SPACE)
    column = {"x": centre - inner_column, "vbpc": centre + inner_column,
              "fa": centre - outer_column, "fb": centre + outer_column}

    # nmos cascodes under the x and vbpc columns
    ncas = {}
    for inst, side in (("xc1", -1), ("xc2", 1)):
        cell, ports = cascode[inst]
        ncas[inst] = place(top, cell, ports, centre + side * inner_column - ncas_width / 2, ncas_y)

    # p+ ring around the nmos devices
    nmos_tgo = dev.union_box([lower["@tgo"], upper["@tgo"], ncas["xc1"]["@tgo"],
                              ncas["xc2"]["@tgo"]])
    box(top, "thickgateox", nmos_tgo)
    gap = dev.TGO_TO_ACT / 1000
    inner = (r(-SINK_MARGIN), r(nmos_tgo[1] - gap),
             r(width + SINK_MARGIN), r(nmos_tgo[3] + gap))
    pring = dev.ring(top, "ptap", inner, "vss")
    pring_outer = pring["@outer"]
    pside = {name_: b for name_, b in zip(("bottom", "top", "left", "right"),
                                            shapes(pring, "vss", "metal1"))}

    # mirror above the p+ ring, inside its own n-well ring
    well_bottom = pring_outer[3] + dev.PSD_ENC_PACT_PWELL / 1000 + WELL_GAP
    ring_width = dev.TIE_WIDTH / 1000
    pcas_tgo = pcascode["xp3"][1]["@tgo"]
    pcas_y = r(well_bottom + dev.NW_ENC_NTIE / 1000 + ring_width + gap - pcas_tgo[1])
    pcas = {}
    for inst, side in (("xp3", -1), ("xp4", 1)):
        cell, ports = pcascode[inst]
        pcas[inst] = place(top, cell, ports, centre + side * offset - pcas_width / 2, pcas_y)
    mirror_y = r(pcas["xp3"]["@tgo"][3] - mirror_ports["@tgo"][1])
    mirror = place(top, mirror_cell, mirror_ports,
                   centre - mirror_ports["@activ"][2] / 2, mirror_y)
    pmos_tgo = dev.union_box([mirror["@tgo"], pcas["xp3"]["@tgo"], pcas["xp4"]["@tgo"]])
    box(top, "thickgateox", pmos_tgo)
    nring = dev.ring_around(top, "ntap", [pmos_tgo], "vdd")
    nside = {name_: b for name_, b in zip(("bottom", "top", "left", "right"),
                                            shapes(nring, "vdd", "metal1"))}
    nwell = dev.grow(tuple(dev.nm(v) for v in nring["@outer"]), dev.NW_ENC_NTIE)
    nwell = dev.um_box(nwell)
    top_edge = nwell[3]
    if nwell[2] > column["vbpc"] - LINE / 2 - LINE_SPACE:
        raise ValueError("the vbpc riser runs over the well")

    # sink rows to the ring: vss strips, dummy gate buses
    for row in (lower, upper):
        ends = strips(row, "vss")
        dev.strap(top, "metal1", (pside["left"][0], ends[0][1], ends[0][2], ends[0][3]))
        dev.strap(top, "metal1", (ends[-1][0], ends[-1][1], pside["right"][2], ends[-1][3]))
        dummy_bus = bus(row, "vss")
        dev.strap(top, "metal1", (pside["left"][0], dummy_bus[1], pside["right"][2], dummy_bus[3]))

    # vbn: each row's bus runs out to a metal2 riser at both row ends
    vbn_ports = []
    for side, x in ((-1, -VBN_OFFSET), (1, width + VBN_OFFSET)):
        ys = []
        for row in (lower, upper):
            gate_bus = bus(row, "vbn")
            x0, x1 = (x - PAD / 2, gate_bus[2]) if side < 0 else (gate_bus[0], x + PAD / 2)
            dev.strap(top, "metal1", (x0, gate_bus[1], x1, gate_bus[3]))
            ys.append(bus_via(top, x, gate_bus))
        dev.strap(top, "metal2", (x - PAD / 2, ys[0] - 0.1, x + PAD / 2, ys[1] + 0.1))
        edge = pring_outer[0] - dev.PSD_ENC_PACT_PWELL / 1000 if side < 0 else \
            pring_outer[2] + dev.PSD_ENC_PACT_PWELL / 1000
        stub = (min(edge, x), ys[1] - BIAS_LINE / 2, max(edge, x), ys[1] + BIAS_LINE / 2)
        vbn_ports.append(dev.strap(top, "metal2", stub))

    # vbnc: cascode buses joined across the centre, then down the centre line to the
    # bottom edge; a metal2 run along the upper row would load fa more than fb
    left_bus, right_bus = bus(ncas["xc1"], "vbnc"), bus(ncas["xc2"], "vbnc")
    dev.strap(top, "metal1", (left_bus[0], left_bus[1], right_bus[2], right_bus[3]))
    y = bus_via(top, centre, left_bus, up=3)
    bottom_edge = pring_outer[1] - dev.PSD_ENC_PACT_PWELL / 1000
    vbnc_line = riser(top, centre, bottom_edge, y + 0.1, [])

    # fa and fb: equal risers from the lower row to the top edge
    ports = {}
    bottom = min(sink_rail[0]["fa"][1], sink_rail[0]["fb"][1])
    for net, inst in (("fa", "xc1"), ("fb", "xc2")):
        x = column[net]
        landing = extend(top, rail(ncas[inst], net), x)
        line = riser(top, x, bottom, top_edge, [sink_rail[0][net], sink_rail[1][net], landing])
        ports[net] = ("metal3", (line[0], top_edge - 1.0, line[2], top_edge))

    # x: xc1 and xp3 drains meet on one riser
    x = column["x"]
    landings = [rail(ncas["xc1"], "x"), extend(top, rail(pcas["xp3"], "x"), x)]
    line = riser(top, x, landings[0][1], top_edge, landings)
    ports["x"] = ("metal3", (line[0], top_edge - 1.0, line[2], top_edge))

    # px and pd: each cascode column rises to its mirror rail
    for net, inst in (("px", "xp3"), ("pd", "xp4")):
        x = r((pcas[inst]["@activ"][0] + pcas[inst]["@activ"][2]) / 2)
        source = rail(pcas[inst], net)
        riser(top, x, source[1], rail(mirror, net)[3], [source, rail(mirror, net)])

    # md: xc2 drain over to the xp4 column, then to the mirror gates at the centre
    x = r((pcas["xp4"]["@activ"][0] + pcas["xp4"]["@activ"][2]) / 2)
    md_low, md_high = extend(top, rail(ncas["xc2"], "md"), x), rail(pcas["xp4"], "md")
    riser(top, x, md_low[1], md_high[3], [md_low, md_high])
    md_run = extend(top, md_high, centre)
    y = bus_via(top, centre, bus(mirror, "md"), up=3)
    riser(top, centre, md_run[1], y + 0.1, [md_run])

    # vbpc: cascode buses joined, metal2 to its riser beside the well
    left_bus, right_bus = bus(pcas["xp3"], "vbpc"), bus(pcas["xp4"], "vbpc")
    dev.strap(top, "metal1", (left_bus[0], left_bus[1], right_bus[2], right_bus[3]))
    y = bus_via(top, centre, left_bus)
    x = column["vbpc"]
    run = dev.strap(top, "metal2", (centre, y - 0.2, x + LINE / 2, y + 0.1))
    line = riser(top, x, run[1], top_edge, [run])
    ports["vbpc"] = ("metal3", (line[0], top_edge - 1.0, line[2], top_edge))

    # mirror to the n-well ring: vdd strips, dummy gate bus
    ends = strips(mirror, "vdd")
    dev.strap(top, "metal1", (nside["left"][0], ends[0][1], ends[0][2], ends[0][3]))
    dev.strap(top, "metal1", (ends[-1][0], ends[-1][1], nside["right"][2], ends[-1][3]))
    dummy_bus = bus(mirror, "vdd")
    dev.strap(top, "metal1", (nside["left"][0], dummy_bus[1], nside["right"][2], dummy_bus[3]))

    # supply straps on the ring sides
    ports["vdd"] = ("metal2", dev.via_array(top, 1, nside["top"]))
    ports["vss"] = ("metal2", dev.via_array(top, 1, pside["bottom"]))
    ports["vbn"] = ("metal2", vbn_ports[0])
    ports["vbnc"] = ("metal3", (vbnc_line[0], bottom_edge, vbnc_line[2], bottom_edge + 1.0))

    ports = {net: (metal, tuple(r(v) for v in port)) for net, (metal, port) in ports.items()}
    for net, (metal, port) in ports.items():
        dev.label(top, metal, net, port)
    bbox = top.bounding_box()
    return top, (bbox[0][0], bbox[0][1], bbox[1][0], bbox[1][1]), ports


if __name__ == "__main__":
    cell, bbox, ports = fold()
    out = ROOT / "build" / "gds"
    out.mkdir(parents=True, exist_ok=True)
    library = gdstk.Library()
    library.add(cell, *cell.dependencies(True))
    library.write_gds(out / "fold.gds")
    print(f"fold {bbox[2] - bbox[0]:.2f} x {bbox[3] - bbox[1]:.2f} um, bbox {bbox}")
    for net, (metal, port) in sorted(ports.items()):
        print(f"  {net:5s} {metal} {port}")
