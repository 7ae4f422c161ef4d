# ------------------------------------------------------------------------------
# test_pll_ctrl.py: self-checking cases of pll_ctrl around the model
# ------------------------------------------------------------------------------

import dataclasses
import logging
import random
import time
from collections import namedtuple
from pathlib import Path

import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer

from logic.harness import (BAND, BAND_OVR, BAND_RETRIM, BAND_SETTLE, CALIBRATION_CYCLES, CAUSE_ABOVE_RANGE,
                           CAUSE_BELOW_RANGE, CAUSE_NO_LOCK, CAUSE_NO_TUNING, CAUSE_NONE, CAUSE_TRIM_RANGE,
                           COUNT_LIMIT, CTRL, CTRL_AUTO_RECAL, CTRL_ENABLE, CTRL_OVERRIDE, CTRL_RESTART, DAC_LIMIT,
                           DELTA, DELTA_HI, HALF_PS, LEAD_CYCLES, LOCK_TIMEOUT, LOCK_WINDOWS, LOSS_WINDOWS, M_BAND,
                           M_TRIM, NDIV, PERIOD_PS, PERIOD_S, SEARCH_CYCLES, SETTLE_CYCLES, STATES, STATUS,
                           STATUS_BAD, STATUS_LOSS, TAIL_SETTLE, TRIM, TRIM_CYCLES, TRIM_OVR, WINDOW, Harness,
                           dac_code, decode_status, preset_of, release_code, rounded_code)
from pllbench.edges import phase_errors
from pllmodel.loop import FLAG_DELAY_S
from pllmodel.parameters import BANDS, Parameters, preset_level

ROOT = Path(__file__).resolve().parent.parent

# ------------------------------------------------------------------------------
# Parameter sets
# ------------------------------------------------------------------------------

# Loop model sets, one a corner
PARAMETER_SETS = "tests/cases/model_{corner}.json"

CONTROL_MARGIN    = 0.20    # control window, V inside each rail
COUNT_TOLERANCE   = 2       # band counts this close to the best are taken as equal
DELTA_TOLERANCE   = 3       # measured against expected delta count
SEARCH_LIMIT      = SEARCH_CYCLES
CALIBRATION_LIMIT = CALIBRATION_CYCLES
OVERRIDE_LIMIT    = 2 * SETTLE_CYCLES + 16
LOCK_LIMIT        = LOCK_TIMEOUT + WINDOW
PUMP_RAIL_SHARE   = 0.05    # pump current left at its rail, of its value at V_mid
V_MID             = 0       # DAC code of V_mid
DIVIDE_CYCLES     = 6       # release step cycles before the DAC code is set

log = logging.getLogger("cocotb.pll_ctrl")

Window = namedtuple("Window", "end count flagged unsure")


def load(corner):
    return Parameters.from_json(ROOT / PARAMETER_SETS.format(corner=corner))


class Ring:
    """A parameter set whose ring is tabulated every 0.5 mV and may be reshaped.

    The model calls the ring several times for every FB edge, and the table costs
    a tenth of the set's spline. It holds its end values outside its span, which
    stands for rails that the filter voltage cannot pass.
    """

    STEP = 0.5e-3

    def __init__(self, parameters, scale=1.0, gain=1.0, mirror=False, span=None, curve=None):
        self.parameters = parameters
        for field in dataclasses.fields(parameters):
            setattr(self, field.name, getattr(parameters, field.name))
        self.pump_currents = parameters.pump_currents
        self.pump_currents_at = parameters.pump_currents_at
        self.leakage = parameters.leakage
        self.leakage_at = parameters.leakage_at
        self.factor = 1.0
        low, high = span if span is not None else (0.0, parameters.vdd)
        self.span = (low, high)
        self.volts = np.linspace(low, high, int(round((high - low) / self.STEP)) + 1)
        middle = parameters.preset_volts["mid"]
        scales = np.broadcast_to(np.asarray(scale, float), (BANDS,))
        rows = []
        for band in range(BANDS):
            if curve is not None:
                row = curve(band, self.volts)
            else:
                row = parameters.frequency(band, 2 * middle - self.volts if mirror else self.volts)
                centre = float(parameters.frequency(band, middle))
                row = centre + gain * (row - centre)
            rows.append(np.maximum(scales[band] * row, 1e6))
        self.table = np.array(rows)

    def frequency(self, band, vctrl):
        return self.factor * np.interp(vctrl, self.volts, self.table[band])

    def frequency_at(self, band, vctrl):
        return float(self.frequency(band, vctrl))


class JitteredRing(Ring):
    """A Ring whose counter delay takes a fresh uniform draw of up to jitter_ps either way at every FB edge,
    so that the jitter reaches the PFD, the flag sampler and the controller's FB pin alike."""

    def __init__(self, parameters, seed=1, **shape):
        self.jitter_ps = 0
        self.random = random.Random(seed)
        super().__init__(parameters, **shape)

    @property
    def fb_delay_s(self):
        offset = self.random.randint(-self.jitter_ps, self.jitter_ps) if self.jitter_ps else 0
        return self.nominal_fb_delay_s + offset * 1e-12

    @fb_delay_s.setter
    def fb_delay_s(self, value):
        self.nominal_fb_delay_s = value


# ------------------------------------------------------------------------------
# Expected figures
# ------------------------------------------------------------------------------

def middle(ring):
    return ring.preset_volts["mid"]


def band_counts(ring, divide):
    """FB count of every band over M_BAND cycles at V_mid."""
    return np.array([M_BAND * float(ring.frequency(band, middle(ring))) / (divide * ring.f_ref)
                     for band in range(BANDS)])


def nearest_bands(ring, divide):
    errors = np.abs(band_counts(ring, divide) - M_BAND)
    return {band for band in range(BANDS) if errors[band] <= errors.min() + COUNT_TOLERANCE}


def expected_delta(ring, band, divide):
    volts = ring.preset_volts
    high, low = (float(ring.frequency(band, volts[name])) for name in ("hi", "lo"))
    return M_TRIM * (high - low) / (divide * ring.f_ref)


def lock_vctrl(ring, band, divide):
    """VCTRL at which the band meets N f_ref, the crossing nearest V_mid; None out of reach."""
    error = ring.factor * ring.table[band] - divide * ring.f_ref
    crossings = np.flatnonzero(np.sign(error[:-1]) != np.sign(error[1:]))
    if crossings.size == 0:
        return None
    volts = ring.volts
    index = crossings[np.argmin(np.abs(volts[crossings] - middle(ring)))]
    share = error[index] / (error[index] - error[index + 1])
    return float(volts[index] + share * (volts[index + 1] - volts[index]))


def pump_rails(parameters, code):
    """Lowest and highest VCTRL the pump drives at a code: where DN or UP falls under a small share of
    its value at V_mid, or else the supply rails."""
    volts = np.asarray(parameters.pump_volts, float)
    centre = middle(parameters)
    weights = np.array([(code >> bit) & 1 for bit in range(5)], float)
    down = weights @ np.asarray(parameters.down_amps, float)
    up = weights @ np.asarray(parameters.up_amps, float)
    weak_low = volts[(volts <= centre) & (down < PUMP_RAIL_SHARE * np.interp(centre, volts, down))]
    weak_high = volts[(volts >= centre) & (up < PUMP_RAIL_SHARE * np.interp(centre, volts, up))]
    low = max(float(weak_low.max()), 0.0) if weak_low.size else 0.0
    high = min(float(weak_high.min()), parameters.vdd) if weak_high.size else parameters.vdd
    return low, high


def control_window(ring):
    return CONTROL_MARGIN, ring.vdd - CONTROL_MARGIN


# ------------------------------------------------------------------------------
# Lock detection as the controller must see it
# ------------------------------------------------------------------------------

def windows(harness, release, last):
    """Verdict of every window after release, from the pins the testbench drove.

    Window j is judged at edge release + 3 + 64 j. Its count holds the FB edges between
    the falling edges three cycles before the previous judging edge and before its
    own (two sampling stages and the count register), and its flag the falling-edge
    samples of PHASE_FLAG two cycles before them. An FB edge on a sampling edge
    makes it unsure.
    """
    first = harness.first_edge_ps
    edges = np.array(harness.driven_edges, np.int64)

    def fall(cycle):
        return first + cycle * PERIOD_PS + PERIOD_PS // 2

    span = range(release + LEAD_CYCLES - 2, last)
    flagged = {cycle for cycle, level in zip(span, harness.flag_levels([fall(cycle) for cycle in span])) if level}

    result = []
    end = release + LEAD_CYCLES + WINDOW
    while end <= last:
        start = end - WINDOW
        low, high = fall(start - 3), fall(end - 3)
        count = int(np.count_nonzero((edges >= low) & (edges < high)))
        unsure = bool(np.any(edges == low) or np.any(edges == high))
        flag = any(cycle in flagged for cycle in range(start - 2, end - 2))
        result.append(Window(end, count, flag, unsure))
        end += WINDOW
    return result


def good(window, flip=False):
    """Verdict of a window, turned over for an unsure count when flip is set."""
    verdict = window.count == WINDOW and not window.flagged
    return not verdict if flip and window.unsure and not window.flagged else verdict


