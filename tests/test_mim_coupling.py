import math
import os
import re
import shutil
import subprocess
from itertools import combinations
from pathlib import Path

import pytest
from conftest import load_script

from giet_lattice import build
from giet_lattice.sim import kit

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches" / "primitives"
PORTS = ["C1", "C2", "C3", "C4"]
FREQUENCY = 1e4


post = load_script("benches/primitives/mim_coupling_post.py")


def current(capacitance):
    """Current into a capacitor driven at 1 V, as the deck's sources carry it."""
    return complex(0, -2 * math.pi * FREQUENCY * capacitance)


def table(current_by_name):
    names = " ".join(f"i({name}) i({name})" for name in current_by_name)
    values = " ".join(f"{c.real:.15e} {c.imag:.15e}" for c in current_by_name.values())
    return f" frequency {names}\n {FREQUENCY:.15e} {values}\n"


def currents_for(coupling_ff, own_pf, covered_pf=None, open_pf=None):
    """Every source's current of the deck from pair couplings (fF) and group capacitances (pF)."""
    covered_pf = covered_pf or own_pf
    open_pf = open_pf or own_pf
    result = {}
    for a, b in combinations(PORTS, 2):
        tag = f"{a[1]}{b[1]}"
        result[f"vd{tag}"] = current(own_pf[a] * 1e-12)
        result[f"vs{tag}"] = -current(coupling_ff[(a, b)] * 1e-15)
    for port in PORTS:
        result[f"ve{port[1]}"] = current(own_pf[port] * 1e-12)
    for port in PORTS:
        result[f"vc{port[1]}"] = current(covered_pf[port] * 1e-12)
    for port in PORTS:
        result[f"vo{port[1]}"] = current(open_pf[port] * 1e-12)
    return result


EVEN = {pair: 2.0 for pair in combinations(PORTS, 2)}
OWN = {port: 16.0 for port in PORTS}


# sources and data

def test_sources_follow_the_deck():
    deck = (BENCHES / "mim_coupling.sp").read_text()
    line = next(line for line in deck.splitlines() if line.startswith("wrdata"))
    assert line.split()[2:] == [f"i({name})" for name in post.sources(PORTS)]
    for name in post.sources(PORTS):
        assert re.search(rf"^{name} ", deck, re.MULTILINE), name


@pytest.mark.parametrize("text,word", [
    ("", "rows"),
    (" frequency i(vd12) i(vd12)\n", "rows"),
    (" frequency i(vd12) i(vd12)\n 1e4 0 -1e-6\n 2e4 0 -2e-6\n", "rows"),
    (" frequency i(vd12) i(vd12)\n 1e4 0 -1e-6\n", "columns"),
    (" frequency i(vs12) i(vs12) i(vd12) i(vd12)\n 1e4 0 -1e-6 0 -1e-6\n", "columns"),
    (" frequency i(vd12) i(vd12) i(vs12) i(vs12)\n 1e4 0 -1e-6 0\n", "fields"),
    (" frequency i(vd12) i(vd12) i(vs12) i(vs12)\n 1e4 0 nan 0 -1e-6\n", "NaN"),
    (" frequency i(vd12) i(vd12) i(vs12) i(vs12)\n 1e4 0 -1e-6 0 x\n", "numeric"),
    (" frequency i(vd12) i(vd12) i(vs12) i(vs12)\n 0 0 -1e-6 0 -1e-6\n", "frequency"),
])
def test_currents_refuse_a_garbled_table(text, word):
    with pytest.raises(post.MeasureError, match=word):
        post.currents(text, ["vd12", "vs12"])


def test_capacitance_takes_a_current_just_inside_the_phase_limit_and_refuses_one_past_it():
    inside = complex(0.999e-3, 1.0)
    past = complex(1.001e-3, 1.0)
    assert post.capacitance(1.0, inside, "x") == pytest.approx(abs(inside) / (2 * math.pi))
    assert post.capacitance(1.0, -inside, "x") == pytest.approx(abs(inside) / (2 * math.pi))
    with pytest.raises(post.MeasureError, match="capacitor"):
        post.capacitance(1.0, past, "x")
    with pytest.raises(post.MeasureError, match="capacitor"):
        post.capacitance(1.0, 0j, "x")


# figures

