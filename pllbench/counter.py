# ------------------------------------------------------------------------------
# counter.py: feedback counter speed and power bench
# ------------------------------------------------------------------------------

import os
import sys

import numpy as np

from . import spice
from .measure import MeasureError, crossings

# ------------------------------------------------------------------------------
# Bench plan
# ------------------------------------------------------------------------------

RATIOS          = range(8, 17)
F_FLOOR         = 2e9           # lowest ring frequency
F_CEILING       = 16e9          # top of the search
F_SETTLE        = 4e9           # clock before the first reload
COARSE_RUNGS    = 4             # first ladder, F_FLOOR to F_CEILING
FINE_RUNGS      = 3             # rungs inside a bracket
RESOLUTION      = 1.05          # last pass to first fail
PERIODS         = 3             # FB periods checked at each rung
POWER_F         = 4e9
POWER_N         = 16
POWER_SETTLE    = 33            # power-up to the first reload, at most
SOURCE_EDGE     = 20e-12
SOURCE_MARGIN   = 2e-3          # source levels inside the rails
PHASE_LOAD      = 20e-15        # clock output load that PH0's buffer also drives
FB_LOAD         = 1e-15         # PFD input
MAX_STEP        = 5e-12
MAX_STEP_COLD   = 2.5e-12       # below 0 degC
TAIL            = 2             # cycles after the last rung
SOURCE_DELAY    = 50e-12        # first source edge
HOLD_N          = 16
HOLD_SETTLE     = 3             # FB stays low from this CLK edge after HOLD rises
HOLD_FIRST      = 6             # source edge before the early release
HOLD_AGAIN      = 3             # cycles after the first FB edge, HOLD rises again
HOLD_LENGTH     = 8             # cycles held the second time
HOLD_PHASES     = {"early": 0.35, "late": 0.85}      # HOLD's fall in the CLK cycle at the pins
HOLD_WINDOWS    = {"early": (0.2, 0.5), "late": (0.7, 0.97)}
CLOCK_DELAY     = 40e-12        # source edge to CLK at the counter, about

# Brackets of the last sign-off run, (highest passing rung, lowest failing rung or
# None) in GHz for each N, keyed by (process, VDD, temperature, wire scale). The
# search starts from them, so an unchanged counter closes in one run for each N,
# and a changed one is searched on from there. Refresh them from the bench's log
# after a change to pll_div or pll_buf.
STARTS = {
    ("tt", 0.700, 25.0, 1.0):  {ratio: (16.0, None) for ratio in RATIOS},
    ("ss", 0.665, 125.0, 1.0): {8: (11.814609, 12.337687),
                                **{ratio: (11.814609, 12.405340) for ratio in range(9, 17)}},
    ("ff", 0.735, -40.0, 1.0): {ratio: (16.0, None) for ratio in RATIOS},
    ("ss", 0.665, -40.0, 1.0): {8: (14.050017, 14.672065),
                                **{ratio: (14.050017, 14.752518) for ratio in range(9, 17)}},
    ("ss", 0.665, 125.0, 2.0): {8: (8.724062, 9.110309),
                                **{ratio: (8.724062, 9.160265) for ratio in range(9, 17)}},
}

# ------------------------------------------------------------------------------
# Clock schedule
# ------------------------------------------------------------------------------


def ladder(low, high, rungs):
    """Geometric frequencies from low to high, both included."""
    if rungs < 2 or not 0 < low < high:
        raise MeasureError("a ladder needs two rungs or more and 0 < low < high")
    return [low * (high / low) ** (index / (rungs - 1)) for index in range(rungs)]


def inside(low, high, rungs):
    """Geometric frequencies strictly between low and high."""
    if rungs < 1 or not 0 < low < high:
        raise MeasureError("a bracket needs a rung or more and 0 < low < high")
    return [low * (high / low) ** (index / (rungs + 1)) for index in range(1, rungs + 1)]


