import ast
import hashlib
import math
import os
import re
from dataclasses import dataclass
from pathlib import Path

RESISTOR = "sky130_fd_pr__res_xhigh_po"
CAPACITOR = "sky130_fd_pr__cap_mim_m3_1"
SHEET = "sw_sky130_fd_pr__res_xhigh_po_rs"
MIM_AREA = "sw_cap_mim_ca"
MIM_DW = "sw_cap_mim_dw"
BODY = "rbody"
MISMATCH = "sw_mm_vth0_{device}"

LIBRARY = "sky130.lib.spice"
GLOBAL = "continuous/models_global.spice"
RESISTORS = "continuous/models_resistors.spice"
CAPACITORS = "continuous/models_capacitors.spice"
PARAMETERS = "continuous/parameters_{kind}_{corner}.spice"
SWITCHES = "tt"


class KitError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    transistors: str
    temperature_c: float
    res: str
    cap: str


CORNERS = {
    "tt": Corner("tt", 27.0, "nom", "nom"),
    "ss_hot_rcmin": Corner("ss", 85.0, "low", "low"),
    "ss_cold_rcmax": Corner("ss", -40.0, "high", "high"),
    "ff_hot_rcmin": Corner("ff", 85.0, "low", "low"),
    "ff_cold_rcmax": Corner("ff", -40.0, "high", "high"),
}
TYPICAL = "tt"


@dataclass(frozen=True)
class XhighPo:
    sheet_ohm: float
    tc1: float
    tc2: float
    tnom_c: float


@dataclass(frozen=True)
class Mim:
    area_f_per_um2: float
    dw_um: float
    # the kit has no edge term of its own, the dw widening stands in for it
    perimeter_f_per_um: float


# expressions

def _gauss(*args):
    if not args:
        raise KitError("gauss() without arguments")
    return args[0]


def _voltage():
    return 0.0


FUNCTIONS = {
    "sqrt": math.sqrt, "exp": math.exp, "log": math.log, "ln": math.log, "abs": abs,
    "min": min, "max": max, "tanh": math.tanh,
    # mismatch and process draws sit at their mean, node voltages at zero bias
    "gauss": _gauss, "agauss": _gauss,
}
OPERATORS = {
    ast.Add: lambda a, b: a + b, ast.Sub: lambda a, b: a - b, ast.Mult: lambda a, b: a * b,
    ast.Div: lambda a, b: a / b, ast.Pow: lambda a, b: a ** b,
}


def _parse(text, where):
    source = text.replace("{", "(").replace("}", ")").strip()
    if not source:
        raise KitError(f"empty expression in {where}")
    try:
        return ast.parse(source.lower(), mode="eval").body
    except SyntaxError:
        raise KitError(f"unparsed expression in {where}: {text.strip()}") from None


class Scope:
    def __init__(self, parent=None, where="kit"):
        self.parent = parent
        self.where = where
        self.expressions = {}
        self.values = {}
        self.busy = set()

    def define(self, name, text, where):
        self.expressions[name.lower()] = (text, where)
        self.values.pop(name.lower(), None)

    def set(self, name, value):
        self.values[name.lower()] = float(value)

    def lookup(self, name):
        name = name.lower()
        if name in self.values:
            return self.values[name]
        if name in self.expressions:
            if name in self.busy:
                raise KitError(f"parameter {name} refers to itself")
            text, where = self.expressions[name]
            self.busy.add(name)
            try:
                value = self.evaluate(text, where)
            finally:
                self.busy.discard(name)
            self.values[name] = value
            return value
        if self.parent is None:
            raise KitError(f"parameter {name} is not defined in the kit's files")
        return self.parent.lookup(name)

    def evaluate(self, text, where):
        return float(self._node(_parse(text, where), text, where))

    def _node(self, node, text, where):
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return node.value
        if isinstance(node, ast.Name):
            return self.lookup(node.id)
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            value = self._node(node.operand, text, where)
            return -value if isinstance(node.op, ast.USub) else value
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            left = self._node(node.left, text, where)
            right = self._node(node.right, text, where)
            try:
                return OPERATORS[type(node.op)](left, right)
            except (ZeroDivisionError, OverflowError) as error:
                raise KitError(f"{error} in {where}: {text.strip()}") from None
        if (isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and node.func.id == "v"
                and node.args and all(isinstance(a, (ast.Name, ast.Constant)) for a in node.args)):
            return _voltage()
        if (isinstance(node, ast.Call) and isinstance(node.func, ast.Name)
                and node.func.id in FUNCTIONS and not node.keywords):
            arguments = [self._node(argument, text, where) for argument in node.args]
            try:
                return FUNCTIONS[node.func.id](*arguments)
            except (ValueError, TypeError, OverflowError) as error:
                raise KitError(f"{error} in {where}: {text.strip()}") from None
        raise KitError(f"unparsed expression in {where}: {text.strip()}")


