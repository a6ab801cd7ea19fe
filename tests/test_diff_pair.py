import re
from pathlib import Path

import klayout.db as db
import pytest

from layout import centroid, ring_problems, side_gates
from rapid_reset import cells, diff_pair, kit
from rapid_reset.devices import Device

ROOT = Path(__file__).resolve().parent.parent


LAYOUTS = []


def build(name):
    # the cell dies with its layout, so keep the layout for the session
    LAYOUTS.append(kit.new_layout())
    return cells.generate(LAYOUTS[-1], name)


def schematic_devices(name):
    text = (ROOT / "cells" / f"{name}.spice").read_text()
    body = re.search(rf"^\.subckt {name} (.*?)^\.ends", text, re.M | re.S | re.I)
    assert body, f"no subcircuit {name}"
    devices = []
    for line in body.group(1).splitlines()[1:]:
        if not line.strip() or line.startswith("*"):
            continue
        words = line.split()
        params = dict(word.split("=") for word in words[6:])
        assert "m" not in params, f"{words[0]} carries m="
        size = {key: float(value.rstrip("u")) for key, value in params.items() if key in ("w", "l")}
        devices.append(Device(words[0], words[5], size["w"], size["l"], int(params.get("ng", 1)), *words[1:5]))
    return devices


def comparable(devices):
    return sorted((d.model, d.w, d.l, d.ng, d.d, d.g, d.s, d.b) for d in devices if not d.shorted)


@pytest.mark.parametrize("name", ["pair_n", "pair_p"])
def test_devices_match_schematic(name):
    _, devices = build(name)
    assert comparable(devices) == comparable(schematic_devices(name))


@pytest.mark.parametrize("name, net", [("pair_n", "VSS"), ("pair_p", "W")])
def test_ring_closed_around_pair(name, net):
    cell, _ = build(name)
    assert ring_problems(cell, net) == []


def test_ring_with_gap_is_found():
    cell, _ = build("pair_n")
    layout = cell.layout()
    ring = max(cell.shapes(kit.layer(layout, "Activ.drawing")).each(), key=lambda shape: shape.bbox().width())
    box = ring.bbox()
    gap = db.Region(db.Box(box.center().x, box.bottom - 10, box.center().x + kit.GRID, box.top + 10))
    for name in ("Activ.drawing", "Metal1.drawing"):
        index = kit.layer(layout, name)
        remaining = db.Region(cell.shapes(index)) - gap
        cell.shapes(index).clear()
        cell.shapes(index).insert(remaining)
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
