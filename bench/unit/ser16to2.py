#!/usr/bin/env python3
"""ser16to2: PRBS7 words through the 16:2 tree on transistors, checked bit by bit, one corner a run.

Prints the bits checked and errors, whether rst cleared the outputs, each stage's clock-to-y delay,
the setup and hold seen at the 4:2 inputs, the y/yb skew, the tree's supply current and the clock
pins' load. It exits 1 on an error, on outputs not cleared during rst, or on wire loads in ser_mux2
that do not match its fin counts. --dsweep and --ck3sweep print the ranges of the ck1g56-to-d delay
the 16:8 accepts and of the ck6-to-ck3 delay the 4:2 accepts.

    python3 bench/unit/ser16to2.py [tt|ss|ff] [--words 56] [--d 100] [--dsweep | --ck3sweep]
"""
from __future__ import annotations

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import spice  # noqa: E402

UI = 40e-12
T6 = 160e-12              # ck6 period
T0 = 200e-12              # first ck6 rising edge (mid-swing)
EDGE = 8e-12              # clock edge, 0-100 %
DEDGE = 10e-12            # data edge
DLY3 = 20e-12             # ck6 falling -> ck3 edge (15..25 ps from the divider chain)
DLY1 = 20e-12             # ck3 falling -> ck1g56 edge
RST_WORDS = 2             # rst held through the first words, data running
SKIP_WORDS = 2            # words after rst release not checked (pipeline filling)
SOUT = 0.5                # decision threshold, fraction of vdd
TSTEP = 5e-12             # .tran step (--tstep); at tt, 8 words, 0.5/1/2/5 ps gave delays within 0.3 ps
TAG = ""

# 16:8 pairs (a, b) in the order of lane/ser16to2.sp, for the per-stage delay report
STAGE_NETS = {"16:8": [f"xser.f{i}" for i in range(8)],
              "8:4": ["xser.e0", "xser.e1", "xser.o0", "xser.o1"],
              "4:2": ["ep", "op"]}


# ---------------------------------------------------------------- the cell's wire loads
def check_wire_loads(path: Path) -> int:
    """Recount D (diffusion fins, rails excluded) and G (gate fins) on every net of ser_mux2 and
    compare with its Cw lines. Returns the number of nets checked; raises on any mismatch."""
    text = path.read_text()
    body = text.split(".subckt ser_mux2", 1)[1].split(".ends", 1)[0]
    ports = body.splitlines()[0].split()
    rails = {"vdd", "vss"}
    dcount: dict[str, int] = {}
    gcount: dict[str, int] = {}
    caps: dict[str, tuple[int, int]] = {}
    for line in body.splitlines()[1:]:
        line = line.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        tok = line.split()
        if tok[0].upper().startswith("N"):
            m = re.search(r"nfin=(\d+)", line)
            if not m:
                raise spice.SimError(f"ser_mux2: no nfin in {line!r}")
            n = int(m.group(1))
            d, g, s = tok[1].lower(), tok[2].lower(), tok[3].lower()
            for net in (d, s):
                if net not in rails:
                    dcount[net] = dcount.get(net, 0) + n
            if g not in rails:
                gcount[g] = gcount.get(g, 0) + n
        elif tok[0].upper().startswith("CW"):
            m = re.search(r"cnet \+ cdfin\*(\d+)\s*\+ cgfin\*(\d+)\s*\)\*wire", line)
            if not m:
                raise spice.SimError(f"ser_mux2: unparsed wire load {line!r}")
            caps[tok[1].lower()] = (int(m.group(1)), int(m.group(2)))
        elif tok[0].upper().startswith("C"):
            raise spice.SimError(f"ser_mux2: capacitor outside the wire-load form: {line!r}")
    nets = (set(dcount) | set(gcount) | {p.lower() for p in ports}) - rails
    bad = []
    for net in sorted(nets):
        want = (dcount.get(net, 0), gcount.get(net, 0))
        if caps.get(net) != want:
            bad.append(f"{net}: has {caps.get(net)}, fins give {want}")
    extra = set(caps) - nets
    if bad or extra:
        raise spice.SimError("ser_mux2 wire loads wrong: " + "; ".join(bad + [f"{e}: no such net" for e in extra]))
    return len(nets)


# ---------------------------------------------------------------- stimulus
def prbs7(n: int) -> np.ndarray:
    """PRBS7, x^7 + x^6 + 1, seed all ones."""
    s = 0x7F
    out = np.empty(n, dtype=int)
    for i in range(n):
        b = ((s >> 6) ^ (s >> 5)) & 1
        s = ((s << 1) | b) & 0x7F
        out[i] = b
    return out


