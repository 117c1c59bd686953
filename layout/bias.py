import json
import math
import pathlib

import gdstk

import devices as dv
from devices import on_grid as r, rect_um as box, shapes

ROOT = pathlib.Path(__file__).resolve().parent.parent
SIZES = ROOT / "sizing" / "sizes.json"
OUT = ROOT / "build" / "gds" / "bias.gds"

LINE = 0.3           # metal3 verticals and metal2 channel tracks
PITCH = 0.6          # track to track
STEP = 0.3           # candidate positions of a vertical
SPACE = 0.22         # least metal3 space between verticals of different nets
REACH = (dv.VIA / 2 + dv.VIA_ENDCAP) / 1000   # half a via and its endcap
STRIP_PAD = 0.23     # half height of the chain's strip metal1 around its via1
LANDING = 0.5        # metal2 over a via1 on a ring side or resistor head, for the metal2 minimum area (Mn.d)
DEVICE_GAP = 1.2     # activ to activ inside a group
GROUP_GAP = 2.5      # ring activ to ring activ, over 1.8 um of pwell between wells on different nets (SG13G2 Layout Rules, section 5.1, NW.b1)
ROW_GAP = 0.3        # poly to poly of stacked rows
RES_GAP = 1.0        # poly to poly of resistor bars side by side
RES_TO_RING = 0.6    # resistor implant to the ring activ, over EXTB.c (0.31)
STACK_GAP = 3.0      # between the two stacks of degeneration bars
BAR_MAX = 52.0       # longest resistor bar, a longer resistor is split into bars in series, equal within 5 nm
CHANNEL_MARGIN = 0.8
STRAP = 2.0
STRAP_GAP = 1.0
EDGE = 1.0
PORT = 1.0
XCP_ROWS = 2

# channel tracks from the top. The upper row's verticals land only in the upper half
# and the lower row's only in the lower half, so the two never cross; a net of both
# rows has a track in each half and one join between them
SHARED = ["vss", "pd", "pdb", "st", "vbp", "nb", "vbpc", "vbn", "vbo", "vbnc"]
TRACKS = {"upper": ["rs", "pm"] + SHARED, "lower": SHARED + ["sn3", "sn7", "nm"]}
OUTPUTS = ["vbp", "vbpc", "vbnc", "vbn", "vbo"]


SIZE = json.loads(SIZES.read_text())["devices"]["bias"]


def finger(name):
    d = SIZE[name]
    return d["w"] / d["ng"], d["l"], d["ng"]


def same_size(names):
    sizes = {(SIZE[n]["w"], SIZE[n]["l"], SIZE[n].get("ng")) for n in names}
    if len(sizes) != 1:
        raise ValueError(f"{', '.join(names)} differ in size: {sorted(sizes)}")


def buses(ports, net):
    activ = ports["@activ"]
    return [b for b in shapes(ports, net, "metal1") if b[3] <= activ[1] or b[1] >= activ[3]]


def strips(ports):
    """Source and drain strips of a placed row, left to right, as (net, box)."""
    activ = ports["@activ"]
    found = [(net, b) for net, items in ports.items() if not net.startswith("@")
             for lay, b in items if lay == dv.LAYER["metal1"] and activ[1] <= b[1] < activ[3]]
    return sorted(found, key=lambda item: item[1][0])


def shift(b, dx, dy):
    return (r(b[0] + dx), r(b[1] + dy), r(b[2] + dx), r(b[3] + dy))


def row_pitch(ports):
    """Origin to origin of identical rows stacked with ROW_GAP between their poly."""
    over = dv.TGO_OVER_GATE / 1000
    return r(ports["@tgo"][3] - ports["@tgo"][1] - 2 * over + ROW_GAP)


