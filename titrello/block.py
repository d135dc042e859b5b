"""Sizing of the feedback resistors and the output filter around the sized OTA."""

import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from titrello import blockbench, netlist, ngspice, otabench, plan, theory

ROOT = Path(__file__).resolve().parent.parent
SWITCH_BENCH = ROOT / "benches" / "chopper_switch.sp"
DISTORTION_BENCH = ROOT / "benches" / "distortion.sp"

SOURCE_OHM = 1e3
LOAD_F = 2e-12
TARGET_GAIN = 100.0

# the transfer bench reads the bandwidth from a rise time and the ladder leaves out the gate's
# swing, so the filter is held this far above the row. Two poles that hold 440 Hz at slow_cold, where
# R and C are high and the resistor body 18 % up, leave at most 23.3 dB at f_ck at fast_hot, where
# they are low and the body 20 % down. No row reads the ripple, which every bench averages over
# whole clock periods or, at 10 kHz, leaves out of its harmonics
BANDWIDTH_MARGIN = 1.1
RIPPLE_ATTENUATION_DB = 23.0

# THD of the +3-sigma case is held this far under the row. The seeds of thd_mismatch spread around
# it, and with a settled record the worst of ten lay 4.2 dB above the case, so the target is the
# -75 dB that output gates three times wider reach with the 14-run filter
THD_GUARD_DB = 15.0
OFFSET_SIGMAS = 3.0

# filter choices: segments of each resistor, and differential units of each section per orientation
FILTER_SEGMENTS = (8, 10, 12, 14, 16)
FIRST_UNITS = range(1, 41)
SECOND_UNITS = range(1, 16)

# resistors are drawn at this pitch across their width, capacitors at their own area
RESISTOR_PITCH_UM = 1.5
SLOPE_STEP_UM = 10.0

# R2 and the filter resistors are each one snake. A node between two segments of a chain is held
# only by their bodies, and Newton put such nodes of R2 at several kV at clock edges, where the
# body's resistance turns negative; the voltage-dependent body of every instance also takes most
# of a transient's time, and a block transient with a 14-segment filter ran 2.1 times slower
SNAKE = True


class BlockError(RuntimeError):
    """A block sizing step that can't go on."""


def _instance(entry, name, nets, length=None):
    width = netlist._format(entry["w"])
    length = netlist._format(entry["l"] if length is None else length)
    return f"{name} {nets} {netlist.KIT_PREFIX}{entry['device']} w={width} l={length}"


def unit_deck(design):
    """Resistance of each resistor segment and capacitance of each capacitor unit at one corner."""
    gain, output = design["gain_resistors"], design["output_filter"]
    r2 = gain["r2"]
    lines = [
        "vr1 a1 0 0.1", _instance(gain["r1"], "xr1", "a1 0 0"),
        "vr2 a2 0 0.1", _instance(r2, "xr2", "a2 0 0"),
        "vr2long a3 0 0.1", _instance(r2, "xr2long", "a3 0 0", r2["l"] + SLOPE_STEP_UM),
        "vrf a4 0 0.1", _instance(output["r1"], "xrf", "a4 0 0"),
        "vrflong a5 0 0.1", _instance(output["r1"], "xrflong", "a5 0 0", output["r1"]["l"] + SLOPE_STEP_UM),
    ]
    for index, name in enumerate(("c1", "c1d", "c2", "c2d")):
        lines += [f"vc{name} k{index} 0 dc 0 ac 1", _instance(output[name], f"xc{name}", f"k{index} 0")]
    lines += [".control", "op"]
    for name, source in (("r1_ohm", "vr1"), ("r2_ohm", "vr2"), ("r2_long_ohm", "vr2long"), ("filter_ohm", "vrf"),
                         ("filter_long_ohm", "vrflong")):
        lines += [f"let {name} = 0.1/abs(i({source}))", f'echo "{name} = $&{name}"']
    lines += ["ac lin 1 1k 1k"]
    for name in ("c1", "c1d", "c2", "c2d"):
        lines += [f"let {name}_f = abs(imag(i(vc{name})))/(2*pi*1k)", f'echo "{name}_f = $&{name}_f"']
    lines += [".endc"]
    return "\n".join(lines) + "\n"


@dataclass(frozen=True)
class CornerParts:
    """What the gain and the filter depend on at one corner."""
    name: str
    r1: float
    r2_intercept: float
    r2_slope: float
    switch: float
    gate: float
    alpha: float
    loop_gain: float
    filter_intercept: float
    filter_slope: float
    filter_run: float
    units: dict

    def filter_resistance(self, segments, snake=SNAKE):
        """One filter resistor of segments runs."""
        return resistance(self.filter_intercept, self.filter_slope, segments, self.filter_run, snake)


