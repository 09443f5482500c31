"""PRBS generator and checker (top prbs_tb: both side by side).

Generator: PRBS7 against the lane's reference (bench/measure.py prbs7) and both against the
recurrences in tbutil.prbs_ref. Checker (design review R6): all zeros, all ones and inverted PRBS7
never lock; one flipped bit after lock counts exactly one error; the PRBS31 sequence locks clean."""
import cocotb
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge

import measure
from tbutil import WORD_PS, ensure_clock, prbs_ref, val, words32


async def _reset(dut):
    await ensure_clock(dut.clk, WORD_PS)
    for s in ("g_load", "g_en", "g_sel31", "c_clear", "c_sel31", "c_valid", "c_word"):
        getattr(dut, s).value = 0
    dut.rst_n.value = 0
    for _ in range(3):
        await RisingEdge(dut.clk)
    await FallingEdge(dut.clk)
    dut.rst_n.value = 1


async def _gen_words(dut, sel31: int, n: int) -> list[int]:
    await _reset(dut)
    dut.g_sel31.value = sel31
    dut.g_load.value = 1
    await FallingEdge(dut.clk)
    dut.g_load.value = 0
    dut.g_en.value = 1
    out = []
    for _ in range(n):
        await RisingEdge(dut.clk)       # word shown before this edge is the one sent
        out.append(int(dut.g_word.value))
    return out


@cocotb.test(timeout_time=100, timeout_unit="us")
async def prbs7_reference(dut):
    n = 40                              # 1280 bits: ten periods and more
    got = await _gen_words(dut, 0, n)
    ref = measure.prbs7(32 * n).astype(int).tolist()
    assert got == words32(ref), "PRBS7 differs from bench/measure.py prbs7"
    assert got == words32(prbs_ref(32 * n, 7))


@cocotb.test(timeout_time=100, timeout_unit="us")
async def prbs31_reference(dut):
    n = 64                              # 2048 bits
    got = await _gen_words(dut, 1, n)
    ref = words32(prbs_ref(32 * n, 31))
    bad = [i for i, (a, b) in enumerate(zip(got, ref)) if a != b]
    assert not bad, f"PRBS31 differs from x^31 + x^28 + 1 from word {bad[0]}"


async def _check(dut, bits: list[int], sel31: int, flip_at: int | None = None):
    """Feed bits to the checker, one word a cycle; return (locked, errors, lock word)."""
    await _reset(dut)
    dut.c_sel31.value = sel31
    ws = words32(bits)
    lock_word = None
    for k, w in enumerate(ws):
        if flip_at is not None and 32 * k <= flip_at < 32 * k + 32:
            w ^= 1 << (flip_at - 32 * k)
        await FallingEdge(dut.clk)
        dut.c_valid.value = 1
        dut.c_word.value = w
        await RisingEdge(dut.clk)
        await ReadOnly()
        if lock_word is None and val(dut.c_locked):
            lock_word = k
    await FallingEdge(dut.clk)
    dut.c_valid.value = 0
    await RisingEdge(dut.clk)
    await ReadOnly()
    return bool(val(dut.c_locked)), val(dut.c_errors), lock_word


@cocotb.test(timeout_time=100, timeout_unit="us")
async def chk_all_zero(dut):
    locked, errors, _ = await _check(dut, [0] * 32 * 32, 0)
    assert not locked, "all-zero input locked the PRBS7 checker (R6)"
    locked, errors, _ = await _check(dut, [0] * 32 * 32, 1)
    assert not locked, "all-zero input locked the PRBS31 checker (R6)"


@cocotb.test(timeout_time=100, timeout_unit="us")
async def chk_all_one(dut):
    for sel in (0, 1):
        locked, _, _ = await _check(dut, [1] * 32 * 32, sel)
        assert not locked, f"all-one input locked the checker (sel31 {sel})"


@cocotb.test(timeout_time=100, timeout_unit="us")
async def chk_inverted(dut):
    inv7 = [1 - b for b in prbs_ref(32 * 32, 7)]
    locked, _, _ = await _check(dut, inv7, 0)
    assert not locked, "inverted PRBS7 locked the checker"
    inv31 = [1 - b for b in prbs_ref(32 * 32, 31)]
    locked, _, _ = await _check(dut, inv31, 1)
    assert not locked, "inverted PRBS31 locked the checker"


@cocotb.test(timeout_time=100, timeout_unit="us")
async def chk_one_flip(dut):
    bits = prbs_ref(32 * 40, 7)
    locked, errors, lw = await _check(dut, bits, 0)
    assert locked and errors == 0, f"clean PRBS7: locked {locked}, errors {errors}"
    assert lw is not None and lw <= 4, f"PRBS7 lock took {lw} words"
    locked, errors, lw = await _check(dut, bits, 0, flip_at=32 * 20 + 13)
    assert locked and errors == 1, f"one flipped bit after lock: locked {locked}, errors {errors}"


@cocotb.test(timeout_time=100, timeout_unit="us")
async def chk_prbs31_clean(dut):
    bits = prbs_ref(32 * 64, 31)
    locked, errors, lw = await _check(dut, bits, 1)
    assert locked and errors == 0, f"clean PRBS31: locked {locked}, errors {errors}"
    locked, errors, _ = await _check(dut, bits, 1, flip_at=32 * 40 + 31)
    assert locked and errors == 1, f"PRBS31 one flip: errors {errors}"


@cocotb.test(timeout_time=100, timeout_unit="us")
async def chk_error_count_saturates(dut):
    """15 flipped bits a word (below the loss threshold of 16) for 4400 words after lock: the count
    stops at 16'hffff and does not wrap; the checker stays locked."""
    await _reset(dut)
    bits = prbs_ref(32 * 4410, 7)
    ws = words32(bits)
    flips = (1 << 15) - 1                   # bits 0..14 of each word
    for k, w in enumerate(ws):
        await FallingEdge(dut.clk)
        dut.c_valid.value = 1
        dut.c_word.value = w ^ flips if k >= 10 else w
    await FallingEdge(dut.clk)
    dut.c_valid.value = 0
    await RisingEdge(dut.clk)
    await ReadOnly()
    assert val(dut.c_locked) == 1, "lost lock below the loss threshold"
    assert val(dut.c_errors) == 0xFFFF, f"error count {val(dut.c_errors):#x}, expected 0xffff"
