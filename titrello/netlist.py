"""Cell netlists and Magic parameters from the sized design."""

import math
import string
import tomllib
from pathlib import Path

from titrello.checks import number

KIT_PREFIX = "sky130_fd_pr__"
ALLOWED_DEVICES = ("nfet_01v8_lvt", "pfet_01v8_lvt", "res_xhigh_po", "cap_mim_m3_1")
MOS_DEVICES = ("nfet_01v8_lvt", "pfet_01v8_lvt")
MOS_KEYS = ("device", "w", "l", "nf")

MIN_LENGTH_UM = 0.35
MIN_FINGER_WIDTH_UM = 0.42
GRID_UM = 0.005

# every switch instance has its own entry, so one can differ from the rest
SWITCHES = {
    "input_chopper": {
        "sw1": "nfet_01v8_lvt",
        "sw2": "nfet_01v8_lvt",
        "sw3": "nfet_01v8_lvt",
        "sw4": "nfet_01v8_lvt",
    },
    "output_chopper": {
        f"tg{k}.{side}": device
        for k in range(1, 5)
        for side, device in (("n", "nfet_01v8_lvt"), ("p", "pfet_01v8_lvt"))
    },
}

CELLS = tuple(SWITCHES)


class DesignError(ValueError):
    """A design file that can't be turned into netlists."""


def load_design(path):
    path = Path(path)
    try:
        with path.open("rb") as handle:
            return tomllib.load(handle)
    except OSError as error:
        raise DesignError(f"{path}: can't be read ({error.strerror or error})") from error
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise DesignError(f"{path}: not valid TOML ({error})") from error


def _lookup(design, dotted):
    node = design
    for part in dotted.split("."):
        if not isinstance(node, dict) or part not in node:
            return None
        node = node[part]
    return node


def check_mos(path, key, entry, expected_device):
    """Checked sizes of one MOS entry, in um."""
    if not isinstance(entry, dict):
        raise DesignError(f"{path}: {key} is missing or is not a table")

    for name in MOS_KEYS:
        if name not in entry:
            raise DesignError(f"{path}: {key}.{name} is missing")
    unknown = sorted(set(entry) - set(MOS_KEYS))
    if unknown:
        raise DesignError(f"{path}: {key}.{unknown[0]} is not a known key")

    device = entry["device"]
    if device not in ALLOWED_DEVICES:
        raise DesignError(
            f"{path}: {key}.device is {device!r}; the block uses only {', '.join(ALLOWED_DEVICES)}")
    if device != expected_device:
        raise DesignError(f"{path}: {key}.device is {device!r}; this switch must be {expected_device}")

    width = number(DesignError, path, f"{key}.w", entry["w"])
    length = number(DesignError, path, f"{key}.l", entry["l"])
    fingers = entry["nf"]
    if isinstance(fingers, bool) or not isinstance(fingers, int):
        raise DesignError(f"{path}: {key}.nf is {fingers!r}, not a whole number")
    if fingers < 1:
        raise DesignError(f"{path}: {key}.nf is {fingers}, at least 1 is needed")

    # compare on the 5 nm grid so that 0.35 passes and 0.349 fails whatever the float rounding
    if round(length / GRID_UM, 6) < round(MIN_LENGTH_UM / GRID_UM):
        raise DesignError(f"{path}: {key}.l is {length} um, under the {MIN_LENGTH_UM} um minimum")
    if not math.isclose(length / GRID_UM, round(length / GRID_UM), abs_tol=1e-6):
        raise DesignError(f"{path}: {key}.l is {length} um, off the {GRID_UM} um grid")

    finger = width / fingers
    if round(finger / GRID_UM, 6) < round(MIN_FINGER_WIDTH_UM / GRID_UM):
        raise DesignError(
            f"{path}: {key}.w is {width} um over {fingers} fingers, under {MIN_FINGER_WIDTH_UM} um a finger")
    if not math.isclose(finger / GRID_UM, round(finger / GRID_UM), abs_tol=1e-6):
        raise DesignError(
            f"{path}: {key}.w is {width} um over {fingers} fingers, off the {GRID_UM} um grid a finger")

    return {"device": KIT_PREFIX + device, "w": width, "l": length, "nf": fingers}


def check_design(design, path):
    """Every switch of both choppers, checked, keyed by cell and instance."""
    if not isinstance(design, dict):
        raise DesignError(f"{path}: not a table of cells")
    checked = {}
    for cell, switches in SWITCHES.items():
        checked[cell] = {
            instance: check_mos(path, f"{cell}.{instance}", _lookup(design, f"{cell}.{instance}"), device)
            for instance, device in switches.items()
        }
    return checked


def _format(value):
    return f"{value:g}" if isinstance(value, float) else str(value)


def render_cell(cell, sizes, template_dir):
    values = {}
    for instance, entry in sizes.items():
        stem = instance.replace(".", "_")
        for name, value in entry.items():
            values[f"{stem}_{name}"] = _format(value)
    template_path = Path(template_dir) / f"{cell}.spice"
    try:
        template = string.Template(template_path.read_text())
    except OSError as error:
        raise DesignError(f"{template_path}: can't be read ({error.strerror or error})") from error
    try:
        return template.substitute(values)
    except KeyError as error:
        raise DesignError(f"{template_path}: placeholder {error.args[0]} has no design value") from error


def render_params(checked, design_path):
    lines = [f"# generated by titrello netlist from {design_path}"]
    for cell, sizes in checked.items():
        for instance, entry in sizes.items():
            for name, value in entry.items():
                lines.append(f"set param({cell}.{instance}.{name}) {_format(value)}")
    return "\n".join(lines) + "\n"


def write_netlists(design_path, build_dir, template_dir):
    """Writes build/netlist/CELL.spice and build/params.tcl; nothing at all on a bad design."""
    design_path = Path(design_path)
    build_dir = Path(build_dir)
    checked = check_design(load_design(design_path), design_path)

    outputs = {build_dir / "netlist" / f"{cell}.spice": render_cell(cell, checked[cell], template_dir)
               for cell in CELLS}
    outputs[build_dir / "params.tcl"] = render_params(checked, design_path)

    for target, text in outputs.items():
        target.parent.mkdir(parents=True, exist_ok=True)
        target.write_text(text)
    return sorted(outputs)
