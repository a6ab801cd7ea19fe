from dataclasses import replace
from typing import NamedTuple

import klayout.db as db

from . import diff_pair, guard_ring, kit, mirror, route
from .mos_row import EXIT_WIDTH, Exit, mos_row

GAP = 6.0
TRACK_WIDTH = 0.5
POWER_WIDTH = 2.0
TRACK_SPACE = 0.5
BAND = 3.0
OUTER_CLEARANCE = 4.0
EDGE = 1.0


class Block(NamedTuple):
    cell: db.Cell
    devices: list
    exits: list
    rings: tuple = ()
    flip: bool = False


class Floor(NamedTuple):
    devices: list
    labels: list
    outlines: list
    wires: dict
    upper: list
    lower: list


def strip_labels(cell):
    """Texts of a placed block go, so that only the top cell names nets."""
    layout = cell.layout()
    for index in layout.layer_indexes():
        texts = [shape for shape in cell.shapes(index).each() if shape.is_text()]
        for shape in texts:
            cell.shapes(index).erase(shape)


def block_pins(cell):
    """{net: (metal, box)} of the block's labelled pins."""
    found = {}
    for metal in route.LEVELS:
        index = kit.layer(cell.layout(), f"{metal}.pin")
        shapes = list(cell.shapes(index).each())
        for text in (shape for shape in shapes if shape.is_text()):
            box = next(shape.bbox() for shape in shapes if not shape.is_text() and shape.bbox().contains(text.text_pos))
            found[text.text_string] = (metal, box)
    return found


