import klayout.db as db
import pytest
from layout import connected, drc_items, metal_nets, region, shorted_labels

from rapid_reset import kit, route

START = db.Point(0, 0)
END = db.Point(6000, 9000)

# keyword arguments of connect and the end point of each shape
SHAPES = {
    "straight_vertical": (dict(shape="straight"), db.Point(0, 9000)),
    "straight_horizontal": (dict(shape="straight"), db.Point(6000, 0)),
    "L_vertical": (dict(shape="L"), END),
    "L_horizontal": (dict(shape="L", first="horizontal"), END),
    "U_vertical": (dict(shape="U", bend=12000), END),
    "U_horizontal": (dict(shape="U", bend=-4000, first="horizontal"), END),
}
PINS = [("Metal1", "Metal5"), ("Metal2", "TopMetal1"), ("Metal5", "Metal1"), ("TopMetal1", "Metal2")]

# enclosure of each cut by the metal below and the metal above
ENCLOSURES = {"Via1": ("V1_c1", "V1_c1"), "Via2": ("Vn_c1", "Vn_c1"), "Via3": ("Vn_c1", "Vn_c1"),
              "Via4": ("Vn_c1", "Vn_c1"), "TopVia1": ("TV1_c", "TV1_d")}
AREAS = {"Metal1": "M1_d", "Metal2": "Mn_d", "Metal3": "Mn_d", "Metal4": "Mn_d", "Metal5": "Mn_d"}


def labelled_pin(cell, metal, point, net):
    half = route.least_side(metal) // 2
    route.pin(cell, metal, db.Box(point.x - half, point.y - half, point.x + half, point.y + half), net)


@pytest.fixture
def layout():
    return kit.new_layout()


def routed(layout, shape, pins):
    arguments, end = SHAPES[shape]
    cell = layout.create_cell(f"route_{shape}")
    labelled_pin(cell, pins[0], START, "A")
    labelled_pin(cell, pins[1], end, "B")
    route.connect(cell, (pins[0], START), (pins[1], end), 200, **arguments)
    return cell, (pins[0], START), (pins[1], end)


CASES = [(shape, pins) for shape in SHAPES for pins in PINS]
IDS = [f"{shape}-{pins[0]}-{pins[1]}" for shape, pins in CASES]


@pytest.mark.parametrize("shape, pins", CASES, ids=IDS)
def test_route_joins_pins(shape, pins, layout):
    cell, start, end = routed(layout, shape, pins)
    assert connected(cell, start, end)
    nets = [net for net in metal_nets(cell) if net.labels]
    assert [net.labels for net in nets] == [{"A", "B"}]


@pytest.mark.parametrize("shape, pins", CASES, ids=IDS)
def test_route_geometry(shape, pins, layout):
    cell, _, _ = routed(layout, shape, pins)
    for index in layout.layer_indexes():
        for item in cell.shapes(index).each():
            box = item.bbox()
            assert all(value % kit.GRID == 0 for value in (box.left, box.bottom, box.right, box.top))

    for metal in route.LEVELS:
        metal_region = region(cell, f"{metal}.drawing")
        assert metal_region.width_check(route.width(metal)).is_empty(), metal
        if metal in AREAS:
            least = kit.rule(AREAS[metal]) / kit.DBU ** 2
            assert metal_region.with_area(0, least, False).is_empty(), metal

    for lower, upper, cut in zip(route.LEVELS, route.LEVELS[1:], route.CUTS):
        cuts = region(cell, f"{cut}.drawing")
        for metal, rule in zip((lower, upper), ENCLOSURES[cut]):
            metal_region = region(cell, f"{metal}.drawing")
            assert (cuts - metal_region).is_empty(), (cut, metal)
            assert metal_region.enclosing_check(cuts, kit.dbu(kit.rule(rule))).is_empty(), (cut, metal)


def test_missing_cut_opens_route(layout):
    cell, start, end = routed(layout, "L_vertical", ("Metal1", "Metal5"))
    layer = kit.layer(layout, "Via3.drawing")
    corner = db.Box(START.x - 500, END.y - 500, START.x + 500, END.y + 500)
    cuts = [shape for shape in cell.shapes(layer).each() if shape.bbox().inside(corner)]
    assert cuts
    for shape in cuts:
        cell.shapes(layer).erase(shape)
    assert not connected(cell, start, end)


def crossing_wires(layout, upper):
    cell = layout.create_cell("crossing")
    route.wire(cell, "Metal2", db.Point(0, 1000), db.Point(4000, 1000), 200)
    route.wire(cell, upper, db.Point(2000, 0), db.Point(2000, 4000), 200)
    labelled_pin(cell, "Metal2", db.Point(0, 1000), "A")
    labelled_pin(cell, upper, db.Point(2000, 4000), "B")
    return cell


def test_overlapping_wires_short_their_labels(layout):
    assert shorted_labels(crossing_wires(layout, "Metal2")) == [("A", "B")]


def test_crossing_levels_without_cut_do_not_short(layout):
    assert shorted_labels(crossing_wires(layout, "Metal3")) == []


def test_pin_off_metal_is_not_connected(layout):
    cell, start, _ = routed(layout, "straight_vertical", ("Metal1", "Metal5"))
    assert not connected(cell, start, ("Metal5", db.Point(3000, 3000)))


