# ------------------------------------------------------------------------------
# test_model.py: model bench measurements and block fits
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from model_sets import linear_set
from pllbench import blocks, model
from pllbench.measure import MeasureError
from pllmodel.transfer import SampledLoop

PERIOD = 4e-9


# ------------------------------------------------------------------------------
# Lock time
# ------------------------------------------------------------------------------

def decaying_edges(first_error, tau_cycles, cycles=400, start=1e-6):
    reference = start + PERIOD * np.arange(cycles)
    errors = first_error * np.exp(-np.arange(cycles) / tau_cycles)
    return reference, reference + errors


@pytest.mark.parametrize("sign", [1, -1])
def test_lock_time_of_a_known_decay(sign):
    reference, feedback = decaying_edges(sign * 100e-12, 20)
    # |error| falls to 10 ps at cycle 20 ln 10 = 46.05, so cycle 47 is the first inside
    assert model.lock_time(reference, feedback, 1e-6) == pytest.approx(47 * PERIOD, rel=1e-9)


def test_lock_time_counts_from_release_not_from_the_first_edge():
    reference, feedback = decaying_edges(100e-12, 20)
    assert model.lock_time(reference, feedback, 1e-6 - 20 * PERIOD) == pytest.approx(67 * PERIOD, rel=1e-9)


def test_a_loop_that_never_settles_has_no_lock_time():
    reference, feedback = decaying_edges(100e-12, 1e9)
    assert model.lock_time(reference, feedback, 1e-6) is None


def test_a_late_excursion_restarts_the_lock_time():
    reference, feedback = decaying_edges(100e-12, 20)
    feedback[300] += 30e-12
    assert model.lock_time(reference, feedback, 1e-6) == pytest.approx(301 * PERIOD, rel=1e-9)


def test_reference_edges_past_the_last_feedback_edge_are_left_out():
    reference, feedback = decaying_edges(100e-12, 20)
    assert model.lock_time(reference, feedback[:-2], 1e-6) == pytest.approx(47 * PERIOD, rel=1e-9)


def test_too_few_edges_fail():
    reference, feedback = decaying_edges(100e-12, 20, cycles=10)
    with pytest.raises(MeasureError):
        model.lock_time(reference, feedback, 1e-6)
    with pytest.raises(MeasureError):
        model.edge_errors([], [1e-9])


def test_edge_errors_take_the_nearest_edge_either_side():
    reference = np.array([10e-9, 14e-9, 18e-9])
    feedback = np.array([9.99e-9, 14.02e-9, 17.5e-9, 18.3e-9])
    assert model.edge_errors(reference, feedback) == pytest.approx([-10e-12, 20e-12, 300e-12])


# ------------------------------------------------------------------------------
# Figures over N
# ------------------------------------------------------------------------------

def row(divide, bandwidth, peaking, lock, v_lock=0.35, code=9, secant=1.02):
    return {"divide": divide, "bandwidth_mhz": bandwidth, "peaking_db": peaking, "lock_time_us": lock,
            "v_lock": v_lock, "code": code, "secant_over_slope": secant}


@pytest.mark.parametrize("order", [1, -1])
def test_worst_over_ratios_in_both_orders(order):
    rows = [row(8, 7.1, 0.9, 0.8, 0.31, 8, 0.97), row(16, 8.4, 1.1, 1.3, 0.40, 11, 1.04)][::order]
    worst = model.worst_figures(rows, 0.7, 4.0)
    assert worst["bandwidth_min_mhz"] == 7.1
    assert worst["bandwidth_max_mhz"] == 8.4
    assert worst["peaking_db"] == 1.1
    assert worst["lock_time_us"] == 1.3
    assert worst["secant_error_max_pct"] == pytest.approx(4.0)
    assert worst["window_margin_mv"] == pytest.approx(100.0)
    assert (worst["trim_code_min"], worst["trim_code_max"]) == (8, 11)


def test_a_ratio_that_never_settles_counts_as_the_whole_run():
    worst = model.worst_figures([row(8, 7.1, 0.9, None), row(9, 7.2, 0.9, 0.5)], 0.7, 4.0)
    assert worst["lock_time_us"] == 4.0


def test_no_ratio_fails():
    with pytest.raises(MeasureError):
        model.worst_figures([], 0.7, 4.0)


