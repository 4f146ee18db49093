import math
from pathlib import Path

import klayout.db as kdb
import pytest

from giet_lattice import build
from giet_lattice.sim import corners, kit, ngspice
from giet_lattice.tech.layers import DRAWING

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "primitives" / "capswitch_leakage.sp"
CELL = "tgate_n5_p5_l0p15_f2"
CORNER = "ff_hot_rcmin"
FRAME_S = 250e-6
HOLD_F = 16e-12
BOLTZMANN_EV = 8.617333262e-5

# far side and hold side of each case, in volts
CASES = {"far0v75_hold1v25": (0.75, 1.25), "far1v25_hold0v75": (1.25, 0.75),
         "equal0v75": (0.75, 0.75), "equal1v25": (1.25, 1.25)}
FIGURES = [f"leak_pa_{case}" for case in CASES] + ["leak_pa_worst", "held_uv_worst", "held_uv_equal"]
DEVICES = {"n": "sky130_fd_pr__nfet_01v8", "p": "sky130_fd_pr__pfet_01v8"}
JUNCTION_PARAMETERS = ("jss", "jsws", "jswgs", "njs", "xtis", "tnom")


def header(corner=CORNER):
    return corners.header(kit.Kit.from_environment().combined, corner)


def read_figures(log, names=FIGURES):
    return ngspice.printed(log, names, signed=True)


# the cell with its junctions from the layout

@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    # the same generator as make gds, into a folder of its own because the tests run before make gds
    folder = tmp_path_factory.mktemp("cells")
    build.build(build.load(ROOT / "cells" / "primitives.yaml"), folder, [CELL])
    return folder / "gds" / f"{CELL}.gds", folder / "spice" / f"{CELL}.spice"


def diffusion_pieces(gds):
    """Area (um2) and perimeter (um) of each source or drain diffusion, left to right, by device kind."""
    layout = kdb.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    region = lambda name: kdb.Region(top.begin_shapes_rec(layout.layer(*DRAWING[name]))).merged()
    nwell = region("nwell")
    pieces = {"n": [], "p": []}
    for polygon in (region("diff") - region("poly")).each():
        kind = "p" if not (kdb.Region(polygon) & nwell).is_empty() else "n"
        pieces[kind].append((polygon.bbox().left, polygon.area() * layout.dbu ** 2,
                             polygon.perimeter() * layout.dbu))
    return {kind: [piece[1:] for piece in sorted(found)] for kind, found in pieces.items()}


def finger_width(schematic):
    widths = {float(field.split("=")[1]) for line in schematic.read_text().splitlines()
              for field in line.split() if field.startswith("w=")}
    assert len(widths) == 1, widths
    return widths.pop()


@pytest.fixture(scope="module")
def junctions(drawn):
    gds, schematic = drawn
    pieces = diffusion_pieces(gds)
    # two fingers a device, A B A, so the middle piece is B and each finger has one outer piece on A
    assert all(len(found) == 3 for found in pieces.values()), pieces
    return {kind: {"A": found[0], "B": found[1]} for kind, found in pieces.items()}, finger_width(schematic)


@pytest.fixture(scope="module")
def cell(drawn, junctions, tmp_path_factory):
    """The schematic with each finger's junction areas and perimeters as drawn, gate edges included."""
    _, schematic = drawn
    sides, _ = junctions
    lines = []
    for line in schematic.read_text().splitlines():
        fields = line.split()
        if fields and fields[0].upper().startswith("X"):
            kind = "n" if fields[5] == DEVICES["n"] else "p"
            terms = []
            for prefix, net in (("d", fields[1]), ("s", fields[3])):
                area, perimeter = sides[kind][net]
                shared = 2 if net == "B" else 1
                terms.append(f"a{prefix}={area / shared:.6g} p{prefix}={perimeter / shared:.6g}")
            line = " ".join([line] + terms)
        lines.append(line)
    path = tmp_path_factory.mktemp("drawn") / f"{CELL}.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def bench_deck(cell, corner=CORNER):
    title, body = DECK.read_text().split("\n", 1)
    return "\n".join([title, header(corner), f".include {cell}", body])


@pytest.fixture(scope="module")
def bench(cell, tmp_path_factory):
    folder = tmp_path_factory.mktemp("bench") / "run"
    return read_figures(ngspice.run_log(folder, bench_deck(cell)))


# the bench's own arithmetic

def test_worst_and_held_changes_follow_the_cases(bench):
    leaks = [bench[f"leak_pa_{case}"] for case in CASES]
    equal = max((bench["leak_pa_equal0v75"], bench["leak_pa_equal1v25"]), key=abs)
    worst = max(leaks, key=abs)
    per_pa = 1e-12 * FRAME_S / HOLD_F * 1e6
    assert bench["leak_pa_worst"] == pytest.approx(abs(worst), rel=1e-5)
    assert bench["held_uv_worst"] == pytest.approx(worst * per_pa, rel=1e-5)
    assert bench["held_uv_equal"] == pytest.approx(equal * per_pa, rel=1e-5)


# second simulation: the droop of a real 16 pF capacitor over one frame

