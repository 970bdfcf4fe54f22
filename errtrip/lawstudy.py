# ----------------------------------------------------------------------------
# lawstudy.py : transistor law refitted on narrower windows
# ----------------------------------------------------------------------------

import re
import tempfile
from pathlib import Path

import numpy as np

from . import bench, fit, kit, laws, pool

REPORT = "doc/reports/law_study.txt"

# Fresh points, 90 C at tt, as (kind, W, L, Vgs, Vds, Vsb) magnitudes; the
# same points as the fit's own tests
TEMP = 90.0
POINTS = {
    "M2":      ("nfet", 10.0, 2.1,  1.305, 1.05, 1.2),
    "M3":      ("pfet", 2.0,  2.1,  1.115, 0.95, 0.0),
    "M4 high": ("pfet", 27.5, 1.05, 1.115, 0.85, 0.0),
    "M4 unit": ("pfet", 2.0,  1.05, 1.115, 0.85, 0.0),
}

# narrower windows: gate range in V, temperature range in C
GATE = (0.75, 1.65)
HOT = (50.0, 150.0)

# grid temperatures either side of the fresh point
NEIGHBOURS = (75, 100)

TOLERANCE_PCT = 1.0


class StudyError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def fresh_deck(kind, width, length, vgs, vds, vsb):
    sign = 1 if kind == "nfet" else -1
    return "\n".join(["* fresh point", *kit.models("kit", "tt"), f".temp {TEMP:g}",
                      f"XM0 D G 0 B {fit.TYPES[kind]} w={width:g} l={length:g}",
                      f"VG G 0 {sign * vgs:g}", f"VD D 0 {sign * vds:g}", f"VB B 0 {-sign * vsb:g}",
                      ".control", "op", "print i(vd)", ".endc", ".end"]) + "\n"


def read_fresh(log):
    found = re.findall(r"(?m)^i\(vd\)\s*=\s*(\S+)", log)
    if len(found) != 1:
        raise StudyError(f"the fresh point printed its current {len(found)} times, not once")
    try:
        current = abs(float(found[0]))
    except ValueError:
        raise StudyError(f"the fresh point's current {found[0]!r} is not a number") from None
    if not current > 0:
        raise StudyError("the fresh point carries no current")
    return current


def simulate(folder, workers=4):
    """The fit's own sweep of every studied device and its fresh point, one ngspice thread a run."""
    jobs = []
    for name, (kind, width, length, vgs, vds, vsb) in POINTS.items():
        label = name.replace(" ", "_")
        jobs.append((f"sweep_{label}", fit.transistor_deck("kit", "tt", kind, [length], [width])))
        jobs.append((f"fresh_{label}", fresh_deck(kind, width, length, vgs, vds, vsb)))
    return pool.run(jobs, folder, workers)


# ----------------------------------------------------------------------------
# Refits
# ----------------------------------------------------------------------------

def refit(kind, width, length, points, measured, chosen):
    """The law form fitted to the chosen sweep points alone, body terms from the biased ones."""
    plain = chosen & (points[:, 2] == 0)
    law, _ = fit.least_squares(width, length, points[plain], measured[plain], dict(fit.START[kind]), fit.CORE)
    if kind == "nfet":
        biased = chosen & (points[:, 2] > 0)
        body, _ = fit.least_squares(width, length, points[biased], measured[biased], law, fit.BODY_TERMS)
        law.update({name: body[name] for name in fit.BODY_TERMS})
    return law


def errors(law, width, length, points, measured):
    vgs, vds, vsb, temp = points.T

    # points at zero drain voltage carry no current and drop out as nan
    with np.errstate(divide="ignore", invalid="ignore"):
        return 100 * (laws.current(law, width, length, vgs, vds, vsb, temp) / measured - 1)


