# ----------------------------------------------------------------------------
# transient.py : rails guard and settled state of the transient decks
# ----------------------------------------------------------------------------

import math
import re

from .figures import RAIL_MARGIN, FigureError

# nodes that the transient decks follow over the whole run
NODES = ("s", "x", "y", "d", "g", "out", "load")

# the two relays of the start-up deck, by the prefix of their measures
RAMPS = ("fast", "slow")

# start-up rows, and the settled figures beside them
STARTUP_ROWS = ("vs_fast_v", "vs_slow_v")
SETTLED = {ramp: (f"vs_{ramp}_end_v", f"load_{ramp}_end_v") for ramp in RAMPS}

# settled nodes of the rails deck
RAILS_SETTLED = ("x_end_v", "s_end_v", "out_end_v", "out_peak_v")

MEASURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)(?:\s+at\s*=\s*(\S+))?", re.M)


class TransientRailError(FigureError):
    """A transient in which a node left the rails, which is no solution of the circuit."""

    def __init__(self, ramp, node, side, value, time):
        where = f" at {time * 1e6:.1f} us" if time is not None else ""
        if side == "top":
            text = f"node {node} rose {value:.4g} V above its supply{where}"
        else:
            text = f"node {node} fell to {value:.4g} V{where}"
        super().__init__(f"{ramp + ' ramp: ' if ramp else ''}{text}, outside the rails")
        self.ramp, self.node, self.side, self.value, self.time = ramp, node, side, value, time


def measures(log, names):
    """Values and times of measures that a log prints once each, by name."""
    found = {}
    for name in names:
        lines = [match for match in MEASURE.finditer(log) if match.group(1) == name]
        if len(lines) != 1:
            raise FigureError(f"{name} printed {len(lines)} times, not once")
        value, time = lines[0].group(2), lines[0].group(3)
        try:
            found[name] = (float(value), None if time is None else float(time))
        except ValueError:
            raise FigureError(f"{name} = {value}{'' if time is None else ' at= ' + time} is not a number") from None
        if not math.isfinite(found[name][0]):
            raise FigureError(f"{name} is not finite")
    return found


def rail_names(prefix=""):
    return [f"{prefix}{node}_{side}_v" for node in NODES for side in ("top", "bottom")]


def check_rails(found, prefix="", ramp=""):
    """Refuse a run in which a node rose more than the margin above its supply or fell as far below VSS."""
    for node in NODES:
        top, top_time = found[f"{prefix}{node}_top_v"]
        bottom, bottom_time = found[f"{prefix}{node}_bottom_v"]
        if top > RAIL_MARGIN:
            raise TransientRailError(ramp, node, "top", top, top_time)
        if bottom < -RAIL_MARGIN:
            raise TransientRailError(ramp, node, "bottom", bottom, bottom_time)


def startup(log):
    """Figures of one run of the start-up deck, after its rails check on both relays."""
    names = list(STARTUP_ROWS) + [name for pair in SETTLED.values() for name in pair]
    names += [name for ramp in RAMPS for name in rail_names(f"{ramp}_")]
    found = measures(log, names)
    for ramp in RAMPS:
        check_rails(found, f"{ramp}_", ramp)
    return {name: found[name][0] for name in names if not name.endswith(("_top_v", "_bottom_v"))}


def rails(log):
    """Settled nodes of one run of the rails deck, after its rails check over the whole run."""
    found = measures(log, list(RAILS_SETTLED) + rail_names())
    check_rails(found)
    return {name: found[name][0] for name in RAILS_SETTLED}


# ----------------------------------------------------------------------------
# Settled state
# ----------------------------------------------------------------------------

def state(load, vdd, cool_frac, hot_margin):
    """cool, tripped or None, from the load gate's output and the interface rows' fractions."""
    if vdd <= 0:
        raise FigureError(f"supply {vdd} V is not positive")
    if load / vdd >= cool_frac:
        return "cool"
    if 1 - load / vdd >= hot_margin:
        return "tripped"
    return None


def expected(temp, trip):
    """The states that a trip sweep's figures allow at temp: a set of cool and tripped."""
    if "trip_c" not in trip:
        return {"cool"}
    if temp > trip["trip_c"]:
        return {"tripped"}
    if "fall_c" in trip and temp < trip["fall_c"]:
        return {"cool"}
    return {"cool", "tripped"}
