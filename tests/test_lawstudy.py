# ----------------------------------------------------------------------------
# test_lawstudy.py : law refits on narrower windows
# ----------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from errtrip import fit, lawstudy

ROOT = Path(__file__).parents[1]
REPORT = ROOT / lawstudy.REPORT

# fresh-point misses of the committed law, as the fit's own tests list them
LISTED = {"M2": -1.4, "M3": -2.4, "M4 high": -3.9, "M4 unit": -3.1}


def test_fresh_current_read_once():
    assert lawstudy.read_fresh("i(vd) = -2.5e-06\n") == pytest.approx(2.5e-6)


@pytest.mark.parametrize("log, words", [
    ("", "0 times"),
    ("i(vd) = 1e-6\ni(vd) = 1e-6\n", "2 times"),
    ("i(vd) = 1.0e-0x6\n", "not a number"),
    ("i(vd) = 0\n", "no current"),
])
def test_garbled_fresh_log(log, words):
    with pytest.raises(lawstudy.StudyError, match=words):
        lawstudy.read_fresh(log)


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(fit.FitError, match="no sweep data"):
        lawstudy.study_one("M3", tmp_path, "i(vd) = 1e-6\n", fit.load(ROOT / "data/fit/kit.json"))


def test_fresh_points_match_the_fit_tests():
    from test_fit import POINTS

    for name, (kind, width, length, vgs, vds, vsb) in lawstudy.POINTS.items():
        point = POINTS[name]
        assert (kind, width, length, vgs, vds, vsb) == (point["kind"], point["w"], point["l"], point["vgs"],
                                                        point["vds"], point["vsb"]), name


@pytest.mark.parametrize("error, found", [(0.99, "within"), (-0.99, "within"), (1.01, "miss"), (-1.01, "miss")])
def test_verdict_just_inside_and_just_past_one_percent(error, found):
    assert lawstudy.verdict(error) == found


@pytest.mark.parametrize("error", [float("nan"), None, "2.0"])
def test_verdict_without_a_number_fails(error):
    with pytest.raises(lawstudy.StudyError, match="cannot be judged"):
        lawstudy.verdict(error)


def test_garbled_sweep_fails(tmp_path):
    sweep = tmp_path / "sweep_t-40_b0.txt"
    sweep.write_text("vg i\n0.0 1.0e-9\n0.03 garbled\n")
    with pytest.raises(fit.FitError, match="not numbers"):
        lawstudy.study_one("M3", tmp_path, "i(vd) = 1e-6\n", fit.load(ROOT / "data/fit/kit.json"))


def report_rows():
    rows, device = {}, None
    for line in REPORT.read_text().splitlines():
        found = re.match(r"^(M\S*(?: \w+)?)?\s+(committed, whole window|gate .*? V|and .*? C)\s+(\S+)\s+(\S+) to\s+(\S+)\s+(\S+)\s+(within|miss)$", line)
        if found:
            device = found[1] or device
            rows[(device, found[2])] = [float(value) for value in found.group(3, 4, 5, 6)]
    return rows


def test_committed_law_rows_repeat_the_listed_misses():
    rows = report_rows()
    assert len(rows) == 3 * len(lawstudy.POINTS)
    for name, miss in LISTED.items():
        assert rows[(name, "committed, whole window")][3] == pytest.approx(miss, abs=0.05), name


def test_narrowest_refit_still_misses_the_pfet_points():
    rows = report_rows()
    for name in ("M3", "M4 high", "M4 unit"):
        assert abs(rows[(name, "and 50 to 150 C")][3]) > lawstudy.TOLERANCE_PCT, name
