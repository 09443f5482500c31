"""Shared helpers of the logic's cocotb cases (tests/rtl/tb_*.py) and of the training harness.

Clocks, cycle-bounded waits (a case that waits past its limit fails, it never hangs), an X/Z check,
the Python PRBS references and a stand-in for the peak-distortion model with the same methods as
model.pdm.Model (score, dcc_up, dcc_tau_s, duty_pct)."""
from __future__ import annotations

import math
import sys
from collections import deque
from pathlib import Path

from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer
from cocotb.utils import get_sim_time

ROOT = Path(__file__).resolve().parent.parent.parent
for p in (str(ROOT), str(ROOT / "bench")):
    if p not in sys.path:
        sys.path.insert(0, p)
import stimuli  # noqa: E402  (the one preset table)

CK3_PS = 320              # lane_tb: ck1g56 = ck3 / 2 (640 ps), ckword = ck3 / 4
WORD_PS = 4 * CK3_PS      # 1280 ps: 781.25 MHz
WORD_S = WORD_PS * 1e-12


class Unresolved(AssertionError):
    pass


def val(sig) -> int:
    """The integer value of a signal; X or Z anywhere fails."""
    s = str(sig.value)
    if any(c in "xXzZuUwW-" for c in s):
        raise Unresolved(f"{sig._name} = {s}")
    return int(sig.value)


def sval(sig, bits: int) -> int:
    v = val(sig)
    return v - (1 << bits) if v >> (bits - 1) else v


def prbs_ref(n: int, order: int) -> list[int]:
    """PRBS7 (x^7 + x^6 + 1) or PRBS31 (x^31 + x^28 + 1), seed all ones, seed bits out first."""
    tap = {7: 6, 31: 28}[order]
    b = [1] * order
    while len(b) < n:
        k = len(b)
        b.append(b[k - tap] ^ b[k - order])
    return b[:n]


