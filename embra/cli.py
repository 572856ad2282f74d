"""The embra command."""

import argparse
import sys

from embra import build, logic_check, model, params, ring_check, size, sizing, verilog
from embra.benches.runner import read_currents
from embra.blocks import csdac8_array
from embra.cells.cc_array import ArrayError
from embra.cells.head import HeadError
from embra.geometry import GridError


def main(argv=None):
    parser = argparse.ArgumentParser(prog="embra", description="Current-mode primitives for SKY130.")
    commands = parser.add_subparsers(dest="command", required=True)
    build_command = commands.add_parser("build", help="write every view of every cell of a parameter set")
    build_command.add_argument("params", help="parameter set, a TOML file")
    build_command.add_argument("--out", default="build", help="output folder (default: build)")
    build_command.add_argument("--no-magic", action="store_true", help="write Tcl, SPICE and symbols only")
    ring_command = commands.add_parser("check-ring", help="extract a guard ring and check that it holds no device and keeps VSS apart from VDD")
    ring_command.add_argument("gds", help="GDS file that holds the ring")
    ring_command.add_argument("cell", help="name of the ring's cell")
    verilog_command = commands.add_parser("verilog", help="write the structural Verilog of a parameter set's logic row")
    verilog_command.add_argument("params", help="parameter set, a TOML file with one logic_row cell")
    verilog_command.add_argument("--out", required=True, help="Verilog file to write")
    logic_command = commands.add_parser("check-logic", help="simulate the logic row's netlist in Icarus against its behavioural model")
    logic_command.add_argument("netlist", help="structural Verilog of the logic row")
    model_command = commands.add_parser("model", help="figures of the behavioural model from a bench's written currents")
    model_command.add_argument("currents", help="currents of the 21 weight codes or of all 256, as ngspice's wrdata writes them")
    fit_command = commands.add_parser("fit-mismatch", help="fit the unit nfet's mismatch coefficients from pairs in ngspice")
    fit_command.add_argument("out", help="coefficient file to write, params/mismatch/nfet_01v8.toml in the project")
    size_command = commands.add_parser("size", help="size the unit, the cascode and the VBC branch of the DAC's parameter set")
    size_command.add_argument("params", help="the DAC's parameter set, with a [sizing] table")
    size_command.add_argument("--keep", help="keep the simulation folders here")
    size_command.add_argument("--no-write", action="store_true", help="print the sizes without writing them into the set")
    array_command = commands.add_parser("array-map", help="print the DAC's unit source map, its switching order and their gradient study")
    array_command.add_argument("params", help="the DAC's parameter set, whose unit sets the array's pitch")
    array_command.add_argument("--linear", type=float, default=1.0, help="linear gradient in %% from the centre to the farthest unit (default 1)")
    array_command.add_argument("--quadratic", type=float, default=1.0, help="quadratic gradient in %% from the centre to the corner units (default 1)")
    arguments = parser.parse_args(argv)

    if arguments.command == "array-map":
        try:
            parameter_set = params.load(arguments.params)
            lines, verdict = csdac8_array.report(parameter_set.unit, arguments.linear, arguments.quadratic)
        except (params.ParameterError, csdac8_array.MapError, model.ModelError) as error:
            print(f"embra: error: {error}", file=sys.stderr)
            return 2
        print("\n".join(lines))
        return 0 if verdict.passed else 1

    if arguments.command == "fit-mismatch":
        try:
            result = sizing.fit_and_write(arguments.out)
        except (sizing.SimulationError, sizing.SizingError) as error:
            print(f"embra: error: {error}", file=sys.stderr)
            return 2
        coefficients = result.coefficients
        print(f"a_vth = {coefficients.a_vth:.4g} mV um, a_beta = {coefficients.a_beta:.4g} % um, "
              f"a_lambda = {coefficients.a_lambda:.4g} um/V, written to {arguments.out}")
        return 0

    if arguments.command == "size":
        try:
            size.command(arguments.params, keep=arguments.keep, write=not arguments.no_write)
        except (params.ParameterError, size.SizeError, sizing.SimulationError, sizing.SizingError, sizing.CoefficientError) as error:
            print(f"embra: error: {error}", file=sys.stderr)
            return 2
        return 0

    if arguments.command == "model":
        try:
            found = figures(arguments.currents)
        except model.ModelError as error:
            print(f"embra: error: {error}", file=sys.stderr)
            return 2
        for name, value in found.items():
            print(f"{name} = {value:.6g}")
        return 0

    if arguments.command == "verilog":
        try:
            parameter_set = params.load(arguments.params)
            name = verilog.write(parameter_set, arguments.params, arguments.out)
        except (params.ParameterError, verilog.VerilogError, OSError) as error:
            print(f"embra: error: {error}", file=sys.stderr)
            return 2
        print(f"embra: wrote {name} to {arguments.out}")
        return 0

    if arguments.command == "check-logic":
        verdict = logic_check.check(arguments.netlist)
        print(verdict.line(arguments.netlist))
        return 0 if verdict.passed else 1

    if arguments.command == "check-ring":
        verdict = ring_check.check(arguments.gds, arguments.cell)
        print(verdict.line(arguments.cell))
        return 0 if verdict.passed else 1

    boxes = {}
    try:
        parameter_set = params.load(arguments.params)
        names = build.write(parameter_set, arguments.out, run_magic=not arguments.no_magic, boxes=boxes)
    except (params.ParameterError, GridError, build.BuildError, ArrayError, HeadError) as error:
        print(f"embra: error: {error}", file=sys.stderr)
        return 2
    print(f"embra: built {len(names)} cells into {arguments.out}: {' '.join(names)}")
    for name, box in boxes.items():
        if not name.startswith("guard_ring"):
            print(f"embra: {name} box {box.width / 1000:.2f} um x {box.height / 1000:.2f} um, {box.width * box.height / 1e6:,.0f} um2")
    return 0


