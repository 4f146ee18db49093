"""Common-centroid differential pair with a common source, in one strapped ring.

Each side is split into groups of equal fingers, every group on its own
diffusion and in the same orientation. A row holds the groups in the order
ABBA, and a second row holds BAAB, so both sides' gate centroids coincide.
Coordinates below are indices of the 460 nm tracks, from the ring's lower left.
"""

import itertools
from dataclasses import dataclass

from ..tech import load_grids, load_templates
from ..tech import rules as r
from ..tech.templates import finger_pitch, gate_track, mos_shapes
from . import guardring
from .common import boundary, edge_pin, new_design, to_nm, um, write

P = r.PLACEMENT_PITCH
KINDS = {"n": ("nmos", "ptap", "VSS", "sky130_fd_pr__nfet_01v8"),
         "p": ("pmos", "ntap", "VDD", "sky130_fd_pr__pfet_01v8")}
ORDER = ("ABBA", "BAAB")
SIDE = {"A": ("D1", "G1"), "B": ("D2", "G2")}
GROUP_GAP = 2       # last column of a group to the next group's gate contact
BUSES_BELOW = 3     # S, D1 and D2 under each row
BUSES_ABOVE = 2     # G1 and G2 over each row's gate contacts
FIRST_BUS = 2       # lowest bus, one track inside the ring's bottom side
EDGE_GATE = 3       # first gate contact of a row without channels, clear of the ring's hole
FIRST_CHANNEL = 2   # one track inside the ring's left side
LEFT_CHANNEL = ("S", "D1", "G1")
RIGHT_CHANNEL = ("D2", "G2")
PIN_DEPTH = P


@dataclass
class Group:
    name: str       # instance name
    side: str       # "A", "B" or "dummy"
    row: int        # row index, 0 at the bottom
    x: int          # track of column 0
    y: int          # track of the diffusion's bottom
    fingers: int

    def column(self, k, pitch):
        return self.x + k * pitch

    def gate(self):
        return self.x - 1


@dataclass
class Plan:
    kind: str
    w: int
    l: int
    fingers: int
    rows: int
    dummies: int
    pitch: int          # finger pitch in tracks
    gate_rows: int      # diffusion bottom to the gate contact, in tracks
    groups: list
    buses: dict         # (row, net) -> track
    channels: dict      # net -> track, two rows only
    ring: tuple         # ring columns and rows (centre line)

    @property
    def cell(self):
        return guardring.size(*self.ring)

    @property
    def right(self):
        return self.ring[0] + 1

    def gate_row(self, row):
        return self.buses[(row, "G1")] - 1

    def nets(self, group):
        """Net of each source and drain column of a group; dummies' columns are all on S."""
        drain = SIDE[group.side][0] if group.side in SIDE else "S"
        return ["S" if k % 2 == 0 else drain for k in range(group.fingers + 1)]

    def gate_net(self, group):
        return SIDE[group.side][1] if group.side in SIDE else KINDS[self.kind][2]

    def gates(self):
        """Gate areas (poly over diffusion) as (gate net, x0, y0, x1, y1) in nm."""
        sd = self.pitch * P - self.l
        found = []
        for group in self.groups:
            for finger in range(group.fingers):
                x0 = group.x * P + finger * self.pitch * P + sd // 2
                found.append((self.gate_net(group), x0, group.y * P, x0 + self.l, group.y * P + self.w))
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
    if fingers % (2 * rows):
        raise ValueError(f"fingers {fingers} a side do not split into {2 * rows} equal groups "
                         f"for {rows} row{'s' * (rows > 1)} (a multiple of {2 * rows} is needed)")
    whole("dummies", dummies, 1)
    return w_nm, l_nm


def plan(kind, w, l, fingers, rows=1, dummies=1):
    w_nm, l_nm = check(kind, w, l, fingers, rows, dummies)
    pitch = finger_pitch(l_nm) // P
    gate_rows = gate_track(w_nm) // P
    group_fingers = fingers // (2 * rows)
    counter = itertools.count()

    # rows from the bottom: buses, diffusion, gate contacts, gate buses
    buses, groups = {}, []
    first_gate = EDGE_GATE if rows == 1 else FIRST_CHANNEL + len(LEFT_CHANNEL)
    bottom = FIRST_BUS
    last_column = None
    for row in range(rows):
        for k, net in enumerate(("D2", "D1", "S")):
            buses[(row, net)] = bottom + k
        y = bottom + BUSES_BELOW
        gate_row = y + gate_rows
        buses[(row, "G1")] = gate_row + 1
        buses[(row, "G2")] = gate_row + 2
        bottom = gate_row + BUSES_ABOVE + 1

        gate = first_gate
        for side, count in [("dummy", dummies)] + [(letter, group_fingers) for letter in ORDER[row]] + [("dummy", dummies)]:
            group = Group(f"M{next(counter)}", side, row, gate + 1, y, count)
            groups.append(group)
            last_column = group.column(count, pitch)
            gate = last_column + GROUP_GAP

    # channels join the rows at both ends; the ring clears the last column by two tracks
    channels = {}
    right = last_column + 2
    if rows == 2:
        channels = {net: FIRST_CHANNEL + k for k, net in enumerate(LEFT_CHANNEL)}
        channels.update({net: last_column + 2 + k for k, net in enumerate(RIGHT_CHANNEL)})
        right = last_column + 2 + len(RIGHT_CHANNEL)
    top = bottom
    return Plan(kind, w_nm, l_nm, fingers, rows, dummies, pitch, gate_rows, groups, buses, channels,
                (right - 1, top - 1))


