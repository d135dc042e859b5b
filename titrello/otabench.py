"""Figures of the OTA bench from the rawfiles that benches/ota.sp writes.

Run as the bench's post script: python -m titrello.otabench [FOLDER], where FOLDER defaults to
$SIGNOFF_DIR. VDD comes from $SIGNOFF_VDD.
"""

import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from titrello import blockbench, kit, ngspice
from titrello.ngspice import SimulationError, read_raw

SWING_GAIN_TOLERANCE = 0.003
SWING_WINDOW_V = 0.25e-3
SWING_STEP_V = 0.1e-3
WHITE_BAND_HZ = (20e3, 100e3)
GROUP_FREQUENCIES_HZ = (10.0, 50e3)

# noise sources of one device carry these suffixes; the device's total has none
SOURCE_SUFFIX = re.compile(r"(\.(1overf|id|igb|igd|igs|rbdb|rbpb|rbpd|rbps|rbsb|rd|rg|rs)|_1overf|_thermal)$")

# the device contributions must add up to ngspice's own total within this share of its power
CONTRIBUTION_AGREEMENT = 1e-3

# noise groups of the bench; ngspice gives the body of res_xhigh_po no thermal noise, so the resistor
# group holds only the kit resistors' heads and the source
GROUPS = ("pair", "sinks", "cascodes", "cascode_sources", "second_stage", "cmfb", "clamps", "dummies", "bias",
          "resistors", "switches")
OTA_GROUPS = ("pair", "sinks", "cascodes", "cascode_sources", "second_stage", "cmfb", "clamps", "dummies", "bias")


@dataclass(frozen=True)
class Rule:
    """Takes a device by its nets: a gate in gate, a channel end in channel, any terminal in touches or
    inside one of the instances named in inside, every terminal in only, and where shorted, the gate and
    both channel ends on one net. Empty conditions hold."""
    group: str
    gate: frozenset = frozenset()
    channel: frozenset = frozenset()
    touches: frozenset = frozenset()
    inside: tuple = ()
    only: frozenset = frozenset()
    shorted: bool = False

    def takes(self, device, nets):
        gates = {net for net, role in zip(nets, device.roles) if role == "gate"}
        channel = {net for net, role in zip(nets, device.roles) if role == "channel"}
        touched = not (self.touches or self.inside) or any(
            net in self.touches or net.startswith(tuple(f"{instance}_" for instance in self.inside)) for net in nets)
        return (touched and (not self.gate or gates & self.gate) and (not self.channel or channel & self.channel)
                and (not self.only or set(nets) <= self.only)
                and (not self.shorted or bool(gates) and len(gates | channel) == 1))


# the OTA's devices by their nets in the OTA's own frame, which extraction keeps; the first rule that
# takes a device gives its group
OTA_CELL = "ota"
OTA_RULES = (
    # the layout's end fingers, whose gate and channel ends are tied together
    Rule("dummies", shorted=True),
    Rule("clamps", gate=frozenset({"vdd", "vss"})),
    Rule("pair", gate=frozenset({"inp", "inn"})),
    Rule("sinks", gate=frozenset({"vbn"})),
    Rule("cascodes", gate=frozenset({"vbnc", "vbpc"}), channel=frozenset({"fp", "fn", "xp", "xn", "yp", "yn"})),
    Rule("cascode_sources", channel=frozenset({"yp", "yn"})),
    Rule("second_stage", channel=frozenset({"outp", "outn"})),
    Rule("cmfb", touches=frozenset({"tail", "vtc", "etail", "ea", "eb", "xc", "stail", "sd", "sint", "cms",
                                    "sensep", "sensen"})),
)

# cells that stay separate instances in the bench, whose devices keep their instance path
SEPARATE_CELLS = {"bias": "bias", "input_chopper": "switches", "output_chopper": "switches",
                  "gain_resistors": "resistors", "output_filter": "resistors"}

