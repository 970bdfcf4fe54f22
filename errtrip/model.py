# ----------------------------------------------------------------------------
# model.py : relay DC points, loop gain, fold and release
# ----------------------------------------------------------------------------

import math
from dataclasses import dataclass, field

import numpy as np

from . import equations, fit, laws, resistors, sizing

KINDS = {"sky130_fd_pr__nfet_g5v0d10v5": "nfet", "sky130_fd_pr__pfet_g5v0d10v5": "pfet"}
PASSIVE_FILES = {("typ", "typ"): "typ", ("high", "high"): "hh", ("low", "low"): "ll",
                 ("high", "low"): "hl", ("low", "high"): "lh"}

# devices whose gate sits on VDD; the first slice's stack MS joins them
SWITCHES = ("M6",)

# sweep of the trip benches, in C
SWEEP = (-40.0, 200.0)
RESOLUTION = 0.01

# The edges are bracketed on a coarse scan of the sweep, and each round splits
# every bracket into SPLITS + 1 parts. The fine scan stands in where the coarse
# one finds the cool or the tripped state missing inside its range.
COARSE_STEP = 20.0
FINE_STEP   = 2.0
SPLITS      = 4

# a bracket narrower than STEER_WIDTH, in C, is also tried around its extrapolated edge, STEER_SHARE of the
# distance from the nearest inside point either side
STEER_WIDTH = 5.0
STEER_SHARE = 0.1

# grid of the voltage across R1, in V; every STRIDE-th point is solved first, and
# the grid in full with PAD points to spare where that coarse curve asks for it
S_STEP = 0.002
S_LOW = 0.3
STRIDE = 10
PAD = 2

# nodes whose bracket a nearby curve can narrow, and the margin added around it, in V
SEEDED = ("sense", "x", "y", "g")
SEED_MARGIN = 5e-3
SEED_SPREAD = 1.0

# the first bracket tried: a line in temperature through the two nearest curves, TIGHT_SHARE of their
# difference and TIGHT_MARGIN, in V, either side
TIGHT_SHARE = 0.5
TIGHT_MARGIN = 1e-4
TIGHT_GAP = 2

# margin around a value interpolated along the curve at one temperature, in V
SEED_NEAR = 1e-4

# a round's coarse point is left out where the error at both ends stays QUIET_FACTOR times its move and
# QUIET_MARGIN, in V, clear of zero
QUIET_FACTOR = 10.0
QUIET_MARGIN = 0.01

# how far past the room that R2's drop leaves X a point must lie to go unsolved, in V
TAIL_MARGIN = 0.01

# first step, count of steps and reach of the secant that finds G where MT is on, in V
SENSE_STEP = 1e-6
SENSE_STEPS = 6
SENSE_NEAR = 0.1

# node voltages are solved to this width of their bracket, in V, within a count of steps
TOLERANCE = 1e-9
STEPS = 60

# points across a grid step at the end of the feasible range
EDGE_POINTS = 33

# figures kept at a closed-loop point
POINT = ("s", "x", "y", "d", "g", "i1", "i2", "ir2", "sense", "ipu")


class ModelError(ValueError):
    pass


class SolverError(ModelError):
    """A node that the solver could not find: no sign change, a value that is not a number, or no convergence."""


def solve(function, low, high, params=(), tolerance=TOLERANCE, count=STEPS, outside="raise", guess=None):
    """Root of an increasing function between arrays low and high, elementwise, to within tolerance.

    Chandrupatla's method: inverse quadratic interpolation where the last three
    points allow it, bisection where they do not, and never a step closer to an
    end than the tolerance, so that every element's bracket closes. The
    function is called as function(v, *params) on the elements still open
    alone, each array of params cut to match, so closed elements cost nothing.
    An element with no sign change between its ends raises SolverError, or
    with outside="clamp" takes the end that a bisection would reach (low where
    the function is positive there, high where it is not positive at high).
    Every element must close within count evaluations. A guess, a narrower
    (low, high) pair with NaN where there is none, or a list of them from the
    narrowest, is tried first, and an element whose guesses hold no sign
    change starts from its full bracket."""
    low, high, *arrays = np.broadcast_arrays(low, high, *[value for value in params if np.ndim(value)])
    low, high = np.array(low, dtype=float), np.array(high, dtype=float)
    shape = low.shape
    flat = [np.ravel(value) for value in arrays]
    cut_at = {k for k, value in enumerate(params) if np.ndim(value)}
    full = list(params)
    for k, value in zip(sorted(cut_at), flat):
        full[k] = value

    def cut(index):
        return full if index is None else [value[index] if k in cut_at else value for k, value in enumerate(full)]

    def call(points, index=None, parts=None):
        value = np.asarray(function(points, *(cut(index) if parts is None else parts)), dtype=float)
        if value.shape != points.shape:
            raise SolverError(f"the function gave {value.size} values for {points.size} points; pass its arrays as params")
        if np.isnan(value).any():
            raise SolverError(f"the function gave NaN at {int(np.isnan(value).sum())} points")
        return value

    low, high = np.array(low.ravel()), np.array(high.ravel())
    start = np.zeros(low.size, dtype=bool)
    f_low, f_high = np.zeros(low.size), np.zeros(low.size)
    guesses = [] if guess is None else [guess] if not isinstance(guess, list) else guess
    for pair in guesses:
        first, last = (np.broadcast_to(np.ravel(value), low.shape) for value in pair)
        try_at = np.flatnonzero(~start & ~np.isnan(first) & ~np.isnan(last))
        if not try_at.size:
            continue
        first = np.fmax(first[try_at], low[try_at])
        last = np.fmin(last[try_at], high[try_at])
        parts = cut(try_at)
        f_first, f_last = call(first, parts=parts), call(last, parts=parts)
        hit = (f_first <= 0) & (f_last > 0) & (first < last)
        at = try_at[hit]
        low[at], high[at], f_low[at], f_high[at] = first[hit], last[hit], f_first[hit], f_last[hit]
        start[at] = True
    rest = np.flatnonzero(~start)
    if rest.size:
        parts = cut(rest)
        f_low[rest], f_high[rest] = call(low[rest], parts=parts), call(high[rest], parts=parts)
    below, above = f_low > 0, f_high <= 0
    if (below | above).any() and outside != "clamp":
        raise SolverError(f"no sign change between the bracket's ends at {int(np.count_nonzero(below | above))} "
                          f"of {low.size} points")
    result = np.where(above, high, low)
    live = np.flatnonzero(~(below | above | (f_low == 0)))
    half = 0.5 * tolerance
    eps = 2 * np.finfo(float).eps
    a, fa, b, fb = high[live], f_high[live], low[live], f_low[live]
    c, fc = a, fa
    step = np.full(live.size, 0.5)
    parts = cut(live)
    with np.errstate(divide="ignore", invalid="ignore", over="ignore"):
        for _ in range(count):
            if not live.size:
                break
            guess = a + step * (b - a)
            value = call(guess, parts=parts)

            # the new point replaces the end of its own sign
            same = (value > 0) == (fa > 0)
            c, fc = np.where(same, a, b), np.where(same, fa, fb)
            b, fb = np.where(same, b, a), np.where(same, fb, fa)
            a, fa = guess, value

            # an element closes once its bracket is within the tolerance
            limit = (eps * np.abs(a) + half) / np.abs(b - c)
            closed = (limit > 0.5) | (fa == 0)
            if closed.any():
                best = np.where(np.abs(fa) < np.abs(fb), a, b)
                result[live[closed]] = best[closed]
                keep = ~closed
                live, a, fa, b, fb, c, fc, limit = (value[keep] for value in (live, a, fa, b, fb, c, fc, limit))
                parts = [value[keep] if k in cut_at else value for k, value in enumerate(parts)]

            # inverse quadratic interpolation where the three points allow it
            ab, cb, fab, fcb = a - b, c - b, fa - fb, fc - fb
            xi, phi = ab / cb, fab / fcb
            smooth = (phi * phi < xi) & ((1 - phi) * (1 - phi) < 1 - xi)
            quadratic = -fa / fab * fc / -fcb + (c - a) / -ab * fa / (fc - fa) * fb / fcb
            step = np.minimum(np.maximum(np.where(smooth, quadratic, 0.5), limit), 1 - limit)
        else:
            if live.size:
                raise SolverError(f"no root within {tolerance:g} after {count} steps at {live.size} points")
    return result.reshape(shape)


