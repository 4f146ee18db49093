import os
import subprocess
import sys
from pathlib import Path

import pytest

from giet_lattice.geometry import OPEN_RING, check_gds

sys.path.insert(0, str(Path(__file__).parent / "cases"))
import geometry_cases as cases  # noqa: E402

SOURCE = Path(__file__).resolve().parents[1] / "src"


def run_cli(*paths):
    environment = dict(os.environ, PYTHONPATH=str(SOURCE))
    return subprocess.run(
        [sys.executable, "-m", "giet_lattice.geometry", *map(str, paths)],
        env=environment, capture_output=True, text=True,
    )


def problems_for(draw, folder):
    return check_gds(draw(folder))


RING = "ring test_top/guardring_ptap_test at 0,0"
GATE = "(0.425,0;0.575,0.5)"
NMOS_UNRINGED = f"NMOS gate at {GATE} lies in no p-tap ring"


# clean layouts

def test_closed_ptap_ring_around_nmos_passes(tmp_path):
    assert problems_for(cases.nmos_in_ptap, tmp_path) == []


def test_closed_rings_around_nmos_and_pmos_pass(tmp_path):
    assert problems_for(cases.nmos_and_pmos, tmp_path) == []


# broken rings

def test_ring_with_side_removed_fails(tmp_path):
    assert problems_for(cases.ring_side_removed, tmp_path) == [f"{RING}: {OPEN_RING}", NMOS_UNRINGED]


def test_ring_with_one_grid_step_gap_fails(tmp_path):
    assert problems_for(cases.ring_gap, tmp_path) == [f"{RING}: {OPEN_RING}", NMOS_UNRINGED]


def test_ring_closed_only_at_a_corner_point_fails(tmp_path):
    assert problems_for(cases.ring_corner_missing, tmp_path) == [f"{RING}: {OPEN_RING}", NMOS_UNRINGED]


def test_ring_with_crossbar_fails(tmp_path):
    problems = problems_for(cases.ring_crossbar, tmp_path)
    assert problems == [f"{RING}: tap encloses 2 holes", NMOS_UNRINGED]


def test_ring_with_stray_tap_piece_fails(tmp_path):
    problems = problems_for(cases.ring_stray_tap, tmp_path)
    assert problems == [f"{RING}: tap in 2 pieces", NMOS_UNRINGED]


def test_ring_cell_without_tap_fails(tmp_path):
    assert problems_for(cases.ring_without_tap, tmp_path) == [f"{RING}: no tap", NMOS_UNRINGED]


def test_ring_under_both_implants_fails(tmp_path):
    problems = problems_for(cases.ring_under_both_implants, tmp_path)
    assert problems == [f"{RING}: tap under both psdm and nsdm", NMOS_UNRINGED]


def test_ring_under_no_implant_fails(tmp_path):
    problems = problems_for(cases.ring_under_no_implant, tmp_path)
    assert problems == [f"{RING}: tap under no implant", NMOS_UNRINGED]


def test_ring_implant_flush_with_tap_passes(tmp_path):
    assert problems_for(cases.ring_implant_flush, tmp_path) == []


def test_ring_implant_5nm_short_of_tap_fails(tmp_path):
    problems = problems_for(cases.ring_implant_short, tmp_path)
    assert problems == [f"{RING}: tap partly outside psdm", NMOS_UNRINGED]


def test_device_nsdm_abutting_ptap_passes(tmp_path):
    assert problems_for(cases.nsdm_abutting_ptap, tmp_path) == []


def test_device_nsdm_5nm_over_ptap_fails(tmp_path):
    problems = problems_for(cases.nsdm_over_ptap_edge, tmp_path)
    assert problems == [f"{RING}: tap under both psdm and nsdm", NMOS_UNRINGED]


# devices outside the right ring

def test_missing_ring_fails(tmp_path):
    assert problems_for(cases.no_ring, tmp_path) == [NMOS_UNRINGED]


def test_pmos_without_ring_fails(tmp_path):
    assert problems_for(cases.pmos_without_ring, tmp_path) == [f"PMOS gate at {GATE} lies in no n-tap ring"]


def test_pmos_in_ptap_ring_fails(tmp_path):
    assert problems_for(cases.pmos_in_ptap, tmp_path) == [f"PMOS gate at {GATE} lies in no n-tap ring"]


def test_nmos_in_ntap_ring_fails(tmp_path):
    problems = problems_for(cases.nmos_in_ntap, tmp_path)
    assert len(problems) == 1
    assert "NMOS gate" in problems[0]


def test_nmos_in_ntap_ring_with_filled_well_fails(tmp_path):
    problems = problems_for(cases.nmos_in_filled_ntap, tmp_path)
    assert any("NMOS" in problem for problem in problems)


def test_gate_without_implant_fails(tmp_path):
    problems = problems_for(cases.unimplanted_gate, tmp_path)
    assert problems == [f"gate at {GATE} lies wholly under neither nsdm nor psdm"]


def test_gate_5nm_out_of_its_implant_fails(tmp_path):
    problems = problems_for(cases.gate_implant_short, tmp_path)
    assert problems == [f"gate at {GATE} lies wholly under neither nsdm nor psdm"]


def test_gate_under_both_implants_fails(tmp_path):
    problems = problems_for(cases.gate_under_both_implants, tmp_path)
    assert problems == [f"gate at {GATE} lies under both nsdm and psdm"]


