# ----------------------------------------------------------------------------
# test_resistors.py : resistor fits against cards and fresh ngspice points
# ----------------------------------------------------------------------------

import json
import re
import shutil
from pathlib import Path

import pytest

from errtrip import bench, kit, pool, resistors
from errtrip.resistors import FitError

ROOT = Path(__file__).parents[1]
CASES = ROOT / "tests/cases"
COMMITTED = ROOT / "data/fit/kit.json"
REFERENCE = CASES / "resistor_fit_kit.json"

XHIGH = "sky130_fd_pr__res_xhigh_po"
HIGH = "sky130_fd_pr__res_high_po"
ND_HV = "sky130_fd_pr__res_generic_nd__hv"
V = resistors.SEGMENT_VOLTS
SUPPLY = resistors.SUPPLY_VOLTS


def law(t, tc1, tc2, tnom):
    return 1 + tc1 * (t - tnom) + tc2 * (t - tnom) ** 2


# ----------------------------------------------------------------------------
# Card values at 27 C, kit library, typical file
# ----------------------------------------------------------------------------

# Every figure below is read from the kit's own cards. Instance tc1 and tc2
# without a model take the circuit TNOM of 27 C, so they give a factor of one.
# The cards' voltage terms at 0.3 V move each value by less than 0.2 %.
CARDS = {
    # sky130_fd_pr__res_xhigh_po__base at w = 0.35: rbody = l rsheet / w with
    # rsheet 2000, one rend of rcon = -46.62/w^2 + 331.73/w + 20.576
    (f"{XHIGH}_0p35", "0.35", 20.0):
        20.0 * 2000.0 / 0.35 + (-46.62 / 0.35 ** 2 + 331.73 / 0.35 + 20.576),

    # sky130_fd_pr__res_xhigh_po at w = 1: rbody0 = rsheet leff / weff with
    # rsheet 2000, leff = l - 0.0592, weff = w - 0.056; two heads of
    # rhead0 = 188.2 / (weff + 1.41), model reshead tc1 -4.3e-4 tc2 -1.3e-5 at 25 C
    (XHIGH, "1", 40.0):
        2000.0 * (40.0 - 0.0592) / 0.944 + 2 * 188.2 / (0.944 + 1.41) * law(27, -4.3e-4, -1.3e-5, 25),

    # sky130_fd_pr__res_high_po_0p35: rbody = l rsheet with rsheet 1112.41
    # (ohm/um at its own width), one rend of rcon 589.99
    (f"{HIGH}_0p35", "0.35", 20.0):
        20.0 * 1112.41 + 589.99,

    # sky130_fd_pr__res_high_po at w = 1: rbody_model rsh 317.3885 on
    # weff = w + rbody_dw (-0.001), leff = l + 0.247, tc1rpolybody 0.514e-3,
    # tc2rpolybody 0.122e-5 at 30 C; one rhead_model rsh 345.8312 on
    # w = weff + 0.1558, l = 1, tc1 -4.3e-4 tc2 12e-6 at 30 C
    (HIGH, "1", 20.0):
        317.3885 * 20.247 / 0.999 * law(27, 0.514e-3, 0.122e-5, 30)
        + 345.8312 / (0.999 + 0.1558) * law(27, -4.3e-4, 12e-6, 30),

    # sky130_fd_pr__res_generic_po: rsh = rp1 48.2, dw = -tol_poly/2 - poly_dw/2
    # = 0.028 um a side, tc1rsgpu 8.916e-4, tc2rsgpu 8.443e-7 at 30 C
    ("sky130_fd_pr__res_generic_po", "1", 50.0):
        48.2 * 50.0 / (1 - 2 * 0.028) * law(27, 8.916e-4, 8.443e-7, 30),

    # sky130_fd_pr__res_generic_nd: rdn 120, dw = -nfom_dw/2 = -0.0085 um a side,
    # tc1rsn 1.422e-3, tc2rsn 6.569e-7 at 30 C
    ("sky130_fd_pr__res_generic_nd", "1", 100.0):
        120.0 * 100.0 / (1 + 2 * 0.0085) * law(27, 1.422e-3, 6.569e-7, 30),

    # sky130_fd_pr__res_generic_pd: rdp 197, dw = -pfom_dw/2 = -0.002 um a side,
    # tc1rsp 1.259e-3, tc2rsp 2.204e-6 at 30 C
    ("sky130_fd_pr__res_generic_pd", "1", 100.0):
        197.0 * 100.0 / (1 + 2 * 0.002) * law(27, 1.259e-3, 2.204e-6, 30),

    # sky130_fd_pr__res_generic_nd__hv: rdn_hv 114, dw -0.0085 um a side,
    # tc1rsn_h 1.405e-3, tc2rsn_h 4.233e-7 at 30 C
    (ND_HV, "1", 100.0):
        114.0 * 100.0 / (1 + 2 * 0.0085) * law(27, 1.405e-3, 4.233e-7, 30),

    # sky130_fd_pr__res_generic_pd__hv: rdp_hv 191, dw -0.002 um a side,
    # tc1rsp_h 1.369e-3, tc2rsp_h 1.476e-6 at 30 C
    ("sky130_fd_pr__res_generic_pd__hv", "1", 100.0):
        191.0 * 100.0 / (1 + 2 * 0.002) * law(27, 1.369e-3, 1.476e-6, 30),

    # sky130_fd_pr__res_iso_pw: rspwres 3816 (l + dl) / w with dl 0.52,
    # (1 - av V) with av 0.0133, (1 + bv (Vb - Vmin)) with bv 0.0302 and the
    # deep n-well on the supply, local_vt 3.531e-3, ut 7.238e-6 at tref 30 C
    ("sky130_fd_pr__res_iso_pw", "2.65", 20.0):
        3816.0 * (20.0 + 0.52) / 2.65 * (1 - 0.0133 * V) * (1 + 0.0302 * SUPPLY) * law(27, 3.531e-3, 7.238e-6, 30),
}

