# ------------------------------------------------------------------------------
# tail.py: ring tail, its control gain and its start
# ------------------------------------------------------------------------------

import os
import sys

import numpy as np

from . import ring, spice
from .measure import MeasureError

# VGM is held at the ring's own average over its cycles in band 13 at V_mid
# with the slow gate at its DC value: the ring start run of this bench at each
# corner, which prints its own as ring_vgm_v (schematic: 0.2417, 0.2196 and
# 0.2677 V at tt, ss and ff).
VGM_HOLD     = {"ss": 0.220, "tt": 0.242, "ff": 0.268}

F_LOW        = 1e3          # Hz, below the slow filter's corner
F_HIGH       = 10e6         # Hz, above it, near the loop's bandwidth
DC_STEP      = 0.010        # V either side of V_mid for the DC slope
T_REF        = 4e-9
SUPPLY_RISE  = 20e-9        # at 1 ns the reference's start-up stopped ngspice with a vanishing step at tt
EN_RISE      = 25e-9        # ring enable after the supply
EDGE_TIME    = 100e-12
BYPASS_END   = EN_RISE + 960 * T_REF   # the last 64 cycles of the start step run with the filter's resistor
START_END    = EN_RISE + 1024 * T_REF
START_STEP   = 2e-9         # largest time step of the start run
RING_BAND    = 13


class BenchError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

def value_at(time, values, at):
    """Linear interpolation of a waveform at one time inside its span."""
    time, values = np.asarray(time, float), np.asarray(values, float)
    if time.shape != values.shape or time.size < 2:
        raise MeasureError("time and values must be equal arrays of two samples or more")
    if not np.all(np.isfinite(values)):
        raise MeasureError("the waveform holds a value that is not finite")
    if not time[0] <= at <= time[-1]:
        raise MeasureError(f"{at:.4g} s lies outside the waveform, {time[0]:.4g} to {time[-1]:.4g} s")
    return float(np.interp(at, time, values))


def gain_ratio(low, high):
    """Tail current per volt of VCTRL at the low frequency over that at the high one."""
    if not low > 0 or not high > 0:
        raise MeasureError(f"the tail's gain must be positive at both frequencies: {low:.4g} and {high:.4g} A/V")
    return low / high


def dc_slope(minus, plus, step=DC_STEP):
    """Central difference of the tail current over VCTRL +- step, in A/V."""
    if not step > 0:
        raise MeasureError("the VCTRL step must be positive")
    slope = (plus - minus) / (2 * step)
    if not slope > 0:
        raise MeasureError(f"the tail current does not rise with VCTRL ({slope:.4g} A/V)")
    return slope


def start_residual_pct(time, current, at, current_dc, slow_dc):
    """Tail current at a time less its DC value, in % of the DC slow current."""
    if not slow_dc > 0:
        raise MeasureError(f"the slow current must be positive, not {slow_dc:.4g} A")
    return (value_at(time, current, at) - current_dc) / slow_dc * 100


def gate_distance_mv(time, gate, at, gate_dc):
    """The slow gate at a time less its DC value, in mV."""
    return (value_at(time, gate, at) - gate_dc) * 1e3


def vgm_hold(process):
    try:
        return VGM_HOLD[process]
    except KeyError:
        raise BenchError(f"no VGM is set for process {process!r}")


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def tail_lines(hold, vdd):
    """The tail with VCTRL at V_mid and VGM held through a zero-volt source, whose current is the tail current."""
    return [
        "xtail vdd 0 en byp vctrl vgm pll_tail",
        f"Bhold gm_drive 0 V = {hold:.4f}*v(vdd)/{vdd:.4f}",
        "Vgm gm_drive vgm 0",
        "Cw_vctrl vctrl 0 {0.15f*wire_scale}",
        "Cw_vgm vgm 0 {0.15f*wire_scale}",
    ]


def gain_deck(hold, vdd):
    """Operating point, DC slope and AC gain of the tail with EN high and BYP low."""
    mid = vdd / 2
    return "\n".join([
        "Vdd vdd 0 {vdd}",
        "Ven en 0 {vdd}",
        "Vbyp byp 0 0",
        f"Vctrl vctrl 0 DC {mid:.4f} AC 1",
        *tail_lines(hold, vdd),
        ".control",
        "option numdgt=12",
        "op",
        "let tail_dc = i(vgm)",
        "let slow_dc = @n.xtail.nt[ids]",
        "let gate_dc = v(xtail.ng)",
        "print tail_dc slow_dc gate_dc",
        f"dc vctrl {mid - DC_STEP:.4f} {mid + DC_STEP:.4f} {DC_STEP:.4f}",
        "let tail_minus = i(vgm)[0]",
        "let tail_plus = i(vgm)[2]",
        "print tail_minus tail_plus",
        f"ac lin 1 {F_LOW:g} {F_LOW:g}",
        "let gain_low = mag(i(vgm))",
        "print gain_low",
        f"ac lin 1 {F_HIGH:g} {F_HIGH:g}",
        "let gain_high = mag(i(vgm))",
        "print gain_high",
        ".endc",
    ])


