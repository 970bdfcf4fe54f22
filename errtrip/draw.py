# ----------------------------------------------------------------------------
# draw.py : relay layout on laygo2 grids
# ----------------------------------------------------------------------------

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from laygo2.object.database import Design
from laygo2.object.physical import Rect

from . import matching, netlist, primitives, sizing, tech
from .floorplan import RESISTOR_TEMPLATES, DrawError, groups
from .tech import gds

SIZING = "data/size/relay.json"
GDS = "build/relay/relay.gds"
CELL = "relay"
PITCH = tech.PITCH

# spaces in tracks
GROUP_GAP = 6
WELL_GAP = 9
TRUNK_GAP = 3
MARGIN = 1


# ----------------------------------------------------------------------------
# Block
# ----------------------------------------------------------------------------

@dataclass
class Block:
    """The design with its templates and grids, and the met2 rows taken so far."""
    templates: object
    grids: object
    design: Design = field(default_factory=lambda: Design(name=CELL, libname="errtrip"))
    rows: dict = field(default_factory=dict)
    stubs: list = field(default_factory=list)
    count: int = 0

    def name(self, prefix):
        self.count += 1
        return f"{prefix}{self.count}"

    def instance(self, template, x, y, **params):
        """A template's instance with its lower left corner at (x, y) in nm."""
        made = self.templates[template].generate(name=self.name(template), params=params)
        made.xy = np.array([x, y])
        self.design.append(made)
        return made

    def rect(self, layer, x0, y0, x1, y1):
        self.design.append(Rect(xy=np.array([[min(x0, x1), min(y0, y1)], [max(x0, x1), max(y0, y1)]]),
                                layer=[layer, "drawing"], name=self.name("rect")))

    def via(self, grid, x, y):
        """A via of a routing grid at a physical point, which must lie on the grid."""
        routing = self.grids[grid]
        mn = routing.mn[[x, y]]
        if any(value is None for value in mn):
            raise DrawError(f"via at ({x}, {y}) nm is off the {grid} grid")
        made = routing.via(mn=[int(value) for value in mn])
        made.name = self.name("via")
        self.design.append(made)

    def track(self, net, y, x0, x1):
        """A met2 wire from x0 to x1 at y, refused where it would meet another net's wire on that row."""
        low, high = min(x0, x1), max(x0, x1)
        for other, start, end in self.rows.get(y, []):
            if other != net and low < end + PITCH and start < high + PITCH:
                raise DrawError(f"met2 of {net} at y {y / 1000:g} um meets {other}")
        self.rows.setdefault(y, []).append((net, low, high))
        half = tech.MET2_WIDTH // 2
        self.rect("met2", low - half - 40, y - half, high + half + 40, y + half)

    def free_row(self, net, rows, x0, x1):
        for y in rows:
            if all(other == net or not (min(x0, x1) < end + PITCH and start < max(x0, x1) + PITCH)
                   for other, start, end in self.rows.get(y, [])):
                return y
        raise DrawError(f"no free met2 row for {net} between x {x0 / 1000:g} and {x1 / 1000:g} um")


