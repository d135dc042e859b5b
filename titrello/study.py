"""Predictions of titrello held against transient runs of chopper_amp at the typical corner."""

import csv
import filecmp
import math
import pickle
import re
import resource
import shutil
import subprocess
import sys
import textwrap
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from titrello import blockbench, netlist, ngspice, otabench, spec, theory
from titrello.checks import read_toml
from titrello.ngspice import SimulationError
from titrello.plan import (BENCH_INCLUDE, BENCH_PARAMETERS, BenchTiming, bench_body as block_bench_body, bench_timing,
                            deck_body, load_plan, render_bench_parameters, without_rerun)

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
CORNER = "typical"

# gain loss: f_ck/B of the sweep, to which the design's own f_ck is added
RATIOS = (0.05, 0.1, 0.2, 0.35, 0.5, 0.7, 1.0)
LEVEL_V = 1e-3
SETTLE_S = 30e-6
SETTLE_PERIODS = 2
WINDOW_S = 30e-6
WINDOW_PERIODS = 4
HARMONICS_MAX = 4001
CURVE_HARMONICS_MAX = 1001
CURVE_POINTS = 120

# The mean converges slowly with the step. At 10 kHz, steps of 1 us gave alpha 0.3 % high at reltol
# 1e-3 and 0.06 % high at 1e-4; at 148 kHz, P/400 with reltol 1e-4 came within 2e-5 of P/800 with 1e-5.
PASSES = ((1e-4, 400, 0.25e-6), (1e-5, 800, 0.125e-6))

# the block costs about 7 s of CPU per simulated ms at 10 kHz, each clock edge about alike, and the
# two passes about 2.5 and 6 times that
CPU_S_PER_SIMULATED_S = 7e3
CPU_REFERENCE_HZ = 10e3
PASS_COST = (2.5, 6.0)

# bandwidth: sines around the rise-time bandwidth, each read over its last whole periods
SINE_FACTORS = (0.8, 0.9, 1.0, 1.12, 1.25)
SINE_AMPLITUDE_V = 2e-3
SINE_PERIODS = 2
HALF_POWER_DB = -10 * math.log10(2)

# the reference's brick-wall figures, section 1.4
REFERENCE_INVERSE_ALPHA_AT_B = 1.23
REFERENCE_EXCESS = 0.05
REFERENCE_EXCESS_RATIO = 0.1

RESULTS = "results.pickle"

NOISE_RUNS = 5
NOISE_SEED = 11
NOISE_SIGMAS = 3.0

# the chopped density is flat across the baseband, so the runs are read over a wider band than the
# row's 10 to 100 Hz: 5 ms segments put five bins from 100 Hz to 1 kHz into each, where 20 ms ones left
# two bins from 10 to 100 Hz and a spread of about 50 % a run
NOISE_SEGMENT_S = 5e-3
NOISE_SEGMENTS = 7
NOISE_BAND_HZ = (100.0, 1000.0)
NOISE_COST = 2.0


class StudyError(RuntimeError):
    """A study step that can't go on."""


