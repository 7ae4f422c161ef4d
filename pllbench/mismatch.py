# ------------------------------------------------------------------------------
# mismatch.py: threshold-offset samples of bias, pump and preset
# ------------------------------------------------------------------------------

import dataclasses
import math
import os
import re
import sys
import zlib

import numpy as np

from pllmodel.parameters import BITS, ParameterError
from pllmodel.transfer import TransferError

from . import blocks, model, pump, spice
from .measure import MeasureError
from .waves import WaveError

SEEDS         = tuple(range(1, 33))
LEAST_SEEDS   = 20
SIGMA_ONE_FIN = 20e-3         # V, threshold offset sigma of a one-fin device
CELLS         = ("pll_bias", "pll_cp", "pll_preset")
SUFFIX        = "_mismatch"
RATIO_CODE    = 9             # the code whose pump-to-I_t ratio is reported
SWEEP_MARGIN  = 2             # pump sweep points beyond V_mid and the lock points
PRESETS       = ("mid", "lo", "hi")

# KLU solves these operating points and sweeps in a quarter of the time of the
# default solver, to the same values within 10 nV and 1 pA.
SOLVER        = ".option klu"


class MismatchError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Seeds and offsets
# ------------------------------------------------------------------------------

def check_seeds(seeds, least=LEAST_SEEDS):
    seeds = list(seeds)
    if len(seeds) < least:
        raise MismatchError(f"{len(seeds)} seeds; the bench needs {least} or more")
    if any(not isinstance(seed, int) or isinstance(seed, bool) or seed < 0 for seed in seeds):
        raise MismatchError(f"seeds must be whole numbers of 0 or more: {seeds}")
    if len(set(seeds)) != len(seeds):
        raise MismatchError("a seed is named twice")
    return seeds


def seeds_from(text):
    """Seeds written as a range (1-96) or a list (3,5,8), for the make targets' longer sweeps."""
    text = (text or "").strip()
    match = re.fullmatch(r"(\d+)-(\d+)", text)
    if match:
        first, last = int(match.group(1)), int(match.group(2))
        if last < first:
            raise MismatchError(f"seed range {text!r} runs backwards")
        return list(range(first, last + 1))
    if re.fullmatch(r"\d+(,\d+)*", text):
        return [int(word) for word in text.split(",")]
    raise MismatchError(f"seeds {text!r} are neither a range like 1-96 nor a list like 3,5,8")


def bench_seeds(default, variable="PLL_SEEDS"):
    """The bench's own seeds, or those of the environment's PLL_SEEDS for a longer sweep."""
    text = os.environ.get(variable)
    return check_seeds(default if text is None else seeds_from(text))


def is_transistor(words):
    return len(words) > 5 and words[0][:1].lower() == "n" and re.fullmatch(r"[np]mos_\w+", words[5].lower()) is not None


def cell_devices(netlist, cells=CELLS):
    """{cell: [(device, fins)]} of the transistors in each named .subckt of a netlist."""
    found, current = {}, None
    for line in netlist.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        key = words[0].lower()
        if key == ".subckt":
            current = words[1] if len(words) > 1 and words[1] in cells else None
            if current in found:
                raise MismatchError(f"{current} is defined twice")
            if current is not None:
                found[current] = []
        elif key == ".ends":
            current = None
        elif current is not None and key.startswith("+"):
            raise MismatchError(f"{current}: continuation lines are not read: {line[:80]}")
        elif current is not None and is_transistor(words):
            match = re.search(r"\bnfin\s*=\s*(\S+)", line, re.I)
            if match is None or not re.fullmatch(r"[1-9]\d*", match[1]):
                raise MismatchError(f"{current}.{words[0]} has no whole fin count: {line[:80]}")
            if re.search(r"\bdelvtrand\s*=", line, re.I):
                raise MismatchError(f"{current}.{words[0]} already carries a threshold offset")
            found[current].append((words[0], int(match[1])))
    missing = [cell for cell in cells if not found.get(cell)]
    if missing:
        raise MismatchError(f"no transistors found for {', '.join(missing)}")
    return found


def offset_sigma(fins):
    if isinstance(fins, bool) or not isinstance(fins, int) or fins < 1:
        raise MismatchError(f"a fin count must be a whole number of 1 or more, not {fins!r}")
    return SIGMA_ONE_FIN / math.sqrt(fins)


def device_offsets(devices, seed):
    """{(cell, device): threshold offset in V} for one seed.

    Each device draws from a stream of its own, keyed by the seed and its name,
    so that resizing one device leaves the offsets of the others unchanged.
    """
    check_seeds([seed], least=1)
    offsets = {}
    for cell, items in devices.items():
        for device, fins in items:
            key = zlib.crc32(f"{cell}.{device.lower()}".encode())
            offsets[(cell, device)] = float(np.random.default_rng([seed, key]).standard_normal()) * offset_sigma(fins)
    return offsets


