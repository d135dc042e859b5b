import re

import pytest

from conftest import CASES, DESIGN, ROOT, edited_design
from titrello import cli, netlist

TEMPLATES = ROOT / "cells"


def write(design, build):
    return netlist.write_netlists(design, build, TEMPLATES)


def assert_fails(design, build, *words):
    with pytest.raises(netlist.DesignError) as caught:
        write(design, build)
    for word in (str(design),) + words:
        assert word in str(caught.value)
    assert not build.exists()


def test_committed_design_writes_every_cell_and_params(build):
    written = write(DESIGN, build)
    assert {path.name for path in written} == {"input_chopper.spice", "output_chopper.spice", "ota.spice",
                                               "bias.spice", "clock_phases.spice", "gain_resistors.spice",
                                               "output_filter.spice", "chopper_amp.spice", "params.tcl"}

    inputs = (build / "netlist" / "input_chopper.spice").read_text()
    assert "Xsw1 INP PHI1 OUTP VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16" in inputs
    outputs = (build / "netlist" / "output_chopper.spice").read_text()
    assert "Xtg3p INP PHI2B OUTN VDD sky130_fd_pr__pfet_01v8_lvt w=360 l=0.5 nf=72 ad=52.2 as=53.65" in outputs
    params = (build / "params.tcl").read_text()
    assert "set param(output_chopper.tg4.n.nf) 36\n" in params
    assert "$" not in inputs + outputs


def test_one_switch_differs_from_the_others(tmp_path, build):
    write(edited_design(tmp_path, "input_chopper.sw1", "l", "7.0"), build)
    inputs = (build / "netlist" / "input_chopper.spice").read_text().splitlines()
    assert [line.split()[7] for line in inputs if line.startswith("Xsw")] == ["l=7", "l=0.35", "l=0.35", "l=0.35"]
    params = (build / "params.tcl").read_text()
    assert "set param(input_chopper.sw1.l) 7\n" in params
    assert "set param(input_chopper.sw2.l) 0.35\n" in params


def test_length_at_the_limit_passes(tmp_path, build):
    write(edited_design(tmp_path, "output_chopper.tg2.n", "l", "0.35"), build)


@pytest.mark.parametrize("section", ["input_chopper.sw4", "output_chopper.tg1.p"])
def test_length_just_under_the_limit_fails(tmp_path, build, section):
    assert_fails(edited_design(tmp_path, section, "l", "0.349"), build, f"{section}.l", "0.35 um minimum")


def test_finger_width_at_and_under_the_model_minimum(tmp_path, build):
    write(edited_design(tmp_path, "input_chopper.sw2", "w", "0.84"), build)
    assert_fails(edited_design(tmp_path, "input_chopper.sw2", "w", "0.83"), tmp_path / "second",
                 "input_chopper.sw2.w")


@pytest.mark.parametrize("section, key", [
    ("input_chopper.sw3", "nf"),
    ("input_chopper.sw1", "device"),
    ("output_chopper.tg4.p", "w"),
])
def test_missing_key_fails(tmp_path, build, section, key):
    assert_fails(edited_design(tmp_path, section, key), build, f"{section}.{key} is missing")


def test_missing_switch_fails(tmp_path, build):
    text = DESIGN.read_text().replace("[output_chopper.tg4.p]", "[output_chopper.tg5.p]")
    design = tmp_path / "design.toml"
    design.write_text(text)
    assert_fails(design, build, "output_chopper.tg4.p")


@pytest.mark.parametrize("key, value", [
    ("w", '"ten"'), ("l", "nan"), ("l", "true"), ("nf", "2.5"), ("nf", "0"),
])
def test_value_that_is_not_a_size_fails(tmp_path, build, key, value):
    assert_fails(edited_design(tmp_path, "input_chopper.sw2", key, value), build, f"input_chopper.sw2.{key}")


@pytest.mark.parametrize("device", ['"nfet_01v8"', '"nokit_nfet"'])
def test_device_outside_the_four_fails(tmp_path, build, device):
    assert_fails(edited_design(tmp_path, "input_chopper.sw1", "device", device), build,
                 "input_chopper.sw1.device", "uses only")


def test_device_of_the_wrong_kind_for_its_switch_fails(tmp_path, build):
    assert_fails(edited_design(tmp_path, "output_chopper.tg3.n", "device", '"pfet_01v8_lvt"'), build,
                 "output_chopper.tg3.n.device", "must be nfet_01v8_lvt")
    assert_fails(edited_design(tmp_path, "input_chopper.sw3", "device", '"res_xhigh_po"'), build,
                 "input_chopper.sw3.device")


