# ----------------------------------------------------------------------------
# test_size.py : relay sizing search, picks, rows and limits
# ----------------------------------------------------------------------------

import copy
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
                            m3_shapes=((2.0, 2.1),), m4_units=(14,), r1_values=(200e3,), m3_units=(1,),
                            r1_arrays=((1, 1),), m5_ratios=(0.1,))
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


# ----------------------------------------------------------------------------
# Terms of the resize: trip sigma, crossing hysteresis, R1 arrays, release route
# ----------------------------------------------------------------------------

def test_sigma_limit_is_read_from_the_band():
    # three sigmas inside the half band of 10 C with 2.5 C to spare
    assert size.sigma_limit(LIMITS) == pytest.approx(((HIGH - LOW) / 2 - size.SIGMA_SPARE) / 3)
    assert size.sigma_limit(LIMITS) == pytest.approx(2.5)


@pytest.mark.parametrize("sigma, words", [(2.5, None), (2.51, "above 2.50 C")])
def test_sigma_just_past_its_limit(sigma, words, monkeypatch):
    monkeypatch.setattr(size.trip_sigma, "from_fit", lambda *args: {"trip_sigma_c": sigma, "trip_c": 115.0, "devices": []})
    entry = {}
    missed = size.sigma_reasons(entry, {}, None, None, LIMITS)
    assert entry["sigma_c"] == sigma
    assert (missed == []) if words is None else (words in missed[0])


def test_three_sigmas_past_the_band_edge(monkeypatch):
    # 2.4 C meets the sigma bar, but three of them from a trip at 118 C pass 125 C
    monkeypatch.setattr(size.trip_sigma, "from_fit", lambda *args: {"trip_sigma_c": 2.4, "trip_c": 118.0, "devices": []})
    missed = size.sigma_reasons({}, {}, None, None, LIMITS)
    assert len(missed) == 1 and "leave the band" in missed[0]


def test_sigma_that_cannot_be_predicted_is_a_miss(monkeypatch):
    def fails(*args):
        raise size.trip_sigma.SigmaError("no trip inside the sweep")
    monkeypatch.setattr(size.trip_sigma, "from_fit", fails)
    assert "no predicted trip sigma" in size.sigma_reasons({}, {}, None, None, LIMITS)[0]


@pytest.mark.parametrize("value, miss", [
    (HYSTERESIS_LOW + MARGIN["hysteresis"], 0.0),
    (HYSTERESIS_LOW + MARGIN["hysteresis"] - 0.1, 0.1),
    (HYSTERESIS_HIGH - MARGIN["hysteresis"], 0.0),
    (HYSTERESIS_HIGH - MARGIN["hysteresis"] + 0.1, 0.1),
    (None, math.inf), (float("nan"), math.inf)])
def test_hysteresis_miss_just_past_each_edge(value, miss):
    assert size.hysteresis_miss(value, LIMITS) == pytest.approx(miss, abs=1e-9)


def test_hysteresis_miss_without_margin_is_the_specification():
    assert size.hysteresis_miss(HYSTERESIS_HIGH, LIMITS, 0.0) == 0.0
    assert size.hysteresis_miss(HYSTERESIS_HIGH + 0.1, LIMITS, 0.0) == pytest.approx(0.1)
    assert size.hysteresis_miss(HYSTERESIS_LOW - 0.1, LIMITS, 0.0) == pytest.approx(0.1)


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_hysteresis_in_either_order(reverse):
    values = {"ss-low-low-3.0": 5.0, "sf-high-high-3.6": 34.0}
    values = dict(reversed(values.items())) if reverse else values
    miss, name, value = size.worst_hysteresis(values, LIMITS)
    # 34 C is 3 C above 31 C; 5 C is 2 C below 7 C
    assert (name, value) == ("sf-high-high-3.6", 34.0) and miss == pytest.approx(3.0)


def test_worst_hysteresis_names_a_point_without_release():
    miss, name, _ = size.worst_hysteresis({"tt": 20.0, "sf-low-high-3.0": None}, LIMITS)
    assert name == "sf-low-high-3.0" and miss == math.inf


def test_worst_hysteresis_of_nothing_fails():
    with pytest.raises(SizeError, match="no hysteresis"):
        size.worst_hysteresis({}, LIMITS)


@pytest.mark.parametrize("reverse", [False, True])
def test_rank_puts_hysteresis_miss_before_spread(reverse):
    scored = [{**entry("narrow", 30.0), "hysteresis_miss": 0.0}, {**entry("wide", 10.0), "hysteresis_miss": 2.0}]
    assert size.best(scored[::-1] if reverse else scored)["label"] == "narrow"


