"""clockfront: the clock front on transistors, as several benches run it.

The select levels it gives tx_out, where the driver and emphasis benches begin, and the duty loop's
runs: duty per code, the DAC table, the comparator at DC and its filter's time constant, and the
code the loop settles to (the dcc, model and timing benches).
"""
from __future__ import annotations

import argparse
import os
import re
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import mismatch  # noqa: E402
import spice  # noqa: E402
import stimuli  # noqa: E402

CELLS = ("bias", "dcc", "dcc_dac", "ck_buf", "dcc_cmp")
CLOAD = 70e-15              # stand-in for the select net's other load (three select pairs), per side:
                            # 84 fF with ck12p high and 56 fF low at wire_out = 2, by .ac on tx_out at tt
CRLOAD = 21e-15             # stand-in for the retimer clock's load (nine latch clocks), per side:
                            # 28 and 15 fF the same way
T = stimuli.PER12
STEP = 1.0e-12              # largest time step of the clock transients: against 0.5 ps at ff every
                            # seed's duty per code (dcc bench) moved by at most 0.0001 % and
                            # duty_error by 0.002 % (0.5888 against 0.5908), at 65 % of the CPU time
NSKIP = 3                   # periods left for the clock path to settle from its operating point
NMEAS = 5                   # periods measured
PERIOD_TOL = 0.05           # a measured select period off 80 ps by more than this fails the run
SELECT_DUTY = stimuli.CKIN_DUTY  # the select levels: the specification's 45 % input, at dcc code 0
SELECT_CODE = 0
WORKERS = 2                 # ngspice runs at once (a bench's share of the machine)
LEVEL = spice.ROOT / "lane" / "clk_front.sp"
_SLOTS = threading.BoundedSemaphore(WORKERS)


def run(deck: str, wd: Path, name: str) -> str:
    """spice.run with at most WORKERS ngspice processes at once over all of the bench's threads."""
    with _SLOTS:
        return spice.run(deck, wd, name)


# ---- DECKS ----


def _text(x) -> str:
    """Header or netlist given as text or as a path."""
    if isinstance(x, Path) or (isinstance(x, str) and "\n" not in x and Path(x).is_file()):
        return Path(x).read_text()
    return x


def body(hdr, net, top: str, seed, prefix: str | dict = "") -> str:
    """Header, cells, the clock front's level text and the top lines; mismatched for a seed."""
    text = _text(hdr) + _text(net) + "\n" + LEVEL.read_text() + "\n" + top
    if seed is None:
        return text
    out = mismatch.apply(text, seed, CELLS, prefix=prefix)
    if mismatch.count_devices(out) < 10:
        raise spice.SimError("mismatch: too few devices rewritten")
    return out


def _bias() -> str:
    return "Xbias iref nb_ck nb_rt nb_pd nb_dac nb_dcc vdd vss bias\n"


def front_lines(code_lines: str, duty_in: float, vdd: float) -> str:
    return (stimuli.ideal_supplies(vdd) + _bias() + stimuli.clock_source(duty_in / 100.0) + code_lines
            + stimuli.clk_front("Xf")
            + f"Cl_p ck12p vss {CLOAD:.4g}\nCl_n ck12n vss {CLOAD:.4g}\n"
            + f"Cr_p ckr_p vss {CRLOAD:.4g}\nCr_n ckr_n vss {CRLOAD:.4g}\n")


