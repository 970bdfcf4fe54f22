# ----------------------------------------------------------------------------
# benchmark.py : bench runs that the model is held against
# ----------------------------------------------------------------------------

import hashlib
import json
import shutil
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import bench, loop, verify

NETLIST = "cells/relay.spice"
OUT = "data/predict/benchmark.json"
LOOP_DECK = "benches/loop.sp"

# model against bench trip, either edge, in C
TOLERANCE_C = 3.0

# CI corners as (process, res, cap, vdd)
CI_CORNERS = {
    "tt": ("tt", "typ", "typ", 3.3),
    "ss": ("ss", "high", "high", 3.0),
    "ff": ("ff", "low", "low", 3.6),
}

TRIP_FIGURES = ("trip_c", "fall_c")
LOOP_FIGURES = ("fold_c", "gain_fold", "gain_middle", "vg_middle", "s_middle", "y_middle", "x_middle", "d_middle")


class BenchmarkError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def run_loop(corner, cell, folder):
    """Bench loop on a cut copy of the netlist at one CI corner; its figures or {'error': text}."""
    place = Path(folder) / "loop" / corner
    place.mkdir(parents=True, exist_ok=True)
    try:
        copy, _ = loop.cut(Path(cell).read_text())
        (place / "cut.spice").write_text(copy)
        bench.kit_behaviour(place / "spiceinit", hs=False)
        found = loop.compute(verify.header(*CI_CORNERS[corner]), (place / "cut.spice").resolve(),
                             Path(LOOP_DECK).resolve(), place)
    except (loop.LoopError, bench.BenchError) as error:
        return {"error": str(error)}
    missing = [name for name in LOOP_FIGURES if name not in found]
    if missing:
        return {"error": f"bench loop gave no {', '.join(missing)}"}
    return {name: found[name] for name in LOOP_FIGURES}


def run(netlist=NETLIST, out=OUT, folder="build/benchmark", workers=4):
    """Bench trip at every crossing point and bench loop at the CI corners, kit models; the record written."""
    cell = Path(netlist).resolve()
    if not cell.is_file():
        raise BenchmarkError(f"{netlist}: no netlist")
    folder = Path(folder).resolve()
    for group in ("trip", "loop"):
        shutil.rmtree(folder / group, ignore_errors=True)
    bench.kit_behaviour(folder / "spiceinit", hs=False)
    points = verify.trip_points()
    with ThreadPoolExecutor(max(1, workers)) as threads:
        loops = {corner: threads.submit(run_loop, corner, cell, folder) for corner in CI_CORNERS}
        list(threads.map(lambda point: verify.run_trip(point, cell, folder), points))
        loops = {corner: job.result() for corner, job in loops.items()}

    trips = {}
    for point in points:
        found = verify.read_trip(folder / "trip" / verify.trip_name(point), point[3])
        missing = [name for name in TRIP_FIGURES if found.get(name) is None]
        if "error" in found:
            kept = {"error": found["error"]}
        elif missing:
            kept = {"error": f"bench trip gave no {', '.join(missing)} inside the sweep"}
        else:
            kept = {name: found[name] for name in TRIP_FIGURES}
        trips[verify.trip_name(point)] = kept
    record = {"command": "errtrip benchmark", "netlist": Path(netlist).as_posix(), "sha256": digest(cell),
              "models": "kit", "seed": 1, "trip_deck": verify.TRIP_DECK, "loop_deck": LOOP_DECK,
              "trip": trips, "loop": loops}
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(record, indent=1) + "\n")
    return record


# ----------------------------------------------------------------------------
# Reading a record
# ----------------------------------------------------------------------------

def _figures(where, entry, names):
    if not isinstance(entry, dict):
        raise BenchmarkError(f"{where}: not a table of figures")
    if "error" in entry:
        return {"error": str(entry["error"])}
    found = {}
    for name in names:
        value = entry.get(name)
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise BenchmarkError(f"{where}: {name} is {value!r}, not a number")
        found[name] = float(value)
    return found


