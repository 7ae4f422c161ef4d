# ------------------------------------------------------------------------------
# test_preset.py: measurements of the preset and release DAC testbench
# ------------------------------------------------------------------------------

import re
from pathlib import Path

import numpy as np
import pytest

from pllbench import blocks, preset
from pllbench.measure import MeasureError
from pllbench.preset import (code_bits, code_name, dac_level_error, dac_steps, drift_pct, edge_change_pct,
                             least_headroom, preset_levels, read_points, settle_time, start_time, value_at,
                             worst_leak)

ROOT = Path(__file__).resolve().parent.parent

LOG = """
Circuit: * points
POINT mid 1.25e-05 9.9e-06
v(vctrl) = 3.500125e-01
POINT lo -0.0731 9.9e-06
POINT hi 0.0742 9.9e-06
"""


# ------------------------------------------------------------------------------
# Log points
# ------------------------------------------------------------------------------

def test_points_are_read_by_name():
    points = read_points(LOG, ["mid", "lo", "hi"], 2)
    assert points["lo"] == [-0.0731, 9.9e-06]
    assert points["hi"][0] == pytest.approx(0.0742)


def test_missing_point_raises():
    with pytest.raises(MeasureError, match="cold"):
        read_points(LOG, ["mid", "cold"], 2)


def test_garbled_point_raises():
    with pytest.raises(MeasureError):
        read_points("POINT mid 0.35 failed\n", ["mid"], 2)
    with pytest.raises(MeasureError):
        read_points("POINT mid 0.35\n", ["mid"], 2)
    with pytest.raises(MeasureError):
        read_points("POINT mid 0.35 nan\n", ["mid"], 2)


def test_repeated_point_raises():
    with pytest.raises(MeasureError, match="twice"):
        read_points(LOG + "POINT mid 0 0\n", ["mid"], 2)


def test_points_of_other_names_and_widths_are_left_alone():
    points = read_points(LOG + "POINT source_vds 0.15 0.16 0.17 0.18 0.19\n", ["mid", "lo"], 2)
    assert set(points) == {"mid", "lo"}
    assert read_points(LOG + "POINT source_vds 0.15 0.16\n", ["source_vds"], 2)["source_vds"] == [0.15, 0.16]


# ------------------------------------------------------------------------------
# Preset levels
# ------------------------------------------------------------------------------

def test_step_and_offset():
    step, offset = preset_levels(0.351, 0.276, 0.424, 0.70)
    assert step == pytest.approx(74.0)
    assert offset == pytest.approx(1.0)


def test_offset_sign_follows_mid():
    assert preset_levels(0.349, 0.274, 0.424, 0.70)[1] == pytest.approx(-1.0)


def test_swapped_presets_raise():
    with pytest.raises(MeasureError, match="order"):
        preset_levels(0.35, 0.425, 0.275, 0.70)


def test_mid_outside_supply_raises():
    with pytest.raises(MeasureError):
        preset_levels(0.80, 0.75, 0.85, 0.70)


# ------------------------------------------------------------------------------
# Leakage and drift
# ------------------------------------------------------------------------------

def test_worst_leak_in_both_orders():
    assert worst_leak([0.4e-9, -1.5e-9]) == pytest.approx(1.5)
    assert worst_leak([-1.5e-9, 0.4e-9]) == pytest.approx(1.5)
    assert worst_leak([2.0e-9, -0.3e-9]) == pytest.approx(2.0)


def test_worst_leak_without_values_raises():
    with pytest.raises(MeasureError):
        worst_leak([])
    with pytest.raises(MeasureError):
        worst_leak([1e-9, np.nan])


def test_drift_sign_and_size():
    assert drift_pct(10e-6, 11e-6) == pytest.approx(10.0)
    assert drift_pct(11e-6, 10e-6) == pytest.approx(-100 / 11)


def test_drift_of_dead_bias_raises():
    with pytest.raises(MeasureError):
        drift_pct(0.0, 10e-6)
    with pytest.raises(MeasureError):
        drift_pct(10e-6, -1e-9)


# ------------------------------------------------------------------------------
# Start-up time
# ------------------------------------------------------------------------------

def start_waves(current_of):
    time = np.linspace(0, 200e-9, 20001)
    enable = np.clip((time - 20e-9) / 20e-12, 0, 1) * 0.7
    return time, enable, current_of(time)


def test_start_of_exponential_rise():
    # 90% of 10 uA is reached 5 ns * ln 10 after the rise begins at 25 ns.
    time, enable, current = start_waves(
        lambda t: np.where(t > 25e-9, 10e-6 * (1 - np.exp(-(t - 25e-9) / 5e-9)), 0.0))
    expected = 25e-9 + 5e-9 * np.log(10) - 20.01e-9
    assert start_time(time, enable, current, 10e-6, 0.7) == pytest.approx(expected, abs=0.05e-9)


