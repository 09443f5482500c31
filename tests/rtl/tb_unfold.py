"""rx_unfold alone: half words at ck1g56 paired into 32-bit words at ckword, bit 0 first."""
import random

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge

from tbutil import val


@cocotb.test(timeout_time=100, timeout_unit="us")
async def unfold_order(dut):
    """Every bit sent comes out once and in order, each half word whole."""
    rng = random.Random(11)
    halves = [rng.getrandbits(16) for _ in range(80)]
    dut.q.value = 0
    dut.ckword.value = 0
    Clock(dut.ck1g56, 640, unit="ps").start()

    async def word_clock():
        ck = 0
        while True:
            await FallingEdge(dut.ck1g56)
            ck ^= 1
            dut.ckword.value = ck

    async def source():
        for h in halves:
            await FallingEdge(dut.ck1g56)
            dut.q.value = h

    cocotb.start_soon(word_clock())
    cocotb.start_soon(source())
    words = []
    for _ in range(2 * len(halves) + 8):
        await RisingEdge(dut.ckword)
        await ReadOnly()
        w = str(dut.word.value)
        if not any(ch in "xXzZ" for ch in w):
            words.append(val(dut.word))
    bits = [(w >> i) & 1 for w in words for i in range(32)]
    sent = [(h >> i) & 1 for h in halves for i in range(16)]
    text = "".join(map(str, bits))
    start = text.find("".join(map(str, sent[:64])))
    assert start >= 0 and start % 16 == 0, "the first 64 bits sent are not on a half-word boundary"
    assert bits[start:start + len(sent)] == sent, "bits out of order"
    dut._log.info(f"first half word in bit {start} of the words")
