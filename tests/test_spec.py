import pytest

from conftest import CASES
from titrello import spec

SPEC_CASES = CASES / "spec"


def edited_limits(folder, old, new):
    """The locked specification with one piece of text replaced."""
    text = spec.LIMITS.read_text()
    assert text.count(old) == 1, f"{old!r} is not exactly once in the specification"
    path = folder / "limits.toml"
    path.write_text(text.replace(old, new))
    return path


def assert_fails(path, *words):
    with pytest.raises(spec.SpecError) as caught:
        spec.load_spec(path)
    message = str(caught.value)
    assert message.startswith(f"{path}: ")
    for word in words:
        assert word in message


def test_locked_specification_loads():
    limits = spec.load_spec()
    assert (limits.kind, limits.kit) == ("analog", "sky130")

    assert [corner.name for corner in limits.corners] == ["typical", "slow_cold", "fast_hot"]
    assert limits.corner("typical") == spec.Corner("typical", "tt", 1.2, 27, "typical", "typical")
    assert limits.corner("slow_cold") == spec.Corner("slow_cold", "ss", 1.08, -40, "high", "high")
    assert limits.corner("fast_hot") == spec.Corner("fast_hot", "ff", 1.32, 125, "low", "low")

    assert len(limits.rows) == 11
    gain = limits.row("gain")
    assert (gain.min, gain.max, gain.unit) == (39.5, 40.5, "dB")
    offset = limits.row("offset")
    assert (offset.samples, offset.statistic) == (30, "3sigma")
    assert limits.row("thd_mismatch").corners == ("slow_cold",)
    assert limits.row("noise").corners is None
    assert [row.name for row in limits.rows if row.stretch] == ["cmrr", "psrr"]


def test_row_with_only_one_limit():
    limits = spec.load_spec()
    assert (limits.row("supply_current").min, limits.row("supply_current").max) == (None, 50)
    assert (limits.row("bandwidth").min, limits.row("bandwidth").max) == (400, None)


def test_bench_conditions():
    assert spec.BENCH.input_common_mode_v == 0.2
    assert spec.BENCH.source_resistance_ohm == 1e3
    assert spec.BENCH.load_capacitance_f == 2e-12
    assert spec.BENCH.reference_current_a == 1e-6
    assert spec.BENCH.clock_duty_cycle == 0.5


def test_unknown_corner_and_row_name_the_file():
    limits = spec.load_spec()
    with pytest.raises(spec.SpecError, match="nominal") as caught:
        limits.corner("nominal")
    assert str(spec.LIMITS) in str(caught.value)
    with pytest.raises(spec.SpecError, match="gain_db") as caught:
        limits.row("gain_db")
    assert str(spec.LIMITS) in str(caught.value)


# file level

def test_missing_file_fails(tmp_path):
    assert_fails(tmp_path / "absent.toml", "can't be read")


def test_directory_fails(tmp_path):
    assert_fails(tmp_path, "can't be read")


def test_file_that_is_not_utf8_fails():
    assert_fails(SPEC_CASES / "not_utf8.toml", "can't be read as UTF-8")


def test_garbled_toml_fails():
    assert_fails(SPEC_CASES / "garbled.toml", "not valid TOML")


def test_no_corners_fails():
    assert_fails(SPEC_CASES / "no_corners.toml", "no corner")


@pytest.mark.parametrize("line", ['kind = "analog"\n', 'kit = "sky130"\n'])
def test_missing_kind_or_kit_fails(tmp_path, line):
    assert_fails(edited_limits(tmp_path, line, ""), line.split()[0])


# limits

def test_row_with_only_a_max_passes(tmp_path):
    limits = spec.load_spec(edited_limits(tmp_path, "min = 39.5\n", ""))
    assert (limits.row("gain").min, limits.row("gain").max) == (None, 40.5)


def test_row_without_a_limit_fails(tmp_path):
    assert_fails(edited_limits(tmp_path, "min = 39.5\nmax = 40.5\n", ""), "spec.gain", "neither min nor max")
    assert_fails(edited_limits(tmp_path, "min = 600\n", ""), "spec.thd_level", "neither min nor max")


def test_min_equal_to_max_passes(tmp_path):
    limits = spec.load_spec(edited_limits(tmp_path, "max = 40.5\n", "max = 39.5\n"))
    assert limits.row("gain").min == limits.row("gain").max == 39.5


