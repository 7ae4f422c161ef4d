# ------------------------------------------------------------------------------
# preset.py: bias, preset and release DAC testbench
# ------------------------------------------------------------------------------

import sys

import numpy as np

from . import spice
from .measure import MeasureError, crossings
from .waves import WaveError

SETTLE_S    = 512 * 4e-9
RELEASE_S   = 1024 * 4e-9
LEAK_EDGE   = 0.2
COLD_C      = -40
HOT_C       = 125
START_SHARE = 0.9

DAC_BITS    = 5
DAC_TOP     = (1 << DAC_BITS) - 1
DAC_SHOWN   = (-31, -16, -8, -1, 0, 1, 8, 16, 31)
DAC_BAND    = 1e-3          # V, settling band of the release level
DAC_RUN_S   = 2 * RELEASE_S
WINDOW_GAP  = 0.20          # V from each rail, the control window

# Degeneration of each DAC bit, in ohms before res_scale, as drawn
DAC_OHMS    = (32e3, 16e3, 8e3, 4e3, 2e3)

# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

def read_points(text, names, width):
    """{name: values} from the 'POINT name v1 v2 ...' lines of a log; each of names once, others ignored."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) < 2 or words[0] != "POINT" or words[1] not in names:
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
# Release DAC
# ------------------------------------------------------------------------------

def code_bits(code):
    """{input: 0 or 1} of d0..d4 and dneg for a signed DAC code."""
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not -DAC_TOP <= code <= DAC_TOP:
        raise MeasureError(f"a DAC code is a whole number from {-DAC_TOP} to {DAC_TOP}, not {code!r}")
    bits = {f"d{bit}": abs(int(code)) >> bit & 1 for bit in range(DAC_BITS)}
    bits["dneg"] = int(code < 0)
    return bits


def code_name(code):
    return f"code{code:+d}"


def dac_levels(levels):
    """Codes and volts of {code: V}, which must hold every code from its lowest to its highest."""
    codes = sorted(levels)
    if len(codes) < 3 or codes != list(range(codes[0], codes[-1] + 1)):
        raise MeasureError(f"the DAC levels need three or more consecutive codes, not {codes[:8]}")
    volts = np.array([levels[code] for code in codes], float)
    if not np.all(np.isfinite(volts)):
        raise MeasureError("a DAC level is not finite")
    return codes, volts


def dac_steps(levels, ideal):
    """(slope in V per code, worst step error in %, code that the worst step starts from, monotonic).

    Each step runs from code k to k + 1 and is compared with ideal. The slope is
    the least-squares line through every level.
    """
    if not ideal > 0:
        raise MeasureError(f"the ideal step {ideal:.4g} V is not positive")
    codes, volts = dac_levels(levels)
    steps = np.diff(volts)
    errors = 100 * (steps - ideal) / ideal
    worst = int(np.argmax(np.abs(errors)))
    slope = float(np.polyfit(codes, volts, 1)[0])
    return slope, float(errors[worst]), codes[worst], bool(np.all(steps > 0))


def dac_level_error(levels, ideal):
    """(error in V, code) of the level farthest from V(0) + code * ideal."""
    if not ideal > 0:
        raise MeasureError(f"the ideal step {ideal:.4g} V is not positive")
    codes, volts = dac_levels(levels)
    if 0 not in codes:
        raise MeasureError("the DAC levels hold no code 0")
    errors = volts - volts[codes.index(0)] - np.array(codes) * ideal
    worst = int(np.argmax(np.abs(errors)))
    return float(errors[worst]), codes[worst]


def least_headroom(upper, lower):
    """Smallest of upper - lower over the devices, in mV."""
    upper, lower = np.asarray(upper, float), np.asarray(lower, float)
    if upper.shape != lower.shape or upper.size == 0:
        raise MeasureError("headroom needs as many upper as lower terminal voltages, and one or more")
    if not np.all(np.isfinite(upper)) or not np.all(np.isfinite(lower)):
        raise MeasureError("a terminal voltage is not finite")
    return 1e3 * float(np.min(upper - lower))


def edge_change_pct(reference, edge, ohms=DAC_OHMS):
    """Change of the DAC's current from its drops across the bits' degeneration, in % of the reference."""
    reference, edge, ohms = (np.asarray(values, float) for values in (reference, edge, ohms))
    if not reference.shape == edge.shape == ohms.shape:
        raise MeasureError("the drops must name every bit once")
    if not np.all(np.isfinite(reference)) or not np.all(np.isfinite(edge)) or not np.all(ohms > 0):
        raise MeasureError("a drop is not finite or a resistor not positive")
    before, after = float(np.sum(reference / ohms)), float(np.sum(edge / ohms))
    if not before > 0:
        raise MeasureError(f"the DAC's reference current {before:.3g} A is not positive")
    return 100 * (after - before) / before


def settle_time(time, volts, start, final, band=DAC_BAND):
    """Seconds from start until volts stays within band of final, linearly interpolated."""
    time, volts = np.asarray(time, float), np.asarray(volts, float)
    if time.shape != volts.shape or time.size < 2 or not np.all(np.diff(time) > 0):
        raise MeasureError("time and volts must be equal arrays with time rising")
    if not np.all(np.isfinite(volts)) or not np.isfinite(final) or not band > 0:
        raise MeasureError("the settling wave, its final value and its band must be finite")
    if not time[0] <= start < time[-1]:
        raise MeasureError(f"{start:.4g} s lies outside the waveform, {time[0]:.4g} to {time[-1]:.4g} s")
    over = np.abs(volts - final) - band
    if over[-1] > 0:
        raise MeasureError(f"the wave ends {1e3 * (volts[-1] - final):.3f} mV from its final value, outside the band")
    outside = np.flatnonzero((over > 0) & (time >= start))
    if outside.size == 0:
        raise MeasureError("the wave never leaves the band after the start, so no step was seen")
    last = outside[-1]
    share = over[last] / (over[last] - over[last + 1])
    return float(time[last] + (time[last + 1] - time[last]) * share - start)


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def fixture(vdd, en_bias, en_preset, sel_lo, sel_hi, hold=None, dac=None):
    """Cells, drivers, IBN_CP load and loop filter; each logic input is a PWL through two inverters.

    dac gives the waves of d0..d4 and dneg by name; those it leaves out stay low.
    """
    def driver(name, wave):
        return (f"V{name} {name}_src 0 {wave}\n"
                f"Xd{name}a {name}_src {name}_bar vdd 0 bench_inverter\n"
                f"Xd{name}b {name}_bar {name} vdd 0 bench_inverter\n"
                f"Cw{name}a {name}_bar 0 {{0.15f*wire_scale}}\n"
                f"Cw{name}b {name} 0 {{0.15f*wire_scale}}")

    inputs = [f"d{bit}" for bit in range(DAC_BITS)] + ["dneg"]
    dac = dict(dac or {})
    unknown = sorted(set(dac) - set(inputs))
    if unknown:
        raise MeasureError(f"the preset has no DAC input {', '.join(unknown)}")
    drivers = "\n".join(driver(name, dac.get(name, level(False, vdd))) for name in inputs)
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
{drivers}

* bias, with IBN_CP into a diode like the pump input
Xbias vdd 0 en_b ibn_cp ibn_pre pll_bias
Vmeas vdd cp_top 0
Rcp cp_top cp_src {{3k*res_scale}}
Ncp ibn_cp ibn_cp cp_src vdd pmos_lvt l=2u nfin=256
Cwcp ibn_cp 0 {{0.15f*wire_scale}}
Cwcs cp_src 0 {{0.15f*wire_scale}}

* preset and loop filter
Xpreset vdd 0 ibn_pre en_p sel_lo sel_hi d0 d1 d2 d3 d4 dneg vctrl pll_preset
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
    """Preset disabled with VCTRL held at each edge of the window, at code 0 and at the far code, then the bias disabled."""
    body = fixture(vdd, level(True, vdd), level(False, vdd), level(False, vdd), level(False, vdd), hold=LEAK_EDGE)
    control = [".control", "op", "let il = i(vhold)", "echo POINT leak_low $&il",
               f"alter vhold dc={vdd - LEAK_EDGE}", "op", "let il = i(vhold)", "echo POINT leak_high $&il"]

    # DAC set while disabled, pushing away from the held edge
    for name, code, hold in (("dac_leak_low", DAC_TOP, LEAK_EDGE), ("dac_leak_high", -DAC_TOP, vdd - LEAK_EDGE)):
        control += bit_lines(code, vdd)
        control += [f"alter vhold dc={hold}", "op", "let il = i(vhold)", f"echo POINT {name} $&il"]
    control += bit_lines(0, vdd)

    control += ["alter ven_b dc=0", "op", "let io = i(vmeas)", "echo POINT bias_off $&io", ".endc"]
    return body + "\n".join(control) + "\n"


def start_deck(vdd):
    """Bias enabled at 20 ns; the preset stays enabled so that VCTRL has a DC path."""
    edge = f"PWL(0 0 20n 0 20.02n {vdd})"
    body = fixture(vdd, edge, level(True, vdd), level(False, vdd), level(False, vdd))
    return body + ".tran 10p 220n 0 50p\n"


def settle_deck(vdd):
    edge = f"PWL(0 0 20n 0 20.02n {vdd})"
    body = fixture(vdd, level(True, vdd), level(True, vdd), edge, level(False, vdd))
    return body + f".tran 1n {20e-9 + SETTLE_S + 100e-9:.4g} 0 2n\n"


def bit_lines(code, vdd):
    return [f"alter v{name} dc={vdd if on else 0}" for name, on in code_bits(code).items()]


def drops(nodes, name):
    """Control lines that echo one POINT of the differences between node pairs."""
    lines = [f"let h{index} = v({high})" + (f" - v({low})" if low else "") for index, (high, low) in enumerate(nodes)]
    return lines + [f"echo POINT {name} " + " ".join(f"$&h{index}" for index in range(len(nodes)))]


SOURCES = [(f"xpreset.spd{bit}", f"xpreset.tpd{bit}") for bit in range(DAC_BITS)]
SINKS   = [(f"xpreset.tnd{bit}", f"xpreset.snd{bit}") for bit in range(DAC_BITS)]
FEEDS   = [("vdd", f"xpreset.spd{bit}") for bit in range(DAC_BITS)]
RETURNS = [(f"xpreset.snd{bit}", None) for bit in range(DAC_BITS)]


def dac_deck(vdd):
    """Preset enabled on the loaded filter at every DAC code, with the drain-source voltages of the
    sources at the top code and of the sinks at the bottom code.

    VCTRL is echoed less VDD/2, because echo keeps six digits.
    """
    body = fixture(vdd, level(True, vdd), level(True, vdd), level(False, vdd), level(False, vdd))
    control = [".control"]
    for code in range(-DAC_TOP, DAC_TOP + 1):
        control += bit_lines(code, vdd)
        control += ["op", f"let vc = v(vctrl) - {vdd / 2}", f"echo POINT {code_name(code)} $&vc"]
        if code == DAC_TOP:
            control += drops(SOURCES, "source_vds")
        elif code == -DAC_TOP:
            control += drops(SINKS, "sink_vds")
    control.append(".endc")
    return body + "\n".join(control) + "\n"


def edge_deck(vdd, v_mid):
    """Top code with VCTRL held at V_mid and at the window's upper edge, then the bottom code at V_mid
    and at the lower edge: the drops across the bits' degeneration give their currents.

    With VCTRL held at V_mid the switch carries the DAC's whole current, and MID
    sits 10 to 12 mV beyond VCTRL (tt, ss). At the window's edge the divider takes
    that current and MID is within 1 mV of VCTRL.
    """
    body = fixture(vdd, level(True, vdd), level(True, vdd), level(False, vdd), level(False, vdd), hold=v_mid)
    control = [".control", *bit_lines(DAC_TOP, vdd), "op", *drops(FEEDS, "source_mid"),
               f"alter vhold dc={vdd - WINDOW_GAP}", "op", *drops(FEEDS, "source_edge"),
               *bit_lines(-DAC_TOP, vdd), f"alter vhold dc={v_mid}", "op", *drops(RETURNS, "sink_mid"),
               f"alter vhold dc={WINDOW_GAP}", "op", *drops(RETURNS, "sink_edge"), ".endc"]
    return body + "\n".join(control) + "\n"


def dac_settle_deck(vdd, code):
    """Preset enabled at code 0 on the loaded filter, stepped to code at 20 ns."""
    edge = f"PWL(0 0 20n 0 20.02n {vdd})"
    dac = {name: edge for name, on in code_bits(code).items() if on}
    body = fixture(vdd, level(True, vdd), level(True, vdd), level(False, vdd), level(False, vdd), dac=dac)
    return body + f".tran 1n {20e-9 + DAC_RUN_S:.4g} 0 2n\n"


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

def dac_settling(vdd, code, final):
    """Seconds from the DAC's step to code until VCTRL stays within DAC_BAND of final."""
    name = "settle_up" if code > 0 else "settle_down"
    waves, _ = spice.run_waves(dac_settle_deck(vdd, code), name, ["v(d4)", "v(vctrl)"])
    stepped = crossings(waves["time"], waves["v(d4)"], vdd / 2, "rise")
    if stepped.size != 1:
        raise MeasureError(f"{name}: expected one D4 edge, found {stepped.size}")
    return settle_time(waves["time"], waves["v(vctrl)"], stepped[0], final)


