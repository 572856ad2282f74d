"""Figures of the DAC's mc bench, from its sweep of the 21 weight codes."""

import sys

from embra.benches import runner
from embra.model import worse_of_sides

FILES = ("mc.txt",)


def figures(path):
    """Linearity of all 256 codes of both outputs, from the segment weights of the 21 weight codes."""
    fits = runner.weight_fits(runner.weight_sweep(path))
    linearity = worse_of_sides(*(fit.currents() for fit in fits))
    return {"inl_lsb": float(linearity.inl_lsb), "dnl_lsb": float(linearity.dnl_lsb)}


def main(argv=None):
    return runner.run("mc", figures, FILES, argv)


if __name__ == "__main__":
    sys.exit(main())
