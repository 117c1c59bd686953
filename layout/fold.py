import json
import math
import pathlib

import gdstk

import devices as dev
from devices import bus, on_grid as r, place, rail, rect_um as box, shapes, strips

ROOT = pathlib.Path(__file__).resolve().parent.parent
SIZES = ROOT / "sizing" / "sizes.json"
CELL = "fc_stage"

LINE = 0.5          # metal3 verticals
BIAS_LINE = 0.3     # metal2 bias runs
PAD = (dev.VIA + 2 * dev.VIA_ENDCAP) / 1000
LINE_SPACE = 0.6
DRAIN_RAIL = 0.5
SOURCE_RAIL = 1.5
MIRROR_SOURCE_RAIL = 1.0
RISER_SPACE = 2.0   # fa and fb to their neighbouring risers (x, vbpc)
WELL_GAP = 1.0      # p+ ring to the mirror's nwell, over nw.f
VBN_OFFSET = 0.9    # vbn riser beside each sink row end
SINK_MARGIN = 1.5   # ring clearance at the sink row ends, room for the vbn riser
RES_CLEAR = 0.6     # resistor implant or head to the metal1 run beside it
RES_GAP = 1.0       # poly to poly of two resistors side by side
RES_TO_RISER = 0.8  # resistor to the metal3 risers beside it
RES_TO_RING = 0.6   # resistor implant to the p+ ring's activ, over extb.c (0.31)
SAL_SPACE = 0.42    # sal.b, section 5.13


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


def row_rails(cell, ports, order, size):
    """Metal2 rails across a placed row, top to bottom in order, spread evenly
    over the strips, with a via1 on every strip of the rail's net."""
    span = strips(ports, order[0])[0]
    y0, y1 = span[1], span[3]
    gap = (y1 - y0 - sum(size[net] for net in order)) / (len(order) - 1)
    half = dev.VIA / 2000
    out = {}
    top = y1
    for net in order:
        bottom, top_edge = r(top - size[net]), r(top)
        top = top - size[net] - gap
        ends = strips(ports, net)
        centre = r((bottom + top_edge) / 2)
        for strip in ends:
            x = r((strip[0] + strip[2]) / 2)
            box(cell, "via1", (x - half, centre - half, x + half, centre + half))
        x0 = r((ends[0][0] + ends[0][2]) / 2) - PAD / 2
        x1 = r((ends[-1][0] + ends[-1][2]) / 2) + PAD / 2
        out[net] = dev.strap(cell, "metal2", (x0, bottom, x1, top_edge))
    return out


def island_cells(name, kind, w, l, islands, nets, supply, gate_side="bottom"):
    """One mos cell for each kind of island in a row: a 2-finger group "s d s" or a
    single finger of one device, or a dummy with every terminal on the supply."""
    cells = {}
    for letter, fingers in sorted({key[:2] for key in islands}):
        device = {"d": supply, "g": supply, "s": supply} if letter == "D" else nets[letter]
        cells[(letter, fingers)] = dev.mos(f"{name}_{letter.lower()}{fingers}", kind, w, l,
                                           pattern="A" * fingers, nets={"A": device},
                                           gate_side=gate_side, rails=False)
    return cells


def row_width(cells, islands):
    return sum(cells[key[:2]][1]["@activ"][2] for key in islands) + \
        (len(islands) - 1) * dev.ACT_SPACE / 1000


def place_mirrored(top, cell, ports, x, y):
    """Place a cell mirrored left to right, its activ starting at x."""
    x, y = r(x), r(y)
    right = r(x + ports["@activ"][2] + ports["@activ"][0])
    top.add(gdstk.Reference(cell, (right, y), rotation=math.pi, x_reflection=True))

    def flip(b):
        return (r(right - b[2]), r(y + b[1]), r(right - b[0]), r(y + b[3]))

    return {net: flip(items) if net.startswith("@") else [(layer, flip(b)) for layer, b in items]
            for net, items in ports.items()}


