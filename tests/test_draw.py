# ----------------------------------------------------------------------------
# test_draw.py : relay layout, matched groups and picture
# ----------------------------------------------------------------------------

import copy
import json
from pathlib import Path

import pytest

from errtrip import draw, fit, floorplan, matching, picture, size, sizing, tech
from errtrip.draw import DrawError
from errtrip.matching import MatchError, Transistor
from errtrip.tech import gds

ROOT = Path(__file__).parents[1]
SIZING = ROOT / "data/size/relay.json"
STEP = matching.STEP


@pytest.fixture(scope="module")
def sizes():
    return sizing.load(SIZING)


@pytest.fixture(scope="module")
def built(tmp_path_factory, sizes):
    out = tmp_path_factory.mktemp("layout") / "relay.gds"
    draw.write(SIZING, out)
    return out


def changed(sizes, **devices):
    found = copy.deepcopy(sizes)
    for name, values in devices.items():
        found[name] = {**found[name], **values}
    return found


def unit(x, drain="D", gate="X", source="VDD", kind="pfet", w=2.0, l=1.05, y=0.0):
    return Transistor(kind, w, l, x, y, source, gate, drain)


def ring(*units):
    xs = [item.x for item in units]
    ys = [item.y for item in units]
    return (min(xs) - 5, min(ys) - 5, max(xs) + 5, max(ys) + 5)


def row(*units):
    return [unit(-10.0, "VDD", "VDD"), *units, unit(10.0 + len(units), "VDD", "VDD")]


def nmos_row(*units):
    ends = [unit(units[0].x + offset, "VSS", "VSS", "VSS", "nfet") for offset in (-1.0, 1.0 * len(units))]
    return [ends[0], *units, ends[1]]


# ----------------------------------------------------------------------------
# Built layout
# ----------------------------------------------------------------------------

def test_built_layout_matches(built):
    assert matching.check(built) == []


def test_mirror_units_read_back_equal_the_sizing(built, sizes):
    m3, m4 = matching.mirror(*matching.extract(built))
    assert len(m3) == sizes["M3"]["copies"]
    assert len(m4) == sizes["M4"]["copies"]
    assert {(item.w, item.l) for item in m3} == {(sizes["M3"]["w"], sizes["M3"]["l"])}
    assert {(item.w, item.l) for item in m4} == {(sizes["M4"]["w"], sizes["M4"]["l"])}


def test_every_transistor_of_the_sizing_is_drawn_once_a_copy(built, sizes):
    transistors, rings = matching.extract(built)
    active = [item for group in matching.ringed(transistors, rings) for item in group
              if not item.on(matching.rail(group))]
    expected = sum(sizes[name]["copies"] for name in sizing.MOS
                   if sizing.MOS[name] in floorplan.KINDS and name in sizes)
    assert len(active) == expected


def test_ports_are_labelled_on_metal(built):
    import klayout.db as kdb
    layout = kdb.Layout()
    layout.read(str(built))
    top = layout.top_cells()[0]
    labels = {shape.text.string for shape in top.shapes(layout.layer(*tech.primitives.LAYERS["met3_label"])).each()
              if shape.is_text()}
    assert labels == {"VDD", "VSS", "OUT"}


def test_mirror_out_of_order_is_caught_from_the_built_layout(tmp_path, sizes, monkeypatch):
    # units in sizing order, not as a palindrome
    monkeypatch.setattr(floorplan, "palindrome", lambda devices: [item for units in devices.values() for item in units])
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps({"devices": sizes}))
    with pytest.raises(DrawError, match="centroids lie"):
        draw.write(path, tmp_path / "relay.gds")
    assert not (tmp_path / "relay.gds").exists()


