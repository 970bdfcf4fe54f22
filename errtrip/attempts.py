# ----------------------------------------------------------------------------
# attempts.py : trip sizings under both model libraries
# ----------------------------------------------------------------------------

import copy
import json
import math
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import bench, figures, fit, kit, laws, model, netlist, size, sizing

REPORT = "doc/reports/trip_attempts.txt"
CROSSING_REPORT = "doc/reports/crossing_attempts.txt"
RECORDS = "doc/reports/attempts"
RECORD_NAMES = ("1_committed.txt", "2_centred_combined.txt", "3_compromise.txt")
BAND_ROWS = ("trip_tt", "kit_trip_tt")

# R2 lengths tried, as factors of the kit-centred length
SPAN = (0.7, 2.0)
BISECTIONS = 40
BENCH_RUNS = 3
BENCH_TOLERANCE = 1.0


class AttemptError(ValueError):
    pass


def read_band(path=size.LIMITS):
    """The tt band of trip_tt and kit_trip_tt, which must agree."""
    data = size.load_limits(path, AttemptError)
    specs = {row.get("name"): row for row in data.get("spec", []) if isinstance(row, dict)}
    bands = set()
    for name in BAND_ROWS:
        row = specs.get(name)
        if row is None or not isinstance(row.get("min"), (int, float)) or not isinstance(row.get("max"), (int, float)):
            raise AttemptError(f"{path}: no row {name} with a min and a max")
        bands.add((float(row["min"]), float(row["max"])))
    if len(bands) != 1:
        raise AttemptError(f"{path}: {' and '.join(BAND_ROWS)} name different bands")
    return bands.pop()


# ----------------------------------------------------------------------------
# Model
# ----------------------------------------------------------------------------

def trip(devices, data):
    """Model trip at tt, typical passives, 3.3 V; the sweep's ends stand for a trip outside it."""
    try:
        found = size.fold(devices, data)
    except model.ModelError:
        return model.SWEEP[0]
    return model.SWEEP[1] if found is None else found


def excess(value, band):
    """How far a trip lies outside the band, 0 inside."""
    return max(band[0] - value, value - band[1], 0.0)


def with_r2(devices, length):
    devices = copy.deepcopy(devices)
    devices["R2"] = size.segmented({**devices["R2"], "l": length}, "R2")
    return devices


def with_r1(devices, width, data, value):
    """R1 of the given fixed width and the sizing's arrangement of pieces, of value at 27 C under data.

    A single piece keeps the earlier cut into segments no longer than the segment limit."""
    devices = copy.deepcopy(devices)
    series, parallel = size.r1_arrangement(devices)
    if parallel == 1:
        entry = {"model": f"sky130_fd_pr__res_xhigh_po_{width}", "l": 1.0, "segments": 1}
        entry["l"] = value / size.resistor_per_um(data, entry, "R1")
        devices["R1"] = size.segmented(entry, "R1")
    else:
        devices["R1"] = size.r1_array(data, width, value, (series, parallel))
    return devices


def solve(devices, function, target):
    """R2's length at which a falling function of it reaches target, by bisection on its logarithm."""
    length = devices["R2"]["l"]
    low, high = math.log(length * SPAN[0]), math.log(length * SPAN[1])
    if not function(with_r2(devices, math.exp(high))) <= target <= function(with_r2(devices, math.exp(low))):
        raise AttemptError(f"no R2 between {SPAN[0]:g} and {SPAN[1]:g} times {length:g} um reaches {target:g}")
    for _ in range(BISECTIONS):
        middle = 0.5 * (low + high)
        if function(with_r2(devices, math.exp(middle))) > target:
            low = middle
        else:
            high = middle
    return with_r2(devices, math.exp(0.5 * (low + high)))


def sum_of_trips(kit_data, combined):
    return lambda devices: trip(devices, kit_data) + trip(devices, combined)


# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------

