# ----------------------------------------------------------------------------
# verify.py : crossings study on the extracted relay
# ----------------------------------------------------------------------------

import hashlib
import json
import math
import re
import shutil
import statistics
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import bench, datasheet, figures, kit, pool, signoff_run, size, sizing, transient

NETLIST = "build/signoff/relay/netlists/relay.spice"
LIMITS = "signoff/relay.limits.toml"
REPORT = "doc/reports/crossings.txt"
PENDING = "signoff/pending"
SIZING = "data/size/relay.json"
PREDICTION = "data/predict/relay.json"
TRIP_DECK = "benches/trip.sp"
STARTUP_DECK = "benches/startup.sp"
RAILS_DECK = "benches/rails.sp"
MISMATCH_REPORT = "doc/reports/mismatch.txt"

# pending rows that each study owns
KEY = "relay:*:crossings/"
MISMATCH_KEY = "relay:*:mismatch/"

# start-up points: the supply and temperature ends that favour a dead or a stuck core
STARTUP_ENDS = ((3.6, -40.0), (3.0, 150.0))

# rows held at every trip point, by the figure that bench trip prints
TRIP_ROWS = {
    "kit_hysteresis": "hysteresis_c",
    "kit_jump": "jump_v",
    "kit_idd_low": "idd_low_ua",
    "kit_idd_high": "idd_high_ua",
    "kit_interface_cool": "load_cool_frac",
    "kit_interface_hot": "load_hot_margin",
}
STARTUP_ROWS = {"startup_fast": "vs_fast_v", "startup_slow": "vs_slow_v"}
SPREAD_GOAL = "kit_trip_spread"

# the start-up row that each ramp's settled voltage across R1 is held to
SETTLED_ROWS = {"fast": "startup_fast", "slow": "startup_slow"}

# rows whose fractions name the load gate's state
STATE_ROWS = ("kit_interface_cool", "kit_interface_hot")

# time at which the start-up deck reads the settled state, in ms
# time of each ramp's settled state, from the start of the run
SETTLED_AT = {"fast": "220 us", "slow": "12 ms"}

# nodes that the rails deck prints once the supply has settled, by the value it prints
RAILS_NODES = {"x": "x_end_v", "s": "s_end_v", "out": "out_end_v"}

# gap between the model's trip and the bench's that the report counts as close, in C
MODEL_CLOSE = 1.0

# points of the CI corners inside the grid
CI_POINTS = {"tt": "tt-typ-typ-3.3", "ss": "ss-high-high-3.0", "ff": "ff-low-low-3.6"}

# The first slice's crossings, measured once on its extracted netlist under
# the kit models (Errtrip architecture, section 4). None stands for above the sweep.
FIRST_SLICE = {
    "least": (-6.6, "ff, res high and cap low, 3.6 V"),
    "greatest": (None, "sf with low passives at 3.0 V, and two more points"),
    "supply": (130.5, 114.8, 96.9),
    "passives": (61.7, 167.1),
    "sf": 38.0,
    "fs": -31.0,
}


# mismatch rows of the specification, and the figure of the sign-off report
SIGMA_ROW = "kit_trip_sigma"
BAND_ROW = "kit_trip_tt"
HYSTERESIS_ROW = "kit_hysteresis"
SIGMA_FIGURE = "spec.kit_trip_sigma"
PREDICTED_SIGMA = "trip_sigma_c"

# The study draws its own seeds past sign-off's 1 to 40, so that no sample is
# drawn twice.
MISMATCH_SEEDS = tuple(range(41, 81))

# largest relative gap of the predicted trip sigma from the measured one
SIGMA_TOLERANCE = 0.25

# sign-off's recorded sigma against the sigma of its own samples, in C (equal to 3 decimals)
SIGMA_AGREEMENT = 5e-4


class VerifyError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Grid
# ----------------------------------------------------------------------------

def trip_name(point):
    process, res, cap, vdd = point
    return f"{process}-{res}-{cap}-{vdd:.1f}"


def startup_name(point):
    process, res, cap, vdd, temp = point
    return f"startup-{process}-{res}-{cap}-{vdd:.1f}-at{temp:g}"


def trip_points():
    return size.crossing_grid()


def startup_points():
    return [(*point[:3], vdd, temp) for point in trip_points() if point[3] == 3.3 for vdd, temp in STARTUP_ENDS]


def header(process, res, cap, vdd, temp=27.0):
    return "\n".join(kit.models("kit", process, res, cap)) + f"\n.option seed=1\n.temp {temp:g}\n.param vdd={vdd:g}\n"


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def run_point(deck, name, header_text, cell, place):
    """One deck at one point; a failed run leaves error.txt in its folder."""
    text = bench.compose(header_text, cell, Path(deck).resolve(), title=f"{Path(deck).stem} at {name}")
    try:
        bench.simulate(text, place, Path(deck).stem)
    except bench.BenchError as error:
        (Path(place) / "error.txt").write_text(f"{error}\n")


def run_trip(point, cell, folder):
    run_point(TRIP_DECK, trip_name(point), header(*point), cell, Path(folder) / "trip" / trip_name(point))


def run_startup(point, cell, folder):
    run_point(STARTUP_DECK, startup_name(point), header(*point), cell, Path(folder) / "startup" / startup_name(point))


def run_rails(point, temp, cell, folder):
    run_point(RAILS_DECK, f"{trip_name(point)}, {temp:g} C", header(*point, temp), cell,
              Path(folder) / "rails" / trip_name(point))


def simulate(cell, folder, workers=4):
    """Every trip and start-up point of the grid, one ngspice thread a run."""
    cell = Path(cell).resolve()
    if not cell.is_file():
        raise VerifyError(f"{cell}: no netlist; run signoff first, which extracts it")
    folder = Path(folder).resolve()
    for group in ("trip", "startup", "rails"):
        shutil.rmtree(folder / group, ignore_errors=True)
    bench.kit_behaviour(folder / "spiceinit", hs=False)
    jobs = [(run_trip, point) for point in trip_points()] + [(run_startup, point) for point in startup_points()]
    with ThreadPoolExecutor(max(1, workers)) as threads:
        list(threads.map(lambda job: job[0](job[1], cell, folder), jobs))


# ----------------------------------------------------------------------------
# Collection
# ----------------------------------------------------------------------------

def run_log(place, deck):
    """The ngspice log of one run folder and None, or None and the error that stands for the point."""
    place = Path(place)
    if (place / "error.txt").is_file():
        return None, {"error": (place / "error.txt").read_text().strip()}
    try:
        return (place / f"{deck}.log").read_text(), None
    except FileNotFoundError:
        return None, {"error": "no ngspice log; the point did not run"}


