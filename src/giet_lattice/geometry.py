"""Geometry check on built GDS: guard rings around every device, and matched centroids.

Every cell is checked for its rings. A top cell whose labels include G1 and G2 is also checked as a
differential pair, and one whose labels include IN and OUT1 as a current mirror (see centroid_problems).
"""

import math
import re
import sys
from dataclasses import dataclass, field
from fractions import Fraction
from pathlib import Path

import klayout.db as db

DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
POLY_RES = (66, 13)
NSDM = (93, 44)
PSDM = (94, 20)
CAPM = (89, 44)
LICON = (66, 44)

# routing layers: drawing, label and pin purposes, and the cut down to the layer below
METALS = {
    "li1": ((67, 20), (67, 5), (67, 16), LICON),
    "met1": ((68, 20), (68, 5), (68, 16), (67, 44)),
    "met2": ((69, 20), (69, 5), (69, 16), (68, 44)),
    "met3": ((70, 20), (70, 5), (70, 16), (69, 44)),
    "met4": ((71, 20), (71, 5), (71, 16), (70, 44)),
}

RING_PREFIX = "guardring"
OPEN_RING = "open, tap encloses no hole"

# port labels
PAIR_SIDES = ("G1", "G2")
PAIR_RAILS = frozenset({"S", "VSS", "VDD"})
PAIR_PREFIXES = ("ccpair",)
MIRROR_REFERENCE = "IN"
MIRROR_OUTPUT = re.compile(r"OUT([1-9][0-9]*)")
MIRROR_RAILS = frozenset({"VSS", "VDD"})
MIRROR_PREFIXES = ("mirror",)
CENTROID_LIMIT = 1  # nm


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
    return problems + centroid_problems(layout, top)


@dataclass
class Gate:
    polygon: db.Polygon
    box: db.DBox
    gate_nets: set = field(default_factory=set)
    channel_nets: set = field(default_factory=set)


class Trace:
    """Nets of a flattened copy of the top cell, traced from the GDS alone.

    Conductors are poly (less poly resistor bodies), diffusion less poly (so a gate splits its source
    from its drain), tap, li1 and met1 to met4, each metal with its pin purpose merged in; licon1 joins
    poly, diffusion and tap to li1, and mcon, via, via2 and via3 join the metals. The top cell's texts
    on the label and pin purposes of li1 to met4 are the port labels, each given to the net under it.
    """

    def __init__(self, layout, top):
        self.dbu = layout.dbu
        self.nm_per_dbu = Fraction(repr(layout.dbu)) * 1000
        flat = layout.dup()
        cell = flat.cell(top.cell_index())
        cell.flatten(True)
        l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(flat, cell, []))

        def layer(name, *keys):
            parts = [l2n.make_layer(flat.layer(*key), f"{name}_{index}") for index, key in enumerate(keys)]
            if len(parts) == 1:
                return parts[0]
            region = parts[0]
            for part in parts[1:]:
                region = region + part
            l2n.register(region, name)
            return region

        poly = layer("poly", POLY) - layer("poly_res", POLY_RES)
        channel = layer("diff", DIFF) - layer("poly_drawn", POLY)
        tap = layer("tap", TAP)
        l2n.register(poly, "poly_conductor")
        l2n.register(channel, "channel")
        metals = {}
        below = None
        for name, (drawing, _, pin, cut_key) in METALS.items():
            metal = metals[name] = layer(name, drawing, pin)
            cut = layer(f"{name}_cut", cut_key)
            l2n.connect(metal)
            l2n.connect(cut)
            l2n.connect(cut, metal)
            for lower in [below] if below is not None else [poly, channel, tap]:
                l2n.connect(lower)
                l2n.connect(cut, lower)
            below = metal
        l2n.extract_netlist()
        circuit = l2n.netlist().circuit_by_name(cell.name)
        nets = list(circuit.each_net()) if circuit else []

        # port labels
        self.labels = {}
        self.loose = []
        for metal, (_, label, pin, _) in METALS.items():
            texts = db.Texts()
            for key in (label, pin):
                for shape in top.shapes(layout.layer(*key)).each():
                    if shape.is_text():
                        texts.insert(shape.text)
            for text in texts.each():
                single = db.Texts(text)
                owners = [net.cluster_id for net in nets
                          if not l2n.shapes_of_net(net, metals[metal], True).interacting(single).is_empty()]
                if not owners:
                    self.loose.append(f"label {text.string} at {text.position().to_dtype(self.dbu)} "
                                      f"touches no {metal}")
                for owner in owners:
                    self.labels.setdefault(owner, set()).add(text.string)

        # gates with the nets of their poly and of the diffusion either side
        gates = (db.Region(cell.begin_shapes_rec(flat.layer(*POLY)))
                 & db.Region(cell.begin_shapes_rec(flat.layer(*DIFF))))
        self.gates = [Gate(polygon, polygon.bbox().to_dtype(self.dbu)) for polygon in gates.merged().each()]
        for net in nets:
            on_poly = l2n.shapes_of_net(net, poly, True)
            on_channel = l2n.shapes_of_net(net, channel, True)
            for gate in self.gates:
                region = db.Region(gate.polygon)
                if not (on_poly & region).is_empty():
                    gate.gate_nets.add(net.cluster_id)
                # sideways only, so a corner does not count
                beside = region.sized(1, 0) + region.sized(0, 1)
                if not (on_channel & beside).is_empty():
                    gate.channel_nets.add(net.cluster_id)

    def names(self, nets):
        return set().union(*(self.labels.get(net, set()) for net in nets))


