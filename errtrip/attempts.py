# ----------------------------------------------------------------------------
# attempts.py : trip sizings under both model libraries
# ----------------------------------------------------------------------------

import copy
import math
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import bench, figures, fit, kit, model, netlist, size, sizing

REPORT = "doc/reports/trip_attempts.txt"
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
    """R1 of the given fixed width, long enough for value at 27 C under data."""
    devices = copy.deepcopy(devices)
    entry = {"model": f"sky130_fd_pr__res_xhigh_po_{width}", "l": 1.0, "segments": 1}
    entry["l"] = value / size.resistor_per_um(data, entry, "R1")
    devices["R1"] = size.segmented(entry, "R1")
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


def run(sizing_path=size.OUT, fits=size.FITS, limits_path=size.LIMITS, report=REPORT, folder=None, records=RECORDS):
    band = read_band(limits_path)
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
    for attempt in attempts:
        attempt["slopes"] = slopes(attempt["devices"], kit_data, combined)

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
    return (f"R1 {r1['model'].split('__')[-1]} {r1['l']:g} um x{r1['segments']}, "
            f"R2 nd__hv {r2['w']:g} um {r2['l']:g} um x{r2['segments']}")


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
              "", "3. Analysis", ""] + analysis(attempts, table, band, "the R1 widths of the trip attempts report")
    return "\n".join(lines) + "\n"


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
    lines, line = [], ""
    for word in text.split():
        if len(line) + len(word) + 1 > 110:
            lines.append(line)
            line = word
        else:
            line = f"{line} {word}".strip()
    return lines + [line]
