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

from . import bench, figures, fit, floorplan, kit, laws, mismatch, model, netlist, pool, sizing, trip_sigma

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
COMBINED_SPREAD_GOAL = "trip_spread"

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
# output leg M5 against M4's whole width
M5_RATIOS = (0.1, 0.07)
R1_WIDTHS = ("0p35", "0p69", "1p41", "2p85")
R2_WIDTHS = (1.0, 2.0, 5.0)
M1_SHAPES = ((3.5, 20.0), (2.0, 17.0), (1.05, 8.4), (1.05, 4.2))
M2_WIDTHS = (3.0, 5.5, 10.0, 20.0)

# R1 as an array of one piece: (pieces in series, strings in parallel). A
# square array keeps R1's value and piece, so that its corner move stays the
# piece's own, and divides its mismatch by the root of the piece count.
R1_ARRAYS = ((1, 1), (2, 2), (3, 3))
R1_START = ("0p35", (3, 3))

# R2's materials: the n-diffusion of every sizing so far and the p-well
# resistor of section 6.1, with their widths in um.
R2_MATERIALS = (("sky130_fd_pr__res_generic_nd__hv", R2_WIDTHS), ("sky130_fd_pr__res_iso_pw", (2.65,)))

# M3 and M4 share one unit width, so that the layout can draw them as one
# common-centroid group. At most one of the two has an odd count of units.
M3_SHAPES = ((2.0, 2.1), (2.0, 1.05))
M3_UNITS = (1, 2)
M4_LENGTH = 1.05
M4_UNITS = (6, 7, 8, 9, 10, 12)

# Trip sigma: three predicted sigmas inside the tt band with this much to spare.
SIGMA_SPARE = 2.5

# Crossings that bound the hysteresis in the planning probe of section 6.2
# (the widest at sf and 3.6 V, the narrowest at ss and 3.0 V); the whole grid
# is judged on the finalists.
HYSTERESIS_SCREEN = (("sf", "high", "high", 3.6), ("sf", "high", "low", 3.6), ("sf", "typ", "typ", 3.6),
                     ("ss", "low", "low", 3.0), ("ss", "typ", "typ", 3.0), ("ff", "low", "low", 3.6))
SEGMENT = {"R1": 75.0, "R2": 110.0, "RS": 55.0}
R2_START = 1000.0

# start-up: residual trip budget and test current
RESIDUAL_BUDGET_C = 1.0
TEST_CURRENT = 20e-9

# MC, four MOS capacitor units from Y to VSS, is a fixed part. It carries no
# DC current, so the search and its bench corrections run without it and it
# joins the sizing that is written. With MC in the bench netlist a failed
# dynamic gmin step at tt and 3.0 V printed res_xhigh_po's overflow error on
# a finalist, which refused it.
COMPENSATION = {"MC": {"w": 12.0, "l": 3.0, "copies": 4}}


def compensated(devices):
    """The devices with MC after MT, in the order of the sizing file."""
    out = {}
    for name, entry in devices.items():
        if name in COMPENSATION:
            continue
        out[name] = entry
        if name == "MT":
            out.update(copy.deepcopy(COMPENSATION))
    return out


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
    for key, figure in (("spread", SPREAD_GOAL), ("combined_spread", COMBINED_SPREAD_GOAL)):
        goal = next((row for row in data.get("goal", []) if isinstance(row, dict) and row.get("figure") == figure), None)
        if goal is None or isinstance(goal.get("max"), bool) or not isinstance(goal.get("max"), (int, float)):
            raise SizeError(f"{path}: no goal {figure} with a number max")
        found[key] = float(goal["max"])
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
    """Sort key of a kept candidate, in the order of the search's terms.

    The least miss of the crossing hysteresis first (none is best), then known
    spreads before bounds, the least spread, the least area, and the combined
    sweep margin breaking what ties remain."""
    return (round(entry.get("hysteresis_miss", 0.0), 1), entry["above"], round(entry["objective"], 1),
            round(entry.get("area_um2", 0.0), -2), 0 if entry["combined_margin"] else 1)


def sigma_limit(limits):
    """Greatest predicted trip sigma that keeps three sigmas inside the tt band with SIGMA_SPARE to spare."""
    low, high = limits["band"]
    return ((high - low) / 2 - SIGMA_SPARE) / 3


def hysteresis_miss(value, limits, margin=None):
    """How far a hysteresis lies outside the specification's window narrowed by the margin, in C; 0 inside.

    A point without a trip or a release misses by infinity."""
    margin = MARGIN["hysteresis"] if margin is None else margin
    if value is None or not math.isfinite(value):
        return math.inf
    low, high = limits["hysteresis"]
    return max(0.0, low + margin - value, value - (high - margin))


def worst_hysteresis(values, limits, margin=None):
    """(miss, name, value) of the named hysteresis that misses its window most; the least and greatest otherwise.

    values maps a point to its hysteresis or None. The first of the greatest misses is named."""
    if not values:
        raise SizeError("no hysteresis to judge")
    misses = {name: hysteresis_miss(value, limits, margin) for name, value in values.items()}
    name = max(misses, key=misses.get)
    return misses[name], name, values[name]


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


