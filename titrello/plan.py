"""Budgets of the chopper amplifier from the equations, before any simulation."""

import math
import re
from dataclasses import dataclass
from pathlib import Path

from titrello import kit, theory
from titrello.checks import number
from titrello.netlist import PAIR_BULK, DesignError, load_design
from titrello.ngspice import SimulationError

NUMBERS = ("gain", "bandwidth_hz", "s_bb_nv", "ota_offset_mean_mv", "ota_offset_sigma_mv", "offset_target_uv",
           "output_swing_v", "signal_v", "res_tc1_per_k", "res_tc2_per_k2", "res_tc_nominal_c", "res_spread",
           "cap_spread")
WINDOW = ("v_fold", "v_sg", "v_sd_tail")

# the transfer bench steps its differential input from -2 mV to +2 mV
BENCH_STEP_V = 2e-3

# every block transient ramps its supply and IREF from zero over RAMP_S with CLK held low, holds both
# outputs at their chopped value while the filter's first section settles, and lets go over one clock
# period; the pre-roll counts from there
RAMP_S = 20e-6
TIME_CONSTANTS = 8
# the corner at which the block stage simulates plan.filter
FILTER_CORNER = "typical"
BENCH_PARAMETERS = "build/bench.spice"


@dataclass(frozen=True)
class Line:
    quantity: str
    corner: str
    value: str
    limit: str
    margin: str


def _number(path, key, value):
    return number(DesignError, path, key, value)


def _table(path, key, value):
    if not isinstance(value, dict):
        raise DesignError(f"{path}: {key} is missing or is not a table")
    return value


def load_plan(design_path, corners):
    """The [clock] and [plan] sections, checked, with a window entry for every corner."""
    design = load_design(design_path)
    clock = _table(design_path, "clock", design.get("clock"))
    plan = _table(design_path, "plan", design.get("plan"))

    checked = {"f_ck_hz": _number(design_path, "clock.f_ck_hz", clock.get("f_ck_hz"))}
    for key in NUMBERS:
        checked[key] = _number(design_path, f"plan.{key}", plan.get(key))

    common_mode = plan.get("common_mode_v")
    if not isinstance(common_mode, list) or len(common_mode) != 2:
        raise DesignError(f"{design_path}: plan.common_mode_v must be a list of its low and high end")
    checked["common_mode_v"] = [_number(design_path, "plan.common_mode_v", value) for value in common_mode]

    sections = plan.get("filter")
    if not isinstance(sections, list) or not sections:
        raise DesignError(f"{design_path}: plan.filter needs at least one RC section")
    checked["filter"] = [
        (_number(design_path, f"plan.filter[{index}].r_ohm", _table(design_path, f"plan.filter[{index}]", section)
                 .get("r_ohm")),
         _number(design_path, f"plan.filter[{index}].c_f", section.get("c_f")))
        for index, section in enumerate(sections)]

    simulated = plan.get("simulated", {})
    if not isinstance(simulated, dict):
        raise DesignError(f"{design_path}: plan.simulated is not a table")
    checked["simulated"] = {key: _number(design_path, f"plan.simulated.{key}", value)
                            for key, value in simulated.items()}
    checked["pair"] = _pair(design, design_path)

    window = _table(design_path, "plan.window", plan.get("window"))
    checked["window"] = {}
    for corner in corners:
        entry = _table(design_path, f"plan.window.{corner.name}", window.get(corner.name))
        checked["window"][corner.name] = {
            key: _number(design_path, f"plan.window.{corner.name}.{key}", entry.get(key)) for key in WINDOW}
    return checked


def _pair(design, path):
    """Size, current and bulk of the input pair where the design has an OTA, else None."""
    ota = design.get("ota")
    if not isinstance(ota, dict) or "pair" not in ota:
        return None
    pair = _table(path, "ota.pair", ota["pair"])
    bulk = ota.get("pair_bulk")
    if not isinstance(bulk, str) or bulk not in PAIR_BULK:
        raise DesignError(f"{path}: ota.pair_bulk is {bulk!r}, not one of {', '.join(PAIR_BULK)}")
    return {"w": _number(path, "ota.pair.w", pair.get("w")), "l": _number(path, "ota.pair.l", pair.get("l")),
            "current": _number(path, "ota.pair_current_ua", ota.get("pair_current_ua")) * 1e-6, "bulk": bulk}


def pair_source_gate(pair, corner, common_mode, v_fold):
    """V_SG of the input pair from the device tables, at its size and current; with the bulk at VDD the
    body bias depends on V_SG itself, so the source voltage is found by a few fixed-point steps."""
    from titrello import devices

    v_sg = 0.5
    for _ in range(8):
        source = common_mode + v_sg
        v_bs = corner.vdd - source if pair["bulk"] == "vdd" else 0.0
        v_sg = devices.gate_source_voltage("pfet_01v8_lvt", corner, pair["l"], pair["w"], pair["current"],
                                           max(source - v_fold, 0.05), v_bs)
    return v_sg


