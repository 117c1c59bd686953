import json
from pathlib import Path

import gdstk

import devices as dv
from devices import LAYER, grow, nm, rect, union_box, um_box

ROOT = Path(__file__).resolve().parent.parent
SIZES = ROOT / "sizing" / "sizes.json"
SIZE_CELL = "trim_dac"
BITS = (5, 4, 3, 2, 1, 0)

# unit sources, bottom row first, one character per finger giving its bit. Fingers
# pair up on a shared drain. Bits 5 to 2 have their centroid on the array's centre
# and bits 1 and 0 sit beside it. The spare position "." is a break in the activ,
# because a dummy next to the lone bit 0 unit would share its drain and stay in lvs.
UNITS = (
    "55335544",
    "33554455",
    "55225544",
    "44551155",
    "55.05544",
    "44552255",
    "55445533",
    "44553355",
)

TRACK = 210                  # metal2 drain tracks and metal3 lines, 10 nm over a via each side
STACK_PAD = (290, 500)       # metal2 pad under a via stack, SG13G2 Layout Rules, section 5.17, Mn.d
HALF_VIA = dv.VIA // 2
END = HALF_VIA + dv.VIA_ENDCAP


def load_sizes():
    return json.loads(SIZES.read_text())["devices"][SIZE_CELL]


def one_size(devices, names):
    """Finger width, length and finger count shared by the named instances."""
    sizes = {(devices[n]["w"], devices[n]["l"], devices[n]["ng"]) for n in names}
    if len(sizes) != 1:
        raise ValueError(f"{names[0]} and the rest differ in size: {sorted(sizes)}")
    w, l, ng = sizes.pop()
    return w / ng, l, ng


# drawing helpers, in nm

def boxes(ports, net, layer="metal1", dx=0, dy=0):
    return [shift(tuple(nm(v) for v in b), dx, dy) for lay, b in ports.get(net, [])
            if lay == LAYER[layer]]


def tgo_box(ports, dx, dy):
    return shift(tuple(nm(v) for v in ports["@tgo"]), dx, dy)


def shift(box, dx, dy):
    return (box[0] + dx, box[1] + dy, box[2] + dx, box[3] + dy)


