# ------------------------------------------------------------------------------
# test_noise.py: sensitivities, phase noise and jitter of the noise bench
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from pllbench import noise
from pllbench.measure import MeasureError, crossings
from pllbench.waves import WaveError
from pllmodel.transfer import SampledLoop, TransferError

VDD = 0.7
PERIOD = 250e-12


def ring_wave(period=PERIOD, stop=5e-9, step=1.25e-12, delay=0.0):
    """A skewed clock with sharp edges whose crossings of VDD/2 fall exactly at delay + k period / 2."""
    time = np.arange(0, stop, step)
    angle = 2 * math.pi * (time - delay) / period
    return time, VDD / 2 * (1 + np.tanh(4 * np.sin(angle + 0.5 * np.sin(angle))))


# ------------------------------------------------------------------------------
# Edges and kicks
# ------------------------------------------------------------------------------

def test_fine_crossings_are_exact_to_a_femtosecond_at_200_points_a_cycle():
    time, volts = ring_wave(delay=0.6e-12)
    rising = noise.fine_crossings(time, volts, VDD / 2, "rise")
    falling = noise.fine_crossings(time, volts, VDD / 2, "fall")
    expected = 0.6e-12 + PERIOD * np.arange(rising.size)
    error = np.max(np.abs(rising - expected)[1:])
    assert error < 0.02e-15
    assert np.max(np.abs(falling - (expected[:falling.size] + PERIOD / 2))) < 0.02e-15
    # the first crossing has no sample before it and stays a straight-line one
    assert np.max(np.abs(crossings(time, volts, VDD / 2, "rise") - expected)[1:]) > 10 * error


def test_fine_crossings_refuse_garbled_samples():
    time, volts = ring_wave()
    with pytest.raises(MeasureError):
        noise.fine_crossings(time[:-1], volts, VDD / 2)
    broken = volts.copy()
    broken[100] = np.nan
    with pytest.raises(MeasureError):
        noise.fine_crossings(time, broken, VDD / 2)
    with pytest.raises(MeasureError):
        noise.fine_crossings(time, volts, VDD / 2, "both")


def test_edge_departures_pair_edges_in_order():
    reference = 1e-9 + PERIOD * np.arange(40)
    kicked = reference + np.where(reference > 5e-9, 300e-15, 0.0)
    times, departures = noise.edge_departures(reference, kicked, 0.5e-9)
    assert departures[times < 5e-9] == pytest.approx(0.0, abs=1e-20)
    assert departures[times > 5.1e-9] == pytest.approx(300e-15, rel=1e-9)


def test_edge_departures_fail_on_a_lost_edge_or_a_drift_past_half_a_period():
    reference = 1e-9 + PERIOD * np.arange(40)
    with pytest.raises(MeasureError):
        noise.edge_departures(reference, np.delete(reference, [10, 11]), 0.5e-9)
    with pytest.raises(MeasureError):
        noise.edge_departures(reference, reference + 0.6 * PERIOD, 0.5e-9)


def train_of_edges(kicks, shifts, decay=0.0, stop=12e-9):
    """Eight edges a period; each kick moves later edges by its shift, plus a remainder that decays."""
    times = np.arange(0.3e-9, stop, PERIOD / 8)
    departures = np.zeros_like(times)
    for kick, shift in zip(kicks, shifts):
        later = times > kick
        departures[later] += shift * (1 + decay * np.exp(-(times[later] - kick) / (0.5 * PERIOD)))
    return times, departures


def test_kick_shifts_recover_each_kick_in_both_signs():
    kicks = 1e-9 + np.arange(8) * (2 + 1 / 8) * PERIOD
    shifts = np.array([300, -200, 150, -400, 50, 0, -20, 700]) * 1e-15
    times, departures = train_of_edges(kicks, shifts)
    assert noise.kick_shifts(times, departures, kicks, PERIOD) == pytest.approx(shifts, abs=1e-20)


def test_kick_shifts_wait_for_the_remainder_to_settle():
    kicks = 1e-9 + np.arange(8) * (2 + 1 / 8) * PERIOD
    shifts = np.full(8, 500e-15)
    times, departures = train_of_edges(kicks, shifts, decay=1.0)
    measured = noise.kick_shifts(times, departures, kicks, PERIOD)
    assert measured == pytest.approx(shifts, rel=0.02)


