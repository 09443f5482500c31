#!/usr/bin/env python3
"""model: the peak-distortion model of the lane, built from its own transistor runs at one corner.

Prints eye_width_ui (width at 1e-12, UI) with the eye heights (mV), the budget's timing and noise
terms, the duty loop's end codes, the preset the tap search takes and every preset's score, each
tap's delivered current and the runs' CPU time. An output stage that never switches builds no
model and reads as a closed eye (eye_width_ui = 0). The lane bench imports build().

    python3 bench/model.py [--corner tt] [--channel ch14] [--plot FILE.png] [--save FILE.json]
                           [--linearity] [--dcc-standin]
"""
from __future__ import annotations

import argparse
import importlib.util
import os
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE / "channel"))
sys.path.insert(0, str(ROOT))
import spice  # noqa: E402
import measure  # noqa: E402
import stimuli  # noqa: E402
import channel  # noqa: E402

# model/pdm.py by its path: this file is also named `model`, so `from model import pdm` would find
# this bench (or the package) depending on sys.path; the lane imports this bench as `model`.
_spec = importlib.util.spec_from_file_location("sprtx_pdm", ROOT / "model" / "pdm.py")
pdm = importlib.util.module_from_spec(_spec)
sys.modules["sprtx_pdm"] = pdm
_spec.loader.exec_module(pdm)

T = stimuli.PER12              # 80 ps
UI = stimuli.UI                # 40 ps
DV_SUPPLY = 0.020              # supply step of the sensitivity runs, V
STREAM_SWING = 0.35            # ideal CML streams: cml_latch's output swing (0.3 V at least)
STREAM_TR = 15e-12             # their edges, 0-100 %
STREAM_TCQ = 8e-12             # a retimer latch's clock-to-q, crossing to crossing: a deck of two
                               # cml_latch with ideal 0.37 V clock edges, run by hand on 2026-12-20,
                               # read 8.1 / 9.1 / 7.3 ps at tt / ss / ff
STREAM_DQ = STREAM_TCQ - STREAM_TR / 2   # the ideal stream's edge starts this long after the crossing
STEP_FIRST = 1.0e-9            # the clock path and bias settle before the first step
STEP_GAP = 5 * T               # 400 ps between steps: the driver's pulse settles within it (checked)
TAIL = 4.0e-9                  # far-end pulse kept this long past the channel's line delay
TMAX = 2e-12                   # largest time step of the transistor runs (the lane's; against 1 ps the
                               # eye at tt moved 0.1 mV and 0.0001 UI, the far-end check 0.67 -> 0.85 mV)
STREAMS = ("main_e", "main_o", "pre_e", "pre_o", "post_e", "post_o")
RT_FINS = 9 * 40               # retimer stand-in: nine latch clock switches of 40 fins a side
TX_PORTS = ("main_e_p main_e_n main_o_p main_o_n pre_e_p pre_e_n pre_o_p pre_o_n post_e_p post_e_n "
            "post_o_p post_o_n ck12p ck12n main0 main1 main2 main3 main4 main5 pre0 pre1 pre2 pre3 "
            "post0 post1 post2 post3 post4 nb_pd nb_dac txp txn vdd_out vss_out")
BLOCKS = ("ck", "out", "bia")
LIN_PRESETS = (3, 23)          # --linearity: the presets furthest from the nominal with every tap on
                               # (main 48 pre 7 post 16, main 37 pre 7 post 31)


class DeadOutput(spice.SimError):
    """The output stage does not switch: with the streams toggling every UI the pads never cross."""


class Runs:
    """Counts the ngspice runs a build makes and the CPU seconds of its children."""

    def __init__(self):
        self.n = 0
        self.cpu0 = resource.getrusage(resource.RUSAGE_CHILDREN)

    def run(self, deck, wd, name):
        """One ngspice run in its own folder wd/name (runs side by side never share a folder)."""
        self.n += 1
        return spice.run(deck, Path(wd) / name, name)

    def cpu(self) -> float:
        r = resource.getrusage(resource.RUSAGE_CHILDREN)
        return (r.ru_utime - self.cpu0.ru_utime) + (r.ru_stime - self.cpu0.ru_stime)


# ---------------------------------------------------------------------------------------------
# decks


def die(vdd: float, vdd_die: float, dcc: int, preset: dict, clock: bool = True) -> str:
    """Ideal die supply at vdd_die with a sense a block, bias, clock front, ck12 loads, codes.

    ck12 carries tx_out's three select pairs, and ckr a stand-in for the retimer's nine latch clocks
    (cml_latch is not a cell of this bench). The divider clock ckd is left unloaded, since cml_div2
    is not one either. clock=False leaves the bench clock and the clock front out (ck12 is then the
    caller's)."""
    ck = f"""{stimuli.clock_source()}
{stimuli.clk_front(vdd="vdd_ck")}{stimuli.dcc_lines(dcc)}""" if clock else ""
    return f"""
* ideal die supply at {vdd_die:.4f} V, one 0 V sense a block
Vsup vdd 0 {vdd_die:.5f}
Vss vss 0 0
Vck vdd vdd_ck 0
Vout vdd vdd_out 0
Vbia vdd vdd_bia 0
Vsso vss_out vss 0
Vref vref 0 {vdd}
Iref vref iref {stimuli.IREF}
Xbias iref nb_ck nb_rt nb_pd nb_dac nb_dcc vdd_bia vss bias
{ck}
* stand-in for the retimer's clock load: nine cml_latch clock switches (40 fins rvt) a side, their
* source and drain near the latches' tail (0.15 V), and their gate wire load
Vrt vrt vss 0.15
Nrtp vrt ckr_p vrt vss nmos_rvt l=20n nfin={RT_FINS}
Nrtn vrt ckr_n vrt vss nmos_rvt l=20n nfin={RT_FINS}
Crtp ckr_p vss {{cgfin*{RT_FINS}*wire}}
Crtn ckr_n vss {{cgfin*{RT_FINS}*wire}}
Xout {TX_PORTS} tx_out
{stimuli.tap_lines(preset)}"""


