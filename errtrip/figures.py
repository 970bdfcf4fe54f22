# ----------------------------------------------------------------------------
# figures.py : trip bench figures from the sweep data
# ----------------------------------------------------------------------------

import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

# vectors of bench trip's sweeps, in the order the deck writes them
COLUMNS = ("s", "out", "load", "supply", "load_supply", "x", "y", "d")

# node voltages of a sweep; the two supply branches are currents
NODES = ("s", "out", "load", "x", "y", "d")

# rated die range in C
RATED = (-40.0, 150.0)

# smallest single-step rise of S that counts as the core's jump, in V
JUMP_S = 0.1

# how far a node may lie outside the rails before the point is a failed run, in V
RAIL_MARGIN = 0.3


class FigureError(ValueError):
    pass


class RailError(FigureError):
    """A sweep point with a node outside the rails, which is no solution of the circuit."""

    def __init__(self, sweep, temp, node, value):
        super().__init__(f"{sweep} sweep at {temp:g} C: node {node} at {value:.4g} V lies outside the rails")
        self.sweep, self.temp, self.node, self.value = sweep, temp, node, value


@dataclass
class Sweep:
    temp: list
    s: list
    out: list
    load: list
    supply: list
    load_supply: list
    x: list
    y: list
    d: list


def rows(path, count, scale="temperature", error=FigureError):
    """Rows of a wrdata file with count vectors, each beside its own copy of the scale."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise error(f"{path}: no sweep data") from None
    found = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise error(f"{path}:{number}: not a row of numbers: {line.strip()[:60]}") from None
        if len(values) != 2 * count:
            raise error(f"{path}:{number}: {len(values)} columns, not {2 * count}")
        if any(not math.isfinite(value) for value in values):
            raise error(f"{path}:{number}: a value is not finite")
        if any(values[2 * k] != values[0] for k in range(count)):
            raise error(f"{path}:{number}: the vectors do not share one {scale}")
        found.append(values)
    return found


def read(path):
    """A sweep written by ngspice's wrdata, one scale and value pair a vector."""
    rows_found = rows(path, len(COLUMNS))
    if len(rows_found) < 2:
        raise FigureError(f"{Path(path)}: fewer than two points")
    columns = list(zip(*rows_found))
    return Sweep(list(columns[0]), *(list(columns[2 * k + 1]) for k in range(len(COLUMNS))))


def check_rails(name, sweep, vdd):
    """Refuse the first point, in sweep order, where a node lies outside the rails."""
    for k, temp in enumerate(sweep.temp):
        for node in NODES:
            values = getattr(sweep, node)
            if not -RAIL_MARGIN <= values[k] <= vdd + RAIL_MARGIN:
                raise RailError(name, temp, node, values[k])


def jump(temp, s, rising):
    """Index of the point just before the core's jump, or None when S never jumps."""
    steps = [(s[k + 1] - s[k]) * (1 if rising else -1) for k in range(len(s) - 1)]
    found = [k for k, step in enumerate(steps) if step >= JUMP_S]
    if len(found) > 1:
        where = ", ".join(f"{temp[k]:g} C" for k in found[:4])
        raise FigureError(f"S {'rises' if rising else 'falls'} by {JUMP_S} V or more more than once ({where}), so the sweep left its branch")
    return found[0] if found else None


def _counted(sweep, indices, edge):
    """Points inside the rated range, and the point at the jump wherever it lies."""
    kept = [k for k in indices if RATED[0] <= sweep.temp[k] <= RATED[1]]
    if edge is not None and edge not in kept:
        kept.append(edge)
    return kept


def compute(up, down, vdd):
    """The trip figures, as a dict. Figures that need a jump are absent without one."""
    if up.temp[0] > up.temp[-1] or down.temp[0] < down.temp[-1]:
        raise FigureError("the up sweep must rise and the down sweep fall in temperature")
    if vdd <= 0:
        raise FigureError(f"supply {vdd} V is not positive")

    # ngspice can accept a restarted operating point that is no solution
    check_rails("up", up, vdd)
    check_rails("down", down, vdd)

    rise, fall = jump(up.temp, up.s, True), jump(down.temp, down.s, False)
    figures = {}

    # branches of each sweep
    if rise is None:
        cool_up, hot_up = range(len(up.temp)), range(0)
    else:
        cool_up, hot_up = range(rise + 1), range(rise + 1, len(up.temp))
        figures["trip_c"] = (up.temp[rise] + up.temp[rise + 1]) / 2
        figures["jump_v"] = up.out[rise + 1] - up.out[rise]
    if fall is None:
        hot_down, cool_down = range(len(down.temp)), range(0)
        if rise is None:
            hot_down, cool_down = range(0), range(len(down.temp))
    else:
        hot_down, cool_down = range(fall + 1), range(fall + 1, len(down.temp))
        figures["fall_c"] = (down.temp[fall] + down.temp[fall + 1]) / 2
    if "trip_c" in figures and "fall_c" in figures:
        figures["hysteresis_c"] = figures["trip_c"] - figures["fall_c"]

    # worst over each branch
    cool = [(up, k) for k in _counted(up, cool_up, rise)] + [(down, k) for k in _counted(down, cool_down, None if fall is None else fall + 1)]
    hot = [(up, k) for k in _counted(up, hot_up, None if rise is None else rise + 1)] + [(down, k) for k in _counted(down, hot_down, fall)]
    if cool:
        figures["idd_low_ua"] = max(-sweep.supply[k] for sweep, k in cool) * 1e6
        figures["load_cool_frac"] = min(sweep.load[k] for sweep, k in cool) / vdd
    if hot and rise is not None:
        figures["idd_high_ua"] = max(-sweep.supply[k] for sweep, k in hot) * 1e6
        figures["load_hot_margin"] = 1 - max(sweep.load[k] for sweep, k in hot) / vdd
    figures["iload_ua"] = max(-value for sweep in (up, down) for value in sweep.load_supply) * 1e6
    return figures


def report(folder, vdd):
    folder = Path(folder)
    figures = compute(read(folder / "trip_up.txt"), read(folder / "trip_down.txt"), vdd)
    return "".join(f"{name} = {value:.6g}\n" for name, value in figures.items())


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR", ".")
    try:
        vdd = float(argv[1] if len(argv) > 1 else os.environ["SIGNOFF_VDD"])
        sys.stdout.write(report(folder, vdd))
    except (FigureError, KeyError, ValueError) as error:
        sys.stderr.write(f"error: trip figures: {error}\n")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
