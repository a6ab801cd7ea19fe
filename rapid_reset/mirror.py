import math
from functools import cache
from typing import NamedTuple

import klayout.db as db

from . import diff_pair, guard_ring, kit, route
from .devices import MODELS, Device
from .diff_pair import STRIPE_MAX, STRIPE_SPACE


def check_ratios(ratios):
    """Refuses ratio lists that are not at least two positive integers; returns them as a list."""
    if not isinstance(ratios, (list, tuple)) or len(ratios) < 2:
        raise ValueError(f"ratios={ratios!r}: give a list of at least two positive integers, such as [1, 4]")
    for count in ratios:
        if isinstance(count, bool) or not isinstance(count, int) or count < 1:
            raise ValueError(f"ratios={ratios!r}: every count must be a positive integer, not {count!r}")
    odd = [count for count in ratios if count % 2]
    if len(odd) > 1:
        doubled = [2 * count for count in ratios]
        raise ValueError(f"ratios={ratios!r} cannot be placed point-symmetrically: {len(odd)} groups have an odd count "
                         f"and only one can take the centre; double every count ({doubled}) or make all but one even")
    return list(ratios)


def check_sizes(kind, w, l):
    """Refuses a kind or unit size the kit cannot draw; returns the finger width in database units."""
    return diff_pair.check_finger(diff_pair.check_kind_and_length(kind, l), w, 2)


def stripe_room(count):
    """Finger width in database units that holds count Metal2 stripes, each wide enough for a via."""
    return count * route.via_size() + (count - 1) * kit.dbu(STRIPE_SPACE)


def check_stripes(w, finger, stripes):
    if finger < stripe_room(stripes):
        raise ValueError(f"w={w} um gives {finger / 1000:g} um per finger, under the {stripe_room(stripes) / 1000:g} um "
                         f"that holds the {stripes} Metal2 stripes of its busiest row")


