# ------------------------------------------------------------------------------
# test_noise.py: netlists, noise files and decks of the noise bench
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from pllbench import netlists, noise, noise_decks, rawfile, shaping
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


def test_read_raw_and_device_densities_undo_the_weights(tmp_path):
    names = ["frequency", "onoise_n.x1.n2_id", "onoise_n.x1.n2_1overf", "onoise_n.x1.n7_id",
             "onoise_n.x1.n7_id", "onoise_n.x1.n7_1overf", "onoise_spectrum"]
    rows = [[1e5, 3e-12, 4e-11, 6e-12, 0.0, 2e-11, 1.0], [1e6, 3e-12, 4e-11 / math.sqrt(10), 6e-12, 0.0, 1e-11, 1.0]]
    (tmp_path / "a.raw").write_text(raw_text(names, rows))
    plot, found, table = rawfile.read_raw(tmp_path / "a.raw")
    assert "Spectral" in plot and found == names and table.shape == (2, 7)
    weights = {"pb": 1, "tail": 3, "pa": 2, "ln": 4}
    terminals = {"n.x1.n2": ("pb", "tail"), "n.x1.n7": ("pa", "ln")}
    densities = rawfile.device_densities(found, table, terminals, weights)
    assert densities["n.x1.n2"][0] == pytest.approx([(3e-12 / 2) ** 2] * 2)
    assert densities["n.x1.n7"][1] == pytest.approx([(2e-11 / 2) ** 2, (1e-11 / 2) ** 2])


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


def test_device_densities_fail_without_a_device():
    with pytest.raises(MeasureError):
        rawfile.device_densities(["frequency"], np.ones((2, 1)), {"n.x1.n2": ("a", "b")}, {"a": 1, "b": 2})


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


def test_path_density_adds_flicker_to_the_sampled_white_floor():
    grid = shaping.frequency_grid()
    density = noise.path_density(1e-26, 1e-36, 1e-35, [], 250e6, grid)
    assert density == pytest.approx(2e-26 / 250e6 + 1e-36 * (1e6 / grid))
