# ------------------------------------------------------------------------------
# ring.py: oscillator bands, fine tuning and start-up
# ------------------------------------------------------------------------------

import os
import sys

import numpy as np

from . import spice
from .measure import MeasureError, crossings, frequency
from .waves import read_wrdata

BANDS          = 16
WINDOW_MARGIN  = 0.20       # V from each rail
KVCO_STEP      = 0.025      # V either side of VDD/2
SLOPE_OFFSET   = 0.050      # V either side of VDD/2, where the slope is read
SECANT_STEP    = 0.075      # V either side of VDD/2, the trim presets
TARGET_HZ      = 4.0e9
DRIFT_TEMPS    = (-40, 125) # degC, where the drift is read
GAIN_TEMP      = 25         # degC, where the fixed frequency of the gain figures is taken

# The drift runs over the whole window size their first window, at the bottom of
# the window, from the chosen band there at the corner, which the other
# temperature end moves by up to 4%. A window needs three whole cycles to hold
# three rising edges at any phase. Sized from the expected slowest period alone,
# that window of band 15 at ss held two, and each of those runs was made twice.
DRIFT_SHARE    = 0.8
SLOW_GATE      = "xtail.NG"

# After the start the bank's off plates settle with a time constant of about
# 1.5 ns at tt and 1.7 ns at ss, and the frequency falls with them by 0.9% (tt,
# band 13, 0.275 V) and 1.5% (ss, band 15, 0.2575 V). The runs of the fine
# figures wait PLATE_LEAD before their first window.
PLATE_LEAD     = 7e-9

# Logs of the slow gate's operating point, one for each supply and set of options
OPERATING_POINTS = {}

PHASE_LOAD     = "20f"      # next stage of each phase
CLOCK_LOAD     = "1f"       # counter clock input, or its dummy on the other phases
EN_START       = 50e-12
EN_EDGE        = 20e-12
CTRL_EDGE      = 20e-12
WAVES          = ("v(CK0)", "v(CK90)", "i(Vring)", "v(PH0)", "v(VGM)")

# Each run is sized from the slowest band frequencies expected at a process over
# its supply, temperature and wire crossings. A run whose windows hold too few
# cycles is run once more, sized from the slowest cycle it showed, and fails only
# if that run also falls short.
SLOW_BAND15_HZ = 2.6e9      # at ss
SLOW_STEP      = 0.267      # added period a band, relative to band 15
PROCESS_SPEED  = {"ss": 1.0, "tt": 1.4, "ff": 1.8}
START_CYCLES   = 2.0        # growth from the equal-output state, longest in band 0 at ss
SETTLE_CYCLES  = 1.0
MEASURE_CYCLES = 2.6
POINTS_A_CYCLE = 120        # of the expected slowest cycle
MAX_STEP       = 15e-12     # s; at 27 ps a slow band at ss, -40 C lost its time step
STRETCH        = 0.8        # a second run plans for a cycle 1/STRETCH times the slowest one seen
SHUNT_OHMS     = float(spice.OPTIONS.split("=")[1])


class BenchError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

def window_frequency(time, volts, level, start, end, least_cycles=2):
    """Mean frequency from the rising crossings that fall between start and end."""
    time, volts = np.asarray(time, float), np.asarray(volts, float)
    if time.shape != volts.shape:
        raise MeasureError("time and volts differ in length")
    if end <= start:
        raise MeasureError(f"empty window {start:.3g} to {end:.3g} s")
    inside = (time >= start) & (time <= end)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"no samples between {start:.3g} and {end:.3g} s")
    return frequency(time[inside], volts[inside], level, start, least_cycles)


def window_edges(time, volts, level, start, end):
    edges = crossings(time, volts, level, "rise")
    return edges[(edges >= start) & (edges <= end)]


def start_delay(time, volts, level, after, end):
    """Time from after to the first falling crossing before end; the buffered phase rests high while EN is low."""
    edges = crossings(time, volts, level, "fall")
    edges = edges[(edges > after) & (edges <= end)]
    if edges.size == 0:
        raise MeasureError(f"no falling edge between {after:.3g} and {end:.3g} s")
    return float(edges[0] - after)


