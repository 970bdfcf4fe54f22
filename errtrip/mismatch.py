# ----------------------------------------------------------------------------
# mismatch.py : drain-current mismatch laws of the thick-oxide devices
# ----------------------------------------------------------------------------

import json
import math
import re
import sys
import tempfile
import time
from functools import lru_cache
from pathlib import Path

import numpy as np

from . import fit, kit, laws, pool

ROOT = Path(__file__).resolve().parents[1]
LIBRARIES = fit.LIBRARIES
TYPES = fit.TYPES
PROCESS = "tt"
TEMP = 27.0

# fixed seeds of the fit and of the off-grid check
SEEDS = tuple(range(1, 41))
CHECK_SEEDS = tuple(range(1001, 1101))

# drain bias magnitude and gate drive sweep, in V
DRAIN = 2.5
DRIVE_LOW = -0.25
DRIVE_HIGH = 1.5
DRIVE_STEP = 0.05

# Grid in um. 0.55 stands in for the 0.5 um bin edge and 10.5 for the
# 10 um one. Every length of the transistor fits is in, so that every
# length a relay sizing may use is measured.
GRID = {
    "nfet": {"lengths": (0.55, 1.05, 2.1, 4.2, 8.4, 17.0, 20.0), "widths": (0.5, 2.0, 10.5, 40.0)},
    "pfet": {"lengths": (0.55, 1.05, 2.1, 3.0, 8.4, 20.0),       "widths": (0.5, 2.0, 10.5, 40.0)},
}

# off-grid points of the check: kind, W um, L um, gate drive V
CHECK_POINTS = (("nfet", 3.5, 6.0, -0.12), ("pfet", 6.0, 1.5, 0.72))
TOLERANCE = 0.20

# resistor runs: model, w (None for the fixed-width cards), l, in um
RESISTORS = (
    ("sky130_fd_pr__res_xhigh_po_0p35", None, 35.0),
    ("sky130_fd_pr__res_xhigh_po_0p69", None, 35.0),
    ("sky130_fd_pr__res_xhigh_po_1p41", None, 35.0),
    ("sky130_fd_pr__res_xhigh_po_2p85", None, 35.0),
    ("sky130_fd_pr__res_xhigh_po_5p73", None, 35.0),
    ("sky130_fd_pr__res_generic_nd__hv", 2.0, 100.0),
)
RESISTOR_SEEDS = tuple(range(1, 41))
RESISTOR_COPIES = 6
RESISTOR_VOLTS = 1.0

# Card area terms: a resistor's relative sigma is the coefficient (um) over the
# root of W L mult. Families that are not listed carry no mismatch term.
CARD_TERMS = {
    "sky130_fd_pr__res_xhigh_po": {
        "kit":      ("libs.ref/sky130_fd_pr/spice/sky130_fd_pr__res_xhigh_po__base.model.spice", "body_pelgrom"),
        "combined": ("libs.tech/combined/continuous/models_global.spice", "sw_mm_sky130_fd_pr__res_xhigh_po"),
    },
}

# standard errors of a sample sigma allowed between a resistor's spread and its card
CARD_ERRORS = 3

# committed transistor fits: the threshold of the gate drive and each set's own law
THRESHOLD_FIT = "data/fit/kit.json"
OWN_FIT = {"kit": "data/fit/kit.json", "combined": "data/fit/combined.json"}

FIT_OUT = "data/fit/mismatch.json"
FIT_REPORT = "doc/reports/mismatch_fit.txt"
CHECK_REPORT = "doc/reports/mismatch_check.txt"
RUN_FOLDER = "build/mismatch"
WORKERS = 5


class MismatchError(ValueError):
    pass


def drives():
    count = int(round((DRIVE_HIGH - DRIVE_LOW) / DRIVE_STEP)) + 1
    return np.round(DRIVE_LOW + DRIVE_STEP * np.arange(count), 6)


def grid(kind):
    if kind not in GRID:
        raise MismatchError(f"unknown device {kind!r}; the stage knows {', '.join(GRID)}")
    return [(w, l) for l in GRID[kind]["lengths"] for w in GRID[kind]["widths"]]


# ----------------------------------------------------------------------------
# Gate drive
# ----------------------------------------------------------------------------

@lru_cache(maxsize=None)
def _load_fit(path):
    target = Path(path)
    return fit.load(target if target.is_absolute() else ROOT / target)


def nearest_length(kind, length):
    """The fitted length closest to a device's, the shorter one on a tie."""
    return min(fit.LENGTHS[kind], key=lambda fitted: (abs(fitted - length), fitted))


