from typing import NamedTuple

import klayout.db as db

from . import diff_pair, guard_ring, kit, route
from .devices import MODELS, PCELLS, Device

DEVICE_SPACE = 2.5
EXIT_WIDTH = 0.3
EXIT_OFFSET = 0.6
BAR = 0.5
WIDE_BAR = 1.0
SUPPLY_EXIT = 1.0
SOURCE_GAP = 0.3
EDGE = 1.0


class Exit(NamedTuple):
    net: str
    x: int
    y: int
    side: str
    metal: str = "Metal3"
    width: int = 300


def _gate_strap(cell, x, height, gates):
    """The pair's contacted poly strap over the fingers' tops, with its Metal1 bar; returns the bar."""
    enclosure = kit.dbu(kit.rule("M1_c1"))
    y1 = height + kit.dbu(kit.rule("M1_e")) + enclosure
    y2 = y1 + kit.dbu(kit.rule("Cnt_a"))
    x1, x2 = diff_pair.poly_strap(cell, x, gates, height, y1, y2)
    return route.rect(cell, "Metal1.drawing", db.Box(x1, y1 - enclosure, x2, y2 + enclosure))


def _exit_x(left, right):
    width = kit.dbu(EXIT_WIDTH)
    offset = kit.dbu(EXIT_OFFSET)
    return left - offset - width // 2 // kit.GRID * kit.GRID, right + offset + width // 2 // kit.GRID * kit.GRID


def place(cell, kind, device, x):
    """One multi-finger device at x with its gate, source and drain bars; returns {terminal: (metal, box, exit x)}."""
    finger = diff_pair.check_finger(PCELLS[MODELS[kind]], device.w, device.ng)
    length = kit.dbu(device.l)
    unit, columns, gates = diff_pair._unit(cell.layout(), MODELS[kind], finger, length, device.ng)
    cell.insert(db.CellInstArray(unit.cell_index(), db.Trans(x, 0)))
    height = finger
    pad = route.via_size()
    bar = kit.dbu(BAR if device.ng < 4 else WIDE_BAR)
    source_left, drain_right = _exit_x(x + columns[0].left, x + columns[-1].right)
    half = kit.dbu(EXIT_WIDTH) // 2 // kit.GRID * kit.GRID

    # source columns down to a Metal1 bar below the row
    gap = kit.dbu(SOURCE_GAP)
    sources = columns[0::2]
    for column in sources:
        route.rect(cell, "Metal1.drawing", db.Box(x + column.left, -gap, x + column.right, 0))
    source = route.rect(cell, "Metal1.drawing", db.Box(source_left - half, -gap - bar, x + sources[-1].right, -gap))

    # drain columns up through Via1 to a Metal2 bar across the middle
    drains = columns[1::2]
    middle = height // 2 // kit.GRID * kit.GRID
    low = middle - pad // 2 // kit.GRID * kit.GRID
    # a drain pad alone on a narrow finger must still meet the Metal1 area rule
    tall = max(pad, kit.dbu(kit.rule("M1_d") / (pad / 1000)))
    extra = (tall - pad + 2 * kit.GRID - 1) // (2 * kit.GRID) * kit.GRID
    for column in drains:
        centre = x + column.center().x // kit.GRID * kit.GRID
        left = centre - pad // 2 // kit.GRID * kit.GRID
        route.via(cell, "Metal1", db.Box(left, low, left + pad, low + pad))
        route.rect(cell, "Metal1.drawing", db.Box(left, low - extra, left + pad, low + pad + extra))
    first = x + drains[0].center().x // kit.GRID * kit.GRID - pad
    drain = route.rect(cell, "Metal2.drawing", db.Box(first, low, drain_right + half, low + pad))

    gate = _gate_strap(cell, x, height, gates)
    gate_x = gate.center().x // kit.GRID * kit.GRID
    return {"s": ("Metal1", source, source_left), "d": ("Metal2", drain, drain_right), "g": ("Metal1", gate, gate_x)}


