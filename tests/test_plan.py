import math

import pytest

from conftest import DESIGN, edited_design
from titrello import cli, plan, spec, theory

SPEC = spec.load_spec()


def assumed(path=DESIGN):
    return plan.load_plan(path, SPEC.corners)


def test_plan_prints_every_line_with_its_margin(capsys):
    assert cli.main(["plan"]) == 0
    text = capsys.readouterr().out
    for quantity in ("alpha, brick wall", "alpha, single pole", "in-band noise", "auto-zero noise", "CDS noise",
                     "output offset", "offset and signal", "clock duty cycle", "ripple at f_ck", "bench pre-roll",
                     "input window"):
        assert quantity in text
    for corner in ("typical", "slow_cold", "fast_hot"):
        assert text.count(corner) >= 4
    limited = [line for line in text.splitlines() if "<=" in line or ">=" in line]
    assert len(limited) == 2 + 1 + 3 + 3
    assert all(line.rstrip().endswith(("%", "met", "missed")) for line in limited)


def test_filter_at_slow_cold_by_hand():
    # plan.filter is simulated at 27 C, where the factor about 25 C is 0.9950708:
    # R x 1.15 x (1 + 2.47e-3 x 65 + 2.7e-6 x 65^2) / 0.9950708 = 1.15 x 1.1719575 / 0.9950708, C x 1.115
    (r_first, _), (_, c_second) = assumed()["filter"]
    sections = plan.corner_filter(assumed(), SPEC.corner("slow_cold"), 27.0)
    assert sections[0][0] == pytest.approx(r_first * 1.347751125 / 0.9950708)
    assert sections[1][1] == pytest.approx(c_second * 1.115)

    r1, c1 = sections[0]
    r2, c2 = sections[1]
    b = r1 * c1 + r2 * c2 + r1 * c2
    a = r1 * c1 * r2 * c2
    slow = (b - math.sqrt(b * b - 4 * a)) / (2 * a) / (2 * math.pi)
    assert theory.ladder_poles(sections)[0] == pytest.approx(slow)


def test_filter_at_typical_and_fast_hot_by_hand():
    # typical: as simulated; fast_hot: 0.85 x (1 - 2.47e-3 x 100 + 2.7e-6 x 100^2) / 0.9950708
    # = 0.85 x 0.78 / 0.9950708 = 0.663 / 0.9950708, C x 0.885
    (r_first, c_first), (r_second, c_second) = assumed()["filter"]
    typical = plan.corner_filter(assumed(), SPEC.corner("typical"), 27.0)
    assert typical[0][0] == pytest.approx(r_first)
    assert typical[0][1] == pytest.approx(c_first)
    fast_hot = plan.corner_filter(assumed(), SPEC.corner("fast_hot"), 27.0)
    assert fast_hot[1][0] == pytest.approx(r_second * 0.663 / 0.9950708)
    assert fast_hot[1][1] == pytest.approx(c_second * 0.885)


def test_second_order_term_counts(tmp_path):
    # tc2 of 1e-5 instead of 2.7e-6 adds 7.3e-6 x 65^2 = 0.0308425 at slow_cold
    design = edited_design(tmp_path, "plan", "res_tc2_per_k2", "1e-5")
    sections = plan.corner_filter(assumed(design), SPEC.corner("slow_cold"), 25.0)
    assert sections[0][0] == pytest.approx(assumed()["filter"][0][0] * 1.15 * (1.1719575 + 0.0308425))


def test_hot_resistors_fall_and_cold_ones_rise():
    typical = plan.corner_filter(assumed(), SPEC.corner("typical"), 27.0)[0][0]
    assert plan.corner_filter(assumed(), SPEC.corner("slow_cold"), 27.0)[0][0] > typical
    assert plan.corner_filter(assumed(), SPEC.corner("fast_hot"), 27.0)[0][0] < typical


