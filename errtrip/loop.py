# ----------------------------------------------------------------------------
# loop.py : loop-gain bench, relay cut at M3's gate
# ----------------------------------------------------------------------------

import json
import math
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import bench, figures, kit

CELL = "relay"
GATE = "LOOP_GATE"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"
COLUMNS = ("die", "x", "s", "y", "d", "out")
NODES = ("s", "y", "x", "d")
PREDICTION = "data/predict/relay.json"
LIBRARIES = {"signoff": "combined", "kit": "kit"}

# fine passes around a coarse edge
FINE_STEP_C   = 0.02
FINE_SPAN_C   = 1.0
FINE_STEP_V   = 0.002
FINE_MARGIN_V = 0.1

# slices of one temperature share the die node to this, in C
SAME_TEMP_C = 1e-6


class LoopError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Netlist surgery
# ----------------------------------------------------------------------------

@dataclass
class Element:
    name: str
    nodes: list
    model: str
    rest: list
    first: int
    last: int

    @property
    def kind(self):
        return self.name[0].lower()

    def is_capacitor(self):
        return self.kind == "c" or (self.kind == "x" and "__cap_" in self.model.lower())

    def is_mos(self):
        return self.kind == "m" or (self.kind == "x" and re.search(r"[np]fet", self.model.lower()) is not None)

    def joined(self):
        """Nets that this element joins at DC."""
        if self.is_capacitor():
            return []
        if self.is_mos():
            return [net for k, net in enumerate(self.nodes) if k != 1]
        return list(self.nodes)

    def line(self):
        return " ".join([self.name, *self.nodes, *([self.model] if self.model else []), *self.rest])


@dataclass
class Subcircuit:
    start: int
    last: int
    words: list
    end: int = None
    elements: list = field(default_factory=list)

    @property
    def ports(self):
        return [word for word in self.words[2:] if "=" not in word]


def _element(tokens, first, last):
    name, words = tokens[0], tokens[1:]
    kind = name[0].lower()
    if kind == "x":
        plain = [k for k, word in enumerate(words) if "=" not in word]
        count = plain[-1] if plain else 0
        return Element(name, words[:count], words[count] if plain else "", words[count + 1:], first, last)
    count = {"m": 4, "e": 4, "g": 4, "q": 3, "j": 3}.get(kind, 2)
    nodes = words[:count]
    rest = words[count:]
    model = rest[0] if kind in "mdqj" and rest else ""
    return Element(name, nodes, model, rest[1:] if model else rest, first, last)


def subcircuit(lines, cell=CELL):
    """The subcircuit named cell in a netlist's lines, with its elements."""
    statements, k = [], 0
    while k < len(lines):
        first, words = k, lines[k].split()
        k += 1
        while k < len(lines) and lines[k].lstrip().startswith("+"):
            words += lines[k].lstrip()[1:].split()
            k += 1
        statements.append((first, k - 1, words))
    found = None
    for first, last, words in statements:
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if found is None:
            if head == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
                found = Subcircuit(first, last, words)
            continue
        if head == ".ends":
            found.end = first
            return found
        if head.startswith("."):
            raise LoopError(f"{cell}: a {words[0]} line inside the subcircuit is not read here")
        comment = next((k for k, word in enumerate(words) if word.startswith(("$", ";"))), len(words))
        found.elements.append(_element(words[:comment], first, last))
    raise LoopError(f"no subcircuit {cell} in the netlist" if found is None else f"{cell}: no .ends")


def _describe(element):
    return f"{element.name} ({' '.join(element.nodes)})"


