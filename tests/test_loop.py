# ----------------------------------------------------------------------------
# test_loop.py : loop bench surgery, fold logic and one ngspice run
# ----------------------------------------------------------------------------

import json
import os
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from errtrip import bench, loop
from errtrip.loop import LoopError

ROOT = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases"
SCHEMATIC = ROOT / "cells/relay.spice"
COMBINED = Path(os.environ.get("PDK_ROOT", ""), "sky130A/libs.tech/combined/sky130.lib.spice")


def lines_of(text, name):
    return [line for line in text.splitlines() if line.split()[:1] == [name]]


# ----------------------------------------------------------------------------
# Netlist surgery
# ----------------------------------------------------------------------------

def test_cut_moves_m3_gate_on_the_schematic():
    original = SCHEMATIC.read_text()
    copy, fingers = loop.cut(original)
    assert fingers == ["XM3"]
    assert ".subckt relay VDD VSS OUT LOOP_GATE" in copy
    assert lines_of(copy, "XM3") == ["XM3 Y LOOP_GATE VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2.1"]

    # every other line is kept as written
    kept = [line for line in original.splitlines() if not line.startswith((".subckt", "XM3"))]
    assert [line for line in copy.splitlines() if not line.startswith((".subckt", "XM3"))] == kept
    assert all(" X VDD VDD " in line for line in lines_of(copy, "XM4_1") + lines_of(copy, "XM4_2") + lines_of(copy, "XM5"))


def test_cut_finds_every_finger_of_an_extracted_netlist():
    copy, fingers = loop.cut((CASES / "loop_extracted.spice").read_text())
    assert fingers == ["X4", "X5"]
    assert ".subckt relay VDD VSS OUT LOOP_GATE\n" in copy
    assert lines_of(copy, "X4")[0].startswith("X4 VDD LOOP_GATE y VDD sky130_fd_pr__pfet_g5v0d10v5 ")
    assert lines_of(copy, "X5")[0].startswith("X5 y LOOP_GATE VDD VDD sky130_fd_pr__pfet_g5v0d10v5 ")
    assert "ps=2.58 w=1 l=2.1" in lines_of(copy, "X5")[0]
    assert not any(line.startswith("+") for line in copy.splitlines())

    # M4 and M5 keep X, and the capacitor from X to Y stays
    for name in ("X2", "X3", "X6"):
        assert " x " in lines_of(copy, name)[0]
    assert lines_of(copy, "Cw0") == ["Cw0 x y 3.52e-15"]


def test_no_m3_fails():
    text = "\n".join(line for line in SCHEMATIC.read_text().splitlines() if not line.startswith("XM3"))
    with pytest.raises(LoopError, match=r"no sky130_fd_pr__pfet_g5v0d10v5 .*\(M3\)"):
        loop.cut(text)


@pytest.mark.parametrize("wiring", ["Y X D VDD", "D X Y VDD", "Y X VDD Y", "Y X Y VDD"])
def test_pfet_gated_by_x_wired_another_way_fails(wiring):
    text = SCHEMATIC.read_text().replace("XM3 Y X VDD VDD", f"XM3 {wiring}")
    with pytest.raises(LoopError, match="joins Y otherwise than M3"):
        loop.cut(text)


def test_stray_finger_fails_beside_a_good_one():
    text = (CASES / "loop_extracted.spice").read_text().replace("X5 y x VDD VDD", "X5 y x d VDD")
    with pytest.raises(LoopError, match=r"X5 \(y x d VDD\)"):
        loop.cut(text)


def test_resistor_left_joining_x_to_the_cut_gate_fails():
    leak = "XRLEAK X LOOP_GATE VSS sky130_fd_pr__res_generic_nd__hv w=1 l=10\n.ends relay"
    text = SCHEMATIC.read_text().replace(".ends relay", leak)
    with pytest.raises(LoopError, match="DC path from X to LOOP_GATE .*XRLEAK"):
        loop.cut(text)


def test_capacitor_joining_x_to_the_cut_gate_is_allowed():
    text = SCHEMATIC.read_text().replace(".ends relay", "CJOIN X LOOP_GATE 1f\n.ends relay")
    copy, _ = loop.cut(text)
    loop.check_cut(copy)