def centroid(polygons):
    """Area-weighted centroid of polygons, exact, in database units."""
    area = x = y = 0
    for polygon in polygons:
        for piece in polygon.decompose_trapezoids():
            points = [(point.x, point.y) for point in piece.each_point()]
            for (x0, y0), (x1, y1) in zip(points, points[1:] + points[:1]):
                cross = x0 * y1 - x1 * y0
                area += cross
                x += (x0 + x1) * cross
                y += (y0 + y1) * cross
    return Fraction(x, 3 * area), Fraction(y, 3 * area)


def compare(name, first, second, groups, nm_per_dbu=1):
    """A problem when the centroids of two groups of gates differ by more than the limit, else None."""
    (x0, y0), (x1, y1) = centroid(groups[first]), centroid(groups[second])
    squared = ((x1 - x0) ** 2 + (y1 - y0) ** 2) * Fraction(nm_per_dbu) ** 2
    if squared <= CENTROID_LIMIT ** 2:
        return None
    distance = f"{math.sqrt(squared):.3f}".rstrip("0").rstrip(".")
    return f"{name} of {first} and {second} differ by {distance} nm"


def pair_problems(trace):
    """Centroids of a pair's sides.

    A gate whose poly reaches G1 only is side G1, G2 only side G2. A gate whose poly reaches rail labels
    only (S, VSS, VDD) is a dummy and is left out. Any other gate has no side and fails.
    """
    problems = []
    sides = {side: [] for side in PAIR_SIDES}
    for gate in trace.gates:
        names = trace.names(gate.gate_nets)
        if len(names) == 1 and names <= sides.keys():
            sides[names.pop()].append(gate.polygon)
        elif not names:
            problems.append(f"gate at {gate.box} has no side (connects to no port label)")
        elif not names <= PAIR_RAILS:
            problems.append(f"gate at {gate.box} has no side (connects to {', '.join(sorted(names))})")

    empty = [side for side in PAIR_SIDES if not sides[side]]
    problems += [f"no gate on {side}" for side in empty]
    if not empty:
        problems.append(compare("centroids", *PAIR_SIDES, sides, trace.nm_per_dbu))
    return [problem for problem in problems if problem]


