#!/usr/bin/env python3
"""driver: the signoff bench of the output stage (tx_out: predrivers, slices, tail DACs, pads).

Set-up (architecture, Benches: driver). tx_out drives an ideal 50 ohm per side to a supply at vdd
with 150 fF per side (the far end's load, ideal: no rfac, no cfac). nb_pd and nb_dac come from the
project's `bias` cell fed by an ideal 100 uA into iref. The six tap streams are ideal CML sources
(high = vdd, 0.35 V swing); the tap codes are static CMOS levels (0 or vdd). `.option rshunt=1e9`
(1 Gohm, under 1 nA a node) lets the operating point converge with the idle slot's source nodes
nearly floating.

Select clock (lane review L4): the levels of ck12p/ck12n come from the clock front on transistors
at the bench's corner. One transient (lane/clk_front.sp at its default select buffer, from the bias
cell's nb_ck, ideal supply) runs the bench's 45 % clock through 50 ohm per side (bench/stimuli.py
clock_source) at dcc code 0, with the select net loaded by tx_out itself (nominal preset main 43,
pre 5, post 25; static streams, main_e high; the same ideal far-end load); the select net's other
loads, the divider's first buffer and dcc_cmp, are inside the clock front. The retimer's clock
ckr_p/ckr_n (its own buffer off the taper stage) carries 21 fF a side for its nine latch clocks, as
the dcc bench has it; ckd_p/ckd_n are left unloaded. No mismatch in this run. It runs
3 periods to settle from its operating point and 5 measured, time step at most 1 ps; in each
measured half period, bounded by the crossings of ck12p - ck12n, ck12p and ck12n are read at the
middle, and the median over the halves of each kind gives four levels: with ck12p high (even slot)
ck12p's high and ck12n's low level, with ck12p low (odd slot) ck12p's low and ck12n's high level.
At 12.5 GHz the select clock is close to a sine, so the middle of a half is its peak. The DC sweeps
of a slot and the .ac run (even slot) hold ck12p/ck12n at that slot's two measured levels. A
waveform that is missing, stops short, has no clean alternating crossings, or periods off 12.5 GHz
by more than 5 %, fails the bench. Printed: ck12_high_v (the lower of the two high levels),
ck12_low_v (the higher of the two low levels), ck12_swing_mv (their difference: the least
single-ended swing the bench ran with) and ck12_{e,o}_{p,n}_v, the four levels. dcc code 0 leaves
the clock's 45 % input duty uncorrected: ck12p's high half is the shorter and peaks lower (about
20 mV under ck12n's at tt and ss), so the even slot runs with less select drive than the lane's
trained code gives it. A run of 60 periods before the 5 measured (4.8 ns, the bias lines settled)
read the tt levels within 1.1 mV of this one and the swing 1.9 mV larger (0.6 %).

De-emphasis (design review R4) comes from DC operating points: per code, per slot (ck12p at its
high level selects the even slot, at its low level the odd slot), the four data patterns of the
main bit b and the cursor bit c in that slot. The pre and post slices cross their drains, so with
b != c both taps push the pads the same way:
    transition = (Vd(b=1, c=0) - Vd(b=0, c=1)) / 2,   steady = (Vd(1, 1) - Vd(0, 0)) / 2,
    de-emphasis = 20 log10(transition / steady)          (bench/measure.py de_db)
where Vd = v(txp) - v(txn). These are settled levels: the edge shape is not in them. A code
whose transition or steady level is under SWITCH_V (1 mV) does not switch the output: its
de-emphasis reads 0 dB (stderr counts such codes), so a dead output fails its rows, not the bench.
Sweeps: post 0..31 at main 45, pre 0; pre 0..15 at main 45, post 0; both slots.
Mismatch: each sweep runs at the fixed seeds SEEDS (0, 1, 2); every device of the cells
MISMATCH_CELLS (tail_dac, tx_slice, predrv, bias: every cell of tx_out and its bias that holds a
transistor) gets delvtrand of sigma sigvt/sqrt(nfin) through bench/mismatch.py (the same draws in
every deck of a seed). The clock-front transient and the .ac run are nominal.
Operating points: one ngspice run per (seed, sweep, slot). A .control loop runs one .dc a group of
GROUP = 4 codes (alter the code's upper bits); the .dc sweeps an index that E-source tables turn
into the code's two lower bits and the two streams of the slot: the patterns (0,0) (0,1) (1,1)
(1,0) of the group's first code, the code stepped, the same patterns backwards for the next code,
and so on. Newton from the previous point fails on a whole 0.35 V step of a stream (the CML
predrivers flip) or of a code bit, so ramp points lie between the measured ones (RAMP_MAIN 5 for
the main stream, RAMP_CURSOR 4 for the cursor stream, RAMP_CODE 10 for the code bits; with 10, 8
and 20 every figure at ss and ff came out the same to its last printed digit, and as many groups
fell back to the second pass below); where a
point still fails, ngspice finds it as a full operating point (gmin stepping), as it does the first
point of each .dc. Every measured point is a converged DC solution at its own sources; the ramp
points are not used. The sweeps hold nb_pd and nb_dac at the bias cell's own operating point, found
per seed with that seed's mismatch (the bias cell alone from its 100 uA), which keeps the replica
loops' gain out of Newton's matrix. Both lines end on gates, and the held levels leave out only the
gate tunnelling current that tx_out's devices draw from them. Against the whole deck (bias cell in
it) every level agreed within 0.2 mV and every de-emphasis within 0.002 dB at tt and ff (CI run of
bb6070b against this bench by hand, 2026-12-21), and the whole deck found no point for one group at
tt under tests/faults/dac_msb.patch in that CI run. The first pass solves with ngspice's default
sparse solver and without its transient operating point (with KLU one sweep at tt took 62 s against
34 s and left more groups without a point); a group whose .dc aborts there runs again, alone, in a
second ngspice run with ngspice's whole operating-point search and every ramp step cut in
RETRY_FINE, which must pass (stderr names it). Each
group's wrdata file is read strictly: all rows, the sweep index 0..N-1 exactly, finite numbers,
every (code, pattern) once, or the bench fails. (The cost is Newton iterations in device
evaluation, about 200 for an operating point found from scratch and 3 to 8 for a point that
follows its neighbour; starting ngspice costs little.) Against one operating point a point, the
levels agreed within 0.0001 dB of de-emphasis (checked once: pre sweep, even slot, seed 0, tt).

Return loss and pad capacitance (R7) come from one .ac deck (nominal devices, no mismatch) at main
45, pre 0, post 0, even slot selected at the measured levels, main bit 1: a differential 1 A test
current into the pads, Zd = v(txp) - v(txn); the bench's ideal load (50 ohm || 150 fF per side,
(1/50 + jw 150f) / 2 differential) is taken out of 1/Zd, leaving the driver's own differential
admittance. The same deck carries a reference port, 57.5 ohm || 300 fF per side behind the same
ideal load, whose de-embedded return loss must match its closed form (10.2 dB, design review R7)
or the bench fails.

Figures printed (name = number, nothing else on stdout):
  ck12_high_v, ck12_low_v, ck12_swing_mv, ck12_{e,o}_{p,n}_v   the select levels run with (above)
  post_de_db, pre_de_db  largest de-emphasis of each sweep; the lesser of the two slots, the least
                         over the seeds
  de_step_db             largest step between adjacent codes, both sweeps, both slots; the largest
                         over the seeds
  de_reversals           code steps at which de-emphasis does not increase, both sweeps and slots;
                         the most of any seed
  de_step_min_db         smallest step between adjacent codes (<= 0 is a reversal), over the seeds
  {post,pre}_carry_{k}_db  the step into code k = 2, 4, 8 (and 16 for post), the binary DACs'
                         carries, smallest over slots and seeds
  *_s{seed}              post_de_db, pre_de_db, de_step_db, de_reversals and de_step_min_db of
                         each seed
  return_loss_db         worst differential return loss 0.1 .. 6.25 GHz at the pad
  return_loss_ghz        the frequency of that worst point
  pad_cap_ff             pad capacitance per side, 2 Im(Yd) / omega at 6.25 GHz
  tail_min_v             lowest tail-node voltage (main, pre, post slices) over every sweep point
                         and seed
  pad_low_min_v          lowest single-ended pad voltage over every sweep point and seed (R4)
  {post,pre}_{e,o}_{code}_s{seed}_{tr_mv,st_mv,de_db}   every code's transition and steady
                         levels (half the differential swing, mV) and de-emphasis, per slot
                         (e even, o odd) and per seed (the per-code figures stay per seed)

Any simulation or measurement that fails (spice.SimError, measure.MeasureError,
mismatch.MismatchError) ends the bench with a message on stderr and exit 1, and no figure is
printed.

Usage: python3 bench/driver.py [--corner tt|ss|ff] [--wire W [--wire-out W]] [--plot FILE.png]
Under signoff the corner, its header and netlist come from $SIGNOFF_*; by hand, --wire W sets
wire = W and wire_out = W (or --wire-out) through spice.header(). The clock front needs the cells
bias, dcc, dcc_dac, ck_buf and dcc_cmp in the netlist (a netlist without them fails the bench).
--plot writes the de-emphasis sweeps of this run, every seed (docs/deemphasis.png is made that
way; its title names the run).
"""
from __future__ import annotations