def figures(path):
    """Figures of a bench's written currents: IOUTP in the first current column, IOUTN in the second if present."""
    sweep = read_currents(path)
    if sweep.columns > len(model.SIDES):
        raise model.ModelError(f"{path}: {sweep.columns} current columns, where IOUTP and at most IOUTN are read")
    sweep.require(model.WEIGHT_CODES)
    full = sweep.has_every_code()

    # A sweep of more codes than the weight codes is taken for a full sweep, so that a lost code fails.
    if len(sweep.codes) > len(model.WEIGHT_CODES):
        sweep.require(range(model.CODES))

    fits = []
    measured = []
    for index, side in enumerate(model.SIDES[:sweep.columns]):
        fit = model.weights_from_currents(sweep.codes, sweep.currents[:, index], side)
        fits.append(fit)
        measured.append(sweep.column_by_code(index) if full else fit.currents())

    if len(measured) == 2:
        linearity = model.worse_of_sides(*measured)
    else:
        linearity = model.Worst(model.worst(model.inl_lsb(measured[0])), model.worst(model.dnl_lsb(measured[0])))
    result = {
        "inl_lsb": float(linearity.inl_lsb),
        "dnl_lsb": float(linearity.dnl_lsb),
        "full_scale_check_lsb": float(model.worst([fit.full_scale_check_lsb for fit in fits])),
    }
    if full:
        result["model_error_lsb"] = max(model.model_error_lsb(sweep.column_by_code(index), fit.side) for index, fit in enumerate(fits))

    spectra = [model.sine_figures(fit.weights, fit.offset, fit.side) for fit in fits]
    result["sfdr_db"] = min(spectrum["sfdr_db"] for spectrum in spectra)
    result["sndr_db"] = min(spectrum["sndr_db"] for spectrum in spectra)
    result["enob"] = min(spectrum["enob"] for spectrum in spectra)
    return result


if __name__ == "__main__":
    sys.exit(main())