@pytest.mark.parametrize("reverse", [False, True])
def test_rank_puts_area_after_spread(reverse):
    scored = [{**entry("small", 14.0), "area_um2": 9000.0}, {**entry("large", 14.0), "area_um2": 16000.0}]
    assert size.best(scored[::-1] if reverse else scored)["label"] == "small"
    scored = [{**entry("small", 15.0), "area_um2": 9000.0}, {**entry("large", 14.0), "area_um2": 16000.0}]
    assert size.best(scored[::-1] if reverse else scored)["label"] == "large"


@pytest.mark.parametrize("arrangement", [(1, 1), (2, 2), (3, 3)])
def test_r1_array_keeps_value_and_piece(data, arrangement):
    one = size.r1_array(data, "0p35", 200e3, (1, 1))
    array = size.r1_array(data, "0p35", 200e3, arrangement)
    devices = {**size.BASE, "R1": array}
    assert size.r1_value(devices, data) == pytest.approx(200e3, rel=2e-3)
    assert array["l"] / array["segments"] == pytest.approx(one["l"], abs=0.01)
    assert size.r1_arrangement(devices) == arrangement
    assert ("parallel" in array) is (arrangement[1] > 1)


def test_r1_array_cuts_a_long_piece(data):
    array = size.r1_array(data, "2p85", 250e3, (2, 2))
    assert array["segments"] % 2 == 0 and array["l"] / array["segments"] <= size.SEGMENT["R1"]
    assert size.r1_value({**size.BASE, "R1": array}, data) == pytest.approx(250e3, rel=2e-3)


def test_model_resistor_of_parallel_strings(data):
    piece = size.BASE["R1"]
    relay_one = size.relay({**size.BASE, "R1": {**piece, "l": 35.0, "segments": 1}}, data)
    relay_array = size.relay({**size.BASE, "R1": {**piece, "l": 70.0, "segments": 2, "parallel": 2}}, data)
    for temp in (-40.0, 27.0, 150.0):
        assert relay_array.r1.value(temp) == pytest.approx(relay_one.r1.value(temp), rel=1e-12)
        assert relay_array.r1.leak(temp) == pytest.approx(4 * relay_one.r1.leak(temp), rel=1e-12)


def route_trips(kit_trips, combined_trips):
    return size._meets_both(dict(zip(("tt", "ss", "ff"), kit_trips)), dict(zip(("tt", "ss", "ff"), combined_trips)), LIMITS)


@pytest.mark.parametrize("kit_trips, combined_trips, meets", [
    ((110.0, 120.0, 130.0), (150.0, 160.0, 170.0), True),
    ((110.0, 120.0, 130.01), (150.0, 160.0, 170.0), False),
    ((110.0, 120.0, 130.0), (150.0, 170.01, 160.0), False),
    ((130.0, 120.0, 110.0), (170.0, 150.0, 160.0), True),
    ((110.0, 120.0, 130.0), (150.0, None, 170.0), False)])
def test_release_route_needs_both_spreads_with_trips(kit_trips, combined_trips, meets):
    assert route_trips(kit_trips, combined_trips) is meets


def test_limits_without_the_combined_spread_goal_fail(tmp_path):
    text = LIMITS_FILE.read_text().replace('figure = "trip_spread"', 'figure = "trip_spread_gone"')
    limits = tmp_path / "relay.limits.toml"
    limits.write_text(text)
    with pytest.raises(SizeError, match="no goal trip_spread"):
        size.read_limits(limits)


def route_entry(width, arrangement, r2_w, kept, objective, kit, combined):
    devices = {**size.BASE, "R1": {"model": f"sky130_fd_pr__res_xhigh_po_{width}", "l": 35.0 * arrangement[0],
                                    "segments": arrangement[0], **({"parallel": arrangement[1]} if arrangement[1] > 1 else {})},
               "R2": {**size.BASE["R2"], "w": r2_w, "l": 1000.0 + objective}}
    corners = {name: {"fold_c": value} for name, value in zip(("tt", "ss", "ff"), kit)}
    return {**entry(f"{width} {arrangement} {r2_w}", objective, kept=kept), "devices": devices, "model_kept": kept,
            "corners": corners, "combined": {name: {"fold_c": value} for name, value in zip(("tt", "ss", "ff"), combined)},
            "errors": []}


@pytest.mark.parametrize("reverse", [False, True])
def test_route_takes_the_chosen_devices_over_a_better_rank(reverse):
    chosen = route_entry("0p35", (3, 3), 2.0, True, 118.0, (115.0, 120.0, 112.0), (None, None, 198.0))
    same = route_entry("2p85", (12, 3), 2.0, False, 130.0, (115.0, 108.0, 124.0), (146.0, 133.0, 166.0))
    better = route_entry("2p85", (12, 3), 5.0, True, 100.0, (115.0, 110.0, 120.0), (150.0, 140.0, 160.0))
    scored = [chosen, same, better][::-1] if reverse else [chosen, same, better]
    rows = {row["r1"]: row for row in size.route(scored, LIMITS, chosen)}
    assert rows["2p85"]["label"] == same["label"]
    assert rows["2p85"]["kit_spread_c"] == pytest.approx(16.0) and rows["2p85"]["combined_spread_c"] == pytest.approx(33.0)
    assert rows["0p35"]["combined_spread_c"] is None and not rows["0p35"]["meets_both"]


