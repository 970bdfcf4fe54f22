# ----------------------------------------------------------------------------
# fit.py : transistor and resistor laws fitted from ngspice sweeps
# ----------------------------------------------------------------------------

import json
import math
import sys
import tempfile
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from . import kit, laws, pool

LIBRARIES = ("kit", "combined")
TYPES = {"nfet": "sky130_fd_pr__nfet_g5v0d10v5", "pfet": "sky130_fd_pr__pfet_g5v0d10v5"}

# sweep grid
TEMPS = (-40, -20, 0, 27, 50, 75, 100, 125, 150, 175, 200)
VG_STEP = 0.03
VD_STEP = 0.1
TOP = 3.6
BODY = (0.6, 1.2, 1.8)
BODY_VD = (1.0, 2.0, 3.0)

# Lengths and widths that a sizing may use, in um, each off the kit's bin edges
LENGTHS = {"nfet": (1.05, 2.1, 4.2, 8.4, 17.0, 20.0), "pfet": (1.05, 2.1, 3.0)}
WIDTHS = (0.5, 1.05, 2.0, 5.5, 10.0, 27.5)

# points of the fit
FIT_VG_EVERY = 2
FIT_VD = (0.1, 0.2, 0.3, 0.5, 0.8, 1.2, 1.8, 2.6, 3.4)

# Gate voltages of the analog law and of the switch law (devices gated by VDD), in V
WINDOW = 2.1
SWITCH = 2.4

# Currents below this many amps a square carry relative weight no more
FLOOR = 1e-9


class FitError(ValueError):
    pass


def key(value):
    return f"{value:g}"


def devices(kind, lengths=None, widths=None):
    chosen = [(l, w) for l in LENGTHS[kind] for w in WIDTHS
              if (lengths is None or l in lengths) and (widths is None or w in widths)]
    if not chosen:
        raise FitError(f"no {kind} of the fit grid has length {lengths} and width {widths}")
    return chosen


# ----------------------------------------------------------------------------
# Transistor sweeps
# ----------------------------------------------------------------------------

