# ------------------------------------------------------------------------------
# loop.py: calibration and closed loop on transistors
# ------------------------------------------------------------------------------

import argparse
import math
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

from pllmodel.loop import Loop
from pllmodel.parameters import BANDS, ParameterError, Parameters

from . import blocks, ring, spice
from .edges import lock_figures, phase_errors, spur_dbc, spur_from_phase
from .measure import MeasureError, crossings, frequency

ROOT = Path(__file__).resolve().parent.parent
STAND_IN_FILE = ROOT / "spice" / "pll_standin.spice"

# ------------------------------------------------------------------------------
# Loop plan
# ------------------------------------------------------------------------------

F_REF        = 250e6
T_REF        = 1 / F_REF
N_LOOP       = int(os.environ.get("LOOP_N", "16"))   # make loop N=8 sets LOOP_N; the rows run at 16
M_BAND       = 256          # reference cycles a band count
M_TRIM       = 1024         # reference cycles a trim count
R_RATIO      = 5e3 / 4e3    # R_th over the filter resistor
I_RATIO      = 15e-6 / 2.5e-6  # I_t over the pump's unit current
FC_TARGET    = 5.3e6        # open-loop crossover
CODE_LIMITS  = (1, 31)

# The trim constant is code times delta count. Only ratios and counts remain in it.
K_TRIM = round(2 * M_TRIM * T_REF * I_RATIO * R_RATIO * 2 * math.pi * FC_TARGET)

STEP_TIME    = 100e-9
STEP_SIZE    = 100e-12
RUN_TIME     = 500e-9
MAX_STEP     = 2e-12
STANDIN_STEP = 3e-12        # stand-in ring: 0.3 ps from the 2 ps run over the step, 4 ps loses the step at ff
EDGE_TIME    = 25e-12       # reference source edges
PHASE_LOAD   = 20e-15       # external load on each clock output
FLAG_LOAD    = 1e-15        # controller input on PHASE_FLAG
SETTLE_TIME  = 2e-9         # ring start before a count
COUNT_TIME   = 4e-9         # ring edges counted after it
START_LIMIT  = 10e-12       # phase error at a loop run's first REF edge
RING_ON      = 60e-12       # ring enable in the core decks
RING_LEAD    = 10e-9        # ring enable ahead of the first counted REF edge
OPEN_STOP    = 19e-9        # second open-loop run, two FB edges after OPEN_SETTLED with the counter held until 3.5 ns
OPEN_FIRST   = 13e-9        # first open-loop run, whose frequency only places the second within 0.01%
OPEN_SETTLED = 8e-9         # ring frequency and counter delay read after this
ALIGN_STOP   = 10e-9        # run that finds the first FB edge
PUMP_ON      = 3e-9         # PFD and pump enabled once the held counter has cleared FB
GATE_HOLD    = PUMP_ON      # the core decks hold the tail's slow gate at its DC value until the pump's enable
GATE_HOLD_S  = 1.0          # conductance of that hold: 0.1 ns on the filter's 100 pF
HOLD_RELEASE = 3.5e-9       # counter held from the operating point until then
START_SHARE  = 4.5 / 16     # stand-in's phase past its FB fall at time zero, share of the division
CYCLES       = 10
CYCLE_OFFSET = 60e-12       # reference step that starts the counted cycles
AGREEMENT_LIMIT = 20.0      # % of CYCLE_OFFSET, model against the transistor cycles

# Tail of the step: error = offset + amplitude exp(-(t - TAIL_START) / tau), with tau held between
# TAIL_BOUNDS times the filter's R C1. The loop's fast modes (about 30 ns) are gone by TAIL_START.
TAIL_START   = STEP_TIME + 150e-9
TAIL_BOUNDS  = (0.5, 1.5)
TAIL_LEAST   = 20           # REF edges in the fit
FILTER_RC1   = 4e3 * 72e-12

SHUNT = spice.OPTIONS
CORE_SLOW_GATE = "xcore.xtail.ng"
SLOW_FILTER_RC = 25e3 * 100e-12   # RF times CF of pll_tail, before res_scale and cap_scale

# The loop bench runs the preset only off or at its trim levels, so the release DAC stays at code 0.
RELEASE_DAC_OFF = {name: 0 for name in ("D0", "D1", "D2", "D3", "D4", "DNEG")}

CELLS = ["pll_bias", "pll_refbuf", "pll_pfd", "pll_cp", "pll_lf", "pll_preset", "pll_tail", "pll_vco", "pll_buf", "pll_div"]


class LoopError(RuntimeError):
    pass


# Cells swapped for their stand-ins on the development bench
STAND_INS = set()

# Slow gate of the ring's tail: its DC value with EN high for each operating point run, and its
# distance from it at the start of each ring run, in mV
SLOW_GATE_DC = {}
SLOW_GATE_STARTS = {}


# ngspice CPU time of each run, in s
RUN_CPU = {}


def timed(name, call, *args, **kwargs):
    """call(*args, **kwargs), with the CPU time of the ngspice runs that it starts recorded under name."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    result = call(*args, **kwargs)
    RUN_CPU[name] = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    print(f"# {name}: {RUN_CPU[name]:.1f} s of ngspice CPU", flush=True)
    return result


def cell(name):
    return f"beh_{name}" if name in STAND_INS else name


def stand_in_include():
    return f'.include "{STAND_IN_FILE}"' if STAND_INS else ""


# ------------------------------------------------------------------------------
# Counting, as the controller does it
# ------------------------------------------------------------------------------

def count(frequency_hz, divide, cycles):
    """Divided-clock edges counted over a number of reference cycles."""
    if frequency_hz <= 0 or divide <= 0:
        raise LoopError("count needs a positive frequency and ratio")
    return math.floor(frequency_hz / divide * cycles * T_REF)


def band_search(count_of_band, target=M_BAND):
    """Binary search over four band bits, then the neighbouring band; the band whose count is nearer target wins.

    count_of_band(band) returns the divided-clock count over M_BAND reference cycles.
    Returns (band, {band: count}).
    """
    counts, band = {}, 0
    for bit in (8, 4, 2, 1):
        trial = band | bit
        counts[trial] = count_of_band(trial)
        if counts[trial] <= target:
            band = trial
    if band not in counts:
        counts[band] = count_of_band(band)
    neighbour = band + 1 if counts[band] < target else band - 1
    if 0 <= neighbour <= 15:
        counts[neighbour] = count_of_band(neighbour)
        if abs(counts[neighbour] - target) < abs(counts[band] - target):
            band = neighbour
    return band, counts


def trim_code(delta_count):
    """(pump code, fault): K over delta count rounded half up, as the controller does, clamped to the code range."""
    if delta_count <= 0:
        return CODE_LIMITS[0], "no tuning"
    code = (2 * K_TRIM + delta_count) // (2 * delta_count)
    if code < CODE_LIMITS[0] or code > CODE_LIMITS[1]:
        return min(max(code, CODE_LIMITS[0]), CODE_LIMITS[1]), "trim range"
    return code, ""


def bits(value, width, names):
    return {f"{names}{index}": (value >> index) & 1 for index in range(width)}


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def supplies(codes):
    lines = ["Vdd vdd 0 {vdd}"]
    for name, level in codes.items():
        lines.append(f"V{name.lower()} {name.lower()} 0 {{{level}*vdd}}")
    return lines


def dummy_text():
    """The counter's clock input dummy, as pll_core defines it."""
    text = (ROOT / "spice" / "pll_core.spice").read_text()
    match = re.search(r"(?ms)^\.subckt\s+pll_div_clock_dummy\b.*?^\.ends\b.*?$", text)
    if not match:
        raise LoopError("pll_core.spice holds no pll_div_clock_dummy")
    return match[0]