def read_trip(place, vdd):
    """Figures of one trip run folder, or {'error': text}. A sweep outside the rails also gives its first bad point."""
    place = Path(place)
    log, failed = run_log(place, "trip")
    if failed:
        return failed
    try:
        found = figures.compute(figures.read(place / "trip_up.txt"), figures.read(place / "trip_down.txt"), vdd)
        found["restarts"] = bench.check_restarts(log)
    except figures.RailError as error:
        return {"error": str(error),
                "rails": {"sweep": error.sweep, "temp": error.temp, "node": error.node, "value": error.value}}
    except (figures.FigureError, bench.BenchError) as error:
        return {"error": str(error)}
    return found


def printed(log, names):
    """Values that a log prints once each, by name, or {'error': text}."""
    found = {}
    for name in names:
        values = re.findall(rf"^\s*{name}\s*=\s*(\S+)", log, re.M)
        if len(values) != 1:
            return {"error": f"{name} printed {len(values)} times, not once"}
        try:
            found[name] = float(values[0])
        except ValueError:
            return {"error": f"{name} = {values[0]} is not a number"}
        if not math.isfinite(found[name]):
            return {"error": f"{name} is not finite"}
    return found


def read_startup(place):
    """Figures of one start-up run folder, or {'error': text}; a node outside the rails also gives 'left'."""
    log, failed = run_log(place, "startup")
    if failed:
        return failed
    try:
        return transient.startup(log)
    except transient.TransientRailError as error:
        return {"error": str(error), "left": True}
    except figures.FigureError as error:
        return {"error": str(error)}


TEMP_LINE = re.compile(r"^\s*\.temp\s+(\S+)\s*$", re.M | re.I)


def read_rails(place, vdd, temp):
    """Settled nodes of one rails run folder and those outside the rails, or {'error': text}."""
    place = Path(place)
    log, failed = run_log(place, "rails")
    if failed:
        return failed

    # a folder read back must hold the run at this temperature, not an older one
    try:
        temps = TEMP_LINE.findall((place / "rails.sp").read_text())
    except FileNotFoundError:
        return {"error": "no rails deck in the run folder"}
    if len(temps) != 1 or not _same_temp(temps[0], temp):
        return {"error": f"the rails deck is set to {', '.join(temps) or 'no'} C, not {temp:g} C"}

    try:
        values = transient.rails(log)
    except transient.TransientRailError as error:
        return {"left": str(error)}
    except figures.FigureError as error:
        return {"error": str(error)}
    return {node: values[name] for node, name in RAILS_NODES.items()}


def _same_temp(text, temp):
    try:
        return abs(float(text) - temp) < 1e-3
    except ValueError:
        return False


def collect(folder):
    """Figures of every point of a finished run folder, by name."""
    folder = Path(folder)
    if not folder.is_dir():
        raise VerifyError(f"{folder}: no run folder")
    trips = {trip_name(point): read_trip(folder / "trip" / trip_name(point), point[3]) for point in trip_points()}
    starts = {startup_name(point): read_startup(folder / "startup" / startup_name(point)) for point in startup_points()}
    return {"trip": trips, "startup": starts}


def check_rails(trips, cell, folder, workers=4, simulate_points=True):
    """Run the rails deck at every point refused for a node outside the rails, at its first bad point, and read it."""
    refused = [point for point in trip_points() if "rails" in trips.get(trip_name(point), {})]
    if simulate_points and refused:
        cell = Path(cell).resolve()
        bench.kit_behaviour(Path(folder).resolve() / "spiceinit", hs=False)
        with ThreadPoolExecutor(max(1, workers)) as threads:
            list(threads.map(lambda point: run_rails(point, trips[trip_name(point)]["rails"]["temp"], cell, folder),
                             refused))
    for point in refused:
        found = trips[trip_name(point)]
        found["transient"] = read_rails(Path(folder) / "rails" / trip_name(point), point[3], found["rails"]["temp"])
    return refused


def read_prediction(path, sizing_path):
    """The model's trip at every point under the kit library, by point name, from errtrip predict's output."""
    try:
        data = json.loads(Path(path).read_text())
        if Path(data["sizing"]).as_posix() != Path(sizing_path).as_posix():
            raise VerifyError(f"{path}: a prediction of {data['sizing']}, not of {sizing_path}")
        points = [point for point in data["points"] if point["models"] == "kit"]
        found = {trip_name((point["process"], point["res"], point["cap"], float(point["vdd"]))): point["fold_c"]
                 for point in points}
    except FileNotFoundError:
        raise VerifyError(f"{path}: no prediction; run errtrip predict") from None
    except (json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
        raise VerifyError(f"{path}: not a prediction of errtrip predict ({error})") from None
    missing = [trip_name(point) for point in trip_points() if trip_name(point) not in found]
    if missing:
        raise VerifyError(f"{path}: no kit prediction at {', '.join(missing[:4])}")
    return found


def model_gaps(trips, predicted):
    """Model trip less bench trip at every point where both exist, by name."""
    return {name: predicted[name] - found["trip_c"] for name, found in trips.items()
            if "trip_c" in found and predicted.get(name) is not None}


def largest_gap(gaps):
    """Name of the point where the model lies furthest from the bench, either side."""
    return max(gaps, key=lambda name: (abs(gaps[name]), name))


# ----------------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------------

def read_limits(path=LIMITS):
    """Bounds of the rows the study holds, and the spread goal."""
    data = size.load_limits(path, VerifyError)
    specs = {entry.get("name"): entry for entry in data.get("spec", []) if isinstance(entry, dict)}
    rows = {}
    for name, figure in {**TRIP_ROWS, **STARTUP_ROWS}.items():
        entry = specs.get(name)
        if entry is None:
            raise VerifyError(f"{path}: no row {name}")
        if entry.get("figure", "").split(".")[-1] != figure:
            raise VerifyError(f"{path}: row {name} judges {entry.get('figure')}, not {figure}")
        bounds = [entry.get(side) for side in ("min", "max")]
        if bounds == [None, None] or not all(value is None or _is_number(value) for value in bounds):
            raise VerifyError(f"{path}: row {name} has no number bound")
        rows[name] = (figure, *bounds, entry.get("unit", ""))
    goals = [entry for entry in data.get("goal", []) if isinstance(entry, dict) and entry.get("figure") == SPREAD_GOAL]
    if len(goals) != 1 or not _is_number(goals[0].get("max")):
        raise VerifyError(f"{path}: no goal {SPREAD_GOAL} with a number max")
    return {"rows": rows, "spread": float(goals[0]["max"])}


def _is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool)


