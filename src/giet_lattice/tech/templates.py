"""laygo2 templates of SKY130 devices and contacts.

Every template is a laygo2 UserDefinedTemplate whose instances are
VirtualInstances of plain rectangles, so a design flattens to the kit's
layers on export. Coordinates are integer nanometres.
"""

import numpy as np
from laygo2.object.physical import Pin, Rect, VirtualInstance
from laygo2.object.template import UserDefinedTemplate

from . import rules as r

SD_MIN = 290  # shortest source or drain between gates: a contact and licon.11 on each side
GATE_CLEARANCE = 335  # diffusion top to the gate contact centre: poly bar 200 above, half the contact with its enclosure


class Shapes:
    """Rectangles gathered by layer, with named pins."""

    def __init__(self):
        self.rects = []
        self.pins = {}

    def add(self, layer, x0, y0, x1, y1):
        box = [[min(x0, x1), min(y0, y1)], [max(x0, x1), max(y0, y1)]]
        for value in (x0, y0, x1, y1):
            if value % r.GRID:
                raise ValueError(f"{layer} edge {value} nm is off the {r.GRID} nm grid")
        self.rects.append((layer, box))
        return box

    def pin(self, name, layer, box, netname=None):
        self.pins[name] = (layer, box, netname or name)

    def bbox(self, layers=None):
        boxes = [box for layer, box in self.rects if layers is None or layer in layers]
        xs = [p[0] for box in boxes for p in box]
        ys = [p[1] for box in boxes for p in box]
        return [[min(xs), min(ys)], [max(xs), max(ys)]]


