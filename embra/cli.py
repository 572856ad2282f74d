"""The embra command."""

import argparse
import sys

from embra import build, model, params, ring_check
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
    model_command = commands.add_parser("model", help="figures of the behavioural model from a bench's written currents")
    model_command.add_argument("currents", help="currents of the 21 short-form codes or of all 256, as ngspice's wrdata writes them")
    arguments = parser.parse_args(argv)

    if arguments.command == "model":
        try:
            figures = model.figures(arguments.currents)
        except model.ModelError as error:
            print(f"embra: error: {error}", file=sys.stderr)
            return 2
        for name, value in figures.items():
            print(f"{name} = {value:.6g}")
        return 0

    if arguments.command == "check-ring":
        verdict = ring_check.check(arguments.gds, arguments.cell)
        print(verdict.line(arguments.cell))
        return 0 if verdict.passed else 1

    try:
        parameter_set = params.load(arguments.params)
        names = build.write(parameter_set, arguments.out, run_magic=not arguments.no_magic)
    except (params.ParameterError, GridError, build.BuildError) as error:
        print(f"embra: error: {error}", file=sys.stderr)
        return 2
    print(f"embra: built {len(names)} cells into {arguments.out}: {' '.join(names)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
