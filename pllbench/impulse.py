# ------------------------------------------------------------------------------
# impulse.py: impulse sensitivity of a ring and its phase noise
# ------------------------------------------------------------------------------

import math

import numpy as np

from .measure import MeasureError

KICK_SETTLE      = 1.25        # periods from a kick to the first edge that counts
KICK_GUARD       = 0.05        # periods before a kick that its tail may reach
DEPARTURE_LIMIT  = 0.01        # of a period, the kicked run's largest departure at a kick


# ------------------------------------------------------------------------------
# Edges and kicks
# ------------------------------------------------------------------------------

def fine_crossings(time, volts, level, edge="rise"):
    """Crossing times of level, each refined by a cubic through the four samples around it."""
    time, volts = np.asarray(time, float), np.asarray(volts, float)
    if time.shape != volts.shape or time.ndim != 1 or time.size < 4:
        raise MeasureError("time and volts must be equal arrays of four samples or more")
    if not np.all(np.isfinite(volts)) or np.any(np.diff(time) <= 0):
        raise MeasureError("the samples must be finite and time must rise")
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge is rise or fall, not {edge!r}")
    over = volts - level if edge == "rise" else level - volts
    found = []
    for index in np.flatnonzero((over[:-1] < 0) & (over[1:] >= 0)):
        step = time[index + 1] - time[index]
        share = over[index] / (over[index] - over[index + 1])
        first, last = index - 1, index + 3
        if first >= 0 and last <= time.size:
            local = (time[first:last] - time[index]) / step
            roots = np.roots(np.polyfit(local, over[first:last], 3))
            inside = [root.real for root in roots if abs(root.imag) < 1e-9 and -1e-9 <= root.real <= 1 + 1e-9]
            if inside:
                share = min(inside, key=lambda root: abs(root - share))
        found.append(time[index] + step * share)
    return np.array(found)


def after(edges, time):
    edges = np.asarray(edges, float)
    return edges[edges > time]


def edge_departures(reference, kicked, start):
    """(kicked edge times, their delay against the same edges of the reference run) after start.

    Both runs are the same until the first kick, so their edges pair off in
    order. A pair more than half the mean edge spacing apart, or runs whose edge
    counts differ by more than one, mean that an edge was lost, which raises.
    """
    reference, kicked = after(reference, start), after(kicked, start)
    if reference.size < 4 or kicked.size < 4:
        raise MeasureError("too few edges after the start to compare the runs")
    if abs(reference.size - kicked.size) > 1:
        raise MeasureError(f"the runs hold {reference.size} and {kicked.size} edges")
    count = min(reference.size, kicked.size)
    departures = kicked[:count] - reference[:count]
    if np.max(np.abs(departures)) > np.median(np.diff(reference)) / 2:
        raise MeasureError("the kicked run's edges drift more than half a period from the reference's")
    return kicked[:count], departures


def cycle_phases(times, rising):
    """Phase in rad of each time within its cycle of the reference's rising edges."""
    times, rising = np.asarray(times, float), np.asarray(rising, float)
    if rising.ndim != 1 or rising.size < 2 or np.any(np.diff(rising) <= 0):
        raise MeasureError("the cycles need two rising edges or more in time order")
    if np.any(times < rising[0]) or np.any(times >= rising[-1]):
        raise MeasureError("a time lies outside the reference's edges")
    index = np.searchsorted(rising, times, side="right") - 1
    return 2 * math.pi * (times - rising[index]) / (rising[index + 1] - rising[index])