# ----------------------------------------------------------------------------
# Judgement
# ----------------------------------------------------------------------------

def _bound(low, high, unit):
    unit = f" {unit}" if unit else ""
    if low is not None and high is not None:
        return f"{low:g}{unit} to {high:g}{unit}"
    return f"at least {low:g}{unit}" if low is not None else f"at most {high:g}{unit}"


def _figure(value):
    return f"{value:.1f}" if abs(value) >= 10 else f"{value:.2f}" if abs(value) >= 1 else f"{value:.4f}"


def row_misses(found, rows, names):
    """Rows of names that the figures miss, as text."""
    missed = []
    for name in names:
        figure, low, high, unit = rows[name]
        if figure not in found:
            continue
        value = found[figure]
        if (low is not None and value < low) or (high is not None and value > high):
            missed.append(f"{name} {_figure(value)}{' ' + unit if unit else ''} against {_bound(low, high, unit)}")
    return missed


def rails_text(found):
    """The first point of a sweep outside the rails, and where the rails deck settled at its temperature."""
    rails = found["rails"]
    text = (f"the {rails['sweep']} sweep settled outside the rails at {rails['temp']:g} C "
            f"with {rails['node']}={rails['value']:.3f} V")
    settled = found.get("transient")
    if settled is None:
        return text + f"; {RAILS_DECK} was not run"
    if "error" in settled:
        return text + f"; {RAILS_DECK} at {rails['temp']:g} C did not run: {settled['error']}"
    if "left" in settled:
        return text + f"; {RAILS_DECK} at {rails['temp']:g} C left the rails too ({settled['left']})"
    nodes = ", ".join(f"{node}={settled[node]:.3f} V" for node in RAILS_NODES)
    return text + f"; {RAILS_DECK} at {rails['temp']:g} C settled at {nodes}, inside the rails over the whole run"


def trip_misses(found, rows):
    """Why one trip point misses, as a list of text; empty when it passes."""
    if "rails" in found:
        return [f"failed run: {rails_text(found)}"]
    if "error" in found:
        return [f"did not run: {found['error']}"]
    missed = []
    if "trip_c" not in found:
        missed.append("no trip inside the sweep")
    elif "fall_c" not in found:
        missed.append(f"trip {found['trip_c']:.2f} C and no release inside the sweep")
    rows_missed = row_misses(found, rows, TRIP_ROWS)
    if rows_missed and "fall_c" in found:
        rows_missed[-1] += f" (trip {found['trip_c']:.2f} C, release {found['fall_c']:.2f} C)"
    missed += rows_missed
    for name, figure in (("kit_idd_low", "idd_low_ua"), ("kit_interface_cool", "load_cool_frac")):
        if figure not in found:
            missed.append(f"no {figure} for {name}")
    return missed


def settled_states(found, rows, vdd):
    """The state in which each ramp settled, cool, tripped or None, by ramp."""
    cool, hot = (rows[name][1] for name in STATE_ROWS)
    return {ramp: transient.state(found[transient.SETTLED[ramp][1]], vdd, cool, hot) for ramp in transient.RAMPS}


def allowed_text(trip):
    if "trip_c" not in trip:
        return "no trip inside the sweep"
    release = f"release {trip['fall_c']:.2f} C" if "fall_c" in trip else "no release"
    return f"trip {trip['trip_c']:.2f} C, {release}"


def startup_misses(found, rows, trip=None, temp=None, vdd=None):
    """Why one start-up point misses: its rows, the voltage across R1 once settled, and the settled state
    against the states that the trip sweep at the same process, passives and supply allows at its temperature."""
    if found.get("left"):
        return [f"failed run: {found['error']}"]
    if "error" in found:
        return [f"did not run: {found['error']}"]
    missed = row_misses(found, rows, STARTUP_ROWS)
    missed += [f"no {figure} for {name}" for name, figure in STARTUP_ROWS.items() if figure not in found]
    for ramp, row in SETTLED_ROWS.items():
        name = transient.SETTLED[ramp][0]
        low = rows[row][1]
        if name not in found:
            missed.append(f"no {name}")
        elif found[name] < low:
            missed.append(f"{name} {_figure(found[name])} V against at least {low:g} V, {SETTLED_AT[ramp]} after the start")
    if trip is None or "error" in trip:
        missed.append("settled state not judged: the trip point at the same supply did not run")
        return missed
    allowed = transient.expected(temp, trip)
    for ramp, settled in settled_states(found, rows, vdd).items():
        if settled is None:
            load = found[transient.SETTLED[ramp][1]]
            missed.append(f"{ramp} ramp settled in neither state (load gate at {load:.3f} V at {SETTLED_AT[ramp]})")
        elif settled not in allowed:
            missed.append(f"{ramp} ramp settled {settled} at {temp:g} C, where the trip sweep allows "
                          f"{' or '.join(sorted(allowed))} ({allowed_text(trip)})")
    return missed


def startup_trip(results, point):
    """The trip point of a start-up point's process, passives and supply, or None."""
    return results["trip"].get(trip_name(point[:4]))


def extremes(trips):
    """Least and greatest trip of the points that tripped, as (name, value) pairs, and the names without a trip."""
    known = {name: found["trip_c"] for name, found in trips.items() if "trip_c" in found}
    without = sorted(name for name in trips if name not in known)
    if not known:
        return None, None, without
    least = min(known, key=lambda name: (known[name], name))
    greatest = max(known, key=lambda name: (known[name], name))
    return (least, known[least]), (greatest, known[greatest]), without


def spread(trips, limit):
    """The trip spread over every point, whether it is only a lower bound, and whether it meets limit."""
    least, greatest, without = extremes(trips)
    if least is None:
        return None, True, False
    value = greatest[1] - least[1]
    bounded = bool(without)
    return value, bounded, not bounded and value <= limit + 1e-9