def cut(text, cell=CELL, gate=GATE):
    """A copy of the netlist with M3's gate on a new port; the copy and M3's fingers."""
    lines = text.splitlines()
    circuit = subcircuit(lines, cell)
    if gate.lower() in (port.lower() for port in circuit.ports):
        raise LoopError(f"{cell} already has a port {gate}")
    fingers, strays = [], []
    for element in circuit.elements:
        if not element.is_mos() or not element.model.lower().endswith(PFET) or len(element.nodes) != 4:
            continue
        drain, control, source, body = (net.lower() for net in element.nodes)
        if control != "x":
            continue
        if {drain, source} == {"y", "vdd"} and body == "vdd":
            fingers.append(element)
        elif "y" in (drain, source, body):
            strays.append(element)
    if strays:
        raise LoopError(f"{cell}: {', '.join(map(_describe, strays))} gated by X joins Y otherwise than M3 (Y to VDD, bulk VDD)")
    if not fingers:
        raise LoopError(f"{cell}: no {PFET} with its gate on X between Y and VDD (M3)")

    copy = rewired(lines, circuit, fingers, gate)
    check_cut(copy, cell, gate)
    return copy, [finger.name for finger in fingers]


def rewired(lines, circuit, fingers, gate, extra=()):
    """The netlist with every finger's gate on the new port gate, and the ports in extra added after it."""
    edited = {element.first: element for element in fingers}
    skipped = {k for element in fingers for k in range(element.first + 1, element.last + 1)}
    skipped |= set(range(circuit.start + 1, circuit.last + 1))
    copy = []
    for k, line in enumerate(lines):
        if k == circuit.start:
            count = 2 + len(circuit.ports)
            copy.append(" ".join(circuit.words[:count] + [gate, *extra] + circuit.words[count:]))
        elif k in edited:
            finger = edited[k]
            finger.nodes[1] = gate
            copy.append(finger.line())
        elif k not in skipped:
            copy.append(line)
    return "\n".join(copy) + "\n"


def dc_path(text, cell, net, gate):
    """The elements on the new gate where a cut copy still joins net to it other than through
    capacitors, or None where it does not."""
    circuit = subcircuit(text.splitlines(), cell)
    parent = {}

    def root(name):
        parent.setdefault(name, name)
        while parent[name] != name:
            parent[name] = parent[parent[name]]
            name = parent[name]
        return name

    for element in circuit.elements:
        nets = [name.lower() for name in element.joined()]
        for name in nets[1:]:
            parent[root(name)] = root(nets[0])
    if root(net.lower()) != root(gate.lower()):
        return None
    return [_describe(element) for element in circuit.elements
            if gate.lower() in (name.lower() for name in element.joined())]


def check_cut(text, cell=CELL, gate=GATE):
    """Refuse a cut copy in which X still reaches the new gate other than through capacitors."""
    touching = dc_path(text, cell, "x", gate)
    if touching is not None:
        raise LoopError(f"{cell}: the cut copy still has a DC path from X to {gate} (through {', '.join(touching) or 'another element'})")


# ----------------------------------------------------------------------------
# Sweep data
# ----------------------------------------------------------------------------

@dataclass
class Slice:
    temp: float
    vg: np.ndarray
    nodes: dict

    @property
    def f(self):
        return self.nodes["x"] - self.vg


def read(path):
    """Slices of one temperature each, from the wrdata file of a nested sweep."""
    path = Path(path)
    rows = figures.rows(path, len(COLUMNS), scale="gate voltage", error=LoopError)
    if not rows:
        raise LoopError(f"{path}: no points")

    groups = [[rows[0]]]
    for row in rows[1:]:
        if abs(row[1] - groups[-1][0][1]) <= SAME_TEMP_C:
            groups[-1].append(row)
        else:
            groups.append([row])
    slices = []
    for group in groups:
        table = np.array(group)
        vg = table[:, 0]
        if len(vg) < 5:
            raise LoopError(f"{path}: only {len(vg)} points at {table[0, 1]:g} C")
        if np.any(np.diff(vg) <= 0):
            raise LoopError(f"{path}: the gate voltage does not rise through the slice at {table[0, 1]:g} C")
        nodes = {name: table[:, 2 * k + 1] for k, name in enumerate(COLUMNS) if name != "die"}
        slices.append(Slice(float(table[0, 1]), vg, nodes))
    temps = [item.temp for item in slices]
    if len(slices) < 2:
        raise LoopError(f"{path}: a single temperature")
    if any(b <= a for a, b in zip(temps, temps[1:])):
        raise LoopError(f"{path}: the temperatures do not rise from slice to slice")
    return slices


