"""Common-centroid differential pair with a common source, in one strapped ring.

Each row is one diffusion from dummy to dummy. A side's fingers in a row
form groups of an even number of fingers, each group S D S ... S, so
neighbouring groups share their source columns. A row holds ABBA and the
second row BAAB; with two fingers a side a row the rows are AB over BA.

The second row is a copy of the first with the sides' nets swapped, and
its buses are swapped with them, so each side's wiring is the other's
image. Coordinates below are indices of the 460 nm tracks, from the
ring's lower left.
"""

from dataclasses import dataclass

from ..tech import load_grids
from ..tech import rules as r
from ..tech.templates import GATE_CLEARANCE, Shapes, column_span, finger_pitch, gate_contact, template
from . import guardring
from .common import boundary, edge_pin, new_design, to_nm, um, write

P = r.PLACEMENT_PITCH
KINDS = {"n": ("nsdm", "ptap", "VSS", "sky130_fd_pr__nfet_01v8"),
         "p": ("psdm", "ntap", "VDD", "sky130_fd_pr__pfet_01v8")}
SIDE = {"A": ("D1", "G1"), "B": ("D2", "G2")}
SWAP = {"D1": "D2", "D2": "D1", "G1": "G2", "G2": "G1", "A": "B", "B": "A"}
BAR = r.LICON + 2 * r.LICON_POLY_ENCLOSE
BAR_REACH = r.LICON // 2 + r.LICON_POLY_ENCLOSE_DIR
PIN_DEPTH = P

# tracks of a row below its diffusion, from its lowest: the row's shield, drains and source, and the
# dummies' track, which ties their gates to the ring
BELOW = ("shield", "D1", "S", "D2", "dummy")
# above the gate contacts
ABOVE = {1: ("shield", "G1", "shield", "G2"), 2: ("G1", "G2")}
# the two-row pair's channels from the ring inwards on the left; the right holds their images
CHANNELS = ("G1", "S", "D1")


@dataclass
class Row:
    index: int
    bottom: int         # track of the row's shield
    base: int           # track of the diffusion's bottom
    gate: int           # track of the gate contacts
    tracks: dict        # net -> track, the sides' nets as this row carries them
    shields: list       # tracks on the ring's net


