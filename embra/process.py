"""Tools run in a process group of their own, so that a time-out ends whatever they started too."""

import os
import signal
import subprocess


class ProcessError(Exception):
    pass


def run(command, folder, timeout, environment=None, merge_output=False):
    """Run a command to its end and return its exit code, standard output and standard error."""
    name = os.path.basename(command[0])
    try:
        process = subprocess.Popen(
            command, cwd=folder, env=environment, stdin=subprocess.DEVNULL,
            stdout=subprocess.PIPE, stderr=subprocess.STDOUT if merge_output else subprocess.PIPE,
            text=True, errors="replace", start_new_session=True,
        )
    except OSError as error:
        raise ProcessError(f"{name} could not start ({error})") from None
    try:
        stdout, stderr = process.communicate(timeout=timeout)
    except subprocess.TimeoutExpired:
        os.killpg(process.pid, signal.SIGKILL)
        process.communicate()
        raise ProcessError(f"{name} did not finish within {timeout} s in {folder}") from None
    return process.returncode, stdout, stderr or ""
