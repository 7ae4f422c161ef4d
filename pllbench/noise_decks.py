# ------------------------------------------------------------------------------
# noise_decks.py: decks of the noise bench
# ------------------------------------------------------------------------------

import math

from pllmodel.parameters import BITS

from . import ring, spice
from .netlists import instance, opened, place

RING_CELL        = "pll_vco"
TAIL_CELL        = "pll_tail"
BUFFER_CELL      = "pll_buf"

KICK_WIDTH       = 2e-12       # time constant of the Gaussian kick
STEP_EDGE        = 5e-12       # time constant of the tanh edge of a current step
TIE_RESISTANCE   = 1e6         # ohms from each free net of an edge deck to its value in the edge run
FROZEN_POINTS    = (1e5, 1e6)  # .noise frequencies of the frozen decks

PHASE_LOAD       = ring.PHASE_LOAD
CLOCK_LOAD       = ring.CLOCK_LOAD
EN_EDGE_START    = 50e-12
EN_EDGE          = 20e-12

EDGE_STEP        = 1e-12       # time step of the PFD edge run
COUNTER_RATIO    = 8           # the end-of-count path is the same for every N
SOURCE_EDGE      = 20e-12
LOOP_NOISE_SWEEP = "dec 10 1e3 1e10"


# ------------------------------------------------------------------------------
# Common lines
# ------------------------------------------------------------------------------

def continued(text, width=100):
    """A long expression broken over SPICE continuation lines."""
    lines, line = [], ""
    for word in text.split(" "):
        if line and len(line) + len(word) > width:
            lines.append(line)
            line = "+ "
        line += word + " "
    lines.append(line)
    return "\n".join(item.rstrip() for item in lines)


def kick_expression(kicks):
    """Current of a train of Gaussian kicks [(time, charge)] as an expression of time; charges may be negative."""
    text = ""
    for time, charge in kicks:
        peak = charge / (KICK_WIDTH * math.sqrt(math.pi))
        term = f"{abs(peak):.6e}*exp(-(time-{time:.9e})*(time-{time:.9e})*{1 / KICK_WIDTH ** 2:.6e})"
        if text:
            text += f" {'-' if peak < 0 else '+'} {term}"
        else:
            text = f"-{term}" if peak < 0 else term
    return text or "0"


def step_expression(windows):
    """Current of smooth steps [(on, off, amps)] as an expression of time; it is exactly zero well before each step."""
    terms = [f"{amps:.6e}*0.5*(tanh((time-{on:.9e})*{1 / STEP_EDGE:.6e})-tanh((time-{off:.9e})*{1 / STEP_EDGE:.6e}))"
             for on, off, amps in windows]
    return " + ".join(terms) if terms else "0"


def wire_loads(nets):
    return [f"Cw_{net} {net} 0 {{0.15f*wire_scale}}" for net in nets]


def edge_source(name, node, vdd, edges, high_for, edge=SOURCE_EDGE):
    points = ["0 0"]
    for time in edges:
        points += [f"{time:.6e} 0", f"{time + edge:.6e} {vdd:.4f}", f"{time + high_for:.6e} {vdd:.4f}",
                   f"{time + high_for + edge:.6e} 0"]
    return f"V{name} {node} 0 PWL({' '.join(points)})"


def code_sources(code, vdd):
    return [f"Vt{bit} t{bit} 0 {vdd if code >> bit & 1 else 0.0:.4f}" for bit in range(BITS)]


def pump_lines(cells, code, vdd, up, down):
    """Bias, disabled preset and pump on VCTRL, which a source holds at the lock point."""
    return [
        "Ven en 0 {vdd}",
        "Voff off 0 0",
        instance(cells, "pll_bias", "xbias", {"VDD": "vdd", "VSS": "0", "EN": "en", "IBN_CP": "ibn",
                                              "IBN_PRE": "ibn_pre"}),
        instance(cells, "pll_preset", "xpreset", {"VDD": "vdd", "VSS": "0", "IBN": "ibn_pre", "EN": "off",
                                                  "SEL_LO": "off", "SEL_HI": "off",
                                                  **{port: "0" for port in ("D0", "D1", "D2", "D3", "D4", "DNEG")},
                                                  "VCTRL": "vctrl"}),
        *code_sources(code, vdd),
        instance(cells, "pll_cp", "xcp", {"VDD": "vdd", "VSS": "0", "UP": up[0], "UPB": up[1], "DN": down[0],
                                          "DNB": down[1], "EN": "en", **{f"T{bit}": f"t{bit}" for bit in range(BITS)},
                                          "IBN": "ibn", "VCTRL": "vctrl"}),
    ]