def start_deck(hold, vdd):
    """Supply up from zero with CF discharged, EN a few ns later, the filter's resistor bypassed until BYPASS_END.

    The edges are PWL corners, which the time step lands on. Smooth edges in B
    sources were stepped over at this run's 2 ns step and stopped it with a time
    step too small at the EN edge.
    """
    return "\n".join([
        f"Vdd vdd 0 PWL(0 0 {SUPPLY_RISE:.4e} {{vdd}})",
        f"Ven en 0 PWL(0 0 {EN_RISE:.4e} 0 {EN_RISE + EDGE_TIME:.4e} {{vdd}})",
        f"Vbyp byp 0 PWL(0 0 {SUPPLY_RISE:.4e} {{vdd}} {BYPASS_END:.4e} {{vdd}} {BYPASS_END + EDGE_TIME:.4e} 0)",
        "Bctrl vctrl 0 V = v(vdd)/2",
        *tail_lines(hold, vdd),
        ".ic v(xtail.NG)=0",
        spice.OPTIONS,
        f".tran {START_STEP / 4:.4e} {START_END:.4e} 0 {START_STEP:.4e}",
    ])


def ring_start_options(gate, drain):
    return f".ic v(xtail.NG)={gate:.6f} v(xtail.ND)={drain:.6f}"


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def main():
    vdd = spice.corner_parameter("vdd")
    process = os.environ.get("SIGNOFF_PROCESS", "")
    hold = vgm_hold(process)
    folder = spice.work_folder()

    # gain from VCTRL at DC, 1 kHz and 10 MHz
    names = ("tail_dc", "slow_dc", "gate_dc", "tail_minus", "tail_plus", "gain_low", "gain_high")
    found = spice.printed_values(spice.run(gain_deck(hold, vdd), "gain", folder), names)
    ratio = gain_ratio(found["gain_low"], found["gain_high"])
    slope = dc_slope(found["tail_minus"], found["tail_plus"])

    # start of bias, tail and filter
    waves, _ = spice.run_waves(start_deck(hold, vdd), "start", ["i(vgm)", "v(xtail.NG)", "v(xtail.ND)"], folder)
    time = waves["time"]
    residual = start_residual_pct(time, waves["i(vgm)"], START_END, found["tail_dc"], found["slow_dc"])
    gate_mv = gate_distance_mv(time, waves["v(xtail.ng)"], START_END, found["gate_dc"])
    bypass_mv = gate_distance_mv(time, waves["v(xtail.ng)"], BYPASS_END, found["gate_dc"])
    gate, drain = (value_at(time, waves[name], START_END) for name in ("v(xtail.ng)", "v(xtail.nd)"))

    # ring started from that state
    speed = ring.PROCESS_SPEED.get(process, 1.0)
    mid = vdd / 2
    frequencies, delay, ring_waves, segments, text = ring.band_frequencies(
        RING_BAND, (mid,), vdd, folder, speed, name="ring_start", start=ring_start_options(gate, drain))
    _, start, end = segments[0]
    inside = (ring_waves["time"] >= start) & (ring_waves["time"] <= end)
    ring_vgm = float(np.mean(ring_waves["v(vgm)"][inside]))

    print(f"vgm_held_v = {hold:.4f}")
    print(f"tail_ma = {found['tail_dc'] * 1e3:.4f}")
    print(f"slow_ma = {found['slow_dc'] * 1e3:.4f}")
    print(f"# tail current per volt of VCTRL: {found['gain_low'] * 1e3:.4f} mA/V at {F_LOW:g} Hz,"
          f" {found['gain_high'] * 1e3:.4f} mA/V at {F_HIGH:g} Hz")
    print(f"vctrl_ratio = {ratio:.5f}")
    print(f"dc_slope_ma_per_v = {slope * 1e3:.4f}")
    print(f"# slow gate {gate_mv:+.4f} mV from its DC value at cycle 1024, {bypass_mv:+.4f} mV at cycle 960"
          f" when the bypass opens; slow current residual {residual:+.5f}%")
    print(f"start_residual_pct = {abs(residual):.5f}")
    print(f"start_gate_mv = {gate_mv:.4f}")
    print(f"# ring in band {RING_BAND} at {mid:.4f} V: {frequencies[round(mid, 4)] / 1e9:.4f} GHz,"
          f" slow gate at its start {spice.slow_gate_start_mv(text):+.4f} mV from its DC value with EN high")
    print(f"ring_start_ns = {delay * 1e9:.4f}")
    print(f"ring_vgm_v = {ring_vgm:.4f}")
    spice.print_cpu_time()
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, ring.BenchError, MeasureError, spice.SimulationError) as error:
        sys.exit(f"tail: {error}")
