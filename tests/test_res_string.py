import klayout.db as db
import pytest

from layout import labels, region, ring_problems
from schematic import subcircuit, um
from rapid_reset import cells, kit, res_string
from rapid_reset.devices import Resistor

HEAD_LAYERS = ("GatPoly.drawing", "Cont.drawing", "Metal1.drawing", "Via1.drawing", "Metal2.drawing")
LAYOUTS = []


def draw(w=2.0, l=10.0, units=8, taps=(4,), dummies=True):
    # the cell dies with its layout, so keep the layout for the session
    LAYOUTS.append(kit.new_layout())
    return res_string.res_string(LAYOUTS[-1], w, l, units, list(taps), dummies=dummies)


def bodies(cell):
    return sorted((polygon.bbox() for polygon in region(cell, "PolyRes.drawing").each()), key=lambda box: box.left)


def head_depth(cell):
    """Depth of head plus stub below a body, from the PCell's own bottom head metal."""
    unit = next(inst.cell for inst in cell.each_inst() if inst.cell.basic_name() == "rppd")
    return -res_string._heads(unit)[0].bottom + kit.dbu(res_string.STUB)


def head_shapes(cell, body, side, space, depth):
    """Every head layer in the window beside one body end, moved so the body end sits at the origin, outward down."""
    left, right = body.left - space // 2, body.right + space // 2
    if side == "bottom":
        window = db.Box(left, body.bottom - depth, right, body.bottom)
        move = db.Trans(-body.left, -body.bottom)
    else:
        window = db.Box(left, body.top, right, body.top + depth)
        move = db.Trans(db.Trans.M0, db.Vector(-body.left, body.top))
    return tuple(frozenset(str(polygon) for polygon in (region(cell, name) & db.Region(window)).transformed(move).each())
                 for name in HEAD_LAYERS)


def head_problems(cell):
    boxes = bodies(cell)
    space = boxes[1].left - boxes[0].right
    depth = head_depth(cell)
    reference = head_shapes(cell, boxes[0], "bottom", space, depth)
    problems = []
    for number, body in enumerate(boxes):
        for side in ("bottom", "top"):
            if head_shapes(cell, body, side, space, depth) != reference:
                problems.append(f"body {number} {side}")
    return problems


def connected_bodies(cell, net):
    """Numbers of the bodies (left to right, dummies included) whose heads the Metal2 pin net reaches."""
    position = labels(cell, "Metal2")[net]
    metal2 = [polygon for polygon in region(cell, "Metal2.drawing").each() if polygon.inside(position)]
    assert len(metal2) == 1, f"no Metal2 under label {net}"
    cuts = region(cell, "Via1.drawing").interacting(db.Region(metal2[0]))
    metal1 = region(cell, "Metal1.drawing").interacting(cuts)
    heads = region(cell, "GatPoly.drawing").interacting(region(cell, "Cont.drawing").interacting(metal1))
    boxes = bodies(cell)
    reached = set()
    for head in heads.each():
        matches = [number for number, body in enumerate(boxes) if head.bbox().left == body.left and head.bbox().right == body.right]
        assert len(matches) == 1, f"head {head.bbox()} lies under no body"
        reached.add(matches[0])
    return reached


def schematic_devices(name):
    ports, instances = subcircuit(name)
    devices = []
    for words, params in instances:
        assert words[4] == "rppd", f"{words[0]} is a {words[4]}"
        devices.append(Resistor(words[0], words[4], um(params["w"]), um(params["l"]), *words[1:4], b=int(params["b"])))
    return ports, devices


def comparable(devices):
    return sorted((d.model, d.w, d.l, d.b, tuple(sorted((d.plus, d.minus))), d.bulk) for d in devices if not d.shorted)


# layout

@pytest.mark.parametrize("sizes", [
    dict(),
    dict(w=0.5, l=0.5, units=3, taps=(1, 2)),
    dict(w=0.505, l=3.3, units=5, taps=(4, 1), dummies=False),
])
def test_every_head_alike(sizes):
    cell, _ = draw(**sizes)
    assert head_problems(cell) == []


def test_changed_stub_is_found():
    cell, _ = draw()
    body = bodies(cell)[5]
    notch = db.Box(body.left, body.bottom - head_depth(cell), body.left + 100, body.bottom - head_depth(cell) + 100)
    index = kit.layer(cell.layout(), "Metal1.drawing")
    remaining = db.Region(cell.shapes(index)) - db.Region(notch)
    cell.shapes(index).clear()
    cell.shapes(index).insert(remaining)
    assert head_problems(cell) == ["body 5 bottom"]


