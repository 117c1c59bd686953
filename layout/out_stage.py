import json
import pathlib

import gdstk

import devices as dv
from devices import bus, on_grid as r, place, rail, rect_um as box, shapes, strips

ROOT = pathlib.Path(__file__).resolve().parent.parent
SIZES = ROOT / "sizing" / "sizes.json"
OUT = ROOT / "build" / "gds" / "out_stage.gds"
CELL = "out_stage"

ROW_GAP = 0.3       # poly extent to poly extent across a gate channel, over gat.b (0.18)
WELL_GAP = 1.0      # nwell edge to a p+ ring's activ or to another nwell, over nw.f and nw.b
GROUP_GAP = 1.5     # ring to ring of two groups side by side
THIN = 0.2          # metal2 lines of the pd inverter, mn.a
LINE = 0.5          # metal3 risers
SPACE = 0.6         # wide-metal space everywhere, SG13G2 Layout Rules, section 5.17, Mn.f
SUPPLY = 2.0        # vdd and vss straps and risers
OUT_STRAP = 3.0     # metal3 out strap
BAND = 4.0          # metal5 bands from the out strap to the cc plates
RES_GAP = 1.0       # out strap to the rz implant
CC_GAP = 2.0        # mim to mim, over mim.b
PORT = 1.0

# SG13G2 Process Specification, section 2.15, rated for 11 years at 105 C
DESIGN_MA = 2.0
DENSITY_MA_UM = {"metal1": 1.0, "metal2": 2.0, "metal3": 2.0, "metal4": 2.0, "metal5": 2.0}
CUT_MA = 0.4        # via1 to via4


def extent(ports):
    tgo = ports["@tgo"]
    over = dv.TGO_OVER_GATE / 1000
    return (tgo[0] + over, tgo[1] + over, tgo[2] - over, tgo[3] - over)


def sides(ring):
    net = next(name for name in ring if not name.startswith("@"))
    return dict(zip(("bottom", "top", "left", "right"), (b for _, b in ring[net])))


def via1_line(cell, b):
    """One row of via1 cuts along a horizontal metal1 gate bus (um)."""
    dv.cut_array(cell, "via1", tuple(dv.nm(v) for v in (b[0] + 0.05, b[1], b[2] - 0.05, b[3])),
                 dv.VIA, dv.VIA_SPACE, dv.VIA_SPACE_ARRAY)


def cut(cell, layer, x, y):
    half = dv.VIA / 2000
    box(cell, layer, (x - half, y - half, x + half, y + half))


def to_ring(cell, b, inner, left=True, right=True):
    if left:
        box(cell, "metal1", (inner[0] - 0.1, b[1], b[0], b[3]))
    if right:
        box(cell, "metal1", (b[2], b[1], inner[2] + 0.1, b[3]))


def carries(name, layer, width):
    """Print a supply path's rating and refuse one under the design current."""
    rating = DENSITY_MA_UM[layer] * width
    print(f"  {name}: {layer} {width:.2f} um, {rating:.1f} mA")
    if rating < DESIGN_MA:
        raise ValueError(f"{name} carries {rating:.2f} mA, under {DESIGN_MA} mA")


def count(cell, layer):
    return len(cell.get_polygons(layer=dv.LAYER[layer][0], datatype=dv.LAYER[layer][1], depth=0))


def cuts_carry(name, cell, layer, before):
    """The same for the cuts drawn on a layer since `before` were counted."""
    cuts = count(cell, layer) - before
    print(f"  {name}: {cuts} {layer} cuts, {cuts * CUT_MA:.1f} mA")
    if cuts * CUT_MA < DESIGN_MA:
        raise ValueError(f"{name} has {cuts} cuts, under {DESIGN_MA} mA")


def load_sizes():
    data = json.loads(SIZES.read_text())
    devices, sizes = data["devices"][CELL], data["sizes"]
    for role in ("driver", "osink", "rz"):
        inst = next(name for name, d in devices.items() if d["role"] == role)
        if any(abs(devices[inst][k] - sizes[role][k]) > 1e-9 for k in ("w", "l")):
            raise ValueError(f"{inst} differs from the {role} size")
    caps = sorted(name for name, d in devices.items() if d["role"] == "cc")
    if len(caps) != sizes["cc"]["units"]:
        raise ValueError(f"{len(caps)} cc instances for {sizes['cc']['units']} units")
    if any((devices[c]["w"], devices[c]["l"]) != (sizes["cc"]["w"], sizes["cc"]["l"]) for c in caps):
        raise ValueError("a cc instance differs from the cc size")
    return devices, caps


