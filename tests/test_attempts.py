# ----------------------------------------------------------------------------
# test_attempts.py : trip band, excess, R2 solve and bench values
# ----------------------------------------------------------------------------

import copy
import math
import re
from pathlib import Path

import pytest

from errtrip import attempts, size, sizing
from errtrip.attempts import AttemptError

ROOT = Path(__file__).parents[1]
LIMITS_FILE = ROOT / "signoff/relay.limits.toml"
DEVICES = sizing.load(ROOT / "data/size/relay.json")
BAND = attempts.read_band(LIMITS_FILE)
PAST = 0.01

# synthetic trip that falls with R2, in C for a length in um
SLOPE = 0.05
TOP = 300.0


def falling(devices):
    return TOP - SLOPE * devices["R2"]["l"]


def limits_copy(tmp_path, text):
    path = tmp_path / "relay.limits.toml"
    path.write_text(text)
    return path


# ----------------------------------------------------------------------------
# Band
# ----------------------------------------------------------------------------

def test_band_of_committed_limits():
    assert BAND == (105.0, 125.0)


def test_missing_limits_file(tmp_path):
    with pytest.raises(AttemptError):
        attempts.read_band(tmp_path / "absent.toml")


def test_garbled_limits_file(tmp_path):
    with pytest.raises(AttemptError):
        attempts.read_band(limits_copy(tmp_path, LIMITS_FILE.read_text() + "\n[[spec]\n"))


def test_bands_that_differ(tmp_path):
    text = LIMITS_FILE.read_text()
    row = text.index('name    = "kit_trip_tt"')
    changed = text[:row] + text[row:].replace("max     = 125", "max     = 126", 1)
    assert changed != text
    with pytest.raises(AttemptError, match="different bands"):
        attempts.read_band(limits_copy(tmp_path, changed))


def test_limits_file_not_text(tmp_path):
    path = tmp_path / "relay.limits.toml"
    path.write_bytes(b"\xff\xfe\x00[[spec]]\x9c\n")
    with pytest.raises(AttemptError):
        attempts.read_band(path)


@pytest.mark.parametrize("name", attempts.BAND_ROWS)
def test_band_row_missing(tmp_path, name):
    text = LIMITS_FILE.read_text()
    changed = re.sub(rf'(name\s*=\s*)"{name}"', rf'\1"{name}_old"', text)
    assert changed != text
    with pytest.raises(AttemptError, match=f"no row {name}"):
        attempts.read_band(limits_copy(tmp_path, changed))


@pytest.mark.parametrize("name", attempts.BAND_ROWS)
def test_band_row_without_max(tmp_path, name):
    text = LIMITS_FILE.read_text()
    row = re.search(rf'name\s*=\s*"{name}"', text).start()
    changed = text[:row] + re.sub(r"max\s*=\s*125\n", "", text[row:], count=1)
    assert changed != text
    with pytest.raises(AttemptError, match=f"no row {name}"):
        attempts.read_band(limits_copy(tmp_path, changed))


# ----------------------------------------------------------------------------
# Excess
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("value", [BAND[0], BAND[0] + PAST, sum(BAND) / 2, BAND[1] - PAST, BAND[1]])
def test_inside_band_is_zero(value):
    assert attempts.excess(value, BAND) == 0.0


@pytest.mark.parametrize("value", [BAND[0] - PAST, BAND[1] + PAST])
def test_just_past_band_edge(value):
    assert attempts.excess(value, BAND) == pytest.approx(PAST)


# ----------------------------------------------------------------------------
# Solve
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("factor", [0.8, 1.0, 1.3, 1.9])
def test_solve_finds_length(factor):
    length = DEVICES["R2"]["l"] * factor
    before = copy.deepcopy(DEVICES)
    found = attempts.solve(DEVICES, falling, falling({"R2": {"l": length}}))
    assert found["R2"]["l"] == pytest.approx(length, rel=1e-4)
    assert found["R2"]["l"] / found["R2"]["segments"] <= size.SEGMENT["R2"]
    assert DEVICES == before


