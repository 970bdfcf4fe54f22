# ----------------------------------------------------------------------------
# test_transient.py : rails guard, settled state and integration method
# ----------------------------------------------------------------------------

import re
import tomllib
from pathlib import Path

import pytest

from errtrip import bench, figures, integration, signoff_run, size, transient, verify
from errtrip.figures import RAIL_MARGIN, FigureError
from errtrip.transient import TransientRailError

ROOT = Path(__file__).parents[1]
CASE = Path(__file__).parent / "cases/ringing"

# step past a bound, in V
PAST = 1e-3

# OUT must stay below this fraction of the supply once it has settled
OUT_LOW = 0.1

COOL_FRAC = 0.9
HOT_MARGIN = 0.9


def log_text(values):
    return "".join(f"{name:<20}=  {value:.6e} at=  2.500000e-04\n" if name.endswith(("_top_v", "_bottom_v"))
                   else f"{name:<20}=  {value:.6e}\n" for name, value in values.items())


def startup_values(**changed):
    values = {name: 1.0 for name in transient.STARTUP_ROWS}
    values.update({name: 1.0 for pair in transient.SETTLED.values() for name in pair})
    for ramp in transient.RAMPS:
        values.update({name: 0.0 for name in transient.rail_names(f"{ramp}_")})
    values.update(changed)
    return values


def rails_values(**changed):
    values = {name: 1.0 for name in transient.RAILS_SETTLED}
    values.update({name: 0.0 for name in transient.rail_names()})
    values.update(changed)
    return values


# ----------------------------------------------------------------------------
# Measures
# ----------------------------------------------------------------------------

def test_measures_with_and_without_time():
    found = transient.measures("a_v = 1.5e+00 at= 2.0e-04\nb_v   =  -3.0e-01\n", ["a_v", "b_v"])
    assert found == {"a_v": (1.5, 2e-4), "b_v": (-0.3, None)}


@pytest.mark.parametrize("text, words", [
    ("", "a_v printed 0 times"),
    ("a_v = 1.0\na_v = 1.0\n", "a_v printed 2 times"),
    ("a_v = failed\n", "a_v = failed is not a number"),
    ("a_v = nan\n", "a_v is not finite"),
    ("a_v = 1.0 at= later\n", "a_v = 1.0 at= later is not a number"),
])
def test_missing_or_garbled_measure(text, words):
    with pytest.raises(FigureError, match=words):
        transient.measures(text, ["a_v"])


# ----------------------------------------------------------------------------
# Rails over the whole run
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("node", transient.NODES)
@pytest.mark.parametrize("ramp", transient.RAMPS)
def test_startup_node_just_past_either_rail(node, ramp):
    assert transient.startup(log_text(startup_values(**{f"{ramp}_{node}_top_v": RAIL_MARGIN})))
    assert transient.startup(log_text(startup_values(**{f"{ramp}_{node}_bottom_v": -RAIL_MARGIN})))
    with pytest.raises(TransientRailError, match=f"{ramp} ramp: node {node} rose"):
        transient.startup(log_text(startup_values(**{f"{ramp}_{node}_top_v": RAIL_MARGIN + PAST})))
    with pytest.raises(TransientRailError, match=f"{ramp} ramp: node {node} fell to"):
        transient.startup(log_text(startup_values(**{f"{ramp}_{node}_bottom_v": -RAIL_MARGIN - PAST})))


@pytest.mark.parametrize("node", transient.NODES)
def test_rails_node_just_past_either_rail(node):
    assert transient.rails(log_text(rails_values(**{f"{node}_top_v": RAIL_MARGIN})))
    with pytest.raises(TransientRailError, match=f"^node {node} rose 0.301 V above its supply at 250.0 us"):
        transient.rails(log_text(rails_values(**{f"{node}_top_v": RAIL_MARGIN + PAST})))
    with pytest.raises(TransientRailError, match=f"^node {node} fell to -0.301 V at 250.0 us"):
        transient.rails(log_text(rails_values(**{f"{node}_bottom_v": -RAIL_MARGIN - PAST})))


def test_startup_figures_leave_out_the_rail_measures():
    found = transient.startup(log_text(startup_values(vs_fast_v=0.9)))
    assert found["vs_fast_v"] == 0.9
    assert set(found) == set(transient.STARTUP_ROWS) | {name for pair in transient.SETTLED.values() for name in pair}


