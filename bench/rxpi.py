#!/usr/bin/env python3
"""rxpi: the receiver's phase interpolator over its 64 codes, per fixed mismatch seed.

Prints reversals (steps that do not advance), dnl_lsb (largest step error) and inl_lsb (largest
error from a line of one code a code), in codes of 1.25 ps and worst over the seeds, with each
seed's figures, the output swings and levels, the two limiting stages' own linearity, the current
and every code's phase.

    python3 bench/rxpi.py [--corner tt|ss|ff] [--wire W [--wire-out W]]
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
import stimuli  # noqa: E402

CELLS = ("rx_pi", "ck_buf", "bias")
MISMATCH_CELLS = ("rx_pi",)
SEEDS = (0, 1, 2)
T = stimuli.PER12
CODES = 64
LSB = T / CODES
UNITS = 16
LEAD = 2                   # extra periods on code 0 after the operating point
PER_CODE = 2               # periods a code: one to settle, then the crossings read
TMAX = 2e-12               # largest time step: against 0.5 ps (ff, codes 0-16) no step moved by 0.013 code
CODE_EDGE = 10e-12
VPP = 0.40                 # I and Q, differential peak to peak
VCM_BELOW = 0.10           # their common mode under vdd
STAGE_M = 1                # gain and limiting stages, as lane/rx_clk.sp
QUADRANT_ENDS = (0, 16, 32, 48)
MID_QUADRANT = (8, 24, 40, 56)
PROBES = ("ip_s", "in_s", "outp", "outn", "l1p", "l1n", "l2p", "l2n")


# ---- CODES ----


def code_lines(code: int) -> tuple[list[int], int, int]:
    """Thermometer units on the Q side (t0 first) and the sign bits of a code.

    Code 16 k + n puts n units on Q for k even and 16 - n for k odd; I is inverted in quadrants 1
    and 2 (si), Q in 2 and 3 (sq). A sign bit changes only at codes where its side is empty.
    """
    if not 0 <= code < CODES:
        raise ValueError(f"PI code {code} out of 0..{CODES - 1}")
    quadrant, n = divmod(code, UNITS)
    on_q = n if quadrant % 2 == 0 else UNITS - n
    return [1 if k < on_q else 0 for k in range(UNITS)], int(quadrant in (1, 2)), int(quadrant >= 2)


def code_start(code: int) -> float:
    """Time at which a code's lines switch (code 0 holds from the operating point)."""
    return 0.0 if code == 0 else (LEAD + PER_CODE * code) * T


def code_end(code: int) -> float:
    return (LEAD + PER_CODE * (code + 1)) * T


def code_sources(vdd: float) -> str:
    """PWL sources of t0..t15, si and sq stepping through every code in order."""
    units = {f"t{k}": [] for k in range(UNITS)}
    signs = {"si": [], "sq": []}
    for c in range(CODES):
        t, si, sq = code_lines(c)
        for k in range(UNITS):
            units[f"t{k}"].append(t[k])
        signs["si"].append(si)
        signs["sq"].append(sq)
    out = ["* code lines: units at each code's start, signs half a period later"]
    for name, levels in units.items():
        times = [code_start(c) for c in range(CODES)]
        out.append(stimuli.pwl_logic(name, name, times, levels, vdd, CODE_EDGE).rstrip())
    for name, levels in signs.items():
        times = [code_start(c) + (T / 2 if c else 0.0) for c in range(CODES)]
        out.append(stimuli.pwl_logic(name, name, times, levels, vdd, CODE_EDGE).rstrip())
    return "\n".join(out) + "\n"


# ---- MEASUREMENT ----


def reference_phase(t, v, period: float = T, tstop: float | None = None) -> float:
    """The rising zero crossing of the ideal I, modulo the period; every one must agree within
    0.01 ps, or the reference is not the source it should be."""
    t, v = measure.check_wave(t, v, tstop=tstop, what="input I")
    rise, _ = measure.crossings(t, v)
    rise = rise[rise > period / 2]
    if rise.size < 2:
        raise measure.MeasureError(f"input I: {rise.size} rising crossings")
    if np.max(np.abs(np.diff(rise) - period)) > 1e-14:
        raise measure.MeasureError("input I: crossings off the period")
    return float(np.median(np.mod(rise - rise[0], period)) + np.mod(rise[0], period))


def circular_mean(x, period: float) -> float:
    """Mean of phases on a circle of one period, in [0, period)."""
    a = np.angle(np.mean(np.exp(2j * np.pi * np.asarray(x, dtype=float) / period)))
    return float(np.mod(a / (2 * np.pi) * period, period))


