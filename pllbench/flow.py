# ------------------------------------------------------------------------------
# flow.py: ORFS asap7 flow and routed timing of pll_ctrl
# ------------------------------------------------------------------------------

import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import tempfile
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

CONFIG         = ROOT / "flow" / "config.mk"
SDC            = ROOT / "flow" / "pll_ctrl.sdc"
TIMING_SCRIPT  = ROOT / "flow" / "timing.tcl"
BUILD          = ROOT / "build" / "flow"
RESULTS        = BUILD / "results" / "asap7" / "pll_ctrl" / "base"
LOGS           = BUILD / "logs" / "asap7" / "pll_ctrl" / "base"

CORNERS        = {"slow": "SLOW_LIB_FILES", "fast": "FAST_LIB_FILES"}
POWER_LIBERTY  = "TC_NLDM_LIB_FILES"
INPUT_ACTIVITY = 0.1        # transitions per REF cycle on every input but the clocks
THREADS        = 2
FLOW_LIMIT     = 1800       # s, whole ORFS flow
STA_LIMIT      = 300        # s, one OpenSTA session

TIME_UNITS_NS  = {"fs": 1e-6, "ps": 1e-3, "ns": 1.0, "us": 1e3}
NUMBER         = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FlowBenchError(RuntimeError):
    pass


def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise FlowBenchError(f"{path} is missing")
    return path.read_text()


# ------------------------------------------------------------------------------
# Report parsing
# ------------------------------------------------------------------------------

