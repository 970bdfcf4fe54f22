# ----------------------------------------------------------------------------
# mutants.py : survivors of the random draw of sizing faults
# ----------------------------------------------------------------------------

import difflib
import json
import re
import shutil
import subprocess
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import bench, figures, size, verify

CELL = "cells/relay.spice"
LIMITS = "signoff/relay.limits.toml"
CONFIG = "signoff/relay.toml"
CASES = "tests/cases/mutants"
RECORD = "tests/cases/mutants/figures.json"
REPORT = "doc/reports/mutants.txt"
PENDING = "signoff/pending"
KEY = "relay:*:mutants/"

# The draw scaled one device of the netlist by 0.5, 0.7, 1.4 or 2.0 and judged
# it at the CI corners under the kit models. These are the mutants that every
# kit row passed; M2 at 0.5 was drawn twice.
SURVIVORS = {
    "m2_half":   ("M2", 0.5),
    "mt_half":   ("MT", 0.5),
    "mt_wide":   ("MT", 1.4),
    "rs_long":   ("RS", 1.4),
    "rs_double": ("RS", 2.0),
}

# the unmutated netlist, run beside the mutants on the same decks
BASE = "unmutated"

# own row that holds the kit trip at tt at both supply ends
SUPPLY_ROW = "kit_trip_tt_supply"
BAND_ROW = "kit_trip_tt"

# start-up temperatures at every CI corner: both ends of the rated range and 27 C
STARTUP_TEMPS = (figures.RATED[0], 27.0, figures.RATED[1])


class MutantError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Netlist change
# ----------------------------------------------------------------------------

INSTANCE = re.compile(r"^X(?P<name>[A-Za-z0-9]+?)(?:_\d+)?\s")


def _scaled(line, key, factor):
    found = re.search(rf"\b{key}=([0-9.eE+-]+)", line)
    if not found:
        raise MutantError(f"no {key}= on {line.split()[0]}")
    value = round(float(found.group(1)) * factor, 6)
    return line[:found.start(1)] + f"{value:g}" + line[found.end(1):], float(found.group(1)), value


def mutate(text, device, factor):
    """The netlist with every instance of device scaled by factor: a transistor's width, a resistor's length."""
    if not factor > 0:
        raise MutantError(f"factor {factor} is not positive")
    lines, changed = [], []
    for line in text.splitlines():
        found = INSTANCE.match(line)
        if found and found.group("name") == device:
            key = "w" if "fet_" in line else "l"
            line, old, new = _scaled(line, key, factor)
            changed.append((key, old, new))
        lines.append(line)
    if not changed:
        raise MutantError(f"no instance of {device} in the netlist")
    return "\n".join(lines) + "\n", changed


def describe(device, factor, changed):
    key, old, new = changed[0]
    size_word = "width" if key == "w" else "length"
    pieces = "" if len(changed) == 1 else f"{len(changed)} {'units' if key == 'w' else 'segments'} of "
    return f"{device} drawn at {factor:g} times its {size_word} ({pieces}{new:g} um in place of {old:g} um)"


def patch_text(original, mutated, name, device, factor, changed):
    """A unified diff of the netlist for patch -p1, led by the lines that name it a deliberate test bug."""
    head = [
        f"Deliberate test bug: {describe(device, factor, changed)}.",
        "",
        f"Mutant {name}, a survivor of the random draw of sizing faults: every kit row",
        "passed it at the CI corners. Written by 'errtrip mutants' from",
        f"{CELL} and applied to a copy by errtrip mutants and",
        "tests/test_mutants.py; never applied to the project.",
        "",
    ]
    diff = difflib.unified_diff(original.splitlines(keepends=True), mutated.splitlines(keepends=True),
                                f"a/{CELL}", f"b/{CELL}", n=1)
    return "\n".join(head) + "\n" + "".join(diff)


