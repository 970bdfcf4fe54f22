# ----------------------------------------------------------------------------
# test_resistor_mismatch.py : resistor spreads against their cards
# ----------------------------------------------------------------------------

import json
import math
from pathlib import Path

import numpy as np
import pytest

from errtrip import mismatch
from errtrip.mismatch import MismatchError

ROOT = Path(__file__).parents[1]
FIT = ROOT / mismatch.FIT_OUT
FIT_REPORT = ROOT / mismatch.FIT_REPORT

XHIGH = "sky130_fd_pr__res_xhigh_po_0p35"
DIFFUSION = "sky130_fd_pr__res_generic_nd__hv"

# the stage's reading of res_xhigh_po_0p35 at 35 um from 16 samples, before the refit, in %
SIXTEEN_SAMPLES = {"kit": 0.754, "combined": 1.126}


def committed():
    return json.loads(FIT.read_text())


# ----------------------------------------------------------------------------
# Card terms
# ----------------------------------------------------------------------------

@pytest.mark.needs("cards", "combined")
@pytest.mark.parametrize("library, coefficient", [("kit", 0.0347), ("combined", 0.0464)])
def test_card_term_of_xhigh_po_against_a_hand_calculation(library, coefficient):
    # coefficient over the root of W L: 0.0347 / sqrt(0.35 x 35) = 0.991 %
    expected = 100 * coefficient / math.sqrt(0.35 * 35.0)
    assert mismatch.card_sigma(XHIGH, None, 35.0, library) == pytest.approx(expected, rel=1e-9)
    assert mismatch.card_sigma(XHIGH, None, 35.0, library) == pytest.approx({"kit": 0.991, "combined": 1.326}[library],
                                                                           abs=1e-3)


@pytest.mark.needs("cards", "combined")
def test_card_term_falls_with_area():
    narrow = mismatch.card_sigma(XHIGH, None, 35.0, "kit")
    assert mismatch.card_sigma(XHIGH, None, 140.0, "kit") == pytest.approx(narrow / 2)
    assert mismatch.card_sigma(XHIGH, None, 35.0, "kit", mult=4) == pytest.approx(narrow / 2)
    assert mismatch.card_sigma("sky130_fd_pr__res_xhigh_po_1p41", None, 35.0, "kit") < narrow


@pytest.mark.needs("kit")
def test_diffusion_card_has_no_term():
    assert mismatch.card_sigma(DIFFUSION, 2.0, 100.0, "kit") == 0.0


@pytest.mark.parametrize("model, w, width", [(XHIGH, None, 0.35), ("sky130_fd_pr__res_xhigh_po_5p73", None, 5.73),
                                             (DIFFUSION, 2.0, 2.0)])
def test_card_width(model, w, width):
    assert mismatch.card_width(model, w) == width


def test_card_width_missing_fails():
    with pytest.raises(MismatchError, match="no width"):
        mismatch.card_width(DIFFUSION, None)


def fake_kit(tmp_path, card_text=None):
    """A kit folder with the ngspice library's entry file and, where given, the xhigh_po card."""
    library = tmp_path / "sky130A/libs.tech/ngspice"
    library.mkdir(parents=True)
    (library / "sky130.lib.spice").write_text("* nokit\n")
    if card_text is not None:
        card = tmp_path / "sky130A" / mismatch.CARD_TERMS["sky130_fd_pr__res_xhigh_po"]["kit"][0]
        card.parent.mkdir(parents=True)
        card.write_text(card_text)
    return tmp_path


def test_missing_card_fails(tmp_path):
    with pytest.raises(MismatchError, match="no card"):
        mismatch.card_sigma(XHIGH, None, 35.0, "kit", root=fake_kit(tmp_path))


@pytest.mark.parametrize("text", ["+ rsheet = 2000.0\n", "+ body_pelgrom = 0.0347\n+ body_pelgrom = 0.05\n",
                                  "+ body_pelgrom = garbled\n"])
def test_garbled_card_fails(tmp_path, text):
    with pytest.raises(MismatchError, match="body_pelgrom"):
        mismatch.card_sigma(XHIGH, None, 35.0, "kit", root=fake_kit(tmp_path, text))


def test_card_read_from_a_kit_folder(tmp_path):
    root = fake_kit(tmp_path, "+ body_pelgrom = 0.07\n")
    assert mismatch.card_sigma(XHIGH, None, 35.0, "kit", root=root) == pytest.approx(2.0, rel=1e-9)


def test_unknown_set_fails():
    with pytest.raises(MismatchError, match="nokit"):
        mismatch.card_coefficient("nokit", "sky130_fd_pr__res_xhigh_po")


# ----------------------------------------------------------------------------
# Tolerance from the sample count
# ----------------------------------------------------------------------------

def test_tolerance_follows_the_sample_count():
    assert mismatch.card_tolerance(240) == pytest.approx(3 / math.sqrt(478))
    assert mismatch.card_tolerance(16) == pytest.approx(3 / math.sqrt(30))
    assert mismatch.card_tolerance(960) < mismatch.card_tolerance(240)


def test_one_sample_has_no_tolerance():
    with pytest.raises(MismatchError):
        mismatch.card_tolerance(1)


