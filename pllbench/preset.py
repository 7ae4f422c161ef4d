# ------------------------------------------------------------------------------
# preset.py: bias and preset voltage testbench
# ------------------------------------------------------------------------------

import sys

import numpy as np

from . import spice
from .measure import MeasureError, crossings
from .waves import WaveError

SETTLE_S    = 512 * 4e-9
LEAK_EDGE   = 0.2
COLD_C      = -40
HOT_C       = 125
START_SHARE = 0.9


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

def read_points(text, names, width):
    """{name: values} from the 'POINT name v1 v2 ...' lines of a log; each name once."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) < 2 or words[0] != "POINT":
            continue
        name, values = words[1], words[2:]
        if name in found:
            raise MeasureError(f"point {name} appears twice")
        if len(values) != width:
            raise MeasureError(f"point {name} holds {len(values)} values, not {width}")
        try:
            found[name] = [float(value) for value in values]
        except ValueError:
            raise MeasureError(f"point {name} holds an unreadable value: {' '.join(values)[:60]}")
        if not all(np.isfinite(found[name])):
            raise MeasureError(f"point {name} holds a value that is not finite")
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"no point {', '.join(missing)} in the log")
    return found


def preset_levels(v_mid, v_lo, v_hi, vdd):
    """Half the preset span and the offset of V_mid from VDD/2, both in mV."""
    if not v_lo < v_mid < v_hi:
        raise MeasureError(f"presets out of order: lo {v_lo:.4f} V, mid {v_mid:.4f} V, hi {v_hi:.4f} V")
    if not 0 < v_mid < vdd:
        raise MeasureError(f"V_mid {v_mid:.4f} V lies outside the supply {vdd:.3f} V")
    return 1e3 * (v_hi - v_lo) / 2, 1e3 * (v_mid - vdd / 2)


def worst_leak(currents):
    """Largest magnitude of the leakage currents, in nA."""
    values = np.asarray(currents, float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("no finite leakage current to compare")
    return 1e9 * float(np.max(np.abs(values)))


def drift_pct(cold, hot):
    """Change from the cold to the hot value, in % of the cold value."""
    if not cold > 0 or not hot > 0:
        raise MeasureError(f"bias current must be positive at both ends: {cold:.3g} A, {hot:.3g} A")
    return 100 * (hot - cold) / cold


def start_time(time, enable, current, final, vdd):
    """Seconds from the enable's rising mid-supply crossing to the last rise through 90% of final."""
    if not final > 0:
        raise MeasureError(f"final current {final:.3g} A is not positive")
    rises = crossings(time, enable, vdd / 2, "rise")
    if rises.size != 1:
        raise MeasureError(f"expected one enable edge, found {rises.size}")
    current = np.asarray(current, float)
    if abs(current[-1] - final) > 0.02 * final:
        raise MeasureError(f"current ends at {current[-1]:.4g} A, not within 2% of {final:.4g} A")
    reached = crossings(time, current, START_SHARE * final, "rise")
    reached = reached[reached >= rises[0]]
    if reached.size == 0:
        raise MeasureError("the current never rises through 90% of its final value after the enable")
    return float(reached[-1] - rises[0])


def value_at(time, volts, at):
    """Linear interpolation of a waveform at one time inside its span."""
    time = np.asarray(time, float)
    if not time[0] <= at <= time[-1]:
        raise MeasureError(f"{at:.4g} s lies outside the waveform, {time[0]:.4g} to {time[-1]:.4g} s")
    return float(np.interp(at, time, volts))


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def fixture(vdd, en_bias, en_preset, sel_lo, sel_hi, hold=None):
    """Cells, drivers, IBN_CP load and loop filter; each logic input is a PWL through two inverters."""
    def driver(name, wave):
        return (f"V{name} {name}_src 0 {wave}\n"
                f"Xd{name}a {name}_src {name}_bar vdd 0 bench_inverter\n"
                f"Xd{name}b {name}_bar {name} vdd 0 bench_inverter\n"
                f"Cw{name}a {name}_bar 0 {{0.15f*wire_scale}}\n"
                f"Cw{name}b {name} 0 {{0.15f*wire_scale}}")

    vctrl = f"Vhold vctrl 0 {hold}" if hold is not None else "* VCTRL free"
    return f"""
.subckt bench_inverter in out vdd vss
Np out in vdd vdd pmos_lvt l=20n nfin=2
Nn out in vss vss nmos_lvt l=20n nfin=2
.ends bench_inverter

Vdd vdd 0 {{vdd}}
{driver("en_b", en_bias)}
{driver("en_p", en_preset)}
{driver("sel_lo", sel_lo)}
{driver("sel_hi", sel_hi)}

* bias, with IBN_CP into a diode like the pump input
Xbias vdd 0 en_b ibn_cp ibn_pre pll_bias
Vmeas vdd cp_top 0
Rcp cp_top cp_src {{3k*res_scale}}
Ncp ibn_cp ibn_cp cp_src vdd pmos_lvt l=2u nfin=256
Cwcp ibn_cp 0 {{0.15f*wire_scale}}
Cwcs cp_src 0 {{0.15f*wire_scale}}

* preset and loop filter
Xpreset vdd 0 ibn_pre en_p sel_lo sel_hi vctrl pll_preset
Rlf vctrl lf_mid {{4k*res_scale}}
C1lf lf_mid 0 {{72p*cap_scale}}
C2lf vctrl 0 {{1.8p*cap_scale}}
Cwvc vctrl 0 {{0.15f*wire_scale}}
Cwlf lf_mid 0 {{0.15f*wire_scale}}
{vctrl}
"""


