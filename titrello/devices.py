"""gm/Id tables and pair mismatch of the kit's low-VT transistors, from ngspice runs cached under build/devices."""

import hashlib
import json
import math
import os
import pickle
import re
import shutil
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from pygmid import Lookup

from titrello import checks, ngspice, spec
from titrello.checks import is_number

ROOT = Path(__file__).resolve().parent.parent
CACHE = ROOT / "build" / "devices"
FORMAT = 1

DEVICES = ("nfet_01v8_lvt", "pfet_01v8_lvt")
MIN_LENGTH_UM = 0.35

# table grid
LENGTHS_UM = (0.35, 0.4, 0.45, 0.5, 0.6, 0.7, 0.85, 1.0, 1.25, 1.5, 1.75, 2.0, 2.5, 3.0, 3.5, 4.0, 5.0, 6.0, 8.0, 10.0)
WIDTH_UM = 10.0
VGS_STEP_V = 0.01
VDS_V = (0.05, 0.1, 0.15, 0.2, 0.25, 0.3, 0.4, 0.5, 0.6, 0.8)
VSB_V = (0.0, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.8, 1.0)

# table entry and the instance parameter it is read from
PARAMETERS = {"ID": "id", "GM": "gm", "GDS": "gds", "GMB": "gmbs", "CGG": "cgg", "VT": "vth"}
AXES = ("L", "VGS", "VDS", "VSB")

# pair runs for the mismatch fit
MISMATCH_SIZES_UM = ((20.0, 2.0), (100.0, 4.0))
MISMATCH_DENSITY_A_PER_UM = 0.1e-6
MISMATCH_SEEDS = tuple(range(1, 41))
MISMATCH_VDD_V = 1.2
MISMATCH_TEMP_C = 27.0

# other runs share the machine's 8 cores
WORKERS = 6

_TABLES = {}
_KIT_FILES = {}

# a file that a kit file reads, by .include, .inc or a .lib call with a section
INCLUDE = re.compile(r"^\s*\.(?P<kind>include|inc|lib)\s+(?P<file>\"[^\"]+\"|'[^']+'|\S+)(?:\s+(?P<section>\S+))?",
                     re.IGNORECASE)


class DeviceError(ValueError):
    """A device, corner, size or bias that the tables can't answer for."""


def _device(device):
    if device not in DEVICES:
        raise DeviceError(f"device {device!r} is not one of {', '.join(DEVICES)}")
    return device


def _corner(corner):
    if isinstance(corner, str):
        try:
            corner = spec.load_spec().corner(corner)
        except spec.SpecError as error:
            raise DeviceError(str(error)) from error
    if not isinstance(corner, spec.Corner):
        raise DeviceError(f"{corner!r} is not a corner of the specification")
    if corner.process not in spec.PROCESSES:
        raise DeviceError(f"corner {corner.name!r} has process {corner.process!r}, not one of "
                          f"{', '.join(spec.PROCESSES)}")
    if not is_number(corner.vdd) or corner.vdd <= VDS_V[0]:
        raise DeviceError(f"corner {corner.name!r} has vdd {corner.vdd!r}, not a number above {VDS_V[0]} V")
    if not is_number(corner.temp):
        raise DeviceError(f"corner {corner.name!r} has temp {corner.temp!r}, not a number")
    return corner


def _positive(name, value):
    return checks.positive(DeviceError, name, value)


def _finite(name, value):
    return checks.finite(DeviceError, name, value)


def _lengths(lengths):
    try:
        values = [_positive("a table length", length) for length in lengths]
    except TypeError as error:
        raise DeviceError(f"lengths {lengths!r} are not a list of numbers") from error
    if not values:
        raise DeviceError("no table length is given")
    if len(set(values)) != len(values):
        raise DeviceError(f"lengths {lengths!r} repeat a value")
    if min(values) < MIN_LENGTH_UM:
        raise DeviceError(f"length {min(values)} um is below the {MIN_LENGTH_UM} um minimum of the low-VT devices")
    return tuple(sorted(values))


def _included(lines, folder):
    files = []
    for line in lines:
        match = INCLUDE.match(line)
        if match and (match["kind"].lower() != "lib" or match["section"]):
            files.append(Path(os.path.normpath(folder / match["file"].strip("\"'"))))
    return files


