# ----------------------------------------------------------------------------
# test_mismatch.py : mismatch laws, their runs and the off-grid check
# ----------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np
import pytest

from errtrip import cli, mismatch
from errtrip.mismatch import MismatchError

ROOT = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases" / "mismatch"
FIT = ROOT / mismatch.FIT_OUT
FIT_REPORT = ROOT / mismatch.FIT_REPORT
CHECK_REPORT = ROOT / mismatch.CHECK_REPORT

# (set, kind) of check points that miss, with their committed error
LISTED_MISSES = {}


def committed():
    return mismatch.load(FIT)


def listed_miss(text):
    return pytest.mark.xfail(strict=True, reason=f"listed miss: {text}")


# ----------------------------------------------------------------------------
# Tolerance and worst error
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("error", [0.0, 0.199, -0.199, 0.2, -0.2])
def test_inside_tolerance_passes(error):
    assert mismatch.within(error)


@pytest.mark.parametrize("error", [0.201, -0.201, 0.5, math.nan, math.inf, None])
def test_past_tolerance_fails(error):
    assert not mismatch.within(error)


def errors_with(first, second):
    values = np.zeros(len(mismatch.drives()))
    values[3], values[20] = first, second
    return {(2.0, 1.05): values}


@pytest.mark.parametrize("first, second", [(0.1, -0.3), (-0.3, 0.1), (0.3, 0.1), (0.1, 0.3)])
def test_worst_error_is_the_largest_magnitude(first, second):
    w, l, drive, error = mismatch.worst(errors_with(first, second))
    assert error == max(first, second, key=abs)
    assert drive == pytest.approx(mismatch.drives()[3 if abs(first) > abs(second) else 20])


@pytest.mark.parametrize("order", [1, -1])
def test_worst_error_across_devices(order):
    found = {(0.5, 20.0): np.full(len(mismatch.drives()), 0.2 * order),
             (40.0, 0.55): np.full(len(mismatch.drives()), -0.4 * order)}
    if order < 0:
        found = dict(reversed(found.items()))
    assert mismatch.worst(found)[:2] == (40.0, 0.55)


def test_no_errors_fail():
    with pytest.raises(MismatchError):
        mismatch.worst({})


# ----------------------------------------------------------------------------
# Runs that cannot be read
# ----------------------------------------------------------------------------

def test_good_sweep_reads():
    currents = mismatch.read_sweep(CASES / "sweep_good.txt", 2)
    assert currents.shape == (len(mismatch.drives()), 2)
    assert np.all(currents > 0)


@pytest.mark.parametrize("name, count", [("sweep_garbled.txt", 2), ("sweep_short.txt", 2), ("sweep_good.txt", 3),
                                         ("no_such_sweep.txt", 2)])
def test_bad_sweep_fails(name, count):
    with pytest.raises(MismatchError):
        mismatch.read_sweep(CASES / name, count)


def seed_folders(tmp_path, kind, seeds):
    folders = {}
    rows = (CASES / "sweep_good.txt").read_text().splitlines()
    count = len(mismatch.grid(kind))
    for seed in seeds:
        folder = tmp_path / f"kit_{kind}_seed{seed}"
        folder.mkdir()
        widened = [" ".join([row.split()[0]] + [row.split()[1]] * count) for row in rows]
        (folder / "sweep.txt").write_text("\n".join(widened) + "\n")
        folders[folder.name] = folder
    return folders


def test_every_seed_run_reads(tmp_path):
    folders = seed_folders(tmp_path, "nfet", (1, 2, 3))
    currents = mismatch.seed_currents(folders, "kit", "nfet", (1, 2, 3))
    assert currents.shape == (3, len(mismatch.drives()), len(mismatch.grid("nfet")))


def test_missing_seed_run_fails(tmp_path):
    folders = seed_folders(tmp_path, "nfet", (1, 3))
    with pytest.raises(MismatchError, match="no run kit_nfet_seed2"):
        mismatch.seed_currents(folders, "kit", "nfet", (1, 2, 3))


def test_seed_run_without_its_sweep_fails(tmp_path):
    folders = seed_folders(tmp_path, "nfet", (1, 2))
    (folders["kit_nfet_seed2"] / "sweep.txt").unlink()
    with pytest.raises(MismatchError, match="no sweep data"):
        mismatch.seed_currents(folders, "kit", "nfet", (1, 2))


def test_one_sample_has_no_spread():
    with pytest.raises(MismatchError):
        mismatch.relative_spread(np.ones((1, 3)))


@pytest.mark.parametrize("log", ["i(vm0) = 1.0e-06\n", "i(vm0) = 1.0e-06\ni(vm1) = 0.000000e+00\n",
                                 "i(vm0) = 1.0e-06\ni(vm1) = garbled\n"])
def test_bad_printed_currents_fail(log):
    with pytest.raises(MismatchError):
        mismatch.read_printed(log, 2)


def test_printed_currents_keep_their_order():
    log = "i(vm1) = -2.0e-06\ni(vm0) = 1.0e-06\n"
    assert list(mismatch.read_printed(log, 2)) == [1.0e-06, 2.0e-06]