class Group:
    """Devices of one kind inside one tie ring, drawn in a cell of their own.

    A pmos group has its activ bottoms on y = 0 and its gates below, an nmos
    group its activ tops on y = 0 and its gates above, so every gate faces the
    channel between the two rows. Once placed, each device's nets are joined to
    its row's half of the channel and to the supply straps by metal3 verticals,
    and `extra` draws what is special to the group.
    """

    def __init__(self, name, kind, net):
        self.name, self.kind, self.net = name, kind, net
        self.cell = gdstk.Cell(f"bias_{name}_ring")
        self.devices, self.gates, self.hooked = {}, {}, {}
        self.x = 0.0
        self.extra = []
        self.row = None

    @property
    def supply(self):
        return {"pmos": "vdd", "nmos": "vss"}.get(self.kind)

    def device(self, name, nets, w=None, l=None, fingers=1, pattern=None, dummy=None,
               rails=True, hooked=None, x=None, y=None, rail_order=None):
        """Place one mos cell. nets is {"d", "g", "s"} for a single device, or a
        letter map as devices.mos takes it with a pattern. hooked lists the nets
        that get verticals, by default every net of the device."""
        if w is None:
            w, l, fingers = finger(name)
        letters = {"A": nets} if "d" in nets else nets
        used = [n for device in letters.values() for n in (device["d"], device["g"], device["s"])]
        if rail_order is None:
            rail_order = [self.supply] if self.supply in used else [letters["A"]["s"]]
        cell, ports = dv.mos(f"bias_{name}", self.kind, w, l, fingers=fingers, pattern=pattern,
                             nets=letters, dummy=dummy or self.supply,
                             gate_side="bottom" if self.kind == "pmos" else "top",
                             rails=rails, rail_order=rail_order, well=False)
        if x is None:
            x = self.x
        if y is None:
            y = 0.0 if self.kind == "pmos" else -ports["@activ"][3]
        x, y = r(x), r(y)
        self.cell.add(gdstk.Reference(cell, (x, y)))
        ports = dv.moved(ports, x, y)
        self.devices[name] = ports
        self.gates[name] = {device["g"] for device in letters.values()}
        self.hooked[name] = list(dict.fromkeys(used if hooked is None else hooked))
        self.x = max(self.x, ports["@activ"][2] + DEVICE_GAP)
        return ports

    def close(self, inner=None):
        if inner is None:
            tgo = dv.union_box(p["@tgo"] for p in self.devices.values())
            box(self.cell, "thickgateox", tgo)
            inner = dv.um_box(dv.grow(tuple(dv.nm(v) for v in tgo), dv.TGO_TO_ACT))
        if self.kind == "pmos":
            # one implant over the group, because stacked rows leave gaps under pSD.b
            activ = dv.union_box(tuple(dv.nm(v) for v in p["@activ"]) for p in self.devices.values())
            dv.rect(self.cell, "psd", dv.grow(activ, dv.PSD_ENC_PGATE_TGO))
        kind = "ntap" if self.kind == "pmos" else "ptap"
        self.ring = dv.ring(self.cell, kind, inner, self.net)
        self.outer = self.ring["@outer"]

    def side(self, which):
        return dict(zip(("bottom", "top", "left", "right"),
                        shapes(self.ring, self.net, "metal1")))[which]

    def place(self, top, dx, dy, row):
        dx, dy = r(dx), r(dy)
        top.add(gdstk.Reference(self.cell, (dx, dy)))
        self.devices = {n: dv.moved(p, dx, dy) for n, p in self.devices.items()}
        self.ring = dv.moved(self.ring, dx, dy)
        self.outer = self.ring["@outer"]
        self.offset = (dx, dy)
        self.row = row

    def hook(self, board):
        for name, ports in self.devices.items():
            for net in self.hooked[name]:
                goal = "strap" if net == self.supply else self.row
                board.terminal(ports, net, goal, self.gates[name])

        # vdd rings to the vdd strap, every other ring down to its track or strap
        if self.net == "vdd":
            board.tie(self.side("top"), "vdd", "strap")
        else:
            board.tie(self.side("bottom"), self.net, self.row if self.row == "upper" else "strap")
        for draw in self.extra:
            draw(board, self)


