# ----------------------------------------------------------------------------
# size.py : relay sizing search over corners and crossings
# ----------------------------------------------------------------------------

import copy
import itertools
import json
import math
import sys
import tempfile
import tomllib
from concurrent.futures import ProcessPoolExecutor, ThreadPoolExecutor
from pathlib import Path

from . import bench, figures, fit, floorplan, kit, laws, model, netlist, pool, sizing

LIMITS = "signoff/relay.limits.toml"
FITS = "data/fit"
OUT = "data/size/relay.json"
REPORT = "doc/reports/size.txt"

# rows of the specification that the search holds, under the kit models
ROWS = {
    "band": ("kit_trip_tt", "min", "max"),
    "hysteresis": ("kit_hysteresis", "min", "max"),
    "jump": ("kit_jump", "min", None),
    "idd_low": ("kit_idd_low", None, "max"),
    "idd_high": ("kit_idd_high", None, "max"),
    "area": ("area", None, "max"),
}
SPREAD_GOAL = "kit_trip_spread"

# crossing grid: transistors, passive files as (res, cap), supplies
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVES = (("typ", "typ"), ("high", "high"), ("low", "low"), ("high", "low"), ("low", "high"))
SUPPLIES = (3.0, 3.3, 3.6)

# Points of the screening pass. The transistor and passive crossings that
# push the same way are its likely extremes.
SCREEN = (("tt", "high", "low", 3.3), ("tt", "low", "high", 3.3), ("sf", "typ", "typ", 3.3), ("fs", "typ", "typ", 3.3),
          ("sf", "low", "high", 3.0), ("sf", "low", "high", 3.6), ("fs", "high", "low", 3.0), ("fs", "high", "low", 3.6))

# Margins kept by the model's figures, so that the benches can differ from
# it by the tolerances of the model's own tests.
MARGIN = {"band": 4.0, "hysteresis": 4.0, "jump": 0.2, "idd": 3.0, "spread": 5.0}

# Margins of bench trip's deck on the schematic. The extracted netlist of an
# earlier pick opened the hysteresis at ff by 2.7 C over its schematic.
BENCH_MARGIN = {"hysteresis": 3.0}

# The load inverter switches near 0.45 VDD. The model cannot compute the
# interface rows, so it holds OUT this far from that point in their place.
OUT_COOL = 0.25
OUT_TRIPPED = 0.75

# model sizes of the search
R1_VALUES = (200e3, 250e3)
M5_RATIO = 0.1
R1_WIDTHS = ("0p35", "0p69", "1p41", "2p85")
R2_WIDTHS = (1.0, 2.0, 5.0)
M1_SHAPES = ((3.5, 20.0), (2.0, 17.0), (1.05, 8.4), (1.05, 4.2))
M2_WIDTHS = (5.5, 10.0, 20.0)

# M3 and M4 share one unit width, so that the layout can draw them as one
# common-centroid group. M4 has an even count of units and M3 one unit.
M3_SHAPES = ((2.0, 2.1), (2.0, 1.05))
M4_LENGTH = 1.05
M4_UNITS = (10, 12, 14)
SEGMENT = {"R1": 75.0, "R2": 110.0, "RS": 55.0}
R2_START = 1000.0

# start-up: residual trip budget and test current
RESIDUAL_BUDGET_C = 1.0
TEST_CURRENT = 20e-9

BASE = {
    "M1": {"w": 1.05, "l": 20.0},
    "M2": {"w": 10.0, "l": 2.1},
    "M3": {"w": 2.0, "l": 2.1},
    "M4": {"w": 2.0, "l": 1.05, "copies": 14},
    "M5": {"w": 5.5, "l": 1.05},
    "M6": {"w": 0.5, "l": 20.0},
    "MS": {"w": 0.5, "l": 20.0},
    "MT": {"w": 2.0, "l": 1.05},
    "R1": {"model": "sky130_fd_pr__res_xhigh_po_0p35", "l": 25.0, "segments": 1},
    "R2": {"model": "sky130_fd_pr__res_generic_nd__hv", "w": 2.0, "l": R2_START, "segments": 10},
    "RS": {"model": "sky130_fd_pr__res_xhigh_po_0p35", "l": 870.4, "segments": 16},
}

TUNE_STEPS = 8
TUNE_TOLERANCE = 0.2
BENCH_RUNS = 3
BENCH_TOLERANCE = 1.0


class SizeError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------------

def load_limits(path, error=None):
    """A limits file as TOML, or error (SizeError by default) for a missing or garbled one."""
    error = error or SizeError
    path = Path(path)
    try:
        return tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise error(f"{path}: no such limits file") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as failure:
        raise error(f"{path}: not TOML ({failure})") from None