def core_text():
    """pll_core, with the blocks in STAND_INS swapped for their stand-ins."""
    text = (ROOT / "spice" / "pll_core.spice").read_text()
    for name in STAND_INS:
        text = re.sub(rf"(?m)^(x\S+\s.*\s){name}\s*$", rf"\g<1>beh_{name}", text)
    return text


# With a 5 ps cap on the time step ngspice loses the step at a reference edge
# (trouble at the reference driver), so every loop run is held to 2 ps.

# Stimuli are smooth expressions of time with no breakpoints. A PWL or PULSE
# breakpoint that lands within rounding of a regular time point makes ngspice
# stop with a time step of 1e-24 s while the ring runs.

def smooth_step(start, width=EDGE_TIME):
    """Expression rising from 0 to 1 around start, 10 to 90% in about width."""
    return f"0.5*(1+tanh((time-{start:.6e})/{width / 2.2:.6e}))"


def reference_expression(first_edge, step_time, step_size):
    """The reference as a B-source expression: 50% duty, real edges, a phase step at step_time.

    Every edge at or after step_time moves by step_size. The move is made in the
    middle of the low half-period before, so the level does not change, and the
    reference stays low until a quarter period before its first edge.
    """
    sharpness = 2.2 * T_REF / (2 * math.pi * EDGE_TIME)
    quiet = first_edge + math.ceil((step_time - first_edge) / T_REF - 1e-6) * T_REF - T_REF / 4
    shift = f"{step_size:.6e}*{smooth_step(quiet, T_REF / 8)}"
    phase = f"2*pi*(time-{first_edge:.6e}-{shift})/{T_REF:.6e}"
    gate = smooth_step(first_edge - T_REF / 4, T_REF / 8)
    return f"{{vdd}}*{gate}*0.5*(1+tanh({sharpness:.4f}*sin({phase})))"


def reference_source(first_edge, step_time, step_size):
    """The bench's reference: the expression into two kit inverters, whose output is the source impedance.

    A resistor from an ideal source into the reference buffer's gate made a node
    of 0.1 ps that stopped trapezoidal integration on the reference edge.
    """
    expression = reference_expression(first_edge, step_time, step_size).replace("{vdd}", "v(vdd)")
    return "\n".join([
        f"Bref ref_drive 0 V = {expression}",
        "Nref_p1 ref_mid ref_drive vdd vdd pmos_lvt l=20n nfin=4",
        "Nref_n1 ref_mid ref_drive 0 0 nmos_lvt l=20n nfin=3",
        "Nref_p2 ref ref_mid vdd vdd pmos_lvt l=20n nfin=8",
        "Nref_n2 ref ref_mid 0 0 nmos_lvt l=20n nfin=6",
        "Cwire_ref_mid ref_mid 0 {0.15f*wire_scale}",
        "Cwire_ref ref 0 {0.15f*wire_scale}",
    ])


def core_deck(codes, reference, vctrl, filter_node, stop, pump_on=False, max_step=MAX_STEP):
    """The whole core in its bench: supply, codes, reference, clock loads, VCTRL preset.

    The counter's latches can solve at the operating point with FB high, and a
    PFD enabled there starts with DN on, which took 5 to 6 mV off VCTRL at tt
    and ff. The counter is therefore held from the operating point until
    HOLD_RELEASE, and the PFD and pump, off throughout in the open-loop runs,
    are enabled at PUMP_ON, after the held counter has cleared FB and before
    its first edge. The pump gives its full charge from the first cycle after
    its enable (the pump bench's enable_cycle1_pct). A run that closes the loop
    takes its first FB edge from a run of the same deck (first_feedback).
    """
    names = ["B0", "B1", "B2", "B3", "T0", "T1", "T2", "T3", "T4", "N0", "N1", "N2", "N3", "N4"]
    levels = {name: codes[name] for name in names}
    levels |= {"EN_BIAS": 1, "EN_PRESET": 0, "SEL_LO": 0, "SEL_HI": 0} | RELEASE_DAC_OFF
    if not pump_on:
        levels["EN_PUMP"] = 0
    lines = [core_text(), stand_in_include()] + supplies(levels)
    if pump_on:
        lines.append(f"Ben_pump en_pump 0 V = v(vdd)*{smooth_step(PUMP_ON)}")
    lines += [
        f"Ben_vco en_vco 0 V = v(vdd)*{smooth_step(RING_ON)}",
        f"Bhold hold 0 V = v(vdd)*(1 - {smooth_step(HOLD_RELEASE)})",
        reference,
        "xcore vdd 0 ref en_bias en_vco en_pump en_preset sel_lo sel_hi d0 d1 d2 d3 d4 dneg hold 0"
        " b0 b1 b2 b3 t0 t1 t2 t3 t4"
        " n0 n1 n2 n3 n4 clk0 clk90 clk180 clk270 fb phase_flag pll_core",
    ]
    for phase in ("clk0", "clk90", "clk180", "clk270"):
        lines.append(f"Cload_{phase} {phase} 0 {{{PHASE_LOAD}*cap_scale + 0.15f*wire_scale}}")
    lines.append(f"Cload_phase_flag phase_flag 0 {{{FLAG_LOAD}*cap_scale}}")
    lines.append(SHUNT)
    lines.append(f".ic v(xcore.vctrl)={vctrl:.6f} v(xcore.xlf.{filter_node})={vctrl:.6f}")
    lines.append(f".tran 1p {stop:.4e} 0 {max_step:.3e}")
    return "\n".join(lines)


def operating_point_body(body, replace):
    """The deck body for the slow gate's operating point: each line that starts with a key of replace
    becomes its value, and the transient is dropped."""
    lines, found = [], set()
    for line in body.splitlines():
        if line.startswith(".tran"):
            continue
        for start, changed in replace.items():
            if line.startswith(start):
                if start in found:
                    raise LoopError(f"the deck holds more than one line that starts with {start!r}")
                found.add(start)
                line = changed
        lines.append(line)
    missing = set(replace) - found
    if missing:
        raise LoopError(f"the deck holds no line that starts with {sorted(missing)[0]!r}")
    return "\n".join(lines)


