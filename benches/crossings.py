# ----------------------------------------------------------------------------
# crossings.py : trip and start-up decks over the crossing grid
# ----------------------------------------------------------------------------

import argparse
import json
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from errtrip import bench, figures, kit, size

ROOT = Path(__file__).resolve().parents[1]

# start-up points: the supply and temperature ends that favour a dead or a stuck core
STARTUP_ENDS = ((3.6, -40), (3.0, 150))


def header(process, res, cap, vdd, temp=27):
    return "\n".join(kit.models("kit", process, res, cap)) + f"\n.option seed=1\n.temp {temp}\n.param vdd={vdd}\n"


def trip(point, cell, folder):
    process, res, cap, vdd = point
    place = folder / "trip" / f"{process}-{res}-{cap}-{vdd}"
    try:
        log = bench.simulate(bench.compose(header(*point), cell, ROOT / "benches/trip.sp"), place, "run")
        found = figures.compute(figures.read(place / "trip_up.txt"), figures.read(place / "trip_down.txt"), vdd)
        found["restarts"] = bench.restarts(log)
    except (bench.BenchError, figures.FigureError) as error:
        found = {"error": str(error)}
    return place.name, found


def startup(point, cell, folder):
    process, res, cap, vdd, temp = point
    place = folder / "startup" / f"{process}-{res}-{cap}-{vdd}-{temp}"
    try:
        log = bench.simulate(bench.compose(header(process, res, cap, vdd, temp), cell, ROOT / "benches/startup.sp",
                                           title="startup"), place, "run")
        found = {name: float(value) for name, value in re.findall(r"^(vs_fast_v|vs_slow_v)\s*=\s*(\S+)", log, re.M)}
        if len(found) != 2:
            found["error"] = "a measure is missing"
    except bench.BenchError as error:
        found = {"error": str(error)}
    return place.name, found


def main(argv=None):
    parser = argparse.ArgumentParser(description="run the trip and start-up decks at every crossing, outside CI")
    parser.add_argument("netlist", help="the relay netlist, for example the extracted one of a sign-off run")
    parser.add_argument("--out", required=True, help="run folder; trip.json and startup.json go there")
    parser.add_argument("--workers", type=int, default=4)
    arguments = parser.parse_args(argv)
    cell, folder = Path(arguments.netlist).resolve(), Path(arguments.out).resolve()
    bench.kit_behaviour(folder / "spiceinit", hs=False)

    trips = size.crossing_grid()
    starts = [(*point[:3], vdd, temp) for point in trips if point[3] == 3.3 for vdd, temp in STARTUP_ENDS]
    with ThreadPoolExecutor(arguments.workers) as threads:
        found = dict(threads.map(lambda point: trip(point, cell, folder), trips))
        (folder / "trip.json").write_text(json.dumps(found, indent=1) + "\n")
        found = dict(threads.map(lambda point: startup(point, cell, folder), starts))
        (folder / "startup.json").write_text(json.dumps(found, indent=1) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