import argparse
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402
import stimuli  # noqa: E402
import measure  # noqa: E402
import mismatch  # noqa: E402

STREAM_SWING = 0.35              # ideal CML streams: high = vdd, low = vdd - 0.35 V
IREF = 100e-6                    # into the bias cell
R_LOAD, C_LOAD = 50.0, 150e-15   # ideal far-end load per side
R_REF, C_REF = 57.5, 300e-15     # reference port per side: R7's known answer, 10.2 dB
MAIN = 45
SWEEPS = {"post": 32, "pre": 16}
CODEBITS = stimuli.CODEBITS
STREAMS = ("main_e", "main_o", "pre_e", "pre_o", "post_e", "post_o")
PORTS = ("main_e_p main_e_n main_o_p main_o_n pre_e_p pre_e_n pre_o_p pre_o_n post_e_p post_e_n "
         "post_o_p post_o_n ck12p ck12n main0 main1 main2 main3 main4 main5 pre0 pre1 pre2 pre3 "
         "post0 post1 post2 post3 post4 nb_pd nb_dac txp txn vdd vss")
PATTERNS = ((1, 1), (0, 0), (1, 0), (0, 1))      # (main bit, cursor bit) in the selected slot
SWITCH_V = 1e-3                 # a transition or steady level (half the differential swing) below
                                # +1 mV: the output does not switch (or switches the wrong way), a
                                # ratio of such levels is noise, so the code's de-emphasis reads 0 dB.
                                # `python3 bench/driver.py --corner tt` read 67.88 mV at the least, and
                                # -0.07 to 0.43 mV with tests/faults/predrv_load.patch applied