def _kit_file(path):
    """Digest and included files of one kit file, read again only when its size or time stamp changes."""
    try:
        stamp = path.stat()
        signature = (stamp.st_mtime_ns, stamp.st_size)
        if path in _KIT_FILES and _KIT_FILES[path][0] == signature:
            return _KIT_FILES[path][1:]
        data = path.read_bytes()
    except OSError as error:
        raise ngspice.SimulationError(f"{path}: PDK model file can't be read ({error.strerror or error})") from error
    _KIT_FILES[path] = (signature, hashlib.sha256(data).hexdigest(),
                        _included(data.decode("latin-1").splitlines(), path.parent))
    return _KIT_FILES[path][1:]


def kit_files(process, res="typical", cap="typical"):
    """Digests of the model library and of every file a run at this corner reads from its section, nested, in
    reading order; a missing file raises SimulationError."""
    files = {ngspice.MODEL_LIBRARY: _kit_file(ngspice.MODEL_LIBRARY)[0]}
    pending = _included(ngspice.model_lines(process, res, cap), ngspice.MODEL_LIBRARY.parent)[::-1]
    while pending:
        path = pending.pop()
        if path not in files:
            files[path], included = _kit_file(path)
            pending += included[::-1]
    return files


def kit_digest(process, res="typical", cap="typical"):
    """One digest of the contents of the kit files read at this corner."""
    return hashlib.sha256("\n".join(kit_files(process, res, cap).values()).encode()).hexdigest()


def _key_text(key, process, res="typical", cap="typical"):
    return json.dumps({"format": FORMAT, "kit": kit_digest(process, res, cap), **key}, sort_keys=True)


def _digest(text):
    return hashlib.sha256(text.encode()).hexdigest()[:16]


def _write(path, data):
    # write beside the target and rename, so a reader in another process never sees half a file
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.")
    with os.fdopen(handle, "wb") as output:
        output.write(data)
    os.chmod(temporary, 0o644)
    os.replace(temporary, path)


def _run_folder(cache, label):
    runs = Path(cache) / "runs"
    runs.mkdir(parents=True, exist_ok=True)
    return Path(tempfile.mkdtemp(dir=runs, prefix=f"{label}_"))


def _grid(stop, step):
    count = max(1, round(stop / step))
    return np.linspace(0.0, stop, count + 1)


def _table_key(device, corner, lengths):
    vds = [value for value in VDS_V if value < corner.vdd] + [corner.vdd]
    return {"device": device, "process": corner.process, "vdd": corner.vdd, "temp": corner.temp,
            "lengths_um": list(lengths), "width_um": WIDTH_UM, "vgs": _grid(corner.vdd, VGS_STEP_V).tolist(),
            "vds": vds, "vsb": list(VSB_V)}


def _table_file(device, corner, lengths, cache):
    text = _key_text(_table_key(device, corner, lengths), corner.process, corner.res, corner.cap)
    return Path(cache) / f"{device}_{corner.process}_{corner.vdd:g}v_{corner.temp:g}c_{_digest(text)}.pkl", text


def table_path(device, corner, lengths=LENGTHS_UM, cache=CACHE):
    """Cache file of one table; its name carries a digest of the kit files read, device, corner and grid."""
    return _table_file(_device(device), _corner(corner), _lengths(lengths), cache)[0]


# pygmid's own sweep drives Spectre only, so the table is swept here with ngspice
def _sweep_deck(device, corner, key):
    model = f"sky130_fd_pr__{device}"
    if device.startswith("nfet"):
        sources = ["vsup s 0 0", "vgs g s 0", "vds d s 0", "vsb s b 0"]
    else:
        sources = ["vsup s 0 {vdd}", "vgs s g 0", "vds s d 0", "vsb b s 0"]
    devices = [f"x{index} d g s b {model} w={WIDTH_UM:g} l={length:g} nf=1"
               for index, length in enumerate(key["lengths_um"])]
    vectors = " ".join(f"@m.x{index}.m{model}[{parameter}]"
                       for index in range(len(key["lengths_um"])) for parameter in PARAMETERS.values())
    step = key["vgs"][1] - key["vgs"][0]

    # a VGS sweep for every VDS and VSB
    control = [".control", "set filetype=ascii", f"save {vectors}"]
    files = {}
    for column, vsb in enumerate(key["vsb"]):
        control.append(f"alter vsb dc = {vsb!r}")
        for row, vds in enumerate(key["vds"]):
            name = f"sweep_{column}_{row}.raw"
            files[row, column] = name
            control += [f"alter vds dc = {vds!r}", f"dc vgs 0 {corner.vdd!r} {step!r}", f"write {name} {vectors}"]
    control += [f"echo \"sweeps = {len(files)}\"", ".endc"]

    deck = ngspice.header(corner) + "\n".join(sources + devices + control)
    return deck, files