# R1 and R2 of the first sizing, one segment each
SEGMENTS = ((f"{XHIGH}_2p85", "2.85", 71.25), (ND_HV, "1", 108.75))


@pytest.fixture(scope="module")
def kit_fit(tmp_path_factory):
    models = sorted({model for model, _, _ in CARDS} | {model for model, _, _ in SEGMENTS})
    widths = sorted({width for _, width, _ in CARDS} | {width for _, width, _ in SEGMENTS})
    work = resistors.jobs("kit", models=models, widths=widths, passives=["typ"])
    folders = pool.run(work, tmp_path_factory.mktemp("cards"), count=2, progress=None)
    return resistors.fit("kit", folders)


@pytest.mark.needs("ngspice", "kit")
@pytest.mark.parametrize("model, width, length", sorted(CARDS))
def test_value_at_27_against_card(kit_fit, model, width, length):
    fitted = resistors.resistance(kit_fit[model][width]["typ"], length, 27)
    expected = CARDS[(model, width, length)]
    assert fitted == pytest.approx(expected, rel=0.02), f"{model} {width} x {length}: {fitted:.1f} against {expected:.1f}"


# ----------------------------------------------------------------------------
# Fitted law against a fresh point
# ----------------------------------------------------------------------------

def fresh_point(model, width, length, temp, folder):
    """Ohms of one segment from its own operating point at temp."""
    header = "\n".join(kit.models("kit", resistors.PROCESS))
    shape = "" if width in resistors.FIXED_WIDTHS else f" w={width}"
    text = (f"* fresh point\n{header}\n.temp {temp}\n"
            f"va p 0 {V}\nx1 p m 0 {model}{shape} l={length}\nvm m 0 0\n"
            f".control\nop\nprint i(vm)\n.endc\n.end\n")
    bench.kit_behaviour(folder / "spiceinit", hs=False)
    log = bench.simulate(text, folder / "point", "point")
    found = re.findall(r"(?m)^i\(vm\)\s*=\s*(\S+)", log)
    assert len(found) == 1, log[-2000:]
    return V / float(found[0])


