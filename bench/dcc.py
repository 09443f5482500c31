"""dcc: the duty loop on transistors over fixed mismatch seeds, with its comparator, filter and DAC.

Prints duty_error_pct (worst distance from 50 % at the codes the loop ends on, 45 % in) and
duty_error_raw_pct (the same at code 0), both in %, with each seed's offset, DAC steps in LSB and
range, tau_ns, the settling correction, the known answer's shift (ka_offset_shift_mv) and the RTL
loop's end codes from 45 % and 55 % in. The runs it shares with the model and timing benches (duty
per code, the DAC table, the comparator, the loop's settled code) are in bench/clockfront.py.

    python3 bench/dcc.py            (the corner is signoff's, else $SPRTX_CORNER or tt)

With --held, the code held from a power-up calibration: the loop calibrates at CAL_TEMP on the
corner's process, supply and passives, and each seed's end codes are then measured at both ends of
the specification's junction range (HELD_TEMPS), on the same mismatch sample. Prints
duty_error_held_pct (worst over the seeds, the end codes and both temperatures), its hot and cold
parts, the calibration's own error and each seed's codes and duties.

    python3 bench/dcc.py --held
"""
from __future__ import annotations

import argparse
import json
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import clockfront  # noqa: E402
import measure  # noqa: E402
import mismatch  # noqa: E402
import rtlsim  # noqa: E402
import spice  # noqa: E402
import stimuli  # noqa: E402

SEEDS = (0, 1, 2, 3, 4)     # fixed mismatch seeds; seed 0 also carries the once-a-corner checks
TOL_PCT = 0.05              # a decision this close to the comparator's offset (duty %) may go either way
GAP_MAX = 2e-3              # largest in-circuit vs .dc threshold difference the bench accepts (V)
KA_MV = 9.0                 # known answer: a 9 mV source at the comparator's input
CAL_TEMP = 25.0            # --held: the power-up calibration's junction temperature, C
HELD_TEMPS = (0.0, 105.0)  # --held: the specification's junction range, C
HELD_SEEDS = tuple(range(10))  # --held: a sample fails where its comparator trips well above 50 % and
                               # it needs many codes; seeds 0-4 held none such on the old dcc_dac
T_WORD = 2 * stimuli.WORD16  # the duty loop's clock, ckword (781.25 MHz)
T = stimuli.PER12


# ---------------------------------------------------------------------------------------------
# once a corner: the comparator in the clock front, at the settled codes, on transistors

SEG = 5.0e-9                # one segment of the check: the bias network and the filter settle


