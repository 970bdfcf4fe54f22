# ----------------------------------------------------------------------------
# test_verilog.py : relay Verilog views, generator and checks
# ----------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest
from tools import require

from errtrip import bench, verify, verilog

ROOT = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases/verilog"
FIXTURE = CASES / "run"
FAULTS = ROOT / "tests/faults"
TESTBENCH = ROOT / "verilog/tb_relay.v"
STEPS = CASES / "tb_steps.v"
RUN = Path(os.environ.get("ERRTRIP_RUN", ROOT / "build/signoff/relay"))

# trip and release of the fixture run, in C
LEVELS = {"tt": (114.95, 89.55), "ss": (119.25, 102.45), "ff": (111.35, 79.45)}

VDD = 3.3
STEP = 0.1
TT_POINT = ("tt", "typ", "typ", VDD)

# power-up temperatures below the release and above the trip at tt, in C
POWERUP = {60.0: "0", 150.0: "1"}

PLANTED = ("swapped_edge", "swapped_sense", "wrong_corner")


# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

def copy_run(folder):
    target = Path(folder) / "run"
    shutil.copytree(FIXTURE, target)
    return target


def values_path(run):
    return run / "spec/values.csv"


def drop_rows(run, row, where=None):
    lines = values_path(run).read_text().splitlines()
    kept = [line for line in lines if not (line.split(",")[0] == row and (where is None or line.split(",")[1] == where))]
    assert len(kept) < len(lines)
    values_path(run).write_text("\n".join(kept) + "\n")


def set_value(run, row, where, value):
    lines = [f"{row},{where},{value},C,layout" if line.startswith(f"{row},{where},") else line
             for line in values_path(run).read_text().splitlines()]
    values_path(run).write_text("\n".join(lines) + "\n")


def generate(run, out):
    return verilog.write(run, out, ROOT / verilog.LEF, ROOT)