def words32(bits: list[int]) -> list[int]:
    """32-bit words, bit i of a word the i-th bit in time."""
    return [sum(b << i for i, b in enumerate(bits[32 * w:32 * w + 32])) for w in range(len(bits) // 32)]


async def wait_cycles(clk, n: int):
    for _ in range(n):
        await RisingEdge(clk)


async def wait_until(clk, cond, limit: int, what: str) -> int:
    """Wait on clk's rising edges until cond() holds (read after the edge settles); fail at limit."""
    for i in range(limit):
        await RisingEdge(clk)
        await ReadOnly()
        if cond():
            return i
    raise AssertionError(f"{what}: not within {limit} cycles")


class StandIn:
    """Stand-in for model.pdm.Model: a linear clock front and a table or function of scores.

    duty_pct(code) = duty0 + per_code * code (clk_front's block bench: 0.186 to 0.229 % a code);
    dcc_up(code) = 1 when duty plus the comparator offset is above 50 %."""

    def __init__(self, duty0=45.0, per_code=0.2, offset=0.0, tau_s=5e-9, scores=None):
        self.duty0, self.per_code, self.offset, self.dcc_tau_s = duty0, per_code, offset, tau_s
        self._scores = scores

    def duty_pct(self, code: int) -> float:
        return self.duty0 + self.per_code * code

    def dcc_up(self, code: int) -> int:
        return int(self.duty_pct(code) + self.offset > 50.0)

    def score(self, main: int, pre: int, post: int) -> float:
        if callable(self._scores):
            return self._scores(main, pre, post)
        if self._scores is not None:
            return self._scores[(main, pre, post)]
        # a smooth hill peaking at pre 3, post 25 (mV)
        return 50.0 - 1.5 * (pre - 3) ** 2 - 0.4 * (post - 25) ** 2


def score_code(model, main, pre, post) -> int:
    """What the bench answers: eye height in 0.1 mV, clamped at 0 and to 12 bits."""
    s = model.score(main, pre, post)
    if not math.isfinite(s):
        raise AssertionError(f"model score {s} at main {main} pre {pre} post {post}")
    return min(4095, int(round(10 * max(s, 0.0))))


# ---- lane_tb (tx_logic in the lane's clock model) -----------------------------------------------

async def lane_power_up(dut, por_ps: int = 3000, settle: bool = True):
    """por high from time 0 (dividers held, ck1g56 and ckword stopped), ck3 running, then por low;
    with settle, return after four word-clock edges (the logic's reset is released after two)."""
    dut.por.value = 1
    for s, v in (("dcc_up", 0), ("score_valid", 0), ("score", 0), ("chk_word", 0), ("chk_valid", 0),
                 ("addr", 0), ("wdata", 0), ("we", 0)):
        getattr(dut, s).value = v
    Clock(dut.ck3, CK3_PS, unit="ps").start()
    await Timer(por_ps, unit="ps")
    dut.por.value = 0
    if settle:
        for _ in range(4):
            await RisingEdge(dut.ckword)


async def reg_write(dut, addr: int, data: int):
    await FallingEdge(dut.ckword)
    dut.addr.value, dut.wdata.value, dut.we.value = addr, data, 1
    await FallingEdge(dut.ckword)
    dut.we.value = 0


async def reg_read(dut, addr: int) -> int:
    await FallingEdge(dut.ckword)
    dut.addr.value = addr
    await RisingEdge(dut.ckword)
    await ReadOnly()
    v = val(dut.rdata)
    await FallingEdge(dut.ckword)
    return v


class Responder:
    """The bench side of the loops: dcc_up from the model after the filter's delay, and scores.

    On each falling edge of the word clock: the duty code (changed on the rising edge) enters a
    delay line of delay_words cycles, dcc_up = model.dcc_up(code delay_words cycles ago); a new
    score request is answered score_latency cycles later with one cycle of score_valid, unless
    answer_scores is False."""

    def __init__(self, dut, model, delay_words: int, score_latency: int = 3, answer_scores=True,
                 clk=None, code_sig=None, check_taps=True):
        self.dut, self.model, self.delay = dut, model, delay_words
        self.lat, self.answer, self.check_taps = score_latency, answer_scores, check_taps
        self.clk = clk if clk is not None else dut.ckword
        self.code_sig = code_sig if code_sig is not None else dut.dcc
        self.scores: list[list[int]] = []
        self.trace: list[list[float]] = []
        self.hist = deque(maxlen=delay_words + 1)
        self.running = True

    async def run(self):
        dut = self.dut
        wait, pending = 0, False
        while self.running:
            await FallingEdge(self.clk)
            code = sval(self.code_sig, 7)
            if not self.trace or self.trace[-1][1] != code:
                self.trace.append([get_sim_time("ps") * 1e-3, code])
            self.hist.append(code)
            old = self.hist[0]          # the code delay_words cycles ago (the oldest at start)
            dut.dcc_up.value = self.model.dcc_up(old)
            if not hasattr(dut, "score_req"):
                continue
            dut.score_valid.value = 0
            req = val(dut.score_req)
            if req and not pending:
                pending, wait = True, self.lat
            elif pending and not req:
                pending = False
            if pending and wait > 0:
                wait -= 1
                if wait == 0 and self.answer:
                    idx = val(dut.preset_idx)
                    m, pr, po = val(dut.main), val(dut.pre), val(dut.post)
                    if self.check_taps:
                        exp = stimuli.PRESETS[idx]
                        assert (m, pr, po) == (exp["main"], exp["pre"], exp["post"]), \
                            f"preset {idx}: taps driven {(m, pr, po)}, table {exp}"
                    sc = score_code(self.model, m, pr, po)
                    self.scores.append([idx, m, pr, po, sc])
                    dut.score.value = sc
                    dut.score_valid.value = 1


_clocks: dict = {}


async def ensure_clock(sig, period_ps: int):
    """Start sig's clock once a case (cocotb ends a case's tasks with it); if it runs already, wait
    for its falling edge so that the caller may write."""
    t = _clocks.get(sig._name)
    if t is None or t.done():
        _clocks[sig._name] = Clock(sig, period_ps, unit="ps").start()
    else:
        await FallingEdge(sig)