def reference_temperature(corners):
    """Temperature of the typical corner, at which the block stage simulates plan.filter."""
    found = [corner.temp for corner in corners if corner.name == FILTER_CORNER]
    if len(found) != 1:
        raise DesignError(f"plan.filter is simulated at the {FILTER_CORNER} corner, which the specification lacks")
    return found[0]


def corner_filter(plan, corner, reference_temp):
    """Filter sections at a corner: the kit's passive spread and the resistor's temperature coefficients,
    taken from the temperature at which plan.filter was simulated."""
    spread = {"typical": 0.0, "high": 1.0, "low": -1.0}
    coefficients = kit.Coefficients(plan["res_tc1_per_k"], plan["res_tc2_per_k2"], plan["res_tc_nominal_c"])
    resistance = ((1 + spread[corner.res] * plan["res_spread"]) * coefficients.factor(corner.temp)
                  / coefficients.factor(reference_temp))
    capacitance = 1 + spread[corner.cap] * plan["cap_spread"]
    return [(r * resistance, c * capacitance) for r, c in plan["filter"]]


def whole_periods(time_s, f_ck):
    """time_s rounded up to whole clock periods."""
    return math.ceil(time_s * f_ck - 1e-9) / f_ck


def hold_time(sections, time_constants=TIME_CONSTANTS):
    """Settling of the first filter node with the output held: its capacitor through both resistors in parallel."""
    (first_r, first_c), (second_r, _) = sections[0], sections[1]
    return time_constants * first_c * first_r * second_r / (first_r + second_r)


@dataclass(frozen=True)
class BenchTiming:
    """Start of every block transient: one pre-roll and one hold for all corners, the longest of them."""
    clock_period: float
    ramp: float
    hold: float
    start: float
    pre_roll: float
    pre_rolls: dict
    slowest: str


def bench_timing(plan, corners):
    if len(plan["filter"]) < 2:
        raise DesignError("the bench start needs both sections of plan.filter")
    f_ck = plan["f_ck_hz"]
    reference = reference_temperature(corners)
    sections = {corner.name: corner_filter(plan, corner, reference) for corner in corners}
    pre_rolls = {name: theory.pre_roll(filter_sections, TIME_CONSTANTS) for name, filter_sections in sections.items()}
    slowest = max(pre_rolls, key=lambda name: (pre_rolls[name], name))
    hold = whole_periods(max(hold_time(filter_sections) for filter_sections in sections.values()), f_ck)
    return BenchTiming(clock_period=1 / f_ck, ramp=RAMP_S, hold=hold, start=hold + 1 / f_ck,
                       pre_roll=whole_periods(pre_rolls[slowest], f_ck), pre_rolls=pre_rolls, slowest=slowest)


def render_bench_parameters(timing, generator):
    """The parameters that every block bench includes, under a line that names their generator."""
    rolls = ", ".join(f"{value * 1e3:.2f} ms at {name}" for name, value in timing.pre_rolls.items())
    return (f"* generated by {generator}\n"
            f".param clock_period={timing.clock_period:.6g}\n"
            f"* supply ramp, and the end of the output hold and of its release\n"
            f".param ramp={timing.ramp:.6g} hold={timing.hold:.6g} start={timing.start:.6g}\n"
            f"* {TIME_CONSTANTS} time constants of the slowest filter pole ({rolls}), the longest in whole "
            f"clock periods\n"
            f".param pre_roll={timing.pre_roll:.6g}\n")


BENCH_INCLUDE = re.compile(rf"^\.include {re.escape(BENCH_PARAMETERS)}[ \t]*$", re.MULTILINE)


def deck_body(path):
    """A deck without its title line and .end."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise SimulationError(f"{path}: can't be read ({error.strerror or error})") from error
    body = text.split("\n", 1)[1] if "\n" in text else ""
    if ".end" not in body:
        raise SimulationError(f"{path}: no .end line")
    return body[:body.rindex(".end")]


def bench_body(path, parameters):
    """A block bench without its title line and .end, with parameters in place of its include."""
    body = deck_body(path)
    if len(BENCH_INCLUDE.findall(body)) != 1:
        raise SimulationError(f"{path}: no single .include {BENCH_PARAMETERS}")
    return BENCH_INCLUDE.sub(lambda _: parameters.rstrip("\n"), body)


RERUN = re.compile(r"(?:^\*[^\n]*\n)*^let reruns = 0\n.*?^if \$rerun > 0\n.*?^end\n", re.MULTILINE | re.DOTALL)


def without_rerun(body, source="bench"):
    """A block bench's body without its rerun at a tighter reltol, for decks that retry in their own way."""
    if len(RERUN.findall(body)) != 1:
        raise SimulationError(f"{source}: no single rerun block")
    return RERUN.sub("", body)