def test_plan_filter_is_taken_at_the_typical_corners_temperature():
    assert plan.reference_temperature(SPEC.corners) == 27.0
    with pytest.raises(plan.DesignError, match="typical corner"):
        plan.reference_temperature([SPEC.corner("slow_cold"), SPEC.corner("fast_hot")])


def test_bandwidth_just_under_the_limit_is_a_negative_margin():
    assert plan._margin(399.0, low=400) == "-0.2%"
    assert plan._margin(401.0, low=400) == "+0.2%"
    assert plan._margin(80.5, high=80) == "-0.6%"


def test_window_miss_is_printed(tmp_path):
    # without an OTA pair or simulated figures the plan takes the assumed window entries
    edited = edited_design(tmp_path, "plan.window.slow_cold", "v_sg", "0.7").read_text()
    edited = edited[:edited.index("[plan.simulated]")]
    design = tmp_path / "no_pair.toml"
    design.write_text(edited.replace("[ota.pair]", "[ota.unused]"))
    lines = plan.budget(SPEC, assumed(design))
    window = [line for line in lines if line.quantity.startswith("input window")]
    assert [line.margin for line in window] == ["met", "missed", "met"]


@pytest.mark.parametrize("section, key, value, words", [
    ("plan", "s_bb_nv", None, "plan.s_bb_nv"),
    ("plan", "bandwidth_hz", '"wide"', "plan.bandwidth_hz"),
    ("plan.window.fast_hot", "v_sg", None, "plan.window.fast_hot.v_sg"),
    ("clock", "f_ck_hz", "nan", "clock.f_ck_hz"),
    ("plan", "common_mode_v", "[0.1]", "plan.common_mode_v"),
    ("plan", "res_tc2_per_k2", None, "plan.res_tc2_per_k2"),
    ("plan", "res_tc_nominal_c", '"25 C"', "plan.res_tc_nominal_c"),
])
def test_bad_plan_input_fails(tmp_path, capsys, section, key, value, words):
    design = edited_design(tmp_path, section, key, value)
    assert cli.main(["plan", "--design", str(design)]) == 2
    error = capsys.readouterr().err
    assert str(design) in error and words in error


def test_zero_clock_fails_with_a_message(tmp_path, capsys):
    design = edited_design(tmp_path, "clock", "f_ck_hz", "0.0")
    assert cli.main(["plan", "--design", str(design)]) == 2
    assert "f_ck must be a positive finite number" in capsys.readouterr().err


def test_bad_spec_fails(tmp_path, capsys):
    limits = tmp_path / "limits.toml"
    limits.write_text("kind = \"analog\"\n[[corner\n")
    assert cli.main(["plan", "--spec", str(limits)]) == 2
    assert str(limits) in capsys.readouterr().err


def test_plot_is_written(tmp_path):
    path = plan.plot_alpha(tmp_path / "plots" / "alpha.png")
    assert path.read_bytes().startswith(b"\x89PNG")


def without_simulated():
    """The committed design with its [plan.simulated] section left out."""
    kept, skipping = [], False
    for line in DESIGN.read_text().splitlines(keepends=True):
        if line.startswith("["):
            skipping = line.startswith("[plan.simulated]")
        if not skipping:
            kept.append(line)
    return "".join(kept)


def test_simulated_figures_take_the_place_of_assumptions(tmp_path):
    simulated = ("\n[plan.simulated]\nbandwidth_hz_typical = 150000.0\nbandwidth_hz_slow_cold = 120000.0\n"
                 "bandwidth_hz_fast_hot = 130000.0\nota_offset_sigma_mv = 0.5\nv_fold_typical = 0.28\n"
                 "v_fold_slow_cold = 0.3\nv_fold_fast_hot = 0.25\nota_noise_nv_typical = 21.0\n")
    design = tmp_path / "design.toml"
    design.write_text(without_simulated() + simulated)
    lines = plan.budget(SPEC, assumed(design))
    quantities = [line.quantity for line in lines]
    assert "alpha, brick wall, f_ck/B = 0.0833, B simulated at slow_cold" in quantities
    assert any(line.endswith("sigma from the device tables") for line in quantities)
    assert [line.corner for line in lines if line.quantity == "OTA white noise, simulated"] == ["typical"]
    window = [line.quantity for line in lines if line.quantity.startswith("input window")]
    assert all("V_fold simulated" in line and "V_SG from the device tables" in line for line in window)


