# ------------------------------------------------------------------------------
# test_loop.py: calibration arithmetic and the loop bench's reference
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from pllbench import loop
from pllbench.edges import phase_errors
from pllbench.measure import MeasureError, crossings


def test_count_of_a_known_frequency():
    assert loop.count(4.0e9, 16, 256) == 256
    assert loop.count(4.0e9 * 1.01, 16, 256) == 258
    assert loop.count(2.0e9, 16, 256) == 128


def test_trim_constant_gives_the_nominal_code():
    assert loop.K_TRIM == 2046
    assert loop.trim_code(146) == (14, "")
    assert loop.trim_code(292) == (7, "")


@pytest.mark.parametrize("delta, code", [(124, 17), (132, 16), (372, 6), (297, 7), (296, 7), (273, 7), (272, 8)])
def test_trim_code_rounds_half_up(delta, code):
    # 2046 / 124 = 16.5 and 2046 / 132 = 15.5 are ties; 2046 / 273 = 7.49 and 2046 / 272 = 7.52
    assert loop.trim_code(delta) == (code, "")


@pytest.mark.parametrize("delta, fault", [(0, "no tuning"), (-3, "no tuning"), (40, "trim range"), (5000, "trim range")])
def test_trim_faults(delta, fault):
    code, found = loop.trim_code(delta)
    assert found == fault
    assert 1 <= code <= 31


def bands(step=0.06, lowest=150.0):
    return {band: lowest * (1 + step) ** band for band in range(16)}


@pytest.mark.parametrize("target", [180.0, 256.0, 300.0, 331.0])
def test_band_search_finds_the_nearest_band(target):
    counts = bands()
    asked = []

    def count_of_band(band):
        asked.append(band)
        return counts[band]

    band, seen = loop.band_search(count_of_band, target)
    nearest = min(counts, key=lambda b: abs(counts[b] - target))
    assert band == nearest
    assert len(asked) <= 6
    assert all(seen[b] == counts[b] for b in seen)


@pytest.mark.parametrize("below, above, expected", [(250.0, 258.0, 1), (254.0, 262.0, 0)])
def test_band_search_takes_the_nearer_neighbour_in_both_orders(below, above, expected):
    counts = {0: below, 1: above, **{band: 400.0 + band for band in range(2, 16)}}
    band, _ = loop.band_search(lambda b: counts[b], 256)
    assert band == expected


def evaluate(expression, time, vdd=0.7):
    """The B-source expression on a time grid, with ngspice's names bound to numpy."""
    names = {"time": time, "tanh": np.tanh, "sin": np.sin, "pi": np.pi, "v": lambda node: vdd}
    return eval(expression.replace("v(vdd)", "v('vdd')"), {"__builtins__": {}}, names)


def test_reference_edges_and_step():
    line = loop.reference_source(6e-9, 14e-9, 100e-12).splitlines()[0]
    assert line.startswith("Bref ref_drive 0 V = ")
    time = np.linspace(0, 24e-9, 240001)
    level = evaluate(line.split("V = ", 1)[1], time)
    rises = crossings(time, level, 0.35, "rise")
    falls = crossings(time, level, 0.35, "fall")
    assert rises == pytest.approx([6e-9, 10e-9, 14.1e-9, 18.1e-9, 22.1e-9], abs=0.2e-12)
    assert falls[0] == pytest.approx(8e-9, abs=0.2e-12)
    assert level[time < 4e-9].max() < 0.01
    steepest = np.max(np.abs(np.diff(level) / np.diff(time)))
    assert 0.8 * 0.7 / 25e-12 < steepest < 1.5 * 0.7 / 25e-12


def test_smooth_step_is_half_way_at_its_start():
    expression = loop.smooth_step(1e-9)
    time = np.array([0.0, 1e-9, 2e-9])
    assert evaluate(expression, time) == pytest.approx([0.0, 0.5, 1.0], abs=1e-6)


