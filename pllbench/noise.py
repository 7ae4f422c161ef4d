# ------------------------------------------------------------------------------
# noise.py: phase noise and integrated jitter of the locked loop
# ------------------------------------------------------------------------------
"""Integrated jitter of the locked loop at N = 16, estimated device by device.

The estimate rests on the BSIM-CMG default noise parameters. The ASAP7 model
cards have an empty noise section, so the thermal and flicker noise of every
device is the model's default, and the figure is only as good as those defaults.
A noiseless transient gives no random jitter, so every source is carried from a
sensitivity and a noise density to the output phase.

Every transistor and resistor of the cells that the bench names is counted in
one source, or left out with a bound from its own sensitivity. The bench prints
the bounds and fails when they pass a tenth of the total jitter power.

The ring's impulse sensitivity comes from trains of small charge kicks in one
transient, on one stage output, on each rail of the ring (VGM and the latch
rails) and on the plate of each bank that the band switches in. Each kick's
settled phase shift is measured against an unkicked reference run of the same
length, edge by edge, because the ring's period still creeps for tens of
nanoseconds after it starts. The other stage outputs and plates take the kicked
one's sensitivity, shifted by their own delay in the cycle. The static nets of
the ring (enables and band switch gates) and VGM take a DC current step each in
a third run, and the slope of its edges against the reference gives the ring's
frequency change per amp.

The device noise comes from .noise at instants of the unkicked cycle with
every node of the ring held by a source at its value at that instant. Frozen
states keep each instant's bias exactly that of the running ring, which an
opened ring would only approach. Each noise source of a device flows only into
the sources at the two terminals that it joins, so one analysis of the holding
currents, each weighted by a distinct number, gives every source alone. The
time-variant model of Hajimiri and Lee combines the two for each device, with
the sensitivities of the two terminals subtracted: white noise through the
mean square of sensitivity times noise amplitude over the cycle (Gamma_rms),
flicker noise through the square of its mean (Gamma_dc). An open bank's plate
is not kicked; its devices are left out, bounded by their stage node's
sensitivity and a current step on the plate.

The tail reaches the ring only through its current into VGM. Its devices come
from .noise of the tail alone with VGM held at the ring's level, each device's
share of the current into that source times the ring's frequency change per
amp of VGM: frequency modulation, with the rest of VGM's sensitivity carrying
the tail's white noise near the carrier's harmonics.

The loop sources are the pump (UP and DN both on for the PFD's reset pulse at
the lock point, with its bias, and the idle preset, whose noise reaches VCTRL
at all times), the filter resistor, the
PFD, the reference buffer and the counter (the timing noise of each switching
node from its noise current over its charging current, at the instant it
crosses mid-supply, with the nets that do not switch left free so that their
devices reach the edge through the gates they drive) and the output buffer of
a phase outside the loop. They are shaped by the closed-loop transfer of the
loop sampled at the reference edges, at the band and code that the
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

import numpy as np

from pllmodel.parameters import BITS, Curve
from pllmodel.transfer import SampledLoop, TransferError

from . import blocks, ring, spice
from .accounting import AccountingError, Ledger, grouped
from .impulse import (after, cycle_moments, cycle_phases, device_terms, edge_departures, fine_crossings,
                      flicker_exponent, fm_phase_noise, free_running_phase_noise, kick_charges, kick_shifts,
                      periodic_interpolate, sensitivity, step_sensitivities)
from .loop import LoopError
from .measure import MeasureError
from .model import counted_calibration, lock_point
from .netlists import (SUPPLIES, NetlistError, cell_nodes, device_terminals, opened, ring_banks, ring_structure,
                       schematic_outputs, subcircuits, transistors)
from .noise_decks import (BUFFER_CELL, COUNTER_RATIO, FROZEN_POINTS, KICK_WIDTH, RING_CELL, STEP_EDGE, TAIL_CELL,
                          counter_deck, edge_frozen_deck, filter_noise_deck, frozen_deck, loop_noise_deck,
                          pfd_deck, ring_deck, tail_noise_deck)
from .rawfile import device_key, device_spectra, pair_densities, printed_values, read_raw
from .shaping import (frequency_grid, gated_current, edge_timing, integrate_density, loop_shapes, on_grid,
                      phase_noise_from_timing, sampled_white, timing_from_phase_noise)
from .waves import WaveError


# ------------------------------------------------------------------------------
# Plan
# ------------------------------------------------------------------------------

F_REF            = 250e6
DIVIDE           = 16
REPORT_OFFSETS   = (1e6, 6e6)

# Devices of the tail by name: NAME* takes every name that starts with NAME,
# NAME alone one device. A device of the tail that no row takes stops the bench.
TAIL_GROUPS = {
    "slow":   ("NR*", "RR*", "NS*"),    # reference, slow mirror and diode
    "filter": ("RF", "NF*"),            # filter resistor and its bypass switches
    "fast":   ("NV*", "RV"),            # resistor-set V-to-I and its copy into VGM
    "nt":     ("NT",),
    "enable": ("NE*",),
}
TAIL_GATES       = ("NG", "ND")  # the slow gate of NT, the first found
TAIL_PORT        = "VGM"

# Cells counted device by device, by the source that carries them
NAMED_CELLS = {
    "ring":    (TAIL_CELL, RING_CELL),
    "pump":    ("pll_cp", "pll_bias", "pll_preset"),
    "filter":  ("pll_lf",),
    "pfd":     ("pll_pfd",),
    "refbuf":  ("pll_refbuf",),
    "counter": ("pll_div",),
    "buffer":  (BUFFER_CELL,),
}

KICKS            = {"stage": 40, "rail": 20, "bank": 12}  # the stage outputs' sensitivity has the sharper peaks
KICK_SPACING     = 2           # whole periods between kicks, plus one step through the cycle
TRAIN_GAP        = 2           # periods added between the trains of two nodes
KICK_CHARGE      = {"stage": 2e-15, "rail": 5e-15, "bank": 5e-15}
POINTS_A_CYCLE   = 200
START_TIME       = 2e-9        # growth from the equal-output state
STATE_CYCLES     = 4           # whole cycles after START_TIME in the state run
INSTANTS         = 64          # frozen bias points a cycle

STEP_CURRENT     = 10e-6       # DC step into VGM and into each static net of the ring
PLATE_STEP       = 1e-6        # DC step into an open plate, which only its 1-fin pull-up holds
STEP_AGREEMENT   = 0.1         # largest share by which VGM's step and kick sensitivities may differ
STEP_SETTLE      = 2           # periods from a step to the first edge that counts
STEP_WINDOW      = 4           # periods of edges fitted under each step
STATIC_SWING     = 0.1         # of VDD over a cycle: a ring net that moves less is static
BANK_SWING       = 0.75        # of its stage node's swing: a plate that moves less is switched in

COUNTER_LEAD     = 1           # clock cycles after the one that ends the count
COUNTER_STEP     = 2.5e-12     # its crossings only place the frozen instants
FREE_TOLERANCE   = 0.025       # V, a free net's operating point against the edge run
REST_MARGIN      = 0.05        # of VDD from a rail, where a net that does not switch rests
REST_LEAD        = 20e-12      # before a crossing, for which a free net must have rested at a rail
MID_BAND         = 0.2         # of VDD from each rail, beyond which a held gate is in mid-transition


class NoiseError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Frozen bias points
# ------------------------------------------------------------------------------

def frozen_noise(cells, cell, instance_name, nets, held, stem, folder):
    """Noise of every device of a placed cell at each instant of held, with every net of the cell frozen.

    nets maps every node of the cell to its net, as place gives it. Returns
    ({device: {pair: (white, flicker at the upper frozen point, flicker at the
    lower)}}, each an array over the instants, {device: {terminal: node}}),
    devices by their netlist names and pairs as terminal letters (ds, gd, ...).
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
    spice.run(frozen_deck(opened(cells, cell), line, rows, weights, stem), stem, folder)
    terminals = device_terminals(cells, cell)
    names = {device_key(instance_name, name): name for name in terminals}
    by_net = {key: {terminal: nets[node] for terminal, node in terminals[name].items()} for key, name in names.items()}
    collected = {name: {} for name in terminals}
    for index in range(len(rows)):
        plot, vectors, table = read_raw(folder / f"{stem}_{index:02d}.raw")
        if "Spectral" not in plot or table.shape[0] != 2:
            raise MeasureError(f"{stem}_{index:02d}.raw holds {plot!r}, not the two-point noise spectrum")
        for key, pairs in pair_densities(vectors, table, by_net, weights).items():
            for pair, (white, flicker) in pairs.items():
                collected[names[key]].setdefault(pair, []).append((white[1], flicker[1], flicker[0]))
    densities = {name: {pair: tuple(np.array(series) for series in zip(*values)) for pair, values in pairs.items()}
                 for name, pairs in collected.items()}
    return densities, terminals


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


