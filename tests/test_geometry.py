import os
import subprocess
import sys
from pathlib import Path

import pytest

from giet_lattice.geometry import check_gds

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


# clean layouts

def test_closed_ptap_ring_around_nmos_passes(tmp_path):
    assert problems_for(cases.nmos_in_ptap, tmp_path) == []


def test_closed_rings_around_nmos_and_pmos_pass(tmp_path):
    assert problems_for(cases.nmos_and_pmos, tmp_path) == []


# broken rings

def test_ring_with_side_removed_fails(tmp_path):
    problems = problems_for(cases.ring_side_removed, tmp_path)
    assert any("0 holes" in problem for problem in problems)
    assert any("NMOS gate" in problem for problem in problems)


def test_ring_with_one_grid_step_gap_fails(tmp_path):
    problems = problems_for(cases.ring_gap, tmp_path)
    assert any("0 holes" in problem for problem in problems)


# devices outside the right ring

def test_missing_ring_fails(tmp_path):
    problems = problems_for(cases.no_ring, tmp_path)
    assert len(problems) == 1
    assert "NMOS gate" in problems[0] and "p-tap" in problems[0]


def test_nmos_in_ntap_ring_fails(tmp_path):
    problems = problems_for(cases.nmos_in_ntap, tmp_path)
    assert len(problems) == 1
    assert "NMOS gate" in problems[0]


def test_nmos_in_ntap_ring_with_filled_well_fails(tmp_path):
    problems = problems_for(cases.nmos_in_filled_ntap, tmp_path)
    assert any("NMOS" in problem for problem in problems)


def test_gate_without_implant_fails(tmp_path):
    problems = problems_for(cases.unimplanted_gate, tmp_path)
    assert any("neither nsdm nor psdm" in problem for problem in problems)


def test_nmos_in_ntap_ring_nested_in_ptap_ring_fails(tmp_path):
    problems = problems_for(cases.nmos_in_ntap_in_ptap, tmp_path)
    assert len(problems) == 1
    assert "NMOS gate" in problems[0]


def test_device_half_outside_hole_fails(tmp_path):
    # the device nsdm also lands on the ring tap, which is reported on its own
    problems = problems_for(cases.device_half_outside, tmp_path)
    assert any("NMOS gate" in problem for problem in problems)


# poly resistors

def test_resistor_in_ptap_ring_passes(tmp_path):
    assert problems_for(cases.resistor_in_ptap, tmp_path) == []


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