def test_kick_shifts_refuse_unordered_kicks_and_empty_windows():
    kicks = 1e-9 + np.arange(4) * 2.1 * PERIOD
    times, departures = train_of_edges(kicks, np.zeros(4))
    with pytest.raises(MeasureError):
        noise.kick_shifts(times, departures, kicks[::-1], PERIOD)
    with pytest.raises(MeasureError):
        noise.kick_shifts(times, departures, 1e-9 + np.arange(4) * 1.1 * PERIOD, PERIOD)
    with pytest.raises(MeasureError):
        noise.kick_shifts(times[:10], departures[:10], kicks, PERIOD)
    with pytest.raises(MeasureError):
        noise.kick_shifts(times, departures[:-1], kicks, PERIOD)


def test_kick_charges_integrate_each_gaussian():
    time = np.arange(0, 3e-9, 0.5e-12)
    kicks = np.array([1e-9, 2e-9])
    current = sum(charge / (2e-12 * math.sqrt(math.pi)) * np.exp(-((time - kick) / 2e-12) ** 2)
                  for kick, charge in zip(kicks, (2e-15, 5e-15)))
    assert noise.kick_charges(time, current, kicks, PERIOD) == pytest.approx([2e-15, 5e-15], rel=1e-6)
    with pytest.raises(MeasureError):
        noise.kick_charges(time, -current, kicks, PERIOD)


def test_cycle_phases_count_from_the_rising_edge():
    rising = 1e-9 + PERIOD * np.arange(5)
    phases = noise.cycle_phases(rising[1] + np.array([0.0, 0.25, 0.5]) * PERIOD, rising)
    assert phases == pytest.approx([0.0, math.pi / 2, math.pi])
    with pytest.raises(MeasureError):
        noise.cycle_phases([rising[-1] + 1e-12], rising)


def test_sensitivity_is_negative_for_later_edges_and_sorted_by_phase():
    phases = np.linspace(0, 2 * math.pi, 10, endpoint=False)[::-1]
    shifts = np.full(10, 100e-15)
    charges = np.full(10, 2e-15)
    sorted_phases, values = noise.sensitivity(phases, shifts, charges, PERIOD)
    assert np.all(np.diff(sorted_phases) > 0)
    assert values == pytest.approx(np.full(10, -2 * math.pi * 100e-15 / PERIOD / 2e-15))
    with pytest.raises(MeasureError):
        noise.sensitivity(phases[:5], shifts[:5], charges[:5], PERIOD)
    with pytest.raises(MeasureError):
        noise.sensitivity(phases, shifts, -charges, PERIOD)


# ------------------------------------------------------------------------------
# Sensitivity and phase noise
# ------------------------------------------------------------------------------

def test_a_sinusoidal_sensitivity_has_its_known_rms_and_mean():
    phases = np.linspace(0, 2 * math.pi, 20, endpoint=False) + 0.05
    values = 0.8 * np.sin(phases + 0.3) + 0.1
    rms, mean = noise.cycle_moments(phases, values)
    assert rms == pytest.approx(math.sqrt(0.8 ** 2 / 2 + 0.1 ** 2), rel=1e-9)
    assert mean == pytest.approx(0.1, abs=1e-12)


def test_cycle_moments_refuse_a_gap_or_unsorted_phases():
    phases = np.linspace(0, math.pi, 20, endpoint=False)
    with pytest.raises(MeasureError):
        noise.cycle_moments(phases, np.ones(20))
    with pytest.raises(MeasureError):
        noise.cycle_moments(np.linspace(0, 2 * math.pi, 20, endpoint=False)[::-1], np.ones(20))


def test_periodic_interpolation_wraps_the_cycle():
    phases = np.linspace(0, 2 * math.pi, 16, endpoint=False)
    values = np.cos(phases)
    assert noise.periodic_interpolate(phases, values, [2 * math.pi, -2 * math.pi + phases[3]]) == \
        pytest.approx([1.0, values[3]])