# schematic instance paths, for callers that give no netlist of their run; an extracted OTA matches none
# of them, so such a run stops
SCHEMATIC_PATHS = (
    ("pair", r"^xota\.xpair"),
    ("sinks", r"^xota\.xsink"),
    ("cascodes", r"^xota\.xcas[np]"),
    ("cascode_sources", r"^xota\.xload"),
    ("second_stage", r"^xota\.x(drive|source)"),
    ("cmfb", r"^xota\.x(tail|steer|cm|sense|divide|trim)"),
    ("clamps", r"^xota\.xclamp"),
    ("bias", r"^xbias\."),
    ("resistors", r"^x(gain|filter)\.|^rs[pn]$"),
    ("switches", r"^x(sw|oc)\."),
)

# terminals of each element letter; a kit subcircuit's terminals follow its model name
TERMINALS = {"r": 2, "c": 2, "l": 2, "d": 2, "v": 2, "i": 2, "b": 2, "f": 2, "h": 2, "e": 4, "g": 4, "m": 4, "q": 3}
MOS_ROLES = ("channel", "gate", "channel", "bulk")
RESISTOR_ROLES = ("channel", "channel", "bulk")
GROUND = ("0", "gnd")


@dataclass(frozen=True)
class Device:
    """One device of a flattened run netlist. path runs from the deck down to the device itself, cells
    names the cell of each instance above it, and frames gives its terminal nets in the deck's frame and
    then in each of those cells' frames, with nets inside deeper instances written instance_net as
    signoff's extraction writes them."""
    path: tuple
    cells: tuple
    kind: str
    model: str
    roles: tuple
    frames: tuple

    @property
    def name(self):
        return ".".join(self.path)

    def nets_in(self, cell):
        """Terminal nets in the frame of the innermost instance of cell above the device, or None."""
        for depth in range(len(self.cells) - 1, -1, -1):
            if self.cells[depth] == cell:
                return self.frames[depth + 1]
        return None


def _roles(kind, model, count):
    if kind == "m" or (kind == "x" and "fet" in model and count == 4):
        return MOS_ROLES
    if kind == "x" and "__res_" in model and count == 3:
        return RESISTOR_ROLES
    return ("channel",) * count


def _deck_lines(path, chain=()):
    """Logical lines of a deck with its includes in place, each with its file and line number; the kit's
    own files are not read, because they hold models and no device of the project."""
    path = Path(path)
    if path.resolve() in chain:
        raise SimulationError(f"{path}: includes itself")
    try:
        text = path.read_text()
    except OSError as error:
        raise SimulationError(f"{path}: can't be read ({error.strerror or error})") from error
    except UnicodeDecodeError as error:
        raise SimulationError(f"{path}: not a text netlist ({error.reason})") from error
    if not chain:
        # the first line of a deck is its title
        text = "\n" + text.partition("\n")[2]

    lines = []
    control = False
    for number, line in kit.numbered_lines(text):
        where = f"{path}:{number}"
        word = line.split()[0].lower()
        if word == ".control":
            control = True
        elif word == ".endc":
            control = False
        elif control:
            continue
        elif word == ".end":
            break
        elif word in (".include", ".inc", ".lib"):
            fields = line.split()
            if len(fields) < 2:
                raise SimulationError(f"{where}: {word} names no file")
            included = Path(fields[1].strip("'\""))
            included = included if included.is_absolute() else path.parent / included
            if included.resolve().is_relative_to(ngspice.PDK_ROOT.resolve()):
                continue
            if word == ".lib":
                raise SimulationError(f"{where}: .lib {included} lies outside the kit and can't be followed")
            lines += _deck_lines(included, (*chain, path.resolve()))
        else:
            lines.append((where, line.lower()))
    if control:
        raise SimulationError(f"{path}: .control without .endc")
    return lines


def _positional(fields):
    """Fields before the first parameter."""
    out = []
    for field in fields:
        if "=" in field or field == "params:":
            break
        out.append(field)
    return out


