import pytest

from layout import ring_problems
from rapid_reset import guard_ring, kit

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