@pytest.mark.parametrize("name", ["slow_g_top_v", "fast_load_bottom_v", "vs_slow_end_v", "load_fast_end_v"])
def test_startup_log_without_a_measure(name):
    values = startup_values()
    del values[name]
    with pytest.raises(FigureError, match=f"{name} printed 0 times"):
        transient.startup(log_text(values))


def test_recorded_trapezoidal_run_is_refused():
    log = (CASE / "rails.log").read_text()
    assert ".option method=trap" in (CASE / "rails.sp").read_text()
    with pytest.raises(TransientRailError, match="node g rose 20.83 V above its supply at 952.5 us") as refused:
        transient.rails(log)
    assert (refused.value.node, refused.value.side) == ("g", "top")
    assert transient.measures(log, ["out_end_v"])["out_end_v"][0] > 3.2


def test_recorded_trapezoidal_run_is_a_failed_transient_check(tmp_path):
    place = tmp_path / "rails" / "ff-typ-typ-3.3"
    place.mkdir(parents=True)
    for name in ("rails.sp", "rails.log"):
        (place / name).write_text((CASE / name).read_text())
    found = verify.read_rails(place, 3.3, -40.0)
    assert set(found) == {"left"}
    assert found["left"].startswith("node g rose 20.83 V above its supply")


# ----------------------------------------------------------------------------
# Settled state
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("load, state", [
    (2.97, "cool"), (2.97 - PAST, None), (0.33, "tripped"), (0.33 + PAST, None), (3.3, "cool"), (0.0, "tripped"),
])
def test_state_at_the_interface_fractions(load, state):
    assert transient.state(load, 3.3, COOL_FRAC, HOT_MARGIN) == state


def test_state_needs_a_supply():
    with pytest.raises(FigureError, match="not positive"):
        transient.state(1.0, 0.0, COOL_FRAC, HOT_MARGIN)


@pytest.mark.parametrize("temp, trip, allowed", [
    (-40.0, {"trip_c": 115.0, "fall_c": 90.0}, {"cool"}),
    (150.0, {"trip_c": 115.0, "fall_c": 90.0}, {"tripped"}),
    (100.0, {"trip_c": 115.0, "fall_c": 90.0}, {"cool", "tripped"}),
    (150.0, {"idd_low_ua": 8.0}, {"cool"}),
    (-40.0, {"trip_c": 115.0}, {"cool", "tripped"}),
])
def test_states_that_a_sweep_allows(temp, trip, allowed):
    assert transient.expected(temp, trip) == allowed


# ----------------------------------------------------------------------------
# Integration method
# ----------------------------------------------------------------------------

TRAN = re.compile(r"^\s*\.?tran\s+(.*)$", re.M | re.I)

# longest step that resolves the core loop's ring, in s
STEP_CAP = 2e-9


def transient_decks():
    return [path for path in sorted((ROOT / "benches").glob("*.sp")) if TRAN.search(path.read_text())]


def tran_lines():
    return [(path.name, match.group(0).strip()) for path in transient_decks() for match in TRAN.finditer(path.read_text())]


def step_cap(line):
    """The fourth number of a tran line, the step cap, in s; None where the line has none."""
    words = [word for word in line.split()[1:] if word.lower() != "uic"]
    return ngspice_number(words[3]) if len(words) >= 4 else None


def ngspice_number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    found = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?s?", text.lower())
    if not found:
        raise ValueError(f"{text} is not an ngspice number")
    return float(found.group(1)) * scale.get(found.group(2), 1.0)


def test_every_transient_deck_names_gear():
    decks = transient_decks()
    assert {path.name for path in decks} >= {"startup.sp", "powerup.sp", "rails.sp"}
    for path in decks:
        assert re.findall(r"^\s*\.option\s+method\s*=\s*(\w+)", path.read_text(), re.M | re.I) == ["gear"], path.name


@pytest.mark.parametrize("text, value", [("2n", 2e-9), ("1u", 1e-6), ("12m", 12e-3), ("3.5e-9", 3.5e-9), ("1meg", 1e6)])
def test_ngspice_number(text, value):
    assert ngspice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "2x", "n2", "1e"])
def test_garbled_ngspice_number(text):
    with pytest.raises(ValueError):
        ngspice_number(text)


@pytest.mark.parametrize("line, cap", [(".tran 2n 220u 0 2n", 2e-9), ("tran 2n 220u 0 2.1n", 2.1e-9),
                                       (".tran 1u 3m", None), ("tran 1u 12m 0 1u uic", 1e-6)])
