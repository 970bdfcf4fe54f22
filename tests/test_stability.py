# ----------------------------------------------------------------------------
# test_stability.py : stability bench surgery, margins and ngspice runs
# ----------------------------------------------------------------------------

import math
import os
import tomllib
from pathlib import Path

import numpy as np
import pytest

from errtrip import bench, kit, stability
from errtrip.stability import StabilityError

ROOT = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases" / "stability"
SCHEMATIC = ROOT / "cells/relay.spice"
UNCOMPENSATED = Path(__file__).parent / "cases/uncompensated/relay.spice"
COMBINED = Path(os.environ.get("PDK_ROOT", ""), "sky130A/libs.tech/combined/sky130.lib.spice")

ROWS = {row["name"]: row for row in tomllib.loads((ROOT / "signoff/relay.toml").read_text())["spec"]}


def lines_of(text, name):
    return [line for line in text.splitlines() if line.split()[:1] == [name]]


def passes(name, value):
    row = ROWS[name]
    return row.get("min", -math.inf) <= value <= row.get("max", math.inf)


# ----------------------------------------------------------------------------
# Netlist surgery
# ----------------------------------------------------------------------------

def test_cut_moves_m2_gate_on_the_schematic():
    original = SCHEMATIC.read_text()
    copy, fingers = stability.cut(original)
    assert fingers == ["XM2"]
    assert ".subckt relay VDD VSS OUT M2_GATE Y" in copy
    assert lines_of(copy, "XM2") == ["XM2 X M2_GATE S VSS sky130_fd_pr__nfet_g5v0d10v5 w=5.5 l=2.1"]

    # every other line is kept as written
    kept = [line for line in original.splitlines() if not line.startswith((".subckt", "XM2 "))]
    assert [line for line in copy.splitlines() if not line.startswith((".subckt", "XM2 "))] == kept


def test_cut_finds_every_finger_of_an_extracted_netlist():
    copy, fingers = stability.cut((CASES / "extracted.spice").read_text())
    assert fingers == ["X7", "X8"]
    assert ".subckt relay VDD VSS OUT M2_GATE y\n" in copy
    assert lines_of(copy, "X7")[0].startswith("X7 x M2_GATE s VSS sky130_fd_pr__nfet_g5v0d10v5 ")
    assert lines_of(copy, "X8")[0].startswith("X8 s M2_GATE x VSS sky130_fd_pr__nfet_g5v0d10v5 ")
    assert "ps=6.41 w=2.75 l=2.1" in lines_of(copy, "X8")[0]
    assert not any(line.startswith("+") for line in copy.splitlines())

    # MC, M1, M3 and the wire capacitors keep Y
    assert lines_of(copy, "X11")[0].startswith("X11 VSS y VSS VSS ")
    assert lines_of(copy, "X12")[0].startswith("X12 VSS y VSS VSS ")
    assert lines_of(copy, "X6")[0].startswith("X6 y s VSS VSS ")
    assert lines_of(copy, "X3")[0].startswith("X3 VDD x y VDD ")
    assert lines_of(copy, "Cw0") == ["Cw0 x y 3.52e-15"]


def test_mc_is_left_alone():
    original = (ROOT / "cells/relay.spice").read_text()
    copy, fingers = stability.cut(original)
    assert fingers == ["XM2"]
    assert lines_of(copy, "XMC_3") == ["XMC_3 VSS Y VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=3"]


def test_no_m2_fails():
    text = "\n".join(line for line in UNCOMPENSATED.read_text().splitlines() if not line.startswith("XM2 "))
    with pytest.raises(StabilityError, match=r"no sky130_fd_pr__nfet_g5v0d10v5 .*\(M2\)"):
        stability.cut(text)


@pytest.mark.parametrize("wiring", ["X Y VSS VSS", "D Y S VSS", "X Y S S", "X Y S X"])
def test_device_gated_by_y_wired_another_way_fails(wiring):
    text = UNCOMPENSATED.read_text().replace("XM2 X Y S VSS", f"XM2 {wiring}")
    with pytest.raises(StabilityError, match="joins X or S otherwise than M2"):
        stability.cut(text)


def test_pfet_in_the_place_of_m2_fails():
    text = UNCOMPENSATED.read_text().replace("XM2 X Y S VSS sky130_fd_pr__nfet", "XM2 X Y S VSS sky130_fd_pr__pfet")
    with pytest.raises(StabilityError, match=r"XM2 \(X Y S VSS\)"):
        stability.cut(text)


