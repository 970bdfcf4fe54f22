# ----------------------------------------------------------------------------
# matching.py : matched groups read back from a built layout
# ----------------------------------------------------------------------------

from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from . import primitives

# one placement step, in um
STEP = primitives.PITCH / 1000


class MatchError(ValueError):
    pass


@dataclass(frozen=True)
class Transistor:
    kind: str
    w: float
    l: float
    x: float
    y: float
    source: str
    gate: str
    drain: str

    def on(self, net):
        return self.source == net and self.gate == net and self.drain == net


# ----------------------------------------------------------------------------
# Extraction
# ----------------------------------------------------------------------------

def _read(path):
    if not path.is_file():
        raise MatchError(f"{path}: no layout")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise MatchError(f"{path}: not a layout ({error})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise MatchError(f"{path}: {len(tops)} top cells")
    return layout, tops


def extract(gds):
    """Transistors of a flat GDS with their nets, and the boxes of its tap rings, in um.

    The extraction keeps only what the checks below need. Resistor bodies do not conduct, so
    R2's ends stay separate nets, and only the met3 labels name nets."""
    path = Path(gds)
    layout, tops = _read(path)
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, tops[0], []))

    def layer(name):
        number = primitives.LAYERS[name]
        return l2n.make_layer(layout.layer(*number), name)

    nwell, diff, tap, poly = layer("nwell"), layer("diff"), layer("tap"), layer("poly")
    conductors = [layer(name) for name in ("licon", "li", "mcon", "met1", "via", "met2", "via2", "met3")]
    labels = l2n.make_text_layer(layout.layer(*primitives.LAYERS["met3_label"]), "met3_label")

    # devices
    gate = poly & diff
    contacts = diff - gate - layer("diff_res")
    regions = {"pgate": gate & nwell, "ngate": gate - nwell, "psd": contacts & nwell, "nsd": contacts - nwell,
               "wiring": poly - layer("poly_res")}
    for name, region in regions.items():
        l2n.register(region, name)
    for kind, prefix in (("pfet", "p"), ("nfet", "n")):
        l2n.extract_devices(kdb.DeviceExtractorMOS3Transistor(kind),
                            {"SD": regions[f"{prefix}sd"], "G": regions[f"{prefix}gate"], "P": regions["wiring"]})

    # connectivity
    licon = conductors[0]
    for region in (regions["psd"], regions["nsd"], tap, regions["wiring"]):
        l2n.connect(region)
        l2n.connect(region, licon)
    for lower, upper in zip(conductors, conductors[1:]):
        l2n.connect(lower)
        l2n.connect(lower, upper)
    l2n.connect(conductors[-1])
    l2n.connect(conductors[-1], labels)
    l2n.extract_netlist()

    circuit = next(l2n.netlist().each_circuit_top_down())
    name = lambda net: net.expanded_name() if net else "?"
    found = []
    for device in circuit.each_device():
        source, gate_net, drain = (device.net_for_terminal(index) for index in range(3))
        where = device.trans.disp
        found.append(Transistor(device.device_class().name, round(device.parameter("W"), 4),
                                round(device.parameter("L"), 4), round(where.x, 4), round(where.y, 4),
                                name(source), name(gate_net), name(drain)))

    rings = []
    for polygon in kdb.Region(tops[0].begin_shapes_rec(layout.layer(*primitives.LAYERS["tap"]))).merged().each():
        if polygon.holes():
            box = polygon.bbox().to_dtype(layout.dbu)
            rings.append((box.left, box.bottom, box.right, box.top))
    return found, rings


# ----------------------------------------------------------------------------
# Groups
# ----------------------------------------------------------------------------

def ringed(transistors, rings):
    """Transistors grouped by the innermost tap ring around each; one outside every ring is an error."""
    groups = {}
    for transistor in transistors:
        around = [ring for ring in rings
                  if ring[0] < transistor.x < ring[2] and ring[1] < transistor.y < ring[3]]
        if not around:
            raise MatchError(f"{transistor.kind} {transistor.w:g}/{transistor.l:g} at ({transistor.x:g}, "
                             f"{transistor.y:g}) um sits in no guard ring")
        innermost = min(around, key=lambda ring: (ring[2] - ring[0]) * (ring[3] - ring[1]))
        groups.setdefault(innermost, []).append(transistor)
    return [sorted(units, key=lambda unit: (unit.y, unit.x)) for _, units in sorted(groups.items())]


def rail(group):
    return "VDD" if group[0].kind == "pfet" else "VSS"


def open_ends(group):
    """The ends of a group's row that do not hold a dummy on the group's rail: '', 'left', 'right' or both."""
    if not group:
        raise MatchError("an empty group")
    row = sorted(group, key=lambda unit: unit.x)
    missing = [side for side, unit in (("left", row[0]), ("right", row[-1])) if not unit.on(rail(group))]
    return " and ".join(missing)


