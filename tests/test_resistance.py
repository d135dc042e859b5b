"""The resistor check on hand-written netlists, and its simulated value against the kit's formula."""

import re

import pytest

from conftest import CASES
from titrello import cli, resistance, spec
from titrello.ngspice import SimulationError

FOLDER = CASES / "resistance"
SCHEMATIC = FOLDER / "schematic.spice"
COMPARED = ("extracted", "dummies_reversed", "inside_high", "past_high", "inside_low", "past_low", "missing",
            "extra")

# R = rsheet*(1 + tb1*dT + tb2*dT**2)*leff/weff + 2*rhead0*(1 + tc1*dT + tc2*dT**2), from sky130_fd_pr__res_xhigh_po in
# $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_resistors.spice, which the header includes. The copy
# under libs.tech/ngspice (libs.ref/.../sky130_fd_pr__res_xhigh_po.model.spice) has the same sheet, lengths
# and heads.
#   rsheet = 2000 ohm/sq, leff = l - 0.0592 um, weff = w - 0.056 um
#   rhead0 = 188.2/(weff + 1.41) ohm for w of 0.69 um or more, heads tc1 = -4.3e-4/K and tc2 = -1.3e-5/K^2 from 25 C
#   body tb1 = -1.47e-3 - 5e-7*rsheet = -2.47e-3/K and tb2 = 2.7e-6/K^2 from 25 C, which ngspice leaves out of
#   the body, whose value depends on its own voltage, and the header puts into the sheet resistance
# The body's voltage coefficient moves it by a part in 1e7 at 0.1 V. A factor of 2 or w and l swapped (about
# 100 ohm) are far outside the tolerance.
RSHEET_OHM = 2000.0
HEAD_OHM_UM = 188.2
HEAD_TC1 = -4.3e-4
HEAD_TC2 = -1.3e-5
BODY_TC1 = -2.47e-3
BODY_TC2 = 2.7e-6
HAND_TOLERANCE = 1e-4


def typical():
    return spec.load_spec().corner("typical")


def hand_resistance(width, length, temp):
    weff = width - 0.056
    leff = length - 0.0592
    rise = temp - 25.0
    head = HEAD_OHM_UM / (weff + 1.41) * (1 + HEAD_TC1 * rise + HEAD_TC2 * rise**2)
    return RSHEET_OHM * (1 + BODY_TC1 * rise + BODY_TC2 * rise**2) * leff / weff + 2 * head


@pytest.fixture(scope="module")
def netlists():
    return {name: resistance.read_resistors(FOLDER / f"{name}.spice") for name in ("schematic", *COMPARED)}


@pytest.fixture(scope="module")
def values(netlists, tmp_path_factory):
    """Every geometry of every case in one run at typical."""
    everything = [resistor for resistors in netlists.values() for resistor in resistors]
    return resistance.resistances(everything, typical(), tmp_path_factory.mktemp("resistance"))


def rows_of(netlists, values, name):
    return {row.instance or row.partner: row for row in
            resistance.compare(netlists["schematic"], netlists[name], values)}


# limits

@pytest.mark.parametrize("name, verdict, low, high", [
    ("inside_high", "pass", 0.4, 0.5),
    ("past_high", "fail", 0.5, 0.6),
    ("inside_low", "pass", -0.5, -0.4),
    ("past_low", "fail", -0.6, -0.5),
])
def test_limit(netlists, values, name, verdict, low, high):
    rows = rows_of(netlists, values, name)
    assert low < rows["Xra"].deviation * 100 < high
    assert rows["Xra"].verdict == verdict
    assert all(row.verdict == "pass" for instance, row in rows.items() if instance != "Xra")

    failures = resistance.failures(rows.values())
    assert len(failures) == (verdict == "fail")
    assert all(failure.startswith("Xra ") for failure in failures)


def test_exact_layout_passes(netlists, values):
    rows = rows_of(netlists, values, "extracted")
    assert set(rows) == {"Xra", "Xrb", "Xdummy1", "Xdummy2"}
    assert {instance: row.partner for instance, row in rows.items()} == {
        "Xra": "X1", "Xrb": "X5", "Xdummy1": "X0", "Xdummy2": "X4"}
    assert all(abs(row.deviation) < 1e-6 for row in rows.values())
    assert resistance.failures(rows.values()) == []


# pairing

@pytest.mark.parametrize("name", ["extracted", "dummies_reversed"])
def test_equal_nets_pair_by_value(netlists, values, name):
    rows = rows_of(netlists, values, name)
    extracted = {resistor.name: resistor.length for resistor in netlists[name]}
    assert extracted[rows["Xdummy1"].partner] == 50
    assert extracted[rows["Xdummy2"].partner] == 100
    assert rows["Xdummy1"].verdict == rows["Xdummy2"].verdict == "pass"


def test_missing_instance(netlists, values):
    rows = rows_of(netlists, values, "missing")
    assert rows["Xrb"].verdict == "missing"
    assert [failure.split()[0] for failure in resistance.failures(rows.values())] == ["Xrb"]


def test_extra_instance(netlists, values):
    rows = rows_of(netlists, values, "extra")
    assert rows["X6"].verdict == "extra"
    assert [row.verdict for instance, row in rows.items() if instance != "X6"] == ["pass"] * 4
    failures = resistance.failures(rows.values())
    assert len(failures) == 1 and "X6 (A C VSS)" in failures[0]


# inputs that stop the check

@pytest.mark.parametrize("name, message", [
    ("no_length", "X1 has no l"),
    ("unread_width", "no width that can be read"),
    ("no_ends", "has no .ends"),
    ("no_resistor", "holds no sky130_fd_pr__res_* instance"),
    ("leading_continuation", "leading_continuation.spice:1: a continuation line with nothing to continue"),
    ("absent", "can't be read"),
])
def test_unreadable_netlist(name, message):
    with pytest.raises(resistance.ResistanceError, match=re.escape(message)):
        resistance.read_resistors(FOLDER / f"{name}.spice")


def test_missing_file_exits_non_zero(tmp_path, capsys):
    code = cli.main(["resistance", "--schematic", str(SCHEMATIC), "--extracted", str(FOLDER / "absent.spice"),
                     "--work", str(tmp_path)])
    assert code == 2
    assert "absent.spice: can't be read" in capsys.readouterr().err


def test_simulation_failure_raises(tmp_path):
    resistors = resistance.read_resistors(FOLDER / "nokit.spice")
    with pytest.raises(SimulationError):
        resistance.resistances(resistors, typical(), tmp_path)


# command

@pytest.mark.parametrize("name, code", [("inside_low", 0), ("past_low", 1)])
def test_command(tmp_path, capsys, name, code):
    assert cli.main(["resistance", "--schematic", str(SCHEMATIC), "--extracted", str(FOLDER / f"{name}.spice"),
                     "--work", str(tmp_path)]) == code
    printed = capsys.readouterr()
    table = {line.split()[0]: line.split() for line in printed.out.splitlines()[2:]}
    assert set(table) == {"instance", "Xra", "Xrb", "Xdummy1", "Xdummy2"}
    assert table["Xra"][-1] == ("pass" if code == 0 else "fail")
    assert ("Xra (A B VSS)" in printed.err) == (code == 1)


# simulated value

def test_straight_resistor_against_hand_calculation(netlists, values):
    xra = next(resistor for resistor in netlists["schematic"] if resistor.name == "Xra")
    assert (xra.width, xra.length) == (5.73, 113.55)
    expected = hand_resistance(xra.width, xra.length, typical().temp)
    assert values[xra.geometry] == pytest.approx(expected, rel=HAND_TOLERANCE)
