#!/usr/bin/env python3
"""tx_out: the output stage's levels, de-emphasis, pad return loss and eye, between ideal sources.

Prints, per corner, each pad's levels and swing at main 45 and 63 and the lowest tail voltages, the
de-emphasis over the post and pre sweeps with the largest step and the reversals in both slots, the
return loss from 0.1 to 6.25 GHz and the pad capacitance, the select gates' load on ck12, each
block's supply current, and a 25 Gb/s PRBS7 transient's errors, eye and select-to-output delay.

    python3 bench/unit/tx_out.py [tt|ss|ff ...] [--wire W] [--wire-out W] [--skip-tran]
"""
from __future__ import annotations

import argparse
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import spice  # noqa: E402

UI = 40e-12
T12 = 2 * UI                     # ck12 period
STREAM_SWING = 0.30              # cml_latch output, the least it gives
CK_SWING = 0.45                  # select buffer output
EDGE = 10e-12                    # 0-100 % edge of the ideal sources

PORTS = ("main_e_p main_e_n main_o_p main_o_n pre_e_p pre_e_n pre_o_p pre_o_n post_e_p post_e_n "
         "post_o_p post_o_n ck12p ck12n main0 main1 main2 main3 main4 main5 pre0 pre1 pre2 pre3 "
         "post0 post1 post2 post3 post4 nb_pd nb_dac txp txn vdd vss")
STREAMS = ["main_e", "main_o", "pre_e", "pre_o", "post_e", "post_o"]
CODEBITS = {"main": 6, "pre": 4, "post": 5}


def prbs7(n: int, seed: int = 0x7F) -> np.ndarray:
    """x^7 + x^6 + 1, fixed seed; returns n bits (0/1)."""
    s = seed & 0x7F
    out = []
    for _ in range(n):
        b = ((s >> 6) ^ (s >> 5)) & 1
        s = ((s << 1) | b) & 0x7F
        out.append(b)
    return np.array(out, dtype=int)


def common(corner: str, wire: float, wire_out: float) -> tuple[str, float]:
    # Ideal sources around the block: six CML streams (high = vdd, low = vdd - 0.3 V, the least
    # swing a cml_latch gives), a 12.5 GHz CML ck12 (high = vdd, low = vdd - 0.45 V), nb_pd and
    # nb_dac each from 100 uA into a 10-fin nmos_lvt diode, static CMOS tap codes, and the pads
    # into 50 ohm per side to vdd with 150 fF per side.
    p = spice.corner_params(corner, wire=wire, wire_out=wire_out)
    vdd = float(p["vdd"])
    deck = spice.header(corner, wire=wire, wire_out=wire_out)
    deck += spice.cells() + spice.levels("tx_out")
    deck += f"""
Vdd vdd 0 {vdd}
Vfe vfe 0 {vdd}
* bias: ideal 100 uA into 10-fin nmos_lvt diodes (10 uA a fin)
Ipd vdd nb_pd 100u
Npd nb_pd nb_pd 0 0 nmos_lvt l=20n nfin=10
Idac vdd nb_dac 100u
Ndac nb_dac nb_dac 0 0 nmos_lvt l=20n nfin=10
* ideal load: 50 ohm per side to a supply at vdd
Rlp txp vfe 50
Rln txn vfe 50
Xdut {PORTS.replace('vss', '0')} tx_out
* 1 Gohm from every node to ground (< 1 nA a node): lets the operating point converge with the
* off slot's source nodes nearly floating (without it one tt code point failed to converge)
.option rshunt=1e9
"""
    return deck, vdd


def code_sources(vdd: float, main: int, pre: int, post: int) -> str:
    s = ""
    for tap, code in (("main", main), ("pre", pre), ("post", post)):
        for i in range(CODEBITS[tap]):
            s += f"V{tap}{i} {tap}{i} 0 {vdd if (code >> i) & 1 else 0}\n"
    return s


def static_streams(vdd: float) -> str:
    lo = vdd - STREAM_SWING
    s = ""
    for st in STREAMS:
        s += f"V{st}_p {st}_p 0 {vdd}\nV{st}_n {st}_n 0 {lo}\n"
    return s


def alter_code(tap: str, code: int, vdd: float) -> str:
    return "".join(f"alter v{tap}{i} dc = {vdd if (code >> i) & 1 else 0}\n"
                   for i in range(CODEBITS[tap]))


