# ----------------------------------------------------------------------------
# tech : laygo2 technology for the sky130A kit
# ----------------------------------------------------------------------------

import os
from pathlib import Path

import numpy as np

from laygo2.object.database import GridLibrary, TemplateLibrary
from laygo2.object.grid import CircularMapping, CircularMappingArray, OneDimGrid, PlacementGrid, RoutingGrid
from laygo2.object.physical import Pin, Rect, VirtualInstance
from laygo2.object.template import UserDefinedTemplate

from .. import primitives

KITS = ("sky130A",)
PITCH = primitives.PITCH

# wires of the routing grids, in nm
MET1_WIDTH = 260
MET2_WIDTH = 280
MET3_WIDTH = 400
TRUNK_PITCH = 2 * PITCH


class TechError(ValueError):
    pass


def check(name="sky130A", root=None):
    """The kit folder of a technology name, or TechError for one that is not on this machine."""
    if name not in KITS:
        raise TechError(f"unknown technology {name!r}; this generator draws {', '.join(KITS)}")
    root = root or os.environ.get("PDK_ROOT")
    if not root:
        raise TechError("PDK_ROOT is not set")
    folder = Path(root, name)
    if not folder.is_dir():
        raise TechError(f"{folder}: no such kit")
    return folder


# ----------------------------------------------------------------------------
# Templates
# ----------------------------------------------------------------------------

def _box(box):
    x0, y0, x1, y1 = box
    return np.array([[x0, y0], [x1, y1]])


def _pins(cell):
    return {name: Pin(xy=_box(box), layer=[layer, "pin"], netname=name) for name, (layer, box) in cell.pins.items()}


def _template(name, build):
    """A laygo2 template around one primitive generator, keyed by its parameters."""
    made = {}

    def cell(params):
        key = tuple(sorted((params or {}).items()))
        if key not in made:
            made[key] = build(**dict(key))
        return made[key]

    def bbox(params):
        found = cell(params)
        return np.array([[0, 0], [found.width, found.height]])

    def pins(params):
        return _pins(cell(params))

    def generate(name=None, shape=None, pitch=None, transform="R0", params=None):
        found = cell(params)
        elements = {f"{layer}_{index}": Rect(xy=_box(box), layer=[layer, "drawing"])
                    for index, (layer, box) in enumerate(found.shapes)}
        return VirtualInstance(name=name, libname="errtrip", cellname=found.name, xy=np.array([0, 0]),
                               native_elements=elements, shape=shape, pitch=pitch,
                               unit_size=[found.width, found.height], pins=_pins(found), transform=transform,
                               params=params)

    return UserDefinedTemplate(bbox_func=bbox, pins_func=pins, generate_func=generate, name=name)


def load_templates(name="sky130A"):
    check(name)
    library = TemplateLibrary(name="errtrip_templates")
    library.append(_template("nmos", lambda **p: primitives.mos("nfet", **p)))
    library.append(_template("pmos", lambda **p: primitives.mos("pfet", **p)))
    library.append(_template("ptap_ring", lambda **p: primitives.tap_ring("ptap", **p)))
    library.append(_template("ntap_ring", lambda **p: primitives.tap_ring("ntap", **p)))
    library.append(_template("xhigh_po", lambda **p: primitives.xhigh_po(**p)))
    library.append(_template("nd_hv", lambda **p: primitives.nd_hv(**p)))
    library.append(_template("via1", lambda **p: primitives.via1()))
    library.append(_template("via2", lambda **p: primitives.via2()))
    return library


# ----------------------------------------------------------------------------
# Grids
# ----------------------------------------------------------------------------

def _routing(name, vertical_pitch, horizontal_pitch, vertical, horizontal, via):
    """A routing grid of one vertical and one horizontal layer, each wire as wide as its layer's own."""
    vlayer, vwidth = vertical
    hlayer, hwidth = horizontal
    line = lambda value: CircularMapping([value], dtype=object)
    return RoutingGrid(
        name=name,
        vgrid=OneDimGrid(name=f"{name}_v", scope=[0, vertical_pitch], elements=[0]),
        hgrid=OneDimGrid(name=f"{name}_h", scope=[0, horizontal_pitch], elements=[0]),
        vwidth=CircularMapping([vwidth]), hwidth=CircularMapping([hwidth]),
        vextension=CircularMapping([hwidth // 2 + 40]), hextension=CircularMapping([vwidth // 2 + 40]),
        vlayer=line([vlayer, "drawing"]), hlayer=line([hlayer, "drawing"]),
        pin_vlayer=line([vlayer, "pin"]), pin_hlayer=line([hlayer, "pin"]),
        viamap=CircularMappingArray(elements=np.array([[via]], dtype=object), dtype=object),
        primary_grid="horizontal")


def load_grids(templates, name="sky130A"):
    """Placement on the contact column pitch, met1 against met2 inside groups, met2 against met3 between them."""
    check(name)
    library = GridLibrary(name="errtrip_grids")
    library.append(PlacementGrid(name="placement",
                                 vgrid=OneDimGrid(name="placement_x", scope=[0, PITCH], elements=[0]),
                                 hgrid=OneDimGrid(name="placement_y", scope=[0, PITCH], elements=[0])))
    library.append(_routing("m1m2", PITCH, PITCH, ("met1", MET1_WIDTH), ("met2", MET2_WIDTH), templates["via1"]))
    library.append(_routing("m2m3", TRUNK_PITCH, PITCH, ("met3", MET3_WIDTH), ("met2", MET2_WIDTH), templates["via2"]))
    return library