class Board:
    """The top cell with its channel tracks, supply straps and metal3 verticals."""

    def __init__(self, top):
        self.top = top
        self.verticals = []
        self.track_x = {(half, net): [] for half, nets in TRACKS.items() for net in nets}
        self.track_y = {}
        self.straps = {}

    def free(self, x, y0, y1, net):
        # a vertical of the same net may overlap another exactly in line, never
        # come just beside or just short of it
        for v in self.verticals:
            gap_x = max(v[0] - (x + LINE / 2), (x - LINE / 2) - v[1])
            gap_y = max(v[2] - y1, y0 - v[3])
            if gap_x < SPACE and gap_y < SPACE:
                in_line = v[4] == net and abs(v[0] + LINE / 2 - x) < 1e-6 and gap_y <= 0
                if not in_line:
                    return False
        return True

    def vertical(self, net, goal, landings, span=None, fixed=None):
        """A metal3 vertical of net from its landings to its track in one half of
        the channel (goal "upper" or "lower") or to its supply strap (goal "strap").

        landings are (kind, box): "m2" for metal2 such as rails, "bus" for a gate
        bus, "m1" for metal1 that takes a via1 (ring sides, resistor heads). The
        x is the first free position in span, or fixed.
        """
        if goal == "strap":
            end = self.straps[net]
        else:
            y0, y1 = self.track_y[(goal, net)]
            end = (None, y0, None, y1)
        extents = [(end[1], end[3])]
        for kind, b in landings:
            if kind == "bus":
                y = r((b[1] + b[3]) / 2)
                extents.append((y - REACH, y + REACH))
            else:
                extents.append((b[1], b[3]))
        y0 = r(min(e[0] for e in extents))
        y1 = r(max(e[1] for e in extents))

        if fixed is not None:
            candidates = [fixed]
        else:
            start, stop = span[0] + LINE / 2, span[1] - LINE / 2
            count = int(math.floor((stop - start) / STEP + 1e-6)) + 1
            candidates = [r(start + k * STEP) for k in range(count)]
        x = next((c for c in candidates if self.free(c, y0, y1, net)), None)
        if x is None:
            raise ValueError(f"no free place for a {net} vertical in {span or fixed}")

        column = (r(x - LINE / 2), r(x + LINE / 2))
        for kind, b in landings:
            if kind == "bus":
                self.bus_via(x, b)
            elif kind == "m1":
                dv.via_array(self.top, 1, (r(x - LANDING / 2), b[1], r(x + LANDING / 2), b[3]))
                dv.via_array(self.top, 2, (column[0], b[1], column[1], b[3]))
            else:
                dv.via_array(self.top, 2, (column[0], b[1], column[1], b[3]))
        dv.via_array(self.top, 2, (column[0], end[1], column[1], end[3]))
        if goal != "strap":
            self.track_x[(goal, net)].append(x)
        box(self.top, "metal3", (column[0], y0, column[1], y1))
        self.verticals.append((column[0], column[1], y0, y1, net))
        return x

    def bus_via(self, x, bus):
        # the bus is only 0.26 high: metal1 keeps its height, and the metal2 pad is
        # wide and low so that it stays 0.21 from the rails over the activ
        half = dv.VIA / 2000
        y = r((bus[1] + bus[3]) / 2)
        side = half + dv.VIA_ENC_SIDE / 2000
        pad = REACH
        box(self.top, "metal1", (min(x - pad, bus[0]), bus[1], max(x + pad, bus[2]), bus[3]))
        box(self.top, "via1", (x - half, y - half, x + half, y + half))
        box(self.top, "metal2", (x - 0.4, y - side, x + 0.4, y + side))
        box(self.top, "via2", (x - half, y - half, x + half, y + half))

    def terminal(self, ports, net, goal, gates):
        rails = shapes(ports, net, "metal2")
        landings = [("m2", b) for b in rails]
        if net in gates:
            landings += [("bus", b) for b in buses(ports, net)]
        if not landings:
            raise ValueError(f"{net} has no rail or gate bus to land on")
        activ = ports["@activ"]
        span = (min([activ[0]] + [b[0] for b in rails]), max([activ[2]] + [b[2] for b in rails]))
        return self.vertical(net, goal, landings, span=span)

    def tie(self, side, net, goal):
        inset = 0.5
        return self.vertical(net, goal, [("m1", side)], span=(side[0] + inset, side[2] - inset))

    def channel(self):
        """Track positions below y = 0. Returns the channel's bottom edge."""
        k = 0
        for half in ("upper", "lower"):
            for net in TRACKS[half]:
                y1 = -CHANNEL_MARGIN - k * PITCH
                self.track_y[(half, net)] = (r(y1 - LINE), r(y1))
                k += 1
        return r(-2 * CHANNEL_MARGIN - (k - 1) * PITCH - LINE)

    def join(self, net):
        """One vertical between a net's two tracks, at the first free place."""
        upper, lower = self.track_x[("upper", net)], self.track_x[("lower", net)]
        if not upper or not lower:
            return
        y0 = self.track_y[("lower", net)][0]
        y1 = self.track_y[("upper", net)][1]
        start, stop = min(upper + lower), max(upper + lower)
        count = int(math.floor((stop - start) / STEP + 1e-6)) + 1
        x = next((c for c in (r(start + k * STEP) for k in range(count))
                  if self.free(c, y0, y1, net)), None)
        if x is None:
            raise ValueError(f"no free place to join the two {net} tracks")
        for half in ("upper", "lower"):
            ty0, ty1 = self.track_y[(half, net)]
            dv.via_array(self.top, 2, (r(x - LINE / 2), ty0, r(x + LINE / 2), ty1))
            self.track_x[(half, net)].append(x)
        box(self.top, "metal3", (r(x - LINE / 2), y0, r(x + LINE / 2), y1))
        self.verticals.append((r(x - LINE / 2), r(x + LINE / 2), y0, y1, net))

    def tracks(self, left, right):
        """Draw every used track; the output lines run on to the right edge and pd
        to the left edge, each in the upper half where it has a track there."""
        for net in SHARED:
            self.join(net)
        ports = {}
        for half in ("upper", "lower"):
            for net in TRACKS[half]:
                xs = self.track_x[(half, net)]
                if not xs:
                    continue
                y0, y1 = self.track_y[(half, net)]
                x0, x1 = r(min(xs) - LINE / 2), r(max(max(xs) + LINE / 2, min(xs) + LANDING))
                if net in OUTPUTS and net not in ports:
                    x1 = right
                    ports[net] = (r(right - PORT), y0, right, y1)
                if net == "pd" and net not in ports:
                    x0 = left
                    ports[net] = (left, y0, r(left + PORT), y1)
                box(self.top, "metal2", (x0, y0, x1, y1))
        return ports


