"""Cascoded current cell: k unit sources in parallel, one cascode and a differential switch pair.

Without its sources the cell is a head of the DAC's switch row, whose cascode takes its
source NS from the unit source array. Both are one column of embra.cells.head.
"""

from embra.cells import head

PORTS = ["IOUTP", "IOUTN", "VBN", "VBC", "SWP", "SWN", "VSS", "VDD"]
HEAD_PORTS = ["IOUTP", "IOUTN", "NS", "VBC", "SWP", "SWN", "VSS", "VDD"]
DIRECTIONS = {"VBN": "in", "VBC": "in", "SWP": "in", "SWN": "in", "IOUTP": "inout", "IOUTN": "inout"}
HEAD_DIRECTIONS = {"NS": "inout", "VBC": "in", "SWP": "in", "SWN": "in", "IOUTP": "inout", "IOUTN": "inout"}


def directions(sources=True):
    return DIRECTIONS if sources else HEAD_DIRECTIONS


def column(params, units, fold=None):
    """The cell's head: the cascode's fingers, folded fold to a row or all in one row."""
    fingers = units * params.cascode.fingers
    return head.Head(fingers, fold or fingers, "NS", "NC", "SWP", "SWN")


def build(name, params, units, rows, sources=True, fold=None):
    ports = PORTS if sources else HEAD_PORTS
    unit_rows = head.Sources(rows, units // rows * params.unit.fingers, "VBN") if sources else None
    return head.build(name, params, [column(params, units, fold)], ports, sources=unit_rows)
