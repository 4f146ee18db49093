import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
POLY_RES = (66, 13)
NSDM = (93, 44)
PSDM = (94, 20)
CAPM = (89, 44)

RING_PREFIX = "guardring"
OPEN_RING = "open, tap encloses no hole"


@dataclass
class Ring:
    path: str
    origin: db.DPoint
    tap: db.Region = field(default_factory=db.Region)
    kind: str = ""
    hole: db.Region = None
    hull: db.Region = None

    def label(self):
        return f"ring {self.path} at {self.origin.x:g},{self.origin.y:g}"


def load_top(path):
    """Read a GDS file and return (layout, top cell, problem)."""
    path = Path(path)
    if not path.is_file():
        return None, None, "no such file"

    layout = db.Layout()
    try:
        layout.read(str(path))
    except Exception as error:
        return None, None, f"unreadable ({error})"

    tops = layout.top_cells()
    if len(tops) != 1:
        return None, None, f"{len(tops)} top cells, expected exactly one"
    return layout, tops[0], None


def collect(layout, cell, trans, path, rings, devices, owner=None):
    # tap inside a ring cell belongs to the innermost ring placement
    if cell.name.startswith(RING_PREFIX):
        owner = Ring(path, db.DPoint(trans.disp.x, trans.disp.y) * layout.dbu)
        rings.append(owner)

    # devices count wherever they are drawn, ring cells included
    for key in (POLY, DIFF, POLY_RES):
        devices[key].insert(cell.shapes(layout.layer(*key)), trans)
    if owner is not None:
        owner.tap.insert(cell.shapes(layout.layer(*TAP)), trans)

    for instance in cell.each_inst():
        child = layout.cell(instance.cell_index)
        for placement in instance.cell_inst.each_cplx_trans():
            collect(layout, child, trans * placement, f"{path}/{child.name}",
                    rings, devices, owner)


def ring_problem(ring, psdm, nsdm):
    """Fill in kind, hole and hull of a ring, or return what is wrong with it."""
    # taps that touch only at a corner stay apart, so such a ring counts as open
    polygons = list(ring.tap.merged(True, 0).each())
    if not polygons:
        return "no tap"
    if len(polygons) > 1:
        return f"tap in {len(polygons)} pieces"
    polygon = polygons[0]
    if polygon.holes() == 0:
        return OPEN_RING
    if polygon.holes() > 1:
        return f"tap encloses {polygon.holes()} holes"

    on_psdm = not (ring.tap & psdm).is_empty()
    on_nsdm = not (ring.tap & nsdm).is_empty()
    if on_psdm and on_nsdm:
        return "tap under both psdm and nsdm"
    if not (on_psdm or on_nsdm):
        return "tap under no implant"
    name, implant = ("psdm", psdm) if on_psdm else ("nsdm", nsdm)
    if not (ring.tap - implant).is_empty():
        return f"tap partly outside {name}"

    ring.kind = "p" if on_psdm else "n"
    ring.hole = db.Region(db.Polygon(list(polygon.each_point_hole(0))))
    ring.hull = db.Region(db.Polygon(list(polygon.each_point_hull())))
    return None


def ring_areas(rings):
    """Union of ring holes per kind, each hole less any ring nested inside it."""
    areas = {"p": db.Region(), "n": db.Region()}
    for ring in rings:
        area = ring.hole.dup()
        for other in rings:
            if other is not ring and (other.hull - ring.hole).is_empty():
                area -= other.hull
        areas[ring.kind] += area
    return areas


def check_gds(path):
    layout, top, problem = load_top(path)
    if problem:
        return [problem]

    # flatten
    rings = []
    devices = {POLY: db.Region(), DIFF: db.Region(), POLY_RES: db.Region()}
    collect(layout, top, db.ICplxTrans(), top.name, rings, devices)
    psdm, nsdm = (
        db.Region(top.begin_shapes_rec(layout.layer(*key)))
        for key in (PSDM, NSDM)
    )

    gates = devices[POLY] & devices[DIFF]
    resistors = devices[POLY] & devices[POLY_RES]
    # a MIM array sits on metal above the field and needs no ring
    capacitors = db.Region(top.begin_shapes_rec(layout.layer(*CAPM)))
    if not rings and gates.is_empty() and resistors.is_empty() and capacitors.is_empty():
        return ["no guard ring and no device to check"]

    # rings
    problems = []
    good = []
    for ring in rings:
        problem = ring_problem(ring, psdm, nsdm)
        if problem:
            problems.append(f"{ring.label()}: {problem}")
        else:
            good.append(ring)

    # gate implants
    # the implant, not the well, tells the device, so an NMOS drawn in a filled nwell is caught
    nmos = gates.inside(nsdm).not_overlapping(psdm)
    pmos = gates.inside(psdm).not_overlapping(nsdm)
    for gate in (gates - nmos - pmos).each():
        box = gate.bbox().to_dtype(layout.dbu)
        region = db.Region(gate)
        if (region & nsdm).is_empty() or (region & psdm).is_empty():
            problems.append(f"gate at {box} lies wholly under neither nsdm nor psdm")
        else:
            problems.append(f"gate at {box} lies under both nsdm and psdm")

    # devices in rings
    areas = ring_areas(good)
    # a poly resistor sits on the substrate, so it belongs in a p-tap ring like an NMOS
    kinds = (
        ("NMOS gate", nmos, "p"),
        ("PMOS gate", pmos, "n"),
        ("poly resistor body", resistors, "p"),
    )
    for name, shapes, kind in kinds:
        for shape in shapes.not_inside(areas[kind]).each():
            box = shape.bbox().to_dtype(layout.dbu)
            problems.append(f"{name} at {box} lies in no {kind}-tap ring")
    return problems


def main(argv):
    if not argv:
        print("usage: python -m giet_lattice.geometry FILE.gds [...]", file=sys.stderr)
        return 1

    failed = False
    for path in argv:
        problems = check_gds(path)
        if problems:
            failed = True
            print(f"FAIL {path}: {'; '.join(problems)}")
        else:
            print(f"PASS {path}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
