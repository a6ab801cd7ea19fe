import argparse
import sys
from pathlib import Path

import klayout.lay as lay

from . import kit


def render(gds, image, width=1600, height=800):
    """Writes a PNG of the GDS's top cell with the kit's layer colours."""
    gds = Path(gds)
    if not gds.is_file():
        raise FileNotFoundError(f"{gds}: no such GDS file")
    view = lay.LayoutView()
    try:
        view.load_layout(str(gds), True)
    except RuntimeError as error:
        raise ValueError(f"{gds}: cannot read GDS ({str(error).splitlines()[0]})")
    tops = view.active_cellview().layout().top_cells()
    if len(tops) != 1:
        raise ValueError(f"{gds}: {len(tops)} top cells, expected 1")
    view.load_layer_props(str(kit.klayout_dir() / "tech" / f"{kit.TECHNOLOGY}.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(image), width, height)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m rapid_reset.picture", description="render a layout to a PNG")
    parser.add_argument("gds", type=Path)
    parser.add_argument("image", type=Path)
    parser.add_argument("--width", type=int, default=1600)
    parser.add_argument("--height", type=int, default=800)
    arguments = parser.parse_args(argv)
    try:
        render(arguments.gds, arguments.image, arguments.width, arguments.height)
    except (FileNotFoundError, ValueError, kit.KitError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"{arguments.image}: {arguments.width} x {arguments.height} from {arguments.gds}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