def verify(hdr, net, vdd, wd, codes: list[int], ref: dict, seed, duty_in=45.0) -> list[dict]:
    """One transient through `codes` (SEG each): ck12p duty and dcc_up at the end of each segment.

    The filter's nodes start at the means of ck12p/ck12n measured at the first code (ref), so the
    run need not wait for the filter to charge from the operating point."""
    n = len(codes)
    tstop = n * SEG
    bits = [stimuli.dcc_bits(c) for c in codes]
    lines = ""
    for i in range(stimuli.DCC_BITS):
        # static at the first code from t = 0 (the operating point is that code's), then each change
        pts = [(0.0, bits[0][i])]
        for k in range(1, n):
            if bits[k][i] != bits[k - 1][i]:
                pts += [(k * SEG, bits[k - 1][i]), (k * SEG + 10e-12, bits[k][i])]
        lines += (f"Vdcc{i} dcc{i} vss pwl(" + " ".join(f"{t:.5e} {vdd * b:.4g}" for t, b in pts)
                  + (f" {tstop:.5e} {vdd * pts[-1][1]:.4g}" if len(pts) == 1 else "") + ")\n")
    ic = (f".ic v(xf.xcmp.m1p)={ref['mp']:.5f} v(xf.xcmp.fp)={ref['mp']:.5f} "
          f"v(xf.xcmp.m1n)={ref['mn']:.5f} v(xf.xcmp.fn)={ref['mn']:.5f}\n")
    step = clockfront.STEP
    deck = clockfront.body(hdr, net, clockfront.front_lines(lines, duty_in, vdd) + ic
                           + f".tran {step:.4g} {tstop:.6g} 0 {step:.4g}\n.control\nrun\n"
                             "write out.raw v(ck12p) v(ck12n) v(dcc_up) v(xf.xcmp.fp) v(xf.xcmp.fn)\n"
                             ".endc\n.end\n",
                           seed)
    sub = Path(wd) / f"s{seed}_verify_d{duty_in:g}"
    clockfront.run(deck, sub, "verify")
    r = spice.read_raw(sub / "out.raw")
    t = r["time"]
    spice.require_end(t, tstop)
    vd = r["v(ck12p)"] - r["v(ck12n)"]
    up = r.get("v(dcc_up)")
    if up is None:
        raise spice.SimError(f"{sub}: no dcc_up waveform")
    out = []
    for k, c in enumerate(codes):
        a, b = k * SEG, (k + 1) * SEG
        d = measure.duty(t, vd, 0.0, t0=b - 12 * T, t1=b - T, tstop=tstop)
        u_end = up[(t > b - 0.2e-9) & (t <= b)]
        if u_end.size < 2:
            raise spice.SimError(f"{sub}: no dcc_up samples at the end of segment {k}")
        # a comparator left between the rails sits on its threshold at that code: a tie, which the
        # walk counts as either decision (None), never as one of them
        tie = bool(np.any((u_end > 0.2 * vdd) & (u_end < 0.8 * vdd))
                   or len(set((u_end > vdd / 2).tolist())) > 1)
        out.append({"code": c, "duty": d, "vmean": clockfront.window_mean(t, vd, b - 12 * T, b - T),
                    "up": None if tie else int(u_end[-1] > vdd / 2)})
    return out


# ---------------------------------------------------------------------------------------------
# the bench

def one_seed(hdr, net, vdd, wd, seed) -> dict:
    ref = clockfront.duty_run(hdr, net, vdd, wd, 0, 45.0, seed)
    dI = clockfront.dac_table(hdr, net, vdd, wd, seed)
    vos, sign = clockfront.cmp_dc(hdr, net, vdd, wd, ref["vcm"], seed)
    off = 100.0 * vos / (2 * ref["apk"])
    s = clockfront.settle(hdr, net, vdd, wd, 45.0, seed, dI, vos, sign, known={0: ref})
    lsb = (dI[-1] - dI[0]) / 127            # the mean step over the whole range
    steps = np.diff(dI) / lsb
    return {"ref": ref, "dI": dI, "vos": vos, "sign": sign, "off": off, "settle": s, "lsb_a": lsb,
            "step_max": float(steps.max()), "step_min": float(steps.min()),
            "step_at": int(np.argmax(steps)) - 64}


def verify_walk(hdr, net, vdd, wd, seed, st: dict) -> tuple[list[dict], tuple[float, float], dict]:
    """The loop's end codes on transistors: long runs through the two codes the short runs found,
    moved by a code while the comparator in the clock front disagrees. Returns the last run's
    segments and the settling correction (long-run duty and mean of ck12p - ck12n minus the short
    runs', averaged over the segments) and the short runs at the last run's codes."""
    codes = [st["lo"]] if st["sat"] else [st["lo"], st["hi"]]
    for _ in range(4):
        ref = clockfront.duty_run(hdr, net, vdd, wd, codes[0], 45.0, seed)
        chk = verify(hdr, net, vdd, wd, codes, ref, seed)
        ups = [c["up"] for c in chk]
        # a tie beside the other code's expected decision is the flip itself
        if st["sat"] or ups in ([0, 1], [0, None], [None, 1], [None, None]):
            break
        if ups in ([1, 1], [1, None]):
            codes = [codes[0] - 1, codes[0]]
        elif ups in ([0, 0], [None, 0]):
            codes = [codes[1], codes[1] + 1]
        else:
            raise spice.SimError(f"seed {seed}: dcc_up {ups} at codes {codes}: the decision falls "
                                 "as the code rises (sign) or does not settle")
        if codes[0] < -64 or codes[1] > 63:
            raise spice.SimError(f"seed {seed}: the comparator's flip is outside the codes")
    else:
        raise spice.SimError(f"seed {seed}: the end codes moved four times on transistors")
    short = clockfront.duty_points(hdr, net, vdd, wd, [c["code"] for c in chk], 45.0, seed)
    corr = (float(np.mean([c["duty"] - short[c["code"]]["duty"] for c in chk])),
            float(np.mean([c["vmean"] - short[c["code"]]["vmean"] for c in chk])))
    return chk, corr, short