def candidate_timing(design, sections, corners):
    """Bench timing of a design table whose filter is sections, as bench_timing has it for a design file."""
    values = {key: design["plan"][key] for key in
              ("res_tc1_per_k", "res_tc2_per_k2", "res_tc_nominal_c", "res_spread", "cap_spread")}
    values.update(f_ck_hz=design["clock"]["f_ck_hz"], filter=[tuple(section) for section in sections])
    return bench_timing(values, corners)


def _margin(value, low=None, high=None):
    """Relative distance inside the nearer bound; negative when a bound is broken."""
    distances = []
    if low is not None:
        distances.append((value - low) / abs(low))
    if high is not None:
        distances.append((high - value) / abs(high))
    return f"{min(distances):+.1%}"


def budget(spec, plan):
    """Lines of the budget table, each with its limit and margin where one applies."""
    f_ck = plan["f_ck_hz"]
    simulated = plan["simulated"]
    bandwidths = {corner.name: simulated.get(f"bandwidth_hz_{corner.name}") for corner in spec.corners}
    if all(value is not None for value in bandwidths.values()):
        lowest = min(bandwidths, key=lambda name: (bandwidths[name], name))
        bandwidth, bandwidth_source = bandwidths[lowest], f"B simulated at {lowest}"
    else:
        bandwidth, bandwidth_source = plan["bandwidth_hz"], "B assumed"
    s_bb = (plan["s_bb_nv"] * 1e-9)**2
    noise_limit = spec.row("noise").max
    bandwidth_limit = spec.row("bandwidth").min
    if "ota_offset_sigma_mv" in simulated:
        sigma, sigma_source = simulated["ota_offset_sigma_mv"] * 1e-3, "sigma from the device tables"
    else:
        sigma, sigma_source = plan["ota_offset_sigma_mv"] * 1e-3, "sigma assumed"
    mean = plan["ota_offset_mean_mv"] * 1e-3
    offset_3sigma = abs(mean) + 3 * sigma
    lines = []

    # gain loss and in-band noise
    for model, alpha in (("brick wall", theory.alpha_brick_wall(f_ck, bandwidth)),
                         ("single pole", theory.alpha_single_pole(f_ck, bandwidth))):
        lines.append(Line(f"alpha, {model}, f_ck/B = {f_ck / bandwidth:.3g}, {bandwidth_source}", "", f"{alpha:.4f}", "",
                          f"1/alpha - 1 = {1 / alpha - 1:.1%}"))
        noise = math.sqrt(theory.chopper_noise_psd(s_bb, alpha)) * 1e9
        lines.append(Line(f"in-band noise, {model}, S_BB assumed", "", f"{noise:.1f} nV/rtHz", f"<= {noise_limit:g}",
                          _margin(noise, high=noise_limit)))
    for corner in spec.corners:
        if f"ota_noise_nv_{corner.name}" in simulated:
            lines.append(Line("OTA white noise, simulated", corner.name,
                              f"{simulated[f'ota_noise_nv_{corner.name}']:.1f} nV/rtHz", "", ""))
    auto_zero = math.sqrt(theory.auto_zero_noise_psd(s_bb, f_ck, bandwidth)) * 1e9
    cds = math.sqrt(theory.cds_noise_psd(s_bb, f_ck, bandwidth)) * 1e9
    lines.append(Line("auto-zero noise, same amplifier", "", f"{auto_zero:.1f} nV/rtHz", "", "for comparison"))
    lines.append(Line("CDS noise, same amplifier", "", f"{cds:.1f} nV/rtHz", "", "for comparison"))

    # offset and swing
    offset = theory.output_offset_fraction(plan["gain"], mean, sigma, plan["output_swing_v"])
    signal = plan["signal_v"] / plan["output_swing_v"]
    lines.append(Line(f"output offset, |mean| + 3 sigma, {sigma_source}", "", f"{offset:.1%} of swing", "", ""))
    lines.append(Line("offset and signal", "", f"{offset + signal:.1%} of swing", "<= 100%",
                      _margin(offset + signal, high=1.0)))
    duty = theory.allowed_duty_error(plan["offset_target_uv"] * 1e-6, offset_3sigma)
    lines.append(Line("clock duty cycle for the offset target", "", f"50 +/- {duty:.2%}", "", ""))

    # output filter
    reference = reference_temperature(spec.corners)
    for corner in spec.corners:
        sections = corner_filter(plan, corner, reference)
        poles = ", ".join(f"{pole:.0f}" for pole in theory.ladder_poles(sections))
        filter_bandwidth = theory.ladder_bandwidth(sections)
        lines.append(Line(f"filter poles {poles} Hz, bandwidth", corner.name, f"{filter_bandwidth:.0f} Hz",
                          f">= {bandwidth_limit:g}", _margin(filter_bandwidth, low=bandwidth_limit)))
        ripple = theory.chopper_ripple(plan["gain"] * offset_3sigma, f_ck, sections)
        lines.append(Line("ripple at f_ck, 3-sigma offset", corner.name, f"{ripple * 1e3:.1f} mV peak", "", ""))
        lines.append(Line(f"filter pre-roll, {TIME_CONSTANTS} time constants", corner.name,
                          f"{theory.pre_roll(sections, TIME_CONSTANTS) * 1e3:.2f} ms", "", ""))
    timing = bench_timing(plan, spec.corners)
    step = plan["gain"] * BENCH_STEP_V / 2
    lines.append(Line("bench start, every transient", "",
                      f"ramp {timing.ramp * 1e6:.0f} us, hold {timing.hold * 1e3:.2f} ms, free {timing.start * 1e3:.2f} ms",
                      "", "CLK starts after half a period"))
    lines.append(Line(f"bench pre-roll, longest of the corners ({timing.slowest})", "",
                      f"{timing.pre_roll * 1e3:.2f} ms", "", "from the release, in whole clock periods"))
    lines.append(Line("bench hold, transfer", "", f"VDD/2 -/+ {step * 1e3:.0f} mV", "",
                      f"step at {(timing.start + timing.pre_roll) * 1e3:.2f} ms"))
    lines.append(Line("bench hold, offset, distortion and rejection", "", "VDD/2", "", "no signal"))

    # input pair window, at each end of the common-mode range because V_SG moves with the body bias
    cases = []
    for corner in spec.corners:
        entry = dict(plan["window"][corner.name])
        sources = []
        if f"v_fold_{corner.name}" in simulated:
            entry["v_fold"] = simulated[f"v_fold_{corner.name}"]
            sources.append("V_fold simulated")
        if f"v_sd_tail_{corner.name}" in simulated:
            entry["v_sd_tail"] = simulated[f"v_sd_tail_{corner.name}"]
            sources.append("V_SD,tail simulated")
        for common_mode in plan["common_mode_v"]:
            if plan["pair"] is not None:
                entry["v_sg"] = pair_source_gate(plan["pair"], corner, common_mode, entry["v_fold"])
            window = {corner.name: {"vdd": corner.vdd, "temp": corner.temp, **entry}}
            cases += [(case, sources + ["V_SG from the device tables" if plan["pair"] else "V_SG assumed"])
                      for case in theory.input_window(window, (common_mode, common_mode))]
    for corner in spec.corners:
        worst, sources = min(((case, sources) for case, sources in cases if case.corner == corner.name),
                             key=lambda item: item[0].margin)
        lines.append(Line(f"input window, {worst.bound} at {worst.common_mode:g} V, {', '.join(sources)}",
                          corner.name, f"{worst.margin * 1e3:+.0f} mV", ">= 0",
                          "met" if worst.margin >= 0 else "missed"))
    return lines


