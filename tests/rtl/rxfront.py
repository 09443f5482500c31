"""Crossing-time model of the receiver's front end, and the bench side of rx_logic (top rx_tb).

Bit k of the pattern starts at its crossing, phase + k UI_tx + a dj term + Gaussian random jitter,
with UI_tx = 40 ps / (1 + ppm 1e-6). The dj term stands in for ISI: -dj after a run of one bit, 0
after two, +dj after three or more. Data sample j is taken at j x 40 ps + data code x 1.25 ps, and
edge sample j at j x 40 ps + edge code x 1.25 ps + skew, with both codes read back from the PI
outputs each ck1g56 cycle and unwrapped. A window's 16 data and 16 edge decisions reach q and e TREE
cycles later. With the logic's five registers the loop's latency is LATENCY cycles from sampler to
PI code.
"""
from __future__ import annotations

import math
import random
from collections import deque

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer

from tbutil import Unresolved, prbs_ref, val

UI_PS = 40.0
CODE_PS = 1.25
CK3_PS = 320                  # ck1g56 = ck3 / 2, ckword = ck3 / 4
WORD_PS = 4 * CK3_PS
POLL = 4                      # words between reads of the state
TREE = 3                      # sampler window to q and e launched, ck1g56 cycles
LOGIC_STAGES = 5              # q in, votes, phase, code, thermometer
LATENCY = TREE + LOGIC_STAGES
PRBS7 = prbs_ref(127, 7)
STATES = {0: "RESET", 1: "CTLE", 2: "CDR", 3: "OFFSET", 4: "MISSION", 5: "ERROR"}
BACK = 256                    # bits before bit 0, for codes that wrap below zero


def fast(sig) -> int:
    """val() for the per-cycle reads: X or Z fails."""
    v = sig.value
    try:
        return int(v)
    except ValueError:
        raise Unresolved(f"{sig._name} = {v}") from None


def pi_phase(t: int, si: int, sq: int) -> int:
    """The code whose phase the PI makes from its Q-side units and its two signs."""
    n = bin(t).count("1")
    return {(0, 0): n, (1, 0): 32 - n, (1, 1): 32 + n, (0, 1): 64 - n}[(si, sq)] % 64


class Front:
    def __init__(self, ppm=0.0, phase_ps=0.0, rj_ps=0.3, dj_ps=4.0, skew_ps=0.0, seed=1,
                 bits=PRBS7):
        self.ui_tx = UI_PS / (1.0 + ppm * 1e-6)
        self.phase, self.rj, self.dj, self.skew = phase_ps, rj_ps, dj_ps, skew_ps
        self.bits = bits
        self.dj_of = []                         # deterministic term of the crossing into bit m
        for m in range(len(bits)):
            run = 1
            while run < 3 and bits[(m - 1 - run) % len(bits)] == bits[(m - 1) % len(bits)]:
                run += 1
            self.dj_of.append(dj_ps * (run - 2))
        self.rng = random.Random(seed)
        self.cross: list[float] = []            # crossing into bit k at index k + BACK
        self.codes = None                       # unwrapped (data, edge)
        self.raw = None                         # last (t, si, sq) of each PI
        self.faults: list[str] = []             # PI rule breaks seen
        self.window = 0
        # each window's first edge sample: codes from its crossing, and that crossing minus 16 x the
        # window; its first data sample's place in its bit (0.5 UI is the middle); its edge code
        self.edge_err: list[float] = []
        self.edge_slot: list[int] = []
        self.data_pos: list[float] = []
        self.edge_codes: list[int] = []
        self.quiet = False                      # all-zero input

    def _extend(self, k: int):
        """Crossings up to bit k and a block beyond."""
        cross, nb, dj, gauss, rj = self.cross, len(self.bits), self.dj_of, self.rng.gauss, self.rj
        while len(cross) <= k + BACK + 4096:
            m = len(cross) - BACK
            cross.append(self.phase + m * self.ui_tx + dj[m % nb] + gauss(0.0, rj))

    def sample(self, t: float) -> int:
        """The bit on the line at time t."""
        k = math.floor((t - self.phase) / self.ui_tx)
        if k + BACK + 1 >= len(self.cross):
            self._extend(k)
        if t < self.cross[k + BACK]:
            k -= 1
        elif t >= self.cross[k + BACK + 1]:
            k += 1
        return self.bits[k % len(self.bits)]

    def read_codes(self, pins):
        now = [tuple(fast(p) for p in pins[:3]), tuple(fast(p) for p in pins[3:])]
        codes = [pi_phase(*x) for x in now]
        if self.codes is None:
            self.codes = codes
        else:
            for i, name in enumerate(("data", "edge")):
                t, si, sq = now[i]
                t0, si0, sq0 = self.raw[i]
                if t & (t + 1):
                    self.faults.append(f"{name} t {t:#06x} not a thermometer")
                if si != si0 and bin(t0).count("1") != 16:
                    self.faults.append(f"{name} si flipped with units on I")
                if sq != sq0 and bin(t0).count("1") != 0:
                    self.faults.append(f"{name} sq flipped with units on Q")
                step = (codes[i] - self.codes[i] + 32) % 64 - 32
                if abs(step) > 1:
                    self.faults.append(f"{name} code moved {step} in a cycle")
                self.codes[i] += step
        self.raw = now

    def words(self) -> tuple[int, int]:
        """The q and e words of the next window at the codes read last."""
        n = self.window
        self.window += 1
        self.edge_codes.append(self.codes[1])
        d0 = self.codes[0] * CODE_PS
        e0 = self.codes[1] * CODE_PS + self.skew
        te = 16 * n * UI_PS + e0
        u = (te - self.phase) / self.ui_tx
        self.edge_err.append((u - round(u)) * UI_PS / CODE_PS)
        self.edge_slot.append(round(u) - 16 * n)
        ud = (16 * n * UI_PS + d0 - self.phase) / self.ui_tx
        self.data_pos.append(ud - math.floor(ud))
        if self.quiet:
            return 0, 0
        q = e = 0
        sample = self.sample
        for i in range(16):
            t = (16 * n + i) * UI_PS
            q |= sample(t + d0) << i
            e |= sample(t + e0) << i
        return q, e

    async def run(self, dut):
        """Each ck1g56 cycle: launch the window of TREE cycles before on q and e with the rising
        edge (cocotb applies the write after the edge), then read the PI codes and decide this
        cycle's window."""
        line = deque()
        clk, q_pin, e_pin, dp_rst = dut.ck1g56_rx, dut.q, dut.e, dut.dp_rst_rx
        pins = [dut.pid_t, dut.pid_si, dut.pid_sq, dut.pie_t, dut.pie_si, dut.pie_sq]
        while True:
            await RisingEdge(clk)
            q, e = line.popleft() if len(line) >= TREE else (0, 0)
            q_pin.value = q
            e_pin.value = e
            await ReadOnly()
            self.read_codes(pins)
            line.append(self.words() if not fast(dp_rst) else (0, 0))


