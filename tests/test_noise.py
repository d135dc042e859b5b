import math

import numpy as np
import pytest
from scipy import signal

from conftest import CASES, ROOT
from titrello import noise, ngspice, otabench, plan, spec
from titrello.netlist import DesignError
from titrello.ngspice import SimulationError
from titrello.noise import NoiseError

WHITE_NV = 24.0
F_CK = 10e3

# the gate's record: 6 ms gives 46 half-overlapping segments of 0.25 ms and 21 bins over 20 to 100 kHz,
# a spread of 4.6 % by band_spread, and takes about 40 s of CPU; the tolerance is three times that spread
GATE_RECORD_S = 6e-3
GATE_SIGMAS = 3.0
GATE_SPREAD_MAX = 0.06

TIMING = plan.BenchTiming(clock_period=100e-6, ramp=20e-6, hold=0.5e-3, start=0.6e-3, pre_roll=2.9e-3,
                          pre_rolls={"typical": 2.9e-3}, slowest="typical")


def white_spectrum(frequency, white, coefficient=0.0, exponent=1.0):
    return np.sqrt(white + coefficient * np.asarray(frequency)**-exponent)


def grid(start=10.0, stop=200e3, per_decade=20):
    return np.logspace(math.log10(start), math.log10(stop), int(round(per_decade * math.log10(stop / start))) + 1)


# source sizing

def test_white_rms_against_a_hand_calculation():
    # (24 nV)^2 = 5.76e-16 V^2/Hz at NT = 0.67 us: NA = sqrt(5.76e-16 / 1.34e-6) = 20.7328 uV
    white = (WHITE_NV * 1e-9)**2
    rms = noise.white_rms(white, 0.67e-6)
    assert rms == pytest.approx(20.7328e-6, rel=1e-5)
    assert 2 * rms**2 * 0.67e-6 == pytest.approx(white, rel=1e-12)


def test_trrandom_line_gives_the_same_low_frequency_density():
    line = noise.trrandom_line((WHITE_NV * 1e-9)**2, 0.67e-6)
    assert line == "trrandom(2 6.7e-07 0 2.07328e-05 0)"


def test_trnoise_line_without_and_with_flicker():
    white = (WHITE_NV * 1e-9)**2
    assert noise.trnoise_line(noise.Sources(white, 0.67e-6, noise.white_rms(white, 0.67e-6))) == \
        "trnoise(2.07328e-05 6.7e-07 0 0)"
    flicker = noise.Flicker(1.25e-12, 1.0, (10.0, 1e3))
    sources = noise.Sources(white, 0.67e-6, noise.white_rms(white, 0.67e-6), 2e3, flicker, 1.9817e-6)
    assert noise.trnoise_line(sources) == "trnoise(2.07328e-05 6.7e-07 1 1.9817e-06)"


def test_flicker_amplitude_against_a_hand_calculation():
    # at NALPHA = 1 the density 2 NAMP^2 NT / (2 pi f NT) = NAMP^2 / (pi f), so NAMP = sqrt(pi K)
    amplitude = noise.flicker_amplitude(1.25e-12, 1.0, 0.67e-6)
    assert amplitude == pytest.approx(1.98166e-6, rel=1e-5)
    assert noise.flicker_density(amplitude, 1.0, 0.67e-6, 100.0) == pytest.approx(1.25e-14, rel=1e-6)


def test_flicker_amplitude_at_another_exponent():
    # NAMP^2 = K (2 pi NT)^a / (2 NT) = 1e-11 x 1.57496e-8 / 2e-6 = 7.8748e-14
    amplitude = noise.flicker_amplitude(1e-11, 1.5, 1e-6)
    assert amplitude**2 == pytest.approx(7.8748e-14, rel=1e-4)
    assert noise.flicker_density(amplitude, 1.5, 1e-6, 50.0) == pytest.approx(1e-11 * 50.0**-1.5, rel=1e-5)


