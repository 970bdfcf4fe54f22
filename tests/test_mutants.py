# ----------------------------------------------------------------------------
# test_mutants.py : survivors of the random draw of sizing faults
# ----------------------------------------------------------------------------

import copy
import json
import re
from pathlib import Path

import pytest
from tools import require

from errtrip import bench, mutants, verify
from errtrip.mutants import MutantError

ROOT = Path(__file__).parents[1]
CELL = ROOT / mutants.CELL
CASES = ROOT / mutants.CASES
LIMITS = mutants.read_limits(ROOT / mutants.LIMITS)
TRIPS, STARTS = mutants.read_points(ROOT / mutants.LIMITS, ROOT / mutants.CONFIG)
RECORD = mutants.load_record(ROOT / mutants.RECORD)

# a fresh trip run must give the recorded figures within the sweep's step, in C
STEP = 0.1


# ----------------------------------------------------------------------------
# Netlist change and patches
# ----------------------------------------------------------------------------

def test_mutate_scales_one_device_alone():
    text, changed = mutants.mutate(CELL.read_text(), "MT", 1.4)
    before, after = CELL.read_text().splitlines(), text.splitlines()
    differ = [(old, new) for old, new in zip(before, after) if old != new]
    assert differ == [("XMT G S VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1.05",
                       "XMT G S VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.8 l=1.05")]
    assert changed == [("w", 2.0, 2.8)]


def test_mutate_scales_every_segment_of_a_resistor():
    text, changed = mutants.mutate(CELL.read_text(), "RS", 2.0)
    assert len(changed) == 16 and set(changed) == {("l", 54.4, 108.8)}
    assert "R1 " not in "".join(line for line in text.splitlines() if "108.8" in line)
    assert text.count("l=108.8") == 16 and "l=54.4" not in text


@pytest.mark.parametrize("device, factor, words", [("M9", 0.5, "no instance of M9"), ("M2", 0.0, "not positive"),
                                                   ("M2", -1.0, "not positive")])
def test_mutate_refuses_an_unknown_device_or_factor(device, factor, words):
    with pytest.raises(MutantError, match=words):
        mutants.mutate(CELL.read_text(), device, factor)


def test_committed_patches_are_those_the_netlist_gives(tmp_path):
    mutated = mutants.write_cases(CELL, tmp_path)
    for name in mutants.SURVIVORS:
        written = (tmp_path / f"{name}.patch").read_text()
        assert written == (CASES / f"{name}.patch").read_text(), f"{name}.patch is stale: run errtrip mutants"
        assert written.startswith("Deliberate test bug: ")
        assert mutated[name] != CELL.read_text()


@pytest.mark.parametrize("name", list(mutants.SURVIVORS))
def test_patch_applies_to_a_copy(tmp_path, name):
    require("patch")
    device, factor = mutants.SURVIVORS[name]
    target = mutants.apply((CASES / f"{name}.patch").read_text(), tmp_path, CELL)
    assert target.read_text() == mutants.mutate(CELL.read_text(), device, factor)[0]


def test_patch_that_does_not_apply(tmp_path):
    require("patch")
    original = (CASES / "m2_half.patch").read_text()
    removed = next(line for line in original.splitlines() if line.startswith("-XM2"))
    text = original.replace(removed, re.sub(r"w=\S+", "w=99", removed), 1)
    assert text != original
    with pytest.raises(MutantError, match="does not apply"):
        mutants.apply(text, tmp_path, CELL)


# ----------------------------------------------------------------------------
# Points and limits
# ----------------------------------------------------------------------------

def test_points_are_the_ci_corners_and_the_supply_ends():
    assert TRIPS == {"tt": ("tt", "typ", "typ", 3.3), "ss": ("ss", "high", "high", 3.0), "ff": ("ff", "low", "low", 3.6),
                     "tt-3.0": ("tt", "typ", "typ", 3.0), "tt-3.6": ("tt", "typ", "typ", 3.6)}
    assert len(STARTS) == 9
    assert {point[4] for point in STARTS.values()} == {-40.0, 27.0, 150.0}


def test_configuration_without_the_supply_row(tmp_path):
    config = tmp_path / "relay.toml"
    config.write_text('include = "signoff/relay.limits.toml"\n')
    with pytest.raises(MutantError, match="no row kit_trip_tt_supply"):
        mutants.read_points(ROOT / mutants.LIMITS, config)
    with pytest.raises(MutantError, match="no such configuration"):
        mutants.read_points(ROOT / mutants.LIMITS, tmp_path / "absent.toml")