def lock_edges(verdicts):
    """Judging edges at which lock may first assert, as counted and with unsure counts turned over."""
    edges = set()
    for flip in (False, True):
        run = 0
        for window in verdicts:
            run = run + 1 if good(window, flip) else 0
            if run == LOCK_WINDOWS:
                edges.add(window.end)
                break
    return edges


def loss_edges(verdicts, after):
    """Judging edges after a lock at which it may first be lost."""
    edges = set()
    for flip in (False, True):
        run = 0
        for window in (window for window in verdicts if window.end > after):
            run = 0 if good(window, flip) else run + 1
            if run == LOSS_WINDOWS:
                edges.add(window.end)
                break
    return edges


# ------------------------------------------------------------------------------
# Steps
# ------------------------------------------------------------------------------

async def started(dut, ring):
    harness = Harness(dut, ring)
    await harness.start()
    return harness


async def set_override(harness, band, code, extra=0):
    await harness.write(BAND_OVR, band)
    await harness.write(TRIM_OVR, code)
    await harness.write(CTRL, CTRL_ENABLE | CTRL_OVERRIDE | extra)


def check_schedule(trace, begin, release):
    """Step lengths of one calibration, from its start at begin to its release; returns (counts, release code)."""
    low = next(index for index in range(begin, release) if preset_of(trace[index]) == "lo")
    high = next(index for index in range(low, release) if preset_of(trace[index]) == "hi")
    step = high + 2 * SETTLE_CYCLES
    search = low - begin - SETTLE_CYCLES
    counts, rest = divmod(search, BAND_SETTLE + M_BAND)
    assert 4 <= counts <= 6 and rest <= 4, \
        f"band search took {search} cycles, not 4 to 6 counts of {BAND_SETTLE + M_BAND}"
    assert all(preset_of(trace[index]) == V_MID and not trace[index].en_pump
               for index in range(begin + 4, begin + SETTLE_CYCLES)), "start step is not at V_mid with the pump off"
    assert high - low == 2 * SETTLE_CYCLES, f"V_lo held {high - low} cycles, not {2 * SETTLE_CYCLES}"
    assert all(preset_of(trace[index]) == "hi" for index in range(high, step)), \
        f"V_hi not held for {2 * SETTLE_CYCLES} cycles"
    assert release - step == SETTLE_CYCLES, f"release came {release - step} cycles after V_hi, not {SETTLE_CYCLES}"
    assert not any(cycle.hold for cycle in trace[begin:step]), "HOLD high before the release step"
    assert all(cycle.en_preset and not (cycle.sel_lo or cycle.sel_hi) and cycle.hold and not cycle.en_pump
               and not cycle.cal_done for cycle in trace[step:release]), \
        "the release step does not hold the DAC preset and the counter with the pump off"
    code = dac_code(trace[step + DIVIDE_CYCLES])
    assert all(dac_code(cycle) == V_MID for cycle in trace[step:step + DIVIDE_CYCLES]) \
        and all(dac_code(cycle) == code for cycle in trace[step + DIVIDE_CYCLES:release]), \
        f"the DAC code is not V_mid for the first {DIVIDE_CYCLES} cycles and then one code until the release"
    check_release(trace, release)
    return counts, code


def check_release(trace, release):
    """Preset off, HOLD low and cal_done on the release edge, with the pump still off."""
    before, after = trace[release - 1], trace[release]
    assert before.hold and before.en_preset and not before.en_pump and not before.cal_done, \
        f"the cycle before the release is not held at the preset ({before})"
    assert after.cal_done and not after.hold and not after.en_preset and not after.en_pump \
        and after.dac_mag == 0 and not after.dac_neg, \
        f"preset off, HOLD low and cal_done do not come on one rising edge with the pump off ({after})"


def check_bypass(harness, begin, end, name):
    """The tail bypass high from begin, inside the start step or ahead of it, until TAIL_SETTLE cycles before
    the start step ends, and low from there to end; returns the index of the start step's end."""
    trace, states = harness.trace, harness.states
    assert states[begin] in ("IDLE", "START"), f"{name}: cycle {begin} is in {states[begin]}, not before the start"
    finish = next((index for index in range(begin, end) if states[index] not in ("IDLE", "START")), None)
    assert finish is not None, f"{name}: the start step did not end within {end - begin} cycles"
    bypassed = [index - begin for index in range(begin, end) if trace[index].tail_bypass]
    expected = list(range(finish - TAIL_SETTLE - begin))
    assert bypassed == expected, \
        f"{name}: tail bypass high on {len(bypassed)} cycles from {bypassed[:1]} to {bypassed[-1:]}, not on the " \
        f"{len(expected)} before the last {TAIL_SETTLE} of the start step, which ends at {finish - begin}"
    return finish


async def following(harness, index):
    """Trace entry after index, which shows en_pump as the falling edge after index left it."""
    while len(harness.trace) <= index + 1:
        await harness.run(1)
    return harness.trace[index + 1]


async def check_pump_enable(harness, release, name):
    """The pump comes on at the falling edge after the release edge, not before."""
    after = await following(harness, release)
    edge = round(harness.trace[release].time * 1e12)
    changes = [(moment, on) for moment, on in harness.pump_changes if moment >= edge - PERIOD_PS]
    assert after.en_pump and changes[:1] == [(edge + HALF_PS, True)], \
        f"{name}: en_pump changes {changes[:2]}, the release edge is at {edge} ps"


def ideal_code(ring, band, divide):
    """DAC code from the fractional trim counts of the model's curves, clamped."""
    volts = ring.preset_volts
    low, high = (M_TRIM * float(ring.frequency(band, volts[name])) / (divide * ring.f_ref) for name in ("lo", "hi"))
    code = 16 * (2 * (M_TRIM - low) / (high - low) - 1)
    return max(min(code, DAC_LIMIT), -DAC_LIMIT), low


async def calibrate(harness, ring, divide, begin, name):
    """Wait for release and check band, code, delta, the tail bypass and the release; return (release index, band,
    code, delta)."""
    cycles = await harness.until(lambda cycle: cycle.cal_done or cycle.cal_fail, CALIBRATION_LIMIT)
    assert cycles is not None, f"{name}: no release within {CALIBRATION_LIMIT} cycles"
    release = len(harness.trace) - 1
    status = await harness.status()
    band, trim, delta = await harness.results()
    assert status.cal_done and not status.cal_fail and status.cause == CAUSE_NONE, f"{name}: status {status}"
    counts, level = check_schedule(harness.trace, begin, release)
    check_bypass(harness, begin, release + 1, name)
    low = int(harness.dut.low_count.value)

    nearest = nearest_bands(ring, divide)
    expected = expected_delta(ring, band, divide)
    code, clamped = rounded_code(delta)
    assert band in nearest and harness.trace[release].band == band, \
        f"{name}: band {band}, nearest to {M_BAND} is {sorted(nearest)}"
    assert trim == clamped and harness.trace[release].trim == trim, \
        f"{name}: code {trim} for delta {delta}, rounded quotient {clamped}"
    assert abs(delta - expected) <= DELTA_TOLERANCE, f"{name}: delta {delta}, model gives {expected:.1f}"
    assert harness.trace[release].ndiv == divide, f"{name}: ndiv {harness.trace[release].ndiv}"
    ideal, model_low = ideal_code(ring, band, divide)
    assert level == release_code(low, delta), \
        f"{name}: DAC code {level}, the counts c_lo = {low} and delta = {delta} give {release_code(low, delta)}"
    assert abs(low - model_low) <= DELTA_TOLERANCE and abs(level - ideal) <= 1, \
        f"{name}: c_lo {low} and DAC code {level}, the model gives {model_low:.1f} and {ideal:.2f}"
    await check_pump_enable(harness, release, name)
    log.info("%s: band %d (counts %s), delta %d (model %.1f), code %d, %d band counts, released from DAC code %d "
             "(model %.2f) at %.4f V", name, band,
             " ".join(f"{value:.0f}" for value in band_counts(ring, divide)[max(band - 1, 0):band + 2]),
             delta, expected, trim, counts, level, ideal, harness.trace[release].vctrl)
    return release, band, trim, delta


async def locked(harness, ring, divide, release, name):
    """Wait for lock after release and check its edge against the driven pins; return the lock index."""
    cycles = await harness.until(lambda cycle: cycle.lock or cycle.cal_fail, LOCK_LIMIT)
    assert cycles is not None and harness.last.lock, f"{name}: no lock within {LOCK_LIMIT} cycles of release"
    lock = len(harness.trace) - 1
    verdicts = windows(harness, release, lock)
    expected = lock_edges(verdicts)
    assert lock in expected, f"{name}: lock at {lock - release} cycles, the windows give {sorted(expected)}"
    band = harness.last.band
    estimate = lock_vctrl(ring, band, divide)
    frequency = float(ring.frequency(band, harness.loop.v2))
    log.info("%s: lock %.2f us after release, VCTRL %.4f V (curves give %.4f V), ring %.4f GHz", name,
             (lock - release) * PERIOD_PS * 1e-6, harness.loop.v2, estimate, frequency / 1e9)
    return lock


def report_time(harness, name):
    log.info("%s: %d REF cycles, %.1f s CPU", name, harness.cycle, time.process_time() - harness.cpu_started)


# ------------------------------------------------------------------------------
# Calibration and lock
# ------------------------------------------------------------------------------

