# ------------------------------------------------------------------------------
# test_model_cases.py: the logic bench's model parameter sets
# ------------------------------------------------------------------------------

import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import model_cases  # noqa: E402

from model_sets import linear_set  # noqa: E402
from pllmodel.parameters import ParameterError, Parameters  # noqa: E402


@pytest.mark.parametrize("corner", model_cases.CORNERS)
def test_committed_sets_load_and_name_their_generator(corner):
    path = ROOT / "tests" / "cases" / f"model_{corner}.json"
    parameters = Parameters.from_json(path)
    data = json.loads(path.read_text())
    assert data["generated_by"].startswith("make model-cases") and corner in data["generated_by"]
    assert parameters.source["corner"] == corner
    assert 0.6 < parameters.vdd < 0.8


def test_a_set_is_copied_with_its_generator(tmp_path):
    run = tmp_path / "run" / "spec" / "model" / "tt"
    run.mkdir(parents=True)
    linear_set().to_json(run / "model_parameters.json")
    target = model_cases.copy_set(tmp_path / "run", tmp_path, "tt")
    assert json.loads(target.read_text())["generated_by"].endswith("corner tt")


def test_a_missing_or_garbled_set_fails(tmp_path):
    with pytest.raises(ParameterError):
        model_cases.copy_set(tmp_path, tmp_path, "tt")
    run = tmp_path / "spec" / "model" / "tt"
    run.mkdir(parents=True)
    (run / "model_parameters.json").write_text('{"corner": "tt"')
    with pytest.raises(ParameterError):
        model_cases.copy_set(tmp_path, tmp_path, "tt")
