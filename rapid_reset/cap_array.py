import math
import re
from numbers import Integral, Real

import klayout.db as db

from . import kit, route
from .devices import Capacitor

MODEL = "cap_cmim"
PCELL = "cmim"

# drawn sizes, um; GAP is the Metal5 space between unit plates
GAP = 1.0
TRACK_PITCH = 4.0
TRACK_WIDTH = 2.0
BOTTOM_TRACK_WIDTH = 1.0
BUS_WIDTH = 2.0
BUS_SPACE = 2.0
BUS_CLEARANCE = 3.0
STUB_WIDTH = 2.0

NET = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
SI = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def kit_value(name):
    """A cmim technology value such as cmim_maxC ('8p') in SI units."""
    text = kit.rules().get(name)
    if isinstance(text, (int, float)) and not isinstance(text, bool):
        return float(text)
    if isinstance(text, str) and text:
        number, scale = (text[:-1], SI[text[-1]]) if text[-1] in SI else (text, 1.0)
        try:
            return float(number) * scale
        except ValueError:
            pass
    raise kit.KitError(f"value {name} is missing or unreadable in the {kit.KIT} technology parameters ({text!r})")


def unit_capacitance(side):
    """Capacitance in F of a side x side um unit, by the kit's own cmim formula (CbCapCalc)."""
    shrink = kit_value("cmim_lwd") * 1e6
    effective = side + shrink
    return effective ** 2 * kit_value("cmim_caspec") * 1e-12 + 4 * effective * kit_value("cmim_cpspec") * 1e-6


def side_range():
    """Smallest and largest unit side in um that the kit allows for one cmim."""
    smallest = kit_value("cmim_minLW") * 1e6
    area, perimeter = kit_value("cmim_caspec") * 1e-12, kit_value("cmim_cpspec") * 1e-6
    largest = (-4 * perimeter + math.sqrt(16 * perimeter ** 2 + 4 * area * kit_value("cmim_maxC"))) / (2 * area)
    return smallest, largest - kit_value("cmim_lwd") * 1e6


def check_side(side):
    """Refuses sides outside the kit's cmim range; returns the side in database units on the grid."""
    if isinstance(side, bool) or not isinstance(side, Real) or not math.isfinite(side):
        raise ValueError(f"side={side!r} must be a finite number of um")
    smallest, _ = side_range()
    if side < smallest - 1e-9:
        raise ValueError(f"side={side:g} um is under the cmim minimum of {smallest:g} um (cmim_minLW)")
    drawn = kit.GRID * math.floor(side / (kit.GRID * kit.DBU) + 0.5)
    maximum = kit_value("cmim_maxC")
    if unit_capacitance(drawn / 1000) > maximum * (1 + 1e-9):
        raise ValueError(f"side={side:g} um gives {unit_capacitance(drawn / 1000) * 1e15:.1f} fF per unit, "
                         f"over the cmim maximum of {maximum * 1e15:g} fF (cmim_maxC)")
    return drawn


def check_groups(groups):
    """Refuses anything but a list of (net name, positive count) pairs; returns it as a list of tuples."""
    if not isinstance(groups, (list, tuple)) or not groups:
        raise ValueError(f"groups={groups!r} must be a non-empty list of (net name, unit count)")
    checked = []
    for entry in groups:
        if not isinstance(entry, (list, tuple)) or len(entry) != 2:
            raise ValueError(f"groups entry {entry!r} is not a (net name, unit count) pair")
        net, count = entry
        if not isinstance(net, str) or not NET.fullmatch(net):
            raise ValueError(f"groups entry {entry!r}: {net!r} is not a net name")
        if isinstance(count, bool) or not isinstance(count, Integral) or count < 1:
            raise ValueError(f"groups entry {entry!r}: the unit count must be a positive integer")
        if net in (name for name, _ in checked):
            raise ValueError(f"groups names {net} twice")
        checked.append((net, int(count)))
    return checked


def check_net(parameter, net, taken):
    if not isinstance(net, str) or not NET.fullmatch(net):
        raise ValueError(f"{parameter}={net!r} is not a net name")
    if net in taken:
        raise ValueError(f"{parameter}={net} is also a top-plate net in groups")
    return net


