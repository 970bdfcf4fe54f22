# ----------------------------------------------------------------------------
# datasheet.py : relay datasheet and plots from a sign-off run
# ----------------------------------------------------------------------------

import hashlib
import io
import os
import re
import statistics
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import figures, signoff_run
from .figures import FigureError
from .kit import PASSIVES
from .signoff_run import RunError

LIMITS = "signoff/relay.limits.toml"
PENDING = "signoff/pending"
CROSSINGS = "doc/reports/crossings.txt"
PICTURE = "doc/relay_layout.png"
OUT = "doc"
GENERATOR = "'errtrip datasheet' (errtrip/datasheet.py)"

KIT_PREFIX = "kit_"

# stability rows of the project's own, in the order of their table columns
STABILITY_ROWS = (("kit_phase_margin", "{:.1f}"), ("phase_margin", "{:.1f}"), ("kit_cool_ripple", "{:.4f}"),
                  ("kit_cool_load", "{:.4f}"))
TRIP_FIGURE = "trip_kit.trip_c"
SUPPLY = (3.0, 3.6)

# number format of each unit
FORMATS = {"C": "{:.2f}", "V": "{:.3f}", "uA": "{:.2f}", "um2": "{:.0f}", "": "{:.6f}"}

# crossing grid, in the order of the crossings report
TRANSISTORS = ("tt", "ss", "ff", "sf", "fs")
PASSIVE_FILES = ("typ-typ", "high-high", "low-low", "high-low", "low-high")
CROSSING_SUPPLIES = ("3.0", "3.3", "3.6")

# plot sizes in inches at 100 dpi, which keep each PNG under 60 kB
PLOT_SIZE = (5.0, 3.2)
MAP_SIZE = (7.5, 3.2)
DPI = 100


class DatasheetError(ValueError):
    pass


@dataclass
class Row:
    name: str
    kind: str
    unit: str
    limit: str
    stretch: bool
    spec: dict


@dataclass
class Crossings:
    netlist: str
    sha: str
    least: tuple
    greatest: tuple
    spread: str
    goal: str
    trips: dict


# ----------------------------------------------------------------------------
# Specification
# ----------------------------------------------------------------------------

def _limit(entry):
    low, high = entry.get("min"), entry.get("max")
    if low is not None and high is not None:
        text = f"{low:g} to {high:g}"
    elif low is not None:
        text = f"at least {low:g}"
    elif high is not None:
        text = f"at most {high:g}"
    else:
        text = "none"
    return f"{text} (stretch)" if entry.get("stretch") else text


def read_limits(path=LIMITS):
    """Corners and rows of the limits file, goals last."""
    path = Path(path)
    try:
        spec = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise DatasheetError(f"{path}: no limits file") from None
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: not TOML ({error})") from None
    corners, entries, goals = spec.get("corner", []), spec.get("spec", []), spec.get("goal", [])
    if not corners or not entries:
        raise DatasheetError(f"{path}: no corners or no spec rows")

    rows = []
    for entry in entries:
        if "name" not in entry:
            raise DatasheetError(f"{path}: a spec row has no name")
        rows.append(Row(entry["name"], "spec", entry.get("unit", ""), _limit(entry), bool(entry.get("stretch")), entry))
    units = {row.name: row.unit for row in rows}
    for goal in goals:
        if "figure" not in goal:
            raise DatasheetError(f"{path}: a goal has no figure")
        # a goal takes the unit of the rows it reads
        used = {units.get(name) for name in re.findall(r"spec\.(\w+)", goal.get("value", ""))}
        rows.append(Row(goal["figure"], "goal", used.pop() if len(used) == 1 else "", _limit(goal), False, goal))
    return corners, rows


def partner(name, names):
    """The combined library's row beside a kit row, or None."""
    if name.startswith(KIT_PREFIX) and name[len(KIT_PREFIX):] in names:
        return name[len(KIT_PREFIX):]
    return None


