# ------------------------------------------------------------------------------
# blocks.py: block simulations that parameterise the loop model
# ------------------------------------------------------------------------------

import math
import os
import re

import numpy as np

from pllmodel.parameters import BANDS, BITS, Parameters

from . import counter, pump, ring, spice
from .measure import MeasureError

OPTIONS = spice.OPTIONS

PUMP_STEP      = 0.01       # V, pump sweep
WINDOW_GAP     = 0.20       # V from each rail, the control window
MARGIN_RUNGS   = (1.0, 1.25)
MARGIN_RATIOS  = (8, 12, 16)  # the counter bench runs every N; these span the reload patterns
INJECTION      = 1e-6       # A into VCTRL for the presets' source resistance
DAC_CODES      = (-31, -16, -8, 0, 8, 16, 31)
DAC_BITS       = 5
FILTER_POINTS  = (1e3, 1e6, 1e11)


class BlockError(RuntimeError):
    pass


def ring_levels(vdd):
    """Control voltages of the ring curves: the window's ends, its quarter points, which the presets lie near, and V_mid."""
    low, high, mid = WINDOW_GAP, vdd - WINDOW_GAP, vdd / 2
    return [low, (low + mid) / 2, mid, (mid + high) / 2, high]


# ------------------------------------------------------------------------------
# Ring
# ------------------------------------------------------------------------------

def ring_curves(vdd, folder, bands=range(BANDS), levels=None, top_band=BANDS - 1, options=OPTIONS, tag="model"):
    """({band: [f at each level]}, levels, f of top_band with VCTRL at VDD, or None without a top_band)."""
    levels = levels or ring_levels(vdd)
    speed = ring.PROCESS_SPEED.get(os.environ.get("SIGNOFF_PROCESS", "ss"), 1.0)
    curves, top, gates = {}, None, []
    for band in bands:
        run = list(levels) + ([vdd] if band == top_band else [])
        found, *_, text = ring.band_frequencies(band, run, vdd, folder, speed, name=f"{tag}_band{band:02d}",
                                                options=options)
        gates.append(spice.slow_gate_start_mv(text))
        curves[band] = [found[round(volts, 4)] for volts in levels]
        if band == top_band:
            top = found[round(vdd, 4)]
        if np.any(np.diff(curves[band]) <= 0):
            raise BlockError(f"band {band}: the ring's frequency does not rise with VCTRL: {np.round(curves[band], -6)}")
    print(f"# {tag} ring runs: slow gate at the start {ring.largest_magnitude(gates):+.4f} mV from its DC value"
          f" with EN high, largest of {len(gates)}", flush=True)
    return curves, list(levels), top


# ------------------------------------------------------------------------------
# Pump, presets and filter
# ------------------------------------------------------------------------------

def pump_deck(vdd, options=OPTIONS):
    """Pump with its bias and the disabled presets on VCTRL, swept by a source, for each bit alone."""
    inputs = ("up", "upb", "dn", "dnb", "en")
    body = [
        pump.DRIVER,
        "Vdd vdd 0 {vdd}",
        "Vbias_en bias_en 0 {vdd}",
        "Vpreset_en preset_en 0 0",
        "Xbias vdd 0 bias_en ibn ibn_pre pll_bias",
        "Xpreset vdd 0 ibn_pre preset_en 0 0 0 0 0 0 0 0 vctrl pll_preset",
        *(f"V{name} {name}_src 0 0\nX{name} vdd 0 {name}_src {name} bench_drive" for name in inputs),
        pump.code_lines(0, vdd),
        "Xcp vdd 0 up upb dn dnb en t0 t1 t2 t3 t4 ibn vctrl pll_cp",
        f"Vctrl vctrl 0 {vdd / 2}",
        pump.wire("bias_en", "preset_en", "ibn", "ibn_pre", *inputs, "t0", "t1", "t2", "t3", "t4", "vctrl"),
        options,
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
    ]
    states = {"up": dict(up=vdd, upb=0, dn=0, dnb=vdd, en=vdd), "dn": dict(up=0, upb=vdd, dn=vdd, dnb=0, en=vdd),
              "idle": dict(up=0, upb=vdd, dn=0, dnb=vdd, en=vdd), "off": dict(up=0, upb=vdd, dn=0, dnb=vdd, en=0)}
    cases = []
    for name, code in [(f"{state}{bit}", 1 << bit) for bit in range(BITS) for state in ("up", "dn")] + \
                      [("idle", (1 << BITS) - 1), ("off", (1 << BITS) - 1)]:
        levels = states[re.sub(r"\d", "", name)] | {f"t{bit}": vdd if code >> bit & 1 else 0.0 for bit in range(BITS)}
        body += [f"alter v{node} = {level}" for node, level in levels.items()]
        body += [f"dc vctrl 0 {vdd:.6f} {PUMP_STEP}", f"wrdata {name}.dat i(vctrl)"]
        cases.append(name)
    body.append(".endc")
    return "\n".join(body), cases


