# ----------------------------------------------------------------------------
# test_model.py : relay DC model against the trip and loop benches
# ----------------------------------------------------------------------------

import copy
import json
from pathlib import Path

import numpy as np
import pytest

from errtrip import bench, figures, fit, kit, loop, model, pool, predict, sizing

ROOT = Path(__file__).parents[1]

SIZES = sizing.load(ROOT / "data/size/relay.json")
FIRST_SLICE = ROOT / "tests/cases/first_slice"
FIRST_SIZES = sizing.load(FIRST_SLICE / "relay.json")
# the sizing before the resize for margin (M4 10 units, R1 one piece), kept as a case
MATCHED = ROOT / "tests/cases/matched_units"
MATCHED_SIZES = sizing.load(MATCHED / "relay.json")
FITS = {library: fit.load(ROOT / f"data/fit/{library}.json") for library in ("kit", "combined")}

# corners of the comparison: name, models, process, passives, supply
CORNERS = {
    "kit_tt": ("kit", "tt", "typ", 3.3),
    "kit_ss": ("kit", "ss", "high", 3.0),
    "kit_ff": ("kit", "ff", "low", 3.6),
    "combined_tt": ("combined", "tt", "typ", 3.3),
}

# first slice at tt under the kit models, extracted netlist
FIRST_SLICE_TRIP = 114.8
FIRST_SLICE_TRIP_WITHOUT_STACK = 184.0

TRIP_TOLERANCE = 5.0
NODE_TOLERANCE = 0.03
GAIN_TOLERANCE = 0.2

NODES = ("s", "y", "x", "d", "out")


def relay(name, startup=True, sizes=SIZES):
    models, process, passives, vdd = CORNERS[name]
    return model.Relay(sizes, FITS[models], process, passives, passives, vdd, startup=startup)


def node_deck(folder):
    """benches/trip.sp with every core node written beside its own columns."""
    text = (ROOT / "benches/trip.sp").read_text()
    vectors = " ".join(f"v(xdut.{name})" for name in NODES[:4]) + " v(out)"
    for edge in ("up", "down"):
        line = next(line for line in text.splitlines() if line.startswith(f"wrdata trip_{edge}.txt"))
        text = text.replace(line, f"{line}\nwrdata nodes_{edge}.txt {vectors}")
    path = Path(folder) / "trip_nodes.sp"
    path.write_text(text)
    return path


def without_stack(folder):
    """The first slice's netlist less its start-up stack."""
    text = "".join(line for line in (FIRST_SLICE / "relay.spice").read_text().splitlines(True) if not line.startswith("XMS"))
    path = Path(folder) / "relay_without_stack.spice"
    path.write_text(text)
    return path


@pytest.fixture(scope="module")
def benches(tmp_path_factory):
    """Bench trip on the schematic at each corner and once without the start-up stack, two at a time."""
    folder = tmp_path_factory.mktemp("trip")
    deck = node_deck(folder)
    jobs = []
    for name, (models, process, passives, vdd) in CORNERS.items():
        header = "\n".join(kit.models(models, process, passives, passives)) + f"\n.option seed=1\n.temp 27\n.param vdd={vdd}\n"
        jobs.append((name, bench.compose(header, ROOT / "cells/relay.spice", deck)))
        if name == "kit_tt":
            jobs.append(("kit_tt_without_stack", bench.compose(header, without_stack(folder), deck)))
        if name == "combined_tt":
            jobs.append(("first_combined_tt", bench.compose(header, FIRST_SLICE / "relay.spice", deck)))
        if name == "kit_tt":
            jobs.append(("matched_kit_tt", bench.compose(header, MATCHED / "relay.spice", deck)))
    places = pool.run(jobs, folder, count=2, progress=None)
    found = {}
    for name, place in places.items():
        vdd = CORNERS[name.replace("_without_stack", "").replace("first_", "").replace("matched_", "")][3]
        up, down = figures.read(place / "trip_up.txt"), figures.read(place / "trip_down.txt")
        found[name] = {"figures": figures.compute(up, down, vdd),
                       "up": np.loadtxt(place / "nodes_up.txt", skiprows=1),
                       "down": np.loadtxt(place / "nodes_down.txt", skiprows=1)}
    return found


