"""tx_logic in the lane's clock model (top lane_tb): power-up, register access, the loops closed
around a model, and the monitors the cases share. Used by tb_lane.py and the harness tb_train.py."""
from __future__ import annotations

import math

import cocotb
from cocotb.triggers import ReadOnly, RisingEdge

from tbutil import WORD_S, Responder, lane_power_up, reg_write, sval, val

STATES = {0: "RESET", 1: "DCC", 2: "TRAIN", 3: "MISSION", 4: "ERROR"}
A_CTRL, A_TAPS, A_DCC_SET, A_DCC_WAIT, A_DCC_LOCK, A_SCORE_TO, A_SETTLE = range(7)
A_DCC_TO, A_TRAIN_TO, A_FIXED, A_STATUS, A_TAPS_NOW, A_DCC_NOW, A_CHK_ERR, A_BEST, A_ID = range(7, 16)


def loop_timing(model) -> tuple[int, int]:
    """(filter delay, loop wait) in word cycles from the model's comparator tau: dcc_up follows a
    code change after one tau; the loop waits 3 tau (design review R3)."""
    tau = float(model.dcc_tau_s)
    if not (math.isfinite(tau) and tau > 0):
        raise AssertionError(f"model dcc_tau_s = {tau}")
    return max(1, math.ceil(tau / WORD_S)), max(2, math.ceil(3 * tau / WORD_S))


async def start_lane(dut, model, answer_scores=True, score_latency=3, writes=()):
    """Power up, start the model's responder, apply register writes (each restarts from RESET);
    the loop wait is set from the model's tau first."""
    await lane_power_up(dut)
    delay, wait = loop_timing(model)
    resp = Responder(dut, model, delay, score_latency=score_latency, answer_scores=answer_scores)
    cocotb.start_soon(resp.run())
    await RisingEdge(dut.ckword)
    await reg_write(dut, A_DCC_WAIT, wait)
    for a, v in writes:
        await reg_write(dut, a, v)
    return resp


async def wait_state(dut, states: set[int], limit: int, what: str) -> int:
    for i in range(limit):
        await RisingEdge(dut.ckword)
        await ReadOnly()
        if val(dut.state) in states:
            return val(dut.state)
    raise AssertionError(f"{what}: state {STATES.get(val(dut.state))} after {limit} word cycles")


def bring_up_limit(model) -> int:
    """Word cycles that RESET, a full duty walk and a full search may take, with margin."""
    _, wait = loop_timing(model)
    return 64 + 140 * (wait + 4) + 32 * (1023 + 8) + 200


async def collect_halfwords(dut, n: int, limit: int) -> list[int]:
    """The first n 16-bit words the fold sends with valid data (ck1g56 rising, after the edge)."""
    out = []
    for _ in range(limit):
        await RisingEdge(dut.ck1g56)
        await ReadOnly()
        if str(dut.u_logic.d_valid.value) == "1":
            out.append(val(dut.d))
            if len(out) >= n:
                return out
    raise AssertionError(f"only {len(out)} of {n} half words in {limit} ck1g56 cycles")


def result(dut, resp, words16) -> dict:
    return {"main": val(dut.main), "pre": val(dut.pre), "post": val(dut.post),
            "dcc": sval(dut.dcc, 7), "state": STATES[val(dut.state)],
            "error_code": val(dut.error_code), "scores": resp.scores, "dcc_trace": resp.trace,
            "dcc_locked": bool(val(dut.u_logic.dcc_locked)),
            "dcc_sat": bool(val(dut.u_logic.dcc_sat)), "words16": words16}