def schedule(ratio, frequencies, settle_hz=F_SETTLE):
    """Period of every source cycle, and the first and last cycle of each rung.

    The counter starts in reload, so its FB edges follow clock edges ratio - 1,
    2 * ratio - 1 and so on (counted from zero). The cycles before the first of
    them run at settle_hz. Each rung then holds PERIODS whole FB periods and ends
    with the cycle that opens at its last FB edge's clock edge, so that the
    register's capture at that edge is judged at the rung's own frequency.
    TAIL cycles at the end let the last FB edge arrive.
    """
    if ratio < 2 or not frequencies or min(frequencies) <= 0 or settle_hz <= 0:
        raise MeasureError("a schedule needs a ratio of 2 or more and positive frequencies")
    periods = [1 / settle_hz] * (ratio - 1)
    rungs = []
    for rung, frequency in enumerate(frequencies):
        cycles = PERIODS * ratio + (rung == 0)
        rungs.append((len(periods), len(periods) + cycles - 1))
        periods += [1 / frequency] * cycles
    periods += [1 / frequencies[-1]] * TAIL
    return np.array(periods), rungs


def source_pwl(periods, delay, edge):
    """PWL pairs of a clock with the given cycle periods, high for half of each.

    The levels stay SOURCE_MARGIN inside the rails, because a gate held exactly at
    a rail stalls the kit's models at -40 degC.
    """
    low, high = f"{SOURCE_MARGIN:g}", f"{{vdd-{SOURCE_MARGIN:g}}}"
    points = [f"0 {low}"]
    start = delay
    for period in periods:
        half = period / 2
        points += [f"{start:.6e} {low}", f"{start + edge:.6e} {high}",
                   f"{start + half:.6e} {high}", f"{start + half + edge:.6e} {low}"]
        start += period
    return " ".join(points), start


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------


def period_verdicts(clock_edges, fb_edges, ratio, first_cause, periods):
    """Pass or fail of each FB period, from the clock edge that each FB edge should follow.

    FB edge m (from zero) must follow clock edge first_cause + m * ratio by the
    latency of the first FB edge, within half a local clock period. The first FB
    edge must lie within the clock period after its own edge, or every period
    fails. A missing or extra FB edge, or a count off by one, fails that period
    and the ones after.
    """
    clock_edges, fb_edges = np.asarray(clock_edges, float), np.asarray(fb_edges, float)
    if ratio < 2 or periods < 1:
        raise MeasureError("period_verdicts needs a ratio of 2 or more and a period to check")
    if clock_edges.size < 2:
        raise MeasureError("no clock edges")
    if not 1 <= first_cause < clock_edges.size - 1:
        raise MeasureError(f"clock edge {first_cause} is not in the run")
    verdicts = np.zeros(periods, bool)
    if fb_edges.size < 1:
        return verdicts
    latency = fb_edges[0] - clock_edges[first_cause]
    if not 0 < latency < clock_edges[first_cause + 1] - clock_edges[first_cause]:
        return verdicts
    for period in range(periods):
        cause, index = first_cause + (period + 1) * ratio, period + 1
        if index >= fb_edges.size or cause + 1 >= clock_edges.size:
            break
        local = clock_edges[cause + 1] - clock_edges[cause]
        if abs(fb_edges[index] - clock_edges[cause] - latency) >= local / 2:
            break
        verdicts[period] = True
    return verdicts


def causes(clock_edges, fb_edges):
    """Index of the last clock edge before each FB edge, -1 before the first."""
    clock_edges, fb_edges = np.asarray(clock_edges, float), np.asarray(fb_edges, float)
    if clock_edges.size < 2:
        raise MeasureError("no clock edges")
    return np.searchsorted(clock_edges, fb_edges) - 1


def failed_count(clock_edges, fb_edges, ratio, first_cause, verdicts):
    """Clock cycles of the first FB period that failed, or None when no FB edge closes it.

    Period -1 runs from the start in reload, which counts as an FB edge on clock
    edge first_cause - ratio.
    """
    verdicts = np.asarray(verdicts, bool)
    if verdicts.all():
        raise MeasureError("no period failed")
    edges = np.concatenate(([first_cause - ratio], causes(clock_edges, fb_edges)))
    counts = np.diff(edges)
    if counts.size and counts[0] != ratio:
        return int(counts[0])
    period = int(np.argmin(verdicts)) + 1
    return int(counts[period]) if period < counts.size else None