def test_psdm_5nm_over_nmos_gate_fails(tmp_path):
    problems = problems_for(cases.psdm_over_gate_edge, tmp_path)
    assert problems == [f"gate at {GATE} lies under both nsdm and psdm"]


def test_psdm_abutting_nmos_gate_passes(tmp_path):
    assert problems_for(cases.psdm_abutting_gate, tmp_path) == []


@pytest.mark.parametrize("draw", [cases.nmos_in_ntap_in_ptap, cases.nmos_in_ntap_in_ptap_inner_first])
def test_nmos_in_ntap_ring_nested_in_ptap_ring_fails(tmp_path, draw):
    assert problems_for(draw, tmp_path) == [NMOS_UNRINGED]


def test_nmos_across_nested_ntap_ring_fails(tmp_path):
    problems = problems_for(cases.nmos_across_inner_ring, tmp_path)
    assert problems == ["NMOS gate at (0.425,1.55;0.575,2.05) lies in no p-tap ring"]


def test_nmos_across_hole_edge_fails_on_both_implants(tmp_path):
    # a gate over the tap brings its nsdm onto the p-tap and lies on the ring's psdm
    problems = problems_for(cases.device_half_outside, tmp_path)
    assert problems == [
        f"{RING}: tap under both psdm and nsdm",
        "gate at (-1.075,0;-0.925,0.5) lies under both nsdm and psdm",
    ]


def test_nmos_in_ring_cell_inside_hole_passes(tmp_path):
    assert problems_for(cases.nmos_in_ring_cell_inside_hole, tmp_path) == []


def test_nmos_in_ring_cell_outside_hole_fails(tmp_path):
    problems = problems_for(cases.nmos_in_ring_cell_outside_hole, tmp_path)
    assert problems == ["NMOS gate at (20.425,0;20.575,0.5) lies in no p-tap ring"]


# poly resistors

def test_resistor_in_ptap_ring_passes(tmp_path):
    assert problems_for(cases.resistor_in_ptap, tmp_path) == []


def test_resistor_flush_with_hole_edge_passes(tmp_path):
    assert problems_for(cases.resistor_flush_with_hole_edge, tmp_path) == []


def test_resistor_5nm_past_hole_edge_fails(tmp_path):
    problems = problems_for(cases.resistor_past_hole_edge, tmp_path)
    assert problems == ["poly resistor body at (1.655,-0.2;2.005,0.7) lies in no p-tap ring"]


def test_resistor_across_hole_edge_fails(tmp_path):
    problems = problems_for(cases.resistor_across_hole_edge, tmp_path)
    assert problems == ["poly resistor body at (1.8,-0.2;2.15,0.7) lies in no p-tap ring"]


def test_resistor_outside_ring_fails(tmp_path):
    problems = problems_for(cases.resistor_outside_ring, tmp_path)
    assert len(problems) == 1
    assert "poly resistor body" in problems[0] and "p-tap" in problems[0]


def test_resistor_without_any_ring_fails(tmp_path):
    problems = problems_for(cases.resistor_without_ring, tmp_path)
    assert len(problems) == 1
    assert "poly resistor body" in problems[0]


def test_resistor_in_ntap_ring_fails(tmp_path):
    problems = problems_for(cases.resistor_in_ntap, tmp_path)
    assert len(problems) == 1
    assert "poly resistor body" in problems[0]


# files with nothing valid to check

def test_no_ring_and_no_device_fails(tmp_path):
    assert problems_for(cases.empty, tmp_path) == ["no guard ring and no device to check"]


def test_missing_file_fails(tmp_path):
    assert problems_for(cases.missing, tmp_path) == ["no such file"]


def test_garbled_file_fails(tmp_path):
    problems = problems_for(cases.garbled, tmp_path)
    assert len(problems) == 1
    assert problems[0].startswith("unreadable")


def test_two_top_cells_fail(tmp_path):
    assert problems_for(cases.two_tops, tmp_path) == ["2 top cells, expected exactly one"]


# command line

def test_cli_fails_on_failing_file(tmp_path):
    path = cases.ring_gap(tmp_path)
    result = run_cli(path)
    assert result.returncode == 1
    assert result.stdout.startswith(f"FAIL {path}: ")


def test_cli_names_open_ring(tmp_path):
    path = cases.ring_side_removed(tmp_path)
    result = run_cli(path)
    assert result.returncode == 1
    assert f"{RING}: {OPEN_RING}" in result.stdout


def test_cli_on_empty_build_does_not_name_open_ring(tmp_path):
    # an empty build leaves the shell pattern unexpanded
    path = tmp_path / "gds" / "*.gds"
    result = run_cli(path)
    assert result.returncode == 1
    assert result.stdout == f"FAIL {path}: no such file\n"
    assert OPEN_RING not in result.stdout


def test_cli_fails_without_arguments():
    assert run_cli().returncode == 1


def test_cli_passes_clean_file(tmp_path):
    path = cases.nmos_and_pmos(tmp_path)
    result = run_cli(path)
    assert result.returncode == 0
    assert result.stdout == f"PASS {path}\n"


def test_mim_array_alone_needs_no_ring(tmp_path):
    assert problems_for(cases.mim_only, tmp_path) == []


def test_mim_array_does_not_excuse_an_unringed_device(tmp_path):
    assert any("NMOS" in problem for problem in problems_for(cases.mim_beside_unringed_nmos, tmp_path))