def outside_sweep(relay):
    """The model's prediction, or no fold and no release where the relay has no band inside the sweep."""
    try:
        return model.predict(relay)
    except model.ModelError as error:
        if "no bistable band" not in str(error):
            raise
        return {"fold_c": None, "release_c": None, "hysteresis_c": None}


@pytest.fixture(scope="module")
def predictions():
    found = {name: outside_sweep(relay(name)) for name in CORNERS}
    found["first_tt"] = model.predict(relay("kit_tt", sizes=FIRST_SIZES))
    found["first_combined_tt"] = model.predict(relay("combined_tt", sizes=FIRST_SIZES))
    found["kit_tt_without_stack"] = model.predict(relay("kit_tt", startup=False, sizes=FIRST_SIZES))
    return found


# ----------------------------------------------------------------------------
# DC points against the trip bench
# ----------------------------------------------------------------------------

def bench_nodes(rows, temp):
    k = int(np.argmin(np.abs(rows[:, 0] - temp)))
    return float(rows[k, 0]), {name: float(rows[k, 2 * number + 1]) for number, name in enumerate(NODES)}


@pytest.mark.needs("ngspice", "kit", "combined")
@pytest.mark.parametrize("state, temp", [("cool", 27.0), ("cool", 80.0), ("tripped", 150.0), ("tripped", 199.9)])
def test_nodes_against_trip_bench_at_tt(benches, state, temp):
    rows = benches["kit_tt"]["up" if state == "cool" else "down"]
    at, simulated = bench_nodes(rows, temp)
    found = model.node_voltages(relay("kit_tt"), at, state)
    assert found is not None, f"the model has no {state} point at {at:g} C"
    for name in NODES:
        assert found[name] == pytest.approx(simulated[name], abs=NODE_TOLERANCE), name


# On the sizing before the resize, at the end of the sweep M2 and M3 sit in
# deep triode, M2 with 30 mV across it, below the fit's least drain voltage of
# 0.1 V. The resized relay (M2 5.5/2.1 um) keeps more across M2 and passes above.
@pytest.mark.needs("ngspice", "kit")
@pytest.mark.xfail(strict=True, reason="listed miss: at 199.9 C the model's tripped Y is 3.105 V against 3.151 V "
                                       "from bench trip's deck at tt on the sizing before the resize, 46 mV apart")
def test_nodes_at_the_sweep_end_before_the_resize(benches):
    at, simulated = bench_nodes(benches["matched_kit_tt"]["down"], 199.9)
    found = model.node_voltages(relay("kit_tt", sizes=MATCHED_SIZES), at, "tripped")
    assert found is not None
    for name in NODES:
        assert found[name] == pytest.approx(simulated[name], abs=NODE_TOLERANCE), name


def test_tripped_point_to_the_sweep_end():
    tt = relay("kit_tt")
    for temp in (199.7, 199.9, model.SWEEP[1]):
        assert tt.states(temp)[1] is not None, f"no tripped point at {temp:g} C"


def test_tripped_point_one_grid_step_from_the_curve_end():
    # at ff, high resistors, low capacitors, 3.6 V and 140 C the tripped point
    # lies between the last feasible grid point and the next one
    # a case of the sizing before the resize, which set the solver this test holds
    ff = model.Relay(MATCHED_SIZES, FITS["kit"], "ff", "high", "low", 3.6)
    _, tripped = ff.states(140.0)
    assert tripped is not None and tripped["s"] == pytest.approx(1.716, abs=0.002)


@pytest.mark.parametrize("temp, state", [(50.0, "cool"), (100.0, "tripped")])
def test_lone_stable_point_named_by_m3(temp, state):
    # fs, high resistors, low capacitors, 3.0 V: at 50 C M4 is in triode in
    # the cool state, which a test on M4 took for the tripped one
    fs = model.Relay(SIZES, FITS["kit"], "fs", "high", "low", 3.0)
    stable = [point for point in fs.roots(temp) if point["gain"] < 1]
    assert len(stable) == 1
    cool, tripped = fs.states(temp)
    found = cool if state == "cool" else tripped
    assert found is not None and found["s"] == stable[0]["s"]


