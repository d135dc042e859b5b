import math
import re
import shutil

import pytest

from conftest import DESIGN, edited_design
from titrello import kit, plan, spec

SPEC = spec.load_spec()


def assumed(path=DESIGN):
    return plan.load_plan(path, SPEC.corners)


def edited_models(folder, old, new):
    """The kit's resistor models with one piece of text replaced."""
    text = kit.RESISTOR_MODELS.read_text()
    assert old in text, f"{old!r} is not in the kit's resistor models"
    path = folder / "models_resistors.spice"
    path.write_text(text.replace(old, new, 1))
    return path


def edited_library(folder, old="", new=""):
    """A copy of the model library whose nominal resistor parameters have one piece of text replaced."""
    library = folder / "sky130.lib.spice"
    shutil.copy(kit.LIBRARY, library)
    parameters = kit.LIBRARY.parent / "continuous" / "parameters_res_nom.spice"
    text = parameters.read_text()
    assert old in text
    (folder / "continuous").mkdir()
    (folder / "continuous" / "parameters_res_nom.spice").write_text(text.replace(old, new, 1))
    return library


# the kit's own figures

@pytest.mark.parametrize("res, sheet", [("typical", 2000.0), ("high", 2300.0), ("low", 1700.0)])
def test_body_tc1_follows_the_sheet_resistance(res, sheet):
    assert kit.sheet_resistance(res) == pytest.approx(sheet)
    body = kit.xhigh_po(res)["body"]
    assert body.tc1 == pytest.approx(-1.47e-3 - 5e-7 * sheet)
    assert body.tc2 == pytest.approx(2.7e-6)
    assert body.tnom == 25.0


def test_heads_have_their_own_coefficients():
    head = kit.xhigh_po()["head"]
    assert (head.tc1, head.tc2, head.tnom) == pytest.approx((-4.3e-4, -1.3e-5, 25.0))


def test_body_is_17_percent_higher_at_minus_40():
    # 1 + 2.47e-3 x 65 + 2.7e-6 x 65^2 = 1.1719575, and 1 - 2.47e-3 x 100 + 2.7e-6 x 100^2 = 0.78 at 125 C
    body = kit.xhigh_po()["body"]
    assert body.factor(-40) == pytest.approx(1.1719575)
    assert body.factor(125) == pytest.approx(0.78)
    assert body.factor(25) == 1.0


# the design against the kit

def test_design_coefficients_are_the_kits():
    assert kit.disagreements(assumed(), kit.xhigh_po()["body"]) == []


@pytest.mark.parametrize("key, value", [
    ("res_tc1_per_k", "-2.5e-3"),
    ("res_tc1_per_k", "-1.47e-3"),
    ("res_tc2_per_k2", "0.0"),
    ("res_tc2_per_k2", "-2.7e-6"),
    ("res_tc_nominal_c", "27.0"),
])
def test_a_coefficient_other_than_the_kits_fails(tmp_path, key, value):
    design = edited_design(tmp_path, "plan", key, value)
    found = kit.disagreements(assumed(design), kit.xhigh_po()["body"])
    assert len(found) == 1 and f"plan.{key}" in found[0]


@pytest.mark.parametrize("key, field", [("res_tc1_per_k", "tc1"), ("res_tc2_per_k2", "tc2")])
def test_agreement_just_inside_and_just_past(key, field):
    body = kit.xhigh_po()["body"]
    expected = getattr(body, field)
    inside = {**assumed(), key: expected * (1 + 0.5 * kit.AGREEMENT)}
    past = {**assumed(), key: expected * (1 + 2 * kit.AGREEMENT)}
    assert kit.disagreements(inside, body) == []
    assert kit.disagreements(past, body) != []


def test_missing_design_coefficient_is_named():
    coefficients = assumed()
    del coefficients["res_tc2_per_k2"]
    assert kit.disagreements(coefficients, kit.xhigh_po()["body"]) == [
        "plan.res_tc2_per_k2 is missing; the kit gives 2.7e-06"]


# logical lines

def test_numbered_lines_drop_comments_and_join_continuations():
    text = ("* title\n"
            "R1 a b 1k $ inline\n"
            "+ tc1=0 ; tail\n"
            "\n"
            "C1 a 0 1p\n")
    assert kit.numbered_lines(text) == [(2, "R1 a b 1k tc1=0"), (5, "C1 a 0 1p")]
    assert kit.logical_lines(text) == ["R1 a b 1k tc1=0", "C1 a 0 1p"]


def test_leading_continuation_stays_a_line():
    assert kit.numbered_lines("+ w=1\nR1 a b 1k\n") == [(1, "+ w=1"), (2, "R1 a b 1k")]


# kit files that can't be read

def test_missing_model_file_fails(tmp_path):
    with pytest.raises(kit.KitError, match="models_resistors.spice: can't be read"):
        kit.xhigh_po(models=tmp_path / "models_resistors.spice")