def test_phase_noise_of_a_sinusoidal_sensitivity_matches_hajimiri_and_lee():
    # Gamma = 0.8 cos x over q_max = 100 fC, white current 1e-22 A^2/Hz at every instant
    q_max, density, amplitude = 100e-15, 1e-22, 0.8
    phases = np.linspace(0, 2 * math.pi, 32, endpoint=False)
    sensitivities = amplitude * np.cos(phases) / q_max
    white, flicker = noise.device_terms(sensitivities, np.full(32, density), np.zeros(32))
    offset = 1e6
    expected = (amplitude ** 2 / 2) / q_max ** 2 * density / (2 * (2 * math.pi * offset) ** 2)
    assert noise.free_running_phase_noise([offset], white, flicker, 1e6)[0] == pytest.approx(expected, rel=1e-9)
    assert flicker == pytest.approx(0.0, abs=1e-30)


def test_flicker_follows_the_mean_of_the_sensitivity():
    q_max, density = 100e-15, 4e-22
    phases = np.linspace(0, 2 * math.pi, 32, endpoint=False)
    sensitivities = (0.2 + 0.8 * np.cos(phases)) / q_max
    _, flicker = noise.device_terms(sensitivities, np.zeros(32), np.full(32, density))
    assert flicker == pytest.approx((0.2 / q_max) ** 2 * density, rel=1e-9)
    # a flicker density that is on only half the cycle keeps a quarter of the term
    half = np.where(phases < math.pi, density, 0.0)
    _, gated = noise.device_terms(np.full(32, 0.2 / q_max), np.zeros(32), half)
    assert gated == pytest.approx(flicker / 4, rel=1e-9)


def test_phase_noise_terms_refuse_garbled_densities():
    with pytest.raises(MeasureError):
        noise.device_terms(np.ones(8), -np.ones(8), np.ones(8))
    with pytest.raises(MeasureError):
        noise.device_terms(np.ones(8), np.ones(7), np.ones(8))
    with pytest.raises(MeasureError):
        noise.free_running_phase_noise([1e6], 1.0, 1.0, 1e6, exponent=2.0)


def test_flicker_exponent_of_one_over_f():
    assert noise.flicker_exponent(1e5, 1e-20, 1e6, 1e-21) == pytest.approx(1.0)
    with pytest.raises(MeasureError):
        noise.flicker_exponent(1e6, 1e-20, 1e5, 1e-21)


# ------------------------------------------------------------------------------
# Integration and shaping
# ------------------------------------------------------------------------------

def test_the_band_is_10_khz_to_125_mhz():
    assert (noise.F_LOW, noise.F_HIGH) == (10e3, 125e6)
    grid = noise.frequency_grid()
    assert grid[0] == pytest.approx(10e3) and grid[-1] == pytest.approx(125e6)


def test_one_over_f_squared_integrates_in_closed_form():
    grid = noise.frequency_grid()
    level, at = 1e-10, 1e6
    density = level * (at / grid) ** 2
    expected = level * at ** 2 * (1 / 10e3 - 1 / 125e6)
    assert noise.integrate_density(grid, density) == pytest.approx(expected, rel=1e-9)
    # a band cut at half its top end, or a density doubled, would miss by far more than the tolerance
    assert abs(level * at ** 2 * (1 / 10e3 - 1 / 62.5e6) - expected) / expected > 1e-6
    assert noise.integrate_density(grid, density, 10e3, 62.5e6) != pytest.approx(expected, rel=1e-9)


def test_white_noise_through_a_first_order_transfer_integrates_in_closed_form():
    grid = noise.frequency_grid()
    white, pole = 3e-30, 8e6
    shaped = white / (1 + (grid / pole) ** 2)
    expected = white * pole * (math.atan(125e6 / pole) - math.atan(10e3 / pole))
    assert noise.integrate_density(grid, shaped) == pytest.approx(expected, rel=1e-4)
    assert noise.integrate_density(grid, 2 * shaped) == pytest.approx(2 * expected, rel=1e-4)


def test_flat_phase_noise_gives_its_known_jitter_with_both_sidebands():
    grid = noise.frequency_grid()
    level, carrier = 1e-10, 4e9
    timing = noise.timing_from_phase_noise(np.full(grid.size, level), carrier)
    expected = math.sqrt(2 * level * (125e6 - 10e3)) / (2 * math.pi * carrier)
    assert noise.jitter_from_timing(grid, timing) == pytest.approx(expected, rel=1e-9)
    assert noise.phase_noise_from_timing(timing, carrier) == pytest.approx(np.full(grid.size, -100.0))