def read_limits(path=LIMITS):
    """The rows, goal and corners that the search holds, read from the limits file."""
    data = load_limits(path)
    specs = {row.get("name"): row for row in data.get("spec", []) if isinstance(row, dict)}
    found = {}
    for key, (name, low, high) in ROWS.items():
        row = specs.get(name)
        if row is None:
            raise SizeError(f"{path}: no row {name}")
        bounds = []
        for side in (low, high):
            if side is None:
                continue
            value = row.get(side)
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise SizeError(f"{path}: row {name} has no number {side}")
            bounds.append(float(value))
        found[key] = tuple(bounds) if len(bounds) > 1 else bounds[0]
    goal = next((row for row in data.get("goal", []) if isinstance(row, dict) and row.get("figure") == SPREAD_GOAL), None)
    if goal is None or isinstance(goal.get("max"), bool) or not isinstance(goal.get("max"), (int, float)):
        raise SizeError(f"{path}: no goal {SPREAD_GOAL} with a number max")
    found["spread"] = float(goal["max"])
    corners = []
    for row in data.get("corner", []):
        try:
            corners.append({"name": row["name"], "process": row["process"], "res": row.get("res", "typ"),
                            "cap": row.get("cap", "typ"), "vdd": float(row["vdd"])})
        except (KeyError, TypeError, ValueError):
            raise SizeError(f"{path}: a corner lacks its name, process or vdd") from None
    if not corners or "tt" not in [corner["name"] for corner in corners]:
        raise SizeError(f"{path}: no corner tt")
    found["corners"] = corners
    return found


def crossing_grid():
    return [(process, res, cap, vdd) for process in PROCESSES for res, cap in PASSIVES for vdd in SUPPLIES]


# ----------------------------------------------------------------------------
# Picks
# ----------------------------------------------------------------------------

def extremes(trips):
    """(least name, least, worst name, worst) of named trips; a trip above the sweep is None and the worst."""
    if not trips:
        raise SizeError("no trips to compare")
    above = [name for name, value in trips.items() if value is None]
    known = {name: value for name, value in trips.items() if value is not None}
    if not known:
        raise SizeError("every point trips above the sweep")
    least = min(known, key=known.get)
    if above:
        return least, known[least], above[0], None
    worst = max(known, key=known.get)
    return least, known[least], worst, known[worst]


def spread(trips):
    """Greatest trip less least, and whether a point trips above the sweep.

    A point above the sweep counts at the sweep's end, so the spread is then
    a lower bound and ranks after every spread that is known."""
    _, least, _, worst = extremes(trips)
    return (model.SWEEP[1] if worst is None else worst) - least, worst is None


def rank(entry):
    """Sort key of a kept candidate: known spreads first, the combined sweep margin breaking ties."""
    return (entry["above"], round(entry["objective"], 1), 0 if entry["combined_margin"] else 1)


def within(value, limit):
    return value <= limit + 1e-9


def meets_goal(entry, limits):
    """Whether a candidate's spread over the CI corners and crossings meets the specification's spread goal."""
    return not entry["above"] and within(entry["objective"], limits["spread"])


def best(scored):
    """The kept candidate with the least objective, the combined sweep margin breaking ties."""
    kept = [entry for entry in scored if entry["kept"]]
    if not kept:
        return None
    return min(kept, key=rank)


# ----------------------------------------------------------------------------
# Candidates
# ----------------------------------------------------------------------------

def resistor_per_um(data, entry, name, temp=27.0):
    sizes = sizing.check({"devices": {**BASE, name: {**entry, "l": 100.0, "segments": 1}}})
    relay = model.Relay(sizes, data)
    resistor = {"R1": relay.r1, "R2": relay.r2, "RS": relay.rs}[name]
    return resistor.value(temp) / 100.0


def segmented(entry, name):
    """Series segments no longer than the family's limit, each on the 0.01 um grid."""
    entry = dict(entry)
    entry["segments"] = max(1, math.ceil(entry["l"] / SEGMENT[name]))
    entry["l"] = round(entry["segments"] * round(entry["l"] / entry["segments"], 2), 2)
    return entry