def r1_array(data, width, value, arrangement):
    """R1 of value ohms at 27 C as strings of one piece of res_xhigh_po_WIDTH, (series, parallel).

    A piece longer than the segment limit is cut into equal segments, so that a
    string holds series pieces of one or more segments each."""
    series, parallel = arrangement
    entry = {"model": f"sky130_fd_pr__res_xhigh_po_{width}", "l": 1.0, "segments": 1}
    piece = value * parallel / series / resistor_per_um(data, entry, "R1")
    cuts = max(1, math.ceil(piece / SEGMENT["R1"]))
    entry.update({"segments": series * cuts, "l": round(series * cuts * round(piece / cuts, 2), 2)})
    if parallel > 1:
        entry["parallel"] = parallel
    return entry


def r1_arrangement(devices):
    """(segments in series, strings in parallel) of a sizing's R1."""
    return devices["R1"]["segments"], devices["R1"].get("parallel", 1)


def r1_value(devices, data):
    """R1's resistance at 27 C under the typical file, in ohms."""
    return relay(devices, data).r1.value(27.0)


def drawable(devices):
    """Why the layout cannot draw a sizing, or None where it can."""
    for name in ("R1", "R2", "RS"):
        if name in devices and devices[name]["model"] not in floorplan.RESISTOR_TEMPLATES:
            return f"the layout has no template for {name} in {devices[name]['model'].replace('sky130_fd_pr__', '')}"
    try:
        floorplan.groups(sizing.check({"devices": devices}))
    except floorplan.DrawError as error:
        return str(error)
    return None


def candidates(data, r1_widths=(R1_START[0],), r2_widths=(2.0,), m1_shapes=M1_SHAPES, m2_widths=M2_WIDTHS,
               m3_shapes=M3_SHAPES, m4_units=M4_UNITS, r1_values=R1_VALUES, m3_units=M3_UNITS,
               r1_arrays=(R1_START[1],), r2_model=BASE["R2"]["model"], m5_ratios=M5_RATIOS):
    """Model sizings of the search, less those whose transistor groups the layout cannot draw."""
    found = []
    for r1, arrangement, r2, m1, m2, m3, units, copies, value, ratio in itertools.product(
            r1_widths, r1_arrays, r2_widths, m1_shapes, m2_widths, m3_shapes, m3_units, m4_units, r1_values, m5_ratios):
        devices = copy.deepcopy(BASE)
        devices["R1"] = r1_array(data, r1, value, arrangement)
        devices["R2"] = segmented({"model": r2_model, "w": r2, "l": R2_START * r2}, "R2")
        devices["M1"].update({"w": m1[0], "l": m1[1]})
        devices["M2"]["w"] = m2
        devices["M3"].update({"w": m3[0], "l": m3[1]})
        if units > 1:
            devices["M3"]["copies"] = units
        devices["M4"].update({"w": m3[0], "l": M4_LENGTH, "copies": copies})
        devices["M5"]["w"] = round(max(0.5, min(5.5, m3[0] * copies * ratio)), 2)
        try:
            floorplan.groups(sizing.check({"devices": devices}))
        except floorplan.DrawError:
            continue
        found.append(devices)
    return found