def test_limits_without_the_band(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text(re.sub(r'name    = "kit_trip_tt"', 'name    = "other"', (ROOT / mutants.LIMITS).read_text()))
    with pytest.raises(MutantError, match="no row kit_trip_tt"):
        mutants.read_limits(path)


# ----------------------------------------------------------------------------
# Judgement
# ----------------------------------------------------------------------------

def base():
    return copy.deepcopy(RECORD[mutants.BASE]["found"])


def judged(found):
    return mutants.judge(found, LIMITS, TRIPS, STARTS)


def test_recorded_netlist_fails_no_row():
    assert judged(base()) == []


@pytest.mark.parametrize("point", ["tt", "tt-3.0", "tt-3.6"])
@pytest.mark.parametrize("side", [0, 1])
def test_trip_just_outside_the_band(point, side):
    found = base()
    bound = LIMITS["band"][side]
    found["trip"][point]["trip_c"] = bound
    found["trip"][point]["fall_c"] = bound - 20.0
    found["trip"][point]["hysteresis_c"] = 20.0
    assert judged(found) == []
    past = bound + (0.01 if side else -0.01)
    found["trip"][point]["trip_c"] = past
    assert f"{point}: kit_trip_tt {past:.2f} C against 105 C to 125 C" in judged(found)


@pytest.mark.parametrize("order", [("ss", "ff"), ("ff", "ss")])
def test_spread_just_past_its_goal_in_either_order(order):
    found = base()
    low, high = order
    tt = found["trip"]["tt"]["trip_c"]
    for name, trip in ((low, tt - LIMITS["spread"] / 2), (high, tt + LIMITS["spread"] / 2)):
        found["trip"][name].update(trip_c=trip, fall_c=trip - 20.0, hysteresis_c=20.0)
    assert judged(found) == []
    found["trip"][high]["trip_c"] += 0.01
    assert judged(found) == [f"kit_trip_spread {LIMITS['spread'] + 0.01:.2f} C against {LIMITS['spread']:g} C"]


def test_startup_in_a_wrong_state_is_a_miss():
    found = base()
    found["startup"]["tt-at-40"]["load_fast_end_v"] = 0.0
    missed = judged(found)
    assert len(missed) == 1 and missed[0].startswith("tt-at-40: fast ramp settled tripped at -40 C")


@pytest.mark.parametrize("group, name", [("trip", "ff"), ("trip", "tt-3.6"), ("startup", "ss-at150")])
def test_point_that_did_not_run_is_a_miss(group, name):
    found = base()
    found[group][name] = {"error": "no ngspice log; the point did not run"}
    assert any(text.startswith(f"{name}: did not run") for text in judged(found))


def test_record_missing_or_garbled(tmp_path):
    with pytest.raises(MutantError, match="no record"):
        mutants.load_record(tmp_path / "absent.json")
    (tmp_path / "garbled.json").write_text('{"command": "errtrip mutants"}')
    with pytest.raises(MutantError, match="not a record"):
        mutants.load_record(tmp_path / "garbled.json")


# ----------------------------------------------------------------------------
# Recorded survivors
# ----------------------------------------------------------------------------

def test_record_holds_every_survivor_and_its_verdict():
    assert set(RECORD) == {mutants.BASE, *mutants.SURVIVORS}
    for name, entry in RECORD.items():
        assert entry["missed"] == judged(entry["found"]), name


def test_every_survivor_is_a_pending_row():
    rows = mutants.pending_rows(RECORD, TRIPS)
    pending = (ROOT / "signoff/pending").read_text().splitlines()
    assert [line for line in pending if line.startswith(mutants.KEY)] == rows
    caught = [name for name in mutants.SURVIVORS if mutants.caught_by(RECORD[name])]
    assert len(rows) == len(mutants.SURVIVORS) - len(caught)


def entry_with(*missed):
    return {"missed": list(missed), "found": RECORD[mutants.BASE]["found"]}


@pytest.mark.parametrize("missed, caught", [
    ((), False),
    (("tt-at27: failed run: fast ramp: node y rose 0.3598 V above its supply at 76.7 us, outside the rails",), False),
    (("tt-3.0: did not run: ngspice failed",), False),
    (("ss: kit_interface_hot 0.2017 against at least 0.9 (trip 119.75 C, release 114.45 C)",
      "tt-at27: failed run: fast ramp: node y rose 0.3598 V above its supply at 76.7 us, outside the rails"), True)])
def test_only_a_finished_run_failing_a_row_catches_a_mutant(missed, caught, monkeypatch):
    record = {name: entry_with() for name in (mutants.BASE, *mutants.SURVIVORS)}
    first = next(iter(mutants.SURVIVORS))
    record[first] = entry_with(*missed)
    assert bool(mutants.caught_by(record[first])) is caught
    rows = mutants.pending_rows(record, TRIPS)
    named = [row for row in rows if row.startswith(mutants.KEY + first + " ")]
    assert (named == []) is caught
    if missed and not caught:
        assert "did not finish" in named[0]


@pytest.mark.needs("ngspice", "kit")
@pytest.mark.parametrize("name", list(mutants.SURVIVORS))
def test_survivor_trips_as_recorded_at_tt(tmp_path, monkeypatch, name):
    require("patch")
    monkeypatch.chdir(ROOT)
    monkeypatch.setenv("SPICE_USERINIT_DIR", "")
    bench.kit_behaviour(tmp_path / "spiceinit", hs=False)
    cell = mutants.apply((CASES / f"{name}.patch").read_text(), tmp_path / "copy", CELL)
    point = TRIPS["tt"]
    verify.run_point(verify.TRIP_DECK, f"{name} at tt", verify.header(*point), cell.resolve(), tmp_path / "trip")
    found = verify.read_trip(tmp_path / "trip", point[3])
    recorded = RECORD[name]["found"]["trip"]["tt"]
    for figure in ("trip_c", "fall_c"):
        assert found[figure] == pytest.approx(recorded[figure], abs=STEP / 2), figure
