# ------------------------------------------------------------------------------
# test_pllmodel.py: loop model and sampled transfer against known answers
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
from pllmodel.transfer import SampledLoop, TransferError

PERIOD = 4e-9


# ------------------------------------------------------------------------------
# Sampled transfer
# ------------------------------------------------------------------------------

def edge_model_step(parameters, band, code, divide, step=1e-12, edges=200):
    """Phase error at each REF edge from a small reference step on, over the first error."""
    volts = lock_voltage(parameters, band, divide / PERIOD)
    loop = Loop(parameters, volts, band=band, code=code, divide=divide, pump_on=True,
                first_reference=PERIOD + parameters.fb_delay_s)
    start = 100e-9
    loop.reference_step(start, step)
    loop.advance(start + edges * PERIOD)
    pairs = phase_errors(loop.reference_edges, loop.feedback_edges, PERIOD)
    assert np.max(np.abs(pairs[pairs[:, 0] < start - PERIOD / 2, 1])) < 1e-3 * step
    after = pairs[pairs[:, 0] > start - PERIOD / 2, 1]
    assert after[0] == pytest.approx(-step, rel=1e-6)
    return after / after[0], volts


@pytest.mark.parametrize("band, code, divide", [(12, 9, 16), (1, 9, 8), (12, 4, 16), (12, 18, 16)])
def test_sampled_loop_follows_the_edge_model_step(band, code, divide):
    parameters = linear_set()
    error, volts = edge_model_step(parameters, band, code, divide)
    icp = 0.5 * sum(parameters.pump_currents(code, volts))
    loop = SampledLoop(icp, parameters.gain(band, volts), divide, parameters.r_ohm, parameters.c1_f,
                       parameters.c2_f, parameters.f_ref)
    assert np.max(np.abs(error - (1 - loop.step_response(error.size)))) < 0.01

    # twice the pump current leaves the 1% band
    double = SampledLoop(2 * icp, parameters.gain(band, volts), divide, parameters.r_ohm, parameters.c1_f,
                         parameters.c2_f, parameters.f_ref)
    assert np.max(np.abs(error - (1 - double.step_response(error.size)))) > 0.05


def test_a_charge_half_a_period_late_misses_the_edge_model():
    parameters = linear_set()
    band, code, divide = 12, 9, 16
    error, volts = edge_model_step(parameters, band, code, divide)
    icp = 0.5 * sum(parameters.pump_currents(code, volts))
    kvco, r, c1, c2 = parameters.gain(band, volts), parameters.r_ohm, parameters.c1_f, parameters.c2_f
    total, tau = c1 + c2, r * c1 * c2 / (c1 + c2)

    def advance(t):
        return icp * kvco / (divide * parameters.f_ref) * (t / total + r * (c1 / total) ** 2 * (1 - np.exp(-t / tau)))

    def response(kernel):
        errors = np.zeros(error.size)
        for n in range(error.size):
            errors[n] = 1 - sum(kernel[n - k] * errors[k] for k in range(n))
        return errors

    edges = np.arange(error.size)
    on_time = response(advance(edges * PERIOD))
    late = response(np.where(edges > 0, advance((edges - 0.5) * PERIOD), 0.0))
    loop = SampledLoop(icp, kvco, divide, r, c1, c2, parameters.f_ref)
    assert 1 - loop.step_response(error.size) == pytest.approx(on_time, abs=1e-9)
    assert np.max(np.abs(error - on_time)) < 0.01
    assert np.max(np.abs(error - late)) > 0.02


def test_a_loop_without_zero_or_c2_has_its_poles_on_the_unit_circle():
    # L(z) = k z / (z - 1)^2, so the poles solve z^2 + (k - 2) z + 1 = 0
    icp, kvco, divide, c1 = 12.5e-6, 5e9, 10, 0.1e-12
    k = icp * kvco * PERIOD / (divide / PERIOD * c1)
    assert k == pytest.approx(1.0)
    poles = SampledLoop(icp, kvco, divide, 0.0, c1, 0.0, 1 / PERIOD).poles()
    assert sorted(np.angle(poles)) == pytest.approx([-math.pi / 3, math.pi / 3], abs=1e-9)
    assert np.abs(poles) == pytest.approx([1.0, 1.0], abs=1e-9)

    doubled = SampledLoop(2 * icp, kvco, divide, 0.0, c1, 0.0, 1 / PERIOD).poles()
    assert sorted(np.angle(doubled)) == pytest.approx([-math.pi / 2, math.pi / 2], abs=1e-9)
    with pytest.raises(TransferError, match="unstable"):
        SampledLoop(icp, kvco, divide, 0.0, c1, 0.0, 1 / PERIOD).bandwidth_and_peaking()