def study_one(name, sweep_folder, fresh_log, data):
    kind, width, length, vgs, vds, vsb = POINTS[name]
    points, currents = fit.read_sweeps(sweep_folder, kind, 1)
    measured = currents[:, 0]
    fresh = read_fresh(fresh_log)
    gate, drain, body, temp = points.T
    full = fit.fit_points(points, kind)
    window = full & (gate > GATE[0]) & (gate < GATE[1])
    hot = window & (temp >= HOT[0]) & (temp <= HOT[1])
    near = ((np.abs(gate - vgs) < fit.VG_STEP) & (np.abs(drain - vds) < fit.VD_STEP)
            & np.isin(temp, NEIGHBOURS) & np.isclose(body, vsb))
    if not near.any():
        raise StudyError(f"{name}: the sweep holds no grid point next to the fresh point")
    laws_found = {
        "committed, whole window": (fit.device_law(data, kind, "tt", length, width), full),
        f"gate {GATE[0]:g} to {GATE[1]:g} V": (refit(kind, width, length, points, measured, window), window),
        f"and {HOT[0]:g} to {HOT[1]:g} C": (refit(kind, width, length, points, measured, hot), hot),
    }
    rows = []
    for label, (law, chosen) in laws_found.items():
        found = errors(law, width, length, points, measured)
        plain = chosen & (body == 0)
        at_fresh = 100 * (float(laws.current(law, width, length, vgs, vds, vsb, TEMP)) / fresh - 1)
        rows.append({"law": label, "rms_pct": float(np.sqrt(np.mean(found[plain] ** 2))),
                     "least_pct": float(found[near].min()), "greatest_pct": float(found[near].max()),
                     "fresh_pct": at_fresh})
    return rows


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def verdict(error_pct, tolerance=TOLERANCE_PCT):
    """'within' or 'miss' for a law's error at a fresh point; an error that is no number fails."""
    if not isinstance(error_pct, (int, float)) or not np.isfinite(error_pct):
        raise StudyError(f"a law error of {error_pct!r} % cannot be judged")
    return "within" if abs(error_pct) <= tolerance else "miss"


def text(results):
    lines = [f"{'device':10s}{'law':24s}{'rms %':>8s}{'grid next to point %':>24s}{'fresh point %':>15s}  verdict"]
    for name, rows in results.items():
        for number, row in enumerate(rows):
            lines.append(f"{name if number == 0 else '':10s}{row['law']:24s}{row['rms_pct']:8.2f}"
                         f"{row['least_pct']:+12.2f} to {row['greatest_pct']:+6.2f}{row['fresh_pct']:+15.2f}"
                         f"  {verdict(row['fresh_pct'])}")
    return "\n".join(lines) + "\n"


def run(report=REPORT, folder=None, workers=4, fits="data/fit/kit.json"):
    data = fit.load(fits)
    folder = Path(folder or tempfile.mkdtemp(prefix="errtrip_lawstudy."))
    places = simulate(folder, workers)
    results = {}
    for name in POINTS:
        label = name.replace(" ", "_")
        log_path = Path(places[f"fresh_{label}"]) / "run.log"
        try:
            log = log_path.read_text()
        except FileNotFoundError:
            raise StudyError(f"{log_path}: the fresh point did not run") from None
        results[name] = study_one(name, places[f"sweep_{label}"], log, data)
    body = [
        f"Generated by 'errtrip lawstudy' from {Path(fits).as_posix()} and fresh ngspice runs of the kit at tt; do not edit.",
        "",
        f"Each device was swept on the fit's own grid and simulated once at its fresh point ({TEMP:g} C, off the",
        "grid). Its law was then refitted to narrower sets of the same points. The rms is taken over the points",
        "each law was fitted to, at zero body bias. The grid columns give the least and greatest error at the",
        f"sweep points next to the fresh point (one gate step and one drain step either side, at "
        f"{NEIGHBOURS[0]} and {NEIGHBOURS[1]} C). Over the whole fitted window the rms is set by weak inversion",
        "at the cold end. M2's fresh point carries 1.2 V of body bias, which the rms leaves out. A fresh point",
        f"lies within when the law is within {TOLERANCE_PCT:g} % of ngspice.",
        "",
        text(results),
    ]
    Path(report).write_text("\n".join(body))
    return results
