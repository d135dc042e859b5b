import io
import math
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from conftest import ROOT
from titrello import blockbench, ngspice, otabench, plan, spec, study, theory
from titrello.ngspice import SimulationError
from titrello.study import StudyError

VDD = 1.2

TIMING = plan.BenchTiming(clock_period=100e-6, ramp=20e-6, hold=0.5e-3, start=0.6e-3, pre_roll=2.9e-3,
                          pre_rolls={"typical": 2.9e-3}, slowest="typical")
PARAMETERS = plan.render_bench_parameters(TIMING, "tests/test_study.py")


def write_raw(path, vectors, complex_values=False):
    names = list(vectors)
    points = len(vectors[names[0]])
    flags = "complex" if complex_values else "real"
    lines = [f"Title: synthetic {path.stem}", "Plotname: synthetic", f"Flags: {flags}", f"No. Variables: {len(names)}",
             f"No. Points: {points}", "Variables:"]
    lines += [f"\t{column}\t{name}\tvoltage" for column, name in enumerate(names)]
    lines.append("Values:")

    def text(value):
        return f"{value.real:.15e},{value.imag:.15e}" if complex_values else f"{value:.15e}"

    for point in range(points):
        lines.append(f" {point}\t{text(vectors[names[0]][point])}")
        lines += [f"\t{text(vectors[name][point])}" for name in names[1:]]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def single_pole(bandwidth, frequency):
    return 1 / (1 + 1j * frequency / bandwidth)


# record and clock frequencies

@pytest.mark.parametrize("f_ck, settle", [(2 / study.SETTLE_S, 2), (2 / study.SETTLE_S * 1.001, 3),
                                          (1e3, study.SETTLE_PERIODS)])
def test_record_settles_for_periods_and_time_whichever_is_longer(f_ck, settle):
    found = study.record(f_ck)
    assert found.settle_periods == settle
    assert found.stop_s == pytest.approx(found.clock_delay_s + (found.settle_periods + found.periods + 0.25) / f_ck)


def test_record_counts_from_the_first_edge_after_the_release():
    # CLK rises at 50 us and every 100 us after, so the release at 0.6 ms is followed by the edge at 0.65 ms
    found = study.record(10e3, TIMING.start, TIMING.ramp)
    assert found.clock_delay_s == pytest.approx(50e-6)
    assert found.release_s == TIMING.start
    assert found.stop_s == pytest.approx(0.65e-3 + (2 + 4 + 0.25) * 100e-6)


def test_record_keeps_the_clock_low_through_the_ramp():
    # half a period at 148 kHz is 3.4 us, so CLK first rises 3.5 periods in, past the 20 us ramp
    assert study.record(148e3, TIMING.start, TIMING.ramp).clock_delay_s == pytest.approx(3.5 / 148e3)


@pytest.mark.parametrize("f_ck, periods", [(4 / study.WINDOW_S, 4), (4 / study.WINDOW_S * 1.001, 5)])
def test_record_averages_for_periods_and_time_whichever_is_longer(f_ck, periods):
    assert study.record(f_ck).periods == periods


def test_record_steps_are_the_smaller_of_the_share_and_the_cap():
    slow, fast = study.record(1e3), study.record(150e3)
    assert slow.step_s(0) == study.PASSES[0][2]
    assert fast.step_s(0) == pytest.approx(1 / (150e3 * study.PASSES[0][1]))
    assert fast.step_s(1) < fast.step_s(0)


@pytest.mark.parametrize("f_ck", [0, -1e3, math.nan, True])
def test_record_needs_a_positive_frequency(f_ck):
    with pytest.raises(StudyError):
        study.record(f_ck)


def test_cpu_estimate_scales_with_edges_above_ten_khz():
    assert study.cpu_estimate_s(1e-3, 5e3) == pytest.approx(7.0)
    assert study.cpu_estimate_s(1e-3, 20e3) == pytest.approx(14.0)


