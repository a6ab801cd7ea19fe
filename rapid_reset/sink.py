from dataclasses import replace

import klayout.db as db

from . import guard_ring, kit, res_string, route
from .csa import capacitors
from .devices import Device
from .floorplan import EDGE, Block, block_pins, mirror_block, name_nets, outer_ring, pair_block, row_block, square, strip_labels, two_rows
from .mos_row import EXIT_WIDTH, Exit

PORTS = ("VDD", "VSS", "IN", "VREF", "VSET", "IBIAS", "RST", "DUMP")
P = "sg13_hv_pmos"
N = "sg13_hv_nmos"

LOAD_UNIT = dict(w=3.0, l=10.0)
PAIR = dict(w=8.0, l=2.0, fingers=4, rows=2)
STRING = dict(w=1.0, l=28.0, units=8)
GAP = 3.0
# pinned at the right end of its track, beside the dump buffer
EAST = ("VREF",)

# the bias mirrors' single-unit outputs would put three odd groups in one mirror, which the
# common-centroid grid refuses, so their 4.4/10 um units stand in the device rows instead
PMOS = [
    Device("XI2P", P, 2.0, 0.4, 1, "RSTI", "RSTB", "VDD", "VDD"),
    Device("XI1P", P, 2.0, 0.4, 1, "RSTB", "RST", "VDD", "VDD"),
    Device("XPCB", P, 4.4, 10.0, 2, "VC", "IBIAS", "VDD", "VDD"),
    Device("XPNB", P, 4.4, 10.0, 2, "NB", "IBIAS", "VDD", "VDD"),
    Device("XPB", P, 8.8, 10.0, 4, "IBIAS", "IBIAS", "VDD", "VDD"),
    Device("XPTR", P, 4.4, 10.0, 2, "TR", "IBIAS", "VDD", "VDD"),
]

# drawn mirrored, so IN leaves the row first, at the left edge of the cell
SWITCHES = [
    Device("XMCB", N, 0.5, 20.0, 1, "VC", "VC", "VSS", "VSS"),
    Device("XMR", N, 20.0, 2.0, 2, "X", "GR", "S", "VSS"),
    Device("XMC", N, 40.0, 1.0, 4, "D", "VC", "X", "VSS"),
    Device("XI1N", N, 1.0, 0.45, 1, "RSTB", "RST", "VSS", "VSS"),
    Device("XI2N", N, 1.0, 0.45, 1, "RSTI", "RSTB", "VSS", "VSS"),
    Device("XSD", N, 2.0, 0.45, 1, "DUMP", "RSTB", "D", "VSS"),
    Device("XSI", N, 2.0, 0.45, 1, "IN", "RSTI", "D", "VSS"),
]
NBIAS = [
    Device("XMF", N, 10.0, 1.0, 1, "VDD", "GD", "DUMP", "VSS"),
    Device("XNBL", N, 4.4, 10.0, 2, "DUMP", "NB", "VSS", "VSS"),
    Device("XNB", N, 4.4, 10.0, 2, "NB", "NB", "VSS", "VSS"),
    Device("XNTD", N, 4.4, 10.0, 2, "TD", "NB", "VSS", "VSS"),
]

# IN has a level of its own at the foot of the channel, where only the switch's drain reaches, and
# the switch drive keeps to the top, above DUMP and D. S, GR and GD sit between quiet levels.
TRACKS = (
    "VSS",
    ("IN", "X", "TR", "VREF"),
    ("D", "S"),
    ("VSET", "DA"),
    "GR",
    ("VC", "RA", "TD"),
    ("IBIAS", "GD"),
    "NB",
    "VDD",
    "DUMP",
    "RSTI",
    "RSTB",
    "RST",
)


# a compensation unit needs no match, so it is drawn alone and without the dummy ring. The two units
# cannot share one array, because the point-symmetric placement takes only one odd group.
def capacitor(layout, instance, net, side):
    """One cap_cmim unit from net to VSS whose plate bars run on to the block edge."""
    block = capacitors(layout, [(net, 1)], "VSS", f"sink_{instance[1:].lower()}", side, dummy_ring=False)
    return block._replace(devices=[replace(device, name=instance) for device in block.devices])