@pytest.mark.parametrize("old, new, words", [
    (".subckt  sky130_fd_pr__res_xhigh_po ", ".subckt  sky130_fd_pr__res_other_po ",
     "subcircuit sky130_fd_pr__res_xhigh_po is defined 0 times"),
    (".ends sky130_fd_pr__res_xhigh_po", "* .ends", "has no .ends"),
    ("tc2 = 2.7e-6 tnom = 25\n", "tnom = 25\n", "model resbody has no tc2"),
    ("tc2 = 2.7e-6 tnom = 25\n", "tc2 = 2.7e-6x tnom = 25\n", "can't parse '2.7e-6x'"),
    ("tc2 = 2.7e-6 tnom = 25\n", "tc2 = 2.7e-6 tnom = 25 ]\n", "can't parse model resbody"),
    ("5e-7*sw_sky130_fd_pr__res_xhigh_po_rs}", "5e-7*}", "can't parse"),
    ("5e-7*sw_sky130_fd_pr__res_xhigh_po_rs}", "5e-7*sw_rs}", "sw_rs in"),
    (".model resbody r tc1", ".model resbody d tc1", "model resbody is of type d, not r"),
    (".model reshead r", "* .model reshead r", "model reshead is defined 0 times"),
])
def test_garbled_model_fails(tmp_path, old, new, words):
    models = edited_models(tmp_path, old, new)
    with pytest.raises(kit.KitError, match=re.escape(words)) as failure:
        kit.xhigh_po(models=models)
    assert str(models) in str(failure.value)


def test_unknown_process_fails():
    with pytest.raises(kit.KitError, match="no section for process 'nokit'"):
        kit.sheet_resistance(process="nokit")


def test_unknown_res_corner_fails():
    with pytest.raises(kit.KitError, match="res corner 'nokit'"):
        kit.sheet_resistance(res="nokit")


def test_monte_carlo_section_is_refused():
    with pytest.raises(kit.KitError, match="draws the sheet resistance at random"):
        kit.sheet_resistance(process="mc")


def test_missing_parameter_file_fails(tmp_path):
    library = tmp_path / "sky130.lib.spice"
    shutil.copy(kit.LIBRARY, library)
    with pytest.raises(kit.KitError, match="parameters_res_high.spice: can't be read"):
        kit.sheet_resistance(res="high", library=library)


def test_section_without_its_switch_fails(tmp_path):
    library = tmp_path / "sky130.lib.spice"
    text = kit.LIBRARY.read_text()
    assert text.index(".lib tt\n") < text.index(".param MC_PR_SWITCH=0") < text.index(".endl tt")
    library.write_text(text.replace(".param MC_PR_SWITCH=0\n", "", 1))
    with pytest.raises(kit.KitError, match="section tt does not set MC_PR_SWITCH"):
        kit.sheet_resistance(library=library)


def test_edited_library_copy_reads_as_the_kit(tmp_path):
    assert kit.sheet_resistance(library=edited_library(tmp_path)) == 2000.0


@pytest.mark.parametrize("old, new, words", [
    (".param sw_sky130_fd_pr__res_xhigh_po_rs", "* .param sw_sky130_fd_pr__res_xhigh_po_rs",
     "is defined 0 times"),
    ("{2000.0+corner_factor*0.0}", "{2000.0+corner_factor*}", "can't parse"),
    ("{2000.0+corner_factor*0.0}", "{2k+corner_factor*0.0}", "can't parse"),
    ("GAUSS(0,0.04,1)\n.param sw_poly", "LOG(0,0.04,1)\n.param sw_poly", "can't evaluate 'LOG"),
])
def test_garbled_parameter_file_fails(tmp_path, old, new, words):
    library = edited_library(tmp_path, old, new)
    with pytest.raises(kit.KitError, match=re.escape(words)):
        kit.sheet_resistance(library=library)


def test_res_xhigh_po_body_has_no_thermal_noise_in_ngspice(tmp_path):
    # the noise bench adds the resistor noise by calculation because of this; R1 of the loop is the case
    from titrello import ngspice

    deck = ngspice.header(SPEC.corner("typical")) + "\n".join([
        "vb top 0 dc 0.6 ac 1",
        "xr top 0 0 sky130_fd_pr__res_xhigh_po w=1 l=19",
        "rfeed top out 1e12 noisy=0",
        "xrnoise out 0 0 sky130_fd_pr__res_xhigh_po w=1 l=19",
        ".control",
        "op",
        "let resistance = 0.6/abs(i(vb))",
        'echo "resistance_ohm = $&resistance"',
        "noise v(out) vb lin 3 1k 2k 1",
        "setplot previous",
        "let density = mean(onoise_spectrum)",
        'echo "density_v = $&density"',
        ".endc",
    ])
    figures = ngspice.run(deck, tmp_path)
    resistance = figures["resistance_ohm"][0]
    ideal_nv = math.sqrt(4 * 1.380649e-23 * 300.15 * resistance) * 1e9
    assert resistance == pytest.approx(40e3, rel=0.05)
    assert ideal_nv == pytest.approx(25.7, rel=0.05)
    assert figures["density_v"][0] * 1e9 < 0.1 * ideal_nv