def nmos_group(name, device_nets):
    group = Group(name, "nmos", "vss")
    for device, nets in device_nets:
        group.device(device, nets)
    group.close()
    return group


def startup(upper, lower):
    """The start-up: a long pmos chain that pulls st up while pd is low, with xsuc
    cutting it in power-down, and the nmos that sense nb, pull vbp down and hold
    st low in power-down."""
    same_size(["xsu1", "xsu4", "xsu5", "xsu6"])
    w, l, _ = finger("xsu1")
    pull = Group("startup_pull", "pmos", "vdd")
    pull.device("xsuc", {"d": "su0", "g": "pd", "s": "vdd"}, rails=False, hooked=["pd"])

    # four stacked rows in a serpentine. xsu4 and xsu6 are drawn with source and
    # drain exchanged, so every joint is a short jumper at one end
    chain = [("xsu1", {"d": "su1", "g": "vss", "s": "su0"}),
             ("xsu4", {"d": "su1", "g": "vss", "s": "su2"}),
             ("xsu5", {"d": "su3", "g": "vss", "s": "su2"}),
             ("xsu6", {"d": "su3", "g": "vss", "s": "st"})]
    x, y = pull.x, 0.0
    for name, nets in chain:
        ports = pull.device(name, nets, w=w, l=l, rails=False, hooked=[], x=x, y=y)
        y = r(y + row_pitch(ports))
    pull.close()

    def cut(board, group):
        # the ring's vdd reaches the chain's first source through xsuc
        ring = group.side("left")
        head = strips(group.devices["xsu1"])[0][1]
        source, drain = (b for _, b in strips(group.devices["xsuc"]))
        box(board.top, "metal1", (ring[2] - 0.1, head[1], source[2], head[3]))
        box(board.top, "metal1", (drain[0], head[1], head[2], head[3]))

    def joints(board, group):
        rows = [strips(group.devices[name]) for name, _ in chain]
        half = dv.VIA / 2000
        ends = {}
        for k, row in enumerate(rows):
            for end, (net, strip) in zip(("left", "right"), row):
                x = r((strip[0] + strip[2]) / 2)
                y = r((strip[1] + strip[3]) / 2)
                ends[(k, end)] = (x, y, strip)
                if (k, end) != (0, "left"):
                    # the strip is one contact high, so its metal1 grows to hold a via1
                    # and to reach the metal1 minimum area (M1.d)
                    box(board.top, "metal1", (strip[0], y - STRIP_PAD, strip[2], y + STRIP_PAD))
                    box(board.top, "via1", (x - half, y - half, x + half, y + half))
        for k, end in ((0, "right"), (1, "left"), (2, "right")):
            _, low, strip = ends[(k, end)]
            _, high, _ = ends[(k + 1, end)]
            box(board.top, "metal2", (strip[0], low - REACH, strip[2], high + REACH))

        # st from the top row's left end down to the channel
        x, y, _ = ends[(3, "left")]
        board.vertical("st", "upper", [("m2", (x - LINE / 2, y - 0.25, x + LINE / 2, y + 0.25))],
                       fixed=x)

        # the chain's gates on vss through one vertical at the middle
        gates = [buses(group.devices[name], "vss")[0] for name, _ in chain]
        middle = r((gates[0][0] + gates[0][2]) / 2)
        board.vertical("vss", "upper", [("bus", b) for b in gates], fixed=middle)

    pull.extra += [cut, joints]
    upper.append(pull)
    lower.append(nmos_group("startup_sense", [
        ("xsu2", {"d": "st", "g": "nb", "s": "vss"}),
        ("xsu3", {"d": "vbp", "g": "st", "s": "vss"}),
        ("xsuh", {"d": "st", "g": "pd", "s": "vss"}),
    ]))