def ck1_rise(w: int) -> float:
    """Mid-swing time of the ck1g56 rising edge that launches word w."""
    # ck6 rises at T0 + k*T6 and falls at T0 + T6/2 + k*T6; ck3 rises DLY3 after the first ck6 fall
    # and falls T6 later; ck1g56 rises DLY1 after that ck3 fall.
    return T0 + T6 / 2 + DLY3 + T6 + DLY1 + w * 4 * T6


def clock(name: str, first_rise: float, period: float, inv: bool) -> str:
    lo, hi = ("{vdd}", "0") if inv else ("0", "{vdd}")
    td = first_rise - EDGE / 2
    pw = period / 2 - EDGE
    return f"V{name} {name} 0 PULSE({lo} {hi} {td:.6e} {EDGE:.3e} {EDGE:.3e} {pw:.6e} {period:.6e})\n"


def pwl(times: list[float], vals: list[int], edge: float) -> str:
    pts = [(0.0, vals[0])]
    for t, v in zip(times[1:], vals[1:]):
        if v != pts[-1][1]:
            pts.append((t - edge / 2, pts[-1][1]))
            pts.append((t + edge / 2, v))
    return " ".join(f"{t:.6e} {'{vdd}' if v else 0}" for t, v in pts)


def deck(words: np.ndarray, d_delay: float, tstop: float, dly3: float, dly1: float) -> str:
    # Clocks are ideal CMOS pulses (8 ps edges) in the divider chain's relation: ck3 edges dly3
    # after ck6 falling edges, ck1g56 edges dly1 after ck3 falling edges, complements exact. d_i
    # carries bit b_i of a word (b0 first in time), launched d_delay after ck1g56 rising with 10 ps
    # edges, and rst is held through RST_WORDS with data running. E and O each drive one CML input
    # pair (the retimer's capture pair, 6 slvt fins a side, 100 uA tail) and 1 fF of route.
    nw = len(words)
    r0 = T0 + T6 / 2 + dly3 + T6 + dly1
    t_rel = r0 + (RST_WORDS - 1) * 4 * T6 + 0.45 * 4 * T6
    s = ["* ser16to2 unit bench (generated by bench/unit/ser16to2.py)",
         spice.header().rstrip(), spice.cells().rstrip(), spice.levels("ser16to2").rstrip(),
         "Vdd vdd 0 {vdd}", "Vser vdd vdds 0"]
    s.append(clock("ck6", T0, T6, False) + clock("ck6b", T0, T6, True).rstrip())
    s.append(clock("ck3", T0 + T6 / 2 + dly3, 2 * T6, False) + clock("ck3b", T0 + T6 / 2 + dly3, 2 * T6, True).rstrip())
    s.append(clock("ck1g56", r0, 4 * T6, False) + clock("ck1g56b", r0, 4 * T6, True).rstrip())
    launch = [0.0] + [r0 + w * 4 * T6 + d_delay for w in range(nw)]
    for i in range(16):
        vals = [int(words[0, i])] + [int(words[w, i]) for w in range(nw)]
        s.append(f"Vd{i} d{i} 0 PWL({pwl(launch, vals, DEDGE)})")
    s.append(f"Vrst rst 0 PWL(0 {{vdd}} {t_rel - 10e-12:.6e} {{vdd}} {t_rel + 10e-12:.6e} 0)")
    s.append("Xser " + " ".join(f"d{i}" for i in range(16)) +
             " ck1g56 ck1g56b ck3 ck3b ck6 ck6b rst ep en op on vdds 0 ser16to2")
    # load: the retimer's capture pair, one CML input pair per stream, and the route to it
    for p, n in (("ep", "en"), ("op", "on")):
        s.append(f"NL{p} l{p} {p} t{p} 0 nmos_slvt l=20n nfin=6\nNL{n} l{n} {n} t{p} 0 nmos_slvt l=20n nfin=6\n"
                 f"It{p} t{p} 0 100u\nRL{p} vdd l{p} 2k\nRL{n} vdd l{n} 2k\n"
                 f"Cr{p} {p} 0 1f\nCr{n} {n} 0 1f")
    nodes = ["ep", "en", "op", "on", "ck6", "ck3", "ck1g56", "rst", "d0"] + STAGE_NETS["16:8"] + STAGE_NETS["8:4"]
    save = " ".join(f"v({n})" for n in nodes)
    save += " i(vser) i(vck6) i(vck6b) i(vck3) i(vck3b) i(vck1g56) i(vck1g56b)"
    s.append(f".tran {TSTEP:.3e} {tstop:.6e}")
    s.append(".control\nset filetype=binary\nrun\n"
             f"write out.raw {save}\n.endc\n.end\n")
    return "\n".join(s), t_rel


