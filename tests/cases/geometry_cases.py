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


def mos_cell(layout, name, pmos):
    cell = layout.create_cell(name)
    diff = box(0.0, 0.0, 1.0, 0.5)
    draw(cell, DIFF, diff)
    draw(cell, POLY, box(0.425, -0.13, 0.575, 0.63))
    draw(cell, PSDM if pmos else NSDM, grow(diff, IMPLANT_ENCLOSURE))
    if pmos:
        draw(cell, NWELL, grow(diff, NWELL_ENCLOSURE))
    return cell


def resistor_cell(layout, name):
    # one res_xhigh_po segment, heads included, inside HOLE at the origin
    cell = layout.create_cell(name)
    draw(cell, POLY, box(0.0, -0.6, 0.35, 1.1))
    draw(cell, POLY_RES, box(0.0, -0.2, 0.35, 0.7))
    return cell


def ring_cell(layout, name, kind, hole=HOLE, open_side=False, gap=False, filled_well=False):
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
    for side in sides:
        draw(cell, TAP, side)

    draw(cell, PSDM if kind == "p" else NSDM,
         frame(left + IMPLANT_ENCLOSURE, bottom + IMPLANT_ENCLOSURE,
               right - IMPLANT_ENCLOSURE, top - IMPLANT_ENCLOSURE,
               width + 2 * IMPLANT_ENCLOSURE))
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


def resistor_without_ring(folder):
    layout, top = new_layout()
    place(top, resistor_cell(layout, "resistor"))
    return save(layout, folder, "resistor_without_ring")


def unimplanted_gate(folder):
    layout, top = new_layout()
    place(top, ring_cell(layout, "guardring_ptap_test", "p"))
    cell = layout.create_cell("bare")
    draw(cell, DIFF, box(0.0, 0.0, 1.0, 0.5))
    draw(cell, POLY, box(0.425, -0.13, 0.575, 0.63))
    place(top, cell)
    return save(layout, folder, "unimplanted_gate")


def device_half_outside(folder):
    # the gate straddles the left side of the ring
    return ringed_devices(folder, "device_half_outside", [("p", False, (-1.5, 0.0))])


def nmos_in_ntap_in_ptap(folder):
    layout, top = new_layout()
    place(top, ring_cell(layout, "guardring_ptap_outer", "p", hole=(-3.0, -3.0, 4.0, 3.5)))
    place(top, ring_cell(layout, "guardring_ntap_inner", "n"))
    place(top, mos_cell(layout, "nmos", False))
    return save(layout, folder, "nmos_in_ntap_in_ptap")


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