@dataclass
class Plan:
    kind: str
    w: int
    l: int
    fingers: int
    rows: int
    dummies: int
    pitch: int          # finger pitch in tracks
    x0: int             # track of each row's first column
    groups: list        # (side, fingers) along the bottom row; the other row swaps the sides
    row_list: list
    channels: dict      # net -> track of the left channel, two rows only
    ring: tuple         # ring columns and rows (centre line)
    top: int            # track of the topmost shield

    @property
    def cell(self):
        return guardring.size(*self.ring)

    @property
    def right(self):
        return self.ring[0] + 1

    @property
    def last(self):
        return self.x0 + self.pitch * self.row_fingers()

    def row_fingers(self):
        return sum(count for _, count in self.groups)

    def sides(self, row):
        return [(SWAP.get(side, side) if row % 2 else side, count) for side, count in self.groups]

    def fingers_of(self, row):
        """Side of each finger of a row, left to right."""
        return [side for side, count in self.sides(row) for _ in range(count)]

    def columns(self, row):
        """Net of each source and drain column of a row; a group's columns run S D S ... S."""
        nets = ["S"]
        for side, count in self.sides(row):
            drain = SIDE[side][0] if side in SIDE else "S"
            nets += [drain if k % 2 == 0 else "S" for k in range(count)]
        return nets

    def contacts(self, row):
        """Side and column of each group's gate contact, over the group's middle column."""
        found, column = [], 0
        for side, count in self.sides(row):
            if side in SIDE:
                found.append((side, column + count // 2))
            column += count
        return found

    def gate_net(self, side):
        return SIDE[side][1] if side in SIDE else KINDS[self.kind][2]

    def gates(self):
        """Gate areas (poly over diffusion) as (gate net, x0, y0, x1, y1) in nm."""
        sd = self.pitch * P - self.l
        found = []
        for row in self.row_list:
            for k, side in enumerate(self.fingers_of(row.index)):
                x = (self.x0 + k * self.pitch) * P + sd // 2
                found.append((self.gate_net(side), x, row.base * P, x + self.l, row.base * P + self.w))
        return found


def cell_name(kind, w, l, fingers, rows=1, dummies=1):
    text = lambda v: f"{v:g}".replace(".", "p")
    return f"ccpair_{kind}_w{text(w)}_l{text(l)}_f{fingers}_r{rows}_d{dummies}"


def whole(label, value, least):
    if not isinstance(value, int) or isinstance(value, bool) or value < least:
        raise ValueError(f"{label} must be a whole number of at least {least}, not {value!r}")


def check(kind, w, l, fingers, rows, dummies):
    if kind not in KINDS:
        raise ValueError(f"kind must be 'n' or 'p', not {kind!r}")
    w_nm, l_nm = to_nm("w", w), to_nm("l", l)
    if w_nm < r.MOS_MIN_W:
        raise ValueError(f"w {w} um is below the kit's minimum of {r.MOS_MIN_W / 1000} um")
    if l_nm < r.MOS_MIN_L:
        raise ValueError(f"l {l} um is below the kit's minimum of {r.MOS_MIN_L / 1000} um")
    if l_nm % (2 * r.GRID):
        raise ValueError(f"l {l} um must be a multiple of {2 * r.GRID} nm")
    if rows not in (1, 2) or isinstance(rows, bool):
        raise ValueError(f"rows must be 1 or 2, not {rows!r}")
    whole("fingers", fingers, 2)
    # groups share their source columns, so every group needs an even number of fingers
    if rows == 1 and fingers % 4:
        raise ValueError(f"fingers {fingers} a side do not split into two groups of an even number "
                         f"of fingers for ABBA in one row (a multiple of 4 is needed)")
    if rows == 2 and fingers % 4:
        raise ValueError(f"fingers {fingers} a side do not give each of two rows an even number of "
                         f"fingers a side for ABBA or AB (a multiple of 4 is needed)")
    whole("dummies", dummies, 1)
    return w_nm, l_nm


def order(fingers, rows):
    """Groups of the bottom row as (side, fingers)."""
    share = fingers // rows
    if share % 4 == 0:
        return [("A", share // 2), ("B", share // 2), ("B", share // 2), ("A", share // 2)]
    return [("A", share), ("B", share)]


def gate_height(w):
    """Diffusion's bottom to the gate contacts, in tracks."""
    return -(-(w + GATE_CLEARANCE) // P)


def plan(kind, w, l, fingers, rows=1, dummies=1):
    w_nm, l_nm = check(kind, w, l, fingers, rows, dummies)
    pitch = finger_pitch(l_nm) // P
    groups = [("dummy", dummies)] + order(fingers, rows) + [("dummy", dummies)]

    # rows from the bottom, each a copy of the one below with the sides swapped. One row leaves a track
    # between the ring and its lowest shield, because D1 would otherwise see more of the ring than D2.
    row_list = []
    bottom = 2 if rows == 2 else 3
    for index in range(rows):
        tracks = {net: bottom + k for k, net in enumerate(BELOW)}
        base = bottom + len(BELOW)
        gate = base + gate_height(w_nm)
        shields = [tracks.pop("shield"), tracks.pop("dummy")]
        for k, net in enumerate(ABOVE[rows]):
            if net == "shield":
                shields.append(gate + 1 + k)
            else:
                tracks[net] = gate + 1 + k
        if index % 2:
            tracks = {SWAP.get(net, net): track for net, track in tracks.items()}
        row_list.append(Row(index, bottom, base, gate, tracks, shields))
        bottom = gate + 1 + len(ABOVE[rows])
    top = bottom

    # the dummies' contacts one track outside the end columns, clear of the ring's hole or the channels
    channels = {}
    if rows == 2:
        channels = {net: 2 + k for k, net in enumerate(CHANNELS)}
    gap = 2 + len(channels) + (0 if channels else 1)
    x0 = 1 + gap
    last = x0 + pitch * sum(count for _, count in groups)
    return Plan(kind, w_nm, l_nm, fingers, rows, dummies, pitch, x0, groups, row_list, channels,
                (last + gap - 1, top), top)


# row template

def row_shapes(kind, w, l, sides, contacts, dummies):
    """One row from its first column at x = 0 and its diffusion's bottom at y = 0.

    sides gives each finger's side; contacts the column of each group's gate contact. Dummy gates
    join in a bar one track below the diffusion, contacted one track outside each end column.
    """
    shapes = Shapes()
    pitch = finger_pitch(l)
    count = len(sides)
    sd = pitch - l
    x_left, x_right = -sd // 2, count * pitch + sd // 2

    # diffusion, implant and well
    implant = KINDS[kind][0]
    shapes.add("diff", x_left, 0, x_right, w)
    shapes.add(implant, x_left - r.IMPLANT_ENCLOSE, -r.IMPLANT_ENCLOSE, x_right + r.IMPLANT_ENCLOSE,
               w + r.IMPLANT_ENCLOSE)
    if kind == "p":
        need = -(-(r.NWELL_WIDTH - w) // 2)
        grow = max(r.NWELL_ENCLOSE_PDIFF, -(-need // r.GRID) * r.GRID)
        shapes.add("nwell", x_left - r.NWELL_ENCLOSE_PDIFF, -grow, x_right + r.NWELL_ENCLOSE_PDIFF, w + grow)

    # fingers: the sides' gates up to their bars, dummies' down to theirs
    top, low = gate_height(w) * P, -P
    for k, side in enumerate(sides):
        x = k * pitch + sd // 2
        if side == "dummy":
            shapes.add("poly", x, low + BAR // 2, x + l, w + r.POLY_ENDCAP)
        else:
            shapes.add("poly", x, -r.POLY_ENDCAP, x + l, top - BAR // 2)

    def bar(x0, x1, y):
        shapes.add("poly", x0, y - BAR // 2, x1, y + BAR // 2)

    # a bar over each run of one side's fingers, out to its contacts
    k = 0
    while k < count:
        end = k
        while end < count and sides[end] == sides[k]:
            end += 1
        if sides[k] != "dummy":
            xs = [k * pitch + sd // 2, (end - 1) * pitch + sd // 2 + l]
            xs += [column * pitch + s * BAR_REACH for column in contacts if k <= column < end for s in (-1, 1)]
            bar(min(xs), max(xs), top)
        k = end
    for column in contacts:
        gate_contact(shapes, column * pitch, top, met2=False)

    # dummies' bars, out past the end columns to their contacts
    for outer, inner in ((-P, dummies * pitch - sd // 2), (count * pitch + P, (count - dummies) * pitch + sd // 2)):
        bar(min(outer, inner) - (BAR_REACH if outer < inner else 0),
            max(outer, inner) + (BAR_REACH if outer > inner else 0), low)
        gate_contact(shapes, outer, low, met2=True)

    # source and drain columns
    licons, mcons, low_licon, high_licon, column_bottom, column_top = column_span(w)
    for k in range(count + 1):
        x = k * pitch
        x0 = x - r.LICON // 2
        for y in licons:
            shapes.add("licon1", x0, y, x0 + r.LICON, y + r.LICON)
        shapes.add("li1", x0, low_licon - 85, x0 + r.LICON, high_licon + 85)
        for y in mcons:
            shapes.add("mcon", x0, y, x0 + r.MCON, y + r.MCON)
        shapes.add("met1", x - r.MET1_TRACK // 2, column_bottom, x + r.MET1_TRACK // 2, column_top)
    return shapes


# cell

def generate(kind, w, l, fingers, rows=1, dummies=1, name=None):
    """Designs (ring first, then the top cell) and the SPICE subcircuit."""
    layout = plan(kind, w, l, fingers, rows, dummies)
    name = name or cell_name(kind, w, l, fingers, rows, dummies)
    _, tap, ring_net, _ = KINDS[kind]
    grids = load_grids()
    route = grids["met1_met2"]
    design = new_design(name)
    cell = layout.cell
    right = layout.right
    edge = right + 1
    x0, last, pitch = layout.x0, layout.last, layout.pitch

    ring, ports = guardring.ring_design(f"guardring_{tap}_{name}", tap, *layout.ring, netname=ring_net,
                                        ports=("left", "right"))
    guardring.place_ring(design, ring, (0, 0))
    for side, (box, _) in ports.items():
        edge_pin(design, "met1", ring_net, side, (box[0][1] + box[1][1]) // 2, (PIN_DEPTH, r.MET1_TRACK),
                 cell, side)

    def wire(xa, ya, xb, yb, vias=(False, False)):
        if (xa, ya) != (xb, yb):
            design.route(grid=route, mn=[[xa, ya], [xb, yb]], via_tag=list(vias))

    def via(x, y):
        design.via(grid=route, mn=[x, y])

    # rows; the sides' nets come from the wiring
    for row in layout.row_list:
        shapes = row_shapes(kind, layout.w, layout.l, layout.fingers_of(row.index),
                            [column for _, column in layout.contacts(row.index)], dummies)
        row_template = template(f"{kind}mos_pair_row", lambda shapes=shapes: shapes)
        design.place(inst=row_template.generate(name=f"ROW{row.index}"), grid=grids["placement"],
                     mn=[x0, row.base])
    _, _, _, _, _, column_top = column_span(layout.w)

    # shields across the ring, the dummies' gates on them
    shields = sorted({track for row in layout.row_list for track in row.shields} | {layout.top})
    for track in shields:
        wire(1, track, right, track, (True, True))

    # every column runs down to its row's shield, and in one row every gate contact up to the shield
    # above, so each bus is crossed alike by every column; a lower row's gates stop short of the columns
    # of the row above
    for row in layout.row_list:
        lowest = row.bottom
        inside = row.base + max(1, column_top // P)
        for k, net in enumerate(layout.columns(row.index)):
            x = x0 + k * pitch
            bus = row.tracks[net]
            wire(x, lowest, x, bus)
            via(x, bus)
            wire(x, bus, x, inside)
        highest = row.gate + len(ABOVE[rows]) + (1 if rows == 1 else 0)
        for side, column in layout.contacts(row.index):
            x = x0 + column * pitch
            bus = row.tracks[SIDE[side][1]]
            wire(x, row.gate, x, highest)
            via(x, bus)

    # buses the full length of the row, out to the channels or the pins
    if rows == 1:
        row = layout.row_list[0]
        for net in ("D1", "G1", "S"):
            wire(0, row.tracks[net], last, row.tracks[net])
            edge_pin(design, "met2", net, "left", row.tracks[net] * P, (PIN_DEPTH, r.MET2_TRACK), cell)
        for net in ("D2", "G2", "S"):
            wire(x0, row.tracks[net], edge, row.tracks[net])
            key = "right" if net == "S" else None
            edge_pin(design, "met2", net, "right", row.tracks[net] * P, (PIN_DEPTH, r.MET2_TRACK), cell, key)
    else:
        mirror = lambda x: right + 1 - x
        spans = {}
        for net in CHANNELS:
            image = SWAP.get(net, net)
            tracks = [row.tracks[net] for row in layout.row_list] + [row.tracks[image] for row in layout.row_list]
            spans[net] = (min(tracks), max(tracks))
        for net, x in layout.channels.items():
            image = SWAP.get(net, net)
            low, high = spans[net]
            for this, at in ((net, x), (image, mirror(x))):
                wire(at, low, at, high)
                for row in layout.row_list:
                    track = row.tracks[this]
                    wire(min(at, x0), track, max(at, last), track)
                    via(at, track)
            # pins at the bottom end of each channel, on both edges
            wire(0, low, x, low)
            wire(mirror(x), low, edge, low)
            if low not in [row.tracks[net] for row in layout.row_list]:
                via(x, low)
            if low not in [row.tracks[image] for row in layout.row_list]:
                via(mirror(x), low)
            edge_pin(design, "met2", net, "left", low * P, (PIN_DEPTH, r.MET2_TRACK), cell)
            key = "right" if net == "S" else None
            edge_pin(design, "met2", image, "right", low * P, (PIN_DEPTH, r.MET2_TRACK), cell, key)

    boundary(design, *cell)
    return [ring, design], subckt(name, layout)


def subckt(name, layout):
    _, _, ring_net, model = KINDS[layout.kind]
    lines = [f"* {name}: written by giet_lattice.primitives.ccpair",
             f".subckt {name} D1 D2 G1 G2 S {ring_net}"]
    for row in layout.row_list:
        nets = layout.columns(row.index)
        for k, side in enumerate(layout.fingers_of(row.index)):
            left, right = nets[k], nets[k + 1]
            drain, source = (left, right) if right == "S" else (right, left)
            lines.append(f"XR{row.index}F{k} {drain} {layout.gate_net(side)} {source} {ring_net} {model} "
                         f"w={um(layout.w)} l={um(layout.l)}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def build(name, build_dir, kind, w, l, fingers, rows=1, dummies=1):
    designs, text = generate(kind, w, l, fingers, rows, dummies, name)
    return write(designs, text, build_dir, name)
