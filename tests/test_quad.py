# ------------------------------------------------------------------------------
# test_quad.py: spacing measurements and decks of the quadrature bench
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from pllbench import mismatch, quad
from pllbench.measure import MeasureError
from pllbench.mismatch import MismatchError

PERIOD = 250e-12
CYCLES = 8
VDD = 0.7
PS = 1e-12

NETLIST = """* cells
.subckt pll_tail VDD VSS EN BYP VCTRL VGM
NT VGM NG VSS VSS nmos_lvt l=40n nfin=900
.ends pll_tail

.subckt pll_vco VDD VSS EN VGM B0 B1 B2 B3 PH0 PH90 PH180 PH270
N23 PH180 S3N VGM VSS nmos_lvt l=40n nfin=160
N25 PH0 S3P VGM VSS nmos_lvt l=40n nfin=160
.ends pll_vco

.subckt pll_buf VDD VSS IN OUT
N1 MID IN VDD VDD pmos_lvt l=20n nfin=8
N2 MID IN VSS VSS nmos_lvt l=20n nfin=3
.ends pll_buf
"""


def quadrature(period=PERIOD, cycles=CYCLES, shifts=None, first=1e-9):
    """Rising edges of the four phases at exact quarters of period, each phase moved by its shift."""
    shifts = shifts or {}
    base = first + period * np.arange(cycles + 2)
    return {phase: base + index * period / 4 + shifts.get(phase, 0.0) for index, phase in enumerate(quad.PHASES)}


def error_of(edges, start=1e-9, cycles=CYCLES):
    return quad.spacing_error(quad.cycle_spacings(edges, start, cycles))


# ------------------------------------------------------------------------------
# Spacings and spacing error
# ------------------------------------------------------------------------------

def test_ideal_quadrature_has_no_error():
    departure, _, period = error_of(quadrature())
    assert departure == pytest.approx(0.0, abs=1e-18)
    assert period == pytest.approx(PERIOD, rel=1e-12)


def test_the_quarter_is_taken_from_the_sample_own_period():
    departure, _, period = error_of(quadrature(period=270e-12))
    assert departure == pytest.approx(0.0, abs=1e-18)
    assert period == pytest.approx(270e-12, rel=1e-12)


@pytest.mark.parametrize("shift", [1.5 * PS, -1.5 * PS, 4.0 * PS])
def test_a_shifted_phase_gives_exactly_its_shift(shift):
    departure, index, _ = error_of(quadrature(shifts={"90": shift}))
    assert departure == pytest.approx(shift, abs=1e-16)
    assert index == 0


def test_a_late_180_lengthens_90_to_180():
    departure, index, _ = error_of(quadrature(shifts={"180": 2 * PS}))
    assert (index, departure) == (1, pytest.approx(2 * PS, abs=1e-16))


def test_a_shift_of_every_edge_of_one_phase_is_not_averaged_away():
    edges = quadrature(shifts={"270": -3 * PS})
    spacings = quad.cycle_spacings(edges, 1e-9, CYCLES)
    assert spacings.shape == (CYCLES, 4)
    assert spacings[:, 2] == pytest.approx(PERIOD / 4 - 3 * PS, abs=1e-16)
    assert spacings[:, 3] == pytest.approx(PERIOD / 4 + 3 * PS, abs=1e-16)


@pytest.mark.parametrize("departures, index", [((1, -3, 2, 0), 1), ((0, 2, -3, 1), 2), ((-3, 1, 0, 2), 0),
                                               ((2, 0, 1, -3), 3), ((3, -3, 0, 0), 0), ((0, 0, -3, 3), 2)])
def test_the_largest_departure_wins_wherever_it_stands(departures, index):
    row = PERIOD / 4 + np.array(departures) * PS
    departure, found, _ = quad.spacing_error(np.tile(row, (4, 1)))
    assert found == index
    assert departure == pytest.approx(departures[index] * PS, abs=1e-16)


def test_spacings_are_averaged_over_the_cycles():
    rows = np.tile(np.full(4, PERIOD / 4), (4, 1))
    rows[0] += np.array([4, -4, 0, 0]) * PS
    departure, index, _ = quad.spacing_error(rows)
    assert (index, departure) == (0, pytest.approx(1 * PS, abs=1e-16))


def test_the_window_starts_at_the_first_zero_edge_after_start():
    edges = quadrature(cycles=12)
    edges["90"][:3] += 5 * PS
    assert error_of(edges, start=1e-9 + 3 * PERIOD - 1 * PS)[0] == pytest.approx(0.0, abs=1e-18)
    assert error_of(edges, start=1e-9)[0] == pytest.approx(5 * PS * 3 / CYCLES, abs=1e-16)


# ------------------------------------------------------------------------------
# Swapped, missing or garbled phases
# ------------------------------------------------------------------------------

