import csv
import functools
import math
import os
import re
from fractions import Fraction
from pathlib import Path

import klayout.db as kdb
import pytest
from conftest import assert_on_tracks, edge_pin, pins, regions

from giet_lattice import build
from giet_lattice.geometry import check_gds
from giet_lattice.primitives import mirror
from giet_lattice.sim import kit, ngspice
from giet_lattice.tech.layers import DRAWING

ROOT = Path(__file__).resolve().parents[1]
FIXTURES = ROOT / "tests" / "fixtures"
TRACK = 460
CELLS = {name: cell for name, cell in build.load(ROOT / "cells" / "primitives.yaml").items()
         if cell["primitive"] == "mirror"}


def params_of(name):
    params = dict(CELLS[name])
    params.pop("primitive")
    return params


# parameters

@pytest.mark.parametrize("params,word", [
    (dict(kind="q"), "kind"),
    (dict(ratio=[1]), "ratio"),
    (dict(ratio="1:2"), "ratio"),
    (dict(ratio=[1, 0]), "ratio"),
    (dict(ratio=[1, 1.5]), "ratio"),
    (dict(ratio=[1] + [2] * 9), "ratio"),
    (dict(fingers=0), "fingers"),
    (dict(fingers=2.0), "fingers"),
    (dict(dummies=-1), "dummies"),
    (dict(dummies=5), "dummies"),
    (dict(width=0.415), "width"),
    (dict(width=0.5001), "width"),
    (dict(width="wide"), "width"),
    (dict(length=0.145), "length"),
    (dict(length=0.155), "length"),
    (dict(cascode="yes"), "cascode"),
    (dict(cascode_length=1), "cascode_length"),
    (dict(cascode=True, cascode_length=0.145), "cascode_length"),
    (dict(ratio=[1, 2], fingers=1), "ratio"),
    (dict(ratio=[1, 1], fingers=2), "ratio"),
    (dict(ratio=[2, 1, 1], fingers=2), "ratio"),
    (dict(ratio=[1, 3, 4, 5], fingers=2), "ratio"),
])
def test_mirror_refuses_bad_parameters_and_writes_nothing(tmp_path, params, word):
    given = dict(kind="n", ratio=[1, 2], width=0.5, length=2, fingers=2)
    given.update(params)
    with pytest.raises(ValueError, match=word):
        mirror.build("m", tmp_path, **given)
    assert not list(tmp_path.rglob("*"))