def _boundary(below, low, high, resolution):
    """Temperature where below(t) turns from true at low to false at high."""
    while high - low > resolution:
        middle = 0.5 * (low + high)
        low, high = (middle, high) if below(middle) else (low, middle)
    return 0.5 * (low + high)


@dataclass
class _Bracket:
    """One edge's bracket on its lattice: the state exists at inside and not at outside (lattice indices)."""
    inside: int
    outside: int
    state: int
    ends: list
    origin: float
    step: float
    known: list
    scanned: list

    def temp(self, index):
        return self.origin + index * self.step

    def width(self):
        return abs(self.outside - self.inside)

    def tests(self):
        """Lattice indices to solve next: the bracket's splits, and around the extrapolated edge once it is narrow."""
        span = self.outside - self.inside
        picked = {self.inside + round(part * span / (SPLITS + 1)) for part in range(1, SPLITS + 1)}
        edge = self.estimate()
        if edge is not None and abs(span) * self.step <= STEER_WIDTH:
            near = self.known[-1][0]
            spread = max(1, round(STEER_SHARE * abs(edge - near) / self.step))
            cell = math.floor((edge - self.origin) / self.step)
            picked |= {cell - spread, cell, cell + 1, cell + 1 + spread}
        low, high = sorted((self.inside, self.outside))
        return sorted(index for index in picked if low < index < high)

    def estimate(self):
        """Where the state's (1 - gain)^2 reaches zero, on a line through its last two inside points; None without."""
        if len(self.known) < 2:
            return None
        (far, far_value), (near, near_value) = self.known[-2:]
        if not far_value > near_value > 0 or far == near:
            return None
        return near + near_value * (near - far) / (far_value - near_value)

    def update(self, results):
        """Take (index, state present, curve, state point) of this round's tests: the bracket closes on the first
        test without the state, counted from the inside, and the last one with it before that."""
        sense = 1 if self.outside > self.inside else -1
        ordered = sorted(results, key=lambda result: result[0] * sense)
        first = next((k for k, result in enumerate(ordered) if not result[1]), len(ordered))
        inside = ordered[:first]
        if inside:
            self.inside, self.ends[0] = inside[-1][0], inside[-1][2]
            self.known = (self.known + [(self.temp(index), (1 - point["gain"]) ** 2) for index, _, _, point in inside])[-2:]
        if first < len(ordered):
            self.outside, self.ends[1] = ordered[first][0], ordered[first][2]


def _cell(width, resolution):
    """The step at which halving width stops, as a bisection down to resolution does."""
    while width > resolution:
        width = 0.5 * width
    return width


def _scan(low, high):
    """Temperatures of a coarse scan from low to high, both ends included."""
    return np.unique(np.append(np.arange(low, high, COARSE_STEP), high))


def _ordered(flags):
    """True where flags hold from the start and then never again."""
    flags = np.asarray(flags, dtype=bool)
    return not (~flags[:-1] & flags[1:]).any()


def _windows(row, where, coarse, size, gate=None, edges=True):
    """Grid indices to solve in full around the coarse curve's sign changes, feasibility edges, turns and gate.

    A root needs two feasible neighbours, so sign changes and turns count only
    between feasible coarse points. Only neighbours on the coarse grid count,
    so a coarse curve with points left out asks nothing of the gaps."""
    error = row["x"][where] - row["g"][where]
    ok = row["feasible"][where]
    both = ok[:-1] & ok[1:]
    marks = (both & (np.sign(error[:-1]) != np.sign(error[1:]))) | ((ok[:-1] != ok[1:]) & edges)
    if gate is not None:
        gates = row["g"][where] - gate
        marks |= both & (np.sign(gates[:-1]) != np.sign(gates[1:]))
    step = np.diff(error)
    turns = np.flatnonzero((step[:-1] * step[1:] <= 0) & both[:-1] & both[1:])
    marks[turns] = True
    marks[turns + 1] = True
    marks &= (np.diff(coarse) <= STRIDE) if len(coarse) > 1 else np.zeros(0, dtype=bool)
    spans = [np.arange(max(coarse[k] - PAD, 0), min(coarse[k + 1] + PAD, size - 1) + 1) for k in np.flatnonzero(marks)]
    return np.unique(np.concatenate(spans)) if spans else np.zeros(0, dtype=int)


def _calm_end(near):
    """The grid position from which the end of the feasible range can be left alone, or None.

    Both curves must hold the loop's error on one side of zero, by
    QUIET_FACTOR times its move between them and QUIET_MARGIN, at every
    feasible point of theirs within two coarse steps of the nearer end."""
    ends = [curve["index"][curve["feasible"]].max() if curve["feasible"].any() else None for curve in near]
    if None in ends:
        return None
    start = min(ends) - 2 * STRIDE
    zones = [(curve["index"] >= start) & curve["feasible"] for curve in near]
    errors = [curve["x"][zone] - curve["g"][zone] for curve, zone in zip(near, zones)]
    if not all(len(error) for error in errors):
        return None
    signs = {float(np.sign(value)) for error in errors for value in error}
    low = min(float(np.min(np.abs(error))) for error in errors)
    move = abs(float(errors[0][-1] - errors[1][-1]))
    if len(signs) != 1 or low <= QUIET_FACTOR * move + QUIET_MARGIN:
        return None
    return start


def _below(positions, start):
    """Positions below start, all of them where start is None."""
    return positions if start is None else positions[positions < start]


def _quiet(coarse, near, end=None):
    """Coarse positions where two nearby curves keep the loop's error on one side of zero, both feasible or both not,
    by more than QUIET_FACTOR times its move between them and QUIET_MARGIN, with both coarse neighbours alike."""
    values = [_at(curve, coarse, 0) for curve in near]
    errors = [found["x"] - found["g"] for found in values]
    feasible = [_at_flag(curve, coarse) for curve in near]
    calm = (np.isfinite(errors[0]) & np.isfinite(errors[1]) & (np.sign(errors[0]) == np.sign(errors[1]))
            & (feasible[0] == feasible[1])
            & (np.minimum(np.abs(errors[0]), np.abs(errors[1])) > QUIET_FACTOR * np.abs(errors[0] - errors[1]) + QUIET_MARGIN))
    if end is None:
        for flags in feasible:
            edge = flags[:-1] != flags[1:]
            calm[:-1] &= ~edge
            calm[1:] &= ~edge
    else:
        calm |= coarse >= end
    busy = ~calm
    busy[:-1] |= ~calm[1:]
    busy[1:] |= ~calm[:-1]
    return ~busy