@cocotb.test()
async def lock_n16_then_n12_written_in_lock(dut):
    ring = Ring(load("tt"))
    harness = await started(dut, ring)
    release, *_ = await calibrate(harness, ring, 16, harness.reset_index, "N = 16")
    await locked(harness, ring, 16, release, "N = 16")

    # New N in lock
    await harness.write(NDIV, 12)
    written = len(harness.trace) - 1
    after = harness.trace[written]
    pump = (await following(harness, written)).en_pump
    assert after.ndiv == 12 and not after.lock and not after.cal_done and not after.hold and not pump \
        and preset_of(after) == V_MID and after.tail_bypass, \
        f"N written in lock: the sequence did not restart ({after})"
    assert await harness.read(NDIV) == 12, "NDIV does not read 12"
    release, *_ = await calibrate(harness, ring, 12, written, "N = 12")
    await locked(harness, ring, 12, release, "N = 12")
    assert harness.loop.divide == 12, f"the counter divides by {harness.loop.divide}"
    report_time(harness, "lock_n16_then_n12_written_in_lock")


@cocotb.test()
async def lock_n8_written_during_search(dut):
    ring = Ring(load("tt"))
    harness = await started(dut, ring)
    await harness.run(SETTLE_CYCLES + 2 * (BAND_SETTLE + M_BAND))
    searched = sorted({cycle.band for cycle in harness.trace[-2 * (BAND_SETTLE + M_BAND):]})

    # New N during the band search
    await harness.write(NDIV, 8)
    written = len(harness.trace) - 1
    assert harness.trace[written].ndiv == 8 and preset_of(harness.trace[written]) == V_MID, \
        "N written during the search did not restart the sequence"
    log.info("N = 8 written in the band search, after bands %s", searched)

    # Rejected writes during the gain trim
    await harness.until(lambda cycle: preset_of(cycle) == "lo", SEARCH_LIMIT)
    await harness.run(SETTLE_CYCLES + 100)
    for address, value in ((NDIV, 7), (NDIV, 17), (BAND, 3), (0xC, 1)):
        await harness.write(address, value)
        status = await harness.status()
        assert status.bad_write, f"write of {value} to {address:#x} did not set bad_write"
        assert await harness.read(NDIV) == 8 and harness.last.ndiv == 8, f"write of {value} changed N"
        await harness.write(STATUS, STATUS_BAD)
        assert not (await harness.status()).bad_write, "bad_write did not clear"
    await harness.write(NDIV, 7)
    await harness.run(8)
    assert (await harness.status()).bad_write, "bad_write is not sticky"
    log.info("writes of 7 and 17 to NDIV, to BAND and to 0xC rejected, N stays 8")

    release, *_ = await calibrate(harness, ring, 8, written, "N = 8")
    await locked(harness, ring, 8, release, "N = 8")
    report_time(harness, "lock_n8_written_during_search")


@cocotb.test()
async def reset_during_gain_trim(dut):
    ring = Ring(load("tt"))
    harness = await started(dut, ring)
    await harness.write(NDIV, 12)
    await harness.until(lambda cycle: preset_of(cycle) == "lo", SEARCH_LIMIT)
    await harness.run(SETTLE_CYCLES + 300)
    before = len(harness.trace)

    await harness.reset(8)
    begin = harness.reset_index
    during = harness.trace[before + 2:begin]
    assert during, "no cycle seen in reset"
    for cycle in during:
        values = (cycle.en_bias, cycle.en_vco, cycle.en_pump, cycle.en_preset, cycle.sel_lo, cycle.sel_hi,
                  cycle.dac_mag, cycle.dac_neg, cycle.hold, cycle.lock, cycle.cal_done, cycle.cal_fail)
        assert not any(values) and cycle.ndiv == 16 and cycle.tail_bypass, f"outputs in reset: {cycle}"
    registers = {name: await harness.read(address) for name, address in
                 (("CTRL", CTRL), ("NDIV", NDIV), ("BAND_OVR", BAND_OVR), ("TRIM_OVR", TRIM_OVR),
                  ("STATUS", STATUS))}
    assert registers == {"CTRL": CTRL_ENABLE, "NDIV": 16, "BAND_OVR": 8, "TRIM_OVR": 9, "STATUS": 0}, \
        f"registers after reset: {registers}"
    log.info("outputs in reset: band %d, trim %d, ndiv 16, tail bypass high, enables and flags low", during[-1].band,
             during[-1].trim)

    await harness.until(lambda cycle: preset_of(cycle) == "lo", SEARCH_LIMIT)
    low = len(harness.trace) - 1
    trace = harness.trace
    assert all(preset_of(trace[index]) == V_MID and not trace[index].en_pump
               for index in range(begin + 4, begin + SETTLE_CYCLES)), "start step is not at V_mid with the pump off"
    counts, rest = divmod(low - begin - SETTLE_CYCLES, BAND_SETTLE + M_BAND)
    first = trace[begin + SETTLE_CYCLES + rest + 1].band
    band = trace[low].band
    assert 4 <= counts <= 6 and rest <= 4 and first == 8, \
        f"search after reset: {low - begin - SETTLE_CYCLES} cycles from band {first}"
    assert band in nearest_bands(ring, 16), f"band {band} after reset, nearest is {sorted(nearest_bands(ring, 16))}"
    log.info("after reset: search of %d counts from band 8, band %d kept at N = 16", counts, band)
    report_time(harness, "reset_during_gain_trim")


def straight_ring(base, offset, divide=16):
    """A ring straight in VCTRL whose lock point in band 8 lies offset from V_mid: bands 30% apart, 100%/V."""
    target, step, gain = divide * base.f_ref, 0.30, 1.0

    def curve(band, volts):
        return target * (1 + step * (band - 8) + gain * (volts - (middle(base) + offset)))

    return Ring(base, curve=curve)


async def release_near(dut, offset, name):
    """The release DAC code for a lock point offset from V_mid: the line through the presets, rounded and clamped."""
    base = load("tt")
    ring = straight_ring(base, offset)
    volts = ring.preset_volts
    harness = await started(dut, ring)
    release, band, trim, delta = await calibrate(harness, ring, 16, harness.reset_index, name)
    code = dac_code(harness.trace[release - 1])
    exact = 32 * (offset + volts["mid"] - volts["lo"]) / (volts["hi"] - volts["lo"]) - 16
    expected = max(min(round(exact), DAC_LIMIT), -DAC_LIMIT)
    assert band == 8 and code == expected, f"{name}: band {band}, DAC code {code}, the line gives {exact:.2f}"
    at_release = harness.trace[release].vctrl
    level = preset_level(ring, code)
    assert abs(at_release - level) < 2e-3, f"{name}: VCTRL {at_release:.4f} V at release, code {code} is {level:.4f} V"
    lock_point = middle(ring) + offset
    step = (volts["hi"] - volts["lo"]) / 32
    if abs(exact) < DAC_LIMIT:
        assert abs(at_release - lock_point) < step / 2 + 2e-3, \
            f"{name}: released {1e3 * (at_release - lock_point):+.1f} mV from the lock point"
    await locked(harness, ring, 16, release, name)
    log.info("%s: lock point %+.0f mV from V_mid, DAC code %d (line %.2f), released at %.4f V, %+.1f mV from the "
             "lock point", name, offset * 1e3, code, exact, at_release, 1e3 * (at_release - lock_point))
    report_time(harness, name)


@cocotb.test()
async def release_dac_inside_span(dut):
    await release_near(dut, 0.040, "release_dac_inside_span")


@cocotb.test()
async def release_dac_above_span(dut):
    await release_near(dut, 0.085, "release_dac_above_span")


@cocotb.test()
async def release_dac_below_span(dut):
    await release_near(dut, -0.085, "release_dac_below_span")


@cocotb.test()
async def release_dac_clamp(dut):
    # The line gives about 22, past the clamp at 19 and short of the span guard's 24
    await release_near(dut, 0.105, "release_dac_clamp")


@cocotb.test()
async def release_order(dut):
    """HOLD through the release step, preset and HOLD released on one rising edge, the pump on the next falling edge."""
    name = "release_order"
    ring = Ring(load("tt"))
    harness = await started(dut, ring)
    begin = harness.reset_index
    await set_override(harness, OVERRIDE_BAND, OVERRIDE_CODE)
    assert await harness.until(lambda cycle: cycle.cal_done, OVERRIDE_LIMIT) is not None, f"{name}: no release"
    release = len(harness.trace) - 1
    trace = harness.trace
    held = [index for index in range(begin, release) if trace[index].hold]
    assert held == list(range(release - SETTLE_CYCLES, release)), \
        f"{name}: HOLD high over {len(held)} cycles, not the {SETTLE_CYCLES} before the release"
    assert all(preset_of(cycle) == V_MID for cycle in trace[release - SETTLE_CYCLES:release]), \
        f"{name}: the release with override is not from V_mid"
    check_release(trace, release)
    await check_pump_enable(harness, release, name)

    # FB stays low while held and starts within a period and a CLK0 cycle of the release
    edge = round(trace[release].time * 1e12)
    held_start = round(trace[release - SETTLE_CYCLES].time * 1e12)
    edges = np.array(harness.driven_edges)
    late = edges[(edges > held_start + PERIOD_PS) & (edges <= edge)]
    first = edges[edges > edge][0] - edge
    assert late.size == 0, f"{name}: {late.size} FB edges while held"
    assert PERIOD_PS * 0.9 < first < PERIOD_PS * 1.2, f"{name}: first FB edge {first} ps after the release"
    await locked(harness, ring, 16, release, name)
    log.info("%s: HOLD over the %d cycles before the release, pump on %d ps after it, first FB edge %d ps after it",
             name, SETTLE_CYCLES, HALF_PS, first)
    report_time(harness, name)