def test_secant_of_a_straight_and_a_bent_curve():
    parameters = linear_set()
    assert model.secant_over_slope(parameters, 12, 0.30) == pytest.approx(1.0, rel=1e-6)


def test_loop_figures_of_a_known_loop():
    parameters = linear_set()
    reference, feedback = decaying_edges(100e-12, 20, start=40e-6)
    result = {"divide": 16, "band": 12, "trim": 9, "delta": 230, "v_lock": 0.35, "release_s": 40e-6,
              "lock_detect_s": 41e-6, "reference_edges": reference.tolist(), "feedback_edges": feedback.tolist()}
    figures = model.loop_figures(parameters, result)
    kvco = 2.0e9 * 1.06 ** 12 * 1.6
    expected, peaking = SampledLoop(22.5e-6, kvco, 16, 4e3, 72e-12, 1.8e-12, 250e6).bandwidth_and_peaking()
    assert figures["bandwidth_mhz"] == pytest.approx(expected / 1e6, rel=1e-6)
    assert figures["peaking_db"] == pytest.approx(peaking, rel=1e-6)
    assert figures["lock_time_us"] == pytest.approx(47 * PERIOD * 1e6, rel=1e-9)
    assert figures["detect_us"] == pytest.approx(1.0)


# ------------------------------------------------------------------------------
# Block fits
# ------------------------------------------------------------------------------

def impedance(frequency, r, c1, c2):
    s = 2j * math.pi * frequency
    return 1 / (s * c2 + 1 / (r + 1 / (s * c1)))


@pytest.mark.parametrize("r, c1, c2", [(4e3, 72e-12, 1.8e-12), (4.8e3, 86.4e-12, 2.16e-12)])
def test_filter_values_come_back(r, c1, c2):
    values = [impedance(point, r, c1, c2) for point in blocks.FILTER_POINTS]
    assert blocks.filter_values(blocks.FILTER_POINTS, values) == pytest.approx((r, c1, c2), rel=1e-6)


@pytest.mark.parametrize("shape", [lambda s: 1 / (1 / 4e3 + s * 74e-12), lambda s: 1 / (s * 74e-12),
                                   lambda s: 1 / (1 / (4e3 + 1 / (s * 72e-12)) + 1 / (1e3 + 1 / (s * 1.8e-12)))])
def test_a_filter_of_another_shape_fails(shape):
    values = [shape(2j * math.pi * point) for point in blocks.FILTER_POINTS]
    with pytest.raises(blocks.BlockError):
        blocks.filter_values(blocks.FILTER_POINTS, values)


def test_impedances_are_read_and_a_missing_line_fails():
    text = "filter_0: 1.5e3 -2.2e6\nfilter_1: 4.0e3 -2.2e3\nfilter_2: 3.99e3 -8.8e-1\n"
    assert blocks.impedances(text)[1] == complex(4.0e3, -2.2e3)
    with pytest.raises(blocks.BlockError):
        blocks.impedances(text.replace("filter_1", "filter_x"))


def test_charge_gain_ratio_against_the_mean_current():
    assert blocks.charge_gain_ratio(36.5e-6, 36e-6, 38e-6) == pytest.approx(36.5 / 37)
    assert blocks.charge_gain_ratio(36.5e-6, 38e-6, 36e-6) == pytest.approx(36.5 / 37)
    with pytest.raises(blocks.BlockError):
        blocks.charge_gain_ratio(-36.5e-6, 36e-6, 38e-6)
    with pytest.raises(blocks.BlockError):
        blocks.charge_gain_ratio(36.5e-6, 0.0, 38e-6)


def test_pfd_skew_sign():
    # DN 10% stronger: charge is zero with FB 4 ps late; measured at 2.9 ps, so FB runs 1.1 ps late inside
    assert blocks.pfd_skew(40e-12, 2.9e-12, 35e-6, 38.5e-6) == pytest.approx(1.1e-12, rel=1e-9)
    assert blocks.pfd_skew(40e-12, 2.9e-12, 38.5e-6, 35e-6) == pytest.approx(-40e-12 * 3.5 / 38.5 - 2.9e-12)
    with pytest.raises(blocks.BlockError):
        blocks.pfd_skew(40e-12, 0.0, 0.0, 35e-6)


