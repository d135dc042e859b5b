"""Extracted resistors of a drawn cell against its schematic, because signoff's LVS does not compare bodies."""

import re
from dataclasses import dataclass, replace
from pathlib import Path

from titrello import kit, ngspice

RESISTOR_PREFIX = "sky130_fd_pr__res_"
TOLERANCE = 0.005
PROBE_V = 0.1

# Magic writes the width into the model name only (sky130_fd_pr__res_xhigh_po_5p73 is w=5.73)
WIDTH_SUFFIX = re.compile(r"^(?P<base>.+?)_(?P<units>\d+)p(?P<fraction>\d+)$")
PARAMETER = re.compile(r"^(?P<key>[A-Za-z_][A-Za-z0-9_]*)=(?P<value>\S+)$")

PASSED_ON = ("m", "mult")


class ResistanceError(RuntimeError):
    """A resistor check that can't run."""


@dataclass(frozen=True)
class Resistor:
    name: str
    nets: tuple[str, ...]
    model: str
    device: str
    width: float
    length: float
    others: tuple[tuple[str, float], ...] = ()

    @property
    def key(self):
        """Nets that pair it with its partner in the other view: both ends in either order, and the body."""
        terminals = tuple(sorted(net.upper() for net in self.nets[:2]))
        return terminals, tuple(net.upper() for net in self.nets[2:])

    @property
    def geometry(self):
        return self.device, self.width, self.length, self.others, len(self.nets)


@dataclass(frozen=True)
class Row:
    instance: str
    nets: str
    design_ohm: float | None
    extracted_ohm: float | None
    partner: str = ""
    verdict: str = "pass"

    @property
    def deviation(self):
        if self.design_ohm is None or self.extracted_ohm is None:
            return None
        return self.extracted_ohm / self.design_ohm - 1


# reading