def finger(device):
    return device["w"] / device.get("ng", 1), device["l"], device.get("ng", 1)


def two_rows(name, kind, device, nets, dummy, order):
    """A device split over two rows whose gate buses face each other across a channel:
    the upper row gated from below, the lower from above. Both rows end on sources,
    except an odd lower row, which starts on its drain and gets a dummy on its own
    activ there, because a dummy beside the drain would stay in lvs."""
    w, l, ng = finger(device)
    upper_count = ng // 2 + (ng // 2) % 2
    lower_count = ng - upper_count
    upper = dv.mos(f"{name}_upper", kind, w, l, pattern="D" + "A" * upper_count + "D",
                   nets=nets, dummy=dummy, gate_side="bottom", rail_order=order, well=False)
    if lower_count % 2:
        swapped = {"A": {"d": nets["A"]["s"], "g": nets["A"]["g"], "s": nets["A"]["d"]}}
        lower = dv.mos(f"{name}_lower", kind, w, l, pattern="A" * lower_count + "D",
                       nets=swapped, dummy=dummy, gate_side="top", rail_order=order, well=False)
        tied = {"A": {"d": dummy, "g": dummy, "s": dummy}}
        end = dv.mos(f"{name}_end", kind, w, l, pattern="A", nets=tied, dummy=dummy,
                     gate_side="top", well=False)
    else:
        lower = dv.mos(f"{name}_lower", kind, w, l, pattern="D" + "A" * lower_count + "D",
                       nets=nets, dummy=dummy, gate_side="top", rail_order=order, well=False)
        end = None
    return upper, lower, end


def block(top, name, kind, device, nets, dummy, order, ring_kind):
    """Two rows in their ring, the upper row's activ from x = 0 and the lower row's
    extent from y = 0. Returns the ports of the rows, the end dummy and the ring."""
    (upper_cell, upper), (lower_cell, lower), end = two_rows(name, kind, device, nets, dummy,
                                                             order)
    width = upper["@activ"][2]
    end_width = end[1]["@activ"][2] + dv.ACT_SPACE / 1000 if end else 0
    lower_x = r((width - lower["@activ"][2] + end_width) / 2)
    lower = place(top, lower_cell, lower, lower_x, -extent(lower)[1])
    upper_y = extent(lower)[3] + ROW_GAP - extent(upper)[1]
    upper = place(top, upper_cell, upper, 0, upper_y)
    rows = [upper, lower]
    if end:
        end = place(top, end[0], end[1], lower_x - end_width, lower["@activ"][1])
        rows.append(end)
    tgo = dv.union_box(p["@tgo"] for p in rows)
    box(top, "thickgateox", tgo)
    ring = dv.ring_around(top, ring_kind, [tgo], dummy)

    # dummy gates to the ring sides, the end dummy's to the left only
    inner = ring["@inner"]
    for ports in rows:
        for b in shapes(ports, dummy, "metal1"):
            if b[3] <= ports["@activ"][1] or b[1] >= ports["@activ"][3]:
                to_ring(top, b, inner, right=ports is not end)
    return {"upper": upper, "lower": lower, "end": end, "ring": ring}


def channel(top, group, net):
    """Via1 along both gate buses of the net and one metal2 band over them (um)."""
    upper, lower = bus(group["upper"], net), bus(group["lower"], net)
    via1_line(top, upper)
    via1_line(top, lower)
    return (min(upper[0], lower[0]), lower[1], max(upper[2], lower[2]), upper[3])