def judge(results, limits):
    """Misses of every point and of the spread, by case name, in grid order."""
    misses = {}
    for name, found in results["trip"].items():
        if missed := trip_misses(found, limits["rows"]):
            misses[name] = missed
    for point in startup_points():
        name = startup_name(point)
        if name not in results["startup"]:
            continue
        trip = startup_trip(results, point)
        if missed := startup_misses(results["startup"][name], limits["rows"], trip, point[4], point[3]):
            misses[name] = missed
    value, bounded, met = spread(results["trip"], limits["spread"])
    if not met:
        least, greatest, without = extremes(results["trip"])
        if value is None:
            misses["spread"] = ["no point trips inside the sweep"]
        else:
            text = (f"{'at least ' if bounded else ''}{value:.1f} C, from {least[1]:.2f} C ({least[0]}) "
                    f"to {greatest[1]:.2f} C ({greatest[0]}), against {limits['spread']:g} C")
            if without:
                text += f"; {len(without)} points have no trip inside the sweep"
            moved = shifts(results["trip"])
            if moved["sf"] is not None and moved["fs"] is not None:
                text += f"; sf and fs alone move the trip by {moved['sf']:+.1f} C and {moved['fs']:+.1f} C from tt (typical passives, 3.3 V)"
            misses["spread"] = [text]
    return misses


# ----------------------------------------------------------------------------
# Shifts against the first slice
# ----------------------------------------------------------------------------

def _trip(trips, name):
    return trips.get(name, {}).get("trip_c")


def shifts(trips):
    """The trip at tt and typical passives over supply, over the passive files and at sf and fs."""
    base = _trip(trips, "tt-typ-typ-3.3")
    supply = tuple(_trip(trips, f"tt-typ-typ-{vdd:.1f}") for vdd in size.SUPPLIES)
    files = {f"{res}-{cap}": _trip(trips, f"tt-{res}-{cap}-3.3") for res, cap in size.PASSIVES}
    known = [value for value in files.values() if value is not None]
    found = {"supply": supply, "files": files,
             "passives": (min(known), max(known)) if len(known) == len(files) else None}
    for process in ("sf", "fs"):
        other = _trip(trips, f"{process}-typ-typ-3.3")
        found[process] = None if other is None or base is None else other - base
    return found


# ----------------------------------------------------------------------------
# Report and pending rows
# ----------------------------------------------------------------------------

def _number(value, digits=2):
    return "-" if value is None else f"{value:.{digits}f}"


def _signed(value):
    return "-" if value is None else f"{value:+.1f} C"


def _states(found, rows, vdd):
    """Settled state of each ramp for the report, a dash where the run gave none."""
    try:
        return {ramp: state or "neither" for ramp, state in settled_states(found, rows, vdd).items()}
    except KeyError:
        return {ramp: "-" for ramp in transient.RAMPS}


def _points(points, misses, width, cells):
    """One line a point, with its verdict, or the reason it did not run."""
    lines = []
    for name, found in points.items():
        if "rails" in found:
            lines.append(f"{name:<{width}}  failed run: {rails_text(found)}")
        elif found.get("left"):
            lines.append(f"{name:<{width}}  failed run: {found['error'][:90]}")
        elif "error" in found:
            lines.append(f"{name:<{width}}  did not run: {found['error'][:90]}")
        else:
            lines.append(f"{name:<{width}}{cells(name, found)}  {'miss' if name in misses else 'pass'}")
    return lines


def report(results, limits, misses, source, predicted=None):
    trips, starts = results["trip"], results["startup"]
    predicted = predicted or {}
    gaps = model_gaps(trips, predicted)
    least, greatest, without = extremes(trips)
    value, bounded, met = spread(trips, limits["spread"])
    moved = shifts(trips)
    lines = [
        "Generated by 'errtrip verify' (errtrip/verify.py); do not edit.",
        "",
        f"Netlist  {source['netlist']} (sha256 {source['sha256'][:16]})",
        f"Sizing   {source['sizing']}",
        f"Models   the kit's libs.tech/ngspice library, seed 1",
        f"Decks    {TRIP_DECK} at every trip point, {STARTUP_DECK} at every start-up point,",
        f"         {RAILS_DECK} at every point whose sweep left the rails",
        "",
        "1. Summary",
        "",
        "The spread is taken over every trip point of the grid, the CI corners among them. The first slice's",
        "figures were measured once on its extracted netlist under the same models.",
        "",
        f"{'Figure':<50}{'This sizing':<40}First slice",
    ]
    first = FIRST_SLICE
    spread_text = "-" if value is None else f"{'at least ' if bounded else ''}{value:.1f} C"
    rows = [
        ("Least trip", "-" if least is None else f"{least[1]:.2f} C ({least[0]})", f"{first['least'][0]:.1f} C ({first['least'][1]})"),
        ("Greatest trip", "-" if greatest is None else f"{greatest[1]:.2f} C ({greatest[0]})", f"above 200 C ({first['greatest'][1]})"),
        ("Spread", f"{spread_text}, goal {limits['spread']:g} C", f"above {200 - first['least'][0]:.1f} C"),
        ("Points without a trip inside the sweep", str(len(without)), "3"),
        ("Trip at tt, typical passives, 3.0/3.3/3.6 V", " / ".join(_number(v) for v in moved["supply"]) + " C",
         " / ".join(f"{v:.1f}" for v in first["supply"]) + " C"),
        ("Trip at tt, 3.3 V, over the passive files", "-" if moved["passives"] is None else
         f"{moved['passives'][0]:.2f} C to {moved['passives'][1]:.2f} C", f"{first['passives'][0]:.1f} C to {first['passives'][1]:.1f} C"),
        ("Trip at sf against tt, typical passives, 3.3 V", _signed(moved["sf"]), _signed(first["sf"])),
        ("Trip at fs against tt, typical passives, 3.3 V", _signed(moved["fs"]), _signed(first["fs"])),
    ]
    corners = [_trip(trips, name) for name in CI_POINTS.values()]
    if None not in corners:
        rows.append(("Spread over the CI corners", f"{max(corners) - min(corners):.2f} C", "10.3 C"))
    if gaps:
        worst = largest_gap(gaps)
        inside = sum(abs(gap) <= MODEL_CLOSE for gap in gaps.values())
        rows.append(("Model trip less bench trip, largest", f"{gaps[worst]:+.2f} C ({worst})", "-"))
        rows.append((f"Points where the model lies within {MODEL_CLOSE:g} C", f"{inside} of {len(gaps)}", "-"))
    lines += [f"{label:<50}{this:<40}{that}" for label, this, that in rows]
    lines += ["", "Trip at tt and 3.3 V in each passive file: " + ", ".join(
        f"{name} {_number(trip)} C" for name, trip in moved["files"].items()) + "."]

    lines += ["", "2. Trip points", "",
              "Temperatures in C, currents in uA. A dash is a figure that the sweep did not give. The model column",
              f"is the trip that errtrip predict gives ({PREDICTION}). A sweep with a node more than",
              f"{figures.RAIL_MARGIN:g} V outside the rails is a failed run. Its point is run again with {RAILS_DECK}, a",
              "supply ramp held at the temperature of the first bad point, and the settled nodes are given beside it.",
              "",
              f"{'Point':<22}{'trip':>9}{'model':>9}{'release':>9}{'hyst':>8}{'jump V':>8}{'idd low':>9}{'idd high':>9}"
              f"{'cool':>9}{'hot':>9}{'solves':>8}  verdict"]
    lines += _points(trips, misses, 22, lambda name, found: (
        f"{_number(found.get('trip_c')):>9}{_number(predicted.get(name)):>9}{_number(found.get('fall_c')):>9}"
        f"{_number(found.get('hysteresis_c'), 1):>8}{_number(found.get('jump_v')):>8}"
        f"{_number(found.get('idd_low_ua')):>9}{_number(found.get('idd_high_ua')):>9}"
        f"{_number(found.get('load_cool_frac'), 4):>9}{_number(found.get('load_hot_margin'), 4):>9}"
        f"{found.get('restarts', '-'):>8}"))

    states = {startup_name(point): _states(starts.get(startup_name(point), {}), limits["rows"], point[3])
              for point in startup_points()}
    lines += ["", "3. Start-up points", "",
              "Voltage across R1 in V, 200 us after a 20 us ramp (fast) and 1 ms after a 10 ms ramp (slow), then the",
              "fast ramp's again at the same time and the slow ramp's 2 ms after its ramp, with the state that the load",
              "gate reads there. The fast ramp is run with the step capped at 2 ns and the slow ramp at 1 us, both with",
              "gear integration, and every node is held inside the rails over the whole run. The state must be one that",
              "the trip sweep at the same process, passives and supply allows at the point's temperature.", "",
              f"{'Point':<34}{'fast':>8}{'slow':>8}{'fast end':>10}{'slow end':>10}{'fast state':>12}{'slow state':>12}  verdict"]
    lines += _points(starts, misses, 34, lambda name, found: (
        f"{_number(found.get('vs_fast_v'), 3):>8}{_number(found.get('vs_slow_v'), 3):>8}"
        f"{_number(found.get('vs_fast_end_v'), 3):>10}{_number(found.get('vs_slow_end_v'), 3):>10}"
        f"{states[name]['fast']:>12}{states[name]['slow']:>12}"))

    lines += ["", "4. Misses", ""]
    if misses:
        lines.append("Each miss below is a row of signoff/pending.")
        lines.append("")
        lines += [f"{name:<34}{'; '.join(text)}" for name, text in misses.items()]
    else:
        lines.append("No point misses a row, and the spread meets its goal.")
    return "\n".join(lines) + "\n"


