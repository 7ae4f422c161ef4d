# ------------------------------------------------------------------------------
# test_results.py: the datasheet's results table
# ------------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("results", Path(__file__).resolve().parent.parent / "tools" / "results.py")
results = importlib.util.module_from_spec(spec)
spec.loader.exec_module(results)

LOW = {"name": "range_low", "figure": "ring.f_min_ghz", "max": 2.0, "unit": "GHz"}
HIGH = {"name": "range_high", "figure": "ring.f_max_ghz", "min": 4.0, "unit": "GHz"}


@pytest.mark.parametrize("order", [1, -1])
def test_worst_is_nearest_to_failing_in_either_order(order):
    values = [(1.8, "tt"), (1.95, "ff")][::order]
    assert results.worst(LOW, values) == (1.95, "ff")
    values = [(4.3, "ss"), (6.6, "tt")][::order]
    assert results.worst(HIGH, values) == (4.3, "ss")


def test_table_marks_met_missed_and_missing_rows():
    limits = {"spec": [LOW, HIGH, {"name": "jitter", "figure": "noise.jitter_ps", "max": 4.0, "unit": "ps"}]}
    values = [{"row": "range_low", "where": "ff", "value": "2.1"}, {"row": "range_high", "where": "ss", "value": "4.4"},
              {"row": "range_high", "where": "tt", "value": "garbled"}]
    lines = results.table(limits, values, "a run").splitlines()
    assert "| range_low | ≤ 2 GHz | 2.1 GHz | ff |" in lines[4] and lines[4].endswith("| not met |")
    assert "| 4.4 GHz | ss |" in lines[5] and lines[5].endswith("| met |")
    assert lines[6].endswith("| not measured, pending |")


def test_missing_markers_fail(tmp_path):
    path = tmp_path / "page.md"
    path.write_text("no markers\n")
    with pytest.raises(SystemExit):
        results.insert(path, "table")
    with pytest.raises(SystemExit):
        results.insert(path, "table", "loop")


def test_printed_figures_skip_other_lines(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("v_mid = 0.35\n# note = x\nband  f_bottom\nlock_error_ps = 1.29e0\nloop: failed = \n")
    assert results.printed(log) == {"v_mid": 0.35, "lock_error_ps": 1.29}


def test_model_table_reads_each_corner_and_marks_a_missing_one(tmp_path):
    for corner, value in (("tt", 7.91), ("ss", 6.02)):
        folder = tmp_path / "spec" / "model" / corner
        folder.mkdir(parents=True)
        lines = [f"bandwidth_min_mhz = {value}", "peaking_db = 0.8"]
        if corner == "tt":
            lines.insert(0, "# N = 16  band 13  code  9")
        (folder / "command.log").write_text("\n".join(lines) + "\n")
    text = results.model_table(tmp_path)
    row = next(line for line in text.splitlines() if line.startswith("| bandwidth_min_mhz"))
    assert row.split(" | ")[1:4] == ["7.91", "6.02", "not printed"]
    assert "N = 16  band 13  code  9" in text
