# ------------------------------------------------------------------------------
# model.py: loop model bench, from block runs to closed-loop figures
# ------------------------------------------------------------------------------

import argparse
import json
import math
import os
import re
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from pllmodel.parameters import BANDS, MissingBand, Parameters, ParameterError
from pllmodel.transfer import SampledLoop, TransferError

from . import blocks, spice
from .loop import M_BAND, M_TRIM, band_search, count, trim_code
from .measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent

RATIOS           = range(8, 17)
LOCK_BAND        = 10e-12      # phase error that counts as locked
SETTLED_CYCLES   = 50          # cycles inside the band that close a lock time
AFTER_RELEASE_US = 4.0
WINDOW_GAP       = 0.20        # control window from each rail
DRIFT_TEMPS      = (-40.0, 125.0)


class ModelBenchError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

def edge_errors(reference, feedback):
    """FB minus REF for each REF edge, to the nearest FB edge."""
    reference, feedback = np.asarray(reference, float), np.asarray(feedback, float)
    if reference.size == 0 or feedback.size == 0:
        raise MeasureError("no reference or no feedback edges")
    index = np.clip(np.searchsorted(feedback, reference), 1, max(feedback.size - 1, 1))
    before = feedback[np.maximum(index - 1, 0)] - reference
    after = feedback[np.minimum(index, feedback.size - 1)] - reference
    return np.where(np.abs(before) <= np.abs(after), before, after)


def lock_time(reference, feedback, release, band=LOCK_BAND, settled=SETTLED_CYCLES):
    """Time from release until the phase error stays within band, or None when it never does in the run.

    The error must then stay within band to the end of the run, for settled REF
    edges at least.
    """
    reference, feedback = np.asarray(reference, float), np.asarray(feedback, float)
    after = reference >= release

    # A reference edge after the run's last feedback edge has no partner of its own
    if reference.size > 1 and feedback.size:
        after &= reference <= feedback.max() + 0.5 * float(np.median(np.diff(reference)))
    if np.count_nonzero(after) < settled:
        raise MeasureError(f"{np.count_nonzero(after)} REF edges after release; {settled} are needed")
    errors = edge_errors(reference[after], feedback)
    outside = np.flatnonzero(np.abs(errors) > band)
    if outside.size == 0:
        return 0.0
    first_inside = outside[-1] + 1
    if errors.size - first_inside < settled:
        return None
    return float(reference[after][first_inside] - release)


def secant_over_slope(parameters, band, v_lock):
    """Gain between the trim's presets over the gain at the lock point."""
    low, high = parameters.preset_volts["lo"], parameters.preset_volts["hi"]
    secant = float(parameters.frequency(band, high) - parameters.frequency(band, low)) / (high - low)
    slope = parameters.gain(band, v_lock)
    if not slope > 0:
        raise MeasureError(f"the ring's gain at {v_lock:.3f} V in band {band} is {slope:.3g} Hz/V")
    return secant / slope


def sampled_loop(parameters, divide, band, code, v_lock):
    """The loop at its lock point, sampled at the reference edges."""
    up, down = parameters.pump_currents(code, v_lock)
    kvco = parameters.gain(band, v_lock)
    if not kvco > 0:
        raise MeasureError(f"band {band} has no gain at {v_lock:.3f} V")
    return SampledLoop(0.5 * (up + down), kvco, divide, parameters.r_ohm, parameters.c1_f, parameters.c2_f,
                       parameters.f_ref)


def loop_figures(parameters, result):
    """Bandwidth, peaking, lock time and trim figures of one calibrated ratio."""
    divide, band, code, v_lock = result["divide"], result["band"], result["trim"], result["v_lock"]
    bandwidth, peaking = sampled_loop(parameters, divide, band, code, v_lock).bandwidth_and_peaking()
    settle = lock_time(result["reference_edges"], result["feedback_edges"], result["release_s"])
    detect = result.get("lock_detect_s")
    return {"divide": divide, "band": band, "code": code, "delta": result["delta"], "v_lock": v_lock,
            "bandwidth_mhz": bandwidth / 1e6, "peaking_db": peaking,
            "lock_time_us": None if settle is None else settle * 1e6,
            "detect_us": None if detect is None else (detect - result["release_s"]) * 1e6,
            "secant_over_slope": secant_over_slope(parameters, band, v_lock)}