def inverter(top, devices):
    """xpdp and xpx in a vdd n-well ring over xpdn in a vss p+ ring, all activs from
    x = 0 and the p+ ring's outer bottom at y = 0. Returns the rings' ports and the
    pd and x wires that leave it, as "@pd" and "@x"."""
    specs = {
        "xpdn": ("nmos", {"d": "vss", "g": "pd", "s": "pdb"}, "top"),
        "xpdp": ("pmos", {"d": "vdd", "g": "pd", "s": "pdb"}, "bottom"),
        "xpx": ("pmos", {"d": "vdd", "g": "pdb", "s": "x"}, "bottom"),
    }
    cells = {}
    for inst, (kind, nets, side) in specs.items():
        w, l, ng = finger(devices[inst])
        if ng != 1:
            raise ValueError(f"{inst} has {ng} fingers, the inverter takes one")
        cells[inst] = dv.mos(f"{CELL}_{inst}", kind, w, l, nets={"A": nets}, gate_side=side,
                             rails=False, well=False)

    # nmos in its p+ ring
    cell, ports = cells["xpdn"]
    ring_width = dv.TIE_WIDTH / 1000
    gap = dv.TGO_TO_ACT / 1000
    over = dv.TGO_OVER_GATE / 1000
    xpdn = place(top, cell, ports, 0, ring_width + gap + over - extent(ports)[1])
    pring = dv.ring_around(top, "ptap", [xpdn["@tgo"]], "vss")

    # pmos pair in its n-well ring
    nwell_bottom = pring["@outer"][3] + dv.PSD_ENC_PACT_PWELL / 1000 + WELL_GAP
    cell, ports = cells["xpdp"]
    y = nwell_bottom + dv.NW_ENC_NTIE / 1000 + ring_width + gap + over - extent(ports)[1]
    xpdp = place(top, cell, ports, 0, y)
    cell, ports = cells["xpx"]
    xpx = place(top, cell, ports, 0, extent(xpdp)[3] + ROW_GAP - extent(ports)[1])
    tgo = dv.union_box([xpdp["@tgo"], xpx["@tgo"]])
    box(top, "thickgateox", tgo)
    # one psd over both, because their own implants stop under psd.b apart
    implant = dv.PSD_ENC_PGATE_TGO / 1000
    box(top, "psd", dv.grow(dv.union_box([xpdp["@activ"], xpx["@activ"]]), implant))
    nring = dv.ring_around(top, "ntap", [tgo], "vdd")

    # sources to the rings
    for ports, net, ring in ((xpdn, "vss", pring), (xpdp, "vdd", nring), (xpx, "vdd", nring)):
        strip = strips(ports, net)[0]
        box(top, "metal1", (strip[2], strip[1], ring["@inner"][2] + 0.1, strip[3]))

    # pd: xpdp's gate down to xpdn's, then on metal3 to the bottom edge
    half = THIN / 2
    pd_top, pd_bottom = bus(xpdp, "pd"), bus(xpdn, "pd")
    gx = r((pd_top[0] + pd_top[2]) / 2)
    yt, yb = r((pd_top[1] + pd_top[3]) / 2), r((pd_bottom[1] + pd_bottom[3]) / 2)
    cut(top, "via1", gx, yt)
    cut(top, "via1", gx, yb)
    box(top, "metal2", (gx - half, yb - 0.15, gx + half, yt + 0.15))
    cut(top, "via2", gx, yb)
    pd = box(top, "metal3", (gx - half, pring["@outer"][1], gx + half, yb + 0.15))

    # pdb: both drains up to xpx's gate
    low = strips(xpdn, "pdb")[0]
    mid = strips(xpdp, "pdb")[0]
    gate = bus(xpx, "pdb")
    sx = r((low[0] + low[2]) / 2)
    ylow, ymid = r((low[1] + low[3]) / 2), r((mid[1] + mid[3]) / 2)
    yg = r((gate[1] + gate[3]) / 2)
    cut(top, "via1", sx, ylow)
    cut(top, "via1", sx, ymid)
    cut(top, "via1", gx, yg)
    box(top, "metal2", (sx - half, ylow - 0.15, sx + half, yg + half))
    box(top, "metal2", (sx - half, yg - half, gx + 0.15, yg + half))

    # x: xpx's drain up out of the ring
    strip = strips(xpx, "x")[0]
    yx = r(strip[3] - 0.15)
    cut(top, "via1", sx, yx)
    x_stub = box(top, "metal2", (sx - half, yx - 0.15, sx + half, nring["@outer"][3] + 0.6))
    return {"wires": {"@pd": pd, "@x": x_stub}, "pring": pring, "nring": nring}