def _at_flag(curve, positions):
    """A curve's feasibility at grid positions, False where it has no point."""
    where = np.minimum(np.searchsorted(curve["index"], positions), len(curve["index"]) - 1)
    return (curve["index"][where] == np.asarray(positions)) & curve["feasible"][where]


def _neighbours(row, positions, side):
    """A curve that holds, at each position, the values of the row's nearest point below (side -1) or above (+1)."""
    where = np.searchsorted(row["index"], positions) + (side - 1) // 2
    where = np.clip(where, 0, len(row["index"]) - 1)
    found = {node: row[node][where] for node in SEEDED}
    found["index"] = np.asarray(positions, dtype=float)
    return found


def _seeds(positions, near, temp):
    """Two brackets to try for each seeded node at positions and temp, by node, NaN where none.

    The first is a line in temperature through the two nearest curves, where
    both hold the position or points at most TIGHT_GAP grid steps apart around
    it, TIGHT_SHARE of their difference and TIGHT_MARGIN wide either side. The second spans their values, or where one lacks the
    position, the values of the farther curves along the grid, widened by
    SEED_SPREAD times the span and SEED_MARGIN."""
    count = len(positions)
    if not near or not count:
        empty = np.full(count, np.nan)
        return {node: [(empty, empty), (empty, empty)] for node in SEEDED}
    close = np.array([_stacked(curve, positions, TIGHT_GAP) for curve in near[:2]])
    known = np.concatenate([close, [_stacked(curve, positions) for curve in near[2:]]]) if len(near) > 2 else close
    with np.errstate(invalid="ignore"):
        both = np.isfinite(close).all(axis=0) if len(close) == 2 else np.zeros((len(SEEDED), count), dtype=bool)
        low = np.where(both, np.fmin.reduce(close, axis=0), np.fmin.reduce(known, axis=0))
        high = np.where(both, np.fmax.reduce(close, axis=0), np.fmax.reduce(known, axis=0))
    spread = SEED_SPREAD * (high - low) + SEED_MARGIN
    wide = (low - spread, high + spread)
    ends = [curve.get("temp") for curve in near[:2]]
    if len(close) == 2 and None not in ends and ends[0] != ends[1]:
        share = (temp - ends[0]) / (ends[1] - ends[0])
        guess = close[0] + share * (close[1] - close[0])
        width = TIGHT_SHARE * np.abs(close[1] - close[0]) + TIGHT_MARGIN
        tight = (np.where(both, guess - width, np.nan), np.where(both, guess + width, np.nan))
    else:
        tight = (np.full((len(SEEDED), count), np.nan),) * 2
    return {node: [(tight[0][k], tight[1][k]), (wide[0][k], wide[1][k])] for k, node in enumerate(SEEDED)}


def _stacked(curve, positions, gap=None):
    """_at() as one array, a row a seeded node."""
    found = _at(curve, positions, gap)
    return np.array([found[node] for node in SEEDED])


def _at(curve, positions, gap=None):
    """A curve's values of the seeded nodes at grid positions, by node: its own where it has the point, else
    interpolated along the grid between its points on either side, where those lie at most gap grid steps
    apart (any gap without one), and NaN outside them."""
    index, positions = curve["index"], np.asarray(positions)
    if not len(index):
        return {node: np.full(len(positions), np.nan) for node in SEEDED}
    inside = (positions >= index[0]) & (positions <= index[-1])
    if gap is not None:
        above = np.clip(np.searchsorted(index, positions), 0, len(index) - 1)
        below = np.maximum(above - 1, 0)
        inside &= (index[above] == positions) | (index[above] - index[below] <= gap)
    return {node: np.where(inside, np.interp(positions, index, curve[node]), np.nan) for node in SEEDED}


def _holds(row, positions):
    """Where a curve's points lie at the given sorted grid positions, as a mask."""
    index = row["index"]
    where = np.minimum(np.searchsorted(positions, index), len(positions) - 1)
    return positions[where] == index


def _pick_rows(row, positions):
    """The points of a curve at the given sorted grid positions, which it must hold."""
    keep = _holds(row, positions)
    return {name: value[keep] if isinstance(value, np.ndarray) else value for name, value in row.items()}


def _split_points(row, where):
    """Fractional grid positions across each step between neighbours that leaves the feasible range."""
    ok, index = row["feasible"][where], row["index"][where]
    ends = np.flatnonzero(ok[:-1] & ~ok[1:] & (np.diff(index) == 1))
    if not len(ends):
        return np.zeros(0)
    return np.concatenate([index[k] + np.linspace(0.0, 1.0, EDGE_POINTS)[1:-1] for k in ends])


def _merge(row, more):
    """Two sets of points of one curve, in order of S."""
    if not len(more["s"]):
        return row
    order = np.argsort(np.concatenate([row["s"], more["s"]]), kind="stable")
    return {name: np.concatenate([value, more[name]])[order] if isinstance(value, np.ndarray) else value
            for name, value in row.items()}


def _runs(curve):
    """(start, stop) of every run of points that lie next to each other on the grid."""
    if "index" not in curve:
        return [(0, len(curve["s"]))]
    breaks = np.flatnonzero(np.diff(curve["index"]) > 1) + 1
    bounds = np.concatenate([[0], breaks, [len(curve["s"])]])
    return list(zip(bounds[:-1], bounds[1:]))


def _row(flat, start, stop):
    """One temperature's curve out of a flat array of several; a resistor's value is one number."""
    return {name: value[start:stop] if name not in ("r1", "r2", "temp") else float(value[start]) if stop > start else np.nan
            for name, value in flat.items()}


def current_from(vgs, vds, size, *terms):
    """Device.current() from Device.terms(), to the last bit."""
    return size * laws.evaluate(vgs, vds, *terms)


# length of Device.terms()
DEVICE_TERMS = 1 + laws.TERMS


@dataclass
class Device:
    law: dict
    w: float
    l: float
    copies: int = 1
    stack: int = 1
    scale: float = 1.0

    def current(self, vgs, vds, vsb, temp):
        return self.scale * self.copies * laws.current(self.law, self.w, self.l, vgs, vds, vsb, temp)

    def terms(self, vsb, temp):
        """The size and the law's terms at one body bias and temperature, for current_from()."""
        return (self.scale * self.copies, *laws.terms(self.law, self.w, self.l, vsb, temp))

    def conductances(self, vgs, vds, vsb, temp):
        gm, gds = laws.conductances(self.law, self.w, self.l, vgs, vds, vsb, temp)
        return self.scale * self.copies * gm, self.scale * self.copies * gds


@dataclass
class Resistor:
    entry: dict
    length: float
    segments: int
    scale: float = 1.0
    parallel: int = 1

    def value(self, temp):
        """Resistance of the whole array: strings of segments in series, the strings in parallel."""
        piece = resistors.resistance(self.entry, self.length / self.segments, temp)
        return self.scale * self.segments * piece / self.parallel

    def leak(self, temp):
        """Current lost to the body along the whole resistor, in A."""
        return self.parallel * self.segments * resistors.leak(self.entry, self.length / self.segments, temp)