def transistor_deck(library, process, kind, lengths=None, widths=None, root=None):
    if kind not in TYPES:
        raise FitError(f"unknown device {kind!r}; the fit knows {', '.join(TYPES)}")
    models = kit.models(library, process, root=root)
    sign = 1 if kind == "nfet" else -1

    # A tight reltol keeps each device's currents the same whichever devices share the deck.
    lines = [f"* {kind} sweeps under the {library} library at {process}", *models, ".temp 27", ".option reltol=1e-6",
             "VG G 0 0", "VD D 0 0", "VB B 0 0"]
    names = []
    for number, (length, width) in enumerate(devices(kind, lengths, widths)):
        lines.append(f"VA{number} D D{number} 0")
        lines.append(f"XM{number} D{number} G 0 B {TYPES[kind]} w={width:g} l={length:g}")
        names.append(f"i(va{number})")
    grid = f"dc vg 0 {sign * TOP:g} {sign * VG_STEP:g} vd 0 {sign * TOP:g} {sign * VD_STEP:g}"
    body = f"dc vg 0 {sign * TOP:g} {sign * VG_STEP:g} vd {BODY_VD[0]:g} {BODY_VD[-1]:g} {BODY_VD[1] - BODY_VD[0]:g}"
    control = [".control", "set wr_singlescale", "set wr_vecnames", f"foreach t {' '.join(map(str, TEMPS))}",
               "  option temp=$t", "  alter vb dc=0", f"  {grid}", f"  wrdata sweep_t{{$t}}_b0.txt {' '.join(names)}"]
    if kind == "nfet":
        control += [f"  foreach b {' '.join(map(str, BODY))}", "    alter vb dc=-$b", f"    {body}",
                    f"    wrdata sweep_t{{$t}}_b{{$b}}.txt {' '.join(names)}", "  end"]
    control += ["end", ".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def transistor_jobs(library, processes=kit.PROCESSES, kinds=TYPES, lengths=None, widths=None, root=None):
    if library not in LIBRARIES:
        raise FitError(f"unknown model set {library!r}; use {' or '.join(LIBRARIES)}")
    return [(f"{library}_{process}_{kind}", transistor_deck(library, process, kind, lengths, widths, root))
            for process in processes for kind in kinds]


def _table(path, columns):
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise FitError(f"{path}: no sweep data") from None
    rows = text.splitlines()[1:]
    try:
        data = np.array([[float(word) for word in row.split()] for row in rows if row.strip()])
    except ValueError:
        raise FitError(f"{path}: a row is not numbers") from None
    if data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != columns + 1:
        raise FitError(f"{path}: expected {columns + 1} columns of numbers")
    if not np.all(np.isfinite(data)):
        raise FitError(f"{path}: a value is not finite")
    return data


def read_sweeps(folder, kind, count):
    """Points (vgs, vds, vsb, temp) and a current column a device, magnitudes."""
    sign = 1 if kind == "nfet" else -1
    vg_points = int(round(TOP / VG_STEP)) + 1
    blocks = []
    for temp in TEMPS:
        for vsb in (0.0, *BODY) if kind == "nfet" else (0.0,):
            name = f"sweep_t{temp}_b{key(vsb) if vsb else 0}.txt"
            data = _table(Path(folder) / name, count)
            drains = [k * VD_STEP for k in range(int(round(TOP / VD_STEP)) + 1)] if vsb == 0 else list(BODY_VD)
            if data.shape[0] != vg_points * len(drains):
                raise FitError(f"{folder}/{name}: {data.shape[0]} rows, not {vg_points * len(drains)}")
            vgs = sign * data[:, 0]
            vds = np.repeat(drains, vg_points)
            points = np.column_stack([vgs, vds, np.full_like(vgs, vsb), np.full_like(vgs, temp)])
            blocks.append((points, sign * data[:, 1:]))
    points = np.vstack([block[0] for block in blocks])
    currents = np.vstack([block[1] for block in blocks])
    return points, currents


# ----------------------------------------------------------------------------
# Least squares
# ----------------------------------------------------------------------------

START = {
    "nfet": dict(k=60e-6, vt0=0.8, n=1.3, m=0.1, a=1.3, lam=0.01, theta=0.1, k_mu=-4e-3, k_mumu=1e-5, k_vt=-1.5e-3, k_vtvt=0.0,
                 k_n=0.0, gamma=0.8, phi=0.8, gamma2=0.0, n_body=0.0, a_body=0.0),
    "pfet": dict(k=20e-6, vt0=0.9, n=1.3, m=0.1, a=1.3, lam=0.01, theta=0.1, k_mu=-4e-3, k_mumu=1e-5, k_vt=-1.5e-3, k_vtvt=0.0,
                 k_n=0.0, gamma=0.0, phi=0.8, gamma2=0.0, n_body=0.0, a_body=0.0),
}

# scale and bounds of each coefficient in the solver
SCALE = dict(k=1e-5, vt0=0.1, n=0.1, m=0.1, a=0.1, lam=0.01, theta=0.05, k_mu=1e-3, k_mumu=1e-6, k_vt=1e-4,
             k_vtvt=1e-6, k_n=1e-4, gamma=0.1, phi=0.1, gamma2=0.01, n_body=0.01, a_body=0.01)
BOUNDS = dict(k=(1e-7, 1e-3), vt0=(0.2, 2.0), n=(0.5, 4.0), m=(0.0, 20.0), a=(0.8, 3.0), lam=(-0.05, 0.5),
              theta=(-0.2, 3.0), k_mu=(-0.02, 0.02), k_mumu=(-1e-4, 1e-4), k_vt=(-0.01, 0.01), k_vtvt=(-1e-5, 1e-5),
              k_n=(-0.01, 0.01), gamma=(0.0, 2.0), phi=(0.2, 2.0), gamma2=(-0.5, 0.5),
              n_body=(-0.3, 0.3), a_body=(-0.3, 0.3))
CORE = ("k", "vt0", "n", "m", "a", "lam", "theta", "k_mu", "k_mumu", "k_vt", "k_vtvt", "k_n")
BODY_TERMS = ("gamma", "phi", "gamma2", "n_body", "a_body")


def fit_points(points, kind, switch=False):
    """The subset of sweep points that the fit weighs."""
    vgs, vds, vsb, temp = points.T
    on_grid = np.isclose(np.round(vgs / VG_STEP) % FIT_VG_EVERY, 0)
    drain = np.any([np.isclose(vds, value) for value in FIT_VD], axis=0) | (vsb > 0)
    if switch:
        return on_grid & drain & (vgs > SWITCH)
    return on_grid & drain & (vgs > 0.2) & (vgs < WINDOW)


def residuals(law, w, l, points, measured):
    vgs, vds, vsb, temp = points.T
    model = laws.current(law, w, l, vgs, vds, vsb, temp)
    return (model - measured) / (np.abs(measured) + FLOOR * w / l)


def least_squares(w, l, points, measured, law, names):
    """Trust-region least squares over some of the law's coefficients; the law and its rms relative error."""
    from scipy.optimize import least_squares as solve

    scale = np.array([SCALE[name] for name in names])
    low = np.array([BOUNDS[name][0] for name in names]) / scale
    high = np.array([BOUNDS[name][1] for name in names]) / scale

    def unpack(x):
        out = dict(law)
        out.update(zip(names, x * scale))
        return out

    start = np.clip(np.array([law[name] for name in names]) / scale, low, high)
    with np.errstate(all="ignore"):
        found = solve(lambda x: residuals(unpack(x), w, l, points, measured), start, bounds=(low, high),
                      method="trf", x_scale="jac", max_nfev=400)
    error = found.fun
    return unpack(found.x), math.sqrt(float(error @ error) / error.size)


def _fit_window(kind, width, length, points, measured, chosen):
    plain = chosen & (points[:, 2] == 0)
    law, rms = least_squares(width, length, points[plain], measured[plain], dict(START[kind]), CORE)
    law = {name: float(value) for name, value in law.items()}
    law["rms"] = rms
    if kind == "nfet":
        biased = chosen & (points[:, 2] > 0)
        law_body, rms_body = least_squares(width, length, points[biased], measured[biased], law, BODY_TERMS)
        law.update({name: float(law_body[name]) for name in BODY_TERMS})
        law["rms_body"] = rms_body
    law["slope_mv_dec"] = weak_slope(law, width, length)
    return law


def weak_slope(law, width, length, temp=27.0, below=0.15):
    """Weak-inversion slope of a law, in mV a decade, 0.15 V below threshold at 27 C."""
    gate = float(laws.threshold(law, temp)) - below
    low, high = (laws.current(law, width, length, gate + step, 2.0, 0.0, temp) for step in (-0.005, 0.005))
    return float(10.0 / np.log10(high / low))


def fit_device(job):
    """Core coefficients from the points at zero body bias, then the nfet body terms from the rest.

    A second law covers gates near the supply, where M6 and the start-up stack
    sit, because one law does not hold from weak inversion to 3.6 V of gate."""
    kind, width, length, points, measured = job
    law = _fit_window(kind, width, length, points, measured, fit_points(points, kind))
    law["switch"] = _fit_window(kind, width, length, points, measured, fit_points(points, kind, switch=True))
    return law


def fit_transistors(folders, library, processes=kit.PROCESSES, kinds=TYPES, lengths=None, widths=None, workers=None):
    """{kind: {process: {length: {width: law}}}} from the runs of transistor_jobs."""
    jobs, places = [], []
    for process in processes:
        for kind in kinds:
            folder = folders.get(f"{library}_{process}_{kind}")
            if folder is None:
                raise FitError(f"no run {library}_{process}_{kind}")
            chosen = devices(kind, lengths, widths)
            points, currents = read_sweeps(folder, kind, len(chosen))
            for column, (length, width) in enumerate(chosen):
                jobs.append((kind, width, length, points, currents[:, column]))
                places.append((kind, process, length, width))
    with ProcessPoolExecutor(pool.workers(workers)) as executor:
        found = list(executor.map(fit_device, jobs))
    out = {}
    for (kind, process, length, width), law in zip(places, found):
        out.setdefault(kind, {}).setdefault(process, {}).setdefault(key(length), {})[key(width)] = law
    return out


# ----------------------------------------------------------------------------
# Fit files
# ----------------------------------------------------------------------------

def conditions():
    return {
        "temperatures_c": list(TEMPS),
        "transistors": {"vgs_v": [0, TOP, VG_STEP], "vds_v": [0, TOP, VD_STEP], "nfet_vsb_v": list(BODY),
                        "nfet_vsb_vds_v": list(BODY_VD), "lengths_um": {kind: list(LENGTHS[kind]) for kind in LENGTHS},
                        "widths_um": list(WIDTHS), "fit_vds_v": list(FIT_VD), "floor_a_per_square": FLOOR,
                        "reference_c": laws.REFERENCE_C},
    }


def load(path):
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except FileNotFoundError:
        raise FitError(f"{path}: no such fit file") from None
    except json.JSONDecodeError as error:
        raise FitError(f"{path}: not JSON ({error})") from None
    if not isinstance(data, dict) or data.get("library") not in LIBRARIES:
        raise FitError(f"{path}: a fit names its library ({' or '.join(LIBRARIES)})")
    for section in ("transistors", "resistors"):
        if not isinstance(data.get(section), dict):
            raise FitError(f"{path}: no {section} section")
    for kind in TYPES:
        if kind not in data["transistors"]:
            raise FitError(f"{path}: no {kind} laws")
    return data


def device_law(fit, kind, process, length, width, switch=False):
    """The law of one device, interpolated in 1/W between fitted widths of its length."""
    try:
        by_length = fit["transistors"][kind][process]
    except KeyError:
        raise FitError(f"the fit holds no {kind} at {process}") from None
    if key(length) not in by_length:
        raise FitError(f"the fit holds no {kind} of length {length:g} um (it has {', '.join(sorted(by_length, key=float))})")
    by_width = {float(name): (law["switch"] if switch else law) for name, law in by_length[key(length)].items()}
    widths = sorted(by_width)
    if width in by_width:
        return by_width[width]
    if not widths[0] <= width <= widths[-1]:
        raise FitError(f"{kind} width {width:g} um lies outside the fitted {widths[0]:g} to {widths[-1]:g} um")
    upper = next(value for value in widths if value > width)
    lower = max(value for value in widths if value < width)
    share = (1 / width - 1 / upper) / (1 / lower - 1 / upper)
    return {name: share * by_width[lower][name] + (1 - share) * by_width[upper][name] for name in laws.PARAMETERS}


def write(data, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data, indent=1, sort_keys=True) + "\n")
    return path


