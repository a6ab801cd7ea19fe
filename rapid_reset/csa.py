from dataclasses import replace
from typing import NamedTuple

import klayout.db as db

from . import cap_array, diff_pair, guard_ring, kit, mirror, route
from .devices import Device, Resistor
from .mos_row import Exit, mos_row
from .res_string import _heads

PORTS = ("VDD", "VSS", "IN", "OUT", "VREF", "VBASE", "IBIAS")
P = "sg13_hv_pmos"
N = "sg13_hv_nmos"

PAIR = dict(w=840.0, l=0.5, fingers=84, rows=2)
LOAD = dict(ratios=[2, 2], w=20.0, l=6.0)
UNIT = 12.855
FEEDBACK_UNITS = 4
MILLER_UNITS = 7
TAIL_FILTER_UNITS = 8
NULLING = dict(w=2.0, l=24.0)

# 10/2 um fingers of the bias mirror
MIRROR_FINGER = (10.0, 2.0)
TAIL_FINGERS = 32
SECOND_FINGERS = 8


def _halves(name, fingers, d, g):
    """A mirror output as two devices of about half the fingers each, to flank the reference."""
    w, l = MIRROR_FINGER
    first = fingers // 2
    return [Device(f"{name}a", P, w * first, l, first, d, g, "VDD", "VDD"),
            Device(f"{name}b", P, w * (fingers - first), l, fingers - first, d, g, "VDD", "VDD")]


# the mirror outputs flank the reference diode, so a gradient along the row cancels to first order;
# then the krummenacher pmos, all on VDD
SECOND = _halves("XM6", SECOND_FINGERS, "OUT", "IBIAS")
TAIL = _halves("XMT", TAIL_FINGERS, "TAIL", "PT")
BIAS = [
    SECOND[0], TAIL[0],
    Device("XMB", P, *MIRROR_FINGER, 1, "IBIAS", "IBIAS", "VDD", "VDD"),
    TAIL[1], SECOND[1],
    Device("XMK1", P, 0.5, 10.0, 1, "KN", "IBIAS", "VDD", "VDD"),
    Device("XMK4", P, 2.0, 2.0, 1, "KP", "KP", "VDD", "VDD"),
    Device("XMK5", P, 2.0, 2.0, 1, "KT", "KP", "VDD", "VDD"),
    Device("XMKA", P, 10.0, 1.0, 1, "KA", "OUT", "KT", "VDD"),
    Device("XMKB", P, 10.0, 1.0, 1, "KB", "VBASE", "KT", "VDD"),
]
FILTER = [Device(f"XMR{k}", P, 0.3, 10.0, 1, f"PR{k}" if k < 8 else "PT", "VSS", f"PR{k - 1}" if k > 1 else "IBIAS", "VDD")
          for k in range(1, 9)]
INPUT_SINK = [
    Device("XMKE", N, 0.3, 0.45, 1, "KB", "VBASE", "IN", "VSS"),
    Device("XMKD", N, 4.0, 10.0, 1, "IN", "KA", "VSS", "VSS"),
]
DRIVER = [
    Device("XM5", N, 100.0, 0.5, 10, "OUT", "N2", "VSS", "VSS"),
    Device("XMK2", N, 40.0, 1.0, 4, "KN", "KN", "VSS", "VSS"),
    Device("XMK3", N, 1.0, 10.0, 1, "KP", "KN", "VSS", "VSS"),
    Device("XMKC", N, 4.0, 10.0, 1, "KA", "KA", "VSS", "VSS"),
]

GAP = 6.0
TRACK_WIDTH = 0.5
POWER_WIDTH = 2.0
TRACK_SPACE = 0.5
BAND = 3.0
LANE = 3.0
OUTER_CLEARANCE = 4.0
EDGE = 1.0


class Block(NamedTuple):
    cell: db.Cell
    devices: list
    exits: list


def _strip_labels(cell):
    """Texts of a placed block go, so that only the top cell names nets."""
    layout = cell.layout()
    for index in layout.layer_indexes():
        texts = [shape for shape in cell.shapes(index).each() if shape.is_text()]
        for shape in texts:
            cell.shapes(index).erase(shape)


