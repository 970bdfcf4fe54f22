# ----------------------------------------------------------------------------
# test_startup.py : start-up branch currents against the trip bench
# ----------------------------------------------------------------------------

import json
import re
from pathlib import Path

import pytest

from errtrip import bench, figures, fit, kit, model, netlist, sizing

ROOT = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases/startup"
SIZING = ROOT / "data/size/relay.json"

VDD = 3.3
STEP = 0.1

GATE_TOLERANCE     = 0.03
PULLUP_TOLERANCE   = 0.05
RESIDUAL_SHARE     = 0.01
PULLUP_CEILING     = 5e-6
ON_GATE_TOLERANCE  = 0.05
ON_CURRENT         = 1e-6

# probe sources inside the subcircuit, and the nodes they open
MS_PROBE = ("VPROBE_MS", "X", "MS_PROBE")
RS_PROBE = ("VPROBE_RS", "VDD", "RS_PROBE")

# vectors of the probe files, each beside its own temperature
COLUMNS = {
    "g":       "v(xdut.g)",
    "x":       "v(xdut.x)",
    "s":       "v(xdut.s)",
    "startup": f"i(v.xdut.{MS_PROBE[0].lower()})",
    "pullup":  f"i(v.xdut.{RS_PROBE[0].lower()})",
}


class ProbeError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Probed netlist, deck and reader
# ----------------------------------------------------------------------------

def probed(text):
    """The relay netlist with a 0 V source on MS's drain and one on RS's supply end."""
    out, inside, cells = [], False, 0
    drains, pullups = 0, 0
    for line in text.splitlines():
        words = line.split()
        keyword = words[0].upper() if words else ""
        if keyword == ".SUBCKT" and len(words) > 1 and words[1].lower() == "relay":
            inside, cells = True, cells + 1
        elif keyword == ".ENDS" and inside:
            out += [f"{name} {plus} {minus} 0" for name, plus, minus in (MS_PROBE, RS_PROBE)]
            inside = False
        elif inside and re.fullmatch(r"XMS(_\d+)?", keyword) and len(words) > 2 and words[1].upper() == MS_PROBE[1]:
            words[1] = MS_PROBE[2]
            line, drains = " ".join(words), drains + 1
        elif inside and re.fullmatch(r"XRS(_\d+)?", keyword) and len(words) > 3 and RS_PROBE[1] in map(str.upper, words[1:3]):
            words[1 if words[1].upper() == RS_PROBE[1] else 2] = RS_PROBE[2]
            line, pullups = " ".join(words), pullups + 1
        out.append(line)
    if cells != 1 or inside:
        raise ProbeError(f"the netlist holds {cells} closed subcircuits relay, not one")
    if drains == 0:
        raise ProbeError("no MS line has its drain on X")
    if pullups != 1:
        raise ProbeError(f"{pullups} RS lines end on VDD, not one")
    return "\n".join(out) + "\n"


def probe_deck(folder):
    """benches/trip.sp with the probe vectors written beside each sweep."""
    text = (ROOT / "benches/trip.sp").read_text()
    vectors = " ".join(COLUMNS.values())
    for edge in ("up", "down"):
        found = [line for line in text.splitlines() if line.startswith(f"wrdata trip_{edge}.txt")]
        assert len(found) == 1, f"benches/trip.sp has {len(found)} wrdata lines for the {edge} sweep"
        text = text.replace(found[0], f"{found[0]}\nwrdata probe_{edge}.txt {vectors}")
    path = Path(folder) / "trip_probed.sp"
    path.write_text(text)
    return path


def read_probe(path):
    """Rows of a probe file, each a dict of temp and the probe columns; FigureError on a bad line."""
    rows = figures.rows(path, len(COLUMNS))
    if len(rows) < 2:
        raise figures.FigureError(f"{path}: fewer than two points")
    return [{"temp": row[0], **{name: row[2 * k + 1] for k, name in enumerate(COLUMNS)}} for row in rows]


def row_at(rows, temp):
    row = min(rows, key=lambda item: abs(item["temp"] - temp))
    assert abs(row["temp"] - temp) < STEP / 2, f"the sweep has no point at {temp:g} C"
    return row


# ----------------------------------------------------------------------------
# Committed sizing, model and bench
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def committed():
    sizes = sizing.load(SIZING)
    assert sizing.switched(sizes), f"{SIZING.relative_to(ROOT)} has no sense device MT"
    data = json.loads(SIZING.read_text())
    assert isinstance(data.get("startup_budget_ua"), dict) and "tt" in data["startup_budget_ua"], \
        f"{SIZING.relative_to(ROOT)} records no start-up budget at tt"
    return sizes, data["startup_budget_ua"]["tt"] * 1e-6


@pytest.fixture(scope="module")
def relay(committed):
    return model.Relay(committed[0], fit.load(ROOT / "data/fit/kit.json"), "tt", "typ", "typ", VDD)


@pytest.fixture(scope="module")
def middle(relay):
    """A temperature in the middle of the model's bistable band at tt, on the sweep's grid."""
    found = model.corner_figures(relay)
    assert found["fold_c"] is not None and found["release_c"] is not None, f"the model has no band at tt: {found}"
    return round(0.5 * (found["fold_c"] + found["release_c"]) / STEP) * STEP


