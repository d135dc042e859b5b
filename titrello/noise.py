"""trnoise sources sized from the OTA's static .noise, Welch spectra of transient records, and the
static and chopped transients of the noise study.

Densities are one-sided, in V^2/Hz, unless a name says otherwise.
"""

import math
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy import signal

from titrello import blockbench, netlist, ngspice, otabench, plan, spec, theory
from titrello.noisebench import design_f_ck
from titrello.ngspice import SimulationError

ROOT = Path(__file__).resolve().parent.parent
OTA_BENCH = ROOT / "benches" / "ota.sp"
TRANSFER_BENCH = ROOT / "benches" / "transfer.sp"
DESIGN = ROOT / "design" / "chopper_amp.toml"
CELLS = ROOT / "cells"

WHITE_BAND_HZ = otabench.WHITE_BAND_HZ
BASEBAND_HZ = (10.0, 100.0)
HARMONICS = 199

# the flicker fit takes the .noise points up to half the corner, where the excess over the white
# density is about as large as the white density or larger, so the subtraction barely moves it
FLICKER_FIT_SHARE = 0.5
FLICKER_FIT_POINTS = 3

# ngspice accepts 1/f exponents between 0 and 2 only
FLICKER_EXPONENTS = (0.0, 2.0)

# the source's own band 1/(2 NT) is five times the highest frequency that matters, B or the fifth
# clock harmonic; the interpolation's sinc^4 then takes 6 % of the density at B and 0.25 % of the
# chopped baseband density for a single-pole B of 14.5 f_ck
SOURCE_BAND_FACTOR = 5.0
SOURCE_HARMONIC = 5
STEP_GRID_S = 10e-9

# Welch: Hann window, segments overlapping by half
OVERLAP = 0.5
MIN_SEGMENT_POINTS = 16
BAND_EDGE = 1e-9

STATIC_SEED = 7
STATIC_SEGMENT_S = 0.25e-3
STATIC_PRE_ROLL_S = 20e-6

# the filter's slowest pole lies above the 400 Hz bandwidth row, so 2 ms from the release of the
# outputs is at least five of its time constants
CHOPPED_PRE_ROLL_S = 2e-3
CHOPPED_SEGMENT_S = 20e-3
CHOPPED_SEGMENTS = 3

ANALYSIS_TIME = re.compile(r"^Total analysis time \(seconds\) = (\S+)", re.MULTILINE)


class NoiseError(ValueError):
    """A spectrum, a record or a source setting that can't be used."""


