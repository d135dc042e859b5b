import argparse
import sys
from pathlib import Path

from titrello import netlist, plan, spec, theory

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "design" / "chopper_amp.toml"


def _netlist(args):
    for path in netlist.write_netlists(args.design, args.build, args.templates):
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


def main(argv=None):
    parser = argparse.ArgumentParser(prog="titrello", description="Sizing of chopper-stabilised amplifiers.")
    commands = parser.add_subparsers(dest="command", required=True)

    make_netlist = commands.add_parser("netlist", help="cell netlists and the Magic parameter file")
    make_netlist.add_argument("--design", default=DESIGN, type=Path)
    make_netlist.add_argument("--build", default=ROOT / "build", type=Path)
    make_netlist.add_argument("--templates", default=ROOT / "cells", type=Path)
    make_netlist.set_defaults(run=_netlist)

    make_plan = commands.add_parser("plan", help="budget table and input window check")
    make_plan.add_argument("--design", default=DESIGN, type=Path)
    make_plan.add_argument("--spec", default=spec.LIMITS, type=Path)
    make_plan.add_argument("--plot", action="store_true", help="also write the alpha plot")
    make_plan.add_argument("--plot-path", default=ROOT / "doc" / "plots" / "alpha.png", type=Path)
    make_plan.set_defaults(run=_plan)

    args = parser.parse_args(argv)
    try:
        return args.run(args)
    except (netlist.DesignError, spec.SpecError, theory.TheoryError) as error:
        print(f"titrello: {error}", file=sys.stderr)
        return 2
