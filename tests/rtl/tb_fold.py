"""tx_fold alone: 32 bits at ckword to 16 at ck1g56, lower half first, d_i = bit i in time.

ckword toggles on ck1g56's falling edges (ckword = div(ck1g56b) in the lane); the word changes on
ckword rising, as the logic's word register does."""
import random

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge

from tbutil import val


@cocotb.test(timeout_time=100, timeout_unit="us")
async def fold_order(dut):
    rng = random.Random(7)
    dut.ckword.value = 0
    dut.word.value = 0
    dut.word_valid.value = 0
    Clock(dut.ck1g56, 640, unit="ps").start()
    words = [rng.getrandbits(32) for _ in range(64)]
    words[0], words[1] = 0x0000FFFF, 0x12345678     # halves that tell the order at a glance

    async def word_clock():
        ck = 0
        sent = 0
        while True:
            await FallingEdge(dut.ck1g56)
            ck ^= 1
            dut.ckword.value = ck
            if ck:                                  # ckword rising: the next word
                dut.word.value = words[sent] if sent < len(words) else 0
                dut.word_valid.value = int(sent < len(words))
                sent += 1

    cocotb.start_soon(word_clock())
    got = []
    for _ in range(2 * len(words) + 8):
        await RisingEdge(dut.ck1g56)
        await ReadOnly()
        if str(dut.d_valid.value) == "1":
            got.append(val(dut.d))
    assert len(got) >= 2 * len(words), f"only {len(got)} half words"
    exp = []
    for w in words:
        exp += [w & 0xFFFF, w >> 16]
    assert got[:len(exp)] == exp, \
        f"first halves {[hex(x) for x in got[:4]]}, expected {[hex(x) for x in exp[:4]]}"
    # bit order in time: d_i of half word k is bit 16 k + i of the stream
    bits = [(h >> i) & 1 for h in got[:len(exp)] for i in range(16)]
    ref = [(w >> i) & 1 for w in words for i in range(32)]
    assert bits == ref