def alter_stream(st: str, bit: int, vdd: float) -> str:
    hi, lo = vdd, vdd - STREAM_SWING
    return (f"alter v{st}_p dc = {hi if bit else lo}\n"
            f"alter v{st}_n dc = {lo if bit else hi}\n")


def alter_ck(even: bool, vdd: float) -> str:
    hi, lo = vdd, vdd - CK_SWING
    return f"alter vck12p dc = {hi if even else lo}\nalter vck12n dc = {lo if even else hi}\n"


def parse_res(text: str, tag: str) -> list[list[float]]:
    rows = []
    for line in text.splitlines():
        f = line.split()
        if f and f[0] == tag:
            try:
                rows.append([float(x) for x in f[1:]])
            except ValueError as e:
                raise spice.SimError(f"unparsed result line: {line!r}") from e
    return rows


# ---------------------------------------------------------------------------------------------
def op_levels(corner, wire, wire_out):
    """Operating points (one deck each, run two at a time): levels, tail voltages, supply per
    block, and the de-emphasis sweeps."""
    base, vdd = common(corner, wire, wire_out)
    p = spice.corner_params(corner, wire=wire, wire_out=wire_out)
    rfac = float(p["rfac"])
    probe = ("echo RES $&vd $&v(txp) $&v(txn) $&v(xdut.tail_m) $&v(xdut.tail_r) $&v(xdut.tail_p)"
             " $&i(vdd) $&i(vfe)")
    pd = " ".join(f"$&v(xdut.xpd_{x}.a1p) $&v(xdut.xpd_{x}.a1n) $&v(xdut.{x}_p) $&v(xdut.{x}_n)"
                  for x in ("me", "mo", "re", "ro", "pe", "po"))

    def deck(main, pre, post, even, bits):
        d = base + code_sources(vdd, main, pre, post)
        hi, lo = vdd, vdd - STREAM_SWING
        for st in STREAMS:
            b = bits.get(st, 0)
            d += f"V{st}_p {st}_p 0 {hi if b else lo}\nV{st}_n {st}_n 0 {lo if b else hi}\n"
        ck_hi, ck_lo = vdd, vdd - CK_SWING
        d += (f"Vck12p ck12p 0 {ck_hi if even else ck_lo}\n"
              f"Vck12n ck12n 0 {ck_lo if even else ck_hi}\n")
        d += (".control\nop\nlet vd = v(txp) - v(txn)\n" + probe + "\necho PD " + pd +
              "\n.endc\n.end\n")
        return d

    jobs = []          # (key, deck)
    for main in (45, 63):
        for even in (1, 0):
            for b in (1, 0):
                slot = "e" if even else "o"
                jobs.append((("LVL", main, even, b),
                             deck(main, 0, 0, even, {f"main_{slot}": b})))
    for tap, n in (("post", 32), ("pre", 16)):
        for code in range(n):
            for even in (1, 0):
                slot = "e" if even else "o"
                for b, c in ((1, 1), (1, 0), (0, 0), (0, 1)):
                    jobs.append((("DE", int(tap == "post"), code, even, b, c),
                                 deck(45, code if tap == "pre" else 0,
                                      code if tap == "post" else 0, even,
                                      {f"main_{slot}": b, f"{tap}_{slot}": c})))
    wd = spice.workdir(f"tx_out/{corner}_w{wire:g}_{wire_out:g}/op")

    def one(i_job):
        i, (key, d) = i_job
        # one folder per worker thread: run() rewrites .spiceinit, which a parallel run reads
        text = spice.run(d, wd / threading.current_thread().name, f"op{i:03d}")
        res = [l.split()[1:] for l in text.splitlines() if l.startswith("RES ")]
        pdl = [l.split()[1:] for l in text.splitlines() if l.startswith("PD ")]
        if len(res) != 1 or len(res[0]) != 8 or len(pdl) != 1 or len(pdl[0]) != 24:
            raise spice.SimError(f"op{i:03d} {key}: result lines missing or garbled")
        try:
            return key, [float(x) for x in res[0]], [float(x) for x in pdl[0]]
        except ValueError as e:
            raise spice.SimError(f"op{i:03d} {key}: unparsed {res[0]}") from e

    with ThreadPoolExecutor(2) as ex:
        out = list(ex.map(one, enumerate(jobs)))
    lvl = np.array([list(k[1:]) + r for k, r, _ in out if k[0] == "LVL"])
    de = np.array([list(k[1:]) + r for k, r, _ in out if k[0] == "DE"])
    # predriver chain currents at main 45 (first job): (vdd - v) / R over both loads of each stage
    # (the load values 1250/m and 250/m ohm are those of cells/predrv.sp; keep them equal)
    v = out[0][2]
    ipd = {}
    for j, (x, m) in enumerate((("me", 1), ("mo", 1), ("re", .5), ("ro", .5), ("pe", .5), ("po", .5))):
        a1p, a1n, op_, on_ = v[4 * j:4 * j + 4]
        ipd[x] = ((2 * vdd - a1p - a1n) / (1250 / m * rfac) + (2 * vdd - op_ - on_) / (250 / m * rfac))
    return vdd, lvl, de, ipd


