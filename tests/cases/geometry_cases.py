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


# centroid cases, drawn in nm on a 1 nm grid
LICON = (66, 44)
LI1 = (67, 20)
LI1_LABEL = (67, 5)
MCON = (67, 44)
MET1 = (68, 20)
MET1_LABEL = (68, 5)
MET1_PIN = (68, 16)

FINGER_L = 150
DIFF_TOP = 1000
ENDCAP = 130
SD = 500
UPPER_BAR = (1500, 1800)    # bars above the diffusion
LOWER_BAR = (-800, -500)    # and below it
RAIL_BAR = (-1600, -1300)   # dummy gates, below the lower bar


def nm_box(left, bottom, right, top):
    return db.Region(db.Box(left, bottom, right, top))


def label(cell, key, text, x, y):
    cell.shapes(cell.layout().layer(*key)).insert(db.Text(text, db.Trans(db.Vector(x, y))))


def contact(core, top, text, x, bar, on_met1=False, label_shift=0):
    """A licon on a poly bar or diffusion at x, li1 over it, and a label on li1, met1 or a met1 pin."""
    y = (bar[0] + bar[1]) // 2
    draw(core, LICON, nm_box(x, y - 85, x + 170, y + 85))
    draw(core, LI1, nm_box(x, y - 170, x + 170, y + 170))
    if text is None:
        return
    if on_met1:
        draw(core, MCON, nm_box(x, y - 85, x + 170, y + 85))
        draw(core, MET1, nm_box(x - 60, y - 200, x + 230, y + 200))
        draw(top, MET1_PIN, nm_box(x - 60, y - 200, x + 230, y + 200))
        label(top, MET1_PIN if on_met1 == "pin" else MET1_LABEL, text, x + 85 + label_shift, y)
    else:
        label(top, LI1_LABEL, text, x + 85 + label_shift, y)


def bar(core, xs, span):
    draw(core, POLY, nm_box(min(xs), span[0], max(xs), span[1]))


def ringed(layout, top, left, right):
    """A p-tap ring around the core, in um."""
    hole = (left / 1000 - 1.0, RAIL_BAR[0] / 1000 - 0.6, right / 1000 + 1.0, UPPER_BAR[1] / 1000 + 0.6)
    place(top, ring_cell(layout, "guardring_ptap_test", "p", hole=hole))


def pair_fingers(order, shifts=None, pitch=1000):
    """Fingers (side, left edge, length) of an order such as DABBAD, finger k moved by shifts[k] nm."""
    shifts = shifts or {}
    return [(side, k * pitch + shifts.get(k, 0), FINGER_L) for k, side in enumerate(order)]


def pair(folder, name, fingers, top_name="ccpair_test", labels=None, g1_shift=0):
    """An NMOS pair on one diffusion in a p-tap ring.

    Side A (G1) gates run up to a poly bar above the diffusion, side B (G2) gates down to one below it,
    and dummies (D) further down to a rail bar; N marks a gate joined to nothing and X one joined to both
    side bars. labels maps each bar to its label text, None for none.
    """
    labels = {"A": "G1", "B": "G2", "D": "VSS", **(labels or {})}
    layout = db.Layout()
    layout.dbu = DBU
    top = layout.create_cell(top_name)
    core = layout.create_cell("pair_core")

    lefts = [x for _, x, _ in fingers]
    rights = [x + length for _, x, length in fingers]
    diff = nm_box(min(lefts) - SD, 0, max(rights) + SD, DIFF_TOP)
    draw(core, DIFF, diff)
    draw(core, NSDM, diff.sized(125))

    reach = {"A": (-ENDCAP, UPPER_BAR[1]), "B": (LOWER_BAR[0], DIFF_TOP + ENDCAP),
             "D": (RAIL_BAR[0], DIFF_TOP + ENDCAP), "N": (-ENDCAP, DIFF_TOP + ENDCAP),
             "X": (LOWER_BAR[0], UPPER_BAR[1])}
    spans = {}
    for side, x, length in fingers:
        bottom, height = reach[side]
        draw(core, POLY, nm_box(x, bottom, x + length, height))
        for joined in {"X": "AB"}.get(side, side):
            spans.setdefault(joined, []).extend([x, x + length])

    for side, span, on_met1 in (("A", UPPER_BAR, False), ("B", LOWER_BAR, "pin"), ("D", RAIL_BAR, False)):
        if side in spans:
            bar(core, spans[side], span)
            shift = g1_shift if side == "A" else 0
            contact(core, top, labels[side], min(spans[side]), span, on_met1, shift)
    place(top, core)
    ringed(layout, top, min(lefts) - SD, max(rights) + SD)
    return save(layout, folder, name)


