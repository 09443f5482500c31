"""div_chain: the divider chain's clocks, delays, currents and phase after por, per corner.

Prints "name = number" lines for the chain (cml_div2, cml2cmos and three clk_div2 on an ideal
12.5 GHz CML clock) and a FAIL line for every check not met, then "div_chain: PASS" or the count of
failed checks, which also makes it exit non-zero. Two runs go at a time.

    python3 bench/unit/div_chain.py [tt ss ff]      (default: tt ss ff)
"""
from __future__ import annotations

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import spice  # noqa: E402

T12 = 80e-12                   # ck12 period
TPOR = 300e-12                 # por falls here (chain deck)
TSTOP = 6.0e-9                 # > 4 ckword periods after por
TSET = 1.0e-9                  # frequency, duty and delay checks use edges after this time
CLOCKS = [("ck6", 2), ("ck3", 4), ("ck1g56", 8), ("ckword", 16)]
SAVE = ("ck12p ck12n por ck6 ck6b ck3 ck3b ck1g56 ck1g56b ckword ckwordb "
        "x1.q6p x1.q6n e6 e6b e3 e3b e1g56 e1g56b eword ewordb")
CELLS = ("vd12", "vcv", "vd6", "vd3", "vd1")


def sources(por_pwl: str) -> str:
    return f"""
Vdd vdd 0 {{vdd}}
* ideal CML select clock: high = vdd, low = vdd - 0.4 V, 8 ps edges, ck12p rises at 0
Vckp ck12p 0 pulse({{vdd-0.4}} {{vdd}} 0 8p 8p 32p 80p)
Vckn ck12n 0 pulse({{vdd}} {{vdd-0.4}} 0 8p 8p 32p 80p)
* bias: the project's bias cell from an ideal 100 uA, on its own supply (not in i(vdd)); nb is
* its nb_rt, as in the lane
Vref vref 0 {{vdd}}
Iref vref iref 100u
Xbias iref nb_ck nb nb_pd nb_dac nb_dcc vref 0 bias
Vpor por 0 pwl({por_pwl})
"""


def chain_deck(corner: str) -> str:
    """Two copies driven alike: the div_chain level as the lane uses it, on which every check is
    made, and the same four cells on separate supplies for each cell's current. por is high for the
    first 300 ps, then low for good. ck6 and ck6b carry 3 fF (the 4:2 stage's clock pins), every
    slower output 6 fF (ser_mux2 pins and a port)."""
    return (spice.header(corner) + spice.cells() + spice.levels("div_chain")
            + sources(f"0 {{vdd}} {TPOR*1e12:.0f}p {{vdd}} {TPOR*1e12+5:.0f}p 0")
            + f"""
* copy 1: the level as the lane uses it
X1 ck12p ck12n por nb ck6 ck6b ck3 ck3b ck1g56 ck1g56b ckword ckwordb vdd 0 div_chain
Cl6 ck6 0 3f
Cl6b ck6b 0 3f
Cl3 ck3 0 6f
Cl3b ck3b 0 6f
Cl1 ck1g56 0 6f
Cl1b ck1g56b 0 6f
Clw ckword 0 6f
Clwb ckwordb 0 6f
* copy 2: the same cells, each on its own supply for its current
Vd12 s12 0 {{vdd}}
Vcv scv 0 {{vdd}}
Vd6 s6 0 {{vdd}}
Vd3 s3 0 {{vdd}}
Vd1 s1 0 {{vdd}}
Xc12 ck12p ck12n q6p q6n por nb s12 0 cml_div2
Cq6p q6p 0 {{(cnet + cgfin*4)*wire}}
Cq6n q6n 0 {{(cnet + cgfin*4)*wire}}
Xccv q6p q6n e6 e6b nb scv 0 cml2cmos
Xc6 e6b e3 e3b por s6 0 clk_div2
Xc3 e3b e1g56 e1g56b por s3 0 clk_div2
Xc1 e1g56b eword ewordb por s1 0 clk_div2
Cm6 e6 0 3f
Cm6b e6b 0 3f
Cm3 e3 0 6f
Cm3b e3b 0 6f
Cm1 e1g56 0 6f
Cm1b e1g56b 0 6f
Cmw eword 0 6f
Cmwb ewordb 0 6f
.tran 0.5p {TSTOP*1e9:.3f}n 0 0.5p
.control
run
write chain.raw v({') v('.join(SAVE.split())}) i(vdd) {' '.join(f'i({c})' for c in CELLS)}
.endc
.end
""")


NPOR = 8
TSEG = 1.6e-9


