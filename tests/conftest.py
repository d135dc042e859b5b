import re
from pathlib import Path

import pytest

from titrello import netlist, plan, spec

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "design" / "chopper_amp.toml"
CASES = ROOT / "tests" / "cases"


def edited_design(folder, section, key, value=None):
    """The committed design with one key of one section replaced, or removed where value is None."""
    text = DESIGN.read_text()
    start = text.index(f"[{section}]\n")
    line = re.compile(rf"^{re.escape(key)} = .*\n", re.MULTILINE).search(text, start)
    assert line, f"{section}.{key} is not in the design"
    replacement = "" if value is None else f"{key} = {value}\n"
    path = Path(folder) / "design.toml"
    path.write_text(text[:line.start()] + replacement + text[line.end():])
    return path


@pytest.fixture(scope="session")
def cells(tmp_path_factory):
    """Schematic netlists of the committed design."""
    build = tmp_path_factory.mktemp("build")
    netlist.write_netlists(DESIGN, build, ROOT / "cells")
    return {cell: build / "netlist" / f"{cell}.spice" for cell in netlist.CELLS}


@pytest.fixture
def build(tmp_path):
    return tmp_path / "build"


def bench_timing(path=DESIGN):
    corners = spec.load_spec().corners
    return plan.bench_timing(plan.load_plan(path, corners), corners)


def bench_parameters(timing=None):
    """What titrello netlist writes into build/bench.spice for the committed design, or for timing."""
    return plan.render_bench_parameters(timing or bench_timing(), "the tests")
