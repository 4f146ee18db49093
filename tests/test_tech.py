import os
import re
from pathlib import Path

import klayout.db as kdb
import laygo2.interface.gdspy
import laygo2.object as lobj
import numpy as np
import pytest
from laygo2.object.database import Design, Library

from giet_lattice import gds
from giet_lattice.tech import layers, load_grids, load_templates
from giet_lattice.tech import rules as r
from giet_lattice.tech.templates import mos_shapes, stack, tap_shapes


def read(path):
    layout = kdb.Layout()
    layout.read(str(path))
    return layout


def one_micron_design():
    design = Design(name="square", libname="test")
    design.append(lobj.Rect(xy=[[0, 0], [1000, 1000]], layer=["met1", "drawing"]))
    return design


def test_one_micron_shape_is_1000_database_units(tmp_path):
    layout = read(gds.export([one_micron_design()], tmp_path / "square.gds"))
    assert layout.dbu == pytest.approx(0.001)
    box = layout.top_cell().bbox_per_layer(layout.layer(68, 20))
    assert (box.width(), box.height()) == (1000, 1000)


def test_laygo2_own_export_scales_a_micron_to_a_millimetre(tmp_path):
    # the reason for our writer: if this starts to fail, laygo2 has been mended
    library = Library(name="test")
    library.append(one_micron_design())
    layermap = tmp_path / "layers.map"
    layermap.write_text("met1 drawing 68 20\n")
    path = tmp_path / "stock.gds"
    laygo2.interface.gdspy.export(library, filename=str(path), layermapfile=str(layermap))
    layout = read(path)
    box = layout.top_cell().dbbox_per_layer(layout.layer(68, 20))
    assert box.width() == pytest.approx(1000.0)


def test_pins_are_written_on_pin_and_label_purposes(tmp_path):
    design = Design(name="pinned", libname="test")
    design.append(lobj.Pin(xy=[[0, 0], [300, 300]], layer=["met2", "pin"], netname="A", name="A"))
    layout = read(gds.export([design], tmp_path / "pin.gds"))
    top = layout.top_cell()
    assert not top.bbox_per_layer(layout.layer(69, 16)).empty()
    texts = [shape.text.string for shape in top.shapes(layout.layer(69, 5)).each() if shape.is_text()]
    assert texts == ["A"]


def test_instance_orientation_is_kept(tmp_path):
    child = Design(name="child", libname="test")
    child.append(lobj.Rect(xy=[[100, 0], [200, 50]], layer=["met1", "drawing"]))
    parent = Design(name="parent", libname="test")
    parent.append(lobj.Instance(libname="test", cellname="child", name="I0", xy=[0, 0], transform="MY"))
    layout = read(gds.export([child, parent], tmp_path / "mirror.gds"))
    box = layout.cell("parent").bbox()
    assert (box.left, box.right) == (-200, -100)


def test_instance_of_unknown_cell_fails(tmp_path):
    parent = Design(name="parent", libname="test")
    parent.append(lobj.Instance(libname="test", cellname="absent", name="I0", xy=[0, 0]))
    with pytest.raises(KeyError):
        gds.export([parent], tmp_path / "bad.gds")


def kit_layers():
    pdk = os.environ.get("PDK_ROOT")
    assert pdk, "PDK_ROOT is not set"
    path = Path(pdk) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
    names = re.findall(r"<name>(\S+)\.(\w+) - (\d+)/(\d+)</name>", path.read_text())
    return {(name, purpose): (int(layer), int(datatype)) for name, purpose, layer, datatype in names}


@pytest.mark.parametrize("purpose,table", [("drawing", layers.DRAWING), ("label", layers.LABEL),
                                           ("pin", layers.PIN)])
def test_layer_numbers_match_the_kit(purpose, table):
    kit = kit_layers()
    for name, numbers in table.items():
        if (name, purpose) in kit:
            assert kit[(name, purpose)] == numbers, name
        else:
            assert name == "prBoundary" and numbers == (235, 4), f"{name}.{purpose} is not in the kit"


def test_layer_map_covers_every_purpose():
    table = layers.layermap()
    assert table["met1"]["label"] == {"layer": 68, "datatype": 5}
    assert table["li1"]["pin"] == {"layer": 67, "datatype": 16}


def test_stack_centres_cuts_and_keeps_enclosure():
    assert stack(420, 170, 170, 60) == [125]
    assert stack(2000, 170, 170, 60) == [65, 405, 745, 1085, 1425, 1765]
    assert stack(289, 170, 170, 60) == []
    assert stack(290, 170, 170, 60) == [60]


