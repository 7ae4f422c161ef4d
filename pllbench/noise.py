# ------------------------------------------------------------------------------
# noise.py: phase noise and integrated jitter of the locked loop
# ------------------------------------------------------------------------------
"""Integrated jitter of the locked loop at N = 16, estimated source by source.

The estimate rests on the BSIM-CMG default noise parameters. The ASAP7 model
cards have an empty noise section, so the thermal and flicker noise of every
device is the model's default, and the figure is only as good as those defaults.
A noiseless transient gives no random jitter, so every source is carried from a
sensitivity and a noise density to the output phase.

The ring's impulse sensitivity comes from trains of small charge kicks in one
transient, on one stage output and on each rail of the ring (the starved tail
and the latch rails). Each kick's settled phase shift is measured against an
unkicked reference run of the same length, edge by edge, because the ring's
period still creeps for tens of nanoseconds after it starts. The other stage
outputs take the kicked one's sensitivity, shifted by their own delay in the
cycle.

The device noise comes from .noise at instants of the unkicked cycle with
every node of the cell held by a source at its value at that instant. Frozen
states keep each instant's bias exactly that of the running ring, which an
opened ring would only approach. Each device's channel noise then flows only
into the sources at its drain and source, so one analysis of the holding
currents, each weighted by a distinct number, gives every device alone. The
time-variant model of Hajimiri and Lee combines the two for each device, with
the sensitivities of its drain and source subtracted: white noise through the
mean square of sensitivity times noise amplitude over the cycle (Gamma_rms),
flicker noise through the square of its mean (Gamma_dc). The band switches
reach the ring only through the bank capacitors and their own channel, so
they are left out, and the bench prints what they would add at most.

The loop sources are the pump (UP and DN both on for the PFD's reset pulse at
the lock point), the filter resistor, the PFD, the reference buffer and the
counter (the timing noise of each switching node from its noise current over
its charging current, at the instant it crosses mid-supply) and the output
buffer of a phase outside the loop. They are shaped by the closed-loop transfer
of the loop sampled at the reference edges, at the band and code that the
controller's search finds, from the ring curves of the bands it visits, and
integrated from 10 kHz to 125 MHz (half the reference rate) at the output
frequency.
"""

import json
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from pllmodel.parameters import BITS, Curve
from pllmodel.transfer import SampledLoop, TransferError

from . import blocks, ring, spice
from .loop import LoopError
from .measure import MeasureError
from .model import counted_calibration, lock_point
from .waves import WaveError

# ------------------------------------------------------------------------------
# Plan
# ------------------------------------------------------------------------------

F_LOW            = 10e3        # integration band
F_HIGH           = 125e6
F_REF            = 250e6
DIVIDE           = 16
GRID_PER_DECADE  = 40
REPORT_OFFSETS   = (1e6, 6e6)

# Nodes of the ring. Stage outputs are the output ports of the schematic and every node
# that a device gated by a stage output drives; rails are the nodes other than the
# supplies that the sources of those devices sit on (starved tail, latch rails).
SUPPLIES         = ("VDD", "VSS")
RING_CELL        = "pll_vco"
TAIL_CELL        = "pll_tail"
BUFFER_CELL      = "pll_buf"

KICKS            = {"stage": 40, "rail": 20}  # the stage outputs' sensitivity has the sharper peaks
KICK_SPACING     = 2           # whole periods between kicks, plus one step through the cycle
TRAIN_GAP        = 2           # periods added between the trains of two nodes
KICK_SETTLE      = 1.25        # periods from a kick to the first edge that counts
KICK_GUARD       = 0.05        # periods before a kick that its tail may reach
KICK_WIDTH       = 2e-12       # time constant of the Gaussian kick
KICK_CHARGE      = {"stage": 2e-15, "rail": 5e-15}
POINTS_A_CYCLE   = 200
START_TIME       = 2e-9        # growth from the equal-output state
STATE_CYCLES     = 4           # whole cycles after START_TIME in the state run
INSTANTS         = 64          # frozen bias points a cycle
FROZEN_POINTS    = (1e5, 1e6)  # .noise frequencies of the frozen decks
WHITE_SOURCES    = ("id", "rd", "rs")
FLICKER_SOURCES  = ("1overf",)

PHASE_LOAD       = ring.PHASE_LOAD
CLOCK_LOAD       = ring.CLOCK_LOAD
EN_EDGE_START    = 50e-12
EN_EDGE          = 20e-12

EDGE_STEP        = 1e-12       # time step of the PFD edge run
COUNTER_RATIO    = 8           # the end-of-count path is the same for every N
COUNTER_LEAD     = 1           # clock cycles after the one that ends the count
COUNTER_STEP     = 2.5e-12     # its crossings only place the frozen instants
SOURCE_EDGE      = 20e-12
LOOP_NOISE_SWEEP = "dec 10 1e3 1e10"


class NoiseError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Measurements: edges and kicks
# ------------------------------------------------------------------------------

def fine_crossings(time, volts, level, edge="rise"):
    """Crossing times of level, each refined by a cubic through the four samples around it."""
    time, volts = np.asarray(time, float), np.asarray(volts, float)
    if time.shape != volts.shape or time.ndim != 1 or time.size < 4:
        raise MeasureError("time and volts must be equal arrays of four samples or more")
    if not np.all(np.isfinite(volts)) or np.any(np.diff(time) <= 0):
        raise MeasureError("the samples must be finite and time must rise")
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge is rise or fall, not {edge!r}")
    over = volts - level if edge == "rise" else level - volts
    found = []
    for index in np.flatnonzero((over[:-1] < 0) & (over[1:] >= 0)):
        step = time[index + 1] - time[index]
        share = over[index] / (over[index] - over[index + 1])
        first, last = index - 1, index + 3
        if first >= 0 and last <= time.size:
            local = (time[first:last] - time[index]) / step
            roots = np.roots(np.polyfit(local, over[first:last], 3))
            inside = [root.real for root in roots if abs(root.imag) < 1e-9 and -1e-9 <= root.real <= 1 + 1e-9]
            if inside:
                share = min(inside, key=lambda root: abs(root - share))
        found.append(time[index] + step * share)
    return np.array(found)


def after(edges, time):
    edges = np.asarray(edges, float)
    return edges[edges > time]


def edge_departures(reference, kicked, start):
    """(kicked edge times, their delay against the same edges of the reference run) after start.

    Both runs are the same until the first kick, so their edges pair off in
    order. A pair more than half the mean edge spacing apart, or runs whose edge
    counts differ by more than one, mean that an edge was lost, which raises.
    """
    reference, kicked = after(reference, start), after(kicked, start)
    if reference.size < 4 or kicked.size < 4:
        raise MeasureError("too few edges after the start to compare the runs")
    if abs(reference.size - kicked.size) > 1:
        raise MeasureError(f"the runs hold {reference.size} and {kicked.size} edges")
    count = min(reference.size, kicked.size)
    departures = kicked[:count] - reference[:count]
    if np.max(np.abs(departures)) > np.median(np.diff(reference)) / 2:
        raise MeasureError("the kicked run's edges drift more than half a period from the reference's")
    return kicked[:count], departures


def cycle_phases(times, rising):
    """Phase in rad of each time within its cycle of the reference's rising edges."""
    times, rising = np.asarray(times, float), np.asarray(rising, float)
    if rising.ndim != 1 or rising.size < 2 or np.any(np.diff(rising) <= 0):
        raise MeasureError("the cycles need two rising edges or more in time order")
    if np.any(times < rising[0]) or np.any(times >= rising[-1]):
        raise MeasureError("a time lies outside the reference's edges")
    index = np.searchsorted(rising, times, side="right") - 1
    return 2 * math.pi * (times - rising[index]) / (rising[index + 1] - rising[index])


def kick_shifts(edge_times, departures, kick_times, period, settle=KICK_SETTLE, guard=KICK_GUARD, least=3):
    """Settled delay of the edges caused by each kick, in s (positive for later edges).

    The edges that count for a kick lie between settle periods after it and guard
    periods before the next kick; those before it lie in the same span after the
    previous kick, or in the span before the first kick.
    """
    edge_times, departures = np.asarray(edge_times, float), np.asarray(departures, float)
    kick_times = np.asarray(kick_times, float)
    if edge_times.shape != departures.shape or edge_times.ndim != 1:
        raise MeasureError("edge times and departures must be equal arrays")
    if kick_times.size < 1 or np.any(np.diff(kick_times) <= 0):
        raise MeasureError("the kicks must be given in rising time order")
    if not np.all(np.isfinite(departures)) or not period > 0:
        raise MeasureError("the departures must be finite and the period positive")
    spacing = np.diff(kick_times).min() if kick_times.size > 1 else 2 * settle * period
    if spacing <= (settle + guard) * period:
        raise MeasureError(f"kicks {spacing * 1e12:.1f} ps apart leave no settled edges")

    def mean_in(start, end):
        inside = (edge_times > start) & (edge_times < end)
        if np.count_nonzero(inside) < least:
            raise MeasureError(f"fewer than {least} edges between {start * 1e9:.4f} and {end * 1e9:.4f} ns")
        return float(np.mean(departures[inside]))

    openings = np.concatenate(([kick_times[0] - spacing], kick_times))
    closings = np.concatenate((kick_times, [kick_times[-1] + spacing]))
    levels = [mean_in(opening + (settle * period if index else 0.0), closing - guard * period)
              for index, (opening, closing) in enumerate(zip(openings, closings))]
    return np.diff(levels)