# ----------------------------------------------------------------------------
# Row values
# ----------------------------------------------------------------------------

def _items(run, check):
    found = run.report["checks"].get(check)
    if not isinstance(found, dict) or not isinstance(found.get("items"), list):
        raise DatasheetError(f"{run.folder}/report.json: no {check} check")
    return {item.get("name"): item for item in found["items"] if isinstance(item, dict)}


def _short(reason):
    """First clause of a pending reason, for a table cell."""
    return reason.split(";")[0].strip()


def measured(run, row, items):
    """(values, reason) of one row; values are (where, value) pairs, reason is set when there are none."""
    if row.kind == "goal":
        value = run.report["figures"].get(row.name)
        values = [("over the corners", float(value))] if isinstance(value, (int, float)) else []
    else:
        values = [(where, value) for name, where, value, _ in run.rows if name == row.name]
    if values:
        return values, None

    item = items[row.kind].get(row.name)
    if item is not None and item.get("pending"):
        return [], _short(item["pending"])
    if item is not None and item.get("status") == "pass":
        raise DatasheetError(f"{run.folder}: report.json passes {row.name}, but the run holds no value of it")
    if item is not None:
        return [], f"not measured ({item.get('status', 'no status')})"
    if row.stretch:
        return [], "stretch row, not judged"
    raise DatasheetError(f"{run.folder}: row {row.name} has no value in spec/values.csv "
                         f"and no item in report.json, so the run is incomplete")


def extent(values):
    """Least, typical (the one value at tt, or None) and greatest of (where, value) pairs."""
    numbers = [value for _, value in values]
    typical = [value for where, value in values if where == "tt" or where.startswith("tt,")]
    return min(numbers), typical[0] if len(typical) == 1 else None, max(numbers)


def number(value, unit):
    if value is None:
        return "-"
    text = FORMATS.get(unit, "{:.4g}").format(value)
    return "0" + text[2:] if text.startswith("-0") and float(text) == 0 else text


def _combined_cell(values, reason, unit):
    if reason is not None:
        return reason
    least, _, greatest = extent(values)
    if len(values) == 1:
        return f"{number(values[0][1], unit)} at {values[0][0]}"
    return f"{number(least, unit)} to {number(greatest, unit)}"


def spec_lines(run, rows):
    """One line a kit row with its combined partner, then the rows of one library only."""
    items = {"spec": _items(run, "spec"), "goal": _items(run, "goals")}
    names = {row.name for row in rows}
    by_name = {row.name: row for row in rows}
    paired = {partner(row.name, names) for row in rows} - {None}

    lines = []
    ordered = [row for row in rows if row.name.startswith(KIT_PREFIX)] + \
              [row for row in rows if not row.name.startswith(KIT_PREFIX) and row.name not in paired]
    for row in ordered:
        values, reason = measured(run, row, items)
        other = partner(row.name, names)
        if row.name.startswith(KIT_PREFIX):
            models = "kit"
        else:
            models = "layout" if row.spec.get("figure", "").startswith("relay.") else "combined"
        label = f"{row.name} ({other})" if other else row.name
        if values:
            least, typical, greatest = (number(value, row.unit) for value in extent(values))
        else:
            least, typical, greatest = "-", "-", reason
        if other:
            combined = _combined_cell(*measured(run, by_name[other], items), row.unit)
        elif models == "kit":
            combined = "not measured"
        else:
            combined = ""
        lines.append([label, models, row.limit, row.unit or "-", least, typical, greatest, combined])
    return lines


# ----------------------------------------------------------------------------
# Sweeps
# ----------------------------------------------------------------------------

def _sweeps(folder):
    try:
        return figures.read(folder / "trip_up.txt"), figures.read(folder / "trip_down.txt")
    except FigureError as error:
        raise DatasheetError(str(error)) from None


def _key(temp):
    return round(temp * 10)


