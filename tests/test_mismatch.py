# ------------------------------------------------------------------------------
# test_mismatch.py: offsets, ratio spread and worst sample of the mismatch bench
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from model_sets import linear_set
from pllbench import mismatch
from pllbench.measure import MeasureError
from pllbench.mismatch import MismatchError

NETLIST = """* cells
.subckt pll_bias VDD VSS EN IBN_CP IBN_PRE
NPE ENB EN VDD VDD pmos_lvt l=40n nfin=2
RB NR VSS {11.9k*res_scale}
NNO NO NO NSO VSS nmos_lvt l=2u nfin=1024
Cwire_NO NO VSS {0.15f*wire_scale}
.ends pll_bias

.subckt pll_lf VCTRL VSS
R1 VCTRL ZERO {4k*res_scale}
.ends pll_lf

.subckt pll_cp VDD VSS UP UPB DN DNB EN T0 T1 T2 T3 T4 IBN VCTRL
NDIN IBN IBN SDI VDD pmos_lvt l=2u nfin=512
NN3 VCTRL GN3 SNM3 VSS nmos_lvt l=320n nfin=40
.ends pll_cp

.subckt pll_preset VDD VSS IBN EN SEL_LO SEL_HI D0 D1 D2 D3 D4 DNEG VCTRL
NPM IBN IBN SPM VDD pmos_lvt l=4u nfin=1
NPD3 TPD3 IBN SPD3 VDD pmos_lvt l=1u nfin=192
NSND3 TND3 D3B VDD VSS nmos_lvt l=40n nfin=48
.ends pll_preset
"""


# ------------------------------------------------------------------------------
# Seeds
# ------------------------------------------------------------------------------

def test_the_bench_names_enough_distinct_seeds():
    assert mismatch.check_seeds(mismatch.SEEDS) == list(mismatch.SEEDS)
    assert len(mismatch.SEEDS) >= 20


@pytest.mark.parametrize("seeds", [range(19), [1, 2, 2] + list(range(3, 22)), [-1] + list(range(1, 21)),
                                   [1.5] + list(range(1, 21)), [True] + list(range(1, 21))])
def test_too_few_repeated_or_garbled_seeds_fail(seeds):
    with pytest.raises(MismatchError):
        mismatch.check_seeds(seeds)


# ------------------------------------------------------------------------------
# Devices and offsets
# ------------------------------------------------------------------------------

def test_transistors_and_fins_of_the_named_cells():
    devices = mismatch.cell_devices(NETLIST)
    assert devices == {"pll_bias": [("NPE", 2), ("NNO", 1024)], "pll_cp": [("NDIN", 512), ("NN3", 40)],
                       "pll_preset": [("NPM", 1), ("NPD3", 192), ("NSND3", 48)]}


def test_a_missing_cell_fails():
    with pytest.raises(MismatchError, match="pll_preset"):
        mismatch.cell_devices(NETLIST.replace("pll_preset", "pll_other"))


@pytest.mark.parametrize("line", ["NNX A B C VSS nmos_lvt l=40n", "NNX A B C VSS nmos_lvt l=40n nfin=0",
                                  "NNX A B C VSS nmos_lvt l=40n nfin=2.5", "NNX A B C VSS nmos_lvt nfin=x",
                                  "NNX A B C VSS nmos_lvt l=40n nfin=2 delvtrand=0.01", "+ nfin=2"])
def test_a_garbled_device_fails(line):
    with pytest.raises(MismatchError):
        mismatch.cell_devices(NETLIST.replace(".ends pll_cp", f"{line}\n.ends pll_cp"))


def test_sigma_falls_with_the_root_of_the_fin_count():
    assert mismatch.offset_sigma(1) == pytest.approx(20e-3)
    assert mismatch.offset_sigma(4) == pytest.approx(10e-3)
    assert mismatch.offset_sigma(400) == pytest.approx(1e-3)
    for fins in (0, -4, 2.0, True, "4"):
        with pytest.raises(MismatchError):
            mismatch.offset_sigma(fins)


def test_offsets_have_the_sigma_of_their_fin_count():
    devices = {"pll_cp": [("NONE", 1), ("NFOUR", 4), ("NSIXTEEN", 16)]}
    draws = np.array([[mismatch.device_offsets(devices, seed)[("pll_cp", name)] for name in ("NONE", "NFOUR", "NSIXTEEN")]
                      for seed in range(3000)])
    assert np.std(draws, axis=0) == pytest.approx([20e-3, 10e-3, 5e-3], rel=0.05)
    assert np.all(np.abs(np.mean(draws, axis=0)) < [1.5e-3, 0.8e-3, 0.4e-3])
    assert abs(np.corrcoef(draws[:, 0], draws[:, 1])[0, 1]) < 0.06


