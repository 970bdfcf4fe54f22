# ----------------------------------------------------------------------------
# test_figures.py : trip figures from sweep data
# ----------------------------------------------------------------------------

from pathlib import Path

import re

import pytest

from errtrip import figures
from errtrip.figures import FigureError, Sweep

CASES = Path(__file__).parent / "cases"
VDD = 3.3


def branch(temps, trip, cool, hot):
    """Values along a sweep: cool below the trip, hot from it on."""
    return [hot if t >= trip else cool for t in temps]


def sweeps(trip=115.0, release=105.0, step=0.5, jump_s=0.5, idd_cool=10e-6, idd_hot=17e-6,
           out_cool=0.3, out_hot=3.2):
    temps = [-40 + step * k for k in range(int(240 / step) + 1)]
    down_temps = temps[::-1]

    def sweep(ts, edge):
        s = branch(ts, edge, 1.1, 1.1 + jump_s)
        out = branch(ts, edge, out_cool, out_hot)
        load = [VDD if value < 1.5 else 0.0 for value in out]
        supply = [-value for value in branch(ts, edge, idd_cool, idd_hot)]
        x, y, d = branch(ts, edge, 2.2, 1.6), branch(ts, edge, 2.2, 3.1), branch(ts, edge, 2.8, 3.3)
        return Sweep(list(ts), s, out, load, supply, [-1e-8] * len(ts), x, y, d)

    return sweep(temps, trip), sweep(down_temps, release)


# ----------------------------------------------------------------------------
# Normal operation
# ----------------------------------------------------------------------------

def test_trip_release_and_levels():
    up, down = sweeps()
    result = figures.compute(up, down, VDD)
    assert result["trip_c"] == pytest.approx(114.75)
    assert result["fall_c"] == pytest.approx(104.75)
    assert result["hysteresis_c"] == pytest.approx(10.0)
    assert result["jump_v"] == pytest.approx(2.9)
    assert result["idd_low_ua"] == pytest.approx(10.0)
    assert result["idd_high_ua"] == pytest.approx(17.0)
    assert result["load_cool_frac"] == pytest.approx(1.0)
    assert result["load_hot_margin"] == pytest.approx(1.0)
    assert result["iload_ua"] == pytest.approx(0.01)


def test_report_reads_files(tmp_path):
    rows = (CASES / "sweep_good.txt").read_text().splitlines()
    (tmp_path / "trip_up.txt").write_text("\n".join(rows))
    (tmp_path / "trip_down.txt").write_text("\n".join(rows[::-1]))
    text = figures.report(tmp_path, VDD)
    assert "idd_low_ua = 11\n" in text
    assert "trip_c" not in text


# ----------------------------------------------------------------------------
# Limits of the jump and of the rated range
# ----------------------------------------------------------------------------

def test_jump_just_above_threshold_counts():
    up, down = sweeps(jump_s=figures.JUMP_S + 0.01)
    assert "trip_c" in figures.compute(up, down, VDD)


def test_jump_just_below_threshold_is_no_trip():
    up, down = sweeps(jump_s=figures.JUMP_S - 0.01)
    result = figures.compute(up, down, VDD)
    assert "trip_c" not in result and "jump_v" not in result and "idd_high_ua" not in result
    assert "idd_low_ua" in result and "load_cool_frac" in result


def test_second_jump_on_a_sweep_is_refused():
    up, down = sweeps()
    for k, temp in enumerate(up.temp):
        if 60 <= temp < 61:
            up.s[k] += 0.2
    with pytest.raises(FigureError, match="more than once"):
        figures.compute(up, down, VDD)


def test_latched_part_without_release_has_no_fall():
    # the tripped state holds down to -40 C, and S only drifts by millivolts
    up, down = sweeps(release=-100.0)
    for k, temp in enumerate(down.temp):
        down.s[k] += 1e-4 * temp
    result = figures.compute(up, down, VDD)
    assert "fall_c" not in result and "hysteresis_c" not in result
    assert result["idd_high_ua"] == pytest.approx(17.0)


