import os
import re
from pathlib import Path

import klayout.db as kdb
import pytest
from conftest import load_script, pins

from giet_lattice.geometry import check_gds
from giet_lattice.primitives import serpentine
from giet_lattice.sim import ngspice
from giet_lattice.tech.templates import via1_shapes

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "primitives" / "serpentine_r.sp"

# the cells of the sign-off list: width, segments, segment length in um
CELLS = {
    "serpentine_w0p35_s4_l10": (0.35, 4, 10),
    "serpentine_w0p69_s7_l20": (0.69, 7, 20),
    "serpentine_w0p35_s40_l29p53": (0.35, 40, 29.53),
}
POLY = (66, 20)
MARKER = (66, 13)
MCON = (67, 44)
MET1 = (68, 20)
VIA = (68, 44)
MET2 = (69, 20)
BOUNDARY = (235, 4)
TOLERANCE_PCT = 2.0


post = load_script("benches/primitives/serpentine_post.py")


def devices(spice_path):
    return [line.split() for line in spice_path.read_text().splitlines() if line.startswith("X")]


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("serpentine")
    paths = {}
    for name, (width, segments, length) in CELLS.items():
        paths[name] = serpentine.build(name, folder / "build", segments, length, width)
    return folder, paths


# parameters

@pytest.mark.parametrize("params,word", [
    (dict(width=0.345, segments=4, segment_length=10), "width"),
    (dict(width=0.355, segments=4, segment_length=10), "width"),
    (dict(width=0.351, segments=4, segment_length=10), "width"),
    (dict(width=float("inf"), segments=4, segment_length=10), "width"),
    (dict(width=0.35, segments=0, segment_length=10), "segments"),
    (dict(width=0.35, segments=2.0, segment_length=10), "segments"),
    (dict(width=0.35, segments=True, segment_length=10), "segments"),
    (dict(width=0.35, segments=4, segment_length=0.505), "segment_length"),
    (dict(width=0.35, segments=4, segment_length=10.001), "segment_length"),
    (dict(width=0.35, segments=4, segment_length=float("nan")), "segment_length"),
    (dict(width=0.35, segments=4, segment_length="long"), "segment_length"),
])
def test_bad_parameters_are_refused_and_nothing_is_written(tmp_path, params, word):
    with pytest.raises(ValueError, match=word):
        serpentine.build("serpentine_x", tmp_path, **params)
    assert not list(tmp_path.rglob("*"))


@pytest.mark.parametrize("width", [0.35, 0.69, 1.41, 2.85, 5.73])
def test_every_kit_width_at_the_shortest_segment_is_accepted(tmp_path, width):
    gds_path, spice_path = serpentine.build("serpentine_x", tmp_path, 1, 0.51, width)
    assert check_gds(gds_path) == []
    assert devices(spice_path)[0][4] == serpentine.model_name(round(width * 1000))


# netlist

@pytest.mark.parametrize("name", sorted(CELLS))
def test_netlist_has_one_device_a_segment_in_series(built, name):
    width, segments, length = CELLS[name]
    _, spice_path = built[1][name]
    lines = spice_path.read_text().splitlines()
    assert lines[1] == f".subckt {name} A B VSS"
    rows = devices(spice_path)
    assert len(rows) == segments

    node = "A"
    for row in rows:
        assert row[1] == node
        assert row[3] == "VSS"
        assert row[4] == f"sky130_fd_pr__res_xhigh_po_{f'{width:.2f}'.replace('.', 'p')}"
        node = row[2]
    assert node == "B"
    assert len({row[2] for row in rows}) == segments

    lengths = [float(row[5].removeprefix("l=")) for row in rows]
    assert sum(lengths) == pytest.approx(segments * length, abs=1e-9)
    for line in lines:
        assert line[:1] not in ("R", "C", "L", "V", "E", "G")
        assert " m=" not in line.lower()


# layout

