import dataclasses
import json
import math
import re
import tomllib
from pathlib import Path

import pytest

from conftest import CASES, DESIGN, ROOT, edited_design
from titrello import cli, devices, netlist, sizing, spec, theory

ROWS = spec.own_rows(ROOT / "signoff" / "chopper_amp.toml", prefix="ota_")
F_CK = 10e3
SIGNAL = 0.3
COMMON_MODE = (0.1, 0.25)

# figures of a candidate that meets every constraint with room, at three corners
PASSING = {
    "loop_phase_margin_deg": 79.0, "cmfb_phase_margin_deg": 65.0, "closed_loop_bandwidth_khz": 190.0,
    "open_loop_gain_db": 100.0, "output_swing_v": 0.8, "supply_current_ua": 33.0, "input_noise_nv": 22.0,
    "flicker_corner_khz": 1.8, "input_offset_mv": 0.0, "output_cm_error_mv": 5.0, "noise_gain": 96.7,
    "pair_headroom": 0.2, "steer_headroom": 0.1, "sink_headroom": 0.05, "trim_share": 0.5,
}
CORNERS = ("typical", "slow_cold", "fast_hot")


def corners(**changes):
    """The passing figures at every corner, with changes at slow_cold."""
    per_corner = {name: dict(PASSING) for name in CORNERS}
    per_corner["slow_cold"].update(changes)
    return per_corner


def found(per_corner, offset=0.5):
    return {check.name: check for check in sizing.checks(per_corner, offset, ROWS, F_CK, SIGNAL, COMMON_MODE)}


def test_passing_candidate_meets_every_check():
    checks = found(corners())
    assert all(check.met for check in checks.values())
    assert {"ota_loop_phase_margin", "ota_offset", "alpha_spread_db", "output_cm_error_mv",
            "pair_headroom_at_0.1v", "tail_headroom_at_0.25v", "sink_headroom", "trim_share_min",
            "trim_share_max"} <= set(checks)


@pytest.mark.parametrize("row, figure, inside, outside", [
    ("ota_loop_phase_margin", "loop_phase_margin_deg", 60.01, 59.99),
    ("ota_cmfb_phase_margin", "cmfb_phase_margin_deg", 60.01, 59.99),
    ("ota_bandwidth", "closed_loop_bandwidth_khz", 100.01, 99.99),
    ("ota_open_loop_gain", "open_loop_gain_db", 80.01, 79.99),
    ("ota_output_swing", "output_swing_v", 0.5501, 0.5499),
    ("ota_supply_current", "supply_current_ua", 39.99, 40.01),
    ("ota_input_noise", "input_noise_nv", 39.99, 40.01),
    ("ota_flicker_corner", "flicker_corner_khz", 2.499, 2.501),
    ("output_cm_error_mv", "output_cm_error_mv", -49.9, -50.1),
    ("sink_headroom", "sink_headroom", 0.0001, -0.0001),
    ("trim_share_min", "trim_share", 0.3001, 0.2999),
    ("trim_share_max", "trim_share", 0.6999, 0.7001),
    # headrooms simulated at 0.2 V, moved to 0.1 V for the pair and to 0.25 V for the tail
    ("pair_headroom_at_0.1v", "pair_headroom", 0.1001, 0.0999),
    ("tail_headroom_at_0.25v", "steer_headroom", 0.0501, 0.0499),
])
def test_candidate_just_past_a_limit_fails_and_just_inside_passes(row, figure, inside, outside):
    # a swing requirement above 0.55 V would move the bound, so keep the offset small for that row
    offset = 0.05 if row == "ota_output_swing" else 0.5
    # the cases stand at the row's own limit, which the guard moves inward
    shift = sizing.GUARDS.get(row, 0.0) * (1 if inside > outside else -1)
    inside, outside = inside + shift, outside + shift
    assert found(corners(**{figure: inside}), offset)[row].met
    assert not found(corners(**{figure: outside}), offset)[row].met


