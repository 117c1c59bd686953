import pathlib

import gdstk

import devices as dv
from devices import on_grid as r, rect_um as box
from dac import dac
from fold import fold
from pair import pair

ROOT = pathlib.Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "gds" / "rinola_core.gds"

LINE = 0.5          # signal tracks on metal2 and metal3
SUPPLY = 2.0        # vdd track and riser, vss strap
SPACE = 0.6         # between tracks, the wide-metal space everywhere (SG13G2 Layout Rules, section 5.17, Mn.f)
RISER_GAP = 0.8     # dac risers to the pieces beside them
PORT = 1.0          # length of a labelled port box


def vias(cell, b):
    return dv.via_array(cell, 2, tuple(r(v) for v in b))


def place(top, cell, ports, x, y):
    x, y = r(x), r(y)
    top.add(gdstk.Reference(cell, (x, y)))
    return {net: (layer, (b[0] + x, b[1] + y, b[2] + x, b[3] + y))
            for net, (layer, b) in ports.items()}


def shifted(bbox, x, y):
    return (bbox[0] + x, bbox[1] + y, bbox[2] + x, bbox[3] + y)


def right_stub(cell, bbox, near):
    """The fold's unlabelled vbn stub on its right edge, level with the left one."""
    for polygon in cell.get_polygons(depth=0, layer=10, datatype=0):
        (x0, y0), (x1, y1) = polygon.bounding_box()
        if abs(x1 - bbox[2]) < 1e-3 and y0 < near[3] and y1 > near[1]:
            return (x0, y0, x1, y1)
    raise ValueError("no vbn stub on the fold's right edge")


