"""Cold start of the logic on the loop model"""

import json
import os

import cocotb
from cocotb.triggers import FallingEdge, Timer

from tb.driver import Driver, EdgeLog, Registers, now

LIMIT_US = 40.0


def model_loop():
    from model.loop import Loop
    from model.params import LoopParameters

    parameters = LoopParameters.load(os.environ["YC_PARAMETERS"])
    return Loop(parameters, temperature=float(os.environ["YC_TEMPERATURE"]), f_ref=float(os.environ["YC_F_REF"]))


@cocotb.test()
async def cold_start(dut):
    loop = model_loop()
    Registers(dut)
    dut.rst_n.value = 0
    dut.fb_clk.value = 0
    dut.ref_clk.value = 0
    Driver(dut, loop).start()
    lock = EdgeLog(dut.lock)
    await Timer(100, unit="ns")

    # Release reset and run until lock or the limit
    await FallingEdge(dut.ref_clk)
    dut.rst_n.value = 1
    release = now()
    step_us = 0.5
    elapsed = 0.0
    while not lock.rises() and not int(dut.sequencer.cal_fail.value) and elapsed < LIMIT_US:
        await Timer(round(step_us * 1e6), unit="ps")
        elapsed += step_us

    rises = lock.rises()
    cal_fail = int(dut.sequencer.cal_fail.value)
    trim = dut.icp_trim.value.to_signed()
    result = {
        "lock_time_us": (rises[0] - release) * 1e-6 if rises else None,
        "band": dut.band.value.to_unsigned(),
        "trim": trim,
        "cal_fail": cal_fail,
        "cal_done": int(dut.sequencer.cal_done.value),
        "f_ref": loop.f_ref,
        "temperature": loop.temperature,
        "vctl": loop.vctl,
        "limit_us": LIMIT_US,
    }
    dut._log.info("cold start: %s", result)
    with open(os.environ["YC_RESULT"], "w") as stream:
        json.dump(result, stream, indent=2)
