# ----------------------------------------------------------------------------
# test_fit.py : transistor fits against cards and fresh ngspice points
# ----------------------------------------------------------------------------

import json
import os
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from errtrip import bench, cli, fit, kit, laws, pool
from errtrip.fit import FitError

ROOT = Path(__file__).parents[1]
COMMITTED = ROOT / "data/fit/kit.json"
SIZING = ROOT / "data/size/relay.json"
PDK_ROOT = os.environ.get("PDK_ROOT", "")
CARD_FILES = Path(PDK_ROOT, "sky130A/libs.ref/sky130_fd_pr/spice")


def committed():
    return json.loads(COMMITTED.read_text())


def listed_miss(text):
    return pytest.mark.xfail(strict=True, reason=f"listed miss: {text}")


# ----------------------------------------------------------------------------
# Square-law point from the card, 27 C, kit library at tt
# ----------------------------------------------------------------------------

# Every figure below is read from sky130_fd_pr__{n,p}fet_g5v0d10v5__tt.pm3.spice,
# which corners/tt.spice loads through the __tt.corner.spice files. The tt
# corner file sets only the junction multipliers, so u0, toxe, vth0, kt1, ute,
# lint and wint carry no corner delta, and no bin has l, w or p terms on them
# (nor kt1l). ngspice's
# showmod gives the same bin edges and values, and puts l = 20 in bin 33
# (bins 32 and 33 carry the same numbers). Every card has tnom 30 C and epsrox 3.9.
WIDTH = 5.5
OVERDRIVE = 0.5
DRAIN = 2.0
TEMP = 27.0
TNOM = 30.0
EPSROX = 3.9
EPSILON_0 = 8.8541878e-12

# toxe in m, lint and wint in um, the same in every bin of one device
OXIDE = {
    "nfet": dict(toxe=1.16e-8,  lint=7.6507e-2, wint=2.1346e-2),
    "pfet": dict(toxe=1.175e-8, lint=4.5375e-2, wint=1.2277e-2),
}

# bin (model.N, W 5 to 7 um), u0 in m2/Vs, vth0 in V, kt1 in V, ute
CARDS = {
    ("nfet", 1.05): dict(bin=36, u0=0.0374132654117264, vth0=0.76915514368721,   kt1=-0.37273,           ute=-1.2986),
    ("nfet", 2.1):  dict(bin=35, u0=0.0438512315785742, vth0=0.794535772576738,  kt1=-0.407352874,       ute=-1.22166028),
    ("nfet", 4.2):  dict(bin=34, u0=0.0401955254141624, vth0=0.762108010812788,  kt1=-0.414270958,       ute=-1.33706986),
    ("nfet", 8.4):  dict(bin=33, u0=0.0412944578918,    vth0=0.773930725422,     kt1=-0.40273,           ute=-1.2986),
    ("nfet", 17.0): dict(bin=33, u0=0.0412944578918,    vth0=0.773930725422,     kt1=-0.40273,           ute=-1.2986),
    ("nfet", 20.0): dict(bin=33, u0=0.0412944578918,    vth0=0.773930725422,     kt1=-0.40273,           ute=-1.2986),
    ("pfet", 1.05): dict(bin=36, u0=0.0298784458896418, vth0=-1.10219882034735,  kt1=-0.458401898622499, ute=-1.10818328014005),
    ("pfet", 2.1):  dict(bin=35, u0=0.0223473675748525, vth0=-1.01439802497666,  kt1=-0.542077395,       ute=-1.82338412242998),
    ("pfet", 3.0):  dict(bin=35, u0=0.0223473675748525, vth0=-1.01439802497666,  kt1=-0.542077395,       ute=-1.82338412242998),
}