@cocotb.test()
async def lock_after_four_windows(dut):
    """Released at its lock point, the loop locks after exactly four windows, the first of them counting 64."""
    name = "lock_after_four_windows"
    ring = straight_ring(load("tt"), 0.0)
    harness = await started(dut, ring)
    release, band, *_ = await calibrate(harness, ring, 16, harness.reset_index, name)
    code = dac_code(harness.trace[release - 1])
    assert band == 8 and code == V_MID, f"{name}: band {band}, DAC code {code}; the lock point is V_mid in band 8"
    lock = await locked(harness, ring, 16, release, name)
    verdicts = windows(harness, release, lock)
    assert lock - release == LEAD_CYCLES + LOCK_WINDOWS * WINDOW, \
        f"{name}: LOCK {lock - release} cycles after the release, windows {[window.count for window in verdicts]}"
    assert all(window.count == WINDOW and not window.flagged for window in verdicts), f"{name}: windows {verdicts}"
    log.info("%s: VCTRL %.4f V at release, LOCK %d cycles after it, windows %s", name, harness.trace[release].vctrl,
             lock - release, [window.count for window in verdicts])
    report_time(harness, name)


# ------------------------------------------------------------------------------
# Tail filter bypass
# ------------------------------------------------------------------------------

CALIBRATION_STATES = {"BAND_SETTLE_WAIT", "BAND_COUNT", "LOW_SETTLE", "LOW_COUNT", "HIGH_SETTLE", "HIGH_COUNT",
                      "RELEASE", "TRACK"}


async def search_started(harness, begin, name):
    """Wait for the first band count after begin and check the bypass up to it; return the search's start."""
    limit = SETTLE_CYCLES + BAND_SETTLE + 4
    cycles = await harness.until(lambda cycle: harness.states[-1] == "BAND_COUNT", limit)
    assert cycles is not None, f"{name}: no band count within {limit} cycles"
    search = check_bypass(harness, begin, len(harness.trace), name)
    count = harness.states.index("BAND_COUNT", search)
    assert harness.states[search] == "BAND_SETTLE_WAIT" and count - search == BAND_SETTLE, \
        f"{name}: the band search starts in {harness.states[search]} and counts {count - search} cycles later"
    return search


@cocotb.test()
async def tail_bypass(dut):
    """Bypass high in reset, with the ring disabled and through the start step up to its last 64 cycles,
    after reset, after the restart bit and after the enable set again; low through calibration and lock."""
    name = "tail_bypass"
    ring = Ring(load("tt"))
    harness = await started(dut, ring)
    trace, states = harness.trace, harness.states
    begin = harness.reset_index
    assert begin and all(cycle.tail_bypass and not cycle.en_vco for cycle in trace[:begin]), \
        f"{name}: tail bypass low or the ring enabled in reset"

    # Reset to lock
    release, *_ = await calibrate(harness, ring, 16, begin, name)
    await locked(harness, ring, 16, release, name)
    await harness.run(2 * WINDOW)
    search = check_bypass(harness, begin, len(trace), f"{name}, reset")
    fall = search - TAIL_SETTLE
    count = states.index("BAND_COUNT", search)
    passed = set(states[fall:])
    assert states[search] == "BAND_SETTLE_WAIT" and count - fall == TAIL_SETTLE + BAND_SETTLE, \
        f"{name}: bypass fell {search - fall} cycles before {states[search]} and {count - fall} before the first count"
    assert CALIBRATION_STATES <= passed and trace[-1].lock, \
        f"{name}: the run from the fall passed {sorted(passed)}, LOCK {trace[-1].lock} at its end"

    # Restart bit in lock
    await harness.write(CTRL, CTRL_ENABLE | CTRL_RESTART)
    written = len(trace) - 1
    assert not trace[written - 1].tail_bypass and trace[written].tail_bypass, \
        f"{name}: the restart bit did not raise the bypass on its own edge"
    restarted = await search_started(harness, written, f"{name}, restart")
    assert restarted - written == SETTLE_CYCLES, \
        f"{name}: the band search starts {restarted - written} cycles after the restart"

    # Enable cleared during the band search and set again
    await harness.write(CTRL, 0)
    cleared = len(trace) - 1
    await harness.run(WINDOW)
    disabled = trace[cleared:]
    assert not trace[cleared - 1].tail_bypass and all(cycle.tail_bypass and not cycle.en_vco for cycle in disabled), \
        f"{name}: the bypass does not rise with the ring's enable cleared"
    await harness.write(CTRL, CTRL_ENABLE)
    enabled = len(trace) - 1
    again = await search_started(harness, cleared, f"{name}, enable")
    assert again - enabled == SETTLE_CYCLES, \
        f"{name}: the band search starts {again - enabled} cycles after the enable"
    log.info("%s: bypass high in reset and over the %d ring-disabled cycles, falls %d cycles before the band search "
             "(%d before its first count) after reset, the restart bit and the enable, low for the %d cycles from "
             "the fall through lock", name, len(disabled), TAIL_SETTLE, TAIL_SETTLE + BAND_SETTLE, written - fall)
    report_time(harness, name)


# ------------------------------------------------------------------------------
# Calibrations that cannot succeed
# ------------------------------------------------------------------------------

async def out_of_range(dut, divide, end_band, shortfall, cause, name):
    base = load("tt")
    window = control_window(base)
    edge = window[1] if end_band == 15 else window[0]
    scale = (1 - shortfall) * divide * base.f_ref / float(Ring(base, span=window).frequency(end_band, edge))
    ring = Ring(base, scale=scale, span=window)
    harness = await started(dut, ring)
    if divide != 16:
        await harness.write(NDIV, divide)
    cycles = await harness.until(lambda cycle: cycle.cal_done or cycle.cal_fail, CALIBRATION_LIMIT)
    assert cycles is not None and harness.last.cal_done, f"{name}: no release"
    release = len(harness.trace) - 1
    band, trim, delta = await harness.results()
    assert band == end_band, f"{name}: band {band} kept, not {end_band}"

    cycles = await harness.until(lambda cycle: cycle.lock or cycle.cal_fail, LOCK_LIMIT)
    fail = len(harness.trace) - 1
    status = await harness.status()
    assert cycles is not None and status.cal_fail and not status.lock, f"{name}: status {status}"
    assert not any(cycle.lock for cycle in harness.trace[release:]), f"{name}: lock asserted"
    assert LOCK_TIMEOUT <= fail - release <= LOCK_TIMEOUT + 2, f"{name}: cal_fail {fail - release} cycles after release"
    assert status.cause == cause, f"{name}: cause {status.cause}, not {cause}"
    vctrl_at_fail = harness.loop.v2

    await harness.run(SETTLE_CYCLES)
    tail = harness.trace[fail + 1:]
    assert all(not cycle.en_pump and preset_of(cycle) == V_MID for cycle in tail), \
        f"{name}: pump not off or preset not at V_mid after cal_fail"
    assert abs(harness.loop.v2 - middle(ring)) < 5e-3, f"{name}: VCTRL {harness.loop.v2:.4f} V, not near V_mid"
    log.info("%s: band %d, delta %d, code %d, cause %d at %d cycles after release, VCTRL %.3f V then %.4f V",
             name, band, delta, trim, status.cause, fail - release, vctrl_at_fail, harness.loop.v2)
    report_time(harness, name)


@cocotb.test()
async def above_range(dut):
    await out_of_range(dut, 16, 15, 0.03, CAUSE_ABOVE_RANGE, "above_range")


@cocotb.test()
async def below_range(dut):
    await out_of_range(dut, 8, 0, -0.03, CAUSE_BELOW_RANGE, "below_range")


@cocotb.test()
async def no_tuning(dut):
    ring = Ring(load("tt"), mirror=True)
    harness = await started(dut, ring)
    begin = harness.reset_index
    cycles = await harness.until(lambda cycle: cycle.cal_done or cycle.cal_fail, CALIBRATION_LIMIT)
    assert cycles is not None, "no_tuning: the calibration did not end"
    fail = len(harness.trace) - 1
    status = await harness.status()
    band, trim, delta = await harness.results()
    assert status.cal_fail and not status.cal_done and status.cause == CAUSE_NO_TUNING, f"no_tuning: status {status}"
    await harness.run(2 * WINDOW)
    assert not any(cycle.en_pump or cycle.cal_done for cycle in harness.trace[begin:]), "no_tuning: loop released"
    assert all(preset_of(cycle) == V_MID and not cycle.hold for cycle in harness.trace[fail + 1:]), \
        "no_tuning: preset not at V_mid or the counter held"
    log.info("no_tuning: band %d, model delta %.1f, DELTA reads %d, cause %d, pump off", band,
             expected_delta(ring, band, 16), delta, status.cause)
    report_time(harness, "no_tuning")


# ------------------------------------------------------------------------------
# Trim range
# ------------------------------------------------------------------------------

SHALLOW_DELTA = 40          # delta count of the shallow ring, code 51 before the clamp


