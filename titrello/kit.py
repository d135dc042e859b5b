"""Temperature coefficients of res_xhigh_po, read from the kit's model files."""

import ast
import math
import operator
import re
from dataclasses import dataclass
from pathlib import Path

from titrello import ngspice
from titrello.checks import read_text

LIBRARY = ngspice.MODEL_LIBRARY
RESISTOR_MODELS = LIBRARY.parent / "continuous" / "models_resistors.spice"
SUBCIRCUIT = "sky130_fd_pr__res_xhigh_po"
SHEET_PARAMETER = "sw_sky130_fd_pr__res_xhigh_po_rs"
BODY_MODEL = "resbody"
HEAD_MODEL = "reshead"
COEFFICIENTS = ("tc1", "tc2", "tnom")

# design keys of the body's coefficients, and the relative difference from the kit that still agrees
DESIGN_KEYS = {"res_tc1_per_k": "tc1", "res_tc2_per_k2": "tc2", "res_tc_nominal_c": "tnom"}
AGREEMENT = 1e-9

MODEL_LINE = re.compile(r"^\.model\s+(\S+)\s+(\S+)\s*(.*)$", re.IGNORECASE)
MODEL_PARAMETER = re.compile(r"\s*([A-Za-z_]\w*)\s*=\s*(\{[^{}]*\}|[^\s{}=]+)")
PARAM_LINE = re.compile(r"^\.param\s+([A-Za-z_]\w*)\s*=\s*(.+)$", re.IGNORECASE)

OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv,
             ast.Pow: operator.pow, ast.USub: operator.neg, ast.UAdd: operator.pos}
STATISTICAL = ("gauss", "agauss")


class KitError(RuntimeError):
    """A kit file that is missing or can't be read as expected."""


@dataclass(frozen=True)
class Coefficients:
    tc1: float
    tc2: float
    tnom: float

    def factor(self, temp):
        """R(temp)/R(tnom) = 1 + tc1 (T - tnom) + tc2 (T - tnom)^2."""
        step = temp - self.tnom
        return 1.0 + self.tc1 * step + self.tc2 * step * step


def _read(path):
    return read_text(KitError, path)


def numbered_lines(text):
    """SPICE lines with comments ('*' lines, ' $' and ';' tails) removed and '+' continuations joined, each
    with the number of its first line. A '+' line with nothing before it stays a line of its own."""
    lines = []
    for number, line in enumerate(text.splitlines(), start=1):
        stripped = re.split(r"\s\$|;", line, maxsplit=1)[0].strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and lines:
            lines[-1] = (lines[-1][0], f"{lines[-1][1]} {stripped[1:].strip()}")
        else:
            lines.append((number, stripped))
    return lines


def logical_lines(text):
    """SPICE lines with comments removed and '+' continuations joined."""
    return [line for _, line in numbered_lines(text)]


