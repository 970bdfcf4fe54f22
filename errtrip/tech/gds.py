# ----------------------------------------------------------------------------
# gds.py : write a laygo2 design through klayout.db
# ----------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import klayout.db as kdb

import laygo2.util.transform as transform
from laygo2.object.physical import Instance, Pin, Rect, Text, VirtualInstance

from .. import primitives

# purposes of the labelled pins
PURPOSES = {"drawing": 0, "pin": 1, "label": 2}


class WriteError(ValueError):
    pass


def layer_number(layer):
    """GDS layer and datatype of a laygo2 [name, purpose] pair."""
    name, purpose = layer
    if purpose == "drawing":
        key = name
    elif purpose in ("pin", "label"):
        key = f"{name}_{purpose}"
    else:
        raise WriteError(f"no GDS layer for {name} {purpose}")
    if key not in primitives.LAYERS:
        raise WriteError(f"no GDS layer for {name} {purpose}")
    return primitives.LAYERS[key]


def rect_box(rect, offset=(0, 0), orientation="R0"):
    """The drawn box of a laygo2 rectangle, wire extensions included, moved by an instance."""
    corners = np.sort(np.asarray(rect.xy), axis=0)
    corners = corners + np.array([[-rect.hextension, -rect.vextension], [rect.hextension, rect.vextension]])
    corners = np.asarray(offset) + corners @ transform.Mt(orientation).T
    low, high = corners.min(axis=0), corners.max(axis=0)
    return kdb.Box(int(low[0]), int(low[1]), int(high[0]), int(high[1]))


def _instances(instance):
    """Each placed copy of a virtual instance, arrays unrolled."""
    if instance.shape is None:
        return [instance]
    return [instance[column, row] for column, row in np.ndindex(tuple(np.asarray(instance.shape).tolist()))]


def shapes(design):
    """(layer, box) of every drawn rectangle of the design, flattened."""
    found = []
    for _, element in design.items():
        if isinstance(element, VirtualInstance):
            for copy in _instances(element):
                for native in copy.native_elements.values():
                    if isinstance(native, Rect):
                        found.append((tuple(native.layer), rect_box(native, copy.xy, copy.transform)))
        elif isinstance(element, Rect):
            found.append((tuple(element.layer), rect_box(element)))
        elif isinstance(element, (Pin, Text)):
            continue
        elif isinstance(element, Instance):
            raise WriteError(f"{element.name}: instance of {element.cellname} has no drawing in this technology")
    return found


def write(design, path, cell, ports):
    """Writes the design flat into one GDS cell, with ports as pin shapes and labels."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    indexes = {}

    def index(number):
        if number not in indexes:
            indexes[number] = layout.layer(*number)
        return indexes[number]

    for layer, box in shapes(design):
        top.shapes(index(layer_number(layer))).insert(box)
    for name, (layer, box) in ports.items():
        x0, y0, x1, y1 = box
        top.shapes(index(layer_number([layer, "pin"]))).insert(kdb.Box(x0, y0, x1, y1))
        top.shapes(index(layer_number([layer, "label"]))).insert(kdb.Text(name, kdb.Trans((x0 + x1) // 2, (y0 + y1) // 2)))
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    return path