def por_deck(corner: str) -> tuple[str, list[float], float]:
    """por pulses: high 300 ps, low 1.3 ns; the k-th fall sits 10k ps later in the ck12 period."""
    pts, falls = ["0 {vdd}"], []
    for k in range(NPOR):
        t0 = k * TSEG + k * 10e-12
        tf = t0 + TPOR
        falls.append(tf)
        pts += [f"{tf*1e12:.1f}p {{vdd}}", f"{tf*1e12+5:.1f}p 0",
                f"{(t0+TSEG)*1e12:.1f}p 0", f"{(t0+TSEG)*1e12+5:.1f}p {{vdd}}"]
    tstop = NPOR * TSEG + NPOR * 10e-12
    deck = (spice.header(corner) + spice.cells() + spice.levels("div_chain")
            + sources(" ".join(pts)) + f"""
X1 ck12p ck12n por nb ck6 ck6b ck3 ck3b ck1g56 ck1g56b ckword ckwordb vdd 0 div_chain
Cl6 ck6 0 3f
Cl6b ck6b 0 3f
Cl3 ck3 0 6f
Cl3b ck3b 0 6f
Cl1 ck1g56 0 6f
Cl1b ck1g56b 0 6f
Clw ckword 0 6f
Clwb ckwordb 0 6f
.tran 0.5p {tstop*1e9:.3f}n 0 0.5p
.control
run
write por.raw v(ck12p) v(ck12n) v(por) v(ck6) v(ck3) v(ck1g56) v(ckword)
.endc
.end
""")
    return deck, falls, tstop


def crossings(t: np.ndarray, v: np.ndarray, level: float, rising: bool) -> np.ndarray:
    """Interpolated times where v crosses level in one direction."""
    a, b = v[:-1] - level, v[1:] - level
    idx = np.nonzero((a < 0) & (b >= 0) if rising else (a > 0) & (b <= 0))[0]
    return t[idx] - a[idx] * (t[idx + 1] - t[idx]) / (b[idx] - a[idx])


def delay_after(ev: np.ndarray, ref: np.ndarray) -> np.ndarray:
    """For each event, the time since the latest reference edge before it."""
    j = np.searchsorted(ref, ev) - 1
    ok = j >= 0
    return ev[ok] - ref[j[ok]]


class Checks:
    def __init__(self, corner: str):
        self.corner, self.fails = corner, []

    def fig(self, name: str, value: float, fmt: str = "{:.4g}") -> float:
        spice.figure(f"{self.corner}.{name}", value, fmt)
        return value

    def need(self, ok: bool, what: str) -> None:
        if not ok:
            self.fails.append(what)
            print(f"FAIL {self.corner}: {what}", flush=True)


