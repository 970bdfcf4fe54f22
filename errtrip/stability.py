# ----------------------------------------------------------------------------
# stability.py : stability bench, relay loop broken at M2's gate
# ----------------------------------------------------------------------------

import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import bench, figures, kit, loop

CELL  = "relay"
GATE  = "M2_GATE"
NFET  = "sky130_fd_pr__nfet_g5v0d10v5"
DECK  = "benches/stability.sp"
SWEEP = "benches/stability_sweep.sp"

# cool-branch nodes, in the order the sweep writes them, and their probes
NODES  = ("s", "x", "y", "d", "g", "out")
PROBES = {"s": "v(xdut.s)", "x": "v(xdut.x)", "y": "v(y)", "d": "v(xdut.d)", "g": "v(xdut.g)", "out": "v(out)"}

# evaluation points, in C
ROOM_C       = 27.0
BELOW_TRIP_C = 5.0
TOP_RATED_C  = figures.RATED[1]

# how far the operating point's S, X and Y may lie from the sweep's, in V
SAME_BRANCH_V = 0.02

# A return ratio whose phase at the lowest frequency lies further from 0 is
# taken as positive feedback at DC, where a margin means nothing. The bound
# leaves room for one pole below the lowest frequency.
DC_PHASE_DEG = 90.0

# values that the evaluation deck prints
MEASURES = ("op_s", "op_x", "op_y", "s_start", "s_max", "s_min", "out_max", "load_min")


class StabilityError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Netlist surgery
# ----------------------------------------------------------------------------

def _describe(element):
    return f"{element.name} ({' '.join(element.nodes)})"


def cut(text, cell=CELL, gate=GATE):
    """A copy of the netlist with M2's gate on a new port and Y as a port; the copy and M2's fingers."""
    lines = text.splitlines()
    try:
        circuit = loop.subcircuit(lines, cell)
    except loop.LoopError as error:
        raise StabilityError(str(error)) from None
    ports = [port.lower() for port in circuit.ports]
    for taken in (gate, "y"):
        if taken.lower() in ports:
            raise StabilityError(f"{cell} already has a port {taken}")

    fingers, strays = [], []
    for element in circuit.elements:
        if not element.is_mos() or len(element.nodes) != 4:
            continue
        drain, control, source, body = (net.lower() for net in element.nodes)
        if control != "y":
            continue
        if element.model.lower().endswith(NFET) and {drain, source} == {"x", "s"} and body == "vss":
            fingers.append(element)
        elif {drain, source, body} & {"x", "s"}:
            strays.append(element)
    if strays:
        raise StabilityError(f"{cell}: {', '.join(map(_describe, strays))} gated by Y joins X or S otherwise than M2 (X to S, bulk VSS)")
    if not fingers:
        raise StabilityError(f"{cell}: no {NFET} with its gate on Y between X and S (M2)")

    # Y keeps the spelling of the netlist, so the port joins the inner net
    copy = loop.rewired(lines, circuit, fingers, gate, [fingers[0].nodes[1]])
    check_cut(copy, cell, gate)
    return copy, [finger.name for finger in fingers]


def check_cut(text, cell=CELL, gate=GATE):
    """Refuse a cut copy in which Y still reaches the new gate other than through capacitors."""
    try:
        touching = loop.dc_path(text, cell, "y", gate)
    except loop.LoopError as error:
        raise StabilityError(str(error)) from None
    if touching is not None:
        raise StabilityError(f"{cell}: the cut copy still has a DC path from Y to {gate} (through {', '.join(touching) or 'another element'})")


# ----------------------------------------------------------------------------
# Temperature sweep
# ----------------------------------------------------------------------------

@dataclass
class Point:
    label: str
    temp: float
    nodes: dict


def read_sweep(path):
    """Temperatures and node voltages of the sweep, as an array with one row a point."""
    rows = figures.rows(path, len(NODES), error=StabilityError)
    if len(rows) < 2:
        raise StabilityError(f"{Path(path)}: fewer than two points")
    table = np.array(rows)
    temps = table[:, 0]
    if np.any(np.diff(temps) <= 0):
        raise StabilityError(f"{Path(path)}: the temperature does not rise through the sweep")
    return temps, {name: table[:, 2 * k + 1] for k, name in enumerate(NODES)}


