"""The output chopper demodulating a constant OTA offset with an uneven clock."""

import pytest

from titrello import ngspice, spec, theory

F_CK = 10e3
OFFSET = 0.21


def clock(name, phase, duty, inverted=False):
    period = 1 / F_CK
    low, high = ("{vdd}", "0") if inverted else ("0", "{vdd}")
    if phase == "phase2":
        delay = duty * period
        width = (1 - duty) * period
    else:
        delay, width = 0, duty * period
    return f"v{name} {name} 0 pulse({low} {high} {delay:g} 1n 1n {width - 2e-9:g} {period:g})"


@pytest.mark.parametrize("duty", [0.49, 0.51])
def test_demodulated_offset_follows_the_duty_cycle(tmp_path, cells, duty):
    corner = spec.load_spec().corner("typical")
    deck = ngspice.header(corner, [cells["output_chopper"]]) + "\n".join([
        "vdd vdd 0 {vdd}",
        f"vinp inp 0 {0.6 + OFFSET / 2}",
        f"vinn inn 0 {0.6 - OFFSET / 2}",
        clock("phi1", "phase1", duty),
        clock("phi1b", "phase1", duty, inverted=True),
        clock("phi2", "phase2", duty),
        clock("phi2b", "phase2", duty, inverted=True),
        "xdut inp inn outp outn phi1 phi1b phi2 phi2b vdd 0 output_chopper",
        "rp outp 0 1meg",
        "rn outn 0 1meg",
        ".tran 0.2u 1m 0 0.2u",
        ".control",
        "run",
        "let difference = v(outp) - v(outn)",
        "meas tran mean_v avg difference from=0 to=1m",
        ".endc",
    ])
    mean = ngspice.run(deck, tmp_path / "run")["mean_v"][0]
    assert mean == pytest.approx(theory.duty_cycle_offset(duty, OFFSET), rel=0.05)