def bench_trip(devices, library, folder, point=("tt", "typ", "typ", 3.3)):
    """Bench trip's deck on the sizing's netlist under one library; its figures."""
    process, res, cap, vdd = point
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cell = folder / "relay.spice"
    cell.write_text(netlist.text(sizing.check({"devices": devices}), "errtrip attempts"))
    header = "\n".join(kit.models(library, process, res, cap)) + f"\n.option seed=1\n.temp 27\n.param vdd={vdd}\n"
    bench.kit_behaviour(folder / "spiceinit", hs=False)
    log = bench.simulate(bench.compose(header, cell.resolve(), Path("benches/trip.sp").resolve(),
                                       title=f"trip under {library} models"), folder, "trip")
    bench.check_restarts(log)
    return figures.compute(figures.read(folder / "trip_up.txt"), figures.read(folder / "trip_down.txt"), vdd)


def bench_both(devices, folder):
    """Bench trip at tt under the kit library and the combined one, side by side."""
    def one(library):
        try:
            return library, bench_trip(devices, library, Path(folder) / library)
        except (bench.BenchError, figures.FigureError) as error:
            return library, {"error": str(error)}
    with ThreadPoolExecutor(2) as threads:
        return dict(threads.map(one, ("kit", "combined")))


def bench_value(found, aim):
    """The figure that an attempt centres, from both libraries' bench runs; None without a trip."""
    trips = {library: value.get("trip_c") for library, value in found.items()}
    if aim == "sum":
        return None if None in trips.values() else trips["kit"] + trips["combined"]
    return trips[aim]


def centre(devices, function, aim, target, folder):
    """Solve R2 on the model, then correct by bench runs until the bench figure lies within tolerance."""
    record, goal = [], target
    tolerance = BENCH_TOLERANCE * (2 if aim == "sum" else 1)
    for number in range(BENCH_RUNS):
        devices = solve(devices, function, goal)
        found = bench_both(devices, Path(folder) / f"run_{number + 1}")
        value = bench_value(found, aim)
        record.append({"r2_l": devices["R2"]["l"], "model": function(devices), "bench": found})
        if value is None or abs(value - target) <= tolerance:
            break
        goal -= value - target
    return devices, record


# ----------------------------------------------------------------------------
# Study
# ----------------------------------------------------------------------------

def widths_table(devices, kit_data, combined, band, value):
    """For each fixed R1 width: the model trips at the kit-centred R2 and the best compromise."""
    rows = []
    middle = 0.5 * (band[0] + band[1])
    for width in size.R1_WIDTHS:
        trial = with_r1(devices, width, kit_data, value)
        try:
            centred = solve(trial, lambda candidate: trip(candidate, kit_data), middle)
            split = solve(centred, sum_of_trips(kit_data, combined), 2 * middle)
        except AttemptError as error:
            rows.append({"width": width, "note": str(error)})
            continue
        kit_trip, combined_trip = trip(split, kit_data), trip(split, combined)
        rows.append({"width": width, "r1_l": trial["R1"]["l"], "r2_l": centred["R2"]["l"],
                     "combined_at_centre": trip(centred, combined),
                     "r1_ratio": r1_ratio(trial, kit_data, combined),
                     "split_r2_l": split["R2"]["l"], "split_kit": kit_trip, "split_combined": combined_trip,
                     "split_excess": max(excess(kit_trip, band), excess(combined_trip, band))})
    return rows


def best_width(table):
    """The row whose compromise leaves the trips least far outside the band."""
    usable = [row for row in table if "split_excess" in row]
    if not usable:
        raise AttemptError("no R1 width gives a compromise inside the R2 span")
    return min(usable, key=lambda row: (row["split_excess"], row["width"]))


def closest_width(table):
    """The row whose R1 differs least between the libraries at the trip."""
    return min(table, key=lambda row: (abs(row["r1_ratio"][1] - 1), row["width"]))


def r1_ratio(devices, kit_data, combined, temps=(27.0, 115.0)):
    """R1 under the combined library over R1 under the kit one, at each temperature."""
    ones = [size.relay(devices, data).r1 for data in (combined, kit_data)]
    return tuple(ones[0].value(temp) / ones[1].value(temp) for temp in temps)


