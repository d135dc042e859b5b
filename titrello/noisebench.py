"""Input-referred in-band noise of the chopped block from the static runs of the noise bench.

Run as the bench's post script: python -m titrello.noisebench [FOLDER], with FOLDER defaulting to
$SIGNOFF_DIR, the temperature taken from $SIGNOFF_TEMP and the supply from $SIGNOFF_VDD.
"""

import math
import os
import sys
from pathlib import Path

import numpy as np

from titrello import blockbench, otabench, theory
from titrello.checks import number, read_toml
from titrello.ngspice import SimulationError, read_raw

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "design" / "chopper_amp.toml"

BAND_HZ = (10.0, 100.0)
BAND_POINTS = 91
HARMONICS = 199
BOLTZMANN = 1.380649e-23

# the fold's stated tail may be at most this share of the folded density
FOLD_TAIL = 0.01

# the block's devices by their nets in the block's own frame, which extraction keeps; the output
# chopper's gates and the filter reach the outputs unfolded, and so does the held clock. Note that the
# phases count only on a channel, because they also drive the input switches' gates.
BLOCK_CELL = "chopper_amp"
SIDES = (
    otabench.Rule("after", channel=frozenset({"demp", "demn", "midp", "midn", "outp", "outn", "clk", "phi1",
                                              "phi1b", "phi2", "phi2b"})),
    otabench.Rule("after", touches=frozenset({"clk"}), inside=("xclock",)),
    otabench.Rule("before", touches=frozenset({"inp", "inn", "chopp", "chopn", "sump", "sumn", "ota_outp",
                                               "ota_outn", "iref", "vbp", "vbpc", "vbn", "vbnc", "vcmref"}),
                  inside=("xinput", "xgain", "xota", "xbias")),
    # shorted dummies on the ideal supplies add nothing
    otabench.Rule("before", only=frozenset({"vdd", "vss"})),
)

# the bench's lone resistor cells are not wired to the block, so they add nothing either
LONE_CELLS = ("gain_resistors", "output_filter")

# resistor current sources of the deck, the resistance that weights each, and its side of the demodulator
INJECTIONS = {
    "ir1a": ("r1", "pre"), "ir1b": ("r1", "pre"), "ir2a": ("r2", "pre"), "ir2b": ("r2", "pre"),
    "irf1p": ("rf1", "post"), "irf1n": ("rf1", "post"), "irf2p": ("rf2", "post"), "irf2n": ("rf2", "post"),
}

# the lone resistors of the deck: the source that holds each and the node it drives
RESISTANCES = {"r1": ("vga", "ga"), "r2": ("vgout", "gout"), "rf1": ("vfa", "fa"), "rf2": ("vfout", "fout")}

OTA_OUTPUTS = ("v(xdut.ota_outp)", "v(xdut.ota_outn)")
OUTPUTS = ("v(outp)", "v(outn)")


def _vectors(raw, path, names):
    missing = [name for name in names if name not in raw]
    if missing:
        raise SimulationError(f"{path}: no vector {', '.join(missing)}")
    return [raw[name] for name in names]


def _run(folder, name, names):
    path = Path(folder) / f"{name}.raw"
    raw = read_raw(path)
    frequency, *vectors = _vectors(raw, path, ["frequency", *names])
    return np.real(frequency), vectors


def operating_point(folder, vdd):
    """The operating point's vectors; every node that it holds must lie near the supplies."""
    path = Path(folder) / "op.raw"
    blockbench.bound_nodes(folder, vdd, "op")
    return path, read_raw(path)


def resistances(folder, vdd):
    """Resistance of R1, R2 and both filter resistors at the run's corner, from the lone copies."""
    path, raw = operating_point(folder, vdd)
    out = {}
    for name, (source, node) in RESISTANCES.items():
        current, voltage = (float(np.real(vector[0])) for vector in _vectors(raw, path, [f"i({source})", f"v({node})"]))
        if not (math.isfinite(current) and math.isfinite(voltage)) or current == 0 or voltage <= 0:
            raise SimulationError(f"{path}: {name} reads {voltage:g} V at {current:g} A, no resistance")
        out[name] = voltage / abs(current)
    return out


def same_grid(grid, frequency, path):
    if grid.shape != frequency.shape or not np.allclose(grid, frequency, rtol=1e-9):
        raise SimulationError(f"{path}: on other frequencies than the signal run")


def differential(vectors):
    return np.asarray(vectors[0], dtype=complex) - np.asarray(vectors[1], dtype=complex)


def side(device):
    """Before or after the demodulator, for one device of the noise bench."""
    nets = device.nets_in(BLOCK_CELL)
    if nets is not None:
        found = otabench.first_group(SIDES, device, nets)
        where = f"nets {' '.join(nets)} of the block"
    elif device.cells:
        found = "before" if device.cells[0] in LONE_CELLS else None
        where = f"cell {device.cells[0]}"
    else:
        # the source resistors drive the input
        found = "before" if device.kind == "r" else None
        where = "the bench's own level"
    if found is None:
        raise SimulationError(f"{device.name} ({where}) is neither before nor after the demodulator")
    return found


