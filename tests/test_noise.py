# ------------------------------------------------------------------------------
# test_noise.py: netlists, noise files and decks of the noise bench
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from pllbench import netlists, noise_decks, noise_paths, noise_point, noise_ring, noise_sources, rawfile, shaping
from pllbench.measure import MeasureError
from pllbench.waves import WaveError

VDD = 0.7
PERIOD = 250e-12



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
    cells = netlists.subcircuits(RING)
    ports, inner = netlists.cell_nodes(cells, "toy_ring")
    assert ports == ["VDD", "VSS", "EN", "PA", "PB", "QA", "QB"]
    assert set(inner) == {"TAIL", "SA", "LN", "PA_C0"}
    assert netlists.opened(cells, "toy_ring").splitlines()[0].split()[1:] == ["toy_ring_open", *ports, *inner]


def test_ring_structure_finds_stage_nodes_and_rails():
    cells = netlists.subcircuits(RING)
    stage, rails = netlists.ring_structure(netlists.transistors(cells, "toy_ring"), ["PA", "PB"])
    assert stage == ["PA", "PB", "SA", "QA", "QB"]
    assert rails == ["TAIL", "LN"]
    assert netlists.ring_banks(cells, stage, "toy_ring") == {"PA_C0": "PA"}


def test_netlist_errors_raise():
    with pytest.raises(netlists.NetlistError):
        netlists.subcircuits(".subckt open A B\nR1 A B 1k\n")
    with pytest.raises(netlists.NetlistError):
        netlists.cell_nodes(netlists.subcircuits(RING), "nokit_ring")
    with pytest.raises(netlists.NetlistError):
        netlists.place(netlists.subcircuits(RING), "toy_ring", "x1", {"VDD": "vdd"}, "r_")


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


def test_read_raw_and_pair_densities_undo_the_weights(tmp_path):
    names = ["frequency", "onoise_n.x1.n2", "onoise_n.x1.n2_id", "onoise_n.x1.n2_1overf", "onoise_n.x1.n2_igd",
             "onoise_n.x1.n7", "onoise_n.x1.n7_id", "onoise_n.x1.n7_id", "onoise_n.x1.n7_1overf", "onoise_n.x1.n7_rg",
             "onoise_spectrum"]
    rows = [[1e5, 1.0, 3e-12, 4e-11, 5e-13, 1.0, 6e-12, 0.0, 2e-11, 0.0, 1.0],
            [1e6, 1.0, 3e-12, 4e-11 / math.sqrt(10), 5e-13, 1.0, 6e-12, 0.0, 1e-11, 0.0, 1.0]]
    (tmp_path / "a.raw").write_text(raw_text(names, rows))
    plot, found, table = rawfile.read_raw(tmp_path / "a.raw")
    assert "Spectral" in plot and found == names and table.shape == (2, 11)
    weights = {"pb": 1, "tail": 3, "pa": 2, "ln": 4, "qa": 6}
    terminals = {"n.x1.n2": {"d": "pb", "g": "qa", "s": "tail", "b": "vss"},
                 "n.x1.n7": {"d": "pa", "g": "qa", "s": "ln", "b": "vss"}}
    densities = rawfile.pair_densities(found, table, terminals, weights)
    # channel sources by drain and source weights (1 and 3), the gate-drain source by 6 and 1
    assert densities["n.x1.n2"]["ds"][0] == pytest.approx([(3e-12 / 2) ** 2] * 2)
    assert densities["n.x1.n2"]["ds"][1] == pytest.approx([(4e-11 / 2) ** 2, (4e-11 / 2) ** 2 / 10])
    assert densities["n.x1.n2"]["gd"][0] == pytest.approx([(5e-13 / 5) ** 2] * 2)
    assert densities["n.x1.n7"]["ds"][1] == pytest.approx([(2e-11 / 2) ** 2, (1e-11 / 2) ** 2])


