import os
import subprocess
import sys
from collections import Counter
from pathlib import Path
from typing import NamedTuple

import klayout.db as db
import klayout.rdb as rdb

from rapid_reset import kit, route, sizecheck


def region(cell, name, recursive=True):
    index = kit.layer(cell.layout(), name)
    shapes = cell.begin_shapes_rec(index) if recursive else cell.shapes(index)
    return db.Region(shapes).merged()


def labels(cell, metal):
    index = kit.layer(cell.layout(), f"{metal}.pin")
    return {shape.text_string: shape.text_pos for shape in cell.shapes(index).each() if shape.is_text()}


def pin_names(cell):
    """Texts on the pin layers of Metal1 to TopMetal1, the cell's and its sub-cells'."""
    names = set()
    for metal in route.LEVELS:
        for text in db.Texts(cell.begin_shapes_rec(kit.layer(cell.layout(), f"{metal}.pin"))).each():
            names.add(text.string)
    return names


def gates(cell):
    return region(cell, "GatPoly.drawing") & region(cell, "Activ.drawing")


def closed_rings(cell):
    """Diffusion polygons of the top cell that enclose one hole."""
    active = region(cell, "Activ.drawing", recursive=False)
    return [polygon for polygon in active.each() if polygon.holes() == 1]


def ring_hole(cell):
    """Inner box of the one closed diffusion ring in the top cell."""
    rings = closed_rings(cell)
    assert len(rings) == 1, f"{len(rings)} closed diffusion rings in {cell.name}"
    return db.Polygon(list(rings[0].each_point_hole(0))).bbox()


def ring_problems(cell, net):
    """Reasons why the cell has no closed, labelled tap ring around every gate; empty when it has one."""
    problems = []
    rings = closed_rings(cell)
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


def chain(cell, names):
    """Flat netlist of the drawn layers, each joined to the next; returns the extractor and the regions by name."""
    layout = cell.layout()
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    layers = {name: extractor.make_polygon_layer(kit.layer(layout, name), name) for name in names}
    for name in names:
        extractor.connect(layers[name])
    for lower, upper in zip(names, names[1:]):
        extractor.connect(layers[lower], layers[upper])
    extractor.extract_netlist()
    return extractor, layers


def extract(cell):
    """Flat netlist of Metal1 to TopMetal1 joined through their cuts; returns the extractor and the metal regions."""
    names = [name for pair in zip(route.LEVELS, route.CUTS + ("",)) for name in pair if name]
    extractor, layers = chain(cell, [f"{name}.drawing" for name in names])
    return extractor, {metal: layers[f"{metal}.drawing"] for metal in route.LEVELS}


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
# wiring traced from poly to Metal4; diffusion is left out so that sources and drains stay apart
CONDUCTORS = ("GatPoly.drawing", "Cont.drawing", "Metal1.drawing", "Via1.drawing", "Metal2.drawing",
              "Via2.drawing", "Metal3.drawing", "Via3.drawing", "Metal4.drawing")


def trace(cell):
    return chain(cell, CONDUCTORS)


def labelled_net(cell, traced, metal, net):
    extractor, layers = traced
    position = labels(cell, metal).get(net)
    if position is None:
        return None
    return extractor.probe_net(layers[f"{metal}.drawing"], position)


def net_channels(cell, metal, net):
    """Channel areas under the poly of the net labelled on metal."""
    traced = trace(cell)
    found = labelled_net(cell, traced, metal, net)
    assert found is not None, f"no {metal} label {net} on {metal}"
    extractor, layers = traced
    return extractor.shapes_of_net(found, layers["GatPoly.drawing"], True) & region(cell, "Activ.drawing")


def reach_problems(cell, metal, nets):
    """Reasons why the nets labelled on metal are not each one separate piece reaching every row of gates; empty when they are."""
    traced = trace(cell)
    extractor, layers = traced
    rows = sorted({polygon.bbox().bottom for polygon in gates(cell).each()})
    diffusion = region(cell, "Activ.drawing")
    problems = []
    seen = {}
    for name in nets:
        net = labelled_net(cell, traced, metal, name)
        if net is None:
            problems.append(f"no {metal} label {name} on {metal}")
            continue
        if net.cluster_id in seen:
            problems.append(f"{name} is shorted to {seen[net.cluster_id]}")
        seen[net.cluster_id] = name

        # a row is reached through its channels (gates) or its contact columns (drains, tail)
        touched = extractor.shapes_of_net(net, layers["GatPoly.drawing"], True) + extractor.shapes_of_net(net, layers["Metal1.drawing"], True)
        reached = {polygon.bbox().bottom for polygon in (touched & diffusion).each()}
        missed = [row for row in rows if row not in reached]
        if missed:
            problems.append(f"{name} misses the rows at y = {', '.join(f'{row / 1000:g}' for row in missed)} um")
    return problems


