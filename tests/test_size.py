# ----------------------------------------------------------------------------
# test_size.py : relay sizing search, picks, rows and limits
# ----------------------------------------------------------------------------

import json
import math
import re
from pathlib import Path

import pytest

from errtrip import fit, model, size, sizing
from errtrip.size import MARGIN, SizeError

ROOT = Path(__file__).parents[1]
LIMITS_FILE = ROOT / "signoff/relay.limits.toml"
LIMITS = size.read_limits(LIMITS_FILE)

LOW, HIGH = LIMITS["band"]
HYSTERESIS_LOW, HYSTERESIS_HIGH = LIMITS["hysteresis"]
STEP = 0.01
BUDGET_UA = 0.018
VDD = {corner["name"]: corner["vdd"] for corner in LIMITS["corners"]}


@pytest.fixture(scope="module")
def data():
    return fit.load(ROOT / "data/fit/kit.json")


@pytest.fixture(scope="module")
def candidate(data):
    found = size.candidates(data, r1_widths=("2p85",), r2_widths=(1.0,), m1_shapes=((2.0, 20.0),), m2_widths=(10.0,),
                            m3_shapes=((2.0, 2.1),), m4_units=(14,), r1_values=(200e3,))
    assert len(found) == 1
    return found[0]


# ----------------------------------------------------------------------------
# Extremes and spread
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("trips", [{"a": 100.0, "b": 130.0}, {"b": 130.0, "a": 100.0}, {"a": 130.0, "b": 100.0}])
def test_extremes_in_either_order(trips):
    least = min(trips, key=trips.get)
    worst = max(trips, key=trips.get)
    assert size.extremes(trips) == (least, 100.0, worst, 130.0)
    assert size.spread(trips) == (30.0, False)


@pytest.mark.parametrize("trips", [{"a": 100.0, "b": None, "c": 130.0}, {"b": None, "c": 130.0, "a": 100.0}])
def test_trip_above_sweep_is_worst_and_bounds_spread(trips):
    assert size.extremes(trips) == ("a", 100.0, "b", None)
    assert size.spread(trips) == (model.SWEEP[1] - 100.0, True)


@pytest.mark.parametrize("trips, words", [({}, "no trips"), ({"a": None, "b": None}, "above the sweep")])
def test_extremes_without_known_trip(trips, words):
    with pytest.raises(SizeError, match=words):
        size.extremes(trips)
    with pytest.raises(SizeError, match=words):
        size.spread(trips)


# ----------------------------------------------------------------------------
# Best and rank
# ----------------------------------------------------------------------------

def entry(name, objective, above=False, margin=False, kept=True):
    return {"label": name, "kept": kept, "objective": objective, "above": above, "combined_margin": margin}


@pytest.mark.parametrize("reverse", [False, True])
def test_best_takes_lower_objective(reverse):
    scored = [entry("low", 12.0), entry("high", 18.0)]
    assert size.best(scored[::-1] if reverse else scored)["label"] == "low"


@pytest.mark.parametrize("reverse", [False, True])
def test_spread_above_sweep_ranks_after_known(reverse):
    scored = [entry("bound", 10.0, above=True), entry("known", 15.0)]
    scored = scored[::-1] if reverse else scored
    assert size.best(scored)["label"] == "known"
    assert [item["label"] for item in sorted(scored, key=size.rank)] == ["known", "bound"]


@pytest.mark.parametrize("reverse", [False, True])
def test_equal_objectives_broken_by_combined_margin(reverse):
    scored = [entry("without", 14.0), entry("with", 14.0, margin=True)]
    assert size.best(scored[::-1] if reverse else scored)["label"] == "with"


def test_rejected_entries_are_not_picked():
    assert size.best([entry("rejected", 5.0, kept=False), entry("kept", 9.0)])["label"] == "kept"


