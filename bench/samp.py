#!/usr/bin/env python3
"""samp: the sampler's input offset over mismatch seeds, its resolution time and its loads.

Prints offset_mv (worst threshold over the seeds, mV) with each seed's offset and memory_mv,
resolve_ps (the time to resolve 5 mV in, ps), ck_load_ff, in_cap_ff and supply_ua.

    python3 bench/samp.py [--corner tt|ss|ff] [--wire W]
"""
from __future__ import annotations

import argparse
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import mismatch  # noqa: E402
import spice  # noqa: E402

CELL = "samp"
SEEDS = (0, 1, 2, 3, 4)
CLOCK = (80e-12, 40e-12)     # period and high time: 12.5 GHz
# The offset runs hold ck high for 80 ps, not 40: a level microvolts from the threshold then
# resolves before the precharge, where at 12.5 GHz it can be left half decided and unreadable. The
# precharge, which sets what the last decision leaves behind, keeps its 40 ps.
OFFSET_CLOCK = (120e-12, 80e-12)
CK_TR = 12e-12               # clock edges, 0-100 %
FIRST_EDGE = 60e-12          # first rising edge at 50 %
IN_TR = 2e-12                # input steps, in the middle of the precharge
VCM_DROP = 0.15              # input common mode below vdd (the CTLE's output)
QLOAD = 0.8e-15              # stand-in for the first 1:2's d input (10 gate fins) and its wire
WARMUP_MV = (40.0, -40.0)    # two decisions that set the SR latch before the first read
READ_MARGIN = 1e-12          # decisions read this long before the next clock edge starts
DECIDED = 0.2                # q and qb within 20 % of vdd of opposite rails, else unreadable
STEP_MAX = 1e-12             # against 0.25 ps at ss: resolve_ps within 0.03 ps, offsets the same
RESOLVE_MV = 5.0
RESOLVE_CYCLES = 8           # alternating +-5 mV decisions: each one flips q
AC_FREQ = 6.25e9             # input capacitance read at the Nyquist frequency

# ---- OFFSET SEARCH ----
# Each pass tests a ladder of levels, each level twice: once after a decision forced to 1 and once
# after one forced to 0, since the sampler's last decision moves its threshold a little. Pass 1 spans
# the whole range, each later pass the brackets of the one before.
RANGE_MV = 40.0
RESET_MV = 50.0
PASSES = (8, 12, 11)         # levels a pass: 11.4 mV steps, then 1.04 mV, then 0.104 mV
PREVIOUS = (1, 0)


class BenchError(RuntimeError):
    """A decision or figure that the bench cannot read."""


# ---- DECKS ----

def clock_source(vdd: float, clock) -> str:
    period, high = clock
    return (f"Vck ck vss pulse(0 {vdd:.6g} {FIRST_EDGE - CK_TR / 2:.6e} {CK_TR:.4e} {CK_TR:.4e} "
            f"{high - CK_TR:.6e} {period:.6e})\n")


def edge_times(n: int, clock=CLOCK) -> np.ndarray:
    """Rising clock edges at 50 %, one a decision."""
    return FIRST_EDGE + clock[0] * np.arange(n)


def input_sources(levels_mv, vdd: float, clock) -> str:
    """inp and inn about vdd - VCM_DROP; the differential level of decision k is set in the middle
    of the precharge before edge k."""
    period, high = clock
    vcm = vdd - VCM_DROP
    pts_p = [(0.0, levels_mv[0])]
    for k in range(1, len(levels_mv)):
        t = FIRST_EDGE + period * k - (period - high) / 2 - IN_TR / 2
        pts_p += [(t, levels_mv[k - 1]), (t + IN_TR, levels_mv[k])]
    pts_n = [(t, -v) for t, v in pts_p]

    def pwl(pts):
        return " ".join(f"{t:.6e} {vcm + v * 0.5e-3:.9g}" for t, v in pts)

    return f"Vinp inp vss pwl({pwl(pts_p)})\nVinn inn vss pwl({pwl(pts_n)})\n"


def deck(hdr: str, net: str, levels_mv, vdd: float, seed: int | None, clock=CLOCK):
    tstop = FIRST_EDGE + clock[0] * len(levels_mv)
    top = (f"Vdd vdd 0 {vdd:.6g}\nVss vss 0 0\n"
           + clock_source(vdd, clock) + input_sources(levels_mv, vdd, clock)
           + f"Xdut inp inn ck q qb vdd vss {CELL}\n"
           f"Cq q vss {QLOAD:.4g}\nCqb qb vss {QLOAD:.4g}\n")
    body = "* samp bench\n" + hdr + net + "\n" + top
    if seed is not None:
        body = mismatch.apply(body, seed, (CELL,))
        if mismatch.count_devices(body) < 10:
            raise spice.SimError("mismatch: too few devices rewritten")
    return (body + f".option reltol=1e-4\n.tran {STEP_MAX / 5:.4e} {tstop:.6e} 0 {STEP_MAX:.4e}\n"
            ".control\nrun\nwrite out.raw v(ck) v(q) v(qb) i(vck) i(vdd)\n.endc\n.end\n"), tstop


