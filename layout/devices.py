import math
import warnings

import gdstk

# geometry is computed in integer nanometres and written in micrometres, so every edge
# lands on the 5 nm grid. rule values cite the kit's layout rules document, "SG13G2
# Layout Rules"

GRID = 5

LAYER = {
    "activ": (1, 0),
    "gatpoly": (5, 0),
    "cont": (6, 0),
    "metal1": (8, 0),
    "metal2": (10, 0),
    "metal3": (30, 0),
    "psd": (14, 0),
    "via1": (19, 0),
    "via2": (29, 0),
    "nwell": (31, 0),
    "thickgateox": (44, 0),
}

# label layers: klayout lvs reads text on x/25, magic reads text on x/2 as a port
PIN = {"metal1": (8, 2), "metal2": (10, 2), "metal3": (30, 2)}
TEXT = {"metal1": (8, 25), "metal2": (10, 25), "metal3": (30, 25)}

# activ
ACT_SPACE = 210              # act.b, section 5.5

# gatpoly
GAT_L_MIN = {"nmos": 450, "pmos": 400}  # 3.3 v channel length, section 5.8 gat.a3, gat.a4
GAT_ENDCAP = 180             # gatpoly extension over activ, section 5.8 gat.c
GAT_SPACE = 180              # gat.b, section 5.8

# cont
CONT = 160                   # cnt.a, section 5.14
CONT_SPACE = 180             # cnt.b
CONT_SPACE_ARRAY = 200       # cnt.b1, arrays over 4 x 4
ACT_ENC_CONT = 70            # cnt.c
POLY_ENC_CONT = 70           # cnt.d
PCONT_TO_ACT = 140           # cont on gatpoly to activ, cnt.e
CONT_TO_GATE = 110           # cont on activ to gatpoly, cnt.f

# metal1 and metal2-5
M1_WIDTH = 160               # m1.a, section 5.16
M1_SPACE = 180               # m1.b
M1_ENDCAP = 50               # m1.c1
MN_WIDTH = 200               # mn.a, section 5.17
MN_SPACE = 210               # mn.b
MN_SPACE_WIDE = 240          # mn.e, one line over 0.39 um and run over 1 um

# via1 and via2
VIA = 190                    # v1.a, vn.a, sections 5.19 and 5.20
VIA_SPACE = 220              # v1.b, vn.b
VIA_SPACE_ARRAY = 290        # v1.b1, vn.b1, arrays over 3 x 3
VIA_ENC_SIDE = 10            # v1.c (metal1); metal2 under via2 needs 5, vn.c
VIA_ENDCAP = 50              # v1.c1, mn.c1, vn.c1

# implants and thick oxide
PSD_ENC_PACT_PWELL = 30      # psd.c1, section 5.10
PSD_ENC_PGATE_TGO = 400      # psd.i1, also covers psd.c (0.18) around the activ
PSD_MIN_WIDTH = 310          # psd.a
TGO_OVER_GATE = 340          # tgo.c, section 5.7 (larger than tgo.a, 0.27)
TGO_TO_ACT = 270             # tgo.b, activ outside the thick oxide

# nwell
NW_ENC_PACT_TGO = 620        # nw.c1, section 5.1
NW_ENC_NTIE = 240            # nw.e, tie outside the thick oxide
NW_TO_PTIE = 240             # nw.f, tie outside the thick oxide

# latch-up
LU_TIE_REACH = 20000         # lu.a, lu.b, section 7.2.2

# derived pitches
SD_WIDTH = CONT_TO_GATE + CONT + CONT_TO_GATE      # source/drain strip between gates
SD_METAL = VIA + 2 * VIA_ENC_SIDE                  # metal1 strip that takes a via1
GATE_BUS = CONT + 2 * M1_ENDCAP                    # metal1 bus over one row of poly contacts
TIE_WIDTH = 400                                    # tap and ring activ