def test_stray_finger_fails_beside_a_good_one():
    text = (CASES / "extracted.spice").read_text().replace("X8 s y x VSS", "X8 s y VSS VSS")
    with pytest.raises(StabilityError, match=r"X8 \(s y VSS VSS\)"):
        stability.cut(text)


def test_resistor_left_joining_y_to_the_cut_gate_fails():
    leak = "XRLEAK Y M2_GATE VSS sky130_fd_pr__res_generic_nd__hv w=1 l=10\n.ends relay"
    with pytest.raises(StabilityError, match="DC path from Y to M2_GATE .*XRLEAK"):
        stability.cut(UNCOMPENSATED.read_text().replace(".ends relay", leak))


def test_capacitor_joining_y_to_the_cut_gate_is_allowed():
    copy, _ = stability.cut(UNCOMPENSATED.read_text().replace(".ends relay", "CJOIN Y M2_GATE 1f\n.ends relay"))
    stability.check_cut(copy)


def test_check_refuses_a_copy_joined_through_a_chain():
    copy, _ = stability.cut(UNCOMPENSATED.read_text())
    with pytest.raises(StabilityError, match="DC path"):
        stability.check_cut(copy.replace(".ends relay", "R9 M2_GATE N9 1k\nR10 N9 VSS 1k\n.ends relay"))


def test_missing_cell_and_taken_ports_fail():
    text = UNCOMPENSATED.read_text()
    with pytest.raises(StabilityError, match="no subcircuit relay"):
        stability.cut(text.replace("relay", "other"))
    with pytest.raises(StabilityError, match="already has a port M2_GATE"):
        stability.cut(text.replace(".subckt relay VDD VSS OUT", ".subckt relay VDD VSS OUT M2_GATE"))
    with pytest.raises(StabilityError, match="already has a port y"):
        stability.cut(text.replace(".subckt relay VDD VSS OUT", ".subckt relay VDD VSS OUT Y"))


# ----------------------------------------------------------------------------
# Return-ratio tables
# ----------------------------------------------------------------------------
# 20 points a decade from 1 kHz to 10 GHz, as the deck writes them

FREQ = 10 ** np.linspace(3, 10, 141)


def write(path, magnitude, phase, freq=FREQ):
    path.write_text("".join(f" {f:.8e}  {m:.8e}  {f:.8e}  {p:.8e} \n" for f, m, p in zip(freq, magnitude, phase)))
    return path


@pytest.mark.parametrize("past", [0.01, -0.01])
def test_margin_just_past_the_limit(tmp_path, past):
    # |T| and the phase both straight in log f, so the interpolation is exact
    unity = 1e5 * 10 ** 0.37
    magnitude = unity / FREQ
    phase = -(120 - past) * np.log10(FREQ / 1e3) / math.log10(unity / 1e3)
    found = stability.crossings(*stability.read_table(write(tmp_path / "ac.txt", magnitude, phase)))
    assert len(found) == 1
    assert found[0].freq == pytest.approx(unity, rel=1e-6)
    assert found[0].margin == pytest.approx(60 + past, abs=1e-6)
    assert passes("kit_phase_margin", found[0].margin) == (past > 0)


def notched(first, last):
    """|T| with a notch: a falling, a rising and a falling crossing, at 10^5.25, 10^5.75 and 10^6.5 Hz."""
    decade = np.log10(FREQ)
    magnitude = 10 ** np.interp(decade, [3, 5, 5.5, 6, 7, 10], [2, 0.5, -0.5, 0.5, -0.5, -3.5])
    phase = np.interp(decade, [3, 5.25, 5.75, 6.5, 10], [0, first - 180, 100 - 180, last - 180, -300])
    return magnitude, phase


# The middle point of the bistable band has a return ratio of about -15 at DC
# (phase near 180 deg), whose crossing reads 88.5 deg or -88.5 deg by its wrap.
@pytest.mark.parametrize("dc_phase", [178.0, -178.0, 95.0, -95.0])
def test_middle_point_is_no_measurement(tmp_path, dc_phase):
    magnitude = 15 / np.sqrt(1 + (FREQ / 2e4) ** 2)
    phase = dc_phase - np.degrees(np.arctan(FREQ / 2e4))
    with pytest.raises(StabilityError, match="no negative feedback at DC"):
        stability.crossings(*stability.read_table(write(tmp_path / "ac.txt", magnitude, phase)))