def decimated(series):
    """Rows of a wide table at whole degrees and at both points of every jump."""
    keys = set()
    for temps, values, edge in series.values():
        keys.update(_key(temp) for temp in temps if _key(temp) % 10 == 0)
        if edge is not None:
            keys.update((_key(temps[edge]), _key(temps[edge + 1])))
    lookup = {name: {_key(temp): value for temp, value in zip(temps, values)} for name, (temps, values, _) in series.items()}
    return [(key / 10, [lookup[name].get(key) for name in series]) for key in sorted(keys)]


def corner_sweeps(run, corners):
    """Rising and falling sweeps of bench trip_kit at every corner, with their jumps."""
    found = {}
    for corner in corners:
        up, down = _sweeps(run.folder / "spec" / "trip_kit" / corner["name"])
        try:
            rise = figures.jump(up.temp, up.s, True)
            fall = figures.jump(down.temp, down.s, False)
        except FigureError as error:
            raise DatasheetError(f"{run.folder}/spec/trip_kit/{corner['name']}: {error}") from None
        found[corner["name"]] = (up, rise, down, fall)
    return found


def sample_trips(run, count, vdd):
    """Rising trip of every mismatch sample, computed as bench trip_kit does."""
    trips = []
    for sample in range(1, count + 1):
        folder = run.folder / "spec" / "trip_kit" / f"tt_sample_{sample}"
        up, down = _sweeps(folder)
        try:
            found = figures.compute(up, down, vdd)
        except FigureError as error:
            raise DatasheetError(f"{folder}: {error}") from None
        if "trip_c" not in found:
            raise DatasheetError(f"{folder}: the sample does not trip inside the sweep")
        trips.append(found["trip_c"])
    return trips


# ----------------------------------------------------------------------------
# Crossings report
# ----------------------------------------------------------------------------

POINTS_SECTION = "2. Trip points"
POINT = re.compile(r"^((tt|ss|ff|sf|fs)-(typ|high|low)-(typ|high|low)-(\d\.\d))\s+(\S+)\s")
FAILED_POINT = re.compile(r"^(failed run|did not run):")
SUMMARY = {
    "netlist": re.compile(r"^Netlist\s+(\S+) \(sha256 ([0-9a-f]{8,64})\)\s*$"),
    "least": re.compile(r"^Least trip\s+(-?\d+(?:\.\d+)?) C \(([\w.-]+)\)"),
    "greatest": re.compile(r"^Greatest trip\s+(-?\d+(?:\.\d+)?) C \(([\w.-]+)\)"),
    "spread": re.compile(r"^Spread\s+(\d+(?:\.\d+)?) C, goal (\d+(?:\.\d+)?) C"),
}


def read_crossings(path=CROSSINGS):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise DatasheetError(f"{path}: no crossings report; run errtrip verify first") from None

    found, trips, section = {}, {}, ""
    for line_number, line in enumerate(text.splitlines(), 1):
        if re.match(r"^\d+\. \S", line):
            section = line.strip()
        for name, pattern in SUMMARY.items():
            match = pattern.match(line)
            if match:
                if name in found:
                    raise DatasheetError(f"{path}:{line_number}: a second {name} line")
                found[name] = match.groups()
        match = POINT.match(line) if section == POINTS_SECTION else None
        if match:
            point, trip = match.group(1), match.group(6)
            if point in trips:
                raise DatasheetError(f"{path}:{line_number}: point {point} appears twice")
            failed = FAILED_POINT.match(line[match.start(6):])
            if failed:
                raise DatasheetError(f"{path}:{line_number}: {point} {failed.group(1)}, so it has no trip to plot")
            try:
                trips[point] = None if trip == "-" else float(trip)
            except ValueError:
                raise DatasheetError(f"{path}:{line_number}: trip {trip!r} of {point} is not a number") from None
    missing = [name for name in SUMMARY if name not in found]
    if missing:
        raise DatasheetError(f"{path}: no {', '.join(missing)} line, so not a crossings report")
    grid = {f"{t}-{p}-{v}" for t in TRANSISTORS for p in PASSIVE_FILES for v in CROSSING_SUPPLIES}
    if set(trips) != grid:
        raise DatasheetError(f"{path}: {len(grid - set(trips))} points of the crossing grid are missing "
                             f"and {len(set(trips) - grid)} are not on it")
    return Crossings(found["netlist"][0], found["netlist"][1], found["least"], found["greatest"],
                     found["spread"][0], found["spread"][1], trips)


