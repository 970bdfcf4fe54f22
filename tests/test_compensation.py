# ----------------------------------------------------------------------------
# test_compensation.py : MOS capacitor MC on node Y
# ----------------------------------------------------------------------------

import math
import os
import re
import subprocess
from pathlib import Path

import pytest

from errtrip import draw, kit, netlist, sizing

ROOT = Path(__file__).parents[1]
SIZING = ROOT / "data/size/relay.json"

# Y in the cool state at every CI corner lies above this, in V
Y_COOL = 2.1

# vacuum permittivity and the oxide's relative one
EPSILON_0 = 8.854e-12
OXIDE_K = 3.9


def card_oxide():
    """The thick-oxide nfet's toxe from the kit's typical card, in m."""
    card = Path(kit.library().parents[1], "libs.ref/sky130_fd_pr/spice/sky130_fd_pr__nfet_g5v0d10v5__tt.pm3.spice")
    values = set(re.findall(r"toxe\s*=\s*\{?\s*([0-9.]+e-0*8)", card.read_text()))
    assert len(values) == 1, f"{card}: toxe {values or 'not found'}"
    return float(values.pop())


def hand_capacitance(size):
    return OXIDE_K * EPSILON_0 / card_oxide() * size["w"] * size["l"] * 1e-12 * size["copies"]


def simulated_capacitance(size, gate_v, folder):
    units = "\n".join(f"XMC_{k + 1} 0 Y 0 0 sky130_fd_pr__nfet_g5v0d10v5 w={size['w']:g} l={size['l']:g}"
                      for k in range(size["copies"]))
    deck = (f"* MC against the hand figure\n.lib {kit.library() / 'sky130.lib.spice'} tt\n"
            f"VG Y 0 DC {gate_v:g} AC 1\n{units}\n.control\nac lin 1 1meg 1meg\n"
            "let c = -imag(i(vg))/(2*pi*1meg)\nprint c\n.endc\n.end\n")
    (folder / "mc.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "mc.sp"], cwd=folder, capture_output=True, text=True, timeout=120,
                          env=dict(os.environ, OMP_NUM_THREADS="1"))
    found = re.findall(r"^c\s*=\s*(\S+)", done.stdout, re.M)
    assert done.returncode == 0 and len(found) == 1, done.stdout + done.stderr
    return float(found[0])


# ----------------------------------------------------------------------------
# Sizing, netlist and groups
# ----------------------------------------------------------------------------

def test_sizing_holds_mc():
    size = sizing.load(SIZING)["MC"]
    assert size["copies"] == 4 and size["stack"] == 1


def test_netlist_puts_every_unit_from_y_to_vss():
    lines = [line.split() for line in netlist.lines(sizing.load(SIZING)) if line.startswith("XMC")]
    assert len(lines) == 4
    assert all(words[1:5] == ["VSS", "Y", "VSS", "VSS"] for words in lines)


def test_sizing_without_mc_is_read():
    sizes = sizing.load(ROOT / "tests/cases/uncompensated/relay.json")
    assert "MC" not in sizes
    assert not any(line.startswith("XMC") for line in netlist.lines(sizes))


def test_mc_has_its_own_group():
    found = {group.name: group for group in draw.groups(sizing.load(SIZING))}
    units = [unit for unit in found["comp_n"].units if unit.device == "MC"]
    assert len(units) == 4 and all(unit.gate == "Y" and unit.source == unit.drain == "VSS" for unit in units)
    assert not any(unit.device == "MC" for name, group in found.items() if name != "comp_n" for unit in group.units)


def test_unknown_capacitor_is_refused():
    data = {"devices": {**sizing.load(SIZING), "MX": {"w": 1.0, "l": 1.0}}}
    with pytest.raises(sizing.SizingError, match="MX"):
        sizing.check(data)


# ----------------------------------------------------------------------------
# Capacitance against the hand figure
# ----------------------------------------------------------------------------

def test_hand_figure():
    size = sizing.load(SIZING)["MC"]
    assert hand_capacitance(size) == pytest.approx(0.429e-12, rel=0.01)


@pytest.mark.needs("ngspice", "kit")
def test_inverted_mc_against_the_hand_figure(tmp_path):
    size = sizing.load(SIZING)["MC"]
    simulated = simulated_capacitance(size, Y_COOL, tmp_path)
    assert math.isclose(simulated, hand_capacitance(size), rel_tol=0.05)