def test_offset_estimate_is_held_under_the_row_by_the_guard():
    limit = 0.7 - sizing.GUARDS["ota_offset"]
    assert limit == pytest.approx(0.595)
    assert found(corners(), limit - 1e-4)["ota_offset"].met
    assert not found(corners(), limit + 1e-4)["ota_offset"].met


# guards

@pytest.mark.parametrize("row, figure, guard, inside, outside", [
    ("ota_cmfb_phase_margin", "cmfb_phase_margin_deg", 2.0, 62.01, 61.99),
    ("ota_supply_current", "supply_current_ua", 3.0, 36.99, 37.01),
])
def test_candidate_just_inside_a_guarded_limit_is_feasible_and_just_past_it_is_not(monkeypatch, row, figure, guard,
                                                                                   inside, outside):
    monkeypatch.setitem(sizing.GUARDS, row, guard)
    assert all(check.met for check in found(corners(**{figure: inside})).values())
    checks = found(corners(**{figure: outside}))
    assert not checks[row].met
    assert [check.name for check in checks.values() if not check.met] == [row]


def test_guards_move_the_rows_inward():
    assert {row.name for row in ROWS} == set(sizing.GUARDS)
    assert all(value >= 0.0 for value in sizing.GUARDS.values())
    checks = found(corners(cmfb_phase_margin_deg=70.0, supply_current_ua=30.0))
    assert checks["ota_cmfb_phase_margin"].limit == 60.0 + sizing.GUARDS["ota_cmfb_phase_margin"]
    assert checks["ota_supply_current"].limit == 40.0 - sizing.GUARDS["ota_supply_current"]


def test_guard_moves_the_swing_requirement_too(monkeypatch):
    monkeypatch.setitem(sizing.GUARDS, "ota_output_swing", 0.1)
    checks = found(corners(), 0.05)
    assert checks["ota_output_swing"].limit == pytest.approx(0.65)


def test_row_without_a_guard_fails(monkeypatch):
    monkeypatch.delitem(sizing.GUARDS, "ota_bandwidth")
    with pytest.raises(sizing.SizingError, match="ota_bandwidth has no guard"):
        found(corners())


def test_guard_of_a_row_that_the_configuration_lacks_fails(monkeypatch):
    monkeypatch.setitem(sizing.GUARDS, "ota_slew_rate", 0.0)
    with pytest.raises(sizing.SizingError, match="ota_slew_rate"):
        found(corners())


# offset estimate

def estimate_point(monkeypatch):
    """A candidate's devices and gm ratios, with mismatch coefficients of 5 (PMOS) and 6 (NMOS) mV um."""
    coefficients = {"pfet_01v8_lvt": 5.0, "nfet_01v8_lvt": 6.0}
    monkeypatch.setattr(devices, "mismatch_coefficient", lambda device, cache=None: coefficients[device])
    sized = {"ota": {"pair": {"w": 25.0, "l": 1.0}, "sink": {"w": 36.0, "l": 4.0}, "load": {"w": 16.0, "l": 4.0}}}
    per_corner = corners()
    per_corner["typical"].update(gm_pair=100e-6, gm_sink=60e-6, gm_load=40e-6)
    return per_corner, sized


# pair 5/5 = 1, sinks 6/12 x 0.6 = 0.3, loads 5/8 x 0.4 = 0.25 mV, summed in power and raised by 16 %
HAND_OFFSET_MV = math.sqrt(1.0 + 0.09 + 0.0625) * 1.16


def test_offset_estimate_is_raised_by_hand(monkeypatch):
    per_corner, sized = estimate_point(monkeypatch)
    assert sizing.OFFSET_ESTIMATE_LOW_BY == 1.16
    assert sizing.offset_estimate(per_corner, sized) == pytest.approx(HAND_OFFSET_MV, rel=1e-12)
    assert HAND_OFFSET_MV == pytest.approx(1.24531, abs=1e-5)