def test_clock_frequencies_hold_the_design_and_keep_the_brick_wall_at_b():
    bandwidth = 148394.7
    frequencies = study.clock_frequencies(bandwidth, 10e3)
    assert frequencies == sorted(frequencies)
    assert 10e3 in frequencies
    assert len(frequencies) == len(study.RATIOS) + 1
    assert max(frequencies) <= bandwidth
    assert theory.alpha_brick_wall(max(frequencies), bandwidth) == pytest.approx(8 / math.pi**2)


@pytest.mark.parametrize("bandwidth, design", [(0, 10e3), (148e3, 0), (math.inf, 10e3)])
def test_clock_frequencies_need_positive_figures(bandwidth, design):
    with pytest.raises(StudyError):
        study.clock_frequencies(bandwidth, design)


# predictions

@pytest.mark.parametrize("highest, count", [(30e3, 3), (30e3 * (1 - 1e-9), 1), (100e3, 9), (1e9, study.HARMONICS_MAX)])
def test_odd_harmonics_stay_within_the_table(highest, count):
    assert study.odd_harmonics(10e3, highest) == count


def test_odd_harmonics_need_one_harmonic_in_the_table():
    with pytest.raises(StudyError, match="under f_ck"):
        study.odd_harmonics(10e3, 9.9e3)


@pytest.mark.parametrize("ratio", [0.1, 0.5, 1.0])
def test_edge_level_of_a_single_pole(ratio):
    # the terms fall as 1/(a k^2), so the odd harmonics past the last leave about 2/(pi a K)
    harmonics = 20001
    edge = study.edge_level(lambda frequency: single_pole(1.0, frequency), ratio, harmonics)
    tail = 2 / (math.pi * ratio * harmonics)
    assert edge == pytest.approx(math.tanh(math.pi / (2 * ratio)) - tail, abs=0.05 * tail)


def test_equivalent_hold_round_trip():
    hold = 45e-9
    measured = 0.5 + 4 * 74e3 * 0.99 * hold
    assert study.equivalent_hold_s(measured, 0.5, 74e3, 0.99) == pytest.approx(hold)
    assert study.equivalent_hold_s(0.49, 0.5, 74e3, 0.99) < 0
    with pytest.raises(StudyError):
        study.equivalent_hold_s(0.5, 0.5, 74e3, 0.0)


def test_chopped_alpha_from_both_signs():
    assert study.chopped_alpha(0.0945, -0.0945, 100.0) == pytest.approx(0.945)
    assert study.chopped_alpha(-0.0945, 0.0945, 100.0) == pytest.approx(-0.945)
    with pytest.raises(StudyError):
        study.chopped_alpha(0.0945, -0.0945, 0.0)


# static case

def static_folder(tmp_path, bandwidth=150e3, gain=105.0, vectors=None):
    frequency = np.logspace(0, 8, 321)
    inputs = np.ones_like(frequency, dtype=complex)
    outputs = gain * single_pole(bandwidth, frequency)
    ac = {"frequency": frequency.astype(complex), "v(sp)": 0.2 + inputs / 2, "v(sn)": 0.2 - inputs / 2,
          "v(xdut.ota_outp)": 0.6 + outputs / 2, "v(xdut.ota_outn)": 0.6 - outputs / 2,
          "v(xdut.demp)": 0.6 + outputs / 2, "v(xdut.demn)": 0.6 - outputs / 2}
    sweep = np.array([-0.5e-3, 0.0, 0.5e-3])
    dc = {"v(v-sweep)": sweep, "v(sp)": 0.2 + sweep, "v(sn)": 0.2 - sweep, "v(xdut.ota_outp)": 0.6 + gain * sweep,
          "v(xdut.ota_outn)": 0.6 - gain * sweep, "v(xdut.demp)": 0.6 + gain * sweep, "v(xdut.demn)": 0.6 - gain * sweep}
    for name in vectors or ():
        ac.pop(name, None)
    write_raw(tmp_path / "static_ac.raw", ac, complex_values=True)
    write_raw(tmp_path / "static_dc.raw", dc)
    return tmp_path