def phase_lag(time, lead, lag, level, start, end):
    """Median delay of each rising edge of lag after the rising edge of lead, in periods."""
    first = window_edges(time, lead, level, start, end)
    second = window_edges(time, lag, level, start, end)
    if first.size < 3 or second.size < 2:
        raise MeasureError("too few edges for a phase lag")
    period = np.mean(np.diff(first))
    shares = []
    for edge in first[:-1]:
        later = second[second > edge]
        if later.size:
            shares.append(((later[0] - edge) / period) % 1.0)
    if not shares:
        raise MeasureError("no lagging edge follows a leading one")
    return float(np.median(shares))


def mean_power(time, current, vdd, start, end):
    """Supply power averaged from start to end; current is the source's branch current, negative when it supplies."""
    time, current = np.asarray(time, float), np.asarray(current, float)
    inside = (time >= start) & (time <= end)
    if end <= start or np.count_nonzero(inside) < 3:
        raise MeasureError("no samples to average the supply current over")
    charge = np.trapezoid(current[inside], time[inside])
    power = -charge / (time[inside][-1] - time[inside][0]) * vdd
    if not power > 0:
        raise MeasureError(f"the supply delivers no power ({power:.3g} W)")
    return power


def overlap_min_pct(f_bottom, f_top):
    """Least overlap of adjacent bands, (f_top[k] - f_bottom[k+1]) / f_bottom[k+1], in %."""
    f_bottom, f_top = np.asarray(f_bottom, float), np.asarray(f_top, float)
    if f_bottom.shape != f_top.shape or f_bottom.size < 2:
        raise MeasureError("need equal bottom and top frequencies of two bands or more")
    if not np.all(f_bottom > 0) or not np.all(f_top > f_bottom):
        raise MeasureError("every band must rise from bottom to top of the window")
    return float(np.min((f_top[:-1] - f_bottom[1:]) / f_bottom[1:]) * 100)


def band_step_max_pct(f_mid):
    """Largest step between adjacent bands, in % of the lower one; bands must rise with the code."""
    f_mid = np.asarray(f_mid, float)
    if f_mid.size < 2 or not np.all(f_mid > 0):
        raise MeasureError("need positive frequencies of two bands or more")
    steps = np.diff(f_mid) / f_mid[:-1]
    if np.any(steps <= 0):
        band = int(np.flatnonzero(steps <= 0)[0])
        raise MeasureError(f"band {band + 1} is not faster than band {band}")
    return float(np.max(steps) * 100)


def half_window_reach_pct(f_bottom, f_mid, f_top):
    """Least fine range from VDD/2 to either end of the window, over bands, in % of f at VDD/2."""
    f_bottom, f_mid, f_top = (np.asarray(values, float) for values in (f_bottom, f_mid, f_top))
    if not f_bottom.shape == f_mid.shape == f_top.shape or f_mid.size == 0:
        raise MeasureError("need bottom, middle and top frequencies of the same bands")
    down, up = (f_mid - f_bottom) / f_mid, (f_top - f_mid) / f_mid
    return float(min(np.min(down), np.min(up)) * 100)


def half_window_reaches_pct(f_bottom, f_mid, f_top):
    """((least bottom-half reach, its band), (least top-half reach, its band)), in %.

    The bottom half reaches f(V_mid)/f(0.2 V) - 1 and the top half f(VDD - 0.2 V)/f(V_mid) - 1,
    both as ratios like the band step.
    """
    f_bottom, f_mid, f_top = (np.asarray(values, float) for values in (f_bottom, f_mid, f_top))
    if not f_bottom.shape == f_mid.shape == f_top.shape or f_mid.size == 0:
        raise MeasureError("need bottom, middle and top frequencies of the same bands")
    if not np.all(f_bottom > 0):
        raise MeasureError("every band needs a positive frequency at the bottom of the window")
    down, up = f_mid / f_bottom - 1, f_top / f_mid - 1
    low, high = int(np.argmin(down)), int(np.argmin(up))
    return (float(down[low] * 100), low), (float(up[high] * 100), high)


def fine_levels(mid, secant=SECANT_STEP, step=KVCO_STEP):
    """Control levels of the fine run: the trim presets, the gain points either side of V_mid and V_mid."""
    return (mid - secant, mid - step, mid, mid + step, mid + secant)


