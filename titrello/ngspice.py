"""Batch ngspice runs, one folder and one thread each."""

import os
import re
import subprocess
from pathlib import Path

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODEL_LIBRARY = PDK_ROOT / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"

# a meas result trails the window it was taken over, as in "gain = 1.2e+01 from= 0 to= 1e-03"
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)(?:\s+(?:from|to|at|targ|trig)=.*)?\s*$")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")
# a number as a deck or Magic writes it, with an optional scale (l=1.58156k is 1581.56 um)
SPICE_NUMBER = re.compile(r"^(?P<mantissa>[-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(?P<scale>meg|mil|[tgkmunpfa])?$",
                          re.IGNORECASE)
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
          "f": 1e-15, "a": 1e-18}
ERROR = re.compile(r"^\s*(error|fatal)\b|\berror:|could not find a valid modelname|singular matrix"
                   r"|timestep too small|no convergence|simulation interrupted", re.IGNORECASE)

# ngspice warns of a singular matrix where an operating point falls back to gmin stepping; signoff
# accepts such a run, and a deck whose post script bounds every voltage may too
SINGULAR = re.compile(r"warning: singular matrix", re.IGNORECASE)


def spice_number(text):
    """A SPICE number with its optional scale; anything else raises ValueError."""
    match = SPICE_NUMBER.match(text)
    if not match:
        raise ValueError(f"{text!r} is not a SPICE number")
    return float(match["mantissa"]) * SCALES.get((match["scale"] or "").lower(), 1.0)


class SimulationError(RuntimeError):
    """A run that failed, hung or printed no figure."""


PASSIVES = {"typical": "nom", "high": "high", "low": "low"}


def _library_section(process):
    text = MODEL_LIBRARY.read_text()
    match = re.search(rf"^\.lib {re.escape(process)}\n(.*?)^\.endl {re.escape(process)}\b", text,
                      re.MULTILINE | re.DOTALL)
    if not match:
        raise SimulationError(f"{MODEL_LIBRARY}: no section for process {process!r}")
    return match.group(1).splitlines()


def model_lines(process, res="typical", cap="typical"):
    """The kit's section for a process, with the passives of the corner as in its hh and ll sections."""
    for kind, value in (("res", res), ("cap", cap)):
        if value not in PASSIVES:
            raise SimulationError(f"{kind} corner {value!r} is not one of {', '.join(PASSIVES)}")
    rescap = f"res_{'typical' if res == 'typical' else res}__cap_{'typical' if cap == 'typical' else cap}"
    lines = []
    for line in _library_section(process):
        line = (line.replace("parameters_res_nom", f"parameters_res_{PASSIVES[res]}")
                    .replace("parameters_cap_nom", f"parameters_cap_{PASSIVES[cap]}")
                    .replace("res_typical__cap_typical", rescap))
        if line.startswith(".include "):
            line = f".include {MODEL_LIBRARY.parent / line.split(None, 1)[1]}"
        lines.append(line)
    return lines


def header(corner, netlists=()):
    """Model, supply and temperature lines for one corner of the specification, with the res_xhigh_po
    body's temperature factor in its sheet resistance."""
    from titrello import kit

    lines = model_lines(corner.process, corner.res, corner.cap)
    lines += [f".temp {corner.temp}", f".param vdd={corner.vdd}", kit.sheet_line(corner.res, corner.process, corner.temp)]
    lines += [f".include {Path(path).resolve()}" for path in netlists]
    return "\n".join(lines) + "\n"


