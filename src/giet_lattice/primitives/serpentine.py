"""res_xhigh_po serpentine: straight segments in series, joined at their contacted heads."""

from ..tech import load_grids, load_templates
from ..tech import rules as r
from ..tech.grids import ROUTING, routing_grid
from ..tech.templates import Shapes, stack, template
from . import guardring
from .common import add_pin, boundary, edge_pin, new_design, to_nm, um, write

# 0.48 um between segments as in the kit's own resistor arrays, although both decks accept 0.21 um
SEGMENT_SPACE = 480
RING_CLEARANCE = 500                                # poly.9 asks 480
HEAD = r.POLY_RES_HEAD - r.POLY_RES_HEAD_OVERLAP   # poly drawn past the marker
PITCH = r.PLACEMENT_PITCH
MARKER = ("poly", "res")

# the marker starts half a head contact above the segment's origin, so the bottom head's via sits on a
# met2 track in the middle of its contact
BODY_START = r.POLY_RES_CONTACT_LENGTH // 2


def cell_name(width, segments, segment_length):
    text = lambda value: f"{value:g}".replace(".", "p")
    return f"serpentine_w{text(width)}_s{segments}_l{text(segment_length)}"


def model_name(width_nm):
    return f"sky130_fd_pr__res_xhigh_po_{width_nm // 1000}p{width_nm % 1000 // 10:02d}"


def _length(name, value):
    try:
        return to_nm(name, value)
    except OverflowError:
        raise ValueError(f"{name} must be a finite length in um, not {value!r}") from None


def check(width, segments, segment_length):
    """Width, segment count and segment length in nm, or ValueError naming the bad one."""
    width_nm = _length("width", width)
    if width_nm not in r.XHIGH_PO_WIDTHS:
        allowed = ", ".join(um(value) for value in r.XHIGH_PO_WIDTHS)
        raise ValueError(f"width {width} um has no res_xhigh_po model (allowed: {allowed} um)")
    if not isinstance(segments, int) or isinstance(segments, bool) or segments < 1:
        raise ValueError(f"segments must be a whole number of at least 1, not {segments!r}")
    length_nm = _length("segment_length", segment_length)
    if length_nm < r.XHIGH_PO_MIN_L:
        raise ValueError(f"segment_length {segment_length} um is below the shortest segment of "
                         f"{um(r.XHIGH_PO_MIN_L)} um")
    return width_nm, segments, length_nm