def _vector(vectors, name, path):
    # ngspice names the current and the threshold as i(...) and v(...) in the rawfile
    for candidate in (name, f"i({name})", f"v({name})"):
        if candidate in vectors:
            return vectors[candidate]
    raise ngspice.SimulationError(f"{path}: no vector {name}")


def _build_table(device, corner, key, cache):
    folder = _run_folder(cache, f"{device}_{corner.process}")
    deck, files = _sweep_deck(device, corner, key)
    figures = ngspice.run(deck, folder, title=f"gm/Id table of {device} at {corner.name}")
    if figures.get("sweeps") != [len(files)]:
        raise ngspice.SimulationError(f"{folder}: the deck did not finish its {len(files)} sweeps")

    # rawfiles into 4-D arrays
    vgs = np.array(key["vgs"])
    shape = (len(key["lengths_um"]), len(vgs), len(key["vds"]), len(key["vsb"]))
    data = {name: np.zeros(shape) for name in PARAMETERS}
    model = f"sky130_fd_pr__{device}"
    for (row, column), name in files.items():
        path = folder / name
        vectors = ngspice.read_raw(path)
        sweep = vectors.get("v(v-sweep)")
        if sweep is None or len(sweep) != len(vgs) or not np.allclose(sweep, vgs, rtol=0, atol=1e-9):
            raise ngspice.SimulationError(f"{path}: the VGS sweep is not the {len(vgs)} points from 0 to "
                                          f"{corner.vdd} V")
        for index in range(shape[0]):
            for entry, parameter in PARAMETERS.items():
                data[entry][index, :, row, column] = _vector(vectors, f"@m.x{index}.m{model}[{parameter}]", path)

    # ngspice reports id and vth of a pfet in the n-type sense, which are already the magnitudes
    if np.any(data["ID"] <= 0) or np.any(np.diff(data["ID"], axis=1) <= 0):
        raise ngspice.SimulationError(f"{folder}: a drain current is not positive or does not rise with VGS")
    shutil.rmtree(folder)

    table = {
        "INFO": f"sky130A {device}, one finger of {WIDTH_UM:g} um, ngspice",
        "CORNER": corner.process,
        "TEMP": corner.temp + 273.15,
        "NFING": 1,
        "W": WIDTH_UM,
        "L": np.array(key["lengths_um"]),
        "VGS": vgs,
        "VDS": np.array(key["vds"]),
        "VSB": np.array(key["vsb"]),
    }
    table.update(data)
    return table


def _is_whole(table, text):
    try:
        if str(table["KEY"]) != text:
            return False
        axes = [np.asarray(table[name], dtype=float) for name in AXES]
        shape = tuple(len(axis) for axis in axes)
        for axis in axes:
            if axis.ndim != 1 or not np.all(np.isfinite(axis)) or np.any(np.diff(axis) <= 0):
                return False
        for name in PARAMETERS:
            values = np.asarray(table[name], dtype=float)
            if values.shape != shape or not np.all(np.isfinite(values)):
                return False
        return all(is_number(float(table[name])) for name in ("W", "TEMP", "NFING"))
    except (ValueError, TypeError):
        return False


def _read_table(path, text):
    try:
        stamp = path.stat()
    except FileNotFoundError:
        return None
    signature = (stamp.st_mtime_ns, stamp.st_size)
    if path in _TABLES and _TABLES[path][0] == signature:
        return _TABLES[path][1]
    try:
        table = Lookup(str(path))
    except Exception:
        # pickle raises many kinds of error on a damaged file, and every one of them means a rebuild
        return None
    if not _is_whole(table, text):
        return None
    _TABLES[path] = (signature, table)
    return table


def lookup_table(device, corner, lengths=LENGTHS_UM, cache=CACHE):
    """The table of a device at a corner as a pygmid Lookup, simulated when no whole cache file matches."""
    device, corner, lengths = _device(device), _corner(corner), _lengths(lengths)
    path, text = _table_file(device, corner, lengths, cache)
    table = _read_table(path, text)
    if table is None:
        key = _table_key(device, corner, lengths)
        _write(path, pickle.dumps({**_build_table(device, corner, key, cache), "KEY": text}))
        table = _read_table(path, text)
        if table is None:
            raise DeviceError(f"{path}: the table just written can't be read back")
    return table


