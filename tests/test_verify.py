# ----------------------------------------------------------------------------
# test_verify.py : crossings study, picks, rows and pending rows
# ----------------------------------------------------------------------------

import json
import re
import shutil
import tomllib
from pathlib import Path

import pytest

from errtrip import bench, figures, transient, verify
from errtrip.verify import VerifyError

ROOT = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases"
LIMITS_FILE = ROOT / "signoff/relay.limits.toml"
PENDING_FILE = ROOT / "signoff/pending"

SPEC = tomllib.loads(LIMITS_FILE.read_text())
ROWS = {row["name"]: row for row in SPEC["spec"]}
GOAL = next(goal["max"] for goal in SPEC["goal"] if goal["figure"] == verify.SPREAD_GOAL)
LIMITS = verify.read_limits(LIMITS_FILE)

# step past a bound, relative to its size
PAST = 1e-3

POINT = ("tt", "typ", "typ", 3.3)
NAME = verify.trip_name(POINT)
START = verify.startup_name((*POINT[:3], *verify.STARTUP_ENDS[0]))


def inside(name):
    row = ROWS[name]
    if "min" in row and "max" in row:
        return (row["min"] + row["max"]) / 2
    return row["min"] * 1.05 if "min" in row else row["max"] / 2


def good_trip(trip=115.0):
    found = {figure: inside(name) for name, figure in verify.TRIP_ROWS.items()}
    found.update(trip_c=trip, fall_c=trip - found["hysteresis_c"], iload_ua=0.1, restarts=2)
    return found


START_POINT = (*POINT[:3], *verify.STARTUP_ENDS[0])
START_TRIP = verify.trip_name(START_POINT[:4])


def good_startup(load=START_POINT[3]):
    found = {figure: inside(name) for name, figure in verify.STARTUP_ROWS.items()}
    for ramp, row in verify.SETTLED_ROWS.items():
        found[f"vs_{ramp}_end_v"] = inside(row)
        found[f"load_{ramp}_end_v"] = load
    return found


def results(trips, starts=None):
    """Trip points, and start-up points only where a test names them."""
    return {"trip": trips, "startup": starts or {}}


# ----------------------------------------------------------------------------
# Run folder writers
# ----------------------------------------------------------------------------

COOL = {"s": 1.0, "out": 0.2, "idd": 10e-6, "x": 2.2, "y": 2.2, "d": 2.8}
HOT = {"s": 1.5, "idd": 18e-6, "x": 1.6, "y": 3.1, "d": 3.2}
TEMPS = list(range(-40, 201))


def sweep_text(temps, hot, vdd):
    lines = []
    for temp, tripped in zip(temps, hot):
        state = HOT if tripped else COOL
        out = vdd - 0.1 if tripped else COOL["out"]
        load = 0.0 if tripped else vdd
        values = (state["s"], out, load, -state["idd"], -1e-10, state["x"], state["y"], state["d"])
        lines.append(" ".join(f"{temp: .8e} {value: .8e}" for value in values))
    return "\n".join(lines) + "\n"


def stepping_log(count):
    solves = "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n" * count
    return f"\nCircuit: * trip\n\nNo. of Data Rows : {len(TEMPS)}\n{solves}"


def write_trip(folder, point, trip=110.5, release=90.5, restarts=2):
    """A trip run folder; no trip keeps both sweeps cool, no release keeps the down sweep hot."""
    place = Path(folder) / "trip" / verify.trip_name(point)
    place.mkdir(parents=True, exist_ok=True)
    vdd = point[3]
    up = [trip is not None and temp > trip for temp in TEMPS]
    down_temps = TEMPS[::-1]
    if trip is None:
        down = [False] * len(down_temps)
    else:
        down = [release is None or temp > release for temp in down_temps]
    (place / "trip_up.txt").write_text(sweep_text(TEMPS, up, vdd))
    (place / "trip_down.txt").write_text(sweep_text(down_temps, down, vdd))
    (place / "trip.log").write_text(stepping_log(restarts))
    return place


def measure_lines(values):
    """Measures as ngspice prints them, with the time of a greatest or least value."""
    return "".join(f"{name:<20}=  {value:.6e}" + (" at=  1.000000e-04\n" if name.endswith(("_top_v", "_bottom_v")) else "\n")
                   for name, value in values.items())


def rail_values(prefix="", **changed):
    values = {name: 0.0 for name in transient.rail_names(prefix)}
    values.update({prefix + name: value for name, value in changed.items()})
    return values


def startup_log(fast=1.02, slow=1.01, load=3.6, end=1.0, **rails):
    values = {"vs_fast_v": fast, "vs_slow_v": slow, "vs_fast_end_v": end, "vs_slow_end_v": end,
              "load_fast_end_v": load, "load_slow_end_v": load}
    for ramp in transient.RAMPS:
        values.update(rail_values(f"{ramp}_", **{name[len(ramp) + 1:]: value for name, value in rails.items()
                                                 if name.startswith(ramp + "_")}))
    return f"\n  Measurements for Transient Analysis\n\n{measure_lines(values)}\nTotal analysis time (seconds) = 21.006\n"