def candidates(data, r1_widths=R1_WIDTHS, r2_widths=R2_WIDTHS, m1_shapes=M1_SHAPES, m2_widths=M2_WIDTHS,
               m3_shapes=M3_SHAPES, m4_units=M4_UNITS, r1_values=R1_VALUES):
    """Model sizings of the search, less those that the layout cannot draw."""
    found = []
    for r1, r2, m1, m2, m3, copies, value in itertools.product(
            r1_widths, r2_widths, m1_shapes, m2_widths, m3_shapes, m4_units, r1_values):
        devices = copy.deepcopy(BASE)
        devices["R1"] = {"model": f"sky130_fd_pr__res_xhigh_po_{r1}", "l": 1.0, "segments": 1}
        devices["R1"]["l"] = value / resistor_per_um(data, devices["R1"], "R1")
        devices["R1"] = segmented(devices["R1"], "R1")
        devices["R2"] = segmented({"model": BASE["R2"]["model"], "w": r2, "l": R2_START * r2}, "R2")
        devices["M1"].update({"w": m1[0], "l": m1[1]})
        devices["M2"]["w"] = m2
        devices["M3"].update({"w": m3[0], "l": m3[1]})
        devices["M4"].update({"w": m3[0], "l": M4_LENGTH, "copies": copies})
        devices["M5"]["w"] = round(max(0.5, min(5.5, m3[0] * copies * M5_RATIO)), 2)
        try:
            floorplan.groups(sizing.check({"devices": devices}))
        except floorplan.DrawError:
            continue
        found.append(devices)
    return found


def label(devices):
    m4 = devices["M4"]
    shape = lambda name: f"{devices[name]['w']:g}/{devices[name]['l']:g}"
    return (f"R1 {devices['R1']['model'].rsplit('_', 1)[-1]} {devices['R1']['l']:.0f} um, R2 {devices['R2']['w']:g} um, "
            f"M1 {shape('M1')}, M2 {shape('M2')}, M3 {shape('M3')}, M4 {shape('M4')}x{m4.get('copies', 1)}")


# The first slice's layout (make layout at its commit) drew 6689 um2, where
# the shapes below sum to a little under half of that.
AREA_OVERHEAD = 2.2


def area_estimate(devices):
    """Drawn area in um2 from the device shapes, with the first layout's overhead for rings and channel."""
    transistors = 0.0
    for name in sizing.DEVICES:
        size = devices[name]
        copies, stack = size.get("copies", 1), size.get("stack", 1)
        fingers = math.ceil(size["w"] / 10.0 - 1e-9)
        slot = 1.7 + fingers * copies * (size["l"] + 0.29) + 0.8
        transistors += stack * slot * (size["w"] / fingers + 3.4)
    passives = 0.0
    spacing = {"xhigh_po": 0.48, "nd__hv": 0.3, "iso_pw": 1.4}
    for name in ("R1", "R2", "RS"):
        size = devices[name]
        width = size.get("w") or float(size["model"].rsplit("_", 1)[-1].replace("p", "."))
        gap = next(value for key, value in spacing.items() if key in size["model"])
        passives += size["segments"] * (width + gap) * (size["l"] / size["segments"] + 4.0)
    return AREA_OVERHEAD * (transistors + passives)


# ----------------------------------------------------------------------------
# Model runs
# ----------------------------------------------------------------------------

def relay(devices, data, point=("tt", "typ", "typ", 3.3), **options):
    process, res, cap, vdd = point
    return model.Relay(sizing.check({"devices": devices}), data, process, res, cap, vdd, **options)


def fold(devices, data, point=("tt", "typ", "typ", 3.3), **options):
    return relay(devices, data, point, **options).fold()


def tune(devices, data, target):
    """R2's length for a tt trip at target, by secant steps on its logarithm; (devices, trip) or SizeError."""
    devices = copy.deepcopy(devices)
    length = devices["R2"]["l"]
    tried = []
    for _ in range(TUNE_STEPS):
        devices["R2"] = segmented({**devices["R2"], "l": length}, "R2")
        try:
            trip = fold(devices, data)
        except model.ModelError:
            trip = model.SWEEP[0] - 5.0
        trip = model.SWEEP[1] + 5.0 if trip is None else trip
        tried.append((math.log(length), trip))
        if abs(trip - target) <= TUNE_TOLERANCE:
            return devices, trip
        # a longer R2 trips earlier
        slope = -100.0
        if len(tried) > 1:
            (x0, t0), (x1, t1) = tried[-2], tried[-1]
            if x1 != x0 and (t1 - t0) / (x1 - x0) < -1.0:
                slope = (t1 - t0) / (x1 - x0)
        length = math.exp(tried[-1][0] + max(-1.0, min(1.0, (target - trip) / slope)))
    raise SizeError(f"no R2 length gives a trip at {target:g} C (last {tried[-1][1]:.1f} C)")


