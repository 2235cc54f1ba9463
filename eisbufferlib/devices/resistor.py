"""res_xhigh_po poly resistors, drawn from layers, and their typical value read from the kit's model."""

import ast
import math
import os
import re
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from .. import tech
from ..errors import DesignRuleError
from ..layout import MCON, MCON_SPACE, MET1_END, Canvas, Ports, cut_positions, snap_up

SLOT = tech.dbu(tech.LICON_1B_SLOT_WIDTH)
SLOT_LENGTH = tech.dbu(tech.LICON_1C_SLOT_LENGTH)
SLOT_SPACE = tech.dbu(tech.LICON_2C_SLOT_SPACE)
LI_OVER = tech.dbu(tech.LI_5_ENCLOSE_ONE_WAY)
MCON_REACH = MCON // 2 + MET1_END

# The head is the slot and licon.8a of poly beyond it, 2.08 um past the marker. Magic's
# xpc then reaches 0.08 um back over the body, which gives the 2.16 um it checks.
HEAD = SLOT_LENGTH + tech.dbu(tech.LICON_8A_POLY_ENCLOSE_ONE_WAY)

WIDTHS = {tech.dbu(width): count for width, count in tech.XHIGH_PO_LICONS.items()}
BODY_MIN_L = tech.XHIGH_PO_BODY_MIN_L


def check_size(w, l, kit=tech.KIT):
    tech.check_kit(kit)
    width = tech.nm(w, "resistor width")
    if width not in WIDTHS:
        listed = ", ".join(f"{value:g}" for value in tech.XHIGH_PO_LICONS)
        raise DesignRuleError("rpm.1b-f", w, f"res_xhigh_po comes in widths of {listed} um only")
    tech.check_min("lmin", l, tech.XHIGH_PO_MIN_L, "resistor length")
    tech.check_min("P+ poly.1a", l, BODY_MIN_L, "resistor length, whose body Magic reads 0.16 um shorter,")


def model_name(w):
    """The kit's device for a width, sky130_fd_pr__res_xhigh_po_0p35 for 0.35 um."""
    return "sky130_fd_pr__res_xhigh_po_" + f"{w:.2f}".replace(".", "p")


def draw_device(canvas, x, width, length):
    """One resistor, width x length nm, its body from (x, 0) to (x + width, length).

    Draws poly, marker, licon slots, li and mcons, and returns the boxes that met1 must
    cover over the bottom and the top head. The implants are the caller's."""
    canvas.box(tech.POLY, x, -HEAD, x + width, length + HEAD)
    canvas.box(tech.POLY_RES, x, 0, x + width, length)

    count = WIDTHS[width]
    span = count * SLOT + (count - 1) * SLOT_SPACE
    first = x + (width - span) // 2
    pads = []
    for low, high in ((-SLOT_LENGTH, 0), (length, length + SLOT_LENGTH)):
        for index in range(count):
            left = first + index * (SLOT + SLOT_SPACE)
            canvas.box(tech.LICON1, left, low, left + SLOT, high)

        # li covers the whole head, as Magic's xpc does
        li = canvas.box(tech.LI1, x, low - LI_OVER, x + width, high + LI_OVER)
        xs = cut_positions(li[0], li[2], MCON, MCON_SPACE, 0)
        ys = cut_positions(li[1], li[3], MCON, MCON_SPACE, 0)
        for cut_x in xs:
            for cut_y in ys:
                canvas.cut(tech.MCON, cut_x, cut_y, MCON)
        pads.append((xs[0] - MCON_REACH, ys[0] - MCON_REACH, xs[-1] + MCON_REACH, ys[-1] + MCON_REACH))
    return pads


