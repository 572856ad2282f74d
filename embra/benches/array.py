"""The unit source array's bench, a command that writes its own deck, runs ngspice on it and prints the array's figures."""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass

import numpy as np

from embra import model, sizing
from embra.benches.runner import NoFigures, report
from embra.blocks import csdac8, csdac8_array
from embra.model import ModelError

DEFAULT_BUILD = "build/csdac8"
DECK = "array.sp"
LOG = "array.log"
RAW = "array_op.raw"
NGSPICE = "ngspice"

IREF = 16e-6
REFERENCE_UNITS = csdac8_array.UNITS[csdac8_array.REFERENCE]
SEGMENTS = csdac8_array.THERMOMETER + csdac8_array.BINARY
LINES = SEGMENTS + (csdac8_array.REFERENCE,)
ARRAY_UNITS = sum(csdac8_array.UNITS[label] for label in LINES)
PORTS = tuple(csdac8.drain_net(label) for label in LINES) + ("VBN", "VSS")
BIAS_NODES = ("nr", "vbn", "vbc")

TRANSISTOR_MODEL = re.compile(r"^sky130_fd_pr__[np]fet_")


class SimulationFailed(Exception):
    """ngspice did not finish the operating point, so there is nothing to read."""


# Deck

def ammeter(label):
    return f"vsense_{label.lower()}"


def deck(header, netlist, bias, ports):
    """The deck's lines: the array on the bias with 16 uA of IREF, every drain line held at V(NR)."""
    nets = {port: port.lower() for port in PORTS}
    nets["VSS"] = "0"
    lines = [
        f"* {csdac8.ARRAY} on its bias with {1e6 * IREF:g} uA of IREF",
        f".include {header}",
        f".include {netlist}",
    ]
    if bias:
        lines.append(f".include {bias}")
    lines += [
        "",
        "* Supply, IREF and the bias",
        "vsupply vdd 0 {vdd}",
        f"iref vdd vbn {IREF:g}",
        "xbias vbn vbc nr_bias 0 vdd csdac8_bias",
        f"{ammeter(csdac8_array.REFERENCE)} nr_bias nr 0",
        f"xarray {' '.join(nets[port] for port in ports)} {csdac8.ARRAY}",
        "",
        "* Head cascodes",
        "* Each head's cascode holds its segment's drain line where the bias's reference cascode",
        "* holds NR, because both carry the same current density. So every line is held at V(NR) by",
        "* a voltage-controlled source, ehold_*, and a 0 V source in series, vsense_*, is its ammeter.",
    ]
    for label in SEGMENTS:
        line = csdac8.drain_net(label).lower()
        lines.append(f"ehold_{label.lower()} hold_{label.lower()} 0 nr 0 1")
        lines.append(f"{ammeter(label)} hold_{label.lower()} {line} 0")

    # ngspice's own iteration counts bound the operating point. KLU takes the extracted array's
    # 118 000 resistors in 12 s, where ngspice's default solver took 98 s.
    lines += [
        "",
        ".options klu itl1=100 itl2=50 gminsteps=10 srcsteps=10",
        ".control",
        "set filetype=ascii",
        "op",
        f"write {RAW}",
        "quit",
        ".endc",
        ".end",
    ]
    return lines


def run_deck(folder, lines, deck, log, program=NGSPICE):
    """Write the deck, run it in batch mode on one thread, keep its log, and return what ngspice printed."""
    executable = shutil.which(program)
    if executable is None:
        raise SimulationFailed(f"{program} is not on PATH")
    with open(os.path.join(folder, deck), "w") as handle:
        handle.write("\n".join(lines) + "\n")
    sizing.write_spice_init(folder)

    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run([executable, "-b", deck], cwd=folder, env=environment, stdin=subprocess.DEVNULL,
                            capture_output=True, text=True, errors="replace")
    with open(os.path.join(folder, log), "w") as handle:
        handle.write(result.stdout + result.stderr)

    reason = sizing.failure(result.returncode, result.stdout, result.stderr)
    if reason:
        raise SimulationFailed(f"{reason}; see {log}")
    return result.stdout


