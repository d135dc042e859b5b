import re

import pytest

from conftest import ROOT
from titrello import deck, kit, ngspice, spec

# a 0.35 um body of 100 um, about 0.57 Mohm at 25 C and typical passives
RESISTOR = "x1 top 0 0 sky130_fd_pr__res_xhigh_po w=0.35 l=100"
MEASURE = """vtop top 0 0.1
{resistor}
.control
op
let ohm = -0.1/i(vtop)
echo "ohm = $&ohm"
.endc
"""


def environment(folder, res="low", temp="125", process="ff", seed=None, netlist="* no cells\n"):
    """The settings that signoff gives a command, with a header and a netlist of its kind in folder."""
    folder.mkdir(parents=True, exist_ok=True)
    section = process + ("_mm" if seed else "")
    passive = deck.PASSIVES.get(res, "typical")
    lines = ngspice.model_lines(section, passive, passive)
    lines += [f".option seed={seed or 1}", f".temp {temp}", ".param vdd=1.2"]
    (folder / "header.spice").write_text("\n".join(lines) + "\n")
    (folder / "cells.spice").write_text(netlist)
    return {"SIGNOFF_DIR": str(folder), "SIGNOFF_HEADER": str(folder / "header.spice"),
            "SIGNOFF_NETLIST": str(folder / "cells.spice"), "SIGNOFF_PROCESS": process, "SIGNOFF_RES": res,
            "SIGNOFF_TEMP": temp}


def measured(folder, settings, body=MEASURE.format(resistor=RESISTOR)):
    path = folder / "bench.sp"
    path.write_text(f"resistor\n{body}.end\n")
    title, text = deck.compose(path, settings)
    return ngspice.run(text, folder, title=title)["ohm"][-1]


# sheet resistance at temperature

@pytest.mark.parametrize("res, process, temp, sheet", [
    # 1700 x (1 + (-1.47e-3 - 5e-7 x 1700) x 100 + 2.7e-6 x 100^2) = 1700 x 0.795
    ("low", "ff", 125, 1351.5),
    # 2300 x (1 + (-1.47e-3 - 5e-7 x 2300) x -65 + 2.7e-6 x 65^2) = 2300 x 1.1817075
    ("high", "ss", -40, 2717.92725),
    # 2000 x (1 + -2.47e-3 x 2 + 2.7e-6 x 4) = 2000 x 0.9950708
    ("typical", "tt", 27, 1990.1416),
    ("typical", "tt", 25, 2000.0),
])
def test_sheet_line_holds_the_bodys_factor_by_hand(res, process, temp, sheet):
    line = kit.sheet_line(res, process, temp)
    found = re.fullmatch(r"\.param sw_sky130_fd_pr__res_xhigh_po_rs = \{(\S+)\}"
                         r" \+ process_mc_factor\*MC_PR_SWITCH\*GAUSS\(0,0\.04,1\)", line)
    assert found, line
    assert float(found.group(1)) == pytest.approx(sheet, rel=1e-7)


def test_sheet_line_of_an_unknown_passive_corner_fails():
    with pytest.raises(kit.KitError, match="res corner 'nominal'"):
        kit.sheet_line("nominal", "tt", 27)


def test_header_carries_the_sheet_line():
    corner = spec.load_spec().corner("fast_hot")
    assert kit.sheet_line("low", "ff", 125) in ngspice.header(corner).splitlines()


def test_body_at_125_c_is_the_kits_factor_below_25_c(tmp_path):
    # a second simulation against the hand calculation: 0.795 with low passives, heads within 0.01 %
    hot = measured(tmp_path / "hot", environment(tmp_path / "hot", "low", "125"))
    cool = measured(tmp_path / "cool", environment(tmp_path / "cool", "low", "25"))
    assert hot / cool == pytest.approx(0.795, rel=2e-4)


def test_body_at_minus_40_c_is_the_kits_factor_above_25_c(tmp_path):
    cold = measured(tmp_path / "cold", environment(tmp_path / "cold", "high", "-40", "ss"))
    cool = measured(tmp_path / "cool", environment(tmp_path / "cool", "high", "25", "ss"))
    assert cold / cool == pytest.approx(1.1817075, rel=2e-4)


def test_mismatch_draws_stay_in_place_under_the_sheet_line(tmp_path):
    # at 25 C the line restates the kit's value, so two mismatched bodies keep their ratio to the last digit
    body = MEASURE.format(resistor=RESISTOR) + "vother other 0 0.1\nx2 other 0 0 sky130_fd_pr__res_xhigh_po w=0.35 l=100\n"
    body = body.replace('echo "ohm = $&ohm"', 'echo "ohm = $&ohm"\nlet ratio = i(vtop)/i(vother)\necho "ratio = $&ratio"')
    settings = environment(tmp_path / "line", "typ", "25", "tt", seed=3)
    path = tmp_path / "bench.sp"
    path.write_text(f"pair\n{body}.end\n")
    title, text = deck.compose(path, settings)
    with_line = ngspice.run(text, tmp_path / "line", title=title)
    without_line = ngspice.run(text.replace(kit.sheet_line("typical", "tt", 25), ""), tmp_path / "plain", title=title)
    assert with_line["ratio"][-1] == without_line["ratio"][-1]
    assert abs(with_line["ratio"][-1] - 1) > 1e-4


# composition

