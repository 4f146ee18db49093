import re

from .post import PostError


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise PostError("the netlist starts with a continuation line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return [re.sub(r"\s*=\s*", "=", line.split("$")[0].split(";")[0]).strip() for line in lines]


def subcircuits(text):
    """Ports and element lines of every .subckt in a netlist, by lower-case name.

    signoff writes each cell with the subcircuits it uses, so a shared one can come twice; the copies
    must then be equal.
    """
    found, current = {}, None
    for line in logical_lines(text):
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise PostError(f"subcircuit {current[0]} has no .ends")
            if len(fields) < 2:
                raise PostError("a .subckt line without a name")
            current = (fields[1].lower(), [field for field in fields[2:] if "=" not in field], [])
        elif keyword == ".ends":
            if current is None:
                raise PostError(".ends outside a subcircuit")
            name, ports, elements = current
            if name in found and found[name] != (ports, elements):
                raise PostError(f"subcircuit {name} is defined twice, differently")
            found[name] = (ports, elements)
            current = None
        elif current is not None:
            current[2].append(fields)
        elif not keyword.startswith("."):
            raise PostError(f"an element outside a subcircuit: {line[:60]}")
    if current is not None:
        raise PostError(f"subcircuit {current[0]} has no .ends")
    return found
