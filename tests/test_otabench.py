import math
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT
from titrello import otabench
from titrello.ngspice import SimulationError

LOOP_FREQUENCY = np.logspace(1, 8, 7 * 40 + 1)
CLOSED_FREQUENCY = np.logspace(0, 8, 8 * 40 + 1)
NOISE_FREQUENCY = 10 ** (np.arange(20, 107) / 20)
RAWFILES = ("op.raw", "loop_dm_v.raw", "loop_dm_i.raw", "loop_cm_v.raw", "loop_cm_i.raw", "closed.raw",
            "refer.raw", "noise.raw", "swing.raw")


def two_pole(frequency, gain, first, second):
    return gain / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))


def two_pole_unity_and_margin(gain, first, second):
    # |T| = 1 is a quadratic in f squared
    a, b, c = 1 / (first * second) ** 2, 1 / first**2 + 1 / second**2, 1 - gain**2
    unity = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    return unity, 180 - math.degrees(math.atan(unity / first) + math.atan(unity / second))


def probe_runs(frequency, loop, output_impedance=100.0):
    """(v, i) of both runs at a probe between a driver, E = -A v behind Zo, and its load Zi."""
    load = 900.0 / (1 + 1j * frequency / 1e5)
    drive = loop * (load + output_impedance) / load
    determinant = 1 + drive + output_impedance / load
    v1 = 1 / determinant
    v2 = output_impedance / determinant
    return (v1, -v1 / load), (v2, 1 - v2 / load)


# return ratio and phase margin

def test_return_ratio_is_the_loop_of_an_ideal_driver():
    loop = two_pole(LOOP_FREQUENCY, 1e3, 100.0, 1e6)
    assert otabench.return_ratio(*probe_runs(LOOP_FREQUENCY, loop)) == pytest.approx(loop, rel=1e-9)


@pytest.mark.parametrize("gain, first, second", [(1e3, 100.0, 1e6), (1e4, 10.0, 3e5), (300.0, 1e3, 2e6)])
def test_two_pole_loop_matches_the_closed_form(gain, first, second):
    loop = otabench.return_ratio(*probe_runs(LOOP_FREQUENCY, two_pole(LOOP_FREQUENCY, gain, first, second)))
    unity, margin = otabench.phase_margin(LOOP_FREQUENCY, loop)
    expected_unity, expected_margin = two_pole_unity_and_margin(gain, first, second)
    assert unity == pytest.approx(expected_unity, rel=1e-4)
    assert margin == pytest.approx(expected_margin, abs=0.01)


def test_integrating_loop_matches_the_closed_form():
    loop = 1e5 / (1j * LOOP_FREQUENCY) / (1 + 1j * LOOP_FREQUENCY / 1e6)
    unity, margin = otabench.phase_margin(LOOP_FREQUENCY, loop)
    expected_unity = math.sqrt((-1 + math.sqrt(1 + 4 * (1e5 / 1e6) ** 2)) / 2) * 1e6
    assert unity == pytest.approx(expected_unity, rel=1e-4)
    assert margin == pytest.approx(90 - math.degrees(math.atan(expected_unity / 1e6)), abs=0.01)


def test_inverted_loop_has_a_negative_margin():
    loop = two_pole(LOOP_FREQUENCY, 1e3, 100.0, 1e6)
    unity, margin = otabench.phase_margin(LOOP_FREQUENCY, -loop)
    expected_unity, expected_margin = two_pole_unity_and_margin(1e3, 100.0, 1e6)
    assert unity == pytest.approx(expected_unity, rel=1e-4)
    assert margin == pytest.approx(expected_margin - 180, abs=0.01)
    assert margin < 0


def test_loop_below_one_at_the_first_frequency_fails():
    with pytest.raises(SimulationError, match="already below 1 at 10 Hz"):
        otabench.phase_margin(LOOP_FREQUENCY, two_pole(LOOP_FREQUENCY, 0.99, 100.0, 1e6))


def test_loop_that_never_falls_below_one_fails():
    with pytest.raises(SimulationError, match="never falls below 1"):
        otabench.phase_margin(LOOP_FREQUENCY, two_pole(LOOP_FREQUENCY, 1e9, 1e5, 1e9))


@pytest.mark.parametrize("pole", [1e4, 3.3e3, 1.93e5])
def test_bandwidth_of_a_single_pole_is_the_pole(pole):
    response = 100 / (1 + 1j * CLOSED_FREQUENCY / pole)
    assert otabench.bandwidth(CLOSED_FREQUENCY, response) == pytest.approx(pole, rel=1e-3)


# swing