def pending_rows(misses):
    width = max((len(KEY + name) for name in misses), default=0) + 2
    return [f"{KEY + name:<{width}}miss: {'; '.join(text)}; extracted netlist, kit models (errtrip verify, doc/reports/crossings.txt)"
            for name, text in misses.items()]


def update_pending(path, misses):
    """Replace the study's rows of the pending list with the misses of this run, where the old ones stood."""
    return replace_rows(path, KEY, pending_rows(misses))


def replace_rows(path, key, rows):
    """Put rows in place of the pending rows keyed key, where the first old one stood; others stay as they are."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise VerifyError(f"{path}: no pending list") from None
    kept = [line for line in lines if not line.startswith(key)]
    where = next((k for k, line in enumerate(lines) if line.startswith(key)), None)
    where = len(kept) if where is None else sum(1 for line in lines[:where] if not line.startswith(key))
    text = "\n".join(kept[:where] + rows + kept[where:]) + "\n"
    path.write_text(text)
    return text


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def run(netlist=NETLIST, folder=None, workers=4, limits_path=LIMITS, report_path=REPORT, pending_path=PENDING,
        sizing_path=SIZING, simulate_points=True, prediction_path=PREDICTION):
    """The study: run the grid (or read a finished run), write the report and the pending rows; the misses."""
    limits = read_limits(limits_path)
    devices = sizing.load(sizing_path)
    predicted = read_prediction(prediction_path, sizing_path)
    if folder is None:
        raise VerifyError("a run folder is needed")
    cell = Path(netlist)
    try:
        digest = hashlib.sha256(cell.read_bytes()).hexdigest()
    except FileNotFoundError:
        raise VerifyError(f"{netlist}: no netlist; run signoff first, which extracts it") from None
    if simulate_points:
        simulate(cell, folder, workers)
    results = collect(folder)
    check_rails(results["trip"], cell, folder, workers, simulate_points)
    misses = judge(results, limits)
    source = {"netlist": Path(netlist).as_posix(), "sha256": digest, "sizing": sizing_label(devices, sizing_path)}
    Path(folder, "results.json").write_text(json.dumps(results, indent=1) + "\n")
    Path(report_path).parent.mkdir(parents=True, exist_ok=True)
    Path(report_path).write_text(report(results, limits, misses, source, predicted))
    update_pending(pending_path, misses)
    errors = [name for group in results.values() for name, found in group.items() if "error" in found]
    return misses, errors


def sizing_label(devices, path):
    parts = [f"{name} {devices[name]['w']:g}/{devices[name]['l']:g}"
             + (f" x{devices[name]['copies']}" if devices[name].get("copies", 1) > 1 else "")
             for name in ("M1", "M2", "M3", "M4", "M5", "MS", "MT", "MC") if name in devices]
    for name in ("R1", "R2"):
        entry = devices[name]
        width = f" w {entry['w']:g}" if "w" in entry else ""
        strings = f" in {entry['parallel']} strings" if entry.get("parallel", 1) > 1 else ""
        parts.append(f"{name} {entry['model'].replace('sky130_fd_pr__', '')}{width} l {entry['l']:g} x{entry['segments']}{strings}")
    return f"{Path(path).as_posix()}: " + ", ".join(parts)


# ----------------------------------------------------------------------------
# Mismatch limits
# ----------------------------------------------------------------------------

def read_mismatch_limits(path=LIMITS):
    """The tt corner, the trip band, the hysteresis bounds and sign-off's sample count."""
    data = size.load_limits(path, VerifyError)
    corners = {entry.get("name"): entry for entry in data.get("corner", []) if isinstance(entry, dict)}
    corner = corners.get("tt")
    if corner is None or corner.get("process") != "tt" or corner.get("res", "typ") != "typ" \
            or corner.get("cap", "typ") != "typ" or not _is_number(corner.get("vdd")):
        raise VerifyError(f"{path}: no tt corner at typical passives with a number vdd")
    found = {"vdd": float(corner["vdd"]), "temp": float(corner.get("temp", 27))}

    specs = {entry.get("name"): entry for entry in data.get("spec", []) if isinstance(entry, dict)}
    for key, name, figure in (("band", BAND_ROW, "trip_c"), ("hysteresis", HYSTERESIS_ROW, "hysteresis_c")):
        entry = specs.get(name)
        if entry is None:
            raise VerifyError(f"{path}: no row {name}")
        if entry.get("figure") != f"trip_kit.{figure}":
            raise VerifyError(f"{path}: row {name} judges {entry.get('figure')}, not trip_kit.{figure}")
        if not (_is_number(entry.get("min")) and _is_number(entry.get("max"))):
            raise VerifyError(f"{path}: row {name} needs a number min and max")
        found[key] = (float(entry["min"]), float(entry["max"]))

    entry = specs.get(SIGMA_ROW)
    samples = None if entry is None else entry.get("samples")
    if entry is None or entry.get("statistic") != "sigma" or not isinstance(samples, int) or isinstance(samples, bool) \
            or samples < 2:
        raise VerifyError(f"{path}: no sigma row {SIGMA_ROW} with two or more samples")
    if samples >= MISMATCH_SEEDS[0]:
        raise VerifyError(f"{path}: {SIGMA_ROW} draws seeds 1 to {samples}, which meet the study's "
                          f"{MISMATCH_SEEDS[0]} to {MISMATCH_SEEDS[-1]}")
    found["samples"] = samples
    return found