def test_group_without_dummies_is_caught_from_the_built_layout(tmp_path, sizes, monkeypatch):
    monkeypatch.setattr(floorplan, "dummy", lambda item, rail, short=False: None)
    original = floorplan.Group

    def bare(name, kind, bulk, units, matched=False):
        return original(name, kind, bulk, [item for item in units if item is not None], matched)

    monkeypatch.setattr(floorplan, "Group", bare)
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps({"devices": sizes}))
    with pytest.raises(DrawError, match="lacks a dummy"):
        draw.write(path, tmp_path / "relay.gds")


def drawn_rows(built):
    transistors, rings = matching.extract(built)
    return [sorted(group, key=lambda item: item.x) for group in matching.ringed(transistors, rings)]


def test_dummies_match_their_neighbours(built):
    short = tech.primitives.MOS_MIN_L / 1000
    rows = drawn_rows(built)
    for row in rows:
        for end, neighbour in ((row[0], row[1]), (row[-1], row[-2])):
            assert end.on(matching.rail(row)) and end.w == neighbour.w
            assert end.l in (neighbour.l, short)

    # the mirror's dummies have the shape of its outer units
    m3, m4 = matching.mirror(*matching.extract(built))
    mirror = next(row for row in rows if m3[0] in row)
    assert (mirror[0].l, mirror[-1].l) == (mirror[1].l, mirror[-2].l)


def test_drawn_transistors_equal_the_netlist(built):
    drawn = sorted((item.kind, item.w, item.l) for row in drawn_rows(built) for item in row
                   if not item.on(matching.rail(row)))
    listed = []
    for line in (ROOT / "cells/relay.spice").read_text().splitlines():
        words = line.split()
        if words and words[0].startswith("XM"):
            values = dict(word.split("=") for word in words[6:])
            listed.append((words[5].split("__")[1].split("_")[0], float(values["w"]), float(values["l"])))
    assert drawn == sorted(listed)


def test_resistor_centroids_share_a_height(built):
    across, up = matching.resistor_offset(built)
    assert abs(up) <= STEP
    assert across > 0


def test_area_estimate_covers_the_drawn_block(built, sizes):
    import klayout.db as kdb
    layout = kdb.Layout()
    layout.read(str(built))
    box = layout.top_cells()[0].dbbox()
    assert size.area_estimate(sizes) >= box.width() * box.height()


def test_two_draws_give_the_same_shapes(sizes):
    first, second = (sorted(map(str, gds.shapes(draw.draw(sizes)[0].design))) for _ in range(2))
    assert first == second


def test_picture_of_the_built_layout(built, tmp_path):
    png = picture.draw(built, tmp_path / "relay.png")
    assert Path(png).read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


# ----------------------------------------------------------------------------
# Sizings the templates cannot draw
# ----------------------------------------------------------------------------

def test_mirror_of_two_widths_is_refused(sizes):
    with pytest.raises(DrawError, match="M3 and M4 must share one unit width"):
        floorplan.groups(changed(sizes, M4={"w": sizes["M3"]["w"] + 0.5}))


def test_two_odd_counts_are_refused(sizes):
    with pytest.raises(DrawError, match="M4 3"):
        floorplan.groups(changed(sizes, M3={"copies": 1}, M4={"copies": 3}))


def test_stack_is_refused(sizes):
    with pytest.raises(DrawError, match="M6: a stack"):
        floorplan.groups(changed(sizes, M6={"stack": 2}))


def test_resistor_without_template_is_refused(sizes):
    with pytest.raises(DrawError, match="R2: no template"):
        draw.strips(changed(sizes, R2={"model": "sky130_fd_pr__res_generic_po"}), "R2", True)


def test_unequal_core_nmos_are_drawn_apart_with_short_dummies(sizes):
    found = {group.name: group for group in floorplan.groups(changed(sizes, M1={"w": 3.5}, M2={"w": 20.0}))}
    core = found["core_n"]
    assert not core.matched
    assert [item.device for item in (core.units[0], core.units[-1])] == ["dummy", "dummy"]
    assert core.units[0].l == tech.primitives.MOS_MIN_L / 1000


