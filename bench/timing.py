"""timing: the half-rate hand-offs of the lane on transistors (design review R2 and R5).

Run by signoff as a command bench, once per corner, or by hand:
    python3 bench/timing.py [--corner tt] [--plot docs/margins.png]

Circuit, every block on transistors from the leaf cells and the lane's levels:
  bias (100 uA iref) -> clk_front (bench clock 12.5 GHz, 45 % duty, through 50 ohm per side, dcc
  code 34) -> ck12p/ck12n (select net) and ckd_p/ckd_n (divider clock) -> div_chain (por released
  mid-way through the ckd-high phase nearest 0.38 ns, found by a short clock-path run) -> ck6/ck6b -> [added delay] -> the
  4:2 stage of ser16to2 (two ser_mux2, as X4_e and X4_o in the lane) -> E, O -> retimer -> six tap
  streams -> tx_out (main 43, pre 5, post 25) -> pads into 50 ohm per side to vdd with 150 fF.
  The 4:2 stage's a/b inputs are ideal CMOS PWL sources carrying PRBS7 on the 8:4 stage's timing:
  each changes LAUNCH_PS after every falling edge of the undelayed ck6 (the 8:4 stage's ck3 toggles
  on those edges); their times come from a clock-only pre-run and are checked in every run.
  Two load twins (ser_mux2, inputs at vss) keep the 4:2 stage's clock load on the undelayed ck6.
  Left out: the package and the decap (ideal supply), the 16:8 and 8:4 stages, the channel.

Added delay d on the 4:2 stage's clock: ck6/ck6b -> VCVS (gain 2) -> 50 ohm -> ideal T line of
delay d -> 50 ohm -> VCVS (gain 1) -> the two ser_mux2; at d = 0 the T line is a short.

Figures (name = number; a failed simulation or measurement exits non-zero and prints none for it):
  capture_late_ps   largest added delay, from 0 up, at which every tap stream still carries the
                    transmitted sequence with the latency of d = 0 and no error (the delay the
                    lane can add before the capture pair fails);
  capture_early_ps  80 ps minus the smallest added delay from which every stream carries it again
                    error-free, one ck12 period later (the delay the lane can lose before failing);
  capture_margin_ps the smaller of the two. Both edges are found by trisection (two runs a round)
                    down to RES_PS; each figure is a delay that was run and passed.
  slot_early_ps, slot_late_ps, slot_margin_ps
                    from the waveforms of the d = 0 run, at the slices: each stream's valid
                    interval (from settling past 80 % of its settled swing to leaving it again)
                    against its select slot (the zero crossings of ck12p - ck12n); early = slot
                    opening - valid start, late = valid end - slot closing; worst over the six
                    streams and every slot of the window. The worst stream is named on stderr.
Bits: each of the six streams at the slice inputs (predriver outputs), decided at each slot's
centre, compared with the transmitted E or O sequence by bench/measure.py's compare (latency by
correlation); the six latencies must keep the tap relation of the architecture (Tap generation).
"""
from __future__ import annotations

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402
import stimuli  # noqa: E402
import dcc  # noqa: E402
import measure  # noqa: E402

UI = 40e-12
PER = 80e-12                # ck12 period; E and O change once a period
T6 = 160e-12                # ck6 period
POR_NEAR = 0.38e-9          # por falls in the middle of the ckd-high phase nearest this time: the
                            # divider's master then tracks a whole ckd-low phase (cells/cml_div2.sp)
POR_FALL = 10e-12           # por falling edge
RST_END = 0.50e-9           # 4:2 stage rst released (the clocks run through it)
DATA_START = 0.60e-9        # first a/b launch on the first ck6 falling edge after this
LAUNCH_PS = 45.0            # ck6 falling edge to a/b change: ck3 edge (15-25 ps) + 8:4 clock-to-y
LAUNCH_TOL_PS = 12.0        # a run whose ck6 moved by more than this against the pre-run fails
TDAT = 10e-12               # a/b edges, 0-100 %
NPER6 = 30                  # ck6 periods of data: 60 E and 60 O bits
FILL = 4                    # ck12 periods after the first launch before the first decision
TAIL = 0.40e-9              # run time after the last launch
RES_PS = 1.0                # resolution of the capture edges
DCC_CODE = None             # set in main(): the code the duty loop settles to on this clock path
CKIN_DUTY = stimuli.CKIN_DUTY
PRESET = stimuli.NOMINAL    # the tap search's nominal preset
MIN_CHECKED = 48            # bits a stream must have checked after lock
SETTLE = 0.8                # valid: past 80 % of the settled swing

