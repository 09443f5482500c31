"""bbpd alone: votes against a reference of the Alexander rule, bit order included."""
import random

import cocotb
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge

from tbutil import ensure_clock, sval

CK_PS = 640


def reference(words):
    """Early minus late for each (q, e) word, with the last bits of the word before."""
    out, last_q, last_e = [], 0, 0
    for q, e in words:
        net = 0
        for k in range(16):
            old = last_q if k == 0 else (q >> (k - 1)) & 1
            new = (q >> k) & 1
            edge = last_e if k == 0 else (e >> (k - 1)) & 1
            if old != new:
                net += 1 if edge == old else -1
        out.append(net)
        last_q, last_e = q >> 15, e >> 15
    return out


async def run(dut, words):
    await ensure_clock(dut.clk, CK_PS)
    dut.q.value = 0
    dut.e.value = 0
    dut.rst_n.value = 0
    for _ in range(2):
        await RisingEdge(dut.clk)
    await FallingEdge(dut.clk)
    dut.rst_n.value = 1
    got = []
    for q, e in words:
        dut.q.value, dut.e.value = q, e
        await RisingEdge(dut.clk)       # the word's votes are registered on this edge
        await ReadOnly()
        got.append(sval(dut.votes, 6))
        await FallingEdge(dut.clk)
    return got


@cocotb.test(timeout_time=100, timeout_unit="us")
async def bbpd_random_words(dut):
    rng = random.Random(5)
    words = [(rng.getrandbits(16), rng.getrandbits(16)) for _ in range(300)]
    got = await run(dut, words)
    exp = reference(words)
    bad = [i for i in range(len(words)) if got[i] != exp[i]]
    assert not bad, \
        f"{len(bad)} words differ, first {bad[0]}: got {got[bad[0]]}, expected {exp[bad[0]]}"


@cocotb.test(timeout_time=100, timeout_unit="us")
async def bbpd_sampling_early_late(dut):
    """Alternating data with edges that repeat the bit before (early, +16 each word after the
    first) or the bit after (late, -16); constant data gives no vote."""
    alt = 0x5555                         # 1, 0, 1, ... in time
    early = alt                          # e[i] = q[i]
    late = alt ^ 0xFFFF                  # e[i] = q[i + 1]
    words = [(alt, early)] * 4 + [(alt, late)] * 4 + [(0, 0xFFFF)] * 2 + [(0xFFFF, 0)] * 2
    got = await run(dut, words)
    assert got[1:4] == [16] * 3, f"early words: {got[:4]}"
    assert got[5:8] == [-16] * 3, f"late words: {got[4:8]}"
    assert got[9] == 0 and got[11] == 0, f"constant words: {got[8:]}"