def label(devices):
    m3, m4 = devices["M3"], devices["M4"]
    shape = lambda name: f"{devices[name]['w']:g}/{devices[name]['l']:g}"
    series, parallel = r1_arrangement(devices)
    r2 = devices["R2"]["model"].replace("sky130_fd_pr__res_", "").replace("generic_", "")
    return (f"R1 {devices['R1']['model'].rsplit('_', 1)[-1]} {series}x{parallel} of {devices['R1']['l'] / series:.0f} um, "
            f"R2 {r2} {devices['R2']['w']:g} um, M1 {shape('M1')}, M2 {shape('M2')}, "
            f"M3 {shape('M3')}x{m3.get('copies', 1)}, M4 {shape('M4')}x{m4.get('copies', 1)}, M5 {shape('M5')}")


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
        elif value["hysteresis_c"] < hysteresis_low + MARGIN["hysteresis"]:
            missed.append(f"{name}: hysteresis {value['hysteresis_c']:.1f} C below {hysteresis_low + MARGIN['hysteresis']:.1f} C "
                          f"({hysteresis_low:g} C and the {MARGIN['hysteresis']:g} C margin)")
        elif value["hysteresis_c"] > hysteresis_high - MARGIN["hysteresis"]:
            missed.append(f"{name}: hysteresis {value['hysteresis_c']:.1f} C above {hysteresis_high - MARGIN['hysteresis']:.1f} C "
                          f"({hysteresis_high:g} C less the {MARGIN['hysteresis']:g} C margin)")
        if value["jump_v"] < limits["jump"] + MARGIN["jump"]:
            missed.append(f"{name}: jump {value['jump_v']:.2f} V below {limits['jump'] + MARGIN['jump']:.2f} V "
                          f"({limits['jump']:g} V and the {MARGIN['jump']:g} V margin)")
        vdd = found["vdd"][name]
        if value["out_cool_v"] > OUT_COOL * vdd or value["out_hot_v"] < OUT_TRIPPED * vdd:
            missed.append(f"{name}: OUT {value['out_cool_v']:.2f} V cool and {value['out_hot_v']:.2f} V tripped")
        if value["idd_cool_ua"] > limits["idd_low"] - MARGIN["idd"]:
            missed.append(f"{name}: cool supply {value['idd_cool_ua']:.1f} uA above {limits['idd_low'] - MARGIN['idd']:.1f} uA "
                          f"({limits['idd_low']:g} uA less the {MARGIN['idd']:g} uA margin)")
        if value["idd_tripped_ua"] > limits["idd_high"] - MARGIN["idd"]:
            missed.append(f"{name}: tripped supply {value['idd_tripped_ua']:.1f} uA above "
                          f"{limits['idd_high'] - MARGIN['idd']:.1f} uA ({limits['idd_high']:g} uA less the {MARGIN['idd']:g} uA margin)")
    tt = found["corners"].get("tt")
    if tt and tt["fold_c"] is not None and not low + MARGIN["band"] <= tt["fold_c"] <= high - MARGIN["band"]:
        missed.append(f"tt: trip {tt['fold_c']:.1f} C outside {low + MARGIN['band']:g} C to {high - MARGIN['band']:g} C "
                      f"(the band {low:g} C to {high:g} C less the {MARGIN['band']:g} C margin)")
    trips = [value["fold_c"] for value in found["corners"].values()]
    if None not in trips and max(trips) - min(trips) > limits["spread"] - MARGIN["spread"]:
        missed.append(f"spread over the CI corners {max(trips) - min(trips):.1f} C above "
                      f"{limits['spread'] - MARGIN['spread']:g} C ({limits['spread']:g} C less the {MARGIN['spread']:g} C margin)")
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


def point_name(point):
    return "-".join(map(str, point))


def sigma_reasons(entry, sizes, data, law, limits):
    """The predicted trip sigma at tt into the entry, and the bars of section 6.2 that it misses."""
    try:
        found = trip_sigma.from_fit(sizes, data, law)
    except (trip_sigma.SigmaError, model.ModelError, mismatch.MismatchError) as error:
        return [f"tt: no predicted trip sigma ({error})"]
    sigma = entry["sigma_c"] = found["trip_sigma_c"]
    entry["sigma_shares"] = {part["device"]: part["share"] for part in found["devices"]}
    limit = sigma_limit(limits)
    missed = []
    if sigma > limit + 1e-9:
        missed.append(f"tt: predicted trip sigma {sigma:.2f} C above {limit:.2f} C")
    low, high = limits["band"]
    trip = found["trip_c"]
    if not (low <= trip - 3 * sigma and trip + 3 * sigma <= high):
        missed.append(f"tt: three predicted sigmas about {trip:.1f} C ({3 * sigma:.2f} C) leave the band {low:g} C to {high:g} C")
    return missed


def screen(job):
    """Tune, judge and score one candidate on the screening points."""
    devices, data, combined, limits, target, law = job
    entry = {"label": label(devices), "kept": False, "objective": math.inf, "above": True, "combined_margin": False,
             "hysteresis_miss": math.inf}
    try:
        devices, _ = tune(devices, data, target)
    except SizeError as error:
        entry["reasons"] = [str(error)]
        return entry
    entry["devices"] = devices
    try:
        found, missed = judge(devices, data, combined, limits)
    except model.ModelError as error:
        # a figure past the corners' own (the start-up budget, a supply end) that the model cannot compute
        entry["reasons"] = [f"model: {error}"]
        entry["errors"] = entry["reasons"]
        return entry
    entry.update(found)
    entry["reasons"] = missed
    if not missed:
        missed += sigma_reasons(entry, sizing.check({"devices": devices}), data, law, limits)
    if not missed:
        trips = {name: value["fold_c"] for name, value in found["corners"].items()}
        hysteresis = {name: value["hysteresis_c"] for name, value in found["corners"].items()}
        for point in dict.fromkeys((*SCREEN, *HYSTERESIS_SCREEN)):
            try:
                trip, release = relay(devices, data, point).edges()
            except model.ModelError as error:
                missed.append(f"{point_name(point)}: {error}")
                continue
            trips[point_name(point)] = trip
            if point in HYSTERESIS_SCREEN:
                hysteresis[point_name(point)] = None if trip is None or release is None else trip - release
        entry["screen"], entry["screen_hysteresis"] = trips, hysteresis
        if not missed:
            entry["objective"], entry["above"] = spread(trips)
            entry["hysteresis_miss"], entry["hysteresis_worst"], _ = worst_hysteresis(hysteresis, limits)
    # The model's figures stand for a sizing that the layout cannot draw, which is then not kept.
    entry["model_kept"] = not missed
    reason = drawable(devices)
    if reason:
        missed.append(reason)
    entry["kept"] = not missed
    return entry