def _pins(cell):
    """{net: (metal, box)} of the block's labelled pins."""
    found = {}
    for metal in route.LEVELS:
        index = kit.layer(cell.layout(), f"{metal}.pin")
        shapes = list(cell.shapes(index).each())
        for text in (shape for shape in shapes if shape.is_text()):
            box = next(shape.bbox() for shape in shapes if not shape.is_text() and shape.bbox().contains(text.text_pos))
            found[text.text_string] = (metal, box)
    return found


def _line(cell, metal, x, y1, y2, width):
    half = width // 2 // kit.GRID * kit.GRID
    route.rect(cell, f"{metal}.drawing", db.Box(x - half, min(y1, y2), x + half, max(y1, y2)))


def _trunk_exit(cell, box, edge):
    """A Metal3 trunk carried on to the block edge; returns its x."""
    x = box.center().x // kit.GRID * kit.GRID
    _line(cell, "Metal3", x, box.top if edge > box.top else box.bottom, edge, box.width())
    return x


def _ring_tie(cell, x, ring_box, width):
    """Stack from a Metal3 trunk down onto the ring's Metal1 where it crosses."""
    y = ring_box.center().y // kit.GRID * kit.GRID
    route.stack(cell, "Metal1", "Metal3", _square(x, y, max(route.cut_need("Metal1", "Metal3"), width)))


def input_pair(layout):
    cell, devices = diff_pair.diff_pair(layout, "p", ring_net="TAIL", name="csa_pair", **PAIR)
    pins = _pins(cell)
    ring = cell.bbox()
    width = guard_ring.minimum_width() * 2
    bottom, top = ring.bottom - kit.dbu(EDGE), ring.top + kit.dbu(EDGE)
    nets = {"G1": "IN", "G2": "VREF", "D1": "N1", "D2": "N2", "S": "TAIL"}
    exits = []
    for name, net in nets.items():
        _, box = pins[name]
        edge = top if net == "IN" else bottom
        x = _trunk_exit(cell, box, edge)
        exits.append(Exit(net, x, edge, "up" if net == "IN" else "down"))
        if name == "S":
            _ring_tie(cell, x, db.Box(x, ring.bottom, x, ring.bottom + width), box.width())
    devices = [replace(device, d=nets.get(device.d, device.d), g=nets.get(device.g, device.g), s=nets.get(device.s, device.s),
                       b="TAIL") for device in devices]
    rings = [("TAIL", "Metal1", pins["TAIL"][1])] if "TAIL" in pins else []
    return Block(cell, devices, exits), rings


def mirror_load(layout):
    cell, devices = mirror.mirror(layout, "n", name="csa_load", **LOAD)
    pins = _pins(cell)
    ring = cell.bbox()
    width = guard_ring.minimum_width() * 2
    top = ring.top + kit.dbu(EDGE)
    nets = {"D1": "N1", "D2": "N2", "S": "VSS"}
    exits = []
    for name, net in nets.items():
        x = _trunk_exit(cell, pins[name][1], top)
        exits.append(Exit(net, x, top, "up"))
        if name == "S":
            _ring_tie(cell, x, db.Box(x, ring.top - width, x, ring.top), pins[name][1].width())
    devices = [replace(device, d=nets.get(device.d, device.d), g=nets.get(device.g, device.g), s=nets.get(device.s, device.s))
               for device in devices]
    return Block(cell, devices, exits), [("VSS", "Metal1", pins["VSS"][1])]


def transistors(layout, devices, kind, ring_net, name, side, up=()):
    nets = {net for device in devices for net in (device.d, device.g, device.s)}
    cell, drawn, exits = mos_row(layout, kind, devices, ring_net, name, up=nets if side == "up" else up, ring_side=side)
    label = _pins(cell)[ring_net][1]
    return Block(cell, drawn, exits), [(ring_net, "Metal1", label)]


