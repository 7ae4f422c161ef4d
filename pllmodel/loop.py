# ------------------------------------------------------------------------------
# loop.py: edge-by-edge model of the charge-pump loop
# ------------------------------------------------------------------------------

import heapq
import math

import numpy as np

from .parameters import ParameterError, is_dac_code, preset_level

# Gauss-Legendre nodes and weights on [0, 1]
_NODES, _WEIGHTS = np.polynomial.legendre.leggauss(5)
GAUSS_NODES   = 0.5 * (_NODES + 1)
GAUSS_WEIGHTS = 0.5 * _WEIGHTS
GAUSS_PAIRS   = tuple(zip(GAUSS_NODES.tolist(), GAUSS_WEIGHTS.tolist()))

PRESETS = (None, "mid", "lo", "hi")

FLAG_DELAY_S = 250e-12      # phase flag sampler delay at tt


class ModelError(RuntimeError):
    pass


class Loop:
    """The loop advanced from event to event: REF and FB edges, PFD reset, counter end of count.

    Between events the pump current is constant, so the filter (R and C1 in
    series, C2 in shunt, and the preset's Thevenin source when it is on) has an
    exact solution. The ring's phase, in output cycles, is the integral of its
    band's f(VCTRL) over that solution, and the counter fires every N cycles.
    Times are in seconds. REF and FB edges are recorded as they reach the PFD's
    input pins (ref_sq and FB of the core). to_count is the number of ring cycles
    left until the counter's next end of count, N unless given; the ring's CLK0
    edges fall where its phase is a whole number of cycles from that end of count.

    preset is None (off), mid, lo, hi or a release DAC code from -31 to 31. While
    hold is set the counter stays loaded and FB low; once it falls the count
    starts at the next CLK0 edge, so the first FB edge follows it by N ring cycles
    and the counter's delay.

    flags holds the phase flag cell's output as (sampling time, level). One
    flip-flop takes UP flag_delay after each REF edge, the other DN flag_delay
    after each FB edge inside the PFD, and the level is their OR. The samples
    are read when the model passes them and do not split its steps.
    """

    def __init__(self, parameters, vctrl, band=0, code=1, divide=16, *, start=0.0, first_reference=0.0,
                 to_count=None, pump_on=False, vco_on=True, bias_on=True, preset=None, hold=False, v1=None,
                 flag_delay=FLAG_DELAY_S):
        if parameters.pfd_reset_s is None or parameters.fb_delay_s is None:
            raise ModelError("the parameter set has no PFD or counter timing, so it serves the static analysis only")
        self.parameters = parameters
        self.period = 1 / parameters.f_ref
        self.time = start
        self.v2 = float(vctrl)
        self.v1 = float(vctrl if v1 is None else v1)
        self.theta = 0.0
        self.band, self.code, self.divide = band, code, divide
        self.pump_on, self.vco_on, self.bias_on, self.preset = pump_on, vco_on, bias_on, preset
        self.hold = bool(hold)
        self._source_key, self._source = None, None
        self._terms_key, self._terms = None, None
        self.next_count = divide if to_count is None else float(to_count)
        self.up = self.down = False
        self.reset_at = None
        self.arrivals = []              # (FB pin, FB inside the PFD)
        self.first_reference = first_reference
        self.step_time, self.step_size = math.inf, 0.0
        self.reference_index = max(0, math.ceil((start - first_reference) / self.period - 1e-9))
        self.fall_index = self.reference_index - 1
        if self.fall_index < 0 or self.reference_time(self.fall_index) + self.period / 2 <= start:
            self.fall_index += 1
        self.pending_divide = None
        self.reference_edges, self.feedback_edges, self.flags, self.samples = [], [], [], []
        self.flag_delay = float(flag_delay)
        self.flag_late = self.flag_early = False
        self._flag_due = []             # (sampling time, side), side 0 for UP and 1 for DN
        self._check_controls()

        r, c1, c2 = parameters.r_ohm, parameters.c1_f, parameters.c2_f
        self._tau = r * c1 * c2 / (c1 + c2)
        rp = parameters.preset_ohm
        self._preset_matrix = np.array([[-(1 / r + 1 / rp) / c2, 1 / (r * c2)],
                                        [1 / (r * c1), -1 / (r * c1)]])
        values, vectors = np.linalg.eig(self._preset_matrix)
        self._preset_modes = (values.real, vectors.real, np.linalg.inv(vectors.real))
        self._preset_inverse = np.linalg.inv(self._preset_matrix)

    # ------------------------------------------------------------------------------
    # Controls
    # ------------------------------------------------------------------------------

    def set_controls(self, **controls):
        """Change band, code, divide, pump_on, vco_on, bias_on, preset or hold from the present time on."""
        for name, value in controls.items():
            if name not in ("band", "code", "divide", "pump_on", "vco_on", "bias_on", "preset", "hold"):
                raise ModelError(f"no control named {name}")
            if name == "divide":
                continue
            if name == "hold":
                continue
            if name == "vco_on" and value and not self.vco_on:
                self.next_count = self.theta + self.divide
            setattr(self, name, value)
        if "divide" in controls:
            # the counter takes a new ratio at its next reload
            self.pending_divide = controls["divide"]
        if "hold" in controls:
            self._hold(bool(controls["hold"]))
        if not self.pump_on or not self.bias_on:
            self.up = self.down = False
            self.reset_at = None
        self._check_controls()

    def _check_controls(self):
        if not 0 <= self.band < 16 or not 0 <= self.code < 32 or not 2 <= self.divide <= 31:
            raise ModelError(f"band {self.band}, code {self.code} or ratio {self.divide} out of range")
        if self.preset not in PRESETS and not is_dac_code(self.preset):
            raise ModelError(f"preset is one of {PRESETS} or a DAC code from -31 to 31, not {self.preset!r}")

    def _hold(self, held):
        if held == self.hold:
            return
        self.hold = held
        if held:
            # FB is forced low, so an edge still inside the counter never reaches the pin
            self.arrivals = [arrival for arrival in self.arrivals if arrival[0] <= self.time]
            return
        if self.pending_divide is not None:
            self.divide, self.pending_divide = self.pending_divide, None
        first_edge = self.next_count + math.floor(self.theta - self.next_count) + 1
        self.next_count = first_edge + self.divide

    def reference_step(self, at, size):
        """Every REF edge from time at on moves by size."""
        self.step_time, self.step_size = at, size

    def reference_time(self, index):
        edge = self.first_reference + index * self.period
        return edge + (self.step_size if edge >= self.step_time else 0.0)

    # ------------------------------------------------------------------------------
    # Filter and ring between events
    # ------------------------------------------------------------------------------

    def pump_current(self):
        """Net current into VCTRL from pump and leakage, constant until the next event."""
        p = self.parameters
        if not (self.pump_on and self.bias_on):
            return p.leakage_at(self.v2, False)
        up, down = p.pump_currents_at(self.code, self.v2)
        return self.up * up - self.down * down + p.leakage_at(self.v2, True)

    def _state_after(self, elapsed, current):
        """(v2, v1) after elapsed seconds of a constant current, elapsed scalar or array."""
        p = self.parameters
        elapsed = np.asarray(elapsed, float)
        if self.preset is None or not self.bias_on:
            return self._filter_alone(elapsed, current, np.exp)
        source = self._preset_source()
        drive = (current + source / p.preset_ohm) / p.c2_f
        settled = -self._preset_inverse[:, 0] * drive
        values, vectors, inverse = self._preset_modes
        weights = inverse @ np.array([self.v2 - settled[0], self.v1 - settled[1]])
        first = weights[0] * np.exp(elapsed * values[0])
        second = weights[1] * np.exp(elapsed * values[1])
        return (settled[0] + vectors[0, 0] * first + vectors[0, 1] * second,
                settled[1] + vectors[1, 0] * first + vectors[1, 1] * second)

    def _state_at(self, elapsed, current):
        """_state_after for one float elapsed, in plain floats with the same steps, so the same bits."""
        if self.preset is None or not self.bias_on:
            return self._filter_alone(elapsed, current, math.exp)
        settled, weights, values, vectors = self._preset_terms(current)
        first = weights[0] * math.exp(elapsed * values[0])
        second = weights[1] * math.exp(elapsed * values[1])
        return (settled[0] + vectors[0][0] * first + vectors[0][1] * second,
                settled[1] + vectors[1][0] * first + vectors[1][1] * second)

    def _filter_alone(self, elapsed, current, exp):
        """(v2, v1) of the filter with no preset, through exp of numpy or of math."""
        p = self.parameters
        c1, c2 = p.c1_f, p.c2_f
        charge = c1 * self.v1 + c2 * self.v2 + current * elapsed
        settled = current * p.r_ohm * c1 / (c1 + c2)
        difference = settled + (self.v2 - self.v1 - settled) * exp(-elapsed / self._tau)
        v2 = (charge + c1 * difference) / (c1 + c2)
        return v2, v2 - difference

    def _preset_terms(self, current):
        """Settled state, mode weights, rates and mode vectors of the preset's solution, as floats."""
        key = (current, self.v2, self.v1, self.preset, id(self.parameters))
        if self._terms_key != key:
            p = self.parameters
            drive = (current + self._preset_source() / p.preset_ohm) / p.c2_f
            settled = (-self._preset_inverse[:, 0] * drive).tolist()
            values, vectors, inverse = self._preset_modes

            # numpy's product of two by two, which can round otherwise than plain floats
            weights = (inverse @ np.array([self.v2 - settled[0], self.v1 - settled[1]])).tolist()
            self._terms_key = key
            self._terms = (settled, weights, values.tolist(), vectors.tolist())
        return self._terms

    def _preset_source(self):
        key = (id(self.parameters), self.preset)
        if key != self._source_key:
            try:
                self._source = preset_level(self.parameters, self.preset)
            except ParameterError as error:
                raise ModelError(str(error))
            self._source_key = key
        return self._source

    def _phase_gain(self, elapsed, current):
        """Ring cycles gained over elapsed seconds."""
        if not self.vco_on or elapsed <= 0:
            return 0.0
        p = self.parameters
        frequency, band, total = p.frequency_at, self.band, 0.0

        # The steps of _state_at for v2 alone, written out once for the five nodes
        if self.preset is None or not self.bias_on:
            c1, c2, v1, v2 = p.c1_f, p.c2_f, self.v1, self.v2
            start = c1 * v1 + c2 * v2
            settled = current * p.r_ohm * c1 / (c1 + c2)
            offset, tau, total_c = v2 - v1 - settled, self._tau, c1 + c2
            for node, weight in GAUSS_PAIRS:
                time = elapsed * node
                difference = settled + offset * math.exp(-time / tau)
                total += elapsed * weight * frequency(band, (start + current * time + c1 * difference) / total_c)
            return total
        settled, weights, values, vectors = self._preset_terms(current)
        for node, weight in GAUSS_PAIRS:
            time = elapsed * node
            volts = (settled[0] + vectors[0][0] * (weights[0] * math.exp(time * values[0]))
                     + vectors[0][1] * (weights[1] * math.exp(time * values[1])))
            total += elapsed * weight * frequency(band, volts)
        return total

    def _count_time(self, horizon, current):
        """Elapsed time at which the ring reaches the counter's end of count, or None before horizon."""
        if not self.vco_on or self.hold:
            return None
        needed = self.next_count - self.theta
        span = horizon - self.time
        if needed <= 0:
            return 0.0
        if span <= 0:
            return None
        reach = self._phase_gain(span, current)
        if reach < needed:
            return None
        low, high = 0.0, span
        guess = span * needed / reach
        for _ in range(40):
            gained = self._phase_gain(guess, current)
            if abs(gained - needed) < 1e-9:
                return guess
            if gained < needed:
                low = guess
            else:
                high = guess
            rate = self.parameters.frequency_at(self.band, self._state_at(guess, current)[0])
            step = guess + (needed - gained) / rate
            guess = step if low < step < high else 0.5 * (low + high)
            if high - low < 1e-17:
                return guess
        raise ModelError(f"the end of count at {self.time:.6e} s did not converge")

    # ------------------------------------------------------------------------------
    # Events
    # ------------------------------------------------------------------------------

    def advance(self, stop):
        """Run every event before stop; stop must not lie before the present time."""
        if stop < self.time - 1e-18:
            raise ModelError(f"cannot run back from {self.time:.6e} s to {stop:.6e} s")
        p = self.parameters
        while True:
            # With the pump off, REF and FB edges change nothing, so only the end of count splits the run.
            quiet = not (self.pump_on and self.bias_on)
            rise = self.reference_time(self.reference_index)
            fall = self.reference_time(self.fall_index) + self.period / 2
            arrival = self.arrivals[0][1] if self.arrivals else math.inf
            reset = self.reset_at if self.reset_at is not None else math.inf
            horizon = stop if quiet else min(rise, fall, arrival, reset, stop)

            current = self.pump_current()
            counted = self._count_time(horizon, current)
            if counted is not None:
                horizon = self.time + counted
            elapsed = horizon - self.time
            if elapsed > 0:
                self.theta += self._phase_gain(elapsed, current)
                self.v2, self.v1 = self._state_at(elapsed, current)
                self.time = horizon
            if quiet:
                self._record_quiet(horizon)
            self._take_flags(horizon)

            if counted is not None:
                self._end_of_count(p)
            elif quiet:
                return
            elif horizon == arrival:
                self._feedback(self.arrivals.pop(0))
            elif horizon == rise:
                self._reference(rise)
            elif horizon == reset:
                self.up = self.down = False
                self.reset_at = None
            elif horizon == fall:
                self.fall_index += 1
            else:
                return

    def _record_quiet(self, until):
        """Edges up to until, recorded in order while the pump is off."""
        while self.arrivals and self.arrivals[0][1] <= until:
            pin, inside = self.arrivals.pop(0)
            self.feedback_edges.append(pin)
            self._due_flag(inside, 1)
        while self.reference_time(self.reference_index) <= until:
            edge = self.reference_time(self.reference_index)
            self.reference_edges.append(edge)
            self.samples.append((edge, self.v2))
            self._due_flag(edge, 0)
            self.reference_index += 1
        while self.reference_time(self.fall_index) + self.period / 2 <= until:
            self.fall_index += 1

    # ------------------------------------------------------------------------------
    # Phase flag
    # ------------------------------------------------------------------------------

    def _due_flag(self, edge, side):
        heapq.heappush(self._flag_due, (edge + self.flag_delay, side))

    def _take_flags(self, until):
        """Samples up to until, taken before the event at until changes UP or DN."""
        while self._flag_due and self._flag_due[0][0] <= until:
            moment, side = heapq.heappop(self._flag_due)
            if side == 0:
                self.flag_late = bool(self.up)
            else:
                self.flag_early = bool(self.down)
            self.flags.append((moment, self.flag_late or self.flag_early))

    def _end_of_count(self, p):
        self.theta = self.next_count
        if self.pending_divide is not None:
            self.divide, self.pending_divide = self.pending_divide, None
        self.next_count = self.theta + self.divide
        edge = self.time + p.fb_delay_s
        self.arrivals.append((edge, max(edge + p.pfd_skew_s, self.time)))
        self.arrivals.sort(key=lambda pair: pair[1])

    def _feedback(self, arrival):
        pin, inside = arrival
        self.feedback_edges.append(pin)
        self._due_flag(inside, 1)
        if self.pump_on and self.bias_on and self.reset_at is None:
            self.down = True
            if self.up:
                self.reset_at = self.time + self.parameters.pfd_reset_s

    def _reference(self, edge):
        self.reference_edges.append(edge)
        self.samples.append((edge, self.v2))
        self._due_flag(edge, 0)
        self.reference_index += 1
        if self.pump_on and self.bias_on and self.reset_at is None:
            self.up = True
            if self.down:
                self.reset_at = self.time + self.parameters.pfd_reset_s