def test_slow_gate_hold_is_on_at_the_start_and_off_after_the_pump_enable():
    line = loop.gate_hold("xcore.xtail.ng", 0.294)
    name, plus, minus, current = line.split(None, 3)
    assert (name, plus, minus) == ("Bslow_gate_hold", "xcore.xtail.ng", "0")
    expression = current.removeprefix("I = ").replace("v(xcore.xtail.ng)", "0.295")
    time = np.array([0.0, loop.GATE_HOLD - 0.2e-9, loop.PUMP_ON + 0.2e-9])
    assert evaluate(expression, time) == pytest.approx([1e-3, 1e-3, 0.0], abs=1e-6)


def test_filter_node_read_from_the_netlist(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt pll_lf VCTRL VSS\nR1 VCTRL zero {4k*res_scale}\nC1 zero VSS {72p*cap_scale}\n"
                       "C2 VCTRL VSS {1.8p*cap_scale}\n.ends pll_lf\n")
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    assert loop.filter_node() == "zero"


def test_filter_node_missing_raises(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt pll_vco VDD VSS\n.ends\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(netlist))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    with pytest.raises(loop.LoopError):
        loop.filter_node()


def test_quadratic_through_three_points_in_any_order():
    curve = lambda v: 3e9 + 6e9 * (v - 0.35) - 4e9 * (v - 0.35) ** 2
    points = [(0.275, curve(0.275)), (0.35, curve(0.35)), (0.425, curve(0.425))]
    for ordered in (points, points[::-1]):
        fit = loop.quadratic(ordered)
        assert fit["v0"] == pytest.approx(0.35)
        assert fit["f0"] == pytest.approx(3e9)
        assert fit["k1"] == pytest.approx(6e9)
        assert fit["k2"] == pytest.approx(-4e9)


def test_lock_voltage_on_the_rising_side():
    fit = {"v0": 0.35, "f0": 3.9e9, "k1": 6e9, "k2": -4e9}
    voltage = loop.lock_voltage(fit, 4.0e9)
    step = voltage - 0.35
    assert 3.9e9 + 6e9 * step - 4e9 * step ** 2 == pytest.approx(4.0e9, rel=1e-9)
    assert 0.35 < voltage < 0.4
    below = loop.lock_voltage(fit | {"k2": 0.0}, 3.84e9)
    assert below == pytest.approx(0.34)


def test_lock_voltage_needs_a_positive_gain():
    with pytest.raises(loop.LoopError):
        loop.lock_voltage({"v0": 0.35, "f0": 4e9, "k1": -1e9, "k2": 0.0}, 4.1e9)


def test_reference_lands_with_the_feedback_edge():
    assert loop.aligned_reference(4.37e-9, 60e-12) == pytest.approx(4.31e-9)


# ------------------------------------------------------------------------------
# Start of the settling run
# ------------------------------------------------------------------------------

# Fitted about V_mid = 0.35 V at 3.9 GHz; the lock voltage runs it at 4.0 GHz.
FIT = {"v0": 0.35, "f0": 3.9e9, "k1": 6e9, "k2": -4e9, "fb_delay": 40e-12}


def stand_in_feedback(time, phase, lag, divide=16, vdd=0.7, width=1.0):
    """FB of beh_ring_counter, evaluated from its own line in the stand-in deck."""
    text = loop.STAND_IN_FILE.read_text()
    body = text[text.index(".subckt beh_ring_counter"):]
    line = next(line for line in body.splitlines() if line.startswith("Bfb"))
    following = body.splitlines()[body.splitlines().index(line) + 1]
    if following.startswith("+"):
        line += following[1:]
    expression = line.split("V =", 1)[1].replace("v(VDD)", "vdd").replace("v(PHASE)", "phase")
    names = {"vdd": vdd, "phase": phase, "lag": lag, "divide": divide, "width": width, "tanh": np.tanh,
             "sin": np.sin, "cos": np.cos, "pi": np.pi}
    return eval(expression, {"__builtins__": {}}, names)