def test_route_without_the_chosen_devices_takes_the_best_kept():
    chosen = route_entry("0p35", (3, 3), 2.0, True, 118.0, (115.0, 120.0, 112.0), (None, None, 198.0))
    rejected = route_entry("1p41", (2, 1), 5.0, False, 90.0, (115.0, 110.0, 120.0), (150.0, 140.0, 160.0))
    kept = route_entry("1p41", (2, 1), 1.0, True, 140.0, (115.0, 111.0, 119.0), (150.0, 141.0, 159.0))
    for scored in ([chosen, rejected, kept], [kept, rejected, chosen]):
        rows = {row["r1"]: row for row in size.route(scored, LIMITS, chosen)}
        assert rows["1p41"]["label"] == kept["label"]


def pick_entry(name, objective, sf, ss, area=10000.0):
    return {**entry(name, objective), "area_um2": area, "sigma_c": 2.0,
            "screen_hysteresis": {"sf-high-high-3.6": sf, "ss-low-low-3.0": ss}}


@pytest.mark.parametrize("reverse", [False, True])
def test_sf_hysteresis_pick_keeps_the_low_limit(reverse):
    low = pick_entry("low sf, ss too low", 120.0, 30.0, HYSTERESIS_LOW - 0.1)
    held = pick_entry("held", 125.0, 36.0, HYSTERESIS_LOW)
    high = pick_entry("high sf", 110.0, 40.0, 8.0)
    chosen = pick_entry("chosen", 100.0, 20.0, 10.0)
    scored = [low, held, high, chosen][::-1] if reverse else [low, held, high, chosen]
    spread_pick, hysteresis_pick = size.crossing_picks(scored, chosen, LIMITS)
    assert hysteresis_pick["label"] == "held" and spread_pick["label"] == "high sf"
    assert size.sf_hysteresis({"screen_hysteresis": {"sf-typ-typ-3.6": None}}) is None
    assert size.sf_hysteresis({}) is None


def test_model_error_past_the_corners_rejects_the_candidate(data, candidate, monkeypatch):
    def fails(*args):
        raise model.ModelError("the relay has no cool point at -40 C")
    monkeypatch.setattr(size, "judge", fails)
    entry = size.screen((candidate, data, data, LIMITS, 115.0, None))
    assert not entry["kept"] and entry["reasons"] == ["model: the relay has no cool point at -40 C"]


def margin_entry(name, sf, reasons, ss_corner):
    found = pick_entry(name, 120.0, sf, 4.0)
    found.update({"kept": False, "devices": copy.deepcopy(size.BASE), "reasons": reasons, "errors": [],
                  "corners": {"tt": {"hysteresis_c": 20.0}, "ss": {"hysteresis_c": ss_corner}}})
    return found


@pytest.mark.parametrize("reverse", [False, True])
def test_sf_pick_may_give_up_the_margin_and_nothing_else(reverse):
    margin = f"ss: hysteresis 5.0 C below 7.0 C ({HYSTERESIS_LOW:g} C and the 4 C margin)"
    given_up = margin_entry("margin only", 30.0, [margin], 5.0)
    supply = margin_entry("supply too", 25.0, [margin, "ff: tripped supply 28.0 uA above 27.0 uA (30 uA less the 3 uA margin)"], 5.0)
    below_row = margin_entry("below the row", 20.0, [margin], HYSTERESIS_LOW - 0.1)
    kept = pick_entry("kept", 110.0, 36.0, 8.0)
    chosen = pick_entry("chosen", 100.0, 39.0, 8.0)
    scored = [given_up, supply, below_row, kept, chosen]
    scored = scored[::-1] if reverse else scored
    assert size.margin_only(given_up, LIMITS) and not size.margin_only(supply, LIMITS)
    assert not size.margin_only(below_row, LIMITS)
    spread_pick, hysteresis_pick = size.crossing_picks(scored, chosen, LIMITS)
    assert hysteresis_pick["label"] == "margin only" and spread_pick["label"] == "kept"


# ----------------------------------------------------------------------------
# Compensation
# ----------------------------------------------------------------------------

def test_written_devices_hold_mc_after_mt():
    devices = size.compensated(copy.deepcopy(size.BASE))
    names = list(devices)
    assert names[names.index("MT") + 1] == "MC"
    assert devices["MC"] == size.COMPENSATION["MC"]
    assert "MC" not in size.BASE


def test_compensated_devices_keep_one_mc():
    devices = size.compensated(size.compensated(copy.deepcopy(size.BASE)))
    assert list(devices).count("MC") == 1