def kick_windows(edge_times, departures, kick_times, period, settle=KICK_SETTLE, guard=KICK_GUARD, least=3):
    """[(edge times, departures)] of the settled edges before the first kick and after each kick.

    The edges that count for a kick lie between settle periods after it and guard
    periods before the next kick; those before the first kick lie in a span as
    long as the kicks' spacing.
    """
    edge_times, departures = np.asarray(edge_times, float), np.asarray(departures, float)
    kick_times = np.asarray(kick_times, float)
    if edge_times.shape != departures.shape or edge_times.ndim != 1:
        raise MeasureError("edge times and departures must be equal arrays")
    if kick_times.size < 1 or np.any(np.diff(kick_times) <= 0):
        raise MeasureError("the kicks must be given in rising time order")
    if not np.all(np.isfinite(departures)) or not period > 0:
        raise MeasureError("the departures must be finite and the period positive")
    spacing = np.diff(kick_times).min() if kick_times.size > 1 else 2 * settle * period
    if spacing <= (settle + guard) * period:
        raise MeasureError(f"kicks {spacing * 1e12:.1f} ps apart leave no settled edges")

    openings = np.concatenate(([kick_times[0] - spacing], kick_times))
    closings = np.concatenate((kick_times, [kick_times[-1] + spacing]))
    windows = []
    for index, (opening, closing) in enumerate(zip(openings, closings)):
        start, end = opening + (settle * period if index else 0.0), closing - guard * period
        inside = (edge_times > start) & (edge_times < end)
        if np.count_nonzero(inside) < least:
            raise MeasureError(f"fewer than {least} edges between {start * 1e9:.4f} and {end * 1e9:.4f} ns")
        windows.append((edge_times[inside], departures[inside]))
    return windows


def kick_shifts(edge_times, departures, kick_times, period, settle=KICK_SETTLE, guard=KICK_GUARD, least=3):
    """Settled delay of the edges caused by each kick, in s (positive for later edges).

    Each shift is the step in the mean departure between the settled edges before
    and after its kick.
    """
    windows = kick_windows(edge_times, departures, kick_times, period, settle, guard, least)
    return np.diff([float(np.mean(values)) for _, values in windows])


def kick_departures(edge_times, departures, kick_times, period, settle=KICK_SETTLE, guard=KICK_GUARD, least=3):
    """Departure of the kicked run from the reference at each kick, in s.

    A straight line through the settled edges before the kick, taken at the kick,
    follows a run that still drifts there as well as one that has settled.
    """
    windows = kick_windows(edge_times, departures, kick_times, period, settle, guard, least)
    found = []
    for kick, (times, values) in zip(np.asarray(kick_times, float), windows[:-1]):
        _, level = np.polyfit(times - kick, values, 1)
        found.append(float(level))
    return np.array(found)


def kick_phases(kick_times, departures, rising, period, limit=DEPARTURE_LIMIT):
    """Phase in rad of each kick within the kicked run's own cycle.

    The kicked run's edges lie departures later than the reference's rising
    edges, so each kick is placed against the reference at its time less the
    departure there. A departure past limit of a period raises, because the
    kicked run has then drifted away from the reference whose cycle the frozen
    bias points follow.
    """
    kick_times, departures = np.asarray(kick_times, float), np.asarray(departures, float)
    if kick_times.shape != departures.shape or kick_times.ndim != 1:
        raise MeasureError("one departure is needed at each kick")
    if not np.all(np.isfinite(departures)) or not period > 0:
        raise MeasureError("the departures must be finite and the period positive")
    worst = int(np.argmax(np.abs(departures)))
    if abs(departures[worst]) > limit * period:
        raise MeasureError(f"the kicked run departs {departures[worst] * 1e12:+.3f} ps from the reference at the kick "
                           f"at {kick_times[worst] * 1e9:.4f} ns, more than {limit:.0%} of a period")
    return cycle_phases(kick_times - departures, rising)


