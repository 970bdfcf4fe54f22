# ----------------------------------------------------------------------------
# test_kit.py : kit library header for bench trip_kit
# ----------------------------------------------------------------------------

import os

import pytest

from errtrip import bench, kit
from errtrip.kit import KitError

SIGNOFF_HEADER = """.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.include /pdk-root/sky130A/libs.tech/combined/continuous/models_fet.spice
.include /pdk-root/sky130A/libs.tech/combined/rescap/res_high__cap_high.spice
.option seed=7 reltol=1e-4
.temp -40
.param vdd=3.0
"""


@pytest.fixture
def root(tmp_path):
    folder = tmp_path / "sky130A/libs.tech/ngspice"
    folder.mkdir(parents=True)
    (folder / "sky130.lib.spice").write_text("* stand-in\n")
    return tmp_path


def test_header_swaps_models_and_keeps_the_rest(root):
    text = kit.header(SIGNOFF_HEADER, "ss", "high", "high", root=root)
    assert "combined" not in text and "MC_PR_SWITCH=0\n" not in text
    assert f"{root}/sky130A/libs.tech/ngspice/corners/ss.spice" in text
    assert "r+c/res_high__cap_high.spice" in text and "r+c/res_high__cap_high__lin.spice" in text
    for kept in (".option seed=7 reltol=1e-4", ".temp -40", ".param vdd=3.0"):
        assert kept in text


def test_mismatch_switch_follows_seed(root):
    assert "mc_mm_switch=1" in kit.model_lines("tt", mismatch=True, root=root)[0]
    assert "mc_mm_switch=0" in kit.model_lines("tt", mismatch=False, root=root)[0]


def test_typical_passives(root):
    assert any("res_typical__cap_typical.spice" in line for line in kit.model_lines("tt", root=root))


@pytest.mark.parametrize("arguments, words", [
    (dict(process="tt", kit="nokit"), "unknown kit"),
    (dict(process="xx"), "unknown process"),
    (dict(process="tt", res="high", cap="typ"), "one passive typical"),
    (dict(process="tt", res="huge", cap="huge"), "unknown passive"),
])
def test_bad_corner(root, arguments, words):
    with pytest.raises(KitError, match=words):
        kit.model_lines(root=root, **arguments)


def test_missing_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT is not set"):
        kit.library()


def test_pdk_root_without_kit(tmp_path):
    with pytest.raises(KitError, match="no ngspice library"):
        kit.library(tmp_path)


def test_header_without_temperature(root):
    with pytest.raises(KitError, match="no temperature"):
        kit.header(".option seed=1\n", "tt", root=root)


def test_trip_needs_signoff_settings():
    with pytest.raises(bench.BenchError, match="did not set"):
        bench.trip("kit", environment={"SIGNOFF_DIR": "."})


def test_trip_unknown_model_set():
    with pytest.raises(bench.BenchError, match="unknown model set"):
        bench.trip("nokit", environment={})


def test_restarts_at_limit_pass():
    log = "Note: Starting dynamic gmin stepping\n" * bench.RESTARTS
    assert bench.check_restarts(log) == bench.RESTARTS


def test_one_solve_through_every_stage_counts_once():
    chain = ("Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
             "Note: Starting true gmin stepping\nWarning: True gmin stepping failed\n"
             "Note: Starting source stepping\nNote: Source stepping completed\n")
    assert bench.restarts(chain) == 1
    assert bench.restarts(chain * 2 + "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n") == 3
    with pytest.raises(bench.BenchError, match="afresh 5 times"):
        bench.check_restarts(chain * (bench.RESTARTS + 1))


def test_restarts_past_limit_fail():
    log = "Note: Starting dynamic gmin stepping\n" * bench.RESTARTS + "Note: Starting source stepping\n"
    with pytest.raises(bench.BenchError, match="afresh"):
        bench.check_restarts(log)


def test_deck_without_title(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text(".tran 1u 1m\n.end\n")
    with pytest.raises(bench.BenchError, match="title line"):
        bench.body(deck)


@pytest.mark.needs("ngspice")
def test_failed_simulation_raises(tmp_path):
    text = "* broken\nXA 1 0 nokit_device\n.op\n.end\n"
    with pytest.raises(bench.BenchError, match="ngspice failed"):
        bench.simulate(text, tmp_path, "broken", minutes=1)
