import klayout.db as db

from . import kit, route

KINDS = ("p", "n")


def minimum_width():
    """Narrowest ring that holds a row of contacts inside its diffusion."""
    return kit.dbu(kit.rule("Cnt_a") + 2 * kit.rule("Cnt_c"))


def minimum_box():
    """Shortest inner side: a contact in each side column, one contact space clear of the corner rows."""
    column = kit.rule("Cnt_a") + 2 * (kit.rule("Cnt_c") + kit.rule("Cnt_b1"))
    return max(kit.dbu(column), kit.dbu(kit.rule("Act_b")), kit.dbu(kit.rule("M1_b")))


def farthest(low, high, start, end):
    """Largest distance from [start, end] to the nearer of low and high."""
    middle = (low + high) / 2
    if start <= middle <= end:
        return (high - low) / 2
    return max(min(start - low, high - start), min(end - low, high - end))


def tie_reach(cell, inner):
    """Farthest that any P+ diffusion inside the box inner lies from its nearest side, in database units."""
    layout = cell.layout()
    active = db.Region(cell.begin_shapes_rec(kit.layer(layout, "Activ.drawing")))
    implant = db.Region(cell.begin_shapes_rec(kit.layer(layout, "pSD.drawing")))
    reach = 0
    for polygon in (active & implant & db.Region(inner)).each():
        for piece in polygon.decompose_convex():
            box = piece.bbox()
            reach = max(reach, min(farthest(inner.left, inner.right, box.left, box.right),
                                   farthest(inner.bottom, inner.top, box.bottom, box.top)))
    return int(reach)


def check_reach(cell, inner):
    """Refuses an ntap ring that leaves P+ diffusion inside it beyond the kit's latch-up reach (LU.a)."""
    limit = kit.drc_rule("LU_a")
    reach = tie_reach(cell, inner) / 1000
    if reach > limit:
        raise ValueError(f"P+ diffusion lies up to {reach:g} um inside the ntap ring, beyond the {limit:g} um "
                         f"that the kit allows from P+ in an n-well to its tie (LU.a); draw fewer rows or narrower units")


def _flat(cell, name):
    return db.Region(cell.begin_shapes_rec(kit.layer(cell.layout(), name))).merged()


def untied(cell, ties=None):
    """Parts of N+ diffusion outside the n-wells that lie beyond the kit's LU.b distance from every substrate tie.

    ties adds to the ties already in the cell. The distance is grown in the DRC deck's own steps of
    0.5 um octagons, and is held for every part of a diffusion, not only for some part of it."""
    limit = kit.drc_rule("LU_b")
    active = _flat(cell, "Activ.drawing")
    implant = _flat(cell, "pSD.drawing")
    well = _flat(cell, "NWell.drawing")
    reach = (active & implant) - well
    if ties is not None:
        reach = (reach + ties).merged()
    step = kit.dbu(0.5)
    grown = 0
    while grown < kit.dbu(limit):
        reach = reach.sized(step, 1)
        grown += step
    return active - implant - well - reach


def check_substrate_reach(cell, ties=None):
    """Refuses a cell with N+ diffusion outside the n-wells beyond the kit's latch-up reach of a substrate tie (LU.b)."""
    far = untied(cell, ties)
    if far.is_empty():
        return
    box = far.bbox()
    where = f"x {box.left / 1000:g} to {box.right / 1000:g} um, y {box.bottom / 1000:g} to {box.top / 1000:g} um"
    raise ValueError(f"N+ diffusion at {where} lies beyond the {kit.drc_rule('LU_b'):g} um that the kit allows from N+ "
                     f"outside an n-well to a substrate tie (LU.b); draw fewer rows or narrower units, or tie rows between them")


def strip(cell, box, clear=0):
    """Tap diffusion and Metal1 over box with contacts between them, kept clear in y of the strip's ends."""
    route.rect(cell, "Activ.drawing", box)
    route.rect(cell, "Metal1.drawing", box)
    enclosure = kit.dbu(kit.rule("Cnt_c"))
    area = box.enlarged(-enclosure, -enclosure - clear)
    route.cut_array(cell, "Cont.drawing", area, kit.dbu(kit.rule("Cnt_a")), kit.dbu(kit.rule("Cnt_b1")))


def sides(inner, width):
    outer = inner.enlarged(width, width)
    return [
        db.Box(outer.left, inner.top, outer.right, outer.top),
        db.Box(outer.left, outer.bottom, outer.right, inner.bottom),
        db.Box(outer.left, inner.bottom, inner.left, inner.top),
        db.Box(inner.right, inner.bottom, outer.right, inner.top),
    ]


def draw(cell, kind, inner, width, net):
    """Draws a closed tap ring around the box inner (database units) and labels it; returns the outer box.

    An ntap ring is taken as the only tie of the P+ diffusion inside it, and is refused when that
    diffusion reaches beyond the kit's latch-up distance (LU.a). A ptap ring is refused when any N+
    diffusion of the cell lies beyond LU.b from it and from every other substrate tie of the cell."""
    if kind not in KINDS:
        raise ValueError(f"kind must be 'p' or 'n', not {kind!r}")
    if width < minimum_width():
        raise ValueError(f"width {width / 1000:g} um is under the kit minimum of {minimum_width() / 1000:g} um for a contacted tap")
    if min(inner.width(), inner.height()) < minimum_box():
        raise ValueError(f"box {inner.width() / 1000:g} x {inner.height() / 1000:g} um is too small: "
                         f"each side must be at least {minimum_box() / 1000:g} um to hold the ring's contacts")
    if kind == "n":
        check_reach(cell, inner)
    else:
        check_substrate_reach(cell, db.Region([db.Polygon(side) for side in sides(inner, width)]))
    outer = inner.enlarged(width, width)
    # keep the side columns one contact space clear of the corner rows
    for number, side in enumerate(sides(inner, width)):
        strip(cell, side, kit.dbu(kit.rule("Cnt_b1")) if number >= 2 else 0)

    if kind == "p":
        margin = kit.dbu(kit.rule("pSD_c1"))
        implant = db.Region(outer.enlarged(margin, margin)) - db.Region(inner.enlarged(-margin, -margin))
        cell.shapes(kit.layer(cell.layout(), "pSD.drawing")).insert(implant)
    else:
        margin = kit.dbu(kit.rule("NW_e"))
        route.rect(cell, "NWell.drawing", outer.enlarged(margin, margin))

    label = sides(inner, width)[0]
    route.pin(cell, "Metal1", db.Box(label.left, label.bottom, label.left + width, label.top), net)
    return outer


def draw_around(cell, kind, inner, width, net):
    """draw() for a generator's own cell; a refused ring removes the cell and the sub-cells only it uses."""
    try:
        return draw(cell, kind, inner, width, net)
    except ValueError:
        cell.layout().prune_cell(cell.cell_index(), -1)
        raise


def guard_ring(layout, kind, box, width, net, name=None):
    """A stand-alone ring cell around box = (left, bottom, right, top) in um; returns (cell, devices)."""
    inner = db.Box(*(kit.dbu(value) for value in box))
    cell = layout.create_cell(name or f"ring_{kind}")
    draw(cell, kind, inner, kit.dbu(width), net)
    return cell, []
