"""Sizing of the OTA and its bias by differential evolution over the corners of the specification."""

import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from titrello import netlist, ngspice, spec, theory
from titrello.checks import read_toml

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "chopper_amp.toml"
BENCH_NAME = "ota"
GENERATOR = "titrello size"
# the cells that the search sizes; every run takes their schematics, even once they are drawn
SIZED_CELLS = ("ota", "bias")
POST_TIMEOUT_S = 300
EXTRACT_TIMEOUT_S = 1800

# the table estimate leaves out part of the OTA's mismatch and read 14 to 16 % under the 30-sample sigma
# on three sized designs, so offset_estimate raises it by that much
OFFSET_ESTIMATE_LOW_BY = 1.16

# Margin on each OTA row's limit, in the row's unit, added to a min and taken off a max. Each is the
# largest move of the row over the three corners from the schematic to the extracted OTA and bias of
# commit 2b889ea, rounded up: the loop's margin fell by up to 1.85 degrees, the common-mode loop's by
# 3.26, the bandwidth by 4.6 kHz, the gain by 0.04 dB, and the current and the noise rose by 0.09 uA
# and 0.18 nV/rtHz. The swing and the flicker corner moved by 0.002 or less or the right way. The
# offset's 0.105 mV is 15 % of its row, because the sigma of 30 samples scatters by about 13 %.
GUARDS = {
    "ota_loop_phase_margin": 2.0,
    "ota_cmfb_phase_margin": 3.5,
    "ota_bandwidth": 5.0,
    "ota_open_loop_gain": 0.1,
    "ota_output_swing": 0.0,
    "ota_supply_current": 0.2,
    "ota_input_noise": 0.3,
    "ota_flicker_corner": 0.01,
    "ota_offset": 0.105,
}
ALPHA_SPREAD_DB = 0.15
CM_ERROR_MV = 50.0
# the slow common-mode path's share of the current at xc, at every corner; it can take current out
# only down to none, and a share near zero left the loop without range on mismatch samples at 125 C
TRIM_SHARE = (0.3, 0.7)
PENALTY = 1000.0

# input common mode of benches/ota.sp; the window checks shift its headrooms to the ends of the range
BENCH_COMMON_MODE_V = 0.2

# fixed parts of the design: unit devices of the mirrors and the common-mode network
PMOS_UNIT = {"w": 16.0, "l": 4.0}
STEER_UNIT = {"w": 4.0, "l": 2.0}
NMOS_CASCODE = {"w": 10.0, "l": 1.0}
PMOS_CASCODE = {"w": 4.0, "l": 2.0}
# the folding nodes sit a V_GS difference and a resistor's drop under VBNC. The drop alone fell
# by a fifth at 125 C with the body's temperature factor and took the sinks out of saturation; a
# diode ten times denser than the cascodes adds a part that rises with temperature
FOLD_DIODE = {"w": 1.0, "l": 1.0}
FIXED_TAIL_UA = 4
TOP_BRANCH_UA = 2
# the sense and the reference divide by 4 in runs of one length: 6 runs a sense resistor, 7 above VCMREF
SENSE_UNIT_UM = 68.0
SENSE_RUNS = 6
REFERENCE_RUNS = 7
FINGER_TARGET_UM = 50.0
# the clamps are the narrowest finger, off the 0.05 um grid of the others
CLAMP = {"w": 0.42, "l": 4.0, "nf": 1}


@dataclass(frozen=True)
class Variable:
    name: str
    low: float
    high: float
    integer: bool = False
    about: str = ""


VARIABLES = (
    Variable("pair_current_ua", 5, 10, True, "current of each input device"),
    Variable("pair_w", 300.0, 1200.0, False, "width of each input device"),
    Variable("pair_l", 1.0, 4.0, False, "length of the input devices"),
    Variable("sink_finger_w", 1.5, 6.0, False, "finger width of the folding sinks, 1 uA a finger"),
    Variable("sink_l", 4.0, 20.0, False, "length of the folding sinks"),
    Variable("fold_res_l", 10.0, 40.0, False, "length of the resistor that sets the folding nodes"),
    Variable("stage2_current_ua", 2, 5, True, "current of each second-stage branch"),
    Variable("drive_w", 3.0, 20.0, False, "width of the second-stage NMOS, at 1 um"),
    # the kit's MIM generator draws at most 30 um a side
    Variable("miller_side", 15.0, 30.0, False, "side of each Miller capacitor"),
    Variable("cmpair_w", 10.0, 80.0, False, "width of the common-mode amplifier's pair, at 2 um"),
    Variable("trimcap_side", 30.0, 60.0, False, "side of the slow common-mode path's capacitor, four units"),
)


class SizingError(RuntimeError):
    """A sizing run that can't go on."""


def _grid(value, step=0.05):
    return round(round(value / step) * step, 4)


def _mos(device, width, length, fingers):
    finger = _grid(width / fingers)
    return {"device": device, "w": round(finger * fingers, 4), "l": _grid(length), "nf": int(fingers)}


def _passive(device, width, length):
    return {"device": device, "w": width, "l": _grid(length)}


