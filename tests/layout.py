from typing import NamedTuple

import klayout.db as db

from rapid_reset import kit, route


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


class MetalNet(NamedTuple):
    labels: set
    shapes: dict


def extract(cell):
    """Flat netlist of Metal1 to TopMetal1 joined through their cuts; returns the extractor and the metal regions."""
    layout = cell.layout()
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    metals = {metal: extractor.make_layer(kit.layer(layout, f"{metal}.drawing"), metal) for metal in route.LEVELS}
    for metal in route.LEVELS:
        extractor.connect(metals[metal])
    for lower, upper, name in zip(route.LEVELS, route.LEVELS[1:], route.CUTS):
        cut = extractor.make_layer(kit.layer(layout, f"{name}.drawing"), name)
        extractor.connect(cut)
        extractor.connect(metals[lower], cut)
        extractor.connect(cut, metals[upper])
    extractor.extract_netlist()
    return extractor, metals


def net_at(extractor, metals, metal, point):
    net = extractor.probe_net(metals[metal], point)
    return None if net is None else net.cluster_id


def metal_nets(cell):
    """Every net of the cell's metals with the label texts that sit on it and its merged shapes per level."""
    extractor, metals = extract(cell)
    circuit = next(extractor.netlist().each_circuit_top_down())
    nets = {}
    for net in circuit.each_net():
        shapes = {metal: extractor.shapes_of_net(net, region, True).merged() for metal, region in metals.items()}
        nets[net.cluster_id] = MetalNet(set(), {metal: shape for metal, shape in shapes.items() if not shape.is_empty()})

    # a label belongs to the net of the metal under it on its own level
    for metal in route.LEVELS:
        for purpose in ("pin", "text"):
            for text in db.Texts(cell.begin_shapes_rec(kit.layer(cell.layout(), f"{metal}.{purpose}"))).each():
                key = net_at(extractor, metals, metal, text.position())
                if key in nets:
                    nets[key].labels.add(text.string)
    return list(nets.values())


def connected(cell, a, b):
    """Whether the pins a and b, each (metal, point), are on one net of the drawn cell."""
    extractor, metals = extract(cell)
    first = net_at(extractor, metals, *a)
    return first is not None and first == net_at(extractor, metals, *b)


def shorted_labels(cell):
    """Groups of different label texts that land on one net, sorted; empty when no two labels short."""
    return sorted(tuple(sorted(net.labels)) for net in metal_nets(cell) if len(net.labels) > 1)
