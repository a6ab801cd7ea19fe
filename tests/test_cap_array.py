import math
import re

import klayout.db as db
import pytest

from layout import cell_drc_items, centroid, region, widen_pcells
from schematic import subcircuit, um
from rapid_reset import cap_array, cells, kit
from rapid_reset.devices import Capacitor

SIDE = 12.855

LAYOUTS = []

CONDUCTORS = ("MIM.drawing", "Vmim.drawing", "TopMetal1.drawing", "TopVia2.drawing", "TopMetal2.drawing",
              "TopVia1.drawing", "Metal5.drawing", "Via4.drawing", "Metal4.drawing")
LINKS = [("MIM.drawing", "Vmim.drawing"), ("Vmim.drawing", "TopMetal1.drawing"), ("TopMetal1.drawing", "TopVia2.drawing"),
         ("TopVia2.drawing", "TopMetal2.drawing"), ("TopMetal1.drawing", "TopVia1.drawing"), ("TopVia1.drawing", "Metal5.drawing"),
         ("Metal5.drawing", "Via4.drawing"), ("Via4.drawing", "Metal4.drawing")]
LABELS = {"TopMetal1.drawing": "TopMetal1.text", "TopMetal2.drawing": "TopMetal2.text", "Metal5.drawing": "Metal5.text"}


def draw(side=SIDE, groups=(("A", 4), ("B", 4)), **options):
    # the cell dies with its layout, so keep the layout for the session
    LAYOUTS.append(kit.new_layout())
    return cap_array.cap_array(LAYOUTS[-1], side, [tuple(group) for group in groups], **options)


def units(cell):
    """Every MIM plate with the nets its top and bottom plates are wired to, traced through the drawn shapes."""
    layout = cell.layout()
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    layers = {name: extractor.make_polygon_layer(kit.layer(layout, name), name) for name in CONDUCTORS}
    for name in CONDUCTORS:
        extractor.connect(layers[name])
    for lower, upper in LINKS:
        extractor.connect(layers[lower], layers[upper])
    for metal, text in LABELS.items():
        labels = extractor.make_text_layer(kit.layer(layout, text), text)
        extractor.connect(layers[metal], labels)
    extractor.extract_netlist()

    found = []
    for polygon in region(cell, "MIM.drawing").each():
        box = polygon.bbox()
        inside = db.Point(box.left + 1, box.bottom + 1)
        top = extractor.probe_net(layers["MIM.drawing"], inside)
        bottom = extractor.probe_net(layers["Metal5.drawing"], inside)
        assert top is not None and bottom is not None, f"MIM at {box} has no plate on a net"
        found.append((box, top.expanded_name(), bottom.expanded_name()))
    return found


def schematic_devices(name):
    _, instances = subcircuit(name)
    return [Capacitor(words[0][1:], words[3], um(params["w"]), um(params["l"]), words[1], words[2]) for words, params in instances]


def comparable(devices):
    return sorted((d.model, d.w, d.l, d.top, d.bottom) for d in devices if not d.shorted)


# device list

def test_devices_match_schematic():
    LAYOUTS.append(kit.new_layout())
    _, devices = cells.generate(LAYOUTS[-1], "cap_array")
    assert comparable(devices) == comparable(schematic_devices("cap_array"))
    assert len(devices) == 24


def test_test_cell_sizes():
    sizes = cells.CELLS["cap_array"][1]
    assert sizes["side"] == SIDE
    assert sizes["groups"] == [("A", 4), ("B", 4)] and sizes.get("bottom", "BOT") == "BOT"


@pytest.mark.parametrize("groups, options", [
    ([("A", 4), ("B", 4)], {}),
    ([("A", 2), ("B", 6)], {}),
    ([("A", 1), ("B", 2), ("C", 2)], dict(bottom=None)),
    ([("A", 4), ("B", 4)], dict(dummy_ring=False)),
    ([("A", 4), ("B", 4), ("C", 1)], dict(bottom="OUT", dummy_net="VSS")),
])
def test_device_list_is_what_was_drawn(groups, options):
    cell, devices = draw(10.0, groups, **options)
    drawn = sorted((box.width() / 1000, box.height() / 1000, top, bottom) for box, top, bottom in units(cell))
    listed = sorted((d.w, d.l, d.top, d.bottom) for d in devices)
    assert drawn == listed
    assert all(d.model == "cap_cmim" for d in devices)


