# ----------------------------------------------------------------------------
# test_benchmark.py : model against the bench record
# ----------------------------------------------------------------------------

import copy
import json
from pathlib import Path

import pytest

from errtrip import benchmark, verify

ROOT = Path(__file__).parents[1]
NAMES = [verify.trip_name(point) for point in verify.trip_points()]


def bench_at(trip, fall):
    return {"trip_c": trip, "fall_c": fall}


def model_at(trip, fall):
    return {"trip_c": trip, "fall_c": fall}


# ----------------------------------------------------------------------------
# Gaps and misses
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("gap, within", [(2.99, True), (3.01, False), (-3.01, False)])
@pytest.mark.parametrize("edge", ["trip_c", "fall_c"])
def test_gap_just_inside_and_just_past_tolerance(gap, within, edge):
    found = bench_at(100.0, 80.0)
    mine = dict(found)
    mine[edge] += gap
    rows = benchmark.gaps({"a": found}, {"a": mine})
    assert rows[0]["miss"] == pytest.approx(abs(gap))
    assert (benchmark.misses(rows) == []) is within


@pytest.mark.parametrize("order", [("small", "large"), ("large", "small")])
def test_largest_miss_ranks_first_in_either_order(order):
    trips = {"small": bench_at(100.0, 80.0), "large": bench_at(150.0, 120.0)}
    mine = {"small": model_at(101.0, 80.5), "large": model_at(150.5, 124.0)}
    rows = benchmark.gaps({name: trips[name] for name in order}, mine)
    assert [row["point"] for row in rows] == ["large", "small"]
    assert rows[0]["miss"] == pytest.approx(4.0)


@pytest.mark.parametrize("order", [(1, 2), (2, 1)])
def test_release_gap_counts_when_it_is_the_larger(order):
    trips = {"a": bench_at(100.0, 80.0)}
    mine = {"a": model_at(100.0 + order[0], 80.0 - order[1])}
    assert benchmark.gaps(trips, mine)[0]["miss"] == pytest.approx(max(order))


def test_bench_failure_is_a_miss_ranked_first():
    trips = {"failed": {"error": "ngspice failed"}, "far": bench_at(100.0, 80.0)}
    mine = {"failed": model_at(100.0, 80.0), "far": model_at(110.0, 80.0)}
    rows = benchmark.gaps(trips, mine)
    assert rows[0]["point"] == "failed" and rows[0]["miss"] is None
    assert [row["point"] for row in benchmark.misses(rows)] == ["failed", "far"]
    assert "bench failed" in benchmark.table(rows)


def test_model_without_trip_is_a_miss():
    rows = benchmark.gaps({"a": bench_at(100.0, 80.0)}, {"a": model_at(None, 80.0)})
    assert benchmark.misses(rows) == rows
    assert "no model figure" in benchmark.table(rows)


def test_point_missing_from_the_prediction_fails():
    with pytest.raises(benchmark.BenchmarkError, match="no point b"):
        benchmark.gaps({"b": bench_at(100.0, 80.0)}, {})


# ----------------------------------------------------------------------------
# Reading a record
# ----------------------------------------------------------------------------

def record():
    return {"command": "errtrip benchmark", "netlist": "cells/relay.spice", "sha256": "0", "models": "kit",
            "trip": {name: bench_at(100.0, 80.0) for name in NAMES},
            "loop": {corner: {name: 1.0 for name in benchmark.LOOP_FIGURES} for corner in benchmark.CI_CORNERS}}


def write(tmp_path, data):
    path = tmp_path / "benchmark.json"
    path.write_text(data if isinstance(data, str) else json.dumps(data))
    return path


def test_whole_record_loads(tmp_path):
    found = benchmark.load(write(tmp_path, record()))
    assert len(found["trip"]) == 75 and set(found["loop"]) == set(benchmark.CI_CORNERS)


def garbled(change):
    data = record()
    change(data)
    return data


@pytest.mark.parametrize("data, words", [
    ("{not json", "not JSON"),
    (garbled(lambda data: data.update(command="errtrip verify")), "not a record"),
    (garbled(lambda data: data.update(models="combined")), "not the kit models"),
    (garbled(lambda data: data["trip"].pop(NAMES[0])), "no figures for"),
    (garbled(lambda data: data["loop"].pop("ss")), "no figures for ss"),
    (garbled(lambda data: data["trip"][NAMES[3]].update(trip_c="hot")), "not a number"),
    (garbled(lambda data: data["trip"][NAMES[3]].pop("fall_c")), "fall_c is None"),
    (garbled(lambda data: data["loop"]["tt"].update(gain_middle=None)), "gain_middle is None"),
    (garbled(lambda data: data.pop("loop")), "no trip or loop"),
])
def test_garbled_record_fails(tmp_path, data, words):
    with pytest.raises(benchmark.BenchmarkError, match=words):
        benchmark.load(write(tmp_path, data))


def test_missing_record_fails(tmp_path):
    with pytest.raises(benchmark.BenchmarkError, match="no benchmark record"):
        benchmark.load(tmp_path / "none.json")


def test_record_of_another_netlist_fails(tmp_path):
    netlist = tmp_path / "relay.spice"
    netlist.write_text("* another relay\n")
    with pytest.raises(benchmark.BenchmarkError, match="another"):
        benchmark.load(write(tmp_path, record()), netlist=netlist)


def test_failed_point_stays_in_with_its_error(tmp_path):
    data = record()
    data["trip"][NAMES[0]] = {"error": "ngspice failed on trip.sp"}
    assert benchmark.load(write(tmp_path, data))["trip"][NAMES[0]] == {"error": "ngspice failed on trip.sp"}


# ----------------------------------------------------------------------------
# Committed record
# ----------------------------------------------------------------------------

def test_committed_record_is_of_the_committed_schematic():
    found = benchmark.load(ROOT / benchmark.OUT, netlist=ROOT / benchmark.NETLIST)
    assert found["netlist"] == benchmark.NETLIST and found["seed"] == 1


@pytest.fixture(scope="module")
def committed_rows():
    record = benchmark.load(ROOT / benchmark.OUT, netlist=ROOT / benchmark.NETLIST)
    prediction = json.loads((ROOT / "data/predict/relay.json").read_text())
    return {row["point"]: row for row in benchmark.gaps(record["trip"], benchmark.predicted_points(prediction))}


@pytest.mark.parametrize("name", NAMES)
def test_committed_model_against_bench(committed_rows, name):
    row = committed_rows[name]
    assert row["miss"] is not None, f"{name}: no figure to compare"
    assert row["miss"] <= benchmark.TOLERANCE_C, \
        f"{name}: trip {row['trip_gap']:+.2f} C, release {row['fall_gap']:+.2f} C"


def test_run_without_netlist_fails(tmp_path):
    with pytest.raises(benchmark.BenchmarkError, match="no netlist"):
        benchmark.run(tmp_path / "none.spice", tmp_path / "out.json", tmp_path / "runs")
    assert not (tmp_path / "out.json").exists()


def test_prediction_without_record_writes_nothing(tmp_path):
    from errtrip import predict

    out, report = tmp_path / "relay.json", tmp_path / "predict.txt"
    with pytest.raises(benchmark.BenchmarkError, match="no benchmark record"):
        predict.run(ROOT / "data/size/relay.json", ROOT / "data/fit", out, report=report,
                    mismatch_fit=ROOT / "data/fit/mismatch.json", benchmark_path=tmp_path / "none.json")
    assert not out.exists() and not report.exists()
