import random
from pathlib import Path

import klayout.db as db

NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
POLY_RES = (66, 13)
NSDM = (93, 44)
PSDM = (94, 20)

TAP_WIDTH = 0.29
IMPLANT_ENCLOSURE = 0.125
NWELL_ENCLOSURE = 0.18
GRID = 0.005
DBU = 0.001

# ring hole around one device placed at the origin, in um
HOLE = (-1.0, -1.0, 2.0, 1.5)


def new_layout():
    layout = db.Layout()
    layout.dbu = DBU
    return layout, layout.create_cell("test_top")


def draw(cell, key, region):
    cell.shapes(cell.layout().layer(*key)).insert(region)


def box(left, bottom, right, top):
    return db.Region(db.DBox(left, bottom, right, top).to_itype(DBU))


def grow(region, um):
    return region.sized(round(um / DBU))


def frame(left, bottom, right, top, width):
    return (box(left - width, bottom - width, right + width, top + width)
            - box(left, bottom, right, top))


def draw_mos(cell, pmos, x=0.0, y=0.0):
    # gate (0.425, 0, 0.575, 0.5) from the device origin
    diff = box(x, y, x + 1.0, y + 0.5)
    draw(cell, DIFF, diff)
    draw(cell, POLY, box(x + 0.425, y - 0.13, x + 0.575, y + 0.63))
    draw(cell, PSDM if pmos else NSDM, grow(diff, IMPLANT_ENCLOSURE))
    if pmos:
        draw(cell, NWELL, grow(diff, NWELL_ENCLOSURE))


def mos_cell(layout, name, pmos):
    cell = layout.create_cell(name)
    draw_mos(cell, pmos)
    return cell


def resistor_cell(layout, name):
    # one res_xhigh_po segment, heads included, inside HOLE at the origin
    cell = layout.create_cell(name)
    draw(cell, POLY, box(0.0, -0.6, 0.35, 1.1))
    draw(cell, POLY_RES, box(0.0, -0.2, 0.35, 0.7))
    return cell


def ring_cell(layout, name, kind, hole=HOLE, open_side=False, gap=False, filled_well=False,
              corner_missing=False, crossbar=False, stray=False, implants=None,
              enclosure=IMPLANT_ENCLOSURE):
    cell = layout.create_cell(name)
    left, bottom, right, top = hole
    width = TAP_WIDTH

    # four sides overlapping at the corners
    sides = [
        box(left - width, bottom - width, left, top + width),
        box(right, bottom - width, right + width, top + width),
        box(left - width, bottom - width, right + width, bottom),
        box(left - width, top, right + width, top + width),
    ]
    if open_side:
        sides.pop()
    if gap:
        middle = (left + right) / 2
        sides[-1] = (box(left - width, top, middle, top + width)
                     + box(middle + GRID, top, right + width, top + width))
    if corner_missing:
        # left and top sides meet only at the hole's top left corner
        sides[0] = box(left - width, bottom - width, left, top)
        sides[-1] = box(left, top, right + width, top + width)
    if crossbar:
        # above the device at the origin
        sides.append(box(left, 0.9, right, 0.9 + width))
    if stray:
        sides.append(box(right + 1.0, bottom, right + 1.0 + width, bottom + width))
    for side in sides:
        draw(cell, TAP, side)

    if implants is None:
        implants = (PSDM,) if kind == "p" else (NSDM,)
    for implant in implants:
        draw(cell, implant,
             frame(left + enclosure, bottom + enclosure, right - enclosure, top - enclosure,
                   width + 2 * enclosure))
    if kind == "n" and filled_well:
        draw(cell, NWELL, grow(box(*hole), width + NWELL_ENCLOSURE))
    elif kind == "n":
        draw(cell, NWELL,
             frame(left + NWELL_ENCLOSURE, bottom + NWELL_ENCLOSURE,
                   right - NWELL_ENCLOSURE, top - NWELL_ENCLOSURE,
                   width + 2 * NWELL_ENCLOSURE))
    return cell


def place(parent, child, x=0.0, y=0.0):
    parent.insert(db.DCellInstArray(child.cell_index(), db.DTrans(x, y)))


def save(layout, folder, name):
    path = Path(folder) / f"{name}.gds"
    layout.write(str(path))
    return path


def ringed_devices(folder, name, rings, **ring_options):
    """Draw one device per (ring kind, pmos, device offset) entry, each in its own ring."""
    layout, top = new_layout()
    for index, (kind, pmos, offset) in enumerate(rings):
        ring = ring_cell(layout, f"guardring_{kind}tap_test", kind, **ring_options)
        device = mos_cell(layout, "pmos" if pmos else "nmos", pmos)
        place(top, ring, x=5.0 * index)
        place(top, device, x=5.0 * index + offset[0], y=offset[1])
    return save(layout, folder, name)