def test_without_simulated_figures_the_plan_says_assumed(tmp_path):
    design = tmp_path / "design.toml"
    design.write_text(without_simulated())
    quantities = [line.quantity for line in plan.budget(SPEC, assumed(design))]
    assert any(line.endswith("B assumed") for line in quantities)
    assert any(line.endswith("sigma assumed") for line in quantities)


def test_bandwidth_of_one_corner_alone_is_not_taken(tmp_path):
    design = tmp_path / "design.toml"
    design.write_text(without_simulated() + "\n[plan.simulated]\nbandwidth_hz_typical = 150000.0\n")
    assert any(line.quantity.endswith("B assumed") for line in plan.budget(SPEC, assumed(design)))


def test_garbled_simulated_figure_fails(tmp_path, capsys):
    design = tmp_path / "design.toml"
    design.write_text(without_simulated() + '\n[plan.simulated]\nbandwidth_hz_typical = "fast"\n')
    assert cli.main(["plan", "--design", str(design)]) == 2
    assert "plan.simulated.bandwidth_hz_typical" in capsys.readouterr().err


def window_line(tmp_path, name, v_sd_tail):
    design = tmp_path / f"{name}.toml"
    design.write_text(without_simulated() + f"\n[plan.simulated]\nv_sd_tail_slow_cold = {v_sd_tail}\n")
    lines = [line for line in plan.budget(SPEC, assumed(design))
             if line.quantity.startswith("input window") and line.corner == "slow_cold"]
    assert len(lines) == 1
    return lines[0]


def test_simulated_tail_voltage_moves_the_tail_bound_by_itself(tmp_path):
    wide, wider = window_line(tmp_path, "wide", 0.5), window_line(tmp_path, "wider", 0.6)
    assert "tail" in wide.quantity and "V_SD,tail simulated" in wide.quantity
    assert int(wide.value.split()[0]) - int(wider.value.split()[0]) == 100


# bench start

def single_corner_plan(sections, f_ck=10e3):
    return {**assumed(), "f_ck_hz": f_ck, "filter": sections}


def test_bench_timing_by_hand():
    # plan.filter holds the typical corner's values: poles of 10 Mohm with 10 pF and 10 Mohm with 5 pF
    r, c1, c2 = 10e6, 10e-12, 5e-12
    b = r * c1 + r * c2 + r * c2
    slow = (b - math.sqrt(b * b - 4 * r * c1 * r * c2)) / (2 * r * c1 * r * c2)
    timing = plan.bench_timing(single_corner_plan([(10e6, 10e-12), (10e6, 5e-12)]), [SPEC.corner("typical")])
    assert timing.pre_rolls["typical"] == pytest.approx(8 / slow, rel=1e-9)
    assert timing.pre_roll == pytest.approx(math.ceil(8 / slow / 100e-6) * 100e-6, rel=1e-12)
    # 8 x 10 pF x 5 Mohm = 0.4 ms, a whole number of periods
    assert timing.hold == pytest.approx(0.4e-3, rel=1e-12)
    assert timing.start == pytest.approx(0.5e-3, rel=1e-12)
    assert timing.clock_period == pytest.approx(100e-6) and timing.ramp == plan.RAMP_S


@pytest.mark.parametrize("capacitance, hold", [(10e-12, 0.4e-3), (10.001e-12, 0.5e-3)])
def test_hold_on_a_period_and_just_past_it(capacitance, hold):
    timing = plan.bench_timing(single_corner_plan([(10e6, capacitance), (10e6, 5e-12)]), [SPEC.corner("typical")])
    assert timing.hold == pytest.approx(hold, rel=1e-12)


