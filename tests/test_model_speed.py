# ------------------------------------------------------------------------------
# test_model_speed.py: float paths and bands measured on demand
# ------------------------------------------------------------------------------

import dataclasses
import json
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from model_sets import linear_set
from pllbench import blocks, model
from pllmodel.loop import GAUSS_NODES, GAUSS_WEIGHTS, Loop
from pllmodel.parameters import MissingBand, ParameterError, Parameters, interpolate

ROOT = Path(__file__).resolve().parent.parent


def bent_set():
    """The linear set with a bent ring and sloped pump and leakage tables, on an uneven pump grid."""
    base = linear_set()
    volts = np.sort(np.r_[0.0, np.random.default_rng(4).uniform(0.01, 0.69, 20), 0.7])
    ring = [[2e9 * 1.06 ** band * (1 + 1.6 * (v - 0.35) - 2.5 * (v - 0.35) ** 2) for v in base.ring_volts]
            for band in range(16)]
    up = [(2.5e-6 * (1 << bit) * (1 - 0.3 * (volts - 0.35) ** 2)).tolist() for bit in range(5)]
    down = [(2.5e-6 * (1 << bit) * (1 + 0.2 * (volts - 0.35))).tolist() for bit in range(5)]
    return dataclasses.replace(base, pump_volts=volts.tolist(), up_amps=up, down_amps=down, ring_hz=ring,
                               leak_on_amps=(1e-9 * (volts - 0.3)).tolist(),
                               leak_off_amps=(-2e-10 * volts).tolist(),
                               preset_dac_volts={"-31": 0.2, "0": 0.35, "31": 0.5})


# ------------------------------------------------------------------------------
# Float paths against numpy, to the bit
# ------------------------------------------------------------------------------

def test_interpolate_matches_numpy_to_the_bit():
    rng = np.random.default_rng(1)
    xs = np.sort(rng.uniform(-1, 1, 40))
    ys = rng.normal(size=40) * 1e9
    points = np.r_[rng.uniform(-1.2, 1.2, 5000), xs, xs[0] - 1e-3, xs[-1] + 1e-3, np.nextafter(xs, 2)]
    for x in points:
        assert interpolate(float(x), xs.tolist(), ys.tolist()) == float(np.interp(x, xs, ys))


def test_interpolate_holds_the_ends_and_takes_the_knots():
    xs, ys = [0.0, 1.0, 3.0], [10.0, 20.0, 0.0]
    assert interpolate(-5.0, xs, ys) == 10.0
    assert interpolate(9.0, xs, ys) == 0.0
    assert interpolate(1.0, xs, ys) == 20.0
    assert interpolate(2.0, xs, ys) == 10.0
    assert interpolate(0.25, xs, ys) == 12.5
    assert math.isnan(interpolate(math.nan, xs, ys))


def test_one_value_calls_match_the_array_calls():
    parameters = bent_set()
    rng = np.random.default_rng(2)
    for volts in rng.uniform(-0.3, 1.0, 2000):
        band, code = int(rng.integers(16)), int(rng.integers(32))
        assert parameters.frequency_at(band, float(volts)) == float(parameters.frequency(band, volts))
        assert parameters.pump_currents_at(code, float(volts)) == parameters.pump_currents(code, volts)
        for pump_on in (False, True):
            assert parameters.leakage_at(float(volts), pump_on) == parameters.leakage(volts, pump_on)


@pytest.mark.parametrize("preset", [None, "mid", "lo", "hi", -17, 31])
def test_filter_state_and_phase_gain_match_the_array_forms(preset):
    parameters = bent_set()
    rng = np.random.default_rng(3)
    for _ in range(300):
        loop = Loop(parameters, rng.uniform(0.1, 0.6), band=int(rng.integers(16)), preset=preset)
        loop.v1 = loop.v2 + rng.normal() * 0.02
        current, elapsed = rng.normal() * 30e-6, rng.uniform(0, 8e-9)
        assert loop._state_at(elapsed, current) == tuple(float(v) for v in loop._state_after(elapsed, current))
        nodes = loop._state_after(elapsed * GAUSS_NODES, current)[0]
        expected = float(elapsed * GAUSS_WEIGHTS @ parameters.frequency(loop.band, nodes))
        assert loop._phase_gain(elapsed, current) == expected


def test_the_phase_gain_of_a_flat_ring_is_its_frequency_times_the_time():
    parameters = dataclasses.replace(linear_set(), ring_hz=[[3e9 + band] * 6 for band in range(16)])
    loop = Loop(parameters, 0.3, band=4)
    assert loop._phase_gain(2e-9, 10e-6) == pytest.approx(6.0 + 8e-9, rel=1e-12)
    assert loop._phase_gain(-1e-9, 10e-6) == 0.0