@pytest.mark.parametrize("sign", [1, -1])
def test_just_inside_tolerance_passes(sign):
    tolerance = mismatch.card_tolerance(240)
    error, _, inside = mismatch.against_card(1.0 * (1 + sign * (tolerance - 1e-4)), 1.0, 240)
    assert inside and error == pytest.approx(sign * (tolerance - 1e-4))


@pytest.mark.parametrize("sign", [1, -1])
def test_just_past_tolerance_fails(sign):
    tolerance = mismatch.card_tolerance(240)
    _, _, inside = mismatch.against_card(1.0 * (1 + sign * (tolerance + 1e-4)), 1.0, 240)
    assert not inside


def test_spread_where_the_card_has_none_fails():
    assert not mismatch.against_card(0.01, 0.0, 240)[2]
    assert mismatch.against_card(0.0, 0.0, 240)[2]


@pytest.mark.parametrize("measured, card", [(math.nan, 1.0), (1.0, math.inf), (-0.1, 1.0), (1.0, -1.0)])
def test_spread_that_is_no_figure_fails(measured, card):
    with pytest.raises(MismatchError):
        mismatch.against_card(measured, card, 240)


def test_half_or_double_the_card_fails():
    assert not mismatch.against_card(0.5, 1.0, 240)[2]
    assert not mismatch.against_card(2.0, 1.0, 240)[2]


# ----------------------------------------------------------------------------
# Spreads read from the runs
# ----------------------------------------------------------------------------

@pytest.mark.needs("kit", "combined")
@pytest.mark.parametrize("library", mismatch.LIBRARIES)
def test_deck_holds_every_copy(library):
    deck = mismatch.resistor_deck(library, 1)
    count = len(mismatch.RESISTORS) * mismatch.RESISTOR_COPIES
    assert sum(line.startswith("XR") for line in deck.splitlines()) == count
    assert ".option seed=1" in deck


def printed_folders(tmp_path, values):
    """Run folders whose logs print values[seed][copy][model] in the deck's order."""
    folders = {}
    for seed, copies in zip(mismatch.RESISTOR_SEEDS, values):
        folder = tmp_path / f"resistors_kit_seed{seed}"
        folder.mkdir()
        flat = [value for copy in copies for value in copy]
        (folder / "run.log").write_text("".join(f"i(vm{number}) = {value:.9e}\n" for number, value in enumerate(flat)))
        folders[folder.name] = folder
    return folders


def test_spread_takes_every_copy_of_its_own_model(tmp_path):
    generator = np.random.default_rng(7)
    count = len(mismatch.RESISTORS)
    scales = 1e-6 * (1 + np.arange(count))
    spreads = 0.01 * (1 + np.arange(count))
    values = (scales * (1 + spreads * generator.standard_normal(
        (len(mismatch.RESISTOR_SEEDS), mismatch.RESISTOR_COPIES, count))))
    found = mismatch.resistor_spread(printed_folders(tmp_path, values), "kit")
    for number, (model, _, _) in enumerate(mismatch.RESISTORS):
        expected = values[:, :, number].ravel()
        assert found[model]["samples"] == expected.size
        assert found[model]["sigma_pct"] == pytest.approx(100 * expected.std(ddof=1) / expected.mean(), rel=1e-6)


def test_missing_seed_run_fails(tmp_path):
    values = np.ones((len(mismatch.RESISTOR_SEEDS), mismatch.RESISTOR_COPIES, len(mismatch.RESISTORS)))
    folders = printed_folders(tmp_path, values)
    folders.pop(next(iter(folders)))
    with pytest.raises(MismatchError, match="no run"):
        mismatch.resistor_spread(folders, "kit")


def test_run_short_of_copies_fails(tmp_path):
    values = np.ones((len(mismatch.RESISTOR_SEEDS), mismatch.RESISTOR_COPIES - 1, len(mismatch.RESISTORS)))
    with pytest.raises(MismatchError, match="expected"):
        mismatch.resistor_spread(printed_folders(tmp_path, values), "kit")


# ----------------------------------------------------------------------------
# Committed fit
# ----------------------------------------------------------------------------

def test_committed_spreads_agree_with_their_cards():
    rows = committed()["resistor_card"]
    assert {row["library"] for row in rows} == set(mismatch.LIBRARIES)
    assert len(rows) == len(mismatch.LIBRARIES) * len(mismatch.RESISTORS)
    for row in rows:
        assert row["inside"], f"{row['model']} ({row['library']}): {100 * row['error']:+.1f} %"
        assert row["samples"] == len(mismatch.RESISTOR_SEEDS) * mismatch.RESISTOR_COPIES


@pytest.mark.needs("cards", "combined")
def test_committed_card_terms_are_the_cards():
    for row in committed()["resistor_card"]:
        model = next(entry for entry in mismatch.RESISTORS if entry[0] == row["model"])
        assert row["card_pct"] == pytest.approx(mismatch.card_sigma(model[0], model[1], model[2], row["library"]))


@pytest.mark.parametrize("library", mismatch.LIBRARIES)
def test_sixteen_sample_reading_is_caught_at_the_committed_count(library):
    row = next(row for row in committed()["resistor_card"] if row["library"] == library and row["model"] == XHIGH)
    assert not mismatch.against_card(SIXTEEN_SAMPLES[library], row["card_pct"], row["samples"])[2]


def test_report_sets_each_spread_beside_its_card():
    text = FIT_REPORT.read_text()
    assert "card's own area term" in text
    assert "Every spread lies within the tolerance of its card's term under both sets." in text
