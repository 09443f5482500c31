#!/usr/bin/env python3
"""retimer: the retimer's capture window, clock-to-q, swings and bits, from an ideal clock and streams.

Prints, per corner, capture_early_ps, capture_late_ps and capture_window_ps (the E/O crossing's
passing offsets after the ck12p rising crossing, ps) and, at the centre offset of 40 ps,
bits_checked, bit_errors, tcq_mean_ps, tcq_max_ps, each stream's phase range, clear_after_slot_ps,
clear_before_slot_ps, swing_min_mv, swing_median_mv, diff_min_mv and idd_ma. --offset runs only the
offsets given (ps), one line each, with no sweep.

    python3 bench/unit/retimer.py [--corner tt ss ff] [--ckswing 0.35] [--offset 40]
"""
from __future__ import annotations

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import spice  # noqa: E402

PER = 80e-12          # ck12 period, two UI
T0 = 100e-12          # first ck12p rising crossing
NFILL = 4             # periods before the first checked slot
NCHK = 64             # checked periods: 128 PRBS7 bits
NP = NFILL + NCHK + 1
TSTOP = T0 + NP * PER
TCK = 12e-12          # clock 0-100 % transition (CML from the retimer's buffer)
TDAT = 15e-12         # E/O 0-100 % transition (CMOS from the 4:2 stage)
CLOAD = 1.5e-15       # predriver input stand-in, per side
J0 = 2                # index of the E/O word present at the first crossing after t = 0

STREAMS = {           # name: (slot phase 'H' or 'L', latch opens on 'rise' or 'fall')
    "main_e": ("H", "fall"), "pre_e": ("H", "fall"), "post_e": ("H", "fall"),
    "main_o": ("L", "rise"), "pre_o": ("L", "rise"), "post_o": ("L", "rise"),
}


def prbs7(n: int, seed: int = 0x7F) -> np.ndarray:
    """PRBS7, x^7 + x^6 + 1, Fibonacci form."""
    s, out = seed, []
    for _ in range(n):
        b = ((s >> 6) ^ (s >> 5)) & 1
        s = ((s << 1) | b) & 0x7F
        out.append(b)
    return np.array(out, dtype=int)


BITS = prbs7(2 * (NP + J0 + 4))
E, O = BITS[0::2], BITS[1::2]


def expected(stream: str, n: int) -> int:
    """The bit a stream must carry in slot n. With 0 < off < 80 ps an ideal capture pair holds
    E[n+1], O[n+1] through H_n (the architecture's naming, Tap generation)."""
    return {"main_e": E[n], "pre_e": O[n], "post_e": O[n - 1],
            "main_o": O[n], "pre_o": E[n + 1], "post_o": E[n]}[stream]


def pwl(bits: np.ndarray, off: float, vdd: float, invert: bool) -> str:
    """Rail-to-rail stream: word j + J0 from crossing T0 + off + 80 ps (j - 1) on."""
    lvl = lambda b: vdd * (1 - b if invert else b)  # noqa: E731
    pts = [(0.0, lvl(bits[J0 - 1 + int(np.floor((0 - T0 - off) / PER)) + 1]))]
    j = int(np.floor((0 - T0 - off) / PER)) + 1
    while T0 + off + j * PER < TSTOP + PER:
        tc = T0 + off + j * PER
        a, b = bits[j + J0 - 1], bits[j + J0]
        if tc - TDAT / 2 > pts[-1][0]:
            pts.append((tc - TDAT / 2, lvl(a)))
            pts.append((tc + TDAT / 2, lvl(b)))
        j += 1
    return " ".join(f"{t * 1e12:.3f}p {v:.4f}" for t, v in pts)


