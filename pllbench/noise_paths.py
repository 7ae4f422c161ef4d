# ------------------------------------------------------------------------------
# noise_paths.py: timing noise of the edge paths
# ------------------------------------------------------------------------------

import math

import numpy as np

from . import spice
from .impulse import after, fine_crossings, flicker_exponent
from .measure import MeasureError
from .netlists import cell_nodes, device_terminals, opened, transistors
from .noise_decks import BUFFER_CELL, COUNTER_RATIO, FROZEN_POINTS, counter_deck, edge_frozen_deck, pfd_deck
from .noise_point import DIVIDE, F_REF, NoiseError
from .noise_sources import frozen_noise, values_at
from .rawfile import device_key, device_spectra, printed_values, read_raw
from .shaping import edge_timing, sampled_white

COUNTER_LEAD     = 1           # clock cycles after the one that ends the count
COUNTER_STEP     = 2.5e-12     # its crossings only place the frozen instants
FREE_TOLERANCE   = 0.025       # V, a free net's operating point against the edge run
REST_MARGIN      = 0.05        # of VDD from a rail, where a net that does not switch rests
REST_LEAD        = 20e-12      # before a crossing, for which a free net must have rested at a rail
MID_BAND         = 0.2         # of VDD from each rail, beyond which a held gate is in mid-transition


# ------------------------------------------------------------------------------
# Crossings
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
# Paths
# ------------------------------------------------------------------------------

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


def crossing_after(waves, net, level, time):
    edges = after(fine_crossings(waves["time"], waves[f"v({net})"], level, "rise"), time)
    if edges.size == 0:
        raise MeasureError(f"{net} never rises after {time * 1e9:.3f} ns")
    return float(edges[0])
