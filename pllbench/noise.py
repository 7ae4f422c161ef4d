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
nanoseconds after it starts. Each kick's phase is taken in the kicked run's own
cycle, from the reference's edges and the kicked run's departure from them at
the kick. The kicks alternate in sign to keep that departure small, and the
bench fails when it passes 1% of a period. The other stage outputs and plates
take the kicked one's sensitivity, shifted by their own delay in the cycle. The
static nets of the ring (enables and band switch gates) and VGM take a DC
current step each in a third run, and the slope of its edges against the
reference gives the ring's frequency change per amp.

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

import math
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from pllmodel.transfer import SampledLoop, TransferError

from . import blocks, ring, spice
from .accounting import AccountingError, Ledger, grouped
from .impulse import cycle_moments, flicker_exponent, free_running_phase_noise
from .loop import LoopError
from .measure import MeasureError
from .netlists import NetlistError, device_terminals, schematic_outputs, subcircuits
from .noise_decks import BUFFER_CELL, FROZEN_POINTS, RING_CELL, TAIL_CELL
from .noise_paths import buffer_job, counter_job, path_density, pfd_job
from .noise_point import DIVIDE, F_REF, NoiseError, loop_point
from .noise_report import REPORT_OFFSETS, report, write_details
from .noise_ring import (INSTANTS, RingSensitivity, kick_sensitivities, last_cycle,
                         ring_frozen, ring_layout, ring_nodes, ring_runs, ring_state, sensitivity_map,
                         stage_delays, step_responses)
from .noise_sources import TAIL_GROUPS, TAIL_PORT, loop_noise_job, ring_devices, tail_job, tail_phase_noise
from .shaping import frequency_grid, gated_current, integrate_density, loop_shapes, on_grid, timing_from_phase_noise
from .waves import WaveError


# ------------------------------------------------------------------------------
# Plan
# ------------------------------------------------------------------------------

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

STEP_AGREEMENT   = 0.1         # largest share by which VGM's step and kick sensitivities may differ


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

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
    kicked, period, drift = kick_sensitivities(reference, kicked_waves, runs["plan"], outputs, vdd)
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

    jitters = report(kicked, (drift, period), steps, tail, sources, grid, (ring_white, ring_flicker, exponent),
                     tail_free, reset, ledger, point, folder)
    write_details(folder, kicked, drift, steps, (ring_white, ring_flicker, exponent), paths, jitters, ledger)
    spice.print_cpu_time()
    ledger.check(sum(value ** 2 for value in jitters.values()))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (NoiseError, NetlistError, AccountingError, MeasureError, WaveError, TransferError, LoopError,
            spice.SimulationError, blocks.BlockError, ring.BenchError) as error:
        sys.exit(f"noise: {error}")