def test_coupling_of_every_pair_and_the_largest_share():
    coupling = dict(EVEN)
    coupling[("C2", "C4")] = 5.0
    reference = {port: 15.8e-12 for port in PORTS}
    result = post.coupling(FREQUENCY, currents_for(coupling, OWN), reference)
    assert result["c2_c4_ff"] == pytest.approx(5.0)
    assert result["c1_c3_ff"] == pytest.approx(2.0)
    assert result["coupling_pct"] == pytest.approx(100 * 5e-15 / 16e-12)
    assert result["bus_pct_c3"] == pytest.approx(100 * 0.2 / 16)


@pytest.mark.parametrize("first,second", [(("C1", "C2"), ("C3", "C4")), (("C3", "C4"), ("C1", "C2"))])
def test_coupling_picks_the_largest_share_in_either_order(first, second):
    coupling = dict(EVEN)
    coupling[first], coupling[second] = 7.0, 3.0
    result = post.coupling(FREQUENCY, currents_for(coupling, OWN), {port: 15e-12 for port in PORTS})
    assert result["coupling_pct"] == pytest.approx(100 * 7e-15 / 16e-12)


@pytest.mark.parametrize("smaller", ["C1", "C2"])
def test_coupling_share_is_of_the_smaller_group_of_the_pair(smaller):
    own = dict(OWN)
    own[smaller] = 12.0
    coupling = {pair: 1.0 for pair in EVEN}
    coupling[("C1", "C2")] = 4.0
    result = post.coupling(FREQUENCY, currents_for(coupling, own), {port: 11e-12 for port in PORTS})
    assert result["coupling_pct"] == pytest.approx(100 * 4e-15 / 12e-12)


def test_a_group_no_larger_than_its_units_is_refused():
    reference = {port: 15e-12 for port in PORTS}
    reference["C3"] = 16e-12
    with pytest.raises(post.MeasureError, match="C3"):
        post.coupling(FREQUENCY, currents_for(EVEN, OWN), reference)


@pytest.mark.parametrize("larger", ["C1", "C4"])
def test_cover_gives_each_addition_and_the_largest_in_either_order(larger):
    covered = {port: 16.04 for port in PORTS}
    covered[larger] = 16.06
    result = post.cover(FREQUENCY, currents_for(EVEN, OWN, covered, OWN), PORTS)
    assert result[f"cover_ff_{larger.lower()}"] == pytest.approx(60, rel=1e-6)
    assert result["cover_ff_c2"] == pytest.approx(40, rel=1e-6)
    assert result["cover_ff"] == pytest.approx(60, rel=1e-6)
    assert result["c2_open_pf"] == pytest.approx(16.0)


def test_cover_that_takes_capacitance_away_shows_as_the_largest_when_it_is():
    covered = {"C1": 16.01, "C2": 15.95, "C3": 16.02, "C4": 16.03}
    result = post.cover(FREQUENCY, currents_for(EVEN, OWN, covered, OWN), PORTS)
    assert result["cover_ff"] == pytest.approx(-50, rel=1e-6)


# inputs

SCHEMATIC = """.subckt hold C1 C2 C3 C4 VSS
XC1_0 C1 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC2_0 C2 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC3_0 C3 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC4_0 C4 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XD0 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=12 l=10
.ends
"""


@pytest.mark.parametrize("text,word", [
    ("* no subcircuit\nXC1_0 C1 VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5\n", "subckt"),
    (".subckt m C1 VSS\nXC1_0 C1 VSS sky130_fd_pr__cap_mim_m3_1 w=5\n.ends\n", "unparsed"),
    (".subckt m C1 VSS\nXC1_0 C1 C2 sky130_fd_pr__cap_mim_m3_1 w=5 l=5\n.ends\n", "group"),
    (".subckt m C1 VSS\nXC1_0 C1 VSS sky130_fd_pr__cap_mim_m3_1 w=-1 l=5\n.ends\n", "positive"),
    (".subckt m C1 C2 VSS\nXC1_0 C1 VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5\n.ends\n", "C2"),
    (".subckt m C1 VDD\n.ends\n", "ports"),
])
def test_units_refuse_a_garbled_schematic(text, word):
    with pytest.raises(post.MeasureError, match=word):
        post.units(text)


def test_units_leave_out_the_dummies():
    assert post.units(SCHEMATIC) == {port: [(10.0, 10.0)] for port in PORTS}


@pytest.fixture
def inputs(tmp_path):
    schematic = tmp_path / "hold.spice"
    schematic.write_text(SCHEMATIC)
    unit = kit.mim_capacitance(10, 10, "nom")
    own = {port: unit * 1.01e12 for port in PORTS}
    (tmp_path / post.DATA).write_text(table(currents_for(EVEN, own)))
    return schematic, tmp_path