def write_startup(folder, point, fast=1.02, slow=1.01, load=None, **rails):
    """A finished start-up run; by default each ramp settles in the state that write_trip's sweep gives."""
    place = Path(folder) / "startup" / verify.startup_name(point)
    place.mkdir(parents=True, exist_ok=True)
    if load is None:
        load = 0.0 if point[4] > 110.5 else point[3]
    (place / "startup.log").write_text(startup_log(fast, slow, load, **rails))
    return place


def write_rails(folder, point, temp, x=1.6, s=1.6, out=3.2, **rails):
    """A finished run of the rails deck, as ngspice prints its measures."""
    place = Path(folder) / "rails" / verify.trip_name(point)
    place.mkdir(parents=True, exist_ok=True)
    (place / "rails.sp").write_text(f"* rails at {verify.trip_name(point)}\n.temp {temp:g}\n.param vdd={point[3]:g}\n.end\n")
    values = {"x_end_v": x, "s_end_v": s, "out_end_v": out, "out_peak_v": out, **rail_values(**rails)}
    (place / "rails.log").write_text(f"\n  Measurements for Transient Analysis\n\n{measure_lines(values)}\n")
    return place


def copy_rails_case(folder, point=POINT):
    place = Path(folder) / "trip" / verify.trip_name(point)
    shutil.rmtree(place, ignore_errors=True)
    shutil.copytree(CASES / "rails", place)
    return place


@pytest.fixture
def run_folder(tmp_path):
    folder = tmp_path / "verify"
    for point in verify.trip_points():
        write_trip(folder, point)
    for point in verify.startup_points():
        write_startup(folder, point)
    return folder


# ----------------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------------

def test_limits_follow_the_specification():
    assert LIMITS["spread"] == GOAL
    for name, (figure, low, high, unit) in LIMITS["rows"].items():
        row = ROWS[name]
        assert row["figure"].endswith("." + figure)
        assert (low, high, unit) == (row.get("min"), row.get("max"), row.get("unit", ""))
    assert set(LIMITS["rows"]) == {*verify.TRIP_ROWS, *verify.STARTUP_ROWS}


def limits_copy(tmp_path, text):
    path = tmp_path / "relay.limits.toml"
    path.write_text(text)
    return path


def without_goal(text):
    cut = text.rindex("[[goal]]")
    assert f'figure = "{verify.SPREAD_GOAL}"' in text[cut:]
    return text[:cut]


def test_missing_limits_file(tmp_path):
    with pytest.raises(VerifyError, match="no such limits file"):
        verify.read_limits(tmp_path / "absent.toml")


@pytest.mark.parametrize("change", [
    lambda text: text.replace('name   = "kit_jump"', 'name   = "kit_jump'),
    lambda text: text + "\n[[spec]\nname = 1\n",
    without_goal,
    lambda text: without_goal(text) + f'[[goal]]\nfigure = "{verify.SPREAD_GOAL}"\nmin    = 0\n',
    lambda text: text.replace('name   = "kit_idd_low"', 'name   = "kit_idd_lower"'),
    lambda text: text.replace('figure = "trip_kit.jump_v"\nmin', 'figure = "trip_kit.jump_s"\nmin'),
], ids=["broken string", "broken table", "no goal", "goal without max", "row missing", "row of another figure"])
def test_garbled_limits(tmp_path, change):
    text = LIMITS_FILE.read_text()
    changed = change(text)
    assert changed != text
    with pytest.raises(VerifyError):
        verify.read_limits(limits_copy(tmp_path, changed))


def test_limits_file_not_text(tmp_path):
    path = tmp_path / "relay.limits.toml"
    path.write_bytes(b"\xff\xfe\x00[[spec]]\x9c\n")
    with pytest.raises(VerifyError):
        verify.read_limits(path)


def test_goal_max_not_a_number(tmp_path):
    text = without_goal(LIMITS_FILE.read_text()) + f'[[goal]]\nfigure = "{verify.SPREAD_GOAL}"\nmax    = "twenty"\n'
    with pytest.raises(VerifyError):
        verify.read_limits(limits_copy(tmp_path, text))


def test_row_bound_not_a_number(tmp_path):
    text = LIMITS_FILE.read_text().replace('figure = "trip_kit.idd_low_ua"\nmax    = 30', 'figure = "trip_kit.idd_low_ua"\nmax    = "30"')
    with pytest.raises(VerifyError):
        verify.read_limits(limits_copy(tmp_path, text))


