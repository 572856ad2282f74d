"""Primitives, each built from a parameter set into a layout, a netlist and a symbol."""

from embra.cells import cc_array, guard_ring, logic_row, mirror, unit_cell


def build(spec, params):
    """The cell, its netlist, its pin directions and the subcells it places."""
    if spec.kind == "guard_ring":
        width, height = spec.options["inner"]
        cell, netlist = guard_ring.build(spec.name, width, height, params.ring)
        return cell, netlist, {}, []
    if spec.kind == "unit_cell":
        options = spec.options
        cell, netlist, subcells = unit_cell.build(spec.name, params, options["units"], options["rows"], options["sources"], options["fold"])
        return cell, netlist, unit_cell.directions(options["sources"]), subcells
    if spec.kind == "cc_array":
        cell, netlist, subcells = cc_array.build(spec.name, params, spec.options["map"], spec.options["counts"])
        return cell, netlist, {"G": "in"}, subcells
    if spec.kind == "mirror":
        cell, netlist, subcells = mirror.build(spec.name, params, spec.options)
        return cell, netlist, mirror.DIRECTIONS, subcells
    if spec.kind == "logic_row":
        cell, netlist = logic_row.build(spec.name, spec.options["pitch"])
        return cell, netlist, logic_row.DIRECTIONS, []
    raise ValueError(f"no primitive of kind {spec.kind}")
