import os
from fractions import Fraction
from pathlib import Path

import klayout.db as kdb
import laygo2.object as lobj
import pytest
from conftest import edge_pin, load_script, pins

from giet_lattice import build
from giet_lattice.primitives import mimarray
from giet_lattice.sim import kit, ngspice
from giet_lattice.tech import rules as r

ROOT = Path(__file__).resolve().parents[1]
HOLD = dict(unit=19.85, rows=8, columns=10, groups=4)
CELLS = build.load(ROOT / "cells" / "primitives.yaml")
MIM_CELLS = sorted(name for name, params in CELLS.items() if params["primitive"] == "mimarray")

CAPM = (89, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
VIA4 = (71, 44)
MET5 = (72, 20)
BOUNDARY = (235, 4)
MET3_LABEL = (70, 5)
MET4_LABEL = (71, 5)
PLACEMENT = 460
TRACK = 680


post = load_script("benches/primitives/mim_post.py")


# parameters

@pytest.mark.parametrize("params,word", [
    (dict(unit=20.005, rows=2, columns=2), "unit"),
    (dict(unit=2.915, rows=2, columns=2), "unit"),
    (dict(unit=2.915, rows=4, columns=4, groups=4), "unit"),
    (dict(unit=2.915, rows=4, columns=4, groups=8), "unit"),
    (dict(unit=7, rows=2, columns=2, cover="yes"), "cover"),
    (dict(unit=7, rows=2, columns=2, cover=1), "cover"),
    (dict(unit=7.001, rows=2, columns=2), "unit"),
    (dict(unit=-7, rows=2, columns=2), "unit"),
    (dict(unit="wide", rows=2, columns=2), "unit"),
    (dict(unit=7, rows=0, columns=2), "rows"),
    (dict(unit=7, rows=2.5, columns=2), "rows"),
    (dict(unit=7, rows=True, columns=2), "rows"),
    (dict(unit=7, rows=2, columns=0), "columns"),
    (dict(unit=7, rows=2, columns=2, groups=0), "groups"),
    (dict(unit=7, rows=4, columns=4, groups=3), "groups"),
    (dict(unit=20, rows=4, columns=4, groups=16), "groups"),
    (dict(unit=7, rows=1, columns=2, groups=2), "groups"),
    (dict(unit=7, rows=3, columns=3, groups=3), "groups"),
])
def test_mim_refuses_bad_parameters_and_writes_nothing(tmp_path, params, word):
    with pytest.raises(ValueError, match=word):
        mimarray.build("mim_t", tmp_path, **params)
    assert not list(tmp_path.rglob("*"))


@pytest.mark.parametrize("params", [
    dict(unit=20, rows=2, columns=2),
    dict(unit=2.92, rows=2, columns=2),
    dict(unit=2.92, rows=4, columns=4, groups=4),
    dict(unit=2.92, rows=4, columns=4, groups=8),
    dict(unit=7, rows=1, columns=2, groups=1),
    dict(unit=7, rows=2, columns=2, cover=True),
])
def test_mim_at_each_limit_is_drawn(tmp_path, params):
    gds_path, spice_path = mimarray.build("mim_t", tmp_path, **params)
    assert gds_path.is_file() and spice_path.is_file()


def test_drawing_constants_keep_the_metal_and_mim_rules():
    m = mimarray
    # lines on neighbouring met3 tracks, and stubs two met4 tracks apart with their landings
    assert m.LINE >= r.VIA3 + 2 * r.MET3_ENCLOSE_VIA3_DIR and m.TRACK - m.LINE >= r.MET3_SPACE
    assert m.WIRE >= r.MET4_WIDTH and 2 * m.TRACK - 2 * m.LANDING_HALF >= r.MET4_SPACE
    # a channel line next to a bottom plate, and the sheet that reaches towards it
    assert m.PLATE_TO_LINE >= r.CAPM_MET3_SPACE
    assert m.PLATE_TO_LINE - r.MET3_ENCLOSE_CAPM >= r.BOTTOM_PLATE_SPACE
    assert m.SHEET_TO_LINE >= r.MET3_WIDE_SPACE
    # cuts on a plate, and the cuts of a tie in the narrowest gap between two plates
    assert m.ROW_INSET - r.VIA3 // 2 >= r.CAPM_ENCLOSE_VIA3 and m.CUT_INSET - m.PAIR_HALF >= r.CAPM_ENCLOSE_VIA3
    assert (r.CAPM_SPACE - r.VIA3) // 2 >= r.CAPM_VIA3_SPACE
    # a pin takes via4, and a via4 landing on it keeps met5.2 from the cover
    assert m.PIN_WIDTH >= r.VIA4 + 2 * r.MET4_ENCLOSE_VIA4
    assert m.COVER_BOTTOM - (m.PIN_DEPTH // 2 + r.MET5_WIDTH // 2) >= r.MET5_SPACE
    assert 2 * m.VIA4_MET5_HALF <= r.MET5_WIDTH and m.VIA4_MET5_HALF - r.VIA4 // 2 >= r.MET5_ENCLOSE_VIA4
    assert mimarray.smallest_unit(1) >= r.CAPM_WIDTH


# common-centroid order

SHAPES = [(2, 2, 1), (2, 2, 2), (4, 4, 4), (8, 10, 4), (3, 4, 2), (4, 4, 8), (5, 4, 2), (6, 6, 3), (2, 4, 4)]


@pytest.mark.parametrize("rows,columns,groups", SHAPES)
def test_every_group_has_its_centroid_at_the_centre(rows, columns, groups):
    pattern = mimarray.order(rows, columns, groups)
    centre = (Fraction(rows - 1, 2), Fraction(columns - 1, 2))
    for group in range(groups):
        places = [(i, j) for i in range(rows) for j in range(columns) if pattern[i][j] == group]
        assert len(places) == rows * columns // groups
        centroid = (Fraction(sum(i for i, _ in places), len(places)),
                    Fraction(sum(j for _, j in places), len(places)))
        assert centroid == centre, group


def test_four_groups_in_four_by_four_form_a_latin_square():
    pattern = mimarray.order(4, 4, 4)
    for line in pattern + [list(column) for column in zip(*pattern)]:
        assert sorted(line) == [0, 1, 2, 3]


def test_hold_array_spreads_every_group_over_every_row_and_column():
    pattern = mimarray.order(8, 10, 4)
    for column in zip(*pattern):
        assert [column.count(g) for g in range(4)] == [2, 2, 2, 2]
    for row in pattern:
        counts = [row.count(g) for g in range(4)]
        assert max(counts) - min(counts) <= 1


def test_bus_order_turns_over_the_channels():
    slots = mimarray.Array(**HOLD).slots
    assert len(slots) == 4
    for group in range(4):
        assert sorted(channel.index(group) for channel in slots) == [0, 1, 2, 3]


def crossings(array, slots):
    """Lines crossed by each group's stubs, and other groups' stubs over each group's buses."""
    counts = [0] * array.groups
    for i, j, group in array.units():
        if group is None:
            continue
        channel, up = array.route(i, j)
        order = slots[channel]
        slot = order.index(group)
        counts[group] += 2 * slot if up else 2 * (len(order) - 1 - slot)
        crossed = order[:slot] if up else order[slot + 1:]
        for other in crossed:
            counts[other] += 1
    return counts


@pytest.mark.parametrize("params", [HOLD, dict(unit=7, rows=4, columns=4, groups=4),
                                    dict(unit=6, rows=6, columns=6, groups=3)])
def test_bus_order_gives_every_group_as_many_outer_slots_and_crossings(params):
    array = mimarray.Array(**params)
    outer = [0] * array.groups
    for order in array.slots:
        outer[order[0]] += 1
        outer[order[-1]] += 1
    assert len(set(outer)) == 1
    assert len(set(crossings(array, array.slots))) == 1


def test_crossing_count_sees_the_turned_order_of_the_hold_array():
    # the order turned by one slot a channel, where the search starts, leaves C1 and C3 with more crossings
    array = mimarray.Array(**HOLD)
    turned = [[(s + c) % 4 for s in range(4)] for c in range(4)]
    counts = crossings(array, turned)
    assert counts[0] == counts[2] > counts[1] == counts[3]
    assert array._imbalance(turned)[1] == counts[0] - counts[1]
    assert array._imbalance(turned[::-1])[1] > 0


# the drawn array, traced through its layers

def trace(gds_path):
    """Labels of the net of every capm plate, found through via3, met4 and met3 alone."""
    layout = kdb.Layout()
    layout.read(str(gds_path))
    top = layout.top_cell()

    def polygons(key):
        return list(kdb.Region(top.begin_shapes_rec(layout.layer(*key))).each_merged())

    shapes = {"capm": polygons(CAPM), "met3": polygons(MET3), "met4": polygons(MET4)}
    parent = {}

    def find(node):
        while parent.setdefault(node, node) != node:
            node = parent[node]
        return node

    def holder(kind, point):
        for index, polygon in enumerate(shapes[kind]):
            if polygon.inside(point):
                return kind, index
        return None

    # a cut on a plate joins the plate, elsewhere the met3 under it, to the met4 over it
    for cut in kdb.Region(top.begin_shapes_rec(layout.layer(*VIA3))).each():
        centre = cut.bbox().center()
        below = holder("capm", centre) or holder("met3", centre)
        above = holder("met4", centre)
        assert below and above, f"via3 at {centre} joins nothing"
        parent[find(below)] = find(above)

    labels = {}
    for key, kind in ((MET3_LABEL, "met3"), (MET4_LABEL, "met4")):
        for shape in top.shapes(layout.layer(*key)).each():
            if shape.is_text():
                node = holder(kind, kdb.Point(shape.text.x, shape.text.y))
                assert node, f"label {shape.text.string} is on no {kind}"
                labels.setdefault(find(node), set()).add(shape.text.string)
    plates = [(polygon.bbox(), labels.get(find(("capm", index)), set()))
              for index, polygon in enumerate(shapes["capm"])]
    return plates, labels


@pytest.mark.parametrize("params", [
    dict(unit=7, rows=4, columns=4, groups=4),
    HOLD,
    dict(unit=6, rows=3, columns=4, groups=2),
    dict(unit=2.92, rows=1, columns=2, groups=1),
    dict(unit=10.41, rows=4, columns=4, groups=8),
    dict(HOLD, cover=True),
])
def test_drawn_array_follows_the_order_inside_a_complete_dummy_ring(tmp_path, params):
    gds_path, _ = mimarray.build("mim_t", tmp_path, **params)
    plates, labels = trace(gds_path)
    rows, columns, groups = params["rows"], params["columns"], params["groups"]
    ports = mimarray.ports(groups)

    # one name for each net, and one net for each name
    assert all(len(names) == 1 for names in labels.values())
    nets = [next(iter(names)) for names in labels.values()]
    assert sorted(nets) == sorted(ports + ["VSS"])

    xs = sorted({box.left for box, _ in plates})
    ys = sorted({box.bottom for box, _ in plates})
    assert (len(ys), len(xs)) == (rows + 2, columns + 2)
    assert len(plates) == (rows + 2) * (columns + 2)

    pattern = mimarray.order(rows, columns, groups)
    centres = {port: [] for port in ports}
    everything = []
    for box, names in plates:
        assert len(names) == 1, f"plate at {box} is on {names or 'no labelled net'}"
        name = next(iter(names))
        i, j = ys.index(box.bottom), xs.index(box.left)
        if i in (0, rows + 1) or j in (0, columns + 1):
            assert name == "VSS", f"dummy at row {i}, column {j} is on {name}"
            continue
        assert name == ports[pattern[rows - i][j - 1]]
        centre = box.center()
        centres[name].append(centre)
        everything.append(centre)

    def centroid(points):
        return (Fraction(sum(p.x for p in points), len(points)), Fraction(sum(p.y for p in points), len(points)))

    for name, points in centres.items():
        assert centroid(points) == centroid(everything), name


# the listed cells, as made to be assembled

@pytest.fixture(scope="module")
def listed(tmp_path_factory):
    folder = tmp_path_factory.mktemp("mim")
    build.build(CELLS, folder, MIM_CELLS)
    return {name: folder / "gds" / f"{name}.gds" for name in MIM_CELLS}


def load(gds_path):
    layout = kdb.Layout()
    layout.read(str(gds_path))
    top = layout.top_cell()
    return top, lambda key: kdb.Region(top.begin_shapes_rec(layout.layer(*key)))


@pytest.mark.parametrize("name", MIM_CELLS)
def test_boundary_starts_at_the_origin_and_holds_the_cell(listed, name):
    top, region = load(listed[name])
    boxes = list(region(BOUNDARY).each())
    assert len(boxes) == 1
    box = boxes[0].bbox()
    assert (box.left, box.bottom) == (0, 0)
    assert box.width() % PLACEMENT == 0 and box.height() % PLACEMENT == 0
    assert box == top.bbox()


@pytest.mark.parametrize("name", MIM_CELLS)
def test_plates_sit_on_the_placement_grid_at_one_pitch(listed, name):
    _, region = load(listed[name])
    plates = [polygon.bbox() for polygon in region(CAPM).each()]
    xs = sorted({box.left for box in plates})
    ys = sorted({box.bottom for box in plates})
    assert all(value % PLACEMENT == 0 for value in xs + ys)
    assert len({b - a for a, b in zip(xs, xs[1:])}) == 1
    assert {box.height() for box in plates} == {round(CELLS[name]["unit"] * 1000)}


@pytest.mark.parametrize("name", MIM_CELLS)
def test_ports_are_on_the_edges_on_tracks_and_take_the_next_via(listed, name):
    top, _ = load(listed[name])
    width, height = top.bbox().width(), top.bbox().height()
    found = pins(listed[name], ("met3", "met4"))
    groups = CELLS[name].get("groups", 1)
    assert sorted(found) == sorted(mimarray.ports(groups) + ["VSS"])
    for net, boxes in found.items():
        sides = []
        for layer, box in boxes:
            side, depth, across = edge_pin(box, width, height, TRACK)
            sides.append(side)
            if layer == "met4":
                # via4 with its met4 enclosure
                assert min(depth, across) >= r.VIA4 + 2 * r.MET4_ENCLOSE_VIA4, (net, box)
            else:
                assert across >= r.VIA3 + 2 * r.MET3_ENCLOSE_VIA3_DIR and depth >= across, (net, box)
        assert sorted(sides) == (["bottom", "left"] if net == "VSS" else ["bottom"]), net


def places_and_routes(design):
    """Problems with anything in a design that is not a template placed on a grid or a wire on its tracks."""
    problems = []
    for element in design.elements.values():
        if isinstance(element, lobj.VirtualInstance):
            pitch = PLACEMENT if element.cellname.startswith("mim_") else TRACK
            if any(value % pitch for value in element.xy):
                problems.append(f"{element.cellname} at {list(element.xy)}")
        elif isinstance(element, lobj.Pin):
            continue
        elif isinstance(element, lobj.Rect):
            layer = element.layer[0]
            (x0, y0), (x1, y1) = element.xy
            if layer == "prBoundary":
                continue
            across = (x0 == x1) if layer == "met4" else (y0 == y1) if layer == "met3" else False
            if not across or any(value % TRACK for value in (x0, y0, x1, y1)):
                problems.append(f"{layer} wire {element.xy.tolist()}")
        else:
            problems.append(f"{type(element).__name__} {element.name}")
    return problems


@pytest.mark.parametrize("params", [dict(HOLD, cover=True), dict(unit=7, rows=4, columns=4, groups=4),
                                    dict(unit=6, rows=3, columns=4, groups=2)])
def test_array_places_on_the_placement_grid_and_routes_on_the_tracks(params):
    designs, _ = mimarray.generate(**params)
    assert places_and_routes(designs[0]) == []


def test_grid_check_sees_a_plain_rectangle():
    designs, _ = mimarray.generate(unit=7, rows=2, columns=2)
    designs[0].append(lobj.Rect(xy=[[0, 0], [680, 680]], layer=["met3", "drawing"]))
    assert places_and_routes(designs[0]) == ["met3 wire [[0, 0], [680, 680]]"]


def nets(gds_path):
    """Net name of every merged met3 and met4 polygon and of every plate, found as in trace()."""
    top, region = load(gds_path)
    shapes = {"capm": list(region(CAPM).each_merged()), "met3": list(region(MET3).each_merged()),
              "met4": list(region(MET4).each_merged())}
    parent = {}

    def find(node):
        while parent.setdefault(node, node) != node:
            node = parent[node]
        return node

    def holder(kind, point):
        for index, polygon in enumerate(shapes[kind]):
            if polygon.inside(point):
                return kind, index
        return None

    joints = {}
    for cut in region(VIA3).each():
        centre = cut.bbox().center()
        below = holder("capm", centre) or holder("met3", centre)
        above = holder("met4", centre)
        parent[find(below)] = find(above)
        joints.setdefault((below, above), []).append(cut.bbox())
    names = {}
    for key, kind in ((MET3_LABEL, "met3"), (MET4_LABEL, "met4")):
        for shape in top.shapes(top.layout().layer(*key)).each():
            if shape.is_text():
                names[find(holder(kind, kdb.Point(shape.text.x, shape.text.y)))] = shape.text.string
    net = {(kind, k): names.get(find((kind, k))) for kind in shapes for k in range(len(shapes[kind]))}
    return shapes, net, joints


def hold_joints(gds_path):
    """Cuts of every via3 joint on a group's net."""
    _, net, joints = nets(gds_path)
    return {joint: cuts for joint, cuts in joints.items() if net[joint[1]] != "VSS"}


@pytest.mark.parametrize("name", MIM_CELLS)
def test_every_joint_of_the_hold_path_carries_two_cuts(listed, name):
    joints = hold_joints(listed[name])
    params = CELLS[name]
    units = params["rows"] * params["columns"]
    # each unit's stub on its plate and on its bus, and each channel's bus on its spine
    array = mimarray.Array(params["unit"], params["rows"], params["columns"], params.get("groups", 1))
    assert len(joints) == 2 * units + sum(len(order) for order in array.slots)
    assert min(len(cuts) for cuts in joints.values()) >= 2


@pytest.mark.parametrize("kind", ["capm", "met3"])
def test_joint_count_sees_a_single_cut(listed, tmp_path, kind):
    # one cut taken out of a joint on a plate, and of one on a bus, must show as a joint of one cut
    joint, cuts = next((joint, cuts) for joint, cuts in sorted(hold_joints(listed["mim_4x4_g4"]).items())
                       if joint[0][0] == kind)
    layout = kdb.Layout()
    layout.read(str(listed["mim_4x4_g4"]))
    shapes = layout.top_cell().shapes(layout.layer(*VIA3))
    shapes.erase(next(shape for shape in shapes.each() if shape.bbox() == cuts[0]))
    damaged = tmp_path / "damaged.gds"
    layout.write(str(damaged))
    counts = sorted(len(cuts) for cuts in hold_joints(damaged).values())
    assert counts[0] == 1 and counts[1] >= 2


@pytest.mark.parametrize("name", MIM_CELLS)
def test_a_vss_line_runs_between_every_two_buses(listed, name):
    shapes, net, _ = nets(listed[name])
    params = CELLS[name]
    lines = []
    for k, polygon in enumerate(shapes["met3"]):
        box = polygon.bbox()
        if box.height() < 1000 and box.width() > 10 * box.height():
            lines.append((box.center().y, net[("met3", k)], box))
    lines.sort(key=lambda line: line[0])
    array = mimarray.Array(params["unit"], params["rows"], params["columns"], params.get("groups", 1))
    for channel, order in enumerate(array.slots):
        first = array.first_line[channel] * TRACK
        last = first + (array.lines(channel) - 1) * TRACK
        names = [name for y, name, _ in lines if first - TRACK < y < last + TRACK]
        expected = [mimarray.ports(array.groups)[group] for group in order]
        assert names[0::2] == expected
        assert set(names[1::2]) <= {"VSS"} and len(names) == 2 * len(order) - 1


def test_cover_sits_over_every_plate_on_vss_and_is_all_that_the_open_twin_lacks(listed):
    _, covered = load(listed["mim_8x10_g4"])
    _, bare = load(listed["mim_8x10_g4_open"])
    cover = covered(MET5).merged()
    assert cover.count() == 1 and bare(MET5).is_empty() and bare(VIA4).is_empty()
    # every plate but for the strips along the left edge and above the pins
    width, height = covered(BOUNDARY).bbox().width(), covered(BOUNDARY).bbox().height()
    strips = kdb.Region(kdb.Box(0, 0, mimarray.EDGE_TO_COVER, height))
    strips += kdb.Region(kdb.Box(0, 0, width, mimarray.COVER_BOTTOM))
    assert (covered(CAPM) - cover - strips).is_empty()
    # joined through via4 to the VSS spine, whose pin is at the bottom edge
    found = pins(listed["mim_8x10_g4"], ("met3", "met4"))
    vss = [box for layer, box in found["VSS"] if layer == "met4"][0]
    spine = covered(MET4).merged().interacting(kdb.Region(vss))
    assert covered(VIA4).count() >= 2 and (covered(VIA4) - spine).is_empty()
    for key in (CAPM, MET3, VIA3, MET4, BOUNDARY):
        assert (covered(key) ^ bare(key)).is_empty(), key


def test_right_column_widens_to_hold_the_spines_of_a_small_unit():
    small = mimarray.Array(7, 4, 4, 4)
    assert small.right_width > small.unit
    assert small.spine_lines[-1] * TRACK + mimarray.LANDING_HALF <= small.x[-1] + small.right_width
    hold = mimarray.Array(**HOLD)
    assert hold.right_width == hold.unit
    assert [b - a for a, b in zip(hold.spine_lines, hold.spine_lines[1:])] == [3] * 8


@pytest.mark.xfail(strict=True, reason="the shielded channels, 7.75 um where the unshielded ones took 6.08 um, "
                                       "make the hold array 58,497 um2, 6.4% over srlpf4's allocation of "
                                       "55,000 um2")
def test_hold_array_fits_its_allocation(listed):
    top, _ = load(listed["mim_8x10_g4"])
    assert top.bbox().width() * top.bbox().height() <= 55000e6


# netlist

def devices(spice_path):
    return [line.split() for line in spice_path.read_text().splitlines() if line.startswith("X")]


def test_netlist_has_every_unit_and_dummy_with_its_plates_in_order(tmp_path):
    _, spice_path = mimarray.build("mim_hold", tmp_path, **HOLD)
    lines = spice_path.read_text().splitlines()
    assert lines[1] == ".subckt mim_hold C1 C2 C3 C4 VSS"
    assert lines[-1] == ".ends"
    rows = devices(spice_path)
    assert len(rows) == 12 * 10
    assert len({row[0] for row in rows}) == len(rows)
    for row in rows:
        assert row[3:] == ["sky130_fd_pr__cap_mim_m3_1", "w=19.85", "l=19.85"]
        assert row[2] == "VSS"
    tops = [row[1] for row in rows]
    assert [tops.count(port) for port in ("C1", "C2", "C3", "C4", "VSS")] == [20, 20, 20, 20, 40]
    assert {row[0] for row in rows if row[1] == "C3"} == {f"XC3_{k}" for k in range(20)}
    for line in lines:
        assert " m=" not in line.lower()
        assert line[:1] not in ("C", "R", "L", "V")


def test_one_group_netlist_has_port_c(tmp_path):
    _, spice_path = mimarray.build("mim_one", tmp_path, unit=5, rows=2, columns=2)
    assert spice_path.read_text().splitlines()[1] == ".subckt mim_one C VSS"
    tops = [row[1] for row in devices(spice_path)]
    assert (tops.count("C"), tops.count("VSS")) == (4, 12)


# group capacitance in ngspice against the hand calculation

def test_group_capacitance_in_ngspice_matches_the_hand_calculation(tmp_path):
    _, spice_path = mimarray.build("mim_hold", tmp_path / "cell", **HOLD)
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    deck = (
        "hold array, one group charged by a 1 V/us ramp\n"
        f".lib {root}/sky130A/libs.tech/combined/sky130.lib.spice tt\n"
        f".include {spice_path}\n"
        "vramp n1 0 pwl(0 0 1u 1)\n"
        "xa n1 0 0 0 0 mim_hold\n"
        ".tran 10n 1u\n"
        ".end\n")
    result = ngspice.run(deck, tmp_path / "run", ["i(vramp)"])
    window = (result["time"] > 0.2e-6) & (result["time"] < 0.8e-6)
    assert window.sum() >= 10
    capacitance = abs(result["i(vramp)"][window].mean()) / 1e6

    # 20 units of ca (w + dw)^2 with ca = 2 fF/um2 and dw = 0.15 um
    hand = 20 * 2e-15 * (19.85 + 0.15) ** 2
    assert capacitance == pytest.approx(hand, rel=0.005)


# the bench's post script

def data_text(frequency, currents):
    names = " ".join(f"i(v{port.lower()}) i(v{port.lower()})" for port in currents)
    values = " ".join(f"{c.real:.15e} {c.imag:.15e}" for c in currents.values())
    return f" frequency {names}\n {frequency:.15e} {values}\n"


def test_post_picks_the_error_of_largest_magnitude_in_either_order():
    reference = {"C1": 16e-12, "C2": 16e-12}
    for measured in ({"C1": 16.2e-12, "C2": 15.7e-12}, {"C1": 15.7e-12, "C2": 16.2e-12}):
        result = post.figures(measured, reference)
        assert result["error_pct"] == pytest.approx(-1.875)
        assert result["spread_pct"] == pytest.approx(100 * 0.5 / 15.95)
    positive = post.figures({"C1": 15.9e-12, "C2": 16.3e-12}, reference)
    assert positive["error_pct"] == pytest.approx(1.875)


def test_post_prints_c_pf_and_no_spread_for_one_group():
    result = post.figures({"C": 1.01e-12}, {"C": 1e-12})
    assert result == pytest.approx({"c_pf": 1.01, "error_pct": 1.0})


def test_post_measures_a_built_array_from_its_currents(tmp_path):
    _, spice_path = mimarray.build("mim_hold", tmp_path, **HOLD)
    unit = kit.mim_capacitance(19.85, 19.85, "low")
    drive = {"C1": 20.2 * unit, "C2": 20 * unit, "C3": 19.9 * unit, "C4": 20 * unit}
    frequency = 1e4
    currents = {port: complex(0, -2 * 3.141592653589793 * frequency * c) for port, c in drive.items()}
    (tmp_path / post.DATA).write_text(data_text(frequency, currents))
    result = post.measure(spice_path, tmp_path, {"SIGNOFF_CAP": "low"})
    assert result["c1_pf"] == pytest.approx(20.2 * unit * 1e12)
    assert result["error_pct"] == pytest.approx(1.0)
    assert result["spread_pct"] == pytest.approx(100 * 0.3 / 20.025)


@pytest.mark.parametrize("text,word", [
    ("", "rows"),
    (" frequency i(vc1) i(vc1) i(vc2) i(vc2)\n", "rows"),
    (" frequency i(vc1) i(vc1) i(vc2) i(vc2)\n 1e4 0 -1e-6 0 -1e-6\n 2e4 0 -2e-6 0 -2e-6\n", "rows"),
    (" frequency i(vc1) i(vc1)\n 1e4 0 -1e-6\n", "columns"),
    (" frequency i(vc2) i(vc2) i(vc1) i(vc1)\n 1e4 0 -1e-6 0 -1e-6\n", "columns"),
    (" frequency i(vc1) i(vc1) i(vc2) i(vc2)\n 1e4 0 -1e-6 0\n", "fields"),
    (" frequency i(vc1) i(vc1) i(vc2) i(vc2)\n 1e4 0 nan 0 -1e-6\n", "NaN"),
    (" frequency i(vc1) i(vc1) i(vc2) i(vc2)\n 1e4 0 -1e-6 0 x\n", "numeric"),
    (" frequency i(vc1) i(vc1) i(vc2) i(vc2)\n 0 0 -1e-6 0 -1e-6\n", "frequency"),
    (" frequency i(vc1) i(vc1) i(vc2) i(vc2)\n 1e4 0 -1e-6 -1e-6 -1e-6\n", "capacitor"),
    (" frequency i(vc1) i(vc1) i(vc2) i(vc2)\n 1e4 0 -1e-6 0 0\n", "capacitor"),
])
def test_post_refuses_garbled_currents(text, word):
    with pytest.raises(post.MeasureError, match=word):
        post.currents(text, ["C1", "C2"])


@pytest.mark.parametrize("text,word", [
    ("* no subcircuit\nXC1_0 C1 VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5\n", "subckt"),
    (".subckt m C1 VSS\nXC1_0 C1 VSS sky130_fd_pr__cap_mim_m3_1 w=5\n.ends\n", "unparsed"),
    (".subckt m C1 VSS\nXC1_0 C1 C2 sky130_fd_pr__cap_mim_m3_1 w=5 l=5\n.ends\n", "group"),
    (".subckt m C1 VSS\nXC1_0 C1 VSS sky130_fd_pr__cap_mim_m3_1 w=0 l=5\n.ends\n", "positive"),
    (".subckt m C1 C2 VSS\nXC1_0 C1 VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5\n.ends\n", "C2"),
    (".subckt m C1 VDD\n.ends\n", "ports"),
])
def test_post_refuses_a_garbled_schematic(text, word):
    with pytest.raises(post.MeasureError, match=word):
        post.units(text)


def test_post_needs_its_corner_data_and_schematic(tmp_path):
    assert post.cap_corner({"SIGNOFF_CAP": "typ"}) == "nom"
    with pytest.raises(post.MeasureError, match="SIGNOFF_CAP"):
        post.cap_corner({})
    with pytest.raises(post.MeasureError, match="corner"):
        post.cap_corner({"SIGNOFF_CAP": "hot"})
    _, spice_path = mimarray.build("mim_one", tmp_path, unit=5, rows=2, columns=2)
    with pytest.raises(post.MeasureError, match="written"):
        post.measure(spice_path, tmp_path / "empty", {"SIGNOFF_CAP": "typ"})
    with pytest.raises(post.MeasureError, match="missing"):
        post.measure(tmp_path / "absent.spice", tmp_path, {"SIGNOFF_CAP": "typ"})


def test_post_fails_without_its_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert post.main(["mim_8x10_g4"]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err
