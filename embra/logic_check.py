"""The logic row's Icarus check: its structural netlist against the behavioural model."""

import os
import re
import shutil
import tempfile
from pathlib import Path

from embra import process
from embra.verdict import CheckFailed, Verdict

VERILOG = Path(__file__).resolve().parents[1] / "verilog"
MODEL = VERILOG / "logic_row_model.v"
BENCH = VERILOG / "logic_row_check.v"
TOP = "logic_row_check"
KIT_MODELS = ("primitives.v", "sky130_fd_sc_hd.v")

# FUNCTIONAL picks the kit's models without specify blocks, and UNIT_DELAY gives their
# primitives a delay of 1 ns; left undefined it is taken as empty, with a warning at every use.
DEFINES = ("-DFUNCTIONAL", "-DUNIT_DELAY=#1")

CODES = 256
SUMMARY = re.compile(r"logic-check: static (\d+) codes, hold (\d+) codes, (\d+) mismatches")
PASSED = f"logic-check: static {CODES} codes, hold {CODES} codes, 0 mismatches"
MISMATCH = "mismatch "


def check(netlist, model=MODEL, bench=BENCH):
    """Compile the netlist with the kit's models, the behavioural model and the bench, run it and judge its log."""
    try:
        tools = {name: find_tool(name) for name in ("iverilog", "vvp")}
        sources = [*kit_models(), *(existing(path) for path in (model, bench, netlist))]
        with tempfile.TemporaryDirectory(prefix="logic-check-") as folder:
            compiled = os.path.join(folder, "check.vvp")
            compile_command = [tools["iverilog"], *DEFINES, "-s", TOP, "-o", compiled, *sources]
            code, stdout, stderr = run(compile_command, folder)
            if code != 0:
                raise CheckFailed(f"iverilog exited with code {code}: {first_line(stderr + stdout)}")
            code, stdout, stderr = run([tools["vvp"], "-n", compiled], folder)
    except CheckFailed as error:
        return Verdict(False, str(error))
    return judge(code, stdout + stderr)


def judge(returncode, log):
    """The verdict on a simulation's exit code and log."""
    lines = [line.rstrip() for line in log.splitlines()]
    while lines and not lines[-1]:
        lines.pop()
    if returncode != 0:
        return Verdict(False, f"vvp exited with code {returncode}: {first_line(log)}")
    if not lines:
        return Verdict(False, "the simulation printed nothing")

    *body, last = lines
    summary = SUMMARY.fullmatch(last)
    if not summary:
        return Verdict(False, f"the simulation's last line '{last}' is not the check's summary")
    mismatches = [line for line in body if line.startswith(MISMATCH)]
    for line in body:
        if not line.startswith(MISMATCH):
            return Verdict(False, f"unexpected line in the simulation's log: '{line}'")

    static, hold, counted = (int(group) for group in summary.groups())
    if mismatches or counted:
        first = f", the first being '{mismatches[0]}'" if mismatches else ""
        return Verdict(False, f"{counted} of {static + hold} codes failed{first}")
    if last != PASSED:
        return Verdict(False, f"{static} static and {hold} hold codes were checked, not {CODES} of each")
    return Verdict(True, f"{static} static and {hold} hold codes match the behavioural model")


def find_tool(name):
    path = shutil.which(name)
    if path is None:
        raise CheckFailed(f"{name} is not on PATH")
    return path


def kit_models():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CheckFailed("PDK_ROOT is not set")
    folder = os.path.join(root, "sky130A", "libs.ref", "sky130_fd_sc_hd", "verilog")
    return [existing(os.path.join(folder, name), "kit model") for name in KIT_MODELS]


def existing(path, what="file"):
    path = os.fspath(path)
    if not os.path.isfile(path):
        raise CheckFailed(f"{path}: no such {what}")
    return os.path.abspath(path)


def run(command, folder):
    # The bench ends after its fixed count of codes, so the run has no time limit.
    try:
        return process.run(command, folder, timeout=None)
    except process.ProcessError as error:
        raise CheckFailed(str(error)) from None


def first_line(text):
    for line in text.splitlines():
        if line.strip():
            return line.strip()
    return "no output"