def slopes(devices, kit_data, combined, step=0.05):
    """Trip moved by 1 % more R2 under each library, in C; None where a trip lies outside the sweep."""
    longer = with_r2(devices, devices["R2"]["l"] * (1 + step))
    found = {}
    for name, data in (("kit", kit_data), ("combined", combined)):
        ends = (trip(devices, data), trip(longer, data))
        inside = all(model.SWEEP[0] < value < model.SWEEP[1] for value in ends)
        found[name] = (ends[1] - ends[0]) / (100 * step) if inside else None
    return found


def trip_rows(path=size.LIMITS):
    """The rows that follow from a trip, as (name, figure, min, max, corners), read from the limits file.

    A stretch row without bounds (the trips that the spread goal reads) is a figure only, and the
    release, which no row bounds, comes after the trip. Rows over mismatch samples are left to the
    mismatch study. corners is None where the row holds at every corner."""
    data = size.load_limits(path, AttemptError)
    rows = []
    for row in data.get("spec", []):
        if not isinstance(row, dict) or not str(row.get("figure", "")).startswith("trip."):
            continue
        if "samples" in row or "mismatch" in row:
            continue
        bounds = [row.get(side) for side in ("min", "max")]
        if any(bound is not None and (isinstance(bound, bool) or not isinstance(bound, (int, float))) for bound in bounds):
            raise AttemptError(f"{path}: row {row.get('name')} has a bound that is not a number")
        if all(bound is None for bound in bounds) and not row.get("stretch"):
            raise AttemptError(f"{path}: row {row.get('name')} has no min or max")
        rows.append((row["name"], row["figure"].split(".", 1)[1], *bounds, row.get("corners")))
        if row["figure"] == "trip.trip_c" and not any(item[1] == "fall_c" for item in rows):
            rows.append(("release", "fall_c", None, None, None))
    if not rows:
        raise AttemptError(f"{path}: no row of bench trip")
    return rows


def bench_corners(devices, folder, corners):
    """Bench trip's deck at every CI corner under both libraries: {library: {corner: figures}}."""
    jobs = [(library, name, point) for library in ("kit", "combined") for name, point in corners.items()]

    def one(job):
        library, name, point = job
        try:
            return library, name, bench_trip(devices, library, Path(folder) / f"{library}_{name}", point)
        except (bench.BenchError, figures.FigureError) as error:
            return library, name, {"error": str(error)}

    found = {"kit": {}, "combined": {}}
    with ThreadPoolExecutor(len(jobs)) as threads:
        for library, name, value in threads.map(one, jobs):
            found[library][name] = value
    return found


def corner_points(limits_path):
    return {corner["name"]: (corner["process"], corner["res"], corner["cap"], corner["vdd"])
            for corner in size.read_limits(limits_path)["corners"]}


def run(sizing_path=size.OUT, fits=size.FITS, limits_path=size.LIMITS, report=REPORT, folder=None, records=RECORDS):
    band = read_band(limits_path)
    rows = trip_rows(limits_path)
    corners = corner_points(limits_path)
    middle = 0.5 * (band[0] + band[1])
    kit_data = fit.load(Path(fits) / "kit.json")
    combined = fit.load(Path(fits) / "combined.json")
    devices = sizing.load(sizing_path)
    folder = Path(folder or tempfile.mkdtemp(prefix="errtrip-attempts-"))
    r1_value = size.relay(devices, kit_data).r1.value(27.0)

    table = widths_table(devices, kit_data, combined, band, r1_value)
    chosen = best_width(table)

    attempts = []
    first = {"name": "centred under the kit library", "devices": devices, "record": [
        {"r2_l": devices["R2"]["l"], "model": trip(devices, kit_data), "bench": bench_both(devices, folder / "kit_centred")}]}
    attempts.append(first)
    second, record = centre(devices, lambda candidate: trip(candidate, combined), "combined", middle, folder / "combined_centred")
    attempts.append({"name": "centred under the combined library", "devices": second, "record": record})
    trial = with_r1(devices, chosen["width"], kit_data, r1_value)
    trial = with_r2(trial, chosen["split_r2_l"])
    third, record = centre(trial, sum_of_trips(kit_data, combined), "sum", 2 * middle, folder / "compromise")
    attempts.append({"name": f"best compromise, R1 {chosen['width']}", "devices": third, "record": record})
    for number, attempt in enumerate(attempts, 1):
        attempt["slopes"] = slopes(attempt["devices"], kit_data, combined)
        attempt["corners"] = bench_corners(attempt["devices"], folder / f"corners_{number}", corners)
        attempt["rows"] = rows

    text = write_report(attempts, table, band, sizing_path)
    Path(report).parent.mkdir(parents=True, exist_ok=True)
    Path(report).write_text(text)
    if records:
        Path(records).mkdir(parents=True, exist_ok=True)
        for name, attempt in zip(RECORD_NAMES, attempts):
            (Path(records) / name).write_text(write_record(attempt, attempts, table, band, sizing_path))
    return attempts


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def _value(found, name, digits=2):
    if "error" in found:
        return "error"
    value = found.get(name)
    return "none" if value is None else f"{value:.{digits}f}"


