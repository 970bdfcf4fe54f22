# ----------------------------------------------------------------------------
# test_trip_sigma.py : trip sensitivities and the predicted trip sigma
# ----------------------------------------------------------------------------

import math
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from errtrip import fit, kit, mismatch, model, sizing, trip_sigma
from errtrip.trip_sigma import SigmaError

ROOT = Path(__file__).parents[1]


@pytest.fixture(scope="module")
def sizes():
    return sizing.load(ROOT / "data/size/relay.json")


@pytest.fixture(scope="module")
def data():
    return fit.load(ROOT / "data/fit/kit.json")


def flat(percent):
    return lambda name, kind, w, l, vgs, temp: percent


def no_spread(name, size):
    return 0.0


def test_scale_moves_current_by_its_factor(sizes, data):
    plain = model.Relay(sizes, data).devices["M1"]
    scaled = model.Relay(sizes, data, scales={"M1": 1.02}).devices["M1"]
    assert scaled.current(1.0, 1.0, 0.0, 27.0) == pytest.approx(1.02 * plain.current(1.0, 1.0, 0.0, 27.0), rel=1e-12)


def test_sensitivity_signs(sizes, data):
    # more current in M1 or M4 needs a hotter die to trip, more in M3 a cooler one
    assert trip_sigma.sensitivity(sizes, data, "M1") > 0.2
    assert trip_sigma.sensitivity(sizes, data, "M4") > 0.1
    assert trip_sigma.sensitivity(sizes, data, "M3") < -0.2


def test_sensitivity_against_a_moved_fold(sizes, data):
    # a 2 % step of M1 alone, against the slope that the central difference gives
    base = model.Relay(sizes, data).fold(trip_sigma.RESOLUTION)
    moved = model.Relay(sizes, data, scales={"M1": 1.02}).fold(trip_sigma.RESOLUTION)
    assert (moved - base) / 2 == pytest.approx(trip_sigma.sensitivity(sizes, data, "M1"), rel=0.1)


def test_root_sum_of_squares(sizes, data):
    found = trip_sigma.predict(sizes, data, flat(1.0), no_spread)
    total = math.sqrt(sum((part["sensitivity_c_per_pct"] * part["sigma_pct"]) ** 2 for part in found["devices"]))
    assert found["trip_sigma_c"] == pytest.approx(total)
    assert sum(part["share"] for part in found["devices"]) == pytest.approx(1.0)


def test_units_divide_the_sigma(sizes, data):
    found = {part["device"]: part for part in trip_sigma.predict(sizes, data, flat(1.0), no_spread)["devices"]}
    assert found["M4"]["sigma_pct"] == pytest.approx(1.0 / math.sqrt(sizes["M4"]["copies"]))
    assert found["M1"]["sigma_pct"] == pytest.approx(1.0)


def test_resistor_array_divides_its_sigma(sizes, data):
    """A 3 x 3 array of the same piece has nine independent pieces, so a third of the piece's sigma."""
    law = mismatch.load(ROOT / "data/fit/mismatch.json")
    single = {key: value for key, value in sizes["R1"].items() if key != "parallel"}
    one = {**sizes, "R1": {**single, "segments": 1, "l": 35.0}}
    array = {**sizes, "R1": {**sizes["R1"], "segments": 3, "parallel": 3, "l": 105.0}}
    parts = {}
    for name, case in (("one", one), ("array", array)):
        found = trip_sigma.from_fit(case, data, law)
        parts[name] = {part["device"]: part for part in found["devices"]}["R1"]["sigma_pct"]
    piece = law["resistors"]["kit"]["sky130_fd_pr__res_xhigh_po_0p35"]["sigma_pct"]
    assert parts["one"] == pytest.approx(piece, rel=1e-9)
    assert parts["array"] == pytest.approx(piece / 3, rel=1e-9)


@pytest.mark.parametrize("large", ["M1", "M3"])
def test_shares_ranked_in_either_order(sizes, data, large):
    def unit(name, kind, w, l, vgs, temp):
        return 3.0 if name == large else 1.0
    order = [part["device"] for part in trip_sigma.predict(sizes, data, unit, no_spread)["devices"]]
    assert order[0] == large
    assert order[1] == ({"M1", "M3"} - {large}).pop()


@pytest.mark.parametrize("bad", [float("nan"), -1.0, None])
def test_unit_sigma_that_is_no_figure(sizes, data, bad):
    with pytest.raises(SigmaError, match="not a figure"):
        trip_sigma.predict(sizes, data, flat(bad), no_spread)


def test_relay_without_trip(sizes, data):
    moved = {**sizes, "R2": {**sizes["R2"], "l": sizes["R2"]["l"] * 0.5}}
    with pytest.raises(SigmaError):
        trip_sigma.predict(moved, data, flat(1.0), no_spread)


def test_gate_voltages_follow_the_netlist(sizes, data):
    relay = model.Relay(sizes, data)
    gates = trip_sigma.gate_voltages(relay, 60.0)
    cool, _ = relay.states(60.0)
    assert gates["M1"] == pytest.approx(float(cool["s"]))
    assert gates["M3"] == pytest.approx(3.3 - float(cool["x"]))
    assert gates["M2"] == pytest.approx(float(cool["y"]) - float(cool["s"]))
    assert gates["M6"] == pytest.approx(3.3)


# ----------------------------------------------------------------------------
# The law away from its own temperature
# ----------------------------------------------------------------------------

COUNT = 100


def unit_spread(folder, temp, vsg, count=COUNT):
    """Relative sigma in % of count M3 units in one run, each drawing its own mismatch."""
    lines = ["* M3 units under mismatch", *kit.models("kit", "tt", "typ", "typ", mismatch=True), ".option seed=7",
             f".temp {temp:g}", "VS s 0 3.3", f"VG g 0 {3.3 - vsg:.4f}"]
    for index in range(count):
        lines += [f"VD{index} d{index} 0 0.8", f"XM{index} d{index} g s s sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2.1"]
    lines += [".control", "set num_threads=1", "op", *[f"print i(VD{index})" for index in range(count)], "quit",
              ".endc", ".end"]
    deck = Path(folder) / f"units_{temp:g}.sp"
    deck.write_text("\n".join(lines) + "\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=300)
    currents = np.abs([float(value) for value in re.findall(r"i\(vd\d+\)\s*=\s*(\S+)", done.stdout)])
    assert len(currents) == count, done.stdout[-2000:] + done.stderr[-2000:]
    return 100 * currents.std(ddof=1) / currents.mean()


# M3's gate voltage at the cool point below the trip, and the trip, of the committed sizing (doc/reports/predict.txt)
@pytest.mark.needs("ngspice", "kit")
@pytest.mark.parametrize("temp", [27.0, 116.0])
def test_unit_law_against_a_fresh_monte_carlo(tmp_path, temp):
    law = mismatch.load(ROOT / "data/fit/mismatch.json")
    predicted = mismatch.relative_sigma(law, "pfet", 2.0, 2.1, 0.967, "kit", temp)
    assert predicted == pytest.approx(unit_spread(tmp_path, temp, 0.967), rel=0.20)
