# ------------------------------------------------------------------------------
# noise_sources.py: device noise of the ring, tail and loop
# ------------------------------------------------------------------------------

import re

import numpy as np

from . import spice
from .impulse import device_terms, fm_phase_noise, free_running_phase_noise
from .measure import MeasureError
from .netlists import SUPPLIES, cell_nodes, device_terminals, opened
from .noise_decks import (FROZEN_POINTS, TAIL_CELL, filter_noise_deck, frozen_deck, loop_noise_deck,
                          tail_noise_deck)
from .noise_point import NoiseError
from .rawfile import device_key, device_spectra, pair_densities, read_raw
from .shaping import on_grid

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


def values_at(waves, nets, when):
    return {net: float(np.interp(when, waves["time"], waves[f"v({net})"])) for net in nets}


# ------------------------------------------------------------------------------
# Ring devices
# ------------------------------------------------------------------------------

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
# Pump and filter
# ------------------------------------------------------------------------------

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
