import math

import klayout.db as db

from . import guard_ring, kit, route
from .devices import MODELS, PCELLS, Device

STRIPE_SPACE = 0.3
STRIPE_MAX = 1.0
RING_CLEARANCE = 0.5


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


def check_sizes(kind, w, l, fingers):
    """Refuses sizes the pair cannot draw; returns the drawn finger width in database units."""
    pcell = check_kind_and_length(kind, l)
    if not isinstance(fingers, int) or fingers < 4 or fingers % 4:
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


def diff_pair(layout, kind, w, l, fingers=4, dummies=True, name=None, ring_net=None):
    """Common-centroid pair of sg13_hv devices, w and l in um per side; returns (cell, devices)."""
    finger = check_sizes(kind, w, l, fingers)
    length = kit.dbu(l)
    model = MODELS[kind]
    bulk = ring_net or ("VSS" if kind == "n" else "W")
    cell = layout.create_cell(name or f"pair_{kind}")
    pattern = "ABBA" * (fingers // 4)

    (unit, columns, gates), (dummy, dummy_columns, dummy_gates) = units(layout, kind, finger, length)
    shift = columns[-1].left - columns[0].left
    height = finger
    devices = []
    placed = []

    # row of units sharing source diffusion
    x = 0
    if dummies:
        cell.insert(db.CellInstArray(dummy.cell_index(), db.Trans(0, 0)))
        placed.append(("dummy", 0, dummy_columns, dummy_gates, 0))
        x = dummy_columns[-1].left - dummy_columns[0].left
    for index, side in enumerate(pattern):
        cell.insert(db.CellInstArray(unit.cell_index(), db.Trans(x, 0)))
        placed.append((side, x, columns, gates, index))
        x += shift
    if dummies:
        cell.insert(db.CellInstArray(dummy.cell_index(), db.Trans(x, 0)))
        placed.append(("dummy", x, dummy_columns, dummy_gates, len(pattern)))

    # metal2 stripes over the fingers: drain A on top, tail in the middle, drain B below
    pad = route.via_size()
    space = kit.dbu(STRIPE_SPACE)
    stripe = min(kit.dbu(STRIPE_MAX), (height - 2 * space) // 3 // kit.GRID * kit.GRID)
    middle = height // 2 // kit.GRID * kit.GRID
    tail_y = (middle - stripe // 2 // kit.GRID * kit.GRID, middle - stripe // 2 // kit.GRID * kit.GRID + stripe)
    drain_a_y = (tail_y[1] + space, tail_y[1] + space + stripe)
    drain_b_y = (tail_y[0] - space - stripe, tail_y[0] - space)
    stripe_y = {"S": tail_y, "D1": drain_a_y, "D2": drain_b_y}

    column_x = []
    for side, origin, unit_columns, _, _ in placed:
        for number, column in enumerate(unit_columns):
            centre = origin + column.center().x
            if side == "dummy" or number in (0, len(unit_columns) - 1):
                net = "S"
            else:
                net = "D1" if side == "A" else "D2"
            if (centre, net) not in column_x:
                column_x.append((centre, net))
    for centre, net in column_x:
        low, high = stripe_y[net]
        route.via(cell, "Metal1", db.Box(centre - pad // 2, low, centre + pad // 2, high))
    left = min(centre for centre, _ in column_x) - pad // 2
    right = max(centre for centre, _ in column_x) + pad // 2
    for net, (low, high) in stripe_y.items():
        route.pin(cell, "Metal2", db.Box(left, low, right, high), net)

    # gate straps: A contacted above the row, B below, dummies above and tied to the tail
    metal_space = kit.dbu(kit.rule("M1_e"))
    enclosure = kit.dbu(kit.rule("M1_c1"))
    poly_enclosure = kit.dbu(kit.rule("Cnt_d"))
    cut = kit.dbu(kit.rule("Cnt_a"))
    low_cut = metal_space + enclosure
    cut_y = {"top": (height + low_cut, height + low_cut + cut), "bottom": (-low_cut - cut, -low_cut)}
    buses = {"G1": [], "G2": []}
    for side, origin, unit_columns, unit_gates, _ in placed:
        where = "bottom" if side == "B" else "top"
        y1, y2 = cut_y[where]
        x1 = origin + unit_gates[0].left
        x2 = origin + unit_gates[-1].right
        route.rect(cell, "GatPoly.drawing", db.Box(x1, y1 - poly_enclosure, x2, y2 + poly_enclosure))
        for gate in unit_gates:
            reach = (height, y1) if where == "top" else (y2, 0)
            route.rect(cell, "GatPoly.drawing", db.Box(origin + gate.left, reach[0], origin + gate.right, reach[1]))
        route.cut_array(cell, "Cont.drawing", db.Box(x1 + poly_enclosure, y1, x2 - poly_enclosure, y2), cut, kit.dbu(kit.rule("Cnt_b1")))
        if side == "dummy":
            outer = unit_columns[0] if origin == 0 else unit_columns[-1]
            ox1, ox2 = origin + outer.left, origin + outer.right
            route.rect(cell, "Metal1.drawing", db.Box(min(ox1, x1), y1 - enclosure, max(ox2, x2), y2 + enclosure))
            route.rect(cell, "Metal1.drawing", db.Box(ox1, height - enclosure, ox2, y2 + enclosure))
        else:
            buses["G1" if side == "A" else "G2"].append((x1, x2, y1 - enclosure, y2 + enclosure))
    gate_left = min(x1 for bus in buses.values() for x1, _, _, _ in bus)
    gate_right = max(x2 for bus in buses.values() for _, x2, _, _ in bus)
    for net, straps in buses.items():
        _, _, y1, y2 = straps[0]
        route.pin(cell, "Metal1", db.Box(gate_left, y1, gate_right, y2), net)

    # one thick-oxide, implant and well region over the whole row
    inner = enclose(cell, kind)
    guard_ring.draw(cell, "p" if kind == "n" else "n", inner, guard_ring.minimum_width() * 2, bulk)

    # device list
    counts = {"A": 0, "B": 0, "dummy": 0}
    for side, _, _, _, _ in placed:
        counts[side] += 1
        if side == "dummy":
            devices.append(Device(f"MD{counts[side]}", model, finger / 1000, length / 1000, 1, "S", "S", "S", bulk))
        else:
            number = "1" if side == "A" else "2"
            devices.append(Device(f"M{number}{chr(96 + counts[side])}", model, 2 * finger / 1000, length / 1000, 2, f"D{number}", f"G{number}", "S", bulk))
    return cell, devices
