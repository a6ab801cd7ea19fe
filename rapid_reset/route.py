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
    pitch = size + space
    columns = (area.width() + space) // pitch
    rows = (area.height() + space) // pitch
    if columns < 1 or rows < 1:
        raise ValueError(f"{name} cut of {size} nm does not fit in {area}")
    left = area.left + (area.width() - columns * pitch + space) // 2
    bottom = area.bottom + (area.height() - rows * pitch + space) // 2
    left -= left % kit.GRID
    bottom -= bottom % kit.GRID
    for column in range(columns):
        for row in range(rows):
            x = left + column * pitch
            y = bottom + row * pitch
            rect(cell, name, db.Box(x, y, x + size, y + size))
    return columns * rows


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