# ------------------------------------------------------------------------------
# Sets without some bands
# ------------------------------------------------------------------------------

def partial_set(bands):
    base = linear_set()
    return dataclasses.replace(base, ring_hz=[row if band in bands else None for band, row in enumerate(base.ring_hz)])


def test_a_band_not_measured_raises_and_names_itself():
    parameters = partial_set({3, 9})
    assert parameters.measured_bands() == [3, 9]
    assert parameters.frequency_at(9, 0.35) == float(parameters.frequency(9, 0.35)) == linear_set().frequency_at(9, 0.35)
    for call in (lambda: parameters.frequency(4, 0.35), lambda: parameters.frequency_at(4, 0.35),
                 lambda: parameters.gain(4, 0.35)):
        with pytest.raises(MissingBand) as missing:
            call()
        assert missing.value.band == 4 and missing.value.rows is parameters.ring_hz


def test_a_partial_set_survives_json(tmp_path):
    parameters = partial_set({0, 15})
    parameters.to_json(tmp_path / "set.json")
    again = Parameters.from_json(tmp_path / "set.json")
    assert again.measured_bands() == [0, 15]
    assert again.frequency_at(15, 0.41) == parameters.frequency_at(15, 0.41)


@pytest.mark.parametrize("rows", [[None] * 15, [[1e9] * 5] + [None] * 15, [[-1e9] * 6] + [None] * 15, "garbled"])
def test_a_garbled_ring_fails(rows):
    with pytest.raises(ParameterError):
        dataclasses.replace(linear_set(), ring_hz=rows)


class FakeBands(blocks.Bands):
    """Bands whose runs read a known set and are counted."""

    def __init__(self, known):
        super().__init__(known.vdd, None)
        self.known, self.runs = known, []

    def measure(self, band):
        if band in self.curves:
            raise blocks.BlockError(f"band {band} is simulated already")
        self.runs.append(band)
        self.curves[band] = self.known.ring_hz[band]


def source(known):
    bands = FakeBands(known)
    return bands, lambda rows: dataclasses.replace(known, ring_hz=rows)


def static_figures(parameters):
    return [model.drift_case(parameters, parameters, divide) for divide in model.RATIOS]


def test_bands_on_demand_give_the_figures_of_the_whole_set():
    known = linear_set()
    bands, build = source(known)
    assert blocks.on_demand(static_figures, (bands, build)) == static_figures(known)
    assert 0 < len(bands.runs) < 16 and len(set(bands.runs)) == len(bands.runs)
    assert {case["band"] for case in static_figures(known)} <= set(bands.runs)


def test_each_of_two_sources_measures_its_own_bands():
    cold, hot = linear_set(), linear_set(band_step=0.05)
    cold_source, hot_source = source(cold), source(hot)

    def analyse(first, second):
        return first.frequency_at(2, 0.3), second.frequency_at(11, 0.3)
    assert blocks.on_demand(analyse, cold_source, hot_source) == (cold.frequency_at(2, 0.3), hot.frequency_at(11, 0.3))
    assert cold_source[0].runs == [2] and hot_source[0].runs == [11]


def test_a_band_missing_from_a_set_that_no_source_built_fails():
    stranger = partial_set(set())
    with pytest.raises(blocks.BlockError):
        blocks.on_demand(lambda parameters: stranger.frequency_at(2, 0.3), source(linear_set()))


def test_a_build_that_drops_the_measured_bands_fails():
    bands, _ = source(linear_set())
    with pytest.raises(blocks.BlockError):
        blocks.on_demand(lambda parameters: parameters.frequency_at(2, 0.3), (bands, lambda rows: partial_set(set())))


def test_a_band_measured_twice_fails():
    bands, _ = source(linear_set())
    bands.measure(5)
    with pytest.raises(blocks.BlockError):
        bands.measure(5)


# ------------------------------------------------------------------------------
# Operating point decks
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("body", [blocks.preset_deck()[0], blocks.preset_dac_deck()])
def test_the_preset_decks_solve_their_operating_point_once(body):
    lines = [line.strip().lower() for line in body.splitlines()]
    assert lines.count("op") == 1 and ".op" not in lines and "run" not in lines
    assert lines.index(".control") < lines.index("op") < lines.index(".endc")


# ------------------------------------------------------------------------------
# Saved splines
# ------------------------------------------------------------------------------

