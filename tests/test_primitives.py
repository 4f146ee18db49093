import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest
from conftest import assert_on_tracks, edge_pin, pins, regions

from giet_lattice import build
from giet_lattice.geometry import check_gds
from giet_lattice.primitives import guardring, tgate
from giet_lattice.tech.layers import DRAWING

ROOT = Path(__file__).resolve().parents[1]
TRACK = 460
GATES = {name: params for name, params in build.load(ROOT / "cells" / "primitives.yaml").items()
         if params["primitive"] == "tgate"}


def devices(spice_path):
    return [line.split() for line in spice_path.read_text().splitlines() if line.startswith("X")]


def test_tgate_netlist_matches_its_parameters(tmp_path):
    gds_path, spice_path = tgate.build("tg", tmp_path, wn=2, wp=3, l=0.15, nf=2)
    lines = spice_path.read_text().splitlines()
    assert lines[1] == ".subckt tg A B EN ENB VDD VSS"
    rows = devices(spice_path)
    assert len(rows) == 4
    n = [row for row in rows if row[5] == "sky130_fd_pr__nfet_01v8"]
    p = [row for row in rows if row[5] == "sky130_fd_pr__pfet_01v8"]
    assert [row[1:5] for row in n] == [["A", "EN", "B", "VSS"], ["B", "EN", "A", "VSS"]]
    assert [row[1:5] for row in p] == [["A", "ENB", "B", "VDD"], ["B", "ENB", "A", "VDD"]]
    assert {row[6] for row in n} == {"w=1"} and {row[6] for row in p} == {"w=1.5"}
    assert gds_path.exists()


def test_tgate_with_inverter_drives_its_own_complement(tmp_path):
    _, spice_path = tgate.build("tg", tmp_path, wn=1, wp=1, l=0.15, inverter=True)
    assert spice_path.read_text().splitlines()[1] == ".subckt tg A B EN VDD VSS"
    rows = {row[0]: row[1:5] for row in devices(spice_path)}
    assert rows["XMIN0"] == ["VSS", "EN", "ENB", "VSS"]
    assert rows["XMIP0"] == ["ENB", "EN", "VDD", "VDD"]
    assert rows["XMP0"][1] == "ENB"


def test_no_ideal_element_or_multiplier_in_netlists(tmp_path):
    for inverter in (False, True):
        _, spice_path = tgate.build("tg", tmp_path, wn=1, wp=1, l=0.15, nf=1, inverter=inverter)
        for line in spice_path.read_text().splitlines():
            assert not line[:1] in ("R", "C", "L", "V", "E", "G")
            assert " m=" not in line.lower()


@pytest.mark.parametrize("params,word", [
    (dict(wn=0.415, wp=1, l=0.15), "wn"),
    (dict(wn=1, wp=0.415, l=0.15), "wp"),
    (dict(wn=1, wp=1, l=0.145), "l"),
    (dict(wn=1, wp=1, l=0.155), "l"),
    (dict(wn=1, wp=1, l=0.15, nf=0), "nf"),
    (dict(wn=1, wp=1, l=0.15, nf=3), "wn"),
    (dict(wn=0.8, wp=0.8, l=0.15, nf=2), "wn"),
    (dict(wn=1.0001, wp=1, l=0.15), "wn"),
    (dict(wn="wide", wp=1, l=0.15), "wn"),
    (dict(wn=-1, wp=1, l=0.15), "wn"),
])
def test_tgate_refuses_bad_parameters_and_writes_nothing(tmp_path, params, word):
    with pytest.raises(ValueError, match=word):
        tgate.build("tg", tmp_path, **params)
    assert not list(tmp_path.rglob("*"))


def test_tgate_at_the_kit_minimum_is_accepted(tmp_path):
    gds_path, _ = tgate.build("tg", tmp_path, wn=0.42, wp=0.42, l=0.15)
    assert check_gds(gds_path) == []


# layout of the listed gates

