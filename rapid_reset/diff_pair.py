import math
from typing import NamedTuple

import klayout.db as db

from . import guard_ring, kit, route
from .devices import MODELS, PCELLS, Device

STRIPE_SPACE = 0.3
STRIPE_MAX = 1.0
RING_CLEARANCE = 0.5
LEFT_TRUNKS = ("G1", "G2")
RIGHT_TRUNKS = ("D1", "D2", "S")


class Slot(NamedTuple):
    side: str
    x: int
    columns: list
    gates: list


def _shapes(layout, cell, name):
    index = kit.layer(layout, name)
    return sorted((shape.bbox() for shape in cell.shapes(index).each() if shape.is_box() or shape.is_polygon()), key=lambda box: box.left)


def finger_width(w, fingers):
    """Drawn width of one finger in database units, w/fingers on the nearest grid step."""
    return kit.GRID * math.floor(w / fingers / (kit.GRID * kit.DBU) + 0.5)


def _unit(layout, model, finger, length, ng):
    cell = kit.pcell(layout, PCELLS[model], w=kit.microns(finger * ng), l=kit.microns(length), ng=ng)
    columns = [box for box in _shapes(layout, cell, "Metal1.drawing")]
    gates = _shapes(layout, cell, "GatPoly.drawing")
    if len(columns) != ng + 1 or len(gates) != ng:
        raise kit.KitError(f"{PCELLS[model]} PCell drew {len(columns)} contact columns and {len(gates)} gates for ng={ng}")
    channels = db.Region(cell.shapes(kit.layer(layout, "GatPoly.drawing"))) & db.Region(cell.shapes(kit.layer(layout, "Activ.drawing")))
    widths = sorted({channel.bbox().height() for channel in channels.each()})
    if widths != [finger]:
        raise kit.KitError(f"{PCELLS[model]} PCell drew fingers of {widths} nm for a finger width of {finger} nm")
    return cell, columns, gates


def units(layout, kind, finger, length):
    """The two-finger unit and the one-finger dummy, each finger drawn exactly finger wide (database units)."""
    model = MODELS[kind]
    return _unit(layout, model, finger, length, 2), _unit(layout, model, finger, length, 1)


def check_kind_and_length(kind, l):
    """Refuses an unknown kind or a length outside the PCell range; returns the PCell name."""
    if kind not in MODELS:
        raise ValueError(f"kind must be 'n' or 'p', not {kind!r}")
    pcell = PCELLS[MODELS[kind]]
    l_min, l_max = kit.length(f"{pcell}_minL"), kit.length(f"{pcell}_maxL")
    if not l_min <= l <= l_max:
        raise ValueError(f"l={l} um is outside the {pcell} range of {l_min:g} to {l_max:g} um")
    return pcell


def check_finger(pcell, w, fingers):
    """Refuses a width whose finger the kit cannot draw; returns the drawn finger width in database units."""
    if not w > 0 or math.isinf(w):
        raise ValueError(f"w={w} um must be a positive width")

    # the kit's width limits are per finger, as its PCell draws w/ng
    finger = finger_width(w, fingers)
    drawn = f"w={w} um gives {finger / 1000:g} um per finger"
    w_min = kit.dbu(kit.length(f"{pcell}_minW"))
    if finger < w_min:
        raise ValueError(f"{drawn}, under the {pcell} minimum of {w_min / 1000:g} um")
    w_max = kit.dbu(kit.length(f"{pcell}_maxW"))
    if finger > w_max:
        raise ValueError(f"{drawn}, over the {pcell} maximum of {w_max / 1000:g} um per finger")
    return finger


def check_rows(fingers, rows):
    """Refuses a row count that cannot mirror A and B; returns the units in a row."""
    if isinstance(rows, bool) or not isinstance(rows, int) or rows < 1 or (rows > 1 and rows % 2):
        raise ValueError(f"rows={rows!r}: rows are mirrored in pairs, so give 1 or an even number of rows")
    if rows == 1:
        return fingers
    if not isinstance(fingers, int) or fingers < 1:
        raise ValueError(f"fingers={fingers!r} must be a positive whole number")
    count, left = divmod(fingers, rows)
    if left or not count or count % 2:
        raise ValueError(f"rows={rows} with fingers={fingers} gives {fingers / rows:g} units a row, where every row needs "
                         f"an even number of units; give a multiple of {2 * rows} fingers or fewer rows")
    return count