def slope_errors_pct(found, mid, offset=SLOPE_OFFSET, secant=SECANT_STEP):
    """Slopes at mid - offset and mid + offset over the secant from mid - secant to mid + secant, as % errors.

    Each slope is the central difference over secant - offset either side of its
    point, so the levels of fine_levels serve both slopes and the secant. found
    maps control voltages, rounded to 0.1 mV, to frequencies.
    """
    half = secant - offset
    if not 0 < half < offset:
        raise MeasureError(f"the slope points {offset:g} V from the middle must lie inside the secant of {secant:g} V")

    def at(volts):
        key = round(volts, 4)
        if key not in found:
            raise MeasureError(f"no frequency at {volts:.4f} V")
        return float(found[key])

    chord = (at(mid + secant) - at(mid - secant)) / (2 * secant)
    if not chord > 0:
        raise MeasureError(f"the secant over {mid:.4f} +- {secant:g} V is not positive")
    errors = []
    for point in (mid - offset, mid + offset):
        slope = (at(point + half) - at(point - half)) / (2 * half)
        errors.append((slope / chord - 1) * 100)
    return tuple(errors)


def largest_magnitude(values):
    """The value of largest magnitude, with its sign."""
    values = [float(value) for value in values]
    if not values or not all(np.isfinite(values)):
        raise MeasureError("need finite values to pick the largest")
    return max(values, key=abs)


def gain_at_frequency(found, target):
    """(control voltage, gain in Hz/V) where a band's curve crosses target.

    found maps control voltages to frequencies. The gain is the slope of the
    quadratic through the three points nearest the crossing.
    """
    if len(found) < 3:
        raise MeasureError("need three points or more of the curve")
    volts = np.array(sorted(found), float)
    rates = np.array([found[level] for level in sorted(found)], float)
    if not np.all(np.isfinite(rates)) or np.any(np.diff(rates) <= 0):
        raise MeasureError("the frequency must rise with the control voltage")
    if not rates[0] <= target <= rates[-1]:
        raise MeasureError(f"{target / 1e9:.4f} GHz lies outside {rates[0] / 1e9:.4f} to {rates[-1] / 1e9:.4f} GHz")
    guess = float(np.interp(target, rates, volts))
    nearest = np.sort(np.argsort(np.abs(volts - guess), kind="stable")[:3])
    centre = volts[nearest[1]]
    curve = np.polyfit(volts[nearest] - centre, rates[nearest], 2)
    roots = np.roots(curve - np.array([0.0, 0.0, target]))
    roots = roots[np.isreal(roots)].real + centre
    if roots.size == 0:
        raise MeasureError(f"the fitted curve does not reach {target / 1e9:.4f} GHz")
    crossing = float(roots[np.argmin(np.abs(roots - guess))])
    slope = float(np.polyval(np.polyder(curve), crossing - centre))
    if not slope > 0:
        raise MeasureError(f"the gain at {crossing:.4f} V is not positive")
    return crossing, slope


def nearest_band(f_mid, target=TARGET_HZ):
    f_mid = np.asarray(f_mid, float)
    if f_mid.size == 0:
        raise MeasureError("no bands")
    return int(np.argmin(np.abs(f_mid - target)))


def kvco_ghz_per_v(f_low, f_high, step):
    if step <= 0:
        raise MeasureError("the control step must be positive")
    return (f_high - f_low) / step / 1e9


def drift_pct(cold, hot):
    """Largest move of the frequency at VDD/2 between the temperature ends, in % of the lower of the two.

    cold and hot map each band to its frequency at the cold and at the hot end.
    """
    if not cold or set(cold) != set(hot):
        raise MeasureError("need the frequencies of the same bands at both temperature ends")
    moves = []
    for band in cold:
        low, high = sorted((float(cold[band]), float(hot[band])))
        if not low > 0:
            raise MeasureError(f"band {band} has no frequency at one temperature end")
        moves.append((high - low) / low * 100)
    return max(moves)


def drifts_at_levels_pct(cold, hot, levels):
    """Drift of one band between the temperature ends at each control level, in %, as drift_pct reads it.

    cold and hot map control voltages, rounded to 0.1 mV, to frequencies.
    """
    drifts = []
    for volts in levels:
        key = round(volts, 4)
        if key not in cold or key not in hot:
            raise MeasureError(f"no frequency at {volts:.4f} V at one temperature end")
        drifts.append(drift_pct({key: cold[key]}, {key: hot[key]}))
    return drifts


