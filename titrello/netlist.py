"""Cell netlists and Magic parameters from the sized design."""

import math
import re
import string
from pathlib import Path

from titrello.checks import number, read_toml

KIT_PREFIX = "sky130_fd_pr__"
ALLOWED_DEVICES = ("nfet_01v8_lvt", "pfet_01v8_lvt", "res_xhigh_po", "cap_mim_m3_1")
MOS_DEVICES = ("nfet_01v8_lvt", "pfet_01v8_lvt")
MOS_KEYS = ("device", "w", "l", "nf")
PASSIVE_KEYS = ("device", "w", "l")

# resistors drawn as series segments, capacitors as repeated units; l and w are one segment's or unit's
REPEAT_KEYS = {"res_xhigh_po": "segments", "cap_mim_m3_1": "count"}

# a resistor drawn as one snake has its segments as the snake's straight runs, and is a single device
SNAKE_KEY = "snake"

MIN_LENGTH_UM = 0.35
MIN_FINGER_WIDTH_UM = 0.42
GRID_UM = 0.005

# PMOS that carry a bias current or block near VDD leak at fast_hot when shorter
MIN_BLOCKING_PMOS_LENGTH_UM = 1.0
MIN_RESISTOR_WIDTH_UM = 0.35
MIN_CAPACITOR_SIDE_UM = 2.0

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

# matched halves of the OTA share one entry
AMPLIFIERS = {
    "ota": {
        "pair": "pfet_01v8_lvt",
        "tail": "pfet_01v8_lvt",
        "steer": "pfet_01v8_lvt",
        "sink": "nfet_01v8_lvt",
        "casn": "nfet_01v8_lvt",
        "casp": "pfet_01v8_lvt",
        "load": "pfet_01v8_lvt",
        "drive": "nfet_01v8_lvt",
        "source": "pfet_01v8_lvt",
        "miller": "cap_mim_m3_1",
        "sense": "res_xhigh_po",
        "divide": "res_xhigh_po",
        "sensecap": "cap_mim_m3_1",
        "dividecap": "cap_mim_m3_1",
        "cmtail": "pfet_01v8_lvt",
        "cmpair": "pfet_01v8_lvt",
        "cmload": "nfet_01v8_lvt",
        "cmmirror": "nfet_01v8_lvt",
        "cmcas": "nfet_01v8_lvt",
        "steerdiode": "pfet_01v8_lvt",
        "trimtail": "pfet_01v8_lvt",
        "trimpair": "pfet_01v8_lvt",
        "trimload": "nfet_01v8_lvt",
        "trimcap": "cap_mim_m3_1",
        "trim": "nfet_01v8_lvt",
        "clampn": "nfet_01v8_lvt",
        "clampp": "pfet_01v8_lvt",
    },
    "bias": {
        "ref": "nfet_01v8_lvt",
        "pdiode": "pfet_01v8_lvt",
        "pcasres": "res_xhigh_po",
        "pcasdiode": "pfet_01v8_lvt",
        "ncasdiode": "nfet_01v8_lvt",
        "ncasres": "res_xhigh_po",
        "sinkdiode": "nfet_01v8_lvt",
        "reftop": "res_xhigh_po",
        "refbottom": "res_xhigh_po",
        "clampn": "nfet_01v8_lvt",
        "clampp": "pfet_01v8_lvt",
    },
}

# gates of the clock: each entry sizes one n or p device of a group of like stages
CLOCK = {
    "clock_phases": {
        **{f"{stage}.{side}": device
           for stage in ("input", "nand", "delay", "buffer", "driver", "complement")
           for side, device in (("n", "nfet_01v8_lvt"), ("p", "pfet_01v8_lvt"))},
        "hold.p": "pfet_01v8_lvt",
    },
}