def draw_implants(canvas, poly):
    """urpm, psdm and npc around the resistor poly in `poly` (nm box)."""
    grow = tech.dbu(tech.RPM_3_ENCLOSE)
    minimum = tech.dbu(tech.RPM_1A_WIDTH)
    left, bottom, right, top = poly
    across = max(grow, snap_up((minimum - (right - left) + 1) // 2))
    along = max(grow, snap_up((minimum - (top - bottom) + 1) // 2))
    canvas.box(tech.URPM, left - across, bottom - along, right + across, top + along)
    for layer, rule in ((tech.PSDM, tech.RPM_4_PSDM_ENCLOSE), (tech.NPC, tech.RPM_5_NPC_ENCLOSE)):
        grow = tech.dbu(rule)
        canvas.box(layer, left - grow, bottom - grow, right + grow, top + grow)


def res_xhigh_po(layout, name, w, l, kit=tech.KIT):
    """One res_xhigh_po of width w (one of the kit's five) and length l um, the length
    measured between the inner edges of its licon slots. Ports a (bottom) and b (top) on met1."""
    check_size(w, l, kit)
    width, length = tech.nm(w), tech.nm(l)
    canvas = Canvas(layout, name)
    pads = draw_device(canvas, 0, width, length)
    draw_implants(canvas, (0, -HEAD, width, length + HEAD))
    ports = Ports()
    for net, box in zip(("a", "b"), pads):
        canvas.pin(tech.MET1, tech.MET1_PIN, tech.MET1_LABEL, net, box)
        ports.add(net, tech.MET1, box)
    return canvas.cell, ports


# Typical value from the kit's model

LIBRARY = Path("sky130A", "libs.tech", "combined")
TYPICAL = "tt"
MODEL_SUBCKT = "sky130_fd_pr__res_xhigh_po"
HEAD_MODEL = "reshead"
MODEL_FILE = "continuous/models_resistors.spice"
# What the typical xhigh_po equations name besides their own parameters: the sheet and
# head factors, the poly CD in weff, and the mismatch coefficients that the typical
# section's switches multiply by zero.
PARAMETER_FILES = (
    "continuous/parameters_res_nom.spice",
    "continuous/parameters_fet_tt.spice",
    "continuous/models_global.spice",
)


class KitModelError(Exception):
    """A kit model file is missing, or a statement or value the design value needs is not in it."""


@dataclass(frozen=True)
class SegmentValue:
    """The resistors from one terminal of the kit's device to the other, (name, model, ohm) each."""

    parts: tuple

    @property
    def heads(self):
        return tuple(ohm for _, model, ohm in self.parts if model == HEAD_MODEL)

    @property
    def body(self):
        return sum(ohm for _, model, ohm in self.parts if model != HEAD_MODEL)

    @property
    def total(self):
        return sum(ohm for _, _, ohm in self.parts)


def kit_library(kit_root=None):
    if kit_root is None:
        kit_root = os.environ.get("PDK_ROOT")
        if not kit_root:
            raise KitModelError("PDK_ROOT is not set, so the kit's models cannot be read")
    return Path(kit_root) / LIBRARY


def segment_value(w, l, kit_root=None, kit=tech.KIT):
    """Typical resistance of one res_xhigh_po at zero bias, body and heads, in ohm.

    Reads the subcircuit sky130_fd_pr__res_xhigh_po from the kit's model file and the
    parameters of its typical section, then sums the resistors of the chain between the two
    terminals with every node at 0 V."""
    check_size(w, l, kit)
    library = kit_library(kit_root)
    parameters, model = _read_kit(str(library))
    where = f"{library / MODEL_FILE}, {MODEL_SUBCKT}"
    scope = _Scope(model.parameters | {"w": repr(float(w)), "l": repr(float(l)), "mult": "1"}, where,
                   _Scope(parameters, f"the {TYPICAL} section of {library / 'sky130.lib.spice'} and its parameter files"))
    parts = tuple((element.name, element.model, scope.evaluate(element.value, element.name))
                  for element in model.chain(where))
    return SegmentValue(parts)


@dataclass(frozen=True)
class _Element:
    name: str
    nodes: tuple
    model: str
    value: str


@dataclass(frozen=True)
class _Model:
    ports: tuple
    parameters: dict
    resistors: tuple

    def chain(self, where):
        """The resistors in series from the first port to the second, in order."""
        start, end = self.ports[0], self.ports[1]
        left, node, found = list(self.resistors), start, []
        while node != end:
            touching = [element for element in left if node in element.nodes]
            if len(touching) != 1:
                raise KitModelError(f"{where}: node {node} has {len(touching)} resistors on it, "
                                    f"so {start} to {end} is not one chain")
            element = touching[0]
            left.remove(element)
            found.append(element)
            node = element.nodes[1] if element.nodes[0] == node else element.nodes[0]
        if left:
            raise KitModelError(f"{where}: {', '.join(element.name for element in left)} "
                                f"not in the chain from {start} to {end}")
        return found


@lru_cache(maxsize=8)
def _read_kit(library):
    library = Path(library)
    parameters = {}
    lib = library / "sky130.lib.spice"
    section = None
    seen = False
    for number, statement in _statements(lib):
        words = statement.split()
        key = words[0].lower()
        if key == ".lib" and len(words) == 2:
            section = words[1].lower()
            seen = seen or section == TYPICAL
        elif key == ".endl":
            section = None
        elif key == ".param" and section == TYPICAL:
            parameters.update(_assignments(statement[len(".param"):], f"{lib}:{number}"))
    if not seen:
        raise KitModelError(f"{lib}: no .lib {TYPICAL} section")
    for name in PARAMETER_FILES:
        path = library / name
        inside = False
        for number, statement in _statements(path):
            key = statement.split()[0].lower()
            inside = key == ".subckt" or inside and key != ".ends"
            if key == ".param" and not inside:
                parameters.update(_assignments(statement[len(".param"):], f"{path}:{number}"))
    return parameters, _read_model(library / MODEL_FILE)


def _read_model(path):
    header, parameters, resistors = None, {}, []
    for number, statement in _statements(path):
        words = statement.split()
        key = words[0].lower()
        if header is None:
            if key == ".subckt" and len(words) > 1 and words[1].lower() == MODEL_SUBCKT:
                header = statement.split(None, 2)[2] if len(words) > 2 else ""
            continue
        where = f"{path}:{number}"
        if key == ".ends":
            break
        if key == ".param":
            parameters.update(_assignments(statement[len(".param"):], where))
        elif key.startswith("r"):
            if len(words) < 5:
                raise KitModelError(f"{where}: cannot read the resistor '{statement}'")
            values = _assignments(" ".join(words[4:]), where)
            if "r" not in values:
                raise KitModelError(f"{where}: the resistor {words[0]} has no r = value")
            resistors.append(_Element(words[0].lower(), (words[1].lower(), words[2].lower()), words[3].lower(), values["r"]))
    else:
        if header is None:
            raise KitModelError(f"{path}: no .subckt {MODEL_SUBCKT}")
        raise KitModelError(f"{path}: .subckt {MODEL_SUBCKT} has no .ends")

    first = _ASSIGNMENT.search(header)
    ports = tuple(word.lower() for word in header[:first.start() if first else len(header)].split())
    if len(ports) < 2:
        raise KitModelError(f"{path}: .subckt {MODEL_SUBCKT} has fewer than two ports")
    defaults = _assignments(header[first.start():], f"{path}, .subckt {MODEL_SUBCKT}") if first else {}
    if not resistors:
        raise KitModelError(f"{path}: .subckt {MODEL_SUBCKT} holds no resistor")
    return _Model(ports, defaults | parameters, tuple(resistors))


def _statements(path):
    """(line number, statement) with continuation lines joined and comments dropped."""
    try:
        text = Path(path).read_text(errors="replace")
    except FileNotFoundError:
        raise KitModelError(f"{path}: no such file") from None
    except OSError as error:
        raise KitModelError(f"{path}: cannot read it ({error.strerror})") from None
    statements = []
    for number, line in enumerate(text.splitlines(), 1):
        line = re.split(r";|\$\s", line, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not statements:
                raise KitModelError(f"{path}:{number}: a continuation line with nothing before it")
            statements[-1][1] += " " + line[1:].strip()
        else:
            statements.append([number, line])
    return [(number, statement) for number, statement in statements if statement]


_ASSIGNMENT = re.compile(r"([A-Za-z_]\w*)\s*=(?!=)\s*")


def _assignments(text, where):
    """{name: expression} of 'name = value ...', the names lower-cased."""
    depth, depths = 0, []
    for character in text:
        depths.append(depth)
        depth += (character in "({") - (character in ")}")
    found = [match for match in _ASSIGNMENT.finditer(text) if depths[match.start()] == 0]
    if not found or text[:found[0].start()].strip():
        raise KitModelError(f"{where}: cannot read '{text.strip()}' as name = value")
    values = {}
    for index, match in enumerate(found):
        end = found[index + 1].start() if index + 1 < len(found) else len(text)
        value = text[match.end():end].strip()
        if not value:
            raise KitModelError(f"{where}: {match[1]} has no value")
        values[match[1].lower()] = value
    return values


_NUMBER = re.compile(r"(?<![\w.])((?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?[a-z]*(?![\w.])", re.I)
_SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
_BINARY = {ast.Add: lambda a, b: a + b, ast.Sub: lambda a, b: a - b, ast.Mult: lambda a, b: a * b,
           ast.Div: lambda a, b: a / b, ast.Pow: lambda a, b: a ** b}
# The statistical functions give their mean; the typical switches multiply their spread by zero.
_FUNCTIONS = {"max": max, "min": min, "abs": abs, "sqrt": math.sqrt, "exp": math.exp, "log": math.log,
              "ln": math.log, "log10": math.log10, "tanh": math.tanh, "pow": math.pow,
              "agauss": lambda mean, *_: mean, "gauss": lambda mean, *_: mean,
              "aunif": lambda mean, *_: mean, "unif": lambda mean, *_: mean}
_PROBES = ("v", "i")  # node voltages and branch currents, all zero at zero bias


class _Scope:
    """Parameter expressions, evaluated on demand, with an outer scope for names not found here."""

    def __init__(self, expressions, where, outer=None):
        self.expressions = expressions
        self.where = where
        self.outer = outer
        self.values = {}
        self.pending = set()

    def lookup(self, name, user):
        if name in self.values:
            return self.values[name]
        if name in self.expressions:
            if name in self.pending:
                raise KitModelError(f"{self.where}: {name} is defined through itself")
            self.pending.add(name)
            self.values[name] = self.evaluate(self.expressions[name], name)
            self.pending.discard(name)
            return self.values[name]
        if self.outer is not None:
            return self.outer.lookup(name, user)
        raise KitModelError(f"{self.where}: {user} needs {name}, which is not defined")

    def evaluate(self, text, name):
        plain = _NUMBER.sub(lambda match: repr(float(match[1]) * _SCALES.get((match[2] or "").lower(), 1)), text)
        plain = plain.translate(str.maketrans("{}", "()")).replace("^", "**").strip().lower()
        try:
            tree = ast.parse(plain, mode="eval").body
        except SyntaxError:
            raise KitModelError(f"{self.where}: cannot read the expression of {name}: {text}") from None
        try:
            return float(self._value(tree, name, text))
        except (ZeroDivisionError, OverflowError, ValueError) as error:
            raise KitModelError(f"{self.where}: {name} = {text} cannot be evaluated ({error})") from None

    def _value(self, node, name, text):
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)) and not isinstance(node.value, bool):
            return node.value
        if isinstance(node, ast.Name):
            return self.lookup(node.id, name)
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            value = self._value(node.operand, name, text)
            return -value if isinstance(node.op, ast.USub) else value
        if isinstance(node, ast.BinOp) and type(node.op) in _BINARY:
            return _BINARY[type(node.op)](self._value(node.left, name, text), self._value(node.right, name, text))
        if isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and not node.keywords:
            if node.func.id in _PROBES:
                return 0.0
            if node.func.id in _FUNCTIONS:
                return _FUNCTIONS[node.func.id](*(self._value(argument, name, text) for argument in node.args))
        raise KitModelError(f"{self.where}: cannot evaluate the expression of {name}: {text}")