def mirror(transistors, rings):
    """M3's and M4's units of the PMOS mirror, told apart by their drains.

    The mirror group is the ring of PMOS units that share one gate net besides their dummies. M3's
    drain (node Y) drives a gate elsewhere in the block, and M4's (node D) drives none."""
    gates = {unit.gate for unit in transistors}
    for group in ringed(transistors, rings):
        if group[0].kind != "pfet":
            continue
        active = [unit for unit in group if not unit.on("VDD")]
        if len(active) < 2 or len({unit.gate for unit in active}) != 1:
            continue
        drains = {}
        for unit in active:
            drain = unit.drain if unit.source == "VDD" else unit.source
            drains.setdefault(drain, []).append(unit)
        if len(drains) != 2:
            raise MatchError(f"the mirror group has {len(drains)} drain nets, not 2")
        driving = [net for net in drains if net in gates]
        if len(driving) != 1:
            raise MatchError(f"{len(driving)} of the mirror's drain nets drive a gate, not 1")
        m3 = drains[driving[0]]
        m4 = next(units for net, units in drains.items() if net != driving[0])
        return m3, m4
    raise MatchError("no PMOS mirror group in the layout")


def centroid(units):
    if not units:
        raise MatchError("no units")
    return (sum(unit.x for unit in units) / len(units), sum(unit.y for unit in units) / len(units))


def centroid_offset(first, second):
    """Distance in um between the centroids of two sets of units."""
    (x0, y0), (x1, y1) = centroid(first), centroid(second)
    return ((x0 - x1) ** 2 + (y0 - y1) ** 2) ** 0.5


# ----------------------------------------------------------------------------
# Resistors
# ----------------------------------------------------------------------------

def resistor_bodies(gds):
    """Boxes of R2's and R1's bodies, in um, end dummies left out.

    R2 is every res_generic_nd__hv body. R1 is the row of xhigh_po bodies inside the tap ring
    that holds R2 (RS has a ring of its own)."""
    path = Path(gds)
    layout, tops = _read(path)

    def boxes(name):
        region = kdb.Region(tops[0].begin_shapes_rec(layout.layer(*primitives.LAYERS[name]))).merged()
        return sorted((box.left, box.bottom, box.right, box.top)
                      for box in (polygon.bbox().to_dtype(layout.dbu) for polygon in region.each()))

    diffusion = boxes("diff_res")
    if len(diffusion) < 3:
        raise MatchError(f"{path}: {len(diffusion)} res_generic_nd__hv bodies, not R2 with its two dummies")
    rings = [hole for hole in _ring_holes(layout, tops[0])
             if all(hole[0] < body[0] and body[2] < hole[2] and hole[1] < body[1] and body[3] < hole[3]
                    for body in diffusion)]
    if not rings:
        raise MatchError(f"{path}: R2 sits in no tap ring")
    hole = min(rings, key=lambda box: (box[2] - box[0]) * (box[3] - box[1]))
    poly = [box for box in boxes("poly_res")
            if hole[0] < box[0] and box[2] < hole[2] and hole[1] < box[1] and box[3] < hole[3]]
    if len(poly) < 3:
        raise MatchError(f"{path}: {len(poly)} xhigh_po bodies beside R2, not R1 with its two dummies")
    return {"R2": diffusion[1:-1], "R1": poly[1:-1]}


def _ring_holes(layout, top):
    holes = []
    for polygon in kdb.Region(top.begin_shapes_rec(layout.layer(*primitives.LAYERS["tap"]))).merged().each():
        for index in range(polygon.holes()):
            box = kdb.Polygon(list(polygon.each_point_hole(index))).bbox().to_dtype(layout.dbu)
            holes.append((box.left, box.bottom, box.right, box.top))
    return holes


def resistor_offset(gds):
    """Horizontal and vertical distance in um from R2's body centroid to R1's, weighted by area."""
    bodies = resistor_bodies(gds)
    centres = {}
    for name, boxes in bodies.items():
        areas = [(box[2] - box[0]) * (box[3] - box[1]) for box in boxes]
        total = sum(areas)
        centres[name] = (sum(area * (box[0] + box[2]) / 2 for area, box in zip(areas, boxes)) / total,
                         sum(area * (box[1] + box[3]) / 2 for area, box in zip(areas, boxes)) / total)
    return centres["R1"][0] - centres["R2"][0], centres["R1"][1] - centres["R2"][1]


def check(gds, step=STEP):
    """Problems of a built layout's matching, as lines; none where M3 and M4 share a centroid and every group ends in dummies."""
    return problems(*extract(gds), step=step)


def problems(transistors, rings, step=STEP):
    found = []
    for group in ringed(transistors, rings):
        ends = open_ends(group)
        if ends:
            shapes = ", ".join(sorted({f"{unit.w:g}/{unit.l:g}" for unit in group}))
            found.append(f"the {group[0].kind} group of {shapes} um lacks a dummy at its {ends} end")
    m3, m4 = mirror(transistors, rings)
    offset = centroid_offset(m3, m4)
    if offset > step:
        found.append(f"M3's and M4's centroids lie {offset:.3f} um apart, more than {step:g} um")
    return found
