"""Harness module for bench/rxtrain.py: rx_logic in the receiver's clock model (top rx_tb) trains
and tracks on the receiver's model (model/rx.py), case after case with por between them. Not a test
case of its own.

$SPRTX_RXTRAIN_CFG names a JSON file: {model, seed, rj_s, noise_v, out, cases: [{name, ppm,
phase_s, stages, track_bits, trace}]}, stages a list of [state, words]: each state in turn, each
within its own bound. The results go to $out. A case that misses a bound is a result with its fault;
anything else that breaks (the model, the harness) fails the cocotb test, and rxtrain raises.

Each ck1g56_rx cycle the data and edge PI codes are decoded from the thermometer and sign outputs
(bench/stimuli.py pi_bits), the model decides that cycle's 16 UIs at them (Stream.decide on PRBS7),
and the words reach q and e TREE cycles later, the deserializer's share of the loop's stated
latency. Up to TREE windows are decided in one call, each before its launch. Scores are answered
SCORE_LATENCY words after a request with round(10 * max(score, 0)) clamped to 12 bits.
"""
from __future__ import annotations

import copy
import importlib.util
import json
import os
import sys
from collections import deque
from pathlib import Path

import cocotb
import numpy as np
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer

from rxfront import LOGIC_STAGES, POLL, STATES, TREE, WORD_PS, ck3, fast
from tbutil import prbs_ref, sval, val

ROOT = Path(__file__).resolve().parents[2]
S_RESET, S_CTLE, S_CDR, S_OFFSET, S_MISSION, S_ERROR = range(6)
NOMINAL = 20                    # rx_logic's CTLE_NOMINAL, {r, c}
SCORE_LATENCY = 3               # words from a request to its answer
SETTLED_WORDS = 8               # words in MISSION before the checker is read
PRBS7 = np.array(prbs_ref(127, 7), dtype=np.int8)


def rx_module():
    """model/rx.py by path (bench/model.py would shadow the model package by name)."""
    mod = sys.modules.get("sprtx_rx")
    if mod is None:
        spec = importlib.util.spec_from_file_location("sprtx_rx", ROOT / "model" / "rx.py")
        mod = importlib.util.module_from_spec(spec)
        sys.modules["sprtx_rx"] = mod
        spec.loader.exec_module(mod)
    return mod


def pi_decoder() -> dict:
    """(t, si, sq) -> code for every output the PI code logic may drive: pi_bits, and either sign
    on a side that carries no unit (a sign flips only then)."""
    import stimuli
    table = {}
    for code in range(stimuli.PI_CODES):
        bits, si, sq = stimuli.pi_bits(code)
        t = sum(b << k for k, b in enumerate(bits))
        keys = [(si, sq)]
        if sum(bits) == 16:
            keys.append((1 - si, sq))
        if sum(bits) == 0:
            keys.append((si, 1 - sq))
        for s_i, s_q in keys:
            if table.setdefault((t, s_i, s_q), code) != code:
                raise AssertionError(f"pi_bits: {(t, s_i, s_q)} stands for codes "
                                     f"{table[(t, s_i, s_q)]} and {code}")
    return table


