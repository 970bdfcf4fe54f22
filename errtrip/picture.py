# ----------------------------------------------------------------------------
# picture.py : PNG of a built layout
# ----------------------------------------------------------------------------

import os
from pathlib import Path

import klayout.db as kdb
import klayout.lay as klay

from . import tech

GDS = "build/relay/relay.gds"
PNG = "doc/relay_layout.png"
SIZE = (900, 900)


class PictureError(ValueError):
    pass


def draw(gds=GDS, png=PNG, kit="sky130A", size=SIZE):
    """Renders the top cell of a GDS with the kit's layer colours."""
    folder = tech.check(kit)
    properties = folder / "libs.tech" / "klayout" / "tech" / f"{kit}.lyp"
    if not properties.is_file():
        raise PictureError(f"{properties}: no layer properties")
    if not Path(gds).is_file():
        raise PictureError(f"{gds}: no layout")

    view = klay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(properties))
    layout = view.cellview(0).layout()
    tops = layout.top_cells()
    if len(tops) != 1:
        raise PictureError(f"{gds}: {len(tops)} top cells")
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_box(tops[0].dbbox().enlarged(2.0, 2.0))
    Path(png).parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), *size)
    return Path(png)