def test_check_refuses_a_copy_joined_through_a_chain():
    copy, _ = loop.cut(SCHEMATIC.read_text())
    joined = copy.replace(".ends relay", "R9 LOOP_GATE N9 1k\nR10 N9 VSS 1k\n.ends relay")
    with pytest.raises(LoopError, match="DC path"):
        loop.check_cut(joined)


def test_missing_cell_and_taken_port_fail():
    with pytest.raises(LoopError, match="no subcircuit relay"):
        loop.cut(SCHEMATIC.read_text().replace("relay", "other"))
    with pytest.raises(LoopError, match="already has a port"):
        loop.cut(SCHEMATIC.read_text().replace(".subckt relay VDD VSS OUT", ".subckt relay VDD VSS OUT LOOP_GATE"))


# ----------------------------------------------------------------------------
# Made-up curves
# ----------------------------------------------------------------------------
# f = s (3t - t^3) + offset with t = (V_g - centre) / width has its minimum
# -2s + offset at t = -1 and its maximum 2s + offset at t = 1.

S, WIDTH, CENTRE = 0.05, 0.2, 2.2037


def curve(temp, offset, step=0.01, centre=CENTRE):
    vg = np.round(np.arange(0.8, 3.3 + step / 2, step), 9)
    t = (vg - centre) / WIDTH
    f = S * (3 * t - t ** 3) + offset
    nodes = {"x": vg + f, "s": 0.5 * vg, "y": 3.3 - 0.2 * vg, "d": 3.0 + 0.01 * vg, "out": 0.1 * vg}
    return loop.Slice(temp, vg, nodes)


def analytic_gain(v, centre=CENTRE):
    t = (v - centre) / WIDTH
    return 1 + S * (3 - 3 * t ** 2) / WIDTH


def test_extremes_from_parabolas():
    item = curve(100, 0.01)
    found = loop.shape(item)
    assert found.peak.value == pytest.approx(2 * S + 0.01, abs=1e-5)
    assert found.peak.vg == pytest.approx(CENTRE + WIDTH, abs=1e-3)
    assert found.trough.value == pytest.approx(-2 * S + 0.01, abs=1e-5)
    assert found.trough.vg == pytest.approx(CENTRE - WIDTH, abs=1e-3)


@pytest.mark.parametrize("past, roots", [(5e-5, 2), (-5e-5, 1)])
def test_cool_root_just_past_zero_maximum(past, roots):
    # The vertex lies half a step from the grid, so no grid point is positive at +5e-5.
    item = curve(100, -2 * S + past, centre=2.2 - WIDTH + 0.005)
    found = loop.shape(item)
    assert max(item.f[item.vg > 2.1]) < 0
    assert (loop.vertex(item.vg, item.f, loop.peaks(item.f)[-1]).value >= 0) == (roots == 2)
    assert len(found.roots) == roots
    assert found.roots[0] == pytest.approx(2.2 - WIDTH + 0.005 - 2 * WIDTH, abs=1e-4)


@pytest.mark.parametrize("past, roots", [(-5e-5, 2), (5e-5, 1)])
def test_tripped_root_just_past_zero_minimum(past, roots):
    item = curve(100, 2 * S + past, centre=2.2 + WIDTH + 0.005)
    found = loop.shape(item)
    assert min(item.f[item.vg < 2.3]) > 0
    assert (loop.vertex(item.vg, item.f, loop.troughs(item.f)[0]).value <= 0) == (roots == 2)
    assert len(found.roots) == roots


@pytest.mark.parametrize("first, second", [(0.2, 0.3), (0.3, 0.2)])
def test_cool_side_maximum_is_the_highest_below_the_cool_root(first, second):
    # two humps below the cool root near 2.6 V and one far below zero above it
    vg = np.round(np.arange(0.8, 3.3, 0.005), 9)
    bump = lambda centre: np.exp(-((vg - centre) / 0.05) ** 2)
    f = 2.6 - vg + first * bump(2.0) + second * bump(2.4) + 0.15 * bump(3.0)
    found = loop.shape(loop.Slice(100, vg, {name: vg + f for name in ("x", "s", "y", "d", "out")}))
    assert len(loop.peaks(f)) == 3 and found.roots == [pytest.approx(2.6, abs=0.01)]
    assert found.peak.vg == pytest.approx(2.4, abs=0.02)