def _positive(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise StudyError(f"{name} must be a positive finite number, not {value!r}")
    return float(value)


# decks

def bench_body(name, folder=BENCHES, parameters=None):
    """A bench deck without its title line and .end; a block bench takes parameters in place of its include."""
    path = Path(folder) / f"{name}.sp"
    try:
        if parameters is not None:
            return without_rerun(block_bench_body(path, parameters), str(path))
        body = deck_body(path)
    except SimulationError as error:
        raise StudyError(str(error)) from error
    if BENCH_INCLUDE.search(body):
        raise StudyError(f"{path}: includes {BENCH_PARAMETERS}, so it needs the bench parameters")
    return body


def replaced(text, pairs, source="bench"):
    """text with each old piece replaced once by its new one; a piece that is not there raises."""
    for old, new in pairs:
        if isinstance(old, re.Pattern):
            if not old.search(text):
                raise StudyError(f"{source}: no line matches {old.pattern!r}")
            text = old.sub(new, text, count=1)
            continue
        if old not in text:
            raise StudyError(f"{source}: {old!r} is not in the deck")
        text = text.replace(old, new, 1)
    return text


BENCH_CLOCK = "vclk clk 0 pulse(0 {vdd} {clock_period/2} 10n 10n {clock_period/2-10n} {clock_period})"
BENCH_SUPPLIES = (("vdd vdd 0 pwl(0 0 {ramp} {vdd})", "vdd vdd 0 {vdd}"),
                  ("viref vref 0 pwl(0 0 {ramp} {vdd})", "viref vref 0 {vdd}"),
                  ("iref vref iref pwl(0 0 {ramp} 1u)", "iref vref iref 1u"))
BENCH_HOLD = re.compile(r"^bhold[pn] .*\n", re.MULTILINE)
BENCH_STOP = re.compile(r"^\.csparam stop = .*$", re.MULTILINE)
BENCH_BOUND = re.compile(r"^\.csparam bound_\w+ = .*\n", re.MULTILINE)
BENCH_OPTIONS = re.compile(r"^option method=gear$", re.MULTILINE)
BENCH_LINEARIZE = re.compile(r"^linearize\n", re.MULTILINE)
TRANSFER_PLUS = "vinp sp cm pwl(0 {-vstep/2} {tstep} {-vstep/2} {tstep+0.1u} {vstep/2})"
TRANSFER_MINUS = "vinn sn cm pwl(0 {vstep/2} {tstep} {vstep/2} {tstep+0.1u} {-vstep/2})"
TRANSFER_HOLD_PLUS = "({vdd/2-gain*vstep/2})"
TRANSFER_HOLD_MINUS = "({vdd/2+gain*vstep/2})"
TRANSFER_TRAN = re.compile(r"^tran (\S+) \$&stop 0 \S+ uic$", re.MULTILINE)
TRANSFER_WRITE = re.compile(r"^write transfer\.raw (.*)$", re.MULTILINE)

STATIC_RAW = ("v(sp)", "v(sn)", "v(xdut.ota_outp)", "v(xdut.ota_outn)", "v(xdut.demp)", "v(xdut.demn)")
CHOPPED_RAW = ("v(clk)", "v(xdut.phi1)", "v(xdut.phi2)", "v(xdut.demp)", "v(xdut.demn)", "v(xdut.midp)",
               "v(xdut.midn)")


def static_deck(body, level_v=LEVEL_V):
    """The transfer bench with CLK held low: .ac from 1 Hz to 100 MHz, and a DC sweep of the differential
    input from -level_v to +level_v. nodes.raw holds every node of the sweep."""
    control = (f"ac dec 40 1 100meg\nwrite static_ac.raw {' '.join(STATIC_RAW)}\n"
               f"dc vinp {-level_v / 2:.6g} {level_v / 2:.6g} {level_v / 2:.6g}\n"
               f"write static_dc.raw {' '.join(STATIC_RAW)}")

    # the operating point needs the full supply and IREF, and the hold would load both outputs
    return replaced(body, [
        (BENCH_CLOCK, "vclk clk 0 0"),
        *BENCH_SUPPLIES,
        (TRANSFER_PLUS, "vinp sp cm dc 0 ac 0.5"),
        (TRANSFER_MINUS, "einn sn cm sp cm -1"),
        (BENCH_HOLD, ""),
        (BENCH_HOLD, ""),
        (BENCH_STOP, ""),
        (BENCH_BOUND, ""),
        (BENCH_BOUND, ""),
        (TRANSFER_TRAN, control),
        (TRANSFER_WRITE, ""),
        (BENCH_LINEARIZE, ""),
    ], "static deck")


def clock_source(f_ck, delay_s):
    """CLK at f_ck with the bench's edges, low until delay_s."""
    period = 1 / _positive("f_ck", f_ck)
    return f"vclk clk 0 pulse(0 {{vdd}} {delay_s:.9g} 10n 10n {period / 2 - 10e-9:.9g} {period:.9g})"


@dataclass(frozen=True)
class Record:
    f_ck: float
    settle_periods: int
    periods: int
    stop_s: float
    release_s: float = 0.0
    clock_delay_s: float = 0.0

    def step_s(self, index):
        _, per_period, largest = PASSES[index]
        return min(largest, 1 / (self.f_ck * per_period))


def record(f_ck, release_s=0.0, ramp_s=0.0):
    """Periods to settle and periods to average at one clock frequency, each at least some time, counted
    from the first rising edge of CLK at or after the release of the outputs."""
    f_ck = _positive("f_ck", f_ck)
    settle = max(SETTLE_PERIODS, math.ceil(SETTLE_S * f_ck - 1e-9))
    periods = max(WINDOW_PERIODS, math.ceil(WINDOW_S * f_ck - 1e-9))

    # CLK stays low through the supply ramp and rises on a half period, as the bench's does at its own f_ck
    delay = (max(0, math.ceil(ramp_s * f_ck - 0.5 - 1e-9)) + 0.5) / f_ck
    first = delay + max(0, math.ceil((release_s - delay) * f_ck - 1e-9)) / f_ck

    # the record stops a quarter period after the last rising edge
    stop = first + (settle + periods + 0.25) / f_ck
    return Record(f_ck, settle, periods, stop, release_s, delay)


def cpu_estimate_s(simulated_s, f_ck):
    """CPU of one transient of the block at the benches' settings, scaled by its clock edges above 10 kHz."""
    return CPU_S_PER_SIMULATED_S * simulated_s * max(1.0, f_ck / CPU_REFERENCE_HZ)


def chopped_deck(body, plan, index, input_v, start_v):
    """The transfer bench at plan.f_ck with a constant differential input and both outputs held at start_v
    until the release; the record starts there."""
    reltol = PASSES[index][0]

    # ngspice pastes a braced expression into a B source's expression as it stands, so a level of
    # {vdd/2-0.05} after a minus sign would hold the output at VDD/2 + 50 mV; the parentheses keep the sign
    return replaced(body, [
        (BENCH_CLOCK, clock_source(plan.f_ck, plan.clock_delay_s)),
        (TRANSFER_PLUS, f"vinp sp cm {input_v / 2:.9g}"),
        (TRANSFER_MINUS, f"vinn sn cm {-input_v / 2:.9g}"),
        (TRANSFER_HOLD_PLUS, f"({{vdd/2{start_v / 2:+.9g}}})"),
        (TRANSFER_HOLD_MINUS, f"({{vdd/2{-start_v / 2:+.9g}}})"),
        (BENCH_OPTIONS, f"option method=gear reltol={reltol:g}"),
        (BENCH_STOP, f".csparam stop = {plan.stop_s:.9g}"),
        (TRANSFER_TRAN, rf"tran \1 $&stop {plan.release_s:.9g} {plan.step_s(index):.6g} uic"),
        (TRANSFER_WRITE, r"write chopped.raw v(xdut.phi1) v(xdut.phi2) \1"),
    ], "chopped deck")


def sine_deck(body, frequency, periods=SINE_PERIODS, amplitude_v=SINE_AMPLITUDE_V):
    """The distortion bench with a sine of another frequency and amplitude, stopped after periods of it that
    follow the bench's pre-roll, and no fourier."""
    length = periods / _positive("frequency", frequency)
    return replaced(body, [
        (".param amplitude=3.25m", f".param amplitude={amplitude_v:.6g}"),
        ("sin(0 {amplitude/2} 100)", f"sin(0 {{amplitude/2}} {frequency:.9g})"),
        ("sin(0 {-amplitude/2} 100)", f"sin(0 {{-amplitude/2}} {frequency:.9g})"),
        (".csparam stop = {start+pre_roll+10m}", f".csparam stop = {{start+pre_roll+{length:.9g}}}"),
        ("fourier 100 vd", ""),
    ], "sine deck")


# static case

@dataclass(frozen=True)
class Static:
    gain: float
    ac_gain: float
    bandwidth: float
    frequency: np.ndarray
    response: np.ndarray

    @property
    def peak(self):
        return float(np.max(np.abs(self.response / self.response[0])))

    def phase_deg(self, frequency):
        phase = np.unwrap(np.angle(self.response / self.response[0]))
        return math.degrees(float(np.interp(math.log(frequency), np.log(self.frequency), phase)))


def _difference(raw, path, plus, minus):
    for name in (plus, minus):
        if name not in raw:
            raise SimulationError(f"{path}: no vector {name}")
    return raw[plus] - raw[minus]


def read_static(folder):
    """DC gain at the demodulator output, and the response at the OTA outputs, of the static run."""
    folder = Path(folder)
    path = folder / "static_dc.raw"
    sweep = ngspice.read_raw(path)
    inputs = np.real(_difference(sweep, path, "v(sp)", "v(sn)"))
    demodulated = np.real(_difference(sweep, path, "v(xdut.demp)", "v(xdut.demn)"))
    if len(inputs) < 2 or not inputs[-1] > inputs[0]:
        raise SimulationError(f"{path}: the input does not rise over the sweep")
    gain = float((demodulated[-1] - demodulated[0]) / (inputs[-1] - inputs[0]))

    path = folder / "static_ac.raw"
    sweep = ngspice.read_raw(path)
    if "frequency" not in sweep:
        raise SimulationError(f"{path}: no frequency vector")
    frequency = np.real(sweep["frequency"])
    inputs = _difference(sweep, path, "v(sp)", "v(sn)")
    if np.any(inputs == 0):
        raise SimulationError(f"{path}: the input carries no .ac signal")
    response = _difference(sweep, path, "v(xdut.ota_outp)", "v(xdut.ota_outn)") / inputs
    return Static(gain, float(abs(response[0])), otabench.bandwidth(frequency, response), frequency, response)


# chopped case

@dataclass(frozen=True)
class Level:
    demodulated: float
    filter_input: float
    drift: float
    non_overlap_s: float


def non_overlap(time, phi1, phi2, vdd, start, end):
    """Least gap at VDD/2 from one phase's fall to the other's rise, for rises within [start, end]."""
    half = vdd / 2
    gaps = []
    for rising, falling in ((phi1, phi2), (phi2, phi1)):
        rises = blockbench.crossings(time, rising, half)
        falls = blockbench.crossings(time, -falling, -half)
        for rise in rises[(rises >= start) & (rises <= end)]:
            before = falls[falls <= rise]
            if before.size:
                gaps.append(rise - before[-1])
    if not gaps:
        raise SimulationError(f"no phase rises after the other's fall from {start * 1e6:g} to {end * 1e6:g} us")
    return float(min(gaps))


def read_chopped(folder, vdd, periods):
    """Means of the demodulator output and of the filter's first node over the last whole clock periods.

    The drift is the mean of the later half of those periods less that of the earlier half.
    """
    time, run = blockbench.read_run(folder, "chopped", CHOPPED_RAW, vdd)
    edges = blockbench.clock_edges(time, run["v(clk)"], vdd)
    start, end = blockbench.last_periods(edges, time[0], time[-1], periods, "in the record")
    middle = edges[(edges >= start) & (edges <= end)][periods // 2]
    demodulated = run["v(xdut.demp)"] - run["v(xdut.demn)"]
    earlier = blockbench.mean(time, demodulated, start, middle)
    later = blockbench.mean(time, demodulated, middle, end)
    return Level(demodulated=blockbench.mean(time, demodulated, start, end),
                 filter_input=blockbench.mean(time, run["v(xdut.midp)"] - run["v(xdut.midn)"], start, end),
                 drift=later - earlier,
                 non_overlap_s=non_overlap(time, run["v(xdut.phi1)"], run["v(xdut.phi2)"], vdd, start, end))


def chopped_alpha(plus, minus, static_gain, level_v=LEVEL_V):
    """Chopped DC gain over the static one, from the runs at +level_v and -level_v."""
    if not static_gain > 0:
        raise StudyError(f"the static gain is {static_gain:g}, not positive")
    return (plus - minus) / (2 * level_v * static_gain)


# predictions

def odd_harmonics(f_ck, highest_hz, cap=HARMONICS_MAX):
    """The highest odd harmonic of f_ck within the table, at most cap."""
    count = min(int(_positive("table end", highest_hz) // _positive("f_ck", f_ck)), cap)
    count = count if count % 2 else count - 1
    if count < 1:
        raise StudyError(f"the .ac table ends at {highest_hz:g} Hz, under f_ck = {f_ck:g} Hz")
    return count


def edge_level(response, f_ck, harmonics):
    """Stage output at the end of a half period, over its DC gain, for a unit square-wave input.

    The square wave is (4/pi) sum of sin(2 pi k f_ck t)/k over odd k, so at the end of a half period
    the output is -(4/pi) sum of Im H(k f_ck)/k.
    """
    total = 0.0
    for k in range(1, harmonics + 1, 2):
        total += complex(response(k * f_ck)).imag / k
    return -4 / math.pi * total


@dataclass(frozen=True)
class Prediction:
    brick_wall: float
    single_pole: float
    response: theory.AlphaSum
    edge: float


def predict(static, f_ck, cap=HARMONICS_MAX):
    response = theory.table_response(static.frequency, static.response)
    harmonics = odd_harmonics(f_ck, static.frequency[-1], cap)
    return Prediction(
        brick_wall=theory.alpha_brick_wall(f_ck, static.bandwidth),
        single_pole=theory.alpha_single_pole(f_ck, static.bandwidth),
        response=theory.alpha_from_response(response, f_ck, harmonics, max(1.0, static.peak)),
        edge=edge_level(response, f_ck, harmonics))


def equivalent_hold_s(measured, predicted, f_ck, edge):
    """Time for which a demodulator that keeps its level from before each edge would raise alpha by
    measured - predicted: two edges a period, each adding 2 edge t_hold."""
    return (measured - predicted) / (4 * _positive("f_ck", f_ck) * _positive("edge level", edge))


def clock_frequencies(bandwidth, design_f_ck, ratios=RATIOS):
    """f_ck of the sweep, lowest first, with the design's own.

    Each is rounded down to four digits, so that f_ck/B = 1 keeps floor(B/f_ck) at 1 in the brick-wall sum.
    """
    bandwidth = _positive("bandwidth", bandwidth)
    values = {_positive("f_ck", design_f_ck)}
    for ratio in ratios:
        value = _positive("ratio", ratio) * bandwidth
        scale = 10 ** (math.floor(math.log10(value)) - 3)
        values.add(math.floor(value / scale * (1 + 1e-12)) * scale)
    return sorted(values)


@dataclass
class Point:
    f_ck: float
    ratio: float
    plan: Record
    prediction: Prediction
    passes: list = field(default_factory=list)
    failure: str = ""

    def alpha(self, index, static_gain):
        plus, minus = self.passes[index]
        return chopped_alpha(plus.demodulated, minus.demodulated, static_gain)

    def spread(self, static_gain):
        """The change from the first pass to the second and the drift over the window, in alpha."""
        plus, minus = self.passes[-1]
        change = abs(self.alpha(-1, static_gain) - self.alpha(0, static_gain))
        return change + (abs(plus.drift) + abs(minus.drift)) / (2 * LEVEL_V * static_gain)

    @property
    def non_overlap_s(self):
        return min(level.non_overlap_s for pair in self.passes for level in pair)

    @property
    def measured(self):
        return len(self.passes) == len(PASSES)


@dataclass(frozen=True)
class Miss:
    section: str
    case: str
    model: str
    predicted: str
    measured: str
    allowed: str
    reason: str


def alpha_misses(points, static):
    """Predictions of alpha further from the measured value than its spread and the sum's own truncation."""
    found = []
    for point in points:
        case = f"f_ck/B = {point.ratio:.3f} ({point.f_ck / 1e3:.4g} kHz)"
        if not point.measured:
            found.append(Miss("gain loss", case, "every model", "", "no figure", "", _plain(point.failure)))
            continue
        measured = point.alpha(-1, static.gain)
        spread = point.spread(static.gain)
        prediction = point.prediction
        hold = equivalent_hold_s(measured, prediction.response.alpha, point.f_ck, prediction.edge)
        phase = static.phase_deg(static.bandwidth)
        reasons = {
            "brick wall": ("the sum takes every harmonic under B at full gain and none above it, while the "
                           f"stage's response falls and lags under B ({phase:.0f} deg at B)"),
            "single pole": f"the stage lags more than one pole, {phase:.0f} deg at B against -45 deg",
            "simulated response": (
                f"the sum leaves out the dead time; a demodulator output held for {hold * 1e9:.0f} ns from before "
                f"each edge accounts for the difference (non-overlap {point.non_overlap_s * 1e9:.1f} ns at VDD/2)"
                if hold > 0 else "the transient lies under the sum, which a held demodulator output does not explain"),
        }
        for model, value, own in (("brick wall", prediction.brick_wall, 0.0),
                                  ("single pole", prediction.single_pole, 0.0),
                                  ("simulated response", prediction.response.alpha,
                                   prediction.response.truncation_error)):
            if abs(measured - value) > spread + own:
                found.append(Miss("gain loss", case, model, f"{value:.4f}", f"{measured:.4f}",
                                  f"{spread + own:.1e}", reasons[model]))
    return found


# bandwidth

def sine_level(time, output, frequency, periods, amplitude_v, gain):
    """Level in dB of the output's component at frequency against amplitude_v times gain, over the last
    whole periods, and its change from the period before the last to the last."""
    frequency = _positive("frequency", frequency)
    length = periods / frequency
    if time[-1] - time[0] < length * (1 - 1e-9):
        raise SimulationError(f"a record of {(time[-1] - time[0]) * 1e3:g} ms holds no {periods} periods of "
                              f"{frequency:g} Hz")
    end = time[-1]

    def level(start, stop):
        amplitude = abs(blockbench.tone(time, output, frequency, start, stop))
        return blockbench.decibels(amplitude / (amplitude_v * gain), "the sine's level")

    whole = level(end - length, end)
    if periods < 2:
        return whole, math.nan
    return whole, level(end - 1 / frequency, end) - level(end - 2 / frequency, end - 1 / frequency)


def half_power_frequency(frequencies, levels, target=HALF_POWER_DB):
    """Frequency at which the level falls through target, interpolated in log f between the sines that
    bracket it; sines that don't bracket it raise."""
    pairs = sorted(zip(frequencies, levels))
    if len(pairs) < 2:
        raise StudyError("the -3 dB point needs at least two sines")
    for frequency, level in pairs:
        if not (math.isfinite(frequency) and frequency > 0 and math.isfinite(level)):
            raise StudyError(f"a sine at {frequency!r} Hz reads {level!r} dB")
    for (low_f, low_level), (high_f, high_level) in zip(pairs, pairs[1:]):
        if low_level >= target >= high_level and low_level > high_level:
            share = (low_level - target) / (low_level - high_level)
            return math.exp(math.log(low_f) + share * math.log(high_f / low_f))
    raise StudyError(f"no two sines bracket {target:.2f} dB: levels "
                     f"{', '.join(f'{level:.2f}' for _, level in pairs)} dB")


def level_slope(frequencies, levels, at):
    """dB per unit of ln f between the two sines nearest to at on either side."""
    pairs = sorted(zip(frequencies, levels))
    for (low_f, low_level), (high_f, high_level) in zip(pairs, pairs[1:]):
        if low_f <= at <= high_f:
            return (high_level - low_level) / math.log(high_f / low_f)
    raise StudyError(f"{at:g} Hz lies outside the sines, {pairs[0][0]:g} to {pairs[-1][0]:g} Hz")


def two_pole_rise_bandwidth(poles):
    """ln 9/(2 pi t_r) of the step response of two real poles (Hz), from its 10 and 90 % times."""
    if len(poles) != 2:
        raise StudyError(f"two poles are needed, not {len(poles)}")
    first, second = sorted(_positive("pole", pole) for pole in poles)
    a, b = 2 * math.pi * first, 2 * math.pi * second
    if math.isclose(a, b, rel_tol=1e-6):
        b = a * (1 + 1e-6)

    def step(t):
        return 1 - (b * math.exp(-a * t) - a * math.exp(-b * t)) / (b - a)

    def when(level):
        low, high = 0.0, 50 / a
        for _ in range(200):
            middle = (low + high) / 2
            low, high = (middle, high) if step(middle) < level else (low, middle)
        return (low + high) / 2

    low, high = blockbench.RISE_LEVELS
    return math.log(9) / (2 * math.pi * (when(high) - when(low)))


# noise

@dataclass(frozen=True)
class RepeatSpread:
    mean: float
    deviation: float
    count: int

    @property
    def of_mean(self):
        return self.deviation / math.sqrt(self.count)


def repeat_spread(values):
    """Mean and sample standard deviation of repeated runs; two runs at least."""
    values = [float(value) for value in values]
    if len(values) < 2:
        raise StudyError(f"a spread needs at least two runs, not {len(values)}")
    if not all(math.isfinite(value) and value > 0 for value in values):
        raise StudyError(f"a repeated run gave {values}, not positive finite densities")
    return RepeatSpread(float(np.mean(values)), float(np.std(values, ddof=1)), len(values))


def nv(density):
    """V^2/Hz to nV/rtHz."""
    return math.sqrt(density) * 1e9


def techniques(s_bb, alpha, f_ck, bandwidth):
    """Baseband density of each technique for one amplifier: (name, factor over S_BB, density in V^2/Hz)."""
    rows = [("chopper", "S_BB/alpha", theory.chopper_noise_psd(s_bb, alpha)),
            ("auto-zero", "2B/f_ck S_BB", theory.auto_zero_noise_psd(s_bb, f_ck, bandwidth)),
            ("CDS", "4B/f_ck S_BB", theory.cds_noise_psd(s_bb, f_ck, bandwidth))]
    return [(name, formula, density / s_bb, density) for name, formula, density in rows]


def has_bench(config, name):
    benches = read_toml(StudyError, config).get("bench", [])
    if not isinstance(benches, list):
        raise StudyError(f"{config}: bench is not a list of tables")
    return any(isinstance(bench, dict) and bench.get("name") == name for bench in benches)


def row_value(values_csv, row, where):
    """A row's value at one corner from the values.csv of a signoff sim run."""
    path = Path(values_csv)
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise StudyError(f"{path}: can't be read ({error.strerror or error})") from error
    for entry in rows:
        if entry.get("row") == row and entry.get("where") == where:
            try:
                value = float(entry.get("value") or "")
            except ValueError as error:
                raise StudyError(f"{path}: row {row} at {where} is {entry.get('value')!r}") from error
            if not math.isfinite(value):
                raise StudyError(f"{path}: row {row} at {where} is {value}")
            return value
    raise StudyError(f"{path}: no value of row {row} at {where}")


def noise_bench(config, work, netlists):
    """The noise bench at typical by signoff sim: its row value and the other figures its post script printed.

    signoff reads the schematics from build/netlist, so the result says whether those match the study's.
    """
    out = Path(work) / "signoff_noise"
    command = ["signoff", "sim", str(Path(config).relative_to(ROOT) if Path(config).is_relative_to(ROOT) else config),
               "noise", "--schematic", "--corner", CORNER]
    try:
        result = subprocess.run([*command, "--out", str(out)], cwd=ROOT, capture_output=True, text=True,
                                timeout=1800)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise StudyError(f"{' '.join(command)}: {error}") from error
    Path(work).mkdir(parents=True, exist_ok=True)
    (Path(work) / "signoff_noise.log").write_text(result.stdout + result.stderr)
    value = row_value(out / "spec" / "values.csv", "noise", CORNER)
    post = out / "spec" / "noise" / CORNER / "post.log"
    figures = {}
    if post.exists():
        figures = {name: values[-1] for name, values in ngspice.parse_figures(post.read_text(), str(post)).items()}
    built = ROOT / "build" / "netlist"
    same = all((built / Path(path).name).exists() and filecmp.cmp(built / Path(path).name, path, shallow=False)
               for path in netlists)
    return {"inband_noise_nv": value, "figures": figures, "command": " ".join(command), "netlists_match": same}


# runs

TRAN_LINE = re.compile(r"^tran .*$", re.MULTILINE)


def spice_number(text):
    """A SPICE number with its optional scale, finite."""
    try:
        value = ngspice.spice_number(text)
    except ValueError as error:
        raise StudyError(str(error)) from error
    if not math.isfinite(value):
        raise StudyError(f"{text!r} is not a finite number")
    return value


def halved_step(deck):
    """The deck with the largest step of its one tran line halved: tmax where the line gives one, else tstep."""
    found = TRAN_LINE.findall(deck)
    if len(found) != 1:
        raise StudyError(f"{len(found)} tran lines where one is expected")
    fields = found[0].split()
    if len(fields) < 3:
        raise StudyError(f"{found[0]!r} gives no step and stop")
    index = 4 if len(fields) > 4 and fields[4].lower() != "uic" else 1
    fields[index] = f"{spice_number(fields[index]) / 2:.6g}"
    return TRAN_LINE.sub(lambda _: " ".join(fields), deck, count=1)


def bounded(read, vdd):
    """read, after every node of the run's nodes.raw has been held within the supplies."""
    def checked(folder):
        blockbench.bound_nodes(folder, vdd)
        return read(folder)
    return checked


class Runs:
    """ngspice runs of the study, each in its own folder under work, with progress and wall times.

    A run that fails, mostly by stepping onto a false point of the kit's resistor model at a clock
    edge, is run once more with its largest step halved, in a folder of its own.
    """

    def __init__(self, work, out):
        self.work = Path(work)
        self.out = out
        self.lock = threading.Lock()
        self.done = []
        self.retried = []
        self.total = 0

    def expect(self, count):
        with self.lock:
            self.total += count

    def note(self, name, what, seconds):
        with self.lock:
            self.done.append((name, what, seconds))
            print(f"[{len(self.done)}/{self.total}] {what}: {seconds:.0f} s", file=self.out, flush=True)

    def once(self, name, deck, what, read, options):
        folder = self.work / name
        if folder.exists():
            shutil.rmtree(folder)
        begin = time.monotonic()
        try:
            ngspice.run(deck, folder, title=f"chopper_amp study: {what}", timeout_s=3600, **options)
            return read(folder) if read else folder
        finally:
            self.note(name, what, time.monotonic() - begin)

    def run(self, name, deck, what, read=None, **options):
        try:
            return self.once(name, deck, what, read, options)
        except SimulationError as error:
            with self.lock:
                self.retried.append((name, str(error)))
                self.total += 1
            print(f"{what}: {error}; once more with the largest step halved", file=self.out, flush=True)
            return self.once(f"{name}_retry", halved_step(deck), f"{what}, step halved", read, options)


@dataclass
class Results:
    command: str
    corner: spec.Corner
    design_f_ck: float
    static: Static
    ota: dict
    points: list
    transfer: dict
    sines: list
    sine_failures: list
    filter_sections: list
    noise: dict
    noise_bench: dict
    runs: list
    retried: list = field(default_factory=list)
    wall_s: float = 0.0
    cpu_s: float = 0.0
    timing: BenchTiming | None = None


def _filter_sections(design):
    sections = design.get("plan", {}).get("filter")
    if not isinstance(sections, list) or len(sections) != 2:
        raise StudyError("the design needs two plan.filter sections")
    try:
        return [(float(section["r_ohm"]), float(section["c_f"])) for section in sections]
    except (KeyError, TypeError, ValueError) as error:
        raise StudyError("a plan.filter section has no r_ohm or c_f number") from error


def _relative(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def rewrite_doc(work, doc, out=sys.stdout):
    """doc/study again from the results that the last study run left in work."""
    path = Path(work) / RESULTS
    try:
        with open(path, "rb") as handle:
            results = pickle.load(handle)
    except (OSError, pickle.UnpicklingError, EOFError, AttributeError) as error:
        raise StudyError(f"{path}: no results of a study run ({error})") from error
    for written in write_doc(results, doc, work):
        print(f"wrote {_relative(written)}", file=out)
    return results


def estimate(plans, rise_hz, design_f_ck, noise_runs, noise_record_s, timing):
    """CPU seconds of each stage, before it runs."""
    transfer_s = timing.start + 2 * timing.pre_roll
    stages = {"static case, OTA bench and transfer bench": cpu_estimate_s(transfer_s, design_f_ck) + 20}
    stages["gain loss"] = sum(2 * sum(PASS_COST) * cpu_estimate_s(plan.stop_s, plan.f_ck) for plan in plans)
    stages["sines"] = sum(cpu_estimate_s(timing.start + timing.pre_roll + SINE_PERIODS / (factor * rise_hz),
                                         design_f_ck) for factor in SINE_FACTORS)
    if noise_runs:
        stages["chopped trnoise runs"] = noise_runs * NOISE_COST * cpu_estimate_s(noise_record_s, design_f_ck)
    return stages


def study(design_path, limits_path, config_path, workers, work, doc, command, noise_runs=NOISE_RUNS,
          out=sys.stdout):
    began = time.monotonic()
    cpu_before = resource.getrusage(resource.RUSAGE_CHILDREN)
    workers = int(workers)
    if workers < 1:
        raise StudyError(f"the study needs at least one worker, not {workers}")
    if noise_runs and noise_runs < 2:
        raise StudyError("the chopped noise needs at least two runs for its spread, or none")
    work, doc = Path(work), Path(doc)
    specification = spec.load_spec(limits_path)
    corner = specification.corner(CORNER)
    design = netlist.load_design(design_path)
    try:
        design_f_ck = _positive("clock.f_ck_hz", design["clock"]["f_ck_hz"])
    except (KeyError, TypeError) as error:
        raise StudyError(f"{design_path}: clock.f_ck_hz is missing") from error
    sections = _filter_sections(design)
    timing = bench_timing(load_plan(design_path, specification.corners), specification.corners)
    parameters = render_bench_parameters(timing, f"titrello study from {_relative(design_path)} and "
                                                 f"{_relative(limits_path)}")

    if work.exists():
        shutil.rmtree(work)
    written = netlist.write_netlists(design_path, work, ROOT / "cells")
    netlists = [path for path in written if path.suffix == ".spice"]
    header = ngspice.header(corner, netlists)
    transfer_body = bench_body("transfer", parameters=parameters)
    distortion_body = bench_body("distortion", parameters=parameters)
    ota_body = bench_body("ota")
    runs = Runs(work, out)

    noise_module = None
    noise_results = {}
    if noise_runs:
        try:
            from titrello import noise as noise_module
        except ImportError as error:
            noise_results = {"skipped": f"titrello.noise can't be imported ({error})"}
        else:
            if not hasattr(noise_module, "chopped_noise") or not hasattr(noise_module, "static_run"):
                noise_results = {"skipped": "titrello.noise has no static_run and chopped_noise"}
                noise_module = None
    else:
        noise_results = {"skipped": "the command asked for no chopped trnoise runs"}

    with ThreadPoolExecutor(max_workers=workers) as pool:
        print(f"{workers} worker{'s' if workers != 1 else ''}, runs under {_relative(work)}", file=out, flush=True)
        runs.expect(3)
        static_job = pool.submit(runs.run, "static", header + static_deck(transfer_body),
                                 "static case: .ac and DC gain", bounded(read_static, corner.vdd),
                                 figures_needed=False, singular_allowed=True)
        ota_job = pool.submit(runs.run, "ota", header + ota_body, "OTA bench",
                              lambda folder: otabench.figures(folder, corner.vdd))
        transfer_job = pool.submit(runs.run, "transfer", header + transfer_body, "transfer bench",
                                   bounded(lambda folder: blockbench.transfer(folder, corner.vdd), corner.vdd),
                                   figures_needed=False, singular_allowed=True)
        noise_static_job = None
        if noise_module:
            runs.expect(1)

            def noise_static():
                begin = time.monotonic()
                try:
                    return noise_module.static_run(corner, netlists, work / "noise" / "static", design_f_ck)
                finally:
                    runs.note("noise/static", "noise sources from the OTA's .noise", time.monotonic() - begin)

            noise_static_job = pool.submit(noise_static)

        static = static_job.result()
        transfer = transfer_job.result()
        rise = transfer["bandwidth_hz"]
        print(f"static gain {static.gain:.4f}, B {static.bandwidth / 1e3:.2f} kHz; transfer bench gain "
              f"{transfer['gain_db']:.3f} dB, rise-time bandwidth {rise:.1f} Hz", file=out, flush=True)

        plans = [record(f_ck, timing.start, timing.ramp) for f_ck in clock_frequencies(static.bandwidth, design_f_ck)]
        noise_record = 0.0
        if noise_module:
            noise_record = timing.start + noise_module.chopped_record(NOISE_SEGMENT_S, NOISE_SEGMENTS)
        stages = estimate(plans, rise, design_f_ck, noise_runs if noise_module else 0, noise_record, timing)
        for name, seconds in stages.items():
            print(f"estimate: {name}, about {seconds / 60:.1f} min of CPU", file=out)
        print(f"estimate: in all about {sum(stages.values()) / 60:.0f} min of CPU, "
              f"{sum(stages.values()) / 60 / workers:.0f} min on {workers} workers", file=out, flush=True)

        # the trnoise runs go first, because they are the longest
        noise_jobs = []
        if noise_module:
            # a fault in titrello.noise leaves its section empty with the reason, and the rest of the study stands
            try:
                noise_static_run = noise_static_job.result()
            except Exception as error:
                noise_results = {"skipped": f"the sources could not be sized ({type(error).__name__}: {error})"}
            else:
                runs.expect(noise_runs)

                def draw(index, seed):
                    begin = time.monotonic()
                    name = f"noise/run{index}" + ("" if seed == NOISE_SEED + index else f"_seed{seed}")
                    try:
                        return name, noise_module.chopped_noise(corner, netlists, work / name,
                                                                static=noise_static_run, seed=seed,
                                                                segment_s=NOISE_SEGMENT_S, segments=NOISE_SEGMENTS,
                                                                band=NOISE_BAND_HZ, timing=timing)
                    finally:
                        runs.note(name, f"chopped trnoise run {index}, seed {seed}", time.monotonic() - begin)

                # each run is a new draw, so one that steps onto a false point is replaced by another
                def noise_run(index):
                    try:
                        return draw(index, NOISE_SEED + index)
                    except Exception as error:
                        with runs.lock:
                            runs.retried.append((f"noise/run{index}", f"{type(error).__name__}: {error}"))
                            runs.total += 1
                        return draw(index, NOISE_SEED + noise_runs + index)

                noise_jobs = [pool.submit(noise_run, index) for index in range(1, noise_runs + 1)]
                noise_results = {"static": noise_static_run,
                                 "seeds": [NOISE_SEED + index for index in range(1, 2 * noise_runs + 1)]}

        def point_runs(plan, sign, first_start):
            levels, start = [], first_start
            for index in range(len(PASSES)):
                name = f"gain/{plan.f_ck / 1e3:.4g}k_{'plus' if sign > 0 else 'minus'}_{index + 1}"
                what = (f"f_ck {plan.f_ck / 1e3:.4g} kHz, input {sign * LEVEL_V * 1e3:+g} mV, pass {index + 1}")
                levels.append(runs.run(name, header + chopped_deck(transfer_body, plan, index, sign * LEVEL_V, start),
                                       what, bounded(lambda folder: read_chopped(folder, corner.vdd, plan.periods),
                                                     corner.vdd),
                                       figures_needed=False, singular_allowed=True))
                start = levels[-1].demodulated
            return levels

        point_jobs = []
        for plan in plans:
            prediction = predict(static, plan.f_ck)
            expected = static.gain * prediction.response.alpha * LEVEL_V
            runs.expect(2 * len(PASSES))
            point = Point(plan.f_ck, plan.f_ck / static.bandwidth, plan, prediction)
            point_jobs.append((point, [pool.submit(point_runs, plan, sign, sign * expected) for sign in (1, -1)]))

        dc_gain = 10 ** (transfer["gain_db"] / 20)

        def sine_read(frequency):
            def read(folder):
                time_points, run = blockbench.read_run(folder, "distortion", ("v(outp)", "v(outn)"), corner.vdd)
                return sine_level(time_points, run["v(outp)"] - run["v(outn)"], frequency, SINE_PERIODS,
                                  SINE_AMPLITUDE_V, dc_gain)
            return read

        runs.expect(len(SINE_FACTORS))
        sine_jobs = []
        for factor in SINE_FACTORS:
            frequency = float(f"{factor * rise:.5g}")
            sine_jobs.append((frequency, pool.submit(runs.run, f"sine/{frequency:.5g}hz",
                                                     header + sine_deck(distortion_body, frequency),
                                                     f"sine at {frequency:.5g} Hz",
                                                     bounded(sine_read(frequency), corner.vdd),
                                                     figures_needed=False, singular_allowed=True)))

        ota = ota_job.result()

        points = []
        for point, jobs in point_jobs:
            try:
                plus, minus = (job.result() for job in jobs)
                point.passes = list(zip(plus, minus))
            except (SimulationError, StudyError) as error:
                point.failure = str(error)
                print(f"f_ck {point.f_ck / 1e3:.4g} kHz gave no figure: {error}", file=out, flush=True)
            points.append(point)

        sines, sine_failures = [], []
        for frequency, job in sine_jobs:
            try:
                level, change = job.result()
                sines.append((frequency, level, change))
            except (SimulationError, StudyError) as error:
                sine_failures.append((frequency, str(error)))

        if noise_jobs:
            outcomes, folders, failures = [], [], []
            for index, job in enumerate(noise_jobs, start=1):
                try:
                    folder, outcome = job.result()
                    outcomes.append(outcome)
                    folders.append(folder)
                except Exception as error:
                    failures.append(f"run {index} ({type(error).__name__}: {error})")
            noise_results.update({"runs": outcomes, "folders": folders, "failures": failures})

    if has_bench(config_path, "noise"):
        try:
            bench = noise_bench(config_path, work, netlists)
        except StudyError as error:
            bench = {"skipped": f"signoff sim gave no figure ({error})"}
    else:
        bench = {"skipped": f"{_relative(config_path)} names no noise bench"}

    cpu_after = resource.getrusage(resource.RUSAGE_CHILDREN)
    results = Results(command=command, corner=corner, design_f_ck=design_f_ck, static=static, ota=ota,
                      points=points, transfer=transfer, sines=sines, sine_failures=sine_failures,
                      filter_sections=sections, noise=noise_results, noise_bench=bench, runs=sorted(runs.done),
                      retried=sorted(runs.retried), timing=timing)
    results.wall_s = time.monotonic() - began
    results.cpu_s = (cpu_after.ru_utime + cpu_after.ru_stime) - (cpu_before.ru_utime + cpu_before.ru_stime)
    with open(work / RESULTS, "wb") as handle:
        pickle.dump(results, handle)
    paths = write_doc(results, doc, work)
    for path in paths:
        print(f"wrote {_relative(path)}", file=out)
    print(f"the study took {results.wall_s / 60:.1f} min of wall time and {results.cpu_s / 60:.1f} min of CPU "
          f"in ngspice and signoff", file=out)
    return results


# document

def _table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "|".join(" --- " for _ in header) + "|"]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines) + "\n"


def _plot_footer(figure, text):
    figure.text(0.01, 0.005, textwrap.fill(text, 110), fontsize=7, color="0.35", ha="left", va="bottom")


def _save(figure, path, command):
    figure.savefig(path, dpi=110, metadata={"Software": command})


def measured_points(results):
    return [point for point in results.points if point.measured]


def plot_gain_loss(results, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    static = results.static
    ratios = np.logspace(math.log10(0.03), 0.0, CURVE_POINTS)
    response = theory.table_response(static.frequency, static.response)
    curve = [theory.alpha_from_response(response, ratio * static.bandwidth,
                                        odd_harmonics(ratio * static.bandwidth, static.frequency[-1],
                                                      CURVE_HARMONICS_MAX),
                                        max(1.0, static.peak)).alpha for ratio in ratios]
    brick = [theory.alpha_brick_wall(ratio, 1.0) for ratio in ratios]
    single = [theory.alpha_single_pole(ratio, 1.0) for ratio in ratios]

    # 1/alpha in full, and its excess over 1 on a log scale for the low end
    figure, (whole, excess) = plt.subplots(2, 1, figsize=(7, 8), sharex=True)
    points = measured_points(results)
    values = [point.alpha(-1, static.gain) for point in points]
    spreads = [point.spread(static.gain) for point in points]
    for axes, shown in ((whole, lambda alpha: 1 / alpha), (excess, lambda alpha: (1 / alpha - 1) * 100)):
        axes.semilogx(ratios, [shown(value) for value in brick], drawstyle="steps-post",
                      label="brick wall, Eq. 1.24")
        axes.semilogx(ratios, [shown(value) for value in single], label="single pole at B")
        axes.semilogx(ratios, [shown(value) for value in curve], label="sum over the static .ac response")
        if points:
            axes.errorbar([point.ratio for point in points], [shown(value) for value in values],
                          yerr=[abs(shown(value + spread) - shown(value)) for value, spread in zip(values, spreads)],
                          fmt="o", color="black", capsize=3, label="transient, chopped over static gain")
        axes.axvline(results.design_f_ck / static.bandwidth, color="0.6", linewidth=0.8)
        axes.grid(True, which="both", alpha=0.3)

    whole.plot([1.0], [REFERENCE_INVERSE_ALPHA_AT_B], marker="s", color="tab:red", linestyle="none")
    whole.annotate("1/alpha = 1.23 at f_ck = B (reference, section 1.4)", (1.0, REFERENCE_INVERSE_ALPHA_AT_B),
                   xytext=(0.1, 2.2), fontsize=8, arrowprops={"arrowstyle": "->", "color": "tab:red"})
    whole.set_ylabel("1 / alpha")
    whole.set_ylim(0.9, max([6.0] + [1.1 / value for value in values]))
    whole.legend(fontsize=8, loc="upper left")

    excess.set_yscale("log")
    excess.hlines(REFERENCE_EXCESS * 100, ratios[0], REFERENCE_EXCESS_RATIO, colors="tab:red", linestyles="dashed")
    excess.annotate("excess under 5 % for B > 10 f_ck (reference, section 1.4)",
                    (REFERENCE_EXCESS_RATIO, REFERENCE_EXCESS * 100), xytext=(0.045, 40), fontsize=8,
                    arrowprops={"arrowstyle": "->", "color": "tab:red"})
    excess.set_ylabel("1/alpha - 1 (%)")
    excess.set_xlabel(f"f_ck / B   (B = {static.bandwidth / 1e3:.1f} kHz; grey line at the design's f_ck)")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    _plot_footer(figure, f"{results.command}; corner {results.corner.name}; no random source; runs in "
                         "build/study/static and build/study/gain")
    _save(figure, path, results.command)
    plt.close(figure)


def plot_bandwidth(results, path, half_power):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import matplotlib.ticker

    figure, axes = plt.subplots(figsize=(6.5, 4.2))
    frequencies = [item[0] for item in results.sines]
    axes.semilogx(frequencies, [item[1] for item in results.sines], "o-", color="black",
                  label="sine, output over input times the chopped DC gain")
    axes.axhline(HALF_POWER_DB, color="0.5", linestyle="dotted")
    rise = results.transfer["bandwidth_hz"]
    axes.axvline(rise, color="tab:blue", label=f"rise-time bandwidth, {rise:.0f} Hz")
    if half_power:
        axes.axvline(half_power, color="tab:orange", linestyle="dashed", label=f"-3 dB by the sines, {half_power:.0f} Hz")
    axes.xaxis.set_major_formatter(matplotlib.ticker.ScalarFormatter())
    axes.xaxis.set_minor_formatter(matplotlib.ticker.ScalarFormatter())
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("level (dB)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    _plot_footer(figure, f"{results.command}; corner {results.corner.name}; no random source; runs in "
                         "build/study/transfer and build/study/sine")
    _save(figure, path, results.command)
    plt.close(figure)


def plot_noise(results, path, summary):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    runs = results.noise["runs"]
    figure, axes = plt.subplots(figsize=(9, 4.2))
    indices = range(1, len(runs) + 1)
    labels = [folder.split("/")[-1] for folder in noise_folders(results)]
    densities = [nv(run.density) for run in runs]
    axes.errorbar(indices, densities, yerr=[nv(run.density) * run.spread / 2 for run in runs], fmt="o",
                  color="black", capsize=3, label="chopped trnoise run, with its Welch spread")
    axes.axhline(nv(summary.mean), color="black", linestyle="dashed", label=f"mean of the runs, {nv(summary.mean):.1f}")
    axes.axhline(nv(runs[0].predicted), color="tab:blue", label=f"S_BB/alpha, {nv(runs[0].predicted):.1f}")
    if hasattr(runs[0], "folded_white") and hasattr(runs[0], "folded_flicker"):
        folded = nv(runs[0].folded_white + runs[0].folded_flicker)
        axes.axhline(folded, color="tab:green", label=f"fold of the source's white and 1/f parts, {folded:.1f}")
    value = results.noise_bench.get("inband_noise_nv")
    if value:
        axes.axhline(value, color="tab:orange", label=f"noise bench, {value:.1f}")
    devices = _without_bodies(results.noise_bench)
    if devices:
        axes.axhline(devices, color="tab:orange", linestyle="dotted",
                     label=f"noise bench without the resistor bodies, {devices:.1f}")
    axes.set_xticks(list(indices), labels)
    axes.set_xlabel("run folder under build/study/noise")
    axes.set_ylabel(f"input-referred density, {NOISE_BAND_HZ[0]:g} Hz to {NOISE_BAND_HZ[1] / 1e3:g} kHz (nV/rtHz)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8, loc="center left", bbox_to_anchor=(1.02, 0.5))
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    _plot_footer(figure, f"{results.command}; corner {results.corner.name}; {_seeds(results.noise)}; runs in "
                         "build/study/noise")
    _save(figure, path, results.command)
    plt.close(figure)


def _plain(text):
    """A message with the repository's own path left out."""
    return str(text).replace(f"{ROOT}/", "")


def _made_by(results, folders, seed="no random source"):
    names = [f"`build/study/{folder}`" for folder in folders]
    where = names[0] if len(names) == 1 else f"{', '.join(names[:-1])} and {names[-1]}"
    return f"Made by `{results.command}` at {results.corner.name}, {seed}, runs in {where}."


def _release(results):
    timing = results.timing
    return f"the release at {timing.start * 1e3:g} ms" if timing else "the release"


def _pre_roll(results):
    timing = results.timing
    return f" of {timing.pre_roll * 1e3:g} ms from the release at {timing.start * 1e3:g} ms" if timing else ""


def gain_loss_text(results):
    static, ota = results.static, results.ota
    points = measured_points(results)
    lines = ["## Gain loss", ""]
    lines += [
        "The static case holds CLK low, so both choppers stay in phase 2. Its .ac from 1 Hz to 100 MHz gives "
        "the response H of the gain stage at the OTA outputs, and a DC sweep of the differential input from "
        f"-{LEVEL_V * 1e3:g} mV to +{LEVEL_V * 1e3:g} mV gives the static gain at the demodulator output. Each "
        f"chopped run holds a constant input of +{LEVEL_V * 1e3:g} mV or -{LEVEL_V * 1e3:g} mV and starts as the "
        "transfer bench does, with the supply and IREF ramped from zero, CLK at the run's f_ck low through the ramp "
        f"and both outputs held until {_release(results)}. The chopped gain is the difference of the demodulator "
        f"output's means over the last whole clock periods divided by {2 * LEVEL_V * 1e3:g} mV. alpha is the "
        "chopped gain over the static gain at the same node.",
        "",
        "The demodulator output is read ahead of the filter. Its mean equals the filter output's mean once the "
        "filter has settled, because no DC current flows into the filter, while the filter itself would need "
        f"{theory.pre_roll(results.filter_sections) * 1e3:.1f} ms (eight time constants of its slowest pole) to "
        f"settle at every f_ck. The filter's {results.filter_sections[0][0] / 1e6:.1f} Mohm input resistor loads the "
        "demodulator only through the current that flows while the filter moves, so both outputs are held at the "
        "chopped value from the response sum in the first pass and at the first pass's result in the second. "
        "The first pass runs at "
        f"reltol {PASSES[0][0]:g} with steps of at most P/{PASSES[0][1]} and {PASSES[0][2] * 1e6:g} us, the second "
        f"at reltol {PASSES[1][0]:g} with P/{PASSES[1][1]} and {PASSES[1][2] * 1e6:g} us. From the first rising "
        f"edge of CLK after the release, each run settles for at least {SETTLE_PERIODS} periods and "
        f"{SETTLE_S * 1e6:g} us and averages over at least {WINDOW_PERIODS} "
        f"periods and {WINDOW_S * 1e6:g} us. The spread is the change from the first pass to the second plus the "
        "drift of the mean between the halves of the window.",
        "",
        f"The static case gives B = {static.bandwidth / 1e3:.2f} kHz (the OTA bench gives "
        f"{ota['closed_loop_bandwidth_khz']:.2f} kHz), a phase of {static.phase_deg(static.bandwidth):.1f} deg at B, "
        f"a static gain of {static.gain:.4f} at the demodulator output and {static.ac_gain:.4f} by .ac at the OTA "
        "outputs. The response sum runs over the odd harmonics up to 100 MHz or the 4001st, and its truncation "
        "bound counts in the allowed difference.",
        "",
    ]
    rows = []
    for point in results.points:
        prediction = point.prediction
        if not point.measured:
            rows.append([f"{point.ratio:.4f}", f"{point.f_ck / 1e3:.4g}", "no figure", "", f"{prediction.brick_wall:.4f}",
                         f"{prediction.single_pole:.4f}", f"{prediction.response.alpha:.4f}", "", ""])
            continue
        measured = point.alpha(-1, static.gain)
        hold = equivalent_hold_s(measured, prediction.response.alpha, point.f_ck, prediction.edge)
        rows.append([f"{point.ratio:.4f}", f"{point.f_ck / 1e3:.4g}", f"{measured:.4f}",
                     f"{point.spread(static.gain):.1e}", f"{prediction.brick_wall:.4f}",
                     f"{prediction.single_pole:.4f}", f"{prediction.response.alpha:.4f}",
                     f"{2 * point.non_overlap_s * point.f_ck * 100:.2f}", f"{hold * 1e9:.0f}"])
    lines.append(_table(["f_ck/B", "f_ck (kHz)", "alpha, transient", "spread", "brick wall", "single pole",
                         "response sum", "2 t_no f_ck (%)", "hold for the difference (ns)"], rows))
    lines += [_made_by(results, ["static", "gain"]), "", "![1/alpha against f_ck/B](gain_loss.png)", ""]

    if points:
        top = max(points, key=lambda point: point.f_ck)
        near_b = min(points, key=lambda point: abs(point.ratio - 1))
        tenth = min(points, key=lambda point: abs(point.ratio - REFERENCE_EXCESS_RATIO))
        design = min(points, key=lambda point: abs(point.f_ck - results.design_f_ck))
        holds = [equivalent_hold_s(point.alpha(-1, static.gain), point.prediction.response.alpha, point.f_ck,
                                   point.prediction.edge) * 1e9 for point in points]
        lines += [
            f"The reference's brick-wall sum gives 1/alpha = {REFERENCE_INVERSE_ALPHA_AT_B} at f_ck = B, where the "
            f"transient gives {1 / near_b.alpha(-1, static.gain):.2f} (f_ck/B = {near_b.ratio:.3f}) and the response "
            f"sum {1 / near_b.prediction.response.alpha:.2f}. For B above 10 f_ck the brick-wall excess 1/alpha - 1 "
            f"stays under {REFERENCE_EXCESS * 100:.0f} %. The transient gives "
            f"{(1 / tenth.alpha(-1, static.gain) - 1) * 100:.1f} % at f_ck/B = {tenth.ratio:.3f} and "
            f"{(1 / design.alpha(-1, static.gain) - 1) * 100:.1f} % at the design's {design.f_ck / 1e3:.4g} kHz "
            f"(f_ck/B = {design.ratio:.4f}).",
            "",
            f"The clock cell runs at every f_ck of the sweep. At the highest, {top.f_ck / 1e3:.4g} kHz, the phases "
            f"are {top.non_overlap_s * 1e9:.1f} ns apart at VDD/2, which is "
            f"{top.non_overlap_s * top.f_ck * 2 * 100:.2f} % of the half period. A dead time that silenced the "
            "output would lower the gain by about 2 t_no f_ck. Here the output chopper's transmission gates are off "
            "around each edge, and the demodulator output then holds the level from before the edge on the filter's "
            "input resistor, which raises the mean instead. The last column gives the hold that would account for the difference "
            "between the transient and the response sum, 4 f_ck y_end t_hold, with y_end the stage output at the end "
            "of a half period from the same response; it lies between "
            f"{min(holds):.0f} and {max(holds):.0f} ns over the sweep.",
            "",
        ]
    if points:
        apart = max(abs(level.filter_input - level.demodulated) for point in points for level in point.passes[-1])
        lines += [f"Over the windows of the second pass the means of the filter's first node and of the "
                  f"demodulator output lie at most {apart * 1e6:.0f} uV apart.", ""]
    transfer_gain = 10 ** (results.transfer["gain_db"] / 20)
    design_points = [point for point in points if math.isclose(point.f_ck, results.design_f_ck)]
    if design_points:
        chopped = design_points[0].alpha(-1, static.gain) * static.gain
        lines += [
            f"At the design's f_ck the chopped gain at the demodulator output is {chopped:.3f}, and the transfer "
            f"bench reads {transfer_gain:.3f} at the filter output from a 4 mV step ({(transfer_gain / chopped - 1) * 100:+.2f} %).",
            "",
        ]
    return lines


def _seeds(noise):
    seeds = noise.get("seeds", [])
    return (f"seeds {seeds[0]} to {seeds[-1]} by .option seed, which trnoise does not follow" if seeds
            else "no seed")


def _without_bodies(bench):
    """The noise bench's figure with the resistor bodies' power taken out, in nV/rtHz, where it printed both."""
    bodies = bench.get("figures", {}).get("resistor_bodies_nv")
    total = bench.get("inband_noise_nv")
    if bodies is None or total is None or not total > bodies:
        return None
    return math.sqrt(total**2 - bodies**2)


def noise_summary(results):
    runs = results.noise.get("runs", [])
    if len(runs) < 2:
        return None
    return repeat_spread([run.density for run in runs])


def noise_folders(results):
    """The run folder of each chopped trnoise figure.

    Results written before the folders were kept are mapped back by the study's own naming: a run that
    failed once was drawn again in run{index}_seed{seed}.
    """
    noise = results.noise
    if "folders" in noise:
        return noise["folders"]
    count = len(noise.get("seeds", [])) // 2
    retried = {name for name, _ in results.retried}
    failed = {int(text.split()[1]) for text in noise.get("failures", [])}
    folders = [f"noise/run{index}" if f"noise/run{index}" not in retried
               else f"noise/run{index}_seed{NOISE_SEED + count + index}"
               for index in range(1, count + 1) if index not in failed]
    if len(folders) != len(noise["runs"]):
        raise StudyError("the chopped trnoise figures can't be matched to their run folders")
    return folders


def noise_predictions(results):
    """(name, density in V^2/Hz, reason for a miss) of each prediction of the chopped trnoise runs."""
    runs, bench = results.noise["runs"], results.noise_bench
    first = runs[0]
    corner_hz = results.noise["static"].sources.corner_hz
    flicker = (f"S_BB/alpha holds the white part alone, while the source also carries the 1/f part (corner "
               f"{corner_hz / 1e3:.2f} kHz), which folds into the baseband" if corner_hz else
               "S_BB/alpha leaves out the source's sinc^4 shape and the stage's response at the clock harmonics")
    found = [("S_BB/alpha", first.predicted, flicker)]
    if hasattr(first, "folded_white") and hasattr(first, "folded_flicker"):
        found.append(("fold of the source's white and 1/f parts", first.folded_white + first.folded_flicker,
                      "the fold takes the source's spectrum at the odd clock harmonics and leaves out what the "
                      "choppers add themselves"))
    if "inband_noise_nv" in bench:
        found.append(("noise bench, inband_noise_nv", (bench["inband_noise_nv"] * 1e-9)**2,
                      "the bench counts every resistor, the switches and the source, which the trnoise run leaves "
                      "out"))
    return found


def noise_text(results):
    lines = ["## Chopped noise", ""]
    noise, bench = results.noise, results.noise_bench
    runs = noise.get("runs", [])
    summary = noise_summary(results)
    if summary is None:
        reason = noise.get("skipped") or "; ".join(noise.get("failures", [])) or "fewer than two runs gave a figure"
        lines += [f"The chopped trnoise runs were not made or gave too few figures: {_plain(reason)}.", ""]
    else:
        static = noise["static"]
        first = runs[0]
        referral = getattr(first, "referral", None)
        lines += [
            "titrello.noise sizes a trnoise source from the OTA's static .noise at the OTA input (its white part "
            "from 20 to 100 kHz and, where the spectrum has a corner, a 1/f part), and places it in series with the "
            "OTA's plus input of the whole block. With CLK running at the design's f_ck, the Welch density of the "
            f"differential output from {NOISE_BAND_HZ[0]:g} Hz to {NOISE_BAND_HZ[1] / 1e3:g} kHz, where the chopped "
            "density is flat, is divided by the squared chopped gain, alpha times the static "
            "gain times the filter's response. Each run is a new draw, because trnoise does not repeat between "
            "runs whatever the seed, so the spread is taken from the repeated runs.",
            "",
            f"The source is `{first.source}` (S_BB = {nv(first.s_bb):.2f} nV/rtHz at the OTA input"
            + (f", flicker corner {static.sources.corner_hz / 1e3:.2f} kHz" if static.sources.corner_hz else "")
            + f"), and alpha = {first.alpha:.4f} comes from the static response at the design's f_ck."
            + (f" S_BB/alpha refers S_BB to the block's input by {referral:.4f}, the squared ratio of the gain from "
               "the OTA's input to the closed-loop gain." if referral else ""),
            "",
        ]
        rows = [[f"build/study/{folder}", f"{nv(run.density):.2f}", f"{run.spread * 100:.1f}", run.segments, run.bins,
                 f"{run.analysis_s:.0f}"] for folder, run in zip(noise_folders(results), runs)]
        lines.append(_table(["run folder", "density (nV/rtHz)", "Welch spread of the power (%)", "segments", "bins",
                             "analysis (s)"], rows))
        lines += [_made_by(results, ["noise"], _seeds(noise)), ""]
        if noise.get("failures"):
            lines += [f"Runs that failed twice: {_plain('; '.join(noise['failures']))}.", ""]
        allowed = NOISE_SIGMAS * summary.of_mean
        rows = [["mean of the runs", f"{nv(summary.mean):.2f}",
                 f"{summary.deviation / summary.mean * 100:.1f} % a run, {summary.of_mean / summary.mean * 100:.1f} % "
                 f"the mean ({summary.count} runs)"]]
        rows += [[name, f"{nv(value):.2f}", f"{(value / summary.mean - 1) * 100:+.1f} % from the mean"]
                 for name, value, _ in noise_predictions(results)]
        devices = _without_bodies(bench)
        if devices:
            rows.append(["noise bench without the resistor bodies", f"{devices:.2f}",
                         f"{((devices * 1e-9)**2 / summary.mean - 1) * 100:+.1f} % from the mean"])
        lines.append(_table(["figure", "density (nV/rtHz)", "spread or difference in power"], rows))
        lines += [f"A prediction misses when it lies more than {NOISE_SIGMAS:g} standard deviations of the mean "
                  f"({allowed / summary.mean * 100:.1f} % in power) from the mean of the runs. Each run averages "
                  f"{runs[0].bins} Welch bins of {runs[0].segments} segments from {NOISE_BAND_HZ[0]:g} Hz to "
                  f"{NOISE_BAND_HZ[1] / 1e3:g} kHz, so a run alone spreads by about {runs[0].spread * 100:.0f} % in "
                  "power.", "",
                  "![chopped trnoise runs against the predictions](noise.png)", ""]
    if "inband_noise_nv" in bench:
        figures = bench["figures"]
        parts = ", ".join(f"{name} {figures[name]:.2f}" for name in ("folded_nv", "post_demodulator_nv",
                                                                    "resistor_bodies_nv") if name in figures)
        text = (f"The noise bench's figure comes from `{bench['command']}`, whose post script printed "
                f"inband_noise_nv {bench['inband_noise_nv']:.2f}" + (f" ({parts} nV/rtHz)" if parts else "")
                + ". It holds every device and resistor of the block, while the trnoise source carries the OTA and "
                "the bias alone. Without the resistor bodies' power (the square root of the difference of the "
                "squares) it still holds the switches, the source and the devices after the demodulator. signoff "
                "reads the schematics from build/netlist, which ")
        if bench["netlists_match"]:
            text += "match the study's own netlists at the time of the run."
        else:
            text += "differ from the study's own netlists at the time of the run"
            if "rf1_kohm" in figures:
                text += (f": the bench's first filter resistor reads {figures['rf1_kohm']:.0f} kohm against "
                         f"{results.filter_sections[0][0] / 1e3:.0f} kohm in the design's plan.filter")
            text += ", so the bench's figure belongs to an older netlist."
        lines += [text, ""]
    else:
        lines += [f"The noise bench's figure is left out: {bench.get('skipped', 'no figure')}.", ""]
    return lines


def noise_misses(results):
    summary = noise_summary(results)
    if summary is None:
        return []
    allowed = NOISE_SIGMAS * summary.of_mean
    return [Miss("chopped noise", f"{results.corner.name}, {summary.count} runs", name, f"{nv(value):.2f} nV/rtHz",
                 f"{nv(summary.mean):.2f} nV/rtHz", f"{allowed / summary.mean * 100:.1f} % in power", reason)
            for name, value, reason in noise_predictions(results) if abs(value - summary.mean) > allowed]


def techniques_text(results):
    static, ota = results.static, results.ota
    s_bb = (ota["input_noise_nv"] * 1e-9)**2
    design_points = [point for point in measured_points(results) if math.isclose(point.f_ck, results.design_f_ck)]
    if design_points:
        alpha, source = design_points[0].alpha(-1, static.gain), "the transient at the design's f_ck"
    else:
        alpha = predict(static, results.design_f_ck).response.alpha
        source = "the response sum, because the transient at the design's f_ck gave no figure"
    rows = [[name, formula, f"{factor:.3f}", f"{nv(density):.1f}"]
            for name, formula, factor, density in techniques(s_bb, alpha, results.design_f_ck, static.bandwidth)]
    return [
        "## Chopper, auto-zero and CDS", "",
        f"The same amplifier, with S_BB = {ota['input_noise_nv']:.2f} nV/rtHz (the OTA bench's white input density "
        f"from its static .noise, 20 to 100 kHz), B = {static.bandwidth / 1e3:.2f} kHz from the static .ac and "
        f"f_ck = {results.design_f_ck / 1e3:g} kHz, gives the baseband densities of Table 1.1 of the reference. "
        f"alpha = {alpha:.4f} comes from {source}.", "",
        _table(["technique", "density", "over S_BB", "nV/rtHz"], rows),
        _made_by(results, ["ota", "static", "gain"]), "",
    ]


def bandwidth_result(results):
    """-3 dB frequency of the sines and its spread as a share, or the reason there is none."""
    if not results.sines:
        return None, None, "no sine gave a figure"
    frequencies = [item[0] for item in results.sines]
    levels = [item[1] for item in results.sines]
    try:
        half_power = half_power_frequency(frequencies, levels)
    except StudyError as error:
        return None, None, str(error)
    slope = level_slope(frequencies, levels, half_power)
    changes = [abs(item[2]) for item in results.sines if math.isfinite(item[2])]
    spread = max(changes) / abs(slope) if changes and slope else math.nan
    return half_power, spread, ""


def bandwidth_text(results):
    transfer = results.transfer
    rise = transfer["bandwidth_hz"]
    half_power, spread, problem = bandwidth_result(results)
    poles = theory.ladder_poles(results.filter_sections)
    ladder_rise = two_pole_rise_bandwidth(poles)
    ladder_half = theory.ladder_bandwidth(results.filter_sections)
    lines = [
        "## Bandwidth", "",
        f"The transfer bench at {results.corner.name} steps the input by 4 mV with CLK at 10 kHz and reads the "
        f"rise-time bandwidth ln 9/(2 pi t_r) = {rise:.1f} Hz from the 10 and 90 % times of the output, "
        f"with a chopped gain of {transfer['gain_db']:.3f} dB. The -3 dB point "
        f"is found from {len(SINE_FACTORS)} sines of {SINE_AMPLITUDE_V * 1e3:g} mV from "
        f"{SINE_FACTORS[0]:g} to {SINE_FACTORS[-1]:g} times the rise-time bandwidth, each run as the distortion "
        f"bench and read over {SINE_PERIODS} periods that follow the bench's pre-roll{_pre_roll(results)} "
        "against the chopped DC gain. The -3.01 dB point is interpolated in log f between the two sines that "
        "bracket it. Its spread is the largest change of a sine's level from its second-last period to its last, "
        "divided by the slope there. It leaves out the benches' own tolerance (reltol 1e-3, steps of at most "
        "1 us), which both the transfer bench and the sines share.", "",
    ]
    rows = [[f"{frequency:.1f}", f"{frequency / rise:.3f}", f"{level:.3f}", f"{change:+.4f}"]
            for frequency, level, change in results.sines]
    rows += [[f"{frequency:.1f}", f"{frequency / rise:.3f}", "no figure", _plain(reason)] for frequency, reason in
             results.sine_failures]
    lines.append(_table(["frequency (Hz)", "over the rise-time bandwidth", "level (dB)",
                         "change over the last period (dB)"], rows))
    if half_power:
        lines += [
            f"The sines cross -3.01 dB at {half_power:.1f} Hz (spread {spread * 100:.2f} %), so the rise-time "
            f"bandwidth lies {(rise / half_power - 1) * 100:+.2f} % from it. For the filter's two poles alone "
            f"({poles[0]:.0f} and {poles[1]:.0f} Hz from the design's plan.filter) the rise time gives "
            f"{ladder_rise:.1f} Hz against a -3 dB point of {ladder_half:.1f} Hz ({(ladder_rise / ladder_half - 1) * 100:+.2f} %).",
            "",
        ]
    else:
        lines += [f"No -3 dB point was found: {problem}.", ""]
    lines += [_made_by(results, ["transfer", "sine"]), "", "![sine levels around the -3 dB point](bandwidth.png)", ""]
    return lines


def bandwidth_misses(results):
    half_power, spread, problem = bandwidth_result(results)
    rise = results.transfer["bandwidth_hz"]
    if half_power is None:
        return [Miss("bandwidth", results.corner.name, "rise-time bandwidth", f"{rise:.1f} Hz", "no figure", "",
                     problem)]
    if abs(rise / half_power - 1) <= spread:
        return []
    poles = theory.ladder_poles(results.filter_sections)
    expected = two_pole_rise_bandwidth(poles) / theory.ladder_bandwidth(results.filter_sections) - 1
    return [Miss("bandwidth", results.corner.name, "rise-time bandwidth", f"{rise:.1f} Hz", f"{half_power:.1f} Hz",
                 f"{spread * 100:.2f} %",
                 f"ln 9/(2 pi t_r) is exact for one pole; the filter's two poles alone put it {expected * 100:+.1f} % "
                 "from their -3 dB point")]


def write_doc(results, doc, work):
    doc = Path(doc)
    doc.mkdir(parents=True, exist_ok=True)
    for old in list(doc.glob("*.png")) + [doc / "README.md"]:
        if old.exists():
            old.unlink()

    paths = []
    if measured_points(results):
        plot_gain_loss(results, doc / "gain_loss.png")
        paths.append(doc / "gain_loss.png")
    half_power, _, _ = bandwidth_result(results)
    if results.sines:
        plot_bandwidth(results, doc / "bandwidth.png", half_power)
        paths.append(doc / "bandwidth.png")
    summary = noise_summary(results)
    if summary is not None:
        plot_noise(results, doc / "noise.png", summary)
        paths.append(doc / "noise.png")

    corner = results.corner
    lines = [
        f"Generated by `{results.command}`; remake it with that command or `make study`, not by hand.", "",
        "# chopper_amp study", "",
        "The study holds titrello's predictions for chopper_amp against transient runs of the whole block at the "
        f"typical corner ({corner.process}, {corner.vdd:g} V, {corner.temp:g} C), netlisted from "
        "design/chopper_amp.toml into build/study/netlist. Every run has its own folder under build/study/ and one "
        "ngspice thread. No run carries a random source except the chopped trnoise runs.", "",
    ]
    lines += gain_loss_text(results)
    lines += noise_text(results)
    lines += techniques_text(results)
    lines += bandwidth_text(results)

    found = alpha_misses(results.points, results.static) + noise_misses(results) + bandwidth_misses(results)
    lines += ["## Listed misses", ""]
    if found:
        lines += ["Each prediction below lies further from its transient than the stated spread allows.", "",
                  _table(["section", "case", "prediction", "predicted", "transient", "allowed", "reason"],
                         [[miss.section, miss.case, miss.model, miss.predicted, miss.measured, miss.allowed,
                           miss.reason] for miss in found])]
    else:
        lines += ["Every prediction lies within the stated spread of its transient.", ""]

    lines += ["## Runs", "",
              f"The study took {results.wall_s / 60:.1f} min of wall time and {results.cpu_s / 60:.1f} min of CPU "
              "in its child processes.", "",
              _table(["run folder", "run", "wall time (s)"],
                     [[f"build/study/{name}", what, f"{seconds:.0f}"] for name, what, seconds in results.runs])]
    if results.retried:
        lines += ["A run that failed was run once more with its largest step halved (a trnoise run with another "
                  "draw), in a folder of its own. These failed first. An exit of -15 is a SIGTERM, which the study "
                  "never sends.", "",
                  _table(["run folder", "failure"], [[f"build/study/{name}", _plain(reason)]
                                                     for name, reason in results.retried])]
    readme = doc / "README.md"
    readme.write_text("\n".join(lines))
    return [readme, *paths]