def entries(values):
    """Design entries of the OTA and the bias for one set of sizing variables."""
    n, p = "nfet_01v8_lvt", "pfet_01v8_lvt"
    res, cap = "res_xhigh_po", "cap_mim_m3_1"
    pair_ua = int(values["pair_current_ua"])
    stage2_ua = int(values["stage2_current_ua"])
    unit_w, unit_l = PMOS_UNIT["w"], PMOS_UNIT["l"]
    sink_w = _grid(values["sink_finger_w"])
    pair_fingers = max(1, round(values["pair_w"] / FINGER_TARGET_UM))
    cmpair_fingers = max(1, math.ceil(values["cmpair_w"] / 20.0))
    ota = {
        "pair": _mos(p, values["pair_w"], values["pair_l"], pair_fingers),
        "tail": _mos(p, FIXED_TAIL_UA * unit_w, unit_l, FIXED_TAIL_UA),
        "steer": _mos(p, (2 * pair_ua - FIXED_TAIL_UA) * STEER_UNIT["w"], STEER_UNIT["l"],
                      2 * pair_ua - FIXED_TAIL_UA),
        "sink": _mos(n, (pair_ua + TOP_BRANCH_UA) * sink_w, values["sink_l"], pair_ua + TOP_BRANCH_UA),
        "casn": _mos(n, TOP_BRANCH_UA * NMOS_CASCODE["w"], NMOS_CASCODE["l"], TOP_BRANCH_UA),
        "casp": _mos(p, TOP_BRANCH_UA * PMOS_CASCODE["w"], PMOS_CASCODE["l"], TOP_BRANCH_UA),
        "load": _mos(p, TOP_BRANCH_UA * unit_w, unit_l, TOP_BRANCH_UA),
        "drive": _mos(n, values["drive_w"], 1.0, max(1, math.ceil(values["drive_w"] / 10.0))),
        "source": _mos(p, stage2_ua * unit_w, unit_l, stage2_ua),
        "miller": _passive(cap, _grid(values["miller_side"]), values["miller_side"]),
        "sense": _passive(res, 0.35, SENSE_RUNS * SENSE_UNIT_UM),
        "divide": _passive(res, 0.35, SENSE_UNIT_UM),
        # the sense capacitors' share of the network lies well above the resistors' 1/4, a lead that
        # the common-mode loop's margin needs at fast_hot
        "sensecap": _passive(cap, 12.0, 12.0),
        "dividecap": _passive(cap, 13.0, 13.0),
        "cmtail": _mos(p, unit_w, unit_l, 1),
        "cmpair": _mos(p, values["cmpair_w"], 2.0, cmpair_fingers),
        "cmload": _mos(n, 8.0, 4.0, 1),
        "cmmirror": _mos(n, 7.2, 4.0, 1),
        "cmcas": _mos(n, NMOS_CASCODE["w"], NMOS_CASCODE["l"], 1),
        "steerdiode": _mos(p, STEER_UNIT["w"], STEER_UNIT["l"], 1),
        # the slow path's amplifier runs at about 8 nA a side, so that a trim device that carries half
        # of xc keeps it well under the fast path; its pair and loads are large for their offset, which
        # the sense multiplies by 4 at the outputs
        "trimtail": _mos(p, 0.5, 8.0, 1),
        "trimpair": _mos(p, 16.0, 16.0, 1),
        "trimload": _mos(n, 4.0, 16.0, 1),
        "trimcap": _passive(cap, _grid(values["trimcap_side"] / 2), values["trimcap_side"] / 2),
        "trim": _mos(n, 17.0, 4.0, 2),
        "clampn": {"device": n, **CLAMP},
        "clampp": {"device": p, **CLAMP},
    }
    bias = {
        "ref": _mos(n, 4.0, 12.0, 1),
        "pdiode": _mos(p, unit_w, unit_l, 1),
        "pcasres": _passive(res, 0.35, 40.0),
        "pcasdiode": _mos(p, PMOS_CASCODE["w"], PMOS_CASCODE["l"], 1),
        "ncasdiode": _mos(n, FOLD_DIODE["w"], FOLD_DIODE["l"], 1),
        "ncasres": _passive(res, 0.35, values["fold_res_l"]),
        "sinkdiode": _mos(n, sink_w, values["sink_l"], 1),
        "reftop": _passive(res, 0.35, REFERENCE_RUNS * SENSE_UNIT_UM),
        "refbottom": _passive(res, 0.35, SENSE_UNIT_UM),
        "clampn": {"device": n, **CLAMP},
        "clampp": {"device": p, **CLAMP},
    }
    return {"ota": ota, "bias": bias, "pair_current_ua": pair_ua}


# design file

def _format(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, str):
        return f'"{value}"'
    if isinstance(value, int):
        return str(value)
    return repr(float(value))


def _section(name, table):
    lines = [f"[{name}]"] + [f"{key} = {_format(value)}" for key, value in table.items()]
    return "\n".join(lines) + "\n"


SIZED_SECTION = re.compile(r"^\[\[?(ota|bias|gain_resistors|output_filter|plan\.simulated|plan\.filter)[\].]")
FILTER_COMMENT = "# one side of the output filter, source end first"
BLOCK_SECTIONS = ("[gain_resistors", "[output_filter", "[[plan.filter")
BLOCK_COMMENTS = {"gain_resistors": "# R1 and R2 of each side; a snake resistor has segments runs of l\n",
                  "output_filter": "# output filter of each side; a snake resistor has segments runs of l, and w and l "
                                   "of a capacitor are one unit's\n"}