def run(folder, lines, program=NGSPICE):
    """Run the deck and return the raw file's path."""
    # An old raw file must not stand in for a run that wrote none.
    raw = os.path.join(folder, RAW)
    if os.path.exists(raw):
        os.remove(raw)

    run_deck(folder, lines, DECK, LOG, program)
    if not os.path.isfile(raw):
        raise SimulationFailed(f"ngspice wrote no {RAW}; see {LOG}")
    return raw


# Operating point

def read_operating_point(path):
    """Every vector of an ascii raw file that ngspice wrote after op, by lower-case name."""
    path = str(path)
    if not os.path.isfile(path):
        raise ModelError(f"{path}: no such raw file")
    with open(path, encoding="utf-8", errors="replace") as handle:
        lines = handle.read().splitlines()

    fields = {}
    number = 0
    while number < len(lines) and not lines[number].startswith("Variables:"):
        key, colon, value = lines[number].partition(":")
        if colon:
            fields[key.strip()] = value.strip()
        number += 1
    if number == len(lines):
        raise ModelError(f"{path}: no 'Variables:' line, so not a raw file that ngspice finished")
    if "Operating Point" not in fields.get("Plotname", ""):
        raise ModelError(f"{path}: plot '{fields.get('Plotname', '')}', where the bench writes an operating point")
    if fields.get("Flags") != "real":
        raise ModelError(f"{path}: flags '{fields.get('Flags', '')}', where an operating point is real")
    count = whole_field(path, fields, "No. Variables")
    if whole_field(path, fields, "No. Points") != 1:
        raise ModelError(f"{path}: {fields['No. Points']} points, where an operating point has 1")

    names = []
    for index in range(count):
        number += 1
        words = lines[number].split() if number < len(lines) else []
        if len(words) != 3 or words[0] != str(index):
            raise ModelError(f"{path}, line {number + 1}: variable {index} is not '{index} NAME TYPE'")
        names.append(words[1].lower())
    number += 1
    if number >= len(lines) or lines[number].strip() != "Values:":
        raise ModelError(f"{path}, line {number + 1}: no 'Values:' after the {count} variables")

    words = " ".join(lines[number + 1:]).split()
    if not words or words[0] != "0":
        raise ModelError(f"{path}: the values do not start at point 0")
    if len(words) != count + 1:
        raise ModelError(f"{path}: {len(words) - 1} values for {count} variables")
    values = {}
    for name, word in zip(names, words[1:]):
        try:
            value = float(word)
        except ValueError:
            raise ModelError(f"{path}: {name} is '{word}', not a number") from None
        if not math.isfinite(value):
            raise ModelError(f"{path}: {name} is {word}")
        values[name] = value
    return values


def whole_field(path, fields, key):
    try:
        return int(fields[key])
    except (KeyError, ValueError):
        raise ModelError(f"{path}: no whole number in '{key}'") from None


def vector(values, name, what):
    if name not in values:
        raise ModelError(f"the operating point has no {name}, the {what}")
    return values[name]


# Netlist

@dataclass(frozen=True)
class Array:
    ports: tuple
    sources: tuple


