"""Current mirror: unit fingers in one common-centroid row, in a strapped guard ring.

Two fingers share each drain, so the row is a chain of drain groups, each
symmetric about its drain column, with the source columns between groups.
The groups form a palindrome, which puts the centroid of every output on the
reference's. With a cascode each group is mirror, cascode, cascode, mirror
fingers in series on one diffusion, the inner nodes left uncontacted.

The row is a template of its own rather than the nmos and pmos templates:
their gate contact sits one track left of column 0, over the neighbouring
finger, so a row-end dummy with its gate on the source rail cannot sit there.
The row is drawn in nm; the plan places it and its wires on 460 nm tracks.
"""

import itertools
from dataclasses import dataclass, field

from ..tech import load_grids
from ..tech import rules as r
from ..tech.templates import GATE_CLEARANCE, Shapes, finger_pitch, stack, template
from . import guardring
from .common import boundary, edge_pin, new_design, to_nm, um, write

P = r.PLACEMENT_PITCH
KINDS = {"n": ("sky130_fd_pr__nfet_01v8", "nsdm", "ptap", "VSS"),
         "p": ("sky130_fd_pr__pfet_01v8", "psdm", "ntap", "VDD")}
SOURCE = "SOURCE"
BAR = r.LICON + 2 * r.LICON_POLY_ENCLOSE   # poly bar under a gate contact
BAR_REACH = r.LICON // 2 + r.LICON_POLY_ENCLOSE_DIR
# a bar that passes over fingers it does not join keeps poly.2 from their end caps
OVER_CLEARANCE = r.POLY_ENDCAP + r.POLY_SPACE + BAR // 2
CLEARANCE = guardring.MIN_CLEARANCE
RING_PORTS = ("bottom", "top")
PIN_DEPTH = P
MAX_NETS = 9
MAX_DUMMIES = 4


@dataclass
class Finger:
    role: str        # mirror, cascode or dummy
    net: str         # the unit's net, IN or OUTk; SOURCE for a dummy
    length: int
    left: int        # column centres either side, nm in the row
    right: int

    @property
    def center(self):
        return (self.left + self.right) // 2


@dataclass
class Column:
    x: int
    net: str         # SOURCE, IN, OUTk, or the inner node of a cascode chain
    contacted: bool