def test_release_just_below_threshold_is_no_fall():
    up, down = sweeps()
    for k, temp in enumerate(down.temp):
        if temp < 105:
            down.s[k] = 1.1 + 0.5 - (figures.JUMP_S - 0.01)
    assert "fall_c" not in figures.compute(up, down, VDD)


def test_hot_current_past_rated_range_is_not_counted():
    up, down = sweeps()
    for sweep in (up, down):
        for k, temp in enumerate(sweep.temp):
            if temp > figures.RATED[1]:
                sweep.supply[k] = -40e-6
    assert figures.compute(up, down, VDD)["idd_high_ua"] == pytest.approx(17.0)


def test_hot_current_at_rated_edge_is_counted():
    up, down = sweeps()
    k = up.temp.index(figures.RATED[1])
    up.supply[k] = -40e-6
    assert figures.compute(up, down, VDD)["idd_high_ua"] == pytest.approx(40.0)


def test_trip_above_rated_range_still_counts_its_edge_points():
    up, down = sweeps(trip=170.0, release=160.0)
    k = up.temp.index(169.5)
    up.supply[k] = -25e-6
    assert figures.compute(up, down, VDD)["idd_low_ua"] == pytest.approx(25.0)


# ----------------------------------------------------------------------------
# Worst over each branch, in both orders
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("place", [0, -1])
def test_cool_current_worst_anywhere_on_branch(place):
    up, down = sweeps()
    cool = [k for k, t in enumerate(up.temp) if t < 114.5]
    up.supply[cool[place]] = -12e-6
    assert figures.compute(up, down, VDD)["idd_low_ua"] == pytest.approx(12.0)


@pytest.mark.parametrize("place", [0, -1])
def test_hot_current_worst_on_down_branch(place):
    up, down = sweeps()
    hot = [k for k, t in enumerate(down.temp) if 105 <= t <= 150]
    down.supply[hot[place]] = -21e-6
    assert figures.compute(up, down, VDD)["idd_high_ua"] == pytest.approx(21.0)


def test_load_switching_before_trip_fails_cool_interface():
    # OUT creeps up ahead of the core's jump and the load gate flips at 113 C
    up, down = sweeps()
    for k, temp in enumerate(up.temp):
        if 113.0 <= temp < 115.0:
            up.out[k], up.load[k] = 1.8, 0.2
    result = figures.compute(up, down, VDD)
    assert result["load_cool_frac"] < 0.1
    assert result["trip_c"] == pytest.approx(114.75)


def test_out_sagging_before_release_fails_hot_interface():
    up, down = sweeps()
    for k, temp in enumerate(down.temp):
        if 105.0 <= temp <= 106.0:
            down.load[k] = 1.5
    assert figures.compute(up, down, VDD)["load_hot_margin"] == pytest.approx(1 - 1.5 / VDD)


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

# a node may lie up to 0.3 V outside either rail
RAILS = {"low": -0.3, "high": VDD + 0.3}

# step past or short of a rail's margin, in V
NEAR = 1e-3


@pytest.mark.parametrize("node", ["s", "out", "x"])
@pytest.mark.parametrize("rail", sorted(RAILS))
def test_point_just_outside_rails_fails(node, rail):
    up, down = sweeps()
    value = RAILS[rail] + (NEAR if rail == "high" else -NEAR)
    getattr(down, node)[300] = value
    words = f"down sweep at {down.temp[300]:g} C: node {node} at {value:.4g} V lies outside the rails"
    with pytest.raises(figures.RailError, match=re.escape(words)) as refused:
        figures.compute(up, down, VDD)
    assert (refused.value.sweep, refused.value.node) == ("down", node)
    assert refused.value.temp == down.temp[300] and refused.value.value == value


