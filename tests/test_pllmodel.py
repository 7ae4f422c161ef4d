# ------------------------------------------------------------------------------
# test_pllmodel.py: loop model and transfer against known answers
# ------------------------------------------------------------------------------

import json
import math

import numpy as np
import pytest
from scipy.optimize import brentq

from model_sets import linear_set
from pllbench.edges import phase_errors
from pllmodel.loop import Loop, ModelError
from pllmodel.parameters import ParameterError, Parameters
from pllmodel.transfer import TransferError, bandwidth_and_peaking, crossover_hz, open_loop

PERIOD = 4e-9


def scale_for_crossover(fc, r, c1, c2):
    return 1 / abs(open_loop(fc, 1, 1, 1, r, c1, c2))


# ------------------------------------------------------------------------------
# Transfer
# ------------------------------------------------------------------------------

def test_the_first_filter_of_the_plan_reads_9_36_mhz():
    gain = scale_for_crossover(6.75e6, 8e3, 16e-12, 0.52e-12)
    assert crossover_hz(gain, 1, 1, 8e3, 16e-12, 0.52e-12) == pytest.approx(6.75e6, rel=1e-6)
    bandwidth, _ = bandwidth_and_peaking(gain, 1, 1, 8e3, 16e-12, 0.52e-12)
    assert bandwidth == pytest.approx(9.36e6, rel=0.005)


def test_second_order_loop_matches_its_formula():
    r, c1, c2 = 4e3, 72e-12, 1e-20
    icp, kvco, divide = 30e-6, 6e9, 16
    omega = math.sqrt(icp * kvco / (divide * c1))
    zeta = r * c1 * omega / 2
    expected = omega * math.sqrt(1 + 2 * zeta ** 2 + math.sqrt((1 + 2 * zeta ** 2) ** 2 + 1)) / (2 * math.pi)
    bandwidth, peaking = bandwidth_and_peaking(icp, kvco, divide, r, c1, c2)
    assert bandwidth == pytest.approx(expected, rel=1e-4)
    grid = np.logspace(4, 9, 200001)
    gain = open_loop(grid, icp, kvco, divide, r, c1, c2)
    assert peaking == pytest.approx(20 * math.log10(np.max(np.abs(gain / (1 + gain)))), abs=1e-3)


def test_more_current_widens_the_loop_and_a_delay_adds_peaking():
    base = bandwidth_and_peaking(30e-6, 6e9, 16, 4e3, 72e-12, 1.8e-12)
    double = bandwidth_and_peaking(60e-6, 6e9, 16, 4e3, 72e-12, 1.8e-12)
    delayed = bandwidth_and_peaking(30e-6, 6e9, 16, 4e3, 72e-12, 1.8e-12, delay=2e-9)
    assert 1.6 < double[0] / base[0] < 2.2
    assert delayed[1] > base[1]


def test_a_negative_gain_fails():
    with pytest.raises(TransferError):
        bandwidth_and_peaking(30e-6, -6e9, 16, 4e3, 72e-12, 1.8e-12)


# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------

def test_parameters_round_trip(tmp_path):
    parameters = linear_set()
    parameters.to_json(tmp_path / "set.json")
    again = Parameters.from_json(tmp_path / "set.json")
    assert again.frequency(12, 0.35) == pytest.approx(parameters.frequency(12, 0.35))
    assert again.pump_currents(9, 0.35) == pytest.approx((22.5e-6, 22.5e-6))


def test_a_missing_or_garbled_set_fails(tmp_path):
    with pytest.raises(ParameterError):
        Parameters.from_json(tmp_path / "none.json")
    (tmp_path / "garbled.json").write_text("{ring")
    with pytest.raises(ParameterError):
        Parameters.from_json(tmp_path / "garbled.json")
    data = json.loads(json.dumps(linear_set().__dict__, default=str))
    short = {name: value for name, value in data.items() if not name.startswith("_") and name != "ring_hz"}
    (tmp_path / "short.json").write_text(json.dumps(short))
    with pytest.raises(ParameterError, match="ring_hz"):
        Parameters.from_json(tmp_path / "short.json")


def test_a_ring_grid_that_does_not_rise_fails():
    parameters = linear_set()
    with pytest.raises(ParameterError):
        Parameters(**{**{name: getattr(parameters, name) for name in parameters.__dataclass_fields__},
                      "ring_volts": [0.1, 0.3, 0.2, 0.4, 0.5, 0.6]})