def grid_edges(job):
    """The model's (trip, release) at one crossing; a trip of minus infinity where the relay is tripped at its start."""
    devices, data, point = job
    try:
        return relay(devices, data, point).edges()
    except model.ModelError:
        return -math.inf, None


def grid_spread(entry, devices, data, executor, limits):
    """Spread and worst hysteresis over the whole crossing grid and the CI corners, into the entry."""
    points = crossing_grid()
    edges = list(executor.map(grid_edges, [(devices, data, point) for point in points]))
    found = {point_name(point): trip for point, (trip, _) in zip(points, edges)}
    hysteresis = {point_name(point): None if trip is None or release is None or not math.isfinite(trip) else trip - release
                  for point, (trip, release) in zip(points, edges)}
    found.update({name: value["fold_c"] for name, value in entry["corners"].items()})
    hysteresis.update({name: value["hysteresis_c"] for name, value in entry["corners"].items()})
    entry["objective"], entry["above"] = spread(found)
    entry["extremes"] = extremes(found)
    entry["hysteresis_miss"], entry["hysteresis_worst"], _ = worst_hysteresis(hysteresis, limits)
    known = {name: value for name, value in hysteresis.items() if value is not None}
    entry["grid_hysteresis"] = {"least": min(known.values()) if known else None,
                                "least_at": min(known, key=known.get) if known else None,
                                "greatest": max(known.values()) if known else None,
                                "greatest_at": max(known, key=known.get) if known else None,
                                "without_release": sorted(name for name, value in hysteresis.items() if value is None),
                                "outside": sorted(name for name, value in hysteresis.items()
                                                  if hysteresis_miss(value, limits, 0.0) > 0)}


# ----------------------------------------------------------------------------
# Bench correction
# ----------------------------------------------------------------------------

def bench_trip(devices, folder, point=("tt", "typ", "typ", 3.3), deck="benches/trip.sp", library="kit"):
    """Bench trip's deck on the written netlist under one model set (the kit library by default); its figures."""
    process, res, cap, vdd = point
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cell = folder / "relay.spice"
    cell.write_text(netlist.text(sizing.check({"devices": devices}), "errtrip size"))
    header = "\n".join(kit.models(library, process, res, cap)) + f"\n.option seed=1\n.temp 27\n.param vdd={vdd}\n"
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


def pairs(leaders, data):
    """Every R1 width and arrangement and every R2 material and width on the leading transistors."""
    found = []
    for entry in leaders:
        value = r1_value(entry["devices"], data)
        for width, arrangement in itertools.product(R1_WIDTHS, R1_ARRAYS):
            for material, widths in R2_MATERIALS:
                for r2 in widths:
                    devices = copy.deepcopy(entry["devices"])
                    if ((width, arrangement) == R1_START and material == BASE["R2"]["model"]
                            and r2 == devices["R2"]["w"]):
                        continue
                    devices["R1"] = r1_array(data, width, value, arrangement)
                    start = devices["R2"]["l"] * r2 / devices["R2"]["w"]
                    devices["R2"] = segmented({"model": material, "w": r2, "l": start}, "R2")
                    found.append(devices)
    return found


def sf_hysteresis(entry):
    """Greatest hysteresis of an entry's screened sf points; None without them or where one has no release."""
    values = entry.get("screen_hysteresis") or {}
    sf = [value for name, value in values.items() if name.startswith("sf-")]
    if not sf or any(value is None for value in sf):
        return None
    return max(sf)


def margin_only(entry, limits):
    """Whether a candidate misses no row but the hysteresis margin, with every CI corner inside the row itself.

    Such a candidate gives up the model's margin on the hysteresis at a CI corner, which the attempt for
    the sf hysteresis may do, and nothing else."""
    if "devices" not in entry or entry.get("errors") or "corners" not in entry or drawable(entry["devices"]):
        return False
    reasons = [reason for reason in entry.get("reasons", []) if not reason.startswith("the layout")]
    if not all(": hysteresis " in reason and "margin" in reason for reason in reasons):
        return False
    return all(hysteresis_miss(value["hysteresis_c"], limits, 0.0) == 0 for value in entry["corners"].values())


def crossing_picks(scored, chosen, limits):
    """(best for the crossing spread, best for the sf hysteresis) beside the chosen candidate.

    The first is the kept candidate with the least screened spread. The second is, among the kept ones
    and those that miss only the hysteresis margin at a CI corner (margin_only), the one whose screened
    sf points have the least greatest hysteresis while every screened point keeps the row's low limit;
    a candidate without screened points is left out, so screen_points() runs on them first."""
    kept = [entry for entry in scored if entry["kept"] and entry is not chosen]
    low = limits["hysteresis"][0]
    spread_pick = min(kept, key=lambda entry: (entry["above"], round(entry["objective"], 1), entry["area_um2"]),
                      default=None)
    pool_of = [entry for entry in scored if entry is not chosen and (entry["kept"] or margin_only(entry, limits))]
    holding = [entry for entry in pool_of if sf_hysteresis(entry) is not None
               and all(value is not None and value >= low for value in entry["screen_hysteresis"].values())]
    hysteresis_pick = min(holding, key=lambda entry: (round(sf_hysteresis(entry), 1), entry["area_um2"]), default=None)
    return spread_pick, hysteresis_pick