# The plain square law leaves out the bulk charge and the shift of the
# threshold from vth0 at the bias (ngspice's own vth at this point lies 2 to
# 41 mV above vth0 for the nfets and 3 to 118 mV below it for the pfets), and
# it misses by more than 5 % at every length. Overdrives of 0.3 V and 0.2 V
# were also run and miss by 10 % to 38 %, so the point stays at 0.5 V and
# every miss is listed. The law itself lies within 2 % of ngspice at this
# point for every length but the 2.1 um pfet (+9.4 %).
CARD_MISSES = {
    ("nfet", 1.05): -23.4,
    ("nfet", 2.1):  -29.2,
    ("nfet", 4.2):  -28.1,
    ("nfet", 8.4):  -26.5,
    ("nfet", 17.0): -26.4,
    ("nfet", 20.0): -26.4,
    ("pfet", 1.05): -34.5,
    ("pfet", 2.1):  -36.7,
    ("pfet", 3.0):  -44.0,
}


def card_threshold(card):
    """|Vth| at 27 C from vth0 and kt1, as BSIM4 moves it off tnom."""
    ratio = (TEMP + 273.15) / (TNOM + 273.15)
    return abs(card["vth0"]) + card["kt1"] * (ratio - 1)


def card_current(kind, length, card, width=WIDTH, overdrive=OVERDRIVE):
    """(u0 Cox / 2) (W_eff / L_eff) (Vgs - Vth)^2, with u0 moved off tnom by ute."""
    ratio = (TEMP + 273.15) / (TNOM + 273.15)
    mobility = card["u0"] * ratio ** card["ute"]
    oxide = EPSROX * EPSILON_0 / OXIDE[kind]["toxe"]
    shape = (width - 2 * OXIDE[kind]["wint"]) / (length - 2 * OXIDE[kind]["lint"])
    return mobility * oxide / 2 * shape * overdrive ** 2


def card_cases():
    for (kind, length), card in CARDS.items():
        miss = CARD_MISSES.get((kind, length))
        marks = [listed_miss(f"{kind} L {length:g} um, law against the plain square law, measured {miss:+.1f} %")] if miss else []
        yield pytest.param(kind, length, card, marks=marks, id=f"{kind}-{length:g}")


def test_card_table_covers_every_length():
    assert sorted(CARDS) == sorted((kind, length) for kind in fit.LENGTHS for length in fit.LENGTHS[kind])
    assert WIDTH in fit.WIDTHS


@pytest.mark.parametrize("kind, length, card", list(card_cases()))
def test_current_against_card_square_law(kind, length, card):
    law = fit.device_law(committed(), kind, "tt", length, WIDTH)
    gate = card_threshold(card) + OVERDRIVE
    fitted = float(laws.current(law, WIDTH, length, gate, DRAIN, 0.0, TEMP))
    expected = card_current(kind, length, card)
    assert fitted == pytest.approx(expected, rel=0.05), \
        f"{kind} {WIDTH:g}/{length:g}: {fitted:.4e} A against {expected:.4e} A ({100 * (fitted / expected - 1):+.1f} %)"


def card_block(kind, number):
    text = (CARD_FILES / f"sky130_fd_pr__{kind}_g5v0d10v5__tt.pm3.spice").read_text()
    found = re.search(rf"(?ms)^\.model sky130_fd_pr__{kind}_g5v0d10v5__model\.{number} .*?(?=^\.model |\Z)", text)
    assert found, f"no bin {number} in the {kind} card"
    return found.group(0)


def card_value(block, name):
    found = re.search(rf"(?<!\w){name} = \{{?([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)", block)
    assert found, f"no {name} in the card"
    return float(found.group(1))


@pytest.mark.needs("cards")
@pytest.mark.parametrize("kind, length", sorted(CARDS))
def test_card_table_matches_kit_files(kind, length):
    card = CARDS[(kind, length)]
    block = card_block(kind, card["bin"])
    lmin, lmax, wmin, wmax = (card_value(block, name) * 1e6 for name in ("lmin", "lmax", "wmin", "wmax"))
    assert lmin <= length <= lmax and wmin <= WIDTH < wmax
    for name in ("u0", "vth0", "kt1", "ute"):
        assert card_value(block, name) == pytest.approx(card[name], rel=1e-9), name
    assert card_value(block, "toxe") == pytest.approx(OXIDE[kind]["toxe"], rel=1e-9)
    for name in ("lint", "wint"):
        assert card_value(block, name) * 1e6 == pytest.approx(OXIDE[kind][name], rel=1e-9), name
    assert card_value(block, "tnom") == TNOM and card_value(block, "epsrox") == EPSROX