def square(x, y, side):
    side += -side % (2 * kit.GRID)
    return db.Box(x - side // 2, y - side // 2, x + side // 2, y + side // 2)


def line(cell, metal, x, y1, y2, width):
    half = width // 2 // kit.GRID * kit.GRID
    route.rect(cell, f"{metal}.drawing", db.Box(x - half, min(y1, y2), x + half, max(y1, y2)))


def trunk_exit(cell, box, edge):
    """A Metal3 trunk carried on to the block edge; returns its x."""
    x = box.center().x // kit.GRID * kit.GRID
    line(cell, "Metal3", x, box.top if edge > box.top else box.bottom, edge, box.width())
    return x


def ring_tie(cell, x, ring_box, width):
    """Stack from a Metal3 trunk down onto the ring's Metal1 where it crosses."""
    y = ring_box.center().y // kit.GRID * kit.GRID
    route.stack(cell, "Metal1", "Metal3", square(x, y, max(route.cut_need("Metal1", "Metal3"), width)))


def _edges(cell):
    """y of the block edge below and above the cell as drawn so far."""
    outline = cell.bbox()
    return {"down": outline.bottom - kit.dbu(EDGE), "up": outline.top + kit.dbu(EDGE)}


def _trunk_exits(cell, pins, nets, edges, side, up=(), tied=()):
    """Exits of the Metal3 trunks named in nets, towards side or upwards for the nets in up.

    The trunks in tied also stack down onto the ring."""
    outline = cell.bbox()
    width = guard_ring.minimum_width() * 2
    exits = []
    for name, net in nets.items():
        _, box = pins[name]
        direction = "up" if net in up else side
        x = trunk_exit(cell, box, edges[direction])
        exits.append(Exit(net, x, edges[direction], direction))
        if name in tied:
            # the outline runs past the ring by the well or implant margin, and the stack still lands on the ring
            band = (outline.bottom, outline.bottom + width) if side == "down" else (outline.top - width, outline.top)
            ring_tie(cell, x, db.Box(x, band[0], x, band[1]), box.width())
    return exits


def _ring_exit(cell, net, edge, side):
    """A stack on the ring's corner towards side and a Metal3 line from it to the edge."""
    ring = cell.bbox(kit.layer(cell.layout(), "Activ.drawing"))
    width = guard_ring.minimum_width() * 2
    half = kit.dbu(EXIT_WIDTH) // 2 // kit.GRID * kit.GRID
    x = (ring.left + width // 2) // kit.GRID * kit.GRID
    y = (ring.bottom + width // 2 if side == "down" else ring.top - width // 2) // kit.GRID * kit.GRID
    route.stack(cell, "Metal1", "Metal3", square(x, y, max(route.cut_need("Metal1", "Metal3"), 2 * half)))
    route.rect(cell, "Metal3.drawing", db.Box(x - half, min(y, edge), x + half, max(y, edge)))
    return Exit(net, x, edge, side)


def _ring_labels(pins, net):
    """The ring's label as (net, metal, box), or none for a block drawn without its ring."""
    return [(net, "Metal1", pins[net][1])] if net in pins else []


def _renamed(devices, nets):
    return [replace(device, d=nets.get(device.d, device.d), g=nets.get(device.g, device.g), s=nets.get(device.s, device.s))
            for device in devices]


def pair_block(layout, kind, nets, ring_net, name, side, up=(), tied=False, **sizes):
    """A multi-row pair whose Metal3 trunks leave towards side, or upwards for the nets in up; nets maps G1, G2, D1, D2 and S to nets.

    With tied the tail trunk also ties the ring, and otherwise the ring leaves from its own corner."""
    if sizes.get("rows", 1) < 2:
        raise ValueError(f"{name}: the pair's trunks need rows=2 or more")
    cell, devices = diff_pair.diff_pair(layout, kind, ring_net=ring_net, name=name, **sizes)
    pins = block_pins(cell)
    edges = _edges(cell)
    exits = _trunk_exits(cell, pins, nets, edges, side, up, ("S",) if tied else ())
    if not tied and ring_net in pins:
        exits.append(_ring_exit(cell, ring_net, edges[side], side))
    return Block(cell, _renamed(devices, nets), exits, _ring_labels(pins, ring_net))


def mirror_block(layout, kind, nets, ring_net, name, side, **sizes):
    """A common-centroid mirror whose trunks all leave towards side, the source trunk also tied to the ring."""
    cell, devices = mirror.mirror(layout, kind, name=name, ring_net=ring_net, **sizes)
    pins = block_pins(cell)
    exits = _trunk_exits(cell, pins, nets, _edges(cell), side, tied=("S",))
    return Block(cell, _renamed(devices, nets), exits, _ring_labels(pins, ring_net))


def row_block(layout, devices, kind, ring_net, name, side, up=()):
    """A device row whose exits face side, or every exit upwards in a row that faces up."""
    nets = {net for device in devices for net in (device.d, device.g, device.s)}
    cell, drawn, exits = mos_row(layout, kind, devices, ring_net, name, up=nets if side == "up" else up, ring_side=side)
    return Block(cell, drawn, exits, _ring_labels(block_pins(cell), ring_net))


def place(top, block, x, y_exit, side):
    """Instance of the block, mirrored in x when flipped, with its left edge at x and its exits on y_exit.

    Returns the moved exits, the outline and the transformation."""
    exits = [exit for exit in block.exits if exit.side == side]
    if not exits:
        raise ValueError(f"{block.cell.name} has no exit towards the channel")
    if any(exit.y != exits[0].y for exit in exits):
        raise ValueError(f"{block.cell.name} has exits at several heights")
    turn = db.Trans(db.Trans.M90) if block.flip else db.Trans()
    outline = turn * block.cell.bbox()
    trans = db.Trans(x - outline.left, y_exit - exits[0].y) * turn
    top.insert(db.CellInstArray(block.cell.cell_index(), trans))
    moved = []
    for exit in block.exits:
        point = trans * db.Point(exit.x, exit.y)
        moved.append(exit._replace(x=point.x, y=point.y))
    return moved, trans * block.cell.bbox(), trans


def track_order(exits, order, apart=()):
    """Channel levels bottom up, each a list of nets: the levels in order as given, then every other net on a level of its own, by name.

    An entry of order is a net or a tuple of nets that share one level side by side."""
    nets = sorted({exit.net for exit in exits if exit.net not in apart})
    levels = [[net for net in ((entry,) if isinstance(entry, str) else entry) if net in nets] for entry in order]
    named = {net for level in levels for net in level}
    return [level for level in levels if level] + [[net] for net in nets if net not in named]


def track_plan(exits, order, apart=()):
    """{net: (centre, width)} of the channel tracks, bottom up, and the channel height."""
    band = kit.dbu(BAND)
    space = kit.dbu(TRACK_SPACE)
    found = {}
    y = band
    for level in track_order(exits, order, apart):
        widths = {net: kit.dbu(POWER_WIDTH if net in ("VDD", "VSS") else TRACK_WIDTH) for net in level}
        height = max(widths.values())
        for net, width in widths.items():
            found[net] = (y + height // 2 // kit.GRID * kit.GRID, width)
        y += height + space
    return found, y - space + band


def channel(top, upper, lower, left, ports, order, apart=(), east=(), right=None):
    """Metal4 tracks between the rows, Metal3 drops from the upper row and Metal5 risers from the lower one.

    lower exits sit on y = 0 and upper exits on the channel top. The tracks of ports run on to left,
    or to right for those in east, and the nets in apart may not enter. Returns {net: track box}."""
    tracks, height = track_plan(upper + lower, order, apart)
    band = kit.dbu(BAND)

    # drops and risers
    reach = {net: [] for net in tracks}
    for exit in upper:
        if exit.net in apart:
            continue
        centre, track = tracks[exit.net]
        width = min(exit.width, track)
        route.rect(top, "Metal3.drawing", db.Box(exit.x - width // 2, centre, exit.x + width // 2, height))
        route.stack(top, "Metal3", "Metal4", square(exit.x, centre, max(width, route.cut_need("Metal3", "Metal4"))))
        reach[exit.net].append(exit.x)
    rows = 3
    pitch = band // rows
    for number, exit in enumerate(sorted(lower, key=lambda exit: exit.x)):
        if exit.net in apart:
            raise ValueError(f"{exit.net} may not enter the channel")
        centre, track = tracks[exit.net]
        width = exit.width if exit.metal == "TopMetal1" else min(exit.width, track)
        width -= width % (2 * kit.GRID)
        riser = pitch * (number % rows) + pitch // 2 // kit.GRID * kit.GRID
        route.rect(top, f"{exit.metal}.drawing", db.Box(exit.x - width // 2, 0, exit.x + width // 2, riser))
        lower_metal, upper_metal = sorted((exit.metal, "Metal5"), key=route.level)
        route.stack(top, lower_metal, upper_metal, square(exit.x, riser, max(width, route.cut_need(lower_metal, upper_metal))))
        width = min(width, track)
        route.rect(top, "Metal5.drawing", db.Box(exit.x - width // 2, riser, exit.x + width // 2, centre))
        route.stack(top, "Metal4", "Metal5", square(exit.x, centre, max(width, route.cut_need("Metal4", "Metal5"))))
        reach[exit.net].append(exit.x)

    boxes = {}
    for net, (centre, width) in tracks.items():
        start = left if net in ports and net not in east else min(reach[net])
        end = right if net in east else max(reach[net])
        boxes[net] = db.Box(start - width, centre - width // 2, end + width, centre + width // 2)

    # nets that share a level must keep a track space apart
    for net, box in boxes.items():
        for other, neighbour in boxes.items():
            if net < other and box.center().y == neighbour.center().y and box.enlarged(kit.dbu(TRACK_SPACE), 0).overlaps(neighbour):
                raise ValueError(f"{net} and {other} share a channel level and overlap")
    for box in boxes.values():
        route.rect(top, "Metal4.drawing", box)
    return boxes


def two_rows(top, upper, lower, ports, order, apart=(), east=(), gap=GAP):
    """The lower row with its exits on y = 0, the upper row above the channel, and the channel between them.

    The blocks of a row are placed left to right from x = 0, gap um apart, and lose their labels."""
    probe = [exit for block in upper for exit in block.exits if exit.side == "down"]
    rising = [exit for block in lower for exit in block.exits if exit.side == "up"]
    _, height = track_plan(probe + rising, order, apart)
    gap = kit.dbu(gap)
    devices, labels, outlines = [], [], []
    placed = {"up": [], "down": []}

    for row, side, y in ((lower, "up", 0), (upper, "down", height)):
        x = 0
        for block in row:
            moved, outline, trans = place(top, block, x, y, side)
            placed[side].extend(moved)
            outlines.append(outline)
            devices.extend(block.devices)
            labels.extend((net, metal, trans * box) for net, metal, box in block.rings)
            strip_labels(block.cell)
            x = outline.right + gap

    upper_exits, lower_exits = placed["down"], placed["up"]
    wires = channel(top, [exit for exit in upper_exits if exit.side == "down"], [exit for exit in lower_exits if exit.side == "up"],
                    0, ports, order, apart, east, max(outline.right for outline in outlines))
    return Floor(devices, labels, outlines, wires, upper_exits, lower_exits)


def outer_ring(top, boxes, vss):
    """A ptap ring on VSS around the boxes, tied to the VSS track vss on its left side; returns its outer box."""
    core = db.Box()
    for box in boxes:
        core += box
    clearance = kit.dbu(OUTER_CLEARANCE)
    inner = core.enlarged(clearance, clearance)
    width = guard_ring.minimum_width() * 2
    outer = guard_ring.draw(top, "p", inner, width, "VSS")
    ring_x = outer.left + width // 2 // kit.GRID * kit.GRID
    route.rect(top, "Metal4.drawing", db.Box(ring_x, vss.bottom, vss.left, vss.top))
    route.stack(top, "Metal1", "Metal4", square(ring_x, vss.center().y // kit.GRID * kit.GRID, vss.height()))
    return outer


def name_nets(top, wires, ports, labels, east=()):
    """Pins on the left ends of the port tracks, or the right ends for those in east, and texts on the other tracks and the block rings.

    VSS takes no track pin, as the outer ring's own label is its pin."""
    layout = top.layout()
    for net, box in wires.items():
        end = db.Box(box.left, box.bottom, box.left + box.height(), box.top)
        if net in east:
            end = db.Box(box.right - box.height(), box.bottom, box.right, box.top)
        if net in ports and net != "VSS":
            route.pin(top, "Metal4", end, net)
        elif net != "VSS":
            top.shapes(kit.layer(layout, "Metal4.text")).insert(db.Text(net, db.Trans(end.center())))
    for net, metal, box in labels:
        top.shapes(kit.layer(layout, f"{metal}.text")).insert(db.Text(net, db.Trans(box.center())))