def test_bottom_none_gives_each_group_its_own_bottom_net():
    _, devices = draw(SIDE, [("A", 2), ("B", 2)], bottom=None)
    assert {(d.top, d.bottom) for d in devices if not d.shorted} == {("A", "A_BOT"), ("B", "B_BOT")}
    assert {d.top for d in devices if d.shorted} == {"VSS"}


# placement

def group_centroids(cell):
    areas = {}
    for box, top, bottom in units(cell):
        if top == bottom:
            continue
        areas.setdefault(top, db.Region())
        areas[top].insert(box)
    return {net: centroid(area) for net, area in areas.items()}


@pytest.mark.parametrize("groups, options", [
    ([("A", 4), ("B", 4)], {}),
    ([("A", 2), ("B", 6)], {}),
    ([("B", 6), ("A", 2)], {}),
    ([("A", 1), ("B", 2), ("C", 2)], dict(bottom=None)),
    ([("B", 2), ("A", 1), ("C", 2)], {}),
    ([("A", 8), ("B", 8)], {}),
    ([("A", 4), ("B", 4), ("C", 1)], {}),
])
def test_group_centroids_coincide(groups, options):
    cell, _ = draw(10.0, groups, **options)
    found = group_centroids(cell)
    assert sorted(found) == sorted(net for net, _ in groups)
    unit_area = kit.dbu(10.0) ** 2
    for net, count in groups:
        assert found[net][1] == count * unit_area
    xs = [x for (x, _), _ in found.values()]
    ys = [y for (_, y), _ in found.values()]
    assert max(xs) - min(xs) <= kit.GRID and max(ys) - min(ys) <= kit.GRID


def test_odd_group_takes_the_centre_cell():
    for groups in ([("A", 3), ("B", 6)], [("B", 6), ("A", 3)]):
        rows, columns, grid = cap_array.placement(groups)
        assert (rows, columns) == (3, 3)
        assert grid[(1, 1)] == "A"


def test_placement_is_point_symmetric_checkerboard():
    rows, columns, grid = cap_array.placement([("A", 4), ("B", 4)])
    assert (rows, columns) == (2, 4)
    assert [[grid[(row, column)] for column in range(columns)] for row in range(rows)] == [list("ABAB"), list("BABA")]
    for groups in ([("A", 2), ("B", 6)], [("A", 8), ("B", 8)], [("A", 1), ("B", 2), ("C", 2)]):
        rows, columns, grid = cap_array.placement(groups)
        assert all(grid[(row, column)] == grid[(rows - 1 - row, columns - 1 - column)] for row, column in grid)
        assert len(grid) == rows * columns == sum(count for _, count in groups)


# equal wiring

def signatures(cell):
    """For each group unit, the wiring drawn over its Metal5 plate, moved to the unit's origin."""
    enclosure = kit.dbu(kit.rule("Mim_c"))
    regions = {name: region(cell, name) for name in ("TopMetal1.drawing", "TopMetal2.drawing", "Metal5.drawing",
                                                   "Metal4.drawing", "TopVia2.drawing", "Via4.drawing", "TopVia1.drawing")}
    found = {}
    for box, top, bottom in units(cell):
        if top == bottom:
            continue
        window = db.Region(box.enlarged(enclosure, enclosure))
        move = db.Trans(-box.left, -box.bottom)
        plate = regions["TopMetal1.drawing"].interacting(db.Region(box))
        shapes = [
            plate.transformed(move),
            (regions["TopMetal2.drawing"] & window).transformed(move),
            regions["Metal5.drawing"].interacting(db.Region(box)).transformed(move),
            (regions["Metal4.drawing"] & window).transformed(move),
        ]
        key = tuple(tuple(sorted(str(polygon) for polygon in region.each())) for region in shapes)
        cuts = tuple((regions[name] & window).count() for name in ("TopVia2.drawing", "Via4.drawing", "TopVia1.drawing"))
        found[(top, box.left, box.bottom)] = key + (cuts,)
    return found


@pytest.mark.parametrize("groups, options", [
    ([("A", 4), ("B", 4)], {}),
    ([("A", 2), ("B", 6)], {}),
    ([("A", 1), ("B", 2), ("C", 2)], dict(bottom=None)),
])
def test_every_unit_wired_alike(groups, options):
    cell, _ = draw(SIDE, groups, **options)
    found = signatures(cell)
    assert len(found) == sum(count for _, count in groups)
    assert len(set(found.values())) == 1