def test_a_swapped_phase_order_fails():
    edges = quadrature()
    edges["90"], edges["270"] = edges["270"], edges["90"]
    with pytest.raises(MeasureError, match="out of order"):
        quad.cycle_spacings(edges, 1e-9, CYCLES)


def test_phases_named_in_the_wrong_order_fail():
    with pytest.raises(MeasureError):
        quad.cycle_spacings(quadrature(), 1e-9, CYCLES, phases=("0", "180", "90", "270"))


def test_a_spacing_of_half_a_cycle_or_more_fails():
    edges = quadrature(shifts={"90": 0.3 * PERIOD, "180": 0.1 * PERIOD, "270": 0.05 * PERIOD})
    with pytest.raises(MeasureError, match="half the cycle"):
        quad.cycle_spacings(edges, 1e-9, CYCLES)


def test_a_phase_that_rises_twice_in_a_cycle_fails():
    edges = quadrature()
    edges["180"] = np.sort(np.append(edges["180"], edges["180"][3] + 20 * PS))
    with pytest.raises(MeasureError, match="rises 2 times"):
        quad.cycle_spacings(edges, 1e-9, CYCLES)


def test_a_phase_that_stops_fails():
    edges = quadrature()
    edges["270"] = edges["270"][:4]
    with pytest.raises(MeasureError, match="rises 0 times"):
        quad.cycle_spacings(edges, 1e-9, CYCLES)


def test_too_few_edges_fail():
    with pytest.raises(MeasureError, match="are needed"):
        quad.cycle_spacings(quadrature(cycles=CYCLES - 2), 1e-9, CYCLES)
    with pytest.raises(MeasureError):
        quad.cycle_spacings(quadrature(), 1e-9, 0)


def test_a_missing_phase_fails():
    edges = quadrature()
    del edges["180"]
    with pytest.raises(MeasureError, match="phase 180"):
        quad.cycle_spacings(edges, 1e-9, CYCLES)


@pytest.mark.parametrize("value", [math.nan, math.inf])
def test_an_edge_that_is_not_finite_fails(value):
    edges = quadrature()
    edges["90"][2] = value
    with pytest.raises(MeasureError, match="finite"):
        quad.cycle_spacings(edges, 1e-9, CYCLES)


def test_edges_that_run_backwards_fail():
    edges = quadrature()
    edges["0"] = edges["0"][::-1]
    with pytest.raises(MeasureError, match="do not rise in time"):
        quad.cycle_spacings(edges, 1e-9, CYCLES)


@pytest.mark.parametrize("rows", [np.zeros((0, 4)), np.full((3, 3), PERIOD / 3), np.full(4, PERIOD / 4),
                                  np.array([[PERIOD / 4, math.nan, PERIOD / 4, PERIOD / 4]]),
                                  np.array([[PERIOD / 2, -PERIOD / 4, PERIOD / 2, PERIOD / 4]])])
def test_garbled_spacings_fail(rows):
    with pytest.raises(MeasureError):
        quad.spacing_error(rows)


# ------------------------------------------------------------------------------
# Edges from waveforms
# ------------------------------------------------------------------------------

def clocks(shifts, period=PERIOD, stop=4e-9, points=80001):
    time = np.linspace(0, stop, points)
    waves = {"time": time}
    for index, phase in enumerate(quad.PHASES):
        delay = index * period / 4 + shifts.get(phase, 0.0)
        waves[f"v(ck{phase})"] = VDD / 2 * (1 + np.tanh(8 * np.sin(2 * math.pi * (time - delay) / period)))
    return waves


def test_edges_of_buffered_clocks_give_the_shift():
    edges = quad.rising_edges(clocks({"180": 1.25 * PS}), VDD / 2)
    departure, index, period = error_of(edges, start=0.5e-9, cycles=10)
    assert index == 1
    assert departure == pytest.approx(1.25 * PS, abs=0.01 * PS)
    assert period == pytest.approx(PERIOD, rel=1e-5)


def test_a_missing_clock_wave_fails():
    waves = clocks({})
    del waves["v(ck270)"]
    with pytest.raises(MeasureError, match="CK270"):
        quad.rising_edges(waves, VDD / 2)
    with pytest.raises(MeasureError, match="time"):
        quad.rising_edges({key: value for key, value in clocks({}).items() if key != "time"}, VDD / 2)


# ------------------------------------------------------------------------------
# Worst sample and spread
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("errors, expected", [({1: 0.5, 2: 3.0, 3: 1.0}, (3.0, 2)), ({1: 3.0, 2: 0.5, 3: 1.0}, (3.0, 1)),
                                              ({1: 0.5, 2: 1.0, 3: 3.0}, (3.0, 3)), ({7: 2.0, 4: 2.0, 9: 1.0}, (2.0, 7))])
def test_the_worst_sample_is_found_in_any_place(errors, expected):
    assert quad.worst_sample(errors) == expected


