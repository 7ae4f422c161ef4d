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