def check_chain(corner: str) -> list[str]:
    c = Checks(corner)
    wd = spice.workdir(f"div_chain/{corner}")
    spice.run(chain_deck(corner), wd, "chain")
    w = spice.read_raw(wd / "chain.raw")
    t = w["time"]
    spice.require_end(t, TSTOP, f"div_chain {corner}")
    vdd = float(spice.corner_params(corner)["vdd"])
    half = vdd / 2
    ck12 = w["v(ck12p)"] - w["v(ck12n)"]
    r12 = crossings(t, ck12, 0.0, True)
    late = t >= TSET

    # every clock at its frequency after por, on both copies
    for name, div in CLOCKS:
        for node in (name, name + "b"):
            v = w[f"v({node})"]
            r = crossings(t, v, half, True)
            r = r[r > TSET]
            per = np.diff(r)
            target = div * T12
            c.need(len(per) >= 2, f"{node}: fewer than 3 rising edges after {TSET*1e9:.1f} ns")
            if len(per) >= 2:
                err = np.max(np.abs(per - target)) / target
                c.need(err < 0.01, f"{node}: period {per.min()*1e12:.2f}..{per.max()*1e12:.2f} ps, want {target*1e12:.0f}")
            hi, lo = v[late].max(), v[late].min()
            c.need(hi > 0.95 * vdd and lo < 0.05 * vdd, f"{node}: not rail to rail ({lo:.3f}..{hi:.3f} V)")
        c.fig(f"{name}_freq_ghz", 1e-9 / (np.mean(np.diff(crossings(t, w[f'v({name})'], half, True)[-3:]))))
    # the separate-supply copy must run like the level
    for name, div in CLOCKS:
        node = {"ck6": "e6", "ck3": "e3", "ck1g56": "e1g56", "ckword": "eword"}[name]
        r = crossings(t, w[f"v({node})"], half, True)
        r = r[r > TSET]
        per = np.diff(r)
        c.need(len(per) >= 2 and np.max(np.abs(per - div * T12)) < 0.01 * div * T12,
               f"copy 2 {node}: wrong frequency")

    # while por is high: qp low (ck6 low, ck6b high), every q low and qb high
    held = (t > 100e-12) & (t < TPOR)
    v = w["v(x1.q6p)"][held] - w["v(x1.q6n)"][held]
    c.need(np.all(v < -0.1), "por: cml_div2 qp is not below qn")
    for name, _ in CLOCKS:
        c.need(np.all(w[f"v({name})"][held] < 0.1 * vdd) and np.all(w[f"v({name}b)"][held] > 0.9 * vdd),
               f"por: {name} not held low ({name}b high)")

    # cml_div2 output swing, each side, every cycle after TSET
    for side in ("q6p", "q6n"):
        v = w[f"v(x1.{side})"][late]
        sw = c.fig(f"cml_div2_{side}_swing_v", v.max() - v.min())
        c.need(sw >= 0.3, f"cml_div2 {side} swing {sw:.3f} V < 0.3 V")
        c.need(v.max() > vdd - 0.03, f"cml_div2 {side} high {v.max():.3f} V is not vdd")

    # ck6 duty and y/yb skew
    r6 = crossings(t, w["v(ck6)"], half, True)
    f6 = crossings(t, w["v(ck6)"], half, False)
    r6, f6 = r6[r6 > TSET], f6[f6 > TSET]
    n = min(len(r6), len(f6[f6 > r6[0]]))
    hi_t = f6[f6 > r6[0]][: n - 1] - r6[: n - 1]
    duty = c.fig("ck6_duty_pct", 100 * np.mean(hi_t) / (2 * T12))
    c.need(45 <= duty <= 55, f"ck6 duty {duty:.2f} % outside 45..55 %")
    r6b = crossings(t, w["v(ck6b)"], half, True)
    f6b = crossings(t, w["v(ck6b)"], half, False)
    sk_r = delay_after(f6b[f6b > TSET], r6)          # ck6 rise -> ck6b fall (should be ~0)
    sk_f = delay_after(r6b[r6b > TSET], f6)
    sk_r = np.where(sk_r > T12, sk_r - 2 * T12, sk_r)
    sk_f = np.where(sk_f > T12, sk_f - 2 * T12, sk_f)
    c.fig("ck6_skew_rise_ps", 1e12 * np.mean(sk_r))
    c.fig("ck6_skew_fall_ps", 1e12 * np.mean(sk_f))

    # delays: ck12 rising -> ck6 edges; ck6 rising -> ck3; ck3 falling -> ck1g56; ck1g56 falling -> ckword
    d = delay_after(r6, r12)
    c.fig("d_ck12r_ck6r_ps", 1e12 * np.mean(d))
    c.fig("d_ck12r_ck6r_spread_ps", 1e12 * np.ptp(d))
    d = delay_after(f6, r12)
    c.fig("d_ck12r_ck6f_ps", 1e12 * np.mean(d))
    c.fig("d_ck12r_ck6f_spread_ps", 1e12 * np.ptp(d))
    prev_f = r6                 # ck3 toggles on ck6 rising edges (lane/div_chain.sp)
    for name in ("ck3", "ck1g56", "ckword"):
        v = w[f"v({name})"]
        er = crossings(t, v, half, True)
        ef = crossings(t, v, half, False)
        er, ef = er[er > TSET], ef[ef > TSET]
        dr, df = delay_after(er, prev_f), delay_after(ef, prev_f)
        c.fig(f"d_{name}r_ps", 1e12 * np.mean(dr))
        c.fig(f"d_{name}f_ps", 1e12 * np.mean(df))
        pname = {"ck3": "ck6", "ck1g56": "ck3", "ckword": "ck1g56"}[name]
        # the edge must follow the faster clock's own edge (rising for ck3, falling for the others),
        # not the other one
        kind = "rising" if name == "ck3" else "falling"
        other = crossings(t, w[f"v({pname})"], half, name != "ck3")
        # compared on the edges that have both kinds of reference edge before them
        t0 = max(prev_f[0], other[0]) if len(prev_f) and len(other) else np.inf
        er2, ef2 = er[er > t0], ef[ef > t0]
        c.need(len(er2) > 0 and len(ef2) > 0
               and np.all(delay_after(er2, prev_f) < delay_after(er2, other))
               and np.all(delay_after(ef2, prev_f) < delay_after(ef2, other)),
               f"{name} edges do not follow {pname} {kind} edges")
        c.need(np.max(dr) < 40e-12, f"{name}: delay after {pname} {kind} {np.max(dr)*1e12:.1f} ps > 40 ps")
        bname = name + "b"
        br = crossings(t, w[f"v({bname})"], half, True)
        sk = delay_after(br[br > TSET], ef)
        c.fig(f"{name}_skew_ps", 1e12 * np.mean(sk))
        prev_f = crossings(t, v, half, False)

    # supply currents over whole ckword periods after TSET
    rw = crossings(t, w["v(ckword)"], half, True)
    rw = rw[rw > TSET]
    c.need(len(rw) >= 3, "ckword: fewer than 3 rising edges for the current average")
    if len(rw) >= 3:
        t0, t1 = rw[0], rw[-1]
        m = (t >= t0) & (t <= t1)
        def avg(x):
            return -np.trapezoid(x[m], t[m]) / (t1 - t0)
        tot = c.fig("i_div_chain_ua", 1e6 * avg(w["i(vdd)"]))
        parts = 0.0
        for cell, src in zip(("cml_div2", "cml2cmos", "clk_div2_ck3", "clk_div2_ck1g56", "clk_div2_ckword"), CELLS):
            parts += c.fig(f"i_{cell}_ua", 1e6 * avg(w[f"i({src})"]))
        c.need(abs(parts - tot) < 0.05 * tot, f"cell currents {parts:.1f} uA vs level {tot:.1f} uA")
    return c.fails