# ---------------------------------------------------------------------------------------------
# the RTL loop

def dcc_loop(up_table, wd, start: int = 0, delay_words: int = 0, wait_words: int | None = None,
             lock_n: int = 4) -> dict:
    """The RTL duty loop alone in Icarus on a table of dcc_up per signed code (up_table[c + 64]).

    dcc_up follows the code delay_words word-clock cycles after each change (the filter's delay);
    the loop waits wait_words cycles after each step (default 3 * delay_words + 2: the RTL's
    register is set to >= 3 tau by the sequencer's caller). Returns code, locked, sat and trace."""
    table = [int(u) for u in up_table]
    if len(table) != 128 or any(u not in (0, 1) for u in table):
        raise rtlsim.RtlError("up_table: 128 entries of 0 or 1, index code + 64")
    if not -64 <= start <= 63 or delay_words < 0:
        raise rtlsim.RtlError("start in -64..63, delay_words >= 0")
    if wait_words is None:
        wait_words = 3 * delay_words + 2
    wd = Path(wd).resolve()
    r, bdir = rtlsim.build("dcc_loop", wd)
    out = bdir / "dcc_run.json"
    cfg = bdir / "dcc_cfg.json"
    cfg.write_text(json.dumps({"up_table": table, "start": start, "delay_words": delay_words,
                               "wait_words": wait_words, "lock_n": lock_n}))
    res = rtlsim.run_json(r, "dcc_loop", bdir, "tb_dccrun",
                          {"SPRTX_DCC_CFG": str(cfg), "SPRTX_OUT": str(out)}, out)
    if set(res) != {"code", "locked", "sat", "trace"}:
        raise rtlsim.RtlError(f"tb_dccrun result keys {sorted(res)}")
    return res