# ------------------------------------------------------------------------------
# Ring
# ------------------------------------------------------------------------------

def ring_deck(cells, outputs, inner_stage, vdd, band, vctrl, stop, step, kicked, steps=()):
    """Tail, ring and its four buffers at a fixed control voltage, with kicks and current steps on ring nodes.

    kicked is [(node, [(time, charge)])] and steps is [(node, [(on, off, amps)])];
    a train or a step list that is empty still places its source, so that the
    reference and the kicked or stepped runs hold the same elements until the
    first kick or step. Returns (deck body, {ring node: net}, {output port:
    {buffer node: net}}).
    """
    connections = {"VDD": "vdd", "VSS": "0", "EN": "en", "VGM": "vgm",
                   **{f"B{bit}": f"b{bit}" for bit in range(4)}, **{port: port.lower() for port in outputs}}
    ring_line, ring_nets = place(cells, RING_CELL, "xvco", connections, "r_")
    lines = [opened(cells, RING_CELL), opened(cells, BUFFER_CELL), "",
             "* supply, enable edge, band code and control",
             "Vdd vdd 0 {vdd}",
             f"Ven en 0 PWL(0 0 {EN_EDGE_START:.4e} 0 {EN_EDGE_START + EN_EDGE:.4e} {vdd:.4f})",
             *[f"Vb{bit} b{bit} 0 {vdd if band >> bit & 1 else 0.0:.4f}" for bit in range(4)],
             f"Vctrl vctrl 0 {vctrl:.6f}", "", "* tail, ring, buffers and their loads",
             instance(cells, TAIL_CELL, "xtail", {"VDD": "vdd", "VSS": "0", "EN": "en", "BYP": "0",
                                                  "VCTRL": "vctrl", "VGM": "vgm"}), ring_line]
    buffers = {}
    for port in outputs:
        net = port.lower()
        line, buffers[port] = place(cells, BUFFER_CELL, f"xbuf_{net}",
                                    {"VDD": "vdd", "VSS": "0", "IN": net, "OUT": f"ck_{net}"}, f"b_{net}_")
        lines += [line, f"Cload_{net} ck_{net} 0 {{{PHASE_LOAD}+{CLOCK_LOAD}+0.15f*wire_scale}}"]
    lines += ["", "* wire loads of the nets placed here"]
    lines += wire_loads(["en", "vctrl", "vgm", "b0", "b1", "b2", "b3", *[port.lower() for port in outputs]])
    lines += ["", "* charge kicks"]
    for index, (node, kicks) in enumerate(kicked):
        lines += [continued(f"Bkick{index} 0 kick{index} I = {kick_expression(kicks)}"),
                  f"Vkick{index} kick{index} {ring_nets[node]} 0"]
    lines += ["", "* current steps"]
    for index, (node, windows) in enumerate(steps):
        lines.append(continued(f"Bstep{index} 0 {ring_nets[node]} I = {step_expression(windows)}"))
    state = " ".join([f"v({port.lower()})={vdd:.4f}" for port in outputs] +
                     [f"v({ring_nets[node]})=0" for node in inner_stage])
    lines += ["", "* equal-output state, which EN low also holds", f".ic {state}", f".nodeset {state}",
              spice.OPTIONS, f".tran {step / 4:.4e} {stop:.4e} 0 {step:.4e}"]
    return "\n".join(lines), ring_nets, buffers

# ------------------------------------------------------------------------------
# Edges of the gates
# ------------------------------------------------------------------------------

