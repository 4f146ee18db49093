import importlib.util
import os
from fractions import Fraction
from pathlib import Path

import klayout.db as kdb
import pytest

from giet_lattice.primitives import mimarray
from giet_lattice.srlpf import kit, spice
from giet_lattice.tech import rules as r

ROOT = Path(__file__).resolve().parents[1]
HOLD = dict(unit=19.85, rows=8, columns=10, groups=4)

CAPM = (89, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
MET3_LABEL = (70, 5)
MET4_LABEL = (71, 5)


def load_post():
    path = ROOT / "benches" / "primitives" / "mim_post.py"
    spec = importlib.util.spec_from_file_location("mim_post", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


post = load_post()


# parameters

@pytest.mark.parametrize("params,word", [
    (dict(unit=20.005, rows=2, columns=2), "unit"),
    (dict(unit=2.475, rows=2, columns=2), "unit"),
    (dict(unit=5.605, rows=4, columns=4, groups=4), "unit"),
    (dict(unit=10.405, rows=4, columns=4, groups=8), "unit"),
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
    dict(unit=2.48, rows=2, columns=2),
    dict(unit=5.61, rows=4, columns=4, groups=4),
    dict(unit=10.41, rows=4, columns=4, groups=8),
    dict(unit=7, rows=1, columns=2, groups=1),
])
def test_mim_at_each_limit_is_drawn(tmp_path, params):
    gds_path, spice_path = mimarray.build("mim_t", tmp_path, **params)
    assert gds_path.is_file() and spice_path.is_file()


def test_drawing_constants_keep_the_metal_and_mim_rules():
    m = mimarray
    assert m.BUS_WIDTH >= r.VIA3 + 2 * r.MET3_ENCLOSE_VIA3_DIR and m.BUS_WIDTH >= r.MET3_WIDTH
    assert m.BUS_SPACE >= r.MET3_SPACE
    assert min(m.STUB_WIDTH, m.SPINE_WIDTH) >= max(r.MET4_WIDTH, r.VIA3 + 2 * r.MET4_ENCLOSE_VIA3)
    assert m.SPINE_SPACE_MIN >= r.MET4_SPACE and 2 * m.STUB_OFFSET - m.STUB_WIDTH >= r.MET4_SPACE
    # the via that ties a dummy to the sheet sits in the gap between two plates
    assert (m.GAP - r.VIA3) // 2 >= r.CAPM_VIA3_SPACE and m.GAP >= r.CAPM_SPACE
    # a bus next to a bottom plate
    plate_to_bus = r.CAPM_MET3_SPACE - r.MET3_ENCLOSE_CAPM
    assert plate_to_bus >= r.BOTTOM_PLATE_SPACE and plate_to_bus >= r.MET3_WIDE_SPACE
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
    dict(unit=2.48, rows=1, columns=2, groups=1),
    dict(unit=10.41, rows=4, columns=4, groups=8),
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
    result = spice.run(deck, tmp_path / "run", ["i(vramp)"])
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