def test_integration_refuses_a_band_outside_its_grid_or_garbled_densities():
    grid = noise.frequency_grid()
    with pytest.raises(MeasureError):
        noise.integrate_density(grid, np.ones(grid.size), 1e3, 125e6)
    with pytest.raises(MeasureError):
        noise.integrate_density(grid, np.ones(grid.size), 10e3, 250e6)
    with pytest.raises(MeasureError):
        noise.integrate_density(grid, -np.ones(grid.size))
    with pytest.raises(MeasureError):
        noise.integrate_density(grid[::-1], np.ones(grid.size))
    with pytest.raises(MeasureError):
        noise.integrate_density(grid, np.ones(grid.size - 1))


def test_loop_shapes_pass_the_reference_below_and_the_ring_above_the_bandwidth():
    loop = SampledLoop(22.5e-6, 6.5e9, 16, 4e3, 72e-12, 1.8e-12, 250e6)
    bandwidth, _ = loop.bandwidth_and_peaking()
    frequency = np.array([1e4, bandwidth, 125e6])
    reference, ring = noise.loop_shapes(frequency, loop)
    assert reference[0] == pytest.approx(1.0, rel=1e-3) and reference[1] == pytest.approx(0.5, rel=1e-6)
    assert reference[2] < 0.01
    assert ring[0] < 1e-3 and ring[2] == pytest.approx(1.0, rel=0.05)
    with pytest.raises(TransferError):
        noise.loop_shapes(np.array([1e4, 250e6]), loop)


def test_gated_current_keeps_duty_of_white_and_duty_squared_of_flicker():
    assert noise.gated_current(1e-22, 0.0, 0.01) == pytest.approx(1e-24)
    assert noise.gated_current(0.0, 1e-22, 0.01) == pytest.approx(1e-26)
    with pytest.raises(MeasureError):
        noise.gated_current(1e-22, 0.0, 0.0)
    with pytest.raises(MeasureError):
        noise.gated_current(-1e-22, 0.0, 0.5)


def test_edge_timing_and_sampled_white_noise():
    variance, flicker = noise.edge_timing(2e-24, 1e-23, 40e-6, 0.05e12, VDD)
    window = VDD / 2 / 0.05e12
    assert variance == pytest.approx(2e-24 * window / 2 / 40e-6 ** 2)
    assert flicker == pytest.approx(1e-23 * (window / 40e-6) ** 2)
    assert noise.sampled_white(variance, 250e6) == pytest.approx(2 * variance / 250e6)
    with pytest.raises(MeasureError):
        noise.edge_timing(2e-24, 0.0, 0.0, 0.05e12, VDD)


def test_path_density_adds_flicker_to_the_sampled_white_floor():
    grid = noise.frequency_grid()
    density = noise.path_density(1e-26, 1e-36, 1e-35, [], 250e6, grid)
    assert density == pytest.approx(2e-26 / 250e6 + 1e-36 * (1e6 / grid))


# ------------------------------------------------------------------------------
# Netlists and noise files
# ------------------------------------------------------------------------------

RING = """
* two pseudo-differential stages with a starved tail and a latch rail
.subckt toy_ring VDD VSS EN PA PB
+ QA QB
N1 PB QA VDD VDD pmos_lvt l=40n nfin=4
N2 PB QA TAIL VSS nmos_lvt l=40n nfin=4
N3 PA QB VDD VDD pmos_lvt l=40n nfin=4
N4 PA QB TAIL VSS nmos_lvt l=40n nfin=4
N5 SA PA VDD VDD pmos_lvt l=40n nfin=4
N6 SA PA TAIL VSS nmos_lvt l=40n nfin=4
N7 PA PB LN VSS nmos_lvt l=40n nfin=4
N8 PB PA LN VSS nmos_lvt l=40n nfin=4
N9 QA SA VDD VDD pmos_lvt l=40n nfin=4
N10 TAIL EN VSS VSS nmos_lvt l=40n nfin=8
N11 LN EN VSS VSS nmos_lvt l=40n nfin=8
N12 QB SA VDD VDD pmos_lvt l=40n nfin=4
C1 PA PA_C0 {21f*cap_scale}
N13 PA_C0 EN VSS VSS nmos_lvt l=20n nfin=16
.ends toy_ring
"""


