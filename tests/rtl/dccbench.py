"""Drive the RTL dcc_loop (alone, as top) around a table of dcc_up per code; shared by the cases in
tb_dcc.py and the harness module tb_dccrun.py."""
from __future__ import annotations

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge
from cocotb.utils import get_sim_time

from tbutil import WORD_PS, Responder, sval, val


class Table:
    """dcc_up per signed code from a 128-entry table (index code + 64)."""

    def __init__(self, up_table):
        self.t = list(up_table)

    def dcc_up(self, code: int) -> int:
        return self.t[code + 64]


async def run_loop(dut, model, start: int, delay_words: int, wait_words: int, lock_n: int = 4,
                   limit: int | None = None) -> dict:
    """Reset, start at `start`, run until locked or saturated; fail after `limit` word cycles."""
    Clock(dut.clk, WORD_PS, unit="ps").start()
    dut.rst_n.value = 0
    dut.start.value = 0
    dut.stop.value = 0
    dut.start_code.value = start & 0x7F
    dut.dcc_up.value = 0
    dut.wait_cycles.value = wait_words
    dut.lock_n.value = lock_n
    for _ in range(3):
        await RisingEdge(dut.clk)
    await FallingEdge(dut.clk)
    dut.rst_n.value = 1
    resp = Responder(dut, model, delay_words, clk=dut.clk, code_sig=dut.code)
    await FallingEdge(dut.clk)
    dut.start.value = 1
    await FallingEdge(dut.clk)
    dut.start.value = 0
    cocotb.start_soon(resp.run())
    if limit is None:   # every code from rail to rail, (lock_n + 2) more, each a full wait
        limit = (128 + lock_n + 2) * (wait_words + 4) + 16
    for _ in range(limit):
        await RisingEdge(dut.clk)
        await ReadOnly()
        if val(dut.locked) or val(dut.sat):
            break
    else:
        raise AssertionError(f"dcc_loop: neither locked nor saturated in {limit} word cycles")
    resp.running = False
    code = sval(dut.code, 7)
    if resp.trace[-1][1] != code:
        resp.trace.append([get_sim_time("ps") * 1e-3, code])
    return {"code": code, "locked": bool(val(dut.locked)), "sat": bool(val(dut.sat)),
            "trace": resp.trace}