def test_start_takes_the_last_rise_after_a_dip():
    def current(t):
        first = np.where((t > 22e-9) & (t < 40e-9), 10e-6, 0.0)
        second = np.where(t >= 60e-9, 10e-6 * np.clip((t - 60e-9) / 10e-9, 0, 1), 0.0)
        return first + second
    time, enable, wave = start_waves(current)
    assert start_time(time, enable, wave, 10e-6, 0.7) == pytest.approx(69e-9 - 20.01e-9, abs=0.05e-9)


def test_start_without_enable_edge_raises():
    time, _, current = start_waves(lambda t: np.full_like(t, 10e-6))
    with pytest.raises(MeasureError, match="enable edge"):
        start_time(time, np.zeros_like(time), current, 10e-6, 0.7)
    falling = 0.7 - start_waves(lambda t: t)[1]
    with pytest.raises(MeasureError, match="enable edge"):
        start_time(time, falling, current, 10e-6, 0.7)


def test_start_with_wrong_sign_or_unsettled_current_raises():
    time, enable, current = start_waves(lambda t: np.where(t > 25e-9, 10e-6, 0.0))
    with pytest.raises(MeasureError):
        start_time(time, enable, -current, -10e-6, 0.7)
    with pytest.raises(MeasureError, match="2%"):
        start_time(time, enable, 0.5 * current, 10e-6, 0.7)


# ------------------------------------------------------------------------------
# Settling sample
# ------------------------------------------------------------------------------

def test_value_at_interpolates():
    time = np.array([0.0, 1e-6, 2e-6])
    volts = np.array([0.35, 0.30, 0.28])
    assert value_at(time, volts, 1.5e-6) == pytest.approx(0.29)


def test_value_outside_waveform_raises():
    with pytest.raises(MeasureError, match="outside"):
        value_at(np.array([0.0, 1e-6]), np.array([0.35, 0.30]), 2.05e-6)


# ------------------------------------------------------------------------------
# Release DAC codes
# ------------------------------------------------------------------------------

def test_code_bits_are_sign_and_magnitude():
    assert code_bits(5) == {"d0": 1, "d1": 0, "d2": 1, "d3": 0, "d4": 0, "dneg": 0}
    assert code_bits(-16) == {"d0": 0, "d1": 0, "d2": 0, "d3": 0, "d4": 1, "dneg": 1}
    assert code_bits(-31) == {"d0": 1, "d1": 1, "d2": 1, "d3": 1, "d4": 1, "dneg": 1}
    assert code_bits(0) == {"d0": 0, "d1": 0, "d2": 0, "d3": 0, "d4": 0, "dneg": 0}
    assert [code_name(code) for code in (-31, 0, 8)] == ["code-31", "code+0", "code+8"]


@pytest.mark.parametrize("code", [32, -32, 1.5, True, "3", None])
def test_a_code_outside_the_dac_fails(code):
    with pytest.raises(MeasureError):
        code_bits(code)


# ------------------------------------------------------------------------------
# Release DAC levels
# ------------------------------------------------------------------------------

IDEAL = 4.7e-3


def ladder(step=IDEAL, changes=None):
    """{code: V} for codes -31..31 around 0.35 V, each step from code k to k + 1 scaled as changes[k]."""
    changes = changes or {}
    levels, volts = {-31: 0.35 - 31 * step}, 0.35 - 31 * step
    for code in range(-31, 31):
        volts += step * changes.get(code, 1.0)
        levels[code + 1] = volts
    return levels


def test_a_straight_ladder_has_no_error():
    slope, error, _, monotonic = dac_steps(ladder(), IDEAL)
    assert slope == pytest.approx(IDEAL, rel=1e-9)
    assert error == pytest.approx(0.0, abs=1e-6)
    assert monotonic
    assert dac_level_error(ladder(), IDEAL)[0] == pytest.approx(0.0, abs=1e-12)


def test_a_ladder_of_twice_the_step_reads_twice_the_slope():
    slope, error, _, _ = dac_steps(ladder(2 * IDEAL), IDEAL)
    assert slope == pytest.approx(2 * IDEAL, rel=1e-9)
    assert error == pytest.approx(100.0)


@pytest.mark.parametrize("changes, expected", [({10: 1.5, -20: 0.8}, (50.0, 10)), ({10: 1.5, -20: 0.4}, (-60.0, -20)),
                                               ({-20: 1.5, 10: 0.8}, (50.0, -20)), ({-20: 1.5, 10: 0.4}, (-60.0, 10))])