def test_unknown_key_fails(tmp_path, build):
    text = DESIGN.read_text().replace("[input_chopper.sw2]\n", "[input_chopper.sw2]\nm = 2\n")
    design = tmp_path / "design.toml"
    design.write_text(text)
    assert_fails(design, build, "input_chopper.sw2.m")


def test_garbled_toml_fails(build):
    assert_fails(CASES / "garbled_design.toml", build, "not valid TOML")


def test_design_that_is_not_text_fails(tmp_path, build):
    design = tmp_path / "design.toml"
    design.write_bytes(b"[input_chopper.sw1]\ndevice = \"nfet\xff\"\n")
    assert_fails(design, build, "not valid TOML")


def test_missing_file_fails(tmp_path, build):
    assert_fails(tmp_path / "absent.toml", build, "can't be read")


def test_template_placeholder_without_value_fails(tmp_path, build):
    templates = tmp_path / "cells"
    templates.mkdir()
    for cell in netlist.CELLS:
        (templates / f"{cell}.spice").write_text((TEMPLATES / f"{cell}.spice").read_text())
    (templates / "output_chopper.spice").write_text("Xtg5n a b c d ${tg5_n_device}\n")
    with pytest.raises(netlist.DesignError, match="tg5_n_device"):
        netlist.write_netlists(DESIGN, build, templates)
    assert not build.exists()


def test_command_reports_bad_design_and_exits_non_zero(tmp_path, build, capsys):
    design = edited_design(tmp_path, "input_chopper.sw4", "l", "0.349")
    assert cli.main(["netlist", "--design", str(design), "--build", str(build)]) == 2
    error = capsys.readouterr().err
    assert str(design) in error and "input_chopper.sw4.l" in error
    assert not build.exists()


def test_committed_design_writes_the_ota_and_bias(build):
    write(DESIGN, build)
    sizes = netlist.check_design(netlist.load_design(DESIGN), DESIGN)
    ota = (build / "netlist" / "ota.spice").read_text()
    bias = (build / "netlist" / "bias.spice").read_text()
    pair, miller, reftop = sizes["ota"]["pair"], sizes["ota"]["miller"], sizes["bias"]["reftop"]
    assert (f"Xpair1 fp INP tail VDD sky130_fd_pr__pfet_01v8_lvt w={pair['w']:g} l={pair['l']:g} "
            f"nf={pair['nf']} ad=") in ota
    assert f"Xmiller2 xn OUTN sky130_fd_pr__cap_mim_m3_1 w={miller['w']:g} l={miller['l']:g}\n" in ota
    assert f"Xreftop VDD VCMREF VSS sky130_fd_pr__res_xhigh_po w=0.35 l={reftop['l']:g}\n" in bias
    assert "Xpcopy2 VBN VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58\n" in bias
    assert "$" not in ota + bias
    params = (build / "params.tcl").read_text()
    assert "set param(ota.pair_bulk) vdd\n" in params
    assert f"set param(bias.ncasres.l) {sizes['bias']['ncasres']['l']:g}\n" in params


@pytest.mark.parametrize("choice, net", [('"source"', "tail"), ('"vdd"', "VDD")])
def test_pair_bulk_choice_sets_the_pair_bulk(tmp_path, build, choice, net):
    write(edited_design(tmp_path, "ota", "pair_bulk", choice), build)
    ota = (build / "netlist" / "ota.spice").read_text().splitlines()
    assert [line.split()[4] for line in ota if line.startswith("Xpair")] == [net, net]


@pytest.mark.parametrize("choice", ['"VDD"', '"tail"', '"vss"', "1", '["vdd"]', None])
def test_other_pair_bulk_fails(tmp_path, build, choice):
    assert_fails(edited_design(tmp_path, "ota", "pair_bulk", choice), build, "ota.pair_bulk")


@pytest.mark.parametrize("section", ["ota.tail", "ota.trimtail", "bias.pdiode", "bias.pcasdiode"])
def test_blocking_pmos_length_at_and_under_one_micron(tmp_path, build, section):
    write(edited_design(tmp_path, section, "l", "1.0"), build)
    assert_fails(edited_design(tmp_path, section, "l", "0.995"), tmp_path / "second",
                 f"{section}.l", "1.0 um minimum")


@pytest.mark.parametrize("section", ["ota.pair", "ota.cmpair", "ota.casn"])
def test_other_transistor_length_at_and_under_the_model_minimum(tmp_path, build, section):
    write(edited_design(tmp_path, section, "l", "0.35"), build)
    assert_fails(edited_design(tmp_path, section, "l", "0.345"), tmp_path / "second",
                 f"{section}.l", "0.35 um minimum")


