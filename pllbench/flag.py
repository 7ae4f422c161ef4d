# ------------------------------------------------------------------------------
# flag.py: phase flag threshold bench
# ------------------------------------------------------------------------------

import sys

import numpy as np

from . import pump, spice
from .measure import MeasureError, crossings
from .pump import CODE, DRIVER, MAX_STEP, REF_PERIOD, SHUNT, bias_lines, code_lines, wire
from .waves import WaveError

FB_HIGH      = 250e-12     # one ring period at 4 GHz, the shortest FB pulse in lock
START        = 0.3e-9
FLAG_LOAD    = 1e-15       # controller input on PHASE_FLAG
QUIET        = 50e-12      # largest |error| that must never flag
SEARCH_LOW   = 50e-12
SEARCH_HIGH  = 1000e-12
PROBES       = 3           # errors of each sign tried in the first run
HALVINGS     = 6           # runs of one probe a sign after it: (1000 - 50) ps / 4 / 2^6 is under 4 ps
HIGH_SHARE   = 0.8
LOW_SHARE    = 0.2
TAIL         = 0.6         # reference periods from the last REF edge to the end of a run

# Warm-up cycle, the quiet errors, one large error of each sign, each followed by zero
CHECK_ERRORS = (0.0, 0.0, QUIET, -QUIET, SEARCH_HIGH, 0.0, -SEARCH_HIGH, 0.0)


class FlagError(MeasureError):
    pass


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

def cycle_flags(time, reference, flag, vdd, cycles):
    """Flag level of each reference cycle, read half a period after its rising REF edge."""
    time = np.asarray(time, float)
    edges = crossings(time, reference, vdd / 2, "rise")
    if edges.size != cycles:
        raise FlagError(f"expected {cycles} REF edges, found {edges.size}")
    reads = edges + REF_PERIOD / 2
    if reads[-1] > time[-1]:
        raise FlagError(f"the run ends at {time[-1] * 1e9:.3f} ns, before the last read at {reads[-1] * 1e9:.3f} ns")
    levels = np.interp(reads, time, np.asarray(flag, float))
    flags = []
    for read, level in zip(reads, levels):
        if level >= HIGH_SHARE * vdd:
            flags.append(True)
        elif level <= LOW_SHARE * vdd:
            flags.append(False)
        else:
            raise FlagError(f"the flag is at {level:.3f} V at {read * 1e9:.3f} ns, neither high nor low")
    return flags


def false_flags(errors, flags, quiet=QUIET):
    """Flagged cycles whose |error| is at most quiet."""
    if len(errors) != len(flags):
        raise FlagError(f"{len(errors)} errors against {len(flags)} flags")
    return sum(1 for error, flag in zip(errors, flags) if abs(error) <= quiet + 1e-15 and flag)


def clears(errors, flags):
    """True if every zero-error cycle that follows a flagged cycle is clear."""
    if len(errors) != len(flags):
        raise FlagError(f"{len(errors)} errors against {len(flags)} flags")
    followed = [index for index in range(1, len(errors)) if errors[index] == 0 and flags[index - 1]]
    if not followed:
        raise FlagError("no zero-error cycle follows a flagged cycle")
    return all(not flags[index] for index in followed)


def probes(low, high, count=PROBES):
    """Evenly spaced errors strictly inside low..high."""
    if not 0 <= low < high:
        raise FlagError(f"{low:.3g} to {high:.3g} s is not a search bracket")
    return [low + (high - low) * (index + 1) / (count + 1) for index in range(count)]


def narrow(low, high, tried, flags):
    """Bracket after one run: the largest clear probe and the smallest flagged one.

    The flag must be monotone in |error|, so a clear probe above a flagged one raises.
    """
    if len(tried) != len(flags) or not tried:
        raise FlagError(f"{len(tried)} probes against {len(flags)} flags")
    order = np.argsort(tried)
    tried, flags = [tried[index] for index in order], [flags[index] for index in order]
    if any(flags[index] and not flags[index + 1] for index in range(len(flags) - 1)):
        raise FlagError("a larger error is clear while a smaller one is flagged: "
                        + ", ".join(f"{value * 1e12:.1f} ps {'set' if flag else 'clear'}"
                                    for value, flag in zip(tried, flags)))
    for value, flag in zip(tried, flags):
        if flag:
            return low, value
        low = value
    return low, high


def threshold_range(late, early):
    """Least and greatest of the two thresholds."""
    if not all(np.isfinite([late, early])) or late <= 0 or early <= 0:
        raise FlagError(f"thresholds {late:.3g} and {early:.3g} s must be positive")
    return min(late, early), max(late, early)


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def edge_source(name, node, vdd, delays, high):
    """One pulse a cycle, each delayed from its reference edge and high for the same time."""
    rises = [START + cycle * REF_PERIOD + delay for cycle, delay in enumerate(delays)]
    return pump.edge_source(name, node, vdd, rises, [high] * len(rises))