# ----------------------------------------------------------------------------
# Roots and extremes of f = V_X - V_g
# ----------------------------------------------------------------------------

@dataclass
class Extreme:
    vg: float
    value: float
    curvature: float


def _quadratic(vg, values, centre):
    """Coefficients, about centre, of the parabola through the three grid points nearest to it."""
    k = int(np.clip(np.argmin(np.abs(vg - centre)), 1, len(vg) - 2))
    return np.polyfit(vg[k - 1:k + 2] - centre, values[k - 1:k + 2], 2)


def vertex(vg, f, k):
    """The extreme of the parabola through grid points k-1, k and k+1."""
    a, b, c = np.polyfit(vg[k - 1:k + 2] - vg[k], f[k - 1:k + 2], 2)
    if a == 0:
        return Extreme(float(vg[k]), float(f[k]), 0.0)
    return Extreme(float(vg[k] - b / (2 * a)), float(c - b * b / (4 * a)), float(a))


def peaks(f):
    return [k for k in range(1, len(f) - 1) if f[k - 1] < f[k] >= f[k + 1]]


def troughs(f):
    return [k for k in range(1, len(f) - 1) if f[k - 1] > f[k] <= f[k + 1]]


def falling(f):
    """Grid intervals where f falls through zero."""
    return [k for k in range(len(f) - 1) if f[k] > 0 >= f[k + 1]]


def _crossing(vg, f, k):
    """The root of f between grid points k and k+1, from the local parabola."""
    linear = vg[k] + (vg[k + 1] - vg[k]) * f[k] / (f[k] - f[k + 1]) if f[k] != f[k + 1] else vg[k]
    a, b, c = _quadratic(vg, f, linear)
    found = np.roots([a, b, c]) if a != 0 else np.roots([b, c])
    inside = [linear + r.real for r in found if abs(r.imag) < 1e-12 and vg[k] <= linear + r.real <= vg[k + 1]]
    return float(min(inside, key=lambda v: abs(v - linear))) if inside else float(linear)


def stable_roots(vg, f):
    """Gate voltages, rising, where f falls through zero: the closed loop's stable points.
    A maximum whose parabola reaches zero between grid points that all lie below it adds
    the upper root of its pair, and such a minimum the lower root of its own."""
    roots = [_crossing(vg, f, k) for k in falling(f)]
    for k in peaks(f):
        top = vertex(vg, f, k)
        if f[k] <= 0 <= top.value and top.curvature < 0:
            roots.append(top.vg + math.sqrt(top.value / -top.curvature))
    for k in troughs(f):
        bottom = vertex(vg, f, k)
        if f[k] > 0 >= bottom.value and bottom.curvature > 0:
            roots.append(bottom.vg - math.sqrt(-bottom.value / bottom.curvature))
    return sorted(roots)


def gain(vg, x, at):
    """dV_X/dV_g of the open loop at one gate voltage."""
    return float(_quadratic(vg, x, at)[1])


# ----------------------------------------------------------------------------
# Bistable band over temperature
# ----------------------------------------------------------------------------

@dataclass
class Shape:
    temp: float
    roots: list
    peak: Extreme = None
    trough: Extreme = None

    @property
    def bistable(self):
        return len(self.roots) >= 2


def shape(item):
    """Stable roots of a slice, the cool-side maximum (the highest in V_g below the cool root)
    and the tripped-side minimum (the lowest in V_g above the tripped root)."""
    vg, f = item.vg, item.f
    roots = stable_roots(vg, f)
    if not roots:
        raise LoopError(f"no stable point at {item.temp:g} C inside {vg[0]:g} V to {vg[-1]:g} V")
    below = [k for k in peaks(f) if vg[k] < roots[-1]]
    above = [k for k in troughs(f) if vg[k] > roots[0]]
    return Shape(item.temp, roots, vertex(vg, f, below[-1]) if below else None,
                 vertex(vg, f, above[0]) if above else None)


