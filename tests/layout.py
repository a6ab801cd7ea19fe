import klayout.db as db

from rapid_reset import kit


def region(cell, name, recursive=True):
    index = kit.layer(cell.layout(), name)
    shapes = cell.begin_shapes_rec(index) if recursive else cell.shapes(index)
    return db.Region(shapes).merged()


def labels(cell, metal):
    index = kit.layer(cell.layout(), f"{metal}.pin")
    return {shape.text_string: shape.text_pos for shape in cell.shapes(index).each() if shape.is_text()}


def gates(cell):
    return region(cell, "GatPoly.drawing") & region(cell, "Activ.drawing")


def ring_problems(cell, net):
    """Reasons why the cell has no closed, labelled tap ring around every gate; empty when it has one."""
    problems = []
    active = region(cell, "Activ.drawing", recursive=False)
    rings = [polygon for polygon in active.each() if polygon.holes() == 1]
    if len(rings) != 1:
        return [f"{len(rings)} closed diffusion rings in the top cell, expected 1"]
    ring = rings[0]
    hole = db.Region(db.Polygon(list(ring.each_point_hole(0))))
    outside = gates(cell) - hole
    if not outside.is_empty():
        problems.append(f"{outside.count()} gate areas lie outside the ring")

    metal = region(cell, "Metal1.drawing", recursive=False)
    strap = metal.interacting(db.Region(ring))
    closed = [polygon for polygon in strap.each() if polygon.holes() >= 1]
    if len(closed) != 1:
        problems.append("the Metal1 strap over the ring is not one closed shape")
    position = labels(cell, "Metal1").get(net)
    if position is None:
        problems.append(f"no Metal1 label {net}")
    elif not any(polygon.inside(position) for polygon in strap.each()):
        problems.append(f"label {net} is not on the ring strap")
    return problems


def centroid(area):
    total = 0
    x = y = 0.0
    for polygon in area.each():
        for trapezoid in db.Region(polygon).decompose_trapezoids_to_region().each():
            box = trapezoid.bbox()
            share = box.area()
            total += share
            x += box.center().x * share
            y += box.center().y * share
    return (x / total, y / total), total


def side_gates(cell, net):
    """Channel areas whose poly reaches the contacts under the gate bus labelled net."""
    position = labels(cell, "Metal1")[net]
    bus = region(cell, "Metal1.drawing", recursive=False)
    bus = db.Region([polygon for polygon in bus.each() if polygon.inside(position)])
    cuts = region(cell, "Cont.drawing", recursive=False) & bus
    poly = region(cell, "GatPoly.drawing").interacting(cuts)
    return poly & region(cell, "Activ.drawing")


def cut_ring_gap(cell):
    """Cuts one grid step out of the widest Activ shape and its Metal1 strap, across its full height."""
    layout = cell.layout()
    ring = max(cell.shapes(kit.layer(layout, "Activ.drawing")).each(), key=lambda shape: shape.bbox().width())
    box = ring.bbox()
    gap = db.Region(db.Box(box.center().x, box.bottom - 10, box.center().x + kit.GRID, box.top + 10))
    for name in ("Activ.drawing", "Metal1.drawing"):
        index = kit.layer(layout, name)
        remaining = db.Region(cell.shapes(index)) - gap
        cell.shapes(index).clear()
        cell.shapes(index).insert(remaining)


def widen_pcells(monkeypatch):
    """Makes kit.pcell draw every device two grid steps wider than asked."""
    original = kit.pcell

    def wider(layout, name, **params):
        params["w"] = kit.microns(kit.dbu(float(params["w"].rstrip("u"))) + 2 * kit.GRID)
        return original(layout, name, **params)

    monkeypatch.setattr(kit, "pcell", wider)