def centre(box):
    return ((box[0] + box[2]) // 2, (box[1] + box[3]) // 2)


def cut(cell, layer, x, y):
    rect(cell, layer, (x - HALF_VIA, y - HALF_VIA, x + HALF_VIA, y + HALF_VIA))


def stack(cell, x, y, upright=True):
    """Via1, a metal2 pad and via2 at one point; metal1 and metal3 are the caller's."""
    wide, tall = STACK_PAD if upright else STACK_PAD[::-1]
    cut(cell, "via1", x, y)
    rect(cell, "metal2", (x - wide // 2, y - tall // 2, x + wide // 2, y + tall // 2))
    cut(cell, "via2", x, y)


def vline(cell, x, y0, y1):
    return rect(cell, "metal3", (x - TRACK // 2, y0, x + TRACK // 2, y1))


def place(top, sub, x, y):
    top.add(gdstk.Reference(sub, (x / 1000, y / 1000)))


# unit array

def unit_rows(top, devices):
    """Unit rows with a dummy at each end, and a dummy row above and below.

    Returns a list of rows, bottom first, each a dict of nm geometry: y, the
    vdd and drain strips, the vbp buses, the vdd gate bus, the metal2 rail span,
    the drain track positions and the thick-oxide boxes.
    """
    w, l, ng = one_size(devices, [n for n in devices if n.startswith("xu")])
    if ng != 1:
        raise ValueError("a dac unit is drawn as one finger")
    for b in BITS:
        count = sum(row.count(str(b)) for row in UNITS)
        if count != 2 ** b:
            raise ValueError(f"bit {b} has {count} units in the map")

    unit_nets = {str(b): {"d": f"s{b}", "g": "vbp", "s": "vdd"} for b in BITS}
    dummy_nets = {"A": {"d": "vdd", "g": "vdd", "s": "vdd"}}
    pitch = nm(l) + dv.SD_WIDTH
    ends = "A" * (len(UNITS[0]) + 2)
    patterns = [ends] + ["D" + row + "D" for row in UNITS] + [ends]

    # a probe row gives the vertical geometry every row shares
    _, probe = dv.mos("dac_probe", "pmos", w, l, pattern=patterns[1], nets=unit_nets,
                      dummy="vdd", rails=False, well=False)
    strip = boxes(probe, "s5")[0]
    strip_bottom, strip_top = strip[1], strip[3]
    vdd_bus = [b for b in boxes(probe, "vdd") if b[3] <= 0][0]
    poly_bottom = nm(probe["@tgo"][1]) + dv.TGO_OVER_GATE
    poly_top = nm(w) + dv.GAT_ENDCAP

    # drain tracks above each row, one per bit in falling order
    first_track = strip_top + dv.MN_SPACE_WIDE
    lanes = max(len(set(row) - {"."}) for row in UNITS)
    tracks = [first_track + i * (TRACK + dv.MN_SPACE) for i in range(lanes)]
    drain_top = tracks[-1] + TRACK // 2 + END
    row_pitch = max(drain_top + dv.M1_SPACE - vdd_bus[1],
                    poly_top + dv.GAT_SPACE - poly_bottom,
                    tracks[-1] + TRACK + dv.MN_SPACE_WIDE - strip_bottom)

    rows = []
    for r, pattern in enumerate(patterns):
        y = r * row_pitch
        dummy_row = pattern == ends
        row = {"y": y, "dummy": dummy_row, "drains": {}, "vdd": [], "vbp": [], "tgo": [],
               "gate_vdd": [], "rail": (strip_bottom + y, strip_top + y),
               "right": len(pattern) * pitch + dv.SD_WIDTH,
               "tracks": [t + y for t in tracks], "pitch": pitch, "l": nm(l)}
        start = 0
        for k, piece in enumerate(pattern.split(".")):
            cell, ports = dv.mos(f"dac_row{r}_{k}", "pmos", w, l, pattern=piece,
                                 nets=dummy_nets if dummy_row else unit_nets,
                                 dummy="vdd", rails=False, well=False)
            x = start * pitch
            place(top, cell, x, y)
            row["tgo"].append(tgo_box(ports, x, y))
            for b in BITS:
                row["drains"].setdefault(b, []).extend(boxes(ports, f"s{b}", dx=x, dy=y))
            for box in boxes(ports, "vdd", dx=x, dy=y):
                row["vdd" if box[1] >= y else "gate_vdd"].append(box)
            row["vbp"].extend(boxes(ports, "vbp", dx=x, dy=y))
            start += len(piece) + 1
        row["poly_bottom"] = y + poly_bottom
        rows.append(row)
    return rows


# steering switches and inverters, one slice per bit

def slice_cells(devices, b):
    sw_w, sw_l, sw_ng = one_size(devices, [f"xsa{b}", f"xsb{b}"])
    p_w, p_l, p_ng = one_size(devices, [f"xi{b}p"])
    n_w, n_l, n_ng = one_size(devices, [f"xi{b}n"])
    if (sw_ng, p_ng, n_ng) != (1, 1, 1):
        raise ValueError("the switch and inverter slice is drawn for one-finger devices")
    t, tb, s = f"t{b}", f"t{b}b", f"s{b}"
    switch = dv.mos(f"dac_switch{b}", "pmos", sw_w, sw_l, pattern="AB",
                    nets={"A": {"d": "fa", "g": t, "s": s}, "B": {"d": "fb", "g": tb, "s": s}},
                    rails=True, rail_order=["fa", s, "fb"], well=False)
    inv_p = dv.mos(f"dac_inv{b}p", "pmos", p_w, p_l, nets={"A": {"d": tb, "g": t, "s": "vdd"}},
                   gate_side="top", rails=False, well=False)
    inv_n = dv.mos(f"dac_inv{b}n", "nmos", n_w, n_l, nets={"A": {"d": tb, "g": t, "s": "vss"}},
                   gate_side="top", rails=False)
    return switch, inv_p, inv_n


def dac(name="dac"):
    """The trim DAC: unit array, steering switches and inverters in their rings.

    Returns (cell, bbox, ports): bbox in um, ports[net] = (layer name, box um) for
    fa, fb, vbp, t5 to t0, vdd and vss, each touching an edge of the bbox.
    """
    devices = load_sizes()
    top = gdstk.Cell(name)
    rows = unit_rows(top, devices)
    pitch, length = rows[0]["pitch"], rows[0]["l"]
    array_right = rows[0]["right"]

    # slices under the array, bit 5 on the left, clear of the vbp line over the
    # left dummies
    cells = {b: slice_cells(devices, b) for b in BITS}
    switch0, inv_p0, inv_n0 = (cells[5][k][1] for k in range(3))
    sw_width = nm(switch0["@activ"][2])
    step = (array_right - 2 * pitch - sw_width) // (len(BITS) - 1) // dv.GRID * dv.GRID
    sw_poly_top = nm(switch0["@tgo"][3]) - dv.TGO_OVER_GATE
    sw_metal_top = max(b[3] for b in boxes(switch0, "fa"))
    sw_poly_bottom = nm(switch0["@tgo"][1]) + dv.TGO_OVER_GATE
    bottom = rows[0]
    y_switch = min(bottom["poly_bottom"] - dv.GAT_SPACE - sw_poly_top,
                   min(b[1] for b in bottom["gate_vdd"]) - dv.M1_SPACE - sw_metal_top)
    inv_poly_top = nm(inv_p0["@tgo"][3]) - dv.TGO_OVER_GATE
    y_inv = y_switch + sw_poly_bottom - dv.GAT_SPACE - inv_poly_top

    slices = {}
    for i, b in enumerate(BITS):
        (sw, sw_ports), (ip, ip_ports), _ = cells[b]
        x = pitch + i * step
        t, tb, s = f"t{b}", f"t{b}b", f"s{b}"
        bus_tb = boxes(sw_ports, tb, dx=x, dy=y_switch)[0]
        drain = boxes(ip_ports, tb)[0]
        x_inv = centre(bus_tb)[0] - centre(drain)[0]
        place(top, sw, x, y_switch)
        place(top, ip, x_inv, y_inv)
        bus_t = boxes(sw_ports, t, dx=x, dy=y_switch)[0]
        slices[b] = {
            "x": x_inv, "bus_t": bus_t, "bus_tb": bus_tb,
            "x_t": centre(bus_t)[0], "x_tb": centre(bus_tb)[0],
            "x_s": centre(boxes(sw_ports, s, dx=x, dy=y_switch)[0])[0],
            "s_rail": boxes(sw_ports, s, "metal2", x, y_switch)[0],
            "fa": boxes(sw_ports, "fa", "metal2", x, y_switch)[0],
            "fb": boxes(sw_ports, "fb", "metal2", x, y_switch)[0],
            "p_bus": boxes(ip_ports, t, dx=x_inv, dy=y_inv)[0],
            "p_drain": boxes(ip_ports, tb, dx=x_inv, dy=y_inv)[0],
            "p_source": boxes(ip_ports, "vdd", dx=x_inv, dy=y_inv)[0],
            "tgo": [tgo_box(sw_ports, x, y_switch), tgo_box(ip_ports, x_inv, y_inv)],
        }

    # one thick-oxide box over the pmos group, because the gaps between the rows'
    # own boxes are under 0.86 um (SG13G2 Layout Rules, section 5.7, TGO.e)
    pmos_tgo = union_box([b for row in rows for b in row["tgo"]]
                         + [b for sl in slices.values() for b in sl["tgo"]])
    rect(top, "thickgateox", pmos_tgo)
    nring = dv.ring_around(top, "ntap", [um_box(pmos_tgo)], "vdd")
    n_outer = tuple(nm(v) for v in nring["@outer"])
    n_inner = tuple(nm(v) for v in nring["@inner"])
    nwell = grow(n_outer, dv.NW_ENC_NTIE)
    inset = dv.TIE_METAL_INSET

    # nmos inverters under the well, their ring nw.f clear of it
    p_inner_top = nwell[1] - dv.NW_TO_PTIE - dv.TIE_WIDTH
    y_n = p_inner_top - dv.TGO_TO_ACT - nm(inv_n0["@tgo"][3])
    n_tgo = []
    for b in BITS:
        cell_n, ports_n = cells[b][2]
        sl = slices[b]
        place(top, cell_n, sl["x"], y_n)
        sl["n_bus"] = boxes(ports_n, f"t{b}", dx=sl["x"], dy=y_n)[0]
        sl["n_drain"] = boxes(ports_n, f"t{b}b", dx=sl["x"], dy=y_n)[0]
        sl["n_source"] = boxes(ports_n, "vss", dx=sl["x"], dy=y_n)[0]
        n_tgo.append(tgo_box(ports_n, sl["x"], y_n))
    nmos_tgo = union_box(n_tgo)
    rect(top, "thickgateox", nmos_tgo)
    pring = dv.ring_around(top, "ptap", [um_box(nmos_tgo)], "vss")
    p_outer = tuple(nm(v) for v in pring["@outer"])
    p_inner = tuple(nm(v) for v in pring["@inner"])

    edge = (min(nwell[0], p_outer[0]), p_outer[1] - dv.PSD_ENC_PACT_PWELL,
            max(nwell[2], p_outer[2]), nwell[3])
    ports = {}

    # array supply: a metal2 rail over each row into the left ring, dummy gates
    # in metal1 to both ring sides
    left_side = (n_outer[0] + inset, n_inner[0] - inset)
    right_side = (n_inner[2] + inset, n_outer[2] - inset)
    for row in rows:
        y0, y1 = row["rail"]
        rect(top, "metal2", (left_side[0], y0, row["right"], y1))
        dv.via_array(top, 1, um_box((left_side[0], y0, left_side[1], y1)))
        for strip in row["vdd"]:
            cut(top, "via1", centre(strip)[0], (y0 + y1) // 2)
        bus = union_box(row["gate_vdd"])
        rect(top, "metal1", (left_side[0], bus[1], right_side[1], bus[3]))

    # vbp on metal3 over the left dummies, a stack on each row's bus
    x_vbp = dv.SD_WIDTH + length // 2
    vbp_ys = []
    for row in rows:
        if row["dummy"]:
            continue
        bus = union_box(row["vbp"])
        rect(top, "metal1", (x_vbp - END, bus[1], bus[2], bus[3]))
        vbp_ys.append(centre(bus)[1])
        stack(top, x_vbp, vbp_ys[-1], upright=False)
    vbp_line = vline(top, x_vbp, min(vbp_ys) - END, edge[3])
    ports["vbp"] = ("metal3", (vbp_line[0], vbp_line[3] - 1.0, vbp_line[2], vbp_line[3]))

    # drains: metal1 up to a metal2 track per bit, then a metal3 line per bit down
    # to its switch's source rail
    reach = {b: [] for b in BITS}
    for row in rows:
        if row["dummy"]:
            continue
        present = [b for b in BITS if row["drains"][b]]
        for slot, b in enumerate(present):
            track = row["tracks"][slot]
            y = track + TRACK // 2
            xs = [slices[b]["x_s"]]
            for strip in row["drains"][b]:
                x = centre(strip)[0]
                rect(top, "metal1", (strip[0], strip[1], strip[2], y + END))
                cut(top, "via1", x, y)
                xs.append(x)
            cut(top, "via2", slices[b]["x_s"], y)
            rect(top, "metal2", (min(xs) - END, track, max(xs) + END, track + TRACK))
            reach[b].append(y)
    for b in BITS:
        sl = slices[b]
        y_rail = centre(sl["s_rail"])[1]
        cut(top, "via2", sl["x_s"], y_rail)
        vline(top, sl["x_s"], y_rail - END, max(reach[b]) + END)

    # fa and fb along the switch row to the right edge
    for net in ("fa", "fb"):
        rail = slices[BITS[0]][net]
        rect(top, "metal2", (rail[0], rail[1], edge[2], rail[3]))
        ports[net] = ("metal2", um_box((edge[2] - 1000, rail[1], edge[2], rail[3])))

    for b in BITS:
        sl = slices[b]

        # input: metal3 from the bottom edge to both inverter gates, a metal1
        # jumper from the pmos gate up to the first switch's gate
        x_t = sl["x_t"]
        for key in ("p_bus", "n_bus"):
            bus = sl[key]
            rect(top, "metal1", (x_t - END, bus[1], bus[2], bus[3]))
            stack(top, x_t, centre(bus)[1])
        rect(top, "metal1", (x_t - END, sl["p_bus"][1], x_t + END, sl["bus_t"][3]))
        line = vline(top, x_t, edge[1], centre(sl["p_bus"])[1] + END)
        ports[f"t{b}"] = ("metal3", (line[0], line[1], line[2], line[1] + 1.0))

        # complement: both drains and the second switch's gate on one metal3 line
        ys = [centre(sl[key])[1] for key in ("n_drain", "p_drain", "bus_tb")]
        for y in ys:
            stack(top, sl["x_tb"], y)
        vline(top, sl["x_tb"], ys[0] - END, ys[-1] + END)

        # inverter sources into their rings
        source = sl["p_source"]
        rect(top, "metal1", (source[0], n_outer[1] + inset, source[2], source[3]))
        source = sl["n_source"]
        rect(top, "metal1", (source[0], p_outer[1] + inset, source[2], source[3]))

    # supplies on metal2 along the outer ring sides
    ports["vdd"] = ("metal2", dv.via_array(top, 1, um_box(
        (n_outer[0] + inset, n_inner[3] + inset, n_outer[2] - inset, n_outer[3] - inset))))
    ports["vss"] = ("metal2", dv.via_array(top, 1, um_box(
        (p_outer[0] + inset, p_outer[1] + inset, p_outer[2] - inset, p_inner[1] - inset))))

    return top, um_box(edge), ports


if __name__ == "__main__":
    cell, bbox, ports = dac()
    for net, (metal, box) in ports.items():
        dv.label(cell, metal, net, box)
    library = gdstk.Library("dac")
    library.add(cell, *cell.dependencies(True))
    out = ROOT / "build" / "gds" / "dac.gds"
    out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(out))
    print(f"dac: {bbox[2] - bbox[0]:.2f} x {bbox[3] - bbox[1]:.2f} um")
    for net, (metal, box) in ports.items():
        print(f"  {net:4s} {metal} {box}")