def resistor_entry(data, model, size, passive, process="tt"):
    section = data["resistors"] if process == "tt" else data.get("resistors_process", {}).get(process)
    if section is None:
        raise ModelError(f"the fit holds no resistors at process {process}")
    table = section.get(model)
    if table is None:
        raise ModelError(f"the fit holds no {model}")
    if "w" in size:
        width = fit.key(size["w"])
    else:
        width = model.rsplit("_", 1)[-1].replace("p", ".")
    if width not in table and width.rstrip("0").rstrip(".") in table:
        width = width.rstrip("0").rstrip(".")
    if width not in table:
        raise ModelError(f"the fit holds no {model} of width {width} um")
    if passive not in table[width]:
        raise ModelError(f"the fit holds no {model} {width} um in passive file {passive}")
    return table[width][passive]


@dataclass
class Relay:
    """The relay at one process corner, passive file and supply, under one fit."""
    sizes: dict
    data: dict
    process: str = "tt"
    res: str = "typ"
    cap: str = "typ"
    vdd: float = 3.3
    startup: bool = True
    extra_x: float = 0.0
    scales: dict = field(default_factory=dict)
    devices: dict = field(init=False)

    def __post_init__(self):
        self._stack_temp, self._stack = None, None
        self.near = {}
        self.switched = sizing.switched(self.sizes)
        if (self.res, self.cap) not in PASSIVE_FILES:
            raise ModelError(f"no passive file res={self.res} cap={self.cap}")
        passive = PASSIVE_FILES[(self.res, self.cap)]
        self.devices = {}
        for name, model in sizing.DEVICES.items():
            if name not in self.sizes:
                continue
            size = self.sizes[name]
            on_supply = name in SWITCHES or (name == "MS" and not self.switched)
            try:
                law = fit.device_law(self.data, KINDS[model], self.process, size["l"], size["w"], on_supply)
            except fit.FitError as error:
                raise ModelError(f"{name}: {error}") from None
            self.devices[name] = Device(law, size["w"], size["l"], size["copies"], size["stack"],
                                        self.scales.get(name, 1.0))
        self.r1 = Resistor(resistor_entry(self.data, self.sizes["R1"]["model"], self.sizes["R1"], passive, self.process),
                           self.sizes["R1"]["l"], self.sizes["R1"]["segments"],
                           self.scales.get("R1", 1.0), self.sizes["R1"].get("parallel", 1))
        self.r2 = Resistor(resistor_entry(self.data, self.sizes["R2"]["model"], self.sizes["R2"], passive, self.process),
                           self.sizes["R2"]["l"], self.sizes["R2"]["segments"],
                           self.scales.get("R2", 1.0), self.sizes["R2"].get("parallel", 1))
        self.rs = None
        if self.switched:
            self.rs = Resistor(resistor_entry(self.data, self.sizes["RS"]["model"], self.sizes["RS"], passive, self.process),
                               self.sizes["RS"]["l"], self.sizes["RS"]["segments"],
                               self.scales.get("RS", 1.0), self.sizes["RS"].get("parallel", 1))

    # ------------------------------------------------------------------------
    # Branch currents at their nodes
    # ------------------------------------------------------------------------

    def sense_gate(self, s, temp, guess=None):
        """G where the pull-up RS meets the sense device MT, whose gate is on S."""
        s = np.asarray(s, dtype=float)
        if not (self.startup and self.switched):
            return np.zeros_like(s)
        vdd, pullup, terms = self.vdd, self.rs.value(temp), self.devices["MT"].terms(0.0, temp)
        # Work on a flat array of the common shape, so that a single S or temperature is one element.
        shape = np.broadcast_shapes(s.shape, np.shape(pullup), *(np.shape(term) for term in terms))
        s = np.array(np.broadcast_to(s, shape), dtype=float).reshape(-1)
        flat = (lambda value: np.broadcast_to(value, shape).reshape(-1) if np.ndim(value) else value)
        pullup, terms = flat(pullup), tuple(map(flat, terms))
        if guess is not None:
            guess = [tuple(map(flat, pair)) for pair in (guess if isinstance(guess, list) else [guess])]

        # Where MT is on, G sits millivolts above VSS on MT's channel conductance, where the
        # function is nearly straight, and secant steps from VSS find it within a few calls;
        # an element they leave open, or take far from VSS, is solved in its bracket.
        def excess(v):
            return current_from(s, v, *terms) - (vdd - v) / pullup

        with np.errstate(divide="ignore", invalid="ignore", over="ignore"):
            before, gate = np.zeros_like(s), np.full_like(s, SENSE_STEP)
            f_before, f_gate = np.full_like(s, -vdd) / pullup, excess(gate)
            found = np.zeros(s.shape, dtype=bool)
            for _ in range(SENSE_STEPS):
                after = gate - f_gate * (gate - before) / (f_gate - f_before)
                found = np.abs(after - gate) < 0.5 * TOLERANCE
                before, f_before, gate = gate, f_gate, after
                if found.all():
                    break
                f_gate = excess(gate)
        found &= np.isfinite(gate) & (gate > 0) & (gate < SENSE_NEAR)
        rest = np.flatnonzero(~found)
        if rest.size:
            cut = (lambda value: np.broadcast_to(value, s.shape)[rest] if np.ndim(value) else value)
            gate = np.array(np.broadcast_to(gate, s.shape))
            gate[rest] = solve(lambda v, s, pullup, *sense: current_from(s, v, *sense) - (vdd - v) / pullup,
                               np.zeros(rest.size), np.full(rest.size, vdd), (s[rest], cut(pullup), *map(cut, terms)),
                               outside="clamp", guess=None if guess is None else
                               [tuple(map(cut, pair)) for pair in guess])
        return gate.reshape(shape)

    def pullup_current(self, gate, temp):
        if not (self.startup and self.switched):
            return np.zeros_like(np.asarray(gate, dtype=float))
        return (self.vdd - np.asarray(gate, dtype=float)) / self.rs.value(temp)

    def startup_current(self, vx, temp, gate=None):
        """Current that the start-up draws from X, with any test current added.

        The switched start-up's MS has its gate on G. The first slice's stack
        has every gate on VDD."""
        vx = np.asarray(vx, dtype=float)
        switch = self.devices["MS"].terms(0.0, temp) if self.startup and self.switched else ()
        return self._draw(vx, gate, temp, *switch)

    def _draw(self, vx, gate, temp, *switch):
        """startup_current() from MS's terms, or from the stack's table."""
        extra = np.full_like(vx, self.extra_x)
        if not self.startup:
            return extra
        if self.switched:
            return extra + current_from(gate, vx, *switch)
        return extra + self._stack_current(vx, temp)

    def _stack_current(self, vx, temp):
        """The first slice's stack, tabled once a temperature; an array of temperatures is taken one by one."""
        if np.ndim(temp):
            vx, temp = np.broadcast_arrays(vx, temp)
            found = np.empty(vx.shape)
            for value in np.unique(temp):
                where = temp == value
                found[where] = self._stack_current(vx[where], float(value))
            return found
        if self._stack_temp != temp:
            device = self.devices["MS"]
            levels = np.logspace(-13, -4, 400)
            node = np.zeros_like(levels)
            for _ in range(device.stack):
                source = node
                node = solve(lambda v, source, levels, *terms: current_from(self.vdd - source, v - source, *terms) - levels,
                             source, source + self.vdd + 1.0, (source, levels, *device.terms(source, temp)),
                             outside="clamp")
            self._stack_temp, self._stack = temp, (node, levels)
        node, levels = self._stack
        return np.interp(vx, node, levels, left=0.0, right=levels[-1])

    def output(self, vx, temp):
        """OUT where M5 on X meets M6."""
        vx = np.asarray(vx, dtype=float)
        vdd, m5, m6 = self.vdd, self.devices["M5"].terms(0.0, temp), self.devices["M6"].terms(0.0, temp)
        count = DEVICE_TERMS
        vout = solve(lambda v, vx, *terms: current_from(vdd, v, *terms[count:]) - current_from(vdd - vx, vdd - v, *terms[:count]),
                     np.zeros_like(vx), np.full_like(vx, vdd), (vx, *m5, *m6), outside="clamp")
        return vout, current_from(vdd, vout, *m6)

    # ------------------------------------------------------------------------
    # Open loop, parametrised by the voltage across R1
    # ------------------------------------------------------------------------

    def open_loop(self, temp, s=None):
        """Node voltages along the loop cut at M3's gate, on the S grid or at given S."""
        if s is not None:
            return self._open_loop(temp, s)
        return self.curves([temp])[0]

    def curves(self, temps, gates=None, hints=None, quiet=False):
        """Open-loop curves at several temperatures, solved as one array, on the parts of the S grid that matter.

        Every tenth point of the grid is solved, and the grid in full, with two
        points to spare on either side, wherever that coarse curve changes
        sign, leaves the feasible range, turns (where a pair of close points
        could hide) or crosses a given gate voltage. Roots and their gains
        therefore come out as on the whole grid. The tripped point can sit
        within one grid step of the curve's end, where M2 or M3 runs out of
        drain voltage and g falls steeply, so the step that leaves the feasible
        range is split into finer ones. Hints, the positions of a curve at a
        nearby temperature, are solved with the coarse points in one pass, and
        only what they miss takes another; points that the rules do not ask
        for are dropped, so a hint never changes a curve. With quiet, a coarse
        point is left out where a pair of hint curves, the nearest two or the
        next two around them, keep the loop's error on one side of zero by far
        more than it moves between them (_quiet()), so that only the parts of
        the curve where a root can be are solved, and every point solved is
        kept, so that the next round finds its hints' points in place."""
        temps = [float(temp) for temp in temps]
        gates = [None] * len(temps) if gates is None else list(gates)
        hints = [list(near or ()) for near in hints] if hints is not None else [[] for _ in temps]
        grid, coarse = self._grid()
        # With quiet, an end of the feasible range where neither nearby curve has a root near it is left alone.
        calm = [_calm_end(near[:2]) if quiet and len(near) >= 2 else None for near in hints]
        bases = [coarse[~(_quiet(coarse, near[:2], end) | (len(near) >= 4 and _quiet(coarse, near[2:4], end)))]
                 if quiet and len(near) >= 2 else coarse for near, end in zip(hints, calm)]
        first = [np.union1d(base, _below(np.setdiff1d(np.concatenate([curve["index"] for curve in near[:2]]), coarse), end))
                 if near else base for base, near, end in zip(bases, hints, calm)]
        rows = self._solve_rows(temps, first, grid, hints)

        # the grid in full where the coarse curve asks for it
        wanted = [_windows(row, _holds(row, base), base.astype(int), len(grid), gate, end is None)
                  for row, base, gate, end in zip(rows, bases, gates, calm)]
        rows = self._add(temps, rows, [np.setdiff1d(indices, row["index"]) for indices, row in zip(wanted, rows)], grid)
        kept = [np.union1d(base, indices) for base, indices in zip(bases, wanted)]

        # the steps that leave the feasible range, split
        splits = [_split_points(row, _holds(row, keep)) if end is None else np.zeros(0)
                  for row, keep, end in zip(rows, kept, calm)]
        rows = self._add(temps, rows, [np.setdiff1d(points, row["index"]) for points, row in zip(splits, rows)], grid)
        if quiet:
            return rows
        return [_pick_rows(row, np.union1d(keep, points)) for row, keep, points in zip(rows, kept, splits)]

    def _grid(self):
        """The S grid, and the positions on it that are solved first."""
        grid = np.arange(S_LOW, self.vdd - 0.2, S_STEP)
        return grid, np.unique(np.append(np.arange(0, len(grid), STRIDE), len(grid) - 1)).astype(float)

    def _add(self, temps, rows, positions, grid):
        """rows with the points at positions solved and merged in; no run when there is nothing to add.

        Each new point lies between points of its own row, whose values seed its brackets."""
        if not any(len(where) for where in positions):
            return rows
        between = [[_neighbours(row, where, -1), _neighbours(row, where, 1)] for row, where in zip(rows, positions)]
        return [_merge(row, more) for row, more in zip(rows, self._solve_rows(temps, positions, grid, between))]

    def _solve_rows(self, temps, positions, grid, hints=None):
        """Open-loop points at grid positions (whole or fractional), one set a temperature, as one array.

        Hint curves at nearby temperatures give each node narrower brackets
        to try first (_seeds()); the first two curves of a hint are the
        nearest."""
        counts = [len(where) for where in positions]
        where = np.concatenate([np.asarray(where, dtype=float) for where in positions]) if positions else np.zeros(0)
        whole = np.floor(where).astype(int)
        part = where - whole
        upper = np.minimum(whole + 1, len(grid) - 1)
        values = np.where(part > 0, grid[whole] + part * (grid[upper] - grid[whole]), grid[whole])
        seeds = None
        if hints is not None and any(hints):
            parts = [_seeds(position, near or (), temp) for position, near, temp in zip(positions, hints, temps)]
            seeds = {node: [tuple(np.concatenate([part[node][level][side] for part in parts]) for side in (0, 1))
                            for level in (0, 1)] for node in SEEDED}
        flat = self._open_loop(np.repeat(temps, counts), values, seeds)
        flat["index"] = where
        flat["temp"] = np.repeat(temps, counts)
        edges = np.concatenate([[0], np.cumsum(counts)])
        return [_row(flat, edges[k], edges[k + 1]) for k in range(len(temps))]

    def _open_loop(self, temp, s, seeds=None):
        """Node voltages along the loop cut at M3's gate, one point a value of S.

        For each S the right branch carries S/R1 through M2, M4 and R2 set X,
        M2 sets Y, M1 sets the left-branch current, and M3 needs gate voltage g
        to carry it. Closed-loop points are those with g equal to X.

        R2's body junctions leak along its length to VSS. M4 supplies the leak
        as well, and R2 drops as if half of it passed the whole resistor. Seeds
        give each node a narrower bracket to try first, by node name.

        Where S/R1 alone drops more across R2 than VDD less S, by TAIL_MARGIN,
        X has no room and the point lies several grid steps past the end of
        the feasible range, where no root or gain is read. Such points are
        not solved: they are infeasible, with X and Y at S, G at VDD and no
        left-branch current."""
        s = np.asarray(s, dtype=float)
        r1, r2, leak = self.r1.value(temp), self.r2.value(temp), self.r2.leak(temp)
        top = self.vdd - (s / r1 + leak / 2) * r2
        far = top <= s - TAIL_MARGIN
        if far.any():
            return self._past_the_end(temp, s, far, seeds)
        vdd, count = self.vdd, DEVICE_TERMS
        m1 = self.devices["M1"]
        m2 = self.devices["M2"].terms(s, temp)
        m3, m4 = (self.devices[name].terms(0.0, temp) for name in ("M3", "M4"))
        switch = self.devices["MS"].terms(0.0, temp) if self.startup and self.switched else ()
        i2 = s / r1
        seeds = seeds or {}
        gate = self.sense_gate(s, temp, seeds.get("sense"))

        def m4_surplus(vx, i2, gate, leak, r2, temp, *terms):
            through = i2 + self._draw(vx, gate, temp, *terms[count:])
            vsd = np.maximum(vdd - vx - (through + leak / 2) * r2, 0.0)
            return current_from(vdd - vx, vsd, *terms[:count]) - through - leak

        # M4's current grows as X falls, so the surplus falls with X
        top = vdd - (i2 + leak / 2) * r2
        params = (i2, gate, leak, r2, temp, *m4, *switch)
        x = solve(lambda v, *params: -m4_surplus(v, *params), s, np.maximum(top, s), params, outside="clamp",
                  guess=seeds.get("x"))
        feasible = (top > s) & (m4_surplus(s, *params) >= 0)
        through = i2 + self._draw(x, gate, temp, *switch)
        d = x + (through + leak / 2) * r2

        y = solve(lambda v, s, x, i2, *terms: current_from(v - s, x - s, *terms) - i2, s, s + vdd + 1.0, (s, x, i2, *m2),
                  outside="clamp", guess=seeds.get("y"))
        feasible &= current_from(s + vdd + 1.0, x - s, *m2) > i2
        i1 = m1.current(s, y, 0.0, temp)
        feasible &= y < vdd

        vsd3 = np.maximum(vdd - y, 0.0)
        g = solve(lambda v, i1, vsd3, *terms: i1 - current_from(vdd - v, vsd3, *terms), np.full_like(s, -1.0),
                  np.full_like(s, vdd), (i1, vsd3, *m3), outside="clamp", guess=seeds.get("g"))
        feasible &= current_from(vdd + 1.0, vsd3, *m3) > i1
        return {"s": s, "x": x, "y": y, "d": d, "g": g, "i1": i1, "i2": i2, "ir2": through + leak, "feasible": feasible,
                "r1": r1, "r2": r2, "sense": gate, "ipu": self.pullup_current(gate, temp)}

    def _past_the_end(self, temp, s, far, seeds):
        """_open_loop() with the points far past the feasible range filled in, not solved."""
        near = ~far
        cut = (lambda value: value[near] if np.ndim(value) else value)
        found = self._open_loop(cut(np.broadcast_to(temp, s.shape)) if np.ndim(temp) else temp, s[near],
                                {node: [(cut(low), cut(high)) for low, high in (pairs if isinstance(pairs, list) else [pairs])]
                                 for node, pairs in (seeds or {}).items()})
        r1, r2, leak = self.r1.value(temp), self.r2.value(temp), self.r2.leak(temp)
        i2 = s / r1
        filled = {"s": s, "x": s, "y": s, "d": s + (i2 + leak / 2) * r2, "g": np.full_like(s, self.vdd),
                  "i1": np.zeros_like(s), "i2": i2, "ir2": i2 + leak, "feasible": np.zeros(s.shape, dtype=bool),
                  "sense": np.zeros_like(s), "ipu": self.pullup_current(np.zeros_like(s), temp)}
        whole = {}
        for name, value in filled.items():
            value = np.array(np.broadcast_to(value, s.shape))
            value[near] = found[name]
            whole[name] = value
        whole["r1"], whole["r2"] = r1, r2
        return whole

    def gain(self, curve, at=None):
        """Open-loop gain dX/dg along a curve, or at the points at, by differences inside each unbroken run of grid
        points: second-order central differences inside a run and one-sided ones at its ends, as numpy's gradient."""
        size = len(curve["s"])
        at = np.arange(size) if at is None else np.asarray(at, dtype=int)
        bounds = np.array([0] + [stop for _, stop in _runs(curve)])
        run = np.searchsorted(bounds, at, side="right") - 1
        first, last = bounds[run], bounds[run + 1] - 1
        before, after = np.maximum(at - 1, first), np.minimum(at + 1, last)
        inner = (at > first) & (at < last)
        s = curve["s"]
        with np.errstate(divide="ignore", invalid="ignore"):
            left, right = s[at] - s[before], s[after] - s[at]
            slopes = []
            for node in ("x", "g"):
                f = curve[node]
                central = (-right / (left * (left + right)) * f[before] + (right - left) / (left * right) * f[at]
                           + left / (right * (left + right)) * f[after])
                sided = np.where(at == first, (f[after] - f[at]) / right, (f[at] - f[before]) / left)
                slopes.append(np.where(inner, central, sided))
            return np.where(last > first, slopes[0] / slopes[1], np.nan)

    def roots(self, temp):
        """Closed-loop points at one temperature, each with its gain, from low S to high."""
        return self._roots(self.open_loop(temp))

    def _roots(self, curve):
        error = curve["x"] - curve["g"]
        ok = curve["feasible"]
        found = []
        next_to = np.diff(curve["index"]) <= 1 if "index" in curve else np.ones(len(error) - 1, dtype=bool)
        pairs = np.flatnonzero(next_to & ok[:-1] & ok[1:] & (np.sign(error[:-1]) != np.sign(error[1:])))
        gains = self.gain(curve, np.concatenate([pairs, pairs + 1])).reshape(2, -1)
        for k, low, high in zip(pairs, *gains):
            share = error[k] / (error[k] - error[k + 1])
            point = {name: curve[name][k] + share * (curve[name][k + 1] - curve[name][k]) for name in POINT}
            point["gain"] = low + share * (high - low)
            found.append(point)
        return found

    def states(self, temp):
        """Stable points at one temperature: (cool, tripped), either None where absent.

        A lone stable point is the cool one when M3 is saturated. M4 cannot
        tell the two apart, because at fs it leaves saturation in the cool
        state already, where M3 keeps five times its saturation voltage."""
        return self._pick(self.roots(temp), temp)

    def states_at(self, temps, hints=None, curves=False, gates=None):
        """(cool, tripped) at each of several temperatures, from one array of curves; with curves, the curves too.
        Gates, one a temperature or None, have their crossings solved in full too."""
        solved = self.curves(temps, gates, hints=hints)
        found = [self._pick(self._roots(curve), temp) for curve, temp in zip(solved, temps)]
        return (found, solved) if curves else found

    def _pick(self, roots, temp):
        stable = [point for point in roots if point["gain"] < 1]
        if not stable:
            return None, None
        if len(stable) == 1:
            return (stable[0], None) if self._saturated(stable[0], temp) else (None, stable[0])
        return stable[0], stable[-1]

    def _saturated(self, point, temp):
        m3 = self.devices["M3"]
        vsd = self.vdd - point["y"]
        return vsd > laws.saturation_edge(m3.law, self.vdd - point["g"], 0.0, temp)

    def bistable(self, temp):
        cool, tripped, _ = self._presence([temp])
        return bool(cool[0] and tripped[0])

    def _presence(self, temps, hints=None, states=False, quiet=False):
        """Whether the cool and the tripped state exist at each temperature, as two arrays, and the curves; with
        states, the (cool, tripped) pairs too."""
        curves = self.curves(temps, hints=hints, quiet=quiet)
        found = [self._pick(self._roots(curve), temp) for curve, temp in zip(curves, temps)]
        flags = np.array([cool is not None for cool, _ in found]), np.array([hot is not None for _, hot in found])
        return (*flags, curves, found) if states else (*flags, curves)

    # ------------------------------------------------------------------------
    # Fold and release
    # ------------------------------------------------------------------------

    def band(self):
        """(release, fold) of the bistable band in C, each None where it lies outside the sweep.

        The fold is where the cool state ends and the release where the
        tripped state begins. A coarse scan brackets both wherever the cool
        state holds from the bottom of the sweep up and the tripped state from
        some point to the top; elsewhere the band is scanned finely."""
        self.near = {}
        temps = _scan(SWEEP[0], SWEEP[1])
        cool, tripped, places, found = self._presence(temps, states=True)
        if not (_ordered(cool) and _ordered(~tripped)):
            return self._scanned_band()
        if not cool.any() or not tripped.any():
            raise ModelError(f"the relay has no bistable band between {SWEEP[0]:g} C and {SWEEP[1]:g} C")
        lattice = (SWEEP[0], _cell(FINE_STEP, RESOLUTION))
        wanted = {name: lattice for name, wanted in (("fold", not cool[-1]), ("release", not tripped[0])) if wanted}
        edges = self._refine(temps, cool, tripped, places, wanted, found)
        release, fold = edges.get("release"), edges.get("fold")
        if release is not None and fold is not None and release >= fold:
            raise ModelError(f"the relay has no bistable band between {SWEEP[0]:g} C and {SWEEP[1]:g} C")
        return release, fold

    def _refine(self, temps, cool, tripped, places, lattices, found=None):
        """Edges of a coarse scan on the lattices that a bisection would end on, as (origin, step) by edge name.

        The fold's bracket runs from the last temperature with a cool state
        to the next, and the release's from the first with a tripped state to
        the one before. Each is widened to lattice points and split into
        SPLITS + 1 parts a round, and once it is narrow, the cell where the
        state's (1 - gain)^2 runs out, extrapolated from its last two inside
        points, is tried too. Every test of both brackets is solved as one
        array, hinted by the curves at the bracket's ends, until each bracket
        spans one step of its lattice. Its middle is then what a bisection down
        to that step gives. The curves at each edge's ends are kept for the
        figures taken there."""
        brackets = {}
        for name, (origin, step) in lattices.items():
            if name == "fold":
                last = np.flatnonzero(cool)[-1]
                near, far, state, inner = last, last + 1, 0, np.flatnonzero(cool)
                ends = (math.floor((temps[near] - origin) / step), math.ceil((temps[far] - origin) / step))
            else:
                first = np.flatnonzero(tripped)[0]
                near, far, state, inner = first, first - 1, 1, np.flatnonzero(tripped)[::-1]
                ends = (math.ceil((temps[near] - origin) / step), math.floor((temps[far] - origin) / step))
            known = [] if found is None else [(temps[k], found[k][state]) for k in inner if found[k][state] is not None]
            brackets[name] = _Bracket(*ends, state, [places[near], places[far]], origin, step,
                                      [(temp, (1 - point["gain"]) ** 2) for temp, point in known[-2:]],
                                      [places[near], places[far]])
        while any(bracket.width() > 1 for bracket in brackets.values()):
            tests, owners = [], []
            for name, bracket in brackets.items():
                for index in bracket.tests():
                    tests.append(index)
                    owners.append(name)
            cool_at, tripped_at, curves, states = self._presence(
                [brackets[name].temp(index) for index, name in zip(tests, owners)],
                [brackets[name].ends + brackets[name].scanned for name in owners], states=True, quiet=True)
            for name, bracket in brackets.items():
                mine = [k for k, owner in enumerate(owners) if owner == name]
                bracket.update([(tests[k], (cool_at, tripped_at)[bracket.state][k], curves[k], states[k][bracket.state])
                                for k in mine])
        self.near.update({name: bracket.ends + bracket.scanned for name, bracket in brackets.items()})
        return {name: bracket.temp(min(bracket.inside, bracket.outside) + 0.5) for name, bracket in brackets.items()}

    def _scanned_band(self):
        """The band from a fine scan of where both states exist, each edge halved down to RESOLUTION."""
        temps = np.arange(SWEEP[0], SWEEP[1] + FINE_STEP / 2, FINE_STEP)
        cool, tripped, _ = self._presence(temps)
        inside = list(cool & tripped)
        if not any(inside):
            raise ModelError(f"the relay has no bistable band between {SWEEP[0]:g} C and {SWEEP[1]:g} C")
        first = inside.index(True)
        last = len(inside) - 1 - inside[::-1].index(True)
        release = None if first == 0 else self._edge(temps[first - 1], temps[first])
        fold = None if last == len(temps) - 1 else self._edge(temps[last + 1], temps[last])
        self.near = {}
        return release, fold

    def has_cool(self, temp):
        return self.states(temp)[0] is not None

    def has_tripped(self, temp):
        return self.states(temp)[1] is not None

    def fold(self, resolution=0.05):
        """Last temperature with a cool point, None above the sweep; a coarse scan and its splits, or a bisection
        over the sweep where the scan finds the cool point missing below a temperature that has one."""
        return self.edges(resolution, release=False)[0]

    def release(self, resolution=0.05, high=None):
        """First temperature with a tripped point below high, None below the sweep; a coarse scan and its splits,
        or a bisection where the scan finds the tripped point missing above a temperature that has one."""
        low, high = SWEEP[0], SWEEP[1] if high is None else high
        temps = _scan(low, high)
        _, tripped, places = self._presence(temps)
        if tripped[0]:
            return None
        if not tripped[-1]:
            raise ModelError(f"the relay has no tripped point at {high:.2f} C")
        if not _ordered(~tripped):
            return _boundary(lambda temp: not self.has_tripped(temp), low, high, resolution)
        return self._refine(temps, tripped, tripped, places, {"release": (low, _cell(high - low, resolution))})["release"]

    def edges(self, resolution=0.05, release=True):
        """(fold, release) as fold() and release(resolution, fold + resolution) give them, from one coarse scan."""
        self.near = {}
        low, high = SWEEP
        temps = _scan(low, high)
        cool, tripped, places = self._presence(temps)
        if cool[-1]:
            return None, None
        if not cool[0]:
            raise ModelError(f"the relay has no cool point at {low:g} C")
        if not _ordered(cool):
            fold = _boundary(self.has_cool, low, high, resolution)
            return fold, self.release(resolution, fold + resolution) if release else None
        folds = {"fold": (low, _cell(high - low, resolution))}
        if not release:
            return self._refine(temps, cool, tripped, places, folds)["fold"], None
        if not (_ordered(~tripped) and tripped[-1]) or tripped[0]:
            fold = self._refine(temps, cool, tripped, places, folds)["fold"]
            return fold, self.release(resolution, fold + resolution)

        # The release's lattice follows from the fold, so it is found first on a
        # lattice eight times finer and then finished on its own.
        found = self._refine(temps, cool, tripped, places, {**folds, "release": (low, folds["fold"][1] / 8)})
        fold = found["fold"]
        step = _cell(fold + resolution - low, resolution)
        if found["release"] >= fold:
            return fold, self.release(resolution, fold + resolution)
        rough = (found["release"] - low) / step
        around = np.array([low + math.floor(rough - 0.25) * step, low + math.ceil(rough + 0.25) * step])
        _, tripped, places = self._presence(around, [self.near["release"]] * 2)
        if tripped[0] or not tripped[1]:
            return fold, self.release(resolution, fold + resolution)
        return fold, self._refine(around, tripped, tripped, places, {"release": (low, step)})["release"]

    def _edge(self, outside, inside):
        while abs(inside - outside) > RESOLUTION:
            middle = 0.5 * (inside + outside)
            if self.bistable(middle):
                inside = middle
            else:
                outside = middle
        return 0.5 * (inside + outside)

    # ------------------------------------------------------------------------
    # Small-signal and output figures
    # ------------------------------------------------------------------------

    def equation9(self, point, temp):
        """The paper's toggle quantity gm3/gm1 (rds4 + R2)/R1 / (1 + gm4 rds4) at a point."""
        try:
            values = equations.from_model(self, point, temp)
        except ValueError as error:
            raise ModelError(f"no small-signal figures at {temp:.2f} C: {error}") from None
        return equations.toggle_quantity(values.gm1, values.gm3, values.gm4, values.rds4, values.r1, values.r2)

    def middle_gate(self, near, temp):
        """M3's gate halfway between the cool and the tripped point of the first of the curves near, or None."""
        if not near:
            return None
        cool, hot = self._pick(self._roots(near[0]), temp)
        return None if cool is None or hot is None else 0.5 * (cool["g"] + hot["g"])

    def point_at_gate(self, temp, g, curve=None):
        """The open-loop point whose M3 gate voltage is g; a curve already solved at temp is extended, not solved again."""
        if curve is None:
            curve = self.curves([temp], [g])[0]
        else:
            grid, coarse = self._grid()
            wanted = _windows(curve, _holds(curve, coarse), coarse.astype(int), len(grid), g)
            curve = self._add([temp], [curve], [np.setdiff1d(wanted, curve["index"])], grid)[0]
        runs = np.zeros(len(curve["s"]), dtype=bool)
        for start, stop in _runs(curve):
            runs[start:stop] = stop - start > 1
        ok = curve["feasible"] & runs
        order = np.argsort(curve["g"][ok])
        s = np.interp(g, curve["g"][ok][order], curve["s"][ok][order])
        around = np.array([s - S_STEP / 2, s, s + S_STEP / 2])
        seeds = {node: (np.interp(around, curve["s"][ok], curve[node][ok]) - SEED_NEAR,
                        np.interp(around, curve["s"][ok], curve[node][ok]) + SEED_NEAR) for node in SEEDED}
        point = self._open_loop(temp, around, seeds)
        gain = (point["x"][2] - point["x"][0]) / (point["g"][2] - point["g"][0])
        values = {name: float(point[name][1]) for name in POINT}
        values["gain"] = float(gain)
        return values

    def supply(self, point, temp, out_current=None):
        if out_current is None:
            _, out_current = self.output(point["x"], temp)
        return float(point["i1"] + point["ir2"] + point["ipu"] + out_current)


