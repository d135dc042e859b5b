import math

import pytest

from conftest import DESIGN
from titrello import block, netlist, theory

UNITS = {"c1": 0.8e-12, "c1d": 0.2e-12, "c2": 0.2e-12, "c2d": 0.2e-12}


def parts(name="typical", scale=1.0, switch=320.0, alpha=0.955, loop_gain=1200.0):
    return block.CornerParts(name=name, r1=40e3 * scale, r2_intercept=2e3 * scale, r2_slope=7.3e3 * scale,
                             switch=switch, gate=5e3, alpha=alpha, loop_gain=loop_gain,
                             filter_intercept=200.0 * scale, filter_slope=(833e3 - 200.0) / 113.0 * scale,
                             filter_run=113.0, units=dict(UNITS))


# each corner's resistors as simulated, with the body's temperature factor: 1.15 x 1.1817 at slow_cold
# and 0.85 x 0.795 at fast_hot
CORNERS = [parts(), parts("slow_cold", 1.359, 410.0, 0.950, 1500.0), parts("fast_hot", 0.676, 320.0, 0.951, 135.0)]


# gain

def test_corner_gain_is_the_closed_loop_formula():
    corner = CORNERS[1]
    # one snake of six runs of 100 um has one pair of heads
    r2 = corner.r2_intercept + corner.r2_slope * 600.0
    expected = r2 / (corner.r1 + 1e3 + corner.switch) * corner.alpha * (1 - 1 / corner.loop_gain)
    assert block.corner_gain(corner, 6, 100.0) == pytest.approx(expected, rel=1e-12)


def test_centred_length_puts_the_target_midway_in_db():
    length = block.centred_length(CORNERS, 6)
    gains = [20 * math.log10(block.corner_gain(corner, 6, length)) for corner in CORNERS]
    assert (max(gains) + min(gains)) / 2 == pytest.approx(40.0, abs=1e-6)

    # the gain per um of segment at each corner, then the length whose geometric mean of gains is 100
    per_um = [block.corner_gain(corner, 6, 1.0 + 1.0) - block.corner_gain(corner, 6, 1.0) for corner in CORNERS]
    assert length == pytest.approx(100 / math.sqrt(min(per_um) * max(per_um)), rel=0.01)


def test_centred_length_out_of_reach_fails():
    with pytest.raises(block.BlockError, match="centres the gain"):
        block.centred_length(CORNERS, 6, high=20.0)


# filter

def test_pole_bandwidth_matches_the_ladder():
    ladder = [(10e6, 14e-12), (10e6, 5.5e-12)]
    assert block.pole_bandwidth(theory.ladder_poles(ladder)) == pytest.approx(theory.ladder_bandwidth(ladder),
                                                                             rel=1e-9)


def test_sections_count_both_orientations_of_the_differential_units():
    # a snake of 12 runs has one pair of heads: 200 ohm and 12 runs of 833 kohm less theirs
    snake = 200.0 + 12 * (833e3 - 200.0)
    first, second = block.sections(CORNERS[0], 12, 10, 3, {"c1": 1, "c2": 1})
    assert first == pytest.approx((snake + 5e3, 0.8e-12 + 4 * 10 * 0.2e-12), rel=1e-9)
    assert second == pytest.approx((snake, 0.2e-12 + 4 * 3 * 0.2e-12 + 2e-12), rel=1e-9)


def test_r2_of_a_chain_counts_every_segment_whole():
    corner = CORNERS[0]
    assert block.r2_resistance(corner, 6, 100.0, snake=False) == pytest.approx(
        6 * (corner.r2_intercept + corner.r2_slope * 100.0), rel=1e-12)
    assert block.r2_resistance(corner, 6, 100.0) == pytest.approx(corner.r2_intercept + corner.r2_slope * 600.0,
                                                                   rel=1e-12)


def test_filter_resistance_of_a_chain_counts_every_segment_whole():
    assert CORNERS[0].filter_resistance(12, snake=False) == pytest.approx(12 * 833e3, rel=1e-9)
    assert CORNERS[0].filter_resistance(12, snake=True) < CORNERS[0].filter_resistance(12, snake=False)


def test_filter_choices_hold_the_bandwidth_at_the_slowest_corner():
    design = netlist.load_design(DESIGN)
    choices = block.filter_choices(CORNERS, design, 1e4, 400.0)
    assert [choice.area_um2 for choice in choices] == sorted(choice.area_um2 for choice in choices)
    for choice in choices:
        assert min(choice.bandwidths.values()) >= 440.0
        assert min(choice.bandwidths, key=choice.bandwidths.get) == "slow_cold"
        assert min(choice.attenuations.values()) >= block.RIPPLE_ATTENUATION_DB

        # one unit fewer in either section is smaller, so it must miss the bandwidth or the ripple
        for first, second in ((choice.first_units - 1, choice.second_units),
                              (choice.first_units, choice.second_units - 1)):
            if first < 1 or second < 1:
                continue
            assert not feasible(design, choice.segments, first, second)


def feasible(design, segments, first, second):
    counts = {name: design["output_filter"][name]["count"] for name in ("c1", "c2")}
    for corner in CORNERS:
        ladder = block.sections(corner, segments, first, second, counts)
        bandwidth = theory.ladder_bandwidth(ladder)
        if bandwidth < 440.0 or -20 * math.log10(theory.ladder_response(ladder, 1e4)) < block.RIPPLE_ATTENUATION_DB:
            return False
    return True


def test_filter_of_no_choice_fails():
    design = netlist.load_design(DESIGN)
    with pytest.raises(block.BlockError, match="no filter"):
        block.filter_choices(CORNERS, design, 1e4, 40e3)


# offset source for the sizing bench

def test_offset_top_puts_one_source_at_the_ota_plus_input(tmp_path):
    top = tmp_path / "chopper_amp.spice"
    top.write_text(".subckt chopper_amp A\nXota sump sumn out\n.ends chopper_amp\n")
    text = block.offset_top(top)
    assert "Xota ota_offset_in sumn out\nVoffset ota_offset_in sump {ota_offset}\n" in text


@pytest.mark.parametrize("body", ["Xgain a b\n", "Xota a b\nXota c d\n"])
def test_offset_top_without_exactly_one_ota_fails(tmp_path, body):
    top = tmp_path / "chopper_amp.spice"
    top.write_text(".subckt chopper_amp A\n" + body + ".ends chopper_amp\n")
    with pytest.raises(block.BlockError, match="OTA instances"):
        block.offset_top(top)