def _resistors(devices):
    r1, r2 = devices["R1"], devices["R2"]
    strings = f" x{r1['parallel']} strings" if r1.get("parallel", 1) > 1 else ""
    return (f"R1 {r1['model'].split('__')[-1]} {r1['l']:g} um x{r1['segments']}{strings}, "
            f"R2 nd__hv {r2['w']:g} um {r2['l']:g} um x{r2['segments']}")


def row_table(found, rows):
    """Every row that follows from a trip at each CI corner under both libraries, with its verdict."""
    lines = [f"{'Row':<16}{'Figure':<16}{'Limit':>14}" + "".join(f"{library + ' ' + name:>15}" for library in ("kit", "combined")
                                                                 for name in found["kit"])]
    for name, figure, low, high, where in rows:
        limit = ("figure" if low is None and high is None else f">= {low:g}" if high is None
                 else f"<= {high:g}" if low is None else f"{low:g} to {high:g}")
        cells = []
        for library in ("kit", "combined"):
            for corner, value in found[library].items():
                if where is not None and corner not in where:
                    cells.append("-")
                    continue
                if "error" in value:
                    cells.append("error")
                    continue
                reading = value.get(figure)
                if reading is None:
                    cells.append("none")
                    continue
                met = (low is None or reading >= low) and (high is None or reading <= high)
                verdict = "" if low is None and high is None else (" ok" if met else " miss")
                cells.append(f"{reading:.{3 if abs(reading) < 10 else 2}f}{verdict}")
        lines.append(f"{name:<16}{figure:<16}{limit:>14}" + "".join(f"{cell:>15}" for cell in cells))
    return lines