def test_run_holds_header_sheet_line_cells_and_deck_in_order(tmp_path):
    settings = environment(tmp_path / "run", "high", "-40", "ss")
    (tmp_path / "part.spice").write_text("rpart a 0 1k\n")
    path = tmp_path / "bench.sp"
    path.write_text(f"title of the bench\n.include {tmp_path / 'part.spice'}\nvsrc a 0 1\n.end\nafter the end\n")
    title, text = deck.compose(path, settings)
    assert title == "title of the bench"
    assert text.splitlines() == [f".include {(tmp_path / 'run' / 'header.spice').resolve()}",
                                 kit.sheet_line("high", "ss", -40.0),
                                 f".include {(tmp_path / 'run' / 'cells.spice').resolve()}",
                                 "rpart a 0 1k", "vsrc a 0 1"]


def test_project_include_is_found_from_the_root(tmp_path):
    settings = environment(tmp_path / "run")
    path = tmp_path / "bench.sp"
    path.write_text("title\n.include tests/cases/deck/part.spice\n.end\n")
    assert deck.compose(path, settings)[1].splitlines()[3:] == ["* one resistor, included from the project's root",
                                                                "rpart a 0 1k"]


@pytest.mark.parametrize("text, words", [
    ("title\n.lib /opt/models.lib tt\n.end\n", "come from signoff's header"),
    (f"title\n.include {ngspice.MODEL_LIBRARY}\n.end\n", "come from signoff's header"),
    ("title\n.include nokit_part.spice\n.end\n", "nokit_part.spice: can't be read"),
])
def test_deck_that_loads_models_or_a_missing_file_fails(tmp_path, text, words):
    settings = environment(tmp_path / "run")
    path = tmp_path / "bench.sp"
    path.write_text(text)
    with pytest.raises(deck.DeckError, match=re.escape(words)):
        deck.compose(path, settings)


def test_deck_that_includes_itself_fails(tmp_path):
    settings = environment(tmp_path / "run")
    path = tmp_path / "bench.sp"
    (tmp_path / "loop.spice").write_text(f".include {path}\n")
    path.write_text(f"title\n.include {tmp_path / 'loop.spice'}\n.end\n")
    with pytest.raises(deck.DeckError, match="includes itself"):
        deck.compose(path, settings)


@pytest.mark.parametrize("name, value, words", [
    ("SIGNOFF_RES", "nominal", "SIGNOFF_RES is 'nominal'"),
    ("SIGNOFF_TEMP", "125C", "SIGNOFF_TEMP is '125C'"),
    ("SIGNOFF_PROCESS", "nokit", "no section for process 'nokit'"),
])
def test_garbled_setting_fails(tmp_path, name, value, words):
    settings = {**environment(tmp_path / "run"), name: value}
    path = tmp_path / "bench.sp"
    path.write_text("title\nvsrc a 0 1\n.end\n")
    with pytest.raises((deck.DeckError, kit.KitError), match=re.escape(words)):
        deck.compose(path, settings)


@pytest.mark.parametrize("name", ["SIGNOFF_HEADER", "SIGNOFF_NETLIST"])
def test_missing_header_or_netlist_fails(tmp_path, name):
    settings = environment(tmp_path / "run")
    path = tmp_path / "bench.sp"
    path.write_text("title\nvsrc a 0 1\n.end\n")
    (tmp_path / "run" / {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice"}[name]).unlink()
    with pytest.raises(deck.DeckError):
        deck.compose(path, settings)


# inner nets of extracted cells

FLAT = ".subckt chopper_amp a b\nm1 a b 0 0 n\n.ends\n"
HIERARCHICAL = ".subckt ota a b\nm1 a b 0 0 n\n.ends\n.subckt chopper_amp a b\nxota a b ota\n.ends\n"


def test_inner_net_of_an_extracted_cell_is_renamed_as_signoff_names_it():
    body = ["xdut a b chopper_amp", ".save v(xdut.xota.xp) v(xdut.ota_outp) @m.xdut.xota.m1[id]"]
    assert deck.flat_nodes(body, FLAT).splitlines()[1] == ".save v(xdut.xota_xp) v(xdut.ota_outp) @m.xdut.xota.m1[id]"


def test_inner_net_of_a_schematic_is_kept():
    body = ["xdut a b chopper_amp", ".save v(xdut.xota.xp)"]
    assert deck.flat_nodes(body, HIERARCHICAL).splitlines()[1] == ".save v(xdut.xota.xp)"
    assert deck.flat_cells(HIERARCHICAL) == {"ota"}


# the command

def test_command_prints_what_ngspice_printed(tmp_path, monkeypatch, capsys):
    settings = environment(tmp_path / "run", "low", "125", netlist=f".subckt body top\n{RESISTOR}\n.ends\n")
    for name, value in settings.items():
        monkeypatch.setenv(name, value)
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    path = tmp_path / "bench.sp"
    path.write_text("resistor\n" + MEASURE.format(resistor="xbody top body") + ".end\n")
    assert deck.main([str(path)]) == 0
    printed = ngspice.parse_figures(capsys.readouterr().out)
    assert printed["ohm"][-1] == pytest.approx(measured(tmp_path / "again", environment(tmp_path / "again")))
    assert (tmp_path / "run" / "run.sp").read_text().startswith("resistor\n.include ")


def test_command_whose_run_fails_exits_with_1(tmp_path, monkeypatch, capsys):
    for name, value in environment(tmp_path / "run").items():
        monkeypatch.setenv(name, value)
    path = tmp_path / "bench.sp"
    path.write_text("broken\nxbad a b nokit_subcircuit\n.control\nop\n.endc\n.end\n")
    assert deck.main([str(path)]) == 1
    assert "deck: " in capsys.readouterr().err


def test_command_without_signoffs_settings_exits_with_2(tmp_path, monkeypatch, capsys):
    for name in deck.NEEDS:
        monkeypatch.delenv(name, raising=False)
    assert deck.main([str(tmp_path / "bench.sp")]) == 2
    assert "SIGNOFF_DIR" in capsys.readouterr().err
    assert deck.main([]) == 2
