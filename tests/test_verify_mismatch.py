# ----------------------------------------------------------------------------
# test_verify_mismatch.py : mismatch study, samples, judgement and rows
# ----------------------------------------------------------------------------

import hashlib
import json
import shutil
import statistics
import tomllib
from pathlib import Path

import pytest

from errtrip import cli, verify
from errtrip.verify import VerifyError
from test_datasheet import shifted

ROOT = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases" / "verify_mismatch"
LIMITS_FILE = ROOT / "signoff/relay.limits.toml"

SPEC = tomllib.loads(LIMITS_FILE.read_text())
ROWS = {row["name"]: row for row in SPEC["spec"]}
SAMPLES = ROWS[verify.SIGMA_ROW]["samples"]
BAND = (ROWS[verify.BAND_ROW]["min"], ROWS[verify.BAND_ROW]["max"])
HYSTERESIS = (ROWS[verify.HYSTERESIS_ROW]["min"], ROWS[verify.HYSTERESIS_ROW]["max"])
LIMITS = verify.read_mismatch_limits(LIMITS_FILE)

# trip and release of the template sweeps, in C
TRIP, RELEASE = 115.0, 89.0

# shifts of the rising and falling sweeps of each sample, in C (on the 2 C grid)
SIGNOFF_SHIFTS = {seed: (2 * (seed % 5 - 2), 2 * (seed % 5 - 2)) for seed in range(1, SAMPLES + 1)}
STUDY_SHIFTS = {seed: (2 * (seed % 7 - 3), 2 * (seed % 7 - 3) - 2 * (seed % 3 - 1)) for seed in verify.MISMATCH_SEEDS}


# ----------------------------------------------------------------------------
# Cut-down run
# ----------------------------------------------------------------------------



def write_sweeps(place, shifts):
    up, down = shifts
    (place / "trip_up.txt").write_text(shifted((CASES / "trip_up.txt").read_text(), up))
    (place / "trip_down.txt").write_text(shifted((CASES / "trip_down.txt").read_text(), down))


@pytest.fixture
def run(tmp_path):
    """The cut-down sign-off run, with its mismatch samples laid out from the template sweeps."""
    folder = tmp_path / "run"
    shutil.copytree(CASES / "run", folder)
    for seed, shifts in SIGNOFF_SHIFTS.items():
        place = folder / "spec" / "trip_kit" / f"tt_sample_{seed}"
        place.mkdir(parents=True)
        write_sweeps(place, shifts)
        (place / "header.spice").write_text((CASES / "header.spice").read_text().replace("{seed}", str(seed)))
    return folder


@pytest.fixture
def seeds(tmp_path):
    """A finished run folder of the study's own seeds."""
    folder = tmp_path / "seeds"
    for seed, shifts in STUDY_SHIFTS.items():
        place = folder / verify.seed_name(seed)
        place.mkdir(parents=True)
        write_sweeps(place, shifts)
        (place / "run.sp").write_text((CASES / "run.sp").read_text().replace("{seed}", str(seed)))
        shutil.copy(CASES / "run.log", place / "run.log")
    return folder


@pytest.fixture
def pending(tmp_path):
    path = tmp_path / "pending"
    shutil.copy(CASES / "pending", path)
    return path


def prediction(tmp_path, value, sizing="data/size/relay.json"):
    path = tmp_path / "relay.json"
    data = {"command": "errtrip predict", "sizing": sizing, "points": []}
    if value is not None:
        data[verify.PREDICTED_SIGMA] = value
    path.write_text(json.dumps(data) + "\n")
    return path


def expected_sigma():
    trips = [TRIP + up for up, _ in SIGNOFF_SHIFTS.values()] + [TRIP + up for up, _ in STUDY_SHIFTS.values()]
    return statistics.stdev(trips)


def study(run, seeds, pending, tmp_path, predicted=None, report=None, prediction_path=None):
    report = report or tmp_path / "mismatch.txt"
    if prediction_path is None:
        prediction_path = prediction(tmp_path, predicted)
    return verify.run_mismatch(run, None, seeds, 1, LIMITS_FILE, report, pending, prediction_path,
                               simulate_points=False, root=ROOT)


def entry(seed, trip, hysteresis, group="verify"):
    return {"set": group, "seed": seed, "trip_c": trip, "fall_c": trip - hysteresis, "hysteresis_c": hysteresis}


# ----------------------------------------------------------------------------
# Limits and seeds
# ----------------------------------------------------------------------------