@pytest.mark.parametrize("exponent", [0.0, 2.0, -0.5, 2.5])
def test_flicker_amplitude_outside_the_exponents_that_trnoise_takes(exponent):
    with pytest.raises(NoiseError, match="exponent"):
        noise.flicker_amplitude(1e-12, exponent, 1e-6)


def test_flicker_amplitude_just_inside_the_exponent_range():
    assert noise.flicker_amplitude(1e-12, 1.999, 1e-6) > 0
    assert noise.flicker_amplitude(1e-12, 0.001, 1e-6) > 0


def test_flicker_fit_recovers_a_power_law():
    frequency = grid()
    white = (WHITE_NV * 1e-9)**2
    density = white_spectrum(frequency, white, 3e-12, 1.2)
    fit = noise.flicker_fit(frequency, density, white, 2e3)
    assert fit.exponent == pytest.approx(1.2, rel=1e-9)
    assert fit.coefficient == pytest.approx(3e-12, rel=1e-9)
    assert fit.band_hz == (pytest.approx(10.0), 1e3)


def test_flicker_fit_needs_three_points_under_half_the_corner():
    frequency = np.array([10.0, 20.0, 40.0, 80.0, 160.0, 1e3, 30e3, 60e3, 90e3])
    white = (WHITE_NV * 1e-9)**2
    density = white_spectrum(frequency, white, 3e-12, 1.0)
    assert noise.flicker_fit(frequency, density, white, 80.0).exponent == pytest.approx(1.0)
    with pytest.raises(NoiseError, match="2 points"):
        noise.flicker_fit(frequency, density, white, 79.0)


def test_flicker_fit_refuses_a_density_at_the_white_level():
    frequency = grid()
    white = (WHITE_NV * 1e-9)**2
    with pytest.raises(NoiseError, match="white level"):
        noise.flicker_fit(frequency, white_spectrum(frequency, white), white, 2e3)


@pytest.mark.parametrize("exponent", [2.05, -0.2])
def test_flicker_fit_refuses_an_exponent_that_trnoise_does_not_take(exponent):
    frequency = grid(10.0, 1e3)
    white = 1e-18
    density = white_spectrum(frequency, white, 1e-12 * 10.0**exponent, exponent)
    with pytest.raises(NoiseError, match="exponent"):
        noise.flicker_fit(frequency, density, white, 2e3)


def test_corner_of_a_one_over_f_spectrum():
    # S = S_w (1 + 2 kHz / f) reaches twice S_w at 2 kHz
    frequency = grid()
    white = (WHITE_NV * 1e-9)**2
    density = white_spectrum(frequency, white, white * 2e3, 1.0)
    assert noise.flicker_corner(frequency, density, white) == pytest.approx(2e3, rel=0.01)


def test_corner_is_the_first_fall_through_twice_the_white_density():
    frequency = np.array([10.0, 100.0, 1e3, 10e3, 20e3, 50e3, 100e3])
    power = np.array([4.0, 3.0, 1.0, 3.0, 1.0, 1.0, 1.0]) * 1e-16
    assert noise.flicker_corner(frequency, np.sqrt(power), 1e-16) == pytest.approx(
        math.exp(math.log(100.0) + math.log(1.5) / math.log(3.0) * math.log(10.0)))


def test_corner_of_a_white_spectrum_is_none():
    frequency = grid()
    white = (WHITE_NV * 1e-9)**2
    assert noise.flicker_corner(frequency, white_spectrum(frequency, white), white) is None


def test_corner_that_never_comes_raises():
    frequency = grid()
    with pytest.raises(NoiseError, match="stays above"):
        noise.flicker_corner(frequency, white_spectrum(frequency, 1e-16, 1e-10, 1.0), 1e-18)


