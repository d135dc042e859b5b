"""The two-phase clock: its rendered devices, and its bench's figures against the bench's own waveforms."""

import re

import numpy as np
import pytest

from conftest import ROOT, bench_parameters, edited_design
from titrello import netlist, ngspice, plan, spec

BENCH = ROOT / "benches" / "clock.sp"
PERIOD = 100e-6
WINDOW = (100e-6, 200e-6)
CLK_EDGES = (125e-6, 175e-6)
OUTPUTS = ("phi1", "phi1b", "phi2", "phi2b")


@pytest.fixture(scope="module")
def typical(cells, tmp_path_factory):
    """Printed figures and ASCII waveforms of the clock bench at typical."""
    folder = tmp_path_factory.mktemp("clock")
    body = plan.bench_body(BENCH, bench_parameters())
    saved = " ".join(["v(vdd)", "v(clk)", *(f"v({name})" for name in OUTPUTS), "i(vclock)"])
    body = body.replace(".endc", f"set filetype=ascii\nwrite clock.raw {saved}\nwrite nodes.raw all\n.endc", 1)
    loads = [cells[name] for name in ("clock_phases", "input_chopper", "output_chopper")]
    figures = ngspice.run(ngspice.header(spec.load_spec().corner("typical"), loads) + body, folder)
    waves = ngspice.read_raw(folder / "clock.raw")
    return figures, waves, ngspice.read_raw(folder / "nodes.raw")


def resampled(waves, start, stop, step):
    grid = np.arange(start, stop, step)
    return grid, {name: np.interp(grid, waves["time"], waves[f"v({name})"]) for name in ("clk", *OUTPUTS)}


def shortest_run(flags, step):
    """Length of the shortest run of True that starts and ends inside the record."""
    edges = np.diff(flags.astype(int))
    starts, stops = np.flatnonzero(edges == 1), np.flatnonzero(edges == -1)
    stops = stops[stops > starts[0]]
    return min(stop - start for start, stop in zip(starts, stops)) * step


def test_every_pmos_of_the_cell_is_at_least_1_um_long(cells):
    devices = [line.split() for line in cells["clock_phases"].read_text().splitlines() if line.startswith("X")]
    lengths = [float(re.search(r"\bl=(\S+)", " ".join(fields)).group(1))
               for fields in devices if "sky130_fd_pr__pfet_01v8_lvt" in fields]
    assert len(lengths) == 23
    assert min(lengths) >= 1.0
    assert not any(field.startswith("m=") for fields in devices for field in fields)


def test_a_short_clock_pmos_is_refused(tmp_path):
    design = edited_design(tmp_path, "clock_phases.hold.p", "l", "0.9")
    with pytest.raises(netlist.DesignError, match=r"clock_phases\.hold\.p\.l is 0\.9 um, under the 1\.0 um minimum"):
        netlist.write_netlists(design, tmp_path / "build", ROOT / "cells")


def test_phases_never_overlap(typical):
    _, waves, _ = typical
    half = waves["v(vdd)"][0] / 2
    high = {name: waves[f"v({name})"] > half for name in OUTPUTS}
    assert not np.any(high["phi1"] & high["phi2"])
    assert not np.any(~high["phi1b"] & ~high["phi2b"])
    assert not np.any(~high["phi1b"] & ~high["phi1"])
    assert not np.any(~high["phi2b"] & ~high["phi2"])

    # both phases must also have been asserted, or the checks above hold trivially
    assert high["phi1"].any() and high["phi2"].any()


def test_non_overlap_against_the_gaps_of_the_waveforms(typical):
    figures, waves, _ = typical
    half = waves["v(vdd)"][0] / 2
    step = 10e-12
    gaps = []
    for edge in CLK_EDGES:
        _, wave = resampled(waves, edge - 1e-6, edge + 2e-6, step)
        gaps.append(shortest_run((wave["phi1"] < half) & (wave["phi2"] < half), step))
        gaps.append(shortest_run((wave["phi1b"] > half) & (wave["phi2b"] > half), step))
    assert figures["non_overlap_ns"][0] == pytest.approx(min(gaps) * 1e9, abs=0.2)
    assert figures["non_overlap_ns"][0] > 5


def test_duty_against_the_high_time_of_the_waveforms(typical):
    figures, waves, _ = typical
    half = waves["v(vdd)"][0] / 2
    _, wave = resampled(waves, *WINDOW, 1e-9)

    # 0.005 % is 5 ns of the period, far under the 0.08 % that a low time read as high time would give
    for name in ("phi1", "phi2"):
        high = 100 * np.mean(wave[name] > half)
        assert figures[f"duty_{name}_pct"][0] == pytest.approx(high, abs=0.005)
        assert 49.5 < high < 50.0


def test_edge_against_the_last_output_to_settle(typical):
    figures, waves, _ = typical
    vdd = waves["v(vdd)"][0]
    step = 10e-12
    settled = []
    for edge in CLK_EDGES:
        grid, wave = resampled(waves, edge - 100e-9, edge + 2e-6, step)
        start = grid[np.argmax(np.abs(np.diff(np.sign(wave["clk"] - vdd / 2))) > 0) + 1]
        moving = np.any([(wave[name] > 0.1 * vdd) & (wave[name] < 0.9 * vdd) for name in OUTPUTS], axis=0)
        settled.append(grid[np.flatnonzero(moving)[-1] + 1] - start)
    assert figures["edge_ns"][0] == pytest.approx(max(settled) * 1e9, abs=0.2)


def test_supply_current_against_the_charge_drawn(typical):
    figures, waves, _ = typical
    inside = (waves["time"] >= WINDOW[0]) & (waves["time"] <= WINDOW[1])
    charge = -np.trapezoid(waves["i(vclock)"][inside], waves["time"][inside])
    assert figures["supply_current_ua"][0] == pytest.approx(charge / PERIOD * 1e6, rel=0.02)


def test_every_node_of_the_cell_stays_near_the_supplies(typical):
    # a stack node that floats between edges is where the simulator goes wrong first
    _, waves, nodes = typical
    vdd = waves["v(vdd)"][0]
    inner = {name: values for name, values in nodes.items() if name.startswith("v(xclk.")}
    assert {"v(xclk.t1)", "v(xclk.t2)", "v(xclk.m1)", "v(xclk.n1)"} <= set(inner)
    for name, values in inner.items():
        assert -0.5 < min(values) and max(values) < vdd + 0.5, name