@pytest.mark.parametrize("name", sorted(CELLS))
def test_built_cells_pass_the_geometry_check(built, name):
    gds_path, _ = built[1][name]
    assert check_gds(gds_path) == []


@pytest.mark.parametrize("name", sorted(CELLS))
def test_each_segment_body_is_as_long_as_its_device(built, name):
    # Magic reports the marker's length as l
    width, segments, length = CELLS[name]
    gds_path, _ = built[1][name]
    layout = kdb.Layout()
    layout.read(str(gds_path))
    top = layout.top_cell()
    poly, marker = (kdb.Region(top.begin_shapes_rec(layout.layer(*key))) for key in (POLY, MARKER))
    bodies = list((poly & marker).merged().each())
    assert len(bodies) == segments
    for body in bodies:
        box = body.bbox()
        assert (box.width(), box.height()) == (round(width * 1000), round(length * 1000))


def test_resistor_without_its_ring_fails_the_geometry_check(built, tmp_path):
    gds_path, _ = built[1]["serpentine_w0p35_s4_l10"]
    layout = kdb.Layout()
    layout.read(str(gds_path))
    rings = [cell.cell_index() for cell in layout.each_cell() if cell.name.startswith("guardring")]
    assert len(rings) == 1
    layout.delete_cell(rings[0])
    bare = tmp_path / "bare.gds"
    layout.write(str(bare))
    problems = check_gds(bare)
    assert len(problems) == 4
    assert all("poly resistor body" in problem for problem in problems)


def regions(gds_path):
    """Top cell and a flat region getter of a built cell."""
    layout = kdb.Layout()
    layout.read(str(gds_path))
    top = layout.top_cell()
    return top, lambda key: kdb.Region(top.begin_shapes_rec(layout.layer(*key)))


@pytest.mark.parametrize("width_nm", [350, 690, 1410, 2850, 5730])
def test_segment_pitch_is_whole_placement_pitches(width_nm):
    pitch = serpentine.segment_pitch(width_nm)
    assert pitch % 460 == 0
    assert serpentine.SEGMENT_SPACE <= pitch - width_nm < serpentine.SEGMENT_SPACE + 460


def test_segment_pitch_of_the_signed_off_widths():
    assert serpentine.segment_pitch(350) == 920
    assert serpentine.segment_pitch(690) == 1380


def test_head_vias_land_on_tracks_inside_their_head_strips():
    # every length over one whole track pitch, so the top via's rounding is seen at both ends
    landing = via1_shapes(2, "y").bbox(["met1"])
    for length in range(510, 510 + 460 + 5, 5):
        shapes = serpentine.segment_shapes(350, length, 920)
        strips = sorted((box for layer, box in shapes.rects if layer == "met1"), key=lambda box: box[0][1])
        assert len(strips) == 2
        for track, strip in zip(serpentine.head_tracks(length), strips):
            assert track % 460 == 0
            assert strip[0][1] <= track + landing[0][1] and track + landing[1][1] <= strip[1][1], length
            assert strip[0][0] <= landing[0][0] and landing[1][0] <= strip[1][0]


@pytest.mark.parametrize("name", sorted(CELLS))
def test_segment_centres_are_on_met1_tracks(built, name):
    width, segments, _ = CELLS[name]
    gds_path, _ = built[1][name]
    _, region = regions(gds_path)
    centres = sorted(box.bbox().center().x for box in region(MARKER).merged().each())
    assert len(centres) == segments
    assert all(x % 460 == 0 for x in centres)
    assert {b - a for a, b in zip(centres, centres[1:])} <= {serpentine.segment_pitch(round(width * 1000))}


@pytest.mark.parametrize("name", sorted(CELLS))
def test_boundary_starts_at_the_origin_and_holds_the_cell(built, name):
    gds_path, _ = built[1][name]
    top, region = regions(gds_path)
    boxes = list(kdb.Region(top.shapes(top.layout().layer(*BOUNDARY))).each())
    assert len(boxes) == 1
    box = boxes[0].bbox()
    assert (box.left, box.bottom) == (0, 0)
    assert box.width() % 460 == 0 and box.height() % 460 == 0
    assert box.contains(top.bbox().p1) and box.contains(top.bbox().p2)