def test_sizing_of_a_spectrum_round_trip():
    frequency = grid()
    white = (WHITE_NV * 1e-9)**2
    density = white_spectrum(frequency, white, white * 1.5e3, 1.0)
    sources = noise.size_sources(frequency, density, 148e3, F_CK)
    assert sources.step == pytest.approx(0.67e-6)
    assert 2 * sources.rms**2 * sources.step == pytest.approx(sources.white, rel=1e-12)
    # the white band carries the 1/f tail, 1.5 kHz / f, which adds 3.6 % over 20 to 100 kHz
    assert sources.white == pytest.approx(white * 1.036, rel=0.005)
    assert sources.flicker.exponent == pytest.approx(1.0, abs=0.03)
    low = noise.flicker_density(sources.flicker_rms, sources.flicker.exponent, sources.step, 100.0)
    assert low == pytest.approx(white * 1.5e3 / 100.0, rel=0.03)


def test_sizing_of_a_white_spectrum_has_no_flicker_part():
    frequency = grid()
    sources = noise.size_sources(frequency, white_spectrum(frequency, 1e-15), 148e3, F_CK)
    assert sources.flicker is None and sources.flicker_rms is None and sources.corner_hz is None
    assert noise.trnoise_line(sources).endswith(" 0 0)")


def test_white_band_needs_three_points():
    density = np.full(6, 1e-8)
    assert noise.white_density([10.0, 1e3, 20e3, 50e3, 100e3, 150e3], density) == pytest.approx(1e-16)
    with pytest.raises(NoiseError, match="2 points"):
        noise.white_density([10.0, 1e3, 20e3, 50e3, 100.1e3, 150e3], density)


@pytest.mark.parametrize("frequency, density, message", [
    ([], [], "at least two"),
    ([10.0, 20.0], [1e-8], "at least two"),
    ([10.0, 20.0, 30.0], [1e-8, 0.0, 1e-8], "positive densities"),
    ([10.0, 20.0, 30.0], [1e-8, -1e-8, 1e-8], "positive densities"),
    ([10.0, 20.0, 30.0], [1e-8, float("nan"), 1e-8], "not finite"),
    ([10.0, 30.0, 20.0], [1e-8, 1e-8, 1e-8], "rising"),
    ([0.0, 20.0, 30.0], [1e-8, 1e-8, 1e-8], "positive, rising"),
])
def test_garbled_spectra_fail(frequency, density, message):
    with pytest.raises(NoiseError, match=message):
        noise.white_density(frequency, density)


def test_source_step_follows_the_bandwidth_above_five_clock_harmonics():
    # 1 / (2 x 5 x 148 kHz) = 0.676 us, down to the 10 ns grid
    assert noise.source_step(148e3, F_CK) == pytest.approx(0.67e-6)
    assert noise.source_step(100e3, F_CK) == pytest.approx(1.0e-6)
    assert noise.source_step(100.001e3, F_CK) == pytest.approx(0.99e-6)


def test_source_step_follows_the_fifth_harmonic_above_the_bandwidth():
    assert noise.source_step(40e3, F_CK) == pytest.approx(2.0e-6)
    assert noise.source_step(40e3, 20e3) == pytest.approx(1.0e-6)


def test_source_step_at_the_end_of_its_grid():
    assert noise.source_step(10e6, F_CK) == pytest.approx(10e-9)
    with pytest.raises(NoiseError, match="grid"):
        noise.source_step(10.01e6, F_CK)


@pytest.mark.parametrize("bandwidth, f_ck", [(0.0, F_CK), (-1.0, F_CK), (float("nan"), F_CK), (148e3, 0.0)])
def test_source_step_of_garbled_inputs(bandwidth, f_ck):
    with pytest.raises(NoiseError):
        noise.source_step(bandwidth, f_ck)


# Welch spectra

def synthetic(seed=5, sigma=1e-3, step=1e-6, points=200_000):
    rng = np.random.default_rng(seed)
    return np.arange(points) * step, sigma * rng.standard_normal(points)


def test_welch_of_white_noise_against_its_density():
    time, values = synthetic()
    spectrum = noise.welch(time, values, 1e-6, 1e-3)
    mean = noise.band_mean(spectrum, (50e3, 400e3))
    assert spectrum.segments == 399
    assert mean.bins == 351
    assert mean.spread < 0.01
    # 2 sigma^2 dt for a sequence of variance sigma^2 sampled every dt
    assert mean.value == pytest.approx(2e-12, rel=3 * mean.spread)