def read_netlist(deck):
    """Every device of a deck and the netlists that it includes, flattened, by its path."""
    subcircuits = {}
    top = []
    open_cells = []
    for where, line in _deck_lines(deck):
        line = re.sub(r"\s*=\s*", "=", line)
        fields = line.split()
        if fields[0] == ".subckt":
            positional = _positional(fields[1:])
            if not positional:
                raise SimulationError(f"{where}: .subckt without a name")
            # ngspice keeps the first definition of a name and ignores the others, as signoff's cells file
            # repeats the cells that a bench also places alone
            body = [] if positional[0] in subcircuits else subcircuits.setdefault(
                positional[0], (tuple(positional[1:]), []))[1]
            open_cells.append((positional[0], body))
        elif fields[0] == ".ends":
            if not open_cells:
                raise SimulationError(f"{where}: .ends without its .subckt")
            open_cells.pop()
        elif not fields[0].startswith("."):
            (open_cells[-1][1] if open_cells else top).append((where, fields))
    if open_cells:
        raise SimulationError(f"{deck}: .subckt {open_cells[-1][0]} has no .ends")

    devices = {}

    def expand(body, resolve, path, cells):
        for where, fields in body:
            name, kind = fields[0], fields[0][0]
            positional = _positional(fields[1:])
            if kind == "x":
                if len(positional) < 2:
                    raise SimulationError(f"{where}: {name} names no subcircuit")
                model, nodes = positional[-1], positional[:-1]
            else:
                count = TERMINALS.get(kind, 0)
                if len(positional) < count:
                    raise SimulationError(f"{where}: {name} has {len(positional)} nodes, where it needs {count}")
                nodes = positional[:count]
                model = positional[count] if kind == "m" and len(positional) > count else ""
            frames = [resolve(node) for node in nodes]

            if kind == "x" and model in subcircuits:
                ports, inner = subcircuits[model]
                if model in cells:
                    raise SimulationError(f"{where}: {name} instantiates {model} inside itself")
                if len(ports) != len(nodes):
                    raise SimulationError(f"{where}: {name} gives {model} {len(nodes)} nodes, where it has "
                                          f"{len(ports)} ports")
                expand(inner, _resolver(dict(zip(ports, frames)), (*path, name)), (*path, name), (*cells, model))
                continue

            key = (*path, name)
            if key in devices:
                raise SimulationError(f"{where}: {'.'.join(key)} is defined twice")
            depth = len(cells) + 1
            devices[key] = Device(key, cells, kind, model, _roles(kind, model, len(nodes)),
                                  tuple(tuple(frame[level] for frame in frames) for level in range(depth)))

    expand(top, lambda node: ("0",) if node in GROUND else (node,), (), ())
    return devices


def _resolver(ports, path):
    """Names of a cell's local nets in every frame from the deck down to the cell's own."""
    def resolve(node):
        if node in GROUND:
            return ("0",) * (len(path) + 1)
        if node in ports:
            return (*ports[node], node)
        return (*("_".join((*path[level:], node)) for level in range(len(path))), node)
    return resolve


def run_devices(folder):
    """The devices of the run's own deck, run.sp in its folder, as ngspice reads it there."""
    return read_netlist(Path(folder) / "run.sp")


def contribution_device(name, devices):
    """The device whose noise a contribution (onoise. or onoise_ taken off) reports."""
    parts = name.split(".")
    if len(parts) > 1 and len(parts[0]) == 1:
        parts = parts[1:]
    for end in range(len(parts), 0, -1):
        device = devices.get(tuple(parts[:end]))
        if device is not None:
            return device
    raise SimulationError(f"the noise contribution {name} belongs to no device of the run's netlist")


def first_group(rules, device, nets):
    return next((rule.group for rule in rules if rule.takes(device, nets)), None)