def band(found):
    """First and last index of the slices with both stable roots, or None.
    Two such runs mean that the cool root vanishes more than once."""
    inside = [k for k, item in enumerate(found) if item.bistable]
    if not inside:
        return None
    gaps = [found[k].temp for k, j in zip(inside, inside[1:]) if j != k + 1]
    if gaps:
        raise LoopError(f"the bistable band breaks off more than once (after {', '.join(f'{t:g} C' for t in gaps[:4])})")
    return inside[0], inside[-1]


def _nearer(single, pair):
    """'cool' when the single root lies nearer the upper root of the pair, else 'tripped'."""
    return "cool" if abs(single - pair[-1]) < abs(single - pair[0]) else "tripped"


def fold_index(found):
    """The last slice with a cool root, when the cool root vanishes inside the sweep."""
    edges = band(found)
    if edges is None or edges[1] == len(found) - 1:
        return None
    k = edges[1]
    if _nearer(found[k + 1].roots[0], found[k].roots) != "tripped":
        raise LoopError(f"the tripped root vanishes as the die heats, at {found[k].temp:g} C")
    return k


def release_index(found):
    """The first slice with a tripped root, when it appears inside the sweep."""
    edges = band(found)
    if edges is None or edges[0] == 0:
        return None
    k = edges[0]
    if _nearer(found[k - 1].roots[-1], found[k].roots) != "cool":
        raise LoopError(f"the cool root appears as the die heats, at {found[k].temp:g} C")
    return k


def at_fold(item, found):
    """Gains and node voltages at the cool root and at the middle point of a slice with both roots."""
    if not found.bistable:
        raise LoopError(f"at {item.temp:g} C the loop has a single stable point")
    vg, x = item.vg, item.nodes["x"]
    tripped, cool = found.roots[0], found.roots[-1]
    middle = (cool + tripped) / 2
    figures = {"gain_fold": gain(vg, x, cool), "gain_middle": gain(vg, x, middle), "vg_middle": middle}
    figures.update({f"{name}_middle": float(np.interp(middle, vg, item.nodes[name])) for name in NODES})
    figures["vg_cool"] = cool
    figures.update({f"{name}_cool": float(np.interp(cool, vg, item.nodes[name])) for name in NODES})
    figures["vg_tripped"] = tripped
    return figures


def window(found, k):
    """Gate range of a fine pass, from the stable roots of coarse slice k and its neighbours."""
    places = [root for item in found[max(0, k - 1):k + 2] for root in item.roots]
    start = math.floor((min(places) - FINE_MARGIN_V) / FINE_STEP_V) * FINE_STEP_V
    stop = math.ceil((max(places) + FINE_MARGIN_V) / FINE_STEP_V) * FINE_STEP_V
    return start, stop


# ----------------------------------------------------------------------------
# Prediction
# ----------------------------------------------------------------------------

def predicted(path, library, process, res, cap, vdd):
    """The point of the prediction file that matches, as a dict."""
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except FileNotFoundError:
        raise LoopError(f"{path}: no prediction file") from None
    except json.JSONDecodeError as error:
        raise LoopError(f"{path}: not JSON ({error})") from None
    points = data.get("points") if isinstance(data, dict) else None
    if not isinstance(points, list):
        raise LoopError(f"{path}: no list of points")
    wanted = {"models": library, "process": process, "res": res, "cap": cap}
    found = [point for point in points if isinstance(point, dict)
             and all(point.get(key) == value for key, value in wanted.items())
             and isinstance(point.get("vdd"), (int, float)) and abs(point["vdd"] - vdd) < 1e-6]
    where = f"models {library}, {process}, res {res}, cap {cap}, {vdd:g} V"
    if not found:
        raise LoopError(f"{path}: no point for {where}")
    if len(found) > 1:
        raise LoopError(f"{path}: {len(found)} points for {where}")
    return found[0]