def test_welch_of_a_non_uniform_record_of_a_sampled_sequence():
    # the sequence at every grid point, with extra points between them as ngspice adds them
    time, values = synthetic(points=20_000)
    extra = time[:-1] + 0.3e-6
    between = values[:-1] + 0.3 * np.diff(values)
    order = np.argsort(np.concatenate((time, extra)))
    record_time = np.concatenate((time, extra))[order]
    record = np.concatenate((values, between))[order]
    direct = noise.welch(time, values, 1e-6, 0.5e-3)
    resampled = noise.welch(record_time, record, 1e-6, 0.5e-3)
    assert np.allclose(resampled.density, direct.density, rtol=1e-9)


def test_band_spread_against_hand_values():
    # three Hann segments of 64 points overlapping by half, one bin far from DC: neighbours overlap on
    # sin^2 cos^2 over 32 points, which sums to 4 against sum w^2 = 24, so they correlate by 1/36
    window = signal.get_window("hann", 64)
    assert noise.band_spread(window, 32, 3, 20, 1) == pytest.approx(math.sqrt(3 + 4 / 36) / 3, rel=1e-9)
    # two adjacent bins of one segment correlate by (2/3)^2
    assert noise.band_spread(window, 32, 1, 20, 2) == pytest.approx(math.sqrt((2 + 2 * 4 / 9) / 4), rel=1e-9)


def test_band_spread_against_repeated_estimates():
    window = signal.get_window("hann", 64)
    rng = np.random.default_rng(3)
    means = []
    for _ in range(4000):
        samples = rng.standard_normal(64 + 7 * 32)
        _, density = signal.welch(samples, window=window, noverlap=32, detrend="constant")
        means.append(np.mean(density[10:20]))
    means = np.array(means)
    # 4000 estimates give the spread itself to about 1.2 %
    assert means.std() / means.mean() == pytest.approx(noise.band_spread(window, 32, 8, 10, 10), rel=0.05)


def test_band_mean_against_a_reference():
    time, values = synthetic()
    spectrum = noise.welch(time, values, 1e-6, 1e-3)
    reference = np.full_like(spectrum.density, 2e-12)
    mean = noise.band_mean(spectrum, (50e3, 400e3), reference)
    assert mean.value == pytest.approx(1.0, rel=3 * mean.spread)


def test_band_mean_with_a_bad_reference():
    time, values = synthetic(points=10_000)
    spectrum = noise.welch(time, values, 1e-6, 1e-3)
    reference = np.full_like(spectrum.density, 2e-12)
    reference[100] = 0.0
    with pytest.raises(NoiseError, match="positive"):
        noise.band_mean(spectrum, (50e3, 400e3), reference)
    with pytest.raises(NoiseError, match="each Welch bin"):
        noise.band_mean(spectrum, (50e3, 400e3), reference[:-1])


def test_band_without_bins():
    time, values = synthetic(points=10_000)
    spectrum = noise.welch(time, values, 1e-6, 1e-3)
    with pytest.raises(NoiseError, match="no Welch bin"):
        noise.band_mean(spectrum, (100.2e3, 100.8e3))


def test_record_of_exactly_one_segment():
    time, values = synthetic(points=1000)
    assert noise.welch(time, values, 1e-6, 1e-3).segments == 1
    with pytest.raises(NoiseError, match="shorter than one segment"):
        noise.welch(time[:-1], values[:-1], 1e-6, 1e-3)


def test_segment_of_too_few_points():
    time, values = synthetic(points=1000)
    assert noise.welch(time, values, 1e-6, 16e-6).segments == 124
    with pytest.raises(NoiseError, match="15 grid points"):
        noise.welch(time, values, 1e-6, 15e-6)


