# ----------------------------------------------------------------------------
# test_simulation.py : bench figures against separate ngspice runs
# ----------------------------------------------------------------------------

import os
import re
from pathlib import Path

import pytest

from errtrip import bench, figures, fit, kit, model, sizing

ROOT = Path(__file__).parents[1]
PDK_ROOT = os.environ.get("PDK_ROOT", "")
COMBINED = Path(PDK_ROOT, "sky130A/libs.tech/combined/sky130.lib.spice")

pytestmark = pytest.mark.needs("ngspice", "kit", "combined")


@pytest.fixture
def spiceinit(tmp_path_factory):
    return bench.kit_behaviour(tmp_path_factory.mktemp("spiceinit"))


@pytest.fixture
def plain_spiceinit(tmp_path_factory):
    return bench.kit_behaviour(tmp_path_factory.mktemp("plain"), hs=False)


def kit_header(temp=27, vdd=3.3):
    return "\n".join(kit.model_lines("tt")) + f"\n.option seed=1\n.temp {temp}\n.param vdd={vdd}\n"


def values(log):
    return {name.lower(): float(value) for name, value in re.findall(r"(?m)^([\w()#.]+)\s*=\s*(\S+)", log)}


# ----------------------------------------------------------------------------
# R1 against temperature under both libraries
# ----------------------------------------------------------------------------

RESISTOR = """
V1 A 0 0.5
XR1 A 0 0 sky130_fd_pr__res_xhigh_po_2p85 l=71.25
.control
"""


def at_temperatures(header, circuit, names, temps, folder):
    """Each printed name at each temperature, from fresh operating points."""
    loop = f"foreach t {' '.join(map(str, temps))}\n  option temp=$t\n  op\n{circuit[1]}  print {' '.join(names)}\nend\n.endc\n"
    log = bench.simulate(f"* points\n{header}{circuit[0]}{loop}.end\n", folder, "points")
    found = [float(value) for name, value in re.findall(r"(?m)^(\S+)\s*=\s*(\S+)", log) if name in names]
    assert len(found) == len(names) * len(temps), log[-2000:]
    return [dict(zip(names, found[k:k + len(names)])) for k in range(0, len(found), len(names))]


def resistances(header, folder):
    rows = at_temperatures(header, (RESISTOR, "  let r = -0.5/v1#branch\n"), ["r"], (-40, 27, 150), folder)
    return dict(zip((-40, 27, 150), (row["r"] for row in rows)))


def test_r1_value_against_card(spiceinit, tmp_path):
    # 2000 ohm/sq body over the drawn width, two heads of 131 ohm, tc1 -1.47e-3 from 25 C
    by_card = (2000 * 71.25 / 2.85 + 2 * (-46.62 / 2.85**2 + 331.73 / 2.85 + 20.576)) * (1 - 1.47e-3 * 2)
    found = resistances(kit_header(), tmp_path)[27]
    assert found == pytest.approx(by_card, rel=0.02)


def test_r1_coefficient_kit_against_combined(spiceinit, tmp_path):
    own = resistances(kit_header(), tmp_path / "kit")
    combined = resistances(f'.lib "{COMBINED}" tt\n.option seed=1\n.temp 27\n', tmp_path / "combined")
    slope = lambda r: (r[150] - r[-40]) / (190 * r[27])
    assert -1.6e-3 < slope(own) < -1.1e-3
    assert abs(slope(combined)) < 0.05e-3


# ----------------------------------------------------------------------------
# Trip figures against operating points
# ----------------------------------------------------------------------------

RELAY = """
.include "{netlist}"
XDUT VDD 0 OUT relay
VSUP VDD 0 {{vdd}}
VLOAD VDDL 0 {{vdd}}
XLOADP LOAD OUT VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
XLOADN LOAD OUT 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5
"""

POINT = RELAY + """
.control
op
let idd = -vsup#branch*1e6
let iload = -vload#branch*1e6
print v(xdut.s) v(out) v(load) idd iload
.endc
"""


def seed(temp, state):
    """Nodesets at the model's point of one state, so that the solver starts on that branch."""
    if not state:
        return ""
    relay = model.Relay(sizing.load(ROOT / "data/size/relay.json"), fit.load(ROOT / "data/fit/kit.json"))
    found = model.node_voltages(relay, temp, state)
    assert found is not None, f"the model has no {state} point at {temp:g} C"
    return f".nodeset v(xdut.s)={found['s']:.3f} v(xdut.x)={found['x']:.3f} v(out)={found['out']:.3f}\n"


def operating_point(folder, temp, state="", seed_temp=None):
    nodesets = seed(temp if seed_temp is None else seed_temp, state)
    deck = f"* point\n{kit_header(temp)}{nodesets}{POINT.format(netlist=ROOT / 'cells/relay.spice')}\n.end\n"
    return values(bench.simulate(deck, folder, "op"))


