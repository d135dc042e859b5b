import importlib.util
import math
import re
import subprocess
import sys

import numpy as np
import pytest

from conftest import CASES, ROOT
from titrello import ngspice, otabench, spec
from titrello.ngspice import SimulationError

LOOP_FREQUENCY = np.logspace(1, 8, 7 * 40 + 1)
CLOSED_FREQUENCY = np.logspace(0, 8, 8 * 40 + 1)
NOISE_FREQUENCY = 10 ** (np.arange(20, 107) / 20)
RAWFILES = ("op.raw", "loop_dm_v.raw", "loop_dm_i.raw", "loop_cm_v.raw", "loop_cm_i.raw", "closed.raw",
            "refer.raw", "noise.raw", "swing.raw")
OTA_BENCH = ROOT / "benches" / "ota.sp"
FLAT = CASES / "flat"
EXTRACTED_OTA = ROOT / "tests" / "fixtures" / "ota_extracted.spice"
OTA_NETLISTS = [
    pytest.param(FLAT / "ota.spice", id="flat"),
    pytest.param(EXTRACTED_OTA, id="extracted", marks=pytest.mark.skipif(
        not EXTRACTED_OTA.exists(), reason="the OTA is not drawn yet, so signoff extract has no netlist of it")),
]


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


# the devices that the synthetic noise vectors name, in the bench's instances
SYNTHETIC_DECK = """synthetic ota bench
rsp sp a 1k
rsn sn b 1k
xsw a b c d vdd vss vss input_chopper
xgain c d ginn ginp fbp fbn vdd vss gain_resistors
xota otainp ginn ota_outp ota_outn senp senn vbp vbpc vbn vbnc vcmref vdd vss ota
xbias iref vbp vbpc vbn vbnc vcmref vdd vss bias
.subckt input_chopper INP INN OUTP OUTN PHI1 PHI2 VSS
Xsw1 INP PHI1 OUTP VSS sky130_fd_pr__nfet_01v8_lvt
.ends input_chopper
.subckt gain_resistors INA INB SUMA SUMB OUTA OUTB VDD VSS
Xr1a_1 INA SUMA VSS sky130_fd_pr__res_xhigh_po
.ends gain_resistors
.subckt ota INP INN OUTP OUTN SENSEP SENSEN VBP VBPC VBN VBNC VCMREF VDD VSS
Xpair1 fp INP tail VDD sky130_fd_pr__pfet_01v8_lvt
Xpair2 fn INN tail VDD sky130_fd_pr__pfet_01v8_lvt
Xsink1 fp VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt
Xload2 yn VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt
.ends ota
.subckt bias IREF VBP VBPC VBN VBNC VCMREF VDD VSS
Xref IREF IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt
.ends bias
.end
"""


def synthetic_devices(tmp_path):
    (tmp_path / "run.sp").write_text(SYNTHETIC_DECK)
    return otabench.run_devices(tmp_path)


def with_total(inputs, gain, frequency, scale=1.0):
    """Noise vectors of input-referred device densities; ngspice's total is their sum times scale."""
    flat = np.ones_like(frequency)
    total = np.sqrt(sum(density**2 * flat for name, density in inputs.items()
                        if not otabench.SOURCE_SUFFIX.search(name))) * scale
    vectors = {"frequency": frequency, "inoise_spectrum": total, "onoise_spectrum": total * gain}
    vectors |= {name: density * gain for name, density in inputs.items()}
    return vectors