def check_sizes(kind, w, l, fingers, rows=1):
    """Refuses sizes the pair cannot draw; returns the drawn finger width in database units."""
    pcell = check_kind_and_length(kind, l)
    check_rows(fingers, rows)
    if rows == 1 and (not isinstance(fingers, int) or fingers < 4 or fingers % 4):
        raise ValueError(f"fingers={fingers}: ABBA needs a multiple of 4 fingers per side")
    finger = check_finger(pcell, w, fingers)
    stripes = 3 * route.via_size() + 2 * kit.dbu(STRIPE_SPACE)
    if finger < stripes:
        raise ValueError(f"w={w} um gives {finger / 1000:g} um per finger, under the {stripes / 1000:g} um that holds the drain and tail stripes")
    return finger


def enclose(cell, kind):
    """One thick-oxide box over the cell's devices and pSD for pmos; returns the inner box of their guard ring."""
    core = cell.bbox()
    for inst in cell.each_inst():
        core += inst.bbox()
    oxide = core.enlarged(kit.dbu(kit.rule("TGO_c")), kit.dbu(kit.rule("TGO_c")))
    route.rect(cell, "ThickGateOx.drawing", oxide)
    if kind == "p":
        route.rect(cell, "pSD.drawing", core.enlarged(kit.dbu(kit.rule("pSD_c")), kit.dbu(kit.rule("pSD_c"))))
    inner = oxide.enlarged(kit.dbu(RING_CLEARANCE), kit.dbu(RING_CLEARANCE))
    return db.Box(*(value // kit.GRID * kit.GRID for value in (inner.left, inner.bottom, inner.right, inner.top)))


def placement(fingers, rows=1):
    """Side of every unit in every row, from the bottom row up, without the dummies."""
    sequence = "ABBA" * (fingers // 4)
    if rows == 1:
        return [sequence]
    first = sequence[:fingers // rows]
    swapped = first.translate(str.maketrans("AB", "BA"))
    return [first if row % 4 in (0, 3) else swapped for row in range(rows)]


def row_pitch(height):
    """Row pitch in database units for fingers height high, with the gate straps of neighbouring rows a stripe space apart."""
    metal_space = kit.dbu(kit.rule("M1_e"))
    poly = metal_space + kit.dbu(kit.rule("M1_c1")) + kit.dbu(kit.rule("Cnt_a")) + kit.dbu(kit.rule("Cnt_d"))
    pad = metal_space + route.via_size()
    return height + 2 * max(poly, pad) + kit.dbu(STRIPE_SPACE)


def _place_row(cell, sides, y, unit, dummy, dummies):
    """Units sharing source diffusion, a dummy at each end; returns their slots."""
    (unit_cell, columns, gates), (dummy_cell, dummy_columns, dummy_gates) = unit, dummy
    row = []
    x = 0
    if dummies:
        row.append(Slot("dummy", 0, dummy_columns, dummy_gates))
        x = dummy_columns[-1].left - dummy_columns[0].left
    for side in sides:
        row.append(Slot(side, x, columns, gates))
        x += columns[-1].left - columns[0].left
    if dummies:
        row.append(Slot("dummy", x, dummy_columns, dummy_gates))
    for slot in row:
        instance = dummy_cell if slot.side == "dummy" else unit_cell
        cell.insert(db.CellInstArray(instance.cell_index(), db.Trans(slot.x, y)))
    return row


def _stripes(cell, row, y, height, single):
    """Drain A, tail and drain B stripes on Metal2 over the row, top to bottom; returns them by net.

    A single row labels its stripes and runs all three over the whole row. In a row of a stack each
    stripe spans only its own columns, which keeps the drain stripes clear of the gate stubs at the row ends.
    """
    pad = route.via_size()
    space = kit.dbu(STRIPE_SPACE)
    stripe = min(kit.dbu(STRIPE_MAX), (height - 2 * space) // 3 // kit.GRID * kit.GRID)
    middle = height // 2 // kit.GRID * kit.GRID
    tail_y = (middle - stripe // 2 // kit.GRID * kit.GRID, middle - stripe // 2 // kit.GRID * kit.GRID + stripe)
    drain_a_y = (tail_y[1] + space, tail_y[1] + space + stripe)
    drain_b_y = (tail_y[0] - space - stripe, tail_y[0] - space)
    stripe_y = {"S": tail_y, "D1": drain_a_y, "D2": drain_b_y}

    column_x = []
    for slot in row:
        for number, column in enumerate(slot.columns):
            centre = slot.x + column.center().x
            if slot.side == "dummy" or number in (0, len(slot.columns) - 1):
                net = "S"
            else:
                net = "D1" if slot.side == "A" else "D2"
            if (centre, net) not in column_x:
                column_x.append((centre, net))
    for centre, net in column_x:
        low, high = stripe_y[net]
        route.via(cell, "Metal1", db.Box(centre - pad // 2, y + low, centre + pad // 2, y + high))

    stripes = {}
    for net, (low, high) in stripe_y.items():
        centres = [centre for centre, owner in column_x if single or owner == net]
        box = db.Box(min(centres) - pad // 2, y + low, max(centres) + pad // 2, y + high)
        stripes[net] = _row_metal(cell, "Metal2", box, net, single)
    return stripes


def _row_metal(cell, metal, box, net, single):
    """A single row labels its stripes and straps as the pins; stacked rows leave that to the trunks."""
    if single:
        route.pin(cell, metal, box, net)
    else:
        route.rect(cell, f"{metal}.drawing", box)
    return box


def poly_strap(cell, x, gates, edge, y1, y2):
    """Contacted poly strap over the cut row y1..y2, each gate carried to it from the diffusion edge; returns its x span."""
    cut = kit.dbu(kit.rule("Cnt_a"))
    poly_enclosure = kit.dbu(kit.rule("Cnt_d"))
    x1 = x + gates[0].left
    x2 = x + gates[-1].right
    route.rect(cell, "GatPoly.drawing", db.Box(x1, y1 - poly_enclosure, x2, y2 + poly_enclosure))
    near = y1 if y1 > edge else y2
    for gate in gates:
        route.rect(cell, "GatPoly.drawing", db.Box(x + gate.left, min(edge, near), x + gate.right, max(edge, near)))
    route.cut_array(cell, "Cont.drawing", db.Box(x1 + poly_enclosure, y1, x2 - poly_enclosure, y2), cut, kit.dbu(kit.rule("Cnt_b1")))
    return x1, x2


def _gate_straps(cell, row, y, height, single):
    """Poly straps, A contacted above the row, B below, dummies above and tied to the tail; returns the Metal1 straps by net."""
    enclosure = kit.dbu(kit.rule("M1_c1"))
    cut = kit.dbu(kit.rule("Cnt_a"))
    low_cut = kit.dbu(kit.rule("M1_e")) + enclosure
    top = y + height
    cut_y = {"top": (top + low_cut, top + low_cut + cut), "bottom": (y - low_cut - cut, y - low_cut)}
    buses = {"G1": [], "G2": []}
    for slot in row:
        where = "bottom" if slot.side == "B" else "top"
        y1, y2 = cut_y[where]
        x1, x2 = poly_strap(cell, slot.x, slot.gates, top if where == "top" else y, y1, y2)
        if slot.side == "dummy":
            outer = slot.columns[0] if slot.x == 0 else slot.columns[-1]
            ox1, ox2 = slot.x + outer.left, slot.x + outer.right
            route.rect(cell, "Metal1.drawing", db.Box(min(ox1, x1), y1 - enclosure, max(ox2, x2), y2 + enclosure))
            route.rect(cell, "Metal1.drawing", db.Box(ox1, top - enclosure, ox2, y2 + enclosure))
        else:
            buses["G1" if slot.side == "A" else "G2"].append((x1, x2, y1 - enclosure, y2 + enclosure))

    gate_left = min(x1 for bus in buses.values() for x1, _, _, _ in bus)
    gate_right = max(x2 for bus in buses.values() for _, x2, _, _ in bus)
    straps = {}
    for net, bus in buses.items():
        _, _, y1, y2 = bus[0]
        straps[net] = _row_metal(cell, "Metal1", db.Box(gate_left, y1, gate_right, y2), net, single)
    return straps


def _metal_box(cell):
    box = db.Box()
    for name in ("Metal1.drawing", "Metal2.drawing"):
        box += cell.bbox(kit.layer(cell.layout(), name))
    return box


def _trunks(cell, stripes, straps):
    """Metal3 trunks through all rows, the gates on the left with G1 outermost, the drains and the tail on the right."""
    pad = route.via_size()
    width = route.via_size(lower="Metal2")
    space = kit.dbu(STRIPE_SPACE)
    metal = _metal_box(cell)
    starts = {net: metal.left - (number + 1) * (width + space) for number, net in enumerate(reversed(LEFT_TRUNKS))}
    starts.update({net: metal.right + space + number * (width + space) for number, net in enumerate(RIGHT_TRUNKS)})
    taps = {net: [] for net in starts}

    # gate straps out to the left on Metal2, each via pad on the side away from its row
    for row in straps:
        for net, strap in row.items():
            low = strap.bottom if net == "G1" else strap.top - pad
            pad_box = db.Box(strap.left, low, strap.left + pad, low + pad)
            route.via(cell, "Metal1", pad_box)
            route.rect(cell, "Metal2.drawing", db.Box(starts[net], low, pad_box.right, low + pad))
            taps[net].append((low, low + pad))

    # stripes out to the right
    for row in stripes:
        for net, stripe in row.items():
            route.rect(cell, "Metal2.drawing", db.Box(stripe.left, stripe.bottom, starts[net] + width, stripe.top))
            taps[net].append((stripe.bottom, stripe.top))

    for net, x in starts.items():
        for low, high in taps[net]:
            route.via(cell, "Metal2", db.Box(x, low, x + width, high))
        bottom = min(low for low, _ in taps[net])
        top = max(high for _, high in taps[net])
        route.pin(cell, "Metal3", db.Box(x, bottom, x + width, top), net)


def _wells(cell, kind, bulk):
    """One thick-oxide, implant and well region over the whole array and one ring around it."""
    inner = enclose(cell, kind)
    guard_ring.draw_around(cell, "p" if kind == "n" else "n", inner, guard_ring.minimum_width() * 2, bulk)


def _letters(number):
    text = ""
    while number:
        number, rest = divmod(number - 1, 26)
        text = chr(97 + rest) + text
    return text


def device_list(rows, model, finger, length, bulk):
    """Two-finger units as devices, dummies as shorted one-finger devices, in placement order."""
    devices = []
    counts = {"A": 0, "B": 0, "dummy": 0}
    for row in rows:
        for slot in row:
            counts[slot.side] += 1
            if slot.side == "dummy":
                devices.append(Device(f"MD{counts[slot.side]}", model, finger / 1000, length / 1000, 1, "S", "S", "S", bulk))
            else:
                number = "1" if slot.side == "A" else "2"
                devices.append(Device(f"M{number}{_letters(counts[slot.side])}", model, 2 * finger / 1000, length / 1000, 2,
                                      f"D{number}", f"G{number}", "S", bulk))
    return devices


def diff_pair(layout, kind, w, l, fingers=4, dummies=True, name=None, ring_net=None, rows=1):
    """Common-centroid pair of sg13_hv devices, w and l in um per side, in one row or in mirrored rows; returns (cell, devices)."""
    finger = check_sizes(kind, w, l, fingers, rows)
    length = kit.dbu(l)
    bulk = ring_net or ("VSS" if kind == "n" else "W")
    cell = layout.create_cell(name or f"pair_{kind}")
    unit, dummy = units(layout, kind, finger, length)
    single = rows == 1

    placed, stripes, straps = [], [], []
    for number, sides in enumerate(placement(fingers, rows)):
        y = number * row_pitch(finger)
        row = _place_row(cell, sides, y, unit, dummy, dummies)
        stripes.append(_stripes(cell, row, y, finger, single))
        straps.append(_gate_straps(cell, row, y, finger, single))
        placed.append(row)
    if not single:
        _trunks(cell, stripes, straps)
    _wells(cell, kind, bulk)
    return cell, device_list(placed, MODELS[kind], finger, length, bulk)