def test_required_swing_takes_the_raised_estimate(monkeypatch):
    per_corner, sized = estimate_point(monkeypatch)
    sigma = sizing.offset_estimate(per_corner, sized)
    swing = max(sizing.required_swing(figures, F_CK, SIGNAL, sigma) for figures in per_corner.values())
    unraised = max(sizing.required_swing(figures, F_CK, SIGNAL, sigma / 1.16) for figures in per_corner.values())
    assert swing == pytest.approx(unraised + 3 * (HAND_OFFSET_MV - HAND_OFFSET_MV / 1.16) * 1e-3 * 96.7)
    checks = found(per_corner, sigma)
    assert checks["ota_output_swing"].limit == pytest.approx(swing)
    assert checks["ota_offset"].value == sigma


def test_alpha_spread_just_past_its_bound_fails():
    # single-pole alpha at 100 kHz and at the bandwidth that puts the spread at 0.15 dB
    low = theory.alpha_single_pole(F_CK, 100e3)
    target = low * 10**(0.15 / 20)
    high_bandwidth = 100e3
    while theory.alpha_single_pole(F_CK, high_bandwidth) < target:
        high_bandwidth *= 1.0001
    inside, outside = corners(), corners()
    for name in CORNERS:
        inside[name]["closed_loop_bandwidth_khz"] = outside[name]["closed_loop_bandwidth_khz"] = 100.0
    inside["typical"]["closed_loop_bandwidth_khz"] = high_bandwidth / 1e3 / 1.001
    outside["typical"]["closed_loop_bandwidth_khz"] = high_bandwidth / 1e3 * 1.01
    assert found(inside)["alpha_spread_db"].met
    assert not found(outside)["alpha_spread_db"].met


@pytest.mark.parametrize("sense, first, second, expected", [
    ("min", 61.0, 75.0, "slow_cold"), ("min", 75.0, 61.0, "fast_hot"),
    ("max", 38.0, 31.0, "slow_cold"), ("max", 31.0, 38.0, "fast_hot"),
])
def test_worst_corner_is_found_in_either_order(sense, first, second, expected):
    per_corner = corners()
    per_corner["slow_cold"]["x"] = first
    per_corner["fast_hot"]["x"] = second
    per_corner["typical"]["x"] = (first + second) / 2
    assert sizing.worst(per_corner, "x", sense)[0] == expected


@pytest.mark.parametrize("value", [math.nan, math.inf, None])
def test_non_finite_figure_fails(value):
    with pytest.raises(sizing.SizingError, match="loop_phase_margin_deg at slow_cold"):
        sizing.checks(corners(loop_phase_margin_deg=value), 0.5, ROWS, F_CK, SIGNAL, COMMON_MODE)


def test_common_mode_range_without_the_bench_point_fails():
    with pytest.raises(sizing.SizingError, match="0.25 to 0.3 V"):
        sizing.checks(corners(), 0.5, ROWS, F_CK, SIGNAL, (0.25, 0.3))


def test_missing_figure_fails():
    per_corner = corners()
    del per_corner["fast_hot"]["input_noise_nv"]
    with pytest.raises(KeyError):
        sizing.checks(per_corner, 0.5, ROWS, F_CK, SIGNAL, COMMON_MODE)


def test_cost_ranks_a_feasible_candidate_first():
    feasible = corners()
    infeasible = corners(cmfb_phase_margin_deg=59.0, supply_current_ua=20.0)
    assert sizing.cost_of(feasible, found(feasible).values()) < sizing.cost_of(
        infeasible, found(infeasible).values())


def test_required_swing_by_hand():
    # 0.3 V over alpha 0.9573 plus 3 x 0.7 mV x 108
    assert theory.required_output_swing(0.3, 0.9573, 108.0, 0.7e-3) == pytest.approx(0.3 / 0.9573 + 0.2268)
    assert theory.required_output_swing(0.3, 0.9573, 108.0, 0.7e-3) == pytest.approx(0.5402, abs=1e-4)
    with pytest.raises(theory.TheoryError):
        theory.required_output_swing(0.3, 0.0, 108.0, 0.7e-3)