def code_phases(t, v, ref: float, starts, ends, period: float = T,
                tstop: float | None = None, what: str = "PI output") -> np.ndarray:
    """Each code's phase in [0, period): the mean of the last rising and the last falling crossing
    before its end (within one and a half periods of it), against ref, the ideal I's rising
    crossing (the falling one half a period off).
    A code without both crossings there is an unreadable waveform."""
    t, v = measure.check_wave(t, v, start=min(starts), end=max(ends), tstop=tstop, what=what)
    rise, fall = measure.crossings(t, v)
    out = []
    for i, (a, b) in enumerate(zip(starts, ends)):
        lo = max(a, b - 1.5 * period)
        r = rise[(rise >= lo) & (rise < b)]
        f = fall[(fall >= lo) & (fall < b)]
        if r.size == 0 or f.size == 0:
            raise measure.MeasureError(f"{what}: code {i} has {r.size} rising and {f.size} "
                                       f"falling crossings in {lo * 1e12:.1f}..{b * 1e12:.1f} ps")
        out.append(circular_mean([r[-1] - ref, f[-1] - period / 2 - ref], period))
    return np.array(out)


def linearity(phases, period: float = T) -> dict:
    """Steps (the last one wraps from the last code to the first), reversals, DNL and INL in codes,
    and the turns the table makes (one for a working PI). INL is taken from a line of one code a
    code, its offset midway between the largest and smallest error (64 codes make one period, so
    the slope is fixed)."""
    ph = np.asarray(phases, dtype=float)
    n = ph.size
    if n < 2 or not np.all(np.isfinite(ph)):
        raise measure.MeasureError(f"phase table: {n} entries, or not numbers")
    lsb = period / n
    steps = np.mod(np.diff(np.append(ph, ph[0])) + period / 2, period) - period / 2
    unwrapped = ph[0] + np.concatenate([[0.0], np.cumsum(steps[:-1])])
    error = (unwrapped - np.arange(n) * lsb) / lsb
    return {
        "steps_lsb": steps / lsb,
        "reversals": int(np.sum(steps <= 0)),
        "dnl_lsb": float(np.max(np.abs(steps / lsb - 1))),
        "inl_lsb": float((error.max() - error.min()) / 2),
        "turns": float(np.sum(steps) / period),
    }


def swings(t, v, starts, ends) -> np.ndarray:
    """Half the peak-to-peak of v over the last period of each code."""
    out = []
    for a, b in zip(starts, ends):
        m = (t >= b - T) & (t <= b)
        if np.count_nonzero(m) < 8:
            raise measure.MeasureError(f"swing: {np.count_nonzero(m)} samples in a period")
        out.append((v[m].max() - v[m].min()) / 2)
    return np.array(out)


# ---- DECK ----


def param(hdr: str, name: str) -> float:
    m = re.search(rf"^\.param\s+{name}\s*=\s*([0-9.eE+-]+)", hdr, re.MULTILINE)
    if not m:
        raise spice.SimError(f"corner header has no {name}")
    return float(m.group(1))


