#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# model_cases.py: model parameter sets for the logic bench
# ------------------------------------------------------------------------------
# Copies the parameter set that the model bench wrote at each corner into the
# project's test cases, marked with the command that made it.

import argparse
import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from pllmodel.parameters import ParameterError, Parameters  # noqa: E402

CORNERS = ("tt", "ss", "ff")
MADE_BY = "make model-cases: the model bench (pllbench/model.py) through signoff sim at corner {corner}"


def copy_set(run_folder, cases_folder, corner):
    source = run_folder / "spec" / "model" / corner / "model_parameters.json"
    Parameters.from_json(source)
    data = json.loads(source.read_text())
    data["generated_by"] = MADE_BY.format(corner=corner)
    target = cases_folder / f"model_{corner}.json"
    target.write_text(json.dumps(data, indent=1) + "\n")
    return target


def main(argv=None):
    parser = argparse.ArgumentParser(description="Copy the model bench's parameter sets into the test cases")
    parser.add_argument("run_folder", type=Path)
    parser.add_argument("cases_folder", type=Path)
    arguments = parser.parse_args(argv)
    try:
        for corner in CORNERS:
            print(f"wrote {copy_set(arguments.run_folder, arguments.cases_folder, corner)}")
    except ParameterError as error:
        print(f"model-cases: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
