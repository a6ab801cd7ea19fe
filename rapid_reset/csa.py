import klayout.db as db

from . import cap_array, kit, route
from .devices import Device, Resistor
from .floorplan import BAND, EDGE, TRACK_WIDTH, Block, block_pins, mirror_block, name_nets, outer_ring, pair_block, row_block, square, two_rows
from .mos_row import Exit
from .res_string import _heads

PORTS = ("VDD", "VSS", "IN", "OUT", "VREF", "VBASE", "IBIAS")
P = "sg13_hv_pmos"
N = "sg13_hv_nmos"

PAIR = dict(w=840.0, l=0.5, fingers=84, rows=2)
LOAD = dict(ratios=[2, 2], w=20.0, l=6.0)
UNIT = 12.855
FEEDBACK_UNITS = 4
MILLER_UNITS = 8
TAIL_FILTER_UNITS = 8
NULLING = dict(w=2.0, l=22.0)

# 10/2 um fingers of the bias mirror
MIRROR_FINGER = (10.0, 2.0)
TAIL_FINGERS = 32
SECOND_FINGERS = 11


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

LANE = 3.0


def input_pair(layout):
    nets = {"G1": "IN", "G2": "VREF", "D1": "N1", "D2": "N2", "S": "TAIL"}
    return pair_block(layout, "p", nets, "TAIL", "csa_pair", "down", up=("IN",), tied=True, **PAIR)


def mirror_load(layout):
    return mirror_block(layout, "n", {"D1": "N1", "D2": "N2", "S": "VSS"}, "VSS", "csa_load", "up", **LOAD)


def capacitors(layout, groups, bottom, name, side, up=(), dummy_ring=True):
    """A unit array whose plate bars run on to the block edge; top-row bars end in a stack down to Metal3."""
    cell, devices = cap_array.cap_array(layout, UNIT, groups, dummy_ring=dummy_ring, bottom=bottom, name=name)
    outline = cell.bbox()
    exits = []
    for net, (metal, bar) in block_pins(cell).items():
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
    return Block(cell, devices, exits)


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
    return Block(cell, [device], exits)


# the first-stage outputs, OUT and Z each run between quiet tracks, so the long channel couples no two of them
TRACKS = ("VSS", "N1", "VDD", "N2", "VREF", "OUT", "VBASE", "Z", "IBIAS", "TAIL", "PT", "KP", "KN", "KT", "KA", "KB")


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
        route.stack(top, lower_metal, upper_metal, square(exit.x, y, max(line, route.cut_need(lower_metal, upper_metal))))
        xs.append(exit.x)
    return route.rect(top, "Metal4.drawing", db.Box(min(xs) - width, y - width // 2, max(xs) + width, y + width // 2))


def csa(layout, name="csa"):
    """The charge amplifier placed in two rows about a routing channel, inside a ptap ring on VSS; returns (cell, devices)."""
    top = layout.create_cell(name)
    upper = [
        row_block(layout, FILTER, "p", "VDD", "csa_filter", "down"),
        row_block(layout, BIAS, "p", "VDD", "csa_bias", "down"),
        capacitors(layout, [("IN", FEEDBACK_UNITS)], "OUT", "csa_cf", "down", up=("IN",))._replace(flip=True),
        row_block(layout, INPUT_SINK, "n", "VSS", "csa_sink", "down", up=("IN",)),
        input_pair(layout),
    ]
    # the mirror load and the driver sit under the pair, so N1 and N2 stay short
    lower = [
        capacitors(layout, [("KA", 1)], "VSS", "csa_ck", "up"),
        capacitors(layout, [("PT", TAIL_FILTER_UNITS), ("KP", 1)], "VDD", "csa_ct", "up"),
        capacitors(layout, [("N2", MILLER_UNITS)], "Z", "csa_cc", "up"),
        nulling_resistor(layout),
        row_block(layout, DRIVER, "n", "VSS", "csa_driver", "up"),
        mirror_load(layout),
    ]

    # IN stays out of the channel, on its own lane above the upper row
    floor = two_rows(top, upper, lower, PORTS, TRACKS, apart=("IN",))
    lane = input_lane(top, floor.upper, max(box.top for box in floor.outlines) + kit.dbu(LANE))
    outer_ring(top, floor.outlines + list(floor.wires.values()) + [lane], floor.wires["VSS"])
    name_nets(top, floor.wires, PORTS, floor.labels)
    route.pin(top, "Metal4", db.Box(lane.left, lane.bottom, lane.left + lane.height(), lane.top), "IN")
    return top, floor.devices