@pytest.mark.parametrize("first, second", [(0.2, 0.3), (0.3, 0.2)])
def test_tripped_side_minimum_is_the_lowest_above_the_tripped_root(first, second):
    vg = np.round(np.arange(0.8, 3.3, 0.005), 9)
    bump = lambda centre: np.exp(-((vg - centre) / 0.05) ** 2)
    f = 1.4 - vg - first * bump(1.5) - second * bump(2.0) + 0.5 * bump(2.3)
    found = loop.shape(loop.Slice(100, vg, {name: vg + f for name in ("x", "s", "y", "d", "out")}))
    assert found.roots[0] < 1.5
    assert found.trough.vg == pytest.approx(1.5, abs=0.03)


def test_roots_pick_highest_and_lowest_stable_crossings():
    found = loop.shape(curve(100, 0.0))
    assert found.roots[-1] == pytest.approx(CENTRE + WIDTH * 3 ** 0.5, abs=1e-5)
    assert found.roots[0] == pytest.approx(CENTRE - WIDTH * 3 ** 0.5, abs=1e-5)


def test_monotonic_slice_has_one_root_and_no_extremes():
    vg = np.linspace(0.8, 3.3, 251)
    found = loop.shape(loop.Slice(27, vg, {name: np.full_like(vg, 2.2) for name in ("x", "s", "y", "d", "out")}))
    assert found.roots == [pytest.approx(2.2)]
    assert found.peak is None and found.trough is None


def test_slice_without_a_stable_root_fails():
    vg = np.linspace(0.8, 3.3, 251)
    with pytest.raises(LoopError, match="no stable point at 27 C"):
        loop.shape(loop.Slice(27, vg, {name: vg + 0.1 for name in ("x", "s", "y", "d", "out")}))


def series(temps, offsets, **shift):
    return [loop.shape(curve(temp, offset, **shift)) for temp, offset in zip(temps, offsets)]


def offset(temp, margin=1e-4):
    """Falls with temperature, so that the maximum is +margin at 150 C and the minimum -margin at 50 C."""
    return 2 * S - margin - (temp - 50) * (4 * S - 2 * margin) / 100


def test_fold_and_release_on_a_falling_offset():
    temps = list(np.round(np.arange(40, 160.01, 0.5), 6))
    found = series(temps, [offset(t) for t in temps])
    assert temps[loop.fold_index(found)] == 150.0
    assert temps[loop.release_index(found)] == 50.0


def test_a_spurious_hump_far_below_zero_is_ignored():
    # A second small S far below zero above the cool root, as ngspice gives where M3 turns off.
    temps = list(range(40, 161))
    slices = []
    for temp in temps:
        item = curve(temp, offset(temp))
        item.nodes["x"] = item.nodes["x"] + 0.1 * (1 + np.tanh((item.vg - 2.75) / 0.01))
        slices.append(item)
    found = [loop.shape(item) for item in slices]
    assert len(loop.peaks(slices[0].f)) == 2 and len(loop.peaks(slices[-1].f)) == 2
    assert temps[loop.fold_index(found)] == 150
    assert temps[loop.release_index(found)] == 50


def test_no_fold_or_release_inside_the_sweep():
    temps = [100, 101, 102]
    assert loop.fold_index(series(temps, [0.0, 0.0, 0.0])) is None
    assert loop.release_index(series(temps, [0.0, 0.0, 0.0])) is None
    assert loop.fold_index(series(temps, [-0.2, -0.2, -0.2])) is None
    assert loop.release_index(series(temps, [0.2, 0.2, 0.2])) is None


def test_band_broken_twice_fails():
    with pytest.raises(LoopError, match="more than once"):
        loop.fold_index(series([100, 101, 102, 103], [0.0, -0.2, 0.0, -0.2]))


def test_cool_root_appearing_as_the_die_heats_fails():
    # S-curve mirrored in V_g: the lone root below the band is the tripped one
    found = series([100, 101], [-0.2, 0.0])
    with pytest.raises(LoopError, match="cool root appears as the die heats"):
        loop.release_index(found)


def test_tripped_root_vanishing_as_the_die_heats_fails():
    with pytest.raises(LoopError, match="tripped root vanishes as the die heats"):
        loop.fold_index(series([100, 101], [0.0, 0.2]))


