import csv
import math
import os
import re
from fractions import Fraction
from pathlib import Path

import klayout.db as kdb
import pytest
from conftest import assert_on_tracks, edge_pin, load_script, pins, top_cell

from giet_lattice import build
from giet_lattice.geometry import check_gds
from giet_lattice.primitives import ccpair
from giet_lattice.sim import kit
from giet_lattice.tech.layers import DRAWING

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches" / "primitives"
TRACK = 460
CELLS = {name: cell for name, cell in build.load(ROOT / "cells" / "primitives.yaml").items()
         if cell["primitive"] == "ccpair"}
SELECTOR = "ccpair_n_w5_l3p75_f8_r2_d1"
BUFFER = "ccpair_n_w3_l3p75_f4_r1_d1"
MODELS = {"n": "sky130_fd_pr__nfet_01v8", "p": "sky130_fd_pr__pfet_01v8"}


def parameters(name):
    params = dict(CELLS[name])
    del params["primitive"]
    return params


post = load_script("benches/primitives/pair_post.py")


# parameters

@pytest.mark.parametrize("params,word", [
    (dict(kind="n", w=5, l=3.75, fingers=7), "fingers"),
    (dict(kind="n", w=5, l=3.75, fingers=6, rows=2), "fingers"),
    (dict(kind="n", w=5, l=3.75, fingers=6, rows=1), "fingers"),
    (dict(kind="n", w=5, l=3.75, fingers=2, rows=1), "fingers"),
    (dict(kind="n", w=5, l=3.75, fingers=2, rows=2), "fingers"),
    (dict(kind="n", w=5, l=3.75, fingers=0), "fingers"),
    (dict(kind="n", w=5, l=3.75, fingers=8.0), "fingers"),
    (dict(kind="n", w=5, l=3.75, fingers=8, dummies=0), "dummies"),
    (dict(kind="n", w=5, l=3.75, fingers=8, dummies=-1), "dummies"),
    (dict(kind="n", w=5, l=3.75, fingers=8, dummies=True), "dummies"),
    (dict(kind="n", w=5, l=3.75, fingers=8, rows=3), "rows"),
    (dict(kind="n", w=5, l=3.75, fingers=8, rows=0), "rows"),
    (dict(kind="x", w=5, l=3.75, fingers=8), "kind"),
    (dict(kind="n", w=0.415, l=3.75, fingers=8), "w"),
    (dict(kind="n", w=5.0001, l=3.75, fingers=8), "w"),
    (dict(kind="n", w="wide", l=3.75, fingers=8), "w"),
    (dict(kind="n", w=5, l=0.145, fingers=8), "l"),
    (dict(kind="n", w=5, l=3.755, fingers=8), "l"),
])
def test_pair_refuses_bad_parameters_and_writes_nothing(tmp_path, params, word):
    with pytest.raises(ValueError, match=word):
        ccpair.build("ccpair_x", tmp_path, **params)
    assert not list(tmp_path.rglob("*"))


def test_pair_at_the_least_parameters_is_accepted(tmp_path):
    gds_path, spice_path = ccpair.build("ccpair_t", tmp_path, kind="n", w=0.42, l=0.15, fingers=4)
    assert check_gds(gds_path) == []
    gds_path, _ = ccpair.build("ccpair_t2", tmp_path, kind="p", w=0.42, l=0.15, fingers=4, rows=2)
    assert check_gds(gds_path) == []


# order and centroids

def sides(layout):
    return [layout.fingers_of(row) for row in range(layout.rows)]


def test_one_row_is_abba_between_dummies():
    layout = ccpair.plan("n", 5, 3.75, 8, rows=1, dummies=2)
    assert sides(layout) == [["dummy"] * 2 + ["A"] * 4 + ["B"] * 8 + ["A"] * 4 + ["dummy"] * 2]