def snap_up(value):
    return -(-int(value) // PITCH) * PITCH


def snap_down(value):
    return int(value) // PITCH * PITCH


def pin_box(instance, name):
    x0, y0 = instance.pins[name].xy[0]
    x1, y1 = instance.pins[name].xy[1]
    return int(min(x0, x1)), int(min(y0, y1)), int(max(x0, x1)), int(max(y0, y1))


def centre_x(box):
    x = (box[0] + box[2]) // 2
    if x % PITCH:
        raise DrawError(f"pin centre at x {x} nm is off the track pitch")
    return x


# ----------------------------------------------------------------------------
# Transistor groups
# ----------------------------------------------------------------------------

def ring_thickness(kind):
    probe = primitives.tap_ring(kind, 10 * PITCH, 10 * PITCH)
    return (probe.width - 10 * PITCH) // 2


def unit_params(unit, reach=0):
    return {"width_um": unit.w, "length_um": unit.l, "reach_nm": reach}


def draw_group(block, group, x, y):
    """Draws a group with its ring's lower left corner near (x, y); returns its tracks and outer box.

    Inside the ring the source and drain tracks lie below the row and the gate tracks above it. Every
    column reaches down across all the source and drain tracks, so each needs only its via."""
    ring_kind = "ntap" if group.kind == "pfet" else "ptap"
    template = "pmos" if group.kind == "pfet" else "nmos"
    thickness = ring_thickness(ring_kind)
    hole_x = snap_up(x + thickness)
    hole_y = snap_up(y + thickness)

    # tracks, the bulk lowest
    order = lambda net: (net != group.bulk, net)
    lower = sorted({net for unit in group.units for net in (unit.source, unit.drain)}, key=order)
    upper = sorted({unit.gate for unit in group.units}, key=order)
    lower_y = {net: hole_y + (MARGIN + index) * PITCH for index, net in enumerate(lower)}
    row_y = hole_y + (MARGIN + len(lower)) * PITCH
    reach_to = hole_y + MARGIN * PITCH - 200

    # units
    placed = []
    left = hole_x + MARGIN * PITCH
    for unit in group.units:
        probe = primitives.mos(unit.kind, unit.w, unit.l)
        diffusion = row_y + primitives.MOS_BOTTOM
        reach = diffusion - reach_to
        made = block.instance(template, left, diffusion - max(primitives.MOS_BOTTOM, reach), **unit_params(unit, reach))
        placed.append((unit, made))
        left += probe.width
    row_top = max(int(made.bbox[1][1]) for _, made in placed)
    upper_y = {net: snap_up(row_top) + (1 + index) * PITCH for index, net in enumerate(upper)}
    hole_top = snap_up(row_top) + (1 + len(upper) + MARGIN) * PITCH
    hole_right = left + MARGIN * PITCH

    # ring, and the well of a PMOS group
    ring = block.instance(f"{ring_kind}_ring", hole_x - thickness, hole_y - thickness,
                          inner_width_nm=hole_right - hole_x, inner_height_nm=hole_top - hole_y)
    outer = [int(value) for value in (*ring.bbox[0], *ring.bbox[1])]
    if group.kind == "pfet":
        grow = primitives.NWELL_ENCLOSURE
        block.rect("nwell", outer[0] - grow, outer[1] - grow, outer[2] + grow, outer[3] + grow)
        block.rect("hvi", outer[0] - grow, outer[1] - grow, outer[2] + grow, outer[3] + grow)

    # column and gate vias
    ends = {}
    for unit, made in placed:
        for terminal, net in (("S", unit.source), ("D", unit.drain)):
            column = centre_x(pin_box(made, terminal))
            block.via("m1m2", column, lower_y[net])
            ends.setdefault(net, []).append(column)
        pad = pin_box(made, "G")
        column = centre_x(pad)
        half = tech.MET1_WIDTH // 2
        block.rect("met1", column - half, (pad[1] + pad[3]) // 2, column + half, upper_y[unit.gate] + 200)
        block.via("m1m2", column, upper_y[unit.gate])
        ends.setdefault(unit.gate, []).append(column)

    # ring tie where the bulk track crosses the ring's right side
    tie = snap_down(outer[2] - thickness // 2)
    block.via("m1m2", tie, lower_y[group.bulk])
    ends[group.bulk].append(tie)

    tracks = [(net, track, min(ends[net])) for net, track in [*lower_y.items(), *upper_y.items()]]
    return placed, tracks, outer


# ----------------------------------------------------------------------------
# Resistors
# ----------------------------------------------------------------------------

@dataclass
class Strips:
    name: str
    template: str
    params: dict
    segments: int
    first: str
    last: str
    dummies: bool
    parallel: int = 1


def strips(sizes, name, dummies):
    size = sizes[name]
    template = RESISTOR_TEMPLATES.get(size["model"])
    if template is None:
        raise DrawError(f"{name}: no template for {size['model']}")
    length = round(size["l"] / size["segments"], 4)
    params = {"length_um": length} if template == "xhigh_po" else {"width_um": size["w"], "length_um": length}
    first, last = next(row[1:] for row in netlist.RESISTORS if row[0] == name)
    return Strips(name, template, params, size["segments"], first, last, dummies, size.get("parallel", 1))


def cell_of(strip):
    return primitives.xhigh_po(**strip.params) if strip.template == "xhigh_po" else primitives.nd_hv(**strip.params)


def draw_field(block, arrays, x, y, rail="VSS"):
    """Resistor arrays side by side in one p-tap ring, each strip upright and chained in series.

    Returns the pins of each array's two ends, the ring's own pin and the outer box."""
    thickness = ring_thickness("ptap")
    hole_x = snap_up(x + thickness)
    hole_y = snap_up(y + thickness)
    bottom = hole_y + MARGIN * PITCH
    left = hole_x + MARGIN * PITCH
    cells = [cell_of(array) for array in arrays]
    height = max(cell.height for cell in cells)
    ends = []
    dummy_heads = []
    for index, (array, cell) in enumerate(zip(arrays, cells)):
        if index:
            left += primitives.XHIGH_PO_SPACE
            left = snap_up(left)

        # a shorter array is centred on the tallest, so that their centroids share one height
        lift = snap_down((height - cell.height) // 2)
        count = array.segments * array.parallel + (2 if array.dummies else 0)
        made = [block.instance(array.template, left + k * cell.width, bottom + lift, **array.params)
                for k in range(count)]
        left += count * cell.width
        row = made[1:-1] if array.dummies else made
        if array.dummies:
            dummy_heads += [pin_box(made[0], "A"), pin_box(made[0], "B"), pin_box(made[-1], "A"), pin_box(made[-1], "B")]

        # strings side by side, each chained in series by links top and bottom in turn; every
        # string's two ends go to the trunks, which put the strings in parallel
        for string in range(array.parallel):
            chain = row[string * array.segments:(string + 1) * array.segments]
            for k in range(len(chain) - 1):
                head = "B" if k % 2 == 0 else "A"
                first, second = pin_box(chain[k], head), pin_box(chain[k + 1], head)
                block.rect("met1", first[0], first[1], second[2], first[3])
            last_head = "B" if len(chain) % 2 else "A"
            ends.append((array.first, pin_box(chain[0], "A")))
            ends.append((array.last, pin_box(chain[-1], last_head)))

    hole_right = left + MARGIN * PITCH
    hole_top = bottom + height + MARGIN * PITCH
    ring = block.instance("ptap_ring", hole_x - thickness, hole_y - thickness,
                          inner_width_nm=hole_right - hole_x, inner_height_nm=hole_top - hole_y)
    outer = [int(value) for value in (*ring.bbox[0], *ring.bbox[1])]

    # dummy strips tied at both heads straight down or up to the ring
    for box in dummy_heads:
        low = (box[1] + box[3]) // 2 < (outer[1] + outer[3]) // 2
        edge = outer[1] + thickness // 2 if low else outer[3] - thickness // 2
        block.rect("met1", box[0], min(box[1], edge), box[2], max(box[3], edge))
    return ends, outer


def head_rows(box):
    """met2 rows that a via on a head's metal can take, innermost last.

    A head too short to hold a via on a row gets the two rows nearest its middle, and the met1
    is stretched to the via (see stretch)."""
    rows = list(range(snap_up(box[1] + 160), box[3] - 160 + 1, PITCH))
    if rows:
        return rows
    middle = (box[1] + box[3]) // 2
    return sorted((snap_down(middle), snap_up(middle)), key=lambda row: abs(row - middle))


def stretch(block, box, column, row):
    """met1 from a head's metal to cover a via1 at (column, row)."""
    if box[1] <= row - 160 and row + 160 <= box[3]:
        return
    half = tech.MET1_WIDTH // 2
    block.rect("met1", column - half, min(box[1], row - 160), column + half, max(box[3], row + 160))


# ----------------------------------------------------------------------------
# Floorplan and routing
# ----------------------------------------------------------------------------

NETS = ("VDD", "VSS", "OUT", "X", "Y", "S", "D", "G")


def draw(sizes, kit="sky130A"):
    """The relay on laygo2 grids: (design, ports, report)."""
    templates = tech.load_templates(kit)
    block = Block(templates, tech.load_grids(templates, kit))
    transistor_groups = groups(sizes)
    gap = GROUP_GAP * PITCH

    # start-up pull-up and output leg side by side at the bottom, then the rest of the column
    links = []
    boxes = {}
    tracks = []
    placed_groups = {}
    right = 0
    top = 0

    def place(group, x, y):
        grow = primitives.NWELL_ENCLOSURE if group.kind == "pfet" else 0
        placed, found, outer = draw_group(block, group, x + grow, y + grow)
        placed_groups[group.name] = (group, placed, outer)
        tracks.extend(found)
        boxes[group.name] = outer
        return [outer[0] - grow, outer[1] - grow, outer[2] + grow, outer[3] + grow]

    x = 0
    if "RS" in sizes:
        ends, outer = draw_field(block, [strips(sizes, "RS", False)], 0, 0)
        links += [(net, box, "right") for net, box in ends]
        links.append(("VSS", ring_side(outer, "right"), "right"))
        boxes["RS"] = outer
        x = outer[2] + gap
        right, top = outer[2], outer[3]
    by_name = {group.name: group for group in transistor_groups}
    outer = place(by_name["leg_p"], x, 0)
    right, top = max(right, outer[2]), max(top, outer[3])

    # The compensation capacitor fills the corner above the output leg.
    if "comp_n" in by_name:
        outer = place(by_name["comp_n"], x, outer[3] + WELL_GAP * PITCH)
        right, top = max(right, outer[2]), max(top, outer[3])

    y = top + WELL_GAP * PITCH
    for name in ("start_n", "core_p", "core_n"):
        group = by_name[name]
        outer = place(group, 0, y)
        right = max(right, outer[2])
        y = outer[3] + (WELL_GAP * PITCH if group.kind == "pfet" else gap)

    # trunks, one a net, on met3
    first_trunk = -(-(right + TRUNK_GAP * PITCH) // tech.TRUNK_PITCH) * tech.TRUNK_PITCH
    trunk_x = {net: first_trunk + index * tech.TRUNK_PITCH for index, net in enumerate(NETS)}

    # R2 and R1 side by side right of the trunks
    field_x = trunk_x[NETS[-1]] + TRUNK_GAP * PITCH
    ends, outer = draw_field(block, [strips(sizes, "R2", True), strips(sizes, "R1", True)], field_x, 0)
    boxes["field"] = outer
    links += [(net, box, "left") for net, box in ends]
    links.append(("VSS", ring_side(outer, "left"), "left"))

    # group tracks to the trunks
    reach = {net: [] for net in NETS}
    for net, row, start in tracks:
        block.track(net, row, start, trunk_x[net])
        block.via("m2m3", trunk_x[net], row)
        reach[net].append(row)

    # resistor ends and ring ties to the trunks
    for net, box, side in links:
        column = centre_x(box)
        row = block.free_row(net, head_rows(box), column, trunk_x[net])
        stretch(block, box, column, row)
        block.via("m1m2", column, row)
        block.track(net, row, column, trunk_x[net])
        block.via("m2m3", trunk_x[net], row)
        reach[net].append(row)

    # trunks and ports
    top = max(box[3] for box in boxes.values())
    ports = {}
    half = tech.MET3_WIDTH // 2
    for net in NETS:
        if not reach[net]:
            raise DrawError(f"net {net} reaches no trunk")
        low = min(reach[net]) - 300
        high = top if net in netlist.PORTS else max(reach[net]) + 300
        block.rect("met3", trunk_x[net] - half, low, trunk_x[net] + half, high)
        if net in netlist.PORTS:
            ports[net] = ("met3", (trunk_x[net] - half, high - 2 * half, trunk_x[net] + half, high))
    return block, ports, {"boxes": boxes, "groups": placed_groups}


def ring_side(outer, side):
    """A met1 box down the middle of a ring's left or right side, for a tie."""
    thickness = ring_thickness("ptap")
    x = outer[0] + thickness // 2 if side == "left" else outer[2] - thickness // 2
    x = snap_down(x) if side == "right" else snap_up(x)
    return (x - 130, outer[1] + thickness, x + 130, outer[3] - thickness)


def write(sizing_path=SIZING, out=GDS, kit="sky130A"):
    sizes = sizing.load(sizing_path)
    block, ports, _ = draw(sizes, kit)
    written = gds.write(block.design, out, CELL, ports)

    # the matching is judged from the written layout, not from the plan above
    try:
        problems = matching.check(out)
    except matching.MatchError as error:
        problems = [str(error)]
    if problems:
        Path(out).unlink()
        raise DrawError(f"{out}: " + "; ".join(problems))
    return written