def nmos_in_ptap(folder):
    return ringed_devices(folder, "nmos_in_ptap", [("p", False, (0.0, 0.0))])


def nmos_and_pmos(folder):
    return ringed_devices(folder, "nmos_and_pmos",
                          [("p", False, (0.0, 0.0)), ("n", True, (0.0, 0.0))])


def ring_side_removed(folder):
    return ringed_devices(folder, "ring_side_removed", [("p", False, (0.0, 0.0))],
                          open_side=True)


def ring_gap(folder):
    return ringed_devices(folder, "ring_gap", [("p", False, (0.0, 0.0))], gap=True)


def nmos_in_ntap(folder):
    return ringed_devices(folder, "nmos_in_ntap", [("n", False, (0.0, 0.0))])


def nmos_in_filled_ntap(folder):
    return ringed_devices(folder, "nmos_in_filled_ntap", [("n", False, (0.0, 0.0))],
                          filled_well=True)


def resistor_in_ring(folder, name, kind, offset=(0.0, 0.0)):
    layout, top = new_layout()
    place(top, ring_cell(layout, f"guardring_{kind}tap_test", kind))
    place(top, resistor_cell(layout, "resistor"), *offset)
    return save(layout, folder, name)


def resistor_in_ptap(folder):
    return resistor_in_ring(folder, "resistor_in_ptap", "p")


def resistor_in_ntap(folder):
    return resistor_in_ring(folder, "resistor_in_ntap", "n")


def resistor_outside_ring(folder):
    # the ring is drawn, the resistor stands 5 um to its right
    return resistor_in_ring(folder, "resistor_outside_ring", "p", offset=(5.0, 0.0))


def resistor_across_hole_edge(folder):
    # the hole's right edge is at 2.0, the body is 0.35 wide
    return resistor_in_ring(folder, "resistor_across_hole_edge", "p", offset=(1.8, 0.0))


def resistor_past_hole_edge(folder):
    return resistor_in_ring(folder, "resistor_past_hole_edge", "p", offset=(1.655, 0.0))


def resistor_flush_with_hole_edge(folder):
    return resistor_in_ring(folder, "resistor_flush_with_hole_edge", "p", offset=(1.65, 0.0))


def resistor_without_ring(folder):
    layout, top = new_layout()
    place(top, resistor_cell(layout, "resistor"))
    return save(layout, folder, "resistor_without_ring")


def gate_with_implant(folder, name, implant):
    layout, top = new_layout()
    place(top, ring_cell(layout, "guardring_ptap_test", "p"))
    cell = layout.create_cell("bare")
    draw(cell, DIFF, box(0.0, 0.0, 1.0, 0.5))
    draw(cell, POLY, box(0.425, -0.13, 0.575, 0.63))
    if implant:
        draw(cell, NSDM, box(*implant))
    place(top, cell)
    return save(layout, folder, name)


def unimplanted_gate(folder):
    return gate_with_implant(folder, "unimplanted_gate", None)


def gate_implant_short(folder):
    # nsdm stops 5 nm before the gate's right edge
    return gate_with_implant(folder, "gate_implant_short", (-0.125, -0.125, 0.57, 0.625))


def device_half_outside(folder):
    # the gate straddles the left side of the ring
    return ringed_devices(folder, "device_half_outside", [("p", False, (-1.5, 0.0))])


def ntap_in_ptap(folder, name, device_y=0.0, inner_first=False):
    layout, top = new_layout()
    # the order the cells are made in is the order the check meets the rings
    rings = [
        ("guardring_ptap_outer", "p", (-3.0, -3.0, 4.0, 3.5)),
        ("guardring_ntap_inner", "n", HOLE),
    ]
    for ring_name, kind, hole in reversed(rings) if inner_first else rings:
        place(top, ring_cell(layout, ring_name, kind, hole=hole))
    place(top, mos_cell(layout, "nmos", False), y=device_y)
    return save(layout, folder, name)


def nmos_in_ntap_in_ptap(folder):
    return ntap_in_ptap(folder, "nmos_in_ntap_in_ptap")


def nmos_in_ntap_in_ptap_inner_first(folder):
    return ntap_in_ptap(folder, "nmos_in_ntap_in_ptap_inner_first", inner_first=True)


def nmos_across_inner_ring(folder):
    # the gate crosses the outer edge of the n-tap ring's top side
    return ntap_in_ptap(folder, "nmos_across_inner_ring", device_y=1.55)


def pmos_in_ptap(folder):
    return ringed_devices(folder, "pmos_in_ptap", [("p", True, (0.0, 0.0))])


def pmos_without_ring(folder):
    layout, top = new_layout()
    place(top, mos_cell(layout, "pmos", True))
    return save(layout, folder, "pmos_without_ring")


