"""Chopper, auto-zero and CDS equations, after Dynamic techniques for the rejection of the
offset and low frequency noise, sections 1.2 to 1.4 and 1.6.

Frequencies are in Hz, resistances in ohm, voltages in V and power densities in V^2/Hz
unless a name says otherwise.
"""

import math
from dataclasses import dataclass

import numpy as np

from titrello import checks
from titrello.checks import is_number

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15


class TheoryError(ValueError):
    """An input outside the range of an equation."""


def _positive(name, value):
    return checks.positive(TheoryError, name, value)


def _finite(name, value):
    return checks.finite(TheoryError, name, value)


# square-wave modulation

def square_wave_coefficient(k):
    """|C_k| of the unity square wave m(t), Eq. 1.18."""
    if isinstance(k, bool) or not isinstance(k, int):
        raise TheoryError(f"harmonic index must be a whole number, not {k!r}")
    return 2.0 / (math.pi * abs(k)) if k % 2 else 0.0


def _odd_tail(first):
    """Upper bound of the sum of 1/k^2 over odd k >= first."""
    first = first if first % 2 else first + 1
    return 1.0 / first**2 + 1.0 / (2.0 * first)


# gain loss alpha

def alpha_brick_wall(f_ck, bandwidth):
    """Sum of |C_k|^2 over |k| <= floor(B/f_ck), Eq. 1.24, for an amplifier with a brick-wall response."""
    f_ck = _positive("f_ck", f_ck)
    bandwidth = _positive("bandwidth", bandwidth)
    harmonics = math.floor(bandwidth / f_ck)
    return sum(2 * square_wave_coefficient(k)**2 for k in range(1, harmonics + 1, 2))


def alpha_single_pole(f_ck, bandwidth):
    """Closed form of the sum of |C_k|^2 Re H(k f_ck) for H = 1/(1 + j f/B)."""
    ratio = _positive("f_ck", f_ck) / _positive("bandwidth", bandwidth)
    return 1.0 - (2.0 * ratio / math.pi) * math.tanh(math.pi / (2.0 * ratio))


@dataclass(frozen=True)
class AlphaSum:
    alpha: float
    truncation_error: float
    harmonics: int


def alpha_from_response(response, f_ck, harmonics, peak_gain=1.0):
    """Sum of |C_k|^2 Re H(k f_ck) over odd |k| <= harmonics.

    response is a function of frequency giving H normalised to its DC gain. Harmonics past the
    last one can add at most (8/pi^2) peak_gain times the odd tail of 1/k^2, which is stated as
    the truncation error.
    """
    f_ck = _positive("f_ck", f_ck)
    if isinstance(harmonics, bool) or not isinstance(harmonics, int) or harmonics < 1:
        raise TheoryError(f"harmonic count must be a whole number of at least 1, not {harmonics!r}")
    peak_gain = _positive("peak_gain", peak_gain)

    total = 0.0
    for k in range(1, harmonics + 1, 2):
        value = complex(response(k * f_ck))
        if not (math.isfinite(value.real) and math.isfinite(value.imag)):
            raise TheoryError(f"response at {k * f_ck:g} Hz is {value!r}")
        total += 2 * square_wave_coefficient(k)**2 * value.real
    error = 8.0 / math.pi**2 * peak_gain * _odd_tail(harmonics + 1)
    return AlphaSum(total, error, harmonics)


def table_response(frequencies, values):
    """A response from .ac points, normalised to the first point and interpolated in log f.

    Asking for a frequency outside the table raises, so that a sum never runs past the data.
    """
    frequencies = np.asarray(frequencies, dtype=float)
    values = np.asarray(values, dtype=complex)
    if frequencies.ndim != 1 or frequencies.size < 2 or frequencies.shape != values.shape:
        raise TheoryError("an .ac table needs at least two frequencies, each with one value")
    if not (np.all(np.isfinite(frequencies)) and np.all(np.isfinite(values))):
        raise TheoryError("an .ac table holds a value that is not finite")
    if np.any(frequencies <= 0) or np.any(np.diff(frequencies) <= 0):
        raise TheoryError("an .ac table needs positive, rising frequencies")
    if values[0] == 0:
        raise TheoryError("an .ac table can't be normalised to a first point of zero")

    normalised = values / values[0]
    log_f = np.log(frequencies)

    def response(frequency):
        if not frequencies[0] <= frequency <= frequencies[-1]:
            raise TheoryError(f"{frequency:g} Hz is outside the .ac table, {frequencies[0]:g} to {frequencies[-1]:g} Hz")
        where = math.log(frequency)
        return complex(np.interp(where, log_f, normalised.real), np.interp(where, log_f, normalised.imag))

    return response