@pytest.mark.parametrize("counts, order", [
    ((1, 4), "BBABB"),
    ((2, 8), "BBBBAABBBB"),
    ((8, 2), "AAAABBAAAA"),
    ((3, 4), "BBAAABB"),
    ((4, 3), "AABBBAA"),
])
def test_palindrome_order_is_fixed(counts, order):
    devices = {name: [floorplan.Unit(name, "pfet", 2.0, 1.0, "D", "X", "VDD") for _ in range(count)]
               for name, count in zip(("A", "B"), counts)}
    assert "".join(item.device for item in floorplan.palindrome(devices)) == order


def test_search_drops_core_nmos_without_a_centroid():
    data = fit.load(ROOT / "data/fit/kit.json")
    options = dict(r1_widths=("0p35",), r2_widths=(2.0,), m3_shapes=((2.0, 2.1),), m4_units=(10,), r1_values=(200e3,),
                   m3_units=(1,), m5_ratios=(0.1,))
    assert size.candidates(data, m1_shapes=((5.5, 20.0),), m2_widths=(5.5,), **options) == []
    assert len(size.candidates(data, m1_shapes=((3.5, 20.0),), m2_widths=(5.5,), **options)) == 1


@pytest.mark.parametrize("counts", [(1, 14), (14, 1), (2, 12), (3, 4)])
def test_palindrome_centres_every_device(counts):
    devices = {name: [floorplan.Unit(name, "pfet", 2.0, 1.0, "D", "X", "VDD") for _ in range(count)]
               for name, count in zip(("M3", "M4"), counts)}
    order = [item.device for item in floorplan.palindrome(devices)]
    assert order == order[::-1]
    for name, count in zip(("M3", "M4"), counts):
        places = [index for index, item in enumerate(order) if item == name]
        assert len(places) == count
        assert sum(places) / count == (len(order) - 1) / 2


def test_unknown_kit_is_refused():
    with pytest.raises(tech.TechError, match="nokit"):
        tech.check("nokit")
    with pytest.raises(tech.TechError, match="nokit"):
        draw.draw(sizing.load(SIZING), kit="nokit")


# ----------------------------------------------------------------------------
# Matching checks on given units
# ----------------------------------------------------------------------------

def mirror_row(offset):
    """M3 (drain Y, which drives a gate) at the centre of M4's units, moved by offset um."""
    m4 = [unit(float(x)) for x in (0, 1, 3, 4)]
    m3 = [unit(2.0 + offset, "Y")]
    units = row(*m4, *m3)
    leg = nmos_row(unit(50.0, "OUT", "Y", "VSS", "nfet"))
    return units + leg, [ring(*units), ring(*leg)]


def test_centroids_within_one_step_pass():
    assert matching.problems(*mirror_row(0.9 * STEP)) == []


def test_centroids_just_past_one_step_fail():
    # M3 moved by 1.05 steps moves the centroid gap by exactly that much
    found = matching.problems(*mirror_row(1.05 * STEP))
    assert len(found) == 1 and "centroids lie" in found[0]


@pytest.mark.parametrize("first, second", [(0.0, 3.0), (3.0, 0.0)])
def test_centroid_offset_either_order(first, second):
    one, two = [unit(first)], [unit(second)]
    assert matching.centroid_offset(one, two) == matching.centroid_offset(two, one) == 3.0


@pytest.mark.parametrize("missing, side", [(0, "left"), (-1, "right")])
def test_open_end_on_either_side(missing, side):
    units = row(unit(0.0), unit(1.0))
    units[missing] = unit(units[missing].x)
    assert matching.open_ends(units) == side
    assert matching.open_ends(list(reversed(units))) == side


def test_dummy_on_the_wrong_rail_is_an_open_end():
    units = row(unit(0.0))
    units[0] = unit(units[0].x, "VSS", "VSS", "VSS")
    assert matching.open_ends(units) == "left"


