# ------------------------------------------------------------------------------
# quad.py: quadrature spacing of ring and buffers under offsets
# ------------------------------------------------------------------------------

import argparse
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from . import mismatch, ring, spice
from .loop import M_BAND, N_LOOP, band_search, count
from .measure import MeasureError, crossings
from .mismatch import MismatchError
from .waves import WaveError, read_wrdata

SEEDS          = tuple(range(1, 25))
CELLS          = ("pll_tail", "pll_vco", "pll_buf")
PHASES         = ("0", "90", "180", "270")
INSTANCES      = {"xtail": "pll_tail", "xvco": "pll_vco", **{f"xbuf{phase}": "pll_buf" for phase in PHASES}}
SPACINGS       = ("0 to 90", "90 to 180", "180 to 270", "270 to 0")
SIGNALS        = tuple(f"v(CK{phase})" for phase in PHASES)
TARGET_HZ      = 4.0e9
WORKERS        = 2
TIE_S          = 1e-18      # departures closer than this are equal

# Frequency search on the nominal ring
SEARCH_TOLERANCE = 1e-3     # of the target frequency
SEARCH_STEPS     = 3        # secant steps after the curve's fit

# Sample runs
# Over 8 cycles the spacing errors of the nominal ring and of seeds 15, 20 and 24
# at tt came within 0.003 ps of those over 16. At 50 points a cycle the ring ran
# 0.12% slow and seed 20 moved by 0.014 ps, so the step stays at 80.
POINTS_A_CYCLE = 80
START_TIME     = 4e-9       # after the enable edge, before the first measured cycle
MEASURE_CYCLES = 8
TAIL_CYCLES    = 1.5        # run past the last measured edge of phase 0

# VCTRL is held at the nominal ring's value, so each offset sample runs at its
# own frequency, 3.58 to 4.39 GHz over the seeds at tt, most of it from the
# tail. Every run is long enough for its cycles at 0.8 times the target.
SLOWEST_SHARE  = 0.8

LEFT_OUT = (
    "threshold offsets only, no current-factor mismatch",
    "ideal passives, so the bank capacitors and the tail's resistors match exactly",
    "the counter's clock input and its dummies as 1 fF each, as in the ring bench, without devices or offsets",
    "the bench's own enable inverters, without offsets",
    "VCTRL held by an ideal source through 1 kOhm, so no loop, pump ripple or supply noise",
    "wire loads as estimated, no layout",
    "tt only; no other corner, supply or temperature",
)


class QuadError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

def rising_edges(waves, level, phases=PHASES):
    """{phase: rising crossings of its buffered clock} from a wrdata table."""
    if "time" not in waves:
        raise MeasureError("the waves hold no time")
    found = {}
    for phase in phases:
        key = f"v(ck{phase})"
        if key not in waves:
            raise MeasureError(f"the waves hold no CK{phase}")
        found[phase] = crossings(waves["time"], waves[key], level, "rise")
    return found


def cycle_spacings(edges, start, cycles, phases=PHASES):
    """Spacings 0 to 90, 90 to 180, 180 to 270 and 270 to the next 0, one row a cycle.

    A cycle runs from a rising edge of phase 0 to the next, the first at or
    after start. Every other phase must rise exactly once inside each cycle,
    in order, and no spacing may reach half the cycle, so a swapped or
    missing phase fails instead of reading as a small error.
    """
    if cycles < 1:
        raise MeasureError("at least one cycle must be measured")
    for phase in phases:
        if phase not in edges:
            raise MeasureError(f"no edges of phase {phase}")
        times = np.asarray(edges[phase], float)
        if times.ndim != 1 or not np.all(np.isfinite(times)):
            raise MeasureError(f"the edges of phase {phase} are not a finite list")
        if np.any(np.diff(times) <= 0):
            raise MeasureError(f"the edges of phase {phase} do not rise in time")

    zero = np.asarray(edges[phases[0]], float)
    zero = zero[zero >= start][:cycles + 1]
    if zero.size < cycles + 1:
        raise MeasureError(f"{zero.size} rising edges of phase {phases[0]} after {start:.4g} s; {cycles + 1} are needed")

    rows = []
    for index, (first, last) in enumerate(zip(zero[:-1], zero[1:])):
        row = [first]
        for phase in phases[1:]:
            times = np.asarray(edges[phase], float)
            inside = times[(times >= first) & (times < last)]
            if inside.size != 1:
                raise MeasureError(f"cycle {index}: phase {phase} rises {inside.size} times between two edges of"
                                   f" phase {phases[0]}")
            row.append(float(inside[0]))
        row.append(last)
        spacing = np.diff(row)
        if np.any(spacing <= 0):
            raise MeasureError(f"cycle {index}: the phases rise out of order ({spacing_text(spacing)})")
        if np.any(spacing >= (last - first) / 2):
            raise MeasureError(f"cycle {index}: a spacing reaches half the cycle ({spacing_text(spacing)})")
        rows.append(spacing)
    return np.array(rows)