@pytest.fixture(scope="module")
def sweeps(committed, tmp_path_factory):
    """Bench trip at tt on the probed schematic; the probe rows of both sweeps and the trip figures."""
    folder = tmp_path_factory.mktemp("startup")
    cell = folder / "relay.spice"
    cell.write_text(netlist.text(committed[0], SIZING.relative_to(ROOT).as_posix()))
    copy = folder / "relay_probed.spice"
    copy.write_text(probed(cell.read_text()))

    header = "\n".join(kit.models("kit", "tt", "typ", "typ")) + f"\n.option seed=1\n.temp 27\n.param vdd={VDD}\n"
    bench.kit_behaviour(folder / "spiceinit", hs=False)
    log = bench.simulate(bench.compose(header, copy.resolve(), probe_deck(folder)), folder, "trip")
    bench.check_restarts(log)

    trip = figures.compute(figures.read(folder / "trip_up.txt"), figures.read(folder / "trip_down.txt"), VDD)
    return {"up": read_probe(folder / "probe_up.txt"), "down": read_probe(folder / "probe_down.txt"), "trip": trip}


@pytest.fixture(scope="module")
def states(relay, middle, sweeps):
    """Both states at the middle temperature, on the bench and in the model."""
    cool, tripped = relay.states(middle)
    assert cool is not None and tripped is not None, f"the model lacks a state at {middle:g} C"
    found = {}
    for name, point, edge in (("cool", cool, "up"), ("tripped", tripped, "down")):
        residual = relay.startup_current(point["x"], middle, point["sense"]) - relay.extra_x
        found[name] = {"bench": row_at(sweeps[edge], middle),
                       "model": {"g": float(point["sense"]), "pullup": float(point["ipu"]), "startup": float(residual),
                                 "s": float(point["s"]), "x": float(point["x"])}}
    return found


# ----------------------------------------------------------------------------
# Both states against the bench
# ----------------------------------------------------------------------------

@pytest.mark.needs("ngspice", "kit")
def test_bench_is_bistable_at_the_middle(sweeps, states, middle):
    trip = sweeps["trip"]
    assert "trip_c" in trip and "fall_c" in trip, f"bench trip has no band: {trip}"
    assert trip["fall_c"] < middle < trip["trip_c"]
    assert states["tripped"]["bench"]["s"] - states["cool"]["bench"]["s"] > figures.JUMP_S


@pytest.mark.needs("ngspice", "kit")
@pytest.mark.parametrize("state", ["cool", "tripped"])
def test_gate_against_bench(states, state):
    assert states[state]["model"]["g"] == pytest.approx(states[state]["bench"]["g"], abs=GATE_TOLERANCE)


@pytest.mark.needs("ngspice", "kit")
@pytest.mark.parametrize("state", ["cool", "tripped"])
def test_pullup_against_bench(states, state):
    assert states[state]["model"]["pullup"] == pytest.approx(states[state]["bench"]["pullup"], rel=PULLUP_TOLERANCE)


@pytest.mark.needs("ngspice", "kit")
@pytest.mark.parametrize("state", ["cool", "tripped"])
def test_bench_pullup_flows(states, state):
    assert 0 < states[state]["bench"]["pullup"] < PULLUP_CEILING


@pytest.mark.needs("ngspice", "kit")
@pytest.mark.parametrize("state", ["cool", "tripped"])
def test_residual_within_budget(committed, states, state):
    limit = RESIDUAL_SHARE * committed[1]
    assert abs(states[state]["bench"]["startup"]) < limit
    assert abs(states[state]["model"]["startup"]) < limit


# ----------------------------------------------------------------------------
# Start-up on with the core dead
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("temp", [model.SWEEP[0], 27.0, model.SWEEP[1]])
def test_startup_on_with_core_dead(relay, temp):
    gate = float(relay.sense_gate(0.0, temp))
    assert gate == pytest.approx(VDD, abs=ON_GATE_TOLERANCE)
    current = float(relay.startup_current(VDD / 2, temp, gate) - relay.extra_x)
    assert current >= ON_CURRENT


# ----------------------------------------------------------------------------
# Probes and reader
# ----------------------------------------------------------------------------

def test_probes_leave_the_rest_of_the_netlist(committed):
    text = netlist.text(committed[0], "data/size/relay.json")
    copy = probed(text).splitlines()
    sources = [line for line in copy if line.split()[0] in (MS_PROBE[0], RS_PROBE[0])]
    assert sources == [f"{name} {plus} {minus} 0" for name, plus, minus in (MS_PROBE, RS_PROBE)]
    assert copy.index(sources[-1]) + 1 == copy.index(".ends relay")
    restored = [" ".join(MS_PROBE[1] if word == MS_PROBE[2] else RS_PROBE[1] if word == RS_PROBE[2] else word
                         for word in line.split()) for line in copy if line not in sources]
    assert restored == [" ".join(line.split()) for line in text.splitlines()]


def test_probe_needs_ms_drain(committed):
    text = "".join(line for line in netlist.text(committed[0], "test").splitlines(True) if not line.startswith("XMS"))
    with pytest.raises(ProbeError, match="no MS line"):
        probed(text)


def test_probe_needs_rs(committed):
    text = "".join(line for line in netlist.text(committed[0], "test").splitlines(True) if not line.startswith("XRS"))
    with pytest.raises(ProbeError, match="0 RS lines"):
        probed(text)


def test_probe_needs_the_subcircuit():
    with pytest.raises(ProbeError, match="0 closed subcircuits"):
        probed("XMS X G VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=20\n")


def test_reader_takes_a_good_probe_file():
    rows = read_probe(CASES / "probe_good.txt")
    assert [row["temp"] for row in rows] == [105.8, 105.9]
    assert rows[1]["pullup"] == 7.39e-07 and rows[0]["startup"] == 2.1e-12


@pytest.mark.parametrize("name, message", [("probe_garbled.txt", "not a row of numbers"),
                                           ("probe_short_row.txt", "8 columns, not 10"),
                                           ("probe_missing.txt", "no sweep data")])
def test_reader_refuses_a_bad_probe_file(name, message):
    with pytest.raises(figures.FigureError, match=message):
        read_probe(CASES / name)
