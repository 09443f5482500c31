"""clk_front: the 12.5 GHz clock path's duty per code, swing, edges and current.

point prints one code's duty at each stage and ck12's swing, levels, edges and current. sweep
prints the duty every --step codes, bisect the code the loop settles to and stages each stage's
current, and all runs them at every corner with the duty per LSB and the range. Duty is the part of
each whole period in which ck12p > ck12n, averaged over the measured periods.

    python3 bench/unit/clk_front.py point|sweep|bisect|stages [--corner tt] [--duty 45] [--code 0]
    python3 bench/unit/clk_front.py all [--corners tt,ss,ff]
"""
from __future__ import annotations

import argparse
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import spice  # noqa: E402
import stimuli  # noqa: E402

T = stimuli.PER12     # 12.5 GHz
CLOAD = 30e-15        # stand-in select-net load per side (lighter than the three select pairs)
CRLOAD = 21e-15       # stand-in retimer clock load per side (nine latch clocks)
STEP = 0.25e-12      # largest time step
NPER = 12             # periods simulated
NSKIP = 4             # periods left for settling
MSEL = 9              # lane/clk_front.sp's defaults
MB1 = 4
NODES = {"pin": ("ckin_p", "ckin_n"), "s1": ("xf.ip", "xf.in"), "dcc": ("xf.d2p", "xf.d2n"),
         "buf1": ("xf.b1p", "xf.b1n"), "ck12": ("ck12p", "ck12n")}


def code_bits(code: int) -> list[int]:
    """Two's complement c0..c6 of a code in -64..63."""
    return stimuli.dcc_bits(code)


def source(duty: float) -> str:
    """The bench's clock (bench/stimuli.py): 400 mVppd at the matched pins, through 50 ohm a side."""
    return stimuli.clock_source(duty / 100)


def bias() -> str:
    return "Vref vref 0 {vdd}\nIref vref iref 100u\nXbias iref nb nb_rt nb_pd nb_dac nb_dcc vref 0 bias\n"


def codes(code: int) -> str:
    return "".join(f"Vc{i} dcc{i} 0 {{{'vdd' if b else 0}}}\n" for i, b in enumerate(code_bits(code)))


def deck(corner: str, duty: float, code: int, msel: int = MSEL, save: str = "all") -> str:
    # The bench's clock: 12.5 GHz from 50 ohm a side, common mode 0.50 V, 400 mVppd at the pins into
    # the dcc's matched termination (each side's source swings 400 mV open), 25 ps edges (0-100 %),
    # duty set at the crossing. nb is the bias cell's nb_ck from an ideal 100 uA on its own supply.
    # ckd_p/ckd_n are left unloaded; the select buffer and taper run at the level's own sizes.
    tstop = NPER * T
    vecs = " ".join(f"v({a}) v({b})" for a, b in NODES.values())
    return (spice.header(corner) + spice.cells() + spice.levels("clk_front")
            + "Vdd vdd 0 {vdd}\n" + bias() + source(duty) + codes(code)
            + stimuli.clk_front("Xf", nb="nb", vss="0", params=f"msel={msel} mb1={MB1}")
            + f"Cl_p ck12p 0 {CLOAD}\nCl_n ck12n 0 {CLOAD}\n"
            + f"Cr_p ckr_p 0 {CRLOAD}\nCr_n ckr_n 0 {CRLOAD}\n"
            + f".tran {STEP:.4g} {tstop:.6g} 0 {STEP:.4g}\n.control\nrun\n"
            + f"write out.raw {vecs} i(vdd)\n.endc\n.end\n")


def crossings(t: np.ndarray, x: np.ndarray):
    s = np.sign(x)
    s[s == 0] = 1
    i = np.nonzero(s[:-1] != s[1:])[0]
    tc = t[i] - x[i] * (t[i + 1] - t[i]) / (x[i + 1] - x[i])
    return tc, x[i + 1] > x[i]


def duty_of(t, x, t0, what="") -> float:
    tc, up = crossings(t, x)
    m = tc >= t0
    tc, up = tc[m], up[m]
    r = tc[up]
    f = tc[~up]
    highs, pers = [], []
    for k in range(len(r) - 1):
        ff = f[(f > r[k]) & (f < r[k + 1])]
        if len(ff) != 1:
            raise spice.SimError(f"{what}: {len(ff)} falling crossings in one period (garbled clock)")
        highs.append(ff[0] - r[k])
        pers.append(r[k + 1] - r[k])
    n_exp = int((t[-1] - t0) / T) - 1
    if len(pers) < max(3, n_exp):
        raise spice.SimError(f"{what}: {len(pers)} whole periods, expected {n_exp}")
    pers = np.array(pers)
    if np.any(abs(pers - T) > 0.05 * T):
        raise spice.SimError(f"{what}: period off 12.5 GHz ({pers.min():.3g}..{pers.max():.3g} s)")
    return 100 * float(np.sum(highs) / np.sum(pers))