def points(header, folder):
    circuit = (RELAY.format(netlist=ROOT / "cells/relay.spice") + ".control\n", "  let idd = -vsup#branch*1e6\n")
    names = ["v(xdut.s)", "v(xdut.x)", "v(out)", "idd"]
    return [row[name] for row in at_temperatures(header, circuit, names, (-40, 60, 150), folder) for name in names]


@pytest.mark.parametrize("library", ["kit", "combined"])
@pytest.mark.parametrize("corner, vdd", [("tt", 3.3), ("ss", 3.0), ("ff", 3.6)])
def test_operating_points_agree_with_and_without_hs_mode(tmp_path, library, corner, vdd):
    # The trip benches sweep without the hs mode, so it must not move a solution.
    models = "\n".join(kit.model_lines(corner)) if library == "kit" else f'.lib "{COMBINED}" {corner}'
    header = f"{models}\n.option seed=1\n.temp 27\n.param vdd={vdd}\n"
    found = {}
    for hs in (True, False):
        bench.kit_behaviour(tmp_path / f"init{hs}", hs=hs)
        found[hs] = points(header, tmp_path / f"run{hs}")
    assert found[True] == pytest.approx(found[False], rel=1e-4, abs=1e-4)


def test_sweep_figures_against_operating_points(plain_spiceinit, tmp_path):
    netlist = ROOT / "cells/relay.spice"
    bench.simulate(bench.compose(kit_header(), netlist, ROOT / "benches/trip.sp"), tmp_path, "trip")
    up = figures.read(tmp_path / "trip_up.txt")
    found = figures.compute(up, figures.read(tmp_path / "trip_down.txt"), 3.3)
    assert 3 < found["hysteresis_c"] < 35

    # operating points in the hs mode that signoff sets, where only one state exists
    bench.kit_behaviour(tmp_path / "hs")
    point = operating_point(tmp_path / "cool", 60)
    below = operating_point(tmp_path / "below", found["fall_c"] - 1)
    above = operating_point(tmp_path / "above", found["trip_c"] + 1)

    k = min(range(len(up.temp)), key=lambda k: abs(up.temp[k] - 60))
    assert -up.supply[k] * 1e6 == pytest.approx(point["idd"], rel=0.01)
    assert up.load[k] == pytest.approx(point["v(load)"], abs=0.01)
    assert found["idd_low_ua"] >= point["idd"] * 0.99
    assert below["v(xdut.s)"] + figures.JUMP_S < above["v(xdut.s)"]
    assert below["v(load)"] > 0.9 * 3.3 and above["v(load)"] < 0.1 * 3.3
    assert above["idd"] <= found["idd_high_ua"] * 1.01
    assert above["v(out)"] - below["v(out)"] == pytest.approx(found["jump_v"], abs=0.3)
    assert max(point["iload"], below["iload"], above["iload"]) <= found["iload_ua"] * 1.01

    # inside the band both states hold when seeded, so the edges are the right way round
    # seeds from the model's states in the middle of the band, where both exist
    middle = 0.5 * (found["trip_c"] + found["fall_c"])
    cool = operating_point(tmp_path / "cool_seeded", found["trip_c"] - 1, "cool", middle)
    hot = operating_point(tmp_path / "hot_seeded", found["fall_c"] + 1, "tripped", middle)
    assert cool["v(load)"] > 0.9 * 3.3 and hot["v(load)"] < 0.1 * 3.3


def test_figures_hold_at_a_finer_step(plain_spiceinit, tmp_path):
    # The points beside each jump are one step from the fold, so a finer step must not move them.
    found = {}
    for step in ("0.1", "0.02"):
        deck = tmp_path / f"trip{step}.sp"
        deck.write_text((ROOT / "benches/trip.sp").read_text().replace(" 0.1\n", f" {step}\n").replace(" -0.1\n", f" -{step}\n"))
        folder = tmp_path / step
        bench.simulate(bench.compose(kit_header(), ROOT / "cells/relay.spice", deck), folder, "trip")
        found[step] = figures.compute(figures.read(folder / "trip_up.txt"), figures.read(folder / "trip_down.txt"), 3.3)
    coarse, fine = found["0.1"], found["0.02"]
    assert coarse["trip_c"] == pytest.approx(fine["trip_c"], abs=0.1)
    assert coarse["fall_c"] == pytest.approx(fine["fall_c"], abs=0.1)
    for name in ("idd_low_ua", "idd_high_ua", "iload_ua"):
        assert coarse[name] == pytest.approx(fine[name], rel=0.02, abs=0.05)
    for name in ("load_cool_frac", "load_hot_margin"):
        assert coarse[name] == pytest.approx(fine[name], abs=0.01)
    assert coarse["jump_v"] == pytest.approx(fine["jump_v"], abs=0.05)
