"""Figures of the OTA bench from the rawfiles that benches/ota.sp writes.

Run as the bench's post script: python -m titrello.otabench [FOLDER], where FOLDER defaults to
$SIGNOFF_DIR. VDD comes from $SIGNOFF_VDD.
"""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from titrello import blockbench
from titrello.ngspice import SimulationError, read_raw

SWING_GAIN_TOLERANCE = 0.003
SWING_WINDOW_V = 0.25e-3
SWING_STEP_V = 0.1e-3
WHITE_BAND_HZ = (20e3, 100e3)
GROUP_FREQUENCIES_HZ = (10.0, 50e3)

# noise sources of one device carry these suffixes; the device's total has none
SOURCE_SUFFIX = re.compile(r"(\.(1overf|id|igb|igd|igs|rbdb|rbpb|rbpd|rbps|rbsb|rd|rg|rs)|_1overf|_thermal)$")

# device groups, by the instance path that the contribution's name carries; ngspice gives the body
# of res_xhigh_po no thermal noise, so the resistor group holds only the kit resistors' heads and the source
GROUPS = (
    ("pair", r"xota\.xpair"),
    ("sinks", r"xota\.xsink"),
    ("cascodes", r"xota\.xcas[np]"),
    ("cascode_sources", r"xota\.xload"),
    ("second_stage", r"xota\.x(drive|source)"),
    ("cmfb", r"xota\.x(tail|steer|cm|sense|divide|trim)"),
    ("clamps", r"xota\.xclamp"),
    ("bias", r"xbias\."),
    ("resistors", r"\.x(r1|r2|rf)[pn]\.|(^|\.)rs[pn]$"),
    ("switches", r"\.x(sw|oc)\."),
)
OTA_GROUPS = ("pair", "sinks", "cascodes", "cascode_sources", "second_stage", "cmfb", "clamps", "bias")


def return_ratio(voltage_run, current_run):
    """Loop gain by Tian's double injection, from (v, i) of the voltage and the current run."""
    v1, i1 = voltage_run
    v2, i2 = current_run
    return -1.0 / (1.0 - 1.0 / (2.0 * (i1 * v2 - v1 * i2) + v1 + i2))


def _log_crossing(frequency, value, level):
    """First frequency at which value falls through level, interpolated in log f and log value."""
    above = value >= level
    if not above[0]:
        raise SimulationError(f"already below {level:g} at {frequency[0]:g} Hz")
    falls = np.nonzero(above[:-1] & ~above[1:])[0]
    if not falls.size:
        raise SimulationError(f"never falls below {level:g} up to {frequency[-1]:g} Hz")
    k = falls[0]
    share = math.log(value[k] / level) / math.log(value[k] / value[k + 1])
    return math.exp(math.log(frequency[k]) + share * math.log(frequency[k + 1] / frequency[k])), k, share


def phase_margin(frequency, loop):
    """Unity-gain frequency and phase margin, 180 degrees plus the phase at unity gain taken in [-360, 0).

    Integrators in the loop make the low-frequency phase -90 or -180 degrees, so the sense of the
    loop is judged at unity gain: a loop that feeds back positively there has a negative margin.
    """
    magnitude = np.abs(loop)
    unity, k, share = _log_crossing(frequency, magnitude, 1.0)
    phase = np.degrees(np.unwrap(np.angle(loop)))
    crossing = phase[k] + share * (phase[k + 1] - phase[k])
    return unity, 180.0 + (crossing % 360.0 - 360.0)


def bandwidth(frequency, response):
    """-3 dB frequency relative to the first point."""
    magnitude = np.abs(response)
    return _log_crossing(frequency, magnitude, magnitude[0] / math.sqrt(2.0))[0]


def noise_contributions(noise):
    """Output noise density of each device, by the device's path, without its separate sources."""
    totals = {}
    for name, values in noise.items():
        if not name.startswith(("onoise.", "onoise_")) or name == "onoise_spectrum" or SOURCE_SUFFIX.search(name):
            continue
        totals[name[len("onoise."):]] = np.real(values)
    return totals


def group_densities(noise):
    """Input-referred density of each group (V/rtHz) against frequency, and the referral gain."""
    frequency = np.real(noise["frequency"])
    gain = np.real(noise["onoise_spectrum"]) / np.real(noise["inoise_spectrum"])
    powers = {name: np.zeros_like(frequency) for name, _ in GROUPS}
    for device, density in noise_contributions(noise).items():
        for name, pattern in GROUPS:
            if re.search(pattern, device):
                powers[name] += density**2
                break
    return frequency, {name: np.sqrt(power) / gain for name, power in powers.items()}


def ota_noise(frequency, groups):
    """White density of the OTA and bias, and the frequency where their density is sqrt(2) above it."""
    density = np.sqrt(sum(groups[name]**2 for name in OTA_GROUPS))
    if not np.any(density > 0):
        raise SimulationError("no noise contribution of the OTA or the bias was found")
    band = (frequency >= WHITE_BAND_HZ[0]) & (frequency <= WHITE_BAND_HZ[1])
    if band.sum() < 3:
        raise SimulationError("the noise run does not cover 20 to 100 kHz")
    white = math.sqrt(float(np.mean(density[band]**2)))
    corner = _log_crossing(frequency, density**2, 2.0 * white**2)[0]
    return white, corner


def incremental_gain(inputs, outputs, centre, half_width=SWING_WINDOW_V):
    """Slope of a straight line fitted to the points whose input lies within half_width of centre."""
    window = np.abs(inputs - centre) <= half_width
    if window.sum() < 5:
        return None
    return float(np.polyfit(inputs[window] - centre, outputs[window], 1)[0])