def device_group(device):
    """Group of one device of the OTA bench: by its nets inside the OTA, else by its separate cell."""
    nets = device.nets_in(OTA_CELL)
    if nets is not None:
        group = first_group(OTA_RULES, device, nets)
        where = f"nets {' '.join(nets)} of the OTA"
    elif device.cells:
        group = SEPARATE_CELLS.get(device.cells[0])
        where = f"cell {device.cells[0]}"
    else:
        # the source resistors are the bench's only own resistors
        group = "resistors" if device.kind == "r" else None
        where = "the bench's own level"
    if group is None:
        raise SimulationError(f"{device.name} ({where}) is in no noise group")
    return group


def _schematic_group(name):
    parts = name.split(".")
    path = ".".join(parts[1:-1]) if len(parts) > 2 and len(parts[0]) == 1 else name
    group = next((group for group, pattern in SCHEMATIC_PATHS if re.search(pattern, path)), None)
    if group is None:
        raise SimulationError(f"{path} is in no noise group of the schematic's instance paths")
    return group


def return_ratio(voltage_run, current_run):
    """Loop gain by Tian's double injection, from (v, i) of the voltage and the current run."""
    v1, i1 = voltage_run
    v2, i2 = current_run
    return -1.0 / (1.0 - 1.0 / (2.0 * (i1 * v2 - v1 * i2) + v1 + i2))


def _log_crossing(frequency, value, level):
    """First frequency at which value falls through level, interpolated in log f and log value."""
    above = value >= level
    if not above[0]:
        raise SimulationError(f"already below {level:g} at {frequency[0]:g} Hz")
    falls = np.nonzero(above[:-1] & ~above[1:])[0]
    if not falls.size:
        raise SimulationError(f"never falls below {level:g} up to {frequency[-1]:g} Hz")
    k = falls[0]
    share = math.log(value[k] / level) / math.log(value[k] / value[k + 1])
    return math.exp(math.log(frequency[k]) + share * math.log(frequency[k + 1] / frequency[k])), k, share


def phase_margin(frequency, loop):
    """Unity-gain frequency and phase margin, 180 degrees plus the phase at unity gain taken in [-360, 0).

    Integrators in the loop make the low-frequency phase -90 or -180 degrees, so the sense of the
    loop is judged at unity gain: a loop that feeds back positively there has a negative margin.
    """
    magnitude = np.abs(loop)
    unity, k, share = _log_crossing(frequency, magnitude, 1.0)
    phase = np.degrees(np.unwrap(np.angle(loop)))
    crossing = phase[k] + share * (phase[k + 1] - phase[k])
    return unity, 180.0 + (crossing % 360.0 - 360.0)


def bandwidth(frequency, response):
    """-3 dB frequency relative to the first point."""
    magnitude = np.abs(response)
    return _log_crossing(frequency, magnitude, magnitude[0] / math.sqrt(2.0))[0]


def noise_contributions(noise):
    """Output noise density of each device, by the device's path, without its separate sources."""
    totals = {}
    for name, values in noise.items():
        if not name.startswith(("onoise.", "onoise_")) or name == "onoise_spectrum" or SOURCE_SUFFIX.search(name):
            continue
        totals[name[len("onoise."):]] = np.real(values)
    return totals


def check_total(noise, powers, where):
    """The summed device powers must be ngspice's total."""
    if "onoise_spectrum" not in noise:
        raise SimulationError(f"{where}: no onoise_spectrum")
    total = np.real(noise["onoise_spectrum"])**2
    if np.max(np.abs(powers - total) / total) > CONTRIBUTION_AGREEMENT:
        raise SimulationError(f"{where}: the device contributions do not add up to ngspice's total")


def group_densities(noise, devices=None, where="the noise run"):
    """Input-referred density of each group (V/rtHz) against frequency, and the referral gain.

    devices is the run's netlist from run_devices; without it the devices are grouped by the schematic's
    instance paths. A contribution that no group takes stops the run.
    """
    for name in ("frequency", "onoise_spectrum", "inoise_spectrum"):
        if name not in noise:
            raise SimulationError(f"{where}: no vector {name}")
    frequency = np.real(noise["frequency"])
    gain = np.real(noise["onoise_spectrum"]) / np.real(noise["inoise_spectrum"])
    powers = {name: np.zeros_like(frequency) for name in GROUPS}
    for name, density in noise_contributions(noise).items():
        try:
            group = _schematic_group(name) if devices is None else device_group(contribution_device(name, devices))
        except SimulationError as error:
            raise SimulationError(f"{where}: {error}") from error
        powers[group] += density**2
    check_total(noise, sum(powers.values()), where)
    return frequency, {name: np.sqrt(power) / gain for name, power in powers.items()}