def spacing_text(spacing):
    return ", ".join(f"{name} {value * 1e12:.2f} ps" for name, value in zip(SPACINGS, spacing))


def spacing_error(spacings):
    """(departure, spacing index, period) of the mean spacing farthest from a quarter of the mean period.

    The departure keeps its sign. Each spacing and the period are averaged
    over the cycles first. Departures within TIE_S of the largest count as
    equal, so that rounding does not pick among them, and the first is taken.
    """
    spacings = np.asarray(spacings, float)
    if spacings.ndim != 2 or spacings.shape[0] < 1 or spacings.shape[1] != len(SPACINGS):
        raise MeasureError(f"need rows of {len(SPACINGS)} spacings")
    if not np.all(np.isfinite(spacings)) or np.any(spacings <= 0):
        raise MeasureError("the spacings must be positive and finite")
    mean = spacings.mean(axis=0)
    period = float(mean.sum())
    departures = mean - period / 4
    size = np.abs(departures)
    index = int(np.flatnonzero(size >= size.max() - TIE_S)[0])
    return float(departures[index]), index, period


def worst_sample(errors):
    """(largest spacing error, its seed) over {seed: error}; the first seed wins a tie."""
    if not errors:
        raise MeasureError("no sample to compare")
    for seed, value in errors.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise MeasureError(f"seed {seed} has no spacing error of zero or more: {value!r}")
    worst = max(errors.values())
    return float(worst), next(seed for seed, value in errors.items() if value == worst)


def sample_spread(values):
    """Sample standard deviation (n - 1 in the divisor) of three values or more."""
    values = np.asarray(values, float)
    if values.ndim != 1 or values.size < 3:
        raise MeasureError("a spread needs three values or more")
    if not np.all(np.isfinite(values)):
        raise MeasureError("a spread needs finite values")
    return float(np.std(values, ddof=1))


# ------------------------------------------------------------------------------
# Offsets for each instance
# ------------------------------------------------------------------------------
# The four buffers are instances of one cell, so each instance gets an offset
# copy of its cell of its own. One copy of pll_buf for all four would give
# them equal offsets and hide their mismatch.

def instance_offsets(devices, seed, instances=INSTANCES):
    """{instance: {(cell, device): offset in V}}, each instance drawn on streams keyed by its own name."""
    found = {}
    for instance, cell in instances.items():
        if cell not in devices:
            raise MismatchError(f"no devices of {cell} for {instance}")
        drawn = mismatch.device_offsets({instance: devices[cell]}, seed)
        found[instance] = {(cell, device): value for (_, device), value in drawn.items()}
    return found


def offset_cells(netlist, offsets, instances=INSTANCES):
    """One offset copy of its cell for each instance of offsets, named cell_instance."""
    return "".join(mismatch.offset_netlist(netlist, offsets[instance], cells=(instances[instance],),
                                           suffix=f"_{instance}") for instance in offsets)


def instance_renamed(body, instances=INSTANCES):
    """A deck body in which each named instance uses its own offset copy."""
    for instance, cell in instances.items():
        pattern = re.compile(rf"(?m)^({re.escape(instance)}\s.*\s){re.escape(cell)}\s*$", re.I)
        body, count = pattern.subn(lambda match: f"{match[1]}{cell}_{instance}", body)
        if count != 1:
            raise MismatchError(f"the deck holds {count} instances {instance} of {cell}, not one")
    return body


# ------------------------------------------------------------------------------
# Band and control voltage of the nominal ring
# ------------------------------------------------------------------------------

def search_levels(vdd):
    mid = vdd / 2
    return (ring.WINDOW_MARGIN, mid - ring.SECANT_STEP, mid, mid + ring.SECANT_STEP, vdd - ring.WINDOW_MARGIN)


def choose_band(vdd, folder, speed, starts):
    """The band that the controller's search picks at V_mid, taken as VDD/2, with the frequencies it counted."""
    found = {}

    def band_count(band):
        if band not in found:
            rates, _, _, _, text = ring.band_frequencies(band, (vdd / 2,), vdd, folder, speed,
                                                         name=f"search_band{band:02d}", lead=ring.PLATE_LEAD)
            found[band] = rates[round(vdd / 2, 4)]
            starts.append(spice.slow_gate_start_mv(text))
            print(f"# band {band:2d} at {vdd / 2:.4f} V: {found[band] / 1e9:.4f} GHz", flush=True)
        return count(found[band], N_LOOP, M_BAND)

    band, _ = band_search(band_count)
    return band, found