def test_figures_at_the_fold():
    item = curve(111.6, -2 * S + 1e-4)
    found = loop.at_fold(item, loop.shape(item))
    assert 0.95 < found["gain_fold"] < 1
    assert found["gain_fold"] == pytest.approx(analytic_gain(found["vg_cool"]), abs=2e-3)
    assert found["vg_middle"] == pytest.approx((found["vg_cool"] + found["vg_tripped"]) / 2)
    assert found["gain_middle"] == pytest.approx(analytic_gain(found["vg_middle"]), rel=1e-3)
    assert found["s_middle"] == pytest.approx(0.5 * found["vg_middle"], rel=1e-6)
    assert found["x_cool"] == pytest.approx(found["vg_cool"], abs=1e-4)


def test_low_gain_at_the_fold_is_still_printed():
    # A coarse temperature step leaves the maximum well above 0, so the gain is below 0.9.
    item = curve(100, -2 * S + 1e-3)
    assert loop.at_fold(item, loop.shape(item))["gain_fold"] < 0.9


def test_fine_window_spans_the_roots_beside_the_edge():
    found = series([100, 101, 102], [0.0, 0.0, 0.0])
    start, stop = loop.window(found, 1)
    assert start == pytest.approx(CENTRE - WIDTH * 3 ** 0.5 - loop.FINE_MARGIN_V, abs=loop.FINE_STEP_V)
    assert stop == pytest.approx(CENTRE + WIDTH * 3 ** 0.5 + loop.FINE_MARGIN_V, abs=loop.FINE_STEP_V)


# ----------------------------------------------------------------------------
# Sweep files
# ----------------------------------------------------------------------------

def test_read_splits_slices_by_temperature():
    slices = loop.read(CASES / "loop_good.txt")
    assert [item.temp for item in slices] == [100.0, 101.0]
    assert slices[1].nodes["x"][0] == pytest.approx(2.299)
    assert list(slices[0].vg) == pytest.approx([2.0, 2.1, 2.2, 2.3, 2.4, 2.5])


@pytest.mark.parametrize("name, message", [
    ("loop_missing.txt", "no sweep data"),
    ("loop_garbled.txt", "not a row of numbers"),
    ("loop_short_row.txt", "10 columns, not 12"),
    ("loop_scale_mismatch.txt", "do not share one gate voltage"),
])
def test_bad_sweep_files_fail(name, message):
    with pytest.raises(LoopError, match=message):
        loop.read(CASES / name)


@pytest.mark.parametrize("edit, message", [
    (lambda rows: rows[:6], "a single temperature"),
    (lambda rows: rows[6:] + rows[:6], "do not rise from slice to slice"),
    (lambda rows: rows[:2] + rows[6:], "only 2 points"),
    (lambda rows: [rows[0].replace("2.30000000e+00", "nan")] + rows[1:], "not finite"),
    (lambda rows: [], "no points"),
])
def test_inconsistent_sweeps_fail(tmp_path, edit, message):
    rows = (CASES / "loop_good.txt").read_text().splitlines()
    (tmp_path / "loop.txt").write_text("\n".join(edit(rows)) + "\n")
    with pytest.raises(LoopError, match=message):
        loop.read(tmp_path / "loop.txt")


def test_gate_voltage_must_rise_in_a_slice(tmp_path):
    rows = (CASES / "loop_good.txt").read_text().splitlines()
    rows[1], rows[2] = rows[2], rows[1]
    (tmp_path / "loop.txt").write_text("\n".join(rows) + "\n")
    with pytest.raises(LoopError, match="does not rise"):
        loop.read(tmp_path / "loop.txt")


# ----------------------------------------------------------------------------
# Prediction
# ----------------------------------------------------------------------------

PREDICTION = CASES / "predict_relay.json"


def test_prediction_point_and_error_in_both_orders():
    point = loop.predicted(PREDICTION, "kit", "ss", "high", "high", 3.0)
    assert point["fold_c"] == 115.0
    assert loop.fold_error({"fold_c": 117.5}, point) == pytest.approx(2.5)
    assert loop.fold_error({"fold_c": 112.5}, point) == pytest.approx(2.5)
    assert loop.predicted(PREDICTION, "combined", "tt", "typ", "typ", 3.3)["fold_c"] == 160.0


def test_no_error_without_both_folds():
    assert loop.fold_error({}, loop.predicted(PREDICTION, "kit", "tt", "typ", "typ", 3.3)) is None
    assert loop.fold_error({"fold_c": 107.0}, loop.predicted(PREDICTION, "kit", "ff", "low", "low", 3.6)) is None