@pytest.fixture(scope="module")
def gates(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gates")
    build.build(GATES, folder, list(GATES))
    return {name: folder / "gds" / f"{name}.gds" for name in GATES}


@pytest.mark.parametrize("name", sorted(GATES))
def test_tgate_boundary_starts_at_the_origin_and_holds_the_cell(gates, name):
    top, _ = regions(gates[name])
    boxes = list(kdb.Region(top.shapes(top.layout().layer(*DRAWING["prBoundary"]))).each())
    assert len(boxes) == 1
    box = boxes[0].bbox()
    assert (box.left, box.bottom) == (0, 0)
    assert box.width() % TRACK == 0 and box.height() % TRACK == 0
    assert box == top.bbox()


@pytest.mark.parametrize("name", sorted(GATES))
def test_tgate_ports_are_on_the_edges_on_tracks_and_take_the_next_via(gates, name):
    top, _ = regions(gates[name])
    width, height = top.bbox().width(), top.bbox().height()
    found = pins(gates[name])
    sides = {"A": ["left"], "B": ["right"], "EN": ["left"], "ENB": ["right"],
             "VSS": ["bottom", "left"], "VDD": ["right", "top"]}
    if GATES[name].get("inverter"):
        del sides["ENB"]
    assert sorted(found) == sorted(sides)

    for net, expected in sides.items():
        touched = []
        for layer, box in found[net]:
            side, depth, across = edge_pin(box, width, height, TRACK)
            touched.append(side)
            if layer == "met1":
                assert across >= 260 and depth >= 320, (net, box)    # via1 with its met1 enclosure
            else:
                assert layer == "met2" and across >= 280 and depth >= 280, (net, box)  # via2 on met2
            assert layer == ("met2" if net in ("A", "B", "EN", "ENB") else "met1")
        assert sorted(touched) == expected, net


def joints(region, gds_path, net):
    """Via1 cuts of each met1-to-met2 joint on the met2 that a pin reaches."""
    found = pins(gds_path)
    wire = region("met2").merged().interacting(kdb.Region(found[net][0][1]))
    via = region("via") & wire
    landings = (region("met1") & wire).merged()
    return [(via & kdb.Region(polygon)).count() for polygon in landings.each()
            if not (via & kdb.Region(polygon)).is_empty()]


@pytest.mark.parametrize("name", sorted(GATES))
def test_every_via_joint_of_a_and_b_carries_two_cuts(gates, name):
    _, region = regions(gates[name])
    nf = GATES[name]["nf"]
    for net, columns in (("A", nf // 2 + 1), ("B", (nf + 1) // 2)):
        counts = joints(region, gates[name], net)
        assert len(counts) == 2 * columns, net
        assert min(counts) >= 2, (net, counts)


@pytest.mark.parametrize("name", sorted(GATES))
def test_b_side_metal_runs_over_no_poly(gates, name):
    _, region = regions(gates[name])
    found = pins(gates[name])
    met2 = region("met2").merged().interacting(kdb.Region(found["B"][0][1]))
    met1 = region("met1").merged().interacting(region("via") & met2)
    poly = region("poly")
    assert (met2 & poly).is_empty() and (met1 & poly).is_empty()


def test_joint_count_sees_a_single_cut(gates, tmp_path):
    # one cut of the first B joint taken out must show as a joint of one cut
    name = "tgate_n5_p5_l0p15_f2"
    layout = kdb.Layout()
    layout.read(str(gates[name]))
    layout.flatten(layout.top_cell().cell_index(), -1, True)
    top = layout.top_cell()
    _, region = regions(gates[name])
    via = region("via") & region("met2").merged().interacting(kdb.Region(pins(gates[name])["B"][0][1]))
    first = min(via.each(), key=lambda polygon: (polygon.bbox().left, polygon.bbox().bottom))
    cuts = top.shapes(layout.layer(*DRAWING["via"]))
    cuts.erase(next(shape for shape in cuts.each() if shape.polygon == first))
    damaged = tmp_path / "damaged.gds"
    layout.write(str(damaged))
    _, damaged_region = regions(damaged)
    assert sorted(joints(damaged_region, damaged, "B"))[0] == 1


@pytest.mark.parametrize("inverter", [False, True])
def test_tgate_places_and_routes_on_the_grids(inverter):
    designs, _ = tgate.generate(wn=2, wp=3, l=0.15, nf=2, inverter=inverter, name="tg")
    top = designs[-1]
    assert [design.name for design in designs[:2]] == ["guardring_ptap_tg", "guardring_ntap_tg"]
    assert_on_tracks(top, TRACK)


@pytest.mark.parametrize("params,word", [
    (dict(kind="ptap", inner_width=2.055, inner_height=3), "inner_width"),
    (dict(kind="ptap", inner_width=4, inner_height=2.03), "inner_height"),
    (dict(kind="ptap", inner_width=4, inner_height=3, width=0.28), "width"),
    (dict(kind="nokit", inner_width=4, inner_height=3), "kind"),
])
def test_ring_refuses_bad_parameters_and_writes_nothing(tmp_path, params, word):
    with pytest.raises(ValueError, match=word):
        guardring.build("ring_x", tmp_path, **params)
    assert not list(tmp_path.rglob("*"))


def test_ring_just_holding_its_device_is_accepted(tmp_path):
    gds_path, spice_path = guardring.build("ring_ntap_t", tmp_path, "ntap", 2.06, 2.035)
    assert check_gds(gds_path) == []
    assert spice_path.read_text().splitlines()[1] == ".subckt ring_ntap_t D G S VDD"
    with pytest.raises(ValueError, match="inner_width"):
        guardring.build("ring_ntap_t", tmp_path / "less", "ntap", 2.055, 2.035)
    with pytest.raises(ValueError, match="inner_height"):
        guardring.build("ring_ntap_t", tmp_path / "less", "ntap", 2.06, 2.03)


def test_ring_subcell_is_named_for_the_geometry_check(tmp_path):
    gds_path, _ = guardring.build("ring_ptap_t", tmp_path, "ptap", 4, 3)
    layout = kdb.Layout()
    layout.read(str(gds_path))
    assert layout.top_cell().name == "ring_ptap_t"
    assert [cell.name for cell in layout.each_cell() if cell.name.startswith("guardring")] == \
        ["guardring_ptap_t"]


def test_every_listed_cell_builds_and_passes_the_geometry_check(tmp_path):
    cells = build.load(ROOT / "cells" / "primitives.yaml")
    build.build(cells, tmp_path)
    for name in cells:
        assert check_gds(tmp_path / "gds" / f"{name}.gds") == [], name


def run_build(*args):
    return subprocess.run([sys.executable, "-m", "giet_lattice.build", *map(str, args)],
                          capture_output=True, text=True, env={"PYTHONPATH": str(ROOT / "src")})


def test_build_fails_on_missing_empty_or_garbled_parameter_file(tmp_path):
    assert run_build(tmp_path / "absent.yaml", tmp_path).returncode == 1
    empty = tmp_path / "empty.yaml"
    empty.write_text("")
    assert run_build(empty, tmp_path).returncode == 1
    unknown = tmp_path / "unknown.yaml"
    unknown.write_text("cell_a:\n  primitive: inductor\n")
    assert run_build(unknown, tmp_path).returncode == 1
    wrong = tmp_path / "wrong.yaml"
    wrong.write_text("cell_a:\n  primitive: tgate\n  wn: 1\n")
    assert run_build(wrong, tmp_path).returncode == 1
    assert run_build().returncode == 2