@pytest.mark.parametrize("section, key", [("ota.sense", "w"), ("bias.reftop", "w"), ("bias.ncasres", "l")])
def test_resistor_side_at_and_under_the_minimum(tmp_path, build, section, key):
    write(edited_design(tmp_path, section, key, "0.35"), build)
    assert_fails(edited_design(tmp_path, section, key, "0.345"), tmp_path / "second",
                 f"{section}.{key}", "0.35 um minimum")


@pytest.mark.parametrize("section, key", [("ota.miller", "w"), ("ota.miller", "l"), ("ota.trimcap", "w")])
def test_capacitor_side_at_and_under_the_minimum(tmp_path, build, section, key):
    write(edited_design(tmp_path, section, key, "2.0"), build)
    assert_fails(edited_design(tmp_path, section, key, "1.995"), tmp_path / "second",
                 f"{section}.{key}", "2.0 um minimum")


def test_passive_off_the_grid_fails(tmp_path, build):
    assert_fails(edited_design(tmp_path, "ota.sensecap", "w", "6.002"), build, "ota.sensecap.w", "grid")


def test_unknown_key_in_a_passive_fails(tmp_path, build):
    text = DESIGN.read_text().replace("[ota.miller]\n", "[ota.miller]\nnf = 1\n")
    design = tmp_path / "design.toml"
    design.write_text(text)
    assert_fails(design, build, "ota.miller.nf is not a known key")


@pytest.mark.parametrize("section, key", [("ota.sensecap", "l"), ("bias.pcasres", "device")])
def test_missing_key_in_a_passive_fails(tmp_path, build, section, key):
    assert_fails(edited_design(tmp_path, section, key), build, f"{section}.{key} is missing")


@pytest.mark.parametrize("section, device, expected", [
    ("ota.sense", '"nfet_01v8_lvt"', "res_xhigh_po"),
    ("ota.miller", '"pfet_01v8_lvt"', "cap_mim_m3_1"),
    ("bias.reftop", '"cap_mim_m3_1"', "res_xhigh_po"),
    ("ota.pair", '"cap_mim_m3_1"', "pfet_01v8_lvt"),
])
def test_device_of_the_wrong_kind_for_its_entry_fails(tmp_path, build, section, device, expected):
    assert_fails(edited_design(tmp_path, section, "device", device), build,
                 f"{section}.device", f"must be {expected}")


def test_passive_size_that_is_not_a_number_fails(tmp_path, build):
    assert_fails(edited_design(tmp_path, "bias.ncasres", "l", '"38"'), build, "bias.ncasres.l", "not a number")


# repeated resistor segments and capacitor units

def test_resistor_segments_form_one_chain_and_units_sit_side_by_side(tmp_path, build):
    chained = edited_design(tmp_path, "gain_resistors.r2", "snake", "false")
    write(chained, build)
    design = netlist.load_design(chained)
    segments = design["gain_resistors"]["r2"]["segments"]
    lines = (build / "netlist" / "gain_resistors.spice").read_text().splitlines()
    chain = [line.split() for line in lines if line.startswith("Xr2b_")]
    assert len(chain) == segments > 1
    assert chain[0][1] == "OUTB" and chain[-1][2] == "SUMB"
    assert all(chain[k][2] == chain[k + 1][1] for k in range(segments - 1))

    lines = (build / "netlist" / "output_filter.spice").read_text().splitlines()
    units = [line.split() for line in lines if line.startswith("Xc1dn_")]
    assert len(units) == design["output_filter"]["c1d"]["count"]
    assert all(unit[1:3] == ["MIDN", "MIDP"] for unit in units)
    assert "m=" not in "\n".join(lines)


def test_snake_resistor_is_one_device_as_long_as_its_runs(tmp_path, build):
    text = DESIGN.read_text()
    start = text.index("[output_filter.r1]\n")
    end = text.index("\n\n", start)
    entry = '[output_filter.r1]\ndevice = "res_xhigh_po"\nw = 0.35\nl = 113.35\nsegments = 3\nsnake = true'
    path = tmp_path / "design.toml"
    path.write_text(text[:start] + entry + text[end:])
    write(path, build)
    lines = (build / "netlist" / "output_filter.spice").read_text().splitlines()
    assert [line.split() for line in lines if line.startswith("Xr1p")] == [
        ["Xr1p", "INP", "MIDP", "VSS", "sky130_fd_pr__res_xhigh_po", "w=0.35", "l=340.05"]]
    assert "set param(output_filter.r1.snake) 1" in (build / "params.tcl").read_text()