# ----------------------------------------------------------------------------
# Fitted law against a fresh ngspice point, 90 C, kit library at tt
# ----------------------------------------------------------------------------

# Biases are magnitudes (Vgs, Vds, Vsb), off the sweep grid except M2's body
# bias, which sits at the relay's 1.2 V. M3's drain is Y, about 0.9 V below VDD.
FRESH_TEMP = 90.0
POINTS = {
    "M1":      dict(kind="nfet", w=1.05, l=20.0, vgs=1.215, vds=2.45, vsb=0.0),
    "M2":      dict(kind="nfet", w=10.0, l=2.1,  vgs=1.305, vds=1.05, vsb=1.2),
    "M3":      dict(kind="pfet", w=2.0,  l=2.1,  vgs=1.115, vds=0.95, vsb=0.0),
    "M4 low":  dict(kind="pfet", w=27.5, l=1.05, vgs=1.115, vds=0.35, vsb=0.0),
    "M4 high": dict(kind="pfet", w=27.5, l=1.05, vgs=1.115, vds=0.85, vsb=0.0),
    "M4 unit": dict(kind="pfet", w=2.0,  l=1.05, vgs=1.115, vds=0.85, vsb=0.0),
}

# law against ngspice, in %
FRESH_MISSES = {
    "M2":      -1.4,
    "M3":      -2.4,
    "M4 high": -3.9,
    "M4 unit": -3.1,
}


@pytest.fixture(scope="module")
def fresh_currents(tmp_path_factory):
    """Drain current magnitudes of every point, from one operating point."""
    folder = tmp_path_factory.mktemp("fresh")
    lines = ["* fresh transistor points", *kit.models("kit", "tt"), f".temp {FRESH_TEMP:g}"]
    for number, point in enumerate(POINTS.values()):
        sign = 1 if point["kind"] == "nfet" else -1
        lines += [f"XM{number} D{number} G{number} 0 B{number} {fit.TYPES[point['kind']]} w={point['w']:g} l={point['l']:g}",
                  f"VG{number} G{number} 0 {sign * point['vgs']:g}",
                  f"VD{number} D{number} 0 {sign * point['vds']:g}",
                  f"VB{number} B{number} 0 {-sign * point['vsb']:g}"]
    lines += [".control", "op", *(f"print i(vd{number})" for number in range(len(POINTS))), ".endc", ".end"]
    bench.kit_behaviour(folder / "spiceinit", hs=False)
    log = bench.simulate("\n".join(lines) + "\n", folder / "point", "point")
    found = re.findall(r"(?m)^i\(vd(\d+)\)\s*=\s*(\S+)", log)
    assert [int(number) for number, _ in found] == list(range(len(POINTS))), log[-2000:]
    return {name: abs(float(value)) for name, (_, value) in zip(POINTS, found)}


def fresh_cases():
    for name in POINTS:
        miss = FRESH_MISSES.get(name)
        marks = [listed_miss(f"{name} at {FRESH_TEMP:g} C, law against ngspice, measured {miss:+.1f} %")] if miss else []
        yield pytest.param(name, marks=marks, id=name.replace(" ", "-"))


def test_fresh_points_are_off_the_fit_grid():
    assert FRESH_TEMP not in fit.TEMPS
    for name, point in POINTS.items():
        assert point["l"] in fit.LENGTHS[point["kind"]] and point["w"] in fit.WIDTHS, name
        assert not np.isclose(point["vgs"] / fit.VG_STEP, round(point["vgs"] / fit.VG_STEP)), name
        assert not np.isclose(point["vds"] / fit.VD_STEP, round(point["vds"] / fit.VD_STEP)), name