def test_two_rows_are_abba_over_baab():
    layout = ccpair.plan("p", 4, 2, 8, rows=2, dummies=1)
    assert sides(layout) == [["dummy", "A", "A", "B", "B", "B", "B", "A", "A", "dummy"],
                             ["dummy", "B", "B", "A", "A", "A", "A", "B", "B", "dummy"]]
    assert layout.row_list[1].base > layout.row_list[0].base


def test_two_fingers_a_side_a_row_are_ab_over_ba():
    layout = ccpair.plan("p", 4, 2, 4, rows=2, dummies=2)
    assert sides(layout) == [["dummy"] * 2 + ["A", "A", "B", "B"] + ["dummy"] * 2,
                             ["dummy"] * 2 + ["B", "B", "A", "A"] + ["dummy"] * 2]
    centres = side_centroids(layout.gates())
    assert centres["G1"] == centres["G2"]


@pytest.mark.parametrize("params", [dict(kind="n", w=5, l=3.75, fingers=8, rows=2),
                                    dict(kind="n", w=2, l=1, fingers=12, rows=1, dummies=3),
                                    dict(kind="p", w=3, l=0.15, fingers=12, rows=2)])
def test_groups_share_their_source_columns(params):
    layout = ccpair.plan(**params)
    for row in range(layout.rows):
        nets = layout.columns(row)
        fingers = layout.fingers_of(row)
        # a row of n fingers has n + 1 columns, so no group has a source of its own at a boundary
        assert len(nets) == len(fingers) + 1
        assert nets[0] == nets[-1] == "S"
        for k, side in enumerate(fingers):
            drain = {"A": "D1", "B": "D2", "dummy": "S"}[side]
            assert sorted([nets[k], nets[k + 1]]) == sorted([drain, "S"])
            if k and side != fingers[k - 1]:
                assert nets[k] == "S"


def centroid(rectangles):
    area = sum((x1 - x0) * (y1 - y0) for x0, y0, x1, y1 in rectangles)
    x = sum(Fraction((x1 - x0) * (y1 - y0) * (x0 + x1), 2) for x0, y0, x1, y1 in rectangles)
    y = sum(Fraction((x1 - x0) * (y1 - y0) * (y0 + y1), 2) for x0, y0, x1, y1 in rectangles)
    return x / area, y / area


def side_centroids(gates):
    return {net: centroid([box for name, *box in gates if name == net]) for net in ("G1", "G2")}


POINTS = [parameters(name) for name in sorted(CELLS)] + [
    dict(kind="n", w=1, l=0.5, fingers=4),
    dict(kind="n", w=2, l=1, fingers=12, dummies=3),
    dict(kind="p", w=3, l=0.15, fingers=12, rows=2),
    dict(kind="p", w=0.42, l=8, fingers=4, rows=2, dummies=2),
]


@pytest.mark.parametrize("params", POINTS, ids=lambda p: ccpair.cell_name(**p))
def test_both_sides_share_one_centroid_exactly(params):
    centres = side_centroids(ccpair.plan(**params).gates())
    assert centres["G1"] == centres["G2"]


def test_centroid_sees_a_group_out_of_order():
    # AABB in place of ABBA: the sides move apart by one group pitch, in either order
    layout = ccpair.plan("n", 5, 3.75, 8)
    for order in ("AABB", "BBAA"):
        layout.groups = [layout.groups[0]] + [(side, 4) for side in order] + [layout.groups[-1]]
        centres = side_centroids(layout.gates())
        pitch = 4 * layout.pitch * TRACK
        assert abs(centres["G1"][0] - centres["G2"][0]) == 2 * pitch
        assert centres["G1"][1] == centres["G2"][1]


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("pairs")
    build.build(CELLS, folder)
    return {name: (folder / "gds" / f"{name}.gds", folder / "spice" / f"{name}.spice") for name in CELLS}


def regions(gds_path, *names):
    """The layout, which must outlive the regions, and a flat region of each named layer."""
    layout, top = top_cell(gds_path)
    return layout, [kdb.Region(top.begin_shapes_rec(layout.layer(*DRAWING[name]))) for name in names]


