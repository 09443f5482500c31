"""dcc: the duty loop on transistors over fixed mismatch seeds, with its comparator, filter and DAC.

Prints duty_error_pct (worst distance from 50 % at the codes the loop ends on, 45 % in) and
duty_error_raw_pct (the same at code 0), both in %, with each seed's offset, DAC steps in LSB and
range, tau_ns, the settling correction, the known answer's shift (ka_offset_shift_mv) and the RTL
loop's end codes from 45 % and 55 % in. The model, lane and timing benches import duty_per_code,
flip_code, flip_code_offset, cmp_offset_pct and cmp_tau_s.

    python3 bench/dcc.py            (the corner is signoff's, else $SPRTX_CORNER or tt)
"""
from __future__ import annotations

import json
import re
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import mismatch  # noqa: E402
import rtlsim  # noqa: E402
import spice  # noqa: E402
import stimuli  # noqa: E402

CELLS = ("bias", "dcc", "dcc_dac", "ck_buf", "dcc_cmp")
SEEDS = (0, 1, 2, 3, 4)     # fixed mismatch seeds; seed 0 also carries the once-a-corner checks
CLOAD = 70e-15              # stand-in for the select net's other load (three select pairs), per side:
                            # 84 fF with ck12p high and 56 fF low at wire_out = 2, by .ac on tx_out at tt
CRLOAD = 21e-15             # stand-in for the retimer clock's load (nine latch clocks), per side:
                            # 28 and 15 fF the same way
T = stimuli.PER12
STEP = 1.0e-12              # largest time step of the duty transients: against 0.5 ps at ff every
                            # seed's duty per code moved by at most 0.0001 % and duty_error by
                            # 0.002 % (0.5888 against 0.5908), at 65 % of the CPU time
NSKIP = 3                   # periods left for the clock path to settle from its operating point
NMEAS = 5                   # periods measured
WORKERS = 2                 # ngspice runs at once (the bench's share of the machine)
LEVEL = spice.ROOT / "lane" / "clk_front.sp"
TOL_PCT = 0.05              # a decision this close to the comparator's offset (duty %) may go either way
GAP_MAX = 2e-3              # largest in-circuit vs .dc threshold difference the bench accepts (V)
KA_MV = 9.0                 # known answer: a 9 mV source at the comparator's input
T_WORD = 2 * stimuli.WORD16  # the duty loop's clock, ckword (781.25 MHz)
_SLOTS = threading.BoundedSemaphore(WORKERS)


def _run(deck: str, wd: Path, name: str) -> str:
    """spice.run with at most WORKERS ngspice processes at once over all of the bench's threads."""
    with _SLOTS:
        return spice.run(deck, wd, name)


# ---------------------------------------------------------------------------------------------
# decks

def _text(x) -> str:
    """Header or netlist given as text or as a path."""
    if isinstance(x, Path) or (isinstance(x, str) and "\n" not in x and Path(x).is_file()):
        return Path(x).read_text()
    return x


def _param(hdr: str, name: str) -> float:
    m = re.search(rf"^\s*\.param\s+{name}\s*=\s*([-+0-9.eE]+)", hdr, re.MULTILINE | re.IGNORECASE)
    if not m:
        raise spice.SimError(f"corner header has no .param {name}")
    return float(m.group(1))


def _body(hdr, net, top: str, seed, prefix: str | dict = "") -> str:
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


def _front(code_lines: str, duty_in: float, vdd: float) -> str:
    return (stimuli.ideal_supplies(vdd) + _bias() + stimuli.clock_source(duty_in / 100.0) + code_lines
            + stimuli.clk_front("Xf")
            + f"Cl_p ck12p vss {CLOAD:.4g}\nCl_n ck12n vss {CLOAD:.4g}\n"
            + f"Cr_p ckr_p vss {CRLOAD:.4g}\nCr_n ckr_n vss {CRLOAD:.4g}\n")