AC_POINTS = 124                                  # 0.1 .. 6.25 GHz in 50 MHz steps
F_LO, F_HI = 0.1e9, 6.25e9
PROBE = ("v(txp)", "v(txn)", "v(xdut.tail_m)", "v(xdut.tail_r)", "v(xdut.tail_p)")
SEEDS = (0, 1, 2)                # fixed mismatch seeds
MISMATCH_CELLS = ("tail_dac", "tx_slice", "predrv", "bias")
WORKERS = 2                      # ngspice runs at once
# the select clock's transient
FRONT_CELLS = ("bias", "dcc", "dcc_dac", "ck_buf", "dcc_cmp")
DCC_CODE = 0
CK_DUTY = stimuli.CKIN_DUTY      # the specification's 45 % input
C_RETIMER = 21e-15               # per side on ckr: the retimer's nine latch clocks (dcc bench)
T12 = stimuli.PER12
NSKIP, NMEAS = 3, 5              # periods to settle, periods measured
TSTEP = 1e-12                    # largest time step of the clock run
PERIOD_TOL = 0.05                # a measured period off 80 ps by more than this fails the run
# the .dc sweep of one code: the patterns (b, c) in this order, one stream flipped at a time, with
# ramp points between them (Newton from the previous point fails on a whole 0.35 V step of a stream)
ORDER = ((0, 0), (0, 1), (1, 1), (1, 0))
RAMP_MAIN, RAMP_CURSOR, RAMP_CODE = 5, 4, 10
RETRY_FINE = 4                   # the second pass: each ramp step cut in four
GROUP = 4                        # codes a .dc run (a power of two)
# first pass: sparse solver, direct iteration, gmin and source stepping, no transient operating point
FIRST_OPTRAN = spice.NO_OPTRAN


def _param(hdr: str, name: str) -> float:
    m = re.search(rf"^\s*\.param\s+{name}\s*=\s*([-+0-9.eE]+)", hdr, re.MULTILINE | re.IGNORECASE)
    if not m:
        raise spice.SimError(f"corner header has no .param {name}")
    return float(m.group(1))


def _level(name: str) -> str:
    return (spice.ROOT / "lane" / f"{name}.sp").read_text() + "\n"


def _need_cells(net: str, names) -> None:
    have = {m.group(1).lower() for m in re.finditer(r"^\s*\.subckt\s+(\S+)", net,
                                                     re.MULTILINE | re.IGNORECASE)}
    missing = [n for n in names if n not in have]
    if missing:
        raise spice.SimError(f"the leaf netlist lacks {', '.join(missing)}: the clock front "
                             "(the select levels, lane review L4) cannot run")


def load_lines() -> str:
    """Ideal far-end load: 50 ohm and 150 fF per side, to a supply at vdd."""
    return (f"Vfe vfe 0 {{vdd}}\nRlp txp vfe {R_LOAD}\nRln txn vfe {R_LOAD}\n"
            f"Clp txp 0 {C_LOAD}\nCln txn 0 {C_LOAD}\n")


def code_sources(main: int, pre: int, post: int) -> str:
    return stimuli.tap_lines({"main": main, "pre": pre, "post": post}, ref="0")


def stream_sources(bits: dict) -> str:
    s = ""
    for st in STREAMS:
        b = bits.get(st, 0)
        hi, lo = "{vdd}", f"{{vdd-{STREAM_SWING}}}"
        s += f"V{st}_p {st}_p 0 {hi if b else lo}\nV{st}_n {st}_n 0 {lo if b else hi}\n"
    return s


