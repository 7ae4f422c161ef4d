# ------------------------------------------------------------------------------
# logic.py: logic bench, reset test and cocotb cases of pll_ctrl
# ------------------------------------------------------------------------------

import os
import re
import resource
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from logic.run import RunError, run_cocotb  # noqa: E402

CONTROLLER   = ROOT / "rtl" / "pll_ctrl.sv"
RESET_TEST   = ROOT / "logic" / "reset_test.sv"
BENCH        = "test_pll_ctrl"
RESET_LIMIT  = 120          # s, reset test
BENCH_LIMIT  = 900          # s, cocotb cases

RESET_LINE = re.compile(r"^\s*reset_unknowns\s*=\s*(.*?)\s*$")


class LogicBenchError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Parsing
# ------------------------------------------------------------------------------

def reset_unknowns(text):
    """The count printed by the reset test as reset_unknowns = N."""
    values = [match.group(1) for match in map(RESET_LINE.match, text.splitlines()) if match]
    if not values:
        raise LogicBenchError("the reset test printed no reset_unknowns line")
    if len(values) > 1:
        raise LogicBenchError(f"the reset test printed {len(values)} reset_unknowns lines")
    if not re.fullmatch(r"\d+", values[0]):
        raise LogicBenchError(f"the reset test printed reset_unknowns = {values[0]!r}, not a count")
    return int(values[0])


def read_cases(path):
    """(name, passed, seconds) of every case in a cocotb results.xml."""
    path = Path(path)
    if not path.is_file():
        raise LogicBenchError(f"{path} is missing")
    if path.stat().st_size == 0:
        raise LogicBenchError(f"{path} is empty")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise LogicBenchError(f"{path} is not readable XML: {error}")
    if root.tag not in ("testsuites", "testsuite"):
        raise LogicBenchError(f"{path} holds <{root.tag}>, not cocotb results")
    cases = []
    for case in root.iter("testcase"):
        name = case.get("name")
        if not name:
            raise LogicBenchError(f"{path} has a test case without a name")
        try:
            seconds = float(case.get("time", "0"))
        except ValueError:
            raise LogicBenchError(f"{path}: case {name} has time {case.get('time')!r}")
        # A skipped case did not check anything, so it counts as failed.
        passed = not any(case.find(tag) is not None for tag in ("failure", "error", "skipped"))
        cases.append((name, passed, seconds))
    if not cases:
        raise LogicBenchError(f"{path} holds no test case")
    return cases


def failures(cases):
    return sum(1 for _, passed, _ in cases if not passed)


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def run_reset_test(folder):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise LogicBenchError(f"{tool} is not on PATH")
    for source in (RESET_TEST, CONTROLLER):
        if not source.is_file():
            raise LogicBenchError(f"{source.relative_to(ROOT)} is missing")
    image = folder / "reset_test.vvp"
    commands = (["iverilog", "-g2012", "-o", str(image), str(RESET_TEST), str(CONTROLLER)],
                ["vvp", "-n", str(image)])
    output = ""
    for command in commands:
        try:
            run = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=RESET_LIMIT)
        except subprocess.TimeoutExpired:
            raise LogicBenchError(f"{command[0]} ran past {RESET_LIMIT} s")
        output = run.stdout + run.stderr
        (folder / f"reset_test.{command[0]}.log").write_text(output)
        if run.returncode != 0:
            raise LogicBenchError(f"{command[0]} failed with code {run.returncode}:\n{output.strip()}")
    return reset_unknowns(output)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "work" / "logic").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    started = time.time()
    try:
        unknowns = run_reset_test(folder)
        results = run_cocotb(BENCH, folder / "sim_build", {}, timeout_s=BENCH_LIMIT, log_file=folder / "cocotb.log")
        cases = read_cases(results)
    except (LogicBenchError, RunError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    width = max(len(name) for name, _, _ in cases)
    for name, passed, seconds in cases:
        print(f"{name:<{width}}  {'pass' if passed else 'fail'}  {seconds:6.1f} s")
    print(f"cocotb log in {folder / 'cocotb.log'}, {time.time() - started:.0f} s in all")
    print(f"failures = {failures(cases)}")
    print(f"cases = {len(cases)}")
    print(f"reset_unknowns = {unknowns}")
    print(f"bench_cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