def stack(length, size, space, enclose):
    """Offsets of as many cuts as fit in a length with the given end enclosure."""
    room = length - 2 * enclose
    count = (room + space) // (size + space)
    if count < 1:
        return []
    extent = count * size + (count - 1) * space
    start = enclose + r.snap((room - extent) // 2)
    return [start + k * (size + space) for k in range(count)]


# rows drawn by the pair and mirror generators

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
        if key is not None:
            shapes.pin(key, "met2", box, net)


def column_span(width):
    """Contact rows and the met1 column's extent of a source or drain column."""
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


def flipped(shapes):
    """The shapes mirrored about y = 0."""
    image = Shapes()
    image.rects = [(layer, [[x0, -y1], [x1, -y0]]) for layer, [[x0, y0], [x1, y1]] in shapes.rects]
    image.pins = {key: (layer, [[x0, -y1], [x1, -y0]], net) for key, (layer, [[x0, y0], [x1, y1]], net)
                  in shapes.pins.items()}
    return image


def check_mos(kind, w, l, nf):
    if kind not in ("n", "p"):
        raise ValueError(f"kind must be 'n' or 'p', not {kind!r}")
    if not isinstance(nf, int) or nf < 1:
        raise ValueError(f"nf (fingers) must be a whole number of at least 1, not {nf!r}")
    if w < r.MOS_MIN_W:
        raise ValueError(f"w {w} nm is below the kit's minimum of {r.MOS_MIN_W} nm")
    if l < r.MOS_MIN_L:
        raise ValueError(f"l {l} nm is below the kit's minimum of {r.MOS_MIN_L} nm")
    for name, value in (("w", w), ("l", l)):
        if value % r.GRID:
            raise ValueError(f"{name} {value} nm is off the {r.GRID} nm grid")


def finger_pitch(l):
    """Gate pitch of a device of length l: the least multiple of the track pitch that leaves SD_MIN between gates."""
    return -(-(l + SD_MIN) // r.PLACEMENT_PITCH) * r.PLACEMENT_PITCH


def gate_track(w):
    """Height of the gate contact's centre above the diffusion's bottom, on a met2 track."""
    return -(-(w + GATE_CLEARANCE) // r.MET2_PITCH) * r.MET2_PITCH


def mos_shapes(kind, w, l, nf):
    """One nfet_01v8 or pfet_01v8 of nf fingers, each w by l.

    Source and drain column k is centred on x = k finger_pitch(l) and the
    diffusion's bottom is at y = 0, so every column is on a met1 track once
    the device sits on the placement grid. The gates join in a poly bar
    above the diffusion, contacted one track left of column 0 up to a met2
    pad on a met2 track.
    """
    check_mos(kind, w, l, nf)
    if l % (2 * r.GRID):
        raise ValueError(f"l {l} nm must be a multiple of {2 * r.GRID} nm")
    shapes = Shapes()
    pitch = finger_pitch(l)
    sd = pitch - l
    x_left = -sd // 2
    x_right = nf * pitch + sd // 2

    shapes.add("diff", x_left, 0, x_right, w)
    implant = "nsdm" if kind == "n" else "psdm"
    shapes.add(implant, x_left - r.IMPLANT_ENCLOSE, -r.IMPLANT_ENCLOSE,
               x_right + r.IMPLANT_ENCLOSE, w + r.IMPLANT_ENCLOSE)
    if kind == "p":
        need = -(-(r.NWELL_WIDTH - w) // 2)
        grow_y = max(r.NWELL_ENCLOSE_PDIFF, -(-need // r.GRID) * r.GRID)
        shapes.add("nwell", x_left - r.NWELL_ENCLOSE_PDIFF, -grow_y,
                   x_right + r.NWELL_ENCLOSE_PDIFF, w + grow_y)

    # gates and bar
    center_x = -r.MET1_PITCH
    center_y = gate_track(w)
    half = r.LICON // 2
    licon_x0, licon_y0 = center_x - half, center_y - half
    bar_y0 = licon_y0 - r.LICON_POLY_ENCLOSE
    bar_y1 = licon_y0 + r.LICON + r.LICON_POLY_ENCLOSE
    for finger in range(nf):
        x0 = x_left + sd + finger * pitch
        shapes.add("poly", x0, -r.POLY_ENDCAP, x0 + l, bar_y0)
    shapes.add("poly", licon_x0 - r.LICON_POLY_ENCLOSE_DIR, bar_y0, x_left + sd + (nf - 1) * pitch + l, bar_y1)

    # gate contact up to met2
    shapes.add("licon1", licon_x0, licon_y0, licon_x0 + r.LICON, licon_y0 + r.LICON)
    shapes.add("npc", licon_x0 - r.NPC_ENCLOSE, licon_y0 - r.NPC_ENCLOSE,
               licon_x0 + r.LICON + r.NPC_ENCLOSE, licon_y0 + r.LICON + r.NPC_ENCLOSE)
    shapes.add("li1", licon_x0, licon_y0 - 85, licon_x0 + r.LICON, licon_y0 + r.LICON + 85)
    shapes.add("mcon", licon_x0, licon_y0, licon_x0 + r.MCON, licon_y0 + r.MCON)
    pad = [center_x - 160, center_y - 145, center_x + 160, center_y + 145]
    shapes.add("met1", *pad)
    shapes.add("via", center_x - 75, center_y - 75, center_x + 75, center_y + 75)
    gate_pad = shapes.add("met2", *pad)
    shapes.pin("G", "met2", gate_pad)

    # source and drain columns
    licons = stack(w, r.LICON, r.LICON_SPACE, r.LICON_DIFF_ENCLOSE_DIR)
    if not licons:
        raise ValueError(f"w {w} nm holds no diffusion contact")
    low = licons[0]
    high = licons[-1] + r.LICON
    mcons = [low + y for y in stack(high - low, r.MCON, r.MCON_SPACE, 0)]
    column_y0 = mcons[0] - r.MET1_ENCLOSE_MCON_DIR
    column_y1 = mcons[-1] + r.MCON + r.MET1_ENCLOSE_MCON_DIR
    short = -(-r.MET1_AREA // r.MET1_TRACK) - (column_y1 - column_y0)
    if short > 0:
        grow = -(-short // (2 * r.GRID)) * r.GRID
        column_y0 -= grow
        column_y1 += grow
    for column in range(nf + 1):
        center = column * pitch
        x0 = center - r.LICON // 2
        for y in licons:
            shapes.add("licon1", x0, y, x0 + r.LICON, y + r.LICON)
        shapes.add("li1", x0, low - 85, x0 + r.LICON, high + 85)
        for y in mcons:
            shapes.add("mcon", x0, y, x0 + r.MCON, y + r.MCON)
        column_box = shapes.add("met1", center - r.MET1_TRACK // 2, column_y0,
                                center + r.MET1_TRACK // 2, column_y1)
        shapes.pin(f"SD{column}", "met1", column_box)
    return shapes


def tap_shapes(kind, length, width=290, netname=None):
    """A horizontal contacted tap strip, ptap or ntap, from the origin."""
    if kind not in ("ptap", "ntap"):
        raise ValueError(f"kind must be 'ptap' or 'ntap', not {kind!r}")
    if width < r.LICON + 2 * r.LICON_DIFF_ENCLOSE_DIR:
        raise ValueError(f"tap width {width} nm is below {r.LICON + 2 * r.LICON_DIFF_ENCLOSE_DIR} nm")
    shapes = Shapes()
    shapes.add("tap", 0, 0, length, width)
    implant = "psdm" if kind == "ptap" else "nsdm"
    e = r.IMPLANT_ENCLOSE
    shapes.add(implant, -e, -e, length + e, width + e)
    if kind == "ntap":
        shapes.add("nwell", -r.NWELL_ENCLOSE_NTAP, -r.NWELL_ENCLOSE_NTAP,
                   length + r.NWELL_ENCLOSE_NTAP, width + r.NWELL_ENCLOSE_NTAP)
    y0 = (width - r.LICON) // 2
    for x in stack(length, r.LICON, r.LICON_SPACE, r.LICON_TAP_ENCLOSE_DIR):
        shapes.add("licon1", x, y0, x + r.LICON, y0 + r.LICON)
    strip = shapes.add("li1", 0, y0, length, y0 + r.LICON)
    shapes.pin("T", "li1", strip, netname)
    return shapes


def via1_shapes(cuts=1, along="x"):
    """via with its met1 and met2 landings, centred on the origin; cuts in a row along x or y."""
    return _via_shapes("via", "met1", "met2", r.VIA, r.VIA_SPACE,
                       (r.MET1_ENCLOSE_VIA, r.MET1_ENCLOSE_VIA_DIR),
                       (r.MET2_ENCLOSE_VIA_DIR, r.MET2_ENCLOSE_VIA), cuts, along)


def via3_shapes(cuts=1, along="y"):
    """via3 with its met3 and met4 landings, centred on the origin."""
    return _via_shapes("via3", "met3", "met4", r.VIA3, r.VIA3_SPACE,
                       (r.MET3_ENCLOSE_VIA3_DIR, r.MET3_ENCLOSE_VIA3_DIR),
                       (r.MET4_ENCLOSE_VIA3, r.MET4_ENCLOSE_VIA3), cuts, along)


def _via_shapes(cut, lower, upper, size, space, lower_enclose, upper_enclose, cuts, along):
    if not isinstance(cuts, int) or isinstance(cuts, bool) or cuts < 1:
        raise ValueError(f"cuts must be a whole number of at least 1, not {cuts!r}")
    if along not in ("x", "y"):
        raise ValueError(f"along must be 'x' or 'y', not {along!r}")
    shapes = Shapes()
    length = cuts * size + (cuts - 1) * space
    half_length, half = length // 2, size // 2
    for k in range(cuts):
        offset = -half_length + k * (size + space)
        if along == "x":
            shapes.add(cut, offset, -half, offset + size, half)
        else:
            shapes.add(cut, -half, offset, half, offset + size)
    for layer, (enclose_x, enclose_y) in ((lower, lower_enclose), (upper, upper_enclose)):
        if along == "x":
            shapes.add(layer, -half_length - enclose_x, -half - enclose_y, half_length + enclose_x, half + enclose_y)
        else:
            shapes.add(layer, -half - enclose_x, -half_length - enclose_y, half + enclose_x, half_length + enclose_y)
    return shapes


def mcon_shapes():
    """mcon with its li1 and met1 landings, centred on the origin."""
    shapes = Shapes()
    half = r.MCON // 2
    shapes.add("mcon", -half, -half, half, half)
    shapes.add("li1", -half, -half - 85, half, half + 85)
    shapes.add("met1", -half - r.MET1_ENCLOSE_MCON, -half - r.MET1_ENCLOSE_MCON_DIR,
               half + r.MET1_ENCLOSE_MCON, half + r.MET1_ENCLOSE_MCON_DIR)
    return shapes


def template(name, build):
    """A laygo2 template of a Shapes builder; a layer may be a (layer, purpose) pair, as a resistor marker is."""
    def layer_of(key):
        return list(key) if isinstance(key, tuple) else [key, "drawing"]

    def bbox_func(params):
        return np.array(build(**(params or {})).bbox())

    def pins_func(params):
        shapes = build(**(params or {}))
        return {key: Pin(xy=box, layer=[layer, "pin"], netname=net, name=key)
                for key, (layer, box, net) in shapes.pins.items()}

    def generate_func(name=None, shape=None, pitch=None, transform="R0", params=None):
        shapes = build(**(params or {}))
        elements = {f"{'_'.join(layer_of(key))}_{k}": Rect(xy=box, layer=layer_of(key))
                    for k, (key, box) in enumerate(shapes.rects)}
        pins = {key: Pin(xy=box, layer=[layer, "pin"], netname=net, name=key)
                for key, (layer, box, net) in shapes.pins.items()}
        return VirtualInstance(name=name, libname="giet_lattice", cellname=template_name,
                               xy=np.array([0, 0]), native_elements=elements, shape=shape,
                               pitch=pitch, transform=transform, params=params, pins=pins,
                               unit_size=np.array(shapes.bbox())[1] - np.array(shapes.bbox())[0])

    template_name = name
    return UserDefinedTemplate(bbox_func=bbox_func, pins_func=pins_func,
                               generate_func=generate_func, name=name)


def load_templates():
    return {
        "nmos": template("nmos", lambda **p: mos_shapes("n", **p)),
        "pmos": template("pmos", lambda **p: mos_shapes("p", **p)),
        "ptap": template("ptap", lambda **p: tap_shapes("ptap", **p)),
        "ntap": template("ntap", lambda **p: tap_shapes("ntap", **p)),
        "via1": template("via1", via1_shapes),
        "via1_2x": template("via1_2x", lambda: via1_shapes(2, "x")),
        "via1_2y": template("via1_2y", lambda: via1_shapes(2, "y")),
        "via3": template("via3", lambda: via3_shapes(1)),
        "via3_2x": template("via3_2x", lambda: via3_shapes(2, "x")),
        "via3_2y": template("via3_2y", lambda: via3_shapes(2, "y")),
        "mcon": template("mcon", mcon_shapes),
    }