def band_curve(band, vdd, folder, speed, starts):
    rates, _, _, _, text = ring.band_frequencies(band, search_levels(vdd), vdd, folder, speed,
                                                 name=f"search_curve{band:02d}", lead=ring.PLATE_LEAD)
    starts.append(spice.slow_gate_start_mv(text))
    print(f"# band {band:2d}: " + ", ".join(f"{rates[round(volts, 4)] / 1e9:.4f} GHz at {volts:.4f} V"
                                            for volts in search_levels(vdd)), flush=True)
    return rates


# ------------------------------------------------------------------------------
# Sample runs
# ------------------------------------------------------------------------------

def sample_plan():
    """(first measured time, stop, largest step) of a sample run."""
    period = 1 / TARGET_HZ
    start = ring.EN_START + ring.EN_EDGE + START_TIME
    stop = start + (MEASURE_CYCLES + TAIL_CYCLES) * period / SLOWEST_SHARE
    return start, stop, min(period / POINTS_A_CYCLE, ring.MAX_STEP)


def sample_decks(name, band, vctrl, vdd, cells_file=None, instances=INSTANCES):
    """Transient and operating-point decks of one sample; with cells_file, the named instances carry its offsets."""
    start, stop, step = sample_plan()
    segments = [(vctrl, start, stop)]
    transient = ring.deck(name, band, segments, stop, step, vdd, signals=SIGNALS)
    point = ring.deck(name, band, segments, stop, step, vdd, operating_point=True)
    if cells_file is None:
        return transient, point
    include = f'.include "{cells_file.resolve()}"'
    return f"{include}\n{instance_renamed(transient, instances)}", f"{include}\n{instance_renamed(point, instances)}"


def run_sample(name, band, vctrl, vdd, folder, cells_file=None, instances=INSTANCES):
    """{spacing_error_s, spacing, period_s, slow_gate_mv} of one sample."""
    transient, point = sample_decks(name, band, vctrl, vdd, cells_file, instances)
    data = folder / f"{name}.dat"
    data.unlink(missing_ok=True)
    text = spice.run(transient, name, folder)
    if not data.is_file():
        raise spice.SimulationError(f"{name}: ngspice wrote no waveforms")
    text += spice.run(point, f"{name}_op", folder)
    start, _, _ = sample_plan()
    edges = rising_edges(read_wrdata(data), vdd / 2)
    departure, index, period = spacing_error(cycle_spacings(edges, start, MEASURE_CYCLES))
    return {"spacing_error_s": abs(departure), "departure_s": departure, "spacing": index, "period_s": period,
            "slow_gate_mv": spice.slow_gate_start_mv(text)}


def sample_line(label, figures):
    return (f"# {label:>8}  {1 / figures['period_s'] / 1e9:.5f} GHz  spacing error {figures['spacing_error_s'] * 1e12:.3f} ps"
            f" ({SPACINGS[figures['spacing']]} {figures['departure_s'] * 1e12:+.3f} ps from a quarter period)"
            f"  slow gate {figures['slow_gate_mv']:+.4f} mV")


def nominal_sample(band, curve, vdd, folder):
    """(VCTRL, figures) of the nominal sample, whose frequency lies within SEARCH_TOLERANCE of the target."""
    vctrl, slope = ring.gain_at_frequency(curve, TARGET_HZ)
    for step in range(SEARCH_STEPS + 1):
        figures = run_sample(f"quad_nominal_{step}", band, vctrl, vdd, folder)
        rate = 1 / figures["period_s"]
        print(f"# nominal run {step}: VCTRL {vctrl:.5f} V, {rate / 1e9:.5f} GHz", flush=True)
        if abs(rate / TARGET_HZ - 1) <= SEARCH_TOLERANCE:
            return vctrl, figures
        vctrl += (TARGET_HZ - rate) / slope
    raise QuadError(f"the nominal ring is {rate / 1e9:.5f} GHz after {SEARCH_STEPS} steps of the control voltage")