@pytest.mark.parametrize("node", ["out", "x", "d"])
@pytest.mark.parametrize("rail", sorted(RAILS))
def test_point_just_inside_rails_passes(node, rail):
    up, down = sweeps()
    expected = figures.compute(up, down, VDD)
    getattr(up, node)[0] = RAILS[rail] + (-NEAR if rail == "high" else NEAR)
    assert figures.compute(up, down, VDD) == expected


def test_sweep_without_the_inner_nodes_fails(tmp_path):
    # a sweep of the five vectors that the deck wrote before it wrote X, Y and D
    rows = [" ".join(line.split()[:10]) for line in (CASES / "sweep_good.txt").read_text().splitlines()]
    (tmp_path / "trip_up.txt").write_text("\n".join(rows) + "\n")
    with pytest.raises(FigureError, match="10 columns, not 16"):
        figures.read(tmp_path / "trip_up.txt")


def test_first_bad_point_is_named():
    up, down = sweeps()
    down.y[100], down.x[200] = VDD + 1.0, -0.78
    up.d[400] = -0.5
    with pytest.raises(figures.RailError) as refused:
        figures.compute(up, down, VDD)
    assert (refused.value.sweep, refused.value.temp, refused.value.node) == ("up", up.temp[400], "d")


def test_recorded_sweep_outside_rails_gives_no_figure():
    up, down = figures.read(CASES / "rails/trip_up.txt"), figures.read(CASES / "rails/trip_down.txt")
    with pytest.raises(figures.RailError, match="down sweep at 130 C: node x at -0.78 V") as refused:
        figures.compute(up, down, 3.3)
    assert refused.value.temp == 130.0 and refused.value.value == -0.78


def test_missing_file():
    with pytest.raises(FigureError, match="no sweep data"):
        figures.read(CASES / "absent.txt")


@pytest.mark.parametrize("name, words", [
    ("sweep_garbled.txt", "not a row of numbers"),
    ("sweep_short_row.txt", "columns"),
    ("sweep_scale_mismatch.txt", "one temperature"),
])
def test_garbled_files(name, words):
    with pytest.raises(FigureError, match=words):
        figures.read(CASES / name)


def test_sweep_reads_every_vector():
    good = figures.read(CASES / "sweep_good.txt")
    assert good.s == [1.2, 1.1] and good.x == [2.2, 2.2] and good.d == [2.8, 2.8]
    new = figures.read(CASES / "rails/trip_up.txt")
    assert len(new.x) == len(new.y) == len(new.d) == len(new.temp) == 120
    assert new.x[0] == pytest.approx(2.14138459)


def rails_rows(tmp_path, change):
    lines = (CASES / "rails/trip_up.txt").read_text().splitlines()
    path = tmp_path / "trip_up.txt"
    path.write_text("\n".join(change(lines)) + "\n")
    return path


def drop_last_vector(lines):
    lines[5] = " ".join(lines[5].split()[:-2])
    return lines


def every_row_short(lines):
    return [" ".join(line.split()[:-4]) for line in lines]


def garble_x(lines):
    words = lines[5].split()
    words[11] = "2.1e+0O"
    lines[5] = " ".join(words)
    return lines


@pytest.mark.parametrize("change, words", [
    (drop_last_vector, "14 columns, not 16"),
    (every_row_short, "12 columns, not 16"),
    (garble_x, "not a row of numbers"),
])
def test_garbled_new_layout(tmp_path, change, words):
    with pytest.raises(FigureError, match=words):
        figures.read(rails_rows(tmp_path, change))


def test_sweeps_in_wrong_direction():
    up, down = sweeps()
    with pytest.raises(FigureError, match="must rise"):
        figures.compute(down, up, VDD)


def test_main_fails_without_data(tmp_path, capsys):
    assert figures.main([str(tmp_path), "3.3"]) == 1
    assert "no sweep data" in capsys.readouterr().err