def test_entries_are_finger_matched_and_pass_the_netlist_checks():
    values = {variable.name: (variable.low + variable.high) / 2 for variable in sizing.VARIABLES}
    values.update(pair_current_ua=8, stage2_current_ua=3)
    sized = sizing.entries(values)
    assert sized["ota"]["sink"]["nf"] == 10
    assert sized["ota"]["sink"]["w"] / sized["ota"]["sink"]["nf"] == pytest.approx(sized["bias"]["sinkdiode"]["w"])
    assert sized["ota"]["steer"]["nf"] == 12
    design = netlist.load_design(DESIGN)
    design["ota"] = {"pair_bulk": "vdd", **sized["ota"]}
    design["bias"] = sized["bias"]
    netlist.check_design(design, "candidate")


def test_rendered_design_keeps_the_switches_and_names_its_generator():
    text = DESIGN.read_text()
    values = {variable.name: variable.low for variable in sizing.VARIABLES}
    rendered = sizing.render_design(text, sizing.entries(values), {"ota_offset_sigma_mv": 0.5},
                                    "titrello size --seed 3 --evaluations 10 --population 5")
    assert rendered.splitlines()[0] == "# generated by titrello size --seed 3 --evaluations 10 --population 5"
    for section in ("[input_chopper.sw1]", "[output_chopper.tg4.p]", "[plan]", "[clock]"):
        assert rendered.count(section) == 1
    assert rendered.count("[ota.pair]") == 1 and rendered.count("[plan.simulated]") == 1
    again = sizing.render_design(rendered, sizing.entries(values), {"ota_offset_sigma_mv": 0.5},
                                 "titrello size --seed 3 --evaluations 10 --population 5")
    assert again == rendered


def test_rendered_design_replaces_the_block_and_the_plan_filter():
    import tomllib

    text = DESIGN.read_text()
    design = tomllib.loads(text)
    values = {variable.name: variable.low for variable in sizing.VARIABLES}
    block = {"gain_resistors": {**design["gain_resistors"], "r2": {**design["gain_resistors"]["r2"], "l": 77.7}},
             "output_filter": design["output_filter"], "filter": [(8.1e6, 13e-12), (8.1e6, 6e-12)]}
    rendered = sizing.render_design(text, sizing.entries(values), {"ota_offset_sigma_mv": 0.5}, "titrello size", block)
    parsed = tomllib.loads(rendered)
    assert parsed["gain_resistors"]["r2"]["l"] == 77.7
    assert parsed["plan"]["filter"] == [{"r_ohm": 8.1e6, "c_f": 13e-12}, {"r_ohm": 8.1e6, "c_f": 6e-12}]
    assert rendered.count("[gain_resistors.r2]") == 1 and rendered.count("[[plan.filter]]") == 2
    assert parsed["clock_phases"] == design["clock_phases"]

    # the comment above the window tables follows them and is not lost with the filter
    assert "# folding-node voltage, source-gate voltage of the input pair and tail headroom\n[plan.window.typical]" \
        in rendered
    assert sizing.render_design(rendered, sizing.entries(values), {"ota_offset_sigma_mv": 0.5}, "titrello size",
                                block) == rendered


@pytest.mark.parametrize("arguments, words", [
    (["--evaluations", "7", "--population", "5"], "multiple of a population"),
    (["--evaluations", "4", "--population", "4"], "at least 5"),
])
def test_bad_counts_stop_with_a_message_and_leave_the_design(tmp_path, capsys, arguments, words):
    design = tmp_path / "design.toml"
    design.write_text(DESIGN.read_text())
    assert cli.main(["size", "--design", str(design), "--work", str(tmp_path / "work"), *arguments]) == 2
    assert words in capsys.readouterr().err
    assert design.read_text() == DESIGN.read_text()


def test_garbled_design_stops_with_its_name(tmp_path, capsys):
    assert cli.main(["size", "--design", str(CASES / "garbled_design.toml"), "--work", str(tmp_path)]) == 2
    assert "garbled_design.toml" in capsys.readouterr().err