def window_span(time, volts, start, end):
    """Lowest and highest sample between start and end."""
    time, volts = np.asarray(time, float), np.asarray(volts, float)
    if time.shape != volts.shape:
        raise MeasureError("time and volts differ in length")
    inside = (time >= start) & (time <= end)
    if end <= start or not np.any(inside):
        raise MeasureError(f"no samples between {start:.3g} and {end:.3g} s")
    return float(np.min(volts[inside])), float(np.max(volts[inside]))


def slowest_cycle(time, volts, level, after):
    """Longest interval between rising crossings after a time, or None with fewer than two of them."""
    edges = crossings(time, volts, level, "rise")
    edges = edges[edges > after]
    if edges.size < 2:
        return None
    return float(np.max(np.diff(edges)))


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def slow_period(band, speed=1.0):
    return (1 + SLOW_STEP * (BANDS - 1 - band)) / (SLOW_BAND15_HZ * speed)


def plan(band, levels, speed=1.0, lead=0.0, window_periods=None):
    """Control segments [(volts, window start, window end)], the stop time and the largest step.

    lead is added time before the first window. window_periods, where given,
    holds a period for each level that sizes its window in place of the expected
    slowest one (None keeps that). The start and the step stay as the speed sets
    them.
    """
    period = slow_period(band, speed)
    sizes = [None] * len(levels) if window_periods is None else list(window_periods)
    if len(sizes) != len(levels) or any(size is not None and not size > 0 for size in sizes):
        raise MeasureError(f"need a positive window period or None for each of the {len(levels)} levels")
    segments, start = [], EN_START + EN_EDGE + START_CYCLES * period + lead
    for volts, size in zip(levels, sizes):
        cycle = period if size is None else size
        settle, length = SETTLE_CYCLES * cycle, (SETTLE_CYCLES + MEASURE_CYCLES) * cycle
        segments.append((volts, start + settle, start + length))
        start += length + CTRL_EDGE
    return segments, start, min(period / POINTS_A_CYCLE, MAX_STEP)


def stretched_speed(band, speed, slowest):
    """Speed of a second run, whose windows fit 1/STRETCH times the slowest cycle seen, or twice the first plan."""
    if slowest is None:
        return speed / 2
    return speed * min(1.0, slow_period(band, speed) / slowest) * STRETCH


def control_source(segments):
    """Control voltage as a sum of tanh steps between the windows.

    A PWL corner that lands within rounding of a time point stops ngspice with a
    vanishing step while the ring runs, so the steps are smooth.
    """
    terms = [f"{segments[0][0]:.4f}"]
    for (volts, _, end), (following, _, _) in zip(segments, segments[1:]):
        terms.append(f"{following - volts:+.4f}*0.5*(1+tanh((time-{end + CTRL_EDGE / 2:.4e})/{CTRL_EDGE / 4:.3e}))")
    return " ".join(terms)