def transient(hdr, net, levels_mv, vdd, seed, wd: Path, clock=CLOCK) -> dict:
    text, tstop = deck(hdr, net, levels_mv, vdd, seed, clock)
    spice.run(text, wd, "samp")
    r = spice.read_raw(wd / "out.raw")
    for k in ("time", "v(ck)", "v(q)", "v(qb)", "i(vck)", "i(vdd)"):
        if k not in r:
            raise spice.SimError(f"{wd}: no {k} in the waveform")
    spice.require_end(r["time"], tstop)
    return r


# ---- MEASUREMENTS ----

def decisions(t, q, qb, vdd: float, edges, period: float = CLOCK[0]) -> np.ndarray:
    """Decision of each clock edge, read just before the next edge's ramp starts: 1 for q high and
    qb low, 0 for the reverse; anything else cannot be read."""
    reads = np.asarray(edges, dtype=float) + period - CK_TR / 2 - READ_MARGIN
    t, q = measure.check_wave(t, q, start=float(edges[0]), end=float(reads[-1]), what="q")
    t, qb = measure.check_wave(t, qb, start=float(edges[0]), end=float(reads[-1]), what="qb")
    vq, vqb = np.interp(reads, t, q), np.interp(reads, t, qb)
    hi, lo = (1 - DECIDED) * vdd, DECIDED * vdd
    out = np.full(len(reads), -1)
    out[(vq > hi) & (vqb < lo)] = 1
    out[(vq < lo) & (vqb > hi)] = 0
    bad = np.flatnonzero(out < 0)
    if bad.size:
        k = int(bad[0])
        raise BenchError(f"decision {k} unreadable: q {vq[k]:.3f} V, qb {vqb[k]:.3f} V at "
                         f"{reads[k] * 1e12:.1f} ps")
    return out


def bracket(levels_mv, dec) -> tuple[float, float]:
    """The two adjacent levels of an ascending ladder between which the decision turns from 0 to 1.
    Decisions must be all 0 below and all 1 above; else the search has no answer."""
    lv = np.asarray(levels_mv, dtype=float)
    d = np.asarray(dec)
    if lv.size < 2 or np.any(np.diff(lv) <= 0):
        raise BenchError("ladder levels not ascending")
    if d.shape != lv.shape:
        raise BenchError(f"{d.size} decisions for {lv.size} levels")
    if np.all(d == 0):
        raise BenchError(f"every decision 0 up to {lv[-1]:+.3f} mV: offset beyond the ladder")
    if np.all(d == 1):
        raise BenchError(f"every decision 1 down to {lv[0]:+.3f} mV: offset beyond the ladder")
    k = int(np.argmax(d == 1))
    if np.any(d[:k] != 0) or np.any(d[k:] != 1):
        raise BenchError("decisions not monotonic in the input: "
                         + " ".join(f"{v:+.3f}:{x}" for v, x in zip(lv, d)))
    return float(lv[k - 1]), float(lv[k])


def resolve_times(t, ck, q, qb, vdd: float, edges) -> np.ndarray:
    """From each clock edge's 50 % crossing to the first q/qb crossing after it (NaN if none
    before the next edge)."""
    t, d = measure.check_wave(t, np.asarray(q) - np.asarray(qb), start=float(edges[0]),
                              end=float(edges[-1]) + CLOCK[0], what="q - qb")
    _, ck = measure.check_wave(t, ck, what="ck")
    rise, _ = measure.crossings(t, ck, vdd / 2)
    up, down = measure.crossings(t, d, 0.0)
    cross = np.sort(np.concatenate([up, down]))
    out = []
    for e in edges:
        near = rise[np.abs(rise - e) < CK_TR]
        if near.size != 1:
            raise BenchError(f"no clock edge near {e * 1e12:.1f} ps")
        c = cross[(cross > near[0]) & (cross < near[0] + CLOCK[0])]
        out.append(c[0] - near[0] if c.size else np.nan)
    return np.array(out)


def edge_charge(t, i_src, edges) -> np.ndarray:
    """Charge a clock source delivers from each rising edge's ramp start to the falling ramp's
    start (ngspice's source current flows into its + node, hence the sign)."""
    t, i = measure.check_wave(t, i_src, start=float(edges[0]) - CK_TR / 2,
                              end=float(edges[-1]) + CLOCK[1] - CK_TR / 2, what="clock current")
    out = []
    for e in edges:
        m = (t >= e - CK_TR / 2) & (t <= e + CLOCK[1] - CK_TR / 2)
        out.append(-np.trapezoid(i[m], t[m]))
    return np.array(out)