@pytest.mark.parametrize("name", sorted(CELLS))
def test_drawn_gates_are_the_planned_gates(built, name):
    gds_path, _ = built[name]
    _, (poly, diffusion) = regions(gds_path, "poly", "diff")
    gates = (poly & diffusion).each()
    drawn = sorted((box.left, box.bottom, box.right, box.top) for box in (gate.bbox() for gate in gates))
    planned = sorted(tuple(box) for _, *box in ccpair.plan(**parameters(name)).gates())
    assert drawn == planned


@pytest.mark.parametrize("name", sorted(CELLS))
def test_listed_pairs_pass_the_geometry_check(built, name):
    assert check_gds(built[name][0]) == []


@pytest.mark.parametrize("name", sorted(CELLS))
def test_each_row_is_one_diffusion(built, name):
    params = parameters(name)
    _, (diffusion, poly) = regions(built[name][0], "diff", "poly")
    islands = list(diffusion.merged().each())
    assert len(islands) == params["rows"]
    per_row = 2 * params["fingers"] // params["rows"] + 2 * params["dummies"]
    for island in islands:
        assert len(list((poly & kdb.Region(island)).merged().each())) == per_row


# boundary, pins and grids

@pytest.mark.parametrize("name", sorted(CELLS))
def test_boundary_starts_at_the_origin_and_holds_the_cell(built, name):
    layout, top = top_cell(built[name][0])
    boxes = list(kdb.Region(top.shapes(layout.layer(*DRAWING["prBoundary"]))).each())
    assert len(boxes) == 1
    box = boxes[0].bbox()
    assert (box.left, box.bottom) == (0, 0)
    assert box.width() % TRACK == 0 and box.height() % TRACK == 0
    assert box == top.bbox()
    assert (box.width(), box.height()) == ccpair.plan(**parameters(name)).cell


@pytest.mark.parametrize("name", sorted(CELLS))
def test_pins_are_on_the_edges_on_tracks_and_take_the_next_via(built, name):
    _, top = top_cell(built[name][0])
    width, height = top.bbox().width(), top.bbox().height()
    ring = "VSS" if CELLS[name]["kind"] == "n" else "VDD"
    expected = {"D1": ["left"], "G1": ["left"], "S": ["left", "right"], "D2": ["right"], "G2": ["right"],
                ring: ["left", "right"]}
    found = pins(built[name][0])
    assert sorted(found) == sorted(expected)
    for net, sides_expected in expected.items():
        touched = []
        for layer, box in found[net]:
            side, depth, across = edge_pin(box, width, height, TRACK)
            touched.append(side)
            if net == ring:
                assert layer == "met1" and across >= 260 and depth >= 320, (net, box)  # via1 on met1
            else:
                assert layer == "met2" and across >= 280 and depth >= 280, (net, box)  # via2 on met2
        assert sorted(touched) == sides_expected, net


@pytest.mark.parametrize("name", sorted(CELLS))
def test_pins_of_the_two_sides_are_images(built, name):
    # two rows put both sides' pins at the same heights; one row mirrors the drains about S and the
    # gates about the shield between them
    _, top = top_cell(built[name][0])
    width = top.bbox().width()
    found = pins(built[name][0])
    heights = {}
    for net, side in (("D1", "left"), ("G1", "left"), ("S", "left"), ("D2", "right"), ("G2", "right"),
                      ("S", "right")):
        boxes = [box for _, box in found[net] if (box.left == 0) == (side == "left")]
        assert len(boxes) == 1 and boxes[0].width() == TRACK, (net, side)
        heights[(net, side)] = boxes[0].center().y
    drains = heights[("D1", "left")], heights[("D2", "right")]
    gates = heights[("G1", "left")], heights[("G2", "right")]
    assert heights[("S", "left")] == heights[("S", "right")]
    if parameters(name)["rows"] == 2:
        assert drains[0] == drains[1] and gates[0] == gates[1]
    else:
        assert sum(drains) == 2 * heights[("S", "left")]
        assert gates[1] - gates[0] == 2 * TRACK
        shields = ccpair.plan(**parameters(name)).row_list[0].shields
        assert sum(gates) // 2 // TRACK in shields