@pytest.mark.parametrize("first, last", [(20.0, -15.0), (-15.0, 20.0)])
def test_least_margin_over_every_crossing(tmp_path, first, last):
    found = stability.crossings(*stability.read_table(write(tmp_path / "ac.txt", *notched(first, last))))
    assert [round(math.log10(item.freq), 3) for item in found] == [5.25, 5.75, 6.5]
    worst = stability.least(found)
    assert worst.margin == pytest.approx(min(first, last), abs=0.5)
    assert math.log10(worst.freq) == pytest.approx(5.25 if first < last else 6.5, abs=1e-3)


@pytest.mark.parametrize("magnitude, phase, message", [
    (np.full(141, 0.1), np.zeros(141), "never crosses 1"),
    (np.full(141, 10.0), np.zeros(141), "still 10 at 1e\\+10 Hz"),
    (1e5 / FREQ, np.full(141, 178.0), "phase of 178.0 deg at 1000 Hz"),
])
def test_tables_without_a_margin_fail(tmp_path, magnitude, phase, message):
    with pytest.raises(StabilityError, match=message):
        stability.crossings(*stability.read_table(write(tmp_path / "ac.txt", magnitude, phase)))


def replaced(rows, k, column, text):
    words = rows[k].split()
    words[column] = text
    return rows[:k] + [" ".join(words)] + rows[k + 1:]


@pytest.mark.parametrize("edit, message", [
    (lambda rows: replaced(rows, 3, 1, "garbled"), "not a row of numbers"),
    (lambda rows: [" ".join(row.split()[:3]) for row in rows], "3 columns, not 4"),
    (lambda rows: replaced(rows, 0, 2, "2.0e+03"), "do not share one frequency"),
    (lambda rows: rows[:1], "fewer than two frequencies"),
    (lambda rows: [rows[1], rows[0]] + rows[2:], "does not rise"),
    (lambda rows: replaced(rows, 5, 1, "0.0"), "not positive"),
    (lambda rows: replaced(rows, 5, 3, "nan"), "not finite"),
])
def test_garbled_tables_fail(tmp_path, edit, message):
    rows = write(tmp_path / "good.txt", *notched(20.0, -15.0)).read_text().splitlines()
    (tmp_path / "ac.txt").write_text("\n".join(edit(rows)) + "\n")
    with pytest.raises(StabilityError, match=message):
        stability.read_table(tmp_path / "ac.txt")


def test_missing_table_fails(tmp_path):
    with pytest.raises(StabilityError, match="no return-ratio table"):
        stability.read_table(tmp_path / "ac.txt")


# ----------------------------------------------------------------------------
# Transient and operating point
# ----------------------------------------------------------------------------

LOG = """op_s = 9.175608e-01
op_x = 2.336231e+00
op_y = 2.139714e+00
s_start             =  9.175608e-01
s_max               =  1.631015e+00 at=  1.467935e-05
s_min               =  2.061840e-01 at=  1.426849e-05
out_max             =  2.517389e+00 at=  1.480735e-05
load_min            =  1.200000e-02 at=  1.480735e-05
"""


@pytest.mark.parametrize("past", [1e-5, -1e-5])
def test_ripple_just_past_the_limit(past):
    ripple, _, _ = stability.settling({"s_max": 0.95 + 0.05 + past, "s_min": 0.95, "out_max": 0.1, "load_min": 3.3}, 3.3)
    assert ripple == pytest.approx(50 + past * 1e3)
    assert passes("kit_cool_ripple", ripple) == (past < 0)


@pytest.mark.parametrize("past", [1e-4, -1e-4])
def test_load_gate_just_past_the_limit(past):
    _, _, load = stability.settling({"s_max": 0.9, "s_min": 0.9, "out_max": 0.2, "load_min": 3.3 * (0.9 - past)}, 3.3)
    assert load == pytest.approx(0.9 - past)
    assert passes("kit_cool_load", load) == (past < 0)


@pytest.mark.parametrize("name, value", [("s_max", 3.61), ("s_min", -0.31), ("out_max", 3.61), ("load_min", -0.31)])
def test_transient_outside_the_rails_fails(name, value):
    values = {"s_max": 1.0, "s_min": 0.9, "out_max": 0.1, "load_min": 3.3, name: value}
    with pytest.raises(StabilityError, match=f"{name} is .* outside the rails"):
        stability.settling(values, 3.3)
    values[name] = 3.59 if value > 0 else -0.29
    stability.settling(values, 3.3)


