# ------------------------------------------------------------------------------
# pump.py: PFD, charge pump and loop filter bench
# ------------------------------------------------------------------------------

import os
import sys

import numpy as np

from . import counter, spice
from .measure import MeasureError, crossings
from .noise_decks import continued
from .waves import WaveError

REF_PERIOD = 4e-9
CODE       = 14
WINDOW_GAP = 0.20
MID_SPAN   = 0.06
SWEEP_STEP = 2.5e-3

# Edges
START    = 0.3e-9
EDGE_TAU = 9e-12           # 10 to 90 % in 20 ps
FB_HIGH  = 250e-12         # one ring period at 4 GHz, the counter's FB high time at N = 16

# Pulse run: a warm-up cycle, then the errors of the reset pulse, offset and charge gain
SMALL_ERRORS  = (-50e-12, -20e-12, 0.0, 20e-12, 50e-12)
OFFSET_ERRORS = 20e-12     # the static offset is fitted within this, the charge gain over them all

# Charge range: FB late by each error, with FB high for one ring period at each N
RANGE_RATIOS  = {16: 4e9, 8: 2e9}
RANGE_ERRORS  = (1e-9, 3.5e-9)
LINE_FLOOR    = 100e-12    # an error under this is judged against the line's charge at it
WINDOW_LEAD   = 100e-12    # a cycle's charge window opens this long before its first edge
SETTLE_GAP    = 300e-12    # and closes no sooner than this after its last edge

# Enable run: FB leads REF by a fixed step, so each cycle gives net DN charge.
ENABLE_LEAD   = 100e-12
ENABLE_CYCLES = 10
ENABLE_SHOWN  = (1, 2, 5)

# ASAP7 devices lose the time step at the first PFD edge with a 5 ps cap on the step (ss)
# and with 10 ps (tt), whether the edges are PWL or tanh and with gear integration too.
MAX_STEP   = 2e-12


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

def read_sweep(path, names):
    """{name: column} of a wrdata file from a DC sweep, whose first column is the sweep."""
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise WaveError(f"{path}: {error.strerror}")
    if len(lines) < 3:
        raise WaveError(f"{path} holds no sweep")
    header = [word.lower() for word in lines[0].split()]
    try:
        table = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise WaveError(f"{path}: unreadable number ({error})")
    if table.ndim != 2 or table.shape[1] != len(header) or not np.all(np.isfinite(table)):
        raise WaveError(f"{path}: expected {len(header)} finite columns")
    columns = {"sweep": table[:, 0]}
    for name in names:
        if name.lower() not in header[1:]:
            raise WaveError(f"{path} has no column {name}")
        columns[name] = table[:, header.index(name.lower())]
    return columns


def value_at(volts, amps, at):
    volts, amps = np.asarray(volts, float), np.asarray(amps, float)
    if volts.shape != amps.shape or volts.size < 2:
        raise MeasureError("volts and amps must be equal arrays of two samples or more")
    if np.any(np.diff(volts) <= 0):
        raise MeasureError("the sweep must rise monotonically")
    if not volts[0] - 1e-9 <= at <= volts[-1] + 1e-9:
        raise MeasureError(f"{at:.4g} V lies outside the sweep {volts[0]:.4g} to {volts[-1]:.4g} V")
    return float(np.interp(at, volts, amps))


def spread_pct(volts, amps, centre, low, high):
    """Largest departure of the current over low..high from its value at centre, in %."""
    volts, amps = np.asarray(volts, float), np.asarray(amps, float)
    reference = value_at(volts, amps, centre)
    if reference <= 0:
        raise MeasureError(f"the current at {centre:.4g} V is {reference:.3g} A, not a positive current")
    value_at(volts, amps, low)
    value_at(volts, amps, high)
    inside = (volts >= low - 1e-9) & (volts <= high + 1e-9)
    return float(np.max(np.abs(amps[inside] - reference)) / reference * 100)