def test_limits_follow_the_specification():
    assert LIMITS["band"] == BAND
    assert LIMITS["hysteresis"] == HYSTERESIS
    assert LIMITS["samples"] == SAMPLES
    tt = next(corner for corner in SPEC["corner"] if corner["name"] == "tt")
    assert LIMITS["vdd"] == tt["vdd"]


def test_study_seeds_follow_signoff_seeds():
    assert verify.MISMATCH_SEEDS == tuple(range(SAMPLES + 1, 2 * SAMPLES + 1))


@pytest.mark.parametrize("change", [
    lambda text: text.replace('name      = "kit_trip_sigma"', 'name      = "kit_trip_sigmas"'),
    lambda text: text.replace("samples   = 40\nstatistic", "samples   = 41\nstatistic"),
    lambda text: text.replace('name    = "kit_trip_tt"', 'name    = "kit_trip_typical"'),
    lambda text: text.replace('figure = "trip_kit.hysteresis_c"\nmin    = 3', 'figure = "trip_kit.hysteresis_c"\nmin    = "3"'),
], ids=["no sigma row", "seeds meet the study's", "no band row", "bound not a number"])
def test_garbled_mismatch_limits(tmp_path, change):
    text = LIMITS_FILE.read_text()
    changed = change(text)
    assert changed != text
    path = tmp_path / "relay.limits.toml"
    path.write_text(changed)
    with pytest.raises(VerifyError):
        verify.read_mismatch_limits(path)