def test_unit_with_a_stub_is_found():
    cell, _ = draw()
    box = min((box for box, top, bottom in units(cell) if top != bottom), key=lambda box: (box.left, box.bottom))
    stub = db.Box(box.right - 2000, box.center().y - 1000, box.right + 1000, box.center().y + 1000)
    cell.shapes(kit.layer(cell.layout(), "TopMetal1.drawing")).insert(stub)
    assert len(set(signatures(cell).values())) > 1


def test_every_top_plate_has_one_contact():
    cell, _ = draw()
    contacts = region(cell, "TopVia2.drawing")
    for box, top, bottom in units(cell):
        if top != bottom:
            assert (contacts & db.Region(box)).count() == 1


def test_pins_on_metal():
    cell, _ = draw(SIDE, [("A", 2), ("B", 2)], bottom=None)
    layout = cell.layout()
    texts = {}
    for metal in ("TopMetal1", "Metal5"):
        for shape in cell.shapes(kit.layer(layout, f"{metal}.pin")).each():
            if shape.is_text():
                texts[shape.text_string] = metal
    assert texts == {"A": "TopMetal1", "B": "TopMetal1", "A_BOT": "Metal5", "B_BOT": "Metal5", "VSS": "Metal5"}


# refusals

def test_side_limits_come_from_the_kit():
    smallest, largest = cap_array.side_range()
    assert smallest == pytest.approx(1.14)
    assert cap_array.unit_capacitance(largest) == pytest.approx(8e-12)
    assert 72.9 < largest < 73.0


@pytest.mark.parametrize("side, word", [
    (1.135, "side=1.135 um is under the cmim minimum of 1.14 um"),
    (0.0, "side=0 "),
    (-5.0, "side=-5 "),
    (72.97, "side=72.97 um gives 8000.8 fF per unit, over the cmim maximum of 8000 fF"),
    (80.0, "side=80 um"),
    (float("nan"), "side=nan"),
    (float("inf"), "side=inf"),
    (None, "side=None"),
    ("12.855", "side='12.855'"),
    (True, "side=True"),
])
def test_bad_side_is_refused(side, word):
    with pytest.raises(ValueError, match=re.escape(word)):
        draw(side)


def test_side_just_inside_the_kit_limits_is_drawn():
    cell, devices = draw(72.965)
    assert devices[0].w == 72.965
    smallest, _ = cap_array.side_range()
    cap_array.check_side(smallest)


@pytest.mark.parametrize("groups, side, ok, word", [
    ([("A", 2)], 2.4, True, None),
    ([("A", 2)], 2.395, False, "side=2.395 um draws a top plate of 1.26 um, under the 2 um"),
    ([("A", 4), ("B", 4)], 6.18, True, None),
    ([("A", 4), ("B", 4)], 6.175, False, "under the 5.9 um that the track contacts of groups (A, B)"),
    ([("A", 1), ("B", 2), ("C", 2)], 9.96, True, None),
    ([("A", 1), ("B", 2), ("C", 2)], 9.955, False, "under the 9.9 um that the track contacts of groups (A, B, C)"),
    ([("A", 2), ("B", 2), ("C", 2), ("D", 2)], SIDE, False, "track contacts of groups (A, B, C, D)"),
])
def test_top_plate_must_hold_every_track(groups, side, ok, word):
    if ok:
        draw(side, groups)
    else:
        with pytest.raises(ValueError, match=re.escape(word)):
            draw(side, groups)


@pytest.mark.parametrize("groups, word", [
    ([], "groups=[]"),
    (None, "groups=None"),
    ("A4B4", "groups='A4B4'"),
    ({"A": 4, "B": 4}, "groups={"),
    ([("A", 4, 1)], "groups entry ('A', 4, 1)"),
    (["A", "B"], "groups entry 'A'"),
    ([("A", 0), ("B", 4)], "groups entry ('A', 0)"),
    ([("A", -2), ("B", 4)], "groups entry ('A', -2)"),
    ([("A", 2.0), ("B", 4)], "groups entry ('A', 2.0)"),
    ([("A", True), ("B", 4)], "groups entry ('A', True)"),
    ([("A", "4"), ("B", 4)], "groups entry ('A', '4')"),
    ([("", 4), ("B", 4)], "groups entry ('', 4)"),
    ([("A B", 4)], "groups entry ('A B', 4)"),
    ([("A\n", 4)], "groups entry ('A\\n', 4)"),
    ([(4, 4)], "groups entry (4, 4)"),
    ([("A", 4), ("A", 4)], "groups names A twice"),
    ([("A", 3), ("B", 1)], "groups A, B have odd counts"),
    ([("A", 1), ("B", 3)], "groups A, B have odd counts"),
    ([("A", 1), ("B", 2), ("C", 1)], "groups A, C have odd counts"),
])
def test_bad_groups_are_refused(groups, word):
    with pytest.raises(ValueError, match=re.escape(word)):
        LAYOUTS.append(kit.new_layout())
        cap_array.cap_array(LAYOUTS[-1], SIDE, groups)