def step_plan(nodes, period, start):
    """[(node, [(on, off, amps)])] one step a node, in turn, and the stop time of the run."""
    plan, time = [], start
    for node, amps in nodes:
        off = time + (STEP_SETTLE + STEP_WINDOW) * period
        plan.append((node, [(time, off, amps)]))
        time = off
    return plan, time + period


def ring_layout(cells, outputs):
    """Stage nodes, rails, the ports that the deck holds, bank plates and the gate that switches each plate."""
    stage, rails = ring_structure(transistors(cells, RING_CELL), outputs)
    ports, _ = cell_nodes(cells, RING_CELL)
    banks = ring_banks(cells, stage, RING_CELL)
    gates = {}
    for terminals in device_terminals(cells, RING_CELL).values():
        for bank in banks:
            if bank in (terminals["d"], terminals.get("s")) and "g" in terminals:
                gates.setdefault(bank, set()).add(terminals["g"])
    for bank, found in gates.items():
        if len(found) != 1:
            raise NetlistError(f"the bank plate {bank} is switched by {sorted(found)}, not one gate")
    period = 1 / (DIVIDE * F_REF)
    return {"stage": stage, "rails": rails, "inner_stage": [node for node in stage if node not in outputs],
            "held": [port for port in ports if port not in outputs and port not in rails], "banks": banks,
            "bank_gates": {bank: found.pop() for bank, found in gates.items()}, "period": period,
            "step": period / POINTS_A_CYCLE}


def ring_state(cells, outputs, layout, vdd, band, vctrl, folder):
    """(waves, {ring node: net}, {output port: {buffer node: net}}) of the unkicked state run."""
    body, ring_nets, buffers = ring_deck(cells, outputs, layout["inner_stage"], vdd, band, vctrl,
                                         START_TIME + STATE_CYCLES * layout["period"], layout["step"], [])
    nets = [net for net in dict.fromkeys(ring_nets.values()) if net != "0"]
    nets += [net for names in buffers.values() for net in dict.fromkeys(names.values()) if net not in nets + ["0"]]
    waves, text = spice.run_waves(body, "ring_state", [f"v({net})" for net in nets], folder,
                                  after=spice.slow_gate_start(f"xtail.{tail_gate(cells).lower()}"))
    waves["slow_gate_start"] = spice.printed_values(text, ("slow_gate_start",))["slow_gate_start"]
    return waves, ring_nets, buffers


def last_cycle(waves, net, level):
    """(start, period) of the last whole cycle of a net in a run."""
    rising = fine_crossings(waves["time"], waves[f"v({net})"], level, "rise")
    if rising.size < 4:
        raise MeasureError("the ring does not oscillate in the state run")
    return float(rising[-3]), float(np.median(np.diff(rising[-4:])))