def test_limits_with_an_unknown_corner_stop(tmp_path, capsys):
    limits = tmp_path / "limits.toml"
    limits.write_text(spec.LIMITS.read_text().replace('process = "ss"', 'process = "nokit"'))
    design = tmp_path / "design.toml"
    design.write_text(DESIGN.read_text())
    assert cli.main(["size", "--design", str(design), "--spec", str(limits), "--work", str(tmp_path / "w")]) == 2
    assert "nokit" in capsys.readouterr().err
    assert design.read_text() == DESIGN.read_text()


@pytest.fixture
def quick_block(monkeypatch):
    """The block stage cut to the OTA bench at each corner, so that a short search ends in a minute."""
    from titrello import block

    def stage(design, specification, ota_body, offset_sigma_mv, f_ck, pool, workdir, out):
        netlists = block.write_cells(design, Path(workdir) / "netlist")
        figures = block.ota_figures(specification, netlists, ota_body, pool, Path(workdir))
        choice = block.FilterChoice(12, 10, 8, {corner.name: 500.0 for corner in specification.corners},
                                    {corner.name: 30.0 for corner in specification.corners}, 1.0,
                                    ((1e7, 1.4e-11), (1e7, 5e-12)))
        return design, figures, choice, {"thd_db": -70.0}

    monkeypatch.setattr(block, "size", stage)


def test_same_seed_and_count_give_the_same_file(tmp_path, quick_block):
    designs = []
    for run in ("first", "second"):
        design = tmp_path / f"{run}.toml"
        design.write_text(DESIGN.read_text())
        assert cli.main(["size", "--design", str(design), "--evaluations", "5", "--population", "5",
                         "--workers", "4", "--work", str(tmp_path / run)]) == 0
        designs.append(design.read_bytes())
    assert designs[0] == designs[1]
    text = designs[0].decode()
    assert text.startswith("# generated by titrello size --seed 1 --evaluations 5 --population 5\n")
    written = netlist.check_design(netlist.load_design(tmp_path / "first.toml"), "first")
    assert written["input_chopper"] == netlist.check_design(netlist.load_design(DESIGN), "committed")["input_chopper"]


def test_crossings_pair_slow_devices_with_low_passives_and_fast_with_high():
    corners = {corner.name: corner for corner in sizing.crossing_corners(spec.load_spec())}
    assert set(corners) == {"typical", "slow_cold", "fast_hot", "ss_low_passives", "ff_high_passives"}
    slow, fast = corners["ss_low_passives"], corners["ff_high_passives"]
    assert (slow.process, slow.res, slow.cap, slow.vdd, slow.temp) == ("ss", "low", "low", 1.08, -40)
    assert (fast.process, fast.res, fast.cap, fast.vdd, fast.temp) == ("ff", "high", "high", 1.32, 125)


@pytest.mark.parametrize("message, failure", [
    ("run.sp: Error: 2.07331e+218, 2 out of range for ^", True),
    ("run.sp: doAnalyses: TRAN:  Timestep too small", True),
    ("run.sp: ngspice is not on PATH", False),
    ("run.sp: could not find a valid modelname", False),
    ("run.sp: no result within 600 s", False),
])
def test_only_numerical_failures_make_a_candidate_infeasible(message, failure):
    assert sizing.candidate_failure(message) is failure


def test_run_that_errors_stops_the_search_and_names_it(tmp_path, capsys, monkeypatch):
    deck = tmp_path / "bad.sp"
    deck.write_text("bad bench\nxbad a b nokit_subcircuit\n.control\nop\n.endc\n.end\n")
    monkeypatch.setattr(sizing, "signoff_bench", lambda config: sizing.Bench("ota", deck, "true", {}, {}))
    design = tmp_path / "design.toml"
    design.write_text(DESIGN.read_text())
    assert cli.main(["size", "--design", str(design), "--evaluations", "5", "--population", "5",
                     "--workers", "2", "--work", str(tmp_path / "work")]) == 2
    assert "run.sp" in capsys.readouterr().err
    assert design.read_text() == DESIGN.read_text()


