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
    # R x 1.15 x (1 + 2.5e-3 x 67) = 1.342625, C x 1.115
    sections = plan.corner_filter(assumed(), SPEC.corner("slow_cold"))
    assert sections[0][0] == pytest.approx(10e6 * 1.342625)
    assert sections[1][1] == pytest.approx(5e-12 * 1.115)

    r1, c1 = sections[0]
    r2, c2 = sections[1]
    b = r1 * c1 + r2 * c2 + r1 * c2
    a = r1 * c1 * r2 * c2
    slow = (b - math.sqrt(b * b - 4 * a)) / (2 * a) / (2 * math.pi)
    assert theory.ladder_poles(sections)[0] == pytest.approx(slow)


def test_hot_resistors_fall_and_cold_ones_rise():
    typical = plan.corner_filter(assumed(), SPEC.corner("typical"))[0][0]
    assert plan.corner_filter(assumed(), SPEC.corner("slow_cold"))[0][0] > typical
    assert plan.corner_filter(assumed(), SPEC.corner("fast_hot"))[0][0] < typical


def test_bandwidth_just_under_the_limit_is_a_negative_margin():
    assert plan._margin(399.0, low=400) == "-0.2%"
    assert plan._margin(401.0, low=400) == "+0.2%"
    assert plan._margin(80.5, high=80) == "-0.6%"


def test_window_miss_is_printed(tmp_path):
    design = edited_design(tmp_path, "plan.window.slow_cold", "v_sg", "0.7")
    lines = plan.budget(SPEC, assumed(design))
    window = [line for line in lines if line.quantity.startswith("input window")]
    assert [line.margin for line in window] == ["met", "missed", "met"]


@pytest.mark.parametrize("section, key, value, words", [
    ("plan", "s_bb_nv", None, "plan.s_bb_nv"),
    ("plan", "bandwidth_hz", '"wide"', "plan.bandwidth_hz"),
    ("plan.window.fast_hot", "v_sg", None, "plan.window.fast_hot.v_sg"),
    ("clock", "f_ck_hz", "nan", "clock.f_ck_hz"),
    ("plan", "common_mode_v", "[0.1]", "plan.common_mode_v"),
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