def offset_netlist(netlist, offsets, cells=CELLS, suffix=SUFFIX):
    """The named cells alone, each renamed with suffix and each transistor given its delvtrand."""
    lines, current, used = [], None, set()
    for line in netlist.splitlines():
        words = line.split()
        key = words[0].lower() if words else ""
        if key == ".subckt" and len(words) > 1 and words[1] in cells:
            current = words[1]
            lines.append(f".subckt {current}{suffix} {' '.join(words[2:])}")
        elif current is not None and key == ".ends":
            lines.append(f".ends {current}{suffix}")
            current = None
        elif current is not None and is_transistor(words):
            if (current, words[0]) not in offsets:
                raise MismatchError(f"no offset for {current}.{words[0]}")
            lines.append(f"{line.rstrip()} delvtrand={offsets[(current, words[0])]:.6e}")
            used.add((current, words[0]))
        elif current is not None:
            lines.append(line)
    unused = sorted(set(offsets) - used)
    if unused:
        raise MismatchError(f"offsets for devices that the netlist lacks: {unused[:4]}")
    return "\n".join(lines) + "\n"


def renamed(body, cells=CELLS, suffix=SUFFIX):
    """A deck body whose instances of the cells use the offset copies."""
    pattern = re.compile(rf"(?m)^(X\S+ .*\s)({'|'.join(map(re.escape, cells))})\s*$", re.I)
    text, count = pattern.subn(lambda match: f"{match[1]}{match[2]}{suffix}", body)
    if count == 0:
        raise MismatchError("the deck holds no instance of the offset cells")
    return text


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

def read_levels(text, names=PRESETS):
    """{name: V} from the 'v(vctrl_name) = value' lines of a preset log."""
    found = {}
    for name in names:
        matches = re.findall(rf"(?m)^v\(vctrl_{name}\)\s*=\s*(\S+)\s*$", text)
        if len(matches) != 1:
            raise MeasureError(f"expected one level of the {name} preset in the log, found {len(matches)}")
        try:
            found[name] = float(matches[0])
        except ValueError:
            raise MeasureError(f"the {name} preset reads {matches[0][:30]!r}")
        if not math.isfinite(found[name]):
            raise MeasureError(f"the {name} preset is not finite")
    if not found["lo"] < found["mid"] < found["hi"]:
        raise MeasureError(f"presets out of order: {found}")
    return found


def sweep_span(points, step, low_limit, high_limit, margin=SWEEP_MARGIN):
    """(low, high) on the grid of step that holds the points with margin steps either side."""
    points = np.asarray(points, float)
    if points.size == 0 or not np.all(np.isfinite(points)) or not step > 0:
        raise MeasureError("a sweep needs finite points and a positive step")
    low = max(math.floor(round(points.min() / step, 6)) - margin, math.ceil(round(low_limit / step, 6)))
    high = min(math.ceil(round(points.max() / step, 6)) + margin, math.floor(round(high_limit / step, 6)))
    if high - low < 3:
        raise MeasureError(f"the sweep {low * step:.3f} to {high * step:.3f} V holds fewer than four points")
    return round(low * step, 6), round(high * step, 6)


def code_bits(codes):
    return sorted({bit for code in codes for bit in range(BITS) if code >> bit & 1})


def pump_to_step(parameters, code=RATIO_CODE):
    """Mean of UP and DN of a code at V_mid over the preset step V_hi - V_lo, in A per V."""
    volts = parameters.preset_volts
    step = volts["hi"] - volts["lo"]
    up, down = parameters.pump_currents(code, volts["mid"])
    if not step > 0 or not up > 0 or not down > 0:
        raise MeasureError(f"code {code}: UP {up:.3g} A, DN {down:.3g} A, preset step {step:.3g} V")
    return 0.5 * (up + down) / step, up / step, down / step


def spread_pct(values):
    """Sample standard deviation over the mean, in %."""
    values = np.asarray(values, float)
    if values.ndim != 1 or values.size < 3:
        raise MeasureError("a spread needs three values or more")
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise MeasureError("a spread needs positive, finite values")
    return float(100 * np.std(values, ddof=1) / np.mean(values))


WORST = {"bandwidth_min_mhz": (min, "bandwidth_min_seed"), "bandwidth_max_mhz": (max, "bandwidth_max_seed"),
         "peaking_db": (max, "peaking_seed"), "window_margin_mv": (min, "window_margin_seed")}


