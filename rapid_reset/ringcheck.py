import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from . import kit

KINDS = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")
DEFAULT_KINDS = ("sg13_hv_nmos", "sg13_hv_pmos")
LABEL_LAYERS = ("Metal1.pin", "Metal1.text")


class RingError(RuntimeError):
    pass


@dataclass
class Ring:
    kind: str
    hole: db.Region
    well: db.Region
    net: str


@dataclass
class Gate:
    kind: str
    centre: tuple
    ring: str
    problem: str


def read(path):
    """Layout and top cell of a GDS file; the cell named like the file wins when there are several."""
    path = Path(path)
    if not path.is_file():
        raise RingError(f"{path}: no such GDS file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RingError(f"{path}: cannot read GDS ({str(error).splitlines()[0]})")
    tops = layout.top_cells()
    named = layout.cell(path.stem)
    if named is not None:
        return layout, named
    if len(tops) != 1:
        raise RingError(f"{path}: {len(tops)} top cells and none named {path.stem}")
    return layout, tops[0]


def flat(cell, name):
    layer = layer_of(cell.layout(), name)
    if layer is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(layer)).merged()


def layer_of(layout, name):
    number, datatype = kit.layer_table()[name]
    return layout.find_layer(number, datatype)


def labels(cell):
    found = []
    for name in LABEL_LAYERS:
        layer = layer_of(cell.layout(), name)
        if layer is None:
            continue
        shapes = cell.begin_shapes_rec(layer)
        while not shapes.at_end():
            shape = shapes.shape()
            if shape.is_text():
                found.append((shape.text_string, shape.text.transformed(shapes.trans()).position()))
            shapes.next()
    return found


def holes(polygon):
    for number in range(polygon.holes()):
        yield db.Region(db.Polygon(list(polygon.each_point_hole(number))))


def rings(cell):
    """Every closed, contacted, strapped and labelled tap ring of the cell, flattened."""
    active = flat(cell, "Activ.drawing")
    implant = flat(cell, "pSD.drawing")
    well = flat(cell, "NWell.drawing")
    cuts = flat(cell, "Cont.drawing")
    metal = flat(cell, "Metal1.drawing")
    texts = labels(cell)
    found, rejected = [], []
    for polygon in active.each():
        if polygon.holes() == 0:
            continue
        ring = db.Region(polygon)
        if (ring - implant).is_empty() and (ring & well).is_empty():
            kind = "ptap"
        elif (ring & implant).is_empty() and (ring - well).is_empty():
            kind = "ntap"
        else:
            rejected.append("a closed diffusion ring that is neither a ptap in the substrate nor an ntap inside an n-well")
            continue
        contacts = cuts & ring
        if contacts.is_empty():
            rejected.append(f"a closed {kind} ring without contacts")
            continue
        straps = [strap for strap in metal.each() if strap.holes() and not (db.Region(strap) & contacts).is_empty()]
        strap = next((strap for strap in straps if _encloses_hole(strap, polygon)), None)
        if strap is None:
            rejected.append(f"a closed {kind} diffusion ring whose Metal1 strap is not closed")
            continue
        nets = sorted({text for text, position in texts if strap.inside(position)})
        if not nets:
            rejected.append(f"a closed {kind} ring with no label on its Metal1 strap")
            continue
        if len(nets) > 1:
            rejected.append(f"a closed {kind} ring labelled with several nets ({' '.join(nets)})")
            continue
        enclosing = well.interacting(ring) if kind == "ntap" else db.Region()
        # a hole counts only where the strap closes around it too
        for hole in holes(polygon):
            if any((hole - inner).is_empty() for inner in holes(strap)):
                found.append(Ring(kind, hole, enclosing, nets[0]))
    return found, rejected


def _encloses_hole(strap, polygon):
    return any((hole - inner).is_empty() for hole in holes(polygon) for inner in holes(strap))