def ring_nodes(cells, layout, state, ring_nets, vdd):
    """Classes of the ring's inner nodes from their swing over the last cycle of the state run.

    A bank plate that moves much less than its stage node is switched in and is
    kicked; one that moves with it is open. A net that hardly moves is static
    and takes a current step. Any other node has no rule, which raises.
    """
    start, period = last_cycle(state, ring_nets[layout["stage"][0]], vdd / 2)
    inside = (state["time"] >= start) & (state["time"] <= start + period)

    def swing(node):
        volts = state[f"v({ring_nets[node]})"][inside]
        return float(np.max(volts) - np.min(volts))

    closed = {bank: node for bank, node in layout["banks"].items() if swing(bank) < BANK_SWING * swing(node)}
    opened_banks = {bank: node for bank, node in layout["banks"].items() if bank not in closed}
    known = set(layout["stage"]) | set(layout["rails"]) | set(layout["banks"]) | set(layout["held"])
    _, inner = cell_nodes(cells, RING_CELL)
    static = [node for node in inner if node not in known and swing(node) < STATIC_SWING * vdd]
    unknown = [node for node in inner if node not in known and node not in static]
    if unknown:
        raise NoiseError(f"no sensitivity rule for the ring nodes {', '.join(unknown)}, which move "
                         f"{', '.join(f'{swing(node) * 1e3:.0f}' for node in unknown)} mV a cycle")
    return {"closed": closed, "open": opened_banks, "static": static}


def ring_runs(cells, outputs, layout, nodes, vdd, band, vctrl, folder, pool):
    """Start the unkicked reference, the kicked run and the stepped run; returns their plans and futures.

    The plate of every bank that is switched in on the first stage output is
    kicked. VGM, every static net and every open plate of the first stage
    output take a step each.
    """
    first = outputs[0]
    plates = [bank for bank, node in nodes["closed"].items() if node == first]
    kicked_nodes = [(first, "stage")] + [(rail, "rail") for rail in layout["rails"]] + \
        [(plate, "bank") for plate in plates]
    period, step = layout["period"], layout["step"]
    plan, stop = kick_plan(kicked_nodes, period, START_TIME + period)
    stepped = [(TAIL_PORT, STEP_CURRENT)] + [(node, STEP_CURRENT) for node in nodes["static"]] + \
        [(plate, PLATE_STEP) for plate, node in nodes["open"].items() if node == first]
    steps, step_stop = step_plan(stepped, period, START_TIME + period)
    no_kicks = [(node, []) for node, _ in plan]
    no_steps = [(node, []) for node, _ in steps]
    ports = [f"v({port.lower()})" for port in outputs]
    args = (cells, outputs, layout["inner_stage"], vdd, band, vctrl)

    futures = {}
    body = ring_deck(*args, stop, step, no_kicks, no_steps)[0]
    futures["reference"] = pool.submit(spice.run_waves, body, "ring_reference", ports, folder)
    body = ring_deck(*args, stop, step, plan, no_steps)[0]
    currents = [f"i(vkick{index})" for index in range(len(plan))]
    futures["kicked"] = pool.submit(spice.run_waves, body, "ring_kicked", ports + currents, folder)
    body = ring_deck(*args, step_stop, step, no_kicks, steps)[0]
    futures["stepped"] = pool.submit(spice.run_waves, body, "ring_stepped", ports, folder)
    return {"plan": plan, "steps": steps, "futures": futures}


def run_departures(reference, other, outputs, level, start):
    """(edge times, delay against the reference's same edges) of every output edge of a run, in time order.

    The reference may run longer; its edges past the other run's end are not compared.
    """
    stop = other["time"][-1] - 1e-12
    times, departures = [], []
    for port in outputs:
        for edge in ("rise", "fall"):
            base = fine_crossings(reference["time"], reference[f"v({port.lower()})"], level, edge)
            found = edge_departures(base[base < stop],
                                    fine_crossings(other["time"], other[f"v({port.lower()})"], level, edge), start)
            times.append(found[0])
            departures.append(found[1])
    times, departures = np.concatenate(times), np.concatenate(departures)
    order = np.argsort(times)
    return times[order], departures[order]


def kick_sensitivities(reference, kicked, plan, outputs, vdd):
    """{kicked node: (phases, sensitivity in rad/C, charges)} from the kicked run against the reference."""
    level = vdd / 2
    kick_times = np.array([time for _, train in plan for time, _ in train])
    times, departures = run_departures(reference, kicked, outputs, level, START_TIME)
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


def step_responses(reference, stepped, steps, outputs, vdd, period):
    """{stepped node: ring frequency change per amp into it, in Hz/A} from the stepped run against the reference."""
    times, departures = run_departures(reference, stepped, outputs, vdd / 2, START_TIME)
    first = steps[0][1][0][0]
    if np.any(np.abs(departures[times < first - 20 * STEP_EDGE]) > 1e-16):
        raise MeasureError("the stepped run departs from the reference before its first step")
    windows = [(on + STEP_SETTLE * period, off - 0.25 * period, amps) for _, ((on, off, amps),) in steps]
    return dict(zip([node for node, _ in steps], step_sensitivities(times, departures, windows, 1 / period)))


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


def sensitivity_map(kicked, delays, stage, closed, bank_gates):
    """{node: (kicked node, phase shift)}: kicked nodes as measured, the other stage nodes from the kicked stage
    node shifted by their delay, and the other switched-in plates from the kicked plate of the same bank."""
    source = next(node for node in kicked if node in stage)
    found = {node: (node, 0.0) for node in kicked}
    for node in stage:
        found.setdefault(node, (source, delays[node] - delays[source]))
    kicked_plates = {bank_gates[plate]: plate for plate in kicked if plate in closed}
    for plate, node in closed.items():
        model = kicked_plates.get(bank_gates[plate])
        if model is None:
            raise NoiseError(f"no plate of the bank switched by {bank_gates[plate]} was kicked")
        found.setdefault(plate, (model, delays[node] - delays[closed[model]]))
    return found