# ----------------------------------------------------------------------------
# Extremes and spread
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("trips", [{"a": 100.0, "b": 130.0}, {"b": 130.0, "a": 100.0}])
def test_extremes_in_either_order(trips):
    found = {name: {"trip_c": value} for name, value in trips.items()}
    assert verify.extremes(found) == (("a", 100.0), ("b", 130.0), [])
    value, bounded, met = verify.spread(found, GOAL)
    assert value == pytest.approx(30.0)
    assert not bounded and met == (30.0 <= GOAL)


@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("width, met", [(GOAL - 0.01, True), (GOAL, True), (GOAL + 0.01, False)])
def test_spread_against_goal(width, met, reverse):
    trips = {"low": good_trip(100.0), "high": good_trip(100.0 + width)}
    if reverse:
        trips = dict(reversed(trips.items()))
    value, bounded, found = verify.spread(trips, LIMITS["spread"])
    assert value == pytest.approx(width)
    assert not bounded and found == met
    misses = verify.judge(results(trips), LIMITS)
    assert ("spread" in misses) != met
    assert set(misses) <= {"spread"}


def test_point_without_trip_bounds_spread():
    trips = {"a": good_trip(110.0), "b": good_trip(112.0), "c": {"idd_low_ua": 8.0, "load_cool_frac": 1.0}}
    value, bounded, met = verify.spread(trips, LIMITS["spread"])
    assert value == pytest.approx(2.0)
    assert bounded and not met
    misses = verify.judge(results(trips), LIMITS)
    assert misses["spread"][0].startswith("at least 2.0 C")
    assert "1 points have no trip" in misses["spread"][0]
    assert misses["c"] == ["no trip inside the sweep"]


def test_no_point_trips():
    trips = {"a": {"error": "no ngspice log"}, "b": {"idd_low_ua": 8.0, "load_cool_frac": 1.0}}
    assert verify.extremes(trips) == (None, None, ["a", "b"])
    assert verify.spread(trips, LIMITS["spread"]) == (None, True, False)
    assert verify.judge(results(trips), LIMITS)["spread"] == ["no point trips inside the sweep"]


# ----------------------------------------------------------------------------
# Rows of each point
# ----------------------------------------------------------------------------

def sides():
    for name, figure in verify.TRIP_ROWS.items():
        for side in ("min", "max"):
            if side in ROWS[name]:
                yield name, figure, side


@pytest.mark.parametrize("name, figure, side", list(sides()))
def test_trip_row_just_past_its_bound(name, figure, side):
    bound = ROWS[name][side]
    step = PAST * max(abs(bound), 1.0) * (-1 if side == "min" else 1)
    found = good_trip()
    found[figure] = bound
    assert verify.trip_misses(found, LIMITS["rows"]) == []
    found[figure] = bound + step
    missed = verify.trip_misses(found, LIMITS["rows"])
    assert len(missed) == 1 and missed[0].startswith(name + " ")
    assert verify.judge(results({NAME: found}), LIMITS) == {NAME: missed}


def test_every_bound_is_held():
    held = {(name, side) for name, _, side in sides()}
    assert held == {("kit_hysteresis", "min"), ("kit_hysteresis", "max"), ("kit_jump", "min"), ("kit_idd_low", "max"),
                    ("kit_idd_high", "max"), ("kit_interface_cool", "min"), ("kit_interface_hot", "min")}


@pytest.mark.parametrize("name, figure", list(verify.STARTUP_ROWS.items()))
def test_startup_row_just_below_its_limit(name, figure):
    bound = ROWS[name]["min"]
    found = good_startup()
    found[figure] = bound
    assert verify.startup_misses(found, LIMITS["rows"], good_trip(), START_POINT[4], START_POINT[3]) == []
    found[figure] = bound - PAST * max(abs(bound), 1.0)
    missed = verify.judge(results({NAME: good_trip(), START_TRIP: good_trip()}, {START: found}), LIMITS)
    assert list(missed) == [START]
    assert missed[START][0].startswith(name + " ")


def test_trip_without_release_is_a_miss():
    found = good_trip()
    for figure in ("fall_c", "hysteresis_c"):
        del found[figure]
    missed = verify.judge(results({NAME: found}), LIMITS)
    assert list(missed) == [NAME]
    assert "no release inside the sweep" in missed[NAME][0]


def test_good_points_pass():
    assert verify.judge(results({NAME: good_trip()}), LIMITS) == {}


# ----------------------------------------------------------------------------
# Collection from a run folder
# ----------------------------------------------------------------------------

def test_run_folder_must_exist(tmp_path):
    with pytest.raises(VerifyError, match="no run folder"):
        verify.collect(tmp_path / "absent")


def test_full_run_folder_passes(run_folder):
    found = verify.collect(run_folder)
    assert len(found["trip"]) == len(verify.trip_points())
    assert len(found["startup"]) == len(verify.startup_points())
    assert found["trip"][NAME]["trip_c"] == pytest.approx(110.5)
    assert found["trip"][NAME]["fall_c"] == pytest.approx(90.5)
    assert found["startup"][START] == {"vs_fast_v": pytest.approx(1.02), "vs_slow_v": pytest.approx(1.01),
                                       "vs_fast_end_v": pytest.approx(1.0), "vs_slow_end_v": pytest.approx(1.0),
                                       "load_fast_end_v": pytest.approx(3.6), "load_slow_end_v": pytest.approx(3.6)}
    assert verify.judge(found, LIMITS) == {}