def clock_sources(lv: dict, slot: str) -> str:
    """ck12p/ck12n held at the measured levels of a slot (e: ck12p high, o: ck12p low)."""
    return (f"Vck12p ck12p 0 dc {lv[slot + '_p']:.6f}\n"
            f"Vck12n ck12n 0 dc {lv[slot + '_n']:.6f}\n")


def read_table(out: Path, shape: tuple, missing: str) -> np.ndarray:
    """A wrdata table that must exist, parse, have this shape and hold only finite numbers."""
    if not out.exists():
        raise spice.SimError(missing)
    try:
        a = np.loadtxt(out, ndmin=2)
    except ValueError as e:
        raise spice.SimError(f"{out}: unparsed ({e})") from e
    if a.shape != shape or not np.all(np.isfinite(a)):
        raise spice.SimError(f"{out}: garbled, shape {a.shape} where {shape} was written")
    return a


def base_deck(hdr: str, net: str) -> str:
    """Header, cells, tx_out (inline, for the mismatch rewrite), supplies, bias, load, tx_out."""
    return hdr + net + "\n" + _level("tx_out") + f"""
Vdd vdd 0 {{vdd}}
Vss vss 0 0
* bias: the project's bias cell from an ideal 100 uA reference
Iref vdd iref {IREF}
Xbias iref nb_ck nb_rt nb_pd nb_dac nb_dcc vdd vss bias
* ideal far-end load
{load_lines()}Xdut {PORTS} tx_out
.option rshunt=1e9
"""


def bias_levels(hdr: str, net: str, seed: int, wd: Path) -> dict:
    """nb_pd and nb_dac at one mismatch seed: the bias cell's operating point, alone."""
    text = mismatch.apply(hdr + net + f"""
Vdd vdd 0 {{vdd}}
Vss vss 0 0
Iref vdd iref {IREF}
Xbias iref nb_ck nb_rt nb_pd nb_dac nb_dcc vdd vss bias
""", seed, MISMATCH_CELLS)
    return spice.op_values(text, ("nb_pd", "nb_dac"), wd, "nb")


def held_deck(hdr: str, net: str, nb: dict) -> str:
    """Header, cells, tx_out, supplies, nb_pd and nb_dac held at one seed's bias levels, load."""
    return hdr + net + "\n" + _level("tx_out") + f"""
Vdd vdd 0 {{vdd}}
Vss vss 0 0
* nb_pd, nb_dac: the bias cell's levels at this seed (bias_levels)
Vnb_pd nb_pd 0 dc {nb['nb_pd']:.9g}
Vnb_dac nb_dac 0 dc {nb['nb_dac']:.9g}
* ideal far-end load
{load_lines()}Xdut {PORTS} tx_out
.option rshunt=1e9
"""


# ---------------------------------------------------------------------------------------------
# The select levels: the clock front on transistors driving tx_out


def front_deck(hdr: str, net: str, vdd: float) -> str:
    tstop = (NSKIP + NMEAS) * T12
    return (hdr + net + "\n" + _level("clk_front") + _level("tx_out")
            + stimuli.ideal_supplies(vdd)
            + "Xbias iref nb_ck nb_rt nb_pd nb_dac nb_dcc vdd vss bias\n"
            + stimuli.clock_source(CK_DUTY) + stimuli.dcc_lines(DCC_CODE)
            + stimuli.clk_front("Xf")
            + "* the retimer's clock (its own buffer off the taper stage): its nine latch clocks\n"
            + f"Crt_p ckr_p vss {C_RETIMER:.4g}\nCrt_n ckr_n vss {C_RETIMER:.4g}\n"
            + "* tx_out at the nominal preset, static streams, the ideal far-end load\n"
            + stimuli.tap_lines(stimuli.NOMINAL) + stream_sources({"main_e": 1}) + load_lines()
            + f"Xdut {PORTS} tx_out\n"
            + f".tran {TSTEP:.4g} {tstop:.6g} 0 {TSTEP:.4g}\n.control\nrun\n"
              "write out.raw v(ck12p) v(ck12n)\n.endc\n.end\n")


def select_levels(t, vp, vn, t0: float, tstop: float) -> dict:
    """The four select levels from ck12p/ck12n: medians at the middles of the measured halves."""
    t, vp = measure.check_wave(t, vp, start=t0, end=tstop, tstop=tstop, max_step=2 * TSTEP,
                               what="ck12p")
    _, vn = measure.check_wave(t, vn, start=t0, end=tstop, tstop=tstop, what="ck12n")
    rise, fall = measure.crossings(t, vp - vn)
    edges = sorted([(x, 1) for x in rise if x >= t0] + [(x, 0) for x in fall if x >= t0])
    kinds = [k for _, k in edges]
    if any(a == b for a, b in zip(kinds, kinds[1:])):
        raise measure.MeasureError("ck12: crossings of ck12p - ck12n do not alternate")
    for k in (0, 1):
        tk = np.array([x for x, kk in edges if kk == k])
        if tk.size < NMEAS or np.any(np.abs(np.diff(tk) / T12 - 1) > PERIOD_TOL):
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


