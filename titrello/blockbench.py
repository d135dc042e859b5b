"""Figures of the block's transient benches from the rawfiles that their decks write.

Run as a bench's post script: python -m titrello.blockbench KIND [FOLDER], with KIND one of transfer,
offset, distortion and rejection, and FOLDER defaulting to $SIGNOFF_DIR. The clock threshold is VDD/2 from
$SIGNOFF_VDD, which also bounds every voltage. Besides its own rawfile, each deck writes every node on a
coarse grid to nodes.raw.
"""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from titrello.checks import number, read_toml
from titrello.ngspice import SimulationError, read_raw

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "design" / "chopper_amp.toml"
STEP_PERIODS = 2
OFFSET_PERIODS = 5
SIGNAL_HZ = 100.0
HARMONICS = 5
RISE_LEVELS = (0.1, 0.9)
FOURIER_AGREEMENT_DB = 1.0
NEEDS = {"transfer": ("SIGNOFF_VDD",), "offset": ("SIGNOFF_VDD",), "distortion": ("SIGNOFF_VDD",),
         "rejection": ("SIGNOFF_VDD",)}

# each rejection figure, the source it divides by and its frequency; the record is one whole
# period of the lowest
REJECTION_TONES = {"cmrr_db": ("v(cm)", 100.0), "psrr_db": ("v(vdd)", 200.0)}

# the deck applies 50 mV and 10 mV; a source with less is not the one meant
MIN_APPLIED_V = 1e-3

# no node of the block can go this far past a supply; a run that does has stepped onto a false
# solution of the resistor model, which ngspice accepts without an error
RAIL_MARGIN_V = 0.5


def read_run(folder, name, wanted, vdd):
    """Time and the wanted vectors of one transient rawfile, real; every voltage it holds must stay near the supplies."""
    path = Path(folder) / f"{name}.raw"
    raw = read_raw(path)
    missing = [vector for vector in ("time", *wanted) if vector not in raw]
    if missing:
        raise SimulationError(f"{path}: no vector {', '.join(missing)}")
    time = np.real(raw["time"])
    if len(time) < 2:
        raise SimulationError(f"{path}: holds a single point")
    backwards = np.nonzero(np.diff(time) < 0)[0]
    if backwards.size:
        raise SimulationError(f"{path}: time runs backwards after point {backwards[0]}")
    run = {vector: np.real(raw[vector]) for vector in wanted}
    for vector, values in raw.items():
        if not vector.startswith("v("):
            continue
        values = np.real(values)
        outside = np.nonzero((values < -RAIL_MARGIN_V) | (values > vdd + RAIL_MARGIN_V))[0]
        if outside.size:
            point = outside[0]
            raise SimulationError(f"{path}: {vector} is {values[point]:.4g} V at {time[point] * 1e3:.4g} ms, "
                                  f"more than {RAIL_MARGIN_V:g} V past a supply")
    return time, run


def bound_nodes(folder, vdd, name="nodes"):
    """Every node voltage of a rawfile within RAIL_MARGIN_V of the supplies; the node furthest out is named."""
    path = Path(folder) / f"{name}.raw"
    raw = read_raw(path)
    scale = "time" if "time" in raw else None
    voltages = {vector: np.real(values) for vector, values in raw.items() if vector.startswith("v(")}
    if not voltages:
        raise SimulationError(f"{path}: holds no node voltage")
    worst, outside = None, 0
    for vector, values in voltages.items():
        excess = np.maximum(-RAIL_MARGIN_V - values, values - vdd - RAIL_MARGIN_V)
        point = int(np.argmax(excess))
        if excess[point] > 0:
            outside += 1
            if worst is None or excess[point] > worst[0]:
                worst = (float(excess[point]), vector, float(values[point]), point)
    if worst is None:
        return len(voltages)
    _, vector, value, point = worst
    where = f" at {np.real(raw[scale][point]) * 1e3:.4g} ms" if scale else ""
    raise SimulationError(f"{path}: {vector} is {value:.4g} V{where}, more than {RAIL_MARGIN_V:g} V past a supply "
                          f"({outside} node{'s' if outside != 1 else ''} out)")


def plan_number(key, design=DESIGN):
    plan = read_toml(SimulationError, design).get("plan")
    if not isinstance(plan, dict) or key not in plan:
        raise SimulationError(f"{design}: plan.{key} is missing")
    return number(SimulationError, design, f"plan.{key}", plan[key])


def crossings(time, values, level):
    """Times at which values rise through level, linearly interpolated."""
    above = values >= level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    share = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + share * (time[index + 1] - time[index])


def clock_edges(time, clock, vdd):
    edges = crossings(time, clock, vdd / 2)
    if len(edges) < 2:
        raise SimulationError(f"the clock has {len(edges)} rising edge{'s' if len(edges) != 1 else ''}, 2 are needed")
    return edges


