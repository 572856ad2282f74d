"""A PNG picture of a cell's layout, drawn by KLayout with the kit's layer colours."""

import argparse
import os
import sys

LAYER_PROPERTIES = os.path.join("sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")

# Drawn layers shown in the picture, as GDS layer and datatype: diffusion, tap, poly, li,
# metal 1 to 4 and their vias. Implants and wells would hide the devices.
SHOWN = {(65, 20), (65, 44), (66, 20), (66, 44), (67, 20), (67, 44), (68, 20), (68, 44), (69, 20), (69, 44), (70, 20), (70, 44), (71, 20)}


class PictureError(Exception):
    pass


def draw(gds, cell, png, width):
    from klayout import db, lay

    root = os.environ.get("PDK_ROOT")
    if not root or not os.path.isfile(os.path.join(root, LAYER_PROPERTIES)):
        raise PictureError(f"the kit's layer properties {LAYER_PROPERTIES} are not under PDK_ROOT")
    if not os.path.isfile(gds):
        raise PictureError(f"{gds} is missing")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, True)
    layout = view.cellview(index).layout()
    if not layout.has_cell(cell):
        raise PictureError(f"{gds} holds no cell {cell}")
    view.cellview(index).cell = layout.cell(cell)
    view.load_layer_props(os.path.join(root, LAYER_PROPERTIES))

    # only the drawn layers
    for properties in view.each_layer():
        info = layout.get_info(properties.layer_index()) if properties.layer_index() >= 0 else None
        properties.visible = info is not None and (info.layer, info.datatype) in SHOWN
    view.max_hier()
    view.zoom_fit()

    box = layout.cell(cell).dbbox()
    height = max(1, round(width * box.height() / box.width()))
    view.save_image(png, width, height)
    return width, height


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m embra.picture", description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=640, help="width in pixels (default 640)")
    arguments = parser.parse_args(argv)
    try:
        size = draw(arguments.gds, arguments.cell, arguments.png, arguments.width)
    except PictureError as error:
        print(f"embra.picture: error: {error}", file=sys.stderr)
        return 2
    print(f"embra.picture: wrote {arguments.png}, {size[0]} x {size[1]} pixels")
    return 0


if __name__ == "__main__":
    sys.exit(main())