@pytest.mark.parametrize("errors", [{}, {1: 0.5, 2: math.nan}, {1: 0.5, 2: -0.1}, {1: 0.5, 2: None}, {1: True}])
def test_missing_or_garbled_sample_errors_fail(errors):
    with pytest.raises(MeasureError):
        quad.worst_sample(errors)


def test_the_spread_is_the_sample_standard_deviation():
    assert quad.sample_spread([1.0, 2.0, 3.0, 4.0]) == pytest.approx(math.sqrt(5 / 3), rel=1e-12)


@pytest.mark.parametrize("values", [[1.0, 2.0], [1.0, math.nan, 2.0], [[1.0, 2.0, 3.0]]])
def test_a_spread_of_too_few_or_garbled_values_fails(values):
    with pytest.raises(MeasureError):
        quad.sample_spread(values)


# ------------------------------------------------------------------------------
# Seeds, offsets and decks
# ------------------------------------------------------------------------------

def test_the_bench_names_enough_distinct_seeds():
    assert len(mismatch.check_seeds(quad.SEEDS)) >= 20


def test_every_buffer_draws_offsets_of_its_own():
    devices = mismatch.cell_devices(NETLIST, cells=quad.CELLS)
    offsets = quad.instance_offsets(devices, 5)
    assert set(offsets) == set(quad.INSTANCES)
    buffers = [tuple(offsets[f"xbuf{phase}"].values()) for phase in quad.PHASES]
    assert len(set(buffers)) == 4
    assert quad.instance_offsets(devices, 5) == offsets
    assert quad.instance_offsets(devices, 6)["xbuf90"] != offsets["xbuf90"]
    assert set(offsets["xbuf0"]) == {("pll_buf", "N1"), ("pll_buf", "N2")}


def test_offsets_follow_the_fin_count():
    devices = {"pll_buf": [("N1", 1), ("N2", 100)]}
    instances = {f"x{index}": "pll_buf" for index in range(400)}
    offsets = quad.instance_offsets(devices, 3, instances)
    one = np.array([values[("pll_buf", "N1")] for values in offsets.values()])
    hundred = np.array([values[("pll_buf", "N2")] for values in offsets.values()])
    assert np.std(one) == pytest.approx(20e-3, rel=0.15)
    assert np.std(hundred) == pytest.approx(2e-3, rel=0.15)


def test_each_instance_gets_its_offset_copy():
    devices = mismatch.cell_devices(NETLIST, cells=quad.CELLS)
    text = quad.offset_cells(NETLIST, quad.instance_offsets(devices, 2))
    heads = [line.split()[1] for line in text.splitlines() if line.startswith(".subckt")]
    assert heads == [f"{cell}_{instance}" for instance, cell in quad.INSTANCES.items()]
    assert text.count("delvtrand=") == 2 + 1 + 4 * 2


def test_the_sample_deck_uses_the_offset_copies_and_records_four_phases(tmp_path):
    transient, point = quad.sample_decks("quad_seed001", 13, 0.37, VDD, cells_file=tmp_path / "cells.spice")
    for text in (transient, point):
        assert text.startswith(f'.include "{(tmp_path / "cells.spice").resolve()}"')
        for instance, cell in quad.INSTANCES.items():
            line = next(line for line in text.splitlines() if line.startswith(f"{instance} "))
            assert line.split()[-1] == f"{cell}_{instance}"
    record = next(line for line in transient.splitlines() if line.startswith("wrdata"))
    assert record.split()[2:] == ["v(CK0)", "v(CK90)", "v(CK180)", "v(CK270)"]
    assert "slow_gate_dc" in point and "slow_gate_dc" not in transient


def test_the_nominal_deck_keeps_the_plain_cells():
    transient, _ = quad.sample_decks("quad_nominal_0", 13, 0.37, VDD)
    assert ".include" not in transient
    assert next(line for line in transient.splitlines() if line.startswith("xbuf90 ")).split()[-1] == "pll_buf"


def test_a_deck_without_an_instance_fails():
    transient, _ = quad.sample_decks("quad_nominal_0", 13, 0.37, VDD)
    with pytest.raises(MismatchError, match="xbuf180"):
        quad.instance_renamed(transient.replace("xbuf180 ", "xbufx "))


def test_a_sample_run_holds_its_cycles_and_steps():
    start, stop, step = quad.sample_plan()
    assert PERIOD / 100 <= step <= PERIOD / 50
    assert stop - start >= (quad.MEASURE_CYCLES + 1) * PERIOD / quad.SLOWEST_SHARE
    assert start >= 2e-9


def test_offsets_go_on_every_cell_unless_named():
    assert quad.arguments([]) == quad.CELLS
    assert quad.arguments(["--cells", "pll_buf"]) == ("pll_buf",)
    for wrong in ("pll_div", "pll_buf,pll_buf", ","):
        with pytest.raises(SystemExit):
            quad.arguments(["--cells", wrong])