def gate_hold(node, value, until=GATE_HOLD, conductance=GATE_HOLD_S):
    """A bench source that holds the slow gate at value until the given time, then lets it go.

    The ring's enable lifts VGM from 0 to about 0.24 V within 0.5 ns, and the
    output device's gate-drain capacitance kicks the slow gate by about 34 uV
    at tt, which then relaxes over the filter's 2.5 us and makes the ring creep
    by about -15 ppm per 100 ns (open core at a held VCTRL, tt). In the product
    the controller calibrates for tens of microseconds with the ring running
    before it releases the loop, so the kick is long gone. The hold stands in
    for that time, and lets go as the PFD and pump are enabled.
    """
    return f"Bslow_gate_hold {node} 0 I = {conductance:g}*(v({node}) - {value:.9f})*(1 - {smooth_step(until)})"


def run_ring(body, name, signals, folder, node, op_body, key=None, timeout_s=1800, hold=False):
    """run_waves of a deck with the ring's tail, its slow gate started at its DC value with EN high.

    The DC value comes from op_body, a deck of its own that is run once for
    each key (once for each run without one), and binds the slow gate through
    .ic. The controller keeps the filter's resistor bypassed only through the
    start step and runs tens of microseconds with it in before the release, so
    the slow gate has settled there. The transient's own operating point has EN
    low and the bypass closed, which would start the slow gate at the filter's
    input, above its settled value by the drop of the output device's gate
    current across the resistor, and the ring would creep with the 2.5 us
    filter. A zero-volt source in the ring deck's enable cost its transient the
    operating point at ss, -40 C, so the enable is left as it was. A tail
    stand-in has no slow gate.
    """
    if "pll_tail" in STAND_INS:
        return timed(name, spice.run_waves, body, name, signals, folder, timeout_s)
    key = key or name
    if key not in SLOW_GATE_DC:
        control = "\n".join([".control", *spice.slow_gate_op(node), ".endc"])
        found = spice.printed_values(timed(f"{name}_op", spice.run, f"{op_body}\n{control}", f"{name}_op", folder),
                                     ("slow_gate_dc",))
        SLOW_GATE_DC[key] = found["slow_gate_dc"]
    body = f"{body}\n.ic v({node})={SLOW_GATE_DC[key]:.9f}"
    if hold:
        body = f"{body}\n{gate_hold(node, SLOW_GATE_DC[key])}"
    waves, text = timed(name, spice.run_waves, body, name, signals, folder, timeout_s, after=spice.slow_gate_start(node))
    start = spice.printed_values(text, ("slow_gate_start",))["slow_gate_start"]
    SLOW_GATE_STARTS[name] = (start - SLOW_GATE_DC[key]) * 1e3
    print(f"# {name}: slow gate at the start {SLOW_GATE_STARTS[name]:+.4f} mV from its DC value with EN high",
          flush=True)
    return waves, text


def slow_gate_running(time, gate, start, dc, time_constant):
    """Value that the slow gate settles to in the running ring, less dc, from its drift after start.

    The gate relaxes with the filter's time constant, so its settled value is
    its value at the end plus the time constant times its slope there, which a
    straight line fitted after start gives.
    """
    time, gate = np.asarray(time, float), np.asarray(gate, float)
    window = time >= start
    if time.shape != gate.shape or np.count_nonzero(window) < 10 or not np.all(np.isfinite(gate[window])):
        raise MeasureError("the slow gate needs ten finite samples after the start")
    if time[window][-1] - time[window][0] < 10e-9:
        raise MeasureError("the slow gate's drift needs 10 ns")
    slope, intercept = np.polyfit(time[window] - time[window][0], gate[window], 1)
    end = intercept + slope * (time[window][-1] - time[window][0])
    return float(end + time_constant * slope - dc)


def run_core(codes, body, name, signals, folder, timeout_s=1800):
    """run_ring of a core deck, with the ring's enable held high for the operating point.

    The tail's enable is the ring's inside the core, so both are raised. At the
    operating point every core deck of the same codes is the same circuit (the
    reference and the pump's enable are still low, the counter is held, and .ic
    does not bind an op), so one operating point serves them all.
    """
    op_body = operating_point_body(body, {"Ben_vco en_vco 0 ": "Ven_vco en_vco 0 {vdd}"})
    return run_ring(body, name, signals, folder, CORE_SLOW_GATE, op_body, key=core_key(codes), timeout_s=timeout_s,
                    hold=True)


def core_key(codes):
    return ("core", tuple(sorted(codes.items())))


def running_gate_figure(codes, waves, start):
    """slow_gate_running in mV for a core run whose waves hold the slow gate, from start on."""
    if "pll_tail" in STAND_INS:
        return {}
    rc = SLOW_FILTER_RC * spice.corner_parameter("res_scale") * spice.corner_parameter("cap_scale")
    value = slow_gate_running(waves["time"], waves[f"v({CORE_SLOW_GATE})"], start, SLOW_GATE_DC[core_key(codes)], rc)
    return {"slow_gate_running_mv": value * 1e3}


def filter_node():
    """The inner node of pll_lf between R and C1, read from its netlist."""
    _, netlist = spice.environment_files()
    text = netlist.read_text()
    match = re.search(r"(?ims)^\.subckt\s+pll_lf\s+(.*?)$(.*?)^\.ends", text)
    if not match:
        raise LoopError("the netlist holds no pll_lf")
    ports = {word.lower() for word in match[1].split()}
    inner = []
    for line in match[2].splitlines():
        words = line.split()
        if words and words[0][0].lower() == "r":
            inner += [node for node in words[1:3] if node.lower() not in ports | {"0"}]
    if len(set(inner)) != 1:
        raise LoopError(f"pll_lf has no single node between R and C1: {sorted(set(inner))}")
    return inner[0]


# ------------------------------------------------------------------------------
# Block runs
# ------------------------------------------------------------------------------

def preset_voltages(folder):
    """V_mid, V_lo and V_hi of the transistor presets, each on its own loaded filter."""
    lines = [stand_in_include(), "Vdd vdd 0 {vdd}", "Ven en 0 {vdd}", "Vhigh high 0 {vdd}", "Vlow low 0 0"]
    selections = {"mid": ("low", "low"), "lo": ("high", "low"), "hi": ("low", "high")}
    for name, (select_lo, select_hi) in selections.items():
        lines += [f"xbias_{name} vdd 0 en ibn_cp_{name} ibn_pre_{name} {cell('pll_bias')}",
                  f"xcp_{name} vdd 0 0 vdd 0 vdd 0 0 0 0 0 0 ibn_cp_{name} vctrl_{name} {cell('pll_cp')}",
                  f"xpreset_{name} vdd 0 ibn_pre_{name} en {select_lo} {select_hi} low low low low low low"
                  f" vctrl_{name} {cell('pll_preset')}",
                  f"xlf_{name} vctrl_{name} 0 {cell('pll_lf')}"]
    lines += [SHUNT, ".op", ".control", "run", *[f"print v(vctrl_{name})" for name in selections], ".endc"]
    text = timed("presets", spice.run, "\n".join(lines), "presets", folder)
    found = {}
    for name in selections:
        match = re.search(rf"(?m)^v\(vctrl_{name}\)\s*=\s*([-+0-9.eE]+)", text)
        if not match:
            raise LoopError(f"no operating point for the {name} preset")
        found[name] = float(match[1])
    return found


