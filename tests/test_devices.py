"""gm/Id tables and the mismatch estimate against direct runs of the same devices."""

import math
import os
import pickle
import re
from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest

from titrello import devices, ngspice, spec

NFET, PFET = "nfet_01v8_lvt", "pfet_01v8_lvt"

# the third pair size, and seeds that the fit does not use
PAIR_SIZE_UM = (40.0, 2.5)
PAIR_SEEDS = range(101, 121)

# sigma from n samples about zero has a log spread of 1/sqrt(2 n); the fit pools 80 samples and the
# direct runs give 20, so three spreads of the log ratio admit 0.59 to 1.70 and reject a factor of 2
OFFSET_LOG_TOLERANCE = 3 * math.sqrt(1 / (2 * len(PAIR_SEEDS))
                                     + 1 / (2 * len(devices.MISMATCH_SEEDS) * len(devices.MISMATCH_SIZES_UM)))


def corner(name):
    return spec.load_spec().corner(name)


@pytest.fixture(scope="session")
def cache(tmp_path_factory):
    return tmp_path_factory.mktemp("devices")


def direct_op(device, bias_corner, length, width, current, vds, vsb, folder):
    """|VGS|, gm and id of one device, its gate servoed so that it carries current at the given |VDS|."""
    model = f"sky130_fd_pr__{device}"
    if device == NFET:
        circuit = ["vtop top 0 {vdd}", f"vb b 0 {-vsb}", f"vref ref 0 {vds}", f"idrain top d {current}",
                   f"x1 d g 0 b {model} w={width} l={length} nf=1", "eservo g 0 d ref 1e5"]
        vgs = "v(g)"
    else:
        circuit = ["vs s 0 {vdd}", f"vb b s {vsb}", f"vref s ref {vds}", f"idrain d 0 {current}",
                   f"x1 d g s b {model} w={width} l={length} nf=1", "eservo s g ref d 1e5"]
        vgs = "v(s) - v(g)"
    control = [".control", "op", f"let vgs = {vgs}", f"let gm = @m.x1.m{model}[gm]", f"let id = @m.x1.m{model}[id]",
               "echo \"vgs = $&vgs\"", "echo \"gm = $&gm\"", "echo \"id = $&id\"", ".endc"]
    figures = ngspice.run(ngspice.header(bias_corner) + "\n".join(circuit + control), folder)
    return figures["vgs"][0], figures["gm"][0], figures["id"][0]


def pair_offset_mv(device, width, length, seed, folder):
    """VGS difference of one diode-connected pair at tt_mm, written apart from the module's own deck."""
    model = f"sky130_fd_pr__{device}"
    current = 0.1e-6 * width
    if device == NFET:
        circuit = [f"i1 top a {current}", f"i2 top b {current}",
                   f"x1 a a 0 0 {model} w={width} l={length} nf=1", f"x2 b b 0 0 {model} w={width} l={length} nf=1"]
    else:
        circuit = [f"i1 a 0 {current}", f"i2 b 0 {current}",
                   f"x1 a a top top {model} w={width} l={length} nf=1",
                   f"x2 b b top top {model} w={width} l={length} nf=1"]
    deck = "\n".join(ngspice.model_lines("tt_mm") + [".temp 27", ".param vdd=1.2", f".option seed={seed}",
                                                     "vtop top 0 {vdd}"] + circuit
                     + [".control", "op", "let offset = (v(a) - v(b))*1000", "echo \"offset_mv = $&offset\"",
                        ".endc"])
    return ngspice.run(deck, folder)["offset_mv"][0]


# bias points a sizer asks for, off the table grid in width, current and VDS
@pytest.mark.parametrize("device, corner_name, length, width, current, vds, vsb", [
    (NFET, "typical", 2.5, 40.0, 4e-6, 0.37, 0.15),
    (PFET, "slow_cold", 2.5, 480.0, 8e-6, 0.42, 0.3),
])
def test_table_against_a_direct_op(cache, tmp_path, device, corner_name, length, width, current, vds, vsb):
    bias_corner = corner(corner_name)
    vgs, gm, drain = direct_op(device, bias_corner, length, width, current, vds, vsb, tmp_path)
    assert drain == pytest.approx(current, rel=1e-3)

    table_vgs = devices.gate_source_voltage(device, bias_corner, length, width, current, vds, vsb, cache=cache)
    table_gm = devices.transconductance(device, bias_corner, length, width, current, vds, vsb, cache=cache)
    assert table_vgs == pytest.approx(vgs, rel=0.02)
    assert table_gm / current == pytest.approx(gm / drain, rel=0.02)


