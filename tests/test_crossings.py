# ----------------------------------------------------------------------------
# test_crossings.py : crossings script points and failures
# ----------------------------------------------------------------------------

import importlib.util
import os
import shutil
from pathlib import Path

import pytest

from errtrip import size

ROOT = Path(__file__).parents[1]
PDK_ROOT = os.environ.get("PDK_ROOT", "")
HAVE_KIT = shutil.which("ngspice") is not None and Path(PDK_ROOT, "sky130A/libs.tech/ngspice/sky130.lib.spice").is_file()

spec = importlib.util.spec_from_file_location("crossings", ROOT / "benches/crossings.py")
crossings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossings)


def test_grid_covers_every_corner_file_and_supply():
    grid = size.crossing_grid()
    assert len(grid) == len(set(grid)) == 75
    assert {point[0] for point in grid} == {"tt", "ss", "ff", "sf", "fs"}
    assert {point[3] for point in grid} == {3.0, 3.3, 3.6}


@pytest.mark.skipif(not HAVE_KIT, reason="needs ngspice and the sky130A kit")
@pytest.mark.parametrize("run, point", [(crossings.trip, ("tt", "typ", "typ", 3.3)),
                                        (crossings.startup, ("tt", "typ", "typ", 3.6, -40))])
def test_missing_netlist_is_an_error_not_a_figure(tmp_path, run, point):
    name, found = run(point, tmp_path / "absent.spice", tmp_path)
    assert set(found) == {"error"}
