"""The cell bench's figures against plain sweeps of the same devices."""

import pytest

from conftest import DESIGN, ROOT
from titrello import ngspice, netlist, spec

BENCH = ROOT / "benches" / "chopper_switch.sp"


def corner(name):
    return spec.load_spec().corner(name)


def sizes():
    return netlist.check_design(netlist.load_design(DESIGN), DESIGN)


def device(name, drain, gate, source, bulk, entry):
    return f"{name} {drain} {gate} {source} {bulk} {entry['device']} w={entry['w']} l={entry['l']} nf={entry['nf']}"


def bench(name, cells, folder):
    body = BENCH.read_text().split("\n", 1)[1].replace("\n.end\n", "\n")
    return ngspice.run(ngspice.header(corner(name), cells.values()) + body, folder)


def test_input_switch_against_a_drain_sweep(cells, tmp_path):
    figures = bench("typical", cells, tmp_path / "bench")
    assert len(figures["input_switch_ohm"]) == 4

    switch = sizes()["input_chopper"]["sw1"]
    deck = ngspice.header(corner("typical")) + "\n".join([
        "vg g 0 {vdd}",
        "vs s 0 0.2",
        "vd d 0 0.2",
        device("x1", "d", "g", "s", "0", switch),
        ".control",
        "dc vd 0.199 0.201 0.001",
        "let slope = (i(vd)[2] - i(vd)[0])/2m",
        "let r = -1/slope",
        "echo \"r_ohm = $&r\"",
        ".endc",
    ])
    plain = ngspice.run(deck, tmp_path / "plain")["r_ohm"][0]
    for value in figures["input_switch_ohm"]:
        assert value == pytest.approx(plain, rel=0.02)


def test_output_gate_against_a_pair_sweep(cells, tmp_path):
    figures = bench("slow_cold", cells, tmp_path / "bench")
    assert len(figures["output_gate_kohm"]) == 4

    gate = sizes()["output_chopper"]
    deck = ngspice.header(corner("slow_cold")) + "\n".join([
        "vdd vdd 0 {vdd}",
        "va a 0 0.6",
        "vb b a 0",
        device("xn", "b", "vdd", "c", "0", gate["tg1.n"]),
        device("xp", "b", "0", "c", "vdd", gate["tg1.p"]),
        "ic c 0 10n",
        ".control",
        "dc va 0.35 0.85 0.005",
        "let r = (v(b) - v(c))/10n",
        "let peak = vecmax(r)/1k",
        "echo \"peak_kohm = $&peak\"",
        ".endc",
    ])
    plain = ngspice.run(deck, tmp_path / "plain")["peak_kohm"][0]
    for value in figures["output_gate_kohm"]:
        assert value == pytest.approx(plain, rel=0.03)