def stream_src(name: str, edges: list[tuple[float, int]]) -> str:
    """One ideal CML stream from die vdd: p side high (0 V below vdd) for 1, STREAM_SWING below for 0."""
    def pwl(side_one: bool) -> str:
        lv = lambda b: 0.0 if (b == 1) == side_one else STREAM_SWING  # noqa: E731
        cur = 0
        pts = [(0.0, lv(0))]
        for t, b in edges:
            if b != cur:
                pts += [(t, lv(cur)), (t + STREAM_TR, lv(b))]
                cur = b
        return " ".join(f"{a:.5e} {v:.3f}" for a, v in pts)
    return (f"V{name}_p vdd {name}_p pwl({pwl(True)})\n"
            f"V{name}_n vdd {name}_n pwl({pwl(False)})\n")


def tran(tstop: float, vecs: str, raw: str) -> str:
    return (f".option rshunt=1e9\n.tran 0.5p {tstop:.4e} 0 {TMAX:.3g}\n.control\nsave {vecs}\nrun\n"
            f"write {raw} {vecs}\n.endc\n.end\n")


# ---------------------------------------------------------------------------------------------
# 1. select path


def cphase(times: np.ndarray, per: float) -> float:
    """Circular mean of event times modulo per, in 0 .. per (a wrap at per does not split it)."""
    z = np.mean(np.exp(2j * np.pi * np.asarray(times) / per))
    if abs(z) < 0.9:
        raise measure.MeasureError(f"crossings spread over the period (|mean| {abs(z):.2f})")
    return float(np.angle(z) / (2 * np.pi) * per % per)


def select_runs(hdr, net, vdd, wd, runs, dcc, supply: bool = True) -> dict:
    """ck12 crossings and levels, duty, and (supply=True) the pad crossings' shift per mV of supply
    from a second run DV_SUPPLY lower (two runs side by side).

    The bench clock runs through clk_front on transistors, and static streams main_e = 1, main_o = 0
    make the pads toggle every UI."""
    tstop = 1.2e-9
    vecs = "v(ck12p) v(ck12n) v(txp) v(txn)"
    decks = {}
    sups = (("sel_hi", vdd), ("sel_lo", vdd - DV_SUPPLY)) if supply else (("sel_hi", vdd),)
    for tag0, vd in sups:
        tag = f"{tag0}_{dcc}"
        decks[tag] = (f"* model: select path at {vd:.4f} V\n{hdr}\n{net}\n{spice.levels('clk_front', 'tx_out')}"
                      + die(vdd, vd, dcc, stimuli.NOMINAL)
                      + "".join(stream_src(s, [(0.0, 1 if s == 'main_e' else 0)]) for s in STREAMS)
                      + "Rlp txp vfe 50\nRln txn vfe 50\nClp txp 0 150f\nCln txn 0 150f\n"
                      + f"Vfe vfe 0 {vd:.5f}\n" + tran(tstop, vecs, f"{tag}.raw"))

    def one(tag):
        runs.run(decks[tag], wd, tag)
        w = spice.read_raw(wd / tag / f"{tag}.raw")
        spice.require_end(w["time"], tstop, tag)
        return tag, w

    if supply:
        with ThreadPoolExecutor(2) as ex:
            res = dict(ex.map(one, decks))
    else:
        res = dict(one(k) for k in decks)
    res = {k.rsplit("_", 1)[0]: v for k, v in res.items()}
    out = {}
    t0, t1 = 0.5e-9, tstop - 1e-12
    pads = {}
    for tag, w in res.items():
        t = w["time"]
        ck = w["v(ck12p)"] - w["v(ck12n)"]
        rise, fall = measure.crossings(t, ck)
        rise, fall = rise[(rise > t0) & (rise < t1)], fall[(fall > t0) & (fall < t1)]
        if rise.size < 4 or fall.size < 4:
            raise spice.SimError(f"{tag}: ck12 has {rise.size} rising and {fall.size} falling crossings")
        pad = w["v(txp)"] - w["v(txn)"]
        pr, pf = measure.crossings(t, pad)
        pr, pf = pr[(pr > t0) & (pr < t1)], pf[(pf > t0) & (pf < t1)]
        if pr.size < 4 or pf.size < 4:
            raise DeadOutput(f"{tag}: the pads crossed {pr.size} + {pf.size} times, not every UI")
        # rising and falling crossings each keep one phase in the bench clock's (ideal) period
        pads[tag] = (pr, pf)
        if tag == "sel_hi":
            sel = (t > t0) & (t < t1)
            out.update(
                rise_phase=cphase(rise, T), fall_phase=cphase(fall, T),
                duty_pct=measure.duty(t, ck, 0.0, float(rise[0]), float(rise[-1])),
                ck_hi=float(np.max(w["v(ck12p)"][sel])), ck_lo=float(np.min(w["v(ck12p)"][sel])),
                ck_swing=float(np.max(ck[sel]) - np.min(ck[sel])) / 2)
    if not supply:
        return out
    # rising and falling pad crossings each keep one phase in the bench clock's period
    shift = np.mean([(cphase(pads["sel_lo"][i], T) - cphase(pads["sel_hi"][i], T) + T / 2) % T - T / 2
                     for i in (0, 1)])
    out["sens_ps_per_mv"] = float(shift / (DV_SUPPLY * 1e3) * 1e12)
    return out