def apply(patch, folder, cell=CELL):
    """The netlist of a copy of cell under folder with the patch applied by patch -p1."""
    target = Path(folder) / CELL
    target.parent.mkdir(parents=True, exist_ok=True)
    shutil.copy(cell, target)
    try:
        done = subprocess.run(["patch", "-p1", "--batch", "--forward"], cwd=folder, input=patch,
                              capture_output=True, text=True, timeout=60)
    except FileNotFoundError:
        raise MutantError("patch is not on PATH") from None
    if done.returncode != 0:
        raise MutantError(f"the patch does not apply: {(done.stdout + done.stderr).strip()[:160]}")
    return target


def write_cases(cell=CELL, cases=CASES):
    """Write every survivor's patch from the netlist; the mutated text by name."""
    original = Path(cell).read_text()
    mutated = {}
    for name, (device, factor) in SURVIVORS.items():
        text, changed = mutate(original, device, factor)
        path = Path(cases) / f"{name}.patch"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(patch_text(original, text, name, device, factor, changed))
        mutated[name] = text
    return mutated


# ----------------------------------------------------------------------------
# Points and runs
# ----------------------------------------------------------------------------

def read_points(limits_path=LIMITS, config_path=CONFIG):
    """Trip points (the CI corners, and tt at the own row's supply ends) and start-up points, by name."""
    corners = {corner["name"]: corner for corner in size.read_limits(limits_path)["corners"]}
    try:
        config = tomllib.loads(Path(config_path).read_text())
        row = next(row for row in config.get("spec", []) if row.get("name") == SUPPLY_ROW)
        supplies = [float(vdd) for vdd in row["at"]["vdd"]]
    except FileNotFoundError:
        raise MutantError(f"{config_path}: no such configuration") from None
    except (tomllib.TOMLDecodeError, StopIteration, KeyError, TypeError, ValueError):
        raise MutantError(f"{config_path}: no row {SUPPLY_ROW} with its supplies") from None
    trips = {name: (corner["process"], corner["res"], corner["cap"], corner["vdd"]) for name, corner in corners.items()}
    tt = trips["tt"]
    trips.update({f"tt-{vdd:.1f}": (*tt[:3], vdd) for vdd in supplies})
    starts = {f"{name}-at{temp:g}": (*trips[name], temp) for name in corners for temp in STARTUP_TEMPS}
    return trips, starts


def variant_jobs(cell, folder, trips, starts):
    """Bench trip's deck and the start-up deck under the kit models at every point of one variant."""
    folder = Path(folder)
    jobs = [(verify.TRIP_DECK, name, verify.header(*point), cell, folder / "trip" / name) for name, point in trips.items()]
    jobs += [(verify.STARTUP_DECK, name, verify.header(*point), cell, folder / "startup" / name)
             for name, point in starts.items()]
    return jobs


def collect(folder, trips, starts):
    folder = Path(folder)
    return {"trip": {name: verify.read_trip(folder / "trip" / name, point[3]) for name, point in trips.items()},
            "startup": {name: verify.read_startup(folder / "startup" / name) for name in starts}}


# ----------------------------------------------------------------------------
# Judgement
# ----------------------------------------------------------------------------

def read_limits(path=LIMITS):
    """The study's rows and spread goal, and the kit trip band at tt."""
    limits = verify.read_limits(path)
    data = size.load_limits(path, MutantError)
    row = next((row for row in data.get("spec", []) if isinstance(row, dict) and row.get("name") == BAND_ROW), {})
    bounds = [row.get(side) for side in ("min", "max")]
    if not all(isinstance(value, (int, float)) and not isinstance(value, bool) for value in bounds):
        raise MutantError(f"{path}: no row {BAND_ROW} with a number min and max")
    limits["band"] = tuple(float(value) for value in bounds)
    return limits