def test_offsets_repeat_for_a_seed_and_follow_the_device_name():
    devices = mismatch.cell_devices(NETLIST)
    first, again, other = (mismatch.device_offsets(devices, seed) for seed in (7, 7, 8))
    assert first == again
    assert first != other
    grown = {cell: items + [("NEXTRA", 8)] for cell, items in devices.items()}
    resized = {"pll_cp": [("NDIN", 2048), ("NN3", 40)]}
    assert {key: value for key, value in mismatch.device_offsets(grown, 7).items() if key[1] != "NEXTRA"} == first
    assert mismatch.device_offsets(resized, 7)[("pll_cp", "NDIN")] == pytest.approx(first[("pll_cp", "NDIN")] / 2)


def test_offset_netlist_renames_the_cells_and_offsets_only_transistors():
    devices = mismatch.cell_devices(NETLIST)
    keys = [(cell, name) for cell, items in devices.items() for name, _ in items]
    offsets = {key: 1e-3 * (index + 1) for index, key in enumerate(keys)}
    text = mismatch.offset_netlist(NETLIST, offsets)
    assert ".subckt pll_bias_mismatch VDD VSS EN IBN_CP IBN_PRE" in text
    assert ".ends pll_cp_mismatch" in text
    assert "pll_lf" not in text
    assert f"NN3 VCTRL GN3 SNM3 VSS nmos_lvt l=320n nfin=40 delvtrand={offsets[('pll_cp', 'NN3')]:.6e}" in text
    assert "RB NR VSS {11.9k*res_scale}\n" in text
    assert text.count("delvtrand=") == 7


def test_offset_netlist_fails_on_a_device_without_an_offset_or_an_offset_without_a_device():
    offsets = mismatch.device_offsets(mismatch.cell_devices(NETLIST), 1)
    partial = {key: value for key, value in offsets.items() if key[1] != "NDIN"}
    with pytest.raises(MismatchError, match="NDIN"):
        mismatch.offset_netlist(NETLIST, partial)
    with pytest.raises(MismatchError):
        mismatch.offset_netlist(NETLIST, offsets | {("pll_cp", "NGONE"): 1e-3})


def test_instances_of_the_cells_are_renamed_and_others_kept():
    body = "Xbias vdd 0 en ibn ibn_pre pll_bias\nxcp_mid vdd 0 ibn vctrl pll_cp\nXlf vctrl 0 pll_lf\nXup a b bench_drive"
    text = mismatch.renamed(body)
    assert text.splitlines() == ["Xbias vdd 0 en ibn ibn_pre pll_bias_mismatch", "xcp_mid vdd 0 ibn vctrl pll_cp_mismatch",
                                 "Xlf vctrl 0 pll_lf", "Xup a b bench_drive"]
    with pytest.raises(MismatchError):
        mismatch.renamed("Xlf vctrl 0 pll_lf")


# ------------------------------------------------------------------------------
# Presets, sweep and pump cases
# ------------------------------------------------------------------------------

LEVELS = "v(vctrl_mid) = 3.4999e-01\nv(vctrl_lo) = 2.7327e-01\nv(vctrl_hi) = 4.2533e-01\nv(vctrl_load) = 3.55e-01\n"


def test_preset_levels_from_the_log():
    assert mismatch.read_levels(LEVELS) == {"mid": 0.34999, "lo": 0.27327, "hi": 0.42533}


@pytest.mark.parametrize("log", [LEVELS.replace("vctrl_hi", "vctrl_top"), LEVELS + "v(vctrl_lo) = 0.27\n",
                                 LEVELS.replace("2.7327e-01", "failed"), LEVELS.replace("2.7327e-01", "nan"),
                                 LEVELS.replace("2.7327e-01", "4.5e-01")])
def test_missing_repeated_garbled_or_disordered_levels_fail(log):
    with pytest.raises(MeasureError):
        mismatch.read_levels(log)


def test_sweep_span_holds_the_points_on_the_grid():
    assert mismatch.sweep_span([0.333, 0.351, 0.4201], 0.01, 0.0, 0.7) == (0.31, 0.45)
    assert mismatch.sweep_span([0.30, 0.40], 0.01, 0.0, 0.7) == (0.28, 0.42)
    assert mismatch.sweep_span([0.01, 0.69], 0.01, 0.0, 0.7) == (0.0, 0.7)


def test_sweep_span_fails_without_points_or_room():
    for points in ([], [float("nan")]):
        with pytest.raises(MeasureError):
            mismatch.sweep_span(points, 0.01, 0.0, 0.7)
    with pytest.raises(MeasureError):
        mismatch.sweep_span([0.35], 0.01, 0.34, 0.36)


def test_bits_of_the_codes():
    assert mismatch.code_bits({9, 10}) == [0, 1, 3]
    assert mismatch.code_bits({16}) == [4]


