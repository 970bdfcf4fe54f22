# ----------------------------------------------------------------------------
# cli.py : errtrip command line
# ----------------------------------------------------------------------------

import argparse
import sys

from . import bench, figures, fit, kit, model, netlist, predict, resistors, size, sizing

SIZING = "data/size/relay.json"
CELL = "cells/relay.spice"
PREDICTION = "data/predict/relay.json"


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

    fitting = commands.add_parser("fit", help="fit the transistor and resistor laws from ngspice sweeps")
    fitting.add_argument("--library", choices=("kit", "combined", "both"), default="both")
    fitting.add_argument("--out", default="data/fit")
    fitting.add_argument("--report", default="doc/reports/fits.txt")
    fitting.add_argument("--folder", help="run folder (default: a new temporary one)")
    fitting.add_argument("--workers", type=int)
    fitting.add_argument("--kit", default="sky130")

    forecast = commands.add_parser("predict", help="predict fold, release and hysteresis of a sizing")
    forecast.add_argument("--sizing", default=SIZING)
    forecast.add_argument("--fits", default="data/fit")
    forecast.add_argument("--out", default=PREDICTION)
    forecast.add_argument("--workers", type=int)
    forecast.add_argument("--report", default="doc/reports/predict.txt")

    search = commands.add_parser("size", help="size the relay for a trip at target over the corners and crossings")
    search.add_argument("--target", type=float, help="trip at tt in C (default: the middle of the kit_trip_tt band)")
    search.add_argument("--limits", default=size.LIMITS)
    search.add_argument("--fits", default="data/fit")
    search.add_argument("--out", default=SIZING)
    search.add_argument("--report", default=size.REPORT)
    search.add_argument("--folder", help="run folder of the bench corrections (default: a new temporary one)")
    search.add_argument("--workers", type=int)
    search.add_argument("--no-bench", action="store_true", help="skip the bench runs that correct the prediction")

    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "netlist":
            print(netlist.write(arguments.sizing, arguments.out))
        elif arguments.command == "fit":
            libraries = ("kit", "combined") if arguments.library == "both" else (arguments.library,)
            fit.run(libraries, arguments.folder, arguments.out, arguments.workers, arguments.report, kit_name=arguments.kit)
        elif arguments.command == "predict":
            sys.stdout.write(predict.run(arguments.sizing, arguments.fits, arguments.out, arguments.workers, report=arguments.report))
        elif arguments.command == "size":
            found = size.run(arguments.target, arguments.limits, arguments.fits, arguments.out, arguments.report,
                             arguments.workers, arguments.folder, benches=not arguments.no_bench)
            print(f"errtrip size: wrote {arguments.out}, crossing spread {found['crossing_spread_c']:.1f} C")
        elif arguments.command == "figures":
            sys.stdout.write(figures.report(arguments.folder, arguments.vdd))
        else:
            sys.stdout.write(bench.trip(arguments.models))
    except (sizing.SizingError, figures.FigureError, kit.KitError, bench.BenchError, fit.FitError, resistors.FitError,
            model.ModelError, size.SizeError, OSError) as error:
        print(f"errtrip: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
