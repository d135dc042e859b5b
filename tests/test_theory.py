import math
import tomllib

import numpy as np
import pytest

from conftest import ROOT
from titrello import theory

with (ROOT / "tests" / "fixtures" / "reference_chapter.toml").open("rb") as handle:
    REFERENCE = tomllib.load(handle)

F_CK = 10e3


def excess(bandwidth_over_clock):
    return 1 / theory.alpha_brick_wall(F_CK, bandwidth_over_clock * F_CK) - 1


# square wave

def test_square_wave_coefficients():
    assert theory.square_wave_coefficient(1) == pytest.approx(2 / math.pi)
    assert theory.square_wave_coefficient(-3) == pytest.approx(2 / (3 * math.pi))
    assert theory.square_wave_coefficient(2) == 0
    assert theory.square_wave_coefficient(0) == 0


# brick-wall alpha

def test_inverse_alpha_at_clock_equal_to_bandwidth():
    figure = REFERENCE["alpha_at_clock_equal_bandwidth"]
    inverse = 1 / theory.alpha_brick_wall(F_CK, figure["bandwidth_over_clock"] * F_CK)
    assert inverse == pytest.approx(math.pi**2 / 8, abs=0.001)
    assert inverse == pytest.approx(figure["inverse_alpha"], abs=0.005)


@pytest.mark.parametrize("bandwidth_over_clock", [10, 10.5, 100, 1000])
def test_excess_is_small_for_a_wide_amplifier(bandwidth_over_clock):
    figure = REFERENCE["alpha_excess_wide_band"]
    assert bandwidth_over_clock >= figure["bandwidth_over_clock_above"]
    assert 0 < excess(bandwidth_over_clock) < figure["excess_below"]


def test_excess_just_under_nine_is_past_the_limit():
    assert excess(8.99) == pytest.approx(0.053, abs=0.0005)
    assert excess(8.99) > REFERENCE["alpha_excess_wide_band"]["excess_below"]


def test_brick_wall_counts_only_whole_harmonics():
    assert theory.alpha_brick_wall(F_CK, 2.99 * F_CK) == theory.alpha_brick_wall(F_CK, 1.0 * F_CK)
    assert theory.alpha_brick_wall(F_CK, 3.0 * F_CK) > theory.alpha_brick_wall(F_CK, 2.99 * F_CK)
    assert theory.alpha_brick_wall(F_CK, 0.99 * F_CK) == 0


# single-pole alpha

def test_single_pole_alpha_by_hand():
    # 1 - (0.2/pi) tanh(5 pi) = 1 - 0.0636620 x 1.0000000
    assert theory.alpha_single_pole(F_CK, F_CK / 0.1) == pytest.approx(0.93634, abs=5e-6)


@pytest.mark.parametrize("ratio", [0.05, 0.1, 1.0])
def test_single_pole_closed_form_matches_the_sum(ratio):
    bandwidth = F_CK / ratio
    summed = theory.alpha_from_response(lambda f: 1 / (1 + 1j * f / bandwidth), F_CK, 20001)
    closed = theory.alpha_single_pole(F_CK, bandwidth)
    assert summed.alpha == pytest.approx(closed, abs=1e-6)
    assert abs(summed.alpha - closed) <= summed.truncation_error


def test_truncation_error_bounds_a_short_sum():
    bandwidth = 100 * F_CK
    short = theory.alpha_from_response(lambda f: 1 / (1 + 1j * f / bandwidth), F_CK, 5)
    closed = theory.alpha_single_pole(F_CK, bandwidth)
    assert closed - short.alpha > 0.01
    assert closed - short.alpha <= short.truncation_error


def test_alpha_from_an_ac_table():
    bandwidth = 10 * F_CK
    frequencies = np.logspace(1, 8, 701)
    values = 100 / (1 + 1j * frequencies / bandwidth)
    summed = theory.alpha_from_response(theory.table_response(frequencies, values), F_CK, 1001)
    assert summed.alpha == pytest.approx(theory.alpha_single_pole(F_CK, bandwidth), abs=1e-3)


def test_table_refuses_a_frequency_past_its_end():
    response = theory.table_response([10, 1e5], [1, 0.5])
    with pytest.raises(theory.TheoryError, match="outside the .ac table"):
        theory.alpha_from_response(response, F_CK, 11)


