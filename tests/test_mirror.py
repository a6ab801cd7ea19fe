import math
import re
from pathlib import Path

import klayout.db as db
import pytest

from layout import cell_drc_items, centroid, cut_ring_gap, gates, labels, region, ring_hole, ring_problems
from schematic import mos_comparable, mos_devices
from rapid_reset import cells, guard_ring, kit, mirror

ROOT = Path(__file__).resolve().parent.parent

TEST_CELLS = {
    "mirror_n": dict(kind="n", ratios=[1, 4], w=4.0, l=2.0),
    "mirror_p": dict(kind="p", ratios=[1, 4], w=4.0, l=2.0),
}

LAYOUTS = []


def draw(kind="n", ratios=(1, 4), w=4.0, l=2.0, **options):
    # the cell dies with its layout, so keep the layout for the session
    LAYOUTS.append(kit.new_layout())
    return mirror.mirror(LAYOUTS[-1], kind, list(ratios), w, l, **options)


def build(name):
    LAYOUTS.append(kit.new_layout())
    return cells.generate(LAYOUTS[-1], name)


def drain_channels(cell, net):
    """Channels beside the diffusion contacts that reach, through Via1, Metal2 and Via2, the Metal3 trunk labelled net."""
    position = labels(cell, "Metal3")[net]
    trunk = db.Region([polygon for polygon in region(cell, "Metal3.drawing").each() if polygon.inside(position)])
    assert not trunk.is_empty(), f"no Metal3 under label {net}"
    stripes = region(cell, "Metal2.drawing").interacting(region(cell, "Via2.drawing") & trunk)
    columns = region(cell, "Metal1.drawing").interacting(region(cell, "Via1.drawing") & stripes)
    diffusion = region(cell, "Activ.drawing") - region(cell, "GatPoly.drawing")
    drains = diffusion.interacting(region(cell, "Cont.drawing") & columns)
    return gates(cell).interacting(drains.sized(1))


def turned(cell):
    """Instances placed other than by a plain translation."""
    return [inst for inst in cell.each_inst() if inst.cplx_trans.is_mirror() or inst.cplx_trans.angle != 0 or inst.cplx_trans.mag != 1]


# centroids from the drawn shapes

@pytest.mark.parametrize("kind, ratios, w", [
    ("n", [1, 4], 4.0),
    ("p", [1, 4], 4.0),
    ("n", [1, 2, 2], 4.0),
    ("p", [2, 6], 4.0),
    ("n", [6, 2], 4.0),
    ("n", [3, 4, 6], 6.0),
    ("n", [2, 2], 20.0),
    ("n", [1, 4], 20.0),
])
def test_group_centroids_coincide(kind, ratios, w):
    cell, _ = draw(kind, ratios, w=w)
    (middle_x, middle_y), _ = centroid(gates(cell))
    unit_area = None
    for group, count in enumerate(ratios, 1):
        (x, y), area = centroid(drain_channels(cell, f"D{group}"))
        assert abs(x - middle_x) <= kit.GRID and abs(y - middle_y) <= kit.GRID, f"D{group}"
        unit_area = unit_area or area / count
        assert area == pytest.approx(unit_area * count), f"D{group}"


def test_lopsided_plan_moves_the_centroid(monkeypatch):
    monkeypatch.setattr(mirror, "placement", lambda counts, aspect: [[1, 2, 2], [2, 2, 0]])
    cell, _ = draw("n", [1, 4])
    (input_x, input_y), _ = centroid(drain_channels(cell, "D1"))
    (output_x, output_y), _ = centroid(drain_channels(cell, "D2"))
    assert abs(input_x - output_x) > kit.GRID and abs(input_y - output_y) > kit.GRID


def test_channel_trace_tells_groups_apart():
    cell, _ = draw("n", [1, 4])
    input_channels = drain_channels(cell, "D1")
    output_channels = drain_channels(cell, "D2")
    assert input_channels.count() == 2
    assert output_channels.count() == 8
    assert (input_channels & output_channels).is_empty()


def test_unlabelled_trunk_fails_the_trace():
    cell, _ = draw("n", [1, 4])
    with pytest.raises(KeyError):
        drain_channels(cell, "D3")


# placement

@pytest.mark.parametrize("ratios", [[1, 4], [4, 1], [1, 2, 2], [2, 6], [6, 2], [2, 2], [4, 4], [3, 4, 6], [1, 8, 8], [1, 16], [2, 2, 2, 2]])
@pytest.mark.parametrize("aspect", [0.5, 1.6])
def test_placement_is_point_symmetric(ratios, aspect):
    plan = mirror.placement(ratios, aspect)
    rows, columns = len(plan), len(plan[0])
    for row in range(rows):
        for column in range(columns):
            assert plan[row][column] == plan[rows - 1 - row][columns - 1 - column]
    drawn = [group for line in plan for group in line]
    for group, count in enumerate(ratios, 1):
        assert drawn.count(group) == count
    assert drawn.count(0) == rows * columns - sum(ratios)


