import klayout.db as db
import pytest

from layout import ring_problems
from rapid_reset import cells, guard_ring, kit

LAYOUTS = []


@pytest.mark.parametrize("kind", ["p", "n"])
def test_ring_cell_is_closed_and_labelled(kind):
    LAYOUTS.append(kit.new_layout())
    cell, devices = guard_ring.guard_ring(LAYOUTS[-1], kind, (0, 0, 5, 3), 0.6, "TIE")
    assert devices == []
    assert ring_problems(cell, "TIE") == []


@pytest.mark.parametrize("kind", ["p", "n"])
def test_narrow_ring_names_width(kind):
    with pytest.raises(ValueError, match="width"):
        guard_ring.guard_ring(kit.new_layout(), kind, (0, 0, 5, 3), 0.25, "TIE")


def test_small_box_names_box():
    with pytest.raises(ValueError, match="box"):
        guard_ring.guard_ring(kit.new_layout(), "p", (0, 0, 0.2, 3), 0.6, "TIE")


def test_unknown_kind():
    with pytest.raises(ValueError, match="kind"):
        guard_ring.guard_ring(kit.new_layout(), "x", (0, 0, 5, 3), 0.6, "TIE")


@pytest.mark.parametrize("side", [0.3, 0.6, 0.65])
@pytest.mark.parametrize("kind", ["p", "n"])
def test_box_without_room_for_contacts_names_box(kind, side):
    with pytest.raises(ValueError, match=r"box .* at least 0.7 um"):
        guard_ring.guard_ring(kit.new_layout(), kind, (0, 0, side, side), 0.3, "TIE")


@pytest.mark.parametrize("width", [0.3, 0.6])
@pytest.mark.parametrize("kind", ["p", "n"])
def test_smallest_box_draws_closed(kind, width):
    assert guard_ring.minimum_box() == 700
    LAYOUTS.append(kit.new_layout())
    cell, _ = guard_ring.guard_ring(LAYOUTS[-1], kind, (0, 0, 0.7, 0.7), width, "TIE")
    assert ring_problems(cell, "TIE") == []


# latch-up reach

def diffusion(boxes, inner=(0, 0, 60, 60)):
    """A cell with P+ diffusion boxes (um) inside the box inner; returns (cell, inner in database units)."""
    LAYOUTS.append(kit.new_layout())
    cell = LAYOUTS[-1].create_cell("pplus")
    for box in boxes:
        drawn = db.Box(*(kit.dbu(value) for value in box))
        for name in ("Activ.drawing", "pSD.drawing"):
            cell.shapes(kit.layer(cell.layout(), name)).insert(drawn)
    return cell, db.Box(*(kit.dbu(value) for value in inner))


@pytest.mark.parametrize("boxes", [[(5, 5, 6, 6), (19, 25, 20, 26)], [(19, 25, 20, 26), (5, 5, 6, 6)]])
def test_reach_is_the_farthest_diffusion(boxes):
    cell, inner = diffusion(boxes)
    assert guard_ring.tie_reach(cell, inner) == 20000


@pytest.mark.parametrize("box, reach", [((28, 2, 32, 3), 3000), ((2, 28, 3, 32), 3000), ((50, 29, 51, 31), 10000),
                                        ((29, 50, 31, 51), 10000)])
def test_reach_takes_the_nearest_side(box, reach):
    cell, inner = diffusion([box])
    assert guard_ring.tie_reach(cell, inner) == reach


def test_reach_ignores_n_diffusion():
    cell, inner = diffusion([])
    cell.shapes(kit.layer(cell.layout(), "Activ.drawing")).insert(db.Box(29000, 29000, 31000, 31000))
    assert guard_ring.tie_reach(cell, inner) == 0


@pytest.mark.parametrize("edge, refused", [(19.995, False), (20.005, True)])
def test_reach_just_inside_and_past_the_kit_limit(edge, refused):
    assert kit.drc_rule("LU_a") == 20
    cell, inner = diffusion([(18, 18, edge, edge)])
    if refused:
        with pytest.raises(ValueError, match=r"20\.005 um inside the ntap ring, beyond the 20 um .*\(LU\.a\)"):
            guard_ring.draw(cell, "n", inner, 600, "W")
    else:
        guard_ring.draw(cell, "n", inner, 600, "W")