def test_fold_by_bisection_matches_band_at_fs():
    fs = model.Relay(SIZES, FITS["kit"], "fs", "high", "low", 3.0)
    release, fold = fs.band()
    assert fs.fold(0.02) == pytest.approx(fold, abs=0.05)
    assert fs.release(0.02, fold + 0.02) == pytest.approx(release, abs=0.05)


# ----------------------------------------------------------------------------
# Trip and release against the trip bench
# ----------------------------------------------------------------------------

RELEASE_MISS = pytest.mark.xfail(strict=True, reason="listed miss: the first slice's combined release is predicted "
                                                     "5.6 C late (134.1 C against 128.55 C on the schematic)")


@pytest.mark.needs("ngspice", "kit", "combined")
@pytest.mark.parametrize("name", ["kit_tt", "kit_ss", "kit_ff"])
def test_trip_against_trip_bench(benches, predictions, name):
    assert predictions[name]["fold_c"] == pytest.approx(benches[name]["figures"]["trip_c"], abs=TRIP_TOLERANCE)


@pytest.mark.needs("ngspice", "kit", "combined")
@pytest.mark.parametrize("name", ["kit_tt", "kit_ss", "kit_ff"])
def test_release_against_trip_bench(benches, predictions, name):
    assert predictions[name]["release_c"] == pytest.approx(benches[name]["figures"]["fall_c"], abs=TRIP_TOLERANCE)


@pytest.mark.needs("ngspice", "kit", "combined")
def test_combined_trip_beyond_sweep_in_both(benches, predictions):
    """Under the combined library R1 is flat, and the sizing's trip at tt lies above the sweep."""
    assert predictions["combined_tt"]["fold_c"] is None
    assert "trip_c" not in benches["combined_tt"]["figures"]


@pytest.mark.needs("ngspice", "kit", "combined")
def test_first_slice_combined_trip_against_trip_bench(benches, predictions):
    assert predictions["first_combined_tt"]["fold_c"] == pytest.approx(benches["first_combined_tt"]["figures"]["trip_c"],
                                                                      abs=TRIP_TOLERANCE)


@pytest.mark.needs("ngspice", "kit", "combined")
@RELEASE_MISS
def test_first_slice_combined_release_against_trip_bench(benches, predictions):
    assert predictions["first_combined_tt"]["release_c"] == pytest.approx(benches["first_combined_tt"]["figures"]["fall_c"],
                                                                         abs=TRIP_TOLERANCE)


@pytest.mark.needs("ngspice", "kit", "combined")
def test_hysteresis_against_trip_bench(benches, predictions):
    assert predictions["kit_tt"]["hysteresis_c"] == pytest.approx(benches["kit_tt"]["figures"]["hysteresis_c"], abs=TRIP_TOLERANCE)


# ----------------------------------------------------------------------------
# First slice at tt under the kit models
# ----------------------------------------------------------------------------

def test_first_slice_trip_with_stack(predictions):
    assert predictions["first_tt"]["fold_c"] == pytest.approx(FIRST_SLICE_TRIP, abs=TRIP_TOLERANCE)


def test_first_slice_trip_without_stack(predictions):
    assert predictions["kit_tt_without_stack"]["fold_c"] == pytest.approx(FIRST_SLICE_TRIP_WITHOUT_STACK, abs=TRIP_TOLERANCE)


@pytest.mark.xfail(strict=True, reason="listed miss: the model releases at 140.5 C without the stack, and bench trip_kit "
                                      "on the stack-less schematic releases at 139.95 C, so neither shows the first "
                                      "slice's latched core")
def test_first_slice_no_release_without_stack(predictions):
    assert predictions["kit_tt_without_stack"]["release_c"] is None


@pytest.mark.needs("ngspice", "kit", "combined")
def test_bench_without_stack_against_model(benches, predictions):
    simulated, found = benches["kit_tt_without_stack"]["figures"], predictions["kit_tt_without_stack"]
    assert found["fold_c"] == pytest.approx(simulated["trip_c"], abs=TRIP_TOLERANCE)
    assert found["release_c"] == pytest.approx(simulated["fall_c"], abs=TRIP_TOLERANCE)