# stream: (slice input nets, slot 'H' (ck12p high, even) or 'L', sequence 'E' or 'O', offset)
# offset: the stream in slot k carries SEQ[k + offset] (architecture, Tap generation)
STREAMS = {
    "main_e": ("me", "H", "E", 0), "pre_e": ("re", "H", "O", 0), "post_e": ("pe", "H", "O", -1),
    "main_o": ("mo", "L", "O", 0), "pre_o": ("ro", "L", "E", 1), "post_o": ("po", "L", "E", 0),
}
LEVELS = ("clk_front", "div_chain", "retimer", "tx_out")


def codes() -> str:
    if DCC_CODE is None:
        raise spice.SimError("timing: no dcc code yet")
    return stimuli.code_lines(PRESET, DCC_CODE)


def front(vdd: float, por_end: float) -> str:
    """Supply, reference, bench clock, bias, 12.5 GHz path and dividers: common to every deck."""
    return stimuli.ideal_supplies(vdd) + stimuli.clock_source(CKIN_DUTY) + f"""
Vpor por vss pwl(0 {vdd} {por_end * 1e12:.2f}p {vdd} {(por_end + POR_FALL) * 1e12:.2f}p 0)
Xbias iref nb_ck nb_rt nb_pd nb_dac nb_dcc vdd vss bias
* as lane/tx_lane.sp wires them: the dividers run from clk_front's own divider clock ckd
{stimuli.clk_front()}Xdiv ckd_p ckd_n por nb_ck ck6 ck6b ck3 ck3b ck1g56 ck1g56b ckword ckwordb vdd vss div_chain
* load twins: the 4:2 stage's clock pins stay on the undelayed ck6/ck6b
Xlt_e vss vss ck6 ck6b lt_ey lt_eyb vss vdd vss ser_mux2
Xlt_o vss vss ck6 ck6b lt_oy lt_oyb vss vdd vss ser_mux2
"""


def por_time(hdr: str, net: str, vdd: float, wd: Path) -> float:
    """por release: mid-way through the ckd-high phase nearest POR_NEAR (clock path only)."""
    tstop = 0.6e-9
    deck = (f"* timing: ckd edges for the por release\n{hdr}\n{net}\n{spice.levels('clk_front')}"
            + "".join(ln + "\n" for ln in front(vdd, 0.0).split("Xdiv ")[0].splitlines()
                      if not ln.startswith("Vpor")) + codes()
            + f".option rshunt=1e9\n.tran 1p {tstop * 1e12:.0f}p 0 1p\n.control\nsave v(ckd_p) v(ckd_n)\n"
            f"run\nwrite ckd.raw v(ckd_p) v(ckd_n)\n.endc\n.end\n")
    spice.run(deck, wd, "ckd")
    w = spice.read_raw(wd / "ckd.raw")
    spice.require_end(w["time"], tstop, "ckd pre-run")
    rise, fall = measure.crossings(w["time"], w["v(ckd_p)"] - w["v(ckd_n)"], 0.0)
    rise = rise[rise > 0.2e-9]
    if len(rise) < 3:
        raise spice.SimError(f"ckd pre-run: {len(rise)} rising crossings after 0.2 ns")
    mids = [(r + fall[fall > r][0]) / 2 for r in rise if np.any(fall > r)]
    mid = min(mids, key=lambda m: abs(m - POR_NEAR))
    return mid - POR_FALL / 2