def simulate(model, testbench, folder, parameters=None, steps=None):
    """vvp's output for a testbench over a model; the process result."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if steps is not None:
        (folder / "steps.txt").write_text("".join(f"{vdd} {vss} {temp}\n" for vdd, vss, temp in steps))
    top = Path(testbench).stem
    options = [f"-P{top}.{name}={value}" for name, value in (parameters or {}).items()]
    compiled = subprocess.run(["iverilog", "-o", "sim.vvp", *options, str(testbench), str(model)], cwd=folder,
                              capture_output=True, text=True, timeout=120)
    assert compiled.returncode == 0, compiled.stdout + compiled.stderr
    return subprocess.run(["vvp", "-n", "sim.vvp"], cwd=folder, capture_output=True, text=True, timeout=300)


def sweep(model, folder, corner="tt", powerup_c=None):
    parameters = {"CORNER": f'"{corner}"'}
    if powerup_c is not None:
        parameters["POWERUP_C"] = f"{powerup_c:.2f}"
    done = simulate(model, TESTBENCH, folder, parameters)
    assert done.returncode == 0, done.stdout + done.stderr
    return done.stdout


def outputs(model, folder, steps, corner="tt"):
    """OUT after each step of (VDD, VSS, temp_c)."""
    done = simulate(model, STEPS, folder, {"CORNER": f'"{corner}"'}, steps)
    assert done.returncode == 0, done.stdout + done.stderr
    return re.findall(r"^step \d+ out (\S+)$", done.stdout, re.M)


def planted(model, folder, name):
    """A copy of a generated relay.v with a planted bug applied; the copy and patch's output."""
    require("patch")
    target = Path(folder) / "verilog/relay.v"
    target.parent.mkdir(parents=True, exist_ok=True)
    shutil.copy(model, target)
    with open(FAULTS / f"verilog_{name}.patch") as patch_file:
        done = subprocess.run(["patch", "-p1", "--batch", "--forward"], cwd=folder, stdin=patch_file,
                              capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    return target, done.stdout + done.stderr


def declared(path):
    """Port names in header order and their directions, from a Verilog module relay."""
    text = Path(path).read_text()
    header = re.search(r"^module\s+relay\s*\(([^)]*)\)\s*;", text, re.M)
    assert header, f"{path}: no module relay"
    names = [name.strip() for name in header.group(1).split(",")]
    directions = dict((name, direction) for direction, name in re.findall(r"^\s*(input|output|inout)\s+(\w+)\s*;", text, re.M))
    return names, directions


@pytest.fixture(scope="module")
def model(tmp_path_factory):
    out = tmp_path_factory.mktemp("views")
    generate(FIXTURE, out)
    return out / "relay.v"


# ----------------------------------------------------------------------------
# Generator
# ----------------------------------------------------------------------------

def test_good_run_gives_both_views(tmp_path):
    written = generate(copy_run(tmp_path), tmp_path / "out")
    assert sorted(Path(path).name for path in written) == ["relay.v", "relay_bb.v"]
    for name in ("relay.v", "relay_bb.v"):
        text = (tmp_path / "out" / name).read_text()
        assert "Generated by errtrip verilog (errtrip/verilog.py); do not edit." in text
        assert "`signoff run signoff/relay.toml` on the sizing of commit" in text
    text = (tmp_path / "out/relay.v").read_text()
    for corner, (trip, release) in LEVELS.items():
        assert re.search(rf"TRIP_{corner.upper()}\s*=\s*{trip};", text)
        assert re.search(rf"RELEASE_{corner.upper()}\s*=\s*{release};", text)


def test_regeneration_is_byte_identical(tmp_path):
    run = copy_run(tmp_path)
    generate(run, tmp_path / "first")
    generate(run, tmp_path / "second")
    for name in ("relay.v", "relay_bb.v"):
        assert (tmp_path / "first" / name).read_bytes() == (tmp_path / "second" / name).read_bytes()


def _no_trip_ss(run):
    drop_rows(run, "kit_trip_ss")


def _no_hysteresis_ff(run):
    drop_rows(run, "kit_hysteresis", "ff")


def _no_ss_corner(run):
    text = values_path(run).read_text().replace("kit_trip_ss,ss,", "kit_trip_ss,sf,").replace("kit_hysteresis,ss,", "kit_hysteresis,sf,")
    values_path(run).write_text(text)


def _no_report(run):
    (run / "report.json").unlink()


def _garbled_report(run):
    text = (run / "report.json").read_text()
    (run / "report.json").write_text(text[:len(text) // 2])


def _garbled_values(run):
    text = values_path(run).read_text().replace("kit_trip_tt,tt,114.95,", "kit_trip_tt,tt,114.9x5,")
    values_path(run).write_text(text)


def _no_values(run):
    values_path(run).unlink()


def _no_trip_figure(run):
    text = (run / "report.json").read_text()
    (run / "report.json").write_text(re.sub(r'\s*"spec.kit_trip_ff": [^,]*,', "", text))


def _figure_disagrees(run):
    text = (run / "report.json").read_text()
    (run / "report.json").write_text(text.replace('"spec.kit_trip_tt": 114.95', '"spec.kit_trip_tt": 115.05'))


def _zero_hysteresis(run):
    set_value(run, "kit_hysteresis", "ss", 0)


def _negative_hysteresis(run):
    set_value(run, "kit_hysteresis", "tt", -1.5)


def _not_finite(run):
    set_value(run, "kit_hysteresis", "ff", "nan")


def _no_input_hashes(run):
    text = (run / "report.json").read_text()
    (run / "report.json").write_text(text.replace('"lef/relay.lef"', '"lef/other.lef"'))


BROKEN = {
    "no kit_trip_ss": _no_trip_ss,
    "no kit_hysteresis at ff": _no_hysteresis_ff,
    "corner ss not held": _no_ss_corner,
    "no report": _no_report,
    "garbled report": _garbled_report,
    "garbled values": _garbled_values,
    "no values": _no_values,
    "no trip figure": _no_trip_figure,
    "figure and row disagree": _figure_disagrees,
    "zero hysteresis": _zero_hysteresis,
    "negative hysteresis": _negative_hysteresis,
    "hysteresis not finite": _not_finite,
    "no input hashes": _no_input_hashes,
}


@pytest.mark.parametrize("case", BROKEN)
def test_broken_run_stops_and_writes_nothing(tmp_path, case):
    run = copy_run(tmp_path)
    BROKEN[case](run)
    out = tmp_path / "out"
    out.mkdir()
    (out / "relay.v").write_text("earlier\n")
    with pytest.raises(verilog.VerilogError):
        generate(run, out)
    assert sorted(path.name for path in out.iterdir()) == ["relay.v"]
    assert (out / "relay.v").read_text() == "earlier\n"


def test_missing_run_folder_writes_no_folder(tmp_path):
    with pytest.raises(verilog.VerilogError, match="no sign-off report"):
        generate(tmp_path / "nothing", tmp_path / "out")
    assert not (tmp_path / "out").exists()


def test_command_line_reports_a_broken_run(tmp_path, capsys):
    from errtrip import cli

    run = copy_run(tmp_path)
    _no_trip_ss(run)
    assert cli.main(["verilog", "--run", str(run), "--out", str(tmp_path / "out")]) == 1
    assert "kit_trip_ss" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


# ----------------------------------------------------------------------------
# Ports against the LEF
# ----------------------------------------------------------------------------

LEF_PIN = "  PIN {name}\n{lines}    PORT\n      LAYER met3 ;\n        RECT 0 0 1 1 ;\n    END\n  END {name}\n"


def lef(folder, pins):
    text = "VERSION 5.7 ;\nMACRO relay\n  CLASS BLOCK ;\n"
    text += "".join(LEF_PIN.format(name=name, lines="".join(f"    {line} ;\n" for line in lines)) for name, lines in pins)
    text += "END relay\nEND LIBRARY\n"
    path = Path(folder) / "relay.lef"
    path.write_text(text)
    return path


def test_project_lef_pins():
    assert verilog.pins(ROOT / verilog.LEF) == [("VDD", "inout"), ("VSS", "inout"), ("OUT", "output")]


def test_lef_direction_and_use_are_taken(tmp_path):
    path = lef(tmp_path, [("OUT", ["DIRECTION INOUT"]), ("VSS", ["USE GROUND"]), ("VDD", ["DIRECTION INOUT", "USE POWER"])])
    assert verilog.pins(path) == [("OUT", "inout"), ("VSS", "inout"), ("VDD", "inout")]


POWER, GROUND, OUTPUT = ["USE POWER"], ["USE GROUND"], ["DIRECTION OUTPUT"]


@pytest.mark.parametrize("pins", [
    [("VDD", POWER), ("VSS", GROUND)],
    [("VDD", POWER), ("VSS", GROUND), ("OUT", OUTPUT), ("EN", ["DIRECTION INPUT"])],
    [("VDD", POWER), ("GND", GROUND), ("OUT", OUTPUT)],
    [("VDD", POWER), ("VSS", GROUND), ("OUT", ["DIRECTION FEEDTHRU"])],
    [("VDD", POWER), ("VSS", GROUND), ("OUT", [])],
    [("VDD", POWER), ("VSS", GROUND), ("OUT", ["USE SIGNAL"])],
])
def test_lef_with_other_pins_is_refused(tmp_path, pins):
    with pytest.raises(verilog.VerilogError):
        verilog.pins(lef(tmp_path, pins))


def test_missing_or_foreign_lef_is_refused(tmp_path):
    with pytest.raises(verilog.VerilogError, match="no LEF"):
        verilog.pins(tmp_path / "none.lef")
    (tmp_path / "other.lef").write_text("VERSION 5.7 ;\nMACRO other\nEND other\n")
    with pytest.raises(verilog.VerilogError, match="no MACRO relay"):
        verilog.pins(tmp_path / "other.lef")


@pytest.mark.parametrize("name", ["relay.v", "relay_bb.v"])
def test_committed_view_ports_follow_the_lef(name):
    names, directions = declared(ROOT / "verilog" / name)
    found = verilog.pins(ROOT / verilog.LEF)
    assert names == [pin for pin, _ in found]
    assert directions == dict(found)


def test_blackbox_has_no_behaviour():
    text = (ROOT / "verilog/relay_bb.v").read_text()
    body = text[text.index("module relay"):text.index("endmodule")]
    assert not re.search(r"\b(assign|always|initial|reg|real)\b", body)


def test_lef_gives_every_pin_a_direction():
    text = (ROOT / verilog.LEF).read_text()
    for name in ("VDD", "VSS", "OUT"):
        pin = re.search(rf"^\s*PIN {name}\s*$(.*?)^\s*END {name}\s*$", text, re.M | re.S).group(1)
        assert re.search(r"^\s*DIRECTION\s", pin, re.M), f"pin {name}"


# ----------------------------------------------------------------------------
# Model in iverilog
# ----------------------------------------------------------------------------

@pytest.mark.needs("iverilog", "vvp")
@pytest.mark.parametrize("corner", LEVELS)
def test_sweep_rises_at_trip_and_falls_at_release(model, tmp_path, corner):
    edges = verilog.read_sweep(sweep(model, tmp_path, corner))
    trip, release = LEVELS[corner]
    assert edges == {"out_cold": "0", "rose_c": trip, "out_hot": "1", "fell_c": release}


@pytest.mark.needs("iverilog", "vvp")
def test_committed_model_sweeps(tmp_path):
    edges = verilog.read_sweep(sweep(ROOT / "verilog/relay.v", tmp_path))
    assert edges["out_cold"] == "0" and edges["out_hot"] == "1"
    assert edges["rose_c"] > edges["fell_c"]


@pytest.mark.needs("iverilog", "vvp")
@pytest.mark.parametrize("temp", [27.0, 100.0, 150.0])
def test_out_is_x_without_power(model, tmp_path, temp):
    steps = [(1, 0, temp), (0, 0, temp), (1, 0, temp), (1, 1, temp), (1, 0, temp), ("x", 0, temp),
             (1, 0, temp), (1, "z", temp), (0, 1, temp)]
    found = outputs(model, tmp_path, steps)
    powered = "0" if temp < 89.55 else "1" if temp > 114.95 else "x"
    assert found == [powered, "x", powered, "x", powered, "x", powered, "x", "x"]


@pytest.mark.needs("iverilog", "vvp")
def test_temperature_moves_while_unpowered_leave_x(model, tmp_path):
    found = outputs(model, tmp_path, [(0, 0, 27.0), (0, 0, 150.0), (0, 0, 27.0), (1, 0, 27.0)])
    assert found == ["x", "x", "x", "0"]


@pytest.mark.needs("iverilog", "vvp")
def test_powerup_inside_the_band_is_x_until_it_leaves(model, tmp_path):
    steps = [(1, 0, 100.0), (1, 0, 110.0), (1, 0, 114.94), (1, 0, 114.95), (1, 0, 100.0),
             (0, 0, 100.0), (1, 0, 100.0), (1, 0, 89.56), (1, 0, 89.55), (1, 0, 100.0)]
    assert outputs(model, tmp_path, steps) == ["x", "x", "x", "1", "1", "x", "x", "x", "0", "0"]


@pytest.mark.needs("iverilog", "vvp")
@pytest.mark.parametrize("corner", LEVELS)
def test_powerup_outside_the_band(model, tmp_path, corner):
    trip, release = LEVELS[corner]
    steps = [(1, 0, -40.0), (0, 0, release), (1, 0, release), (0, 0, trip), (1, 0, trip), (0, 0, 200.0), (1, 0, 200.0),
             (0, 0, release + 0.01), (1, 0, release + 0.01), (0, 0, trip - 0.01), (1, 0, trip - 0.01)]
    assert outputs(model, tmp_path, steps, corner) == ["0", "x", "0", "x", "1", "x", "1", "x", "x", "x", "x"]


@pytest.mark.needs("iverilog", "vvp")
@pytest.mark.parametrize("corner", LEVELS)
def test_levels_just_inside_and_past(model, tmp_path, corner):
    trip, release = LEVELS[corner]
    steps = [(1, 0, 27.0), (1, 0, trip - 0.01), (1, 0, trip), (1, 0, release + 0.01), (1, 0, release),
             (1, 0, trip - 0.01), (1, 0, trip + 0.01), (1, 0, release - 0.01)]
    assert outputs(model, tmp_path, steps, corner) == ["0", "0", "1", "1", "0", "0", "1", "0"]


@pytest.mark.needs("iverilog", "vvp")
@pytest.mark.parametrize("powerup_c, state", [(-40.0, "0"), (89.55, "0"), (89.6, "x"), (114.9, "x"), (114.95, "1")])
def test_testbench_powerup_state(model, tmp_path, powerup_c, state):
    assert f"powerup_out = {state}\n" in sweep(model, tmp_path, powerup_c=powerup_c)


@pytest.mark.needs("iverilog", "vvp")
def test_unknown_corner_stops_the_simulation(model, tmp_path):
    done = simulate(model, TESTBENCH, tmp_path, {"CORNER": '"sf"'})
    assert done.returncode != 0
    assert "CORNER sf is not tt, ss or ff" in done.stdout + done.stderr


# ----------------------------------------------------------------------------
# Testbench output
# ----------------------------------------------------------------------------

SWEEP = "corner = tt\npowerup_out = 0\nout_cold = 0\nrose_c = 114.95\nout_hot = 1\nfell_c = 89.55\n"


def test_sweep_output_is_read():
    assert verilog.read_sweep(SWEEP) == {"out_cold": "0", "rose_c": 114.95, "out_hot": "1", "fell_c": 89.55}


@pytest.mark.parametrize("text", [
    SWEEP.replace("rose_c = 114.95\n", ""),
    SWEEP.replace("fell_c = 89.55\n", ""),
    SWEEP.replace("out_hot = 1\n", ""),
    SWEEP + "rose_c = 120.00\n",
    SWEEP.replace("rose_c = 114.95", "rose_c = 114.9.5"),
    SWEEP.replace("fell_c = 89.55", "fell_c = nan"),
    SWEEP + "other_c = 100.00 (1 to x)\n",
    "",
])
def test_bad_sweep_output_is_refused(text):
    with pytest.raises(verilog.VerilogError):
        verilog.read_sweep(text)


# ----------------------------------------------------------------------------
# Comparison with bench trip
# ----------------------------------------------------------------------------

EDGES = {"out_cold": "0", "rose_c": 114.95, "out_hot": "1", "fell_c": 89.55}
BENCH = {"trip_c": 114.95, "fall_c": 89.55}


def test_equal_edges_pass():
    assert verilog.compare(EDGES, BENCH) == []


@pytest.mark.parametrize("edge", ["rose_c", "fell_c"])
@pytest.mark.parametrize("sign", [1, -1])
def test_edge_at_the_tolerance_passes_and_past_it_fails(edge, sign):
    assert verilog.compare({**EDGES, edge: EDGES[edge] + sign * 0.1}, BENCH) == []
    problems = verilog.compare({**EDGES, edge: EDGES[edge] + sign * 0.11}, BENCH)
    assert len(problems) == 1 and edge in problems[0]


@pytest.mark.parametrize("figure", ["trip_c", "fall_c"])
@pytest.mark.parametrize("sign", [1, -1])
def test_bench_figure_moved_past_the_tolerance_fails(figure, sign):
    assert verilog.compare(EDGES, {**BENCH, figure: BENCH[figure] + sign * 0.1}) == []
    assert len(verilog.compare(EDGES, {**BENCH, figure: BENCH[figure] + sign * 0.11})) == 1


def test_step_sets_the_tolerance():
    assert verilog.compare({**EDGES, "rose_c": 115.15}, BENCH, step=0.2) == []
    assert verilog.compare({**EDGES, "rose_c": 115.15}, BENCH, step=0.1) != []


@pytest.mark.parametrize("key, value", [("out_cold", "1"), ("out_cold", "x"), ("out_hot", "0"), ("out_hot", "x")])
def test_wrong_sense_fails(key, value):
    assert len(verilog.compare({**EDGES, key: value}, BENCH)) == 1


def test_exchanged_edges_fail():
    swapped = {**EDGES, "rose_c": EDGES["fell_c"], "fell_c": EDGES["rose_c"]}
    assert len(verilog.compare(swapped, BENCH)) == 2


@pytest.mark.parametrize("bench_figures", [{"fall_c": 89.55}, {"trip_c": 114.95}, {"error": "did not run"}, {}])
def test_bench_without_figures_fails(bench_figures):
    assert verilog.compare(EDGES, bench_figures) != []


def test_edges_missing_fail():
    assert verilog.compare({"out_cold": "0", "out_hot": "1"}, BENCH) != []


# ----------------------------------------------------------------------------
# Planted bugs
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", PLANTED)
def test_patch_is_marked_deliberate(name):
    head = (FAULTS / f"verilog_{name}.patch").read_text().splitlines()
    assert head[0].startswith("Deliberate test bug: ")


@pytest.mark.parametrize("name", PLANTED)
def test_patch_applies_cleanly_to_a_copy(model, tmp_path, name):
    target, output = planted(model, tmp_path, name)
    assert "offset" not in output and "fuzz" not in output
    assert not list(tmp_path.rglob("*.rej")) and not list(tmp_path.rglob("*.orig"))
    assert target.read_text() != model.read_text()


@pytest.mark.needs("iverilog", "vvp")
@pytest.mark.parametrize("name", PLANTED)
def test_planted_bug_fails_against_the_fixture_levels(model, tmp_path, name):
    target, _ = planted(model, tmp_path / "copy", name)
    edges = verilog.read_sweep(sweep(target, tmp_path / "sim"))
    assert verilog.compare(edges, {"trip_c": LEVELS["tt"][0], "fall_c": LEVELS["tt"][1]}) != []


# ----------------------------------------------------------------------------
# Power-up readings
# ----------------------------------------------------------------------------

def test_measure_is_read():
    assert verilog.read_measure("x\nout_end_v           =  3.207434e+00\n", "out_end_v") == pytest.approx(3.207434)


@pytest.mark.parametrize("log", ["", "out_end_v = 1.0\nout_end_v = 1.0\n", "out_end_v = failed\n", "out_end_v = nan\n"])
def test_bad_measure_is_refused(log):
    with pytest.raises(verilog.VerilogError):
        verilog.read_measure(log, "out_end_v")


@pytest.mark.parametrize("volts, found", [(2.97, "1"), (2.969, None), (0.33, "0"), (0.331, None), (3.3, "1"), (0.0, "0")])
def test_level_limits(volts, found):
    assert verilog.level(volts, VDD) == found


def test_level_needs_a_supply():
    with pytest.raises(verilog.VerilogError):
        verilog.level(0.0, 0.0)


@pytest.mark.parametrize("volts, state, failing", [
    (3.2, "1", False), (0.1, "0", False), (3.2, "0", True), (0.1, "1", True), (1.6, "0", True), (1.6, "1", True),
    (0.1, "x", True), (3.2, "x", True),
])
def test_powerup_comparison(volts, state, failing):
    assert bool(verilog.compare_powerup(volts, VDD, state)) == failing


# ----------------------------------------------------------------------------
# Against the sign-off run
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def signed(tmp_path_factory):
    """Views generated from the sign-off run, and the extracted netlist."""
    out = tmp_path_factory.mktemp("signed")
    generate(RUN, out)
    netlist = (RUN / "netlists/relay.spice").resolve()
    assert netlist.is_file(), f"{netlist}: no extracted netlist"
    return out / "relay.v", netlist


@pytest.fixture(scope="module")
def bench_trip(signed, tmp_path_factory):
    folder = tmp_path_factory.mktemp("trip_kit")
    bench.kit_behaviour(folder / "spiceinit", hs=False)
    verify.run_trip(TT_POINT, signed[1], folder)
    found = verify.read_trip(folder / "trip" / verify.trip_name(TT_POINT), VDD)
    assert "error" not in found, found["error"]
    return found


@pytest.mark.after_signoff
def test_committed_views_match_the_run(signed):
    for name in ("relay.v", "relay_bb.v"):
        assert (ROOT / "verilog" / name).read_text() == (signed[0].parent / name).read_text(), name


@pytest.mark.after_signoff
@pytest.mark.needs("iverilog", "vvp", "ngspice", "kit")
def test_sweep_matches_bench_trip(signed, bench_trip, tmp_path):
    edges = verilog.read_sweep(sweep(signed[0], tmp_path))
    assert verilog.compare(edges, bench_trip, STEP) == []


@pytest.mark.after_signoff
@pytest.mark.needs("iverilog", "vvp", "ngspice", "kit")
@pytest.mark.parametrize("name", PLANTED)
def test_planted_bug_fails_against_bench_trip(signed, bench_trip, tmp_path, name):
    target, _ = planted(signed[0], tmp_path / "copy", name)
    edges = verilog.read_sweep(sweep(target, tmp_path / "sim"))
    assert verilog.compare(edges, bench_trip, STEP) != []


@pytest.mark.after_signoff
@pytest.mark.needs("iverilog", "vvp", "ngspice", "kit")
@pytest.mark.parametrize("temp", POWERUP)
def test_powerup_matches_the_transient(signed, tmp_path, temp):
    output = sweep(signed[0], tmp_path / "sim", powerup_c=temp)
    state = re.search(r"^powerup_out = (\S+)$", output, re.M).group(1)
    assert state == POWERUP[temp]
    volts = verilog.powerup(signed[1], temp, tmp_path / "powerup", deck=ROOT / verilog.POWERUP_DECK)
    assert verilog.compare_powerup(volts, VDD, state) == []