def test_static_case_of_a_single_pole(tmp_path):
    static = study.read_static(static_folder(tmp_path))
    assert static.gain == pytest.approx(105.0)
    assert static.ac_gain == pytest.approx(105.0)
    assert static.bandwidth == pytest.approx(150e3, rel=1e-3)
    assert static.phase_deg(150e3) == pytest.approx(-45, abs=0.1)
    prediction = study.predict(static, 15e3)
    assert prediction.response.alpha == pytest.approx(prediction.single_pole, abs=1e-3)
    assert prediction.brick_wall == pytest.approx(theory.alpha_brick_wall(15e3, static.bandwidth))


def test_static_case_without_an_output_fails(tmp_path):
    with pytest.raises(SimulationError, match="no vector v\\(xdut.ota_outp\\)"):
        study.read_static(static_folder(tmp_path, vectors=("v(xdut.ota_outp)",)))


def test_static_case_without_its_files_fails(tmp_path):
    with pytest.raises(SimulationError, match="can't be read"):
        study.read_static(tmp_path)


# chopped case

PERIOD = 10e-6


def phases(time, gap_after_phi2, gap_after_phi1, edge=2e-9):
    """phi1 high in the first half of each period, with the given gaps at VDD/2 before each rise."""
    phase = np.mod(time, PERIOD)
    half = PERIOD / 2
    phi1 = np.interp(phase, [0, gap_after_phi2, gap_after_phi2 + edge, half, half + edge, PERIOD],
                     [0, 0, VDD, VDD, 0, 0])
    phi2 = np.interp(phase, [0, edge, half + gap_after_phi1, half + gap_after_phi1 + edge, PERIOD],
                     [VDD, 0, 0, VDD, VDD])
    return phi1, phi2


def write_chopped(folder, level=0.1, gaps=(30e-9, 40e-9), drift=0.0, periods=8, clock_swing=VDD):
    time = np.linspace(0, periods * PERIOD + PERIOD / 4, periods * 2000 + 501)
    clock = clock_swing * (np.mod(time, PERIOD) < PERIOD / 2)
    ripple = 0.02 * np.sign(np.sin(2 * np.pi * time / PERIOD + 0.3))
    demodulated = level + ripple + drift * time
    phi1, phi2 = phases(time, *gaps)
    return write_raw(folder / "chopped.raw", {
        "time": time, "v(clk)": clock, "v(xdut.phi1)": phi1, "v(xdut.phi2)": phi2,
        "v(xdut.demp)": 0.6 + demodulated / 2, "v(xdut.demn)": 0.6 - demodulated / 2,
        "v(xdut.midp)": 0.6 + level / 2 + 0 * time, "v(xdut.midn)": 0.6 - level / 2 + 0 * time})


def test_chopped_means_over_whole_periods(tmp_path):
    write_chopped(tmp_path, level=0.1)
    level = study.read_chopped(tmp_path, VDD, 4)
    assert level.demodulated == pytest.approx(0.1, abs=1e-5)
    assert level.filter_input == pytest.approx(0.1, abs=1e-9)
    assert abs(level.drift) < 1e-5


def test_chopped_drift_is_later_half_less_earlier(tmp_path):
    write_chopped(tmp_path, level=0.1, drift=10.0)
    level = study.read_chopped(tmp_path, VDD, 4)
    assert level.drift == pytest.approx(10.0 * 2 * PERIOD, rel=1e-2)


@pytest.mark.parametrize("gaps", [(30e-9, 40e-9), (40e-9, 30e-9)])
def test_non_overlap_is_the_least_gap_in_either_order(tmp_path, gaps):
    write_chopped(tmp_path, gaps=gaps)
    assert study.read_chopped(tmp_path, VDD, 4).non_overlap_s == pytest.approx(30e-9, abs=0.2e-9)