async def trim_end(dut, ring, divide, end_code, name):
    harness = await started(dut, ring)
    if divide != 16:
        await harness.write(NDIV, divide)
    cycles = await harness.until(lambda cycle: cycle.cal_done, CALIBRATION_LIMIT)
    assert cycles is not None, f"{name}: no release"
    release = len(harness.trace) - 1
    status = await harness.status()
    band, trim, delta = await harness.results()
    code, clamped = rounded_code(delta)
    after = harness.trace[release]
    assert code is not None and clamped == end_code and code != end_code, \
        f"{name}: delta {delta} gives quotient {code}, the case needs a clamp to {end_code}"
    assert trim == end_code and after.trim == end_code, f"{name}: code {trim}, not {end_code}"
    assert status.cal_fail and status.cause == CAUSE_TRIM_RANGE, f"{name}: status {status}"
    assert (await following(harness, release)).en_pump and not after.en_preset, f"{name}: loop not released"

    cycles = await harness.until(lambda cycle: cycle.lock or (cycle.cal_fail and not cycle.en_pump), LOCK_LIMIT)
    status = await harness.status()
    log.info("%s: band %d, delta %d (model %.1f), quotient %d, code %d, cause %d, released, lock %d", name, band,
             delta, expected_delta(ring, band, divide), code, trim, status.cause, status.lock)
    report_time(harness, name)


@cocotb.test()
async def trim_range_high(dut):
    base = load("tt")
    nominal = Ring(base)
    band = min(nearest_bands(nominal, 16))
    gain = SHALLOW_DELTA / expected_delta(nominal, band, 16)
    await trim_end(dut, Ring(base, gain=gain), 16, 31, "trim_range_high")


@cocotb.test()
async def trim_range_low(dut):
    base = load("tt")
    divide = 8
    volts = base.preset_volts
    target = divide * base.f_ref

    # Delta above 2 K needs the V_hi count within two of the 12-bit limit, so the
    # ring is held flat around both presets and keeps a plain slope at V_mid.
    top = (COUNT_LIMIT - 0.5) * divide * base.f_ref / M_TRIM
    points = ([0.0, volts["lo"] + 0.015, volts["mid"] - 0.02, volts["mid"] + 0.02, volts["hi"] - 0.015, base.vdd],
              [1e6, 1e6, target * (1 - 0.034), target * (1 + 0.034), top, top])
    ratios = band_counts(Ring(base), divide) / band_counts(Ring(base), divide)[8]

    def curve(band, grid):
        return ratios[band] * np.interp(grid, *points)

    await trim_end(dut, Ring(base, curve=curve), divide, 1, "trim_range_low")


@cocotb.test()
async def trim_code_every_delta(dut):
    """Every delta count from 1 to 4095 through the controller's divider.

    The counts are set in the count registers at the end of the V_hi count, since
    a calibration for each of 4095 deltas would take hours. The span guard is
    marked as spent, so that every pair goes to the divider.
    """
    names = ("state", "timer", "count_start", "low_count", "fb_count", "cal_fail", "fail_cause", "retrimmed")
    missing = [name for name in names if not hasattr(dut, name)]
    assert not missing, f"pll_ctrl has no {', '.join(missing)}, which this case sets"
    high_count = 7      # state_t encoding of HIGH_COUNT

    dut.rst_n.value = 0
    dut.fb.value = 0
    dut.phase_flag.value = 0
    dut.reg_write.value = 0
    dut.reg_wdata.value = 0
    dut.reg_addr.value = TRIM
    cpu = time.process_time()
    Clock(dut.ref_clk, PERIOD_PS, unit="ps", impl="gpi").start(start_high=False)
    for _ in range(4):
        await RisingEdge(dut.ref_clk)
    dut.rst_n.value = 1
    for _ in range(8):
        await RisingEdge(dut.ref_clk)

    async def divide(high, low):
        await FallingEdge(dut.ref_clk)
        dut.reg_addr.value = TRIM
        count = int(dut.fb_count.value)
        dut.state.value = high_count
        dut.timer.value = 0
        dut.count_start.value = (count - high) % (COUNT_LIMIT + 1)
        dut.low_count.value = low
        dut.cal_fail.value = 0
        dut.fail_cause.value = CAUSE_NONE
        dut.retrimmed.value = 1
        await Timer(8 * PERIOD_PS, "ps")
        figures = [int(dut.trim.value)]
        for address in (TRIM, DELTA, DELTA_HI, STATUS):
            dut.reg_addr.value = address
            await Timer(1, "ps")
            figures.append(int(dut.reg_rdata.value))
        return figures

    misses = []
    for delta in range(1, COUNT_LIMIT + 1):
        port, register, low, high, status = await divide(COUNT_LIMIT, COUNT_LIMIT - delta)
        code, clamped = rounded_code(delta)
        status = decode_status(status)
        cause = CAUSE_TRIM_RANGE if code != clamped else CAUSE_NONE
        if (port, register, low | (high & 0xF) << 8, status.cause, status.cal_fail) != \
                (clamped, clamped, delta, cause, int(cause != CAUSE_NONE)):
            misses.append((delta, port, register, low | (high & 0xF) << 8, status.cause, clamped))
    for delta in (0, -1, -COUNT_LIMIT):
        *_, status = await divide(max(delta, 0), max(-delta, 0))
        status = decode_status(status)
        if status.cause != CAUSE_NO_TUNING or not status.cal_fail:
            misses.append((delta, None, None, None, status.cause, None))

    log.info("trim_code_every_delta: deltas 1 to %d and three without tuning, %d misses, %.1f s CPU",
             COUNT_LIMIT, len(misses), time.process_time() - cpu)
    assert not misses, f"(delta, trim port, TRIM, DELTA, cause, rounded) misses: {misses[:12]}"


# ------------------------------------------------------------------------------
# Short of frequency at the pump's rail
# ------------------------------------------------------------------------------

RAIL_BAND    = 15
RAIL_DIVIDE  = 16
RAIL_BACKOFF = 0.03         # lock point below the rail before the push, V
RAIL_RAMP    = 400          # cycles of the push


def rail_ring(base, shortfall=None, backoff=None, top=None):
    """Ring held at the pump's rail, or at top below it, scaled to fall shortfall short of N f_ref
    there or to reach N f_ref backoff below it; returns the ring, its trim code and the rails."""
    target = RAIL_DIVIDE * base.f_ref
    code = rounded_code(round(expected_delta(Ring(base), RAIL_BAND, RAIL_DIVIDE)))[1]
    rails = pump_rails(base, code)
    if top is not None:
        rails = (rails[0], min(rails[1], top))
    held = Ring(base, span=rails)
    if backoff is None:
        scale = (1 - shortfall) * target / float(held.frequency(RAIL_BAND, rails[1]))
    else:
        scale = target / float(held.frequency(RAIL_BAND, rails[1] - backoff))
    ring = Ring(base, scale=scale, span=rails)
    code = rounded_code(round(expected_delta(ring, RAIL_BAND, RAIL_DIVIDE)))[1]
    return ring, code, rails


@cocotb.test()
@cocotb.parametrize(shortfall=[0.003, 0.005])
async def rail_short_no_lock(dut, shortfall):
    name = f"rail_short_no_lock {shortfall:.1%}"
    ring, code, rails = rail_ring(load("tt"), shortfall=shortfall)
    target = RAIL_DIVIDE * ring.f_ref
    harness = await started(dut, ring)
    await set_override(harness, RAIL_BAND, code)
    cycles = await harness.until(lambda cycle: cycle.cal_done, OVERRIDE_LIMIT)
    assert cycles is not None, f"{name}: no release"
    release = len(harness.trace) - 1
    cycles = await harness.until(lambda cycle: cycle.lock or cycle.cal_fail, LOCK_LIMIT)
    fail = len(harness.trace) - 1
    status = await harness.status()
    assert not any(cycle.lock for cycle in harness.trace[release:]), f"{name}: lock asserted"
    assert cycles is not None and status.cal_fail and status.cause in (CAUSE_ABOVE_RANGE, CAUSE_NO_LOCK), \
        f"{name}: status {status}"

    error = float(ring.frequency(RAIL_BAND, harness.trace[fail].vctrl)) / target - 1
    verdicts = windows(harness, release, fail)[-6:]
    log.info("%s: rail %.3f V, VCTRL %.3f V, frequency error %.2f%%, code %d, cause %d; last windows %s", name,
             rails[1], harness.trace[fail].vctrl, 100 * error, code, status.cause,
             ", ".join(f"{window.count}{'F' if window.flagged else ''}" for window in verdicts))
    report_time(harness, name)