@pytest.mark.parametrize("scored", [[], [entry("rejected", 5.0, kept=False)]])
def test_best_without_kept_entry(scored):
    assert size.best(scored) is None


# ----------------------------------------------------------------------------
# Spread goal
# ----------------------------------------------------------------------------

def test_spread_goal_is_read_from_limits():
    assert LIMITS["spread"] == 20


def test_spread_just_past_goal():
    assert size.within(20.0, LIMITS["spread"])
    assert not size.within(20.01, LIMITS["spread"])


# ----------------------------------------------------------------------------
# Rows of the search
# ----------------------------------------------------------------------------

def figures(vdd):
    return {
        "fold_c":         0.5 * (LOW + HIGH),
        "release_c":      0.5 * (LOW + HIGH) - 0.5 * (HYSTERESIS_LOW + HYSTERESIS_HIGH),
        "hysteresis_c":   0.5 * (HYSTERESIS_LOW + HYSTERESIS_HIGH),
        "jump_v":         LIMITS["jump"] + MARGIN["jump"] + 1.0,
        "out_cool_v":     0.5 * size.OUT_COOL * vdd,
        "out_hot_v":      0.5 * (1.0 + size.OUT_TRIPPED) * vdd,
        "idd_cool_ua":    0.5 * (LIMITS["idd_low"] - MARGIN["idd"]),
        "idd_tripped_ua": 0.5 * (LIMITS["idd_high"] - MARGIN["idd"]),
        "residual_ua":    0.5 * BUDGET_UA,
        "pullup_ua":      0.7,
    }


def passing():
    return {
        "corners":         {name: figures(vdd) for name, vdd in VDD.items()},
        "errors":          [],
        "supply":          {vdd: figures(vdd) for vdd in (min(size.SUPPLIES), max(size.SUPPLIES))},
        "budget_ua":       {name: BUDGET_UA for name in VDD},
        "combined":        {name: figures(vdd) for name, vdd in VDD.items()},
        "combined_margin": True,
        "hog_ua":          (5.0, 13.0),
        "area_um2":        0.5 * LIMITS["area"],
        "vdd":             dict(VDD),
    }


def changed(*changes):
    found = passing()
    for path, value in changes:
        place = found
        for key in path[:-1]:
            place = place[key]
        place[path[-1]] = value
    return found


def test_passing_figures_give_no_reason():
    assert size.reasons(passing(), LIMITS) == []


