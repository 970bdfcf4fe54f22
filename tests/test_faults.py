# ----------------------------------------------------------------------------
# test_faults.py : planted sizing faults and their trip
# ----------------------------------------------------------------------------

import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest
from tools import require

from errtrip import draw, fit, model, netlist, size, sizing

ROOT = Path(__file__).parents[1]
SIZING = "data/size/relay.json"

SIGNOFF = tomllib.loads((ROOT / "signoff/relay.toml").read_text())
SPEC = tomllib.loads((ROOT / "signoff/relay.limits.toml").read_text())
BAND_ROW = next(row for row in SPEC["spec"] if row["name"] == "kit_trip_tt")
BAND = (BAND_ROW["min"], BAND_ROW["max"])

# side of the band that each fault leaves the trip on
FAULTS = {"r2_missized": "above", "m4_shrunk": "below"}

# faults that leave every DC figure alone, by the row that must fail
LOOP_FAULTS = {"mc_missing": "spec:kit_phase_margin"}
EVERY_FAULT = [*FAULTS, *LOOP_FAULTS]


@pytest.fixture(scope="module")
def data():
    return fit.load(ROOT / "data/fit/kit.json")


def patched(folder, name):
    """A copy of the project's sizing under folder with the fault's patch applied; patch's output."""
    require("patch")
    target = Path(folder) / SIZING
    target.parent.mkdir(parents=True, exist_ok=True)
    shutil.copy(ROOT / SIZING, target)
    with open(ROOT / f"tests/faults/{name}.patch") as patch_file:
        done = subprocess.run(["patch", "-p1", "--batch", "--forward"], cwd=folder, stdin=patch_file,
                              capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    return target, done.stdout + done.stderr


def placed(trip):
    if trip is None:
        return "above"
    if trip < BAND[0]:
        return "below"
    return "above" if trip > BAND[1] else "inside"


# ----------------------------------------------------------------------------
# Entries and patches
# ----------------------------------------------------------------------------

def test_every_fault_names_an_existing_patch():
    entries = SIGNOFF["fault"]
    assert sorted(entry["name"] for entry in entries) == sorted(EVERY_FAULT)
    for entry in entries:
        assert (ROOT / entry["patch"]).is_file()
        assert Path(entry["patch"]).stem == entry["name"]
        assert entry["fails"] == LOOP_FAULTS.get(entry["name"], "spec:kit_trip_tt")


@pytest.mark.parametrize("name", EVERY_FAULT)
def test_patch_is_marked_deliberate(name):
    head = (ROOT / f"tests/faults/{name}.patch").read_text().splitlines()[:3]
    assert any("deliberate test bug" in line.lower() for line in head)


@pytest.mark.parametrize("name", EVERY_FAULT)
def test_patch_applies_cleanly_to_a_copy(tmp_path, name):
    target, output = patched(tmp_path, name)
    assert "offset" not in output and "fuzz" not in output
    assert not list(tmp_path.rglob("*.rej")) and not list(tmp_path.rglob("*.orig"))
    assert target.read_text() != (ROOT / SIZING).read_text()
    sizing.load(target)


@pytest.mark.parametrize("name", EVERY_FAULT)
def test_project_sizing_is_untouched(tmp_path, name):
    before = (ROOT / SIZING).read_bytes()
    patched(tmp_path, name)
    assert (ROOT / SIZING).read_bytes() == before


# ----------------------------------------------------------------------------
# Model trip at tt
# ----------------------------------------------------------------------------

def test_committed_sizing_trips_inside_band(data):
    trip = model.Relay(sizing.load(ROOT / SIZING), data).fold(0.05)
    assert placed(trip) == "inside"


@pytest.mark.parametrize("name, side", FAULTS.items())
def test_fault_moves_model_trip_out_of_band(tmp_path, data, name, side):
    target, _ = patched(tmp_path, name)
    trip = model.Relay(sizing.load(target), data).fold(0.05)
    assert placed(trip) == side


# ----------------------------------------------------------------------------
# Bench trip on the patched schematic
# ----------------------------------------------------------------------------

@pytest.mark.needs("ngspice", "kit")
@pytest.mark.parametrize("name, side", FAULTS.items())
def test_fault_moves_bench_trip_out_of_band(tmp_path, monkeypatch, name, side):
    target, _ = patched(tmp_path / "copy", name)

    # bench_trip sets SPICE_USERINIT_DIR for the whole process, so it is set here first to be undone afterwards
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path / "bench/spiceinit"))
    monkeypatch.chdir(ROOT)
    found = size.bench_trip(sizing.load(target), tmp_path / "bench")
    assert placed(found.get("trip_c")) == side


# ----------------------------------------------------------------------------
# Slips beside the planted ones
# ----------------------------------------------------------------------------

# One segment short is the planted fault. One segment long moves the trip by
# about as much the other way. On the matched-unit sizing the model put it
# 0.14 C below the band (103.65 C on the schematic and the extracted netlist);
# on the resized relay the model puts it 0.24 C inside, where bench trip's
# deck on the schematic gives 103.95 C, below the band.
@pytest.mark.xfail(strict=True, reason="listed miss: R2 one segment long trips at 105.24 C in the model on the resized "
                                       "relay, inside the band, against 103.95 C on the schematic")
def test_r2_one_segment_long_leaves_band(data):
    devices = sizing.load(ROOT / SIZING)
    segment = devices["R2"]["l"] / devices["R2"]["segments"]
    devices["R2"] = {**devices["R2"], "l": segment * (devices["R2"]["segments"] + 1),
                     "segments": devices["R2"]["segments"] + 1}
    assert placed(model.Relay(devices, data).fold(0.05)) != "inside"


# A milder shrink than the planted one: one unit short. Seven units and M3's
# one are both odd, so the layout cannot draw it, and it was run on the
# schematic only.
@pytest.mark.xfail(strict=True, reason="listed miss: M4 with 7 of its 8 units trips at 112.36 C in the model, inside the band")
def test_m4_with_seven_units_leaves_band(data):
    devices = sizing.load(ROOT / SIZING)
    devices["M4"] = {**devices["M4"], "copies": 7}
    assert placed(model.Relay(devices, data).fold(0.05)) != "inside"


# The mildest shrink that the layout can draw: two units short
@pytest.mark.xfail(strict=True, reason="listed miss: M4 with 6 of its 8 units trips at 107.91 C in the model, inside the band")
def test_m4_with_six_units_leaves_band(data):
    devices = sizing.load(ROOT / SIZING)
    devices["M4"] = {**devices["M4"], "copies": 6}
    assert placed(model.Relay(devices, data).fold(0.05)) != "inside"


@pytest.mark.parametrize("name", EVERY_FAULT)
def test_faulted_sizing_can_be_drawn(tmp_path, name):
    target, _ = patched(tmp_path, name)
    draw.groups(sizing.load(target))


# ----------------------------------------------------------------------------
# Loop faults
# ----------------------------------------------------------------------------

def test_missing_mc_gives_the_relay_before_the_repair(tmp_path):
    target, _ = patched(tmp_path, "mc_missing")
    written = netlist.text(sizing.load(target), SIZING)
    assert "XMC" not in written and "XMC_1" in (ROOT / "cells/relay.spice").read_text()
    assert written == (ROOT / "tests/cases/uncompensated/relay.spice").read_text()


def test_missing_mc_leaves_the_model_trip(tmp_path, data):
    target, _ = patched(tmp_path, "mc_missing")
    faulted = model.Relay(sizing.load(target), data).fold(0.05)
    assert faulted == model.Relay(sizing.load(ROOT / SIZING), data).fold(0.05)
