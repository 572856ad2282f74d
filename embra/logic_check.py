"""The logic row's Icarus check: its structural netlist against the behavioural model."""

import os
import re
import shutil
import signal
import subprocess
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
WATCHDOG = "logic-check: did not end after "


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
            code, log = simulate([tools["vvp"], "-n", compiled], folder)
    except CheckFailed as error:
        return Verdict(False, str(error))
    return judge(code, log)


def judge(returncode, log):
    """The verdict on a simulation's exit code and log."""
    lines = [line.rstrip() for line in log.splitlines()]
    while lines and not lines[-1]:
        lines.pop()
    stopped = [line for line in lines if line.startswith(WATCHDOG)]
    if stopped:
        return Verdict(False, f"the bench's watchdog stopped the simulation: '{stopped[0]}'")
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


def simulate(command, folder):
    """Run vvp to its end, or to the bench's watchdog line, and return its exit code and log.

    The bench ends after its fixed count of codes, or its watchdog stops it after a count of
    nanoseconds or of output changes, so the run has no time limit. A loop of zero delay keeps
    vvp in one time step even after $fatal, so we end vvp's process group on the watchdog's line.
    """
    try:
        vvp = subprocess.Popen(
            command, cwd=folder, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
            text=True, errors="replace", start_new_session=True,
        )
    except OSError as error:
        raise CheckFailed(f"{os.path.basename(command[0])} could not start ({error})") from None
    lines = []
    with vvp.stdout:
        for line in vvp.stdout:
            lines.append(line)
            if line.startswith(WATCHDOG):
                os.killpg(vvp.pid, signal.SIGKILL)
                break
    return vvp.wait(), "".join(lines)


def run(command, folder):
    # The compiler ends by itself, so it has no time limit.
    try:
        return process.run(command, folder, timeout=None)
    except process.ProcessError as error:
        raise CheckFailed(str(error)) from None


def first_line(text):
    for line in text.splitlines():
        if line.strip():
            return line.strip()
    return "no output"