def render_design(base_text, sized, simulated, command, block=None):
    """The design file with its sized sections replaced and a first line naming the generator.

    block holds the gain_resistors and output_filter tables and the filter's sections where the
    block stage ran; without it, the base's are kept.
    """
    # comments and blank lines just above a header go with that header's section
    kept, pending = [], []
    skipping = False
    for line in base_text.splitlines(keepends=True):
        if line.startswith("["):
            skipping = bool(SIZED_SECTION.match(line)) and (
                block is not None or not line.startswith(BLOCK_SECTIONS))
            if not skipping:
                kept += pending
            pending = []
        if line.startswith("#") or not line.strip():
            pending.append(line)
        elif not skipping:
            kept += pending + [line]
            pending = []
    kept += pending
    if kept and kept[0].startswith(f"# generated by {GENERATOR}"):
        kept.pop(0)
    body = "".join(kept).rstrip("\n") + "\n"

    header = {"pair_bulk": "vdd", "pair_current_ua": int(sized["pair_current_ua"])}
    parts = [f"# generated by {command}\n", body, "\n", _section("ota", header)]
    for cell in ("ota", "bias"):
        for name, entry in sized[cell].items():
            parts += ["\n", _section(f"{cell}.{name}", entry)]
    if block is not None:
        for cell in ("gain_resistors", "output_filter"):
            parts += ["\n", BLOCK_COMMENTS[cell]]
            for index, (name, entry) in enumerate(block[cell].items()):
                parts += ["" if index == 0 else "\n", _section(f"{cell}.{name}", entry)]
        parts += [f"\n{FILTER_COMMENT}, simulated at typical; C holds the differential capacitors "
                  "and the load\n"]
        for resistance, capacitance in block["filter"]:
            parts += ["[[plan.filter]]\n", f"r_ohm = {resistance:.5g}\n", f"c_f = {capacitance:.5g}\n", "\n"]
    parts += ["\n# figures of the sized design that `titrello plan` takes in place of its assumptions\n",
              _section("plan.simulated", simulated)]
    return "".join(parts).replace("\n\n\n", "\n\n")


def write_design(path, text):
    """Writes beside the design file and renames, so that a failure leaves it as it was."""
    path = Path(path)
    partial = path.with_name(path.name + ".partial")
    partial.write_text(text)
    os.replace(partial, path)


# evaluation

PROBE = """
op
let gm_pair = @m.xota.xpair1.msky130_fd_pr__pfet_01v8_lvt[gm]
let gm_sink = @m.xota.xsink1.msky130_fd_pr__nfet_01v8_lvt[gm]
let gm_load = @m.xota.xload1.msky130_fd_pr__pfet_01v8_lvt[gm]
let vsg_pair = v(xota.tail) - v(otainp)
let v_fold = v(xota.fp)
let pair_headroom = v(xota.tail) - v(xota.fp) - abs(@m.xota.xpair1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let steer_headroom = v(vdd) - v(xota.tail) - abs(@m.xota.xsteer.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let sink_headroom = v(xota.fp) - abs(@m.xota.xsink1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let v_sd_tail = abs(@m.xota.xsteer.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let trim_share = @m.xota.xtrim.msky130_fd_pr__nfet_01v8_lvt[id]/(@m.xota.xtrim.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xota.xcmmirror.msky130_fd_pr__nfet_01v8_lvt[id])
echo "gm_pair = $&gm_pair"
echo "gm_sink = $&gm_sink"
echo "gm_load = $&gm_load"
echo "vsg_pair = $&vsg_pair"
echo "v_fold = $&v_fold"
echo "pair_headroom = $&pair_headroom"
echo "steer_headroom = $&steer_headroom"
echo "sink_headroom = $&sink_headroom"
echo "v_sd_tail = $&v_sd_tail"
echo "trim_share = $&trim_share"
"""


def bench_body(bench=None):
    """The OTA bench deck without its title and .end, with the sizer's operating-point probe added.

    The block stage runs this; the search runs the deck unchanged and the probe apart (run_corner).
    """
    bench = signoff_bench().deck if bench is None else Path(bench)
    _, body = _deck_parts(bench)
    if ".endc" not in body:
        raise SizingError(f"{bench}: no .control block to add the probe to")
    head, _, tail = body.rpartition(".endc")
    return head + PROBE + ".endc" + tail


# the bench as signoff runs it

DECK_RUNNER = "build/venv/bin/python -m titrello.deck"
DECK_COMMAND = re.compile(rf"^{re.escape(DECK_RUNNER)} (\S+) && (\S.*)$")
INSTANCE = re.compile(r"^x\S*\s", re.IGNORECASE)
CONTROL = re.compile(r"^[ \t]*\.control\b", re.IGNORECASE | re.MULTILINE)
OWN_COPIES = re.compile(r"^[ \t]*\.(include|lib)\b", re.IGNORECASE | re.MULTILINE)


@dataclass(frozen=True)
class Bench:
    """One [[bench]] of the sign-off configuration, with the layout and schematic that it names for each cell."""
    name: str
    deck: Path
    post: str
    layouts: dict
    schematics: dict

    def cells(self):
        """The design's cells that the deck instantiates, in the netlist's order."""
        lines = []
        for line in _deck_parts(self.deck)[1].splitlines():
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
        used = set()
        for line in lines:
            words = [word for word in line.split()[1:] if "=" not in word]
            if INSTANCE.match(line) and words:
                used.add(words[-1].lower())
        return tuple(cell for cell in netlist.CELLS if cell in used)

    def drawn(self):
        """Cells of the deck that signoff takes from their extraction; the sized cells never are."""
        return tuple(cell for cell in self.cells() if self.layouts.get(cell) and cell not in SIZED_CELLS)


def _deck_parts(deck):
    """The title line of a deck and the text after it, up to its .end."""
    try:
        text = Path(deck).read_text()
    except OSError as error:
        raise SizingError(f"{deck}: can't be read ({error.strerror or error})") from error
    title, _, body = text.partition("\n")
    end = re.search(r"^[ \t]*\.end[ \t]*$", body, re.IGNORECASE | re.MULTILINE)
    if not end:
        raise SizingError(f"{deck}: no .end line")
    body = body[:end.start()]
    # titrello.deck reads a deck's own includes in place, and this path leaves them to ngspice
    if OWN_COPIES.search(body):
        raise SizingError(f"{deck}: holds .include or .lib lines, which titrello size would leave to ngspice")
    return title, body