def calibrate(hdr, net, vdd, wd, seeds, extra=None) -> dict:
    """The loop's calibration from 45 % on transistors, seed by seed, with the settling correction
    from the first seed's long runs (the bias line nb settles over about 6 ns once the clock runs,
    longer than a short run). extra(ex) submits more runs to the same pool and returns their future.
    Returns res (each seed's offset, DAC table and end codes), corr, chk, gap, s0 and extra's
    result."""
    with ThreadPoolExecutor(len(seeds) + 1) as ex:
        fex = extra(ex) if extra else None
        fseeds = {s: ex.submit(one_seed, hdr, net, vdd, wd, s) for s in seeds}
        res = {s: f.result() for s, f in fseeds.items()}
        got_extra = fex.result() if fex else None

    # the first seed on transistors: the comparator in the clock front at the end codes, long runs
    s0 = seeds[0]
    chk, corr, short0 = verify_walk(hdr, net, vdd, wd, s0, res[s0]["settle"])
    # every seed walked again with the short runs' duty moved by that settling correction
    with ThreadPoolExecutor(len(seeds)) as ex:
        futs = {s: ex.submit(clockfront.settle, hdr, net, vdd, wd, 45.0, s, res[s]["dI"],
                             res[s]["vos"], res[s]["sign"], res[s]["settle"]["known"], corr)
                for s in seeds}
        for s, f in futs.items():
            res[s]["settle"] = f.result()
    st0 = res[s0]["settle"]
    for c, v in short0.items():
        st0["known"].setdefault(c, v)
    got = [c["code"] for c in chk]
    # the comparator in the clock front decided 0 at chk[0] and 1 at chk[-1]: its threshold lies
    # between their means. gap: how far the .dc offset lies outside that interval (the in-circuit
    # decision differs from the .dc one by the filter's lag and the bias's settling); every seed's
    # decisions within the tolerance plus that gap count as either way
    gap = 0.0
    if not st0["sat"]:
        v_lo, v_hi = chk[0]["vmean"], chk[-1]["vmean"]
        gap = max(0.0, v_lo - res[s0]["vos"], res[s0]["vos"] - v_hi)
        if gap > GAP_MAX:
            raise spice.SimError(
                f"seed {s0}: the comparator in the clock front flips between {v_lo * 1e3:.3f} and "
                f"{v_hi * 1e3:.3f} mV, its .dc offset is {res[s0]['vos'] * 1e3:.3f} mV: the bench's "
                "reading of the comparator does not hold")
    # the first seed's end codes and duties are the long runs' own
    st0["lo"], st0["hi"] = got[0], got[-1]
    st0["duty_lo"] = chk[0]["duty"]
    st0["duty_hi"] = chk[-1]["duty"]
    # a seed whose end decision is within the tolerance may end a code further: that code counts too
    for s in seeds:
        st, r = res[s]["settle"], res[s]
        tol = 2 * r["ref"]["apk"] * TOL_PCT / 100 + gap
        st["also"] = []
        if st["sat"]:
            continue
        for c, n in ((st["lo"], st["lo"] - 1), (st["hi"], st["hi"] + 1)):
            if -64 <= n <= 63 and abs(st["known"][c]["vmean"] + corr[1] - r["vos"]) < tol:
                st["also"].append(n)
        # the first seed's tie at an end code: the loop may step past it, so the code beyond counts
        if s == s0:
            for c, n in ((chk[0], st["lo"] - 1), (chk[-1], st["hi"] + 1)):
                if c["up"] is None and -64 <= n <= 63 and n not in st["also"]:
                    st["also"].append(n)
        need = [c for c in st["also"] if c not in st["known"]]
        st["known"].update(clockfront.duty_points(hdr, net, vdd, wd, need, 45.0, s))
    # the loop may end on either code, so the error is the worse of the two (and of a third code
    # within the tolerance)
    for s in seeds:
        st = res[s]["settle"]
        k = st["known"]
        st["ends"] = [st["lo"]] if st["sat"] else [st["lo"], st["hi"]] + st["also"]
        duties = [st["duty_lo"], st["duty_hi"]] + [k[c]["duty"] + corr[0] for c in st["also"]]
        res[s]["err"] = max(abs(d - 50) for d in duties)
        res[s]["range_lo"] = k[-64]["duty"] + (0.0 if k[-64]["stopped"] else corr[0])
        res[s]["range_hi"] = k[63]["duty"] + (0.0 if k[63]["stopped"] else corr[0])
        res[s]["duty_per_lsb"] = (k[63]["duty"] - k[-64]["duty"]) / 127
    return {"res": res, "corr": corr, "chk": chk, "gap": gap, "s0": s0, "extra": got_extra}


def p(k, v):
    print(f"{k} = {v:.6g}", flush=True)


def start(sub: str):
    """The bench's CPU clock, the corner's header, the cells, vdd and the work folder."""
    hdr = spice.header()
    return spice.cpu_s(), hdr, spice.cells(), spice.param(hdr, "vdd"), spice.workdir(sub)