def nm(value_um):
    return int(round(value_um * 1000 / GRID)) * GRID


def snap(value_nm):
    return int(math.floor(value_nm / GRID)) * GRID


def um_box(box):
    return tuple(v / 1000 for v in box)


def grow(box, d):
    return (box[0] - d, box[1] - d, box[2] + d, box[3] + d)


def union_box(boxes):
    boxes = list(boxes)
    return (min(b[0] for b in boxes), min(b[1] for b in boxes),
            max(b[2] for b in boxes), max(b[3] for b in boxes))


def on_grid(value_um):
    """A coordinate in um rounded to the 5 nm grid."""
    return round(value_um * 200) / 200


def rect_um(cell, layer, box):
    return rect(cell, layer, tuple(nm(v) for v in box))


def place(top, cell, ports, x, y):
    """A reference to cell at (x, y) um on the grid; returns its moved ports."""
    x, y = on_grid(x), on_grid(y)
    top.add(gdstk.Reference(cell, (x, y)))
    return moved(ports, x, y)


def shapes(ports, net, layer):
    """The boxes (um) of a net's ports on one layer."""
    return [b for lay, b in ports.get(net, []) if lay == LAYER[layer]]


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


def write_gds(cell, path):
    """cell and every cell below it into one GDS file in um, on the 1 nm database grid."""
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    below = {c.name: c for c in cell.dependencies(True)}
    library.add(cell, *below.values())
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))


def rect(cell, layer, box):
    """Add a rectangle given in nm; returns the box in um."""
    box_um = um_box(box)
    layer_number, datatype = LAYER[layer] if isinstance(layer, str) else layer
    cell.add(gdstk.rectangle(box_um[:2], box_um[2:], layer=layer_number, datatype=datatype))
    return box_um


def add_port(ports, net, layer, box_um):
    ports.setdefault(net, []).append((layer, box_um))


def moved(ports, dx, dy):
    """Ports of an instance placed at (dx, dy) um."""
    out = {}
    for net, items in ports.items():
        if net.startswith("@"):
            b = items
            out[net] = (b[0] + dx, b[1] + dy, b[2] + dx, b[3] + dy)
        else:
            out[net] = [(layer, (b[0] + dx, b[1] + dy, b[2] + dx, b[3] + dy))
                        for layer, b in items]
    return out