def test_measures_from_the_log():
    found = stability.measures(LOG)
    assert found["s_max"] == pytest.approx(1.631015) and found["op_s"] == pytest.approx(0.9175608)
    assert stability.settling(found, 3.3)[0] == pytest.approx(1424.831)


@pytest.mark.parametrize("edit, message", [
    (lambda log: log.replace("s_min ", "s_low "), "no s_min"),
    (lambda log: log + "out_max = 1.0\n", "out_max is printed twice"),
    (lambda log: log.replace("=  2.517389e+00", "= failed"), "out_max = failed is no number"),
])
def test_bad_measures_fail(edit, message):
    with pytest.raises(StabilityError, match=message):
        stability.measures(edit(LOG))


@pytest.mark.parametrize("name", ["op_s", "op_x", "op_y", "s_start"])
def test_operating_point_off_the_cool_branch_fails(name):
    point = stability.Point("top", 109.5, {"s": 0.9, "x": 2.3, "y": 2.1})
    values = {"op_s": 0.915, "op_x": 2.285, "op_y": 2.115, "s_start": 0.885}
    stability.check_branch(point, values)
    centre = {"op_s": 0.9, "op_x": 2.3, "op_y": 2.1, "s_start": 0.9}[name]
    values[name] = centre + (0.021 if name in ("op_s", "op_y") else -0.021)
    with pytest.raises(StabilityError, match=f"{name} is .* left the cool branch"):
        stability.check_branch(point, values)


# ----------------------------------------------------------------------------
# Evaluation points from the sweep
# ----------------------------------------------------------------------------

def sweep(jump_at=None):
    temps = np.round(np.arange(-40, 200.25, 0.5), 6)
    s = 0.9 + 0.0005 * temps
    if jump_at is not None:
        s[temps > jump_at] += 0.5
    return temps, {name: s if name == "s" else np.full_like(temps, 1.0) for name in stability.NODES}


def test_points_below_the_trip():
    chosen, found = stability.points(*sweep(114.5))
    assert found == {"trip_found": 1, "trip_c": 114.75, "top_c": 109.5}
    assert [(point.label, point.temp) for point in chosen] == [("cold", -40), ("room", 27), ("top", 109.5)]
    assert chosen[2].nodes["s"] == pytest.approx(0.9 + 0.0005 * 109.5)


def test_points_without_a_trip_stop_at_the_rated_top():
    chosen, found = stability.points(*sweep())
    assert found == {"trip_found": 0, "top_c": 150}
    assert [point.temp for point in chosen] == [-40, 27, 150]


def test_a_late_trip_stops_at_the_rated_top():
    chosen, found = stability.points(*sweep(180.0))
    assert found == {"trip_found": 1, "trip_c": 180.25, "top_c": 150}
    assert [point.temp for point in chosen] == [-40, 27, 150]


def test_a_trip_just_above_the_rated_top_stays_inside():
    chosen, found = stability.points(*sweep(155.0))
    assert found["top_c"] == 150


def test_a_trip_below_room_drops_the_room_point():
    chosen, found = stability.points(*sweep(20.0))
    assert found["top_c"] == 15.0
    assert [point.label for point in chosen] == ["cold", "top"]


def test_a_trip_at_the_start_fails():
    with pytest.raises(StabilityError, match="less than 5 C above its start"):
        stability.points(*sweep(-38.0))


def test_two_jumps_fail():
    temps, nodes = sweep(60.0)
    nodes["s"][temps > 120] += 0.5
    with pytest.raises(StabilityError, match="more than once"):
        stability.points(temps, nodes)


def point_figures(margin, ripple, load):
    return {"pm_deg": margin, "unity_mhz": margin / 100, "ratio_dc": 40 + margin, "ripple_mv": ripple,
            "out_frac": 1 - load, "load_frac": load}


@pytest.mark.parametrize("order", [("cold", "top"), ("top", "cold")])
def test_worst_over_the_points_in_either_order(order):
    figures = {"cold": point_figures(78.0, 0.2, 0.95), "top": point_figures(61.0, 30.0, 0.99)}
    found = stability.worst({label: figures[label] for label in order})
    assert (found["phase_margin_deg"], found["unity_mhz"]) == (61.0, 0.61)
    assert found["return_ratio_dc"] == 101.0
    assert found["s_ripple_mv"] == 30.0
    assert found["load_low_frac"] == 0.95 and found["out_high_frac"] == pytest.approx(0.05)
    assert found["cold_pm_deg"] == 78.0 and found["top_ripple_mv"] == 30.0


