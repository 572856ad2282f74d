# Area of the diffusion (GDS 65/20) in a built mirror: python3 tests/cases/studies/mirror_diffusion.py build/gds/mirror.gds

import os
import sys

import klayout.db as db

DIFF = (65, 20)


def diffusion_um2(path, cell="mirror"):
    if not os.path.isfile(path):
        raise ValueError(f"{path}: no such GDS")
    layout = db.Layout()
    layout.read(path)
    top = layout.cell(cell)
    if top is None:
        raise ValueError(f"{path} holds no cell {cell}")
    index = layout.find_layer(*DIFF)
    if index is None:
        raise ValueError(f"{path} has no diffusion layer {DIFF[0]}/{DIFF[1]}")

    # Merged, so that abutting rows of one device are counted once.
    region = db.Region(top.begin_shapes_rec(index))
    region.merge()
    if region.is_empty():
        raise ValueError(f"{cell} in {path} holds no diffusion")
    return region.area() * layout.dbu ** 2


if __name__ == "__main__":
    try:
        print(f"{diffusion_um2(sys.argv[1]):.2f} um2")
    except (IndexError, ValueError) as error:
        sys.exit(f"mirror_diffusion: {error}")