def kick_charges(time, current, kick_times, period, planned):
    """Charge of each kick, the trapezoidal integral of the recorded current within half a period of it.

    Trapezoidal integration is what the simulator applied, so this is the charge
    that the node received. Each must have the sign of its planned charge and
    come within a tenth of it.
    """
    time, current = np.asarray(time, float), np.asarray(current, float)
    planned = np.asarray(planned, float)
    if time.shape != current.shape or time.size < 2:
        raise MeasureError("time and current must be equal arrays")
    if planned.shape != np.shape(kick_times) or not np.all(planned != 0):
        raise MeasureError("each kick needs a planned charge that is not zero")
    charges = []
    for kick in np.asarray(kick_times, float):
        inside = (time > kick - period / 2) & (time < kick + period / 2)
        if np.count_nonzero(inside) < 3:
            raise MeasureError(f"no samples of the kick at {kick * 1e9:.4f} ns")
        charges.append(float(np.trapezoid(current[inside], time[inside])))
    charges = np.array(charges)
    if not np.all(np.abs(charges / planned - 1) < 0.1):
        worst = int(np.argmax(np.abs(charges / planned - 1)))
        raise MeasureError(f"the kick at {kick_times[worst] * 1e9:.4f} ns delivered {charges[worst] * 1e15:.4g} fC, "
                           f"not the planned {planned[worst] * 1e15:.4g} fC")
    return charges


def sensitivity(phases, shifts, charges, period):
    """(phases in rad, sorted; sensitivity in rad/C) of a train of kicks.

    A kick that makes the edges later retards the phase, so a positive charge
    that does so gives a negative sensitivity. Charges may be of either sign.
    """
    phases, shifts, charges = (np.asarray(values, float) for values in (phases, shifts, charges))
    if not phases.shape == shifts.shape == charges.shape or phases.ndim != 1 or phases.size < 8:
        raise MeasureError("need eight kicks or more, each with a phase, a shift and a charge")
    if not np.all(np.isfinite(shifts)) or not np.all(np.isfinite(charges)) or not np.all(charges != 0) \
            or not period > 0:
        raise MeasureError("shifts must be finite, charges finite and not zero, and the period positive")
    order = np.argsort(phases)
    return phases[order], (-2 * math.pi * shifts / period / charges)[order]

# ------------------------------------------------------------------------------
# Sensitivity over the cycle
# ------------------------------------------------------------------------------

def check_phases(phases):
    phases = np.asarray(phases, float)
    if phases.ndim != 1 or phases.size < 8:
        raise MeasureError("a sensitivity needs eight phases or more")
    if np.any(np.diff(phases) <= 0) or phases[0] < 0 or phases[-1] >= 2 * math.pi:
        raise MeasureError("phases must rise strictly within one cycle")
    gap = np.max(np.diff(np.concatenate((phases, [phases[0] + 2 * math.pi]))))
    if gap > 4 * 2 * math.pi / phases.size:
        raise MeasureError(f"the phases leave a gap of {gap / (2 * math.pi):.2f} of a cycle")
    return phases


def periodic_interpolate(phases, values, at):
    """Linear interpolation of samples over one cycle, wrapping at 2 pi."""
    phases, values = check_phases(phases), np.asarray(values, float)
    if values.shape != phases.shape or not np.all(np.isfinite(values)):
        raise MeasureError("one finite value is needed at each phase")
    return np.interp(np.mod(at, 2 * math.pi), phases, values, period=2 * math.pi)


def cycle_moments(phases, values):
    """(rms, mean) over one cycle, by the trapezoidal rule over the wrapped samples."""
    phases, values = check_phases(phases), np.asarray(values, float)
    if values.shape != phases.shape or not np.all(np.isfinite(values)):
        raise MeasureError("one finite value is needed at each phase")
    grid = np.concatenate((phases, [phases[0] + 2 * math.pi]))
    wrapped = np.concatenate((values, [values[0]]))
    mean = np.trapezoid(wrapped, grid) / (2 * math.pi)
    square = np.trapezoid(wrapped ** 2, grid) / (2 * math.pi)
    return float(math.sqrt(square)), float(mean)

# ------------------------------------------------------------------------------
# Phase noise
# ------------------------------------------------------------------------------

