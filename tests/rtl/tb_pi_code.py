"""pi_code alone: every code, both ways round, and the timing of the quadrant signs.

The code changes 100 ps after each rising edge, as a register's output would, and walks up through
all 64 codes twice and back down, one step a cycle. At each rising edge the PI's phase (from t, si
and sq) must equal the code of the cycle before, and t must be a thermometer. A sign may change only
while its side drives no unit, before and after the change."""
import cocotb
from cocotb.triggers import Edge, FallingEdge, ReadOnly, RisingEdge, Timer

from rxfront import pi_phase
from tbutil import ensure_clock, val

CK_PS = 640


@cocotb.test(timeout_time=200, timeout_unit="us")
async def pi_code_walk(dut):
    await ensure_clock(dut.clk, CK_PS)
    dut.code.value = 0
    dut.rst_n.value = 0
    await RisingEdge(dut.clk)
    await FallingEdge(dut.clk)
    dut.rst_n.value = 1
    walk = [c % 64 for c in range(0, 129)] + [c % 64 for c in range(127, -70, -1)]
    bad = []

    async def signs_watch():
        # at every clock edge: a sign that changed had no unit on its side before or after
        before = None
        while True:
            await Edge(dut.clk)
            await ReadOnly()
            now = (val(dut.t), val(dut.si), val(dut.sq))
            if before is not None:
                units = {bin(before[0]).count("1"), bin(now[0]).count("1")}
                if now[1] != before[1] and units != {16}:
                    bad.append(f"si flipped with Q units {units}")
                if now[2] != before[2] and units != {0}:
                    bad.append(f"sq flipped with Q units {units}")
            before = now

    cocotb.start_soon(signs_watch())
    prev_code = 0
    for c in walk + [walk[-1]]:
        await RisingEdge(dut.clk)
        await ReadOnly()
        t, si, sq = val(dut.t), val(dut.si), val(dut.sq)
        if t & (t + 1):
            bad.append(f"t = {t:#06x} is not a thermometer")
        made = pi_phase(t, si, sq)
        if made != prev_code:
            bad.append(f"code {prev_code}: t {t:#06x} si {si} sq {sq} makes {made}")
        await Timer(100, unit="ps")
        dut.code.value = c
        prev_code = c
    assert not bad, f"{len(bad)} faults, first: {bad[:3]}"