# one entry for each group of repeated segments or units, matched sides sharing it
PASSIVES = {
    "gain_resistors": {
        "r1": "res_xhigh_po",
        "r2": "res_xhigh_po",
        "dummy": "res_xhigh_po",
        "clampp": "pfet_01v8_lvt",
    },
    "output_filter": {
        "r1": "res_xhigh_po",
        "r2": "res_xhigh_po",
        "c1": "cap_mim_m3_1",
        "c1d": "cap_mim_m3_1",
        "c2": "cap_mim_m3_1",
        "c2d": "cap_mim_m3_1",
    },
}

BLOCKING_PMOS = {
    "ota": ("tail", "steer", "steerdiode", "casp", "load", "source", "cmtail", "trimtail", "clampp"),
    "bias": ("pdiode", "pcasdiode", "clampp"),
    "gain_resistors": ("clampp",),
    "clock_phases": tuple(name for name, device in CLOCK["clock_phases"].items() if device == "pfet_01v8_lvt"),
}

# where the input pair's bulk may be tied, and the net that stands for each choice
PAIR_BULK = {"vdd": "VDD", "source": "tail"}

# source and drain of each finger as the kit's symbols draw them, so that a node between devices
# carries its junctions as in the extracted netlist
DIFFUSION_UM = 0.29
MOS_LINE = re.compile(r"^(X\S+(?:\s+\S+){4}\s+" + KIT_PREFIX + r"[np]fet_01v8_lvt\s+w=(\S+)\s+l=\S+\s+nf=(\d+))\s*$")

# cells that hold only instances of the others
TOP = ("chopper_amp",)

CELLS = (*SWITCHES, *AMPLIFIERS, *CLOCK, *PASSIVES, *TOP)


class DesignError(ValueError):
    """A design file that can't be turned into netlists."""


def load_design(path):
    return read_toml(DesignError, Path(path))


def _lookup(design, dotted):
    node = design
    for part in dotted.split("."):
        if not isinstance(node, dict) or part not in node:
            return None
        node = node[part]
    return node


def _table(path, key, entry, keys):
    if not isinstance(entry, dict):
        raise DesignError(f"{path}: {key} is missing or is not a table")
    for name in keys:
        if name not in entry:
            raise DesignError(f"{path}: {key}.{name} is missing")
    unknown = sorted(set(entry) - set(keys))
    if unknown:
        raise DesignError(f"{path}: {key}.{unknown[0]} is not a known key")


def check_mos(path, key, entry, expected_device, min_length=MIN_LENGTH_UM):
    """Checked sizes of one MOS entry, in um."""
    _table(path, key, entry, MOS_KEYS)
    device = entry["device"]
    if device not in ALLOWED_DEVICES:
        raise DesignError(
            f"{path}: {key}.device is {device!r}; the block uses only {', '.join(ALLOWED_DEVICES)}")
    if device != expected_device:
        raise DesignError(f"{path}: {key}.device is {device!r}; this device must be {expected_device}")

    width = number(DesignError, path, f"{key}.w", entry["w"])
    length = number(DesignError, path, f"{key}.l", entry["l"])
    fingers = entry["nf"]
    if isinstance(fingers, bool) or not isinstance(fingers, int):
        raise DesignError(f"{path}: {key}.nf is {fingers!r}, not a whole number")
    if fingers < 1:
        raise DesignError(f"{path}: {key}.nf is {fingers}, at least 1 is needed")

    _on_grid(path, f"{key}.l", length, min_length)

    finger = width / fingers
    if round(finger / GRID_UM, 6) < round(MIN_FINGER_WIDTH_UM / GRID_UM):
        raise DesignError(
            f"{path}: {key}.w is {width} um over {fingers} fingers, under {MIN_FINGER_WIDTH_UM} um a finger")
    if not math.isclose(finger / GRID_UM, round(finger / GRID_UM), abs_tol=1e-6):
        raise DesignError(
            f"{path}: {key}.w is {width} um over {fingers} fingers, off the {GRID_UM} um grid a finger")

    return {"device": KIT_PREFIX + device, "w": width, "l": length, "nf": fingers}