def deck(offs: list[float], corner: str, ckswing: float) -> tuple[str, list[str]]:
    """One retimer copy an offset, each on its own supply source, on one ideal CML ck12 (high =
    vdd, ckswing below). E and O are rail-to-rail PRBS7 streams (even bits to E, odd to O) crossing
    together at T0 + off + 80 ps j."""
    vdd = float(spice.corner_params(corner)["vdd"])
    lo = vdd - ckswing
    d = [spice.header(corner), spice.cells(), spice.levels("retimer")]
    d.append("* bias: the project's bias cell from an ideal 100 uA on its own supply; nb is its nb_rt")
    d.append(f"Vref vref 0 {vdd}\nIref vref iref 100u\nXbias iref nb_ck nb nb_pd nb_dac nb_dcc vref 0 bias")
    d.append(f"Vckp ck12p 0 PULSE({lo:.4f} {vdd:.4f} {(T0 - TCK / 2) * 1e12:.3f}p {TCK * 1e12:.1f}p "
             f"{TCK * 1e12:.1f}p {(PER / 2 - TCK) * 1e12:.3f}p {PER * 1e12:.1f}p)")
    d.append(f"Vckn ck12n 0 PULSE({vdd:.4f} {lo:.4f} {(T0 - TCK / 2) * 1e12:.3f}p {TCK * 1e12:.1f}p "
             f"{TCK * 1e12:.1f}p {(PER / 2 - TCK) * 1e12:.3f}p {PER * 1e12:.1f}p)")
    save = ["v(ck12p)", "v(ck12n)"]
    for i, off in enumerate(offs):
        d.append(f"* copy {i}: E/O crossing {off * 1e12:.1f} ps after ck12p rising")
        d.append(f"Vdd{i} vdd{i} 0 {vdd}")
        d.append(f"Vep{i} ep{i} 0 PWL({pwl(E, off, vdd, False)})")
        d.append(f"Ven{i} en{i} 0 PWL({pwl(E, off, vdd, True)})")
        d.append(f"Vop{i} op{i} 0 PWL({pwl(O, off, vdd, False)})")
        d.append(f"Von{i} on{i} 0 PWL({pwl(O, off, vdd, True)})")
        outs = " ".join(f"{s}_{pol}{i}" for s in ("main_e", "main_o", "pre_e", "pre_o", "post_e", "post_o")
                        for pol in ("p", "n"))
        d.append(f"X{i} ep{i} en{i} op{i} on{i} ck12p ck12n nb {outs} vdd{i} 0 retimer")
        for s in STREAMS:
            for pol in ("p", "n"):
                d.append(f"Cl_{s}_{pol}{i} {s}_{pol}{i} 0 {CLOAD}")
                save.append(f"v({s}_{pol}{i})")
        save.append(f"i(vdd{i})")
    d.append(".control\nset filetype=binary\n"
             f"tran 0.5p {TSTOP * 1e12:.1f}p 0 1p\n"
             f"write ret.raw {' '.join(save)}\n.endc\n.end\n")
    return "\n".join(d), save


def crossings(t: np.ndarray, x: np.ndarray, rising: bool | None = None) -> np.ndarray:
    s = np.sign(x)
    idx = np.nonzero(s[:-1] * s[1:] < 0)[0]
    if rising is not None:
        idx = idx[(x[idx + 1] > x[idx]) == rising]
    return t[idx] - x[idx] * (t[idx + 1] - t[idx]) / (x[idx + 1] - x[idx])