class RingSensitivity:
    """Sensitivity in rad/C of each node of the ring at the phases of the frozen instants.

    Kicked and mapped nodes vary over the cycle, a static net's is the constant
    2 pi times its measured frequency change per amp, and a net that the deck
    holds has none. An open plate is not kicked. The charge that it receives
    reaches its stage node at most in full through the bank capacitor, so the
    plate's sensitivity at each harmonic of the cycle is at most the stage
    node's; its mean, which a slow current sees, is what the plate's own step
    measures, because such a current returns through the plate's pull-up. The
    plate's size is therefore bounded by the stage node's departure from its
    mean plus the size of that step's sensitivity.
    """

    def __init__(self, kicked, mapping, constants, held, open_plates, plate_means, phases):
        self.kicked, self.mapping, self.constants = kicked, mapping, constants
        self.held, self.open_plates, self.phases = set(held), open_plates, np.asarray(phases, float)
        self.plate_means = plate_means

    def __call__(self, node):
        if node in self.mapping:
            source, shift = self.mapping[node]
            phases, values, _ = self.kicked[source]
            return periodic_interpolate(phases, values, self.phases - shift)
        if node in self.constants:
            return np.full(self.phases.shape, self.constants[node])
        if node in self.held:
            return np.zeros(self.phases.shape)
        return None

    def bound(self, node):
        known = self(node)
        if known is not None:
            return np.abs(known)
        if node in self.open_plates:
            stage = self(self.open_plates[node])
            return np.abs(stage - np.mean(stage)) + abs(self.plate_means[node])
        raise NoiseError(f"the ring node {node} has neither a sensitivity nor a bound")


def ring_frozen(cells, state, ring_nets, level, folder):
    """Device noise of the ring at INSTANTS points of the last whole cycle of the state run."""
    start, period = last_cycle(state, ring_nets[schematic_outputs(RING_CELL)[0]], level)
    instants = start + np.arange(INSTANTS) * period / INSTANTS
    nets = [net for net in dict.fromkeys(ring_nets.values()) if net != "0"]
    held = [values_at(state, nets, when) for when in instants]
    return frozen_noise(cells, RING_CELL, "xvco", ring_nets, held, "ring_frozen", folder)


def ring_groups(terminals, layout):
    """{device: group} of the ring: latches (cross-coupled stage nodes), stages, banks and control."""
    pairs = {(nodes.get("g"), nodes["d"]) for nodes in terminals.values()}
    found = {}
    for device, nodes in terminals.items():
        gate, ends = nodes.get("g"), (nodes["d"], nodes["s"])
        if gate in layout["stage"]:
            found[device] = "latches" if (nodes["d"], gate) in pairs else "stages"
        elif any(end in layout["banks"] for end in ends):
            found[device] = "banks"
        else:
            found[device] = "control"
    return found


def ring_devices(densities, terminals, sensitivities, layout):
    """{device: (group, counted, white term, flicker term, flicker upper, flicker lower)} of the ring.

    Each pair of terminals adds its noise through the difference of their
    sensitivities. A device with a terminal of no measured sensitivity is left
    out; its terms then take the sum of the sizes of the two bounds, which no
    difference can exceed. The flicker sums give the exponent.
    """
    found, groups = {}, ring_groups(terminals, layout)
    for device, pairs in densities.items():
        counted, white_term, flicker_term, upper, lower = True, 0.0, 0.0, 0.0, 0.0
        for pair, (white, flicker_high, flicker_low) in pairs.items():
            if not np.any(white) and not np.any(flicker_high):
                continue
            first, second = (terminals[device][terminal] for terminal in pair)
            weights = None
            if sensitivities(first) is not None and sensitivities(second) is not None:
                weights = sensitivities(first) - sensitivities(second)
            else:
                counted = False
                weights = sensitivities.bound(first) + sensitivities.bound(second)
            white_part, flicker_part = device_terms(weights, white, flicker_high)
            white_term += white_part
            flicker_term += flicker_part
            upper += float(np.sum(flicker_high))
            lower += float(np.sum(flicker_low))
        found[device] = (groups[device], counted, white_term, flicker_term, upper, lower)
    return found


# ------------------------------------------------------------------------------
# Tail
# ------------------------------------------------------------------------------

def tail_gate(cells):
    """The tail's slow gate, the first of TAIL_GATES that the cell holds."""
    _, inner = cell_nodes(cells, TAIL_CELL)
    for node in TAIL_GATES:
        if node in inner:
            return node
    raise NoiseError(f"{TAIL_CELL} holds none of the gate nodes {', '.join(TAIL_GATES)}")


def echoed(text, name):
    match = re.search(rf"^{name}: *([-+0-9.eE]+)\s*$", text, re.M)
    if not match:
        raise spice.SimulationError(f"the tail deck printed no {name}")
    return float(match[1])


def tail_job(cells, vctrl, vgm, folder):
    """.noise of the tail with VGM held: each device's density of the current into VGM, the slow gate's
    noise, the transconductance from VCTRL and the tail current."""
    gate = tail_gate(cells)
    for stem in ("tail_noise", "tail_noise_gate"):
        (folder / f"{stem}.raw").unlink(missing_ok=True)
    text = spice.run(tail_noise_deck(cells, vctrl, vgm, gate, "tail_noise"), "tail_noise", folder)
    plot, vectors, table = read_raw(folder / "tail_noise.raw")
    lower = [vector.lower() for vector in vectors]
    if "Spectral" not in plot or "frequency" not in lower:
        raise MeasureError("tail_noise.raw holds no noise spectrum")
    names = {device_key("xtail", name): name for name in device_terminals(cells, TAIL_CELL)}
    spectra = device_spectra(vectors, table, names)
    plot, vectors, gate_table = read_raw(folder / "tail_noise_gate.raw")
    gate_lower = [vector.lower() for vector in vectors]
    if "Spectral" not in plot or "onoise_spectrum" not in gate_lower:
        raise MeasureError("tail_noise_gate.raw holds no noise spectrum")
    return {"frequency": table[:, lower.index("frequency")],
            "devices": {names[key]: density for key, density in spectra.items()},
            "gate": gate, "gate_frequency": gate_table[:, gate_lower.index("frequency")],
            "gate_density": gate_table[:, gate_lower.index("onoise_spectrum")] ** 2,
            "transconductance": abs(echoed(text, "tail_transconductance")),
            "current": abs(echoed(text, "tail_current")), "gate_dc": echoed(text, "tail_gate_dc")}