# ---------------------------------------------------------------------------------------------
# 2. steps -> near-end pulses


def step_times(sel: dict) -> dict:
    """Each stream's step time and its slot's reference (the ck12p rising crossing of that period).

    Even-slot streams (*_e) are launched STREAM_DQ after ck12p falls (the odd slot opens) and first
    count in the next even slot; odd-slot streams STREAM_DQ after ck12p rises.
    """
    out = {}
    rp, fp = sel["rise_phase"], sel["fall_phase"]
    for i, s in enumerate(STREAMS):
        k = int(np.ceil((STEP_FIRST + i * STEP_GAP) / T))       # period index near the planned time
        if s.endswith("_e"):
            tf = k * T + fp if fp > rp else (k + 1) * T + fp    # a falling crossing after rise k
            t_edge = tf + STREAM_DQ
            t_ref = (k + 1) * T + rp                           # the even slot it first meets
        else:
            t_edge = k * T + rp + STREAM_DQ
            t_ref = k * T + rp                                 # odd slot of the same period
        out[s] = (t_edge, t_ref)
    return out


def tx_out_sensed() -> str:
    """lane/tx_out.sp with a 0 V sense between the slices' drains (dp, dn) and the T-coils' centre
    taps: the step runs read the driver's current there."""
    text = (spice.ROOT / "lane" / "tx_out.sp").read_text()
    for side in "pn":
        old = f"Xtc{side} tx{side} d{side} t{side} vss tcoil"
        if text.count(old) != 1:
            raise spice.SimError(f"lane/tx_out.sp: no single line {old!r} to sense")
        text = text.replace(old, f"Vsd{side} d{side} d{side}_t 0\nXtc{side} tx{side} d{side}_t t{side} vss tcoil")
    return text + "\n"


def matched_load() -> str:
    """The pads into a matched line: 50 ohm per side to the far end's level, so no echo returns."""
    return (f"* matched line, one per side\nVterm vterm 0 {stimuli.VTERM}\n"
            "Rmp txp vterm 50\nRmn txn vterm 50\n")


def step_run(hdr, net, vdd, wd, runs, dcc, sel, chname, preset=None, tag="steps") -> dict:
    """The six stream steps into a matched load; the channel enters only in far_pulses()."""
    preset = preset or stimuli.NOMINAL
    times = step_times(sel)
    tstop = float(f"{times[STREAMS[-1]][0] + STEP_GAP:.4e}")
    vecs = ("v(txp) v(txn) v(xout.dp) v(xout.dn) i(v.xout.vsdp) i(v.xout.vsdn) v(ck12p) v(ck12n) "
            + " ".join(f"i(v{b})" for b in BLOCKS) + " i(vsup)")
    deck = (f"* model: stream steps into a matched load, {preset}\n{hdr}\n{net}\n"
            f"{spice.levels('clk_front')}{tx_out_sensed()}"
            + die(vdd, vdd, dcc, preset)
            + "".join(stream_src(s, [(times[s][0], 1)]) for s in STREAMS)
            + matched_load() + tran(tstop, vecs, f"{tag}.raw"))
    runs.run(deck, wd, tag)
    w = spice.read_raw(wd / tag / f"{tag}.raw")
    spice.require_end(w["time"], tstop, tag)
    return {"w": w, "times": times, "tstop": tstop}


def drain_c(params: dict) -> float:
    """Per-side wire load of the three tx_slice drains (cells/tx_slice.sp, m = 22 + 4 + 8): linear,
    so it goes back into the linear run; the devices' own capacitance stays in the sensed current."""
    p = {k: float(params[k]) for k in ("cnet", "cdfin", "wire", "wire_out")}
    return (3 * p["cnet"] + p["cdfin"] * 2 * 26 * (22 + 4 + 8)) * p["wire"] * p["wire_out"]


def norton(st: dict, params: dict, dt: float = 0.25e-12) -> tuple[np.ndarray, np.ndarray]:
    """The driver's differential Norton current j(t) into the T-coils' centre taps, on a uniform
    grid: the sensed current plus the drains' wire load, j = i_s + C dv_d/dt."""
    w = st["w"]
    t = w["time"]
    g = np.arange(t[0], t[-1], dt)
    vd = np.interp(g, t, w["v(xout.dp)"] - w["v(xout.dn)"])
    i_s = np.interp(g, t, w["i(v.xout.vsdp)"] - w["i(v.xout.vsdn)"])
    return g, i_s + drain_c(params) * np.gradient(vd, dt)