def time_unit_ns(text):
    """Nanoseconds in one time unit of an OpenSTA report_units listing."""
    found = re.findall(rf"^\s*time\s+({NUMBER})?\s*(fs|ps|ns|us)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise FlowBenchError(f"report_units gave {len(found)} time lines")
    scale, unit = found[0]
    return float(scale or 1.0) * TIME_UNITS_NS[unit]


def worst_slack(text, kind):
    """The slack of 'worst slack max|min VALUE' from report_worst_slack."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if len(lines) != 1:
        raise FlowBenchError(f"report_worst_slack -{kind} gave {len(lines)} lines, not one")
    match = re.fullmatch(rf"worst slack {kind} ({NUMBER})", lines[0])
    if not match:
        raise FlowBenchError(f"report_worst_slack -{kind}: unparsed line {lines[0]!r}")
    value = float(match.group(1))
    if not math.isfinite(value) or abs(value) >= 1e20:
        raise FlowBenchError(f"report_worst_slack -{kind} gave {lines[0]!r}: no constrained path")
    return value


def unconstrained_endpoints(text):
    """Endpoint count of check_setup -verbose -unconstrained_endpoints, framed by begin and end lines."""
    lines = [line.rstrip() for line in text.splitlines() if line.strip()]
    if not lines or lines[0].strip() != "begin check_setup -unconstrained_endpoints":
        raise FlowBenchError("the unconstrained-endpoint report has no begin line")
    if lines[-1].strip() != "end check_setup":
        raise FlowBenchError("the unconstrained-endpoint report has no end line, so check_setup did not finish")
    body = lines[1:-1]
    if not body:
        return 0
    match = re.fullmatch(r"Warning: There (?:is|are) (\d+) unconstrained endpoints?\.", body[0].strip())
    if not match:
        raise FlowBenchError(f"unconstrained-endpoint report: unparsed line {body[0].strip()!r}")
    count = int(match.group(1))
    listed = body[1:]
    for line in listed:
        if not line.startswith(" ") or len(line.split()) != 1:
            raise FlowBenchError(f"unconstrained-endpoint report: unparsed line {line.strip()!r}")
    if len(listed) != count:
        raise FlowBenchError(f"check_setup counts {count} unconstrained endpoints but lists {len(listed)}")
    return count


def path_delay(text):
    """(startpoint, endpoint, delay) of one report_checks path: its delays from the launch edge to the data.

    The delays are summed, because the time column carries the edge (2000 ps for a falling-edge launch)
    at single precision, and the sum is checked against that column.
    """
    start = re.search(r"^Startpoint: (\S+)", text, re.MULTILINE)
    end = re.search(r"^Endpoint: (\S+)", text, re.MULTILINE)
    if not (start and end):
        raise FlowBenchError("path report has no startpoint or endpoint")
    lines = text.splitlines()
    edge_line = rf"\s*{NUMBER}\s+({NUMBER})\s+clock \S+ \((?:rise|fall) edge\)\s*"
    edges = [index for index, line in enumerate(lines) if re.fullmatch(edge_line, line)]
    if not edges:
        raise FlowBenchError("path report has no launch clock edge")
    arrivals = [index for index, line in enumerate(lines)
                if index > edges[0] and re.fullmatch(rf"\s*{NUMBER}\s+data arrival time\s*", line)]
    if not arrivals:
        raise FlowBenchError("path report has no data arrival time")
    delays = []
    for line in lines[edges[0] + 1:arrivals[0]]:
        if not line.strip():
            continue
        match = re.match(rf"\s*({NUMBER})\s+{NUMBER}\s+\S", line)
        if not match:
            raise FlowBenchError(f"path report: unparsed line {line.strip()!r}")
        delays.append(float(match.group(1)))
    delay = sum(delays)
    edge = float(re.fullmatch(edge_line, lines[edges[0]]).group(1))
    arrival = float(lines[arrivals[0]].split()[0])
    if abs(delay - (arrival - edge)) > 1e-3 + 1e-5 * abs(arrival):
        raise FlowBenchError(f"path delays add up to {delay}, not to the arrival {arrival} less the edge {edge}")
    if delay <= 0:
        raise FlowBenchError(f"path {start.group(1)} to {end.group(1)} arrives {delay} after its edge")
    return start.group(1), end.group(1), delay


def derate_percent(derated, plain, kind):
    """Derate in % of one path timed with and without the SDC's derate (late: above 1, early: below)."""
    start, end, with_derate = path_delay(derated)
    start_plain, end_plain, without = path_delay(plain)
    if (start, end) != (start_plain, end_plain):
        raise FlowBenchError(f"derate reports time different paths: {start} to {end}, {start_plain} to {end_plain}")
    ratio = with_derate / without
    if kind == "late":
        return 100.0 * (ratio - 1.0)
    if kind == "early":
        return 100.0 * (1.0 - ratio)
    raise ValueError(kind)


def total_power_w(text):
    """Total power in W from the Total row of OpenSTA's report_power."""
    if "Power (Watts)" not in text:
        raise FlowBenchError("power report has no column in watts")
    rows = re.findall(rf"^Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+{NUMBER}%\s*$",
                      text, re.MULTILINE)
    if len(rows) != 1:
        raise FlowBenchError(f"power report has {len(rows)} Total rows")
    internal, switching, leakage, total = map(float, rows[0])
    if total <= 0 or abs(internal + switching + leakage - total) > 1e-3 * total:
        raise FlowBenchError(f"power report Total row does not add up: {rows[0]}")
    return total


def clock_periods(text):
    """Period of each clock in report_clock_properties."""
    periods = {}
    for line in text.splitlines():
        match = re.fullmatch(rf"\s*(\S+)\s+({NUMBER})\s+{NUMBER}\s+{NUMBER}\s*", line)
        if match:
            periods[match.group(1)] = float(match.group(2))
    if not periods:
        raise FlowBenchError("clock report lists no clock")
    return periods


def cell_area(text):
    """(cells, area in µm²) of the logic, from the area report of timing.tcl."""
    cells = re.findall(r"^cells (\d+)\s*$", text, re.MULTILINE)
    area = re.findall(rf"^cell_area_um2 ({NUMBER})\s*$", text, re.MULTILINE)
    if len(cells) != 1 or len(area) != 1:
        raise FlowBenchError("area report has no single cells and cell_area_um2 line")
    if int(cells[0]) == 0 or float(area[0]) <= 0:
        raise FlowBenchError("area report counts no logic cell")
    return int(cells[0]), float(area[0])


def route_violations(log_text, metrics_text):
    """Violations after the detailed router's last pass, from its log, checked against its metrics."""
    if "Complete detail routing" not in log_text:
        raise FlowBenchError("the detailed routing log does not say that routing completed")
    counts = re.findall(r"Number of violations = (\d+)\.", log_text)
    if not counts:
        raise FlowBenchError("the detailed routing log has no violation count")
    count = int(counts[-1])
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as error:
        raise FlowBenchError(f"routing metrics are not readable JSON: {error}")
    recorded = metrics.get("detailedroute__route__drc_errors")
    if not isinstance(recorded, int):
        raise FlowBenchError("routing metrics have no detailedroute__route__drc_errors count")
    if recorded != count:
        raise FlowBenchError(f"the routing log ends at {count} violations, its metrics record {recorded}")
    return count


def liberty_list(text, name):
    """Files of NAME from the output of the flow's make print-NAME."""
    found = [line[len(name) + 2:].split() for line in text.splitlines() if line.startswith(f"{name}: ")]
    if len(found) != 1 or not found[0]:
        raise FlowBenchError(f"make print-{name} gave no file list")
    return found[0]


def worst(values, pick):
    """(corner, value) of the worse corner; pick is min for slack and derate, max for counts."""
    if not values:
        raise FlowBenchError("no corner was timed")
    corner = pick(values, key=values.get)
    return corner, values[corner]


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def flow_environment(scratch):
    environment = dict(os.environ)
    if not environment.get("FLOW_HOME"):
        raise FlowBenchError("FLOW_HOME is not set")
    # Yosys's abc hangs on a long TMPDIR or where TERM is unset or dumb
    environment["TMPDIR"] = scratch
    if environment.get("TERM", "dumb") == "dumb":
        environment["TERM"] = "xterm"
    return environment


def make_command(environment, *targets):
    return ["make", "-f", str(Path(environment["FLOW_HOME"]) / "Makefile"), f"DESIGN_CONFIG={CONFIG}", *targets]


def run_logged(command, environment, log_file, limit):
    try:
        with open(log_file, "w") as log:
            run = subprocess.run(command, cwd=ROOT, env=environment, stdout=log, stderr=subprocess.STDOUT,
                                 timeout=limit)
    except subprocess.TimeoutExpired:
        raise FlowBenchError(f"{Path(command[0]).name} ran past {limit} s (log {log_file})")
    if run.returncode != 0:
        tail = "\n".join(Path(log_file).read_text().splitlines()[-20:])
        raise FlowBenchError(f"{' '.join(command[:4])} failed with code {run.returncode} (log {log_file}):\n{tail}")


def run_flow(folder, environment):
    if BUILD.exists():
        shutil.rmtree(BUILD)
    run_logged(make_command(environment), environment, folder / "flow.log", FLOW_LIMIT)
    for name in ("6_final.odb", "6_final.spef"):
        if not (RESULTS / name).is_file():
            raise FlowBenchError(f"the flow left no {name}")


def liberty_files(environment, name):
    command = make_command(environment, "-s", f"print-{name}")
    run = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True, timeout=STA_LIMIT)
    if run.returncode != 0:
        raise FlowBenchError(f"make print-{name} failed: {run.stderr.strip()}")
    files = liberty_list(run.stdout, name)
    for path in files:
        if not Path(path).is_file():
            raise FlowBenchError(f"{name} lists {path}, which is missing")
    return files