@pytest.mark.parametrize("factor", [attempts.SPAN[0] * 0.95, attempts.SPAN[1] * 1.05])
def test_solve_outside_span(factor):
    target = falling({"R2": {"l": DEVICES["R2"]["l"] * factor}})
    with pytest.raises(AttemptError, match="no R2"):
        attempts.solve(DEVICES, falling, target)


def test_solve_on_logarithmic_trip():
    # a trip that falls with the logarithm of R2, as the model's does near the centre
    length = DEVICES["R2"]["l"] * 1.1
    function = lambda devices: 115.0 - 30.0 * math.log(devices["R2"]["l"] / length)
    found = attempts.solve(DEVICES, function, 115.0)
    assert function(found) == pytest.approx(115.0, abs=0.01)


# ----------------------------------------------------------------------------
# Bench value
# ----------------------------------------------------------------------------

KIT = {"trip_c": 112.5, "fall_c": 90.0}
COMBINED = {"trip_c": 121.25, "fall_c": 99.0}
NO_TRIP = {"idd_low_ua": 4.4, "load_cool_frac": 0.99}
FAILED = {"error": "ngspice failed on trip.sp"}


@pytest.mark.parametrize("found", [{"kit": KIT, "combined": COMBINED}, {"combined": COMBINED, "kit": KIT}])
def test_sum_of_both_trips(found):
    assert attempts.bench_value(found, "sum") == pytest.approx(KIT["trip_c"] + COMBINED["trip_c"])
    assert attempts.bench_value(found, "kit") == KIT["trip_c"]
    assert attempts.bench_value(found, "combined") == COMBINED["trip_c"]


@pytest.mark.parametrize("missing", [NO_TRIP, FAILED])
@pytest.mark.parametrize("found", [lambda missing: {"kit": missing, "combined": COMBINED},
                                   lambda missing: {"combined": COMBINED, "kit": missing},
                                   lambda missing: {"kit": KIT, "combined": missing},
                                   lambda missing: {"combined": missing, "kit": KIT}])
def test_sum_without_a_trip_is_none(found, missing):
    assert attempts.bench_value(found(missing), "sum") is None


# ----------------------------------------------------------------------------
# Width picks
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("order", [1, -1])
def test_best_width_in_either_order(order):
    table = [{"width": "0p35", "split_excess": 55.8}, {"width": "2p85", "split_excess": 12.3},
             {"width": "0p69", "note": "no R2 reaches the target"}][::order]
    assert attempts.best_width(table)["width"] == "2p85"


def test_best_width_without_compromise():
    with pytest.raises(AttemptError, match="no R1 width"):
        attempts.best_width([{"width": "0p35", "note": "no R2 reaches the target"}])


@pytest.mark.parametrize("order", [1, -1])
def test_closest_width_in_either_order(order):
    table = [{"width": "0p35", "r1_ratio": (1.29, 1.44)}, {"width": "2p85", "r1_ratio": (1.02, 1.14)}][::order]
    assert attempts.closest_width(table)["width"] == "2p85"


# ----------------------------------------------------------------------------
# One-attempt records
# ----------------------------------------------------------------------------

def attempt_record(kit_trip, combined):
    devices = sizing.load(ROOT / "data/size/relay.json")
    bench_found = {"kit": {"trip_c": kit_trip, "fall_c": kit_trip - 25.0, "hysteresis_c": 25.0}, "combined": combined}
    corners = {"kit": {name: dict(bench_found["kit"]) for name in ("tt", "ss", "ff")},
               "combined": {name: dict(combined) for name in ("tt", "ss", "ff")}}
    return {"name": "centred under the kit library", "devices": devices,
            "record": [{"r2_l": devices["R2"]["l"], "model": 116.0, "bench": bench_found}],
            "slopes": {"kit": -2.78, "combined": -4.41}, "corners": corners, "rows": attempts.trip_rows(LIMITS_FILE)}