def test_crossings_with_a_design_without_its_clock_stop_with_its_name(tmp_path, capsys):
    design = edited_design(tmp_path, "clock", "f_ck_hz")
    assert cli.main(["crossings", "--design", str(design), "--work", str(tmp_path / "work")]) == 2
    assert "design.toml: clock.f_ck_hz" in capsys.readouterr().err


# one bench with signoff

# run.sp, header.spice and cells.spice of the slow_cold run of signoff sim signoff/chopper_amp.toml ota
# --samples 0 on the design and bench that tests/cases/ota_bench holds, with no layout given for ota and
# bias, which the sizer takes as schematics, and the drawn cells from signoff extract; run.sp names the
# other two by the run folder's path
SIGNOFF_RUN = ROOT / "tests" / "fixtures" / "ota_bench"
BENCH_CASE = CASES / "ota_bench"
# lines that signoff adds and no figure of a corner run depends on: its mismatch seed, which the corner
# runs leave unused with MC_MM_SWITCH at 0, and its spare parameters, which no deck of the project reads
SIGNOFF_ONLY = re.compile(r"^\.option seed=\d+$|^\.param signoff_spare0=0( signoff_spare\d+=0)*$")


def logical(text, includes):
    """The lines as ngspice reads them, without the title: comments and blank lines dropped, continuations
    joined, numbers by value, a .param line that repeats an earlier one dropped (signoff sets the header's
    again after the control block), each file of includes read in place of its .include, and the
    subcircuits apart, by name."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        included = line.split(None, 1)[1] if line.lower().startswith(".include ") else None
        if included in includes or (included and Path(included).name in includes):
            path = includes.get(included) or includes[Path(included).name]
            lines += [part.strip() for part in Path(path).read_text().splitlines()]
        else:
            lines.append(line)
    joined = []
    for line in lines:
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)

    def by_value(word):
        try:
            return repr(float(word))
        except ValueError:
            return word

    flat, subcircuits, current = [], {}, None
    for line in joined:
        line = " ".join(by_value(word) for word in line.split())
        if line.lower().startswith(".subckt "):
            current = line.split()[1].lower()
            subcircuits[current] = []
        if current:
            subcircuits[current].append(line)
            if line.lower().startswith(".ends"):
                current = None
        elif line not in flat or not line.startswith(".param "):
            flat.append(line)
    return [line for line in flat if not SIGNOFF_ONLY.match(line)], subcircuits


def case_bench():
    return dataclasses.replace(sizing.signoff_bench(), deck=BENCH_CASE / "ota.sp")


def case_netlists(folder, drawn=None):
    bench = case_bench()
    design = tomllib.loads((BENCH_CASE / "design.toml").read_text())
    sized = {"ota": {name: entry for name, entry in design["ota"].items() if isinstance(entry, dict)},
             "bias": design["bias"]}
    extracted = {cell: SIGNOFF_RUN / "extracted" / f"{cell}.spice" for cell in bench.drawn()}
    if drawn is not None:
        bench = dataclasses.replace(bench, layouts={cell: "drawn.gds" for cell in drawn})
    return bench, sizing.cell_netlists(bench, sizing.candidate_design(design, sized), extracted, folder)


def signoff_deck():
    deck = (SIGNOFF_RUN / "run.sp").read_text().split("\n", 1)[1]
    return logical(deck, {"cells.spice": SIGNOFF_RUN / "cells.spice", "header.spice": SIGNOFF_RUN / "header.spice"})


def sizer_deck(bench, netlists, body=None):
    _, deck = sizing.bench_deck(bench, spec.load_spec().corner("slow_cold"), netlists)
    if body is not None:
        deck = deck[:deck.index("vdd vdd 0")] + body
    return logical(deck + ".end\n", {str(path.resolve()): path for path in netlists})


def test_sizer_runs_the_deck_that_signoff_ran(tmp_path):
    bench, netlists = case_netlists(tmp_path)
    assert bench.cells() == ("input_chopper", "output_chopper", "ota", "bias", "gain_resistors", "output_filter")
    assert bench.drawn() == ("input_chopper", "output_chopper", "gain_resistors", "output_filter")
    ours, theirs = sizer_deck(bench, netlists), signoff_deck()
    assert ours[1] == theirs[1]
    assert ours[0] == theirs[0]


def test_schematic_in_place_of_a_drawn_cell_is_a_different_deck(tmp_path):
    bench, netlists = case_netlists(tmp_path, drawn=("input_chopper", "gain_resistors", "output_filter"))
    ours, theirs = sizer_deck(bench, netlists), signoff_deck()
    assert ours[0] == theirs[0]
    assert ours[1]["output_chopper"] != theirs[1]["output_chopper"]


def test_probe_added_to_the_deck_is_a_different_deck(tmp_path):
    bench, netlists = case_netlists(tmp_path)
    ours = sizer_deck(bench, netlists, sizing.bench_body(BENCH_CASE / "ota.sp"))
    assert ours[1] == signoff_deck()[1]
    assert ours[0] != signoff_deck()[0]


def test_probe_deck_holds_the_bench_circuit_and_only_the_probe(tmp_path):
    bench, netlists = case_netlists(tmp_path)
    _, deck = sizing.probe_deck(bench, spec.load_spec().corner("slow_cold"), netlists)
    _, body = sizing.bench_deck(bench, spec.load_spec().corner("slow_cold"), netlists)
    circuit = body[:body.index(".control")]
    assert deck.startswith(circuit)
    assert deck[len(circuit):] == ".control" + sizing.PROBE + ".endc\n"


def write_config(folder, text):
    config = folder / "config.toml"
    config.write_text(text)
    return config


OWN_BENCH = """
[library]
layout = "build/layout/{cell}.gds"