def deck(name, band, segments, stop, step, vdd, leakage=False, operating_point=False, signals=WAVES):
    """The ring deck; with operating_point, the same circuit with the tail's enable held high and an op alone.

    The operating point raises the tail's enable alone. With the ring enabled
    too it ended in NaN at ss, -40 C, and the slow gate sees the ring only
    through NT's drain. It runs as a deck of its own, because a zero-volt source
    in the tail's enable of the transient deck cost the transient its operating
    point at ss, -40 C (band 0).
    """
    bits = [(band >> bit) & 1 for bit in range(4)]
    latched = {"PH0": vdd, "PH180": vdd, "PH90": vdd, "PH270": vdd,
            "xvco.S1P": 0.0, "xvco.S1N": 0.0, "xvco.S3P": 0.0, "xvco.S3N": 0.0}
    lines = [
        "* supplies",
        "Vring vddr 0 {vdd}",
        "Vbuf vddb 0 {vdd}",
        "",
        "* control voltage through the filter's series resistance",
        f"Bctrl vcb 0 V = {control_source(segments)}",
        "Vctrl vcs vcb 0",
        "Rctrl vcs VCTRL 1k",
        "",
        "* enable edge through two kit inverters",
        f"Ven ens 0 PWL(0 0 {EN_START:.4e} 0 {EN_START + EN_EDGE:.4e} {vdd:.4f})",
        "Nen1 en1 ens vddb vddb pmos_lvt l=20n nfin=2",
        "Nen2 en1 ens 0 0 nmos_lvt l=20n nfin=2",
        "Nen3 EN en1 vddb vddb pmos_lvt l=20n nfin=4",
        "Nen4 EN en1 0 0 nmos_lvt l=20n nfin=4",
        "",
        "* band code",
    ]
    for bit, value in enumerate(bits):
        lines += [f"Vb{bit} bs{bit} 0 {vdd if value else 0.0:.4f}", f"Rb{bit} bs{bit} B{bit} 1k"]
    lines += [
        "",
        "* ring, buffers and their loads",
        f"xtail vddr 0 {'ENT' if operating_point else 'EN'} 0 VCTRL VGM pll_tail",
        "xvco vddr 0 EN VGM B0 B1 B2 B3 PH0 PH90 PH180 PH270 pll_vco",
    ]
    for phase in ("0", "90", "180", "270"):
        lines += [f"xbuf{phase} vddb 0 PH{phase} CK{phase} pll_buf",
                  f"Cload{phase} CK{phase} 0 {{{PHASE_LOAD}+{CLOCK_LOAD}+0.15f*wire_scale}}"]
    lines += ["", "* wire loads of the nets placed here"]
    for net in ("VCTRL", "VGM", "vcs", "EN", "en1", "B0", "B1", "B2", "B3", "PH0", "PH90", "PH180", "PH270"):
        lines.append(f"Cw_{net} {net} 0 {{0.15f*wire_scale}}")
    if operating_point:
        lines += ["", "* the tail's enable alone held high", "Vtail_en ENT 0 {vdd}"]
    state = " ".join(f"v({node})={volts:.4f}" for node, volts in latched.items())
    lines += [
        "",
        "* equal-output latched state, which EN low also holds",
        f".ic {state}",
        f".nodeset {state}",
        "",
        "* With the slow tail on and EN low, some cold operating points found no",
        "* solution without the shunt that the loop and model decks carry.",
        spice.OPTIONS,
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
    ]
    if operating_point:
        return "\n".join(lines + [*spice.slow_gate_op(SLOW_GATE), ".endc"])
    if leakage:
        # EN is low at the operating point, so the tail sits near ground and the
        # control gates see the largest gate-to-channel voltage.
        # The shunts on vcs and VCTRL take their share of the source current.
        lines += ["op", f"let leak = -i(vctrl) - (v(vcs) + v(VCTRL))/{SHUNT_OHMS:g}", "echo \"vctrl_leak_amps: $&leak\""]
    lines += [
        f"tran {step / 4:.4e} {stop:.4e} 0 {step:.4e}",
        *spice.slow_gate_start(SLOW_GATE),
        f"wrdata {name}.dat {' '.join(signals)}",
        ".endc",
    ]
    return "\n".join(lines)


def simulate(band, levels, vdd, folder, speed, leakage=False, name=None, options="", lead=0.0, start="",
             window_periods=None):
    """Waves, windows and log of one ring run; options go to its deck and to its operating point, start to the
    transient alone.

    The slow gate's DC value with the tail's enable high is the same in every
    band and at every VCTRL, because the ring is stopped there and VGM is near
    ground (within 5 nV over bands 0 and 13 at 0.2 V, VDD/2 and VDD - 0.2 V, at
    tt and at ss, -40 C). One operating point is therefore run for each supply
    and set of options, and its log is added to the log of every run that it
    serves.
    """
    segments, stop, step = plan(band, levels, speed, lead, window_periods)
    name = name or f"band{band:02d}"
    extra = "".join(f"\n{lines}" for lines in (options, start) if lines)
    text = spice.run(deck(name, band, segments, stop, step, vdd, leakage) + extra, name, folder)
    data = folder / f"{name}.dat"
    if not data.is_file():
        raise spice.SimulationError(f"{name}: ngspice wrote no waveforms")
    key = (round(vdd, 4), options)
    if key not in OPERATING_POINTS:
        body = deck(name, band, segments, stop, step, vdd, operating_point=True) + (f"\n{options}" if options else "")
        OPERATING_POINTS[key] = spice.run(body, f"{name}_op", folder)
    return read_wrdata(data), segments, text + OPERATING_POINTS[key]