def test_open_ends_of_both_sides():
    assert matching.open_ends([unit(0.0), unit(1.0)]) == "left and right"


@pytest.mark.parametrize("order", [1, -1])
def test_mirror_told_by_the_drain_that_drives_a_gate(order):
    m4 = [unit(0.0), unit(2.0)]
    m3 = [unit(1.0, "Y")]
    units = row(*(m4 + m3)[::order])
    leg = nmos_row(unit(50.0, "OUT", "Y", "VSS", "nfet"))
    found3, found4 = matching.mirror(units + leg, [ring(*units), ring(*leg)])
    assert [item.drain for item in found3] == ["Y"]
    assert len(found4) == 2


def test_mirror_with_three_drains_is_an_error():
    units = row(unit(0.0), unit(1.0, "Y"), unit(2.0, "Z"))
    with pytest.raises(MatchError, match="3 drain nets"):
        matching.mirror(units, [ring(*units)])


def test_transistor_outside_every_ring_is_an_error():
    units = row(unit(0.0))
    with pytest.raises(MatchError, match="no guard ring"):
        matching.ringed(units + [unit(100.0)], [ring(*units)])


def test_layout_without_mirror_is_an_error():
    units = row(unit(0.0, "OUT", "G", "VSS", "nfet"))
    with pytest.raises(MatchError, match="no PMOS mirror"):
        matching.mirror(units, [ring(*units)])


# ----------------------------------------------------------------------------
# Missing and garbled inputs
# ----------------------------------------------------------------------------

def test_missing_layout(tmp_path):
    with pytest.raises(MatchError, match="no layout"):
        matching.check(tmp_path / "none.gds")
    with pytest.raises(picture.PictureError, match="no layout"):
        picture.draw(tmp_path / "none.gds", tmp_path / "none.png")


def test_garbled_layout(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a stream file\n" * 4)
    with pytest.raises(MatchError, match="not a layout"):
        matching.check(path)


def test_picture_of_unknown_kit(built, tmp_path):
    with pytest.raises(tech.TechError, match="nokit"):
        picture.draw(built, tmp_path / "relay.png", kit="nokit")


def test_layer_without_gds_number():
    with pytest.raises(gds.WriteError, match="no GDS layer"):
        gds.layer_number(["nolayer", "drawing"])


def test_layout_without_r2(tmp_path):
    import klayout.db as kdb
    layout = kdb.Layout()
    top = layout.create_cell("relay")
    top.shapes(layout.layer(*tech.primitives.LAYERS["tap"])).insert(kdb.Box(0, 0, 1000, 1000))
    path = tmp_path / "bare.gds"
    layout.write(str(path))
    with pytest.raises(MatchError, match="0 res_generic_nd__hv bodies"):
        matching.resistor_offset(path)


def test_missing_sizing(tmp_path):
    with pytest.raises(sizing.SizingError):
        draw.write(tmp_path / "none.json", tmp_path / "relay.gds")


@pytest.mark.parametrize("arrangement", [(2, 2), (3, 3)])
def test_parallel_strings_of_r1_are_drawn_as_the_netlist(tmp_path, sizes, arrangement):
    """R1 as strings in parallel: every piece drawn once, between its two dummies, beside R2."""
    series, parallel = arrangement
    piece = sizes["R1"]["l"] / sizes["R1"]["segments"]
    devices = changed(sizes, R1={"segments": series, "parallel": parallel, "l": round(series * piece, 2)})
    path = tmp_path / "relay.json"
    path.write_text(json.dumps({"devices": devices}))
    out = draw.write(path, tmp_path / "relay.gds")
    bodies = matching.resistor_bodies(out)
    assert len(bodies["R1"]) == series * parallel
    lengths = {round(box[3] - box[1], 2) for box in bodies["R1"]}
    assert len(lengths) == 1
    across, up = matching.resistor_offset(out)
    assert abs(up) <= STEP and across > 0