def out_stage():
    devices, caps = load_sizes()
    top = gdstk.Cell(CELL)

    # driver rows in the vdd ring, the out rails beside the x channel
    driver = block(top, f"{CELL}_driver", "pmos", devices["xmp"],
                   {"A": {"d": "out", "g": "x", "s": "vdd"}}, "vdd", ["vdd", "out"], "ntap")
    d_outer, d_inner = driver["ring"]["@outer"], driver["ring"]["@inner"]
    dside = sides(driver["ring"])
    nwell_bottom = d_outer[1] - dv.NW_ENC_NTIE / 1000

    # sink under the driver's right end, a well gap below its n-well
    sink_cell = gdstk.Cell(f"{CELL}_sink")
    sink = block(sink_cell, f"{CELL}_sink", "nmos", devices["xmn"],
                 {"A": {"d": "out", "g": "vbo", "s": "vss"}}, "vss", ["out", "vss"], "ptap")
    s_outer = sink["ring"]["@outer"]
    psd = dv.PSD_ENC_PACT_PWELL / 1000
    dx, dy = r(d_outer[2] - s_outer[2]), r(nwell_bottom - WELL_GAP - psd - s_outer[3])
    top.add(gdstk.Reference(sink_cell, (dx, dy)))
    sink = {key: ports and dv.moved(ports, dx, dy) for key, ports in sink.items()}
    s_outer, s_inner = sink["ring"]["@outer"], sink["ring"]["@inner"]
    sside = sides(sink["ring"])

    # risers: vdd over the driver ring's left side, vss over the sink ring's, vbo beside it
    vdd_riser = (r(d_inner[0] - SUPPLY), d_inner[0])
    vss_riser = (r(s_inner[0] - SUPPLY), s_inner[0])
    vbo_x = r(vss_riser[0] - SPACE - LINE / 2)

    # inverter left of the sink, its x column clear of the vdd riser and its p+ ring
    # level with the sink's
    logic_cell = gdstk.Cell(f"{CELL}_logic")
    logic = inverter(logic_cell, devices)
    x_stub = logic["wires"]["@x"]
    dx = r(vdd_riser[0] - SPACE - LINE / 2 - (x_stub[0] + x_stub[2]) / 2)
    dy = r(s_outer[1] - logic["pring"]["@outer"][1])
    top.add(gdstk.Reference(logic_cell, (dx, dy)))
    logic = {key: dv.moved(ports, dx, dy) for key, ports in logic.items()}
    nside = sides(logic["nring"])
    if logic["nring"]["@outer"][3] + dv.NW_ENC_NTIE / 1000 + WELL_GAP > nwell_bottom:
        raise ValueError("the inverter's n-well reaches the driver's")
    if logic["nring"]["@outer"][2] + GROUP_GAP > vbo_x - LINE / 2:
        raise ValueError("the inverter runs into the vbo riser")

    # vss strap along the bottom over both p+ rings' bottom sides
    bottom = r(s_outer[1] + dv.TIE_WIDTH / 1000 - SUPPLY)
    left = r(logic["nring"]["@outer"][0] - dv.NW_ENC_NTIE / 1000)
    out_x0 = r(d_outer[2] + 1.0)
    out_x1 = r(out_x0 + OUT_STRAP)
    vss = dv.strap(top, "metal2", (left, bottom, r(out_x0 - SPACE), r(bottom + SUPPLY)))
    for side in (sside["bottom"], sides(logic["pring"])["bottom"]):
        dv.via_array(top, 1, side)

    print("supply paths (SG13G2 Process Specification, section 2.15):")

    # vdd: rails left over the ring side into the riser, a strap over the ring's top side
    before = count(top, "via2")
    for row in (driver["upper"], driver["lower"]):
        vdd_rail = rail(row, "vdd")
        box(top, "metal2", (vdd_riser[0], vdd_rail[1], vdd_rail[2], vdd_rail[3]))
        dv.via_array(top, 1, (dside["left"][0], vdd_rail[1], dside["left"][2], vdd_rail[3]))
        dv.via_array(top, 2, (vdd_riser[0], vdd_rail[1], vdd_riser[1], vdd_rail[3]))
    cuts_carry("vdd rails to riser", top, "via2", before)
    vdd = dv.strap(top, "metal3", (vdd_riser[0], dside["top"][1], d_outer[2],
                                   r(dside["top"][1] + SUPPLY)))
    dv.via_array(top, 1, dside["top"])
    dv.via_array(top, 2, dside["top"])

    # vdd riser from the inverter's n-well ring up to the strap
    landing = (max(vdd_riser[0], nside["top"][0]), nside["top"][1],
               min(vdd_riser[1], nside["top"][2]), nside["top"][3])
    dv.via_array(top, 1, landing)
    dv.via_array(top, 2, landing)
    dv.strap(top, "metal3", (vdd_riser[0], landing[1], vdd_riser[1], vdd[3]))
    carries("vdd riser and strap", "metal3", SUPPLY)

    # out strap: every out rail, down to the bottom edge
    before = count(top, "via2")
    out_rails = [rail(group[row], "out") for group in (driver, sink) for row in ("upper", "lower")]
    for out_rail in out_rails:
        box(top, "metal2", (out_rail[0], out_rail[1], out_x1, out_rail[3]))
        dv.via_array(top, 2, (out_x0, out_rail[1], out_x1, out_rail[3]))
    cuts_carry("out rails to strap", top, "via2", before)
    out = dv.strap(top, "metal3", (out_x0, bottom, out_x1, max(b[3] for b in out_rails)))
    carries("out strap", "metal3", OUT_STRAP)

    # vss: sink rails left into their riser, down to the strap. the end dummy's rail
    # lies under the extension of its row's
    for row in (sink["upper"], sink["lower"]):
        vss_rail = rail(row, "vss")
        box(top, "metal2", (vss_riser[0], vss_rail[1], vss_rail[2], vss_rail[3]))
        dv.via_array(top, 1, (sside["left"][0], vss_rail[1], sside["left"][2], vss_rail[3]))
        dv.via_array(top, 2, (vss_riser[0], vss_rail[1], vss_riser[1], vss_rail[3]))
    highest = max(rail(row, "vss")[3] for row in (sink["upper"], sink["lower"]))
    dv.strap(top, "metal3", (vss_riser[0], bottom, vss_riser[1], highest))
    dv.via_array(top, 2, (vss_riser[0], vss[1], vss_riser[1], vss[3]))

    # vbo: the sink's gate channel out to the left and down to the bottom edge
    vbo_band = channel(top, sink, "vbo")
    box(top, "metal2", (vbo_x - LINE / 2, vbo_band[1], vbo_band[2], vbo_band[3]))
    dv.via_array(top, 2, (vbo_x - LINE / 2, vbo_band[1], vbo_x + LINE / 2, vbo_band[3]))
    vbo = dv.strap(top, "metal3", (vbo_x - LINE / 2, bottom, vbo_x + LINE / 2, vbo_band[3]))

    # x: the driver's gate channel, down to the inverter on the left and over to rz
    x_band = channel(top, driver, "x")
    centre_y = r((x_band[1] + x_band[3]) / 2)
    x_column = r((x_stub[0] + x_stub[2]) / 2 + dx)
    x_foot = logic["wires"]["@x"][3] - 0.5
    x_riser = dv.strap(top, "metal3", (x_column - LINE / 2, x_foot, x_column + LINE / 2,
                                       x_band[3]))
    dv.via_array(top, 2, (x_riser[0], x_foot, x_riser[2], logic["wires"]["@x"][3]))
    dv.via_array(top, 2, (x_riser[0], x_band[1], x_riser[2], x_band[3]))

    # rz beside the out strap at the channel's height, head a on x
    rz = devices["xrz"]
    head = (dv.RPPD_HEAD + dv.RPPD_IMPLANT) / 1000
    rz_ports = dv.rppd(top, rz["w"], rz["l"], "x", "zc",
                       (r(out_x1 + RES_GAP + head), r(centre_y - rz["w"] / 2)))
    head_a = shapes(rz_ports, "x", "metal1")[0]
    ha = r((head_a[0] + head_a[2]) / 2)
    box(top, "metal2", (left, x_band[1], ha + 0.2, x_band[3]))
    dv.via_array(top, 1, (ha - 0.2, x_band[1], ha + 0.2, x_band[3]))

    # zc: a stack from head b up to a topmetal1 strap into the first top plate
    head_b = shapes(rz_ports, "zc", "metal1")[0]
    hb = r((head_b[0] + head_b[2]) / 2)
    size = dv.TM1_WIDTH / 1000
    stack = (r(hb - 0.2), r(centre_y - size / 2), r(hb - 0.2 + size), r(centre_y + size / 2))
    dv.via_stack(top, "metal1", "topmetal1", stack)

    # cc: the mim squares side by side on one metal5 bottom plate, their top plates
    # joined level with the zc strap
    cc = devices[caps[0]]
    margin = dv.MIM_M5_ENC / 1000
    plates = []
    for i, inst in enumerate(caps):
        x0 = r(stack[2] + SPACE + margin + i * (cc["w"] + CC_GAP))
        plates.append(dv.mim(top, cc["w"], cc["l"], "zc", "out", (x0, r(bottom + margin))))
    if not plates[0]["@mim"][1] < stack[1] < stack[3] < plates[0]["@mim"][3]:
        raise ValueError("the zc stack is not level with the first mim")
    if plates[0]["@mim"][0] - out_x1 < dv.MIM_VIA4_SPACE / 1000:
        raise ValueError("the out strap's via4 comes too near the first mim")
    for a, b in zip(plates, plates[1:]):
        bottom_a, bottom_b = a["out"][0][1], b["out"][0][1]
        box(top, "metal5", (bottom_a[2], bottom_a[1], bottom_b[0], bottom_a[3]))
        box(top, "topmetal1", (a["zc"][0][1][2], stack[1], b["zc"][0][1][0], stack[3]))
    box(top, "topmetal1", (stack[0], stack[1], plates[0]["zc"][0][1][0] + 1.0, stack[3]))

    # out onto the bottom plate: metal5 bands above and below rz and the zc stack
    plate = plates[0]["out"][0][1]
    upper = r(max(stack[3], rz_ports["@outer"][3]) + SPACE)
    lower = r(min(stack[1], rz_ports["@outer"][1]) - SPACE)
    before3, before4 = count(top, "via3"), count(top, "via4")
    for y0, y1 in ((upper, r(upper + BAND)), (r(lower - BAND), lower)):
        dv.via_stack(top, "metal3", "metal5", (out_x0, y0, out_x1, y1))
        box(top, "metal5", (out_x0, y0, plate[0] + 1.0, y1))
    cuts_carry("out strap to metal5", top, "via3", before3)
    cuts_carry("metal5 to the plates", top, "via4", before4)
    carries("metal5 bands", "metal5", BAND)

    # vdd riser on up to the top edge
    top_edge = max(plate[3], vdd[3])
    dv.strap(top, "metal3", (vdd_riser[0], vdd[1], vdd_riser[1], top_edge))

    # ports
    pd = logic["wires"]["@pd"]
    box(top, "metal3", (pd[0], bottom, pd[2], pd[1]))
    labels = {
        "vdd": ("metal3", (vdd_riser[0], top_edge - PORT, vdd_riser[1], top_edge)),
        "vss": ("metal2", vss),
        "x": ("metal2", (left, x_band[1], left + PORT, x_band[3])),
        "out": ("metal3", (out[0], bottom, out[2], bottom + PORT)),
        "vbo": ("metal3", (vbo[0], bottom, vbo[2], bottom + PORT)),
        "pd": ("metal3", (pd[0], bottom, pd[2], bottom + PORT)),
    }
    for net, (layer, b) in labels.items():
        dv.label(top, layer, net, b)
    (x0, y0), (x1, y1) = top.bounding_box()
    return top, (x0, y0, x1, y1)


if __name__ == "__main__":
    cell, bbox = out_stage()
    dv.write_gds(cell, OUT)
    width, height = bbox[2] - bbox[0], bbox[3] - bbox[1]
    print(f"{CELL}: {width:.2f} x {height:.2f} um, {width * height:.0f} um2, "
          f"box ({bbox[0]:.3f}, {bbox[1]:.3f}, {bbox[2]:.3f}, {bbox[3]:.3f})")