def ring_frequency(band, vctrl, folder, tag):
    """Frequency of the loaded ring (ring, buffers, counter's clock input) at a band and control voltage.

    CLK0 carries the counter's clock input dummy of the core in place of the
    counter, as the three other phases do there. The counter's other 280
    devices would load nothing on CLK0 and took two thirds of each run.
    """
    codes = bits(band, 4, "B")
    lines = [stand_in_include(), dummy_text()] + supplies(codes) + [
        f"Ben_vco en_vco 0 V = v(vdd)*{smooth_step(RING_ON)}",
        f"Vctrl vctrl 0 {vctrl:.6f}",
        f"xtail vdd 0 en_vco 0 vctrl vgm {cell('pll_tail')}",
        f"xvco vdd 0 en_vco vgm b0 b1 b2 b3 ph0 ph90 ph180 ph270 {cell('pll_vco')}",
        "Cwire_vgm vgm 0 {0.15f*wire_scale}",
    ]
    for phase in ("0", "90", "180", "270"):
        lines += [f"xbuf{phase} vdd 0 ph{phase} clk{phase} {cell('pll_buf')}",
                  f"Cload{phase} clk{phase} 0 {{{PHASE_LOAD}*cap_scale + 0.15f*wire_scale}}",
                  f"Cwire{phase} ph{phase} 0 {{0.15f*wire_scale}}"]
    lines += ["xdummy0 vdd 0 clk0 pll_div_clock_dummy", SHUNT, f".tran 1p {SETTLE_TIME + COUNT_TIME:.4e} 0 {MAX_STEP:.3e}"]
    body = "\n".join(lines)
    # The tail's enable alone is raised for the operating point, as in the ring bench, so the ring is
    # stopped there and one operating point serves every band and VCTRL.
    tail = f"xtail vdd 0 en_tail 0 vctrl vgm {cell('pll_tail')}\nVen_tail en_tail 0 {{vdd}}"
    op_body = operating_point_body(body, {"xtail vdd 0 en_vco ": tail})
    waves, _ = run_ring(body, f"ring_{tag}", ["v(clk0)"], folder, "xtail.ng", op_body, key="ring")
    return frequency(waves["time"], waves["v(clk0)"], 0.5 * vdd_now(), after=SETTLE_TIME)


def vdd_now():
    return spice.corner_parameter("vdd")


# ------------------------------------------------------------------------------
# Closed loop
# ------------------------------------------------------------------------------

def edge_times(waves, name):
    return crossings(waves["time"], waves[name], 0.5 * vdd_now(), "rise")


def open_loop(codes, vctrl, node, folder, tag, stop=OPEN_STOP, least_edges=2):
    """Pump off: the settled ring's frequency, the counter's edges and the delays at a preset control voltage.

    The counter's ratio is checked over the FB edges after OPEN_SETTLED, of which there must be least_edges.
    """
    reference = reference_source(4e-9, 1.0, 0.0)
    body = core_deck(codes, reference, vctrl, node, stop)
    signals = ["v(clk0)", "v(fb)", "v(xcore.ref_sq)", "v(ref_drive)", "v(xcore.vgm)"]
    waves, _ = run_core(codes, body, f"open_{tag}", signals, folder)
    clock, feedback = edge_times(waves, "v(clk0)"), edge_times(waves, "v(fb)")
    rate = frequency(waves["time"], waves["v(clk0)"], 0.5 * vdd_now(), after=OPEN_SETTLED)
    late = feedback[feedback > OPEN_SETTLED]
    if late.size < least_edges:
        raise LoopError(f"open_{tag}: the counter gave {late.size} edges after {OPEN_SETTLED * 1e9:.1f} ns")
    periods = np.round(np.diff(late) * rate).astype(int)
    if np.any(periods != N_LOOP):
        raise LoopError(f"open_{tag}: the counter divides by {sorted(set(periods))}, not {N_LOOP}")
    previous = np.array([clock[clock < edge][-1] for edge in late])
    falls = crossings(waves["time"], waves["v(fb)"], 0.5 * vdd_now(), "fall")
    return {"frequency": rate, "fb": feedback, "fb_delay": float(np.median(late - previous)),
            "fb_high": high_time(late, falls),
            "vgm": time_average(waves["time"], waves["v(xcore.vgm)"], OPEN_SETTLED, waves["time"][-1]),
            "ref_delay": float(np.median(edge_times(waves, "v(xcore.ref_sq)")[:2] - edge_times(waves, "v(ref_drive)")[:2]))}


def high_time(rises, falls):
    """Median time from each rising edge to the next falling edge."""
    rises, falls = np.asarray(rises, float), np.asarray(falls, float)
    widths = [falls[falls > edge][0] - edge for edge in rises if np.any(falls > edge)]
    if not widths:
        raise LoopError("FB never falls after a rising edge")
    return float(np.median(widths))


def aligned_reference(feedback_edge, ref_delay):
    """The reference source edge that lands at the PFD with the counter's first edge."""
    return feedback_edge - ref_delay


def first_feedback(codes, vctrl, node, folder):
    """First FB edge of the core with the pump enabled as in the closed-loop runs and no reference.

    The whole loop aligns its reference to it. The ten transistor cycles take
    the second open-loop run's first FB edge instead, which came 0.2 ps later
    at tt because only the pump's enable differs before it.
    """
    body = core_deck(codes, reference_source(1.0, 1.0, 0.0), vctrl, node, ALIGN_STOP, pump_on=True)
    waves, _ = run_core(codes, body, "align", ["v(fb)"], folder)
    feedback = edge_times(waves, "v(fb)")
    if feedback.size == 0:
        raise LoopError(f"the counter gave no FB edge in {ALIGN_STOP * 1e9:.0f} ns")
    return float(feedback[0])


def counted_start(first_reference, lead=RING_LEAD):
    """The first reference edge at least lead after the ring's enable."""
    return first_reference + max(0, math.ceil((RING_ON + lead - first_reference) / T_REF - 1e-9)) * T_REF


def full_loop(codes, vctrl, node, first_reference, folder):
    """Every block on transistors, 500 ns with the reference step."""
    reference = reference_source(first_reference, STEP_TIME, STEP_SIZE)
    body = core_deck(codes, reference, vctrl, node, RUN_TIME, pump_on=True)
    signals = ["v(clk0)", "v(fb)", "v(xcore.ref_sq)", "v(xcore.vctrl)", f"v(xcore.xlf.{node})", "i(vdd)",
               f"v({CORE_SLOW_GATE})"]
    waves = run_core(codes, body, "full", signals, folder, timeout_s=3 * 60 * 60)[0]
    reference, feedback = edge_times(waves, "v(xcore.ref_sq)"), edge_times(waves, "v(fb)")
    return waves, reference, feedback, edge_times(waves, "v(clk0)")