@pytest.mark.parametrize("name", sorted(CELLS))
def test_ports_are_on_the_edges_on_tracks_and_take_the_next_via(built, name):
    gds_path, _ = built[1][name]
    top, _ = regions(gds_path)
    found = pins(gds_path)
    assert sorted(found) == ["A", "B", "VSS"]
    width, height = top.bbox().width(), top.bbox().height()

    for net, side in (("A", "left"), ("B", "right")):
        assert len(found[net]) == 1
        layer, box = found[net][0]
        assert layer == "met2"
        assert (box.left == 0) if side == "left" else (box.right == width)
        assert box.center().y % 460 == 0
        assert min(box.width(), box.height()) >= 280           # via2 with its met2 enclosure

    sides = set()
    for layer, box in found["VSS"]:
        assert layer == "met1"
        assert box.center().x % 460 == 0
        assert box.width() >= 260 and box.height() >= 320      # via1 with its met1 enclosure
        sides |= {side for side, touches in (("bottom", box.bottom == 0), ("top", box.top == height)) if touches}
    assert sides == {"bottom", "top"}


@pytest.mark.parametrize("name", sorted(CELLS))
def test_every_head_joint_carries_two_cuts(built, name):
    _, segments, _ = CELLS[name]
    gds_path, _ = built[1][name]
    _, region = regions(gds_path)
    via, mcon = region(VIA), region(MCON)
    heads = [strip for strip in region(MET1).merged().each() if not (via & kdb.Region(strip)).is_empty()]
    assert len(heads) == 2 * segments
    for strip in heads:
        assert (via & kdb.Region(strip)).count() >= 2
        assert (mcon & kdb.Region(strip)).count() >= 2

    # A and B reach their heads through at least two via1 cuts
    found = pins(gds_path)
    met2 = region(MET2).merged()
    for net in ("A", "B"):
        wire = met2.interacting(kdb.Region(found[net][0][1]))
        assert wire.count() == 1
        assert (via & wire).count() >= 2


# bench at tt, on the schematic

def bench_netlist():
    """The bench deck's circuit without its control block, and the cells it names."""
    text = BENCH.read_text()
    circuit = re.sub(r"^\.control.*?^\.endc\n", "", text, flags=re.DOTALL | re.MULTILINE)
    circuit = re.sub(r"^\.end\s*$", "", circuit, flags=re.MULTILINE)
    sources = re.findall(r"^(va_\w+) (a_\w+) ", circuit, flags=re.MULTILINE)
    cells = re.findall(r"^x_\w+ \S+ \S+ \S+ (serpentine_\w+)$", circuit, flags=re.MULTILINE)
    return circuit, sources, cells


def test_bench_figure_agrees_with_the_hand_calculation_at_tt(built, tmp_path, monkeypatch):
    folder, paths = built
    circuit, sources, cells = bench_netlist()
    assert sorted(cells) == sorted(CELLS)
    assert len(sources) == len(cells)

    library = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "combined", "sky130.lib.spice")
    title, body = circuit.split("\n", 1)
    includes = "\n".join(f".include {paths[name][1]}" for name in cells)
    deck = f"{title}\n.lib {library} tt\n.temp 27\n{includes}\n{body}\n.tran 1n 10n\n.end\n"
    vectors = [name for source, node in sources for name in (f"i({source})", f"v({node})")]
    result = ngspice.run(deck, tmp_path / "run", vectors)

    log = []
    for (source, node), name in zip(sources, cells):
        ohm = result[f"v({node})"][-1] / -result[f"i({source})"][-1]
        log.append(f"r_ohm_{name.removeprefix('serpentine_')} = {ohm:.6g}")
    (tmp_path / "run" / post.LOG).write_text("\n".join(log) + "\n")

    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    monkeypatch.setenv("SIGNOFF_RES", "typ")
    monkeypatch.setenv("SIGNOFF_PROCESS", "tt")
    figures = post.measure(tmp_path / "run", root=folder)
    for name in cells:
        error = figures[f"error_pct_{name.removeprefix('serpentine_')}"]
        assert abs(error) < TOLERANCE_PCT, (name, error)
    assert figures["expected_ohm_w0p35_s40_l29p53"] == pytest.approx(8.66e6, rel=1e-3)


