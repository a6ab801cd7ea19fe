import math

import klayout.db as db

from . import kit

METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")
CUT_BELOW = {"Metal2": "Via1", "Metal3": "Via2", "Metal4": "Via3", "Metal5": "Via4"}


def on_grid(*values):
    for value in values:
        if value % kit.GRID:
            raise ValueError(f"coordinate {value} is off the {kit.GRID} nm grid")


def rect(cell, name, box):
    box = db.Box(box)
    on_grid(box.left, box.bottom, box.right, box.top)
    if box.empty() or box.width() <= 0 or box.height() <= 0:
        raise ValueError(f"empty {name} rectangle {box}")
    cell.shapes(kit.layer(cell.layout(), name)).insert(box)
    return box


def cut_array(cell, name, area, size, space):
    """Fills area with square cuts at the given pitch, centred; returns the cut count."""
    cuts = cut_boxes(name, area, size, space)
    for box in cuts:
        rect(cell, name, box)
    return len(cuts)


def cut_boxes(name, area, size, space):
    pitch = size + space
    columns = (area.width() + space) // pitch
    rows = (area.height() + space) // pitch
    if columns < 1 or rows < 1:
        raise ValueError(f"{name} cut of {size} nm does not fit in {area}")
    left = area.left + (area.width() - columns * pitch + space) // 2
    bottom = area.bottom + (area.height() - rows * pitch + space) // 2
    left -= left % kit.GRID
    bottom -= bottom % kit.GRID
    boxes = []
    for column in range(columns):
        for row in range(rows):
            x = left + column * pitch
            y = bottom + row * pitch
            boxes.append(db.Box(x, y, x + size, y + size))
    return boxes


def via(cell, lower, area):
    """Via cuts between lower metal and the one above, with both metals over area."""
    index = METALS.index(lower)
    upper = METALS[index + 1]
    cut = CUT_BELOW[upper]
    prefix = "V1" if cut == "Via1" else "Vn"
    size = kit.dbu(kit.rule(f"{prefix}_a"))
    space = kit.dbu(kit.rule(f"{prefix}_b1"))
    enclosure = kit.dbu(kit.rule(f"{prefix}_c1"))
    inner = db.Box(area.left + enclosure, area.bottom + enclosure, area.right - enclosure, area.top - enclosure)
    count = cut_array(cell, f"{cut}.drawing", inner, size, space)
    rect(cell, f"{lower}.drawing", area)
    rect(cell, f"{upper}.drawing", area)
    return count


def via_size(cuts=1, lower="Metal1"):
    """Side of a square pad that holds a row of cuts with the enclosure on every side."""
    prefix = "V1" if lower == "Metal1" else "Vn"
    size = kit.dbu(kit.rule(f"{prefix}_a"))
    space = kit.dbu(kit.rule(f"{prefix}_b1"))
    enclosure = kit.dbu(kit.rule(f"{prefix}_c1"))
    return cuts * size + (cuts - 1) * space + 2 * enclosure


def pin(cell, metal, box, net):
    rect(cell, f"{metal}.drawing", box)
    rect(cell, f"{metal}.pin", box)
    text = db.Text(net, db.Trans(box.center()))
    cell.shapes(kit.layer(cell.layout(), f"{metal}.pin")).insert(text)
    cell.shapes(kit.layer(cell.layout(), f"{metal}.text")).insert(text)


LEVELS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1")
CUTS = ("Via1", "Via2", "Via3", "Via4", "TopVia1")
RULES = {"Metal1": "M1", "Metal2": "Mn", "Metal3": "Mn", "Metal4": "Mn", "Metal5": "Mn", "TopMetal1": "TM1"}


def level(metal):
    if metal not in LEVELS:
        raise ValueError(f"unknown metal {metal!r}: routes run on {', '.join(LEVELS)}")
    return LEVELS.index(metal)


def metal_rule(metal, key):
    level(metal)
    return kit.dbu(kit.rule(f"{RULES[metal]}_{key}"))


def width(metal):
    return metal_rule(metal, "a")


def space(metal):
    return metal_rule(metal, "b")


def least_side(metal):
    """Side of the smallest square of metal that meets both the width and the area rule."""
    side = metal_rule(metal, "a")

    # the kit gives no area rule for TopMetal1
    if metal != "TopMetal1":
        side = max(side, kit.dbu(math.sqrt(kit.rule(f"{RULES[metal]}_d"))))
    return side


def cut_rules(lower):
    """Name, size, space and the enclosures by the lower and the upper metal of the cut above lower."""
    name = CUTS[level(lower)]
    if name == "TopVia1":
        size, gap, below, above = (kit.dbu(kit.rule(f"TV1_{key}")) for key in "abcd")
        return name, size, gap, below, above
    prefix = "V1" if name == "Via1" else "Vn"
    size, gap, enclosure = (kit.dbu(kit.rule(f"{prefix}_{key}")) for key in ("a", "b1", "c1"))
    return name, size, gap, enclosure, enclosure


def cut_need(lower, upper):
    """Side of the smallest stack box that holds one cut of every level from lower to upper."""
    need = 0
    for index in range(level(lower), level(upper)):
        _, size, _, below, above = cut_rules(LEVELS[index])
        need = max(need, size + 2 * min(below, above))
    return need