def test_points_not_run_are_misses(tmp_path):
    write_trip(tmp_path, POINT)
    found = verify.collect(tmp_path)
    missed = verify.judge(found, LIMITS)
    assert NAME not in missed
    assert len(missed) == len(verify.trip_points()) + len(verify.startup_points())
    assert all(missed[name][0].startswith("did not run") for name in missed if name != "spread")


def remove_up(place):
    (place / "trip_up.txt").unlink()


def garble_down(place):
    lines = (place / "trip_down.txt").read_text().splitlines()
    words = lines[7].split()
    words[3] = "nan-ish"
    lines[7] = " ".join(words)
    (place / "trip_down.txt").write_text("\n".join(lines) + "\n")


def short_row(place):
    shutil.copy(CASES / "sweep_short_row.txt", place / "trip_up.txt")


def failed_run(place):
    (place / "error.txt").write_text("ngspice failed on trip.sp: Error: no such vector\n")


def restarts_over(place):
    (place / "trip.log").write_text(stepping_log(bench.RESTARTS + 1))


@pytest.mark.parametrize("spoil, words", [
    (remove_up, "no sweep data"),
    (garble_down, "not a row of numbers"),
    (short_row, "columns"),
    (failed_run, "ngspice failed"),
    (restarts_over, "afresh"),
    (lambda place: (place / "trip.log").unlink(), "no ngspice log"),
])
def test_spoiled_point_did_not_run(run_folder, spoil, words):
    spoil(run_folder / "trip" / NAME)
    found = verify.collect(run_folder)
    assert set(found["trip"][NAME]) == {"error"}
    missed = verify.judge(found, LIMITS)
    assert set(missed) == {NAME, "spread"}
    assert len(missed[NAME]) == 1
    assert missed[NAME][0].startswith("did not run") and words in missed[NAME][0]
    assert missed["spread"][0].startswith("at least ")


def test_restarts_up_to_limit_pass(run_folder):
    (run_folder / "trip" / NAME / "trip.log").write_text(stepping_log(bench.RESTARTS))
    found = verify.collect(run_folder)
    assert found["trip"][NAME]["restarts"] == bench.RESTARTS
    assert verify.judge(found, LIMITS) == {}


def test_failed_stage_belongs_to_its_solve(run_folder):
    shutil.copy(CASES / "verify/trip_chained.log", run_folder / "trip" / NAME / "trip.log")
    assert verify.collect(run_folder)["trip"][NAME]["restarts"] == 4


@pytest.mark.parametrize("trip, release, words", [(None, None, "no trip inside the sweep"),
                                                  (120.5, None, "no release inside the sweep")])
def test_sweep_without_edge_is_a_miss(run_folder, trip, release, words):
    write_trip(run_folder, POINT, trip, release)
    found = verify.collect(run_folder)
    missed = verify.judge(found, LIMITS)
    assert words in missed[NAME][0]
    if trip is None:
        assert "trip_c" not in found["trip"][NAME]
        assert missed["spread"][0].startswith("at least 0.0 C")
    else:
        assert set(missed) == {NAME}


@pytest.mark.parametrize("log, words", [("startup_twice.log", "vs_fast_v printed 2 times"),
                                        ("startup_silent.log", "vs_slow_v printed 0 times")])
def test_startup_log_prints_each_figure_once(run_folder, log, words):
    shutil.copy(CASES / "verify" / log, run_folder / "startup" / START / "startup.log")
    missed = verify.judge(verify.collect(run_folder), LIMITS)
    assert missed == {START: [f"did not run: {words}, not once"]}


def test_startup_value_just_below_limit(run_folder):
    bound = ROWS["startup_slow"]["min"]
    write_startup(run_folder, (*POINT[:3], *verify.STARTUP_ENDS[0]), slow=bound - PAST)
    missed = verify.judge(verify.collect(run_folder), LIMITS)
    assert list(missed) == [START]
    assert missed[START][0].startswith("startup_slow ")


# ----------------------------------------------------------------------------
# Start-up: rails over the run and the settled state
# ----------------------------------------------------------------------------

HOT_POINT = (*POINT[:3], *verify.STARTUP_ENDS[1])


def startup_judged(found, trip=None, point=START_POINT):
    """Misses of one start-up point alone, beside its trip point."""
    trips = {verify.trip_name(point[:4]): good_trip() if trip is None else trip}
    name = verify.startup_name(point)
    return verify.judge(results(trips, {name: found}), LIMITS).get(name, [])


