import argparse
import os
import sys
from pathlib import Path

from titrello import netlist, plan, resistance, spec, theory
from titrello.devices import DeviceError
from titrello.ngspice import SimulationError
from titrello.block import BlockError
from titrello.sizing import SizingError

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "design" / "chopper_amp.toml"


def _shown(path):
    """path from the project's root where it lies inside it."""
    path = Path(path).resolve()
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def _netlist(args):
    specification = spec.load_spec(args.spec)
    timing = plan.bench_timing(plan.load_plan(args.design, specification.corners), specification.corners)
    for path in netlist.write_netlists(args.design, args.build, args.templates):
        print(f"wrote {path}")
    path = Path(args.build) / Path(plan.BENCH_PARAMETERS).name
    path.write_text(plan.render_bench_parameters(
        timing, f"titrello netlist from {_shown(args.design)} and {_shown(args.spec)}"))
    print(f"wrote {path}")
    return 0


def _plan(args):
    specification = spec.load_spec(args.spec)
    assumed = plan.load_plan(args.design, specification.corners)
    print(f"budget of {args.design} against {args.spec}\n")
    print(plan.render(plan.budget(specification, assumed)), end="")
    if args.plot:
        print(f"\nwrote {plan.plot_alpha(args.plot_path)}")
    return 0


def _size(args):
    from titrello import sizing

    if args.block_only:
        sizing.size_block(args.design, args.spec, args.workers, args.work, "titrello size --block-only")
        return 0
    command = f"titrello size --seed {args.seed} --evaluations {args.evaluations} --population {args.population}"
    sizing.size(args.design, args.spec, args.config, args.seed, args.evaluations, args.population, args.workers,
                args.work, command)
    return 0


def _crossings(args):
    from titrello import sizing

    sizing.crossings(args.design, args.spec, args.workers, args.work)
    return 0


def _study(args):
    from titrello import study

    command = f"titrello study --workers {args.workers}"
    if args.noise_runs is None:
        args.noise_runs = study.NOISE_RUNS
    if args.noise_runs != study.NOISE_RUNS:
        command += f" --noise-runs {args.noise_runs}"
    if args.design != DESIGN:
        command += f" --design {args.design}"
    try:
        if args.doc_only:
            study.rewrite_doc(args.work, args.doc)
            return 0
        study.study(args.design, args.spec, args.config, args.workers, args.work, args.doc, command, args.noise_runs)
    except study.StudyError as error:
        print(f"titrello: {error}", file=sys.stderr)
        return 2
    return 0