def swing_transfer(curvature, gain=100.0):
    """Falling ramp over +-5 mV in 20 uV steps into gain (x - a x^2).

    The 0.25 mV window edges fall between points, so every window is symmetric and its fitted slope
    is the exact derivative gain (1 - 2 a x). The departure at a centre c is then 2 |a| c.
    """
    inputs = np.arange(250, -251, -1) * 2e-5
    return inputs, gain * (inputs - curvature * inputs**2)


@pytest.mark.parametrize("curvature", [0.7, -0.7])
def test_swing_is_the_smaller_side(curvature):
    # 2 * 0.7 * c passes 0.3 % between the 2.1 and 2.2 mV windows
    edge = 2.1e-3
    smaller, larger = 100 * (edge - 0.7 * edge**2), 100 * (edge + 0.7 * edge**2)
    swing, sides = otabench.output_swing(*swing_transfer(curvature), 4.75e-3)
    assert sides == pytest.approx([smaller, larger] if curvature > 0 else [larger, smaller], rel=1e-9)
    assert swing == pytest.approx(smaller, rel=1e-9)


@pytest.mark.parametrize("scale, edge", [(0.999, 2.0e-3), (1.001, 1.9e-3)])
def test_swing_just_inside_and_just_past_the_tolerance(scale, edge):
    # a = 0.75 puts the 0.3 % departure exactly on the 2.0 mV window
    curvature = 0.75 * scale
    swing, _ = otabench.output_swing(*swing_transfer(curvature), 4.75e-3)
    assert swing == pytest.approx(100 * (edge - curvature * edge**2), rel=1e-9)


def test_swing_without_points_around_zero_fails():
    inputs, outputs = swing_transfer(0.7)
    kept = inputs > 1e-3
    with pytest.raises(SimulationError, match="no points around zero"):
        otabench.output_swing(inputs[kept], outputs[kept], 4.75e-3)


def test_swing_of_a_flat_output_fails():
    inputs, _ = swing_transfer(0.7)
    with pytest.raises(SimulationError, match="no points around zero"):
        otabench.output_swing(inputs, np.full_like(inputs, 0.6), 4.75e-3)


# noise

PAIR_WHITE, PAIR_CORNER = 8e-9, 1e3
SINK_WHITE, SINK_CORNER = 6e-9, 4e3
LOAD_WHITE, BIAS_WHITE = 3e-9, 1e-9


def flicker(white, corner, frequency=NOISE_FREQUENCY):
    return white * np.sqrt(1 + corner / frequency)


def noise_vectors(frequency=NOISE_FREQUENCY, ota=True):
    """Output densities of a noise run with a referral gain of 100 that falls above 50 kHz."""
    gain = 100 / np.sqrt(1 + (frequency / 50e3) ** 2)
    flat = np.ones_like(frequency)
    inputs = {
        "onoise_r.xr1p.rend1": 2e-9 * flat,
        "onoise_rsp": 4e-9 * flat,
        "onoise_rsn": 4e-9 * flat,
        "onoise.m.xsw.xsw1.msky130_fd_pr__nfet_01v8_lvt": 3e-9 * flat,
        # separate sources of devices already counted, which must be left out
        "onoise_r.xr1p.rend1_thermal": 1e-6 * flat,
        "onoise.m.xsw.xsw1.msky130_fd_pr__nfet_01v8_lvt.id": 1e-6 * flat,
    }
    if ota:
        half = 1 / math.sqrt(2)
        inputs |= {
            "onoise.m.xota.xpair1.msky130_fd_pr__pfet_01v8_lvt": half * flicker(PAIR_WHITE, PAIR_CORNER, frequency),
            "onoise.m.xota.xpair2.msky130_fd_pr__pfet_01v8_lvt": half * flicker(PAIR_WHITE, PAIR_CORNER, frequency),
            "onoise.m.xota.xpair1.msky130_fd_pr__pfet_01v8_lvt.1overf": 1e-6 * flat,
            "onoise.m.xota.xsink1.msky130_fd_pr__nfet_01v8_lvt": flicker(SINK_WHITE, SINK_CORNER, frequency),
            "onoise.m.xota.xload2.msky130_fd_pr__pfet_01v8_lvt": LOAD_WHITE * flat,
            "onoise.m.xbias.xref.msky130_fd_pr__nfet_01v8_lvt": BIAS_WHITE * flat,
        }
    vectors = {"frequency": frequency, "inoise_spectrum": 1e-8 * flat, "onoise_spectrum": 1e-8 * gain}
    vectors |= {name: density * gain for name, density in inputs.items()}
    return vectors


def expected_ota_noise():
    # the band average still holds part of the 1/f tail, so the corner lies below K / W^2
    white_power = PAIR_WHITE**2 + SINK_WHITE**2 + LOAD_WHITE**2 + BIAS_WHITE**2
    flicker_power = PAIR_WHITE**2 * PAIR_CORNER + SINK_WHITE**2 * SINK_CORNER
    band = (NOISE_FREQUENCY >= 20e3) & (NOISE_FREQUENCY <= 100e3)
    white = math.sqrt(white_power + flicker_power * np.mean(1 / NOISE_FREQUENCY[band]))
    return white, flicker_power / (2 * white**2 - white_power)