def highest_pass(frequencies, verdicts):
    """Highest rung below the first failing one, or None when the first rung fails.

    verdicts holds one entry for each FB period, PERIODS to a rung in order.
    """
    verdicts = np.asarray(verdicts, bool)
    if len(frequencies) < 1 or verdicts.size != PERIODS * len(frequencies):
        raise MeasureError(f"{verdicts.size} period verdicts for {len(frequencies)} rungs")
    if any(later <= earlier for earlier, later in zip(frequencies, frequencies[1:])):
        raise MeasureError("rungs must rise in frequency")
    best = None
    for rung, frequency in enumerate(frequencies):
        if not verdicts[rung * PERIODS:(rung + 1) * PERIODS].all():
            break
        best = frequency
    return best


def clock_delivered(periods, clock_edges, delay):
    """Number of leading source cycles whose rising edge reached the counter's clock pin."""
    periods, clock_edges = np.asarray(periods, float), np.asarray(clock_edges, float)
    if periods.size < 1 or clock_edges.size < 1:
        raise MeasureError("no source cycles or no clock edges")
    starts = delay + np.concatenate(([0.0], np.cumsum(periods)[:-1]))
    offset = clock_edges[0] - starts[0]
    if not 0 < offset < periods[0]:
        raise MeasureError(f"the first clock edge lies {offset * 1e12:.0f} ps after its source edge")
    count = 0
    for index, start in enumerate(starts):
        if index >= clock_edges.size or abs(clock_edges[index] - start - offset) >= periods[index] / 2:
            break
        count += 1
    return count


def cycles_between(clock_edges, fb_edges):
    """Clock cycles between successive FB edges, from each edge's place among the clock edges."""
    clock_edges, fb_edges = np.asarray(clock_edges, float), np.asarray(fb_edges, float)
    if clock_edges.size < 2 or fb_edges.size < 2:
        raise MeasureError("two clock and two FB edges are needed")
    if fb_edges[0] < clock_edges[0] or fb_edges[-1] > clock_edges[-1]:
        raise MeasureError("FB edges lie outside the clock edges")
    return np.diff(np.interp(fb_edges, clock_edges, np.arange(clock_edges.size)))


def average_power(time, current, vdd, start, stop):
    """Mean power drawn from a supply source over [start, stop]; ngspice gives its current as negative."""
    time, current = np.asarray(time, float), np.asarray(current, float)
    if time.shape != current.shape or time.size < 2:
        raise MeasureError("time and current must be equal arrays")
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError("the power window is not inside the run")
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    drawn = -np.interp(grid, time, current)
    power = vdd * np.sum((drawn[1:] + drawn[:-1]) / 2 * np.diff(grid)) / (stop - start)
    if power <= 0:
        raise MeasureError("the counter supply delivers no power")
    return power


def worst(results):
    """(lowest f_max, the ratio that sets it); the lower ratio wins a tie."""
    if not results:
        raise MeasureError("no ratios measured")
    ratio = min(results, key=lambda key: (results[key], key))
    return results[ratio], ratio


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------


