"""rx_logic in the receiver's clock model (top rx_tb), its CDR closed on the crossing-time model.

Lock counts as rx_logic's own (the checker locked, the votes balanced and no error for 256 words,
which ends CDR) within LOCK_LIMIT words, followed by OBSERVE ck1g56 cycles in which the edge samples
keep their crossing (no slip) and dither within DITHER codes peak to peak."""
import cocotb
from cocotb.triggers import ReadOnly, RisingEdge

from rxfront import CODE_PS, LATENCY, STATES, UI_PS, Front, Rx, Scores, ck3
from tbutil import sval, val

S_RESET, S_CTLE, S_CDR, S_OFFSET, S_MISSION, S_ERROR = range(6)
NOMINAL = 20                    # rx_logic's CTLE_NOMINAL, {r, c}
BRING_UP = 400                  # words through RESET and CTLE with prompt scores
LOCK_LIMIT = 2048               # words in CDR
SCAN_LIMIT = 2400               # words in OFFSET
OBSERVE = 512                   # ck1g56 cycles after lock
DITHER = 2.0                    # codes peak to peak
OUTPUTS = ["dp_rst_rx", "pid_t", "pid_si", "pid_sq", "pie_t", "pie_si", "pie_sq", "c", "r",
           "score_req", "chk_locked", "chk_errors", "state", "error_code", "offset"]


async def lock_once(dut, front: Front) -> dict:
    """Bring up, wait for lock, observe; the result's fault is None when the phase locked."""
    ck3(dut)
    rx = Rx(dut, front)
    await rx.start()
    try:
        st, _ = await rx.until({S_CDR, S_ERROR}, BRING_UP)
        if st != S_CDR:
            return {"fault": f"error {val(dut.error_code)} before CDR"}
        st, words = await rx.until({S_OFFSET, S_ERROR}, LOCK_LIMIT)
        if st != S_OFFSET:
            return {"fault": f"error {val(dut.error_code)} in CDR"}
        start = front.window
        for _ in range(OBSERVE):
            await RisingEdge(dut.ck1g56_rx)
        err = front.edge_err[start:]
        slots = set(front.edge_slot[start:])
        res = {"words": words, "dither": max(err) - min(err), "fault": None}
        if len(slots) != 1:
            res["fault"] = f"{len(slots) - 1} slips after lock"
        elif res["dither"] > DITHER:
            res["fault"] = f"dither {res['dither']:.2f} codes"
        elif front.faults:
            res["fault"] = front.faults[0]
        return res
    except AssertionError as e:
        return {"fault": str(e)}
    finally:
        rx.stop()


async def lock_phases(dut, ppm: float):
    """Lock from 16 starting phases a sixteenth of a UI apart; every miss is listed."""
    misses, lines = [], []
    for k in range(16):
        r = await lock_once(dut, Front(ppm=ppm, phase_ps=k * UI_PS / 16, seed=100 + k))
        if r["fault"]:
            misses.append(f"phase {k}/16: {r['fault']}")
        else:
            lines.append(f"{k}:{r['words']}w/{r['dither']:.2f}")
    dut._log.info(f"{ppm:+.0f} ppm, latency {LATENCY} cycles, phase:words to lock/dither codes "
                  + " ".join(lines))
    assert not misses, f"{len(misses)} of 16 phases missed: {misses}"


@cocotb.test(timeout_time=40, timeout_unit="ms")
async def rx_lock_0ppm(dut):
    await lock_phases(dut, 0.0)


@cocotb.test(timeout_time=40, timeout_unit="ms")
async def rx_lock_plus200ppm(dut):
    await lock_phases(dut, 200.0)


@cocotb.test(timeout_time=40, timeout_unit="ms")
async def rx_lock_minus200ppm(dut):
    await lock_phases(dut, -200.0)


async def to_mission(dut, front: Front, scores: Scores | None = None) -> Rx:
    ck3(dut)
    rx = Rx(dut, front, scores)
    await rx.start()
    st, _ = await rx.until({S_MISSION, S_ERROR}, BRING_UP + LOCK_LIMIT + SCAN_LIMIT)
    assert st == S_MISSION, f"state {STATES[st]}, error {val(dut.error_code)}"
    return rx