def stand_in_start(fit, vctrl, divide=N_LOOP, start_phase=None):
    """(first FB edge, lag, phase at time zero) of the stand-in held at vctrl.

    The stand-in's FB rises when its phase, less the lag, reaches 3/4 of the
    division, and falls one counter high time later. Its phase is set
    start_phase ring cycles (START_SHARE of the division unless given) past
    divide/4 plus the lag, so the PFD sees FB low at the operating point. The
    rate is the fitted curve at vctrl, not f0, which belongs to v0.
    """
    if start_phase is None:
        start_phase = START_SHARE * divide
    if not 0 < start_phase < divide / 2:
        raise LoopError(f"the stand-in's start phase {start_phase} does not leave FB low")
    rate = stand_in_frequency(fit, vctrl)
    if rate <= 0:
        raise LoopError(f"the fitted ring gives {rate:.4g} Hz at {vctrl:.4f} V")
    lag = fit["fb_delay"] * rate
    return (0.5 * divide - start_phase) / rate, lag, 0.25 * divide + lag + start_phase


def stand_in_width(fit, vctrl, divide=N_LOOP):
    """FB's high time in ring cycles at vctrl, from the counter's measured high time."""
    width = fit["fb_high"] * stand_in_frequency(fit, vctrl)
    if not 0.25 <= width < divide / 4:
        raise LoopError(f"the counter's FB is high for {width:.2f} ring cycles")
    return width


def start_error(reference, pairs, limit=START_LIMIT):
    """Phase error at the first REF edge; a start off by more than limit, or with no FB edge near it, raises."""
    reference, pairs = np.asarray(reference, float), np.asarray(pairs, float)
    if reference.size == 0 or pairs.ndim != 2 or pairs.shape[0] == 0:
        raise MeasureError("no REF edges or phase errors to find the start")
    if abs(pairs[0, 0] - reference[0]) > 1e-15:
        raise LoopError(f"the first REF edge at {reference[0] * 1e9:.3f} ns has no FB edge within half a period")
    error = float(pairs[0, 1])
    if abs(error) > limit:
        raise LoopError(f"the run starts {error * 1e12:+.1f} ps from alignment, more than {limit * 1e12:.0f} ps")
    return error


def settling_loop(codes, fit, vctrl, node, folder):
    """Ring and counter as the fitted stand-in, every other block on transistors, 500 ns with the reference step.

    The ring's tail is kept for its load on VCTRL, with VGM held at its mean in
    the second open-loop run. Zero-volt sources measure what the pump, the
    presets and the tail's control input each put onto VCTRL.
    """
    feedback_edge, lag, phase = stand_in_start(fit, vctrl)
    width = stand_in_width(fit, vctrl)
    first_reference = aligned_reference(feedback_edge, fit["ref_delay"])
    levels = {name: codes[name] for name in ("T0", "T1", "T2", "T3", "T4")}
    levels |= {"EN_BIAS": 1, "EN_PUMP": 1, "EN_PRESET": 0, "SEL_LO": 0, "SEL_HI": 0} | RELEASE_DAC_OFF
    lines = [f'.include "{STAND_IN_FILE}"'] + supplies(levels) + [
        "Ven_vco en_vco 0 {vdd}",
        reference_source(first_reference, STEP_TIME, STEP_SIZE),
        "xbias    vdd 0 en_bias ibn_cp ibn_pre pll_bias",
        "xrefbuf  vdd 0 ref ref_sq pll_refbuf",
        "xpfd     vdd 0 ref_sq fb en_pump up upb dn dnb pll_pfd",
        "xcp      vdd 0 up upb dn dnb en_pump t0 t1 t2 t3 t4 ibn_cp vctrl_cp pll_cp",
        "xflag    vdd 0 ref_sq fb up dn phase_flag pll_flag",
        "xlf      vctrl 0 pll_lf",
        "xpreset  vdd 0 ibn_pre en_preset sel_lo sel_hi d0 d1 d2 d3 d4 dneg vctrl_preset pll_preset",
        "xtail    vdd 0 en_vco 0 vctrl_tail vgm pll_tail",
        f"Vvgm     vgm 0 {fit['vgm']:.6f}",
        "Vcp_meter     vctrl_cp vctrl 0",
        "Vpreset_meter vctrl_preset vctrl 0",
        "Vtail_meter   vctrl vctrl_tail 0",
        f"xosc     vdd 0 en_vco vctrl fb phase beh_ring_counter f0={fit['f0']:.9e} k1={fit['k1']:.6e}"
        f" k2={fit['k2']:.6e} v0={fit['v0']:.6f} divide={N_LOOP} lag={lag:.6f} width={width:.6f}",
    ]
    for net in ("ref_sq", "fb", "up", "upb", "dn", "dnb", "vctrl", "ibn_cp", "ibn_pre"):
        lines.append(f"Cwire_{net} {net} 0 {{0.15f*wire_scale}}")
    lines.append(f"Cload_phase_flag phase_flag 0 {{{FLAG_LOAD}*cap_scale + 0.15f*wire_scale}}")
    lines += [SHUNT, f".ic v(vctrl)={vctrl:.6f} v(xlf.{node})={vctrl:.6f} v(phase)={phase:.6f}",
              f".tran 1p {RUN_TIME:.4e} 0 {STANDIN_STEP:.3e}"]
    signals = ["v(fb)", "v(ref_sq)", "v(vctrl)", "v(phase)", f"v(xlf.{node})", "v(up)", "v(dn)", "i(vcp_meter)",
               "i(vpreset_meter)", "i(vtail_meter)"]
    waves = timed("settling", spice.run_waves, "\n".join(lines), "settling", signals, folder, timeout_s=60 * 60)[0]
    return waves, edge_times(waves, "v(ref_sq)"), edge_times(waves, "v(fb)")