[[cell]]
name = "ota"

[[cell]]
name = "bias"
layout = ""

[[bench]]
name = "ota"
command = COMMAND
cell = ["ota", "bias"]
"""


def own_text(deck, post="true"):
    return OWN_BENCH.replace("COMMAND", json.dumps(f"{sizing.DECK_RUNNER} {deck} && {post}"))


def own_bench(folder, post="true"):
    deck = folder / "deck.sp"
    deck.write_text("title\nxota a b c ota\nxbias a b bias\n.control\nop\n.endc\n.end\n")
    config = write_config(folder, own_text(deck, post))
    return sizing.signoff_bench(config)


def test_sized_cells_stay_schematic_though_drawn(tmp_path):
    bench = own_bench(tmp_path)
    assert bench.cells() == ("ota", "bias")
    assert bench.layouts["ota"] == "build/layout/ota.gds"
    assert bench.drawn() == ()


def test_bench_takes_the_configuration_deck_and_post():
    bench = sizing.signoff_bench()
    config = tomllib.loads(sizing.CONFIG.read_text())
    entry = next(entry for entry in config["bench"] if entry["name"] == "ota")
    assert entry["command"] == f"{sizing.DECK_RUNNER} benches/ota.sp && {bench.post}"
    assert bench.deck == ROOT / "benches" / "ota.sp" and bench.post == "build/venv/bin/python -m titrello.otabench"
    assert sorted(bench.cells()) == sorted(entry["cell"])


@pytest.mark.parametrize("change, words", [
    (lambda text: text + '\n[spice]\noptions = "reltol=1e-4"\n', "[spice]"),
    (lambda text: text.replace('name = "ota"\ncommand', 'name = "other"\ncommand'), "0 [[bench]] entries"),
    (lambda text: text.replace(" && true", ""), "has no command of the form"),
    (lambda text: text.replace("python -m titrello.deck", "python -m titrello.run"), "has no command of the form"),
    (lambda text: text.replace('cell = ["ota", "bias"]\n', ""), "lists no cell"),
    (lambda text: text.replace('cell = ["ota", "bias"]', 'cell = ["ota"]'), "lists other cells than its deck"),
    (lambda text: text.replace('[[cell]]\nname = "bias"\nlayout = ""\n', ""), "bias of bench 'ota' have no [[cell]]"),
    (lambda text: text + "\nnot toml [", "not valid TOML"),
])
def test_configuration_that_the_sizer_cannot_follow_fails(tmp_path, change, words):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\nxota a b ota\nxbias a bias\n.end\n")
    config = write_config(tmp_path, change(own_text(deck)))
    with pytest.raises(sizing.SizingError, match=re.escape(words)):
        sizing.signoff_bench(config)


@pytest.mark.parametrize("deck_text, words", [
    ("title\n.include models.spice\nxota a ota\n.end\n", ".include or .lib"),
    ("title\nxota a ota\n.control\nop\n.endc\n", "no .end line"),
])
def test_deck_that_signoff_would_run_otherwise_fails(tmp_path, deck_text, words):
    deck = tmp_path / "deck.sp"
    deck.write_text(deck_text)
    with pytest.raises(sizing.SizingError, match=re.escape(words)):
        sizing.bench_deck(sizing.Bench("ota", deck, "true", {}, {}), spec.load_spec().corner("typical"), [])


def test_missing_deck_fails(tmp_path):
    with pytest.raises(sizing.SizingError, match="none.sp: can't be read"):
        sizing.Bench("ota", tmp_path / "none.sp", "true", {}, {}).cells()


def test_post_script_runs_where_signoff_runs_it(tmp_path):
    post = (f'echo "vdd_seen = $SIGNOFF_VDD"; test "$SIGNOFF_DIR" = "{tmp_path.resolve()}"; '
            f'test "$PWD" = "{ROOT}"; echo "placed = 1"')
    bench = own_bench(tmp_path, post)
    figures = sizing.post_figures(bench, spec.load_spec().corner("slow_cold"), tmp_path)
    assert figures == {"vdd_seen": [1.08], "placed": [1.0]}
    assert "vdd_seen = 1.08" in (tmp_path / "post.log").read_text()


@pytest.mark.parametrize("post, error, words", [
    ("echo 'otabench: never falls below 1' >&2; exit 1", sizing.PostRefused, "never falls below 1"),
    ("exit 2", sizing.SizingError, "exited with 2"),
    ("nokit_post_script", sizing.SizingError, "exited with 127"),
    ("echo 'gain = abc'", sizing.SizingError, "not a number"),
    ("true", sizing.SizingError, "printed no figure"),
])
def test_post_script_that_fails_or_prints_no_number_fails(tmp_path, post, error, words):
    bench = own_bench(tmp_path, post)
    with pytest.raises(error, match=re.escape(words)) as raised:
        sizing.post_figures(bench, spec.load_spec().corner("typical"), tmp_path)
    if error is sizing.SizingError:
        assert not isinstance(raised.value, sizing.PostRefused)


def test_figure_printed_twice_or_by_two_steps_fails():
    with pytest.raises(sizing.SizingError, match="gain is printed 2 times"):
        sizing._single({"gain": [1.0, 2.0]}, "run.sp", {})
    with pytest.raises(sizing.SizingError, match="gain is printed by two steps"):
        sizing._single({"gain": [1.0]}, "post.log", {"gain": 1.0})


def test_drawn_cell_whose_schematic_is_not_the_built_one_fails(tmp_path):
    design_path = edited_design(tmp_path, "input_chopper.sw1", "w", "12.0")
    design = tomllib.loads(design_path.read_text())
    with pytest.raises(sizing.SizingError, match="input_chopper is drawn.*run make first"):
        sizing.extract(sizing.signoff_bench(), design, design_path, sizing.CONFIG, 1, tmp_path / "extracted")


def test_extraction_without_signoff_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    design = tomllib.loads(DESIGN.read_text())
    with pytest.raises(sizing.SizingError, match="signoff is not on PATH"):
        sizing.extract(sizing.signoff_bench(), design, DESIGN, sizing.CONFIG, 1, tmp_path / "extracted")