def write_report(attempts, table, band, sizing_path):
    lines = [
        "Generated by 'errtrip attempts' (errtrip/attempts.py); do not edit.",
        "",
        f"Transistors as in {Path(sizing_path).as_posix()}. Bench trip's deck ran on each attempt's schematic at tt,",
        "typical passives, 3.3 V, under the kit's libs.tech/ngspice library and under the combined library as",
        f"signoff loads it. The band of trip_tt and kit_trip_tt is {band[0]:g} C to {band[1]:g} C. A trip of 'none'",
        f"lies above the sweep's {model.SWEEP[1]:g} C.",
        "",
        "1. Attempts",
        "",
        f"{'Attempt':<38}{'Resistors':<62}{'kit trip':>10}{'comb trip':>11}{'kit hyst':>10}{'comb hyst':>11}",
    ]
    for attempt in attempts:
        last = attempt["record"][-1]["bench"]
        lines.append(f"{attempt['name']:<38}{_resistors(attempt['devices']):<62}"
                     f"{_value(last['kit'], 'trip_c'):>10}{_value(last['combined'], 'trip_c'):>11}"
                     f"{_value(last['kit'], 'hysteresis_c', 1):>10}{_value(last['combined'], 'hysteresis_c', 1):>11}")
    lines += ["", "Bench runs of each attempt, R2 length in um and trips in C, the model's first (for the compromise, the sum of both):", ""]
    for attempt in attempts:
        for number, entry in enumerate(attempt["record"], 1):
            bench_found = entry["bench"]
            lines.append(f"  {attempt['name']:<38}run {number}  R2 {entry['r2_l']:>9.2f}  model {entry['model']:>8.2f}  "
                         f"kit {_value(bench_found['kit'], 'trip_c'):>7}  combined {_value(bench_found['combined'], 'trip_c'):>7}")
    lines += ["", "Trip moved by 1 % more R2, from the model at each attempt, in C ('none' where a trip leaves the sweep):", ""]
    for attempt in attempts:
        moves = {name: "none" if value is None else f"{value:+.2f}" for name, value in attempt["slopes"].items()}
        lines.append(f"  {attempt['name']:<38}kit {moves['kit']:>6}  combined {moves['combined']:>6}")

    lines += ["", "2. R1 widths", "",
              "For each fixed xhigh_po width at the committed R1 value, the model's trips at tt with R2 centred under",
              "the kit library, and with R2 set so that both trips lie equally far outside the band (the compromise).",
              "R1 ratio is R1 under the combined library over R1 under the kit library, at 27 C and 115 C.", "",
              f"{'Width':<8}{'R1 um':>9}{'R2 um':>10}{'comb at centre':>16}{'R1 ratio':>15}{'R2 um':>10}"
              f"{'kit':>9}{'comb':>9}{'outside':>9}"]
    for row in table:
        if "note" in row:
            lines.append(f"{row['width']:<8}{row['note']}")
            continue
        ratio = f"{row['r1_ratio'][0]:.3f}/{row['r1_ratio'][1]:.3f}"
        lines.append(f"{row['width']:<8}{row['r1_l']:>9.2f}{row['r2_l']:>10.2f}{row['combined_at_centre']:>16.2f}{ratio:>15}"
                     f"{row['split_r2_l']:>10.2f}{row['split_kit']:>9.2f}{row['split_combined']:>9.2f}{row['split_excess']:>9.2f}")
    lines += ["", "3. Analysis", ""] + analysis(attempts, table, band)
    return "\n".join(lines) + "\n"


def write_record(attempt, attempts, table, band, sizing_path):
    """One attempt on its own: its sizing, its bench trips under both libraries and the analysis."""
    last = attempt["record"][-1]["bench"]
    lines = [
        "Generated by 'errtrip attempts' (errtrip/attempts.py); do not edit.",
        "",
        f"Trip attempt: {attempt['name']}",
        "",
        f"Transistors as in {Path(sizing_path).as_posix()}. Bench trip's deck ran on the attempt's schematic at tt,",
        "typical passives, 3.3 V, under the kit's libs.tech/ngspice library and under the combined library as",
        f"signoff loads it. The band of trip_tt and kit_trip_tt is {band[0]:g} C to {band[1]:g} C.",
        "",
        "1. Sizing",
        "",
        f"{'Device':<8}{'Model':<36}{'W um':>8}{'L um':>10}{'Units':>7}{'Segments':>10}",
    ]
    for name, entry in attempt["devices"].items():
        model_name = entry.get("model", sizing.DEVICES.get(name, "-"))
        width = f"{entry['w']:g}" if "w" in entry else "-"
        lines.append(f"{name:<8}{model_name:<36}{width:>8}{entry['l']:>10g}{entry.get('copies', 1):>7}"
                     f"{entry.get('segments', 1) if 'segments' in entry else '-':>10}")
    lines += ["", "2. Trip under both libraries", "",
              f"{'Library':<12}{'trip C':>9}{'release C':>11}{'hyst C':>9}{'outside C':>11}"]
    for library in ("kit", "combined"):
        found = last[library]
        trip_value = found.get("trip_c") if "error" not in found else None
        outside = "-" if trip_value is None else f"{excess(trip_value, band):.2f}"
        lines.append(f"{library:<12}{_value(found, 'trip_c'):>9}{_value(found, 'fall_c'):>11}"
                     f"{_value(found, 'hysteresis_c', 1):>9}{outside:>11}")
    lines += ["", "Bench runs, R2 length in um and trips in C, the model's first:", ""]
    for number, entry in enumerate(attempt["record"], 1):
        lines.append(f"  run {number}  R2 {entry['r2_l']:>9.2f}  model {entry['model']:>8.2f}  "
                     f"kit {_value(entry['bench']['kit'], 'trip_c'):>7}  combined {_value(entry['bench']['combined'], 'trip_c'):>7}")
    moves = {name: "none" if value is None else f"{value:+.2f}" for name, value in attempt["slopes"].items()}
    lines += ["", f"Trip moved by 1 % more R2, from the model: kit {moves['kit']} C, combined {moves['combined']} C.",
              "", "Every row that follows from a trip, from bench trip's deck on the attempt's schematic at each CI corner",
              "under both libraries ('none': the sweep gave no such figure, so the row is not met). A row is named as",
              "under signoff's models; under the kit library it is its kit_ twin (kit_trip_tt for trip_tt), with the",
              "same limit:", ""]
    lines += row_table(attempt["corners"], attempt["rows"])
    lines += ["", "3. Analysis", ""] + analysis(attempts, table, band, "the R1 widths of the trip attempts report")
    return "\n".join(lines) + "\n"