def time_average(time, values, start, end):
    """Time average of a wave from start to end, by the trapezoid rule on the simulator's own points."""
    time, values = np.asarray(time, float), np.asarray(values, float)
    inside = (time >= start) & (time <= end)
    if end <= start or np.count_nonzero(inside) < 2 or not np.all(np.isfinite(values[inside])):
        raise MeasureError("the average needs finite samples between start and end")
    return float(np.trapezoid(values[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def lock_sources(waves, reference, cycles=CYCLES):
    """What each block puts onto VCTRL, and the UP and DN pulse widths, over the last cycles of the settling run."""
    reference = np.asarray(reference, float)
    if reference.size < cycles + 1:
        raise MeasureError(f"{reference.size} REF edges; {cycles + 1} are needed")
    start, end = reference[-cycles - 1], reference[-1]
    time, level = waves["time"], 0.5 * vdd_now()
    figures = {f"lock_{name}_current_na": time_average(time, waves[f"i(v{name}_meter)"], start, end) * 1e9
               for name in ("cp", "preset")}
    figures["lock_tail_current_na"] = -time_average(time, waves["i(vtail_meter)"], start, end) * 1e9
    for name in ("up", "dn"):
        rises = crossings(time, waves[f"v({name})"], level, "rise")
        figures[f"{name}_width_ps"] = high_time(rises[(rises >= start) & (rises < end)],
                                                crossings(time, waves[f"v({name})"], level, "fall")) * 1e12
    return figures


def transistor_cycles(codes, vctrl, node, first_reference, folder, cycles=CYCLES, offset=CYCLE_OFFSET):
    """Every block on transistors, locked from the first FB edge, then a few cycles after a late reference step.

    The reference is aligned to the first FB edge and steps late by offset at
    the first edge that comes RING_LEAD after the ring's enable, once the ring
    has left its start. The FB edge then leads, so the pump must pull VCTRL down
    and the phase error must shrink.
    Returns (figures, run) with the edges and waves that the model comparison reads.
    """
    counted = counted_start(first_reference)
    stop = counted + (cycles + 0.25) * T_REF
    reference = reference_source(first_reference, counted - T_REF / 2, offset)
    body = core_deck(codes, reference, vctrl, node, stop, pump_on=True)
    signals = ["v(clk0)", "v(fb)", "v(xcore.ref_sq)", "v(xcore.vctrl)", f"v(xcore.xlf.{node})", "i(vdd)",
               f"v({CORE_SLOW_GATE})"]
    waves = run_core(codes, body, "cycles", signals, folder, timeout_s=60 * 60)[0]
    clock, feedback = edge_times(waves, "v(clk0)"), edge_times(waves, "v(fb)")
    reference_edges = edge_times(waves, "v(xcore.ref_sq)")
    every = phase_errors(reference_edges, feedback, T_REF)
    align = start_error(reference_edges, every, math.inf)

    first = reference_edges[reference_edges > counted - T_REF / 2]
    if first.size == 0:
        raise LoopError("the transistor run has no REF edge after the reference step")
    pairs = every[every[:, 0] >= first[0]]
    if pairs.shape[0] < cycles:
        raise LoopError(f"the transistor run gave {pairs.shape[0]} phase errors in {cycles} cycles")
    window_edges = feedback[feedback > first[0] - T_REF / 2]
    counts = [int(np.count_nonzero((clock > start) & (clock <= end))) for start, end in zip(window_edges[:-1], window_edges[1:])]
    if len(counts) < cycles - 1:
        raise LoopError(f"the transistor run gave {len(counts) + 1} feedback edges in {cycles} cycles")

    time_axis, vctrl_wave = waves["time"], waves["v(xcore.vctrl)"]
    change = vctrl_wave[-1] - float(np.interp(first[0], time_axis, vctrl_wave))
    window = time_axis >= stop - 5 * T_REF
    power = -np.trapezoid(waves["i(vdd)"][window], time_axis[window]) / (time_axis[window][-1] - time_axis[window][0])
    figures = {"align_error_ps": align * 1e12, "count_min": min(counts) if counts else 0,
               "count_max": max(counts) if counts else 0, "error_first_ps": pairs[0, 1] * 1e12,
               "error_last_ps": pairs[-1, 1] * 1e12, "vctrl_change_mv": change * 1e3,
               "power_mw": power * vdd_now() * 1e3} | running_gate_figure(codes, waves, float(first[0]))
    run = {"waves": waves, "reference": reference_edges, "feedback": feedback, "pairs": pairs, "counts": counts,
           "first": float(first[0]), "change": change}
    return figures, run


def check_alignment(error, limit=START_LIMIT):
    """The ten cycles take their first REF edge from the second open-loop run's first FB edge, which must hold."""
    if not math.isfinite(error) or abs(error) > limit:
        raise LoopError(f"the transistor cycles start {error * 1e12:+.1f} ps from alignment, more than"
                        f" {limit * 1e12:.0f} ps")


def check_cycles(counted, divide, error_first, error_last, vctrl_change):
    """The transistor cycles must count exactly divide CLK0 edges in every FB period and correct the right way.

    An FB edge that leads its REF edge (negative error) must pull VCTRL down, and
    the error must shrink.
    """
    wrong = [count for count in counted if count != divide]
    if not counted or wrong:
        raise LoopError(f"the transistor cycles count {sorted(set(counted))} CLK0 edges an FB period, not {divide}")
    if error_first == 0 or vctrl_change * error_first <= 0:
        raise LoopError(f"VCTRL moved {vctrl_change * 1e3:+.3f} mV with the phase error at {error_first * 1e12:+.1f} ps:"
                        " the correction has the wrong sign")
    if abs(error_last) >= abs(error_first):
        raise LoopError(f"the phase error grew from {error_first * 1e12:+.1f} to {error_last * 1e12:+.1f} ps")


def tail_fit(pairs, bounds, start=TAIL_START, least=TAIL_LEAST):
    """(offset, amplitude, tau) of offset + amplitude exp(-(t - t0) / tau) fitted to the (edge, error) pairs from start.

    t0 is the first edge in the fit and tau lies within bounds. For each tau the
    offset and amplitude are a linear least-squares fit, so only tau is
    searched: on a grid, then by golden section about the best point.
    """
    pairs = np.asarray(pairs, float)
    if pairs.ndim != 2 or pairs.shape[1] != 2 or not np.all(np.isfinite(pairs)):
        raise MeasureError("the tail fit needs finite (edge, error) pairs")
    low, high = bounds
    if not 0 < low < high:
        raise MeasureError(f"the tail's time constant needs bounds 0 < low < high, not {bounds}")
    window = pairs[pairs[:, 0] >= start]
    if window.shape[0] < least:
        raise MeasureError(f"{window.shape[0]} REF edges in the tail; {least} are needed")
    if np.any(np.diff(window[:, 0]) <= 0):
        raise MeasureError("the REF edges of the tail do not increase")
    time, error = window[:, 0] - window[0, 0], window[:, 1]

    def solve(tau):
        basis = np.column_stack([np.ones_like(time), np.exp(-time / tau)])
        coefficients = np.linalg.lstsq(basis, error, rcond=None)[0]
        residue = error - basis @ coefficients
        return float(residue @ residue), coefficients

    grid = np.geomspace(low, high, 81)
    best = int(np.argmin([solve(tau)[0] for tau in grid]))
    left, right = math.log(grid[max(best - 1, 0)]), math.log(grid[min(best + 1, grid.size - 1)])
    golden = (math.sqrt(5) - 1) / 2
    for _ in range(40):
        inner_left, inner_right = right - golden * (right - left), left + golden * (right - left)
        if solve(math.exp(inner_left))[0] <= solve(math.exp(inner_right))[0]:
            right = inner_right
        else:
            left = inner_left
    tau = math.exp(0.5 * (left + right))
    offset, amplitude = solve(tau)[1]
    return float(offset), float(amplitude), tau


def tail_bounds():
    """Time constants allowed to the step's tail at this corner, from the filter's R C1."""
    rc = FILTER_RC1 * spice.corner_parameter("res_scale") * spice.corner_parameter("cap_scale")
    return TAIL_BOUNDS[0] * rc, TAIL_BOUNDS[1] * rc


def settled_figures(reference, feedback, bounds):
    pairs = phase_errors(reference, feedback, T_REF)
    after = pairs[pairs[:, 0] > STEP_TIME]
    worst_last, worst_previous, offset = lock_figures(after[:, 1])
    settled, amplitude, tau = tail_fit(after, bounds)
    return {"lock_error_ps": worst_last * 1e12, "previous_error_ps": worst_previous * 1e12,
            "static_offset_ps": offset * 1e12, "settled_offset_ps": settled * 1e12,
            "tail_amplitude_ps": amplitude * 1e12, "tail_time_constant_ns": tau * 1e9}, pairs


# ------------------------------------------------------------------------------
# Model against the loop run
# ------------------------------------------------------------------------------

def stand_in_frequency(fit, vctrl):
    offset = vctrl - fit["v0"]
    return fit["f0"] + fit["k1"] * offset + fit["k2"] * offset * offset


def model_parameters(folder, fit, corner):
    """Measured pump, PFD, presets and filter, with the ring of the loop run in every band.

    The loop runs in one band, so only that row of the ring table is used.
    """
    analog = blocks.analog_parameters(folder)
    levels = blocks.ring_levels(analog["vdd"])
    curve = [stand_in_frequency(fit, volts) for volts in levels]
    return Parameters(corner=corner, ring_volts=levels, ring_hz=[curve] * BANDS, fb_delay_s=fit["fb_delay"], **analog)


def model_from_state(parameters, band, code, waves, vctrl_name, inner_name, feedback, start, first_reference):
    """The model started at start from the run's VCTRL, filter node and FB phase, with pump on; returns the Loop.

    first_reference is the model's REF edge at or after start, at the PFD.
    """
    time_axis = np.asarray(waves["time"], float)
    if time_axis.size < 2 or not time_axis[0] <= start < time_axis[-1]:
        raise LoopError(f"the run's waves do not cover the model's start at {start * 1e9:.3f} ns")
    v2 = float(np.interp(start, time_axis, waves[vctrl_name]))
    v1 = float(np.interp(start, time_axis, waves[inner_name]))
    if not (math.isfinite(v2) and math.isfinite(v1)):
        raise LoopError("the run's VCTRL or filter node is not a number at the model's start")
    following = np.asarray(feedback, float)
    following = following[following > start]
    if following.size == 0:
        raise LoopError(f"no FB edge after {start * 1e9:.3f} ns to start the model")
    rate = float(parameters.frequency(band, v2))
    to_count = rate * (following[0] - parameters.fb_delay_s - start)
    if not 0 < to_count <= N_LOOP:
        raise LoopError(f"the FB edge after the model's start is {to_count:.2f} ring cycles away")
    return Loop(parameters, v2, band=band, code=code, divide=N_LOOP, start=start, first_reference=first_reference,
                to_count=to_count, pump_on=True, v1=v1)


def model_after_step(parameters, band, code, waves, vctrl_name, inner_name, reference, feedback):
    """The model started half a period before the step, from the loop run's VCTRL, filter node and FB phase."""
    before = reference[reference < STEP_TIME]
    if before.size < 4:
        raise LoopError("too few REF edges before the step to start the model")
    index = np.round((before - before[0]) / T_REF)
    _, first = np.polyfit(index, before, 1)
    start = before[-1] + T_REF / 2
    model = model_from_state(parameters, band, code, waves, vctrl_name, inner_name, feedback, start, first)
    model.reference_step(start, STEP_SIZE)
    model.advance(waves["time"][-1])
    return phase_errors(np.array(model.reference_edges), np.array(model.feedback_edges), T_REF), start


def model_over_cycles(parameters, band, code, run, vctrl_name, inner_name):
    """The model over the counted cycles, started half a period before their first REF edge."""
    start = run["first"] - T_REF / 2
    model = model_from_state(parameters, band, code, run["waves"], vctrl_name, inner_name, run["feedback"], start,
                             run["first"])
    model.advance(run["waves"]["time"][-1])
    return phase_errors(np.array(model.reference_edges), np.array(model.feedback_edges), T_REF), start


def check_agreement(agreement, limit=AGREEMENT_LIMIT):
    if not math.isfinite(agreement) or agreement > limit:
        raise LoopError(f"the model and the transistor cycles differ by {agreement:.1f}% of the start, more than {limit:g}%")


def step_agreement(run_pairs, model_pairs, start, step_size=STEP_SIZE):
    """Largest difference of the phase error at each REF edge after start, model against run, in % of the step."""
    run_pairs, model_pairs = np.asarray(run_pairs, float), np.asarray(model_pairs, float)
    if run_pairs.ndim != 2 or model_pairs.ndim != 2 or step_size <= 0:
        raise MeasureError("the agreement needs (edge, error) pairs and a positive step")
    after = run_pairs[run_pairs[:, 0] > start]
    if after.shape[0] < 10:
        raise MeasureError(f"{after.shape[0]} REF edges after the step; 10 are needed")
    differences = []
    for edge, error in after:
        nearest = int(np.argmin(np.abs(model_pairs[:, 0] - edge)))
        if abs(model_pairs[nearest, 0] - edge) > T_REF / 4:
            raise MeasureError(f"the model has no REF edge near {edge * 1e9:.3f} ns")
        differences.append(model_pairs[nearest, 1] - error)
    return float(np.max(np.abs(differences)) / step_size * 100)


# ------------------------------------------------------------------------------
# Flow
# ------------------------------------------------------------------------------

def say(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def quadratic(points):
    """f0, k1, k2 of f = f0 + k1 (v - v0) + k2 (v - v0)^2 through three (v, f) points, about the middle one."""
    (v_low, f_low), (v_mid, f_mid), (v_high, f_high) = sorted(points)
    k2, k1, f0 = np.polyfit([v_low - v_mid, 0.0, v_high - v_mid], [f_low, f_mid, f_high], 2)
    return {"v0": v_mid, "f0": f0, "k1": k1, "k2": k2}


def lock_voltage(fit, target):
    """The control voltage at which the fitted quadratic gives the target frequency, on the rising side."""
    a, b, c = fit["k2"], fit["k1"], fit["f0"] - target
    if b <= 0:
        raise LoopError("the ring's gain is not positive")
    discriminant = b * b - 4 * a * c
    if discriminant < 0:
        raise LoopError("the fitted ring never reaches the target frequency")
    step = -2 * c / (b + math.sqrt(discriminant))
    return fit["v0"] + step


def main(argv=None):
    parser = argparse.ArgumentParser(description="Calibrate on transistors and close the loop at N (LOOP_N, 16 unless set)")
    parser.add_argument("--behavioural", default="", help="comma-separated cells to swap for stand-ins")
    parser.add_argument("--full", action="store_true", help="run the 500 ns loop with every block on transistors")
    arguments = parser.parse_args(argv)
    for name in filter(None, arguments.behavioural.split(",")):
        if name not in CELLS:
            raise LoopError(f"no stand-in for {name}")
        STAND_INS.add(name)
    if not 8 <= N_LOOP <= 16:
        raise LoopError(f"LOOP_N is {N_LOOP}; the counter divides by 8 to 16")
    say("divide", N_LOOP)
    folder = spice.work_folder()

    # presets on transistors
    presets = preset_voltages(folder)
    say("v_mid", presets["mid"])
    say("v_lo", presets["lo"])
    say("v_hi", presets["hi"])

    # band search at V_mid
    target = N_LOOP * F_REF
    frequencies = {}

    def band_count(band):
        if band not in frequencies:
            frequencies[band] = ring_frequency(band, presets["mid"], folder, f"band{band}")
        return count(frequencies[band], N_LOOP, M_BAND)

    band, counts = band_search(band_count)
    say("band", band)
    say("band_count", counts[band])

    # replica-referenced trim
    low = ring_frequency(band, presets["lo"], folder, "trim_lo")
    high = ring_frequency(band, presets["hi"], folder, "trim_hi")
    delta = count(high, N_LOOP, M_TRIM) - count(low, N_LOOP, M_TRIM)
    code, fault = trim_code(delta)
    if fault:
        raise LoopError(f"calibration failed ({fault}): delta count {delta}")
    say("delta_count", delta)
    say("trim_code", code)
    fit = quadratic([(presets["lo"], low), (presets["mid"], frequencies[band]), (presets["hi"], high)])
    say("kvco_ghz_per_v", fit["k1"] / 1e9)

    # lock voltage from two open-loop runs
    codes = bits(band, 4, "B") | bits(code, 5, "T") | bits(N_LOOP, 5, "N")
    node = filter_node()
    first = lock_voltage(fit, target)
    run_one = open_loop(codes, first, node, folder, "1", OPEN_FIRST, 1)
    say("first_preset_error_ppm", (run_one["frequency"] - target) / target * 1e6)
    second = first + (target - run_one["frequency"]) / fit["k1"]
    run_two = open_loop(codes, second, node, folder, "2")
    say("preset_error_ppm", (run_two["frequency"] - target) / target * 1e6)
    say("counter_delay_ps", run_two["fb_delay"] * 1e12)
    say("fb_high_ps", run_two["fb_high"] * 1e12)

    # The stand-in is the quadratic moved onto the second open-loop point, and every loop run starts where it
    # gives the target, so the second run's own error does not start the loop off frequency.
    fit = fit | {"f0": run_two["frequency"] + fit["k1"] * (fit["v0"] - second), "ref_delay": run_two["ref_delay"],
                 "fb_delay": run_two["fb_delay"], "fb_high": run_two["fb_high"], "vgm": run_two["vgm"]}
    fit["f0"] -= fit["k2"] * (second - fit["v0"]) ** 2
    lock = lock_voltage(fit, target)
    say("v_lock", lock)
    full = arguments.full or os.environ.get("LOOP_FULL") == "1"

    if full:
        first_reference = aligned_reference(first_feedback(codes, lock, node, folder), run_two["ref_delay"])
        waves, reference, feedback, clock = full_loop(codes, lock, node, first_reference, folder)
        figures, pairs = settled_figures(reference, feedback, tail_bounds())
        figures["spur_dbc"] = spur_dbc(clock[clock >= RUN_TIME - 10 * T_REF], F_REF)
        figures |= running_gate_figure(codes, waves, float(reference[0]))
        vctrl_name, inner_name = "v(xcore.vctrl)", f"v(xcore.xlf.{node})".lower()
    else:
        # settling run, then ten cycles on transistors
        waves, reference, feedback = settling_loop(codes, fit, lock, node, folder)
        figures, pairs = settled_figures(reference, feedback, tail_bounds())
        window = waves["time"] >= RUN_TIME - 10 * T_REF
        figures["spur_dbc"] = spur_from_phase(waves["time"][window], waves["v(phase)"][window], F_REF)
        figures |= lock_sources(waves, reference)
        vctrl_name, inner_name = "v(vctrl)", f"v(xlf.{node})".lower()
    figures["start_error_ps"] = start_error(reference, pairs, math.inf) * 1e12
    vctrl_wave = waves[vctrl_name]

    # the model from the same state, through the same step
    parameters = model_parameters(folder, fit, os.environ.get("SIGNOFF_CORNER", "tt"))
    parameters.to_json(folder / "model_parameters.json")
    model_pairs, start = model_after_step(parameters, band, code, waves, vctrl_name, inner_name, reference, feedback)
    figures["step_agreement_pct"] = step_agreement(pairs, model_pairs, start)
    np.savetxt(folder / "model_phase_error.txt", model_pairs, header="reference_edge_s phase_error_s")

    # ten cycles on transistors, and the model from their start
    cycles = None
    if not full:
        first_reference = aligned_reference(float(run_two["fb"][0]), run_two["ref_delay"])
        cycle_figures, cycles = transistor_cycles(codes, lock, node, first_reference, folder)
        cycle_model, cycle_start = model_over_cycles(parameters, band, code, cycles, "v(xcore.vctrl)",
                                                     f"v(xcore.xlf.{node})".lower())
        cycle_figures["agreement_pct"] = step_agreement(cycles["pairs"], cycle_model, cycle_start, CYCLE_OFFSET)
        figures |= {f"cycles_{name}": value for name, value in cycle_figures.items() if name != "power_mw"}
        figures["power_mw"] = cycle_figures["power_mw"]
        np.savetxt(folder / "cycles_phase_error.txt", cycles["pairs"], header="reference_edge_s phase_error_s")
        np.savetxt(folder / "cycles_model_phase_error.txt", cycle_model, header="reference_edge_s phase_error_s")
    if SLOW_GATE_STARTS:
        figures["slow_gate_start_mv"] = ring.largest_magnitude(SLOW_GATE_STARTS.values())
    for name, value in figures.items():
        say(name, value)

    np.savetxt(folder / "phase_error.txt", pairs, header="reference_edge_s phase_error_s")
    grid = np.arange(0, RUN_TIME, 0.5e-9)
    np.savetxt(folder / "vctrl.txt", np.column_stack([grid, np.interp(grid, waves["time"], vctrl_wave)]),
               header="time_s vctrl_v")
    spice.print_cpu_time()

    # the verdicts of the bench's own checks, after every figure is out
    start_error(reference, pairs)
    if cycles is not None:
        check_alignment(figures["cycles_align_error_ps"] * 1e-12)
        check_cycles(cycles["counts"], N_LOOP, cycles["pairs"][0, 1], cycles["pairs"][-1, 1], cycles["change"])
        check_agreement(figures["cycles_agreement_pct"])
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, MeasureError, LoopError, blocks.BlockError, ParameterError) as error:
        sys.exit(f"loop: {error}")
