"""Group capacitances of a MIM array from the AC currents of its bench.

    python3 benches/primitives/mim_post.py CELL
"""

import math
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "src"))

from giet_lattice.sim import kit, post  # noqa: E402
from giet_lattice.sim.post import PostError as MeasureError  # noqa: E402

DATA = "mim_c.dat"
SCHEMATIC = "build/spice/{cell}.spice"
DRIVE_V = 1.0
MODEL = "sky130_fd_pr__cap_mim_m3_1"
DEVICE = re.compile(r"^X\S+\s+(\S+)\s+(\S+)\s+" + MODEL + r"\s+w=(\S+)\s+l=(\S+)\s*$")

# a capacitor's current leads its voltage by 90 degrees; more in phase than this is not a capacitor
IN_PHASE_SHARE = 1e-3


def units(schematic_text):
    """Ports and the (w, l) of every unit of each group, from the array's subcircuit."""
    ports, groups = None, {}
    for line in schematic_text.splitlines():
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            if ports is not None:
                raise MeasureError(f"a second .subckt line: {line.strip()}")
            ports = words[2:]
            if len(ports) < 2 or ports[-1] != "VSS":
                raise MeasureError(f"unexpected ports of the array: {' '.join(ports)}")
            groups = {port: [] for port in ports[:-1]}
            continue
        if words[0].lower() == ".ends":
            continue
        if ports is None:
            raise MeasureError(f"no .subckt line before: {line.strip()}")
        match = DEVICE.match(line.strip())
        if not match:
            raise MeasureError(f"unparsed schematic line: {line.strip()}")
        top, bottom, w, l = match.groups()
        if bottom != "VSS" or (top not in groups and top != "VSS"):
            raise MeasureError(f"unit between {top} and {bottom} is not part of a group: {line.strip()}")
        try:
            size = (float(w), float(l))
        except ValueError:
            raise MeasureError(f"unit size is not a number: {line.strip()}") from None
        if not all(math.isfinite(value) and value > 0 for value in size):
            raise MeasureError(f"unit size is not a positive length: {line.strip()}")
        if top != "VSS":
            groups[top].append(size)
    if ports is None:
        raise MeasureError("the schematic holds no .subckt line")
    empty = [port for port, sizes in groups.items() if not sizes]
    if empty:
        raise MeasureError(f"no unit in group {', '.join(empty)}")
    return groups


def currents(text, ports):
    """Frequency and the complex current of the source on each port, from one wrdata row."""
    lines = [line for line in text.splitlines() if line.strip()]
    if len(lines) != 2:
        raise MeasureError(f"{DATA} holds {max(len(lines) - 1, 0)} rows, expected one frequency")
    header = [name.lower() for name in lines[0].split()]
    sources = [f"i(v{port.lower()})" for port in ports]
    if header != ["frequency"] + [name for name in sources for _ in range(2)]:
        raise MeasureError(f"{DATA} has columns {' '.join(header)}, expected frequency and "
                           f"the real and imaginary part of {', '.join(sources)}")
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
    result = {}
    for index, port in enumerate(ports):
        current = complex(values[1 + 2 * index], values[2 + 2 * index])
        if current.imag == 0 or abs(current.real) > IN_PHASE_SHARE * abs(current.imag):
            raise MeasureError(f"current into {port} ({current:.4g} A) is not that of a capacitor")
        result[port] = current
    return frequency, result


def capacitances(frequency, current_by_port):
    return {port: abs(current) / (2 * math.pi * frequency * DRIVE_V)
            for port, current in current_by_port.items()}


def expected(groups, cap):
    """Each group's capacitance from the kit's area and perimeter terms at the cap corner."""
    return {port: sum(kit.mim_capacitance(w, l, cap) for w, l in sizes) for port, sizes in groups.items()}


def figures(measured, reference):
    """c*_pf for each group, the error of the group furthest off, and the spread between groups."""
    if not measured or set(measured) != set(reference):
        raise MeasureError(f"measured groups {sorted(measured)} differ from the schematic's {sorted(reference)}")
    result = {f"{port.lower()}_pf": value * 1e12 for port, value in measured.items()}
    errors = [100.0 * (measured[port] - reference[port]) / reference[port] for port in measured]
    result["error_pct"] = max(errors, key=abs)
    if len(measured) > 1:
        values = list(measured.values())
        result["spread_pct"] = 100.0 * (max(values) - min(values)) / (sum(values) / len(values))
    return result


def cap_corner(environment):
    return post.level(environment, "SIGNOFF_CAP")


def measure(schematic, folder, environment):
    schematic = Path(schematic)
    if not schematic.is_file():
        raise MeasureError(f"{schematic} is missing")
    data = Path(folder) / DATA
    if not data.is_file():
        raise MeasureError(f"{data} was not written")
    groups = units(schematic.read_text())
    frequency, current_by_port = currents(data.read_text(), list(groups))
    return figures(capacitances(frequency, current_by_port), expected(groups, cap_corner(environment)))


def main(arguments):
    def run(cell, folder):
        return measure(ROOT / SCHEMATIC.format(cell=cell), folder, os.environ)

    return post.main("mim_post.py", arguments, run, "CELL [FOLDER]", count=1, errors=(kit.KitError,))


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