def release_figures(result):
    """DAC code of the release and VCTRL at the release edge less the lock point, in mV."""
    levels = [result.get("v_release"), result.get("v_lock")]
    if any(not isinstance(level, (int, float)) or not math.isfinite(level) for level in levels):
        raise MeasureError(f"N = {result.get('divide')}: the calibration gives no release level or lock point")
    return {"release_code": result.get("release_code"), "release_distance_mv": (levels[0] - levels[1]) * 1e3}


def worst_release_distance(rows):
    """Release level's largest distance from the lock point over the ratios, in mV."""
    if not rows:
        raise MeasureError("no ratio was calibrated")
    return max(abs(row["release_distance_mv"]) for row in rows)


def worst_figures(rows, vdd, run_us):
    """Worst over the ratios. A ratio that never settles counts as the whole run after release."""
    if not rows:
        raise MeasureError("no ratio was calibrated")
    lock_times = [run_us if row["lock_time_us"] is None else row["lock_time_us"] for row in rows]
    return {
        "bandwidth_min_mhz": min(row["bandwidth_mhz"] for row in rows),
        "bandwidth_max_mhz": max(row["bandwidth_mhz"] for row in rows),
        "peaking_db": max(row["peaking_db"] for row in rows),
        "lock_time_us": max(lock_times),
        "secant_error_max_pct": max(abs(row["secant_over_slope"] - 1) * 100 for row in rows),
        "lock_vctrl_min_v": min(row["v_lock"] for row in rows),
        "lock_vctrl_max_v": max(row["v_lock"] for row in rows),
        "window_margin_mv": min(min(row["v_lock"] - WINDOW_GAP, vdd - WINDOW_GAP - row["v_lock"]) for row in rows) * 1e3,
        "trim_code_min": min(row["code"] for row in rows),
        "trim_code_max": max(row["code"] for row in rows),
    }


# ------------------------------------------------------------------------------
# Calibration around the model
# ------------------------------------------------------------------------------

def missing_band(text):
    """The band that a failed calibration stopped on for want of its curve, or None."""
    found = {int(band) for band in re.findall(r"MissingBand: band (\d+) of the ring was not measured", text)}
    if len(found) > 1:
        raise ModelBenchError(f"the calibration log names bands {sorted(found)} as missing")
    return found.pop() if found else None


def calibrate_measuring(bands, build, divide, folder):
    """(parameters, result) of one calibration, after simulating each band that it stops on."""
    parameter_file = folder / "model_parameters.json"
    for _ in range(BANDS + 1):
        parameters = build(bands.ring_hz())
        parameters.to_json(parameter_file)
        try:
            return parameters, calibrate(parameter_file, divide, folder)
        except MissingBand as missing:
            print(f"# N = {divide}: the calibration reads band {missing.band}, simulated now", flush=True)
            bands.measure(missing.band)
    raise ModelBenchError(f"N = {divide}: the calibration asked for more bands than the ring has")


def visited_bands(parameters):
    """Band, code and lock point of the whole-window counts at every N, which read the bands that the
    controller's search will visit."""
    return [(band, code, lock_point(parameters, band, divide * parameters.f_ref))
            for divide in RATIOS for band, code, _ in [counted_calibration(parameters, divide)]]


def calibrate(parameter_file, divide, folder):
    """The controller in Icarus calibrates the model at one ratio; returns the run's result."""
    from logic.run import run_cocotb

    result_file = folder / f"calibration_n{divide}.json"
    result_file.unlink(missing_ok=True)
    environment = {"PLL_PARAMETERS": str(parameter_file), "PLL_DIVIDE": str(divide),
                   "PLL_RESULT": str(result_file), "PLL_AFTER_RELEASE_US": f"{AFTER_RELEASE_US}"}
    log = run_cocotb("calibration", folder / "cocotb", environment, testcase="calibrate").parent / "calibration.log"
    if not result_file.is_file():
        missing = missing_band(log.read_text(errors="replace") if log.is_file() else "")
        if missing is not None:
            raise MissingBand(missing)
        raise ModelBenchError(f"N = {divide}: the calibration run wrote no result")
    try:
        result = json.loads(result_file.read_text())
    except json.JSONDecodeError as error:
        raise ModelBenchError(f"N = {divide}: unreadable result ({error})")
    status = result.get("status", {})
    if not status.get("cal_done") or status.get("cal_fail"):
        raise ModelBenchError(f"N = {divide}: calibration did not complete (status {status})")
    return result