def choose_grid(counts, aspect=1.0):
    """Rows and columns of the smallest point-symmetric grid; aspect is the unit pitch over the row pitch.

    Both sides hold at least two units, and three with odd sides when one group needs the centre cell.
    """
    total = sum(counts)
    centre = any(count % 2 for count in counts)
    least = 3 if centre else 2
    cells = total
    while True:
        shapes = [(rows, cells // rows) for rows in range(least, cells // least + 1)
                  if cells % rows == 0 and cells // rows >= least]
        if centre:
            shapes = [(rows, columns) for rows, columns in shapes if rows % 2 and columns % 2]
        if shapes:
            # squarest by count, then by drawn outline, then fewer rows
            def rank(shape):
                rows, columns = shape
                outline = columns * aspect / rows
                return abs(rows - columns), max(outline, 1 / outline), rows
            return min(shapes, key=rank)
        cells += 1


def placement(counts, aspect=1.0):
    """Group number (1 = input, 0 = spare) of every grid cell, row 0 at the bottom."""
    rows, columns = choose_grid(counts, aspect)
    middle_row, middle_column = (rows - 1) / 2, (columns - 1) / 2
    plan = [[0] * columns for _ in range(rows)]

    # each cell pairs with its point image; one of each pair stands for it
    pairs = []
    for row in range(rows):
        for column in range(columns):
            dy, dx = row - middle_row, column - middle_column
            if dy > 0 or (dy == 0 and dx > 0):
                distance = math.hypot(dy, dx * aspect)
                angle = math.atan2(dy, dx * aspect)
                pairs.append((round(distance, 9), round(angle, 9), row, column))
    pairs.sort()

    # the groups take the pairs nearest the centre; each pair goes to a group that has no unit next to it,
    # and among those to the one furthest behind its count
    needed = {group: count // 2 for group, count in enumerate(counts, 1)}
    left = dict(needed)
    cells = {group: [] for group in needed}
    odd = [group for group, count in enumerate(counts, 1) if count % 2]
    if odd:
        plan[rows // 2][columns // 2] = odd[0]
        cells[odd[0]].append((rows // 2, columns // 2))
    for _, _, row, column in pairs[:sum(needed.values())]:
        images = [(row, column), (rows - 1 - row, columns - 1 - column)]

        def score(group):
            nearest = min((math.hypot(r - image_row, c - image_column) for r, c in cells[group] for image_row, image_column in images), default=2)
            return min(nearest, 2), left[group] / needed[group], -group
        group = max((group for group in left if left[group]), key=score)
        left[group] -= 1
        cells[group] += images
        for r, c in images:
            plan[r][c] = group
    return plan


def row_nets(plan_row):
    return sorted({f"D{group}" for group in plan_row if group}, key=lambda net: int(net[1:]))


def stripe_order(nets):
    """Stripe nets from the top of the row down, the source in the middle."""
    order = list(nets)
    order.insert(len(order) // 2, "S")
    return order


@cache
def _pitches(kind, finger, length):
    """Unit pitch and poly endcap in database units, measured on the kit's PCell in a scratch layout."""
    layout = kit.new_layout()
    (_, columns, gates), _ = diff_pair.units(layout, kind, finger, length)
    return columns[-1].left - columns[0].left, -gates[0].bottom


def _grid_up(value):
    return kit.GRID * math.ceil(value / kit.GRID)


def band_top(finger):
    """Top of the poly strap in the gate band above a row whose diffusion starts at 0."""
    pad = route.via_size()
    cut = kit.dbu(kit.rule("Cnt_a"))
    return finger + kit.dbu(STRIPE_SPACE) + (pad - cut) // 2 + cut + kit.dbu(kit.rule("Cnt_d"))


def row_pitch(finger, endcap):
    """Row height with the gate band above: Metal1 band, poly strap, poly space, next row's endcap."""
    return _grid_up(band_top(finger) + kit.dbu(kit.rule("Gat_b")) + endcap)


def tie_row(finger, endcap, pitch):
    """Bottom and top of a substrate tie above a row whose diffusion starts at 0, and the pitch to the row above the tie,
    at least pitch.

    The tie keeps clear of the gate band's poly and Metal1, and its pSD keeps the space to nmos gates
    in thick oxide on both sides."""
    pad = route.via_size()
    gate_space = kit.dbu(kit.rule("pSD_j1")) + kit.dbu(kit.rule("pSD_c1"))
    metal_top = finger + kit.dbu(STRIPE_SPACE) + pad
    low = _grid_up(max(band_top(finger) + kit.dbu(kit.rule("Gat_d")), metal_top + kit.dbu(kit.rule("M1_b")), finger + gate_space))
    high = low + _grid_up(max(guard_ring.minimum_width(), pad))
    above = max(kit.dbu(kit.rule("Gat_d")) + endcap, gate_space, kit.dbu(kit.rule("M1_b")), kit.dbu(kit.rule("Act_b")))
    return low, high, max(pitch, _grid_up(high + above))


def symmetric_gaps(rows, count):
    """count gaps between rows (gap k lies above row k), evenly spread and point-symmetric, or None."""
    gaps = {round((number + 1) * rows / (count + 1)) - 1 for number in range(count)}
    if len(gaps) != count or gaps != {rows - 2 - gap for gap in gaps}:
        return None
    return sorted(gaps)


def row_bottoms(rows, pitch, tie_pitch, gaps):
    bottoms = [0]
    for index in range(rows - 1):
        bottoms.append(bottoms[-1] + (tie_pitch if index in gaps else pitch))
    return bottoms


def tie_gaps(rows, finger, endcap, pitch):
    """Fewest tie rows that bring every row within the kit's LU.b reach in y of a tie or of the ring's top or bottom.

    The ring's left and right sides are not counted, so a narrow array may get a tie it could do without."""
    low, high, tie_pitch = tie_row(finger, endcap, pitch)
    limit = kit.dbu(kit.drc_rule("LU_b"))
    margin = kit.dbu(kit.rule("TGO_c")) + kit.dbu(diff_pair.RING_CLEARANCE) + kit.GRID
    gaps = list(range(rows - 1))
    for count in range(rows):
        chosen = symmetric_gaps(rows, count)
        if chosen is None:
            continue
        bottoms = row_bottoms(rows, pitch, tie_pitch, chosen)
        ties = [(bottoms[gap] + low, bottoms[gap] + high) for gap in chosen]
        floor = -endcap - margin
        ceiling = bottoms[-1] + band_top(finger) + margin
        reach = 0
        for bottom in bottoms:
            below = max([floor] + [top for _, top in ties if top <= bottom])
            above = min([ceiling] + [tie for tie, _ in ties if tie >= bottom + finger])
            reach = max(reach, guard_ring.farthest(below, above, bottom, bottom + finger))
        if reach <= limit:
            return chosen
    return gaps


class Placed(NamedTuple):
    role: str
    x: int
    columns: list
    gates: list
    net: str
    outer: int = 0


def _outer_column(member):
    column = member.columns[member.outer]
    return member.x + column.left, member.x + column.right


def _gate_band(cell, members, y, height, band, outer):
    """Poly strap over the members' gates at the band, contacted and strapped on Metal1, tied down to the outer columns."""
    pad = route.via_size()
    cut = kit.dbu(kit.rule("Cnt_a"))
    enclosure = kit.dbu(kit.rule("Cnt_d"))
    cut_low = band[0] + (pad - cut) // 2
    x1 = members[0].x + members[0].gates[0].left
    x2 = members[-1].x + members[-1].gates[-1].right
    route.rect(cell, "GatPoly.drawing", db.Box(x1, y + cut_low - enclosure, x2, y + cut_low + cut + enclosure))
    for member in members:
        for gate in member.gates:
            route.rect(cell, "GatPoly.drawing", db.Box(member.x + gate.left, y + height, member.x + gate.right, y + cut_low))
    route.cut_array(cell, "Cont.drawing", db.Box(x1 + enclosure, y + cut_low, x2 - enclosure, y + cut_low + cut),
                    cut, kit.dbu(kit.rule("Cnt_b1")))
    left = min([x1] + [column_left for column_left, _ in outer])
    right = max([x2] + [column_right for _, column_right in outer])
    route.rect(cell, "Metal1.drawing", db.Box(left, y + band[0], right, y + band[1]))
    for column_left, column_right in outer:
        route.rect(cell, "Metal1.drawing", db.Box(column_left, y + height - pad, column_right, y + band[0]))
    return x2


def mirror(layout, kind, ratios, w, l, dummies=True, name=None, ring_net=None):
    """Common-centroid mirror of sg13_hv units, w and l in um per unit, ratios such as [1, 4]; returns (cell, devices)."""
    counts = check_ratios(ratios)
    finger = check_sizes(kind, w, l)
    length = kit.dbu(l)
    check_stripes(w, finger, 2)
    shift, endcap = _pitches(kind, finger, length)
    pitch = row_pitch(finger, endcap)
    plan = placement(counts, shift / pitch)
    check_stripes(w, finger, max(len(row_nets(row)) + 1 for row in plan))

    model = MODELS[kind]
    bulk = ring_net or ("VSS" if kind == "n" else "W")
    cell = layout.create_cell(name or f"mirror_{kind}")
    (unit, columns, gates), (dummy, dummy_columns, dummy_gates) = diff_pair.units(layout, kind, finger, length)
    dummy_shift = dummy_columns[-1].left - dummy_columns[0].left
    height = finger
    pad = route.via_size()
    space = kit.dbu(STRIPE_SPACE)
    band = (height + space, height + space + pad)

    # rows bottom to top, a dummy row at each edge
    rows = [("unit", [f"D{group}" if group else "S" for group in line], row_nets(line)) for line in plan]
    if dummies:
        rows = [("dummy", ["S"] * len(plan[0]), [])] + rows + [("dummy", ["S"] * len(plan[0]), [])]

    devices = []
    numbers = {}

    def record(prefix, drain, gate, ng):
        numbers[prefix] = numbers.get(prefix, 0) + 1
        devices.append(Device(f"{prefix}{numbers[prefix]}", model, ng * finger / 1000, length / 1000, ng, drain, gate, "S", bulk))

    # an nmos array too tall for its ring gets substrate ties between its rows
    gaps = tie_gaps(len(rows), finger, endcap, pitch) if kind == "n" else []
    tie_low, tie_high, tie_pitch = tie_row(finger, endcap, pitch)
    bottoms = row_bottoms(len(rows), pitch, tie_pitch, gaps)

    trunk_vias = {}
    for index, (role, nets, drains) in enumerate(rows):
        y = bottoms[index]
        gate_net = "D1" if role == "unit" else "S"
        placed = []
        x = 0
        if dummies:
            placed.append(Placed("end", x, dummy_columns, dummy_gates, "S", 0))
            x += dummy_shift
        for net in nets:
            placed.append(Placed("unit", x, columns, gates, net))
            x += shift
        if dummies:
            placed.append(Placed("end", x, dummy_columns, dummy_gates, "S", -1))
        for member in placed:
            instance = unit if member.role == "unit" else dummy
            cell.insert(db.CellInstArray(instance.cell_index(), db.Trans(member.x, y)))
            if member.role == "end" or role == "dummy":
                record("MD", "S", "S", len(member.gates))
            elif member.net == "S":
                record("MS", "S", gate_net, 2)
            else:
                record(f"M{member.net[1:]}_", member.net, gate_net, 2)

        # drain and source columns onto the row's stripes
        column_nets = {}
        for member in placed:
            for number, column in enumerate(member.columns):
                if member.role == "unit" and number == 1:
                    column_nets[member.x + column.center().x] = member.net
                else:
                    column_nets.setdefault(member.x + column.center().x, "S")
        order = stripe_order(drains)
        stripe = min(kit.dbu(STRIPE_MAX), (height - (len(order) - 1) * space) // len(order) // kit.GRID * kit.GRID)
        stack = len(order) * stripe + (len(order) - 1) * space
        top = y + (height + stack) // 2 // kit.GRID * kit.GRID
        stripes = {net: (top - number * (stripe + space) - stripe, top - number * (stripe + space)) for number, net in enumerate(order)}
        for centre, net in sorted(column_nets.items()):
            low, high = stripes[net]
            route.via(cell, "Metal1", db.Box(centre - pad // 2, low, centre + pad // 2, high))
        left = min(column_nets) - pad // 2
        array_right = max(column_nets) + pad // 2
        for net, (low, high) in stripes.items():
            trunk_vias.setdefault(net, []).append(("stripe", left, low, high))

        # gate bands: the units' band goes to D1, and every dummy gate ties to its outer source column
        ends = [member for member in placed if member.role == "end"]
        if role == "dummy":
            _gate_band(cell, placed, y, height, band, [_outer_column(member) for member in ends])
            continue
        for member in ends:
            _gate_band(cell, [member], y, height, band, [_outer_column(member)])
        right = _gate_band(cell, [member for member in placed if member.role == "unit"], y, height, band, [])
        trunk_vias.setdefault("D1", []).append(("gate", right - pad, y + band[0], y + band[1]))

    active = db.Region(cell.begin_shapes_rec(kit.layer(layout, "Activ.drawing"))).bbox()
    ties = [db.Box(active.left, bottoms[gap] + tie_low, active.right, bottoms[gap] + tie_high) for gap in gaps]
    margin = kit.dbu(kit.rule("pSD_c1"))
    for tie in ties:
        guard_ring.strip(cell, tie)
        route.rect(cell, "pSD.drawing", tie.enlarged(margin, margin))

    # Metal3 trunks beside the array, one per net, all as long as the longest
    nets = sorted((net for net in trunk_vias if net != "S"), key=lambda net: int(net[1:])) + ["S"]
    trunk_left = array_right + space
    bottom = min(low for vias in trunk_vias.values() for _, _, low, _ in vias)
    top = max(high for vias in trunk_vias.values() for _, _, _, high in vias)
    for number, net in enumerate(nets):
        x1 = trunk_left + number * (pad + space)
        x2 = x1 + pad
        for what, start, low, high in trunk_vias[net]:
            if what == "gate":
                route.via(cell, "Metal1", db.Box(start, low, start + pad, high))
            route.rect(cell, "Metal2.drawing", db.Box(start, low, x2, high))
            route.via(cell, "Metal2", db.Box(x1, low, x2, high))
        route.pin(cell, "Metal3", db.Box(x1, bottom, x2, top), net)

    # one thick-oxide and implant region, then the ring
    inner = diff_pair.enclose(cell, kind)
    width = guard_ring.minimum_width() * 2
    outer = guard_ring.draw_around(cell, "p" if kind == "n" else "n", inner, width, bulk)

    # each tie reaches the ring on Metal2, since a Metal1 link would split the ring's strap
    ring_x = (outer.left + inner.left) // 2 // kit.GRID * kit.GRID
    for tie in ties:
        bottom = tie.bottom
        top = bottom + pad
        route.via(cell, "Metal1", db.Box(ring_x - pad // 2, bottom, ring_x + pad // 2, top))
        route.via(cell, "Metal1", db.Box(tie.left, bottom, tie.left + pad, top))
        route.rect(cell, "Metal2.drawing", db.Box(ring_x - pad // 2, bottom, tie.left + pad, top))
    return cell, devices