def near_pulses(st: dict, g: np.ndarray, y_all: np.ndarray, dt: float = 0.25e-12) -> dict:
    """Near-end pulses p_s(tau), tau from the slot's period start (ck12p rising), on a uniform grid.

    y is the Norton current j (norton()); d(t) = y(t) - y_per(t), y_per the periodic extension of
    the 80 ps just before the step;
    p(t) = d(t) - d(t - T). Fails if the pulse has not settled (its last period above 2 % of its
    peak) or the baseline was not periodic (the two periods before the step differ by 2 %).
    """
    n_per = int(round(T / dt))
    out = {}
    for s, (t_edge, t_ref) in st["times"].items():
        ta = t_edge - T - 5e-12                      # baseline period ends before the edge
        i0 = int(np.searchsorted(g, ta - 2 * T))
        i1 = i0 + int(round((STEP_GAP + 2 * T) / dt))
        if i1 > g.size:
            raise measure.MeasureError(f"steps: {s} window runs past the run's end")
        y = y_all[i0:i1]
        gg = g[i0:i1]
        base = y[n_per:2 * n_per]                    # the period [ta - T, ta)
        prev = y[:n_per]
        d = y - np.tile(base, int(np.ceil(len(y) / n_per)) + 1)[:len(y)]
        p = d.copy()
        p[n_per:] = d[n_per:] - d[:-n_per]
        p[:2 * n_per] = 0.0                          # before the baseline's end: no pulse yet
        peak = float(np.max(np.abs(p)))
        if not peak > 1e-5:
            raise measure.MeasureError(f"steps: stream {s} gives no pulse at the pads ({peak * 1e3:.3f} mA)")
        if np.max(np.abs(prev - base)) > 0.02 * peak:
            raise measure.MeasureError(f"steps: the waveform before stream {s}'s step is not periodic")
        if np.max(np.abs(p[-n_per:])) > 0.02 * peak:
            raise measure.MeasureError(f"steps: stream {s}'s pulse has not settled within {STEP_GAP * 1e12:.0f} ps")
        out[s] = (gg - t_ref, p)
    return out


# ---------------------------------------------------------------------------------------------
# 3. channel: near-end pulses -> far end


def output_network(i: int, chname: str | None, c_drain: float) -> str:
    """One side of the output stage as a linear network, copy i: the drains' wire load at the
    T-coil's centre tap c<i>, the T-coil, tx_term's pad and pull-up (its other side idle), then the
    channel and the far end (chname), or a matched line (None)."""
    out = (f"Cd{i} c{i} 0 {c_drain:.5e}\nXtc{i} a{i} c{i} b{i} 0 tcoil\n"
           f"Xterm{i} a{i} an{i} b{i} bn{i} 0 0 tx_term\n")
    if chname is None:
        return out + f"Rm{i} a{i} 0 50\n"
    return out + f"Xc{i} a{i} r{i} {chname}\nCf{i} r{i} 0 150f\nRf{i} r{i} 0 50\n"


def far_pulses(near: dict, hdr: str, net: str, wd, runs, chname, params, j0: float,
               dt: float = 1e-12, tag="far"):
    """Far-end and pad pulses from the driver's Norton current pulses (one linear run).

    Each current pulse drives the output network at the T-coil's centre tap twice: into the channel
    and its far end, and into a matched line (the pads as the step run saw them). A further pair of
    copies takes the all-zero current j0 as a step: their last values are the levels with every
    stream at 0. Returns {stream: (tau, pulse)} on a dt grid for the far end and for the pads, and
    the two levels. Every pulse is kept TAIL past the channel's line delay."""
    c_drain = drain_c(params)
    lines = [f"* model: driver current pulses through {chname} to the far end, and into a matched line\n",
             hdr, "\n", net, "\n", channel.include(chname)]
    pre = 20e-12
    tstop = 0.0
    shift = {}
    keep = TAIL + channel.line_delay(chname)
    for i, s in enumerate(STREAMS):
        tau, p = near[s]
        k0 = int(np.flatnonzero(p)[0])
        tt = tau[k0:] - tau[k0] + pre
        shift[s] = tau[k0] - pre                     # the run's time 0 is tau = shift
        pts = [(0.0, 0.0)] + list(zip(tt[::2], p[k0::2])) + [(tt[-1] + dt, 0.0)]
        body = " ".join(f"{a:.6e} {b:.6e}" for a, b in pts)
        lines.append(f"Ij{i} 0 c{i} pwl({body})\n" + output_network(i, chname, c_drain))
        lines.append(f"Ij{i + 10} 0 c{i + 10} pwl({body})\n" + output_network(i + 10, None, c_drain))
        tstop = max(tstop, tt[-1] + keep)
    tstop = float(f"{tstop:.4e}")
    step = f"pwl(0 0 {pre:.3e} 0 {pre + 10e-12:.3e} {j0:.6e})"
    lines.append(f"Ij6 0 c6 {step}\n" + output_network(6, chname, c_drain))
    lines.append(f"Ij16 0 c16 {step}\n" + output_network(16, None, c_drain))
    vecs = " ".join([f"v(r{i})" for i in range(7)] + [f"v(a{i})" for i in range(10, 17)])
    lines.append(f".option rshunt=1e9\n.tran {dt:.3g} {tstop:.4e} 0 {dt:.3g}\n.control\nsave {vecs}\n"
                 f"run\nwrite {tag}.raw {vecs}\n.endc\n.end\n")
    runs.run("".join(lines), wd, tag)
    w = spice.read_raw(wd / tag / f"{tag}.raw")
    spice.require_end(w["time"], tstop, "far-end pulses")
    t = w["time"]
    g = np.arange(0.0, t[-1], dt)
    far = {s: (g + shift[s], np.interp(g, t, w[f"v(r{i})"])) for i, s in enumerate(STREAMS)}
    pad = {s: (g + shift[s], np.interp(g, t, w[f"v(a{i + 10})"])) for i, s in enumerate(STREAMS)}
    return far, float(w["v(r6)"][-1]), pad, float(w["v(a16)"][-1])


