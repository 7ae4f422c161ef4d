#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# loop_summary.py: lock verdict of one loop bench run
# ------------------------------------------------------------------------------
# Reads the figures that the loop bench printed (command.log in its run folder),
# the lock limit of the locked specification and the settled offset's limit of
# the project's rows. Exits 0 only when the loop locked within both and the
# bench's own start and model checks held.

import argparse
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from pllbench.loop import AGREEMENT_LIMIT, START_LIMIT  # noqa: E402

LIMITS = ROOT / "signoff" / "pll.limits.toml"
ROWS   = ROOT / "signoff" / "pll.toml"
NEEDED = ("band", "trim_code", "lock_error_ps", "settled_offset_ps", "start_error_ps")
CYCLES = ("cycles_agreement_pct", "power_mw")


class SummaryError(ValueError):
    pass


def figures(text):
    """{name: value} of the 'name = number' lines of a bench log."""
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*", line)
        if match:
            found[match[1]] = float(match[2])
    return found


def row_limit(text, name, bound="max"):
    rows = tomllib.loads(text).get("spec", [])
    for row in rows:
        if row.get("name") == name:
            return float(row[bound])
    raise SummaryError(f"the configuration holds no {name} row")


def lock_limit(limits_text):
    return row_limit(limits_text, "lock_typical")


def summary(values, limit, corner, offset_limit=4.0, full=False):
    """(line, locked) for the figures of one loop run; a whole-loop run has no transistor cycles."""
    missing = [name for name in NEEDED + (() if full else CYCLES) if name not in values]
    if missing:
        raise SummaryError(f"the loop run printed no {', '.join(missing)}, so it did not complete")
    start, offset = values["start_error_ps"], values["settled_offset_ps"]
    faults = []
    if abs(start) > START_LIMIT * 1e12:
        faults.append(f"{'whole loop' if full else 'settling run'} started {start:+.1f} ps from alignment")
    if abs(offset) > offset_limit:
        faults.append(f"settled offset over {offset_limit:g} ps")
    if not full and values["cycles_agreement_pct"] > AGREEMENT_LIMIT:
        faults.append(f"ten cycles {values['cycles_agreement_pct']:.1f}% from the model")
    locked = values["lock_error_ps"] <= limit and not faults
    line = (f"{'whole loop' if full else 'loop'} at {corner}: band {values['band']:.0f}, code {values['trim_code']:.0f}, "
            f"start {start:+.2f} ps, lock error {values['lock_error_ps']:.2f} ps (limit {limit:g} ps), "
            f"settled offset {offset:+.2f} ps")
    if not full:
        line += (f", ten cycles within {values['cycles_agreement_pct']:.1f}% of the model, "
                 f"power {values['power_mw']:.2f} mW")
    line += ": " + ("locked" if locked else "NOT locked") + "".join(f", {fault}" for fault in faults)
    return line, locked


def main(argv=None):
    parser = argparse.ArgumentParser(description="Lock verdict of a loop bench run")
    parser.add_argument("log", type=Path, help="command.log of the loop bench's run folder")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--full", action="store_true", help="a whole-loop run, which has no transistor cycles")
    arguments = parser.parse_args(argv)
    try:
        if not arguments.log.is_file():
            raise SummaryError(f"{arguments.log} does not exist, so the loop bench did not run")
        offset_limit = row_limit(ROWS.read_text(), "static_offset")
        line, locked = summary(figures(arguments.log.read_text()), lock_limit(LIMITS.read_text()), arguments.corner,
                               offset_limit, arguments.full)
    except (SummaryError, tomllib.TOMLDecodeError, KeyError) as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1
    print(line)
    return 0 if locked else 1


if __name__ == "__main__":
    sys.exit(main())