def load(path=OUT, netlist=None):
    """A benchmark record, every crossing point and CI corner present; BenchmarkError otherwise.

    A point that failed on the bench stays in with its error, so that a
    comparison counts it as a miss."""
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except FileNotFoundError:
        raise BenchmarkError(f"{path}: no benchmark record; run errtrip benchmark") from None
    except json.JSONDecodeError as error:
        raise BenchmarkError(f"{path}: not JSON ({error})") from None
    if not isinstance(data, dict) or data.get("command") != "errtrip benchmark":
        raise BenchmarkError(f"{path}: not a record of errtrip benchmark")
    if data.get("models") != "kit":
        raise BenchmarkError(f"{path}: runs under {data.get('models')!r}, not the kit models")
    if netlist is not None and data.get("sha256") != digest(netlist):
        raise BenchmarkError(f"{path}: recorded on another {Path(netlist).as_posix()} than the one here")
    trips, loops = data.get("trip"), data.get("loop")
    if not isinstance(trips, dict) or not isinstance(loops, dict):
        raise BenchmarkError(f"{path}: no trip or loop section")
    names = [verify.trip_name(point) for point in verify.trip_points()]
    missing = [name for name in names if name not in trips] + [corner for corner in CI_CORNERS if corner not in loops]
    if missing:
        raise BenchmarkError(f"{path}: no figures for {', '.join(missing[:4])}")
    return {**data,
            "trip": {name: _figures(f"{path}: {name}", trips[name], TRIP_FIGURES) for name in names},
            "loop": {corner: _figures(f"{path}: loop {corner}", loops[corner], LOOP_FIGURES) for corner in CI_CORNERS}}


# ----------------------------------------------------------------------------
# Model against the bench
# ----------------------------------------------------------------------------

def predicted_points(prediction):
    """The model's fold and release at every kit point of errtrip predict's output, by point name."""
    found = {}
    for point in prediction.get("points", []):
        if point.get("models") != "kit":
            continue
        name = verify.trip_name((point["process"], point["res"], point["cap"], float(point["vdd"])))
        found[name] = {"trip_c": point.get("fold_c"), "fall_c": point.get("release_c")}
    return found


def gaps(trips, model):
    """Rows of model less bench at every point, the largest miss first.

    A point that the bench or the model leaves without a figure has no gap
    and ranks ahead of every measured one, because it cannot be judged."""
    rows = []
    for name, found in trips.items():
        mine = model.get(name)
        if mine is None:
            raise BenchmarkError(f"the prediction has no point {name}")
        row = {"point": name, "bench": found, "model": mine, "trip_gap": None, "fall_gap": None}
        if "error" not in found:
            for figure, key in (("trip_c", "trip_gap"), ("fall_c", "fall_gap")):
                if mine.get(figure) is not None:
                    row[key] = mine[figure] - found[figure]
        known = [abs(row[key]) for key in ("trip_gap", "fall_gap") if row[key] is not None]
        row["miss"] = max(known) if len(known) == 2 else None
        rows.append(row)
    return sorted(rows, key=lambda row: (row["miss"] is not None, -(row["miss"] or 0.0), row["point"]))


def misses(rows, tolerance=TOLERANCE_C):
    """Rows whose trip or release lies further than the tolerance from the bench, or that cannot be judged."""
    return [row for row in rows if row["miss"] is None or row["miss"] > tolerance]


def _cell(value, width, sign=False):
    if value is None:
        return f"{'-':>{width}s}"
    return f"{value:>+{width}.2f}" if sign else f"{value:>{width}.2f}"


def table(rows, tolerance=TOLERANCE_C):
    """Plain-text table of the model against the bench, in the rows' order."""
    lines = [f"{'point':20s}{'bench trip':>11s}{'model':>9s}{'gap':>8s}{'bench rel':>11s}{'model':>9s}{'gap':>8s}  verdict"]
    for row in rows:
        bench_figures, mine = row["bench"], row["model"]
        if "error" in bench_figures:
            verdict = "bench failed: " + bench_figures["error"][:60]
        elif row["miss"] is None:
            verdict = "no model figure"
        else:
            verdict = "within" if row["miss"] <= tolerance else "miss"
        lines.append(f"{row['point']:20s}" + _cell(bench_figures.get("trip_c"), 11) + _cell(mine.get("trip_c"), 9)
                     + _cell(row["trip_gap"], 8, True) + _cell(bench_figures.get("fall_c"), 11)
                     + _cell(mine.get("fall_c"), 9) + _cell(row["fall_gap"], 8, True) + f"  {verdict}")
    return "\n".join(lines) + "\n"