def mismatch_pct(up, down):
    if up <= 0 or down <= 0:
        raise MeasureError(f"UP {up:.3g} A and DN {down:.3g} A must both be positive")
    return abs(up - down) / (0.5 * (up + down)) * 100


def worst_leak(volts, sweeps, points):
    """Largest |current| of any sweep at any of the points."""
    if not sweeps:
        raise MeasureError("no leakage sweep")
    return max(abs(value_at(volts, amps, at)) for amps in sweeps for at in points)


def pulse_widths(time, volts, level, start, stop, polarity="high"):
    """Widths of the pulses that begin between start and stop; polarity high or low."""
    leading, trailing = ("rise", "fall") if polarity == "high" else ("fall", "rise")
    if polarity not in ("high", "low"):
        raise MeasureError(f"polarity is high or low, not {polarity!r}")
    begins = crossings(time, volts, level, leading)
    ends = crossings(time, volts, level, trailing)
    widths = []
    for begin in begins[(begins >= start) & (begins < stop)]:
        later = ends[ends > begin]
        if later.size == 0:
            raise MeasureError(f"the pulse at {begin:.4g} s never ends")
        widths.append(later[0] - begin)
    if not widths:
        raise MeasureError(f"no {polarity} pulse begins between {start:.4g} and {stop:.4g} s")
    return np.array(widths)


def charge(time, amps, start, stop):
    """Integral of the current from start to stop."""
    time, amps = np.asarray(time, float), np.asarray(amps, float)
    if time.shape != amps.shape or time.size < 2:
        raise MeasureError("time and amps must be equal arrays of two samples or more")
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError(f"{start:.4g} to {stop:.4g} s is not inside the run")
    inside = (time > start) & (time < stop)
    t = np.concatenate([[start], time[inside], [stop]])
    i = np.interp(t, time, amps)
    return float(np.sum(np.diff(t) * 0.5 * (i[1:] + i[:-1])))


def zero_charge_delay(delays, charges):
    """Delay at which a straight line through (delay, charge) crosses zero, and its slope."""
    delays, charges = np.asarray(delays, float), np.asarray(charges, float)
    if delays.shape != charges.shape or delays.size < 2 or np.ptp(delays) == 0:
        raise MeasureError("need two distinct delays or more with one charge each")
    slope, offset = np.polyfit(delays, charges, 1)
    if slope <= 0:
        raise MeasureError(f"charge falls as FB lags REF (slope {slope:.3g} A): the PFD or pump is reversed")
    return float(-offset / slope), float(slope)


def cycle_charges(time, amps, ref_edges):
    """Charge of each reference cycle, from a quarter period before its REF edge."""
    return np.array([charge(time, amps, edge - REF_PERIOD / 4, edge + 3 * REF_PERIOD / 4)
                     for edge in ref_edges])


def share_of_settled(charges, settled):
    """Each cycle's charge in % of the settled charge, which must carry the same sign."""
    charges = np.asarray(charges, float)
    if charges.ndim != 1 or charges.size == 0 or not np.all(np.isfinite(charges)):
        raise MeasureError("need one finite charge a cycle")
    if not np.isfinite(settled) or abs(settled) < 1e-18:
        raise MeasureError(f"the settled charge {settled:.3g} C is not a usable reference")
    return charges / settled * 100


def worst_departure(shares):
    """Largest |share - 100| of the cycles, in %."""
    shares = np.asarray(shares, float)
    if shares.size == 0 or not np.all(np.isfinite(shares)):
        raise MeasureError("no finite share to compare")
    return float(np.max(np.abs(shares - 100)))


def kick(enabled, reference, start, stop):
    """Charge of the enable edge: the enable run less the reference run over start..stop.

    Each run is a (time, amps) pair, and the window must hold no PFD pulse.
    """
    return charge(*enabled, start, stop) - charge(*reference, start, stop)


