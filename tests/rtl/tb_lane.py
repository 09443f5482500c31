"""tx_logic in the lane's clock model (top lane_tb), loops closed around the model.

The clock model derives ck1g56 and ckword from dividers that only por resets (design review R1).
The loops run on the stand-in of tbutil (StandIn), whose inputs each case chooses (45 %, 55 %, 66 %
clocks, flat or negative scores); train_model_tt runs on the committed model (tests/cases/model_tt.json)
through model.pdm. Every wait is bounded in word cycles."""
import cocotb
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge

import measure
import stimuli
from lanebench import (A_BEST, A_CHK_ERR, A_CTRL, A_DCC_LOCK, A_DCC_NOW, A_DCC_SET, A_DCC_TO,
                       A_DCC_WAIT, A_FIXED, A_ID, A_SCORE_TO, A_SETTLE, A_STATUS, A_TAPS,
                       A_TAPS_NOW, A_TRAIN_TO, bring_up_limit, collect_halfwords, loop_timing,
                       start_lane, wait_state)
from tbutil import ROOT, Responder, StandIn, lane_power_up, prbs_ref, reg_read, reg_write, score_code, sval, val

NOM = stimuli.NOMINAL
N = len(stimuli.PRESETS)


def packed(p):
    return p["main"] | (p["pre"] << 6) | (p["post"] << 10)


def expected_best(model):
    codes = [score_code(model, p["main"], p["pre"], p["post"]) for p in stimuli.PRESETS]
    best = max(codes)
    if best == 0 or len(set(codes)) == 1:
        return None, codes
    winners = [i for i, c in enumerate(codes) if c == best]
    return (stimuli.NOMINAL_INDEX if stimuli.NOMINAL_INDEX in winners else winners[0]), codes


class ClockWatch:
    """Counts ckword and ck1g56 rising edges seen while dp_rst is high (R1)."""

    def __init__(self, dut):
        self.dut, self.ckword, self.ck1g56 = dut, 0, 0
        cocotb.start_soon(self._watch(dut.ckword, "ckword"))
        cocotb.start_soon(self._watch(dut.ck1g56, "ck1g56"))

    async def _watch(self, clk, name):
        while True:
            await RisingEdge(clk)
            if str(self.dut.dp_rst.value) == "1":
                setattr(self, name, getattr(self, name) + 1)


# ---- registers ----------------------------------------------------------------------------------

@cocotb.test(timeout_time=100, timeout_unit="us")
async def regs_reset_values(dut):
    await lane_power_up(dut)
    await RisingEdge(dut.ckword)
    exp = {A_CTRL: 0, A_TAPS: packed(NOM), A_DCC_SET: 0, A_DCC_WAIT: 64, A_DCC_LOCK: 4,
           A_SCORE_TO: 1023, A_SETTLE: 64, A_DCC_TO: 4095, A_TRAIN_TO: 4095, A_FIXED: 0xAAAA,
           A_ID: 0x5E71}
    got = {a: await reg_read(dut, a) for a in exp}
    bad = {a: (hex(got[a]), hex(v)) for a, v in exp.items() if got[a] != v}
    assert not bad, f"reset values (addr: got, expected): {bad}"
    assert await reg_read(dut, A_TAPS_NOW) == packed(NOM)


@cocotb.test(timeout_time=100, timeout_unit="us")
async def regs_write_read(dut):
    await lane_power_up(dut)
    await RisingEdge(dut.ckword)
    vals = {A_CTRL: 0x000D, A_TAPS: 0x5555 & 0x7FFF, A_DCC_SET: 0x55, A_DCC_WAIT: 0xBEEF,
            A_DCC_LOCK: 0x9, A_SCORE_TO: 0x1234, A_SETTLE: 0x0102, A_DCC_TO: 0x0F0F,
            A_TRAIN_TO: 0x7777, A_FIXED: 0xC3A5}
    for a, v in vals.items():
        await reg_write(dut, a, v)
    got = {a: await reg_read(dut, a) for a in vals}
    bad = {a: (hex(got[a]), hex(v)) for a, v in vals.items() if got[a] != v}
    assert not bad, f"write/read (addr: got, wrote): {bad}"
    await reg_write(dut, A_ID, 0)                       # read only: ignored
    assert await reg_read(dut, A_ID) == 0x5E71
    # a write restarts the sequencer: state RESET with dp_rst held
    await reg_write(dut, A_SETTLE, 200)
    await RisingEdge(dut.ckword)
    await ReadOnly()
    assert val(dut.state) == 0 and val(dut.dp_rst) == 1, "a register write did not restart RESET"
    st = await reg_read(dut, A_STATUS)
    assert st & 7 == 0