def _config_tables(path, seen=()):
    """The configuration and the files that it includes, outermost first."""
    path = Path(path)
    if path.resolve() in seen:
        raise SizingError(f"{path}: includes itself")
    document = read_toml(SizingError, path)
    included = document.get("include", [])
    included = [included] if isinstance(included, str) else included
    if not isinstance(included, list) or not all(isinstance(name, str) for name in included):
        raise SizingError(f"{path}: include is {document.get('include')!r}, not a path or a list of paths")
    documents = [document]
    for name in included:
        documents += _config_tables(ROOT / name, (*seen, path.resolve()))
    return documents


def signoff_bench(config_path=CONFIG, name=BENCH_NAME):
    """The deck, post script and cell layouts that signoff uses for one bench."""
    config_path = Path(config_path)
    documents = _config_tables(config_path)
    if any("spice" in document for document in documents):
        raise SizingError(f"{config_path}: [spice] changes every signoff run, and titrello size does not apply it")
    benches = [entry for document in documents for entry in document.get("bench", [])
               if isinstance(entry, dict) and entry.get("name") == name]
    if len(benches) != 1:
        raise SizingError(f"{config_path}: {len(benches)} [[bench]] entries are named {name!r}, not one")
    entry = benches[0]
    command = DECK_COMMAND.match(entry.get("command", "")) if isinstance(entry.get("command"), str) else None
    if not command:
        raise SizingError(f"{config_path}: bench {name!r} has no command of the form "
                          f"'{DECK_RUNNER} DECK && POST', which titrello size runs as signoff does")
    cells = entry.get("cell")
    if not isinstance(cells, list) or not cells or not all(isinstance(cell, str) for cell in cells):
        raise SizingError(f"{config_path}: bench {name!r} lists no cell, so signoff gives its command no netlist")

    library = {}
    for document in documents:
        library.update(document.get("library", {}))
    views = {"layout": {}, "schematic": {}}
    for document in documents:
        for cell in document.get("cell", []):
            if not isinstance(cell, dict) or not isinstance(cell.get("name"), str):
                continue
            for view, paths in views.items():
                value = cell.get(view, library.get(view, ""))
                paths[cell["name"]] = value.replace("{cell}", cell["name"]) if isinstance(value, str) else ""
    bench = Bench(name, ROOT / command.group(1), command.group(2), views["layout"], views["schematic"])
    missing = [cell for cell in bench.cells() if cell not in bench.layouts]
    if missing:
        raise SizingError(f"{config_path}: the cells {', '.join(missing)} of bench {name!r} have no [[cell]]")
    unlisted = sorted(set(bench.cells()) ^ {cell.lower() for cell in cells})
    if unlisted:
        raise SizingError(f"{config_path}: bench {name!r} lists other cells than its deck instantiates: "
                          f"{', '.join(unlisted)}")
    return bench


def extract(bench, design, design_path, config_path, workers, folder):
    """The netlist of each drawn cell of the bench, from signoff extract, as signoff's own runs take it.

    signoff extract matches the layout to the schematic that the configuration names, so every drawn
    cell of the design must render to exactly that file.
    """
    drawn = bench.drawn()
    if not drawn:
        return {}
    checked = netlist.check_design(design, design_path)
    for cell in drawn:
        built = ROOT / bench.schematics.get(cell, "")
        if not built.is_file() or built.read_text() != netlist.render_cell(cell, checked[cell], ROOT / "cells"):
            raise SizingError(f"{design_path}: {cell} is drawn, and {built} is not its schematic; run make first")

    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    command = ["signoff", "extract", str(config_path), *drawn, "--out", str(folder / "signoff"), "--to", str(folder),
               "-j", str(max(1, workers))]
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=EXTRACT_TIMEOUT_S)
    except FileNotFoundError as error:
        raise SizingError("signoff is not on PATH, so the drawn cells can't be extracted") from error
    except subprocess.TimeoutExpired as error:
        raise SizingError(f"{' '.join(command)}: no result within {EXTRACT_TIMEOUT_S} s") from error
    (folder / "extract.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SizingError(f"{' '.join(command)} exited with {result.returncode}; see {folder / 'extract.log'}")
    paths = {cell: folder / f"{cell}.spice" for cell in drawn}
    for cell, path in paths.items():
        if not path.is_file() or f".subckt {cell} " not in path.read_text().lower():
            raise SizingError(f"{' '.join(command)} wrote no subcircuit {cell} in {path}")
    return paths


def cell_netlists(bench, design, extracted, folder):
    """The netlist of each cell of the bench: the extraction where it is drawn, else the design's schematic."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    checked = netlist.check_design(design, folder / "design")
    drawn = bench.drawn()
    paths = []
    for cell in bench.cells():
        if cell in drawn:
            if cell not in extracted:
                raise SizingError(f"{cell} is drawn, and no extraction of it was given")
            paths.append(Path(extracted[cell]))
            continue
        path = folder / f"{cell}.spice"
        path.write_text(netlist.render_cell(cell, checked[cell], ROOT / "cells"))
        paths.append(path)
    return paths


def bench_deck(bench, corner, netlists):
    """The title and text of the bench's deck at one corner, the deck itself unchanged."""
    title, body = _deck_parts(bench.deck)
    return title, ngspice.header(corner, netlists) + body


def probe_deck(bench, corner, netlists):
    """The bench's circuit with the sizer's operating-point probe as its only analysis."""
    title, body = _deck_parts(bench.deck)
    control = CONTROL.search(body)
    if not control:
        raise SizingError(f"{bench.deck}: no .control block")
    return title, ngspice.header(corner, netlists) + body[:control.start()] + ".control" + PROBE + ".endc\n"


class PostRefused(SizingError):
    """The post script found no figure in a run, as it does for a candidate whose loop never crosses unity."""


def post_figures(bench, corner, folder):
    """What the bench's post script prints for one run folder, started as signoff starts it."""
    environment = {**os.environ, "SIGNOFF_DIR": str(Path(folder).resolve()), "SIGNOFF_CORNER": corner.name,
                   "SIGNOFF_PROCESS": corner.process, "SIGNOFF_VDD": str(corner.vdd), "SIGNOFF_TEMP": str(corner.temp)}
    command = ["bash", "-e", "-o", "pipefail", "-c", bench.post]
    try:
        result = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True,
                                timeout=POST_TIMEOUT_S)
    except subprocess.TimeoutExpired as error:
        raise SizingError(f"{folder}: {bench.post} gave no result within {POST_TIMEOUT_S} s") from error
    (Path(folder) / "post.log").write_text(result.stdout + result.stderr)
    # the post script exits with 1 where a run holds no figure and with 2 where it was called wrongly
    if result.returncode == 1:
        lines = result.stderr.strip().splitlines()
        raise PostRefused(f"{folder}: {lines[-1] if lines else 'the post script exited with 1'}")
    if result.returncode != 0:
        raise SizingError(f"{folder}: {bench.post} exited with {result.returncode}: {result.stderr.strip()}")
    try:
        figures = ngspice.parse_figures(result.stdout, f"{folder}/post.log")
    except ngspice.SimulationError as error:
        raise SizingError(str(error)) from error
    if not figures:
        raise SizingError(f"{folder}: {bench.post} printed no figure")
    return figures