def _bias(device, corner, length_um, width_um, current_a, vds_v, vsb_v, lengths, cache):
    """The table and the bias, checked to lie inside the table."""
    device, corner = _device(device), _corner(corner)
    length = _positive("length_um", length_um)
    density = _positive("current_a", current_a) / _positive("width_um", width_um)
    vds, vsb = _finite("vds_v", vds_v), _finite("vsb_v", vsb_v)
    table = lookup_table(device, corner, lengths, cache)

    # pygmid extrapolates past its grid without a warning, so the bias is checked against the table first
    for name, value, unit in (("L", length, "um"), ("VDS", vds, "V"), ("VSB", vsb, "V")):
        axis = table[name]
        if not axis[0] <= value <= axis[-1]:
            raise DeviceError(f"{device} at {corner.name}: {name} of {value:g} {unit} is outside the table's "
                              f"{axis[0]:g} to {axis[-1]:g} {unit}")

    column = np.atleast_1d(table.look_up("ID_W", VGS=table["VGS"], L=length, VDS=vds, VSB=vsb))
    if not column[0] <= density <= column[-1]:
        raise DeviceError(f"{device} at {corner.name}: {density:.4g} A/um at L {length:g} um, VDS {vds:g} V and "
                          f"VSB {vsb:g} V is outside the table's {column[0]:.4g} to {column[-1]:.4g} A/um")
    return table, length, density, vds, vsb


def gate_source_voltage(device, corner, length_um, width_um, current_a, vds_v, vsb_v, lengths=LENGTHS_UM,
                        cache=CACHE):
    """|VGS| in V at which a device of that size carries current_a, the current scaled by width from the table.

    vds_v and vsb_v are magnitudes. Between table points the values are interpolated linearly in L, VDS and VSB.
    Note that a width below 7 um per finger falls in other model bins of the kit than the 10 um reference. A 5 um
    pfet at L 0.9 um and 0.6 uA/um read 5 % high in gm/Id at typical, where the nfet agreed within 0.2 %.
    """
    table, length, density, vds, vsb = _bias(device, corner, length_um, width_um, current_a, vds_v, vsb_v,
                                             lengths, cache)
    return float(table.look_upVGS(ID_W=density, L=length, VDS=vds, VSB=vsb))


def transconductance(device, corner, length_um, width_um, current_a, vds_v, vsb_v, lengths=LENGTHS_UM,
                     cache=CACHE):
    """gm in S at current_a, from gm/Id of the table at the VGS that carries that current."""
    table, length, density, vds, vsb = _bias(device, corner, length_um, width_um, current_a, vds_v, vsb_v,
                                             lengths, cache)
    vgs = float(table.look_upVGS(ID_W=density, L=length, VDS=vds, VSB=vsb))
    return float(table.look_up("GM_ID", VGS=vgs, L=length, VDS=vds, VSB=vsb)) * float(current_a)


def pair_deck(device, sizes, seed, density=MISMATCH_DENSITY_A_PER_UM):
    """A deck of diode-connected pairs, one a size, that prints their VGS differences in mV as offset0, offset1..."""
    model = f"sky130_fd_pr__{_device(device)}"
    lines = ngspice.model_lines("tt_mm") + [f".temp {MISMATCH_TEMP_C:g}", f".param vdd={MISMATCH_VDD_V:g}",
                                            f".option seed={seed}", "vsup top 0 {vdd}"]
    control = [".control", "op"]
    for index, (width, length) in enumerate(sizes):
        current = density * width
        for side in ("a", "b"):
            node = f"{side}{index}"
            if device.startswith("nfet"):
                lines += [f"i{node} top {node} {current!r}", f"x{node} {node} {node} 0 0 {model} w={width:g} "
                          f"l={length:g} nf=1"]
            else:
                lines += [f"i{node} {node} 0 {current!r}", f"x{node} {node} {node} top top {model} w={width:g} "
                          f"l={length:g} nf=1"]
        control += [f"let offset{index} = (v(a{index}) - v(b{index}))*1000",
                    f"echo \"offset{index} = $&offset{index}\""]
    return "\n".join(lines + control + [".endc"])