@pytest.mark.parametrize("ratios, aspect, shape", [
    ([1, 4], 1.6, (3, 3)),
    ([1, 2, 2], 1.6, (3, 3)),
    ([2, 2], 1.6, (2, 2)),
    ([2, 6], 1.6, (4, 2)),
    ([2, 6], 0.6, (2, 4)),
    ([6, 2], 0.6, (2, 4)),
    ([1, 16], 1.6, (7, 3)),
    ([1, 16], 0.6, (3, 7)),
    ([4, 8], 1.0, (3, 4)),
    ([8, 4], 1.0, (3, 4)),
])
def test_smallest_squarest_grid(ratios, aspect, shape):
    assert mirror.choose_grid(ratios, aspect) == shape


def test_groups_are_spread():
    # neither group of a 4:4 mirror has two units side by side
    plan = mirror.placement([4, 4], 1.6)
    for row, line in enumerate(plan):
        for column, group in enumerate(line):
            if column + 1 < len(line):
                assert group != line[column + 1]
            if row + 1 < len(plan):
                assert group != plan[row + 1][column]


def test_input_takes_the_centre():
    plan = mirror.placement([1, 4], 1.6)
    assert plan[1][1] == 1
    plan = mirror.placement([4, 1], 1.6)
    assert plan[1][1] == 2


def test_spares_in_layout_and_device_list():
    cell, devices = draw("n", [1, 4])
    spares = [device for device in devices if device.d == device.s == "S" and device.g == "D1"]
    assert len(spares) == 4
    channels = gates(cell).count()
    assert channels == sum(device.ng for device in devices)


# orientation

@pytest.mark.parametrize("kind, ratios", [("n", [1, 4]), ("p", [1, 2, 2]), ("n", [2, 6])])
def test_every_unit_is_translated_only(kind, ratios):
    cell, _ = draw(kind, ratios)
    assert cell.child_instances() > 0
    assert turned(cell) == []
    for inst in cell.each_inst():
        assert inst.cell.is_proxy(), f"{inst.cell.name} was not drawn by the kit's PCell"


def test_mirrored_unit_is_found():
    cell, _ = draw("n", [1, 4])
    first = next(iter(cell.each_inst()))
    cell.insert(db.CellInstArray(first.cell_index, db.Trans(0, True, 0, 100000)))
    assert len(turned(cell)) == 1


# refusals

@pytest.mark.parametrize("kind", ["x", "N", ""])
def test_unknown_kind(kind):
    with pytest.raises(ValueError, match="kind"):
        draw(kind)


@pytest.mark.parametrize("ratios", [[4], [], (4,), "1:4", [1, 0], [1, -4], [1, 4.0], [True, 4], [1, "4"], None])
def test_bad_ratio_list_names_ratios(ratios):
    with pytest.raises(ValueError, match="ratios"):
        mirror.mirror(kit.new_layout(), "n", ratios, 4.0, 2.0)


@pytest.mark.parametrize("ratios", [[1, 3], [3, 1], [1, 2, 3], [3, 3], [1, 1]])
def test_two_odd_counts_are_refused(ratios):
    with pytest.raises(ValueError, match=r"ratios=.*double every count"):
        mirror.mirror(kit.new_layout(), "n", ratios, 4.0, 2.0)


@pytest.mark.parametrize("kind, l", [("n", 0.44), ("n", 10.01), ("p", 0.39), ("p", 10.01), ("n", float("nan"))])
def test_length_outside_the_kit_names_l(kind, l):
    with pytest.raises(ValueError, match=r"l=.* outside"):
        draw(kind, l=l)


@pytest.mark.parametrize("kind, l", [("n", 0.45), ("n", 10.0), ("p", 0.4), ("p", 10.0)])
def test_length_at_the_kit_limits_is_drawn(kind, l):
    cell, devices = draw(kind, l=l)
    assert {device.l for device in devices} == {l}


@pytest.mark.parametrize("w, words", [
    (0.59, "under the .* minimum of 0.3 um"),
    (20.02, "over the .* maximum of 10 um per finger"),
    (0.0, "positive"),
    (-4.0, "positive"),
    (float("nan"), "positive"),
    (float("inf"), "positive"),
])
@pytest.mark.parametrize("kind", ["n", "p"])
def test_width_outside_the_kit_names_w(kind, w, words):
    with pytest.raises(ValueError, match=f"w={w} um.*{words}"):
        draw(kind, w=w)