def test_stack_least_box_holds_one_cut(layout):
    cell = layout.create_cell("stack")
    side = route.via_size()
    assert route.stack(cell, "Metal1", "Metal2", db.Box(0, 0, side, side)).width() >= side
    with pytest.raises(ValueError, match="cannot hold"):
        route.stack(cell, "Metal1", "Metal2", db.Box(0, 0, side - 10, side))


def test_stack_grows_top_metal(layout):
    cell = layout.create_cell("stack")
    box = route.stack(cell, "Metal5", "TopMetal1", db.Box(0, 0, 620, 620))
    assert box.width() >= route.width("TopMetal1") == 1640
    assert box.center() == db.Point(310, 310)


def test_stack_top_metal_encloses_wide_cut_array(layout):
    cell = layout.create_cell("stack")
    route.stack(cell, "Metal5", "TopMetal1", db.Box(0, 0, 2300, 2300))
    cuts = region(cell, "TopVia1.drawing")
    assert cuts.count() == 9
    enclosure = kit.dbu(kit.rule("TV1_d"))
    assert region(cell, "TopMetal1.drawing").enclosing_check(cuts, enclosure).is_empty()


def test_wire_width_limit(layout):
    cell = layout.create_cell("wire")
    least = route.width("Metal3")
    assert route.wire(cell, "Metal3", db.Point(0, 0), db.Point(0, 1000), least) == db.Box(-100, -100, 100, 1100)
    with pytest.raises(ValueError, match="under the minimum"):
        route.wire(cell, "Metal3", db.Point(0, 0), db.Point(0, 1000), least - 2 * kit.GRID)
    with pytest.raises(ValueError, match="off the"):
        route.wire(cell, "Metal3", db.Point(0, 0), db.Point(0, 1000), least + kit.GRID)


@pytest.mark.parametrize("call, message", [
    (lambda cell: route.connect(cell, ("Metal1", db.Point(0, 3)), ("Metal5", END), 200), "off the"),
    (lambda cell: route.connect(cell, ("Metal1", START), ("Metal5", END), 200, shape="U", bend=12002), "off the"),
    (lambda cell: route.connect(cell, ("Metal1", START), ("Metal5", END), 200, shape="straight"), "share neither"),
    (lambda cell: route.wire(cell, "Metal3", START, END, 200), "diagonal"),
    (lambda cell: route.connect(cell, ("Metal1", START), ("Metal5", END), 200, shape="U"), "needs bend"),
    (lambda cell: route.connect(cell, ("Metal1", START), ("Metal5", END), 200, shape="Z"), "shape"),
    (lambda cell: route.connect(cell, ("Metal1", START), ("Metal5", END), 200, first="diagonal"), "first"),
    (lambda cell: route.stack(cell, "Metal3", "Metal2", db.Box(0, 0, 1000, 1000)), "lies above"),
    (lambda cell: route.connect(cell, ("Metal1", START), ("Metal5", END), 190), "under the minimum"),
    (lambda cell: route.connect(cell, ("Metal1", START), ("Metal5", END), 205), "off the"),
    (lambda cell: route.connect(cell, ("Metal7", START), ("Metal5", END), 200), "unknown metal"),
    (lambda cell: route.connect(cell, ("Metal1", START), ("Metal5", END), 200, vertical="nokit"), "unknown metal"),
    (lambda cell: route.stack(cell, "Metal1", "TopMetal2", db.Box(0, 0, 1000, 1000)), "unknown metal"),
    (lambda cell: route.width("GatPoly"), "unknown metal"),
], ids=["off-grid point", "off-grid bend", "diagonal straight", "diagonal wire", "U without bend", "unknown shape",
        "unknown first", "lower above upper", "width under minimum", "odd width", "unknown pin metal",
        "unknown leg metal", "unknown stack level", "unknown width metal"])
def test_refusals_draw_nothing(call, message, layout):
    cell = layout.create_cell("refused")
    with pytest.raises(ValueError, match=message):
        call(cell)
    assert cell.bbox().empty()


def test_missing_rule_is_a_kit_error(monkeypatch):
    rules = dict(kit.rules())
    del rules["Mn_a"]
    monkeypatch.setattr(kit, "rules", lambda kit=None: rules)
    with pytest.raises(kit.KitError, match="Mn_a"):
        route.width("Metal3")
    assert route.width("Metal1") == 160


def test_routes_pass_kit_drc(layout, tmp_path):
    top = layout.create_cell("routes")
    for number, shape in enumerate(SHAPES):
        cell, _, _ = routed(layout, shape, PINS[number % len(PINS)])
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(number * 30000, 10000)))
    layout.write(str(tmp_path / "routes.gds"))
    assert drc_items(tmp_path / "routes.gds", "routes", tmp_path / "drc") == (0, {})


def test_kit_drc_finds_stack_under_minimum_area(layout, tmp_path, monkeypatch):
    monkeypatch.setattr(route, "least_side", route.width)
    top = layout.create_cell("routes")
    routed(layout, "L_vertical", ("Metal1", "Metal5"))
    top.insert(db.CellInstArray(layout.cell("route_L_vertical").cell_index(), db.Trans()))
    layout.write(str(tmp_path / "routes.gds"))
    code, items = drc_items(tmp_path / "routes.gds", "routes", tmp_path / "drc")
    assert code != 0 and {"M1.d", "M2.d", "M5.d"} <= set(items)