def resistor_string(layout, side, name="sink_rs"):
    """The eight rppd units from S to VSS in their own ptap ring, turned on their side, both ends leaving towards side on Metal3."""
    string, devices = res_string.res_string(layout, name=f"{name}_units", taps=[], **STRING)
    nets = {"A": "S", "B": "VSS"} | {f"N{node}": f"R{node}" for node in range(1, STRING["units"])}
    turn = db.Trans(db.Trans.R90)
    pins = {pin: turn * box for pin, (_, box) in block_pins(string).items()}
    strip_labels(string)
    cell = layout.create_cell(name)
    cell.insert(db.CellInstArray(string.cell_index(), turn))

    # the ends leave on the right of the ring, the nearer one to side innermost
    ring = turn * string.bbox_per_layer(kit.layer(layout, "Activ.drawing"))
    width = guard_ring.minimum_width() * 2
    pad = route.cut_need("Metal2", "Metal3")
    half = kit.dbu(EXIT_WIDTH) // 2 // kit.GRID * kit.GRID
    ends = sorted(("A", "B"), key=lambda pin: pins[pin].bottom, reverse=side == "up")
    first = ring.right + kit.dbu(EDGE) + pad // 2 // kit.GRID * kit.GRID
    pitch = pad + kit.dbu(EDGE)
    reach = {pin: first + number * pitch for number, pin in enumerate(ends)}
    edge = {"down": ring.bottom - kit.dbu(EDGE), "up": ring.top + kit.dbu(EDGE)}[side]
    exits = []
    for pin in ends:
        stripe = pins[pin]
        x = reach[pin]
        y = stripe.center().y // kit.GRID * kit.GRID
        route.rect(cell, "Metal2.drawing", db.Box(stripe.right, stripe.bottom, x, stripe.top))
        route.stack(cell, "Metal2", "Metal3", square(x, y, max(pad, stripe.height())))
        route.rect(cell, "Metal3.drawing", db.Box(x - half, min(y, edge), x + half, max(y, edge)))
        exits.append(Exit(nets[pin], x, edge, side))

    # the grounded end also ties the ring, which has no other way to VSS
    stripe = pins["B"]
    route.via(cell, "Metal1", db.Box(ring.right - width, stripe.bottom, ring.right, stripe.top))

    drawn = [replace(device, name=f"XRS{device.name[1:]}" if device.name[1:].isdigit() else device.name,
                     plus=nets.get(device.plus, device.plus), minus=nets.get(device.minus, device.minus))
             for device in devices]
    return Block(cell, drawn, exits, [("VSS", "Metal1", pins["VSS"])])


def sink(layout, name="sink"):
    """The reset current sink in two rows of blocks about a routing channel, inside a ptap ring on VSS; returns (cell, devices)."""
    top = layout.create_cell(name)
    upper = [
        row_block(layout, PMOS, "p", "VDD", "sink_prow", "down"),
        pair_block(layout, "p", {"G1": "VSET", "G2": "S", "D1": "RA", "D2": "GR", "S": "TR"}, "VDD",
                   "sink_regulator", "down", **PAIR),
        resistor_string(layout, "down"),
        capacitor(layout, "XCR", "GR", "down"),
        mirror_block(layout, "p", {"D1": "DA", "D2": "GD", "S": "VDD"}, "VDD", "sink_dump_load", "down",
                     ratios=[2, 2], **LOAD_UNIT),
    ]
    lower = [
        row_block(layout, SWITCHES, "n", "VSS", "sink_switches", "up")._replace(flip=True),
        mirror_block(layout, "n", {"D1": "RA", "D2": "GR", "S": "VSS"}, "VSS", "sink_regulator_load", "up",
                     ratios=[2, 2], **LOAD_UNIT),
        capacitor(layout, "XCD", "GD", "up"),
        pair_block(layout, "n", {"G1": "VREF", "G2": "DUMP", "D1": "DA", "D2": "GD", "S": "TD"}, "VSS",
                   "sink_dump", "up", **PAIR),
        row_block(layout, NBIAS, "n", "VSS", "sink_nbias", "up"),
    ]

    floor = two_rows(top, upper, lower, PORTS, TRACKS, east=EAST, gap=GAP)
    outer_ring(top, floor.outlines + list(floor.wires.values()), floor.wires["VSS"])
    name_nets(top, floor.wires, PORTS, floor.labels, east=EAST)
    return top, floor.devices