def dummy_gates(board, group):
    """Dummy gate buses out to both ring sides."""
    left, right = group.side("left"), group.side("right")
    for ports in group.devices.values():
        for bus in buses(ports, group.net):
            box(board.top, "metal1", (left[2] - 0.1, bus[1], right[0] + 0.1, bus[3]))


def pair_groups():
    """The k = 4 pair. xp2's fingers are split into two wells on rs, one on each
    side of xp1's vdd well, every row with a dummy at each end.

    The two rs wells are mirror images about xp1's centre, so both devices have
    their centroid on xp1's centre line, which bias() checks after placement.
    """
    w, l, ng = finger("xp2")
    wp, lp, ngp = finger("xp1")
    if (wp, lp) != (w, l) or ng % 2:
        raise ValueError("xp2 must split into two halves of xp1's finger")
    groups = []
    for name in ("xp2a", "xp1", "xp2b"):
        if name == "xp1":
            group = Group(name, "pmos", "vdd")
            group.device(name, {"d": "vbp", "g": "vbp", "s": "vdd"}, w=w, l=l,
                         pattern="D" + "A" * ngp + "D", dummy="vdd", rail_order=["vdd", "vbp"])
        else:
            group = Group(name, "pmos", "rs")
            group.device(name, {"d": "nb", "g": "vbp", "s": "rs"}, w=w, l=l,
                         pattern="D" + "A" * (ng // 2) + "D", dummy="rs", rail_order=["rs", "nb"])
        group.close()
        group.extra.append(dummy_gates)
        groups.append(group)
    return groups


def mirror_group():
    """xn1 and xn2 interdigitated ABBA on one activ, sources shared, with a dummy
    on its own activ at each end, every dummy terminal on vss."""
    same_size(["xn1", "xn2"])
    w, l, ng = finger("xn1")
    if ng % 2:
        raise ValueError("the ABBA row needs an even finger count")
    group = Group("mirror", "nmos", "vss")
    dummy = {"d": "vss", "g": "vss", "s": "vss"}
    tight = DEVICE_GAP - dv.ACT_SPACE / 1000
    group.device("dummy_left", dummy, w=w, l=l, rails=False, hooked=[])
    group.x -= tight
    group.device("xn12", {"A": {"d": "nb", "g": "nb", "s": "vss"},
                          "B": {"d": "vbp", "g": "nb", "s": "vss"}},
                 w=w, l=l, pattern="ABBA" * (ng // 2), rail_order=["vss", "nb", "vbp"])
    group.x -= tight
    group.device("dummy_right", dummy, w=w, l=l, rails=False, hooked=[])
    group.close()

    def plates(board, group):
        for name, end in (("dummy_left", "left"), ("dummy_right", "right")):
            plate = dv.union_box(b for _, b in group.devices[name]["vss"])
            ring = group.side(end)
            x0, x1 = (ring[2] - 0.1, plate[2]) if end == "left" else (plate[0], ring[0] + 0.1)
            box(board.top, "metal1", (x0, plate[1], x1, plate[3]))

        # the channel's vss tracks return here
        board.tie(group.side("top"), "vss", "lower")

    group.extra.append(plates)
    return group


def join_heads(cell, bars):
    """Metal1 jumpers between the heads of neighbouring bars that share a node."""
    for lower, upper in zip(bars, bars[1:]):
        for net in [n for n in lower if not n.startswith("@") and n in upper]:
            a = shapes(lower, net, "metal1")[0]
            b = shapes(upper, net, "metal1")[0]
            box(cell, "metal1", (a[0], a[1], a[2], b[3]))


def bar_stack(cell, name, top_net, bottom_net, x=0.0):
    """A resistor as rppd bars of equal length (within the grid) stacked in series, top_net at the top bar's
    left head and bottom_net at the free head of the bottom bar. Bars are
    returned bottom first."""
    w, l = SIZE[name]["w"], SIZE[name]["l"]
    count = math.ceil(l / BAR_MAX)
    nodes = [top_net] + [f"{name}_{k}" for k in range(1, count)] + [bottom_net]

    # bar lengths on the grid that add up to l exactly, since the kit's lvs sums them
    # and compares the total without tolerance
    total = dv.nm(l)
    base = total // count // dv.GRID * dv.GRID
    longer = (total - base * count) // dv.GRID
    lengths = [(base + (dv.GRID if k < longer else 0)) / 1000 for k in range(count)]

    bars = []
    for k in range(count):
        t = count - 1 - k
        left, right = (nodes[t], nodes[t + 1]) if t % 2 == 0 else (nodes[t + 1], nodes[t])
        bars.append(dv.rppd(cell, w, lengths[k], left, right, (x, r(k * (w + RES_GAP)))))
    join_heads(cell, bars)
    return bars


def resistor_ring(group, bars):
    implant = dv.union_box(b["@outer"] for b in bars)
    group.close(dv.um_box(dv.grow(tuple(dv.nm(v) for v in implant), dv.nm(RES_TO_RING))))


def head_verticals(board, group, heads):
    """A vertical from each (net, goal, bar, ...) end head to its track or strap."""
    dx, dy = group.offset
    for net, goal, bar in heads:
        head = shift(shapes(bar, net, "metal1")[0], dx, dy)
        board.vertical(net, goal, [("m1", head)], fixed=r((head[0] + head[2]) / 2))


def rs_group():
    """R_S as four rppd bars side by side, xr4 at the bottom from rs up to xr1 at vdd."""
    same_size(["xr1", "xr2", "xr3", "xr4"])
    w, l = SIZE["xr1"]["w"], SIZE["xr1"]["l"]
    group = Group("rs_bars", "res", "vss")
    order = [("rs", "r3"), ("r2", "r3"), ("r2", "r1"), ("vdd", "r1")]
    bars = [dv.rppd(group.cell, w, l, a, b, (0.0, r(k * (w + RES_GAP))))
            for k, (a, b) in enumerate(order)]
    join_heads(group.cell, bars)
    resistor_ring(group, bars)
    group.extra.append(lambda board, g: head_verticals(
        board, g, [("rs", "upper", bars[0]), ("vdd", "strap", bars[-1])]))
    return group


def degeneration_group():
    """xrn3 and xrn7, each a stack of equal bars, side by side in one ring."""
    group = Group("degeneration", "res", "vss")
    stacks, heads = [], []
    x = 0.0
    for name, node in (("xrn3", "sn3"), ("xrn7", "sn7")):
        bars = bar_stack(group.cell, name, node, "vss", x=x)
        stacks += bars
        heads += [(node, "lower", bars[-1]), ("vss", "strap", bars[0])]
        x = r(max(b["@outer"][2] for b in bars) + STACK_GAP)
    resistor_ring(group, stacks)
    group.extra.append(lambda board, g: head_verticals(board, g, heads))
    return group


def xcp_group():
    """The vbp decoupling gate in stacked rows, sources and drains on vdd."""
    w, l, ng = finger("xcp")
    if ng % XCP_ROWS:
        raise ValueError(f"xcp's {ng} fingers do not fill {XCP_ROWS} rows")
    group = Group("xcp", "pmos", "vdd")
    y = 0.0
    for k in range(XCP_ROWS):
        ports = group.device(f"xcp_{k}", {"d": "vdd", "g": "vbp", "s": "vdd"}, w=w, l=l,
                             fingers=ng // XCP_ROWS, x=0.0, y=y)
        y = r(y + row_pitch(ports))
    group.close()
    return group


def bias():
    top = gdstk.Cell("bias")
    board = Board(top)
    upper, lower = [], []

    # left: the start-up and the power-down switches, apart from the core
    startup(upper, lower)
    switches = Group("pd_switches", "pmos", "vdd")
    switches.device("xpdp", {"d": "pdb", "g": "pd", "s": "vdd"})
    switches.device("xop1", {"d": "vbp", "g": "pdb", "s": "vdd"})
    switches.device("xop2", {"d": "vbpc", "g": "pdb", "s": "vdd"})
    switches.close()
    upper.append(switches)
    lower.append(nmos_group("pd_pulldowns", [
        ("xpdn", {"d": "pdb", "g": "pd", "s": "vss"}),
        ("xon1", {"d": "nb", "g": "pd", "s": "vss"}),
        ("xon2", {"d": "vbn", "g": "pd", "s": "vss"}),
        ("xon3", {"d": "vbnc", "g": "pd", "s": "vss"}),
        ("xon4", {"d": "vbo", "g": "pd", "s": "vss"}),
    ]))

    # middle: r_s and the k = 4 pair over the nmos mirror, then the output branches
    upper.append(rs_group())
    pair = pair_groups()
    upper += pair
    lower.append(mirror_group())

    branches = Group("branches_p", "pmos", "vdd")
    for name, drain in (("xp3", "vbn"), ("xp4", "vbo"), ("xp5", "vbnc")):
        branches.device(name, {"d": drain, "g": "vbp", "s": "vdd"})
    branches.device("xp7", {"d": "pm", "g": "vbpc", "s": "vdd"})
    branches.device("xp6", {"d": "vbpc", "g": "vbpc", "s": "pm"})
    branches.close()
    upper.append(branches)
    lower.append(nmos_group("branches_n", [
        ("xn3", {"d": "vbn", "g": "vbn", "s": "sn3"}),
        ("xn7", {"d": "vbpc", "g": "vbn", "s": "sn7"}),
        ("xn4", {"d": "vbo", "g": "vbo", "s": "vss"}),
        ("xn5", {"d": "vbnc", "g": "vbnc", "s": "nm"}),
        ("xn6", {"d": "nm", "g": "vbnc", "s": "vss"}),
    ]))
    lower.append(degeneration_group())

    # right: the vbp decoupling
    upper.append(xcp_group())

    # the rows, each against its side of the channel
    channel_bottom = board.channel()
    for row, name in ((upper, "upper"), (lower, "lower")):
        x = 0.0
        for group in row:
            outer = group.outer
            dy = -outer[1] if name == "upper" else channel_bottom - outer[3]
            group.place(top, x - outer[0], dy, name)
            x = group.outer[2] + GROUP_GAP

    centre = {g.name: (g.outer[0] + g.outer[2]) / 2 for g in pair}
    if abs(centre["xp2a"] + centre["xp2b"] - 2 * centre["xp1"]) > 0.006:
        raise ValueError(f"xp2's wells are not centred on xp1: {centre}")

    # supply straps across the cell
    groups = upper + lower
    well = dv.NW_ENC_NTIE / 1000
    left = r(min(g.outer[0] for g in groups) - well - EDGE)
    right = r(max(g.outer[2] for g in groups) + well + EDGE)
    ceiling = r(max(g.outer[3] for g in upper) + well + STRAP_GAP)
    floor = r(min(g.outer[1] for g in lower) - well - STRAP_GAP)
    board.straps["vdd"] = box(top, "metal2", (left, ceiling, right, r(ceiling + STRAP)))
    board.straps["vss"] = box(top, "metal2", (left, r(floor - STRAP), right, floor))

    for group in groups:
        group.hook(board)

    ports = board.tracks(left, right)
    ports["vdd"] = board.straps["vdd"]
    ports["vss"] = board.straps["vss"]
    for net, b in ports.items():
        dv.label(top, "metal2", net, b)
    return top, (left, r(floor - STRAP), right, r(ceiling + STRAP))


if __name__ == "__main__":
    cell, bbox = bias()
    dv.write_gds(cell, OUT)
    width, height = bbox[2] - bbox[0], bbox[3] - bbox[1]
    print(f"bias: {width:.2f} x {height:.2f} um, {width * height:.0f} um2")