def resistance(intercept, slope, segments, length, snake=SNAKE):
    """A resistor of segments runs of length, from one device's intercept and slope: one snake device,
    or a chain of whole segments."""
    if snake:
        return intercept + slope * segments * length
    return segments * (intercept + slope * length)


def corner_parts(corner, design, netlists, ota_figures, f_ck, folder):
    """Simulated resistances, capacitances and switch resistance of one corner, with the OTA's alpha and T."""
    values = {name: items[-1] for name, items in
              ngspice.run(ngspice.header(corner, netlists) + unit_deck(design), folder / "units").items()}
    switch = ngspice.run(ngspice.header(corner, netlists) + plan.deck_body(SWITCH_BENCH), folder / "switch")
    r2, run = design["gain_resistors"]["r2"], design["output_filter"]["r1"]["l"]
    slope = (values["r2_long_ohm"] - values["r2_ohm"]) / SLOPE_STEP_UM
    filter_slope = (values["filter_long_ohm"] - values["filter_ohm"]) / SLOPE_STEP_UM
    return CornerParts(
        name=corner.name, r1=values["r1_ohm"],
        r2_intercept=values["r2_ohm"] - slope * r2["l"], r2_slope=slope,
        switch=sum(switch["input_switch_ohm"]) / len(switch["input_switch_ohm"]),
        gate=max(switch["output_gate_kohm"]) * 1e3,
        alpha=theory.alpha_single_pole(f_ck, ota_figures["closed_loop_bandwidth_khz"] * 1e3),
        loop_gain=10 ** (ota_figures["loop_gain_db"] / 20),
        filter_intercept=values["filter_ohm"] - filter_slope * run, filter_slope=filter_slope, filter_run=run,
        units={name: values[f"{name}_f"] for name in ("c1", "c1d", "c2", "c2d")})


# gain

def r2_resistance(parts, segments, length, snake=SNAKE):
    return resistance(parts.r2_intercept, parts.r2_slope, segments, length, snake)


def corner_gain(parts, segments, length):
    r2 = r2_resistance(parts, segments, length)
    return theory.closed_loop_gain(r2, parts.r1, SOURCE_OHM, parts.switch, parts.alpha, parts.loop_gain)


def centred_length(parts, segments, target=TARGET_GAIN, low=1.0, high=2000.0):
    """Segment length of R2 that puts the target midway in dB between the lowest and highest corner gain."""
    def centre(length):
        gains = [corner_gain(corner, segments, length) for corner in parts]
        return math.sqrt(min(gains) * max(gains))

    if not centre(low) < target < centre(high):
        raise BlockError(f"no R2 segment from {low:g} to {high:g} um centres the gain on {target:g}")
    for _ in range(100):
        middle = (low + high) / 2
        low, high = (middle, high) if centre(middle) < target else (low, middle)
    return (low + high) / 2


# filter

@dataclass(frozen=True)
class FilterChoice:
    segments: int
    first_units: int
    second_units: int
    bandwidths: dict
    attenuations: dict
    area_um2: float
    typical_sections: tuple


def sections(parts, choice_segments, first_units, second_units, counts):
    """Differential half-circuit of the filter at one corner: series R and shunt C of each section."""
    resistance = parts.filter_resistance(choice_segments)
    first = counts["c1"] * parts.units["c1"] + 4 * first_units * parts.units["c1d"]
    second = counts["c2"] * parts.units["c2"] + 4 * second_units * parts.units["c2d"] + LOAD_F
    return [(resistance + parts.gate, first), (resistance, second)]


def pole_bandwidth(poles):
    """-3 dB frequency of real poles, by bisection; theory.ladder_bandwidth does the same from the ladder."""
    low, high = 0.0, min(poles)
    for _ in range(60):
        middle = (low + high) / 2
        level = sum(math.log10(1 + (middle / pole)**2) for pole in poles)
        low, high = (middle, high) if level < math.log10(2) else (low, middle)
    return (low + high) / 2


def filter_area(design, segments, first_units, second_units):
    output = design["output_filter"]
    resistor = 4 * segments * output["r1"]["l"] * RESISTOR_PITCH_UM
    units = {"c1": 2 * output["c1"]["count"], "c1d": 2 * first_units, "c2": 2 * output["c2"]["count"],
             "c2d": 2 * second_units}
    return resistor + sum(count * output[name]["w"] * output[name]["l"] for name, count in units.items())