def measure(w: dict, i: int) -> dict:
    """Figures of copy i from its waveforms.

    Each stream is decided by the sign of p - n at its slot centre (H: 20 ps after the ck12p rising
    crossing, L: 60 ps) for every slot after NFILL. tcq is a stream's crossing less the clock
    crossing that opened its latch; the phases are stream crossings after ck12p rising, mod 80 ps.
    clear_after and clear_before are the least times from a slot's end to the stream's next crossing
    and from a crossing to its slot's start, at the retimer against its own ck12. The swing is the
    lowest high of the 1s less the highest low of the 0s at slot centre, single-ended, so it holds
    the kicks of latch inputs that change during hold (settled: from median levels). idd is one
    retimer's mean supply current over the check."""
    t = w["time"]
    ck = w["v(ck12p)"] - w["v(ck12n)"]
    rises = crossings(t, ck, True)
    falls = crossings(t, ck, False)
    want = T0 + np.arange(len(rises)) * PER
    if len(rises) < NP or np.max(np.abs(rises[:NP] - want[:NP])) > 1e-12:
        raise spice.SimError("ck12 crossings are not where the stimulus puts them")
    tlo, thi = T0 + NFILL * PER, T0 + (NFILL + NCHK) * PER
    res = {"errors": 0, "checked": 0, "tcq": [], "after": np.inf, "before": np.inf,
           "swing": np.inf, "settled": np.inf, "diff": np.inf, "phase": {}}
    for s, (slot, opens) in STREAMS.items():
        vp, vn = w[f"v({s}_p{i})"], w[f"v({s}_n{i})"]
        dif = vp - vn
        ns = np.arange(NFILL, NFILL + NCHK)
        tc = T0 + ns * PER + (20e-12 if slot == "H" else 60e-12)
        dv = np.interp(tc, t, dif)
        got = (dv > 0).astype(int)
        exp = np.array([expected(s, n) for n in ns])
        res["errors"] += int(np.sum(got != exp))
        res["checked"] += len(ns)
        res["diff"] = min(res["diff"], float(np.min(np.abs(dv))))
        for v, pol in ((vp, 1), (vn, 0)):
            sv = np.interp(tc, t, v)
            one = sv[exp == pol]
            zero = sv[exp != pol]
            if len(one) and len(zero):
                res["swing"] = min(res["swing"], float(np.min(one) - np.max(zero)))
                res["settled"] = min(res["settled"], float(np.median(one) - np.median(zero)))
        xs = crossings(t, dif)
        xs = xs[(xs > tlo - PER) & (xs < thi)]
        if len(xs) < 8:
            raise spice.SimError(f"copy {i} {s}: only {len(xs)} transitions")
        ph = np.mod(xs - T0, PER)
        res["phase"][s] = (float(np.min(ph)), float(np.max(ph)))
        # a stream used in H must cross in L (phase 40..80 ps) and the reverse
        lo_b, hi_b = (PER / 2, PER) if slot == "H" else (0.0, PER / 2)
        res["after"] = min(res["after"], float(np.min(ph - lo_b)))
        res["before"] = min(res["before"], float(np.min(hi_b - ph)))
        edges = falls if opens == "fall" else rises
        for x in xs:
            e = edges[edges <= x]
            if len(e):
                res["tcq"].append(x - e[-1])
    sel = (t >= tlo) & (t <= thi)
    res["idd"] = float(-np.trapezoid(w[f"i(vdd{i})"][sel], t[sel]) / (t[sel][-1] - t[sel][0]))
    return res


def run_offsets(offs: list[float], corner: str, ckswing: float, tag: str) -> dict[float, dict]:
    text, save = deck(offs, corner, ckswing)
    wd = spice.workdir(f"retimer/{corner}_{tag}")
    log = spice.run(text, wd, "ret")
    w = spice.read_raw(wd / "ret.raw")
    spice.require_end(w["time"], TSTOP, f"retimer {corner} {tag}")
    for v in save:
        if v.lower() not in w:
            raise spice.SimError(f"{v} missing from the waveform ({log[-200:]})")
    return {off: measure(w, i) for i, off in enumerate(offs)}