# ----------------------------------------------------------------------------
# Equation 9 against the loop bench
# ----------------------------------------------------------------------------

@pytest.mark.needs("ngspice", "kit", "combined")
def test_middle_gain_against_equation_9(tmp_path):
    header = "\n".join(kit.models("kit", "tt")) + "\n.option seed=1\n.temp 27\n.param vdd=3.3\n"
    cut, _ = loop.cut((ROOT / "cells/relay.spice").read_text())
    (tmp_path / "cut.spice").write_text(cut)
    bench.kit_behaviour(tmp_path / "spiceinit", hs=False)
    found = loop.compute(header, (tmp_path / "cut.spice").resolve(), ROOT / "benches/loop.sp", tmp_path)
    point = {name: found[f"{name}_middle"] for name in ("s", "y", "x", "d")}
    point["g"] = found["vg_middle"]
    assert relay("kit_tt").equation9(point, found["fold_c"]) == pytest.approx(found["gain_middle"], rel=GAIN_TOLERANCE)


KIT_CORNERS = [name for name in CORNERS if name.startswith("kit_")]


def test_model_gain_at_fold_is_near_one(predictions):
    for name in KIT_CORNERS:
        assert 0.9 < predictions[name]["gain_fold"] < 1


def test_middle_gain_above_one(predictions):
    for name in KIT_CORNERS:
        assert predictions[name]["gain_middle"] > 1


# ----------------------------------------------------------------------------
# Committed prediction
# ----------------------------------------------------------------------------

def test_committed_prediction_is_the_model_of_the_committed_sizing(predictions):
    data = json.loads((ROOT / "data/predict/relay.json").read_text())
    assert data["command"] == "errtrip predict" and data["sizing"] == "data/size/relay.json"
    assert len(data["points"]) == len(predict.grid())
    point = next(item for item in data["points"] if (item["models"], item["process"], item["res"], item["vdd"]) == ("kit", "tt", "typ", 3.3))
    assert point["fold_c"] == pytest.approx(predictions["kit_tt"]["fold_c"], abs=0.01)
    assert point["release_c"] == pytest.approx(predictions["kit_tt"]["release_c"], abs=0.01)


# ----------------------------------------------------------------------------
# Band edges and state picks on made-up loops
# ----------------------------------------------------------------------------

class Banded(model.Relay):
    """A relay whose states are given: cool up to high, tripped from low, and, where cool holds is given, there."""

    def __init__(self, low, high, cool=None):
        self.low, self.high, self.cool, self.near, self.asked = low, high, cool, {}, []

    def _presence(self, temps, hints=None, states=False, quiet=False):
        temps = np.asarray(temps, dtype=float)
        self.asked += list(temps)
        cool = self.cool(temps) if self.cool else temps <= self.high
        tripped = temps >= self.low
        curves = [{"index": np.zeros(0), "temp": temp} for temp in temps]
        found = [({"gain": 1 - max(self.high - temp, 0.0) ** 0.5} if c else None,
                  {"gain": 1 - max(temp - self.low, 0.0) ** 0.5} if t else None)
                 for temp, c, t in zip(temps, cool, tripped)]
        return (cool, tripped, curves, found) if states else (cool, tripped, curves)


def bisected(low, high, below, step):
    """What halving from low to high down to step gives, with below(t) true on the low side of the edge."""
    while high - low > step:
        middle = 0.5 * (low + high)
        low, high = (middle, high) if below(middle) else (low, middle)
    return 0.5 * (low + high)


@pytest.mark.parametrize("low, high", [(92.3, 114.7), (61.1, 62.5), (-35.0, 199.0), (110.0, 110.004)])
def test_band_edges_as_the_old_scan_gave_them(low, high):
    release, fold = Banded(low, high).band()
    scan = np.arange(model.SWEEP[0], model.SWEEP[1] + 1, model.FINE_STEP)
    first, last = scan[scan >= low][0], scan[scan <= high][-1]
    assert release == bisected(first - model.FINE_STEP, first, lambda temp: temp < low, model.RESOLUTION)
    assert fold == bisected(last, last + model.FINE_STEP, lambda temp: temp <= high, model.RESOLUTION)