def points(temps, nodes):
    """Evaluation points on the cool branch, and the trip figures."""
    try:
        rise = figures.jump(list(temps), list(nodes["s"]), True)
    except figures.FigureError as error:
        raise StabilityError(str(error)) from None
    found = {"trip_found": 0 if rise is None else 1}
    if rise is None:
        top = TOP_RATED_C
    else:
        found["trip_c"] = (temps[rise] + temps[rise + 1]) / 2
        below = [t for t in temps[:rise + 1] if t <= found["trip_c"] - BELOW_TRIP_C + 1e-9]
        if not below:
            raise StabilityError(f"the sweep trips at {found['trip_c']:g} C, less than {BELOW_TRIP_C:g} C above its start")
        # never past the rated range, where a late trip under signoff's models would put it
        top = min(below[-1], TOP_RATED_C)
    found["top_c"] = top

    chosen = []
    for label, temp in (("cold", temps[0]), ("room", ROOM_C), ("top", top)):
        if temp > top or any(abs(temp - point.temp) < 1e-6 for point in chosen):
            continue
        at = np.flatnonzero(np.abs(temps - temp) < 1e-6)
        if len(at) != 1:
            raise StabilityError(f"the sweep has no point at {temp:g} C")
        chosen.append(Point(label, float(temp), {name: float(values[at[0]]) for name, values in nodes.items()}))
    return chosen, found


# ----------------------------------------------------------------------------
# Return ratio
# ----------------------------------------------------------------------------

@dataclass
class Crossing:
    freq: float
    margin: float


def read_table(path):
    """Frequency, |T| and unwrapped phase of T in degrees, from the wrdata file."""
    if not Path(path).is_file():
        raise StabilityError(f"{path}: no return-ratio table")
    rows = figures.rows(path, 2, scale="frequency", error=StabilityError)
    if len(rows) < 2:
        raise StabilityError(f"{Path(path)}: fewer than two frequencies")
    table = np.array(rows)
    freq, magnitude, phase = table[:, 0], table[:, 1], table[:, 3]
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise StabilityError(f"{Path(path)}: the frequency does not rise from above zero")
    if np.any(magnitude <= 0):
        raise StabilityError(f"{Path(path)}: |T| is not positive at every frequency")
    return freq, magnitude, phase


def crossings(freq, magnitude, phase):
    """Every unity crossing of |T|, with its phase margin, interpolated in log f."""
    if abs(phase[0]) > DC_PHASE_DEG:
        raise StabilityError(f"T has a phase of {phase[0]:.1f} deg at {freq[0]:g} Hz, so the loop is no negative feedback at DC")
    if magnitude[-1] >= 1:
        raise StabilityError(f"|T| is still {magnitude[-1]:.3g} at {freq[-1]:g} Hz, the end of the table")
    level = np.log(magnitude)
    found = []
    for k in range(len(freq) - 1):
        if (level[k] >= 0) == (level[k + 1] >= 0):
            continue
        share = level[k] / (level[k] - level[k + 1])
        at = math.exp(math.log(freq[k]) + share * math.log(freq[k + 1] / freq[k]))
        found.append(Crossing(at, 180.0 + phase[k] + share * (phase[k + 1] - phase[k])))
    if not found:
        raise StabilityError(f"|T| never crosses 1 ({magnitude[0]:.3g} at {freq[0]:g} Hz)")
    return found


def least(found):
    return min(found, key=lambda crossing: crossing.margin)


# ----------------------------------------------------------------------------
# Transient
# ----------------------------------------------------------------------------

VALUE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)", re.M)


def measures(log):
    """The deck's printed values, each exactly once."""
    found = {}
    for name, value in VALUE.findall(log):
        if name not in MEASURES:
            continue
        if name in found:
            raise StabilityError(f"{name} is printed twice")
        try:
            found[name] = float(value)
        except ValueError:
            raise StabilityError(f"{name} = {value} is no number") from None
        if not math.isfinite(found[name]):
            raise StabilityError(f"{name} is not finite")
    missing = [name for name in MEASURES if name not in found]
    if missing:
        raise StabilityError(f"no {', '.join(missing)} in the log")
    return found


def settling(values, vdd):
    """S peak to peak in mV, the highest OUT and the lowest load gate output over VDD, over the second half of the run."""
    if vdd <= 0:
        raise StabilityError(f"supply {vdd} V is not positive")

    # ngspice can carry on with a transient that is no solution
    for name in ("s_max", "s_min", "out_max", "load_min"):
        if not -figures.RAIL_MARGIN <= values[name] <= vdd + figures.RAIL_MARGIN:
            raise StabilityError(f"{name} is {values[name]:.4g} V, outside the rails, so the transient is no solution")
    return (values["s_max"] - values["s_min"]) * 1e3, values["out_max"] / vdd, values["load_min"] / vdd


