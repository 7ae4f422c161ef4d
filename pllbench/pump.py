# ------------------------------------------------------------------------------
# pump.py: PFD, charge pump and loop filter bench
# ------------------------------------------------------------------------------

import sys

import numpy as np

from . import spice
from .measure import MeasureError, crossings
from .waves import WaveError

REF_PERIOD = 4e-9
CODE       = 14
WINDOW_GAP = 0.20
MID_SPAN   = 0.06
SWEEP_STEP = 2.5e-3
SKEW_STEP  = 20e-12

# Enable run: FB leads REF by a fixed step, so each cycle gives net DN charge.
ENABLE_LEAD   = 100e-12
ENABLE_CYCLES = 10
ENABLE_SHOWN  = (1, 2, 5)

# ASAP7 devices lose the time step at the first PFD edge at ff with a 5 ps cap on the step.
MAX_STEP   = 2e-12


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

def read_sweep(path, names):
    """{name: column} of a wrdata file from a DC sweep, whose first column is the sweep."""
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise WaveError(f"{path}: {error.strerror}")
    if len(lines) < 3:
        raise WaveError(f"{path} holds no sweep")
    header = [word.lower() for word in lines[0].split()]
    try:
        table = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise WaveError(f"{path}: unreadable number ({error})")
    if table.ndim != 2 or table.shape[1] != len(header) or not np.all(np.isfinite(table)):
        raise WaveError(f"{path}: expected {len(header)} finite columns")
    columns = {"sweep": table[:, 0]}
    for name in names:
        if name.lower() not in header[1:]:
            raise WaveError(f"{path} has no column {name}")
        columns[name] = table[:, header.index(name.lower())]
    return columns


def value_at(volts, amps, at):
    volts, amps = np.asarray(volts, float), np.asarray(amps, float)
    if volts.shape != amps.shape or volts.size < 2:
        raise MeasureError("volts and amps must be equal arrays of two samples or more")
    if np.any(np.diff(volts) <= 0):
        raise MeasureError("the sweep must rise monotonically")
    if not volts[0] - 1e-9 <= at <= volts[-1] + 1e-9:
        raise MeasureError(f"{at:.4g} V lies outside the sweep {volts[0]:.4g} to {volts[-1]:.4g} V")
    return float(np.interp(at, volts, amps))


def spread_pct(volts, amps, centre, low, high):
    """Largest departure of the current over low..high from its value at centre, in %."""
    volts, amps = np.asarray(volts, float), np.asarray(amps, float)
    reference = value_at(volts, amps, centre)
    if reference <= 0:
        raise MeasureError(f"the current at {centre:.4g} V is {reference:.3g} A, not a positive current")
    value_at(volts, amps, low)
    value_at(volts, amps, high)
    inside = (volts >= low - 1e-9) & (volts <= high + 1e-9)
    return float(np.max(np.abs(amps[inside] - reference)) / reference * 100)


def mismatch_pct(up, down):
    if up <= 0 or down <= 0:
        raise MeasureError(f"UP {up:.3g} A and DN {down:.3g} A must both be positive")
    return abs(up - down) / (0.5 * (up + down)) * 100


def worst_leak(volts, sweeps, points):
    """Largest |current| of any sweep at any of the points."""
    if not sweeps:
        raise MeasureError("no leakage sweep")
    return max(abs(value_at(volts, amps, at)) for amps in sweeps for at in points)


def pulse_widths(time, volts, level, start, stop, polarity="high"):
    """Widths of the pulses that begin between start and stop; polarity high or low."""
    leading, trailing = ("rise", "fall") if polarity == "high" else ("fall", "rise")
    if polarity not in ("high", "low"):
        raise MeasureError(f"polarity is high or low, not {polarity!r}")
    begins = crossings(time, volts, level, leading)
    ends = crossings(time, volts, level, trailing)
    widths = []
    for begin in begins[(begins >= start) & (begins < stop)]:
        later = ends[ends > begin]
        if later.size == 0:
            raise MeasureError(f"the pulse at {begin:.4g} s never ends")
        widths.append(later[0] - begin)
    if not widths:
        raise MeasureError(f"no {polarity} pulse begins between {start:.4g} and {stop:.4g} s")
    return np.array(widths)


def charge(time, amps, start, stop):
    """Integral of the current from start to stop."""
    time, amps = np.asarray(time, float), np.asarray(amps, float)
    if time.shape != amps.shape or time.size < 2:
        raise MeasureError("time and amps must be equal arrays of two samples or more")
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError(f"{start:.4g} to {stop:.4g} s is not inside the run")
    inside = (time > start) & (time < stop)
    t = np.concatenate([[start], time[inside], [stop]])
    i = np.interp(t, time, amps)
    return float(np.sum(np.diff(t) * 0.5 * (i[1:] + i[:-1])))