def test_chopped_record_too_short_fails(tmp_path):
    write_chopped(tmp_path, periods=3)
    with pytest.raises(SimulationError, match="of 4 whole clock periods"):
        study.read_chopped(tmp_path, VDD, 4)


def test_chopped_record_without_a_clock_fails(tmp_path):
    write_chopped(tmp_path, clock_swing=0.0)
    with pytest.raises(SimulationError, match="rising edge"):
        study.read_chopped(tmp_path, VDD, 4)


def test_chopped_record_that_leaves_the_supplies_fails(tmp_path):
    write_chopped(tmp_path, level=3.0)
    with pytest.raises(SimulationError, match="past a supply"):
        study.read_chopped(tmp_path, VDD, 4)


def test_non_overlap_without_edges_fails():
    time = np.linspace(0, 1e-5, 100)
    with pytest.raises(SimulationError, match="no phase rises"):
        study.non_overlap(time, 0 * time, 0 * time + VDD, VDD, 0, 1e-5)


# misses

def point(measured, spread, prediction, ratio=0.5, f_ck=75e3, gain=100.0):
    """A point whose minus runs sit at zero, so that the plus runs alone carry alpha."""
    def pair(alpha):
        return study.Level(2 * study.LEVEL_V * gain * alpha, 0.0, 0.0, 34e-9), study.Level(0.0, 0.0, 0.0, 34e-9)

    return study.Point(f_ck, ratio, study.record(f_ck), prediction, [pair(measured - spread), pair(measured)])


def prediction(value):
    return study.Prediction(value, value, theory.AlphaSum(value, 1e-4, 99), 1.0)


def static_of_gain(gain=100.0):
    frequency = np.logspace(0, 8, 321)
    return study.Static(gain, gain, 150e3, frequency, single_pole(150e3, frequency))


@pytest.mark.parametrize("offset, missed", [(0.9 * 1.1e-3, False), (1.1 * 1.1e-3, True)])
def test_a_prediction_misses_just_past_its_spread(offset, missed):
    # spread 1e-3 from the passes and 1e-4 of truncation for the response sum
    candidate = point(0.6, 1e-3, prediction(0.6 + offset))
    assert candidate.spread(100.0) == pytest.approx(1e-3)
    models = {miss.model for miss in study.alpha_misses([candidate], static_of_gain())}
    assert ("simulated response" in models) is missed


def test_a_point_without_a_figure_is_a_miss():
    candidate = study.Point(75e3, 0.5, study.record(75e3), prediction(0.6), failure="stepped onto a false point")
    found = study.alpha_misses([candidate], static_of_gain())
    assert [(miss.model, miss.measured, miss.reason) for miss in found] == [
        ("every model", "no figure", "stepped onto a false point")]


# bandwidth

def test_half_power_frequency_between_the_bracketing_sines():
    frequencies = [500.0, 600.0, 700.0, 800.0]
    levels = [-2.0, -2.6, -3.4, -4.2]
    found = study.half_power_frequency(frequencies, levels)
    assert 600 < found < 700
    assert study.half_power_frequency(frequencies[::-1], levels[::-1]) == pytest.approx(found)


@pytest.mark.parametrize("levels", [[-1.0, -2.0, -2.5], [-3.5, -4.0, -5.0]])
def test_half_power_frequency_needs_a_bracket(levels):
    with pytest.raises(StudyError, match="bracket"):
        study.half_power_frequency([500.0, 600.0, 700.0], levels)


@pytest.mark.parametrize("frequencies, levels", [([600.0], [-3.0]), ([500.0, 600.0], [-2.0, math.nan]),
                                                 ([0.0, 600.0], [-2.0, -4.0])])
def test_half_power_frequency_of_garbled_sines_fails(frequencies, levels):
    with pytest.raises(StudyError):
        study.half_power_frequency(frequencies, levels)