def check_por(corner: str) -> list[str]:
    """Eight por pulses whose falls sweep one ck12 period in 10 ps steps: ck6 must keep its phase
    against ck12, and each slower clock its phase against ck6."""
    c = Checks(corner)
    wd = spice.workdir(f"div_chain/{corner}")
    deck, falls, tstop = por_deck(corner)
    spice.run(deck, wd, "por")
    w = spice.read_raw(wd / "por.raw")
    t = w["time"]
    spice.require_end(t, tstop, f"div_chain por {corner}")
    half = float(spice.corner_params(corner)["vdd"]) / 2
    r12 = crossings(t, w["v(ck12p)"] - w["v(ck12n)"], 0.0, True)
    rises = {n: crossings(t, w[f"v({n})"], half, True) for n, _ in CLOCKS}
    d12, cyc, rel = [], [], {n: [] for n, _ in CLOCKS[1:]}
    for k, tf in enumerate(falls):
        end = tf + TSEG - TPOR
        r6 = rises["ck6"][(rises["ck6"] > tf) & (rises["ck6"] < end)]
        c.need(len(r6) >= 4, f"por {k}: ck6 did not start")
        if len(r6) < 4:
            continue
        first = r6[0]
        j = np.searchsorted(r12, first) - 1
        d12.append(first - r12[j])
        cyc.append(int(np.sum((r12 > tf) & (r12 <= first))))
        for n, _ in CLOCKS[1:]:
            rr = rises[n][(rises[n] > tf) & (rises[n] < end)]
            c.need(len(rr) >= 1, f"por {k}: {n} did not start")
            if len(rr):
                rel[n].append(rr[0] - first)
        print(f"{corner}: por {k} falls {1e12*((tf - r12[r12 <= tf][-1]) % T12):5.1f} ps after ck12p rising: "
              f"first ck6 rise {cyc[-1]} ck12 edges later, {1e12*d12[-1]:.2f} ps after ck12p rising; "
              + ", ".join(f"{n} +{1e12*rel[n][-1]:.1f} ps" for n, _ in CLOCKS[1:] if len(rel[n]) == len(d12)),
              flush=True)
    if d12:
        c.fig("por_ck6_phase_spread_ps", 1e12 * np.ptp(d12))
        c.need(np.ptp(d12) < 2e-12, "ck6 phase against ck12 differs between por releases")
        for n, _ in CLOCKS[1:]:
            if rel[n]:
                c.fig(f"por_{n}_phase_spread_ps", 1e12 * np.ptp(rel[n]))
                c.need(np.ptp(rel[n]) < 2e-12, f"{n} phase against ck6 differs between por releases")
    return c.fails


def main(argv: list[str]) -> int:
    corners = argv or ["tt", "ss", "ff"]
    jobs = [(check_chain, k) for k in corners] + [(check_por, k) for k in corners]
    fails = []
    with ThreadPoolExecutor(max_workers=2) as ex:
        for f in [ex.submit(fn, k) for fn, k in jobs]:
            try:
                fails += f.result()
            except spice.SimError as e:
                fails.append(str(e).splitlines()[0])
                print(f"FAIL {e}", flush=True)
    print("div_chain: " + ("PASS" if not fails else f"{len(fails)} failed check(s)"), flush=True)
    return 1 if fails else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