def zero_charge_delay(delays, charges):
    """Delay at which a straight line through (delay, charge) crosses zero, and its slope."""
    delays, charges = np.asarray(delays, float), np.asarray(charges, float)
    if delays.shape != charges.shape or delays.size < 2 or np.ptp(delays) == 0:
        raise MeasureError("need two distinct delays or more with one charge each")
    slope, offset = np.polyfit(delays, charges, 1)
    if slope <= 0:
        raise MeasureError(f"charge falls as FB lags REF (slope {slope:.3g} A): the PFD or pump is reversed")
    return float(-offset / slope), float(slope)


def cycle_charges(time, amps, ref_edges):
    """Charge of each reference cycle, from a quarter period before its REF edge."""
    return np.array([charge(time, amps, edge - REF_PERIOD / 4, edge + 3 * REF_PERIOD / 4)
                     for edge in ref_edges])


def share_of_settled(charges, settled):
    """Each cycle's charge in % of the settled charge, which must carry the same sign."""
    charges = np.asarray(charges, float)
    if charges.ndim != 1 or charges.size == 0 or not np.all(np.isfinite(charges)):
        raise MeasureError("need one finite charge a cycle")
    if not np.isfinite(settled) or abs(settled) < 1e-18:
        raise MeasureError(f"the settled charge {settled:.3g} C is not a usable reference")
    return charges / settled * 100


def worst_departure(shares):
    """Largest |share - 100| of the cycles, in %."""
    shares = np.asarray(shares, float)
    if shares.size == 0 or not np.all(np.isfinite(shares)):
        raise MeasureError("no finite share to compare")
    return float(np.max(np.abs(shares - 100)))


def kick(enabled, reference, start, stop):
    """Charge of the enable edge: the enable run less the reference run over start..stop.

    Each run is a (time, amps) pair, and the window must hold no PFD pulse.
    """
    return charge(*enabled, start, stop) - charge(*reference, start, stop)


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

# Two kit inverters carry every bench source, so edges and drive are real.
DRIVER = """
.subckt bench_drive VDD VSS IN OUT
Ndp1 MID IN VDD VDD pmos_lvt l=20n nfin=4
Ndn1 MID IN VSS VSS nmos_lvt l=20n nfin=3
Ndp2 OUT MID VDD VDD pmos_lvt l=20n nfin=6
Ndn2 OUT MID VSS VSS nmos_lvt l=20n nfin=4
Cdm MID VSS {0.15f*wire_scale}
.ends bench_drive
"""


# OSDI devices get no gmin, so the source nodes of an unused bit float between two cut-off
# devices and the operating point fails at -40 C. A 10 Gohm shunt adds under 0.1 nA.
SHUNT = ".options rshunt=1e10"


def wire(*nets):
    return "\n".join(f"Cw_{net} {net} 0 {{0.15f*wire_scale}}" for net in nets)


def code_lines(code, vdd):
    lines = []
    for bit in range(5):
        level = vdd if code >> bit & 1 else 0.0
        lines.append(f"Vt{bit} t{bit}_src 0 {level}\nXt{bit} vdd 0 t{bit}_src t{bit} bench_drive")
    return "\n".join(lines)


def bias_lines():
    # The preset's input diode is replaced by a PMOS diode of the pump's density.
    return "\n".join([
        "Vbias_en bias_en 0 {vdd}",
        "Xbias vdd 0 bias_en ibn ibn_pre pll_bias",
        "Npre ibn_pre ibn_pre vdd vdd pmos_lvt l=320n nfin=80",
        wire("bias_en", "ibn", "ibn_pre"),
    ])


def static_deck(vdd):
    """Pump at code 14 with its inputs held, VCTRL swept by a source."""
    top = vdd - WINDOW_GAP
    cases = {
        "up": dict(up=vdd, upb=0, dn=0, dnb=vdd, en=vdd),
        "dn": dict(up=0, upb=vdd, dn=vdd, dnb=0, en=vdd),
        "idle": dict(up=0, upb=vdd, dn=0, dnb=vdd, en=vdd),
        "off": dict(up=0, upb=vdd, dn=0, dnb=vdd, en=0),
    }
    first = cases["up"]
    body = [
        DRIVER,
        "Vdd vdd 0 {vdd}",
        bias_lines(),
        *(f"V{name} {name}_src 0 {first[name]}\nX{name} vdd 0 {name}_src {name} bench_drive"
          for name in ("up", "upb", "dn", "dnb", "en")),
        code_lines(CODE, vdd),
        "Xcp vdd 0 up upb dn dnb en t0 t1 t2 t3 t4 ibn vctrl pll_cp",
        f"Vctrl vctrl 0 {vdd / 2}",
        wire("up", "upb", "dn", "dnb", "en", "t0", "t1", "t2", "t3", "t4", "vctrl"),
        SHUNT,
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
    ]
    for case, levels in cases.items():
        body += [f"alter v{name} = {level}" for name, level in levels.items()]
        body += [f"dc vctrl {WINDOW_GAP} {top:.6f} {SWEEP_STEP}", f"wrdata {case}.dat i(vctrl)"]
    body.append(".endc")
    return "\n".join(body), list(cases)