# netlist text

def _statements(path):
    if not path.is_file():
        raise KitError(f"kit file {path} is missing")
    statements = []
    for number, raw in enumerate(path.read_text().splitlines(), 1):
        line = raw.split(";", 1)[0].split(" $ ", 1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not statements:
                raise KitError(f"{path.name}:{number} continues nothing")
            statements[-1] = (statements[-1][0], statements[-1][1] + " " + stripped[1:])
        else:
            statements.append((number, stripped))
    return [(f"{path.name}:{number}", text) for number, text in statements]


def _depths(text):
    depth, result = 0, []
    for char in text:
        if char in "({":
            depth += 1
        result.append(depth)
        if char in ")}":
            depth -= 1
    if depth != 0:
        raise KitError(f"unbalanced brackets: {text}")
    return result


ASSIGNMENT = re.compile(r"([A-Za-z_][\w.]*)\s*=(?!=)")


def _assignments(text, where):
    """Split 'a = x b = {y + z}' into its prefix and (name, expression) pairs."""
    depths = _depths(text)
    marks = [m for m in ASSIGNMENT.finditer(text)
             if depths[m.start()] == 0 and (m.start() == 0 or text[m.start() - 1].isspace())]
    prefix = text[:marks[0].start()] if marks else text
    pairs = []
    for index, mark in enumerate(marks):
        end = marks[index + 1].start() if index + 1 < len(marks) else len(text)
        expression = text[mark.end():end].strip()
        if not expression:
            raise KitError(f"{where}: {mark.group(1)} has no value")
        pairs.append((mark.group(1).lower(), expression))
    return prefix.split(), pairs


@dataclass
class Element:
    name: str
    nodes: tuple
    model: str
    value: str
    options: dict
    where: str


@dataclass
class Subcircuit:
    name: str
    ports: tuple
    defaults: dict
    parameters: list
    models: dict
    elements: list


def _subcircuit(path, name):
    statements = _statements(path)
    start = None
    for index, (where, text) in enumerate(statements):
        words = text.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name:
            start = index
            break
    if start is None:
        raise KitError(f"subcircuit {name} is not in {path}")

    where, text = statements[start]
    head, defaults = _assignments(text, where)
    body = Subcircuit(name, tuple(word.lower() for word in head[2:]), dict(defaults), [], {}, [])
    for where, text in statements[start + 1:]:
        word = text.split()[0].lower()
        if word == ".ends":
            return body
        if word == ".param":
            body.parameters.extend(_assignments(text[len(".param"):], where)[1])
        elif word == ".model":
            words, pairs = _assignments(text, where)
            if len(words) != 3:
                raise KitError(f"{where}: unparsed model card: {text}")
            body.models[words[1].lower()] = dict(pairs)
        elif word[0] in "rcx":
            body.elements.append(_element(text, where))
        else:
            raise KitError(f"{where}: unparsed line in {name}: {text}")
    raise KitError(f"subcircuit {name} in {path} has no .ends")


def _element(text, where):
    words, pairs = _assignments(text, where)
    options = dict(pairs)
    name = words[0].lower()
    if name[0] == "x":
        return Element(name, tuple(words[1:-1]), words[-1].lower(), "", options, where)
    if len(words) < 3:
        raise KitError(f"{where}: unparsed element: {text}")
    nodes = (words[1].lower(), words[2].lower())
    rest = words[3:]
    key = name[0]
    if key in options:
        if len(rest) > 1:
            raise KitError(f"{where}: unparsed element: {text}")
        return Element(name, nodes, rest[0].lower() if rest else "", options.pop(key), options, where)
    if len(rest) in (1, 2):
        return Element(name, nodes, rest[1].lower() if len(rest) == 2 else "", rest[0], options, where)
    raise KitError(f"{where}: unparsed element: {text}")


# the kit

class Kit:
    def __init__(self, combined):
        self.combined = Path(combined)
        if not self.combined.is_dir():
            raise KitError(f"kit model folder {self.combined} is missing")
        self._files = {}
        self._scopes = {}
        self._subcircuits = {}

    @classmethod
    def from_environment(cls):
        root = os.environ.get("PDK_ROOT")
        if not root:
            raise KitError("PDK_ROOT is not set")
        return cls(Path(root) / "sky130A" / "libs.tech" / "combined")

    def _read(self, relative):
        if relative not in self._files:
            self._files[relative] = _statements(self.combined / relative)
        return self._files[relative]

    def fingerprint(self):
        digest = hashlib.sha256()
        for relative in sorted(self._files):
            digest.update(relative.encode())
            digest.update((self.combined / relative).read_bytes())
        return digest.hexdigest()[:12]

    def files(self):
        return sorted(self._files)

    def _corner_file(self, kind, corner):
        relative = PARAMETERS.format(kind=kind, corner=corner)
        if not (self.combined / relative).is_file():
            known = sorted(p.stem.split("_", 2)[2] for p in
                           (self.combined / "continuous").glob(f"parameters_{kind}_*.spice"))
            raise KitError(f"no {kind} corner {corner!r} in the kit (found {', '.join(known) or 'none'})")
        return relative

    def _switches(self):
        section, inside = [], False
        for where, text in self._read(LIBRARY):
            words = text.split()
            if words[0].lower() == ".lib" and len(words) == 2:
                inside = words[1].lower() == SWITCHES
            elif words[0].lower() == ".endl":
                inside = False
            elif inside and words[0].lower() == ".param":
                section.extend((name, value, where)
                               for name, value in _assignments(text[len(".param"):], where)[1])
        if not section:
            raise KitError(f"{LIBRARY} has no .lib {SWITCHES} section with parameters")
        return section

    def scope(self, res="nom", cap="nom", transistors="tt"):
        key = (res, cap, transistors)
        if key not in self._scopes:
            files = [GLOBAL, self._corner_file("fet", transistors),
                     self._corner_file("res", res), self._corner_file("cap", cap)]
            scope = Scope(where="kit")
            for name, value, where in self._switches():
                scope.define(name, value, where)
            for relative in files:
                for where, text in self._read(relative):
                    if text.split()[0].lower() == ".param":
                        for name, value in _assignments(text[len(".param"):], where)[1]:
                            scope.define(name, value, where)
            self._scopes[key] = scope
        return self._scopes[key]

    def subcircuit(self, relative, name):
        if name not in self._subcircuits:
            self._read(relative)
            self._subcircuits[name] = _subcircuit(self.combined / relative, name)
        return self._subcircuits[name]

    def _instance(self, subcircuit, parent, values):
        scope = Scope(parent, where=subcircuit.name)
        for name, value in subcircuit.defaults.items():
            scope.define(name, value, subcircuit.name)
        for name, value in values.items():
            if name not in subcircuit.defaults:
                raise KitError(f"{subcircuit.name} has no parameter {name}")
            scope.set(name, value)
        for name, value in subcircuit.parameters:
            scope.define(name, value, subcircuit.name)
        return scope

    def _model(self, subcircuit, scope, model, element):
        if model not in subcircuit.models:
            raise KitError(f"{element.where}: model {model} is not in {subcircuit.name}")
        card = subcircuit.models[model]
        result = {}
        for key in ("tc1", "tc2", "tnom"):
            if key not in card:
                raise KitError(f"model {model} of {subcircuit.name} has no {key}")
            result[key] = scope.evaluate(card[key], f"{subcircuit.name} model {model}")
        return result

    # xhigh_po

    def xhigh_po(self, corner="nom", transistors="tt"):
        scope = self.scope(res=corner, transistors=transistors)
        subcircuit = self.subcircuit(RESISTORS, RESISTOR)
        body = [e for e in subcircuit.elements if e.name == BODY]
        if len(body) != 1:
            raise KitError(f"{RESISTOR} has no element {BODY}")
        local = self._instance(subcircuit, scope, {})
        model = self._model(subcircuit, local, body[0].model, body[0])
        return XhighPo(scope.lookup(SHEET), model["tc1"], model["tc2"], model["tnom"])

    def xhigh_po_resistance(self, width_um, length_um, temperature_c, corner="nom",
                            transistors="tt", ngspice=False):
        """Resistance at zero bias with the body terminal at r1.

        ngspice=True leaves out the temperature coefficients of every element whose value is an
        expression of node voltages, as ngspice does (skywater-pdk issue 169), so the body stays
        flat over temperature in simulation.
        """
        width_um, length_um, temperature_c = (_number(v, n) for v, n in
                                              ((width_um, "width"), (length_um, "length"),
                                               (temperature_c, "temperature")))
        if width_um <= 0.0 or length_um <= 0.0:
            raise KitError("resistor width and length must be positive")
        scope = self.scope(res=corner, transistors=transistors)
        subcircuit = self.subcircuit(RESISTORS, RESISTOR)
        local = self._instance(subcircuit, scope, {"w": width_um, "l": length_um})

        resistors = [e for e in subcircuit.elements if e.name[0] == "r"]
        total = 0.0
        for element in _chain(resistors, subcircuit.ports[0], subcircuit.ports[1]):
            value = local.evaluate(element.value, element.where)
            model = self._model(subcircuit, local, element.model, element)
            behavioural = re.search(r"\bv\s*\(", element.value, re.IGNORECASE)
            if not (ngspice and behavioural):
                delta = temperature_c - model["tnom"]
                value *= 1.0 + model["tc1"] * delta + model["tc2"] * delta ** 2
            total += value
        return total

    def xhigh_po_end_capacitance(self, width_um, length_um, res="nom", cap="nom", transistors="tt"):
        """Capacitance to the body at each end, as the kit lumps it."""
        width_um, length_um = _number(width_um, "width"), _number(length_um, "length")
        if width_um <= 0.0 or length_um <= 0.0:
            raise KitError("resistor width and length must be positive")
        scope = self.scope(res=res, cap=cap, transistors=transistors)
        subcircuit = self.subcircuit(RESISTORS, RESISTOR)
        local = self._instance(subcircuit, scope, {"w": width_um, "l": length_um})

        ends = {port: 0.0 for port in subcircuit.ports[:2]}
        found = 0
        for element in subcircuit.elements:
            if element.name[0] != "x":
                continue
            if len(element.nodes) != 2 or element.nodes[0] not in ends:
                raise KitError(f"{element.where}: {element.name} does not hang from an end of the resistor")
            inner = self.subcircuit(CAPACITORS, element.model)
            options = dict(element.options)
            multiplier = local.evaluate(options.pop("m", "1"), element.where)
            values = {name: local.evaluate(text, element.where) for name, text in options.items()}
            inner_scope = self._instance(inner, scope, values)
            capacitors = [e for e in inner.elements if e.name[0] == "c"]
            if not capacitors:
                raise KitError(f"{element.model} holds no capacitor")
            ends[element.nodes[0]] += multiplier * sum(inner_scope.evaluate(e.value, e.where)
                                                       for e in capacitors)
            found += 1
        if not found:
            raise KitError(f"{RESISTOR} has no parasitic capacitance")
        return ends

    # mim

    def mim(self, corner="nom"):
        scope = self.scope(cap=corner)
        area = scope.lookup(MIM_AREA)
        dw_um = scope.lookup(MIM_DW) * 1e6
        return Mim(area, dw_um, area * dw_um / 2.0)

    def mim_capacitance(self, width_um, length_um, corner="nom"):
        width_um, length_um = _number(width_um, "width"), _number(length_um, "length")
        if width_um <= 0.0 or length_um <= 0.0:
            raise KitError("capacitor width and length must be positive")
        scope = self.scope(cap=corner)
        subcircuit = self.subcircuit(CAPACITORS, CAPACITOR)
        local = self._instance(subcircuit, scope, {"w": width_um, "l": length_um})
        plates = set(subcircuit.ports[:2])
        capacitors = [e for e in subcircuit.elements if e.name[0] == "c" and set(e.nodes) == plates]
        if not capacitors:
            raise KitError(f"{CAPACITOR} holds no capacitor between its plates")
        return sum(local.evaluate(e.value, e.where) for e in capacitors)

    def mismatch_constant(self, device):
        """Threshold mismatch constant of a device in V um."""
        return self.scope().lookup(MISMATCH.format(device=device))

    # corners

    def rc(self, corner, resistor=(0.35, 1000.0), capacitor=(10.0, 10.0), ngspice=False):
        if corner not in CORNERS:
            raise KitError(f"unknown corner {corner!r} (known: {', '.join(CORNERS)})")
        setting = CORNERS[corner]
        r = self.xhigh_po_resistance(*resistor, setting.temperature_c, setting.res,
                                     setting.transistors, ngspice)
        return r * self.mim_capacitance(*capacitor, setting.cap)

    def rc_spread(self, resistor=(0.35, 1000.0), capacitor=(10.0, 10.0), ngspice=False):
        """RC at every corner over RC at tt, 27 C.

        The ratio hardly depends on the resistor's length, but the MIM's dw makes it depend on the
        unit's size.
        """
        typical = self.rc(TYPICAL, resistor, capacitor, ngspice)
        return {name: self.rc(name, resistor, capacitor, ngspice) / typical for name in CORNERS}


def _number(value, name):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise KitError(f"{name} must be a number, got {value!r}") from None
    if not math.isfinite(value):
        raise KitError(f"{name} must be finite, got {value}")
    return value


def _chain(resistors, start, end):
    """Resistors of a series path from start to end, in order."""
    path, node, left = [], start, list(resistors)
    while node != end:
        touching = [e for e in left if node in e.nodes]
        if len(touching) != 1:
            raise KitError(f"resistors do not form one series path at node {node}")
        element = touching[0]
        left.remove(element)
        path.append(element)
        node = element.nodes[1] if element.nodes[0] == node else element.nodes[0]
    if left:
        raise KitError(f"resistors off the series path: {', '.join(e.name for e in left)}")
    return path


# module level, on the kit under $PDK_ROOT

_kits = {}


def default_kit():
    root = os.environ.get("PDK_ROOT")
    if root not in _kits:
        _kits[root] = Kit.from_environment()
    return _kits[root]


def xhigh_po(corner="nom", transistors="tt"):
    return default_kit().xhigh_po(corner, transistors)


def xhigh_po_resistance(width_um, length_um, temperature_c, corner="nom", transistors="tt",
                        ngspice=False):
    return default_kit().xhigh_po_resistance(width_um, length_um, temperature_c, corner,
                                             transistors, ngspice)


def mim(corner="nom"):
    return default_kit().mim(corner)


def mim_capacitance(width_um, length_um, corner="nom"):
    return default_kit().mim_capacitance(width_um, length_um, corner)


def mismatch_constant(device):
    return default_kit().mismatch_constant(device)


def rc_spread(resistor=(0.35, 1000.0), capacitor=(10.0, 10.0), ngspice=False):
    return default_kit().rc_spread(resistor, capacitor, ngspice)


def xhigh_po_end_capacitance(width_um, length_um, res="nom", cap="nom", transistors="tt"):
    return default_kit().xhigh_po_end_capacitance(width_um, length_um, res, cap, transistors)