def last_periods(edges, begin, end, count, where):
    """Start and end of the last count whole clock periods within [begin, end]."""
    inside = edges[(edges >= begin) & (edges <= end)]
    if len(inside) <= count:
        raise SimulationError(f"only {max(len(inside) - 1, 0)} of {count} whole clock periods {where}")
    return inside[-count - 1], inside[-1]


def window(time, values, start, end):
    """The points within [start, end], with both ends interpolated."""
    inside = (time > start) & (time < end)
    ends = np.interp([start, end], time, values)
    return np.concatenate(([start], time[inside], [end])), np.concatenate(([ends[0]], values[inside], [ends[1]]))


def mean(time, values, start, end):
    """Time average over [start, end] by the trapezoid rule."""
    points, samples = window(time, values, start, end)
    return float(np.trapezoid(samples, points) / (end - start))


def decibels(ratio, name):
    if not ratio > 0 or not math.isfinite(ratio):
        raise SimulationError(f"{name} is {ratio}, no level in dB")
    return 20 * math.log10(ratio)


def transfer(folder, vdd, periods=STEP_PERIODS):
    time, run = read_run(folder, "transfer", ("v(clk)", "v(sp)", "v(sn)", "v(outp)", "v(outn)", "i(vdd)", "i(viref)"),
                         vdd)
    edges = clock_edges(time, run["v(clk)"], vdd)
    inputs = run["v(sp)"] - run["v(sn)"]
    output = run["v(outp)"] - run["v(outn)"]

    # input step, where it passes midway
    input_step = inputs[-1] - inputs[0]
    if input_step == 0:
        raise SimulationError("the input does not step")
    step_time = crossings(time, (inputs - inputs[0]) / input_step, 0.5)[0]

    # settled means
    before = last_periods(edges, time[0], step_time, periods, "before the step")
    after = last_periods(edges, step_time, time[-1], periods, "after the step")
    low, high = mean(time, output, *before), mean(time, output, *after)
    gain = (high - low) / input_step
    out = {"gain_db": math.copysign(decibels(abs(gain), "the gain"), gain)}
    out["supply_current_ua"] = -mean(time, run["i(vdd)"] + run["i(viref)"], *before) * 1e6

    # rise time, taken on the output's progress so that a falling step counts alike
    progress = (output - low) / (high - low)
    times = []
    for level in RISE_LEVELS:
        passed = crossings(time, progress, level)
        passed = passed[passed >= step_time]
        if not passed.size:
            raise SimulationError(f"the output never reaches {level * 100:.0f} % of its step")
        times.append(passed[0])
    rise = times[1] - times[0]
    if not rise > 0:
        raise SimulationError(f"the output passes 90 % {-rise:g} s before 10 %")
    out["bandwidth_hz"] = math.log(9) / (2 * math.pi * rise)
    out["output_step_v"] = high - low
    out["clock_period_us"] = (edges[-1] - edges[0]) / (len(edges) - 1) * 1e6
    return out


def offset(folder, vdd, gain, periods=OFFSET_PERIODS):
    time, run = read_run(folder, "offset", ("v(clk)", "v(outp)", "v(outn)"), vdd)
    edges = clock_edges(time, run["v(clk)"], vdd)
    window_ends = last_periods(edges, time[0], time[-1], periods, "in the record")
    level = mean(time, run["v(outp)"] - run["v(outn)"], *window_ends)
    return {"input_offset_uv": level / gain * 1e6, "output_offset_mv": level * 1e3}


def harmonics(time, values, frequency=SIGNAL_HZ, count=HARMONICS):
    """Mean and complex amplitudes of harmonics 1 to count over the record's last whole period."""
    period = 1 / frequency
    # a record stopped at exactly one period can end a rounding error short of it
    length = time[-1] - time[0]
    if length < period * (1 - 1e-9):
        raise SimulationError(f"a record of {length * 1e3:g} ms holds no whole period of {frequency:g} Hz")
    points, samples = window(time, values, max(time[-1] - period, time[0]), time[-1])
    span = points[-1] - points[0]
    amplitudes = [2 / span * np.trapezoid(samples * np.exp(-2j * math.pi * k * frequency * points), points)
                  for k in range(1, count + 1)]
    return float(np.trapezoid(samples, points) / span), np.array(amplitudes)


FOURIER = re.compile(r"^Fourier analysis for (\S+):\s*\n\s*No\. Harmonics: (\d+), THD: (\S+) %", re.MULTILINE)


def fourier_thd_db(folder, harmonics=HARMONICS):
    """THD that ngspice's fourier command printed into the run's log, over the same harmonics."""
    path = Path(folder) / "run.log"
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise SimulationError(f"{path}: can't be read ({getattr(error, 'strerror', None) or error})") from error
    found = FOURIER.findall(text)
    if len(found) != 1:
        raise SimulationError(f"{path}: {len(found)} fourier tables where the deck prints one")
    _, count, percent = found[0]
    if int(count) != harmonics + 1:
        raise SimulationError(f"{path}: the fourier table has {count} lines, DC and {harmonics} harmonics are needed")
    try:
        ratio = float(percent) / 100
    except ValueError as error:
        raise SimulationError(f"{path}: fourier THD is {percent!r}") from error
    return decibels(ratio, "ngspice's fourier THD")