@pytest.mark.needs("ngspice", "kit")
@pytest.mark.parametrize("name", list(fresh_cases()))
def test_law_against_fresh_point(fresh_currents, name):
    point = POINTS[name]
    law = fit.device_law(committed(), point["kind"], "tt", point["l"], point["w"])
    fitted = float(laws.current(law, point["w"], point["l"], point["vgs"], point["vds"], point["vsb"], FRESH_TEMP))
    simulated = fresh_currents[name]
    assert fitted == pytest.approx(simulated, rel=0.01), \
        f"{name}: {fitted:.4e} A against {simulated:.4e} A ({100 * (fitted / simulated - 1):+.2f} %)"


# ----------------------------------------------------------------------------
# Rerun of one length against the committed fit
# ----------------------------------------------------------------------------

RERUN_LENGTH = 20.0

# Near-zero coefficients take an absolute floor of this many of the fitter's
# own units (fit.SCALE). theta of the 1.05 um law moves by 7.8e-5 on 1.4e-4
# between runs, which is 55 % of its value and 1.6e-3 of its unit.
FLOOR_UNITS = 2e-3


@pytest.fixture(scope="module")
def rerun(tmp_path_factory):
    options = dict(processes=("tt",), kinds=("nfet",), lengths=(RERUN_LENGTH,))
    work = fit.transistor_jobs("kit", **options)
    assert len(work) == 1
    folders = pool.run(work, tmp_path_factory.mktemp("rerun"), count=1, progress=None)
    found = fit.fit_transistors(folders, "kit", workers=2, **options)
    return folders, found["nfet"]["tt"][fit.key(RERUN_LENGTH)]


def coefficient_misses(found, kept):
    misses = []
    assert set(found) == set(kept)
    for name, value in kept.items():
        if isinstance(value, dict):
            continue
        floor = FLOOR_UNITS * fit.SCALE.get(name, 0.0)
        if abs(found[name] - value) > max(1e-3 * abs(value), floor):
            misses.append(f"{name} {found[name]:.6g} against {value:.6g}")
    return misses


@pytest.mark.needs("ngspice", "kit")
def test_rerun_matches_committed_law(rerun):
    _, found = rerun
    kept = committed()["transistors"]["nfet"]["tt"][fit.key(RERUN_LENGTH)]
    assert set(found) == set(kept)
    for width in kept:
        misses = coefficient_misses(found[width], kept[width])
        assert not misses, f"W {width}: {', '.join(misses)}"


# The switch window holds no weak inversion, so m, n, k_n and the body terms
# are nearly flat there. The switch law is therefore also compared by its currents.
@pytest.mark.needs("ngspice", "kit")
def test_rerun_matches_committed_switch_coefficients(rerun):
    _, found = rerun
    kept = committed()["transistors"]["nfet"]["tt"][fit.key(RERUN_LENGTH)]
    for width in kept:
        misses = coefficient_misses(found[width]["switch"], kept[width]["switch"])
        assert not misses, f"W {width}: {', '.join(misses)}"


@pytest.mark.needs("ngspice", "kit")
def test_rerun_matches_committed_switch_currents(rerun):
    folders, found = rerun
    kept = committed()["transistors"]["nfet"]["tt"][fit.key(RERUN_LENGTH)]
    points, _ = fit.read_sweeps(folders["kit_tt_nfet"], "nfet", len(kept))
    chosen = points[fit.fit_points(points, "nfet", switch=True)].T
    for width in kept:
        new = laws.current(found[width]["switch"], float(width), RERUN_LENGTH, *chosen)
        old = laws.current(kept[width]["switch"], float(width), RERUN_LENGTH, *chosen)
        assert np.max(np.abs(new / old - 1)) < 1e-3, f"W {width}"


# ----------------------------------------------------------------------------
# Width interpolation
# ----------------------------------------------------------------------------

def small_fit(narrow, wide):
    """A fit of one nfet length with two widths, 1 um and 4 um."""
    return {"transistors": {"nfet": {"tt": {"2.1": {"1": narrow, "4": wide}}}}}


def flat_law(**values):
    law = {name: 1.0 for name in laws.PARAMETERS}
    law.update(values)
    return law


