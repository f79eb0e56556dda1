"""Batch ngspice runs for the command benches, and the settings that signoff passes them."""

import ctypes
import os
import re
import signal
import subprocess


class BenchError(Exception):
    pass


def setting(name):
    value = os.environ.get(name, "")
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def supply():
    try:
        return float(setting("SIGNOFF_VDD"))
    except ValueError:
        raise BenchError(f"SIGNOFF_VDD is not a number ({os.environ['SIGNOFF_VDD']!r})") from None


FAILURES = re.compile(r"^\s*(error|fatal)|timestep too small|singular matrix|no convergence|simulation\(s\) aborted"
                      r"|could not find a valid modelname", re.IGNORECASE | re.MULTILINE)


def end_with_parent():
    """Kill this child when the bench that started it dies, so a bench stopped at its limit leaves no ngspice."""
    ctypes.CDLL(None, use_errno=True).prctl(1, signal.SIGKILL)  # PR_SET_PDEATHSIG


def run_ngspice(deck):
    """Runs one batch ngspice and returns its output and CPU seconds; any error in the log voids the run.

    The run has no limit of its own in seconds: the bench that calls it is stopped at its `minutes`, and the
    child goes with it."""
    log = deck.with_suffix(".log")
    with open(log, "w") as stream:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=stream,
                                   stderr=subprocess.STDOUT, preexec_fn=end_with_parent)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime
    output = log.read_text()
    if process.returncode != 0:
        raise BenchError(f"{deck.name}: ngspice exited with {process.returncode}, see {log}")
    failure = FAILURES.search(output)
    if failure:
        line = output[failure.start():].split("\n")[0].strip()
        raise BenchError(f"{deck.name}: '{line}', see {log}")
    return output, cpu