def render(lines):
    header = Line("quantity", "corner", "value", "limit", "margin")
    rows = [header] + lines
    widths = [max(len(getattr(row, field)) for row in rows) for field in Line.__dataclass_fields__]
    text = []
    for index, row in enumerate(rows):
        cells = [getattr(row, field).ljust(width) for field, width in zip(Line.__dataclass_fields__, widths)]
        text.append("  ".join(cells).rstrip())
        if index == 0:
            text.append("  ".join("-" * width for width in widths))
    return "\n".join(text) + "\n"


def plot_alpha(path):
    """alpha against f_ck/B for both models."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import numpy as np

    ratios = np.logspace(-2, 0, 400)
    brick_wall = [theory.alpha_brick_wall(ratio, 1.0) for ratio in ratios]
    single_pole = [theory.alpha_single_pole(ratio, 1.0) for ratio in ratios]

    figure, axes = plt.subplots(figsize=(6, 4))
    axes.semilogx(ratios, brick_wall, label="brick wall, Eq. 1.24", drawstyle="steps-post")
    axes.semilogx(ratios, single_pole, label="single pole")
    axes.set_xlabel("f_ck / B")
    axes.set_ylabel("alpha")
    axes.set_ylim(0.4, 1.0)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend()
    figure.tight_layout()

    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=100, metadata={"Software": "titrello plan --plot"})
    plt.close(figure)
    return path