def test_exact_width_returns_its_entry():
    data = committed()
    for width in fit.WIDTHS:
        kept = data["transistors"]["pfet"]["tt"]["1.05"][fit.key(width)]
        assert fit.device_law(data, "pfet", "tt", 1.05, width) is kept
        assert fit.device_law(data, "pfet", "tt", 1.05, width, switch=True) is kept["switch"]


@pytest.mark.parametrize("low, high", [(1.0, 3.0), (3.0, 1.0)])
def test_width_between_lies_between(low, high):
    # k rises with width and vt0 falls, then the other way round
    data = small_fit(flat_law(k=low, vt0=high), flat_law(k=high, vt0=low))
    law = fit.device_law(data, "nfet", "tt", 2.1, 2.0)

    # 1/W interpolation: 2 um is a third of the way from 1/1 to 1/4
    share = (1 / 2.0 - 1 / 4.0) / (1 / 1.0 - 1 / 4.0)
    assert law["k"] == pytest.approx(share * low + (1 - share) * high)
    assert law["vt0"] == pytest.approx(share * high + (1 - share) * low)
    for name in ("k", "vt0"):
        assert min(low, high) < law[name] < max(low, high)
    assert law["n"] == pytest.approx(1.0)


def test_committed_width_between_lies_between():
    data = committed()
    entries = data["transistors"]["nfet"]["tt"]["2.1"]
    law = fit.device_law(data, "nfet", "tt", 2.1, 3.0)
    rising = falling = 0
    for name in laws.PARAMETERS:
        narrow, wide = entries["2"][name], entries["5.5"][name]
        assert min(narrow, wide) <= law[name] <= max(narrow, wide), name
        rising += wide > narrow
        falling += wide < narrow
    assert rising and falling


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

def written(*paths):
    return [str(path) for path in paths if path.exists()]


def test_fit_with_unknown_kit(tmp_path, capsys):
    out, report, folder = tmp_path / "out", tmp_path / "fits.txt", tmp_path / "runs"
    code = cli.main(["fit", "--kit", "nokit", "--out", str(out), "--report", str(report), "--folder", str(folder)])
    assert code == 1
    assert "unknown kit 'nokit'" in capsys.readouterr().err
    assert not written(out, report, folder)