@pytest.mark.parametrize("time, values, message", [
    ([], [], "0 points"),
    ([0.0], [1.0], "1 point has"),
    ([0.0, 1e-6, 2e-6], [0.0, float("nan"), 0.0], "not finite"),
    ([0.0, 1e-6, float("inf")], [0.0, 0.0, 0.0], "not finite"),
    ([0.0, 2e-6, 1e-6, 3e-6], [0.0, 0.0, 0.0, 0.0], "backwards after point 1"),
    ([0.0, 1e-6, 2e-6], [0.0, 0.0], "one value at each"),
])
def test_garbled_records_fail(time, values, message):
    with pytest.raises(NoiseError, match=message):
        noise.resample(time, values, 1e-6)


def test_record_that_starts_after_the_requested_start():
    with pytest.raises(NoiseError, match="not from"):
        noise.resample([0.0, 1e-6, 2e-6], [0.0, 1.0, 0.0], 1e-6, start=2e-6)
    grid_points, _ = noise.resample([0.0, 1e-6, 2e-6], [0.0, 1.0, 0.0], 1e-6, start=1e-6)
    assert grid_points == pytest.approx([1e-6, 2e-6])


def test_non_positive_grid_step_fails():
    with pytest.raises(NoiseError, match="grid step"):
        noise.resample([0.0, 1e-6, 2e-6], [0.0, 1.0, 0.0], 0.0)


# decks

def test_top_cell_with_the_source_before_the_ota():
    text = noise.noisy_top("trnoise(1u 1u 0 0)")
    assert "Xota ota_noise_in sumn " in text
    assert "Vnoise ota_noise_in sump dc 0 trnoise(1u 1u 0 0)" in text
    assert ".subckt chopper_amp " in text


@pytest.mark.parametrize("lines", [[], ["Xota a b c", "Xota d e f"]])
def test_top_cell_without_exactly_one_ota(tmp_path, lines):
    (tmp_path / "chopper_amp.spice").write_text("\n".join([".subckt chopper_amp A B", *lines, ".ends"]) + "\n")
    with pytest.raises(SimulationError, match=f"{len(lines)} OTA instances"):
        noise.noisy_top("trnoise(1u 1u 0 0)", template_dir=tmp_path)


def test_chopped_deck_keeps_the_transfer_bench_with_its_ramp_and_hold():
    deck = noise.chopped_deck(42e-3, 0.67e-6, 1.2, TIMING, seed=3)
    bench = (ROOT / "benches" / "transfer.sp").read_text()
    for line in bench.splitlines():
        if line.startswith(("vdd ", "viref ", "iref ", "vclk ", "bhold", "option", "xdut", "linearize", "write nodes")):
            assert line in deck
    assert ".include" not in deck and "start=0.0006" in deck
    assert ".param vstep=0 " in deck
    assert ".csparam stop = 0.0426\n" in deck
    assert "\ntran 20u $&stop 0.0006 6.7e-07 uic\n" in deck
    assert "stop when v(xdut.ota_outp) > 1.7\nstop when v(xdut.ota_outp) < -0.5\n" in deck
    assert "write chopped.raw v(outp) v(outn)" in deck
    assert deck.startswith(".option seed=3\n")


def test_chopped_deck_of_a_bench_without_a_uic_transient(tmp_path, monkeypatch):
    bench = tmp_path / "transfer.sp"
    bench.write_text((ROOT / "benches" / "transfer.sp").read_text().replace("tran 20u $&stop 0 1u uic", "tran 1u 3m"))
    monkeypatch.setattr(noise, "TRANSFER_BENCH", bench)
    with pytest.raises(SimulationError, match="not a uic transient from 0"):
        noise.chopped_deck(42e-3, 0.67e-6, 1.2, TIMING)


def test_bench_timing_of_the_design_and_of_a_garbled_one():
    timing = noise.bench_timing()
    assert timing.start == pytest.approx(timing.hold + timing.clock_period)
    with pytest.raises(DesignError):
        noise.bench_timing(CASES / "garbled_design.toml")


