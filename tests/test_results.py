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


def test_noise_table_reads_the_sources_and_fails_without_its_log(tmp_path):
    folder = tmp_path / "spec" / "noise" / "tt"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("# estimate\njitter_ring_ps = 0.9\njitter_ps = 1.67\n")
    rows = {line.split(" | ")[0][2:]: line.split(" | ")[1] for line in results.noise_table(tmp_path).splitlines()
            if line.startswith("| jitter")}
    assert rows["jitter_ring_ps"] == "0.9 ps" and rows["jitter_ps"] == "1.67 ps"
    assert rows["jitter_pump_ps"] == "not printed"
    with pytest.raises(SystemExit):
        results.noise_table(tmp_path, "ss")


def test_wire_table_puts_each_figure_beside_its_doubled_value(tmp_path):
    for condition, value in (("ss", 11.81), ("ss_wire_scale_2.0", 9.11)):
        folder = tmp_path / "spec" / "counter" / condition
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(f"f_max_ghz = {value}\n")
    row = next(line for line in results.wire_table(tmp_path).splitlines() if line.startswith("| f_max_ghz"))
    assert row.split(" | ")[1:4] == ["counter, ss", "11.81 GHz", "9.11 GHz"]
    spur = next(line for line in results.wire_table(tmp_path).splitlines() if line.startswith("| spur_dbc"))
    assert spur.split(" | ")[2:4] == ["not printed", "not printed"]


def test_mismatch_table_reads_tt_and_ss_and_marks_a_missing_corner(tmp_path):
    folder = tmp_path / "spec" / "mismatch" / "ss"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("# seed   8  V_lo 0.2560\nbandwidth_min_mhz = 4.986\nbandwidth_min_seed = 8\n")
    row = next(line for line in results.mismatch_table(tmp_path).splitlines()
               if line.startswith("| bandwidth_min_mhz"))
    assert row.split(" | ")[1:3] == ["not printed", "4.986"]
