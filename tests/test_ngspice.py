import re

import numpy as np
import pytest

from conftest import CASES
from titrello import ngspice


def test_figures_are_parsed_in_order():
    text = "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\nr = 316.8\nr = 4.1e2\ngain_db = -40\n"
    assert ngspice.parse_figures(text) == {"r": [316.8, 410.0], "gain_db": [-40.0]}


def test_meas_results_are_figures():
    text = ("mean_v              =  -4.195513e-03 from=  0.000000e+00 to=  1.000000e-03\n"
            "rise = 2.5e-04 targ= 3.1e-04 trig= 6.0e-05\n"
            "vout = 0.6 at= 1.0e-03\n")
    assert ngspice.parse_figures(text) == {"mean_v": [-4.195513e-03], "rise": [2.5e-04], "vout": [0.6]}


def test_line_with_other_words_after_the_value_is_not_a_figure():
    assert ngspice.parse_figures("TEMP = 27.000000 and TNOM = 27.000000\n") == {}


@pytest.mark.parametrize("value", ["nan", "1.2.3", "12kohm", "inf"])
def test_garbled_figure_fails(value):
    with pytest.raises(ngspice.SimulationError, match="not a number"):
        ngspice.parse_figures(f"r = {value}\n")


@pytest.mark.parametrize("text, value", [("2", 2.0), ("1.58156k", 1581.56), ("11.7Meg", 11.7e6), ("5m", 5e-3),
                                         ("5M", 5e-3), ("-.5u", -0.5e-6), ("1e-3n", 1e-12), ("2mil", 50.8e-6)])
def test_spice_numbers_take_their_scale(text, value):
    assert ngspice.spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["", "1x", "1.2.3", "k", "1 k", "nan", "1e"])
def test_garbled_spice_number_fails(text):
    with pytest.raises(ValueError, match="not a SPICE number"):
        ngspice.spice_number(text)


def test_run_returns_printed_figures(tmp_path):
    deck = "v1 a 0 2\nr1 a 0 1k\n.control\nop\nlet i = -i(v1)\necho \"current_ma = $&i\"\n.endc"
    figures = ngspice.run(deck, tmp_path)
    assert figures["current_ma"] == [pytest.approx(2e-3)]


def test_run_without_figures_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="no figure"):
        ngspice.run("v1 a 0 1\nr1 a 0 1k\n.op", tmp_path)


def test_run_without_figures_passes_where_none_are_needed(tmp_path):
    assert ngspice.run("v1 a 0 1\nr1 a 0 1k\n.op", tmp_path, figures_needed=False) == {}


# echo puts the warning line into the log just as ngspice's own would be
WARNED = "v1 a 0 1\nr1 a 0 1k\n.control\nop\necho \"Warning: singular matrix:  check node a\"\necho \"x = 1\"\n.endc"


def test_singular_matrix_warning_fails_unless_allowed(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="singular matrix"):
        ngspice.run(WARNED, tmp_path / "strict")
    assert ngspice.run(WARNED, tmp_path / "allowed", singular_allowed=True) == {"x": [1.0]}


def test_error_still_fails_where_singular_warnings_are_allowed(tmp_path):
    deck = WARNED.replace("echo \"x = 1\"", "echo \"Error: no such vector\"\necho \"x = 1\"")
    with pytest.raises(ngspice.SimulationError, match="no such vector"):
        ngspice.run(deck, tmp_path, singular_allowed=True)


def test_run_with_unknown_model_fails(tmp_path):
    deck = "v1 a 0 1\nx1 a a 0 0 nokit_nfet w=1 l=1\n.control\nop\necho \"x = 1\"\n.endc"
    with pytest.raises(ngspice.SimulationError):
        ngspice.run(deck, tmp_path)


def test_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ngspice.SimulationError, match="not on PATH"):
        ngspice.run("v1 a 0 1\n.op", tmp_path)


def test_typical_corner_is_the_kit_section():
    lines = ngspice.model_lines("tt")
    assert any(line.endswith("continuous/parameters_res_nom.spice") for line in lines)
    assert any(line.endswith("rescap/res_typical__cap_typical.spice") for line in lines)


def test_passive_corner_follows_res_and_cap():
    lines = ngspice.model_lines("ss", "high", "low")
    assert any(line.endswith("continuous/parameters_fet_ss.spice") for line in lines)
    assert any(line.endswith("continuous/parameters_res_high.spice") for line in lines)
    assert any(line.endswith("continuous/parameters_cap_low.spice") for line in lines)
    assert any(line.endswith("rescap/res_high__cap_low.spice") for line in lines)
    assert not any("nom" in line or "typical" in line for line in lines if ".include" in line)