def residual_budget(devices, data, point):
    """Current into X that moves the trip by the budget, from the model's sensitivity, in uA."""
    base = fold(devices, data, point)
    pushed = fold(devices, data, point, extra_x=TEST_CURRENT)
    if base is None or pushed is None or abs(pushed - base) < 1e-3:
        return math.inf
    return RESIDUAL_BUDGET_C / abs(pushed - base) * TEST_CURRENT * 1e6


def hog_current(devices, data, vdd=max(SUPPLIES), temp=model.SWEEP[0]):
    """MS fully on with X pulled to HOG_X, against the share of R2's current that would let it hold the core.

    With MS strong enough, the start-up and the core settle together with X
    near S and MT off. Bench trip's first point found such a state at -40 C
    with MS 0.5/4.2, so the search keeps MS below half of what it takes."""
    sizes = sizing.check({"devices": devices})
    law = fit.device_law(data, "nfet", "ff", sizes["MS"]["l"], sizes["MS"]["w"], True)
    start = laws.current(law, sizes["MS"]["w"], sizes["MS"]["l"], vdd, HOG_X, 0.0, temp)
    r2 = relay(devices, data, ("ff", "low", "low", vdd)).r2.value(temp)
    return float(start) * 1e6, HOG_SHARE * (vdd - HOG_X) / r2 * 1e6


HOG_X = 0.5
HOG_SHARE = 0.5


def measure(devices, data, combined, limits):
    """The model's figures of one candidate, stopping at the first set that cannot be computed."""
    corners = {corner["name"]: (corner["process"], corner["res"], corner["cap"], corner["vdd"]) for corner in limits["corners"]}
    found = {"corners": {}, "errors": [], "vdd": {name: point[3] for name, point in corners.items()}}
    for name, point in corners.items():
        try:
            found["corners"][name] = model.corner_figures(relay(devices, data, point))
        except model.ModelError as error:
            found["errors"].append(f"{name}: {error}")
    if found["errors"]:
        return found
    found["supply"] = {}
    for vdd in (min(SUPPLIES), max(SUPPLIES)):
        try:
            found["supply"][vdd] = model.corner_figures(relay(devices, data, (*corners["tt"][:3], vdd)))
        except model.ModelError as error:
            found["errors"].append(f"tt {vdd:g} V: {error}")
    found["budget_ua"] = {name: residual_budget(devices, data, point) for name, point in corners.items()}
    found["combined"] = {}
    for name, point in corners.items():
        try:
            found["combined"][name] = model.corner_figures(relay(devices, combined, point))
        except model.ModelError as error:
            found["combined"][name] = {"note": str(error)}
    found["hog_ua"] = hog_current(devices, data)
    found["area_um2"] = area_estimate(devices)
    found["combined_margin"] = all(value.get("fold_c") is not None and value["fold_c"] <= model.SWEEP[1] - 15.0
                                   for value in found["combined"].values())
    return found


