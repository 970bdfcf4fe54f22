# ----------------------------------------------------------------------------
# floorplan.py : transistor groups of the relay layout
# ----------------------------------------------------------------------------

from dataclasses import dataclass

from . import netlist, primitives, sizing


class DrawError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Groups
# ----------------------------------------------------------------------------

@dataclass
class Unit:
    device: str
    kind: str
    w: float
    l: float
    drain: str
    gate: str
    source: str


@dataclass
class Group:
    name: str
    kind: str
    bulk: str
    units: list
    matched: bool = False


# resistor models that the layout has a template for
RESISTOR_TEMPLATES = {"sky130_fd_pr__res_xhigh_po_0p35": "xhigh_po", "sky130_fd_pr__res_generic_nd__hv": "nd_hv"}

KINDS = {"sky130_fd_pr__nfet_g5v0d10v5": "nfet", "sky130_fd_pr__pfet_g5v0d10v5": "pfet"}

# matched groups, and the groups of the start-up and output leg
CORE = (("core_p", ("M3", "M4"), True), ("core_n", ("M1", "M2"), False))
APART = (("leg_p", ("M5",)), ("start_n", ("M6", "MS", "MT")), ("comp_n", ("MC",)))


def device_units(sizes, name):
    """One unit a copy, each copy drawn as one finger of the sizing's width and length."""
    size = sizes[name]
    if size["stack"] > 1:
        raise DrawError(f"{name}: a stack of {size['stack']} devices has no template")
    drain, gate, source, _ = next(row[1:] for row in netlist.TRANSISTORS if row[0] == name)
    kind = KINDS[sizing.MOS[name]]
    return [Unit(name, kind, size["w"], size["l"], drain, gate, source) for _ in range(size["copies"])]


def palindrome(devices):
    """Units in an order that reads the same both ways, the device of odd count in the middle.

    The device with more units goes outside, so the smaller one sits at the centre of the row."""
    odd = [name for name, units in devices.items() if len(units) % 2]
    if len(odd) > 1:
        counts = ", ".join(f"{name} {len(devices[name])}" for name in odd)
        raise DrawError(f"no common centroid: more than one device has an odd number of units ({counts})")
    half = []
    for name in sorted(devices, key=lambda name: -len(devices[name])):
        half += devices[name][:len(devices[name]) // 2]
    middle = [devices[odd[0]][-1]] if odd else []
    return half + middle + half[::-1]


def dummy(unit, rail, short=False):
    """A dummy unit on the rail beside a row's end unit; a short one where the group is not matched."""
    length = primitives.MOS_MIN_L / 1000 if short else unit.l
    return Unit("dummy", unit.kind, unit.w, length, rail, rail, rail)


def groups(sizes):
    """The transistor groups of a sizing, or DrawError for one that the templates cannot draw."""
    found = []
    for name, members, required in CORE:
        devices = {member: device_units(sizes, member) for member in members}
        widths = {member: units[0].w for member, units in devices.items()}
        kinds = {units[0].kind for units in devices.values()}
        bulk = "VDD" if kinds == {"pfet"} else "VSS"
        if len(set(widths.values())) > 1:
            if required:
                shown = " and ".join(f"{member} {width:g} um" for member, width in widths.items())
                raise DrawError(f"{' and '.join(members)} must share one unit width for the mirror group, not {shown}")
            units = [unit for units in devices.values() for unit in units]
            found.append(Group(name, kinds.pop(), bulk, [dummy(units[0], bulk, True), *units, dummy(units[-1], bulk, True)]))
            continue
        row = palindrome(devices)
        found.append(Group(name, kinds.pop(), bulk, [dummy(row[0], bulk), *row, dummy(row[-1], bulk)], matched=True))
    for name, members in APART:
        units = [unit for member in members if member in sizes for unit in device_units(sizes, member)]
        if not units:
            continue
        kind = units[0].kind
        bulk = "VDD" if kind == "pfet" else "VSS"
        found.append(Group(name, kind, bulk, [dummy(units[0], bulk, True), *units, dummy(units[-1], bulk, True)]))
    return found