@pytest.mark.needs("ngspice", "kit")
@pytest.mark.parametrize("model, width, length", SEGMENTS)
def test_law_at_90_against_fresh_point(kit_fit, model, width, length, tmp_path):
    assert length not in resistors.lengths(width)
    fitted = resistors.resistance(kit_fit[model][width]["typ"], length, 90)
    simulated = fresh_point(model, width, length, 90, tmp_path)
    assert fitted == pytest.approx(simulated, rel=0.01)


# ----------------------------------------------------------------------------
# Rerun of one resistor against the committed fit
# ----------------------------------------------------------------------------

def committed_entry(model, width, passive):
    """The entry in data/fit/kit.json, or in the full-fit copy under tests/cases while that file is absent."""
    source = COMMITTED if COMMITTED.is_file() else REFERENCE
    data = json.loads(source.read_text())
    data = data.get("resistors", data)
    try:
        return source, data[model][width][passive]
    except KeyError:
        pytest.fail(f"{source} holds no fit for {model} {width} {passive}")


@pytest.mark.needs("ngspice", "kit")
def test_rerun_matches_committed_fit(tmp_path):
    model, width, passive = ND_HV, "1", "hh"
    work = resistors.jobs("kit", models=[model], widths=[width], passives=[passive])
    assert len(work) == 1
    rerun = resistors.fit("kit", pool.run(work, tmp_path, count=1, progress=None))[model][width][passive]
    source, kept = committed_entry(model, width, passive)
    assert set(rerun) == set(kept), source
    assert rerun["r_len"] == pytest.approx(kept["r_len"], rel=1e-5)
    for length in resistors.lengths(width):
        for temp in (-40, 25, 90, 200):
            assert resistors.resistance(rerun, length, temp) == pytest.approx(
                resistors.resistance(kept, length, temp), rel=1e-5), f"{source}: L {length} at {temp} C"


# ----------------------------------------------------------------------------
# Decks and reports
# ----------------------------------------------------------------------------

@pytest.mark.needs("ngspice", "kit")
def test_decks_repeat_exactly():
    assert resistors.jobs("combined", passives=["hl"]) == resistors.jobs("combined", passives=["hl"])


@pytest.mark.needs("ngspice", "kit")
def test_deck_filters_and_bodies():
    [(name, text)] = resistors.jobs("kit", models=["sky130_fd_pr__res_iso_pw", "sky130_fd_pr__res_generic_po"],
                                    widths=["1", "2.65"], passives=["lh"])
    assert name == "resistors_kit_lh"
    assert "res_low__cap_high.spice" in text
    assert re.search(r"(?m)^x\d+ p\d+ m\d+ supply sky130_fd_pr__res_iso_pw w=2.65 l=26.5$", text)
    assert re.search(r"(?m)^x\d+ p\d+ m\d+ sky130_fd_pr__res_generic_po w=1 l=10$", text)
    assert len(re.findall(r"(?m)^\* resistor ", text)) == 6


def test_report_lists_moves_against_typical():
    entry = {"r_len": 100.0, "r_head": 50.0, "k_r": 0.0, "k_rr": 0.0}
    fits = {"kit": {ND_HV: {"1": {"typ": entry, "hh": dict(entry, r_len=110.0), "ll": dict(entry, r_len=90.0)}}}}
    text = resistors.report(fits)
    row = next(line for line in text.splitlines() if line.startswith("res_generic_nd__hv"))
    # 100 um: 10 kOhm of body and 0.1 kOhm of heads, the body moving by 1 kOhm
    assert "10.1" in row.split()
    assert "+9.9" in row.split() and "-9.9" in row.split()


def test_resistance_of_separate_heads():
    entry = {"r_len": 10.0, "r_head": 100.0, "k_r": 1e-3, "k_rr": 1e-6, "k_head": 0.0, "k_headhead": 0.0}
    # 20 um at 125 C: 200 (1 + 0.1 + 0.01) + 200
    assert resistors.resistance(entry, 20, 125) == pytest.approx(422.0)


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