def test_groups_are_referred_to_the_input():
    frequency, groups = otabench.group_densities(noise_vectors())
    assert frequency == pytest.approx(NOISE_FREQUENCY)
    assert groups["pair"] == pytest.approx(flicker(PAIR_WHITE, PAIR_CORNER), rel=1e-9)
    assert groups["sinks"] == pytest.approx(flicker(SINK_WHITE, SINK_CORNER), rel=1e-9)
    assert groups["cascode_sources"] == pytest.approx(LOAD_WHITE, rel=1e-9)
    assert groups["bias"] == pytest.approx(BIAS_WHITE, rel=1e-9)
    assert groups["switches"] == pytest.approx(3e-9, rel=1e-9)
    assert not groups["cascodes"].any() and not groups["cmfb"].any()


def test_source_resistors_are_in_the_resistor_group():
    _, groups = otabench.group_densities(noise_vectors())
    assert groups["resistors"] == pytest.approx(math.sqrt(2**2 + 4**2 + 4**2) * 1e-9, rel=1e-9)


def test_ota_noise_matches_white_plus_flicker():
    white, corner = otabench.ota_noise(*otabench.group_densities(noise_vectors()))
    expected_white, expected_corner = expected_ota_noise()
    assert white == pytest.approx(expected_white, rel=1e-9)
    assert corner == pytest.approx(expected_corner, rel=2e-3)


def test_noise_without_the_ota_fails():
    with pytest.raises(SimulationError, match="no noise contribution of the OTA"):
        otabench.ota_noise(*otabench.group_densities(noise_vectors(ota=False)))


def test_noise_run_short_of_the_white_band_fails():
    frequency = NOISE_FREQUENCY[NOISE_FREQUENCY < 25e3]
    with pytest.raises(SimulationError, match="does not cover 20 to 100 kHz"):
        otabench.ota_noise(*otabench.group_densities(noise_vectors(frequency)))


# one synthetic bench run

def write_raw(path, plotname, vectors):
    names = list(vectors)
    is_complex = any(np.iscomplexobj(values) for values in vectors.values())
    points = len(vectors[names[0]])
    lines = [f"Title: * {path.stem}, synthetic", f"Plotname: {plotname}",
             f"Flags: {'complex' if is_complex else 'real'}", f"No. Variables: {len(names)}",
             f"No. Points: {points}", "Variables:"]
    lines += [f"\t{column}\t{name}\tvoltage" for column, name in enumerate(names)]
    lines.append("Values:")
    for point in range(points):
        for column, name in enumerate(names):
            value = complex(vectors[name][point])
            text = f"{value.real:.15e},{value.imag:.15e}" if is_complex else f"{value.real:.15e}"
            lines.append(f" {point}\t{text}" if column == 0 else f"\t{text}")
        lines.append("")
    path.write_text("\n".join(lines) + "\n")


DM_LOOP = (1e3, 100.0, 1e6)
CM_LOOP = (300.0, 1e3, 2e6)


def write_bench_run(folder):
    folder.mkdir(parents=True, exist_ok=True)
    write_raw(folder / "op.raw", "Operating Point", {"v(ota_outp)": [0.6035], "v(ota_outn)": [0.6015]})

    # loops
    scale = LOOP_FREQUENCY.astype(complex)
    dm = probe_runs(LOOP_FREQUENCY, two_pole(LOOP_FREQUENCY, *DM_LOOP))
    cm = probe_runs(LOOP_FREQUENCY, two_pole(LOOP_FREQUENCY, *CM_LOOP))
    for name, (v, i) in zip(("v", "i"), dm):
        write_raw(folder / f"loop_dm_{name}.raw", "AC Analysis",
                  {"frequency": scale, "v(fbp)": v, "v(fbn)": -v, "i(vdp)": i, "i(vdn)": -i})
    for name, (v, i) in zip(("v", "i"), cm):
        write_raw(folder / f"loop_cm_{name}.raw", "AC Analysis",
                  {"frequency": scale, "v(senp)": v, "v(senn)": v, "i(vcp)": i, "i(vcn)": i})

    # closed loop of gain 100 and 10 kHz, open-loop gain 1e5, and the referral gain
    output = 100 / (1 + 1j * CLOSED_FREQUENCY / 1e4)
    write_raw(folder / "closed.raw", "AC Analysis",
              {"frequency": CLOSED_FREQUENCY.astype(complex), "v(ota_outp)": output / 2, "v(ota_outn)": -output / 2,
               "v(otainp)": output / 2e5, "v(ginn)": -output / 2e5})
    write_raw(folder / "refer.raw", "AC Analysis",
              {"frequency": CLOSED_FREQUENCY.astype(complex), "v(ota_outp)": np.full(len(CLOSED_FREQUENCY), 50 + 0j),
               "v(ota_outn)": np.full(len(CLOSED_FREQUENCY), -50 + 0j)})

    write_raw(folder / "noise.raw", "Noise Spectral Density Curves", noise_vectors())

    # swing: a coarse rising ramp that lags by 0.3 mV, then the falling ramp that is used
    rising = np.arange(0, 25) * 2e-4
    falling, falling_output = swing_transfer(0.7)
    inputs = np.concatenate([rising, falling])
    outputs = np.concatenate([100 * (rising - 3e-4), falling_output])
    write_raw(folder / "swing.raw", "Transient Analysis",
              {"time": np.arange(len(inputs)) * 1e-5, "v(ota_outp)": 0.6 + outputs / 2,
               "v(ota_outn)": 0.6 - outputs / 2, "v(sp)": 0.2 + inputs / 2, "v(sn)": 0.2 - inputs / 2})
    return folder


