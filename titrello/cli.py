import argparse
import sys
from pathlib import Path

from titrello import netlist

ROOT = Path(__file__).resolve().parent.parent


def _netlist(args):
    written = netlist.write_netlists(args.design, args.build, args.templates)
    for path in written:
        print(f"wrote {path}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="titrello", description="Sizing of chopper-stabilised amplifiers.")
    commands = parser.add_subparsers(dest="command", required=True)

    make_netlist = commands.add_parser("netlist", help="cell netlists and the Magic parameter file")
    make_netlist.add_argument("--design", default=ROOT / "design" / "chopper_amp.toml", type=Path)
    make_netlist.add_argument("--build", default=ROOT / "build", type=Path)
    make_netlist.add_argument("--templates", default=ROOT / "cells", type=Path)
    make_netlist.set_defaults(run=_netlist)

    args = parser.parse_args(argv)
    try:
        return args.run(args)
    except netlist.DesignError as error:
        print(f"titrello: {error}", file=sys.stderr)
        return 2