def judge(found, limits, trips, starts):
    """Every miss of one variant, as text, in point order."""
    missed = []
    corners = {name: point for name, point in trips.items() if not name.startswith("tt-")}
    for name in corners:
        missed += [f"{name}: {text}" for text in verify.trip_misses(found["trip"][name], limits["rows"])]

    # the kit band at tt, at its own supply and at both ends
    low, high = limits["band"]
    for name in trips:
        if name in corners and name != "tt":
            continue
        point = found["trip"][name]
        if name != "tt" and "error" in point:
            missed.append(f"{name}: did not run: {point['error']}")
        elif name != "tt" and "trip_c" not in point:
            missed.append(f"{name}: no trip inside the sweep")
        elif "trip_c" in point and not low <= point["trip_c"] <= high:
            missed.append(f"{name}: {BAND_ROW} {point['trip_c']:.2f} C against {low:g} C to {high:g} C")

    values = [found["trip"][name].get("trip_c") for name in corners]
    if None not in values and max(values) - min(values) > limits["spread"] + 1e-9:
        missed.append(f"{verify.SPREAD_GOAL} {max(values) - min(values):.2f} C against {limits['spread']:g} C")

    by_point = {point: name for name, point in corners.items()}
    for name, point in starts.items():
        trip = found["trip"].get(by_point.get(point[:4]))
        missed += [f"{name}: {text}" for text in verify.startup_misses(found["startup"][name], limits["rows"], trip,
                                                                         point[4], point[3])]
    return missed


# ----------------------------------------------------------------------------
# Record, report and pending rows
# ----------------------------------------------------------------------------

def _trip_text(found):
    if "error" in found:
        return "did not run"
    trip = f"{found['trip_c']:.2f}" if "trip_c" in found else "none"
    release = f"{found['fall_c']:.2f}" if "fall_c" in found else "none"
    return f"{trip}/{release}"


def _current_text(found):
    if "error" in found:
        return "did not run"
    return "/".join(f"{found[name]:.2f}" if name in found else "none" for name in ("idd_low_ua", "idd_high_ua"))


def summary(found, trips, other=None):
    """Trip and release at the CI corners and the trip at the supply ends, as one phrase, beside other's."""
    corners = [name for name in trips if not name.startswith("tt-")]
    ends = [name for name in trips if name.startswith("tt-")]
    text = ", ".join(f"{_trip_text(found['trip'][name])} C at {name}" for name in corners)
    if other is not None:
        text += f" (unmutated {', '.join(_trip_text(other['trip'][name]) for name in corners)} C)"
    trips_at_ends = [found["trip"][name].get("trip_c") for name in ends]
    text += ", trip " + " and ".join("none" if value is None else f"{value:.2f} C" for value in trips_at_ends)
    return text + " at tt at " + " and ".join(f"{float(name[3:]):g} V" for name in ends)


def caught_by(entry):
    """The specification rows that a mutant fails, leaving out runs that failed or did not run.

    A failed run is no figure, so it never catches a mutant; a row that a finished run fails does."""
    return [text for text in entry["missed"] if "failed run" not in text and "did not run" not in text]


def pending_rows(record, trips):
    """A row for each mutant that no specification row catches: a survivor, or one whose runs failed.

    A mutant that a finished run shows failing a row is caught by the specification, and has no row."""
    rows = []
    width = max(len(KEY + name) for name in SURVIVORS) + 2
    for name, (device, factor) in SURVIVORS.items():
        entry = record[name]
        figures_text = f"trip/release {summary(entry['found'], trips, record[BASE]['found'])}"
        if caught_by(entry):
            continue
        if entry["missed"]:
            reason = f"miss: the runs of {device} scaled by {factor:g} did not finish: {'; '.join(entry['missed'])}; {figures_text}"
        else:
            reason = (f"survivor: {device} scaled by {factor:g} fails no specification row: {figures_text}, and both "
                      f"ramps settle in an allowed state at all {len(entry['found']['startup'])} start-up points")
        rows.append(f"{KEY + name:<{width}}{reason}; schematic, kit models (errtrip mutants, {REPORT})")
    return rows