async def track(dut, ppm: float):
    """100000 bits in MISSION: no slip, the checker locked throughout and no error."""
    front = Front(ppm=ppm, phase_ps=13.0, seed=7)
    rx = await to_mission(dut, front)
    start = front.window
    unlocked = 0
    for _ in range(100000 // 32 + 1):
        await RisingEdge(dut.ckword_rx)
        await ReadOnly()
        unlocked += 1 - val(dut.chk_locked)
    errors = val(dut.chk_errors)
    err = front.edge_err[start:]
    slips = len(set(front.edge_slot[start:])) - 1
    rx.stop()
    dut._log.info(f"{ppm:+.0f} ppm: {32 * (100000 // 32 + 1)} bits, offset {sval(dut.offset, 6)}, "
                  f"{slips} slips, {errors} errors, dither {max(err) - min(err):.2f} codes")
    assert not front.faults, front.faults[:3]
    assert slips == 0 and errors == 0 and unlocked == 0, \
        f"{slips} slips, {errors} errors, {unlocked} words unlocked"


@cocotb.test(timeout_time=40, timeout_unit="ms")
async def rx_track_plus200ppm(dut):
    await track(dut, 200.0)


@cocotb.test(timeout_time=40, timeout_unit="ms")
async def rx_track_minus200ppm(dut):
    await track(dut, -200.0)


@cocotb.test(timeout_time=10, timeout_unit="ms")
async def rx_offset_centre(dut):
    """With the edge clock 5 ps late against the data clock, the trained offset puts the data
    samples within 1.5 codes of the eye's middle."""
    front = Front(phase_ps=21.0, skew_ps=5.0, seed=9)
    rx = await to_mission(dut, front)
    start = front.window
    for _ in range(64):
        await RisingEdge(dut.ck1g56_rx)
    rx.stop()
    pos = front.data_pos[start:]
    off = (sum(pos) / len(pos) - 0.5) * UI_PS / CODE_PS
    msg = f"offset {sval(dut.offset, 6)}, data samples {off:+.2f} codes from the eye's middle"
    dut._log.info(msg)
    assert abs(off) <= 1.5, msg


@cocotb.test(timeout_time=10, timeout_unit="ms")
async def rx_no_transitions(dut):
    """All-zero input: CDR cannot lock; ERROR "no transitions" (3), and the PI codes hold."""
    front = Front(seed=3)
    front.quiet = True
    ck3(dut)
    rx = Rx(dut, front)
    await rx.start()
    st, _ = await rx.until({S_CDR, S_ERROR}, BRING_UP)
    assert st == S_CDR, f"error {val(dut.error_code)} before CDR"
    st, words = await rx.until({S_ERROR, S_OFFSET, S_MISSION}, LOCK_LIMIT)
    assert st == S_ERROR and val(dut.error_code) == 3, \
        f"state {STATES[st]}, error {val(dut.error_code)}"
    assert front.codes == [0, 16], f"codes moved to {front.codes}"
    rx.stop()
    dut._log.info(f"no transitions: ERROR after {words} words in CDR")


@cocotb.test(timeout_time=10, timeout_unit="ms")
async def rx_loop_latency(dut):
    """From the first window with transitions, all late, to the first edge code it moves: LATENCY
    cycles, as cdr_loop's parameter states, and one code earlier."""
    front = Front(phase_ps=10.0, seed=8)
    front.quiet = True
    ck3(dut)
    rx = Rx(dut, front)
    await rx.start()
    st, _ = await rx.until({S_CDR, S_ERROR}, BRING_UP)
    assert st == S_CDR, f"error {val(dut.error_code)} before CDR"
    await RisingEdge(dut.ck1g56_rx)
    first = front.window
    front.quiet = False
    for _ in range(4 * LATENCY):
        await RisingEdge(dut.ck1g56_rx)
    rx.stop()
    stated = int(dut.u_logic.u_cdr.LATENCY.value)
    moved = next((n for n in range(first, front.window) if front.edge_codes[n] != 16), None)
    assert moved is not None, "the edge code never moved"
    assert moved - first == LATENCY == stated, \
        f"{moved - first} cycles from window to code, model {LATENCY}, cdr_loop {stated}"
    assert front.edge_codes[moved] == 15, \
        f"late votes moved the edge code to {front.edge_codes[moved]}"


@cocotb.test(timeout_time=40, timeout_unit="ms")
async def rx_no_lock_1000ppm(dut):
    """1000 ppm, beyond the integral path's 488: ERROR "no lock" (4) at the CDR time-out."""
    ck3(dut)
    rx = Rx(dut, Front(ppm=1000.0, seed=4))
    await rx.start()
    st, _ = await rx.until({S_CDR, S_ERROR}, BRING_UP)
    assert st == S_CDR
    st, words = await rx.until({S_ERROR, S_OFFSET, S_MISSION}, 8192 + 16)
    rx.stop()
    assert st == S_ERROR and val(dut.error_code) == 4, \
        f"state {STATES[st]}, error {val(dut.error_code)}"


async def ctle_case(dut, scores: Scores) -> int:
    ck3(dut)
    rx = Rx(dut, Front(seed=2), scores)
    await rx.start()
    st, _ = await rx.until({S_CDR, S_ERROR}, 32 * 40 + 200)
    rx.stop()
    return st


@cocotb.test(timeout_time=10, timeout_unit="ms")
async def rx_ctle_best(dut):
    """Every code asked once in order; the best (c 5, r 1) is kept."""
    sc = Scores(dut)
    assert await ctle_case(dut, sc) == S_CDR, f"error {val(dut.error_code)}"
    assert sc.asked == list(range(32)), f"asked {sc.asked}"
    assert (val(dut.c), val(dut.r)) == (5, 1), f"c {val(dut.c)}, r {val(dut.r)}"


@cocotb.test(timeout_time=10, timeout_unit="ms")
async def rx_ctle_no_score(dut):
    """No score answered: ERROR "no score" (1) with the nominal code."""
    sc = Scores(dut, answer=False)
    assert await ctle_case(dut, sc) == S_ERROR
    assert val(dut.error_code) == 1 and val(dut.c) | val(dut.r) << 3 == NOMINAL


@cocotb.test(timeout_time=10, timeout_unit="ms")
async def rx_ctle_flat(dut):
    """Equal scores: ERROR "flat scores" (2) with the nominal code."""
    sc = Scores(dut, score=lambda c, r: 250)
    assert await ctle_case(dut, sc) == S_ERROR
    assert val(dut.error_code) == 2 and val(dut.c) | val(dut.r) << 3 == NOMINAL


@cocotb.test(timeout_time=10, timeout_unit="ms")
async def rx_reset_outputs_never_x(dut):
    """No output is X or Z at any ckword or ck1g56 edge from the first ckword edge after por
    through MISSION."""
    bad = []

    async def check(clk):
        while True:
            await RisingEdge(clk)
            await ReadOnly()
            for o in OUTPUTS:
                s = str(getattr(dut, o).value)
                if any(ch in "xXzZ" for ch in s):
                    bad.append((o, s))

    ck3(dut)
    rx = Rx(dut, Front(phase_ps=7.0, seed=6))
    await rx.start()
    await RisingEdge(dut.ckword_rx)
    watches = [cocotb.start_soon(check(dut.ckword_rx)), cocotb.start_soon(check(dut.ck1g56_rx))]
    st, _ = await rx.until({S_MISSION, S_ERROR}, BRING_UP + LOCK_LIMIT + SCAN_LIMIT)
    for _ in range(64):
        await RisingEdge(dut.ckword_rx)
    for w in watches:
        w.cancel()
    rx.stop()
    assert not bad, f"X/Z outputs: {bad[:5]}"
    assert st == S_MISSION, f"error {val(dut.error_code)}"
