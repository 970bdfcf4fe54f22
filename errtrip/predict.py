# ----------------------------------------------------------------------------
# predict.py : fold, release and hysteresis over the corner grid
# ----------------------------------------------------------------------------

import json
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from . import fit, kit, model, pool, sizing

SUPPLIES = (3.0, 3.3, 3.6)

# passive files as (res, cap)
PASSIVES = (("typ", "typ"), ("high", "high"), ("low", "low"), ("high", "low"), ("low", "high"))

LIBRARIES = {"kit": "kit.json", "combined": "combined.json"}


def grid(libraries=LIBRARIES, processes=kit.PROCESSES, passives=PASSIVES, supplies=SUPPLIES):
    return [{"models": library, "process": process, "res": res, "cap": cap, "vdd": vdd}
            for library in libraries for process in processes for res, cap in passives for vdd in supplies]


def _rounded(value):
    if isinstance(value, dict):
        return {name: _rounded(item) for name, item in value.items()}
    if isinstance(value, float):
        return round(value, 4)
    return value


def one(job):
    point, sizes, data = job
    relay = model.Relay(sizes, data, point["process"], point["res"], point["cap"], point["vdd"])
    try:
        found = model.predict(relay)
    except model.ModelError as error:
        found = {"fold_c": None, "release_c": None, "hysteresis_c": None, "note": str(error)}
    return {**point, **_rounded(found)}


def run(sizing_path, fits, out, workers=None, points=None):
    sizes = sizing.load(sizing_path)
    data = {library: fit.load(Path(fits) / name) for library, name in LIBRARIES.items()}
    points = points or grid()

    # check every device against the fits before the long run
    for library in {point["models"] for point in points}:
        model.Relay(sizes, data[library])
    jobs = [(point, sizes, data[point["models"]]) for point in points]
    found = []
    with ProcessPoolExecutor(pool.workers(workers)) as executor:
        for number, result in enumerate(executor.map(one, jobs), 1):
            found.append(result)
            sys.stderr.write(f"errtrip: point {number} of {len(jobs)}\n")
    result = {"command": "errtrip predict", "sizing": Path(sizing_path).as_posix(),
              "fits": [f"{Path(fits).as_posix()}/{name}" for name in LIBRARIES.values()], "points": found}
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(result, indent=1) + "\n")
    return table(found)


def table(points):
    lines = [f"{'models':9s}{'process':8s}{'res':5s}{'cap':5s}{'vdd':>5s}{'fold C':>9s}{'release C':>11s}{'hyst C':>9s}"]
    for point in points:
        cells = [f"{point[name]:>{width}.2f}" if point.get(name) is not None else f"{'-':>{width}s}"
                 for name, width in (("fold_c", 9), ("release_c", 11), ("hysteresis_c", 9))]
        lines.append(f"{point['models']:9s}{point['process']:8s}{point['res']:5s}{point['cap']:5s}{point['vdd']:5.1f}"
                     + "".join(cells))
    return "\n".join(lines) + "\n"
