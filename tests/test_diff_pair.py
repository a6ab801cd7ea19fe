import dataclasses
import importlib.util
from pathlib import Path

import klayout.db as db
import pytest

from layout import (cell_drc_items, centroid, crossing_problems, cut_ring_gap, cut_trunk, gates, labels, net_channels, reach_problems,
                    ring_problems, side_gates, widen_pcells)
from schematic import mos_comparable, mos_devices
from rapid_reset import cells, csa, diff_pair, guard_ring, kit
from rapid_reset.devices import merged

ROOT = Path(__file__).resolve().parent.parent


LAYOUTS = []
PAIRS = [name for name, (generator, _) in cells.CELLS.items() if generator is diff_pair.diff_pair]


def build(name):
    # the cell dies with its layout, so keep the layout for the session
    LAYOUTS.append(kit.new_layout())
    return cells.generate(LAYOUTS[-1], name)


@pytest.mark.parametrize("name", PAIRS)
def test_devices_match_schematic(name):
    _, devices = build(name)
    assert mos_comparable(devices) == mos_comparable(mos_devices(name))


@pytest.mark.parametrize("name, net", [("pair_n", "VSS"), ("pair_p", "W")])
def test_ring_closed_around_pair(name, net):
    cell, _ = build(name)
    assert ring_problems(cell, net) == []


def test_ring_with_gap_is_found():
    cell, _ = build("pair_n")
    cut_ring_gap(cell)
    assert ring_problems(cell, "VSS")


@pytest.mark.parametrize("name", ["pair_n", "pair_p"])
def test_gate_centroids_coincide(name):
    cell, _ = build(name)
    (ax, ay), a_area = centroid(side_gates(cell, "G1"))
    (bx, by), b_area = centroid(side_gates(cell, "G2"))
    assert a_area == b_area > 0
    assert abs(ax - bx) <= kit.GRID and abs(ay - by) <= kit.GRID


@pytest.mark.parametrize("fingers", [8, 12])
def test_centroids_for_more_fingers(fingers):
    LAYOUTS.append(kit.new_layout())
    cell, devices = diff_pair.diff_pair(LAYOUTS[-1], "n", w=4.0 * fingers, l=1.0, fingers=fingers)
    (ax, ay), _ = centroid(side_gates(cell, "G1"))
    (bx, by), _ = centroid(side_gates(cell, "G2"))
    assert abs(ax - bx) <= kit.GRID and abs(ay - by) <= kit.GRID
    assert sum(d.ng for d in devices if d.g == "G1") == fingers


@pytest.mark.parametrize("sizes, word", [
    (dict(w=1.0, l=2.0, fingers=4), "w="),
    (dict(w=0.0, l=2.0, fingers=4), "w="),
    (dict(w=float("nan"), l=2.0, fingers=4), "w="),
    (dict(w=10.0, l=0.3, fingers=4), "l="),
    (dict(w=10.0, l=2.0, fingers=6), "fingers="),
    (dict(w=10.0, l=2.0, fingers=2), "fingers="),
    (dict(w=10.0, l=12.0, fingers=4), "l="),
])
@pytest.mark.parametrize("kind", ["n", "p"])
def test_bad_sizes_name_the_parameter(kind, sizes, word):
    with pytest.raises(ValueError, match=word):
        diff_pair.diff_pair(kit.new_layout(), kind, **sizes)


def test_unknown_kind():
    with pytest.raises(ValueError, match="kind"):
        diff_pair.diff_pair(kit.new_layout(), "x", w=10.0, l=2.0)


def channel_widths(cell):
    return [channel.bbox().height() for channel in gates(cell).each()]


@pytest.mark.parametrize("kind, l", [("n", 0.45), ("p", 0.4)])
def test_every_finger_drawn_alike(kind, l):
    drawn = {}
    accepted = 0
    for fingers in range(4, 41, 4):
        walked = []
        for tenths in range(1, 2001):
            w = tenths / 10
            try:
                finger = diff_pair.check_sizes(kind, w, l, fingers)
            except ValueError:
                continue
            walked.append(finger)
            assert abs(finger * fingers / 1000 - w) <= fingers * kit.GRID / 2000 + 1e-9
            if finger not in drawn:
                # a fresh layout each time, as PCell variants pile up and slow the lookup
                layout = kit.new_layout()
                (unit, _, _), (dummy, _, _) = diff_pair.units(layout, kind, finger, kit.dbu(l))
                drawn[finger] = channel_widths(unit) + channel_widths(dummy)
            assert drawn[finger] == [finger] * 3, f"w={w} fingers={fingers}"

        # the walk starts at the stripe minimum and stops at the kit maximum per finger
        assert 1470 <= walked[0] <= 1470 + 100 // fingers + kit.GRID
        assert walked[-1] <= 10000
        accepted += len(walked)
    assert accepted > 10000


