import math
import re
import subprocess
import sys
import tomllib

import numpy as np
import pytest

from conftest import CASES, DESIGN, ROOT, edited_design
from titrello import netlist, ngspice, noisebench, otabench, spec, theory
from titrello.ngspice import SimulationError

F_CK = 10e3
VDD = 1.2
FREQUENCY = np.logspace(0, 7, 351)
KT4 = 4 * noisebench.BOLTZMANN * (27.0 + theory.KELVIN)
PRE_DEVICE = "m.xdut.xota.xpair1.msky130_fd_pr__pfet_01v8_lvt"
POST_DEVICE = "m.xdut.xoutput.xtg1n.msky130_fd_pr__nfet_01v8_lvt"
RESISTANCES = {"r1": 40e3, "r2": 4e6, "rf1": 10e6, "rf2": 10e6}
NOISE_BENCH = ROOT / "benches" / "noise.sp"
FLAT = CASES / "flat"
EXTRACTED_OTA = ROOT / "tests" / "fixtures" / "ota_extracted.spice"

# the two devices that the synthetic runs name, in the block's instances
SYNTHETIC_DECK = """synthetic noise bench
xdut vdd vss inp inn outp outn clk iref chopper_amp
.subckt chopper_amp VDD VSS INP INN OUTP OUTN CLK IREF
Xota sump sumn ota_outp ota_outn ota_outp ota_outn vbp vbpc vbn vbnc vcmref VDD VSS ota
Xoutput ota_outp ota_outn demn demp phi1 phi1b phi2 phi2b VDD VSS output_chopper
.ends chopper_amp
.subckt ota INP INN OUTP OUTN SENSEP SENSEN VBP VBPC VBN VBNC VCMREF VDD VSS
Xpair1 fp INP tail VDD sky130_fd_pr__pfet_01v8_lvt
.ends ota
.subckt output_chopper INP INN OUTP OUTN PHI1 PHI1B PHI2 PHI2B VDD VSS
Xtg1n INP PHI1 OUTP VSS sky130_fd_pr__nfet_01v8_lvt
.ends output_chopper
.end
"""