@pytest.mark.parametrize("kind", ["n", "p"])
def test_width_at_the_kit_minimum_passes_the_kit_check(kind):
    assert mirror.check_sizes(kind, 0.6, 2.0) == 300
    with pytest.raises(ValueError, match="w=0.6 um.*Metal2 stripes"):
        draw(kind, w=0.6)


@pytest.mark.parametrize("kind", ["n", "p"])
def test_width_at_the_kit_maximum_is_drawn(kind):
    cell, devices = draw(kind, w=20.0)
    assert {channel.bbox().height() for channel in gates(cell).each()} == {10000}


@pytest.mark.parametrize("ratios, narrow, wide, stripes", [
    ([1, 4], 2.93, 2.94, 3),
    ([1, 2, 2], 2.93, 2.94, 3),
    ([1, 2], 1.75, 1.76, 2),
])
def test_width_must_hold_the_busiest_row(ratios, narrow, wide, stripes):
    with pytest.raises(ValueError, match=f"w={narrow} um.*the {stripes} Metal2 stripes"):
        draw("n", ratios, w=narrow)
    _, devices = draw("n", ratios, w=wide)
    assert {device.w for device in devices if device.ng == 2} == {wide}


@pytest.mark.parametrize("plan", [[[1, 2], [0, 0]], [[0, 0], [1, 2]]])
def test_busiest_row_found_first_or_last(monkeypatch, plan):
    monkeypatch.setattr(mirror, "placement", lambda counts, aspect: plan)
    with pytest.raises(ValueError, match="the 3 Metal2 stripes"):
        draw("n", [2, 2], w=2.9)


# schematic, pins and ring

@pytest.mark.parametrize("name", list(TEST_CELLS))
def test_devices_match_schematic(name):
    _, devices = build(name)
    assert mos_comparable(devices) == mos_comparable(mos_devices(name))
    assert len(devices) == len(mos_devices(name))


def test_schematic_with_a_unit_missing_differs():
    _, devices = build("mirror_n")
    unit = next(index for index, device in enumerate(devices) if device.d == "D2")
    assert mos_comparable(devices[:unit] + devices[unit + 1:]) != mos_comparable(mos_devices("mirror_n"))


@pytest.mark.parametrize("name", list(TEST_CELLS))
def test_registered_sizes_match_schematic(name):
    assert cells.CELLS[name][1] == TEST_CELLS[name]
    text = (ROOT / "cells" / f"{name}.spice").read_text()
    assert re.search(rf"^\.subckt {name} D1 D2 S (VSS|W)$", text, re.M)


@pytest.mark.parametrize("ratios, nets", [([1, 4], {"D1", "D2", "S"}), ([1, 2, 2], {"D1", "D2", "D3", "S"})])
def test_pins_on_metal3(ratios, nets):
    cell, _ = draw("n", ratios)
    assert set(labels(cell, "Metal3")) == nets


@pytest.mark.parametrize("kind, ring_net, net", [("n", None, "VSS"), ("p", None, "W"), ("n", "SUB", "SUB"), ("p", "VDD", "VDD")])
def test_ring_closed_and_labelled(kind, ring_net, net):
    cell, devices = draw(kind, ring_net=ring_net)
    assert ring_problems(cell, net) == []
    assert {device.b for device in devices} == {net}


def test_ring_with_gap_is_found():
    cell, _ = draw("n")
    cut_ring_gap(cell)
    assert ring_problems(cell, "VSS")


def test_without_dummies_only_units_are_drawn():
    cell, devices = draw("n", [1, 4], dummies=False)
    assert all(not device.shorted for device in devices)
    assert len(devices) == 9
    assert ring_problems(cell, "VSS") == []
    (x, y), _ = centroid(drain_channels(cell, "D2"))
    (middle_x, middle_y), _ = centroid(gates(cell))
    assert math.hypot(x - middle_x, y - middle_y) <= kit.GRID


# latch-up reach of the ntap ring: a 1:4 pmos mirror of 10 um units is 1.25 um deeper per um of w

def test_mirror_just_inside_the_reach_passes_kit_drc(tmp_path):
    cell, _ = draw("p", w=13.3, l=10.0, name="mirror_p_reach")
    assert 19900 < guard_ring.tie_reach(cell, ring_hole(cell)) <= 20000
    assert cell_drc_items(cell, tmp_path) == (0, {})