def _single(figures, source, into):
    for name, values in figures.items():
        if len(values) != 1:
            raise SizingError(f"{source}: {name} is printed {len(values)} times, not once")
        if name in into:
            raise SizingError(f"{source}: {name} is printed by two steps of the run")
        into[name] = values[0]
    return into


def run_corner(bench, corner, netlists, folder):
    """Every figure of one corner: the deck and the post script as signoff runs them, then the probe.

    Raises ngspice.SimulationError where ngspice fails and PostRefused where the post script finds no figure.
    """
    folder = Path(folder)
    title, deck = bench_deck(bench, corner, netlists)
    printed = ngspice.run(deck, folder, title=title)
    figures = _single(printed, folder / "run.sp", {})
    _single(post_figures(bench, corner, folder), folder / "post.log", figures)
    title, deck = probe_deck(bench, corner, netlists)
    probe = folder.with_name(f"{folder.name}_probe")
    return _single(ngspice.run(deck, probe, title=title), probe / "run.sp", figures)


@dataclass
class Evaluation:
    values: dict
    figures: dict
    offset_sigma_mv: float
    checks: list
    cost: float
    problems: tuple = ()

    @property
    def feasible(self):
        return all(check.met for check in self.checks)


@dataclass(frozen=True)
class Check:
    name: str
    value: float
    limit: float
    sense: str
    corner: str

    @property
    def met(self):
        return self.value >= self.limit if self.sense == "min" else self.value <= self.limit

    @property
    def violation(self):
        scale = max(abs(self.limit), 1e-9)
        excess = self.limit - self.value if self.sense == "min" else self.value - self.limit
        return max(0.0, excess / scale)


def worst(per_corner, name, sense):
    """The corner and value that are worst for a lower (min) or upper (max) bound."""
    values = {corner: figures[name] for corner, figures in per_corner.items()}
    for corner, value in values.items():
        if value is None or not math.isfinite(value):
            raise SizingError(f"{name} at {corner} is {value}")
    pick = min if sense == "min" else max
    corner = pick(values, key=lambda key: (values[key], key))
    return corner, values[corner]


def alpha_of(figures, f_ck):
    """Single-pole gain loss from the simulated closed-loop bandwidth of one run."""
    return theory.alpha_single_pole(f_ck, figures["closed_loop_bandwidth_khz"] * 1e3)


def spread_db(alphas):
    return 20 * math.log10(max(alphas) / min(alphas))


def guarded(row, sense):
    """The row's limit on one side, moved inward by the row's guard."""
    if row.name not in GUARDS:
        raise SizingError(f"the row {row.name} has no guard in titrello size")
    limit = row.min if sense == "min" else row.max
    if limit is None:
        raise SizingError(f"the row {row.name} has no {sense}")
    return limit + GUARDS[row.name] if sense == "min" else limit - GUARDS[row.name]


def checks(per_corner, offset_sigma_mv, rows, f_ck, signal_v, common_mode_v):
    """Every constraint at its worst corner: the OTA's rows within their guards and the sizer's own bounds.

    offset_sigma_mv is the raised estimate of offset_estimate. The pair and tail headrooms are simulated
    at the bench's common mode and moved by the distance to each end of common_mode_v. With the bulk at
    VDD, V_SG rises as the common mode falls, so the shift is slightly pessimistic at both ends.
    """
    unknown = sorted(set(GUARDS) - {row.name for row in rows})
    if unknown:
        raise SizingError(f"titrello size guards {', '.join(unknown)}, which the configuration does not hold")
    found = []
    for row in rows:
        figure = row.figure.split(".", 1)[1]
        if row.samples:
            found.append(Check(row.name, offset_sigma_mv, guarded(row, "max"), "max", "estimate"))
            continue
        for sense, limit in (("min", row.min), ("max", row.max)):
            if limit is None:
                continue
            limit = guarded(row, sense)
            if figure == "output_swing_v":
                limit = max(limit, max(required_swing(figures, f_ck, signal_v, offset_sigma_mv)
                                       for figures in per_corner.values()) + GUARDS[row.name])
            corner, value = worst(per_corner, figure, sense)
            found.append(Check(row.name, value, limit, sense, corner))

    spread = spread_db([alpha_of(figures, f_ck) for figures in per_corner.values()])
    found.append(Check("alpha_spread_db", spread, ALPHA_SPREAD_DB, "max", "all"))
    corner, value = worst({name: {"cm": abs(figures["output_cm_error_mv"])} for name, figures in per_corner.items()},
                          "cm", "max")
    found.append(Check("output_cm_error_mv", value, CM_ERROR_MV, "max", corner))
    for sense, limit in zip(("min", "max"), TRIM_SHARE):
        corner, value = worst(per_corner, "trim_share", sense)
        found.append(Check(f"trim_share_{sense}", value, limit, sense, corner))
    low, high = common_mode_v
    if low > BENCH_COMMON_MODE_V or high < BENCH_COMMON_MODE_V:
        raise SizingError(f"the common-mode range {low:g} to {high:g} V does not hold the bench's "
                          f"{BENCH_COMMON_MODE_V:g} V")
    for headroom, shift, label in (("pair_headroom", BENCH_COMMON_MODE_V - low, f"pair_headroom_at_{low:g}v"),
                                   ("steer_headroom", high - BENCH_COMMON_MODE_V, f"tail_headroom_at_{high:g}v"),
                                   ("sink_headroom", 0.0, "sink_headroom")):
        corner, value = worst(per_corner, headroom, "min")
        found.append(Check(label, value - shift, 0.0, "min", corner))
    return found