# row, figure, just past its limit, just inside, words of the reason
ROWS = [
    ("band high",            ("corners", "tt", "fold_c"),         HIGH - MARGIN["band"] + STEP,                     HIGH - MARGIN["band"] - STEP,                     "tt: trip"),
    ("band low",             ("corners", "tt", "fold_c"),         LOW + MARGIN["band"] - STEP,                      LOW + MARGIN["band"] + STEP,                      "tt: trip"),
    ("hysteresis high",      ("corners", "ss", "hysteresis_c"),   HYSTERESIS_HIGH - MARGIN["hysteresis"] + STEP,    HYSTERESIS_HIGH - MARGIN["hysteresis"] - STEP,    "ss: hysteresis"),
    ("hysteresis low",       ("corners", "ff", "hysteresis_c"),   HYSTERESIS_LOW + MARGIN["hysteresis"] - STEP,     HYSTERESIS_LOW + MARGIN["hysteresis"] + STEP,     "ff: hysteresis"),
    ("jump",                 ("corners", "ff", "jump_v"),         LIMITS["jump"] + MARGIN["jump"] - STEP,           LIMITS["jump"] + MARGIN["jump"] + STEP,           "ff: jump"),
    ("out cool",             ("corners", "tt", "out_cool_v"),     size.OUT_COOL * VDD["tt"] + STEP,                 size.OUT_COOL * VDD["tt"] - STEP,                 "tt: OUT"),
    ("cool supply",          ("corners", "ss", "idd_cool_ua"),    LIMITS["idd_low"] - MARGIN["idd"] + STEP,         LIMITS["idd_low"] - MARGIN["idd"] - STEP,         "ss: cool supply"),
    ("tripped supply",       ("corners", "ff", "idd_tripped_ua"), LIMITS["idd_high"] - MARGIN["idd"] + STEP,        LIMITS["idd_high"] - MARGIN["idd"] - STEP,        "ff: tripped supply"),
    ("area",                 ("area_um2",),                       LIMITS["area"] + STEP,                            LIMITS["area"] - STEP,                            "area"),
    ("residual",             ("corners", "tt", "residual_ua"),    BUDGET_UA + 1e-6,                                 BUDGET_UA - 1e-6,                                 "tt: start-up residual"),
    ("residual negative",    ("corners", "ss", "residual_ua"),    -BUDGET_UA - 1e-6,                                -BUDGET_UA + 1e-6,                                "ss: start-up residual"),
    ("hog",                  ("hog_ua",),                         (13.0 + STEP, 13.0),                              (13.0 - STEP, 13.0),                              "MS draws"),
    ("combined cool supply", ("combined", "tt", "idd_cool_ua"),   LIMITS["idd_low"] - MARGIN["idd"] + STEP,         LIMITS["idd_low"] - MARGIN["idd"] - STEP,         "tt, combined: cool supply"),
    ("trip at 3.0 V",        ("supply", 3.0, "fold_c"),           HIGH - MARGIN["band"] + STEP,                     HIGH - MARGIN["band"] - STEP,                     "tt 3 V: trip"),
    ("trip at 3.6 V",        ("supply", 3.6, "fold_c"),           LOW + MARGIN["band"] - STEP,                      LOW + MARGIN["band"] + STEP,                      "tt 3.6 V: trip"),
    ("hysteresis at 3.6 V",  ("supply", 3.6, "hysteresis_c"),     HYSTERESIS_HIGH - MARGIN["hysteresis"] + STEP,    HYSTERESIS_HIGH - MARGIN["hysteresis"] - STEP,    "tt 3.6 V: hysteresis"),
]


@pytest.mark.parametrize("path, past, inside, words", [row[1:] for row in ROWS], ids=[row[0] for row in ROWS])
def test_row_just_past_and_just_inside(path, past, inside, words):
    missed = size.reasons(changed((path, past)), LIMITS)
    assert len(missed) == 1 and words in missed[0]
    assert size.reasons(changed((path, inside)), LIMITS) == []


@pytest.mark.parametrize("changes, words", [
    ([(("corners", "ss", "release_c"), None), (("corners", "ss", "hysteresis_c"), None)], "ss: no release"),
    ([(("corners", "ff", "fold_c"), None)], "ff: no trip below"),
    ([(("supply", 3.6, "release_c"), None), (("supply", 3.6, "hysteresis_c"), None)], "tt 3.6 V: hysteresis without release"),
], ids=["release", "fold", "release at 3.6 V"])
def test_figure_without_value(changes, words):
    missed = size.reasons(changed(*changes), LIMITS)
    assert len(missed) == 1 and words in missed[0]


def test_corner_error_gives_its_reason():
    found = passing()
    error = "ss: no cool point at 150.00 C"
    found = {"corners": {"tt": found["corners"]["tt"]}, "errors": [error]}
    assert size.reasons(found, LIMITS) == [error]


# ----------------------------------------------------------------------------
# Limits file
# ----------------------------------------------------------------------------

def table(text, kind, key, value):
    """Start and end of the [[kind]] table holding key = "value"."""
    at = re.search(rf'^{key}\s*=\s*"{value}"', text, re.M).start()
    begin = text.rindex(f"[[{kind}]]", 0, at)
    end = text.find("[[", at)
    return begin, len(text) if end < 0 else end


def without(text, kind, key, value):
    begin, end = table(text, kind, key, value)
    return text[:begin] + text[end:]