def test_table_layout_is_what_pygmid_reads(cache):
    table = devices.lookup_table(NFET, corner("typical"), cache=cache)
    shape = (len(devices.LENGTHS_UM), len(table["VGS"]), len(table["VDS"]), len(table["VSB"]))
    for name in ("ID", "GM", "GDS", "GMB", "CGG", "VT"):
        assert table[name].shape == shape
    assert table["VGS"][-1] == pytest.approx(1.2)
    assert table["VDS"][-1] == pytest.approx(1.2)
    assert float(table["W"]) == devices.WIDTH_UM
    assert float(table["NFING"]) == 1


@pytest.mark.parametrize("device", [NFET, PFET])
def test_offset_estimate_against_direct_pair_runs(cache, tmp_path, device):
    width, length = PAIR_SIZE_UM
    estimate = devices.offset_sigma_mv([(device, width, length, 1.0)], cache=cache)

    def run(seed):
        return pair_offset_mv(device, width, length, seed, tmp_path / f"seed{seed}")

    with ThreadPoolExecutor(max_workers=6) as pool:
        offsets = np.array(list(pool.map(run, PAIR_SEEDS)))
    measured = math.sqrt(float(np.mean(offsets**2)))
    assert abs(math.log(estimate / measured)) <= OFFSET_LOG_TOLERANCE


def test_estimate_does_not_depend_on_the_order_of_parts(cache):
    pair = (NFET, 40.0, 2.5, 1.0)
    load = (PFET, 32.0, 4.0, 0.3)
    forward = devices.offset_sigma_mv([pair, load], cache=cache)
    backward = devices.offset_sigma_mv([load, pair], cache=cache)
    assert forward == backward

    terms = [devices.mismatch_coefficient(device, cache=cache) / math.sqrt(w * l) * ratio
             for device, w, l, ratio in (pair, load)]
    assert forward == pytest.approx(math.hypot(*terms), rel=1e-12)
    assert terms[0] != pytest.approx(terms[1], rel=0.1)


def test_table_lengths_in_either_order_are_one_table(tmp_path):
    assert (devices.table_path(NFET, corner("typical"), (0.5, 1.0), cache=tmp_path)
            == devices.table_path(NFET, corner("typical"), (1.0, 0.5), cache=tmp_path))


def grid_bias():
    """L, VDS and VSB on grid points of the typical nfet table, and their indices."""
    table_corner = corner("typical")
    vds = [value for value in devices.VDS_V if value < table_corner.vdd] + [table_corner.vdd]
    return (1.0, devices.LENGTHS_UM.index(1.0)), (0.3, vds.index(0.3)), (0.1, devices.VSB_V.index(0.1))


@pytest.mark.parametrize("end, factor, fails", [
    ("top", 1.001, True), ("top", 0.999, False), ("bottom", 0.999, True), ("bottom", 1.001, False)])
def test_current_just_past_the_table_fails(cache, end, factor, fails):
    (length, row), (vds, column), (vsb, depth) = grid_bias()
    table = devices.lookup_table(NFET, corner("typical"), cache=cache)
    drain = table["ID"][row, -1 if end == "top" else 0, column, depth]
    width = 20.0
    current = drain * width / devices.WIDTH_UM * factor
    if fails:
        with pytest.raises(devices.DeviceError, match="outside the table"):
            devices.gate_source_voltage(NFET, corner("typical"), length, width, current, vds, vsb, cache=cache)
    else:
        vgs = devices.gate_source_voltage(NFET, corner("typical"), length, width, current, vds, vsb, cache=cache)
        assert 0 <= vgs <= 1.2


@pytest.mark.parametrize("field, value", [
    ("length_um", 0.349), ("length_um", 10.01), ("vds_v", 0.049), ("vds_v", 1.201), ("vsb_v", -0.001),
    ("vsb_v", 1.001)])
def test_bias_just_past_the_table_fails(cache, field, value):
    bias = {"length_um": 1.0, "width_um": 20.0, "current_a": 2e-6, "vds_v": 0.3, "vsb_v": 0.1, field: value}
    with pytest.raises(devices.DeviceError, match="outside the table"):
        devices.transconductance(NFET, corner("typical"), cache=cache, **bias)


@pytest.mark.parametrize("field, value", [
    ("device", "nokit_nfet"), ("corner", "nokit"), ("corner", spec.Corner("nokit", "nokit", 1.2, 27)),
    ("corner", spec.Corner("hot", "tt", 1.2, math.nan)), ("width_um", math.nan), ("width_um", 0.0),
    ("current_a", -2e-6), ("length_um", math.inf), ("vds_v", "0.3"), ("lengths", ()), ("lengths", (0.3, 1.0)),
    ("lengths", (1.0, 1.0))])
