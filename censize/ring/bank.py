"""Hand charge of one capacitor bank unit, from the gate oxide of sg13_lv_nmos in the kit's models."""

import ast
import operator
import re
from dataclasses import dataclass
from pathlib import Path

from .. import kit

EPSILON_0 = 8.8541878128e-12
CORNER_FILE = "cornerMOSlv.lib"
PARAMETER_FILE = "sg13g2_moslv_parm.lib"
CARD = "sg13g2_lv_nmos_psp"

# schematic instances keep the subckt default, pre_layout=1
NAMES = {"pre_layout": 1.0}
LIMITS = {"toxo": (1e-10, 1e-7), "epsroxo": (1.0, 100.0), "lov": (0.0, 1e-6)}

# TGOXPW, the oxide thickness of an NMOS in the p-well measured by Cox extrapolation in inversion, typical value
# (SG13G2 Process Specification, section 2.16 Layer Thickness Values). It holds the inversion layer and poly
# depletion that the model's physical toxo leaves out, so the hand value scales toxo by TGOXPW over toxo at tt.
ELECTRICAL_TOX = 2.65e-9

# The hand value leaves out the charge of moderate inversion near V_T, the model's CV length offset and the
# depletion charge that differs between a unit with its channel at vss and one at vdd, terms of both signs.
# A factor of 1.35 either way leaves room for them and, being under sqrt(2), still fails a factor of 2 from
# anywhere in the band.
TOLERANCE = 1.35

OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv,
             ast.USub: operator.neg, ast.UAdd: operator.pos}


class BankError(ValueError):
    pass


@dataclass(frozen=True)
class Gate:
    """Gate oxide of sg13_lv_nmos at one process corner."""

    process: str
    tox: float
    epsrox: float
    lov: float
    scale: float = 1.0

    @property
    def cox(self):
        """Gate capacitance per area in inversion, the corner's toxo taken to the electrical thickness."""
        return EPSILON_0 * self.epsrox / (self.tox * self.scale)

    def charge_fc(self, w_um, l_um, v_top, vt):
        """Inversion charge of the capacitor in fC, Q = C_ox * W * L_eff * (v_top - V_T), C_ox in inversion.

        L_eff is the drawn length less the model's overlap length (lov) at each end. The overlap regions do
        not invert, and their charge goes to the channel node, which both units take in part.
        """
        if w_um <= 0:
            raise BankError(f"width {w_um} um is not positive")
        length = l_um * 1e-6 - 2 * self.lov
        if length <= 0:
            raise BankError(f"length {l_um} um leaves no channel past the overlap of {1e6 * self.lov:.4f} um at each end")
        return 1e15 * self.cox * w_um * 1e-6 * length * max(v_top - vt, 0.0)


def models(kit_name=kit.KIT):
    return kit.folder(kit_name) / "libs.tech" / "ngspice" / "models"


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise BankError(f"{path}: cannot be read ({error.strerror})") from None


def evaluate(expression, names, where):
    """Value of a model expression made of numbers, names, + - * / and parentheses."""
    def value(node):
        if isinstance(node, ast.Constant) and type(node.value) in (int, float):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id.lower() not in names:
                raise BankError(f"{where} uses {node.id}, which is not set")
            return names[node.id.lower()]
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](value(node.left), value(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](value(node.operand))
        raise BankError(f"{where} is not a number ({expression!r})")

    try:
        return value(ast.parse(expression.strip().strip("'").strip(), mode="eval").body)
    except (SyntaxError, ZeroDivisionError):
        raise BankError(f"{where} is not a number ({expression!r})") from None


def section(path, process):
    """The .param values of one process corner in the corner file."""
    text = read(path)
    name = f"mos_{process}"
    found = re.search(rf"(?ims)^\s*\.lib\s+{re.escape(name)}\s*$(.*?)^\s*\.endl\b", text)
    if not found:
        raise BankError(f"{path}: no corner {name}")
    names = dict(NAMES)
    for key, expression in re.findall(r"(?im)^\s*\.param\s+(\w+)\s*=\s*(\S+)", found[1]):
        names[key.lower()] = evaluate(expression, names, f"{path}: {key} of {name}")
    return names


def card(path, model):
    """Parameter expressions of one .model card, as written."""
    lines = read(path).splitlines()
    start = next((index for index, line in enumerate(lines)
                  if re.match(rf"(?i)^\s*\.model\s+{re.escape(model)}\s", line)), None)
    if start is None:
        raise BankError(f"{path}: no model {model}")
    text = lines[start]
    for line in lines[start + 1:]:
        if not line.lstrip().startswith("+"):
            break
        text += " " + line.lstrip()[1:]
    return {key.lower(): value for key, value in re.findall(r"(\w+)\s*=\s*('[^']*'|[^\s']+)", text)}


def gate(process, folder=None, kit_name=kit.KIT):
    """Gate oxide of sg13_lv_nmos at a process corner (tt, ss, ff, sf or fs)."""
    folder = Path(folder) if folder else models(kit_name)
    parameters = card(folder / PARAMETER_FILE, CARD)

    def read_corner(name):
        names = section(folder / CORNER_FILE, name)
        found = {}
        for key, (low, high) in LIMITS.items():
            where = f"{folder / PARAMETER_FILE}: {key} of {CARD} at mos_{name}"
            if key not in parameters:
                raise BankError(f"{folder / PARAMETER_FILE}: {CARD} has no {key}")
            found[key] = evaluate(parameters[key], names, where)
            if not low <= found[key] <= high:
                raise BankError(f"{where} is {found[key]:g}, outside {low:g} to {high:g}")
        return found

    found = read_corner(process)
    typical = read_corner("tt")["toxo"]
    return Gate(process, found["toxo"], found["epsroxo"], found["lov"], ELECTRICAL_TOX / typical)


def check(bench_fc, hand_fc, tolerance=TOLERANCE):
    """Ratio of the bench's switched charge to the hand value; raises unless within the tolerance either way."""
    if hand_fc <= 0 or bench_fc <= 0:
        raise BankError(f"switched charge {bench_fc:.4g} fC or hand value {hand_fc:.4g} fC is not positive")
    ratio = bench_fc / hand_fc
    if not 1 / tolerance <= ratio <= tolerance:
        raise BankError(f"switched charge {bench_fc:.4f} fC is {ratio:.3f} times the hand value {hand_fc:.4f} fC, "
                        f"outside 1/{tolerance:g} to {tolerance:g}")
    return ratio
