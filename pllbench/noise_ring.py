# ------------------------------------------------------------------------------
# noise_ring.py: kick trains and impulse sensitivity of the ring
# ------------------------------------------------------------------------------

import math

import numpy as np

from . import spice
from .impulse import (after, edge_departures, fine_crossings, kick_charges, kick_departures, kick_phases,
                      kick_shifts, periodic_interpolate, sensitivity, step_sensitivities)
from .measure import MeasureError
from .netlists import (NetlistError, cell_nodes, device_terminals, ring_banks, ring_structure,
                       schematic_outputs, transistors)
from .noise_decks import KICK_WIDTH, RING_CELL, STEP_EDGE, ring_deck
from .noise_point import DIVIDE, F_REF, NoiseError
from .noise_sources import TAIL_PORT, frozen_noise, tail_gate, values_at

KICKS            = {"stage": 40, "rail": 12, "bank": 12}  # sharp peaks on a stage output, nearly flat on a rail
KICK_SPACING     = 2           # whole periods between kicks, plus one step through the cycle
TRAIN_GAP        = 2           # periods added between the trains of two nodes
KICK_CHARGE      = {"stage": 2e-15, "rail": 5e-15, "bank": 5e-15}
POINTS_A_CYCLE   = 200
START_TIME       = 2e-9        # growth from the equal-output state
STATE_CYCLES     = 4           # whole cycles after START_TIME in the state run
INSTANTS         = 64          # frozen bias points a cycle

STEP_CURRENT     = 10e-6       # DC step into VGM and into each static net of the ring
PLATE_STEP       = 1e-6        # DC step into an open plate, which only its 1-fin pull-up holds
STEP_SETTLE      = 2           # periods from a step to the first edge that counts
STEP_WINDOW      = 4           # periods of edges fitted under each step
STATIC_SWING     = 0.1         # of VDD over a cycle: a ring net that moves less is static
BANK_SWING       = 0.75        # of its stage node's swing: a plate that moves less is switched in


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def kick_plan(nodes, period, start):
    """[(node, [(time, charge)])] a train a node, and the stop time of the run.

    Each kick of a train of n falls 1/n of a cycle later in the cycle than the
    one before, so neighbouring kicks sit at nearly the same phase and what one
    leaves unsettled is largely taken back by the next. The kicks alternate in
    sign, so that the shifts of neighbours nearly cancel and the kicked run
    stays within about one shift of the reference. A gap parts the trains.
    """
    plan, time = [], start
    for node, kind in nodes:
        count = KICKS[kind]
        spacing = (KICK_SPACING + 1 / count) * period
        plan.append((node, [(time + kick * spacing, KICK_CHARGE[kind] * (-1) ** kick) for kick in range(count)]))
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
    """({kicked node: (phases, sensitivity in rad/C, charges)}, period, {kicked node: departure at each kick})
    from the kicked run against the reference."""
    level = vdd / 2
    kick_times = np.array([time for _, train in plan for time, _ in train])
    planned = np.array([charge for _, train in plan for _, charge in train])
    times, departures = run_departures(reference, kicked, outputs, level, START_TIME)
    if np.any(np.abs(departures[times < kick_times[0] - 4 * KICK_WIDTH]) > 1e-16):
        raise MeasureError("the kicked run departs from the reference before its first kick")
    rising = after(fine_crossings(reference["time"], reference[f"v({outputs[0].lower()})"], level, "rise"),
                   START_TIME)
    period = float(np.median(np.diff(rising)))
    shifts = kick_shifts(times, departures, kick_times, period)
    at_kicks = kick_departures(times, departures, kick_times, period)
    phases = kick_phases(kick_times, at_kicks, rising, period)
    found, drift, first = {}, {}, 0
    for index, (node, train) in enumerate(plan):
        span = slice(first, first + len(train))
        first += len(train)
        charges = kick_charges(kicked["time"], kicked[f"i(vkick{index})"], kick_times[span], period, planned[span])
        found[node] = (*sensitivity(phases[span], shifts[span], charges, period), charges)
        drift[node] = at_kicks[span]
    return found, period, drift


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


# ------------------------------------------------------------------------------
# Device noise
# ------------------------------------------------------------------------------

def ring_frozen(cells, state, ring_nets, level, folder):
    """Device noise of the ring at INSTANTS points of the last whole cycle of the state run."""
    start, period = last_cycle(state, ring_nets[schematic_outputs(RING_CELL)[0]], level)
    instants = start + np.arange(INSTANTS) * period / INSTANTS
    nets = [net for net in dict.fromkeys(ring_nets.values()) if net != "0"]
    held = [values_at(state, nets, when) for when in instants]
    return frozen_noise(cells, RING_CELL, "xvco", ring_nets, held, "ring_frozen", folder)