def fb_schedule():
    """FB delay after REF for each reference cycle, and the cycles that are measured."""
    delays = [0.0, 0.0, -SKEW_STEP, -SKEW_STEP, SKEW_STEP, SKEW_STEP]
    measured = [1, 3, 5]
    return delays, measured


def edge_source(name, node, vdd, delays, start, slope=20e-12):
    points = ["0 0"]
    for cycle, delay in enumerate(delays):
        rise = start + cycle * REF_PERIOD + delay
        fall = rise + REF_PERIOD / 2
        points += [f"{rise:.6e} 0", f"{rise + slope:.6e} {vdd}", f"{fall:.6e} {vdd}", f"{fall + slope:.6e} 0"]
    return f"V{name} {node} 0 PWL({' '.join(points)})"


def pfd_pump_deck(vdd, reference_delays, feedback_delays, start, enable, stop):
    """Reference and feedback edges through their buffers into PFD, pump and filter, with VCTRL held at VDD/2."""
    return "\n".join([
        DRIVER,
        "Vdd vdd 0 {vdd}",
        bias_lines(),
        edge_source("ref", "ref_src", vdd, reference_delays, start),
        edge_source("fb", "fb_src", vdd, feedback_delays, start),
        "Xrd vdd 0 ref_src ref_drv bench_drive",
        "Xfd vdd 0 fb_src fb_drv bench_drive",
        "Xrb vdd 0 ref_drv ref pll_refbuf",
        "Xfb vdd 0 fb_drv fb pll_refbuf",
        enable,
        "Xen vdd 0 en_src en bench_drive",
        "Xpfd vdd 0 ref fb en up upb dn dnb pll_pfd",
        "Xflag vdd 0 ref fb up dn flag pll_flag",
        "Cflag flag 0 {1f*cap_scale + 0.15f*wire_scale}",
        code_lines(CODE, vdd),
        "Xcp vdd 0 up upb dn dnb en t0 t1 t2 t3 t4 ibn vctrl pll_cp",
        "Xlf vctrl 0 pll_lf",
        f"Vctrl vctrl 0 {vdd / 2}",
        wire("ref_drv", "fb_drv", "ref", "fb", "en", "up", "upb", "dn", "dnb",
             "t0", "t1", "t2", "t3", "t4", "vctrl"),
        SHUNT,
        f".tran 1p {stop:.6e} 0 {MAX_STEP:.0e}",
    ])


def pulse_deck(vdd):
    delays, measured = fb_schedule()
    start = 1e-9
    stop = start + len(delays) * REF_PERIOD
    body = pfd_pump_deck(vdd, [0.0] * len(delays), delays, start, f"Ven en_src 0 {vdd}", stop)
    return body, delays, measured


def enable_schedule():
    """Time of the EN edge, of the first REF edge after it, and the window of its kick."""
    enable = 1.5e-9
    first = enable + REF_PERIOD / 2
    return enable, first, (enable - 0.1e-9, first - ENABLE_LEAD - 0.1e-9)