@pytest.mark.parametrize("k", [0.25, 0.5])
def test_a_proportional_loop_has_the_first_order_bandwidth(k):
    # C2 = 0 leaves L(z) = k / (z - 1) and H = k / (z - 1 + k); a C1 of 10 uF keeps its integral path below 2 Hz
    icp, kvco, divide, f_ref = 10e-6, 5e9, 10, 250e6
    r = k * divide * f_ref / (icp * kvco)
    bandwidth, peaking = SampledLoop(icp, kvco, divide, r, 10e-6, 0.0, f_ref).bandwidth_and_peaking()
    angle = math.acos((1 + (1 - k) ** 2 - 2 * k ** 2) / (2 * (1 - k)))
    assert bandwidth == pytest.approx(angle * f_ref / (2 * math.pi), rel=1e-6)
    assert peaking == pytest.approx(0.0, abs=1e-4)


def test_a_slow_loop_approaches_the_continuous_second_order_formula():
    r, c1, icp, kvco, divide = 88e3, 72e-12, 1e-6, 1.137e8, 16
    omega = math.sqrt(icp * kvco / (divide * c1))
    zeta = r * c1 * omega / 2
    expected = omega * math.sqrt(1 + 2 * zeta ** 2 + math.sqrt((1 + 2 * zeta ** 2) ** 2 + 1)) / (2 * math.pi)
    bandwidth, peaking = SampledLoop(icp, kvco, divide, r, c1, 0.0, 250e6).bandwidth_and_peaking()
    assert bandwidth == pytest.approx(expected, rel=2e-3)
    ratio = (2 * zeta * omega) ** 2
    grid = 2 * math.pi * np.logspace(3, 7, 40001)
    continuous = np.sqrt((omega ** 4 + ratio * grid ** 2) / ((omega ** 2 - grid ** 2) ** 2 + ratio * grid ** 2))
    assert peaking == pytest.approx(20 * math.log10(np.max(continuous)), abs=0.01)


def test_the_reference_and_ring_transfers_add_to_one():
    loop = SampledLoop(22.5e-6, 6.5e9, 16, 4e3, 72e-12, 1.8e-12, 250e6)
    frequency = np.geomspace(1e4, 125e6, 50)
    assert loop.closed_loop(frequency) + loop.error(frequency) == pytest.approx(np.ones(frequency.size))
    with pytest.raises(TransferError):
        loop.closed_loop([0.0, 1e6])


@pytest.mark.parametrize("change", [{"icp": 0.0}, {"kvco": -6e9}, {"divide": math.nan}, {"r": -1.0},
                                    {"c1": "72p"}, {"c2": math.inf}, {"f_ref": 0.0}, {"divide": True}])
def test_garbled_loop_values_fail(change):
    values = {"icp": 22.5e-6, "kvco": 6.5e9, "divide": 16, "r": 4e3, "c1": 72e-12, "c2": 1.8e-12, "f_ref": 250e6}
    with pytest.raises(TransferError):
        SampledLoop(**(values | change))


def test_a_loop_too_fast_for_its_reference_or_a_frequency_past_half_the_rate_fails():
    with pytest.raises(TransferError, match="unstable"):
        SampledLoop(2e-3, 6.5e9, 16, 4e3, 72e-12, 1.8e-12, 250e6).bandwidth_and_peaking()
    loop = SampledLoop(22.5e-6, 6.5e9, 16, 4e3, 72e-12, 1.8e-12, 250e6)
    with pytest.raises(TransferError):
        loop.closed_loop([1e6, 130e6])
    with pytest.raises(TransferError):
        loop.error([math.nan])


# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------

def test_parameters_round_trip(tmp_path):
    parameters = linear_set()
    parameters.to_json(tmp_path / "set.json")
    again = Parameters.from_json(tmp_path / "set.json")
    assert again.frequency(12, 0.35) == pytest.approx(parameters.frequency(12, 0.35))
    assert again.pump_currents(9, 0.35) == pytest.approx((22.5e-6, 22.5e-6))


def test_charge_gain_ratio_scales_the_pump_and_survives_json(tmp_path):
    parameters = linear_set()
    fields = {name: getattr(parameters, name) for name in parameters.__dataclass_fields__}
    steeper = Parameters(**{**fields, "charge_gain_ratio": 1.08})
    assert steeper.pump_currents(9, 0.35) == pytest.approx((1.08 * 22.5e-6, 1.08 * 22.5e-6))
    steeper.to_json(tmp_path / "set.json")
    assert Parameters.from_json(tmp_path / "set.json").charge_gain_ratio == pytest.approx(1.08)
    data = json.loads((tmp_path / "set.json").read_text())
    del data["charge_gain_ratio"]
    (tmp_path / "older.json").write_text(json.dumps(data))
    assert Parameters.from_json(tmp_path / "older.json").pump_currents(9, 0.35) == pytest.approx((22.5e-6, 22.5e-6))
    for wrong in (0.2, 2.0, math.nan, True, "1.0"):
        with pytest.raises(ParameterError):
            Parameters(**{**fields, "charge_gain_ratio": wrong})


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