@pytest.mark.parametrize("order", [("slow_cold", "fast_hot"), ("fast_hot", "slow_cold")])
def test_the_slowest_corner_sets_the_pre_roll_in_either_order(order):
    corners = [SPEC.corner(name) for name in (*order, "typical")]
    timing = plan.bench_timing(assumed(), corners)
    assert timing.slowest == "slow_cold"
    assert timing.pre_roll >= timing.pre_rolls["slow_cold"] > timing.pre_rolls["fast_hot"]
    assert timing.pre_roll - timing.pre_rolls["slow_cold"] < timing.clock_period


def test_bench_timing_needs_two_filter_sections():
    with pytest.raises(plan.DesignError, match="both sections"):
        plan.bench_timing(single_corner_plan([(10e6, 10e-12)]), SPEC.corners)


def test_bench_parameters_name_their_generator_and_every_value():
    text = plan.render_bench_parameters(plan.bench_timing(assumed(), SPEC.corners), "titrello netlist from here")
    assert text.startswith("* generated by titrello netlist from here\n")
    for name in ("clock_period", "ramp", "hold", "start", "pre_roll"):
        assert f"{name}=" in text


def test_bench_body_takes_the_parameters_in_place_of_the_include(tmp_path):
    deck = tmp_path / "bench.sp"
    deck.write_text(f"title\n.include {plan.BENCH_PARAMETERS}\nvdd vdd 0 {{vdd}}\n.end\n")
    assert plan.bench_body(deck, ".param pre_roll=1m\n") == ".param pre_roll=1m\nvdd vdd 0 {vdd}\n"


@pytest.mark.parametrize("text, message", [("title\nvdd vdd 0 1\n.end\n", "no single .include"),
                                           (f"title\n.include {plan.BENCH_PARAMETERS}\n" * 2 + ".end\n",
                                            "no single .include"),
                                           (f"title\n.include {plan.BENCH_PARAMETERS}\n", "no .end")])
def test_bench_body_without_its_include_fails(tmp_path, text, message):
    deck = tmp_path / "bench.sp"
    deck.write_text(text)
    with pytest.raises(plan.SimulationError, match=message):
        plan.bench_body(deck, ".param pre_roll=1m\n")


def test_bench_body_of_a_missing_deck_fails(tmp_path):
    with pytest.raises(plan.SimulationError, match="can't be read"):
        plan.bench_body(tmp_path / "none.sp", "")


def test_every_block_transient_includes_the_bench_parameters():
    for name in ("transfer", "offset", "distortion", "rejection"):
        body = plan.bench_body(spec.ROOT / "benches" / f"{name}.sp", ".param clock_period=100u\n")
        assert "{clock_period" in body and " uic" in body
        assert "100u" not in body.replace(".param clock_period=100u", "")


def test_every_block_transient_reruns_once_at_a_tighter_reltol():
    for name in ("transfer", "offset", "distortion", "rejection"):
        body = plan.bench_body(spec.ROOT / "benches" / f"{name}.sp", "")
        block = plan.RERUN.search(body).group(0)
        assert "option reltol=1e-4\n" in block and block.count("tran ") == 1
        rest = plan.without_rerun(body, name)
        assert "reruns" not in rest and "$rerun" not in rest and rest.count("\ntran ") == 1


@pytest.mark.parametrize("copies", [0, 2])
def test_a_bench_without_a_single_rerun_block_fails(copies):
    block = "let reruns = 0\nforeach node a\n  let reruns = 1\nend\nif $rerun > 0\n  tran 1u 1m\nend\n"
    with pytest.raises(plan.SimulationError, match="no single rerun block"):
        plan.without_rerun("tran 1u 1m\n" + block * copies, "deck")