@pytest.mark.parametrize("w, reach", [(13.35, "20.057"), (20.0, "28.37")])
def test_mirror_past_the_reach_is_refused_by_name(w, reach):
    LAYOUTS.append(kit.new_layout())
    with pytest.raises(ValueError, match=rf"P\+ diffusion lies up to {reach} um inside the ntap ring, beyond the 20 um .*\(LU\.a\)"):
        mirror.mirror(LAYOUTS[-1], "p", [1, 4], w, 10.0, name="mirror_p_far")
    assert LAYOUTS[-1].cell("mirror_p_far") is None
    assert list(LAYOUTS[-1].each_cell()) == []


def test_mirror_just_past_the_reach_fails_kit_drc(tmp_path, monkeypatch):
    monkeypatch.setattr(guard_ring, "check_reach", lambda cell, inner: None)
    cell, _ = draw("p", w=13.35, l=10.0, name="mirror_p_far")
    code, items = cell_drc_items(cell, tmp_path)
    assert code != 0 and set(items) == {"LU.a"}


# substrate ties of an nmos mirror too tall for its ring (LU.b)

def tie_rows(cell):
    """Diffusion strips drawn in the mirror's own cell, the ring left out."""
    return [polygon.bbox() for polygon in region(cell, "Activ.drawing", recursive=False).each() if polygon.holes() == 0]


@pytest.mark.parametrize("rows, count, gaps", [(4, 0, []), (4, 1, [1]), (5, 1, None), (5, 2, [1, 2]), (7, 2, [1, 4]),
                                               (6, 5, [0, 1, 2, 3, 4])])
def test_tie_gaps_are_point_symmetric(rows, count, gaps):
    assert mirror.symmetric_gaps(rows, count) == gaps


@pytest.mark.parametrize("ratios, w, l, count", [([2, 2], 20.0, 6.0, 1), ([1, 4], 20.0, 10.0, 2)])
def test_tall_nmos_mirror_gets_ties_about_its_centre(ratios, w, l, count):
    cell, _ = draw("n", ratios, w=w, l=l)
    ties = tie_rows(cell)
    assert len(ties) == count
    # a tie sits a little above the middle of its gap, because each row's gate band lies above it
    (_, middle_y), _ = centroid(gates(cell))
    assert abs(sum(tie.center().y for tie in ties) / count - middle_y) < 500
    assert guard_ring.untied(cell).is_empty()
    assert ring_problems(cell, "VSS") == []


def test_ties_reach_the_ring_on_metal2():
    cell, _ = draw("n", [2, 2], w=20.0, l=6.0)
    (tie,) = tie_rows(cell)
    metal = region(cell, "Metal1.drawing", recursive=False)
    ring_metal = db.Region([polygon for polygon in metal.each() if polygon.holes()])
    tie_metal = metal.interacting(db.Region(tie)) - ring_metal
    cuts = region(cell, "Via1.drawing")
    links = region(cell, "Metal2.drawing").interacting(cuts & tie_metal)
    assert not links.is_empty()
    assert not links.interacting(cuts & ring_metal).is_empty()


@pytest.mark.parametrize("ratios, w, l", [([2, 2], 20.0, 6.0), ([1, 4], 20.0, 10.0)])
def test_ties_between_rows_pass_kit_drc(ratios, w, l, tmp_path):
    cell, _ = draw("n", ratios, w=w, l=l, name="mirror_n_tied")
    assert cell_drc_items(cell, tmp_path) == (0, {})


# the plan counts only the ring's top and bottom, so the tie comes one 0.01 um step of w before the ring falls short
@pytest.mark.parametrize("w, count", [(17.60, 0), (17.61, 1)])
def test_tie_comes_just_before_the_ring_falls_short(w, count):
    cell, _ = draw("n", [2, 2], w=w, l=6.0)
    assert len(tie_rows(cell)) == count


def test_ring_alone_holds_one_step_further(monkeypatch):
    monkeypatch.setattr(mirror, "tie_gaps", lambda *sizes: [])
    cell, _ = draw("n", [2, 2], w=17.61, l=6.0)
    assert guard_ring.untied(cell).is_empty()


@pytest.mark.parametrize("w", [17.62, 20.0])
def test_mirror_without_its_ties_is_refused_by_name(w, monkeypatch):
    monkeypatch.setattr(mirror, "tie_gaps", lambda *sizes: [])
    LAYOUTS.append(kit.new_layout())
    with pytest.raises(ValueError, match=r"N\+ diffusion at .* lies beyond the 20 um .*\(LU\.b\)"):
        mirror.mirror(LAYOUTS[-1], "n", [2, 2], w, 6.0, name="mirror_n_far")
    assert list(LAYOUTS[-1].each_cell()) == []


def test_pmos_mirror_draws_no_ties():
    cell, _ = draw("p", w=13.3, l=10.0)
    assert tie_rows(cell) == []