def test_level_slope_and_its_range():
    assert study.level_slope([500.0, 1000.0], [0.0, -6.0], 700.0) == pytest.approx(-6 / math.log(2))
    with pytest.raises(StudyError, match="outside"):
        study.level_slope([500.0, 1000.0], [0.0, -6.0], 1200.0)


def test_sine_level_of_a_known_amplitude():
    frequency = 700.0
    time = np.linspace(0, 3 / frequency, 6001)
    output = 0.5 * 100 * 2e-3 * np.sin(2 * np.pi * frequency * time)
    level, change = study.sine_level(time, output, frequency, 2, 2e-3, 100)
    assert level == pytest.approx(20 * math.log10(0.5), abs=1e-3)
    assert abs(change) < 1e-3
    with pytest.raises(SimulationError, match="holds no 4 periods"):
        study.sine_level(time, output, frequency, 4, 2e-3, 100)


@pytest.mark.parametrize("poles", [(700.0, 7e6), (7e6, 700.0)])
def test_rise_time_of_a_dominant_pole(poles):
    assert study.two_pole_rise_bandwidth(poles) == pytest.approx(700.0, rel=1e-3)


def test_rise_time_of_two_equal_poles():
    found = study.two_pole_rise_bandwidth((1e3, 1e3))
    assert found == pytest.approx(math.log(9) / (2 * math.pi * (3.8897 - 0.5318) / (2 * math.pi * 1e3)), rel=1e-3)
    with pytest.raises(StudyError):
        study.two_pole_rise_bandwidth((1e3,))


# noise and the techniques

def test_repeat_spread():
    found = study.repeat_spread([1.0, 2.0, 3.0, 4.0])
    assert found.mean == pytest.approx(2.5)
    assert found.deviation == pytest.approx(math.sqrt(5 / 3))
    assert found.of_mean == pytest.approx(math.sqrt(5 / 3) / 2)


@pytest.mark.parametrize("values", [[1.0], [1.0, math.nan], [1.0, -1.0]])
def test_repeat_spread_of_too_few_or_garbled_runs_fails(values):
    with pytest.raises(StudyError):
        study.repeat_spread(values)


def test_techniques_follow_table_1_1():
    rows = study.techniques(1e-16, 0.95, 10e3, 150e3)
    assert [row[0] for row in rows] == ["chopper", "auto-zero", "CDS"]
    assert [row[2] for row in rows] == pytest.approx([1 / 0.95, 30.0, 60.0])
    assert rows[1][3] == pytest.approx(30e-16)


def test_noise_bench_is_found_by_name(tmp_path):
    config = tmp_path / "config.toml"
    config.write_text('[[bench]]\nname = "transfer"\n\n[[bench]]\nname = "noise"\n')
    assert study.has_bench(config, "noise")
    assert not study.has_bench(config, "rejection")
    config.write_text('[[bench]\nname = "noise"\n')
    with pytest.raises(StudyError, match="not valid TOML"):
        study.has_bench(config, "noise")