@pytest.mark.parametrize("frequencies, values", [
    ([10], [1]), ([10, 5], [1, 1]), ([10, 100], [0, 1]), ([10, 100], [1, math.nan]), ([0, 100], [1, 1]),
])
def test_garbled_table_fails(frequencies, values):
    with pytest.raises(theory.TheoryError):
        theory.table_response(frequencies, values)


# noise

def test_chopper_noise_is_raised_by_one_over_alpha():
    s_bb = (45e-9)**2
    alpha = theory.alpha_brick_wall(F_CK, F_CK)
    assert theory.chopper_noise_psd(s_bb, alpha) == pytest.approx(s_bb * math.pi**2 / 8)


def test_foldover_factors_of_table_1_1():
    s_bb = 1e-15
    bandwidth = 100 * F_CK
    auto_zero = REFERENCE["auto_zero_foldover"]["factor_of_bandwidth_over_clock"]
    cds = REFERENCE["cds_foldover"]["factor_of_bandwidth_over_clock"]
    assert theory.auto_zero_noise_psd(s_bb, F_CK, bandwidth) == pytest.approx(auto_zero * 100 * s_bb)
    assert theory.cds_noise_psd(s_bb, F_CK, bandwidth) == pytest.approx(cds * 100 * s_bb)


# offset headroom

def test_headroom_example_of_the_reference():
    figure = REFERENCE["offset_headroom"]
    fraction = theory.output_offset_fraction(figure["gain"], figure["offset_v"], 0, figure["swing_v"])
    assert fraction == pytest.approx(figure["fraction"])


def test_headroom_adds_mean_and_three_sigma():
    assert theory.output_offset_fraction(100, -0.5e-3, 0.7e-3, 1.0) == pytest.approx(100 * 2.6e-3)


# gain

def test_gain_with_series_resistance_by_hand():
    # 4.2 Mohm / 41.4 kohm = 101.449275, x 0.96 = 97.391304, x 0.999 = 97.293913
    assert theory.closed_loop_gain(4.2e6, 40e3, 1e3, 400, 0.96, 1000) == pytest.approx(97.293913, abs=1e-5)


def test_centred_r2_splits_the_corner_spread_in_db():
    corners = [(300, 0.95, 1000), (500, 0.97, 2000), (400, 0.96, 1500)]
    r2 = theory.centred_r2(100, 40e3, 1e3, corners)
    gains = [theory.closed_loop_gain(r2, 40e3, 1e3, *corner) for corner in corners]
    assert min(gains) * max(gains) == pytest.approx(100**2)
    assert min(gains) < 100 < max(gains)
    assert theory.centred_r2(100, 40e3, 1e3, reversed(corners)) == pytest.approx(r2)


# residual offset terms

def test_residual_offset_terms():
    assert theory.switch_mismatch_offset(0.17e-6, 12e3) == pytest.approx(1.02e-3)
    assert theory.charge_injection_offset(10e3, 1e-15, 1e3) == pytest.approx(20e-9)
    assert theory.duty_cycle_offset(0.49, 2.1e-3) == pytest.approx(-42e-6)
    assert theory.duty_cycle_offset(0.5, 2.1e-3) == 0
    assert theory.allowed_duty_error(30e-6, -2.1e-3) == pytest.approx(0.00714, abs=1e-5)


# filter

def test_single_section_pole_and_bandwidth():
    (pole,) = theory.ladder_poles([(1e6, 1e-9)])
    assert pole == pytest.approx(1 / (2 * math.pi * 1e-3))
    assert theory.ladder_bandwidth([(1e6, 1e-9)]) == pytest.approx(pole, rel=1e-9)


def test_two_section_ladder_by_hand():
    # denominator 1 + s (R1C1 + R2C2 + R1C2) + s^2 R1C1R2C2 with every RC = 1 ms: 1 + 3e-3 s + 1e-6 s^2
    roots = sorted(abs(np.roots([1e-6, 3e-3, 1])))
    poles = theory.ladder_poles([(1e6, 1e-9), (1e6, 1e-9)])
    assert poles == pytest.approx([root / (2 * math.pi) for root in roots])
    assert poles[0] == pytest.approx(381.966 / (2 * math.pi), rel=1e-5)