def de_emphasis(de: np.ndarray, tap_is_post: int, even: int):
    """De-emphasis per code from the four (b, c) operating points of one slot."""
    rows = de[(de[:, 0] == tap_is_post) & (de[:, 2] == even)]
    codes = np.unique(rows[:, 1]).astype(int)
    out = []
    for k in codes:
        r = rows[rows[:, 1] == k]
        v = {(int(x[3]), int(x[4])): x[5] for x in r}
        steady = (v[(1, 1)] - v[(0, 0)]) / 2          # tap bit equals main bit: main - tap
        trans = (v[(1, 0)] - v[(0, 1)]) / 2           # tap bit opposite: main + tap
        if steady <= 0 or trans <= 0:
            raise spice.SimError(f"de-emphasis: non-positive level at code {k} ({steady}, {trans})")
        out.append((k, 20 * np.log10(trans / steady), steady, trans))
    return np.array(out)


# ---------------------------------------------------------------------------------------------
def ac_pad(corner, wire, wire_out):
    """Differential pad admittance of tx_out (ideal load taken out) and the select gate load.
    The pad capacitance is Im(Y) / omega at 6.25 GHz."""
    deck, vdd = common(corner, wire, wire_out)
    deck += code_sources(vdd, 45, 0, 0) + static_streams(vdd)
    deck += f"Vck12p ck12p 0 dc {vdd} ac 0\nVck12n ck12n 0 dc {vdd - CK_SWING} ac 0\n"
    # differential 1 A test current into the pads (a port in parallel with the ideal load)
    deck += "Iacp 0 txp dc 0 ac 1\nIacn 0 txn dc 0 ac -1\n"
    deck += ".ac lin 60 0.1e9 6.25e9\n"
    deck += (".control\nrun\n"
             "let zd = v(txp) - v(txn)\nlet yd = 1/zd - 1/100\n"
             "wrdata ac.txt real(yd) imag(yd)\n"
             "alter iacp ac = 0\nalter iacn ac = 0\nalter vck12p ac = 1\nrun\n"
             "wrdata ckp.txt imag(-i(vck12p))\n"
             "alter vck12p ac = 0\nalter vck12n ac = 1\nrun\n"
             "wrdata ckn.txt imag(-i(vck12n))\n"
             ".endc\n.end\n")
    wd = spice.workdir(f"tx_out/{corner}_w{wire:g}_{wire_out:g}")
    spice.run(deck, wd, "ac")
    a = read_wrdata(wd / "ac.txt", 2)
    f = a[:, 0]
    yd = a[:, 1] + 1j * a[:, 3] if a.shape[1] >= 4 else None
    if yd is None or len(f) != 60:
        raise spice.SimError("ac: garbled admittance data")
    zd = 1 / yd
    gam = (zd - 100) / (zd + 100)
    rl = -20 * np.log10(np.abs(gam))
    w = 2 * np.pi * f[-1]
    cpad = np.imag(2 * yd[-1]) / w                  # per side: Yse = 2 Yd
    ckp = read_wrdata(wd / "ckp.txt", 1)
    ckn = read_wrdata(wd / "ckn.txt", 1)
    cgp = ckp[-1, 1] / (2 * np.pi * ckp[-1, 0])
    cgn = ckn[-1, 1] / (2 * np.pi * ckn[-1, 0])
    return float(rl.min()), float(f[np.argmin(rl)]), float(cpad), float(cgp), float(cgn)


def read_wrdata(path: Path, ncols: int) -> np.ndarray:
    if not path.exists():
        raise spice.SimError(f"{path}: missing")
    a = np.loadtxt(path, ndmin=2)
    if a.size == 0 or a.shape[1] < 2 * ncols or not np.all(np.isfinite(a)):
        raise spice.SimError(f"{path}: garbled")
    return a