def test_row_value_from_values_csv(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nnoise,typical,47.8965,nV/rtHz,schematic\n")
    assert study.row_value(path, "noise", "typical") == pytest.approx(47.8965)
    with pytest.raises(StudyError, match="no value"):
        study.row_value(path, "noise", "slow_cold")
    path.write_text("row,where,value,unit,netlist\nnoise,typical,,nV/rtHz,schematic\n")
    with pytest.raises(StudyError, match="is ''"):
        study.row_value(path, "noise", "typical")
    with pytest.raises(StudyError, match="can't be read"):
        study.row_value(tmp_path / "missing.csv", "noise", "typical")


# decks

def test_static_deck_holds_the_clock_on_dc_supplies_and_keeps_the_bench_circuit():
    body = study.bench_body("transfer", parameters=PARAMETERS)
    deck = study.static_deck(body)
    for line in ("vdd vdd 0 {vdd}", "viref vref 0 {vdd}", "iref vref iref 1u", "vclk clk 0 0", "einn sn cm sp cm -1"):
        assert f"\n{line}\n" in deck
    assert "ac dec 40 1 100meg" in deck and "dc vinp -0.0005 0.0005 0.0005" in deck
    assert "pwl" not in deck
    assert not any(line.startswith(("bhold", ".csparam", "tran ", "linearize", "write transfer.raw"))
                   for line in deck.splitlines())
    for line in body.splitlines():
        if line.startswith((".param", "xdut", "option", "write nodes.raw")):
            assert line in deck


def test_chopped_deck_sets_the_clock_the_input_the_hold_and_the_pass():
    chopped = study.record(74e3, TIMING.start, TIMING.ramp)
    deck = study.chopped_deck(study.bench_body("transfer", parameters=PARAMETERS), chopped, 1, -1e-3, -0.05)
    assert f"pulse(0 {{vdd}} {1.5 / 74e3:.9g} 10n 10n {1 / 74e3 / 2 - 10e-9:.9g} {1 / 74e3:.9g})" in deck
    assert "vdd vdd 0 pwl(0 0 {ramp} {vdd})\n" in deck
    assert "vinp sp cm -0.0005\n" in deck and "vinn sn cm 0.0005\n" in deck
    assert "bholdp outp 0 i = 1m*(v(outp) - ({vdd/2-0.025}))*" in deck
    assert "bholdn outn 0 i = 1m*(v(outn) - ({vdd/2+0.025}))*" in deck
    assert f"option method=gear reltol={study.PASSES[1][0]:g}\n" in deck
    assert f".csparam stop = {chopped.stop_s:.9g}\n" in deck
    assert f"tran 20u $&stop 0.0006 {chopped.step_s(1):.6g} uic\n" in deck
    assert "write chopped.raw v(xdut.phi1) v(xdut.phi2) v(clk)" in deck
    assert "\nlinearize\nwrite nodes.raw\n" in deck


def test_hold_level_keeps_its_sign_in_a_b_source(tmp_path):
    # 0.6 mA into 1 mS lifts the node 0.6 V over the level of the hold
    body = study.bench_body("transfer", parameters=PARAMETERS)
    line = next(line for line in study.chopped_deck(body, study.record(74e3), 0, 1e-3, 0.1).splitlines()
                if line.startswith("bholdp"))
    deck = (f".param vdd={VDD} start=1 clock_period=1\niin 0 outp 0.6m\n{line}\n"
            ".control\nop\nlet held = v(outp)\nprint held\n.endc\n")
    assert ngspice.run(deck, tmp_path)["held"] == [pytest.approx(VDD / 2 + 0.05 + 0.6)]


def test_sine_deck_keeps_the_bench_circuit_and_its_pre_roll():
    body = study.bench_body("distortion", parameters=PARAMETERS)
    deck = study.sine_deck(body, 700.0)
    assert "sin(0 {amplitude/2} 700)" in deck and "fourier" not in deck
    assert f".csparam stop = {{start+pre_roll+{2 / 700:.9g}}}\n" in deck
    for line in body.splitlines():
        if line.startswith(("vdd ", "vclk", "bhold", "option", "xdut", "tran ", "write nodes.raw")):
            assert line in deck


def test_a_block_bench_takes_the_parameters_in_place_of_its_include(tmp_path):
    assert ".param ramp=2e-05 hold=0.0005 start=0.0006\n" in study.bench_body("offset", parameters=PARAMETERS)
    with pytest.raises(StudyError, match="needs the bench parameters"):
        study.bench_body("offset")
    (tmp_path / "offset.sp").write_text("title\nvclk clk 0 0\n.end\n")
    with pytest.raises(StudyError, match="no single .include"):
        study.bench_body("offset", tmp_path, PARAMETERS)


def test_a_bench_without_the_expected_line_fails(tmp_path):
    (tmp_path / "transfer.sp").write_text("title\nvclk clk 0 pulse(0 1 0 1n 1n 5u 10u)\n.end\n")
    with pytest.raises(StudyError, match="is not in the deck"):
        study.static_deck(study.bench_body("transfer", tmp_path))


def test_a_bench_without_end_fails(tmp_path):
    (tmp_path / "transfer.sp").write_text("title\nvclk clk 0 0\n")
    with pytest.raises(StudyError, match="no .end"):
        study.bench_body("transfer", tmp_path)


# retries

@pytest.mark.parametrize("line, halved", [("tran 1u 3m", "tran 5e-07 3m"), ("tran 1.68e-08 7.2e-05", "tran 8.4e-09 7.2e-05"),
                                          ("tran 20u $&stop 0.0006 1u uic", "tran 20u $&stop 0.0006 5e-07 uic")])
def test_halved_step(line, halved):
    assert study.halved_step(f"* deck\n{line}\nwrite a.raw v(a)\n") == f"* deck\n{halved}\nwrite a.raw v(a)\n"


@pytest.mark.parametrize("deck", ["tran 1u 3m\ntran 1u 3m\n", "* no transient\n", "tran 1x 3m\n", "tran 1u\n",
                                  "tran 20u 3m 0 1x uic\n"])
def test_halved_step_of_a_garbled_deck_fails(deck):
    with pytest.raises(StudyError):
        study.halved_step(deck)


def test_a_failed_run_runs_once_more_with_half_the_step(tmp_path, monkeypatch):
    decks = []

    def fake_run(deck, folder, **options):
        decks.append((deck, Path(folder).name))
        if len(decks) == 1:
            raise SimulationError("stepped onto a false point")
        return {}

    monkeypatch.setattr(ngspice, "run", fake_run)
    runs = study.Runs(tmp_path, io.StringIO())
    assert runs.run("case", "tran 1u 3m\n", "a case", read=lambda folder: folder.name) == "case_retry"
    assert decks == [("tran 1u 3m\n", "case"), ("tran 5e-07 3m\n", "case_retry")]
    assert runs.retried == [("case", "stepped onto a false point")]


def test_a_run_that_fails_twice_raises(tmp_path, monkeypatch):
    def fake_run(deck, folder, **options):
        raise SimulationError("no convergence")

    monkeypatch.setattr(ngspice, "run", fake_run)
    with pytest.raises(SimulationError, match="no convergence"):
        study.Runs(tmp_path, io.StringIO()).run("case", "tran 1u 3m\n", "a case")


# document

def results_for_doc(noise_runs=2, bench=True):
    static = static_of_gain(105.0)
    points = []
    for ratio in (0.0674, 0.5):
        f_ck = ratio * static.bandwidth if ratio != 0.0674 else 10e3
        forecast = study.predict(static, f_ck)
        measured = forecast.response.alpha + 0.002
        level = study.Level(measured * 105.0 * study.LEVEL_V, 0.0, 1e-8, 34e-9)
        other = study.Level(-measured * 105.0 * study.LEVEL_V, 0.0, -1e-8, 34e-9)
        points.append(study.Point(f_ck, f_ck / static.bandwidth, study.record(f_ck), forecast,
                                  [(level, other), (level, other)]))
    runs = [SimpleNamespace(density=(26e-9)**2 * (1 + 0.05 * index), spread=0.2, segments=3, bins=5,
                            analysis_s=400.0, s_bb=(24.7e-9)**2, predicted=(25.4e-9)**2, alpha=0.9425,
                            source="trnoise(1 2 0 0)") for index in range(noise_runs)]
    noise = {"runs": runs, "folders": [f"noise/run{index}" for index in range(1, noise_runs + 1)], "failures": [],
             "seeds": [12, 13, 14, 15],
             "static": SimpleNamespace(sources=SimpleNamespace(corner_hz=1.7e3))}
    noise_bench = ({"inband_noise_nv": 47.9, "figures": {"resistor_bodies_nv": 38.9}, "command": "signoff sim",
                    "netlists_match": True} if bench else {"skipped": "no noise bench"})
    return study.Results(command="titrello study --workers 2", corner=spec.load_spec().corner("typical"),
                         design_f_ck=10e3, static=static,
                         ota={"closed_loop_bandwidth_khz": 150.0, "input_noise_nv": 24.7}, points=points,
                         transfer={"bandwidth_simulated_hz": 670.0, "bandwidth_hz": 670.0, "resistor_factor": 0.995,
                                   "gain_db": 39.94},
                         sines=[(600.0, -2.5, 0.001), (700.0, -3.2, -0.001), (800.0, -3.9, 0.0)], sine_failures=[],
                         filter_sections=[(1e7, 9e-12), (1e7, 8.8e-12)], noise=noise, noise_bench=noise_bench,
                         runs=[("static", "static case", 1.0)], wall_s=60.0, cpu_s=100.0, timing=TIMING)


def test_document_names_its_command_first_and_lists_the_misses(tmp_path):
    paths = study.write_doc(results_for_doc(), tmp_path, tmp_path)
    text = (tmp_path / "README.md").read_text()
    assert text.splitlines()[0].startswith("Generated by `titrello study --workers 2`")
    assert {path.name for path in paths} == {"README.md", "gain_loss.png", "bandwidth.png", "noise.png"}
    assert "simulated response" in text and "## Listed misses" in text
    assert "noise bench without the resistor bodies" in text
    assert "held until the release at 0.6 ms" in text and "pre-roll of 2.9 ms from the release" in text


def test_document_says_why_a_section_is_missing(tmp_path):
    study.write_doc(results_for_doc(noise_runs=1, bench=False), tmp_path, tmp_path)
    text = (tmp_path / "README.md").read_text()
    assert "fewer than two runs gave a figure" in text
    assert "The noise bench's figure is left out: no noise bench." in text
    assert not (tmp_path / "noise.png").exists()


def test_noise_folders_of_older_results_follow_the_retries():
    results = results_for_doc(noise_runs=3)
    del results.noise["folders"]
    results.noise["seeds"] = list(range(12, 20))
    results.noise["failures"] = ["run 2 (SimulationError: a false point)"]
    results.retried = [("noise/run1", "exited with -15"), ("noise/run2", "a false point")]
    assert study.noise_folders(results) == ["noise/run1_seed16", "noise/run3", "noise/run4"]
    results.noise["runs"] = results.noise["runs"][:2]
    with pytest.raises(StudyError, match="can't be matched"):
        study.noise_folders(results)


def test_document_again_needs_a_run(tmp_path):
    with pytest.raises(StudyError, match="no results"):
        study.rewrite_doc(tmp_path, tmp_path / "doc")


# the static case simulated

def test_static_case_of_the_block_agrees_with_the_ota_bench(cells, tmp_path):
    corner = spec.load_spec().corner("typical")
    header = ngspice.header(corner, cells.values())
    ngspice.run(header + study.static_deck(study.bench_body("transfer", parameters=PARAMETERS)), tmp_path / "static",
                figures_needed=False, singular_allowed=True)
    assert blockbench.bound_nodes(tmp_path / "static", corner.vdd) > 100
    static = study.read_static(tmp_path / "static")
    ngspice.run(header + study.bench_body("ota"), tmp_path / "ota")
    ota = otabench.figures(tmp_path / "ota", corner.vdd)
    assert static.bandwidth == pytest.approx(ota["closed_loop_bandwidth_khz"] * 1e3, rel=0.01)
    assert static.ac_gain == pytest.approx(ota["closed_loop_gain"], rel=1e-3)
    # the demodulator passes the OTA output through at DC, up to the DC sweep's secant
    assert static.gain == pytest.approx(static.ac_gain, rel=1e-3)
