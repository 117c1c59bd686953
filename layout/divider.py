import json
import pathlib
import warnings

import gdstk

import devices as dv
from devices import nm, rect, um_box

ROOT = pathlib.Path(__file__).resolve().parent.parent
SIZES = ROOT / "sizing" / "sizes.json"
OUT = ROOT / "build" / "gds" / "fb_divider.gds"
CELL = "fb_divider"

# bar order along the row, left to right. R_G's four bars sit symmetric about the
# centre and spread so that both resistors also share nearly the same second moment
ROW = "FGFFFFGFFGFFFFGF"

BAR_GAP = 1000        # poly to poly, implants and salblock 0.6 apart (sal.b 0.42)
PAD = 4000            # head pad depth, outward from the body's end
SPACE = 600           # wide metal space, SG13G2 Layout Rules, section 5.17, Mn.f
TRACK = 4000          # bottom metal2 crossing track
FB_TRACK = 2000       # top metal3 fb track, narrow enough to hold the tap's balance
TAP = 1000            # width of the via2 array at the fb tap
RES_TO_RING = 600     # resistor implant to the p+ ring's activ
RING_CLEAR = 620      # pad metal1 to the ring's metal1, over m1.f (0.6)
HEAD_METAL = dv.RPPD_SAL_TO_CONT - dv.CONTBAR_M1_ENC    # body end to a head's metal1 (rhi.d is rppd.c)
PORT = 1000           # length of a labelled port box
BUDGET = {"out": 5.0, "ref": 2.0}   # port to its bar, ohm

# technology lef of the kit, and the rhigh model's sheet resistance
SHEET = {"metal1": 0.135, "metal2": 0.103, "metal3": 0.103}
CUT_OHMS = {"cont": 22.0, "via1": 20.0, "via2": 20.0}
RHIGH_SHEET = 1360.0

GATE_STRAP = 300      # metal2 gate strap, a via1 with 55 nm each side
RAIL_TO_STRAP = 300   # metal2 rail end to a gate strap, over mn.e (0.24)
LINE = 1000           # metal3 lines of fb, out and sense over the switch rows
STRAP_CLEAR = 400     # gate strap to the inverter's rails
WELL_GAP = 2300       # ring activ to ring activ: nw.e twice and 1.82 of pwell (nw.b1)
BLOCK_GAP = 3000      # resistor ring to the switch rings
CAP_GAP = 2000        # switch block to C_F's metal5
STACK = 3000          # width of the out line's stack up to topmetal1


def load_sizes():
    return json.loads(SIZES.read_text())["devices"][CELL]


def nm_box(box):
    return tuple(nm(v) for v in box)


def middle(a, b):
    return (a + b) // 2 // dv.GRID * dv.GRID


def sheet(layer, length, width):
    return SHEET[layer] * abs(length) / width


def count_cuts(cell, layer, box):
    number, datatype = dv.LAYER[layer]
    inside = 0
    for polygon in cell.polygons:
        if polygon.layer == number and polygon.datatype == datatype:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            if nm(x0) >= box[0] and nm(x1) <= box[2] and nm(y0) >= box[1] and nm(y1) <= box[3]:
                inside += 1
    return inside


def stack(cell, box, upto):
    """Via arrays from metal1 up to metal<upto> over one box (nm); returns their ohms."""
    ohms = 0.0
    for lower in range(1, upto):
        dv.via_array(cell, lower, um_box(box))
        ohms += CUT_OHMS[f"via{lower}"] / count_cuts(cell, f"via{lower}", box)
    return ohms


# resistor row

def bar_slots(devices):
    f_names = [f"xrf{i}" for i in range(1, ROW.count("F") + 1)]
    g_names = [f"xrg{i}" for i in range(1, ROW.count("G") + 1)]
    bars = [k for k, d in devices.items() if d["model"] == "rhigh"]
    if sorted(bars) != sorted(f_names + g_names):
        raise ValueError(f"ROW places {f_names + g_names}, the sizes hold {bars}")
    if ROW != ROW[::-1]:
        raise ValueError("ROW is not symmetric, so R_F and R_G do not share a centroid")
    widths = {devices[name]["w"] for name in bars}
    if len(widths) != 1:
        raise ValueError(f"bars of several widths: {sorted(widths)}")

    # R_F runs from out at the right end leftwards and R_G from its rightmost bar
    # leftwards to ref, so out and ref leave the row at opposite ends
    f_slots = [i for i, c in enumerate(ROW) if c == "F"][::-1]
    g_slots = [i for i, c in enumerate(ROW) if c == "G"][::-1]
    names = dict(zip(f_slots, f_names)) | dict(zip(g_slots, g_names))
    return names, f_slots, g_slots, widths.pop()