# ---------------------------------------------------------------------------------------------
# 4. tail DACs


def dac_codes() -> dict:
    """0, full scale, the nominal; every pre and post code of the presets; main's lowest, highest and
    every third code between (the current is smooth in the code: linear between these)."""
    codes = {tap: {0, (1 << n) - 1, stimuli.NOMINAL[tap]} for tap, n in stimuli.CODEBITS.items()}
    for p in stimuli.PRESETS:
        for tap in ("pre", "post"):
            codes[tap].add(p[tap])
    mains = [p["main"] for p in stimuli.PRESETS]
    codes["main"].update(range(min(mains), max(mains), 3), {max(mains)})
    return {tap: sorted(c) for tap, c in codes.items()}


def dac_run(hdr, net, vdd, wd, runs, dcc, sel, chname) -> dict:
    """{tap: (codes, delivered mA)} from operating points: change of tx_out's vss current.

    One ngspice run, `alter` per code, with ck12 held at its measured levels and the channel and far
    end at DC. A DAC's current at a code is the change from that DAC at 0 (the others at the
    nominal), the mean of a transition and a steady pattern. The model scales each tap's pulses by
    it."""
    codes = dac_codes()
    ckp, ckn = sel["ck_hi"], sel["ck_lo"]
    deck = (f"* model: tail DAC currents by operating point\n{hdr}\n{net}\n{spice.levels('tx_out')}"
            + die(vdd, vdd, dcc, stimuli.NOMINAL, clock=False)
            + f"Vck12p ck12p vss {ckp:.5f}\nVck12n ck12n vss {ckn:.5f}\n"
            + "".join(f"V{s}_p vdd {s}_p dc {0 if s == 'main_e' else STREAM_SWING}\n"
                      f"V{s}_n vdd {s}_n dc {STREAM_SWING if s == 'main_e' else 0}\n" for s in STREAMS)
            + stimuli.far_end(chname) + ".option rshunt=1e9\n.control\n")
    lines = []

    def alter(tap, code):
        return "".join(f"alter v{tap}{i} dc = {vdd if b else 0}\n"
                       for i, b in enumerate(stimuli.bits_to_code(code, stimuli.CODEBITS[tap])))

    def stream(s, b):
        return (f"alter v{s}_p dc = {0 if b else STREAM_SWING}\n"
                f"alter v{s}_n dc = {STREAM_SWING if b else 0}\n")
    for pat, (bpre, bpost) in (("tr", (0, 0)), ("st", (1, 1))):
        lines.append(stream("pre_e", bpre) + stream("post_e", bpost))
        for tap in stimuli.CODEBITS:
            for c in codes[tap]:
                lines.append(alter(tap, c) + f"op\necho RES {pat} {tap} {c} $&i(vsso)\n")
            lines.append(alter(tap, stimuli.NOMINAL[tap]))
    deck += "".join(lines) + ".endc\n.end\n"
    text = runs.run(deck, wd, "dac")
    res: dict = {}
    for ln in text.splitlines():
        if ln.startswith("RES "):
            f = ln.split()
            if len(f) != 5:
                raise spice.SimError(f"dac: garbled result line {ln!r}")
            res[(f[1], f[2], int(f[3]))] = float(f[4])
    out = {}
    for tap, cs in codes.items():
        ma = []
        for c in cs:
            try:
                i = [res[(p, tap, c)] - res[(p, tap, 0)] for p in ("tr", "st")]
            except KeyError as e:
                raise spice.SimError(f"dac: no operating point for {e}") from e
            ma.append(1e3 * float(np.mean(i)))
        if not all(np.isfinite(ma)) or ma[-1] <= 0:
            raise spice.SimError(f"dac: {tap} delivers {ma[-1]:.3f} mA at full scale")
        out[tap] = (list(cs), ma)
    return out


# ---------------------------------------------------------------------------------------------
# 5. droop


def droop_run(hdr: str, net: str, st: dict, wd, runs, vdd: float) -> float:
    """Peak-to-peak die droop (mV) from the step run's block currents through the package and the
    decap cell (a linear run: the summed current as a PWL source between die vdd and vss)."""
    w = st["w"]
    t = w["time"]
    t_a = st["times"][STREAMS[0]][0] - T
    sel = t >= t_a
    i = sum(w[f"i(v{b})"] for b in BLOCKS)[sel]
    tt = t[sel] - t_a + 1e-9
    mean = float(np.mean(i))
    pts = [(0.0, mean), (1e-9 - 1e-12, mean)] + list(zip(tt[::2], i[::2]))
    tstop = float(f"{tt[-1]:.4e}")
    body = " ".join(f"{a:.5e} {b:.5e}" for a, b in pts if a <= tstop)
    deck = (f"* model: the lane's block currents through the package and the decap\n{hdr}\n{net}\n"
            + stimuli.supplies(vdd)
            + "Rref iref vss 4k  $ stands for the bias cell's reference diode\n"
            + f"Xdec vdd vss decap\nIdie vdd vss pwl({body})\n"
            + f".tran 1p {tstop:.4e} 0 1p\n.control\nsave v(vdd) v(vss)\nrun\n"
            + "write droop.raw v(vdd) v(vss)\n.endc\n.end\n")
    runs.run(deck, wd, "droop")
    d = spice.read_raw(wd / "droop" / "droop.raw")
    spice.require_end(d["time"], tstop, "droop")
    return measure.droop(d["time"], d["v(vdd)"] - d["v(vss)"], 1e-9, tstop)