def test_a_set_read_back_has_the_same_curves_to_the_bit(tmp_path):
    first = bent_set()
    first.to_json(tmp_path / "set.json")
    again = Parameters.from_json(tmp_path / "set.json")
    volts = np.linspace(-0.3, 1.0, 777)
    for band in range(16):
        assert np.array_equal(first.frequency(band, volts), again.frequency(band, volts))
        assert [first.gain(band, v) for v in volts[::50]] == [again.gain(band, v) for v in volts[::50]]


def test_reading_a_saved_set_needs_no_scipy(tmp_path):
    bent_set().to_json(tmp_path / "set.json")
    script = ("import sys; from pllmodel.parameters import Parameters; "
              f"Parameters.from_json({str(tmp_path / 'set.json')!r}); print(any(m.startswith('scipy') for m in sys.modules))")
    done = subprocess.run([sys.executable, "-c", script], capture_output=True, text=True, cwd=ROOT, check=True)
    assert done.stdout.strip() == "False"


def test_a_changed_row_builds_its_own_spline():
    first = bent_set()
    rows = [list(row) for row in first.ring_hz]
    rows[6] = [value * 1.5 for value in rows[6]]
    changed = dataclasses.replace(first, ring_hz=rows)
    assert changed.frequency_at(6, 0.33) == pytest.approx(1.5 * first.frequency_at(6, 0.33), rel=1e-12)
    assert changed.frequency_at(7, 0.33) == first.frequency_at(7, 0.33)


@pytest.mark.parametrize("garble", ["coefficient", "slope", "knot_value", "shape", "text"])
def test_a_garbled_saved_spline_fails(tmp_path, garble):
    bent_set().to_json(tmp_path / "set.json")
    data = json.loads((tmp_path / "set.json").read_text())
    state = data["ring_curves"][4]
    if garble == "coefficient":
        state["coefficients"][1][1] *= 1.001
    elif garble == "slope":
        state["end_slopes"][1] *= 2
    elif garble == "knot_value":
        state["coefficients"][3][2] += 1.0
    elif garble == "shape":
        state["coefficients"] = state["coefficients"][:3]
    else:
        data["ring_curves"] = "garbled"
    (tmp_path / "set.json").write_text(json.dumps(data))
    with pytest.raises(ParameterError):
        Parameters.from_json(tmp_path / "set.json")


# ------------------------------------------------------------------------------
# Calibrations that stop on a band not measured
# ------------------------------------------------------------------------------

LOG = """     0.00ns INFO     cocotb.regression                  running calibration.calibrate (1/1)
                                                        File "pllmodel/parameters.py", line 215, in frequency_at
                                                            raise MissingBand(band, self.ring_hz)
                                                        pllmodel.parameters.MissingBand: band 12 of the ring was not measured
"""


def test_the_band_that_a_calibration_stopped_on_is_read_from_its_log():
    assert model.missing_band(LOG) == 12
    assert model.missing_band(LOG.replace("band 12", "band 3")) == 3
    assert model.missing_band("calibration.calibrate failed: AssertionError") is None
    assert model.missing_band("") is None


def test_a_log_that_names_two_missing_bands_fails():
    with pytest.raises(model.ModelBenchError):
        model.missing_band(LOG + LOG.replace("band 12", "band 2"))


def test_a_calibration_runs_again_after_the_band_it_stopped_on(tmp_path, monkeypatch):
    known = linear_set()
    bands, build = source(known)
    calls = []

    def calibrate(parameter_file, divide, folder):
        calls.append(Parameters.from_json(parameter_file).measured_bands())
        for band in (7, 9):
            if band not in calls[-1]:
                raise MissingBand(band)
        return {"divide": divide}
    monkeypatch.setattr(model, "calibrate", calibrate)
    parameters, result = model.calibrate_measuring(bands, build, 11, tmp_path)
    assert result == {"divide": 11} and bands.runs == [7, 9]
    assert calls == [[], [7], [7, 9]] and parameters.measured_bands() == [7, 9]


def test_drift_cases_on_demand_equal_those_of_whole_sets_in_their_order():
    cold, hot = linear_set(), linear_set(kvco_share=1.2, band_step=0.055)
    sources = source(cold), source(hot)
    cases = blocks.on_demand(model.drift_cases, *sources)
    assert cases == model.drift_cases(cold, hot) != model.drift_cases(hot, cold)
    assert [(first, second) for first, second, _ in cases[::9]] == [(-40.0, 125.0), (125.0, -40.0)]
    assert all(0 < len(bands.runs) < 16 for bands, _ in sources)
    with pytest.raises(ValueError):
        model.drift_cases(cold)