def test_stand_in_start_uses_the_rate_at_the_lock_voltage():
    vctrl = loop.lock_voltage(FIT, 4.0e9)
    edge, lag, phase = loop.stand_in_start(FIT, vctrl)
    assert edge == pytest.approx(3.5 / 4.0e9)
    assert lag == pytest.approx(0.16)
    assert phase == pytest.approx(4 + 0.16 + 4.5)
    # timed at f0, the edge would be placed 22 ps late
    assert 3.5 / FIT["f0"] - edge == pytest.approx(22.4e-12, abs=0.1e-12)


def test_stand_in_edge_where_its_deck_puts_it():
    vctrl = loop.lock_voltage(FIT, 4.0e9)
    edge, lag, phase = loop.stand_in_start(FIT, vctrl)
    time = np.linspace(0, 8e-9, 800001)
    level = stand_in_feedback(time, phase + 4.0e9 * time, lag)
    assert level[0] < 0.01
    rises = crossings(time, level, 0.35, "rise")
    assert rises[0] == pytest.approx(edge, abs=0.05e-12)
    assert rises[1] - rises[0] == pytest.approx(4e-9, abs=0.05e-12)


@pytest.mark.parametrize("divide, width", [(16, 1.0), (8, 1.0), (16, 0.8)])
def test_stand_in_feedback_is_high_for_the_counter_high_time(divide, width):
    fit = FIT | {"fb_high": width / 4.0e9}
    vctrl = loop.lock_voltage(fit, 4.0e9)
    edge, lag, phase = loop.stand_in_start(fit, vctrl, divide=divide)
    assert loop.stand_in_width(fit, vctrl, divide) == pytest.approx(width)
    time = np.linspace(0, 3 * divide / 4.0e9, 600001)
    level = stand_in_feedback(time, phase + 4.0e9 * time, lag, divide=divide, width=width)
    assert level[0] < 0.01
    rises, falls = crossings(time, level, 0.35, "rise"), crossings(time, level, 0.35, "fall")
    assert rises[0] == pytest.approx(edge, abs=0.05e-12)
    assert rises[1] - rises[0] == pytest.approx(divide / 4.0e9, abs=0.05e-12)
    assert falls[falls > rises[0]][0] - rises[0] == pytest.approx(width / 4.0e9, abs=0.2e-12)


def test_stand_in_start_scales_with_the_division():
    vctrl = loop.lock_voltage(FIT, 4.0e9)
    edge, _, phase = loop.stand_in_start(FIT, vctrl, divide=8)
    assert edge == pytest.approx((4 - 2.25) / 4.0e9)
    assert phase == pytest.approx(2 + 0.16 + 2.25)


@pytest.mark.parametrize("high", [0.0, 0.05e-9, 2e-9])
def test_stand_in_width_outside_the_division_fails(high):
    with pytest.raises(loop.LoopError, match="high for"):
        loop.stand_in_width(FIT | {"fb_high": high}, 0.36)


def test_high_time_from_each_rise_to_the_next_fall():
    rises = np.array([1e-9, 5e-9, 9e-9])
    falls = np.array([0.5e-9, 1.25e-9, 5.26e-9, 9.24e-9])
    assert loop.high_time(rises, falls) == pytest.approx(0.25e-9)
    with pytest.raises(loop.LoopError):
        loop.high_time(rises, np.array([0.5e-9]))


@pytest.mark.parametrize("start_phase", [0.0, 8.0, 9.5])
def test_stand_in_start_must_leave_feedback_low(start_phase):
    with pytest.raises(loop.LoopError):
        loop.stand_in_start(FIT, 0.36, start_phase=start_phase)


@pytest.mark.parametrize("offset", [4e-12, -9.9e-12])
def test_start_error_of_a_known_offset(offset):
    reference = 1.9e-9 + 4e-9 * np.arange(20)
    feedback = reference + offset
    feedback[5:] += 30e-12
    pairs = phase_errors(reference, feedback, 4e-9)
    assert loop.start_error(reference, pairs) == pytest.approx(offset)


@pytest.mark.parametrize("offset", [10.5e-12, -95e-12, -258e-12])
def test_a_start_off_alignment_fails(offset):
    reference = 1.9e-9 + 4e-9 * np.arange(20)
    pairs = phase_errors(reference, reference + offset, 4e-9)
    with pytest.raises(loop.LoopError, match="from alignment"):
        loop.start_error(reference, pairs)
    assert loop.start_error(reference, pairs, math.inf) == pytest.approx(offset)