def deck(ratio, periods, reload_start=True, hold=None):
    """Counter deck; hold is the PWL of HOLD, or None to tie HOLD to VSS."""
    bits = " ".join("vdd_div" if ratio >> bit & 1 else "0" for bit in range(5))
    pwl, stop = source_pwl(periods, SOURCE_DELAY, SOURCE_EDGE)

    # The kit's models give no DC solution for the counter at -40 degC, so a cold run skips
    # the operating point (uic) and starts from zero on every node. Trap integration stalls
    # on the drive inverters with a 10 ps step, and at -40 degC with 5 ps, so the step is
    # held to 5 ps and to 2.5 ps below 0 degC.
    # The reload start holds the register at LDB = 0. The slaves of the HOLD flip-flops are
    # bistable at the operating point, so they start in the state that HOLD sets.
    cold = spice.corner_parameter("temp", 25) < 0
    held = "{vdd}" if hold else "0"
    start = []
    if reload_start:
        start += ["v(xdut.rc)={vdd}", "v(xdut.ldb)=0"]
    if reload_start or hold:
        start += [f"v(xdut.hc1)={held}", f"v(xdut.hc2)={held}"]
    initial = ".ic " + " ".join(start) if start else ""
    step, skip = (MAX_STEP_COLD, "uic") if cold else (MAX_STEP, "")
    hold_source = f"Vhold hold 0 pwl({hold})" if hold else ""
    return f"""
.subckt bench_inv a y vdd vss fins=2
N1 y a vdd vdd pmos_lvt l=20n nfin=fins
N2 y a vss vss nmos_lvt l=20n nfin=fins
.ends bench_inv

* supplies
Vbench vdd 0 {{vdd}}
Vdiv vdd_div 0 {{vdd}}

* clock source, kit inverters and PH0 buffer
Vsource src 0 pwl({pwl})
Xdrive1 src drive1 vdd 0 bench_inv fins=2
Xdrive2 drive1 drive2 vdd 0 bench_inv fins=6
Xbuf vdd 0 drive2 clk pll_buf
Cdrive1 drive1 0 {{0.15f*wire_scale}}
Cdrive2 drive2 0 {{0.15f*wire_scale}}
Cphase clk 0 {{{PHASE_LOAD:.3e}+0.15f*wire_scale}}

* counter and PFD input load
{hold_source}
Xdut vdd_div 0 clk {"hold" if hold else "0"} {bits} fb pll_div
Cfb fb 0 {{{FB_LOAD:.3e}+0.15f*wire_scale}}
{initial}
.tran 1p {stop:.6e} 0 {step:.3e} {skip}
"""


def simulate(ratio, periods, name, reload_start=True, hold=None):
    signals = ["v(clk)", "v(fb)", "i(vdiv)"] + (["v(hold)"] if hold else [])
    waves, _ = spice.run_waves(deck(ratio, periods, reload_start, hold), name, signals)
    vdd = spice.corner_parameter("vdd")
    clock = crossings(waves["time"], waves["v(clk)"], vdd / 2, "rise")
    fb = crossings(waves["time"], waves["v(fb)"], vdd / 2, "rise")

    # A cold run starts from zero on every node, so FB can rise once before the first clock edge.
    if clock.size:
        fb = fb[fb > clock[0]]
    return waves, clock, fb


# ------------------------------------------------------------------------------
# Search
# ------------------------------------------------------------------------------