def test_band_past_the_sweep_has_no_edge():
    assert Banded(-60.0, 120.0).band()[0] is None
    assert Banded(100.0, 250.0).band()[1] is None


@pytest.mark.parametrize("low, high", [(300.0, 310.0), (120.0, 110.0)])
def test_no_band_is_an_error(low, high):
    with pytest.raises(model.ModelError, match="no bistable band"):
        Banded(low, high).band()


def test_band_with_cool_state_missing_inside_is_scanned_finely():
    banded = Banded(92.3, 114.7, cool=lambda temps: (temps <= 114.7) & ~((temps > 30.0) & (temps < 50.0)))
    release, fold = banded.band()
    assert fold == pytest.approx(114.7, abs=model.RESOLUTION)
    assert len(banded.asked) > len(np.arange(model.SWEEP[0], model.SWEEP[1] + 1, model.FINE_STEP))


@pytest.mark.parametrize("resolution", [0.05, 0.002])
def test_fold_and_release_on_the_bisection_lattice(resolution):
    banded = Banded(92.3, 114.7)
    fold = banded.fold(resolution)
    assert fold == bisected(model.SWEEP[0], model.SWEEP[1], lambda temp: temp <= 114.7, resolution)
    release = bisected(model.SWEEP[0], fold + resolution, lambda temp: temp < 92.3, resolution)
    assert banded.release(resolution, fold + resolution) == pytest.approx(release, abs=1e-9)
    assert Banded(92.3, 114.7).edges(resolution) == pytest.approx((fold, release), abs=1e-9)


class Rooted(model.Relay):
    """A relay whose closed-loop points are given."""

    def __init__(self, points):
        self.points = points

    def roots(self, temp):
        return self.points


def test_states_pick_lowest_and_highest_stable_points():
    cool, middle, tripped = ({"s": 1.1, "gain": 0.4}, {"s": 1.4, "gain": 2.0}, {"s": 1.7, "gain": 0.7})
    assert Rooted([cool, middle, tripped]).states(100.0) == (cool, tripped)
    cool, tripped = ({"s": 1.1, "gain": 0.8}, {"s": 1.7, "gain": 0.3})
    assert Rooted([cool, middle, tripped]).states(100.0) == (cool, tripped)


def test_unstable_points_alone_are_no_state():
    assert Rooted([{"s": 1.4, "gain": 1.5}]).states(100.0) == (None, None)


def bracket(inside, outside):
    return model._Bracket(inside, outside, 0, ["inside", "outside"], 0.0, 0.5, [], [])


@pytest.mark.parametrize("order", [1, -1])
def test_bracket_closes_on_the_first_test_without_the_state(order):
    results = [(k, k < 13, f"curve {k}", {"gain": 0.9}) for k in range(11, 16)][::order]
    found = bracket(10, 20)
    found.update(results)
    assert (found.inside, found.outside, found.ends) == (12, 13, ["curve 12", "curve 13"])
    falling = bracket(20, 10)
    falling.update([(k, k > 16, f"curve {k}", {"gain": 0.9}) for k in range(11, 19)][::order])
    assert (falling.inside, falling.outside) == (17, 16)


def test_bracket_with_a_state_back_past_a_gap_keeps_the_first_edge():
    found = bracket(10, 20)
    found.update([(12, True, "a", {"gain": 0.9}), (14, False, "b", None), (16, True, "c", {"gain": 0.95})])
    assert (found.inside, found.outside) == (12, 14)
    assert [temp for temp, _ in found.known] == [6.0]


# ----------------------------------------------------------------------------
# Solver
# ----------------------------------------------------------------------------

def test_solver_finds_each_root_to_its_tolerance():
    roots = np.array([0.25, 2.75, 1e-6])
    found = model.solve(lambda v, root: np.exp(v) - np.exp(root), np.zeros(3), np.full(3, 3.0), (roots,))
    assert np.abs(found - roots).max() <= model.TOLERANCE