def pair_centred(folder):
    return pair(folder, "pair_centred", pair_fingers("DABBAD"))


def pair_finger_off(folder, nm):
    # finger 4 is side A's right finger, so A's centroid moves by nm / 2
    return pair(folder, f"pair_finger_{nm}nm_off", pair_fingers("DABBAD", {4: nm}))


def pair_a_left_of_b(folder):
    return pair(folder, "pair_a_left_of_b", pair_fingers("DAABBD"))


def pair_b_left_of_a(folder):
    return pair(folder, "pair_b_left_of_a", pair_fingers("DBBAAD"))


def pair_without_labels(folder):
    return pair(folder, "pair_without_labels", pair_fingers("DABBAD"), labels={"A": None, "B": None})


def pair_without_g2(folder):
    return pair(folder, "pair_without_g2", pair_fingers("DABBAD"), labels={"B": None})


def pair_labels_on_other_cell(folder):
    # not named as a pair, but labelled as one
    return pair(folder, "pair_labels_on_other_cell", pair_fingers("DAABBD"), top_name="amp_test")


def unlabelled_cell_off_centre(folder):
    return pair(folder, "unlabelled_cell_off_centre", pair_fingers("DAABBD"), top_name="amp_test",
                labels={"A": None, "B": None})


def pair_unconnected_gate(folder):
    return pair(folder, "pair_unconnected_gate", pair_fingers("DABNBAD"))


def pair_gate_on_both_sides(folder):
    return pair(folder, "pair_gate_on_both_sides", pair_fingers("DABXBAD"))


def pair_dummies_on_one_end(folder):
    return pair(folder, "pair_dummies_on_one_end", pair_fingers("DDDABBA"))


def pair_dummies_on_source(folder):
    return pair(folder, "pair_dummies_on_source", pair_fingers("DABBAD"), labels={"D": "S"})


def pair_dummies_on_drain(folder):
    return pair(folder, "pair_dummies_on_drain", pair_fingers("DABBAD"), labels={"D": "D1"})


def pair_area_weighted(folder):
    # A: 150 nm at 0 and 300 nm at 2925 nm; B: 150 nm at 1500 and 2500 nm. Weighted, both centroids
    # are at 2075 nm; unweighted, A's would be at 1575 nm.
    fingers = [("A", 0, 150), ("B", 1500, 150), ("B", 2500, 150), ("A", 2925, 300)]
    return pair(folder, "pair_area_weighted", fingers)


def pair_label_off_metal(folder):
    # G1's label stands 1 um left of its li1
    return pair(folder, "pair_label_off_metal", pair_fingers("DABBAD"), g1_shift=-1000)