def evaluate(expression, names, source):
    """Value of a SPICE parameter expression, with braces read as parentheses."""
    text = expression.replace("{", "(").replace("}", ")")
    try:
        tree = ast.parse(text.strip(), mode="eval")
    except SyntaxError as error:
        raise KitError(f"{source}: can't parse {expression!r}") from error

    def value(node):
        if isinstance(node, ast.Expression):
            return value(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)) \
                and not isinstance(node.value, bool):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id.lower() not in names:
                raise KitError(f"{source}: {node.id} in {expression!r} is not defined")
            return names[node.id.lower()]
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](value(node.left), value(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](value(node.operand))
        # a statistical term counts at its mean; callers reject sections that draw it at random
        if isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and node.func.id.lower() in STATISTICAL \
                and node.args and not node.keywords:
            return value(node.args[0])
        raise KitError(f"{source}: can't evaluate {ast.unparse(node)!r} in {expression!r}")

    try:
        result = value(tree)
    except (ZeroDivisionError, OverflowError) as error:
        raise KitError(f"{source}: {expression!r} has no value ({error})") from error
    if not math.isfinite(result):
        raise KitError(f"{source}: {expression!r} is not finite")
    return result


def library_section(process, library=LIBRARY):
    """Logical lines of one .lib section of the model library."""
    text = _read(library)
    match = re.search(rf"^\.lib\s+{re.escape(process)}\s*\n(.*?)^\.endl\s+{re.escape(process)}\b", text,
                      re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise KitError(f"{library}: no section for process {process!r}")
    return logical_lines(match.group(1))


def _parameters(lines, source):
    names = {}
    for line in lines:
        if not line.lower().startswith(".param"):
            continue
        match = PARAM_LINE.match(line)
        if not match:
            raise KitError(f"{source}: can't parse {line!r}")
        names[match.group(1).lower()] = match.group(2)
    return names


def _sheet_definition(res, process, library):
    """The section's settings and the expression that defines the sheet resistance at a passive corner."""
    if res not in ngspice.PASSIVES:
        raise KitError(f"res corner {res!r} is not one of {', '.join(ngspice.PASSIVES)}")
    library = Path(library)
    section = library_section(process, library)
    settings = {name: evaluate(text, {}, f"{library} section {process}")
                for name, text in _parameters(section, f"{library} section {process}").items()}
    if "mc_pr_switch" not in settings:
        raise KitError(f"{library}: section {process} does not set MC_PR_SWITCH")
    if settings["mc_pr_switch"] != 0:
        raise KitError(f"{library}: section {process} draws the sheet resistance at random "
                       f"(MC_PR_SWITCH = {settings['mc_pr_switch']:g})")

    includes = [line.split(None, 1)[1].strip() for line in section
                if line.lower().startswith(".include") and "parameters_res_nom" in line and len(line.split()) == 2]
    if len(includes) != 1:
        raise KitError(f"{library}: section {process} does not include exactly one parameters_res_nom file")
    path = library.parent / includes[0].replace("parameters_res_nom", f"parameters_res_{ngspice.PASSIVES[res]}")

    definitions = [line for line in logical_lines(_read(path))
                   if re.match(rf"\.param\s+{SHEET_PARAMETER}\s*=", line, re.IGNORECASE)]
    if len(definitions) != 1:
        raise KitError(f"{path}: {SHEET_PARAMETER} is defined {len(definitions)} times, not once")
    expression = PARAM_LINE.match(definitions[0])
    if not expression:
        raise KitError(f"{path}: can't parse {definitions[0]!r}")
    return settings, expression.group(2), path


def sheet_resistance(res="typical", process="tt", library=LIBRARY):
    """Sheet resistance of res_xhigh_po in ohm per square, as the section and passive corner set it."""
    settings, expression, path = _sheet_definition(res, process, library)
    return evaluate(expression, settings, str(path))


def sheet_line(res, process, temp, models=RESISTOR_MODELS, library=LIBRARY):
    """A .param line that puts the body's temperature factor into the sheet resistance at one corner.

    The kit gives the body's tc1 and tc2 in a model that ngspice leaves out, because the body's value
    is an expression. ngspice takes the last definition of a parameter that draws at random, and only
    that kind, so the line keeps the kit's random term, which also keeps every mismatch draw in its place.
    """
    settings, expression, path = _sheet_definition(res, process, library)
    nominal = re.match(r"\s*(\{[^{}]*\})(.*)$", expression)
    if not nominal or not re.search(r"\bgauss\s*\(", nominal.group(2), re.IGNORECASE):
        raise KitError(f"{path}: {SHEET_PARAMETER} is {expression!r}, not a braced value and a random term")
    sheet = evaluate(nominal.group(1), settings, str(path))
    factor = _coefficients(evaluate(expression, settings, str(path)), models)["body"].factor(temp)
    return f".param {SHEET_PARAMETER} = {{{sheet * factor:.8g}}}{nominal.group(2)}"


def subcircuit(name=SUBCIRCUIT, models=RESISTOR_MODELS):
    """Logical lines between '.subckt name' and its '.ends'."""
    lines = logical_lines(_read(models))
    starts = [index for index, line in enumerate(lines)
              if line.lower().startswith(".subckt") and line.split()[1:2] == [name]]
    if len(starts) != 1:
        raise KitError(f"{models}: subcircuit {name} is defined {len(starts)} times, not once")
    for index in range(starts[0] + 1, len(lines)):
        if lines[index].lower().startswith(".subckt"):
            break
        if lines[index].lower().startswith(".ends"):
            return lines[starts[0] + 1:index]
    raise KitError(f"{models}: subcircuit {name} has no .ends")


def model_parameters(lines, name, source):
    """Parameter expressions of the resistor model 'name', as written."""
    found = [MODEL_LINE.match(line) for line in lines if line.lower().startswith(".model")]
    found = [match for match in found if match and match.group(1).lower() == name]
    if len(found) != 1:
        raise KitError(f"{source}: model {name} is defined {len(found)} times, not once")
    kind, rest = found[0].group(2), found[0].group(3)
    if kind.lower() != "r":
        raise KitError(f"{source}: model {name} is of type {kind}, not r")

    parameters = {}
    position = 0
    while position < len(rest):
        match = MODEL_PARAMETER.match(rest, position)
        if not match:
            raise KitError(f"{source}: can't parse model {name} from {rest[position:].strip()!r}")
        key = match.group(1).lower()
        if key in parameters:
            raise KitError(f"{source}: model {name} sets {key} twice")
        parameters[key] = match.group(2)
        position = match.end()
        if not rest[position:].strip():
            break
    missing = [key for key in COEFFICIENTS if key not in parameters]
    if missing:
        raise KitError(f"{source}: model {name} has no {', '.join(missing)}")
    return parameters


def xhigh_po(res="typical", process="tt", models=RESISTOR_MODELS, library=LIBRARY):
    """Coefficients of the body and of the heads at the section's sheet resistance."""
    return _coefficients(sheet_resistance(res, process, library), models)


def _coefficients(sheet, models):
    names = {SHEET_PARAMETER: sheet}
    lines = subcircuit(SUBCIRCUIT, models)
    source = f"{models} subcircuit {SUBCIRCUIT}"
    result = {}
    for part, model in (("body", BODY_MODEL), ("head", HEAD_MODEL)):
        parameters = model_parameters(lines, model, source)
        result[part] = Coefficients(*(evaluate(parameters[key], names, f"{source} model {model} {key}")
                                      for key in COEFFICIENTS))
    return result


def disagreements(plan, body):
    """Design keys whose value differs from the kit's body coefficient, one line each."""
    found = []
    for key, field in DESIGN_KEYS.items():
        value, expected = plan.get(key), getattr(body, field)
        if value is None:
            found.append(f"plan.{key} is missing; the kit gives {expected:.6g}")
        elif not math.isclose(value, expected, rel_tol=AGREEMENT, abs_tol=0.0):
            found.append(f"plan.{key} is {value:.6g}; the kit gives {expected:.6g}")
    return found