def steps_taken(tolerance, count=model.STEPS):
    """Function calls that solve() takes for one root, and the root."""
    calls = []

    def function(v):
        calls.append(v.size)
        return v ** 3 - 0.1
    found = model.solve(function, np.zeros(1), np.ones(1), tolerance=tolerance, count=count)
    return len(calls), found


def test_solver_stops_at_its_tolerance():
    loose, found = steps_taken(1e-3)
    assert abs(found[0] - 0.1 ** (1 / 3)) <= 1e-3
    tight, found = steps_taken(1e-12)
    assert tight > loose and abs(found[0] - 0.1 ** (1 / 3)) <= 1e-12


def test_solver_just_past_its_count():
    calls, _ = steps_taken(1e-12)
    steps = calls - 2
    steps_taken(1e-12, count=steps)
    with pytest.raises(model.SolverError, match=f"no root within 1e-12 after {steps - 1} steps at 1 points"):
        steps_taken(1e-12, count=steps - 1)


def test_solver_without_a_sign_change():
    with pytest.raises(model.SolverError, match="no sign change between the bracket's ends at 1 of 2 points"):
        model.solve(lambda v, root: v - root, np.zeros(2), np.full(2, 3.0), (np.array([0.5, 5.0]),))
    found = model.solve(lambda v, root: v - root, np.zeros(3), np.full(3, 3.0), (np.array([0.5, 5.0, -1.0]),),
                        outside="clamp")
    assert found == pytest.approx([0.5, 3.0, 0.0], abs=1e-9)


def test_solver_refuses_a_function_that_keeps_its_own_arrays():
    with pytest.raises(model.SolverError, match="gave 2 values for 1 points"):
        model.solve(lambda v: v - np.array([0.5, 2.0]), np.zeros(2), np.full(2, 3.0))


@pytest.mark.parametrize("where", ["end", "inside"])
def test_solver_refuses_a_nan(where):
    def function(v):
        value = v - 1.0
        return np.where(v == 0.0, np.nan, value) if where == "end" else np.where((v > 1.4) & (v < 1.6), np.nan, value)
    with pytest.raises(model.SolverError, match="gave NaN"):
        model.solve(function, np.zeros(1), np.full(1, 3.0))


def test_solver_tries_a_guess_before_the_bracket():
    calls = []

    def function(v, root):
        calls.append(v.size)
        return v - root
    roots = np.array([0.25, 2.75])
    guess = (np.array([0.2, 0.0]), np.array([0.3, 0.1]))
    found = model.solve(function, np.zeros(2), np.full(2, 3.0), (roots,), guess=guess)
    assert found == pytest.approx(roots, abs=model.TOLERANCE)
    assert calls[:4] == [2, 2, 1, 1]


def test_law_terms_give_the_law_to_the_last_bit():
    relay_ = relay("kit_tt")
    rng = np.random.default_rng(1)
    for name, device in relay_.devices.items():
        vgs, vds = rng.uniform(-0.5, 3.6, 200), rng.uniform(0, 3.6, 200)
        vsb, temp = rng.uniform(0, 1.5, 200), rng.uniform(-40, 200, 200)
        assert np.array_equal(device.current(vgs, vds, vsb, temp), model.current_from(vgs, vds, *device.terms(vsb, temp))), name


# ----------------------------------------------------------------------------
# Curves on part of the grid against the whole grid
# ----------------------------------------------------------------------------

def whole_grid_roots(relay_, temp):
    """Roots of the open loop solved on every point of the grid, with the steps that leave the feasible range split."""
    grid, _ = relay_._grid()
    row = relay_._solve_rows([temp], [np.arange(len(grid), dtype=float)], grid)[0]
    splits = model._split_points(row, np.ones(len(row["s"]), dtype=bool))
    row = relay_._add([temp], [row], [splits], grid)[0]
    return relay_._roots(row)


@pytest.mark.parametrize("name, temps", [("kit_tt", (27.0, 100.0, 115.9, 160.0)), ("kit_ff", (82.0, 112.86, 140.0)),
                                         ("kit_ss", (-40.0, 104.2, 120.67))])