def clock_prerun(hdr: str, net: str, vdd: float, wd: Path, por_end: float) -> np.ndarray:
    """Falling edges of ck6 after por (clock path with its 4:2 load; no retimer or tx_out)."""
    tstop = DATA_START + (NPER6 + 4) * T6
    deck = (f"* timing clock pre-run\n{hdr}\n{net}\n{spice.levels('clk_front', 'div_chain')}"
            f"{front(vdd, por_end)}{codes()}"
            f".option rshunt=1e9\n.tran 1p {tstop:.4e} 0 1p\n.control\nsave v(ck6)\nrun\n"
            f"write clk.raw v(ck6)\n.endc\n.end\n")
    spice.run(deck, wd, "clk")
    w = spice.read_raw(wd / "clk.raw")
    t = w["time"]
    spice.require_end(t, tstop, "clock pre-run")
    _, fall = measure.crossings(t, w["v(ck6)"], vdd / 2)
    fall = fall[fall > DATA_START]
    if len(fall) < NPER6 + 2:
        raise spice.SimError(f"clock pre-run: ck6 has {len(fall)} falling edges after "
                             f"{DATA_START * 1e9:.2f} ns")
    if np.max(np.abs(np.diff(fall) - T6)) > 2e-12:
        raise spice.SimError(f"clock pre-run: ck6 period {np.diff(fall)} is not 160 ps")
    return fall


def stimulus(sent: np.ndarray, launch: np.ndarray, vdd: float) -> str:
    """a/b of the two 4:2 cells: in ck6 period j, E shows b[4j] then b[4j+2], O b[4j+1], b[4j+3]."""
    src = {"ae": 0, "be": 2, "ao": 1, "bo": 3}
    out = []
    for name, k in src.items():
        vals = [int(sent[4 * j + k]) for j in range(len(launch))]
        pts = [(0.0, 0.0)]
        cur = 0
        for t, b in zip(launch, vals):
            if b != cur:
                pts += [(t - TDAT / 2, cur * vdd), (t + TDAT / 2, b * vdd)]
                cur = b
        out.append(f"V{name} {name} vss pwl(" + " ".join(f"{t:.5e} {v:.4g}" for t, v in pts) + ")\n")
    return "".join(out)


def deck(hdr: str, net: str, vdd: float, stim: str, d_ps: float | None, tstop: float,
         vecs: str, por_end: float) -> str:
    """The whole timing deck at added delay d_ps (None: the operating-point deck)."""
    if d_ps is None or d_ps > 0:
        td = 10.0 if d_ps is None else d_ps
        # rel=10: fewer breakpoints from the line (the project's tools notes set it on T lines);
        # with the default, td = 33.334 ps aborted at tt ("timestep too small" at the line's buffer)
        line = (f"Td6 d6a 0 d6b 0 z0=50 td={td:.4f}p rel=10\n"
                f"Td6b d6ba 0 d6bb 0 z0=50 td={td:.4f}p rel=10\n")
    else:
        line = "Rd6 d6a d6b 1m\nRd6b d6ba d6bb 1m\n"
    return f"""* sprtx timing bench, added delay {d_ps} ps on the 4:2 stage's clock
{hdr}
{net}
{spice.levels(*LEVELS)}{front(vdd, por_end)}{codes()}{stim}
* 4:2 stage rst (dp_rst), released after the clocks run
Vrst rst vss pwl(0 {vdd} {RST_END:.4e} {vdd} {RST_END + 10e-12:.4e} 0)
* added delay: matched 50 ohm T line between two ideal buffers, one a clock phase
Ed6s d6s 0 ck6 vss 2
Rd6s d6s d6a 50
Rd6t d6b 0 50
Ed6o ck6d vss d6b 0 1
Ed6bs d6bs 0 ck6b vss 2
Rd6bs d6bs d6ba 50
Rd6bt d6bb 0 50
Ed6bo ck6bd vss d6bb 0 1
{line}* the 4:2 stage as in lane/ser16to2.sp (X4_e, X4_o)
X4_e ae be ck6d ck6bd ep en rst vdd vss ser_mux2
X4_o ao bo ck6d ck6bd op on rst vdd vss ser_mux2
Xrt ep en op on ck12p ck12n nb_rt main_e_p main_e_n main_o_p main_o_n pre_e_p pre_e_n pre_o_p
+ pre_o_n post_e_p post_e_n post_o_p post_o_n vdd vss retimer
Xout main_e_p main_e_n main_o_p main_o_n pre_e_p pre_e_n pre_o_p pre_o_n post_e_p post_e_n
+ post_o_p post_o_n ck12p ck12n main0 main1 main2 main3 main4 main5 pre0 pre1 pre2 pre3 post0 post1
+ post2 post3 post4 nb_pd nb_dac txp txn vdd vss tx_out
* the far end without the channel: 50 ohm per side to vdd, 150 fF per side
Rlp txp vdd 50
Rln txn vdd 50
Clp txp 0 150f
Cln txn 0 150f
.option rshunt=1e9
.tran 1p {tstop * 1e12:.0f}p 0 1p
.control
save {vecs}
run
write tim.raw {vecs}
.endc
.end
"""