@pytest.mark.parametrize("ramp, row", list(verify.SETTLED_ROWS.items()))
def test_settled_voltage_just_below_its_row(ramp, row):
    bound = ROWS[row]["min"]
    found = good_startup()
    found[f"vs_{ramp}_end_v"] = bound
    assert startup_judged(found) == []
    found[f"vs_{ramp}_end_v"] = bound - PAST
    assert startup_judged(found) == [f"vs_{ramp}_end_v {bound - PAST:.4f} V against at least {bound:g} V, "
                                     f"{verify.SETTLED_AT[ramp]} after the start"]


@pytest.mark.parametrize("point, load, allowed", [(START_POINT, 0.0, "cool"), (HOT_POINT, HOT_POINT[3], "tripped")])
def test_settled_in_a_state_the_sweep_does_not_allow(point, load, allowed):
    assert startup_judged(good_startup(load=point[3] - load), point=point) == []
    missed = startup_judged(good_startup(load=load), point=point)
    wrong = "tripped" if allowed == "cool" else "cool"
    assert missed == [f"{ramp} ramp settled {wrong} at {point[4]:g} C, where the trip sweep allows {allowed} "
                      f"(trip 115.00 C, release {115.0 - inside('kit_hysteresis'):.2f} C)" for ramp in transient.RAMPS]


@pytest.mark.parametrize("load", [0.0, HOT_POINT[3]])
def test_either_state_inside_the_band(load):
    trip = good_trip(HOT_POINT[4] + 5.0)
    assert trip["fall_c"] < HOT_POINT[4] < trip["trip_c"]
    assert startup_judged(good_startup(load=load), trip, HOT_POINT) == []


def test_cool_state_allowed_without_a_trip():
    trip = {"idd_low_ua": 8.0, "load_cool_frac": 1.0}
    assert startup_judged(good_startup(load=HOT_POINT[3]), trip, HOT_POINT) == []
    assert startup_judged(good_startup(load=0.0), trip, HOT_POINT)[0].startswith("fast ramp settled tripped")


@pytest.mark.parametrize("fraction", [ROWS["kit_interface_cool"]["min"] - PAST, 1 - ROWS["kit_interface_hot"]["min"] + PAST])
def test_settled_in_neither_state(fraction):
    found = good_startup(load=fraction * START_POINT[3])
    assert startup_judged(found)[0].startswith("fast ramp settled in neither state")


def test_settled_state_needs_its_trip_point():
    trips = {NAME: good_trip()}
    missed = verify.judge(results(trips, {START: good_startup()}), LIMITS)
    assert missed[START] == ["settled state not judged: the trip point at the same supply did not run"]
    missed = verify.judge(results({START_TRIP: {"error": "no ngspice log"}}, {START: good_startup()}), LIMITS)
    assert missed[START] == ["settled state not judged: the trip point at the same supply did not run"]


@pytest.mark.parametrize("rails, words", [
    ({"fast_g_top_v": 0.301}, "fast ramp: node g rose 0.301 V above its supply at 100.0 us, outside the rails"),
    ({"slow_x_bottom_v": -0.301}, "slow ramp: node x fell to -0.301 V at 100.0 us, outside the rails"),
])
def test_startup_that_left_the_rails_is_a_failed_run(run_folder, rails, words):
    write_startup(run_folder, START_POINT, **rails)
    found = verify.collect(run_folder)
    assert found["startup"][START] == {"error": words, "left": True}
    assert verify.judge(found, LIMITS) == {START: [f"failed run: {words}"]}
    report = verify.report(found, LIMITS, verify.judge(found, LIMITS), SOURCE)
    assert any(line.startswith(START) and line.endswith(f"failed run: {words}") for line in report.splitlines())


def test_startup_at_the_rail_margin_passes(run_folder):
    write_startup(run_folder, START_POINT, fast_out_top_v=0.3, slow_load_bottom_v=-0.3)
    assert verify.judge(verify.collect(run_folder), LIMITS) == {}


def test_startup_log_with_garbled_rail_measure(run_folder):
    log = run_folder / "startup" / START / "startup.log"
    log.write_text(re.sub(r"(slow_d_top_v\s*=\s*)\S+", r"\1ringing", log.read_text()))
    assert verify.judge(verify.collect(run_folder), LIMITS) == {START: ["did not run: slow_d_top_v = ringing at= 1.000000e-04 is not a number"]}


def test_report_gives_the_settled_states(run_folder):
    found = verify.collect(run_folder)
    lines = verify.report(found, LIMITS, {}, SOURCE).splitlines()
    cold = next(line for line in lines if line.startswith(START + " "))
    hot = next(line for line in lines if line.startswith(verify.startup_name((*START_POINT[:3], 3.0, 150.0)) + " "))
    assert cold.split()[-3:] == ["cool", "cool", "pass"]
    assert hot.split()[-3:] == ["tripped", "tripped", "pass"]


