import argparse
import math
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from . import kit

KEYS = ("pair_fingers", "pair_finger_um", "pair_length_um", "pair_width_um")
SIDES = ("IN", "VREF")
MODEL = "sg13_hv_pmos"
GRID_UM = kit.GRID * kit.DBU
WIDTH_TOLERANCE_UM = 0.001

CHAIN = ("GatPoly", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5",
         "TopVia1", "TopMetal1")
MARKERS = ("Activ", "pSD", "NWell", "ThickGateOx")
LABELLED = ("GatPoly", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1")


class SizeError(RuntimeError):
    pass


@dataclass(frozen=True)
class Side:
    net: str
    fingers: int
    finger_um: float
    length_um: float
    width_um: float

    def __str__(self):
        return f"{self.net} {self.fingers} x {number(self.finger_um)}/{number(self.length_um)} um"


def on_grid(value):
    return math.floor(value / GRID_UM + 0.5)


def read_result(path):
    """The four pair sizes of the [sizes] table of a sizing result."""
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise SizeError(f"{path}: no such result file")
    except (OSError, UnicodeDecodeError) as error:
        raise SizeError(f"{path}: cannot read the result ({error})")
    except tomllib.TOMLDecodeError as error:
        raise SizeError(f"{path}: not valid TOML ({error})")
    sizes = table.get("sizes")
    if not isinstance(sizes, dict):
        raise SizeError(f"{path}: no [sizes] table")
    missing = [key for key in KEYS if key not in sizes]
    if missing:
        raise SizeError(f"{path}: [sizes] has no {', '.join(missing)}")
    for key in KEYS:
        value = sizes[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SizeError(f"{path}: [sizes] {key} = {value!r} is not a number")
    return {key: sizes[key] for key in KEYS}


def read(path, cell=None):
    """Layout and the named cell, by default the cell named like the file or the only top cell."""
    path = Path(path)
    if not path.is_file():
        raise SizeError(f"{path}: no such GDS file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise SizeError(f"{path}: cannot read GDS ({str(error).splitlines()[0]})")
    found = layout.cell(cell or path.stem)
    if found is None and cell is None and len(layout.top_cells()) == 1:
        found = layout.top_cells()[0]
    if found is None:
        raise SizeError(f"{path}: no cell {cell or path.stem}")
    return layout, found


def label_layer(layout, cell, conductor):
    # labels inside sub-cells must not name nets, so the top cell's own texts are copied to a scratch layer
    scratch = layout.layer()
    for purpose in ("pin", "text"):
        source = kit.layer_table().get(f"{conductor}.{purpose}")
        index = layout.find_layer(*source) if source else None
        if index is None:
            continue
        for shape in cell.shapes(index).each():
            if shape.is_text():
                cell.shapes(scratch).insert(shape.text)
    return scratch


def extract(layout, cell):
    """Flat netlist of the cell with its MOS gates, one device per gate, nets named by top-cell labels."""
    scratch = {name: label_layer(layout, cell, name) for name in LABELLED}
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    drawn = {name: extractor.make_layer(kit.layer(layout, f"{name}.drawing"), name) for name in CHAIN + MARKERS}
    texts = {name: extractor.make_text_layer(index, f"{name}.labels") for name, index in scratch.items()}

    # devices
    gate = drawn["GatPoly"] & drawn["Activ"]
    diffusion = drawn["Activ"] - drawn["GatPoly"]
    extractor.register(diffusion, "diffusion")
    p_type = drawn["pSD"] + drawn["NWell"]
    oxide = drawn["ThickGateOx"]
    channels = {"sg13_hv_pmos": gate & p_type & oxide, "sg13_lv_pmos": (gate & p_type) - oxide,
                "sg13_hv_nmos": (gate - p_type) & oxide, "sg13_lv_nmos": (gate - p_type) - oxide}
    for model, channel in channels.items():
        extractor.extract_devices(db.DeviceExtractorMOS3Transistor(model),
                                  {"SD": diffusion, "G": channel, "P": drawn["GatPoly"]})

    # connectivity
    chain = [drawn[name] for name in CHAIN]
    for layer in chain + [diffusion]:
        extractor.connect(layer)
    for lower, upper in zip(chain, chain[1:]):
        extractor.connect(lower, upper)
    extractor.connect(diffusion, drawn["Cont"])
    for name, layer in texts.items():
        extractor.connect(drawn[name], layer)

    # the netlist belongs to the extractor and dies with it, so a copy is returned
    extractor.extract_netlist()
    netlist = extractor.netlist().dup()
    netlist.flatten()
    return netlist


def side(circuit, label, where):
    fingers = []
    for device in circuit.each_device():
        gate, source, drain = (device.net_for_terminal(name) for name in ("G", "S", "D"))
        if device.device_class().name != MODEL or gate is None or label not in gate.name.split(","):
            continue
        if any(net is not None and net.cluster_id == gate.cluster_id for net in (source, drain)):
            continue
        fingers.append(device)
    if not fingers:
        raise SizeError(f"{where}: no {MODEL} gate on {label}")
    widths = sorted({round(device.parameter("W"), 4) for device in fingers})
    lengths = sorted({round(device.parameter("L"), 4) for device in fingers})
    if len(widths) > 1 or len(lengths) > 1:
        raise SizeError(f"{where}: the fingers on {label} differ, W {widths} um, L {lengths} um")
    return Side(label, len(fingers), widths[0], lengths[0], round(sum(device.parameter("W") for device in fingers), 4))


def pair(path, cell=None):
    """The input pair's two sides, IN then VREF, as drawn in a GDS file."""
    layout, top = read(path, cell)
    where = f"{path} cell {top.name}"
    netlist = extract(layout, top)
    circuit = netlist.circuit_by_name(top.name)
    names = [net.name.split(",") for net in circuit.each_net() if net.name]
    for label in SIDES:
        if not any(label in name for name in names):
            raise SizeError(f"{where}: no net labelled {label}")
    if any(set(SIDES) <= set(name) for name in names):
        raise SizeError(f"{where}: IN and VREF are one net")
    return tuple(side(circuit, label, where) for label in SIDES)


def compare(drawn, sizes):
    """(quantity, drawn, result, passed) for each quantity of one side."""
    return (
        ("fingers", drawn.fingers, sizes["pair_fingers"], drawn.fingers == sizes["pair_fingers"]),
        ("finger_um", drawn.finger_um, sizes["pair_finger_um"], on_grid(drawn.finger_um) == on_grid(sizes["pair_finger_um"])),
        ("length_um", drawn.length_um, sizes["pair_length_um"], on_grid(drawn.length_um) == on_grid(sizes["pair_length_um"])),
        ("width_um", drawn.width_um, sizes["pair_width_um"], abs(drawn.width_um - sizes["pair_width_um"]) <= WIDTH_TOLERANCE_UM),
    )


def number(value):
    return f"{value:.4f}".rstrip("0").rstrip(".")


def check(gds, result, cell=None, out=None):
    """Prints one line per side and quantity; returns True when the drawn pair matches the result."""
    out = out or sys.stdout
    try:
        sizes = read_result(result)
        sides = pair(gds, cell)
    except (SizeError, kit.KitError) as error:
        print(f"FAIL {error}", file=out)
        return False
    passed = True
    for drawn in sides:
        for quantity, value, wanted, ok in compare(drawn, sizes):
            passed &= ok
            print(f"{'ok  ' if ok else 'FAIL'} {drawn.net:<4} {quantity:<9} {number(value):>9}   result {number(wanted)}", file=out)
    first, second = ((drawn.fingers, on_grid(drawn.finger_um), on_grid(drawn.length_um)) for drawn in sides)
    if first != second:
        print(f"FAIL {gds}: the sides differ, {sides[0]}, {sides[1]}", file=out)
        passed = False
    return passed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m rapid_reset.sizecheck",
                                     description="hold the input pair drawn in a GDS file to the sizing result")
    parser.add_argument("gds", type=Path)
    parser.add_argument("result", type=Path)
    parser.add_argument("--cell", help="cell to check; by default the one named like the file")
    arguments = parser.parse_args(argv)
    passed = check(arguments.gds, arguments.result, arguments.cell)
    print(f"sizecheck: {'PASS' if passed else 'FAIL'}")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