def read_predicted_sigma(path=PREDICTION, sizing_path=SIZING):
    """The predicted trip sigma in C, or None where errtrip predict gives none."""
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except FileNotFoundError:
        return None
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise VerifyError(f"{path}: not a prediction of errtrip predict ({error})") from None
    if not isinstance(data, dict):
        raise VerifyError(f"{path}: not a prediction of errtrip predict")
    if "sizing" in data and Path(str(data["sizing"])).as_posix() != Path(sizing_path).as_posix():
        raise VerifyError(f"{path}: a prediction of {data['sizing']}, not of {sizing_path}")
    value = data.get(PREDICTED_SIGMA)
    if value is None:
        return None
    if not _is_number(value) or not math.isfinite(value) or value <= 0:
        raise VerifyError(f"{path}: {PREDICTED_SIGMA} {value!r} is not a positive number")
    return float(value)


# ----------------------------------------------------------------------------
# Mismatch samples
# ----------------------------------------------------------------------------

SEED = re.compile(r"^\s*\.option\s+seed\s*=\s*(\S+)\s*$", re.M | re.I)
SWITCH = re.compile(r"^\s*\.param\s+mc_mm_switch\s*=\s*(\S+)", re.M | re.I)


def deck_seed(path):
    """The seed that a header or deck sets, which must also switch mismatch on."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise VerifyError(f"{path}: missing, so the sample's seed is unknown") from None
    seeds, switches = SEED.findall(text), SWITCH.findall(text)
    if len(seeds) != 1 or not seeds[0].isdigit():
        raise VerifyError(f"{path}: sets {len(seeds)} seeds, not one whole number")
    if not switches or any(value != "1" for value in switches):
        raise VerifyError(f"{path}: mismatch is not switched on (mc_mm_switch {', '.join(switches) or 'unset'})")
    return int(seeds[0])


def sample_figures(folder, vdd):
    """Trip figures of one mismatch sample; a sample without a trip or a release is an error."""
    try:
        found = figures.compute(figures.read(Path(folder) / "trip_up.txt"), figures.read(Path(folder) / "trip_down.txt"), vdd)
    except figures.FigureError as error:
        raise VerifyError(f"{folder}: {error}") from None
    for name, text in (("trip_c", "trip"), ("fall_c", "release")):
        if name not in found:
            raise VerifyError(f"{folder}: the sample has no {text} inside the sweep")
    return found


def sample(group, seed, found):
    return {"set": group, "seed": seed, "trip_c": found["trip_c"], "fall_c": found["fall_c"],
            "hysteresis_c": found["hysteresis_c"]}


def label(entry):
    return f"{entry['set']} seed {entry['seed']}"


def signoff_samples(run, limits):
    """Sign-off's mismatch samples of row kit_trip_sigma, checked against its recorded sigma."""
    count, vdd = limits["samples"], limits["vdd"]
    base = run.folder / "spec" / "trip_kit"
    folders = [base / f"tt_sample_{number}" for number in range(1, count + 1)]
    missing = [folder.name for folder in folders if not folder.is_dir()]
    if missing:
        raise VerifyError(f"{base}: no folder {', '.join(missing[:4])} of the {count} samples of {SIGMA_ROW}")
    try:
        recorded = run.figure(SIGMA_FIGURE)
        trips = datasheet.sample_trips(run, count, vdd)
    except (signoff_run.RunError, datasheet.DatasheetError) as error:
        raise VerifyError(str(error)) from None
    sigma = statistics.stdev(trips)
    if abs(sigma - recorded) >= SIGMA_AGREEMENT:
        raise VerifyError(f"{run.folder}/report.json: {SIGMA_FIGURE} is {recorded:.4f} C, "
                          f"where its {count} samples give {sigma:.4f} C")

    samples = []
    for number, folder in enumerate(folders, 1):
        seed = deck_seed(folder / "header.spice")
        if seed != number:
            raise VerifyError(f"{folder}/header.spice: seed {seed}, not {number}")
        samples.append(sample("sign-off", seed, sample_figures(folder, vdd)))
    return samples


def seed_name(seed):
    return f"seed_{seed}"


def mismatch_header(seed, vdd, temp):
    lines = kit.models("kit", "tt", "typ", "typ", mismatch=True)
    return "\n".join(lines) + f"\n* tt, mismatch seed {seed}\n.option seed={seed}\n.temp {temp:g}\n.param vdd={vdd:g}\n"


