# ------------------------------------------------------------------------------
# test_tail.py: measurements and decks of the tail bench
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from pllbench import spice, tail
from pllbench.measure import MeasureError
from pllbench.spice import SimulationError

VDD = 0.7


# ------------------------------------------------------------------------------
# Gain from VCTRL
# ------------------------------------------------------------------------------

def test_gain_ratio_of_equal_and_unequal_gains():
    assert tail.gain_ratio(6.7e-3, 6.7e-3) == pytest.approx(1.0)
    assert tail.gain_ratio(7.035e-3, 6.7e-3) == pytest.approx(1.05)
    assert tail.gain_ratio(6.7e-3, 7.035e-3) == pytest.approx(1 / 1.05)


def test_gain_ratio_refuses_a_missing_gain():
    with pytest.raises(MeasureError):
        tail.gain_ratio(0.0, 6.7e-3)
    with pytest.raises(MeasureError):
        tail.gain_ratio(6.7e-3, math.nan)


def test_dc_slope_of_a_straight_tail():
    # 6.7 mA/V about 2.2 mA
    assert tail.dc_slope(2.2e-3 - 0.067e-3, 2.2e-3 + 0.067e-3, 0.010) == pytest.approx(6.7e-3)
    with pytest.raises(MeasureError):
        tail.dc_slope(2.2e-3 + 0.067e-3, 2.2e-3 - 0.067e-3, 0.010)
    with pytest.raises(MeasureError):
        tail.dc_slope(2.1e-3, 2.3e-3, 0.0)


# ------------------------------------------------------------------------------
# Start
# ------------------------------------------------------------------------------

def settling(residual_amps, tau, slow=0.89e-3, dc=2.2e-3):
    """Tail current that settles exponentially onto dc and holds residual_amps at the end of the start step."""
    time = np.linspace(0, tail.START_END, 4097)
    return time, dc + residual_amps * np.exp((tail.START_END - time) / tau)


def test_start_residual_of_a_known_exponential():
    # 3.2 % of 0.89 mA below the DC value at the end, from a settling of 0.55 us
    time, current = settling(-0.032 * 0.89e-3, 0.55e-6)
    assert tail.start_residual_pct(time, current, tail.START_END, 2.2e-3, 0.89e-3) == pytest.approx(-3.2)
    # the same curve read one time constant earlier holds e times as much
    earlier = tail.start_residual_pct(time, current, tail.START_END - 0.55e-6, 2.2e-3, 0.89e-3)
    assert earlier == pytest.approx(-3.2 * math.e, rel=1e-3)
    time, current = settling(0.0005 * 0.89e-3, 0.2e-6)
    assert tail.start_residual_pct(time, current, tail.START_END, 2.2e-3, 0.89e-3) == pytest.approx(0.05)


def test_start_residual_refuses_a_missing_slow_current_or_time():
    time, current = settling(-0.032 * 0.89e-3, 0.55e-6)
    with pytest.raises(MeasureError):
        tail.start_residual_pct(time, current, tail.START_END, 2.2e-3, 0.0)
    with pytest.raises(MeasureError):
        tail.start_residual_pct(time[:-100], current[:-100], tail.START_END, 2.2e-3, 0.89e-3)
    with pytest.raises(MeasureError):
        tail.start_residual_pct(time, current[:-1], tail.START_END, 2.2e-3, 0.89e-3)
    current[-1] = math.nan
    with pytest.raises(MeasureError):
        tail.start_residual_pct(time, current, tail.START_END, 2.2e-3, 0.89e-3)


def test_gate_distance_has_the_sign_of_the_gate():
    time = np.array([0.0, 1e-6, tail.START_END])
    assert tail.gate_distance_mv(time, [0.0, 0.28, 0.2928], tail.START_END, 0.2943) == pytest.approx(-1.5)
    assert tail.gate_distance_mv(time, [0.0, 0.30, 0.2958], tail.START_END, 0.2943) == pytest.approx(1.5)


def test_vgm_hold_of_each_process():
    assert tail.vgm_hold("ss") < tail.vgm_hold("tt") < tail.vgm_hold("ff")
    with pytest.raises(tail.BenchError):
        tail.vgm_hold("nokit")


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def test_gain_deck_holds_vgm_and_drives_vctrl():
    text = tail.gain_deck(0.242, VDD)
    assert "Vdd vdd 0 {vdd}" in text
    assert f"Vctrl vctrl 0 DC {VDD / 2:.4f} AC 1" in text
    assert "Bhold gm_drive 0 V = 0.2420*v(vdd)/0.7000" in text and "Vgm gm_drive vgm 0" in text
    assert "Ven en 0 {vdd}" in text and "Vbyp byp 0 0" in text
    assert f"ac lin 1 {tail.F_LOW:g} {tail.F_LOW:g}" in text and f"ac lin 1 {tail.F_HIGH:g} {tail.F_HIGH:g}" in text
    assert "let slow_dc = @n.xtail.nt[ids]" in text


def source_at(line, at):
    """Value of a PWL source line at a time, with {vdd} read as VDD."""
    points = line[line.index("PWL(") + 4:line.rindex(")")].replace("{vdd}", str(VDD)).split()
    times, values = [float(word) for word in points[0::2]], [float(word) for word in points[1::2]]
    return float(np.interp(at, times, values))


def test_start_deck_orders_supply_enable_and_bypass():
    lines = tail.start_deck(0.242, VDD).splitlines()
    supply = next(line for line in lines if line.startswith("Vdd "))
    enable = next(line for line in lines if line.startswith("Ven "))
    bypass = next(line for line in lines if line.startswith("Vbyp "))
    assert "{vdd}" in supply and source_at(supply, 0.0) == 0.0 and source_at(supply, tail.SUPPLY_RISE) == VDD
    assert source_at(supply, tail.SUPPLY_RISE / 2) == pytest.approx(VDD / 2)
    assert source_at(enable, tail.EN_RISE - 1e-10) == 0.0 and source_at(enable, tail.EN_RISE + 1e-9) == VDD
    # cycles count from the EN edge: bypass to cycle 960, run to cycle 1024
    assert source_at(bypass, tail.SUPPLY_RISE) == VDD and source_at(bypass, tail.EN_RISE + 959.9 * 4e-9) == VDD
    assert source_at(bypass, tail.EN_RISE + 960.1 * 4e-9) == 0.0
    assert ".ic v(xtail.NG)=0" in lines and spice.OPTIONS in lines
    assert any(line.startswith(".tran") and f"{tail.EN_RISE + 1024 * 4e-9:.4e}" in line for line in lines)


def test_ring_start_sets_both_filter_nodes():
    assert tail.ring_start_options(0.2928, 0.2941) == ".ic v(xtail.NG)=0.292800 v(xtail.ND)=0.294100"


def test_printed_values_read_each_name_once():
    log = "tail_dc = 2.2e-03\nslow_dc = 8.9e-04\n"
    assert spice.printed_values(log, ("tail_dc", "slow_dc")) == {"tail_dc": 2.2e-3, "slow_dc": 8.9e-4}
    with pytest.raises(SimulationError):
        spice.printed_values(log, ("tail_dc", "gain_low"))
    with pytest.raises(SimulationError):
        spice.printed_values(log + log, ("tail_dc",))
    with pytest.raises(SimulationError):
        spice.printed_values("tail_dc = 2.2e-0x\n", ("tail_dc",))