def screen_points(job):
    """The model's hysteresis at the CI corners and the screened crossings of one sizing; None where it has none."""
    devices, corners, data = job
    found = {name: value["hysteresis_c"] for name, value in corners.items()}
    for point in HYSTERESIS_SCREEN:
        try:
            trip, release = relay(devices, data, point).edges()
        except model.ModelError:
            trip = release = None
        found[point_name(point)] = None if trip is None or release is None else trip - release
    return found


def attempt_picks(scored, chosen, data, law, limits, workers):
    """The sizings of the crossing attempts beside the chosen one, each with the model's whole grid.

    The best for the crossing spread is the kept candidate with the least screened spread, whatever its
    hysteresis. The best for the sf hysteresis is the kept candidate whose screened sf points have the
    least greatest hysteresis while every screened point keeps the specification's low limit."""
    found = {}
    with ProcessPoolExecutor(workers) as executor:
        waiting = [entry for entry in scored if not entry["kept"] and margin_only(entry, limits)
                   and "screen_hysteresis" not in entry]
        jobs = [(entry["devices"], entry["corners"], data) for entry in waiting]
        for entry, values in zip(waiting, executor.map(screen_points, jobs)):
            entry["screen_hysteresis"] = values
        spread_pick, hysteresis_pick = crossing_picks(scored, chosen, limits)
        if hysteresis_pick is not None and "sigma_c" not in hysteresis_pick:
            sigma_reasons(hysteresis_pick, sizing.check({"devices": hysteresis_pick["devices"]}), data, law, limits)
        for name, entry in (("crossing_spread", spread_pick), ("sf_hysteresis", hysteresis_pick)):
            if entry is None:
                found[name] = None
                continue
            if "grid_hysteresis" not in entry:
                grid_spread(entry, entry["devices"], data, executor, limits)
            found[name] = {"label": entry["label"], "devices": entry["devices"], "sigma_c": _rounded(entry.get("sigma_c")),
                           "kept": entry["kept"], "reasons": entry.get("reasons", []),
                           "crossing_spread_c": _rounded(entry["objective"]), "crossing_spread_is_bound": entry["above"],
                           "crossing_extremes": _rounded(list(entry["extremes"])),
                           "crossing_hysteresis": _rounded(entry["grid_hysteresis"])}
    return found


def others(devices):
    """Every device but R1, and R2's material and width but not its tuned length, as one key."""
    kept = {name: value for name, value in devices.items() if name not in ("R1", "R2")}
    kept["R2"] = {"model": devices["R2"]["model"], "w": devices["R2"].get("w")}
    return json.dumps(kept, sort_keys=True)


def route(scored, limits, chosen=None):
    """For each R1 width and arrangement tried, one candidate's trips over the CI corners under both sets.

    Where the search tried the width and arrangement with every other device of the chosen sizing
    (before its bench correction), that candidate stands for it, so that the rows differ in R1 alone.
    Otherwise the best-ranked candidate that the model kept stands, else the first with figures at
    every corner."""
    base = others(chosen["devices"]) if chosen else None
    groups = {}
    for entry in scored:
        if "devices" not in entry or entry.get("errors") or "combined" not in entry:
            continue
        key = (entry["devices"]["R1"]["model"].rsplit("_", 1)[-1], r1_arrangement(entry["devices"]))
        groups.setdefault(key, []).append(entry)
    rows = []
    for (width, arrangement), entries in groups.items():
        chosen = min(entries, key=lambda entry: (others(entry["devices"]) != base, not entry.get("model_kept"), rank(entry)))
        kit_trips = {name: value["fold_c"] for name, value in chosen["corners"].items()}
        combined_trips = {name: value.get("fold_c") for name, value in chosen["combined"].items()}
        rows.append({"r1": width, "arrangement": list(arrangement), "label": chosen["label"],
                     "model_kept": bool(chosen.get("model_kept")), "kit_trips_c": kit_trips,
                     "kit_spread_c": _span(kit_trips), "combined_trips_c": combined_trips,
                     "combined_spread_c": _span(combined_trips),
                     "meets_both": _meets_both(kit_trips, combined_trips, limits), "devices": chosen["devices"]})
    rows.sort(key=lambda row: (R1_WIDTHS.index(row["r1"]) if row["r1"] in R1_WIDTHS else len(R1_WIDTHS),
                               row["arrangement"]))
    return rows


def _span(trips):
    values = list(trips.values())
    if not values or any(value is None for value in values):
        return None
    return max(values) - min(values)


def _meets_both(kit_trips, combined_trips, limits):
    """Both spread goals met with a trip below the sweep's end at every CI corner under both sets."""
    kit, combined = _span(kit_trips), _span(combined_trips)
    return kit is not None and combined is not None and within(kit, limits["spread"]) \
        and within(combined, limits["combined_spread"])