@pytest.mark.parametrize("options, word", [
    (dict(bottom="A"), "bottom=A is also a top-plate net"),
    (dict(bottom=""), "bottom=''"),
    (dict(bottom=5), "bottom=5"),
    (dict(dummy_net="B"), "dummy_net=B is also a top-plate net"),
    (dict(dummy_net="V SS"), "dummy_net='V SS'"),
])
def test_bad_nets_are_refused(options, word):
    with pytest.raises(ValueError, match=re.escape(word)):
        draw(**options)


def test_bottom_net_names_must_not_clash():
    with pytest.raises(ValueError, match="bottom=None names the bottom net of group A A_BOT, which is also a top-plate net"):
        draw(SIDE, [("A", 2), ("A_BOT", 2)], bottom=None)


@pytest.mark.parametrize("value", [None, "", "eightp", "8q"])
def test_kit_value_missing_or_garbled_is_an_error(monkeypatch, value):
    rules = dict(kit.rules())
    rules["cmim_maxC"] = value
    monkeypatch.setattr(kit, "rules", lambda name=kit.KIT: rules)
    with pytest.raises(kit.KitError, match="cmim_maxC"):
        cap_array.check_side(SIDE)


def test_pcell_drawing_another_size_is_refused(monkeypatch):
    widen_pcells(monkeypatch)
    with pytest.raises(kit.KitError, match="drew MIM"):
        cap_array.unit(kit.new_layout(), kit.dbu(SIDE))


def test_unit_capacitance_follows_the_kit_formula():
    # kit CbCapCalc: (s + lwd)^2 * caspec + 4 (s + lwd) * cpspec, lwd = 0.01 um
    effective = SIDE + 0.01
    assert cap_array.unit_capacitance(SIDE) == pytest.approx(effective ** 2 * 1.5e-15 + 4 * effective * 40e-18)
    assert math.isclose(cap_array.kit_value("cmim_maxC"), 8e-12)


# total MIM area: 16 units and 20 dummies of side 69.68 um hold 174,793 um2, under the kit's 174,800

def test_mim_just_under_the_chip_total_passes_kit_drc(tmp_path):
    assert kit.drc_rule("Mim_gR") == 174800
    cell, devices = draw(69.68, (("A", 8), ("B", 8)), name="cap_array_largest")
    assert len(devices) == 36
    assert cell_drc_items(cell, tmp_path) == (0, {})


@pytest.mark.parametrize("side, groups, options, words", [
    (69.685, (("A", 8), ("B", 8)), {}, "36 units of 69.685 um draw 174816 um2 of MIM, over the 174800 um2"),
    (70.0, (("A", 8), ("B", 8)), {}, "36 units of 70 um draw 176400 um2 of MIM, over the 174800 um2"),
    (70.0, (("A", 18), ("B", 18)), dict(dummy_ring=False), "36 units of 70 um draw 176400 um2"),
])
def test_mim_over_the_chip_total_is_refused(side, groups, options, words):
    LAYOUTS.append(kit.new_layout())
    with pytest.raises(ValueError, match=re.escape(words) + r".*\(MIM\.gR\)"):
        cap_array.cap_array(LAYOUTS[-1], side, list(groups), **options)
    assert list(LAYOUTS[-1].each_cell()) == []


def test_mim_total_counts_the_dummies_only_when_drawn():
    _, devices = draw(70.0, (("A", 16), ("B", 16)), dummy_ring=False)
    assert len(devices) == 32


def test_mim_just_over_the_chip_total_fails_kit_drc(tmp_path, monkeypatch):
    monkeypatch.setattr(cap_array, "check_area", lambda *arguments: None)
    cell, _ = draw(69.685, (("A", 8), ("B", 8)), name="cap_array_over")
    code, items = cell_drc_items(cell, tmp_path)
    assert code != 0 and set(items) == {"MIM.gR"}


def test_missing_chip_total_is_a_kit_error(monkeypatch):
    monkeypatch.setattr(kit, "drc_rules", lambda kit=None: {"LU_a": 20.0})
    with pytest.raises(kit.KitError, match="Mim_gR"):
        draw()