# ----------------------------------------------------------------------------
# Sweeps outside the rails
# ----------------------------------------------------------------------------

OUTSIDE = "the down sweep settled outside the rails at 130 C with x=-0.780 V"


def test_recorded_sweep_outside_rails_is_a_miss(run_folder):
    copy_rails_case(run_folder)
    found = verify.collect(run_folder)
    point = found["trip"][NAME]
    assert point["rails"] == {"sweep": "down", "temp": 130.0, "node": "x", "value": -0.78}
    assert "trip_c" not in point and "fall_c" not in point
    missed = verify.judge(found, LIMITS)
    assert missed[NAME] == [f"failed run: {OUTSIDE}; {verify.RAILS_DECK} was not run"]
    assert missed["spread"][0].startswith("at least 0.0 C")
    assert verify.extremes(found["trip"])[2] == [NAME]


def test_transient_check_is_read_beside_the_miss(run_folder):
    copy_rails_case(run_folder)
    write_rails(run_folder, POINT, 130.0, x=1.626, s=1.582, out=3.207)
    found = verify.collect(run_folder)
    assert verify.check_rails(found["trip"], None, run_folder, simulate_points=False) == [POINT]
    assert "trip_c" not in found["trip"][NAME]
    missed = verify.judge(found, LIMITS)
    assert missed[NAME] == [f"failed run: {OUTSIDE}; {verify.RAILS_DECK} at 130 C settled at "
                            f"x=1.626 V, s=1.582 V, out=3.207 V, inside the rails over the whole run"]


@pytest.mark.parametrize("rails, words", [({"x_bottom_v": -0.31}, "node x fell to -0.31 V at 100.0 us"),
                                          ({"g_top_v": 0.31}, "node g rose 0.31 V above its supply at 100.0 us")])
def test_transient_check_that_left_the_rails(run_folder, rails, words):
    copy_rails_case(run_folder)
    write_rails(run_folder, POINT, 130.0, **rails)
    found = verify.collect(run_folder)
    verify.check_rails(found["trip"], None, run_folder, simulate_points=False)
    missed = verify.judge(found, LIMITS)
    assert missed[NAME] == [f"failed run: {OUTSIDE}; {verify.RAILS_DECK} at 130 C left the rails too "
                            f"({words}, outside the rails)"]


def garble_rails_log(place):
    log = place / "rails.log"
    log.write_text(log.read_text() + "x_end_v             =  1.000000e+00\n")


@pytest.mark.parametrize("spoil, words", [
    (lambda place: (place / "rails.log").unlink(), "no ngspice log"),
    (lambda place: (place / "rails.sp").write_text(".temp 27\n"), "set to 27 C, not 130 C"),
    (garble_rails_log, "x_end_v printed 2 times"),
    (lambda place: (place / "error.txt").write_text("ngspice failed on rails.sp: Timestep too small\n"), "Timestep too small"),
])
def test_spoiled_transient_check_did_not_run(run_folder, spoil, words):
    copy_rails_case(run_folder)
    spoil(write_rails(run_folder, POINT, 130.0))
    found = verify.collect(run_folder)
    verify.check_rails(found["trip"], None, run_folder, simulate_points=False)
    assert set(found["trip"][NAME]["transient"]) == {"error"}
    missed = verify.judge(found, LIMITS)[NAME]
    assert missed[0].startswith(f"failed run: {OUTSIDE}; {verify.RAILS_DECK} at 130 C did not run: ")
    assert words in missed[0]


