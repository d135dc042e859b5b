"""The OTA bench's phase margins against step overshoot, and its loop gain against an open-loop run."""

import math
from pathlib import Path

import numpy as np
import pytest

from conftest import CASES, ROOT
from titrello import ngspice, otabench, spec
from titrello.ngspice import SimulationError, read_raw

BENCH = ROOT / "benches" / "ota.sp"
STEP = CASES / "ota_step.sp"
OPEN_LOOP = CASES / "ota_open_loop.sp"

CM_STEP_S = 1e-6
DM_STEP_S = 21e-6
STEP_END_S = 81e-6

# the peak is read against the level 1.5 to 2.5 unity-gain periods after the step, where the ringing has
# died out but the trim path's slow tail has hardly moved, because the final value would count that tail
SETTLE_PERIODS = (1.5, 2.5)

# measured and predicted overshoot must agree within 5 points, because the relation is exact only for an
# integrator and one pole and the further poles and the trim path move it by a point or two, while half the
# margin adds 20 points or more and an inverted loop has no finite overshoot
OVERSHOOT_TOLERANCE = 5.0

# the hand factor is resistive and leaves out the pole that the OTA's gate capacitance makes with the network
# (near 1 MHz), which moves the crossing by a few percent, so T must match A times beta within 2 % at 100 Hz
# and 10 % in unity-gain frequency, while an error of 2 in T moves them by 50 % and 40 % or more
LOW_FREQUENCY_HZ = 100.0
LOW_FREQUENCY_TOLERANCE = 0.02
UNITY_TOLERANCE = 0.10


def typical():
    return spec.load_spec().corner("typical")


def run_case(deck, cells, folder):
    body = Path(deck).read_text().split("\n", 1)[1].replace("\n.end\n", "\n")
    return ngspice.run(ngspice.header(typical(), cells.values()) + body, folder)


def circuit(text):
    """Lines of a deck outside its title and control block, keyed by element name, continuations joined."""
    lines = []
    inside = False
    for line in text.lower().splitlines()[1:]:
        words = line.split()
        if line.startswith(".control"):
            inside = True
        elif line.startswith(".endc"):
            inside = False
        elif inside or not words or words[0].startswith("*") or words == [".end"]:
            continue
        elif words[0] == "+" and lines:
            lines[-1] += words[1:]
        elif words[0].startswith("+") and lines:
            lines[-1] += [words[0][1:], *words[1:]]
        else:
            lines.append(words)
    return {words[0]: " ".join(words) for words in lines}


def overshoot_from_margin(margin_deg):
    """Step overshoot in percent of a closed loop around an integrator and one pole with this margin."""
    if margin_deg <= 0:
        return math.inf
    if margin_deg >= 90:
        return 0.0
    phase = math.radians(margin_deg)
    damping = math.sin(phase) / (2 * math.sqrt(math.cos(phase)))
    if damping >= 1:
        return 0.0
    return 100 * math.exp(-math.pi * damping / math.sqrt(1 - damping**2))


def overshoot_percent(time, value, step_s, settle_s):
    """Peak between the step and settle_s[0] over the mean level across settle_s, in percent of the step."""
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    if time.size < 2 or time[0] > step_s or time[-1] < settle_s[1]:
        raise SimulationError(f"the record does not span {step_s:g} to {settle_s[1]:g} s")
    settling = (time >= settle_s[0]) & (time <= settle_s[1])
    rising = (time >= step_s) & (time < settle_s[0])
    if settling.sum() < 3 or rising.sum() < 3:
        raise SimulationError("too few points to resolve the step")
    start = float(np.interp(step_s, time, value))
    level = float(np.mean(value[settling]))
    if abs(level - start) <= 1e-9 * max(abs(start), 1.0):
        raise SimulationError("the record does not step")
    response = (value[rising] - start) / (level - start)
    return max(0.0, 100 * (float(np.max(response)) - 1))


def step_responses(folder):
    """Time, differential and common-mode outputs of the step run."""
    run = read_raw(Path(folder) / "step.raw")
    outp, outn = run["v(ota_outp)"], run["v(ota_outn)"]
    return run["time"], outp - outn, (outp + outn) / 2


def settle_window(step_s, unity_khz):
    period = 1 / (unity_khz * 1e3)
    return step_s + SETTLE_PERIODS[0] * period, step_s + SETTLE_PERIODS[1] * period


@pytest.fixture(scope="module")
def bench(cells, tmp_path_factory):
    folder = tmp_path_factory.mktemp("ota_bench")
    run_case(BENCH, cells, folder)
    return folder, otabench.figures(folder, typical().vdd)


# phase margin against step overshoot

@pytest.mark.parametrize("margin, expected", [(45, 23.3), (60, 8.8), (76, 0.0), (90, 0.0)])
def test_overshoot_from_margin_by_hand(margin, expected):
    assert overshoot_from_margin(margin) == pytest.approx(expected, abs=0.05)


def test_negative_margin_is_unstable():
    assert overshoot_from_margin(-101) == math.inf


def second_order(time, damping, natural_hz):
    omega = 2 * math.pi * natural_hz
    if damping == 1:
        return 1 - (1 + omega * time) * np.exp(-omega * time)
    damped = omega * math.sqrt(1 - damping**2)
    return 1 - np.exp(-damping * omega * time) * (np.cos(damped * time)
                                                  + damping / math.sqrt(1 - damping**2) * np.sin(damped * time))