def required_swing(figures, f_ck, signal_v, offset_sigma_mv):
    return theory.required_output_swing(signal_v, alpha_of(figures, f_ck), figures["noise_gain"],
                                        offset_sigma_mv * 1e-3)


def cost_of(per_corner, found):
    _, supply = worst(per_corner, "supply_current_ua", "max")
    return supply + PENALTY * sum(check.violation for check in found)


def offset_estimate(per_corner, sized):
    """Offset sigma of the pair, sinks and loads from the device tables, raised by OFFSET_ESTIMATE_LOW_BY."""
    from titrello import devices

    figures = per_corner["typical"] if "typical" in per_corner else next(iter(per_corner.values()))
    ota = sized["ota"]
    parts = [
        ("pfet_01v8_lvt", ota["pair"]["w"], ota["pair"]["l"], 1.0),
        ("nfet_01v8_lvt", ota["sink"]["w"], ota["sink"]["l"], figures["gm_sink"] / figures["gm_pair"]),
        ("pfet_01v8_lvt", ota["load"]["w"], ota["load"]["l"], figures["gm_load"] / figures["gm_pair"]),
    ]
    return devices.offset_sigma_mv(parts) * OFFSET_ESTIMATE_LOW_BY


# numerical failures of a candidate's own circuit; any other error of a run stops the search
CANDIDATE_FAILURE = re.compile(r"out of range for|timestep too small|no convergence|singular matrix|past a supply",
                               re.IGNORECASE)


def candidate_failure(message):
    """True where a run failed on the candidate's numerics, so the candidate is infeasible."""
    return bool(CANDIDATE_FAILURE.search(message))


class Runner:
    """Runs the bench of one candidate at every corner, one folder and one ngspice thread a run."""

    def __init__(self, specification, rows, workdir, pool, base_design, f_ck, signal_v, common_mode_v, bench,
                 extracted):
        self.spec = specification
        self.rows = rows
        self.workdir = Path(workdir)
        self.pool = pool
        self.base = read_toml(SizingError, base_design)
        self.bench = bench
        self.extracted = extracted
        self.f_ck = f_ck
        self.signal_v = signal_v
        self.common_mode_v = common_mode_v
        self.count = 0

    def _netlists(self, folder, sized):
        return cell_netlists(self.bench, candidate_design(self.base, sized), self.extracted, folder)

    def _corner(self, job):
        folder, netlists, corner = job
        try:
            return corner.name, run_corner(self.bench, corner, netlists, folder / corner.name), None
        except ngspice.SimulationError as error:
            if not candidate_failure(str(error)):
                raise
            return corner.name, None, str(error)
        except PostRefused as error:
            # a candidate whose loop never crosses unity has no margin; it is infeasible, not a tool failure
            return corner.name, None, str(error)

    def evaluate_many(self, population):
        jobs, folders = [], []
        for values in population:
            self.count += 1
            folder = self.workdir / f"candidate{self.count:05d}"
            if folder.exists():
                shutil.rmtree(folder)
            folder.mkdir(parents=True)
            sized = entries(values)
            netlists = self._netlists(folder, sized)
            folders.append((folder, sized, values))
            jobs += [(folder, netlists, corner) for corner in self.spec.corners]

        results = list(self.pool.map(self._corner, jobs))
        evaluations = []
        for index, (folder, sized, values) in enumerate(folders):
            per_corner, problems = {}, []
            for name, figures, problem in results[index * len(self.spec.corners):(index + 1) * len(self.spec.corners)]:
                per_corner[name] = figures
                if problem:
                    problems.append(f"{name}: {problem}")
            if problems:
                evaluations.append(Evaluation(values, per_corner, math.nan, [], PENALTY * 100 + len(problems),
                                              tuple(problems)))
                continue
            sigma = offset_estimate(per_corner, sized)
            found = checks(per_corner, sigma, self.rows, self.f_ck, self.signal_v, self.common_mode_v)
            evaluations.append(Evaluation(values, per_corner, sigma, found, cost_of(per_corner, found)))
        return evaluations


def candidate_design(base, sized):
    """The base design with the candidate's OTA and bias."""
    design = dict(base)
    design["ota"] = {"pair_bulk": "vdd", **sized["ota"]}
    design["bias"] = sized["bias"]
    return design