def crossing_problems(cell, net, metals=("Metal2", "Metal3", "Metal4")):
    """Shapes of other nets over the footprint of the Metal3 pin labelled net; empty when there are none."""
    traced = trace(cell)
    extractor, layers = traced
    own = labelled_net(cell, traced, "Metal3", net)
    if own is None:
        return [f"no Metal3 label {net}"]
    position = labels(cell, "Metal3")[net]
    pins = cell.shapes(kit.layer(cell.layout(), "Metal3.pin"))
    trunk = db.Region([shape.bbox() for shape in pins.each() if not shape.is_text() and shape.bbox().contains(position)])
    problems = []
    for metal in metals:
        others = region(cell, f"{metal}.drawing") - extractor.shapes_of_net(own, layers[f"{metal}.drawing"], True)
        over = others & trunk
        if not over.is_empty():
            problems.append(f"{over.count()} {metal} shapes of other nets cross the {net} trunk")
    return problems


def cut_trunk(cell, net):
    """Cuts the Metal3 trunk labelled net one grid step above its lowest via pad."""
    layout = cell.layout()
    position = labels(cell, "Metal3")[net]
    pins = cell.shapes(kit.layer(layout, "Metal3.pin"))
    trunk = next(shape.bbox() for shape in pins.each() if not shape.is_text() and shape.bbox().contains(position))
    cuts = region(cell, "Via2.drawing") & db.Region(trunk)
    lowest = min(polygon.bbox().top for polygon in cuts.each()) + 2 * kit.dbu(kit.rule("Vn_c1"))
    index = kit.layer(layout, "Metal3.drawing")
    remaining = db.Region(cell.shapes(index)) - db.Region(db.Box(trunk.left - 10, lowest, trunk.right + 10, lowest + kit.GRID))
    cell.shapes(index).clear()
    cell.shapes(index).insert(remaining)


def drc_items(gds, top, folder):
    """Rule names and marker counts of the kit's DRC runner, main and extra decks, density left out."""
    runner = Path(os.environ.get("PDK_ROOT", "")) / kit.KIT / "libs.tech" / "klayout" / "tech" / "drc" / "run_drc.py"
    assert runner.is_file(), f"DRC runner {runner} is missing"
    run = subprocess.run([sys.executable, str(runner), f"--path={gds}", f"--topcell={top}", f"--run_dir={folder}",
                          "--no_density"], capture_output=True, text=True)
    reports = list(Path(folder).glob("*_full.lyrdb"))
    assert len(reports) == 1, run.stdout[-2000:] + run.stderr[-2000:]
    database = rdb.ReportDatabase("")
    database.load(str(reports[0]))
    categories = list(database.each_category())
    assert len(categories) > 100, f"only {len(categories)} rules in {reports[0]}"
    return run.returncode, {category.name(): category.num_items() for category in categories if category.num_items()}


def cell_drc_items(cell, folder):
    """drc_items() of one cell, written to its own GDS in folder."""
    gds = Path(folder) / f"{cell.name}.gds"
    cell.write(str(gds))
    return drc_items(gds, cell.name, Path(folder) / "drc")


def port_widths(terminals, ports):
    """Channel width on each port by model, length and terminal (gate, or source and drain); shorted dummies left out."""
    found = Counter()
    for model, w, l, gate, ends in terminals:
        if gate == ends[0] == ends[1]:
            continue
        for port in ports:
            if gate == port:
                found[port, model, round(l, 3), "gate"] += w
            if port in ends:
                found[port, model, round(l, 3), "source or drain"] += w
    return {key: round(width, 3) for key, width in found.items()}


def port_reach(cell, ports, path):
    """Nets carrying each port, and each MOS device as (model, W, L, gate, (source, drain)) with ports named, from the cell extracted as drawn.

    The extraction labels nets on a scratch copy, so the cell is written to path and read back."""
    cell.write(str(path))
    netlist = sizecheck.extract(*sizecheck.read(path))
    circuit = next(netlist.each_circuit_top_down())

    def port(net):
        names = (net.name or "").split(",") if net else []
        return next((name for name in names if name in ports), None)

    carried = Counter(port(net) for net in circuit.each_net())
    terminals = []
    for device in circuit.each_device():
        gate, source, drain = (device.net_for_terminal(name) for name in ("G", "S", "D"))
        ends = tuple(port(net) or f"inner {net.cluster_id}" for net in (source, drain))
        terminals.append((device.device_class().name, device.parameter("W"), device.parameter("L"),
                          port(gate) or f"inner {gate.cluster_id}", ends))
    return {name: carried[name] for name in ports}, terminals