def mirror(folder, name, devices, cascode=False, top_name="mirror_test", shifts=None,
           cascode_shifts=None, pitch=2000):
    """An NMOS mirror, one diffusion a device, in a p-tap ring.

    devices lists each device's drain label from left to right: IN, OUTk, None for no label, a list for
    several labels, or D for a dummy (gate on a rail bar, source and drain labelled VSS). Main gates run
    up to a bar labelled IN; a cascode device sits between the main device and the drain, its gate run
    down to a bar labelled VCAS.
    """
    shifts, cascode_shifts = shifts or {}, cascode_shifts or {}
    layout = db.Layout()
    layout.dbu = DBU
    top = layout.create_cell(top_name)
    core = layout.create_cell("mirror_core")

    mains, cascodes, dummies = [], [], []
    for k, drain in enumerate(devices):
        x = k * pitch
        gates = [x + SD + shifts.get(k, 0)]
        if cascode and drain != "D":
            gates.append(x + 2 * SD + FINGER_L + cascode_shifts.get(k, 0))
        right = x + SD * (len(gates) + 1) + FINGER_L * len(gates)
        diff = nm_box(x, 0, right, DIFF_TOP)
        draw(core, DIFF, diff)
        draw(core, NSDM, diff.sized(125))

        # main and dummy gates up or down, cascode gates down
        if drain == "D":
            draw(core, POLY, nm_box(gates[0], RAIL_BAR[0], gates[0] + FINGER_L, DIFF_TOP + ENDCAP))
            dummies += [gates[0], gates[0] + FINGER_L]
        else:
            draw(core, POLY, nm_box(gates[0], -ENDCAP, gates[0] + FINGER_L, UPPER_BAR[1]))
            mains += [gates[0], gates[0] + FINGER_L]
        if len(gates) == 2:
            draw(core, POLY, nm_box(gates[1], LOWER_BAR[0], gates[1] + FINGER_L, DIFF_TOP + ENDCAP))
            cascodes += [gates[1], gates[1] + FINGER_L]

        # source on VSS, drain on its labels
        middle = (0, DIFF_TOP)
        contact(core, top, "VSS", x + 165, middle)
        drains = ["VSS"] if drain == "D" else drain if isinstance(drain, list) else [drain]
        for text in drains:
            contact(core, top, text, right - 335, middle, on_met1=True)

    for xs, span, text in ((mains, UPPER_BAR, "IN"), (cascodes, LOWER_BAR, "VCAS"), (dummies, RAIL_BAR, "VSS")):
        if xs:
            bar(core, xs, span)
            contact(core, top, text, min(xs), span)
    place(top, core)
    ringed(layout, top, 0, len(devices) * pitch)
    return save(layout, folder, name)


ONE_OUTPUT = ["D", "OUT1", "IN", "IN", "OUT1", "D"]
TWO_OUTPUTS = ["D", "OUT1", "IN", "OUT2", "OUT2", "IN", "OUT1", "D"]


def mirror_centred(folder):
    return mirror(folder, "mirror_centred", ONE_OUTPUT)


def mirror_two_outputs_centred(folder):
    return mirror(folder, "mirror_two_outputs_centred", TWO_OUTPUTS)


def mirror_out1_off(folder):
    # device 6 is OUT1's right device
    return mirror(folder, "mirror_out1_off", TWO_OUTPUTS, shifts={6: 5})


def mirror_out2_off(folder):
    # device 3 is OUT2's left device
    return mirror(folder, "mirror_out2_off", TWO_OUTPUTS, shifts={3: -5})


def mirror_out1_out_of_order(folder):
    return mirror(folder, "mirror_out1_out_of_order", ["D", "IN", "OUT1", "IN", "OUT1", "D"])


def mirror_cascode_centred(folder):
    return mirror(folder, "mirror_cascode_centred", ONE_OUTPUT, cascode=True)


def mirror_cascode_main_off(folder):
    return mirror(folder, "mirror_cascode_main_off", ONE_OUTPUT, cascode=True, shifts={4: 5})


def mirror_cascode_off(folder):
    return mirror(folder, "mirror_cascode_off", ONE_OUTPUT, cascode=True, cascode_shifts={4: 5})


def mirror_drain_unlabelled(folder):
    return mirror(folder, "mirror_drain_unlabelled", ["D", "OUT1", "IN", None, "IN", "OUT1", "D"])


def mirror_cascode_drain_unlabelled(folder):
    return mirror(folder, "mirror_cascode_drain_unlabelled", ["D", "OUT1", "IN", None, "IN", "OUT1", "D"],
                  cascode=True)


def mirror_drain_on_two_labels(folder):
    return mirror(folder, "mirror_drain_on_two_labels", ["D", "OUT1", "IN", ["IN", "OUT1"], "IN", "OUT1", "D"])


def mirror_without_labels(folder):
    return mirror(folder, "mirror_without_labels", ["D", None, None, None, None, "D"])


def mirror_outputs_skip_one(folder):
    return mirror(folder, "mirror_outputs_skip_one", ["D", "OUT1", "IN", "OUT3", "OUT3", "IN", "OUT1", "D"])