@pytest.mark.parametrize("section, body, message", [
    ("output_filter.r1", 'device = "res_xhigh_po"\nw = 0.35\nl = 113.0\nsegments = 3\nsnake = "yes"', "only a resistor"),
    ("output_filter.c1d", 'device = "cap_mim_m3_1"\nw = 10.0\nl = 10.0\ncount = 3\nsnake = true', "only a resistor"),
])
def test_bad_snake_fails(tmp_path, build, section, body, message):
    text = DESIGN.read_text()
    start = text.index(f"[{section}]\n")
    end = text.index("\n\n", start)
    path = tmp_path / "design.toml"
    path.write_text(text[:start] + f"[{section}]\n{body}" + text[end:])
    assert_fails(path, build, f"{section}.snake", message)


def test_gain_resistors_have_both_sides_and_shorted_dummies(build):
    write(DESIGN, build)
    lines = (build / "netlist" / "gain_resistors.spice").read_text().splitlines()
    assert [line.split()[1:4] for line in lines if line.startswith("Xdummy")] == [["VSS", "VSS", "VSS"]] * 2
    r2a = [line.split() for line in lines if line.startswith("Xr2a")]
    assert len(r2a) == 1 and r2a[0][1:3] == ["OUTA", "SUMA"]


@pytest.mark.parametrize("section, key, value, message", [
    ("output_filter.c1d", "count", "0", "not a whole number of at least 1"),
    ("output_filter.c1d", "count", "2.5", "not a whole number of at least 1"),
    ("gain_resistors.r2", "segments", "true", "not a whole number of at least 1"),
    ("gain_resistors.r2", "segments", None, "segments is missing"),
    ("output_filter.r1", "w", "0.34", "0.35 um minimum"),
])
def test_bad_repeat_or_size_fails(tmp_path, build, section, key, value, message):
    assert_fails(edited_design(tmp_path, section, key, value), build, f"{section}.{key}", message)


# junctions

@pytest.mark.parametrize("width, fingers, areas", [
    # one finger: a drain and a source stripe, 0.29 um long
    (1.0, 1, {"ad": 0.29, "as": 0.29, "pd": 2.58, "ps": 2.58}),
    # two fingers share the drain, and each has its own source
    (10.0, 2, {"ad": 1.45, "as": 2.9, "pd": 10.58, "ps": 21.16}),
    # three fingers: two drains and two sources
    (15.0, 3, {"ad": 2.9, "as": 2.9, "pd": 21.16, "ps": 21.16}),
])
def test_junctions_of_the_fingers(width, fingers, areas):
    assert netlist.junctions(width, fingers) == pytest.approx(areas, rel=1e-12)


def test_every_mos_of_every_cell_carries_its_junctions(build):
    write(DESIGN, build)
    lines = [line for path in (build / "netlist").glob("*.spice") for line in path.read_text().splitlines()
             if re.search(r"sky130_fd_pr__[np]fet_01v8_lvt", line)]
    assert len(lines) > 100
    for line in lines:
        assert re.search(r" nf=\d+ ad=\S+ as=\S+ pd=\S+ ps=\S+$", line), line


def test_a_resistor_or_capacitor_line_gets_no_junctions():
    text = "Xr a b VSS sky130_fd_pr__res_xhigh_po w=0.35 l=10\nXc a b sky130_fd_pr__cap_mim_m3_1 w=5 l=5\n"
    assert netlist.with_junctions(text) == text


def test_clamps_sit_on_every_node_that_only_resistors_and_gates_hold(build):
    write(DESIGN, build)
    text = {cell: (build / "netlist" / f"{cell}.spice").read_text() for cell in ("ota", "bias", "gain_resistors")}
    clamps = {cell: sorted(line.split()[1] for line in cell_text.splitlines() if line.startswith("Xclamp"))
              for cell, cell_text in text.items()}
    assert clamps == {"ota": ["INN", "INN", "INP", "INP", "cms", "cms"], "bias": ["VCMREF", "VCMREF", "nc", "pc"],
                      "gain_resistors": ["INA", "INB"]}


def test_a_clamp_of_a_passive_cell_is_checked_as_a_mos(tmp_path, build):
    design = edited_design(tmp_path, "gain_resistors.clampp", "l", "0.9")
    with pytest.raises(netlist.DesignError, match=r"gain_resistors\.clampp\.l is 0\.9 um, under the 1\.0 um minimum"):
        write(design, build)