# ---- R1: power-up and restart with clocks that only por stops -------------------------------------

@cocotb.test(timeout_time=2, timeout_unit="ms")
async def power_up_and_restart_reach_mission(dut):
    """From power-up, then after a register restart, the logic reaches MISSION while ck1g56 and
    ckword keep running through dp_rst (they come from dividers that only por resets)."""
    m = StandIn(duty0=45.0)
    watch = ClockWatch(dut)
    await start_lane(dut, m)
    lim = bring_up_limit(m)
    assert await wait_state(dut, {3, 4}, lim, "power-up") == 3, f"error {val(dut.error_code)}"
    n1w, n1g = watch.ckword, watch.ck1g56
    assert n1w >= 64 and n1g >= 128, f"clocks during dp_rst: ckword {n1w}, ck1g56 {n1g}"
    await reg_write(dut, A_FIXED, 0x0F0F)                # any write restarts from RESET
    await wait_state(dut, {0}, 4, "restart")
    assert await wait_state(dut, {3, 4}, lim, "restart") == 3, f"error {val(dut.error_code)}"
    assert watch.ckword - n1w >= 64 and watch.ck1g56 - n1g >= 128, "clocks stopped in the restart"


@cocotb.test(timeout_time=2, timeout_unit="ms")
async def reset_outputs_never_x(dut):
    """From the first word-clock edge after por on, no output is X or Z (every ckword and ck1g56
    edge through RESET, DCC, TRAIN and MISSION)."""
    m = StandIn(duty0=45.0)
    outs = ["d", "dp_rst", "main", "pre", "post", "dcc", "score_req", "preset_idx", "rdata",
            "state", "error_code"]
    bad = []

    async def check(clk):
        while True:
            await RisingEdge(clk)
            await ReadOnly()
            for o in outs:
                s = str(getattr(dut, o).value)
                if any(c in "xXzZ" for c in s):
                    bad.append((o, s))

    await lane_power_up(dut, settle=False)
    await RisingEdge(dut.ckword)                         # the first word-clock edge after por
    cocotb.start_soon(check(dut.ckword))
    cocotb.start_soon(check(dut.ck1g56))
    # the loops, answered by the model
    delay, wait = loop_timing(m)
    resp = Responder(dut, m, delay)
    cocotb.start_soon(resp.run())
    assert await wait_state(dut, {3, 4}, bring_up_limit(m), "power-up") == 3
    for _ in range(64):
        await RisingEdge(dut.ckword)
    assert not bad, f"X/Z outputs: {bad[:5]}"


# ---- sequencer time-outs and error paths --------------------------------------------------------

@cocotb.test(timeout_time=2, timeout_unit="ms")
async def seq_dcc_timeout(dut):
    """DCC time-out of 32 cycles, too short for the walk from 45 %: ERROR code 1."""
    m = StandIn(duty0=45.0)
    await start_lane(dut, m, writes=[(A_DCC_TO, 2)])
    assert await wait_state(dut, {3, 4}, 2000, "dcc time-out") == 4
    assert val(dut.error_code) == 1, f"error code {val(dut.error_code)}"


@cocotb.test(timeout_time=2, timeout_unit="ms")
async def seq_train_timeout(dut):
    """TRAIN time-out of 16 cycles with slow scores (40 cycles each): ERROR code 5."""
    m = StandIn(duty0=45.0)
    await start_lane(dut, m, score_latency=40,
                     writes=[(A_CTRL, 0x8), (A_TRAIN_TO, 1), (A_SCORE_TO, 1000)])
    assert await wait_state(dut, {3, 4}, 2000, "train time-out") == 4
    assert val(dut.error_code) == 5, f"error code {val(dut.error_code)}"
    for _ in range(60):                                  # the abandoned search stays stopped
        await RisingEdge(dut.ckword)
        await ReadOnly()
        assert val(dut.score_req) == 0, "score requests go on in ERROR"
    assert (val(dut.main), val(dut.pre), val(dut.post)) == (NOM["main"], NOM["pre"], NOM["post"])


@cocotb.test(timeout_time=2, timeout_unit="ms")
async def seq_no_score(dut):
    """No score ever answered: ERROR "no score" (code 3) with the nominal taps (R9)."""
    m = StandIn(duty0=45.0)
    await start_lane(dut, m, answer_scores=False, writes=[(A_CTRL, 0x8), (A_SCORE_TO, 30)])
    assert await wait_state(dut, {3, 4}, 3000, "no score") == 4
    assert val(dut.error_code) == 3, f"error code {val(dut.error_code)}"
    assert (val(dut.main), val(dut.pre), val(dut.post)) == (NOM["main"], NOM["pre"], NOM["post"])


