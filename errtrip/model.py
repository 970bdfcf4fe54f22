# ----------------------------------------------------------------------------
# model.py : relay DC points, loop gain, fold and release
# ----------------------------------------------------------------------------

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
COARSE_STEP = 2.0
RESOLUTION = 0.01

# grid of the voltage across R1, in V
S_STEP = 0.002
S_LOW = 0.3

BISECTIONS = 32

# points across a grid step at the end of the feasible range
EDGE_POINTS = 33

# figures kept at a closed-loop point
POINT = ("s", "x", "y", "d", "g", "i1", "i2", "ir2", "sense", "ipu")


class ModelError(ValueError):
    pass


def _bisect(function, low, high, count=BISECTIONS):
    """Root of an increasing function between arrays low and high, elementwise."""
    low, high = np.array(low, dtype=float), np.array(high, dtype=float)
    for _ in range(count):
        middle = 0.5 * (low + high)
        above = function(middle) > 0
        high = np.where(above, middle, high)
        low = np.where(above, low, middle)
    return 0.5 * (low + high)


def _boundary(below, low, high, resolution):
    """Temperature where below(t) turns from true at low to false at high."""
    while high - low > resolution:
        middle = 0.5 * (low + high)
        low, high = (middle, high) if below(middle) else (low, middle)
    return 0.5 * (low + high)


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

    def conductances(self, vgs, vds, vsb, temp):
        gm, gds = laws.conductances(self.law, self.w, self.l, vgs, vds, vsb, temp)
        return self.scale * self.copies * gm, self.scale * self.copies * gds


