import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from giet_lattice import build
from giet_lattice.geometry import check_gds
from giet_lattice.primitives import guardring, tgate

ROOT = Path(__file__).resolve().parents[1]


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


@pytest.mark.parametrize("params,word", [
    (dict(kind="ptap", inner_width=2.01, inner_height=3), "inner_width"),
    (dict(kind="ptap", inner_width=4, inner_height=1.865), "inner_height"),
    (dict(kind="ptap", inner_width=4, inner_height=3, width=0.28), "width"),
    (dict(kind="nokit", inner_width=4, inner_height=3), "kind"),
])
def test_ring_refuses_bad_parameters_and_writes_nothing(tmp_path, params, word):
    with pytest.raises(ValueError, match=word):
        guardring.build("ring_x", tmp_path, **params)
    assert not list(tmp_path.rglob("*"))


def test_ring_just_holding_its_device_is_accepted(tmp_path):
    gds_path, spice_path = guardring.build("ring_ntap_t", tmp_path, "ntap", 2.015, 1.87)
    assert check_gds(gds_path) == []
    assert spice_path.read_text().splitlines()[1] == ".subckt ring_ntap_t D G S VDD"
    with pytest.raises(ValueError, match="inner_width"):
        guardring.build("ring_ntap_t", tmp_path / "less", "ntap", 2.01, 1.87)
    with pytest.raises(ValueError, match="inner_height"):
        guardring.build("ring_ntap_t", tmp_path / "less", "ntap", 2.015, 1.865)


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