def duty_run(hdr, net, vdd, wd: Path, code: int, duty_in: float, seed, step: float = STEP) -> dict:
    """One short transient at one code: ck12p duty, swing and common mode. Where a pulse is too
    narrow for the time step (measure.duty wants two samples a pulse: runt pulses of an extreme code
    at a slow corner), the run is made again at half the step, down to STEP / 4."""
    tstop = (NSKIP + NMEAS) * T
    deck = body(hdr, net, front_lines(stimuli.dcc_lines(code), duty_in, vdd)
                 + f".tran {step:.4g} {tstop:.6g} 0 {step:.4g}\n.control\nrun\n"
                   "write out.raw v(ck12p) v(ck12n)\n.endc\n.end\n", seed)
    sub = Path(wd) / f"s{seed}_d{duty_in:g}_c{code}"
    run(deck, sub, "duty")
    r = spice.read_raw(sub / "out.raw")
    t, vp, vn = r["time"], r.get("v(ck12p)"), r.get("v(ck12n)")
    if vp is None or vn is None:
        raise spice.SimError(f"{sub}: no ck12 waveform")
    vd = vp - vn
    t0 = NSKIP * T
    m = t >= t0
    stopped = 0
    try:
        d = measure.duty(t, vd, 0.0, t0=t0, t1=tstop, tstop=tstop)
    except measure.StepTooCoarse:
        if step / 2 < STEP / 4:
            raise
        return duty_run(hdr, net, vdd, wd, code, duty_in, seed, step / 2)
    except measure.MeasureError:
        # a clock that never crosses zero over the whole window (an extreme code at a slow corner,
        # its pulses swallowed on the way) is 0 % or 100 % duty, however close to zero its peaks
        # come (-6 mV at code -64 at ss with every wire load doubled); any other waveform that
        # gives no duty fails
        measure.check_wave(t, vd, start=t0, end=tstop, tstop=tstop, what=f"{sub} ck12")
        if np.max(vd[m]) < 0.0:
            d, stopped = 0.0, -1
        elif np.min(vd[m]) > 0.0:
            d, stopped = 100.0, 1
        else:
            raise
    hi, lo = np.percentile(vd[m], 99), np.percentile(vd[m], 1)
    return {"duty": d, "stopped": stopped, "apk": float((hi - lo) / 2),
            "vcm": float(np.mean((vp[m] + vn[m]) / 2)),
            "vmean": window_mean(t, vd, t0, tstop),
            "mp": float(np.mean(vp[m])), "mn": float(np.mean(vn[m]))}


def window_mean(t, v, a: float, b: float) -> float:
    """Time average of v over a..b (whole clock periods): what the comparator's filter keeps."""
    m = (t >= a) & (t <= b)
    if m.sum() < 20:
        raise spice.SimError("mean: too few samples in the window")
    return float(np.trapezoid(v[m], t[m]) / (t[m][-1] - t[m][0]))


def _pmap(fn, items):
    items = list(items)
    with ThreadPoolExecutor(max(1, len(items))) as ex:
        return list(ex.map(fn, items))


# ---- DUTY PER CODE, DAC TABLE, COMPARATOR ----
# hdr and net may be text or a path, wd is a work folder, and every device of CELLS gets the seed's
# mismatch. These use short transients without the settling correction, so at tt they read about
# 0.09 % low.

def duty_per_code(hdr, net, vdd, wd, codes, duty_in=45.0, seed=None) -> dict[int, float]:
    """ck12p duty (%) at the select buffer for each code: one transient a code."""
    return {c: r["duty"] for c, r in duty_points(hdr, net, vdd, wd, codes, duty_in, seed).items()}


def duty_points(hdr, net, vdd, wd, codes, duty_in, seed) -> dict[int, dict]:
    """One short transient a code: {code: duty, swing, means}."""
    codes = list(codes)
    res = _pmap(lambda c: duty_run(hdr, net, vdd, wd, c, duty_in, seed), codes)
    return dict(zip(codes, res))