def front_run(hdr: str, net: str, vdd: float, tag: str) -> dict:
    wd = spice.workdir(f"driver/{tag}/ck12")
    raw = wd / "out.raw"
    raw.unlink(missing_ok=True)
    spice.run(front_deck(hdr, net, vdd), wd, "ck12")
    r = spice.read_raw(raw)
    tstop = (NSKIP + NMEAS) * T12
    if "v(ck12p)" not in r or "v(ck12n)" not in r:
        raise spice.SimError(f"{raw}: no ck12 waveform")
    spice.require_end(r["time"], tstop, "ck12 run")
    return select_levels(r["time"], r["v(ck12p)"], r["v(ck12n)"], NSKIP * T12, tstop)


# ---------------------------------------------------------------------------------------------
# Operating points: one ngspice run per (seed, sweep, slot)


def sweep_rows(tap: str, slot: str, vdd: float, fine: int = 1) -> tuple[list[dict], list]:
    """The source levels of one .dc sweep over a group of GROUP codes (GROUP a power of two, the
    group's first code a multiple of it): one row a sweep point (the code bits below GROUP, which
    alone change inside a group, and the two streams of the slot), and the point (code offset in
    the group, b, c) measured at it (None on a ramp point). The patterns run in ORDER for the
    group's first code, reversed for the next, and so on, so that one stream or the code moves at a
    time; ramp points between the measured ones (Newton from the previous point fails on a whole
    step of a stream or a code bit). The same rows serve every group of a sweep."""
    lo = vdd - STREAM_SWING
    nlow = GROUP.bit_length() - 1

    def levels(r: int, b: int, c: int) -> dict:
        d = {f"{tap}{i}": vdd * ((r >> i) & 1) for i in range(nlow)}
        for st, x in ((f"main_{slot}", b), (f"{tap}_{slot}", c)):
            d[f"{st}_p"], d[f"{st}_n"] = (vdd, lo) if x else (lo, vdd)
        return d

    rows, keys, last = [], [], None
    for r in range(GROUP):
        for b, c in (ORDER if r % 2 == 0 else ORDER[::-1]):
            cur = levels(r, b, c)
            if last is not None and (r, b, c) != last:
                n = RAMP_CODE if r != last[0] else RAMP_MAIN if b != last[1] else RAMP_CURSOR
                n = (n + 1) * fine - 1
                prev = rows[-1]
                for j in range(1, n + 1):
                    rows.append({q: prev[q] + j / (n + 1) * (cur[q] - prev[q]) for q in cur})
                    keys.append(None)
            if last is None or (r, b, c) != last:
                rows.append(cur)
                keys.append((r, b, c))
            last = (r, b, c)
    return rows, keys


def sweep_deck(base: str, seed: int, tap: str, slot: str, lv: dict, vdd: float, starts,
               first: bool) -> str:
    """The codes of a sweep from the group starts given: a .control loop over the groups of GROUP
    codes, each one .dc run over an index that E sources turn into the group's lower code bits and
    the slot's two streams (the upper bits are static sources altered per group). A run's first
    point is a full operating point; the others start from their neighbour's solution."""
    rows, _ = sweep_rows(tap, slot, vdd, 1 if first else RETRY_FINE)
    top = ""
    static = code_sources(MAIN, 0, 0) + stream_sources({}) + clock_sources(lv, slot)
    for ln in static.splitlines():
        name = ln.split()[0][1:]
        if name in rows[0]:
            ln = (f"E{name} {name} 0 TABLE {{v(idx)}} = "
                  + " ".join(f"({i}, {r[name]:.6g})" for i, r in enumerate(rows)))
        top += ln + "\n"
    top += "Vidx idx 0 0\n"
    text = mismatch.apply(base + top, seed, MISMATCH_CELLS)
    if mismatch.count_devices(text) < 100:
        raise spice.SimError(f"mismatch: only {mismatch.count_devices(text)} devices rewritten")
    nlow = GROUP.bit_length() - 1
    # the first pass leaves out the transient operating point (ngspice's last resort, tens of
    # thousands of iterations when it fails too): a group it does not find goes to the second pass
    ctl = [".control"] + ([FIRST_OPTRAN] if first else [])
    for g0 in starts:
        for i, bit in enumerate(stimuli.bits_to_code(g0, CODEBITS[tap])):
            if i >= nlow:
                ctl.append(f"alter v{tap}{i} dc = {vdd * bit:.6g}")
        ctl.append(f"dc vidx 0 {len(rows) - 1} 1")
        ctl.append(f"wrdata g{g0:02d}.txt v(idx) " + " ".join(PROBE))
        ctl.append("destroy all")
    return text + "\n".join(ctl) + "\n.endc\n.end\n"


_DC_ABORT = re.compile(r"^dc simulation\(s\) aborted", re.MULTILINE)