def test_chopped_run_stops_when_a_node_leaves_the_rails(tmp_path):
    # one OTA output ramps from 0.6 V by 2 V/ms and passes 1.7 V at 0.55 ms
    deck = "\n".join([
        ".subckt block outp outn", "vramp ota_outp 0 pwl(0 0.6 1m 2.6)", "vflat ota_outn 0 0.6",
        "rp ota_outp outp 1k", "rn ota_outn outn 1k", ".ends block",
        "xdut outp outn block", "rloadp outp 0 1meg", "rloadn outn 0 1meg",
        ".control", "set filetype=ascii", noise.rail_guards(1.2), "tran 1u 1m",
        "write chopped.raw v(outp) v(outn) v(xdut.ota_outp) v(xdut.ota_outn)", ".endc"])
    with pytest.raises(SimulationError, match=r"v\(xdut\.ota_outp\) is 1\.7\d* V at 0\.55\d* ms"):
        noise.run_chopped(deck, tmp_path, 1.2)
    assert np.real(ngspice.read_raw(tmp_path / "chopped.raw")["time"])[-1] < 0.56e-3


def test_static_transient_deck_holds_a_repeatable_source():
    deck = noise.static_transient_deck(flat_static(step=0.67e-6), 6e-3)
    assert "vtest ginp otainp dc 0 ac 0 trrandom(2 6.7e-07 0 2.07328e-05 0)\n" in deck
    assert ".option seed=7\n" in deck
    assert "\ntran 6.7e-07 0.00602 0 6.7e-07\n" in deck
    assert "trnoise" not in deck


def test_ota_circuit_drops_the_swing_ramp():
    circuit = noise.ota_circuit()
    assert "vinp sp cm dc 0 ac 0.5\n" in circuit
    assert "pwl" not in circuit and ".control" not in circuit
    assert "vtest ginp otainp dc 0 ac 0" in circuit


def test_ota_circuit_of_a_bench_without_its_input_line(tmp_path):
    bench = tmp_path / "ota.sp"
    bench.write_text((ROOT / "benches" / "ota.sp").read_text().replace("vinp sp cm", "vin sp cm"))
    with pytest.raises(SimulationError, match="vinp"):
        noise.ota_circuit(bench)


def test_ota_circuit_of_a_bench_without_control(tmp_path):
    bench = tmp_path / "ota.sp"
    bench.write_text("title\nvinp sp cm dc 0\n.end\n")
    with pytest.raises(SimulationError, match="no .control"):
        noise.ota_circuit(bench)


def test_analysis_time_missing_from_a_log(tmp_path):
    (tmp_path / "run.log").write_text("No. of Data Rows : 10\n")
    with pytest.raises(SimulationError, match="no analysis time"):
        noise.analysis_seconds(tmp_path)


def flat_static(flicker=None, flicker_rms=None, step=1e-9):
    frequency = np.logspace(0, 8, 161)
    white = (WHITE_NV * 1e-9)**2
    sources = noise.Sources(white, step, noise.white_rms(white, step), None, flicker, flicker_rms)
    filter_response = 1 / (1 + 1j * frequency / 1e3)
    return noise.StaticRun("flat", F_CK, frequency, np.full(161, WHITE_NV * 1e-9), np.full(161, WHITE_NV * 1e-7),
                           sources, 150e3, 0.95, 100.0, frequency, filter_response, frequency, np.full(161, 102.0))


def test_fold_of_a_white_source_through_a_flat_gain():
    # odd harmonics up to 199 carry 1 - (8/pi^2)(1/201^2 + 1/(2 x 201)) = 0.99797 of 2|C_k|^2
    static = flat_static()
    white, flicker = noise.folded_prediction(static)
    assert static.referral == pytest.approx(1.0404)
    assert white == pytest.approx(static.sources.white * 1.0404 / 0.95**2 * 0.99797, rel=1e-4)
    assert flicker == 0.0


def test_fold_of_a_one_over_f_source():
    # 1/f at NALPHA 1 folds to (8/pi^2) K/f_ck times the sum of 1/k^3 over odd k, 7 zeta(3)/8, that
    # is 0.8526 K/f_ck, the 0.85 f_c/f_ck of a corner f_c
    coefficient = (WHITE_NV * 1e-9)**2 * 2e3
    static = flat_static(noise.Flicker(coefficient, 1.0, (10.0, 1e3)), noise.flicker_amplitude(coefficient, 1.0, 1e-9))
    white, flicker = noise.folded_prediction(static)
    assert flicker / white == pytest.approx(0.8526 * 2e3 / F_CK / 0.99797, rel=1e-3)