def distortion(folder, vdd):
    time, run = read_run(folder, "distortion", ("v(outp)", "v(outn)"), vdd)
    level, amplitudes = harmonics(time, run["v(outp)"] - run["v(outn)"])
    fundamental = abs(amplitudes[0])
    if not fundamental > 0:
        raise SimulationError(f"the output has no component at {SIGNAL_HZ:g} Hz")
    out = {"thd_db": decibels(math.sqrt(np.sum(np.abs(amplitudes[1:]) ** 2)) / fundamental, "the distortion")}

    # the same period through ngspice's own fourier, which interpolates onto a grid of its own
    out["fourier_thd_db"] = fourier_thd_db(folder)
    if abs(out["fourier_thd_db"] - out["thd_db"]) > FOURIER_AGREEMENT_DB:
        raise SimulationError(f"THD is {out['thd_db']:.2f} dB here and {out['fourier_thd_db']:.2f} dB by ngspice's "
                              f"fourier, more than {FOURIER_AGREEMENT_DB:g} dB apart")
    out["output_mvpp"] = 2 * fundamental * 1e3
    for k, amplitude in enumerate(amplitudes[1:], start=2):
        out[f"harmonic_{k}_db"] = decibels(abs(amplitude) / fundamental, f"harmonic {k}")
    out["output_mean_mv"] = level * 1e3
    return out


def tone(time, values, frequency, start, end):
    """Complex amplitude of one frequency over [start, end], by synchronous detection."""
    points, samples = window(time, values, start, end)
    return complex(2 / (end - start) * np.trapezoid(samples * np.exp(-2j * math.pi * frequency * points), points))


def rejection(folder, vdd, gain, tones=REJECTION_TONES):
    sources = sorted({source for source, _ in tones.values()})
    time, run = read_run(folder, "rejection", ("v(outp)", "v(outn)", *sources), vdd)
    record = 1 / min(frequency for _, frequency in tones.values())
    if time[-1] - time[0] < record * (1 - 1e-9):
        raise SimulationError(f"a record of {(time[-1] - time[0]) * 1e3:g} ms holds no whole period of "
                              f"{1 / record:g} Hz")
    start, end = max(time[-1] - record, time[0]), time[-1]
    output = run["v(outp)"] - run["v(outn)"]

    out = {}
    for name, (source, frequency) in tones.items():
        applied = abs(tone(time, run[source], frequency, start, end))
        if not applied >= MIN_APPLIED_V:
            raise SimulationError(f"{source} carries nothing at {frequency:g} Hz ({applied * 1e3:.3g} mV, at least "
                                  f"{MIN_APPLIED_V * 1e3:g} mV is needed)")
        left = abs(tone(time, output, frequency, start, end))
        out[name] = decibels(gain * applied / left, f"the rejection at {frequency:g} Hz")
        stem = name.removesuffix("_db")
        out[f"{stem}_applied_mv"] = applied * 1e3
        out[f"{stem}_output_uv"] = left * 1e6
    return out


def figures(kind, folder, environment, design=DESIGN):
    """Every figure of one run, in print order."""
    settings = {}
    for name in NEEDS[kind]:
        try:
            settings[name] = float(environment[name])
        except ValueError as error:
            raise SimulationError(f"{name} is {environment[name]!r}, not a number") from error
        if not math.isfinite(settings[name]):
            raise SimulationError(f"{name} is {environment[name]!r}, not a finite number")

    if kind == "transfer":
        out = transfer(folder, settings["SIGNOFF_VDD"])
    elif kind == "offset":
        out = offset(folder, settings["SIGNOFF_VDD"], plan_number("gain", design))
    elif kind == "rejection":
        out = rejection(folder, settings["SIGNOFF_VDD"], plan_number("gain", design))
    else:
        out = distortion(folder, settings["SIGNOFF_VDD"])

    bound_nodes(folder, settings["SIGNOFF_VDD"])

    for name, value in out.items():
        out[name] = float(value)
        if not math.isfinite(out[name]):
            raise SimulationError(f"{folder}: {name} is {value}")
    return out


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    kind = argv[0] if argv else None
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if kind not in NEEDS or len(argv) > 2 or not folder:
        print(f"blockbench: give one of {', '.join(NEEDS)} and the run folder (or SIGNOFF_DIR)", file=sys.stderr)
        return 2
    missing = [name for name in NEEDS[kind] if name not in os.environ]
    if missing:
        print(f"blockbench: the {kind} bench needs {' and '.join(missing)}", file=sys.stderr)
        return 2
    try:
        values = figures(kind, folder, os.environ)
    except (SimulationError, ArithmeticError, ValueError) as error:
        print(f"blockbench: {kind}: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
