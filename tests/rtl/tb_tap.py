"""The tap search alone (top tap_search): design review R9.

Scores are given per preset index; the answer comes 3 word cycles after each request. Every case
ends within a fixed number of cycles (a search that never ends fails, it does not hang)."""
import cocotb
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge

import stimuli
from tbutil import WORD_PS, ensure_clock, val

N = len(stimuli.PRESETS)
NOM = stimuli.NOMINAL_INDEX
SCORE_TO = 40          # cycles a score may take
LAT = 3                # cycles the answer takes


def taps_of(i):
    p = stimuli.PRESETS[i]
    return p["main"] | (p["pre"] << 6) | (p["post"] << 10)


async def search(dut, scores):
    """Run one search; scores[i] (0.1 mV) answers preset i, None leaves it unanswered."""
    await ensure_clock(dut.clk, WORD_PS)
    dut.rst_n.value = 0
    dut.start.value = 0
    dut.stop.value = 0
    dut.score_valid.value = 0
    dut.score.value = 0
    dut.score_to.value = SCORE_TO
    for _ in range(3):
        await RisingEdge(dut.clk)
    await FallingEdge(dut.clk)
    dut.rst_n.value = 1
    await FallingEdge(dut.clk)
    dut.start.value = 1
    await FallingEdge(dut.clk)
    dut.start.value = 0
    asked, wait, pending = [], 0, False
    limit = N * (SCORE_TO + LAT + 4) + 20
    for _ in range(limit):
        await FallingEdge(dut.clk)
        dut.score_valid.value = 0
        if val(dut.done):
            break
        req = val(dut.score_req)
        if req and not pending:
            pending, wait = True, LAT
            i = val(dut.idx)
            assert val(dut.taps_test) == taps_of(i), f"preset {i}: taps under test differ from the table"
            asked.append(i)
        elif not req:
            pending = False
        if pending and wait:
            wait -= 1
            if wait == 0 and scores[asked[-1]] is not None:
                dut.score.value = scores[asked[-1]]
                dut.score_valid.value = 1
    else:
        raise AssertionError(f"tap search did not end in {limit} cycles")
    await RisingEdge(dut.clk)
    await ReadOnly()
    return {"asked": asked, "best": val(dut.best_idx), "best_taps": val(dut.best_taps),
            "no_score": val(dut.no_score), "flat": val(dut.flat)}


@cocotb.test(timeout_time=2, timeout_unit="ms")
async def tap_no_score(dut):
    """No score_valid ever: the search ends with no_score (ERROR "no score"), nominal taps."""
    r = await search(dut, [None] * N)
    assert r["no_score"] == 1 and r["flat"] == 0, r
    assert r["asked"] == [0], f"asked {r['asked']}"
    assert r["best"] == NOM and r["best_taps"] == taps_of(NOM)


@cocotb.test(timeout_time=2, timeout_unit="ms")
async def tap_late_score(dut):
    """One preset answered never (index 5): no_score even though the others answer."""
    sc = [100 + i for i in range(N)]
    sc[5] = None
    r = await search(dut, sc)
    assert r["no_score"] == 1 and r["asked"] == list(range(6)), r


@cocotb.test(timeout_time=2, timeout_unit="ms")
async def tap_equal_scores(dut):
    """Every score equal: flat (ERROR with the default preset), nominal taps."""
    r = await search(dut, [300] * N)
    assert r["asked"] == list(range(N)), r["asked"]
    assert r["flat"] == 1 and r["no_score"] == 0 and r["best"] == NOM, r


@cocotb.test(timeout_time=2, timeout_unit="ms")
async def tap_best_middle(dut):
    sc = [200 + (i % 5) for i in range(N)]
    sc[9] = 611
    r = await search(dut, sc)
    assert r["flat"] == 0 and r["no_score"] == 0 and r["best"] == 9, r
    assert r["best_taps"] == taps_of(9)


@cocotb.test(timeout_time=2, timeout_unit="ms")
async def tap_best_end(dut):
    sc = [200 + i for i in range(N)]            # rising: the last entry is best
    r = await search(dut, sc)
    assert r["flat"] == 0 and r["best"] == N - 1, r
    sc = [500 - i for i in range(N)]            # falling: the first entry is best
    r = await search(dut, sc)
    assert r["flat"] == 0 and r["best"] == 0, r


@cocotb.test(timeout_time=2, timeout_unit="ms")
async def tap_zero_never_chosen(dut):
    """All zero: flat with nominal taps; zeros and one small positive: the positive one wins."""
    r = await search(dut, [0] * N)
    assert r["flat"] == 1 and r["best"] == NOM, r
    sc = [0] * N
    sc[3] = 5
    r = await search(dut, sc)
    assert r["flat"] == 0 and r["best"] == 3, r


@cocotb.test(timeout_time=2, timeout_unit="ms")
async def tap_tie_nominal(dut):
    """A tie for best goes to the nominal entry, whether the other comes before or after it."""
    sc = [100] * N
    sc[2] = sc[NOM] = 400
    r = await search(dut, sc)
    assert r["flat"] == 0 and r["best"] == NOM, r
    sc = [100] * N
    sc[N - 1] = sc[NOM] = 400
    r = await search(dut, sc)
    assert r["best"] == NOM, r