@pytest.mark.parametrize("rows", [1, 2])
def test_pair_places_and_routes_on_the_grids(rows):
    designs, _ = ccpair.generate("n", 2, 1, 4, rows=rows, name="ccpair_t")
    assert [design.name for design in designs[:1]] == ["guardring_ptap_ccpair_t"]
    assert_on_tracks(designs[-1], TRACK)


# netlist

def devices(spice_path):
    return [line.split() for line in spice_path.read_text().splitlines() if line.startswith("X")]


@pytest.mark.parametrize("name", sorted(CELLS))
def test_netlist_holds_every_finger_and_dummy_at_its_size(built, name):
    params = parameters(name)
    ring = "VSS" if params["kind"] == "n" else "VDD"
    spice_path = built[name][1]
    assert spice_path.read_text().splitlines()[1] == f".subckt {name} D1 D2 G1 G2 S {ring}"
    rows = devices(spice_path)
    dummies = [row for row in rows if row[2] == ring]
    side = {gate: [row for row in rows if row[2] == gate] for gate in ("G1", "G2")}
    assert len(rows) == 2 * params["fingers"] + 2 * params.get("rows", 1) * params.get("dummies", 1)
    assert len(side["G1"]) == len(side["G2"]) == params["fingers"]
    assert len(dummies) == 2 * params.get("rows", 1) * params.get("dummies", 1)
    for row in side["G1"]:
        assert sorted([row[1], row[3]]) == ["D1", "S"]
    for row in side["G2"]:
        assert sorted([row[1], row[3]]) == ["D2", "S"]
    for row in dummies:
        assert (row[1], row[3]) == ("S", "S")
    for row in rows:
        assert row[4] == ring and row[5] == MODELS[params["kind"]]
        assert row[6:] == [f"w={params['w']:g}", f"l={params['l']:g}"]
    assert " m=" not in spice_path.read_text().lower()


def test_dummies_are_not_shorted_devices(built):
    # a device with drain, gate and source on one net is dropped by LVS, so no dummy may be one
    for name in CELLS:
        for row in devices(built[name][1]):
            assert len({row[1], row[2], row[3]}) > 1, row


# benches

def deck_instances(deck):
    return [line.split() for line in (BENCHES / deck).read_text().splitlines() if line[:1].lower() == "x"]


@pytest.mark.parametrize("deck,tags", [("pair_offset.sp", post.PAIRS), ("pair_cgate.sp", post.FOLLOWERS)])
def test_decks_instance_the_listed_pairs_port_for_port(built, deck, tags):
    instances = deck_instances(deck)
    assert sorted(words[-1] for words in instances) == sorted(f"ccpair_{tag}" for tag in tags)
    for words in instances:
        ports = built[words[-1]][1].read_text().splitlines()[1].split()[2:]
        assert len(words) - 2 == len(ports)
    text = (BENCHES / deck).read_text()
    written = re.search(r"^wrdata \S+ (.*)$", text, re.MULTILINE).group(1).split()
    for tag in tags:
        wanted = post.offset_columns(tag) if deck == "pair_offset.sp" else (f"i(vg1_{tag})",)
        assert set(wanted) <= set(written), tag


def offset_table(sweep, first, second):
    names = list(post.offset_columns("t"))
    header = " ".join(["v-sweep"] + names)
    lines = [" ".join(f"{value:.15e}" for value in row) for row in zip(sweep, first, second)]
    return "\n".join([header] + lines) + "\n"


def write_offset(tmp_path, sweep, first, second):
    (tmp_path / post.OFFSET_FILE).write_text(offset_table(sweep, first, second))
    columns = post.offset_columns("t")
    return post.offsets(post.read_table(tmp_path / post.OFFSET_FILE, "v-sweep", columns), ["t"])


SWEEP = [-2e-3 + k * 1e-4 for k in range(41)]