def test_the_worst_step_is_picked_in_both_orders(changes, expected):
    _, error, code, monotonic = dac_steps(ladder(changes=changes), IDEAL)
    assert (error, code) == (pytest.approx(expected[0]), expected[1])
    assert monotonic


def test_a_falling_step_is_not_monotonic():
    _, error, code, monotonic = dac_steps(ladder(changes={15: -0.1}), IDEAL)
    assert not monotonic
    assert (error, code) == (pytest.approx(-110.0), 15)


def test_the_level_error_is_read_from_code_zero_in_both_orders():
    bent = ladder()
    bent[31] -= 4e-3
    bent[-31] += 3e-3
    assert dac_level_error(bent, IDEAL) == (pytest.approx(-4e-3), 31)
    bent[-31] += 2e-3
    assert dac_level_error(bent, IDEAL) == (pytest.approx(5e-3), -31)
    shifted = {code: volts + 0.01 for code, volts in ladder().items()}
    assert dac_level_error(shifted, IDEAL)[0] == pytest.approx(0.0, abs=1e-12)


def test_garbled_levels_fail():
    gap = {code: volts for code, volts in ladder().items() if code != 7}
    for levels in (gap, {0: 0.35, 1: 0.355}, ladder() | {3: float("nan")}):
        with pytest.raises(MeasureError):
            dac_steps(levels, IDEAL)
        with pytest.raises(MeasureError):
            dac_level_error(levels, IDEAL)
    for ideal in (0.0, -IDEAL, float("nan")):
        with pytest.raises(MeasureError):
            dac_steps(ladder(), ideal)
        with pytest.raises(MeasureError):
            dac_level_error(ladder(), ideal)
    with pytest.raises(MeasureError, match="code 0"):
        dac_level_error({code: 0.35 + code * IDEAL for code in range(1, 9)}, IDEAL)


# ------------------------------------------------------------------------------
# Release DAC headroom
# ------------------------------------------------------------------------------

def test_headroom_is_the_least_difference_in_both_orders():
    assert least_headroom([0.65, 0.66, 0.64], [0.48, 0.47, 0.49]) == pytest.approx(150.0)
    assert least_headroom([0.64, 0.66, 0.65], [0.49, 0.47, 0.48]) == pytest.approx(150.0)
    assert least_headroom([0.17, 0.15, 0.16], np.zeros(3)) == pytest.approx(150.0)


def test_garbled_headroom_fails():
    for upper, lower in (([0.6, 0.6], [0.4]), ([], []), ([0.6, np.nan], [0.4, 0.4])):
        with pytest.raises(MeasureError):
            least_headroom(upper, lower)


def test_edge_change_weighs_each_bit_by_its_resistor():
    reference = [0.030] * 5
    assert edge_change_pct(reference, [0.029] * 5) == pytest.approx(-100 / 30)
    # The same 3 mV lost by bit 4 (2 k) weighs 16 times what it does on bit 0 (32 k).
    assert edge_change_pct(reference, [0.030] * 4 + [0.027]) == pytest.approx(-100 * 1.5e-6 / (0.030 * 31 / 32e3))
    assert edge_change_pct(reference, [0.027] + [0.030] * 4) == pytest.approx(-100 * 0.09375e-6 / (0.030 * 31 / 32e3))
    assert edge_change_pct([0.029] * 5, reference) == pytest.approx(100 / 29)


def test_garbled_edge_drops_fail():
    for reference, edge in (([0.03] * 4, [0.03] * 4), ([0.03] * 5, [0.03] * 4), ([0.0] * 5, [0.03] * 5),
                            ([0.03] * 5, [0.03] * 4 + [np.inf])):
        with pytest.raises(MeasureError):
            edge_change_pct(reference, edge)


# ------------------------------------------------------------------------------
# Release DAC settling
# ------------------------------------------------------------------------------

def step_wave(final, size, tau=1e-6, start=20e-9, end=8e-6, points=80001):
    time = np.linspace(0, end, points)
    volts = np.where(time < start, final - size, final - size * np.exp(-(time - start) / tau))
    return time, volts


@pytest.mark.parametrize("size", [0.145, -0.145])
def test_settling_of_a_known_decay_either_way(size):
    time, volts = step_wave(0.35 + size, size)
    assert settle_time(time, volts, 20e-9, 0.35 + size) == pytest.approx(1e-6 * np.log(145), rel=1e-4)
    assert settle_time(time, volts, 20e-9, 0.35 + size, band=2e-3) == pytest.approx(1e-6 * np.log(72.5), rel=1e-4)


def test_settling_counts_the_last_exit_from_the_band():
    time, volts = step_wave(0.49, 0.145)
    volts = volts + np.where((time > 6e-6) & (time < 6.1e-6), 3e-3, 0.0)
    assert settle_time(time, volts, 20e-9, 0.49) == pytest.approx(6.1e-6 - 20e-9, abs=2e-10)