def main():
    vdd = spice.corner_parameter("vdd")

    # trim levels, bias and switch
    points = read_points(spice.run(points_deck(vdd), "points"), ["mid", "lo", "hi", "cold", "hot"], 2)
    v_mid, v_lo, v_hi = (vdd / 2 + points[name][0] for name in ("mid", "lo", "hi"))
    ibias = points["mid"][1]
    step_mv, offset_mv = preset_levels(v_mid, v_lo, v_hi, vdd)
    drift = drift_pct(points["cold"][1], points["hot"][1])

    names = ["leak_low", "leak_high", "dac_leak_low", "dac_leak_high", "bias_off"]
    leaks = read_points(spice.run(leak_deck(vdd), "leak"), names, 1)
    leak_na = worst_leak([leaks["leak_low"][0], leaks["leak_high"][0]])
    dac_leak_na = worst_leak([leaks["dac_leak_low"][0], leaks["dac_leak_high"][0]])
    off_na = worst_leak(leaks["bias_off"])

    waves, _ = spice.run_waves(start_deck(vdd), "start", ["v(en_b)", "i(vmeas)"])
    start_s = start_time(waves["time"], waves["v(en_b)"], waves["i(vmeas)"], ibias, vdd)

    waves, _ = spice.run_waves(settle_deck(vdd), "settle", ["v(sel_lo)", "v(vctrl)"])
    selected = crossings(waves["time"], waves["v(sel_lo)"], vdd / 2, "rise")
    if selected.size != 1:
        raise MeasureError(f"expected one SEL_LO edge, found {selected.size}")
    settle_mv = 1e3 * abs(value_at(waves["time"], waves["v(vctrl)"], selected[0] + SETTLE_S) - v_lo)

    # release DAC levels and headroom
    codes = range(-DAC_TOP, DAC_TOP + 1)
    text = spice.run(dac_deck(vdd), "dac")
    found = read_points(text, [code_name(code) for code in codes], 1)
    levels = {code: vdd / 2 + found[code_name(code)][0] for code in codes}
    found |= read_points(text, ["source_vds", "sink_vds"], DAC_BITS)
    ideal = (v_hi - v_lo) / 32
    slope, step_error, step_code, monotonic = dac_steps(levels, ideal)
    level_error, level_code = dac_level_error(levels, ideal)
    source_mv = least_headroom(found["source_vds"], np.zeros(DAC_BITS))
    sink_mv = least_headroom(found["sink_vds"], np.zeros(DAC_BITS))

    edges = read_points(spice.run(edge_deck(vdd, v_mid), "edge"),
                        ["source_mid", "source_edge", "sink_mid", "sink_edge"], DAC_BITS)
    source_edge = edge_change_pct(edges["source_mid"], edges["source_edge"])
    sink_edge = edge_change_pct(edges["sink_mid"], edges["sink_edge"])

    # release step on the loaded filter
    settle_up = dac_settling(vdd, DAC_TOP, levels[DAC_TOP])
    settle_down = dac_settling(vdd, -DAC_TOP, levels[-DAC_TOP])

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
        *((f"dac_level_{'m' if code < 0 else 'p'}{abs(code):02d}", levels[code]) for code in DAC_SHOWN),
        ("dac_ideal_step_mv", 1e3 * ideal),
        ("dac_step_mv", 1e3 * slope),
        ("dac_gain_error_pct", 100 * (slope - ideal) / ideal),
        ("dac_step_error_pct", step_error),
        ("dac_step_error_code", step_code),
        ("dac_monotonic", int(monotonic)),
        ("dac_level_error_mv", 1e3 * level_error),
        ("dac_level_error_code", level_code),
        ("dac_source_vds_mv", source_mv),
        ("dac_sink_vds_mv", sink_mv),
        ("dac_source_edge_pct", source_edge),
        ("dac_sink_edge_pct", sink_edge),
        ("dac_settle_up_ns", 1e9 * settle_up),
        ("dac_settle_down_ns", 1e9 * settle_down),
        ("dac_leak_na", dac_leak_na),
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