def pump_tables(vdd, folder, options=OPTIONS, tag="model"):
    """Sweep volts, UP and DN magnitude of each bit, and the leakage into VCTRL enabled and disabled."""
    body, cases = pump_deck(vdd, options)
    for case in cases:
        (folder / f"{case}.dat").unlink(missing_ok=True)
    spice.run(body, f"{tag}_pump", folder)
    sweeps = {}
    for case in cases:
        data = pump.read_sweep(folder / f"{case}.dat", ["i(vctrl)"])
        sweeps[case] = (data["sweep"], data["i(vctrl)"])
    volts = sweeps["idle"][0]
    if any(sweeps[case][0].shape != volts.shape or np.any(sweeps[case][0] != volts) for case in cases):
        raise BlockError("the pump sweeps do not share one grid")

    # The sweep source takes what the pump sources into VCTRL.
    into = {case: amps for case, (_, amps) in sweeps.items()}
    up = [into[f"up{bit}"] - into["idle"] for bit in range(BITS)]
    down = [into["idle"] - into[f"dn{bit}"] for bit in range(BITS)]
    middle = int(np.argmin(np.abs(volts - vdd / 2)))
    for bit in range(BITS):
        if not up[bit][middle] > 0 or not down[bit][middle] > 0:
            raise BlockError(f"pump bit {bit} gives no UP or DN current at V_mid")
    return volts, np.array(up), np.array(down), into["idle"], into["off"]


def preset_deck(options=OPTIONS):
    """Presets on their own loaded filter; the mid one twice, once with a current into VCTRL."""
    lines = ["Vdd vdd 0 {vdd}", "Ven en 0 {vdd}", "Vhigh high 0 {vdd}", "Vlow low 0 0"]
    selections = {"mid": ("low", "low"), "lo": ("high", "low"), "hi": ("low", "high"), "load": ("low", "low")}
    for name, (select_lo, select_hi) in selections.items():
        lines += preset_copy(name, f"{select_lo} {select_hi} 0 0 0 0 0 0")
    lines += [f"Iload 0 vctrl_load {INJECTION:.3e}", options, ".op", ".control", "run",
              *[f"print v(vctrl_{name})" for name in selections], ".endc"]
    return "\n".join(lines), list(selections)


def preset_copy(name, inputs):
    """Bias, disabled pump, preset with the given select and DAC inputs, and filter, as one copy."""
    return [f"xbias_{name} vdd 0 en ibn_cp_{name} ibn_pre_{name} pll_bias",
            f"xcp_{name} vdd 0 0 vdd 0 vdd 0 0 0 0 0 0 ibn_cp_{name} vctrl_{name} pll_cp",
            f"xpreset_{name} vdd 0 ibn_pre_{name} en {inputs} vctrl_{name} pll_preset",
            f"xlf_{name} vctrl_{name} 0 pll_lf",
            f"Cwire_{name} vctrl_{name} 0 {{0.15f*wire_scale}}"]


def read_vctrl(text, names):
    """{name: V} of the 'v(vctrl_name) = value' lines of an operating-point log."""
    found = {}
    for name in names:
        match = re.search(rf"(?m)^v\(vctrl_{name}\)\s*=\s*([-+0-9.eE]+)\s*$", text)
        if not match:
            raise BlockError(f"no operating point for the {name} preset")
        try:
            found[name] = float(match[1])
        except ValueError:
            raise BlockError(f"the {name} preset reads {match[1][:30]!r}")
        if not math.isfinite(found[name]):
            raise BlockError(f"the {name} preset is not finite")
    return found


def preset_levels(folder, options=OPTIONS, tag="model"):
    """(V_mid, V_lo, V_hi, source resistance of the mid preset)."""
    body, names = preset_deck(options)
    found = read_vctrl(spice.run(body, f"{tag}_presets", folder), names)
    resistance = (found["load"] - found["mid"]) / INJECTION
    if not resistance > 0:
        raise BlockError(f"the preset's source resistance reads {resistance:.4g} ohm")
    return found["mid"], found["lo"], found["hi"], resistance


def dac_name(code):
    return f"{'m' if code < 0 else 'p'}{abs(code):02d}"


