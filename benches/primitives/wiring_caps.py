"""Side-to-side wiring capacitance of a pair, or of two matched mirror outputs, from the extracted netlist.

    wiring_caps.py pair CELL             D1 against D2 and G1 against G2, to each other net in turn
    wiring_caps.py match CELL NET NET    total wiring capacitance of two nets

The netlist is SIGNOFF_NETLIST, or the file given last. Each figure is the larger of two capacitances over
the smaller, less one, in percent.
"""

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "src"))

from giet_lattice.sim.netlist import subcircuits  # noqa: E402
from giet_lattice.sim.post import PostError, print_figures  # noqa: E402

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([a-z]*)", re.IGNORECASE)
RAILS = ("VSS", "VDD")
# each pair of the two sides: a net of side 1, its image on side 2, and the net both face
PAIR_TERMS = (("drain_gate", "D1", "D2", None), ("drain_source", "D1", "D2", "S"),
              ("gate_rail", "G1", "G2", "rail"), ("drain_rail", "D1", "D2", "rail"))


def value(text):
    match = NUMBER.fullmatch(text)
    if not match:
        raise PostError(f"capacitance {text!r} is not a number")
    unit = match.group(2).lower()
    if unit and unit[0] not in SUFFIX:
        raise PostError(f"capacitance {text!r} has an unknown suffix")
    number = float(match.group(1)) * (SUFFIX[unit[0]] if unit else 1)
    if number < 0:
        raise PostError(f"capacitance {text!r} is negative")
    return number


def capacitances(text, cell):
    """Ports and the capacitance between each pair of nets of one cell, in farads, by sorted net pair."""
    cells = subcircuits(text)
    if cell.lower() not in cells:
        raise PostError(f"the netlist has no subcircuit {cell}")
    ports, elements = cells[cell.lower()]
    between = {}
    for fields in elements:
        if fields[0][0].lower() != "c":
            continue
        if len(fields) < 4:
            raise PostError(f"capacitor {fields[0]} has no value")
        first, second = fields[1].upper(), fields[2].upper()
        if first == second:
            continue
        key = tuple(sorted((first, second)))
        between[key] = between.get(key, 0.0) + value(fields[3])
    if not between:
        raise PostError(f"{cell} holds no wiring capacitance")
    return [port.upper() for port in ports], between


def mismatch(name, first, second):
    if min(first, second) <= 0:
        raise PostError(f"{name}: no capacitance on one side ({first * 1e15:.4g} and {second * 1e15:.4g} fF)")
    return 100 * (max(first, second) / min(first, second) - 1)


def coupling(between, first, second):
    return between.get(tuple(sorted((first, second))), 0.0)


def total(between, net):
    return sum(farads for pair, farads in between.items() if net in pair)


def pair(text, cell):
    ports, between = capacitances(text, cell)
    rails = [rail for rail in RAILS if rail in ports]
    needed = {"D1", "D2", "G1", "G2", "S"}
    if len(rails) != 1 or not needed <= set(ports):
        raise PostError(f"{cell} has the ports {' '.join(ports)}, not a pair's D1 D2 G1 G2 S and one rail")
    rail = rails[0]

    figures = {}
    for name, one, two, facing in PAIR_TERMS:
        if facing is None:
            facing_one, facing_two = "G1", "G2"
        else:
            facing_one = facing_two = rail if facing == "rail" else facing
        first, second = coupling(between, one, facing_one), coupling(between, two, facing_two)
        figures[f"{name}_ff_1"] = first * 1e15
        figures[f"{name}_ff_2"] = second * 1e15
        figures[f"{name}_pct"] = mismatch(name, first, second)
    figures["sym_pct"] = max(figures[f"{name}_pct"] for name, *_ in PAIR_TERMS)
    return figures


def match(text, cell, first, second):
    ports, between = capacitances(text, cell)
    first, second = first.upper(), second.upper()
    for net in (first, second):
        if net not in ports:
            raise PostError(f"{cell} has no port {net}")
    if first == second:
        raise PostError(f"{first} is named twice")
    one, two = total(between, first), total(between, second)
    return {"total_ff_1": one * 1e15, "total_ff_2": two * 1e15,
            "between_ff": coupling(between, first, second) * 1e15,
            "match_pct": mismatch(f"{first} and {second}", one, two)}


def netlist_text(arguments):
    path = arguments[0] if arguments else os.environ.get("SIGNOFF_NETLIST")
    if not path:
        raise PostError("no netlist given and SIGNOFF_NETLIST is not set")
    path = Path(path)
    if not path.is_file():
        raise PostError(f"{path} was not written")
    return path.read_text()


def main(arguments):
    usage = "usage: wiring_caps.py pair CELL [NETLIST] | match CELL NET NET [NETLIST]"
    counts = {"pair": 2, "match": 4}
    if not arguments or arguments[0] not in counts or len(arguments) not in (counts[arguments[0]],
                                                                               counts[arguments[0]] + 1):
        print(usage, file=sys.stderr)
        return 2
    count = counts[arguments[0]]
    try:
        text = netlist_text(arguments[count:])
        if arguments[0] == "pair":
            figures = pair(text, arguments[1])
        else:
            figures = match(text, *arguments[1:4])
    except PostError as error:
        print(f"wiring_caps.py: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