def try_rungs(ratio, frequencies, name):
    """(highest passing rung or None, (frequency, count) of the first failing period or None)."""
    periods, rungs = schedule(ratio, frequencies, min(F_SETTLE, frequencies[0]))
    _, clock, fb = simulate(ratio, periods, name)
    verdicts = period_verdicts(clock, fb, ratio, ratio - 1, PERIODS * len(frequencies))

    # A rung whose source edges did not all reach the counter fails with those above it.
    delivered = clock_delivered(periods, clock, SOURCE_DELAY)
    for rung, (_, last) in enumerate(rungs):
        if delivered < last + 2:
            verdicts[rung * PERIODS:] = False
            break
    best = highest_pass(frequencies, verdicts)
    if verdicts.all():
        return best, None
    failing = frequencies[int(np.argmin(verdicts)) // PERIODS]
    return best, (failing, failed_count(clock, fb, ratio, ratio - 1, verdicts))


def next_rungs(passed, failed):
    """Rungs of the next run from the bracket so far, or None when the search is done."""
    if passed is None:
        if failed <= F_FLOOR * 1.0001:
            return None
        low = max(F_FLOOR, failed / RESOLUTION ** FINE_RUNGS)
        return ladder(low, failed / RESOLUTION, FINE_RUNGS) if low < failed / RESOLUTION else [F_FLOOR]
    if failed is None:
        if passed >= F_CEILING / 1.0001:
            return None
        above = [passed * RESOLUTION ** step for step in range(1, FINE_RUNGS + 1)]
        return [frequency for frequency in above if frequency < F_CEILING] + [F_CEILING] \
            if above[-1] >= F_CEILING else above
    if failed / passed <= RESOLUTION * 1.0001:
        return None
    return inside(passed, failed, FINE_RUNGS)


def start_rungs(start):
    """Rungs of a stored bracket (passing, failing or None), in Hz, inside the search's range."""
    passing, failing = start
    if not F_FLOOR <= passing * 1e9 <= F_CEILING * 1.0001 or failing is not None and not passing < failing:
        raise MeasureError(f"the stored bracket {start} GHz is not a rising pair inside the search")
    rungs = [min(passing * 1e9, F_CEILING)]
    if failing is not None and rungs[0] < F_CEILING / 1.0001:
        rungs.append(min(failing * 1e9, F_CEILING))
    return rungs


def floor_rungs(failed):
    """Coarse ladder from F_FLOOR to one step under a failing rung."""
    top = failed / RESOLUTION
    return ladder(F_FLOOR, top, COARSE_RUNGS) if top > F_FLOOR * RESOLUTION else [F_FLOOR]


def search(ratio, guess=None, start=None, floor=False):
    """(f_max, failure, bracket) at this ratio. f_max is the highest input frequency divided right, within
    RESOLUTION of the lowest failing one, and 0 when the lowest tried frequency fails too.
    failure is (frequency, count) of the lowest failing rung, count None when FB stopped.
    bracket is (f_max, lowest failing frequency or None), as STARTS holds it.

    start is a stored bracket, tried first, with rungs at F_FLOOR and F_SETTLE
    below it where floor is set. When its lowest rung fails, the stored bracket
    no longer holds, and the search goes on from a coarse ladder up from
    F_FLOOR, as a search without a start would."""
    if start is not None:
        frequencies = start_rungs(start)
        if floor:
            frequencies = [low for low in (F_FLOOR, F_SETTLE) if low * RESOLUTION < frequencies[0]] + frequencies
    elif guess is None:
        frequencies = ladder(F_FLOOR, F_CEILING, COARSE_RUNGS)
    else:
        frequencies = [guess] + ([min(guess * RESOLUTION, F_CEILING)] if guess < F_CEILING / 1.0001 else [])
    passed = failure = None
    for run in range(1, 12):
        best, failing = try_rungs(ratio, frequencies, f"n{ratio}_run{run}")
        if best is not None:
            passed = best if passed is None else max(passed, best)
        if failing is not None and (failure is None or failing[0] < failure[0]):
            failure = failing
        if run == 1 and start is not None and passed is None and failure[0] > F_FLOOR * 1.0001:
            frequencies = floor_rungs(failure[0])
            continue
        frequencies = next_rungs(passed, None if failure is None else failure[0])
        if frequencies is None:
            f_max = 0.0 if passed is None else passed
            return f_max, failure, (f_max, None if failure is None else failure[0])
    raise MeasureError(f"N = {ratio}: the search did not close")


def stored_starts():
    """The STARTS entry of this run's corner and crossing, or None."""
    try:
        key = (os.environ["SIGNOFF_PROCESS"], round(float(os.environ["SIGNOFF_VDD"]), 3),
               round(float(os.environ.get("SIGNOFF_TEMP", 25)), 1),
               round(float(os.environ.get("SIGNOFF_WIRE_SCALE", 1)), 2))
    except (KeyError, ValueError):
        return None
    return STARTS.get(key)


# ------------------------------------------------------------------------------
# HOLD
# ------------------------------------------------------------------------------


def hold_plan(ratio, frequency):
    """(source periods, HOLD PWL, [(name, fall time)]) of the HOLD run.

    HOLD is high from the start and falls early in a cycle. It rises again a few
    cycles after the first FB edge, is held, and falls late in a cycle. The fall
    times aim at HOLD_PHASES of the cycle at the counter's pins.
    """
    if ratio < 2 or not frequency > 0:
        raise MeasureError("a HOLD run needs a ratio of 2 or more and a positive frequency")
    period = 1 / frequency
    early = HOLD_FIRST
    again = early + 1 + ratio + HOLD_AGAIN
    late = again + HOLD_LENGTH
    cycles = late + 1 + ratio + 2

    def at_pins(index, phase):
        return SOURCE_DELAY + SOURCE_EDGE / 2 + CLOCK_DELAY + (index + phase) * period

    falls = [("early", at_pins(early, HOLD_PHASES["early"])), ("late", at_pins(late, HOLD_PHASES["late"]))]
    rise = at_pins(again, 0.5)
    high, low, half = "{vdd}", "0", SOURCE_EDGE / 2
    points = [f"0 {high}"]
    for before, after, at in ((high, low, falls[0][1]), (low, high, rise), (high, low, falls[1][1])):
        points += [f"{at - half:.6e} {before}", f"{at + half:.6e} {after}"]
    return np.full(cycles, period), " ".join(points), falls


def hold_counts(clock_edges, fb_edges, hold_falls, hold_rises):
    """({release: (phase in the CLK cycle, clock cycles from the first CLK edge after the fall to the
    next FB edge)}, FB edges while HOLD had taken).

    HOLD has taken from the HOLD_SETTLE-th CLK edge after it rose (the start counts as a rise)
    until it falls. A count is None when no FB edge follows the release.
    """
    clock_edges, fb_edges = np.asarray(clock_edges, float), np.asarray(fb_edges, float)
    if clock_edges.size < 2:
        raise MeasureError("no clock edges")
    if len(hold_falls) != len(hold_rises):
        raise MeasureError("every release needs the rise of HOLD before it")
    counts, held = {}, 0
    for (name, fall), rise in zip(hold_falls, hold_rises):
        first = int(np.searchsorted(clock_edges, fall))
        if not 1 <= first < clock_edges.size:
            raise MeasureError(f"HOLD falls outside the clock edges ({name})")
        taken = int(np.searchsorted(clock_edges, rise)) + HOLD_SETTLE - 1
        if not taken < first - 1:
            raise MeasureError(f"HOLD is not held for {HOLD_SETTLE} CLK edges before it falls ({name})")
        held += int(np.sum((fb_edges > clock_edges[taken]) & (fb_edges < fall)))
        phase = (fall - clock_edges[first - 1]) / (clock_edges[first] - clock_edges[first - 1])
        after = fb_edges[fb_edges > fall]
        count = int(causes(clock_edges, after[:1])[0]) - first if after.size else None
        counts[name] = (float(phase), count)
    return counts, held


def hold_check(ratio, frequency, name="hold"):
    """HOLD run at one ratio and frequency: ({release: (phase, count)}, FB edges while held)."""
    periods, pwl, falls = hold_plan(ratio, frequency)
    waves, clock, fb = simulate(ratio, periods, name, reload_start=False, hold=pwl)
    vdd = spice.corner_parameter("vdd")
    hold_falls = crossings(waves["time"], waves["v(hold)"], vdd / 2, "fall")
    hold_rises = crossings(waves["time"], waves["v(hold)"], vdd / 2, "rise")
    if hold_falls.size != len(falls) or hold_rises.size != len(falls) - 1:
        raise MeasureError(f"HOLD has {hold_falls.size} falls and {hold_rises.size} rises in the run")
    counts, held = hold_counts(clock, fb, [(release, at) for (release, _), at in zip(falls, hold_falls)],
                               [0.0, *hold_rises])
    for release, (phase, _) in counts.items():
        low, high = HOLD_WINDOWS[release]
        if not low <= phase <= high:
            raise MeasureError(f"the {release} release falls at {phase:.2f} of the CLK cycle, "
                               f"outside {low} to {high}")
    return counts, held


def hold_wrong(counts, held, ratio):
    """Reasons that the HOLD run is wrong, empty when it is right."""
    wrong = [f"FB rose {held} times while HOLD had taken"] if held else []
    wrong += [f"the {release} release gave a first count of {count}, not {ratio}"
              for release, (_, count) in counts.items() if count != ratio]
    return wrong


# ------------------------------------------------------------------------------
# Power
# ------------------------------------------------------------------------------


def power(name="power"):
    """Counter supply power at POWER_F and POWER_N, from power-up, over whole FB periods after the first reload."""
    cycles = POWER_SETTLE + PERIODS * POWER_N + TAIL
    waves, clock, fb = simulate(POWER_N, np.full(cycles, 1 / POWER_F), name, reload_start=False)
    fb = fb[fb < clock[-1]]
    counts = cycles_between(clock, fb)
    if counts.size < PERIODS or np.any(np.abs(counts[-PERIODS:] - POWER_N) > 0.25):
        raise MeasureError(f"from power-up the counter does not divide by {POWER_N}: {np.round(counts, 2)}")
    vdd = spice.corner_parameter("vdd")
    return average_power(waves["time"], waves["i(vdiv)"], vdd, fb[-PERIODS - 1], fb[-1])


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------


def main():
    results, failures, guess = {}, {}, None
    starts = stored_starts() or {}
    print(f"# search from {'the stored brackets' if starts else 'the bottom of the search'}", file=sys.stderr)
    for ratio in RATIOS:
        # The first ratio keeps its rungs at the bottom of the search, where the ring runs in the loop.
        # A bracket is entered from F_SETTLE, as it was found: at ss the counter divided right at
        # 11.81 GHz after 4 GHz and stopped after 2 GHz.
        results[ratio], failures[ratio], (passing, failing) = search(ratio, guess, starts.get(ratio),
                                                                     floor=ratio == RATIOS[0])
        guess = results[ratio]
        above = "none failed" if failing is None else f"{failing / 1e9:.6f} GHz failed"
        print(f"# N = {ratio}: {guess / 1e9:.2f} GHz; bracket {passing / 1e9:.6f} GHz passed, {above}",
              file=sys.stderr)
        if guess == 0:
            break
    lowest, ratio = worst(results)

    # A counter that divides wrongly at every tried frequency is a result, not a broken run.
    if lowest == 0:
        frequency, count = failures[ratio]
        print(f"# N = {ratio} divides wrongly down to {frequency / 1e9:.2f} GHz, the bottom of the search; "
              f"ratios above it were not searched", file=sys.stderr)
        print("f_max_ghz = 0")
        print(f"n_worst = {ratio}")
        print(f"fail_ghz = {frequency / 1e9:.3f}")
        print(f"fail_count = {count}" if count is not None else "# no FB edge closed the failing period")
        spice.print_cpu_time()
        return 0
    if lowest >= F_CEILING / 1.0001:
        print(f"# every ratio divides right at the top of the search, {F_CEILING / 1e9:.0f} GHz", file=sys.stderr)

    frequency = min(F_SETTLE, results[HOLD_N] / RESOLUTION)
    counts, held = hold_check(HOLD_N, frequency)
    watts = power()
    print(f"f_max_ghz = {lowest / 1e9:.3f}")
    print(f"f_max_n8_ghz = {results[8] / 1e9:.3f}")
    print(f"f_max_n16_ghz = {results[16] / 1e9:.3f}")
    print(f"n_worst = {ratio}")
    print(f"power_uw = {watts * 1e6:.1f}")
    print(f"hold_ghz = {frequency / 1e9:.3f}")
    for release, (phase, count) in counts.items():
        print(f"hold_phase_{release} = {phase:.3f}")
        print(f"hold_first_count_{release} = {-1 if count is None else count}")
    print(f"hold_fb_edges = {held}")
    spice.print_cpu_time()
    wrong = hold_wrong(counts, held, HOLD_N)
    if wrong:
        print(f"counter: HOLD at N = {HOLD_N}: {'; '.join(wrong)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, MeasureError) as error:
        sys.exit(f"counter: {error}")