def test_ring_levels_span_the_window_and_the_presets():
    levels = blocks.ring_levels(0.7)
    assert levels[0] == pytest.approx(0.20) and levels[-1] == pytest.approx(0.50)
    assert 0.275 in [round(value, 4) for value in levels] and 0.35 in [round(value, 4) for value in levels]
    assert np.all(np.diff(levels) > 0)


# ------------------------------------------------------------------------------
# Trimmed at one temperature end, run at the other
# ------------------------------------------------------------------------------

def test_counted_calibration_finds_the_nearest_band_and_code():
    parameters = linear_set()
    band, code, fault = model.counted_calibration(parameters, 16)
    at_mid = [float(parameters.frequency(b, 0.35)) for b in range(16)]
    assert band == int(np.argmin([abs(f - 4e9) for f in at_mid]))
    delta = (math.floor(float(parameters.frequency(band, 0.425)) / 16 * 1024 * 4e-9)
             - math.floor(float(parameters.frequency(band, 0.275)) / 16 * 1024 * 4e-9))
    assert code == (2 * 2046 + delta) // (2 * delta) and fault == ""


def test_the_same_blocks_lock_inside_the_window():
    parameters = linear_set()
    case = model.drift_case(parameters, parameters, 16)
    assert 0.2 < case["v_lock"] < 0.5
    assert float(parameters.frequency(case["band"], case["v_lock"])) == pytest.approx(4e9, rel=1e-6)
    kvco = 2.0e9 * 1.06 ** case["band"] * 1.6
    loop = SampledLoop(case["code"] * 2.5e-6, kvco, 16, 4e3, 72e-12, 1.8e-12, 250e6)
    assert (case["bandwidth_mhz"] * 1e6, case["peaking_db"]) == pytest.approx(loop.bandwidth_and_peaking(), rel=1e-6)


def test_a_ring_slower_when_run_moves_the_lock_point_up():
    cold, hot = linear_set(), linear_set(band_step=0.055)
    same = model.drift_case(cold, cold, 16)
    moved = model.drift_case(cold, hot, 16)
    assert moved["band"] == same["band"] and moved["v_lock"] > same["v_lock"]


def test_a_ring_that_cannot_reach_has_no_lock_point():
    cold = linear_set()
    hot = linear_set(band_step=0.02)
    case = model.drift_case(cold, hot, 16)
    assert case["v_lock"] is None and case["window_margin_mv"] == -200.0
    figures = model.drift_figures([case, model.drift_case(cold, cold, 16)])
    assert figures["unlocked_cases"] == 1 and figures["window_margin_mv"] == -200.0


@pytest.mark.parametrize("order", [1, -1])
def test_drift_figures_in_both_orders(order):
    cases = [{"v_lock": 0.3, "bandwidth_mhz": 6.0, "peaking_db": 1.2, "window_margin_mv": 100.0},
             {"v_lock": 0.45, "bandwidth_mhz": 9.0, "peaking_db": 0.8, "window_margin_mv": 50.0}][::order]
    figures = model.drift_figures(cases)
    assert (figures["bandwidth_min_mhz"], figures["bandwidth_max_mhz"]) == (6.0, 9.0)
    assert figures["peaking_db"] == 1.2 and figures["window_margin_mv"] == 50.0


# ------------------------------------------------------------------------------
# Release level
# ------------------------------------------------------------------------------

def test_release_distance_of_a_known_release():
    figures = model.release_figures({"divide": 14, "release_code": -7, "v_release": 0.3012, "v_lock": 0.3105})
    assert figures == {"release_code": -7, "release_distance_mv": pytest.approx(-9.3, abs=1e-9)}


@pytest.mark.parametrize("order", [1, -1])
def test_worst_release_distance_in_both_orders(order):
    rows = [{"release_distance_mv": 4.5}, {"release_distance_mv": -12.0}, {"release_distance_mv": 7.0}][::order]
    assert model.worst_release_distance(rows) == 12.0


@pytest.mark.parametrize("result", [{"divide": 8, "v_lock": 0.35}, {"divide": 8, "v_release": None, "v_lock": 0.35},
                                    {"divide": 8, "v_release": float("nan"), "v_lock": 0.35},
                                    {"divide": 8, "v_release": "0.3", "v_lock": 0.35}])
def test_a_missing_release_level_fails(result):
    with pytest.raises(MeasureError):
        model.release_figures(result)


def test_no_release_fails():
    with pytest.raises(MeasureError):
        model.worst_release_distance([])