def device_terms(sensitivities, white, flicker):
    """(white term, flicker term) of one device over the instants of a cycle.

    sensitivities in rad/C at each instant, white and flicker one-sided current
    densities in A^2/Hz there (flicker at one frequency). The white term is the
    mean of sensitivity squared times density, the flicker term the square of
    the mean of sensitivity times the flicker amplitude; both are in rad^2/s^2/Hz.
    """
    sensitivities, white, flicker = (np.asarray(values, float) for values in (sensitivities, white, flicker))
    if not sensitivities.shape == white.shape == flicker.shape or sensitivities.size < 4:
        raise MeasureError("sensitivity, white and flicker densities are needed at the same four instants or more")
    if not np.all(np.isfinite(sensitivities)) or np.any(white < 0) or np.any(flicker < 0) \
            or not np.all(np.isfinite(white)) or not np.all(np.isfinite(flicker)):
        raise MeasureError("densities must be finite and not negative")
    return float(np.mean(sensitivities ** 2 * white)), float(np.mean(sensitivities * np.sqrt(flicker)) ** 2)


def free_running_phase_noise(offsets, white_term, flicker_term, flicker_hz, exponent=1.0):
    """L(f) of the free-running oscillator as a power ratio a hertz, single sideband.

    L = (white + flicker (flicker_hz / f)^exponent) / (2 (2 pi f)^2), the ISF
    result of Hajimiri and Lee with Gamma / q_max folded into the terms.
    """
    offsets = np.asarray(offsets, float)
    if not np.all(offsets > 0) or white_term < 0 or flicker_term < 0 or not flicker_hz > 0:
        raise MeasureError("offsets, terms and the flicker frequency must be positive")
    if not 0.5 <= exponent <= 1.5:
        raise MeasureError(f"a flicker exponent of {exponent:.3f} is not 1/f noise")
    return (white_term + flicker_term * (flicker_hz / offsets) ** exponent) / (2 * (2 * math.pi * offsets) ** 2)


def flicker_exponent(low_hz, low_density, high_hz, high_density):
    if not 0 < low_hz < high_hz or not low_density > 0 or not high_density > 0:
        raise MeasureError("the flicker densities need two rising frequencies and positive values")
    return math.log(low_density / high_density) / math.log(high_hz / low_hz)


# ------------------------------------------------------------------------------
# Frequency modulation
# ------------------------------------------------------------------------------

def step_sensitivities(edge_times, departures, windows, frequency, least=8):
    """Ring frequency change per amp of each DC current step, in Hz/A.

    windows is [(start, end, amps)]: the edges between start and end, all with
    the step applied and settled, have departures from the unstepped reference
    that grow by -df/f a second, so a straight line through them gives df.
    """
    edge_times, departures = np.asarray(edge_times, float), np.asarray(departures, float)
    if edge_times.shape != departures.shape or edge_times.ndim != 1:
        raise MeasureError("edge times and departures must be equal arrays")
    if not np.all(np.isfinite(departures)) or not frequency > 0:
        raise MeasureError("the departures must be finite and the frequency positive")
    found = []
    for start, end, amps in windows:
        inside = (edge_times > start) & (edge_times < end)
        if np.count_nonzero(inside) < least:
            raise MeasureError(f"fewer than {least} edges between {start * 1e9:.4f} and {end * 1e9:.4f} ns")
        if amps == 0:
            raise MeasureError("a step of zero amps measures nothing")
        slope = np.polyfit(edge_times[inside] - start, departures[inside], 1)[0]
        found.append(float(-slope * frequency / amps))
    return found


def fm_phase_noise(offsets, current_density, sensitivity):
    """L(f) as a power ratio a hertz of a noise current that moves the frequency by sensitivity Hz/A.

    A current density S (A^2/Hz, one-sided) makes a frequency density
    sensitivity^2 S, and the phase integrates it: L = sensitivity^2 S / (2 f^2).
    """
    offsets, current_density = np.asarray(offsets, float), np.asarray(current_density, float)
    if offsets.shape != current_density.shape or not np.all(offsets > 0):
        raise MeasureError("offsets must be positive, one for each density")
    if np.any(current_density < 0) or not np.all(np.isfinite(current_density)) or not math.isfinite(sensitivity):
        raise MeasureError("the density must be finite and not negative")
    return sensitivity ** 2 * current_density / (2 * offsets ** 2)