def reasons(found, limits):
    """Every row of the search that the figures miss, as text; empty when all are met."""
    if found["errors"]:
        return list(found["errors"])
    missed = []
    low, high = limits["band"]
    hysteresis_low, hysteresis_high = limits["hysteresis"]
    for name, value in found["corners"].items():
        if value["fold_c"] is None:
            missed.append(f"{name}: no trip below {model.SWEEP[1]:g} C")
            continue
        if value["release_c"] is None:
            missed.append(f"{name}: no release down to {model.SWEEP[0]:g} C")
        elif not hysteresis_low + MARGIN["hysteresis"] <= value["hysteresis_c"] <= hysteresis_high - MARGIN["hysteresis"]:
            missed.append(f"{name}: hysteresis {value['hysteresis_c']:.1f} C")
        if value["jump_v"] < limits["jump"] + MARGIN["jump"]:
            missed.append(f"{name}: jump {value['jump_v']:.2f} V")
        vdd = found["vdd"][name]
        if value["out_cool_v"] > OUT_COOL * vdd or value["out_hot_v"] < OUT_TRIPPED * vdd:
            missed.append(f"{name}: OUT {value['out_cool_v']:.2f} V cool and {value['out_hot_v']:.2f} V tripped")
        if value["idd_cool_ua"] > limits["idd_low"] - MARGIN["idd"]:
            missed.append(f"{name}: cool supply {value['idd_cool_ua']:.1f} uA")
        if value["idd_tripped_ua"] > limits["idd_high"] - MARGIN["idd"]:
            missed.append(f"{name}: tripped supply {value['idd_tripped_ua']:.1f} uA")
    tt = found["corners"].get("tt")
    if tt and tt["fold_c"] is not None and not low + MARGIN["band"] <= tt["fold_c"] <= high - MARGIN["band"]:
        missed.append(f"tt: trip {tt['fold_c']:.1f} C outside the band less its margin")
    trips = [value["fold_c"] for value in found["corners"].values()]
    if None not in trips and max(trips) - min(trips) > limits["spread"] - MARGIN["spread"]:
        missed.append(f"spread over the CI corners {max(trips) - min(trips):.1f} C")
    if missed:
        return missed

    # the project's own rows: tt at both supply ends, hysteresis at the top one
    for vdd, value in found["supply"].items():
        trip = value["fold_c"]
        if trip is None or not low + MARGIN["band"] <= trip <= high - MARGIN["band"]:
            missed.append(f"tt {vdd:g} V: trip {'above the sweep' if trip is None else f'{trip:.1f} C'}")
        hysteresis = value["hysteresis_c"]
        if vdd == max(SUPPLIES) and (hysteresis is None or hysteresis > hysteresis_high - MARGIN["hysteresis"]):
            missed.append(f"tt {vdd:g} V: hysteresis {'without release' if hysteresis is None else f'{hysteresis:.1f} C'}")

    for name, value in found["corners"].items():
        if abs(value["residual_ua"]) > found["budget_ua"][name]:
            missed.append(f"{name}: start-up residual {value['residual_ua'] * 1e3:.2f} nA over "
                          f"{found['budget_ua'][name] * 1e3:.2f} nA")
    start, bound = found["hog_ua"]
    if start > bound:
        missed.append(f"MS draws {start:.1f} uA with X at {HOG_X:g} V, over {bound:.1f} uA")
    for name, value in found["combined"].items():
        if "idd_cool_ua" in value and value["idd_cool_ua"] > limits["idd_low"] - MARGIN["idd"]:
            missed.append(f"{name}, combined: cool supply {value['idd_cool_ua']:.1f} uA")
    if found["area_um2"] > limits["area"]:
        missed.append(f"area {found['area_um2']:.0f} um2 by estimate")
    return missed


def judge(devices, data, combined, limits):
    found = measure(devices, data, combined, limits)
    return found, reasons(found, limits)


def screen(job):
    """Tune, judge and score one candidate on the screening points."""
    devices, data, combined, limits, target = job
    entry = {"label": label(devices), "kept": False, "objective": math.inf, "above": True, "combined_margin": False}
    try:
        devices, _ = tune(devices, data, target)
    except SizeError as error:
        entry["reasons"] = [str(error)]
        return entry
    entry["devices"] = devices
    found, missed = judge(devices, data, combined, limits)
    entry.update(found)
    entry["reasons"] = missed
    if missed:
        return entry
    trips = {name: value["fold_c"] for name, value in found["corners"].items()}
    for point in SCREEN:
        try:
            trips["-".join(map(str, point))] = fold(devices, data, point)
        except model.ModelError as error:
            missed.append(f"{'-'.join(map(str, point))}: {error}")
    entry["screen"] = trips
    if not missed:
        entry["objective"], entry["above"] = spread(trips)
    entry["kept"] = not missed
    return entry


def grid_trip(job):
    """The model's trip at one crossing; None above the sweep, minus infinity where the relay is tripped at its start."""
    devices, data, point = job
    try:
        return fold(devices, data, point)
    except model.ModelError:
        return -math.inf


def grid_spread(entry, devices, data, executor):
    """Spread over the whole crossing grid and the CI corners, into the entry."""
    points = crossing_grid()
    trips = executor.map(grid_trip, [(devices, data, point) for point in points])
    found = {"-".join(map(str, point)): trip for point, trip in zip(points, trips)}
    found.update({name: value["fold_c"] for name, value in entry["corners"].items()})
    entry["objective"], entry["above"] = spread(found)
    entry["extremes"] = extremes(found)


# ----------------------------------------------------------------------------
# Bench correction
# ----------------------------------------------------------------------------

def bench_trip(devices, folder, point=("tt", "typ", "typ", 3.3), deck="benches/trip.sp"):
    """Bench trip's deck on the written netlist under the kit library; its figures."""
    process, res, cap, vdd = point
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cell = folder / "relay.spice"
    cell.write_text(netlist.text(sizing.check({"devices": devices}), "errtrip size"))
    header = "\n".join(kit.models("kit", process, res, cap)) + f"\n.option seed=1\n.temp 27\n.param vdd={vdd}\n"
    bench.kit_behaviour(folder / "spiceinit", hs=False)
    log = bench.simulate(bench.compose(header, cell.resolve(), Path(deck).resolve()), folder, "trip")
    bench.check_restarts(log)
    return figures.compute(figures.read(folder / "trip_up.txt"), figures.read(folder / "trip_down.txt"), vdd)


