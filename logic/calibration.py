# ------------------------------------------------------------------------------
# calibration.py: one calibration around the model for the model bench
# ------------------------------------------------------------------------------

import json
import logging
import math
import os
from pathlib import Path

import cocotb

from logic.harness import (CALIBRATION_CYCLES, NDIV, PERIOD_S, SETTLE_CYCLES, STATUS, Harness, HarnessError, dac_code,
                           decode_status)
from pllmodel.parameters import Parameters

AFTER_RELEASE_US = 4.0

log = logging.getLogger("cocotb.calibration")


def setting(name, default=None):
    value = os.environ.get(name, default)
    if value is None or value == "":
        raise HarnessError(f"{name} is not set")
    return value


def since(values, start):
    return [value for value in values if (value[0] if isinstance(value, tuple) else value) >= start]


@cocotb.test()
async def calibrate(dut):
    parameters = Parameters.from_json(setting("PLL_PARAMETERS"))
    divide = int(setting("PLL_DIVIDE"))
    result = Path(setting("PLL_RESULT"))
    after_us = float(setting("PLL_AFTER_RELEASE_US", str(AFTER_RELEASE_US)))
    assert 8 <= divide <= 16, f"PLL_DIVIDE is {divide}, the controller takes 8 to 16"
    assert after_us > 0, f"PLL_AFTER_RELEASE_US is {after_us}"

    harness = Harness(dut, parameters)
    await harness.start()
    await harness.write(NDIV, divide)
    written = len(harness.trace) - 1
    assert harness.trace[written].ndiv == divide, f"the controller did not take N = {divide}"

    # A trim-range fault raises cal_fail ahead of the release, no tuning raises it instead of one.
    ended = await harness.until(lambda cycle: cycle.cal_done or cycle.cal_fail, CALIBRATION_CYCLES)
    assert ended is not None, f"the calibration did not end within {CALIBRATION_CYCLES} REF cycles"
    if not harness.last.cal_done:
        await harness.until(lambda cycle: cycle.cal_done, SETTLE_CYCLES + 16)
    release = len(harness.trace) - 1 if harness.last.cal_done else None

    if release is not None:
        await harness.run(math.ceil(after_us * 1e-6 / PERIOD_S))
    status = decode_status(await harness.read(STATUS))
    band, trim, delta = await harness.results()

    loop = harness.loop
    release_s = None if release is None else harness.trace[release].time
    locks = [] if release is None else [cycle.time for cycle in harness.trace[release:] if cycle.lock]
    start = math.inf if release is None else release_s - 1e-15
    record = {
        "divide": divide,
        "band": band,
        "trim": trim,
        "delta": delta,
        "status": {"lock": status.lock, "cal_done": status.cal_done, "cal_fail": status.cal_fail,
                   "cause": status.cause},
        "release_s": release_s,
        "lock_detect_s": locks[0] if locks else None,
        "release_code": None if release is None else dac_code(harness.trace[release - 1]),
        "v_release": None if release is None else harness.trace[release].vctrl,
        "reference_edges": since(loop.reference_edges, start),
        "feedback_edges": since(loop.feedback_edges, start),
        "samples": [list(sample) for sample in since(loop.samples, start)],
        "v_lock": loop.v2,
    }
    partial = result.with_suffix(".partial")
    partial.write_text(json.dumps(record) + "\n")
    partial.replace(result)
    log.info("N = %d: band %d, code %d, delta %d, status %s, released at %s s, %d cycles", divide, band,
                  trim, delta, record["status"], release_s, harness.cycle)