def wrapped(text, width=110):
    """Text cut into lines of at most width characters at word boundaries."""
    lines, line = [], ""
    for word in text.split():
        if len(line) + len(word) + 1 > width:
            lines.append(line)
            line = word
        else:
            line = f"{line} {word}".strip()
    return lines + [line]


def analysis(attempts, table, band, widths="section 2"):
    """Why no sizing meets both bands, in figures of this run."""
    width = band[1] - band[0]
    usable = [row for row in table if "r1_ratio" in row]
    closest = closest_width(usable)
    gap = 100 * (closest["r1_ratio"][1] - 1)
    moved = [abs(attempt["slopes"]["combined"]) for attempt in attempts if attempt["slopes"]["combined"] is not None]
    last = attempts[-1]["record"][-1]["bench"]
    trips = [last[library].get("trip_c") for library in ("kit", "combined")]
    outside = "-" if None in trips else f"{max(excess(value, band) for value in trips):.1f} C"
    text = (
        f"Under the combined library R1 keeps one value at every temperature, while the kit library lowers it by "
        f"the body coefficient of res_xhigh_po, the only NTC resistor of the kit. At 115 C the combined R1 reads "
        f"{gap:.1f} % above the kit's at the closest fixed width ({closest['width']}) and "
        f"{100 * (max(row['r1_ratio'][1] for row in usable) - 1):.1f} % at the widest gap ({widths}). The trip "
        f"follows R2 over R1, so at equal sizes the two libraries' trips lie apart by roughly that gap times the trip's "
        f"move for 1 % of R2. Both inside the {width:g} C band would need a move of at most {width / gap:.2f} C for 1 %, "
        f"where the model moves the attempts by {min(moved):.2f} C to {max(moved):.2f} C under the combined library. The gap "
        f"sits in R1 alone, so no R2 length closes it, and a trip that moved less with R1 would no longer be sensed "
        f"by R1. None of the sizings tried here (the three attempts and a compromise at each fixed width) meets "
        f"trip_tt and kit_trip_tt together. The best compromise leaves the worse of its two bench trips {outside} outside the band, and the "
        f"committed sizing stays centred under the kit library, whose models carry the coefficient.")
    return wrapped(text)


# ----------------------------------------------------------------------------
# Crossing attempts
# ----------------------------------------------------------------------------

CROSSING_NAMES = (("committed", "the committed sizing"), ("crossing_spread", "best for the crossing spread"),
                  ("sf_hysteresis", "best for the sf hysteresis"))


def bench_grid(devices, folder, workers):
    """Bench trip's deck on the sizing's schematic at every crossing under the kit library, one thread a run."""
    points = size.crossing_grid()

    def one(point):
        name = size.point_name(point)
        try:
            return name, bench_trip(devices, "kit", Path(folder) / name, point)
        except (bench.BenchError, figures.FigureError) as error:
            return name, {"error": str(error)}

    with ThreadPoolExecutor(workers) as threads:
        return dict(threads.map(one, points))