def copied_run(tmp_path, case):
    folder = tmp_path / "resistors_kit_typ"
    shutil.copytree(CASES / case, folder)
    return folder


@pytest.fixture
def good_run(tmp_path):
    return copied_run(tmp_path, "resistor_run")


def test_case_run_fits(good_run):
    entry = resistors.fit("kit", {"resistors_kit_typ": good_run})[ND_HV]["1"]["typ"]
    assert entry["r_len"] == pytest.approx(111.308, rel=1e-5)
    assert entry["misfit_pct"] < 0.01


def test_unknown_library():
    with pytest.raises(FitError, match="unknown library"):
        resistors.jobs("nokit")
    with pytest.raises(FitError, match="unknown library"):
        resistors.fit("nokit", {"run": Path("/nonexistent")})
    with pytest.raises(FitError, match="unknown library"):
        resistors.report({"nokit": {}})


def test_unknown_model_width_or_passive():
    with pytest.raises(FitError, match="unknown resistor model"):
        resistors.jobs("kit", models=["sky130_fd_pr__res_nokit"])
    with pytest.raises(FitError, match="no candidate has width"):
        resistors.jobs("kit", widths=["0.01"])
    with pytest.raises(FitError, match="unknown passive file"):
        resistors.jobs("kit", passives=["typical"])


def test_missing_kit(tmp_path):
    with pytest.raises(FitError, match="no ngspice library"):
        resistors.jobs("kit", root=tmp_path)


def test_run_with_no_data(tmp_path):
    with pytest.raises(FitError, match="no resistor run"):
        resistors.fit("kit", {"empty": tmp_path})
    with pytest.raises(FitError, match="no run folders"):
        resistors.fit("kit", {})


def test_run_under_the_other_library(good_run):
    with pytest.raises(FitError, match="under the kit library, not combined"):
        resistors.fit("combined", {"run": good_run})


@pytest.mark.parametrize("old, new, message", [
    ("i(vm2) = 7.403575e-05", "i(vm2) = 7.40#575e-05", "garbled current"),
    ("i(vm2) = 7.403575e-05", "i(vm2) = -7.403575e-05", "carries"),
    ("i(vm2) = 7.403575e-05", "", "no current for resistor 2"),
    ("temperature = -40", "temperature = minus40", "garbled temperature"),
    ("temperature = 200", "temperature = 180", "appears twice"),
])
def test_garbled_log(good_run, old, new, message):
    log = good_run / "run.log"
    text = log.read_text()
    assert old in text
    log.write_text(text.replace(old, new, 1))
    with pytest.raises(FitError, match=message):
        resistors.fit("kit", {"run": good_run})


def test_missing_twin_reading(good_run):
    deck = good_run / "run.sp"
    deck.write_text(deck.read_text().replace("vm2 m2 0 0\n", "vm2 m2 0 0\nvz2 z2 0 0\n"))
    with pytest.raises(FitError, match="no current for resistor 2"):
        resistors.fit("kit", {"run": good_run})


def test_truncated_log(good_run):
    log = good_run / "run.log"
    text = log.read_text()
    log.write_text(text[:text.index("temperature = 100")])
    with pytest.raises(FitError, match="temperatures"):
        resistors.fit("kit", {"run": good_run})


def test_one_length_only(good_run):
    deck = good_run / "run.sp"
    deck.write_text(re.sub(r"(?m)^\* resistor [23] .*\n", "", deck.read_text()))
    with pytest.raises(FitError, match="at least two lengths"):
        resistors.fit("kit", {"run": good_run})


def test_bad_entry_or_length():
    with pytest.raises(FitError, match="not a resistor fit entry"):
        resistors.resistance({"r_len": 1.0}, 10, 25)
    with pytest.raises(FitError, match="positive"):
        resistors.resistance({"r_len": 1.0, "r_head": 0.0, "k_r": 0.0, "k_rr": 0.0}, 0, 25)


# ----------------------------------------------------------------------------
# Junction leak of the n-diffusion
# ----------------------------------------------------------------------------

@pytest.fixture
def leak_run(tmp_path):
    return copied_run(tmp_path, "resistor_leak_run")


