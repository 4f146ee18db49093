import math
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "src"))

from giet_lattice.sim import kit, post  # noqa: E402
from giet_lattice.sim.post import PostError as MeasureError  # noqa: E402

LOG = "run.log"
DECK = "benches/primitives/serpentine_r.sp"
SCHEMATIC = "build/spice/serpentine_{tag}.spice"
PREFIX = "r_ohm_"
FIGURE = re.compile(r"^\s*r_ohm_(\w+)\s*=\s*(\S+)\s*$")
INSTANCE = re.compile(r"^x\S*\s.*\sserpentine_(\w+)\s*$", re.IGNORECASE)
DEVICE = re.compile(r"^X\S+\s+\S+\s+\S+\s+VSS\s+sky130_fd_pr__res_xhigh_po_(\d+)p(\d+)\s+l=(\S+)\s*$")


def resistances(text):
    """Simulated A to B resistance of every cell the deck printed, by cell tag."""
    found = {}
    for line in text.splitlines():
        if not line.strip().lower().startswith(PREFIX):
            continue
        match = FIGURE.match(line)
        if not match:
            raise MeasureError(f"unparsed figure line: {line.strip()}")
        tag, value = match.groups()
        try:
            ohm = float(value)
        except ValueError:
            raise MeasureError(f"r_ohm_{tag} is not a number: {value}") from None
        if not math.isfinite(ohm) or ohm <= 0:
            raise MeasureError(f"r_ohm_{tag} = {value} is not a positive resistance")
        if tag in found:
            raise MeasureError(f"r_ohm_{tag} is printed twice")
        found[tag] = ohm
    if not found:
        raise MeasureError("the deck printed no r_ohm_ figure")
    return found


def deck_cells(deck_text):
    """Tags of the serpentine cells that the deck places."""
    found = {match.group(1).lower() for match in map(INSTANCE.match, deck_text.splitlines()) if match}
    if not found:
        raise MeasureError("the deck places no serpentine cell")
    return found


def segments(schematic_text):
    """Width and length in um of each res_xhigh_po segment of a serpentine subcircuit."""
    body = [line for line in schematic_text.splitlines()
            if line.strip() and not line.startswith("*") and not line.lower().startswith((".subckt", ".ends"))]
    found = []
    for line in body:
        match = DEVICE.match(line)
        if not match:
            raise MeasureError(f"unparsed schematic line: {line.strip()}")
        whole, fraction, length = match.groups()
        try:
            length_um = float(length)
        except ValueError:
            raise MeasureError(f"segment length {length} is not a number") from None
        found.append((float(f"{whole}.{fraction}"), length_um))
    if not found:
        raise MeasureError("the schematic holds no res_xhigh_po segment")
    return found


def expected_ohm(parts, temperature_c, res, process):
    """Sheet resistance times squares plus heads, with the model card's temperature coefficients."""
    return sum(kit.xhigh_po_resistance(width, length, temperature_c, res, process) for width, length in parts)


def corner(environment=os.environ):
    return (post.temperature(environment), post.level(environment, "SIGNOFF_RES"),
            post.setting(environment, "SIGNOFF_PROCESS"))


def measure(folder, root=ROOT, cells=None):
    log = Path(folder) / LOG
    if not log.is_file():
        raise MeasureError(f"{log} was not written")
    temperature_c, res, process = corner()
    printed = resistances(log.read_text())
    if cells is not None:
        silent = sorted(set(cells) - set(printed))
        if silent:
            raise MeasureError(f"no {PREFIX} figure for {', '.join(silent)}")
        stray = sorted(set(printed) - set(cells))
        if stray:
            raise MeasureError(f"{PREFIX}{stray[0]} names no cell of the deck")
    figures = {}
    for tag, ohm in printed.items():
        schematic = Path(root) / SCHEMATIC.format(tag=tag)
        if not schematic.is_file():
            raise MeasureError(f"{schematic} is missing")
        try:
            expected = expected_ohm(segments(schematic.read_text()), temperature_c, res, process)
        except kit.KitError as error:
            raise MeasureError(str(error)) from None
        figures[f"expected_ohm_{tag}"] = expected
        figures[f"error_pct_{tag}"] = 100 * (ohm / expected - 1)
    return figures


def main(arguments):
    def run(folder):
        deck = ROOT / DECK
        if not deck.is_file():
            raise MeasureError(f"{deck} is missing")
        return measure(folder, cells=deck_cells(deck.read_text()))

    return post.main("serpentine_post.py", arguments, run, "[FOLDER]")


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