def filter_choices(parts, design, f_ck, bandwidth_min):
    """The smallest filter of each resistor length that holds the bandwidth and the ripple at every corner."""
    counts = {name: design["output_filter"][name]["count"] for name in ("c1", "c2")}
    reference = next((corner for corner in parts if corner.name == "typical"), parts[0])
    best = {}
    for segments in FILTER_SEGMENTS:
        for first in FIRST_UNITS:
            for second in SECOND_UNITS:
                bandwidths, attenuations = {}, {}
                for corner in parts:
                    poles = theory.ladder_poles(sections(corner, segments, first, second, counts))
                    bandwidths[corner.name] = pole_bandwidth(poles)
                    attenuations[corner.name] = 10 * sum(math.log10(1 + (f_ck / pole)**2) for pole in poles)
                if min(bandwidths.values()) < bandwidth_min * BANDWIDTH_MARGIN:
                    continue
                if min(attenuations.values()) < RIPPLE_ATTENUATION_DB:
                    continue
                area = filter_area(design, segments, first, second)
                if segments not in best or area < best[segments].area_um2:
                    typical = sections(reference, segments, first, second, counts)
                    best[segments] = FilterChoice(segments, first, second, bandwidths, attenuations, area,
                                                  tuple((reference.filter_resistance(segments), c) for _, c in typical))
    if not best:
        raise BlockError(f"no filter of the search holds {bandwidth_min * BANDWIDTH_MARGIN:g} Hz and "
                         f"{RIPPLE_ATTENUATION_DB:g} dB of ripple attenuation at every corner")
    return [best[segments] for segments in sorted(best, key=lambda key: best[key].area_um2)]


def with_filter(design, choice):
    output = {name: dict(design["output_filter"][name]) for name in netlist.PASSIVES["output_filter"]}
    output["r1"]["segments"] = output["r2"]["segments"] = choice.segments
    output["r1"]["snake"] = output["r2"]["snake"] = SNAKE
    output["c1d"]["count"] = choice.first_units
    output["c2d"]["count"] = choice.second_units
    return {**design, "output_filter": output}


# distortion with an ideal OTA offset

OTA_LINE = re.compile(r"^(Xota )(\S+)(.*)$", re.MULTILINE)


def offset_top(top_netlist):
    """The top cell with an ideal source in series with the OTA's plus input, for sizing only."""
    text = Path(top_netlist).read_text()
    found = OTA_LINE.findall(text)
    if len(found) != 1:
        raise BlockError(f"{top_netlist}: {len(found)} OTA instances where one is expected")
    text = OTA_LINE.sub(r"\1ota_offset_in\3\nVoffset ota_offset_in \2 {ota_offset}", text)
    return text


def distortion_deck(offset_v, parameters):
    """The distortion bench with its OTA offset parameter and the candidate's bench parameters."""
    return f".param ota_offset={offset_v:.6g}\n" + plan.bench_body(DISTORTION_BENCH, parameters)


def thd_with_offset(corner, netlists, top_with_offset, offset_v, parameters, folder):
    folder.mkdir(parents=True, exist_ok=True)
    top = folder / "chopper_amp_offset.spice"
    top.write_text(top_with_offset)
    others = [path for path in netlists if Path(path).stem != "chopper_amp"]
    ngspice.run(ngspice.header(corner, [*others, top]) + distortion_deck(offset_v, parameters), folder,
                timeout_s=1800, figures_needed=False)
    blockbench.bound_nodes(folder, corner.vdd)
    return blockbench.distortion(folder, corner.vdd)


def report(parts, segments, length, out=sys.stdout):
    for corner in parts:
        gain = corner_gain(corner, segments, length)
        print(f"  {corner.name:10s} R1 {corner.r1 / 1e3:6.2f} kohm  R2 {r2_resistance(corner, segments, length) / 1e6:6.3f} Mohm  "
              f"switch {corner.switch:5.0f} ohm  alpha {corner.alpha:.4f}  T {corner.loop_gain:8.0f}  "
              f"gain {20 * math.log10(gain):6.3f} dB", file=out)


# the whole stage