# ----------------------------------------------------------------------------
# Predictions
# ----------------------------------------------------------------------------

def predict(relay):
    """Fold, release, hysteresis and the points at the fold, as a dict."""
    release, fold = relay.band()
    found = {"fold_c": fold, "release_c": release,
             "hysteresis_c": None if fold is None or release is None else fold - release}
    if fold is not None:
        temp, past = fold - RESOLUTION, fold + RESOLUTION
        near = relay.near.get("fold")
        ((cool, hot), (_, later)), (curve, _) = relay.states_at([temp, past], [near, near], curves=True,
                                                                 gates=[relay.middle_gate(near, temp), None])
        if cool is not None and hot is not None:
            middle = relay.point_at_gate(temp, 0.5 * (cool["g"] + hot["g"]), curve)
            after = later or hot
            out, current = relay.output(np.array([cool["x"], after["x"]]), np.array([temp, past]))
            found.update({
                "gain_fold": float(cool["gain"]),
                "gain_middle": middle["gain"],
                "equation9_middle": relay.equation9(middle, temp),
                "jump_v": float(out[1] - out[0]),
                "idd_cool_ua": relay.supply(cool, temp, current[0]) * 1e6,
                "idd_tripped_ua": relay.supply(after, past, current[1]) * 1e6,
                "cool": {name: float(cool[name]) for name in ("s", "y", "x", "d")},
                "tripped": {name: float(after[name]) for name in ("s", "y", "x", "d")},
                "middle": {name: middle[name] for name in ("s", "y", "x", "d", "g")},
            })
    return found


