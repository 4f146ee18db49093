"""Closed tap guard ring, strapped on met1."""

import laygo2.object as lobj

from ..tech import load_grids, load_templates
from ..tech import rules as r
from ..tech.templates import Shapes, gate_track, mos_shapes, stack, template
from .common import add_pin, boundary, edge_pin, new_design, to_nm, um, write

KINDS = {"ptap": ("psdm", "VSS"), "ntap": ("nsdm", "VDD")}
SIDES = ("left", "right", "bottom", "top")
MIN_WIDTH = r.LICON + 2 * r.LICON_DIFF_ENCLOSE_DIR
MIN_CLEARANCE = 400   # device core to the ring's hole
WIDTH = 290
MARGIN = r.PLACEMENT_PITCH   # cell boundary to the ring's centre line
PITCH = r.PLACEMENT_PITCH


def ring_shapes(kind, columns, rows, width=WIDTH, netname=None, ports=("left", "right")):
    """Tap ring whose centre line is columns by rows placement pitches.

    The ring's boundary has its lower left at the origin and lies MARGIN
    outside the centre line, which runs on met1 tracks. li1 and a met1 strap
    follow the centre line, contacted all round, and each port is a met1
    stub from the strap to the boundary on the middle track of its side.
    """
    if kind not in KINDS:
        raise ValueError(f"kind must be 'ptap' or 'ntap', not {kind!r}")
    if width < MIN_WIDTH or width % (2 * r.GRID) or width > MARGIN:
        raise ValueError(f"width {width} nm must be a multiple of {2 * r.GRID} nm "
                         f"from {MIN_WIDTH} to {MARGIN} nm")
    for label, count in (("columns", columns), ("rows", rows)):
        if not isinstance(count, int) or isinstance(count, bool) or count < 3:
            raise ValueError(f"{label} must be a whole number of at least 3, not {count!r}")
    if not ports or any(side not in SIDES for side in ports) or len(set(ports)) != len(ports):
        raise ValueError(f"ports must be distinct sides among {', '.join(SIDES)}, not {ports!r}")
    implant, default_net = KINDS[kind]
    net = netname or default_net
    shapes = Shapes()
    e = r.IMPLANT_ENCLOSE
    half = width // 2
    x0, y0 = MARGIN, MARGIN
    x1, y1 = MARGIN + columns * PITCH, MARGIN + rows * PITCH

    # tap, implant and well
    sides = [
        (x0 - half, y0 - half, x1 + half, y0 + half),
        (x0 - half, y1 - half, x1 + half, y1 + half),
        (x0 - half, y0 + half, x0 + half, y1 - half),
        (x1 - half, y0 + half, x1 + half, y1 - half),
    ]
    for box in sides:
        shapes.add("tap", *box)
    for sx0, sy0, sx1, sy1 in sides[:2]:
        shapes.add(implant, sx0 - e, sy0 - e, sx1 + e, sy1 + e)
    for sx0, sy0, sx1, sy1 in sides[2:]:
        shapes.add(implant, sx0 - e, sy0, sx1 + e, sy1)
    if kind == "ntap":
        grow = r.NWELL_ENCLOSE_NTAP
        shapes.add("nwell", x0 - half - grow, y0 - half - grow, x1 + half + grow, y1 + half + grow)

    # contacts, li1 and the met1 strap along the centre line
    c = r.LICON // 2
    strap = r.MET1_TRACK // 2
    for y in (y0, y1):
        shapes.add("li1", x0 - c, y - c, x1 + c, y + c)
        shapes.add("met1", x0 - strap, y - strap, x1 + strap, y + strap)
        for x in stack(x1 - x0 + 2 * c, r.LICON, r.LICON_SPACE, r.LI_ENCLOSE_DIR):
            shapes.add("licon1", x0 - c + x, y - c, x0 - c + x + r.LICON, y + c)
        for x in stack(x1 - x0 + 2 * c, r.MCON, r.MCON_SPACE, r.MET1_ENCLOSE_MCON_DIR):
            shapes.add("mcon", x0 - c + x, y - c, x0 - c + x + r.MCON, y + c)
    for x in (x0, x1):
        shapes.add("li1", x - c, y0 - c, x + c, y1 + c)
        shapes.add("met1", x - strap, y0 - strap, x + strap, y1 + strap)
        for y in stack(y1 - y0 - 2 * half, r.LICON, r.LICON_SPACE, r.LICON_TAP_ENCLOSE_DIR):
            shapes.add("licon1", x - c, y0 + half + y, x + c, y0 + half + y + r.LICON)
        # side mcons keep a full space from the corner rows
        room = y1 - y0 - 2 * (c + r.MCON_SPACE)
        for y in stack(room, r.MCON, r.MCON_SPACE, 0):
            base = y0 + c + r.MCON_SPACE + y
            shapes.add("mcon", x - c, base, x + c, base + r.MCON)

    # ports on the middle track of each named side
    middle_x = x0 + columns // 2 * PITCH
    middle_y = y0 + rows // 2 * PITCH
    track = r.MET1_TRACK // 2
    stubs = {
        "left": (0, middle_y - track, x0 + strap, middle_y + track),
        "right": (x1 - strap, middle_y - track, x1 + MARGIN, middle_y + track),
        "bottom": (middle_x - track, 0, middle_x + track, y0 + strap),
        "top": (middle_x - track, y1 - strap, middle_x + track, y1 + MARGIN),
    }
    for side in ports:
        box = shapes.add("met1", *stubs[side])
        shapes.pin(side, "met1", box, net)
    return shapes