def fit_resistors(folders, library, process):
    """Resistor laws of one process corner, whose diffusion cards move with it under the combined library."""
    from . import resistors

    prefix = f"{library}_res_{process}_"
    return resistors.fit(library, {name[len(prefix):]: place for name, place in folders.items() if name.startswith(prefix)})


def run(libraries=LIBRARIES, folder=None, out="data/fit", workers=None, report="doc/reports/fits.txt", root=None,
        kit_name="sky130"):
    from . import resistors

    if kit_name not in kit.KITS:
        raise kit.KitError(f"unknown kit {kit_name!r}; this tool knows {', '.join(kit.KITS)}")
    kit.library(root)
    kit.combined_library(root)
    for library in libraries:
        if library not in LIBRARIES:
            raise FitError(f"unknown model set {library!r}; use {' or '.join(LIBRARIES)}")
    folder = Path(folder or tempfile.mkdtemp(prefix="errtrip_fit."))
    jobs = []
    for library in libraries:
        jobs += transistor_jobs(library, root=root)
        for process in kit.PROCESSES:
            jobs += [(f"{library}_res_{process}_{name}", deck)
                     for name, deck in resistors.jobs(library, root=root, process=process)]
    sys.stderr.write(f"errtrip: {len(jobs)} ngspice runs in {folder}\n")
    folders = pool.run(jobs, folder, workers)
    written = {}
    for library in libraries:
        data = {
            "command": "errtrip fit",
            "library": library,
            "models": "libs.tech/ngspice" if library == "kit" else "libs.tech/combined, as signoff loads it",
            "conditions": conditions(),
            "transistors": fit_transistors(folders, library, workers=workers),
            "resistors": fit_resistors(folders, library, resistors.PROCESS),
            "resistors_process": {process: fit_resistors(folders, library, process)
                                  for process in kit.PROCESSES if process != resistors.PROCESS},
        }
        written[library] = data
        write(data, Path(out) / f"{library}.json")
    if report:
        from . import fitreport
        Path(report).write_text(fitreport.text(written))
    return written