def simulate_mismatch(cell, folder, limits, workers=4):
    """Bench trip's deck at every seed of the study, one ngspice thread and one folder a run."""
    cell, deck, folder = Path(cell).resolve(), Path(TRIP_DECK).resolve(), Path(folder).resolve()
    for seed in MISMATCH_SEEDS:
        shutil.rmtree(folder / seed_name(seed), ignore_errors=True)
    jobs = [(seed_name(seed), bench.compose(mismatch_header(seed, limits["vdd"], limits["temp"]), cell, deck,
                                            title=f"trip at tt, mismatch seed {seed}"))
            for seed in MISMATCH_SEEDS]
    # Every run finishes before the pool reports its first failure; each seed's own log is judged
    # again by study_samples, so a failed seed is named there and never read as a sample.
    try:
        pool.run(jobs, folder, workers)
    except bench.BenchError as error:
        print(f"errtrip verify: {error}", file=sys.stderr)


def study_samples(folder, vdd):
    """The study's own samples from a finished run folder, and the seeds whose run failed.

    A seed whose log holds an ngspice error is a failed run: it is returned with the error and gives
    no sample. A seed without a folder, deck or log did not run, and a seed that restarts too often or
    whose sweeps are garbled or give no trip or release is an error; each of those stops the study."""
    samples, failed = [], {}
    for seed in MISMATCH_SEEDS:
        place = Path(folder) / seed_name(seed)
        if not place.is_dir():
            raise VerifyError(f"{place}: no run of seed {seed}")
        if deck_seed(place / "run.sp") != seed:
            raise VerifyError(f"{place}/run.sp: not the deck of seed {seed}")
        try:
            log = (place / "run.log").read_text()
        except FileNotFoundError:
            raise VerifyError(f"{place}: no ngspice log; seed {seed} did not run") from None
        found = bench.ERROR.search(log)
        if found:
            failed[seed] = "ngspice: " + bench.error_line(log, found)[:120]
            continue
        try:
            bench.check_restarts(log)
        except bench.BenchError as error:
            raise VerifyError(f"{place}: {error}") from None
        samples.append(sample("verify", seed, sample_figures(place, vdd)))
    return samples, failed


# ----------------------------------------------------------------------------
# Mismatch judgement
# ----------------------------------------------------------------------------

def trip_sigma(samples):
    """Sample sigma (ddof 1) of the rising trip."""
    if len(samples) < 2:
        raise VerifyError(f"{len(samples)} samples give no sigma")
    return statistics.stdev(entry["trip_c"] for entry in samples)


def hysteresis_range(samples):
    """The samples of least and greatest hysteresis; the first in order wins a tie."""
    order = range(len(samples))
    least = min(order, key=lambda k: (samples[k]["hysteresis_c"], k))
    greatest = max(order, key=lambda k: (samples[k]["hysteresis_c"], -k))
    return samples[least], samples[greatest]


def outside_band(samples, band):
    low, high = band
    return [entry for entry in samples if not low <= entry["trip_c"] <= high]


def sigma_gap(predicted, measured):
    """Relative gap of the prediction from the measured sigma, and whether it lies inside the tolerance."""
    if predicted is None:
        return None, False
    gap = predicted / measured - 1 if measured > 0 else math.inf
    return gap, abs(gap) <= SIGMA_TOLERANCE + 1e-9


def judge_mismatch(samples, limits, predicted, prediction_path=PREDICTION, failed=None):
    """Misses of the trip sigma, the hysteresis and the band, by case name; each failed seed is a miss of its own."""
    misses = {f"seed_{seed}": f"verify seed {seed} gave no sample ({cause}), so every figure of the study is over "
                              f"{len(samples)} samples" for seed, cause in sorted((failed or {}).items())}
    measured = trip_sigma(samples)
    count = len(samples)
    gap, met = sigma_gap(predicted, measured)
    if predicted is None:
        misses["trip_sigma"] = (f"no prediction ({prediction_path} has no {PREDICTED_SIGMA}); "
                                f"trip sigma {measured:.3f} C over {count} samples")
    elif not met:
        misses["trip_sigma"] = (f"predicted trip sigma {predicted:.3f} C against {measured:.3f} C over {count} samples, "
                                f"{abs(gap) * 100:.1f} % {'above' if gap > 0 else 'below'} against {SIGMA_TOLERANCE * 100:g} %")

    low, high = limits["hysteresis"]
    least, greatest = hysteresis_range(samples)
    if least["hysteresis_c"] < low or greatest["hysteresis_c"] > high:
        misses["hysteresis"] = (f"{HYSTERESIS_ROW} {least['hysteresis_c']:.2f} C ({label(least)}) to "
                                f"{greatest['hysteresis_c']:.2f} C ({label(greatest)}) over {count} samples, "
                                f"against {_bound(low, high, 'C')}")

    outside = outside_band(samples, limits["band"])
    if outside:
        listed = ", ".join(f"{label(entry)} at {entry['trip_c']:.2f} C" for entry in outside[:6])
        more = f" and {len(outside) - 6} more" if len(outside) > 6 else ""
        misses["band"] = (f"{len(outside)} of {count} samples trip outside {BAND_ROW}'s "
                          f"{_bound(*limits['band'], 'C')}: {listed}{more}")
    return misses


# ----------------------------------------------------------------------------
# Mismatch report and pending rows
# ----------------------------------------------------------------------------