def string_max(text):
    begin, end = table(text, "spec", "name", "kit_hysteresis")
    return text[:begin] + re.sub(r"^(max\s*=\s*)(\S+)", r'\1"\2"', text[begin:end], count=1, flags=re.M) + text[end:]


@pytest.mark.parametrize("edit, words", [
    (lambda text: text + "\n[[spec\nname = \n", "not TOML"),
    (lambda text: without(text, "spec", "name", "kit_hysteresis"), "no row kit_hysteresis"),
    (string_max, "row kit_hysteresis has no number max"),
    (lambda text: without(text, "goal", "figure", "kit_trip_spread"), "no goal kit_trip_spread"),
    (lambda text: without(text, "corner", "name", "tt"), "no corner tt"),
], ids=["garbled", "no row", "string max", "no goal", "no corner"])
def test_bad_limits(tmp_path, edit, words):
    text = LIMITS_FILE.read_text()
    edited = edit(text)
    assert edited != text
    path = tmp_path / "relay.limits.toml"
    path.write_text(edited)
    with pytest.raises(SizeError, match=words):
        size.read_limits(path)


def test_missing_limits(tmp_path):
    with pytest.raises(SizeError, match="no such limits file"):
        size.read_limits(tmp_path / "absent.toml")


# ----------------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------------

def test_tune_reaches_target(data, candidate):
    devices, trip = size.tune(candidate, data, 115.0)
    assert abs(size.fold(devices, data) - 115.0) <= size.TUNE_TOLERANCE
    assert trip == pytest.approx(size.fold(devices, data))


def test_unreachable_target_writes_nothing(tmp_path, candidate):
    out, report = tmp_path / "relay.json", tmp_path / "size.txt"
    with pytest.raises(SizeError, match="no candidate meets the rows at a trip of 300 C"):
        size.run(target=300, limits_path=LIMITS_FILE, fits=ROOT / "data/fit", pool_of=[candidate], benches=False,
                 out=out, report=report, workers=1, progress=None)
    assert not out.exists() and not report.exists()


def test_garbled_limits_writes_nothing(tmp_path, candidate):
    limits = tmp_path / "relay.limits.toml"
    limits.write_text(LIMITS_FILE.read_text() + "\n[[spec\n")
    out, report = tmp_path / "relay.json", tmp_path / "size.txt"
    with pytest.raises(SizeError, match="not TOML"):
        size.run(limits_path=limits, fits=ROOT / "data/fit", pool_of=[candidate], benches=False,
                 out=out, report=report, workers=1, progress=None)
    assert not out.exists() and not report.exists()


# ----------------------------------------------------------------------------
# Committed sizing
# ----------------------------------------------------------------------------

def test_committed_sizing_names_its_command():
    found = json.loads((ROOT / "data/size/relay.json").read_text())
    assert found.get("command", "").startswith("errtrip size")
    sizing.check(found)


@pytest.mark.parametrize("objective, above, meets", [(20.0, False, True), (20.01, False, False), (15.0, True, False)])
def test_crossing_spread_against_goal(objective, above, meets):
    assert size.meets_goal({"objective": objective, "above": above}, LIMITS) is meets


# ----------------------------------------------------------------------------
# Bench check of the corrected sizing
# ----------------------------------------------------------------------------

def bench_found(**trips):
    """Bench figures at the CI corners and the tt supply ends, every row met."""
    low, high = LIMITS["band"]
    middle = 0.5 * (low + high)
    corners = {name: {"trip_c": middle, "fall_c": middle - 15.0, "hysteresis_c": 15.0}
               for name in ("tt", "ss", "ff", "tt 3 V", "tt 3.6 V")}
    for name, trip in trips.items():
        corners[name.replace("_", " ")]["trip_c"] = trip
    return {"corners": corners}


def test_bench_corners_that_meet_every_row():
    assert size.bench_reasons(bench_found(), LIMITS) == []


