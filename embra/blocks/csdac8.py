"""embra_csdac8 assembled from its parameter set: the unit source array, the bias strip, the switch row and the logic row."""

from embra import model
from embra.blocks import csdac8_array, csdac8_floorplan
from embra.cells import cc_array, head, logic_row, mirror, unit_cell
from embra.netlist import Subckt

CODE = [f"D[{bit}]" for bit in range(7, -1, -1)]
PORTS = CODE + ["CLK", "IREF", "IOUTP", "IOUTN", "VDDA", "VDDD", "VSS"]
DIRECTIONS = {**dict.fromkeys(CODE + ["CLK", "IREF"], "in"), "IOUTP": "inout", "IOUTN": "inout"}
WEIGHTS = (16, 8, 4, 2, 1)
ARRAY = "csdac8_array"
BIAS = "csdac8_bias"
SWITCH_ROW = "csdac8_switch_row"


def drain_net(label):
    return f"N{label}"


def segment_labels(order):
    """Array label of each of the logic row's 19 segments: the thermometer segments in turn-on order, then B8 to B1."""
    return list(order) + list(csdac8_array.BINARY)


def build(params):
    """Subcircuits of the set's block, the block's last, with the block's pin directions, its drawn cells,
    subcells first, and the netlists of drawn parts that get a file of their own as well."""
    block = params.block
    grid = csdac8_array.array_map()
    order = csdac8_array.switching_order(grid)

    array = array_netlist(ARRAY, params, grid, block.options["dummy_rings"])
    array_cell, array_subcells = array_layout(params, grid, order, block.options["dummy_rings"])
    bias = mirror.bias_netlist(BIAS, params, cell_options(params, block.options["bias"]))
    row_cell, row_netlist, row_subcells = switch_row(params, order, array_cell.bbox().width)
    bias_cell, _, bias_subcells = mirror.bias_layout(BIAS, params, cell_options(params, block.options["bias"]), bias_width(array_cell), widen=True)
    logic_cell, logic = logic_row.build(block.options["logic"], cell_options(params, block.options["logic"])["pitch"])

    top = Subckt(block.name, list(PORTS))
    top.instances.append(("array", array.name, [*(drain_net(label) for label in array_drains()), "IREF", "VSS"]))
    top.instances.append(("bias", bias.name, ["IREF", "VBC", drain_net(csdac8_array.REFERENCE), "VSS", "VDDA"]))

    code = {f"D{bit}": f"D[{bit}]" for bit in range(8)}
    logic_nets = {**code, "CLK": "CLK", "VDD": "VDDD", "VSS": "VSS"}
    top.instances.append(("logic", logic.name, [logic_nets.get(pin, pin) for pin in logic_row.PORTS]))
    row_nets = {"VDD": "VDDA"}
    top.instances.append(("switch_row", row_netlist.name, [row_nets.get(pin, pin) for pin in row_netlist.ports]))

    drains = [drain_net(label) for label in segment_labels(order)]
    top_cell = csdac8_floorplan.assemble(block.name, PORTS, array_cell, bias_cell, row_cell, logic_cell, drains, model.SEGMENTS)

    subckts = [array, bias, logic, row_netlist, top]
    drawn = [cell for cell, _ in array_subcells] + [array_cell] + [cell for cell, _ in row_subcells] + [row_cell]
    drawn += [cell for cell, _ in bias_subcells] + [bias_cell, top_cell]
    return subckts, DIRECTIONS, drawn, [row_netlist]


def bias_width(array_cell):
    """Room for the bias strip left of the drain lines, which leave the array at its bottom right. A strip
    that needs more stands out past the array's left edge."""
    pins = [label.box.x0 for label in array_cell.labels if label.port and label.text != "VSS"]
    return min(pins) - array_cell.bbox().x0 - csdac8_floorplan.BUNDLE_GAP


def switch_row(params, order, width):
    """The 19 heads in tiers no wider than the array, in the order of the array's drain pins."""
    names = head_cells(params)
    heads = []
    for segment, label in enumerate(segment_labels(order)):
        weight = csdac8_array.UNITS[label]
        column = unit_cell.column(params, weight, cell_options(params, names[weight])["fold"])
        heads.append(head.Head(column.fingers, column.fold, drain_net(label), f"NC{segment}", f"SWP{segment}", f"SWN{segment}"))
    return head.build(SWITCH_ROW, params, heads, switch_row_ports(), width=width)


def switch_row_ports():
    drains = [drain_net(label) for label in csdac8_array.THERMOMETER + csdac8_array.BINARY]
    segments = range(model.SEGMENTS)
    return drains + [f"SWP{segment}" for segment in segments] + [f"SWN{segment}" for segment in segments] + [
        "VBC", "IOUTP", "IOUTN", "VSS", "VDD"]


def array_drains():
    return csdac8_array.THERMOMETER + csdac8_array.BINARY + (csdac8_array.REFERENCE,)


def array_plan(order, dummy_rings):
    """The array's nets in cc_array's numbering, with the drain pins on the bottom edge in the order of the heads below and the reference last."""
    numbers = csdac8_array.NUMBERS
    drains = tuple((numbers[label], drain_net(label)) for label in array_drains())
    heads = segment_labels(order) + [csdac8_array.REFERENCE]
    ports = tuple(drain_net(label) for label in array_drains()) + ("VBN", "VSS")
    return cc_array.Plan(gate="VBN", drains=drains, order=tuple(numbers[label] for label in heads),
                         ports=ports, pins="bottom", ring="p", dummy_rings=dummy_rings)


def array_layout(params, grid, order, dummy_rings):
    """The array drawn by cc_array from the map, with the subcells it places."""
    counts = {csdac8_array.NUMBERS[label]: csdac8_array.UNITS[label] for label in array_drains()}
    cell, _, subcells = cc_array.build(ARRAY, params, csdac8_array.segment_numbers(grid), counts, array_plan(order, dummy_rings))
    return cell, subcells


def array_netlist(name, params, grid, dummy_rings):
    """Every unit of the map on its group's drain net, the spare and the dummy rings tied off to VSS."""
    unit = params.unit
    subckt = Subckt(name, [drain_net(label) for label in array_drains()] + ["VBN", "VSS"])
    for labels in grid:
        for label in labels:
            drain, gate = ("VSS", "VSS") if label == csdac8_array.SPARE else (drain_net(label), "VBN")
            for _ in range(unit.fingers):
                subckt.fet("nfet", drain, gate, "VSS", "VSS", unit.w, unit.l)
    rows, columns = len(grid), len(grid[0])
    dummies = (rows + 2 * dummy_rings) * (columns + 2 * dummy_rings) - rows * columns
    for _ in range(dummies * unit.fingers):
        subckt.fet("nfet", "VSS", "VSS", "VSS", "VSS", unit.w, unit.l)
    return subckt


def head_cells(params):
    """Name of the head of each weight: a unit cell without sources of that many units."""
    found = {}
    for spec in params.cells:
        if spec.kind == "unit_cell" and not spec.options["sources"]:
            found.setdefault(spec.options["units"], spec.name)
    return {weight: found[weight] for weight in WEIGHTS}


def cell_options(params, name):
    return next(spec.options for spec in params.cells if spec.name == name)