def top(vdd: float) -> str:
    t_lines = " ".join(f"t{k}" for k in range(UNITS))
    vcm, amp = vdd - VCM_BELOW, VPP / 4
    m = STAGE_M
    return f"""{stimuli.ideal_supplies(vdd)}Xbias iref nb_ck nb_rt nb_pd nb_dac nb_dcc vdd vss bias
* I and Q: {VPP * 1e3:.0f} mVppd sines, Q a quarter period behind
Vip ip_s 0 sin({vcm:.4f} {amp} {1 / T:.6g} 0 0 0)
Vin in_s 0 sin({vcm:.4f} {-amp} {1 / T:.6g} 0 0 0)
Vqp qp_s 0 sin({vcm:.4f} {amp} {1 / T:.6g} 0 0 -90)
Vqn qn_s 0 sin({vcm:.4f} {-amp} {1 / T:.6g} 0 0 -90)
Xgi1 ip_s in_s i1p i1n nb_ck vdd vss ck_buf m={m}
Xgi2 i1p i1n ip in nb_ck vdd vss ck_buf m={m}
Xgq1 qp_s qn_s q1p q1n nb_ck vdd vss ck_buf m={m}
Xgq2 q1p q1n qp qn nb_ck vdd vss ck_buf m={m}
* the edge PI's inputs on the same stages: its filter (2 k, 2 fF) and about 6 fF of slice gates
* and wire (108 fins at 0.023 to 0.046 fF a fin, idle to active, by .ac at tt)
Rxip ip xip {{2k*rfac}}
Rxin in xin {{2k*rfac}}
Rxqp qp xqp {{2k*rfac}}
Rxqn qn xqn {{2k*rfac}}
Cxip xip vss {{2f*cfac + 6f}}
Cxin xin vss {{2f*cfac + 6f}}
Cxqp xqp vss {{2f*cfac + 6f}}
Cxqn xqn vss {{2f*cfac + 6f}}
Vpi vdd vdd_pi 0
Xpi ip in qp qn {t_lines} si sq outp outn nb_ck vdd_pi vss rx_pi
Xl1 outp outn l1p l1n nb_ck vdd vss ck_buf m={m}
Xl2 l1p l1n l2p l2n nb_ck vdd vss ck_buf m={m}
* one local net on each link
Cw1 i1p vss {{cnet*wire}}
Cw2 i1n vss {{cnet*wire}}
Cw3 q1p vss {{cnet*wire}}
Cw4 q1n vss {{cnet*wire}}
Cw5 ip vss {{cnet*wire}}
Cw6 in vss {{cnet*wire}}
Cw7 qp vss {{cnet*wire}}
Cw8 qn vss {{cnet*wire}}
Cw9 l1p vss {{cnet*wire}}
Cw10 l1n vss {{cnet*wire}}
Cw11 l2p vss {{cnet*wire}}
Cw12 l2n vss {{cnet*wire}}
{code_sources(vdd)}"""