def output_swing(inputs, outputs, reach_v):
    """Largest |output| on each side over which the incremental gain stays within 0.3 % of its value at zero.

    The windows step outward from zero; the first window that departs ends that side.
    """
    zero = incremental_gain(inputs, outputs, 0.0)
    if zero is None or zero == 0:
        raise SimulationError("the swing run has no points around zero input")
    sides = []
    for sign in (1.0, -1.0):
        last = 0.0
        for centre in np.arange(SWING_STEP_V, reach_v, SWING_STEP_V):
            gain = incremental_gain(inputs, outputs, sign * centre)
            if gain is None or abs(gain / zero - 1.0) > SWING_GAIN_TOLERANCE:
                break
            last = centre
        sides.append(abs(float(np.interp(sign * last, *_sorted(inputs, outputs)))))
    return min(sides), sides


def _sorted(inputs, outputs):
    order = np.argsort(inputs)
    return inputs[order], outputs[order]


def _differential(run, plus, minus):
    return run[plus] - run[minus]


def figures(folder, vdd):
    """Every figure of one bench run, in print order."""
    folder = Path(folder)
    out = {}

    # operating point, every node within the supplies
    blockbench.bound_nodes(folder, vdd, "op")
    point = read_raw(folder / "op.raw")
    outp, outn = float(np.real(point["v(ota_outp)"][0])), float(np.real(point["v(ota_outn)"][0]))
    out["output_cm_error_mv"] = ((outp + outn) / 2 - vdd / 2) * 1e3

    # loops
    runs = {name: read_raw(folder / f"loop_{name}.raw") for name in ("dm_v", "dm_i", "cm_v", "cm_i")}
    frequency = np.real(runs["dm_v"]["frequency"])
    halves = {}
    for name, run in runs.items():
        if name.startswith("dm"):
            halves[name] = ((run["v(fbp)"] - run["v(fbn)"]) / 2, (run["i(vdp)"] - run["i(vdn)"]) / 2)
        else:
            halves[name] = ((run["v(senp)"] + run["v(senn)"]) / 2, (run["i(vcp)"] + run["i(vcn)"]) / 2)
    differential = return_ratio(halves["dm_v"], halves["dm_i"])
    common = return_ratio(halves["cm_v"], halves["cm_i"])
    out["loop_gain_db"] = 20 * math.log10(abs(differential[0]))
    out["loop_unity_khz"], out["loop_phase_margin_deg"] = phase_margin(frequency, differential)
    out["loop_unity_khz"] /= 1e3
    out["cmfb_unity_khz"], out["cmfb_phase_margin_deg"] = phase_margin(frequency, common)
    out["cmfb_unity_khz"] /= 1e3

    # closed loop
    closed = read_raw(folder / "closed.raw")
    closed_frequency = np.real(closed["frequency"])
    output = _differential(closed, "v(ota_outp)", "v(ota_outn)")
    out["closed_loop_gain"] = float(abs(output[0]))
    out["closed_loop_bandwidth_khz"] = bandwidth(closed_frequency, output) / 1e3
    error = _differential(closed, "v(otainp)", "v(ginn)")
    out["open_loop_gain_db"] = 20 * math.log10(abs(output[0] / error[0]))

    # offset, referred through the gain from the OTA's input
    refer = read_raw(folder / "refer.raw")
    referral = _differential(refer, "v(ota_outp)", "v(ota_outn)")[0]
    out["noise_gain"] = float(abs(referral))
    out["input_offset_mv"] = (outp - outn) / float(np.real(referral)) * 1e3

    # noise
    noise = read_raw(folder / "noise.raw")
    noise_frequency, groups = group_densities(noise)
    white, corner = ota_noise(noise_frequency, groups)
    out["input_noise_nv"] = white * 1e9
    out["flicker_corner_khz"] = corner / 1e3
    for name, _ in GROUPS:
        for frequency_hz in GROUP_FREQUENCIES_HZ:
            label = f"{frequency_hz / 1e3:g}khz" if frequency_hz >= 1e3 else f"{frequency_hz:g}hz"
            value = float(np.exp(np.interp(np.log(frequency_hz), np.log(noise_frequency),
                                           np.log(np.maximum(groups[name], 1e-30)))))
            out[f"noise_{name}_{label}_nv"] = value * 1e9

    # swing
    # the ramp runs up and then down through the whole range; the falling part alone is used,
    # because the loop's lag separates the two directions by more than the tolerance
    swing = read_raw(folder / "swing.raw")
    inputs = np.real(swing["v(sp)"] - swing["v(sn)"])
    outputs = np.real(swing["v(ota_outp)"] - swing["v(ota_outn)"])
    falling = slice(int(np.argmax(inputs)), None)
    inputs, outputs = inputs[falling], outputs[falling]
    out["output_swing_v"], _ = output_swing(inputs, outputs, float(np.max(np.abs(inputs))) - SWING_WINDOW_V)

    for name, value in out.items():
        if not math.isfinite(value):
            raise SimulationError(f"{folder}: {name} is {value}")
    return out


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR")
    vdd = os.environ.get("SIGNOFF_VDD")
    if not folder or vdd is None:
        print("otabench: give the run folder (or SIGNOFF_DIR) and SIGNOFF_VDD", file=sys.stderr)
        return 2
    try:
        values = figures(folder, float(vdd))
    except (SimulationError, ValueError, KeyError) as error:
        print(f"otabench: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