def leakage_amps(text):
    for line in text.splitlines():
        if line.startswith("vctrl_leak_amps:"):
            return float(line.split(":")[1])
    raise spice.SimulationError("the leakage operating point printed nothing")


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def read_band(band, levels, vdd, waves, segments, speed):
    """Frequency at each control level and the start delay of one run; BenchError where a window falls short."""
    level = vdd / 2
    time, clock = waves["time"], waves["v(ck0)"]
    try:
        delay = start_delay(time, clock, level, EN_START, segments[0][2])
    except MeasureError:
        raise BenchError(f"band {band} does not start from the equal-output state with VCTRL at {levels[0]:.3f} V"
                         f"{node_span(waves, EN_START, segments[0][2])}")

    # The first window opens a settling time after the first edge, wherever the plan put it.
    volts, start, end = segments[0]
    segments[0] = (volts, max(start, EN_START + delay + SETTLE_CYCLES * slow_period(band, speed)), end)
    found = {}
    for volts, start, end in segments:
        try:
            found[round(volts, 4)] = window_frequency(time, clock, level, start, end)
        except MeasureError as error:
            raise BenchError(f"band {band} with VCTRL at {volts:.3f} V: {error}{node_span(waves, start, end)}")
    return found, delay


def node_span(waves, start, end):
    """The ring node's span in a window, which tells a stopped ring from a buffer that no longer switches."""
    try:
        low, high = window_span(waves["time"], waves["v(ph0)"], start, end)
    except (KeyError, MeasureError):
        return ""
    return f" (PH0 spans {low:.3f} to {high:.3f} V)"


def measure_band(band, levels, vdd, speed, run):
    """(frequencies, start delay, waves, windows, log) of one band, from run(speed), which simulates it.

    A band slower than the windows planned for it is run once more, with windows
    sized from the slowest cycle that the first run showed.
    """
    waves, segments, text = run(speed)
    try:
        return (*read_band(band, levels, vdd, waves, segments, speed), waves, segments, text)
    except BenchError as error:
        slower = stretched_speed(band, speed, slowest_cycle(waves["time"], waves["v(ck0)"], vdd / 2, EN_START))
        print(f"# {error}; run again with windows for {1 / slow_period(band, slower) / 1e9:.3f} GHz", flush=True)
    waves, segments, text = run(slower)
    return (*read_band(band, levels, vdd, waves, segments, slower), waves, segments, text)


def band_frequencies(band, levels, vdd, folder, speed, leakage=False, name=None, options="", lead=0.0, start="",
                     window_periods=None):
    """Frequencies of one band at each control level, in the order run, with the run's waves and log.

    window_periods sizes the windows (see plan). A second run, where one is
    needed, is planned from its speed alone.
    """
    def run(pace):
        return simulate(band, levels, vdd, folder, pace, leakage=leakage, name=name, options=options, lead=lead,
                        start=start, window_periods=window_periods if pace == speed else None)
    return measure_band(band, levels, vdd, speed, run)


def sweep(vdd, folder, speed):
    """({band: (f at 0.2 V, VDD/2, VDD - 0.2 V, power)}, longest start, leakage, slow gate starts in mV)."""
    low, high, mid = WINDOW_MARGIN, vdd - WINDOW_MARGIN, vdd / 2
    level = vdd / 2
    table, starts, leakage, gates = {}, [], None, []
    for band in range(BANDS):
        # Alternate bands start at the two window ends, so that start-up is shown at both.
        levels = (low, mid, high) if band % 2 == 0 else (high, mid, low)
        found, delay, waves, segments, text = band_frequencies(band, levels, vdd, folder, speed, leakage=band == 1)
        if band == 1:
            leakage = abs(leakage_amps(text))
        starts.append(delay)
        gates.append(spice.slow_gate_start_mv(text))
        time, clock = waves["time"], waves["v(ck0)"]
        volts, start, end = segments[1]
        lag = phase_lag(time, clock, waves["v(ck90)"], level, start, end)
        if not 0.15 < lag < 0.35:
            raise BenchError(f"band {band}: PH90 lags PH0 by {lag:.3f} of a period, so the ring is not in its first mode")
        power = mean_power(time, waves["i(vring)"], vdd, *window_edges(time, clock, level, start, end)[[0, -1]])
        table[band] = (found[round(low, 4)], found[round(mid, 4)], found[round(high, 4)], power)
    return table, max(starts), leakage, gates


def run_name(end, band):
    label = {DRIFT_TEMPS[0]: "drift_cold", DRIFT_TEMPS[1]: "drift_hot"}.get(end, f"temp{end:g}")
    return f"{label}_band{band:02d}"