def _tie(cell, bar, x, ring_top, width):
    """Metal2 strap from the source bar's exit stack straight down onto the ring.

    A Metal1 strap would join the bar to the ring's own Metal1 inside the ring, and the ring rule
    reads that as a strap that is not closed."""
    half = kit.dbu(EXIT_WIDTH) // 2 // kit.GRID * kit.GRID
    side = route.cut_need("Metal1", "Metal2")
    ring_y = (ring_top - width // 2) // kit.GRID * kit.GRID
    bar_y = bar.center().y // kit.GRID * kit.GRID
    route.stack(cell, "Metal1", "Metal2", db.Box(x - side // 2, ring_y - side // 2, x + side // 2, ring_y + side // 2))
    route.rect(cell, "Metal2.drawing", db.Box(x - half, ring_y, x + half, bar_y))


def _exit(cell, metal, bar, x, edge, side, floor=None, width=None):
    """Stack from the bar up to Metal3 at x, no lower than floor, then a Metal3 line to the edge."""
    half = (width or kit.dbu(EXIT_WIDTH)) // 2 // kit.GRID * kit.GRID
    pad = max(route.via_size() // 2 // kit.GRID * kit.GRID + kit.GRID, half)
    grown = max(pad, (route.least_side("Metal2") + 2 * kit.GRID - 1) // (2 * kit.GRID) * kit.GRID)
    centre = bar.center().y // kit.GRID * kit.GRID
    if floor is not None and centre - grown < floor:
        centre = floor + grown
        route.rect(cell, "Metal1.drawing", db.Box(x - half, bar.bottom, x + half, centre))
    route.stack(cell, metal, "Metal3", db.Box(x - pad, centre - pad, x + pad, centre + pad))
    if side == "down":
        route.rect(cell, "Metal3.drawing", db.Box(x - half, edge, x + half, centre))
    else:
        route.rect(cell, "Metal3.drawing", db.Box(x - half, centre, x + half, edge))


def mos_row(layout, kind, devices, ring_net, name, up=(), ring_side="down"):
    """Devices of one polarity side by side in one guard ring on ring_net; returns (cell, devices, exits).

    Every terminal leaves the ring on a Metal3 line at the bottom edge, or at the top edge for
    the nets in up. A source on ring_net leaves on a wider line and is also tied to the ring,
    and the ring leaves from its left side towards ring_side."""
    model = MODELS[kind]
    cell = layout.create_cell(name)
    terminals = []
    x = 0
    space = kit.dbu(DEVICE_SPACE)
    for device in devices:
        if device.model != model:
            raise ValueError(f"{device.name} is {device.model}, not {model}")
        placed = place(cell, kind, device, x)
        terminals.append((device, placed))
        x = max(box.right for _, box, _ in placed.values()) + space

    inner = diff_pair.enclose(cell, kind)
    outer = guard_ring.draw_around(cell, "p" if kind == "n" else "n", inner, guard_ring.minimum_width() * 2, ring_net)
    bottom, top = outer.bottom - kit.dbu(EDGE), outer.top + kit.dbu(EDGE)
    ring_top = inner.bottom

    # ring exit from its left side
    width = guard_ring.minimum_width() * 2
    half = kit.dbu(EXIT_WIDTH) // 2 // kit.GRID * kit.GRID
    ring_x = (outer.left + width // 2) // kit.GRID * kit.GRID
    ring_y = (outer.bottom + width // 2 if ring_side == "down" else outer.top - width // 2) // kit.GRID * kit.GRID
    side = max(route.cut_need("Metal1", "Metal3"), 2 * half)
    route.stack(cell, "Metal1", "Metal3", db.Box(ring_x - side // 2, ring_y - side // 2, ring_x + side // 2, ring_y + side // 2))
    ring_edge = bottom if ring_side == "down" else top
    route.rect(cell, "Metal3.drawing", db.Box(ring_x - half, min(ring_y, ring_edge), ring_x + half, max(ring_y, ring_edge)))
    exits = [Exit(ring_net, ring_x, ring_edge, ring_side)]
    for device, placed in terminals:
        for terminal in ("s", "d", "g"):
            net = getattr(device, terminal)
            metal, bar, exit_x = placed[terminal]
            side = "up" if net in up else "down"
            edge = top if side == "up" else bottom
            if terminal == "s" and net == ring_net:
                # the supply reaches the source directly, so the ring's thin strap carries no device current
                supply = kit.dbu(SUPPLY_EXIT)
                _exit(cell, metal, bar, exit_x, edge, side, width=supply)
                _tie(cell, bar, exit_x, ring_top, width)
                exits.append(Exit(net, exit_x, edge, side, width=supply))
                continue
            # a narrow device puts its gate bar too close to the drain bar for a Metal2 pad
            floor = placed["d"][1].top + kit.dbu(kit.rule("Mn_b")) if terminal == "g" else None
            _exit(cell, metal, bar, exit_x, edge, side, floor)
            exits.append(Exit(net, exit_x, edge, side))
    drawn = [Device(device.name, model, device.w, device.l, device.ng, device.d, device.g, device.s, ring_net) for device in devices]
    return cell, drawn, exits