def twin_readings(folder):
    """{temperature: {instance: amps into the twin}} read straight from a case log."""
    found, temp = {}, None
    for line in (folder / "run.log").read_text().splitlines():
        if line.startswith("temperature = "):
            temp = float(line.split("=")[1])
            found[temp] = {}
        for number, value in re.findall(r"i\(vk(\d+)\) = (\S+)", line):
            found[temp][int(number)] = -float(value)
    return found


def test_leak_law_of_case_run(leak_run):
    entry = resistors.fit("kit", {"run": leak_run})[ND_HV]["1"]["typ"]
    readings = twin_readings(leak_run)
    assert 0.7 < entry["leak_ev"] < 0.9
    for number, length in ((1, 10.0), (2, 40.0), (3, 160.0)):
        for temp in (160.0, 180.0, 200.0):
            measured = readings[temp][number] - readings[-40.0][number]
            assert resistors.leak(entry, length, temp) == pytest.approx(measured, rel=0.02), f"{length} um at {temp:g} C"


def test_leak_grows_about_tenfold_in_35_degrees(leak_run):
    entry = resistors.fit("kit", {"run": leak_run})[ND_HV]["1"]["typ"]
    ratio = resistors.leak(entry, 100.0, 185.0) / resistors.leak(entry, 100.0, 150.0)
    assert 6 < ratio < 14


def test_leak_twin_without_reading(leak_run):
    log = leak_run / "run.log"
    log.write_text(re.sub(r"(?m)^i\(vk2\) = \S+\n", "", log.read_text(), count=1))
    with pytest.raises(FitError, match="no current for resistor 2"):
        resistors.fit("kit", {"run": leak_run})


def test_leak_of_the_wrong_sign(leak_run):
    log = leak_run / "run.log"
    log.write_text(re.sub(r"i\(vk(\d)\) = -", r"i(vk\1) = ", log.read_text()))
    with pytest.raises(FitError, match="not positive"):
        resistors.fit("kit", {"run": leak_run})


def test_no_leak_without_a_law():
    assert resistors.leak({"r_len": 1.0, "r_head": 0.0, "k_r": 0.0, "k_rr": 0.0}, 10, 150) == 0.0
    with pytest.raises(FitError, match="not a leak law"):
        resistors.leak({"leak_len": 1e-12, "leak_head": "x", "leak_ev": 0.8}, 10, 150)


@pytest.mark.needs("ngspice", "kit")
def test_relay_r2_leak_against_its_own_chain(tmp_path):
    from errtrip import fit, model, sizing

    sizes = sizing.load(ROOT / "data/size/relay.json")
    relay = model.Relay(sizes, fit.load(COMMITTED))
    r2 = sizes["R2"]
    count, piece = r2["segments"], r2["l"] / r2["segments"]
    lines = ["* relay R2 alone", *kit.models("kit", "tt"), "vd d 0 2.9", "vx x 0 2.05"]
    for number in range(1, count + 1):
        top = "d" if number == 1 else f"n{number - 1}"
        bottom = "x" if number == count else f"n{number}"
        lines.append(f"xr{number} {top} {bottom} 0 {r2['model']} w={r2['w']:g} l={piece:g}")
    lines += [".control", "foreach t 150 180", "option temp=$t", "op", 'echo "temperature = $t"',
              "print i(vd) i(vx)", "end", ".endc", ".end"]
    bench.kit_behaviour(tmp_path / "spiceinit", hs=False)
    log = bench.simulate("\n".join(lines) + "\n", tmp_path / "chain", "chain")
    into = [float(value) for value in re.findall(r"(?m)^i\(vd\) = (\S+)", log)]
    out = [float(value) for value in re.findall(r"(?m)^i\(vx\) = (\S+)", log)]
    assert len(into) == len(out) == 2, log[-2000:]
    for temp, drawn, left in zip((150.0, 180.0), into, out):
        assert relay.r2.leak(temp) == pytest.approx(-(drawn + left), rel=0.03), f"{temp:g} C"