# post script

def test_post_reads_every_printed_resistance():
    text = "noise\nr_ohm_w0p35_s4_l10 = 294178\nr_ohm_w0p35_s40_l29p53 = 8.70371E+06\n"
    assert post.resistances(text) == {"w0p35_s4_l10": 294178.0, "w0p35_s40_l29p53": 8.70371e6}


@pytest.mark.parametrize("text", [
    "",
    "no figure here\n",
    "r_ohm_a = nan\n",
    "r_ohm_a = -5\n",
    "r_ohm_a = 0\n",
    "r_ohm_a = 1k\n",
    "r_ohm_a = 5\nr_ohm_a = 5\n",
])
def test_post_refuses_missing_or_garbled_resistance(text):
    with pytest.raises(post.MeasureError):
        post.resistances(text)


@pytest.mark.parametrize("text", [
    "",
    ".subckt s A B VSS\n.ends\n",
    ".subckt s A B VSS\nXR1 A B VSS sky130_fd_pr__res_xhigh_po_0p35 l=ten\n.ends\n",
    ".subckt s A B VSS\nXR1 A B VSS sky130_fd_pr__res_high_po_0p35 l=10\n.ends\n",
    ".subckt s A B VSS\nXR1 A B VSS sky130_fd_pr__res_xhigh_po_0p35 l=10 m=2\n.ends\n",
    ".subckt s A B VSS\nR1 A B 1k\n.ends\n",
])
def test_post_refuses_a_schematic_it_cannot_read(text):
    with pytest.raises(post.MeasureError):
        post.segments(text)


def test_post_hand_calculation_follows_the_corner():
    parts = [(0.35, 10.0), (0.35, 20.0)]
    typical = post.expected_ohm(parts, 27.0, "nom", "tt")
    assert post.expected_ohm(parts, 27.0, "high", "tt") > typical
    assert post.expected_ohm(parts, 85.0, "nom", "tt") < typical
    assert post.expected_ohm(parts[:1], 27.0, "nom", "tt") < typical / 2


@pytest.mark.parametrize("unset,value", [
    ("SIGNOFF_TEMP", None), ("SIGNOFF_RES", None), ("SIGNOFF_PROCESS", None),
    ("SIGNOFF_TEMP", "warm"), ("SIGNOFF_RES", "medium"),
])
def test_post_fails_without_the_corner(tmp_path, monkeypatch, unset, value):
    (tmp_path / post.LOG).write_text("r_ohm_w0p35_s4_l10 = 294178\n")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    monkeypatch.setenv("SIGNOFF_RES", "typ")
    monkeypatch.setenv("SIGNOFF_PROCESS", "tt")
    if value is None:
        monkeypatch.delenv(unset)
    else:
        monkeypatch.setenv(unset, value)
    with pytest.raises(post.MeasureError):
        post.measure(tmp_path, root=tmp_path)


def test_post_fails_without_log_or_schematic(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    monkeypatch.setenv("SIGNOFF_RES", "typ")
    monkeypatch.setenv("SIGNOFF_PROCESS", "tt")
    with pytest.raises(post.MeasureError, match="not written"):
        post.measure(tmp_path, root=tmp_path)
    (tmp_path / post.LOG).write_text("r_ohm_w0p35_s4_l10 = 294178\n")
    with pytest.raises(post.MeasureError, match="missing"):
        post.measure(tmp_path, root=tmp_path)
