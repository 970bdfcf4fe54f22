# ----------------------------------------------------------------------------
# resistors.py : temperature laws of the resistor candidates
# ----------------------------------------------------------------------------

import math
import re
from pathlib import Path

import numpy

from . import kit

LIBRARIES = ("kit", "combined")
PROCESS = "tt"

# passive key      res     cap
PASSIVES = {
    "typ": ("typ",  "typ"),
    "hh":  ("high", "high"),
    "ll":  ("low",  "low"),
    "hl":  ("high", "low"),
    "lh":  ("low",  "high"),
}

# sweep points
TEMPERATURES = (-40, -20, 0, 20, 25, 40, 60, 80, 100, 120, 140, 160, 180, 200)
REFERENCE_TEMPERATURE = 25
SEGMENT_VOLTS = 0.3
SUPPLY_VOLTS = 3.3

# Lengths grow with widths above 1 um, so that wide candidates keep a
# similar number of squares.
LENGTHS = (10.0, 40.0, 160.0)

# A head law is kept apart from the body law when the two part by more than
# this fraction at the hottest point on the shortest length.
HEAD_LIMIT = 0.01

# Body connections. Every diffusion body sits at the segment's low end, where
# the current is probed, so the junction there carries no bias and its
# leakage stays out of the probe. This holds for the p-diffusions too, whose
# forward-biased high end draws from the source, not through the probe. The
# probe is the low end because ngspice reads the high-end source current of
# these cards as zero or in coarse steps under the combined library.
#
# The p-well resistor's value follows its deep n-well bias, so that body goes
# to the supply as in the relay. Under the combined library its junction to
# the deep n-well then leaks into the probe (about 0.2 uA at 200 C on
# 2.65 x 424 um), so a twin with both ends at 0 V reads that leakage alone
# and it is taken off. The generic poly card has no body terminal.
LOW, SUPPLY, NONE = "low", "supply", "none"

# Junction leakage. The n-diffusion cards carry a diode from the body to each
# end, whose reverse current reaches 0.2 uA on the relay's R2 at 180 C. A third
# instance with both ends at LEAK_VOLTS reads it. The kit library draws the
# p-well resistor without a junction, so it gets no leak law.
LEAKY = ("sky130_fd_pr__res_generic_nd", "sky130_fd_pr__res_generic_nd__hv")
LEAK_VOLTS = 2.5

# temperatures of the leakage law, in C, and its reference
LEAK_FROM = 100
LEAK_REFERENCE = 150
BOLTZMANN_EV = 8.617333e-5
KELVIN = 273.15


class FitError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Candidates
# ----------------------------------------------------------------------------

def _fixed(stem, widths, reference):
    return [(f"{stem}_{width.replace('.', 'p')}", width, None, LOW, reference) for width in widths]


def _generic(model, widths, body, reference):
    return [(model, width, float(width), body, reference) for width in widths]


FIXED_WIDTHS = ("0.35", "0.69", "1.41", "2.85", "5.73")
WIDE = ("0.5", "1", "2", "5", "10")

# model, width key, w parameter, body, reference length (um)
CANDIDATES = (
    _fixed("sky130_fd_pr__res_xhigh_po", FIXED_WIDTHS, 20.0)
    + _generic("sky130_fd_pr__res_xhigh_po", ("0.5", "1", "2", "5"), LOW, 40.0)
    + _fixed("sky130_fd_pr__res_high_po", FIXED_WIDTHS, 20.0)
    + _generic("sky130_fd_pr__res_high_po", ("0.5", "1", "2", "5"), LOW, 20.0)
    + _generic("sky130_fd_pr__res_generic_po", WIDE, NONE, 50.0)
    + _generic("sky130_fd_pr__res_generic_nd", WIDE, LOW, 100.0)
    + _generic("sky130_fd_pr__res_generic_pd", WIDE, LOW, 100.0)
    + _generic("sky130_fd_pr__res_generic_nd__hv", WIDE, LOW, 100.0)
    + _generic("sky130_fd_pr__res_generic_pd__hv", WIDE, LOW, 100.0)
    + _generic("sky130_fd_pr__res_iso_pw", ("2.65", "5", "10"), SUPPLY, 20.0)
)

MODELS = tuple(dict.fromkeys(model for model, *_ in CANDIDATES))


def lengths(width_key):
    scale = max(1.0, float(width_key))
    return [round(length * scale, 4) for length in LENGTHS]


def reference_length(model, width_key):
    for name, width, _, _, reference in CANDIDATES:
        if (name, width) == (model, width_key):
            return reference
    raise FitError(f"no candidate {model} at width {width_key}")