def _logical_lines(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ResistanceError(f"{path}: can't be read ({error.strerror or error})") from error
    except UnicodeDecodeError as error:
        raise ResistanceError(f"{path}: not a text netlist ({error.reason})") from error

    lines = kit.numbered_lines(text)
    if lines and lines[0][1].startswith("+"):
        raise ResistanceError(f"{path}:{lines[0][0]}: a continuation line with nothing to continue")
    return lines


def _width(where, model, parameters):
    match = WIDTH_SUFFIX.match(model)
    suffix = float(f"{match['units']}.{match['fraction']}") if match else None
    if "w" in parameters:
        if suffix is not None and abs(parameters["w"] - suffix) > 1e-9:
            raise ResistanceError(f"{where}: w={parameters['w']:g} disagrees with the width {suffix:g} in {model}")
        return (match["base"] if match else model), parameters["w"]
    if suffix is None:
        raise ResistanceError(f"{where}: {model} has no w and no width that can be read from its name")
    return match["base"], suffix


def _resistor(where, line):
    fields = line.split()
    name = fields[0]
    positional = []
    parameters = {}
    for field in fields[1:]:
        match = PARAMETER.match(field)
        if not match:
            if parameters:
                raise ResistanceError(f"{where}: {field!r} follows the parameters of {name}")
            positional.append(field)
            continue
        key = match["key"].lower()
        try:
            value = ngspice.spice_number(match["value"])
        except ValueError as error:
            raise ResistanceError(f"{where}: {name} has {key}={match['value']}, not a number") from error
        if key in parameters:
            raise ResistanceError(f"{where}: {name} gives {key} twice")
        parameters[key] = value

    model, nets = positional[-1], tuple(positional[:-1])
    if len(nets) not in (2, 3):
        raise ResistanceError(f"{where}: {name} has {len(nets)} nets, where a resistor has two ends and a body")
    if "l" not in parameters:
        raise ResistanceError(f"{where}: {name} has no l")
    unknown = sorted(set(parameters) - {"w", "l", *PASSED_ON})
    if unknown:
        raise ResistanceError(f"{where}: {name} has {unknown[0]}, which the check does not know how to simulate")
    device, width = _width(where, model, parameters)
    for key, value in (("w", width), ("l", parameters["l"])):
        if value <= 0:
            raise ResistanceError(f"{where}: {name} has {key}={value:g}, not a positive size")

    return Resistor(name=name, nets=nets, model=model, device=device.lower(), width=width, length=parameters["l"],
                    others=tuple((key, parameters[key]) for key in PASSED_ON if key in parameters))


def read_resistors(path):
    """The kit resistors of the one subcircuit in a flat netlist; MOS devices, capacitors, wiring
    parasitics and every other element are passed over."""
    path = Path(path)
    resistors = []
    names = set()
    cell = None
    closed = False
    for number, line in _logical_lines(path):
        where = f"{path}:{number}"
        word = line.split()[0].lower()

        # subcircuit bounds
        if word == ".subckt":
            if cell is not None:
                raise ResistanceError(f"{where}: a second .subckt, where a flat cell has one")
            if len(line.split()) < 2:
                raise ResistanceError(f"{where}: .subckt without a name")
            cell = line.split()[1]
            continue
        if word == ".ends":
            if cell is None or closed:
                raise ResistanceError(f"{where}: .ends without its .subckt")
            closed = True
            continue
        if word.startswith("."):
            continue

        # instances
        inside = cell is not None and not closed
        fields = line.split()
        is_resistor = word.startswith("x") and any(
            field.lower().startswith(RESISTOR_PREFIX) and "=" not in field for field in fields[1:])
        if not inside:
            raise ResistanceError(f"{where}: {fields[0]} lies outside the cell's .subckt")
        if fields[0].lower() in names:
            raise ResistanceError(f"{where}: {fields[0]} is defined twice")
        names.add(fields[0].lower())
        if is_resistor:
            resistors.append(_resistor(where, line))

    if cell is None:
        raise ResistanceError(f"{path}: no .subckt")
    if not closed:
        raise ResistanceError(f"{path}: .subckt {cell} has no .ends")
    if not resistors:
        raise ResistanceError(f"{path}: .subckt {cell} holds no {RESISTOR_PREFIX}* instance")
    return resistors


# simulation

def _format(value):
    return f"{value:.12g}"


def deck(geometries):
    """Every geometry alone across the probe voltage with its body at ground, each read as one figure."""
    lines = []
    for index, (device, width, length, others, terminals) in enumerate(geometries):
        ends = f"n{index} 0" + (" 0" if terminals == 3 else "")
        extra = "".join(f" {key}={_format(value)}" for key, value in others)
        lines += [f"v{index} n{index} 0 {PROBE_V}",
                  f"x{index} {ends} {device} w={_format(width)} l={_format(length)}{extra}"]

    # print keeps numdgt digits, where echo gives six
    lines += [".control", "set numdgt=9", "op"]
    for index in range(len(geometries)):
        lines += [f"let r{index} = {PROBE_V}/abs(i(v{index}))", f"print r{index}"]
    lines += [".endc"]
    return "\n".join(lines) + "\n"


def resistances(resistors, corner, folder):
    """Ohms of each geometry among resistors at one corner, from one ngspice run."""
    geometries = sorted({resistor.geometry for resistor in resistors})
    if not geometries:
        raise ResistanceError("no resistor to simulate")
    figures = ngspice.run(ngspice.header(corner) + deck(geometries), folder, title="titrello resistance")

    values = {}
    for index, geometry in enumerate(geometries):
        printed = figures.get(f"r{index}")
        if not printed:
            raise ResistanceError(f"{Path(folder) / 'run.sp'}: r{index} ({geometry[0]}) was not printed")
        if not 0 < printed[-1] < float("inf"):
            raise ResistanceError(f"{Path(folder) / 'run.sp'}: r{index} ({geometry[0]}) reads {printed[-1]} ohm")
        values[geometry] = printed[-1]
    return values


# comparison

def check_tolerance(tolerance):
    if isinstance(tolerance, bool) or not isinstance(tolerance, (int, float)) or not 0 < tolerance < 1:
        raise ResistanceError(f"the tolerance must be a fraction between 0 and 1, not {tolerance!r}")
    return float(tolerance)


def compare(schematic, extracted, values, tolerance=TOLERANCE):
    """One row per schematic resistor in its order, then the extracted ones left over. Instances on the
    same nets pair in order of value."""
    tolerance = check_tolerance(tolerance)

    def groups(resistors):
        grouped = {}
        for resistor in resistors:
            grouped.setdefault(resistor.key, []).append(resistor)
        return {key: sorted(items, key=lambda item: values[item.geometry]) for key, items in grouped.items()}

    drawn = groups(extracted)
    partners = {}
    for key, items in groups(schematic).items():
        for resistor, partner in zip(items, drawn.get(key, [])):
            partners[resistor.name] = partner
    paired = {partner.name for partner in partners.values()}

    rows = []
    for resistor in schematic:
        partner = partners.get(resistor.name)
        design = values[resistor.geometry]
        if partner is None:
            rows.append(Row(resistor.name, " ".join(resistor.nets), design, None, verdict="missing"))
            continue
        row = Row(resistor.name, " ".join(resistor.nets), design, values[partner.geometry], partner.name)
        if abs(row.deviation) > tolerance:
            row = replace(row, verdict="fail")
        rows.append(row)
    for resistor in extracted:
        if resistor.name not in paired:
            rows.append(Row("", " ".join(resistor.nets), None, values[resistor.geometry], resistor.name, "extra"))
    return rows


def failures(rows, tolerance=TOLERANCE):
    """A sentence for each row that did not pass, naming its instance."""
    messages = []
    for row in rows:
        if row.verdict == "fail":
            messages.append(f"{row.instance} ({row.nets}) is {row.deviation * 100:+.3f} % off its design value, "
                            f"beyond {tolerance * 100:g} % (extracted {row.partner})")
        elif row.verdict == "missing":
            messages.append(f"{row.instance} ({row.nets}) has no extracted resistor on the same nets")
        elif row.verdict == "extra":
            messages.append(f"extracted {row.partner} ({row.nets}) has no schematic resistor on the same nets")
    return messages


def render(rows):
    def ohm(value):
        return "-" if value is None else f"{value:.1f}"

    table = [("instance", "extracted", "nets", "design ohm", "extracted ohm", "deviation", "result")]
    for row in rows:
        deviation = "-" if row.deviation is None else f"{row.deviation * 100:+.3f} %"
        table.append((row.instance or "-", row.partner or "-", row.nets, ohm(row.design_ohm),
                      ohm(row.extracted_ohm), deviation, row.verdict))
    widths = [max(len(line[column]) for line in table) for column in range(len(table[0]))]
    text = ""
    for line in table:
        cells = [cell.ljust(width) if column < 3 else cell.rjust(width)
                 for column, (cell, width) in enumerate(zip(line, widths))]
        text += "  ".join(cells).rstrip() + "\n"
    return text


def check(schematic_path, extracted_path, corner, folder, tolerance=TOLERANCE):
    """Rows of the comparison of two netlists of one cell, both simulated in one run at corner."""
    tolerance = check_tolerance(tolerance)
    schematic = read_resistors(schematic_path)
    extracted = read_resistors(extracted_path)
    values = resistances(schematic + extracted, corner, folder)
    return compare(schematic, extracted, values, tolerance)