def run_sweep(job) -> tuple[tuple, dict]:
    """{(code, b, c): [v(txp), v(txn), tail_m, tail_r, tail_p]} of one (seed, tap, slot).

    First without ngspice's transient operating point; a group whose .dc aborts there (its file is
    missing or short) runs again in a second ngspice run with ngspice's whole operating-point
    search, which must then pass in full. Anything else that fails
    fails the bench."""
    key, base, lv, vdd, wd = job
    seed, tap, slot = key
    grid = {True: sweep_rows(tap, slot, vdd), False: sweep_rows(tap, slot, vdd, RETRY_FINE)}
    starts = list(range(0, SWEEPS[tap], GROUP))
    for f in [*wd.glob("g*.txt"), wd / "dc_retry.sp", wd / "dc_retry.log"]:
        f.unlink(missing_ok=True)
    try:
        spice.run(sweep_deck(base, seed, tap, slot, lv, vdd, starts, True), wd, "dc")
    except spice.SimError:
        log = (wd / "dc.log").read_text(errors="replace") if (wd / "dc.log").exists() else ""

        def whole(g0: int) -> bool:
            f = wd / f"g{g0:02d}.txt"
            return f.exists() and len(f.read_text().splitlines()) == len(grid[True][0])

        # an aborted .dc leaves no file, or the rows up to where it stopped
        missing = [g0 for g0 in starts if not whole(g0)]
        if not missing or len(_DC_ABORT.findall(log)) != len(missing):
            raise
        for g0 in missing:
            (wd / f"g{g0:02d}.txt").unlink(missing_ok=True)
        print(f"driver: {wd.name}: the groups from codes {missing} rerun with the whole "
              "operating-point search (the first pass found no operating point)", file=sys.stderr)
        spice.run(sweep_deck(base, seed, tap, slot, lv, vdd, missing, False), wd, "dc_retry")
    else:
        missing = []
    got: dict = {}
    for g0 in starts:
        rows, keys = grid[g0 not in missing]
        n = len(rows)
        # wrdata: (sweep, value) per vector: v(idx), then the probes
        out = wd / f"g{g0:02d}.txt"
        a = read_table(out, (n, 2 * (1 + len(PROBE))),
                       f"{wd.name}: codes {g0}..{g0 + GROUP - 1} wrote no data")
        if not (np.all(np.abs(a[:, 0::2] - np.arange(n)[:, None]) < 1e-9)
                and np.all(np.abs(a[:, 1] - np.arange(n)) < 1e-9)):
            raise spice.SimError(f"{out}: the sweep index is not 0..{n - 1}")
        for i, k in enumerate(keys):
            if k is not None:
                got[(g0 + k[0], k[1], k[2])] = a[i, 3::2]
    want = {(code, b, c) for code in range(SWEEPS[tap]) for b, c in PATTERNS}
    if set(got) != want or len(got) != SWEEPS[tap] * len(PATTERNS):
        raise spice.SimError(f"{wd.name}: {len(set(got) & want)} of {len(want)} points read")
    return key, got


def de_table(pts: dict, tap: str) -> np.ndarray:
    """Rows (code, transition V, steady V, de-emphasis dB) of one sweep in one slot and seed. A code
    whose transition or steady level is below SWITCH_V does not switch the output: 0 dB."""
    rows = []
    for code in range(SWEEPS[tap]):
        vd = {bc: pts[(code,) + bc][0] - pts[(code,) + bc][1] for bc in PATTERNS}
        trans = (vd[(1, 0)] - vd[(0, 1)]) / 2
        steady = (vd[(1, 1)] - vd[(0, 0)]) / 2
        de = measure.de_db(trans, steady) if min(trans, steady) >= SWITCH_V else 0.0
        rows.append((code, trans, steady, de))
    return np.array(rows)


# ---------------------------------------------------------------------------------------------
# Return loss and pad capacitance


def ac_run(base: str, lv: dict, tag: str) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    """Frequencies, the driver's de-embedded differential impedance, and the reference port's."""
    d = base + code_sources(MAIN, 0, 0) + stream_sources({"main_e": 1}) + clock_sources(lv, "e")
    d += f"""* differential 1 A test current into the pads, in parallel with the load
Iacp 0 txp dc 0 ac 1
Iacn 0 txn dc 0 ac -1
* reference port: {R_REF} ohm || {C_REF * 1e15:g} fF per side behind the same ideal load
Rkp kp vfe {R_REF}
Rkn kn vfe {R_REF}
Ckp kp 0 {C_REF}
Ckn kn 0 {C_REF}
Rklp kp vfe {R_LOAD}
Rkln kn vfe {R_LOAD}
Cklp kp 0 {C_LOAD}
Ckln kn 0 {C_LOAD}
Ikp 0 kp dc 0 ac 1
Ikn 0 kn dc 0 ac -1
.control
ac lin {AC_POINTS} {F_LO:g} {F_HI:g}
wrdata ac.txt v(txp)-v(txn) v(kp)-v(kn)
.endc
.end
"""
    wd = spice.workdir(f"driver/{tag}/ac")
    out = wd / "ac.txt"
    if out.exists():
        out.unlink()
    spice.run(d, wd, "ac")
    # wrdata of complex vectors: freq re im, per vector
    a = read_table(out, (AC_POINTS, 6), f"{out}: the .ac run wrote no data")
    f = a[:, 0]
    if not np.allclose(a[:, 3], f):
        raise spice.SimError(f"{out}: frequency columns disagree")
    y_load = (1 / R_LOAD + 2j * np.pi * f * C_LOAD) / 2     # two per-side shunts, differential
    z_dut = 1 / (1 / (a[:, 1] + 1j * a[:, 2]) - y_load)
    z_ref = 1 / (1 / (a[:, 4] + 1j * a[:, 5]) - y_load)
    return f, z_dut, z_ref