def design_numbers(design_path):
    """f_ck, the signal peak and the input common-mode range of the design file."""
    design = read_toml(SizingError, design_path)
    try:
        f_ck = float(design["clock"]["f_ck_hz"])
        signal_v = float(design["plan"]["signal_v"])
        common_mode_v = tuple(float(value) for value in design["plan"]["common_mode_v"])
        if len(common_mode_v) != 2:
            raise ValueError
    except (KeyError, TypeError, ValueError) as error:
        raise SizingError(f"{design_path}: clock.f_ck_hz, plan.signal_v or plan.common_mode_v is missing "
                          f"or not a number") from error
    return f_ck, signal_v, common_mode_v


def crossing_corners(specification):
    """The three corners and the two crossings of process and passives that move B the most."""
    slow, fast = specification.corner("slow_cold"), specification.corner("fast_hot")
    return (*specification.corners,
            spec.Corner("ss_low_passives", "ss", slow.vdd, slow.temp, "low", "low"),
            spec.Corner("ff_high_passives", "ff", fast.vdd, fast.temp, "high", "high"))


def crossings(design_path, limits_path, workers, workdir, out=sys.stdout, config_path=CONFIG):
    """B and alpha of the design's OTA at the corners and the crossings, and the spread of alpha."""
    specification = spec.load_spec(limits_path)
    f_ck, _, _ = design_numbers(design_path)
    folder = Path(workdir)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    design = read_toml(SizingError, design_path)
    bench = signoff_bench(config_path)
    extracted = extract(bench, design, design_path, config_path, workers, folder / "extracted")
    netlists = cell_netlists(bench, design, extracted, folder / "netlist")
    corners = crossing_corners(specification)

    def one(corner):
        return corner.name, run_corner(bench, corner, netlists, folder / corner.name)

    with ThreadPoolExecutor(max_workers=workers) as pool:
        results = dict(pool.map(one, corners))
    alphas = {}
    for name, figures in results.items():
        alphas[name] = alpha_of(figures, f_ck)
        print(f"{name:18s} B {figures['closed_loop_bandwidth_khz']:7.1f} kHz  alpha {alphas[name]:.4f}  "
              f"loop margin {figures['loop_phase_margin_deg']:5.1f} deg  CMFB margin "
              f"{figures['cmfb_phase_margin_deg']:5.1f} deg", file=out)
    corner_names = [corner.name for corner in specification.corners]
    for label, names in (("corners", corner_names), ("corners and crossings", list(alphas))):
        print(f"spread of alpha over the {label}: {spread_db([alphas[name] for name in names]):.3f} dB", file=out)
    return results


def vector_to_values(vector):
    values = {}
    for variable, value in zip(VARIABLES, vector):
        values[variable.name] = int(round(value)) if variable.integer else float(value)
    return values


def values_to_vector(values):
    return np.array([float(values[variable.name]) for variable in VARIABLES])


def starting_point(corner):
    """A first candidate from the gm/Id tables: the pair for its share of the offset, the Miller
    capacitor for a bandwidth of 150 kHz with the loop's feedback factor, the sinks near a gm/Id of 10."""
    from titrello import devices

    pair_ua, pair_l = 8, 2.5
    coefficient = devices.mismatch_coefficient("pfet_01v8_lvt")
    pair_w = min(max((coefficient / 0.4)**2 / pair_l, VARIABLES[1].low), VARIABLES[1].high)
    gm = devices.transconductance("pfet_01v8_lvt", corner, pair_l, pair_w, pair_ua * 1e-6, 0.4, 0.3)
    feedback = 1 / 97.0
    miller_f = gm * feedback / (2 * math.pi * 150e3)
    side = min(max(math.sqrt(miller_f / 2.0e-15), VARIABLES[8].low), VARIABLES[8].high)

    sink_l, sink_ua = 10.0, pair_ua + TOP_BRANCH_UA
    finger = VARIABLES[3].low
    while finger < VARIABLES[3].high:
        ratio = devices.transconductance("nfet_01v8_lvt", corner, sink_l, finger * sink_ua, sink_ua * 1e-6,
                                         0.28, 0.0) / (sink_ua * 1e-6)
        if ratio >= 10.0:
            break
        finger += 0.25
    return {"pair_current_ua": pair_ua, "pair_w": pair_w, "pair_l": pair_l, "sink_finger_w": finger,
            "sink_l": sink_l, "fold_res_l": 20.0, "stage2_current_ua": 3, "drive_w": 10.0, "miller_side": side,
            "cmpair_w": 40.0, "trimcap_side": 60.0}


def initial_population(size, seed, first):
    """first, then a seeded Latin hypercube over the bounds."""
    generator = np.random.default_rng(seed)
    rows = [values_to_vector(first)]
    count = size - 1
    columns = []
    for variable in VARIABLES:
        cells = (generator.permutation(count) + generator.random(count)) / count
        columns.append(variable.low + cells * (variable.high - variable.low))
    rows += list(np.array(columns).T)
    population = np.array(rows)
    for column, variable in enumerate(VARIABLES):
        population[:, column] = np.clip(population[:, column], variable.low, variable.high)
        if variable.integer:
            population[:, column] = np.round(population[:, column])
    return population


def simulated_figures(per_corner, offset_sigma_mv, f_ck):
    """[plan.simulated] from the OTA bench's figures at every corner and the raised offset estimate."""
    simulated = {}
    for corner, figures in per_corner.items():
        simulated[f"bandwidth_hz_{corner}"] = round(figures["closed_loop_bandwidth_khz"] * 1e3, 1)
        simulated[f"alpha_{corner}"] = round(alpha_of(figures, f_ck), 5)
        simulated[f"ota_noise_nv_{corner}"] = round(figures["input_noise_nv"], 2)
        simulated[f"v_sg_{corner}"] = round(figures["vsg_pair"], 4)
        simulated[f"v_fold_{corner}"] = round(figures["v_fold"], 4)
        simulated[f"v_sd_tail_{corner}"] = round(figures["v_sd_tail"], 4)
    simulated["ota_offset_sigma_mv"] = round(offset_sigma_mv, 4)
    return simulated