def correct(devices, data, target, folder, runs=BENCH_RUNS):
    """Retune R2 until bench trip's deck at tt lies within the tolerance of target; the runs made."""
    record = []
    aim = target
    for number in range(runs):
        found = bench_trip(devices, Path(folder) / f"bench_{number + 1}")
        if "trip_c" not in found:
            raise SizeError(f"bench run {number + 1} did not trip below {model.SWEEP[1]:g} C")
        predicted = fold(devices, data)
        record.append({"run": number + 1, "r2_l": devices["R2"]["l"], "predicted_c": round(predicted, 2),
                       "bench_trip_c": found["trip_c"], "bench_fall_c": found.get("fall_c")})
        if abs(found["trip_c"] - target) <= BENCH_TOLERANCE:
            break
        aim -= found["trip_c"] - target
        devices, _ = tune(devices, data, aim)
    return devices, record


def bench_corners(devices, limits, folder):
    """Bench trip's deck at every CI corner and at tt at both supply ends, one thread a run."""
    points = {corner["name"]: (corner["process"], corner["res"], corner["cap"], corner["vdd"]) for corner in limits["corners"]}
    tt = points["tt"]
    points.update({f"tt {vdd:g} V": (*tt[:3], vdd) for vdd in (min(SUPPLIES), max(SUPPLIES))})

    def one(item):
        name, point = item
        try:
            found = bench_trip(devices, Path(folder) / "corners" / name.replace(" ", "_"), point)
        except (bench.BenchError, figures.FigureError) as error:
            found = {"error": str(error)}
        return name, found

    with ThreadPoolExecutor(len(points)) as threads:
        return {"corners": dict(threads.map(one, points.items()))}


def bench_reasons(checked, limits):
    """Rows that bench trip's deck misses at the corners, against the limits themselves."""
    missed = []
    found = checked["corners"]
    low, high = limits["band"]
    for name, value in found.items():
        if "error" in value:
            missed.append(f"bench {name}: {value['error']}")
        elif "trip_c" not in value or "hysteresis_c" not in value:
            missed.append(f"bench {name}: no trip or no release inside the sweep")
        elif not (limits["hysteresis"][0] + BENCH_MARGIN["hysteresis"] <= value["hysteresis_c"]
                  <= limits["hysteresis"][1] - BENCH_MARGIN["hysteresis"]):
            missed.append(f"bench {name}: hysteresis {value['hysteresis_c']:.1f} C")
    if missed:
        return missed
    for name in ("tt", f"tt {min(SUPPLIES):g} V", f"tt {max(SUPPLIES):g} V"):
        if not low <= found[name]["trip_c"] <= high:
            missed.append(f"bench {name}: trip {found[name]['trip_c']:.2f} C")
    trips = [found[corner]["trip_c"] for corner in found if not corner.startswith("tt ")]
    if not within(max(trips) - min(trips), limits["spread"]):
        missed.append(f"bench: spread over the CI corners {max(trips) - min(trips):.2f} C")
    return missed


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def residual_moves(devices, data):
    """R2/R1 in each passive file against typical, at 27 C, in percent."""
    moves = {}
    base = relay(devices, data)
    ratio = base.r2.value(27.0) / base.r1.value(27.0)
    for res, cap in PASSIVES[1:]:
        other = relay(devices, data, ("tt", res, cap, 3.3))
        moves[model.PASSIVE_FILES[(res, cap)]] = {
            "r1": round(100 * (other.r1.value(27.0) / base.r1.value(27.0) - 1), 2),
            "r2": round(100 * (other.r2.value(27.0) / base.r2.value(27.0) - 1), 2),
            "ratio": round(100 * (other.r2.value(27.0) / other.r1.value(27.0) / ratio - 1), 2)}
    return moves