def preset_dac_deck(options=OPTIONS, codes=DAC_CODES):
    """The release DAC at each code, one copy of preset and loaded filter a code, both selects low."""
    if len(set(codes)) != len(codes):
        raise BlockError(f"a DAC code is named twice: {codes}")
    lines = ["Vdd vdd 0 {vdd}", "Ven en 0 {vdd}", "Vhigh high 0 {vdd}", "Vlow low 0 0"]
    for code in codes:
        if isinstance(code, bool) or not isinstance(code, int) or not -(1 << DAC_BITS) < code < 1 << DAC_BITS:
            raise BlockError(f"a DAC code is a whole number from -31 to 31, not {code!r}")
        bits = ["high" if abs(code) >> bit & 1 else "low" for bit in range(DAC_BITS)]
        lines += preset_copy(dac_name(code), f"low low {' '.join(bits)} {'high' if code < 0 else 'low'}")
    lines += [options, ".op", ".control", "run", *[f"print v(vctrl_{dac_name(code)})" for code in codes], ".endc"]
    return "\n".join(lines)


def dac_volts(text, codes=DAC_CODES):
    """{code: V} from the DAC deck's log; the levels must rise with the code."""
    found = read_vctrl(text, [dac_name(code) for code in codes])
    levels = {code: found[dac_name(code)] for code in sorted(codes)}
    volts = list(levels.values())
    if any(high <= low for low, high in zip(volts, volts[1:])):
        raise BlockError(f"the DAC levels do not rise with the code: {levels}")
    return levels


def preset_dac_levels(folder, options=OPTIONS, tag="model", codes=DAC_CODES):
    """{code: V} of the release DAC on the loaded filter at this corner, for each of codes."""
    return dac_volts(spice.run(preset_dac_deck(options, codes), f"{tag}_preset_dac", folder), codes)


def filter_deck(options=OPTIONS):
    lines = ["xlf vctrl 0 pll_lf", "Iac 0 vctrl dc 0 ac 1", options, ".control"]
    for index, point in enumerate(FILTER_POINTS):
        lines += [f"ac lin 1 {point:.4e} {point:.4e}", "let zr = real(v(vctrl))", "let zi = imag(v(vctrl))",
                  f'echo "filter_{index}: $&zr $&zi"']
    lines.append(".endc")
    return "\n".join(lines)


def impedances(text):
    """Complex impedance at each of FILTER_POINTS from the filter deck's log."""
    found = []
    for index in range(len(FILTER_POINTS)):
        match = re.search(rf"(?m)^filter_{index}:\s*([-+0-9.eE]+)\s+([-+0-9.eE]+)\s*$", text)
        if not match:
            raise BlockError(f"the filter run printed no impedance at {FILTER_POINTS[index]:.3g} Hz")
        found.append(complex(float(match[1]), float(match[2])))
    return found


def filter_values(points, values):
    """(R, C1, C2) of R + C1 in shunt with C2, from the admittance at a low and a high frequency.

    The middle point is left to check the topology: its impedance must agree within 0.1%.
    """
    (low, middle, high), (z_low, z_middle, z_high) = points, values
    y_low, y_high = 1 / z_low, 1 / z_high
    if not y_high.real > 0:
        raise BlockError(f"the filter has no series resistance ({z_high:.4g} ohm at {high:.3g} Hz)")
    total = y_low.imag / (2 * math.pi * low)
    resistance = 1 / y_high.real
    c2 = y_high.imag / (2 * math.pi * high)
    c1 = total - c2
    if not (resistance > 0 and c1 > 0 and c2 > 0):
        raise BlockError(f"the filter reads R {resistance:.4g}, C1 {c1:.4g}, C2 {c2:.4g}")
    s = 2j * math.pi * middle
    expected = 1 / (s * c2 + 1 / (resistance + 1 / (s * c1)))
    if abs(expected - z_middle) > 1e-3 * abs(z_middle):
        raise BlockError(f"the filter is not R + C1 in shunt with C2: {z_middle:.4g} ohm against {expected:.4g} at {middle:.3g} Hz")
    return resistance, c1, c2


def filter_parameters(folder, options=OPTIONS, tag="model"):
    return filter_values(FILTER_POINTS, impedances(spice.run(filter_deck(options), f"{tag}_filter", folder)))


# ------------------------------------------------------------------------------
# Counter and phase detector
# ------------------------------------------------------------------------------

def margin_run(ratio, top_hz):
    """Highest passing rung of one counter run over MARGIN_RUNGS times top_hz, and its first FB latency."""
    frequencies = [top_hz * rung for rung in MARGIN_RUNGS]
    periods, rungs = counter.schedule(ratio, frequencies, min(counter.F_SETTLE, frequencies[0]))
    _, clock, fb = counter.simulate(ratio, periods, f"model_margin_n{ratio}")
    verdicts = counter.period_verdicts(clock, fb, ratio, ratio - 1, counter.PERIODS * len(frequencies))
    delivered = counter.clock_delivered(periods, clock, counter.SOURCE_DELAY)
    for rung, (_, last) in enumerate(rungs):
        if delivered < last + 2:
            verdicts[rung * counter.PERIODS:] = False
            break
    latency = float(fb[0] - clock[ratio - 1]) if fb.size else None
    return counter.highest_pass(frequencies, verdicts), latency