def level(on, vdd):
    return f"DC {vdd if on else 0}"


def points_deck(vdd):
    """Operating points at the corner, then the bias current at both temperature ends.

    VCTRL is echoed less VDD/2, because echo keeps six digits.
    """
    body = fixture(vdd, level(True, vdd), level(True, vdd), level(False, vdd), level(False, vdd))
    high, low, half = f"{vdd}", "0", f"{vdd / 2}"
    control = f"""
.control
op
let vc = v(vctrl) - {half}
let ib = i(vmeas)
echo POINT mid $&vc $&ib
alter vsel_lo dc={high}
op
let vc = v(vctrl) - {half}
let ib = i(vmeas)
echo POINT lo $&vc $&ib
alter vsel_lo dc={low}
alter vsel_hi dc={high}
op
let vc = v(vctrl) - {half}
let ib = i(vmeas)
echo POINT hi $&vc $&ib
alter vsel_hi dc={low}
set temp = {COLD_C}
op
let vc = v(vctrl) - {half}
let ib = i(vmeas)
echo POINT cold $&vc $&ib
set temp = {HOT_C}
op
let vc = v(vctrl) - {half}
let ib = i(vmeas)
echo POINT hot $&vc $&ib
.endc
"""
    return body + control


def leak_deck(vdd):
    """Preset disabled with VCTRL held at each edge of the window, then the bias disabled."""
    body = fixture(vdd, level(True, vdd), level(False, vdd), level(False, vdd), level(False, vdd), hold=LEAK_EDGE)
    control = f"""
.control
op
let il = i(vhold)
echo POINT leak_low $&il
alter vhold dc={vdd - LEAK_EDGE}
op
let il = i(vhold)
echo POINT leak_high $&il
alter ven_b dc=0
op
let io = i(vmeas)
echo POINT bias_off $&io
.endc
"""
    return body + control


def start_deck(vdd):
    """Bias enabled at 20 ns; the preset stays enabled so that VCTRL has a DC path."""
    edge = f"PWL(0 0 20n 0 20.02n {vdd})"
    body = fixture(vdd, edge, level(True, vdd), level(False, vdd), level(False, vdd))
    return body + ".tran 10p 220n 0 50p\n"


def settle_deck(vdd):
    edge = f"PWL(0 0 20n 0 20.02n {vdd})"
    body = fixture(vdd, level(True, vdd), level(True, vdd), edge, level(False, vdd))
    return body + f".tran 1n {20e-9 + SETTLE_S + 100e-9:.4g} 0 2n\n"


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

def main():
    vdd = spice.corner_parameter("vdd")

    points = read_points(spice.run(points_deck(vdd), "points"), ["mid", "lo", "hi", "cold", "hot"], 2)
    v_mid, v_lo, v_hi = (vdd / 2 + points[name][0] for name in ("mid", "lo", "hi"))
    ibias = points["mid"][1]
    step_mv, offset_mv = preset_levels(v_mid, v_lo, v_hi, vdd)
    drift = drift_pct(points["cold"][1], points["hot"][1])

    leaks = read_points(spice.run(leak_deck(vdd), "leak"), ["leak_low", "leak_high", "bias_off"], 1)
    leak_na = worst_leak([leaks["leak_low"][0], leaks["leak_high"][0]])
    off_na = worst_leak(leaks["bias_off"])

    waves, _ = spice.run_waves(start_deck(vdd), "start", ["v(en_b)", "i(vmeas)"])
    start_s = start_time(waves["time"], waves["v(en_b)"], waves["i(vmeas)"], ibias, vdd)

    waves, _ = spice.run_waves(settle_deck(vdd), "settle", ["v(sel_lo)", "v(vctrl)"])
    selected = crossings(waves["time"], waves["v(sel_lo)"], vdd / 2, "rise")
    if selected.size != 1:
        raise MeasureError(f"expected one SEL_LO edge, found {selected.size}")
    settle_mv = 1e3 * abs(value_at(waves["time"], waves["v(vctrl)"], selected[0] + SETTLE_S) - v_lo)

    figures = [
        ("v_mid", v_mid),
        ("v_lo", v_lo),
        ("v_hi", v_hi),
        ("preset_step_mv", step_mv),
        ("preset_offset_mv", offset_mv),
        ("preset_settle_mv", settle_mv),
        ("preset_leak_na", leak_na),
        ("ibias_ua", 1e6 * ibias),
        ("ibias_ir_drift_pct", drift),
        ("bias_start_ns", 1e9 * start_s),
        ("bias_off_na", off_na),
    ]
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    spice.print_cpu_time()
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, MeasureError, WaveError) as error:
        sys.exit(f"preset: {error}")