def kick_charges(time, current, kick_times, period):
    """Charge of each kick, the trapezoidal integral of the recorded current within half a period of it.

    Trapezoidal integration is what the simulator applied, so this is the charge that the node received.
    """
    time, current = np.asarray(time, float), np.asarray(current, float)
    if time.shape != current.shape or time.size < 2:
        raise MeasureError("time and current must be equal arrays")
    charges = []
    for kick in np.asarray(kick_times, float):
        inside = (time > kick - period / 2) & (time < kick + period / 2)
        if np.count_nonzero(inside) < 3:
            raise MeasureError(f"no samples of the kick at {kick * 1e9:.4f} ns")
        charges.append(float(np.trapezoid(current[inside], time[inside])))
    charges = np.array(charges)
    if not np.all(charges > 0):
        raise MeasureError("a kick delivered no charge")
    return charges


def sensitivity(phases, shifts, charges, period):
    """(phases in rad, sorted; sensitivity in rad/C) of a train of kicks.

    A kick that makes the edges later retards the phase, so it gives a negative sensitivity.
    """
    phases, shifts, charges = (np.asarray(values, float) for values in (phases, shifts, charges))
    if not phases.shape == shifts.shape == charges.shape or phases.ndim != 1 or phases.size < 8:
        raise MeasureError("need eight kicks or more, each with a phase, a shift and a charge")
    if not np.all(np.isfinite(shifts)) or not np.all(charges > 0) or not period > 0:
        raise MeasureError("shifts must be finite, charges and period positive")
    order = np.argsort(phases)
    return phases[order], (-2 * math.pi * shifts / period / charges)[order]


def check_phases(phases):
    phases = np.asarray(phases, float)
    if phases.ndim != 1 or phases.size < 8:
        raise MeasureError("a sensitivity needs eight phases or more")
    if np.any(np.diff(phases) <= 0) or phases[0] < 0 or phases[-1] >= 2 * math.pi:
        raise MeasureError("phases must rise strictly within one cycle")
    gap = np.max(np.diff(np.concatenate((phases, [phases[0] + 2 * math.pi]))))
    if gap > 4 * 2 * math.pi / phases.size:
        raise MeasureError(f"the phases leave a gap of {gap / (2 * math.pi):.2f} of a cycle")
    return phases


def periodic_interpolate(phases, values, at):
    """Linear interpolation of samples over one cycle, wrapping at 2 pi."""
    phases, values = check_phases(phases), np.asarray(values, float)
    if values.shape != phases.shape or not np.all(np.isfinite(values)):
        raise MeasureError("one finite value is needed at each phase")
    return np.interp(np.mod(at, 2 * math.pi), phases, values, period=2 * math.pi)


def cycle_moments(phases, values):
    """(rms, mean) over one cycle, by the trapezoidal rule over the wrapped samples."""
    phases, values = check_phases(phases), np.asarray(values, float)
    if values.shape != phases.shape or not np.all(np.isfinite(values)):
        raise MeasureError("one finite value is needed at each phase")
    grid = np.concatenate((phases, [phases[0] + 2 * math.pi]))
    wrapped = np.concatenate((values, [values[0]]))
    mean = np.trapezoid(wrapped, grid) / (2 * math.pi)
    square = np.trapezoid(wrapped ** 2, grid) / (2 * math.pi)
    return float(math.sqrt(square)), float(mean)


# ------------------------------------------------------------------------------
# Measurements: phase noise and jitter
# ------------------------------------------------------------------------------

def device_terms(sensitivities, white, flicker):
    """(white term, flicker term) of one device over the instants of a cycle.

    sensitivities in rad/C at each instant, white and flicker one-sided current
    densities in A^2/Hz there (flicker at one frequency). The white term is the
    mean of sensitivity squared times density, the flicker term the square of
    the mean of sensitivity times the flicker amplitude; both are in rad^2/s^2/Hz.
    """
    sensitivities, white, flicker = (np.asarray(values, float) for values in (sensitivities, white, flicker))
    if not sensitivities.shape == white.shape == flicker.shape or sensitivities.size < 4:
        raise MeasureError("sensitivity, white and flicker densities are needed at the same four instants or more")
    if not np.all(np.isfinite(sensitivities)) or np.any(white < 0) or np.any(flicker < 0) \
            or not np.all(np.isfinite(white)) or not np.all(np.isfinite(flicker)):
        raise MeasureError("densities must be finite and not negative")
    return float(np.mean(sensitivities ** 2 * white)), float(np.mean(sensitivities * np.sqrt(flicker)) ** 2)


def free_running_phase_noise(offsets, white_term, flicker_term, flicker_hz, exponent=1.0):
    """L(f) of the free-running oscillator as a power ratio a hertz, single sideband.

    L = (white + flicker (flicker_hz / f)^exponent) / (2 (2 pi f)^2), the ISF
    result of Hajimiri and Lee with Gamma / q_max folded into the terms.
    """
    offsets = np.asarray(offsets, float)
    if not np.all(offsets > 0) or white_term < 0 or flicker_term < 0 or not flicker_hz > 0:
        raise MeasureError("offsets, terms and the flicker frequency must be positive")
    if not 0.5 <= exponent <= 1.5:
        raise MeasureError(f"a flicker exponent of {exponent:.3f} is not 1/f noise")
    return (white_term + flicker_term * (flicker_hz / offsets) ** exponent) / (2 * (2 * math.pi * offsets) ** 2)


def flicker_exponent(low_hz, low_density, high_hz, high_density):
    if not 0 < low_hz < high_hz or not low_density > 0 or not high_density > 0:
        raise MeasureError("the flicker densities need two rising frequencies and positive values")
    return math.log(low_density / high_density) / math.log(high_hz / low_hz)


def frequency_grid(low=F_LOW, high=F_HIGH, per_decade=GRID_PER_DECADE):
    if not 0 < low < high:
        raise MeasureError("the grid needs 0 < low < high")
    points = max(int(math.ceil(math.log10(high / low) * per_decade)), 2) + 1
    return np.geomspace(low, high, points)


def integrate_density(frequency, density, low=F_LOW, high=F_HIGH):
    """Integral of a one-sided density from low to high, a power law between grid points."""
    frequency, density = np.asarray(frequency, float), np.asarray(density, float)
    if frequency.shape != density.shape or frequency.ndim != 1 or frequency.size < 2:
        raise MeasureError("frequency and density must be equal arrays of two points or more")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasureError("the frequencies must be positive and rise")
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise MeasureError("the density must be finite and not negative")
    if low < frequency[0] * (1 - 1e-9) or high > frequency[-1] * (1 + 1e-9) or not low < high:
        raise MeasureError(f"the band {low:.4g} to {high:.4g} Hz is not inside the grid "
                           f"{frequency[0]:.4g} to {frequency[-1]:.4g} Hz")
    inner = (frequency > low) & (frequency < high)
    points = np.concatenate(([low], frequency[inner], [high]))
    values = np.exp(np.interp(np.log(points), np.log(frequency), np.log(np.maximum(density, 1e-300))))
    values[~np.isfinite(values)] = 0.0
    total = 0.0
    for f1, f2, s1, s2 in zip(points[:-1], points[1:], values[:-1], values[1:]):
        if s1 <= 1e-300 or s2 <= 1e-300:
            total += 0.5 * (s1 + s2) * (f2 - f1)
            continue
        slope = math.log(s2 / s1) / math.log(f2 / f1)
        if abs(slope + 1) < 1e-9:
            total += s1 * f1 * math.log(f2 / f1)
        else:
            total += s1 * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)
    return total


def jitter_from_timing(frequency, timing_density, low=F_LOW, high=F_HIGH):
    """RMS jitter in s of a one-sided timing density in s^2/Hz, over the band."""
    return math.sqrt(integrate_density(frequency, timing_density, low, high))


def timing_from_phase_noise(phase_noise, carrier):
    """One-sided timing density in s^2/Hz of a single-sideband phase noise L (a ratio, not dB)."""
    phase_noise = np.asarray(phase_noise, float)
    if not carrier > 0 or np.any(phase_noise < 0):
        raise MeasureError("the carrier must be positive and L not negative")
    return 2 * phase_noise / (2 * math.pi * carrier) ** 2


def phase_noise_from_timing(timing_density, carrier):
    """Single-sideband L in dBc/Hz of a one-sided timing density."""
    timing_density = np.asarray(timing_density, float)
    if not carrier > 0 or np.any(timing_density <= 0):
        raise MeasureError("the carrier and the timing density must be positive")
    return 10 * np.log10(timing_density * (2 * math.pi * carrier) ** 2 / 2)