def ota_noise(frequency, groups):
    """White density of the OTA and bias, and the frequency where their density is sqrt(2) above it."""
    density = np.sqrt(sum(groups[name]**2 for name in OTA_GROUPS))
    if not np.any(density > 0):
        raise SimulationError("no noise contribution of the OTA or the bias was found")
    band = (frequency >= WHITE_BAND_HZ[0]) & (frequency <= WHITE_BAND_HZ[1])
    if band.sum() < 3:
        raise SimulationError("the noise run does not cover 20 to 100 kHz")
    white = math.sqrt(float(np.mean(density[band]**2)))
    corner = _log_crossing(frequency, density**2, 2.0 * white**2)[0]
    return white, corner


def incremental_gain(inputs, outputs, centre, half_width=SWING_WINDOW_V):
    """Slope of a straight line fitted to the points whose input lies within half_width of centre."""
    window = np.abs(inputs - centre) <= half_width
    if window.sum() < 5:
        return None
    return float(np.polyfit(inputs[window] - centre, outputs[window], 1)[0])


def output_swing(inputs, outputs, reach_v):
    """Largest |output| on each side over which the incremental gain stays within 0.3 % of its value at zero.

    The windows step outward from zero; the first window that departs ends that side.
    """
    zero = incremental_gain(inputs, outputs, 0.0)
    if zero is None or zero == 0:
        raise SimulationError("the swing run has no points around zero input")
    sides = []
    for sign in (1.0, -1.0):
        last = 0.0
        for centre in np.arange(SWING_STEP_V, reach_v, SWING_STEP_V):
            gain = incremental_gain(inputs, outputs, sign * centre)
            if gain is None or abs(gain / zero - 1.0) > SWING_GAIN_TOLERANCE:
                break
            last = centre
        sides.append(abs(float(np.interp(sign * last, *_sorted(inputs, outputs)))))
    return min(sides), sides


def _sorted(inputs, outputs):
    order = np.argsort(inputs)
    return inputs[order], outputs[order]


def _differential(run, plus, minus):
    return run[plus] - run[minus]


def _read(folder, name, vectors):
    """A rawfile of the run that must hold every one of vectors."""
    path = folder / f"{name}.raw"
    raw = read_raw(path)
    missing = [vector for vector in vectors if vector not in raw]
    if missing:
        raise SimulationError(f"{path}: no vector {', '.join(missing)}")
    return raw