def candidates(models=None, widths=None):
    """The candidate rows kept by the filters; an unknown name is an error."""
    for name in models or ():
        if name not in MODELS:
            raise FitError(f"unknown resistor model {name!r}")
    known_widths = {width for _, width, *_ in CANDIDATES}
    for width in widths or ():
        if str(width) not in known_widths:
            raise FitError(f"no candidate has width {width!r}")
    kept = [row for row in CANDIDATES
            if (models is None or row[0] in models) and (widths is None or row[1] in {str(w) for w in widths})]
    if not kept:
        raise FitError("the filters leave no resistor candidate")
    return kept


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def _instance(number, model, width, w, body, length):
    top, bottom = f"p{number}", f"m{number}"
    shape = (f" w={w:g}" if w is not None else "") + f" l={length:g}"
    node = {LOW: "0", SUPPLY: "supply", NONE: ""}[body]
    lines = [f"* resistor {number} {model} {width} {length:g}",
             f"va{number} {top} 0 {SEGMENT_VOLTS}",
             f"x{number} {top} {bottom}{' ' + node if node else ''} {model}{shape}",
             f"vm{number} {bottom} 0 0"]
    probes = [f"i(vm{number})"]
    if body == SUPPLY:
        lines += [f"xz{number} 0 z{number} supply {model}{shape}", f"vz{number} z{number} 0 0"]
        probes.append(f"i(vz{number})")
    if model in LEAKY:
        lines += [f"vk{number} k{number} 0 {LEAK_VOLTS}", f"xk{number} k{number} k{number} 0 {model}{shape}"]
        probes.append(f"i(vk{number})")
    return lines, probes


def deck(library, passive, rows, root=None, process=PROCESS):
    if library not in LIBRARIES:
        raise FitError(f"unknown library {library!r}; use kit or combined")
    if passive not in PASSIVES:
        raise FitError(f"unknown passive file {passive!r}; use {', '.join(PASSIVES)}")
    res, cap = PASSIVES[passive]
    header = kit.models(library, process, res, cap, root=root)
    circuit, probes, number = [], [], 0
    for model, width, w, body, _ in rows:
        for length in lengths(width):
            number += 1
            lines, probe = _instance(number, model, width, w, body, length)
            circuit += lines
            probes += probe

    # probes in groups of 16
    groups = [" ".join(probes[k:k + 16]) for k in range(0, len(probes), 16)]
    control = [".control",
               f"foreach t {' '.join(map(str, TEMPERATURES))}",
               "  option temp=$t",
               "  op",
               '  echo "temperature = $t"',
               *(f"  print {group}" for group in groups),
               "end",
               ".endc"]
    return "\n".join([f"* errtrip resistors {library} {passive}",
                      f"* temperatures {' '.join(map(str, TEMPERATURES))}",
                      *header,
                      f"vsupply supply 0 {SUPPLY_VOLTS}",
                      *circuit,
                      *control,
                      ".end"]) + "\n"


def jobs(library, root=None, models=None, widths=None, passives=None, process=PROCESS):
    """One (name, deck) a passive file, each holding every candidate kept by the filters."""
    if library not in LIBRARIES:
        raise FitError(f"unknown library {library!r}; use kit or combined")
    for passive in passives or ():
        if passive not in PASSIVES:
            raise FitError(f"unknown passive file {passive!r}; use {', '.join(PASSIVES)}")
    rows = candidates(models, widths)
    chosen = [key for key in PASSIVES if passives is None or key in passives]
    try:
        suffix = "" if process == PROCESS else f"_{process}"
        return [(f"resistors_{library}_{passive}{suffix}", deck(library, passive, rows, root, process)) for passive in chosen]
    except kit.KitError as error:
        raise FitError(str(error)) from None


# ----------------------------------------------------------------------------
# Reading a run
# ----------------------------------------------------------------------------

TITLE = re.compile(r"^\* errtrip resistors (\w+) (\w+)$")
ENTRY = re.compile(r"^\* resistor (\d+) (\S+) (\S+) (\S+)$")
PROBE = re.compile(r"^\s*i\((vm|vz|vk)(\d+)\)\s*=\s*(\S+)\s*$")
MARK = re.compile(r"^temperature = (\S+)\s*$")
TWIN = re.compile(r"^vz(\d+) ")
LEAK_TWIN = re.compile(r"^vk(\d+) ")


