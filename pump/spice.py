"""ngspice runs for the sizing scripts, the stress testbench and the model."""

import math
import os
import re
import subprocess
from pathlib import Path

import numpy

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
ERROR = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|unable to open|"
                   r"could not find a valid modelname|no such vector|is not available", re.I | re.M)
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nset numdgt=10\n"


class SimulationError(RuntimeError):
    pass


def kit_library():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set")
    path = Path(root, "sky130A/libs.tech/combined/sky130.lib.spice")
    if not path.is_file():
        raise SimulationError(f"no model library at {path}")
    return path


def models(process="tt"):
    """The line that loads the kit's models of one process corner."""
    if process not in ("tt", "ss", "ff", "sf", "fs"):
        raise SimulationError(f"unknown process corner {process!r}")
    return f".lib {kit_library()} {process}"


def run(deck, folder, name="run", timeout=None):
    """Run a whole deck in its own folder and return the log. Any ngspice error raises.

    A run has no time-out of its own unless one is given (seconds): under signoff the bench's
    minutes bound the command, and signoff ends its ngspice runs with it.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    path = folder / f"{name}.sp"
    path.write_text(deck if deck.rstrip().endswith(".end") else deck.rstrip() + "\n.end\n")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=environment, text=True,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, timeout=timeout)
    except FileNotFoundError:
        raise SimulationError("ngspice is not installed") from None
    except subprocess.TimeoutExpired:
        raise SimulationError(f"ngspice ran past {timeout} s on {path}") from None
    log = done.stdout
    (folder / f"{name}.log").write_text(log)
    found = ERROR.search(log)
    if done.returncode or found:
        where = found[0].strip() if found else f"exit code {done.returncode}"
        raise SimulationError(f"ngspice failed on {path}: {where}")
    return log


def values(log):
    """{name: number} of the 'name = number' lines in a log. A measure that failed raises."""
    failed = re.findall(r"(?im)^\s*(?:error: measure\s+(\S+)|\.?meas\w*\s+\w+\s+(\S+).*failed)", log)
    if failed:
        raise SimulationError(f"measure {''.join(failed[0])} failed")
    found = {}
    for name, number in re.findall(rf"(?m)^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})(?:\s|$)", log):
        found[name.lower()] = float(number)
    return found


def read_columns(path, names):
    """Read a wrdata file of single-scale vectors into {name: array}, with 'time' (or the scale) first."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"no data file {path}")
    data = numpy.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * len(names):
        raise SimulationError(f"{path} has {data.shape[1]} columns, expected {2 * len(names)} for {len(names)} vectors")
    if not numpy.all(numpy.isfinite(data)):
        raise SimulationError(f"{path} holds a value that is not finite")
    table = {"scale": data[:, 0]}
    for index, name in enumerate(names):
        table[name] = data[:, 2 * index + 1]
    return table


def finite(number, what):
    if not isinstance(number, (int, float)) or math.isnan(number) or math.isinf(number):
        raise SimulationError(f"{what} is not a finite number")
    return number


def read_raw(path):
    """Read an ngspice binary raw file of one real analysis into {vector name: array}."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"no raw file {path}")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise SimulationError(f"{path} is not a binary raw file")
    header = data[:marker].decode("ascii", "replace")
    if re.search(r"(?m)^Flags:.*complex", header):
        raise SimulationError(f"{path} holds complex data")
    counts = [re.search(rf"(?m)^No\. {word}:\s*(\d+)", header) for word in ("Variables", "Points")]
    if not all(counts):
        raise SimulationError(f"{path} has no variable or point count")
    variables, points = (int(count[1]) for count in counts)
    names = re.findall(r"(?m)^[ \t]+\d+[ \t]+(\S+)[ \t]+\S+", header.split("Variables:", 1)[-1])
    if len(names) != variables:
        raise SimulationError(f"{path} lists {len(names)} vectors, not {variables}")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) < 8 * variables * points:
        raise SimulationError(f"{path} is cut short: {len(body)} bytes for {points} points of {variables} vectors")
    table = numpy.frombuffer(body[:8 * variables * points], dtype="<f8").reshape(points, variables)
    if not numpy.all(numpy.isfinite(table)):
        raise SimulationError(f"{path} holds a value that is not finite")
    return {name.lower(): table[:, index] for index, name in enumerate(names)}