@cocotb.test()
@cocotb.parametrize(shortfall=[0.003, 0.005])
async def rail_short_loss_of_lock(dut, shortfall):
    name = f"rail_short_loss_of_lock {shortfall:.1%}"
    ring, code, rails = rail_ring(load("tt"), backoff=RAIL_BACKOFF)
    target = RAIL_DIVIDE * ring.f_ref
    harness = await started(dut, ring)
    await set_override(harness, RAIL_BAND, code)
    cycles = await harness.until(lambda cycle: cycle.cal_done, OVERRIDE_LIMIT)
    assert cycles is not None, f"{name}: no release"
    release = len(harness.trace) - 1
    lock = await locked(harness, ring, RAIL_DIVIDE, release, name)

    # Ring pushed slowly down until the rail leaves it short
    final = (1 - shortfall) * target / float(ring.table[RAIL_BAND][-1])
    push = len(harness.trace)

    def ramp(harness):
        share = min(1.0, (len(harness.trace) - push) / RAIL_RAMP)
        ring.factor = 1 + (final - 1) * share

    harness.on_cycle = ramp
    cycles = await harness.until(lambda cycle: not cycle.lock, RAIL_RAMP + 12 * WINDOW)
    harness.on_cycle = None
    assert cycles is not None, f"{name}: lock held {RAIL_RAMP + 12 * WINDOW} cycles after the push"
    loss = len(harness.trace) - 1
    status = await harness.status()
    assert status.loss, f"{name}: loss of lock not flagged in STATUS"

    verdicts = windows(harness, release, loss)
    expected = loss_edges(verdicts, lock)
    assert loss in expected, \
        f"{name}: lock lost at window edge {loss - release}, the windows give {[edge - release for edge in expected]}"
    first_bad = next(window for window in verdicts if window.end > lock and not good(window))
    last_two = [window.count for window in verdicts if window.end <= loss][-LOSS_WINDOWS:]
    assert WINDOW in last_two, f"{name}: counts {last_two} alone catch the loss, the case does not test the flag"
    log.info("%s: push from %.3f V to the rail at %.3f V, first bad window %.2f us after the push, loss %.2f us "
             "after it, counts of the last windows %s", name, harness.trace[push].vctrl, rails[1],
             (first_bad.end - push) * PERIOD_PS * 1e-6, (loss - first_bad.end) * PERIOD_PS * 1e-6,
             ", ".join(f"{window.count}{'F' if window.flagged else ''}" for window in verdicts[-5:]))
    report_time(harness, name)