def capacitors(layout, groups, bottom, name, side, up=()):
    """A unit array whose plate bars run on to the block edge; top-row bars end in a stack down to Metal3."""
    cell, devices = cap_array.cap_array(layout, UNIT, groups, bottom=bottom, name=name)
    outline = cell.bbox()
    exits = []
    for net, (metal, bar) in _pins(cell).items():
        direction = "up" if net in up else side
        x = bar.center().x // kit.GRID * kit.GRID
        if direction == "up":
            edge = outline.top + kit.dbu(EDGE)
            route.rect(cell, f"{metal}.drawing", db.Box(bar.left, bar.top, bar.right, edge))
            exits.append(Exit(net, x, edge, "up", metal, bar.width()))
            continue
        edge = outline.bottom - kit.dbu(EDGE) - kit.dbu(BAND)
        if side == "down":
            # stack down to Metal3 inside the block, so that the channel sees Metal3 only
            route.rect(cell, f"{metal}.drawing", db.Box(bar.left, edge + bar.width(), bar.right, bar.bottom))
            route.stack(cell, "Metal3", metal, db.Box(bar.left, edge, bar.right, edge + bar.width()))
            exits.append(Exit(net, x, edge, "down", "Metal3", bar.width()))
        else:
            route.rect(cell, f"{metal}.drawing", db.Box(bar.left, edge, bar.right, bar.bottom))
            exits.append(Exit(net, x, edge, "down", metal, bar.width()))
    return Block(cell, devices, exits), []