# ----------------------------------------------------------------------------
# Pending rows
# ----------------------------------------------------------------------------

def read_pending(path=PENDING):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise DatasheetError(f"{path}: no pending list") from None
    rows = []
    for line_number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        words = line.split(None, 1)
        if len(words) != 2:
            raise DatasheetError(f"{path}:{line_number}: row {words[0]} has no reason")
        rows.append((words[0], words[1].strip()))
    return rows


# ----------------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------------

def _csv(header, rows):
    return "".join(",".join(cells) + "\n" for cells in [header, *rows])


def _cell(value, form):
    return "" if value is None else form.format(value)


def _png(figure):
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI, metadata={"Software": None})
    return buffer.getvalue()


def _pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    pyplot.rcParams.update({"font.size": 8})
    return pyplot


def sweep_plot(sweeps, column, scale, form, label):
    """A wide CSV of one sweep column at every corner and direction, and its plot."""
    series = {}
    for corner, (up, rise, down, fall) in sweeps.items():
        series[f"{corner}_up"] = (up.temp, [scale * value for value in getattr(up, column)], rise)
        series[f"{corner}_down"] = (down.temp, [scale * value for value in getattr(down, column)], fall)
    table = decimated(series)
    text = _csv(["temperature_c", *series], [[f"{temp:.1f}", *(_cell(value, form) for value in values)]
                                             for temp, values in table])

    pyplot = _pyplot()
    figure, axes = pyplot.subplots(figsize=PLOT_SIZE)
    colours = dict(zip(sweeps, ("tab:blue", "tab:red", "tab:green", "tab:purple", "tab:orange")))
    for index, name in enumerate(series):
        corner, direction = name.rsplit("_", 1)
        points = [(temp, values[index]) for temp, values in table if values[index] is not None]
        axes.plot([temp for temp, _ in points], [value for _, value in points], color=colours[corner],
                  linestyle="-" if direction == "up" else "--", linewidth=1,
                  label=f"{corner} {'rising' if direction == 'up' else 'falling'}")
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel(label)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=6, ncol=2)
    figure.tight_layout()
    image = _png(figure)
    pyplot.close(figure)
    return text, image