def fb_high_time(time, fb, level, clock_edges, ratio):
    """High time of the counter's first FB pulse after a start in reload.

    FB must rise after clock edge ratio - 1 (counted from zero) and fall after
    edge ratio, each within the clock period that follows.
    """
    clock_edges = np.asarray(clock_edges, float)
    if ratio < 2 or clock_edges.size < ratio + 1:
        raise MeasureError(f"{clock_edges.size} clock edges cannot close an FB pulse at N = {ratio}")
    rises = crossings(time, fb, level, "rise")
    falls = crossings(time, fb, level, "fall")
    rises, falls = rises[rises > clock_edges[0]], falls[falls > clock_edges[0]]
    if rises.size == 0:
        raise MeasureError("FB never rises")
    rise = rises[0]
    if not clock_edges[ratio - 1] < rise < clock_edges[ratio]:
        raise MeasureError(f"FB rises at {rise * 1e9:.4f} ns, not in the clock period after edge {ratio - 1}")
    later = falls[falls > rise]
    if later.size == 0:
        raise MeasureError(f"the FB pulse at {rise * 1e9:.4f} ns never ends")
    period = clock_edges[ratio] - clock_edges[ratio - 1]
    if not clock_edges[ratio] < later[0] < clock_edges[ratio] + period:
        raise MeasureError(f"FB falls at {later[0] * 1e9:.4f} ns, not in the clock period after edge {ratio}")
    return float(later[0] - rise)


def cycle_windows(reference, feedback, lead=WINDOW_LEAD, gap=SETTLE_GAP):
    """Charge window of each cycle, from lead before its first edge to lead before the next cycle's.

    reference holds one more edge than feedback, which closes the last window.
    A window that closes less than gap after its cycle's last edge raises.
    """
    reference, feedback = np.asarray(reference, float), np.asarray(feedback, float)
    if feedback.size < 1 or reference.size != feedback.size + 1:
        raise MeasureError(f"{reference.size} REF edges against {feedback.size} FB edges; one more REF edge is needed")
    starts = np.minimum(reference[:-1], feedback) - lead
    stops = np.append(starts[1:], reference[-1] - lead)
    last = np.maximum(reference[:-1], feedback)
    short = np.flatnonzero(stops - last < gap)
    if short.size:
        cycle = short[0]
        raise MeasureError(f"cycle {cycle}'s window closes {(stops[cycle] - last[cycle]) * 1e12:.0f} ps after its last edge")
    return list(zip(starts, stops))


def line_deviation_pct(errors, charges, up_amps, down_amps, floor=LINE_FLOOR):
    """|charge - Icp·error| of each cycle in % of |Icp·error|, or of Icp·floor for errors under floor.

    Icp is the UP current for FB late (positive error) and the DN current for FB early.
    """
    errors, charges = np.asarray(errors, float), np.asarray(charges, float)
    if errors.shape != charges.shape or errors.ndim != 1 or errors.size == 0:
        raise MeasureError("need one charge for each error")
    if not np.all(np.isfinite(errors)) or not np.all(np.isfinite(charges)):
        raise MeasureError("errors and charges must be finite")
    if not up_amps > 0 or not down_amps > 0 or not floor > 0:
        raise MeasureError("both currents and the floor must be positive")
    current = np.where(errors >= 0, up_amps, down_amps)
    line = current * errors
    scale = current * np.maximum(np.abs(errors), floor)
    return np.abs(charges - line) / scale * 100


def worst_by_ratio(ratios, deviations):
    """{N: largest deviation of its cycles}."""
    if len(ratios) != len(deviations) or not ratios:
        raise MeasureError(f"{len(ratios)} ratios against {len(deviations)} deviations")
    worst = {}
    for ratio, deviation in zip(ratios, deviations):
        if not np.isfinite(deviation):
            raise MeasureError(f"N = {ratio} has a deviation of {deviation}")
        worst[ratio] = max(worst.get(ratio, 0.0), float(deviation))
    return worst


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