def grid_summary(grid, limits):
    """Spread, hysteresis range and the points outside the hysteresis row, from bench figures at the crossings.

    A point whose run failed is named under errors and leaves the spread unknown; a point without a trip
    below the sweep's end leaves it a bound."""
    errors = sorted(name for name, found in grid.items() if "error" in found)
    trips = {name: found.get("trip_c") for name, found in grid.items() if "error" not in found}
    if not trips:
        raise AttemptError("no crossing gave a figure")
    known = {name: value for name, value in trips.items() if value is not None}
    low, high = limits["hysteresis"]
    hysteresis = {name: grid[name].get("hysteresis_c") for name in trips}
    held = {name: value for name, value in hysteresis.items() if value is not None}
    sf = [value for name, value in hysteresis.items() if name.startswith("sf-")]
    return {
        "errors": errors,
        "above": sorted(name for name, value in trips.items() if value is None),
        "least": min(known.values()) if known else None, "least_at": min(known, key=known.get) if known else None,
        "greatest": max(known.values()) if known else None, "greatest_at": max(known, key=known.get) if known else None,
        "spread": None if errors or len(known) < len(trips) or not known else max(known.values()) - min(known.values()),
        "hysteresis_least": min(held.values()) if held else None,
        "hysteresis_least_at": min(held, key=held.get) if held else None,
        "hysteresis_greatest": max(held.values()) if held else None,
        "hysteresis_greatest_at": max(held, key=held.get) if held else None,
        "sf_hysteresis": None if not sf or None in sf else max(sf),
        "outside": sorted(name for name, value in hysteresis.items() if value is None or not low <= value <= high),
        "trips": trips,
    }


def skew_terms(devices, kit_data, temp):
    """M1's and M4's threshold shifts at sf and fs from tt at temp, in mV, from the fits (magnitudes)."""
    sizes = sizing.check({"devices": devices})
    found = {}
    for process in ("sf", "fs"):
        shift = {}
        for name, kind in (("M1", "nfet"), ("M4", "pfet")):
            size_of = sizes[name]
            ends = [laws.threshold(fit.device_law(kit_data, kind, corner, size_of["l"], size_of["w"], False), temp)
                    for corner in (process, "tt")]
            shift[name] = 1e3 * float(ends[0] - ends[1])
        found[process] = shift
    return found


def crossing_attempts(sizing_path=size.OUT, fits=size.FITS, limits_path=size.LIMITS, report=CROSSING_REPORT,
                      folder=None, workers=4):
    """Bench trip's deck at the 75 crossings on the committed sizing and on the search's two crossing picks."""
    limits = size.read_limits(limits_path)
    try:
        record = json.loads(Path(sizing_path).read_text())
    except (OSError, ValueError) as error:
        raise AttemptError(f"{sizing_path}: {error}") from None
    picks = record.get("attempts")
    if not isinstance(picks, dict):
        raise AttemptError(f"{sizing_path}: no crossing attempts; run errtrip size")
    kit_data = fit.load(Path(fits) / "kit.json")
    folder = Path(folder or tempfile.mkdtemp(prefix="errtrip-crossings-"))
    found = []
    for key, title in CROSSING_NAMES:
        if key == "committed":
            devices = sizing.load(sizing_path)
        elif picks.get(key) is None:
            found.append({"key": key, "name": title, "missing": True})
            continue
        else:
            devices = sizing.check({"devices": picks[key]["devices"]})
        grid = bench_grid(devices, folder / key, workers)
        summary = grid_summary(grid, limits)
        tt = summary["trips"].get("tt-typ-typ-3.3")
        found.append({"key": key, "name": title, "devices": devices, "summary": summary,
                      "skew": skew_terms(devices, kit_data, tt if tt is not None else 115.0),
                      "label": size.label(devices)})
    text = write_crossings(found, limits, sizing_path)
    Path(report).parent.mkdir(parents=True, exist_ok=True)
    Path(report).write_text(text)
    return found