def read_array(path, name=csdac8.ARRAY):
    """Ports of the array's subcircuit and the source node of each unit, whose gate is on VBN."""
    lines = netlist_lines(path)
    ports = None
    sources = []
    for number, words in lines:
        keyword = words[0].lower()
        if ports is None:
            if keyword == ".subckt" and len(words) > 1 and words[1].lower() == name:
                ports = tuple(words[2:])
            continue
        if keyword == ".ends":
            break
        if keyword[0] not in "xm":
            continue

        # A transistor is NAME DRAIN GATE SOURCE BODY MODEL; anything else in the array hides units from the search.
        model_word = words[5] if len(words) > 5 else ""
        if len(words) < 6 or (keyword[0] == "x" and not TRANSISTOR_MODEL.match(model_word)):
            raise ModelError(f"{path}, line {number}: {words[0]} is not a transistor, so its units would go unseen")
        if net_of(words[2]) == "VBN":
            sources.append(words[3])
    else:
        if ports is None:
            raise ModelError(f"{path}: no subcircuit {name}")
        raise ModelError(f"{path}: subcircuit {name} has no .ends")

    if sorted(port.upper() for port in ports) != sorted(PORTS):
        raise ModelError(f"{path}: {name} has ports {' '.join(ports)}, where the bench needs {' '.join(PORTS)}")
    if not sources or len(sources) % ARRAY_UNITS:
        raise ModelError(f"{path}: {len(sources)} devices of {name} have their gate on VBN, where its {ARRAY_UNITS} units need a whole multiple")
    return Array(tuple(port.upper() for port in ports), tuple(sources))


def netlist_lines(path):
    """A netlist's lines with continuations joined, each as its number and words."""
    path = str(path)
    if not os.path.isfile(path):
        raise ModelError(f"{path}: no such netlist")
    with open(path, encoding="utf-8", errors="replace") as handle:
        return joined_lines(handle.read().splitlines())


def joined_lines(lines):
    """Number and words of each statement, continuation lines joined and comments left out."""
    found = []
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].startswith("+") and found:
            found[-1][1].extend(([words[0][1:]] if words[0][1:] else []) + words[1:])
            continue
        found.append((number, words))
    return found


def net_of(node):
    """The port net of an extracted node: VBN__label2xt7 lies on VBN."""
    return node.split("__")[0].upper()


def defines(path, name):
    pattern = re.compile(rf"^\s*\.subckt\s+{re.escape(name)}\s", re.IGNORECASE)
    with open(path, encoding="utf-8", errors="replace") as handle:
        return any(pattern.match(line) for line in handle)


def source_voltages(values, array):
    """Voltage of each unit source node above the VSS port, which is the bench's ground.

    A port's node is the deck's net of the same name, and any other node lies inside xarray.
    """
    found = {}
    for source in array.sources:
        if source.upper() == "VSS":
            found[source] = 0.0
        elif source.upper() in PORTS:
            found[source] = vector(values, f"v({source.lower()})", f"net of unit source node {source}")
        else:
            found[source] = vector(values, f"v(xarray.{source.lower()})", f"voltage of unit source node {source}")
    return found


# Figures

def segment_currents(values):
    """Current of each of the 19 segments and of the reference line, in A, by array label."""
    return {label: vector(values, f"i({ammeter(label)})", f"current of {label}") for label in LINES}


def figures(currents, source_voltages, vbn, vdd):
    """The array's figures from its 19 segment currents in A and its unit source node voltages in V, if VBN shows a working bias."""
    weights = np.array([currents[label] for label in SEGMENTS], dtype=float)
    if not np.all(np.isfinite(weights)):
        raise ModelError("the segment currents hold nan or inf")
    if not 0.0 < vbn < vdd:
        raise NoFigures(f"VBN sits at {vbn:.4g} V, outside 0 to {vdd:g} V, so the bias does not hold the units")
    dead = [label for label, current in zip(SEGMENTS, weights) if current <= 0]
    if dead:
        raise NoFigures(f"segment {dead[0]} carries {1e6 * currents[dead[0]]:.4g} uA, so the units are not biased")

    unit = weights.sum() / (model.CODES - 1)
    units = np.array([csdac8_array.UNITS[label] for label in SEGMENTS], dtype=float)
    segment_error = np.max(np.abs(weights / (units * unit) - 1.0))

    # The model takes the weights in the logic row's order.
    order = csdac8_array.switching_order(csdac8_array.array_map())
    by_label = dict(zip(SEGMENTS, weights))
    row_weights = np.array([by_label[label] for label in csdac8.segment_labels(order)])
    linearity = model.worse_of_sides(model.currents(row_weights), model.currents(row_weights, 0.0, model.IOUTN))

    if not source_voltages:
        raise ModelError("no unit source nodes, so the drop along VSS has no figure")
    drops = np.array(list(source_voltages.values()), dtype=float)
    if not np.all(np.isfinite(drops)):
        raise ModelError("the unit source voltages hold nan or inf")
    return {
        "segment_error_pct": float(100 * segment_error),
        "inl_lsb": float(linearity.inl_lsb),
        "dnl_lsb": float(linearity.dnl_lsb),
        "reference_error_pct": float(100 * abs(unit / (IREF / REFERENCE_UNITS) - 1.0)),
        "vss_drop_mv": float(1e3 * np.max(drops)),
    }


