# ---------------------------------------------------------------------------
# logicbench.py : tool runs and figures of the logic benches
# ---------------------------------------------------------------------------
"""Helpers shared by the seq and flow command benches.

Every function raises BenchError instead of returning when a tool is
missing, a run fails or a figure cannot be read.
"""

import os
import re
import resource
import shutil
import subprocess
from pathlib import Path

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
INTEGER = re.compile(r"^[+-]?\d+$")


class BenchError(RuntimeError):
    pass


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise BenchError("SIGNOFF_DIR is not set")
    path = Path(folder)
    path.mkdir(parents=True, exist_ok=True)
    return path


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def require(*tools):
    missing = [tool for tool in tools if shutil.which(tool) is None]
    if missing:
        raise BenchError(f"missing from this machine: {' '.join(missing)}")


def run(command, log, cwd=None, env=None):
    """Run a command with its output in log; return that output."""
    with open(log, "w") as handle:
        result = subprocess.run(command, cwd=cwd, env=env, stdout=handle,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    text = Path(log).read_text(errors="replace")
    if result.returncode != 0:
        tail = "\n".join(text.splitlines()[-15:])
        raise BenchError(f"{command[0]} exited with {result.returncode} (log {log}):\n{tail}")
    return text


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------
def read_count(text, name):
    """The one count printed as 'name = N' in text."""
    found = []
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) == name:
            found.append(match.group(2))
    if not found:
        raise BenchError(f"no line '{name} = N'")
    if len(found) > 1:
        raise BenchError(f"'{name}' is printed {len(found)} times")
    value = found[0]
    if not INTEGER.match(value):
        raise BenchError(f"'{name} = {value}' is not a count")
    count = int(value)
    if count < 0:
        raise BenchError(f"'{name} = {value}' is negative")
    return count


def cpu_seconds():
    """User and system CPU time of this process and its waited children."""
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    return total