def device_law(path, kind, w, l):
    """A committed law at the nearest fitted length, width held inside the fitted span."""
    width = min(max(w, min(fit.WIDTHS)), max(fit.WIDTHS))
    try:
        return fit.device_law(_load_fit(path), kind, PROCESS, nearest_length(kind, l), width)
    except fit.FitError as error:
        raise MismatchError(str(error)) from None


def threshold(kind, w, l, path=THRESHOLD_FIT, temp=TEMP):
    """|Vt| from the committed kit law, in V, at 27 C unless told."""
    return float(laws.threshold(device_law(path, kind, w, l), temp))


def gate_drive(kind, w, l, vgs, path=THRESHOLD_FIT, temp=TEMP):
    return abs(vgs) - threshold(kind, w, l, path, temp)


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def transistor_deck(library, kind, seed, devices, root=None):
    """One seed of every device, each with its own gate offset and drain source.

    The common gate source sweeps the drive, and each device's offset source
    adds its own threshold, so that every device sees the same drives."""
    if kind not in TYPES:
        raise MismatchError(f"unknown device {kind!r}; the stage knows {', '.join(TYPES)}")
    sign = 1 if kind == "nfet" else -1
    lines = [f"* errtrip mismatch {library} {kind} seed {seed}", *kit.models(library, PROCESS, mismatch=True, root=root),
             f".temp {TEMP:g}", f".option seed={seed}", "VG G 0 0"]
    probes = []
    for number, (w, l) in enumerate(devices):
        lines += [f"* device {number} w={w:g} l={l:g}",
                  f"VT{number} G{number} G {sign * threshold(kind, w, l):.6f}",
                  f"VD{number} D{number} 0 {sign * DRAIN:g}",
                  f"XM{number} D{number} G{number} 0 0 {TYPES[kind]} w={w:g} l={l:g}"]
        probes.append(f"i(vd{number})")
    sweep = f"dc vg {sign * DRIVE_LOW:g} {sign * DRIVE_HIGH:g} {sign * DRIVE_STEP:g}"
    control = [".control", "set wr_singlescale", "set wr_vecnames", sweep, f"wrdata sweep.txt {' '.join(probes)}",
               ".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def transistor_jobs(seeds=SEEDS, libraries=LIBRARIES, kinds=tuple(TYPES), root=None):
    return [(f"{library}_{kind}_seed{seed}", transistor_deck(library, kind, seed, grid(kind), root))
            for library in libraries for kind in kinds for seed in seeds]


def check_deck(library, seed, root=None):
    """Both off-grid points of one seed at their own gate voltage."""
    lines = [f"* errtrip mismatch check {library} seed {seed}", *kit.models(library, PROCESS, mismatch=True, root=root),
             f".temp {TEMP:g}", f".option seed={seed}"]
    probes = []
    for number, (kind, w, l, drive) in enumerate(CHECK_POINTS):
        sign = 1 if kind == "nfet" else -1
        lines += [f"VG{number} G{number} 0 {sign * (threshold(kind, w, l) + drive):.6f}",
                  f"VD{number} D{number} 0 {sign * DRAIN:g}",
                  f"XM{number} D{number} G{number} 0 0 {TYPES[kind]} w={w:g} l={l:g}"]
        probes.append(f"i(vd{number})")
    control = [".control", "op", f"print {' '.join(probes)}", ".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def resistor_deck(library, seed, root=None):
    """RESISTOR_COPIES of each resistor, each copy drawing its own sample."""
    lines = [f"* errtrip mismatch resistors {library} seed {seed}",
             *kit.models(library, PROCESS, mismatch=True, root=root), f".temp {TEMP:g}", f".option seed={seed}"]
    probes = []
    for number, (model, w, l) in enumerate(RESISTORS * RESISTOR_COPIES):
        shape = (f" w={w:g}" if w is not None else "") + f" l={l:g}"
        lines += [f"VR{number} R{number} 0 {RESISTOR_VOLTS:g}", f"XR{number} R{number} M{number} 0 {model}{shape}",
                  f"VM{number} M{number} 0 0"]
        probes.append(f"i(vm{number})")
    prints = [f"print {' '.join(probes[start:start + len(RESISTORS)])}" for start in range(0, len(probes), len(RESISTORS))]
    control = [".control", "op", *prints, ".endc", ".end"]
    return "\n".join(lines + control) + "\n"


# ----------------------------------------------------------------------------
# Reading runs
# ----------------------------------------------------------------------------

def read_sweep(path, count):
    """Drive and current magnitudes of one sweep file, one column a device."""
    path = Path(path)
    if not path.is_file():
        raise MismatchError(f"{path}: no sweep data")
    rows = [row for row in path.read_text().splitlines()[1:] if row.strip()]
    try:
        data = np.array([[float(word) for word in row.split()] for row in rows])
    except ValueError:
        raise MismatchError(f"{path}: a row is not numbers") from None
    expected = len(drives())
    if data.ndim != 2 or data.shape != (expected, count + 1):
        raise MismatchError(f"{path}: expected {expected} rows of {count + 1} numbers")
    if not np.all(np.isfinite(data)):
        raise MismatchError(f"{path}: a value is not finite")
    if not np.allclose(np.abs(data[:, 0]), np.abs(drives()), atol=1e-6):
        raise MismatchError(f"{path}: the drives are not {DRIVE_LOW:g} to {DRIVE_HIGH:g} V in {DRIVE_STEP:g} V steps")
    currents = np.abs(data[:, 1:])
    if np.any(currents <= 0):
        raise MismatchError(f"{path}: a device draws no current")
    return currents


def read_printed(log, count, path="run.log"):
    """The values of i(vd0) ... or i(vm0) ... that an op run printed."""
    values = {}
    for line in log.splitlines():
        words = line.replace("=", " = ").split()
        if len(words) == 3 and words[1] == "=" and words[0].startswith("i(v"):
            try:
                values[words[0]] = float(words[2])
            except ValueError:
                raise MismatchError(f"{path}: {words[0]} is not a number") from None
    found = [values[name] for name in sorted(values, key=lambda name: int(re.sub(r"\D", "", name) or -1))]
    if len(found) != count or not all(math.isfinite(value) and value != 0 for value in found):
        raise MismatchError(f"{path}: expected {count} nonzero currents, found {len(found)}")
    return np.abs(np.array(found))


def seed_currents(folders, library, kind, seeds=SEEDS):
    """Currents [seed, drive, device] of one model set and kind."""
    count = len(grid(kind))
    stacked = []
    for seed in seeds:
        name = f"{library}_{kind}_seed{seed}"
        if name not in folders:
            raise MismatchError(f"no run {name}")
        stacked.append(read_sweep(Path(folders[name]) / "sweep.txt", count))
    return np.array(stacked)


def relative_spread(samples):
    """Sample sigma over the mean along the first axis."""
    samples = np.asarray(samples, dtype=float)
    if samples.shape[0] < 2:
        raise MismatchError("a spread needs two samples or more")
    return samples.std(axis=0, ddof=1) / samples.mean(axis=0)


# ----------------------------------------------------------------------------
# Law
# ----------------------------------------------------------------------------

COEFFICIENTS = ("a_vt_v_um", "a_off_v_um", "a_depth_um", "a_beta_um", "w_exponent", "l_exponent")
START = (0.01, 0.01, 0.05, 0.01, 1.0, 1.0)
LOWER = (0.0, 0.0, 0.0, 0.0, 0.5, 0.5)
UPPER = (0.1, 1.0, 1.0, 0.1, 1.5, 1.5)

FORM = ("sigma^2 = (a_vt g)^2 / (W^w_exponent L^l_exponent) + ((a_off Ut g^2)^2 + (a_depth g depth)^2 + a_beta^2) / (W L), "
        "g = gm/Id of the model set's own committed law, depth = Ut ln(1 + exp(-drive / Ut)), W and L in um")


def gm_over_id(path, kind, w, l, vgs, temp=TEMP):
    """gm/Id in 1/V of a committed law at |Vgs|, the stage's drain bias and 27 C unless told."""
    law = device_law(path, kind, w, l)
    vgs = np.abs(np.asarray(vgs, dtype=float))
    gm, _ = laws.conductances(law, w, l, vgs, DRAIN, 0.0, temp)
    return gm / laws.current(law, w, l, vgs, DRAIN, 0.0, temp)


def depth(drive, temp=TEMP):
    """Depth below threshold in V, near zero in strong inversion."""
    ut = float(laws.thermal_voltage(temp))
    return ut * np.logaddexp(0.0, -np.asarray(drive, dtype=float) / ut)


def law_sigma(coefficients, w, l, g, drive, temp=TEMP):
    """Relative sigma of the drain current, as a fraction."""
    a_vt, a_off, a_depth, a_beta, w_exponent, l_exponent = (coefficients[name] for name in COEFFICIENTS)
    ut = float(laws.thermal_voltage(temp))
    area = np.asarray(w, dtype=float) * np.asarray(l, dtype=float)
    threshold_part = (a_vt * g) ** 2 / (np.power(w, w_exponent) * np.power(l, l_exponent))
    rest = (a_off * ut * g * g) ** 2 + (a_depth * g * depth(drive, temp)) ** 2 + a_beta ** 2
    return np.sqrt(threshold_part + rest / area)


def relative_sigma(law, kind, w, l, vgs, library, temp=TEMP):
    """Relative sigma in % of one device's drain current at |Vgs|, drain saturated.

    The law was fitted at 27 C. At another temperature the threshold, gm/Id
    and Ut of that temperature are put into the same coefficients, which
    holds the mismatch of the device's parameters fixed with temperature.

    law is the loaded mismatch fit (data/fit/mismatch.json), library kit or
    combined. The gate drive is |Vgs| less the threshold of the committed kit
    law at the nearest fitted length, and gm/Id comes from the set's own law.
    The law was fitted for drives from -0.25 V to 1.5 V and W and L from 0.5
    um to 40 um and 0.55 um to 20 um, and beyond them it is extrapolated."""
    try:
        coefficients = law["transistors"][library][kind]
        threshold_fit, own_fit = law["threshold_fit"], law["own_fit"][library]
    except (KeyError, TypeError):
        raise MismatchError(f"the mismatch fit holds no {kind} law under the {library} set") from None
    drive = gate_drive(kind, w, l, vgs, threshold_fit, temp)
    g = gm_over_id(own_fit, kind, w, l, vgs, temp)
    return float(100 * law_sigma(coefficients, w, l, g, drive, temp))


def measured_table(folders, library, kind, seeds=SEEDS):
    """{(w, l): relative sigma a drive} of one set and kind, as fractions."""
    spread = relative_spread(seed_currents(folders, library, kind, seeds))
    return {device: spread[:, column] for column, device in enumerate(grid(kind))}


def errors(coefficients, library, kind, table, own_fit):
    """Law over measured, less one, at every (w, l, drive) of a table."""
    found = {}
    for (w, l), measured in table.items():
        vgs = threshold(kind, w, l) + drives()
        predicted = law_sigma(coefficients, w, l, gm_over_id(own_fit, kind, w, l, vgs), drives())
        found[(w, l)] = predicted / np.asarray(measured) - 1
    return found


def worst(found):
    """The (w, l, drive, error) of the largest error magnitude; the first one on a tie."""
    best = None
    for (w, l), values in found.items():
        for drive, error in zip(drives(), values):
            if best is None or abs(error) > abs(best[3]):
                best = (w, l, float(drive), float(error))
    if best is None:
        raise MismatchError("no errors to judge")
    return best


def fit_law(table, library, kind, own_fit):
    """Coefficients by least squares on the log of law over measured."""
    from scipy.optimize import least_squares

    for (w, l), measured in table.items():
        if len(measured) != len(drives()) or not np.all(np.asarray(measured) > 0):
            raise MismatchError(f"{library} {kind} W {w:g} L {l:g}: no spread to fit")
    devices = list(table)
    inputs = []
    for w, l in devices:
        vgs = threshold(kind, w, l) + drives()
        inputs.append((w, l, gm_over_id(own_fit, kind, w, l, vgs)))
    measured = np.array([table[device] for device in devices])

    def residual(values):
        coefficients = dict(zip(COEFFICIENTS, values))
        predicted = np.array([law_sigma(coefficients, w, l, g, drives()) for w, l, g in inputs])
        return np.log(predicted / measured).ravel()

    found = least_squares(residual, START, bounds=(LOWER, UPPER))
    coefficients = {name: float(value) for name, value in zip(COEFFICIENTS, found.x)}
    misses = errors(coefficients, library, kind, table, own_fit)
    w, l, drive, error = worst(misses)
    every = np.concatenate([np.asarray(values) for values in misses.values()])
    coefficients.update(worst_error=error, worst_at={"w_um": w, "l_um": l, "drive_v": drive},
                        rms_error=float(np.sqrt(np.mean(every ** 2))))
    return coefficients


# ----------------------------------------------------------------------------
# Resistors
# ----------------------------------------------------------------------------

def printed_run(folders, name, count):
    """The count printed values of one finished run; a missing run or log is an error."""
    if name not in folders:
        raise MismatchError(f"no run {name}")
    path = Path(folders[name]) / "run.log"
    if not path.is_file():
        raise MismatchError(f"{path}: no log")
    return read_printed(path.read_text(), count, path)


def resistor_spread(folders, library, seeds=RESISTOR_SEEDS, copies=RESISTOR_COPIES):
    """Relative sigma in % of each resistor over every copy of every seed."""
    count = len(RESISTORS) * copies
    samples = []
    for seed in seeds:
        samples.append(printed_run(folders, f"resistors_{library}_seed{seed}", count))
    samples = np.array(samples)
    out = {}
    for number, (model, w, l) in enumerate(RESISTORS):
        every = samples[:, number::len(RESISTORS)].ravel()
        out[model] = {"w_um": w, "l_um": l, "samples": int(every.size), "sigma_pct": float(100 * relative_spread(every))}
    return out


def card_coefficient(library, family, root=None):
    """The area coefficient in um that a family's card names under one model set, or None for no term."""
    if family not in CARD_TERMS:
        return None
    if library not in CARD_TERMS[family]:
        raise MismatchError(f"unknown model set {library!r}; use {' or '.join(LIBRARIES)}")
    relative, name = CARD_TERMS[family][library]
    path = Path(kit.library(root).parents[1], relative)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise MismatchError(f"{path}: no card") from None
    found = re.findall(rf"\b{name}\s*=\s*([-+0-9.eE]+)", text)
    if len(found) != 1:
        raise MismatchError(f"{path}: {len(found)} values of {name}, not one")
    return float(found[0])


def card_width(model, w):
    """Drawn width in um: the instance's own, or the one that a fixed-width card's name gives."""
    if w is not None:
        return w
    found = re.search(r"_(\d+)p(\d+)$", model)
    if not found:
        raise MismatchError(f"{model}: no width given and none in the name")
    return float(f"{found[1]}.{found[2]}")


def card_sigma(model, w, l, library, root=None, mult=1):
    """A resistor's relative sigma in % from its card's own area term; 0 where the card has none."""
    family = next((name for name in CARD_TERMS if model.startswith(name)), None)
    coefficient = card_coefficient(library, family, root)
    if coefficient is None:
        return 0.0
    return 100 * coefficient / math.sqrt(card_width(model, w) * l * mult)


def card_tolerance(samples, errors=CARD_ERRORS):
    """Relative tolerance of a sample sigma against a true one: a count of its standard errors."""
    if samples < 2:
        raise MismatchError("a spread needs two samples or more")
    return errors / math.sqrt(2 * (samples - 1))


def against_card(measured_pct, card_pct, samples):
    """(relative error, tolerance, inside) of a measured spread against the card's term."""
    tolerance = card_tolerance(samples)
    if not (math.isfinite(measured_pct) and measured_pct >= 0 and math.isfinite(card_pct) and card_pct >= 0):
        raise MismatchError(f"spread {measured_pct!r} % or card {card_pct!r} % is not a figure")
    if card_pct == 0:
        return (0.0 if measured_pct <= NO_SPREAD_PCT else math.inf), tolerance, measured_pct <= NO_SPREAD_PCT
    error = measured_pct / card_pct - 1
    return error, tolerance, abs(error) <= tolerance


def card_rows(spreads, root=None):
    """Each resistor of each set beside its card's term, with the check's verdict."""
    rows = []
    for library, by_model in spreads.items():
        for model, row in by_model.items():
            card = card_sigma(model, row["w_um"], row["l_um"], library, root)
            error, tolerance, inside = against_card(row["sigma_pct"], card, row["samples"])
            rows.append({"library": library, "model": model, "measured_pct": row["sigma_pct"], "card_pct": card,
                         "samples": row["samples"], "error": error, "tolerance": tolerance, "inside": inside})
    return rows


# Relative sigmas below this are read as no spread at all (ngspice prints seven digits).
NO_SPREAD_PCT = 1e-4


def resistor_finding(spreads):
    """Models with and without a spread under each set."""
    return {library: {"spread": sorted(model for model, row in by_model.items() if row["sigma_pct"] > NO_SPREAD_PCT),
                      "no_spread": sorted(model for model, row in by_model.items() if row["sigma_pct"] <= NO_SPREAD_PCT)}
            for library, by_model in spreads.items()}


# ----------------------------------------------------------------------------
# Off-grid check
# ----------------------------------------------------------------------------

def check_jobs(seeds=CHECK_SEEDS, libraries=LIBRARIES, root=None):
    return [(f"check_{library}_seed{seed}", check_deck(library, seed, root)) for library in libraries for seed in seeds]


def check_figures(folders, data, seeds=CHECK_SEEDS, libraries=LIBRARIES):
    """Measured and law sigma in % at each check point under each set."""
    rows = []
    for library in libraries:
        samples = []
        for seed in seeds:
            samples.append(printed_run(folders, f"check_{library}_seed{seed}", len(CHECK_POINTS)))
        spread = 100 * relative_spread(np.array(samples))
        for number, (kind, w, l, drive) in enumerate(CHECK_POINTS):
            vgs = threshold(kind, w, l) + drive
            law = relative_sigma(data, kind, w, l, vgs, library)
            rows.append({"library": library, "kind": kind, "w_um": w, "l_um": l, "drive_v": drive, "vgs_v": vgs,
                         "measured_pct": float(spread[number]), "law_pct": law, "error": law / float(spread[number]) - 1})
    return rows


def within(error, tolerance=TOLERANCE):
    """A law within tolerance of a measured sigma; an unreadable error fails."""
    return isinstance(error, float) and math.isfinite(error) and abs(error) <= tolerance


CHECK_COLUMNS = ("library", "kind", "w_um", "l_um", "drive_v", "vgs_v", "measured_pct", "law_pct", "error")


def check_text(rows, command, folder, seeds=CHECK_SEEDS):
    lines = [f"Generated by '{command}'; do not edit.", "",
             "1. Off-grid check of the mismatch laws", "",
             f"Each point lies off the fitting grid in width and length. A Monte Carlo of {len(seeds)} seeds",
             f"({seeds[0]} to {seeds[-1]}) under each model set must lie within {100 * TOLERANCE:.0f} % of that set's law.",
             f"The runs are check_<set>_seed<N> in {folder}. Sampling alone moves a sigma of {len(seeds)} seeds by",
             f"about {100 / math.sqrt(2 * (len(seeds) - 1)):.0f} %.", "",
             "The table below gives the check, one row a set and point.", "",
             "set       kind    W um   L um  drive V     VGS V  measured %   law %  error %  result"]
    for row in rows:
        result = "pass" if within(row["error"]) else "miss"
        lines.append(f"{row['library']:9s} {row['kind']:5s} {row['w_um']:6.2f} {row['l_um']:6.2f} {row['drive_v']:8.3f}"
                     f" {row['vgs_v']:9.6f} {row['measured_pct']:11.3f} {row['law_pct']:7.3f} {100 * row['error']:+8.1f}  {result}")
    return "\n".join(lines) + "\n"


def read_check(path):
    """The rows of a committed check report."""
    path = Path(path)
    if not path.is_file():
        raise MismatchError(f"{path}: no check report")
    rows = []
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) != 10 or words[0] not in LIBRARIES:
            continue
        try:
            numbers = [float(word) for word in words[2:9]]
        except ValueError:
            raise MismatchError(f"{path}: a row is not numbers: {line.strip()}") from None
        if not all(math.isfinite(number) for number in numbers):
            raise MismatchError(f"{path}: a value is not finite: {line.strip()}")
        rows.append(dict(zip(CHECK_COLUMNS, [words[0], words[1], *numbers[:6], numbers[6] / 100])))
    expected = {(library, kind) for library in LIBRARIES for kind, *_ in CHECK_POINTS}
    found = [(row["library"], row["kind"]) for row in rows]
    if sorted(found) != sorted(expected):
        raise MismatchError(f"{path}: rows {found}, not one a set and point")
    return rows


# ----------------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------------

REPORT_SIZES = {"nfet": ((2.0, 1.05), (0.5, 20.0), (10.5, 4.2), (40.0, 0.55)),
                "pfet": ((2.0, 1.05), (0.5, 20.0), (10.5, 3.0), (40.0, 0.55))}
REPORT_DRIVES = (-0.2, 0.0, 0.3, 0.7, 1.5)


def fit_text(data):
    folder = data["run"]["folder"]
    lines = [f"Generated by '{data['command']}'; do not edit.", "",
             "1. Mismatch laws", "",
             "Every law gives the relative sigma of the drain current of one device at tt and 27 C with the",
             f"drain at {DRAIN:g} V (nfet) or -{DRAIN:g} V (pfet). The gate drive is |VGS| less the threshold of the",
             "committed kit transistor law at the nearest fitted length. Both sets share one form:", "",
             f"  {FORM}", "",
             "The table below gives the coefficients (lengths and widths in um) and the errors of each law over",
             f"the grid. A sigma of {len(SEEDS)} seeds moves by about {100 / math.sqrt(2 * (len(SEEDS) - 1)):.0f} % from sampling alone, and every drive of one",
             "device shares its seeds, so most of the worst error is the sampling of one device.", "",
             "set       kind   a_vt mV um  a_off mV um  a_depth um  a_beta % um  W exp  L exp  rms %  worst %  at W, L, drive"]
    for library in LIBRARIES:
        for kind in TYPES:
            law = data["transistors"][library][kind]
            at = law["worst_at"]
            lines.append(f"{library:9s} {kind:5s} {1e3 * law['a_vt_v_um']:11.2f} {1e3 * law['a_off_v_um']:12.2f}"
                         f" {law['a_depth_um']:11.4f} {100 * law['a_beta_um']:12.3f} {law['w_exponent']:6.3f}"
                         f" {law['l_exponent']:6.3f} {100 * law['rms_error']:6.1f} {100 * law['worst_error']:+8.1f}"
                         f"  {at['w_um']:g}, {at['l_um']:g}, {at['drive_v']:+.2f} V")
    lines += ["", "Note that the two sets model mismatch differently. The combined library moves the threshold of",
              "each device by an area law (delvto), while the ngspice library moves the oxide thickness, voff and",
              "nfactor, each over the root of W L, with an oxide term that changes with the length bin of the nfet.",
              "The ngspice library's voff and nfactor terms raise its sigma in weak inversion well above the",
              "combined library's, which the depth term carries.", "",
              "2. Measured and law at sample sizes", "",
              f"The table below gives the sigma in % of {len(SEEDS)} seeds (seeds {SEEDS[0]} to {SEEDS[-1]}, runs",
              f"<set>_<kind>_seed<N> in {folder}) beside each set's law.", "",
              "kind    W um   L um  drive V   kit run   kit law  combined run  combined law"]
    for kind in TYPES:
        for w, l in REPORT_SIZES[kind]:
            for drive in REPORT_DRIVES:
                index = int(round((drive - DRIVE_LOW) / DRIVE_STEP))
                cells = []
                for library in LIBRARIES:
                    measured = data["measured"][library][kind][table_key(w, l)][index]
                    law = relative_sigma(data, kind, w, l, threshold(kind, w, l) + drive, library)
                    cells.append((measured, law))
                lines.append(f"{kind:5s} {w:6.2f} {l:6.2f} {drive:8.2f} {cells[0][0]:9.3f} {cells[0][1]:9.3f}"
                             f" {cells[1][0]:13.3f} {cells[1][1]:13.3f}")
    lines += ["", "3. Resistors", "",
              f"The table below gives the relative sigma in % of each resistor at {RESISTOR_VOLTS:g} V, {RESISTOR_COPIES} copies in each",
              f"of {len(RESISTOR_SEEDS)} seeds with the mismatch switch on (runs resistors_<set>_seed<N> in {folder}), beside",
              "the card's own area term (its coefficient over the root of W L mult, read from the card). A sample sigma",
              f"of n values moves by 1 / sqrt(2 (n - 1)) from sampling alone, and the check allows {CARD_ERRORS} such errors.", "",
              "model                               W um    L um   kit %    card %  combined %    card %  samples  tolerance"]
    cards = {(row["library"], row["model"]): row for row in data["resistor_card"]}
    for model, w, l in RESISTORS:
        kit_row, combined_row = (cards[library, model] for library in LIBRARIES)
        width = f"{w:g}" if w is not None else "fixed"
        lines.append(f"{model:34s} {width:>6s} {l:7.1f} {kit_row['measured_pct']:7.3f} {kit_row['card_pct']:9.3f}"
                     f" {combined_row['measured_pct']:11.3f} {combined_row['card_pct']:9.3f} {kit_row['samples']:8d}"
                     f" {100 * kit_row['tolerance']:9.1f} %")
    outside = [row for row in data["resistor_card"] if not row["inside"]]
    lines += [""]
    if outside:
        lines += ["These spreads lie outside the tolerance of their card's term: " +
                  ", ".join(f"{row['model'].replace('sky130_fd_pr__', '')} ({row['library']}, {100 * row['error']:+.1f} %)"
                            for row in outside) + "."]
    else:
        lines += ["Every spread lies within the tolerance of its card's term under both sets."]
    finding = data["resistor_finding"]
    silent = sorted(set(finding["kit"]["no_spread"]) & set(finding["combined"]["no_spread"]))
    spread = sorted(set(finding["kit"]["spread"]) | set(finding["combined"]["spread"]))
    lines += [""]
    if silent:
        lines += [f"{', '.join(silent)} shows no spread under either set, so its card carries no mismatch term and",
                  "the prediction holds none for it. This is a limit of the prediction, not a property of silicon."]
    if spread:
        names = ", ".join(model.replace("sky130_fd_pr__", "") for model in spread)
        lines += [f"These resistors spread under at least one set: {names}.",
                  "The transistor laws above do not include them, so a trip sigma must add their spread."]
    return "\n".join(lines) + "\n"


def table_key(w, l):
    return f"{w:g}x{l:g}"


# ----------------------------------------------------------------------------
# Stage
# ----------------------------------------------------------------------------

def _folders(folder):
    return {path.name: path for path in Path(folder).iterdir() if path.is_dir()}


def fit_stage(folder=None, workers=WORKERS, out=FIT_OUT, report=FIT_REPORT, simulate=True, root=None, command=None):
    """Seed runs, laws and resistor spreads; the data written to out."""
    kit.library(root)
    kit.combined_library(root)
    folder = Path(folder or tempfile.mkdtemp(prefix="errtrip_mismatch."))
    start = time.time()
    if simulate:
        jobs = transistor_jobs(root=root) + [(f"resistors_{library}_seed{seed}", resistor_deck(library, seed, root))
                                             for library in LIBRARIES for seed in RESISTOR_SEEDS]
        sys.stderr.write(f"errtrip: {len(jobs)} ngspice runs in {folder}\n")
        pool.run(jobs, folder, workers, progress=None)
    folders = _folders(folder)
    data = {
        "command": command or f"errtrip mismatch fit --folder {folder} --workers {workers}",
        "run": {"folder": str(folder), "decks": "<set>_<kind>_seed<N> and resistors_<set>_seed<N>"},
        "form": FORM,
        "threshold_fit": THRESHOLD_FIT,
        "own_fit": dict(OWN_FIT),
        "conditions": {"process": PROCESS, "temp_c": TEMP, "drain_v": DRAIN, "seeds": [SEEDS[0], SEEDS[-1]],
                       "resistor_seeds": [RESISTOR_SEEDS[0], RESISTOR_SEEDS[-1]], "resistor_copies": RESISTOR_COPIES,
                       "drives_v": [DRIVE_LOW, DRIVE_HIGH, DRIVE_STEP], "grid_um": GRID,
                       "threshold_rule": "|Vt| at 27 C of the committed kit law at the nearest fitted length, "
                                         "width held inside the fitted span"},
        "transistors": {}, "measured": {}, "resistors": {},
    }
    for library in LIBRARIES:
        for kind in TYPES:
            table = measured_table(folders, library, kind)
            data["transistors"].setdefault(library, {})[kind] = fit_law(table, library, kind, OWN_FIT[library])
            data["measured"].setdefault(library, {})[kind] = {
                table_key(w, l): [round(100 * float(value), 4) for value in values] for (w, l), values in table.items()}
        data["resistors"][library] = resistor_spread(folders, library)
    data["resistor_finding"] = resistor_finding(data["resistors"])
    data["resistor_card"] = card_rows(data["resistors"], root)
    data["seconds"] = round(time.time() - start, 1)
    fit.write(data, out)
    if report:
        Path(report).write_text(fit_text(data))
    return data


def check_stage(fits=FIT_OUT, folder=None, workers=WORKERS, report=CHECK_REPORT, simulate=True, root=None, command=None):
    """Fresh seeds at the off-grid points; the rows written to report."""
    data = load(fits)
    folder = Path(folder or tempfile.mkdtemp(prefix="errtrip_mismatch_check."))
    if simulate:
        jobs = check_jobs(root=root)
        sys.stderr.write(f"errtrip: {len(jobs)} ngspice runs in {folder}\n")
        pool.run(jobs, folder, workers, progress=None)
    rows = check_figures(_folders(folder), data)
    if report:
        Path(report).write_text(check_text(rows, command or f"errtrip mismatch check --folder {folder} --workers {workers}",
                                           folder))
    return rows


def load(path=FIT_OUT):
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except FileNotFoundError:
        raise MismatchError(f"{path}: no mismatch fit") from None
    except json.JSONDecodeError as error:
        raise MismatchError(f"{path}: not JSON ({error})") from None
    for library in LIBRARIES:
        for kind in TYPES:
            law = data.get("transistors", {}).get(library, {}).get(kind)
            if not isinstance(law, dict) or any(name not in law for name in COEFFICIENTS):
                raise MismatchError(f"{path}: no {kind} law under the {library} set")
    return data