def test_droop_over_a_frame_matches_the_bench(cell, bench, tmp_path):
    lines = ["cap switch off on 16 pF for one frame", header(), f".include {cell}",
             "vvdd vdd 0 {vdd}", "vvss vss 0 0", "ven en 0 0", "venb enb 0 {vdd}"]
    for case in ("far0v75_hold1v25", "equal1v25"):
        far, hold = CASES[case]
        lines += [f"vfar_{case} far_{case} 0 {far}",
                  f"x_{case} far_{case} hold_{case} en enb vdd vss {CELL}",
                  f"c_{case} hold_{case} 0 {HOLD_F:g}",
                  f".ic v(hold_{case})={hold}"]
    lines += [".options gmin=1e-21", f".tran 1u {FRAME_S:g} 0 1u", ".end"]
    vectors = ["v(hold_far0v75_hold1v25)", "v(hold_equal1v25)"]
    record = ngspice.run("\n".join(lines) + "\n", tmp_path / "run", vectors)
    assert record["time"][-1] == pytest.approx(FRAME_S, rel=1e-6)

    for case, vector in zip(("far0v75_hold1v25", "equal1v25"), vectors):
        droop_uv = 1e6 * (record[vector][-1] - record[vector][0])
        expected_uv = 1e-12 * bench[f"leak_pa_{case}"] * FRAME_S / HOLD_F * 1e6
        assert record[vector][0] == pytest.approx(CASES[case][1], abs=1e-9)
        assert droop_uv == pytest.approx(expected_uv, rel=0.1), (case, droop_uv, expected_uv)


# hand estimate: the drawn junctions on B and the card's saturation current

@pytest.fixture(scope="module")
def cards(junctions, tmp_path_factory):
    """Junction parameters of the card that each device of the switch's size takes at the corner."""
    _, width = junctions
    lines = ["junction parameters of the switch's devices", header(), "vvdd vdd 0 {vdd}",
             f"xn d 0 0 0 {DEVICES['n']} w={width:g} l=0.15",
             f"xp d vdd vdd vdd {DEVICES['p']} w={width:g} l=0.15",
             "vd d 0 1", ".control", "op"]
    lines += [f"showmod m.x{kind}.m{device} : {' '.join(JUNCTION_PARAMETERS)}" for kind, device in DEVICES.items()]
    lines += [".endc", ".end"]
    folder = tmp_path_factory.mktemp("cards") / "run"
    log = ngspice.run_log(folder, "\n".join(lines) + "\n")

    found, kind = {}, None
    for line in log.splitlines():
        fields = line.split()
        if len(fields) == 2 and fields[0] == "model":
            kind = "n" if "nshort" in fields[1] else "p"
            found[kind] = {}
        elif len(fields) == 2 and kind and fields[0] in JUNCTION_PARAMETERS:
            found[kind][fields[0]] = float(fields[1])
    assert set(found) == {"n", "p"} and all(len(card) == len(JUNCTION_PARAMETERS) for card in found.values()), found
    return found


def saturation_factor(card, temperature_c):
    """BSIM4's junction saturation current at temperature_c over its value at tnom (tempmod 0)."""
    t, t0 = temperature_c + 273.15, card["tnom"]
    gap = lambda kelvin: 1.16 - 7.02e-4 * kelvin ** 2 / (kelvin + 1108)
    exponent = gap(t0) / (BOLTZMANN_EV * t0) - gap(t) / (BOLTZMANN_EV * t) + card["xtis"] * math.log(t / t0)
    return math.exp(exponent / card["njs"])


def test_equal_sides_match_the_junctions_by_hand(junctions, cards, bench):
    sides, width = junctions
    temperature = corners.CORNERS[CORNER].temperature_c
    total_pa = 0.0
    for kind, sign in (("n", -1), ("p", 1)):
        area, perimeter = sides[kind]["B"]
        # the gate edges carry jswgs and the rest of the outline, facing the trench, jsws
        gate_edges = 2 * width
        saturation = (area * 1e-12 * cards[kind]["jss"] + (perimeter - gate_edges) * 1e-6 * cards[kind]["jsws"]
                      + gate_edges * 1e-6 * cards[kind]["jswgs"])
        # reverse biased far beyond a thermal voltage, each junction carries its whole saturation current;
        # the nfet's drains leak into the substrate and the pfet's take from the well
        total_pa += sign * 1e12 * saturation * saturation_factor(cards[kind], temperature)

    for case in ("equal0v75", "equal1v25"):
        assert bench[f"leak_pa_{case}"] == pytest.approx(total_pa, rel=0.1), (case, bench[f"leak_pa_{case}"], total_pa)


# missing or garbled input

def test_a_missing_hold_source_voids_the_run(cell, tmp_path):
    deck = "\n".join(line for line in bench_deck(cell).splitlines() if not line.startswith("vhold_lo_hi"))
    with pytest.raises(ngspice.SimulationError, match=r"i\(vhold_lo_hi\)"):
        ngspice.run_log(tmp_path / "run", deck + "\n")


def test_a_cell_without_its_hold_port_voids_the_run(cell, tmp_path):
    garbled = tmp_path / f"{CELL}.spice"
    garbled.write_text(cell.read_text().replace(f".subckt {CELL} A B ", f".subckt {CELL} A "))
    with pytest.raises(ngspice.SimulationError, match="Too many parameters"):
        ngspice.run_log(tmp_path / "run", bench_deck(garbled))


@pytest.mark.parametrize("change", ["missing", "nan", "twice"])
def test_reader_refuses_a_bad_log(bench, change):
    lines = [f"{name} = {value:.6g}" for name, value in bench.items()]
    if change == "missing":
        lines = lines[1:]
    elif change == "nan":
        lines[0] = lines[0].split(" = ")[0] + " = nan"
    else:
        lines.append(lines[0])
    with pytest.raises(ngspice.SimulationError):
        read_figures("\n".join(lines))