def core():
    top = gdstk.Cell("rinola_core")
    fold_cell, fold_box, fold_ports = fold()
    pair_cell, pair_box, pair_ports = pair()
    dac_cell, dac_box, dac_ports = dac()
    vbn_right = right_stub(fold_cell, fold_box, fold_ports["vbn"][1])

    # fold at the origin, the dac on its left with the bottoms level
    fold_ports = place(top, fold_cell, fold_ports, 0, 0)
    fold_top = fold_box[3]
    riser_a = r(fold_box[0] - RISER_GAP - LINE / 2)
    riser_b = r(riser_a - LINE - SPACE)
    dac_x = r(riser_b - LINE / 2 - RISER_GAP - dac_box[2])
    dac_y = r(fold_box[1] - dac_box[1])
    dac_ports = place(top, dac_cell, dac_ports, dac_x, dac_y)
    dac_box = shifted(dac_box, dac_x, dac_y)

    # channel tracks, bottom up
    names = ["vdd", "vbpc", "x", "dac_fa", "dac_fb", "jog", "input"]
    tracks = {}
    y = fold_top + SPACE
    for name in names:
        height = SUPPLY if name == "vdd" else LINE
        tracks[name] = (r(y), r(y + height))
        y += height + SPACE

    # pair above the channel, its drain straps centred on the fold's
    fold_centre = (fold_ports["fa"][1][0] + fold_ports["fb"][1][2]) / 2
    pair_centre = (pair_ports["fa"][1][0] + pair_ports["fb"][1][2]) / 2
    pair_x = r(fold_centre - pair_centre)
    pair_y = r(y - pair_box[1])
    pair_ports = place(top, pair_cell, pair_ports, pair_x, pair_y)
    pair_box = shifted(pair_box, pair_x, pair_y)

    left, right = dac_box[0], fold_box[2]
    bottom, ceiling = r(fold_box[1] - SUPPLY), pair_box[3]
    labels = {}

    # fa and fb: pair straps down to the jog, fold columns up to it
    jog = tracks["jog"]
    for net in ("fa", "fb"):
        upper = pair_ports[net][1]
        lower = fold_ports[net][1]
        box(top, "metal3", (upper[0], jog[0], upper[2], upper[1]))
        box(top, "metal3", (lower[0], lower[3], lower[2], jog[1]))
        box(top, "metal2", (min(upper[0], lower[0]), jog[0], max(upper[2], lower[2]), jog[1]))
        vias(top, (upper[0], jog[0], upper[2], jog[1]))
        vias(top, (lower[0], jog[0], lower[2], jog[1]))

    # dac outputs: out of its right edge, up beside the fold, into the fold columns
    for net, x in (("fa", riser_a), ("fb", riser_b)):
        port = dac_ports[net][1]
        track = tracks[f"dac_{net}"]
        column = fold_ports[net][1]
        box(top, "metal2", (port[2], port[1], x + LINE / 2, port[3]))
        box(top, "metal3", (x - LINE / 2, port[1], x + LINE / 2, track[1]))
        vias(top, (x - LINE / 2, port[1], x + LINE / 2, port[3]))
        box(top, "metal2", (x - LINE / 2, track[0], column[2], track[1]))
        vias(top, (x - LINE / 2, track[0], x + LINE / 2, track[1]))
        vias(top, (column[0], track[0], column[2], track[1]))

    # x and vbpc: up from the fold and out to the right edge
    for net in ("x", "vbpc"):
        port = fold_ports[net][1]
        track = tracks[net]
        box(top, "metal3", (port[0], port[3], port[2], track[1]))
        box(top, "metal2", (port[0], track[0], right, track[1]))
        vias(top, (port[0], track[0], port[2], track[1]))
        labels[net] = ("metal2", (right - PORT, track[0], right, track[1]))

    # inputs: down out of the pair and along the top track to the side edges
    track = tracks["input"]
    for net, edge in (("inp", left), ("inn", right)):
        port = pair_ports[net][1]
        box(top, "metal2", (port[0], track[0], port[2], port[1]))
        box(top, "metal2", (min(edge, port[0]), track[0], max(edge, port[2]), track[1]))
        end = (edge, track[0], edge + PORT, track[1]) if edge == left else \
            (edge - PORT, track[0], edge, track[1])
        labels[net] = ("metal2", end)

    # vdd: a wide track under the channel joins the fold and dac rings, and a
    # riser beside the pair takes it to the tail ring's strap at the top
    track = tracks["vdd"]
    strap = fold_ports["vdd"][1]
    plate = (strap[0], strap[1], strap[2], track[1])
    box(top, "metal3", plate)
    vias(top, strap)
    vias(top, (plate[0], track[0], plate[2], track[1]))
    strap = dac_ports["vdd"][1]
    vbp_line = dac_ports["vbp"][1]
    plate = (r(vbp_line[2] + 1.5), strap[1], r(strap[2] - 0.5), track[1])
    box(top, "metal3", plate)
    vias(top, (plate[0], strap[1], plate[2], strap[3]))
    vias(top, (plate[0], track[0], plate[2], track[1]))
    riser_x = r(pair_box[2] + 2.0)
    riser = (riser_x, track[0], riser_x + SUPPLY, ceiling)
    box(top, "metal2", (plate[0], track[0], riser[2], track[1]))
    box(top, "metal3", riser)
    vias(top, (riser[0], track[0], riser[2], track[1]))
    tail = pair_ports["vdd"][1]
    box(top, "metal2", (tail[0], tail[1], riser[2], tail[3]))
    vias(top, (riser[0], tail[1], riser[2], tail[3]))
    labels["vdd"] = ("metal2", tail)

    # vbp: the dac's bias line up beside the pair to the tail's gate strap
    tail = pair_ports["vbp"][1]
    centre = (vbp_line[0] + vbp_line[2]) / 2
    line = (r(centre - LINE / 2), vbp_line[3], r(centre + LINE / 2), ceiling)
    box(top, "metal3", line)
    box(top, "metal2", (line[0], ceiling - LINE, tail[2], ceiling))
    vias(top, (line[0], ceiling - LINE, line[2], ceiling))
    labels["vbp"] = ("metal2", tail)

    # vss: one strap under the fold and the dac, joined to both p+ rings
    strap = (left, bottom, right, fold_box[1])
    box(top, "metal2", strap)
    for piece in (fold_ports, dac_ports):
        ring = piece["vss"][1]
        box(top, "metal2", (ring[0], fold_box[1], ring[2], ring[3]))
    labels["vss"] = ("metal2", strap)

    # bottom ports: fold's vbnc and the dac's trim inputs, on through the strap
    for net in ["vbnc"] + [f"t{b}" for b in range(6)]:
        port = (fold_ports if net == "vbnc" else dac_ports)[net][1]
        box(top, "metal3", (port[0], bottom, port[2], port[1]))
        labels[net] = ("metal3", (port[0], bottom, port[2], bottom + PORT))

    labels["vbn"] = ("metal2", vbn_right)
    for net, (layer, b) in labels.items():
        dv.label(top, layer, net, b)
    return top, (left, bottom, right, ceiling)


if __name__ == "__main__":
    cell, bbox = core()
    dv.write_gds(cell, OUT)
    width, height = bbox[2] - bbox[0], bbox[3] - bbox[1]
    print(f"rinola_core: {width:.2f} x {height:.2f} um, {width * height:.0f} um2, "
          f"box ({bbox[0]:.3f}, {bbox[1]:.3f}, {bbox[2]:.3f}, {bbox[3]:.3f})")
