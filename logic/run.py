# ------------------------------------------------------------------------------
# run.py: build pll_ctrl in Icarus and run a cocotb module
# ------------------------------------------------------------------------------

import os
import shutil
import sys
from contextlib import contextmanager
from pathlib import Path

ROOT      = Path(__file__).resolve().parent.parent
SOURCES   = [ROOT / "rtl" / "pll_ctrl.sv"]
TOPLEVEL  = "pll_ctrl"
TIMESCALE = ("1ns", "1ps")
TOOLS     = ("iverilog", "vvp", "timeout")

# One thread for every numerical library the model pulls in
SINGLE_CORE = {name: "1" for name in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS")}

# Icarus applies a write at once, so cocotb need not queue each one for a later phase.
SIMULATOR = {"COCOTB_TRUST_INERTIAL_WRITES": "1"}

_built = {}


class RunError(RuntimeError):
    pass


def default_build_dir():
    folder = os.environ.get("SIGNOFF_DIR")
    return Path(folder) / "sim_build" if folder else ROOT / "build" / "logic"


@contextmanager
def _environment(values):
    saved = {name: os.environ.get(name) for name in values}
    os.environ.update(values)
    try:
        yield
    finally:
        for name, value in saved.items():
            if value is None:
                os.environ.pop(name, None)
            else:
                os.environ[name] = value


def _runner():
    for tool in TOOLS:
        if shutil.which(tool) is None:
            raise RunError(f"{tool} is not on PATH")
    for source in SOURCES:
        if not source.is_file():
            raise RunError(f"{source} is missing")
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as error:
        raise RunError(f"cocotb is not installed: {error}")
    return get_runner("icarus")


def build(build_dir):
    """Compile the controller into build_dir once for this process."""
    build_dir = Path(build_dir).resolve()
    if build_dir in _built:
        return _built[build_dir]
    runner = _runner()
    build_dir.mkdir(parents=True, exist_ok=True)
    log = build_dir / "build.log"
    try:
        with _environment(SINGLE_CORE):
            runner.build(sources=SOURCES, hdl_toplevel=TOPLEVEL, build_dir=build_dir, timescale=TIMESCALE,
                         always=True, log_file=log)
    except (RuntimeError, SystemExit, OSError) as error:
        raise RunError(f"the build of {TOPLEVEL} failed ({error}):\n{_tail(log)}")
    if not (build_dir / "sim.vvp").is_file():
        raise RunError(f"the build left no {build_dir / 'sim.vvp'}")
    _built[build_dir] = runner
    return runner


def run_cocotb(test_module, build_dir=None, environment=None, testcase=None, timeout_s=600, log_file=None):
    """Run a cocotb module of logic/ against the controller and return the path of its results.xml.

    The simulator's output goes to log_file, by default beside the results.
    """
    build_dir = Path(build_dir or default_build_dir()).resolve()
    runner = build(build_dir)
    results = build_dir / f"{test_module}.results.xml"
    log_file = Path(log_file or build_dir / f"{test_module}.log")
    results.unlink(missing_ok=True)

    # The runner hands its own sys.path to the simulator's Python.
    for folder in (ROOT / "logic", ROOT):
        if str(folder) not in sys.path:
            sys.path.insert(0, str(folder))

    # The runner copies os.environ over its own extra_env, so the values go there.
    values = dict(SINGLE_CORE) | SIMULATOR
    values.update({name: str(value) for name, value in (environment or {}).items()})
    values["SIM_CMD_PREFIX"] = f"timeout --kill-after=10 {int(timeout_s)}"
    try:
        with _environment(values):
            runner.test(test_module=test_module, hdl_toplevel=TOPLEVEL, build_dir=build_dir,
                        test_dir=build_dir, testcase=testcase, results_xml=str(results),
                        timescale=TIMESCALE, log_file=log_file)
    except (RuntimeError, SystemExit) as error:
        if not results.is_file():
            raise RunError(f"{test_module} did not run to the end ({error}), see {log_file}:\n{_tail(log_file)}")
    if not results.is_file():
        raise RunError(f"{test_module} left no {results.name}, see {log_file}:\n{_tail(log_file)}")
    return results


def _tail(path, lines=20):
    if not path.is_file():
        return ""
    return "\n".join(path.read_text(errors="replace").splitlines()[-lines:])