# ------------------------------------------------------------------------------
# Trimmed at one temperature end, run at the other
# ------------------------------------------------------------------------------

def counted_calibration(parameters, divide):
    """(band, code, fault) as the controller finds them, from whole-window counts of the model's curves."""
    presets = parameters.preset_volts

    def band_count(band):
        return count(float(parameters.frequency(band, presets["mid"])), divide, M_BAND)

    band, _ = band_search(band_count)
    low = count(float(parameters.frequency(band, presets["lo"])), divide, M_TRIM)
    high = count(float(parameters.frequency(band, presets["hi"])), divide, M_TRIM)
    code, fault = trim_code(high - low)
    return band, code, fault


def lock_point(parameters, band, target):
    """VCTRL at which the band reaches target, or None when no voltage between the rails does."""
    def miss(volts):
        return float(parameters.frequency(band, volts)) - target
    if miss(0.0) > 0 or miss(parameters.vdd) < 0:
        return None
    return brentq(miss, 0.0, parameters.vdd, xtol=1e-7)


def drift_case(calibrated, running, divide):
    """Calibrated with one set of blocks, locked with another: lock point, bandwidth and peaking."""
    band, code, fault = counted_calibration(calibrated, divide)
    target = divide * running.f_ref
    v_lock = lock_point(running, band, target)
    case = {"divide": divide, "band": band, "code": code, "fault": fault, "v_lock": v_lock}
    if v_lock is None:
        # the lock point lies at or past a rail, which is the gap outside the window
        case["window_margin_mv"] = -WINDOW_GAP * 1e3
        return case
    bandwidth, peaking = sampled_loop(running, divide, band, code, v_lock).bandwidth_and_peaking()
    case |= {"bandwidth_mhz": bandwidth / 1e6, "peaking_db": peaking,
             "window_margin_mv": min(v_lock - WINDOW_GAP, running.vdd - WINDOW_GAP - v_lock) * 1e3}
    return case


def drift_figures(cases):
    """Worst over every case; a case that cannot lock sets the window margin and has no bandwidth."""
    if not cases:
        raise MeasureError("no drift case was run")
    locked = [case for case in cases if case["v_lock"] is not None]
    figures = {"window_margin_mv": min(case["window_margin_mv"] for case in cases),
               "unlocked_cases": len(cases) - len(locked)}
    if locked:
        figures |= {"bandwidth_min_mhz": min(case["bandwidth_mhz"] for case in locked),
                    "bandwidth_max_mhz": max(case["bandwidth_mhz"] for case in locked),
                    "peaking_db": max(case["peaking_db"] for case in locked)}
    return figures


def block_parameters(folder, corner, tag, options=blocks.OPTIONS, **source):
    """Pump, presets and filter for the static analysis, with no PFD or counter timing, and the ring's bands
    as (Bands, build), where build(ring_hz) gives the set."""
    vdd = spice.corner_parameter("vdd")
    volts, up, down, leak_on, leak_off = blocks.pump_tables(vdd, folder, options=options, tag=tag)
    v_mid, v_lo, v_hi, preset_ohm = blocks.preset_levels(folder, options=options, tag=tag)
    r, c1, c2 = blocks.filter_parameters(folder, options=options, tag=tag)
    bands = blocks.Bands(vdd, folder, options=options, tag=tag)

    def build(ring_hz):
        return Parameters(corner=corner, vdd=vdd, f_ref=250e6, r_ohm=r, c1_f=c1, c2_f=c2,
                          pump_volts=volts.tolist(), up_amps=up.tolist(), down_amps=down.tolist(),
                          leak_on_amps=leak_on.tolist(), leak_off_amps=leak_off.tolist(),
                          pfd_reset_s=None, pfd_skew_s=None, fb_delay_s=None,
                          ring_volts=bands.levels, ring_hz=ring_hz,
                          preset_volts={"mid": v_mid, "lo": v_lo, "hi": v_hi}, preset_ohm=preset_ohm,
                          source={"corner": corner, "vdd": vdd, **source})
    return bands, build