def mean_current(t, i_src, t0: float, t1: float) -> float:
    """Mean current a supply delivers over [t0, t1]."""
    t, i = measure.check_wave(t, i_src, start=t0, end=t1, what="supply current")
    m = (t >= t0) & (t <= t1)
    return float(-np.trapezoid(i[m], t[m]) / (t[m][-1] - t[m][0]))


# ---- RUNS ----

def ladder(levels_mv) -> list[float]:
    """The input of every cycle: the warm-up, then each level after a forced 1 and a forced 0."""
    seq = list(WARMUP_MV)
    for v in levels_mv:
        seq += [RESET_MV, v, -RESET_MV, v]
    return seq


def split(dec) -> dict[int, np.ndarray]:
    """A ladder's decisions by the forced decision before them; the forced ones must hold."""
    warm = [int(x) for x in np.asarray(dec)[:len(WARMUP_MV)]]
    d = np.asarray(dec)[len(WARMUP_MV):]
    if warm != [1, 0]:
        raise BenchError(f"warm-up decisions {warm}, not [1, 0]")
    if d.size % 4:
        raise BenchError(f"{d.size} ladder decisions, not four a level")
    if np.any(d[0::4] != 1) or np.any(d[2::4] != 0):
        raise BenchError(f"a forced decision of +-{RESET_MV:g} mV did not hold: offset beyond it")
    return {1: d[1::4], 0: d[3::4]}


def seed_offset(hdr, net, vdd, seed, base: Path) -> dict[int, float]:
    """Input-referred threshold of one seed (mV) after a 1 and after a 0: the middles of the last
    pass's brackets."""
    brackets = {prev: (-RANGE_MV, RANGE_MV) for prev in PREVIOUS}
    for p, n in enumerate(PASSES):
        lo = min(b[0] for b in brackets.values())
        hi = max(b[1] for b in brackets.values())
        levels = list(np.linspace(lo, hi, n))
        seq = ladder(levels)
        wd = base / f"s{seed}_p{p}"
        wd.mkdir(parents=True, exist_ok=True)
        r = transient(hdr, net, seq, vdd, seed, wd, OFFSET_CLOCK)
        try:
            dec = split(decisions(r["time"], r["v(q)"], r["v(qb)"], vdd,
                                  edge_times(len(seq), OFFSET_CLOCK), OFFSET_CLOCK[0]))
            brackets = {prev: bracket(levels, dec[prev]) for prev in PREVIOUS}
        except BenchError as e:
            raise BenchError(f"seed {seed} pass {p}: {e}") from e
    return {prev: 0.5 * (b[0] + b[1]) for prev, b in brackets.items()}


def nominal_run(hdr, net, vdd, base: Path) -> dict:
    """The sampler without mismatch: +-5 mV alternating; resolution time, clock charge, supply."""
    seq = list(WARMUP_MV) + [RESOLVE_MV * (1 if k % 2 == 0 else -1) for k in range(RESOLVE_CYCLES)]
    wd = base / "nominal"
    wd.mkdir(parents=True, exist_ok=True)
    r = transient(hdr, net, seq, vdd, None, wd)
    edges = edge_times(len(seq))
    dec = decisions(r["time"], r["v(q)"], r["v(qb)"], vdd, edges)
    want = [1, 0] + [1 if k % 2 == 0 else 0 for k in range(RESOLVE_CYCLES)]
    if list(dec) != want:
        raise BenchError(f"+-{RESOLVE_MV:g} mV decisions {list(dec)}, not {want}")
    meas = edges[len(WARMUP_MV):]
    tres = resolve_times(r["time"], r["v(ck)"], r["v(q)"], r["v(qb)"], vdd, meas)
    if np.any(~np.isfinite(tres)):
        raise BenchError("q/qb did not cross within a period of a clock edge")
    pos, neg = tres[0::2], tres[1::2]
    qck = edge_charge(r["time"], r["i(vck)"], meas)
    idd = mean_current(r["time"], r["i(vdd)"], float(meas[0]), float(meas[-1]) + CLOCK[0])
    return {"resolve_ps": max(pos.max(), neg.max()) * 1e12,
            "resolve_pos_ps": pos.max() * 1e12, "resolve_neg_ps": neg.max() * 1e12,
            "ck_load_ff": float(np.mean(qck)) / vdd * 1e15,
            "supply_ua": idd * 1e6}