def _on_grid(path, key, value, minimum):
    # compare on the 5 nm grid so that 0.35 passes and 0.349 fails whatever the float rounding
    if round(value / GRID_UM, 6) < round(minimum / GRID_UM):
        raise DesignError(f"{path}: {key} is {value} um, under the {minimum} um minimum")
    if not math.isclose(value / GRID_UM, round(value / GRID_UM), abs_tol=1e-6):
        raise DesignError(f"{path}: {key} is {value} um, off the {GRID_UM} um grid")


def check_passive(path, key, entry, expected_device):
    """Checked sizes of one resistor or capacitor entry, in um."""
    _table(path, key, entry, PASSIVE_KEYS)
    if entry["device"] != expected_device:
        raise DesignError(f"{path}: {key}.device is {entry['device']!r}; this device must be {expected_device}")

    width = number(DesignError, path, f"{key}.w", entry["w"])
    length = number(DesignError, path, f"{key}.l", entry["l"])
    minimum = MIN_RESISTOR_WIDTH_UM if expected_device == "res_xhigh_po" else MIN_CAPACITOR_SIDE_UM
    _on_grid(path, f"{key}.w", width, minimum)
    _on_grid(path, f"{key}.l", length, minimum)
    return {"device": KIT_PREFIX + expected_device, "w": width, "l": length}


def check_repeated(path, key, entry, expected_device):
    """One resistor segment or capacitor unit, checked, with its whole-number repeat count."""
    repeat = REPEAT_KEYS[expected_device]
    if not isinstance(entry, dict):
        raise DesignError(f"{path}: {key} is missing or is not a table")
    if repeat not in entry:
        raise DesignError(f"{path}: {key}.{repeat} is missing")
    count = entry[repeat]
    if isinstance(count, bool) or not isinstance(count, int) or count < 1:
        raise DesignError(f"{path}: {key}.{repeat} is {count!r}, not a whole number of at least 1")
    snake = entry.get(SNAKE_KEY, False)
    if SNAKE_KEY in entry and (expected_device != "res_xhigh_po" or not isinstance(snake, bool)):
        raise DesignError(f"{path}: {key}.{SNAKE_KEY} is {snake!r}; only a resistor may be a snake, "
                          "given as true or false")
    single = {name: value for name, value in entry.items() if name not in (repeat, SNAKE_KEY)}
    checked = {**check_passive(path, key, single, expected_device), repeat: count}
    if snake:
        checked[SNAKE_KEY] = True
    return checked


def _min_length(cell, name):
    return MIN_BLOCKING_PMOS_LENGTH_UM if name in BLOCKING_PMOS.get(cell, ()) else MIN_LENGTH_UM


def check_amplifier(design, path, cell):
    """Every device of the OTA or the bias, checked, with the OTA's bulk choice."""
    checked = {}
    for name, device in AMPLIFIERS[cell].items():
        key = f"{cell}.{name}"
        entry = _lookup(design, key)
        if device in MOS_DEVICES:
            checked[name] = check_mos(path, key, entry, device, _min_length(cell, name))
        else:
            checked[name] = check_passive(path, key, entry, device)
    if cell == "ota":
        bulk = _lookup(design, "ota.pair_bulk")
        if not isinstance(bulk, str) or bulk not in PAIR_BULK:
            raise DesignError(f"{path}: ota.pair_bulk is {bulk!r}, not one of {', '.join(PAIR_BULK)}")
        checked["pair_bulk"] = bulk
    return checked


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
    for cell in AMPLIFIERS:
        checked[cell] = check_amplifier(design, path, cell)
    for cell, devices in CLOCK.items():
        checked[cell] = {}
        for name, device in devices.items():
            key = f"{cell}.{name}"
            checked[cell][name] = check_mos(path, key, _lookup(design, key), device, _min_length(cell, name))
    for cell, devices in PASSIVES.items():
        checked[cell] = {}
        for name, device in devices.items():
            key = f"{cell}.{name}"
            if device in MOS_DEVICES:
                checked[cell][name] = check_mos(path, key, _lookup(design, key), device, _min_length(cell, name))
            else:
                checked[cell][name] = check_repeated(path, key, _lookup(design, key), device)
    for cell in TOP:
        checked[cell] = {}
    return checked