def test_min_just_above_max_fails(tmp_path):
    assert_fails(edited_limits(tmp_path, "max = 40.5\n", "max = 39.4999\n"), "spec.gain.min", "above its max")


@pytest.mark.parametrize("key, old, new", [
    ("min", "min = 39.5", "min = nan"),
    ("min", "min = 39.5", "min = true"),
    ("max", "max = 40.5", 'max = "40.5"'),
    ("max", "max = 40.5", "max = inf"),
])
def test_limit_that_is_not_a_number_fails(tmp_path, key, old, new):
    assert_fails(edited_limits(tmp_path, old, new), f"spec.gain.{key}")


# rows

def test_row_without_a_name_fails(tmp_path):
    assert_fails(edited_limits(tmp_path, 'name = "gain"\n', ""), "spec row #1", "no name")


def test_row_without_a_figure_fails(tmp_path):
    assert_fails(edited_limits(tmp_path, 'figure = "transfer.gain_db"\n', ""), "spec.gain.figure is missing")


def test_duplicate_row_fails(tmp_path):
    assert_fails(edited_limits(tmp_path, 'name = "psrr"', 'name = "cmrr"'), "'cmrr'", "twice")


@pytest.mark.parametrize("new", ['corners = ["slow_hot"]', 'corners = []', 'corners = "slow_cold"'])
def test_row_corners_outside_the_defined_ones_fail(tmp_path, new):
    assert_fails(edited_limits(tmp_path, 'corners = ["slow_cold"]', new), "spec.thd_mismatch.corners")


@pytest.mark.parametrize("old, new, key", [
    ("samples = 30", "samples = 0", "spec.offset.samples"),
    ("samples = 30", "samples = 2.5", "spec.offset.samples"),
    ("samples = 30", "samples = true", "spec.offset.samples"),
    ('name = "cmrr"\nfigure = "rejection.cmrr_db"\nmin = 100\nstretch = true',
     'name = "cmrr"\nfigure = "rejection.cmrr_db"\nmin = 100\nstretch = "yes"', "spec.cmrr.stretch"),
])
def test_sampling_or_stretch_of_the_wrong_kind_fails(tmp_path, old, new, key):
    assert_fails(edited_limits(tmp_path, old, new), key)


# corners

def test_unknown_corner_field_fails(tmp_path):
    assert_fails(edited_limits(tmp_path, "temp = 27\n", "temp = 27\nmismatch = true\n"),
                 "corner.typical.mismatch is not a known field")


def test_corner_without_a_name_fails(tmp_path):
    assert_fails(edited_limits(tmp_path, 'name = "slow_cold"\n', ""), "corner #2", "no name")


@pytest.mark.parametrize("line", ['process = "ss"\n', "vdd = 1.08\n", "temp = -40\n"])
def test_corner_missing_a_field_fails(tmp_path, line):
    key = line.split()[0]
    assert_fails(edited_limits(tmp_path, line, ""), f"corner.slow_cold.{key} is missing")


@pytest.mark.parametrize("process", ['"TT"', '"snf"', "1"])
def test_unknown_process_fails(tmp_path, process):
    assert_fails(edited_limits(tmp_path, 'process = "ss"', f"process = {process}"), "corner.slow_cold.process")


@pytest.mark.parametrize("old, new, key", [
    ('res = "high"', 'res = "max"', "corner.slow_cold.res"),
    ('cap = "low"', 'cap = "worst"', "corner.fast_hot.cap"),
])
def test_unknown_extraction_fails(tmp_path, old, new, key):
    assert_fails(edited_limits(tmp_path, old, new), key, "typical, high, low")


@pytest.mark.parametrize("old, new, key", [
    ("vdd = 1.2\n", 'vdd = "1.2"\n', "corner.typical.vdd"),
    ("vdd = 1.2\n", "vdd = nan\n", "corner.typical.vdd"),
    ("temp = 125\n", "temp = true\n", "corner.fast_hot.temp"),
])
def test_corner_value_that_is_not_a_number_fails(tmp_path, old, new, key):
    assert_fails(edited_limits(tmp_path, old, new), key)


def test_duplicate_corner_fails(tmp_path):
    assert_fails(edited_limits(tmp_path, 'name = "fast_hot"', 'name = "typical"'), "'typical'", "twice")