# Two kit inverters carry every bench source, so edges and drive are real.
DRIVER = """
.subckt bench_drive VDD VSS IN OUT
Ndp1 MID IN VDD VDD pmos_lvt l=20n nfin=4
Ndn1 MID IN VSS VSS nmos_lvt l=20n nfin=3
Ndp2 OUT MID VDD VDD pmos_lvt l=20n nfin=6
Ndn2 OUT MID VSS VSS nmos_lvt l=20n nfin=4
Cdm MID VSS {0.15f*wire_scale}
.ends bench_drive
"""


# OSDI devices get no gmin, so the source nodes of an unused bit float between two cut-off
# devices and the operating point fails at -40 C. A 10 Gohm shunt adds under 0.1 nA.
SHUNT = ".options rshunt=1e10"


def wire(*nets):
    return "\n".join(f"Cw_{net} {net} 0 {{0.15f*wire_scale}}" for net in nets)


def code_lines(code, vdd):
    lines = []
    for bit in range(5):
        level = vdd if code >> bit & 1 else 0.0
        lines.append(f"Vt{bit} t{bit}_src 0 {level}\nXt{bit} vdd 0 t{bit}_src t{bit} bench_drive")
    return "\n".join(lines)


def bias_lines():
    # The preset's input diode is replaced by a PMOS diode of the pump's density.
    return "\n".join([
        "Vbias_en bias_en 0 {vdd}",
        "Xbias vdd 0 bias_en ibn ibn_pre pll_bias",
        "Npre ibn_pre ibn_pre vdd vdd pmos_lvt l=320n nfin=80",
        wire("bias_en", "ibn", "ibn_pre"),
    ])


def static_deck(vdd):
    """Pump at code 14 with its inputs held, VCTRL swept by a source."""
    top = vdd - WINDOW_GAP
    cases = {
        "up": dict(up=vdd, upb=0, dn=0, dnb=vdd, en=vdd),
        "dn": dict(up=0, upb=vdd, dn=vdd, dnb=0, en=vdd),
        "idle": dict(up=0, upb=vdd, dn=0, dnb=vdd, en=vdd),
        "off": dict(up=0, upb=vdd, dn=0, dnb=vdd, en=0),
    }
    first = cases["up"]
    body = [
        DRIVER,
        "Vdd vdd 0 {vdd}",
        bias_lines(),
        *(f"V{name} {name}_src 0 {first[name]}\nX{name} vdd 0 {name}_src {name} bench_drive"
          for name in ("up", "upb", "dn", "dnb", "en")),
        code_lines(CODE, vdd),
        "Xcp vdd 0 up upb dn dnb en t0 t1 t2 t3 t4 ibn vctrl pll_cp",
        f"Vctrl vctrl 0 {vdd / 2}",
        wire("up", "upb", "dn", "dnb", "en", "t0", "t1", "t2", "t3", "t4", "vctrl"),
        SHUNT,
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
    ]
    for case, levels in cases.items():
        body += [f"alter v{name} = {level}" for name, level in levels.items()]
        body += [f"dc vctrl {WINDOW_GAP} {top:.6f} {SWEEP_STEP}", f"wrdata {case}.dat i(vctrl)"]
    body.append(".endc")
    return "\n".join(body), list(cases)


def edge_source(name, node, vdd, rises, highs):
    """Pulses as tanh edges of time, each rise its 50 % point; a PWL corner near a time point can lose the step."""
    if len(rises) != len(highs):
        raise MeasureError(f"{len(rises)} rises against {len(highs)} high times")
    scale = 1 / EDGE_TAU
    terms = [f"tanh((time-{rise:.6e})*{scale:.6e})-tanh((time-{rise + high:.6e})*{scale:.6e})"
             for rise, high in zip(rises, highs)]
    return continued(f"B{name} {node} 0 V = {vdd / 2:.4f}*({' + '.join(terms)})")