def _duty_run(hdr, net, vdd, wd: Path, code: int, duty_in: float, seed, step: float = STEP) -> dict:
    """One short transient at one code: ck12p duty, swing and common mode. Where a pulse is too
    narrow for the time step (measure.duty wants two samples a pulse: runt pulses of an extreme code
    at a slow corner), the run is made again at half the step, down to STEP / 4."""
    tstop = (NSKIP + NMEAS) * T
    deck = _body(hdr, net, _front(stimuli.dcc_lines(code), duty_in, vdd)
                 + f".tran {step:.4g} {tstop:.6g} 0 {step:.4g}\n.control\nrun\n"
                   "write out.raw v(ck12p) v(ck12n)\n.endc\n.end\n", seed)
    sub = Path(wd) / f"s{seed}_d{duty_in:g}_c{code}"
    _run(deck, sub, "duty")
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
        return _duty_run(hdr, net, vdd, wd, code, duty_in, seed, step / 2)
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
            "vmean": _mean(t, vd, t0, tstop),
            "mp": float(np.mean(vp[m])), "mn": float(np.mean(vn[m]))}


def _mean(t, v, a: float, b: float) -> float:
    """Time average of v over a..b (whole clock periods): what the comparator's filter keeps."""
    m = (t >= a) & (t <= b)
    if m.sum() < 20:
        raise spice.SimError("mean: too few samples in the window")
    return float(np.trapezoid(v[m], t[m]) / (t[m][-1] - t[m][0]))


def _pmap(fn, items):
    items = list(items)
    with ThreadPoolExecutor(max(1, len(items))) as ex:
        return list(ex.map(fn, items))


# ---------------------------------------------------------------------------------------------
# the importable measurements
# hdr and net may be text or a path, wd is a work folder, and every device of CELLS gets the seed's
# mismatch. These use short transients without the settling correction, so at tt they read about
# 0.09 % low.

def duty_per_code(hdr, net, vdd, wd, codes, duty_in=45.0, seed=None) -> dict[int, float]:
    """ck12p duty (%) at the select buffer for each code: one transient a code."""
    return {c: r["duty"] for c, r in _points(hdr, net, vdd, wd, codes, duty_in, seed).items()}