def report(record, trips, starts, limits):
    lines = [
        "Generated by 'errtrip mutants' (errtrip/mutants.py); do not edit.",
        "",
        f"Netlist  {CELL}, and one patched copy for each mutant ({CASES}/NAME.patch)",
        "Models   the kit's libs.tech/ngspice library, seed 1, schematic",
        f"Decks    {verify.TRIP_DECK} at the CI corners and at tt at both supply ends, {verify.STARTUP_DECK}",
        "         (gear integration) at every CI corner at -40 C, 27 C and 150 C",
        "",
        "1. Trip points",
        "",
        "Rising trip and falling trip (the release) in C, a slash between them.",
        "",
        f"{'Variant':<12}" + "".join(f"{name:>16}" for name in trips),
    ]
    for name, entry in record.items():
        lines.append(f"{name:<12}" + "".join(f"{_trip_text(entry['found']['trip'][point]):>16}" for point in trips))
    lines += ["", "Largest supply current in the cool and the tripped state in uA, a slash between them.", "",
              f"{'Variant':<12}" + "".join(f"{name:>16}" for name in trips)]
    for name, entry in record.items():
        lines.append(f"{name:<12}" + "".join(f"{_current_text(entry['found']['trip'][point]):>16}" for point in trips))
    lines += ["", "2. Start-up points", "",
              "Voltage across R1 in V, 200 us after a 20 us ramp and 1 ms after a 10 ms ramp, and the state of each",
              f"ramp at {verify.SETTLED_AT['fast']} and {verify.SETTLED_AT['slow']}.", "",
              f"{'Variant':<12}{'Point':<14}{'fast':>8}{'slow':>8}{'fast state':>12}{'slow state':>12}"]
    for name, entry in record.items():
        for point, found in entry["found"]["startup"].items():
            if "error" in found:
                lines.append(f"{name:<12}{point:<14}  {'failed run' if found.get('left') else 'did not run'}: {found['error'][:80]}")
                continue
            states = verify._states(found, limits["rows"], starts[point][3])
            lines.append(f"{name:<12}{point:<14}{found['vs_fast_v']:>8.3f}{found['vs_slow_v']:>8.3f}"
                         f"{states['fast']:>12}{states['slow']:>12}")
    lines += ["", "3. Verdicts", ""]
    for name, entry in record.items():
        if name == BASE:
            verdict = "; ".join(entry["missed"]) or "no row fails"
        elif caught_by(entry):
            verdict = "caught: " + "; ".join(entry["missed"])
        else:
            verdict = "; ".join(entry["missed"]) or "survivor: no specification row fails"
        lines.append(f"{name:<12}{verdict}")
    return "\n".join(lines) + "\n"


def load_record(path=RECORD):
    """The variants of errtrip mutants' record, by name."""
    try:
        return json.loads(Path(path).read_text())["variants"]
    except FileNotFoundError:
        raise MutantError(f"{path}: no record; run errtrip mutants") from None
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise MutantError(f"{path}: not a record of errtrip mutants ({error})") from None


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def run(folder, workers=2, cell=CELL, limits_path=LIMITS, config_path=CONFIG, cases=CASES, record_path=RECORD,
        report_path=REPORT, pending_path=PENDING):
    """Write the survivors' patches, run each patched copy and the netlist itself, and record the verdicts."""
    limits = read_limits(limits_path)
    trips, starts = read_points(limits_path, config_path)
    folder = Path(folder).resolve()
    mutated = write_cases(cell, cases)
    cells = {BASE: Path(cell).resolve()}
    for name in SURVIVORS:
        place = folder / name / "copy"
        shutil.rmtree(place, ignore_errors=True)
        cells[name] = apply((Path(cases) / f"{name}.patch").read_text(), place, cell).resolve()
        if cells[name].read_text() != mutated[name]:
            raise MutantError(f"{name}: the patched copy differs from the mutated netlist")

    bench.kit_behaviour(folder / "spiceinit", hs=False)
    jobs = []
    for name, path in cells.items():
        for group in ("trip", "startup"):
            shutil.rmtree(folder / name / group, ignore_errors=True)
        jobs += variant_jobs(path, folder / name, trips, starts)
    with ThreadPoolExecutor(max(1, workers)) as threads:
        list(threads.map(lambda job: verify.run_point(*job), jobs))

    record = {}
    for name in cells:
        found = collect(folder / name, trips, starts)
        record[name] = {"found": found, "missed": judge(found, limits, trips, starts)}
    Path(record_path).write_text(json.dumps({"command": "errtrip mutants", "variants": record}, indent=1) + "\n")
    Path(report_path).write_text(report(record, trips, starts, limits))
    verify.replace_rows(pending_path, KEY, pending_rows(record, trips))
    return record