def dac_table(hdr, net, vdd, wd, seed=None) -> np.ndarray:
    """I(in) - I(ip) sunk by the DAC (A) for codes -64..63 (index code + 64), settled.

    The dcc's stage 1 carries the DAC at its own operating point (inputs at the clock's common mode).
    Two runs: the deck's operating point at code 0 with the bias cell in it gives nb_ck, then one
    operating point a code with nb_ck held there. nb_ck ends on gates only, so the held level
    leaves out only how the gates' tunnelling current moves with the code, a negligible change, and
    the bias cell's loops stay out of Newton's matrix, which makes the runs much faster."""
    top = (stimuli.ideal_supplies(vdd) + "{bias}" + stimuli.dcc_lines(0)
           + f"Vcp ckin_p vss {stimuli.CKIN_VCM}\nVcn ckin_n vss {stimuli.CKIN_VCM}\n"
           + "Xdcc ckin_p ckin_n ip in d2p d2n nb_ck vdd vss dcc\n"
           + "Vmp ip ipd 0\nVmn in ind 0\n"
           + "Xdac dcc0 dcc1 dcc2 dcc3 dcc4 dcc5 dcc6 ipd ind nb_ck vdd vss dcc_dac\n")
    prefix = {"xdcc": "xf.xdcc", "xdac": "xf.xdac"}
    sub = Path(wd) / f"s{seed}_dac"
    # nb_ck at code 0 with the bias cell in the deck
    with _SLOTS:
        nb = spice.op_values(body(hdr, net, top.replace("{bias}", _bias()), seed, prefix),
                             ("nb_ck",), sub, "nb")["nb_ck"]
    # one operating point a code, all in one run. (A .dc sweep of a code variable and a transient
    # through the codes both stopped on "timestep too small" at a code change; KLU failed to converge
    # at some codes.)
    codes = np.arange(-64, 64)
    ctl = [".control"]
    for c in codes:
        for i, bit in enumerate(stimuli.dcc_bits(int(c))):
            ctl.append(f"alter vdcc{i} dc = {vdd * bit:.6g}")
        ctl.append("op")
        ctl.append(f"echo DACROW {c} $&vmp#branch $&vmn#branch")
        ctl.append("destroy all")
    ctl += [".endc", ".end"]
    deck = body(hdr, net, top.replace("{bias}", f"Vnb nb_ck vss dc {nb:.9g}\n")
                 + "\n".join(ctl) + "\n", seed, prefix)
    log = run(deck, sub, "dac")
    got = {}
    for m in re.finditer(r"^DACROW\s+(-?\d+)\s+(\S+)\s+(\S+)\s*$", log, re.MULTILINE):
        got[int(m.group(1))] = float(m.group(3)) - float(m.group(2))
    if sorted(got) != codes.tolist():
        raise spice.SimError(f"{sub}: DAC table has {len(got)} of 128 codes")
    vals = np.array([got[int(c)] for c in codes])
    rows = dict(zip(codes.tolist(), vals.tolist()))
    return np.array([rows[c] for c in range(-64, 64)])


def cmp_dc(hdr, net, vdd, wd, vcm: float, seed, ka_mv: float = 0.0) -> tuple[float, int]:
    """dcc_cmp alone at DC: (input difference where `up` crosses vdd/2, +1 if up rises with it).

    ka_mv > 0 puts a source of that many mV in series with inp (the known answer)."""
    top = (f"Vsup vdd 0 {vdd}\nVss vss 0 0\nVref vref 0 {vdd}\nIref vref iref {stimuli.IREF}\n"
           + _bias()
           + f"Vcm cm vss {vcm:.6g}\nEp pp cm vd 0 0.5\nEn nn cm vd 0 -0.5\nVd vd 0 0\n"
           + (f"Vka inp pp {ka_mv * 1e-3:.6g}\n" if ka_mv else "Rka inp pp 1m\n")
           + "Rkb inn nn 1m\n"
           + "Xcmp inp inn up nb_ck vdd vss dcc_cmp\n"
           + ".dc Vd -0.06 0.06 0.0002\n.control\nrun\nwrite out.raw v(up) v(vd)\n.endc\n.end\n")
    deck = body(hdr, net, top, seed, prefix={"xcmp": "xf.xcmp"})
    sub = Path(wd) / f"s{seed}_cmpdc{'_ka' if ka_mv else ''}"
    run(deck, sub, "cmpdc")
    r = spice.read_raw(sub / "out.raw")
    x, up = r.get("v(vd)"), r.get("v(up)")
    if x is None or up is None or len(x) < 500:
        raise spice.SimError(f"{sub}: no .dc sweep of up")
    hi = up > vdd / 2
    k = np.flatnonzero(hi[1:] != hi[:-1])
    if len(k) != 1:
        raise spice.SimError(f"{sub}: up crosses vdd/2 {len(k)} times in +-60 mV (no single decision)")
    i = int(k[0])
    xc = x[i] + (vdd / 2 - up[i]) * (x[i + 1] - x[i]) / (up[i + 1] - up[i])
    return float(xc), (1 if hi[i + 1] else -1)


