import math
from pathlib import Path

import pytest

from conftest import CASES, DESIGN, ROOT, edited_design
from titrello import cli, netlist, sizing, spec, theory

ROWS = spec.own_rows(ROOT / "signoff" / "chopper_amp.toml", prefix="ota_")
F_CK = 10e3
SIGNAL = 0.3
COMMON_MODE = (0.1, 0.25)

# figures of a candidate that meets every constraint with room, at three corners
PASSING = {
    "loop_phase_margin_deg": 79.0, "cmfb_phase_margin_deg": 65.0, "closed_loop_bandwidth_khz": 190.0,
    "open_loop_gain_db": 100.0, "output_swing_v": 0.8, "supply_current_ua": 33.0, "input_noise_nv": 22.0,
    "flicker_corner_khz": 1.8, "input_offset_mv": 0.0, "output_cm_error_mv": 5.0, "noise_gain": 96.7,
    "pair_headroom": 0.2, "steer_headroom": 0.1, "sink_headroom": 0.05,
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
            "pair_headroom_at_0.1v", "tail_headroom_at_0.25v", "sink_headroom"} <= set(checks)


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
    # headrooms simulated at 0.2 V, moved to 0.1 V for the pair and to 0.25 V for the tail
    ("pair_headroom_at_0.1v", "pair_headroom", 0.1001, 0.0999),
    ("tail_headroom_at_0.25v", "steer_headroom", 0.0501, 0.0499),
])
def test_candidate_just_past_a_limit_fails_and_just_inside_passes(row, figure, inside, outside):
    # a swing requirement above 0.55 V would move the bound, so keep the offset small for that row
    offset = 0.05 if row == "ota_output_swing" else 0.5
    assert found(corners(**{figure: inside}), offset)[row].met
    assert not found(corners(**{figure: outside}), offset)[row].met


def test_offset_estimate_is_held_under_the_row_by_the_guard():
    limit = 0.7 * sizing.OFFSET_GUARD / sizing.OFFSET_ESTIMATE_LOW_BY
    assert found(corners(), limit - 1e-4)["ota_offset"].met
    assert not found(corners(), limit + 1e-4)["ota_offset"].met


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
                         "--workers", "6", "--work", str(tmp_path / run)]) == 0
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
    monkeypatch.setattr(sizing, "bench_body", lambda: "xbad a b nokit_subcircuit\n.control\nop\n.endc\n")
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