def main() -> int:
    t_start, hdr, net, vdd, wd = start("dcc")
    cal = calibrate(hdr, net, vdd, wd, SEEDS,
                    extra=lambda ex: ex.submit(clockfront.tau_run, hdr, net, vdd, wd))
    res, corr, chk, gap, s0, tau = (cal[k] for k in ("res", "corr", "chk", "gap", "s0", "extra"))
    st0 = res[s0]["settle"]

    p("tau_ns", tau["tau"] * 1e9)
    p("cmp_step_delay_ns", tau["up_delay"] * 1e9)
    p("filter_ripple_mv", tau["ripple_v"] * 1e3)
    p("tau_step_up_rises", tau["up_rises"])
    p("settle_corr_pct", corr[0])
    p("settle_corr_mv", corr[1] * 1e3)
    p("cmp_incircuit_gap_mv", gap * 1e3)
    for c in chk:
        tag = "lo" if c is chk[0] else "hi"
        p(f"verify_{tag}_code", c["code"])
        p(f"verify_{tag}_duty_pct", c["duty"])
        p(f"verify_{tag}_up", 0.5 if c["up"] is None else c["up"])     # 0.5: a tie
        p(f"verify_{tag}_mean_mv", c["vmean"] * 1e3)
    for s in SEEDS:
        r = res[s]
        st = r["settle"]
        p(f"seed{s}_offset_pct", r["off"])
        p(f"seed{s}_offset_mv", r["vos"] * 1e3)
        p(f"seed{s}_sign", r["sign"])
        p(f"seed{s}_swing_mv", r["ref"]["apk"] * 1e3)
        p(f"seed{s}_raw_pct", r["ref"]["duty"] + corr[0])
        p(f"seed{s}_range_lo_pct", r["range_lo"])
        p(f"seed{s}_range_hi_pct", r["range_hi"])
        p(f"seed{s}_clock_stops_at_rail",
          int(bool(st["known"][-64]["stopped"] or st["known"][63]["stopped"])))
        p(f"seed{s}_duty_per_lsb_pct", r["duty_per_lsb"])
        p(f"seed{s}_lsb_ua", r["lsb_a"] * 1e6)
        p(f"seed{s}_step_max_lsb", r["step_max"])
        p(f"seed{s}_step_min_lsb", r["step_min"])
        p(f"seed{s}_step_max_at_code", r["step_at"])
        p(f"seed{s}_code", st["lo"])
        p(f"seed{s}_code_hi", st["hi"])
        p(f"seed{s}_sat", int(st["sat"]))
        p(f"seed{s}_duty_lo_pct", st["duty_lo"])
        p(f"seed{s}_duty_hi_pct", st["duty_hi"])
        p(f"seed{s}_error_pct", r["err"])
        p(f"seed{s}_codes_within_tol", len(st["also"]))
        p(f"seed{s}_transients", st["runs"])
    p("duty_error_pct", max(res[s]["err"] for s in SEEDS))
    p("duty_error_raw_pct", max(abs(res[s]["ref"]["duty"] + corr[0] - 50) for s in SEEDS))

    # known answer (R8): 9 mV in series with inp moves the flip point by -9 mV
    r0 = res[s0]
    vka, _ = clockfront.cmp_dc(hdr, net, vdd, wd, r0["ref"]["vcm"], s0, ka_mv=KA_MV)
    shift = (vka - r0["vos"]) * 1e3
    p("ka_offset_shift_mv", shift)
    p("ka_offset_shift_pct", 100 * (vka - r0["vos"]) / (2 * r0["ref"]["apk"]))
    if abs(shift + KA_MV) > 0.3:
        raise spice.SimError(f"known answer: {KA_MV} mV at inp moved the offset by {shift:.3f} mV, "
                             f"expected {-KA_MV:.3f} mV")

    # the RTL loop (dcc_loop, Icarus) on seed 0's decisions per code, from 45 % and 55 %
    s55 = clockfront.settle(hdr, net, vdd, wd, 55.0, s0, r0["dI"], r0["vos"], r0["sign"], corr=corr)
    delay = int(np.ceil(3 * tau["tau"] / T_WORD))
    p("loop_delay_words", delay)
    for tag, s in (("45", st0), ("55", s55)):
        table = [s["up_of"](c) for c in range(-64, 64)]
        lp = dcc_loop(table, wd / f"rtl{tag}", start=0, delay_words=delay)
        c = int(lp["code"])
        c = c - 128 if c > 63 else c
        d = s["known"][c]["duty"] if c in s["known"] else \
            clockfront.duty_run(hdr, net, vdd, wd, c, float(tag), s0)["duty"]
        p(f"loop{tag}_code", c)
        p(f"loop{tag}_duty_pct", d + corr[0])
        p(f"loop{tag}_locked", int(bool(lp["locked"])))
        p(f"loop{tag}_sat", int(bool(lp["sat"])))
        p(f"loop{tag}_steps", len(lp["trace"]))
    p("cpu_s", spice.cpu_s() - t_start)
    return 0