@pytest.mark.parametrize("name", [name for name in PAIRS if name not in ("pair_n", "pair_p")])
def test_device_list_reports_drawn_width(name):
    cell, devices = build(name)
    sizes = cells.CELLS[name][1]
    drawn = set(channel_widths(cell))
    assert len(drawn) == 1
    finger = drawn.pop() / 1000
    for gate in ("G1", "G2"):
        total = sum(device.w for device in devices if device.g == gate)
        assert total == pytest.approx(sizes["fingers"] * finger)
        assert abs(total - sizes["w"]) <= sizes["fingers"] * kit.GRID / 2000 + 1e-9


@pytest.mark.parametrize("kind", ["n", "p"])
def test_width_limits_are_per_finger(kind):
    assert diff_pair.check_sizes(kind, 96.0, 1.0, 16) == 6000
    assert diff_pair.check_sizes(kind, 40.0, 1.0, 4) == 10000
    with pytest.raises(ValueError, match="w=40.04 .* maximum of 10 um per finger"):
        diff_pair.check_sizes(kind, 40.04, 1.0, 4)
    assert diff_pair.check_sizes(kind, 5.88, 1.0, 4) == 1470
    with pytest.raises(ValueError, match="w=5.86 .* under the 1.47 um"):
        diff_pair.check_sizes(kind, 5.86, 1.0, 4)


def test_off_grid_width_is_snapped_to_nearest():
    assert diff_pair.finger_width(20.0, 12) == 1665
    assert diff_pair.finger_width(20.04, 12) == 1670
    assert diff_pair.finger_width(50.0, 12) == 4165


def test_pcell_drawing_another_width_is_refused(monkeypatch):
    widen_pcells(monkeypatch)
    with pytest.raises(kit.KitError, match="drew fingers of"):
        diff_pair.units(kit.new_layout(), "n", 2000, 1000)


@pytest.mark.parametrize("name", [name for name in PAIRS if name not in ("pair_n", "pair_p")])
def test_generated_schematic_is_current(name):
    spec = importlib.util.spec_from_file_location("write_pairs", ROOT / "cells" / "write_pairs.py")
    writer = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(writer)
    sizes = cells.CELLS[name][1]
    written, text = writer.schematic(sizes["kind"], sizes["w"], sizes["l"], sizes["fingers"])
    assert written == name
    assert (ROOT / "cells" / f"{name}.spice").read_text() == text


# rows

NETS = ("G1", "G2", "D1", "D2", "S")
AMPLIFIER = dict(kind="p", ring_net="TAIL", **csa.PAIR)
CSA_NETS = {"D1": "N1", "D2": "N2", "G1": "IN", "G2": "VREF", "S": "TAIL", "TAIL": "TAIL"}


def draw(kind="n", w=40.0, l=0.45, fingers=16, **options):
    LAYOUTS.append(kit.new_layout())
    return diff_pair.diff_pair(LAYOUTS[-1], kind, w=w, l=l, fingers=fingers, **options)


def test_rows_mirror_abba():
    assert diff_pair.placement(8, 4) == ["AB", "BA", "BA", "AB"]
    assert diff_pair.placement(16, 2) == ["ABBAABBA", "BAABBAAB"]
    first, second = diff_pair.placement(44, 2)
    assert first == ("ABBA" * 6)[:22] and second == first.translate(str.maketrans("AB", "BA"))
    assert diff_pair.placement(12) == ["ABBAABBAABBA"]


@pytest.mark.parametrize("kind, rows, fingers", [("n", 1, 8), ("n", 2, 8), ("p", 2, 16), ("n", 4, 8), ("p", 4, 16)])
def test_row_centroids_coincide(kind, rows, fingers):
    cell, _ = draw(kind, w=2.5 * fingers, fingers=fingers, rows=rows)
    metal = "Metal1" if rows == 1 else "Metal3"
    (ax, ay), a_area = centroid(net_channels(cell, metal, "G1"))
    (bx, by), b_area = centroid(net_channels(cell, metal, "G2"))
    assert a_area == b_area > 0
    assert abs(ax - bx) <= kit.GRID and abs(ay - by) <= kit.GRID
    assert len({polygon.bbox().bottom for polygon in gates(cell).each()}) == rows


def test_amplifier_pair_matches_schematic():
    _, devices = draw(**AMPLIFIER)
    mapped = [dataclasses.replace(device, d=CSA_NETS[device.d], g=CSA_NETS[device.g], s=CSA_NETS[device.s], b=CSA_NETS[device.b])
              for device in devices]
    assert merged(mapped) == merged(mos_devices("csa", only=("XM1", "XM2")))


