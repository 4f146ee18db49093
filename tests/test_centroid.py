import os
import subprocess
import sys
from fractions import Fraction
from pathlib import Path

import klayout.db as db
import pytest

from giet_lattice import geometry
from giet_lattice.geometry import centroid, check_gds, compare
from giet_lattice.primitives import mirror

sys.path.insert(0, str(Path(__file__).parent / "cases"))
import geometry_cases as cases  # noqa: E402

SOURCE = Path(__file__).resolve().parents[1] / "src"


def problems_for(draw, folder, *args):
    return check_gds(draw(folder, *args))


def run_cli(*paths):
    environment = dict(os.environ, PYTHONPATH=str(SOURCE))
    return subprocess.run(
        [sys.executable, "-m", "giet_lattice.geometry", *map(str, paths)],
        env=environment, capture_output=True, text=True,
    )


# centroids

def boxes(*corners):
    return [db.Polygon(db.Box(*corner)) for corner in corners]


def test_centroid_is_area_weighted_and_exact():
    # 2:1 areas, centres at 1 and 4
    assert centroid(boxes((0, 0, 2, 2), (3, 0, 5, 1))) == (Fraction(2), Fraction(5, 6))


def test_centroid_of_polygon_with_hole():
    ring = db.Polygon(db.Box(0, 0, 6, 6))
    ring.insert_hole(db.Box(0, 0, 6, 6).enlarged(-2, -2))
    notch = db.Polygon([db.Point(0, 0), db.Point(0, 2), db.Point(1, 2), db.Point(1, 1), db.Point(2, 1),
                        db.Point(2, 0)])
    assert centroid([ring]) == (3, 3)
    assert centroid([notch]) == (Fraction(5, 6), Fraction(5, 6))


@pytest.mark.parametrize("offset, verdict", [
    ((1, 0), None),
    ((0, -1), None),
    ((2, 0), "centroids of A and B differ by 2 nm"),
    # 1 nm in x and in y is 1.414 nm apart
    ((1, 1), "centroids of A and B differ by 1.414 nm"),
])
def test_limit_is_a_distance_of_1nm(offset, verdict):
    dx, dy = offset
    groups = {"A": boxes((0, 0, 10, 10)), "B": boxes((dx, dy, 10 + dx, 10 + dy))}
    assert compare("centroids", "A", "B", groups) == verdict


def test_limit_scales_with_database_unit():
    groups = {"A": boxes((0, 0, 10, 10)), "B": boxes((2, 0, 12, 10)), "C": boxes((3, 0, 13, 10))}
    assert compare("centroids", "A", "B", groups, Fraction(1, 2)) is None
    assert compare("centroids", "A", "C", groups, Fraction(1, 2)) == "centroids of A and C differ by 1.5 nm"


# pairs

def test_centred_pair_passes(tmp_path):
    assert problems_for(cases.pair_centred, tmp_path) == []


def test_pair_finger_5nm_off_fails(tmp_path):
    assert problems_for(cases.pair_finger_off, tmp_path, 5) == ["centroids of G1 and G2 differ by 2.5 nm"]


def test_pair_centroids_1nm_apart_pass(tmp_path):
    assert problems_for(cases.pair_finger_off, tmp_path, 2) == []


def test_pair_centroids_1p5nm_apart_fail(tmp_path):
    assert problems_for(cases.pair_finger_off, tmp_path, 3) == ["centroids of G1 and G2 differ by 1.5 nm"]


@pytest.mark.parametrize("draw", [cases.pair_a_left_of_b, cases.pair_b_left_of_a])
def test_unequal_pair_centroids_fail_in_both_orders(tmp_path, draw):
    assert problems_for(draw, tmp_path) == ["centroids of G1 and G2 differ by 2000 nm"]


def test_pair_centroids_are_area_weighted(tmp_path):
    assert problems_for(cases.pair_area_weighted, tmp_path) == []


def test_pair_without_labels_fails(tmp_path):
    assert problems_for(cases.pair_without_labels, tmp_path) == ["pair cell lacks label G1, G2"]


def test_pair_without_g2_fails(tmp_path):
    assert problems_for(cases.pair_without_g2, tmp_path) == ["pair cell lacks label G2"]


def test_cell_labelled_as_pair_is_checked_whatever_its_name(tmp_path):
    assert problems_for(cases.pair_labels_on_other_cell, tmp_path) == ["centroids of G1 and G2 differ by 2000 nm"]


def test_other_cell_keeps_ring_checks_only(tmp_path):
    assert problems_for(cases.unlabelled_cell_off_centre, tmp_path) == []


def test_pair_gate_without_label_fails(tmp_path):
    problems = problems_for(cases.pair_unconnected_gate, tmp_path)
    assert problems == ["gate at (3,0;3.15,1) has no side (connects to no port label)"]


def test_pair_gate_on_both_sides_fails(tmp_path):
    # the gate shorts the G1 and G2 bars, so every active gate has both
    problems = problems_for(cases.pair_gate_on_both_sides, tmp_path)
    assert problems == [f"gate at ({x},0;{x}.15,1) has no side (connects to G1, G2)" for x in range(1, 6)] + [
        "no gate on G1", "no gate on G2"]