def histogram_plot(trips):
    text = _csv(["sample", "trip_c"], [[str(sample), f"{trip:.2f}"] for sample, trip in enumerate(trips, 1)])

    pyplot = _pyplot()
    figure, axes = pyplot.subplots(figsize=PLOT_SIZE)
    low, high = int(min(trips) // 1), int(max(trips) // 1) + 1
    axes.hist(trips, bins=list(range(low, high + 1)), color="tab:blue", edgecolor="black", linewidth=0.5)
    axes.set_xlabel("rising trip (C)")
    axes.set_ylabel("samples")
    axes.grid(True, axis="y", linewidth=0.3)
    figure.tight_layout()
    image = _png(figure)
    pyplot.close(figure)
    return text, image


def crossing_plot(crossings):
    rows = []
    for point, trip in crossings.trips.items():
        transistors, res, cap, supply = point.split("-")
        rows.append([point, transistors, f"{res}-{cap}", supply, _cell(trip, "{:.2f}")])
    text = _csv(["point", "transistors", "passives", "supply_v", "trip_c"], rows)

    pyplot = _pyplot()
    figure, panels = pyplot.subplots(1, len(CROSSING_SUPPLIES), figsize=MAP_SIZE, sharey=True, layout="constrained")
    known = [trip for trip in crossings.trips.values() if trip is not None]
    low, high = min(known), max(known)
    for axes, supply in zip(panels, CROSSING_SUPPLIES):
        grid = [[crossings.trips[f"{t}-{p}-{supply}"] for p in PASSIVE_FILES] for t in TRANSISTORS]
        shown = [[float("nan") if trip is None else trip for trip in line] for line in grid]
        image = axes.imshow(shown, cmap="coolwarm", vmin=low, vmax=high, aspect="auto")
        for y, line in enumerate(grid):
            for x, trip in enumerate(line):
                axes.text(x, y, "-" if trip is None else f"{trip:.0f}", ha="center", va="center", fontsize=6)
        axes.set_title(f"{supply} V")
        axes.set_xticks(range(len(PASSIVE_FILES)), PASSIVE_FILES, rotation=45, ha="right", fontsize=6)
        axes.set_xlabel("passive file (res-cap)", fontsize=7)
        axes.set_yticks(range(len(TRANSISTORS)), TRANSISTORS)
    panels[0].set_ylabel("transistor corner")
    figure.colorbar(image, ax=list(panels), label="rising trip (C)", shrink=0.9)
    image_bytes = _png(figure)
    pyplot.close(figure)
    return text, image_bytes


# ----------------------------------------------------------------------------
# Document
# ----------------------------------------------------------------------------

def table(header, lines):
    """A reStructuredText simple table with its columns aligned."""
    widths = [max(len(str(cells[k])) for cells in [header, *lines]) for k in range(len(header))]
    rule = "  ".join("=" * width for width in widths)

    def line(cells):
        return "  ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)).rstrip()

    return "\n".join([rule, line(header), rule, *(line(cells) for cells in lines), rule]) + "\n"


def heading(text, mark="-"):
    return f"{text}\n{mark * len(text)}\n"


def passive_file(corner):
    res, cap = corner.get("res", "typ"), corner.get("cap", "typ")
    return f"res_{PASSIVES[res]}__cap_{PASSIVES[cap]}"


def corner_lines(run, corners, rows):
    """Trip, release and levels at each corner under the kit models."""
    def kit_row(figure, corner=None):
        for row in rows:
            spec = row.spec
            if spec.get("figure") == figure and "samples" not in spec and \
                    (corner is None or spec.get("corners") == [corner]) and row.name.startswith(KIT_PREFIX):
                return row.name
        raise DatasheetError(f"no kit row of {figure}{' at ' + corner if corner else ''} in the limits file")

    lines = []
    for corner in corners:
        name = corner["name"]
        trip = run.value(kit_row(TRIP_FIGURE, name), name)
        hysteresis = run.value(kit_row("trip_kit.hysteresis_c"), name)
        lines.append([name, f"{corner['vdd']:.1f}", number(trip, "C"), number(trip - hysteresis, "C"),
                      number(hysteresis, "C"), number(run.value(kit_row("trip_kit.jump_v"), name), "V"),
                      number(run.value(kit_row("trip_kit.idd_low_ua"), name), "uA"),
                      number(run.value(kit_row("trip_kit.idd_high_ua"), name), "uA")])
    return lines


def stability_lines(run, corners):
    """Phase margin, ripple and load gate of the cool branch at each corner."""
    lines = []
    for corner in corners:
        name = corner["name"]
        try:
            cells = [form.format(run.value(row, name)) for row, form in STABILITY_ROWS]
        except RunError as error:
            raise DatasheetError(f"{error}; the stability benches did not run at {name}") from None
        lines.append([name, f"{corner['vdd']:.1f}", *cells])
    return lines


def document(run, described, commit, corners, rows, crossings, sigma_row, trips, pending, picture, netlist_sha):
    sample_count = len(trips)
    area = run.figure("relay.area_um2")
    size = _items(run, "lef").get("relay/size", {}).get("text")
    if not size:
        raise DatasheetError(f"{run.folder}/report.json: the lef check gives no size of the relay")
    checks = [[check, name, item.get("status", "-"), item.get("text", "-")]
              for check in ("drc", "lvs", "pex", "lef") for name, item in _items(run, check).items()]
    caption_run = f"sign-off run of commit {commit}"
    names = ", ".join(corner["name"] for corner in corners)
    title = "Errtrip over-temperature relay"

    parts = [
        f".. Generated by {GENERATOR} from one sign-off run and doc/reports/crossings.txt; do not edit.\n",
        f"{'=' * len(title)}\n{title}\n{'=' * len(title)}\n",

        heading("1. Description"),
        "Errtrip is a CMOS over-temperature relay for the output drivers of a 5 V neural stimulator. "
        "It is built on SKY130 from thick-oxide devices (nfet_g5v0d10v5 and pfet_g5v0d10v5) at 3.3 V. "
        "A self-biased Wilson and simple-mirror core weighs an NTC poly resistor R1 (res_xhigh_po) against "
        "a PTC diffusion resistor R2 (res_generic_nd__hv), and its mirror node drives an output stage that "
        "switches OUT from rail to rail. The relay has no comparator, and its start-up switches itself off "
        "once the core runs. A MOS capacitor on the core's node Y (MC) makes that node the dominant pole of "
        "the core loop, so the cool state is stable.\n",
        "OUT is low while the die is cool. It is asserted when the die passes the trip temperature and "
        "returns low once the die cools below the release temperature, so the relay holds a hysteresis "
        "between the two.\n",

        heading("2. Ports"),
        "The block has three ports.\n",
        table(["Port", "Direction", "Description"],
              [["VDD", "supply", "3.3 V nominal, 3.0 V to 3.6 V"],
               ["VSS", "ground", "substrate tie"],
               ["OUT", "output", "low when cool, high when tripped"]]),

        heading("3. Operating conditions"),
        f"The supply must lie between {SUPPLY[0]:.1f} V and {SUPPLY[1]:.1f} V. The die is rated from "
        f"{figures.RATED[0]:.0f} C to {figures.RATED[1]:.0f} C, and the trip benches sweep it from -40 C "
        "to 200 C.\n",
        "The sign-off corners are listed in the table below. The passives move with the transistors "
        "at these corners. A corner's temperature sets only the start-up bench, because the trip "
        "benches sweep the temperature themselves.\n",
        table(["Corner", "Transistors", "Passive file", "Supply (V)", "Start-up temperature (C)"],
              [[corner["name"], corner.get("process", corner["name"]), passive_file(corner),
                f"{corner['vdd']:.1f}", f"{corner.get('temp', 27):g}"] for corner in corners]),

        heading("4. Characteristics"),
        f"Figures in this section come from {described}.\n",
        "The table below holds every row of the specification and its goals. Least, typical and greatest "
        f"are taken over the corners ({names}) under the kit's libs.tech/ngspice models, which carry the "
        "resistors' temperature coefficients. The combined library's row of the same figure is named in "
        "parentheses, and its values or the reason it has none are given in the last column. The start-up "
        "rows have no kit bench and give the combined library's figures, and the area is that of the drawn "
        "layout. A row that no run judged gives its reason in place of a value, and the full reasons are "
        "listed in section 10.\n",
        table(["Row", "Models", "Limit", "Unit", "Least", "Typical (tt)", "Greatest", "Combined library"],
              spec_lines(run, rows)),

        heading("5. Trip and release"),
        f"Figures in this section come from {described}.\n",
        "The table below gives the trip and release of each corner under the kit models. The release is "
        "the trip less the hysteresis, and the currents are the largest supply current of each state "
        "inside the rated range.\n",
        table(["Corner", "Supply (V)", "Trip (C)", "Release (C)", "Hysteresis (C)", "Jump (V)",
               "Cool current (uA)", "Tripped current (uA)"], corner_lines(run, corners, rows)),
        "OUT against temperature is shown in figure 1. The rising sweep starts from the cool state and the "
        "falling sweep from the tripped one, so each keeps its own branch through the hysteresis band.\n",
        ".. figure:: plots/out_temperature.png\n\n"
        f"   Figure 1. OUT against temperature, rising and falling, at {names} under the kit models "
        f"(bench trip_kit, {caption_run}). Data in plots/out_temperature.csv.\n",
        "The supply current of both states is shown in figure 2.\n",
        ".. figure:: plots/supply_current.png\n\n"
        f"   Figure 2. Supply current against temperature, rising and falling, at {names} under the kit "
        f"models (bench trip_kit, {caption_run}). Data in plots/supply_current.csv.\n",

        heading("6. Loop stability"),
        f"Figures in this section come from {described}.\n",
        "The core loop (Y, M2, S, M1) is broken at M2's gate on the cool branch at -40 C, 27 C and 5 C below "
        "the trip (at most 150 C), and its return ratio is read by voltage and current injection. The same "
        "points are then kicked by 1 fC into Y and run for 20 us with the step capped at 2 ns. The table below "
        "gives the least phase margin over those points under the kit models and under the combined library, "
        "S's greatest peak-to-peak swing and the load gate's least output over VDD in the second half of the "
        "run under the kit models (rows kit_phase_margin, phase_margin, kit_cool_ripple and kit_cool_load).\n",
        table(["Corner", "Supply (V)", "Phase margin, kit (deg)", "Phase margin, combined (deg)",
               "S swing (mV)", "Load gate (of VDD)"], stability_lines(run, corners)),

        heading("7. Mismatch"),
        f"Figures in this section come from {described}.\n",
        f"Row {sigma_row.name} draws {sample_count} mismatch samples at tt with fixed seeds. Their rising "
        f"trips, computed from each sample's sweeps as bench trip_kit computes them, run from "
        f"{min(trips):.2f} C to {max(trips):.2f} C with a mean of {statistics.mean(trips):.2f} C and a "
        f"sample sigma of {statistics.stdev(trips):.3f} C (figure 3).\n",
        ".. figure:: plots/mismatch_trip.png\n\n"
        f"   Figure 3. Rising trip of the {sample_count} mismatch samples at tt under the kit models, "
        f"in 1 C bins (bench trip_kit, {caption_run}). Data in plots/mismatch_trip.csv.\n",

        heading("8. Crossings"),
        f"Figures in this section come from doc/reports/crossings.txt, written by errtrip verify on "
        f"{crossings.netlist} (sha256 {crossings.sha}). "
        + (f"That netlist is the extracted netlist of the run of section 4.\n" if netlist_sha is not None
           and netlist_sha.startswith(crossings.sha) else
           "That netlist is not the extracted netlist of the run of section 4, so the crossings predate it.\n"
           if netlist_sha is not None else "The run holds no extracted netlist to match it against.\n"),
        "The study runs bench trip's deck under the kit models at every transistor corner (tt, ss, ff, sf, "
        "fs), every passive file of the kit and 3.0 V, 3.3 V and 3.6 V, which makes 75 points. The table "
        "below summarizes it.\n",
        table(["Figure", "Value", "Point"],
              [["Least trip", f"{crossings.least[0]} C", crossings.least[1]],
               ["Greatest trip", f"{crossings.greatest[0]} C", crossings.greatest[1]],
               ["Spread", f"{crossings.spread} C", f"goal {crossings.goal} C"]]),
        "The trip at each point is shown in figure 4. The passive files are named by their resistor "
        "and capacitor corners.\n",
        ".. figure:: plots/crossing_trip.png\n\n"
        f"   Figure 4. Rising trip over the crossing grid, one panel a supply (doc/reports/crossings.txt, "
        f"netlist sha256 {crossings.sha}). Data in plots/crossing_trip.csv.\n",

        heading("9. Layout"),
        f"Figures in this section come from {described}.\n",
        f"The relay's abstract (lef/relay.lef) measures {size}, and its layout's bounding box, which row area judges, "
        f"{area:.0f} um2; row area allows "
        f"{next(r.limit for r in rows if r.name == 'area')} um2. The results of the layout checks are listed in the table below.\n",
        table(["Check", "Item", "Status", "Result"], checks),
        f".. figure:: {picture}\n\n"
        "   Figure 5. Layout of the relay, drawn from the built GDS by make picture.\n",

        heading("10. Open items"),
        "The rows below are open in the sign-off's pending list, each with its reason.\n",
        "".join(f"``{key}``\n    {reason}\n\n" for key, reason in pending).rstrip("\n") + "\n",
    ]
    return "\n".join(parts)


# ----------------------------------------------------------------------------
# Generator
# ----------------------------------------------------------------------------

def _sha(path):
    try:
        return hashlib.sha256(Path(path).read_bytes()).hexdigest()
    except FileNotFoundError:
        return None


def generate(run_folder=signoff_run.RUN, out=OUT, limits=LIMITS, crossings_path=CROSSINGS, pending_path=PENDING,
             root="."):
    """Read everything first, then write relay.rst and plots/ under out. Returns the written paths."""
    out = Path(out)
    try:
        run = signoff_run.load(run_folder)
        described = signoff_run.describe(run, root)
        commit = signoff_run.identity(run, root)["commit"]
        corners, rows = read_limits(limits)
        for corner in corners:
            if "name" not in corner or "vdd" not in corner:
                raise DatasheetError(f"{limits}: a corner has no name or vdd")

        sigma_row = [row for row in rows if row.spec.get("statistic") == "sigma" and row.name.startswith(KIT_PREFIX)]
        if len(sigma_row) != 1 or "samples" not in sigma_row[0].spec:
            raise DatasheetError(f"{limits}: not exactly one kit sigma row with samples")
        sample_count = int(sigma_row[0].spec["samples"])
        typical = next((corner for corner in corners if corner["name"] == "tt"), None)
        if typical is None:
            raise DatasheetError(f"{limits}: no tt corner")

        sweeps = corner_sweeps(run, corners)
        trips = sample_trips(run, sample_count, typical["vdd"])
        crossings = read_crossings(crossings_path)
        pending = read_pending(pending_path)
        picture_path = Path(root, PICTURE)
        if not picture_path.is_file():
            raise DatasheetError(f"{picture_path}: no layout picture; run make picture")
        picture = os.path.relpath(picture_path.resolve(), out.resolve())
        netlist_sha = _sha(run.folder / "netlists" / "relay.spice")

        text = document(run, described, commit, corners, rows, crossings, sigma_row[0], trips, pending,
                        picture, netlist_sha)
        plots = {
            "out_temperature": sweep_plot(sweeps, "out", 1.0, "{:.4f}", "OUT (V)"),
            "supply_current": sweep_plot(sweeps, "supply", -1e6, "{:.3f}", "supply current (uA)"),
            "mismatch_trip": histogram_plot(trips),
            "crossing_trip": crossing_plot(crossings),
        }
    except (RunError, FigureError) as error:
        raise DatasheetError(str(error)) from None

    # nothing is written before every input has been read
    (out / "plots").mkdir(parents=True, exist_ok=True)
    written = [out / "relay.rst"]
    written[0].write_text(text)
    for name, (data, image) in plots.items():
        (out / "plots" / f"{name}.csv").write_text(data)
        (out / "plots" / f"{name}.png").write_bytes(image)
        written += [out / "plots" / f"{name}.csv", out / "plots" / f"{name}.png"]
    return written
