# ----------------------------------------------------------------------------
# cli.py : errtrip command line
# ----------------------------------------------------------------------------

import argparse
import sys
import time

from . import attempts, bench, datasheet, figures, fit, kit, mismatch, model, netlist, predict, resistors, signoff_run, size, sizing
from . import benchmark, integration, lawstudy, mutants, speed, verify, verilog

SIZING = "data/size/relay.json"
CELL = "cells/relay.spice"
PREDICTION = "data/predict/relay.json"


def layout(arguments):
    """The draw and picture commands, the only ones that import laygo2."""
    from . import draw, picture, tech
    from .tech import gds
    try:
        if arguments.command == "draw":
            print(draw.write(arguments.sizing, arguments.out or draw.GDS, arguments.kit))
        else:
            print(picture.draw(arguments.gds or picture.GDS, arguments.out or picture.PNG, arguments.kit))
    except (draw.DrawError, tech.TechError, gds.WriteError, picture.PictureError, sizing.SizingError, OSError) as error:
        print(f"errtrip: {error}", file=sys.stderr)
        return 1
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="errtrip", description="Over-temperature relay sizing and views")
    commands = parser.add_subparsers(dest="command", required=True)

    write = commands.add_parser("netlist", help="write the relay subcircuit from a sizing")
    write.add_argument("--sizing", default=SIZING)
    write.add_argument("--out", default=CELL)

    drawing = commands.add_parser("draw", help="draw the relay layout on laygo2 grids and write its GDS")
    drawing.add_argument("--sizing", default=SIZING)
    drawing.add_argument("--out", help="GDS to write (default: build/relay/relay.gds)")
    drawing.add_argument("--kit", default="sky130A")

    image = commands.add_parser("picture", help="render a built layout to PNG")
    image.add_argument("--gds", help="built layout (default: build/relay/relay.gds)")
    image.add_argument("--out", help="PNG to write (default: doc/relay_layout.png)")
    image.add_argument("--kit", default="sky130A")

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

    spread = commands.add_parser("mismatch", help="fit the drain-current mismatch laws, or check them at off-grid points")
    spread.add_argument("stage", choices=("fit", "check"))
    spread.add_argument("--fits", default=mismatch.FIT_OUT, help="the mismatch fit to write (fit) or to check (check)")
    spread.add_argument("--report", help="the report to write (default: the stage's own)")
    spread.add_argument("--folder", help="run folder (default: a new temporary one)")
    spread.add_argument("--workers", type=int, default=mismatch.WORKERS)

    forecast = commands.add_parser("predict", help="predict fold, release and hysteresis of a sizing")
    forecast.add_argument("--sizing", default=SIZING)
    forecast.add_argument("--fits", default="data/fit")
    forecast.add_argument("--out", default=PREDICTION)
    forecast.add_argument("--workers", type=int)
    forecast.add_argument("--report", default="doc/reports/predict.txt")
    forecast.add_argument("--benchmark", default=benchmark.OUT, help="errtrip benchmark's record of the same sizing")

    narrow = commands.add_parser("lawstudy", help="refit the transistor law on narrower windows at the fresh points")
    narrow.add_argument("--fits", default="data/fit/kit.json")
    narrow.add_argument("--report", default=lawstudy.REPORT)
    narrow.add_argument("--folder", help="run folder (default: a new temporary one)")
    narrow.add_argument("--workers", type=int, default=4)

    reference = commands.add_parser("benchmark", help="run bench trip at the crossings and bench loop at the CI corners")
    reference.add_argument("--netlist", default=benchmark.NETLIST)
    reference.add_argument("--out", default=benchmark.OUT)
    reference.add_argument("--folder", default="build/benchmark", help="run folder, one subfolder a point")
    reference.add_argument("--workers", type=int, default=4)

    search = commands.add_parser("size", help="size the relay for a trip at target over the corners and crossings")
    search.add_argument("--target", type=float, help="trip at tt in C (default: the middle of the kit_trip_tt band)")
    search.add_argument("--limits", default=size.LIMITS)
    search.add_argument("--fits", default="data/fit")
    search.add_argument("--out", default=SIZING)
    search.add_argument("--report", default=size.REPORT)
    search.add_argument("--folder", help="run folder of the bench corrections (default: a new temporary one)")
    search.add_argument("--workers", type=int)
    search.add_argument("--no-bench", action="store_true", help="skip the bench runs that correct the prediction")

    study = commands.add_parser("verify", help="run the crossings study on the extracted netlist, outside CI")
    study.add_argument("--netlist", default=verify.NETLIST, help="the relay netlist (default: signoff's extracted one)")
    study.add_argument("--folder", default="build/verify", help="run folder, one subfolder a point")
    study.add_argument("--workers", type=int, default=4)
    study.add_argument("--limits", default=verify.LIMITS)
    study.add_argument("--report", default=verify.REPORT)
    study.add_argument("--pending", default=verify.PENDING)
    study.add_argument("--sizing", default=SIZING)
    study.add_argument("--prediction", default=PREDICTION, help="errtrip predict's output for the same sizing")
    study.add_argument("--reuse", action="store_true", help="judge the runs already in the folder, simulating nothing")
    study.add_argument("--mismatch", action="store_true",
                       help="run the mismatch study at tt instead: seeds 41 to 80 beside sign-off's 40 samples")
    study.add_argument("--run", default=signoff_run.RUN, help="sign-off run whose mismatch samples --mismatch reads")

    survivors = commands.add_parser("mutants", help="run the survivors of the random draw of sizing faults, outside CI")
    survivors.add_argument("--folder", default="build/mutants", help="run folder, one subfolder a variant")
    survivors.add_argument("--workers", type=int, default=4)
    survivors.add_argument("--report", default=mutants.REPORT)
    survivors.add_argument("--pending", default=verify.PENDING)

    timing = commands.add_parser("speed", help="time the model and bench trip's deck at one point, one thread each")
    timing.add_argument("--sizing", default=SIZING)
    timing.add_argument("--fits", default="data/fit")
    timing.add_argument("--netlist", default=CELL)
    timing.add_argument("--folder", default="build/speed", help="run folder of the deck")
    timing.add_argument("--repeats", type=int, default=speed.REPEATS, help="model runs a round, of which the median counts")
    timing.add_argument("--rounds", type=int, default=speed.ROUNDS, help="rounds of model runs and one deck run")

    methods = commands.add_parser("integration", help="run the rails deck under gear and trapezoidal integration")
    methods.add_argument("--folder", default="build/integration", help="run folder, one subfolder a point")
    methods.add_argument("--workers", type=int, default=4)
    methods.add_argument("--report", default=integration.REPORT)

    tries = commands.add_parser("attempts", help="size the trip under each model library and the best compromise")
    tries.add_argument("--sizing", default=SIZING)
    tries.add_argument("--fits", default="data/fit")
    tries.add_argument("--limits", default=size.LIMITS)
    tries.add_argument("--report", default=attempts.REPORT)
    tries.add_argument("--records", default=attempts.RECORDS, help="folder of the one-attempt records")
    tries.add_argument("--folder", help="run folder of the bench runs (default: a new temporary one)")
    tries.add_argument("--crossings", action="store_true",
                       help="run the crossing attempts (the committed sizing and the search's two picks) instead")
    tries.add_argument("--crossing-report", default=attempts.CROSSING_REPORT)
    tries.add_argument("--workers", type=int, default=4)

    sheet = commands.add_parser("datasheet", help="write the relay datasheet and its plots from a sign-off run")
    sheet.add_argument("--run", default="build/signoff/relay", help="folder of a finished sign-off run")
    sheet.add_argument("--out", default=datasheet.OUT)
    sheet.add_argument("--limits", default=datasheet.LIMITS)
    sheet.add_argument("--crossings", default=datasheet.CROSSINGS)
    sheet.add_argument("--pending", default=datasheet.PENDING)

    views = commands.add_parser("verilog", help="write the relay's Verilog model and blackbox from a sign-off run")
    views.add_argument("--run", default=verilog.RUN, help="sign-off run folder")
    views.add_argument("--out", default=verilog.OUT)
    views.add_argument("--lef", default=verilog.LEF)

    arguments = parser.parse_args(argv)
    if arguments.command in ("draw", "picture"):
        return layout(arguments)
    try:
        if arguments.command == "netlist":
            print(netlist.write(arguments.sizing, arguments.out))
        elif arguments.command == "fit":
            libraries = ("kit", "combined") if arguments.library == "both" else (arguments.library,)
            fit.run(libraries, arguments.folder, arguments.out, arguments.workers, arguments.report, kit_name=arguments.kit)
        elif arguments.command == "mismatch":
            command = "errtrip " + " ".join(sys.argv[1:] if argv is None else argv)
            if arguments.stage == "fit":
                mismatch.fit_stage(arguments.folder, arguments.workers, arguments.fits,
                                   arguments.report or mismatch.FIT_REPORT, command=command)
            else:
                mismatch.check_stage(arguments.fits, arguments.folder, arguments.workers,
                                     arguments.report or mismatch.CHECK_REPORT, command=command)
            print(f"errtrip mismatch {arguments.stage}: done")
        elif arguments.command == "predict":
            sys.stdout.write(predict.run(arguments.sizing, arguments.fits, arguments.out, arguments.workers, report=arguments.report,
                                         benchmark_path=arguments.benchmark))
        elif arguments.command == "lawstudy":
            lawstudy.run(arguments.report, arguments.folder, arguments.workers, arguments.fits)
            print(f"errtrip lawstudy: wrote {arguments.report}")
        elif arguments.command == "benchmark":
            started = time.monotonic()
            record = benchmark.run(arguments.netlist, arguments.out, arguments.folder, arguments.workers)
            failed = [name for name, found in {**record["trip"], **record["loop"]}.items() if "error" in found]
            print(f"errtrip benchmark: wrote {arguments.out} ({time.monotonic() - started:.0f} s on "
                  f"{arguments.workers} threads); {len(failed)} runs failed")
            if failed:
                print(f"errtrip benchmark: failed: {', '.join(failed[:6])}", file=sys.stderr)
                return 1
        elif arguments.command == "size":
            found = size.run(arguments.target, arguments.limits, arguments.fits, arguments.out, arguments.report,
                             arguments.workers, arguments.folder, benches=not arguments.no_bench)
            print(f"errtrip size: wrote {arguments.out}, crossing spread {found['crossing_spread_c']:.1f} C")
        elif arguments.command == "verify" and arguments.mismatch:

            # Options left at the crossings' defaults fall back to the mismatch study's own: the
            # sign-off run's netlist, a new folder outside the repository and its own report.
            given = {name: getattr(arguments, name) != study.get_default(name) for name in ("netlist", "folder", "report")}
            report = arguments.report if given["report"] else verify.MISMATCH_REPORT
            started = time.monotonic()
            misses, samples, sigmas, folder = verify.run_mismatch(
                arguments.run, arguments.netlist if given["netlist"] else None, arguments.folder if given["folder"] else None,
                arguments.workers, arguments.limits, report, arguments.pending, arguments.prediction, arguments.sizing,
                not arguments.reuse)
            print(f"errtrip verify: wrote {report} from {len(samples)} samples (runs in {folder}, "
                  f"{time.monotonic() - started:.0f} s); trip sigma {sigmas['signoff']:.3f} C (sign-off), "
                  f"{sigmas['study']:.3f} C (study), {sigmas['all']:.3f} C (all); "
                  f"{len(misses)} misses listed in {arguments.pending}")
            if sigmas["failed"]:
                print(f"errtrip verify: seeds {', '.join(map(str, sigmas['failed']))} gave no sample; each is listed",
                      file=sys.stderr)
                return 1
        elif arguments.command == "verify":
            misses, errors = verify.run(arguments.netlist, arguments.folder, arguments.workers, arguments.limits,
                                        arguments.report, arguments.pending, arguments.sizing, not arguments.reuse,
                                        arguments.prediction)
            print(f"errtrip verify: wrote {arguments.report}; {len(misses)} misses listed in {arguments.pending}")
            if errors:
                print(f"errtrip verify: {len(errors)} points did not run: {', '.join(errors[:6])}", file=sys.stderr)
                return 1
        elif arguments.command == "mutants":
            started = time.monotonic()
            record = mutants.run(arguments.folder, arguments.workers, report_path=arguments.report,
                                 pending_path=arguments.pending)
            caught = [name for name in mutants.SURVIVORS if mutants.caught_by(record[name])]
            print(f"errtrip mutants: wrote {arguments.report} ({time.monotonic() - started:.0f} s on {arguments.workers} "
                  f"threads); {len(caught)} of {len(mutants.SURVIVORS)} mutants fail a specification row, and each of "
                  f"the others is listed in {arguments.pending}")
            if record[mutants.BASE]["missed"]:
                print(f"errtrip mutants: the unmutated netlist misses: {'; '.join(record[mutants.BASE]['missed'])}", file=sys.stderr)
                return 1
        elif arguments.command == "speed":
            lines = speed.run(arguments.sizing, arguments.fits, arguments.netlist, arguments.folder, arguments.repeats,
                              rounds=arguments.rounds)
            print("\n".join(lines))
            if lines[-1].endswith("missed"):
                return 1
        elif arguments.command == "integration":
            results = integration.run(arguments.folder, arguments.workers, report_path=arguments.report)
            failed = [name for name, found in results.items() if "error" in found]
            print(f"errtrip integration: wrote {arguments.report}; {len(failed)} runs failed")
            if failed:
                return 1
        elif arguments.command == "attempts" and arguments.crossings:
            attempts.crossing_attempts(arguments.sizing, arguments.fits, arguments.limits, arguments.crossing_report,
                                       arguments.folder, arguments.workers)
            print(f"errtrip attempts: wrote {arguments.crossing_report}")
        elif arguments.command == "attempts":
            attempts.run(arguments.sizing, arguments.fits, arguments.limits, arguments.report, arguments.folder,
                         arguments.records)
            print(f"errtrip attempts: wrote {arguments.report} and {arguments.records}")
        elif arguments.command == "datasheet":
            written = datasheet.generate(arguments.run, arguments.out, arguments.limits, arguments.crossings,
                                         arguments.pending)
            print(f"errtrip datasheet: wrote {written[0]} and {len(written) - 1} plot files")
        elif arguments.command == "verilog":
            for path in verilog.write(arguments.run, arguments.out, arguments.lef):
                print(f"errtrip verilog: wrote {path}")
        elif arguments.command == "figures":
            sys.stdout.write(figures.report(arguments.folder, arguments.vdd))
        else:
            sys.stdout.write(bench.trip(arguments.models))
    except (sizing.SizingError, figures.FigureError, kit.KitError, bench.BenchError, fit.FitError, resistors.FitError,
            model.ModelError, size.SizeError, benchmark.BenchmarkError, lawstudy.StudyError, verify.VerifyError, attempts.AttemptError, datasheet.DatasheetError, verilog.VerilogError, mismatch.MismatchError, mutants.MutantError, integration.IntegrationError, speed.SpeedError, OSError) as error:
        print(f"errtrip: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
