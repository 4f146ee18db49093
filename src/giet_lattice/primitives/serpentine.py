"""res_xhigh_po serpentine: straight segments in series, joined at their contacted heads."""

import laygo2.object as lobj

from ..tech import rules as r
from .common import add_pin, add_rect, new_design, to_nm, um, write
from .guardring import ring_design

# 0.48 um between segments as in the kit's own resistor arrays, although both decks accept 0.21 um
SEGMENT_SPACE = 480
RING_WIDTH = 290
RING_CLEARANCE = 500                                # poly.9 asks 480
HEAD = r.POLY_RES_HEAD - r.POLY_RES_HEAD_OVERLAP   # poly drawn past the marker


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


def generate(width, segments, segment_length, name=None):
    """Designs (ring first, then the top cell) and the SPICE subcircuit."""
    width_nm, segments, length_nm = check(width, segments, segment_length)
    name = name or cell_name(width, segments, segment_length)
    design = new_design(name)
    pitch = width_nm + SEGMENT_SPACE
    span = segments * pitch - SEGMENT_SPACE

    # head contact from the marker's edge outwards, li 80 nm past both of its ends
    head_li = {
        "bottom": (-HEAD, r.LI_ENCLOSE_DIR),
        "top": (length_nm - r.LI_ENCLOSE_DIR, length_nm + HEAD),
    }
    cuts = {
        "bottom": (-r.POLY_RES_CONTACT_LENGTH, 0),
        "top": (length_nm, length_nm + r.POLY_RES_CONTACT_LENGTH),
    }

    # segments
    for k in range(segments):
        x0 = k * pitch
        add_rect(design, "poly", (x0, -HEAD, x0 + width_nm, length_nm + HEAD))
        design.append(lobj.Rect(xy=[[x0, 0], [x0 + width_nm, length_nm]], layer=["poly", "res"],
                                name=f"marker_{k}"))
        for side in ("bottom", "top"):
            y0, y1 = cuts[side]
            for offset in slots(width_nm):
                add_rect(design, "licon1", (x0 + offset, y0, x0 + offset + r.POLY_RES_CONTACT, y1))
            y0, y1 = head_li[side]
            add_rect(design, "li1", (x0, y0, x0 + width_nm, y1))

    # straps between joined heads
    (a_side, b_side), joins = ends(segments)
    for k, side in joins:
        y0, y1 = head_li[side]
        add_rect(design, "li1", (k * pitch, y0, (k + 1) * pitch + width_nm, y1))

    # implants and markers over the whole array
    core = (0, -HEAD, span, length_nm + HEAD)
    add_rect(design, "npc", _grow(core, r.NPC_ENCLOSE))
    urpm = _grow(core, r.URPM_ENCLOSE_POLY)
    short = r.URPM_WIDTH - (urpm[2] - urpm[0])
    if short > 0:
        grow = -(-short // (2 * r.GRID)) * r.GRID
        urpm = (urpm[0] - grow, urpm[1], urpm[2] + grow, urpm[3])
    add_rect(design, "urpm", urpm)

    # p-tap ring, with one psdm over the hole that merges with the ring's own
    hole = _grow(core, RING_CLEARANCE)
    hole = (min(hole[0], urpm[0]), hole[1], max(hole[2], urpm[2]), hole[3])
    add_rect(design, "psdm", _grow(hole, r.IMPLANT_ENCLOSE))
    ring, pad, net = ring_design(f"guardring_ptap_{name}", "ptap", hole, RING_WIDTH, "VSS")
    design.append(lobj.Instance(libname="giet_lattice", cellname=ring.name, name="XRING",
                                xy=[0, 0], transform="R0"))
    add_pin(design, "met1", (pad[0][0], pad[0][1], pad[1][0], pad[1][1]), net)

    # ports on met1 over the two free heads
    for port, segment, side in (("A", 0, a_side), ("B", segments - 1, b_side)):
        x0 = segment * pitch
        center = x0 + width_nm // 2
        y0, y1 = head_li[side]
        mcon_x = center - r.MCON // 2
        top = y0 + r.LI_ENCLOSE_DIR
        count = (y1 - y0 - 2 * r.LI_ENCLOSE_DIR + r.MCON_SPACE) // (r.MCON + r.MCON_SPACE)
        for index in range(count):
            y = top + index * (r.MCON + r.MCON_SPACE)
            add_rect(design, "mcon", (mcon_x, y, mcon_x + r.MCON, y + r.MCON))
        last = top + (count - 1) * (r.MCON + r.MCON_SPACE) + r.MCON
        half = r.MCON // 2 + r.MET1_ENCLOSE_MCON_DIR
        pad_box = (center - half, top - r.MET1_ENCLOSE_MCON_DIR, center + half, last + r.MET1_ENCLOSE_MCON_DIR)
        add_rect(design, "met1", pad_box)
        add_pin(design, "met1", pad_box, port)

    return [ring, design], subckt(name, width_nm, segments, length_nm)


def _grow(box, margin):
    return (box[0] - margin, box[1] - margin, box[2] + margin, box[3] + margin)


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