def static_parameters(folder, temperature, corner):
    """Pump, presets and filter at one temperature, and the ring's bands there."""
    tag = f"drift_{'cold' if temperature < 0 else 'hot'}"
    return block_parameters(folder, corner, tag, options=f"{blocks.OPTIONS}\n.temp {temperature:g}",
                            temp=temperature)


def drift_cases(*sets):
    """(calibrated at, run at, case) for every N both ways, from one set at each of DRIFT_TEMPS."""
    sets = dict(zip(DRIFT_TEMPS, sets, strict=True))
    return [(calibrated, running, drift_case(sets[calibrated], sets[running], divide))
            for calibrated, running in (DRIFT_TEMPS, DRIFT_TEMPS[::-1]) for divide in RATIOS]


def drift_main(folder, corner):
    """Only the bands that a calibration visits or a lock point lies in are simulated."""
    sources = [static_parameters(folder, temperature, corner) for temperature in DRIFT_TEMPS]
    cases = blocks.on_demand(drift_cases, *sources)
    for bands, _ in sources:
        bands.report()
    for calibrated, running, case in cases:
        locked = "no lock point" if case["v_lock"] is None else \
            f"v_lock {case['v_lock']:.4f} V  bandwidth {case['bandwidth_mhz']:.3f} MHz  peaking {case['peaking_db']:.3f} dB"
        print(f"# trimmed at {calibrated:g} C, run at {running:g} C, N = {case['divide']:2d}: band {case['band']:2d}"
              f"  code {case['code']:2d} {case['fault'] or ''}  {locked}", flush=True)
    for name, value in drift_figures([case for _, _, case in cases]).items():
        say(name, value)
    spice.print_cpu_time()
    return 0


def microseconds(value):
    return "never" if value is None else f"{value:.3f} us"


def say(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Model bench: block runs, calibration around the model, loop figures")
    parser.add_argument("--drift", action="store_true", help="trim at one temperature end and run at the other")
    arguments = parser.parse_args(argv)
    folder = spice.work_folder()
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    if arguments.drift:
        return drift_main(folder, corner)
    bands, build, figures = blocks.measure(folder, corner, all_bands=os.environ.get("PLL_ALL_BANDS") == "1")

    # The ring is simulated in the bands that the calibrations read, first those of the counts
    # from the curves, then any other that a calibration stops on.
    blocks.on_demand(visited_bands, (bands, build))
    rows = []
    for divide in RATIOS:
        parameters, result = calibrate_measuring(bands, build, divide, folder)
        rows.append(loop_figures(parameters, result) | release_figures(result))
        row = rows[-1]
        print(f"# N = {divide:2d}  band {row['band']:2d}  code {row['code']:2d}  delta {row['delta']:4d}"
              f"  v_lock {row['v_lock']:.4f} V  bandwidth {row['bandwidth_mhz']:.3f} MHz"
              f"  peaking {row['peaking_db']:.3f} dB  lock {microseconds(row['lock_time_us'])}"
              f"  release DAC {row['release_code']:+3d} at {row['release_distance_mv']:+6.1f} mV from v_lock"
              f"  detect {microseconds(row['detect_us'])}"
              f"  secant/slope {row['secant_over_slope']:.4f}", flush=True)

    bands.report()
    print(f"# parameters written to {folder / 'model_parameters.json'}")
    for name, value in worst_figures(rows, parameters.vdd, AFTER_RELEASE_US).items():
        say(name, value)
    say("release_distance_mv", worst_release_distance(rows))
    detected = [row["detect_us"] for row in rows]
    if any(value is None for value in detected):
        print(f"# the lock detector did not assert at N = {[row['divide'] for row in rows if row['detect_us'] is None]}")
    else:
        say("lock_detect_max_us", max(detected))
    for name, value in figures.items():
        say(name, value)
    spice.print_cpu_time()
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, MeasureError, ModelBenchError, blocks.BlockError, ParameterError,
            TransferError) as error:
        sys.exit(f"model: {error}")
