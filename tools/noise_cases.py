#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# noise_cases.py: noise spectra of the noise bench's test circuits
# ------------------------------------------------------------------------------
# Runs each deck of tests/cases named below with ngspice and keeps the raw file
# that it writes beside it.

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from pllbench.spice import FATAL  # noqa: E402

CASES = ROOT / "tests" / "cases"
DECKS = {"tail_mirror.sp": "tail_mirror_noise.raw"}


def main():
    for deck, raw in DECKS.items():
        target = CASES / raw
        target.unlink(missing_ok=True)
        done = subprocess.run(["ngspice", "-b", deck], cwd=CASES, capture_output=True, text=True)
        if done.returncode != 0 or not target.is_file() or FATAL.search(done.stdout + done.stderr):
            sys.exit(f"noise_cases: {deck} failed\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
        print(f"wrote {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