def tail_phase_noise(frequency, density, sensitivity_hz, harmonic, carrier, offsets):
    """Free-running L at offsets of a tail current density on its sweep frequencies.

    Below the carrier the current modulates the frequency. White noise near the
    carrier's harmonics reaches the phase through the rest of VGM's impulse
    sensitivity (harmonic, rms squared less mean squared, in (rad/C)^2), taken
    at the largest density from the carrier up.
    """
    frequency, density = np.asarray(frequency, float), np.asarray(density, float)
    above = density[frequency >= carrier]
    if above.size == 0:
        raise MeasureError("the tail's sweep does not reach the carrier")
    level = on_grid(frequency, np.maximum(density, 1e-300), np.asarray(offsets, float))
    white = free_running_phase_noise(offsets, harmonic * float(np.max(above)), 0.0, FROZEN_POINTS[1])
    return fm_phase_noise(offsets, level, sensitivity_hz) + white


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


def at_rail(volts, vdd):
    return abs(volts) < REST_MARGIN * vdd or abs(volts - vdd) < REST_MARGIN * vdd


def resting_nets(waves, nets, start, end, vdd):
    """Nets that stay within REST_MARGIN of a rail from start to end."""
    inside = (waves["time"] >= start) & (waves["time"] <= end)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"no samples between {start * 1e9:.4f} and {end * 1e9:.4f} ns")
    return [net for net in nets if all(at_rail(volts, vdd) for volts in (np.min(waves[f"v({net})"][inside]),
                                                                          np.max(waves[f"v({net})"][inside])))
            and np.ptp(waves[f"v({net})"][inside]) < REST_MARGIN * vdd]


def crossing_noise(cells, cell, line, nets, waves, net, time, stem, folder, vdd):
    """(printed values, raw file) of the frozen deck of one crossing, with the resting nets left free.

    The ports, the crossing net and every gate net in motion are held at their
    value in the edge run. A net that has rested at a rail for REST_LEAD is
    free, tied loosely to that value, and so is a stack node between series
    devices, which follows its gates at once. A free net downstream of a held net at mid-supply can settle where the edge
    run has not yet taken it; such a net, driven by a device whose gate is held
    off the rails, is held as well, and the deck runs again.
    """
    ports, inner = cell_nodes(cells, cell)
    every = [name for name in dict.fromkeys(nets[node] for node in ports + inner) if name != "0"]
    drives = [(nets[terminals["g"]], {nets[terminals["d"]], nets[terminals["s"]]})
              for terminals in device_terminals(cells, cell).values() if "g" in terminals]
    gates = {gate for gate, _ in drives}
    quiet = set(resting_nets(waves, every, time - REST_LEAD, time, vdd)) | {name for name in every if name not in gates}
    held_nets = [name for name in every if name in {nets[port] for port in ports} | {net} or name not in quiet]
    values = values_at(waves, every, time)

    def downstream(names):
        """Free gate nets driven by a device whose gate is held in mid-transition."""
        driving = {name for name in held_nets if MID_BAND * vdd < values[name] < (1 - MID_BAND) * vdd}
        return [name for name in names if name not in held_nets and name in gates
                and any(gate in driving and name in ends for gate, ends in drives)]

    # A free gate net driven from a gate in mid-transition would follow it at once,
    # and a loop through such nets (the PFD's reset) has no operating point near
    # the edge run, so the gate nets that such gates drive are held from the start.
    held_nets += downstream(every)
    for attempt in range(4):
        free_nets = [name for name in every if name not in held_nets]
        held = values_at(waves, held_nets, time)
        expected = values_at(waves, free_nets, time)
        (folder / f"{stem}.raw").unlink(missing_ok=True)
        text = spice.run(edge_frozen_deck(opened(cells, cell), line, held, expected, net, stem), stem, folder)
        printed = printed_values(text, 1)[0]
        try:
            strays = [name for name in free_nets if abs(printed[f"v({name})"] - expected[name]) > FREE_TOLERANCE]
        except KeyError as missing:
            raise MeasureError(f"{stem}: the frozen deck printed no {missing.args[0]}")
        if not strays:
            return printed, folder / f"{stem}.raw"
        held_nets += [name for name in strays if name not in gates] + downstream(strays) or strays
    raise MeasureError(f"{stem}: the free nets {', '.join(strays)} stray from the edge run however many are held")


def path_timing(cells, cell, instance_name, nets, waves, crossings, stem, folder, vdd):
    """Timing noise of an edge path from every device of its cell.

    At each crossing .noise gives each device's noise current into the crossing
    net's holding source, with the nets that rest at a rail left free, so that
    a device on a net that does not switch reaches the edge through the gates
    that the net drives.

    A device whose noise reaches no crossing this way sits only on nets that
    move through the path without crossing, and is left out. Its bound takes
    its own noise, from one more deck with every net held, as if it flowed into
    the path's most sensitive crossing at each instant: a net in motion passes
    its own timing on to the crossings that follow it, and none of them is more
    sensitive than the most sensitive of all.

    Returns (white variance in s^2, flicker timing density at the upper and
    lower frozen points, details, devices, bounds): details holds (net, time,
    slew, current, white sigma) of each crossing, devices the same three
    figures of each counted device alone, and bounds those of each device left
    out.
    """
    ports, inner = cell_nodes(cells, cell)
    line = f"{instance_name} {' '.join(nets[node] for node in ports + inner)} {cell}_open"
    names = {device_key(instance_name, name): name for name in device_terminals(cells, cell)}
    devices = {name: [0.0, 0.0, 0.0] for name in names.values()}
    variance = high = low = 0.0
    details = []
    for index, (net, time, slew) in enumerate(crossings):
        printed, raw = crossing_noise(cells, cell, line, nets, waves, net, time, f"{stem}_{index:02d}", folder, vdd)
        plot, vectors, table = read_raw(raw)
        if "Spectral" not in plot or table.shape[0] != 2:
            raise MeasureError(f"{raw.name} holds {plot!r}, not the two-point noise spectrum")
        current = abs(printed.get(f"i(vh_{net})", 0.0))
        crossing_variance = 0.0
        for key, (total, flicker) in device_spectra(vectors, table, names).items():
            white = max(float(total[1] - flicker[1]), 0.0)
            part, upper = edge_timing(white, flicker[1], current, slew, vdd)
            _, lower = edge_timing(white, flicker[0], current, slew, vdd)
            figures = devices[names[key]]
            figures[0], figures[1], figures[2] = figures[0] + float(part), figures[1] + float(upper), \
                figures[2] + float(lower)
            crossing_variance += float(part)
            high, low = high + float(upper), low + float(lower)
        variance += crossing_variance
        details.append((net, time, slew, current, math.sqrt(crossing_variance)))
    counted = {name: tuple(figures) for name, figures in devices.items() if any(figures)}
    unreached = [name for name in devices if name not in counted]
    return variance, high, low, details, counted, unreached_bounds(cells, cell, instance_name, nets, waves, details,
                                                                   unreached, f"{stem}_held", folder, vdd)