@pytest.mark.parametrize("offset", [0.37e-3, -1.21e-3])
def test_offset_is_where_the_drain_currents_balance(tmp_path, offset):
    gm = 1e-5
    first = [1e-6 + gm * (v - offset) / 2 for v in SWEEP]
    second = [1e-6 - gm * (v - offset) / 2 for v in SWEEP]
    assert write_offset(tmp_path, SWEEP, first, second)["offset_mv_t"] == pytest.approx(offset * 1e3)
    # the other side rising gives the same balance
    assert write_offset(tmp_path, SWEEP, second, first)["offset_mv_t"] == pytest.approx(offset * 1e3)


def test_offset_fails_without_one_crossing(tmp_path):
    with pytest.raises(post.MeasureError, match="0 times"):
        write_offset(tmp_path, SWEEP, [2e-6] * 41, [1e-6] * 41)
    wobble = [1e-6 + (1e-8 if abs(k - 20) < 3 and k % 2 else -1e-8) for k in range(41)]
    with pytest.raises(post.MeasureError, match="times"):
        write_offset(tmp_path, SWEEP, wobble, [1e-6] * 41)


@pytest.mark.parametrize("current,fails", [(0.9e-9, True), (1.1e-9, False)])
def test_offset_needs_a_biased_pair(tmp_path, current, fails):
    first = [current * (1 + v * 100) for v in SWEEP]
    second = [current * (1 - v * 100) for v in SWEEP]
    if fails:
        with pytest.raises(post.MeasureError, match="not biased"):
            write_offset(tmp_path, SWEEP, first, second)
    else:
        assert write_offset(tmp_path, SWEEP, first, second)["offset_mv_t"] == pytest.approx(0, abs=1e-9)


def test_offset_table_must_be_whole(tmp_path):
    with pytest.raises(post.MeasureError, match="not written"):
        post.measure("offset", tmp_path)
    path = tmp_path / post.OFFSET_FILE
    path.write_text("v-sweep i(vd1_t)\n0 1\n1 2\n")
    with pytest.raises(post.MeasureError, match="lacks"):
        post.read_table(path, "v-sweep", post.offset_columns("t"))
    path.write_text(offset_table([0, 1e-3], [1, 2], [2, 1]).replace("1.000000000000000e+00", "garbled", 1))
    with pytest.raises(post.MeasureError, match="not numeric"):
        post.read_table(path, "v-sweep", post.offset_columns("t"))
    path.write_text(offset_table([0, 0], [1, 2], [2, 1]))
    with pytest.raises(post.MeasureError, match="standing still"):
        post.read_table(path, "v-sweep", post.offset_columns("t"))
    path.write_text(offset_table([0, 1e-3], [1, float("nan")], [2, 1]))
    with pytest.raises(post.MeasureError, match="NaN"):
        post.read_table(path, "v-sweep", post.offset_columns("t"))


def ramp_table(start, stop, capacitance, points=601, duration=60e-6):
    """Time, level and gate current of a ramp into a capacitance given as a function of the level."""
    times = [duration * k / (points - 1) for k in range(points)]
    levels = [start + (stop - start) * t / duration for t in times]
    slope = (stop - start) / duration
    return {"time": times, "v(in)": levels, "i(vg1_t)": [capacitance(v) * slope for v in levels]}


@pytest.mark.parametrize("sign", [1, -1])
def test_gate_capacitance_averages_and_picks_the_least_and_greatest_step(sign):
    # 230 fF at 1 V and 20 fF more or less at the ends, rising or falling; the outer steps average 212 and 248
    capacitance = lambda v: (230 + sign * 80 * (v - 1.0)) * 1e-15
    figures = post.gate_capacitance(ramp_table(0.7, 1.3, capacitance), ["t"])
    assert figures["cgate_ff_t"] == pytest.approx(230, rel=1e-4)
    assert figures["cgate_min_ff_t"] == pytest.approx(212, rel=1e-4)
    assert figures["cgate_max_ff_t"] == pytest.approx(248, rel=1e-4)