# ---------------------------------------------------------------------------------------------
# 6. duty: the duty loop's runs (bench/clockfront.py), or a stand-in


def duty_inputs(hdr, net, vdd, wd, runs, use_dcc: bool = True) -> dict:
    """Flip code, duty per code, comparator offset and tau from bench/clockfront.py when it has
    them (use_dcc=False: the stand-in, for development runs by hand)."""
    try:
        if not use_dcc:
            raise ImportError("stand-in asked for")
        import clockfront
        have = all(hasattr(clockfront, f) for f in ("flip_code_offset", "cmp_tau_s"))
    except ImportError:
        have = False
    if have:
        d = Path(wd) / "dcc"
        d.mkdir(parents=True, exist_ok=True)
        code, table, trip = clockfront.flip_code_offset(hdr, net, vdd, d,
                                                         duty_in=100 * stimuli.CKIN_DUTY)
        # clockfront gives the comparator's trip point as duty (up = 1 above 50 % + trip); the
        # model's offset is what the comparator adds to the duty it reads: its negative
        return {"code": int(code), "table": {int(k): float(v) for k, v in table.items()},
                "offset": -float(trip),
                "tau": float(clockfront.cmp_tau_s(hdr, net, vdd, d)), "source": "bench/clockfront.py"}
    # stand-in: duty at codes 0 and 32 from this bench's select-path deck, linear between them;
    # comparator offset 0 and a 1 ns filter (dcc_cmp's header: two poles near 0.5 ns)
    print("model: bench/clockfront.py has no flip_code_offset/cmp_tau_s: duty inputs are a "
          "stand-in (two select-path runs, offset 0, tau 1 ns)", file=sys.stderr)
    with ThreadPoolExecutor(2) as ex:
        r = list(ex.map(lambda c: select_runs(hdr, net, vdd, wd, runs, c, supply=False), (0, 32)))
    table = {0: r[0]["duty_pct"], 32: r[1]["duty_pct"]}
    slope = (table[32] - table[0]) / 32
    code = int(np.clip(round((50.0 - table[0]) / slope), -64, 63)) if slope > 0 else 0
    return {"code": code, "table": table, "offset": 0.0, "tau": 1e-9, "source": "stand-in"}


# ---------------------------------------------------------------------------------------------
# the model


def on_grid(pulses: dict) -> dict:
    """Pulses {stream: (tau, values)} resampled on the model's grid {stream: (tau0, values)}."""
    out = {}
    for s, (tau, p) in pulses.items():
        k = np.arange(int(round(tau[0] / pdm.DT)), int(round(tau[-1] / pdm.DT)))
        out[s] = (float(k[0] * pdm.DT), np.interp(k * pdm.DT, tau, p))
    return out


def pulses_of(st: dict, hdr, net, wd, runs, chname, params, tag="far") -> tuple[dict, float, dict, float]:
    """Far-end pulses on the model's grid {stream: (tau0, values)} and the all-zero level, from a
    step run: Norton current, near-end pulses, the output network's linear run; then the same for
    the pads over a matched line."""
    g, j = norton(st, params)
    near = near_pulses(st, g, j)
    first = st["times"][STREAMS[0]][0]
    j0 = float(np.mean(j[(g > first - 2 * T) & (g <= first - T)]))   # one period before any step
    far, v0, pad, p0 = far_pulses(near, hdr, net, wd, runs, chname, params, j0, tag=tag)
    return on_grid(far), v0, on_grid(pad), p0


def pad_check(st: dict, pulses: dict, v0: float) -> float:
    """The step run's own pads on transistors against the sum of shifted pad pulses for the same
    six steps (equation 3 over a matched line): largest difference in mV over the run from one
    period before the first step, less the difference in that first period repeated (the select
    clock's ripple at the pads, which the model keeps as its mean level v0). It checks the Norton
    current and the output network's linear run, not the linearity in the codes (that is
    check_linearity)."""
    w = st["w"]
    t = w["time"]
    vt = w["v(txp)"] - w["v(txn)"]
    t_a = st["times"][STREAMS[0]][0] - T
    sel = t >= t_a
    vm = np.full(np.count_nonzero(sel), v0)
    for s, (t_edge, t_ref) in st["times"].items():
        tau0, v = pulses[s]
        tk = tau0 + np.arange(v.size) * pdm.DT
        for k in range(int((t[-1] - t_ref - tk[0]) / T) + 2):
            vm += np.interp(t[sel] - t_ref - k * T, tk, v, left=0.0, right=0.0)
    e = vm - vt[sel]
    ts = t[sel]
    first = ts < t_a + T
    e -= np.interp((ts - t_a) % T, ts[first] - t_a, e[first])
    return float(np.max(np.abs(e)) * 1e3)