@pytest.mark.parametrize("kind", ["n", "p"])
def test_rows_keep_the_devices(kind):
    _, single = draw(kind, rows=1)
    for rows in (2, 4):
        _, stacked = draw(kind, rows=rows)
        assert merged(stacked) == merged(single)
        units = sorted(device.name for device in stacked if not device.shorted)
        assert units == sorted(device.name for device in single if not device.shorted)
        assert sum(device.shorted for device in stacked) == 2 * rows
    sides = merged(single).values()
    assert sorted(sides) == [(40.0, 16), (40.0, 16)]


@pytest.mark.parametrize("fingers, rows, words", [
    (16, 3, "rows=3: .*1 or an even number"),
    (16, 0, "rows=0: .*1 or an even number"),
    (16, -2, "rows=-2"),
    (16, True, "rows=True"),
    (12, 4, "rows=4 with fingers=12 gives 3 units a row.*multiple of 8 fingers"),
    (4, 4, "gives 1 units a row"),
    (4, 8, "gives 0.5 units a row"),
    (20, 8, "gives 2.5 units a row"),
])
def test_bad_rows_are_refused(fingers, rows, words):
    with pytest.raises(ValueError, match=words):
        draw(w=2.5 * fingers, fingers=fingers, rows=rows)


def test_fewest_units_a_row():
    assert diff_pair.check_rows(4, 2) == 2
    assert diff_pair.check_rows(8, 4) == 2
    assert diff_pair.check_rows(6, 1) == 6


@pytest.mark.parametrize("kind, rows", [("n", 2), ("p", 2), ("n", 4)])
def test_every_net_reaches_every_row(kind, rows):
    cell, _ = draw(kind, rows=rows, ring_net="TAIL")
    assert reach_problems(cell, "Metal3", NETS) == []
    assert crossing_problems(cell, "G1") == []
    assert ring_problems(cell, "TAIL") == []
    assert sorted(labels(cell, "Metal3")) == sorted(NETS)
    assert list(labels(cell, "Metal1")) == ["TAIL"] and not labels(cell, "Metal2")


def test_cut_trunk_misses_a_row():
    cell, _ = draw(rows=2)
    cut_trunk(cell, "G1")
    assert reach_problems(cell, "Metal3", NETS) == ["G1 misses the rows at y = 0 um"]


def test_short_and_missing_label_are_found():
    cell, _ = draw(rows=2)
    layout = cell.layout()
    pins = [shape.bbox() for shape in cell.shapes(kit.layer(layout, "Metal3.pin")).each() if not shape.is_text()]
    g1, g2 = sorted(pins, key=lambda box: box.left)[:2]
    top = min(g1.top, g2.top)
    cell.shapes(kit.layer(layout, "Metal3.drawing")).insert(db.Box(g1.left, top - 500, g2.right, top))
    texts = cell.shapes(kit.layer(layout, "Metal3.pin"))
    texts.erase(next(shape for shape in texts.each() if shape.is_text() and shape.text_string == "S"))
    assert reach_problems(cell, "Metal3", NETS) == ["G2 is shorted to G1", "no Metal3 label S on Metal3"]


# on Metal3 a shape over the trunk joins it, which the short test covers
@pytest.mark.parametrize("metal", ["Metal2", "Metal4"])
def test_shape_over_the_input_trunk_is_found(metal):
    cell, _ = draw(rows=2)
    layout = cell.layout()
    position = labels(cell, "Metal3")["G1"]
    cell.shapes(kit.layer(layout, f"{metal}.drawing")).insert(db.Box(position.x - 1000, position.y, position.x + 1000, position.y + 300))
    assert crossing_problems(cell, "G1") == [f"1 {metal} shapes of other nets cross the G1 trunk"]
    assert crossing_problems(cell, "G3") == ["no Metal3 label G3"]


# latch-up reach: four rows of 16 pmos units, 2 um deeper per um of finger

def test_rows_just_inside_the_reach_pass_kit_drc(tmp_path):
    cell, _ = draw("p", w=550.4, l=1.0, fingers=64, rows=4, name="pair_p_reach")
    assert cell_drc_items(cell, tmp_path) == (0, {})


def test_rows_just_past_the_reach_are_refused_by_name():
    LAYOUTS.append(kit.new_layout())
    with pytest.raises(ValueError, match=r"P\+ diffusion lies up to 20.08 um inside the ntap ring.*\(LU\.a\)"):
        diff_pair.diff_pair(LAYOUTS[-1], "p", w=553.6, l=1.0, fingers=64, rows=4)
    assert list(LAYOUTS[-1].each_cell()) == []


def test_rows_just_past_the_reach_fail_kit_drc(tmp_path, monkeypatch):
    monkeypatch.setattr(guard_ring, "check_reach", lambda cell, inner: None)
    cell, _ = draw("p", w=553.6, l=1.0, fingers=64, rows=4, name="pair_p_far")
    code, items = cell_drc_items(cell, tmp_path)
    assert code != 0 and set(items) == {"LU.a"}
