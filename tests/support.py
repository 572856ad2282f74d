import importlib.util
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
PARAMETER_SETS = {
    "default": ROOT / "params" / "primitives.toml",
    "rebuild": CASES / "params" / "rebuild.toml",
    "csdac8": ROOT / "params" / "csdac8.toml",
    "mirror_least": CASES / "params" / "mirror_least.toml",
    "mirror_long": CASES / "params" / "mirror_long.toml",
    "mirror_many": CASES / "params" / "mirror_many.toml",
    "mirror_wide": CASES / "params" / "mirror_wide.toml",
    "mirror_narrow": CASES / "params" / "mirror_narrow.toml",
    "mirror_flat": CASES / "params" / "mirror_flat.toml",
    "mirror_split": CASES / "params" / "mirror_split.toml",
    "logic_least": CASES / "params" / "logic_least.toml",
    "logic_two_taps": CASES / "params" / "logic_two_taps.toml",
    "logic_widest": CASES / "params" / "logic_widest.toml",
    "ring_a": CASES / "params" / "ring_a.toml",
    "ring_b": CASES / "params" / "ring_b.toml",
    "array_least": CASES / "params" / "array_least.toml",
    "array_fingers": CASES / "params" / "array_fingers.toml",
    "head_sweep_least": CASES / "params" / "head_sweep_least.toml",
    "head_sweep_long": CASES / "params" / "head_sweep_long.toml",
    "head_sweep_fold_short": CASES / "params" / "head_sweep_fold_short.toml",
    "head_sweep_fold_long": CASES / "params" / "head_sweep_fold_long.toml",
    "unit_cell_lu2": CASES / "params" / "unit_cell_lu2.toml",
}

# The sets that hold a standalone guard ring.
RING_SETS = ("default", "rebuild", "csdac8")


def run_embra(*arguments, cwd=None, hash_seed="0"):
    """The embra command in a process of its own, with its output kept."""
    environment = dict(os.environ, PYTHONHASHSEED=hash_seed)
    return subprocess.run(
        [sys.executable, "-m", "embra.cli", *map(str, arguments)],
        capture_output=True, text=True, cwd=cwd, env=environment, timeout=300,
    )


def load_script(path, name):
    """A committed script under tests/cases, imported as a module."""
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


FIGURE = re.compile(r"^(\w+) = (\S+)$")


def run_deck_text(text, standins, parameters, tmp_path):
    """A bench's deck with .param lines and stand-ins for its cells before it, run by ngspice."""
    lines = ["* bench test", ".param vdd = 1.8"]
    lines += [f".param {name} = {value}" for name, value in parameters.items()]
    lines += [f".include {standin}" for standin in standins]
    deck = tmp_path / "deck.sp"
    deck.write_text("\n".join(lines) + "\n" + text)
    return subprocess.run(
        ["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True,
        stdin=subprocess.DEVNULL, timeout=120,
    )


def printed_figures(output):
    """Every "name = number" line that a deck printed."""
    figures = {}
    for line in output.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match[1]] = float(match[2])
    return figures