def check_reference(f: np.ndarray, z_ref: np.ndarray) -> None:
    """The reference port, de-embedded as the driver is, must read its closed form."""
    z_exact = 2 / (1 / R_REF + 2j * np.pi * f * C_REF)
    got = measure.return_loss_db(f, z_ref)
    want = measure.return_loss_db(f, z_exact)
    if abs(got - want) > 0.02 or abs(want - 10.2) > 0.1:
        raise spice.SimError(f"return-loss reference reads {got:.3f} dB against {want:.3f} dB "
                             "(R7's known answer 10.2 dB): the de-embedding is wrong")


# ---------------------------------------------------------------------------------------------


def plot(path: Path, tables: dict, title: str) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    styles = {("post", "e"): ("C0", "-", "o"), ("post", "o"): ("C0", "--", "x"),
              ("pre", "e"): ("C1", "-", "o"), ("pre", "o"): ("C1", "--", "x")}
    for (seed, tap, slot), t in tables.items():
        col, ls, mk = styles[(tap, slot)]
        ax.plot(t[:, 0], t[:, 3], color=col, ls=ls, marker=mk, ms=2.5, lw=0.8,
                alpha=1.0 if seed == SEEDS[0] else 0.45,
                label=(f"{tap} ({'even' if slot == 'e' else 'odd'} slot)"
                       if seed == SEEDS[0] else None))
    ax.axhline(6, color="C0", lw=0.6, ls=":", label="post-cursor limit, 6 dB")
    ax.axhline(3, color="C1", lw=0.6, ls=":", label="pre-cursor limit, 3 dB")
    ax.set_xlabel("cursor code (main 45)")
    ax.set_ylabel("de-emphasis (dB)")
    ax.set_title(title, fontsize=7)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def carries(n: int) -> list[int]:
    """The codes k at which the binary DAC's step k-1 -> k turns two or more bits: 2, 4, 8..."""
    return [1 << j for j in range(1, n.bit_length() - 1)]