@cocotb.test(timeout_time=2, timeout_unit="ms")
async def seq_flat_scores(dut):
    """Every preset scores the same: ERROR code 4 with the nominal taps (R9)."""
    m = StandIn(duty0=45.0, scores=lambda a, b, c: 30.0)
    resp = await start_lane(dut, m, writes=[(A_CTRL, 0x8)])
    assert await wait_state(dut, {3, 4}, 3000, "flat scores") == 4
    assert val(dut.error_code) == 4 and len(resp.scores) == N
    assert (val(dut.main), val(dut.pre), val(dut.post)) == (NOM["main"], NOM["pre"], NOM["post"])


@cocotb.test(timeout_time=2, timeout_unit="ms")
async def seq_negative_scores(dut):
    """Negative eyes clamp to 0 (R9): all negative ends in ERROR 4 with the nominal taps; then,
    after a restart, with one positive (pre 7, post 16) among negatives, the positive one wins,
    never the least negative."""
    mode = {"all_negative": True}

    def scores(main, pre, post):
        if mode["all_negative"]:
            return -5.0 - pre - post
        return 2.5 if (pre, post) == (7, 16) else -40.0 + post

    m = StandIn(duty0=45.0, scores=scores)
    await start_lane(dut, m, writes=[(A_CTRL, 0x8)])
    assert await wait_state(dut, {3, 4}, 3000, "all negative") == 4
    assert val(dut.error_code) == 4, f"error code {val(dut.error_code)}"
    assert (val(dut.main), val(dut.pre), val(dut.post)) == (NOM["main"], NOM["pre"], NOM["post"])
    mode["all_negative"] = False
    await reg_write(dut, A_CTRL, 0x8)                    # restart
    assert await wait_state(dut, {3, 4}, 3000, "one positive") == 3, f"error {val(dut.error_code)}"
    assert (val(dut.pre), val(dut.post)) == (7, 16), f"taps {val(dut.pre)}, {val(dut.post)}"


# ---- the duty loop through the model of the clock front (R3, R8, S3) --------------------------

async def _dcc_case(dut, duty0):
    m = StandIn(duty0=duty0)
    resp = await start_lane(dut, m, writes=[(A_CTRL, 0x4)])   # taps by override: DCC alone
    st = await wait_state(dut, {3, 4}, bring_up_limit(m), f"duty loop from {duty0} %")
    return m, resp, st


@cocotb.test(timeout_time=2, timeout_unit="ms")
async def lane_dcc_from_45pct(dut):
    m, resp, st = await _dcc_case(dut, 45.0)
    assert st == 3, f"error {val(dut.error_code)}"
    code = sval(dut.dcc, 7)
    assert abs(m.duty_pct(code) - 50) <= m.per_code + 1e-9 and code > 0, f"code {code}"
    assert await reg_read(dut, A_DCC_NOW) == code & 0x7F


@cocotb.test(timeout_time=2, timeout_unit="ms")
async def lane_dcc_from_55pct(dut):
    m, resp, st = await _dcc_case(dut, 55.0)
    assert st == 3, f"error {val(dut.error_code)}"
    code = sval(dut.dcc, 7)
    assert abs(m.duty_pct(code) - 50) <= m.per_code + 1e-9 and code < 0, f"code {code}"


@cocotb.test(timeout_time=2, timeout_unit="ms")
async def lane_dcc_beyond_range(dut):
    """A 66 % clock needs -80 codes: ERROR code 2 (range), code left at -64, saturation flagged."""
    m, resp, st = await _dcc_case(dut, 66.0)
    assert st == 4 and val(dut.error_code) == 2, f"state {st}, error {val(dut.error_code)}"
    assert sval(dut.dcc, 7) == -64
    assert (await reg_read(dut, A_STATUS) >> 9) & 1 == 1, "saturation flag not in STATUS"


# ---- training on the model, and the data it sends ----------------------------------------------