def parse_figures(text, source="ngspice output"):
    """Every 'name = number' line, as lists in printed order."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.groups()
        if not NUMBER.match(value):
            raise SimulationError(f"{source}: {name} is printed as {value!r}, not a number")
        figures.setdefault(name, []).append(float(value))
    return figures


def execute(deck, folder, title="titrello run", timeout_s=600, singular_allowed=False, init=True):
    """Runs deck text in folder and returns what ngspice printed; raises on any sign of failure.

    With init=False no start-up file is written, and the one that the environment names is read.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck_path = folder / "run.sp"
    deck_path.write_text(f"{title}\n{deck}\n.end\n")
    if init:
        # the kit's start-up settings: hsa changes how nf and w combine, by 12 % on a gate at slow_cold
        (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")

    try:
        result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder, capture_output=True,
                                text=True, timeout=timeout_s)
    except FileNotFoundError as error:
        raise SimulationError("ngspice is not on PATH") from error
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{deck_path}: no result within {timeout_s} s") from error

    output = result.stdout + result.stderr
    (folder / "run.log").write_text(output)
    if result.returncode != 0:
        raise SimulationError(f"{deck_path}: ngspice exited with {result.returncode}")
    errors = [line for line in output.splitlines()
              if ERROR.search(line) and not (singular_allowed and SINGULAR.search(line))]
    if errors:
        raise SimulationError(f"{deck_path}: {errors[0].strip()}")
    return result.stdout


def run(deck, folder, title="titrello run", timeout_s=600, figures_needed=True, singular_allowed=False):
    """Runs deck text in folder and returns its figures; raises on any sign of failure.

    A deck whose figures come from its rawfiles alone says so with figures_needed=False.
    """
    printed = execute(deck, folder, title, timeout_s, singular_allowed)
    deck_path = Path(folder) / "run.sp"
    figures = parse_figures(printed, str(deck_path))
    if not figures and figures_needed:
        raise SimulationError(f"{deck_path}: no figure was printed")
    return figures


def read_raw(path):
    """Vectors of an ASCII rawfile written by 'write', keyed by name; complex where the plot is."""
    import numpy as np

    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise SimulationError(f"{path}: can't be read ({error.strerror or error})") from error
    except UnicodeDecodeError as error:
        raise SimulationError(f"{path}: not an ASCII rawfile ({error.reason})") from error

    header = {}
    names = []
    row = 0
    while row < len(lines) and lines[row] != "Values:":
        line = lines[row]
        if line == "Variables:":
            row += 1
            while row < len(lines) and lines[row].startswith("\t"):
                fields = lines[row].split()
                if len(fields) < 2:
                    raise SimulationError(f"{path}: garbled variable line {lines[row]!r}")
                names.append(fields[1])
                row += 1
            continue
        key, _, value = line.partition(":")
        header[key] = value.strip()
        row += 1
    if row == len(lines) or not names:
        raise SimulationError(f"{path}: not an ASCII rawfile with values")
    try:
        variables = int(header["No. Variables"])
    except (KeyError, ValueError) as error:
        raise SimulationError(f"{path}: no variable count") from error
    if variables != len(names):
        raise SimulationError(f"{path}: header gives {variables} variables where {len(names)} are listed")

    try:
        points = int(header["No. Points"])
    except (KeyError, ValueError) as error:
        raise SimulationError(f"{path}: no point count") from error
    if points < 1:
        raise SimulationError(f"{path}: no points")
    is_complex = "complex" in header.get("Flags", "")
    tokens = " ".join(lines[row + 1:]).split()
    if len(tokens) != points * (len(names) + 1):
        raise SimulationError(f"{path}: {len(tokens)} values where {points} points of {len(names)} vectors belong")

    data = np.zeros((points, len(names)), dtype=complex if is_complex else float)
    try:
        for point in range(points):
            start = point * (len(names) + 1)
            if int(tokens[start]) != point:
                raise SimulationError(f"{path}: point {point} is numbered {tokens[start]}")
            for column, token in enumerate(tokens[start + 1:start + 1 + len(names)]):
                if is_complex:
                    real, _, imaginary = token.partition(",")
                    data[point, column] = complex(float(real), float(imaginary))
                else:
                    data[point, column] = float(token)
    except ValueError as error:
        raise SimulationError(f"{path}: garbled value ({error})") from error
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path}: a value is not finite")
    return {name: data[:, column] for column, name in enumerate(names)}
