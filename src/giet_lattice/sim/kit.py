import ast
import hashlib
import math
import os
import re
from dataclasses import dataclass
from pathlib import Path

from .corners import CORNERS, TYPICAL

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

# the libs.tech/ngspice card, reached through the width's own device name as the cells place it
NGSPICE_MODELS = "sky130_fd_pr__model__linear.model.spice"
NGSPICE_SECTIONS = {"nom": "tt", "low": "ll", "high": "hh"}
NGSPICE_CORNER_FILES = "r+c/"
NGSPICE_DEVICE = RESISTOR + "_{whole}p{fraction:02d}"
# the card leaves tnom out (its line is commented), so ngspice takes its default
NGSPICE_TNOM_C = 27.0
CARDS = ("combined", "ngspice")


class KitError(ValueError):
    pass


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


def _pwr(base, exponent):
    return math.copysign(abs(base) ** exponent, base)


FUNCTIONS = {
    "sqrt": math.sqrt, "exp": math.exp, "log": math.log, "ln": math.log, "abs": abs,
    "min": min, "max": max, "tanh": math.tanh, "pow": math.pow, "pwr": _pwr,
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

    # xhigh_po

    def xhigh_po(self, corner="nom", transistors="tt"):
        scope = self.scope(res=corner, transistors=transistors)
        subcircuit = self.subcircuit(RESISTORS, RESISTOR)
        local = _instance(subcircuit, scope, {})
        tc1, tc2, tnom, _ = _coefficients(subcircuit, local, _body(subcircuit), None)
        return XhighPo(scope.lookup(SHEET), tc1, tc2, tnom)

    def xhigh_po_parts(self, width_um, length_um, temperature_c, corner="nom", transistors="tt",
                       ngspice=False):
        """Each resistor of the series path by name, at zero bias with the body terminal at r1.

        ngspice=True leaves out the coefficients that a behavioural element takes from a model
        card, as ngspice does, so the body stays flat over temperature in simulation.
        """
        width_um, length_um, temperature_c = _geometry(width_um, length_um, temperature_c)
        scope = self.scope(res=corner, transistors=transistors)
        subcircuit = self.subcircuit(RESISTORS, RESISTOR)
        local = _instance(subcircuit, scope, {"w": width_um, "l": length_um})
        return _series(subcircuit, local, temperature_c, ngspice, None)

    def xhigh_po_resistance(self, width_um, length_um, temperature_c, corner="nom",
                            transistors="tt", ngspice=False):
        return sum(self.xhigh_po_parts(width_um, length_um, temperature_c, corner, transistors,
                                       ngspice).values())

    def xhigh_po_end_capacitance(self, width_um, length_um, res="nom", cap="nom", transistors="tt"):
        """Capacitance to the body at each end, as the kit lumps it."""
        width_um, length_um = _number(width_um, "width"), _number(length_um, "length")
        if width_um <= 0.0 or length_um <= 0.0:
            raise KitError("resistor width and length must be positive")
        scope = self.scope(res=res, cap=cap, transistors=transistors)
        subcircuit = self.subcircuit(RESISTORS, RESISTOR)
        local = _instance(subcircuit, scope, {"w": width_um, "l": length_um})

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
            inner_scope = _instance(inner, scope, values)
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
        local = _instance(subcircuit, scope, {"w": width_um, "l": length_um})
        plates = set(subcircuit.ports[:2])
        capacitors = [e for e in subcircuit.elements if e.name[0] == "c" and set(e.nodes) == plates]
        if not capacitors:
            raise KitError(f"{CAPACITOR} holds no capacitor between its plates")
        return sum(local.evaluate(e.value, e.where) for e in capacitors)

    def mismatch_constant(self, device):
        """Threshold mismatch constant of a device in V um."""
        return self.scope().lookup(MISMATCH.format(device=device))

    # corners

    def rc(self, corner, resistor=(0.35, 1000.0), capacitor=(10.0, 10.0), ngspice=False, card=None):
        """RC at a corner, with R from this kit's model card or from another card's xhigh_po.

        The MIM is this kit's on every card.
        """
        if corner not in CORNERS:
            raise KitError(f"unknown corner {corner!r} (known: {', '.join(CORNERS)})")
        setting = CORNERS[corner]
        if card is None:
            r = self.xhigh_po_resistance(*resistor, setting.temperature_c, setting.res,
                                         setting.transistors, ngspice)
        else:
            r = card.xhigh_po_resistance(*resistor, setting.temperature_c, setting.res,
                                         setting.transistors)
        return r * self.mim_capacitance(*capacitor, setting.cap)

    def rc_spread(self, resistor=(0.35, 1000.0), capacitor=(10.0, 10.0), ngspice=False, card=None):
        """RC at every corner over RC at tt, 27 C.

        The ratio hardly depends on the resistor's length, but the MIM's dw makes it depend on the
        unit's size.
        """
        typical = self.rc(TYPICAL, resistor, capacitor, ngspice, card)
        return {name: self.rc(name, resistor, capacitor, ngspice, card) / typical for name in CORNERS}


# the libs.tech/ngspice card

class NgspiceCard:
    """xhigh_po of the libs.tech/ngspice library, whose temperature coefficients ngspice applies."""

    def __init__(self, folder):
        self.folder = Path(folder)
        if not self.folder.is_dir():
            raise KitError(f"kit model folder {self.folder} is missing")
        self._files = {}
        self._scopes = {}
        self._subcircuits = {}
        self._where = None

    @classmethod
    def from_environment(cls):
        root = os.environ.get("PDK_ROOT")
        if not root:
            raise KitError("PDK_ROOT is not set")
        return cls(Path(root) / "sky130A" / "libs.tech" / "ngspice")

    def _read(self, path):
        path = Path(os.path.normpath(path))
        if path not in self._files:
            self._files[path] = _statements(path)
        return self._files[path]

    def fingerprint(self):
        digest = hashlib.sha256()
        for path in sorted(self._files):
            digest.update(path.name.encode())
            digest.update(path.read_bytes())
        return digest.hexdigest()[:12]

    def files(self):
        return sorted(str(path) for path in self._files)

    def _section(self, corner):
        if corner not in NGSPICE_SECTIONS:
            raise KitError(f"no res corner {corner!r} on the ngspice card (known: {', '.join(NGSPICE_SECTIONS)})")
        wanted, inside, found = NGSPICE_SECTIONS[corner], False, False
        parameters, includes = [], []
        for where, text in self._read(self.folder / LIBRARY):
            words = text.split()
            if words[0].lower() == ".lib" and len(words) == 2:
                inside = words[1].lower() == wanted
                found = found or inside
            elif words[0].lower() == ".endl":
                inside = False
            elif inside and words[0].lower() == ".param":
                parameters.extend((name, value, where)
                                  for name, value in _assignments(text[len(".param"):], where)[1])
            elif inside and words[0].lower() == ".include":
                includes.append(_included(text, where))
        if not found:
            raise KitError(f"{LIBRARY} of the ngspice card has no .lib {wanted} section")
        corner_files = [name for name in includes if name.startswith(NGSPICE_CORNER_FILES)]
        if not corner_files:
            raise KitError(f".lib {wanted} of the ngspice card includes nothing under {NGSPICE_CORNER_FILES}")
        return parameters, corner_files

    def scope(self, corner="nom"):
        if corner not in self._scopes:
            parameters, corner_files = self._section(corner)
            scope = Scope(where="ngspice card")
            for name, value, where in parameters:
                scope.define(name, value, where)
            for relative in corner_files:
                for where, text in self._read(self.folder / relative):
                    if text.split()[0].lower() == ".param":
                        for name, value in _assignments(text[len(".param"):], where)[1]:
                            scope.define(name, value, where)
            self._scopes[corner] = scope
        return self._scopes[corner]

    def subcircuit(self, name):
        name = name.lower()
        if self._where is None:
            models = self.folder / NGSPICE_MODELS
            self._where = {}
            for where, text in self._read(models):
                if text.split()[0].lower() != ".include":
                    continue
                path = Path(os.path.normpath(models.parent / _included(text, where)))
                for _, line in self._read(path):
                    words = line.split()
                    if words[0].lower() == ".subckt" and len(words) > 1:
                        self._where.setdefault(words[1].lower(), path)
        if name not in self._where:
            raise KitError(f"subcircuit {name} is not on the ngspice card")
        if name not in self._subcircuits:
            self._subcircuits[name] = _subcircuit(self._where[name], name)
        return self._subcircuits[name]

    def device(self, width_um):
        """The device name that a cell of this width places."""
        nanometres = round(_number(width_um, "width") * 1000.0)
        return NGSPICE_DEVICE.format(whole=nanometres // 1000, fraction=nanometres % 1000 // 10)

    def _core(self, width_um, length_um, corner):
        """The subcircuit that holds the resistors, and its scope, behind the width's device."""
        scope = self.scope(corner)
        outer = self.subcircuit(self.device(width_um))
        calls = [e for e in outer.elements if e.name[0] == "x"]
        if len(calls) != 1 or any(e.name[0] != "x" for e in outer.elements):
            raise KitError(f"{outer.name} does not wrap exactly one subcircuit")
        # the wrapper's .param give way to the instance's l, as ngspice takes them
        wrapper = Scope(scope, where=outer.name)
        for name, value in list(outer.defaults.items()) + outer.parameters:
            wrapper.define(name, value, outer.name)
        wrapper.set("l", length_um)
        inner = self.subcircuit(calls[0].model)
        values = {name: wrapper.evaluate(text, calls[0].where) for name, text in calls[0].options.items()}
        if not math.isclose(values.get("w", math.nan), width_um, rel_tol=1e-9):
            raise KitError(f"{outer.name} passes w = {values.get('w')} for a {width_um} um device")
        return inner, _instance(inner, scope, values)

    def xhigh_po(self, width_um=0.35, corner="nom"):
        inner, local = self._core(width_um, 1.0, corner)
        tc1, tc2, tnom, _ = _coefficients(inner, local, _body(inner), NGSPICE_TNOM_C)
        return XhighPo(local.lookup("rsheet"), tc1, tc2, tnom)

    def xhigh_po_parts(self, width_um, length_um, temperature_c, corner="nom", transistors="tt"):
        """Each resistor of the series path by name, at zero bias, as ngspice runs the card.

        The card's resistors do not depend on the transistor corner.
        """
        width_um, length_um, temperature_c = _geometry(width_um, length_um, temperature_c)
        inner, local = self._core(width_um, length_um, corner)
        return _series(inner, local, temperature_c, True, NGSPICE_TNOM_C)

    def xhigh_po_resistance(self, width_um, length_um, temperature_c, corner="nom", transistors="tt"):
        return sum(self.xhigh_po_parts(width_um, length_um, temperature_c, corner, transistors).values())


def _included(text, where):
    words = text.split(None, 1)
    if len(words) != 2 or not words[1].strip().strip("\"'"):
        raise KitError(f"{where}: unparsed include: {text}")
    return words[1].strip().strip("\"'")


def _number(value, name):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise KitError(f"{name} must be a number, got {value!r}") from None
    if not math.isfinite(value):
        raise KitError(f"{name} must be finite, got {value}")
    return value


def _geometry(width_um, length_um, temperature_c):
    width_um, length_um, temperature_c = (_number(v, n) for v, n in
                                          ((width_um, "width"), (length_um, "length"),
                                           (temperature_c, "temperature")))
    if width_um <= 0.0 or length_um <= 0.0:
        raise KitError("resistor width and length must be positive")
    return width_um, length_um, temperature_c


def _instance(subcircuit, parent, values):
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


def _body(subcircuit):
    body = [e for e in subcircuit.elements if e.name == BODY]
    if len(body) != 1:
        raise KitError(f"{subcircuit.name} has no element {BODY}")
    return body[0]


def _coefficients(subcircuit, scope, element, tnom_c):
    """tc1, tc2 and tnom of a resistor, and whether they come from a model card.

    A resistor without a model takes them from its own line, where the body must state tc1 and
    tc2 and an end may leave them out. tnom_c stands in for a tnom that the card leaves out.
    """
    if element.model:
        if element.model not in subcircuit.models:
            raise KitError(f"{element.where}: model {element.model} is not in {subcircuit.name}")
        card = subcircuit.models[element.model]
        values = {}
        for key in ("tc1", "tc2", "tnom"):
            if key not in card:
                raise KitError(f"model {element.model} of {subcircuit.name} has no {key}")
            values[key] = scope.evaluate(card[key], f"{subcircuit.name} model {element.model}")
        return values["tc1"], values["tc2"], values["tnom"], True

    values = {}
    for key in ("tc1", "tc2"):
        if key in element.options:
            values[key] = scope.evaluate(element.options[key], element.where)
        elif element.name == BODY:
            raise KitError(f"{element.where}: {BODY} of {subcircuit.name} has no {key}")
        else:
            values[key] = 0.0
    if "tnom" in element.options:
        tnom_c = scope.evaluate(element.options["tnom"], element.where)
    if tnom_c is None:
        raise KitError(f"{element.where}: {element.name} of {subcircuit.name} has no tnom")
    return values["tc1"], values["tc2"], tnom_c, False


def _series(subcircuit, local, temperature_c, ngspice, tnom_c):
    resistors = [e for e in subcircuit.elements if e.name[0] == "r"]
    parts = {}
    for element in _chain(resistors, subcircuit.ports[0], subcircuit.ports[1]):
        value = local.evaluate(element.value, element.where)
        tc1, tc2, tnom, from_model = _coefficients(subcircuit, local, element, tnom_c)
        behavioural = re.search(r"\bv\s*\(", element.value, re.IGNORECASE)
        if not (ngspice and behavioural and from_model):
            delta = temperature_c - tnom
            value *= 1.0 + tc1 * delta + tc2 * delta ** 2
        parts[element.name] = value
    return parts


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
_cards = {}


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


def rc_spread(resistor=(0.35, 1000.0), capacitor=(10.0, 10.0), ngspice=False, card_name="combined"):
    other = None if card_name == "combined" else card(card_name)
    return default_kit().rc_spread(resistor, capacitor, ngspice, other)


def default_card():
    root = os.environ.get("PDK_ROOT")
    if root not in _cards:
        _cards[root] = NgspiceCard.from_environment()
    return _cards[root]


def card(name):
    """The xhigh_po of one of the kit's two libraries, by its folder's name."""
    if name == "combined":
        return default_kit()
    if name == "ngspice":
        return default_card()
    raise KitError(f"unknown card {name!r} (known: {', '.join(CARDS)})")


def xhigh_po_end_capacitance(width_um, length_um, res="nom", cap="nom", transistors="tt"):
    return default_kit().xhigh_po_end_capacitance(width_um, length_um, res, cap, transistors)