def fold_error(figures, point):
    fold = point.get("fold_c")
    if "fold_c" in figures and isinstance(fold, (int, float)):
        return abs(figures["fold_c"] - fold)
    return None


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

SWEEP = re.compile(r"(?m)^\.param\s+vg_from=.*$")


def sweep_line(vg_from, vg_to, vg_step, temp_from, temp_to, temp_step):
    return (f".param vg_from={vg_from:.6g} vg_to={vg_to:.6g} vg_step={vg_step:.6g} "
            f"temp_from={temp_from:.6g} temp_to={temp_to:.6g} temp_step={temp_step:.6g}")


def compute(header, netlist_path, deck_path, folder):
    """Run the coarse pass and the fine ones; the bench's figures, as a dict."""
    folder = Path(folder)
    body = bench.body(deck_path)
    if len(SWEEP.findall(body)) != 1:
        raise LoopError(f"{deck_path}: needs exactly one '.param vg_from=...' sweep line")

    def run(name, line=None):
        text = f"* loop, {name} pass\n{header}.include \"{netlist_path}\"\n{SWEEP.sub(line, body) if line else body}\n.end\n"
        bench.simulate(text, folder / name, "loop")
        return read(folder / name / "loop.txt")

    coarse = run("coarse")
    found = [shape(item) for item in coarse]
    figures = {}
    fold, release = fold_index(found), release_index(found)

    # fine passes, a coarse step either side
    def fine(name, k):
        start, stop = window(found, k)
        start, stop = max(start, coarse[k].vg[0]), min(stop, coarse[k].vg[-1])
        low = max(coarse[0].temp, coarse[k].temp - FINE_SPAN_C)
        high = min(coarse[-1].temp, coarse[k].temp + FINE_SPAN_C)
        slices = run(name, sweep_line(start, stop, FINE_STEP_V, low, high, FINE_STEP_C))
        return slices, [shape(item) for item in slices]

    if fold is not None:
        slices, fine_found = fine("fold", fold)
        k = fold_index(fine_found)
        if k is None:
            raise LoopError(f"the fine pass around {coarse[fold].temp:g} C finds no fold")
        figures["fold_c"] = slices[k].temp
        figures.update(at_fold(slices[k], fine_found[k]))
    if release is not None:
        slices, fine_found = fine("release", release)
        k = release_index(fine_found)
        if k is None:
            raise LoopError(f"the fine pass around {coarse[release].temp:g} C finds no release")
        figures["release_c"] = slices[k].temp
    return figures


def loop(models, environment=None, deck_path="benches/loop.sp"):
    """Bench loop at the point that signoff gives, under its models or the kit's ngspice library."""
    environment = os.environ if environment is None else environment
    if models not in LIBRARIES:
        raise LoopError(f"unknown model set {models!r}; use signoff or kit")
    point = bench.signoff_point(models, environment, LoopError)
    folder, header, netlist_path = point["folder"], point["header"], point["netlist"]
    process, vdd, res, cap = point["process"], point["vdd"], point["res"], point["cap"]

    # read the prediction first, so that a missing point costs no simulation
    point = predicted(environment.get("ERRTRIP_PREDICTION", PREDICTION), LIBRARIES[models], process, res, cap, vdd)

    folder.mkdir(parents=True, exist_ok=True)
    copy, _ = cut(netlist_path.read_text())
    cut_path = folder / "cut.spice"
    cut_path.write_text(copy)

    # same ngspice settings as bench trip, without the hs mode
    bench.kit_behaviour(folder / "spiceinit", hs=False)
    figures = compute(header, cut_path.resolve(), Path(deck_path).resolve(), folder)
    error = fold_error(figures, point)
    if error is not None:
        figures["fold_error_c"] = error
    return figures


def report(figures):
    return "".join(f"{name} = {value:.6g}\n" for name, value in figures.items())


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        sys.stdout.write(report(loop(argv[0] if argv else "kit")))
    except (LoopError, bench.BenchError, kit.KitError, OSError) as error:
        sys.stderr.write(f"error: bench loop: {error}\n")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