def enable_deck(vdd, from_start):
    """PFD, pump and filter with EN rising half a period before the first REF edge.

    With from_start the pump and PFD are enabled from the operating point instead,
    which gives the settled charge with the same edges.
    """
    enable, first, _ = enable_schedule()
    stop = first + ENABLE_CYCLES * REF_PERIOD - REF_PERIOD / 8
    if from_start:
        en = f"Ven en_src 0 {vdd}"
    else:
        en = f"Ven en_src 0 PWL(0 0 {enable:.6e} 0 {enable + 20e-12:.6e} {vdd})"
    return pfd_pump_deck(vdd, [0.0] * ENABLE_CYCLES, [-ENABLE_LEAD] * ENABLE_CYCLES, first, en, stop)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def static_figures(vdd):
    body, cases = static_deck(vdd)
    folder = spice.work_folder()
    for case in cases:
        (folder / f"{case}.dat").unlink(missing_ok=True)
    spice.run(body, "pump_static")
    sweeps = {}
    for case in cases:
        data = read_sweep(folder / f"{case}.dat", ["i(vctrl)"])
        sweeps[case] = (data["sweep"], data["i(vctrl)"])
    volts = sweeps["up"][0]
    up, down = sweeps["up"][1], -sweeps["dn"][1]
    mid, low, high = vdd / 2, WINDOW_GAP, vdd - WINDOW_GAP
    icp_up, icp_dn = value_at(volts, up, mid), value_at(volts, down, mid)
    return {
        "icp_up_ua": icp_up * 1e6,
        "icp_dn_ua": icp_dn * 1e6,
        "icp_dev_mid_pct": max(spread_pct(volts, amps, mid, mid - MID_SPAN, mid + MID_SPAN)
                               for amps in (up, down)),
        "icp_dev_window_pct": max(spread_pct(volts, amps, mid, low, high) for amps in (up, down)),
        "updn_mismatch_pct": mismatch_pct(icp_up, icp_dn),
        "leak_na": worst_leak(volts, [sweeps["idle"][1], sweeps["off"][1]], [low, mid, high]) * 1e9,
    }


def pulse_figures(vdd):
    body, delays, measured = pulse_deck(vdd)
    waves, _ = spice.run_waves(body, "pump_pulse", ["v(ref)", "v(up)", "v(upb)", "v(dn)", "i(vctrl)"])
    time = waves["time"]
    level = vdd / 2
    ref_edges = crossings(time, waves["v(ref)"], level, "rise")
    if ref_edges.size != len(delays):
        raise MeasureError(f"expected {len(delays)} REF edges at the PFD, found {ref_edges.size}")
    skews, charges = [], []
    for cycle in measured:
        edge = ref_edges[cycle]
        charges.append(charge(time, waves["i(vctrl)"], edge - REF_PERIOD / 4, edge + 3 * REF_PERIOD / 4))
        skews.append(delays[cycle])
    offset, slope = zero_charge_delay(skews, charges)

    edge = ref_edges[measured[0]]
    window = (edge - REF_PERIOD / 4, edge + REF_PERIOD / 4)
    up = pulse_widths(time, waves["v(up)"], level, *window)
    down = pulse_widths(time, waves["v(dn)"], level, *window)
    upb = pulse_widths(time, waves["v(upb)"], level, *window, polarity="low")
    if not up.size == down.size == upb.size == 1:
        raise MeasureError("expected one UP and one DN pulse at zero delay")
    return {
        "pfd_reset_ps": min(up[0], down[0]) * 1e12,
        "pfd_dn_extra_ps": (down[0] - upb[0]) * 1e12,
        "static_offset_ps": offset * 1e12,
        "charge_gain_ua": slope * 1e6,
    }


def enable_figures(vdd):
    runs = {}
    for name, from_start in (("enabled", False), ("reference", True)):
        waves, _ = spice.run_waves(enable_deck(vdd, from_start), f"pump_{name}", ["v(ref)", "i(vctrl)"])
        edges = crossings(waves["time"], waves["v(ref)"], vdd / 2, "rise")
        if edges.size != ENABLE_CYCLES:
            raise MeasureError(f"{name} run: expected {ENABLE_CYCLES} REF edges at the PFD, found {edges.size}")
        runs[name] = (waves["time"], waves["i(vctrl)"], edges)

    time, amps, edges = runs["enabled"]
    settled = cycle_charges(*runs["reference"])[-1]
    if settled >= 0:
        raise MeasureError(f"FB leads REF, yet the settled cycle gives {settled * 1e15:.3g} fC of net UP charge")
    shares = share_of_settled(cycle_charges(time, amps, edges), settled)
    _, _, window = enable_schedule()
    figures = {f"enable_cycle{cycle}_pct": shares[cycle - 1] for cycle in ENABLE_SHOWN}
    figures["enable_worst_pct"] = worst_departure(shares[:max(ENABLE_SHOWN)])
    figures["enable_settled_fc"] = settled * 1e15
    figures["enable_kick_fc"] = kick(runs["enabled"][:2], runs["reference"][:2], *window) * 1e15
    return figures


def main():
    vdd = spice.corner_parameter("vdd")
    figures = static_figures(vdd)
    figures.update(pulse_figures(vdd))
    figures.update(enable_figures(vdd))
    for name, value in figures.items():
        if not np.isfinite(value):
            raise MeasureError(f"{name} is not finite")
        print(f"{name} = {value:.4g}")
    spice.print_cpu_time()


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, MeasureError, WaveError) as error:
        sys.exit(f"pump: {error}")