class Line:
    """The model's samplers and deserializer for one case: model is the receiver's model with its
    clock moved to the case's starting phase, base the model as loaded."""
    # a stream is built once a CTLE code and ppm (the pattern's waveform at that code) and copied
    # into each case with its own phase, noise seed and UI count
    built: dict = {}

    def __init__(self, model, base, ppm: float, rj_s: float, noise_v: float, seed: int):
        self.model, self.base, self.ppm, self.seed = model, base, ppm, seed
        self.rj, self.noise = rj_s, noise_v
        self.streams = {}
        self.n, self.last = 0, None          # UIs decided, unwrapped codes of the last one
        self.ctle = NOMINAL
        self.decode = pi_decoder()
        self.words16 = rx_module().words16
        self.codes = None                    # (data, edge) as driven last
        self.trace = None                    # data code per cycle, when kept
        self.watch = False                   # count lags and errors of the windows decided
        self.bits = self.errors = self.slips = 0
        self.lag = None
        self.faults: list[str] = []

    def stream(self, ctle: int):
        s = self.streams.get(ctle)
        if s is None:
            key = (ctle, self.ppm, self.rj, self.noise)
            if key not in Line.built:
                Line.built[key] = self.base.stream(ctle, PRBS7, ppm=self.ppm, rj_s=self.rj,
                                                   noise_v=self.noise)
            s = copy.copy(Line.built[key])
            s.rx, s.rng = self.model, np.random.default_rng([self.seed, ctle])
            self.streams[ctle] = s
        return s

    def read(self, view: int) -> tuple[int, int]:
        """The data and edge codes that the PI outputs stand for, from rx_tb's line_view."""
        out = []
        for name, key in (("data", (view >> 21 & 0xFFFF, view >> 4 & 1, view >> 3 & 1)),
                          ("edge", (view >> 5 & 0xFFFF, view >> 2 & 1, view >> 1 & 1))):
            code = self.decode.get(key)
            if code is None:
                raise AssertionError(f"{name} PI outputs t {key[0]:#06x} si {key[1]} sq {key[2]}: "
                                     "no code")
            out.append(code)
        if self.codes is not None:
            for old, new, name in zip(self.codes, out, ("data", "edge")):
                if (new - old + 32) % 64 - 32 not in (-1, 0, 1):
                    self.faults.append(f"{name} code moved from {old} to {new} in a cycle")
        self.codes = tuple(out)
        if self.trace is not None:
            self.trace.append(out[0])
        return out[0], out[1]

    def decide(self, windows) -> list[tuple[int, int]]:
        """Words (q, e) of windows [(data, edge, ctle, dp_rst)], consecutive from UI self.n."""
        words = []
        i = 0
        while i < len(windows):
            j = i
            while j < len(windows) and windows[j][2] == windows[i][2]:
                j += 1
            part = windows[i:j]
            s = self.stream(part[0][2])
            s.n, s.last = self.n, self.last
            d = s.decide(16 * len(part), np.repeat([w[0] for w in part], 16),
                         np.repeat([w[1] for w in part], 16))
            if self.watch:
                self.count(d, s.n - d.q.size)
            self.n, self.last = s.n, s.last
            q, e = self.words16(d.q), self.words16(d.e)
            words += [(0, 0) if w[3] else (a, b) for w, a, b in zip(part, q, e)]
            i = j
        return words

    def count(self, d, first_ui: int):
        lag = d.bit - (first_ui + np.arange(d.bit.size))
        prev = np.concatenate([[lag[0] if self.lag is None else self.lag], lag[:-1]])
        self.slips += int(np.count_nonzero(lag != prev))
        self.lag = int(lag[-1])
        self.errors += int(np.count_nonzero(d.q != PRBS7[d.bit % PRBS7.size]))
        self.bits += d.q.size

    async def run(self, dut):
        """Each ck1g56_rx cycle, on its falling edge: launch the window of TREE cycles before on q
        and e (the logic takes them on the next rising edge, as it would from a launch on this
        cycle's rising edge), then read the PI codes and dp_rst_rx as the rising edge left them
        (rx_tb's line_view). The windows not yet decided are decided when the oldest of them is due
        at the next falling edge."""
        clk, q_pin, e_pin, view = dut.ck1g56_rx, dut.q, dut.e, dut.line_view
        ready = deque()
        waiting = []
        cycle = 0
        while True:
            await FallingEdge(clk)
            if cycle >= TREE:
                q_pin.value, e_pin.value = ready.popleft()
            v = fast(view)
            data, edge = self.read(v)
            waiting.append((data, edge, self.ctle, v & 1))
            if cycle + 1 - TREE >= 0 and not ready:
                ready.extend(self.decide(waiting))
                waiting = []
            cycle += 1


class Answers:
    """Score answers from the model, and the CTLE code rx_logic drives."""

    def __init__(self, dut, line: Line, scores: dict):
        self.dut, self.line, self.scores = dut, line, scores
        self.asked: list[list[int]] = []

    def code(self) -> int:
        return val(self.dut.c) | val(self.dut.r) << 3

    async def run(self):
        """Each ckword_rx falling edge while the logic is in RESET or CTLE. The line takes the new
        CTLE code once that step has settled, so its window launched on the same edge keeps the
        old code whichever edge's callback runs first."""
        dut = self.dut
        wait, pending = 0, False
        while fast(dut.state) <= S_CTLE:
            await FallingEdge(dut.ckword_rx)
            code = self.code()
            dut.score_valid.value = 0
            req = fast(dut.score_req)
            if req and not pending:
                pending, wait = True, SCORE_LATENCY
            elif not req:
                pending = False
            if pending and wait > 0:
                wait -= 1
                if wait == 0:
                    if code not in self.scores:
                        raise AssertionError(f"CTLE code {code}: not in the model's table")
                    dut.score.value = self.scores[code]
                    dut.score_valid.value = 1
                    self.asked.append([code, self.scores[code]])
            await ReadOnly()
            self.line.ctle = code
        await FallingEdge(dut.ckword_rx)
        await ReadOnly()
        self.line.ctle = self.code()


async def poll(dut, states: set, limit: int) -> tuple[int | None, int]:
    """Words until the state is one of states, read every POLL words: (state, words), or (None,
    limit) past the limit."""
    for i in range(POLL, limit + POLL, POLL):
        await Timer(POLL * WORD_PS, unit="ps")
        await ReadOnly()
        s = val(dut.state)
        if s in states:
            return s, i
    return None, limit