def corner_figures(relay, resolution=0.05, rated=(-40.0, 150.0)):
    """The trip bench's figures as the model gives them.

    Supply currents are taken where each state draws most inside the rated
    range: the cool state at the trip (or the top of the range) and the
    tripped state at the release (or the bottom of the range)."""
    fold, release = relay.edges(resolution)
    found = {"fold_c": fold, "release_c": release,
             "hysteresis_c": None if fold is None or release is None else fold - release}
    cool_temp = min(fold - resolution, rated[1]) if fold is not None else rated[1]
    temps = [cool_temp]
    if fold is not None:
        hot_temps = [max(release + resolution, rated[0]) if release is not None else rated[0], rated[1]]
        if fold <= rated[1]:
            hot_temps.append(fold + resolution)
        temps += [fold + resolution, fold - resolution] + hot_temps
    near = relay.near.get("fold")
    states = relay.states_at(temps, [near] * len(temps))

    cool = states[0][0]
    if cool is None:
        raise ModelError(f"no cool point at {cool_temp:.2f} C")
    out, current = relay.output(cool["x"], cool_temp)
    found["out_cool_v"] = float(out)
    found["idd_cool_ua"] = relay.supply(cool, cool_temp, current) * 1e6
    found["residual_ua"] = float(relay.startup_current(cool["x"], cool_temp, cool["sense"]) - relay.extra_x) * 1e6
    found["pullup_ua"] = float(cool["ipu"]) * 1e6
    if fold is None:
        return found
    hot, before = states[1][1], states[2][0]
    if hot is None:
        raise ModelError(f"no tripped point just past the fold at {fold:.2f} C")
    tripped = [(point, temp) for (_, point), temp in zip(states[3:], hot_temps) if point is not None]
    points = [hot, before] + [point for point, _ in tripped]
    out, current = relay.output(np.array([point["x"] for point in points]),
                                np.array([fold + resolution, fold - resolution] + [temp for _, temp in tripped]))
    found["out_hot_v"] = float(out[0])
    found["jump_v"] = found["out_hot_v"] - float(out[1])
    found["idd_tripped_ua"] = max(relay.supply(point, temp, current[2 + k]) for k, (point, temp) in enumerate(tripped)) * 1e6
    return found


def node_voltages(relay, temp, state):
    """S, Y, X, D and OUT of one state at one temperature, or None."""
    cool, hot = relay.states(temp)
    point = cool if state == "cool" else hot
    if point is None:
        return None
    out, _ = relay.output(point["x"], temp)
    return {"s": float(point["s"]), "y": float(point["y"]), "x": float(point["x"]), "d": float(point["d"]),
            "out": float(out)}