def input_cap(hdr, net, vdd, base: Path) -> float:
    """inp's capacitance at 6.25 GHz (F), the larger of ck held low and ck held high with 50 mV in
    (the latch decided, its middle nodes low), inn at AC ground."""
    wd = base / "input"
    wd.mkdir(parents=True, exist_ok=True)
    for f in ("low.txt", "high.txt", "high_op.txt"):
        (wd / f).unlink(missing_ok=True)
    vcm = vdd - VCM_DROP
    text = ("* samp input\n" + hdr + net + "\n"
            f"Vdd vdd 0 {vdd:.6g}\nVss vss 0 0\nVck ck vss dc 0\n"
            f"Vinp inp vss dc {vcm + 0.025:.6g} ac 1\nVinn inn vss dc {vcm - 0.025:.6g}\n"
            f"Xdut inp inn ck q qb vdd vss {CELL}\n"
            f"Cq q vss {QLOAD:.4g}\nCqb qb vss {QLOAD:.4g}\n"
            f".control\nac lin 1 {AC_FREQ:.6g} {AC_FREQ:.6g}\nwrdata low.txt i(vinp)\n"
            # with ck high Newton finds the balanced solution of the latch; the operating point
            # then comes from a transient with the supplies ramped, in which the latch decides
            f"alter vck dc = {vdd:.6g}\noptran 1 0 0 1e-12 200e-12 100e-12\n"
            "op\nwrdata high_op.txt v(xdut.outp) v(xdut.outn)\n"
            f"ac lin 1 {AC_FREQ:.6g} {AC_FREQ:.6g}\nwrdata high.txt i(vinp)\n.endc\n.end\n")
    spice.run(text, wd, "input")
    rows = {}
    for f, ncol in (("low.txt", 3), ("high.txt", 3), ("high_op.txt", 4)):
        try:
            a = np.loadtxt(wd / f, ndmin=2)
        except (OSError, ValueError) as e:
            raise spice.SimError(f"{wd / f}: not written ({e})") from e
        if a.shape != (1, ncol) or not np.all(np.isfinite(a)):
            raise spice.SimError(f"{wd / f}: garbled, shape {a.shape}")
        rows[f] = a[0]
    if rows["high_op.txt"][1] - rows["high_op.txt"][3] < vdd / 2:
        raise BenchError("input capacitance: the latch did not decide with ck held high")
    # the source's current flows into its + node: the input draws -i
    return max(-rows[f][2] / (2 * np.pi * AC_FREQ) for f in ("low.txt", "high.txt"))


def main() -> int:
    ap = argparse.ArgumentParser(description="sampler bench: offset, resolution time, clock load")
    ap.add_argument("--corner", choices=("tt", "ss", "ff"))
    ap.add_argument("--wire", type=float, help="wire load factor")
    a = ap.parse_args()
    if a.corner and os.environ.get("SIGNOFF_HEADER") and a.corner != spice.corner_name():
        print(f"samp: --corner {a.corner} contradicts SIGNOFF_CORNER", file=sys.stderr)
        return 2
    corner = a.corner or spice.corner_name()
    over = {} if a.wire is None else {"wire": a.wire}
    figs = []
    try:
        p = spice.corner_params(corner, **over)
        hdr = spice.header(corner, **over)
        net = spice.cells()
        if not re.search(rf"^\s*\.subckt\s+{CELL}\s", net, re.MULTILINE | re.IGNORECASE):
            raise spice.SimError(f"no .subckt {CELL} in the cells")
        vdd = spice.param(hdr, "vdd")
        base = spice.workdir(f"samp/{corner}_w{float(p['wire']):g}")
        nom = nominal_run(hdr, net, vdd, base)
        cin = input_cap(hdr, net, vdd, base)
        th = [seed_offset(hdr, net, vdd, s, base) for s in SEEDS]
    except (spice.SimError, measure.MeasureError, mismatch.MismatchError, BenchError) as e:
        print(f"samp: FAIL: {e}", file=sys.stderr)
        return 1
    # the worst threshold of either previous decision; per seed their mean and half their gap
    figs.append(("offset_mv", max(abs(v) for t in th for v in t.values()), "{:.3f}"))
    figs += [(f"offset_mv_s{s}", 0.5 * (t[0] + t[1]), "{:+.3f}") for s, t in zip(SEEDS, th)]
    figs.append(("memory_mv", max(0.5 * abs(t[1] - t[0]) for t in th), "{:.3f}"))
    figs += [(k, nom[k], "{:.2f}") for k in ("resolve_ps", "resolve_pos_ps", "resolve_neg_ps",
                                             "ck_load_ff", "supply_ua")]
    figs.append(("in_cap_ff", cin * 1e15, "{:.2f}"))
    bad = [k for k, v, _ in figs if not np.isfinite(v)]
    if bad:
        print(f"samp: FAIL: not a number: {', '.join(bad)}", file=sys.stderr)
        return 1
    for k, v, fm in figs:
        spice.figure(k, v, fm)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"samp: {cpu.ru_utime + cpu.ru_stime:.1f} CPU-s in ngspice", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