def test_pump_cases_set_the_bit_and_the_inputs():
    control, cases = mismatch.pump_control(0.7, [0, 3], (0.30, 0.40), 0.01)
    assert cases == ["idle", "up0", "dn0", "up3", "dn3"]
    blocks = control.split("wrdata ")
    up3 = blocks[3]
    assert "alter vup = 0.7\nalter vupb = 0\n" in up3 and "alter vdn = 0\nalter vdnb = 0.7\n" in up3
    assert [line for line in up3.splitlines() if line.startswith("alter vt")] == \
        ["alter vt0 = 0.0", "alter vt1 = 0.0", "alter vt2 = 0.0", "alter vt3 = 0.7", "alter vt4 = 0.0"]
    assert "dc vctrl 0.300000 0.400000 0.01" in up3
    assert "alter vdn = 0.7\nalter vdnb = 0\n" in blocks[4]


# ------------------------------------------------------------------------------
# Ratio and its spread
# ------------------------------------------------------------------------------

def test_pump_to_step_of_a_known_set():
    # code 9 of 2.5 uA units is 22.5 uA; the presets lie 150 mV apart
    assert mismatch.pump_to_step(linear_set()) == pytest.approx((1.5e-4, 1.5e-4, 1.5e-4))
    mean, up, down = mismatch.pump_to_step(linear_set(down_share=1.2))
    assert (mean, up, down) == pytest.approx((1.65e-4, 1.5e-4, 1.8e-4))


def test_pump_to_step_fails_without_current():
    with pytest.raises(MeasureError):
        mismatch.pump_to_step(linear_set(unit=0.0))


def test_spread_of_known_values():
    assert mismatch.spread_pct([0.97, 1.00, 1.03]) == pytest.approx(3.0)
    assert mismatch.spread_pct([97e-6, 100e-6, 103e-6]) == pytest.approx(3.0)
    assert mismatch.spread_pct([1.03, 0.94, 1.03]) == pytest.approx(100 * math.sqrt(0.0027) / 1.0)


@pytest.mark.parametrize("values", [[1.0, 1.1], [1.0, float("nan"), 1.1], [1.0, 0.0, 1.1], [1.0, -1.0, 1.1],
                                    [[1.0, 1.1, 1.2]]])
def test_spread_fails_on_too_few_or_garbled_values(values):
    with pytest.raises(MeasureError):
        mismatch.spread_pct(values)


# ------------------------------------------------------------------------------
# Worst sample
# ------------------------------------------------------------------------------

def figures(low, high, peaking, margin):
    return {"bandwidth_min_mhz": low, "bandwidth_max_mhz": high, "peaking_db": peaking, "window_margin_mv": margin,
            "unlocked_cases": 0}


@pytest.mark.parametrize("order", [1, -1])
def test_worst_sample_in_both_orders(order):
    samples = dict([(3, figures(6.1, 9.0, 0.9, 80.0)), (11, figures(6.8, 9.7, 0.7, 95.0))][::order])
    worst = mismatch.worst_samples(samples)
    assert worst["bandwidth_min_mhz"] == (6.1, 3)
    assert worst["bandwidth_max_mhz"] == (9.7, 11)
    assert worst["peaking_db"] == (0.9, 3)
    assert worst["window_margin_mv"] == (80.0, 3)


def test_a_tie_goes_to_the_first_seed():
    worst = mismatch.worst_samples({5: figures(6.0, 9.0, 0.8, 90.0), 2: figures(6.0, 9.0, 0.8, 90.0)})
    assert worst["bandwidth_min_mhz"] == (6.0, 5)


def test_worst_sample_fails_on_missing_or_garbled_figures():
    with pytest.raises(MeasureError):
        mismatch.worst_samples({})
    broken = figures(6.0, 9.0, 0.8, 90.0)
    del broken["peaking_db"]
    with pytest.raises(MeasureError, match="seed 4"):
        mismatch.worst_samples({1: figures(6.0, 9.0, 0.8, 90.0), 4: broken})
    with pytest.raises(MeasureError):
        mismatch.worst_samples({1: figures(float("nan"), 9.0, 0.8, 90.0)})
    with pytest.raises(MeasureError):
        mismatch.worst_samples({1: None})


# ------------------------------------------------------------------------------
# Seeds of the longer sweeps
# ------------------------------------------------------------------------------

def test_seeds_from_range_and_list():
    assert mismatch.seeds_from("1-96") == list(range(1, 97))
    assert mismatch.seeds_from("3,5,8") == [3, 5, 8]
    assert mismatch.seeds_from("7-7") == [7]


@pytest.mark.parametrize("text", ["", "96-1", "1..96", "a-b", "1,,2", "-3", None])
def test_seeds_from_garbled(text):
    with pytest.raises(mismatch.MismatchError):
        mismatch.seeds_from(text)


def test_bench_seeds_default_and_environment(monkeypatch):
    monkeypatch.delenv("PLL_SEEDS", raising=False)
    assert mismatch.bench_seeds(tuple(range(1, 33))) == list(range(1, 33))
    monkeypatch.setenv("PLL_SEEDS", "101-196")
    assert mismatch.bench_seeds(tuple(range(1, 33))) == list(range(101, 197))
    monkeypatch.setenv("PLL_SEEDS", "1-5")
    with pytest.raises(mismatch.MismatchError):
        mismatch.bench_seeds(tuple(range(1, 33)))