@pytest.mark.needs("ngspice", "kit")
def test_transient_check_at_a_normal_point(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    monkeypatch.setenv("SPICE_USERINIT_DIR", "")
    bench.kit_behaviour(tmp_path / "spiceinit", hs=False)
    verify.run_rails(POINT, 27.0, ROOT / "cells/relay.spice", tmp_path)
    found = verify.read_rails(tmp_path / "rails" / NAME, POINT[3], 27.0)
    assert set(found) == set(verify.RAILS_NODES)
    for node in verify.RAILS_NODES:
        assert -0.3 <= found[node] <= POINT[3] + 0.3


# ----------------------------------------------------------------------------
# Pending rows
# ----------------------------------------------------------------------------

OTHERS = ["relay:spec:trip_tt                  tool: R1 flat under signoff's models",
          "relay:*:verify                      not built yet: errtrip verify",
          "sink:*    the 5 V current-sink mirror is the next release's block"]
OLD = [verify.KEY + "spread              miss: 124.4 C against 20 C",
       verify.KEY + "sf-typ-typ-3.3      miss: hysteresis 42.3 C"]


def pending_copy(tmp_path, lines):
    path = tmp_path / "pending"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_rows_replaced_where_they_stood(tmp_path):
    path = pending_copy(tmp_path, [OTHERS[0], OLD[0], OTHERS[1], OLD[1], OTHERS[2]])
    misses = {NAME: ["kit_jump 0.9 V against at least 1 V"], "spread": ["at least 30.0 C"]}
    lines = verify.update_pending(path, misses).splitlines()
    assert lines == path.read_text().splitlines()
    assert lines[0] == OTHERS[0] and lines[3:] == OTHERS[1:]
    assert lines[1].startswith(verify.KEY + NAME + " ") and "kit_jump 0.9 V" in lines[1]
    assert lines[2].startswith(verify.KEY + "spread ") and "at least 30.0 C" in lines[2]


def test_rows_removed_without_miss(tmp_path):
    path = pending_copy(tmp_path, [OTHERS[0], OLD[0], OTHERS[1], OLD[1], OTHERS[2]])
    verify.update_pending(path, {})
    assert path.read_text().splitlines() == OTHERS


def test_rows_added_at_end_when_none_stood(tmp_path):
    path = pending_copy(tmp_path, OTHERS)
    verify.update_pending(path, {"spread": ["at least 30.0 C"]})
    lines = path.read_text().splitlines()
    assert lines[:-1] == OTHERS and lines[-1].startswith(verify.KEY + "spread ")


def test_committed_pending_keeps_other_rows(tmp_path):
    lines = PENDING_FILE.read_text().splitlines()
    path = pending_copy(tmp_path, lines)
    first = next(k for k, line in enumerate(lines) if line.startswith(verify.KEY))
    verify.update_pending(path, {"spread": ["at least 30.0 C"]})
    written = path.read_text().splitlines()
    others = [line for line in lines if not line.startswith(verify.KEY)]
    assert [line for line in written if not line.startswith(verify.KEY)] == others
    assert written[first].startswith(verify.KEY + "spread ")
    assert sum(line.startswith(verify.KEY) for line in written) == 1


@pytest.mark.parametrize("name", [NAME, "spread", START])
def test_row_item_is_its_own_word(name):
    row = verify.pending_rows({name: ["vs_slow_v 0.4 V against at least 0.5 V"]})[0]
    assert row.split()[0] == verify.KEY + name
    assert row.split()[1] == "miss:"


def test_missing_pending_list(tmp_path):
    with pytest.raises(VerifyError, match="no pending list"):
        verify.update_pending(tmp_path / "pending", {})


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

SOURCE = {"netlist": "build/signoff/relay/netlists/relay.spice", "sha256": "0" * 64, "sizing": "data/size/relay.json"}


def test_report_lists_points_not_run(run_folder):
    (run_folder / "trip" / NAME / "trip_up.txt").unlink()
    found = verify.collect(run_folder)
    text = verify.report(found, LIMITS, verify.judge(found, LIMITS), SOURCE)
    assert any(line.startswith(NAME) and "did not run" in line for line in text.splitlines())
    assert f"at least 0.0 C, goal {GOAL:g} C" in text


def test_report_summary_labels_stand_apart(run_folder):
    found = verify.collect(run_folder)
    text = verify.report(found, LIMITS, {}, SOURCE)
    lines = text.splitlines()
    start = next(k for k, line in enumerate(lines) if line.startswith("Figure"))
    rows = lines[start + 1:lines.index("", start)]
    assert len(rows) > 6
    labels = [label for label, _, _ in (re.split(r" {2,}", line, maxsplit=2) for line in rows)]
    assert all(label.startswith(("Least", "Greatest", "Spread", "Points", "Trip at")) for label in labels)


# ----------------------------------------------------------------------------
# Model column
# ----------------------------------------------------------------------------

def prediction_file(tmp_path, change=None, sizing_name=verify.SIZING):
    points = [{"models": "kit", "process": point[0], "res": point[1], "cap": point[2], "vdd": point[3],
               "fold_c": 110.0} for point in verify.trip_points()]
    points.append({"models": "combined", "process": "tt", "res": "typ", "cap": "typ", "vdd": 3.3, "fold_c": None})
    data = {"command": "errtrip predict", "sizing": sizing_name, "points": points}
    if change:
        change(data)
    path = tmp_path / "relay.json"
    path.write_text(json.dumps(data))
    return path


def test_prediction_read_by_point_name(tmp_path):
    found = verify.read_prediction(prediction_file(tmp_path), verify.SIZING)
    assert len(found) == 75
    assert found["ss-high-high-3.0"] == 110.0


@pytest.mark.parametrize("change, words", [
    (lambda data: data["points"].pop(0), "no kit prediction at tt-typ-typ-3.0"),
    (lambda data: data.pop("points"), "not a prediction"),
    (lambda data: data["points"][0].pop("fold_c"), "not a prediction"),
])
def test_prediction_incomplete(tmp_path, change, words):
    with pytest.raises(VerifyError, match=words):
        verify.read_prediction(prediction_file(tmp_path, change), verify.SIZING)


def test_prediction_of_another_sizing(tmp_path):
    with pytest.raises(VerifyError, match="not of"):
        verify.read_prediction(prediction_file(tmp_path, sizing_name="tests/cases/first_slice/relay.json"), verify.SIZING)


def test_prediction_missing_or_garbled(tmp_path):
    with pytest.raises(VerifyError, match="no prediction"):
        verify.read_prediction(tmp_path / "absent.json", verify.SIZING)
    path = tmp_path / "garbled.json"
    path.write_text("{\"sizing\": ")
    with pytest.raises(VerifyError, match="not a prediction"):
        verify.read_prediction(path, verify.SIZING)


@pytest.mark.parametrize("gaps", [{"a": 1.0, "b": -3.0}, {"b": -3.0, "a": 1.0}])
def test_largest_gap_either_side_in_either_order(gaps):
    assert verify.largest_gap(gaps) == "b"
    assert verify.largest_gap({name: -value for name, value in gaps.items()}) == "b"


def test_model_gap_skips_points_without_trip():
    trips = {"a": {"trip_c": 100.0}, "b": {"fall_c": 90.0}, "c": {"trip_c": 120.0}}
    assert verify.model_gaps(trips, {"a": 101.5, "b": 99.0, "c": None}) == {"a": 1.5}


# ----------------------------------------------------------------------------
# Whole study on a finished run folder
# ----------------------------------------------------------------------------

def study(tmp_path, run_folder, netlist):
    pending = tmp_path / "pending"
    pending.write_text("relay:*:laygo2   not built yet\nrelay:*:crossings/old   miss: stale\n")
    report = tmp_path / "crossings.txt"
    found = verify.run(netlist, run_folder, limits_path=LIMITS_FILE, report_path=report, pending_path=pending,
                       sizing_path=ROOT / verify.SIZING, simulate_points=False,
                       prediction_path=prediction_file(tmp_path, sizing_name=str(ROOT / verify.SIZING)))
    return found, pending, report


def test_study_writes_report_and_rows(tmp_path, run_folder):
    netlist = tmp_path / "relay.spice"
    netlist.write_text(".subckt relay VDD VSS OUT\n.ends relay\n")
    write_trip(run_folder, ("sf", "typ", "typ", 3.3), trip=150.5, release=100.5)
    (misses, errors), pending, report = study(tmp_path, run_folder, netlist)
    assert errors == []
    assert set(misses) == {"sf-typ-typ-3.3", "spread"}
    rows = pending.read_text().splitlines()
    assert rows[0].startswith("relay:*:laygo2")
    assert [row.split()[0] for row in rows[1:]] == [verify.KEY + "sf-typ-typ-3.3", verify.KEY + "spread"]
    assert "40.0 C, from 110.50 C" in report.read_text()


def test_study_reports_sweep_outside_rails(tmp_path, run_folder):
    netlist = tmp_path / "relay.spice"
    netlist.write_text(".subckt relay VDD VSS OUT\n.ends relay\n")
    copy_rails_case(run_folder)
    write_rails(run_folder, POINT, 130.0)
    (misses, errors), pending, report = study(tmp_path, run_folder, netlist)
    assert errors == [NAME]
    text = (f"{OUTSIDE}; {verify.RAILS_DECK} at 130 C settled at x=1.600 V, s=1.600 V, out=3.200 V, "
            "inside the rails over the whole run")
    assert misses[NAME] == [f"failed run: {text}"]
    row = next(row for row in pending.read_text().splitlines() if row.startswith(verify.KEY + NAME + " "))
    assert f"miss: failed run: {text}; extracted netlist" in row
    lines = report.read_text().splitlines()
    assert any(line.startswith(NAME) and line.endswith(f"failed run: {text}") for line in lines)
    results = json.loads((run_folder / "results.json").read_text())
    assert "trip_c" not in results["trip"][NAME]
    assert results["trip"][NAME]["transient"]["x"] == pytest.approx(1.6)


def test_study_without_netlist_writes_nothing(tmp_path, run_folder):
    with pytest.raises(VerifyError, match="no netlist"):
        study(tmp_path, run_folder, tmp_path / "absent.spice")
    assert (tmp_path / "pending").read_text().count("crossings/old") == 1
    assert not (tmp_path / "crossings.txt").exists()


def test_sizing_label_names_units_and_mc():
    devices = {"M1": {"w": 3.5, "l": 20.0}, "M4": {"w": 2.0, "l": 1.05, "copies": 8},
               "MC": {"w": 12.0, "l": 3.0, "copies": 4},
               "R1": {"model": "sky130_fd_pr__res_xhigh_po_0p35", "l": 104.91, "segments": 3, "parallel": 3},
               "R2": {"model": "sky130_fd_pr__res_generic_nd__hv", "w": 2.0, "l": 2650.0, "segments": 25}}
    label = verify.sizing_label(devices, "data/size/relay.json")
    assert label.startswith("data/size/relay.json: M1 3.5/20, M4 2/1.05 x8, MC 12/3 x4, R1 res_xhigh_po_0p35 l 104.91 x3")