@pytest.mark.parametrize("ratio,fingers", [
    ([1, 2], 2), ([1, 4], 2), ([2, 2], 2), ([1, 1], 4), ([2, 1, 1], 4), ([4, 2], 1),
    ([4, 2, 4, 8], 1), ([1, 2, 2], 2), ([3, 2], 2), ([1, 1, 1, 1, 1, 1, 1, 1, 1], 4),
])
def test_accepted_ratios_give_a_palindrome_of_every_unit(ratio, fingers):
    sequence = mirror.arrange(ratio, fingers)
    assert sequence == sequence[::-1]
    assert [sequence.count(k) for k in range(len(ratio))] == [units * fingers // 2 for units in ratio]


def test_the_one_odd_net_takes_the_middle():
    assert mirror.arrange([1, 4], 2) == [1, 1, 0, 1, 1]
    assert mirror.arrange([4, 1], 2) == [0, 0, 1, 0, 0]
    assert mirror.arrange([4, 2], 1) == [0, 1, 0]


# centroids from the generator's own placement

EXTRA = [
    dict(kind="n", ratio=[2, 1, 1], width=0.42, length=2, fingers=4),
    dict(kind="p", ratio=[4, 2, 4, 8], width=3, length=2, fingers=1, cascode=True, cascode_length=0.15,
         dummies=3),
    dict(kind="n", ratio=[1, 2, 4], width=0.42, length=0.5, fingers=2, cascode=True, dummies=0),
    dict(kind="p", ratio=[3, 2], width=1, length=3, fingers=2, dummies=2),
]


def centroids(layout, role):
    """Centroid (x, y) of each net's gates of one role, gate area weighted, in nm from the cell's origin."""
    sums = {}
    for place in layout.placed:
        for finger in place.row.fingers:
            if finger.role == role:
                area = place.row.width * finger.length
                x = place.x0 * TRACK + finger.center
                y = place.bottom * 2 + place.row.width
                total_x, total_y, weight = sums.get(finger.net, (0, 0, 0))
                sums[finger.net] = (total_x + area * x, total_y + area * y, weight + area)
    return {net: (Fraction(x, weight), Fraction(y, 2 * weight)) for net, (x, y, weight) in sums.items()}


@pytest.mark.parametrize("params", [params_of(name) for name in sorted(CELLS)] + EXTRA)
def test_every_output_centroid_is_the_reference_centroid(params):
    layout = mirror.plan(**params)
    roles = ["mirror", "cascode"] if params.get("cascode") else ["mirror"]
    for role in roles:
        found = centroids(layout, role)
        assert sorted(found) == sorted(layout.names)
        assert all(value == found["IN"] for value in found.values()), (role, found)
    fingers = [finger for place in layout.placed for finger in place.row.fingers]
    assert not [f for f in fingers if f.role == "cascode"] or params.get("cascode")


def test_centroid_sum_sees_a_shifted_output():
    layout = mirror.plan(kind="n", ratio=[1, 2], width=0.5, length=2, fingers=2)
    outputs = [finger for finger in layout.placed[0].row.fingers if finger.net == "OUT1"]
    outputs[0].left += TRACK
    outputs[0].right += TRACK
    found = centroids(layout, "mirror")
    assert found["OUT1"] != found["IN"]


def test_centroid_sum_sees_a_row_out_of_step_with_its_image():
    layout = mirror.plan(**params_of("mirror_p_r1_8_8_2_w4_l20_f2"))
    fingers = layout.placed[0].row.fingers
    assert [finger.net for finger in fingers[1:5]] == ["OUT1", "OUT1", "OUT2", "OUT2"]
    for finger, net in zip(fingers[1:5], ["OUT2", "OUT2", "OUT1", "OUT1"]):
        finger.net = net
    found = centroids(layout, "mirror")
    assert found["OUT1"] != found["IN"] and found["OUT2"] != found["IN"]


# folding

FOLDED = sorted(name for name in CELLS if mirror.plan(**params_of(name)).rows > 1)
LONG = {"mirror_n_r1_1_w0p5_l20_f4_c1", "mirror_n_r2_12_1_1_w1_l4_f4", "mirror_p_r1_8_8_2_w4_l20_f2",
        "mirror_p_r1_3_3_2_w1_l20_f4", "mirror_p_r1_2_1_w1_l20_f4"}
MATCHED = {"mirror_p_r1_8_8_2_w4_l20_f2": ("OUT1", "OUT2"), "mirror_p_r1_3_3_2_w1_l20_f4": ("OUT1", "OUT2"),
           "mirror_p_r1_2_2_w1_l3_f2": ("OUT1", "OUT2"), "mirror_n_r2_12_1_1_w1_l4_f4": ("OUT2", "OUT3"),
           "mirror_n_r1_4_1_1_w1_l4_f4": ("OUT2", "OUT3")}


def row_length(row):
    first, last = row.fingers[0], row.fingers[-1]
    return last.right - first.left + mirror.finger_pitch(first.length) - first.length


def test_the_cells_past_210um_are_the_folded_ones():
    assert set(FOLDED) == LONG


@pytest.mark.parametrize("name", sorted(CELLS))
def test_every_row_is_at_most_210um_and_the_fewest_rows_are_used(name):
    params = params_of(name)
    layout = mirror.plan(**params)
    lengths = [row_length(place.row) for place in layout.placed]
    assert max(lengths) <= 210_000 or layout.rows == 1
    if layout.rows > 1:
        length = round(params["length"] * 1000)
        cascode_length = round((params.get("cascode_length") or params["length"]) * 1000)
        cascode, dummies = params.get("cascode", False), params.get("dummies", 1)
        groups = mirror.counts_of(params["ratio"], params["fingers"])
        assert mirror.row_length(sum(groups), length, cascode_length, cascode, dummies) > 210_000
        capacity = mirror.capacity(length, cascode_length, cascode, dummies)
        odd = any(count % 2 for count in groups)
        fewer = [rows for rows in range(2, layout.rows) if not (odd and rows % 2 == 0)]
        assert all(mirror.split(params["ratio"], groups, rows, capacity) is None for rows in fewer)


@pytest.mark.parametrize("name", FOLDED)
def test_folded_rows_are_point_symmetric_at_one_pitch(name):
    layout = mirror.plan(**params_of(name))
    sequences = [[(finger.role, finger.net, finger.length) for finger in place.row.fingers]
                 for place in layout.placed]
    count = layout.rows
    for k in range(count):
        assert sequences[count - 1 - k] == sequences[k][::-1], k
    centres = [2 * place.x0 * TRACK + place.row.columns[-1].x for place in layout.placed]
    assert len(set(centres)) == 1
    pitches = {upper.base - lower.base for lower, upper in zip(layout.placed, layout.placed[1:])}
    assert len(pitches) == 1
    if count % 2:
        groups = mirror.counts_of(params_of(name)["ratio"], params_of(name)["fingers"])
        odd = [k for k, g in enumerate(groups) if g % 2]
        middle = [finger.net for finger in layout.placed[count // 2].row.fingers if finger.role == "mirror"]
        if odd:
            centre = middle[len(middle) // 2 - 1:len(middle) // 2 + 1]
            assert centre == [layout.names[odd[0]]] * 2


@pytest.mark.parametrize("name", FOLDED)
def test_two_rows_face_each_other_across_one_in_track(name):
    layout = mirror.plan(**params_of(name))
    flips = [place.flip for place in layout.placed]
    if layout.rows != 2:
        assert not any(flips)
        return
    lower, upper = layout.placed
    assert flips == [False, True]
    assert lower.gate == upper.gate and "IN" not in layout.channels
    assert lower.bottom + upper.bottom + lower.row.width == 2 * upper.gate * TRACK
    assert min(upper.supplies) > upper.base and max(lower.supplies) < lower.base


@pytest.mark.parametrize("name", sorted(CELLS))
def test_every_row_has_its_own_dummies_at_both_ends(name):
    count = params_of(name).get("dummies", 1)
    for place in mirror.plan(**params_of(name)).placed:
        roles = [finger.role for finger in place.row.fingers]
        assert roles[:count] == roles[-count:] == ["dummy"] * count
        assert "dummy" not in roles[count:-count]


def groups_per_row(layout, net):
    return [sum(1 for f in place.row.fingers if f.role == "mirror" and f.net == net) // 2 for place in layout.placed]


@pytest.mark.parametrize("name", sorted(MATCHED))
def test_equal_unit_outputs_have_the_same_groups_in_every_row(name):
    layout = mirror.plan(**params_of(name))
    first, second = MATCHED[name]
    assert groups_per_row(layout, first) == groups_per_row(layout, second)


@pytest.mark.parametrize("name", sorted(MATCHED))
def test_equal_unit_outputs_swap_tracks_between_a_row_and_its_image(name):
    layout = mirror.plan(**params_of(name))
    first, second = MATCHED[name]
    for k, place in enumerate(layout.placed[:layout.rows // 2]):
        image = layout.placed[layout.rows - 1 - k]
        if first in place.buses and second in place.buses:
            assert (place.local(place.buses[first]), place.local(place.buses[second])) == (
                image.local(image.buses[second]), image.local(image.buses[first]))


@pytest.mark.parametrize("name", sorted(CELLS))
def test_a_rail_track_lies_between_any_two_output_buses(name):
    for place in mirror.plan(**params_of(name)).placed:
        outputs = sorted(track for net, track in place.buses.items() if net != "VCAS")
        for low, high in zip(outputs, outputs[1:]):
            assert any(low < track < high for track in place.supplies), (low, high)


@pytest.mark.parametrize("name", sorted(CELLS))
def test_dummy_count_is_what_the_cell_draws(name):
    params = params_of(name)
    _, text = mirror.generate(**params, name=name)
    drawn = [line for line in text.splitlines() if line.startswith("XD")]
    assert mirror.dummy_devices(**params) == len(drawn) == 2 * params.get("dummies", 1) * mirror.plan(**params).rows


@pytest.mark.parametrize("name", sorted(CELLS))
def test_mirror_places_and_routes_on_the_grids(name):
    designs, _ = mirror.generate(**params_of(name), name=name)
    assert_on_tracks(designs[-1], TRACK)


# layout of the listed cells

@pytest.fixture(scope="module")
def cells(tmp_path_factory):
    folder = tmp_path_factory.mktemp("mirrors")
    build.build(CELLS, folder, list(CELLS))
    return {name: (folder / "gds" / f"{name}.gds", folder / "spice" / f"{name}.spice") for name in CELLS}


@pytest.mark.parametrize("name", sorted(CELLS))
def test_mirror_passes_the_geometry_check(cells, name):
    assert check_gds(cells[name][0]) == []


@pytest.mark.parametrize("name", sorted(CELLS))
def test_mirror_boundary_starts_at_the_origin_and_holds_the_cell(cells, name):
    top, _ = regions(cells[name][0])
    boxes = list(kdb.Region(top.shapes(top.layout().layer(*DRAWING["prBoundary"]))).each())
    assert len(boxes) == 1
    box = boxes[0].bbox()
    assert (box.left, box.bottom) == (0, 0)
    assert box.width() % TRACK == 0 and box.height() % TRACK == 0
    assert box == top.bbox()
    assert (box.width(), box.height()) == mirror.plan(**params_of(name)).size


@pytest.mark.parametrize("name", sorted(CELLS))
def test_mirror_ports_are_on_the_edges_on_tracks_and_take_the_next_via(cells, name):
    params = params_of(name)
    top, _ = regions(cells[name][0])
    width, height = top.bbox().width(), top.bbox().height()
    rail = "VSS" if params["kind"] == "n" else "VDD"
    sides = {"IN": ["left"], rail: ["bottom", "top"]}
    sides.update({f"OUT{k}": ["right"] for k in range(1, len(params["ratio"]))})
    if params.get("cascode"):
        sides["VCAS"] = ["left"]
    found = pins(cells[name][0])
    assert sorted(found) == sorted(sides)

    for net, expected in sides.items():
        touched = []
        for layer, box in found[net]:
            side, depth, across = edge_pin(box, width, height, TRACK)
            touched.append(side)
            if net == rail:
                assert layer == "met1" and across >= 260 and depth >= 320, (net, box)   # via1 on met1
            else:
                assert layer == "met2" and across >= 280 and depth >= 280, (net, box)   # via2 on met2
        assert sorted(touched) == expected, net


def gates(gds_path):
    """(centre x, length, bottom, top) of every gate, poly over diffusion, in nm."""
    _, region = regions(gds_path)
    found = []
    for polygon in (region("poly") & region("diff")).each():
        box = polygon.bbox()
        found.append((box.center().x, box.width(), box.bottom, box.top))
    return sorted(found)


@pytest.mark.parametrize("name", sorted(CELLS))
def test_gates_in_the_gds_sit_where_the_plan_puts_them(cells, name):
    layout = mirror.plan(**params_of(name))
    width = layout.placed[0].row.width
    expected = sorted((x, finger.length, y, y + width) for finger, x, y in layout.fingers())
    assert gates(cells[name][0]) == expected


def devices(spice_path):
    return [line.split() for line in spice_path.read_text().splitlines() if line.startswith("X")]


@pytest.mark.parametrize("name", sorted(CELLS))
def test_netlist_holds_every_finger_and_dummy_at_its_size(cells, name):
    params = params_of(name)
    spice_path = cells[name][1]
    rail = "VSS" if params["kind"] == "n" else "VDD"
    model = "sky130_fd_pr__nfet_01v8" if params["kind"] == "n" else "sky130_fd_pr__pfet_01v8"
    outputs = [f"OUT{k}" for k in range(1, len(params["ratio"]))]
    ports = ["IN"] + outputs + (["VCAS"] if params.get("cascode") else []) + [rail]
    assert spice_path.read_text().splitlines()[1] == f".subckt {name} {' '.join(ports)}"

    rows = devices(spice_path)
    fingers = params["fingers"]
    width, length = f"w={params['width']:g}", f"l={params['length']:g}"
    mirrors = [row for row in rows if row[0].startswith("XM")]
    dummies = [row for row in rows if row[0].startswith("XD")]
    cascodes = [row for row in rows if row[0].startswith("XC")]
    assert len(rows) == len(mirrors) + len(dummies) + len(cascodes)
    assert len(mirrors) == sum(params["ratio"]) * fingers
    assert len(dummies) == mirror.dummy_devices(**params)
    assert all(row[1:6] == [rail] * 4 + [model] for row in dummies)
    assert all(row[2:6] == ["IN", rail, rail, model] for row in mirrors)
    assert {tuple(row[6:]) for row in mirrors + dummies} == {(width, length)}
    for line in spice_path.read_text().splitlines():
        assert " m=" not in line.lower()

    drains = cascodes if params.get("cascode") else mirrors
    for k, net in enumerate(["IN"] + outputs):
        assert sum(row[1] == net for row in drains) == params["ratio"][k] * fingers, net
    if params.get("cascode"):
        assert len(cascodes) == len(mirrors)
        assert all(row[2] == "VCAS" and row[4] == rail and row[5] == model for row in cascodes)
        assert {tuple(row[6:]) for row in cascodes} == {(width, f"l={params['cascode_length']:g}")}
        # each cascode's source is one mirror finger's drain, and no other's
        middles = sorted(row[3] for row in cascodes)
        assert middles == sorted(row[1] for row in mirrors) and len(set(middles)) == len(middles)


# ratio sigma against the hand calculation
#
# The kit draws one threshold shift a device, A AGAUSS / sqrt(w l), in the
# subcircuits of models_fet.spice, with A from models_global.spice
# (sw_mm_vth0_<device>). For nfet_01v8 the shift is scaled by the width and
# length terms of delvto; for pfet_01v8 it is added after them. The current
# factor has a constant too (sw_mm_tox_lv), but its deltox line is a comment
# in both subcircuits, so it adds nothing.
#
# A ratio's error is gm/Id times the threshold difference of the two
# groups, each the mean of its fingers, so
#     sigma = gm/Id * s_finger * sqrt(1/n_ref + 1/n_out)
# with gm/Id of the reference measured by the bench at tt.

SIGMA_SHARE = 0.25
MODELS = "continuous/models_fet.spice"
DRAW = re.compile(r"agauss\s*\(\s*0\s*,\s*1(\.0*)?\s*,\s*1\s*\)", re.IGNORECASE)


@functools.lru_cache(maxsize=None)
def device_text(device):
    """Parameters and options of a device's subcircuit, with the mismatch draw named 'draw'."""
    combined = kit.default_kit().combined
    statements = kit._statements(combined / MODELS)
    start = next((index for index, (_, text) in enumerate(statements)
                  if text.split()[:2] == [".subckt", device]), None)
    if start is None:
        raise kit.KitError(f"{device} is not in {MODELS}")
    body = []
    for _, text in statements[start + 1:]:
        if text.split()[0].lower() == ".ends":
            return tuple(DRAW.sub("draw", text) for text in body)
        body.append(text)
    raise kit.KitError(f"{device} has no .ends")


def finger_sigma_v(device, width_um, length_um):
    """Threshold sigma of one finger: delvto with the draw at one, less delvto with it at zero."""
    body = device_text(device)
    text = " ".join(body)
    if re.search(r"sw_mm_tox", text, re.IGNORECASE):
        raise kit.KitError(f"{device} applies a current-factor mismatch this calculation leaves out")
    scope = kit.Scope(kit.default_kit().scope(), where=device)
    for line in body:
        if line.split()[0].lower() == ".param":
            for name, value in kit._assignments(line[len(".param"):], device)[1]:
                scope.define(name, value, device)
    delvto = [value for line in body if line[0].lower() == "m"
              for name, value in kit._assignments(line, device)[1] if name == "delvto"]
    if len(delvto) != 1:
        raise kit.KitError(f"{device} has {len(delvto)} delvto terms")
    shifts = []
    for draw in (0.0, 1.0):
        scope.values.clear()
        for name, value in (("w", width_um), ("l", length_um), ("mult", 1.0), ("mc_mm_switch", 1.0),
                            ("mismatch_factor", 1.0), ("draw", draw)):
            scope.set(name, value)
        shifts.append(scope.evaluate(delvto[0], device))
    return shifts[1] - shifts[0]


def hand_sigma_pct(params, output, gm_id):
    device = "sky130_fd_pr__nfet_01v8" if params["kind"] == "n" else "sky130_fd_pr__pfet_01v8"
    finger = finger_sigma_v(device, params["width"], params["length"])
    counts = [units * params["fingers"] for units in params["ratio"]]
    return 100 * gm_id * finger * math.sqrt(1 / counts[0] + 1 / counts[output])


def within(measured, expected, share=SIGMA_SHARE):
    if not (math.isfinite(measured) and math.isfinite(expected)) or expected <= 0:
        raise ValueError(f"cannot compare {measured} with {expected}")
    return abs(measured / expected - 1) <= share


def run_values(values_path, log_path):
    """Sigma of each ratio row at tt, and gm/Id of each reference in the tt run, from a sign-off run."""
    sigmas = {}
    with open(values_path, newline="") as stream:
        for row in csv.DictReader(stream):
            if row["row"].startswith("mirror_sigma_") and row["where"].startswith("tt"):
                sigmas[row["row"][len("mirror_sigma_"):]] = float(row["value"])
    gm_id = {}
    for line in Path(log_path).read_text().splitlines():
        match = re.match(r"^gm_id_(\w+) = (\S+)$", line.strip())
        if match:
            gm_id[match.group(1)] = float(match.group(2))
    if not sigmas or not gm_id:
        raise ValueError(f"{values_path} or {log_path} holds no mirror figures")
    return sigmas, gm_id


def test_kit_constants_are_read_from_the_kit():
    assert kit.mismatch_constant("sky130_fd_pr__nfet_01v8") == pytest.approx(3.356e-3)
    assert kit.mismatch_constant("sky130_fd_pr__pfet_01v8") == pytest.approx(5.856e-3)
    assert kit.default_kit().scope().lookup("sw_mm_tox_lv") == pytest.approx(3.443e-3 * 4.148e-9)
    for device in ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"):
        assert "sw_mm_tox" not in " ".join(device_text(device)).lower()
    assert finger_sigma_v("sky130_fd_pr__pfet_01v8", 1, 4) == pytest.approx(5.856e-3 / 2)
    assert finger_sigma_v("sky130_fd_pr__nfet_01v8", 0.5, 4) == pytest.approx(
        3.356e-3 / math.sqrt(2) * (0.016 + 0.992) * (0.49 + 0.965) * (0.028 + 0.999))


def test_a_device_missing_from_the_kit_fails():
    with pytest.raises(kit.KitError, match="not in"):
        finger_sigma_v("sky130_fd_pr__nfet_09v9", 1, 1)


@pytest.mark.parametrize("measured,expected,kept", [
    (1.249, 1.0, True), (1.251, 1.0, False), (0.751, 1.0, True), (0.749, 1.0, False),
])
def test_comparison_takes_a_quarter_either_side(measured, expected, kept):
    assert within(measured, expected) is kept


@pytest.mark.parametrize("measured,expected", [(float("nan"), 1.0), (1.0, 0.0), (1.0, float("inf"))])
def test_comparison_refuses_what_it_cannot_compare(measured, expected):
    with pytest.raises(ValueError):
        within(measured, expected)


def test_run_values_refuse_a_run_without_mirror_figures(tmp_path):
    (tmp_path / "values.csv").write_text("row,where,value,unit,netlist\nother,tt,1,%,layout\n")
    (tmp_path / "run.log").write_text("gm_id_n = 9\n")
    with pytest.raises(ValueError, match="no mirror figures"):
        run_values(tmp_path / "values.csv", tmp_path / "run.log")
    with pytest.raises(FileNotFoundError):
        run_values(tmp_path / "missing.csv", tmp_path / "run.log")


@pytest.mark.parametrize("tag", sorted(
    f"{name[len('mirror_'):]}_out{k}" for name in CELLS for k in range(1, len(CELLS[name]["ratio"]))))
def test_ratio_sigma_is_the_hand_calculation_within_a_quarter(tag):
    sigmas, gm_id = run_values(FIXTURES / "mirror_values.csv", FIXTURES / "mirror_ratio_tt.txt")
    cell, output = tag.rsplit("_out", 1)
    expected = hand_sigma_pct(params_of(f"mirror_{cell}"), int(output), gm_id[cell])
    assert within(sigmas[tag], expected), (sigmas[tag], expected)


# the sigma rows' bench

BENCHES = ROOT / "benches" / "primitives"


def deck_lines(name):
    lines = (BENCHES / name).read_text().splitlines()[1:]
    return [line for line in lines if line.strip() and not line.startswith("*")]


def test_sigma_bench_is_the_ratio_bench_at_in_voltage():
    ratio, sigma = deck_lines("mirror_ratio.sp"), deck_lines("mirror_sigma.sp")
    assert all(line in ratio for line in sigma)
    figures = {line.split()[1] for line in ratio if line.startswith("let error_pct_")}
    assert figures == {line.split()[1] for line in sigma if line.startswith("let error_pct_")}
    assert len(figures) == sum(len(cell["ratio"]) - 1 for cell in CELLS.values())
    assert not [line for line in sigma if line.startswith(("dc ", "let gm_id", "let error_lo", "let error_hi"))]


def test_sigma_bench_gives_the_ratio_bench_figures(cells, tmp_path):
    library = Path(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "combined", "sky130.lib.spice")
    header = [f".lib {library} tt", ".temp 27", ".param vdd=1.8"]
    header += [f".include {spice}" for _, spice in cells.values()]
    found = {}
    for name in ("mirror_ratio.sp", "mirror_sigma.sp"):
        title, body = (BENCHES / name).read_text().split("\n", 1)
        log = ngspice.run_log(tmp_path / name, "\n".join([title] + header + [body]))
        found[name] = {match.group(1): float(match.group(2)) for match in
                       re.finditer(r"^(error_pct_\w+) = (\S+)$", log, re.MULTILINE)}
    assert found["mirror_sigma.sp"]
    assert found["mirror_sigma.sp"] == pytest.approx(found["mirror_ratio.sp"], abs=1e-6)