async def _train_case(dut, m, tag):
    resp = await start_lane(dut, m)
    st = await wait_state(dut, {3, 4}, bring_up_limit(m), f"training on {tag}")
    best, codes = expected_best(m)
    if best is None:
        assert st == 4 and val(dut.error_code) == 4
        return
    assert st == 3, f"{tag}: error {val(dut.error_code)}"
    p = stimuli.PRESETS[best]
    got = (val(dut.main), val(dut.pre), val(dut.post))
    assert got == (p["main"], p["pre"], p["post"]), f"{tag}: taps {got}, best preset {best} {p}"
    assert [s[0] for s in resp.scores] == list(range(N)), "each preset asked once, in order"
    assert await reg_read(dut, A_BEST) == best
    code = sval(dut.dcc, 7)
    assert m.dcc_up(code) != m.dcc_up(code - 1) or m.dcc_up(code) != m.dcc_up(code + 1), \
        f"{tag}: duty code {code} is not beside the comparator's flip"
    dut._log.info(f"{tag}: preset {best} {p}, dcc {code}")


@cocotb.test(timeout_time=5, timeout_unit="ms")
async def train_standin(dut):
    """The tap search and the duty loop on the stand-in model reach MISSION at the model's best."""
    await _train_case(dut, StandIn(duty0=45.0), "stand-in")


@cocotb.test(timeout_time=5, timeout_unit="ms")
async def train_model_tt(dut):
    """The same on the committed peak-distortion model at tt (tests/cases/model_tt.json): the
    taps are the model's best preset (or ERROR 4 if the model's scores are all 0 or equal), the
    duty code is beside the model's comparator flip."""
    from model import pdm
    await _train_case(dut, pdm.Model.load(str(ROOT / "tests" / "cases" / "model_tt.json")), "model_tt")


@cocotb.test(timeout_time=2, timeout_unit="ms")
async def mission_prbs7_words(dut):
    """In MISSION the fold sends PRBS7 from its seed: the half words equal bench/measure.py prbs7
    folded lower half first (d_i = bit i in time)."""
    m = StandIn(duty0=45.0)
    await start_lane(dut, m, writes=[(A_CTRL, 0xC)])
    assert await wait_state(dut, {3, 4}, 500, "mission") == 3
    got = await collect_halfwords(dut, 40, 200)
    ref = measure.prbs7(16 * 40).astype(int).tolist()
    exp = [sum(b << i for i, b in enumerate(ref[16 * k:16 * k + 16])) for k in range(40)]
    assert got == exp, f"first half words {[hex(x) for x in got[:4]]}, expected {[hex(x) for x in exp[:4]]}"


@cocotb.test(timeout_time=20, timeout_unit="ms")
async def prbs31_loopback_100k(dut):
    """PRBS31 from the fold through a model channel (37 bits of latency, bits regrouped into 32-bit
    words) into the checker: lock, then 100000 bits or more with no error."""
    m = StandIn(duty0=45.0)
    await start_lane(dut, m, writes=[(A_CTRL, 0xD)])          # PRBS31, both overrides
    assert await wait_state(dut, {3, 4}, 500, "mission") == 3
    LAT = 37
    line = [0] * LAT
    state = {"half": 0, "first": []}

    async def channel():
        while True:
            await RisingEdge(dut.ck1g56)
            await ReadOnly()
            if str(dut.u_logic.d_valid.value) == "1":
                h = val(dut.d)
                bits = [(h >> i) & 1 for i in range(16)]
                line.extend(bits)
                if len(state["first"]) < 2048:
                    state["first"].extend(bits)

    async def receiver():
        while True:
            await FallingEdge(dut.ckword)
            if len(line) >= 32:
                w = sum(b << i for i, b in enumerate(line[:32]))
                del line[:32]
                dut.chk_word.value = w
                dut.chk_valid.value = 1
            else:
                dut.chk_valid.value = 0

    cocotb.start_soon(channel())
    cocotb.start_soon(receiver())
    locked_at, checked = None, 0
    for cyc in range(3125 + 400):
        await RisingEdge(dut.ckword)
        await ReadOnly()
        if locked_at is None and val(dut.u_logic.chk_locked):
            locked_at = cyc
        if locked_at is not None and str(dut.chk_valid.value) == "1":
            checked += 32
        if checked >= 100000:
            break
    assert state["first"][:2048] == prbs_ref(2048, 31), "fold output is not PRBS31 from its seed"
    assert locked_at is not None, "checker never locked on PRBS31"
    errs = await reg_read(dut, A_CHK_ERR)
    status = await reg_read(dut, A_STATUS)
    assert checked >= 100000, f"only {checked} bits checked"
    assert errs == 0 and (status >> 10) & 1, f"errors {errs}, checker locked {(status >> 10) & 1}"
    dut._log.info(f"PRBS31 loopback: {checked} bits checked after lock, {errs} errors")