def test_step_cap_of_a_tran_line(line, cap):
    assert step_cap(line) == (None if cap is None else pytest.approx(cap))


SLOW_RAMP = "tran 1u 12m"


@pytest.mark.parametrize("deck, line", [
    pytest.param(deck, line, marks=pytest.mark.xfail(strict=True, reason="listed miss: the slow ramp of the start-up "
                 "deck is run with its step capped at 1 us, because 12 ms at 2 ns is some six million steps"))
    if line.startswith(SLOW_RAMP) else (deck, line)
    for deck, line in tran_lines()])
def test_every_tran_line_resolves_the_loop(deck, line):
    cap = step_cap(line)
    assert cap is not None and cap <= STEP_CAP, f"{deck}: {line}"


def test_step_cap_just_past_the_limit_fails():
    assert not step_cap("tran 2n 220u 0 2.001n") <= STEP_CAP


@pytest.mark.needs("ngspice", "kit")
def test_ff_cold_ramp_holds_under_the_kit_models(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    monkeypatch.setenv("SPICE_USERINIT_DIR", "")
    point = ("ff", "typ", "typ", 3.3)
    bench.kit_behaviour(tmp_path / "spiceinit", hs=False)
    verify.run_rails(point, -40.0, ROOT / "cells/relay.spice", tmp_path)
    log = (tmp_path / "rails" / verify.trip_name(point) / "rails.log").read_text()
    found = transient.rails(log)
    assert found["out_peak_v"] < OUT_LOW * point[3]
    assert found["out_end_v"] < OUT_LOW * point[3]
    assert found["s_end_v"] > 0.5


# ----------------------------------------------------------------------------
# Sign-off's start-up runs
# ----------------------------------------------------------------------------

@pytest.mark.after_signoff
@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_signoff_startup_stays_inside_the_rails_and_settles(corner):
    spec = ROOT / signoff_run.RUN / "spec"
    point = next(entry for entry in size.read_limits(ROOT / "signoff/relay.limits.toml")["corners"]
                 if entry["name"] == corner)
    temp = next(entry["temp"] for entry in tomllib.loads((ROOT / "signoff/relay.limits.toml").read_text())["corner"]
                if entry["name"] == corner)
    found = transient.startup((spec / "startup" / corner / "run.log").read_text())
    trip = figures.compute(figures.read(spec / "trip" / corner / "trip_up.txt"),
                           figures.read(spec / "trip" / corner / "trip_down.txt"), point["vdd"])
    rows = verify.read_limits(ROOT / "signoff/relay.limits.toml")["rows"]
    allowed = transient.expected(temp, trip)
    assert set(verify.settled_states(found, rows, point["vdd"]).values()) <= allowed
    assert verify.startup_misses(found, rows, trip, temp, point["vdd"]) == []


# ----------------------------------------------------------------------------
# Method study
# ----------------------------------------------------------------------------

def test_method_study_sets_each_method(tmp_path):
    for method in integration.METHODS:
        text = integration.deck_text(method)
        assert re.findall(r"^\.option method=(\w+)$", text, re.M) == [method]
    deck = tmp_path / "rails.sp"
    deck.write_text("* rails\n.tran 1u 3m\n.end\n")
    with pytest.raises(integration.IntegrationError, match="no single"):
        integration.deck_text("trap", deck)


def test_method_study_reads_the_recorded_run(tmp_path):
    (tmp_path / "rails.log").write_text((CASE / "rails.log").read_text())
    found = integration.read_point(tmp_path)
    assert (found["top_node"], round(found["top_v"], 2)) == ("g", 20.83)
    assert found["verdict"].startswith("refused: node g rose 20.83 V")


@pytest.mark.parametrize("spoil, words", [
    (lambda place: None, "no ngspice log"),
    (lambda place: (place / "rails.log").write_text("x_end_v = 1.0\n"), "s_end_v printed 0 times"),
    (lambda place: (place / "error.txt").write_text("ngspice failed on rails.sp: Timestep too small\n"), "Timestep too small"),
])
def test_method_study_point_that_did_not_run(tmp_path, spoil, words):
    spoil(tmp_path)
    found = integration.read_point(tmp_path)
    assert set(found) == {"error"} and words in found["error"]
    point = integration.points()[0]
    assert f"did not run: {found['error']}" in integration.report({integration.name(p): found for p in integration.points()})
    assert integration.name(point) == "kit-tt-at-40-gear"
