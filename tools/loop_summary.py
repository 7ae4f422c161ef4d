#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# loop_summary.py: lock verdict of one loop bench run
# ------------------------------------------------------------------------------
# Reads the figures that the loop bench printed (command.log in its run folder)
# and the lock limit of the locked specification. Exits 0 only when the loop
# locked within that limit and the bench's own start and model checks held.

import argparse
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from pllbench.loop import AGREEMENT_LIMIT, START_LIMIT  # noqa: E402

LIMITS = ROOT / "signoff" / "pll.limits.toml"
NEEDED = ("band", "trim_code", "lock_error_ps", "start_error_ps", "cycles_agreement_pct", "power_mw")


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


def lock_limit(limits_text):
    rows = tomllib.loads(limits_text).get("spec", [])
    for row in rows:
        if row.get("name") == "lock_typical":
            return float(row["max"])
    raise SummaryError("the limits hold no lock_typical row")


def summary(values, limit, corner):
    """(line, locked) for the figures of one loop run."""
    missing = [name for name in NEEDED if name not in values]
    if missing:
        raise SummaryError(f"the loop run printed no {', '.join(missing)}, so it did not complete")
    start, agreement = values["start_error_ps"], values["cycles_agreement_pct"]
    faults = []
    if abs(start) > START_LIMIT * 1e12:
        faults.append(f"settling run started {start:+.1f} ps from alignment")
    if agreement > AGREEMENT_LIMIT:
        faults.append(f"ten cycles {agreement:.1f}% from the model")
    locked = values["lock_error_ps"] <= limit and not faults
    line = (f"loop at {corner}: band {values['band']:.0f}, code {values['trim_code']:.0f}, "
            f"start {start:+.2f} ps, lock error {values['lock_error_ps']:.2f} ps (limit {limit:g} ps), "
            f"ten cycles within {agreement:.1f}% of the model, power {values['power_mw']:.2f} mW: "
            + ("locked" if locked else "NOT locked") + "".join(f", {fault}" for fault in faults))
    return line, locked


def main(argv=None):
    parser = argparse.ArgumentParser(description="Lock verdict of a loop bench run")
    parser.add_argument("log", type=Path, help="command.log of the loop bench's run folder")
    parser.add_argument("--corner", default="tt")
    arguments = parser.parse_args(argv)
    try:
        if not arguments.log.is_file():
            raise SummaryError(f"{arguments.log} does not exist, so the loop bench did not run")
        line, locked = summary(figures(arguments.log.read_text()), lock_limit(LIMITS.read_text()), arguments.corner)
    except (SummaryError, tomllib.TOMLDecodeError, KeyError) as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1
    print(line)
    return 0 if locked else 1


if __name__ == "__main__":
    sys.exit(main())
