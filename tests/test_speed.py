# ----------------------------------------------------------------------------
# test_speed.py : model against bench trip's deck in CPU time
# ----------------------------------------------------------------------------

import json
from pathlib import Path

import pytest

from errtrip import fit, sizing, speed
from errtrip.speed import SpeedError

ROOT = Path(__file__).parents[1]


@pytest.mark.parametrize("deck, model, words", [(0.0, 0.1, "deck 0.0 s"), (3.0, 0.0, "model 0.0 s"), (-1.0, 0.1, "deck -1.0")])
def test_ratio_needs_positive_times(deck, model, words):
    with pytest.raises(SpeedError, match=words):
        speed.ratio(deck, model)


def test_ratio_is_deck_over_model():
    assert speed.ratio(3.0, 0.1) == pytest.approx(30.0)
    assert speed.ratio(0.1, 3.0) == pytest.approx(1 / 30)


def test_run_needs_a_round(tmp_path):
    with pytest.raises(SpeedError, match="rounds must be 1 or more"):
        speed.run(ROOT / "data/size/relay.json", ROOT / "data/fit", ROOT / "cells/relay.spice", tmp_path, rounds=0)


def test_model_needs_a_run():
    with pytest.raises(SpeedError, match="repeats must be 1 or more"):
        speed.model_seconds(sizing.load(ROOT / "data/size/relay.json"), fit.load(ROOT / "data/fit/kit.json"), repeats=0)


@pytest.mark.parametrize("deck, verdict", [(3.0, "met"), (2.9999, "missed")])
def test_goal_just_either_side(monkeypatch, tmp_path, deck, verdict):
    monkeypatch.setattr(speed, "model_seconds", lambda *args: (0.1, {"fold_c": 115.9}))
    monkeypatch.setattr(speed, "deck_seconds", lambda *args: (deck, {"trip_c": 114.95}))
    lines = speed.run(ROOT / "data/size/relay.json", ROOT / "data/fit", ROOT / "cells/relay.spice", tmp_path)
    assert lines[-1] == f"goal = {speed.GOAL:g}, {verdict}"
    assert f"ratio = {deck / 0.1:.1f}" in lines
    assert lines[1] == f"model_cpu_s = 0.1000 (runs {', '.join(['0.1000'] * speed.ROUNDS)})"


def test_model_timing_gives_the_prediction():
    seconds, found = speed.model_seconds(sizing.load(ROOT / "data/size/relay.json"), fit.load(ROOT / "data/fit/kit.json"),
                                         repeats=1)
    committed = json.loads((ROOT / "data/predict/relay.json").read_text())
    tt = next(point for point in committed["points"] if point["models"] == "kit" and point["process"] == "tt"
              and point["res"] == "typ" and point["cap"] == "typ" and point["vdd"] == 3.3)
    assert seconds > 0 and found["fold_c"] == pytest.approx(tt["fold_c"], abs=0.05)


@pytest.mark.needs("ngspice", "kit")
def test_deck_that_does_not_run_is_an_error(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    monkeypatch.setenv("SPICE_USERINIT_DIR", "")
    with pytest.raises(SpeedError, match="did not run at tt-typ-typ-3.3"):
        speed.deck_seconds(tmp_path / "absent.spice", tmp_path)
