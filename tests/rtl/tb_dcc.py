"""Cases of the duty loop alone (top dcc_loop): design review R3, R8, second review S3.

The clock front is the stand-in model: duty = input duty + 0.2 % a code (clk_front's block bench
measured 0.186 to 0.229 % a code), comparator without offset; dcc_up follows each code change after
a filter delay of 6 word cycles and the loop waits 20 (>= 3 tau with tau = 6 cycles)."""
import cocotb

from dccbench import run_loop
from tbutil import StandIn

DELAY, WAIT, STEP = 6, 20, 0.2


def _check_locked(res, model, first_dir):
    assert res["locked"] and not res["sat"], f"loop did not lock: {res}"
    err = model.duty_pct(res["code"]) - 50.0
    assert abs(err) <= STEP + 1e-9, f"locked at code {res['code']}: duty error {err:+.2f} %"
    codes = [c for _, c in res["trace"]]
    # the walk goes the right way first (the sign of R3): no step against first_dir before the flip
    steps = [b - a for a, b in zip(codes, codes[1:])]
    first_rev = next((i for i, s in enumerate(steps) if s != first_dir), len(steps))
    assert first_rev >= 5, f"walk reversed after {first_rev} steps: {codes[:12]}"
    assert all(abs(s) == 1 for s in steps), f"a step of more than one code: {steps}"


@cocotb.test(timeout_time=200, timeout_unit="us")
async def dcc_from_45pct(dut):
    """45 % input: the code walks up to the flip near +25 and locks within one step of 50 %."""
    m = StandIn(duty0=45.0, per_code=STEP)
    res = await run_loop(dut, m, 0, DELAY, WAIT)
    _check_locked(res, m, +1)
    dut._log.info(f"45 %: locked at code {res['code']}, duty {m.duty_pct(res['code']):.2f} %")


@cocotb.test(timeout_time=200, timeout_unit="us")
async def dcc_from_55pct(dut):
    """55 % input: dcc_up = 1, the code walks DOWN to near -25 and locks."""
    m = StandIn(duty0=55.0, per_code=STEP)
    res = await run_loop(dut, m, 0, DELAY, WAIT)
    _check_locked(res, m, -1)
    assert res["code"] < 0
    dut._log.info(f"55 %: locked at code {res['code']}, duty {m.duty_pct(res['code']):.2f} %")


@cocotb.test(timeout_time=200, timeout_unit="us")
async def dcc_beyond_range_high(dut):
    """65 % input needs -75 codes: the loop saturates at -64 and flags it (never a false lock)."""
    m = StandIn(duty0=65.0, per_code=STEP)
    res = await run_loop(dut, m, 0, DELAY, WAIT)
    assert res["sat"] and not res["locked"] and res["code"] == -64, res


@cocotb.test(timeout_time=200, timeout_unit="us")
async def dcc_beyond_range_low(dut):
    """35 % input needs +75 codes: the loop saturates at +63 and flags it."""
    m = StandIn(duty0=35.0, per_code=STEP)
    res = await run_loop(dut, m, 0, DELAY, WAIT)
    assert res["sat"] and not res["locked"] and res["code"] == 63, res