@dataclass
class Row:
    kind: str
    width: int
    fingers: list = field(default_factory=list)
    columns: list = field(default_factory=list)
    cascode: bool = False
    taps: list = field(default_factory=list)    # x of each cascode gate contact, below a group's left inner node
    ends: list = field(default_factory=list)    # (outer column, its dummies) at each end

    def add(self, role, net, length, column_net, contacted=True):
        x = self.columns[-1].x
        self.fingers.append(Finger(role, net, length, x, x + finger_pitch(length)))
        self.columns.append(Column(x + finger_pitch(length), column_net, contacted))

    # contact heights above the diffusion's bottom, on met2 tracks
    def top_gate(self):
        clearance = OVER_CLEARANCE if self.cascode else GATE_CLEARANCE
        return -(-(self.width + clearance) // P) * P

    def cascode_gate(self):
        return -P * -(-OVER_CLEARANCE // P)

    def dummy_gate(self):
        return -P


def net_names(count):
    return ["IN"] + [f"OUT{k}" for k in range(1, count)]


def whole(name, value, least, most=None):
    if not isinstance(value, int) or isinstance(value, bool) or value < least or (most and value > most):
        span = f"from {least} to {most}" if most else f"of at least {least}"
        raise ValueError(f"{name} must be a whole number {span}, not {value!r}")
    return value


def check(kind, ratio, width, length, fingers, cascode, cascode_length, dummies):
    if kind not in KINDS:
        raise ValueError(f"kind must be 'n' or 'p', not {kind!r}")
    if not isinstance(ratio, (list, tuple)) or not 2 <= len(ratio) <= MAX_NETS:
        raise ValueError(f"ratio must list the reference and 1 to {MAX_NETS - 1} outputs in whole units, "
                         f"not {ratio!r}")
    for count in ratio:
        whole("ratio entry", count, 1)
    whole("fingers", fingers, 1)
    whole("dummies", dummies, 0, MAX_DUMMIES)
    if not isinstance(cascode, bool):
        raise ValueError(f"cascode must be true or false, not {cascode!r}")
    width_nm, length_nm = to_nm("width", width), to_nm("length", length)
    cascode_nm = to_nm("cascode_length", length if cascode_length is None else cascode_length)
    if cascode_length is not None and not cascode:
        raise ValueError("cascode_length is given for a mirror without cascode")
    if width_nm < r.MOS_MIN_W:
        raise ValueError(f"width {width} um is below the kit's minimum of {r.MOS_MIN_W / 1000} um")
    for label, value in (("length", length_nm), ("cascode_length", cascode_nm)):
        if value < r.MOS_MIN_L:
            raise ValueError(f"{label} {value / 1000} um is below the kit's minimum of {r.MOS_MIN_L / 1000} um")
        if value % (2 * r.GRID):
            raise ValueError(f"{label} {value / 1000} um must be a multiple of {2 * r.GRID} nm")
    return width_nm, length_nm, cascode_nm


def arrange(ratio, fingers):
    """Net index of each drain group along the row, a palindrome.

    Each net's fingers (its units times fingers) must be even, and at most
    one net may have an odd number of groups; that net takes the middle of
    the row. So [1, 2], [1, 4] and [1, 2, 2] need 2 fingers a unit, [1, 1]
    and [2, 1, 1] need 4, and [4, 2] needs 1.
    """
    names = net_names(len(ratio))
    given = f"ratio {list(ratio)} at {fingers} finger{'s' if fingers > 1 else ''} a unit"
    counts = [units * fingers for units in ratio]
    odd = [names[k] for k, count in enumerate(counts) if count % 2]
    if odd:
        raise ValueError(f"{given} leaves {', '.join(odd)} an odd "
                         f"number of fingers; two fingers share each drain")
    groups = [count // 2 for count in counts]
    middle = [k for k, count in enumerate(groups) if count % 2]
    if len(middle) > 1:
        raise ValueError(f"{given} gives "
                         f"{', '.join(names[k] for k in middle)} an odd number of drain groups; "
                         f"only one can take the middle of the row")

    # each half spreads every net evenly, read from the middle outwards
    half = sorted(((j + 0.5) / (count // 2), k) for k, count in enumerate(groups) for j in range(count // 2))
    half = [k for _, k in half]
    return half[::-1] + middle + half


def lay_row(kind, width, length, cascode_length, sequence, names, cascode, dummies):
    row = Row(kind, width, cascode=cascode)
    row.columns.append(Column(0, SOURCE, True))
    for _ in range(dummies):
        row.add("dummy", SOURCE, length, SOURCE)
    for index, k in enumerate(sequence):
        net = names[k]
        if cascode:
            row.add("mirror", net, length, f"mid{2 * index}", False)
            row.taps.append(row.columns[-1].x)
            row.add("cascode", net, cascode_length, net)
            row.add("cascode", net, cascode_length, f"mid{2 * index + 1}", False)
            row.add("mirror", net, length, SOURCE)
        else:
            row.add("mirror", net, length, net)
            row.add("mirror", net, length, SOURCE)
    for _ in range(dummies):
        row.add("dummy", SOURCE, length, SOURCE)
    if dummies:
        row.ends = [(row.columns[0], row.fingers[:dummies]), (row.columns[-1], row.fingers[-dummies:])]
    return row


# row template

def gate_contact(shapes, x, y, key=None, net=None, met2=True):
    """Poly contact on a bar at (x, y), up to met1, and up to met2 when asked."""
    half = r.LICON // 2
    shapes.add("licon1", x - half, y - half, x + half, y + half)
    shapes.add("npc", x - half - r.NPC_ENCLOSE, y - half - r.NPC_ENCLOSE, x + half + r.NPC_ENCLOSE,
               y + half + r.NPC_ENCLOSE)
    shapes.add("li1", x - half, y - half - 85, x + half, y + half + 85)
    shapes.add("mcon", x - half, y - half, x + half, y + half)
    pad = [x - 160, y - 145, x + 160, y + 145]
    shapes.add("met1", *pad)
    if met2:
        shapes.add("via", x - 75, y - 75, x + 75, y + 75)
        box = shapes.add("met2", *pad)
        shapes.pin(key, "met2", box, net)


def column_span(width):
    """Contact rows and the met1 column's extent of a source or drain column, as in the nmos template."""
    licons = stack(width, r.LICON, r.LICON_SPACE, r.LICON_DIFF_ENCLOSE_DIR)
    if not licons:
        raise ValueError(f"width {width / 1000} um holds no diffusion contact")
    low, high = licons[0], licons[-1] + r.LICON
    mcons = [low + y for y in stack(high - low, r.MCON, r.MCON_SPACE, 0)]
    bottom = mcons[0] - r.MET1_ENCLOSE_MCON_DIR
    top = mcons[-1] + r.MCON + r.MET1_ENCLOSE_MCON_DIR
    short = -(-r.MET1_AREA // r.MET1_TRACK) - (top - bottom)
    if short > 0:
        grow = -(-short // (2 * r.GRID)) * r.GRID
        bottom, top = bottom - grow, top + grow
    return licons, mcons, low, high, bottom, top


def row_shapes(row):
    shapes = Shapes()
    w = row.width
    first, last = row.fingers[0], row.fingers[-1]
    x_left = first.left - (finger_pitch(first.length) - first.length) // 2
    x_right = last.right + (finger_pitch(last.length) - last.length) // 2

    # diffusion, implant and well
    _, implant, _, _ = KINDS[row.kind]
    shapes.add("diff", x_left, 0, x_right, w)
    shapes.add(implant, x_left - r.IMPLANT_ENCLOSE, -r.IMPLANT_ENCLOSE, x_right + r.IMPLANT_ENCLOSE,
               w + r.IMPLANT_ENCLOSE)
    if row.kind == "p":
        need = -(-(r.NWELL_WIDTH - w) // 2)
        grow = max(r.NWELL_ENCLOSE_PDIFF, -(-need // r.GRID) * r.GRID)
        shapes.add("nwell", x_left - r.NWELL_ENCLOSE_PDIFF, -grow, x_right + r.NWELL_ENCLOSE_PDIFF, w + grow)

    # fingers and their bars: mirror gates above, cascode and dummy gates below
    top, low_cascode, low_dummy = row.top_gate(), row.cascode_gate(), row.dummy_gate()
    reach = {"mirror": (-r.POLY_ENDCAP, top - BAR // 2), "cascode": (low_cascode + BAR // 2, w + r.POLY_ENDCAP),
             "dummy": (low_dummy + BAR // 2, w + r.POLY_ENDCAP)}
    for finger in row.fingers:
        half = finger.length // 2
        shapes.add("poly", finger.center - half, reach[finger.role][0], finger.center + half,
                   reach[finger.role][1])

    def bar(xs, y):
        shapes.add("poly", min(xs), y - BAR // 2, max(xs), y + BAR // 2)

    def edges(fingers):
        return [x for f in fingers for x in (f.center - f.length // 2, f.center + f.length // 2)]

    mirrors = [f for f in row.fingers if f.role == "mirror"]
    inputs = [c.x for c in row.columns if c.net == "IN"]
    bar(edges(mirrors) + [x + s * BAR_REACH for x in inputs for s in (-1, 1)], top)
    for k, x in enumerate(inputs):
        gate_contact(shapes, x, top, f"G{k}", "IN")
    if row.cascode:
        cascodes = [f for f in row.fingers if f.role == "cascode"]
        bar(edges(cascodes) + [x + s * BAR_REACH for x in row.taps for s in (-1, 1)], low_cascode)
        for k, x in enumerate(row.taps):
            gate_contact(shapes, x, low_cascode, f"GC{k}", "VCAS")

    # dummies: each end's bar contacted below its outer column, tied to that column on met1
    licons, mcons, low, high, column_bottom, column_top = column_span(w)
    for outer, dummies in row.ends:
        bar(edges(dummies) + [outer.x - BAR_REACH, outer.x + BAR_REACH], low_dummy)
        gate_contact(shapes, outer.x, low_dummy, met2=False)
        shapes.add("met1", outer.x - r.MET1_TRACK // 2, low_dummy, outer.x + r.MET1_TRACK // 2, column_bottom)

    # source and drain columns
    for index, column in enumerate(row.columns):
        if not column.contacted:
            continue
        x0 = column.x - r.LICON // 2
        for y in licons:
            shapes.add("licon1", x0, y, x0 + r.LICON, y + r.LICON)
        shapes.add("li1", x0, low - 85, x0 + r.LICON, high + 85)
        for y in mcons:
            shapes.add("mcon", x0, y, x0 + r.MCON, y + r.MCON)
        box = shapes.add("met1", column.x - r.MET1_TRACK // 2, column_bottom, column.x + r.MET1_TRACK // 2,
                         column_top)
        shapes.pin(f"C{index}", "met1", box, column.net)
    return shapes


# cell

@dataclass
class Plan:
    """The placed row and the tracks of everything around it, from the cell's origin."""
    row: Row
    x0: int                                  # track of the row's first column
    base: int                                # track of the diffusion's bottom
    gate: int                                # IN's track, through the mirror gate contacts
    buses: dict                              # track of each output's bus, and of VCAS
    ring: tuple                              # right and top tracks of the ring's centre line
    names: list

    def x(self, column):
        return self.x0 + column.x // P

    def fingers(self):
        """Fingers with their gate centres in nm from the cell's origin."""
        return [(finger, self.x0 * P + finger.center) for finger in self.row.fingers]

    @property
    def size(self):
        return (self.ring[0] + 1) * P, (self.ring[1] + 1) * P


def plan(kind, ratio, width, length, fingers=2, cascode=False, cascode_length=None, dummies=1):
    width_nm, length_nm, cascode_nm = check(kind, ratio, width, length, fingers, cascode, cascode_length,
                                            dummies)
    names = net_names(len(ratio))
    row = lay_row(kind, width_nm, length_nm, cascode_nm, arrange(ratio, fingers), names, cascode, dummies)
    box = row_shapes(row).bbox()

    # buses below the row, the first output's right under it; VCAS keeps its contacts' track
    below = {"VCAS": -row.cascode_gate() // P} if cascode else {}
    taken = set(below.values())
    steps = (step for step in itertools.count(1) if step not in taken)
    below.update((name, next(steps)) for name in names[1:])
    deepest = max(below.values())

    # the ring's centre line is track 1; its hole starts half a tap further in
    hole = P + guardring.WIDTH // 2 + CLEARANCE
    base = max(2 + deepest, -(-(hole - box[0][1]) // P))
    x0 = -(-(hole - box[0][0]) // P)
    gate = base + row.top_gate() // P
    right = -(-(x0 * P + box[1][0] + CLEARANCE + guardring.WIDTH // 2) // P)
    top = -(-((base * P) + box[1][1] + CLEARANCE + guardring.WIDTH // 2) // P)
    buses = {name: base - step for name, step in below.items()}
    return Plan(row, x0, base, gate, buses, (right, max(top, gate + 2)), names)


def cell_name(kind, ratio, width, length, fingers=2, cascode=False, cascode_length=None, dummies=1):
    text = lambda v: f"{v:g}".replace(".", "p")
    name = f"mirror_{kind}_r{'_'.join(str(units) for units in ratio)}_w{text(width)}_l{text(length)}_f{fingers}"
    if cascode:
        name += f"_c{text(length if cascode_length is None else cascode_length)}"
    if dummies != 1:
        name += f"_d{dummies}"
    return name


def generate(kind, ratio, width, length, fingers=2, cascode=False, cascode_length=None, dummies=1, name=None):
    """Designs (ring first, then the top cell) and the SPICE subcircuit."""
    layout = plan(kind, ratio, width, length, fingers, cascode, cascode_length, dummies)
    name = name or cell_name(kind, ratio, width, length, fingers, cascode, cascode_length, dummies)
    row = layout.row
    _, _, ring_kind, rail = KINDS[kind]
    grids = load_grids()
    route = grids["met1_met2"]
    design = new_design(name)
    cell = layout.size
    right, top = layout.ring

    # ring on the cell's boundary, the rail's pins on its ports
    ring, ports = guardring.ring_design(f"guardring_{ring_kind}_{name}", ring_kind, right - 1, top - 1,
                                        netname=rail, ports=RING_PORTS)
    guardring.place_ring(design, ring, (0, 0))
    for side, (box, _) in ports.items():
        along = (box[0][0] + box[1][0]) // 2
        edge_pin(design, "met1", rail, side, along, (PIN_DEPTH, r.MET1_TRACK), cell, side)

    row_template = template(f"{kind}mos_mirror_row", lambda: row_shapes(row))
    design.place(inst=row_template.generate(name="ROW"), grid=grids["placement"], mn=[layout.x0, layout.base])

    def wire(x0, y0, x1, y1, vias=(False, False)):
        design.route(grid=route, mn=[[x0, y0], [x1, y1]], via_tag=list(vias))

    # sources down to the ring's bottom strap, outputs down to their buses, IN up to the gate contacts
    _, _, _, _, _, column_top = column_span(row.width)
    inside = layout.base + max(1, column_top // P)
    reach = {}
    for column in row.columns:
        if not column.contacted:
            continue
        x = layout.x(column)
        if column.net == SOURCE:
            wire(x, 1, x, inside)
        elif column.net == "IN":
            wire(x, layout.base, x, layout.gate)
            reach.setdefault("IN", []).append(x)
        else:
            wire(x, layout.buses[column.net], x, inside, (True, False))
            reach.setdefault(column.net, []).append(x)

    wire(0, layout.gate, max(reach["IN"]), layout.gate)
    edge_pin(design, "met2", "IN", "left", layout.gate * P, (PIN_DEPTH, r.MET2_TRACK), cell)
    for net in layout.names[1:]:
        wire(min(reach[net]), layout.buses[net], right + 1, layout.buses[net])
        edge_pin(design, "met2", net, "right", layout.buses[net] * P, (PIN_DEPTH, r.MET2_TRACK), cell)
    if cascode:
        taps = [layout.x0 + x // P for x in row.taps]
        wire(0, layout.buses["VCAS"], max(taps), layout.buses["VCAS"])
        edge_pin(design, "met2", "VCAS", "left", layout.buses["VCAS"] * P, (PIN_DEPTH, r.MET2_TRACK), cell)

    boundary(design, *cell)
    return [ring, design], subckt(name, layout, kind, cascode)


def subckt(name, layout, kind, cascode):
    model, _, _, rail = KINDS[kind]
    ports = layout.names + (["VCAS"] if cascode else []) + [rail]
    lines = [f"* {name}: written by giet_lattice.primitives.mirror", f".subckt {name} {' '.join(ports)}"]
    row = layout.row
    net = lambda column: rail if column.net == SOURCE else column.net
    counts = {"mirror": 0, "cascode": 0, "dummy": 0}
    for index, finger in enumerate(row.fingers):
        left, right = row.columns[index], row.columns[index + 1]
        if finger.role == "dummy":
            terminals = (rail, rail, rail)
        elif finger.role == "mirror":
            drain = left if right.net == SOURCE else right
            terminals = (net(drain), "IN", rail)
        else:
            drain, source = (left, right) if left.contacted else (right, left)
            terminals = (net(drain), "VCAS", net(source))
        prefix = {"mirror": "XM", "cascode": "XC", "dummy": "XD"}[finger.role]
        lines.append(f"{prefix}{counts[finger.role]} {' '.join(terminals)} {rail} {model} "
                     f"w={um(row.width)} l={um(finger.length)}")
        counts[finger.role] += 1
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def build(name, build_dir, kind, ratio, width, length, fingers=2, cascode=False, cascode_length=None, dummies=1):
    designs, text = generate(kind, ratio, width, length, fingers, cascode, cascode_length, dummies, name)
    return write(designs, text, build_dir, name)