@pytest.mark.parametrize("first, second", [("ss", "ff"), ("ff", "ss")])
def test_bench_spread_just_past_goal(first, second):
    low, high = LIMITS["band"]
    middle = 0.5 * (low + high)
    inside = bench_found(**{first: middle + LIMITS["spread"] / 2, second: middle - LIMITS["spread"] / 2})
    assert size.bench_reasons(inside, LIMITS) == []
    past = bench_found(**{first: middle + LIMITS["spread"] / 2 + 0.01, second: middle - LIMITS["spread"] / 2})
    missed = size.bench_reasons(past, LIMITS)
    assert len(missed) == 1 and "spread over the CI corners" in missed[0]


@pytest.mark.parametrize("name", ["tt", "tt_3_V", "tt_3.6_V"])
def test_bench_trip_just_outside_band(name):
    low, high = LIMITS["band"]
    assert size.bench_reasons(bench_found(**{name: high}), LIMITS) == []
    missed = size.bench_reasons(bench_found(**{name: high + 0.01}), LIMITS)
    assert any(f"bench {name.replace('_', ' ')}: trip" in reason for reason in missed)


@pytest.mark.parametrize("name, edge, step", [("ff", 1, 0.01), ("ss", 0, -0.01)])
def test_bench_hysteresis_just_past_limit(name, edge, step):
    found = bench_found()
    limit = LIMITS["hysteresis"][edge] + (-1 if edge else 1) * size.BENCH_MARGIN["hysteresis"]
    found["corners"][name]["hysteresis_c"] = limit
    assert size.bench_reasons(found, LIMITS) == []
    found["corners"][name]["hysteresis_c"] = limit + step
    missed = size.bench_reasons(found, LIMITS)
    assert len(missed) == 1 and missed[0].startswith(f"bench {name}: hysteresis")


@pytest.mark.parametrize("value", [{"error": "ngspice failed"}, {"trip_c": 115.0}, {}])
def test_bench_corner_without_figures_fails(value):
    found = bench_found()
    found["corners"]["ss"] = value
    missed = size.bench_reasons(found, LIMITS)
    assert len(missed) == 1 and missed[0].startswith("bench ss:")


@pytest.mark.parametrize("high, low", [("ss", "ff"), ("ff", "ss")])
def test_model_spread_over_ci_corners_just_past_goal(high, low):
    found = passing()
    base = found["corners"]["tt"]["fold_c"]
    allowed = LIMITS["spread"] - MARGIN["spread"]
    for step, count in ((-STEP, 0), (STEP, 1)):
        found["corners"][high]["fold_c"] = base + allowed / 2 + step
        found["corners"][low]["fold_c"] = base - allowed / 2
        missed = size.reasons(found, LIMITS)
        assert len(missed) == count and all("spread over the CI corners" in reason for reason in missed)


def test_command_refuses_garbled_limits(tmp_path, capsys):
    from errtrip import cli
    limits = tmp_path / "relay.limits.toml"
    limits.write_text(LIMITS_FILE.read_text().replace("[[spec]]", "[[spec", 1))
    out = tmp_path / "relay.json"
    code = cli.main(["size", "--limits", str(limits), "--fits", str(ROOT / "data/fit"), "--out", str(out),
                     "--report", str(tmp_path / "size.txt"), "--no-bench", "--workers", "1"])
    assert code == 1
    assert "not TOML" in capsys.readouterr().err
    assert not out.exists() and not (tmp_path / "size.txt").exists()


def test_crossing_tripped_at_sweep_start_is_the_least():
    trips = {"cold": -math.inf, "typical": 115.0}
    assert size.extremes(trips)[:2] == ("cold", -math.inf)
    assert size.spread(trips) == (math.inf, False)
    assert size._rounded([-math.inf, math.inf, 1.23456789]) == ["below the sweep", None, 1.23457]