def gates(cell):
    """Each MOS channel (gate poly over diffusion) with its kind."""
    channels = (flat(cell, "GatPoly.drawing") & flat(cell, "Activ.drawing")).merged()
    oxide = flat(cell, "ThickGateOx.drawing")
    implant = flat(cell, "pSD.drawing")
    for polygon in channels.each():
        channel = db.Region(polygon)
        voltage = "hv" if (channel - oxide).is_empty() else "lv"
        polarity = "pmos" if not (channel & implant).is_empty() else "nmos"
        yield f"sg13_{voltage}_{polarity}", channel


def check_cell(cell, kinds=DEFAULT_KINDS):
    """One result per gate of the listed kinds; the gate passes when a matching ring encloses it."""
    for kind in kinds:
        if kind not in KINDS:
            raise RingError(f"unknown device kind {kind}; known kinds: {' '.join(KINDS)}")
    found, rejected = rings(cell)
    well = flat(cell, "NWell.drawing")
    results = []
    for kind, channel in gates(cell):
        if kind not in kinds:
            continue
        centre = channel.bbox().center()
        centre = (centre.x * cell.layout().dbu, centre.y * cell.layout().dbu)
        wanted = "ptap" if kind.endswith("nmos") else "ntap"
        own_well = well.interacting(channel)
        if wanted == "ntap" and own_well.is_empty():
            results.append(Gate(kind, centre, "", "pmos gate outside any n-well"))
            continue
        enclosing = [ring for ring in found if ring.kind == wanted and (channel - ring.hole).is_empty()]
        if wanted == "ntap":
            enclosing = [ring for ring in enclosing if not (ring.well & own_well).is_empty()]
        if enclosing:
            ring = min(enclosing, key=lambda ring: ring.hole.area())
            results.append(Gate(kind, centre, f"{wanted} ring {ring.net}", ""))
            continue
        problem = f"no closed, labelled {wanted} ring around it"
        if wanted == "ntap" and any(ring.kind == "ntap" and (channel - ring.hole).is_empty() for ring in found):
            problem = "its ntap ring lies outside the gate's own n-well"
        if rejected:
            problem += f" (seen: {'; '.join(sorted(set(rejected)))})"
        results.append(Gate(kind, centre, "", problem))
    return results


def check(path, kinds=DEFAULT_KINDS, out=None):
    """Prints one line per gate; returns the number of failures, counting a cell with no listed gate as one."""
    out = out or sys.stdout
    try:
        layout, cell = read(path)
        results = check_cell(cell, kinds)
    except RingError as error:
        print(f"FAIL {error}", file=out)
        return 1
    name = cell.name
    if not results:
        print(f"FAIL {name}: no gate of the listed kinds ({' '.join(kinds)})", file=out)
        return 1
    failures = 0
    for number, gate in enumerate(results, 1):
        where = f"gate {number} at ({gate.centre[0]:.3f}, {gate.centre[1]:.3f}) um"
        if gate.problem:
            failures += 1
            print(f"FAIL {name} {gate.kind} {where}: {gate.problem}", file=out)
        else:
            print(f"ok   {name} {gate.kind} {where}: {gate.ring}", file=out)
    return failures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m rapid_reset.ringcheck",
                                     description="every MOS gate of the listed kinds must lie inside a closed, labelled tap ring of its polarity")
    parser.add_argument("gds", nargs="*", type=Path)
    parser.add_argument("--kinds", default=",".join(DEFAULT_KINDS))
    arguments = parser.parse_args(argv)
    if not arguments.gds:
        print("FAIL no GDS files given", file=sys.stderr)
        return 1
    kinds = tuple(kind for kind in arguments.kinds.split(",") if kind)
    failures = 0
    failed_cells = 0
    for path in arguments.gds:
        count = check(path, kinds)
        failures += count
        failed_cells += count > 0
    verdict = "FAIL" if failures else "PASS"
    print(f"ringcheck {verdict}: {len(arguments.gds)} cells, {failed_cells} failing, {failures} failures")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