def test_curve_on_part_of_the_grid_finds_the_whole_grids_roots(name, temps):
    relay_ = relay(name)
    for temp, curve in zip(temps, relay_.curves(temps)):
        mine, whole = relay_._roots(curve), whole_grid_roots(relay_, temp)
        assert len(mine) == len(whole), temp
        for found, expected in zip(mine, whole):
            assert found["s"] == pytest.approx(expected["s"], abs=1e-9)
            assert found["gain"] == pytest.approx(expected["gain"], rel=1e-6)


# ----------------------------------------------------------------------------
# The committed prediction at the CI corners and both ends of the grid
# ----------------------------------------------------------------------------

COMMITTED = {(point["models"], point["process"], point["res"], point["cap"], point["vdd"]): point
             for point in json.loads((ROOT / "data/predict/relay.json").read_text())["points"]}
EDGE_C = 0.05


@pytest.mark.parametrize("point", [("tt", "typ", "typ", 3.3), ("ss", "high", "high", 3.0), ("ff", "low", "low", 3.6),
                                   ("sf", "low", "high", 3.0), ("fs", "high", "low", 3.0)])
def test_fold_and_release_as_committed(point):
    found = model.predict(model.Relay(SIZES, FITS["kit"], *point))
    committed = COMMITTED[("kit", *point)]
    for figure in ("fold_c", "release_c"):
        assert found[figure] == pytest.approx(committed[figure], abs=EDGE_C), figure


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

def test_length_missing_from_fit():
    sizes = copy.deepcopy(SIZES)
    sizes["M1"]["l"] = 13.0
    with pytest.raises(model.ModelError, match="M1: the fit holds no nfet of length 13"):
        model.Relay(sizes, FITS["kit"])


def test_resistor_missing_from_fit():
    data = copy.deepcopy(FITS["kit"])
    del data["resistors"][SIZES["R2"]["model"]]
    with pytest.raises(model.ModelError, match="holds no sky130_fd_pr__res_generic_nd__hv"):
        model.Relay(SIZES, data)


def test_unknown_passive_file():
    with pytest.raises(model.ModelError, match="no passive file"):
        model.Relay(SIZES, FITS["kit"], res="high", cap="typ")


# ----------------------------------------------------------------------------
# Skew points against the trip bench
# ----------------------------------------------------------------------------

# The two ends of the crossing grid and the worst skew point of each edge at
# 3.6 V in the benchmark record
SKEWS = {
    "sf_low_high_3v0": ("sf", "low", "high", 3.0),
    "fs_high_low_3v0": ("fs", "high", "low", 3.0),
    "sf_low_high_3v6": ("sf", "low", "high", 3.6),
    "fs_low_high_3v6": ("fs", "low", "high", 3.6),
}
SKEW_TOLERANCE = 3.0


@pytest.fixture(scope="module")
def skews(tmp_path_factory):
    folder = tmp_path_factory.mktemp("skews")
    bench.kit_behaviour(folder / "spiceinit", hs=False)
    jobs = []
    for name, (process, res, cap, vdd) in SKEWS.items():
        header = "\n".join(kit.models("kit", process, res, cap)) + f"\n.option seed=1\n.temp 27\n.param vdd={vdd}\n"
        jobs.append((name, bench.compose(header, ROOT / "cells/relay.spice", ROOT / "benches/trip.sp")))
    places = pool.run(jobs, folder, count=2, progress=None)
    return {name: figures.compute(figures.read(place / "trip_up.txt"), figures.read(place / "trip_down.txt"),
                                  SKEWS[name][3]) for name, place in places.items()}


@pytest.mark.needs("ngspice", "kit", "combined")
@pytest.mark.parametrize("name", list(SKEWS))
def test_skew_point_against_trip_bench(skews, name):
    process, res, cap, vdd = SKEWS[name]
    skew = model.Relay(SIZES, FITS["kit"], process, res, cap, vdd)
    fold = skew.fold(0.02)
    assert fold == pytest.approx(skews[name]["trip_c"], abs=SKEW_TOLERANCE)
    assert skew.release(0.02, fold + 0.02) == pytest.approx(skews[name]["fall_c"], abs=SKEW_TOLERANCE)