def loop_shapes(frequency, loop):
    """|H|^2 of the reference path and |1 - H|^2 of the oscillator path of the sampled loop."""
    return np.abs(loop.closed_loop(frequency)) ** 2, np.abs(loop.error(frequency)) ** 2


def gated_current(white, flicker, duty):
    """Density of a noise current that flows for a share duty of each reference cycle.

    White noise keeps duty of its density, while flicker noise, which hardly
    changes within a cycle, keeps duty squared.
    """
    white, flicker = np.asarray(white, float), np.asarray(flicker, float)
    if not 0 < duty <= 1:
        raise MeasureError(f"a duty of {duty!r} is not a share of the cycle")
    if np.any(white < 0) or np.any(flicker < 0):
        raise MeasureError("densities must not be negative")
    return duty * white + duty ** 2 * flicker


def edge_timing(white, flicker, current, slew, vdd):
    """(variance in s^2, flicker timing density in s^2/Hz) of one switching node's edge.

    Noise charge collected while the node slews from its rail to mid-supply
    moves the crossing by charge / current. The time taken is vdd / 2 / slew,
    so white noise adds white * time / 2 / current^2 and flicker noise
    flicker * time^2 / current^2.
    """
    if not current > 0 or not slew > 0 or not vdd > 0:
        raise MeasureError("current, slew and supply must be positive")
    white, flicker = np.asarray(white, float), np.asarray(flicker, float)
    if np.any(white < 0) or np.any(flicker < 0):
        raise MeasureError("densities must not be negative")
    window = vdd / 2 / slew
    return white * window / 2 / current ** 2, flicker * (window / current) ** 2


def sampled_white(variance, rate):
    """One-sided density of a white timing sequence with one value a cycle of rate."""
    if not rate > 0 or variance < 0:
        raise MeasureError("the rate must be positive and the variance not negative")
    return 2 * variance / rate


# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------

def subcircuits(text):
    """{name in lower case: (ports, element lines)} of the .subckt blocks of a netlist."""
    joined = re.sub(r"\n\s*\+", " ", text)
    found, name, ports, body = {}, None, [], []
    for line in joined.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            name, ports, body = words[1], [word for word in words[2:] if "=" not in word], []
        elif head == ".ends":
            if name is None:
                raise NoiseError(".ends without .subckt in the netlist")
            found[name.lower()] = (ports, body)
            name = None
        elif name is not None:
            body.append(line.strip())
    if name is not None:
        raise NoiseError(f"the subcircuit {name} has no .ends")
    return found


def element_nodes(line):
    words = line.split()
    kind = words[0][0].upper()
    if kind in "NM":
        return words[1:5]
    if kind in "CRLVI":
        return words[1:3]
    if kind == "X":
        plain = [word for word in words[1:] if "=" not in word]
        return plain[:-1]
    raise NoiseError(f"no rule for the element {words[0]}")


def cell_nodes(cells, cell):
    """(ports, inner nodes) of a cell, inner nodes in the order first met."""
    if cell.lower() not in cells:
        raise NoiseError(f"the netlist has no subcircuit {cell}")
    ports, body = cells[cell.lower()]
    inner = []
    for line in body:
        if line.startswith("."):
            continue
        for node in element_nodes(line):
            if node not in ports and node != "0" and node not in inner:
                inner.append(node)
    return ports, inner


def opened(cells, cell):
    """A copy of a cell, named cell_open, with every inner node made a port after its own ports."""
    ports, inner = cell_nodes(cells, cell)
    _, body = cells[cell.lower()]
    return "\n".join([f".subckt {cell}_open {' '.join(ports + inner)}", *body, f".ends {cell}_open"])


def transistors(cells, cell):
    """[(name, drain, gate, source)] of a cell's transistors."""
    _, body = cells[cell.lower()]
    found = []
    for line in body:
        words = line.split()
        if words and words[0][0].upper() in "NM":
            found.append((words[0], words[1], words[2], words[3]))
    return found


def place(cells, cell, instance, connections, prefix):
    """(instance line of the opened cell, {node: net} for every node of the cell)."""
    ports, inner = cell_nodes(cells, cell)
    missing = [port for port in ports if port not in connections]
    if missing:
        raise NoiseError(f"{cell}: no net for the ports {', '.join(missing)}")
    nets = {port: connections[port] for port in ports}
    nets.update({node: f"{prefix}{node.lower()}" for node in inner})
    return f"{instance} {' '.join(nets[node] for node in ports + inner)} {cell}_open", nets


def schematic_outputs(cell, root=None):
    """Output pins of a cell's schematic, in the order drawn."""
    path = Path(root or Path(__file__).resolve().parent.parent) / "sch" / f"{cell}.sch"
    if not path.is_file():
        raise NoiseError(f"{path} does not exist")
    pins = re.findall(r"^C \{opin\.sym\}.*lab=([\w\[\]]+)\}", path.read_text(), re.M)
    if not pins:
        raise NoiseError(f"{path} draws no output pin")
    return pins


def ring_structure(devices, outputs, supplies=SUPPLIES):
    """(stage nodes, rails) of a ring, from its transistors and output ports.

    A stage node is an output port, or a terminal of a device gated by a stage
    node that itself drives a gate. A rail is any other terminal of such a
    device that is not a supply (the starved tail, the latch rails).
    """
    stage = list(outputs)
    gates = {gate for _, _, gate, _ in devices}
    grown = True
    while grown:
        grown = False
        for _, drain, gate, source in devices:
            if gate in stage:
                for node in (drain, source):
                    if node not in stage and node not in supplies and node in gates:
                        stage.append(node)
                        grown = True
    rails = []
    for _, drain, gate, source in devices:
        if gate in stage:
            for node in (drain, source):
                if node not in stage and node not in supplies and node not in rails:
                    rails.append(node)
    return stage, rails


def instance(cells, cell, name, connections):
    """Instance line of a cell as drawn, its nets given by port name."""
    if cell.lower() not in cells:
        raise NoiseError(f"the netlist has no subcircuit {cell}")
    ports, _ = cells[cell.lower()]
    missing = [port for port in ports if port not in connections]
    if missing:
        raise NoiseError(f"{cell}: no net for the ports {', '.join(missing)}")
    return f"{name} {' '.join(connections[port] for port in ports)} {cell}"


# ------------------------------------------------------------------------------
# Noise analyses
# ------------------------------------------------------------------------------

def read_raw(path):
    """(plot name, [vector names], array of points by vectors) of a real ngspice ASCII raw file."""
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path} does not exist")
    lines = path.read_text().splitlines()
    fields = {}
    for index, line in enumerate(lines):
        if line.startswith("Variables:") or line.startswith("Values:"):
            fields[line[:-1]] = index
        elif ":" in line and "Variables:" not in fields:
            key, _, value = line.partition(":")
            fields[key.strip()] = value.strip()
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
        first, values = fields["Variables"], fields["Values"]
    except (KeyError, ValueError):
        raise WaveError(f"{path}: not an ngspice ASCII raw file")
    if fields.get("Flags", "").split()[:1] != ["real"]:
        raise WaveError(f"{path}: only real data is read, not {fields.get('Flags')!r}")
    names = [line.split()[1] for line in lines[first + 1:first + 1 + count] if len(line.split()) >= 2]
    words = " ".join(lines[values + 1:]).split()
    if len(names) != count or len(words) != points * (count + 1) or points < 1:
        raise WaveError(f"{path}: expected {points} points of {count} vectors")
    try:
        table = np.array(words, float).reshape(points, count + 1)[:, 1:]
    except ValueError as error:
        raise WaveError(f"{path}: unreadable number ({error})")
    if not np.all(np.isfinite(table)):
        raise WaveError(f"{path}: holds a value that is not finite")
    return fields.get("Plotname", ""), names, table


def device_densities(names, table, terminals, weights):
    """{device: (white, flicker)} channel noise current densities in A^2/Hz at each frequency.

    The analysis output is the sum of the holding currents, each times its net's
    weight, so a device's channel noise reaches it times the difference of the
    weights of its drain and source. A device with equal weights is left out.
    """
    names = [name.lower() for name in names]
    table = np.asarray(table, float)
    if table.ndim != 2 or table.shape[1] != len(names):
        raise MeasureError("the noise table does not match its vector names")
    columns = {}
    for index, name in enumerate(names):
        for source in WHITE_SOURCES + FLICKER_SOURCES:
            if name.startswith("onoise_") and name.endswith(f"_{source}"):
                columns.setdefault(name[7:-len(source) - 1], {}).setdefault(source, []).append(index)
    found = {}
    for device, (drain, source) in terminals.items():
        scale = (weights.get(drain, 0) - weights.get(source, 0)) ** 2
        if scale == 0:
            continue
        sources = columns.get(device.lower())
        if not sources or not any(name in sources for name in WHITE_SOURCES):
            raise MeasureError(f"the noise analysis has no channel noise of {device}")
        white = sum(table[:, index] ** 2 for name in WHITE_SOURCES for index in sources.get(name, []))
        flicker = sum(table[:, index] ** 2 for name in FLICKER_SOURCES for index in sources.get(name, []))
        found[device] = (np.asarray(white) / scale, np.asarray(flicker, float) / scale * np.ones(table.shape[0]))
    return found