def run(target=None, limits_path=LIMITS, fits=FITS, out=OUT, report=REPORT, workers=None, folder=None,
        benches=True, pool_of=None, progress=sys.stderr):
    limits = read_limits(limits_path)
    low, high = limits["band"]
    target = 0.5 * (low + high) if target is None else float(target)
    data = fit.load(Path(fits) / "kit.json")
    combined = fit.load(Path(fits) / "combined.json")
    count = pool.workers(workers)
    scored = []
    with ProcessPoolExecutor(count) as executor:
        def judged(devices_list, stage):
            jobs = [(devices, data, combined, limits, target) for devices in devices_list]
            found = []
            for number, entry in enumerate(executor.map(screen, jobs), 1):
                entry["stage"] = stage
                found.append(entry)
                if progress:
                    progress.write(f"errtrip size: {stage}, candidate {number} of {len(jobs)}\n")
            scored.extend(found)
            return found

        # transistors on the first pair, then every pair on the best transistors
        if pool_of is None:
            first = judged(candidates(data, r1_widths=R1_WIDTHS[:1], r2_widths=(PAIR_START,)), "transistors")
            leaders = sorted((entry for entry in first if entry["kept"]), key=rank)[:LEADERS]
            pairs = []
            for entry in leaders:
                for r1, r2 in itertools.product(R1_WIDTHS, R2_WIDTHS):
                    devices = copy.deepcopy(entry["devices"])
                    if (r1, r2) == (R1_WIDTHS[0], PAIR_START):
                        continue
                    value = devices["R1"]["l"] * resistor_per_um(data, devices["R1"], "R1")
                    devices["R1"] = {"model": f"sky130_fd_pr__res_xhigh_po_{r1}", "l": 1.0, "segments": 1}
                    devices["R1"] = segmented({**devices["R1"], "l": value / resistor_per_um(data, devices["R1"], "R1")}, "R1")
                    devices["R2"] = segmented({**devices["R2"], "w": r2, "l": devices["R2"]["l"] * r2 / PAIR_START}, "R2")
                    pairs.append(devices)
            judged(pairs, "pairs")
        else:
            judged(pool_of, "given")

        # whole grid for the best few
        finalists = sorted((entry for entry in scored if entry["kept"]), key=rank)[:FINALISTS]
        if not finalists:
            raise SizeError(f"no candidate meets the rows at a trip of {target:g} C; "
                            + "; ".join(f"{entry['label']}: {entry['reasons'][0]}" for entry in scored[:3]))
        for number, entry in enumerate(finalists, 1):
            grid_spread(entry, entry["devices"], data, executor)
            if progress:
                progress.write(f"errtrip size: crossing grid {number} of {len(finalists)}\n")

    # Bench runs correct the best finalist; one that then misses a row gives way to the next.
    chosen = None
    if benches:
        folder = Path(folder) if folder else Path(tempfile.mkdtemp(prefix="errtrip_size_"))
    remaining = list(finalists)
    for number in range(1, len(finalists) + 1):
        entry = best(remaining)
        remaining.remove(entry)
        devices, runs = entry["devices"], []
        if benches:
            devices, runs = correct(devices, data, target, folder / f"finalist_{number}")
            if progress:
                progress.write(f"errtrip size: {len(runs)} bench runs at tt on finalist {number}\n")
        final, missed = judge(devices, data, combined, limits)
        if benches and not missed:
            checked = bench_corners(devices, limits, folder / f"finalist_{number}")
            runs.append(checked)
            missed = bench_reasons(checked, limits)
        entry["bench_runs"] = runs
        if not missed:
            chosen = entry
            break
        entry["after_bench"] = missed
    if chosen is None:
        raise SizeError("every finalist misses a row once judged again: "
                        + "; ".join(f"{entry['label']}: {entry['after_bench'][0]}" for entry in finalists))

    # the grid again on the corrected sizing, which is the one written
    if runs:
        chosen["corners"] = final["corners"]
        with ProcessPoolExecutor(count) as executor:
            grid_spread(chosen, devices, data, executor)

    result = {
        "command": "errtrip size" + ("" if target == 0.5 * (low + high) else f" --target {target:g}"),
        "source": f"errtrip size from {Path(fits).as_posix()}/kit.json and {Path(limits_path).as_posix()}",
        "target_c": target,
        "devices": devices,
        "predicted": {name: _rounded(value) for name, value in final["corners"].items()},
        "predicted_supply_ends": {f"{vdd:g}": _rounded(value) for vdd, value in final["supply"].items()},
        "predicted_combined": {name: _rounded(value) for name, value in final["combined"].items()},
        "startup_budget_ua": {name: _rounded(value) for name, value in final["budget_ua"].items()},
        "area_estimate_um2": round(final["area_um2"]),
        "startup_hog_ua": _rounded(list(final["hog_ua"])),
        "crossing_spread_c": _rounded(chosen["objective"]),
        "crossing_spread_is_bound": chosen["above"],
        "crossing_spread_meets_goal": meets_goal(chosen, limits),
        "crossing_extremes": _rounded(list(chosen["extremes"])),
        "passive_moves_pct": residual_moves(devices, data),
        "bench_runs": runs,
    }
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    text = write_report(scored, finalists, chosen, result)
    out.write_text(json.dumps(result, indent=1) + "\n")
    if report:
        Path(report).parent.mkdir(parents=True, exist_ok=True)
        Path(report).write_text(text)
    return result