def test_measure_reads_both_schematics_and_the_deck(inputs):
    schematic, folder = inputs
    result = post.measure(schematic, schematic, folder, {"SIGNOFF_CAP": "typ"})
    assert result["bus_pct_c1"] == pytest.approx(100 * 0.01 / 1.01)
    assert result["cover_ff"] == pytest.approx(0, abs=1e-9)


def test_measure_needs_its_corner_data_and_schematics(inputs):
    schematic, folder = inputs
    with pytest.raises(post.MeasureError, match="SIGNOFF_CAP"):
        post.measure(schematic, schematic, folder, {})
    with pytest.raises(post.MeasureError, match="corner"):
        post.measure(schematic, schematic, folder, {"SIGNOFF_CAP": "hot"})
    with pytest.raises(post.MeasureError, match="missing"):
        post.measure(schematic, folder / "absent.spice", folder, {"SIGNOFF_CAP": "typ"})
    with pytest.raises(post.MeasureError, match="missing"):
        post.measure(schematic, schematic, folder / "empty", {"SIGNOFF_CAP": "typ"})
    other = folder / "other.spice"
    other.write_text(SCHEMATIC.replace("C4", "C5"))
    with pytest.raises(post.MeasureError, match="twin"):
        post.measure(schematic, other, folder, {"SIGNOFF_CAP": "typ"})


def test_post_fails_without_its_folder_or_with_the_wrong_cells(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert post.main(["mim_8x10_g4", "mim_8x10_g4_open"]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err
    assert post.main(["mim_8x10_g4"]) == 2


# the deck in ngspice, on the drawn subcircuits with known wiring added

WIRING = {("C1", "C2"): 3.0, ("C1", "C3"): 0.8, ("C1", "C4"): 0.5, ("C2", "C3"): 1.5, ("C2", "C4"): 2.0,
          ("C3", "C4"): 1.0}
COVER = {"C1": 40.0, "C2": 41.0, "C3": 42.0, "C4": 43.0}


def with_wiring(text, capacitors):
    lines = [f"CW{k} {a} {b} {value}f" for k, (a, b, value) in enumerate(capacitors)]
    return text.replace(".ends", "\n".join(lines) + "\n.ends")


def test_deck_measures_known_wiring_of_the_hold_array(tmp_path):
    program = shutil.which("ngspice")
    assert program, "ngspice is not on PATH"
    cells = build.load(ROOT / "cells" / "primitives.yaml")
    build.build(cells, tmp_path / "cells", ["mim_8x10_g4", "mim_8x10_g4_open"])
    spice_dir = tmp_path / "cells" / "spice"
    couplings = [(a, b, value) for (a, b), value in WIRING.items()]
    covered = with_wiring((spice_dir / "mim_8x10_g4.spice").read_text(),
                          couplings + [(port, "VSS", value) for port, value in COVER.items()])
    bare = with_wiring((spice_dir / "mim_8x10_g4_open.spice").read_text(), couplings)

    run = tmp_path / "run"
    run.mkdir()
    library = Path(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "combined", "sky130.lib.spice")
    title, body = (BENCHES / "mim_coupling.sp").read_text().split("\n", 1)
    (run / "cells.spice").write_text(covered + bare)
    (run / "deck.sp").write_text("\n".join([title, f".lib {library} tt", ".include cells.spice", body]))
    (run / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")
    result = subprocess.run([program, "-b", "deck.sp"], cwd=run, capture_output=True, text=True,
                            env=dict(os.environ, OMP_NUM_THREADS="1"))
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]

    figures = post.measure(spice_dir / "mim_8x10_g4.spice", spice_dir / "mim_8x10_g4_open.spice", run,
                           {"SIGNOFF_CAP": "typ"})
    for (a, b), value in WIRING.items():
        assert figures[f"{a.lower()}_{b.lower()}_ff"] == pytest.approx(value, rel=1e-3)
    assert figures["coupling_pct"] == pytest.approx(100 * 3e-15 / (figures["c1_pf"] * 1e-12), rel=1e-3)
    for port, value in COVER.items():
        assert figures[f"cover_ff_{port.lower()}"] == pytest.approx(value, rel=1e-3)
    # with the others floating, C1 holds its cover wiring and, in series with their large plates, its couplings
    wiring = COVER["C1"] + sum(value for pair, value in WIRING.items() if "C1" in pair)
    assert figures["bus_pct_c1"] == pytest.approx(100 * wiring / (figures["c1_pf"] * 1e3), rel=1e-2)