def seeded_samples(seeds, instances, devices, netlist, band, vctrl, vdd, folder):
    """{seed: figures}, two samples at a time; the first failure cancels the samples not yet started."""
    def one(seed):
        cells_file = folder / f"quad_cells_seed{seed:03d}.spice"
        cells_file.write_text(offset_cells(netlist, instance_offsets(devices, seed, instances), instances))
        try:
            return run_sample(f"quad_seed{seed:03d}", band, vctrl, vdd, folder, cells_file, instances)
        except MeasureError as error:
            raise MeasureError(f"seed {seed}: {error}")

    pool = ThreadPoolExecutor(max_workers=WORKERS)
    try:
        futures = {seed: pool.submit(one, seed) for seed in seeds}
        samples = {}
        for seed, future in futures.items():
            samples[seed] = future.result()
            print(sample_line(f"seed {seed}", samples[seed]), flush=True)
        return samples
    finally:
        pool.shutdown(cancel_futures=True)


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def arguments(argv):
    parser = argparse.ArgumentParser(prog="python -m pllbench.quad")
    parser.add_argument("--cells", default=",".join(CELLS),
                        help="cells that carry offsets, comma-separated (all three by default)")
    options = parser.parse_args(argv)
    cells = tuple(name for name in options.cells.split(",") if name)
    unknown = sorted(set(cells) - set(CELLS))
    if not cells or unknown or len(set(cells)) != len(cells):
        parser.error(f"--cells takes names of {', '.join(CELLS)}, each once")
    return cells


def main(argv=None):
    cells = arguments(argv)
    seeds = mismatch.bench_seeds(SEEDS)
    vdd = spice.corner_parameter("vdd")
    folder = spice.work_folder()
    speed = ring.PROCESS_SPEED.get(os.environ.get("SIGNOFF_PROCESS", "tt"), 1.0)
    _, netlist_file = spice.environment_files()
    netlist = netlist_file.read_text()
    devices = mismatch.cell_devices(netlist, cells=CELLS)

    instances = {instance: cell for instance, cell in INSTANCES.items() if cell in cells}
    offset_count = sum(len(devices[cell]) for cell in instances.values())
    print(f"# seeds {' '.join(map(str, seeds))}")
    print(f"# threshold offsets of {mismatch.SIGMA_ONE_FIN * 1e3:g} mV / sqrt(nfin) on the {offset_count} transistors"
          f" of {', '.join(f'{instance} ({cell})' for instance, cell in instances.items())}, each instance drawn apart")
    for item in LEFT_OUT:
        print(f"# left out: {item}")

    # Band and control voltage for the target on the nominal ring
    starts = []
    band, _ = choose_band(vdd, folder, speed, starts)
    curve = band_curve(band, vdd, folder, speed, starts)
    vctrl, nominal = nominal_sample(band, curve, vdd, folder)
    starts.append(nominal["slow_gate_mv"])
    print(sample_line("nominal", nominal), flush=True)

    # Offset samples at the nominal band and VCTRL
    samples = seeded_samples(seeds, instances, devices, netlist, band, vctrl, vdd, folder)
    errors = {seed: figures["spacing_error_s"] * 1e12 for seed, figures in samples.items()}
    worst, worst_seed = worst_sample(errors)
    rates = np.array([1 / figures["period_s"] for figures in samples.values()])
    starts += [figures["slow_gate_mv"] for figures in samples.values()]

    print(f"band = {band}")
    print(f"vctrl_v = {vctrl:.5f}")
    print(f"nominal_frequency_ghz = {1 / nominal['period_s'] / 1e9:.5f}")
    print(f"nominal_spacing_error_ps = {nominal['spacing_error_s'] * 1e12:.4f}")
    print(f"spacing_error_ps = {worst:.4f}")
    print(f"spacing_error_seed = {worst_seed}")
    print(f"spacing_error_mean_ps = {np.mean(list(errors.values())):.4f}")
    print("# spacing_spread_ps: sample standard deviation (n - 1) of the seeded samples' spacing errors, nominal left out")
    print(f"spacing_spread_ps = {sample_spread(list(errors.values())):.4f}")
    print(f"frequency_min_ghz = {rates.min() / 1e9:.5f}")
    print(f"frequency_max_ghz = {rates.max() / 1e9:.5f}")
    print("# frequency_spread_pct: sample standard deviation over the mean of the seeded samples' frequencies")
    print(f"frequency_spread_pct = {mismatch.spread_pct(rates):.4f}")
    print(f"samples = {len(samples)}")
    print(f"slow_gate_start_mv = {ring.largest_magnitude(starts):.4f}")
    spice.print_cpu_time()
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (QuadError, MeasureError, MismatchError, WaveError, ring.BenchError, spice.SimulationError) as error:
        sys.exit(f"quad: {error}")