def grow(box, side):
    """Box widened symmetrically, in whole grid steps, to at least side in both directions."""
    step = 2 * kit.GRID
    dx = -(-max(0, side - box.width()) // step) * step
    dy = -(-max(0, side - box.height()) // step) * step
    return db.Box(box.left - dx // 2, box.bottom - dy // 2, box.right + dx // 2, box.top + dy // 2)


def stack(cell, lower, upper, box):
    """Cuts from lower up to upper over box, and every level's metal; returns the largest metal box."""
    low, high = level(lower), level(upper)
    if low > high:
        raise ValueError(f"stack from {lower} up to {upper}: {lower} lies above {upper}")
    box = db.Box(box)
    on_grid(box.left, box.bottom, box.right, box.top)

    # cuts first, so that a refusal leaves the cell as it was
    outlines = {index: db.Box(box) for index in range(low, high + 1)}
    cuts = []
    for index in range(low, high):
        name, size, gap, below, above = cut_rules(LEVELS[index])
        inner = box.enlarged(-min(below, above), -min(below, above))
        if inner.empty() or min(inner.width(), inner.height()) < size:
            raise ValueError(f"stack box {box} cannot hold one {name} cut of {size} nm with its enclosure")
        boxes = cut_boxes(name, inner, size, gap)
        array = db.Box()
        for cut in boxes:
            array += cut
        outlines[index] += array.enlarged(below, below)
        outlines[index + 1] += array.enlarged(above, above)
        cuts += [(name, cut) for cut in boxes]

    drawn = [rect(cell, f"{LEVELS[index]}.drawing", grow(outline, least_side(LEVELS[index])))
             for index, outline in outlines.items()]
    for name, cut in cuts:
        rect(cell, f"{name}.drawing", cut)
    return max(drawn, key=lambda metal: metal.area())


def wire(cell, metal, start, end, width):
    """Straight segment from start to end, running width / 2 past both ends; returns its box."""
    least = metal_rule(metal, "a")
    on_grid(start.x, start.y, end.x, end.y)
    if start.x != end.x and start.y != end.y:
        raise ValueError(f"wire from {start} to {end} is diagonal; wires run horizontally or vertically")
    if width < least:
        raise ValueError(f"{metal} wire width {width} nm is under the minimum of {least} nm")
    if width % (2 * kit.GRID):
        raise ValueError(f"{metal} wire width {width} nm puts its edges off the {kit.GRID} nm grid; "
                         f"use a multiple of {2 * kit.GRID} nm")
    half = width // 2
    box = db.Box(min(start.x, end.x) - half, min(start.y, end.y) - half,
                 max(start.x, end.x) + half, max(start.y, end.y) + half)
    return rect(cell, f"{metal}.drawing", box)


def path(start, end, shape, bend, first):
    """Corner points from start to end, and whether the first leg is vertical."""
    if first not in ("vertical", "horizontal"):
        raise ValueError(f"first={first!r}: give 'vertical' or 'horizontal'")
    if shape == "straight":
        if start.x != end.x and start.y != end.y:
            raise ValueError(f"straight route from {start} to {end}: the points share neither x nor y")
        return [start, end], start.x == end.x
    if shape == "L":
        corner = db.Point(start.x, end.y) if first == "vertical" else db.Point(end.x, start.y)
        return [start, corner, end], first == "vertical"
    if shape == "U":
        if bend is None:
            raise ValueError("U route needs bend, the coordinate of its middle leg")
        on_grid(bend)
        if first == "vertical":
            return [start, db.Point(start.x, bend), db.Point(end.x, bend), end], True
        return [start, db.Point(bend, start.y), db.Point(bend, end.y), end], False
    raise ValueError(f"shape={shape!r}: give 'straight', 'L' or 'U'")


def connect(cell, start, end, width, shape="L", vertical="Metal3", horizontal="Metal4", bend=None, first="vertical"):
    """Route between two (metal, point) pins; returns the boxes drawn, stacks and legs in order from start."""
    (start_metal, start_point), (end_metal, end_point) = start, end
    on_grid(start_point.x, start_point.y, end_point.x, end_point.y)
    points, upright = path(start_point, end_point, shape, bend, first)
    legs = [vertical if (number % 2 == 0) == upright else horizontal for number in range(len(points) - 1)]
    metals = [start_metal] + legs + [end_metal]

    # refuse before drawing anything
    for metal in metals:
        level(metal)
    for metal in legs:
        if width < metal_rule(metal, "a"):
            raise ValueError(f"{metal} wire width {width} nm is under the minimum of {metal_rule(metal, 'a')} nm")
    if width % (2 * kit.GRID):
        raise ValueError(f"route width {width} nm puts the wire edges off the {kit.GRID} nm grid")

    boxes = []
    for number, point in enumerate(points):
        lower, upper = sorted(metals[number:number + 2], key=level)
        side = max(width, cut_need(lower, upper))
        side += -side % (2 * kit.GRID)
        boxes.append(stack(cell, lower, upper, db.Box(point.x - side // 2, point.y - side // 2,
                                                      point.x + side // 2, point.y + side // 2)))
        if number < len(legs):
            boxes.append(wire(cell, legs[number], point, points[number + 1], width))
    return boxes