def pair_offsets_mv(device, sizes, seeds, cache=CACHE):
    """VGS differences in mV of diode-connected pairs at tt_mm, an array of seeds for each size."""
    device = _device(device)
    sizes = [(_positive("width_um", width), _positive("length_um", length)) for width, length in sizes]
    seeds = list(seeds)
    if not sizes or not seeds:
        raise DeviceError("pair runs need at least one size and one seed")

    def run(seed):
        folder = _run_folder(cache, f"pair_{device}_{seed}")
        figures = ngspice.run(pair_deck(device, sizes, seed), folder, title=f"{device} pairs, seed {seed}")
        try:
            offsets = [figures[f"offset{index}"][-1] for index in range(len(sizes))]
        except KeyError as error:
            raise ngspice.SimulationError(f"{folder}: no {error.args[0]} was printed") from error
        shutil.rmtree(folder)
        return offsets

    with ThreadPoolExecutor(max_workers=min(WORKERS, len(seeds))) as pool:
        results = np.array(list(pool.map(run, seeds)))
    return [results[:, index] for index in range(len(sizes))]


def _mismatch_file(device, cache):
    text = _key_text({"device": device, "sizes_um": [list(size) for size in MISMATCH_SIZES_UM],
                      "density_a_per_um": MISMATCH_DENSITY_A_PER_UM, "seeds": list(MISMATCH_SEEDS),
                      "vdd": MISMATCH_VDD_V, "temp": MISMATCH_TEMP_C}, "tt_mm")
    return Path(cache) / f"mismatch_{device}_{_digest(text)}.json", text


def mismatch_path(device, cache=CACHE):
    """Cache file of one device's mismatch coefficient, named by a digest of the kit files read and the fit."""
    return _mismatch_file(_device(device), cache)[0]


def _read_coefficient(path, text):
    try:
        stored = json.loads(path.read_text())
        value = stored["a_mv_um"]
        if stored["key"] == text and is_number(value) and value > 0:
            return float(value)
    except (OSError, UnicodeDecodeError, ValueError, KeyError, TypeError):
        pass
    return None


def mismatch_coefficient(device, cache=CACHE):
    """A in mV um, where A/sqrt(W L) is the sigma of the VGS difference of a diode-connected pair.

    Fitted to tt_mm pair runs at two areas, pooled as sigma^2 W L. Each sigma is the RMS about zero rather than
    about the sample mean, because the pair is symmetric and every seed then counts as a degree of freedom.
    """
    device = _device(device)
    path, text = _mismatch_file(device, cache)
    value = _read_coefficient(path, text)
    if value is not None:
        return value

    offsets = pair_offsets_mv(device, MISMATCH_SIZES_UM, MISMATCH_SEEDS, cache)
    sigmas = [math.sqrt(float(np.mean(values**2))) for values in offsets]
    value = math.sqrt(float(np.mean([sigma**2 * width * length
                                     for sigma, (width, length) in zip(sigmas, MISMATCH_SIZES_UM)])))
    record = {"key": text, "a_mv_um": value,
              "sigma_mv": {f"{width:g}/{length:g}": sigma for sigma, (width, length) in zip(sigmas, MISMATCH_SIZES_UM)}}
    _write(path, json.dumps(record, indent=1).encode())
    return value


def offset_sigma_mv(parts, cache=CACHE):
    """Input-referred offset sigma in mV of a pair and its matched loads.

    parts holds (device, width_um, length_um, gm_ratio) for every matched pair, gm_ratio being its gm over the
    input pair's gm.
    """
    if isinstance(parts, (str, bytes)) or not hasattr(parts, "__iter__"):
        raise DeviceError(f"parts {parts!r} is not a list of (device, width_um, length_um, gm_ratio)")
    terms = []
    for part in parts:
        if isinstance(part, (str, bytes)) or not hasattr(part, "__len__") or len(part) != 4:
            raise DeviceError(f"part {part!r} is not (device, width_um, length_um, gm_ratio)")
        device, width, length, ratio = part
        width, length = _positive("width_um", width), _positive("length_um", length)
        ratio = _positive("gm_ratio", ratio)
        terms.append((mismatch_coefficient(device, cache) / math.sqrt(width * length) * ratio) ** 2)
    if not terms:
        raise DeviceError("no part is given")
    return math.sqrt(math.fsum(terms))