def drift_window_periods(band, speed, bottom, count):
    """Window periods of a drift run over count levels from the bottom of the window, whose frequency at the
    corner is bottom: the first sized for the other temperature end, the rest as planned."""
    if not bottom > 0 or count < 1:
        raise MeasureError(f"need a positive bottom frequency and a level, not {bottom!r} and {count}")
    return [max(slow_period(band, speed), 1 / (DRIFT_SHARE * bottom))] + [None] * (count - 1)


def drift_frequencies(levels, vdd, folder, speed, own, temperature, ends=DRIFT_TEMPS, lead=0.0, sizes=None):
    """({end: {band: {volts: f}}}, slow gate starts in mV) at each temperature end.

    levels maps each band to its control levels. The end that the corner runs at
    takes its points from own, which maps band to {volts: f} at the corner.
    Control voltages are rounded to 0.1 mV. sizes maps a band to the window
    periods of its runs (see plan).
    """
    found, gates = {}, []
    for end in ends:
        found[end] = {}
        for band, run in levels.items():
            if abs(end - temperature) < 0.5:
                found[end][band] = {round(volts, 4): own[band][round(volts, 4)] for volts in run}
                continue
            frequencies, _, _, _, text = band_frequencies(band, run, vdd, folder, speed, name=run_name(end, band),
                                                          options=f".temp {end:g}", lead=lead,
                                                          window_periods=(sizes or {}).get(band))
            found[end][band] = frequencies
            gates.append(spice.slow_gate_start_mv(text))
    return found, gates


