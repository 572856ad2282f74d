"""The switch row's drive bench, a command that writes its own deck, runs ngspice on it and prints the capacitance of each switch drive."""

import argparse
import sys

from embra import model, sizing
from embra.benches.array import SimulationFailed, netlist_lines, run_deck, signoff_files, stand_in
from embra.benches.runner import NoFigures, report
from embra.blocks import csdac8, csdac8_array
from embra.model import ModelError

DEFAULT_BUILD = "build/csdac8"
DECK = "drive.sp"
LOG = "drive.log"
NGSPICE = "ngspice"
MIRROR = "mirror"

IREF = 16e-6

# The buses sit at the low end of the output range, where the on switches lie deepest in
# triode and their gates load the logic row most.
OUTPUT_V = 0.4
FREQUENCY = 1e6
STEERING_TOLERANCE = 0.05
SEGMENTS = range(model.SEGMENTS)
SIDES = ("swp", "swn")


def labels():
    """Array label of each segment's drain line."""
    return csdac8.segment_labels(csdac8_array.switching_order(csdac8_array.array_map()))


def weights_ua():
    return [csdac8_array.UNITS[label] for label in labels()]


def full_scale_ua():
    return float(sum(weights_ua()))


def drives():
    """The 38 drive nets as the deck names them, SWP0 to SWP18 and then SWN0 to SWN18."""
    return [f"{side}{segment}" for side in SIDES for segment in SEGMENTS]


def figure_name(drive):
    side, segment = drive[:3], drive[3:]
    return f"{side}_ff_{segment}"


# Netlist

def deck_nets():
    """The deck's net for each port of the switch row: nsS is segment S's drain line."""
    nets = {csdac8.drain_net(label): f"ns{segment}" for segment, label in enumerate(labels())}
    nets.update({drive.upper(): drive for drive in drives()})
    nets.update({"VBC": "vbc", "IOUTP": "ioutp", "IOUTN": "ioutn", "VSS": "0", "VDD": "vdd"})
    return nets


def read_ports(path, name=csdac8.SWITCH_ROW):
    """Ports of the row's subcircuit in the netlist's order, which must be the row's ports in some order."""
    for _, words in netlist_lines(path):
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name:
            ports = tuple(port.upper() for port in words[2:])
            break
    else:
        raise ModelError(f"{path}: no subcircuit {name}")

    expected = csdac8.switch_row_ports()
    if sorted(ports) != sorted(expected):
        raise ModelError(f"{path}: {name} has ports {' '.join(ports)}, where the bench needs {' '.join(expected)}")
    return ports


# Deck

def deck(header, netlist, mirror, ports):
    """The row on its mirror at full scale, one AC run for each drive with the AC source on that drive alone."""
    nets = deck_nets()
    lines = [
        f"* {csdac8.SWITCH_ROW} at full scale, the capacitance of each switch drive at {FREQUENCY / 1e6:g} MHz",
        f".include {header}",
        f".include {netlist}",
    ]
    if mirror:
        lines.append(f".include {mirror}")
    lines += [
        "",
        "* Supply, IREF and the bias",
        "vsupply vdd 0 {vdd}",
        f"iref vdd vbn {IREF:g}",
        f"xmirror vbn vbc 0 vdd {MIRROR}",
        "",
        "* Segment sinks and the buses",
    ]
    for segment, weight in zip(SEGMENTS, weights_ua()):
        lines.append(f"ins{segment} ns{segment} 0 {weight}u")
    lines += [
        f"vout out 0 {OUTPUT_V:g}",
        "vp out ioutp 0",
        "vn out ioutn 0",
        "",
        "* Switch drives, every segment on IOUTP",
    ]
    for segment in SEGMENTS:
        lines.append(f"vswp{segment} swp{segment} 0 dc {{vdd}} ac 0")
    for segment in SEGMENTS:
        lines.append(f"vswn{segment} swn{segment} 0 dc 0 ac 0")
    lines += [
        "",
        f"xrow {' '.join(nets[port] for port in ports)} {csdac8.SWITCH_ROW}",
        "",
        "* Solver and a start near the answer, as benches/switch_row.sp has them",
        ".options klu",
        ".nodeset v(vbc)=0.83 v(vbn)=0.6 " + " ".join(f"v(ns{segment})=0.2" for segment in SEGMENTS),
        "",
        ".control",
        "op",
        "let full_scale_ua = 1e6 * i(vp)",
        "let vbc_v = v(vbc)",
        "print full_scale_ua vbc_v",
        "destroy $curplot",
    ]

    # A run's plot is destroyed once read, so an AC run that fails cannot leave the last one's current to be read again.
    for drive in drives():
        lines += [
            f"alter v{drive} acmag = 1",
            f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
            f"let {figure_name(drive)} = 1e15 * abs(imag(i(v{drive}))) / (2 * pi * {FREQUENCY:g})",
            f"print {figure_name(drive)}",
            "destroy $curplot",
            f"alter v{drive} acmag = 0",
        ]
    lines += ["quit", ".endc", ".end"]
    return lines


