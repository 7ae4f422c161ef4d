# ------------------------------------------------------------------------------
# noise_report.py: figures and tables of the noise bench
# ------------------------------------------------------------------------------

import json
import math

import numpy as np

from .impulse import cycle_moments, free_running_phase_noise
from .noise_decks import FROZEN_POINTS
from .noise_point import DIVIDE, F_REF
from .noise_sources import TAIL_PORT
from .shaping import integrate_density, on_grid, phase_noise_from_timing

REPORT_OFFSETS   = (1e6, 6e6)


def say(name, value, digits=5):
    print(f"{name} = {value:.{digits}g}", flush=True)


def report(kicked, drift, steps, tail, sources, grid, terms, tail_free, reset, ledger, point, folder):
    """Print the figures and write the table of phase noise by source against offset."""
    white_term, flicker_term, exponent = terms
    f_out = DIVIDE * F_REF
    for node, (phases, values, _) in kicked.items():
        rms, mean = cycle_moments(phases, values)
        say(f"isf_rms_{node.lower()}_rad_per_fc", rms * 1e-15)
        say(f"isf_dc_{node.lower()}_rad_per_fc", mean * 1e-15)

    # departure of the kicked run at its kicks
    departures, period = drift
    for node, values in departures.items():
        print(f"# kicked run against the reference at the kicks on {node}: {np.min(values) * 1e12:+.3f} to "
              f"{np.max(values) * 1e12:+.3f} ps", flush=True)
    say("kick_departure_pct", max(float(np.max(np.abs(values))) for values in departures.values()) / period * 100)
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


def write_details(folder, kicked, departures, steps, terms, paths, jitters, ledger):
    details = {
        "sensitivity": {node: {"phases_rad": phases.tolist(), "rad_per_c": values.tolist(), "charges_c": charges.tolist()}
                        for node, (phases, values, charges) in kicked.items()},
        "departures_s": {node: values.tolist() for node, values in departures.items()},
        "steps_hz_per_a": steps,
        "ring_terms": dict(zip(("white", "flicker", "exponent"), terms), flicker_hz=FROZEN_POINTS[1]),
        "paths": {name: [dict(zip(("net", "time_s", "slew_v_per_s", "current_a", "sigma_s"), crossing))
                         for crossing in timing[3]] for name, timing in paths.items()},
        "jitter_s": jitters,
        "devices": [{"cell": cell, "device": device, "source": source, "variance_s2": value, "counted": kept}
                    for (cell, device), (source, value, kept) in ledger.entries.items()],
    }
    (folder / "noise_details.json").write_text(json.dumps(details, indent=1) + "\n")
