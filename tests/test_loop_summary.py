# ------------------------------------------------------------------------------
# test_loop_summary.py: lock verdict of the main job
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import loop_summary  # noqa: E402

LOG = ("v_mid = 0.35\nband = 13\ntrim_code = 9\nlock_error_ps = {error}\nsettled_offset_ps = {offset}\n"
       "start_error_ps = {start}\ncycles_agreement_pct = {agreement}\npower_mw = 2.301\nbench_cpu_s = 1076\n")


def log(error=1.25, start=0.13, agreement=7.2, offset=1.5):
    return LOG.format(error=error, start=start, agreement=agreement, offset=offset)


def test_the_locked_limit_is_read():
    assert loop_summary.lock_limit(loop_summary.LIMITS.read_text()) == 10


@pytest.mark.parametrize("error, locked", [(1.25, True), (9.99, True), (10.01, False), (53.0, False)])
def test_verdict_against_the_limit(error, locked):
    line, verdict = loop_summary.summary(loop_summary.figures(log(error)), 10.0, "tt")
    assert verdict is locked
    assert "band 13, code 9" in line and f"{error:.2f} ps" in line


@pytest.mark.parametrize("start, agreement, locked", [(9.9, 19.9, True), (-9.9, 7.2, True), (10.2, 7.2, False),
                                                      (-95.0, 7.2, False), (0.13, 20.5, False)])
def test_verdict_needs_the_bench_checks(start, agreement, locked):
    line, verdict = loop_summary.summary(loop_summary.figures(log(1.25, start, agreement)), 10.0, "tt")
    assert verdict is locked
    assert f"start {start:+.2f} ps" in line and f"{agreement:.1f}% of the model" in line


def test_the_offset_limit_is_read_from_the_rows():
    assert loop_summary.row_limit(loop_summary.ROWS.read_text(), "static_offset") == 4
    with pytest.raises(loop_summary.SummaryError):
        loop_summary.row_limit(loop_summary.ROWS.read_text(), "no_such_row")


@pytest.mark.parametrize("offset, locked", [(3.9, True), (-3.9, True), (4.1, False), (-4.1, False)])
def test_verdict_needs_the_settled_offset(offset, locked):
    line, verdict = loop_summary.summary(loop_summary.figures(log(offset=offset)), 10.0, "tt", 4.0)
    assert verdict is locked
    assert f"settled offset {offset:+.2f} ps" in line


def test_a_whole_loop_run_needs_no_cycles():
    text = "\n".join(line for line in log().splitlines() if not line.startswith(("cycles_", "power_")))
    line, verdict = loop_summary.summary(loop_summary.figures(text), 10.0, "tt", 4.0, full=True)
    assert verdict and line.startswith("whole loop at tt")
    with pytest.raises(loop_summary.SummaryError, match="cycles_agreement_pct"):
        loop_summary.summary(loop_summary.figures(text), 10.0, "tt", 4.0)


def test_a_run_that_stopped_early_fails(tmp_path):
    with pytest.raises(loop_summary.SummaryError, match="lock_error_ps, settled_offset_ps, start_error_ps, cycles_agreement_pct, power_mw"):
        loop_summary.summary(loop_summary.figures("band = 13\ntrim_code = 9\n"), 10.0, "tt")
    assert loop_summary.main([str(tmp_path / "missing.log")]) == 1
    (tmp_path / "garbled.log").write_text("lock_error_ps = 1..2\nband = x\n")
    assert loop_summary.main([str(tmp_path / "garbled.log")]) == 1


def test_exit_codes(tmp_path, capsys):
    (tmp_path / "good.log").write_text(log(1.25))
    (tmp_path / "bad.log").write_text(log(12.0))
    assert loop_summary.main([str(tmp_path / "good.log")]) == 0
    assert "locked" in capsys.readouterr().out
    assert loop_summary.main([str(tmp_path / "bad.log")]) == 1