def generate(kind, w, l, fingers, rows=1, dummies=1, name=None):
    """Designs (ring first, then the top cell) and the SPICE subcircuit."""
    placement = plan(kind, w, l, fingers, rows, dummies)
    name = name or cell_name(kind, w, l, fingers, rows, dummies)
    template_name, tap, ring_net, _ = KINDS[kind]
    templates = load_templates()
    grids = load_grids()
    route = grids["met1_met2"]
    design = new_design(name)
    cell = placement.cell
    right = placement.right

    ring, ports = guardring.ring_design(f"guardring_{tap}_{name}", tap, *placement.ring, netname=ring_net,
                                        ports=("left", "right"))
    guardring.place_ring(design, ring, (0, 0))
    for side, (box, _) in ports.items():
        edge_pin(design, "met1", ring_net, side, (box[0][1] + box[1][1]) // 2, (PIN_DEPTH, r.MET1_TRACK),
                 cell, side)

    for group in placement.groups:
        instance = templates[template_name].generate(
            name=group.name, params={"w": placement.w, "l": placement.l, "nf": group.fingers})
        design.place(inst=instance, grid=grids["placement"], mn=[group.x, group.y])

    def wire(x0, y0, x1, y1, vias=(False, False)):
        design.route(grid=route, mn=[[x0, y0], [x1, y1]], via_tag=list(vias))

    column_top = mos_shapes(kind, placement.w, placement.l, 1).pins["SD0"][1][1][1]
    reach = {}  # (row, net) -> tracks the bus must reach

    # source and drain columns down to their buses
    for group in placement.groups:
        for k, net in enumerate(placement.nets(group)):
            x = group.column(k, placement.pitch)
            bus = placement.buses[(group.row, net)]
            wire(x, bus, x, group.y + max(1, column_top // P), (True, False))
            reach.setdefault((group.row, net), []).append(x)

    # gates up to their buses; dummy gates along the gate row to the nearer side of the ring
    leftmost = min(group.x for group in placement.groups)
    for group in placement.groups:
        net = placement.gate_net(group)
        gate_row = placement.gate_row(group.row)
        if net in ("G1", "G2"):
            wire(group.gate(), gate_row, group.gate(), placement.buses[(group.row, net)], (False, True))
            reach.setdefault((group.row, net), []).append(group.gate())
        elif group.x == leftmost:
            wire(1, gate_row, group.gate(), gate_row, (True, False))
        else:
            wire(group.gate(), gate_row, right, gate_row, (False, True))

    # buses, the rows joined by channels, and the pins on the bottom row's buses
    for (row, net), xs in reach.items():
        left_side = net in LEFT_CHANNEL
        ends = [0 if left_side else right + 1] if row == 0 else []
        if net in placement.channels:
            ends.append(placement.channels[net])
        track = placement.buses[(row, net)]
        wire(min(xs + ends), track, max(xs + ends), track)
        if row == 0:
            edge_pin(design, "met2", net, "left" if left_side else "right", track * P,
                     (PIN_DEPTH, r.MET2_TRACK), cell)
    for net, x in placement.channels.items():
        wire(x, placement.buses[(0, net)], x, placement.buses[(placement.rows - 1, net)], (True, True))

    boundary(design, *cell)
    return [ring, design], subckt(name, placement)


def subckt(name, placement):
    _, _, ring_net, model = KINDS[placement.kind]
    lines = [f"* {name}: written by giet_lattice.primitives.ccpair",
             f".subckt {name} D1 D2 G1 G2 S {ring_net}"]
    for group in placement.groups:
        nets = placement.nets(group)
        gate = placement.gate_net(group)
        for finger in range(group.fingers):
            left, right = nets[finger], nets[finger + 1]
            drain, source = (right, left) if finger % 2 == 0 else (left, right)
            lines.append(f"X{group.name}F{finger} {drain} {gate} {source} {ring_net} {model} "
                         f"w={um(placement.w)} l={um(placement.l)}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def build(name, build_dir, kind, w, l, fingers, rows=1, dummies=1):
    designs, text = generate(kind, w, l, fingers, rows, dummies, name)
    return write(designs, text, build_dir, name)