# ---------------------------------------------------------------------------------------------
# the code held from a power-up calibration at another temperature

def held_main() -> int:
    t_start, hdr, net, vdd, wd = start("dcc_held")
    cal = calibrate(spice.at_temp(hdr, CAL_TEMP), net, vdd, wd / f"t{CAL_TEMP:g}", HELD_SEEDS)
    res, s0 = cal["res"], cal["s0"]
    ends = {s: res[s]["settle"]["ends"] for s in HELD_SEEDS}
    held = {}
    for temp in HELD_TEMPS:
        h, w = spice.at_temp(hdr, temp), wd / f"t{temp:g}"
        # each seed's end codes by short runs, moved by the settling correction of the first seed's
        # long run through its own end codes at this temperature
        with ThreadPoolExecutor(len(HELD_SEEDS)) as ex:
            futs = {s: ex.submit(clockfront.duty_points, h, net, vdd, w, ends[s], 45.0, s)
                    for s in HELD_SEEDS}
            short = {s: f.result() for s, f in futs.items()}
        chk = verify(h, net, vdd, w, ends[s0], short[s0][ends[s0][0]], s0)
        corr = float(np.mean([c["duty"] - short[s0][c["code"]]["duty"] for c in chk]))
        held[temp] = {"corr": corr,
                      "duty": {s: {c: short[s][c]["duty"] + corr for c in ends[s]} for s in HELD_SEEDS}}

    p("held_cal_temp_c", CAL_TEMP)
    p("settle_corr_pct", cal["corr"][0])
    for temp in HELD_TEMPS:
        p(f"held_{temp:g}c_settle_corr_pct", held[temp]["corr"])
    worst = {temp: 0.0 for temp in HELD_TEMPS}
    for s in HELD_SEEDS:
        r, st = res[s], res[s]["settle"]
        p(f"seed{s}_offset_pct", r["off"])
        p(f"seed{s}_raw_pct", r["ref"]["duty"] + cal["corr"][0])
        p(f"seed{s}_code", st["lo"])
        p(f"seed{s}_code_hi", st["hi"])
        p(f"seed{s}_sat", int(st["sat"]))
        p(f"seed{s}_codes_within_tol", len(st["also"]))
        p(f"seed{s}_cal_error_pct", r["err"])
        for temp in HELD_TEMPS:
            d = held[temp]["duty"][s]
            p(f"seed{s}_held_{temp:g}c_duty_lo_pct", d[st["lo"]])
            p(f"seed{s}_held_{temp:g}c_duty_hi_pct", d[st["hi"]])
            e = max(abs(v - 50) for v in d.values())
            p(f"seed{s}_held_{temp:g}c_error_pct", e)
            worst[temp] = max(worst[temp], e)
    p("duty_error_cal_pct", max(res[s]["err"] for s in HELD_SEEDS))
    p("duty_error_held_cold_pct", worst[min(HELD_TEMPS)])
    p("duty_error_held_hot_pct", worst[max(HELD_TEMPS)])
    p("duty_error_held_pct", max(worst.values()))
    p("cpu_s", spice.cpu_s() - t_start)
    return 0


if __name__ == "__main__":
    ap = argparse.ArgumentParser(description="the duty loop on transistors")
    ap.add_argument("--held", action="store_true",
                    help=f"calibrate at {CAL_TEMP:g} C, measure the held codes at {HELD_TEMPS} C")
    args = ap.parse_args()
    try:
        sys.exit(held_main() if args.held else main())
    except (spice.SimError, measure.MeasureError, mismatch.MismatchError) as e:
        print(f"dcc: {e}", file=sys.stderr)
        sys.exit(1)