@dataclass
class Resistor:
    entry: dict
    length: float
    segments: int
    scale: float = 1.0

    def value(self, temp):
        return self.scale * self.segments * resistors.resistance(self.entry, self.length / self.segments, temp)

    def leak(self, temp):
        """Current lost to the body along the whole resistor, in A."""
        return self.segments * resistors.leak(self.entry, self.length / self.segments, temp)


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
                           self.scales.get("R1", 1.0))
        self.r2 = Resistor(resistor_entry(self.data, self.sizes["R2"]["model"], self.sizes["R2"], passive, self.process),
                           self.sizes["R2"]["l"], self.sizes["R2"]["segments"],
                           self.scales.get("R2", 1.0))
        self.rs = None
        if self.switched:
            self.rs = Resistor(resistor_entry(self.data, self.sizes["RS"]["model"], self.sizes["RS"], passive, self.process),
                               self.sizes["RS"]["l"], self.sizes["RS"]["segments"],
                               self.scales.get("RS", 1.0))

    # ------------------------------------------------------------------------
    # Branch currents at their nodes
    # ------------------------------------------------------------------------

    def sense_gate(self, s, temp):
        """G where the pull-up RS meets the sense device MT, whose gate is on S."""
        s = np.asarray(s, dtype=float)
        if not (self.startup and self.switched):
            return np.zeros_like(s)
        sense, pullup = self.devices["MT"], self.rs.value(temp)
        return _bisect(lambda v: sense.current(s, v, 0.0, temp) - (self.vdd - v) / pullup,
                       np.zeros_like(s), np.full_like(s, self.vdd))

    def pullup_current(self, gate, temp):
        if not (self.startup and self.switched):
            return np.zeros_like(np.asarray(gate, dtype=float))
        return (self.vdd - np.asarray(gate, dtype=float)) / self.rs.value(temp)

    def startup_current(self, vx, temp, gate=None):
        """Current that the start-up draws from X, with any test current added.

        The switched start-up's MS has its gate on G. The first slice's stack
        has every gate on VDD."""
        vx = np.asarray(vx, dtype=float)
        extra = np.full_like(vx, self.extra_x)
        if not self.startup:
            return extra
        if self.switched:
            return extra + self.devices["MS"].current(gate, vx, 0.0, temp)
        return extra + self._stack_current(vx, temp)

    def _stack_current(self, vx, temp):
        if self._stack_temp != temp:
            device = self.devices["MS"]
            levels = np.logspace(-13, -4, 400)
            node = np.zeros_like(levels)
            for _ in range(device.stack):
                source = node
                node = _bisect(lambda v: device.current(self.vdd - source, v - source, source, temp) - levels,
                               source, source + self.vdd + 1.0)
            self._stack_temp, self._stack = temp, (node, levels)
        node, levels = self._stack
        return np.interp(vx, node, levels, left=0.0, right=levels[-1])

    def output(self, vx, temp):
        """OUT where M5 on X meets M6."""
        m5, m6 = self.devices["M5"], self.devices["M6"]
        vx = np.asarray(vx, dtype=float)
        vout = _bisect(lambda v: m6.current(self.vdd, v, 0.0, temp) - m5.current(self.vdd - vx, self.vdd - v, 0.0, temp),
                       np.zeros_like(vx), np.full_like(vx, self.vdd))
        return vout, m6.current(self.vdd, vout, 0.0, temp)

    # ------------------------------------------------------------------------
    # Open loop, parametrised by the voltage across R1
    # ------------------------------------------------------------------------

    def open_loop(self, temp, s=None):
        """Node voltages along the loop cut at M3's gate, on the S grid or at given S.

        The tripped point can sit within one grid step of the curve's end,
        where M2 or M3 runs out of drain voltage and g falls steeply, so every
        step that leaves the feasible range is split into finer ones."""
        if s is not None:
            return self._open_loop(temp, s)
        coarse = np.arange(S_LOW, self.vdd - 0.2, S_STEP)
        curve = self._open_loop(temp, coarse)
        ok = curve["feasible"]
        ends = np.flatnonzero(ok[:-1] & ~ok[1:])
        if not len(ends):
            return curve
        fine = np.concatenate([np.linspace(coarse[k], coarse[k + 1], EDGE_POINTS)[1:-1] for k in ends])
        extra = self._open_loop(temp, fine)
        order = np.argsort(np.concatenate([coarse, fine]), kind="stable")
        return {name: np.concatenate([value, extra[name]])[order] if isinstance(value, np.ndarray) else value
                for name, value in curve.items()}

    def _open_loop(self, temp, s):
        """Node voltages along the loop cut at M3's gate, one point a value of S.

        For each S the right branch carries S/R1 through M2, M4 and R2 set X,
        M2 sets Y, M1 sets the left-branch current, and M3 needs gate voltage g
        to carry it. Closed-loop points are those with g equal to X.

        R2's body junctions leak along its length to VSS. M4 supplies the leak
        as well, and R2 drops as if half of it passed the whole resistor."""
        s = np.asarray(s, dtype=float)
        m1, m2, m3, m4 = (self.devices[name] for name in ("M1", "M2", "M3", "M4"))
        r1, r2, leak = self.r1.value(temp), self.r2.value(temp), self.r2.leak(temp)
        i2 = s / r1
        gate = self.sense_gate(s, temp)

        def m4_surplus(vx):
            through = i2 + self.startup_current(vx, temp, gate)
            vsd = np.maximum(self.vdd - vx - (through + leak / 2) * r2, 0.0)
            return m4.current(self.vdd - vx, vsd, 0.0, temp) - through - leak

        # M4's current grows as X falls, so the surplus falls with X
        top = self.vdd - (i2 + leak / 2) * r2
        x = _bisect(lambda v: -m4_surplus(v), s, np.maximum(top, s))
        feasible = (top > s) & (m4_surplus(s) >= 0)
        through = i2 + self.startup_current(x, temp, gate)
        d = x + (through + leak / 2) * r2

        y = _bisect(lambda v: m2.current(v - s, x - s, s, temp) - i2, s, s + self.vdd + 1.0)
        feasible &= m2.current(s + self.vdd + 1.0, x - s, s, temp) > i2
        i1 = m1.current(s, y, 0.0, temp)
        feasible &= y < self.vdd

        vsd3 = np.maximum(self.vdd - y, 0.0)
        g = _bisect(lambda v: i1 - m3.current(self.vdd - v, vsd3, 0.0, temp), np.full_like(s, -1.0), np.full_like(s, self.vdd))
        feasible &= m3.current(self.vdd + 1.0, vsd3, 0.0, temp) > i1
        return {"s": s, "x": x, "y": y, "d": d, "g": g, "i1": i1, "i2": i2, "ir2": through + leak, "feasible": feasible,
                "r1": r1, "r2": r2, "sense": gate, "ipu": self.pullup_current(gate, temp)}

    def gain(self, curve):
        """Open-loop gain dX/dg along a curve."""
        with np.errstate(divide="ignore", invalid="ignore"):
            return np.gradient(curve["x"], curve["s"]) / np.gradient(curve["g"], curve["s"])

    def roots(self, temp):
        """Closed-loop points at one temperature, each with its gain, from low S to high."""
        curve = self.open_loop(temp)
        gain = self.gain(curve)
        error = curve["x"] - curve["g"]
        ok = curve["feasible"]
        found = []
        for k in range(len(error) - 1):
            if not (ok[k] and ok[k + 1]) or np.sign(error[k]) == np.sign(error[k + 1]):
                continue
            share = error[k] / (error[k] - error[k + 1])
            point = {name: curve[name][k] + share * (curve[name][k + 1] - curve[name][k])
                     for name in POINT}
            point["gain"] = gain[k] + share * (gain[k + 1] - gain[k])
            found.append(point)
        return found

    def states(self, temp):
        """Stable points at one temperature: (cool, tripped), either None where absent.

        A lone stable point is the cool one when M3 is saturated. M4 cannot
        tell the two apart, because at fs it leaves saturation in the cool
        state already, where M3 keeps five times its saturation voltage."""
        stable = [point for point in self.roots(temp) if point["gain"] < 1]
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
        stable = [point for point in self.roots(temp) if point["gain"] < 1]
        return len(stable) >= 2

    # ------------------------------------------------------------------------
    # Fold and release
    # ------------------------------------------------------------------------

    def band(self):
        """(release, fold) of the bistable band in C, each None where it lies outside the sweep."""
        temps = np.arange(SWEEP[0], SWEEP[1] + COARSE_STEP / 2, COARSE_STEP)
        inside = [self.bistable(t) for t in temps]
        if not any(inside):
            raise ModelError(f"the relay has no bistable band between {SWEEP[0]:g} C and {SWEEP[1]:g} C")
        first = inside.index(True)
        last = len(inside) - 1 - inside[::-1].index(True)
        release = None if first == 0 else self._edge(temps[first - 1], temps[first])
        fold = None if last == len(temps) - 1 else self._edge(temps[last + 1], temps[last])
        return release, fold

    def has_cool(self, temp):
        return self.states(temp)[0] is not None

    def has_tripped(self, temp):
        return self.states(temp)[1] is not None

    def fold(self, resolution=0.05):
        """Last temperature with a cool point, by bisection over the sweep; None above it.

        Faster than band() and good where the cool point exists everywhere
        below the fold, which holds for every sizing the search keeps."""
        low, high = SWEEP
        if self.has_cool(high):
            return None
        if not self.has_cool(low):
            raise ModelError(f"the relay has no cool point at {low:g} C")
        return _boundary(self.has_cool, low, high, resolution)

    def release(self, resolution=0.05, high=None):
        """First temperature with a tripped point, by bisection below high; None below the sweep."""
        low, high = SWEEP[0], SWEEP[1] if high is None else high
        if self.has_tripped(low):
            return None
        if not self.has_tripped(high):
            raise ModelError(f"the relay has no tripped point at {high:.2f} C")
        return _boundary(lambda temp: not self.has_tripped(temp), low, high, resolution)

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

    def point_at_gate(self, temp, g):
        """The open-loop point whose M3 gate voltage is g."""
        curve = self.open_loop(temp)
        ok = curve["feasible"]
        order = np.argsort(curve["g"][ok])
        s = np.interp(g, curve["g"][ok][order], curve["s"][ok][order])
        point = self.open_loop(temp, np.array([s - S_STEP / 2, s, s + S_STEP / 2]))
        gain = (point["x"][2] - point["x"][0]) / (point["g"][2] - point["g"][0])
        values = {name: float(point[name][1]) for name in POINT}
        values["gain"] = float(gain)
        return values

    def supply(self, point, temp):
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
        temp = fold - RESOLUTION
        cool, hot = relay.states(temp)
        if cool is not None and hot is not None:
            middle = relay.point_at_gate(temp, 0.5 * (cool["g"] + hot["g"]))
            cool_out, _ = relay.output(cool["x"], temp)
            after = relay.states(fold + RESOLUTION)[1] or hot
            hot_out, _ = relay.output(after["x"], fold + RESOLUTION)
            found.update({
                "gain_fold": float(cool["gain"]),
                "gain_middle": middle["gain"],
                "equation9_middle": relay.equation9(middle, temp),
                "jump_v": float(hot_out - cool_out),
                "idd_cool_ua": relay.supply(cool, temp) * 1e6,
                "idd_tripped_ua": relay.supply(after, fold + RESOLUTION) * 1e6,
                "cool": {name: float(cool[name]) for name in ("s", "y", "x", "d")},
                "tripped": {name: float(after[name]) for name in ("s", "y", "x", "d")},
                "middle": {name: middle[name] for name in ("s", "y", "x", "d", "g")},
            })
    return found