def device_powers(noise, path, devices):
    """Output noise power of the devices before and after the demodulator, checked against ngspice's total."""
    if "frequency" not in noise:
        raise SimulationError(f"{path}: no vector frequency")
    frequency = np.real(noise["frequency"])
    powers = {"before": np.zeros_like(frequency), "after": np.zeros_like(frequency)}
    found_after = 0
    for name, density in otabench.noise_contributions(noise).items():
        try:
            found = side(otabench.contribution_device(name, devices))
        except SimulationError as error:
            raise SimulationError(f"{path}: {error}") from error
        powers[found] += density**2
        found_after += found == "after"
    if not found_after:
        raise SimulationError(f"{path}: no device of the output chopper, the filter or the clock in the noise run")
    otabench.check_total(noise, powers["before"] + powers["after"], path)
    return frequency, powers["before"], powers["after"]


def figures(folder, temp, vdd, f_ck):
    folder = Path(folder)
    kelvin = temp + theory.KELVIN
    if not kelvin > 0:
        raise SimulationError(f"a temperature of {temp:g} C is below absolute zero")
    ohms = resistances(folder, vdd)

    # static gain to the OTA outputs and on to the block outputs
    frequency, signal = _run(folder, "signal", [*OTA_OUTPUTS, *OUTPUTS])
    ota, block = differential(signal[:2]), differential(signal[2:])
    gain = abs(ota[0])
    alpha = theory.alpha_from_response(theory.table_response(frequency, ota), f_ck, HARMONICS).alpha
    chopped_gain = gain * alpha

    # device noise, split at the demodulator
    devices = otabench.run_devices(folder)
    paths = {name: folder / f"noise_{name}.raw" for name in ("ota", "out")}
    noise_frequency, before, _ = device_powers(read_raw(paths["ota"]), paths["ota"], devices)
    out_frequency, _, after = device_powers(read_raw(paths["out"]), paths["out"], devices)
    for grid, name in ((noise_frequency, "noise_ota"), (out_frequency, "noise_out")):
        same_grid(grid, frequency, folder / f"{name}.raw")

    # resistor bodies, 4kT/R across each
    bodies = {"pre": np.zeros_like(frequency), "post": np.zeros_like(frequency)}
    for source, (resistor, side) in INJECTIONS.items():
        injected, vectors = _run(folder, source, [*OTA_OUTPUTS, *OUTPUTS])
        same_grid(injected, frequency, folder / f"{source}.raw")
        transfer = differential(vectors[:2]) if side == "pre" else differential(vectors[2:])
        bodies[side] += 4 * BOLTZMANN * kelvin / ohms[resistor] * np.abs(transfer)**2

    # fold what arises before the demodulator, add what arises after it, and refer both to the input
    band = np.linspace(*BAND_HZ, BAND_POINTS)
    filter_band = np.interp(np.log(band), np.log(frequency), np.abs(block / ota))

    def referred(pre, post):
        folded = theory.folded_density(theory.table_density(frequency, pre), f_ck, band, HARMONICS)
        if np.any(folded.truncation_error > FOLD_TAIL * folded.density):
            raise SimulationError(f"the fold over {HARMONICS} harmonics leaves more than {FOLD_TAIL:.0%} in its tail")
        return folded.density / chopped_gain**2, theory.table_density(frequency, post)(band) / (chopped_gain * filter_band)**2

    folded, unfolded = referred(before + bodies["pre"], after + bodies["post"])
    body_folded, body_unfolded = referred(bodies["pre"], bodies["post"])

    def mean_nv(power):
        return math.sqrt(float(np.mean(power))) * 1e9

    return {
        "inband_noise_nv": mean_nv(folded + unfolded),
        "folded_nv": mean_nv(folded),
        "post_demodulator_nv": mean_nv(unfolded),
        "resistor_bodies_nv": mean_nv(body_folded + body_unfolded),
        "alpha": alpha,
        "static_gain_db": 20 * math.log10(gain),
        "chopped_gain_db": 20 * math.log10(chopped_gain),
        **{f"{name}_kohm": value / 1e3 for name, value in ohms.items()},
    }


def design_f_ck(design=DESIGN):
    clock = read_toml(SimulationError, design).get("clock")
    if not isinstance(clock, dict) or "f_ck_hz" not in clock:
        raise SimulationError(f"{design}: clock.f_ck_hz is missing")
    return number(SimulationError, design, "clock.f_ck_hz", clock["f_ck_hz"])


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR")
    if len(argv) > 1 or not folder:
        print("noisebench: give the run folder (or SIGNOFF_DIR)", file=sys.stderr)
        return 2
    missing = [name for name in ("SIGNOFF_TEMP", "SIGNOFF_VDD") if name not in os.environ]
    if missing:
        print(f"noisebench: the noise bench needs {' and '.join(missing)}", file=sys.stderr)
        return 2
    try:
        settings = {}
        for name in ("SIGNOFF_TEMP", "SIGNOFF_VDD"):
            settings[name] = float(os.environ[name])
            if not math.isfinite(settings[name]):
                raise ValueError(f"{name} is {os.environ[name]!r}")
        values = figures(folder, settings["SIGNOFF_TEMP"], settings["SIGNOFF_VDD"], design_f_ck())
    except (SimulationError, theory.TheoryError, ArithmeticError, ValueError) as error:
        print(f"noisebench: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        if not math.isfinite(value):
            print(f"noisebench: {name} is {value}", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