def _points(hdr, net, vdd, wd, codes, duty_in, seed) -> dict[int, dict]:
    """One short transient a code: {code: duty, swing, means}."""
    codes = list(codes)
    res = _pmap(lambda c: _duty_run(hdr, net, vdd, wd, c, duty_in, seed), codes)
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
        nb = spice.op_values(_body(hdr, net, top.replace("{bias}", _bias()), seed, prefix),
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
    deck = _body(hdr, net, top.replace("{bias}", f"Vnb nb_ck vss dc {nb:.9g}\n")
                 + "\n".join(ctl) + "\n", seed, prefix)
    log = _run(deck, sub, "dac")
    got = {}
    for m in re.finditer(r"^DACROW\s+(-?\d+)\s+(\S+)\s+(\S+)\s*$", log, re.MULTILINE):
        got[int(m.group(1))] = float(m.group(3)) - float(m.group(2))
    if sorted(got) != codes.tolist():
        raise spice.SimError(f"{sub}: DAC table has {len(got)} of 128 codes")
    vals = np.array([got[int(c)] for c in codes])
    rows = dict(zip(codes.tolist(), vals.tolist()))
    return np.array([rows[c] for c in range(-64, 64)])


def _cmp_dc(hdr, net, vdd, wd, vcm: float, seed, ka_mv: float = 0.0) -> tuple[float, int]:
    """dcc_cmp alone at DC: (input difference where `up` crosses vdd/2, +1 if up rises with it).

    ka_mv > 0 puts a source of that many mV in series with inp (the known answer)."""
    top = (f"Vsup vdd 0 {vdd}\nVss vss 0 0\nVref vref 0 {vdd}\nIref vref iref {stimuli.IREF}\n"
           + _bias()
           + f"Vcm cm vss {vcm:.6g}\nEp pp cm vd 0 0.5\nEn nn cm vd 0 -0.5\nVd vd 0 0\n"
           + (f"Vka inp pp {ka_mv * 1e-3:.6g}\n" if ka_mv else "Rka inp pp 1m\n")
           + "Rkb inn nn 1m\n"
           + "Xcmp inp inn up nb_ck vdd vss dcc_cmp\n"
           + ".dc Vd -0.06 0.06 0.0002\n.control\nrun\nwrite out.raw v(up) v(vd)\n.endc\n.end\n")
    deck = _body(hdr, net, top, seed, prefix={"xcmp": "xf.xcmp"})
    sub = Path(wd) / f"s{seed}_cmpdc{'_ka' if ka_mv else ''}"
    _run(deck, sub, "cmpdc")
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
    ref = _duty_run(hdr, net, vdd, wd, 0, 45.0, seed)
    vos, _ = _cmp_dc(hdr, net, vdd, wd, ref["vcm"], seed)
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
    return _body(hdr, net, top, None)


def cmp_tau_s(hdr, net, vdd, wd) -> float:
    """The filter's time constant (s): from a 45 -> 55 % duty step, the time to 63 % of the change of
    fp - fn (the period-averaged filter output), nominal devices."""
    return _tau(hdr, net, vdd, wd)["tau"]


def _tau(hdr, net, vdd, wd) -> dict:
    t_step, tstop = 2e-9, 10e-9
    sub = Path(wd) / "tau"
    _run(_tau_deck(_text(hdr), _text(net), vdd, t_step, tstop), sub, "tau")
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


# ---------------------------------------------------------------------------------------------
# the loop's settled code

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
    known.update(_points(hdr, net, vdd, wd, need, duty_in, seed))
    for _ in range(12):
        v = _interp(dI, known, "vmean") + corr[1]
        up_of = lambda c: int((v[c + 64] > vos) == (sign > 0))  # noqa: E731
        lo, hi, sat = walk(up_of)
        need = [c for c in {lo, hi} if c not in known]
        if not need:
            return {"lo": lo, "hi": hi, "sat": sat, "duty_lo": known[lo]["duty"] + corr[0],
                    "duty_hi": known[hi]["duty"] + corr[0], "known": known, "up_of": up_of,
                    "runs": len(known), "corr": corr}
        known.update(_points(hdr, net, vdd, wd, need, duty_in, seed))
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
    ref = _duty_run(hdr, net, vdd, wd, 0, duty_in, seed)
    vos, sign = _cmp_dc(hdr, net, vdd, wd, ref["vcm"], seed)
    dI = dac_table(hdr, net, vdd, wd, seed)
    s = settle(hdr, net, vdd, wd, duty_in, seed, dI, vos, sign, known={0: ref})
    return (s["lo"], {c: r["duty"] for c, r in s["known"].items()},
            100.0 * vos / (2 * ref["apk"]))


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
    deck = _body(hdr, net, _front(lines, duty_in, vdd) + ic
                 + f".tran {STEP:.4g} {tstop:.6g} 0 {STEP:.4g}\n.control\nrun\n"
                   "write out.raw v(ck12p) v(ck12n) v(dcc_up) v(xf.xcmp.fp) v(xf.xcmp.fn)\n.endc\n.end\n",
                 seed)
    sub = Path(wd) / f"s{seed}_verify_d{duty_in:g}"
    _run(deck, sub, "verify")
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
        out.append({"code": c, "duty": d, "vmean": _mean(t, vd, b - 12 * T, b - T),
                    "up": None if tie else int(u_end[-1] > vdd / 2)})
    return out


# ---------------------------------------------------------------------------------------------
# the bench

def one_seed(hdr, net, vdd, wd, seed) -> dict:
    ref = _duty_run(hdr, net, vdd, wd, 0, 45.0, seed)
    dI = dac_table(hdr, net, vdd, wd, seed)
    vos, sign = _cmp_dc(hdr, net, vdd, wd, ref["vcm"], seed)
    off = 100.0 * vos / (2 * ref["apk"])
    s = settle(hdr, net, vdd, wd, 45.0, seed, dI, vos, sign, known={0: ref})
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
        chk = verify(hdr, net, vdd, wd, codes, _duty_run(hdr, net, vdd, wd, codes[0], 45.0, seed),
                     seed)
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
    short = _points(hdr, net, vdd, wd, [c["code"] for c in chk], 45.0, seed)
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


def main() -> int:
    t_start = spice.cpu_s()
    hdr = spice.header()
    net = spice.cells()
    vdd = _param(hdr, "vdd")
    wd = spice.workdir("dcc")

    def p(k, v):
        print(f"{k} = {v:.6g}", flush=True)

    with ThreadPoolExecutor(len(SEEDS) + 1) as ex:
        ftau = ex.submit(_tau, hdr, net, vdd, wd)
        fseeds = {s: ex.submit(one_seed, hdr, net, vdd, wd, s) for s in SEEDS}
        tau = ftau.result()
        res = {s: f.result() for s, f in fseeds.items()}

    # seed 0 on transistors: the comparator in the clock front at the end codes, long runs
    s0 = SEEDS[0]
    chk, corr, short0 = verify_walk(hdr, net, vdd, wd, s0, res[s0]["settle"])
    # every seed walked again with the short runs' duty moved by that settling correction: the bias
    # line nb settles over about 6 ns once the clock runs, longer than a short run
    with ThreadPoolExecutor(len(SEEDS)) as ex:
        futs = {s: ex.submit(settle, hdr, net, vdd, wd, 45.0, s, res[s]["dI"], res[s]["vos"],
                             res[s]["sign"], res[s]["settle"]["known"], corr) for s in SEEDS}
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
    # seed 0's end codes and duties are the long runs' own
    st0["lo"], st0["hi"] = got[0], got[-1]
    st0["duty_lo"] = chk[0]["duty"]
    st0["duty_hi"] = chk[-1]["duty"]
    # a seed whose end decision is within the tolerance may end a code further: that code counts too
    for s in SEEDS:
        st, r = res[s]["settle"], res[s]
        tol = 2 * r["ref"]["apk"] * TOL_PCT / 100 + gap
        st["also"] = []
        if st["sat"]:
            continue
        for c, n in ((st["lo"], st["lo"] - 1), (st["hi"], st["hi"] + 1)):
            if -64 <= n <= 63 and abs(st["known"][c]["vmean"] + corr[1] - r["vos"]) < tol:
                st["also"].append(n)
        # seed 0's tie at an end code: the loop may step past it, so the code beyond counts too
        if s == s0:
            for c, n in ((chk[0], st["lo"] - 1), (chk[-1], st["hi"] + 1)):
                if c["up"] is None and -64 <= n <= 63 and n not in st["also"]:
                    st["also"].append(n)
        need = [c for c in st["also"] if c not in st["known"]]
        st["known"].update(_points(hdr, net, vdd, wd, need, 45.0, s))
    # the loop may end on either code, so the error is the worse of the two (and of a third code
    # within the tolerance)
    for s in SEEDS:
        st = res[s]["settle"]
        k = st["known"]
        ends = [st["duty_lo"], st["duty_hi"]] + [k[c]["duty"] + corr[0] for c in st["also"]]
        res[s]["err"] = max(abs(d - 50) for d in ends)
        res[s]["range_lo"] = k[-64]["duty"] + (0.0 if k[-64]["stopped"] else corr[0])
        res[s]["range_hi"] = k[63]["duty"] + (0.0 if k[63]["stopped"] else corr[0])
        res[s]["duty_per_lsb"] = (k[63]["duty"] - k[-64]["duty"]) / 127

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
    vka, _ = _cmp_dc(hdr, net, vdd, wd, r0["ref"]["vcm"], s0, ka_mv=KA_MV)
    shift = (vka - r0["vos"]) * 1e3
    p("ka_offset_shift_mv", shift)
    p("ka_offset_shift_pct", 100 * (vka - r0["vos"]) / (2 * r0["ref"]["apk"]))
    if abs(shift + KA_MV) > 0.3:
        raise spice.SimError(f"known answer: {KA_MV} mV at inp moved the offset by {shift:.3f} mV, "
                             f"expected {-KA_MV:.3f} mV")

    # the RTL loop (dcc_loop, Icarus) on seed 0's decisions per code, from 45 % and 55 %
    s55 = settle(hdr, net, vdd, wd, 55.0, s0, r0["dI"], r0["vos"], r0["sign"], corr=corr)
    delay = int(np.ceil(3 * tau["tau"] / T_WORD))
    p("loop_delay_words", delay)
    for tag, s in (("45", st0), ("55", s55)):
        table = [s["up_of"](c) for c in range(-64, 64)]
        lp = dcc_loop(table, wd / f"rtl{tag}", start=0, delay_words=delay)
        c = int(lp["code"])
        c = c - 128 if c > 63 else c
        d = s["known"][c]["duty"] if c in s["known"] else \
            _duty_run(hdr, net, vdd, wd, c, float(tag), s0)["duty"]
        p(f"loop{tag}_code", c)
        p(f"loop{tag}_duty_pct", d + corr[0])
        p(f"loop{tag}_locked", int(bool(lp["locked"])))
        p(f"loop{tag}_sat", int(bool(lp["sat"])))
        p(f"loop{tag}_steps", len(lp["trace"]))
    p("cpu_s", spice.cpu_s() - t_start)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimError, measure.MeasureError, mismatch.MismatchError) as e:
        print(f"dcc: {e}", file=sys.stderr)
        sys.exit(1)