# ---------------------------------------------------------------------------------------------
def tran_eye(corner, wire, wire_out, main=45, pre=2, post=8, nbits=254):
    """PRBS7 at 25 Gb/s into the ideal load: errors and eye at the pad. The width is counted over
    sampling phases 0..40 ps after each slot's select edge, so an opening that runs past the next
    edge is cut there (the figure is a lower bound)."""
    deck, vdd = common(corner, wire, wire_out)
    deck += code_sources(vdd, main, pre, post)
    deck += "Cfp txp 0 150f\nCfn txn 0 150f\n"
    bits = prbs7(nbits + 4)
    E, O = bits[0::2], bits[1::2]
    nk = len(E) - 2
    t0 = 200e-12                                  # first even slot opens at t0 (ck12p rising)
    # stream values per half-rate period k (k from 0; index -1 -> 0)
    def g(a, k):
        return int(a[k]) if 0 <= k < len(a) else 0
    streams = {
        "main_e": [g(E, k) for k in range(nk)], "main_o": [g(O, k) for k in range(nk)],
        "pre_e": [g(O, k) for k in range(nk)], "pre_o": [g(E, k + 1) for k in range(nk)],
        "post_e": [g(O, k - 1) for k in range(nk)], "post_o": [g(E, k) for k in range(nk)],
    }
    hi, lo = vdd, vdd - STREAM_SWING
    for st, vals in streams.items():
        # *_e changes at ck12p falling before its slot (t0 + k T12 - UI); *_o at ck12p rising.
        off = -UI if st.endswith("_e") else 0.0
        for pol in ("p", "n"):
            pts = []
            prev = None
            for k, v in enumerate(vals):
                lvl = (hi if v else lo) if pol == "p" else (lo if v else hi)
                tc = t0 + k * T12 + off
                if prev is None:
                    pts.append((0.0, lvl))
                elif lvl != prev:
                    pts += [(tc - EDGE / 2, prev), (tc + EDGE / 2, lvl)]
                prev = lvl
            deck += f"V{st}_{pol} {st}_{pol} 0 pwl(" + " ".join(f"{t:.4e} {v:.4f}" for t, v in pts) + ")\n"
    tstop = t0 + nk * T12
    ckhi, cklo = vdd, vdd - CK_SWING
    # ck12p: high for the even slot [t0 + k T12, t0 + k T12 + UI)
    deck += (f"Vck12p ck12p 0 pulse({cklo} {ckhi} {t0 - T12 - EDGE/2:.4e} {EDGE:.3e} {EDGE:.3e} "
             f"{UI - EDGE:.4e} {T12:.4e})\n")
    deck += (f"Vck12n ck12n 0 pulse({ckhi} {cklo} {t0 - T12 - EDGE/2:.4e} {EDGE:.3e} {EDGE:.3e} "
             f"{UI - EDGE:.4e} {T12:.4e})\n")
    deck += f".tran 0.5p {tstop:.4e}\n.option method=gear\n"
    deck += ".control\nrun\nwrite tran.raw v(txp) v(txn) i(vdd)\n.endc\n.end\n"
    wd = spice.workdir(f"tx_out/{corner}_w{wire:g}_{wire_out:g}")
    spice.run(deck, wd, "tran")
    w = spice.read_raw(wd / "tran.raw")
    t = w["time"]
    spice.require_end(t, tstop)
    vd = w["v(txp)"] - w["v(txn)"]
    # expected output sign in slot n (n = 2k even, 2k+1 odd): bit b[n]
    tt = np.arange(t0, tstop, 0.25e-12)
    v = np.interp(tt, t, vd)
    nslots = int((tstop - t0) / UI)
    exp = bits[:nslots]
    skip = 8                                      # settle: first slots not judged
    phases = np.arange(0, 160) * 0.25e-12         # 0..40 ps after the slot's clock edge
    opening = []
    for ph in phases:
        idx = np.searchsorted(tt, t0 + np.arange(skip, nslots) * UI + ph)
        idx = np.clip(idx, 0, len(tt) - 1)
        s = v[idx] * (2 * exp[skip:nslots] - 1)
        opening.append(s.min())
    opening = np.array(opening)
    best = int(np.argmax(opening))
    errors = int(np.sum(opening[best] <= 0)) if opening[best] <= 0 else 0
    # count errors at the best phase
    idx = np.searchsorted(tt, t0 + np.arange(skip, nslots) * UI + phases[best])
    s = v[np.clip(idx, 0, len(tt) - 1)] * (2 * exp[skip:nslots] - 1)
    errors = int(np.sum(s <= 0))
    width = float(np.sum(opening > 0)) * 0.25e-12 / UI
    i_avg = -float(np.mean(w["i(vdd)"][t > t0 + skip * UI]))
    # delay from the select clock edge (slot boundary) to the output zero crossing
    m = tt > t0 + skip * UI
    sg = np.sign(v[m])
    tc = tt[m][:-1][np.diff(sg) != 0]
    if len(tc) < 10:
        raise spice.SimError(f"tran: only {len(tc)} output crossings")
    delay = float(np.median((tc - t0) % UI))
    return dict(errors=errors, bits=nslots - skip, eye_mv=opening[best] * 1e3,
                eye_ui=width, phase_ps=phases[best] * 1e12, i_vdd_ma=i_avg * 1e3,
                delay_ps=delay * 1e12)