def edges(t, v, t0):
    """Mean 20-80 % and 10-90 % rise and fall times of one single-ended clock."""
    m = t >= t0
    t, v = t[m], v[m]
    hi, lo = np.percentile(v, 99.5), np.percentile(v, 0.5)
    out = {}
    for a, b, tag in ((0.2, 0.8, "2080"), (0.1, 0.9, "1090")):
        la, lb = lo + a * (hi - lo), lo + b * (hi - lo)
        ta, ua = crossings(t, v - la)
        tb, ub = crossings(t, v - lb)
        rise = [tb[ub][tb[ub] > x][0] - x for x in ta[ua] if np.any(tb[ub] > x)]
        fall = [ta[~ua][ta[~ua] > x][0] - x for x in tb[~ub] if np.any(ta[~ua] > x)]
        if len(rise) < 3 or len(fall) < 3:
            raise spice.SimError("edges: too few edges")
        out["rise" + tag] = float(np.median(rise))
        out["fall" + tag] = float(np.median(fall))
    out["high"], out["low"] = float(hi), float(lo)
    return out


def point(corner: str, duty: float, code: int, msel: int = MSEL, tag: str = "") -> dict:
    wd = spice.workdir(f"clk_front/{corner}_{duty:g}_{code}{tag}")
    spice.run(deck(corner, duty, code, msel), wd, "run")
    r = spice.read_raw(wd / "out.raw")
    t = r["time"]
    spice.require_end(t, NPER * T)
    t0 = NSKIP * T
    res = {}
    for k, (a, b) in NODES.items():
        va, vb = r.get(f"v({a})"), r.get(f"v({b})")
        if va is None or vb is None:
            raise spice.SimError(f"no waveform for {a}/{b}")
        res["duty_" + k] = duty_of(t, va - vb, t0, k)
    # delay of each node's rising differential crossing after the pins' (mean over the window)
    tp, up = crossings(t, r["v(ckin_p)"] - r["v(ckin_n)"])
    rp = tp[up & (tp >= t0)]
    for k, (a, b) in list(NODES.items())[1:]:
        tk, uk = crossings(t, r[f"v({a})"] - r[f"v({b})"])
        rk = tk[uk & (tk >= t0)]
        d = [rk[rk > x][0] - x for x in rp if np.any(rk > x)]
        if len(d) < 3:
            raise spice.SimError(f"delay to {k}: too few edges")
        res["delay_" + k] = float(np.median(d))
    e = edges(t, r["v(ck12p)"], t0)
    res.update(e)
    res["swing"] = e["high"] - e["low"]
    m = t >= t0
    res["idd_ma"] = float(-np.trapezoid(r["i(vdd)"][m], t[m]) / (t[m][-1] - t[m][0]) * 1e3)
    return res


def stages(corner: str, duty: float = 45, code: int = 0, msel: int = MSEL) -> dict:
    """Supply current of each instance of the level: the level's X lines, each on its own vdd."""
    text = (spice.ROOT / "lane/clk_front.sp").read_text()
    xl = [ln.split("$")[0].strip() for ln in text.splitlines() if ln.startswith("X")]
    if len(xl) < 3:
        raise spice.SimError("clk_front.sp: instance lines not found")
    body, meas = "", []
    for ln in xl:
        name = ln.split()[0].lower()
        ln = ln.replace("{msel}", str(msel)).replace("{mb1}", str(MB1))
        toks = ln.split()
        toks = [f"vdd_{name}" if x == "vdd" else ("0" if x == "vss" else x) for x in toks]
        # the level's internal nets and ports, flattened into the top
        body += " ".join(toks) + f"\nVm_{name} vdd vdd_{name} 0\n"
        meas.append(name)
    top = (spice.header(corner) + spice.cells() + "Vdd vdd 0 {vdd}\n" + bias() + source(duty)
           + codes(code) + body + f"Cl_p ck12p 0 {CLOAD}\nCl_n ck12n 0 {CLOAD}\n"
           + f"Cr_p ckr_p 0 {CRLOAD}\nCr_n ckr_n 0 {CRLOAD}\n"
           + f".tran 0.25p {NPER * T:.6g} 0 0.25p\n.control\nrun\nwrite out.raw "
           + " ".join(f"i(vm_{n})" for n in meas) + " i(vdd)\n.endc\n.end\n")
    wd = spice.workdir(f"clk_front/{corner}_stages")
    spice.run(top, wd, "stages")
    r = spice.read_raw(wd / "out.raw")
    t = r["time"]
    spice.require_end(t, NPER * T)
    m = t >= NSKIP * T
    span = t[m][-1] - t[m][0]
    out = {n: float(np.trapezoid(r[f"i(vm_{n})"][m], t[m]) / span * 1e3) for n in meas}
    out["total"] = float(-np.trapezoid(r["i(vdd)"][m], t[m]) / span * 1e3)
    return out