class Scores:
    """Answers each score request `latency` words later with score(c, r) in 0.1 mV, or never."""

    def __init__(self, dut, score=None, latency=3, answer=True):
        self.dut, self.lat, self.answer = dut, latency, answer
        self.score = score or (lambda c, r: 400 - 9 * (c - 5) ** 2 - 30 * (r - 1) ** 2)
        self.asked: list[int] = []

    async def run(self):
        """Until the logic leaves CTLE."""
        dut = self.dut
        wait, pending = 0, False
        while fast(dut.state) <= 1:
            await FallingEdge(dut.ckword_rx)
            dut.score_valid.value = 0
            req = fast(dut.score_req)
            if req and not pending:
                pending, wait = True, self.lat
                self.asked.append(val(dut.c) | val(dut.r) << 3)
            elif not req:
                pending = False
            if pending and wait > 0:
                wait -= 1
                if wait == 0 and self.answer:
                    dut.score.value = max(0, min(4095, int(self.score(val(dut.c), val(dut.r)))))
                    dut.score_valid.value = 1


class Rx:
    """One bring-up of rx_logic: por, clocks, the front end and the score answers."""

    def __init__(self, dut, front: Front, scores: Scores | None = None):
        self.dut, self.front = dut, front
        self.scores = scores or Scores(dut)
        self.tasks = []

    async def start(self, por_ps=3000):
        dut = self.dut
        await Timer(1, unit="ps")                   # out of a read-only phase a failed wait left
        dut.por_rx.value = 1
        for s in ("q", "e", "score_valid", "score", "prbs31"):
            getattr(dut, s).value = 0
        await Timer(por_ps, unit="ps")
        dut.por_rx.value = 0
        self.tasks = [cocotb.start_soon(self.front.run(dut)), cocotb.start_soon(self.scores.run())]

    def stop(self):
        for t in self.tasks:
            t.cancel()

    async def until(self, states: set[int], limit: int) -> tuple[int, int]:
        """Word cycles until the state is one of states, read every POLL words; fails past limit."""
        for i in range(0, limit + POLL, POLL):
            await Timer(POLL * WORD_PS, unit="ps")
            await ReadOnly()
            s = val(self.dut.state)
            if s in states:
                return s, i + POLL
        raise AssertionError(f"state {STATES[val(self.dut.state)]} after {limit} word cycles")


_clock = {}


def ck3(dut):
    """Start the harness's 3.125 GHz clock once a case."""
    t = _clock.get("ck3")
    if t is None or t.done():
        _clock["ck3"] = Clock(dut.ck3, CK3_PS, unit="ps", impl="gpi").start()