@pytest.mark.parametrize("start,stop", [(0.7501, 1.3), (0.7, 1.2499)])
def test_gate_capacitance_needs_the_whole_range(start, stop):
    with pytest.raises(post.MeasureError, match="covers"):
        post.gate_capacitance(ramp_table(start, stop, lambda v: 2e-13), ["t"])


def test_gate_capacitance_refuses_a_falling_ramp_or_returned_charge():
    with pytest.raises(post.MeasureError, match="does not rise"):
        post.gate_capacitance(ramp_table(1.3, 0.7, lambda v: 2e-13), ["t"])
    with pytest.raises(post.MeasureError, match="gives back"):
        post.gate_capacitance(ramp_table(0.7, 1.3, lambda v: 2e-13 if v < 1.1 else -1e-14), ["t"])


# a 50 mV step whose current is zero throughout, and a gate that draws nothing over the whole ramp
@pytest.mark.parametrize("capacitance, step", [(lambda v: 0.0 if 0.995 <= v <= 1.055 else 2e-13, "1 V"),
                                               (lambda v: 0.0, "0.75 V")])
def test_gate_capacitance_refuses_a_step_that_draws_no_charge(capacitance, step):
    with pytest.raises(post.MeasureError, match=f"draws no charge as its voltage rises from {step}"):
        post.gate_capacitance(ramp_table(0.7, 1.3, capacitance), ["t"])


def test_post_script_fails_without_a_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert post.main(["offset"]) == 1
    assert post.main(["noise"]) == 2


# hand calculations against the signed-off figures

def signed_off():
    with open(Path(__file__).parent / "fixtures" / "ccpair_values.csv") as stream:
        return {(row["row"], row["where"].split(",")[0]): float(row["value"]) for row in csv.DictReader(stream)}


def offset_sigma_mv(params):
    """A sqrt(2 / WL) of the side's whole area, with the kit's threshold mismatch constant."""
    constant = kit.mismatch_constant(MODELS[params["kind"]])
    area = params["fingers"] * params["w"] * params["l"]
    return 1e3 * constant * math.sqrt(2 / area)


def test_mismatch_constants_are_the_design_reviews():
    assert kit.mismatch_constant(MODELS["n"]) == pytest.approx(3.356e-3)
    assert kit.mismatch_constant(MODELS["p"]) == pytest.approx(5.856e-3)


@pytest.mark.parametrize("row,cell,hand", [
    ("ccpair_selector_offset_sigma", SELECTOR, 0.3875),
    ("ccpair_buffer_offset_sigma", BUFFER, 0.7075),
    ("ccpair_p_offset_sigma", "ccpair_p_w4_l2_f4_r2_d2", 1.464),
])
def test_offset_sigma_against_the_hand_calculation(row, cell, hand):
    assert offset_sigma_mv(parameters(cell)) == pytest.approx(hand, abs=5e-4)
    assert signed_off()[(row, "tt")] == pytest.approx(hand, rel=0.2)


def model_card(device, w_um, l_um):
    """Parameters of the kit's model bin for one finger, expressions left as text."""
    path = Path(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "combined", "continuous", "models_fet.spice")
    statements, inside = [], False
    for raw in path.read_text().splitlines():
        line = raw.split(";", 1)[0].strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        if words[0].lower() == ".subckt":
            inside = words[1].lower() == device
        elif inside and words[0].lower() == ".ends":
            break
        elif inside and line.startswith("+") and statements:
            statements[-1] += " " + line[1:]
        elif inside:
            statements.append(line)
    cards = []
    for statement in statements:
        if statement.lower().startswith(".model"):
            pairs = re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", statement)
            cards.append({name.lower(): value.strip("{}") for name, value in pairs})
    assert cards, f"no model cards in {device}"
    # a size on a bin's edge is taken by the bin below it, as ngspice takes 5 um into 3 to 5 um
    edge = lambda card, name: round(float(card[name]) * 1e6, 6)
    fits = [card for card in cards
            if edge(card, "lmin") < l_um <= edge(card, "lmax") and edge(card, "wmin") < w_um <= edge(card, "wmax")]
    assert len(fits) == 1, f"{len(fits)} bins of {device} hold w={w_um} l={l_um}"
    scope = kit.default_kit().scope()
    return lambda name: scope.evaluate(fits[0][name], f"{device} {name}")