def continued(text, width=100):
    """A long expression broken over SPICE continuation lines."""
    lines, line = [], ""
    for word in text.split(" "):
        if line and len(line) + len(word) > width:
            lines.append(line)
            line = "+ "
        line += word + " "
    lines.append(line)
    return "\n".join(item.rstrip() for item in lines)


def frozen_deck(definitions, instance_line, held, weights, stem, currents=False):
    """Every net held at its value at each instant, and one noise analysis of the weighted holding currents.

    held is a list of {net: volts}, one an instant. Each instant writes stem_NN.raw
    and, with currents, prints the holding currents of its operating point.
    """
    nets = list(held[0])
    lines = [definitions, instance_line, "", "* every net held"]
    lines += [f"Vh_{net} {net} 0 dc {held[0][net]:.9g}" for net in nets]
    sense = " + ".join(f"{weight}*i(Vh_{net})" for net, weight in weights.items() if weight)
    lines += ["", "* weighted sum of the holding currents", continued(f"Bsense sense 0 V = {sense}"),
              "Vnoise_in noise_in 0 dc 0 ac 1", "Rnoise_in noise_in 0 1k",
              ".control", "set filetype=ascii"]
    low, high = FROZEN_POINTS
    for index, values in enumerate(held):
        if index:
            lines += [f"alter vh_{net} = {values[net]:.9g}" for net in nets]
        if currents:
            lines += ["op", f"echo instant {index}", *[f"print i(vh_{net})" for net in nets]]
        lines += [f"noise v(sense) vnoise_in dec 1 {low:g} {high:g} 1", f"setplot noise{2 * index + 1}",
                  f"write {stem}_{index:02d}.raw"]
    lines.append(".endc")
    return "\n".join(lines)


def holding_currents(text, instants):
    """[{net: current into the holding source}] of each instant printed by a frozen deck."""
    found, current = [], None
    for line in text.splitlines():
        match = re.match(r"\s*instant (\d+)\s*$", line)
        if match:
            current = {}
            found.append(current)
            continue
        match = re.match(r"\s*i\(vh_([\w.]+)\)\s*=\s*([-+0-9.eE]+)", line)
        if match and current is not None:
            current[match[1]] = float(match[2])
    if len(found) != instants:
        raise MeasureError(f"the frozen deck printed {len(found)} operating points, not {instants}")
    return found


def frozen_noise(cells, cell, instance_name, nets, held, stem, folder, currents=False):
    """Channel noise of every device of a placed cell at each instant of held, with the cell's nets frozen.

    nets maps every node of the cell to its net, as place gives it. Returns
    ({device: (white, flicker at the upper frozen point, flicker at the lower)},
    each an array over the instants, {device: (drain node, source node)}, and
    the holding currents when asked for).
    """
    ports, inner = cell_nodes(cells, cell)
    order = [nets[node] for node in ports + inner]
    line = f"{instance_name} {' '.join(order)} {cell}_open"
    supplies = {nets[port] for port in SUPPLIES if port in nets}
    free = [net for net in dict.fromkeys(order) if net != "0"]
    weights = {net: 0 if net in supplies else index + 1 for index, net in enumerate(free)}
    rows = [{net: float(values[net]) for net in free} for values in held]
    for index in range(len(rows)):
        (folder / f"{stem}_{index:02d}.raw").unlink(missing_ok=True)
    text = spice.run(frozen_deck(opened(cells, cell), line, rows, weights, stem, currents), stem, folder)
    terminals = {f"n.{instance_name}.{name}".lower(): (drain, source)
                 for name, drain, _, source in transistors(cells, cell)}
    by_net = {device: (nets[drain], nets[source]) for device, (drain, source) in terminals.items()}
    white, high, low = {}, {}, {}
    for index in range(len(rows)):
        plot, names, table = read_raw(folder / f"{stem}_{index:02d}.raw")
        if "Spectral" not in plot or table.shape[0] != 2:
            raise MeasureError(f"{stem}_{index:02d}.raw holds {plot!r}, not the two-point noise spectrum")
        for device, (whites, flickers) in device_densities(names, table, by_net, weights).items():
            white.setdefault(device, []).append(whites[1])
            high.setdefault(device, []).append(flickers[1])
            low.setdefault(device, []).append(flickers[0])
    densities = {device: (np.array(white[device]), np.array(high[device]), np.array(low[device])) for device in white}
    return densities, terminals, (holding_currents(text, len(rows)) if currents else None)


def spectrum(folder, stem):
    """(frequency, total output density, flicker output density) in units^2/Hz of a single noise analysis."""
    plot, names, table = read_raw(folder / f"{stem}.raw")
    lower = [name.lower() for name in names]
    if "Spectral" not in plot or "frequency" not in lower or "onoise_spectrum" not in lower:
        raise MeasureError(f"{stem}.raw holds no output noise spectrum")
    frequency = table[:, lower.index("frequency")]
    total = table[:, lower.index("onoise_spectrum")] ** 2
    flicker = sum((table[:, index] ** 2 for index, name in enumerate(lower)
                   if name.startswith("onoise_") and name.endswith("_1overf")), np.zeros_like(total))
    return frequency, total, np.minimum(flicker, total)


def on_grid(frequency, density, grid):
    """A density interpolated in log-log onto the grid, which must lie inside its frequencies."""
    frequency, density = np.asarray(frequency, float), np.asarray(density, float)
    if grid[0] < frequency[0] or grid[-1] > frequency[-1]:
        raise MeasureError("the noise sweep does not cover the integration band")
    if np.any(density <= 0):
        raise MeasureError("a noise density is zero or negative")
    return np.exp(np.interp(np.log(grid), np.log(frequency), np.log(density)))


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def kick_expression(kicks):
    """Current of a train of Gaussian kicks [(time, charge)] as an expression of time."""
    terms = []
    for time, charge in kicks:
        peak = charge / (KICK_WIDTH * math.sqrt(math.pi))
        terms.append(f"{peak:.6e}*exp(-(time-{time:.9e})*(time-{time:.9e})*{1 / KICK_WIDTH ** 2:.6e})")
    return " + ".join(terms) if terms else "0"


def wire_loads(nets):
    return [f"Cw_{net} {net} 0 {{0.15f*wire_scale}}" for net in nets]


def ring_deck(cells, outputs, inner_stage, vdd, band, vctrl, stop, step, kicked):
    """Ring and its four buffers at a fixed control voltage, with a train of kicks on each node of kicked.

    kicked is [(node, [(time, charge)])]; a train without kicks still places its
    source, so that the reference and the kicked run hold the same elements.
    Returns (deck body, {ring node: net}, {output port: {buffer node: net}}).
    """
    tail_line, tail_nets = place(cells, TAIL_CELL, "xtail", {"VDD": "vdd", "VSS": "0", "EN": "en", "BYP": "0",
                                                             "VCTRL": "vctrl", "VGM": "vgm"}, "t_")
    connections = {"VDD": "vdd", "VSS": "0", "EN": "en", "VGM": "vgm",
                   **{f"B{bit}": f"b{bit}" for bit in range(4)}, **{port: port.lower() for port in outputs}}
    ring_line, ring_nets = place(cells, RING_CELL, "xvco", connections, "r_")
    lines = [opened(cells, TAIL_CELL), opened(cells, RING_CELL), opened(cells, BUFFER_CELL), "",
             "* supply, enable edge, band code and control",
             "Vdd vdd 0 {vdd}",
             f"Ven en 0 PWL(0 0 {EN_EDGE_START:.4e} 0 {EN_EDGE_START + EN_EDGE:.4e} {vdd:.4f})",
             *[f"Vb{bit} b{bit} 0 {vdd if band >> bit & 1 else 0.0:.4f}" for bit in range(4)],
             f"Vctrl vctrl 0 {vctrl:.6f}", "", "* tail, ring, buffers and their loads", tail_line, ring_line]
    buffers = {}
    for port in outputs:
        net = port.lower()
        line, buffers[port] = place(cells, BUFFER_CELL, f"xbuf_{net}",
                                    {"VDD": "vdd", "VSS": "0", "IN": net, "OUT": f"ck_{net}"}, f"b_{net}_")
        lines += [line, f"Cload_{net} ck_{net} 0 {{{PHASE_LOAD}+{CLOCK_LOAD}+0.15f*wire_scale}}"]
    lines += ["", "* wire loads of the nets placed here"]
    lines += wire_loads(["en", "vctrl", "vgm", "b0", "b1", "b2", "b3", *[port.lower() for port in outputs]])
    lines += ["", "* charge kicks"]
    for index, (node, kicks) in enumerate(kicked):
        lines += [continued(f"Bkick{index} 0 kick{index} I = {kick_expression(kicks)}"),
                  f"Vkick{index} kick{index} {ring_nets[node]} 0"]
    state = " ".join([f"v({port.lower()})={vdd:.4f}" for port in outputs] +
                     [f"v({ring_nets[node]})=0" for node in inner_stage])
    lines += ["", "* equal-output state, which EN low also holds", f".ic {state}", f".nodeset {state}",
              spice.OPTIONS, f".tran {step / 4:.4e} {stop:.4e} 0 {step:.4e}"]
    return "\n".join(lines), ring_nets, buffers, tail_nets