def main() -> int:
    ap = argparse.ArgumentParser(description="driver bench (output stage)")
    ap.add_argument("--corner", choices=("tt", "ss", "ff"))
    ap.add_argument("--wire", type=float, help="wire load factor (also wire_out unless given)")
    ap.add_argument("--wire-out", type=float)
    ap.add_argument("--plot", type=Path)
    a = ap.parse_args()

    corner = a.corner or spice.corner_name()
    over = spice.load_overrides(a.wire, a.wire_out)
    if a.corner and os.environ.get("SIGNOFF_HEADER") and a.corner != spice.corner_name():
        print(f"driver: --corner {a.corner} contradicts SIGNOFF_CORNER", file=sys.stderr)
        return 2
    try:
        p = spice.corner_params(corner, **over)
        tag = f"{corner}_w{float(p['wire']):g}_{float(p['wire_out']):g}"
        hdr = spice.header(corner, **over)
        net = spice.cells()
        vdd = _param(hdr, "vdd")
        _need_cells(net, FRONT_CELLS)
        lv = front_run(hdr, net, vdd, tag)
        base = base_deck(hdr, net)
        jobs = []
        for seed in SEEDS:
            held = held_deck(hdr, net, bias_levels(hdr, net, seed,
                                                   spice.workdir(f"driver/{tag}/nb_s{seed}")))
            for tap in SWEEPS:
                for slot in ("e", "o"):
                    wd = spice.workdir(f"driver/{tag}/s{seed}_{tap}_{slot}")
                    jobs.append(((seed, tap, slot), held, lv, vdd, wd))
        # the longest runs first; the .ac run beside them
        jobs.sort(key=lambda j: -SWEEPS[j[0][1]])
        ex = ThreadPoolExecutor(WORKERS)
        try:
            fac = ex.submit(ac_run, base, lv, tag)
            ops = dict(ex.map(run_sweep, jobs))
            f, z_dut, z_ref = fac.result()
        finally:
            # on a failure the runs not yet started are dropped, not run
            ex.shutdown(wait=True, cancel_futures=True)
        check_reference(f, z_ref)
        rl, f_rl = measure.worst_return_loss(f, z_dut, 100.0, F_LO, F_HI)
        cpad = 2 * measure.pad_cap(f, z_dut, F_HI)
        order = sorted(ops, key=lambda k: (k[0], k[1] != "post", k[2]))
        tables = {k: de_table(ops[k], k[1]) for k in order}
    except (spice.SimError, measure.MeasureError, mismatch.MismatchError) as e:
        print(f"driver: FAIL: {e}", file=sys.stderr)
        return 1
    dead = sum(int(np.sum(np.minimum(t[:, 1], t[:, 2]) < SWITCH_V)) for t in tables.values())
    if dead:
        print(f"driver: {dead} of {sum(len(t) for t in tables.values())} codes (every sweep, slot "
              f"and seed) do not switch the output: their de-emphasis reads 0 dB", file=sys.stderr)

    hi = min(lv["e_p"], lv["o_n"])
    lo = max(lv["o_p"], lv["e_n"])
    figs = [("ck12_high_v", hi, "{:.4f}"), ("ck12_low_v", lo, "{:.4f}"),
            ("ck12_swing_mv", (hi - lo) * 1e3, "{:.1f}")]
    figs += [(f"ck12_{k}_v", v, "{:.4f}") for k, v in lv.items()]
    per_seed = {}
    for seed in SEEDS:
        steps = np.concatenate([np.diff(tables[(seed, tap, s)][:, 3])
                                for tap in SWEEPS for s in "eo"])
        per_seed[seed] = {
            # the largest of each slot's sweep (its last code only if the sweep is monotonic),
            # then the lesser of the two slots
            "post_de_db": min(float(tables[(seed, "post", s)][:, 3].max()) for s in "eo"),
            "pre_de_db": min(float(tables[(seed, "pre", s)][:, 3].max()) for s in "eo"),
            "de_step_db": float(steps.max()),
            "de_reversals": int(np.sum(steps <= 0)),
            "de_step_min_db": float(steps.min()),
        }
    fmt = {"de_reversals": "{:d}"}
    worst = {"post_de_db": min, "pre_de_db": min, "de_step_db": max, "de_reversals": max,
             "de_step_min_db": min}
    for k, fn in worst.items():
        figs.append((k, fn(per_seed[s][k] for s in SEEDS), fmt.get(k, "{:.4g}")))
    for tap, n in SWEEPS.items():
        for k in carries(n):
            figs.append((f"{tap}_carry_{k}_db",
                         min(float(tables[(s, tap, sl)][k, 3] - tables[(s, tap, sl)][k - 1, 3])
                             for s in SEEDS for sl in "eo"), "{:.4g}"))
    for s in SEEDS:
        for k in worst:
            figs.append((f"{k}_s{s}", per_seed[s][k], fmt.get(k, "{:.4g}")))
    allv = np.array([v for pts in ops.values() for v in pts.values()])
    figs += [
        ("return_loss_db", rl, "{:.4g}"),
        ("return_loss_ghz", f_rl / 1e9, "{:.4g}"),
        ("pad_cap_ff", cpad * 1e15, "{:.4g}"),
        ("tail_min_v", float(allv[:, 2:5].min()), "{:.4g}"),
        ("pad_low_min_v", float(allv[:, 0:2].min()), "{:.4g}"),
    ]
    for (seed, tap, slot), t in tables.items():
        for code, tr, st, de in t:
            figs += [(f"{tap}_{slot}_{int(code)}_s{seed}_tr_mv", tr * 1e3, "{:.2f}"),
                     (f"{tap}_{slot}_{int(code)}_s{seed}_st_mv", st * 1e3, "{:.2f}"),
                     (f"{tap}_{slot}_{int(code)}_s{seed}_de_db", de, "{:.3f}")]
    bad = [k for k, v, _ in figs if not np.isfinite(v)]
    if bad:                      # checked before any figure is printed
        print(f"driver: FAIL: not a number: {', '.join(bad)}", file=sys.stderr)
        return 1
    for k, v, fm in figs:
        spice.figure(k, v, fm)
    if a.plot:
        plot(a.plot, tables,
             f"python3 bench/driver.py {' '.join(sys.argv[1:])}\n"
             f"corner {corner}, wire {float(p['wire']):g}, wire_out {float(p['wire_out']):g}; "
             f"DC operating points, ngspice 45; mismatch seeds {', '.join(map(str, SEEDS))} "
             f"(seed {SEEDS[0]} solid)\n"
             f"ck12p/ck12n from the clock front: {lv['e_p']:.3f}/{lv['e_n']:.3f} V even slot, "
             f"{lv['o_p']:.3f}/{lv['o_n']:.3f} V odd slot")
    return 0


if __name__ == "__main__":
    sys.exit(main())