def test_mismatch_header_sets_seed_and_switch(tmp_path, monkeypatch):
    library = tmp_path / "pdk" / "sky130A" / "libs.tech" / "ngspice"
    library.mkdir(parents=True)
    (library / "sky130.lib.spice").write_text("* stand-in\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    deck = tmp_path / "run.sp"
    deck.write_text(verify.mismatch_header(57, 3.3, 27))
    assert verify.deck_seed(deck) == 57
    assert "/libs.tech/ngspice/corners/tt.spice" in deck.read_text()


# ----------------------------------------------------------------------------
# Whole study on the cut-down run
# ----------------------------------------------------------------------------

def test_study_on_the_cut_down_run(run, seeds, pending, tmp_path):
    measured = expected_sigma()
    misses, samples, sigmas, _ = study(run, seeds, pending, tmp_path, predicted=measured * 1.1)
    assert misses == {}
    assert len(samples) == 2 * SAMPLES
    assert sigmas["all"] == pytest.approx(measured)
    assert sigmas["signoff"] == pytest.approx(json.loads((run / "report.json").read_text())["figures"]["spec.kit_trip_sigma"])
    text = (tmp_path / "mismatch.txt").read_text()
    assert text.startswith("Generated by 'errtrip verify --mismatch'")
    digest = hashlib.sha256((run / "netlists" / "relay.spice").read_bytes()).hexdigest()
    assert f"sha256 {digest}" in text and "`signoff run signoff/relay.toml`" in text
    assert "sign-off       1" in text and "verify        80" in text

    # a met study removes its own rows and leaves every other
    lines = pending.read_text().splitlines()
    assert not any(line.startswith(verify.MISMATCH_KEY) for line in lines)
    assert lines == [line for line in (CASES / "pending").read_text().splitlines() if not line.startswith(verify.MISMATCH_KEY)]


def test_release_is_the_falling_trip(run, seeds, pending, tmp_path):
    _, samples, _, _ = study(run, seeds, pending, tmp_path, predicted=expected_sigma())
    for found in samples:
        shifts = (SIGNOFF_SHIFTS if found["set"] == "sign-off" else STUDY_SHIFTS)[found["seed"]]
        assert found["trip_c"] == pytest.approx(TRIP + shifts[0])
        assert found["fall_c"] == pytest.approx(RELEASE + shifts[1])
        assert found["hysteresis_c"] == pytest.approx(found["trip_c"] - found["fall_c"])


def test_cli_reads_a_finished_run(run, seeds, pending, tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    report = tmp_path / "cli.txt"
    code = cli.main(["verify", "--mismatch", "--reuse", "--run", str(run), "--folder", str(seeds), "--limits",
                     str(LIMITS_FILE), "--report", str(report), "--pending", str(pending), "--prediction",
                     str(tmp_path / "absent.json")])
    assert code == 0
    assert f"{verify.MISMATCH_KEY}trip_sigma" in pending.read_text()
    assert "no prediction" in report.read_text()


# ----------------------------------------------------------------------------
# Predicted sigma
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("ratio, met", [(1.0, True), (1.25, True), (0.75, True), (1.251, False), (0.749, False)])
def test_sigma_tolerance(ratio, met):
    gap, found = verify.sigma_gap(3.0 * ratio, 3.0)
    assert gap == pytest.approx(ratio - 1)
    assert found is met


@pytest.mark.parametrize("ratio", [1.251, 0.749], ids=["too high", "too low"])
def test_prediction_past_tolerance_is_a_row(run, seeds, pending, tmp_path, ratio):
    measured = expected_sigma()
    misses, _, _, _ = study(run, seeds, pending, tmp_path, predicted=measured * ratio)
    assert set(misses) == {"trip_sigma"}
    text = misses["trip_sigma"]
    assert f"{measured * ratio:.3f} C" in text and f"{measured:.3f} C" in text
    rows = [line for line in pending.read_text().splitlines() if line.startswith(verify.MISMATCH_KEY)]
    assert len(rows) == 1 and rows[0].startswith(f"{verify.MISMATCH_KEY}trip_sigma ")
    assert "miss: predicted trip sigma" in rows[0]


@pytest.mark.parametrize("value", [None, "absent"], ids=["no key", "no file"])
def test_no_prediction_is_a_miss(run, seeds, pending, tmp_path, value):
    path = tmp_path / "absent.json" if value == "absent" else prediction(tmp_path, None)
    misses, _, _, _ = study(run, seeds, pending, tmp_path, prediction_path=path)
    assert misses["trip_sigma"].startswith("no prediction")
    assert "no prediction" in (tmp_path / "mismatch.txt").read_text()
    assert any(line.startswith(f"{verify.MISMATCH_KEY}trip_sigma") for line in pending.read_text().splitlines())


@pytest.mark.parametrize("value", [-1.0, 0.0, "3.1", float("nan"), True], ids=["negative", "zero", "text", "nan", "bool"])
def test_garbled_prediction(tmp_path, value):
    path = tmp_path / "relay.json"
    path.write_text(json.dumps({"sizing": "data/size/relay.json", verify.PREDICTED_SIGMA: value}))
    with pytest.raises(VerifyError):
        verify.read_predicted_sigma(path)


def test_prediction_of_another_sizing(tmp_path):
    with pytest.raises(VerifyError, match="not of"):
        verify.read_predicted_sigma(prediction(tmp_path, 3.0, sizing="tests/cases/other.json"))


def test_prediction_not_json(tmp_path):
    path = tmp_path / "relay.json"
    path.write_text("{ trip_sigma_c: 3")
    with pytest.raises(VerifyError):
        verify.read_predicted_sigma(path)


# ----------------------------------------------------------------------------
# Least and greatest hysteresis, band
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("reverse", [False, True])
def test_hysteresis_range_in_either_order(reverse):
    samples = [entry(41, 115.0, 20.0), entry(42, 115.0, 30.0)]
    if reverse:
        samples.reverse()
    least, greatest = verify.hysteresis_range(samples)
    assert (least["seed"], greatest["seed"]) == (41, 42)


@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("hysteresis, seed", [(HYSTERESIS[0] - 0.1, 43), (HYSTERESIS[1] + 0.1, 43)], ids=["low", "high"])
def test_hysteresis_outside_limits(hysteresis, seed, reverse):
    samples = [entry(41, 115.0, 25.0), entry(42, 116.0, 26.0), entry(seed, 114.0, hysteresis)]
    if reverse:
        samples.reverse()
    misses = verify.judge_mismatch(samples, LIMITS, 1.0)
    assert f"verify seed {seed}" in misses["hysteresis"]
    assert f"{hysteresis:.2f} C" in misses["hysteresis"]


@pytest.mark.parametrize("hysteresis", HYSTERESIS, ids=["least", "greatest"])
def test_hysteresis_at_limits(hysteresis):
    samples = [entry(41, 115.0, 25.0), entry(42, 116.0, hysteresis)]
    assert "hysteresis" not in verify.judge_mismatch(samples, LIMITS, 1.0)


@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("trip", [BAND[0] - 0.05, BAND[1] + 0.05], ids=["below", "above"])
def test_sample_outside_band(trip, reverse):
    samples = [entry(41, 115.0, 25.0), entry(7, trip, 25.0, "sign-off"), entry(42, 116.0, 25.0)]
    if reverse:
        samples.reverse()
    misses = verify.judge_mismatch(samples, LIMITS, 1.0)
    assert misses["band"].startswith("1 of 3 samples")
    assert f"sign-off seed 7 at {trip:.2f} C" in misses["band"]
    assert [found["seed"] for found in verify.outside_band(samples, LIMITS["band"])] == [7]


@pytest.mark.parametrize("trip", BAND, ids=["least", "greatest"])
def test_sample_at_band_edge(trip):
    samples = [entry(41, 115.0, 25.0), entry(42, trip, 25.0)]
    assert verify.outside_band(samples, LIMITS["band"]) == []


def test_misses_are_rows(run, seeds, pending, tmp_path):
    """A seed moved out of the band and past the hysteresis limit lands in both rows."""
    place = seeds / verify.seed_name(61)
    write_sweeps(place, (12, -10))
    misses, _, _, _ = study(run, seeds, pending, tmp_path, predicted=expected_sigma())
    assert {"hysteresis", "band"} <= set(misses)
    assert "verify seed 61 at 127.00 C" in misses["band"]
    assert "48.00 C (verify seed 61)" in misses["hysteresis"]
    keys = [line.split()[0] for line in pending.read_text().splitlines() if line.startswith(verify.MISMATCH_KEY)]
    assert {f"{verify.MISMATCH_KEY}band", f"{verify.MISMATCH_KEY}hysteresis"} <= set(keys)
    assert "relay:*:mismatch_law" in pending.read_text()


# ----------------------------------------------------------------------------
# Missing and garbled inputs
# ----------------------------------------------------------------------------

def test_missing_seed_run(run, seeds, pending, tmp_path):
    shutil.rmtree(seeds / verify.seed_name(57))
    with pytest.raises(VerifyError, match="no run of seed 57"):
        study(run, seeds, pending, tmp_path)


def test_seed_without_log(run, seeds, pending, tmp_path):
    (seeds / verify.seed_name(44) / "run.log").unlink()
    with pytest.raises(VerifyError, match="did not run"):
        study(run, seeds, pending, tmp_path)


# an ngspice error that the deck ran through, as seed 56 printed on the resized relay's extracted netlist
SEED_ERROR = ("Note: Starting dynamic gmin stepping\n\nError: -1.06758e+159, 2 out of range for ^\n"
              "    in line b.xdut.x76.xsky130_fd_pr__res_xhigh_po_0p35.brbody\n")


def test_seed_with_an_ngspice_error_is_a_miss_of_its_own(run, seeds, pending, tmp_path):
    log = seeds / verify.seed_name(56) / "run.log"
    log.write_text(log.read_text() + SEED_ERROR)
    misses, samples, sigmas, _ = study(run, seeds, pending, tmp_path, predicted=expected_sigma())
    assert sigmas["failed"] == [56] and len(samples) == 2 * SAMPLES - 1
    assert "seed 56" not in " ".join(verify.label(entry) for entry in samples)
    assert "out of range" in misses["seed_56"] and f"over {2 * SAMPLES - 1} samples" in misses["seed_56"]
    assert f"{verify.MISMATCH_KEY}seed_56" in pending.read_text()
    assert "seed 56: ngspice: Error: -1.06758e+159" in (tmp_path / "mismatch.txt").read_text()


def test_cli_exits_with_one_on_a_failed_seed(run, seeds, pending, tmp_path, monkeypatch):
    log = seeds / verify.seed_name(44) / "run.log"
    log.write_text(log.read_text() + SEED_ERROR)
    monkeypatch.chdir(ROOT)
    code = cli.main(["verify", "--mismatch", "--reuse", "--run", str(run), "--folder", str(seeds), "--limits",
                     str(LIMITS_FILE), "--report", str(tmp_path / "cli.txt"), "--pending", str(pending), "--prediction",
                     str(tmp_path / "absent.json")])
    assert code == 1 and f"{verify.MISMATCH_KEY}seed_44" in pending.read_text()


def test_seed_run_of_another_seed(run, seeds, pending, tmp_path):
    deck = seeds / verify.seed_name(50) / "run.sp"
    deck.write_text(deck.read_text().replace("seed=50", "seed=5"))
    with pytest.raises(VerifyError, match="not the deck of seed 50"):
        study(run, seeds, pending, tmp_path)


def test_seed_that_restarts_too_often(run, seeds, pending, tmp_path):
    log = seeds / verify.seed_name(45) / "run.log"
    log.write_text("Note: Starting dynamic gmin stepping\n" * 9)
    with pytest.raises(VerifyError, match="afresh"):
        study(run, seeds, pending, tmp_path)


def garble(path):
    lines = path.read_text().splitlines()
    lines[10] = lines[10][:40] + " garbled"
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("where", ["seed_63/trip_up.txt", "seed_70/trip_down.txt"])
def test_garbled_study_sweep(run, seeds, pending, tmp_path, where):
    garble(seeds / where)
    with pytest.raises(VerifyError):
        study(run, seeds, pending, tmp_path)


@pytest.mark.parametrize("where", ["tt_sample_3/trip_up.txt", "tt_sample_38/trip_down.txt"])
def test_garbled_signoff_sweep(run, seeds, pending, tmp_path, where):
    garble(run / "spec" / "trip_kit" / where)
    with pytest.raises(VerifyError):
        study(run, seeds, pending, tmp_path)


def test_sample_without_release(run, seeds, pending, tmp_path):
    place = seeds / verify.seed_name(66)
    hot = (CASES / "trip_down.txt").read_text().replace(" 1.00000000e+00 ", " 1.50000000e+00 ")
    (place / "trip_down.txt").write_text(hot)
    with pytest.raises(VerifyError, match="no release"):
        study(run, seeds, pending, tmp_path)


def test_run_without_samples(run, seeds, pending, tmp_path):
    shutil.rmtree(run / "spec" / "trip_kit")
    with pytest.raises(VerifyError, match="tt_sample_1"):
        study(run, seeds, pending, tmp_path)


def test_run_missing_one_sample(run, seeds, pending, tmp_path):
    shutil.rmtree(run / "spec" / "trip_kit" / "tt_sample_17")
    with pytest.raises(VerifyError, match="tt_sample_17"):
        study(run, seeds, pending, tmp_path)


def test_report_without_sigma_figure(run, seeds, pending, tmp_path):
    path = run / "report.json"
    data = json.loads(path.read_text())
    del data["figures"][verify.SIGMA_FIGURE]
    path.write_text(json.dumps(data))
    with pytest.raises(VerifyError, match=verify.SIGMA_FIGURE):
        study(run, seeds, pending, tmp_path)


@pytest.mark.parametrize("step", [1e-3, -1e-3], ids=["above", "below"])
def test_report_sigma_not_its_samples(run, seeds, pending, tmp_path, step):
    path = run / "report.json"
    data = json.loads(path.read_text())
    data["figures"][verify.SIGMA_FIGURE] += step
    path.write_text(json.dumps(data))
    with pytest.raises(VerifyError, match="samples give"):
        study(run, seeds, pending, tmp_path)


def test_signoff_sample_of_another_seed(run, seeds, pending, tmp_path):
    header = run / "spec" / "trip_kit" / "tt_sample_9" / "header.spice"
    header.write_text(header.read_text().replace("seed=9", "seed=49"))
    with pytest.raises(VerifyError, match="seed 49, not 9"):
        study(run, seeds, pending, tmp_path)


def test_signoff_sample_without_mismatch(run, seeds, pending, tmp_path):
    header = run / "spec" / "trip_kit" / "tt_sample_2" / "header.spice"
    header.write_text(header.read_text().replace("MC_MM_SWITCH=1", "MC_MM_SWITCH=0"))
    with pytest.raises(VerifyError, match="not switched on"):
        study(run, seeds, pending, tmp_path)


def test_netlist_not_the_runs(run, seeds, pending, tmp_path):
    other = tmp_path / "relay.spice"
    other.write_text((run / "netlists" / "relay.spice").read_text().replace("1meg", "2meg"))
    with pytest.raises(VerifyError, match="not the extracted netlist"):
        verify.run_mismatch(run, other, seeds, 1, LIMITS_FILE, tmp_path / "mismatch.txt", pending,
                            prediction(tmp_path, 3.0), simulate_points=False, root=ROOT)


def test_missing_pending_list(run, seeds, tmp_path):
    with pytest.raises(VerifyError, match="no pending list"):
        study(run, seeds, tmp_path / "absent", tmp_path)
    assert not (tmp_path / "mismatch.txt").exists()


@pytest.mark.parametrize("log, line", [
    (SEED_ERROR, "Error: -1.06758e+159, 2 out of range for ^"),
    ("Note: fine\nError: no such vector v(xdut.s)", "Error: no such vector v(xdut.s)"),
    ("doAnalyses: DC:  Timestep too small;  temp = 200\n", "doAnalyses: DC:  Timestep too small;  temp = 200")])
def test_error_line_is_the_line_of_the_match(log, line):
    from errtrip import bench
    assert bench.error_line(log, bench.ERROR.search(log)) == line