def figures_of_run(raw, array, vdd):
    """Figures and the reader's lines from a finished run's raw file and the array read from its netlist."""
    values = read_operating_point(raw)
    currents = segment_currents(values)
    bias_voltages = {name: vector(values, f"v({name})", f"voltage of {name.upper()}") for name in BIAS_NODES}
    found = figures(currents, source_voltages(values, array), bias_voltages["vbn"], vdd)

    reader = {f"{label.lower()}_ua": 1e6 * currents[label] for label in LINES}
    reader["unit_ua"] = 1e6 * sum(currents[label] for label in SEGMENTS) / (model.CODES - 1)
    reader.update({f"{name}_v": bias_voltages[name] for name in BIAS_NODES})
    reader["unit_sources"] = len(array.sources)
    return found, reader


# Command line

def environment_value(name):
    value = os.environ.get(name)
    if not value:
        raise ModelError(f"{name} is not set; signoff sets it for a command bench")
    return value


def signoff_files():
    """The run's folder and the header and netlist that signoff hands a command bench."""
    folder = environment_value("SIGNOFF_DIR")
    if not os.path.isdir(folder):
        raise ModelError(f"{folder}: SIGNOFF_DIR is not a folder")
    header = os.path.abspath(environment_value("SIGNOFF_HEADER"))
    netlist = os.path.abspath(environment_value("SIGNOFF_NETLIST"))
    for path, what in ((header, "header"), (netlist, "netlist")):
        if not os.path.isfile(path):
            raise ModelError(f"{path}: no such {what}")
    return folder, header, netlist


def stand_in(netlist, build, name, what):
    """None where the netlist defines the subcircuit, or else its schematic in the DAC's build."""
    if defines(netlist, name):
        return None
    path = os.path.abspath(os.path.join(build, "spice", f"{name}.spice"))
    if not os.path.isfile(path):
        raise ModelError(f"{path}: no such {what} schematic; make dac writes it")
    if not defines(path, name):
        raise ModelError(f"{path}: no subcircuit {name}")
    return path


def supply():
    text = environment_value("SIGNOFF_VDD")
    try:
        value = float(text)
    except ValueError:
        raise ModelError(f"SIGNOFF_VDD is '{text}', not a voltage") from None
    if not math.isfinite(value) or value <= 0:
        raise ModelError(f"SIGNOFF_VDD is {text}, not a positive voltage")
    return value


def main(argv=None, program=NGSPICE):
    parser = argparse.ArgumentParser(prog="python3 -m embra.benches.array", description="Figures of csdac8_array on its bias, from one operating point.")
    parser.add_argument("--build", default=DEFAULT_BUILD, help=f"the DAC's build folder, which holds the bias schematic (default: {DEFAULT_BUILD})")
    arguments = parser.parse_args(argv)
    name = "embra.benches.array"

    def work():
        vdd = supply()
        folder, header, netlist = signoff_files()
        array = read_array(netlist)

        # The bias is not drawn yet, so its schematic stands in unless the netlist holds it.
        bias = stand_in(netlist, arguments.build, csdac8.BIAS, "bias")

        raw = run(folder, deck(header, netlist, bias, array.ports), program)
        found, reader = figures_of_run(raw, array, vdd)
        return {**reader, **found}

    return report(name, work, (SimulationFailed,))


if __name__ == "__main__":
    sys.exit(main())