def unreached_bounds(cells, cell, instance_name, nets, waves, details, unreached, stem, folder, vdd):
    """{device: (variance, upper, lower)} bounds of devices whose noise reaches no crossing of a path."""
    if not unreached:
        return {}
    every = [net for net in dict.fromkeys(nets.values()) if net != "0"]
    held = [values_at(waves, every, time) for _, time, _, _, _ in details]
    densities, _ = frozen_noise(cells, cell, instance_name, nets, held, stem, folder)
    factors = [edge_timing(1.0, 1.0, current, slew, vdd) for _, _, slew, current, _ in details]
    white_factor, flicker_factor = (max(float(factor[index]) for factor in factors) for index in (0, 1))
    found = {}
    for name in unreached:
        white = sum(float(np.sum(pair[0])) for pair in densities[name].values())
        upper = sum(float(np.sum(pair[1])) for pair in densities[name].values())
        lower = sum(float(np.sum(pair[2])) for pair in densities[name].values())
        found[name] = (white * white_factor, upper * flicker_factor, lower * flicker_factor)
    return found


def path_density(variance, high, low, details, rate, grid, exponent=None):
    """Timing density in s^2/Hz of a path whose edges come at rate, on the grid.

    The flicker exponent is the path's own unless given, so that a device alone
    can take that of its whole path.
    """
    white = sampled_white(variance, rate)
    if high <= 0:
        return np.full_like(grid, white)
    if exponent is None:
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
    """{device: (white, flicker)} of the pump current with UP and DN on, on its frequencies, and the same of
    VCTRL's voltage from the filter alone; devices by (cell, name)."""
    found = []
    for stem, deck, instances in (("pump_noise", loop_noise_deck(cells, vdd, point["code"], point["v_lock"]),
                                   {"pll_cp": "xcp", "pll_bias": "xbias", "pll_preset": "xpreset"}),
                                  ("filter_noise", filter_noise_deck(cells), {"pll_lf": "xlf"})):
        (folder / f"{stem}.raw").unlink(missing_ok=True)
        spice.run(deck, stem, folder)
        plot, vectors, table = read_raw(folder / f"{stem}.raw")
        lower = [vector.lower() for vector in vectors]
        if "Spectral" not in plot or "frequency" not in lower:
            raise MeasureError(f"{stem}.raw holds no noise spectrum")
        names = {device_key(instance, name): (cell, name) for cell, instance in instances.items()
                 for name in device_terminals(cells, cell)}
        spectra = device_spectra(vectors, table, names)
        found.append((table[:, lower.index("frequency")],
                      {names[key]: (np.maximum(total - flicker, 0.0), flicker) for key, (total, flicker)
                       in spectra.items()}))
    return found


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
    tail_groups = grouped(device_terminals(cells, TAIL_CELL), TAIL_GROUPS, TAIL_CELL)
    ledger = Ledger(cells, [cell for named in NAMED_CELLS.values() for cell in named])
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
    layout = ring_layout(cells, outputs)

    # every simulation from here on goes through the pool, two at a time
    with ThreadPoolExecutor(max_workers=2) as pool:
        state_run = pool.submit(ring_state, cells, outputs, layout, vdd, point["band"], point["v_lock"], folder)
        loop_noise = pool.submit(loop_noise_job, cells, vdd, point, folder)
        state, ring_nets, buffers = state_run.result()
        nodes = ring_nodes(cells, layout, state, ring_nets, vdd)
        runs = ring_runs(cells, outputs, layout, nodes, vdd, point["band"], point["v_lock"], folder, pool)
        start, period = last_cycle(state, ring_nets[outputs[0]], vdd / 2)
        inside = (state["time"] >= start) & (state["time"] <= start + period)
        tail = pool.submit(tail_job, cells, point["v_lock"], float(np.mean(state[f"v({ring_nets[TAIL_PORT]})"][inside])),
                           folder)
        frozen = pool.submit(ring_frozen, cells, state, ring_nets, vdd / 2, folder)
        pfd = pool.submit(pfd_job, cells, vdd, point, folder)
        counter = pool.submit(counter_job, cells, vdd, folder)
        buffer = pool.submit(buffer_job, cells, state, buffers, outputs[1], vdd, folder)
        reference, _ = runs["futures"]["reference"].result()
        kicked_waves, _ = runs["futures"]["kicked"].result()
        stepped_waves, _ = runs["futures"]["stepped"].result()
        reset, paths = pfd.result()
        paths["counter"] = counter.result()
        paths["buffer"] = buffer.result()
        (pump_frequency, pump_devices), (filter_frequency, filter_devices) = loop_noise.result()
        densities, terminals = frozen.result()
        tail = tail.result()
    tail["gate_start"] = state["slow_gate_start"]

    # ring sensitivities
    kicked, period = kick_sensitivities(reference, kicked_waves, runs["plan"], outputs, vdd)
    steps = step_responses(reference, stepped_waves, runs["steps"], outputs, vdd, period)
    delays, _, _ = stage_delays(state, ring_nets, layout["stage"], vdd / 2)
    mapping = sensitivity_map(kicked, delays, layout["stage"], nodes["closed"], layout["bank_gates"])
    constants = {node: 2 * math.pi * steps[node] for node in nodes["static"]}
    stepped_plates = {layout["bank_gates"][plate]: plate for plate in steps if plate in nodes["open"]}
    missing = sorted({layout["bank_gates"][plate] for plate in nodes["open"]} - set(stepped_plates))
    if missing:
        raise NoiseError(f"no open plate of the banks switched by {', '.join(missing)} took a step")
    plate_means = {plate: 2 * math.pi * steps[stepped_plates[layout["bank_gates"][plate]]] for plate in nodes["open"]}
    phases = 2 * math.pi * np.arange(INSTANTS) / INSTANTS
    sensitivities = RingSensitivity(kicked, mapping, constants, layout["held"], nodes["open"], plate_means, phases)
    ring_found = ring_devices(densities, terminals, sensitivities, layout)
    counted = [figures for figures in ring_found.values() if figures[1]]
    exponent = flicker_exponent(FROZEN_POINTS[0], sum(figures[5] for figures in counted),
                                FROZEN_POINTS[1], sum(figures[4] for figures in counted))
    print(f"# ring at v_lock: {1 / period / 1e9:.5f} GHz free-running; stage nodes {layout['stage']}, rails "
          f"{layout['rails']}, switched-in plates {sorted(nodes['closed'])}, open plates {len(nodes['open'])}, "
          f"static nets {nodes['static']}", flush=True)

    def variance(density):
        return integrate_density(grid, density)

    # ring devices
    sources, ring_white, ring_flicker = {}, 0.0, 0.0
    for device, (group, kept, white_term, flicker_term, _, _) in ring_found.items():
        free_running = free_running_phase_noise(grid, white_term, flicker_term, FROZEN_POINTS[1], exponent)
        density = timing_from_phase_noise(free_running, f_out) * ring_shape
        if kept:
            ledger.add(RING_CELL, device, f"ring_{group}", variance(density))
            sources[f"ring_{group}"] = sources.get(f"ring_{group}", 0.0) + density
            ring_white, ring_flicker = ring_white + white_term, ring_flicker + flicker_term
        else:
            ledger.leave_out(RING_CELL, device, f"ring_{group}", variance(density))

    # tail devices, through the ring's frequency change per amp into VGM, which the kicks' mean must confirm
    sensitivity_hz = steps[TAIL_PORT]
    phases_vgm, values_vgm, _ = kicked[TAIL_PORT]
    rms, mean = cycle_moments(phases_vgm, values_vgm)
    if abs(mean / (2 * math.pi) / sensitivity_hz - 1) > STEP_AGREEMENT:
        raise NoiseError(f"the ring's frequency change per amp into {TAIL_PORT} is {sensitivity_hz * 1e-12:.4g} MHz/uA "
                         f"from the step but {mean / (2 * math.pi) * 1e-12:.4g} from the kicks")
    harmonic = max(rms ** 2 - mean ** 2, 0.0)
    tail_free = {}
    for group, names in tail_groups.items():
        for name in names:
            total, _ = tail["devices"][name]
            free_running = tail_phase_noise(tail["frequency"], total, sensitivity_hz, harmonic, 1 / period, grid)
            density = timing_from_phase_noise(free_running, f_out) * ring_shape
            ledger.add(TAIL_CELL, name, f"tail_{group}", variance(density))
            sources[f"tail_{group}"] = sources.get(f"tail_{group}", 0.0) + density
            tail_free[group] = tail_free.get(group, 0.0) + tail_phase_noise(
                tail["frequency"], total, sensitivity_hz, harmonic, 1 / period, REPORT_OFFSETS)

    # loop devices; the pump and its bias reach VCTRL only while UP and DN are on, the idle preset always
    duty = reset * F_REF
    for (cell, name), (white, flicker) in pump_devices.items():
        gated = gated_current(white, flicker, 1.0 if cell == "pll_preset" else duty)
        density = on_grid(pump_frequency, np.maximum(gated, 1e-300), grid) / (point["icp"] * F_REF) ** 2 \
            * reference_shape
        ledger.add(cell, name, "pump", variance(density))
        sources["pump"] = sources.get("pump", 0.0) + density
    for (cell, name), (white, flicker) in filter_devices.items():
        density = on_grid(filter_frequency, np.maximum(white + flicker, 1e-300), grid) * (point["kvco"] / grid) ** 2 \
            / (2 * math.pi * f_out) ** 2 * ring_shape
        ledger.add(cell, name, "filter", variance(density))
        sources["filter"] = sources.get("filter", 0.0) + density

    # edge paths; the first output clocks the counter, so its buffer's noise is shaped by 1 - H, and a
    # phase outside the loop carries its own buffer's noise and the first buffer's through H, the worse
    for name, cell, rate, shape in (("pfd", "pll_pfd", F_REF, reference_shape),
                                    ("refbuf", "pll_refbuf", F_REF, reference_shape),
                                    ("counter", "pll_div", F_REF, reference_shape),
                                    ("buffer", BUFFER_CELL, f_out, 1 + reference_shape)):
        path_variance, high, low, details, devices, bounds = paths[name]
        sources[name] = path_density(path_variance, high, low, details, rate, grid) * shape
        exponent_path = flicker_exponent(FROZEN_POINTS[0], low, FROZEN_POINTS[1], high) if high > 0 else 1.0
        for device, figures in devices.items():
            ledger.add(cell, device, name, variance(path_density(*figures, details, rate, grid, exponent_path)
                                                     * shape))
        for device, figures in bounds.items():
            ledger.leave_out(cell, device, name, variance(path_density(*figures, details, rate, grid, exponent_path)
                                                          * shape))

    jitters = report(kicked, steps, tail, sources, grid, (ring_white, ring_flicker, exponent), tail_free, reset,
                     ledger, point, folder)
    write_details(folder, kicked, steps, (ring_white, ring_flicker, exponent), paths, jitters, ledger)
    spice.print_cpu_time()
    ledger.check(sum(value ** 2 for value in jitters.values()))
    return 0