def main():
    vdd = spice.corner_parameter("vdd")
    temperature = spice.corner_parameter("temp", 25)
    folder = spice.work_folder()
    speed = PROCESS_SPEED.get(os.environ.get("SIGNOFF_PROCESS", "ss"), 1.0)
    table, start_max, leakage, gates = sweep(vdd, folder, speed)

    f_bottom = np.array([table[band][0] for band in range(BANDS)])
    f_mid = np.array([table[band][1] for band in range(BANDS)])
    f_top = np.array([table[band][2] for band in range(BANDS)])
    chosen = nearest_band(f_mid)
    low, mid, high = WINDOW_MARGIN, vdd / 2, vdd - WINDOW_MARGIN

    # Gain at VDD/2 and the slopes against the trim's secant
    fine, _, _, _, text = band_frequencies(chosen, fine_levels(mid), vdd, folder, speed, name="kvco", lead=PLATE_LEAD)
    gates.append(spice.slow_gate_start_mv(text))
    f_low, f_high = fine[round(mid - KVCO_STEP, 4)], fine[round(mid + KVCO_STEP, 4)]
    slope_errors = slope_errors_pct(fine, mid)

    # Drift between the temperature ends, at VDD/2 in three bands and over the window in the chosen one
    own = {band: {round(low, 4): table[band][0], round(mid, 4): table[band][1], round(high, 4): table[band][2]}
           for band in range(BANDS)}
    own[chosen] |= fine
    drift_bands = sorted({0, chosen, BANDS - 1})
    others = {band: (mid,) for band in drift_bands if band != chosen}
    ends, more = drift_frequencies(others, vdd, folder, speed, own, temperature)
    gates += more
    window = (low, mid - KVCO_STEP, mid, mid + KVCO_STEP, high)
    sizes = {chosen: drift_window_periods(chosen, speed, table[chosen][0], len(window))}
    found, more = drift_frequencies({chosen: window}, vdd, folder, speed, own, temperature, lead=PLATE_LEAD,
                                    sizes=sizes)
    gates += more
    cold, hot = (ends[end] | found[end] for end in DRIFT_TEMPS)
    drift_mid = drift_pct({band: cold[band][round(mid, 4)] for band in drift_bands},
                          {band: hot[band][round(mid, 4)] for band in drift_bands})
    drift_low, drift_high = drifts_at_levels_pct(cold[chosen], hot[chosen], (low, high))

    # Gain at the chosen band's frequency at VDD/2 and 25 C, at both temperature ends
    if abs(temperature - GAIN_TEMP) < 0.5:
        target = fine[round(mid, 4)]
    else:
        warm, more = drift_frequencies({chosen: (mid,)}, vdd, folder, speed, own, temperature, ends=(GAIN_TEMP,),
                                       lead=PLATE_LEAD)
        gates += more
        target = warm[GAIN_TEMP][chosen][round(mid, 4)]
    v_cold, gain_cold = gain_at_frequency(cold[chosen], target)
    v_hot, gain_hot = gain_at_frequency(hot[chosen], target)

    (reach_low, reach_low_band), (reach_high, reach_high_band) = half_window_reaches_pct(f_bottom, f_mid, f_top)
    (chosen_low, _), (chosen_high, _) = half_window_reaches_pct(f_bottom[[chosen]], f_mid[[chosen]], f_top[[chosen]])

    print("band  f_bottom  f_mid  f_top (GHz)")
    for band in range(BANDS):
        print(f"{band:4d}  {f_bottom[band] / 1e9:7.3f}  {f_mid[band] / 1e9:7.3f}  {f_top[band] / 1e9:7.3f}")
    print(f"f_min_ghz = {f_bottom[0] / 1e9:.4f}")
    print(f"f_max_ghz = {f_top[-1] / 1e9:.4f}")
    print(f"overlap_min_pct = {overlap_min_pct(f_bottom, f_top):.3f}")
    print(f"band_step_max_pct = {band_step_max_pct(f_mid):.3f}")
    print(f"half_window_reach_pct = {half_window_reach_pct(f_bottom, f_mid, f_top):.3f}")
    print(f"# least reaches in bands {reach_low_band} (bottom half) and {reach_high_band} (top half);"
          f" band {chosen} reaches {chosen_low:.3f}% and {chosen_high:.3f}%")
    print(f"reach_low_pct = {reach_low:.3f}")
    print(f"reach_high_pct = {reach_high:.3f}")
    print(f"kvco_band = {chosen}")
    print(f"kvco_ghz_per_v = {kvco_ghz_per_v(f_low, f_high, 2 * KVCO_STEP):.4f}")
    print(f"# band {chosen}: " + ", ".join(f"{fine[round(volts, 4)] / 1e9:.4f} GHz at {volts:.4f} V"
                                           for volts in fine_levels(mid)))
    print(f"slope_low_error_pct = {slope_errors[0]:.3f}")
    print(f"slope_high_error_pct = {slope_errors[1]:.3f}")
    print(f"slope_error_pct = {abs(largest_magnitude(slope_errors)):.3f}")
    print(f"ring_power_mw = {table[chosen][3] * 1e3:.4f}")
    print(f"start_ns_max = {start_max * 1e9:.4f}")
    print(f"vctrl_leakage_na = {leakage * 1e9:.4f}")
    for band in drift_bands:
        print(f"# band {band:2d} at VDD/2: {cold[band][round(mid, 4)] / 1e9:.4f} GHz at {DRIFT_TEMPS[0]} C,"
              f" {hot[band][round(mid, 4)] / 1e9:.4f} GHz at {DRIFT_TEMPS[1]} C")
    for volts in (low, high):
        print(f"# band {chosen:2d} at {volts:.3f} V: {cold[chosen][round(volts, 4)] / 1e9:.4f} GHz at"
              f" {DRIFT_TEMPS[0]} C, {hot[chosen][round(volts, 4)] / 1e9:.4f} GHz at {DRIFT_TEMPS[1]} C")
    print(f"drift_low_pct = {drift_low:.3f}")
    print(f"drift_pct = {drift_mid:.3f}")
    print(f"drift_high_pct = {drift_high:.3f}")
    print(f"# gain at {target / 1e9:.4f} GHz (band {chosen} at VDD/2 and {GAIN_TEMP} C): VCTRL {v_cold:.4f} V at"
          f" {DRIFT_TEMPS[0]} C, {v_hot:.4f} V at {DRIFT_TEMPS[1]} C")
    print(f"gain_frequency_ghz = {target / 1e9:.4f}")
    print(f"gain_cold_ghz_per_v = {gain_cold / 1e9:.4f}")
    print(f"gain_hot_ghz_per_v = {gain_hot / 1e9:.4f}")
    print(f"gain_ratio = {gain_cold / gain_hot:.4f}")
    print(f"# slow gate at the start of {len(gates)} runs: {min(gates):+.4f} to {max(gates):+.4f} mV from its DC value")
    print(f"slow_gate_start_mv = {largest_magnitude(gates):.4f}")
    spice.print_cpu_time()
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, MeasureError, spice.SimulationError) as error:
        sys.exit(f"ring: {error}")