# ---------------------------------------------------------------- measurement
def crossings(t: np.ndarray, v: np.ndarray, level: float) -> tuple[np.ndarray, np.ndarray]:
    """Times where v crosses level (linear interpolation) and their direction (+1 rising)."""
    a = v - level
    i = np.nonzero((a[:-1] < 0) != (a[1:] < 0))[0]
    tc = t[i] - a[i] * (t[i + 1] - t[i]) / (a[i + 1] - a[i])
    return tc, np.where(a[i + 1] > a[i], 1, -1)


def sample(t: np.ndarray, v: np.ndarray, ts: np.ndarray) -> np.ndarray:
    if ts.min() < t[0] or ts.max() > t[-1]:
        raise spice.SimError("sample time outside the waveform")
    return np.interp(ts, t, v)


def clk_to_y(t, ck, y, vh, t_from):
    """Delay from each ck edge (either direction) to the y transition that follows it within half
    a clock period; y transitions with no edge before them are an error."""
    ce, _ = crossings(t, ck, vh)
    ye, _ = crossings(t, y, vh)
    ce = ce[ce > t_from]
    ye = ye[ye > t_from + 1e-12]
    if len(ce) < 2:
        raise spice.SimError("clock edges missing")
    half = np.median(np.diff(ce))
    out = []
    for ty in ye:
        k = np.searchsorted(ce, ty) - 1
        if k < 0:
            continue
        d = ty - ce[k]
        if d > half:
            raise spice.SimError(f"output transition at {ty*1e12:.1f} ps with no clock edge before it")
        out.append(d)
    if not out:
        raise spice.SimError("no output transitions to time")
    return np.array(out)


