"""The block benches' figures at typical against second simulations and the gain formula."""

import dataclasses
import math
from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest

from conftest import DESIGN, ROOT, bench_parameters, bench_timing
from titrello import block, blockbench, netlist, ngspice, otabench, plan, sizing, spec
from titrello.ngspice import read_raw

BENCHES = ROOT / "benches"
F_CK = 10e3
OFFSET_INPUT_V = 50e-6

# the formula leaves out the chopper's non-overlap and the OTA's settling beyond one pole, which
# move the gain by a few tenths of a percent, while a factor of 2 is 6 dB
GAIN_TOLERANCE_DB = 0.1
COARSE_GAIN_TOLERANCE_DB = 0.25

# a sine at the rise-time bandwidth of two real poles reads -3 dB within half a dB, while the same
# sine at twice or half that frequency reads -8 dB or -1 dB
SINE_TOLERANCE_DB = 0.5
SINE_AMPLITUDE_V = 2e-3
SINE_PRE_ROLL_S = 1.5e-3
SINE_PERIODS = 2

# a record that still holds the start's decay reads THD far off, while a settled one moves by
# hundredths of a dB
PRE_ROLL_AGREEMENT_DB = 0.5
PRE_ROLL_SCALE = 5


def typical():
    return spec.load_spec().corner("typical")


def body(name, replacements=(), parameters=None):
    text = plan.bench_body(BENCHES / f"{name}.sp", parameters or bench_parameters())
    for old, new in replacements:
        assert old in text, old
        text = text.replace(old, new)
    return text


def sine_deck(frequency):
    stop = SINE_PRE_ROLL_S + SINE_PERIODS / frequency
    return body("distortion", [(".param amplitude=3.25m", f".param amplitude={SINE_AMPLITUDE_V:g}"),
                               ("sin(0 {amplitude/2} 100)", f"sin(0 {{amplitude/2}} {frequency:.6g})"),
                               ("sin(0 {-amplitude/2} 100)", f"sin(0 {{-amplitude/2}} {frequency:.6g})"),
                               (".csparam stop = {start+pre_roll+10m}",
                                f".csparam stop = {{start+{stop:.6g}}}"), ("fourier 100 vd", "")])


def offset_deck():
    return body("offset", [("rsp cm inp 1k", f"vknown known cm dc {OFFSET_INPUT_V:g}\nrsp known inp 1k")])


@pytest.fixture(scope="module")
def runs(cells, tmp_path_factory):
    """Transfer, offset with a known input, OTA bench and the block's parts at typical, run side by side."""
    folder = tmp_path_factory.mktemp("block_checks")
    corner = typical()
    header = ngspice.header(corner, cells.values())
    design = netlist.load_design(DESIGN)

    def transfer():
        ngspice.run(header + body("transfer"), folder / "transfer", figures_needed=False)
        blockbench.bound_nodes(folder / "transfer", corner.vdd)
        return blockbench.transfer(folder / "transfer", corner.vdd)

    def offset():
        ngspice.run(header + offset_deck(), folder / "offset", figures_needed=False)
        blockbench.bound_nodes(folder / "offset", corner.vdd)
        return blockbench.offset(folder / "offset", corner.vdd, 100.0)

    def ota():
        printed = ngspice.run(header + sizing.bench_body(), folder / "ota")
        figures = {name: values[-1] for name, values in printed.items()}
        return {**figures, **otabench.figures(folder / "ota", corner.vdd)}

    with ThreadPoolExecutor(max_workers=3) as pool:
        jobs = {name: pool.submit(job) for name, job in (("transfer", transfer), ("offset", offset), ("ota", ota))}
        results = {name: job.result() for name, job in jobs.items()}
    results["parts"] = block.corner_parts(corner, design, list(cells.values()), results["ota"], F_CK, folder / "parts")
    results["design"] = design
    results["folder"] = folder
    results["header"] = header
    return results


def formula_gain_db(runs):
    r2 = runs["design"]["gain_resistors"]["r2"]
    return 20 * math.log10(block.corner_gain(runs["parts"], r2["segments"], r2["l"]))


def test_gain_against_the_closed_loop_formula(runs):
    assert runs["transfer"]["gain_db"] == pytest.approx(formula_gain_db(runs), abs=GAIN_TOLERANCE_DB)