def test_pair_densities_fail_on_a_missing_device_and_an_unplaced_source(tmp_path):
    with pytest.raises(MeasureError):
        rawfile.pair_densities(["frequency"], np.ones((2, 1)), {"n.x1.n2": {"d": "a", "s": "b"}}, {"a": 1, "b": 2})
    names = ["frequency", "onoise_n.x1.n2", "onoise_n.x1.n2_id", "onoise_n.x1.n2_rg", "onoise_spectrum"]
    table = np.array([[1e5, 1.0, 1e-12, 1e-13, 1.0], [1e6, 1.0, 1e-12, 1e-13, 1.0]])
    terminals = {"n.x1.n2": {"d": "a", "g": "c", "s": "b", "b": "vss"}}
    with pytest.raises(MeasureError, match="rg"):
        rawfile.pair_densities(names, table, terminals, {"a": 1, "b": 2, "c": 3})
    with pytest.raises(MeasureError, match="igx"):
        rawfile.pair_densities([name.replace("_rg", "_igx") for name in names], table, terminals,
                               {"a": 1, "b": 2, "c": 3})


def test_device_spectra_split_flicker_and_insist_on_the_whole_output():
    names = ["frequency", "onoise_n.x1.n2", "onoise_n.x1.n2_id", "onoise_n.x1.n2_1overf", "onoise_r.x1.r1",
             "onoise_r.x1.r1_thermal", "onoise_spectrum"]
    table = np.array([[1e5, 5e-12, 3e-12, 4e-12, 2e-12, 2e-12, math.sqrt(29) * 1e-12]])
    spectra = rawfile.device_spectra(names, table, ["n.x1.n2", "r.x1.r1"])
    assert spectra["n.x1.n2"][0] == pytest.approx([25e-24]) and spectra["n.x1.n2"][1] == pytest.approx([16e-24])
    assert spectra["r.x1.r1"][1] == pytest.approx([0.0])
    with pytest.raises(MeasureError, match="make up"):
        rawfile.device_spectra(names, table, ["n.x1.n2"])


def test_printed_values_are_read_by_instant_and_a_missing_one_raises():
    text = "instant 0\ni(vh_a) = -1.5e-05\nv(p_b) = 6.9e-01\nnoise\ninstant 1\ni(vh_a) = 2e-05\n"
    found = rawfile.printed_values(text, 2)
    assert found[0] == {"i(vh_a)": -1.5e-05, "v(p_b)": 0.69} and found[1] == {"i(vh_a)": 2e-05}
    with pytest.raises(MeasureError):
        rawfile.printed_values(text, 3)
    with pytest.raises(MeasureError):
        rawfile.printed_values(text.replace("instant 1", "instant 2"), 2)


def test_read_raw_refuses_missing_garbled_and_complex_files(tmp_path):
    with pytest.raises(WaveError):
        rawfile.read_raw(tmp_path / "missing.raw")
    names, rows = ["frequency", "onoise_spectrum"], [[1e5, 1.0], [1e6, 2.0]]
    (tmp_path / "short.raw").write_text(raw_text(names, rows)[:-30])
    with pytest.raises(WaveError):
        rawfile.read_raw(tmp_path / "short.raw")
    (tmp_path / "complex.raw").write_text(raw_text(names, rows, flags="complex"))
    with pytest.raises(WaveError):
        rawfile.read_raw(tmp_path / "complex.raw")
    (tmp_path / "word.raw").write_text(raw_text(names, rows).replace("2.000000000000000e+00", "two"))
    with pytest.raises(WaveError):
        rawfile.read_raw(tmp_path / "word.raw")


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def test_frozen_deck_alters_every_net_and_writes_each_spectrum():
    held = [{"a": 0.1, "b": 0.2}, {"a": 0.3, "b": 0.4}]
    deck = noise_decks.frozen_deck(".subckt cell_open A B\n.ends", "x1 a b cell_open", held, {"a": 1, "b": 2}, "frozen")
    assert "Vh_a a 0 dc 0.1" in deck and "alter vh_b = 0.4" in deck
    assert "setplot noise1" in deck and "setplot noise3" in deck and "write frozen_01.raw" in deck
    assert "1*i(Vh_a) + 2*i(Vh_b)" in deck


def test_kick_expression_places_each_charge():
    expression = noise_decks.kick_expression([(1e-9, 2e-15), (2e-9, 5e-15)])
    assert expression.count("exp(") == 2
    peak = 5e-15 / (noise_decks.KICK_WIDTH * math.sqrt(math.pi))
    assert f"{peak:.6e}" in expression
    assert noise_decks.kick_expression([]) == "0"