def pfd_pump_deck(vdd, reference, feedback, enable, stop):
    """Reference and feedback edges through their buffers into PFD, pump and filter, with VCTRL held at VDD/2.

    reference and feedback are (rises, high times) of their sources.
    """
    return "\n".join([
        DRIVER,
        "Vdd vdd 0 {vdd}",
        bias_lines(),
        edge_source("ref", "ref_src", vdd, *reference),
        edge_source("fb", "fb_src", vdd, *feedback),
        "Xrd vdd 0 ref_src ref_drv bench_drive",
        "Xfd vdd 0 fb_src fb_drv bench_drive",
        "Xrb vdd 0 ref_drv ref pll_refbuf",
        "Xfb vdd 0 fb_drv fb pll_refbuf",
        enable,
        "Xen vdd 0 en_src en bench_drive",
        "Xpfd vdd 0 ref fb en up upb dn dnb pll_pfd",
        "Xflag vdd 0 ref fb up dn flag pll_flag",
        "Cflag flag 0 {1f*cap_scale + 0.15f*wire_scale}",
        code_lines(CODE, vdd),
        "Xcp vdd 0 up upb dn dnb en t0 t1 t2 t3 t4 ibn vctrl pll_cp",
        "Xlf vctrl 0 pll_lf",
        f"Vctrl vctrl 0 {vdd / 2}",
        wire("ref_drv", "fb_drv", "ref", "fb", "en", "up", "upb", "dn", "dnb",
             "t0", "t1", "t2", "t3", "t4", "vctrl"),
        SHUNT,
        f".tran 1p {stop:.6e} 0 {MAX_STEP:.0e}",
    ])


def cycle_deck(vdd, schedule):
    """Deck of one cycle for each (error, FB high time), and a last REF edge that closes the last window.

    The first REF edge comes late enough for the first FB edge to lead it.
    """
    start = START + max(0.0, -schedule[0][0])
    reference = [start + cycle * REF_PERIOD for cycle in range(len(schedule) + 1)]
    feedback = [edge + cycle[0] for edge, cycle in zip(reference, schedule)]
    stop = reference[-1] + 0.1 * REF_PERIOD
    return pfd_pump_deck(vdd, (reference, [REF_PERIOD / 2] * len(reference)),
                         (feedback, [cycle[1] for cycle in schedule]), f"Ven en_src 0 {vdd}", stop)


def pulse_schedule():
    """Warm-up cycle and the small errors, FB high for one ring period at 4 GHz."""
    return [(0.0, FB_HIGH)] + [(error, FB_HIGH) for error in SMALL_ERRORS]


def range_schedule(highs):
    """(error, FB high time, N) of every range error of both signs at each N, and of the small errors at the largest N.

    In rising order of error each FB edge comes after the last cycle's pulse and reset.
    """
    cycles = [(sign * error, highs[ratio], ratio) for sign in (-1, 1) for error in RANGE_ERRORS for ratio in sorted(highs)]
    cycles += [(error, highs[max(highs)], max(highs)) for error in SMALL_ERRORS]
    return sorted(cycles, key=lambda cycle: cycle[0])


def enable_schedule():
    """Time of the EN edge, of the first REF edge after it, and the window of its kick."""
    enable = 1.5e-9
    first = enable + REF_PERIOD / 2
    return enable, first, (enable - 0.1e-9, first - ENABLE_LEAD - 0.1e-9)


