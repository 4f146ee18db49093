"""Coupling between the groups of a MIM array, and what its met5 cover adds, from AC currents.

    python3 benches/primitives/mim_coupling_post.py CELL OPEN_CELL
"""

import math
import os
import sys
from itertools import combinations
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "src"))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from giet_lattice.sim import kit, post  # noqa: E402
from mim_post import (DRIVE_V, IN_PHASE_SHARE, SCHEMATIC, MeasureError, cap_corner,  # noqa: E402
                      expected, units)

DATA = "mim_coupling.dat"


def sources(ports):
    """Names of the deck's sources, in the order of its wrdata line."""
    tags = [port.lstrip("C") for port in ports]
    names = []
    for a, b in combinations(tags, 2):
        names += [f"vd{a}{b}", f"vs{a}{b}"]
    names += [f"ve{tag}" for tag in tags]
    return names + [f"vc{tag}" for tag in tags] + [f"vo{tag}" for tag in tags]


def currents(text, names):
    """Frequency and the complex current of each named source, from one wrdata row."""
    lines = [line for line in text.splitlines() if line.strip()]
    if len(lines) != 2:
        raise MeasureError(f"{DATA} holds {max(len(lines) - 1, 0)} rows, expected one frequency")
    header = [name.lower() for name in lines[0].split()]
    columns = [f"i({name})" for name in names]
    if header != ["frequency"] + [column for column in columns for _ in range(2)]:
        raise MeasureError(f"{DATA} has columns {' '.join(header)}, expected frequency and "
                           f"the real and imaginary part of {', '.join(columns)}")
    try:
        values = [float(field) for field in lines[1].split()]
    except ValueError:
        raise MeasureError(f"{DATA} row is not numeric: {lines[1].strip()[:80]}") from None
    if len(values) != len(header):
        raise MeasureError(f"{DATA} row has {len(values)} fields for {len(header)} columns")
    if not all(math.isfinite(value) for value in values):
        raise MeasureError(f"{DATA} holds NaN or inf")
    frequency = values[0]
    if frequency <= 0:
        raise MeasureError(f"frequency {frequency} Hz is not positive")
    return frequency, {name: complex(values[1 + 2 * k], values[2 + 2 * k]) for k, name in enumerate(names)}


def capacitance(frequency, current, name):
    if current.imag == 0 or abs(current.real) > IN_PHASE_SHARE * abs(current.imag):
        raise MeasureError(f"current of {name} ({current:.4g} A) is not that of a capacitor")
    return abs(current) / (2 * math.pi * frequency * DRIVE_V)


def coupling(frequency, current_by_name, reference):
    """Coupling of every pair in fF, the largest as a share of the smaller group, and each group's wiring share.

    A group's own capacitance is taken with the others floating, and its wiring share is what it holds
    beyond its units.
    """
    ports = list(reference)
    if len(ports) < 2:
        raise MeasureError("coupling needs at least two groups")
    own = {port: capacitance(frequency, current_by_name[f"ve{port.lstrip('C')}"], port) for port in ports}
    result = {}
    worst = None
    for a, b in combinations(ports, 2):
        tag = f"{a.lstrip('C')}{b.lstrip('C')}"
        capacitance(frequency, current_by_name[f"vd{tag}"], f"the drive of {a}")
        value = capacitance(frequency, current_by_name[f"vs{tag}"], f"{b} against {a}")
        result[f"{a.lower()}_{b.lower()}_ff"] = value * 1e15
        share = 100.0 * value / min(own[a], own[b])
        worst = share if worst is None else max(worst, share)
    result["coupling_pct"] = worst
    for port in ports:
        if own[port] <= reference[port]:
            raise MeasureError(f"{port} measures {own[port]:.6g} F, "
                               f"no more than its units' {reference[port]:.6g} F")
        result[f"bus_pct_{port.lower()}"] = 100.0 * (own[port] - reference[port]) / own[port]
    return result


def cover(frequency, current_by_name, ports):
    """Each group with and without the cover, what the cover adds in fF, and the largest addition."""
    result = {}
    added = []
    for port in ports:
        tag = port.lstrip("C")
        covered = capacitance(frequency, current_by_name[f"vc{tag}"], f"{port} under the cover")
        bare = capacitance(frequency, current_by_name[f"vo{tag}"], f"{port} without the cover")
        result[f"{port.lower()}_pf"] = covered * 1e12
        result[f"{port.lower()}_open_pf"] = bare * 1e12
        result[f"cover_ff_{port.lower()}"] = (covered - bare) * 1e15
        added.append(covered - bare)
    result["cover_ff"] = max(added, key=abs) * 1e15
    return result


def read(path, what):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} ({what}) is missing")
    return path.read_text()


def measure(schematic, open_schematic, folder, environment):
    groups = units(read(schematic, "schematic"))
    ports = list(groups)
    if list(units(read(open_schematic, "schematic of the open twin"))) != ports:
        raise MeasureError("the open twin's groups differ from the covered cell's")
    frequency, current_by_name = currents(read(Path(folder) / DATA, "written by the deck"), sources(ports))
    result = coupling(frequency, current_by_name, expected(groups, cap_corner(environment)))
    result.update(cover(frequency, current_by_name, ports))
    return result


def main(arguments):
    def run(cell, open_cell, folder):
        schematics = [ROOT / SCHEMATIC.format(cell=name) for name in (cell, open_cell)]
        return measure(*schematics, folder, os.environ)

    return post.main("mim_coupling_post.py", arguments, run, "CELL OPEN_CELL [FOLDER]", count=2,
                     errors=(kit.KitError,))


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
