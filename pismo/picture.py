import argparse
from pathlib import Path

import klayout.lay as lay

from . import kit
from .catalog import CELLS


def picture(gds, png, width=800, height=600):
    gds = Path(gds)
    if not gds.is_file():
        raise FileNotFoundError(f"picture: no layout at {gds}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(kit.layer_properties()))
    view.max_hier()
    view.zoom_fit()
    Path(png).parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), width, height)


def main():
    parser = argparse.ArgumentParser(prog="python -m pismo.picture")
    parser.add_argument("--all", action="store_true", help="draw every catalogue cell from a folder of GDS")
    parser.add_argument("source")
    parser.add_argument("target")
    arguments = parser.parse_args()
    if arguments.all:
        for name in CELLS:
            picture(Path(arguments.source) / f"{name}.gds", Path(arguments.target) / f"{name}.png")
    else:
        picture(arguments.source, arguments.target)


if __name__ == "__main__":
    main()