def run(folder, lines, program=NGSPICE):
    return run_deck(folder, lines, DECK, LOG, program)


# Figures

def read_output(output):
    """The full-scale current, VBC and the 38 capacitances in fF, from what ngspice printed."""
    expect = ["full_scale_ua", "vbc_v"] + [figure_name(drive) for drive in drives()]
    try:
        values = sizing.read_values(output, expect)
    except sizing.SimulationError as error:
        raise ModelError(str(error)) from None
    return {name: values[name] for name in expect}


def spread(values):
    return 100 * (max(values) - min(values)) / (sum(values) / len(values))


def figures(values):
    """Every drive's capacitance, the least and most of all 38, and the larger of the two sides' spreads,
    if the row carries its full scale.

    At full scale every SWP gate is on and every SWN gate off, and the two states load a drive
    differently, so each side is compared with itself.
    """
    full_scale = full_scale_ua()
    if abs(values["full_scale_ua"] / full_scale - 1) > STEERING_TOLERANCE:
        raise NoFigures(f"IOUTP carries {values['full_scale_ua']:.4g} uA, not within {100 * STEERING_TOLERANCE:g} % "
                        f"of the full scale of {full_scale:g} uA, so the row is not biased as the DAC biases it")
    capacitances = {figure_name(drive): values[figure_name(drive)] for drive in drives()}
    unloaded = [name for name, value in capacitances.items() if value <= 0]
    if unloaded:
        raise NoFigures(f"{unloaded[0]} is {capacitances[unloaded[0]]:g} fF, so that drive reaches no gate")

    found = dict(capacitances)
    found["drive_least_ff"] = min(capacitances.values())
    found["drive_most_ff"] = max(capacitances.values())
    for side in SIDES:
        found[f"{side}_spread_pct"] = spread([capacitances[f"{side}_ff_{segment}"] for segment in SEGMENTS])
    found["drive_spread_pct"] = max(found[f"{side}_spread_pct"] for side in SIDES)
    return found


# Command line

def main(argv=None, program=NGSPICE):
    parser = argparse.ArgumentParser(prog="python3 -m embra.benches.drive", description=f"Capacitance of the switch drives of {csdac8.SWITCH_ROW} at full scale.")
    parser.add_argument("--build", default=DEFAULT_BUILD, help=f"the DAC's build folder, which holds the mirror's schematic (default: {DEFAULT_BUILD})")
    arguments = parser.parse_args(argv)
    name = "embra.benches.drive"

    def work():
        folder, header, netlist = signoff_files()
        ports = read_ports(netlist)

        # signoff hands a command bench the row alone, so the mirror's schematic stands in unless the netlist holds it.
        mirror = stand_in(netlist, arguments.build, MIRROR, "mirror")

        values = read_output(run(folder, deck(header, netlist, mirror, ports), program))
        found = figures(values)
        return {"full_scale_ua": values["full_scale_ua"], "vbc_v": values["vbc_v"], **found}

    return report(name, work, (SimulationFailed,))


if __name__ == "__main__":
    sys.exit(main())