def test_subcircuits_join_continuation_lines_and_find_every_node():
    cells = noise.subcircuits(RING)
    ports, inner = noise.cell_nodes(cells, "toy_ring")
    assert ports == ["VDD", "VSS", "EN", "PA", "PB", "QA", "QB"]
    assert set(inner) == {"TAIL", "SA", "LN", "PA_C0"}
    assert noise.opened(cells, "toy_ring").splitlines()[0].split()[1:] == ["toy_ring_open", *ports, *inner]


def test_ring_structure_finds_stage_nodes_and_rails():
    cells = noise.subcircuits(RING)
    stage, rails = noise.ring_structure(noise.transistors(cells, "toy_ring"), ["PA", "PB"])
    assert stage == ["PA", "PB", "SA", "QA", "QB"]
    assert rails == ["TAIL", "LN"]
    assert noise.ring_banks(cells, stage, "toy_ring") == {"PA_C0": "PA"}


def test_netlist_errors_raise():
    with pytest.raises(noise.NoiseError):
        noise.subcircuits(".subckt open A B\nR1 A B 1k\n")
    with pytest.raises(noise.NoiseError):
        noise.cell_nodes(noise.subcircuits(RING), "nokit_ring")
    with pytest.raises(noise.NoiseError):
        noise.place(noise.subcircuits(RING), "toy_ring", "x1", {"VDD": "vdd"}, "r_")