def test_kick_expression_gives_each_kick_its_charge_and_sign():
    kicks = [(1e-9, -2e-15), (1.5e-9, 5e-15), (2e-9, -3e-15)]
    time = np.arange(0, 3e-9, 0.1e-12)
    current = evaluate(noise_decks.kick_expression(kicks), time)
    for when, charge in kicks:
        inside = np.abs(time - when) < 50e-12
        assert np.trapezoid(current[inside], time[inside]) == pytest.approx(charge, rel=1e-6)


def test_edge_frozen_deck_holds_ties_and_senses_the_crossing_net():
    deck = noise_decks.edge_frozen_deck(".subckt cell_open A B C\n.ends", "x1 a b c cell_open", {"a": 0.35},
                                        {"b": 0.7, "c": 0.0}, "a", "pfd_frozen_03")
    assert "Vh_a a 0 dc 0.35" in deck and "Hsense sense 0 Vh_a 1" in deck
    assert "Vt_b tie_b 0 dc 0.7" in deck and "Rt_b b tie_b 1e+06 noisy=0" in deck
    assert ".nodeset v(b)=0.700000 v(c)=0.000000" in deck
    assert "print i(vh_a)" in deck and "print v(c)" in deck and "write pfd_frozen_03.raw" in deck


def test_tail_noise_deck_holds_vgm_and_reads_the_slow_gate():
    cells = netlists.subcircuits(".subckt pll_tail VDD VSS EN BYP VCTRL VGM\nR1 VGM VSS 1k\n.ends pll_tail\n")
    deck = noise_decks.tail_noise_deck(cells, 0.3668, 0.231, "ND", "tail_noise")
    assert "xtail vdd 0 en 0 vctrl vgm pll_tail" in deck and "Vhold vgm 0 dc 0.231000" in deck
    assert "Vdd vdd 0 {vdd}" in deck and "Vctrl vctrl 0 dc 0.366800 ac 1" in deck
    assert "noise v(sense) vnoise_in" in deck and "noise v(xtail.nd) vnoise_in" in deck
    assert "write tail_noise_gate.raw" in deck and "tail_transconductance" in deck
    # the slow gate's DC value with EN high, against which the ring's state run prints its start
    control = deck.splitlines()
    assert control.index("let gate_dc = v(xtail.nd)") > control.index("op")
    assert 'echo "tail_gate_dc: $&gate_dc"' in control


def evaluate(expression, time):
    """A B-source current expression on a time grid, with ngspice's names bound to numpy."""
    return eval(expression, {"__builtins__": {}}, {"time": time, "tanh": np.tanh, "exp": np.exp})


def test_step_expression_is_exactly_zero_until_its_step_and_holds_its_amps():
    windows = [(3e-9, 4.5e-9, 10e-6), (4.5e-9, 6e-9, -1e-6)]
    time = np.linspace(0, 7e-9, 70001)
    current = evaluate(noise_decks.step_expression(windows), time)
    assert np.all(current[time < 3e-9 - 100e-12] == 0.0)
    assert current[np.argmin(np.abs(time - 3.75e-9))] == pytest.approx(10e-6, rel=1e-9)
    assert current[np.argmin(np.abs(time - 5.25e-9))] == pytest.approx(-1e-6, rel=1e-9)
    assert np.max(np.abs(current[time > 6.2e-9])) < 1e-12
    assert noise_decks.step_expression([]) == "0"


def test_step_plan_gives_each_node_its_own_window_in_turn():
    plan, stop = noise_ring.step_plan([("VGM", 10e-6), ("ENB", 10e-6), ("PH0_C0", 1e-6)], PERIOD, 2e-9)
    assert [node for node, _ in plan] == ["VGM", "ENB", "PH0_C0"]
    windows = [window for _, (window,) in plan]
    length = (noise_ring.STEP_SETTLE + noise_ring.STEP_WINDOW) * PERIOD
    assert [on for on, _, _ in windows] == pytest.approx([2e-9, 2e-9 + length, 2e-9 + 2 * length])
    assert all(off == pytest.approx(on + length) for on, off, _ in windows)
    assert windows[2][2] == 1e-6 and stop == pytest.approx(2e-9 + 3 * length + PERIOD)