def figures(folder, vdd):
    """Every figure of one bench run, in print order."""
    folder = Path(folder)
    out = {}

    # operating point, every node within the supplies
    blockbench.bound_nodes(folder, vdd, "op")
    point = _read(folder, "op", ("v(ota_outp)", "v(ota_outn)"))
    outp, outn = float(np.real(point["v(ota_outp)"][0])), float(np.real(point["v(ota_outn)"][0]))
    out["output_cm_error_mv"] = ((outp + outn) / 2 - vdd / 2) * 1e3

    # loops
    probes = {"dm": ("v(fbp)", "v(fbn)", "i(vdp)", "i(vdn)"), "cm": ("v(senp)", "v(senn)", "i(vcp)", "i(vcn)")}
    runs = {name: _read(folder, f"loop_{name}", ("frequency", *probes[name[:2]]))
            for name in ("dm_v", "dm_i", "cm_v", "cm_i")}
    frequency = np.real(runs["dm_v"]["frequency"])
    halves = {}
    for name, run in runs.items():
        if name.startswith("dm"):
            halves[name] = ((run["v(fbp)"] - run["v(fbn)"]) / 2, (run["i(vdp)"] - run["i(vdn)"]) / 2)
        else:
            halves[name] = ((run["v(senp)"] + run["v(senn)"]) / 2, (run["i(vcp)"] + run["i(vcn)"]) / 2)
    differential = return_ratio(halves["dm_v"], halves["dm_i"])
    common = return_ratio(halves["cm_v"], halves["cm_i"])
    out["loop_gain_db"] = 20 * math.log10(abs(differential[0]))
    out["loop_unity_khz"], out["loop_phase_margin_deg"] = phase_margin(frequency, differential)
    out["loop_unity_khz"] /= 1e3
    out["cmfb_unity_khz"], out["cmfb_phase_margin_deg"] = phase_margin(frequency, common)
    out["cmfb_unity_khz"] /= 1e3

    # closed loop
    closed = _read(folder, "closed", ("frequency", "v(ota_outp)", "v(ota_outn)", "v(otainp)", "v(ginn)"))
    closed_frequency = np.real(closed["frequency"])
    output = _differential(closed, "v(ota_outp)", "v(ota_outn)")
    out["closed_loop_gain"] = float(abs(output[0]))
    out["closed_loop_bandwidth_khz"] = bandwidth(closed_frequency, output) / 1e3
    error = _differential(closed, "v(otainp)", "v(ginn)")
    out["open_loop_gain_db"] = 20 * math.log10(abs(output[0] / error[0]))

    # offset, referred through the gain from the OTA's input
    refer = _read(folder, "refer", ("v(ota_outp)", "v(ota_outn)"))
    referral = _differential(refer, "v(ota_outp)", "v(ota_outn)")[0]
    out["noise_gain"] = float(abs(referral))
    out["input_offset_mv"] = (outp - outn) / float(np.real(referral)) * 1e3

    # noise, grouped by the devices of the run's own netlist
    noise = _read(folder, "noise", ("frequency", "onoise_spectrum", "inoise_spectrum"))
    noise_frequency, groups = group_densities(noise, run_devices(folder), folder / "noise.raw")
    white, corner = ota_noise(noise_frequency, groups)
    out["input_noise_nv"] = white * 1e9
    out["flicker_corner_khz"] = corner / 1e3
    for name in GROUPS:
        for frequency_hz in GROUP_FREQUENCIES_HZ:
            label = f"{frequency_hz / 1e3:g}khz" if frequency_hz >= 1e3 else f"{frequency_hz:g}hz"
            value = float(np.exp(np.interp(np.log(frequency_hz), np.log(noise_frequency),
                                           np.log(np.maximum(groups[name], 1e-30)))))
            out[f"noise_{name}_{label}_nv"] = value * 1e9

    # swing
    # the ramp runs up and then down through the whole range; the falling part alone is used,
    # because the loop's lag separates the two directions by more than the tolerance
    swing = _read(folder, "swing", ("v(sp)", "v(sn)", "v(ota_outp)", "v(ota_outn)"))
    inputs = np.real(swing["v(sp)"] - swing["v(sn)"])
    outputs = np.real(swing["v(ota_outp)"] - swing["v(ota_outn)"])
    falling = slice(int(np.argmax(inputs)), None)
    inputs, outputs = inputs[falling], outputs[falling]
    out["output_swing_v"], _ = output_swing(inputs, outputs, float(np.max(np.abs(inputs))) - SWING_WINDOW_V)

    for name, value in out.items():
        if not math.isfinite(value):
            raise SimulationError(f"{folder}: {name} is {value}")
    return out


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR")
    vdd = os.environ.get("SIGNOFF_VDD")
    if not folder or vdd is None:
        print("otabench: give the run folder (or SIGNOFF_DIR) and SIGNOFF_VDD", file=sys.stderr)
        return 2
    try:
        values = figures(folder, float(vdd))
    except (SimulationError, ValueError, KeyError) as error:
        print(f"otabench: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