def check_branch(point, values):
    """The operating points of the AC and transient runs must lie on the sweep's cool branch."""
    for name, node in (("op_s", "s"), ("op_x", "x"), ("op_y", "y"), ("s_start", "s")):
        if abs(values[name] - point.nodes[node]) > SAME_BRANCH_V:
            raise StabilityError(f"at {point.temp:g} C, {name} is {values[name]:.4g} V against {point.nodes[node]:.4g} V "
                                 "in the sweep, so the operating point left the cool branch")


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def without_temp(header):
    return "".join(line + "\n" for line in header.splitlines() if not line.lower().startswith(".temp"))


def nodeset(nodes):
    return ".nodeset " + " ".join(f"{PROBES[name]}={nodes[name]:.6g}" for name in NODES)


def evaluate(header, netlist_path, folder, point, vdd, deck_path=DECK):
    """One evaluation point: the figures of its return ratio and transient, as a dict."""
    folder = Path(folder) / point.label
    lines = f"{without_temp(header)}.temp {point.temp:g}\n{nodeset(point.nodes)}\n"
    text = bench.compose(lines, netlist_path, Path(deck_path).resolve(), title=f"stability at {point.temp:g} C")
    log = bench.simulate(text, folder, "stability")
    values = measures(log)
    check_branch(point, values)

    freq, magnitude, phase = read_table(folder / "stability_ac.txt")
    worst = least(crossings(freq, magnitude, phase))
    ripple, out, load = settling(values, vdd)
    return {"pm_deg": worst.margin, "unity_mhz": worst.freq / 1e6, "ratio_dc": float(magnitude[0]),
            "ripple_mv": ripple, "out_frac": out, "load_frac": load}


def compute(header, netlist_path, folder, vdd, deck_path=DECK, sweep_path=SWEEP):
    """Run the sweep and every evaluation point; the bench's figures, as a dict."""
    folder = Path(folder)
    text = bench.compose(header, netlist_path, Path(sweep_path).resolve(), title="stability sweep")
    bench.simulate(text, folder / "sweep", "sweep")
    chosen, found = points(*read_sweep(folder / "sweep" / "stability_sweep.txt"))

    each = {point.label: evaluate(header, netlist_path, folder, point, vdd, deck_path) for point in chosen}
    found.update(worst(each))
    return found


def worst(each):
    """The bench's figures over its evaluation points: the worst of each, and every point's own."""
    if not each:
        raise StabilityError("no evaluation point")
    least = min(each.values(), key=lambda item: item["pm_deg"])
    found = {
        "phase_margin_deg": least["pm_deg"],
        "unity_mhz":        least["unity_mhz"],
        "return_ratio_dc":  min(item["ratio_dc"] for item in each.values()),
        "s_ripple_mv":      max(item["ripple_mv"] for item in each.values()),
        "out_high_frac":    max(item["out_frac"] for item in each.values()),
        "load_low_frac":    min(item["load_frac"] for item in each.values()),
    }
    for label, item in each.items():
        found.update({f"{label}_{name}": value for name, value in item.items()})
    return found


def stability(models, environment=None, deck_path=DECK, sweep_path=SWEEP):
    """Bench stability at the point that signoff gives, under its models or the kit's ngspice library."""
    environment = os.environ if environment is None else environment
    if models not in ("signoff", "kit"):
        raise StabilityError(f"unknown model set {models!r}; use signoff or kit")
    point = bench.signoff_point(models, environment, StabilityError)
    folder = point["folder"]
    folder.mkdir(parents=True, exist_ok=True)
    copy, _ = cut(point["netlist"].read_text())
    cut_path = folder / "cut.spice"
    cut_path.write_text(copy)

    # same ngspice settings as bench trip, without the hs mode
    bench.kit_behaviour(folder / "spiceinit", hs=False)
    return compute(point["header"], cut_path.resolve(), folder, point["vdd"], deck_path, sweep_path)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        sys.stdout.write(loop.report(stability(argv[0] if argv else "kit")))
    except (StabilityError, bench.BenchError, kit.KitError, OSError) as error:
        sys.stderr.write(f"error: bench stability: {error}\n")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