# substrate tie reach of N+ diffusion (LU.b)

def nplus(boxes, ties=(), inner=(0, 0, 60, 60)):
    """A cell with N+ diffusion boxes and ptap boxes (um) inside the box inner; returns (cell, inner in database units)."""
    LAYOUTS.append(kit.new_layout())
    cell = LAYOUTS[-1].create_cell("nplus")
    for box in boxes:
        cell.shapes(kit.layer(cell.layout(), "Activ.drawing")).insert(db.Box(*(kit.dbu(value) for value in box)))
    for box in ties:
        drawn = db.Box(*(kit.dbu(value) for value in box))
        for name in ("Activ.drawing", "pSD.drawing"):
            cell.shapes(kit.layer(cell.layout(), name)).insert(drawn)
    return cell, db.Box(*(kit.dbu(value) for value in inner))


@pytest.mark.parametrize("edge, refused", [(19.995, False), (20.005, True)])
def test_substrate_reach_just_inside_and_past_the_kit_limit(edge, refused):
    assert kit.drc_rule("LU_b") == 20
    cell, inner = nplus([(18, 18, edge, edge)])
    if refused:
        with pytest.raises(ValueError, match=r"x 20 to 20\.005 um, y 20 to 20\.005 um lies beyond the 20 um .*\(LU\.b\)"):
            guard_ring.draw(cell, "p", inner, 600, "VSS")
    else:
        guard_ring.draw(cell, "p", inner, 600, "VSS")


@pytest.mark.parametrize("boxes", [[(5, 5, 6, 6), (29, 29, 31, 31)], [(29, 29, 31, 31), (5, 5, 6, 6)]])
def test_substrate_reach_names_the_far_diffusion(boxes):
    cell, inner = nplus(boxes)
    with pytest.raises(ValueError, match=r"x 29 to 31 um, y 29 to 31 um .*\(LU\.b\)"):
        guard_ring.draw(cell, "p", inner, 600, "VSS")


def test_every_part_of_a_diffusion_is_held():
    # the strip's end lies within reach of the ring, its middle does not
    cell, inner = nplus([(1, 29, 59, 31)])
    with pytest.raises(ValueError, match=r"\(LU\.b\)"):
        guard_ring.draw(cell, "p", inner, 600, "VSS")


def test_inner_substrate_tie_is_credited():
    cell, inner = nplus([(29, 29, 31, 31)], ties=[(29, 27, 31, 28)])
    guard_ring.draw(cell, "p", inner, 600, "VSS")


def test_ntap_is_not_held_to_the_substrate_reach():
    cell, inner = nplus([(29, 29, 31, 31)])
    cell.shapes(kit.layer(cell.layout(), "NWell.drawing")).insert(db.Box(28000, 28000, 32000, 32000))
    guard_ring.draw(cell, "p", inner, 600, "VSS")


def test_untied_without_any_tie_is_all_of_the_diffusion():
    cell, _ = nplus([(1, 1, 2, 2), (40, 40, 41, 41)])
    assert guard_ring.untied(cell).area() == 2_000_000


def test_missing_substrate_reach_rule_is_a_kit_error(monkeypatch):
    monkeypatch.setattr(kit, "drc_rules", lambda kit=None: {"LU_a": 20.0})
    cell, inner = nplus([(29, 29, 31, 31)])
    with pytest.raises(kit.KitError, match="LU_b"):
        guard_ring.draw(cell, "p", inner, 600, "VSS")


@pytest.mark.parametrize("name", sorted(cells.CELLS))
def test_every_layout_ties_all_its_n_diffusion(name):
    LAYOUTS.append(kit.new_layout())
    cell, _ = cells.generate(LAYOUTS[-1], name)
    assert guard_ring.untied(cell).is_empty()


def test_missing_reach_rule_is_a_kit_error(monkeypatch):
    monkeypatch.setattr(kit, "drc_rules", lambda kit=None: {"Mim_gR": 174800.0})
    cell, inner = diffusion([(29, 29, 31, 31)])
    with pytest.raises(kit.KitError, match="LU_a"):
        guard_ring.draw(cell, "n", inner, 600, "W")