@pytest.mark.parametrize("units, dummies", [(8, True), (3, True), (4, False)])
def test_units_at_one_pitch_in_one_orientation(units, dummies):
    cell, devices = draw(units=units, taps=(1,), dummies=dummies)
    placed = [inst for inst in cell.each_inst() if inst.cell.basic_name() == "rppd"]
    assert len({inst.cell_index for inst in placed}) == 1
    assert {(inst.trans.rot, inst.trans.is_mirror()) for inst in placed} == {(0, False)}
    boxes = bodies(cell)
    assert len(boxes) == len(devices) == units + 2 * dummies
    assert len({box.bottom for box in boxes}) == len({box.top for box in boxes}) == 1
    assert len({second.left - first.left for first, second in zip(boxes, boxes[1:])}) == 1


@pytest.mark.parametrize("units, taps", [(8, (4,)), (8, (1, 7)), (5, (4, 2)), (5, (2, 4)), (3, (1, 2)), (2, (1,))])
@pytest.mark.parametrize("dummies", [True, False])
def test_taps_on_metal2_at_their_nodes(units, taps, dummies):
    cell, _ = draw(w=0.5, l=2.0, units=units, taps=taps, dummies=dummies)
    offset = 1 if dummies else 0
    assert set(labels(cell, "Metal2")) == {"A", "B"} | {f"T{node}" for node in taps}
    assert labels(cell, "Metal1").keys() == {"VSS"}
    for node in taps:
        assert connected_bodies(cell, f"T{node}") == {node - 1 + offset, node + offset}
    assert connected_bodies(cell, "A") == {offset}
    assert connected_bodies(cell, "B") == {units - 1 + offset}


def test_drawn_sizes_in_device_list():
    cell, devices = draw(w=0.503, l=3.301, units=4, taps=(2,))
    for body, device in zip(bodies(cell), devices):
        assert (body.width() / 1000, body.height() / 1000) == (device.w, device.l) == (0.505, 3.305)


@pytest.mark.parametrize("dummies", [True, False])
def test_string_sits_on_substrate_in_a_closed_bulk_ring(dummies):
    cell, devices = draw(dummies=dummies)
    assert ring_problems(cell, "VSS") == []
    assert region(cell, "NWell.drawing").is_empty()
    assert {device.bulk for device in devices} == {"VSS"}
    shorted = [device for device in devices if device.shorted]
    assert len(shorted) == (2 if dummies else 0)
    assert all(device.plus == device.minus == "VSS" for device in shorted)


# refusals

@pytest.mark.parametrize("sizes, word", [
    (dict(w=0.495), r"^w="),
    (dict(w=float("nan")), r"^w="),
    (dict(w="2"), r"^w="),
    (dict(l=0.495), r"^l="),
    (dict(l=-1.0), r"^l="),
    (dict(units=1), r"^units="),
    (dict(units=8.0), r"^units="),
    (dict(taps=[0]), r"^taps"),
    (dict(taps=[8]), r"^taps"),
    (dict(taps=[4, 4]), r"^taps"),
    (dict(taps=[4.0]), r"^taps"),
    (dict(taps=[True]), r"^taps"),
    (dict(taps="4"), r"^taps"),
    (dict(taps=4), r"^taps"),
    (dict(taps=None), r"^taps"),
    (dict(bulk="T4"), r"^bulk"),
    (dict(bulk=""), r"^bulk"),
])
def test_refusals_name_the_parameter(sizes, word):
    arguments = dict(w=2.0, l=10.0, units=8, taps=[4]) | sizes
    with pytest.raises(ValueError, match=word):
        res_string.res_string(kit.new_layout(), **arguments)


def test_kit_minimum_is_accepted():
    assert kit.length("rppd_minW") == kit.length("rppd_minL") == 0.5
    _, devices = draw(w=0.5, l=0.5, units=2, taps=())
    assert [(device.w, device.l) for device in devices] == [(0.5, 0.5)] * 4


# schematic

def test_devices_match_schematic():
    LAYOUTS.append(kit.new_layout())
    cell, devices = cells.generate(LAYOUTS[-1], "res_string")
    ports, drawn = schematic_devices("res_string")
    assert comparable(devices) == comparable(drawn)
    assert set(ports) == set(labels(cell, "Metal1")) | set(labels(cell, "Metal2"))
    assert len(drawn) == sum(not device.shorted for device in devices) == 8


def test_changed_schematic_differs():
    _, devices = draw()
    _, drawn = schematic_devices("res_string")
    longer = [Resistor(d.name, d.model, d.w, d.l + 0.005 * (d.name == "XR5"), d.plus, d.minus, d.bulk, d.b) for d in drawn]
    assert comparable(devices) == comparable(drawn)
    assert comparable(devices) != comparable(longer)