def raw_text(names, rows, flags="real"):
    lines = ["Title: * test", "Date: today", "Plotname: Noise Spectral Density Curves", f"Flags: {flags}",
             f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    lines.append("Values:")
    for index, row in enumerate(rows):
        lines.append(f" {index}\t{row[0]:.15e}")
        lines += [f"\t{value:.15e}" for value in row[1:]]
        lines.append("")
    return "\n".join(lines) + "\n"


def test_read_raw_and_device_densities_undo_the_weights(tmp_path):
    names = ["frequency", "onoise_n.x1.n2_id", "onoise_n.x1.n2_1overf", "onoise_n.x1.n7_id",
             "onoise_n.x1.n7_id", "onoise_n.x1.n7_1overf", "onoise_spectrum"]
    rows = [[1e5, 3e-12, 4e-11, 6e-12, 0.0, 2e-11, 1.0], [1e6, 3e-12, 4e-11 / math.sqrt(10), 6e-12, 0.0, 1e-11, 1.0]]
    (tmp_path / "a.raw").write_text(raw_text(names, rows))
    plot, found, table = noise.read_raw(tmp_path / "a.raw")
    assert "Spectral" in plot and found == names and table.shape == (2, 7)
    weights = {"pb": 1, "tail": 3, "pa": 2, "ln": 4}
    terminals = {"n.x1.n2": ("pb", "tail"), "n.x1.n7": ("pa", "ln")}
    densities = noise.device_densities(found, table, terminals, weights)
    assert densities["n.x1.n2"][0] == pytest.approx([(3e-12 / 2) ** 2] * 2)
    assert densities["n.x1.n7"][1] == pytest.approx([(2e-11 / 2) ** 2, (1e-11 / 2) ** 2])


def test_read_raw_refuses_missing_garbled_and_complex_files(tmp_path):
    with pytest.raises(WaveError):
        noise.read_raw(tmp_path / "missing.raw")
    names, rows = ["frequency", "onoise_spectrum"], [[1e5, 1.0], [1e6, 2.0]]
    (tmp_path / "short.raw").write_text(raw_text(names, rows)[:-30])
    with pytest.raises(WaveError):
        noise.read_raw(tmp_path / "short.raw")
    (tmp_path / "complex.raw").write_text(raw_text(names, rows, flags="complex"))
    with pytest.raises(WaveError):
        noise.read_raw(tmp_path / "complex.raw")
    (tmp_path / "word.raw").write_text(raw_text(names, rows).replace("2.000000000000000e+00", "two"))
    with pytest.raises(WaveError):
        noise.read_raw(tmp_path / "word.raw")


def test_device_densities_fail_without_a_device():
    with pytest.raises(MeasureError):
        noise.device_densities(["frequency"], np.ones((2, 1)), {"n.x1.n2": ("a", "b")}, {"a": 1, "b": 2})


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def test_frozen_deck_alters_every_net_and_writes_each_spectrum():
    held = [{"a": 0.1, "b": 0.2}, {"a": 0.3, "b": 0.4}]
    deck = noise.frozen_deck(".subckt cell_open A B\n.ends", "x1 a b cell_open", held, {"a": 1, "b": 2}, "frozen")
    assert "Vh_a a 0 dc 0.1" in deck and "alter vh_b = 0.4" in deck
    assert "setplot noise1" in deck and "setplot noise3" in deck and "write frozen_01.raw" in deck
    assert "1*i(Vh_a) + 2*i(Vh_b)" in deck


def test_kick_expression_places_each_charge():
    expression = noise.kick_expression([(1e-9, 2e-15), (2e-9, 5e-15)])
    assert expression.count("exp(") == 2
    peak = 5e-15 / (noise.KICK_WIDTH * math.sqrt(math.pi))
    assert f"{peak:.6e}" in expression
    assert noise.kick_expression([]) == "0"


def test_kick_plan_steps_through_the_cycle_and_parts_the_trains():
    plan, stop = noise.kick_plan([("PA", "stage"), ("TAIL", "rail")], PERIOD, 2e-9)
    (first_node, first), (second_node, second) = ((node, np.array([time for time, _ in train])) for node, train in plan)
    assert (first_node, second_node) == ("PA", "TAIL")
    assert first.size == noise.KICKS["stage"] and second.size == noise.KICKS["rail"]
    assert np.diff(first) == pytest.approx((2 + 1 / first.size) * PERIOD)
    assert np.diff(second) == pytest.approx((2 + 1 / second.size) * PERIOD)
    assert second[0] - first[-1] > 3 * PERIOD and stop > second[-1] + PERIOD
    assert all(charge == noise.KICK_CHARGE["rail"] for _, charge in plan[1][1])


# ------------------------------------------------------------------------------
# Loop point
# ------------------------------------------------------------------------------

def test_measured_bands_calibrate_as_the_model_does(monkeypatch, tmp_path):
    from model_sets import linear_set
    from pllbench.model import counted_calibration, lock_point

    model = linear_set()
    runs = []

    def band_frequencies(band, levels, vdd, folder, speed, name=None, options=""):
        runs.append((band, tuple(levels)))
        return {round(volts, 4): float(model.frequency(band, volts)) for volts in levels}, 0.0, None, None, ""

    monkeypatch.setattr(noise.ring, "band_frequencies", band_frequencies)
    bands = noise.MeasuredBands(0.7, model.preset_volts, tmp_path)
    assert counted_calibration(bands, 16) == counted_calibration(model, 16)
    band = counted_calibration(bands, 16)[0]
    assert lock_point(bands, band, 4e9) == pytest.approx(lock_point(model, band, 4e9), abs=1e-5)
    assert bands.gain(band, 0.35) == pytest.approx(model.gain(band, 0.35), rel=1e-3)
    # every band but the chosen one is run at V_mid alone
    assert all(levels == (0.35,) for run_band, levels in runs if run_band != band)


def test_path_crossings_keep_to_their_window_and_give_the_slew():
    time = np.linspace(0, 1e-9, 2001)
    waves = {"time": time, "v(a)": VDD * np.clip((time - 0.2e-9) / 40e-12, 0, 1),
             "v(b)": VDD * (1 - np.clip((time - 0.6e-9) / 20e-12, 0, 1))}
    found = noise.path_crossings(waves, ["a", "b"], 0.1e-9, 0.5e-9, VDD / 2)
    assert [(net, round(when * 1e12, 3)) for net, when, _ in found] == [("a", 220.0)]
    assert found[0][2] == pytest.approx(VDD / 40e-12, rel=1e-3)
    with pytest.raises(MeasureError):
        noise.path_crossings(waves, ["a", "b"], 0.7e-9, 0.9e-9, VDD / 2)