def counter_margin(top_hz):
    """(share, ratio, delay): the highest rung over top_hz divided right at each of MARGIN_RATIOS, as a
    multiple of top_hz, the N that sets it, and the CLK0-to-FB delay of the counter at N = 16.

    The share is a lower bound of f_max / top_hz, at the resolution of MARGIN_RUNGS.
    """
    worst, ratio_of_worst, delay = math.inf, None, None
    for ratio in MARGIN_RATIOS:
        best, latency = margin_run(ratio, top_hz)
        share = 0.0 if best is None else best / top_hz
        if share < worst:
            worst, ratio_of_worst = share, ratio
        if ratio == 16:
            delay = latency
    if delay is None or not 0 < delay < 1 / top_hz:
        raise BlockError(f"the counter's FB edge lies {delay} s after its clock edge")
    return worst, ratio_of_worst, delay


def pfd_skew(reset_s, offset_s, up_amps, down_amps):
    """FB path minus REF path inside the PFD, so that the model's charge-zero delay is the measured offset.

    With FB late by e at the PFD, UP flows for e plus the reset pulse and DN for
    the reset pulse, so the charge is zero at e = reset (I_dn - I_up) / I_up.
    The measured offset is that delay seen at the pins, so the skew is the rest.
    """
    if not reset_s > 0 or not up_amps > 0 or not down_amps > 0:
        raise BlockError("the reset pulse and both currents must be positive")
    return reset_s * (down_amps - up_amps) / up_amps - offset_s


def charge_gain_ratio(gain_amps, up_amps, down_amps):
    """Charge gain of PFD and pump over the mean of their static currents at the same code."""
    if not gain_amps > 0 or not up_amps > 0 or not down_amps > 0:
        raise BlockError("the charge gain and both currents must be positive")
    return gain_amps / (0.5 * (up_amps + down_amps))


# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------

def analog_parameters(folder):
    """Pump, PFD, presets and filter at this corner, as keyword arguments of Parameters."""
    vdd = spice.corner_parameter("vdd")
    volts, up, down, leak_on, leak_off = pump_tables(vdd, folder)
    pulse = pump.pulse_figures(vdd)
    reset_s, offset_s = pulse["pfd_reset_ps"] * 1e-12, pulse["static_offset_ps"] * 1e-12
    weights = np.array([(pump.CODE >> bit) & 1 for bit in range(BITS)], float)
    up_code, down_code = (float(np.interp(vdd / 2, volts, weights @ table)) for table in (up, down))
    v_mid, v_lo, v_hi, preset_ohm = preset_levels(folder)
    r, c1, c2 = filter_parameters(folder)
    return {"vdd": vdd, "f_ref": 250e6, "r_ohm": r, "c1_f": c1, "c2_f": c2,
            "pump_volts": volts.tolist(), "up_amps": up.tolist(), "down_amps": down.tolist(),
            "leak_on_amps": leak_on.tolist(), "leak_off_amps": leak_off.tolist(),
            "pfd_reset_s": reset_s, "pfd_skew_s": pfd_skew(reset_s, offset_s, up_code, down_code),
            "charge_gain_ratio": charge_gain_ratio(pulse["charge_gain_ua"] * 1e-6, up_code, down_code),
            "preset_volts": {"mid": v_mid, "lo": v_lo, "hi": v_hi}, "preset_ohm": preset_ohm,
            "preset_dac_volts": {str(code): level for code, level in preset_dac_levels(folder).items()},
            "source": {"corner": os.environ.get("SIGNOFF_CORNER", ""), "process": os.environ.get("SIGNOFF_PROCESS", ""),
                       "vdd": vdd, "temp": spice.corner_parameter("temp", 25),
                       "res_scale": spice.corner_parameter("res_scale", 1),
                       "cap_scale": spice.corner_parameter("cap_scale", 1),
                       "wire_scale": spice.corner_parameter("wire_scale", 1),
                       "static_offset_ps": pulse["static_offset_ps"]}}


def measure(folder, corner):
    """Every block simulation of the model at this corner, as (Parameters, extra figures)."""
    analog = analog_parameters(folder)
    curves, levels, top = ring_curves(analog["vdd"], folder)
    margin, ratio, delay = counter_margin(top)
    figures = {"pfd_reset_ps": analog["pfd_reset_s"] * 1e12, "static_offset_ps": analog["source"]["static_offset_ps"],
               "ring_top_ghz": top / 1e9, "counter_margin": margin, "counter_margin_n": ratio,
               "counter_delay_ps": delay * 1e12}
    parameters = Parameters(corner=corner, ring_volts=levels, ring_hz=[curves[band] for band in range(BANDS)],
                            fb_delay_s=delay, **analog)
    return parameters, figures