def _format(value):
    if isinstance(value, bool):
        return "1" if value else "0"
    return f"{value:g}" if isinstance(value, float) else str(value)


REPEATED_LINE = re.compile(r"^(X\S+)((?:\s+\S+)+?)\s+\$\{(\w+)\}\s*$")


def expand_repeats(text, sizes):
    """Writes out each template line 'Xname A B [SUB] ${entry}' of a repeated entry: a resistor as a
    chain of its segments from A to B, or as one device as long as its runs where it is a snake, and a
    capacitor as its units side by side."""
    lines = []
    for line in text.splitlines():
        match = REPEATED_LINE.match(line)
        entry = sizes.get(match.group(3)) if match else None
        if not isinstance(entry, dict) or not any(key in entry for key in REPEAT_KEYS.values()):
            lines.append(line)
            continue
        instance, nets = match.group(1), match.group(2).split()
        size = f"{entry['device']} w={_format(entry['w'])} l={_format(entry['l'])}"
        if "segments" in entry:
            if len(nets) != 3:
                raise DesignError(f"{instance}: a resistor line needs two ends and a body net")
            count = entry["segments"]
            if entry.get(SNAKE_KEY):
                length = _format(round(count * entry["l"] / GRID_UM) * GRID_UM)
                lines.append(f"{instance} {' '.join(nets)} {entry['device']} w={_format(entry['w'])} l={length}")
                continue
            chain = [nets[0]] + [f"{instance.lower()[1:]}_{k}" for k in range(1, count)] + [nets[1]]
            lines += [f"{instance}_{k} {chain[k - 1]} {chain[k]} {nets[2]} {size}" for k in range(1, count + 1)]
        else:
            if len(nets) != 2:
                raise DesignError(f"{instance}: a capacitor line needs its top and bottom plate")
            lines += [f"{instance}_{k} {nets[0]} {nets[1]} {size}" for k in range(1, entry["count"] + 1)]
    return "\n".join(lines) + "\n"


def junctions(width, fingers):
    """Drain and source areas and perimeters of a device of fingers, in um and um2."""
    finger = width / fingers
    drains, sources = (fingers + 1) // 2, (fingers + 2) // 2
    return {"ad": drains * finger * DIFFUSION_UM, "as": sources * finger * DIFFUSION_UM,
            "pd": 2 * drains * (finger + DIFFUSION_UM), "ps": 2 * sources * (finger + DIFFUSION_UM)}


def with_junctions(text):
    """Every MOS line of a rendered cell with its junction areas and perimeters."""
    lines = []
    for line in text.splitlines():
        match = MOS_LINE.match(line)
        if match:
            areas = junctions(float(match.group(2)), int(match.group(3)))
            line = match.group(1) + "".join(f" {name}={value:.6g}" for name, value in areas.items())
        lines.append(line)
    return "\n".join(lines) + "\n"


def render_cell(cell, sizes, template_dir):
    values = {}
    for instance, entry in sizes.items():
        if instance == "pair_bulk":
            values["pair_bulk"] = PAIR_BULK[entry]
            continue
        stem = instance.replace(".", "_")
        for name, value in entry.items():
            values[f"{stem}_{name}"] = _format(value)
    template_path = Path(template_dir) / f"{cell}.spice"
    try:
        template = string.Template(expand_repeats(template_path.read_text(), sizes))
    except OSError as error:
        raise DesignError(f"{template_path}: can't be read ({error.strerror or error})") from error
    try:
        return with_junctions(template.substitute(values))
    except KeyError as error:
        raise DesignError(f"{template_path}: placeholder {error.args[0]} has no design value") from error


def render_params(checked, design_path):
    lines = [f"# generated by titrello netlist from {design_path}"]
    for cell, sizes in checked.items():
        for instance, entry in sizes.items():
            if instance == "pair_bulk":
                lines.append(f"set param({cell}.pair_bulk) {entry}")
                continue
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