def sweep(corner: str, ckswing: float, jobs: int) -> dict[float, dict]:
    """Offsets in 5 ps steps from -15 to 95 ps, then 1 ps steps beside each edge of the window: the
    offsets at which every stream carries the right bit with the fixed latency."""
    coarse = [x * 1e-12 for x in range(-15, 96, 5)]
    halves = [coarse[0::2], coarse[1::2]]
    res: dict[float, dict] = {}
    with ThreadPoolExecutor(max_workers=jobs) as ex:
        for r in ex.map(lambda a: run_offsets(a[1], corner, ckswing, f"coarse{a[0]}"),
                        enumerate(halves)):
            res.update(r)
    ok = [o for o in sorted(res) if res[o]["errors"] == 0]
    if 40e-12 not in ok:
        raise spice.SimError(f"{corner}: the centre offset 40 ps fails ({res[40e-12]['errors']} errors)")
    # the window around the centre, then 1 ps steps beside each edge
    offs = sorted(res)
    c = offs.index(40e-12)
    a = c
    while a > 0 and res[offs[a - 1]]["errors"] == 0:
        a -= 1
    b = c
    while b < len(offs) - 1 and res[offs[b + 1]]["errors"] == 0:
        b += 1
    fine = []
    if a > 0:
        fine += [offs[a] - k * 1e-12 for k in range(1, 5)]
    if b < len(offs) - 1:
        fine += [offs[b] + k * 1e-12 for k in range(1, 5)]
    if fine:
        parts = [fine[:len(fine) // 2], fine[len(fine) // 2:]] if jobs > 1 else [fine]
        with ThreadPoolExecutor(max_workers=jobs) as ex:
            for r in ex.map(lambda a: run_offsets(a[1], corner, ckswing, f"fine{a[0]}"),
                            enumerate(p for p in parts if p)):
                res.update(r)
    return res


def report(corner: str, res: dict[float, dict]) -> None:
    offs = sorted(res)
    c = min(offs, key=lambda o: abs(o - 40e-12))
    a = b = offs.index(c)
    while a > 0 and res[offs[a - 1]]["errors"] == 0:
        a -= 1
    while b < len(offs) - 1 and res[offs[b + 1]]["errors"] == 0:
        b += 1
    print(f"# {corner}: offset (ps): errors / checked")
    print("# " + "  ".join(f"{o * 1e12:.0f}:{res[o]['errors']}" for o in offs))
    open_lo = a == 0
    open_hi = b == len(offs) - 1
    if open_lo or open_hi:
        raise spice.SimError(f"{corner}: the window reaches the end of the sweep; its edge is not found")
    spice.figure(f"{corner}.capture_early_ps", offs[a] * 1e12, "{:.1f}")
    spice.figure(f"{corner}.capture_late_ps", offs[b] * 1e12, "{:.1f}")
    spice.figure(f"{corner}.capture_window_ps", (offs[b] - offs[a]) * 1e12, "{:.1f}")
    r = res[c]
    spice.figure(f"{corner}.bits_checked", r["checked"], "{:.0f}")
    spice.figure(f"{corner}.bit_errors", r["errors"], "{:.0f}")
    spice.figure(f"{corner}.tcq_mean_ps", np.mean(r["tcq"]) * 1e12, "{:.1f}")
    spice.figure(f"{corner}.tcq_max_ps", np.max(r["tcq"]) * 1e12, "{:.1f}")
    for s, (lo, hi) in r["phase"].items():
        spice.figure(f"{corner}.{s}_phase_min_ps", lo * 1e12, "{:.1f}")
        spice.figure(f"{corner}.{s}_phase_max_ps", hi * 1e12, "{:.1f}")
    spice.figure(f"{corner}.clear_after_slot_ps", r["after"] * 1e12, "{:.1f}")
    spice.figure(f"{corner}.clear_before_slot_ps", r["before"] * 1e12, "{:.1f}")
    spice.figure(f"{corner}.swing_min_mv", r["swing"] * 1e3, "{:.0f}")
    spice.figure(f"{corner}.swing_median_mv", r["settled"] * 1e3, "{:.0f}")
    spice.figure(f"{corner}.diff_min_mv", r["diff"] * 1e3, "{:.0f}")
    spice.figure(f"{corner}.idd_ma", r["idd"] * 1e3, "{:.3f}")


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", nargs="+", default=[spice.corner_name()])
    # 0.35 V is about the least the clock's buffer gives (0.36 V at ss)
    ap.add_argument("--ckswing", type=float, default=0.35, help="ck12 single-ended swing, V")
    ap.add_argument("--jobs", type=int, default=2, help="ngspice runs at once (one thread each)")
    ap.add_argument("--offset", type=float, nargs="+", help="only these offsets (ps), no sweep")
    args = ap.parse_args()
    for corner in args.corner:
        if args.offset:
            res = run_offsets([o * 1e-12 for o in args.offset], corner, args.ckswing, "pick")
            for o, r in res.items():
                print(f"# {corner} off {o * 1e12:.1f} ps: errors {r['errors']}/{r['checked']}, "
                      f"tcq {np.mean(r['tcq']) * 1e12:.1f}/{np.max(r['tcq']) * 1e12:.1f} ps, "
                      f"swing {r['swing'] * 1e3:.0f} mV, diff {r['diff'] * 1e3:.0f} mV, "
                      f"clear after/before slot {r['after'] * 1e12:.1f}/{r['before'] * 1e12:.1f} ps, "
                      f"idd {r['idd'] * 1e3:.3f} mA")
            continue
        report(corner, sweep(corner, args.ckswing, args.jobs))
    return 0


if __name__ == "__main__":
    sys.exit(main())