def _positive(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise NoiseError(f"{name} must be a positive finite number, not {value!r}")
    return float(value)


def _spectrum(frequency, density):
    return theory.checked_spectrum(frequency, density, NoiseError)


# source sizing

def white_density(frequency, density, band=WHITE_BAND_HZ):
    """Mean power of an amplitude spectrum (V/rtHz) over the points within band, as the OTA bench takes it."""
    frequency, density = _spectrum(frequency, density)
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if inside.sum() < 3:
        raise NoiseError(f"the spectrum has {inside.sum()} points from {band[0]:g} to {band[1]:g} Hz, 3 are needed")
    return float(np.mean(density[inside]**2))


def flicker_corner(frequency, density, white):
    """First frequency at which the power falls through twice the white density, in log f and log S as
    the OTA bench takes it, or None where the first point already lies below that."""
    frequency, density = _spectrum(frequency, density)
    power = density**2
    level = 2.0 * _positive("white density", white)
    above = power >= level
    if not above[0]:
        return None
    falls = np.nonzero(above[:-1] & ~above[1:])[0]
    if not falls.size:
        raise NoiseError(f"the density stays above twice its white level up to {frequency[-1]:g} Hz")
    k = falls[0]
    share = math.log(power[k] / level) / math.log(power[k] / power[k + 1])
    return math.exp(math.log(frequency[k]) + share * math.log(frequency[k + 1] / frequency[k]))


@dataclass(frozen=True)
class Flicker:
    coefficient: float
    exponent: float
    band_hz: tuple


def flicker_fit(frequency, density, white, corner):
    """S - S_white = coefficient / f^exponent, fitted in log-log from the first point to half the corner."""
    frequency, density = _spectrum(frequency, density)
    white = _positive("white density", white)
    top = FLICKER_FIT_SHARE * _positive("corner", corner)
    inside = frequency <= top
    excess = density[inside]**2 - white
    if inside.sum() < FLICKER_FIT_POINTS:
        raise NoiseError(f"{inside.sum()} points lie under half the {corner:g} Hz corner, the flicker fit needs "
                         f"{FLICKER_FIT_POINTS}")
    if np.any(excess <= 0):
        raise NoiseError(f"the density dips to the white level under {top:g} Hz, so no 1/f part can be fitted")
    slope, intercept = np.polyfit(np.log(frequency[inside]), np.log(excess), 1)
    exponent = -float(slope)
    if not FLICKER_EXPONENTS[0] < exponent < FLICKER_EXPONENTS[1]:
        raise NoiseError(f"the fitted 1/f exponent is {exponent:.3g}, trnoise takes {FLICKER_EXPONENTS[0]:g} "
                         f"to {FLICKER_EXPONENTS[1]:g}")
    return Flicker(math.exp(intercept), exponent, (float(frequency[0]), top))


def source_step(bandwidth, f_ck):
    """NT on a 10 ns grid, so that 1/(2 NT) is at least five times B or the fifth clock harmonic,
    whichever is higher."""
    top = max(_positive("bandwidth", bandwidth), SOURCE_HARMONIC * _positive("f_ck", f_ck))
    step = math.floor(1.0 / (2.0 * SOURCE_BAND_FACTOR * top) / STEP_GRID_S + 1e-9) * STEP_GRID_S
    if step <= 0:
        raise NoiseError(f"a band of {top:g} Hz needs a step under the {STEP_GRID_S:g} s grid")
    return step


def white_rms(white, step):
    """NA of trnoise, or sigma of trrandom, for a one-sided low-frequency density of 2 NA^2 NT."""
    return math.sqrt(_positive("white density", white) / (2.0 * _positive("step", step)))


# The 1/f part of trnoise was measured on a lone source into 1 kohm (lone_source_deck), NAMP 1 mV,
# six runs of 100 000 points averaged for each setting. Against flicker_density the Welch density read
# 0.96, 0.97, 0.99, 0.99 and 1.00 over 20 to 100 Hz, 0.1 to 1 kHz, 1 to 5 kHz, 5 to 20 kHz and 20 to
# 49 kHz at NALPHA 1 and NT 10 us; 0.91, 0.99, 0.98 and 0.99 from 0.1 kHz up at NALPHA 1 and NT 1 us;
# 0.97 to 1.00 at NALPHA 0.5 and NT 10 us. At NALPHA 1.5 it falls short, 0.71 rising to 0.92 over the
# same bands at NT 10 us. A numpy copy of ngspice's generator (Kasdin's filter applied by one circular
# FFT over the record's length rounded up to a power of 2) falls short alike, so the shortfall comes
# from the filter's truncation, and it grows with the exponent.

def flicker_density(amplitude, exponent, step, frequency):
    """One-sided density of the 1/f sequence of trnoise(0 NT NALPHA NAMP), 2 NAMP^2 NT |2 sin(pi f NT)|^-NALPHA,
    before the interpolation's sinc^4."""
    frequency = np.asarray(frequency, dtype=float)
    return 2.0 * amplitude**2 * step * np.abs(2.0 * np.sin(math.pi * frequency * step))**(-exponent)


def flicker_amplitude(coefficient, exponent, step):
    """NAMP whose density at f << 1/NT, 2 NAMP^2 NT (2 pi f NT)^-NALPHA, equals coefficient / f^NALPHA."""
    coefficient = _positive("flicker coefficient", coefficient)
    step = _positive("step", step)
    if not FLICKER_EXPONENTS[0] < exponent < FLICKER_EXPONENTS[1]:
        raise NoiseError(f"trnoise takes 1/f exponents from {FLICKER_EXPONENTS[0]:g} to {FLICKER_EXPONENTS[1]:g}, "
                         f"not {exponent!r}")
    return math.sqrt(coefficient * (2.0 * math.pi * step)**exponent / (2.0 * step))


@dataclass(frozen=True)
class Sources:
    white: float
    step: float
    rms: float
    corner_hz: float | None = None
    flicker: Flicker | None = None
    flicker_rms: float | None = None


def size_sources(frequency, density, bandwidth, f_ck):
    """trnoise settings for an input-referred amplitude spectrum (V/rtHz): its white density over the
    white band and, where it has a flicker corner, its 1/f part."""
    white = white_density(frequency, density)
    step = source_step(bandwidth, f_ck)
    corner = flicker_corner(frequency, density, white)
    if corner is None:
        return Sources(white, step, white_rms(white, step))
    fit = flicker_fit(frequency, density, white, corner)
    return Sources(white, step, white_rms(white, step), corner, fit,
                   flicker_amplitude(fit.coefficient, fit.exponent, step))


def trnoise_line(sources):
    if sources.flicker is None:
        return f"trnoise({sources.rms:.6g} {sources.step:.6g} 0 0)"
    return (f"trnoise({sources.rms:.6g} {sources.step:.6g} {sources.flicker.exponent:.6g} "
            f"{sources.flicker_rms:.6g})")


def trrandom_line(white, step):
    """A Gaussian value held for TS with the same low-frequency density as the white part, 2 sigma^2 TS.

    Holding shapes it by sinc^2(f TS), where trnoise's interpolation gives sinc^4(f NT).
    """
    return f"trrandom(2 {_positive('step', step):.6g} 0 {white_rms(white, step):.6g} 0)"


def held_shape(frequency, step):
    return np.sinc(np.asarray(frequency, dtype=float) * step)**2


# Welch spectra

def resample(time, values, step, start=None):
    """The record on a uniform grid from start (or its first point), by linear interpolation.

    ngspice's points are never uniform, since it cuts its steps at breakpoints and on truncation
    error, so the record is resampled rather than run at a fixed step. The decks cap the step at the
    noise source's own step, which the grid step follows, so every grid point lies between computed
    points about one step apart or closer.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    step = _positive("grid step", step)
    if time.ndim != 1 or time.shape != values.shape:
        raise NoiseError("a record needs one value at each time point")
    if time.size < 2:
        raise NoiseError(f"a record of {time.size} point{'s' if time.size != 1 else ''} has no span")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise NoiseError("a record holds a value that is not finite")
    backwards = np.nonzero(np.diff(time) < 0)[0]
    if backwards.size:
        raise NoiseError(f"time runs backwards after point {backwards[0]}")
    begin = time[0] if start is None else float(start)
    if not time[0] <= begin < time[-1]:
        raise NoiseError(f"the record runs from {time[0]:g} to {time[-1]:g} s, not from {begin:g} s on")
    count = int(math.floor((time[-1] - begin) / step * (1 + 1e-12))) + 1
    grid = begin + step * np.arange(count)
    return grid, np.interp(grid, time, values)


@dataclass(frozen=True)
class Spectrum:
    frequency: np.ndarray
    density: np.ndarray
    segments: int
    window: np.ndarray
    hop: int


def welch(time, values, step, segment_s, start=None):
    """One-sided Welch density of a record, Hann segments of segment_s overlapping by half.

    The grid step is step, stretched by less than half a part in the segment's point count so that a
    segment holds a whole number of points and the bins fall on multiples of 1/segment_s.
    """
    size = int(round(_positive("segment", segment_s) / _positive("grid step", step)))
    if size < MIN_SEGMENT_POINTS:
        raise NoiseError(f"a segment of {segment_s:g} s holds {size} grid points, {MIN_SEGMENT_POINTS} are needed")
    step = segment_s / size
    grid, samples = resample(time, values, step, start)
    if samples.size < size:
        raise NoiseError(f"a record of {grid[-1] - grid[0]:g} s is shorter than one segment of {segment_s:g} s")
    hop = size - int(round(OVERLAP * size))
    segments = (samples.size - size) // hop + 1
    window = signal.get_window("hann", size)
    frequency, density = signal.welch(samples[:(segments - 1) * hop + size], fs=1.0 / step, window=window,
                                      noverlap=size - hop, detrend="constant", scaling="density")
    return Spectrum(frequency, density, segments, window, hop)


def band_spread(window, hop, segments, first, count):
    """Relative standard deviation of a Welch density averaged over count adjacent bins from bin first,
    for Gaussian noise whose density is flat across them.

    Segments d points apart give bins k and l whose periodograms covary by
    |sum w[n] w[n+d] exp(-j 2 pi (k -+ l) n / N)|^2 / (sum w^2)^2, the minus sign from the bins'
    cross term and the plus sign from the real signal's mirror. The segment mean removed by the
    detrend is left out.
    """
    window = np.asarray(window, dtype=float)
    size = window.size
    bins = np.arange(first, first + count)
    differences = (bins[:, None] - bins[None, :]) % size
    sums = (bins[:, None] + bins[None, :]) % size
    energy = np.sum(window**2)
    total = 0.0
    for lag in range(segments):
        shift = lag * hop
        if shift >= size:
            break
        power = np.abs(np.fft.fft(window[:size - shift] * window[shift:], size))**2 / energy**2
        pairs = segments if lag == 0 else 2 * (segments - lag)
        total += pairs * (np.sum(power[differences]) + np.sum(power[sums]))
    return math.sqrt(total) / (segments * count)


@dataclass(frozen=True)
class BandMean:
    value: float
    spread: float
    bins: int
    segments: int


def in_band(frequency, band):
    """Bins within band, edges included up to a rounding error."""
    return (frequency >= band[0] * (1 - BAND_EDGE)) & (frequency <= band[1] * (1 + BAND_EDGE))


def band_mean(spectrum, band, reference=None):
    """Mean of the density over the bins within band, or of its ratio to reference (one positive value
    per bin), with the estimator's relative spread."""
    inside = in_band(spectrum.frequency, band)
    indices = np.nonzero(inside)[0]
    if not indices.size:
        raise NoiseError(f"no Welch bin lies from {band[0]:g} to {band[1]:g} Hz")
    values = spectrum.density[inside]
    if reference is not None:
        reference = np.asarray(reference, dtype=float)
        if reference.shape != spectrum.density.shape:
            raise NoiseError("the reference needs one value at each Welch bin")
        if not (np.all(np.isfinite(reference[inside])) and np.all(reference[inside] > 0)):
            raise NoiseError("the reference must be positive and finite over the band")
        values = values / reference[inside]
    spread = band_spread(spectrum.window, spectrum.hop, spectrum.segments, int(indices[0]), int(indices.size))
    return BandMean(float(np.mean(values)), spread, int(indices.size), spectrum.segments)


# runs

def analysis_seconds(folder):
    """The total analysis time that a deck's 'rusage time' printed into its log, in s."""
    path = Path(folder) / "run.log"
    found = ANALYSIS_TIME.findall(path.read_text())
    if not found:
        raise SimulationError(f"{path}: no analysis time")
    return float(found[-1])


def lone_source_deck(source, stop, step, seed=None):
    """A lone source into 1 kohm, written on a uniform grid of step by ngspice's linearize."""
    lines = [f"vnoise a 0 dc 0 {source}", "rload a 0 1k"]
    if seed is not None:
        lines.append(f".option seed={seed}")
    lines += [".control", "set filetype=ascii", f"tran {step:.6g} {stop:.6g} 0 {step:.6g}", "linearize v(a)",
              "write lone.raw v(a)", ".endc"]
    return "\n".join(lines) + "\n"


def _bench_circuit(path):
    text = Path(path).read_text().split("\n", 1)[1]
    return text[:text.rindex(".end")]


def _edit_line(text, start, edit, where):
    pattern = re.compile(rf"^{re.escape(start)}.*$", re.MULTILINE)
    if len(pattern.findall(text)) != 1:
        raise SimulationError(f"{where}: one line starting {start!r} is expected")
    return pattern.sub(lambda match: edit(match.group(0)), text)


def _replace_line(text, start, new, where):
    return _edit_line(text, start, lambda _: new, where)


def ota_circuit(bench=OTA_BENCH):
    """The OTA bench's circuit and nodesets, without its control block and without the swing ramp."""
    body = _bench_circuit(bench)
    if ".control" not in body:
        raise SimulationError(f"{bench}: no .control block")
    circuit = body[:body.index(".control")]
    return _edit_line(circuit, "vinp ", lambda line: re.sub(r"\s*pwl\([^)]*\)", "", line), bench)


STATIC_CONTROL = """.control
set filetype=ascii
op
ac dec 40 1 100meg
write closed.raw v(ota_outp) v(ota_outn) v(filtp) v(filtn)
alter vinp acmag=0
alter vinn acmag=0
alter vtest acmag=1
ac dec 40 1 10meg
write refer.raw v(ota_outp) v(ota_outn)
noise v(ota_outp,ota_outn) vtest dec 20 10 200k 1
setplot previous
write noise.raw all
.endc
"""


@dataclass(frozen=True)
class StaticRun:
    corner: str
    f_ck: float
    frequency: np.ndarray
    input_density: np.ndarray
    output_density: np.ndarray
    sources: Sources
    bandwidth: float
    alpha: float
    static_gain: float
    response_frequency: np.ndarray
    filter_response: np.ndarray
    refer_frequency: np.ndarray
    refer_gain: np.ndarray

    @property
    def referral(self):
        """(H(0)/A(0))^2, from the OTA's input to the block's input."""
        return float(self.refer_gain[0] / self.static_gain)**2


def _differential(raw, path, plus, minus):
    missing = [name for name in ("frequency", plus, minus) if name not in raw]
    if missing:
        raise SimulationError(f"{path}: no vector {', '.join(missing)}")
    return np.real(raw["frequency"]), raw[plus] - raw[minus]


def static_run(corner, netlists, folder, f_ck=None):
    """The OTA bench's circuit at one corner: .ac, the OTA groups' .noise and the sources they size."""
    folder = Path(folder)
    f_ck = design_f_ck() if f_ck is None else f_ck
    ngspice.run(ngspice.header(corner, netlists) + ota_circuit() + STATIC_CONTROL, folder, figures_needed=False)

    closed_path = folder / "closed.raw"
    closed = ngspice.read_raw(closed_path)
    frequency, response = _differential(closed, closed_path, "v(ota_outp)", "v(ota_outn)")
    _, filtered = _differential(closed, closed_path, "v(filtp)", "v(filtn)")
    alpha = theory.alpha_from_response(theory.table_response(frequency, response), f_ck, HARMONICS).alpha
    bandwidth = otabench.bandwidth(frequency, response)

    refer_path = folder / "refer.raw"
    refer_frequency, refer = _differential(ngspice.read_raw(refer_path), refer_path, "v(ota_outp)", "v(ota_outn)")

    noise = ngspice.read_raw(folder / "noise.raw")
    noise_frequency, groups = otabench.group_densities(noise, otabench.run_devices(folder), folder / "noise.raw")
    input_density = np.sqrt(sum(groups[name]**2 for name in otabench.OTA_GROUPS))
    noise_gain = np.real(noise["onoise_spectrum"]) / np.real(noise["inoise_spectrum"])
    return StaticRun(corner.name, f_ck, noise_frequency, input_density, input_density * noise_gain,
                     size_sources(noise_frequency, input_density, bandwidth, f_ck), bandwidth, alpha,
                     float(abs(response[0])), frequency, filtered / response, refer_frequency, np.abs(refer))


def size_corners(netlists, folder, specification=None, f_ck=None, workers=2):
    """Static runs of every corner of the specification, at most workers at once, by corner name."""
    specification = spec.load_spec() if specification is None else specification
    folder = Path(folder)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        jobs = {corner.name: pool.submit(static_run, corner, netlists, folder / corner.name, f_ck)
                for corner in specification.corners}
        return {name: job.result() for name, job in jobs.items()}


# static transient

def static_transient_deck(static, record_s, seed=STATIC_SEED):
    """The OTA bench's circuit with the white part as trrandom in vtest, at the OTA's plus input."""
    step = static.sources.step
    source = trrandom_line(static.sources.white, step)
    circuit = _edit_line(ota_circuit(), "vtest ", lambda line: f"{line} {source}", OTA_BENCH)
    stop = STATIC_PRE_ROLL_S + _positive("record", record_s)
    control = (f".option seed={seed}\n.control\nset filetype=ascii\ntran {step:.6g} {stop:.6g} 0 {step:.6g}\n"
               "write static.raw v(ota_outp) v(ota_outn)\nrusage time\n.endc\n")
    return circuit + control


def log_interpolate(frequency, values, at):
    """values at the frequencies at, interpolated in log f and log value; at must lie within the table."""
    frequency, values = _spectrum(frequency, values)
    at = np.asarray(at, dtype=float)
    if np.any(at < frequency[0]) or np.any(at > frequency[-1]):
        raise NoiseError(f"a frequency lies outside the table, {frequency[0]:g} to {frequency[-1]:g} Hz")
    return np.exp(np.interp(np.log(at), np.log(frequency), np.log(values)))


@dataclass(frozen=True)
class StaticComparison:
    ratio: BandMean
    ac_ratio: BandMean
    spectrum: Spectrum
    analysis_s: float


def static_transient(static, corner, netlists, folder, record_s, seed=STATIC_SEED, segment_s=STATIC_SEGMENT_S,
                     band=WHITE_BAND_HZ):
    """Welch density of the OTA output over band against the OTA groups' .noise at the same output.

    ratio is the Welch density over the .noise density times the held source's sinc^2; ac_ratio is
    over the source's own density times sinc^2 and |H|^2 from vtest to the output by .ac.
    """
    folder = Path(folder)
    ngspice.run(ngspice.header(corner, netlists) + static_transient_deck(static, record_s, seed), folder,
                figures_needed=False)
    time, run = blockbench.read_run(folder, "static", ("v(ota_outp)", "v(ota_outn)"), corner.vdd)
    spectrum = welch(time, run["v(ota_outp)"] - run["v(ota_outn)"], static.sources.step, segment_s,
                     start=STATIC_PRE_ROLL_S)

    inside = in_band(spectrum.frequency, band)
    expected = np.ones_like(spectrum.density)
    through_ac = np.ones_like(spectrum.density)
    at = spectrum.frequency[inside]
    shape = held_shape(at, static.sources.step)
    expected[inside] = log_interpolate(static.frequency, static.output_density**2, at) * shape
    through_ac[inside] = (static.sources.white * shape
                          * log_interpolate(static.refer_frequency, static.refer_gain**2, at))
    return StaticComparison(band_mean(spectrum, band, expected), band_mean(spectrum, band, through_ac), spectrum,
                            analysis_seconds(folder))


# chopped transient of the whole block

OTA_LINE = re.compile(r"^(Xota )(\S+)(.*)$", re.MULTILINE)


def noisy_top(source, design=DESIGN, template_dir=CELLS):
    """The top cell rendered from its template with source in series with the OTA's plus input."""
    checked = netlist.check_design(netlist.load_design(design), design)
    text = netlist.render_cell("chopper_amp", checked["chopper_amp"], template_dir)
    found = OTA_LINE.findall(text)
    if len(found) != 1:
        raise SimulationError(f"{Path(template_dir) / 'chopper_amp.spice'}: {len(found)} OTA instances where one "
                              "is expected")
    return OTA_LINE.sub(lambda match: f"{match.group(1)}ota_noise_in{match.group(3)}\n"
                                      f"Vnoise ota_noise_in {match.group(2)} dc 0 {source}", text)


CHOPPED_NODES = ("v(outp)", "v(outn)", "v(xdut.ota_outp)", "v(xdut.ota_outn)")


BENCH_TRAN = re.compile(r"^tran (\S+) (\S+) 0 \S+ uic$")


def rail_guards(vdd):
    high, low = vdd + blockbench.RAIL_MARGIN_V, -blockbench.RAIL_MARGIN_V
    return "\n".join(f"stop when {node} > {high:g}\nstop when {node} < {low:g}" for node in CHOPPED_NODES)


def bench_timing(design=DESIGN, specification=None):
    """Start of the block benches for a design, over every corner, as titrello netlist writes it."""
    specification = spec.load_spec() if specification is None else specification
    return plan.bench_timing(plan.load_plan(design, specification.corners), specification.corners)


def chopped_deck(record_s, step, vdd, timing, seed=None):
    """The transfer bench at zero input with the bench parameters of timing, recorded for record_s from the
    release of the outputs with steps of at most step.

    With the noise source running, a run can step onto a false point at a clock edge, which carries the
    OTA's outputs past a supply and keeps them there (to 2.04 V in one 42 ms run at typical, to -0.86 V
    in another). The deck stops as soon as a recorded node leaves the rails by the post scripts' margin,
    rather than simulating the rest of a long record.
    """
    body = plan.without_rerun(plan.bench_body(TRANSFER_BENCH, plan.render_bench_parameters(timing, "titrello.noise")),
                              str(TRANSFER_BENCH))
    if not re.search(r"\bvstep=\S+", body):
        raise SimulationError(f"{TRANSFER_BENCH}: no vstep parameter")
    body = re.sub(r"\bvstep=\S+", "vstep=0", body, count=1)
    body = _replace_line(body, ".csparam stop ", f".csparam stop = {timing.start + record_s:.9g}", TRANSFER_BENCH)

    def tran(line):
        match = BENCH_TRAN.match(line)
        if not match:
            raise SimulationError(f"{TRANSFER_BENCH}: {line!r} is not a uic transient from 0")
        return f"{rail_guards(vdd)}\ntran {match.group(1)} {match.group(2)} {timing.start:.9g} {step:.6g} uic"

    body = _edit_line(body, "tran ", tran, TRANSFER_BENCH)
    body = _replace_line(body, "write transfer.raw ", f"write chopped.raw {' '.join(CHOPPED_NODES)}\nrusage time",
                         TRANSFER_BENCH)
    return body if seed is None else f".option seed={seed}\n{body}"


def run_chopped(deck, folder, vdd, timeout_s=7200):
    """Runs a chopped deck and returns its record; a run stopped by a rail guard raises with the node
    and the time, and so does any node of nodes.raw past a supply."""
    try:
        ngspice.run(deck, folder, timeout_s=timeout_s, figures_needed=False, singular_allowed=True)
    except SimulationError:
        # a guard that stopped the run leaves a record whose rail check names the node and the time
        if "condition met" in (Path(folder) / "run.log").read_text():
            blockbench.read_run(folder, "chopped", CHOPPED_NODES, vdd)
        raise
    blockbench.bound_nodes(folder, vdd)
    return blockbench.read_run(folder, "chopped", CHOPPED_NODES, vdd)


def folded_prediction(static):
    """Input-referred baseband density that the output chopper brings down from the sized source, white
    and 1/f parts: the sum over odd k of 2|C_k|^2 S(k f_ck) |H(k f_ck)/H(0)|^2 with the interpolation's
    sinc^4, H the gain from the OTA's input to its outputs, referred to the block's input by
    (H(0)/A(0))^2/alpha^2."""
    sources = static.sources
    harmonics = np.arange(1, HARMONICS + 1, 2)
    frequency = harmonics * static.f_ck
    weight = np.array([2 * theory.square_wave_coefficient(int(k))**2 for k in harmonics])
    weight *= np.sinc(frequency * sources.step)**4
    weight *= log_interpolate(static.refer_frequency, static.refer_gain**2, frequency) / static.refer_gain[0]**2
    scale = static.referral / static.alpha**2
    white = sources.white * float(np.sum(weight)) * scale
    if sources.flicker is None:
        return white, 0.0
    flicker = flicker_density(sources.flicker_rms, sources.flicker.exponent, sources.step, frequency)
    return white, float(np.sum(weight * flicker)) * scale


@dataclass(frozen=True)
class ChoppedNoise:
    density: float
    spread: float
    bins: int
    segments: int
    s_bb: float
    referral: float
    predicted: float
    folded_white: float
    folded_flicker: float
    alpha: float
    source: str
    analysis_s: float


def chopped_record(segment_s=CHOPPED_SEGMENT_S, segments=CHOPPED_SEGMENTS):
    """Simulated time after the release for the pre-roll and the given number of half-overlapping segments.

    A hundredth of a segment is added, because the resampled record can end a grid step short of the
    last segment's end.
    """
    return CHOPPED_PRE_ROLL_S + segment_s * (1.01 + (segments - 1) * (1 - OVERLAP))


def chopped_noise(corner, netlists, folder, static=None, seed=None, segment_s=CHOPPED_SEGMENT_S,
                  segments=CHOPPED_SEGMENTS, band=BASEBAND_HZ, design=DESIGN, timeout_s=7200, timing=None):
    """Input-referred baseband density of the whole block with the sized trnoise source at the OTA's
    input and CLK running: the Welch density of the differential output over band, each bin divided by
    the squared chopped gain alpha |A(0)| |F(f)|, with A the OTA's static closed-loop response and F
    the filter's.

    The prediction is S_BB/alpha, with S_BB the source's white density referred to the block's input
    by (H(0)/A(0))^2, H being the gain from the OTA's input. Every call is a new draw: trnoise does not
    repeat here even under a fixed '.option seed', so seed is written into the deck but does not make
    the run repeatable. The bench start is timing, or that of design where none is given.
    """
    folder = Path(folder)
    if static is None:
        static = static_run(corner, netlists, folder / "static", design_f_ck(design))
    timing = bench_timing(design) if timing is None else timing
    source = trnoise_line(static.sources)
    folder.mkdir(parents=True, exist_ok=True)
    top = folder / "chopper_amp_noise.spice"
    top.write_text(noisy_top(source, design))
    others = [path for path in netlists if Path(path).stem != "chopper_amp"]

    step = static.sources.step
    deck = chopped_deck(chopped_record(segment_s, segments), step, corner.vdd, timing, seed)
    time, run = run_chopped(ngspice.header(corner, [*others, top]) + deck, folder, corner.vdd, timeout_s)
    spectrum = welch(time, run["v(outp)"] - run["v(outn)"], step, segment_s, start=timing.start + CHOPPED_PRE_ROLL_S)
    if spectrum.segments < segments:
        raise SimulationError(f"{folder}: the record holds {spectrum.segments} of {segments} segments")

    referred = band_mean(spectrum, band, chopped_gain(static, spectrum.frequency, band)**2)
    white, flicker = folded_prediction(static)
    return ChoppedNoise(referred.value, referred.spread, referred.bins, referred.segments, static.sources.white,
                        static.referral, theory.chopper_noise_psd(static.sources.white * static.referral,
                                                                  static.alpha),
                        white, flicker, static.alpha, source, analysis_seconds(folder))


def chopped_gain(static, frequency, band):
    """alpha |A(0)| |F(f)| at the bins within band, and 1 elsewhere."""
    inside = in_band(frequency, band)
    gain = np.ones_like(frequency)
    gain[inside] = static.alpha * static.static_gain * log_interpolate(
        static.response_frequency, np.abs(static.filter_response), frequency[inside])
    return gain