def record_table():
    return [{"width": "2p85", "r1_l": 285.0, "r2_l": 2717.5, "combined_at_centre": 172.5, "r1_ratio": (1.019, 1.143),
             "split_r2_l": 2943.0, "split_kit": 92.4, "split_combined": 137.6, "split_excess": 12.6}]


def test_record_names_every_device_and_both_trips():
    attempt = attempt_record(114.95, {"trip_c": None})
    text = attempts.write_record(attempt, [attempt], record_table(), BAND, "data/size/relay.json")
    assert text.startswith("Generated by 'errtrip attempts'")
    for name in ("M1", "M4", "R1", "R2", "RS"):
        assert any(line.startswith(name + " ") for line in text.splitlines()), name
    kit_line = next(line for line in text.splitlines() if line.startswith("kit "))
    combined_line = next(line for line in text.splitlines() if line.startswith("combined "))
    assert kit_line.split()[1:3] == ["114.95", "89.95"] and kit_line.split()[-1] == "0.00"
    assert combined_line.split()[1] == "none"


@pytest.mark.parametrize("kit_trip, outside", [(125.05, "0.05"), (104.95, "0.05")])
def test_record_just_past_the_band(kit_trip, outside):
    attempt = attempt_record(kit_trip, {"error": "ngspice failed"})
    text = attempts.write_record(attempt, [attempt], record_table(), BAND, "data/size/relay.json")
    kit_line = next(line for line in text.splitlines() if line.startswith("kit "))
    assert kit_line.split()[-1] == outside
    assert next(line for line in text.splitlines() if line.startswith("combined ")).split()[1] == "error"


# ----------------------------------------------------------------------------
# Rows of a record, and the crossing attempts
# ----------------------------------------------------------------------------

def test_trip_rows_are_read_from_the_limits():
    rows = {row[0]: row for row in attempts.trip_rows(LIMITS_FILE)}
    for name in ("trip_tt", "release", "hysteresis", "jump", "idd_low", "idd_high", "interface_cool", "interface_hot"):
        assert name in rows, name
    assert rows["trip_tt"][2:] == (105, 125, ["tt"]) and rows["hysteresis"][2:4] == (3, 35)


def test_trip_rows_with_a_garbled_bound_fail(tmp_path):
    text = LIMITS_FILE.read_text().replace('figure = "trip.jump_v"\nmin    = 1.0', 'figure = "trip.jump_v"\nmin    = "one"')
    assert text != LIMITS_FILE.read_text()
    with pytest.raises(AttemptError, match="jump"):
        attempts.trip_rows(limits_copy(tmp_path, text))


def test_trip_rows_of_a_missing_file_fail(tmp_path):
    with pytest.raises(AttemptError, match="no such limits file"):
        attempts.trip_rows(tmp_path / "none.toml")


ROWS = [("hysteresis", "hysteresis_c", 3, 35, None), ("jump", "jump_v", 1.0, None, None), ("trip_tt", "trip_c", 105, 125, ["tt"])]


@pytest.mark.parametrize("value, verdict", [(35.0, "ok"), (35.01, "miss"), (3.0, "ok"), (2.99, "miss")])
def test_row_table_just_past_each_hysteresis_limit(value, verdict):
    found = {"kit": {"tt": {"hysteresis_c": value, "jump_v": 2.0, "trip_c": 115.0}}, "combined": {"tt": {"error": "failed"}}}
    line = next(line for line in attempts.row_table(found, ROWS) if line.startswith("hysteresis"))
    shown = f"{value:.3f}" if value < 10 else f"{value:.2f}"
    assert line.split()[-3:-1] == [shown, verdict] and line.split()[-1] == "error"