# ---------------------------------------------------------------------------------------------
def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("corners", nargs="*", default=["tt", "ss", "ff"])
    ap.add_argument("--wire", type=float, default=1.0)
    ap.add_argument("--wire-out", type=float, default=1.0)
    ap.add_argument("--skip-tran", action="store_true")
    a = ap.parse_args()
    for c in a.corners:
        tag = f"{c}_w{a.wire:g}_{a.wire_out:g}"
        rl, frl, cpad, cgp, cgn = ac_pad(c, a.wire, a.wire_out)
        vdd, lvl, de, ipd = op_levels(c, a.wire, a.wire_out)
        print(f"== tx_out {tag} (vdd {vdd})")
        for main in (45, 63):
            for even in (1, 0):
                r = lvl[(lvl[:, 0] == main) & (lvl[:, 1] == even)]
                one, zero = r[r[:, 2] == 1][0], r[r[:, 2] == 0][0]
                print(f"main {main} {'even' if even else 'odd '}: swing {one[3]*1e3:6.1f} / "
                      f"{zero[3]*1e3:6.1f} mV diff, pad low {one[5]:.3f} high {one[4]:.3f} V, "
                      f"tail_m {one[6]:.3f} V, i(vdd) {-one[9]*1e3:.2f} mA, load {-one[10]*1e3:.2f} mA")
        for tap, post in (("post", 1), ("pre", 0)):
            for even in (1, 0):
                d = de_emphasis(de, post, even)
                steps = np.diff(d[:, 1])
                print(f"{tap} {'even' if even else 'odd '}: de max {d[-1,1]:.2f} dB, "
                      f"largest step {steps.max():.3f} dB, reversals {int(np.sum(steps <= 0))}, "
                      f"codes " + " ".join(f"{int(k)}:{x:.2f}" for k, x, *_ in d[::4]))
        r = de[(de[:, 0] == 1) & (de[:, 1] == 31)]
        print(f"lowest tail: main {de[:, 8].min():.3f} pre {de[:, 9].min():.3f} "
              f"post {de[:, 10].min():.3f} V (over both sweeps); main at post 31 transition "
              f"{r[:, 8].min():.3f} V")
        print(f"predrivers: " + " ".join(f"{k} {v*1e3:.2f}" for k, v in ipd.items())
              + f" mA, total {sum(ipd.values())*1e3:.2f} mA")
        print(f"return loss min {rl:.2f} dB at {frl/1e9:.2f} GHz; pad C {cpad*1e15:.1f} fF a side "
              f"at 6.25 GHz; select gate C ck12p {cgp*1e15:.1f} fF, ck12n {cgn*1e15:.1f} fF")
        if not a.skip_tran:
            e = tran_eye(c, a.wire, a.wire_out)
            print(f"eye (main 45 pre 2 post 8, ideal load): errors {e['errors']} of {e['bits']} bits, "
                  f"height {e['eye_mv']:.1f} mV, width {e['eye_ui']:.2f} UI at phase "
                  f"{e['phase_ps']:.1f} ps, select edge to crossing {e['delay_ps']:.1f} ps, "
                  f"i(vdd) {e['i_vdd_ma']:.2f} mA")
        sys.stdout.flush()


if __name__ == "__main__":
    main()