def flag_deck(vdd, errors):
    """Reference and feedback through their buffers into the PFD, pump and flag; FB late by each error in turn."""
    stop = START + (len(errors) - 1 + TAIL) * REF_PERIOD
    return "\n".join([
        DRIVER,
        "Vdd vdd 0 {vdd}",
        bias_lines(),
        edge_source("ref", "ref_src", vdd, [0.0] * len(errors), REF_PERIOD / 2),
        edge_source("fb", "fb_src", vdd, errors, FB_HIGH),
        "Xrd vdd 0 ref_src ref_drv bench_drive",
        "Xfd vdd 0 fb_src fb_drv bench_drive",
        "Xrb vdd 0 ref_drv ref pll_refbuf",
        "Xfb vdd 0 fb_drv fb pll_refbuf",
        "Ven en_src 0 {vdd}",
        "Xen vdd 0 en_src en bench_drive",
        "Xpfd vdd 0 ref fb en up upb dn dnb pll_pfd",
        "Xflag vdd 0 ref fb up dn flag pll_flag",
        f"Cflag flag 0 {{{FLAG_LOAD}*cap_scale + 0.15f*wire_scale}}",
        code_lines(CODE, vdd),
        "Xcp vdd 0 up upb dn dnb en t0 t1 t2 t3 t4 ibn vctrl pll_cp",
        "Xlf vctrl 0 pll_lf",
        f"Vctrl vctrl 0 {vdd / 2}",
        wire("ref_drv", "fb_drv", "ref", "fb", "en", "up", "upb", "dn", "dnb",
             "t0", "t1", "t2", "t3", "t4", "vctrl"),
        SHUNT,
        f".tran 1p {stop:.6e} 0 {MAX_STEP:.0e}",
    ])


def flags_of(waves, vdd, cycles):
    for name in ("time", "v(ref)", "v(flag)"):
        if name not in waves:
            raise FlagError(f"the waveforms hold no {name}")
    return cycle_flags(waves["time"], waves["v(ref)"], waves["v(flag)"], vdd, cycles)


def run_errors(vdd, errors, name):
    waves, _ = spice.run_waves(flag_deck(vdd, errors), name, ["v(ref)", "v(flag)"])
    return flags_of(waves, vdd, len(errors))


# ------------------------------------------------------------------------------
# Search
# ------------------------------------------------------------------------------

def search(simulate, first=(), low=SEARCH_LOW, high=SEARCH_HIGH):
    """({sign: (largest clear, smallest flagged |error|)}, flags of the first errors), FB late for sign 1 and early for -1.

    simulate takes the list of errors of one run and returns its flags. The first
    run holds the given errors and then PROBES probes of each sign; every later
    run halves each bracket with one probe of each sign, late before early.
    """
    brackets = {1: (low, high), -1: (low, high)}
    leading, found = list(first), None
    for run in range(1 + HALVINGS):
        tried = {sign: probes(*brackets[sign], PROBES if run == 0 else 1) for sign in brackets}
        errors = leading + [sign * value for sign in brackets for value in tried[sign]]
        flags = simulate(errors, run)
        if len(flags) != len(errors):
            raise FlagError(f"{len(errors)} errors against {len(flags)} flags")
        if run == 0:
            found = list(flags[:len(leading)])
        errors, flags = errors[len(leading):], flags[len(leading):]
        for sign in brackets:
            picked = [flag for error, flag in zip(errors, flags) if error * sign > 0]
            brackets[sign] = narrow(*brackets[sign], tried[sign], picked)
        leading = []
        print(f"# search {run}: late {brackets[1][0] * 1e12:.1f} to {brackets[1][1] * 1e12:.1f} ps, "
              f"early {brackets[-1][0] * 1e12:.1f} to {brackets[-1][1] * 1e12:.1f} ps")
    return brackets, found


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def check_figures(errors, flags):
    """False flags and clearing from the check run, whose largest errors must set the flag."""
    for error, flag in zip(errors, flags):
        print(f"# check {error * 1e12:+7.1f} ps: {'set' if flag else 'clear'}")
    largest = max(abs(error) for error in errors)
    for sign in (1, -1):
        if not any(flag for error, flag in zip(errors, flags) if error == sign * largest):
            raise FlagError(f"an error of {sign * largest * 1e12:+.0f} ps does not set the flag")
    return {"false_flags": false_flags(errors, flags), "clear_ok": float(clears(errors, flags))}


def threshold_figures(brackets):
    late, early = brackets[1][1], brackets[-1][1]
    lowest, highest = threshold_range(late, early)
    return {
        "threshold_late_ps": late * 1e12,
        "threshold_early_ps": early * 1e12,
        "threshold_min_ps": lowest * 1e12,
        "threshold_max_ps": highest * 1e12,
        "resolution_ps": max(high - low for low, high in brackets.values()) * 1e12,
    }


def main():
    vdd = spice.corner_parameter("vdd")
    brackets, checked = search(lambda errors, run: run_errors(vdd, errors, f"flag_run{run}"), CHECK_ERRORS)
    figures = check_figures(CHECK_ERRORS, checked) | threshold_figures(brackets)
    for name, value in figures.items():
        if not np.isfinite(value):
            raise FlagError(f"{name} is not finite")
        print(f"{name} = {value:.4g}")
    spice.print_cpu_time()


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, MeasureError, WaveError) as error:
        sys.exit(f"flag: {error}")