def test_gain_against_the_formula_within_a_factor_that_a_wrong_term_would_break(runs):
    # half the gain, a lost alpha (0.38 dB) or a lost series term (0.28 dB) moves the formula past this
    assert runs["transfer"]["gain_db"] == pytest.approx(formula_gain_db(runs), abs=COARSE_GAIN_TOLERANCE_DB)
    assert runs["transfer"]["gain_db"] > 0


def test_supply_current_against_the_ota_bench(runs):
    # the clock and the choppers' gates add tens of nA to the OTA and the bias
    assert runs["transfer"]["supply_current_ua"] == pytest.approx(runs["ota"]["supply_current_ua"], abs=0.3)


def test_offset_of_a_known_input(runs):
    gain = 10 ** (runs["transfer"]["gain_db"] / 20)
    assert runs["offset"]["input_offset_uv"] == pytest.approx(OFFSET_INPUT_V * 1e6 * gain / 100, abs=1.0)


def test_rise_time_bandwidth_against_a_sine(runs):
    frequency = runs["transfer"]["bandwidth_hz"]
    folder = runs["folder"] / "sine"
    ngspice.run(runs["header"] + sine_deck(frequency), folder, figures_needed=False)
    time, run = blockbench.read_run(folder, "distortion", ("v(sp)", "v(sn)", "v(outp)", "v(outn)"), typical().vdd)
    start = time[-1] - SINE_PERIODS / frequency
    inside = time >= start
    output = (run["v(outp)"] - run["v(outn)"])[inside]
    amplitude = abs(2 / (time[-1] - start) * np.trapezoid(output * np.exp(-2j * math.pi * frequency * time[inside]),
                                                           time[inside]))
    dc_gain = 10 ** (runs["transfer"]["gain_db"] / 20)
    level = 20 * math.log10(amplitude / (SINE_AMPLITUDE_V * dc_gain))
    assert level == pytest.approx(-3.01, abs=SINE_TOLERANCE_DB)


def test_sine_deck_keeps_the_bench_circuit():
    deck = sine_deck(700.0)
    for line in body("distortion").splitlines():
        if line.startswith(("bhold", "option", "xdut", "vdd ", "viref", "iref", "tran", "linearize")):
            assert line in deck


# pre-roll against one five times longer

@pytest.fixture(scope="module")
def pre_rolls(cells, tmp_path_factory):
    """The distortion bench at slow_cold with the bench's pre-roll and with one PRE_ROLL_SCALE times longer."""
    folder = tmp_path_factory.mktemp("pre_roll")
    corner = spec.load_spec().corner("slow_cold")
    header = ngspice.header(corner, cells.values())
    timing = bench_timing()

    def one(scale):
        run_folder = folder / f"times_{scale}"
        parameters = bench_parameters(dataclasses.replace(timing, pre_roll=timing.pre_roll * scale))
        ngspice.run(header + body("distortion", parameters=parameters), run_folder, figures_needed=False,
                    timeout_s=1800)
        blockbench.bound_nodes(run_folder, corner.vdd)
        return blockbench.distortion(run_folder, corner.vdd)

    with ThreadPoolExecutor(max_workers=2) as pool:
        return dict(zip((1, PRE_ROLL_SCALE), pool.map(one, (1, PRE_ROLL_SCALE))))


def test_thd_at_slow_cold_against_a_pre_roll_five_times_longer(pre_rolls):
    bench, longer = pre_rolls[1]["thd_db"], pre_rolls[PRE_ROLL_SCALE]["thd_db"]
    print(f"THD at slow_cold: {bench:.2f} dB with the bench's pre-roll, {longer:.2f} dB with one "
          f"{PRE_ROLL_SCALE} times longer")
    assert bench == pytest.approx(longer, abs=PRE_ROLL_AGREEMENT_DB)


def test_transfer_holds_its_outputs_at_the_first_input_level(runs):
    timing = bench_timing()
    time, run = blockbench.read_run(runs["folder"] / "transfer", "transfer", ("v(outp)", "v(outn)"), typical().vdd)
    held = time < timing.hold
    output = (run["v(outp)"] - run["v(outn)"])[held & (time > timing.hold / 2)]
    # 100 times -2 mV
    assert output == pytest.approx(-0.2, abs=2e-3)