def pfd_deck(cells, vdd, code, vctrl, edges, high_for):
    """Reference buffer, PFD and pump at the lock point, REF and FB rising together at each of edges.

    FB passes a copy of the reference buffer on its way in, so that both edges
    reach the PFD together, as they do in lock.
    """
    from .pump import DRIVER

    refbuf_line, refbuf_nets = place(cells, "pll_refbuf", "xrefbuf", {"VDD": "vdd", "VSS": "0", "IN": "ref_drv",
                                                                     "OUT": "ref_sq"}, "f_")
    pfd_line, pfd_nets = place(cells, "pll_pfd", "xpfd", {"VDD": "vdd", "VSS": "0", "REF": "ref_sq", "FB": "fb",
                                                          "EN": "en", "UP": "up", "UPB": "upb", "DN": "dn",
                                                          "DNB": "dnb"}, "p_")
    lines = [DRIVER, opened(cells, "pll_refbuf"), opened(cells, "pll_pfd"), "",
             "* supply and edges", "Vdd vdd 0 {vdd}",
             edge_source("ref", "ref_src", vdd, edges, high_for), edge_source("fb", "fb_src", vdd, edges, high_for),
             "Xrd vdd 0 ref_src ref_drv bench_drive", "Xfd vdd 0 fb_src fb_drv bench_drive",
             instance(cells, "pll_refbuf", "xfbbuf", {"VDD": "vdd", "VSS": "0", "IN": "fb_drv", "OUT": "fb"}), "",
             "* reference buffer, PFD, pump and phase flag", refbuf_line, pfd_line,
             *pump_lines(cells, code, vdd, ("up", "upb"), ("dn", "dnb")),
             f"Vctrl vctrl 0 {vctrl:.6f}",
             instance(cells, "pll_flag", "xflag", {"VDD": "vdd", "VSS": "0", "REF": "ref_sq", "FB": "fb", "UP": "up",
                                                   "DN": "dn", "FLAG": "flag"}),
             "Cflag flag 0 {1f*cap_scale + 0.15f*wire_scale}", "",
             *wire_loads(["ref_drv", "fb_drv", "fb", "ref_sq", "en", "up", "upb", "dn", "dnb", "vctrl"]),
             spice.OPTIONS, f".tran {EDGE_STEP / 4:.4e} {edges[-1] + 2 * high_for:.4e} 0 {EDGE_STEP:.4e}"]
    return "\n".join(lines), refbuf_nets, pfd_nets


def counter_deck(cells, vdd, period, cycles, step):
    """Counter at COUNTER_RATIO clocked through the PH0 buffer, started in reload where the cell has its nodes."""
    from .counter import FB_LOAD, source_pwl

    line, nets = place(cells, "pll_div", "xdiv", {"VDD": "vdd", "VSS": "0", "CLK": "clk", "HOLD": "0", "FB": "fb",
                                                   **{f"N{bit}": "vdd" if COUNTER_RATIO >> bit & 1 else "0"
                                                      for bit in range(5)}}, "d_")
    pwl, stop = source_pwl([period] * cycles, 50e-12, SOURCE_EDGE)
    reload = {"RC": "{vdd}", "LDB": "0", "HC1": "0", "HC2": "0"}
    start = " ".join(f"v({nets[node]})={value}" for node, value in reload.items() if node in nets)
    lines = [".subckt noise_inv a y vdd vss fins=2",
             "N1 y a vdd vdd pmos_lvt l=20n nfin=fins",
             "N2 y a vss vss nmos_lvt l=20n nfin=fins",
             ".ends noise_inv", opened(cells, "pll_div"), "",
             "Vdd vdd 0 {vdd}", f"Vsource src 0 pwl({pwl})",
             "Xdrive1 src drive1 vdd 0 noise_inv fins=2", "Xdrive2 drive1 drive2 vdd 0 noise_inv fins=6",
             instance(cells, "pll_buf", "xbuf", {"VDD": "vdd", "VSS": "0", "IN": "drive2", "OUT": "clk"}),
             f"Cphase clk 0 {{{PHASE_LOAD}+0.15f*wire_scale}}", line,
             f"Cfb fb 0 {{{FB_LOAD:.3e}+0.15f*wire_scale}}",
             *wire_loads(["drive1", "drive2"]),
             f".ic {start}" if start else "", spice.OPTIONS,
             f".tran {step / 4:.4e} {stop:.4e} 0 {step:.4e}"]
    return "\n".join(lines), nets

# ------------------------------------------------------------------------------
# Noise analyses
# ------------------------------------------------------------------------------

def loop_noise_deck(cells, vdd, code, vctrl):
    """Pump with UP and DN both on at the lock point, as during the PFD's reset pulse; output is the VCTRL current."""
    return "\n".join([
        "Vdd vdd 0 {vdd}", "Von on 0 {vdd}",
        *pump_lines(cells, code, vdd, ("on", "0"), ("on", "0")),
        f"Vhold vctrl 0 dc {vctrl:.6f}", "Bsense sense 0 V = i(Vhold)",
        "Vnoise_in noise_in 0 dc 0 ac 1", "Rnoise_in noise_in 0 1k",
        ".control", "set filetype=ascii",
        f"noise v(sense) vnoise_in {LOOP_NOISE_SWEEP} 1", "setplot noise1", "write pump_noise.raw", ".endc"])


def filter_noise_deck(cells):
    """Filter alone, driven by an open pump; its output is the voltage noise of VCTRL."""
    return "\n".join([
        instance(cells, "pll_lf", "xlf", {"VCTRL": "vctrl", "VSS": "0"}),
        "Iin 0 vctrl dc 0 ac 1", spice.OPTIONS,
        ".control", "set filetype=ascii",
        f"noise v(vctrl) iin {LOOP_NOISE_SWEEP} 1", "setplot noise1", "write filter_noise.raw", ".endc"])