async def track(dut, line: Line, bits: int) -> dict:
    """bits decided in MISSION: the decided bit's index against the UI (slips), errors against the
    sent pattern, and the checker's count and lock, read each word."""
    await RisingEdge(dut.ck1g56_rx)
    errors0 = val(dut.chk_errors)
    line.watch = True
    unlocked = 0
    while line.bits < bits:
        await RisingEdge(dut.ckword_rx)
        await ReadOnly()
        unlocked += 1 - val(dut.chk_locked)
    line.watch = False
    # the last windows through the deserializer, the unfold and the checker's count
    for _ in range(TREE + LOGIC_STAGES + 6):
        await RisingEdge(dut.ck1g56_rx)
    await ReadOnly()
    return {"bits": line.bits, "slips": line.slips, "bit_errors": line.errors,
            "chk_errors": val(dut.chk_errors) - errors0, "unlocked_words": unlocked}


async def one_case(dut, model, scores: dict, cfg: dict, case: dict, index: int) -> dict:
    moved = copy.copy(model)
    moved.rx_clock_s = model.rx_clock_s + float(case["phase_s"])
    line = Line(moved, model, float(case["ppm"]), float(cfg["rj_s"]), float(cfg["noise_v"]),
                int(cfg["seed"]) * 1000 + index)
    if case.get("trace"):
        line.trace = []
    answers = Answers(dut, line, scores)
    await Timer(1, unit="ps")                   # out of the read-only phase a case ended in
    dut.por_rx.value = 1
    for s in ("q", "e", "score_valid", "score", "prbs31"):
        getattr(dut, s).value = 0
    await Timer(3000, unit="ps")
    dut.por_rx.value = 0
    tasks = [cocotb.start_soon(line.run(dut)), cocotb.start_soon(answers.run())]
    res = {"name": case["name"], "ppm": case["ppm"], "phase_s": case["phase_s"], "fault": None,
           "words": {}}
    try:
        for target, bound in case["stages"]:
            st, words = await poll(dut, {target, S_ERROR}, int(bound))
            if st is None:
                res["fault"] = (f"{STATES[target]} not reached within {bound} words (state "
                                f"{STATES[val(dut.state)]})")
                break
            res["words"][STATES[st]] = words
            if st == S_ERROR:
                if target != S_ERROR:
                    res["fault"] = f"ERROR {val(dut.error_code)} before {STATES[target]}"
                break
        if val(dut.state) == S_MISSION and res["fault"] is None:
            for _ in range(SETTLED_WORDS):
                await RisingEdge(dut.ckword_rx)
            await ReadOnly()
            if not val(dut.chk_locked) or val(dut.chk_errors):
                res["fault"] = (f"checker locked {val(dut.chk_locked)}, {val(dut.chk_errors)} "
                                "errors in MISSION")
            elif case.get("track_bits"):
                res["track"] = await track(dut, line, int(case["track_bits"]))
        await RisingEdge(dut.ckword_rx)
        await ReadOnly()
        res.update({"state": STATES[val(dut.state)], "error_code": val(dut.error_code),
                    "ctle": answers.code(), "data_code": line.codes[0], "edge_code": line.codes[1],
                    "offset": sval(dut.offset, 6), "chk_locked": val(dut.chk_locked),
                    "chk_errors": val(dut.chk_errors), "scores": answers.asked})
        if line.trace is not None:
            res["trace"] = line.trace
        if line.faults:
            res["fault"] = res["fault"] or line.faults[0]
            res["pi_faults"] = line.faults[:8]
    finally:
        for t in tasks:
            t.cancel()
    return res


@cocotb.test(timeout_time=50, timeout_unit="ms")
async def rx_model_cases(dut):
    cfg = json.loads(Path(os.environ["SPRTX_RXTRAIN_CFG"]).read_text())
    model = rx_module().RxModel.load(cfg["model"])
    scores = {int(c): min(4095, int(round(10 * max(s, 0.0)))) for c, s in model.scores().items()}
    stated = int(dut.u_logic.u_cdr.LATENCY.value)
    assert stated == TREE + LOGIC_STAGES, \
        f"cdr_loop LATENCY {stated}, harness {TREE} + {LOGIC_STAGES}"
    ck3(dut)
    out = []
    for i, case in enumerate(cfg["cases"]):
        out.append(await one_case(dut, model, scores, cfg, case, i))
        dut._log.info(f"{case['name']}: {out[-1]['state']} {out[-1]['words']} "
                      f"{out[-1].get('track', '')} {out[-1]['fault'] or ''}")
    Path(cfg["out"]).write_text(json.dumps({"latency": stated, "cases": out}))