def size(columns, rows):
    """Boundary of a ring cell."""
    return columns * PITCH + 2 * MARGIN, rows * PITCH + 2 * MARGIN


def hole(columns, rows, width=WIDTH):
    """The ring's hole (x0, y0, x1, y1) in its own cell."""
    half = width // 2
    return (MARGIN + half, MARGIN + half, MARGIN + columns * PITCH - half, MARGIN + rows * PITCH - half)


def fit(core, clearance=MIN_CLEARANCE, width=WIDTH):
    """Ring origin (on the placement grid) and size whose hole holds core grown by clearance."""
    half = width // 2
    need_x0, need_y0 = core[0] - clearance - half, core[1] - clearance - half
    need_x1, need_y1 = core[2] + clearance + half, core[3] + clearance + half
    cx0 = need_x0 // PITCH * PITCH
    cy0 = need_y0 // PITCH * PITCH
    columns = max(3, -(-(need_x1 - cx0) // PITCH))
    rows = max(3, -(-(need_y1 - cy0) // PITCH))
    return (cx0 - MARGIN, cy0 - MARGIN), columns, rows


def ring_design(name, kind, columns, rows, width=WIDTH, netname=None, ports=("left", "right")):
    """The ring as its own cell with its boundary; the level above labels its ports.

    Returns the design and its ports as {side: (box, net)} in the ring's own
    coordinates.
    """
    if not name.startswith("guardring"):
        raise ValueError(f"ring cell {name!r} must be named guardring*")
    shapes = ring_shapes(kind, columns, rows, width, netname, ports)
    ring_template = template(f"{kind}_ring", lambda: ring_shapes(kind, columns, rows, width, netname, ports))
    design = new_design(name)
    design.place(inst=ring_template.generate(name="RING"), grid=load_grids()["placement"], mn=[0, 0])
    boundary(design, *size(columns, rows))
    return design, {side: (box, net) for side, (_, box, net) in shapes.pins.items()}


def place_ring(design, ring, origin):
    """Instance the ring cell in design with its lower left at origin, a point of the placement grid."""
    if origin[0] % PITCH or origin[1] % PITCH:
        raise ValueError(f"ring origin {origin} is off the {PITCH} nm placement grid")
    instance = lobj.Instance(libname="giet_lattice", cellname=ring.name, name="X" + ring.name,
                             xy=[0, 0], transform="R0")
    design.place(inst=instance, grid=load_grids()["placement"], mn=[origin[0] // PITCH, origin[1] // PITCH])
    return instance


def build(name, build_dir, kind, inner_width, inner_height, width=0.29):
    """A ring cell for sign-off: the ring around one minimum device whose body it ties.

    The device gives LVS something to hold and shows that the ring is the
    body's net. Its drain, gate and source are ports D, G and S at the
    bottom edge, and the ring's ports are on the left and right edges.
    """
    if kind not in KINDS:
        raise ValueError(f"kind must be 'ptap' or 'ntap', not {kind!r}")
    inner = (to_nm("inner_width", inner_width), to_nm("inner_height", inner_height))
    width_nm = to_nm("width", width)
    device_kind = "n" if kind == "ptap" else "p"
    device = mos_shapes(device_kind, r.MOS_MIN_W, r.MOS_MIN_L, 1)
    core = device.bbox(["diff", "poly", "licon1", "li1", "npc", "met1", "met2"])
    need = (core[1][0] - core[0][0] + 2 * MIN_CLEARANCE, core[1][1] - core[0][1] + 2 * MIN_CLEARANCE)
    for label, value, needed in (("inner_width", inner[0], need[0]), ("inner_height", inner[1], need[1])):
        if value < needed:
            raise ValueError(f"{label} {value / 1000} um does not hold the device ({needed / 1000} um needed)")
    columns = -(-(inner[0] + width_nm) // PITCH)
    rows = -(-(inner[1] + width_nm) // PITCH)

    ring, ports = ring_design("guardring_" + name.split("_", 1)[1], kind, columns, rows, width_nm)
    design = new_design(name)
    place_ring(design, ring, (0, 0))
    inside = hole(columns, rows, width_nm)

    # the device on the placement grid, centred in the hole
    grids = load_grids()
    route = grids["met1_met2"]
    span_x = core[1][0] - core[0][0]
    span_y = core[1][1] - core[0][1]
    column = ((inside[0] + inside[2] - span_x) // 2 - core[0][0]) // PITCH
    row = ((inside[1] + inside[3] - span_y) // 2 - core[0][1]) // PITCH
    template_name = "nmos" if device_kind == "n" else "pmos"
    mos = load_templates()[template_name].generate(name="M0", params={"w": r.MOS_MIN_W, "l": r.MOS_MIN_L, "nf": 1})
    design.place(inst=mos, grid=grids["placement"], mn=[column, row])

    # gate out to the left edge, drain and source on met2 tracks below it
    cell = size(columns, rows)
    gate_row = row + gate_track(r.MOS_MIN_W) // r.MET2_PITCH
    design.route(grid=route, mn=[[0, gate_row], [column - 1, gate_row]])
    edge_pin(design, "met2", "G", "left", gate_row * r.MET2_PITCH, (PITCH, r.MET2_TRACK), cell)
    for port, x_index, rows_up, side, end in (("D", column, (row, row + 1), "left", 0),
                                             ("S", column + 1, (row + 1, row), "right", cell[0] // PITCH)):
        design.route(grid=route, mn=[[x_index, rows_up[0]], [x_index, rows_up[1]]], via_tag=[False, True])
        design.route(grid=route, mn=[[x_index, rows_up[1]], [end, rows_up[1]]])
        edge_pin(design, "met2", port, side, rows_up[1] * r.MET2_PITCH, (PITCH, r.MET2_TRACK), cell)
    for side, (box, net) in ports.items():
        add_pin(design, "met1", (box[0][0], box[0][1], box[1][0], box[1][1]), net, side)
    boundary(design, *cell)

    model = "sky130_fd_pr__nfet_01v8" if device_kind == "n" else "sky130_fd_pr__pfet_01v8"
    net = KINDS[kind][1]
    subckt = (f"* {name}: written by giet_lattice.primitives.guardring\n"
              f".subckt {name} D G S {net}\n"
              f"XM0 D G S {net} {model} w={um(r.MOS_MIN_W)} l={um(r.MOS_MIN_L)}\n.ends\n")
    return write([ring, design], subckt, build_dir, name)