def cmp_offset_pct(hdr, net, vdd, wd, seed=None) -> float:
    """The comparator's offset as duty (%): Voffset / (2 x ck12's differential peak swing) x 100.

    The swing and common mode come from one transient of the clock front at code 0."""
    ref = duty_run(hdr, net, vdd, wd, 0, 45.0, seed)
    vos, _ = cmp_dc(hdr, net, vdd, wd, ref["vcm"], seed)
    return 100.0 * vos / (2 * ref["apk"])


def _tau_deck(hdr, net, vdd, t_step: float, tstop: float) -> str:
    """dcc_cmp alone on ideal ck12 clocks whose duty steps from 45 % to 55 % at t_step."""
    hi, lo, tr = vdd, vdd - 0.35, 10e-12
    pts_p, pts_n = [], []
    n = int(tstop / T) + 1
    for k in range(n):
        d = 0.45 if k * T < t_step else 0.55
        t0 = k * T
        t1 = t0 + d * T
        pts = ((t0, lo), (t0 + tr, hi), (t1, hi), (t1 + tr, lo))
        if k == 0:
            # start at the 45 % clock's mean, so that the filter starts near its settled point
            pts = ((0.0, lo + 0.45 * (hi - lo)), (t0 + tr, hi), (t1, hi), (t1 + tr, lo))
        for (ta, va) in pts:
            pts_p.append(f"{ta:.5e} {va:.4g}")
            pts_n.append(f"{ta:.5e} {hi + lo - va:.4g}")
    top = (f"Vsup vdd 0 {vdd}\nVss vss 0 0\nVref vref 0 {vdd}\nIref vref iref {stimuli.IREF}\n"
           + _bias()
           + "Vp inp 0 pwl(" + " ".join(pts_p) + ")\n"
           + "Vn inn 0 pwl(" + " ".join(pts_n) + ")\n"
           + "Xcmp inp inn up nb_ck vdd vss dcc_cmp\n"
           + f".tran 1p {tstop:.4g} 0 2p\n.control\nrun\nwrite out.raw v(xcmp.fp) v(xcmp.fn) v(up)\n"
             ".endc\n.end\n")
    return body(hdr, net, top, None)


def cmp_tau_s(hdr, net, vdd, wd) -> float:
    """The filter's time constant (s): from a 45 -> 55 % duty step, the time to 63 % of the change of
    fp - fn (the period-averaged filter output), nominal devices."""
    return tau_run(hdr, net, vdd, wd)["tau"]