def test_a_first_reference_edge_without_feedback_fails():
    reference = 1.9e-9 + 4e-9 * np.arange(20)
    pairs = phase_errors(reference, reference[1:] + 2e-12, 4e-9)
    with pytest.raises(loop.LoopError, match="no FB edge"):
        loop.start_error(reference, pairs)
    with pytest.raises(MeasureError):
        loop.start_error([], pairs)


@pytest.mark.parametrize("first, counted", [(2.5e-9, 10.5e-9), (10.1e-9, 10.1e-9), (10.0e-9, 14.0e-9), (1.0e-9, 13.0e-9)])
def test_counted_cycles_start_after_the_ring_has_run(first, counted):
    assert loop.counted_start(first) == pytest.approx(counted)


# ------------------------------------------------------------------------------
# Ten cycles on transistors
# ------------------------------------------------------------------------------

def test_cycles_that_count_and_correct_pass():
    loop.check_cycles([16] * 9, 16, -60e-12, -11e-12, -0.7e-3)
    loop.check_cycles([16] * 9, 16, 60e-12, 11e-12, 0.7e-3)


@pytest.mark.parametrize("counted", [[16, 16, 15, 16], [17] * 9, [16, 32], []])
def test_a_wrong_count_fails(counted):
    with pytest.raises(loop.LoopError, match="CLK0 edges"):
        loop.check_cycles(counted, 16, -60e-12, -11e-12, -0.7e-3)


@pytest.mark.parametrize("first, change", [(-60e-12, 0.7e-3), (60e-12, -0.7e-3), (-60e-12, 0.0)])
def test_a_reversed_correction_fails(first, change):
    with pytest.raises(loop.LoopError, match="wrong sign"):
        loop.check_cycles([16] * 9, 16, first, first / 5, change)


@pytest.mark.parametrize("first, last", [(-60e-12, -61e-12), (60e-12, 60e-12), (-60e-12, 70e-12)])
def test_a_growing_error_fails(first, last):
    with pytest.raises(loop.LoopError, match="grew"):
        loop.check_cycles([16] * 9, 16, first, last, 0.7e-3 if first > 0 else -0.7e-3)


# ------------------------------------------------------------------------------
# Model against the loop run
# ------------------------------------------------------------------------------

def pairs_with(errors, start=0.0):
    edges = start + 4e-9 * np.arange(len(errors))
    return np.column_stack([edges, errors])


@pytest.mark.parametrize("order", [1, -1])
def test_step_agreement_is_the_largest_difference(order):
    run = pairs_with(np.linspace(-100e-12, 0, 40))
    model = run.copy()
    model[5, 1] += 10e-12 * order
    model[20, 1] -= 4e-12 * order
    assert loop.step_agreement(run, model, 0.0) == pytest.approx(10.0)
    assert loop.step_agreement(model, run, 0.0) == pytest.approx(10.0)


def test_step_agreement_reads_only_edges_after_the_start():
    run = pairs_with(np.zeros(40))
    model = run.copy()
    model[2, 1] = 50e-12
    assert loop.step_agreement(run, model, 10e-9) == 0.0


def test_step_agreement_needs_the_model_at_every_edge():
    run = pairs_with(np.zeros(40))
    with pytest.raises(MeasureError):
        loop.step_agreement(run, run[:20], 0.0)
    with pytest.raises(MeasureError):
        loop.step_agreement(run[:5], run, 0.0)


def model_run(parameters, band=12, code=9):
    """A loop run made by the model itself, recorded as waves every 0.5 ns."""
    from scipy.optimize import brentq
    from pllmodel.loop import Loop
    volts = brentq(lambda v: float(parameters.frequency(band, v)) - 4e9, 0.0, 0.7)
    run = Loop(parameters, volts, band=band, code=code, divide=16, pump_on=True, first_reference=4e-9 + parameters.fb_delay_s)
    run.reference_step(loop.STEP_TIME, loop.STEP_SIZE)
    times, vctrl, inner = [], [], []
    for time in np.arange(0.5e-9, 300e-9, 0.5e-9):
        run.advance(time)
        times.append(time), vctrl.append(run.v2), inner.append(run.v1)
    waves = {"time": np.array(times), "v(vctrl)": np.array(vctrl), "v(inner)": np.array(inner)}
    return waves, np.array(run.reference_edges), np.array(run.feedback_edges)