def mirror_problems(trace, units):
    """Centroids of each output of a mirror against the reference's.

    A gate whose poly reaches rail labels only (VSS, VDD) is a dummy. Every other gate is given its unit
    by its drain. A device with a channel net on a rail is a mirror device and its other channel net is
    its drain. A device with neither on a rail is a cascode device and both count. From the drain the
    trace runs through the channels of other devices across unlabelled nets, so a mirror device reaches
    its label through its cascode, and it stops at the first labelled net. The labels it reaches among IN
    and OUTk must be exactly one. Mirror devices and cascode devices are compared separately.
    """
    problems = []
    devices = []
    for gate in trace.gates:
        names = trace.names(gate.gate_nets)
        if not (names and names <= MIRROR_RAILS):
            devices.append(gate)
    rails = {net for net in set().union(*(gate.channel_nets for gate in devices))
             if trace.labels.get(net, set()) & MIRROR_RAILS}

    groups = {"centroids": {unit: [] for unit in units}, "cascode centroids": {unit: [] for unit in units}}
    for gate in devices:
        on_rail = gate.channel_nets & rails
        drains = gate.channel_nets - rails
        kind = "centroids" if on_rail else "cascode centroids"
        reached = set()
        seen = set(drains)
        pending = list(drains)
        while pending:
            net = pending.pop()
            names = trace.labels.get(net, set())
            if names:
                reached |= names & set(units)
                continue
            for other in devices:
                if net in other.channel_nets:
                    for step in other.channel_nets - seen:
                        seen.add(step)
                        pending.append(step)
        if len(reached) == 1:
            groups[kind][reached.pop()].append(gate.polygon)
        elif not drains:
            problems.append(f"gate at {gate.box} has no unit (no drain off the rail)")
        elif not reached:
            problems.append(f"gate at {gate.box} has no unit (drain reaches no port label)")
        else:
            problems.append(f"gate at {gate.box} has no unit (drain reaches {', '.join(sorted(reached))})")

    cascoded = any(groups["cascode centroids"].values())
    for kind, label in (("centroids", "gate"), ("cascode centroids", "cascode gate")):
        if kind == "cascode centroids" and not cascoded:
            continue
        empty = [unit for unit in units if not groups[kind][unit]]
        problems += [f"no {label} on {unit}" for unit in empty]
        if MIRROR_REFERENCE not in empty:
            problems += [compare(kind, MIRROR_REFERENCE, unit, groups[kind], trace.nm_per_dbu)
                         for unit in units[1:] if unit not in empty]
    return [problem for problem in problems if problem]


def centroid_problems(layout, top):
    """Pair and mirror checks on a top cell chosen by its labels; a cell named as one must carry them.

    Centroids are area-weighted over each group's gate regions (poly over diffusion), exact in database
    units (1 nm in the project's GDS), and two agree when they lie within 1 nm of each other.
    """
    names = set()
    for _, label, pin, _ in METALS.values():
        for key in (label, pin):
            names |= {shape.text_string for shape in top.shapes(layout.layer(*key)).each() if shape.is_text()}
    pair = set(PAIR_SIDES) <= names
    outputs = sorted((int(match[1]) for match in map(MIRROR_OUTPUT.fullmatch, names) if match))
    mirror = MIRROR_REFERENCE in names and outputs[:1] == [1]

    problems = []
    if top.name.startswith(PAIR_PREFIXES) and not pair:
        missing = [side for side in PAIR_SIDES if side not in names]
        problems.append(f"pair cell lacks label {', '.join(missing)}")
    if top.name.startswith(MIRROR_PREFIXES) and not mirror:
        missing = [name for name in (MIRROR_REFERENCE, "OUT1") if name not in names]
        problems.append(f"mirror cell lacks label {', '.join(missing)}")
    if not (pair or mirror):
        return problems
    if mirror and outputs != list(range(1, len(outputs) + 1)):
        problems.append(f"outputs OUT{', OUT'.join(map(str, outputs))} are not numbered 1 to {len(outputs)}")

    try:
        trace = Trace(layout, top)
    except Exception as error:
        return problems + [f"connectivity not traced ({error})"]
    problems += trace.loose
    if pair:
        problems += pair_problems(trace)
    if mirror:
        units = [MIRROR_REFERENCE] + [f"OUT{k}" for k in outputs]
        problems += mirror_problems(trace, units)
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