def run_session(folder, environment, mode, liberty):
    reports = folder / "sta" / mode
    if reports.exists():
        shutil.rmtree(reports)
    session = dict(environment)
    session.update(FLOW_MODE="power" if mode == "typical" else "timing",
                   FLOW_REPORTS=str(reports),
                   FLOW_LIBERTY=" ".join(liberty),
                   FLOW_ODB=str(RESULTS / "6_final.odb"),
                   FLOW_SPEF=str(RESULTS / "6_final.spef"),
                   FLOW_SDC=str(SDC),
                   FLOW_INPUT_ACTIVITY=str(INPUT_ACTIVITY))
    if shutil.which("openroad") is None:
        raise FlowBenchError("openroad is not on PATH")
    command = ["openroad", "-no_init", "-exit", "-threads", str(THREADS), str(TIMING_SCRIPT)]
    run_logged(command, session, folder / f"sta_{mode}.log", STA_LIMIT)
    return reports


def time_corner(reports):
    unit = time_unit_ns(read_report(reports / "units.rpt"))
    figures = {
        "setup": worst_slack(read_report(reports / "setup.rpt"), "max") * unit,
        "hold": worst_slack(read_report(reports / "hold.rpt"), "min") * unit,
        "unconstrained": unconstrained_endpoints(read_report(reports / "unconstrained.rpt")),
    }
    for kind in ("late", "early"):
        figures[f"derate_{kind}"] = derate_percent(read_report(reports / f"derate_{kind}_on.rpt"),
                                                   read_report(reports / f"derate_{kind}_off.rpt"), kind)
    figures["cells"], figures["area"] = cell_area(read_report(reports / "area.rpt"))
    return figures


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "work" / "flow").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    scratch = tempfile.mkdtemp(prefix="fl", dir="/tmp")
    started = time.time()
    try:
        environment = flow_environment(scratch)
        run_flow(folder, environment)
        flow_seconds = time.time() - started

        corners = {}
        for corner, name in CORNERS.items():
            reports = run_session(folder, environment, corner, liberty_files(environment, name))
            corners[corner] = time_corner(reports)
        reports = run_session(folder, environment, "typical", liberty_files(environment, POWER_LIBERTY))
        power = total_power_w(read_report(reports / "power.rpt"))
        periods = clock_periods(read_report(reports / "clocks.rpt"))
        if periods.get("FB") != periods.get("REF") or "REF" not in periods:
            raise FlowBenchError(f"the power session does not run FB at the reference rate: {periods}")

        violations = route_violations(read_report(LOGS / "5_2_route.log"), read_report(LOGS / "5_2_route.json"))
    except FlowBenchError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    finally:
        shutil.rmtree(scratch, ignore_errors=True)

    setup = {corner: figures["setup"] for corner, figures in corners.items()}
    hold = {corner: figures["hold"] for corner, figures in corners.items()}
    derate = {f"{kind}_{corner}": figures[f"derate_{kind}"]
              for corner, figures in corners.items() for kind in ("late", "early")}
    unconstrained = {corner: figures["unconstrained"] for corner, figures in corners.items()}
    setup_corner, setup_worst = worst(setup, min)
    hold_corner, hold_worst = worst(hold, min)
    derate_case, derate_least = worst(derate, min)
    _, unconstrained_most = worst(unconstrained, max)
    cells, area = corners["slow"]["cells"], corners["slow"]["area"]

    print(f"flow logs in {LOGS}, timing reports in {folder / 'sta'}")
    print(f"worst setup at {setup_corner}, worst hold at {hold_corner}, least derate {derate_case}")
    print(f"power at the typical Liberty with FB at the reference rate and input activity {INPUT_ACTIVITY} per REF cycle")
    for corner in corners:
        print(f"setup_slack_{corner}_ns = {setup[corner]:.4f}")
        print(f"hold_slack_{corner}_ns = {hold[corner]:.4f}")
        print(f"derate_late_{corner}_pct = {derate[f'late_{corner}']:.4f}")
        print(f"derate_early_{corner}_pct = {derate[f'early_{corner}']:.4f}")
        print(f"unconstrained_{corner} = {unconstrained[corner]}")
    print(f"setup_slack_ns = {setup_worst:.4f}")
    print(f"hold_slack_ns = {hold_worst:.4f}")
    # Six-digit path reports resolve the ratio to about 1e-4 %, well inside two decimals
    print(f"derate_pct = {derate_least:.2f}")
    print(f"unconstrained_endpoints = {unconstrained_most}")
    print(f"route_violations = {violations}")
    print(f"cells = {cells}")
    print(f"area_um2 = {area:.2f}")
    print(f"power_mw = {power * 1e3:.4f}")
    print(f"flow_wall_s = {flow_seconds:.0f}")
    print(f"bench_wall_s = {time.time() - started:.0f}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"bench_cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