def test_the_model_agrees_with_itself_and_not_with_another_pump():
    from model_sets import linear_set
    parameters = linear_set()
    waves, reference, feedback = model_run(parameters)
    pairs = phase_errors(reference, feedback, 4e-9)
    same, start = loop.model_after_step(parameters, 12, 9, waves, "v(vctrl)", "v(inner)", reference, feedback)
    assert loop.step_agreement(pairs, same, start) < 0.5
    other, start = loop.model_after_step(linear_set(unit=5e-6), 12, 9, waves, "v(vctrl)", "v(inner)", reference, feedback)
    assert loop.step_agreement(pairs, other, start) > 5


# ------------------------------------------------------------------------------
# Model against the ten transistor cycles
# ------------------------------------------------------------------------------

def cycles_run(parameters, band=12, code=9, offset=60e-12):
    """Ten cycles made by the model itself: in lock, then the reference steps late by offset."""
    from scipy.optimize import brentq
    from pllmodel.loop import Loop
    volts = brentq(lambda v: float(parameters.frequency(band, v)) - 4e9, 0.0, 0.7)
    first = 4e-9 + parameters.fb_delay_s
    run = Loop(parameters, volts, band=band, code=code, divide=16, pump_on=True, first_reference=first)
    counted = loop.counted_start(first)
    run.reference_step(counted - 2e-9, offset)
    stop = counted + 10.25 * 4e-9
    grid = np.union1d(np.arange(0.25e-9, stop, 0.25e-9), [counted - 2e-9 + offset])
    times, vctrl, inner = [], [], []
    for time in grid:
        run.advance(time)
        times.append(time), vctrl.append(run.v2), inner.append(run.v1)
    waves = {"time": np.array(times), "v(vctrl)": np.array(vctrl), "v(inner)": np.array(inner)}
    reference, feedback = np.array(run.reference_edges), np.array(run.feedback_edges)
    pairs = phase_errors(reference, feedback, 4e-9)
    start = reference[reference > counted - 2e-9][0]
    return {"waves": waves, "feedback": feedback, "pairs": pairs[pairs[:, 0] >= start], "first": start}


def cycles_agreement(parameters, run):
    model, start = loop.model_over_cycles(parameters, 12, 9, run, "v(vctrl)", "v(inner)")
    return loop.step_agreement(run["pairs"], model, start, loop.CYCLE_OFFSET)


def test_cycles_model_agrees_with_itself():
    from model_sets import linear_set
    run = cycles_run(linear_set())
    assert run["pairs"][0, 1] == pytest.approx(-60e-12, abs=1e-12)
    assert run["pairs"][-1, 1] > -45e-12
    assert cycles_agreement(linear_set(), run) < 0.5
    loop.check_agreement(cycles_agreement(linear_set(), run))


def test_cycles_model_with_half_the_pump_disagrees():
    from model_sets import linear_set
    run = cycles_run(linear_set())
    agreement = cycles_agreement(linear_set(unit=1.25e-6), run)
    assert agreement > 20
    with pytest.raises(loop.LoopError, match="differ"):
        loop.check_agreement(agreement)


def test_cycles_with_a_creeping_ring_disagree():
    from model_sets import linear_set
    run = cycles_run(linear_set())
    late = run["pairs"].copy()
    late[:, 1] += np.arange(late.shape[0]) * 1.6e-12
    assert cycles_agreement(linear_set(), run | {"pairs": late}) == pytest.approx(10 * 1.6 / 60 * 100, rel=0.01)


@pytest.mark.parametrize("agreement", [20.01, 45.0, math.nan])
def test_agreement_over_the_limit_fails(agreement):
    with pytest.raises(loop.LoopError):
        loop.check_agreement(agreement)