def _resistance(args):
    corner = spec.load_spec(args.spec).corner(args.corner)
    work = args.work or ROOT / "build" / "resistance" / args.schematic.stem
    rows = resistance.check(args.schematic, args.extracted, corner, work, args.tolerance)
    print(f"resistors of {_shown(args.extracted)} against {_shown(args.schematic)} at {corner.name}\n")
    print(resistance.render(rows), end="")
    failures = resistance.failures(rows, args.tolerance)
    for failure in failures:
        print(f"titrello: {failure}", file=sys.stderr)
    return 1 if failures else 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="titrello", description="Sizing of chopper-stabilised amplifiers.")
    commands = parser.add_subparsers(dest="command", required=True)

    make_netlist = commands.add_parser("netlist", help="cell netlists and the Magic parameter file")
    make_netlist.add_argument("--design", default=DESIGN, type=Path)
    make_netlist.add_argument("--build", default=ROOT / "build", type=Path)
    make_netlist.add_argument("--templates", default=ROOT / "cells", type=Path)
    make_netlist.add_argument("--spec", default=spec.LIMITS, type=Path)
    make_netlist.set_defaults(run=_netlist)

    make_plan = commands.add_parser("plan", help="budget table and input window check")
    make_plan.add_argument("--design", default=DESIGN, type=Path)
    make_plan.add_argument("--spec", default=spec.LIMITS, type=Path)
    make_plan.add_argument("--plot", action="store_true", help="also write the alpha plot")
    make_plan.add_argument("--plot-path", default=ROOT / "doc" / "plots" / "alpha.png", type=Path)
    make_plan.set_defaults(run=_plan)

    make_size = commands.add_parser("size", help="size the OTA, the bias, R2 and the filter over the corners")
    make_size.add_argument("--design", default=DESIGN, type=Path)
    make_size.add_argument("--spec", default=spec.LIMITS, type=Path)
    make_size.add_argument("--config", default=ROOT / "signoff" / "chopper_amp.toml", type=Path)
    make_size.add_argument("--seed", default=1, type=int)
    make_size.add_argument("--evaluations", default=288, type=int, help="candidates in all, each at every corner")
    make_size.add_argument("--population", default=24, type=int)
    make_size.add_argument("--workers", default=os.cpu_count() or 1, type=int, help="ngspice runs at once")
    make_size.add_argument("--work", default=ROOT / "build" / "size", type=Path)
    make_size.add_argument("--block-only", action="store_true",
                           help="keep the design's OTA and bias; centre R2 and size the filter only")
    make_size.set_defaults(run=_size)

    make_crossings = commands.add_parser("crossings", help="B and alpha of the OTA at the corners and the "
                                                          "crossings of process and passives")
    make_crossings.add_argument("--design", default=DESIGN, type=Path)
    make_crossings.add_argument("--spec", default=spec.LIMITS, type=Path)
    make_crossings.add_argument("--workers", default=os.cpu_count() or 1, type=int)
    make_crossings.add_argument("--work", default=ROOT / "build" / "crossings", type=Path)
    make_crossings.set_defaults(run=_crossings)

    make_study = commands.add_parser("study", help="predictions held against transient runs of the block, "
                                                   "written to doc/study")
    make_study.add_argument("--design", default=DESIGN, type=Path)
    make_study.add_argument("--spec", default=spec.LIMITS, type=Path)
    make_study.add_argument("--config", default=ROOT / "signoff" / "chopper_amp.toml", type=Path)
    make_study.add_argument("--workers", default=os.cpu_count() or 1, type=int, help="ngspice runs at once")
    make_study.add_argument("--noise-runs", type=int,
                            help="chopped trnoise runs for the spread, 0 for none (default: the study's own count)")
    make_study.add_argument("--work", default=ROOT / "build" / "study", type=Path)
    make_study.add_argument("--doc", default=ROOT / "doc" / "study", type=Path)
    make_study.add_argument("--doc-only", action="store_true",
                            help="write the document again from the results of the last run in --work")
    make_study.set_defaults(run=_study)

    make_resistance = commands.add_parser(
        "resistance", help="extracted resistors of a drawn cell against its schematic, paired by nets",
        description="Only sky130_fd_pr__res_* instances are compared, and MOS devices, capacitors and wiring "
                    "are passed over. Each resistor of both netlists is simulated alone at one corner. They "
                    "pair by their two end nets in either order and their body net, and instances on the same "
                    "nets pair in order of value. Exits with 1 where a resistor is off by more than the "
                    "tolerance or has no partner, and with 2 where the check can't run.")
    make_resistance.add_argument("--schematic", required=True, type=Path)
    make_resistance.add_argument("--extracted", required=True, type=Path)
    make_resistance.add_argument("--spec", default=spec.LIMITS, type=Path)
    make_resistance.add_argument("--corner", default="typical")
    make_resistance.add_argument("--tolerance", default=resistance.TOLERANCE, type=float, help="largest deviation, as a fraction")
    make_resistance.add_argument("--work", type=Path,
                                 help="folder of the ngspice run (default build/resistance/CELL)")
    make_resistance.set_defaults(run=_resistance)

    argv = sys.argv[1:] if argv is None else list(argv)
    args = parser.parse_args(argv)
    errors = (netlist.DesignError, spec.SpecError, theory.TheoryError, SimulationError, SizingError, DeviceError,
              BlockError, resistance.ResistanceError)
    try:
        return args.run(args)
    except errors as error:
        print(f"titrello: {error}", file=sys.stderr)
        return 2