class Point:
    """One run at added delay d: per-stream decisions and the waveforms the slot margin needs."""

    def __init__(self, d_ps: float):
        self.d_ps = d_ps
        self.ok = False            # every stream error-free with the tap relation kept
        self.base = None           # common latency (E/O index of period 0) when ok
        self.why = ""
        self.errors = {}
        self.checked = {}
        self.launch_ps = None
        self.wave = None
        self.lat = {}              # stream: compare()'s latency
        self.seqlen = {}           # stream: length of the sequence it carries


def slot_edges(t, ck):
    rise, fall = measure.crossings(t, ck, 0.0)
    return rise, fall


def evaluate(w: dict, tstop: float, launch: np.ndarray, seq: dict, vdd: float, pt: Point) -> None:
    t = w["time"]
    spice.require_end(t, tstop, f"timing d={pt.d_ps}")
    for k in ["v(ck12p)", "v(ck12n)", "v(ck6)"] + [f"v(xout.{n}_{p})" for n, *_ in STREAMS.values()
                                                     for p in "pn"]:
        if k not in w:
            raise spice.SimError(f"timing d={pt.d_ps}: {k} missing from the waveform")
    # the a/b launch against this run's own ck6 falling edges
    _, f6 = measure.crossings(t, w["v(ck6)"], vdd / 2)
    lag = [launch[j] - f6[f6 <= launch[j]][-1] for j in range(len(launch)) if np.any(f6 <= launch[j])]
    if len(lag) != len(launch):
        raise spice.SimError(f"timing d={pt.d_ps}: ck6 falling edges missing before the launches")
    pt.launch_ps = (float(np.min(lag)) * 1e12, float(np.max(lag)) * 1e12)
    if abs(pt.launch_ps[0] - LAUNCH_PS) > LAUNCH_TOL_PS or abs(pt.launch_ps[1] - LAUNCH_PS) > LAUNCH_TOL_PS:
        raise spice.SimError(f"timing d={pt.d_ps}: a/b launched {pt.launch_ps} ps after ck6 falling, "
                             f"not {LAUNCH_PS} +- {LAUNCH_TOL_PS}")
    ck = w["v(ck12p)"] - w["v(ck12n)"]
    rise, fall = slot_edges(t, ck)
    t0 = launch[0] + FILL * PER
    rise = rise[rise > t0]
    rise = rise[rise + PER < tstop]
    if len(rise) < MIN_CHECKED + 8:
        raise spice.SimError(f"timing d={pt.d_ps}: {len(rise)} ck12 periods in the window")
    fall_after = np.array([fall[fall > r][0] for r in rise])
    next_rise = rise[1:]
    rise, fall_after = rise[:-1], fall_after[:-1]
    centres = {"H": (rise + fall_after) / 2, "L": (fall_after + next_rise) / 2}
    pt.wave = {"t": t, "ck": ck, "rise": rise, "fall": fall_after, "next": next_rise}
    lat = {}
    for s, (n, slot, sq, off) in STREAMS.items():
        vd = w[f"v(xout.{n}_p)"] - w[f"v(xout.{n}_n)"]
        pt.wave[s] = vd
        pt.seqlen[s] = len(seq[sq])
        dec = (np.interp(centres[slot], t, vd) > 0).astype(np.int8)
        try:
            c = measure.compare(dec, seq[sq])
        except measure.MeasureError as e:
            pt.why = f"{s}: {e}"
            pt.errors[s] = None
            continue
        pt.errors[s], pt.checked[s] = c.errors, c.bits_checked
        pt.lat[s] = c.latency
        # decision i carries SEQ[i - latency] = SEQ[(i + base) + off]: base = -latency - off
        lat[s] = -c.latency - off
        if c.errors or c.bits_checked < MIN_CHECKED:
            pt.why = pt.why or f"{s}: {c.errors} errors in {c.bits_checked} bits"
    if len(lat) == len(STREAMS) and not pt.why:
        if len(set(lat.values())) != 1:
            pt.why = f"tap streams out of step: {lat}"
        else:
            pt.ok = True
            pt.base = next(iter(lat.values()))