def test_kick_plan_steps_through_the_cycle_and_parts_the_trains():
    plan, stop = noise_ring.kick_plan([("PA", "stage"), ("TAIL", "rail")], PERIOD, 2e-9)
    (first_node, first), (second_node, second) = ((node, np.array([time for time, _ in train])) for node, train in plan)
    assert (first_node, second_node) == ("PA", "TAIL")
    assert first.size == noise_ring.KICKS["stage"] and second.size == noise_ring.KICKS["rail"]
    assert np.diff(first) == pytest.approx((2 + 1 / first.size) * PERIOD)
    assert np.diff(second) == pytest.approx((2 + 1 / second.size) * PERIOD)
    assert second[0] - first[-1] > 3 * PERIOD and stop > second[-1] + PERIOD
    charges = np.array([charge for _, charge in plan[1][1]])
    assert charges[::2] == pytest.approx(noise_ring.KICK_CHARGE["rail"]) and charges[1::2] == \
        pytest.approx(-noise_ring.KICK_CHARGE["rail"])
    assert np.sum(charges) == pytest.approx(0.0, abs=1e-30)


# ------------------------------------------------------------------------------
# Loop point and edges
# ------------------------------------------------------------------------------

def test_measured_bands_calibrate_as_the_model_does(monkeypatch, tmp_path):
    from model_sets import linear_set
    from pllbench.model import counted_calibration, lock_point

    model = linear_set()
    runs = []

    def band_frequencies(band, levels, vdd, folder, speed, name=None, options=""):
        runs.append((band, tuple(levels)))
        return {round(volts, 4): float(model.frequency(band, volts)) for volts in levels}, 0.0, None, None, ""

    monkeypatch.setattr(noise_point.ring, "band_frequencies", band_frequencies)
    bands = noise_point.MeasuredBands(0.7, model.preset_volts, tmp_path)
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
    found = noise_paths.path_crossings(waves, ["a", "b"], 0.1e-9, 0.5e-9, VDD / 2)
    assert [(net, round(when * 1e12, 3)) for net, when, _ in found] == [("a", 220.0)]
    assert found[0][2] == pytest.approx(VDD / 40e-12, rel=1e-3)
    with pytest.raises(MeasureError):
        noise_paths.path_crossings(waves, ["a", "b"], 0.7e-9, 0.9e-9, VDD / 2)


def test_path_density_adds_flicker_to_the_sampled_white_floor():
    grid = shaping.frequency_grid()
    density = noise_paths.path_density(1e-26, 1e-36, 1e-35, [], 250e6, grid)
    assert density == pytest.approx(2e-26 / 250e6 + 1e-36 * (1e6 / grid))


# ------------------------------------------------------------------------------
# Ring and tail
# ------------------------------------------------------------------------------

def toy_layout():
    cells = netlists.subcircuits(RING)
    stage, rails = netlists.ring_structure(netlists.transistors(cells, "toy_ring"), ["PA", "PB"])
    return {"stage": stage, "rails": rails, "held": ["VDD", "VSS", "EN"], "banks": {"PA_C0": "PA"}}, cells


def test_ring_devices_fall_into_stages_latches_banks_and_control():
    layout, cells = toy_layout()
    groups = noise_sources.ring_groups(netlists.device_terminals(cells, "toy_ring"), layout)
    assert groups["N2"] == "stages" and groups["N5"] == "stages"
    assert groups["N7"] == "latches" and groups["N8"] == "latches"
    assert groups["N13"] == "banks" and groups["N10"] == "control"


def sensitivity_table():
    phases = np.linspace(0, 2 * math.pi, 16, endpoint=False)
    kicked = {"PA": (phases, 1e12 * (0.5 + np.cos(phases)), np.ones(16))}
    mapping = {"PA": ("PA", 0.0), "PB": ("PA", math.pi)}
    at = 2 * math.pi * np.arange(8) / 8
    return noise_ring.RingSensitivity(kicked, mapping, {"SA": 3e12}, ["VDD", "VSS", "EN"], {"PA_C0": "PA"},
                                 {"PA_C0": -0.2e12}, at), at


