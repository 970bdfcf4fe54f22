# ----------------------------------------------------------------------------
# cli.py : errtrip command line
# ----------------------------------------------------------------------------

import argparse
import sys

from . import bench, figures, kit, netlist, sizing

SIZING = "data/size/relay.json"
CELL = "cells/relay.spice"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="errtrip", description="Over-temperature relay sizing and views")
    commands = parser.add_subparsers(dest="command", required=True)

    write = commands.add_parser("netlist", help="write the relay subcircuit from a sizing")
    write.add_argument("--sizing", default=SIZING)
    write.add_argument("--out", default=CELL)

    figure = commands.add_parser("figures", help="print the trip figures of a finished sweep")
    figure.add_argument("folder")
    figure.add_argument("vdd", type=float)

    run = commands.add_parser("trip", help="bench trip at signoff's point, as its command bench")
    run.add_argument("models", choices=("signoff", "kit"))

    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "netlist":
            print(netlist.write(arguments.sizing, arguments.out))
        elif arguments.command == "figures":
            sys.stdout.write(figures.report(arguments.folder, arguments.vdd))
        else:
            sys.stdout.write(bench.trip(arguments.models))
    except (sizing.SizingError, figures.FigureError, kit.KitError, bench.BenchError, OSError) as error:
        print(f"errtrip: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