def slots(width_nm):
    """x offsets of the head contacts across a segment, as Magic cuts them."""
    room = width_nm - 2 * r.LI_ENCLOSE_DIR
    count = max(1, (room + r.POLY_RES_CONTACT_SPACE) // (r.POLY_RES_CONTACT + r.POLY_RES_CONTACT_SPACE))
    extent = count * r.POLY_RES_CONTACT + (count - 1) * r.POLY_RES_CONTACT_SPACE
    start = r.snap((width_nm - extent) // 2)
    return [start + k * (r.POLY_RES_CONTACT + r.POLY_RES_CONTACT_SPACE) for k in range(count)]


def ends(segments):
    """Head sides of ports A and B, and each join as (segment, side) to the next segment."""
    joins = [(k, "top" if k % 2 == 0 else "bottom") for k in range(segments - 1)]
    b_side = "bottom" if segments % 2 == 0 else "top"
    return ("bottom", b_side), joins


def segment_pitch(width_nm):
    """Centre to centre of neighbouring segments: whole placement pitches with SEGMENT_SPACE between."""
    return -(-(width_nm + SEGMENT_SPACE) // PITCH) * PITCH


def head_tracks(length_nm):
    """Heights of the bottom and top head vias above a segment's origin, each on a met2 track."""
    middle = BODY_START + length_nm + r.POLY_RES_CONTACT_LENGTH // 2
    return 0, (middle + PITCH // 2) // PITCH * PITCH


def segment_shapes(width, length, pitch):
    """One segment centred on x = 0, its heads contacted up to a met1 strip on the segment's centre line.

    NPC covers the poly by 0.1 um. URPM spans the pitch, or the rule's width if that is more, so the
    URPM of neighbouring segments merges into one.
    """
    shapes = Shapes()
    half = width // 2
    bottom, top = BODY_START, BODY_START + length
    shapes.add("poly", -half, bottom - HEAD, half, top + HEAD)
    shapes.add(MARKER, -half, bottom, half, top)

    # heads: licon from the marker outwards, li1 past both ends, mcons and met1 along the middle
    for cut0 in (bottom - r.POLY_RES_CONTACT_LENGTH, top):
        cut1 = cut0 + r.POLY_RES_CONTACT_LENGTH
        for offset in slots(width):
            shapes.add("licon1", -half + offset, cut0, -half + offset + r.POLY_RES_CONTACT, cut1)
        shapes.add("li1", -half, cut0 - r.LI_ENCLOSE_DIR, half, cut1 + r.LI_ENCLOSE_DIR)
        mcons = [cut0 + y for y in stack(r.POLY_RES_CONTACT_LENGTH, r.MCON, r.MCON_SPACE, 0)]
        for y in mcons:
            shapes.add("mcon", -r.MCON // 2, y, r.MCON - r.MCON // 2, y + r.MCON)
        shapes.add("met1", -r.MET1_TRACK // 2, mcons[0] - r.MET1_ENCLOSE_MCON_DIR,
                   r.MET1_TRACK // 2, mcons[-1] + r.MCON + r.MET1_ENCLOSE_MCON_DIR)

    # implants
    shapes.add("npc", -half - r.NPC_ENCLOSE, bottom - HEAD - r.NPC_ENCLOSE,
               half + r.NPC_ENCLOSE, top + HEAD + r.NPC_ENCLOSE)
    reach = max(pitch, -(-r.URPM_WIDTH // (2 * r.GRID)) * 2 * r.GRID) // 2
    shapes.add("urpm", -reach, bottom - HEAD - r.URPM_ENCLOSE_POLY, reach, top + HEAD + r.URPM_ENCLOSE_POLY)
    return shapes


def hole_implant(columns, rows):
    """PSDM over a ring's hole, reaching under the ring's own PSDM."""
    shapes = Shapes()
    x0, y0, x1, y1 = guardring.hole(columns, rows)
    e = r.IMPLANT_ENCLOSE
    shapes.add("psdm", x0 - e, y0 - e, x1 + e, y1 + e)
    return shapes


SEGMENT = template("xhigh_po_segment", segment_shapes)
HOLE_IMPLANT = template("ptap_hole_implant", hole_implant)


def route_grid():
    """met1 and met2 tracks of the kit setup, with two via1 cuts at every joint."""
    vlayer, hlayer, vpitch, hpitch, vwidth, hwidth, _ = ROUTING["met1_met2"]
    return routing_grid("serpentine_met1_met2", vlayer, hlayer, vpitch, hpitch, vwidth, hwidth,
                        load_templates()["via1_2y"])


def generate(width, segments, segment_length, name=None):
    """Designs (ring first, then the top cell) and the SPICE subcircuit.

    A and B leave on met2 at the left and right edges, level with their heads, and the ring's
    VSS ports are at the bottom and top edges.
    """
    width_nm, segments, length_nm = check(width, segments, segment_length)
    name = name or cell_name(width, segments, segment_length)
    pitch = segment_pitch(width_nm)
    params = {"width": width_nm, "length": length_nm, "pitch": pitch}
    span = (segments - 1) * pitch

    # ring size from one segment at the origin and the last one span further right
    shapes = segment_shapes(**params)
    poly = shapes.bbox(["poly"])
    urpm = shapes.bbox(["urpm"])
    need = (min(poly[0][0] - RING_CLEARANCE, urpm[0][0]), min(poly[0][1] - RING_CLEARANCE, urpm[0][1]),
            max(poly[1][0] + RING_CLEARANCE, urpm[1][0]) + span,
            max(poly[1][1] + RING_CLEARANCE, urpm[1][1]))
    origin, columns, rows = guardring.fit(need, 0)
    cell = guardring.size(columns, rows)

    design = new_design(name)
    grids = load_grids()
    ring, ports = guardring.ring_design(f"guardring_ptap_{name}", "ptap", columns, rows,
                                        netname="VSS", ports=("bottom", "top"))
    guardring.place_ring(design, ring, (0, 0))
    design.place(inst=HOLE_IMPLANT.generate(name="PSDM", params={"columns": columns, "rows": rows}),
                 grid=grids["placement"], mn=[0, 0])

    # segments
    first = (-origin[0] // PITCH, -origin[1] // PITCH)
    step = pitch // PITCH
    for k in range(segments):
        design.place(inst=SEGMENT.generate(name=f"R{k}", params=params), grid=grids["placement"],
                     mn=[first[0] + k * step, first[1]])

    # joins on met2 between neighbouring heads
    route = route_grid()
    bottom, top = head_tracks(length_nm)
    track = {"bottom": first[1] + bottom // r.MET2_PITCH, "top": first[1] + top // r.MET2_PITCH}
    (a_side, b_side), joins = ends(segments)
    for k, side in joins:
        column = first[0] + k * step
        design.route(grid=route, mn=[[column, track[side]], [column + step, track[side]]], via_tag=[True, True])

    # A and B out to the side edges, the ring's VSS at the bottom and top
    last = first[0] + (segments - 1) * step
    for port, column, side, boundary_side, end in (("A", first[0], a_side, "left", 0),
                                                  ("B", last, b_side, "right", cell[0] // PITCH)):
        design.route(grid=route, mn=[[column, track[side]], [end, track[side]]], via_tag=[True, False])
        edge_pin(design, "met2", port, boundary_side, track[side] * r.MET2_PITCH, (PITCH, r.MET2_TRACK), cell)
    for side, (box, net) in ports.items():
        add_pin(design, "met1", (box[0][0], box[0][1], box[1][0], box[1][1]), net, side)
    boundary(design, *cell)

    return [ring, design], subckt(name, width_nm, segments, length_nm)


def subckt(name, width_nm, segments, length_nm):
    nets = ["A"] + [f"n{k}" for k in range(1, segments)] + ["B"]
    lines = [f"* {name}: written by giet_lattice.primitives.serpentine", f".subckt {name} A B VSS"]
    for k in range(segments):
        lines.append(f"XR{k + 1} {nets[k]} {nets[k + 1]} VSS {model_name(width_nm)} l={um(length_nm)}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def build(name, build_dir, segments, segment_length, width=0.35):
    designs, text = generate(width, segments, segment_length, name)
    return write(designs, text, build_dir, name)