def test_ring_sensitivity_maps_nodes_and_bounds_an_open_plate():
    sensitivities, at = sensitivity_table()
    assert sensitivities("PB") == pytest.approx(1e12 * (0.5 + np.cos(at - math.pi)))
    assert sensitivities("SA") == pytest.approx(np.full(8, 3e12))
    assert sensitivities("VDD") == pytest.approx(np.zeros(8))
    assert sensitivities("PA_C0") is None and sensitivities("LN") is None
    # the stage node's departure from its mean plus the plate's own step
    assert sensitivities.bound("PA_C0") == pytest.approx(1e12 * np.abs(np.cos(at)) + 0.2e12)
    with pytest.raises(noise_point.NoiseError):
        sensitivities.bound("LN")


def test_ring_devices_subtract_terminal_sensitivities_and_bound_a_plate_device():
    sensitivities, at = sensitivity_table()
    layout, _ = toy_layout()
    white, flicker = np.full(8, 1e-22), np.full(8, 4e-22)
    densities = {"N1": {"ds": (white, flicker, 10 * flicker)}, "N13": {"ds": (white, flicker, 10 * flicker)}}
    terminals = {"N1": {"d": "PA", "g": "SA", "s": "VDD", "b": "VDD"},
                 "N13": {"d": "PA_C0", "g": "EN", "s": "VSS", "b": "VSS"}}
    found = noise_sources.ring_devices(densities, terminals, sensitivities, layout)
    weights = 1e12 * (0.5 + np.cos(at))
    assert found["N1"][1] and found["N1"][2] == pytest.approx(np.mean(weights ** 2) * 1e-22)
    assert found["N1"][3] == pytest.approx(np.mean(weights) ** 2 * 4e-22)
    assert not found["N13"][1]
    bound = 1e12 * np.abs(np.cos(at)) + 0.2e12
    assert found["N13"][2] == pytest.approx(np.mean(bound ** 2) * 1e-22)
    assert found["N13"][4] == pytest.approx(8 * 4e-22) and found["N13"][5] == pytest.approx(8 * 4e-21)


def test_tail_phase_noise_adds_the_harmonic_white_noise_to_the_modulation():
    frequency = np.geomspace(1e3, 1e10, 71)
    density = np.full(71, 1e-20)
    offsets = np.array([1e6, 6e6])
    plain = noise_sources.tail_phase_noise(frequency, density, 1e12, 0.0, 4e9, offsets)
    assert plain == pytest.approx(1e24 * 1e-20 / (2 * offsets ** 2), rel=1e-9)
    harmonic = noise_sources.tail_phase_noise(frequency, density, 1e12, 1e26, 4e9, offsets)
    assert harmonic - plain == pytest.approx(1e26 * 1e-20 / (2 * (2 * math.pi * offsets) ** 2), rel=1e-9)
    with pytest.raises(MeasureError):
        noise_sources.tail_phase_noise(frequency[:50], density[:50], 1e12, 0.0, 4e9, offsets)


def test_resting_nets_stay_near_a_rail_through_the_window():
    time = np.linspace(0, 1e-9, 1001)
    waves = {"time": time, "v(a)": np.full(1001, 0.69), "v(b)": np.where(time < 0.5e-9, 0.0, 0.35),
             "v(c)": 0.01 * np.sin(2 * math.pi * time / 0.1e-9), "v(d)": np.full(1001, 0.6)}
    assert noise_paths.resting_nets(waves, ["a", "b", "c", "d"], 0.1e-9, 0.4e-9, VDD) == ["a", "b", "c"]
    assert noise_paths.resting_nets(waves, ["a", "b", "c", "d"], 0.1e-9, 0.6e-9, VDD) == ["a", "c"]


def test_path_density_of_a_device_takes_its_paths_exponent():
    grid = shaping.frequency_grid()
    density = noise_paths.path_density(1e-26, 1e-36, 1e-36, [], 250e6, grid, exponent=1.0)
    assert density == pytest.approx(2e-26 / 250e6 + 1e-36 * (1e6 / grid))