def test_ripple_and_pre_roll():
    sections = [(1e6, 1e-9)]
    pole = 1 / (2 * math.pi * 1e-3)
    ripple = theory.chopper_ripple(0.21, 10e3, sections)
    assert ripple == pytest.approx(4 / math.pi * 0.21 / math.hypot(1, 10e3 / pole))
    assert theory.pre_roll(sections) == pytest.approx(8e-3)


# input window

def corner(v_sg, vdd=1.2, temp=27, v_fold=0.15, v_sd_tail=0.2):
    return {"vdd": vdd, "temp": temp, "v_fold": v_fold, "v_sg": v_sg, "v_sd_tail": v_sd_tail}


def test_window_just_inside_and_just_past():
    floor = 0.15 + 4 * theory.thermal_voltage(27)
    inside = theory.input_window({"typical": corner(floor - 0.1 + 0.001)}, (0.1, 0.25))
    assert inside[0].margin == pytest.approx(0.001) and inside[0].bound == "pair drain"
    past = theory.input_window({"typical": corner(floor - 0.1 - 0.001)}, (0.1, 0.25))
    assert past[0].margin == pytest.approx(-0.001) and past[0].common_mode == 0.1

    ceiling = 1.2 - 0.2
    tail = theory.input_window({"typical": corner(ceiling - 0.25 - 0.001)}, (0.1, 0.25))
    assert tail[0].bound == "tail" and tail[0].margin == pytest.approx(0.001)
    tail = theory.input_window({"typical": corner(ceiling - 0.25 + 0.001)}, (0.1, 0.25))
    assert tail[0].margin == pytest.approx(-0.001) and tail[0].common_mode == 0.25


def test_window_picks_the_worst_corner_in_either_order():
    loose = ("typical", corner(0.5))
    tight = ("fast_hot", corner(0.26, temp=125))
    for order in ([loose, tight], [tight, loose]):
        worst = theory.input_window(dict(order), (0.1, 0.25))[0]
        assert worst.corner == "fast_hot"
        assert worst.margin == pytest.approx(0.1 + 0.26 - 0.15 - 4 * theory.thermal_voltage(125))


def test_window_bad_input():
    with pytest.raises(theory.TheoryError, match="at least one corner"):
        theory.input_window({}, (0.1, 0.25))
    with pytest.raises(theory.TheoryError, match="no v_sg"):
        theory.input_window({"typical": {"vdd": 1.2, "temp": 27, "v_fold": 0.15, "v_sd_tail": 0.2}}, (0.1, 0.25))
    with pytest.raises(theory.TheoryError, match="backwards"):
        theory.input_window({"typical": corner(0.5)}, (0.25, 0.1))


# bad input

@pytest.mark.parametrize("value", [0, -1e3, math.nan, math.inf, True, "10k"])
def test_bad_clock_or_bandwidth_fails(value):
    for function in (theory.alpha_brick_wall, theory.alpha_single_pole):
        with pytest.raises(theory.TheoryError, match="f_ck must be"):
            function(value, 1e5)
        with pytest.raises(theory.TheoryError, match="bandwidth must be"):
            function(1e4, value)


@pytest.mark.parametrize("gain", [0.99, 0, -100, math.nan])
def test_gain_below_one_fails(gain):
    with pytest.raises(theory.TheoryError, match="gain must"):
        theory.output_offset_fraction(gain, 1e-3, 0, 1.0)
    with pytest.raises(theory.TheoryError, match="gain must"):
        theory.centred_r2(gain, 40e3, 1e3, [(300, 0.95, 1000)])


def test_empty_corner_list_fails():
    with pytest.raises(theory.TheoryError, match="at least one corner"):
        theory.centred_r2(100, 40e3, 1e3, [])


@pytest.mark.parametrize("harmonics", [0, -1, 2.5])
def test_bad_harmonic_count_fails(harmonics):
    with pytest.raises(theory.TheoryError, match="harmonic count"):
        theory.alpha_from_response(lambda f: 1, F_CK, harmonics)


def test_duty_cycle_outside_the_period_fails():
    for duty in (0, 1, 1.2, math.nan):
        with pytest.raises(theory.TheoryError, match="duty"):
            theory.duty_cycle_offset(duty, 1e-3)


def test_filter_without_sections_fails():
    with pytest.raises(theory.TheoryError, match="at least one RC section"):
        theory.ladder_poles([])
    with pytest.raises(theory.TheoryError, match="C of section 2"):
        theory.ladder_poles([(1e6, 1e-9), (1e6, 0)])