# noise

def checked_spectrum(frequencies, density, error=TheoryError):
    """Frequencies and densities as arrays, each density positive at a positive, rising frequency."""
    frequencies = np.asarray(frequencies, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequencies.ndim != 1 or frequencies.size < 2 or frequencies.shape != density.shape:
        raise error("a spectrum needs at least two frequencies, each with one density")
    if not (np.all(np.isfinite(frequencies)) and np.all(np.isfinite(density))):
        raise error("a spectrum holds a value that is not finite")
    if np.any(frequencies <= 0) or np.any(np.diff(frequencies) <= 0):
        raise error("a spectrum needs positive, rising frequencies")
    if np.any(density <= 0):
        raise error("a spectrum needs positive densities")
    return frequencies, density


def table_density(frequencies, density):
    """A one-sided density from .noise points, interpolated in log f and log S.

    Asking for a frequency outside the table raises, as for table_response.
    """
    frequencies, density = checked_spectrum(frequencies, density)
    log_f, log_s = np.log(frequencies), np.log(density)

    def spectrum(frequency):
        frequency = np.asarray(frequency, dtype=float)
        if np.any(frequency < frequencies[0]) or np.any(frequency > frequencies[-1]):
            raise TheoryError(f"a frequency of the request lies outside the noise table, {frequencies[0]:g} "
                              f"to {frequencies[-1]:g} Hz")
        return np.exp(np.interp(np.log(frequency), log_f, log_s))

    return spectrum


@dataclass(frozen=True)
class FoldedSum:
    density: np.ndarray
    truncation_error: np.ndarray
    harmonics: int


def folded_density(spectrum, f_ck, frequency, harmonics):
    """Baseband density that a square-wave demodulator brings down from the odd harmonics of f_ck.

    For a one-sided S this is the sum over odd k <= harmonics of |C_k|^2 (S(k f_ck - f) + S(k f_ck + f)).
    White noise folds onto itself, because 2|C_k|^2 summed over odd k is 1. The harmonics past the
    last add at most (8/pi^2) S(harmonics f_ck) times the odd tail of 1/k^2 where S does not rise
    above the last harmonic, which is stated as the truncation error.
    """
    f_ck = _positive("f_ck", f_ck)
    if isinstance(harmonics, bool) or not isinstance(harmonics, int) or harmonics < 1:
        raise TheoryError(f"harmonic count must be a whole number of at least 1, not {harmonics!r}")
    frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
    if not np.all(np.isfinite(frequency)) or np.any(frequency < 0) or np.any(frequency >= f_ck / 2):
        raise TheoryError(f"folding takes baseband frequencies from 0 to under f_ck/2 = {f_ck / 2:g} Hz")

    total = np.zeros_like(frequency)
    for k in range(1, harmonics + 1, 2):
        weight = square_wave_coefficient(k)**2
        total += weight * (np.asarray(spectrum(k * f_ck - frequency)) + np.asarray(spectrum(k * f_ck + frequency)))
    last = harmonics if harmonics % 2 else harmonics - 1
    error = 8.0 / math.pi**2 * np.asarray(spectrum(last * f_ck + frequency)) * _odd_tail(last + 2)
    if not (np.all(np.isfinite(total)) and np.all(total > 0)):
        raise TheoryError("the folded density is not a positive finite number")
    return FoldedSum(total, error, harmonics)


def chopper_noise_psd(s_bb, alpha):
    """Input-referred baseband density of a chopper amplifier, S_BB/alpha, Eq. 1.26."""
    s_bb = _positive("S_BB", s_bb)
    alpha = _positive("alpha", alpha)
    if alpha > 1:
        raise TheoryError(f"alpha can't exceed 1, not {alpha!r}")
    return s_bb / alpha


def auto_zero_noise_psd(s_bb, f_ck, bandwidth):
    """Baseband density of an auto-zero amplifier, 2B/f_ck S_BB, Eq. 1.10 and Table 1.1."""
    return 2.0 * _positive("bandwidth", bandwidth) / _positive("f_ck", f_ck) * _positive("S_BB", s_bb)


def cds_noise_psd(s_bb, f_ck, bandwidth):
    """Baseband density of correlated double sampling, 4B/f_ck S_BB, Eq. 1.17 and Table 1.1."""
    return 4.0 * _positive("bandwidth", bandwidth) / _positive("f_ck", f_ck) * _positive("S_BB", s_bb)


# offset and swing

def output_offset_fraction(gain, offset_mean, offset_sigma, swing, sigmas=3.0):
    """Share of the output swing taken by the amplified offset, A (|mean| + n sigma)/swing, section 1.4."""
    gain = _gain(gain)
    offset = abs(_finite("offset mean", offset_mean)) + _nonnegative("offset sigma", offset_sigma) * _nonnegative(
        "sigmas", sigmas)
    return gain * offset / _positive("swing", swing)


def required_output_swing(signal_peak, alpha, noise_gain, offset_sigma, sigmas=3.0):
    """Differential output peak the OTA must hold: the signal before gain loss, signal/alpha, and the
    offset times the noise gain 1 + R2/R1eff, which the output carries on top of it (section 1.4)."""
    return (_positive("signal peak", signal_peak) / _positive("alpha", alpha)
            + _gain(noise_gain) * _nonnegative("offset sigma", offset_sigma) * _nonnegative("sigmas", sigmas))


def _gain(gain):
    gain = _finite("gain", gain)
    if gain < 1:
        raise TheoryError(f"gain must be at least 1, not {gain!r}")
    return gain


def _nonnegative(name, value):
    value = _finite(name, value)
    if value < 0:
        raise TheoryError(f"{name} can't be negative, not {value!r}")
    return value


# gain with series resistance

def closed_loop_gain(r2, r1, r_source, r_switch, alpha, loop_gain):
    """R2/(R1 + R_s + R_sw) alpha (1 - 1/T), the chopped gain of the resistive feedback stage."""
    loop_gain = _gain(loop_gain)
    if loop_gain <= 1:
        raise TheoryError(f"loop gain must exceed 1, not {loop_gain!r}")
    series = _positive("R1", r1) + _nonnegative("R_s", r_source) + _nonnegative("R_sw", r_switch)
    alpha = _positive("alpha", alpha)
    return _positive("R2", r2) / series * alpha * (1.0 - 1.0 / loop_gain)


def centred_r2(target_gain, r1, r_source, corners):
    """R2 that puts the target gain midway in dB between the lowest and highest corner gains.

    corners holds (R_sw, alpha, T) for each corner.
    """
    target_gain = _gain(target_gain)
    corners = list(corners)
    if not corners:
        raise TheoryError("centring R2 needs at least one corner")
    per_ohm = [closed_loop_gain(1.0, r1, r_source, r_switch, alpha, loop_gain)
               for r_switch, alpha, loop_gain in corners]
    return target_gain / math.sqrt(min(per_ohm) * max(per_ohm))


# residual offset terms

def switch_mismatch_offset(common_mode_current, resistance_difference):
    """I_cm dR/2, the offset of unequal switch resistances carrying the feedback's common-mode current."""
    return _finite("I_cm", common_mode_current) * _finite("dR", resistance_difference) / 2.0


def charge_injection_offset(f_ck, charge_difference, resistance):
    """2 f_ck dQ R_eq, the offset of unequal injected charge into the source resistance."""
    return 2.0 * _positive("f_ck", f_ck) * _finite("dQ", charge_difference) * _nonnegative("R_eq", resistance)


def duty_cycle_offset(duty, ota_offset):
    """(2d - 1) V_os, the part of the OTA offset left in the demodulated mean by duty cycle d."""
    duty = _finite("duty", duty)
    if not 0 < duty < 1:
        raise TheoryError(f"duty cycle must lie between 0 and 1, not {duty!r}")
    return (2.0 * duty - 1.0) * _finite("V_os", ota_offset)


def allowed_duty_error(offset_budget, ota_offset):
    """Largest |d - 0.5| for which the duty-cycle term stays within the offset budget."""
    return _positive("offset budget", offset_budget) / (2.0 * _positive("|V_os|", abs(_finite("V_os", ota_offset))))


# output filter

def ladder_poles(sections):
    """Pole frequencies of an unloaded RC ladder, first section at the source, lowest first."""
    sections = list(sections)
    if not sections:
        raise TheoryError("a filter needs at least one RC section")

    # chain matrix of series R then shunt C, as polynomials in s, lowest order first
    chain = [[np.array([1.0]), np.array([0.0])], [np.array([0.0]), np.array([1.0])]]
    for index, (resistance, capacitance) in enumerate(sections, start=1):
        resistance = _positive(f"R of section {index}", resistance)
        capacitance = _positive(f"C of section {index}", capacitance)
        section = [[np.array([1.0, resistance * capacitance]), np.array([resistance])],
                   [np.array([0.0, capacitance]), np.array([1.0])]]
        chain = [[np.polynomial.polynomial.polyadd(
                      np.polynomial.polynomial.polymul(chain[row][0], section[0][column]),
                      np.polynomial.polynomial.polymul(chain[row][1], section[1][column]))
                  for column in range(2)] for row in range(2)]

    roots = np.polynomial.polynomial.polyroots(chain[0][0])
    return sorted(abs(root) / (2 * math.pi) for root in roots)


def ladder_response(sections, frequency):
    """Magnitude of an unloaded RC ladder's transfer at one frequency."""
    frequency = _nonnegative("frequency", frequency)
    magnitude = 1.0
    for pole in ladder_poles(sections):
        magnitude /= math.hypot(1.0, frequency / pole)
    return magnitude


def ladder_bandwidth(sections):
    """-3 dB frequency of an unloaded RC ladder, by bisection on its magnitude."""
    poles = ladder_poles(sections)
    low, high = 0.0, poles[0]
    for _ in range(200):
        middle = (low + high) / 2
        if ladder_response(sections, middle) > 1 / math.sqrt(2):
            low = middle
        else:
            high = middle
    return (low + high) / 2


def chopper_ripple(amplitude, f_ck, sections):
    """Peak of the f_ck fundamental that a square wave of the given amplitude leaves after the filter.

    The square wave of amplitude V has a fundamental of 4V/pi, and the higher odd harmonics are
    attenuated further, so they are left out.
    """
    amplitude = _nonnegative("amplitude", amplitude)
    return 4.0 / math.pi * amplitude * ladder_response(sections, _positive("f_ck", f_ck))


def pre_roll(sections, time_constants=8):
    """Settling time of time_constants times the slowest filter pole, in s."""
    return _positive("time constants", time_constants) / (2 * math.pi * ladder_poles(sections)[0])


# input pair window

def thermal_voltage(temp_c):
    return BOLTZMANN * (_finite("temperature", temp_c) + KELVIN) / CHARGE


@dataclass(frozen=True)
class WindowCase:
    corner: str
    common_mode: float
    bound: str
    margin: float


def input_window(corners, common_mode_range):
    """Margins of V_fold + 4 U_T <= V_cm + V_SG <= VDD - V_SD,tail at every corner and both ends
    of the common-mode range, worst first.

    corners maps a name to a dict with vdd, temp, v_fold, v_sg and v_sd_tail.
    """
    corners = dict(corners)
    if not corners:
        raise TheoryError("the window check needs at least one corner")
    low_cm, high_cm = (_finite("common mode", value) for value in common_mode_range)
    if low_cm > high_cm:
        raise TheoryError(f"common-mode range {low_cm} to {high_cm} runs backwards")

    cases = []
    for name, corner in corners.items():
        missing = {"vdd", "temp", "v_fold", "v_sg", "v_sd_tail"} - set(corner)
        if missing:
            raise TheoryError(f"window corner {name} has no {', '.join(sorted(missing))}")
        floor = _finite("v_fold", corner["v_fold"]) + 4 * thermal_voltage(corner["temp"])
        ceiling = _positive("vdd", corner["vdd"]) - _nonnegative("v_sd_tail", corner["v_sd_tail"])
        v_sg = _positive("v_sg", corner["v_sg"])
        for common_mode in (low_cm, high_cm):
            source = common_mode + v_sg
            cases.append(WindowCase(name, common_mode, "pair drain", source - floor))
            cases.append(WindowCase(name, common_mode, "tail", ceiling - source))
    return sorted(cases, key=lambda case: case.margin)