def test_overshoot_of_a_second_order_step_with_a_slow_tail():
    # 60 degrees of margin, crossing at 500 kHz, and 3 % of the step arriving with a 50 us time constant
    damping = math.sin(math.radians(60)) / (2 * math.sqrt(math.cos(math.radians(60))))
    natural_hz = 500e3 / math.sqrt(math.sqrt(1 + 4 * damping**4) - 2 * damping**2)
    time = np.arange(0, 20e-6, 5e-9)
    after = np.clip(time - 1e-6, 0, None)
    value = 0.6 + 8e-3 * (0.97 * second_order(after, damping, natural_hz) + 0.03 * (1 - np.exp(-after / 50e-6)))
    measured = overshoot_percent(time, value, 1e-6, settle_window(1e-6, 500.0))
    assert measured == pytest.approx(overshoot_from_margin(60), abs=0.3)


def test_critically_damped_step_has_no_overshoot():
    time = np.arange(0, 20e-6, 5e-9)
    value = 0.6 - 10e-3 * second_order(np.clip(time - 1e-6, 0, None), 1.0, 300e3)
    assert overshoot_percent(time, value, 1e-6, settle_window(1e-6, 150.0)) == 0.0


@pytest.mark.parametrize("time, value", [([], []), ([0.0, 1e-6], [0.6, 0.6])])
def test_empty_or_short_record_fails(time, value):
    with pytest.raises(SimulationError, match="does not span"):
        overshoot_percent(time, value, 1e-6, (4e-6, 6e-6))


def test_flat_record_fails():
    time = np.arange(0, 10e-6, 10e-9)
    with pytest.raises(SimulationError, match="does not step"):
        overshoot_percent(time, np.full_like(time, 0.6), 1e-6, (4e-6, 6e-6))


def test_missing_step_record_fails(tmp_path):
    with pytest.raises(SimulationError, match="step.raw: can't be read"):
        step_responses(tmp_path)


def test_margins_against_step_overshoot(bench, cells, tmp_path):
    _, figures = bench
    run_case(STEP, cells, tmp_path / "step")
    time, differential, common = step_responses(tmp_path / "step")

    for name, response, step_s, next_s in (("cmfb", common, CM_STEP_S, DM_STEP_S),
                                           ("loop", differential, DM_STEP_S, STEP_END_S)):
        margin = figures[f"{name}_phase_margin_deg"]
        window = settle_window(step_s, figures[f"{name}_unity_khz"])
        assert window[1] < next_s, f"{name}: the loop is too slow for the step run"
        measured = overshoot_percent(time, response, step_s, window)
        assert measured == pytest.approx(overshoot_from_margin(margin), abs=OVERSHOOT_TOLERANCE), name

        # the same check must reject half the margin and the inverted loop
        assert measured != pytest.approx(overshoot_from_margin(margin / 2), abs=OVERSHOOT_TOLERANCE), name
        assert measured != pytest.approx(overshoot_from_margin(margin - 180), abs=OVERSHOOT_TOLERANCE), name


# loop gain against the open-loop gain times the feedback factor

def test_loop_gain_against_open_loop_gain(bench, cells, tmp_path):
    folder, _ = bench
    runs = [read_raw(folder / f"loop_dm_{name}.raw") for name in ("v", "i")]
    frequency = np.real(runs[0]["frequency"])
    loop = otabench.return_ratio(*[((run["v(fbp)"] - run["v(fbn)"]) / 2, (run["i(vdp)"] - run["i(vdn)"]) / 2)
                                   for run in runs])

    resistances = {name: values[0] for name, values in run_case(OPEN_LOOP, cells, tmp_path / "open").items()}
    # the 1 kohm source resistor confirms the sign and path of the current
    assert resistances["source_ohm"] == pytest.approx(1e3, rel=1e-3)
    network = resistances["r1_ohm"] + resistances["source_ohm"] + resistances["switch_ohm"]
    feedback = network / (network + resistances["r2_ohm"])

    run = read_raw(tmp_path / "open" / "open.raw")
    assert np.real(run["frequency"]) == pytest.approx(frequency)
    gain = (run["v(ota_outp)"] - run["v(ota_outn)"]) / (run["v(gatep)"] - run["v(gaten)"])
    hand = gain * feedback

    low = int(np.argmin(np.abs(np.log(frequency / LOW_FREQUENCY_HZ))))
    assert frequency[low] == pytest.approx(LOW_FREQUENCY_HZ, rel=1e-6)
    assert abs(loop[low] / hand[low] - 1) <= LOW_FREQUENCY_TOLERANCE
    unity, _ = otabench.phase_margin(frequency, loop)
    assert otabench.phase_margin(frequency, hand)[0] == pytest.approx(unity, rel=UNITY_TOLERANCE)


def test_case_decks_hold_the_bench_loop():
    reference = circuit(BENCH.read_text())
    for deck in (STEP, OPEN_LOOP):
        lines = circuit(deck.read_text())
        changed = {name for name, line in reference.items() if lines.get(name) != line}
        assert changed == {"vinp", "vinn", "xota"}, deck.name


def test_circuit_joins_continuations_and_skips_control():
    text = "title\n* note\nr1 a b 1k\n.nodeset v(a)=1\n+ v(b)=2\n.control\nop\n.endc\n.end\n"
    assert circuit(text) == {"r1": "r1 a b 1k", ".nodeset": ".nodeset v(a)=1 v(b)=2"}