def read_run(folder):
    """Title, instance table and {temperature: {number: current}} of one run folder."""
    folder = Path(folder)
    deck_path, log_path = folder / "run.sp", folder / "run.log"
    if not deck_path.is_file() or not log_path.is_file():
        raise FitError(f"{folder}: no resistor run here (run.sp and run.log are missing)")
    lines = deck_path.read_text().splitlines()
    title = TITLE.match(lines[0]) if lines else None
    if not title:
        raise FitError(f"{deck_path}: not an errtrip resistor deck")
    table = {}
    for line in lines:
        found = ENTRY.match(line)
        if found:
            try:
                table[int(found[1])] = (found[2], found[3], float(found[4]))
            except ValueError:
                raise FitError(f"{deck_path}: garbled instance line {line!r}") from None
    if not table:
        raise FitError(f"{deck_path}: the deck lists no resistor")
    twins = {int(found[1]) for found in map(TWIN.match, lines) if found}
    leak_twins = {int(found[1]) for found in map(LEAK_TWIN.match, lines) if found}

    currents, leaks, junctions, temperature = {}, {}, {}, None
    for line in log_path.read_text().splitlines():
        mark = MARK.match(line)
        if mark:
            try:
                temperature = float(mark[1])
            except ValueError:
                raise FitError(f"{log_path}: garbled temperature line {line!r}") from None
            if temperature in currents:
                raise FitError(f"{log_path}: temperature {mark[1]} appears twice")
            currents[temperature], leaks[temperature], junctions[temperature] = {}, {}, {}
            continue
        probe = PROBE.match(line)
        if probe:
            if temperature is None:
                raise FitError(f"{log_path}: a current comes before any temperature")
            try:
                current = float(probe[3])
            except ValueError:
                raise FitError(f"{log_path}: garbled current line {line!r}") from None
            if not math.isfinite(current):
                raise FitError(f"{log_path}: garbled current line {line!r}")
            {"vm": currents, "vz": leaks, "vk": junctions}[probe[1]][temperature][int(probe[2])] = current

    expected = [float(t) for t in TEMPERATURES]
    if sorted(currents) != expected:
        raise FitError(f"{log_path}: the log holds temperatures {sorted(currents)}, not {expected}")
    for temperature, values in currents.items():
        missing = (set(table) - set(values)) or (twins - set(leaks[temperature])) or (leak_twins - set(junctions[temperature]))
        if missing:
            raise FitError(f"{log_path}: no current for resistor {min(missing)} at {temperature:g} C")
        junctions[temperature] = {number: -current for number, current in junctions[temperature].items()}
        for number in twins & set(table):
            values[number] -= leaks[temperature][number]
        for number, current in values.items():
            if current <= 0:
                raise FitError(f"{log_path}: resistor {number} carries {current:g} A at {temperature:g} C")
    return title[1], title[2], table, currents, junctions


# ----------------------------------------------------------------------------
# Fitting
# ----------------------------------------------------------------------------

def _rounded(value, digits=6):
    return float(f"{value:.{digits}g}")


def _law(values, temperatures):
    """Value at 25 C and the terms a, b of values(t) = values(25) + a (t-25) + b (t-25)^2."""
    x = numpy.asarray(temperatures) - REFERENCE_TEMPERATURE
    at_reference = values[list(temperatures).index(REFERENCE_TEMPERATURE)]
    basis = numpy.column_stack([x, x * x])
    (first, second), *_ = numpy.linalg.lstsq(basis, numpy.asarray(values) - at_reference, rcond=None)
    return at_reference, first, second


def _fit_one(points, temperatures):
    """Entries with the heads on the body law and on their own, from {length: [ohms at each temperature]}."""
    spans = sorted(points)
    if len(spans) < 2:
        raise FitError("a fit needs at least two lengths")
    basis = numpy.column_stack([spans, numpy.ones(len(spans))])
    slopes, heads = [], []
    for k in range(len(temperatures)):
        (slope, intercept), *_ = numpy.linalg.lstsq(basis, [points[length][k] for length in spans], rcond=None)
        slopes.append(slope)
        heads.append(intercept / 2)

    r_len, first, second = _law(slopes, temperatures)
    if not r_len > 0:
        raise FitError(f"the fitted value per length is {r_len:g} ohm/um")
    r_head, head_first, head_second = _law(heads, temperatures)
    together = {"r_len": r_len, "r_head": r_head, "k_r": first / r_len, "k_rr": second / r_len}
    apart = dict(together)
    if r_head != 0:
        apart.update(k_head=head_first / r_head, k_headhead=head_second / r_head)
    hottest = max(temperatures)
    parting = abs(resistance(apart, spans[0], hottest) / resistance(together, spans[0], hottest) - 1)
    return together, apart, parting > HEAD_LIMIT