def run_point(d_ps: float, ctx: dict) -> Point:
    wd = spice.workdir(f"timing/{ctx['corner']}/d{d_ps:07.3f}")
    text = deck(ctx["hdr"], ctx["net"], ctx["vdd"], ctx["stim"], d_ps, ctx["tstop"], ctx["vecs"],
                ctx["por"])
    text = text.replace(".tran", ctx["ns"] + ".tran", 1)
    spice.run(text, wd, "tim")
    w = spice.read_raw(wd / "tim.raw")
    pt = Point(d_ps)
    evaluate(w, ctx["tstop"], ctx["launch"], ctx["seq"], ctx["vdd"], pt)
    status = "pass" if pt.ok else f"FAIL ({pt.why})"
    print(f"# d = {d_ps:6.2f} ps: {status}; base {pt.base}; a/b launch "
          f"{pt.launch_ps[0]:.1f}..{pt.launch_ps[1]:.1f} ps after ck6 falling", file=sys.stderr,
          flush=True)
    if not pt.ok or d_ps != 0:
        pt.wave = None          # only the d = 0 waveforms are kept (slot margin, plot)
    return pt


def capture_sweep(ctx: dict, pool: ThreadPoolExecutor) -> tuple[float, float, dict]:
    """Late and early capture margins by trisection of the passing/failing boundaries."""
    pts: dict[float, Point] = {}
    for p in pool.map(lambda d: run_point(d, ctx), [0.0, 80.0]):
        pts[p.d_ps] = p
    p0, p80 = pts[0.0], pts[80.0]
    if not p0.ok:
        raise spice.SimError(f"capture fails with no added delay ({p0.why}); the margins are "
                             "negative and this bench does not search for their size")
    if not p80.ok or p80.base != p0.base - 1:
        raise spice.SimError(f"at 80 ps added delay the streams should pass one period later "
                             f"(base {p0.base - 1}); got: {'base ' + str(p80.base) if p80.ok else p80.why}")
    a_lat, b_lat = p0.base, p0.base - 1

    def kind(p: Point) -> str:
        if p.ok and p.base == a_lat:
            return "A"
        if p.ok and p.base == b_lat:
            return "B"
        return "F"

    while True:
        ds = sorted(pts)
        ks = "".join(kind(pts[d]) for d in ds)
        if ks.rstrip("B").lstrip("A").strip("F"):
            raise spice.SimError("capture sweep is not monotone (pass, fail, pass one period later): "
                                 + " ".join(f"{d:.2f}:{kind(pts[d])}" for d in ds))
        last_a = max(d for d in ds if kind(pts[d]) == "A")
        first_b = min(d for d in ds if kind(pts[d]) == "B")
        fails = [d for d in ds if kind(pts[d]) == "F"]
        if fails:
            gaps = [(last_a, min(fails)), (max(fails), first_b)]
        else:
            gaps = [(last_a, first_b)]
        gaps = [g for g in gaps if g[1] - g[0] > RES_PS + 1e-9]
        if not gaps:
            break
        new = []
        if len(gaps) == 1:
            lo, hi = gaps[0]
            new = [lo + (hi - lo) / 3, lo + 2 * (hi - lo) / 3]
        else:
            new = [(lo + hi) / 2 for lo, hi in gaps]
        new = [round(d, 3) for d in new if round(d, 3) not in pts]
        if not new:
            break
        for p in pool.map(lambda d: run_point(d, ctx), new):
            pts[p.d_ps] = p
    return last_a, 80.0 - first_b, pts