def crossing_after(waves, net, level, time):
    edges = after(fine_crossings(waves["time"], waves[f"v({net})"], level, "rise"), time)
    if edges.size == 0:
        raise MeasureError(f"{net} never rises after {time * 1e9:.3f} ns")
    return float(edges[0])


def report(kicked, steps, tail, sources, grid, terms, tail_free, reset, ledger, point, folder):
    """Print the figures and write the table of phase noise by source against offset."""
    white_term, flicker_term, exponent = terms
    f_out = DIVIDE * F_REF
    for node, (phases, values, _) in kicked.items():
        rms, mean = cycle_moments(phases, values)
        say(f"isf_rms_{node.lower()}_rad_per_fc", rms * 1e-15)
        say(f"isf_dc_{node.lower()}_rad_per_fc", mean * 1e-15)
    for node, value in steps.items():
        say(f"step_{node.lower()}_mhz_per_ua", value * 1e-12)
    _, mean = cycle_moments(*kicked[TAIL_PORT][:2])
    print(f"# ring frequency per amp into {TAIL_PORT}: {steps[TAIL_PORT] * 1e-12:.4g} MHz/uA from the step, "
          f"{mean / (2 * math.pi) * 1e-12:.4g} from the kicks' mean; {point['kvco'] / tail['transconductance'] * 1e-12:.4g}"
          f" in size from Kvco over the tail's transconductance ({tail['transconductance'] * 1e3:.4g} mS, tail "
          f"current {tail['current'] * 1e3:.4g} mA)", flush=True)

    # ring devices, free running
    for offset in REPORT_OFFSETS:
        value = free_running_phase_noise([offset], white_term, flicker_term, FROZEN_POINTS[1], exponent)[0]
        say(f"ring_pn_{offset / 1e6:g}mhz_dbc", 10 * math.log10(value))
    say("ring_flicker_corner_mhz", FROZEN_POINTS[1] * (flicker_term / white_term) ** (1 / exponent) / 1e6)

    # tail groups, free running, and the slow gate
    for group, values in tail_free.items():
        for offset, value in zip(REPORT_OFFSETS, values):
            say(f"tail_{group}_pn_{offset / 1e6:g}mhz_dbc", 10 * math.log10(max(value, 1e-300)))
    gate = on_grid(tail["gate_frequency"], tail["gate_density"], np.array(REPORT_OFFSETS))
    for offset, value in zip(REPORT_OFFSETS, gate):
        say(f"tail_gate_{offset / 1e6:g}mhz_nv_per_rthz", math.sqrt(value) * 1e9)
    print(f"# the tail's slow gate is {tail['gate']}; the ring's state run starts it"
          f" {(tail['gate_start'] - tail['gate_dc']) * 1e3:+.4f} mV from its DC value with EN high", flush=True)
    say("slow_gate_start_mv", abs(tail["gate_start"] - tail["gate_dc"]) * 1e3)
    for offset in REPORT_OFFSETS:
        value = free_running_phase_noise([offset], white_term, flicker_term, FROZEN_POINTS[1], exponent)[0] \
            + sum(values[REPORT_OFFSETS.index(offset)] for values in tail_free.values())
        say(f"oscillator_pn_{offset / 1e6:g}mhz_dbc", 10 * math.log10(value))

    # jitter by source and in total
    say("pfd_reset_ps", reset * 1e12)
    jitters = {name: math.sqrt(integrate_density(grid, density)) for name, density in sources.items()}
    say("jitter_ring_ps", math.sqrt(sum(value ** 2 for name, value in jitters.items() if name.startswith("ring_")))
        * 1e12)
    for name, value in jitters.items():
        say(f"jitter_{name}_ps", value * 1e12)
    total = sum(value ** 2 for value in jitters.values())
    say("jitter_ps", math.sqrt(total) * 1e12)
    for name, value in jitters.items():
        say(f"share_{name}_pct", value ** 2 / total * 100)

    # device accounting
    for cell, count, kept, left, bound in ledger.cells():
        print(f"# {cell}: {count} devices, {kept} counted, {left} left out, bound {math.sqrt(bound) * 1e12:.4g} ps",
              flush=True)
    for value, cell, device, source in ledger.largest(8):
        print(f"# largest: {device} of {cell} in {source}, {math.sqrt(value) * 1e12:.4g} ps", flush=True)
    say("devices_counted", sum(row[2] for row in ledger.cells()))
    say("devices_left_out", sum(row[3] for row in ledger.cells()))
    say("left_out_bound_ps", math.sqrt(ledger.bound()) * 1e12)
    say("left_out_bound_pct", ledger.bound() / total * 100)

    free_running = free_running_phase_noise(grid, white_term, flicker_term, FROZEN_POINTS[1], exponent)
    columns = {**sources, "total": sum(sources.values())}
    header = "offset_hz " + " ".join(f"{name}_dbc" for name in columns) + " ring_free_running_dbc"
    table = np.column_stack([grid] + [phase_noise_from_timing(np.maximum(values, 1e-300), f_out)
                                      for values in columns.values()] + [10 * np.log10(free_running)])
    np.savetxt(folder / "phase_noise.txt", table, fmt="%.6g",
               header=f"phase noise at {f_out / 1e9:g} GHz by source, single sideband, dBc/Hz\n{header}")
    return jitters


def write_details(folder, kicked, steps, terms, paths, jitters, ledger):
    details = {
        "sensitivity": {node: {"phases_rad": phases.tolist(), "rad_per_c": values.tolist(), "charges_c": charges.tolist()}
                        for node, (phases, values, charges) in kicked.items()},
        "steps_hz_per_a": steps,
        "ring_terms": dict(zip(("white", "flicker", "exponent"), terms), flicker_hz=FROZEN_POINTS[1]),
        "paths": {name: [dict(zip(("net", "time_s", "slew_v_per_s", "current_a", "sigma_s"), crossing))
                         for crossing in timing[3]] for name, timing in paths.items()},
        "jitter_s": jitters,
        "devices": [{"cell": cell, "device": device, "source": source, "variance_s2": value, "counted": kept}
                    for (cell, device), (source, value, kept) in ledger.entries.items()],
    }
    (folder / "noise_details.json").write_text(json.dumps(details, indent=1) + "\n")


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (NoiseError, NetlistError, AccountingError, MeasureError, WaveError, TransferError, LoopError,
            spice.SimulationError, blocks.BlockError, ring.BenchError) as error:
        sys.exit(f"noise: {error}")