def tau_run(hdr, net, vdd, wd) -> dict:
    t_step, tstop = 2e-9, 10e-9
    sub = Path(wd) / "tau"
    run(_tau_deck(_text(hdr), _text(net), vdd, t_step, tstop), sub, "tau")
    r = spice.read_raw(sub / "out.raw")
    t = r["time"]
    spice.require_end(t, tstop)
    fp, fn, up = r.get("v(xcmp.fp)"), r.get("v(xcmp.fn)"), r.get("v(up)")
    if fp is None or fn is None or up is None:
        raise spice.SimError(f"{sub}: no filter waveform")
    # average over whole periods to take the ripple out
    edges = np.arange(0.0, tstop - T / 2, T)
    tg = np.linspace(0, tstop, int(tstop / 0.25e-12) + 1)
    v = np.interp(tg, t, fp - fn)
    avg = np.array([v[(tg >= a) & (tg < a + T)].mean() for a in edges])
    tc = edges + T / 2
    before = avg[(tc > t_step - 0.6e-9) & (tc < t_step)].mean()
    after = avg[tc > tstop - 1.0e-9].mean()
    if not abs(after - before) > 0.02:
        raise spice.SimError(f"{sub}: filter output moved {after - before:.4g} V on a 10 % duty step")
    sgn = 1.0 if after > before else -1.0
    target = before + 0.632 * (after - before)
    k = np.flatnonzero((tc > t_step) & (sgn * avg >= sgn * target))
    if len(k) == 0:
        raise spice.SimError(f"{sub}: filter never reached 63 %")
    i = int(k[0])
    tx = tc[i - 1] + (target - avg[i - 1]) * (tc[i] - tc[i - 1]) / (avg[i] - avg[i - 1])
    # the comparator's own decision after the step (0 -> 1, or 1 -> 0 with the sign inverted)
    uh = up > vdd / 2
    u0 = uh[(t > t_step - 0.5e-9) & (t < t_step)]
    if u0.size == 0 or u0.min() != u0.max() or uh[-1] == u0[0]:
        raise spice.SimError(f"{sub}: up did not change once after the 45 -> 55 % step")
    j = np.flatnonzero((t > t_step) & (uh != u0[0]))
    ripple = float(np.ptp(v[tg > tstop - 1.0e-9]))
    return {"tau": float(tx - t_step), "up_delay": float(t[j[0]] - t_step), "ripple_v": ripple,
            "swing_v": float(after - before), "up_rises": int(uh[-1])}


# ---- THE LOOP'S SETTLED CODE ----


def _interp(dI: np.ndarray, known: dict[int, dict], key: str) -> np.ndarray:
    """known[code][key] for every code (index code + 64) through the measured points, linear in the
    DAC current."""
    cs = sorted(known, key=lambda c: dI[c + 64])
    x = np.array([dI[c + 64] for c in cs])
    y = np.array([known[c][key] for c in cs])
    return np.interp(dI, x, y, left=None, right=None)


def walk(up_of, start: int = 0, max_steps: int = 400) -> tuple[int, int, bool]:
    """The loop's rule on a decision per code: up = 1 steps the code down. Returns (lo, hi, sat):
    the two codes it dithers between (up(lo) = 0, up(hi) = 1, hi = lo + 1), or a rail twice."""
    c = start
    for _ in range(max_steps):
        u = up_of(c)
        n = c - 1 if u else c + 1
        if n < -64 or n > 63:
            return c, c, True
        if up_of(n) != u:
            lo, hi = (n, c) if u else (c, n)
            return lo, hi, False
        c = n
    raise spice.SimError("walk: no end in 400 steps")


def settle(hdr, net, vdd, wd, duty_in, seed, dI, vos, sign, known=None, corr=(0.0, 0.0)) -> dict:
    """The codes the loop ends on and their measured duty. The comparator decides on the mean of
    ck12p - ck12n (its filter's output) against its .dc offset vos, with its sign: the mean per code
    is interpolated through the measured points (linear in the DAC current), the loop's rule is
    walked on those decisions, and transients replace the interpolation until both end codes are
    measured. Codes -64, 0 and 63 are always run (the range and the raw error). With an inverted
    sign the walk runs to a rail. corr = (duty %, mean V) added to every short transient (the bias
    network's settling, measured on seed 0 by long runs)."""
    known = dict(known or {})
    need = [c for c in (-64, 0, 63) if c not in known]
    known.update(duty_points(hdr, net, vdd, wd, need, duty_in, seed))
    for _ in range(12):
        v = _interp(dI, known, "vmean") + corr[1]
        up_of = lambda c: int((v[c + 64] > vos) == (sign > 0))  # noqa: E731
        lo, hi, sat = walk(up_of)
        need = [c for c in {lo, hi} if c not in known]
        if not need:
            return {"lo": lo, "hi": hi, "sat": sat, "duty_lo": known[lo]["duty"] + corr[0],
                    "duty_hi": known[hi]["duty"] + corr[0], "known": known, "up_of": up_of,
                    "runs": len(known), "corr": corr}
        known.update(duty_points(hdr, net, vdd, wd, need, duty_in, seed))
    raise spice.SimError("settle: the end codes did not converge in 12 rounds")


