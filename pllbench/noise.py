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
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from pllmodel.parameters import BITS, Curve
from pllmodel.transfer import SampledLoop, TransferError

from . import blocks, ring, spice
from .impulse import (after, cycle_moments, cycle_phases, device_terms, edge_departures, fine_crossings,
                      flicker_exponent, free_running_phase_noise, kick_charges, kick_shifts, periodic_interpolate,
                      sensitivity)
from .loop import LoopError
from .measure import MeasureError
from .model import counted_calibration, lock_point
from .netlists import (SUPPLIES, NetlistError, cell_nodes, opened, ring_banks, ring_structure, schematic_outputs,
                       subcircuits, transistors)
from .noise_decks import (BUFFER_CELL, COUNTER_RATIO, FROZEN_POINTS, KICK_WIDTH, RING_CELL, TAIL_CELL, counter_deck,
                          filter_noise_deck, frozen_deck, loop_noise_deck, pfd_deck, ring_deck)
from .rawfile import device_densities, holding_currents, read_raw, spectrum
from .shaping import (frequency_grid, gated_current, edge_timing, jitter_from_timing, loop_shapes, on_grid,
                      phase_noise_from_timing, sampled_white, timing_from_phase_noise)
from .waves import WaveError


# ------------------------------------------------------------------------------
# Plan
# ------------------------------------------------------------------------------

F_REF            = 250e6
DIVIDE           = 16
REPORT_OFFSETS   = (1e6, 6e6)

KICKS            = {"stage": 40, "rail": 20}  # the stage outputs' sensitivity has the sharper peaks
KICK_SPACING     = 2           # whole periods between kicks, plus one step through the cycle
TRAIN_GAP        = 2           # periods added between the trains of two nodes
KICK_CHARGE      = {"stage": 2e-15, "rail": 5e-15}
POINTS_A_CYCLE   = 200
START_TIME       = 2e-9        # growth from the equal-output state
STATE_CYCLES     = 4           # whole cycles after START_TIME in the state run
INSTANTS         = 64          # frozen bias points a cycle

COUNTER_LEAD     = 1           # clock cycles after the one that ends the count
COUNTER_STEP     = 2.5e-12     # its crossings only place the frozen instants


class NoiseError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Frozen bias points
# ------------------------------------------------------------------------------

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
    banks = ring_banks(cells, ring_info["stage"], RING_CELL)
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
    except (NoiseError, NetlistError, MeasureError, WaveError, TransferError, LoopError, spice.SimulationError,
            blocks.BlockError, ring.BenchError) as error:
        sys.exit(f"noise: {error}")