def slot_margins(pt: Point) -> tuple[float, float, str, str, dict]:
    """Early and late margins of every stream against its select slot, from the d = 0 waveforms."""
    w = pt.wave
    t = w["t"]
    worst_e, worst_l, who_e, who_l = np.inf, np.inf, "", ""
    per_stream = {}
    for s, (n, slot, *_rest) in STREAMS.items():
        vd = w[s]
        if slot == "H":
            opens, closes = w["rise"], w["fall"]
        else:
            opens, closes = w["fall"], w["next"]
        mid = (opens + closes) / 2
        vc = np.interp(mid, t, vd)
        hi, lo = np.median(vc[vc > 0]) if np.any(vc > 0) else None, \
            np.median(vc[vc < 0]) if np.any(vc < 0) else None
        if hi is None or lo is None:
            raise measure.MeasureError(f"slot margin: {s} carries only one level")
        sw = hi - lo
        if sw <= 0:
            raise measure.MeasureError(f"slot margin: {s} has no swing")
        e_s, l_s = np.inf, np.inf
        nseq = pt.seqlen[s]
        # the slots that carry transmitted bits (decision k carries SEQ[k - latency])
        ks = [k for k in range(len(mid)) if 0 <= k - pt.lat[s] < nseq]
        if len(ks) < MIN_CHECKED:
            raise measure.MeasureError(f"slot margin: {s} has {len(ks)} slots with sent bits")
        for k in ks:
            one = vc[k] > 0
            lvl = lo + SETTLE * sw if one else lo + (1 - SETTLE) * sw
            good = (vd > lvl) if one else (vd < lvl)
            i = int(np.searchsorted(t, mid[k]))
            if not (good[i] and good[max(i - 1, 0)]):
                raise measure.MeasureError(f"slot margin: {s} not past {SETTLE:.0%} of its swing at "
                                           f"the centre of slot {k} ({mid[k] * 1e12:.1f} ps)")
            a = i
            while a > 0 and good[a - 1]:
                a -= 1
            b = i
            while b < len(t) - 1 and good[b + 1]:
                b += 1
            # crossing times of the 80 % level by linear interpolation; a stream that holds its
            # level to an end of the run shows no change on that side, so nothing is timed there
            if a > 0:
                ta = t[a - 1] + (lvl - vd[a - 1]) * (t[a] - t[a - 1]) / (vd[a] - vd[a - 1])
                e_s = min(e_s, opens[k] - ta)
            if b < len(t) - 1:
                tb = t[b] + (lvl - vd[b]) * (t[b + 1] - t[b]) / (vd[b + 1] - vd[b])
                l_s = min(l_s, tb - closes[k])
        if not (np.isfinite(e_s) and np.isfinite(l_s)):
            raise measure.MeasureError(f"slot margin: {s} shows no transition in the window")
        per_stream[s] = (e_s, l_s, sw)
        if e_s < worst_e:
            worst_e, who_e = e_s, s
        if l_s < worst_l:
            worst_l, who_l = l_s, s
    return worst_e, worst_l, who_e, who_l, per_stream