def _fit(length, size, space, enclosure):
    """Count and first offset of cuts of one size centred in a length."""
    count = (length - 2 * enclosure + space) // (size + space)
    if count < 1:
        return 0, 0
    used = count * size + (count - 1) * space
    return count, snap((length - used) // 2)


def cut_array(cell, layer, region, size, space, space_array, enclosure=0, limit=None):
    """Fill a region (nm) with square cuts; a dense array takes the wider space."""
    x0, y0, x1, y1 = region
    nx, _ = _fit(x1 - x0, size, space, enclosure)
    ny, _ = _fit(y1 - y0, size, space, enclosure)
    if limit and nx > limit and ny > limit:
        space = space_array
    nx, ox = _fit(x1 - x0, size, space, enclosure)
    ny, oy = _fit(y1 - y0, size, space, enclosure)
    cuts = []
    for i in range(nx):
        for j in range(ny):
            cx = x0 + ox + i * (size + space)
            cy = y0 + oy + j * (size + space)
            cuts.append((cx, cy, cx + size, cy + size))
            rect(cell, layer, cuts[-1])
    return cuts


def contacts(cell, region, enclosure=0):
    return cut_array(cell, "cont", region, CONT, CONT_SPACE, CONT_SPACE_ARRAY, enclosure, limit=4)


# mos row

def _strip_nets(pattern, nets, dummy_sd):
    n = len(pattern)
    active = [i for i, c in enumerate(pattern) if c != "D"]
    if not active:
        raise ValueError("pattern has no active finger")
    first, last = active[0], active[-1]
    if any(pattern[i] == "D" for i in range(first, last + 1)):
        raise ValueError("dummies only at the ends of a row")

    for parity in (0, 1):
        strips = [None] * (n + 1)
        ok = True
        for i in active:
            device = nets[pattern[i]]
            for k in (i, i + 1):
                role = "s" if (k - first) % 2 == parity else "d"
                net = device[role]
                if strips[k] not in (None, net):
                    ok = False
                strips[k] = net
        if ok:
            break
    else:
        raise ValueError(f"no source/drain order fits {pattern}: devices next to each "
                         "other must share their source net")

    for k in range(0, first):
        strips[k] = dummy_sd or strips[first]
    for k in range(last + 2, n + 1):
        strips[k] = dummy_sd or strips[last + 1]
    return strips


def mos(name, kind, w_finger, l, fingers=1, dummies=0, pattern=None, nets=None,
        dummy="vss", dummy_sd=None, gate_side="bottom", rails=True, rail_order=None,
        well=True):
    """One row of sg13_hv gate fingers on a shared activ.

    pattern assigns each finger to a device letter, "D" for a dummy (ends only);
    nets maps each letter to {"d": net, "g": net, "s": net}. Without a pattern the
    row is one device "A" of `fingers` with `dummies` at each end, on nets d, g, s.
    Dummy gates go to `dummy`; a dummy's outer strip joins its inner neighbour
    unless `dummy_sd` names a net. LVS drops a dummy only when gate, drain and
    source share one net (a dummy beside a vss source with dummy="vss"); one beside
    a drain (d, dummy, d) stays and must be in the schematic.

    Returns (cell, ports). ports[net] is a list of (layer, box um): metal1
    source/drain strips, metal1 gate buses (one row per gate net, below the activ
    for gate_side "bottom") and, with rails, one metal2 rail per source/drain net
    over the activ. "@activ", "@tgo" and "@nwell" hold single boxes.
    """
    if kind not in ("nmos", "pmos"):
        raise ValueError(kind)
    if pattern is None:
        pattern = "D" * dummies + "A" * fingers + "D" * dummies
    if nets is None:
        nets = {"A": {"d": "d", "g": "g", "s": "s"}}
    w, length = nm(w_finger), nm(l)
    if length < GAT_L_MIN[kind]:
        raise ValueError(f"l {l} under the 3.3 v minimum")
    n = len(pattern)
    strips = _strip_nets(pattern, nets, dummy_sd)
    gates = [dummy if c == "D" else nets[c]["g"] for c in pattern]

    cell = gdstk.Cell(name)
    ports = {}
    shapes = []      # (layer, box nm, net or None), mirrored at the end for gate_side top

    pitch = length + SD_WIDTH
    width = n * pitch + SD_WIDTH
    activ = (0, 0, width, w)
    shapes.append(("activ", activ, None))

    # source/drain contacts and metal1 strips
    count, offset = _fit(w, CONT, CONT_SPACE, ACT_ENC_CONT)
    if count < 1:
        raise ValueError("finger too narrow for a contact")
    c_bottom = offset
    c_top = offset + count * CONT + (count - 1) * CONT_SPACE
    m1_bottom, m1_top = c_bottom - M1_ENDCAP, c_top + M1_ENDCAP
    strip_x = [k * pitch + SD_WIDTH // 2 for k in range(n + 1)]
    for k, x in enumerate(strip_x):
        for j in range(count):
            y = c_bottom + j * (CONT + CONT_SPACE)
            shapes.append(("cont", (x - CONT // 2, y, x + CONT // 2, y + CONT), None))
        shapes.append(("metal1", (x - SD_METAL // 2, m1_bottom, x + SD_METAL // 2, m1_top),
                       strips[k]))

    # gate poly, one bus row per gate net
    rows = []
    for g in gates:
        if g not in rows and g != dummy:
            rows.append(g)
    if dummy in gates and dummy not in rows:
        rows.append(dummy)
    bus_top0 = min(m1_bottom - M1_SPACE, -PCONT_TO_ACT - M1_ENDCAP)
    row_pitch = GATE_BUS + M1_SPACE
    pad = max(length, CONT + 2 * POLY_ENC_CONT)
    bus_span = {}
    for i, g in enumerate(gates):
        r = rows.index(g)
        top = bus_top0 - r * row_pitch
        cy1 = top - M1_ENDCAP
        cy0 = cy1 - CONT
        x0 = SD_WIDTH + i * pitch
        x1 = x0 + length
        shapes.append(("gatpoly", (x0, cy0 - POLY_ENC_CONT, x1, w + GAT_ENDCAP), None))
        cx = (x0 + x1) // 2
        px0 = snap(cx - pad // 2) if pad > length else x0
        if pad > length:
            shapes.append(("gatpoly", (px0, cy0 - POLY_ENC_CONT, px0 + pad,
                                       cy1 + POLY_ENC_CONT), None))
        pc_count, pc_off = _fit(pad, CONT, CONT_SPACE, POLY_ENC_CONT)
        for j in range(pc_count):
            x = px0 + pc_off + j * (CONT + CONT_SPACE)
            shapes.append(("cont", (x, cy0, x + CONT, cy1), None))
        lo, hi = bus_span.get(g, (x0, x1))
        bus_span[g] = (min(lo, x0, px0), max(hi, x1, px0 + pad))
    for g, (x0, x1) in bus_span.items():
        top = bus_top0 - rows.index(g) * row_pitch
        shapes.append(("metal1", (x0, top - GATE_BUS, x1, top), g))

    # metal2 rails over the activ, one per source/drain net
    if rails:
        order = list(rail_order) if rail_order else []
        for net in strips:
            if net not in order:
                order.append(net)
        lo, hi = m1_bottom, m1_top
        space = MN_SPACE_WIDE
        height = snap((hi - lo - (len(order) - 1) * space) // len(order))
        if height < VIA + 2 * VIA_ENDCAP:
            raise ValueError(f"finger width {w_finger} too small for {len(order)} metal2 rails")
        x0 = strip_x[0] - VIA // 2 - VIA_ENDCAP
        x1 = strip_x[-1] + VIA // 2 + VIA_ENDCAP
        for r, net in enumerate(order):
            y0 = hi - (r + 1) * height - r * space
            shapes.append(("metal2", (x0, y0, x1, y0 + height), net))
            nv, ov = _fit(height, VIA, VIA_SPACE, VIA_ENDCAP)
            for k, x in enumerate(strip_x):
                if strips[k] != net:
                    continue
                for j in range(nv):
                    y = y0 + ov + j * (VIA + VIA_SPACE)
                    shapes.append(("via1", (x - VIA // 2, y, x + VIA // 2, y + VIA), None))

    # thick oxide, implant and well
    extent = union_box([b for layer, b, _ in shapes if layer in ("activ", "gatpoly")])
    tgo = grow(extent, TGO_OVER_GATE)
    shapes.append(("thickgateox", tgo, None))
    if kind == "pmos":
        shapes.append(("psd", grow(activ, PSD_ENC_PGATE_TGO), None))
        if well:
            shapes.append(("nwell", grow(activ, NW_ENC_PACT_TGO), None))

    flip = gate_side == "top"
    for layer, box, net in shapes:
        if flip:
            box = (box[0], w - box[3], box[2], w - box[1])
        box_um = rect(cell, layer, box)
        if net is not None:
            add_port(ports, net, LAYER[layer], box_um)
        if layer == "activ":
            ports["@activ"] = box_um
        elif layer == "thickgateox":
            ports["@tgo"] = box_um
        elif layer == "nwell":
            ports["@nwell"] = box_um
    return cell, ports


# taps and rings

def _tie(cell, box, region_for_contacts, metal):
    """Activ, contacts and metal1 of a tie box (nm)."""
    rect(cell, "activ", box)
    contacts(cell, region_for_contacts, ACT_ENC_CONT)
    return rect(cell, "metal1", metal)


TIE_METAL_INSET = ACT_ENC_CONT - M1_ENDCAP


def tap(cell, kind, box, net, ports=None):
    """A straight tie strip; box in um, kind "ptap" (p+ in substrate) or "ntap"
    (n+ with its own nwell). Returns ports {net: [(metal1, box)]}."""
    ports = {} if ports is None else ports
    box = tuple(nm(v) for v in box)
    add_port(ports, net, LAYER["metal1"],
             _tie(cell, box, box, grow(box, -TIE_METAL_INSET)))
    if kind == "ptap":
        rect(cell, "psd", grow(box, max(PSD_ENC_PACT_PWELL,
                                        (PSD_MIN_WIDTH - (box[3] - box[1])) // 2 + GRID)))
    else:
        rect(cell, "nwell", grow(box, NW_ENC_NTIE))
    return ports


def ring(cell, kind, inner, net, width=TIE_WIDTH / 1000, ports=None):
    """A closed tie ring whose activ starts at the inner box (um).

    kind "ptap": p+ in substrate, for an nmos group. kind "ntap": n+ in an nwell
    that fills the ring, for a pmos group. Returns ports {net: [four metal1 sides],
    "@outer": box, "@inner": box}.
    """
    ports = {} if ports is None else ports
    x0, y0, x1, y1 = (nm(v) for v in inner)
    t = nm(width)
    outer = (x0 - t, y0 - t, x1 + t, y1 + t)
    sides = [
        (outer[0], outer[1], outer[2], y0),
        (outer[0], y1, outer[2], outer[3]),
        (outer[0], y0, x0, y1),
        (x1, y0, outer[2], y1),
    ]
    # the side contacts keep cnt.b to the corner ones
    keep = CONT_SPACE - ACT_ENC_CONT
    regions = sides[:2] + [
        (sides[2][0], y0 + keep, sides[2][2], y1 - keep),
        (sides[3][0], y0 + keep, sides[3][2], y1 - keep),
    ]
    i = TIE_METAL_INSET
    metals = [
        (outer[0] + i, outer[1] + i, outer[2] - i, y0 - i),
        (outer[0] + i, y1 + i, outer[2] - i, outer[3] - i),
        (outer[0] + i, outer[1] + i, x0 - i, outer[3] - i),
        (x1 + i, outer[1] + i, outer[2] - i, outer[3] - i),
    ]
    for side, region, metal in zip(sides, regions, metals):
        add_port(ports, net, LAYER["metal1"], _tie(cell, side, region, metal))
    if kind == "ptap":
        p = PSD_ENC_PACT_PWELL
        frame = gdstk.boolean(gdstk.rectangle(*_pts(grow(outer, p))),
                              gdstk.rectangle(*_pts(grow((x0, y0, x1, y1), -p))), "not",
                              layer=LAYER["psd"][0], datatype=LAYER["psd"][1])
        cell.add(*frame)
    else:
        rect(cell, "nwell", grow(outer, NW_ENC_NTIE))
    reach = min(x1 - x0, y1 - y0) / 2
    if reach > LU_TIE_REACH:
        warnings.warn(f"ring {net}: the centre is {reach / 1000:.1f} um from the ring, "
                      "add a tap strip (lu.a, lu.b)")
    ports["@outer"] = um_box(outer)
    ports["@inner"] = um_box((x0, y0, x1, y1))
    return ports


def ring_around(cell, kind, boxes, net, width=TIE_WIDTH / 1000, ports=None):
    """A ring clear of the devices whose "@tgo" boxes (um) are given."""
    inner = grow(union_box(tuple(nm(v) for v in b) for b in boxes), TGO_TO_ACT)
    return ring(cell, kind, um_box(inner), net, width, ports)


def _pts(box):
    return (box[0] / 1000, box[1] / 1000), (box[2] / 1000, box[3] / 1000)


# vias, straps and labels

def via_array(cell, lower, box, net=None, ports=None):
    """Vias from metal<lower> to metal<lower+1> filling a box (um); both metals
    cover the box with the via endcap on every side. Returns the upper metal box."""
    box = tuple(nm(v) for v in box)
    via = {1: "via1", 2: "via2"}[lower]
    bottom, top = f"metal{lower}", f"metal{lower + 1}"
    cuts = cut_array(cell, via, box, VIA, VIA_SPACE, VIA_SPACE_ARRAY, VIA_ENDCAP, limit=3)
    if not cuts:
        raise ValueError(f"box {um_box(box)} holds no {via}")
    rect(cell, bottom, box)
    upper = rect(cell, top, box)
    if ports is not None and net is not None:
        add_port(ports, net, LAYER[top], upper)
    return upper


def strap(cell, metal, box, net=None, ports=None):
    """A metal rectangle (um), checked against the layer's minimum width."""
    box = tuple(nm(v) for v in box)
    least = M1_WIDTH if metal == "metal1" else MN_WIDTH
    if min(box[2] - box[0], box[3] - box[1]) < least:
        raise ValueError(f"{metal} strap {um_box(box)} under {least} nm")
    out = rect(cell, metal, box)
    if ports is not None and net is not None:
        add_port(ports, net, LAYER[metal], out)
    return out


def label(cell, metal, net, box):
    """A port label on a metal box (um): pin shape and text on the pin layer for
    magic, text on the text layer for klayout."""
    x, y = (box[0] + box[2]) / 2, (box[1] + box[3]) / 2
    x, y = round(x * 200) / 200, round(y * 200) / 200
    pin, text = PIN[metal], TEXT[metal]
    cell.add(gdstk.rectangle(box[:2], box[2:], layer=pin[0], datatype=pin[1]))
    cell.add(gdstk.Label(net, (x, y), layer=pin[0], texttype=pin[1]))
    cell.add(gdstk.Label(net, (x, y), layer=text[0], texttype=text[1]))


# rppd resistor

RES_LAYER = {
    "salblock": (28, 0),
    "extblock": (111, 0),
    "polyres": (128, 0),
}
RPPD_W_MIN = 500             # rppd.a, section 6.3
RPPD_L_MIN = 500             # rppd.e
RPPD_SAL_TO_CONT = 200       # rppd.c, exact
RPPD_IMPLANT = 200           # psd and extblock over the poly, rppd.b and rppd.d (0.18)
SAL_OVER_POLY = 200          # sal.c, section 5.13
CONTBAR_M1_ENC = 50          # cntb.h1, section 5.15
RPPD_HEAD = RPPD_SAL_TO_CONT + CONT + POLY_ENC_CONT


def _poly_bar(cell, kind, w, l, a_net, b_net, origin, vertical, ports, implants):
    ports = {} if ports is None else ports
    width, length = nm(w), nm(l)
    if width < RPPD_W_MIN or length < RPPD_L_MIN:
        raise ValueError(f"{kind} {w} x {l} under the minimum")
    x0, y0 = nm(origin[0]), nm(origin[1])

    def place_box(box):
        if vertical:
            box = (box[1], box[0], box[3], box[2])
        return (box[0] + x0, box[1] + y0, box[2] + x0, box[3] + y0)

    body = (0, 0, length, width)
    poly = (-RPPD_HEAD, 0, length + RPPD_HEAD, width)
    implant = grow(poly, RPPD_IMPLANT)
    rect(cell, "gatpoly", place_box(poly))
    rect(cell, RES_LAYER["polyres"], place_box(body))
    rect(cell, RES_LAYER["salblock"], place_box((0, -SAL_OVER_POLY, length, width + SAL_OVER_POLY)))
    for layer in implants:
        rect(cell, layer, place_box(implant))

    # heads: one contact bar across the width, metal1 over it
    bar_y0, bar_y1 = POLY_ENC_CONT, width - POLY_ENC_CONT
    for net, x in ((a_net, -RPPD_SAL_TO_CONT - CONT), (b_net, length + RPPD_SAL_TO_CONT)):
        rect(cell, "cont", place_box((x, bar_y0, x + CONT, bar_y1)))
        metal = grow((x, bar_y0, x + CONT, bar_y1), CONTBAR_M1_ENC)
        add_port(ports, net, LAYER["metal1"], rect(cell, "metal1", place_box(metal)))
    ports["@body"] = um_box(place_box(body))
    ports["@outer"] = um_box(place_box(implant))
    return ports


def rppd(cell, w, l, a_net, b_net, origin, vertical=False, ports=None):
    """A straight rppd bar with a contact bar in each head.

    origin (um) is the lower left corner of the body, the poly under the salicide
    block, which is l long and w wide; l is measured between the two salicide
    block edges, as the kit defines it. The bar runs along x with head a on the
    left, or along y with head a at the bottom. Its bulk is the well under it,
    so a bar meant for vss is placed outside every nwell. Returns ports
    {a_net: [(metal1, box)], b_net: [...], "@body": box, "@outer": box}, in um.
    """
    return _poly_bar(cell, "rppd", w, l, a_net, b_net, origin, vertical, ports,
                     ("psd", RES_LAYER["extblock"]))


# rhigh resistor: the same bar with nsd over exactly the psd (rhi.b, section 6.4). its
# minimum width and length (rhi.a, rhi.f), salicide block to contact (rhi.d) and implant
# overlap (rhi.c, rhi.e) are rppd's values

NSD = (7, 0)


def rhigh(cell, w, l, a_net, b_net, origin, vertical=False, ports=None):
    """A straight rhigh bar with a contact bar in each head; body, heads, origin and
    ports as rppd()."""
    return _poly_bar(cell, "rhigh", w, l, a_net, b_net, origin, vertical, ports,
                     ("psd", NSD, RES_LAYER["extblock"]))


# mim capacitor and the vias up to topmetal1

LAYER.update({
    "via3": (49, 0),
    "metal4": (50, 0),
    "via4": (66, 0),
    "metal5": (67, 0),
    "mim": (36, 0),
    "topvia1": (125, 0),
    "topmetal1": (126, 0),
    "vmim": (129, 0),
})
PIN.update({"metal4": (50, 2), "metal5": (67, 2), "topmetal1": (126, 2)})
TEXT.update({"metal4": (50, 25), "metal5": (67, 25), "topmetal1": (126, 25)})

METALS = ("metal1", "metal2", "metal3", "metal4", "metal5", "topmetal1")
VIAS = ("via1", "via2", "via3", "via4", "topvia1")

# topvia1 and topmetal1
TV1 = 420                    # tv1.a, section 5.21
TV1_SPACE = 420              # tv1.b
TV1_M5_ENC = 100             # tv1.c
TV1_TM1_ENC = 420            # tv1.d
TM1_WIDTH = 1640             # tm1.a, section 5.22
TM1_SPACE = 1640             # tm1.b

# mim, section 6.11
MIM_W_MIN = 1140             # mim.a
MIM_SPACE = 600              # mim.b
MIM_M5_ENC = 600             # mim.c
MIM_ENC_VIA = 360            # mim.d
MIM_TM1_SPACE = 600          # mim.e, topmetal1 of another net or a pad beside the plate
MIM_AREA_MIN = 1.30          # mim.f, um2
MIM_AREA_MAX = 5625.0        # mim.g, um2
VMIM_GAP = 840               # cut gap of the kit's own cmim cell, which magic merges into one contact
MIM_VIA4_SPACE = 810         # via4 kept off the plate's edge, as magic's mim rules ask


def via_stack(cell, bottom, top, box, net=None, ports=None):
    """Every metal from `bottom` to `top` over one box (um), with a cut array at each
    level; Via1 to Via4 by sections 5.19 and 5.20, TopVia1 by section 5.21. Returns
    the top metal box."""
    low, high = METALS.index(bottom), METALS.index(top)
    if high <= low:
        raise ValueError(f"no via from {bottom} up to {top}")
    box = tuple(nm(v) for v in box)
    if high == len(METALS) - 1 and min(box[2] - box[0], box[3] - box[1]) < TM1_WIDTH:
        raise ValueError(f"box {um_box(box)} under the topmetal1 width")
    for level in range(low, high):
        via = VIAS[level]
        if via == "topvia1":
            cuts = cut_array(cell, via, box, TV1, TV1_SPACE, TV1_SPACE, TV1_TM1_ENC)
        else:
            cuts = cut_array(cell, via, box, VIA, VIA_SPACE, VIA_SPACE_ARRAY, VIA_ENDCAP,
                             limit=3)
        if not cuts:
            raise ValueError(f"box {um_box(box)} holds no {via}")
    for metal in METALS[low:high + 1]:
        upper = rect(cell, metal, box)
    if ports is not None and net is not None:
        add_port(ports, net, LAYER[top], upper)
    return upper


def mim(cell, w, l, top_net, bottom_net, origin, ports=None):
    """A cap_cmim of w (along x) by l (along y), both in um, the MIM box's lower left
    corner at origin (um).

    The bottom plate is Metal5 over the MIM with the MIM.c margin, and the top plate is
    TopMetal1 over an array of Vmim cuts held MIM.d and TV1.d inside the MIM. Magic
    extracts the MIM box as the device, top plate first. Connections are the
    caller's: the top plate leaves on a TopMetal1 strap no wider than the plate, and
    the bottom plate on a Metal5 tab whose Via4 stays MIM_VIA4_SPACE off the MIM.
    Returns ports {top_net: [(topmetal1, box)], bottom_net: [(metal5, box)],
    "@mim": box}, in um.
    """
    ports = {} if ports is None else ports
    width, length = nm(w), nm(l)
    area = width * length / 1e6
    if min(width, length) < MIM_W_MIN or area < MIM_AREA_MIN:
        raise ValueError(f"mim {w} x {l} under the minimum (mim.a, mim.f)")
    if area > MIM_AREA_MAX:
        raise ValueError(f"mim {w} x {l} is {area:.0f} um2, over mim.g")
    x0, y0 = nm(origin[0]), nm(origin[1])
    body = (x0, y0, x0 + width, y0 + length)

    # the cut array keeps tv1.d inside the mim, so the top plate stays on it
    margin = max(MIM_ENC_VIA, TV1_TM1_ENC)
    nx, ox = _fit(width, TV1, VMIM_GAP, margin)
    ny, oy = _fit(length, TV1, VMIM_GAP, margin)
    if nx < 1 or ny < 1:
        raise ValueError(f"mim {w} x {l} holds no vmim cut")
    for i in range(nx):
        for j in range(ny):
            cx = x0 + ox + i * (TV1 + VMIM_GAP)
            cy = y0 + oy + j * (TV1 + VMIM_GAP)
            rect(cell, "vmim", (cx, cy, cx + TV1, cy + TV1))
    plate = (x0 + ox - TV1_TM1_ENC, y0 + oy - TV1_TM1_ENC,
             x0 + ox + nx * TV1 + (nx - 1) * VMIM_GAP + TV1_TM1_ENC,
             y0 + oy + ny * TV1 + (ny - 1) * VMIM_GAP + TV1_TM1_ENC)

    rect(cell, "mim", body)
    add_port(ports, top_net, LAYER["topmetal1"], rect(cell, "topmetal1", plate))
    add_port(ports, bottom_net, LAYER["metal5"], rect(cell, "metal5", grow(body, MIM_M5_ENC)))
    ports["@mim"] = um_box(body)
    return ports