def enable_deck(vdd, from_start):
    """PFD, pump and filter with EN rising half a period before the first REF edge.

    With from_start the pump and PFD are enabled from the operating point instead,
    which gives the settled charge with the same edges.
    """
    enable, first, _ = enable_schedule()
    stop = first + ENABLE_CYCLES * REF_PERIOD - REF_PERIOD / 8
    if from_start:
        en = f"Ven en_src 0 {vdd}"
    else:
        en = f"Ven en_src 0 PWL(0 0 {enable:.6e} 0 {enable + 20e-12:.6e} {vdd})"
    reference = [first + cycle * REF_PERIOD for cycle in range(ENABLE_CYCLES)]
    feedback = [edge - ENABLE_LEAD for edge in reference]
    return pfd_pump_deck(vdd, (reference, [REF_PERIOD / 2] * ENABLE_CYCLES),
                         (feedback, [REF_PERIOD / 2] * ENABLE_CYCLES), en, stop)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def static_figures(vdd):
    body, cases = static_deck(vdd)
    folder = spice.work_folder()
    for case in cases:
        (folder / f"{case}.dat").unlink(missing_ok=True)
    spice.run(body, "pump_static")
    sweeps = {}
    for case in cases:
        data = read_sweep(folder / f"{case}.dat", ["i(vctrl)"])
        sweeps[case] = (data["sweep"], data["i(vctrl)"])
    volts = sweeps["up"][0]
    up, down = sweeps["up"][1], -sweeps["dn"][1]
    mid, low, high = vdd / 2, WINDOW_GAP, vdd - WINDOW_GAP
    icp_up, icp_dn = value_at(volts, up, mid), value_at(volts, down, mid)
    return {
        "icp_up_ua": icp_up * 1e6,
        "icp_dn_ua": icp_dn * 1e6,
        "icp_dev_mid_pct": max(spread_pct(volts, amps, mid, mid - MID_SPAN, mid + MID_SPAN)
                               for amps in (up, down)),
        "icp_dev_window_pct": max(spread_pct(volts, amps, mid, low, high) for amps in (up, down)),
        "updn_mismatch_pct": mismatch_pct(icp_up, icp_dn),
        "leak_na": worst_leak(volts, [sweeps["idle"][1], sweeps["off"][1]], [low, mid, high]) * 1e9,
    }


def fb_high_times():
    """{N: FB high time} of the counter at the ring frequency of each N, from a start in reload."""
    vdd = spice.corner_parameter("vdd")
    highs = {}
    for ratio, frequency in RANGE_RATIOS.items():
        waves, clock, _ = counter.simulate(ratio, [1 / frequency] * (ratio + 2), f"pump_counter_n{ratio}")
        highs[ratio] = fb_high_time(waves["time"], waves["v(fb)"], vdd / 2, clock, ratio)
    return highs


def run_cycles(vdd, schedule, name):
    """Errors at the PFD pins, charge of each cycle, and the waveforms of a cycle deck."""
    waves, _ = spice.run_waves(cycle_deck(vdd, schedule), name,
                               ["v(ref)", "v(fb)", "v(up)", "v(upb)", "v(dn)", "i(vctrl)"])
    time, level = waves["time"], vdd / 2
    reference = crossings(time, waves["v(ref)"], level, "rise")
    feedback = crossings(time, waves["v(fb)"], level, "rise")
    if reference.size != len(schedule) + 1 or feedback.size != len(schedule):
        raise MeasureError(f"{name}: expected {len(schedule) + 1} REF and {len(schedule)} FB edges at the PFD, "
                           f"found {reference.size} and {feedback.size}")
    windows = cycle_windows(reference, feedback)
    charges = np.array([charge(time, waves["i(vctrl)"], *window) for window in windows])
    return feedback - reference[:-1], charges, windows, waves


def small_signal(errors, charges, windows, waves, vdd):
    """Reset pulse, DN's extra width, static offset and charge gain from the cycles within the small errors."""
    reach = max(abs(error) for error in SMALL_ERRORS) + 5e-12
    small = np.abs(errors) <= reach
    _, slope = zero_charge_delay(errors[small], charges[small])
    near = np.abs(errors) <= OFFSET_ERRORS + 5e-12
    offset, _ = zero_charge_delay(errors[near], charges[near])
    zero = int(np.argmin(np.abs(errors)))
    if abs(errors[zero]) > 5e-12:
        raise MeasureError(f"no cycle has zero error; the nearest is {errors[zero] * 1e12:.1f} ps")
    time, level = waves["time"], vdd / 2
    up = pulse_widths(time, waves["v(up)"], level, *windows[zero])
    down = pulse_widths(time, waves["v(dn)"], level, *windows[zero])
    upb = pulse_widths(time, waves["v(upb)"], level, *windows[zero], polarity="low")
    if not up.size == down.size == upb.size == 1:
        raise MeasureError("expected one UP and one DN pulse at zero error")
    return {
        "pfd_reset_ps": min(up[0], down[0]) * 1e12,
        "pfd_dn_extra_ps": (down[0] - upb[0]) * 1e12,
        "static_offset_ps": offset * 1e12,
        "charge_gain_ua": slope * 1e6,
    }