def pi_devices(net: str) -> int:
    """Devices of the rx_pi subcircuit in the netlist."""
    m = re.search(r"^\.subckt\s+rx_pi\b.*?^\.ends", net, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not m:
        raise spice.SimError("netlist has no rx_pi")
    return len(re.findall(r"^N\S*\s", m.group(0), re.MULTILINE | re.IGNORECASE))


def deck(hdr: str, net: str, vdd: float, seed: int) -> tuple[str, float]:
    """I and Q as ideal 400 mVppd sines (common mode vdd - 0.1 V, Q 90 degrees behind I) into the
    first of two gain stages each, ck_buf at m = 1 as lane/rx_clk.sp has them; the PI's outputs
    drive a limiting stage, which drives a second. The code steps every two periods in one
    transient, and the sign lines follow the units half a period later, while their side is
    empty."""
    tstop = code_end(CODES - 1)
    text = mismatch.apply(hdr + net + top(vdd), seed, MISMATCH_CELLS)
    want = pi_devices(net)
    got = mismatch.count_devices(text)
    if got != want:
        raise spice.SimError(f"mismatch: {got} devices rewritten, rx_pi has {want}")
    probes = " ".join(f"v({p})" for p in PROBES) + " i(vpi)"
    return (text + f".tran 0.5p {tstop:.6e} 0 {TMAX:g}\n.control\nrun\nwrite pi.raw {probes}\n"
            ".endc\n.end\n"), tstop


def mean(t, y) -> float:
    """Time average of a waveform over its span."""
    return float(np.sum(0.5 * (y[1:] + y[:-1]) * np.diff(t)) / (t[-1] - t[0]))


def run_seed(hdr: str, net: str, vdd: float, seed: int, wd: Path) -> dict:
    text, tstop = deck(hdr, net, vdd, seed)
    raw = wd / "pi.raw"
    spice.run(text, wd, "pi")
    w = spice.read_raw(raw)
    for p in [f"v({p})" for p in PROBES] + ["i(vpi)"]:
        if p not in w:
            raise spice.SimError(f"{raw}: no {p}")
    t = w["time"]
    spice.require_end(t, tstop)
    starts = [code_start(c) for c in range(CODES)]
    ends = [code_end(c) for c in range(CODES)]
    ref = reference_phase(t, w["v(ip_s)"] - w["v(in_s)"], tstop=tstop)
    out = w["v(outp)"] - w["v(outn)"]
    l1 = w["v(l1p)"] - w["v(l1n)"]
    l2 = w["v(l2p)"] - w["v(l2n)"]
    ph = code_phases(t, out, ref, starts, ends, tstop=tstop)
    ph1 = code_phases(t, l1, ref, starts, ends, tstop=tstop, what="limiting stage")
    settled = t >= ends[0] - T
    return {
        "phase": ph, "lin": linearity(ph), "lin_l1": linearity(ph1),
        "swing": swings(t, out, starts, ends),
        "swing_l1": swings(t, l1, starts, ends), "swing_l2": swings(t, l2, starts, ends),
        "out_low": float(min(w["v(outp)"][settled].min(), w["v(outn)"][settled].min())),
        "current": mean(t[settled], w["i(vpi)"][settled]),
    }


# ---- FIGURES ----


def figures(res: dict) -> list:
    worst = {"reversals": max, "dnl_lsb": max, "inl_lsb": max}
    figs = []
    for k, fn in worst.items():
        figs.append((k, fn(r["lin"][k] for r in res.values()), "{:d}" if k == "reversals" else "{:.4g}"))
    for s, r in res.items():
        figs += [(f"reversals_s{s}", r["lin"]["reversals"], "{:d}"),
                 (f"dnl_lsb_s{s}", r["lin"]["dnl_lsb"], "{:.4g}"),
                 (f"inl_lsb_s{s}", r["lin"]["inl_lsb"], "{:.4g}"),
                 (f"turns_s{s}", r["lin"]["turns"], "{:.4g}")]
    ends = [r["swing"][list(QUADRANT_ENDS)] for r in res.values()]
    mids = [r["swing"][list(MID_QUADRANT)] for r in res.values()]
    figs += [
        ("swing_end_v", min(float(e.min()) for e in ends), "{:.4g}"),
        ("swing_mid_v", min(float(m.min()) for m in mids), "{:.4g}"),
        ("swing_mid_ratio", min(float(m.mean() / e.mean()) for m, e in zip(mids, ends)), "{:.4g}"),
        ("swing_min_v", min(float(r["swing"].min()) for r in res.values()), "{:.4g}"),
        ("out_low_min_v", min(r["out_low"] for r in res.values()), "{:.4g}"),
        ("current_ma", max(r["current"] for r in res.values()) * 1e3, "{:.4g}"),
        ("limiting1_swing_min_v", min(float(r["swing_l1"].min()) for r in res.values()), "{:.4g}"),
        ("limiting2_swing_min_v", min(float(r["swing_l2"].min()) for r in res.values()), "{:.4g}"),
        ("limiting1_reversals", max(r["lin_l1"]["reversals"] for r in res.values()), "{:d}"),
        ("limiting1_dnl_lsb", max(r["lin_l1"]["dnl_lsb"] for r in res.values()), "{:.4g}"),
        ("limiting1_inl_lsb", max(r["lin_l1"]["inl_lsb"] for r in res.values()), "{:.4g}"),
    ]
    for s, r in res.items():
        figs += [(f"phase_c{c:02d}_s{s}_ps", r["phase"][c] * 1e12, "{:.4f}") for c in range(CODES)]
    return figs


def cpu_children() -> float:
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


def main() -> int:
    ap = argparse.ArgumentParser(description="rxpi bench (PI linearity over its codes)")
    ap.add_argument("--corner", choices=("tt", "ss", "ff"))
    ap.add_argument("--wire", type=float, help="wire load factor (also wire_out unless given)")
    ap.add_argument("--wire-out", type=float)
    a = ap.parse_args()
    corner = a.corner or spice.corner_name()
    if a.corner and os.environ.get("SIGNOFF_HEADER") and a.corner != spice.corner_name():
        print(f"rxpi: --corner {a.corner} contradicts SIGNOFF_CORNER", file=sys.stderr)
        return 2
    cpu0 = cpu_children()
    try:
        over = spice.load_overrides(a.wire, a.wire_out)
        p = spice.corner_params(corner, **over)
        tag = f"{corner}_w{float(p['wire']):g}_{float(p['wire_out']):g}"
        hdr = spice.header(corner, **over)
        net = spice.cells()
        for c in CELLS:
            if not re.search(rf"^\.subckt\s+{c}\s", net, re.MULTILINE | re.IGNORECASE):
                raise spice.SimError(f"netlist has no {c}")
        vdd = param(hdr, "vdd")
        res = {s: run_seed(hdr, net, vdd, s, spice.workdir(f"rxpi/{tag}/s{s}")) for s in SEEDS}
        figs = figures(res)
    except (spice.SimError, measure.MeasureError, mismatch.MismatchError) as e:
        print(f"rxpi: FAIL: {e}", file=sys.stderr)
        return 1
    bad = [k for k, v, _ in figs if not np.isfinite(v)]
    if bad:
        print(f"rxpi: FAIL: not a number: {', '.join(bad)}", file=sys.stderr)
        return 1
    for k, v, fm in figs:
        spice.figure(k, v, fm)
    spice.figure("cpu_s", cpu_children() - cpu0, "{:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
