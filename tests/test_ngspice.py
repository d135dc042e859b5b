import pytest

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


def test_run_returns_printed_figures(tmp_path):
    deck = "v1 a 0 2\nr1 a 0 1k\n.control\nop\nlet i = -i(v1)\necho \"current_ma = $&i\"\n.endc"
    figures = ngspice.run(deck, tmp_path)
    assert figures["current_ma"] == [pytest.approx(2e-3)]


def test_run_without_figures_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="no figure"):
        ngspice.run("v1 a 0 1\nr1 a 0 1k\n.op", tmp_path)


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