def edge_source(name, node, vdd, edges, high_for, edge=SOURCE_EDGE):
    points = ["0 0"]
    for time in edges:
        points += [f"{time:.6e} 0", f"{time + edge:.6e} {vdd:.4f}", f"{time + high_for:.6e} {vdd:.4f}",
                   f"{time + high_for + edge:.6e} 0"]
    return f"V{name} {node} 0 PWL({' '.join(points)})"


def code_sources(code, vdd):
    return [f"Vt{bit} t{bit} 0 {vdd if code >> bit & 1 else 0.0:.4f}" for bit in range(BITS)]


def pump_lines(cells, code, vdd, up, down):
    """Bias, disabled preset and pump on VCTRL, which a source holds at the lock point."""
    return [
        "Ven en 0 {vdd}",
        "Voff off 0 0",
        instance(cells, "pll_bias", "xbias", {"VDD": "vdd", "VSS": "0", "EN": "en", "IBN_CP": "ibn",
                                              "IBN_PRE": "ibn_pre"}),
        instance(cells, "pll_preset", "xpreset", {"VDD": "vdd", "VSS": "0", "IBN": "ibn_pre", "EN": "off",
                                                  "SEL_LO": "off", "SEL_HI": "off",
                                                  **{port: "0" for port in ("D0", "D1", "D2", "D3", "D4", "DNEG")},
                                                  "VCTRL": "vctrl"}),
        *code_sources(code, vdd),
        instance(cells, "pll_cp", "xcp", {"VDD": "vdd", "VSS": "0", "UP": up[0], "UPB": up[1], "DN": down[0],
                                          "DNB": down[1], "EN": "en", **{f"T{bit}": f"t{bit}" for bit in range(BITS)},
                                          "IBN": "ibn", "VCTRL": "vctrl"}),
    ]


def pfd_deck(cells, vdd, code, vctrl, edges, high_for):
    """Reference buffer, PFD and pump at the lock point, REF and FB rising together at each of edges.

    FB passes a copy of the reference buffer on its way in, so that both edges
    reach the PFD together, as they do in lock.
    """
    from .pump import DRIVER

    refbuf_line, refbuf_nets = place(cells, "pll_refbuf", "xrefbuf", {"VDD": "vdd", "VSS": "0", "IN": "ref_drv",
                                                                     "OUT": "ref_sq"}, "f_")
    pfd_line, pfd_nets = place(cells, "pll_pfd", "xpfd", {"VDD": "vdd", "VSS": "0", "REF": "ref_sq", "FB": "fb",
                                                          "EN": "en", "UP": "up", "UPB": "upb", "DN": "dn",
                                                          "DNB": "dnb"}, "p_")
    lines = [DRIVER, opened(cells, "pll_refbuf"), opened(cells, "pll_pfd"), "",
             "* supply and edges", "Vdd vdd 0 {vdd}",
             edge_source("ref", "ref_src", vdd, edges, high_for), edge_source("fb", "fb_src", vdd, edges, high_for),
             "Xrd vdd 0 ref_src ref_drv bench_drive", "Xfd vdd 0 fb_src fb_drv bench_drive",
             instance(cells, "pll_refbuf", "xfbbuf", {"VDD": "vdd", "VSS": "0", "IN": "fb_drv", "OUT": "fb"}), "",
             "* reference buffer, PFD, pump and monitors", refbuf_line, pfd_line,
             *pump_lines(cells, code, vdd, ("up", "upb"), ("dn", "dnb")),
             f"Vctrl vctrl 0 {vctrl:.6f}",
             instance(cells, "pll_refbuf", "xmon_up", {"VDD": "vdd", "VSS": "0", "IN": "up", "OUT": "up_mon"}),
             instance(cells, "pll_refbuf", "xmon_dn", {"VDD": "vdd", "VSS": "0", "IN": "dn", "OUT": "dn_mon"}),
             "Cmon_up up_mon 0 {1f*cap_scale + 0.15f*wire_scale}",
             "Cmon_dn dn_mon 0 {1f*cap_scale + 0.15f*wire_scale}", "",
             *wire_loads(["ref_drv", "fb_drv", "fb", "ref_sq", "en", "up", "upb", "dn", "dnb", "vctrl"]),
             spice.OPTIONS, f".tran {EDGE_STEP / 4:.4e} {edges[-1] + 2 * high_for:.4e} 0 {EDGE_STEP:.4e}"]
    return "\n".join(lines), refbuf_nets, pfd_nets


def counter_deck(cells, vdd, period, cycles, step):
    """Counter at COUNTER_RATIO clocked through the PH0 buffer, started in reload where the cell has its nodes."""
    from .counter import FB_LOAD, source_pwl

    line, nets = place(cells, "pll_div", "xdiv", {"VDD": "vdd", "VSS": "0", "CLK": "clk", "HOLD": "0", "FB": "fb",
                                                   **{f"N{bit}": "vdd" if COUNTER_RATIO >> bit & 1 else "0"
                                                      for bit in range(5)}}, "d_")
    pwl, stop = source_pwl([period] * cycles, 50e-12, SOURCE_EDGE)
    reload = {"RC": "{vdd}", "LDB": "0", "HC1": "0", "HC2": "0"}
    start = " ".join(f"v({nets[node]})={value}" for node, value in reload.items() if node in nets)
    lines = [".subckt noise_inv a y vdd vss fins=2",
             "N1 y a vdd vdd pmos_lvt l=20n nfin=fins",
             "N2 y a vss vss nmos_lvt l=20n nfin=fins",
             ".ends noise_inv", opened(cells, "pll_div"), "",
             "Vdd vdd 0 {vdd}", f"Vsource src 0 pwl({pwl})",
             "Xdrive1 src drive1 vdd 0 noise_inv fins=2", "Xdrive2 drive1 drive2 vdd 0 noise_inv fins=6",
             instance(cells, "pll_buf", "xbuf", {"VDD": "vdd", "VSS": "0", "IN": "drive2", "OUT": "clk"}),
             f"Cphase clk 0 {{{PHASE_LOAD}+0.15f*wire_scale}}", line,
             f"Cfb fb 0 {{{FB_LOAD:.3e}+0.15f*wire_scale}}",
             *wire_loads(["drive1", "drive2"]),
             f".ic {start}" if start else "", spice.OPTIONS,
             f".tran {step / 4:.4e} {stop:.4e} 0 {step:.4e}"]
    return "\n".join(lines), nets


def loop_noise_deck(cells, vdd, code, vctrl):
    """Pump with UP and DN both on at the lock point, as during the PFD's reset pulse; output is the VCTRL current."""
    return "\n".join([
        "Vdd vdd 0 {vdd}", "Von on 0 {vdd}",
        *pump_lines(cells, code, vdd, ("on", "0"), ("on", "0")),
        f"Vhold vctrl 0 dc {vctrl:.6f}", "Bsense sense 0 V = i(Vhold)",
        "Vnoise_in noise_in 0 dc 0 ac 1", "Rnoise_in noise_in 0 1k",
        ".control", "set filetype=ascii",
        f"noise v(sense) vnoise_in {LOOP_NOISE_SWEEP} 1", "setplot noise1", "write pump_noise.raw", ".endc"])


def filter_noise_deck(cells):
    """Filter alone, driven by an open pump; its output is the voltage noise of VCTRL."""
    return "\n".join([
        instance(cells, "pll_lf", "xlf", {"VCTRL": "vctrl", "VSS": "0"}),
        "Iin 0 vctrl dc 0 ac 1", spice.OPTIONS,
        ".control", "set filetype=ascii",
        f"noise v(vctrl) iin {LOOP_NOISE_SWEEP} 1", "setplot noise1", "write filter_noise.raw", ".endc"])


# ------------------------------------------------------------------------------
# Loop point
# ------------------------------------------------------------------------------

