# ------------------------------------------------------------------------------
# spice.py: ngspice runs for the command benches
# ------------------------------------------------------------------------------

import math
import os
import re
import resource
import subprocess
from pathlib import Path

from .waves import read_wrdata


class SimulationError(RuntimeError):
    pass


# Every deck of the loop and model benches carries the same options. The shunt of
# 2 GOhm on every node adds 0.18 nA at mid-rail, under a tenth of the pump's own
# leakage. At 10 GOhm the ring and counter found no operating point together at ff.
OPTIONS = ".option rshunt=2e9"


# Lines of an ngspice log that make its results worthless. ASAP7 runs can abort
# with exit code 0, so the log is read as well as the exit code.
FATAL = re.compile(
    r"^\s*(Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:|simulation\(s\) aborted|"
    r"interrupted due to error|Timestep too small|no such command|"
    r"Unable to open input file|Too (few|many) parameters for subcircuit|"
    r"is not a valid .* line, ignored|^Undefined parameter|could not find a valid modelname",
    re.M,
)


def environment_files():
    """The corner's model header and the cells' netlist, as signoff hands them to a command bench."""
    try:
        header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
    except KeyError as missing:
        raise SimulationError(f"{missing.args[0]} is not set: run the bench through 'signoff sim' or 'signoff run'")
    for path in (header, netlist):
        if not path.is_file():
            raise SimulationError(f"{path} does not exist")
    return header, netlist


def work_folder():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/bench"))
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def corner_parameter(name, default=None):
    value = os.environ.get(f"SIGNOFF_{name.upper()}", default)
    if value is None:
        raise SimulationError(f"SIGNOFF_{name.upper()} is not set")
    return float(value)


def check_log(text, what):
    found = [line.strip() for line in text.splitlines() if FATAL.search(line)]
    if found:
        raise SimulationError(f"{what}: {found[0][:200]}")


def run(body, name, folder=None, timeout_s=1800):
    """Run a deck body after the corner's header and the cells, and return its log.

    The body holds sources, instances, analyses and a .control block that writes
    its waveforms with wrdata. Any error line, abort or non-zero exit raises.
    """
    header, netlist = environment_files()
    folder = Path(folder or work_folder())
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(f"* {name}\n.include \"{header}\"\n.include \"{netlist}\"\n{body}\n.end\n")
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                              timeout=timeout_s)
    except FileNotFoundError:
        raise SimulationError("ngspice is not on PATH")
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{name}: ngspice ran past {timeout_s} s")
    text = done.stdout + done.stderr
    log.write_text(text)
    check_log(text, name)
    if done.returncode != 0:
        raise SimulationError(f"{name}: ngspice exit code {done.returncode}")
    return text


def run_waves(body, name, signals, folder=None, timeout_s=1800, after=()):
    """Run a transient deck and return {signal: array} with 'time', from one wrdata file.

    after holds control lines run after the transient.
    """
    folder = Path(folder or work_folder())
    data = folder / f"{name}.dat"
    data.unlink(missing_ok=True)
    control = "\n".join([
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        "run",
        *after,
        f"wrdata {data.name} " + " ".join(signals),
        ".endc",
    ])
    text = run(f"{body}\n{control}", name, folder, timeout_s)
    if not data.is_file():
        raise SimulationError(f"{name}: ngspice wrote no waveforms")
    return read_wrdata(data), text


def measures(text):
    """{name: value} of the '.meas' results in a log; a failed measure raises."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"\s*(\w+)\s*=\s*(failed|[-+0-9.eE]+)(\s|$)", line)
        if match:
            if match[2] == "failed":
                raise SimulationError(f"the measure {match[1]} failed")
            found[match[1].lower()] = float(match[2])
    return found


# ------------------------------------------------------------------------------
# Slow gate of the ring's tail at the start of a transient
# ------------------------------------------------------------------------------

def slow_gate_op(node):
    """Control lines of the operating point that prints the slow gate's DC value.

    It is the initial point of a transient of two picoseconds, so the deck's .ic
    lines bind it as they bind the ring run's own start. A plain op takes them
    only as a guess.
    """
    return ["tran 1p 2p", f"let slow_gate_dc = v({node})[0]", "print slow_gate_dc"]


def slow_gate_start(node):
    """Control lines after a transient that print the slow gate at its first point."""
    return [f"let slow_gate_start = v({node})[0]", "print slow_gate_start"]


def printed_values(text, names):
    """{name: value} of vectors that the log prints as 'name = value'; each name exactly once."""
    found = {}
    for name in names:
        values = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)\s*$", text)
        if len(values) != 1:
            raise SimulationError(f"the log holds {len(values)} values of {name}, not one")
        try:
            found[name] = float(values[0])
        except ValueError:
            raise SimulationError(f"{name} is not a number: {values[0]!r}")
        if not math.isfinite(found[name]):
            raise SimulationError(f"{name} is not finite")
    return found


def slow_gate_start_mv(text):
    """The slow gate at the start of the transient less its DC value with the enable high, in mV, from a log."""
    found = printed_values(text, ("slow_gate_dc", "slow_gate_start"))
    return (found["slow_gate_start"] - found["slow_gate_dc"]) * 1e3


def print_cpu_time():
    """The bench's ngspice CPU time, printed as a figure for the datasheet's table of bench times."""
    print(f"bench_cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.1f}", flush=True)