def place_row(top, cells, islands, x, y):
    """Islands side by side with a diffusion break between them; an island given as
    (letter, fingers, "mirrored") is placed mirrored. Returns the row's ports
    (strips and buses of every island, "@activ" and "@tgo" over the row) and the
    placed islands as (letter, ports)."""
    row, placed = {}, []
    for key in islands:
        cell, ports = cells[key[:2]]
        put = place_mirrored if key[2:] == ("mirrored",) else place
        island = put(top, cell, ports, x, y)
        placed.append((key[0], island))
        for net, items in island.items():
            if not net.startswith("@"):
                row.setdefault(net, []).extend(items)
        x = island["@activ"][2] + dev.ACT_SPACE / 1000
    for key in ("@activ", "@tgo"):
        row[key] = dev.union_box(island[key] for _, island in placed)
    return row, placed


def join_bus(top, placed, net):
    """One metal1 strap over the gate buses of the active islands."""
    buses = [bus(island, net) for letter, island in placed if letter != "D"]
    return dev.strap(top, "metal1", dev.union_box(buses))


def dummy_plates(top, placed, supply):
    """Metal1 over each dummy island, joining its strips and gate bus."""
    return [dev.strap(top, "metal1", dev.union_box(shapes(island, supply, "metal1")))
            for letter, island in placed if letter == "D"]


def load_sizes():
    devices = json.loads(SIZES.read_text())["devices"][CELL]

    def finger(name):
        d = devices[name]
        if d["ng"] % 2:
            raise ValueError(f"{name}: ng {d['ng']} is odd, the islands are 2-finger groups")
        return d["w"] / d["ng"], d["l"], d["ng"]

    def resistor(name):
        return devices[name]["w"], devices[name]["l"]

    return finger, resistor


def sink_islands(fingers):
    # 2-finger islands alternate along each row and swap between the rows, so both
    # devices have the same centroid
    groups = fingers // 2
    if groups % 2:
        raise ValueError(f"{fingers} sink fingers do not split into two rows of pairs")
    lower = [("AB"[i % 2], 2) for i in range(groups)]
    upper = [("BA"[i % 2], 2) for i in range(groups)]
    return [("D", 1)] + upper + [("D", 1)], [("D", 1)] + lower + [("D", 1)]