def check_linearity(hdr, net, params, wd, m, presets, chname="ch14") -> list[dict]:
    """Equation (1) against transistors: the step runs again at other presets (same dcc code and
    select clock as the model's runs, two at a time); each stream's far-end pulse from its own run
    against the model's pulse scaled by the DAC currents, and each preset's score from its own
    pulses against the model's. Not run by the signoff bench (a make target's longer run)."""
    vdd = float(params["vdd"])
    runs = Runs()
    dcc = int(m.meta["dcc_run_code"])
    sel = select_runs(hdr, net, vdd, wd, runs, dcc, supply=False)

    def one(i):
        p = presets[i]
        st = step_run(hdr, net, vdd, wd, runs, dcc, sel, chname, p, tag=f"steps_lin{i}")
        pul, v0, _, _ = pulses_of(st, hdr, net, wd, runs, chname, params, tag=f"far_lin{i}")
        own = pdm.Model(**{**m.__dict__, "pulses": pul, "v0": v0, "run_codes": dict(p)})
        row = {"preset": dict(p), "score_own_mv": own.score(**p), "score_model_mv": m.score(**p)}
        for s in STREAMS:
            tap = s.split("_")[0]
            tau0, v = pul[s]
            t0m, vm = m.pulses[s]
            pred = m.scale(tap, p[tap]) * np.interp(tau0 + np.arange(v.size) * pdm.DT,
                                                      t0m + np.arange(vm.size) * pdm.DT, vm, 0, 0)
            pk = float(np.max(np.abs(v)))
            row[f"{s}_err_pct"] = (100 * float(np.max(np.abs(v - pred))) / pk) if pk > 1e-4 else float("nan")
            row[f"{s}_peak_mv"] = pk * 1e3
        return row
    with ThreadPoolExecutor(2) as ex:
        return list(ex.map(one, range(len(presets))))


def build(hdr: str, net: str, params: dict, wd, chname: str = "ch14", log=None,
          use_dcc: bool = True) -> "pdm.Model":
    """Every transistor run at the corner, then the model (at most two ngspice runs at a time).

    Each run has its own folder, an ideal die supply and one 0 V sense a block. duty_inputs comes
    first (bench/clockfront.py's flip code, duty per code, comparator offset and tau), and every
    run after it uses that flip code, so the pulses carry the select clock's duty at the code the
    loop ends on. Then select_runs, step_run (the six stream steps into a matched load),
    far_pulses (the channel enters only there), dac_run and droop_run. The lane bench calls this in
    its own run: benches share nothing, and nothing here writes a cache."""
    wd = Path(wd)
    wd.mkdir(parents=True, exist_ok=True)
    vdd = float(params["vdd"])
    runs = Runs()
    duty = duty_inputs(hdr, net, vdd, wd, runs, use_dcc)
    dcc = duty["code"]
    sel = select_runs(hdr, net, vdd, wd, runs, dcc)
    with ThreadPoolExecutor(2) as ex:
        f_st = ex.submit(step_run, hdr, net, vdd, wd, runs, dcc, sel, chname)
        f_dac = ex.submit(dac_run, hdr, net, vdd, wd, runs, dcc, sel, chname)
        st, dac = f_st.result(), f_dac.result()
    with ThreadPoolExecutor(2) as ex:
        f_far = ex.submit(pulses_of, st, hdr, net, wd, runs, chname, params)
        f_dr = ex.submit(droop_run, hdr, net, st, wd, runs, vdd)
        pulses, v0, pads, p0 = f_far.result()
        droop = f_dr.result()
    pcheck = pad_check(st, pads, p0)
    codes = sorted(duty["table"])
    meta = {"corner": params.get("name", spice.corner_name()), "channel": chname,
            "vdd": vdd, "wire": float(params["wire"]), "wire_out": float(params["wire_out"]),
            "dcc_run_code": dcc, "dcc_source": duty["source"], "duty_run_pct": sel["duty_pct"],
            "ck12_rise_s": sel["rise_phase"],
            "ck12_swing_v": sel["ck_swing"], "ck12_hi_v": sel["ck_hi"], "ck12_lo_v": sel["ck_lo"],
            "stream_swing_v": STREAM_SWING, "stream_tcq_s": STREAM_TCQ, "pad_check_mv": pcheck,
            "runs": runs.n,
            "cpu_s": round(runs.cpu(), 1), "made_by": "python3 bench/model.py (build)"}
    if log is not None:
        log.update(meta)
    return pdm.Model(pulses=pulses, v0=v0, run_codes=dict(stimuli.NOMINAL),
                     dac={k: (c, m) for k, (c, m) in dac.items()},
                     duty_codes=codes, duty_vals=[duty["table"][c] for c in codes],
                     cmp_offset_pct=duty["offset"], dcc_tau_s=duty["tau"], droop_mv=droop,
                     sens_ps_per_mv=sel["sens_ps_per_mv"], presets=[dict(p) for p in stimuli.PRESETS],
                     nominal_index=stimuli.NOMINAL_INDEX, meta=meta)