def run_once(corner: str, words: np.ndarray, d_delay: float, tag: str,
             dly3: float = DLY3, dly1: float = DLY1, full: bool = True) -> dict:
    # After the pipeline fills, E and O sampled at each bit's centre must equal b0 b2 .. b14 and
    # b1 b3 .. b15 of each word, true and complement; during rst ep = op = 0 and en = on = 1.
    nw = len(words)
    r0 = T0 + T6 / 2 + dly3 + T6 + dly1
    # E shows b0 of word w from the ck6 rising edge 520 ps (= 3.25 ck6 periods) after the ck1g56
    # rising edge that launched it: 16:8 samples on ck1g56 falling (+320), 8:4 samples on the next
    # ck3 rising (+T6 - DLY1 ... mid of the 16:8's 'a' half), 4:2 on the ck6 rising after that.
    tstop = r0 + nw * 4 * T6 + 3.5 * 4 * T6
    text, t_rel = deck(words, d_delay, tstop, dly3, dly1)
    wd = spice.workdir(f"ser16to2/{corner}/{tag}{TAG}")
    for f in wd.glob("out.raw"):
        f.unlink()
    spice.run(text, wd, "ser16to2")
    w = spice.read_raw(wd / "out.raw")
    t = w["time"]
    spice.require_end(t, tstop)
    vdd = float(spice.corner_params(corner)["vdd"])
    vh = SOUT * vdd
    res: dict = {"vdd": vdd}

    # rst: outputs cleared over the last word period before release
    m = (t > t_rel - 4 * T6 + 2 * T6) & (t < t_rel - 20e-12)
    if not m.any():
        raise spice.SimError("no reset window in the waveform")
    rst_bad = (w["v(ep)"][m].max() > 0.1 * vdd or w["v(op)"][m].max() > 0.1 * vdd or
               w["v(en)"][m].min() < 0.9 * vdd or w["v(on)"][m].min() < 0.9 * vdd)
    res["rst_bad"] = int(rst_bad)

    # ck6 rising edges (mid-swing, ideal source) and the 4:2 clock-to-y delay
    t6 = T0 + T6 * np.arange(int((tstop - T0) / T6) + 1)
    tcq = []
    for y in ("v(ep)", "v(op)"):
        tcq.append(clk_to_y(t, w["v(ck6)"], w[y], vh, t_rel + 4 * T6))
    tcq42 = np.concatenate(tcq)
    res["tcq42"] = tcq42
    tc = float(np.median(tcq42))
    # expected bits and sample times
    exp_e, exp_o, ts = [], [], []
    for wi in range(RST_WORDS + SKIP_WORDS, nw):
        # start of b0 of word wi at E: the ck6 rising edge 3.25 ck6 periods after its launch edge
        start = r0 + wi * 4 * T6 + (T6 * 4) / 2 + (T6 - dly1) + (T6 / 2 - dly3)
        for j in range(8):
            ts.append(start + j * 2 * UI + tc + UI)
            exp_e.append(words[wi, 2 * j])
            exp_o.append(words[wi, 2 * j + 1])
    ts = np.array(ts)
    exp_e, exp_o = np.array(exp_e), np.array(exp_o)
    errs = 0
    margin = np.inf
    for yp, yn, exp in (("v(ep)", "v(en)", exp_e), ("v(op)", "v(on)", exp_o)):
        vp, vn = sample(t, w[yp], ts), sample(t, w[yn], ts)
        # a bit is in error when its true or its complement output decides wrong
        errs += int(np.sum(((vp > vh) != (exp == 1)) | ((vn > vh) != (exp == 0))))
        margin = min(margin, float(np.min(np.abs(vp - vh))), float(np.min(np.abs(vn - vh))))
    res["bits"] = 2 * len(ts)
    res["errors"] = errs
    res["level_margin"] = margin
    if not full:
        return res

    # clock-to-y of the lower stages
    res["tcq168"] = np.concatenate([clk_to_y(t, w["v(ck1g56)"], w[f"v({n})"], vh, t_rel + 4 * T6)
                                    for n in STAGE_NETS["16:8"]])
    res["tcq84"] = np.concatenate([clk_to_y(t, w["v(ck3)"], w[f"v({n})"], vh, t_rel + 4 * T6)
                                   for n in STAGE_NETS["8:4"]])
    # window seen at the 4:2 inputs: data transitions against the ck6 rising edge that samples them
    setup, hold = np.inf, np.inf
    rises = t6[(t6 > t_rel + 8 * T6) & (t6 < tstop - T6)]
    for n in STAGE_NETS["8:4"]:
        tr, _ = crossings(t, w[f"v({n})"], vh)
        for r in rises:
            before = tr[tr <= r]
            after = tr[tr > r]
            if len(before):
                setup = min(setup, r - before[-1])
            if len(after):
                hold = min(hold, after[0] - r)
    res["setup42"], res["hold42"] = setup, hold
    # y / yb skew at the 4:2 outputs: each ep crossing against the nearest en crossing
    sk = []
    for yp, yn in (("v(ep)", "v(en)"), ("v(op)", "v(on)")):
        a, _ = crossings(t, w[yp], vh)
        b, _ = crossings(t, w[yn], vh)
        a = a[a > t_rel + 4 * T6]
        for x in a:
            k = np.argmin(np.abs(b - x))
            sk.append(x - b[k])
    res["skew"] = np.array(sk)
    # supply: tree current and clock-source power over whole ck1g56 periods after rst
    m = (t > t_rel + 8 * T6) & (t < t_rel + 8 * T6 + 4 * T6 * ((tstop - t_rel - 8 * T6) // (4 * T6)))
    tt_ = t[m]
    res["i_tree"] = trapz(w["i(vser)"][m], tt_) / (tt_[-1] - tt_[0])
    # clock pins: an ideal ramp source into gates returns on the fall what it gave on the rise, so
    # the load is reported as the charge per rising edge, Q/vdd, and as C*vdd^2*f (what a CMOS driver
    # would burn), for each of the six clock nets
    res["c_clk"] = {}
    p_clk = 0.0
    for c, first, per in (("ck6", T0, T6), ("ck3", T0 + T6 / 2 + dly3, 2 * T6), ("ck1g56", r0, 4 * T6)):
        for cc, off in ((c, 0.0), (c + "b", per / 2)):
            edges = first + off + per * np.arange(int(tstop / per) + 1)
            edges = edges[(edges > t_rel + 8 * T6) & (edges + per / 2 < tstop)]
            if len(edges) < 2:
                raise spice.SimError(f"{cc}: too few edges to weigh its load")
            i = -w[f"i(v{cc})"]
            q = [trapz(i[(t >= e - EDGE) & (t <= e + per / 4)], t[(t >= e - EDGE) & (t <= e + per / 4)])
                 for e in edges]
            cap = float(np.mean(q)) / vdd
            res["c_clk"][cc] = cap
            p_clk += cap * vdd ** 2 / per
    res["p_clk"] = p_clk
    return res


def trapz(y: np.ndarray, x: np.ndarray) -> float:
    return float(np.sum((y[1:] + y[:-1]) * np.diff(x)) / 2)


def fmt_stats(a: np.ndarray) -> str:
    return f"min {a.min()*1e12:.1f} median {np.median(a)*1e12:.1f} max {a.max()*1e12:.1f} ps"


def main() -> int:
    ap = argparse.ArgumentParser()
    ap.add_argument("corner", nargs="?", default=None)
    ap.add_argument("--dsweep", action="store_true")
    ap.add_argument("--ck3sweep", action="store_true")
    ap.add_argument("--words", type=int, default=56, help="words in the main run (56: ~39 ns)")
    ap.add_argument("--tstep", type=float, default=5.0, help="transient step in ps")
    ap.add_argument("--tag", default="", help="run folder suffix")
    ap.add_argument("--d", type=float, default=100.0, help="ck1g56-to-d delay D in ps")
    a = ap.parse_args()
    if a.corner:
        os.environ["SPRTX_CORNER"] = a.corner
    global TSTEP, TAG
    TSTEP = a.tstep * 1e-12
    TAG = a.tag
    corner = spice.corner_name()
    n = check_wire_loads(spice.ROOT / "cells/ser_mux2.sp")
    print(f"wire loads: {n} nets of ser_mux2 match their fin counts")
    bits = prbs7(16 * a.words)
    words = bits.reshape(a.words, 16)

    if a.dsweep:
        ok = []
        sw = words[:7]
        for dps in range(-100, 401, 25):
            r = run_once(corner, sw, dps * 1e-12, f"d{dps}", full=False)
            good = r["errors"] == 0 and not r["rst_bad"]
            ok.append((dps, good))
            print(f"D = {dps:4d} ps: errors {r['errors']} of {r['bits']}, level margin "
                  f"{r['level_margin']*1e3:.0f} mV -> {'pass' if good else 'FAIL'}", flush=True)
        passing = [d for d, g in ok if g]
        if not passing:
            print("no D passes")
            return 1
        lo, hi = min(passing), max(passing)
        holes = [d for d, g in ok if lo <= d <= hi and not g]
        print(f"16:8 accepts D from {lo} to {hi} ps (25 ps steps, swept -100..400)"
              + (f"; failing inside: {holes}" if holes else ""))
        return 0 if not holes else 1

    if a.ck3sweep:
        ok = []
        sw = words[:7]
        for dps in range(0, 81, 5):
            r = run_once(corner, sw, a.d * 1e-12, f"ck3_{dps}", dly3=dps * 1e-12, full=False)
            good = r["errors"] == 0 and not r["rst_bad"]
            ok.append((dps, good))
            print(f"ck6-to-ck3 = {dps:3d} ps: errors {r['errors']} of {r['bits']} -> "
                  f"{'pass' if good else 'FAIL'}", flush=True)
        passing = [d for d, g in ok if g]
        print(f"4:2 accepts ck6-falling-to-ck3 delay from {min(passing) if passing else 'none'} to "
              f"{max(passing) if passing else 'none'} ps (5 ps steps, swept 0..80)")
        return 0

    r = run_once(corner, words, a.d * 1e-12, "prbs")
    print(f"corner {corner}, vdd {r['vdd']} V, D = {a.d:.0f} ps, DLY3 = DLY1 = {DLY3*1e12:.0f} ps")
    print(f"reset: outputs {'NOT ' if r['rst_bad'] else ''}cleared (ep = op = 0, en = on = 1)")
    print(f"bits checked {r['bits']} (E and O, true and complement), errors {r['errors']}, "
          f"level margin at the bit centres {r['level_margin']*1e3:.0f} mV")
    print(f"clock-to-y 16:8 (ck1g56 -> f): {fmt_stats(r['tcq168'])}")
    print(f"clock-to-y 8:4 (ck3 -> e, o):  {fmt_stats(r['tcq84'])}")
    print(f"clock-to-y 4:2 (ck6 -> ep, op): {fmt_stats(r['tcq42'])}")
    print(f"4:2 inputs against ck6 rising: setup {r['setup42']*1e12:.1f} ps, hold {r['hold42']*1e12:.1f} ps")
    print(f"y/yb skew at E, O: {fmt_stats(r['skew'])}")
    print(f"tree supply current {r['i_tree']*1e6:.0f} uA ({r['i_tree']*r['vdd']*1e6:.0f} uW); "
          f"clock pins (charge per rising edge / vdd): "
          + ", ".join(f"{k} {v*1e15:.1f} fF" for k, v in r["c_clk"].items())
          + f"; C*vdd^2*f over the six {r['p_clk']*1e6:.0f} uW")
    return 0 if (r["errors"] == 0 and not r["rst_bad"]) else 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except spice.SimError as e:
        print(f"FAIL: {e}", file=sys.stderr)
        sys.exit(1)