def test_chopped_gain_in_and_out_of_the_band():
    static = flat_static()
    frequency = np.array([0.0, 10.0, 50.0, 100.0, 150.0])
    gain = noise.chopped_gain(static, frequency, noise.BASEBAND_HZ)
    assert gain[0] == 1.0 and gain[4] == 1.0
    assert gain[1:4] == pytest.approx(95.0 / np.sqrt(1 + (frequency[1:4] / 1e3)**2), rel=1e-3)


# lone trrandom source

def lone(folder, seed, stop=20e-3):
    deck = noise.lone_source_deck("trrandom(2 1u 0 1m 0)", stop, 0.25e-6, seed=seed)
    ngspice.run(deck, folder, figures_needed=False)
    raw = ngspice.read_raw(folder / "lone.raw")
    return np.real(raw["time"]), np.real(raw["v(a)"])


def test_trrandom_repeats_under_a_fixed_seed(tmp_path):
    first = lone(tmp_path / "first", 5, 1e-3)
    second = lone(tmp_path / "second", 5, 1e-3)
    other = lone(tmp_path / "other", 6, 1e-3)
    assert np.array_equal(first[1], second[1])
    assert not np.array_equal(first[1], other[1])


def test_trrandom_density_of_a_lone_source(tmp_path):
    time, values = lone(tmp_path, 5)
    spectrum = noise.welch(time, values, 0.25e-6, 0.2e-3)
    expected = 2 * 1e-3**2 * 1e-6 * noise.held_shape(spectrum.frequency, 1e-6)
    mean = noise.band_mean(spectrum, (10e3, 300e3), expected)
    assert mean.value == pytest.approx(1.0, rel=3 * mean.spread)


# static runs

@pytest.fixture(scope="module")
def static_folder(tmp_path_factory):
    return tmp_path_factory.mktemp("noise_static")


@pytest.fixture(scope="module")
def corners(cells, static_folder):
    return noise.size_corners(list(cells.values()), static_folder, f_ck=F_CK)


def test_static_runs_of_every_corner(corners):
    assert sorted(corners) == sorted(corner.name for corner in spec.load_spec().corners)
    for run in corners.values():
        assert run.sources.step == pytest.approx(noise.source_step(run.bandwidth, F_CK))
        assert 0.5 < run.alpha < 1
        assert run.sources.white > 0


@pytest.mark.parametrize("name", ["typical", "slow_cold", "fast_hot"])
def test_static_sizing_agrees_with_the_ota_bench(corners, static_folder, name):
    folder = static_folder / name
    frequency, groups = otabench.group_densities(ngspice.read_raw(folder / "noise.raw"), otabench.run_devices(folder),
                                                 folder / "noise.raw")
    white, corner = otabench.ota_noise(frequency, groups)
    assert math.sqrt(corners[name].sources.white) == pytest.approx(white, rel=1e-9)
    assert corners[name].sources.corner_hz == pytest.approx(corner, rel=1e-9)


# the gate: the static OTA bench with the sized white source as trrandom at typical, 6 ms at seed 7

@pytest.fixture(scope="module")
def gate(corners, cells, tmp_path_factory):
    corner = spec.load_spec().corner("typical")
    return noise.static_transient(corners["typical"], corner, list(cells.values()),
                                  tmp_path_factory.mktemp("noise_gate"), GATE_RECORD_S)


def test_static_transient_against_noise_analysis(gate):
    assert gate.ratio.spread < GATE_SPREAD_MAX
    assert gate.ratio.value == pytest.approx(1.0, abs=GATE_SIGMAS * gate.ratio.spread)


def test_static_transient_against_the_source_through_the_ac_gain(gate):
    assert gate.ac_ratio.value == pytest.approx(1.0, abs=GATE_SIGMAS * gate.ac_ratio.spread)