def test_mos_template_geometry():
    shapes = mos_shapes("n", 1000, 150, 2)
    diff = [box for layer, box in shapes.rects if layer == "diff"]
    assert diff == [[[-155, 0], [2 * 460 + 155, 1000]]]
    assert [shapes.pins[f"SD{k}"][1][0][0] + 130 for k in range(3)] == [0, 460, 920]
    gate = shapes.pins["G"][1]
    assert ((gate[0][0] + gate[1][0]) // 2, (gate[0][1] + gate[1][1]) // 2) == (-460, 1380)
    gates = [box for layer, box in shapes.rects if layer == "poly" and box[1][0] - box[0][0] == 150]
    assert len(gates) == 2
    assert sorted(shapes.pins) == ["G", "SD0", "SD1", "SD2"]
    assert not [layer for layer, _ in shapes.rects if layer in ("nwell", "psdm")]
    pmos = mos_shapes("p", 420, 150, 1)
    wells = [box for layer, box in pmos.rects if layer == "nwell"]
    assert wells and wells[0][1][1] - wells[0][0][1] >= r.NWELL_WIDTH


def test_met1_columns_meet_the_area_rule():
    for w in (420, 840, 2000):
        shapes = mos_shapes("p", w, 150, 1)
        layer, box, _ = shapes.pins["SD0"]
        assert (box[1][0] - box[0][0]) * (box[1][1] - box[0][1]) >= r.MET1_AREA


@pytest.mark.parametrize("args,word", [
    (("n", 415, 150, 1), "w"), (("n", 420, 145, 1), "l"), (("n", 420, 150, 0), "nf"),
    (("x", 420, 150, 1), "kind"), (("n", 421, 150, 1), "grid"), (("n", 420, 150, 1.5), "nf"),
])
def test_mos_template_refuses_bad_parameters(args, word):
    with pytest.raises(ValueError, match=word):
        mos_shapes(*args)


def test_smallest_mos_is_accepted():
    assert mos_shapes("n", r.MOS_MIN_W, r.MOS_MIN_L, 1).pins["G"]


def test_tap_template():
    shapes = tap_shapes("ntap", 2000)
    assert {layer for layer, _ in shapes.rects} == {"tap", "nsdm", "nwell", "licon1", "li1"}
    with pytest.raises(ValueError, match="width"):
        tap_shapes("ptap", 2000, width=285)
    with pytest.raises(ValueError, match="kind"):
        tap_shapes("nokit", 2000)


def test_templates_and_grids_route_through_laygo2():
    templates = load_templates()
    grids = load_grids()
    design = Design(name="routed", libname="test")
    device = templates["nmos"].generate(name="M0", params={"w": 1000, "l": 150, "nf": 1})
    design.place(inst=device, grid=grids["placement"], mn=[3, 0])
    assert list(device.xy) == [1380, 0]
    wires = design.route(grid=grids["met1_met2"], mn=[[3, 2], [5, 2]], via_tag=[True, False])
    rects = [w for w in wires if isinstance(w, lobj.Rect)]
    assert rects[0].layer[0] == "met2" and rects[0].hextension == 0
    assert [list(p) for p in rects[0].xy] == [[1380, 920], [2300, 920]]
    vias = [w for w in wires if isinstance(w, lobj.VirtualInstance)]
    assert len(vias) == 1 and list(vias[0].xy) == [1380, 920]


@pytest.mark.parametrize("name,pitch", [("li1_met1", (340, 460)), ("met1_met2", (460, 460)),
                                        ("met4_met3", (680, 680))])
def test_routing_pitches(name, pitch):
    grid = load_grids()[name]
    assert tuple(int(v) for v in grid.abs2phy[1, 1]) == pitch


def test_pitches_follow_the_rules():
    # a via landing across the track plus the layer's spacing
    assert r.MET1_PITCH == 150 + 2 * 85 + 140
    assert r.MET2_PITCH == 150 + 2 * 85 + 140
    assert r.MET3_PITCH == 200 + 2 * 90 + 300
    assert r.LI1_PITCH == 170 + 170
    assert r.MET4_PITCH >= 200 + 2 * 65 + 300
    assert r.PLACEMENT_PITCH == r.MET1_PITCH == r.MET2_PITCH


@pytest.mark.parametrize("l,pitch", [(150, 460), (170, 460), (180, 920), (500, 920), (2000, 2300)])
def test_finger_pitch_is_whole_tracks(l, pitch):
    from giet_lattice.tech.templates import finger_pitch
    assert finger_pitch(l) == pitch


def test_two_cut_vias():
    from giet_lattice.tech.templates import via1_shapes, via3_shapes
    for shapes, cut in ((via1_shapes(2, "x"), "via"), (via1_shapes(2, "y"), "via"),
                        (via3_shapes(2, "x"), "via3"), (via3_shapes(2, "y"), "via3")):
        cuts = [box for layer, box in shapes.rects if layer == cut]
        assert len(cuts) == 2
    with pytest.raises(ValueError, match="cuts"):
        via1_shapes(0)
    with pytest.raises(ValueError, match="along"):
        via3_shapes(2, "z")