def resistances(devices, names, f_slots, g_slots):
    bar = {i: RHIGH_SHEET * devices[names[i]]["l"] / devices[names[i]]["w"] for i in names}
    return sum(bar[i] for i in f_slots), sum(bar[i] for i in g_slots)


class Row:
    """The bars, their heads and jumpers, and each leg's wiring resistance."""

    def __init__(self, top, devices):
        self.top = top
        self.names, self.f_slots, self.g_slots, w = bar_slots(devices)
        self.width = nm(w)
        self.pitch = self.width + BAR_GAP
        count = len(ROW)
        self.lengths = {i: nm(devices[self.names[i]]["l"]) for i in range(count)}
        self.lengths[-1], self.lengths[count] = self.lengths[0], self.lengths[count - 1]
        tallest = max(self.lengths.values())
        self.x = {i: (i + 1) * self.pitch for i in range(-1, count + 1)}
        self.parts = {"F": [], "G": []}
        # a head's contact bar counts as the lef's cuts by area. Every bar has two, so
        # they stand 3 to 1 between the legs and cancel in the gain
        self.contact = CUT_OHMS["cont"] * dv.CONT / (self.width - 2 * dv.POLY_ENC_CONT)

        for i in range(count):
            name = self.names[i]
            dv.rhigh(top, w, self.lengths[i] / 1000, f"{name}a", f"{name}b",
                     (self.x[i] / 1000, 0), vertical=True)
        self.dummies = [dv.rhigh(top, w, self.lengths[i] / 1000, "vss", "vss",
                                 (self.x[i] / 1000, 0), vertical=True) for i in (-1, count)]

        self.bottom_pad = (-HEAD_METAL - PAD, -HEAD_METAL)
        self.top_pad = (tallest + HEAD_METAL, tallest + HEAD_METAL + PAD)
        self.bottom_track = (self.bottom_pad[0] - SPACE - TRACK, self.bottom_pad[0] - SPACE)
        self.top_track = (self.top_pad[1] + SPACE, self.top_pad[1] + SPACE + FB_TRACK)

    def add(self, leg, name, ohms):
        self.parts[leg].append((name, ohms))

    def total(self, leg):
        return sum(ohms for _, ohms in self.parts[leg])

    def pad(self, i, side):
        """Metal box over a head's contact bar and outward through the pad zone."""
        x0 = self.x[i] + dv.POLY_ENC_CONT - dv.CONTBAR_M1_ENC
        zone = self.bottom_pad if side == "bottom" else self.top_pad
        return (x0, zone[0], x0 + self.width - 2 * (x0 - self.x[i]), zone[1])

    def head(self, leg, i, side, upto):
        """A head's pad with its via arrays. A shorter bar's top head reaches the pad
        zone on metal1; the pad's spreading is taken as half its depth."""
        box = self.pad(i, side)
        run = 0
        if side == "top":
            run = box[1] - (self.lengths[i] + HEAD_METAL)
            if run:
                rect(self.top, "metal1", (box[0], self.lengths[i] + HEAD_METAL, box[2], box[1]))
        ohms = self.contact + sheet("metal1", run + PAD / 2, box[2] - box[0]) + \
            stack(self.top, box, upto)
        self.add(leg, f"{self.names[i]} {side} head", ohms)
        return box

    def draw_feedback(self):
        """R_F's jumpers alternate bottom and top along its chain. A bottom jumper
        that passes an R_G bar drops to the crossing track under that bar's pad."""
        top, pitch = self.top, self.pitch
        for k, (a, b) in enumerate(zip(self.f_slots, self.f_slots[1:])):
            side = "bottom" if k % 2 == 0 else "top"
            left, right = sorted((self.head("F", a, side, 2), self.head("F", b, side, 2)))
            span = abs(a - b) * pitch
            if span == pitch and side == "bottom":
                depth = self.bottom_pad[1] - self.bottom_track[0]
                rect(top, "metal2", (left[0], self.bottom_track[0], right[2], self.bottom_pad[1]))
                ohms = sheet("metal2", span, depth)
            elif span == pitch:
                rect(top, "metal2", (left[0], self.top_pad[0], right[2], self.top_pad[1]))
                ohms = sheet("metal2", span, PAD)
            elif side == "bottom":
                for p in (left, right):
                    rect(top, "metal2", (p[0], self.bottom_track[0], p[2], p[1]))
                rect(top, "metal2", (left[0], self.bottom_track[0], right[2], self.bottom_track[1]))
                drop = (left[1] + left[3]) / 2 - (self.bottom_track[0] + self.bottom_track[1]) / 2
                ohms = 2 * sheet("metal2", drop, left[2] - left[0]) + sheet("metal2", span, TRACK)
            else:
                raise ValueError(f"R_F's top jumper from slot {a} to {b} would pass a bar")
            self.add("F", f"{self.names[a]} to {self.names[b]}", ohms)
        if len(self.f_slots) % 2:
            raise ValueError("R_F must end on a top head, under the fb track")

    def draw_gain(self):
        """R_G's jumpers on metal3 over the pad zones; the bottom ones also take the
        crossing track's depth, the top ones stay under the fb track."""
        guarded = {self.f_slots[0], self.f_slots[-1], self.g_slots[0]}
        for k, (a, b) in enumerate(zip(self.g_slots, self.g_slots[1:])):
            side = "bottom" if k % 2 == 0 else "top"
            left, right = sorted((self.head("G", a, side, 3), self.head("G", b, side, 3)))
            if side == "bottom":
                strap = (left[0], self.bottom_track[0], right[2], self.bottom_pad[1])
            else:
                strap = (left[0], self.top_pad[0], right[2], self.top_pad[1])
                if guarded & set(range(min(a, b), max(a, b) + 1)):
                    raise ValueError("R_G's top jumper would run over a metal3 riser")
            rect(self.top, "metal3", strap)
            self.add("G", f"{self.names[a]} to {self.names[b]}",
                     sheet("metal3", abs(a - b) * self.pitch, strap[3] - strap[1]))
        if len(self.g_slots) % 2:
            raise ValueError("R_G must end on a top head, where ref leaves")

    def draw_fb(self, sensitivity, clear_of):
        """R_F's last head and R_G's first rise to one metal3 track. The tap that the
        sense switch and C_F read is placed where the legs' wiring cancels in the
        gain, so the wiring leaves the ratio alone. The metal2 line from the tap runs
        right, so the tap stays right of x = clear_of. Returns the tap's via2 box."""
        track_mid = (self.top_track[0] + self.top_track[1]) / 2
        risers = {}
        for leg, i in (("F", self.f_slots[-1]), ("G", self.g_slots[0])):
            box = self.head(leg, i, "top", 3)
            rect(self.top, "metal3", (box[0], box[1], box[2], self.top_track[1]))
            self.add(leg, "fb riser", sheet("metal3", track_mid - (box[1] + box[3]) / 2,
                                           box[2] - box[0]))
            risers[leg] = box
        f_box, g_box = risers["F"], risers["G"]
        if f_box[0] > g_box[0]:
            raise ValueError("the fb track runs from R_F's end rightwards to R_G's start")
        rect(self.top, "metal3", (f_box[0], self.top_track[0], g_box[2], self.top_track[1]))

        # zero of s_F (F + k (t - x_F)) + s_G (G + k (x_G - t)), k the track's ohms a nm
        s_f, s_g = sensitivity
        k = SHEET["metal3"] / FB_TRACK
        x_f, x_g = (f_box[0] + f_box[2]) / 2, (g_box[0] + g_box[2]) / 2
        f_rest, g_rest = self.total("F"), self.total("G")
        t = ((-s_f * f_rest - s_g * g_rest) / k + s_f * x_f - s_g * x_g) / (s_f - s_g)
        low, high = max(f_box[2], clear_of + SPACE) + TAP // 2, g_box[0] - TAP // 2
        if not low <= t <= high:
            warnings.warn(f"the fb tap wants x = {t / 1000:.2f} um, outside the track; "
                          "the wiring error is not cancelled")
        t = min(max(t, low), high) // dv.GRID * dv.GRID
        self.add("F", "fb track", k * (t - x_f))
        self.add("G", "fb track", k * (x_g - t))
        return (int(t) - TAP // 2, self.top_track[0], int(t) + TAP // 2, self.top_track[1])

    def draw_ring(self):
        outer = [nm_box(d["@outer"]) for d in self.dummies]
        inner = (outer[0][0] - RES_TO_RING, self.bottom_pad[0] - RING_CLEAR,
                 outer[1][2] + RES_TO_RING, self.top_pad[1] + RING_CLEAR)
        ring = dv.ring(self.top, "ptap", um_box(inner), "vss")
        sides = [nm_box(b) for _, b in ring["vss"]]
        for dummy, side in zip(self.dummies, (sides[2], sides[3])):
            for _, b in dummy["vss"]:
                b = nm_box(b)
                rect(self.top, "metal1", (min(b[0], side[0]), b[1], max(b[2], side[2]), b[3]))
        self.ring = nm_box(ring["@outer"])
        self.ring_sides = sides
        return self.ring


# sense switch and unity inverter

def transistor(devices, name):
    d = devices[name]
    return d["w"] / d["ng"], d["l"], d["ng"]


def place(top, piece, x, y):
    cell, ports = piece
    top.add(gdstk.Reference(cell, (x / 1000, y / 1000)))
    return dv.moved(ports, x / 1000, y / 1000)


def boxes(ports, net, layer):
    return [nm_box(b) for lay, b in ports.get(net, []) if lay == dv.LAYER[layer]]


def buses(ports, net):
    activ = nm_box(ports["@activ"])
    return [b for b in boxes(ports, net, "metal1") if b[3] <= activ[1] or b[1] >= activ[3]]


def bus_via(cell, bus, x):
    """A single via1 from a gate bus, run on in metal1 to x, to a metal2 strap there."""
    half = dv.VIA // 2
    y = middle(bus[1], bus[3])
    if x < bus[0]:
        rect(cell, "metal1", (x - half - dv.VIA_ENDCAP, bus[1], bus[0], bus[3]))
    elif x > bus[2]:
        rect(cell, "metal1", (bus[2], bus[1], x + half + dv.VIA_ENDCAP, bus[3]))
    rect(cell, "via1", (x - half, y - half, x + half, y + half))
    return y


def switch_pieces(devices):
    pieces = {}
    w, l, ng = transistor(devices, "xsfn")
    if transistor(devices, "xson") != (w, l, ng):
        raise ValueError("xsfn and xson differ")
    pieces["n"] = dv.mos(f"{CELL}_nsw", "nmos", w, l, pattern="A" * ng + "B" * ng,
                         nets={"A": {"d": "fb", "g": "unity_b", "s": "sense"},
                               "B": {"d": "out", "g": "unity", "s": "sense"}},
                         gate_side="bottom", rail_order=["fb", "sense", "out"])
    w, l, ng = transistor(devices, "xsop")
    if transistor(devices, "xsfp") != (w, l, ng):
        raise ValueError("xsop and xsfp differ")
    pieces["p"] = dv.mos(f"{CELL}_psw", "pmos", w, l, pattern="A" * ng + "B" * ng,
                         nets={"A": {"d": "out", "g": "unity_b", "s": "sense"},
                               "B": {"d": "fb", "g": "unity", "s": "sense"}},
                         gate_side="top", rail_order=["out", "sense", "fb"], well=False)
    w, l, ng = transistor(devices, "xmin")
    pieces["n_inv"] = dv.mos(f"{CELL}_ninv", "nmos", w, l, fingers=ng,
                             nets={"A": {"d": "unity_b", "g": "unity", "s": "vss"}},
                             gate_side="bottom", rail_order=["unity_b", "vss"])
    w, l, ng = transistor(devices, "xmip")
    pieces["p_inv"] = dv.mos(f"{CELL}_pinv", "pmos", w, l, fingers=ng,
                             nets={"A": {"d": "unity_b", "g": "unity", "s": "vdd"}},
                             gate_side="top", rail_order=["vdd", "unity_b"], well=False)
    return pieces


def draw_switch(top, devices, x0, y_top):
    """The sense switch rows, nmos under pmos, with the unity inverter at their right
    and the gate straps between. Drawn from x0 rightwards with the pmos ring's well
    at or under y_top. Returns the metal3 columns, the unity strap, the rings' sides
    and the block's box, in nm."""
    pieces = switch_pieces(devices)
    probe = {k: v[1] for k, v in pieces.items()}

    def extent(key):
        return nm_box(probe[key]["@tgo"])

    def rails(key):
        items = [b for net in ("fb", "sense", "out", "unity_b", "vss", "vdd")
                 for b in boxes(probe[key], net, "metal2")]
        return min(b[0] for b in items), max(b[2] for b in items)

    # x: left strap, switch rows, right strap, inverter
    left_strap = x0 + dv.TGO_TO_ACT + dv.TIE_WIDTH + GATE_STRAP
    row_x = left_strap + GATE_STRAP // 2 + RAIL_TO_STRAP - rails("n")[0]
    row_rails = (row_x + rails("n")[0], row_x + max(rails("n")[1], rails("p")[1]))
    right_strap = row_rails[1] + RAIL_TO_STRAP + GATE_STRAP // 2
    inv_x = right_strap + GATE_STRAP // 2 + STRAP_CLEAR - min(rails("n_inv")[0], rails("p_inv")[0])

    # y: nmos activs at 0 with the unity_b line under the buses, pmos above
    n_row = place(top, pieces["n"], row_x, 0)
    n_inv = place(top, pieces["n_inv"], inv_x, 0)
    lowest_bus = min(b[1] for p in (n_row, n_inv) for net in ("unity", "unity_b")
                     for b in buses(p, net))
    line = (lowest_bus - dv.VIA_ENDCAP - 2 * dv.MN_SPACE_WIDE - GATE_STRAP,
            lowest_bus - dv.VIA_ENDCAP - 2 * dv.MN_SPACE_WIDE)
    n_tgo = dv.union_box([nm_box(n_row["@tgo"]), nm_box(n_inv["@tgo"])])
    n_inner = (x0 + dv.TIE_WIDTH, min(n_tgo[1], line[0]) - dv.TGO_TO_ACT,
               inv_x + max(extent("n_inv")[2], extent("p_inv")[2]) + dv.TGO_TO_ACT,
               n_tgo[3] + dv.TGO_TO_ACT)
    p_bottom = n_inner[3] + dv.TIE_WIDTH + WELL_GAP + dv.TIE_WIDTH + dv.TGO_TO_ACT
    p_y = p_bottom - min(extent("p")[1], extent("p_inv")[1])
    p_row = place(top, pieces["p"], row_x, p_y)
    p_inv = place(top, pieces["p_inv"], inv_x, p_y)
    p_tgo = dv.union_box([nm_box(p_row["@tgo"]), nm_box(p_inv["@tgo"])])
    p_inner = (n_inner[0], p_tgo[1] - dv.TGO_TO_ACT, n_inner[2], p_tgo[3] + dv.TGO_TO_ACT)

    # one thick-oxide box for each ring and one p+ implant over both pmos, so no
    # notch is left between the pieces
    rect(top, "thickgateox", n_tgo)
    rect(top, "thickgateox", p_tgo)
    rect(top, "psd", dv.grow(dv.union_box([nm_box(p_row["@activ"]), nm_box(p_inv["@activ"])]),
                             dv.PSD_ENC_PGATE_TGO))
    n_ring = dv.ring(top, "ptap", um_box(n_inner), "vss")
    p_ring = dv.ring(top, "ntap", um_box(p_inner), "vdd")
    n_sides = [nm_box(b) for _, b in n_ring["vss"]]
    p_sides = [nm_box(b) for _, b in p_ring["vdd"]]

    well_top = nm(p_ring["@outer"][3]) + dv.NW_ENC_NTIE
    if well_top > y_top:
        raise ValueError("the switch block is taller than the room beside the row")

    # gate straps
    gate_y = {}
    for piece in (n_row, p_row, n_inv, p_inv):
        for net, x in (("unity_b", left_strap), ("unity", right_strap)):
            for bus in buses(piece, net):
                gate_y.setdefault(net, []).append(bus_via(top, bus, x))
    half = GATE_STRAP // 2
    strap_unity_b = (left_strap - half, line[0], left_strap + half,
                     max(gate_y["unity_b"]) + dv.VIA // 2 + dv.VIA_ENDCAP)
    rect(top, "metal2", strap_unity_b)
    strap_unity = (right_strap - half, min(gate_y["unity"]) - dv.VIA // 2 - dv.VIA_ENDCAP,
                   right_strap + half, well_top)
    rect(top, "metal2", strap_unity)

    # inverter output: a metal3 drop over both inverters to the unity_b line
    n_out = boxes(n_inv, "unity_b", "metal2")[0]
    p_out = boxes(p_inv, "unity_b", "metal2")[0]
    drop_x = middle(max(n_out[0], p_out[0]), min(n_out[2], p_out[2]))
    drop = (drop_x - LINE // 2, line[0], drop_x + LINE // 2, p_out[3])
    rect(top, "metal3", drop)
    rect(top, "metal2", (left_strap - half, line[0], drop[2], line[1]))
    for land in (n_out, p_out, (drop[0], line[0], drop[2], line[1])):
        dv.via_array(top, 2, um_box((drop[0], land[1], drop[2], land[3])))

    # inverter sources to their rings
    for piece, net, side in ((n_inv, "vss", n_sides[3]), (p_inv, "vdd", p_sides[3])):
        rail = boxes(piece, net, "metal2")[0]
        rect(top, "metal2", (rail[2] - dv.VIA, rail[1], side[2], rail[3]))
        dv.via_array(top, 1, um_box((side[0], rail[1], side[2], rail[3])))

    # fb, out and sense: metal3 lines over both rows, via2 on each row's rail
    columns = {}
    span = row_rails[1] - row_rails[0]
    gap = (span - 3 * LINE) // 4 // dv.GRID * dv.GRID
    for k, net in enumerate(("out", "fb", "sense")):
        cx = row_rails[0] + gap * (k + 1) + LINE * k
        rails_here = boxes(n_row, net, "metal2") + boxes(p_row, net, "metal2")
        columns[net] = (cx, min(r[1] for r in rails_here), cx + LINE, max(r[3] for r in rails_here))
        for r in rails_here:
            dv.via_array(top, 2, um_box((cx, r[1], cx + LINE, r[3])))

    box = (x0, nm(n_ring["@outer"][1]), nm(p_ring["@outer"][2]) + dv.NW_ENC_NTIE, well_top)
    return {"columns": columns, "unity": strap_unity, "n_sides": n_sides, "p_sides": p_sides,
            "box": box}


def fb_divider():
    devices = load_sizes()
    top = gdstk.Cell(CELL)
    row = Row(top, devices)
    r_f, r_g = resistances(devices, row.names, row.f_slots, row.g_slots)
    sensitivity = (1 / r_g, -r_f / r_g ** 2)

    row.draw_feedback()
    row.draw_gain()
    ring = row.draw_ring()

    # out and ref leads to the top edge, counted before the tap is placed
    top_edge = max(row.top_track[1], ring[3])
    out_pad = row.head("F", row.f_slots[0], "top", 3)
    ref_pad = row.head("G", row.g_slots[-1], "top", 2)
    out_lead = (out_pad[0], out_pad[1], out_pad[2], top_edge)
    ref_lead = (ref_pad[0], ref_pad[1], ref_pad[2], top_edge)
    rect(top, "metal3", out_lead)
    rect(top, "metal2", ref_lead)
    out_ohms = sheet("metal3", top_edge - PORT / 2 - (out_pad[1] + out_pad[3]) / 2,
                     out_pad[2] - out_pad[0])
    ref_ohms = sheet("metal2", top_edge - PORT / 2 - (ref_pad[1] + ref_pad[3]) / 2,
                     ref_pad[2] - ref_pad[0])
    row.ports = {"out": out_ohms + row.parts["F"][-1][1], "ref": ref_ohms + row.parts["G"][-1][1]}
    row.add("F", "out lead", out_ohms)
    row.add("G", "ref lead", ref_ohms)
    tap = row.draw_fb(sensitivity, ref_lead[2])

    # sense switch and inverter beside the row's right end
    switch = draw_switch(top, devices, ring[2] + BLOCK_GAP, row.top_pad[0] - SPACE)
    columns = switch["columns"]

    # out: along the top pad zone from R_F's first head into the out column
    out_col = columns["out"]
    rect(top, "metal3", (out_pad[2], out_pad[1], out_col[2], out_pad[3]))
    rect(top, "metal3", (out_col[0], out_col[1], out_col[2], out_pad[3]))

    # fb: metal2 under the track from the tap into the fb column
    fb_col = columns["fb"]
    dv.via_array(top, 2, um_box(tap))
    rect(top, "metal2", (tap[0], tap[1], fb_col[2], tap[3]))
    rect(top, "metal3", (fb_col[0], fb_col[1], fb_col[2], tap[3]))
    dv.via_array(top, 2, um_box((fb_col[0], tap[1], fb_col[2], tap[3])))

    # C_F right of the switch, its metal5 bottom plate level with the fb line at the
    # top and its topmetal1 plate reached from a stack on the out line
    cap = devices["xcf"]
    cap_top = row.top_track[1] - dv.MIM_M5_ENC
    origin = (switch["box"][2] + CAP_GAP + dv.MIM_M5_ENC, cap_top - nm(cap["l"]))
    plates = dv.mim(top, cap["w"], cap["l"], "out", "fb", (origin[0] / 1000, origin[1] / 1000))
    top_plate = nm_box(plates["out"][0][1])
    bottom_plate = nm_box(plates["fb"][0][1])
    if not top_plate[1] <= out_pad[1] < out_pad[3] <= top_plate[3]:
        raise ValueError("the out line misses C_F's top plate")
    dv.via_stack(top, "metal3", "metal5", um_box((fb_col[0], tap[1], fb_col[2], tap[3])))
    rect(top, "metal5", (fb_col[0], tap[1], bottom_plate[0], tap[3]))
    out_stack = (out_col[2] - STACK, out_pad[1], out_col[2], out_pad[3])
    dv.via_stack(top, "metal3", "topmetal1", um_box(out_stack))
    rect(top, "topmetal1", (out_stack[0], out_stack[1], top_plate[0] + dv.TM1_WIDTH, out_stack[3]))

    # sense and unity leave at the top edge
    sense_col = columns["sense"]
    sense = (sense_col[0], sense_col[1], sense_col[2], top_edge)
    rect(top, "metal3", sense)
    unity = switch["unity"]
    rect(top, "metal2", (unity[0], unity[3] - dv.GRID, unity[2], top_edge))

    # vss: the row's ring joined to the switch's p+ ring, port on the row ring's left
    left_side, right_side = row.ring_sides[2], row.ring_sides[3]
    n_left = switch["n_sides"][2]
    join_y = middle(n_left[1], n_left[3])
    join = (right_side[0], join_y - TRACK // 4, n_left[2], join_y + TRACK // 4)
    rect(top, "metal2", join)
    for side in (right_side, n_left):
        dv.via_array(top, 1, um_box((side[0], join[1], side[2], join[3])))
    vss_box = (left_side[0], middle(left_side[1], left_side[3]) - TRACK // 2,
               left_side[2], middle(left_side[1], left_side[3]) + TRACK // 2)
    dv.via_array(top, 1, um_box(vss_box))

    # vdd: port on the pmos ring's right side
    p_right = switch["p_sides"][3]
    vdd_box = (p_right[0], middle(p_right[1], p_right[3]) - TRACK // 4,
               p_right[2], middle(p_right[1], p_right[3]) + TRACK // 4)
    dv.via_array(top, 1, um_box(vdd_box))

    at_top = lambda b: um_box((b[0], top_edge - PORT, b[2], top_edge))
    labels = {
        "out": ("metal3", at_top(out_lead)),
        "ref": ("metal2", at_top(ref_lead)),
        "sense": ("metal3", at_top(sense)),
        "unity": ("metal2", at_top(unity)),
        "vss": ("metal2", um_box(vss_box)),
        "vdd": ("metal2", um_box(vdd_box)),
    }
    for net, (layer, box) in labels.items():
        dv.label(top, layer, net, box)

    bottom = min(row.bottom_track[0], ring[1], switch["box"][1])
    bbox = um_box((ring[0], bottom, bottom_plate[2], top_edge))
    return top, bbox, row, sensitivity


def report(bbox, row, sensitivity):
    width, height = bbox[2] - bbox[0], bbox[3] - bbox[1]
    print(f"{CELL}: {width:.2f} x {height:.2f} um, {width * height:.0f} um2")
    error = 0.0
    for leg, name, port, s in (("F", "R_F", "out", sensitivity[0]), ("G", "R_G", "ref", sensitivity[1])):
        ohms = row.total(leg)
        error += s * ohms
        print(f"  {name} leg wiring {ohms:.3f} ohm, {s:+.2e} gain per ohm, {s * ohms:+.2e} of gain; "
              f"{port} port to the bar {row.ports[port]:.3f} ohm (budget {BUDGET[port]} ohm)")
        if row.ports[port] > BUDGET[port]:
            warnings.warn(f"{port} port to its bar is over the budget")
    print(f"  legs' ratio {row.total('F') / row.total('G'):.3f}, gain error {error:+.2e}")


if __name__ == "__main__":
    cell, bbox, row, sensitivity = fb_divider()
    dv.write_gds(cell, OUT)
    report(bbox, row, sensitivity)