def test_ring_curve_continues_straight_past_its_points():
    parameters = linear_set()
    slope = 2.0e9 * 1.6
    assert float(parameters.frequency(0, 0.0)) == pytest.approx(2.0e9 * (1 - 1.6 * 0.35), rel=1e-9)
    assert parameters.gain(0, 0.35) == pytest.approx(slope, rel=1e-9)
    assert parameters.gain(0, 0.70) == pytest.approx(slope, rel=1e-9)


# ------------------------------------------------------------------------------
# Loop
# ------------------------------------------------------------------------------

def lock_voltage(parameters, band, target):
    return brentq(lambda volts: float(parameters.frequency(band, volts)) - target, 0.0, 0.7)


def locked_loop(parameters, band=12, code=9, divide=16):
    volts = lock_voltage(parameters, band, divide / PERIOD)
    return Loop(parameters, volts, band=band, code=code, divide=divide, pump_on=True,
                first_reference=divide * PERIOD / divide + parameters.fb_delay_s)


def test_open_loop_divides_the_ring():
    parameters = linear_set()
    loop = Loop(parameters, 0.35, band=12, code=9, divide=16, pump_on=False)
    loop.advance(200e-9)
    period = np.diff(loop.feedback_edges)
    assert period == pytest.approx(16 / float(parameters.frequency(12, 0.35)), rel=1e-9)
    assert len(loop.reference_edges) == 50


def test_a_late_reference_step_is_pulled_in():
    parameters = linear_set()
    loop = locked_loop(parameters)
    loop.reference_step(100e-9, 100e-12)
    loop.advance(600e-9)
    pairs = phase_errors(loop.reference_edges, loop.feedback_edges, PERIOD)
    after = pairs[pairs[:, 0] > 100e-9]
    assert after[0, 1] == pytest.approx(-100e-12, abs=0.5e-12)
    assert abs(after[-1, 1]) < 5e-12
    assert np.max(np.abs(pairs[pairs[:, 0] < 100e-9, 1])) < 0.5e-12


def test_pump_mismatch_sets_the_static_offset():
    parameters = linear_set(down_share=1.1)
    loop = locked_loop(parameters)
    loop.advance(3e-6)
    pairs = phase_errors(loop.reference_edges, loop.feedback_edges, PERIOD)
    assert np.mean(pairs[-10:, 1]) == pytest.approx(40e-12 * 0.1, abs=0.3e-12)


def test_skew_moves_the_offset_the_other_way():
    parameters = linear_set(skew=5e-12)
    loop = locked_loop(parameters)
    loop.advance(3e-6)
    pairs = phase_errors(loop.reference_edges, loop.feedback_edges, PERIOD)
    assert np.mean(pairs[-10:, 1]) == pytest.approx(-5e-12, abs=0.3e-12)


def test_filter_update_keeps_charge_and_settles_its_difference():
    parameters = linear_set()
    loop = Loop(parameters, 0.30, band=0, code=1, divide=16, vco_on=False)
    current = 10e-6
    v2, v1 = loop._state_after(1e-6, current)
    total = parameters.c1_f + parameters.c2_f
    assert parameters.c1_f * v1 + parameters.c2_f * v2 == pytest.approx(total * 0.30 + current * 1e-6, rel=1e-12)
    assert v2 - v1 == pytest.approx(current * parameters.r_ohm * parameters.c1_f / total, rel=1e-9)


def test_a_preset_pulls_vctrl_to_its_level():
    parameters = linear_set()
    loop = Loop(parameters, 0.0, band=0, code=1, divide=16, preset="hi")
    loop.advance(6e-6)
    assert loop.v2 == pytest.approx(0.425, abs=1e-3)
    loop.set_controls(preset="lo")
    loop.advance(12e-6)
    assert loop.v2 == pytest.approx(0.275, abs=1e-3)


def test_controls_out_of_range_fail():
    loop = Loop(linear_set(), 0.35)
    with pytest.raises(ModelError):
        loop.set_controls(band=16)
    with pytest.raises(ModelError):
        loop.set_controls(speed=1)
    with pytest.raises(ModelError):
        loop.advance(-1e-9)


def test_a_new_ratio_waits_for_the_reload():
    parameters = linear_set()
    loop = Loop(parameters, 0.35, band=12, code=9, divide=16)
    loop.advance(10e-9)
    loop.set_controls(divide=8)
    loop.advance(40e-9)
    period = np.diff(loop.feedback_edges)
    ring = 1 / float(parameters.frequency(12, 0.35))
    assert period[0] == pytest.approx(16 * ring, rel=1e-9)
    assert period[-1] == pytest.approx(8 * ring, rel=1e-9)


