"""Harness module for bench/train.py train(): tx_logic in the lane's clock model trains on the model
at $SPRTX_MODEL (model.pdm.Model.load), then sends $SPRTX_WORDS half words of PRBS7 in MISSION;
the result goes to $SPRTX_OUT as JSON. Not a test case of its own: its failure makes train() raise."""
import json
import os

import cocotb
from cocotb.triggers import FallingEdge

from lanebench import bring_up_limit, collect_halfwords, result, start_lane, wait_state


@cocotb.test(timeout_time=5, timeout_unit="ms")
async def train_run(dut):
    from model import pdm
    m = pdm.Model.load(os.environ["SPRTX_MODEL"])
    n = int(os.environ["SPRTX_WORDS"])
    resp = await start_lane(dut, m)         # pattern register at reset: PRBS7
    st = await wait_state(dut, {3, 4}, bring_up_limit(m), "training")
    words16 = []
    if st == 3 and n:
        words16 = await collect_halfwords(dut, n, 4 * n + 16)
    await FallingEdge(dut.ckword)
    res = result(dut, resp, words16)
    resp.running = False
    with open(os.environ["SPRTX_OUT"], "w") as f:
        json.dump(res, f)