def test_figures_of_a_synthetic_run(tmp_path):
    out = otabench.figures(write_bench_run(tmp_path / "run"), 1.2)

    assert out["output_cm_error_mv"] == pytest.approx(2.5, rel=1e-6)
    assert out["input_offset_mv"] == pytest.approx(0.02, rel=1e-6)

    unity, margin = two_pole_unity_and_margin(*DM_LOOP)
    assert out["loop_gain_db"] == pytest.approx(20 * math.log10(abs(two_pole(10.0, *DM_LOOP))), rel=1e-9)
    assert out["loop_unity_khz"] == pytest.approx(unity / 1e3, rel=1e-4)
    assert out["loop_phase_margin_deg"] == pytest.approx(margin, abs=0.01)
    unity, margin = two_pole_unity_and_margin(*CM_LOOP)
    assert out["cmfb_unity_khz"] == pytest.approx(unity / 1e3, rel=1e-4)
    assert out["cmfb_phase_margin_deg"] == pytest.approx(margin, abs=0.01)

    assert out["closed_loop_gain"] == pytest.approx(100, rel=1e-6)
    assert out["closed_loop_bandwidth_khz"] == pytest.approx(10, rel=1e-3)
    assert out["open_loop_gain_db"] == pytest.approx(100, rel=1e-9)

    white, corner = expected_ota_noise()
    assert out["input_noise_nv"] == pytest.approx(white * 1e9, rel=1e-9)
    assert out["flicker_corner_khz"] == pytest.approx(corner / 1e3, rel=2e-3)
    assert out["noise_pair_10hz_nv"] == pytest.approx(8 * math.sqrt(1 + PAIR_CORNER / 10), rel=1e-9)
    assert out["noise_switches_50khz_nv"] == pytest.approx(3, rel=1e-9)

    assert out["output_swing_v"] == pytest.approx(100 * (2.1e-3 - 0.7 * 2.1e-3**2), rel=1e-9)


@pytest.mark.parametrize("missing", RAWFILES)
def test_figures_without_a_rawfile_fail(tmp_path, missing):
    folder = write_bench_run(tmp_path / "run")
    (folder / missing).unlink()
    with pytest.raises(SimulationError, match=f"{missing}: can't be read"):
        otabench.figures(folder, 1.2)


# post script

def test_post_script_prints_the_figures(tmp_path, monkeypatch, capsys):
    folder = write_bench_run(tmp_path / "run")
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert otabench.main([]) == 0
    assert "output_swing_v = 0.209691\n" in capsys.readouterr().out


def test_post_script_without_a_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert otabench.main([]) == 2
    assert "SIGNOFF_VDD" in capsys.readouterr().err


def test_post_script_without_the_supply_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert otabench.main([str(write_bench_run(tmp_path / "run"))]) == 2
    assert "SIGNOFF_VDD" in capsys.readouterr().err


def test_post_script_with_a_garbled_supply_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2V")
    assert otabench.main([str(write_bench_run(tmp_path / "run"))]) == 1
    assert "1.2V" in capsys.readouterr().err


def test_post_script_with_a_missing_rawfile_fails(tmp_path, monkeypatch, capsys):
    folder = write_bench_run(tmp_path / "run")
    (folder / "noise.raw").unlink()
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert otabench.main([str(folder)]) == 1
    captured = capsys.readouterr()
    assert "noise.raw" in captured.err and not captured.out


def test_module_exits_non_zero_without_the_supply(tmp_path):
    environment = {"PATH": "/usr/bin:/bin", "SIGNOFF_DIR": str(tmp_path)}
    result = subprocess.run([sys.executable, "-m", "titrello.otabench"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode == 2