def test_cycles_model_needs_the_run():
    from model_sets import linear_set
    parameters = linear_set()
    run = cycles_run(parameters)
    with pytest.raises(loop.LoopError, match="no FB edge"):
        cycles_agreement(parameters, run | {"feedback": run["feedback"][run["feedback"] < run["first"] - 3e-9]})
    short = {name: values[:20] for name, values in run["waves"].items()}
    with pytest.raises(loop.LoopError, match="do not cover"):
        cycles_agreement(parameters, run | {"waves": short})
    garbled = run["waves"] | {"v(vctrl)": np.full(run["waves"]["time"].size, np.nan)}
    with pytest.raises(loop.LoopError, match="not a number"):
        cycles_agreement(parameters, run | {"waves": garbled})
    with pytest.raises(MeasureError):
        cycles_agreement(parameters, run | {"pairs": run["pairs"][:6]})


# ------------------------------------------------------------------------------
# Slow gate of the ring's tail at the start of each ring run
# ------------------------------------------------------------------------------

def fake_runs(log, op_log):
    calls = []

    def run_waves(body, name, signals, folder=None, timeout_s=1800, after=()):
        calls.append({"name": name, "after": list(after), "body": body})
        return {"time": np.array([0.0, 1e-9])}, log

    def run(body, name, folder=None, timeout_s=1800):
        calls.append({"name": name, "body": body})
        return op_log

    return run_waves, run, calls


@pytest.fixture
def gate_runs(monkeypatch):
    monkeypatch.setattr(loop, "SLOW_GATE_DC", {})
    monkeypatch.setattr(loop, "SLOW_GATE_STARTS", {})

    def install(log="slow_gate_start = 0.2925\n", op_log="slow_gate_dc = 0.2940\n"):
        run_waves, run, calls = fake_runs(log, op_log)
        monkeypatch.setattr(loop.spice, "run_waves", run_waves)
        monkeypatch.setattr(loop.spice, "run", run)
        return calls

    return install


CORE_BODY = "Vdd vdd 0 {vdd}\nBen_vco en_vco 0 V = v(vdd)*0.5\nxcore vdd 0 ref pll_core\n.tran 1p 1n 0 2p"
CODES = {"B0": 1, "B1": 0, "T0": 1}


def test_operating_point_body_swaps_lines_and_drops_the_transient():
    body = loop.operating_point_body(CORE_BODY, {"Ben_vco en_vco 0 ": "Ven_vco en_vco 0 {vdd}"})
    assert body.splitlines() == ["Vdd vdd 0 {vdd}", "Ven_vco en_vco 0 {vdd}", "xcore vdd 0 ref pll_core"]


def test_operating_point_body_needs_exactly_one_line():
    with pytest.raises(loop.LoopError):
        loop.operating_point_body(CORE_BODY, {"xtail vdd 0 en_vco ": "xtail"})
    with pytest.raises(loop.LoopError):
        loop.operating_point_body(CORE_BODY + "\nBen_vco en_vco 0 V = 0", {"Ben_vco en_vco 0 ": "Ven_vco"})


def test_core_runs_record_the_slow_gate_with_one_operating_point(gate_runs):
    calls = gate_runs()
    loop.run_core(CODES, CORE_BODY, "open_1", ["v(clk0)"], None)
    loop.run_core(CODES, CORE_BODY.replace("0.5", "0.25"), "cycles", ["v(clk0)"], None)
    assert loop.SLOW_GATE_STARTS == {"open_1": pytest.approx(-1.5), "cycles": pytest.approx(-1.5)}
    assert [call["name"] for call in calls] == ["open_1_op", "open_1", "cycles"]
    assert calls[1]["after"] == ["let slow_gate_start = v(xcore.xtail.ng)[0]", "print slow_gate_start"]
    assert "Ven_vco en_vco 0 {vdd}" in calls[0]["body"] and ".tran" not in calls[0]["body"]
    assert "let slow_gate_dc = v(xcore.xtail.ng)" in calls[0]["body"]
    assert calls[1]["body"].splitlines()[-2:] == [".ic v(xcore.xtail.ng)=0.294000000",
                                                  loop.gate_hold("xcore.xtail.ng", 0.294)]
    assert ".ic v(xcore.xtail.ng)" not in calls[0]["body"] and "Bslow_gate_hold" not in calls[0]["body"]
    loop.run_core(CODES | {"B1": 1}, CORE_BODY, "open_2", ["v(clk0)"], None)
    assert [call["name"] for call in calls[-2:]] == ["open_2_op", "open_2"]


