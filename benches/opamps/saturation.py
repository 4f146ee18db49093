import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "src"))

from giet_lattice.sim import ngspice, post  # noqa: E402
from giet_lattice.sim.netlist import subcircuits  # noqa: E402
from giet_lattice.sim.post import PostError  # noqa: E402

CELLS = {
    "srlpf4_selector": ["INP", "INN", "OUT", "IBN", "VDD", "VSS"],
    "srlpf4_buffer": ["INP", "INN", "OUT", "IBN", "VDD", "VSS"],
    "srlpf4_bias": ["IBIAS", "IBSEL", "IBBUF", "VDD", "VSS"],
}
LEVELS = {"0v75": 0.75, "1v25": 1.25}
# the kit's transistors are subcircuits around one BSIM4 instance named m plus the model
TRANSISTOR = re.compile(r"sky130_fd_pr__[np]fet_\w+", re.IGNORECASE)
KIT = re.compile(r"sky130_fd_pr__\w+", re.IGNORECASE)
RUN = "saturation"
PRINTED = re.compile(r"^(@m\.[\w.]+\[(vds|vdsat)\]) = (\S+)$", re.IGNORECASE)


# netlist

def transistors(netlist, cell, path=()):
    """Instance path, model and whether drain and source are one net, for every kit transistor in cell."""
    if cell not in netlist:
        raise PostError(f"the netlist has no subcircuit {cell}")
    devices = []
    for fields in netlist[cell][1]:
        kind = fields[0][0].lower()
        if kind in "rc":
            continue
        if kind != "x":
            raise PostError(f"{cell} holds an element that the margins cannot judge: {' '.join(fields)[:60]}")
        nodes = [field for field in fields[1:] if "=" not in field]
        if len(nodes) < 2:
            raise PostError(f"instance {fields[0]} in {cell} has no subcircuit")
        model, nodes = nodes[-1].lower(), [node.lower() for node in nodes[:-1]]
        name = fields[0].lower()
        if model in netlist:
            devices += transistors(netlist, model, path + (name,))
        elif TRANSISTOR.fullmatch(model):
            if len(nodes) != 4:
                raise PostError(f"transistor {fields[0]} in {cell} has {len(nodes)} nodes")
            devices.append((path + (name,), model, nodes[0] == nodes[2]))
        elif not KIT.fullmatch(model):
            raise PostError(f"instance {fields[0]} in {cell} uses {model}, which is neither defined nor the kit's")
    return devices


def check_ports(netlist):
    for cell, ports in CELLS.items():
        if cell not in netlist:
            raise PostError(f"the netlist has no subcircuit {cell}")
        found = [port.upper() for port in netlist[cell][0]]
        if found != ports:
            raise PostError(f"{cell} has the ports {' '.join(found)}, not {' '.join(ports)}")


# deck

def probe(top, path, model, quantity):
    return f"@m.{'.'.join((top,) + path)}.m{model}[{quantity}]"


def deck(header, cells, devices):
    lines = ["saturation margins of every transistor at both ends of the input range",
             f".include {Path(header).resolve()}", f".include {Path(cells).resolve()}", "vvdd vdd 0 {vdd}", "vvss vss 0 0"]
    for level, volts in LEVELS.items():
        lines += [f"iref_{level} vdd ibias_{level} 1u",
                  f"xbias_{level} ibias_{level} ibsel_{level} ibbuf_{level} vdd vss srlpf4_bias",
                  f"vin_{level} in_{level} vss {volts}",
                  f"xselector_{level} in_{level} sout_{level} sout_{level} ibsel_{level} vdd vss srlpf4_selector",
                  f"xbuffer_{level} in_{level} bout_{level} bout_{level} ibbuf_{level} vdd vss srlpf4_buffer"]
    lines += [".control", "set num_threads=1", "op"]
    for top, path, model, _ in devices:
        lines.append(f"print {probe(top, path, model, 'vds')} {probe(top, path, model, 'vdsat')}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def printed_values(log):
    values = {}
    for line in log.splitlines():
        match = PRINTED.match(line.strip())
        if not match:
            continue
        name = match.group(1).lower()
        if name in values:
            raise PostError(f"{name} was printed twice")
        try:
            values[name] = float(match.group(3))
        except ValueError:
            raise PostError(f"{name} is not a number: {match.group(3)}") from None
    return values


# margins

def margins(devices, values):
    """Drain-source voltage past the knee in mV, by level and device; shorted devices are left out."""
    found = {}
    for top, path, model, shorted in devices:
        if shorted:
            continue
        vds, vdsat = (values.get(probe(top, path, model, quantity)) for quantity in ("vds", "vdsat"))
        if vds is None or vdsat is None:
            raise PostError(f"no operating point was printed for {'.'.join((top,) + path)}")
        found[(top, path)] = (abs(vds) - abs(vdsat)) * 1e3
    if not found:
        raise PostError("no transistor to judge")
    return found


def figures(found):
    named = {}
    for (top, path), margin in found.items():
        cell, level = top[1:].split("_", 1)
        name = "_".join(["margin_mv", cell] + [part.replace(".", "_") for part in path] + [level])
        if name in named:
            raise PostError(f"two transistors give the figure {name}")
        named[name] = margin
    least = min(found, key=lambda key: found[key])
    return {"margin_mv": found[least], **named}, ".".join((least[0],) + least[1])


def measure(folder, header, cells):
    netlist = subcircuits(Path(cells).read_text())
    check_ports(netlist)
    devices = []
    for level in LEVELS:
        for top, cell in (("xbias", "srlpf4_bias"), ("xselector", "srlpf4_selector"),
                          ("xbuffer", "srlpf4_buffer")):
            devices += [(f"{top}_{level}", path, model, shorted)
                        for path, model, shorted in transistors(netlist, cell)]
    log = ngspice.run_log(Path(folder) / RUN, deck(header, cells, devices))
    return figures(margins(devices, printed_values(log)))


def from_environment(folder):
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    paths = [Path(post.setting(os.environ, name)) for name in names]
    for name, path in zip(names, paths):
        if not path.is_file():
            raise PostError(f"{name} names no file: {path}")
    found, least = measure(folder, *paths)
    print(f"saturation.py: least margin {found['margin_mv']:.1f} mV in {least}", file=sys.stderr)
    return found


def main(arguments):
    return post.main("saturation.py", arguments, from_environment,
                     "[FOLDER], with SIGNOFF_HEADER and SIGNOFF_NETLIST set", errors=(ngspice.SimulationError,))


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