def test_no_point_fails():
    with pytest.raises(StabilityError, match="no evaluation point"):
        stability.worst({})


# ----------------------------------------------------------------------------
# Bench runs
# ----------------------------------------------------------------------------

@pytest.fixture
def header(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text(f'* tt\n.lib "{COMBINED}" tt\n.option seed=1\n.temp 27\n.param vdd=3.3\n')
    return path


def environment(folder, header, netlist):
    return {"SIGNOFF_DIR": str(folder), "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
            "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "3.3"}


def test_unknown_model_set_and_missing_settings_fail(tmp_path, header):
    with pytest.raises(StabilityError, match="unknown model set"):
        stability.stability("nokit", environment(tmp_path, header, UNCOMPENSATED))
    settings = environment(tmp_path, header, UNCOMPENSATED)
    del settings["SIGNOFF_NETLIST"]
    with pytest.raises(StabilityError, match="did not set 'SIGNOFF_NETLIST'"):
        stability.stability("kit", settings)


def test_netlist_without_m2_fails_before_any_run(tmp_path, header, capsys, monkeypatch):
    netlist = tmp_path / "relay.spice"
    netlist.write_text(UNCOMPENSATED.read_text().replace("XM2 X Y S VSS", "XM2 X D S VSS"))
    for key, value in environment(tmp_path / "run", header, netlist).items():
        monkeypatch.setenv(key, value)
    assert stability.main(["kit"]) == 1
    assert "error: bench stability: relay: no sky130_fd_pr__nfet_g5v0d10v5" in capsys.readouterr().err
    assert not (tmp_path / "run" / "cut.spice").exists()


@pytest.mark.needs("ngspice", "kit")
def test_double_injection_against_the_toy_loop(tmp_path, header):
    # The toy loads the break on both sides (200 kOhm and 100 kOhm at DC), so T
    # lies a factor of 3 below g1 g2 Zc Za.
    bench.kit_behaviour(tmp_path / "spiceinit", hs=False)
    point = stability.Point("toy", 27.0, dict.fromkeys(stability.NODES, 0.0))
    text = kit.header(header.read_text(), "tt")
    found = stability.evaluate(text, (CASES / "toy.spice").resolve(), tmp_path, point, 3.3)
    freq, magnitude, phase = stability.read_table(tmp_path / "toy" / "stability_ac.txt")

    # g1 g2 Zc (Za || Zb), from the element values of toy.spice
    s = 2j * math.pi * freq
    za, zb, zc = (1 / (1 / r + s * c) for r, c in ((200e3, 0.3e-12), (100e3, 1e-12), (50e3, 0.5e-12)))
    exact = 1e-3 * 0.2e-3 * zc * za * zb / (za + zb)
    assert magnitude == pytest.approx(np.abs(exact), rel=1e-4)
    assert phase == pytest.approx(np.degrees(np.unwrap(np.angle(exact))), abs=0.01)
    assert found["ratio_dc"] == pytest.approx(1e-3 * 0.2e-3 * 50e3 * 200e3 / 3, rel=1e-3)


@pytest.mark.needs("ngspice", "kit")
def test_uncompensated_relay_rings(tmp_path, header):
    found = stability.stability("kit", environment(tmp_path, header, UNCOMPENSATED))
    assert found["trip_found"] == 1 and found["top_c"] == 109.5
    assert found["phase_margin_deg"] < 0
    assert found["s_ripple_mv"] > ROWS["kit_cool_ripple"]["max"]
    assert (tmp_path / "cut.spice").read_text().count("M2_GATE") == 2


@pytest.mark.needs("ngspice", "kit")
def test_relay_with_mc_is_stable(tmp_path, header):
    netlist = ROOT / "cells/relay.spice"
    assert "XMC_1 VSS Y VSS VSS" in netlist.read_text()
    found = stability.stability("kit", environment(tmp_path / "run", header, netlist))
    assert found["trip_found"] == 1
    for row, figure in (("kit_phase_margin", "phase_margin_deg"), ("kit_cool_ripple", "s_ripple_mv"),
                        ("kit_cool_load", "load_low_frac")):
        assert passes(row, found[figure]), f"{figure} = {found[figure]:.4g} fails {row}"
