# ------------------------------------------------------------------------------
# harness.py: controller in Icarus around the loop model
# ------------------------------------------------------------------------------

import heapq
import time
from collections import namedtuple

import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.simtime import get_sim_time
from cocotb.triggers import Event, FallingEdge, ReadOnly, RisingEdge, Timer

from pllmodel.loop import Loop

# ------------------------------------------------------------------------------
# Timing
# ------------------------------------------------------------------------------

PERIOD_PS      = 4000       # REF, 250 MHz
PERIOD_S       = PERIOD_PS * 1e-12
HALF_PS        = PERIOD_PS // 2
FB_HIGH_PS     = 200        # FB pulse, under half the shortest FB period
FLAG_OUTPUT_PS = 30         # phase flag sampler, clock to output
RELEASE_CYCLES = 4          # rst_n release to the first bus write

# ------------------------------------------------------------------------------
# Register map
# ------------------------------------------------------------------------------

CTRL     = 0x0
NDIV     = 0x1
BAND_OVR = 0x2
TRIM_OVR = 0x3
STATUS   = 0x4
BAND     = 0x5
TRIM     = 0x6
DELTA    = 0x7
DELTA_HI = 0x8

CTRL_ENABLE     = 0x01
CTRL_RESTART    = 0x02
CTRL_AUTO_RECAL = 0x04
CTRL_OVERRIDE   = 0x08

STATUS_LOSS = 0x40
STATUS_BAD  = 0x80

BAND_RETRIM = 0x10          # the span guard moved the band and trimmed again

CAUSE_NONE        = 0
CAUSE_ABOVE_RANGE = 1
CAUSE_BELOW_RANGE = 2
CAUSE_NO_LOCK     = 3
CAUSE_NO_TUNING   = 4
CAUSE_TRIM_RANGE  = 5

# ------------------------------------------------------------------------------
# Controller constants
# ------------------------------------------------------------------------------

SETTLE_CYCLES = 1024
BAND_SETTLE   = 64
TAIL_SETTLE   = 64          # last start-step cycles with the tail filter's resistor in
M_BAND        = 256
M_TRIM        = 1024
K_TRIM        = 2046
WINDOW        = 64
LOCK_WINDOWS  = 4
LOSS_WINDOWS  = 2
LOCK_TIMEOUT  = 1000
LEAD_CYCLES   = 3           # release to the first lock window
DAC_LIMIT     = 19          # largest release DAC magnitude
COUNT_LIMIT   = 4095        # largest 12-bit count

# Longest band search (four bits, the base band and a neighbour) and calibration with the span
# guard's second trim, with a margin
SEARCH_CYCLES      = SETTLE_CYCLES + 6 * (BAND_SETTLE + M_BAND) + 16
TRIM_CYCLES        = 2 * (SETTLE_CYCLES + M_TRIM)
CALIBRATION_CYCLES = SEARCH_CYCLES + 2 * TRIM_CYCLES + SETTLE_CYCLES + 16

OUTPUTS = ("band", "trim", "ndiv", "en_bias", "en_vco", "en_pump", "en_preset", "sel_lo", "sel_hi",
           "dac_mag", "dac_neg", "hold", "tail_bypass", "lock", "cal_done", "cal_fail")

# Sequencer states in the order of pll_ctrl's state_t
STATES = ("IDLE", "START", "BAND_SETTLE_WAIT", "BAND_COUNT", "LOW_SETTLE", "LOW_COUNT", "HIGH_SETTLE",
          "HIGH_COUNT", "RELEASE", "TRACK", "HALT")

Cycle  = namedtuple("Cycle", ("time", "vctrl") + OUTPUTS)
Status = namedtuple("Status", "lock cal_done cal_fail cause loss bad_write")


class HarnessError(RuntimeError):
    pass


def rounded_code(delta):
    """(quotient rounded half up, code after the clamp to 1..31) for a delta count; None for no tuning."""
    if delta <= 0:
        return None, None
    code = (2 * K_TRIM + delta) // (2 * delta)
    return code, min(max(code, 1), 31)


