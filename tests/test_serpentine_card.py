import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from giet_lattice import build
from giet_lattice.sim import kit, ngspice

ROOT = Path(__file__).resolve().parents[1]
CELLS = ROOT / "cells" / "primitives.yaml"
TOLERANCE = 0.02
VOLTAGE = 0.1

# res corner of the card and the temperatures run at it; tt carries the three of the issue,
# ll and hh the hot and cold corners of the specification
RUNS = {"nom": (-40, 27, 85), "low": (85,), "high": (-40,)}

DEVICE = re.compile(r"^X\S+\s+\S+\s+\S+\s+VSS\s+sky130_fd_pr__res_xhigh_po_(\d+)p(\d+)\s+l=(\S+)\s*$")
FIGURE = re.compile(r"^r_ohm (\w+) (-?\d+) = (\S+)$")
ANALYSIS = re.compile(r"Doing analysis at TEMP = (\S+) and TNOM = (\S+)")

# the card read by hand: 2000 ohm/sq over the drawn width, one end, tc1 and tc2 from 27 C
SHEET = 2000.0
TC1 = -1.47e-3
TC2 = 2.7e-6
TNOM = 27.0


def _end(width):
    return -46.62 / width**2 + 331.73 / width + 20.576


def _hand(width, length, temperature):
    delta = temperature - TNOM
    return SHEET * length / width * (1.0 + TC1 * delta + TC2 * delta**2) + _end(width)


def _segments(text):
    found = []
    for line in text.splitlines():
        if not line.strip() or line.startswith("*") or line.lower().startswith((".subckt", ".ends")):
            continue
        match = DEVICE.match(line)
        assert match, f"unparsed netlist line: {line}"
        whole, fraction, length = match.groups()
        found.append((float(f"{whole}.{fraction}"), float(length)))
    assert found, "the netlist holds no res_xhigh_po segment"
    return found


def _deck(section, temperatures, netlists):
    library = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "ngspice" / "sky130.lib.spice"
    lines = ["* serpentine cells on the libs.tech/ngspice card", f".lib {library} {section}"]
    lines += [f".include {path}" for path in netlists.values()]
    lines.append("vvss vss 0 0")
    for index, cell in enumerate(netlists):
        lines += [f"va{index} a{index} vss {VOLTAGE}", f"x{index} a{index} vss vss {cell}"]
    lines += [".control", "set num_threads=1", "foreach t " + " ".join(str(t) for t in temperatures),
              "option temp=$t", "op"]
    for index, cell in enumerate(netlists):
        lines += [f"let r{index} = v(a{index}) / -i(va{index})", f'echo "r_ohm {cell} $t = $&r{index}"']
    lines += ["end", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def _read(log, temperatures, cells):
    faults = [line for line in log.splitlines() if ngspice.FAULTS.search(line)]
    assert not faults, faults
    figures = {}
    for line in log.splitlines():
        if not line.startswith("r_ohm"):
            continue
        match = FIGURE.match(line.strip())
        assert match, f"unparsed figure: {line}"
        cell, temperature, value = match.groups()
        ohm = float(value)
        assert math.isfinite(ohm) and ohm > 0.0, line
        assert (cell, int(temperature)) not in figures, f"{line} is printed twice"
        figures[cell, int(temperature)] = ohm
    assert set(figures) == {(cell, t) for cell in cells for t in temperatures}, sorted(figures)
    analyses = [(float(t), float(n)) for t, n in ANALYSIS.findall(log)]
    assert analyses == [(float(t), kit.NGSPICE_TNOM_C) for t in temperatures], analyses
    return figures


@pytest.fixture(scope="module")
def netlists(tmp_path_factory):
    cells = build.load(CELLS)
    names = [name for name, parameters in cells.items() if parameters.get("primitive") == "serpentine"]
    assert len(names) == 3, names
    folder = tmp_path_factory.mktemp("cells")
    build.build(cells, folder, names)
    return {name: folder / "spice" / f"{name}.spice" for name in names}


@pytest.fixture(scope="module")
def simulated(netlists, tmp_path_factory):
    program = shutil.which("ngspice")
    assert program, "ngspice is not on PATH"

    # the three runs load the whole library, so they go side by side, one thread each
    running = {}
    for corner, temperatures in RUNS.items():
        folder = tmp_path_factory.mktemp(corner)
        (folder / ngspice.DECK).write_text(_deck(kit.NGSPICE_SECTIONS[corner], temperatures, netlists))
        (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")
        running[corner] = subprocess.Popen([program, "-b", ngspice.DECK], cwd=folder,
                                           env=dict(os.environ, OMP_NUM_THREADS="1"),
                                           stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    figures = {}
    for corner, process in running.items():
        log, _ = process.communicate()
        assert process.returncode == 0, log[-2000:]
        for (cell, temperature), ohm in _read(log, RUNS[corner], netlists).items():
            figures[cell, corner, temperature] = ohm
    return figures


CASES = [(corner, temperature) for corner, temperatures in RUNS.items() for temperature in temperatures]


@pytest.mark.parametrize("corner, temperature", CASES)
def test_cells_against_hand_calculation(simulated, netlists, corner, temperature):
    card = kit.default_card()
    for cell, path in netlists.items():
        expected = sum(card.xhigh_po_resistance(width, length, temperature, corner)
                       for width, length in _segments(path.read_text()))
        value = simulated[cell, corner, temperature]
        assert abs(value / expected - 1.0) < TOLERANCE, (cell, corner, temperature, value, expected)


@pytest.mark.parametrize("temperature", [-40, 85])
def test_a_flat_body_misses(simulated, netlists, temperature):
    card = kit.default_card()
    for cell, path in netlists.items():
        flat = sum(card.xhigh_po_resistance(width, length, 27.0) for width, length in _segments(path.read_text()))
        value = simulated[cell, "nom", temperature]
        assert abs(value / flat - 1.0) > TOLERANCE, (cell, temperature, value, flat)


@pytest.mark.parametrize("temperature", [-40, 27, 85])
@pytest.mark.parametrize("width, length", [(0.35, 10.0), (0.69, 20.0), (0.35, 29.53)])
def test_card_reads_as_by_hand(width, length, temperature):
    value = kit.default_card().xhigh_po_resistance(width, length, temperature)
    assert math.isclose(value, _hand(width, length, temperature), rel_tol=1e-9)