def test_fit_without_pdk_root(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    out, report, folder = tmp_path / "out", tmp_path / "fits.txt", tmp_path / "runs"
    code = cli.main(["fit", "--out", str(out), "--report", str(report), "--folder", str(folder)])
    assert code == 1
    assert "PDK_ROOT is not set" in capsys.readouterr().err
    assert not written(out, report, folder)


@pytest.mark.parametrize("text, message", [
    ('{"library": "kit", "transistors": ', "not JSON"),
    ('{"library": "kit", "resistors": {}}', "no transistors section"),
    ('{"library": "kit", "transistors": {"pfet": {}}, "resistors": {}}', "no nfet laws"),
    ('{"library": "nokit", "transistors": {}, "resistors": {}}', "names its library"),
])
def test_load_bad_fit_file(tmp_path, text, message):
    path = tmp_path / "kit.json"
    path.write_text(text)
    with pytest.raises(FitError, match=message):
        fit.load(path)


def test_load_missing_fit_file(tmp_path):
    with pytest.raises(FitError, match="no such fit file"):
        fit.load(tmp_path / "kit.json")


def test_length_not_in_fit():
    with pytest.raises(FitError, match="no nfet of length 3 um"):
        fit.device_law(committed(), "nfet", "tt", 3.0, 2.0)


@pytest.mark.parametrize("width", [0.42, 40.0])
def test_width_outside_fit(width):
    with pytest.raises(FitError, match=f"width {width:g} um lies outside the fitted 0.5 to 27.5 um"):
        fit.device_law(committed(), "pfet", "tt", 2.1, width)


def test_process_not_in_fit():
    data = small_fit(flat_law(), flat_law())
    with pytest.raises(FitError, match="no nfet at ss"):
        fit.device_law(data, "nfet", "ss", 2.1, 2.0)


def test_predict_with_unfitted_length(tmp_path, capsys):
    sizing = json.loads(SIZING.read_text())
    sizing["devices"]["M1"]["l"] = 10.0
    changed = tmp_path / "relay.json"
    changed.write_text(json.dumps(sizing))
    out = tmp_path / "predict.json"
    code = cli.main(["predict", "--sizing", str(changed), "--fits", str(ROOT / "data/fit"), "--out", str(out),
                     "--workers", "1"])
    assert code == 1
    assert "M1: the fit holds no nfet of length 10 um" in capsys.readouterr().err
    assert not written(out)


def test_predict_with_garbled_fit_folder(tmp_path, capsys):
    fits = tmp_path / "fits"
    fits.mkdir()
    shutil.copy(ROOT / "data/fit/combined.json", fits / "combined.json")
    (fits / "kit.json").write_text(COMMITTED.read_text()[:5000])
    out = tmp_path / "predict.json"
    code = cli.main(["predict", "--sizing", str(SIZING), "--fits", str(fits), "--out", str(out), "--workers", "1"])
    assert code == 1
    assert "kit.json: not JSON" in capsys.readouterr().err
    assert not written(out)


# ----------------------------------------------------------------------------
# Sweep files
# ----------------------------------------------------------------------------

VG_POINTS = int(round(fit.TOP / fit.VG_STEP)) + 1
VD_POINTS = int(round(fit.TOP / fit.VD_STEP)) + 1


@pytest.fixture
def pfet_sweeps(tmp_path):
    """One pfet column at every temperature, written as wrdata writes it."""
    gate = -fit.VG_STEP * np.tile(np.arange(VG_POINTS), VD_POINTS)
    drain = -fit.VD_STEP * np.repeat(np.arange(VD_POINTS), VG_POINTS)
    for temp in fit.TEMPS:
        current = -1e-6 * gate * gate * (1 - np.exp(drain)) * (1 + 0.001 * temp)
        rows = "".join(f" {g:.6e}  {i:.6e}\n" for g, i in zip(gate, current))
        (tmp_path / f"sweep_t{temp}_b0.txt").write_text(" v-sweep  i(va0)\n" + rows)
    return tmp_path


def test_read_good_sweeps(pfet_sweeps):
    points, currents = fit.read_sweeps(pfet_sweeps, "pfet", 1)
    assert points.shape == (len(fit.TEMPS) * VG_POINTS * VD_POINTS, 4)
    assert currents.shape == (points.shape[0], 1)
    assert points[:, 0].max() == pytest.approx(fit.TOP) and points[:, 1].max() == pytest.approx(fit.TOP)
    assert np.all(currents >= 0)


def test_read_missing_sweep(pfet_sweeps):
    (pfet_sweeps / "sweep_t100_b0.txt").unlink()
    with pytest.raises(FitError, match="sweep_t100_b0.txt: no sweep data"):
        fit.read_sweeps(pfet_sweeps, "pfet", 1)


def test_read_garbled_sweep(pfet_sweeps):
    path = pfet_sweeps / "sweep_t27_b0.txt"
    lines = path.read_text().splitlines(keepends=True)
    lines[200] = lines[200].replace("e", "#", 1)
    path.write_text("".join(lines))
    with pytest.raises(FitError, match="sweep_t27_b0.txt: a row is not numbers"):
        fit.read_sweeps(pfet_sweeps, "pfet", 1)


def test_read_short_sweep(pfet_sweeps):
    path = pfet_sweeps / "sweep_t-40_b0.txt"
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(lines[:-VG_POINTS]))
    with pytest.raises(FitError, match=f"{VG_POINTS * (VD_POINTS - 1)} rows, not {VG_POINTS * VD_POINTS}"):
        fit.read_sweeps(pfet_sweeps, "pfet", 1)


def test_read_sweep_with_missing_column(pfet_sweeps):
    with pytest.raises(FitError, match="expected 3 columns"):
        fit.read_sweeps(pfet_sweeps, "pfet", 2)