def _finish(entry, points, temperatures):
    entry = {key: _rounded(value) for key, value in entry.items()}
    misfit = max(abs(resistance(entry, length, t) / points[length][k] - 1)
                 for length in points for k, t in enumerate(temperatures))
    entry["misfit_pct"] = _rounded(100 * misfit, 3)
    return entry


def fit(library, folders):
    """{model: {width: {passive: entry}}} from the runs of jobs(library)."""
    if library not in LIBRARIES:
        raise FitError(f"unknown library {library!r}; use kit or combined")
    if not folders:
        raise FitError("no run folders to fit")
    temperatures = [float(t) for t in TEMPERATURES]
    gathered, leaked = {}, {}
    for name, folder in sorted(folders.items()):
        run_library, passive, table, currents, junctions = read_run(folder)
        if run_library != library:
            raise FitError(f"{folder}: run {name} is under the {run_library} library, not {library}")
        if passive not in PASSIVES:
            raise FitError(f"{folder}: unknown passive file {passive!r}")
        for number, (model, width, length) in table.items():
            series = [SEGMENT_VOLTS / currents[t][number] for t in temperatures]
            slot = gathered.setdefault(model, {}).setdefault(width, {}).setdefault(passive, {})
            if length in slot:
                raise FitError(f"{folder}: {model} {width} {passive} at L {length:g} appears in two runs")
            slot[length] = series
            if any(number in junctions[t] for t in temperatures):
                floor = junctions[min(temperatures)][number]
                leaked.setdefault(model, {}).setdefault(width, {}).setdefault(passive, {})[length] = \
                    [junctions[t][number] - floor for t in temperatures]

    # One width carries its own head law in every passive file once any file needs it.
    fits = {}
    for model in sorted(gathered):
        for width in sorted(gathered[model], key=float):
            found = gathered[model][width]
            done = {}
            for passive in (key for key in PASSIVES if key in found):
                try:
                    done[passive] = _fit_one(found[passive], temperatures)
                except FitError as error:
                    raise FitError(f"{model} {width} {passive}: {error}") from None
            separate = any(needed for _, _, needed in done.values())
            fits.setdefault(model, {})[width] = {
                passive: _finish(apart if separate else together, found[passive], temperatures)
                for passive, (together, apart, _) in done.items()}
            for passive, entry in fits[model][width].items():
                series = leaked.get(model, {}).get(width, {}).get(passive)
                if series:
                    try:
                        entry.update(_leak_law(series, temperatures))
                    except FitError as error:
                        raise FitError(f"{model} {width} {passive}: {error}") from None
    return fits


def _leak_law(points, temperatures):
    """Leak terms of one entry from {length: [amps at each temperature]}.

    The reverse current of a junction goes as T^3 exp(-E/kT). Each
    temperature's currents are split into a part a um of length and a part a
    segment, and one activation energy is fitted to the length part above
    LEAK_FROM. The reading at the coldest temperature, where the junction
    carries nothing, is ngspice's gmin across the diodes and is taken off
    every reading first."""
    spans = sorted(points)
    if len(spans) < 2:
        raise FitError("a leak law needs at least two lengths")
    basis = numpy.column_stack([spans, numpy.ones(len(spans))])
    hot = [k for k, t in enumerate(temperatures) if t >= LEAK_FROM]
    slopes, heads = [], []
    for k in hot:
        (slope, intercept), *_ = numpy.linalg.lstsq(basis, [points[length][k] for length in spans], rcond=None)
        slopes.append(slope)
        heads.append(intercept)
    if min(slopes) <= 0:
        raise FitError(f"the junction leak per length is {min(slopes):g} A/um, not positive")
    kelvin = numpy.array([temperatures[k] for k in hot]) + KELVIN
    reference = LEAK_REFERENCE + KELVIN
    shape = 3 * numpy.log(kelvin / reference)
    basis = numpy.column_stack([numpy.ones(len(hot)), -(1 / kelvin - 1 / reference) / BOLTZMANN_EV])
    (level, energy), *_ = numpy.linalg.lstsq(basis, numpy.log(slopes) - shape, rcond=None)
    growth = numpy.exp(shape - energy * (1 / kelvin - 1 / reference) / BOLTZMANN_EV)
    entry = {"leak_len": float(numpy.exp(level)), "leak_head": float(numpy.mean(numpy.array(heads) / growth)),
             "leak_ev": float(energy)}
    entry = {key: _rounded(value) for key, value in entry.items()}
    misfit = max(abs(leak(entry, length, temperatures[k]) / points[length][k] - 1) for length in spans for k in hot)
    entry["leak_misfit_pct"] = _rounded(100 * misfit, 3)
    return entry