@pytest.mark.parametrize("process, res", [("nokit", "typical"), ("tt", "medium")])
def test_unknown_corner_fails(process, res):
    with pytest.raises(ngspice.SimulationError):
        ngspice.model_lines(process, res)


RAW = CASES / "raw"


def test_real_rawfile_is_read():
    vectors = ngspice.read_raw(RAW / "real.raw")
    assert list(vectors) == ["time", "v(in)", "v(out)"]
    assert vectors["time"].dtype == float
    assert list(vectors["v(out)"]) == [0.0, 0.5, 0.75, 0.875]
    assert list(vectors["time"]) == [0.0, 1e-3, 2e-3, 3e-3]


@pytest.mark.parametrize("name", ["real.raw", "complex.raw"])
def test_variable_count_matches_the_list(name):
    header = (RAW / name).read_text().split("Variables:\n")[0]
    assert "No. Variables: 3" in header
    assert len(ngspice.read_raw(RAW / name)) == 3


def test_complex_rawfile_is_read():
    vectors = ngspice.read_raw(RAW / "complex.raw")
    frequency = vectors["frequency"]
    assert vectors["v(out)"].dtype == complex
    assert list(frequency.real) == [10.0, 100.0, 1000.0] and not frequency.imag.any()
    assert vectors["v(out)"] == pytest.approx(1 / (1 + 1j * frequency / 100), rel=1e-12)
    assert vectors["i(vin)"][1] == -5e-4 - 5e-4j


def test_rawfiles_written_by_ngspice_are_read(tmp_path):
    deck = ("v1 a 0 dc 1 ac 1\nr1 a b 1k\nc1 b 0 1u\n.control\nset filetype=ascii\n"
            "op\nwrite op.raw v(a) v(b)\nac dec 10 10 1k\nwrite ac.raw v(b) i(v1)\necho \"done = 1\"\n.endc")
    ngspice.run(deck, tmp_path)

    point = ngspice.read_raw(tmp_path / "op.raw")
    assert point["v(b)"] == pytest.approx([1.0])

    sweep = ngspice.read_raw(tmp_path / "ac.raw")
    frequency = sweep["frequency"].real
    assert len(frequency) == 21
    expected = 1 / (1 + 2j * np.pi * frequency * 1e-3)
    assert sweep["v(b)"] == pytest.approx(expected, rel=1e-9)
    assert sweep["i(v1)"] == pytest.approx(-(1 - expected) / 1e3, rel=1e-9)


@pytest.mark.parametrize("name, words", [
    ("truncated.raw", "values where 3 points"),
    ("point_count.raw", "values where 5 points"),
    ("garbled_real.raw", "garbled value"),
    ("garbled_complex.raw", "garbled value"),
    ("misnumbered.raw", "point 2 is numbered 1"),
    ("nan_real.raw", "not finite"),
    ("inf_complex.raw", "not finite"),
    ("no_points.raw", "no points"),
    ("extra_variable.raw", "header gives 4 variables where 3 are listed"),
    ("missing_variable.raw", "header gives 2 variables where 3 are listed"),
    ("extra_variable_complex.raw", "header gives 4 variables where 3 are listed"),
    ("missing_variable_complex.raw", "header gives 2 variables where 3 are listed"),
    ("no_variable_count.raw", "no variable count"),
    ("garbled_variable_count.raw", "no variable count"),
])
def test_broken_rawfile_fails(name, words):
    with pytest.raises(ngspice.SimulationError, match=re.escape(words)) as caught:
        ngspice.read_raw(RAW / name)
    assert name in str(caught.value)


def test_missing_rawfile_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="absent.raw: can't be read"):
        ngspice.read_raw(tmp_path / "absent.raw")


# values of 0 V are all zero bytes, which decode as text where 1 V does not
@pytest.mark.parametrize("volts", [1, 0])
def test_binary_rawfile_fails(tmp_path, volts):
    deck = (f"v1 a 0 {volts}\nr1 a 0 1k\n.control\nset filetype=binary\nop\nwrite op.raw v(a)\n"
            "echo \"done = 1\"\n.endc")
    ngspice.run(deck, tmp_path)
    with pytest.raises(ngspice.SimulationError, match="op.raw: not an ASCII rawfile"):
        ngspice.read_raw(tmp_path / "op.raw")


def test_text_that_is_not_a_rawfile_fails(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("Circuit: titrello run\nDoing analysis at TEMP = 27.000000\n")
    with pytest.raises(ngspice.SimulationError, match="not an ASCII rawfile"):
        ngspice.read_raw(path)