def test_ring_runs_fail_on_a_log_without_the_slow_gate(gate_runs):
    gate_runs(log="")
    with pytest.raises(loop.spice.SimulationError):
        loop.run_core(CODES, CORE_BODY, "open_1", ["v(clk0)"], None)
    loop.SLOW_GATE_DC.clear()
    gate_runs(op_log="slow_gate_dc = nan\n")
    with pytest.raises(loop.spice.SimulationError):
        loop.run_core(CODES, CORE_BODY, "open_1", ["v(clk0)"], None)


def test_ring_runs_skip_a_tail_stand_in(gate_runs, monkeypatch):
    calls = gate_runs(log="")
    monkeypatch.setattr(loop, "STAND_INS", {"pll_tail"})
    loop.run_core(CODES, CORE_BODY, "open_1", ["v(clk0)"], None)
    assert [call["name"] for call in calls] == ["open_1"] and loop.SLOW_GATE_STARTS == {}


# ------------------------------------------------------------------------------
# Tail of the step and the settled offset
# ------------------------------------------------------------------------------

BOUNDS = (144e-9, 432e-9)


def tail(offset, amplitude, tau, first=104e-9, last=500e-9):
    edges = np.arange(first, last, 4e-9)
    return np.column_stack([edges, offset + amplitude * np.exp(-(edges - loop.TAIL_START) / tau)])


@pytest.mark.parametrize("offset, amplitude, tau", [(2.5e-12, 8e-12, 280e-9), (-3.2e-12, -6e-12, 200e-9),
                                                    (-1e-12, 5e-12, 400e-9)])
def test_tail_fit_of_a_known_decay(offset, amplitude, tau):
    found, height, constant = loop.tail_fit(tail(offset, amplitude, tau), BOUNDS)
    start = np.arange(104e-9, 500e-9, 4e-9)
    first = start[start >= loop.TAIL_START][0]
    assert found == pytest.approx(offset, abs=0.01e-12)
    assert height == pytest.approx(amplitude * math.exp(-(first - loop.TAIL_START) / tau), rel=1e-3)
    assert constant == pytest.approx(tau, rel=1e-3)


def test_tail_fit_reads_only_edges_after_its_start():
    pairs = tail(2e-12, 5e-12, 250e-9)
    pairs[pairs[:, 0] < loop.TAIL_START, 1] = 90e-12
    assert loop.tail_fit(pairs, BOUNDS)[0] == pytest.approx(2e-12, abs=0.01e-12)


def test_tail_fit_of_a_trace_with_no_decay():
    offset, amplitude, _ = loop.tail_fit(tail(-3e-12, 0.0, 300e-9), BOUNDS)
    assert offset == pytest.approx(-3e-12, abs=1e-16)
    assert abs(amplitude) < 1e-16


def test_tail_fit_is_not_the_last_cycles_mean():
    pairs = tail(1e-12, 10e-12, 288e-9)
    assert loop.tail_fit(pairs, BOUNDS)[0] == pytest.approx(1e-12, abs=0.01e-12)
    assert pairs[-10:, 1].mean() > 2e-12


def test_tail_fit_of_a_garbled_or_short_trace_fails():
    pairs = tail(2e-12, 5e-12, 250e-9)
    garbled = pairs.copy()
    garbled[40, 1] = np.nan
    with pytest.raises(MeasureError):
        loop.tail_fit(garbled, BOUNDS)
    with pytest.raises(MeasureError):
        loop.tail_fit(pairs[-12:], BOUNDS)
    with pytest.raises(MeasureError):
        loop.tail_fit(pairs[::-1], BOUNDS)
    with pytest.raises(MeasureError):
        loop.tail_fit(pairs[:, 1], BOUNDS)
    with pytest.raises(MeasureError):
        loop.tail_fit(pairs, (300e-9, 100e-9))