def describe(evaluation):
    lines = []
    for check in evaluation.checks:
        bound = ">=" if check.sense == "min" else "<="
        lines.append(f"  {check.name:26s} {check.value:10.4g} {bound} {check.limit:<8.4g} {check.corner:10s} "
                     f"{'met' if check.met else 'MISSED'}")
    return "\n".join(lines)


def size(design_path, limits_path, config_path, seed, evaluations, population, workers, workdir, command,
         out=sys.stdout):
    """Runs the search and rewrites the design file; returns the best evaluation."""
    specification = spec.load_spec(limits_path)
    rows = spec.own_rows(config_path, prefix="ota_")
    f_ck, signal_v, common_mode_v = design_numbers(design_path)
    if population < 5 or evaluations % population:
        raise SizingError(f"evaluations ({evaluations}) must be a multiple of a population of at least 5 ({population})")
    generations = evaluations // population

    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    first = starting_point(specification.corner("typical") if any(
        corner.name == "typical" for corner in specification.corners) else specification.corners[0])
    start = initial_population(population, seed, first)

    from scipy.optimize import differential_evolution

    bench = signoff_bench(config_path)
    extracted = extract(bench, read_toml(SizingError, design_path), design_path, config_path, workers,
                        workdir / "extracted")
    with ThreadPoolExecutor(max_workers=workers) as pool:
        runner = Runner(specification, rows, workdir, pool, design_path, f_ck, signal_v, common_mode_v, bench,
                        extracted)
        seen = []

        def batch(function, vectors):
            results = runner.evaluate_many([vector_to_values(vector) for vector in vectors])
            seen.extend(results)
            best = min(seen, key=lambda result: result.cost)
            print(f"generation {runner.count // population}/{generations}: {runner.count} evaluations, best cost "
                  f"{best.cost:.4g}, {'feasible' if best.feasible else 'infeasible'}", file=out, flush=True)
            return [result.cost for result in results]

        def objective(vector):
            raise SizingError("the objective runs only in batches")

        differential_evolution(objective, [(variable.low, variable.high) for variable in VARIABLES],
                               init=start, maxiter=generations - 1, popsize=1, seed=seed, polish=False,
                               updating="deferred", workers=lambda function, vectors: batch(function, vectors),
                               integrality=[variable.integer for variable in VARIABLES], tol=0, atol=0,
                               mutation=(0.5, 1.0), recombination=0.7)

    if runner.count != evaluations:
        raise SizingError(f"the search ran {runner.count} evaluations where {evaluations} were asked for")
    best = min(seen, key=lambda result: result.cost)
    if not best.checks:
        raise SizingError("no candidate of the search could be measured at every corner")

    unmeasured = [result for result in seen if result.problems]
    if unmeasured:
        print(f"{len(unmeasured)} of {len(seen)} candidates failed to simulate at a corner and count as "
              f"infeasible; the first: {unmeasured[0].problems[0]}", file=out)
    print("best candidate:", file=out)
    for variable in VARIABLES:
        print(f"  {variable.name:26s} {best.values[variable.name]:10.4g}", file=out)
    print(describe(best), file=out)
    for corner, figures in best.figures.items():
        print(f"  alpha at {corner}: {alpha_of(figures, f_ck):.4f} from B = "
              f"{figures['closed_loop_bandwidth_khz']:.1f} kHz", file=out)

    sized = entries(best.values)
    finish(design_path, specification, sized, best.offset_sigma_mv, f_ck, workers, workdir, command, out)
    return best


def finish(design_path, specification, sized, offset_sigma_mv, f_ck, workers, workdir, command, out=sys.stdout):
    """Centres R2 and sizes the filter around the sized OTA, then rewrites the design file."""
    from titrello import block

    design = read_toml(SizingError, design_path)
    design["ota"] = {"pair_bulk": "vdd", **sized["ota"]}
    design["bias"] = sized["bias"]
    with ThreadPoolExecutor(max_workers=workers) as pool:
        chosen, figures, choice, thd = block.size(design, specification, bench_body(), offset_sigma_mv, f_ck, pool,
                                                  Path(workdir) / "block", out)
    simulated = simulated_figures(figures, offset_sigma_mv, f_ck)
    simulated["thd_offset_slow_cold_db"] = round(thd["thd_db"], 2)
    for corner, bandwidth in choice.bandwidths.items():
        simulated[f"filter_bandwidth_hz_{corner}"] = round(bandwidth, 1)
    blocks = {"gain_resistors": chosen["gain_resistors"], "output_filter": chosen["output_filter"],
              "filter": choice.typical_sections}
    text = render_design(Path(design_path).read_text(), sized, simulated, command, blocks)
    write_design(design_path, text)


def size_block(design_path, limits_path, workers, workdir, command, out=sys.stdout):
    """R2 and the filter around the design file's own OTA."""
    specification = spec.load_spec(limits_path)
    f_ck, _, _ = design_numbers(design_path)
    design = read_toml(SizingError, design_path)
    try:
        sized = {"ota": {name: entry for name, entry in design["ota"].items() if isinstance(entry, dict)},
                 "bias": design["bias"], "pair_current_ua": int(design["ota"]["pair_current_ua"])}
        sigma = float(design["plan"]["simulated"]["ota_offset_sigma_mv"])
    except (KeyError, TypeError, ValueError) as error:
        raise SizingError(f"{design_path}: the OTA, the bias or plan.simulated.ota_offset_sigma_mv is missing") from error
    finish(design_path, specification, sized, sigma, f_ck, workers, workdir, command, out)