@pytest.mark.parametrize("draw", [cases.pair_dummies_on_one_end, cases.pair_dummies_on_source])
def test_pair_dummies_are_left_out(tmp_path, draw):
    assert problems_for(draw, tmp_path) == []


def test_pair_dummy_on_a_drain_fails(tmp_path):
    assert problems_for(cases.pair_dummies_on_drain, tmp_path) == [
        "gate at (0,0;0.15,1) has no side (connects to D1)",
        "gate at (5,0;5.15,1) has no side (connects to D1)",
    ]


def test_pair_label_off_its_metal_fails(tmp_path):
    assert problems_for(cases.pair_label_off_metal, tmp_path) == [
        "label G1 at 0.085,1.65 touches no li1",
        "gate at (1,0;1.15,1) has no side (connects to no port label)",
        "gate at (4,0;4.15,1) has no side (connects to no port label)",
        "no gate on G1",
    ]


def test_trace_that_cannot_run_fails(tmp_path, monkeypatch):
    def broken(*args):
        raise RuntimeError("no netlist")

    monkeypatch.setattr(geometry, "Trace", broken)
    assert problems_for(cases.pair_centred, tmp_path) == ["connectivity not traced (no netlist)"]


def test_cli_names_moved_finger(tmp_path):
    path = cases.pair_finger_off(tmp_path, 5)
    result = run_cli(path)
    assert result.returncode == 1
    assert result.stdout == f"FAIL {path}: centroids of G1 and G2 differ by 2.5 nm\n"


def test_cli_passes_centred_pair(tmp_path):
    path = cases.pair_centred(tmp_path)
    result = run_cli(path)
    assert (result.returncode, result.stdout) == (0, f"PASS {path}\n")


# mirrors

@pytest.mark.parametrize("draw", [cases.mirror_centred, cases.mirror_two_outputs_centred])
def test_centred_mirror_passes(tmp_path, draw):
    assert problems_for(draw, tmp_path) == []


@pytest.mark.parametrize("draw, output", [(cases.mirror_out1_off, "OUT1"), (cases.mirror_out2_off, "OUT2")])
def test_mirror_output_5nm_off_fails(tmp_path, draw, output):
    assert problems_for(draw, tmp_path) == [f"centroids of IN and {output} differ by 2.5 nm"]


def test_mirror_output_out_of_order_fails(tmp_path):
    assert problems_for(cases.mirror_out1_out_of_order, tmp_path) == ["centroids of IN and OUT1 differ by 2000 nm"]


def test_cascode_mirror_passes(tmp_path):
    assert problems_for(cases.mirror_cascode_centred, tmp_path) == []


def test_cascode_mirror_device_off_fails(tmp_path):
    problems = problems_for(cases.mirror_cascode_main_off, tmp_path)
    assert problems == ["centroids of IN and OUT1 differ by 2.5 nm"]


def test_cascode_off_fails(tmp_path):
    problems = problems_for(cases.mirror_cascode_off, tmp_path)
    assert problems == ["cascode centroids of IN and OUT1 differ by 2.5 nm"]


def test_mirror_drain_without_label_fails(tmp_path):
    problems = problems_for(cases.mirror_drain_unlabelled, tmp_path)
    assert problems == ["gate at (6.5,0;6.65,1) has no unit (drain reaches no port label)"]


def test_cascode_drain_without_label_fails_both_devices(tmp_path):
    problems = problems_for(cases.mirror_cascode_drain_unlabelled, tmp_path)
    assert problems == [
        "gate at (6.5,0;6.65,1) has no unit (drain reaches no port label)",
        "gate at (7.15,0;7.3,1) has no unit (drain reaches no port label)",
    ]


def test_mirror_drain_on_two_labels_fails(tmp_path):
    problems = problems_for(cases.mirror_drain_on_two_labels, tmp_path)
    assert problems == ["gate at (6.5,0;6.65,1) has no unit (drain reaches IN, OUT1)"]


def test_mirror_without_labels_fails(tmp_path):
    assert problems_for(cases.mirror_without_labels, tmp_path) == ["mirror cell lacks label OUT1"]


def test_mirror_outputs_must_run_from_1(tmp_path):
    assert problems_for(cases.mirror_outputs_skip_one, tmp_path) == ["outputs OUT1, OUT3 are not numbered 1 to 2"]


# a folded mirror from the generator

FOLDED = dict(kind="p", ratio=[1, 8, 8, 2], width=4, length=20, fingers=2)


def test_folded_mirror_passes(tmp_path):
    gds_path, _ = mirror.build("mirror_folded", tmp_path, **FOLDED)
    assert check_gds(gds_path) == []


def test_folded_mirror_with_a_row_out_of_step_with_its_image_fails(tmp_path, monkeypatch):
    fold = mirror.fold

    def shifted(*args):
        rows = fold(*args)
        rows[0][:2] = rows[0][1::-1]
        return rows

    monkeypatch.setattr(mirror, "fold", shifted)
    gds_path, _ = mirror.build("mirror_shifted", tmp_path, **FOLDED)
    assert check_gds(gds_path) == ["centroids of IN and OUT1 differ by 5175 nm",
                                   "centroids of IN and OUT2 differ by 5175 nm"]