@cocotb.test()
async def count_alone_blocks_lock(dut):
    """With PHASE_FLAG held low, only the count keeps a loop one FB edge a window short from lock."""
    name = "count_alone_blocks_lock"
    shortfall = 1 / WINDOW
    base = load("tt")

    # The ring's curve is steep near the rail, and VCTRL still creeps up to it through the late windows, so
    # the ring is held from the top of the control window on to keep its count constant there.
    ring, code, rails = rail_ring(base, shortfall=shortfall, top=control_window(base)[1])
    harness = await started(dut, ring)
    harness.flag_stuck = True
    await set_override(harness, RAIL_BAND, code)
    cycles = await harness.until(lambda cycle: cycle.cal_done, OVERRIDE_LIMIT)
    assert cycles is not None, f"{name}: no release"
    release = len(harness.trace) - 1
    cycles = await harness.until(lambda cycle: cycle.lock or cycle.cal_fail, LOCK_LIMIT)
    fail = len(harness.trace) - 1
    status = await harness.status()
    verdicts = windows(harness, release, fail)
    # The case holds only if a detector that took one edge short as good would have locked.
    late = [window.count for window in verdicts if window.end > release + LOCK_TIMEOUT // 2]
    volts = [cycle.vctrl for cycle in harness.trace[release + LOCK_TIMEOUT // 2:fail + 1]]
    if volts:
        log.info("%s: VCTRL %.4f to %.4f V over the late windows, ring held from %.4f V", name, min(volts),
                 max(volts), rails[1])
    run, longest = 0, 0
    for count in late:
        run = run + 1 if count == WINDOW - 1 else 0
        longest = max(longest, run)
    assert not any(cycle.lock for cycle in harness.trace[release:]), \
        f"{name}: lock asserted on windows of {[window.count for window in verdicts]}"
    assert late and all(count < WINDOW for count in late) and longest >= LOCK_WINDOWS \
        and not any(window.flagged for window in verdicts), \
        f"{name}: the late windows counted {late}, so the case does not hold the count one short with a quiet flag"
    assert cycles is not None and status.cal_fail and status.cause in (CAUSE_ABOVE_RANGE, CAUSE_NO_LOCK), \
        f"{name}: status {status}"
    log.info("%s: rail %.3f V, windows after the first half of the timeout counted %s, cause %d", name, rails[1],
             sorted(set(late)), status.cause)
    report_time(harness, name)


# ------------------------------------------------------------------------------
# Band gaps
# ------------------------------------------------------------------------------

@cocotb.test()
@cocotb.parametrize(corner=["ss", "ff"])
async def band_gap_sweep(dut, corner):
    """Target placed midway between the counts of each pair of adjacent bands, band search only."""
    base = load(corner)
    centre = middle(base)
    low, high = control_window(base)
    harness = await started(dut, Ring(base))
    rows = []
    for gap in range(BANDS - 1):
        slow, fast = (float(base.frequency(band, centre)) for band in (gap, gap + 1))
        divide = int(min(max(round((slow + fast) / 2 / base.f_ref), 8), 16))
        ring = Ring(base, scale=2 * divide * base.f_ref / (slow + fast))
        harness.set_parameters(ring)
        await harness.write(NDIV, divide)
        cycles = await harness.until(lambda cycle: preset_of(cycle) == "lo", SEARCH_LIMIT)
        assert cycles is not None, f"{corner} gap {gap}: no band kept"
        band = harness.last.band
        nearest = nearest_bands(ring, divide)
        assert band in nearest, f"{corner} gap {gap}: band {band}, nearest {sorted(nearest)}"
        rows.append((gap, divide, band, lock_vctrl(ring, band, divide)))

    for gap, divide, band, vctrl in rows:
        log.info("%s gap %2d-%-2d N = %2d: band %2d kept, lock at %s", corner, gap, gap + 1, divide, band,
                 "no crossing" if vctrl is None else f"{vctrl:.3f} V")
    reached = [row for row in rows if row[3] is not None]
    assert len(reached) == len(rows), f"{corner}: no lock voltage for gaps {[row[0] for row in rows if row[3] is None]}"
    worst = min(reached, key=lambda row: min(row[3] - low, high - row[3]))
    log.info("%s: worst lock VCTRL %.3f V at gap %d-%d, window %.2f to %.2f V", corner, worst[3], worst[0],
             worst[0] + 1, low, high)
    outside = [row for row in rows if not low <= row[3] <= high]
    assert not outside, f"{corner}: lock outside the control window at {outside}"
    report_time(harness, f"band_gap_sweep {corner}")


# ------------------------------------------------------------------------------
# Override, restart and recalibration
# ------------------------------------------------------------------------------

OVERRIDE_BAND = 12
OVERRIDE_CODE = 10
JITTER_PS     = 50


@cocotb.test()
async def override(dut):
    ring = JitteredRing(load("tt"))
    harness = await started(dut, ring)
    begin = harness.reset_index
    await set_override(harness, OVERRIDE_BAND, OVERRIDE_CODE)
    cycles = await harness.until(lambda cycle: cycle.cal_done, OVERRIDE_LIMIT)
    assert cycles is not None, "override: no release"
    release = len(harness.trace) - 1
    trace = harness.trace[begin:release + 1]
    assert not any(cycle.sel_lo or cycle.sel_hi for cycle in trace), "override: a trim preset was used"
    bands = [cycle.band for cycle in harness.trace[begin + SETTLE_CYCLES + 4:release + 1]]
    assert set(bands) == {OVERRIDE_BAND}, f"override: bands {sorted(set(bands))} driven, not {OVERRIDE_BAND}"
    assert harness.last.trim == OVERRIDE_CODE, f"override: code {harness.last.trim}"
    assert 2 * SETTLE_CYCLES <= release - begin <= 2 * SETTLE_CYCLES + 4, \
        f"override: release {release - begin} cycles after reset"
    lock = await locked(harness, ring, 16, release, "override")

    # Lock held through FB jitter
    ring.jitter_ps = JITTER_PS
    await harness.run(8 * WINDOW)
    status = await harness.status()
    assert all(cycle.lock for cycle in harness.trace[lock:]) and not status.loss, \
        f"override: lock not held with {JITTER_PS} ps of FB jitter"
    log.info("override: band %d, code %d, release after %d cycles, lock held over 8 windows with +-%d ps on FB",
             OVERRIDE_BAND, OVERRIDE_CODE, release - begin, JITTER_PS)
    report_time(harness, "override")


@cocotb.test()
async def restart(dut):
    ring = Ring(load("tt"))
    harness = await started(dut, ring)
    await set_override(harness, OVERRIDE_BAND, OVERRIDE_CODE)
    assert await harness.until(lambda cycle: cycle.cal_done, OVERRIDE_LIMIT) is not None, "restart: no release"
    await locked(harness, ring, 16, len(harness.trace) - 1, "restart, first lock")

    await harness.write(CTRL, CTRL_ENABLE | CTRL_OVERRIDE | CTRL_RESTART)
    written = len(harness.trace) - 1
    after = harness.trace[written]
    pump = (await following(harness, written)).en_pump
    assert not after.lock and not after.cal_done and not pump and preset_of(after) == V_MID, \
        f"restart: the sequence did not start again ({after})"
    control = await harness.read(CTRL)
    assert control == CTRL_ENABLE | CTRL_OVERRIDE, f"restart: CTRL reads {control:#x}"
    assert await harness.until(lambda cycle: cycle.cal_done, OVERRIDE_LIMIT) is not None, "restart: no release"
    release = len(harness.trace) - 1
    assert release - written == 2 * SETTLE_CYCLES, f"restart: release {release - written} cycles after the write"
    check_bypass(harness, written, release + 1, "restart")
    await locked(harness, ring, 16, release, "restart, second lock")

    # Enable cleared and set again
    await harness.write(CTRL, CTRL_OVERRIDE)
    cleared = len(harness.trace) - 1
    after = harness.trace[cleared]
    pump = (await following(harness, cleared)).en_pump
    assert not (after.en_bias or after.en_vco or pump or after.en_preset or after.lock or after.cal_done), \
        f"restart: blocks still on with enable cleared ({after})"
    await harness.write(CTRL, CTRL_ENABLE | CTRL_OVERRIDE)
    written = len(harness.trace) - 1
    assert await harness.until(lambda cycle: cycle.cal_done, OVERRIDE_LIMIT) is not None, "restart: no release"
    assert 2 * SETTLE_CYCLES <= len(harness.trace) - 1 - written <= 2 * SETTLE_CYCLES + 2, \
        "restart: enable set again did not run the sequence"
    check_bypass(harness, cleared, len(harness.trace), "restart, enable")
    log.info("restart: sequence again from the restart bit and from enable, release %d cycles after each",
             2 * SETTLE_CYCLES)
    report_time(harness, "restart")


@cocotb.test()
async def auto_recalibration(dut):
    ring = Ring(load("tt"))
    harness = await started(dut, ring)
    await set_override(harness, OVERRIDE_BAND, OVERRIDE_CODE)
    assert await harness.until(lambda cycle: cycle.cal_done, OVERRIDE_LIMIT) is not None, "auto_recal: no release"
    await locked(harness, ring, 16, len(harness.trace) - 1, "auto_recal, first lock")
    await harness.write(CTRL, CTRL_ENABLE | CTRL_OVERRIDE | CTRL_AUTO_RECAL)

    # Ring forced three bands up until lock is lost
    harness.force_band(OVERRIDE_BAND + 3)
    forced = len(harness.trace)
    cycles = await harness.until(lambda cycle: not cycle.lock, (LOSS_WINDOWS + 2) * WINDOW)
    harness.force_band(None)
    assert cycles is not None, "auto_recal: lock held with the ring three bands up"
    loss = len(harness.trace) - 1
    after = harness.trace[loss]
    pump = (await following(harness, loss)).en_pump
    assert not after.cal_done and preset_of(after) == V_MID and not pump, \
        f"auto_recal: the sequence did not restart on the loss ({after})"

    assert await harness.until(lambda cycle: cycle.cal_done, OVERRIDE_LIMIT) is not None, "auto_recal: no release"
    release = len(harness.trace) - 1
    assert release - loss == 2 * SETTLE_CYCLES, f"auto_recal: release {release - loss} cycles after the loss"
    check_bypass(harness, loss, release + 1, "auto_recal")
    await locked(harness, ring, 16, release, "auto_recal, second lock")
    status = await harness.status()
    assert status.loss, "auto_recal: loss of lock not sticky"
    await harness.write(STATUS, STATUS_LOSS)
    assert not (await harness.status()).loss, "auto_recal: loss of lock did not clear"
    log.info("auto_recal: loss %d cycles after the ring was forced three bands up, lock again %d cycles later",
             loss - forced, len(harness.trace) - 1 - loss)
    report_time(harness, "auto_recalibration")


@cocotb.test()
async def override_code_zero(dut):
    """TRIM_OVR = 0 reaches the pump as code 1 with cal_fail and the trim-range cause, and the loop is released."""
    name = "override_code_zero"
    ring = Ring(load("tt"))
    harness = await started(dut, ring)
    await set_override(harness, OVERRIDE_BAND, 0)
    written = len(harness.trace) - 1
    assert await harness.until(lambda cycle: cycle.cal_done, OVERRIDE_LIMIT) is not None, f"{name}: no release"
    release = len(harness.trace) - 1
    status = await harness.status()
    band, trim, delta = await harness.results()
    after = await following(harness, release)
    codes = sorted({cycle.trim for cycle in harness.trace[written + SETTLE_CYCLES:]})
    assert codes == [1], f"{name}: codes {codes} driven after the start step, not 1"
    assert (band, trim, delta) == (OVERRIDE_BAND, 1, 0), f"{name}: BAND, TRIM, DELTA read {band}, {trim}, {delta}"
    assert status.cal_done and status.cal_fail and status.cause == CAUSE_TRIM_RANGE, f"{name}: status {status}"
    assert after.en_pump and not after.en_preset and not after.hold, f"{name}: loop not released ({after})"
    assert await harness.read(TRIM_OVR) == 0, f"{name}: TRIM_OVR no longer reads the 0 written"

    cycles = await harness.until(lambda cycle: cycle.lock or not cycle.en_pump, LOCK_LIMIT)
    status = await harness.status()
    log.info("%s: code 1 on the pump, BAND %d, TRIM %d, DELTA %d, cause %d at release; %s", name, band, trim, delta,
             CAUSE_TRIM_RANGE, "lock" if status.lock else f"no lock within {LOCK_LIMIT} cycles, cause {status.cause}")
    report_time(harness, name)


@cocotb.test()
async def override_results(dut):
    """After an automatic calibration, an override calibration leaves its own codes in BAND and TRIM and 0 in DELTA."""
    name = "override_results"
    ring = Ring(load("tt"))
    harness = await started(dut, ring)
    _, band, trim, delta = await calibrate(harness, ring, 16, harness.reset_index, name)
    assert (band, trim) != (OVERRIDE_BAND, OVERRIDE_CODE) and delta > 0, \
        f"{name}: the automatic calibration gave band {band}, code {trim}, delta {delta}, which the case cannot tell apart"

    await set_override(harness, OVERRIDE_BAND, OVERRIDE_CODE, CTRL_RESTART)
    assert await harness.until(lambda cycle: cycle.cal_done, OVERRIDE_LIMIT) is not None, f"{name}: no release"
    release = len(harness.trace) - 1
    status = await harness.status()
    results = await harness.results()
    retrimmed = await harness.retrimmed()
    assert results == (OVERRIDE_BAND, OVERRIDE_CODE, 0) and not retrimmed, \
        f"{name}: BAND, TRIM, DELTA read {results}, retrim bit {retrimmed}"
    assert (harness.trace[release].band, harness.trace[release].trim) == (OVERRIDE_BAND, OVERRIDE_CODE), \
        f"{name}: band {harness.trace[release].band} and code {harness.trace[release].trim} driven"
    assert status.cal_done and not status.cal_fail, f"{name}: status {status}"
    log.info("%s: automatic band %d, code %d, delta %d; after the override BAND %d, TRIM %d, DELTA %d", name, band,
             trim, delta, *results)
    report_time(harness, name)


# ------------------------------------------------------------------------------
# Phase flag
# ------------------------------------------------------------------------------

JUMP_CORNER  = "ss"
JUMP_BAND    = 11
JUMP_CODE    = 4
JUMP_DIVIDE  = 11
JUMP         = 0.02         # step of the ring's curve in lock
JUMP_OFFSET  = 0.03         # lock point above V_mid before the jump, V
FLAG_LATENCY = 3            # REF edge to pfd_flag, two falling-edge stages and a register


def phase_error_cycles(harness, begin):
    """(trace index, FB less REF in s) of every REF edge from trace index begin on."""
    loop = harness.loop
    origin = harness.trace[0].time
    start = harness.trace[begin].time - PERIOD_S / 2
    pairs = phase_errors([edge for edge in loop.reference_edges if edge >= start], loop.feedback_edges, PERIOD_S)
    return [(int(round((edge - origin) / PERIOD_S)), float(error)) for edge, error in pairs]


@cocotb.test()
async def flag_ring_jump(dut):
    """A weak loop in lock takes a 2% jump of its ring's curve; LOCK falls within two windows of the phase error
    passing the flag sampler's delay."""
    name = "flag_ring_jump"
    base = load(JUMP_CORNER)

    # Band 11 at ss meets 11 f_ref near the top of the control window, which code 4 does not reach from V_mid
    # within the lock timeout, so the ring is scaled to lock near V_mid.
    target = JUMP_DIVIDE * base.f_ref
    ring = Ring(base, scale=target / float(base.frequency(JUMP_BAND, middle(base) + JUMP_OFFSET)))
    harness = await started(dut, ring)
    await set_override(harness, JUMP_BAND, JUMP_CODE)
    await harness.write(NDIV, JUMP_DIVIDE)
    assert await harness.until(lambda cycle: cycle.cal_done, OVERRIDE_LIMIT) is not None, f"{name}: no release"
    release = len(harness.trace) - 1
    lock = await locked(harness, ring, JUMP_DIVIDE, release, name)
    await harness.run(2 * WINDOW)
    assert harness.last.lock, f"{name}: lock lost before the jump"

    # Jump
    jump = len(harness.trace)
    ring.factor = 1 + JUMP
    limit = 16 * WINDOW
    cycles = await harness.until(lambda cycle: not cycle.lock, limit)
    assert cycles is not None, f"{name}: LOCK held {limit} cycles after the jump"
    loss = len(harness.trace) - 1
    status = await harness.status()
    assert status.loss, f"{name}: loss of lock not flagged in STATUS"

    errors = phase_error_cycles(harness, jump)
    crossing = next((index for index, error in errors if abs(error) > FLAG_DELAY_S), None)
    assert crossing is not None, f"{name}: the phase error never passed {FLAG_DELAY_S * 1e12:.0f} ps"
    worst = max(abs(error) for index, error in errors if index <= loss)
    verdicts = windows(harness, release, loss)
    expected = loss_edges(verdicts, lock)
    assert loss in expected, \
        f"{name}: lock lost at window edge {loss - release}, the windows give {[edge - release for edge in expected]}"
    assert loss - crossing <= LOSS_WINDOWS * WINDOW + FLAG_LATENCY, \
        f"{name}: LOCK fell {loss - crossing} cycles after the error passed {FLAG_DELAY_S * 1e12:.0f} ps"
    log.info("%s: ring +%.0f%% at cycle %d, error past %.0f ps at cycle %d, LOCK low at cycle %d (%d cycles later), "
             "largest error before it %.0f ps, windows %s", name, 100 * JUMP, jump, FLAG_DELAY_S * 1e12, crossing,
             loss, loss - crossing, worst * 1e12,
             ", ".join(f"{window.count}{'F' if window.flagged else ''}" for window in verdicts[-4:]))
    report_time(harness, name)


# ------------------------------------------------------------------------------
# Span guard
# ------------------------------------------------------------------------------

SWAPPED_BANDS    = {14: 15, 15: 14}
GUARD_CORNER     = "ss"
GUARD_DIVIDE     = 16
LOCK_TIME_CYCLES = 500      # 2 us from the release
HIGH_COUNT_STATE = STATES.index("HIGH_COUNT")


def trims_of(trace, begin, end):
    """Trace indices at which a V_lo count starts between begin and end."""
    return [index for index in range(max(begin, 1), end)
            if preset_of(trace[index]) == "lo" and preset_of(trace[index - 1]) != "lo"]


def span_share(ring, band, divide):
    """Lock estimate x = (M - c_lo) / delta from the model's curves."""
    volts = ring.preset_volts
    low, high = (M_TRIM * float(ring.frequency(band, volts[name])) / (divide * ring.f_ref) for name in ("lo", "hi"))
    return (M_TRIM - low) / (high - low)


@cocotb.test()
async def span_guard_swapped_bands(dut):
    """Bands 14 and 15 swapped at ss: the search keeps band 15, the guard moves to 14 and trims again, and the loop
    locks inside the control window within 2 us of the release."""
    name = "span_guard_swapped_bands"
    base = load(GUARD_CORNER)
    ring = Ring(base, curve=lambda band, volts: base.frequency(SWAPPED_BANDS.get(band, band), volts))
    harness = await started(dut, ring)
    begin = harness.reset_index
    cycles = await harness.until(lambda cycle: cycle.cal_done or cycle.cal_fail, CALIBRATION_LIMIT)
    assert cycles is not None, f"{name}: the calibration did not end within {CALIBRATION_LIMIT} cycles"
    release = len(harness.trace) - 1
    status = await harness.status()
    band, trim, delta = await harness.results()
    retrimmed = await harness.retrimmed()
    trace = harness.trace
    trims = trims_of(trace, begin, release)
    first = trace[trims[0]].band if trims else None
    assert status.cal_done and not status.cal_fail, f"{name}: status {status}"
    assert retrimmed and len(trims) == 2 and first == 15 and band == 14 and trace[release].band == 14, \
        f"{name}: trims on bands {[trace[index].band for index in trims]}, BAND {band}, retrim bit {retrimmed}"
    assert trims[1] - trims[0] == TRIM_CYCLES, f"{name}: second trim {trims[1] - trims[0]} cycles after the first"
    expected = expected_delta(ring, band, GUARD_DIVIDE)
    assert abs(delta - expected) <= DELTA_TOLERANCE and trim == rounded_code(delta)[1], \
        f"{name}: delta {delta} (model {expected:.1f}), code {trim}"

    cycles = await harness.until(lambda cycle: cycle.lock or cycle.cal_fail, LOCK_TIME_CYCLES)
    assert cycles is not None and harness.last.lock, f"{name}: no lock within {LOCK_TIME_CYCLES} cycles of release"
    lock = len(harness.trace) - 1
    low, high = control_window(ring)
    vctrl = harness.loop.v2
    assert low <= vctrl <= high, f"{name}: lock at {vctrl:.4f} V, outside {low:.3f} to {high:.3f} V"
    log.info("%s: first trim on band 15 at x = %.2f, second on band 14 at x = %.2f (model curves), code %d, "
             "delta %d, DAC code %d, LOCK %.2f us after release at %.4f V", name,
             span_share(ring, 15, GUARD_DIVIDE), span_share(ring, 14, GUARD_DIVIDE), trim, delta,
             dac_code(trace[release - 1]), (lock - release) * PERIOD_PS * 1e-6, vctrl)
    report_time(harness, name)


@cocotb.test()
@cocotb.parametrize(corner=["tt", "ss", "ff"])
async def span_guard_quiet(dut, corner):
    """A monotonic bank at each corner and end N: one trim, retrim bit low, x inside -0.25 to 1.25."""
    ring = Ring(load(corner))
    harness = await started(dut, ring)
    for divide in (8, 16):
        name = f"span_guard_quiet {corner} N = {divide}"
        await harness.write(NDIV, divide)
        written = len(harness.trace) - 1
        cycles = await harness.until(lambda cycle: cycle.cal_done or cycle.cal_fail, CALIBRATION_LIMIT)
        assert cycles is not None and harness.last.cal_done, f"{name}: no release"
        release = len(harness.trace) - 1
        band, trim, delta = await harness.results()
        retrimmed = await harness.retrimmed()
        trims = trims_of(harness.trace, written, release)
        low = int(harness.dut.low_count.value)
        share = (M_TRIM - low) / delta
        assert not retrimmed and len(trims) == 1, f"{name}: retrim bit {retrimmed}, {len(trims)} trims"
        assert -0.25 <= share <= 1.25, f"{name}: x = {share:.3f} from the counts without the guard firing"
        log.info("%s: band %d, delta %d, code %d, x = %.3f from the counts (model %.3f), one trim", name, band, delta,
                 trim, share, span_share(ring, band, divide))
    report_time(harness, f"span_guard_quiet {corner}")


@cocotb.test()
async def span_guard_rule(dut):
    """The guard's choice at the end of the V_hi count, for counts just inside and outside x = 1.25 and x = -0.25,
    at a middle band, at both end bands and once spent. The counts are set in the registers as in
    trim_code_every_delta."""
    names = ("state", "timer", "count_start", "low_count", "fb_count", "inner_count", "search_count", "retrimmed",
             "band")
    missing = [name for name in names if not hasattr(dut, name)]
    assert not missing, f"pll_ctrl has no {', '.join(missing)}, which this case sets"
    delta = 100
    at_high, past_high = M_TRIM - 125, M_TRIM - 126     # x = 1.25 and 1.26
    at_low, past_low = M_TRIM + 25, M_TRIM + 26         # x = -0.25 and -0.26

    # (band, c_lo, inner band's count, kept band's count, spent, band after, trims again)
    rows = [(8, at_high, 0, 0, 0, 8, False), (8, past_high, 0, 0, 0, 9, True),
            (8, at_low, 0, 0, 0, 8, False), (8, past_low, 0, 0, 0, 7, True),
            (15, past_high, 230, 200, 0, 14, True), (15, past_high, 190, 200, 0, 15, False),
            (0, past_low, 250, 260, 0, 1, True), (0, past_low, 270, 260, 0, 0, False),
            (14, past_high, 0, 0, 0, 15, True), (1, past_low, 0, 0, 0, 0, True),
            (8, past_high, 0, 0, 1, 8, False), (3, past_low, 0, 0, 1, 3, False)]

    dut.rst_n.value = 0
    dut.fb.value = 0
    dut.phase_flag.value = 0
    dut.reg_write.value = 0
    dut.reg_wdata.value = 0
    dut.reg_addr.value = BAND
    Clock(dut.ref_clk, PERIOD_PS, unit="ps", impl="gpi").start(start_high=False)
    for _ in range(4):
        await RisingEdge(dut.ref_clk)
    dut.rst_n.value = 1
    for _ in range(8):
        await RisingEdge(dut.ref_clk)

    misses = []
    for band, low, inner, kept, spent, after, again in rows:
        await FallingEdge(dut.ref_clk)
        count = int(dut.fb_count.value)
        dut.state.value = HIGH_COUNT_STATE
        dut.timer.value = 0
        dut.count_start.value = (count - low - delta) % (COUNT_LIMIT + 1)
        dut.low_count.value = low
        dut.inner_count.value = inner
        dut.search_count.value = kept
        dut.retrimmed.value = spent
        dut.band.value = band
        await RisingEdge(dut.ref_clk)
        await FallingEdge(dut.ref_clk)
        state = STATES[int(dut.state.value)]
        figures = (int(dut.band.value), state == "LOW_SETTLE", bool(int(dut.reg_rdata.value) & BAND_RETRIM))
        if figures != (after, again, bool(again or spent)):
            misses.append((band, low, inner, kept, spent, figures))
    log.info("span_guard_rule: %d cases, %d misses", len(rows), len(misses))
    assert not misses, f"(band, c_lo, inner count, kept count, spent, (band, trims again, retrim bit)) misses: {misses}"