def plot_bathtub(m, preset: dict, path, title: str) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    x, ber = m.bathtub(**preset)
    b = m.budget(**preset)
    fig, ax = plt.subplots(figsize=(5.6, 3.4), dpi=90)
    ax.semilogy((x - b["phase_s"]) / UI, np.clip(ber, 1e-18, 1), color="C0")
    ax.axhline(pdm.BER, color="C3", lw=0.7, ls=":", label="1e-12")
    ax.set_ylim(1e-18, 1)
    ax.set_xlabel("sampling phase from the best (UI)")
    ax.set_ylabel("error rate")
    ax.set_title(title, fontsize=8)
    ax.legend(fontsize=7)
    ax.grid(alpha=0.3, which="both")
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", choices=("tt", "ss", "ff"))
    ap.add_argument("--channel", default="ch14")
    ap.add_argument("--plot", help="write the bathtub of the chosen preset to this PNG")
    ap.add_argument("--save", help="write the model (JSON) to this file")
    ap.add_argument("--dcc-standin", action="store_true",
                    help="by hand only: duty inputs from the stand-in, not bench/clockfront.py "
                         "(stated in the model's meta, on stderr and in the plot's title)")
    ap.add_argument("--linearity", action="store_true",
                    help="also rerun the steps at presets LIN_PRESETS and compare (equation 1)")
    a = ap.parse_args()
    if a.corner and os.environ.get("SIGNOFF_HEADER") and a.corner != spice.corner_name():
        print(f"model: --corner {a.corner} contradicts SIGNOFF_CORNER", file=sys.stderr)
        return 2
    corner = a.corner or spice.corner_name()
    params = dict(spice.corner_params(corner), name=corner)
    hdr = spice.header(corner)
    net = spice.cells()
    wd = spice.workdir(f"model_{corner}_w{float(params['wire']):g}_{float(params['wire_out']):g}")
    t0 = time.time()
    try:
        m = build(hdr, net, params, wd, a.channel, use_dcc=not a.dcc_standin)
        idx, sc = m.best_preset()
        p = m.presets[idx]
        b = m.budget(**p)
        lo, hi = m.loop_end()
        figs = [("eye_width_ui", b["eye_width_ui"], "{:.4f}"),
                ("eye_height_mv", b["eye_height_mv"], "{:.2f}"),
                ("eye_height_1e12_mv", b["eye_height_1e12_mv"], "{:.2f}"),
                ("eye_width_wc_ui", b["eye_width_wc_ui"], "{:.4f}"),
                ("rj_ps", b["rj_ps"], "{:.3f}"), ("duty_ps", b["duty_ps"], "{:.3f}"),
                ("supply_ps", b["supply_ps"], "{:.4f}"), ("isi_ps", b["isi_ps"], "{:.3f}"),
                ("noise_width_ps", b["noise_width_ps"], "{:.3f}"), ("noise_mv", b["noise_mv"], "{:.2f}"),
                ("droop_mv", b["droop_mv"], "{:.4f}"), ("sens_ps_per_mv", b["sens_ps_per_mv"], "{:.5f}"),
                ("duty_residual_pct", b["duty_residual_pct"], "{:.3f}"),
                ("dcc_code_lo", lo, "{:d}"), ("dcc_code_hi", hi, "{:d}"),
                ("dcc_run_code", m.meta["dcc_run_code"], "{:d}"),
                ("duty_run_pct", m.meta["duty_run_pct"], "{:.3f}"),
                ("cmp_offset_pct", m.cmp_offset_pct, "{:.3f}"), ("dcc_tau_ns", m.dcc_tau_s * 1e9, "{:.4f}"),
                ("ck12_swing_v", m.meta["ck12_swing_v"], "{:.4f}"),
                ("pad_check_mv", m.meta["pad_check_mv"], "{:.3f}"),
                ("preset_index", idx, "{:d}"), ("main", p["main"], "{:d}"), ("pre", p["pre"], "{:d}"),
                ("post", p["post"], "{:d}"), ("score_mv", sc, "{:.2f}")]
        # every preset's score in 0.1 mV, as the logic reads it
        figs += [(f"score_{i}", round(m.score(**q) * 10), "{:d}") for i, q in enumerate(m.presets)]
        figs += [(f"i_{tap}_ma", m.current_ma(tap, m.run_codes[tap]), "{:.4f}") for tap in pdm.TAPS]
        figs += [("runs", m.meta["runs"], "{:d}"), ("cpu_s", m.meta["cpu_s"], "{:.1f}"),
                 ("wall_s", time.time() - t0, "{:.1f}")]
        if a.linearity:
            for row in check_linearity(hdr, net, params, wd, m, [m.presets[i] for i in LIN_PRESETS],
                                       a.channel):
                q = row["preset"]
                tag = f"lin_{q['main']}_{q['pre']}_{q['post']}"
                figs += [(f"{tag}_score_own_mv", row["score_own_mv"], "{:.2f}"),
                         (f"{tag}_score_model_mv", row["score_model_mv"], "{:.2f}")]
                figs += [(f"{tag}_{s}_err_pct", row[f"{s}_err_pct"], "{:.2f}") for s in STREAMS]
        bad = [k for k, v, _ in figs if not np.isfinite(v)]
        if bad:
            raise pdm.ModelError(f"not a number: {', '.join(bad)}")
        if a.save:
            m.meta["made_by"] = "python3 bench/model.py " + " ".join(sys.argv[1:])
            m.save(a.save)
        if a.plot:
            plot_bathtub(m, p, a.plot,
                         f"python3 bench/model.py {' '.join(sys.argv[1:])}\n"
                         f"{corner}, {a.channel}, preset {idx} (main {p['main']} pre {p['pre']} post "
                         f"{p['post']}); width at 1e-12 {b['eye_width_ui']:.3f} UI")
    except DeadOutput as e:
        # an output that does not switch: a closed eye
        print(f"model: {e}: the output stage does not switch, so its eye is closed (no model is "
              "built)", file=sys.stderr)
        spice.figure("eye_width_ui", 0.0, "{:.4f}")
        spice.figure("eye_width_wc_ui", 0.0, "{:.4f}")
        return 0
    except (spice.SimError, measure.MeasureError, pdm.ModelError) as e:
        print(f"model: FAILED: {e}", file=sys.stderr)
        return 1
    if m.meta["dcc_source"] != "bench/clockfront.py":
        print("model: duty inputs are a stand-in (no bench/clockfront.py functions yet)",
              file=sys.stderr)
    for k, v, fmt in figs:
        spice.figure(k, v, fmt)
    return 0


if __name__ == "__main__":
    sys.exit(main())
