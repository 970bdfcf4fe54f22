# ----------------------------------------------------------------------------
# test_signoff_run.py : reading one sign-off run
# ----------------------------------------------------------------------------

import json
import subprocess
from pathlib import Path

import pytest

from errtrip import signoff_run
from errtrip.signoff_run import RunError

ROOT = Path(__file__).parents[1]
HEADER = "row,where,value,unit,netlist\n"
INPUTS = {"cells/relay.spice": "a" * 64, "lef/relay.lef": "b" * 64}


def run_folder(tmp_path, values="kit_trip_tt,tt,114.95,C,layout\n", report=None):
    folder = tmp_path / "run"
    (folder / "spec").mkdir(parents=True)
    report = {"figures": {"spec.kit_trip_tt": 114.95}, "checks": {}, "inputs": INPUTS} if report is None else report
    (folder / "report.json").write_text(json.dumps(report) if isinstance(report, dict) else report)
    (folder / "spec" / "values.csv").write_text(HEADER + values)
    return folder


def test_figures_and_values(tmp_path):
    run = signoff_run.load(run_folder(tmp_path, "kit_hysteresis,tt,25.4,C,layout\nkit_hysteresis,ss,16.8,C,layout\n"))
    assert run.figure("spec.kit_trip_tt") == 114.95
    assert run.values("kit_hysteresis") == [("tt", 25.4), ("ss", 16.8)]
    assert run.value("kit_hysteresis", "ss") == 16.8
    assert run.unit("kit_hysteresis") == "C"


def test_missing_figure_and_row(tmp_path):
    run = signoff_run.load(run_folder(tmp_path))
    with pytest.raises(RunError, match="no figure spec.kit_trip_ss"):
        run.figure("spec.kit_trip_ss")
    with pytest.raises(RunError, match="no values of kit_hysteresis"):
        run.values("kit_hysteresis")
    with pytest.raises(RunError, match="0 values of kit_trip_tt at ss"):
        run.value("kit_trip_tt", "ss")


def test_twice_measured_point_is_refused(tmp_path):
    run = signoff_run.load(run_folder(tmp_path, "kit_trip_tt,tt,114.95,C,layout\nkit_trip_tt,tt,115.05,C,layout\n"))
    with pytest.raises(RunError, match="2 values"):
        run.value("kit_trip_tt", "tt")


def test_missing_report(tmp_path):
    with pytest.raises(RunError, match="no sign-off report"):
        signoff_run.load(tmp_path)


@pytest.mark.parametrize("report", ["{not json", json.dumps({"figures": {}}), json.dumps([1, 2])])
def test_garbled_report(tmp_path, report):
    with pytest.raises(RunError):
        signoff_run.load(run_folder(tmp_path, report=report))


@pytest.mark.parametrize("values", ["kit_trip_tt,tt,hot,C,layout\n", "kit_trip_tt,tt,114.95\n"])
def test_garbled_values(tmp_path, values):
    with pytest.raises(RunError, match="line 2"):
        signoff_run.load(run_folder(tmp_path, values))


def test_values_without_header(tmp_path):
    folder = run_folder(tmp_path)
    (folder / "spec" / "values.csv").write_text("kit_trip_tt,tt,114.95,C,layout\n")
    with pytest.raises(RunError, match="not the sign-off values table"):
        signoff_run.load(folder)


@pytest.mark.needs("git")
def test_describe_names_command_commit_and_hashes(tmp_path):
    run = signoff_run.load(run_folder(tmp_path))
    commit = subprocess.run(["git", "log", "-1", "--format=%h", "--", signoff_run.SIZING], cwd=ROOT,
                            capture_output=True, text=True).stdout.strip()
    line = signoff_run.describe(run, ROOT)
    assert line.startswith("`signoff run signoff/relay.toml`")
    assert f"commit {commit} " in line and "a" * 16 in line and "b" * 16 in line


def test_describe_without_hashes_or_history(tmp_path):
    run = signoff_run.load(run_folder(tmp_path, report={"figures": {}, "checks": {}}))
    with pytest.raises(RunError, match="no hashes"):
        signoff_run.describe(run, ROOT)
    run = signoff_run.load(run_folder(tmp_path / "other"))
    with pytest.raises(RunError, match="no commit"):
        signoff_run.describe(run, tmp_path)