def test_a_wave_that_does_not_settle_or_never_steps_fails():
    time, volts = step_wave(0.49, 0.145, tau=3e-6)
    with pytest.raises(MeasureError, match="outside the band"):
        settle_time(time, volts, 20e-9, 0.49)
    with pytest.raises(MeasureError, match="no step"):
        settle_time(time, np.full_like(time, 0.49), 20e-9, 0.49)
    time, volts = step_wave(0.49, 0.145)
    with pytest.raises(MeasureError, match="outside the waveform"):
        settle_time(time, volts, 9e-6, 0.49)
    with pytest.raises(MeasureError):
        settle_time(time, np.where(time > 7e-6, np.nan, volts), 20e-9, 0.49)
    with pytest.raises(MeasureError):
        settle_time(time[::-1], volts, 20e-9, 0.49)


# ------------------------------------------------------------------------------
# Instances of the preset
# ------------------------------------------------------------------------------

def drawn_ports():
    return re.findall(r"^C \{i?o?pin\.sym\}.*lab=(\w+)\}", (ROOT / "sch" / "pll_preset.sch").read_text(), re.M)


def preset_lines(text):
    return [line for line in text.splitlines() if line.split() and line.split()[-1] == "pll_preset"]


def test_the_drawn_ports_are_those_of_the_interface():
    assert drawn_ports() == ["VDD", "VSS", "IBN", "EN", "SEL_LO", "SEL_HI", "D0", "D1", "D2", "D3", "D4", "DNEG", "VCTRL"]


def test_every_bench_instance_has_a_net_for_each_drawn_port():
    decks = [blocks.pump_deck(0.7)[0], blocks.preset_deck()[0], blocks.preset_dac_deck(),
             preset.fixture(0.7, "DC 0.7", "DC 0.7", "DC 0", "DC 0")]
    for deck in decks:
        lines = preset_lines(deck)
        assert lines
        for line in lines:
            assert len(line.split()) == len(drawn_ports()) + 2, line


def test_unused_dac_inputs_are_tied_low():
    assert "xpreset_lo vdd 0 ibn_pre_lo en high low 0 0 0 0 0 0 vctrl_lo pll_preset" in blocks.preset_deck()[0]
    assert "Xpreset vdd 0 ibn_pre preset_en 0 0 0 0 0 0 0 0 vctrl pll_preset" in blocks.pump_deck(0.7)[0]


# ------------------------------------------------------------------------------
# DAC levels of the model
# ------------------------------------------------------------------------------

def test_the_dac_deck_sets_sign_and_magnitude_for_each_code():
    lines = preset_lines(blocks.preset_dac_deck(codes=(-5, 0, 16)))
    assert lines == ["xpreset_m05 vdd 0 ibn_pre_m05 en low low high low high low low high vctrl_m05 pll_preset",
                     "xpreset_p00 vdd 0 ibn_pre_p00 en low low low low low low low low vctrl_p00 pll_preset",
                     "xpreset_p16 vdd 0 ibn_pre_p16 en low low low low low low high low vctrl_p16 pll_preset"]
    assert [code for code in blocks.DAC_CODES] == [-31, -16, -8, 0, 8, 16, 31]


@pytest.mark.parametrize("codes", [(32,), (-32,), (1.5,), (True,), (8, 8)])
def test_the_dac_deck_refuses_a_bad_code(codes):
    with pytest.raises(blocks.BlockError):
        blocks.preset_dac_deck(codes=codes)


DAC_LOG = """
v(vctrl_m31) = 2.025690e-01
v(vctrl_m16) = 2.730640e-01
v(vctrl_m08) = 3.113370e-01
v(vctrl_p00) = 3.499980e-01
v(vctrl_p08) = 3.878720e-01
v(vctrl_p16) = 4.252160e-01
v(vctrl_p31) = 4.932560e-01
"""


def test_dac_levels_are_read_by_code():
    levels = blocks.dac_volts(DAC_LOG)
    assert list(levels) == [-31, -16, -8, 0, 8, 16, 31]
    assert levels[-31] == pytest.approx(0.202569)
    assert levels[16] == pytest.approx(0.425216)


def test_missing_garbled_or_falling_dac_levels_fail():
    for text in (DAC_LOG.replace("vctrl_p08", "vctrl_p09"), DAC_LOG.replace("3.878720e-01", "nan"),
                 DAC_LOG.replace("3.878720e-01", "e-01"), DAC_LOG.replace("4.252160e-01", "3.700000e-01")):
        with pytest.raises(blocks.BlockError):
            blocks.dac_volts(text)