def flip_code(hdr, net, vdd, wd, duty_in=45.0, seed=None) -> tuple[int, dict[int, float]]:
    """The code the loop settles to (the last code with up = 0, next to the flip) and the duty of
    every code measured on the way (short transients)."""
    code, table, _ = flip_code_offset(hdr, net, vdd, wd, duty_in, seed)
    return code, table


def flip_code_offset(hdr, net, vdd, wd, duty_in=45.0, seed=None) -> tuple[int, dict[int, float], float]:
    """flip_code and, from the same code-0 transient and comparator .dc, the comparator's offset as
    duty (%) that cmp_offset_pct gives at that input duty: one run of each instead of two."""
    hdr, net = _text(hdr), _text(net)
    ref = duty_run(hdr, net, vdd, wd, 0, duty_in, seed)
    vos, sign = cmp_dc(hdr, net, vdd, wd, ref["vcm"], seed)
    dI = dac_table(hdr, net, vdd, wd, seed)
    s = settle(hdr, net, vdd, wd, duty_in, seed, dI, vos, sign, known={0: ref})
    return (s["lo"], {c: r["duty"] for c, r in s["known"].items()},
            100.0 * vos / (2 * ref["apk"]))


# ---- SELECT LEVELS ----


def front_deck(hdr: str, net: str, vdd: float) -> str:
    tstop = (NSKIP + NMEAS) * T
    return (hdr + net + "\n" + spice.level_text("clk_front") + spice.level_text("tx_out")
            + stimuli.ideal_supplies(vdd)
            + "Xbias iref nb_ck nb_rt nb_pd nb_dac nb_dcc vdd vss bias\n"
            + stimuli.clock_source(SELECT_DUTY) + stimuli.dcc_lines(SELECT_CODE)
            + stimuli.clk_front("Xf")
            + "* the retimer's clock (its own buffer off the taper stage): its nine latch clocks\n"
            + f"Crt_p ckr_p vss {CRLOAD:.4g}\nCrt_n ckr_n vss {CRLOAD:.4g}\n"
            + "* tx_out at the nominal preset, static streams, the ideal far-end load\n"
            + stimuli.tap_lines(stimuli.NOMINAL) + stimuli.stream_sources({"main_e": 1})
            + stimuli.ideal_load()
            + f"Xdut {stimuli.TX_OUT_PORTS} tx_out\n"
            + f".tran {STEP:.4g} {tstop:.6g} 0 {STEP:.4g}\n.control\nrun\n"
              "write out.raw v(ck12p) v(ck12n)\n.endc\n.end\n")