EPSILON_0 = 8.854e-12
THERMAL_V = 0.025865   # kT/q at 27 C
SILICON_NI = 1.45e10   # per cm3


def follower_gate_capacitance(params, gate_v=1.0):
    """G1's capacitance in fF with both gates and the source moving together, at the range's middle.

    Cox W L times (n - 1) / n, the share that the depletion layer takes in series with the oxide,
    plus the drain overlap and the source overlap times the same share, because the source follows
    the gate with a gain of 1 / n.
    """
    w, l, fingers = params["w"], params["l"], params["fingers"]
    card = model_card(MODELS[params["kind"]], w, l)
    cox = card("epsrox") * EPSILON_0 / card("toxe") * 1e3                     # fF/um2
    area = fingers * (w - 2 * card("dwc") * 1e6) * (l - 2 * card("dlc") * 1e6)
    surface = 0.4 + THERMAL_V * math.log(card("ndep") / SILICON_NI) + card("phin")
    source = gate_v - card("vth0")
    for _ in range(50):
        threshold = card("vth0") + card("k1") * (math.sqrt(surface + source) - math.sqrt(surface)) \
            + card("k2") * source
        source = gate_v - threshold
    slope = 1 + card("k1") / (2 * math.sqrt(surface + source)) + card("k2")
    share = (slope - 1) / slope
    overlap = fingers * w * 1e-6 * (card("cgdo") + card("cgso") * share) * 1e15
    return {"cox": cox, "cox_wl": cox * area, "source": source, "slope": slope, "share": share,
            "overlap": overlap, "total": cox * area * share + overlap}


def test_selector_gate_capacitance_against_the_hand_calculation():
    hand = follower_gate_capacitance(parameters(SELECTOR))
    assert hand["cox"] == pytest.approx(8.325, rel=1e-3)        # 3.9 e0 / 4.148 nm
    assert hand["cox_wl"] == pytest.approx(1242, rel=1e-3)      # 8 fingers of 5 um by 3.73 um
    assert hand["source"] == pytest.approx(0.39, abs=0.01)
    assert hand["share"] == pytest.approx(0.180, abs=1e-3)      # n = 1.220 from k1 and k2 of nshort_model.19
    assert hand["overlap"] == pytest.approx(11.6, abs=0.1)      # 0.245 fF/um on 40 um, the source's part followed
    assert hand["total"] == pytest.approx(235, abs=1)
    assert 190 <= hand["total"] <= 240                          # DR13's device alone
    assert signed_off()[("ccpair_selector_cgate", "tt")] == pytest.approx(hand["total"], rel=0.25)


def test_buffer_gate_capacitance_against_the_hand_calculation():
    hand = follower_gate_capacitance(parameters(BUFFER))
    assert hand["total"] == pytest.approx(70.6, abs=0.5)
    assert signed_off()[("ccpair_buffer_cgate", "tt")] == pytest.approx(hand["total"], rel=0.25)


def test_hand_calculation_reads_the_bin_that_ngspice_takes():
    # ngspice's showmod gives k1 = 0.539335 for 5 um by 3.75 um and 0.587414 for 3 um by 3.75 um
    assert model_card(MODELS["n"], 5, 3.75)("k1") == pytest.approx(0.539335, abs=1e-6)
    assert model_card(MODELS["n"], 3, 3.75)("k1") == pytest.approx(0.587414, abs=1e-6)


def test_hand_calculation_reads_a_bin_that_exists():
    with pytest.raises(AssertionError, match="0 bins"):
        model_card(MODELS["n"], 5, 200)