def route_benches(rows, limits, folder):
    """Bench trip's deck at ss and ff under both sets on the best 2p85 candidate; its figures by set and corner."""
    row = next((row for row in rows if row["r1"] == "2p85"), None)
    if row is None:
        return None
    corners = {corner["name"]: (corner["process"], corner["res"], corner["cap"], corner["vdd"])
               for corner in limits["corners"] if corner["name"] in ("ss", "ff")}
    jobs = [(library, name, point) for library in ("kit", "combined") for name, point in corners.items()]

    def one(job):
        library, name, point = job
        try:
            found = bench_trip(row["devices"], Path(folder) / "route" / f"{library}_{name}", point, library=library)
        except (bench.BenchError, figures.FigureError) as error:
            found = {"error": str(error)}
        return library, name, found

    found = {"label": row["label"], "kit": {}, "combined": {}}
    with ThreadPoolExecutor(len(jobs)) as threads:
        for library, name, value in threads.map(one, jobs):
            found[library][name] = value
    return found


def run(target=None, limits_path=LIMITS, fits=FITS, out=OUT, report=REPORT, workers=None, folder=None,
        benches=True, pool_of=None, progress=sys.stderr):
    limits = read_limits(limits_path)
    low, high = limits["band"]
    target = 0.5 * (low + high) if target is None else float(target)
    data = fit.load(Path(fits) / "kit.json")
    combined = fit.load(Path(fits) / "combined.json")
    try:
        law = mismatch.load(Path(fits) / "mismatch.json")
    except mismatch.MismatchError as error:
        raise SizeError(str(error)) from None
    count = pool.workers(workers)
    scored = []
    with ProcessPoolExecutor(count) as executor:
        def judged(devices_list, stage):
            jobs = [(devices, data, combined, limits, target, law) for devices in devices_list]
            found = []
            for number, entry in enumerate(executor.map(screen, jobs), 1):
                entry["stage"] = stage
                found.append(entry)
                if progress:
                    progress.write(f"errtrip size: {stage}, candidate {number} of {len(jobs)}\n")
            scored.extend(found)
            return found

        # transistors on the starting pair, then every pair on the best transistors
        if pool_of is None:
            first = judged(candidates(data), "transistors")
            leaders = sorted((entry for entry in first if entry["kept"]), key=rank)[:LEADERS]
            judged(pairs(leaders, data), "pairs")
        else:
            judged(pool_of, "given")

        # whole grid for the best few, ranked again on it
        finalists = sorted((entry for entry in scored if entry["kept"]), key=rank)[:FINALISTS]
        if not finalists:
            raise SizeError(f"no candidate meets the rows at a trip of {target:g} C; "
                            + "; ".join(f"{entry['label']}: {entry['reasons'][0]}" for entry in scored[:3]))
        for number, entry in enumerate(finalists, 1):
            grid_spread(entry, entry["devices"], data, executor, limits)
            if progress:
                progress.write(f"errtrip size: crossing grid {number} of {len(finalists)}\n")
        finalists.sort(key=rank)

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

    # the grid and the sigma again on the corrected sizing, which is the one written
    if runs:
        chosen["corners"] = final["corners"]
        with ProcessPoolExecutor(count) as executor:
            grid_spread(chosen, devices, data, executor, limits)
        sigma_reasons(chosen, sizing.check({"devices": devices}), data, law, limits)

    picks = attempt_picks(scored, chosen, data, law, limits, count)
    rows = route(scored, limits, chosen)
    route_bench = route_benches(rows, limits, folder) if benches else None
    grid = chosen["grid_hysteresis"]
    result = {
        "command": "errtrip size" + ("" if target == 0.5 * (low + high) else f" --target {target:g}"),
        "source": f"errtrip size from {Path(fits).as_posix()}/kit.json, mismatch.json and {Path(limits_path).as_posix()}",
        "target_c": target,
        "devices": compensated(devices),
        "predicted": {name: _rounded(value) for name, value in final["corners"].items()},
        "predicted_supply_ends": {f"{vdd:g}": _rounded(value) for vdd, value in final["supply"].items()},
        "predicted_combined": {name: _rounded(value) for name, value in final["combined"].items()},
        "predicted_sigma_c": _rounded(chosen["sigma_c"]),
        "sigma_limit_c": _rounded(sigma_limit(limits)),
        "sigma_shares": _rounded(chosen["sigma_shares"]),
        "startup_budget_ua": {name: _rounded(value) for name, value in final["budget_ua"].items()},
        "area_estimate_um2": round(final["area_um2"]),
        "startup_hog_ua": _rounded(list(final["hog_ua"])),
        "crossing_spread_c": _rounded(chosen["objective"]),
        "crossing_spread_is_bound": chosen["above"],
        "crossing_spread_meets_goal": meets_goal(chosen, limits),
        "crossing_extremes": _rounded(list(chosen["extremes"])),
        "crossing_hysteresis": _rounded(grid),
        "crossing_hysteresis_meets": not grid["outside"] and not grid["without_release"],
        "passive_moves_pct": residual_moves(devices, data),
        "bench_runs": runs,
        "release_route": [{key: _rounded(value) for key, value in row.items() if key != "devices"} for row in rows],
        "release_route_open": any(row["meets_both"] for row in rows),
        "release_route_bench": route_bench,
        "attempts": picks,
    }
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    text = write_report(scored, finalists, chosen, result, limits)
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


