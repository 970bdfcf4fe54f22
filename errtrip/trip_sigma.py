# ----------------------------------------------------------------------------
# trip_sigma.py : predicted trip sigma from device mismatch
# ----------------------------------------------------------------------------

import math

from . import mismatch, model, netlist

# relative current step of the finite differences, and the fold's resolution
STEP = 0.02
RESOLUTION = 0.002

# point of the model that holds each node's voltage
NODES = {"S": "s", "X": "x", "Y": "y", "D": "d", "G": "sense"}


class SigmaError(ValueError):
    pass


def sensitivity(sizes, data, name, step=STEP, point=("tt", "typ", "typ", 3.3), resolution=RESOLUTION):
    """Trip move in C for 1 % more current in every unit of one device, by central difference."""
    trips = []
    for sign in (1, -1):
        relay = model.Relay(sizes, data, *point, scales={name: 1 + sign * step})
        trip = relay.fold(resolution)
        if trip is None:
            raise SigmaError(f"{name}: no trip inside the sweep with its current moved by {sign * 100 * step:+g} %")
        trips.append(trip)
    return (trips[0] - trips[1]) / (2 * 100 * step)


def gate_voltages(relay, temp):
    """Gate-source voltage of every transistor at the cool point, magnitude, in V."""
    cool, _ = relay.states(temp)
    if cool is None:
        raise SigmaError(f"no cool point at {temp:.2f} C")
    voltage = {"VSS": 0.0, "VDD": relay.vdd, **{node: float(cool[key]) for node, key in NODES.items()}}
    found = {}
    for name, _, gate, source, _ in netlist.TRANSISTORS:
        if name in relay.devices:
            found[name] = abs(voltage[gate] - voltage[source])
    return found


def predict(sizes, data, unit_sigma, resistor_sigma, point=("tt", "typ", "typ", 3.3), step=STEP):
    """Trip sigma in C and each device's part, largest share first.

    unit_sigma(name, kind, w, l, vgs, temp) gives one unit's relative current sigma in % at the
    cool point just below the trip. A device of
    n units draws n independent units, so its sigma is the unit's over the root of n.
    resistor_sigma(name, size) gives a resistor's relative value sigma in %."""
    relay = model.Relay(sizes, data, *point)
    trip = relay.fold(RESOLUTION)
    if trip is None:
        raise SigmaError("no trip inside the sweep")
    below = trip - 0.1
    gates = gate_voltages(relay, below)
    parts = []
    for name, device in relay.devices.items():
        kind = model.KINDS[model.sizing.DEVICES[name]]
        unit = unit_sigma(name, kind, device.w, device.l, gates[name], below)
        if not (isinstance(unit, float) and math.isfinite(unit) and unit >= 0):
            raise SigmaError(f"{name}: unit sigma {unit!r} is not a figure")
        sigma = unit / math.sqrt(device.copies)
        slope = sensitivity(sizes, data, name, step, point)
        parts.append({"device": name, "vgs_v": gates[name], "sensitivity_c_per_pct": slope,
                      "sigma_pct": sigma, "variance_c2": (slope * sigma) ** 2})
    for name in ("R1", "R2", "RS"):
        if name not in sizes:
            continue
        sigma = resistor_sigma(name, sizes[name])
        if not (isinstance(sigma, float) and math.isfinite(sigma) and sigma >= 0):
            raise SigmaError(f"{name}: sigma {sigma!r} is not a figure")
        slope = sensitivity(sizes, data, name, step, point)
        parts.append({"device": name, "vgs_v": None, "sensitivity_c_per_pct": slope,
                      "sigma_pct": sigma, "variance_c2": (slope * sigma) ** 2})
    total = sum(part["variance_c2"] for part in parts)
    for part in parts:
        part["share"] = part["variance_c2"] / total if total else 0.0
    parts.sort(key=lambda part: -part["variance_c2"])
    return {"trip_c": trip, "trip_sigma_c": math.sqrt(total), "devices": parts}


def from_fit(sizes, data, law, library="kit", point=("tt", "typ", "typ", 3.3), temp=None):
    """predict() with the sigmas of the mismatch fit (data/fit/mismatch.json) under one model set.

    The transistor law is taken at the trip unless temp names another temperature (27 C is the
    fit's own)."""
    def unit(name, kind, w, l, vgs, at):
        return mismatch.relative_sigma(law, kind, w, l, vgs, library, at if temp is None else temp)

    def resistor(name, size):
        try:
            measured = law["resistors"][library][size["model"]]
        except (KeyError, TypeError):
            raise SigmaError(f"{name}: the mismatch fit holds no {size['model']} under the {library} set") from None
        # an area law over one segment, and independent segments in series and strings in parallel
        segment = size["l"] / size["segments"]
        pieces = size["segments"] * size.get("parallel", 1)
        return float(measured["sigma_pct"] * math.sqrt(measured["l_um"] / segment) / math.sqrt(pieces))

    return predict(sizes, data, unit, resistor, point)


def table(found):
    lines = [f"{'Device':<8}{'VGS V':>8}{'C per 1 %':>11}{'sigma %':>9}{'share':>8}"]
    for part in found["devices"]:
        gate = "-" if part["vgs_v"] is None else f"{part['vgs_v']:.3f}"
        lines.append(f"{part['device']:<8}{gate:>8}{part['sensitivity_c_per_pct']:>11.3f}"
                     f"{part['sigma_pct']:>9.3f}{100 * part['share']:>7.1f}%")
    return "\n".join(lines)