def pulse_figures(vdd):
    schedule = pulse_schedule()
    errors, charges, windows, waves = run_cycles(vdd, schedule, "pump_pulse")
    return small_signal(errors[1:], charges[1:], windows[1:], waves, vdd)


def range_figures(vdd, highs, up_amps, down_amps):
    """Charge against error over the range at each N's FB high time, against the static current's line."""
    schedule = range_schedule(highs)
    errors, charges, windows, waves = run_cycles(vdd, schedule, "pump_range")
    deviation = line_deviation_pct(errors, charges, up_amps, down_amps)
    ratios = [ratio for _, _, ratio in schedule]
    for ratio, error, amount, off in zip(ratios, errors, charges, deviation):
        line = (up_amps if error >= 0 else down_amps) * error
        print(f"# range N = {ratio:2d}: error {error * 1e12:+8.1f} ps, charge {amount * 1e15:+8.2f} fC, "
              f"line {line * 1e15:+8.2f} fC, off {off:5.2f} %")
    worst = worst_by_ratio(ratios, deviation)
    figures = small_signal(errors, charges, windows, waves, vdd)
    figures |= {f"charge_error_n{ratio}_pct": worst[ratio] for ratio in sorted(highs)}
    figures["charge_error_pct"] = max(worst.values())
    return figures


def enable_figures(vdd):
    runs = {}
    for name, from_start in (("enabled", False), ("reference", True)):
        waves, _ = spice.run_waves(enable_deck(vdd, from_start), f"pump_{name}", ["v(ref)", "i(vctrl)"])
        edges = crossings(waves["time"], waves["v(ref)"], vdd / 2, "rise")
        if edges.size != ENABLE_CYCLES:
            raise MeasureError(f"{name} run: expected {ENABLE_CYCLES} REF edges at the PFD, found {edges.size}")
        runs[name] = (waves["time"], waves["i(vctrl)"], edges)

    time, amps, edges = runs["enabled"]
    settled = cycle_charges(*runs["reference"])[-1]
    if settled >= 0:
        raise MeasureError(f"FB leads REF, yet the settled cycle gives {settled * 1e15:.3g} fC of net UP charge")
    shares = share_of_settled(cycle_charges(time, amps, edges), settled)
    _, _, window = enable_schedule()
    figures = {f"enable_cycle{cycle}_pct": shares[cycle - 1] for cycle in ENABLE_SHOWN}
    figures["enable_worst_pct"] = worst_departure(shares[:max(ENABLE_SHOWN)])
    figures["enable_settled_fc"] = settled * 1e15
    figures["enable_kick_fc"] = kick(runs["enabled"][:2], runs["reference"][:2], *window) * 1e15
    return figures


def main():
    vdd = spice.corner_parameter("vdd")
    figures = static_figures(vdd)
    highs = fb_high_times()
    figures |= {f"fb_high_n{ratio}_ps": high * 1e12 for ratio, high in sorted(highs.items())}
    up, down = figures["icp_up_ua"] * 1e-6, figures["icp_dn_ua"] * 1e-6
    figures.update(range_figures(vdd, highs, up, down))
    figures["charge_gain_ratio"] = figures["charge_gain_ua"] / (0.5 * (figures["icp_up_ua"] + figures["icp_dn_ua"]))

    # The enable runs take twice the rest of the bench and carry no row, so they run on request.
    if os.environ.get("PUMP_ENABLE"):
        figures.update(enable_figures(vdd))
    for name, value in figures.items():
        if not np.isfinite(value):
            raise MeasureError(f"{name} is not finite")
        print(f"{name} = {value:.4g}")
    spice.print_cpu_time()


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, MeasureError, WaveError) as error:
        sys.exit(f"pump: {error}")