@pytest.mark.parametrize("args, message", [
    (("kit", "tt", "typ", "typ", 3.0), "no point for models kit, tt, res typ, cap typ, 3 V"),
    (("combined", "ss", "high", "high", 3.0), "no point"),
    (("kit", "sf", "typ", "typ", 3.3), "no point"),
])
def test_missing_prediction_point_fails(args, message):
    with pytest.raises(LoopError, match=message):
        loop.predicted(PREDICTION, *args)


def test_missing_garbled_or_doubled_prediction_fails(tmp_path):
    with pytest.raises(LoopError, match="no prediction file"):
        loop.predicted(tmp_path / "relay.json", "kit", "tt", "typ", "typ", 3.3)
    (tmp_path / "garbled.json").write_text('{"points": [')
    with pytest.raises(LoopError, match="not JSON"):
        loop.predicted(tmp_path / "garbled.json", "kit", "tt", "typ", "typ", 3.3)
    (tmp_path / "flat.json").write_text('{"points": 3}')
    with pytest.raises(LoopError, match="no list of points"):
        loop.predicted(tmp_path / "flat.json", "kit", "tt", "typ", "typ", 3.3)
    data = json.loads(PREDICTION.read_text())
    data["points"].append(dict(data["points"][0]))
    (tmp_path / "doubled.json").write_text(json.dumps(data))
    with pytest.raises(LoopError, match="2 points for"):
        loop.predicted(tmp_path / "doubled.json", "kit", "tt", "typ", "typ", 3.3)


# ----------------------------------------------------------------------------
# Bench command
# ----------------------------------------------------------------------------

def environment(folder, header, netlist=SCHEMATIC, prediction=PREDICTION):
    return {"SIGNOFF_DIR": str(folder), "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
            "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "3.3", "ERRTRIP_PREDICTION": str(prediction)}


@pytest.fixture
def header(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text(f'* tt\n.lib "{COMBINED}" tt\n.option seed=1\n.temp 27\n.param vdd=3.3\n')
    return path


def test_unknown_model_set_and_missing_settings_fail(tmp_path, header):
    with pytest.raises(LoopError, match="unknown model set"):
        loop.loop("nokit", environment(tmp_path, header))
    with pytest.raises(LoopError, match="did not set 'SIGNOFF_NETLIST'"):
        loop.loop("kit", {key: value for key, value in environment(tmp_path, header).items() if key != "SIGNOFF_NETLIST"})


def test_missing_prediction_fails_before_any_run(tmp_path, header, capsys, monkeypatch):
    for key, value in environment(tmp_path / "run", header, prediction=tmp_path / "none.json").items():
        monkeypatch.setenv(key, value)
    assert loop.main(["signoff"]) == 1
    assert "no prediction file" in capsys.readouterr().err
    assert not (tmp_path / "run").exists()


def test_deck_needs_its_sweep_line(tmp_path, header):
    deck = tmp_path / "loop.sp"
    deck.write_text((ROOT / "benches/loop.sp").read_text().replace(".param vg_from", ".param vg_start"))
    with pytest.raises(LoopError, match="sweep line"):
        loop.compute(header.read_text(), SCHEMATIC, deck, tmp_path)


@pytest.mark.needs("ngspice", "combined")
def test_fold_agrees_with_the_trip_bench(tmp_path, header):
    # Both benches run at once, one core each.
    with ThreadPoolExecutor(2) as pool:
        folded = pool.submit(loop.loop, "kit", environment(tmp_path / "loop", header))
        tripped = pool.submit(bench.trip, "kit", environment(tmp_path / "trip", header))
        found = folded.result()
        trip = dict(line.split(" = ") for line in tripped.result().splitlines())
    assert found["fold_c"] == pytest.approx(float(trip["trip_c"]), abs=0.1)
    assert found["release_c"] == pytest.approx(float(trip["fall_c"]), abs=0.1)
    assert 0.9 < found["gain_fold"] < 1
    assert found["gain_middle"] > 1
    assert found["vg_tripped"] < found["vg_middle"] < found["vg_cool"]
    assert found["fold_error_c"] == pytest.approx(abs(found["fold_c"] - 111.0))
    assert (tmp_path / "loop/cut.spice").read_text().count("LOOP_GATE") == 2
