# ----------------------------------------------------------------------------
# test_crossings.py : crossing grid and runs that cannot start
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from errtrip import size, verify
from errtrip.verify import VerifyError

ROOT = Path(__file__).parents[1]


def test_grid_covers_every_corner_file_and_supply():
    grid = verify.trip_points()
    assert len(grid) == len(set(grid)) == 75
    assert {point[0] for point in grid} == {"tt", "ss", "ff", "sf", "fs"}
    assert {point[3] for point in grid} == {3.0, 3.3, 3.6}
    assert set(verify.CI_POINTS.values()) <= {verify.trip_name(point) for point in grid}


def test_startup_points_at_both_ends():
    points = verify.startup_points()
    assert len(points) == len(set(points)) == 50
    assert {(point[3], point[4]) for point in points} == set(verify.STARTUP_ENDS)
    names = [verify.startup_name(point) for point in points]
    assert len(set(names)) == 50


def test_missing_netlist_stops_the_study(tmp_path):
    with pytest.raises(VerifyError, match="no netlist"):
        verify.simulate(tmp_path / "absent.spice", tmp_path / "run")


@pytest.mark.needs("ngspice", "kit")
@pytest.mark.parametrize("run, read, point", [
    (verify.run_trip, lambda place, point: verify.read_trip(place, point[3]), ("tt", "typ", "typ", 3.3)),
    (verify.run_startup, lambda place, point: verify.read_startup(place), ("tt", "typ", "typ", 3.6, -40.0)),
])
def test_failed_run_is_an_error_not_a_figure(tmp_path, monkeypatch, run, read, point):
    monkeypatch.chdir(ROOT)
    verify.bench.kit_behaviour(tmp_path / "spiceinit", hs=False)
    run(point, tmp_path / "absent.spice", tmp_path)
    group = "trip" if len(point) == 4 else "startup"
    name = verify.trip_name(point) if group == "trip" else verify.startup_name(point)
    found = read(tmp_path / group / name, point)
    assert set(found) == {"error"}


def test_ci_points_are_the_corners_of_the_specification():
    corners = {corner["name"]: corner for corner in size.read_limits(ROOT / "signoff/relay.limits.toml")["corners"]}
    assert set(corners) == set(verify.CI_POINTS)
    for name, corner in corners.items():
        point = (corner["process"], corner["res"], corner["cap"], corner["vdd"])
        assert verify.trip_name(point) == verify.CI_POINTS[name]
