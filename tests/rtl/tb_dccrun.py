"""Harness module for bench/dcc.py dcc_loop(): the RTL dcc_loop on a table read from
$SPRTX_DCC_CFG; result JSON to $SPRTX_OUT. Not a test case of its own."""
import json
import os

import cocotb

from dccbench import Table, run_loop


@cocotb.test(timeout_time=2, timeout_unit="ms")
async def dcc_run(dut):
    cfg = json.loads(open(os.environ["SPRTX_DCC_CFG"]).read())
    res = await run_loop(dut, Table(cfg["up_table"]), cfg["start"], cfg["delay_words"],
                         cfg["wait_words"], cfg["lock_n"])
    with open(os.environ["SPRTX_OUT"], "w") as f:
        json.dump(res, f)