def plot(pts: dict, late: float, early: float, slot: dict, path: str, corner: str) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, (a1, a2) = plt.subplots(1, 2, figsize=(8, 3.0), dpi=90)
    ds = sorted(pts)
    base = pts[0.0].base
    st = [0 if pts[d].ok and pts[d].base == base else (1 if pts[d].ok else 0.5) for d in ds]
    a1.plot(ds, st, "o", ms=4)
    a1.set_yticks([0, 0.5, 1], ["pass", "fail", "pass, +1 period"])
    a1.axvspan(late, 80 - early, color="C3", alpha=0.3)
    a1.set_xlabel("added delay on the 4:2 clock (ps)")
    a1.set_title(f"capture: late {late:.1f} ps, early {early:.1f} ps ({corner})", fontsize=9)
    a1.grid(alpha=0.3)
    names = list(slot)
    y = np.arange(len(names))
    a2.barh(y - 0.2, [slot[s][0] * 1e12 for s in names], height=0.4, color="C0", label="early")
    a2.barh(y + 0.2, [slot[s][1] * 1e12 for s in names], height=0.4, color="C1", label="late")
    a2.set_yticks(y, names)
    a2.axvline(10, color="k", lw=0.8, ls="--")      # the specification's 10 ps
    a2.set_xlabel("slot margin (ps)")
    a2.set_title(f"slot margins at the slices ({corner})", fontsize=9)
    a2.legend(fontsize=7)
    fig.suptitle(f"python3 bench/timing.py --corner {corner} (output stage at wire_out = "
                 f"{spice.corner_params(corner)['wire_out']:g})", fontsize=9)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default=None)
    ap.add_argument("--plot", default=None, help="write the capture sweep and slot margins here")
    ap.add_argument("--jobs", type=int, default=2, help="ngspice runs at once (at most 2)")
    a = ap.parse_args()
    if a.corner:
        os.environ.setdefault("SPRTX_CORNER", a.corner)
    corner = a.corner or spice.corner_name()
    vdd = float(spice.corner_params(a.corner)["vdd"])
    hdr = spice.header(a.corner)
    net = spice.cells()
    wd = spice.workdir(f"timing/{corner}/clk")

    # the duty code: where the duty loop settles on this clock path at this corner (bench/dcc.py's
    # flip_code: comparator decision per code from transistor runs, the loop's rule walked on it);
    # the taps: the tap search's nominal preset (lane review L3, L6)
    global DCC_CODE
    DCC_CODE, _ = dcc.flip_code(hdr, net, vdd, spice.workdir(f"timing/{corner}/dcc"))
    print(f"# {corner}: dcc code {DCC_CODE}; taps main {PRESET['main']} pre {PRESET['pre']} "
          f"post {PRESET['post']}", file=sys.stderr)
    por_end = por_time(hdr, net, vdd, wd)
    print(f"# {corner}: por falls at {por_end * 1e12:.1f} ps", file=sys.stderr)
    fall6 = clock_prerun(hdr, net, vdd, wd, por_end)
    launch = fall6[:NPER6] + LAUNCH_PS * 1e-12
    sent = measure.prbs7(4 * NPER6)
    seq = {"E": sent[0::2], "O": sent[1::2]}
    tstop = np.ceil((launch[-1] + TAIL) / 1e-12) * 1e-12     # on the 1 ps grid the deck states
    vecs = "v(ck12p) v(ck12n) v(ck6) v(ep) v(en) v(op) v(on) " + " ".join(
        f"v(xout.{n}_{p})" for n, *_ in STREAMS.values() for p in "pn")
    stim = stimulus(sent, launch, vdd)
    opwd = spice.workdir(f"timing/{corner}/op")
    ns = spice.nodesets(deck(hdr, net, vdd, stim, None, tstop, vecs, por_end), opwd)
    ctx = dict(corner=corner, hdr=hdr, net=net, vdd=vdd, stim=stim, tstop=tstop, vecs=vecs,
               ns=ns, launch=launch, seq=seq, por=por_end)
    with ThreadPoolExecutor(max_workers=max(1, min(a.jobs, 2))) as pool:
        late, early, pts = capture_sweep(ctx, pool)
    p0 = pts[0.0]
    se, sl, who_e, who_l, per = slot_margins(p0)
    print(f"# {corner}: capture sweep " + " ".join(
        f"{d:.2f}:{'A' if pts[d].ok and pts[d].base == p0.base else ('B' if pts[d].ok else 'F')}"
        for d in sorted(pts)), file=sys.stderr)
    for s, (e, l, sw) in per.items():
        print(f"# {s}: early {e * 1e12:.1f} ps, late {l * 1e12:.1f} ps, swing {sw * 1e3:.0f} mVpp diff",
              file=sys.stderr)
    print(f"# worst slot stream: early {who_e}, late {who_l}", file=sys.stderr)
    spice.figure("capture_late_ps", late, "{:.2f}")
    spice.figure("capture_early_ps", early, "{:.2f}")
    spice.figure("capture_margin_ps", min(late, early), "{:.2f}")
    spice.figure("slot_early_ps", se * 1e12, "{:.2f}")
    spice.figure("slot_late_ps", sl * 1e12, "{:.2f}")
    spice.figure("slot_margin_ps", min(se, sl) * 1e12, "{:.2f}")
    spice.figure("bits_checked", sum(p0.checked.values()), "{:d}")
    spice.figure("capture_runs", len(pts), "{:d}")
    spice.figure("dcc_code", DCC_CODE, "{:d}")
    for k in ("main", "pre", "post"):
        spice.figure(f"tap_{k}", PRESET[k], "{:d}")
    w = p0.wave
    spice.figure("ck12_duty_pct", measure.duty(w["t"], w["ck"], 0.0, w["rise"][0], w["next"][-1]),
                 "{:.3f}")
    if a.plot:
        plot(pts, late, early, per, a.plot, corner)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimError, measure.MeasureError) as e:
        print(f"timing: FAILED: {e}", file=sys.stderr)
        sys.exit(1)