class MeasuredBands:
    """Ring curves of the bands that the calibration visits, each simulated when first asked for.

    It answers frequency() as the model's parameter set does, so the model's own
    calibration and lock point run on it, at the cost of the bands they visit.
    """

    def __init__(self, vdd, preset_volts, folder):
        self.vdd, self.preset_volts, self.folder = vdd, preset_volts, folder
        self.speed = ring.PROCESS_SPEED.get(os.environ.get("SIGNOFF_PROCESS", "ss"), 1.0)
        self.middle, self.curves = {}, {}

    def levels(self):
        presets = self.preset_volts
        return sorted({round(value, 4) for value in (blocks.WINDOW_GAP, presets["lo"], presets["mid"], presets["hi"],
                                                     self.vdd - blocks.WINDOW_GAP)})

    def curve(self, band):
        if band not in self.curves:
            levels = self.levels()
            found = ring.band_frequencies(band, levels, self.vdd, self.folder, self.speed,
                                          name=f"noise_band{band:02d}", options=blocks.OPTIONS)[0]
            values = [found[level] for level in levels]
            if np.any(np.diff(values) <= 0):
                raise NoiseError(f"band {band}: the ring's frequency does not rise with VCTRL")
            self.curves[band] = Curve(levels, values)
        return self.curves[band]

    def frequency(self, band, volts):
        if band in self.curves:
            return float(self.curves[band](volts))
        middle = self.preset_volts["mid"]
        if abs(volts - middle) > 1e-9:
            return float(self.curve(band)(volts))
        if band not in self.middle:
            found = ring.band_frequencies(band, [middle], self.vdd, self.folder, self.speed,
                                          name=f"noise_mid{band:02d}", options=blocks.OPTIONS)[0]
            self.middle[band] = found[round(middle, 4)]
        return self.middle[band]

    def gain(self, band, volts):
        return self.curve(band).slope(volts)


def loop_point(folder, vdd):
    """Band, code, lock point and the loop model's parameters at N = DIVIDE, found as the controller finds them."""
    v_mid, v_lo, v_hi, _ = blocks.preset_levels(folder, tag="noise")
    bands = MeasuredBands(vdd, {"mid": v_mid, "lo": v_lo, "hi": v_hi}, folder)
    band, code, fault = counted_calibration(bands, DIVIDE)
    v_lock = lock_point(bands, band, DIVIDE * F_REF)
    if v_lock is None:
        raise NoiseError(f"band {band} does not reach {DIVIDE * F_REF / 1e9:.3f} GHz between the rails")
    volts, up, down, _, _ = blocks.pump_tables(vdd, folder, tag="noise")
    weights = np.array([(code >> bit) & 1 for bit in range(BITS)], float)
    icp = 0.5 * sum(float(np.interp(v_lock, volts, weights @ table)) for table in (up, down))
    r, c1, c2 = blocks.filter_parameters(folder, tag="noise")
    return {"band": band, "code": code, "fault": fault, "v_lock": v_lock, "kvco": bands.gain(band, v_lock),
            "icp": icp, "r": r, "c1": c1, "c2": c2, "bands_run": sorted(set(bands.middle) | set(bands.curves))}


# ------------------------------------------------------------------------------
# Ring
# ------------------------------------------------------------------------------

def values_at(waves, nets, when):
    return {net: float(np.interp(when, waves["time"], waves[f"v({net})"])) for net in nets}


def kick_plan(nodes, period, start):
    """[(node, [(time, charge)])] a train a node, and the stop time of the run.

    Each kick of a train of n falls 1/n of a cycle later in the cycle than the
    one before, so neighbouring kicks sit at nearly the same phase and what one
    leaves unsettled is largely taken back by the next. A gap parts the trains.
    """
    plan, time = [], start
    for node, kind in nodes:
        count = KICKS[kind]
        spacing = (KICK_SPACING + 1 / count) * period
        plan.append((node, [(time + kick * spacing, KICK_CHARGE[kind]) for kick in range(count)]))
        time += count * spacing + TRAIN_GAP * period
    return plan, time + period


def ring_runs(cells, outputs, vdd, band, vctrl, folder, pool):
    """Start the unkicked state run, the unkicked reference and the kicked run; returns the plan and futures."""
    devices = transistors(cells, RING_CELL)
    stage, rails = ring_structure(devices, outputs)
    inner_stage = [node for node in stage if node not in outputs]
    period = 1 / (DIVIDE * F_REF)
    step = period / POINTS_A_CYCLE
    kicked_nodes = [(outputs[0], "stage")] + [(rail, "rail") for rail in rails]
    plan, stop = kick_plan(kicked_nodes, period, START_TIME + period)
    empty = [(node, []) for node, _ in plan]
    ports = [f"v({port.lower()})" for port in outputs]

    body, ring_nets, buffers, tail_nets = ring_deck(cells, outputs, inner_stage, vdd, band, vctrl,
                                                    START_TIME + STATE_CYCLES * period, step, empty)
    nets = [net for net in dict.fromkeys(ring_nets.values()) if net != "0"]
    nets += [net for names in [tail_nets, *buffers.values()] for net in dict.fromkeys(names.values())
             if net not in nets + ["0"]]
    futures = {"state": pool.submit(spice.run_waves, body, "ring_state", [f"v({net})" for net in nets], folder)}
    body = ring_deck(cells, outputs, inner_stage, vdd, band, vctrl, stop, step, empty)[0]
    futures["reference"] = pool.submit(spice.run_waves, body, "ring_reference", ports, folder)
    body = ring_deck(cells, outputs, inner_stage, vdd, band, vctrl, stop, step, plan)[0]
    currents = [f"i(vkick{index})" for index in range(len(plan))]
    futures["kicked"] = pool.submit(spice.run_waves, body, "ring_kicked", ports + currents, folder)
    return {"stage": stage, "rails": rails, "plan": plan, "ring_nets": ring_nets, "buffers": buffers,
            "tail_nets": tail_nets, "futures": futures}


def kick_sensitivities(reference, kicked, plan, outputs, vdd):
    """{kicked node: (phases, sensitivity in rad/C, charges)} from the kicked run against the reference."""
    level = vdd / 2
    kick_times = np.array([time for _, train in plan for time, _ in train])
    times, departures = [], []
    for port in outputs:
        for edge in ("rise", "fall"):
            found = edge_departures(fine_crossings(reference["time"], reference[f"v({port.lower()})"], level, edge),
                                    fine_crossings(kicked["time"], kicked[f"v({port.lower()})"], level, edge),
                                    START_TIME)
            times.append(found[0])
            departures.append(found[1])
    times, departures = np.concatenate(times), np.concatenate(departures)
    order = np.argsort(times)
    times, departures = times[order], departures[order]
    if np.any(np.abs(departures[times < kick_times[0] - 4 * KICK_WIDTH]) > 1e-16):
        raise MeasureError("the kicked run departs from the reference before its first kick")
    rising = after(fine_crossings(reference["time"], reference[f"v({outputs[0].lower()})"], level, "rise"),
                   START_TIME)
    period = float(np.median(np.diff(rising)))
    shifts = kick_shifts(times, departures, kick_times, period)
    found, first = {}, 0
    for index, (node, train) in enumerate(plan):
        span = slice(first, first + len(train))
        first += len(train)
        charges = kick_charges(kicked["time"], kicked[f"i(vkick{index})"], kick_times[span], period)
        phases, values = sensitivity(cycle_phases(kick_times[span], rising), shifts[span], charges, period)
        found[node] = (phases, values, charges)
    return found, period


def stage_delays(state, ring_nets, stage, level):
    """(phase in rad of each stage node's rising edge after the first stage node's, last rising edge, period)."""
    rising = fine_crossings(state["time"], state[f"v({ring_nets[stage[0]]})"], level, "rise")
    if rising.size < 4:
        raise MeasureError("the ring does not oscillate in the state run")
    period = float(np.median(np.diff(rising[-4:])))
    origin = rising[-3]
    delays = {}
    for node in stage:
        edges = after(fine_crossings(state["time"], state[f"v({ring_nets[node]})"], level, "rise"), origin - 1e-15)
        if edges.size == 0:
            raise MeasureError(f"the stage node {node} does not rise in the last cycles of the state run")
        delays[node] = 2 * math.pi * ((edges[0] - origin) / period % 1.0)
    return delays, origin, period


def ring_banks(cells, stage, cell=RING_CELL, supplies=SUPPLIES):
    """{bank node: stage node} of the nodes that a capacitor joins to a stage node and a transistor switches."""
    switched = {node for _, drain, _, source in transistors(cells, cell) for node in (drain, source)}
    banks = {}
    for line in cells[cell.lower()][1]:
        words = line.split()
        if words[0][0].upper() == "C":
            for node, other in ((words[1], words[2]), (words[2], words[1])):
                if node in stage and other not in stage and other not in supplies and other in switched:
                    banks[other] = node
    return banks


def sensitivity_map(kicked, delays, stage, banks=None):
    """{node: (kicked node, phase shift)}: kicked nodes as measured, the other stage nodes from the kicked stage
    node shifted by their delay, and bank nodes, when given, as their own stage node."""
    source = next(node for node in kicked if node in stage)
    found = {node: (node, 0.0) for node in kicked}
    for node in stage:
        found.setdefault(node, (source, delays[node] - delays[source]))
    for bank, node in (banks or {}).items():
        found.setdefault(bank, found[node])
    return found


def node_sensitivity(node, kicked, mapping, at):
    """Sensitivity of a ring node at the phases at, in rad/C; zero for a node that has none."""
    if node not in mapping:
        return np.zeros_like(np.asarray(at, float))
    source, shift = mapping[node]
    phases, values, _ = kicked[source]
    return periodic_interpolate(phases, values, np.asarray(at) - shift)


