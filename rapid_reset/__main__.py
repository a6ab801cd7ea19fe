import argparse
import sys
from pathlib import Path

from . import cells, kit


def build(names, folder):
    folder.mkdir(parents=True, exist_ok=True)
    for name in names:
        layout = kit.new_layout()
        cell, devices = cells.generate(layout, name)
        path = folder / f"{name}.gds"
        cell.write(str(path))
        print(f"{path}: {len(devices)} devices")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m rapid_reset")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("build", help="write build/gds/CELL.gds for the named cells, or all")
    command.add_argument("cells", nargs="*")
    command.add_argument("--out", default="build/gds", type=Path)
    command = commands.add_parser("list", help="print the cell names")
    command.add_argument("--gates", action="store_true", help="only the cells that hold MOS gates")
    arguments = parser.parse_args(argv)
    if arguments.command == "list":
        print(" ".join(cells.with_gates() if arguments.gates else cells.CELLS))
        return 0
    try:
        build(arguments.cells or list(cells.CELLS), arguments.out)
    except (kit.KitError, KeyError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