def mirror_islands(fingers):
    # a single row, mirror symmetric in A and B; with an odd number of groups B takes
    # a single finger at each end, the right one mirrored, and A the middle group
    groups = fingers // 2
    if groups % 2 == 0:
        middle = [(c, 2) for c in "ABBA" * (groups // 2)]
    else:
        half = [(c, 2) for c in "AB" * (groups // 2)]
        middle = [("B", 1)] + half + [("A", 2)] + half[::-1] + [("B", 1, "mirrored")]
    return [("D", 1)] + middle + [("D", 1)]


def fold(name="fold"):
    """The folding sinks, nmos cascodes and pmos cascode mirror of fc_stage, with
    the rppd source resistors of the sinks and of the mirror.

    Returns (cell, bbox, ports): bbox in um with the origin at the lower sink
    row's activ corner, ports {net: (metal name, box um)} on the piece's edges.
    fa, fb, x, vbpc and vdd are on the top edge, vss and vbnc on the bottom and
    vbn on the left (repeated on the right edge, unlabelled). sa, sb, ma and mb
    stay inside the piece.
    """
    finger, resistor = load_sizes()
    top = gdstk.Cell(name)

    # sink rows
    w, l, ng = finger("xs1")
    if finger("xs2") != (w, l, ng):
        raise ValueError("xs1 and xs2 differ")
    sink_nets = {"A": {"d": "fa", "g": "vbn", "s": "sa"},
                 "B": {"d": "fb", "g": "vbn", "s": "sb"}}
    upper_islands, lower_islands = sink_islands(ng)
    lower_cells = island_cells(f"{name}_sinks_lower", "nmos", w, l, lower_islands,
                               sink_nets, "vss")
    upper_cells = island_cells(f"{name}_sinks_upper", "nmos", w, l, upper_islands,
                               sink_nets, "vss", gate_side="top")
    pitch = r(lower_cells[("D", 1)][1]["@tgo"][3] - upper_cells[("D", 1)][1]["@tgo"][1])
    lower, lower_placed = place_row(top, lower_cells, lower_islands, 0, 0)
    upper, upper_placed = place_row(top, upper_cells, upper_islands, 0, pitch)
    lower_bus = join_bus(top, lower_placed, "vbn")
    upper_bus = join_bus(top, upper_placed, "vbn")

    # the upper row is flipped, so the source rails face each other and each drain
    # net has one rail beside a vbn bus and one inside a row
    rail_size = {"sa": SOURCE_RAIL, "sb": SOURCE_RAIL, "fa": DRAIN_RAIL, "fb": DRAIN_RAIL}
    sink_rail = [row_rails(top, lower, ["sa", "sb", "fa", "fb"], rail_size),
                 row_rails(top, upper, ["fa", "fb", "sb", "sa"], rail_size)]
    width = lower["@activ"][2]
    centre = r(width / 2)

    # nmos cascodes
    w, l, ng = finger("xc1")
    cascode = {}
    for inst, drain, source in (("xc1", "x", "fa"), ("xc2", "md", "fb")):
        cascode[inst] = dev.mos(f"{name}_{inst}", "nmos", w, l, fingers=ng,
                                nets={"A": {"d": drain, "g": "vbnc", "s": source}},
                                rail_order=[drain, source])
    ncas_width = cascode["xc1"][1]["@activ"][2]
    ncas_y = r(upper["@tgo"][3] - cascode["xc1"][1]["@tgo"][1])

    # pmos mirror and cascodes
    w, l, ng = finger("xp1")
    if finger("xp2") != (w, l, ng):
        raise ValueError("xp1 and xp2 differ")
    mirror_nets = {"A": {"d": "px", "g": "md", "s": "ma"},
                   "B": {"d": "pd", "g": "md", "s": "mb"}}
    mirror_list = mirror_islands(ng)
    mirror_cells = island_cells(f"{name}_mirror", "pmos", w, l, mirror_list, mirror_nets, "vdd")
    mirror_width = row_width(mirror_cells, mirror_list)
    w, l, ng = finger("xp3")
    pcascode = {}
    for inst, drain, source in (("xp3", "x", "px"), ("xp4", "md", "pd")):
        pcascode[inst] = dev.mos(f"{name}_{inst}", "pmos", w, l, fingers=ng,
                                 nets={"A": {"d": drain, "g": "vbpc", "s": source}},
                                 rail_order=[source, drain])
    pcas_width = pcascode["xp3"][1]["@activ"][2]

    # riser columns: x and vbpc just outside the mirror's well, fa and fb outside them
    offset = r(pcas_width / 2 + 1.4)
    over = dev.TGO_OVER_GATE / 1000
    well_half = max(mirror_width / 2 + over, offset + pcas_width / 2 + over) \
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

    # sink resistors stacked between the cascodes, over the vbnc bus
    rw, rl = resistor("xrs1")
    if resistor("xrs2") != (rw, rl):
        raise ValueError("xrs1 and xrs2 differ")
    left_bus, right_bus = bus(ncas["xc1"], "vbnc"), bus(ncas["xc2"], "vbnc")
    x0, y0 = r(centre - rl / 2), r(left_bus[3] + RES_CLEAR)
    sink_res = {net: dev.rppd(top, rw, rl, net, "vss", (x0, y))
                for net, y in (("sb", y0), ("sa", r(y0 + rw + RES_GAP)))}
    reach = sink_res["sa"]["@outer"][0] - (ncas["xc1"]["@tgo"][2] + RES_TO_RISER)
    if reach < 2 * LINE + 2 * LINE_SPACE:
        raise ValueError("the sink resistors leave no room for the sa and sb risers")

    # p+ ring around the nmos devices and the sink resistors
    rows_tgo = dev.union_box([lower["@tgo"], upper["@tgo"]])
    box(top, "thickgateox", rows_tgo)
    nmos_tgo = dev.union_box([rows_tgo, ncas["xc1"]["@tgo"], ncas["xc2"]["@tgo"]])
    gap = dev.TGO_TO_ACT / 1000
    ceiling = max(nmos_tgo[3] + gap, sink_res["sa"]["@outer"][3] + RES_TO_RING)
    inner = (r(-SINK_MARGIN), r(nmos_tgo[1] - gap), r(width + SINK_MARGIN), r(ceiling))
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
    mirror_y = r(pcas["xp3"]["@tgo"][3] - mirror_cells[("D", 1)][1]["@tgo"][1])
    mirror, mirror_placed = place_row(top, mirror_cells, mirror_list,
                                      r(centre - mirror_width / 2), mirror_y)
    mirror_bus = join_bus(top, mirror_placed, "md")
    mirror_rail = row_rails(top, mirror, ["px", "ma", "mb", "pd"],
                            {"px": DRAIN_RAIL, "ma": MIRROR_SOURCE_RAIL,
                             "mb": MIRROR_SOURCE_RAIL, "pd": DRAIN_RAIL})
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

    # sink dummies to the ring sides
    for placed in (lower_placed, upper_placed):
        plates = dummy_plates(top, placed, "vss")
        dev.strap(top, "metal1", (pside["left"][0], plates[0][1], plates[0][2], plates[0][3]))
        dev.strap(top, "metal1", (plates[-1][0], plates[-1][1], pside["right"][2], plates[-1][3]))

    # vbn: metal2 from both ends of each row's bus, over the dummies, to a riser at
    # each row end
    side_half = (dev.VIA + dev.VIA_ENC_SIDE) / 2000
    vbn_ports = []
    for side, x in ((-1, -VBN_OFFSET), (1, width + VBN_OFFSET)):
        ys = []
        for gate_bus in (lower_bus, upper_bus):
            end = gate_bus[0] + PAD / 2 if side < 0 else gate_bus[2] - PAD / 2
            y = bus_via(top, r(end), gate_bus)
            dev.strap(top, "metal2", (min(x - PAD / 2, end), y - side_half,
                                      max(x + PAD / 2, end), y + side_half))
            ys.append(y)
        dev.strap(top, "metal2", (x - PAD / 2, ys[0] - 0.1, x + PAD / 2, ys[1] + 0.1))
        edge = pring_outer[0] - dev.PSD_ENC_PACT_PWELL / 1000 if side < 0 else \
            pring_outer[2] + dev.PSD_ENC_PACT_PWELL / 1000
        stub = (min(edge, x), ys[1] - BIAS_LINE / 2, max(edge, x), ys[1] + BIAS_LINE / 2)
        vbn_ports.append(dev.strap(top, "metal2", stub))

    # vbnc: cascode buses joined across the centre, then down the centre line to the
    # bottom edge; a metal2 run along the upper row would load fa more than fb
    dev.strap(top, "metal1", (left_bus[0], left_bus[1], right_bus[2], right_bus[3]))
    y = bus_via(top, centre, left_bus, up=3)
    bottom_edge = pring_outer[1] - dev.PSD_ENC_PACT_PWELL / 1000
    vbnc_line = riser(top, centre, bottom_edge, y + 0.1, [])

    # sa and sb: a matched pair of risers from both rows to the resistors' left heads
    for net, step in (("sb", 1), ("sa", 2)):
        head = shapes(sink_res[net], net, "metal1")[0]
        hx, hy = r((head[0] + head[2]) / 2), r((head[1] + head[3]) / 2)
        x = r(head[0] - RES_TO_RISER - LINE / 2 - (step - 1) * (LINE + LINE_SPACE))
        landing = (x - LINE / 2, hy - LINE, hx + 0.2, hy + LINE)
        dev.via_array(top, 1, (hx - 0.2, landing[1], hx + 0.2, landing[3]))
        dev.strap(top, "metal2", landing)
        riser(top, x, sink_rail[0][net][1], landing[3],
              [sink_rail[0][net], sink_rail[1][net], landing])

    # vss ends of the sink resistors up to the ring
    heads = [shapes(sink_res[net], "vss", "metal1")[0] for net in ("sa", "sb")]
    strap = dev.union_box(heads)
    dev.strap(top, "metal1", (strap[0], strap[1], strap[2], pside["top"][3]))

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
        riser(top, x, source[1], mirror_rail[net][3], [source, mirror_rail[net]])

    # md: xc2 drain over to the xp4 column, then to the mirror gates at the centre
    x = r((pcas["xp4"]["@activ"][0] + pcas["xp4"]["@activ"][2]) / 2)
    md_low, md_high = extend(top, rail(ncas["xc2"], "md"), x), rail(pcas["xp4"], "md")
    riser(top, x, md_low[1], md_high[3], [md_low, md_high])
    md_run = extend(top, md_high, centre)
    y = bus_via(top, centre, mirror_bus, up=3)
    riser(top, centre, md_run[1], y + 0.1, [md_run])

    # vbpc: cascode buses joined, metal2 to its riser beside the well
    left_bus, right_bus = bus(pcas["xp3"], "vbpc"), bus(pcas["xp4"], "vbpc")
    dev.strap(top, "metal1", (left_bus[0], left_bus[1], right_bus[2], right_bus[3]))
    y = bus_via(top, centre, left_bus)
    x = column["vbpc"]
    run = dev.strap(top, "metal2", (centre, y - 0.2, x + LINE / 2, y + 0.1))
    line = riser(top, x, run[1], top_edge, [run])
    ports["vbpc"] = ("metal3", (line[0], top_edge - 1.0, line[2], top_edge))

    # mirror dummies to the n-well ring sides
    plates = dummy_plates(top, mirror_placed, "vdd")
    dev.strap(top, "metal1", (nside["left"][0], plates[0][1], plates[0][2], plates[0][3]))
    dev.strap(top, "metal1", (plates[-1][0], plates[-1][1], nside["right"][2], plates[-1][3]))

    # mirror resistors left of the fa riser, outside the well, each level with its
    # source rail; head a is vdd so that the ma and mb heads face the mirror
    rw, rl = resistor("xrm1")
    if resistor("xrm2") != (rw, rl):
        raise ValueError("xrm1 and xrm2 differ")
    spacing = (mirror_rail["ma"][1] + mirror_rail["ma"][3] - mirror_rail["mb"][1]
               - mirror_rail["mb"][3]) / 2
    if spacing < rw + 2 * dev.SAL_OVER_POLY / 1000 + SAL_SPACE:
        raise ValueError("the ma and mb rails are too close for the resistors beside them")
    head = (dev.RPPD_HEAD + dev.RPPD_IMPLANT) / 1000
    x0 = r(column["fa"] - LINE / 2 - RES_TO_RISER - head - rl)
    mirror_res = {}
    for net in ("ma", "mb"):
        y = r((mirror_rail[net][1] + mirror_rail[net][3]) / 2 - rw / 2)
        mirror_res[net] = dev.rppd(top, rw, rl, "vdd", net, (x0, y))
        end = shapes(mirror_res[net], net, "metal1")[0]
        hx = r((end[0] + end[2]) / 2)
        dev.via_array(top, 1, (hx - 0.2, mirror_rail[net][1], hx + 0.2, mirror_rail[net][3]))
        dev.strap(top, "metal2", (hx - 0.2, mirror_rail[net][1],
                                  mirror_rail[net][0], mirror_rail[net][3]))

    # vdd ends of the mirror resistors, under the lower one to the ring's left side
    heads = dev.union_box(shapes(mirror_res[net], "vdd", "metal1")[0] for net in ("ma", "mb"))
    run_top = r(mirror_res["mb"]["@outer"][1] - RES_CLEAR)
    dev.strap(top, "metal1", (heads[0], run_top - LINE, heads[2], heads[3]))
    dev.strap(top, "metal1", (heads[0], run_top - LINE, nside["left"][2], run_top))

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