def frozen_deck(definitions, instance_line, held, weights, stem):
    """Every net held at its value at each instant, and one noise analysis of the weighted holding currents.

    held is a list of {net: volts}, one an instant. Each instant writes stem_NN.raw.
    """
    nets = list(held[0])
    lines = [definitions, instance_line, "", "* every net held"]
    lines += [f"Vh_{net} {net} 0 dc {held[0][net]:.9g}" for net in nets]
    sense = " + ".join(f"{weight}*i(Vh_{net})" for net, weight in weights.items() if weight)
    lines += ["", "* weighted sum of the holding currents", continued(f"Bsense sense 0 V = {sense}"),
              "Vnoise_in noise_in 0 dc 0 ac 1", "Rnoise_in noise_in 0 1k",
              ".control", "set filetype=ascii"]
    low, high = FROZEN_POINTS
    for index, values in enumerate(held):
        if index:
            lines += [f"alter vh_{net} = {values[net]:.9g}" for net in nets]
        lines += [f"noise v(sense) vnoise_in dec 1 {low:g} {high:g} 1", f"setplot noise{2 * index + 1}",
                  f"write {stem}_{index:02d}.raw"]
    lines.append(".endc")
    return "\n".join(lines)


def tail_noise_deck(cells, vctrl, vgm, gate, stem):
    """Tail alone at the lock point with VGM held at the ring's level.

    One analysis gives the noise of the current into the holding source, a
    second the noise voltage of the slow gate, and an AC point at 1 kHz the
    transconductance from VCTRL; the operating point gives the tail current.
    """
    return "\n".join([
        "Vdd vdd 0 {vdd}", "Ven en 0 {vdd}", f"Vctrl vctrl 0 dc {vctrl:.6f} ac 1",
        instance(cells, TAIL_CELL, "xtail", {"VDD": "vdd", "VSS": "0", "EN": "en", "BYP": "0", "VCTRL": "vctrl",
                                             "VGM": "vgm"}),
        f"Vhold vgm 0 dc {vgm:.6f}", "Bsense sense 0 V = i(Vhold)",
        "Vnoise_in noise_in 0 dc 0 ac 1", "Rnoise_in noise_in 0 1k",
        ".control", "set filetype=ascii",
        f"noise v(sense) vnoise_in {LOOP_NOISE_SWEEP} 1", "setplot noise1", f"write {stem}.raw",
        f"noise v(xtail.{gate.lower()}) vnoise_in {LOOP_NOISE_SWEEP} 1", "setplot noise3", f"write {stem}_gate.raw",
        "ac lin 1 1e3 1e3", "let transconductance = real(i(vhold))",
        "echo \"tail_transconductance: $&transconductance\"",
        "op", "let current = i(vhold)", "echo \"tail_current: $&current\"",
        f"let gate_dc = v(xtail.{gate.lower()})", "echo \"tail_gate_dc: $&gate_dc\"",
        ".endc"])


def edge_frozen_deck(definitions, instance_line, held, free, crossing, stem):
    """Nets held at their value at one crossing, the other nets tied loosely, and the noise of the crossing net's current.

    held and free are {net: volts}. Each free net is tied to its value in the
    edge run through TIE_RESISTANCE without noise, which picks the state of a
    latch and gives a floating plate a DC path, and is far above the drive of
    any net in the cells. The deck prints the holding currents and the free
    nets' voltages of its operating point and writes stem.raw.
    """
    low, high = FROZEN_POINTS
    lines = [definitions, instance_line, "", "* held nets"]
    lines += [f"Vh_{net} {net} 0 dc {volts:.9g}" for net, volts in held.items()]
    lines += ["", "* free nets, tied loosely"]
    for net, volts in free.items():
        lines += [f"Vt_{net} tie_{net} 0 dc {volts:.9g}", f"Rt_{net} {net} tie_{net} {TIE_RESISTANCE:g} noisy=0"]
    lines += ["", "* current of the crossing net as a voltage", f"Hsense sense 0 Vh_{crossing} 1",
              "Vnoise_in noise_in 0 dc 0 ac 1", "Rnoise_in noise_in 0 1k"]
    if free:
        lines.append(continued(".nodeset " + " ".join(f"v({net})={volts:.6f}" for net, volts in free.items())))
    lines += [".control", "set filetype=ascii", "op", "echo instant 0", *[f"print i(vh_{net})" for net in held],
              *[f"print v({net})" for net in free],
              f"noise v(sense) vnoise_in dec 1 {low:g} {high:g} 1", "setplot noise1", f"write {stem}.raw", ".endc"]
    return "\n".join(lines)