def corner_figures(relay, resolution=0.05, rated=(-40.0, 150.0)):
    """The trip bench's figures as the model gives them, by bisection.

    Supply currents are taken where each state draws most inside the rated
    range: the cool state at the trip (or the top of the range) and the
    tripped state at the release (or the bottom of the range)."""
    fold = relay.fold(resolution)
    release = None if fold is None else relay.release(resolution, fold + resolution)
    found = {"fold_c": fold, "release_c": release,
             "hysteresis_c": None if fold is None or release is None else fold - release}
    cool_temp = min(fold - resolution, rated[1]) if fold is not None else rated[1]
    cool, _ = relay.states(cool_temp)
    if cool is None:
        raise ModelError(f"no cool point at {cool_temp:.2f} C")
    found["out_cool_v"] = float(relay.output(cool["x"], cool_temp)[0])
    found["idd_cool_ua"] = relay.supply(cool, cool_temp) * 1e6
    found["residual_ua"] = float(relay.startup_current(cool["x"], cool_temp, cool["sense"]) - relay.extra_x) * 1e6
    found["pullup_ua"] = float(cool["ipu"]) * 1e6
    if fold is None:
        return found
    _, hot = relay.states(fold + resolution)
    if hot is None:
        raise ModelError(f"no tripped point just past the fold at {fold:.2f} C")
    found["out_hot_v"] = float(relay.output(hot["x"], fold + resolution)[0])
    found["jump_v"] = found["out_hot_v"] - float(relay.output(relay.states(fold - resolution)[0]["x"], fold - resolution)[0])
    temps = [max(release + resolution, rated[0]) if release is not None else rated[0], rated[1]]
    if fold <= rated[1]:
        temps.append(fold + resolution)
    tripped = []
    for temp in temps:
        _, point = relay.states(temp)
        if point is not None:
            tripped.append(relay.supply(point, temp))
    found["idd_tripped_ua"] = max(tripped) * 1e6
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