def worst_samples(samples):
    """{figure: (worst value, seed)} over {seed: figures} of each sample; the first seed wins a tie."""
    if not samples:
        raise MeasureError("no sample to compare")
    worst = {}
    for name, (pick, _) in WORST.items():
        values = []
        for seed, figures in samples.items():
            value = figures.get(name) if isinstance(figures, dict) else None
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise MeasureError(f"seed {seed} has no finite {name}")
            values.append((value, seed))
        best = pick(value for value, _ in values)
        worst[name] = next((value, seed) for value, seed in values if value == best)
    return worst


# ------------------------------------------------------------------------------
# Block runs
# ------------------------------------------------------------------------------

def nominal_parameters(folder, corner):
    """Pump, presets and filter at the corner, without offsets, and the ring's bands as (Bands, build)."""
    return model.block_parameters(folder, corner, "mismatch", offsets=None)


def sample_presets(include, name, folder):
    body, _ = blocks.preset_deck()
    return read_levels(spice.run(f"{include}\n{SOLVER}\n{renamed(body)}", name, folder))


# Input levels of the model bench's pump cases
STATES = {"up": ("vdd", 0, 0, "vdd", "vdd"), "dn": (0, "vdd", "vdd", 0, "vdd"), "idle": (0, "vdd", 0, "vdd", "vdd")}


