import math
import numbers

import klayout.db as db

from . import guard_ring, kit, route
from .devices import Resistor

MODEL = "rppd"

# at this space the pSD of neighbouring units abuts and their salicide blocks overlap,
# so the row has one implant and one block with no notch between units
UNIT_SPACE = 0.36
STUB = 0.3
BAR = 0.5
TAP_WIDTH = 0.5
RING_CLEARANCE = 0.5


def _size(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise ValueError(f"{name}={value!r} must be a finite number of um")
    least = kit.length(f"rppd_min{name.upper()}")
    if value < least - 1e-9:
        raise ValueError(f"{name}={value:g} um is under the rppd minimum of {least:g} um")
    most = kit.length(f"rppd_max{name.upper()}")
    if value > most + 1e-9:
        raise ValueError(f"{name}={value:g} um is over the rppd maximum of {most:g} um")
    return kit.dbu(value)


def check_sizes(w, l, units, taps, bulk="VSS"):
    """Refuses what the string cannot draw; returns the drawn w and l in database units."""
    width = _size("w", w)
    length = _size("l", l)
    if isinstance(units, bool) or not isinstance(units, int):
        raise ValueError(f"units={units!r} must be an integer")
    if units < 2:
        raise ValueError(f"units={units} must be at least 2")
    if not isinstance(taps, (list, tuple)) or any(isinstance(tap, bool) or not isinstance(tap, int) for tap in taps):
        raise ValueError(f"taps={taps!r} must be a list of integer node numbers")
    for tap in taps:
        if not 1 <= tap <= units - 1:
            raise ValueError(f"taps: node {tap} is outside 1 to {units - 1} for {units} units")
    if len(set(taps)) != len(taps):
        raise ValueError(f"taps={list(taps)} names a node twice")
    nodes = {node_name(node, units, taps) for node in range(units + 1)}
    if not isinstance(bulk, str) or not bulk or bulk in nodes:
        raise ValueError(f"bulk={bulk!r} must be a net name apart from the string's own nodes")
    return width, length


def node_name(node, units, taps):
    if node == 0:
        return "A"
    if node == units:
        return "B"
    return f"T{node}" if node in taps else f"N{node}"


def _heads(unit):
    """Bottom and top head metal of the PCell, in its own coordinates."""
    index = kit.layer(unit.layout(), "Metal1.drawing")
    boxes = sorted((shape.bbox() for shape in unit.shapes(index).each()), key=lambda box: box.bottom)
    if len(boxes) != 2:
        raise kit.KitError(f"rppd PCell drew {len(boxes)} Metal1 heads, expected 2")
    return boxes


def res_string(layout, w, l, units, taps, dummies=True, name=None, bulk="VSS"):
    """Straight rppd units in series, w and l in um; node k sits between unit k and k+1. Returns (cell, devices)."""
    width, length = check_sizes(w, l, units, taps, bulk)
    taps = sorted(taps)
    cell = layout.create_cell(name or "res_string")
    unit = kit.pcell(layout, MODEL, w=kit.microns(width), l=kit.microns(length), b=0)
    bottom_head, top_head = _heads(unit)
    pitch = width + kit.dbu(UNIT_SPACE)
    stub = kit.dbu(STUB)
    bar = kit.dbu(BAR)

    # one row, every unit in the PCell's own orientation
    slots = list(range(units + 2)) if dummies else list(range(1, units + 1))
    for slot in slots:
        cell.insert(db.CellInstArray(unit.cell_index(), db.Trans(slot * pitch, 0)))

    # identical stub below and above every head, then the bar row
    low = (bottom_head.bottom - stub - bar, bottom_head.bottom - stub)
    high = (top_head.top + stub, top_head.top + stub + bar)
    for slot in slots:
        x = slot * pitch
        route.rect(cell, "Metal1.drawing", db.Box(x + bottom_head.left, low[1], x + bottom_head.right, bottom_head.top))
        route.rect(cell, "Metal1.drawing", db.Box(x + top_head.left, top_head.bottom, x + top_head.right, high[0]))

    # series links alternate between the top and the bottom row
    links = {}
    for node in range(1, units):
        y1, y2 = high if node % 2 else low
        box = db.Box(node * pitch + bottom_head.left, y1, (node + 1) * pitch + bottom_head.right, y2)
        route.rect(cell, "Metal1.drawing", box)
        links[node] = box
    ends = {}
    for node, slot in ((0, 1), (units, units)):
        y1, y2 = high if node % 2 else low
        ends[node] = db.Box(slot * pitch + bottom_head.left, y1, slot * pitch + bottom_head.right, y2)
        route.rect(cell, "Metal1.drawing", ends[node])

    # dummy bars reach out to the ring
    core = cell.bbox()
    inner = core.enlarged(kit.dbu(RING_CLEARANCE), kit.dbu(RING_CLEARANCE))
    inner = db.Box(*(value // kit.GRID * kit.GRID for value in (inner.left, inner.bottom, inner.right, inner.top)))
    ring = guard_ring.minimum_width() * 2
    if dummies:
        for slot, reach in ((0, inner.left - ring // 2), (units + 1, inner.right + ring // 2)):
            x = slot * pitch
            for y1, y2 in (low, high):
                left, right = sorted((reach, x + bottom_head.right if slot == 0 else x + bottom_head.left))
                route.rect(cell, "Metal1.drawing", db.Box(left, y1, right, y2))

    # the ring is the body tie: without a substrate contact Magic names bn "sub", which matches no port
    outer = guard_ring.draw(cell, "p", inner, ring, bulk)

    # ends and taps leave on Metal2 across the ring
    def escape(box, net):
        top_row = box.bottom == high[0]
        route.via(cell, "Metal1", box)
        stripe = db.Box(box.left, box.top, box.right, outer.top) if top_row else db.Box(box.left, outer.bottom, box.right, box.bottom)
        route.pin(cell, "Metal2", stripe, net)

    for node, box in ends.items():
        escape(box, node_name(node, units, taps))
    half = kit.dbu(TAP_WIDTH) // 2 // kit.GRID * kit.GRID
    for node in taps:
        box = links[node]
        centre = node * pitch + width + (pitch - width) // 2 // kit.GRID * kit.GRID
        escape(db.Box(centre - half, box.bottom, centre + half, box.top), node_name(node, units, taps))

    # device list, plus at the PCell's bottom head
    drawn = dict(w=width / 1000, l=length / 1000)
    devices = []
    if dummies:
        devices.append(Resistor("RD1", MODEL, plus=bulk, minus=bulk, bulk=bulk, b=0, **drawn))
    for number in range(1, units + 1):
        first, second = node_name(number - 1, units, taps), node_name(number, units, taps)
        plus, minus = (first, second) if number % 2 else (second, first)
        devices.append(Resistor(f"R{number}", MODEL, plus=plus, minus=minus, bulk=bulk, b=0, **drawn))
    if dummies:
        devices.append(Resistor("RD2", MODEL, plus=bulk, minus=bulk, bulk=bulk, b=0, **drawn))
    return cell, devices