def placement(groups):
    """Point-symmetric assignment of the groups to a rows x columns grid; returns (rows, columns, {(row, column): net})."""
    odd = [net for net, count in groups if count % 2]
    if len(odd) > 1:
        raise ValueError(f"groups {', '.join(odd)} have odd counts: a point-symmetric array takes at most one, in the centre cell")
    total = sum(count for _, count in groups)
    rows = max(divisor for divisor in range(1, math.isqrt(total) + 1) if total % divisor == 0)
    columns = total // rows

    # the first half in raster order, walked as a snake; each cell's partner is its point mirror
    half = [(index // columns, index % columns) for index in range(total // 2)]
    half.sort(key=lambda cell: (cell[0], cell[1] if cell[0] % 2 == 0 else -cell[1]))
    pairs = {net: count // 2 for net, count in groups}
    used = dict.fromkeys(pairs, 0)
    grid = {}
    for step, (row, column) in enumerate(half):
        net = max(pairs, key=lambda name: ((step + 1) * pairs[name] / len(half) - used[name], -list(pairs).index(name)))
        used[net] += 1
        grid[(row, column)] = net
        grid[(rows - 1 - row, columns - 1 - column)] = net
    if odd:
        grid[(rows // 2, columns // 2)] = odd[0]
    return rows, columns, grid


def check_area(size, rows, columns, dummy_ring):
    """Refuses an array whose MIM area, dummies included, is over the kit's total for a chip (MIM.gR)."""
    units = (rows + 2) * (columns + 2) if dummy_ring else rows * columns
    area = units * (size / 1000) ** 2
    limit = kit.drc_rule("Mim_gR")
    if area > limit:
        raise ValueError(f"{units} units of {size / 1000:g} um draw {area:.6g} um2 of MIM, over the {limit:g} um2 "
                         f"that the kit allows on a whole chip (MIM.gR)")


def unit(layout, side):
    """The kit's cmim PCell for one side x side unit; returns (cell, top plate box)."""
    cell = kit.pcell(layout, PCELL, w=kit.microns(side), l=kit.microns(side), model=MODEL)
    boxes = {}
    for name in ("MIM.drawing", "TopMetal1.drawing", "Metal5.drawing"):
        shapes = [shape.bbox() for shape in cell.shapes(kit.layer(layout, name)).each()]
        if len(shapes) != 1:
            raise kit.KitError(f"{PCELL} PCell drew {len(shapes)} {name} shapes, expected 1")
        boxes[name] = shapes[0]
    if boxes["MIM.drawing"] != db.Box(0, 0, side, side):
        raise kit.KitError(f"{PCELL} PCell drew MIM {boxes['MIM.drawing']} for a side of {side} nm")
    return cell, boxes["TopMetal1.drawing"]


def offsets(count, pitch):
    """Track centres about the unit centre, pitch apart, on the grid."""
    return [kit.GRID * round((index - (count - 1) / 2) * pitch / kit.GRID) for index in range(count)]


def cap_array(layout, side, groups, dummy_ring=True, bottom="BOT", dummy_net=None, name=None):
    """Common-centroid array of side x side um cap_cmim units; returns (cell, devices).

    groups lists (top-plate net, unit count). bottom names the common bottom-plate net, or None for a
    bottom net NET_BOT per group. Dummies are shorted and tied to dummy_net, by default the common
    bottom net, else VSS."""
    size = check_side(side)
    groups = check_groups(groups)
    tops = [net for net, _ in groups]
    if bottom is None:
        bottoms = {net: f"{net}_BOT" for net in tops}
        for net, own in bottoms.items():
            if own in tops:
                raise ValueError(f"bottom=None names the bottom net of group {net} {own}, which is also a top-plate net in groups")
    else:
        check_net("bottom", bottom, tops)
        bottoms = {net: bottom for net in tops}
    if dummy_net is None:
        dummy_net = bottom if bottom is not None else "VSS"
    check_net("dummy_net", dummy_net, tops)
    rows, columns, grid = placement(groups)
    check_area(size, rows, columns, dummy_ring)

    cell_name = name or "cap_array"
    unit_cell, plate = unit(layout, size)
    enclosure = kit.dbu(kit.rule("Mim_c"))
    pitch = size + 2 * enclosure + kit.dbu(GAP)
    via_top = kit.dbu(kit.rule("TV2_a"))
    via_top_enclosure = kit.dbu(kit.rule("TV2_c"))
    track = kit.dbu(TRACK_WIDTH)
    bottom_track = kit.dbu(BOTTOM_TRACK_WIDTH)
    centre = size // 2 // kit.GRID * kit.GRID

    # every group's top track crosses every row, over the plates
    top_offsets = offsets(len(tops), kit.dbu(TRACK_PITCH))
    reach = max(abs(offset) for offset in top_offsets) + via_top // 2 + via_top_enclosure
    room = min(centre - plate.bottom, plate.top - centre, centre - plate.left, plate.right - centre)
    if reach > room or plate.width() < kit.dbu(STUB_WIDTH):
        need = max(2 * reach, kit.dbu(STUB_WIDTH)) / 1000
        raise ValueError(f"side={side:g} um draws a top plate of {plate.width() / 1000:g} um, under the {need:g} um that the "
                         f"track contacts of groups ({', '.join(tops)}) and the dummy stubs need")
    bottom_nets = list(dict.fromkeys(bottoms.values()))
    bottom_offsets = [0] if len(bottom_nets) == 1 else offsets(len(bottom_nets), kit.dbu(TRACK_PITCH))

    cell = layout.create_cell(cell_name)
    devices = []
    core = dict(sorted(grid.items()))
    ring = []
    if dummy_ring:
        ring = [(row, column) for row in range(-1, rows + 1) for column in range(-1, columns + 1)
                if not (0 <= row < rows and 0 <= column < columns)]

    def origin(row, column):
        return column * pitch, row * pitch

    # units, in raster order with the dummies last
    for number, ((row, column), net) in enumerate(core.items()):
        x, y = origin(row, column)
        cell.insert(db.CellInstArray(unit_cell.cell_index(), db.Trans(x, y)))
        devices.append(Capacitor(f"C{number + 1}", MODEL, size / 1000, size / 1000, net, bottoms[net]))
    for index, (row, column) in enumerate(ring):
        x, y = origin(row, column)
        cell.insert(db.CellInstArray(unit_cell.cell_index(), db.Trans(x, y)))
        devices.append(Capacitor(f"CD{index + 1}", MODEL, size / 1000, size / 1000, dummy_net, dummy_net))

    # plate contacts: a TopVia2 onto the group's track, a Via4 stack onto the bottom net's track
    for (row, column), net in core.items():
        x, y = origin(row, column)
        cx, cy = x + centre, y + centre
        offset = top_offsets[tops.index(net)]
        route.rect(cell, "TopVia2.drawing", db.Box(cx - via_top // 2, cy + offset - via_top // 2,
                                                   cx + via_top // 2, cy + offset + via_top // 2))
        low = bottom_offsets[bottom_nets.index(bottoms[net])]
        route.via(cell, "Metal4", db.Box(cx - bottom_track // 2, cy + low - bottom_track // 2,
                                         cx + bottom_track // 2, cy + low + bottom_track // 2))

    # dummy ring: one Metal5 band, each top plate shorted to it outside its MIM
    outer = db.Box(-enclosure, -enclosure, (columns - 1) * pitch + size + enclosure, (rows - 1) * pitch + size + enclosure)
    if dummy_ring:
        outer = draw_ring(cell, ring, rows, columns, size, pitch, enclosure, plate, centre)
        if dummy_net in bottom_nets:
            low = bottom_offsets[bottom_nets.index(dummy_net)]
            for row in range(rows):
                for column in (-1, columns):
                    x, y = origin(row, column)
                    route.via(cell, "Metal4", db.Box(x + centre - bottom_track // 2, y + centre + low - bottom_track // 2,
                                                     x + centre + bottom_track // 2, y + centre + low + bottom_track // 2))
        else:
            x, y = origin(-1, -1)
            route.pin(cell, "Metal5", db.Box(x, y, x + size, y + size), dummy_net)

    # buses outside the ring: top nets on TopMetal1 alternating left and right, bottom nets on Metal5 beyond
    bus = kit.dbu(BUS_WIDTH)
    bus_pitch = bus + kit.dbu(BUS_SPACE)
    clearance = kit.dbu(BUS_CLEARANCE)
    slots = (len(tops) + 1) // 2
    bottom_slots = (len(bottom_nets) + 1) // 2 if bottom is None else 1
    top_lanes = [(outer.left - clearance - index * bus_pitch - bus, outer.right + clearance + index * bus_pitch)
                 for index in range(slots)]
    far_left = top_lanes[-1][0] - clearance
    far_right = top_lanes[-1][1] + bus + clearance
    bottom_lanes = [(far_left - index * bus_pitch - bus, far_right + index * bus_pitch) for index in range(bottom_slots)]

    track_rows = [origin(row, 0)[1] + centre for row in range(rows)]
    track_left, track_right = top_lanes[-1][0], top_lanes[-1][1] + bus
    for base in track_rows:
        for offset in top_offsets:
            route.rect(cell, "TopMetal2.drawing", db.Box(track_left, base + offset - track // 2, track_right, base + offset + track // 2))
    bottom_left, bottom_right = bottom_lanes[-1][0], bottom_lanes[-1][1] + bus
    for base in track_rows:
        for offset in bottom_offsets:
            route.rect(cell, "Metal4.drawing", db.Box(bottom_left, base + offset - bottom_track // 2, bottom_right, base + offset + bottom_track // 2))

    for index, net in enumerate(tops):
        lane = top_lanes[index // 2][index % 2]
        offset = top_offsets[index]
        low, high = track_rows[0] + offset - track // 2, track_rows[-1] + offset + track // 2
        box = db.Box(lane, low, lane + bus, high)
        route.rect(cell, "TopMetal1.drawing", box)
        middle = lane + bus // 2
        for base in track_rows:
            route.rect(cell, "TopVia2.drawing", db.Box(middle - via_top // 2, base + offset - via_top // 2,
                                                       middle + via_top // 2, base + offset + via_top // 2))
        route.pin(cell, "TopMetal1", box, net)

    if bottom is None:
        lanes = [(bottom_lanes[index // 2][index % 2], net) for index, net in enumerate(bottom_nets)]
    else:
        lanes = [(bottom_lanes[0][0], bottom), (bottom_lanes[0][1], bottom)]
    for index, (lane, net) in enumerate(lanes):
        offset = bottom_offsets[bottom_nets.index(net)]
        low, high = track_rows[0] + offset - bottom_track // 2, track_rows[-1] + offset + bottom_track // 2
        box = db.Box(lane, low, lane + bus, high)
        route.rect(cell, "Metal5.drawing", box)
        for base in track_rows:
            route.via(cell, "Metal4", db.Box(lane, base + offset - bottom_track // 2, lane + bus, base + offset + bottom_track // 2))
        if index == 0 or bottom is None:
            route.pin(cell, "Metal5", box, net)
    return cell, devices


def draw_ring(cell, ring, rows, columns, size, pitch, enclosure, plate, centre):
    """Metal5 bridges between the dummies and a shorting stub on each; returns the ring's outer box."""
    stub = kit.dbu(STUB_WIDTH)
    via = kit.dbu(kit.rule("TV1_a"))
    below = kit.dbu(kit.rule("TV1_c"))
    above = kit.dbu(kit.rule("TV1_d"))
    clear = kit.dbu(kit.rule("Mim_e"))
    members = set(ring)
    outer = db.Box()

    for row, column in ring:
        x, y = column * pitch, row * pitch
        for right, up in ((1, 0), (0, 1)):
            if (row + up, column + right) in members:
                if right:
                    route.rect(cell, "Metal5.drawing", db.Box(x + size + enclosure, y - enclosure, x + pitch - enclosure, y + size + enclosure))
                else:
                    route.rect(cell, "Metal5.drawing", db.Box(x - enclosure, y + size + enclosure, x + size + enclosure, y + pitch - enclosure))

        # stubs leave outward, corners vertically; the TopVia1 keeps the TopMetal1 space to the MIM
        if row in (-1, rows):
            direction = (0, -1 if row < 0 else 1)
        else:
            direction = (-1 if column < 0 else 1, 0)
        start = clear + below
        landing = start + via + below
        reach = start + via + above
        low, high = centre - stub // 2, centre + stub // 2
        if direction[0]:
            sign = direction[0]
            edge = x if sign < 0 else x + size
            inner = x + (plate.left if sign < 0 else plate.right)
            metal = sorted((inner - sign * stub, edge + sign * reach))
            route.rect(cell, "TopMetal1.drawing", db.Box(metal[0], y + low, metal[1], y + high))
            landed = sorted((edge, edge + sign * landing))
            route.rect(cell, "Metal5.drawing", db.Box(landed[0], y + low, landed[1], y + high))
            cut = sorted((edge + sign * start, edge + sign * (start + via)))
            route.rect(cell, "TopVia1.drawing", db.Box(cut[0], y + centre - via // 2, cut[1], y + centre + via // 2))
            outer += db.Box(metal[0], y - enclosure, metal[1], y + size + enclosure)
        else:
            sign = direction[1]
            edge = y if sign < 0 else y + size
            inner = y + (plate.bottom if sign < 0 else plate.top)
            metal = sorted((inner - sign * stub, edge + sign * reach))
            route.rect(cell, "TopMetal1.drawing", db.Box(x + low, metal[0], x + high, metal[1]))
            landed = sorted((edge, edge + sign * landing))
            route.rect(cell, "Metal5.drawing", db.Box(x + low, landed[0], x + high, landed[1]))
            cut = sorted((edge + sign * start, edge + sign * (start + via)))
            route.rect(cell, "TopVia1.drawing", db.Box(x + centre - via // 2, cut[0], x + centre + via // 2, cut[1]))
            outer += db.Box(x - enclosure, metal[0], x + size + enclosure, metal[1])
        outer += db.Box(x - enclosure, y - enclosure, x + size + enclosure, y + size + enclosure)
    return outer