def select_levels(t, vp, vn, t0: float, tstop: float) -> dict:
    """The four select levels from ck12p/ck12n: medians at the middles of the measured halves."""
    t, vp = measure.check_wave(t, vp, start=t0, end=tstop, tstop=tstop, max_step=2 * STEP,
                               what="ck12p")
    _, vn = measure.check_wave(t, vn, start=t0, end=tstop, tstop=tstop, what="ck12n")
    rise, fall = measure.crossings(t, vp - vn)
    edges = sorted([(x, 1) for x in rise if x >= t0] + [(x, 0) for x in fall if x >= t0])
    kinds = [k for _, k in edges]
    if any(a == b for a, b in zip(kinds, kinds[1:])):
        raise measure.MeasureError("ck12: crossings of ck12p - ck12n do not alternate")
    for k in (0, 1):
        tk = np.array([x for x, kk in edges if kk == k])
        if tk.size < NMEAS or np.any(np.abs(np.diff(tk) / T - 1) > PERIOD_TOL):
            raise measure.MeasureError(f"ck12: {tk.size} {'rising' if k else 'falling'} crossings "
                                       f"in the last {NMEAS} periods, periods "
                                       f"{np.round(np.diff(tk) * 1e12, 1).tolist()} ps")
    hi, lo = [], []
    for (a, k), (b, _) in zip(edges, edges[1:]):
        mid = (a + b) / 2
        (hi if k == 1 else lo).append((np.interp(mid, t, vp), np.interp(mid, t, vn)))
    if len(hi) < NMEAS - 1 or len(lo) < NMEAS - 1:
        raise measure.MeasureError(f"ck12: {len(hi)} high and {len(lo)} low halves measured")
    hi, lo = np.array(hi), np.array(lo)
    lv = {"e_p": float(np.median(hi[:, 0])), "e_n": float(np.median(hi[:, 1])),
          "o_p": float(np.median(lo[:, 0])), "o_n": float(np.median(lo[:, 1]))}
    if not (lv["e_p"] > lv["e_n"] and lv["o_n"] > lv["o_p"]):
        raise measure.MeasureError(f"ck12: levels do not select the slots: {lv}")
    return lv


def front_run(hdr: str, net: str, vdd: float, wd: Path) -> dict:
    raw = wd / "out.raw"
    spice.run(front_deck(hdr, net, vdd), wd, "ck12")
    r = spice.read_raw(raw)
    tstop = (NSKIP + NMEAS) * T
    if "v(ck12p)" not in r or "v(ck12n)" not in r:
        raise spice.SimError(f"{raw}: no ck12 waveform")
    spice.require_end(r["time"], tstop, "ck12 run")
    return select_levels(r["time"], r["v(ck12p)"], r["v(ck12n)"], NSKIP * T, tstop)


def select_figures(lv: dict) -> list:
    """The select levels a bench ran with: the lower high, the higher low, the swing between."""
    hi = min(lv["e_p"], lv["o_n"])
    lo = max(lv["o_p"], lv["e_n"])
    figs = [("ck12_high_v", hi, "{:.4f}"), ("ck12_low_v", lo, "{:.4f}"),
            ("ck12_swing_mv", (hi - lo) * 1e3, "{:.1f}")]
    return figs + [(f"ck12_{k}_v", v, "{:.4f}") for k, v in lv.items()]


def parser(description: str) -> argparse.ArgumentParser:
    ap = argparse.ArgumentParser(description=description)
    ap.add_argument("--corner", choices=("tt", "ss", "ff"))
    ap.add_argument("--wire", type=float, help="wire load factor (also wire_out unless given)")
    ap.add_argument("--wire-out", type=float)
    return ap


def start(bench: str, a: argparse.Namespace) -> dict | None:
    """The corner, its header, cells and vdd, and the clock front's select levels there: where the
    driver and emphasis benches begin. None where --corner contradicts signoff's corner."""
    corner = a.corner or spice.corner_name()
    over = spice.load_overrides(a.wire, a.wire_out)
    if a.corner and os.environ.get("SIGNOFF_HEADER") and a.corner != spice.corner_name():
        print(f"{bench}: --corner {a.corner} contradicts SIGNOFF_CORNER", file=sys.stderr)
        return None
    p = spice.corner_params(corner, **over)
    tag = f"{corner}_w{float(p['wire']):g}_{float(p['wire_out']):g}"
    hdr = spice.header(corner, **over)
    net = spice.cells()
    vdd = spice.param(hdr, "vdd")
    spice.need_cells(net, CELLS, "the clock front (the select levels, lane review L4)")
    lv = front_run(hdr, net, vdd, spice.workdir(f"{bench}/{tag}/ck12"))
    return {"corner": corner, "p": p, "tag": tag, "hdr": hdr, "net": net, "vdd": vdd, "lv": lv}