def noise_vectors(frequency=NOISE_FREQUENCY, ota=True, scale=1.0):
    """Output densities of a noise run with a referral gain of 100 that falls above 50 kHz."""
    gain = 100 / np.sqrt(1 + (frequency / 50e3) ** 2)
    flat = np.ones_like(frequency)
    inputs = {
        "onoise_r.xgain.xr1a_1.rend1": 2e-9 * flat,
        "onoise_rsp": 4e-9 * flat,
        "onoise_rsn": 4e-9 * flat,
        "onoise.m.xsw.xsw1.msky130_fd_pr__nfet_01v8_lvt": 3e-9 * flat,
        # separate sources of devices already counted, which must be left out
        "onoise_r.xgain.xr1a_1.rend1_thermal": 1e-6 * flat,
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
    return with_total(inputs, gain, frequency, scale)


def expected_ota_noise():
    # the band average still holds part of the 1/f tail, so the corner lies below K / W^2
    white_power = PAIR_WHITE**2 + SINK_WHITE**2 + LOAD_WHITE**2 + BIAS_WHITE**2
    flicker_power = PAIR_WHITE**2 * PAIR_CORNER + SINK_WHITE**2 * SINK_CORNER
    band = (NOISE_FREQUENCY >= 20e3) & (NOISE_FREQUENCY <= 100e3)
    white = math.sqrt(white_power + flicker_power * np.mean(1 / NOISE_FREQUENCY[band]))
    return white, flicker_power / (2 * white**2 - white_power)


def test_groups_are_referred_to_the_input(tmp_path):
    frequency, groups = otabench.group_densities(noise_vectors(), synthetic_devices(tmp_path))
    assert frequency == pytest.approx(NOISE_FREQUENCY)
    assert groups["pair"] == pytest.approx(flicker(PAIR_WHITE, PAIR_CORNER), rel=1e-9)
    assert groups["sinks"] == pytest.approx(flicker(SINK_WHITE, SINK_CORNER), rel=1e-9)
    assert groups["cascode_sources"] == pytest.approx(LOAD_WHITE, rel=1e-9)
    assert groups["bias"] == pytest.approx(BIAS_WHITE, rel=1e-9)
    assert groups["switches"] == pytest.approx(3e-9, rel=1e-9)
    assert not groups["cascodes"].any() and not groups["cmfb"].any()


def test_source_resistors_are_in_the_resistor_group(tmp_path):
    _, groups = otabench.group_densities(noise_vectors(), synthetic_devices(tmp_path))
    assert groups["resistors"] == pytest.approx(math.sqrt(2**2 + 4**2 + 4**2) * 1e-9, rel=1e-9)


def test_ota_noise_matches_white_plus_flicker(tmp_path):
    white, corner = otabench.ota_noise(*otabench.group_densities(noise_vectors(), synthetic_devices(tmp_path)))
    expected_white, expected_corner = expected_ota_noise()
    assert white == pytest.approx(expected_white, rel=1e-9)
    assert corner == pytest.approx(expected_corner, rel=2e-3)


def test_noise_without_the_ota_fails(tmp_path):
    with pytest.raises(SimulationError, match="no noise contribution of the OTA"):
        otabench.ota_noise(*otabench.group_densities(noise_vectors(ota=False), synthetic_devices(tmp_path)))


def test_noise_run_short_of_the_white_band_fails(tmp_path):
    frequency = NOISE_FREQUENCY[NOISE_FREQUENCY < 25e3]
    with pytest.raises(SimulationError, match="does not cover 20 to 100 kHz"):
        otabench.ota_noise(*otabench.group_densities(noise_vectors(frequency), synthetic_devices(tmp_path)))


@pytest.mark.parametrize("scale, passes", [(1 + 0.45e-3, True), (1 + 0.55e-3, False), (1 - 0.45e-3, True),
                                           (1 - 0.55e-3, False)])
def test_contributions_just_inside_and_past_the_total(tmp_path, scale, passes):
    # the agreement is on power, so a density scale of 1 + x moves it by about 2x
    noise, devices = noise_vectors(scale=scale), synthetic_devices(tmp_path)
    if passes:
        otabench.group_densities(noise, devices)
    else:
        with pytest.raises(SimulationError, match="do not add up"):
            otabench.group_densities(noise, devices)


def test_schematic_paths_group_as_the_netlist(tmp_path):
    _, by_paths = otabench.group_densities(noise_vectors())
    _, by_nets = otabench.group_densities(noise_vectors(), synthetic_devices(tmp_path))
    for name in otabench.GROUPS:
        assert by_paths[name] == pytest.approx(by_nets[name], rel=1e-12, abs=0)


def test_schematic_paths_stop_at_a_renumbered_device():
    noise = with_total({"onoise.m.xota.x7.msky130_fd_pr__nfet_01v8_lvt": np.full(3, 1e-9)}, 100.0,
                       np.array([1e3, 1e4, 1e5]))
    with pytest.raises(SimulationError, match="xota.x7 is in no noise group"):
        otabench.group_densities(noise)


def test_contribution_of_no_device_fails(tmp_path):
    noise = noise_vectors()
    noise["onoise.m.xota.xghost.msky130_fd_pr__nfet_01v8_lvt"] = np.zeros_like(NOISE_FREQUENCY)
    with pytest.raises(SimulationError, match="xota.xghost.msky130_fd_pr__nfet_01v8_lvt belongs to no device"):
        otabench.group_densities(noise, synthetic_devices(tmp_path))


# classing by nets on the schematic and on renumbered netlists

SCHEMATIC_OTA_GROUPS = {
    "pair": ("xpair1", "xpair2"),
    "sinks": ("xsink1", "xsink2"),
    "cascodes": ("xcasn1", "xcasn2", "xcasp1", "xcasp2"),
    "cascode_sources": ("xload1", "xload2"),
    "second_stage": ("xdrive1", "xdrive2", "xsource1", "xsource2"),
    "cmfb": ("xtail", "xsteer", "xsense1", "xsense2", "xdivide", "xcmtail", "xcmpair1", "xcmpair2", "xcmload1",
             "xcmload2", "xcmmirror", "xcmcas", "xsteerdiode", "xtrimtail", "xtrimpair1", "xtrimpair2",
             "xtrimload1", "xtrimload2", "xtrim"),
    "clamps": ("xclampinpn", "xclampinpp", "xclampinnn", "xclampinnp", "xclampcmsn", "xclampcmsp"),
}
SCHEMATIC_BENCH_GROUPS = {"xbias": "bias", "xsw": "switches", "xoc": "switches", "xgain": "resistors",
                          "xfilter": "resistors", "rsp": "resistors", "rsn": "resistors"}


def write_run(folder, cells, replaced=None, extra=""):
    """A run folder as signoff lays it out: run.sp with the kit and cells.spice, which holds every cell
    (the OTA replaced where asked, with extra lines in its subcircuit)."""
    folder.mkdir(parents=True, exist_ok=True)
    texts = []
    for cell, path in cells.items():
        text = (replaced if cell == "ota" and replaced else path).read_text()
        if cell == "ota" and extra:
            head, _, tail = text.rpartition(".ends")
            text = f"{head}{extra}\n.ends{tail}"
        texts.append(text)
    (folder / "cells.spice").write_text("\n".join(texts))
    body = OTA_BENCH.read_text().split("\n", 1)[1]
    header = ngspice.header(spec.load_spec().corner("typical"))
    (folder / "run.sp").write_text(f"* run at tt\n{header}.include cells.spice\n{body}")
    return folder


def noisy(device):
    """Devices that give ngspice noise: MOS and resistors, not capacitors or sources."""
    return device.kind == "r" or "fet" in device.model or "__res_" in device.model


def signature(device, nets):
    """What survives extraction of a device: its type and its nets, drain and source in either order."""
    kind = "pfet" if "pfet" in device.model else "nfet" if "nfet" in device.model else "res"
    gates = tuple(net for net, role in zip(nets, device.roles) if role == "gate")
    return kind, gates, frozenset(net for net, role in zip(nets, device.roles) if role == "channel")


def ota_signatures(devices):
    """Signatures of the OTA's noisy devices in each group."""
    groups = {}
    for device in devices.values():
        if device.nets_in("ota") is not None and noisy(device):
            groups.setdefault(otabench.device_group(device), set()).add(signature(device, device.nets_in("ota")))
    return groups


def contribution_name(device):
    if device.kind == "r":
        return f"onoise_{device.name}" if len(device.path) == 1 else f"onoise_r.{device.name}"
    if "__res_" in device.model:
        return f"onoise_r.{device.name}.rend1"
    return f"onoise.m.{device.name}.m{device.model}"


def signature_noise(devices, frequency=NOISE_FREQUENCY):
    """A noise run with a flat density for each signature in the OTA frame, shared out among the devices
    that carry it, so that a device drawn in fingers adds the same power as the schematic's."""
    shared = {}
    for device in devices.values():
        if device.nets_in("ota") is not None and noisy(device):
            shared.setdefault(signature(device, device.nets_in("ota")), []).append(device)
    # the layout's shorted end fingers come last, so that the others keep the schematic's densities. The
    # channel's nets are sorted, because a set's order, and so its repr, follows the hash seed
    inputs = {}
    order = sorted(shared, key=lambda key: (len(set(key[1]) | key[2]) == 1, key[0], key[1], sorted(key[2])))
    for index, key in enumerate(order):
        density = (1 + index) * 1e-9 / math.sqrt(len(shared[key]))
        inputs |= {contribution_name(device): np.full_like(frequency, density) for device in shared[key]}
    return with_total(inputs, 100.0, frequency)


def test_schematic_devices_fall_in_their_groups(cells, tmp_path):
    devices = otabench.run_devices(write_run(tmp_path, cells))
    found = {}
    for device in devices.values():
        if noisy(device):
            found[device.name] = otabench.device_group(device)
    expected = {f"xota.{name}": group for group, names in SCHEMATIC_OTA_GROUPS.items() for name in names}
    assert {name: group for name, group in found.items() if name.startswith("xota.")} == expected
    for name, group in found.items():
        if not name.startswith("xota."):
            assert SCHEMATIC_BENCH_GROUPS[name.split(".")[0]] == group, name


@pytest.mark.parametrize("ota", OTA_NETLISTS)
def test_renumbered_ota_keeps_the_groups(cells, tmp_path, ota):
    schematic = ota_signatures(otabench.run_devices(write_run(tmp_path / "schematic", cells)))
    renumbered = ota_signatures(otabench.run_devices(write_run(tmp_path / "renumbered", cells, ota)))
    # the layout's end fingers, each with its gate and channel on one net, are its own
    dummies = renumbered.pop("dummies", set())
    assert renumbered == schematic
    assert all(len(set(gates) | channel) == 1 for _, gates, channel in dummies)


def test_layout_dummies_are_shorted_fingers(cells, tmp_path):
    shorted = "Xdummy1 fp fp fp VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1"
    devices = otabench.run_devices(write_run(tmp_path / "shorted", cells, extra=shorted))
    assert otabench.device_group(devices[("xota", "xdummy1")]) == "dummies"
    # a finger tied to its drain but not its source is no dummy, and no class takes it
    stray = "Xdummy2 fp fp fn VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1"
    devices = otabench.run_devices(write_run(tmp_path / "stray", cells, extra=stray))
    with pytest.raises(SimulationError, match=r"xota.xdummy2 \(nets fp fp fn vdd of the OTA\) is in no noise group"):
        otabench.device_group(devices[("xota", "xdummy2")])


@pytest.mark.parametrize("ota", OTA_NETLISTS)
def test_renumbered_ota_noise_groups_are_the_schematic(cells, tmp_path, ota):
    schematic = otabench.run_devices(write_run(tmp_path / "schematic", cells))
    renumbered = otabench.run_devices(write_run(tmp_path / "renumbered", cells, ota))
    _, expected = otabench.group_densities(signature_noise(schematic), schematic)
    _, groups = otabench.group_densities(signature_noise(renumbered), renumbered)
    for name in otabench.GROUPS:
        if name != "dummies":
            assert groups[name] == pytest.approx(expected[name], rel=1e-12, abs=0), name
    assert all(groups[name].all() for name in SCHEMATIC_OTA_GROUPS)


@pytest.mark.parametrize("ota", OTA_NETLISTS)
def test_unclassed_ota_device_fails_with_its_name(cells, tmp_path, ota):
    stray = "Xstray strayd strayg strays VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1"
    devices = otabench.run_devices(write_run(tmp_path, cells, ota, extra=stray))
    noise = signature_noise(devices)
    noise["onoise.m.xota.xstray.msky130_fd_pr__nfet_01v8_lvt"] = np.zeros_like(NOISE_FREQUENCY)
    with pytest.raises(SimulationError, match=r"noise.raw: xota.xstray \(nets strayd strayg strays vss of the OTA\) "
                                              r"is in no noise group"):
        otabench.group_densities(noise, devices, tmp_path / "noise.raw")


@pytest.mark.parametrize("lines, contribution, where", [
    ("mstray a b c d nmodel", "mstray", "mstray (the bench's own level)"),
    (".subckt spare A B\nR1 A B 1k\n.ends\nxlone a b spare", "r.xlone.r1", "xlone.r1 (cell spare)"),
], ids=["bench_level", "cell"])
def test_unclassed_bench_device_fails_with_its_name(tmp_path, lines, contribution, where):
    (tmp_path / "run.sp").write_text(SYNTHETIC_DECK.replace(".end\n", f"{lines}\n.end\n"))
    noise = noise_vectors()
    noise[f"onoise.{contribution}"] = np.zeros_like(NOISE_FREQUENCY)
    with pytest.raises(SimulationError, match=re.escape(f"{where} is in no noise group")):
        otabench.group_densities(noise, otabench.run_devices(tmp_path))


# the run's netlist

def read_deck(tmp_path, text, **files):
    for name, content in files.items():
        (tmp_path / name).write_text(content)
    (tmp_path / "run.sp").write_text(text)
    return otabench.run_devices(tmp_path)


def test_netlist_nets_in_every_frame(tmp_path):
    devices = read_deck(tmp_path, "title\n.include /opt/pdk/nokit/models.spice\n.include cells.spice\n"
                                  "xtop a 0 outer\n.control\nop\n.endc\n.end\nxafter a 0 outer\n",
                        **{"cells.spice": ".subckt outer P G\nXin P mid inner\n.ends\n"
                                          ".subckt inner A B\nR1 A B 1k\nM1 B A gnd G nfet\n.ends\n"})
    assert sorted(devices) == [("xtop", "xin", "m1"), ("xtop", "xin", "r1")]
    resistor, mos = devices[("xtop", "xin", "r1")], devices[("xtop", "xin", "m1")]
    assert resistor.cells == ("outer", "inner")
    assert resistor.frames == (("a", "xtop_mid"), ("p", "mid"), ("a", "b"))
    assert mos.roles == otabench.MOS_ROLES and mos.model == "nfet"
    assert mos.nets_in("outer") == ("mid", "p", "0", "xin_g")
    assert mos.nets_in("inner") == ("b", "a", "0", "g")
    assert mos.nets_in("nokit") is None


def test_netlist_keeps_the_first_definition_as_ngspice_does(tmp_path):
    devices = read_deck(tmp_path, "title\nx1 a b s\n.subckt s a b\nr1 a b 1k\n.ends\n.subckt s a b\nr2 a b 2k\n"
                                  ".ends\n.end\n")
    assert list(devices) == [("x1", "r1")]


@pytest.mark.parametrize("text, message", [
    ("title\n.include missing.spice\n", "missing.spice: can't be read"),
    ("title\n.lib models.lib tt\n", "lies outside the kit"),
    ("title\n.subckt s a b\nr1 a b 1k\n", ".subckt s has no .ends"),
    ("title\n.ends\n", ".ends without its .subckt"),
    ("title\nx1 a s\n.subckt s a b\nr1 a b 1k\n.ends\n", "x1 gives s 1 nodes, where it has 2 ports"),
    ("title\nx1 a b s\n.subckt s a b\nx2 a b s\n.ends\n", "x2 instantiates s inside itself"),
    ("title\nr1 a\n", "r1 has 1 nodes, where it needs 2"),
    ("title\nr1 a b 1k\nr1 a b 2k\n", "r1 is defined twice"),
    ("title\n.include run.sp\n", "includes itself"),
    ("title\n.control\nop\n", ".control without .endc"),
])
def test_garbled_netlist_fails(tmp_path, text, message):
    with pytest.raises(SimulationError, match=message):
        read_deck(tmp_path, text)


def test_run_without_its_deck_fails(tmp_path):
    with pytest.raises(SimulationError, match="run.sp: can't be read"):
        otabench.run_devices(tmp_path)


# the OTA bench on a renumbered OTA

def noise_groups_apart(reference, other, tolerance=0.05, floor=0.01):
    """Noise group figures of other that differ from reference by more than tolerance, as (figure,
    reference, other). A group under floor times the largest group at the same frequency, in both, is
    left out, because such a group can be the solver's rounding: the schematic's bias group at 50 kHz
    reads 2.7e-7 nV/rtHz against 19 nV/rtHz of the sinks, and 12 % apart in a renumbered copy."""
    apart = []
    for frequency in ("10hz", "50khz"):
        names = [f"noise_{group}_{frequency}_nv" for group in otabench.GROUPS]
        missing = [name for name in names if name not in reference or name not in other]
        if missing:
            raise ValueError(f"no figure {', '.join(missing)}")
        values = [(name, reference[name], other[name]) for name in names]
        if not all(math.isfinite(value) and value >= 0 for _, *pair in values for value in pair):
            raise ValueError(f"a noise group at {frequency} is not a density")
        largest = max(max(pair) for _, *pair in values)
        for name, first, second in values:
            if max(first, second) >= floor * largest and abs(second - first) > tolerance * first:
                apart.append((name, first, second))
    return apart


def ota_bench_figures(cells, ota, folder, corner="typical"):
    """The OTA bench's figures at one corner with ota in place of the schematic OTA, through ngspice."""
    corner = spec.load_spec().corner(corner)
    netlists = [ota if cell == "ota" else path for cell, path in cells.items()]
    body = OTA_BENCH.read_text().split("\n", 1)[1]
    ngspice.run(ngspice.header(corner, netlists) + body[:body.rindex(".end")], folder)
    return otabench.figures(folder, corner.vdd)


def group_figures(values):
    return {f"noise_{group}_{frequency}_nv": value for group in otabench.GROUPS
            for frequency, value in (("10hz", values.get(group, 10.0)), ("50khz", values.get(group, 10.0)))}


@pytest.mark.parametrize("scale, apart", [(1.049, False), (1.051, True), (0.951, False), (0.949, True)])
def test_groups_just_inside_and_past_five_percent(scale, apart):
    reference = group_figures({})
    other = group_figures({"pair": 10.0 * scale})
    found = noise_groups_apart(reference, other)
    assert bool(found) == apart
    assert bool(noise_groups_apart(other, reference)) == (abs(1 / scale - 1) > 0.05)


@pytest.mark.parametrize("first, second", [(0.099, 0.05), (0.05, 0.099)])
def test_groups_under_the_floor_in_both_are_left_out(first, second):
    assert not noise_groups_apart(group_figures({"bias": first}), group_figures({"bias": second}))
    assert noise_groups_apart(group_figures({"bias": 0.11}), group_figures({"bias": 0.05}))
    assert noise_groups_apart(group_figures({"bias": 0.05}), group_figures({"bias": 0.11}))


@pytest.mark.parametrize("garble", ["missing", "nan", "negative"])
def test_groups_missing_or_garbled_fail(garble):
    other = group_figures({})
    if garble == "missing":
        del other["noise_pair_10hz_nv"]
    else:
        other["noise_pair_10hz_nv"] = float("nan") if garble == "nan" else -1.0
    with pytest.raises(ValueError):
        noise_groups_apart(group_figures({}), other)


def test_renumbered_ota_runs_as_the_schematic(cells, tmp_path):
    # the copy is made from this design's netlist, because the committed case keeps the sizes it was made with
    loaded = importlib.util.spec_from_file_location("flatten", FLAT / "flatten.py")
    flatten = importlib.util.module_from_spec(loaded)
    loaded.loader.exec_module(flatten)
    subcircuits = {name: cell for path in cells.values() for name, cell in flatten.subcircuits(path).items()}
    renumbered = tmp_path / "ota.spice"
    flatten.write(renumbered, cells["ota"], "ota", *flatten.flat_lines(subcircuits, "ota"))

    schematic = ota_bench_figures(cells, cells["ota"], tmp_path / "schematic")
    figures = ota_bench_figures(cells, renumbered, tmp_path / "renumbered")
    assert not noise_groups_apart(schematic, figures, tolerance=1e-6)
    for name in ("input_noise_nv", "flicker_corner_khz", "loop_phase_margin_deg", "output_swing_v"):
        assert figures[name] == pytest.approx(schematic[name], rel=1e-6), name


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
    (folder / "run.sp").write_text(SYNTHETIC_DECK)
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


@pytest.mark.parametrize("rawfile, vector", [
    ("op", "v(ota_outn)"), ("loop_dm_v", "v(fbp)"), ("loop_dm_i", "i(vdn)"), ("loop_cm_v", "i(vcp)"),
    ("loop_cm_i", "v(senn)"), ("closed", "v(ginn)"), ("refer", "v(ota_outp)"), ("noise", "inoise_spectrum"),
    ("noise", "onoise_spectrum"), ("swing", "v(sp)")])
def test_figures_without_a_vector_name_the_rawfile(tmp_path, rawfile, vector):
    folder = write_bench_run(tmp_path / "run")
    path = folder / f"{rawfile}.raw"
    plot = next(line for line in path.read_text().splitlines() if line.startswith("Plotname:")).split(": ", 1)[1]
    vectors = ngspice.read_raw(path)
    del vectors[vector]
    write_raw(path, plot, vectors)
    with pytest.raises(SimulationError, match=f"^{path}: no vector {vector}$".replace("(", r"\(").replace(")", r"\)")):
        otabench.figures(folder, 1.2)


def test_figures_without_the_run_deck_fail(tmp_path):
    folder = write_bench_run(tmp_path / "run")
    (folder / "run.sp").unlink()
    with pytest.raises(SimulationError, match="run.sp: can't be read"):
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


# listed miss: at 50 kHz the small groups move with the layout's asymmetric coupling, the bias and the
# common-mode loop from under 1e-3 to 0.99 and 0.74 nV/rtHz, each under 5 % of the input noise
# density; pair, sinks and cascode sources stay within 0.1 %
@pytest.mark.xfail(reason="small noise groups of the extracted OTA move by more than 5 % at 50 kHz", strict=True)
@pytest.mark.skipif(not EXTRACTED_OTA.exists(), reason="the OTA is not drawn yet, so signoff extract has no netlist of it")
def test_extracted_ota_noise_groups_are_the_schematic(cells, tmp_path):
    schematic = ota_bench_figures(cells, cells["ota"], tmp_path / "schematic")
    extracted = ota_bench_figures(cells, EXTRACTED_OTA, tmp_path / "extracted")
    assert not noise_groups_apart(schematic, extracted)


@pytest.mark.skipif(not EXTRACTED_OTA.exists(), reason="the OTA is not drawn yet, so signoff extract has no netlist of it")
def test_extracted_ota_main_noise_groups_are_the_schematic(cells, tmp_path):
    schematic = ota_bench_figures(cells, cells["ota"], tmp_path / "schematic")
    extracted = ota_bench_figures(cells, EXTRACTED_OTA, tmp_path / "extracted")
    for group in ("pair", "sinks", "cascode_sources"):
        for frequency in ("10hz", "50khz"):
            name = f"noise_{group}_{frequency}_nv"
            assert extracted[name] == pytest.approx(schematic[name], rel=0.05), name
    assert extracted["input_noise_nv"] == pytest.approx(schematic["input_noise_nv"], rel=0.05)