def test_row_table_marks_a_missing_figure_and_a_corner_outside_the_row():
    found = {"kit": {"tt": {"jump_v": 2.0}, "ss": {"trip_c": 119.0, "jump_v": 0.99}},
             "combined": {"tt": {}, "ss": {}}}
    lines = attempts.row_table(found, ROWS)
    trip = next(line for line in lines if line.startswith("trip_tt")).split()
    assert trip[-4:] == ["none", "-", "none", "-"]
    jump = next(line for line in lines if line.startswith("jump")).split()
    assert jump[4:8] == ["2.000", "ok", "0.990", "miss"]


def grid(**points):
    return {name.replace("_", "-"): value for name, value in points.items()}


@pytest.mark.parametrize("reverse", [False, True])
def test_grid_summary_in_either_order(reverse):
    points = {"tt-typ-typ-3.3": {"trip_c": 115.0, "hysteresis_c": 24.0},
              "sf-high-high-3.6": {"trip_c": 160.0, "hysteresis_c": 40.0},
              "fs-high-low-3.6": {"trip_c": 60.0, "hysteresis_c": 2.5}}
    if reverse:
        points = dict(reversed(points.items()))
    found = attempts.grid_summary(points, size.read_limits(LIMITS_FILE))
    assert (found["least_at"], found["greatest_at"], found["spread"]) == ("fs-high-low-3.6", "sf-high-high-3.6", 100.0)
    assert found["sf_hysteresis"] == 40.0 and found["outside"] == ["fs-high-low-3.6", "sf-high-high-3.6"]
    assert (found["hysteresis_least"], found["hysteresis_greatest"]) == (2.5, 40.0)


def test_grid_summary_with_a_failed_run_has_no_spread():
    points = {"tt-typ-typ-3.3": {"trip_c": 115.0, "hysteresis_c": 24.0}, "sf-typ-typ-3.3": {"error": "rails"}}
    found = attempts.grid_summary(points, size.read_limits(LIMITS_FILE))
    assert found["spread"] is None and found["errors"] == ["sf-typ-typ-3.3"]


def test_grid_summary_with_a_point_above_the_sweep():
    points = {"tt-typ-typ-3.3": {"trip_c": 115.0, "hysteresis_c": 24.0}, "sf-low-high-3.0": {"trip_c": None}}
    found = attempts.grid_summary(points, size.read_limits(LIMITS_FILE))
    assert found["spread"] is None and found["above"] == ["sf-low-high-3.0"] and "sf-low-high-3.0" in found["outside"]


def test_grid_summary_of_nothing_fails():
    with pytest.raises(AttemptError, match="no crossing"):
        attempts.grid_summary({"tt-typ-typ-3.3": {"error": "failed"}}, size.read_limits(LIMITS_FILE))


def test_skew_terms_move_the_thresholds_apart():
    from errtrip import fit
    found = attempts.skew_terms(DEVICES, fit.load(ROOT / "data/fit/kit.json"), 115.0)
    # architecture section 6.1: at 60 C sf lowers M1's threshold by 43 mV and raises M4's by 80 mV
    assert found["sf"]["M1"] < 0 < found["sf"]["M4"]
    assert found["fs"]["M1"] > 0 > found["fs"]["M4"]
    at_60 = attempts.skew_terms(DEVICES, fit.load(ROOT / "data/fit/kit.json"), 60.0)["sf"]
    assert at_60["M1"] == pytest.approx(-43.0, abs=15.0) and at_60["M4"] == pytest.approx(80.0, abs=25.0)


def test_crossing_attempts_need_the_search_picks(tmp_path):
    sizing_file = tmp_path / "relay.json"
    sizing_file.write_text((ROOT / "tests/cases/first_slice/relay.json").read_text())
    with pytest.raises(AttemptError, match="no crossing attempts"):
        attempts.crossing_attempts(sizing_file, ROOT / "data/fit", LIMITS_FILE, tmp_path / "report.txt", tmp_path)
    assert not (tmp_path / "report.txt").exists()