def leak(entry, length_um, temp_c):
    """Amps that one segment of drawn length length_um loses to its body at temp_c; 0 without a leak law."""
    if "leak_len" not in entry:
        return 0.0
    try:
        per_length, head, energy = (float(entry[key]) for key in ("leak_len", "leak_head", "leak_ev"))
    except (KeyError, TypeError, ValueError) as error:
        raise FitError(f"not a leak law: {error}") from None
    kelvin, reference = numpy.asarray(temp_c, dtype=float) + KELVIN, LEAK_REFERENCE + KELVIN
    growth = (kelvin / reference) ** 3 * numpy.exp(-energy * (1 / kelvin - 1 / reference) / BOLTZMANN_EV)
    return (per_length * length_um + head) * growth


def resistance(entry, length_um, temp_c):
    """Ohms of one segment of drawn length length_um at temp_c from a fitted entry."""
    try:
        r_len, r_head, k_r, k_rr = (float(entry[key]) for key in ("r_len", "r_head", "k_r", "k_rr"))
        k_head = float(entry.get("k_head", k_r))
        k_headhead = float(entry.get("k_headhead", k_rr))
    except (KeyError, TypeError, ValueError) as error:
        raise FitError(f"not a resistor fit entry: {error}") from None
    if not length_um > 0:
        raise FitError(f"a segment length must be positive, not {length_um!r}")
    x = temp_c - REFERENCE_TEMPERATURE
    body = r_len * length_um * (1 + k_r * x + k_rr * x * x)
    heads = 2 * r_head * (1 + k_head * x + k_headhead * x * x)
    return body + heads


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

REPORT_TEMPERATURE = 27
MOVES = ("hh", "ll", "hl", "lh")


def report(fits):
    """Plain-text table of every candidate under each library, R and moves at 27 C."""
    unknown = set(fits) - set(LIBRARIES)
    if unknown:
        raise FitError(f"unknown library {sorted(unknown)[0]!r} in the fits")
    columns = ["model", "W um", "L um", "library", "R27 kOhm", "k_r 1/K", "k_rr 1/K2", "k_head 1/K",
               *(f"{key} %" for key in MOVES), f"leak {LEAK_REFERENCE} C pA/um", "E eV"]
    rows = []
    models = sorted({model for library in fits.values() for model in library})
    for model in models:
        widths = sorted({width for library in fits.values() for width in library.get(model, {})}, key=float)
        for width in widths:
            length = reference_length(model, width)
            for library in (name for name in LIBRARIES if name in fits):
                entries = fits[library].get(model, {}).get(width)
                if not entries:
                    continue
                if "typ" not in entries:
                    raise FitError(f"{library} {model} {width}: no typical entry to compare against")
                typical = resistance(entries["typ"], length, REPORT_TEMPERATURE)
                moves = [f"{100 * (resistance(entries[key], length, REPORT_TEMPERATURE) / typical - 1):+.1f}"
                         if key in entries else "" for key in MOVES]
                head = entries["typ"].get("k_head")
                rows.append([model.removeprefix("sky130_fd_pr__"), width, f"{length:g}", library,
                             f"{typical / 1e3:.4g}", f"{entries['typ']['k_r']:+.3e}",
                             f"{entries['typ']['k_rr']:+.2e}", "" if head is None else f"{head:+.2e}", *moves,
                             f"{entries['typ']['leak_len'] * 1e12:.2f}" if "leak_len" in entries["typ"] else "",
                             f"{entries['typ']['leak_ev']:.3f}" if "leak_ev" in entries["typ"] else ""])
    sizes = [max(len(row[k]) for row in [columns] + rows) for k in range(len(columns))]
    left = 4

    def line(cells):
        return "  ".join(cell.ljust(size) if k < left else cell.rjust(size)
                         for k, (cell, size) in enumerate(zip(cells, sizes))).rstrip()

    text = [f"Resistor candidates at {REPORT_TEMPERATURE} C, process {PROCESS}, {SEGMENT_VOLTS:g} V a segment, "
            f"typical file. k_r and k_rr are the body's law about 25 C, and k_head is given where the heads "
            f"carry a law of their own. Moves are against the typical file. The n-diffusions lose a junction "
            f"leak to their body, given per um of length at {LEAK_REFERENCE} C with its activation energy E.",
            "", line(columns), line(["-" * size for size in sizes])]
    text += [line(row) for row in rows]
    return "\n".join(text) + "\n"