def decode_status(value):
    return Status(value & 1, value >> 1 & 1, value >> 2 & 1, value >> 3 & 7, value >> 6 & 1, value >> 7 & 1)


def release_code(low, delta):
    """DAC code of the release for the trim counts c_lo and delta: 16·(2x - 1) with x = (M_TRIM - c_lo)/delta,
    rounded half away from zero and clamped to DAC_LIMIT; 0 for no tuning."""
    if delta <= 0:
        return 0
    offset = 32 * (M_TRIM - low) - 16 * delta
    magnitude = min((2 * abs(offset) + delta) // (2 * delta), DAC_LIMIT)
    return -magnitude if offset < 0 else magnitude


def dac_code(cycle):
    return -cycle.dac_mag if cycle.dac_neg else cycle.dac_mag


def preset_of(cycle):
    """Preset named by the controller's outputs in a trace entry: None, lo, hi, or a DAC code (0 is V_mid)."""
    if not cycle.en_preset:
        return None
    return "lo" if cycle.sel_lo else "hi" if cycle.sel_hi else dac_code(cycle)


class Harness:
    """pll_ctrl on the simulator's REF clock, driving the loop model edge by edge."""

    def __init__(self, dut, parameters, vctrl=0.0):
        if abs(1 / parameters.f_ref - PERIOD_S) > 1e-15:
            raise HarnessError(f"the parameter set's reference is {parameters.f_ref / 1e6:.3f} MHz, "
                               f"the testbench clock {1e-6 / PERIOD_S:.3f} MHz")
        self.dut = dut
        self.parameters = parameters
        self.start_vctrl = vctrl
        self.loop = None
        self.trace = []
        self.states = []            # sequencer state beside each trace entry
        self.cycle = 0
        self.forced_band = None
        self.on_cycle = None
        self.controls = None
        self.events = []
        self.feedback_seen = 0
        self.flags_seen = 0
        self.waiter = None
        self.task = None
        self.reset_index = None     # trace index of the first edge after rst_n release
        self.cpu_started = None
        self.first_edge_ps = None
        self.driven_edges = []      # FB rises as driven, ps
        self.flag_changes = []      # (ps, PHASE_FLAG level) as driven
        self.pump_changes = []      # (falling REF edge, ps; en_pump after it)
        self.flag_stuck = False     # PHASE_FLAG held low whatever the PFD does

        # Raw simulator handles are read every cycle, since the typed values cost ten times more.
        self.handles = tuple(getattr(dut, name)._handle for name in OUTPUTS)
        self.pump_handle = dut.en_pump._handle
        self.state_handle = dut.state._handle

    # ------------------------------------------------------------------------------
    # Start and reset
    # ------------------------------------------------------------------------------

    async def start(self, reset_cycles=4):
        """Inputs idle and reset asserted, REF started, reset released after some cycles."""
        dut = self.dut
        self.cpu_started = time.process_time()
        if cocotb.simulator.get_precision() != -12:
            raise HarnessError("the simulation must run at 1 ps precision")
        dut.rst_n.value = 0
        dut.fb.value = 0
        dut.phase_flag.value = 0
        dut.reg_write.value = 0
        dut.reg_addr.value = 0
        dut.reg_wdata.value = 0
        await Timer(1, "ns")
        Clock(dut.ref_clk, PERIOD_PS, unit="ps", impl="gpi").start(start_high=False)
        self.task = cocotb.start_soon(self._cycles())
        await self.reset(reset_cycles)

    async def reset(self, cycles=4):
        """rst_n low for some REF cycles, released at a falling edge; returns past the release synchroniser."""
        clock = self.dut.ref_clk
        await FallingEdge(clock)
        self.dut.rst_n.value = 0
        for _ in range(cycles):
            await RisingEdge(clock)
        await FallingEdge(clock)
        self.dut.rst_n.value = 1
        self.reset_index = len(self.trace)
        for _ in range(RELEASE_CYCLES):
            await RisingEdge(clock)

    # ------------------------------------------------------------------------------
    # Bus
    # ------------------------------------------------------------------------------

    async def write(self, address, data):
        dut = self.dut
        await FallingEdge(dut.ref_clk)
        dut.reg_addr.value = address
        dut.reg_wdata.value = data
        dut.reg_write.value = 1
        await RisingEdge(dut.ref_clk)
        await FallingEdge(dut.ref_clk)
        dut.reg_write.value = 0

    async def read(self, address):
        dut = self.dut
        await FallingEdge(dut.ref_clk)
        dut.reg_addr.value = address
        await Timer(100, "ps")
        return int(dut.reg_rdata.value)

    async def status(self):
        return decode_status(await self.read(STATUS))

    async def results(self):
        """(band, trim, delta) of the last calibration, from the registers."""
        band = await self.read(BAND) & 0xF
        trim = await self.read(TRIM)
        delta = await self.read(DELTA) | (await self.read(DELTA_HI) & 0xF) << 8
        return band, trim, delta

    async def retrimmed(self):
        return bool(await self.read(BAND) & BAND_RETRIM)

    # ------------------------------------------------------------------------------
    # Waiting
    # ------------------------------------------------------------------------------

    async def until(self, condition, limit):
        """REF cycles until condition(last trace entry) holds, checked at every edge; None past limit."""
        if self.waiter is not None:
            raise HarnessError("only one wait at a time")
        event = Event()
        first = self.cycle
        self.waiter = (condition, first + limit, event)
        await event.wait()
        self.waiter = None
        return self.cycle - first if condition(self.trace[-1]) else None

    async def run(self, cycles):
        await self.until(lambda cycle: False, cycles)

    def flag_levels(self, moments):
        """PHASE_FLAG as driven at each moment, ps; a change at the moment itself is not yet seen."""
        moments = np.asarray(moments, np.int64)
        if not self.flag_changes:
            return np.zeros(moments.shape, bool)
        times, levels = (np.array(column) for column in zip(*self.flag_changes))
        index = np.searchsorted(times, moments, side="left") - 1
        return np.where(index >= 0, levels[np.maximum(index, 0)], False).astype(bool)

    @property
    def last(self):
        return self.trace[-1]

    # ------------------------------------------------------------------------------
    # Disturbances
    # ------------------------------------------------------------------------------

    def force_band(self, band):
        """Run the model's ring on band whatever the controller drives; None gives the band back."""
        self.forced_band = band
        if self.loop is not None:
            self.loop.set_controls(band=self.controls[0] if band is None else band)

    def set_parameters(self, parameters):
        """Swap the model's block parameters from the present time on."""
        self.parameters = parameters
        if self.loop is not None:
            self.loop.parameters = parameters

    # ------------------------------------------------------------------------------
    # Cycle loop
    # ------------------------------------------------------------------------------

    async def _cycles(self):
        """REF edges and the pins driven from the model, in one task so that no event waits behind a timer.

        The outputs are read at each rising edge and en_pump again at each falling
        edge, where the controller changes it. The model then runs to the next edge,
        and its FB edges and flag changes are driven at their own times.
        """
        clock = self.dut.ref_clk
        await RisingEdge(clock)
        edge = get_sim_time("step")
        self.first_edge_ps = edge
        while True:
            await ReadOnly()
            self._edge(edge)
            await self._drive(edge + HALF_PS)
            await ReadOnly()
            self._fall(edge + HALF_PS)
            edge += PERIOD_PS
            await self._drive(edge)

    async def _drive(self, until):
        """Drive every event due up to until, then wait for until."""
        while self.events and self.events[0][0] <= until:
            due = self.events[0][0]
            now = get_sim_time("step")
            if due > now:
                await Timer(due - now, "step")
            while self.events and self.events[0][0] == due:
                self._apply(heapq.heappop(self.events))
        now = get_sim_time("step")
        if until > now:
            await Timer(until - now, "step")

    def _apply(self, event):
        _, kind, first, second = event
        if kind == "fb":
            self.dut.fb.value = first
        else:
            self.dut.phase_flag.value = first

    def _edge(self, now):
        try:
            values = tuple(int(handle.get_signal_val_binstr(), 2) for handle in self.handles)
            state = int(self.state_handle.get_signal_val_binstr(), 2)
        except ValueError:
            raise HarnessError(f"cycle {self.cycle}: an output or the state of pll_ctrl is unknown")
        if state >= len(STATES):
            raise HarnessError(f"cycle {self.cycle}: pll_ctrl is in state {state}, which state_t does not name")
        cycle = Cycle(now * 1e-12, 0.0 if self.loop is None else self.loop.v2, *values)
        if cycle.en_preset and cycle.sel_lo and cycle.sel_hi:
            raise HarnessError(f"cycle {self.cycle}: sel_lo and sel_hi are both asserted")
        if (cycle.sel_lo or cycle.sel_hi) and (cycle.dac_mag or cycle.dac_neg):
            raise HarnessError(f"cycle {self.cycle}: a DAC bit is asserted with a preset select")
        if not cycle.en_vco and not cycle.tail_bypass:
            raise HarnessError(f"cycle {self.cycle}: the tail filter's resistor is in with the ring disabled")
        preset = preset_of(cycle)
        controls = (cycle.band, cycle.trim, cycle.ndiv, bool(cycle.en_vco), bool(cycle.en_bias), preset,
                    bool(cycle.hold))
        model_band = cycle.band if self.forced_band is None else self.forced_band

        if self.loop is None:
            start = now * 1e-12
            self.loop = Loop(self.parameters, self.start_vctrl, model_band, cycle.trim, cycle.ndiv, start=start,
                             first_reference=start, pump_on=bool(cycle.en_pump), vco_on=bool(cycle.en_vco),
                             bias_on=bool(cycle.en_bias), preset=preset, hold=bool(cycle.hold))
            cycle = cycle._replace(vctrl=self.loop.v2)
        elif controls != self.controls:
            names = ("band", "code", "divide", "vco_on", "bias_on", "preset", "hold")
            changed = {name: new for name, new, old in zip(names, controls, self.controls) if new != old}
            if "band" in changed:
                changed["band"] = model_band
            self.loop.set_controls(**changed)
        self.controls = controls

        self.trace.append(cycle)
        self.states.append(STATES[state])
        self.cycle += 1
        if self.on_cycle is not None:
            self.on_cycle(self)
        if self.waiter is not None:
            condition, deadline, event = self.waiter
            if self.cycle >= deadline or condition(self.trace[-1]):
                event.set()

        # First half, up to the model's own falling edge. Its time can differ from the
        # simulator's in the last bit, so it is taken as it is.
        loop = self.loop
        fall = loop.reference_time(loop.fall_index) + loop.period / 2
        half = (now + HALF_PS) * 1e-12
        loop.advance(fall if abs(fall - half) < 0.5e-12 else min(fall, half))
        self._emit(now)

    def _fall(self, now):
        try:
            pump = bool(int(self.pump_handle.get_signal_val_binstr(), 2))
        except ValueError:
            raise HarnessError(f"cycle {self.cycle}: en_pump is unknown")
        if pump != self.loop.pump_on:
            self.loop.set_controls(pump_on=pump)
            self.pump_changes.append((now, pump))
        self.loop.advance((now + HALF_PS) * 1e-12)
        self._emit(now)

    def _emit(self, now):
        """FB pulses and flag changes that the model added, driven no earlier than a step after now."""
        loop = self.loop
        edges = loop.feedback_edges
        for index in range(self.feedback_seen, len(edges)):
            rise = max(round(edges[index] * 1e12), now + 1)
            self.driven_edges.append(rise)
            heapq.heappush(self.events, (rise, "fb", 1, 0))
            heapq.heappush(self.events, (rise + FB_HIGH_PS, "fb", 0, 0))
        self.feedback_seen = len(edges)

        # Flag changes after the sampler's clock to output
        flags = loop.flags
        for index in range(self.flags_seen, len(flags)):
            moment, high = flags[index]
            level = bool(high) and not self.flag_stuck
            driven = self.flag_changes[-1][1] if self.flag_changes else False
            if level != driven:
                change = max(round(moment * 1e12) + FLAG_OUTPUT_PS, now + 1)
                self.flag_changes.append((change, level))
                heapq.heappush(self.events, (change, "flag", int(level), 0))
        self.flags_seen = len(flags)