def test_unknown_or_bad_input_fails(tmp_path, field, value):
    call = {"device": NFET, "corner": corner("typical"), "length_um": 1.0, "width_um": 20.0, "current_a": 2e-6,
            "vds_v": 0.3, "vsb_v": 0.1, "cache": tmp_path, field: value}
    with pytest.raises(devices.DeviceError):
        devices.gate_source_voltage(**call)
    assert not list(tmp_path.iterdir())


@pytest.mark.parametrize("parts", [
    [], "nfet_01v8_lvt", [("nokit_nfet", 40.0, 2.5, 1.0)], [(NFET, 40.0, 2.5)], [(NFET, "40", 2.5, 1.0)],
    [(NFET, 40.0, 2.5, math.nan)], [(NFET, 40.0, -2.5, 1.0)]])
def test_bad_parts_fail(tmp_path, parts):
    with pytest.raises(devices.DeviceError):
        devices.offset_sigma_mv(parts, cache=tmp_path)


def test_unknown_device_has_no_mismatch(tmp_path):
    with pytest.raises(devices.DeviceError, match="nokit_nfet"):
        devices.mismatch_coefficient("nokit_nfet", cache=tmp_path)


def garble(path, how):
    if how == "bytes":
        path.write_bytes(b"\x80\x04garbled")
    elif how == "truncated":
        path.write_bytes(path.read_bytes()[:len(path.read_bytes()) // 2])
    else:
        table = pickle.loads(path.read_bytes())
        if how == "other key":
            table["KEY"] = table["KEY"].replace('"tt"', '"ss"')
        else:
            table["ID"][0, 5, 0, 0] = math.nan
        path.write_bytes(pickle.dumps(table))


@pytest.mark.parametrize("how", ["bytes", "truncated", "other key", "not finite"])
def test_garbled_table_is_rebuilt(cache, tmp_path, how):
    table_corner = corner("typical")
    single = devices.lookup_table(NFET, table_corner, (1.0,), cache=tmp_path)
    path = devices.table_path(NFET, table_corner, (1.0,), cache=tmp_path)
    expected = single["ID"]
    key = pickle.loads(path.read_bytes())["KEY"]
    garble(path, how)

    rebuilt = devices.lookup_table(NFET, table_corner, (1.0,), cache=tmp_path)
    assert np.array_equal(rebuilt["ID"], expected)
    stored = pickle.loads(path.read_bytes())
    assert stored["KEY"] == key
    assert np.array_equal(stored["ID"], expected)

    # a single length is looked up through pygmid as well, and agrees with the full table on its grid point
    one = devices.gate_source_voltage(NFET, table_corner, 1.0, 20.0, 2e-6, 0.3, 0.1, lengths=(1.0,), cache=tmp_path)
    full = devices.gate_source_voltage(NFET, table_corner, 1.0, 20.0, 2e-6, 0.3, 0.1, cache=cache)
    assert one == pytest.approx(full, rel=1e-9)


def test_garbled_mismatch_cache_is_rebuilt(cache, tmp_path):
    expected = devices.mismatch_coefficient(PFET, cache=cache)
    path = devices.mismatch_path(PFET, cache=tmp_path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text('{"a_mv_um": 1.0, "key": ')
    assert devices.mismatch_coefficient(PFET, cache=tmp_path) == expected


def test_missing_kit_library_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(ngspice, "MODEL_LIBRARY", tmp_path / "nokit" / "sky130.lib.spice")
    with pytest.raises(ngspice.SimulationError, match="can't be read"):
        devices.lookup_table(NFET, corner("typical"), (1.0,), cache=tmp_path)


def small_kit(folder):
    """A model library whose tt section includes a model file, which includes a second one by a quoted path."""
    (folder / "models").mkdir(parents=True)
    (folder / "sky130.lib.spice").write_text(".lib tt\n.param mc_mm_switch=0\n.include models/fet.spice\n.endl tt\n\n"
                                             ".lib tt_mm\n.param mc_mm_switch=1\n.include models/fet.spice\n"
                                             ".endl tt_mm\n")
    (folder / "models" / "fet.spice").write_text("* fet\n.include \"corner.spice\"\n.param toxe = 4.148e-09\n")
    (folder / "models" / "corner.spice").write_text(".param vth0 = 0.4\n")
    return folder / "sky130.lib.spice"


def test_kit_files_follow_nested_includes(tmp_path, monkeypatch):
    library = small_kit(tmp_path / "kit")
    monkeypatch.setattr(ngspice, "MODEL_LIBRARY", library)
    assert list(devices.kit_files("tt")) == [library, library.parent / "models" / "fet.spice",
                                             library.parent / "models" / "corner.spice"]


def test_kit_files_follow_a_library_call_but_not_a_section_start(tmp_path, monkeypatch):
    library = small_kit(tmp_path / "kit")
    models = library.parent / "models"
    with open(models / "corner.spice", "a") as corner_file:
        corner_file.write(".LIB 'extra.spice' fast\n")
    (models / "extra.spice").write_text(".lib fast\n.param vth0_fast = 0.35\n.endl fast\n")
    monkeypatch.setattr(ngspice, "MODEL_LIBRARY", library)
    assert list(devices.kit_files("tt"))[-2:] == [models / "corner.spice", models / "extra.spice"]


def test_kit_files_of_the_pdk_hold_the_lvt_models():
    files = devices.kit_files("ss", "high", "low")
    folder = ngspice.MODEL_LIBRARY.parent
    assert folder / "continuous" / "models_fet.spice" in files
    assert folder / "continuous" / "parameters_fet_ss.spice" in files
    assert folder / "continuous" / "parameters_res_high.spice" in files
    assert folder / "continuous" / "parameters_fet_tt.spice" not in files
    models = (folder / "continuous" / "models_fet.spice").read_text()
    assert ".subckt  sky130_fd_pr__nfet_01v8_lvt " in models and ".subckt  sky130_fd_pr__pfet_01v8_lvt " in models


def test_same_kit_contents_give_the_same_key(tmp_path, monkeypatch):
    first = small_kit(tmp_path / "first")
    second = small_kit(tmp_path / "second")
    monkeypatch.setattr(ngspice, "MODEL_LIBRARY", first)
    key = devices.table_path(NFET, corner("typical"), (1.0,), cache=tmp_path)
    assert devices.table_path(NFET, corner("typical"), (1.0,), cache=tmp_path) == key
    monkeypatch.setattr(ngspice, "MODEL_LIBRARY", second)
    assert devices.table_path(NFET, corner("typical"), (1.0,), cache=tmp_path) == key


def stamp_later(path, seconds):
    stamp = path.stat()
    os.utime(path, ns=(stamp.st_atime_ns, stamp.st_mtime_ns + int(seconds * 1e9)))


# the changed byte keeps the size, and the stamp is moved on by hand because some file systems keep
# coarse times, under which two writes in one test can share a stamp
@pytest.mark.parametrize("name", ["sky130.lib.spice", "models/fet.spice", "models/corner.spice"])
def test_changed_model_byte_changes_the_key(tmp_path, monkeypatch, name):
    library = small_kit(tmp_path / "kit")
    monkeypatch.setattr(ngspice, "MODEL_LIBRARY", library)
    table_key = devices.table_path(NFET, corner("typical"), (1.0,), cache=tmp_path)
    mismatch_key = devices.mismatch_path(NFET, cache=tmp_path)

    path = library.parent / name
    text = path.read_text()
    changed = re.sub(r"\d", lambda digit: str((int(digit[0]) + 1) % 10), text, count=1)
    assert changed != text and len(changed) == len(text)
    path.write_text(changed)
    stamp_later(path, 1)
    assert devices.table_path(NFET, corner("typical"), (1.0,), cache=tmp_path) != table_key
    assert devices.mismatch_path(NFET, cache=tmp_path) != mismatch_key

    path.write_text(text)
    stamp_later(path, 2)
    assert devices.table_path(NFET, corner("typical"), (1.0,), cache=tmp_path) == table_key


@pytest.mark.parametrize("name", ["models/fet.spice", "models/corner.spice"])
def test_missing_model_file_fails(tmp_path, monkeypatch, name):
    library = small_kit(tmp_path / "kit")
    monkeypatch.setattr(ngspice, "MODEL_LIBRARY", library)
    devices.table_path(NFET, corner("typical"), (1.0,), cache=tmp_path)
    (library.parent / name).unlink()
    cache = tmp_path / "cache"
    with pytest.raises(ngspice.SimulationError, match=f"{name}: PDK model file can't be read"):
        devices.lookup_table(NFET, corner("typical"), (1.0,), cache=cache)
    with pytest.raises(ngspice.SimulationError, match=f"{name}: PDK model file can't be read"):
        devices.mismatch_coefficient(NFET, cache=cache)
    assert not cache.exists()


def test_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ngspice.SimulationError, match="not on PATH"):
        devices.lookup_table(NFET, corner("typical"), (1.0,), cache=tmp_path)
    assert not list(tmp_path.glob("*.pkl"))