FINALISTS = 5
LEADERS = 4
PAIR_START = 2.0


def _rounded(value):
    if isinstance(value, dict):
        return {name: _rounded(item) for name, item in value.items()}
    if isinstance(value, (list, tuple)):
        return [_rounded(item) for item in value]
    if isinstance(value, float):
        if value == -math.inf:
            return "below the sweep"
        return None if math.isinf(value) else float(f"{value:.6g}")
    return value


def write_report(scored, finalists, chosen, result):
    lines = [f"Generated by '{result['command']}'; do not edit.", "",
             "1. Candidates", "",
             "Each candidate was tuned on R2's length for the target trip at tt and judged by the model under the kit",
             "models. The objective is the spread of the predicted trip over the CI corners and the screening points",
             "(the whole crossing grid for the finalists).", ""]
    for entry in scored:
        bound = "more than " if entry["above"] else ""
        state = f"kept, spread {bound}{entry['objective']:.1f} C" if entry["kept"] else "rejected: " + "; ".join(entry["reasons"])
        lines.append(f"{entry['stage']:12s}{entry['label']:78s} {state}")
    lines += ["", "2. Finalists on the crossing grid", "",
              "The chosen finalist's spread is that of its sizing once corrected by the bench runs.", ""]
    for entry in finalists:
        least, low, worst, high = entry["extremes"]
        bound = "more than " if entry["above"] else ""
        least_text = "below the sweep" if low == -math.inf else f"{low:.1f} C"
        lines.append(f"{entry['label']:78s} spread {bound}{entry['objective']:.1f} C, least {least_text} at {least}, "
                     f"worst {'above the sweep' if high is None else f'{high:.1f} C'} at {worst}")
        if entry.get("after_bench"):
            lines.append(f"{'':8s}rejected once corrected by the bench: " + "; ".join(entry["after_bench"]))
        elif entry is chosen:
            lines.append(f"{'':8s}chosen")
    lines += ["", "3. Chosen sizing", "", f"{chosen['label']}, R2 {result['devices']['R2']['l']:g} um in "
              f"{result['devices']['R2']['segments']} segments, estimated area {result['area_estimate_um2']} um2.", ""]
    lines.append(f"{'corner':8s}{'trip C':>9s}{'release C':>11s}{'hyst C':>8s}{'jump V':>8s}{'cool uA':>9s}{'tripped uA':>12s}")
    for name, found in result["predicted"].items():
        lines.append(f"{name:8s}{found['fold_c']:9.2f}{found['release_c']:11.2f}{found['hysteresis_c']:8.2f}"
                     f"{found['jump_v']:8.2f}{found['idd_cool_ua']:9.2f}{found['idd_tripped_ua']:12.2f}")
    lines += ["", "Residual move of R2/R1 at 27 C against the typical file, in percent.", "",
              f"{'file':6s}{'R1':>8s}{'R2':>8s}{'R2/R1':>8s}"]
    for name, move in result["passive_moves_pct"].items():
        lines.append(f"{name:6s}{move['r1']:8.2f}{move['r2']:8.2f}{move['ratio']:8.2f}")
    lines += ["", "Start-up residual current into X against the budget of 1 C of trip, in nA.", ""]
    for name, found in result["predicted"].items():
        lines.append(f"{name:8s} residual {found['residual_ua'] * 1e3:10.4f}  budget {result['startup_budget_ua'][name] * 1e3:10.2f}")
    if result["bench_runs"]:
        lines += ["", "Bench trip's deck on the schematic at tt under the kit models, one run a correction.", ""]
        for entry in result["bench_runs"]:
            if "corners" in entry:
                lines += ["", "Bench trip's deck on the schematic of the corrected sizing, under the kit models.", "",
                          f"{'point':10s}{'trip C':>9s}{'release C':>11s}{'hyst C':>8s}"]
                for name, value in entry["corners"].items():
                    lines.append(f"{name:10s}{value.get('trip_c', float('nan')):9.2f}{value.get('fall_c', float('nan')):11.2f}"
                                 f"{value.get('hysteresis_c', float('nan')):8.2f}")
                continue
            lines.append(f"run {entry['run']}: R2 {entry['r2_l']:g} um, model {entry['predicted_c']:.2f} C, "
                         f"bench {entry['bench_trip_c']:.2f} C")
    else:
        lines += ["", "No bench run corrected this sizing."]
    return "\n".join(lines) + "\n"
