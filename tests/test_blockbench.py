import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from conftest import ROOT
from titrello import blockbench
from titrello.ngspice import SimulationError, read_raw

VDD = 1.2
CLOCK_PERIOD = 100e-6
CLOCK_EDGE = 10e-9
STEP_EDGE = 0.1e-6
INPUT_LEVELS = (-2e-3, 2e-3)
DESIGN_TEXT = """[plan]
gain = 100.0
"""


def write_raw(path, vectors):
    names = list(vectors)
    points = len(vectors["time"])
    kinds = {name: "time" if name == "time" else "current" if name.startswith("i(") else "voltage" for name in names}
    lines = [f"Title: synthetic {path.stem} run", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{column}\t{name}\t{kinds[name]}" for column, name in enumerate(names)]
    lines.append("Values:")
    for point in range(points):
        lines.append(f" {point}\t{vectors[names[0]][point]:.15e}")
        lines += [f"\t{vectors[name][point]:.15e}" for name in names[1:]]
        lines.append("")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def write_nodes(folder, end, step=20e-6, levels=None):
    """Every node of a run on its coarse grid: a ramped supply, nodes at fixed levels and a swinging one."""
    time = np.arange(0, end + step / 2, step)
    ramp = np.minimum(time / 20e-6, 1)
    levels = {"v(vdd)": VDD, "v(xdut.xota.cms)": 0.075, "v(xdut.xclock.t1)": 0.0, "v(xdut.xbias.pc)": 0.85,
              **(levels or {})}
    vectors = {"time": time, **{name: level * ramp for name, level in levels.items()},
               "v(xdut.phi1)": VDD * (np.sin(2 * math.pi * time / 100e-6) > 0), "i(vdd)": -20e-6 * ramp}
    return write_raw(Path(folder) / "nodes.raw", vectors)


def grid(end, spacing, breakpoints=(), dense=(), seed=1):
    """Random steps of 0.3 to 1.7 times spacing, with the breakpoints and the dense stretches added."""
    steps = spacing * np.random.default_rng(seed).uniform(0.3, 1.7, int(2 * end / spacing) + 10)
    parts = [np.cumsum(np.concatenate(([0.0], steps))), np.asarray(breakpoints, dtype=float), [end]]
    for start, stop, step in dense:
        parts.append(np.arange(start, stop, step))
    time = np.unique(np.concatenate(parts))
    return time[(time >= 0) & (time <= end)]


def clock(time):
    """0 to VDD pulse with rising edges (VDD/2) at n T + 5 ns and a 50 % duty cycle."""
    phase = np.mod(time, CLOCK_PERIOD)
    corners = [0, CLOCK_EDGE, CLOCK_PERIOD / 2, CLOCK_PERIOD / 2 + CLOCK_EDGE, CLOCK_PERIOD]
    return VDD * np.interp(phase, corners, [0, 1, 1, 0, 0])


def clock_breakpoints(end):
    starts = np.arange(0, end, CLOCK_PERIOD)
    offsets = (0, CLOCK_EDGE, CLOCK_PERIOD / 2, CLOCK_PERIOD / 2 + CLOCK_EDGE)
    return np.concatenate([starts + offset for offset in offsets])


def square(time):
    """+-1 in step with the clock; its integral over whole clock periods is zero."""
    return 2 * clock(time) / VDD - 1


def first_order(tau, start):
    return lambda time: -np.expm1(-np.maximum(time - start, 0) / tau)


# transfer

def write_transfer(folder, gain=100.0, tau=8e-6, step_at=450e-6, end=1290e-6, ripple=5e-3, progress=None,
                   bumps=(), input_levels=INPUT_LEVELS):
    """Input step of -2 to +2 mV at step_at, output of a first-order step from the input's midpoint.

    bumps are (times, progress) of piecewise-linear shapes added to the output, in units of its step.
    """
    middle = step_at + STEP_EDGE / 2
    points = list(clock_breakpoints(end)) + [step_at, step_at + STEP_EDGE]
    for times, _ in bumps:
        points += list(times)
    time = grid(end, 0.5e-6, points, [(middle, middle + 3 * tau, tau / 200)])
    progress = (progress or first_order(tau, middle))(time)
    for times, values in bumps:
        progress = progress + np.interp(time, times, values, left=0, right=0)

    inputs = np.interp(time, [step_at, step_at + STEP_EDGE], input_levels)
    step = gain * (INPUT_LEVELS[1] - INPUT_LEVELS[0])
    output = gain * INPUT_LEVELS[0] + step * progress + ripple * square(time)
    supply = -(20e-6 + 2e-6 * (time > step_at) + 3e-6 * square(time))
    write_nodes(folder, end)
    return write_raw(folder / "transfer.raw", {
        "time": time, "v(clk)": clock(time), "v(sp)": 0.2 + inputs / 2, "v(sn)": 0.2 - inputs / 2,
        "v(outp)": 0.6 + output / 2, "v(outn)": 0.6 - output / 2, "i(vdd)": supply,
        "i(viref)": np.full_like(time, -1e-6)})


# a full excursion in the first clock period, and a dip back to the low level after the last rising edge
STARTUP = ((10e-6, 35e-6, 60e-6), (0, 1, 0))
TAIL = ((1220e-6, 1240e-6, 1260e-6), (0, -1, 0))


@pytest.mark.parametrize("gain", [100.0, -100.0])
@pytest.mark.parametrize("step_at", [450e-6, 850e-6])
def test_transfer_gain_and_current(tmp_path, gain, step_at):
    # 4 periods before the step and 7 after, or 8 before and 3 after
    write_transfer(tmp_path, gain=gain, step_at=step_at, bumps=(STARTUP, TAIL))
    out = blockbench.transfer(tmp_path, VDD)
    assert out["gain_db"] == pytest.approx(math.copysign(40, gain), rel=1e-7)
    assert out["output_step_v"] == pytest.approx(gain * 4e-3, rel=1e-7)
    assert out["supply_current_ua"] == pytest.approx(21, rel=1e-9)
    assert out["clock_period_us"] == pytest.approx(100, rel=1e-9)


@pytest.mark.parametrize("gain", [100.0, -100.0])
@pytest.mark.parametrize("tau", [8e-6, 20e-6])
def test_transfer_bandwidth_of_a_first_order_step(tmp_path, gain, tau):
    # 10 to 90 % of 1 - exp(-t/tau) takes ln(9) tau
    write_transfer(tmp_path, gain=gain, tau=tau, ripple=0.0, bumps=(STARTUP, TAIL))
    out = blockbench.transfer(tmp_path, VDD)
    assert out["bandwidth_hz"] == pytest.approx(1 / (2 * math.pi * tau), rel=1e-5)


def test_transfer_figures_from_the_design_file(tmp_path):
    design = tmp_path / "design.toml"
    design.write_text(DESIGN_TEXT)
    write_transfer(tmp_path / "run", ripple=0.0)
    out = blockbench.figures("transfer", tmp_path / "run", {"SIGNOFF_VDD": "1.2"}, design)
    assert list(out) == ["gain_db", "supply_current_ua", "bandwidth_hz", "output_step_v", "clock_period_us"]


@pytest.mark.parametrize("step_at, message", [(250e-6, None), (150e-6, "only 1 of 2 whole clock periods before")])
def test_transfer_needs_two_whole_periods_before_the_step(tmp_path, step_at, message):
    write_transfer(tmp_path, step_at=step_at, tau=2e-6)
    if message is None:
        assert blockbench.transfer(tmp_path, VDD)["gain_db"] == pytest.approx(40, rel=1e-7)
    else:
        with pytest.raises(SimulationError, match=message):
            blockbench.transfer(tmp_path, VDD)


@pytest.mark.parametrize("end, message", [(1150e-6, None), (1050e-6, "only 1 of 2 whole clock periods after")])
def test_transfer_needs_two_whole_periods_after_the_step(tmp_path, end, message):
    write_transfer(tmp_path, step_at=850e-6, end=end, tau=2e-6)
    if message is None:
        assert blockbench.transfer(tmp_path, VDD)["gain_db"] == pytest.approx(40, rel=1e-7)
    else:
        with pytest.raises(SimulationError, match=message):
            blockbench.transfer(tmp_path, VDD)


@pytest.mark.parametrize("lead", [0.5, 0.95])
def test_output_that_moves_before_the_input_fails(tmp_path, lead):
    # the output is already past 10 % at the input's midpoint, so it never rises through it afterwards
    middle = 450e-6 + STEP_EDGE / 2
    rise = first_order(8e-6, middle)
    early = ((420e-6, 421e-6, 2e-3), (0, lead, lead))
    write_transfer(tmp_path, progress=lambda time: (1 - lead) * rise(time), bumps=(early,))
    with pytest.raises(SimulationError, match="never reaches 10 % of its step"):
        blockbench.transfer(tmp_path, VDD)


def test_output_that_passes_90_before_10_percent_fails(tmp_path):
    # halfway at the input's midpoint, up through 90 %, back to the low level, then up through 10 %
    times = np.array([420, 421, 460, 461, 470, 471, 480, 481, 2000]) * 1e-6
    shape = (times, (0, 0.5, 0.5, 1, 1, 0, 0, 1, 1))
    write_transfer(tmp_path, progress=np.zeros_like, bumps=(shape,))
    with pytest.raises(SimulationError, match="passes 90 % .* before 10 %"):
        blockbench.transfer(tmp_path, VDD)


def test_transfer_without_an_input_step_fails(tmp_path):
    write_transfer(tmp_path, input_levels=(2e-3, 2e-3))
    with pytest.raises(SimulationError, match="the input does not step"):
        blockbench.transfer(tmp_path, VDD)


def test_transfer_with_a_flat_output_fails(tmp_path):
    write_transfer(tmp_path, gain=0.0, ripple=0.0)
    with pytest.raises(SimulationError, match="the gain is 0.0"):
        blockbench.transfer(tmp_path, VDD)


# design file

def test_committed_design_has_the_gain():
    assert blockbench.plan_number("gain") == 100


@pytest.mark.parametrize("text, message", [
    (DESIGN_TEXT.replace("gain = 100.0\n", ""), "plan.gain is missing"),
    (DESIGN_TEXT.replace("100.0", '"100"'), "plan.gain is '100', not a number"),
    (DESIGN_TEXT.replace("[plan]", "[planned]"), "plan.gain is missing"),
    ("[plan\n", "not valid TOML"),
])
def test_broken_design_fails(tmp_path, text, message):
    design = tmp_path / "design.toml"
    design.write_text(text)
    with pytest.raises(SimulationError, match=message):
        blockbench.plan_number("gain", design)


# offset

def write_offset(folder, level=30e-3, end=1500e-6, startup=True):
    """A DC level and a 20 mV square at the clock, with a decaying start and a bump after the last rising edge."""
    time = grid(end, 0.7e-6, clock_breakpoints(end))
    output = level + 20e-3 * square(time)
    if startup:
        output += 0.3 * np.exp(-time / 10e-6)
        output += np.interp(time, [end - 60e-6, end - 40e-6, end - 20e-6], [0, 0.5, 0], left=0, right=0)
    write_nodes(folder, end)
    return write_raw(folder / "offset.raw", {"time": time, "v(clk)": clock(time), "v(outp)": 0.6 + output / 2,
                                             "v(outn)": 0.6 - output / 2})


@pytest.mark.parametrize("level", [30e-3, -12e-3])
def test_offset_is_the_mean_over_whole_periods(tmp_path, level):
    write_offset(tmp_path, level)
    out = blockbench.offset(tmp_path, VDD, 100.0)
    assert out["output_offset_mv"] == pytest.approx(level * 1e3, rel=1e-9)
    assert out["input_offset_uv"] == pytest.approx(level * 1e4, rel=1e-9)


@pytest.mark.parametrize("end, message", [(550e-6, None), (450e-6, "only 4 of 5 whole clock periods in the record")])
def test_offset_needs_five_whole_periods(tmp_path, end, message):
    write_offset(tmp_path, end=end, startup=False)
    if message is None:
        assert blockbench.offset(tmp_path, VDD, 100.0)["input_offset_uv"] == pytest.approx(300, rel=1e-9)
    else:
        with pytest.raises(SimulationError, match=message):
            blockbench.offset(tmp_path, VDD, 100.0)


@pytest.mark.parametrize("end, message", [(150e-6, None), (90e-6, "the clock has 1 rising edge, 2 are needed")])
def test_clock_needs_two_rising_edges(tmp_path, end, message):
    write_offset(tmp_path, end=end, startup=False)
    if message is None:
        out = blockbench.offset(tmp_path, VDD, 100.0, periods=1)
        assert out["output_offset_mv"] == pytest.approx(30, rel=1e-9)
    else:
        with pytest.raises(SimulationError, match=message):
            blockbench.offset(tmp_path, VDD, 100.0, periods=1)


def test_flat_clock_fails(tmp_path):
    time = grid(1.5e-3, 1e-6)
    write_raw(tmp_path / "offset.raw", {"time": time, "v(clk)": np.full_like(time, VDD), "v(outp)": 0.6 + 0 * time,
                                        "v(outn)": 0.6 + 0 * time})
    with pytest.raises(SimulationError, match="the clock has 0 rising edges"):
        blockbench.offset(tmp_path, VDD, 100.0)


# distortion

def signal(time, amplitude, levels, mean=2e-3):
    phases = (0.3, 1.1, -0.7, 0.4, 2.0)
    relative = (1.0, *(10 ** (level / 20) for level in levels))
    return mean + sum(amplitude * share * np.sin(2 * math.pi * 100 * (k + 1) * time + phases[k])
                      for k, share in enumerate(relative))


def write_distortion(folder, end=11e-3, amplitude=0.35, levels=(-50.0, -55.0), ripple=5e-3, startup=True, mean=2e-3):
    time = grid(end, 1e-6)
    output = signal(time, amplitude, levels, mean) + ripple * np.sin(2 * math.pi * 10e3 * time + 0.2)
    if startup:
        output += np.interp(time, [0.1e-3, 0.4e-3, 0.8e-3], [0, 0.2, 0], left=0, right=0)
    inputs = signal(time, amplitude / 100, ())
    thd = math.sqrt(sum(10 ** (level / 10) for level in levels)) * 100 if amplitude else 0.0
    write_fourier(folder, thd)
    write_nodes(folder, end)
    return write_raw(folder / "distortion.raw", {"time": time, "v(sp)": 0.2 + inputs / 2, "v(sn)": 0.2 - inputs / 2,
                                                 "v(outp)": 0.6 + output / 2, "v(outn)": 0.6 - output / 2})


def write_fourier(folder, thd_percent, harmonics=6, tables=1):
    table = (f"Fourier analysis for vd:\n  No. Harmonics: {harmonics}, THD: {thd_percent:g} %, Gridsize: 4096, "
             "Interpolation Degree: 1\n\nHarmonic Frequency   Magnitude\n")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.log").write_text("Note: Simulation executed from .control section\n" + table * tables)


@pytest.mark.parametrize("end", [11e-3, 12.5e-3])
@pytest.mark.parametrize("ripple", [0.0, 5e-3])
def test_distortion_of_known_harmonics(tmp_path, end, ripple):
    write_distortion(tmp_path, end=end, ripple=ripple)
    out = blockbench.distortion(tmp_path, VDD)
    assert out["thd_db"] == pytest.approx(10 * math.log10(10 ** -5 + 10 ** -5.5), abs=0.1)
    assert out["output_mvpp"] == pytest.approx(700, rel=1e-4)
    assert out["harmonic_2_db"] == pytest.approx(-50, abs=0.1)
    assert out["harmonic_3_db"] == pytest.approx(-55, abs=0.1)
    assert out["harmonic_4_db"] < -100 and out["harmonic_5_db"] < -100
    assert out["output_mean_mv"] == pytest.approx(2, abs=1e-3)


def test_distortion_with_four_harmonics(tmp_path):
    write_distortion(tmp_path, levels=(-70.0, -62.0, -80.0, -75.0))
    out = blockbench.distortion(tmp_path, VDD)
    expected = 10 * math.log10(sum(10 ** (level / 10) for level in (-70.0, -62.0, -80.0, -75.0)))
    assert out["thd_db"] == pytest.approx(expected, abs=0.1)
    assert [out[f"harmonic_{k}_db"] for k in range(2, 6)] == pytest.approx([-70, -62, -80, -75], abs=0.1)


@pytest.mark.parametrize("end, message", [(10e-3, None), (9.9e-3, "holds no whole period of 100 Hz")])
def test_distortion_needs_one_whole_signal_period(tmp_path, end, message):
    write_distortion(tmp_path, end=end, startup=False)
    if message is None:
        assert blockbench.distortion(tmp_path, VDD)["thd_db"] == pytest.approx(-48.81, abs=0.1)
    else:
        with pytest.raises(SimulationError, match=message):
            blockbench.distortion(tmp_path, VDD)


def test_distortion_without_a_signal_fails(tmp_path):
    write_distortion(tmp_path, amplitude=0.0, ripple=0.0, startup=False, mean=0.0)
    with pytest.raises(SimulationError, match="no component at 100 Hz"):
        blockbench.distortion(tmp_path, VDD)


# rejection

def write_rejection(folder, end=11e-3, common_mode=50e-6, supply=31.6e-6, startup=True):
    """Output tones of the given peaks at 100 Hz and 200 Hz under 50 mV on the common mode and 10 mV on VDD."""
    time = grid(end, 1e-6)
    output = (common_mode * np.sin(2 * math.pi * 100 * time + 0.4) + supply * np.cos(2 * math.pi * 200 * time - 1.0)
              + 3e-3 * np.sin(2 * math.pi * 10e3 * time + 0.2) + 1e-4)
    if startup:
        output += np.interp(time, [0.1e-3, 0.3e-3, 0.9e-3], [0, 2e-3, 0], left=0, right=0)
    write_nodes(folder, end)
    return write_raw(folder / "rejection.raw", {
        "time": time, "v(cm)": 0.2 + 50e-3 * np.sin(2 * math.pi * 100 * time),
        "v(vdd)": VDD + 10e-3 * np.sin(2 * math.pi * 200 * time),
        "v(outp)": 0.6 + output / 2, "v(outn)": 0.6 - output / 2})


@pytest.mark.parametrize("common_mode, supply", [(50e-6, 31.6e-6), (5e-6, 316e-6)])
def test_rejection_of_known_tones(tmp_path, common_mode, supply):
    write_rejection(tmp_path, common_mode=common_mode, supply=supply)
    out = blockbench.rejection(tmp_path, VDD, 100.0)
    assert out["cmrr_db"] == pytest.approx(20 * math.log10(100 * 50e-3 / common_mode), abs=0.01)
    assert out["psrr_db"] == pytest.approx(20 * math.log10(100 * 10e-3 / supply), abs=0.01)
    assert out["cmrr_applied_mv"] == pytest.approx(50, rel=1e-4)
    assert out["psrr_output_uv"] == pytest.approx(supply * 1e6, rel=1e-3)


@pytest.mark.parametrize("end, message", [(10e-3, None), (9.9e-3, "holds no whole period of 100 Hz")])
def test_rejection_needs_one_whole_period_of_the_lower_tone(tmp_path, end, message):
    write_rejection(tmp_path, end=end, startup=False)
    if message is None:
        assert blockbench.rejection(tmp_path, VDD, 100.0)["cmrr_db"] == pytest.approx(100, abs=0.01)
    else:
        with pytest.raises(SimulationError, match=message):
            blockbench.rejection(tmp_path, VDD, 100.0)


@pytest.mark.parametrize("peak, passes", [(0.0, False), (0.99e-3, False), (1.01e-3, True)])
def test_rejection_needs_a_common_mode_tone(tmp_path, peak, passes):
    path = write_rejection(tmp_path)
    raw = read_raw(path)
    time = np.real(raw["time"])
    write_raw(path, {**{name: np.real(values) for name, values in raw.items()},
                     "v(cm)": 0.2 + peak * np.sin(2 * math.pi * 100 * time)})
    if passes:
        assert blockbench.rejection(tmp_path, VDD, 100.0)["cmrr_applied_mv"] == pytest.approx(peak * 1e3, rel=1e-3)
    else:
        with pytest.raises(SimulationError, match="v\\(cm\\) carries nothing at 100 Hz"):
            blockbench.rejection(tmp_path, VDD, 100.0)


# rawfiles

def rewrite(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


WRITERS = {"transfer": write_transfer, "offset": write_offset, "distortion": write_distortion,
           "rejection": write_rejection}
ENVIRONMENT = {"SIGNOFF_VDD": "1.2"}


@pytest.mark.parametrize("kind", WRITERS)
def test_missing_rawfile_fails(tmp_path, kind):
    with pytest.raises(SimulationError, match=f"{kind}.raw: can't be read"):
        blockbench.figures(kind, tmp_path, ENVIRONMENT)


@pytest.mark.parametrize("kind", WRITERS)
def test_empty_rawfile_fails(tmp_path, kind):
    (tmp_path / f"{kind}.raw").write_text("")
    with pytest.raises(SimulationError, match="not an ASCII rawfile"):
        blockbench.figures(kind, tmp_path, ENVIRONMENT)


def point_row(lines, point):
    return next(index for index, line in enumerate(lines) if line.startswith(f" {point}\t"))


@pytest.mark.parametrize("kind", WRITERS)
def test_garbled_rawfile_fails(tmp_path, kind):
    path = WRITERS[kind](tmp_path)
    lines = path.read_text().splitlines()
    lines[point_row(lines, 7) + 1] = "\t1.0.0e-3"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(SimulationError, match="garbled value"):
        blockbench.figures(kind, tmp_path, ENVIRONMENT)


@pytest.mark.parametrize("kind", WRITERS)
def test_truncated_rawfile_fails(tmp_path, kind):
    path = WRITERS[kind](tmp_path)
    path.write_text(path.read_text()[:-200])
    with pytest.raises(SimulationError, match="values where"):
        blockbench.figures(kind, tmp_path, ENVIRONMENT)


@pytest.mark.parametrize("kind, vector", [("transfer", "i(viref)"), ("transfer", "v(clk)"), ("offset", "v(outn)"),
                                          ("distortion", "v(outp)"), ("offset", "time")])
def test_missing_vector_fails(tmp_path, kind, vector):
    rewrite(WRITERS[kind](tmp_path), f"\t{vector}\t", "\tv(other)\t")
    with pytest.raises(SimulationError, match=rf"no vector {re.escape(vector)}"):
        blockbench.figures(kind, tmp_path, ENVIRONMENT)


@pytest.mark.parametrize("kind", WRITERS)
@pytest.mark.parametrize("value", ["nan", "inf"])
def test_non_finite_value_fails(tmp_path, kind, value):
    path = WRITERS[kind](tmp_path)
    lines = path.read_text().splitlines()
    lines[point_row(lines, 40) + 2] = f"\t{value}"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(SimulationError, match="a value is not finite"):
        blockbench.figures(kind, tmp_path, ENVIRONMENT)


def test_time_that_runs_backwards_fails(tmp_path):
    path = write_offset(tmp_path)
    rewrite(path, "\n 5\t", "\n 5\t-")
    with pytest.raises(SimulationError, match="time runs backwards after point 4"):
        blockbench.offset(tmp_path, VDD, 100.0)


# post script

@pytest.fixture
def signoff_environment(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_CORNER", "typical")


def test_post_script_prints_the_offset(tmp_path, signoff_environment, monkeypatch, capsys):
    write_offset(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert blockbench.main(["offset"]) == 0
    assert capsys.readouterr().out == "input_offset_uv = 300\noutput_offset_mv = 30\n"


@pytest.mark.parametrize("kind", WRITERS)
def test_post_script_prints_every_figure(tmp_path, signoff_environment, capsys, kind):
    WRITERS[kind](tmp_path)
    assert blockbench.main([kind, str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines and all(re.fullmatch(r"[a-z0-9_]+ = \S+", line) for line in lines)


@pytest.mark.parametrize("kind", WRITERS)
def test_post_script_with_a_missing_rawfile_fails(tmp_path, signoff_environment, capsys, kind):
    assert blockbench.main([kind, str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert f"{kind}.raw: can't be read" in captured.err and not captured.out


@pytest.mark.parametrize("name, value", [("SIGNOFF_VDD", "1.2V"), ("SIGNOFF_VDD", "nan"), ("SIGNOFF_VDD", "")])
def test_post_script_with_a_garbled_setting_fails(tmp_path, signoff_environment, monkeypatch, capsys, name, value):
    write_transfer(tmp_path)
    monkeypatch.setenv(name, value)
    assert blockbench.main(["transfer", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert f"{name} is {value!r}" in captured.err and not captured.out


@pytest.mark.parametrize("argv", [[], ["noise"], ["transfer", "a", "b"]])
def test_post_script_with_wrong_arguments_fails(tmp_path, signoff_environment, monkeypatch, capsys, argv):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert blockbench.main(argv) == 2
    assert "transfer, offset, distortion" in capsys.readouterr().err


def test_post_script_without_a_folder_fails(signoff_environment, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert blockbench.main(["offset"]) == 2
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_post_script_without_the_supply_fails(tmp_path, signoff_environment, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_VDD")
    write_transfer(tmp_path)
    assert blockbench.main(["transfer", str(tmp_path)]) == 2
    assert "SIGNOFF_VDD" in capsys.readouterr().err


def test_distortion_needs_the_supply_only(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    write_distortion(tmp_path)
    assert blockbench.main(["distortion", str(tmp_path)]) == 0
    assert "thd_db = " in capsys.readouterr().out

    monkeypatch.delenv("SIGNOFF_VDD")
    assert blockbench.main(["distortion", str(tmp_path)]) == 2
    assert "SIGNOFF_VDD" in capsys.readouterr().err


@pytest.mark.parametrize("kind", ["transfer", "offset", "distortion"])
@pytest.mark.parametrize("level, message", [(-0.49, None), (-0.51, "more than 0.5 V past a supply"),
                                            (VDD + 0.49, None), (VDD + 0.51, "more than 0.5 V past a supply")])
def test_a_voltage_far_past_a_supply_fails(tmp_path, kind, level, message):
    path = WRITERS[kind](tmp_path)
    vectors = {name: np.real(values) for name, values in read_raw(path).items()}
    vectors["v(outn)"][len(vectors["time"]) // 3] = level
    write_raw(path, vectors)
    if message is None:
        blockbench.read_run(tmp_path, kind, ("v(outp)", "v(outn)"), VDD)
    else:
        with pytest.raises(SimulationError, match=message):
            blockbench.figures(kind, tmp_path, ENVIRONMENT)


def test_module_exits_with_one_on_a_missing_rawfile(tmp_path):
    environment = {"PATH": "/usr/bin:/bin", "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.2"}
    result = subprocess.run([sys.executable, "-m", "titrello.blockbench", "offset"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "offset.raw" in result.stderr and not result.stdout


# ngspice's fourier on the same run

def test_fourier_table_of_the_log_is_read(tmp_path):
    write_fourier(tmp_path, 0.1)
    assert blockbench.fourier_thd_db(tmp_path) == pytest.approx(-60.0, abs=1e-9)


@pytest.mark.parametrize("shift_db, message", [(0.9, None), (-0.9, None), (1.1, "more than 1 dB apart"),
                                               (-1.1, "more than 1 dB apart")])
def test_thd_must_agree_with_fourier(tmp_path, shift_db, message):
    write_distortion(tmp_path)
    expected = 10 * math.log10(10 ** -5 + 10 ** -5.5)
    write_fourier(tmp_path, 100 * 10 ** ((expected + shift_db) / 20))
    if message is None:
        assert blockbench.distortion(tmp_path, VDD)["fourier_thd_db"] == pytest.approx(expected + shift_db, abs=1e-4)
    else:
        with pytest.raises(SimulationError, match=message):
            blockbench.distortion(tmp_path, VDD)


@pytest.mark.parametrize("harmonics, tables, message", [(6, 0, "0 fourier tables"), (6, 2, "2 fourier tables"),
                                                        (10, 1, "DC and 5 harmonics")])
def test_garbled_fourier_table_fails(tmp_path, harmonics, tables, message):
    write_distortion(tmp_path)
    write_fourier(tmp_path, 0.3, harmonics, tables)
    with pytest.raises(SimulationError, match=message):
        blockbench.distortion(tmp_path, VDD)


def test_missing_log_fails(tmp_path):
    write_distortion(tmp_path)
    (tmp_path / "run.log").unlink()
    with pytest.raises(SimulationError, match="run.log: can't be read"):
        blockbench.distortion(tmp_path, VDD)


def test_an_inner_net_far_past_a_supply_fails(tmp_path):
    path = write_offset(tmp_path)
    vectors = {name: np.real(values) for name, values in read_raw(path).items()}
    vectors["v(xdut.sumn)"] = np.full_like(vectors["time"], 0.2)
    write_raw(path, vectors)
    blockbench.figures("offset", tmp_path, ENVIRONMENT)
    vectors["v(xdut.sumn)"][len(vectors["time"]) // 2] = -42.7
    write_raw(path, vectors)
    with pytest.raises(SimulationError, match=r"v\(xdut.sumn\) is -42.7 V"):
        blockbench.figures("offset", tmp_path, ENVIRONMENT)


# every node of the run

@pytest.mark.parametrize("level, message", [(1000.0, r"v\(xdut.xota.cms\) is 1000 V at 0.6 ms"),
                                            (-0.49, None), (-0.51, r"v\(xdut.xota.cms\) is -0.51 V"),
                                            (VDD + 0.49, None), (VDD + 0.51, r"v\(xdut.xota.cms\) is 1.71 V")])
def test_a_node_past_a_supply_fails(tmp_path, level, message):
    path = write_nodes(tmp_path, 1.5e-3)
    vectors = {name: np.real(values) for name, values in read_raw(path).items()}
    vectors["v(xdut.xota.cms)"][30] = level
    write_raw(path, vectors)
    if message is None:
        assert blockbench.bound_nodes(tmp_path, VDD) == 5
    else:
        with pytest.raises(SimulationError, match=message):
            blockbench.bound_nodes(tmp_path, VDD)


@pytest.mark.parametrize("first, second", [(-3.0, 40.0), (40.0, -3.0)])
def test_the_node_furthest_out_is_named(tmp_path, first, second):
    path = write_nodes(tmp_path, 1e-3)
    vectors = {name: np.real(values) for name, values in read_raw(path).items()}
    vectors["v(xdut.xota.cms)"][10] = first
    vectors["v(xdut.xbias.pc)"][20] = second
    write_raw(path, vectors)
    named = "xdut.xota.cms" if first == 40.0 else "xdut.xbias.pc"
    with pytest.raises(SimulationError, match=rf"v\({re.escape(named)}\) is 40 V .*\(2 nodes out\)"):
        blockbench.bound_nodes(tmp_path, VDD)


def test_a_current_is_not_bounded(tmp_path):
    path = write_nodes(tmp_path, 1e-3)
    vectors = {name: np.real(values) for name, values in read_raw(path).items()}
    vectors["i(vdd)"][10] = -5.0
    write_raw(path, vectors)
    assert blockbench.bound_nodes(tmp_path, VDD) == 5


def test_missing_node_file_fails(tmp_path):
    write_offset(tmp_path)
    (tmp_path / "nodes.raw").unlink()
    with pytest.raises(SimulationError, match="nodes.raw: can't be read"):
        blockbench.figures("offset", tmp_path, ENVIRONMENT)


def test_garbled_node_file_fails(tmp_path):
    write_offset(tmp_path)
    path = tmp_path / "nodes.raw"
    lines = path.read_text().splitlines()
    lines[point_row(lines, 3) + 2] = "\t0.5.1"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(SimulationError, match="nodes.raw: garbled value"):
        blockbench.figures("offset", tmp_path, ENVIRONMENT)


def test_node_file_without_a_voltage_fails(tmp_path):
    time = np.arange(0, 1e-3, 20e-6)
    write_raw(tmp_path / "nodes.raw", {"time": time, "i(vdd)": np.zeros_like(time)})
    with pytest.raises(SimulationError, match="holds no node voltage"):
        blockbench.bound_nodes(tmp_path, VDD)


def test_a_node_past_a_supply_fails_the_post_script(tmp_path, signoff_environment, capsys):
    write_distortion(tmp_path)
    write_nodes(tmp_path, 11e-3, levels={"v(xdut.sump)": -1.14})
    assert blockbench.main(["distortion", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert "v(xdut.sump) is -1.14 V" in captured.err and not captured.out