def ring_frozen(cells, state, ring_nets, tail_nets, level, folder):
    """Device densities of the ring and its tail at INSTANTS points of the last whole cycle of the state run.

    The tail's terminals keep the ring's node names where the two cells share a
    net, and are named xtail.NODE elsewhere.
    """
    rising = fine_crossings(state["time"], state[f"v({ring_nets[schematic_outputs(RING_CELL)[0]]})"], level, "rise")
    period = float(np.median(np.diff(rising[-4:])))
    instants = rising[-3] + np.arange(INSTANTS) * period / INSTANTS
    nets = [net for net in dict.fromkeys(ring_nets.values()) if net != "0"]
    held = [values_at(state, nets, when) for when in instants]
    densities, terminals, _ = frozen_noise(cells, RING_CELL, "xvco", ring_nets, held, "ring_frozen", folder)
    tail_free = [net for net in dict.fromkeys(tail_nets.values()) if net != "0"]
    held = [values_at(state, tail_free, when) for when in instants]
    tail_densities, tail_terminals, _ = frozen_noise(cells, TAIL_CELL, "xtail", tail_nets, held, "tail_frozen", folder)
    shared = {net: node for node, net in ring_nets.items()}
    for device, (drain, source) in tail_terminals.items():
        terminals[device] = tuple(shared.get(tail_nets[node], f"xtail.{node}") for node in (drain, source))
    densities.update(tail_densities)
    return densities, terminals


def ring_terms(densities, terminals, kicked, mapping):
    """(white term, flicker term at the upper frozen point, flicker exponent, devices left out) of the ring."""
    phases = 2 * math.pi * np.arange(INSTANTS) / INSTANTS
    white_term = flicker_term = high = low = 0.0
    left_out = []
    for device, (white, flicker_high, flicker_low) in densities.items():
        drain, source = terminals[device]
        weights = node_sensitivity(drain, kicked, mapping, phases) - node_sensitivity(source, kicked, mapping, phases)
        if not np.any(weights):
            left_out.append(device)
            continue
        white_part, flicker_part = device_terms(weights, white, flicker_high)
        white_term += white_part
        flicker_term += flicker_part
        high += float(np.sum(flicker_high))
        low += float(np.sum(flicker_low))
    return white_term, flicker_term, flicker_exponent(FROZEN_POINTS[0], low, FROZEN_POINTS[1], high), left_out


# ------------------------------------------------------------------------------
# Edges of the gates
# ------------------------------------------------------------------------------

def path_crossings(waves, nets, start, end, level):
    """[(net, time, slew)] of every crossing of level by the nets between start and end, in time order."""
    found = []
    for net in nets:
        volts = waves[f"v({net})"]
        slope = np.gradient(volts, waves["time"])
        for edge in ("rise", "fall"):
            for time in fine_crossings(waves["time"], volts, level, edge):
                if start < time <= end:
                    found.append((net, float(time), float(abs(np.interp(time, waves["time"], slope)))))
    if not found:
        raise MeasureError(f"no node switches between {start * 1e9:.4f} and {end * 1e9:.4f} ns")
    return sorted(found, key=lambda item: item[1])


def gate_nets(cells, cell, nets):
    """Nets that drive a gate inside a placed cell; stack nodes between devices are not among them."""
    return {nets[gate] for _, _, gate, _ in transistors(cells, cell)}


def path_timing(cells, cell, instance_name, nets, waves, crossings, stem, folder, vdd):
    """(white variance in s^2, flicker timing density at the upper and lower frozen points, details) of an edge path.

    details holds (net, time, slew, current, white sigma) of each crossing.
    """
    free = [net for net in dict.fromkeys(nets.values()) if net != "0"]
    held = [values_at(waves, free, time) for _, time, _ in crossings]
    densities, terminals, currents = frozen_noise(cells, cell, instance_name, nets, held, stem, folder, currents=True)
    variance = high = low = 0.0
    details = []
    for index, (net, time, slew) in enumerate(crossings):
        touching = [device for device, (drain, source) in terminals.items()
                    if device in densities and net in (nets[drain], nets[source])]
        if not touching:
            raise MeasureError(f"no device drives the switching net {net}")
        white = sum(densities[device][0][index] for device in touching)
        flicker_high = sum(densities[device][1][index] for device in touching)
        flicker_low = sum(densities[device][2][index] for device in touching)
        current = abs(currents[index].get(net, 0.0))
        part, upper = edge_timing(white, flicker_high, current, slew, vdd)
        _, lower = edge_timing(white, flicker_low, current, slew, vdd)
        variance, high, low = variance + float(part), high + float(upper), low + float(lower)
        details.append((net, time, slew, current, math.sqrt(float(part))))
    return variance, high, low, details


def path_density(variance, high, low, details, rate, grid):
    """Timing density in s^2/Hz of a path whose edges come at rate, on the grid."""
    white = sampled_white(variance, rate)
    if high <= 0:
        return np.full_like(grid, white)
    exponent = flicker_exponent(FROZEN_POINTS[0], low, FROZEN_POINTS[1], high)
    return white + high * (FROZEN_POINTS[1] / grid) ** exponent


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def say(name, value, digits=5):
    print(f"{name} = {value:.{digits}g}", flush=True)


def pfd_job(cells, vdd, point, folder):
    """(reset pulse width, {path: timing}) of the reference buffer and the PFD at the lock point."""
    from .pump import pulse_widths

    level = vdd / 2
    edges, high_for = (100e-12,), 150e-12
    body, refbuf_nets, pfd_nets = pfd_deck(cells, vdd, point["code"], point["v_lock"], edges, high_for)
    recorded = [net for net in dict.fromkeys(list(refbuf_nets.values()) + list(pfd_nets.values())) if net != "0"]
    waves, _ = spice.run_waves(body, "pfd_edges", [f"v({net})" for net in recorded], folder)
    opening = edges[0] - 50e-12
    up = pulse_widths(waves["time"], waves["v(up)"], level, opening, edges[0] + high_for)
    down = pulse_widths(waves["time"], waves["v(dn)"], level, opening, edges[0] + high_for)
    if up.size != 1 or down.size != 1:
        raise NoiseError("expected one UP and one DN pulse at the edge pair")

    ref_in, ref_out = (crossing_after(waves, net, level, opening) for net in ("ref_drv", "ref_sq"))
    switching = [net for net in dict.fromkeys(refbuf_nets.values()) if net not in ("0", "vdd", "ref_drv")
                 and (net in gate_nets(cells, "pll_refbuf", refbuf_nets) or net == "ref_sq")]
    paths = {"refbuf": path_timing(cells, "pll_refbuf", "xrefbuf", refbuf_nets, waves,
                                   path_crossings(waves, switching, ref_in, ref_out, level), "refbuf_frozen", folder,
                                   vdd)}
    inner = [net for net in dict.fromkeys(pfd_nets.values()) if net not in ("0", "vdd", "ref_sq", "fb", "en")
             and (net in gate_nets(cells, "pll_pfd", pfd_nets) or net in ("up", "upb", "dn", "dnb"))]
    # Both inputs arrive together, so one window from the first input edge to the last output edge holds
    # the set paths of both; the reset path switches only once UP and DN are both high.
    first = min(ref_out, crossing_after(waves, "fb", level, opening))
    last = max(crossing_after(waves, net, level, opening) for net in ("up", "dn"))
    crossings = path_crossings(waves, inner, first, last, level)
    paths["pfd"] = path_timing(cells, "pll_pfd", "xpfd", pfd_nets, waves, crossings, "pfd_frozen", folder, vdd)
    return float(min(up[0], down[0])), paths


def counter_job(cells, vdd, folder):
    """Timing of the counter's path from the clock edge before its first FB edge to that edge."""
    level, period = vdd / 2, 1 / (DIVIDE * F_REF)
    body, nets = counter_deck(cells, vdd, period, COUNTER_RATIO + COUNTER_LEAD, COUNTER_STEP)
    recorded = [net for net in dict.fromkeys(nets.values()) if net != "0"]
    waves, _ = spice.run_waves(body, "counter_edges", [f"v({net})" for net in recorded], folder)
    switching = [net for net in recorded if net != "vdd"]
    fb_edge = crossing_after(waves, "fb", level, 0.0)
    clock = fine_crossings(waves["time"], waves["v(clk)"], level, "rise")
    if not np.any(clock < fb_edge):
        raise MeasureError("FB rises before the first clock edge")
    gates = gate_nets(cells, "pll_div", nets)
    crossings = path_crossings(waves, [net for net in switching if net != "clk" and (net in gates or net == "fb")],
                               clock[clock < fb_edge][-1], fb_edge, level)
    return path_timing(cells, "pll_div", "xdiv", nets, waves, crossings, "counter_frozen", folder, vdd)


def loop_noise_job(cells, vdd, point, folder):
    """(frequency, white, flicker) of the pump current with UP and DN on, and (frequency, density) of VCTRL
    from the filter resistor alone."""
    spice.run(loop_noise_deck(cells, vdd, point["code"], point["v_lock"]), "pump_noise", folder)
    frequency, total, flicker = spectrum(folder, "pump_noise")
    spice.run(filter_noise_deck(cells), "filter_noise", folder)
    filter_frequency, filter_total, _ = spectrum(folder, "filter_noise")
    return (frequency, total - flicker, flicker), (filter_frequency, filter_total)