# ----------------------------------------------------------------------------
# Gate drive and the law's inputs
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("kind, length, nearest", [("nfet", 0.55, 1.05), ("nfet", 6.0, 4.2), ("nfet", 18.5, 17.0),
                                                    ("pfet", 20.0, 3.0), ("pfet", 1.5, 1.05), ("pfet", 2.55, 2.1)])
def test_nearest_fitted_length(kind, length, nearest):
    assert mismatch.nearest_length(kind, length) == nearest


def test_grid_holds_every_fitted_length():
    from errtrip import fit

    for kind, lengths in fit.LENGTHS.items():
        assert set(lengths) <= set(mismatch.GRID[kind]["lengths"])


def test_check_points_lie_off_the_grid():
    for kind, w, l, _ in mismatch.CHECK_POINTS:
        assert w not in mismatch.GRID[kind]["widths"] and l not in mismatch.GRID[kind]["lengths"]
    assert any(drive < 0 for _, _, _, drive in mismatch.CHECK_POINTS)


def test_unknown_set_fails():
    with pytest.raises(MismatchError):
        mismatch.relative_sigma(committed(), "nfet", 2.0, 1.05, 1.2, "nokit")


# ----------------------------------------------------------------------------
# Committed fit
# ----------------------------------------------------------------------------

def test_fit_names_its_command():
    data = committed()
    assert data["command"].startswith("errtrip mismatch fit")
    assert FIT_REPORT.read_text().startswith(f"Generated by '{data['command']}'")


def report_rows():
    rows = []
    for line in FIT_REPORT.read_text().splitlines():
        words = line.split()
        if len(words) == 8 and words[0] in mismatch.TYPES:
            rows.append((words[0], *map(float, words[1:])))
    return rows


def test_report_tables_both_sets():
    assert len(report_rows()) == sum(len(sizes) for sizes in mismatch.REPORT_SIZES.values()) * len(mismatch.REPORT_DRIVES)


@pytest.mark.parametrize("row", report_rows(), ids=lambda row: f"{row[0]}-{row[1]:g}x{row[2]:g}-{row[3]:+g}")
def test_law_at_grid_point_matches_committed_table(row):
    kind, w, l, drive, kit_run, kit_law, combined_run, combined_law = row
    data = committed()
    vgs = mismatch.threshold(kind, w, l) + drive
    index = int(round((drive - mismatch.DRIVE_LOW) / mismatch.DRIVE_STEP))
    for library, measured, law in (("kit", kit_run, kit_law), ("combined", combined_run, combined_law)):
        assert mismatch.relative_sigma(data, kind, w, l, vgs, library) == pytest.approx(law, abs=6e-4)
        assert data["measured"][library][kind][mismatch.table_key(w, l)][index] == pytest.approx(measured, abs=6e-4)


def test_worst_fit_error_is_the_committed_worst():
    data = committed()
    for library in mismatch.LIBRARIES:
        for kind in mismatch.TYPES:
            law = data["transistors"][library][kind]
            table = {tuple(map(float, name.split("x"))): np.array(values) / 100
                     for name, values in data["measured"][library][kind].items()}
            found = mismatch.errors(law, library, kind, table, data["own_fit"][library])
            assert mismatch.worst(found)[3] == pytest.approx(law["worst_error"], abs=2e-3)


def test_resistor_finding_is_recorded():
    finding = committed()["resistor_finding"]
    for library in mismatch.LIBRARIES:
        assert "sky130_fd_pr__res_generic_nd__hv" in finding[library]["no_spread"]
    assert "limit of the prediction" in FIT_REPORT.read_text()


# ----------------------------------------------------------------------------
# Committed off-grid check
# ----------------------------------------------------------------------------

def check_cases():
    for row in mismatch.read_check(CHECK_REPORT):
        miss = LISTED_MISSES.get((row["library"], row["kind"]))
        marks = [listed_miss(f"{row['library']} {row['kind']}, law against 100 seeds, {miss:+.1f} %")] if miss else []
        yield pytest.param(row, marks=marks, id=f"{row['library']}-{row['kind']}")


@pytest.mark.parametrize("row", list(check_cases()))
def test_off_grid_point_within_tolerance(row):
    law = mismatch.relative_sigma(committed(), row["kind"], row["w_um"], row["l_um"], row["vgs_v"], row["library"])
    assert law == pytest.approx(row["law_pct"], abs=2e-3), "the check report is older than the mismatch fit"
    assert row["error"] == pytest.approx(row["law_pct"] / row["measured_pct"] - 1, abs=2e-3)
    assert mismatch.within(row["error"])


def test_check_report_missing_a_row_fails():
    with pytest.raises(MismatchError):
        mismatch.read_check(CASES / "check_missing_row.txt")


def test_missing_check_report_fails(tmp_path):
    with pytest.raises(MismatchError):
        mismatch.read_check(tmp_path / "mismatch_check.txt")


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def test_check_without_a_fit_fails(tmp_path):
    assert cli.main(["mismatch", "check", "--fits", str(tmp_path / "none.json"), "--folder", str(tmp_path)]) == 1


@pytest.mark.needs("ngspice")
def test_wrong_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    assert cli.main(["mismatch", "fit", "--folder", str(tmp_path / "runs"), "--fits", str(tmp_path / "out.json"),
                     "--report", str(tmp_path / "report.txt")]) == 1
    assert not (tmp_path / "out.json").exists()