def mismatch_report(samples, limits, misses, source, predicted):
    signoff = [entry for entry in samples if entry["set"] == "sign-off"]
    study = [entry for entry in samples if entry["set"] == "verify"]
    measured = trip_sigma(samples)
    gap, _ = sigma_gap(predicted, measured)
    least, greatest = hysteresis_range(samples)
    outside = outside_band(samples, limits["band"])
    lowest = min(samples, key=lambda entry: entry["trip_c"])
    highest = max(samples, key=lambda entry: entry["trip_c"])
    seeds = f"seeds {MISMATCH_SEEDS[0]} to {MISMATCH_SEEDS[-1]}"
    lines = [
        "Generated by 'errtrip verify --mismatch' (errtrip/verify.py); do not edit.",
        "",
        f"Netlist   {source['netlist']} (sha256 {source['sha256']})",
        f"Sign-off  {source['described']}, run folder {source['run']}, the {len(signoff)} samples of {SIGMA_ROW}, "
        f"seeds 1 to {len(signoff)}",
        f"Study     'errtrip verify --mismatch', {seeds}, "
        + (f"{source['workers']} ngspice runs at a time" if source["workers"] else "read back from the finished folder"),
        f"Models    the kit's libs.tech/ngspice library at tt, typical passives, mismatch switched on",
        f"Deck      {TRIP_DECK} at {limits['vdd']:g} V, both sets",
        "",
        "1. Summary",
        "",
        f"The table below gives the trip sigma of each set and of both together (sample sigma), the hysteresis range",
        f"and the samples outside the band of {BAND_ROW}. Sign-off's samples are read from its sweeps, and their",
        f"sigma equals {SIGMA_FIGURE} of its report ({source['recorded']:.3f} C) to 3 decimals.",
        "",
        f"{'Figure':<46}{'Value':<44}Limit",
    ]
    predicted_text = "no prediction" if predicted is None else f"{predicted:.3f} C ({gap * 100:+.1f} % against all)"
    rows = [
        (f"Trip sigma, sign-off, seeds 1 to {len(signoff)}", f"{trip_sigma(signoff):.3f} C", ""),
        (f"Trip sigma, study, {seeds}", f"{trip_sigma(study):.3f} C", ""),
        (f"Trip sigma, all {len(samples)} samples", f"{measured:.3f} C", ""),
        (f"Predicted trip sigma ({PREDICTED_SIGMA})", predicted_text,
         f"within {SIGMA_TOLERANCE * 100:g} % of the sigma of all"),
        ("Least hysteresis", f"{least['hysteresis_c']:.2f} C ({label(least)})", _bound(*limits["hysteresis"], "C")),
        ("Greatest hysteresis", f"{greatest['hysteresis_c']:.2f} C ({label(greatest)})", _bound(*limits["hysteresis"], "C")),
        ("Least trip", f"{lowest['trip_c']:.2f} C ({label(lowest)})", _bound(*limits["band"], "C")),
        ("Greatest trip", f"{highest['trip_c']:.2f} C ({label(highest)})", _bound(*limits["band"], "C")),
        ("Samples outside the band", f"{len(outside)} of {len(samples)}", "none"),
    ]
    lines += [f"{name:<46}{value:<44}{limit}".rstrip() for name, value, limit in rows]
    lines += ["", f"The prediction is read from {source['prediction']}."]
    failed = source.get("failed") or {}
    if failed:
        lines += ["", f"{len(failed)} of the study's {len(MISMATCH_SEEDS)} seeds gave no sample, so the figures above are "
                      f"over {len(samples)} samples: " + "; ".join(f"seed {seed}: {cause}" for seed, cause in sorted(failed.items()))
                  + ". Each is a miss of section 3."]

    lines += ["", "2. Samples", "",
              "Temperatures in C. The release is the falling trip of the down sweep.", "",
              f"{'Set':<10}{'Seed':>6}{'trip':>10}{'release':>10}{'hyst':>9}  verdict"]
    low, high = limits["hysteresis"]
    for entry in samples:
        faults = []
        if entry in outside:
            faults.append("outside the band")
        if not low <= entry["hysteresis_c"] <= high:
            faults.append("hysteresis")
        lines.append(f"{entry['set']:<10}{entry['seed']:>6}{entry['trip_c']:>10.2f}{entry['fall_c']:>10.2f}"
                     f"{entry['hysteresis_c']:>9.2f}  {', '.join(faults) or 'pass'}")

    lines += ["", "3. Misses", ""]
    if misses:
        lines += ["Each miss below is a row of signoff/pending.", ""]
        lines += [f"{MISMATCH_KEY + name:<34}{text}" for name, text in misses.items()]
    else:
        lines.append("The prediction lies within its tolerance, and every sample meets the band and the hysteresis rows.")
    return "\n".join(lines) + "\n"


def mismatch_rows(misses, report_path):
    width = max((len(MISMATCH_KEY + name) for name in misses), default=0) + 2
    where = Path(report_path).as_posix()
    return [f"{MISMATCH_KEY + name:<{width}}miss: {text}; extracted netlist, kit models at tt "
            f"(errtrip verify --mismatch, {where})" for name, text in misses.items()]


# ----------------------------------------------------------------------------
# Mismatch command
# ----------------------------------------------------------------------------

def run_mismatch(run_folder=signoff_run.RUN, netlist=None, folder=None, workers=4, limits_path=LIMITS,
                 report_path=MISMATCH_REPORT, pending_path=PENDING, prediction_path=PREDICTION, sizing_path=SIZING,
                 simulate_points=True, root="."):
    """The mismatch study: sign-off's samples and the study's own seeds, the report and the pending rows."""
    limits = read_mismatch_limits(limits_path)
    predicted = read_predicted_sigma(prediction_path, sizing_path)
    if not Path(pending_path).is_file():
        raise VerifyError(f"{pending_path}: no pending list")
    try:
        run = signoff_run.load(run_folder)
        described = signoff_run.describe(run, root)
    except signoff_run.RunError as error:
        raise VerifyError(str(error)) from None
    signoff = signoff_samples(run, limits)

    # the study's seeds must run on the netlist that sign-off's samples ran on
    own = run.folder / "netlists" / "relay.spice"
    cell = Path(netlist) if netlist else own
    try:
        digest = hashlib.sha256(cell.read_bytes()).hexdigest()
        expected = hashlib.sha256(own.read_bytes()).hexdigest()
    except FileNotFoundError as error:
        raise VerifyError(f"{error.filename}: no netlist; run signoff first, which extracts it") from None
    if digest != expected:
        raise VerifyError(f"{cell}: not the extracted netlist of the sign-off run in {run.folder}")

    if folder is None:
        if not simulate_points:
            raise VerifyError("a finished run folder is needed to read the seeds without simulating")
        folder = tempfile.mkdtemp(prefix="errtrip-mismatch-")
    if simulate_points:
        simulate_mismatch(cell, folder, limits, workers)
    own_samples, failed = study_samples(folder, limits["vdd"])
    samples = signoff + own_samples

    misses = judge_mismatch(samples, limits, predicted, Path(prediction_path).as_posix(), failed)
    source = {"netlist": cell.as_posix(), "sha256": digest, "described": described, "run": run.folder.as_posix(),
              "folder": Path(folder).as_posix(), "workers": pool.workers(workers) if simulate_points else None,
              "recorded": run.figure(SIGMA_FIGURE),
              "prediction": Path(prediction_path).as_posix(), "failed": failed}
    Path(report_path).parent.mkdir(parents=True, exist_ok=True)
    Path(report_path).write_text(mismatch_report(samples, limits, misses, source, predicted))
    replace_rows(pending_path, MISMATCH_KEY, mismatch_rows(misses, report_path))
    sigmas = {"signoff": trip_sigma(signoff), "study": trip_sigma(samples[len(signoff):]), "all": trip_sigma(samples),
              "failed": sorted(failed)}
    return misses, samples, sigmas, Path(folder)