def write_crossings(found, limits, sizing_path):
    low, high = limits["hysteresis"]
    number = lambda value, unit="C": "none" if value is None else f"{value:.2f} {unit}"
    lines = ["Generated by 'errtrip attempts --crossings' (errtrip/attempts.py); do not edit.", "",
             f"Three sizings from {Path(sizing_path).as_posix()} (the committed one and the search's two crossing picks).",
             "Bench trip's deck ran on each sizing's schematic at the 75 crossings (tt, ss, ff, sf and fs transistors,",
             "the kit's five passive files, 3.0 V, 3.3 V and 3.6 V) under the kit's libs.tech/ngspice library.",
             f"The hysteresis row is {low:g} C to {high:g} C and the spread goal {limits['spread']:g} C.", ""]
    for number_of, attempt in enumerate(found, 1):
        lines.append(f"{number_of}. {attempt['name']}")
        if attempt.get("missing"):
            lines += ["", "The search kept no such candidate other than the committed one, so this attempt was not run.", ""]
            continue
        summary = attempt["summary"]
        lines += ["", f"{attempt['label']}", ""]
        lines.append(f"Trip {number(summary['least'])} at {summary['least_at']} to {number(summary['greatest'])} at "
                     f"{summary['greatest_at']}; spread {number(summary['spread'])}"
                     + (f" (above the sweep at {', '.join(summary['above'])})" if summary["above"] else ""))
        lines.append(f"Hysteresis {number(summary['hysteresis_least'])} at {summary['hysteresis_least_at']} to "
                     f"{number(summary['hysteresis_greatest'])} at {summary['hysteresis_greatest_at']}; greatest at sf "
                     f"{number(summary['sf_hysteresis'])}")
        lines.append(f"Outside {low:g} C to {high:g} C or without a release ({len(summary['outside'])}): "
                     + (", ".join(summary["outside"]) or "none"))
        if summary["errors"]:
            lines.append("Failed runs: " + ", ".join(summary["errors"]))
        trips = summary["trips"]
        base = trips.get("tt-typ-typ-3.3")
        moves = {process: None if base is None or trips.get(f"{process}-typ-typ-3.3") is None
                 else trips[f"{process}-typ-typ-3.3"] - base for process in ("sf", "fs")}
        attempt["moves"] = moves
        skew = attempt["skew"]
        lines.append("n against p at the trip (typical passives, 3.3 V): "
                     + "; ".join(f"{process} moves M1's threshold by {skew[process]['M1']:+.1f} mV and M4's by "
                                 f"{skew[process]['M4']:+.1f} mV, and the trip by {number(moves[process])}"
                                 for process in ("sf", "fs")))
        lines.append("")
    lines += ["Analysis", ""] + crossing_analysis(found, limits)
    return "\n".join(lines) + "\n"


def crossing_analysis(found, limits):
    run = [attempt for attempt in found if not attempt.get("missing")]
    met = [attempt for attempt in run if attempt["summary"]["spread"] is not None
           and attempt["summary"]["spread"] <= limits["spread"] and not attempt["summary"]["outside"]]
    swings = []
    for attempt in run:
        moves, skew = attempt.get("moves", {}), attempt["skew"]
        if None in moves.values():
            continue
        # the trip weighs M1's n threshold against M4's p threshold, so a skew moves both the same way
        mv = (abs(skew["sf"]["M1"]) + abs(skew["sf"]["M4"]) + abs(skew["fs"]["M1"]) + abs(skew["fs"]["M4"]))
        swings.append((attempt["name"], moves["sf"] - moves["fs"], mv))
    text = (f"Of the {len(run)} attempts run, {len(met)} meet both the spread goal and the hysteresis row at every crossing. ")
    if swings:
        text += " ".join(
            f"For {name} the sf and fs points alone lie {swing:.1f} C apart at typical passives and 3.3 V, for "
            f"{mv:.0f} mV of threshold skew summed over both devices and both corners, so about {swing / mv:.2f} C a mV."
            for name, swing, mv in swings)
        text += (f" At that rate the {limits['spread']:g} C goal leaves no room for the passive files and the supply, "
                 "because the trip compares V_GS1 R2/R1 against M4's threshold and an sf or fs skew moves the two the "
                 "opposite way. No transistor size of the search changes the threshold shifts themselves; a steeper "
                 "R2 coefficient lowers the degrees a millivolt costs, and a trim of R2 removes the spread but not the "
                 "sf hysteresis (architecture section 12).")
    return wrapped(text)