def buffer_job(cells, state, buffers, port, vdd, folder):
    """Timing of the rising edge of one output buffer, from the state run."""
    level = vdd / 2
    net = port.lower()
    rising = fine_crossings(state["time"], state[f"v({net})"], level, "rise")
    start = rising[-2]
    end = crossing_after(state, f"ck_{net}", level, start)
    nets = buffers[port]
    switching = [name for name in dict.fromkeys(nets.values()) if name not in ("0", "vdd", net)
                 and (name in gate_nets(cells, BUFFER_CELL, nets) or name == f"ck_{net}")]
    return path_timing(cells, BUFFER_CELL, f"xbuf_{net}", nets, state,
                       path_crossings(state, switching, start, end, level), "buffer_frozen", folder, vdd)


def main():
    vdd = spice.corner_parameter("vdd")
    folder = spice.work_folder()
    cells = subcircuits(spice.environment_files()[1].read_text())
    outputs = schematic_outputs(RING_CELL)
    f_out = DIVIDE * F_REF
    print("# estimate from simulated sensitivities and device noise; the device noise rests on the BSIM-CMG "
          "default noise parameters, as the ASAP7 model cards have an empty noise section", flush=True)

    # loop point and transfer
    point = loop_point(folder, vdd)
    loop = SampledLoop(point["icp"], point["kvco"], DIVIDE, point["r"], point["c1"], point["c2"], F_REF)
    bandwidth, peaking = loop.bandwidth_and_peaking()
    fault = f" ({point['fault']})" if point["fault"] else ""
    print(f"# N = {DIVIDE}: band {point['band']}, code {point['code']}{fault}, v_lock {point['v_lock']:.4f} V, "
          f"Kvco {point['kvco'] / 1e9:.3f} GHz/V, Icp {point['icp'] * 1e6:.2f} uA, R {point['r']:.4g} ohm, "
          f"C1 {point['c1']:.4g} F, C2 {point['c2']:.4g} F, bandwidth {bandwidth / 1e6:.3f} MHz, "
          f"peaking {peaking:.3f} dB; bands simulated {point['bands_run']}", flush=True)
    grid = frequency_grid()
    reference_shape, ring_shape = loop_shapes(grid, loop)

    # every simulation from here on goes through the pool, two at a time
    with ThreadPoolExecutor(max_workers=2) as pool:
        ring_info = ring_runs(cells, outputs, vdd, point["band"], point["v_lock"], folder, pool)
        pfd = pool.submit(pfd_job, cells, vdd, point, folder)
        counter = pool.submit(counter_job, cells, vdd, folder)
        loop_noise = pool.submit(loop_noise_job, cells, vdd, point, folder)
        state, _ = ring_info["futures"]["state"].result()
        frozen = pool.submit(ring_frozen, cells, state, ring_info["ring_nets"], ring_info["tail_nets"], vdd / 2,
                             folder)
        buffer = pool.submit(buffer_job, cells, state, ring_info["buffers"], outputs[1], vdd, folder)
        reference, _ = ring_info["futures"]["reference"].result()
        kicked_waves, _ = ring_info["futures"]["kicked"].result()
        reset, paths = pfd.result()
        paths["counter"] = counter.result()
        (pump_frequency, pump_white, pump_flicker), (filter_frequency, filter_density) = loop_noise.result()
        densities, terminals = frozen.result()
        buffer_timing = buffer.result()

    # ring
    kicked, period = kick_sensitivities(reference, kicked_waves, ring_info["plan"], outputs, vdd)
    delays, _, _ = stage_delays(state, ring_info["ring_nets"], ring_info["stage"], vdd / 2)
    mapping = sensitivity_map(kicked, delays, ring_info["stage"])
    white_term, flicker_term, exponent, left_out = ring_terms(densities, terminals, kicked, mapping)

    # The band switches reach the ring through the bank capacitors and their own channel, so they are
    # left out; giving each bank node the whole sensitivity of its stage node bounds what they could add.
    banks = ring_banks(cells, ring_info["stage"])
    bound = ring_terms(densities, terminals, kicked, sensitivity_map(kicked, delays, ring_info["stage"], banks))
    free_running = free_running_phase_noise(grid, white_term, flicker_term, FROZEN_POINTS[1], exponent)
    print(f"# ring at v_lock: {1 / period / 1e9:.5f} GHz free-running; stage nodes {ring_info['stage']}, "
          f"rails {ring_info['rails']}", flush=True)

    # every source at the output
    sources = {"ring": timing_from_phase_noise(free_running, f_out) * ring_shape}
    gated = gated_current(pump_white, pump_flicker, reset * F_REF)
    sources["pump"] = on_grid(pump_frequency, gated, grid) / (point["icp"] * F_REF) ** 2 * reference_shape
    sources["filter"] = on_grid(filter_frequency, filter_density, grid) * (point["kvco"] / grid) ** 2 \
        / (2 * math.pi * f_out) ** 2 * ring_shape
    for name in ("pfd", "refbuf", "counter"):
        sources[name] = path_density(*paths[name], F_REF, grid) * reference_shape
    # The first output clocks the counter, so its buffer's noise is shaped by 1 - H; a phase outside
    # the loop carries its own buffer's noise and the first buffer's through H, which is the worse.
    sources["buffer"] = path_density(*buffer_timing, f_out, grid) * (1 + reference_shape)

    terms = (white_term, flicker_term, exponent)
    jitters = report(kicked, sources, grid, terms, bound, left_out, reset, folder)
    write_details(folder, kicked, terms, left_out, {**paths, "buffer": buffer_timing}, jitters)
    spice.print_cpu_time()
    return 0


def crossing_after(waves, net, level, time):
    edges = after(fine_crossings(waves["time"], waves[f"v({net})"], level, "rise"), time)
    if edges.size == 0:
        raise MeasureError(f"{net} never rises after {time * 1e9:.3f} ns")
    return float(edges[0])


def report(kicked, sources, grid, terms, bound, left_out, reset, folder):
    """Print the figures and write the table of phase noise by source against offset."""
    white_term, flicker_term, exponent = terms
    f_out = DIVIDE * F_REF
    for node, (phases, values, _) in kicked.items():
        rms, mean = cycle_moments(phases, values)
        say(f"isf_rms_{node.lower()}_rad_per_fc", rms * 1e-15)
        say(f"isf_dc_{node.lower()}_rad_per_fc", mean * 1e-15)
    for offset in REPORT_OFFSETS:
        value = free_running_phase_noise([offset], white_term, flicker_term, FROZEN_POINTS[1], exponent)[0]
        say(f"ring_pn_{offset / 1e6:g}mhz_dbc", 10 * math.log10(value))
    say("ring_flicker_corner_mhz", FROZEN_POINTS[1] * (flicker_term / white_term) ** (1 / exponent) / 1e6)
    say("ring_devices_left_out", len(left_out))
    say("ring_bank_bound_db", 10 * math.log10((bound[0] + bound[1]) / (white_term + flicker_term)))
    say("pfd_reset_ps", reset * 1e12)
    jitters = {name: jitter_from_timing(grid, density) for name, density in sources.items()}
    for name, value in jitters.items():
        say(f"jitter_{name}_ps", value * 1e12)
    say("jitter_ps", math.sqrt(sum(value ** 2 for value in jitters.values())) * 1e12)

    free_running = free_running_phase_noise(grid, white_term, flicker_term, FROZEN_POINTS[1], exponent)
    columns = {**sources, "total": sum(sources.values())}
    header = "offset_hz " + " ".join(f"{name}_dbc" for name in columns) + " ring_free_running_dbc"
    table = np.column_stack([grid] + [phase_noise_from_timing(values, f_out) for values in columns.values()] +
                            [10 * np.log10(free_running)])
    np.savetxt(folder / "phase_noise.txt", table, fmt="%.6g",
               header=f"phase noise at {f_out / 1e9:g} GHz by source, single sideband, dBc/Hz\n{header}")
    return jitters


def write_details(folder, kicked, terms, left_out, paths, jitters):
    details = {
        "sensitivity": {node: {"phases_rad": phases.tolist(), "rad_per_c": values.tolist(), "charges_c": charges.tolist()}
                        for node, (phases, values, charges) in kicked.items()},
        "ring_terms": dict(zip(("white", "flicker", "exponent"), terms), flicker_hz=FROZEN_POINTS[1]),
        "left_out": left_out,
        "paths": {name: [dict(zip(("net", "time_s", "slew_v_per_s", "current_a", "sigma_s"), crossing))
                         for crossing in timing[3]] for name, timing in paths.items()},
        "jitter_s": jitters,
    }
    (folder / "noise_details.json").write_text(json.dumps(details, indent=1) + "\n")


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (NoiseError, MeasureError, WaveError, TransferError, LoopError, spice.SimulationError, blocks.BlockError,
            ring.BenchError) as error:
        sys.exit(f"noise: {error}")