def write_cells(design, folder):
    """Netlists of every cell of a design table, in folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    checked = netlist.check_design(design, folder / "design")
    paths = []
    for cell in netlist.CELLS:
        path = folder / f"{cell}.spice"
        path.write_text(netlist.render_cell(cell, checked[cell], ROOT / "cells"))
        paths.append(path)
    return paths


def ota_figures(specification, netlists, body, pool, folder):
    """The OTA bench's figures at every corner, with what its operating-point probe printed."""
    def one(corner):
        run_folder = folder / corner.name
        printed = ngspice.run(ngspice.header(corner, netlists) + body, run_folder)
        return corner.name, {**{name: values[-1] for name, values in printed.items()},
                             **otabench.figures(run_folder, corner.vdd)}

    return dict(pool.map(one, specification.corners))


def size(design, specification, ota_body, offset_sigma_mv, f_ck, pool, workdir, out=sys.stdout):
    """R2 centred on the gain and the filter chosen for bandwidth, ripple, THD and area.

    Returns the new gain_resistors and output_filter tables, the OTA's figures at every corner with
    the centred R2, and the THD of the chosen filter.
    """
    workdir = Path(workdir)
    bandwidth_min = specification.row("bandwidth").min
    segments = design["gain_resistors"]["r2"]["segments"]

    # R2, twice, because the centred R2 moves B and the loop gain a little
    for attempt in (1, 2):
        folder = workdir / f"gain{attempt}"
        netlists = write_cells(design, folder / "netlist")
        figures = ota_figures(specification, netlists, ota_body, pool, folder)
        parts = list(pool.map(lambda corner: corner_parts(corner, design, netlists, figures[corner.name], f_ck,
                                                          folder / corner.name),
                              specification.corners))
        length = round(round(centred_length(parts, segments) / 0.05) * 0.05, 2)
        gain = {name: dict(entry) for name, entry in design["gain_resistors"].items()}
        gain["r2"]["l"] = length
        gain["r2"]["snake"] = SNAKE
        design = {**design, "gain_resistors": gain}
        print(f"R2 of {segments} segments of {length:g} um, pass {attempt}:", file=out)
        report(parts, segments, length, out)

    # filter: the smallest of each resistor length, then THD of each at slow_cold with a +3-sigma offset
    choices = filter_choices(parts, design, f_ck, bandwidth_min)
    slow = specification.corner("slow_cold")
    offset_v = OFFSET_SIGMAS * offset_sigma_mv * 1e-3
    thd_max = specification.row("thd").max - THD_GUARD_DB

    def thd(choice):
        candidate = with_filter(design, choice)
        folder = workdir / f"filter{choice.segments}"
        netlists = write_cells(candidate, folder / "netlist")
        top = next(path for path in netlists if path.stem == "chopper_amp")
        timing = plan.candidate_timing(design, choice.typical_sections, specification.corners)
        parameters = plan.render_bench_parameters(timing, f"titrello size for the filter of {choice.segments} runs")
        return thd_with_offset(slow, netlists, offset_top(top), offset_v, parameters, folder / "distortion")

    def measured(choice):
        try:
            return thd(choice), None
        except ngspice.SimulationError as error:
            return None, str(error)

    runs = list(pool.map(measured, choices))
    print(f"filters at least {bandwidth_min * BANDWIDTH_MARGIN:g} Hz, THD at slow_cold with "
          f"{offset_v * 1e3:.2f} mV of OTA offset:", file=out)
    for choice, (result, problem) in zip(choices, runs):
        line = (f"  {choice.segments:2d} segments, units {choice.first_units} and {choice.second_units}: "
                f"area {choice.area_um2:7.0f} um2, bandwidth {min(choice.bandwidths.values()):5.0f} Hz, "
                f"ripple {min(choice.attenuations.values()):4.1f} dB, ")
        line += (f"THD {result['thd_db']:6.1f} dB at {result['output_mvpp']:.0f} mVpp" if result
                 else f"not measured: {problem}")
        print(line, file=out)

    # a filter whose run failed is left out, and the search fails only when every run did
    kept = [(choice, result) for choice, (result, _) in zip(choices, runs) if result]
    if not kept:
        raise BlockError("no filter's distortion run could be measured")
    choices, results = [choice for choice, _ in kept], [result for _, result in kept]
    meeting = [index for index, result in enumerate(results) if result["thd_db"] <= thd_max]
    if meeting:
        pick = min(meeting, key=lambda index: choices[index].area_um2)
    else:
        pick = min(range(len(results)), key=lambda index: results[index]["thd_db"])
        print(f"no filter reaches {thd_max:g} dB; the lowest THD is taken", file=out)
    chosen = with_filter(design, choices[pick])
    return chosen, figures, choices[pick], results[pick]
