# ----------------------------------------------------------------------------
# test_sizing.py : sizing file and netlist writer
# ----------------------------------------------------------------------------

import copy
import json
import re
from pathlib import Path

import pytest

from errtrip import netlist, sizing
from errtrip.sizing import SizingError

ROOT = Path(__file__).parents[1]
COMMITTED = json.loads((ROOT / "data/size/relay.json").read_text())


def changed(name, **values):
    data = copy.deepcopy(COMMITTED)
    data["devices"][name].update(values)
    return data


def test_committed_netlist_is_the_sizing_written_out():
    sizes = sizing.load(ROOT / "data/size/relay.json")
    written = netlist.text(sizes, "data/size/relay.json")
    assert written == (ROOT / "cells/relay.spice").read_text()


def test_netlist_has_no_multiplier_and_only_kit_devices():
    text = (ROOT / "cells/relay.spice").read_text()
    devices = [line for line in text.splitlines() if line.startswith("X")]
    assert devices and not any(re.search(r"\bm\s*=", line) for line in devices)
    assert all(" sky130_fd_pr__" in line for line in devices)
    assert not re.search(r"(?im)^[RCLVIEGFH]\w*\s", text)


def test_series_segments_keep_total_length():
    sizes = sizing.check(COMMITTED)
    lines = [line for line in netlist.lines(sizes) if line.startswith("XR2")]
    total = sum(float(re.search(r"l=(\S+)", line)[1]) for line in lines)
    assert total == pytest.approx(COMMITTED["devices"]["R2"]["l"], rel=1e-6)
    assert lines[0].split()[1] == "D" and lines[-1].split()[2] == "X"


FIRST_SLICE = json.loads((ROOT / "tests/cases/first_slice/relay.json").read_text())


def test_stack_chains_drain_to_source():
    lines = [line for line in netlist.lines(sizing.check(FIRST_SLICE)) if line.startswith("XMS")]
    assert [line.split()[1] for line in lines] == ["X", "MS_1", "MS_2"]
    assert [line.split()[3] for line in lines] == ["MS_1", "MS_2", "VSS"]


def test_parallel_strings_are_repeated_series_chains():
    sizes = sizing.check(changed("R1", segments=2, parallel=3, l=70.0))
    lines = [line.split() for line in netlist.lines(sizes) if line.startswith("XR1")]
    assert len(lines) == 6 and len({line[0] for line in lines}) == 6
    # every string runs from S to VSS through its own middle node
    assert [line[1] for line in lines[::2]] == ["S"] * 3 and [line[2] for line in lines[1::2]] == ["VSS"] * 3
    assert len({line[2] for line in lines[::2]}) == 3
    assert all(line[1] == first[2] for first, line in zip(lines[::2], lines[1::2]))
    assert all("l=35" in line[-1] for line in lines) and not any("m=" in word for line in lines for word in line)


@pytest.mark.parametrize("value", [0, -1, 1.5, True, "2"])
def test_bad_parallel_count_is_refused(value):
    with pytest.raises(SizingError, match="parallel"):
        sizing.check(changed("R1", parallel=value))


def test_one_string_writes_no_parallel_key():
    data = changed("R1", segments=1, l=35.0)
    data["devices"]["R1"].pop("parallel", None)
    assert "parallel" not in sizing.check(data)["R1"]


def test_copies_are_repeated_instances():
    lines = [line for line in netlist.lines(sizing.check(changed("M4", copies=3))) if line.startswith("XM4")]
    assert len(lines) == 3 and len(set(line.split()[0] for line in lines)) == 3


# ----------------------------------------------------------------------------
# Limits and bad input
# ----------------------------------------------------------------------------

def test_length_at_bin_edge_is_accepted():
    sizing.check(changed("M1", l=sizing.L_RANGE[1]))


def test_length_just_past_bin_edge_is_refused():
    with pytest.raises(SizingError, match="outside the kit's bins"):
        sizing.check(changed("M1", l=sizing.L_RANGE[1] + 0.01))


def test_width_just_under_bin_edge_is_refused():
    with pytest.raises(SizingError, match="outside the kit's bins"):
        sizing.check(changed("M6", w=sizing.W_RANGE[0] - 0.01))


@pytest.mark.parametrize("name, values, words", [
    ("R1", {"model": "nokit_res_xhigh"}, "model must be one of"),
    ("R2", {"l": -5}, "positive number"),
    ("M4", {"copies": 0}, "whole number"),
    ("MS", {"copies": 2, "stack": 2}, "either copied"),
    ("M2", {"w": "wide"}, "positive number"),
])
def test_bad_values(name, values, words):
    with pytest.raises(SizingError, match=words):
        sizing.check(changed(name, **values))


def test_missing_device():
    data = copy.deepcopy(COMMITTED)
    del data["devices"]["M3"]
    with pytest.raises(SizingError, match="lacks M3"):
        sizing.check(data)


def test_garbled_file(tmp_path):
    path = tmp_path / "relay.json"
    path.write_text('{"devices": {"M1": ')
    with pytest.raises(SizingError, match="not JSON"):
        sizing.load(path)


def test_missing_file_writes_nothing(tmp_path):
    out = tmp_path / "relay.spice"
    with pytest.raises(SizingError, match="no such sizing"):
        netlist.write(tmp_path / "absent.json", out)
    assert not out.exists()


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def test_cli_writes_netlist(tmp_path):
    from errtrip import cli
    out = tmp_path / "relay.spice"
    assert cli.main(["netlist", "--sizing", str(ROOT / "data/size/relay.json"), "--out", str(out)]) == 0
    devices = lambda text: [line for line in text.splitlines() if not line.startswith("*")]
    assert devices(out.read_text()) == devices((ROOT / "cells/relay.spice").read_text())


def test_cli_refuses_bad_sizing(tmp_path, capsys):
    from errtrip import cli
    out = tmp_path / "relay.spice"
    assert cli.main(["netlist", "--sizing", str(tmp_path / "absent.json"), "--out", str(out)]) == 1
    assert "no such sizing" in capsys.readouterr().err and not out.exists()


# ----------------------------------------------------------------------------
# Start-up
# ----------------------------------------------------------------------------

def test_switched_start_up_gates_ms_on_the_sense_node():
    lines = {line.split()[0]: line.split() for line in netlist.lines(sizing.check(COMMITTED))}
    assert lines["XMS"][1:5] == ["X", "G", "VSS", "VSS"]
    assert lines["XMT"][1:5] == ["G", "S", "VSS", "VSS"]
    assert lines["XRS_1"][1] == "VDD" and lines[f"XRS_{COMMITTED['devices']['RS']['segments']}"][2] == "G"


def test_first_slice_stack_is_gated_by_the_supply():
    lines = [line.split() for line in netlist.lines(sizing.check(FIRST_SLICE)) if line.startswith("XMS")]
    assert lines and all(fields[2] == "VDD" for fields in lines)
    assert not any(line.startswith(("XMT", "XRS")) for line in netlist.lines(sizing.check(FIRST_SLICE)))


@pytest.mark.parametrize("missing", ["MT", "RS"])
def test_half_a_switched_start_up_is_refused(missing):
    data = copy.deepcopy(COMMITTED)
    del data["devices"][missing]
    with pytest.raises(SizingError, match="needs MT and RS together"):
        sizing.check(data)
