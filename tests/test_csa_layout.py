import io
from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

from layout import metal_nets, pin_names, region
from schematic import cell_devices, comparable
from rapid_reset import csa, kit, sizecheck

ROOT = Path(__file__).resolve().parent.parent
LAYOUTS = []


@pytest.fixture(scope="module")
def drawn():
    LAYOUTS.append(kit.new_layout())
    return csa.csa(LAYOUTS[-1])


def test_devices_match_the_schematic(drawn):
    _, devices = drawn
    assert comparable(devices) == comparable(cell_devices("csa"))


def test_only_the_ports_are_pins(drawn):
    cell, _ = drawn
    assert pin_names(cell) == set(csa.PORTS)


def test_every_label_on_its_own_net(drawn):
    cell, _ = drawn
    nets = metal_nets(cell)
    shorted = [sorted(net.labels) for net in nets if len(net.labels) > 1]
    assert shorted == []
    named = Counter(label for net in nets for label in net.labels)
    # a net labelled twice is split: its two pieces are not joined in metal
    split = [label for label, count in named.items() if count > 1 and label not in ("VDD", "VSS", "TAIL")]
    assert split == []


def test_in_is_crossed_by_no_other_wire(drawn):
    cell, _ = drawn
    nets = metal_nets(cell)
    wire = next(net for net in nets if "IN" in net.labels)
    path = db.Region()
    for metal in ("Metal3", "Metal4"):
        path += wire.shapes.get(metal, db.Region())
    rings = db.Region([polygon for polygon in region(cell, "Metal1.drawing").each() if polygon.holes()])
    crossing = db.Region()
    for net in nets:
        if net is wire:
            continue
        for metal, shapes in net.shapes.items():
            found = shapes & path
            if metal == "Metal1":
                found -= rings
            crossing += found
    assert crossing.is_empty(), f"{crossing.count()} crossings, first at {crossing.bbox()}"


def test_in_is_short(drawn):
    cell, _ = drawn
    wire = next(net for net in metal_nets(cell) if "IN" in net.labels)
    assert wire.shapes["Metal4"].bbox().width() < kit.dbu(80.0)


def test_pair_equals_the_sizing_result(drawn, tmp_path):
    cell, _ = drawn
    path = tmp_path / "csa.gds"
    cell.write(str(path))
    assert sizecheck.check(path, ROOT / "sizing" / "result.toml", out=io.StringIO())
