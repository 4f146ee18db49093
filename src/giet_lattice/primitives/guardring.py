"""Closed tap guard ring."""

import laygo2.object as lobj

from ..tech import rules as r
from ..tech.templates import Shapes, mos_shapes, stack
from .common import add_pin, add_rect, add_shapes, new_design, to_nm, um, write

KINDS = {"ptap": ("psdm", "VSS"), "ntap": ("nsdm", "VDD")}
MIN_WIDTH = r.LICON + 2 * r.LICON_DIFF_ENCLOSE_DIR
MIN_CLEARANCE = 400   # device core to the ring's hole


def ring_shapes(kind, inner, width=290, netname=None):
    """Tap ring around the inner box (x0, y0, x1, y1) in nm, contacted all round.

    li1 runs over the contacts the whole way round; one met1 pad on the left
    side carries the ring's port.
    """
    if kind not in KINDS:
        raise ValueError(f"kind must be 'ptap' or 'ntap', not {kind!r}")
    if width < MIN_WIDTH or width % (2 * r.GRID):
        raise ValueError(f"width {width} nm must be a multiple of {2 * r.GRID} nm "
                         f"and at least {MIN_WIDTH} nm")
    x0, y0, x1, y1 = inner
    if x1 - x0 < 2 * r.LICON or y1 - y0 < 2 * r.LICON + 400:
        raise ValueError(f"inner box {inner} is too small for a ring")
    implant, default_net = KINDS[kind]
    net = netname or default_net
    shapes = Shapes()
    e = r.IMPLANT_ENCLOSE
    half = width // 2

    sides = [
        (x0 - width, y0 - width, x1 + width, y0),
        (x0 - width, y1, x1 + width, y1 + width),
        (x0 - width, y0, x0, y1),
        (x1, y0, x1 + width, y1),
    ]
    for sx0, sy0, sx1, sy1 in sides:
        shapes.add("tap", sx0, sy0, sx1, sy1)
    for sx0, sy0, sx1, sy1 in sides[:2]:
        shapes.add(implant, sx0 - e, sy0 - e, sx1 + e, sy1 + e)
    for sx0, sy0, sx1, sy1 in sides[2:]:
        shapes.add(implant, sx0 - e, sy0, sx1 + e, sy1)
    if kind == "ntap":
        grow = r.NWELL_ENCLOSE_NTAP
        shapes.add("nwell", x0 - width - grow, y0 - width - grow, x1 + width + grow, y1 + width + grow)

    # contacts and li1 along the centre line
    c = r.LICON // 2
    li_x0 = x0 - half - c
    li_x1 = x1 + half + c
    for y in (y0 - half, y1 + half):
        shapes.add("li1", li_x0, y - c, li_x1, y + c)
        for x in stack(li_x1 - li_x0, r.LICON, r.LICON_SPACE, r.LI_ENCLOSE_DIR):
            shapes.add("licon1", li_x0 + x, y - c, li_x0 + x + r.LICON, y + c)
    for x in (x0 - half, x1 + half):
        shapes.add("li1", x - c, y0 - half, x + c, y1 + half)
        for y in stack(y1 - y0, r.LICON, r.LICON_SPACE, r.LICON_TAP_ENCLOSE_DIR):
            shapes.add("licon1", x - c, y0 + y, x + c, y0 + y + r.LICON)

    # port pad
    middle = r.snap((y0 + y1) // 2)
    xc = x0 - half
    shapes.add("mcon", xc - c, middle - c, xc + c, middle + c)
    pad = shapes.add("met1", xc - 115, middle - 200, xc + 115, middle + 200)
    shapes.pin(net, "met1", pad, net)
    return shapes


def ring_design(name, kind, inner, width=290, netname=None):
    """The ring as its own cell; the level above labels its port."""
    if not name.startswith("guardring"):
        raise ValueError(f"ring cell {name!r} must be named guardring*")
    design = new_design(name)
    shapes = ring_shapes(kind, inner, width, netname)
    pins = shapes.pins
    shapes.pins = {}
    add_shapes(design, shapes, "ring")
    (_, pad, net), = pins.values()
    return design, pad, net


def build(name, build_dir, kind, inner_width, inner_height, width=0.29):
    """A ring cell for sign-off: the ring around one minimum device whose body it ties.

    The device gives LVS something to hold and shows that the ring is the
    body's net. Its drain, gate and source are ports D, G and S.
    """
    if kind not in KINDS:
        raise ValueError(f"kind must be 'ptap' or 'ntap', not {kind!r}")
    hole = (0, 0, to_nm("inner_width", inner_width), to_nm("inner_height", inner_height))
    device_kind = "n" if kind == "ptap" else "p"
    device = mos_shapes(device_kind, r.MOS_MIN_W, r.MOS_MIN_L, 1)
    core = device.bbox(["diff", "poly", "licon1", "li1", "npc"])
    need = (core[1][0] - core[0][0] + 2 * MIN_CLEARANCE, core[1][1] - core[0][1] + 2 * MIN_CLEARANCE)
    if hole[2] < need[0]:
        raise ValueError(f"inner_width {inner_width} um does not hold the device ({need[0] / 1000} um needed)")
    if hole[3] < need[1]:
        raise ValueError(f"inner_height {inner_height} um does not hold the device ({need[1] / 1000} um needed)")

    ring, pad, net = ring_design("guardring_" + name.split("_", 1)[1], kind, hole, to_nm("width", width))
    design = new_design(name)
    design.append(lobj.Instance(libname="giet_lattice", cellname=ring.name, name="XRING",
                                xy=[0, 0], transform="R0"))
    offset_x = r.snap((hole[2] - (core[1][0] - core[0][0])) // 2) - core[0][0]
    offset_y = r.snap((hole[3] - (core[1][1] - core[0][1])) // 2) - core[0][1]
    for layer, box in device.rects:
        add_rect(design, layer, (box[0][0] + offset_x, box[0][1] + offset_y,
                                 box[1][0] + offset_x, box[1][1] + offset_y))
    for key, port in (("SD0", "D"), ("G", "G"), ("SD1", "S")):
        layer, box, _ = device.pins[key]
        add_pin(design, layer, (box[0][0] + offset_x, box[0][1] + offset_y,
                                box[1][0] + offset_x, box[1][1] + offset_y), port)
    add_pin(design, "met1", (pad[0][0], pad[0][1], pad[1][0], pad[1][1]), net)

    model = "sky130_fd_pr__nfet_01v8" if device_kind == "n" else "sky130_fd_pr__pfet_01v8"
    subckt = (f"* {name}: written by giet_lattice.primitives.guardring\n"
              f".subckt {name} D G S {net}\n"
              f"XM0 D G S {net} {model} w={um(r.MOS_MIN_W)} l={um(r.MOS_MIN_L)}\n.ends\n")
    return write([ring, design], subckt, build_dir, name)