def write_raw(path, vectors, plot="AC Analysis"):
    names = list(vectors)
    complex_plot = any(np.iscomplexobj(values) for values in vectors.values())
    points = len(vectors[names[0]])
    lines = [f"Title: synthetic {path.stem}", f"Plotname: {plot}", f"Flags: {'complex' if complex_plot else 'real'}",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{column}\t{name}\tvoltage" for column, name in enumerate(names)]
    lines.append("Values:")
    for point in range(points):
        cells = []
        for name in names:
            value = complex(vectors[name][point])
            cells.append(f"{value.real:.15e},{value.imag:.15e}" if complex_plot else f"{value.real:.15e}")
        lines.append(f" {point}\t" + "\n\t".join(cells))
    path.write_text("\n".join(lines) + "\n")


def synthetic_run(folder, pre=20e-9, post=50e-9, gain=100.0, filter_gain=0.5, transfer=1e5, post_device=True,
                  total_scale=1.0, ota_output=0.6):
    """A run with flat spectra: pre and post are device densities at the OTA and at the block outputs."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(SYNTHETIC_DECK)
    write_raw(folder / "op.raw", {
        **{f"v({node})": np.array([0.1]) for _, node in noisebench.RESISTANCES.values()},
        **{f"i({source})": np.array([-0.1 / RESISTANCES[name]]) for name, (source, _) in noisebench.RESISTANCES.items()},
        "v(xdut.ota_outp)": np.array([ota_output]), "v(outp)": np.array([0.6]),
    }, "Operating Point")
    ones = np.ones_like(FREQUENCY, dtype=complex)

    def outputs(ota, block):
        return {"frequency": FREQUENCY.astype(complex), "v(xdut.ota_outp)": ota / 2, "v(xdut.ota_outn)": -ota / 2,
                "v(outp)": block / 2, "v(outn)": -block / 2}

    write_raw(folder / "signal.raw", outputs(gain * ones, gain * filter_gain * ones))
    for source, (_, side) in noisebench.INJECTIONS.items():
        ota = transfer * ones if side == "pre" else 0 * ones
        block = transfer * ones if side == "post" else 0 * ones
        write_raw(folder / f"{source}.raw", outputs(ota, block))

    for name, density in (("ota", pre), ("out", post)):
        devices = {PRE_DEVICE: pre if name == "ota" else 0.0}
        if post_device:
            devices[POST_DEVICE] = post if name == "out" else 0.0
        total = math.sqrt(sum(value**2 for value in devices.values())) * total_scale
        vectors = {"frequency": FREQUENCY, "onoise_spectrum": np.full_like(FREQUENCY, max(total, 1e-30))}
        vectors.update({f"onoise.{device}": np.full_like(FREQUENCY, max(value, 1e-30))
                        for device, value in devices.items()})
        write_raw(folder / f"noise_{name}.raw", vectors, "Noise Spectral Density Curves")
    return folder


def flat_alpha(harmonics=noisebench.HARMONICS):
    return sum(8 / (math.pi * k)**2 for k in range(1, harmonics + 1, 2))


# folding and the sum

def test_flat_spectra_give_the_hand_sum(tmp_path):
    folder = synthetic_run(tmp_path / "run")
    figures = noisebench.figures(folder, 27.0, VDD, F_CK)
    alpha = flat_alpha()
    chopped = 100.0 * alpha

    # flat pre-demodulator noise folds onto itself times the odd sum; the post part is not folded
    pre = (20e-9)**2 + 2 * KT4 * (1e5)**2 * (1 / 40e3 + 1 / 4e6)
    post = (50e-9)**2 + 2 * KT4 * (1e5)**2 * (1 / 10e6 + 1 / 10e6)
    expected = pre * alpha / chopped**2 + post / (chopped * 0.5)**2
    assert figures["alpha"] == pytest.approx(alpha, rel=1e-9)
    assert figures["inband_noise_nv"] == pytest.approx(math.sqrt(expected) * 1e9, rel=1e-6)
    assert figures["post_demodulator_nv"] == pytest.approx(math.sqrt(post) / (chopped * 0.5) * 1e9, rel=1e-6)
    assert figures["r1_kohm"] == pytest.approx(40.0)


def test_post_demodulator_noise_is_not_divided_by_alpha(tmp_path):
    quiet = noisebench.figures(synthetic_run(tmp_path / "quiet", pre=1e-12, transfer=1e-3), 27.0, VDD, F_CK)
    assert quiet["inband_noise_nv"] == pytest.approx(50e-9 / (100 * flat_alpha() * 0.5) * 1e9, rel=1e-4)


def test_folded_white_density_is_itself():
    spectrum = theory.table_density(FREQUENCY, np.full_like(FREQUENCY, 4e-16))
    folded = theory.folded_density(spectrum, F_CK, [10.0, 100.0], 199)
    assert folded.density == pytest.approx([4e-16 * flat_alpha()] * 2, rel=1e-12)
    assert np.all(folded.truncation_error < 0.01 * folded.density)


def test_folded_density_takes_both_sidebands_of_each_harmonic():
    # a density of 1/f^2 above 1 kHz: the first harmonic alone gives (4/pi^2)(1/(f_ck - f)^2 + 1/(f_ck + f)^2)
    frequency = np.logspace(3, 5, 400)
    spectrum = theory.table_density(frequency, 1 / frequency**2)
    folded = theory.folded_density(spectrum, F_CK, 1e3, 1)
    expected = 4 / math.pi**2 * (1 / 9e3**2 + 1 / 11e3**2)
    assert folded.density[0] == pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize("frequency", [5e3, -1.0, float("nan")])
def test_folding_outside_the_baseband_fails(frequency):
    spectrum = theory.table_density(FREQUENCY, np.ones_like(FREQUENCY))
    with pytest.raises(theory.TheoryError):
        theory.folded_density(spectrum, F_CK, frequency, 9)


def test_noise_table_refuses_a_frequency_past_its_end():
    spectrum = theory.table_density(FREQUENCY, np.ones_like(FREQUENCY))
    with pytest.raises(theory.TheoryError, match="outside the noise table"):
        spectrum(2e7)


@pytest.mark.parametrize("density", [[1.0, 0.0], [1.0, float("nan")], [1.0]])
def test_garbled_noise_table_fails(density):
    with pytest.raises(theory.TheoryError):
        theory.table_density([1.0, 2.0], density)


# runs that can't be read

def test_missing_run_file_fails(tmp_path):
    folder = synthetic_run(tmp_path / "run")
    (folder / "irf2n.raw").unlink()
    with pytest.raises(SimulationError, match="irf2n.raw"):
        noisebench.figures(folder, 27.0, VDD, F_CK)


def test_run_without_a_post_demodulator_device_fails(tmp_path):
    folder = synthetic_run(tmp_path / "run", post_device=False)
    with pytest.raises(SimulationError, match="no device of the output chopper"):
        noisebench.figures(folder, 27.0, VDD, F_CK)


def test_contributions_that_miss_the_total_fail(tmp_path):
    folder = synthetic_run(tmp_path / "run", total_scale=1.01)
    with pytest.raises(SimulationError, match="do not add up"):
        noisebench.figures(folder, 27.0, VDD, F_CK)


def test_lone_resistor_that_carries_no_current_fails(tmp_path):
    folder = synthetic_run(tmp_path / "run")
    write_raw(folder / "op.raw", {"v(ga)": np.array([0.1]), "i(vga)": np.array([0.0]), "v(gout)": np.array([0.1]),
                                  "i(vgout)": np.array([1e-8]), "v(fa)": np.array([0.1]), "i(vfa)": np.array([1e-8]),
                                  "v(fout)": np.array([0.1]), "i(vfout)": np.array([1e-8])}, "Operating Point")
    with pytest.raises(SimulationError, match="no resistance"):
        noisebench.figures(folder, 27.0, VDD, F_CK)


def test_run_without_its_deck_fails(tmp_path):
    folder = synthetic_run(tmp_path / "run")
    (folder / "run.sp").unlink()
    with pytest.raises(SimulationError, match="run.sp: can't be read"):
        noisebench.figures(folder, 27.0, VDD, F_CK)


def test_contribution_of_no_device_fails(tmp_path):
    folder = synthetic_run(tmp_path / "run")
    (folder / "run.sp").write_text(SYNTHETIC_DECK.replace("Xtg1n", "Xtg2n"))
    with pytest.raises(SimulationError, match="noise_ota.raw: the noise contribution m.xdut.xoutput.xtg1n"):
        noisebench.figures(folder, 27.0, VDD, F_CK)


@pytest.mark.parametrize("level, passes", [(1.69, True), (1.71, False), (-0.49, True), (-0.51, False)])
def test_operating_point_past_a_supply_fails(tmp_path, level, passes):
    folder = synthetic_run(tmp_path / "run", ota_output=level)
    if passes:
        assert noisebench.figures(folder, 27.0, VDD, F_CK)["inband_noise_nv"] > 0
    else:
        with pytest.raises(SimulationError, match="op.raw: v\\(xdut.ota_outp\\) is .* past a supply"):
            noisebench.figures(folder, 27.0, VDD, F_CK)


def test_post_script_needs_its_temperature_and_supply(tmp_path):
    folder = synthetic_run(tmp_path / "run")
    command = [sys.executable, "-m", "titrello.noisebench", str(folder)]
    missing = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, env={"SIGNOFF_TEMP": "27"})
    assert missing.returncode == 2 and "SIGNOFF_VDD" in missing.stderr
    garbled = subprocess.run(command, cwd=ROOT, capture_output=True, text=True,
                             env={"SIGNOFF_TEMP": "warm", "SIGNOFF_VDD": "1.2"})
    assert garbled.returncode == 1 and "warm" in garbled.stderr
    ran = subprocess.run(command, cwd=ROOT, capture_output=True, text=True,
                         env={"SIGNOFF_TEMP": "27", "SIGNOFF_VDD": "1.2"})
    assert ran.returncode == 0 and ran.stdout.startswith("inband_noise_nv = ")


# sides of the demodulator on the schematic and on renumbered netlists

BLOCK_NETLISTS = [
    pytest.param({}, id="schematic"),
    pytest.param({"chopper_amp": FLAT / "chopper_amp.spice"}, id="flat_top"),
    pytest.param({"ota": FLAT / "ota.spice"}, id="flat_ota"),
    pytest.param({"ota": EXTRACTED_OTA}, id="extracted_ota", marks=pytest.mark.skipif(
        not EXTRACTED_OTA.exists(), reason="the OTA is not drawn yet, so signoff extract has no netlist of it")),
]
SCHEMATIC_AFTER = ("xdut.xoutput.", "xdut.xfilter.", "xdut.xclock.")


def write_run(folder, cells, replaced, extra=""):
    """A noise bench run folder as signoff lays it out, with some cells replaced and extra lines in the
    top level's subcircuit."""
    folder.mkdir(parents=True, exist_ok=True)
    texts = []
    for cell, path in cells.items():
        text = replaced.get(cell, path).read_text()
        if cell == "chopper_amp" and extra:
            head, _, tail = text.rpartition(".ends")
            text = f"{head}{extra}\n.ends{tail}"
        texts.append(text)
    (folder / "cells.spice").write_text("\n".join(texts))
    body = NOISE_BENCH.read_text().split("\n", 1)[1]
    header = ngspice.header(spec.load_spec().corner("typical"))
    (folder / "run.sp").write_text(f"* run at tt\n{header}.include cells.spice\n{body}")
    return otabench.run_devices(folder)


def noisy(device):
    return device.kind == "r" or "fet" in device.model or "__res_" in device.model


def signature(device):
    """A device by what survives extraction, its type and its nets in the block's frame, or by its name
    where it lies outside the block."""
    nets = device.nets_in(noisebench.BLOCK_CELL)
    if nets is None:
        return device.name
    kind = "pfet" if "pfet" in device.model else "nfet" if "nfet" in device.model else "res"
    gates = tuple(net for net, role in zip(nets, device.roles) if role == "gate")
    return kind, gates, frozenset(net for net, role in zip(nets, device.roles) if role == "channel")


def shorted(key):
    """A signature whose gate and channel ends are one net, as the layout's end fingers are."""
    return isinstance(key, tuple) and bool(key[1]) and len(set(key[1]) | key[2]) == 1


def signature_noise(devices):
    """A noise run of flat densities, one for each signature, shared out among the devices that carry it."""
    shared = {}
    for device in devices.values():
        if noisy(device):
            shared.setdefault(signature(device), []).append(device)
    contributions = {}
    # a channel's nets are sorted, because a set's order, and so its repr, follows the hash seed
    order = sorted(shared, key=lambda key: (shorted(key),
                                             repr((*key[:2], sorted(key[2])) if isinstance(key, tuple) else key)))
    for index, key in enumerate(order):
        for device in shared[key]:
            if device.kind == "r":
                name = f"onoise_{device.name}"
            elif "__res_" in device.model:
                name = f"onoise_r.{device.name}.rend1"
            else:
                name = f"onoise.m.{device.name}.m{device.model}"
            contributions[name] = np.full_like(FREQUENCY, (1 + index) * 1e-9 / math.sqrt(len(shared[key])))
    total = np.sqrt(sum(density**2 for density in contributions.values()))
    return {"frequency": FREQUENCY, "onoise_spectrum": total, **contributions}


def test_schematic_sides_are_the_instances(cells, tmp_path):
    devices = write_run(tmp_path, cells, {})
    for device in devices.values():
        if noisy(device):
            expected = "after" if device.name.startswith(SCHEMATIC_AFTER) else "before"
            assert noisebench.side(device) == expected, device.name


@pytest.mark.parametrize("replaced", BLOCK_NETLISTS)
def test_renumbered_netlists_keep_the_sides(cells, tmp_path, replaced):
    sides = {}
    for name, netlists in (("schematic", {}), ("renumbered", replaced)):
        for device in write_run(tmp_path / name, cells, netlists).values():
            if noisy(device):
                sides.setdefault(name, {}).setdefault(noisebench.side(device), set()).add(signature(device))
    # the layout's shorted end fingers, which the schematic lacks, lie before the demodulator
    dummies = {key for side in sides["renumbered"].values() for key in side if shorted(key)}
    assert dummies <= sides["renumbered"].get("before", set())
    sides["renumbered"] = {side: keys - dummies for side, keys in sides["renumbered"].items()}
    assert sides["renumbered"] == sides["schematic"]


@pytest.mark.parametrize("replaced", BLOCK_NETLISTS)
def test_renumbered_netlists_split_the_power_as_the_schematic(cells, tmp_path, replaced):
    schematic = write_run(tmp_path / "schematic", cells, {})
    renumbered = write_run(tmp_path / "renumbered", cells, replaced)
    _, before, after = noisebench.device_powers(signature_noise(renumbered), tmp_path / "noise_out.raw", renumbered)
    _, expected_before, expected_after = noisebench.device_powers(signature_noise(schematic),
                                                                  tmp_path / "noise_out.raw", schematic)
    assert before == pytest.approx(expected_before, rel=1e-12)
    assert after == pytest.approx(expected_after, rel=1e-12)
    assert after.all() and before.all()


@pytest.mark.parametrize("replaced", [{}, {"chopper_amp": FLAT / "chopper_amp.spice"}], ids=["schematic", "flat_top"])
def test_unclassed_block_device_fails_with_its_name(cells, tmp_path, replaced):
    devices = write_run(tmp_path, cells, replaced, extra="Xstray strayd strayg strays VSS sky130_fd_pr__nfet_01v8_lvt")
    noise = signature_noise(devices)
    noise["onoise.m.xdut.xstray.msky130_fd_pr__nfet_01v8_lvt"] = np.zeros_like(FREQUENCY)
    with pytest.raises(SimulationError, match=r"noise_out.raw: xdut.xstray \(nets strayd strayg strays vss of the "
                                              r"block\) is neither before nor after the demodulator"):
        noisebench.device_powers(noise, tmp_path / "noise_out.raw", devices)


@pytest.mark.parametrize("line, where", [
    ("mstray a b c d nmodel", "mstray (the bench's own level)"),
    ("xlone a b c d e f g h i j output_chopper", "xlone.xtg1n (cell output_chopper)"),
], ids=["bench_level", "cell"])
def test_unclassed_bench_device_fails_with_its_name(tmp_path, line, where):
    (tmp_path / "run.sp").write_text(SYNTHETIC_DECK.replace(".end\n", f"{line}\n.end\n"))
    stray = otabench.run_devices(tmp_path)[tuple(where.split()[0].split("."))]
    with pytest.raises(SimulationError, match=re.escape(f"{where} is neither before nor after the demodulator")):
        noisebench.side(stray)


# doubling R1 on the simulated block

# the input switch at typical, from the chopper_switch bench; it only shifts R1's share slightly
SWITCH_OHM = 320.0
R1_RISE_TOLERANCE = 0.10


def noise_run(design, folder):
    netlist.write_netlists(design, folder / "build", ROOT / "cells")
    cells = sorted((folder / "build" / "netlist").glob("*.spice"))
    corner = spec.load_spec().corner("typical")
    body = (ROOT / "benches" / "noise.sp").read_text().split("\n", 1)[1]
    ngspice.run(ngspice.header(corner, cells) + body[:body.rindex(".end")], folder / "run", figures_needed=False)
    return noisebench.figures(folder / "run", corner.temp, corner.vdd, noisebench.design_f_ck(design))


def referred(r1, r2, ota_power):
    """Input-referred power of R1, R2 and the OTA's white noise in the static loop, before chopping."""
    series = r1 + 1e3 + SWITCH_OHM
    return 2 * KT4 * series + 2 * KT4 * series**2 / r2 + ota_power * (1 + series / r2)**2


def test_doubled_r1_raises_the_noise_by_the_hand_calculation(tmp_path):
    length = tomllib.loads(DESIGN.read_text())["gain_resistors"]["r1"]["l"]
    before = noise_run(DESIGN, tmp_path / "before")
    after = noise_run(edited_design(tmp_path, "gain_resistors.r1", "l", f"{2 * length:g}"), tmp_path / "after")
    assert after["r1_kohm"] == pytest.approx(2 * before["r1_kohm"], rel=0.01)

    # the folded parts are divided by each run's alpha, and the post-demodulator part by the square of a
    # gain that falls with R1 + R_s + R_sw and rises with alpha
    ota_power = (tomllib.loads(DESIGN.read_text())["plan"]["simulated"]["ota_noise_nv_typical"] * 1e-9)**2
    r2 = before["r2_kohm"] * 1e3
    old, new = (run["r1_kohm"] * 1e3 for run in (before, after))
    post = (before["post_demodulator_nv"] * 1e-9)**2
    gain_ratio = (after["alpha"] / before["alpha"]) * (old + 1e3 + SWITCH_OHM) / (new + 1e3 + SWITCH_OHM)
    predicted = ((before["inband_noise_nv"] * 1e-9)**2
                 + referred(new, r2, ota_power) / after["alpha"] - referred(old, r2, ota_power) / before["alpha"]
                 + post / gain_ratio**2 - post)
    rise = after["inband_noise_nv"] - before["inband_noise_nv"]
    expected = math.sqrt(predicted) * 1e9 - before["inband_noise_nv"]
    assert expected > 5.0
    assert rise == pytest.approx(expected, rel=R1_RISE_TOLERANCE)