def pump_control(vdd, bits, span, step):
    """Sweeps of the model bench's pump deck for the bits that the codes use, and the idle case."""
    cases = [("idle", (1 << BITS) - 1)] + [(f"{state}{bit}", 1 << bit) for bit in bits for state in ("up", "dn")]
    lines = [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=12"]
    for case, code in cases:
        levels = STATES[re.sub(r"\d", "", case)]
        lines += [f"alter v{node} = {vdd if level == 'vdd' else level}"
                  for node, level in zip(("up", "upb", "dn", "dnb", "en"), levels)]
        lines += [f"alter vt{bit} = {vdd if code >> bit & 1 else 0.0}" for bit in range(BITS)]
        lines += [f"dc vctrl {span[0]:.6f} {span[1]:.6f} {step}", f"wrdata {case}.dat i(vctrl)"]
    lines.append(".endc")
    return "\n".join(lines), [case for case, _ in cases]


def sample_pump(nominal, span, bits, include, name, folder):
    """Sweep volts, UP and DN of each bit, and the enabled pump's leakage over span.

    The fixture is the model bench's pump deck. Bits that no code uses, and the
    disabled pump's leakage, keep their nominal values.
    """
    body, _ = blocks.pump_deck(nominal.vdd)
    parts = body.split("\n.control\n")
    if len(parts) != 2:
        raise MismatchError("the model bench's pump deck has no single control section")
    control, cases = pump_control(nominal.vdd, bits, span, blocks.PUMP_STEP)
    for case in cases:
        (folder / f"{case}.dat").unlink(missing_ok=True)
    spice.run(f"{include}\n{SOLVER}\n{renamed(parts[0])}\n{control}", name, folder)
    into = {}
    for case in cases:
        data = pump.read_sweep(folder / f"{case}.dat", ["i(vctrl)"])
        into[case] = (data["sweep"], data["i(vctrl)"])
    volts = into["idle"][0]
    if any(sweep.shape != volts.shape or np.any(sweep != volts) for sweep, _ in into.values()):
        raise MeasureError("the pump sweeps do not share one grid")
    amps = {case: current for case, (_, current) in into.items()}

    def nominal_rows(table):
        return [np.interp(volts, nominal.pump_volts, row) for row in np.asarray(table, float)]

    up, down = nominal_rows(nominal.up_amps), nominal_rows(nominal.down_amps)
    for bit in bits:
        up[bit] = amps[f"up{bit}"] - amps["idle"]
        down[bit] = amps["idle"] - amps[f"dn{bit}"]
    leak_off = np.interp(volts, nominal.pump_volts, nominal.leak_off_amps)
    return volts, np.array(up), np.array(down), amps["idle"], leak_off


def lock_points(seed, trimmed):
    """Trim codes and lock points of a set at every N."""
    codes, points = {RATIO_CODE}, [trimmed.preset_volts["mid"]]
    for divide in model.RATIOS:
        band, code, _ = model.counted_calibration(trimmed, divide)
        v_lock = model.lock_point(trimmed, band, divide * trimmed.f_ref)
        if v_lock is None:
            raise MeasureError(f"seed {seed}, N = {divide}: band {band} has no lock point between the rails")
        codes.add(code)
        points.append(v_lock)
    return codes, points


def sample(seed, devices, netlist, nominal, folder):
    """Offsets of one seed: presets, calibration at every N, pump near the lock points, loop figures.

    nominal is the (Bands, build) pair of the nominal blocks.
    """
    cells = folder / f"cells_seed{seed:03d}.spice"
    cells.write_text(offset_netlist(netlist, device_offsets(devices, seed)))
    include = f'.include "{cells.resolve()}"'
    tag = f"mismatch_seed{seed:03d}"
    bands, build = nominal

    presets = sample_presets(include, f"{tag}_presets", folder)
    codes, points = blocks.on_demand(lambda base: lock_points(seed, dataclasses.replace(base, preset_volts=presets)),
                                     nominal)

    base = build(bands.ring_hz())
    span = sweep_span(points, blocks.PUMP_STEP, 0.0, base.vdd)
    bits = code_bits(codes)
    volts, up, down, leak_on, leak_off = sample_pump(base, span, bits, include, f"{tag}_pump", folder)
    for bit in bits:
        if not np.all(up[bit] > 0) or not np.all(down[bit] > 0):
            raise MeasureError(f"seed {seed}: pump bit {bit} gives no UP or DN current near the lock points")

    def offset_set(base):
        return dataclasses.replace(base, preset_volts=presets, pump_volts=volts.tolist(), up_amps=up.tolist(),
                                   down_amps=down.tolist(), leak_on_amps=leak_on.tolist(),
                                   leak_off_amps=leak_off.tolist(), source=base.source | {"offsets": seed})

    def analyse(base):
        parameters = offset_set(base)
        return parameters, [model.drift_case(parameters, parameters, divide) for divide in model.RATIOS]
    return blocks.on_demand(analyse, nominal)


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

def loop_line(parameters, cases):
    volts = parameters.preset_volts
    figures = model.drift_figures(cases)
    bands = " ".join(f"{case['band']:2d}" for case in cases)
    codes = " ".join(f"{case['code']:2d}" for case in cases)
    faults = [f"N = {case['divide']} {case['fault']}" for case in cases if case["fault"]]
    return (f"V_lo {volts['lo']:.4f}  V_mid {volts['mid']:.4f}  V_hi {volts['hi']:.4f} V  bands {bands}  codes {codes}"
            f"  bandwidth {figures['bandwidth_min_mhz']:.3f} to {figures['bandwidth_max_mhz']:.3f} MHz"
            f"  peaking {figures['peaking_db']:.3f} dB" + (f"  trim faults: {', '.join(faults)}" if faults else "")), figures


def main():
    seeds = bench_seeds(SEEDS)
    folder = spice.work_folder()
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    _, netlist_file = spice.environment_files()
    netlist = netlist_file.read_text()
    devices = cell_devices(netlist)
    count = sum(len(items) for items in devices.values())
    print(f"# seeds {' '.join(map(str, seeds))}")
    print(f"# threshold offsets of {SIGMA_ONE_FIN * 1e3:g} mV / sqrt(nfin) on the {count} transistors of {', '.join(CELLS)}")

    # Only the bands that a calibration visits or a lock point lies in are simulated.
    nominal = nominal_parameters(folder, corner)
    parameters, cases = blocks.on_demand(
        lambda base: (base, [model.drift_case(base, base, divide) for divide in model.RATIOS]), nominal)
    if any(case["v_lock"] is None for case in cases):
        raise MeasureError("the nominal set has no lock point at some N")
    line, nominal_figures = loop_line(parameters, cases)
    print(f"# nominal   {line}", flush=True)
    nominal_ratio = pump_to_step(parameters)[0]

    ratios, samples = [], {}
    for seed in seeds:
        parameters, cases = sample(seed, devices, netlist, nominal, folder)
        ratios.append(pump_to_step(parameters))
        line, samples[seed] = loop_line(parameters, cases)
        print(f"# seed {seed:3d}  {line}  ratio {ratios[-1][0] / nominal_ratio - 1:+.2%}", flush=True)

    nominal[0].report()
    for name, (value, seed) in worst_samples(samples).items():
        model.say(name, value)
        model.say(WORST[name][1], seed)
    ratios = np.array(ratios)
    model.say("ratio_sigma_pct", spread_pct(ratios[:, 0]))
    model.say("ratio_up_sigma_pct", spread_pct(ratios[:, 1]))
    model.say("ratio_dn_sigma_pct", spread_pct(ratios[:, 2]))
    model.say("samples", len(seeds))
    for name in ("bandwidth_min_mhz", "bandwidth_max_mhz", "peaking_db"):
        model.say(f"nominal_{name}", nominal_figures[name])
    spice.print_cpu_time()
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, MeasureError, MismatchError, WaveError, blocks.BlockError, ParameterError,
            TransferError) as error:
        sys.exit(f"mismatch: {error}")