def nmos_in_ring_cell(folder, name, x):
    # the device is drawn in the ring cell itself
    layout, top = new_layout()
    ring = ring_cell(layout, "guardring_ptap_test", "p")
    draw_mos(ring, False, x=x)
    place(top, ring)
    return save(layout, folder, name)


def nmos_in_ring_cell_inside_hole(folder):
    return nmos_in_ring_cell(folder, "nmos_in_ring_cell_inside_hole", 0.0)


def nmos_in_ring_cell_outside_hole(folder):
    return nmos_in_ring_cell(folder, "nmos_in_ring_cell_outside_hole", 20.0)


def nmos_with_extra_implant(folder, name, key, area):
    layout, top = new_layout()
    place(top, ring_cell(layout, "guardring_ptap_test", "p"))
    place(top, mos_cell(layout, "nmos", False))
    draw(top, key, box(*area))
    return save(layout, folder, name)


def gate_under_both_implants(folder):
    return nmos_with_extra_implant(folder, "gate_under_both_implants", PSDM,
                                   (-0.125, -0.125, 1.125, 0.625))


def psdm_abutting_gate(folder):
    # the gate's right edge is at 0.575
    return nmos_with_extra_implant(folder, "psdm_abutting_gate", PSDM,
                                   (0.575, -0.125, 1.125, 0.625))


def psdm_over_gate_edge(folder):
    return nmos_with_extra_implant(folder, "psdm_over_gate_edge", PSDM,
                                   (0.57, -0.125, 1.125, 0.625))


def nsdm_abutting_ptap(folder):
    # the hole's left edge is at -1.0
    return nmos_with_extra_implant(folder, "nsdm_abutting_ptap", NSDM,
                                   (-1.0, -0.125, -0.125, 0.625))


def nsdm_over_ptap_edge(folder):
    return nmos_with_extra_implant(folder, "nsdm_over_ptap_edge", NSDM,
                                   (-1.005, -0.125, -0.125, 0.625))


def ring_crossbar(folder):
    return ringed_devices(folder, "ring_crossbar", [("p", False, (0.0, 0.0))], crossbar=True)


def ring_stray_tap(folder):
    return ringed_devices(folder, "ring_stray_tap", [("p", False, (0.0, 0.0))], stray=True)


def ring_corner_missing(folder):
    return ringed_devices(folder, "ring_corner_missing", [("p", False, (0.0, 0.0))],
                          corner_missing=True)


def ring_under_both_implants(folder):
    return ringed_devices(folder, "ring_under_both_implants", [("p", False, (0.0, 0.0))],
                          implants=(PSDM, NSDM))


def ring_under_no_implant(folder):
    return ringed_devices(folder, "ring_under_no_implant", [("p", False, (0.0, 0.0))],
                          implants=())


def ring_implant_flush(folder):
    return ringed_devices(folder, "ring_implant_flush", [("p", False, (0.0, 0.0))],
                          enclosure=0.0)


def ring_implant_short(folder):
    # the tap stands 5 nm out of its implant on either edge
    return ringed_devices(folder, "ring_implant_short", [("p", False, (0.0, 0.0))],
                          enclosure=-0.005)


def ring_without_tap(folder):
    layout, top = new_layout()
    ring = layout.create_cell("guardring_ptap_test")
    draw(ring, PSDM, frame(-0.875, -0.875, 1.875, 1.375, 0.54))
    place(top, ring)
    place(top, mos_cell(layout, "nmos", False))
    return save(layout, folder, "ring_without_tap")


def no_ring(folder):
    layout, top = new_layout()
    place(top, mos_cell(layout, "nmos", False))
    return save(layout, folder, "no_ring")


def empty(folder):
    layout, top = new_layout()
    draw(top, NSDM, box(0.0, 0.0, 1.0, 1.0))
    return save(layout, folder, "empty")


def two_tops(folder):
    layout, top = new_layout()
    place(top, mos_cell(layout, "nmos", False))
    layout.create_cell("stray_top")
    return save(layout, folder, "two_tops")


def garbled(folder):
    path = Path(folder) / "garbled.gds"
    path.write_bytes(random.Random(130).randbytes(4096))
    return path


def missing(folder):
    return Path(folder) / "missing.gds"


def mim_only(folder):
    layout, top = new_layout()
    draw(top, (70, 20), box(0.0, 0.0, 10.0, 10.0))
    draw(top, (89, 44), box(1.0, 1.0, 9.0, 9.0))
    return save(layout, folder, "mim_only")


def mim_beside_unringed_nmos(folder):
    layout, top = new_layout()
    draw(top, (70, 20), box(0.0, 0.0, 10.0, 10.0))
    draw(top, (89, 44), box(1.0, 1.0, 9.0, 9.0))
    place(top, mos_cell(layout, "nmos", False), x=20.0)
    return save(layout, folder, "mim_beside_unringed_nmos")