def _trip_text(value):
    return "above the sweep" if value is None else ("below the sweep" if value == -math.inf else f"{value:.1f} C")


def write_report(scored, finalists, chosen, result, limits):
    hysteresis_low, hysteresis_high = limits["hysteresis"]
    window = (f"{hysteresis_low + MARGIN['hysteresis']:g} C to {hysteresis_high - MARGIN['hysteresis']:g} C "
              f"({hysteresis_low:g} C to {hysteresis_high:g} C with the {MARGIN['hysteresis']:g} C margin)")
    lines = [f"Generated by '{result['command']}'; do not edit.", "",
             "1. Candidates", "",
             "Each candidate was tuned on R2's length for the target trip at tt and judged by the model under the kit",
             "models, in the order of the terms of the resize: the rows at the CI corners, the predicted trip sigma at",
             f"tt (at most {result['sigma_limit_c']:g} C), the hysteresis at the screening crossings inside {window},",
             "then the least spread of the trip over the CI corners and the screening points, then the least area",
             "(the whole crossing grid for the finalists). A candidate that the layout cannot draw is judged and",
             "rejected for that reason, so that its figures stand in section 4.", ""]
    for entry in scored:
        bound = "more than " if entry["above"] else ""
        if entry["kept"]:
            state = (f"kept, sigma {entry['sigma_c']:.2f} C, hysteresis miss {entry['hysteresis_miss']:.1f} C at "
                     f"{entry['hysteresis_worst']}, spread {bound}{entry['objective']:.1f} C, area {entry['area_um2']:.0f} um2")
        else:
            state = "rejected: " + "; ".join(entry["reasons"])
        lines.append(f"{entry['stage']:12s}{entry['label']:96s} {state}")
    lines += ["", "2. Finalists on the crossing grid", "",
              "The whole grid of 75 crossings and the CI corners, under the kit models. The hysteresis miss is how far the",
              f"worst point lies outside {window}; 0 meets it. The chosen finalist's figures are those of its sizing",
              "once corrected by the bench runs.", ""]
    for entry in finalists:
        least, low, worst, high = entry["extremes"]
        grid = entry["grid_hysteresis"]
        bound = "more than " if entry["above"] else ""
        lines.append(f"{entry['label']}")
        lines.append(f"{'':8s}spread {bound}{entry['objective']:.1f} C, least {_trip_text(low)} at {least}, worst "
                     f"{_trip_text(high)} at {worst}; hysteresis {grid['least']:.1f} C at {grid['least_at']} to "
                     f"{grid['greatest']:.1f} C at {grid['greatest_at']}, miss {entry['hysteresis_miss']:.1f} C; "
                     f"sigma {entry['sigma_c']:.2f} C; area {entry['area_um2']:.0f} um2")
        if grid["outside"] or grid["without_release"]:
            lines.append(f"{'':8s}outside {hysteresis_low:g} C to {hysteresis_high:g} C: "
                         + ", ".join(grid["outside"] or ["none"])
                         + ("; without a release: " + ", ".join(grid["without_release"]) if grid["without_release"] else ""))
        if entry.get("after_bench"):
            lines.append(f"{'':8s}rejected once corrected by the bench: " + "; ".join(entry["after_bench"]))
        elif entry is chosen:
            lines.append(f"{'':8s}chosen")
    devices = result["devices"]
    series, parallel = r1_arrangement(devices)
    lines += ["", "3. Chosen sizing", "", f"{chosen['label']}, R1 {series} in series by {parallel} in parallel, "
              f"R2 {devices['R2']['l']:g} um in {devices['R2']['segments']} segments, estimated area "
              f"{result['area_estimate_um2']} um2.", ""]
    lines.append(f"{'corner':8s}{'trip C':>9s}{'release C':>11s}{'hyst C':>8s}{'jump V':>8s}{'cool uA':>9s}{'tripped uA':>12s}")
    for name, found in result["predicted"].items():
        lines.append(f"{name:8s}{found['fold_c']:9.2f}{found['release_c']:11.2f}{found['hysteresis_c']:8.2f}"
                     f"{found['jump_v']:8.2f}{found['idd_cool_ua']:9.2f}{found['idd_tripped_ua']:12.2f}")
    lines += ["", f"Predicted trip sigma at tt under the kit set: {result['predicted_sigma_c']:.2f} C against "
              f"{result['sigma_limit_c']:g} C; variance shares: "
              + ", ".join(f"{name} {100 * share:.1f} %" for name, share in result["sigma_shares"].items()) + "."]
    grid = result["crossing_hysteresis"]
    lines += [f"Crossing hysteresis: {grid['least']:.1f} C at {grid['least_at']} to {grid['greatest']:.1f} C at "
              f"{grid['greatest_at']}; " + ("every crossing inside the specification's window."
                                            if result["crossing_hysteresis_meets"] else
                                            "not met at " + ", ".join(grid["outside"] + grid["without_release"])
                                            + "; this is the best figure of the search.")]
    lines += [f"Crossing spread: {'more than ' if result['crossing_spread_is_bound'] else ''}"
              f"{result['crossing_spread_c']:.1f} C against the goal of {limits['spread']:g} C"
              + ("." if result["crossing_spread_meets_goal"] else ", not met; this is the best figure of the search.")]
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
    lines += ["", "4. Release route", "",
              "For each R1 width and arrangement that the search tried (segments in series by strings in parallel), the",
              "candidate with every other device of the chosen sizing, tuned on R2's length for the target under the kit",
              "set: the model's trip at tt, ss and ff under each set and its spread. A combined trip above the sweep's end leaves that set's",
              f"spread unknown. Both goals: the kit spread within {limits['spread']:g} C and the combined one within "
              f"{limits['combined_spread']:g} C, every trip below the sweep's end. All rows are from this run.", "",
              f"{'R1':6s}{'array':>7s}{'kit tt':>8s}{'ss':>7s}{'ff':>7s}{'spread':>8s}{'comb tt':>9s}{'ss':>7s}{'ff':>7s}"
              f"{'spread':>8s}  both"]
    number = lambda value: "above" if value is None else f"{value:.1f}"
    for row in result["release_route"]:
        kit_trips, combined_trips = row["kit_trips_c"], row["combined_trips_c"]
        lines.append(f"{row['r1']:6s}{'x'.join(map(str, row['arrangement'])):>7s}"
                     + "".join(f"{number(kit_trips.get(name)):>{width}s}" for name, width in (("tt", 8), ("ss", 7), ("ff", 7)))
                     + f"{number(row['kit_spread_c']) if row['kit_spread_c'] is not None else '-':>8s}"
                     + "".join(f"{number(combined_trips.get(name)):>{width}s}" for name, width in (("tt", 9), ("ss", 7), ("ff", 7)))
                     + f"{number(row['combined_spread_c']) if row['combined_spread_c'] is not None else '-':>8s}"
                     + f"  {'yes' if row['meets_both'] else 'no'}")
    lines.append("")
    if result["release_route_open"]:
        lines.append("At least one candidate meets both spread goals with a trip at every CI corner under both sets.")
    else:
        lines.append("No candidate meets both spread goals with a trip at every CI corner under both sets, so the release "
                     "route of architecture section 3 stays closed under this sign-off release and the tool: rows stay.")
    bench_found = result["release_route_bench"]
    if bench_found:
        lines += ["", f"Bench trip's deck on the schematic of the best 2p85 candidate ({bench_found['label']}):", "",
                  f"{'set':10s}{'corner':8s}{'trip C':>9s}{'release C':>11s}"]
        for library in ("kit", "combined"):
            for name, value in bench_found[library].items():
                if "error" in value:
                    lines.append(f"{library:10s}{name:8s}  failed: {value['error']}")
                    continue
                trip = value.get("trip_c")
                lines.append(f"{library:10s}{name:8s}{'above' if trip is None else f'{trip:.2f}':>9s}"
                             f"{value['fall_c'] if 'fall_c' in value else float('nan'):11.2f}")
    elif result["release_route_bench"] is None:
        lines += ["", "No bench check of a 2p85 candidate ran in this run (no such candidate, or --no-bench)."]
    lines += ["", "5. Crossing attempts", "",
              "Beside the chosen sizing, the kept candidate with the least screened crossing spread, and the candidate",
              "with the least sf hysteresis at the screened points while every screened point keeps "
              f"{hysteresis_low:g} C, among the",
              "kept ones and those that miss nothing but the model's hysteresis margin at a CI corner, each on the",
              "model's whole grid. errtrip attempts --crossings runs bench trip's deck on all three.", ""]
    for name, title in (("crossing_spread", "best for the crossing spread"), ("sf_hysteresis", "best for the sf hysteresis")):
        pick = result["attempts"].get(name)
        if pick is None:
            lines.append(f"{title}: no kept candidate other than the chosen one")
            continue
        grid = pick["crossing_hysteresis"]
        lines.append(f"{title}: {pick['label']}")
        sigma = "no sigma" if pick["sigma_c"] is None else f"sigma {pick['sigma_c']:.2f} C"
        lines.append(f"{'':8s}spread {'more than ' if pick['crossing_spread_is_bound'] else ''}{pick['crossing_spread_c']:.1f} C, "
                     f"hysteresis {grid['least']:.1f} C at {grid['least_at']} to {grid['greatest']:.1f} C at "
                     f"{grid['greatest_at']}, {sigma}"
                     + ("" if pick["kept"] else "; not kept: " + "; ".join(pick["reasons"])))
    return "\n".join(lines) + "\n"