# ------------------------------------------------------------------------------
# Hold and release DAC
# ------------------------------------------------------------------------------

def held_loop(to_count=None):
    parameters = linear_set()
    loop = Loop(parameters, 0.35, band=12, code=9, divide=16, hold=True, to_count=to_count)
    return parameters, loop, float(parameters.frequency(12, 0.35))


@pytest.mark.parametrize("to_count, phase", [(None, 0.0), (10.3, 0.3)])
def test_the_first_fb_edge_after_hold_comes_n_cycles_after_the_next_clk0_edge(to_count, phase):
    parameters, loop, frequency = held_loop(to_count)
    loop.advance(100.13e-9)
    assert loop.feedback_edges == []
    loop.set_controls(hold=False)
    loop.advance(120e-9)

    # CLK0 edges fall where the phase is the end of count's fraction
    first_clk = math.floor(frequency * 100.13e-9 - phase) + 1 + phase
    expected = (first_clk + 16) / frequency + parameters.fb_delay_s
    assert loop.feedback_edges[0] == pytest.approx(expected, abs=1e-14)
    assert np.diff(loop.feedback_edges) == pytest.approx(16 / frequency, rel=1e-9)


def test_a_new_ratio_is_loaded_while_held():
    parameters, loop, frequency = held_loop()
    loop.advance(50e-9)
    loop.set_controls(divide=8)
    loop.advance(60.05e-9)
    loop.set_controls(hold=False)
    loop.advance(80e-9)
    first_clk = math.floor(frequency * 60.05e-9) + 1
    assert loop.feedback_edges[0] == pytest.approx((first_clk + 8) / frequency + parameters.fb_delay_s, abs=1e-14)
    assert np.diff(loop.feedback_edges) == pytest.approx(8 / frequency, rel=1e-9)


def test_hold_stops_fb_until_it_falls():
    parameters = linear_set()
    loop = Loop(parameters, 0.35, band=12, code=9, divide=16)
    loop.advance(40e-9)
    count = len(loop.feedback_edges)
    loop.set_controls(hold=True)
    loop.advance(200e-9)
    assert count > 5 and len(loop.feedback_edges) == count and loop.feedback_edges[-1] <= 40e-9


@pytest.mark.parametrize("code, volts", [(8, 0.3875), (-31, 0.2046875), (0, 0.35)])
def test_a_dac_code_without_a_table_sets_v_mid_plus_code_times_a_32nd_of_the_span(code, volts):
    parameters = linear_set()
    assert parameters.preset_level(code) == pytest.approx(volts, abs=1e-12)
    loop = Loop(parameters, 0.0, band=0, code=1, divide=16, preset=code)
    loop.advance(6e-6)
    assert loop.v2 == pytest.approx(volts, abs=1e-3)


def dac_set(table):
    parameters = linear_set()
    return Parameters(**{**{name: getattr(parameters, name) for name in parameters.__dataclass_fields__},
                         "preset_dac_volts": table})


@pytest.mark.parametrize("code, volts", [(8, 0.395), (-16, 0.27), (24, 0.485), (-20, 0.25)])
def test_a_measured_dac_table_is_followed_straight_between_and_past_its_codes(code, volts):
    parameters = dac_set({"16": 0.44, "-16": 0.27, "0": 0.35})
    assert parameters.preset_level(code) == pytest.approx(volts, abs=1e-12)


def test_the_dac_table_survives_json(tmp_path):
    dac_set({"-16": 0.27, "0": 0.35, "16": 0.44}).to_json(tmp_path / "set.json")
    again = Parameters.from_json(tmp_path / "set.json")
    assert again.preset_level(-8) == pytest.approx(0.31, abs=1e-12)
    loop = Loop(again, 0.0, band=0, code=1, divide=16, preset=-8)
    loop.advance(6e-6)
    assert loop.v2 == pytest.approx(0.31, abs=1e-3)


@pytest.mark.parametrize("table", [{"0": 0.35}, {"0": 0.35, "32": 0.5}, {"0": 0.35, "x": 0.4},
                                   {0: 0.35, 16: 0.44}, {"0": 0.35, "16": 0.30}, {"0": 0.35, "16": float("nan")},
                                   {"0": 0.35, "+0": 0.36}, [0.35, 0.44]])
def test_a_bad_dac_table_fails(table):
    with pytest.raises(ParameterError):
        dac_set(table)


@pytest.mark.parametrize("preset", [32, -32, 2.0, True, "top"])
def test_a_preset_that_is_no_level_fails(preset):
    with pytest.raises(ModelError):
        Loop(linear_set(), 0.35, preset=preset)