def pmap(fn, args, workers: int = 2):
    """At most two ngspice runs at once (the bench's share of the machine)."""
    from concurrent.futures import ThreadPoolExecutor
    with ThreadPoolExecutor(workers) as ex:
        return list(ex.map(lambda a: fn(*a), args))


def sweep(corner: str, duty: float, step: int) -> dict[int, float]:
    cs = sorted(set(list(range(-64, 64, step)) + [63]))
    res = pmap(lambda c: point(corner, duty, c)["duty_ck12"], [(c,) for c in cs])
    return dict(zip(cs, res))


def bisect(corner: str, duty: float, target: float = 50.0) -> dict:
    """The adjacent codes lo, lo+1 around the target duty (duty rises with code)."""
    seen: dict[int, float] = {}

    def d(c):
        if c not in seen:
            seen[c] = point(corner, duty, c)["duty_ck12"]
        return seen[c]

    lo, hi = -64, 63
    pmap(d, [(lo,), (hi,)])
    if not d(lo) < target <= d(hi):
        return {"in_range": 0, "duty_lo": d(lo), "duty_hi": d(hi), "code": lo if d(lo) >= target else hi}
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if d(mid) < target:
            lo = mid
        else:
            hi = mid
    best = lo if abs(d(lo) - target) < abs(d(hi) - target) else hi
    return {"in_range": 1, "code_below": lo, "duty_below": d(lo), "code_above": hi,
            "duty_above": d(hi), "code": best, "duty": d(best), "runs": len(seen)}


def report_corner(corner: str, step: int) -> None:
    p = lambda k, v, f="{:.4g}": print(f"{corner}.{k} = " + f.format(v), flush=True)
    st = stages(corner)
    for k, v in st.items():
        p(f"i_{k}_ma", v)
    sw = sweep(corner, 45.0, step)
    for c, v in sw.items():
        p(f"duty45_code{c}", v)
    cs = sorted(sw)
    c0 = sw[0] if 0 in sw else float("nan")
    steps = [(sw[b] - sw[a]) / (b - a) for a, b in zip(cs, cs[1:])]
    p("duty_per_lsb_min_pct", min(steps))
    p("duty_per_lsb_max_pct", max(steps))
    p("duty_per_lsb_mean_pct", (sw[63] - sw[-64]) / 127)
    # the largest mean step over the sweep intervals that lie within +-10 % of code 0 (R8's range)
    inner = [(sw[b] - sw[a]) / (b - a) for a, b in zip(cs, cs[1:])
             if abs(sw[a] - c0) <= 10 and abs(sw[b] - c0) <= 10]
    if not inner:
        raise spice.SimError("no sweep interval within +-10 % of code 0")
    p("duty_per_lsb_max_in10_pct", max(inner))
    p("range_up_pct", sw[63] - c0)
    p("range_down_pct", sw[-64] - c0)
    for dty in (45.0, 55.0):
        b = bisect(corner, dty)
        for k, v in b.items():
            p(f"lock{dty:g}_{k}", v)
        if b["in_range"]:
            r = point(corner, dty, b["code"])
            for k in ("duty_pin", "duty_s1", "duty_dcc", "duty_ck12", "swing", "high", "low",
                      "rise2080", "fall2080", "rise1090", "fall1090", "idd_ma"):
                p(f"at{dty:g}_{k}", r[k])
    raw = point(corner, 45.0, 0)
    p("raw45_error_pct", raw["duty_ck12"] - 50)
    r50 = point(corner, 50.0, 0)
    p("in50_code0_duty", r50["duty_ck12"])


def main() -> int:
    ap = argparse.ArgumentParser()
    ap.add_argument("mode", choices=["point", "sweep", "bisect", "stages", "all"])
    ap.add_argument("--corner", default=spice.corner_name())
    ap.add_argument("--corners", default="tt,ss,ff")
    ap.add_argument("--duty", type=float, default=45.0)
    ap.add_argument("--code", type=int, default=0)
    ap.add_argument("--step", type=int, default=8)
    ap.add_argument("--msel", type=int, default=MSEL)
    a = ap.parse_args()
    if a.mode == "point":
        for k, v in point(a.corner, a.duty, a.code, a.msel).items():
            print(f"{k} = {v:.6g}")
    elif a.mode == "stages":
        for k, v in stages(a.corner, msel=a.msel).items():
            print(f"i_{k}_ma = {v:.4g}")
    elif a.mode == "sweep":
        for c, v in sweep(a.corner, a.duty, a.step).items():
            print(f"duty_code{c} = {v:.4f}")
    elif a.mode == "bisect":
        for k, v in bisect(a.corner, a.duty).items():
            print(f"{k} = {v:.6g}")
    else:
        for c in a.corners.split(","):
            report_corner(c, a.step)
    return 0


if __name__ == "__main__":
    sys.exit(main())