# ------------------------------------------------------------------------------
# Slow gate in the running ring
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("distance", [0.04e-3, -0.02e-3])
def test_slow_gate_settles_where_its_drift_points(distance):
    time = np.arange(0, 60e-9, 2e-12)
    rc = 2.5e-6
    gate = 0.294 + distance * (1 - np.exp(-time / rc)) + 2e-6 * np.sin(2 * np.pi * 8e9 * time)
    found = loop.slow_gate_running(time, gate, 10e-9, 0.294, rc)
    assert found == pytest.approx(distance, abs=0.002e-3)


def test_slow_gate_running_needs_its_samples():
    time = np.arange(0, 60e-9, 2e-12)
    gate = np.full(time.size, 0.294)
    assert loop.slow_gate_running(time, gate, 10e-9, 0.294, 2.5e-6) == pytest.approx(0.0, abs=1e-12)
    with pytest.raises(MeasureError):
        loop.slow_gate_running(time, gate, 55e-9, 0.294, 2.5e-6)
    gate[-5] = np.nan
    with pytest.raises(MeasureError):
        loop.slow_gate_running(time, gate, 10e-9, 0.294, 2.5e-6)


# ------------------------------------------------------------------------------
# What each block puts onto VCTRL in lock
# ------------------------------------------------------------------------------

def test_time_average_of_a_known_wave():
    time = np.sort(np.concatenate([np.linspace(0, 8e-9, 4001), [1.0001e-9, 3.3e-9]]))
    wave = 5e-9 + 2e-9 * np.sin(2 * np.pi * 250e6 * time)
    assert loop.time_average(time, wave, 0.0, 8e-9) == pytest.approx(5e-9, rel=1e-6)
    with pytest.raises(MeasureError):
        loop.time_average(time, wave, 4e-9, 2e-9)
    with pytest.raises(MeasureError):
        loop.time_average(time, np.full(time.size, np.nan), 0.0, 8e-9)


def pulses(time, starts, width, vdd=0.7):
    level = np.zeros(time.size)
    for start in starts:
        level += vdd * ((time >= start) & (time < start + width))
    return level


@pytest.mark.parametrize("up, down", [(45e-12, 38e-12), (38e-12, 45e-12)])
def test_lock_sources_from_known_pulses_and_currents(monkeypatch, up, down):
    monkeypatch.setenv("SIGNOFF_VDD", "0.7")
    reference = 100e-9 + 4e-9 * np.arange(14)
    time = np.arange(90e-9, 160e-9, 0.5e-12)
    waves = {"time": time, "v(up)": pulses(time, reference, up), "v(dn)": pulses(time, reference + 1e-12, down),
             "i(vcp_meter)": np.full(time.size, 3e-9), "i(vpreset_meter)": np.full(time.size, -1.5e-9),
             "i(vtail_meter)": np.full(time.size, 0.25e-9)}
    found = loop.lock_sources(waves, reference)
    assert found["up_width_ps"] == pytest.approx(up * 1e12, abs=0.6)
    assert found["dn_width_ps"] == pytest.approx(down * 1e12, abs=0.6)
    assert found["lock_cp_current_na"] == pytest.approx(3.0)
    assert found["lock_preset_current_na"] == pytest.approx(-1.5)
    assert found["lock_tail_current_na"] == pytest.approx(-0.25)
    with pytest.raises(MeasureError):
        loop.lock_sources(waves, reference[:5])


@pytest.mark.parametrize("error", [9.9e-12, -9.9e-12, 0.2e-12])
def test_cycles_aligned_within_the_limit_pass(error):
    loop.check_alignment(error)


@pytest.mark.parametrize("error", [10.1e-12, -25e-12, float("nan")])
def test_cycles_off_alignment_fail(error):
    with pytest.raises(loop.LoopError, match="from alignment"):
        loop.check_alignment(error)