def nulling_resistor(layout):
    """rppd with both heads leaving upwards on Metal3, the lower one beside the body."""
    cell = layout.create_cell("csa_rz")
    width, length = kit.dbu(NULLING["w"]), kit.dbu(NULLING["l"])
    unit = kit.pcell(layout, "rppd", w=kit.microns(width), l=kit.microns(length), b=0)
    cell.insert(db.CellInstArray(unit.cell_index(), db.Trans(0, 0)))
    low, high = _heads(unit)
    side = route.cut_need("Metal1", "Metal3") + 2 * kit.GRID
    exit_width = 300
    edge = cell.bbox().top + kit.dbu(EDGE)
    beside = cell.bbox().right + kit.dbu(1.5)
    exits = []
    for head, net in ((high, "OUT"), (low, "Z")):
        x = head.center().x // kit.GRID * kit.GRID
        y = head.center().y // kit.GRID * kit.GRID
        route.stack(cell, "Metal1", "Metal3", db.Box(x - side // 2, y - side // 2, x + side // 2, y + side // 2))
        if net == "Z":
            route.wire(cell, "Metal3", db.Point(x, y), db.Point(beside, y), exit_width)
            x = beside
        route.rect(cell, "Metal3.drawing", db.Box(x - exit_width // 2, y, x + exit_width // 2, edge))
        exits.append(Exit(net, x, edge, "up"))
    device = Resistor("XRZ", "rppd", width / 1000, length / 1000, "Z", "OUT", "VSS", 0)
    return Block(cell, [device], exits), []


def _place(top, block, x, y_exit, side, flip=False):
    """Instance of the block, mirrored in x when flip, with its left edge at x and its exits on y_exit.

    Returns the moved exits, the outline and the transformation."""
    exits = [exit for exit in block.exits if exit.side == side]
    if not exits:
        raise ValueError(f"{block.cell.name} has no exit towards the channel")
    if any(exit.y != exits[0].y for exit in exits):
        raise ValueError(f"{block.cell.name} has exits at several heights")
    mirror = db.Trans(db.Trans.M90) if flip else db.Trans()
    outline = mirror * block.cell.bbox()
    trans = db.Trans(x - outline.left, y_exit - exits[0].y) * mirror
    top.insert(db.CellInstArray(block.cell.cell_index(), trans))
    moved = []
    for exit in block.exits:
        point = trans * db.Point(exit.x, exit.y)
        moved.append(exit._replace(x=point.x, y=point.y))
    return moved, trans * block.cell.bbox(), trans


def _square(x, y, side):
    side += -side % (2 * kit.GRID)
    return db.Box(x - side // 2, y - side // 2, x + side // 2, y + side // 2)


# the first-stage outputs, OUT and Z each run between quiet tracks, so the long channel couples no two of them
TRACKS = ("VSS", "N1", "VDD", "N2", "VREF", "OUT", "VBASE", "Z", "IBIAS", "TAIL", "PT", "KP", "KN", "KT", "KA", "KB")


def _track_order(exits):
    """Channel nets bottom up: the named order, then the rest by name."""
    nets = sorted({exit.net for exit in exits if exit.net != "IN"})
    return [net for net in TRACKS if net in nets] + [net for net in nets if net not in TRACKS]


def track_plan(exits):
    """{net: (centre, width)} of the channel tracks, bottom up, and the channel height."""
    band = kit.dbu(BAND)
    space = kit.dbu(TRACK_SPACE)
    found = {}
    y = band
    for net in _track_order(exits):
        width = kit.dbu(POWER_WIDTH if net in ("VDD", "VSS") else TRACK_WIDTH)
        found[net] = (y + width // 2 // kit.GRID * kit.GRID, width)
        y += width + space
    return found, y - space + band


def channel(top, upper, lower, left):
    """Metal4 tracks between the rows, Metal3 drops from the upper row and Metal5 risers from the lower one.

    lower exits sit on y = 0 and upper exits on the channel top. Returns {net: track box}."""
    tracks, height = track_plan(upper + lower)
    band = kit.dbu(BAND)

    # drops and risers
    reach = {net: [] for net in tracks}
    for exit in upper:
        if exit.net == "IN":
            continue
        centre, track = tracks[exit.net]
        width = min(exit.width, track)
        route.rect(top, "Metal3.drawing", db.Box(exit.x - width // 2, centre, exit.x + width // 2, height))
        route.stack(top, "Metal3", "Metal4", _square(exit.x, centre, max(width, route.cut_need("Metal3", "Metal4"))))
        reach[exit.net].append(exit.x)
    rows = 3
    pitch = band // rows
    for number, exit in enumerate(sorted(lower, key=lambda exit: exit.x)):
        if exit.net == "IN":
            raise ValueError("IN may not enter the channel")
        centre, track = tracks[exit.net]
        width = exit.width if exit.metal == "TopMetal1" else min(exit.width, track)
        width -= width % (2 * kit.GRID)
        riser = pitch * (number % rows) + pitch // 2 // kit.GRID * kit.GRID
        route.rect(top, f"{exit.metal}.drawing", db.Box(exit.x - width // 2, 0, exit.x + width // 2, riser))
        lower_metal, upper_metal = sorted((exit.metal, "Metal5"), key=route.level)
        route.stack(top, lower_metal, upper_metal, _square(exit.x, riser, max(width, route.cut_need(lower_metal, upper_metal))))
        width = min(width, track)
        route.rect(top, "Metal5.drawing", db.Box(exit.x - width // 2, riser, exit.x + width // 2, centre))
        route.stack(top, "Metal4", "Metal5", _square(exit.x, centre, max(width, route.cut_need("Metal4", "Metal5"))))
        reach[exit.net].append(exit.x)

    boxes = {}
    for net, (centre, width) in tracks.items():
        start = left if net in PORTS else min(reach[net])
        boxes[net] = route.rect(top, "Metal4.drawing", db.Box(start - width, centre - width // 2, max(reach[net]) + width, centre + width // 2))
    return boxes


def input_lane(top, exits, y):
    """IN on one Metal4 line above the upper row, reached by each IN exit on its own metal."""
    width = kit.dbu(TRACK_WIDTH)
    xs = []
    for exit in exits:
        if exit.net != "IN":
            continue
        line = min(exit.width, kit.dbu(2.0))
        route.rect(top, f"{exit.metal}.drawing", db.Box(exit.x - line // 2, exit.y, exit.x + line // 2, y))
        lower_metal, upper_metal = sorted((exit.metal, "Metal4"), key=route.level)
        route.stack(top, lower_metal, upper_metal, _square(exit.x, y, max(line, route.cut_need(lower_metal, upper_metal))))
        xs.append(exit.x)
    return route.rect(top, "Metal4.drawing", db.Box(min(xs) - width, y - width // 2, max(xs) + width, y + width // 2))


def csa(layout, name="csa"):
    """The charge amplifier placed in two rows about a routing channel, inside a ptap ring on VSS; returns (cell, devices)."""
    top = layout.create_cell(name)
    upper = [
        transistors(layout, FILTER, "p", "VDD", "csa_filter", "down"),
        transistors(layout, BIAS, "p", "VDD", "csa_bias", "down"),
        capacitors(layout, [("IN", FEEDBACK_UNITS)], "OUT", "csa_cf", "down", up=("IN",)) + (True,),
        transistors(layout, INPUT_SINK, "n", "VSS", "csa_sink", "down", up=("IN",)),
        input_pair(layout),
    ]
    # the mirror load and the driver sit under the pair, so N1 and N2 stay short
    lower = [
        capacitors(layout, [("KA", 1)], "VSS", "csa_ck", "up"),
        capacitors(layout, [("PT", TAIL_FILTER_UNITS), ("KP", 1)], "VDD", "csa_ct", "up"),
        capacitors(layout, [("N2", MILLER_UNITS)], "Z", "csa_cc", "up"),
        nulling_resistor(layout),
        transistors(layout, DRIVER, "n", "VSS", "csa_driver", "up"),
        mirror_load(layout),
    ]

    # channel first, as its height sets the upper row
    probe = [exit for block, *_ in upper for exit in block.exits if exit.side == "down"]
    rising = [exit for block, *_ in lower for exit in block.exits if exit.side == "up"]
    gap = kit.dbu(GAP)
    devices, labels = [], []
    placed_upper, placed_lower, outlines = [], [], []
    _, height = track_plan(probe + rising)

    for row, side, y, store in ((lower, "up", 0, placed_lower), (upper, "down", height, placed_upper)):
        x = 0
        for block, rings, *flip in row:
            moved, outline, trans = _place(top, block, x, y, side, bool(flip))
            store.extend(moved)
            outlines.append(outline)
            devices.extend(block.devices)
            labels.extend((net, metal, trans * box) for net, metal, box in rings)
            _strip_labels(block.cell)
            x = outline.right + gap

    wires = channel(top, [exit for exit in placed_upper if exit.side == "down"],
                        [exit for exit in placed_lower if exit.side == "up"], 0)
    lane = input_lane(top, placed_upper, max(box.top for box in outlines) + kit.dbu(LANE))

    # outer ring on VSS, tied to the VSS track on its left side
    core = db.Box()
    for box in outlines + list(wires.values()) + [lane]:
        core += box
    clearance = kit.dbu(OUTER_CLEARANCE)
    inner = core.enlarged(clearance, clearance)
    width = guard_ring.minimum_width() * 2
    outer = guard_ring.draw(top, "p", inner, width, "VSS")
    vss = wires["VSS"]
    ring_x = outer.left + width // 2 // kit.GRID * kit.GRID
    route.rect(top, "Metal4.drawing", db.Box(ring_x, vss.bottom, vss.left, vss.top))
    route.stack(top, "Metal1", "Metal4", _square(ring_x, vss.center().y // kit.GRID * kit.GRID, vss.height()))

    # ports on the track ends, inner nets and rings named by text only
    for net, box in wires.items():
        end = db.Box(box.left, box.bottom, box.left + box.height(), box.top)
        if net in PORTS and net != "VSS":
            route.pin(top, "Metal4", end, net)
        elif net != "VSS":
            top.shapes(kit.layer(layout, "Metal4.text")).insert(db.Text(net, db.Trans(end.center())))
    route.pin(top, "Metal4", db.Box(lane.left, lane.bottom, lane.left + lane.height(), lane.top), "IN")
    for net, metal, box in labels:
        top.shapes(kit.layer(layout, f"{metal}.text")).insert(db.Text(net, db.Trans(box.center())))
    return top, devices
