"""timing: the retimer's capture margin and the streams' slot margins, on transistors at one corner.

Prints capture_late_ps, capture_early_ps and capture_margin_ps (the delay that can be added to or
taken from the 4:2 stage's clock before the capture pair fails, ps) and slot_early_ps, slot_late_ps
and slot_margin_ps (each stream's valid interval at the slices against its select slot, worst of
six, ps), with capture_runs, bits_checked, dcc_code, tap_<tap> and ck12_duty_pct.

    python3 bench/timing.py [--corner tt] [--plot doc/margins.png] [--wire W [--wire-out W]]
"""
from __future__ import annotations

import argparse
import os
import re
import sys
import threading
from collections import Counter
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402
import stimuli  # noqa: E402
import clockfront  # noqa: E402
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
RES_PS = 1.0                # resolution of the capture edges: each lies between a run that passed
                            # and one that failed at most this far apart
MAX_ROUNDS = 14             # rounds of at most two runs after d = 0 (a bench that needs more fails)
SETUP_PS = 1.0              # where the search first looks (predict_window): the capture pair's
HOLD_PS = -1.0              # effective setup and hold against the retimer clock's crossing; in this
                            # bench's sweeps the late edge fell 2.8 ps before (tt) and 3.0 ps after
                            # (ss) the prediction, the early edge within 0.7 ps
CKIN_DUTY = stimuli.CKIN_DUTY
PRESET = stimuli.NOMINAL    # the tap search's nominal preset
MIN_CHECKED = 48            # bits a stream must have checked after lock
SETTLE = 0.8                # valid: past 80 % of the settled swing
TMAX = "2p"                 # largest time step of every deck here (the lane's); against 1 ps the
                            # crossings moved by less than 0.4 ps at tt
# The bench clock without breakpoints (stimuli.trapezoid_b) and the whole, light and replay decks'
# transients at spice.NEWTON's tolerances: at tt, ss, ff and ss_rc the capture and slot edges moved by
# 0.05 ps or less against the CI run of 98cb197, and the capture and slot runs took about a quarter
# less CPU (CI run of 3eace7b).
CLOCK_TOL_PS = 0.5          # a light run's clock crossings against the whole d = 0 run's
STREAM_TOL_PS = 1.0         # a passing light or replay run's stream crossings (median phase)
                            # against the whole's
GATE_F_FIN = 0.03e-15       # light deck: a slice data device's gate, per fin (farad). At tt the light
                            # run's six streams crossed -0.09..+0.43 ps from the whole run's with 0.03,
                            # +1.3..+2.0 with 0.06 and +2.6..+3.6 with 0.09 fF a fin
REPLAY_START = RST_END - 50e-12  # replay decks start here, their 4:2 stage still in reset: the
                            # retimer's latches flush long before the first decision
REPLAY_TOL_PS = 0.3         # a replay run's earliest and latest E/O crossing against the whole run's
                            # at one delay (0.05 ps apart at tt, d = 0)
PRE_EDGES = 6               # ck6 periods after DATA_START that the clock pre-run simulates; the
                            # later edges follow at T6 (each run checks its own launches)

# stream: (slice input nets, slot 'H' (ck12p high, even) or 'L', sequence 'E' or 'O', offset)
# offset: the stream in slot k carries SEQ[k + offset] (architecture, Tap generation)
STREAMS = {
    "main_e": ("me", "H", "E", 0), "pre_e": ("re", "H", "O", 0), "post_e": ("pe", "H", "O", -1),
    "main_o": ("mo", "L", "O", 0), "pre_o": ("ro", "L", "E", 1), "post_o": ("po", "L", "E", 0),
}
LEVELS = ("clk_front", "div_chain", "retimer", "tx_out")
CAPTURE_CK = ("ckr_p", "ckr_n")     # the retimer's clock: its capture pair holds while the first is high
# The clock-only pre-runs leave tx_out and the retimer out: stand-ins for their clock loads, a side,
# so that ckd, which comes off the select net, and with it ck6 run as in the whole deck. The select
# pairs (select_load()): SELECT_OWN_F a side for their own gates and the wire load tx_slice puts on
# ck12 (x wire x wire_out). At tt (wire x wire_out = 2) a light run's ck6 crossings lay -0.30, +0.06
# and +0.41 ps from the whole d = 0 run's with 70, 76 and 82 fF in all (ck12 -0.18, +0.13, +0.42), so
# 75 fF puts both within 0.1 ps; at ss with wire_out = 1 a fixed 75 fF put ck6 1.3 ps off, hence the
# wire part. The light runs' clock check holds it at each corner. The retimer's nine latch clocks
# as bench/clockfront.py has them (21 fF).
SELECT_OWN_F = 38.8e-15
NO_CLOCK_PS = -40.0         # the margins of a lane whose clock pre-run finds no clock: no run is made
                            # and each margin reads minus one UI (half a ck12 period), that of a bit
                            # valid at no point of its slot


def tx_out_slices() -> list[tuple[list[str], float]]:
    """lane/tx_out.sp's three tx_slice lines: (the four data-gate nets, m) of each."""
    out = []
    for ln in (spice.ROOT / "lane" / "tx_out.sp").read_text().splitlines():
        if ln.startswith("Xs_"):
            f = ln.split()
            m = re.search(r"\bm=([0-9.]+)", ln)
            if not m or f[-2 if f[-1].startswith("m=") else -1] != "tx_slice":
                raise spice.SimError(f"lane/tx_out.sp: cannot read the slice line {ln!r}")
            out.append((f[1:5], float(m.group(1))))
    if len(out) != 3:
        raise spice.SimError(f"lane/tx_out.sp: {len(out)} slice lines, not 3")
    return out


def select_load() -> str:
    """Stand-ins for the select pairs' load on ck12p/ck12n: SELECT_OWN_F plus each slice's wire load
    on its ck pin as tx_slice writes it (cnet + cgfin x 26 m, x wire x wire_out)."""
    ms = [m for _, m in tx_out_slices()]
    c = f"{{{SELECT_OWN_F:.4g} + ({len(ms)}*cnet + cgfin*{26 * sum(ms):g})*wire*wire_out}}"
    return f"Cpl_p ck12p vss {c}\nCpl_n ck12n vss {c}\n"


def pre_loads() -> str:
    return select_load() + "Cpr_p ckr_p vss 21f\nCpr_n ckr_n vss 21f\n"


def codes(dcc_code: int) -> str:
    """The static code lines: the tap preset and the duty code the deck runs at."""
    return stimuli.code_lines(PRESET, dcc_code)


def front(vdd: float, por_end: float) -> str:
    """Supply, reference, bench clock, bias, 12.5 GHz path and dividers: common to every deck."""
    return stimuli.ideal_supplies(vdd) + stimuli.clock_source(CKIN_DUTY, breaks=False) + f"""
Vpor por vss pwl(0 {vdd} {por_end * 1e12:.2f}p {vdd} {(por_end + POR_FALL) * 1e12:.2f}p 0)
Xbias iref nb_ck nb_rt nb_pd nb_dac nb_dcc vdd vss bias
* as lane/tx_lane.sp wires them: the dividers run from clk_front's own divider clock ckd
{stimuli.clk_front()}Xdiv ckd_p ckd_n por nb_rt ck6 ck6b ck3 ck3b ck1g56 ck1g56b ckword ckwordb vdd vss div_chain
* load twins: the 4:2 stage's clock pins stay on the undelayed ck6/ck6b
Xlt_e vss vss ck6 ck6b lt_ey lt_eyb vss vdd vss ser_mux2
Xlt_o vss vss ck6 ck6b lt_oy lt_oyb vss vdd vss ser_mux2
"""


def por_time(hdr: str, net: str, vdd: float, wd: Path, dcc_code: int) -> float:
    """por release: mid-way through the ckd-high phase nearest POR_NEAR (clock path only)."""
    tstop = 0.6e-9
    deck = (f"* timing: ckd edges for the por release\n{hdr}\n{net}\n{spice.levels('clk_front')}"
            + "".join(ln + "\n" for ln in front(vdd, 0.0).split("Xdiv ")[0].splitlines()
                      if not ln.startswith("Vpor")) + codes(dcc_code) + pre_loads()
            + f".option rshunt=1e9\n.tran 1p {tstop * 1e12:.0f}p 0 {TMAX}\n.control\nsave v(ckd_p) v(ckd_n)\n"
            f"run\nwrite ckd.raw v(ckd_p) v(ckd_n)\n.endc\n.end\n")
    spice.run(deck, wd, "ckd")
    w = spice.read_raw(wd / "ckd.raw")
    spice.require_end(w["time"], tstop, "ckd pre-run")
    rise, fall = measure.crossings(w["time"], w["v(ckd_p)"] - w["v(ckd_n)"], 0.0)
    rise = rise[rise > 0.2e-9]
    if len(rise) < 3:
        raise measure.NoClock(f"ckd pre-run: {len(rise)} rising crossings after 0.2 ns")
    mids = [(r + fall[fall > r][0]) / 2 for r in rise if np.any(fall > r)]
    mid = min(mids, key=lambda m: abs(m - POR_NEAR))
    return mid - POR_FALL / 2


def clock_prerun(hdr: str, net: str, vdd: float, wd: Path, por_end: float, dcc_code: int) -> np.ndarray:
    """Falling edges of ck6 after por (clock path with its 4:2 load; no retimer or tx_out): PRE_EDGES
    periods simulated, the rest at T6 on from their mean phase (every run checks its launches)."""
    tstop = DATA_START + (PRE_EDGES + 1) * T6
    deck = (f"* timing clock pre-run\n{hdr}\n{net}\n{spice.levels('clk_front', 'div_chain')}"
            f"{front(vdd, por_end)}{codes(dcc_code)}{pre_loads()}"
            f".option rshunt=1e9\n.tran 1p {tstop:.4e} 0 {TMAX}\n.control\nsave v(ck6)\nrun\n"
            f"write clk.raw v(ck6)\n.endc\n.end\n")
    spice.run(deck, wd, "clk")
    w = spice.read_raw(wd / "clk.raw")
    t = w["time"]
    spice.require_end(t, tstop, "clock pre-run")
    fall = measure.clock_edges(t, w["v(ck6)"], vdd / 2, DATA_START, T6, 2e-12, PRE_EDGES, "fall",
                               what="clock pre-run: ck6")
    k = np.arange(len(fall))
    t0 = float(np.mean(fall - k * T6))
    return t0 + np.arange(NPER6 + 2) * T6


def stimulus(sent: np.ndarray, launch: np.ndarray, vdd: float) -> str:
    """a/b of the two 4:2 cells: in ck6 period j, E shows b[4j] then b[4j+2], O b[4j+1], b[4j+3].

    Ideal CMOS PWL sources on the 8:4 stage's timing: each changes LAUNCH_PS after a falling edge of
    the undelayed ck6 (the 8:4 stage's ck3 toggles on those edges). The times come from the clock
    pre-run, and every run checks them against its own ck6."""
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


def predriver_lines() -> str:
    """tx_out's six predriver instances, as lane/tx_out.sp has them (ports: the retimer's outputs in,
    the slice inputs out), for the light deck; the whole deck has them inside Xout."""
    text = (spice.ROOT / "lane" / "tx_out.sp").read_text()
    lines = [ln for ln in text.splitlines() if ln.startswith("Xpd_")]
    if len(lines) != len(STREAMS):
        raise spice.SimError(f"lane/tx_out.sp: {len(lines)} predriver lines, not {len(STREAMS)}")
    return "\n".join(lines) + "\n"


def slice_gate_loads() -> str:
    """Capacitors standing in for the slices' data gates on the predriver outputs (light deck): per
    net GATE_F_FIN x the slice's 26 x m data fins, plus the wire load tx_slice puts on that net."""
    out = []
    for nets, m in tx_out_slices():
        fins = 26 * m
        for net in nets:
            out.append(f"Cgl_{net} {net} vss {{{GATE_F_FIN:.4g}*{fins:g} + (cnet + cgfin*{fins:g})"
                       f"*wire*wire_out}}")
    if len(out) != 2 * len(STREAMS):
        raise spice.SimError(f"lane/tx_out.sp: {len(out)} slice data inputs, not {2 * len(STREAMS)}")
    return "\n".join(out) + "\n"


def light_nodesets(ns: str) -> str:
    """The whole deck's .nodeset lines for the light deck: tx_out's predriver nodes and slice inputs
    brought to the top level, the rest of tx_out dropped."""
    outs = {f"{n}_{p}" for n, *_ in STREAMS.values() for p in "pn"}
    keep = []
    for ln in ns.splitlines():
        m = re.match(r"\.nodeset v\(xout\.([^)]*)\)", ln)
        if not m:
            keep.append(ln)
        elif m.group(1).startswith("xpd_") or m.group(1) in outs:
            keep.append(ln.replace("v(xout.", "v(", 1))
    return "\n".join(keep) + "\n"


# replay deck node: (the whole d = 0 run's vector it replays, later by the added delay)
REPLAYED = {"ck6d": ("ck6", True), "ck6bd": ("ck6b", True), "ckr_p": ("ckr_p", False),
            "ckr_n": ("ckr_n", False), "nb_rt": ("nb_rt", False), "nb_pd": ("nb_pd", False)}
REPLAY_PARTS = ("x4_e.", "x4_o.", "xrt.", "xpd_")
REPLAY_NETS = {"ep", "en", "op", "on", "rst"} | {f"{s}_{p}" for s in STREAMS for p in "pn"} | {
    f"{n}_{p}" for n, *_ in STREAMS.values() for p in "pn"}


def pwl_source(name: str, node: str, t: np.ndarray, v: np.ndarray, shift: float) -> str:
    """A behavioural source on node replaying a recorded waveform moved by shift (s) in time, from
    the value it has at time 0 then. It is a B source's pwl() of time: a V source's pwl sets a
    breakpoint at every point, one every 2 ps or less here, and the replay runs then took four to
    eight times as long (tt)."""
    keep = np.concatenate([[True], np.diff(t) > 0])
    t, v = t[keep] + shift, v[keep]
    pts = [(0.0, float(np.interp(0.0, t, v)))] + list(zip(t[t > 0], v[t > 0]))
    rows = [" ".join(f"{a:.7e},{b:.6g}," for a, b in pts[i:i + 6]) for i in range(0, len(pts), 6)]
    return f"{name} {node} 0 V = pwl(time,\n+ " + "\n+ ".join(rows).rstrip(",") + ")\n"


def replay_nodesets(ns: str) -> str:
    """The whole deck's .nodeset lines for the nodes of the replay deck that no source drives."""
    keep = []
    for ln in ns.splitlines():
        m = re.match(r"\.nodeset v\(([^)]*)\)", ln)
        if not m:
            continue
        node = m.group(1)
        if node.startswith("xout."):
            node = node[len("xout."):]
            if not node.startswith("xpd_") and "." in node:
                continue
        if node.startswith(REPLAY_PARTS) or node in REPLAY_NETS:
            keep.append(f".nodeset v({node}) =" + ln.split("=", 1)[1])
    return "\n".join(keep) + "\n"


def replay_deck(ctx: dict, d_ps: float, vecs: str) -> str:
    """The replay deck at added delay d_ps: the 4:2 stage, the retimer and tx_out's predrivers into
    the light deck's gate loads, on sources that replay the whole d = 0 run's own ck6 and ck6b (later
    by d_ps, as the whole deck's delay line has them), ckr and the retimer's and predrivers' bias.
    The clock front, the dividers and the slices are left out, and the run starts at REPLAY_START
    of the whole run's time (its own time 0)."""
    ref, t0 = ctx["ref_wave"], REPLAY_START
    src = "".join(pwl_source(f"Br_{node}", node, ref["time"], ref[f"v({vec})"],
                             (d_ps * 1e-12 if later else 0.0) - t0)
                  for node, (vec, later) in REPLAYED.items())
    vdd = ctx["vdd"]
    return f"""* sprtx timing replay deck, added delay {d_ps} ps on the 4:2 stage's clock, time from
* {t0 * 1e12:.0f} ps of the whole run
{ctx["hdr"]}
{ctx["net"]}
{spice.levels("retimer")}Vsup vdd 0 {vdd}
Vss vss 0 0
* the whole d = 0 run's clocks and biases
{src}{stimulus(ctx["sent"], ctx["launch"] - t0, vdd)}
Vrst rst vss pwl(0 {vdd} {RST_END - t0:.4e} {vdd} {RST_END - t0 + 10e-12:.4e} 0)
X4_e ae be ck6d ck6bd ep en rst vdd vss ser_mux2
X4_o ao bo ck6d ck6bd op on rst vdd vss ser_mux2
Xrt ep en op on ckr_p ckr_n nb_rt main_e_p main_e_n main_o_p main_o_n pre_e_p pre_e_n pre_o_p
+ pre_o_n post_e_p post_e_n post_o_p post_o_n vdd vss retimer
{predriver_lines()}{slice_gate_loads()}{ctx["ns_replay"]}.option rshunt=1e9
{spice.NEWTON}.tran 1p {(ctx["tstop"] - t0) * 1e12:.0f}p 0 {TMAX}
.control
save {vecs}
run
write rep.raw {vecs}
.endc
.end
"""


def deck(hdr: str, net: str, vdd: float, stim: str, d_ps: float | None, tstop: float,
         vecs: str, por_end: float, dcc_code: int, light: bool = False) -> str:
    """The timing deck at added delay d_ps (None: the operating-point deck), whole or light.

    The whole deck: bias, clk_front at the settled duty code, div_chain, the 4:2 stage of ser16to2
    (X4_e, X4_o) on the delayed ck6, the retimer on ckr and tx_out at the nominal preset into 50 ohm
    and 150 fF per side to vdd. The package, the decap, the 16:8 and 8:4 stages and the channel are
    left out. It runs at d = 0, and again at the slot margin's delay when the capture fails there.
    The light deck decides bits only and is cheaper: tx_out's six predrivers read from
    lane/tx_out.sp, each output loaded by a capacitor for its slice's data gate (GATE_F_FIN a fin
    plus the net's wire load as tx_slice states it), and select_load() on ck12. The added delay moves
    only the 4:2 stage, so a capture failure shows on the light deck's streams as on the whole's
    (check_clocks and check_pair hold the stand-ins to that). The search runs on the still smaller
    replay deck (replay_deck) and falls back to the light one."""
    if d_ps is None or d_ps > 0:
        td = 10.0 if d_ps is None else d_ps
        # rel=10: fewer breakpoints from the line (the project's tools notes set it on T lines);
        # with the default, td = 33.334 ps aborted at tt ("timestep too small" at the line's buffer)
        line = (f"Td6 d6a 0 d6b 0 z0=50 td={td:.4f}p rel=10\n"
                f"Td6b d6ba 0 d6bb 0 z0=50 td={td:.4f}p rel=10\n")
    else:
        line = "Rd6 d6a d6b 1m\nRd6b d6ba d6bb 1m\n"
    if light:
        back = ("* light deck: tx_out's predrivers, the slices' gate loads and the select load as\n"
                "* stand-ins\n" + predriver_lines() + slice_gate_loads() + select_load())
    else:
        back = """Xout main_e_p main_e_n main_o_p main_o_n pre_e_p pre_e_n pre_o_p pre_o_n post_e_p post_e_n
+ post_o_p post_o_n ck12p ck12n main0 main1 main2 main3 main4 main5 pre0 pre1 pre2 pre3 post0 post1
+ post2 post3 post4 nb_pd nb_dac txp txn vdd vss tx_out
* the far end without the channel: 50 ohm per side to vdd, 150 fF per side
Rlp txp vdd 50
Rln txn vdd 50
Clp txp 0 150f
Cln txn 0 150f
"""
    return f"""* sprtx timing bench, added delay {d_ps} ps on the 4:2 stage's clock
{hdr}
{net}
{spice.levels(*LEVELS)}{front(vdd, por_end)}{codes(dcc_code)}{stim}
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
Xrt ep en op on ckr_p ckr_n nb_rt main_e_p main_e_n main_o_p main_o_n pre_e_p pre_e_n pre_o_p
+ pre_o_n post_e_p post_e_n post_o_p post_o_n vdd vss retimer
{back}.option rshunt=1e9
.tran 1p {tstop * 1e12:.0f}p 0 {TMAX}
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
        self.phase = None          # E/O crossings after the capture clock closes (min, max), ps
        self.full = False          # the whole deck (else the light or replay one)
        self.clocks = None         # ck6 falling, ckr and ck12 rising crossings after the first launch
        self.phases = {}           # stream: its crossings' phases after the ck12 rising crossing, s
        self.replay = False        # a replay run (replay_deck)
        self.raw = None            # the whole run's waveforms, for the replay deck


def slot_edges(t, ck):
    rise, fall = measure.crossings(t, ck, 0.0)
    return rise, fall


def capture_phase(w: dict, t0: float, d_ps: float) -> tuple[float, float]:
    """Earliest and latest E/O crossing (ep - en, op - on) after the capture clock's closing crossing
    (the capture pair holds from its rising crossing), in ps, over the run after t0; a spread that
    runs across the crossing is taken on its far side (phases above 80 ps)."""
    t = w["time"]
    p, n = CAPTURE_CK
    for k in (p, n, "ep", "en", "op", "on"):
        if f"v({k})" not in w:
            raise spice.SimError(f"timing d={d_ps}: v({k}) missing from the waveform")
    close, _ = measure.crossings(t, w[f"v({p})"] - w[f"v({n})"], 0.0)
    ph = []
    for a, b in (("ep", "en"), ("op", "on")):
        r, f = measure.crossings(t, w[f"v({a})"] - w[f"v({b})"], 0.0)
        for x in np.concatenate([r, f]):
            if x > t0 and np.any(close <= x):
                ph.append(x - close[close <= x][-1])
    if len(ph) < MIN_CHECKED:
        raise spice.SimError(f"timing d={d_ps}: {len(ph)} E/O crossings in the window")
    ph = np.array(ph) * 1e12
    if ph.max() - ph.min() > PER * 1e12 / 2:
        ph = np.where(ph < PER * 1e12 / 2, ph + PER * 1e12, ph)
    return float(ph.min()), float(ph.max())


def stream_prefix(full: bool) -> str:
    """Where the slice inputs are probed: inside Xout in the whole deck, at the top in the light one."""
    return "xout." if full else ""


def clock_edges(w: dict, vdd: float, t0: float) -> dict:
    """ck6 falling, ckr and ck12 rising crossings after t0: the clocks that no added delay moves."""
    t = w["time"]
    out = {"ck6": measure.crossings(t, w["v(ck6)"], vdd / 2)[1]}
    for name, (p, n) in (("ckr", CAPTURE_CK), ("ck12", ("ck12p", "ck12n"))):
        out[name] = measure.crossings(t, w[f"v({p})"] - w[f"v({n})"], 0.0)[0]
    return {k: v[v > t0] for k, v in out.items()}


def check_clocks(pt: Point, ref: dict) -> None:
    """A light run's clocks against the whole d = 0 run's: the stand-ins must load them alike."""
    for k, r in ref.items():
        c = pt.clocks[k]
        n = min(len(c), len(r))
        if n < len(r) - 1:
            raise spice.SimError(f"timing d={pt.d_ps}: {k} has {len(c)} crossings, the whole run {len(r)}")
        dev = float(np.max(np.abs(c[:n] - r[:n]))) * 1e12
        if dev > CLOCK_TOL_PS:
            raise spice.SimError(f"timing d={pt.d_ps}: the light deck's {k} crossings lie up to "
                                 f"{dev:.2f} ps from the whole deck's (tolerance {CLOCK_TOL_PS} ps): "
                                 f"its clock-load stand-ins do not match the select load")


def check_pair(pt: Point, ref: Point) -> None:
    """A light run against the whole run at the same delay (ref): both pass or both fail, and when
    they pass each stream's crossings, as a phase of the ck12 period, have their median within
    STREAM_TOL_PS of the whole run's (the slices' gate-load stand-ins must load the predrivers
    alike). The streams are compared at one delay only, because near a capture edge they cross later
    in both decks while the capture pair resolves slowly."""
    if pt.d_ps != ref.d_ps or pt.full or not ref.full:
        raise spice.SimError("check_pair: a light and a whole run at one delay are compared")
    kind = "replay" if pt.replay else "light"
    if pt.ok != ref.ok:
        raise spice.SimError(f"timing d={pt.d_ps}: the {kind} deck {'passes' if pt.ok else 'fails'} "
                             f"where the whole one {'passes' if ref.ok else 'fails'} "
                             f"({pt.why or ref.why})")
    if not pt.ok:
        return
    if pt.base != ref.base:
        raise spice.SimError(f"timing d={pt.d_ps}: the {kind} deck passes with latency {pt.base}, the "
                             f"whole one with {ref.base}")
    per = PER
    for s, ph in ref.phases.items():
        mine = pt.phases.get(s)
        if mine is None or len(mine) < MIN_CHECKED // 2 or len(ph) < MIN_CHECKED // 2:
            raise spice.SimError(f"timing d={pt.d_ps}: {s} has too few crossings to compare with "
                                 f"the whole run")
        c = float(np.median(ph))
        dev = float(np.median((mine - c + per / 2) % per - per / 2)) * 1e12
        if abs(dev) > STREAM_TOL_PS:
            raise spice.SimError(f"timing d={pt.d_ps}: the {kind} deck's {s} crosses {dev:+.2f} ps from "
                                 f"the whole deck's (tolerance {STREAM_TOL_PS} ps): its slice gate-load "
                                 f"stand-ins do not match the slices")


def evaluate(w: dict, tstop: float, launch: np.ndarray, seq: dict, vdd: float, pt: Point) -> None:
    """Each stream at the slice inputs decided at its slots' centres and compared with the sent E or
    O sequence (measure.compare, latency by correlation); the six latencies must keep the tap
    relation of STREAMS."""
    t = w["time"]
    pfx = stream_prefix(pt.full)
    spice.require_end(t, tstop, f"timing d={pt.d_ps}")
    for k in ["v(ck12p)", "v(ck12n)", "v(ck6)"] + [f"v({pfx}{n}_{p})" for n, *_ in STREAMS.values()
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
    pt.phase = capture_phase(w, t0, pt.d_ps)
    pt.clocks = clock_edges(w, vdd, launch[0])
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
        vd = w[f"v({pfx}{n}_p)"] - w[f"v({pfx}{n}_n)"]
        pt.wave[s] = vd
        r_s, f_s = measure.crossings(t, vd, 0.0)
        xs = np.sort(np.concatenate([r_s, f_s]))
        xs = xs[(xs > rise[0]) & (xs < rise[-1])]
        pt.phases[s] = xs - rise[np.searchsorted(rise, xs) - 1]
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


RUNS = Counter()            # deck runs of the capture and slot search, by deck
RUNS_LOCK = threading.Lock()


def count_run(kind: str) -> None:
    with RUNS_LOCK:
        RUNS[kind] += 1


def run_point(d_ps: float, ctx: dict, full: bool = False, check: bool = True) -> Point:
    """One run at added delay d_ps: the whole deck (full) or the light one, whose clocks are then
    checked against the whole d = 0 run's (ctx["ref"]) unless check is False."""
    wd = spice.workdir(f"timing/{ctx['tag']}/d{d_ps:07.3f}" + ("_whole" if full else ""))
    vecs = ctx["vecs"] + " " + " ".join(f"v({stream_prefix(full)}{n}_{p})"
                                        for n, *_ in STREAMS.values() for p in "pn")
    if full:
        vecs += " " + " ".join(f"v({v})" for v, _ in REPLAYED.values() if f"v({v})" not in vecs)
    text = deck(ctx["hdr"], ctx["net"], ctx["vdd"], ctx["stim"], d_ps, ctx["tstop"], vecs,
                ctx["por"], ctx["dcc"], light=not full)
    # the operating point at ngspice's own tolerances, the transient at spice.NEWTON's
    text = text.replace(".tran", (ctx["ns"] if full else ctx["ns_light"]) + spice.NEWTON + ".tran", 1)
    spice.run(text, wd, "tim")
    count_run("whole" if full else "light")
    w = spice.read_raw(wd / "tim.raw")
    pt = Point(d_ps)
    pt.full = full
    evaluate(w, ctx["tstop"], ctx["launch"], ctx["seq"], ctx["vdd"], pt)
    if full:
        pt.raw = w
    if not full and check:
        check_clocks(pt, ctx["ref"].clocks)
    status = "pass" if pt.ok else f"FAIL ({pt.why})"
    print(f"# d = {d_ps:6.2f} ps ({'whole' if full else 'light'}): {status}; base {pt.base}; a/b launch "
          f"{pt.launch_ps[0]:.1f}..{pt.launch_ps[1]:.1f} ps after ck6 falling", file=sys.stderr,
          flush=True)
    if not pt.ok:
        pt.wave = None          # the waveforms of passing runs are kept (slot margin, plot)
    return pt


def run_replay(d_ps: float, ctx: dict) -> Point:
    """One replay run at added delay d_ps (replay_deck), its bits decided as a light run's against the
    whole d = 0 run's ck12, ck6 and ckr."""
    wd = spice.workdir(f"timing/{ctx['tag']}/r{d_ps:07.3f}")
    vecs = "v(ep) v(en) v(op) v(on) " + " ".join(f"v({n}_{p})" for n, *_ in STREAMS.values()
                                                  for p in "pn")
    spice.run(replay_deck(ctx, d_ps, vecs), wd, "rep")
    count_run("replay")
    w = spice.read_raw(wd / "rep.raw")
    w["time"] = w["time"] + REPLAY_START
    ref = ctx["ref_wave"]
    for k in ("v(ck12p)", "v(ck12n)", "v(ck6)", "v(ckr_p)", "v(ckr_n)"):
        w[k] = np.interp(w["time"], ref["time"], ref[k])
    pt = Point(d_ps)
    pt.replay = True
    evaluate(w, ctx["tstop"], ctx["launch"], ctx["seq"], ctx["vdd"], pt)
    status = "pass" if pt.ok else f"FAIL ({pt.why})"
    print(f"# d = {d_ps:6.2f} ps (replay): {status}; base {pt.base}", file=sys.stderr, flush=True)
    if not pt.ok:
        pt.wave = None
    return pt


def check_replay(pt: Point, ref: Point) -> None:
    """A replay run against the whole run at the same delay: the E/O crossings' phases after the
    capture clock (earliest, latest) within REPLAY_TOL_PS of the whole run's, then as check_pair."""
    dev = max(abs(a - b) for a, b in zip(pt.phase, ref.phase))
    if dev > REPLAY_TOL_PS:
        raise spice.SimError(f"timing d={pt.d_ps}: the replay deck's E/O cross {pt.phase[0]:.2f}.."
                             f"{pt.phase[1]:.2f} ps after the capture clock, the whole one's "
                             f"{ref.phase[0]:.2f}..{ref.phase[1]:.2f} (tolerance {REPLAY_TOL_PS} ps)")
    check_pair(pt, ref)


def predict_window(phase: tuple[float, float]) -> tuple[float, float]:
    """Added delays (ps) where the failing window is expected to start and end, from the d = 0 run's
    E/O crossing phases after the capture clock's closing crossing (min, max): the latest crossing
    reaches the capture pair's setup limit at 80 - SETUP_PS - max, the earliest leaves its hold limit
    at 80 + HOLD_PS - min. Only where the search first looks; the margins come from runs."""
    return PER * 1e12 - SETUP_PS - phase[1], PER * 1e12 + HOLD_PS - phase[0]


def search(run_many, p0: Point, guess: tuple[float, float]) -> tuple[float, float, dict, Point]:
    """Both edges of the capture's failing window, each bracketed by a run that passed and a run that
    failed at most RES_PS apart: first a probe at the predicted edge, then probes stepping RES_PS, 2,
    4.. in from the bracket's end nearer the prediction, then bisection once the bracket is 4 RES_PS
    or less; one probe an edge a round, the two edges' probes side by side (one run when they meet).
    Where d = 0 passes and both first probes pass on one side of the window, the prediction missed
    it: the span between the passes of the two latencies is halved until a run fails, and both edges
    are then bisected. Where d = 0 fails and the predicted window does not hold it, the first probes
    go to the ends of a window of the predicted width centred on d = 0.

    d = 0 passes (base A): the late edge lies between the last delay that passes with base A and the
    first that does not; the early edge between the last that fails and the first that passes one
    period later (base A - 1). capture_late = that last A delay, capture_early = 80 - that first
    A - 1 delay.
    d = 0 fails: the failing window holds d = 0 (and d = 80, the same delay one period later); the
    passing delays lie between its two ends, with one latency. capture_late = the largest passing
    delay - 80 (the delay the lane must lose), capture_early = - the smallest passing delay; both
    negative, each a delay that was run and passed.
    run_many(list of d) -> Points. Returns late, early, every run, and the run for the slot margin
    (d = 0, or when it fails the smallest passing delay, whose E/O change just after the capture
    pair's hold and long before it opens again).

    Each figure is a delay that was run and passed. The edge that sets the margin lies within RES_PS
    beyond its figure, so capture_margin_ps errs low by less than RES_PS. The other edge is bracketed
    only until its figure reaches the first one's failing bound, so its figure may err low by more."""
    per = PER * 1e12
    pts: dict[float, Point] = {0.0: p0}
    wrap = not p0.ok
    g_late, g_early = guess
    if wrap:                        # the window holds d = 0: its start near 80, its end near 0
        if not (g_late <= 0.0 <= g_early or g_late <= per <= g_early):
            # the predicted window misses d = 0, which failed: one of the predicted width is
            # centred on d = 0 instead
            half = max(g_early - g_late, 2 * RES_PS) / 2
            g_late, g_early = per - half, half
        g_late = g_late + per if g_late < per / 2 else g_late
        g_early = g_early - per if g_early > per / 2 else g_early
        g_late = min(max(g_late, per / 2), per - RES_PS)
        g_early = min(max(g_early, RES_PS), per / 2)
    else:                           # the window lies between d = 0 and d = 80, which both pass
        g_late = min(max(g_late, RES_PS), per - 2 * RES_PS)
        g_early = min(max(g_early, g_late + RES_PS), per - RES_PS)
    a_lat = None if wrap else p0.base
    state = {"late": {"guess": g_late, "last": None, "step": RES_PS, "bis": False},
             "early": {"guess": g_early, "last": None, "step": RES_PS, "bis": False}}

    def passes(edge: str, d: float) -> bool:
        p = pts[d]
        if not p.ok:
            return False
        if wrap:
            return True
        return p.base == (a_lat if edge == "late" else a_lat - 1)

    def split() -> float:
        ok = [d for d in pts if pts[d].ok]
        return float(np.mean(ok)) if ok else (g_early + g_late) / 2

    def fail_side(edge: str, d: float) -> bool:
        if not wrap:
            return not passes(edge, d)
        if pts[d].ok:
            return False
        return d >= split() if edge == "late" else d < split()

    def bracket(edge: str) -> tuple[float | None, float | None]:
        ds = sorted(pts)
        if edge == "late":          # passes below, fails above
            good = [d for d in ds if passes(edge, d)]
            lo = max(good) if good else None
            bad = [d for d in ds if fail_side(edge, d) and (lo is None or d > lo)]
            # d = 0 failing: d = 80 is that run one period later, a failing end of this bracket
            return lo, (min(bad) if bad else (per if wrap else None))
        good = [d for d in ds if passes(edge, d)]   # early: fails below, passes above
        hi = min(good) if good else None
        bad = [d for d in ds if fail_side(edge, d) and (hi is None or d < hi)]
        return (max(bad) if bad else None), hi

    def figure_bounds(edge: str) -> tuple[float | None, float | None]:
        """The edge's figure as it stands (a delay that passed, as the margin reads it) and the bound
        it stays below (from the run that failed beyond it); None where no such run exists yet."""
        lo, hi = bracket(edge)
        if edge == "late":
            return (None if lo is None else lo - (per if wrap else 0.0),
                    None if hi is None else hi - (per if wrap else 0.0))
        return (None if hi is None else (-hi if wrap else per - hi),
                None if lo is None else (-lo if wrap else per - lo))

    def label(d: float) -> str:
        p = pts[d]
        if not p.ok:
            return "F"
        if wrap:
            return "P"
        return "A" if p.base == a_lat else ("B" if p.base == a_lat - 1 else "?")

    def check() -> None:
        ds = sorted(pts)
        ks = "".join(label(d) for d in ds)
        seen = [pts[d].base for d in ds if pts[d].ok]
        # d = 0 failing: the passes between the window's two ends carry one latency, or two one
        # period apart that step down once with rising delay (a second failing window lies between
        # them: the 4:2 stage's output changes then fall in two groups; only the edges nearest
        # d = 0 are searched, and they are the margins)
        steps = [b - a for a, b in zip(seen, seen[1:]) if b != a]
        bad = (steps not in ([], [-1]) or not re.fullmatch(r"F+P*F*", ks)) if wrap else \
            not re.fullmatch(r"A+F*B*", ks)
        if bad:
            raise spice.SimError("capture sweep is not one failing window between passes of one "
                                 "latency and passes one period later: "
                                 + " ".join(f"{d:.2f}:{label(d)}" for d in ds))

    def missed() -> bool:
        """d = 0 passes, no run has failed yet, and both first probes passed on one side of the
        window: the prediction missed it."""
        if wrap or any(not p.ok for p in pts.values()):
            return False
        if any(st["last"] is None for st in state.values()):
            return False
        firsts = {round(st["guess"], 3) for st in state.values()}
        return firsts <= set(pts) and len({label(d) for d in firsts}) == 1

    for _ in range(MAX_ROUNDS):
        check()
        if missed():
            # the span between the last delay that passes with d = 0's latency and the first that
            # passes one period later is halved until a run fails, then each edge is bisected
            lo = max(d for d in pts if label(d) == "A")
            hi = min((d for d in pts if label(d) == "B"), default=per)
            if hi - lo > RES_PS + 1e-9:
                for st in state.values():
                    st["bis"] = True
                x = round((lo + hi) / 2, 3)
                pts[x] = run_many([x])[0]
                continue
        want = []
        figs = {e: figure_bounds(e) for e in state}
        for edge, st in state.items():
            lo, hi = bracket(edge)
            if lo is not None and hi is not None and hi - lo <= RES_PS + 1e-9:
                continue
            # an edge whose passing figure already reaches the other edge's failing bound cannot set
            # the margin (the smaller of the two): it is left bracketed as it is
            other = figs["early" if edge == "late" else "late"]
            if figs[edge][0] is not None and other[1] is not None and figs[edge][0] >= other[1]:
                continue
            lo_b = 0.0 if lo is None else lo
            # d = 80 is d = 0 one period later: nothing beyond it is searched
            hi_b = per if hi is None else hi
            if hi is None and lo is not None and lo >= per - 1e-9:
                raise spice.SimError(f"capture sweep: no {edge} edge up to {per:.0f} ps of added delay")
            if st["last"] is None:
                x = st["guess"]
            elif st["bis"] or (lo is not None and hi is not None and hi - lo <= 4 * RES_PS):
                st["bis"] = True
                x = (lo_b + hi_b) / 2
            else:
                # step in from the bracket's end nearer the prediction, doubling the step each time;
                # once the prediction has missed by 4 steps, where the other edge already steps from
                # that end (both still in one bracket), from the other end
                up = abs(st["guess"] - lo_b) <= abs(hi_b - st["guess"])
                x = lo_b + st["step"] if up else hi_b - st["step"]
                if round(x, 3) in want and st["step"] >= 4 * RES_PS:
                    x = hi_b - st["step"] if up else lo_b + st["step"]
                st["step"] *= 2
            if not lo_b < x < hi_b:
                x = (lo_b + hi_b) / 2
            x = round(x, 3)
            if x in want:               # the other edge's probe serves this one too
                st["last"] = x
                continue
            if x in pts:
                x = round((lo_b + hi_b) / 2, 3)
            if x in pts or x in want:
                continue
            st["last"] = x
            want.append(x)
        if not want:
            break
        for p in run_many(want):
            pts[p.d_ps] = p
    else:
        raise spice.SimError(f"capture sweep: edges not bracketed in {MAX_ROUNDS} rounds")
    check()
    (lo_l, hi_l), (lo_e, hi_e) = bracket("late"), bracket("early")
    if None in (lo_l, hi_l, lo_e, hi_e):
        raise spice.SimError("capture sweep: an edge has no run on one side")
    if wrap:
        return lo_l - per, -hi_e, pts, pts[hi_e]
    return lo_l, per - hi_e, pts, p0


def capture_sweep(ctx: dict, pool: ThreadPoolExecutor) -> tuple[float, float, dict, Point]:
    """The whole d = 0 run, then the search for both edges of the failing window (search()) on replay
    runs once the replay d = 0 run agrees with the whole one (check_replay). Where d = 0 fails, the
    whole deck runs again at the smallest passing delay for the slot margin, and the replay is
    checked against it there instead. Where the replay is undecided (a check fails, or its runs show
    no single window), the search is made again on light runs, the light d = 0 run checked against
    the whole one (check_clocks, check_pair)."""
    p0 = run_point(0.0, ctx, True)
    ctx["ref"], ctx["ref_wave"] = p0, p0.raw
    guess = predict_window(p0.phase)
    print(f"# capture: E/O cross {p0.phase[0]:.1f}..{p0.phase[1]:.1f} ps after the capture clock "
          f"closes; window expected at {guess[0]:.1f}..{guess[1]:.1f} ps of added delay",
          file=sys.stderr, flush=True)
    whole = {0.0: p0}

    def slot_run(pts: dict, ps: Point) -> Point:
        if ps.full:
            return ps
        if ps.d_ps not in whole:
            whole[ps.d_ps] = run_point(ps.d_ps, ctx, True)
        check = check_replay if ps.replay else check_pair
        check(pts[ps.d_ps], whole[ps.d_ps])
        return whole[ps.d_ps]

    try:
        if p0.ok:
            check_replay(run_replay(0.0, ctx), p0)
        late, early, pts, ps = search(lambda ds: list(pool.map(lambda d: run_replay(d, ctx), ds)),
                                      p0, guess)
        return late, early, pts, slot_run(pts, ps)
    except (spice.SimError, measure.MeasureError) as e:
        print(f"# capture: the replay is undecided ({e}); the search again on light runs",
              file=sys.stderr, flush=True)
    pl = run_point(0.0, ctx, False, False)
    check_clocks(pl, p0.clocks)
    check_pair(pl, p0)
    late, early, pts, ps = search(lambda ds: list(pool.map(lambda d: run_point(d, ctx), ds)), p0, guess)
    return late, early, pts, slot_run(pts, ps)


def slot_margins(pt: Point) -> tuple[float, float, str, str, dict]:
    """Early and late margins of every stream against its select slot, from one passing run's
    waveforms (capture_sweep says which).

    A stream is valid from settling past SETTLE of its swing to leaving it again. Its slot runs
    between zero crossings of ck12p - ck12n: early = slot opening - valid start, late = valid end -
    slot closing, worst over the six streams and every slot of the window."""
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


def sweep_label(pts: dict, d: float) -> str:
    """A: passes with the latency of d = 0; B: one period later; F: fails; P: passes (d = 0 failing)."""
    p, p0 = pts[d], pts[0.0]
    if not p.ok:
        return "F"
    if not p0.ok:
        return "P"
    return "A" if p.base == p0.base else ("B" if p.base == p0.base - 1 else "?")


def plot(pts: dict, late: float, early: float, slot: dict, path: str, corner: str, par: dict) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, (a1, a2) = plt.subplots(1, 2, figsize=(8, 3.0), dpi=90)
    ds = sorted(pts)
    y = {"A": 0, "P": 0, "F": 0.5, "B": 1, "?": 0.75}
    a1.plot(ds, [y[sweep_label(pts, d)] for d in ds], "o", ms=4)
    a1.set_yticks([0, 0.5, 1], ["pass", "fail", "pass, +1 period"])
    per = PER * 1e12
    if late >= 0:
        a1.axvspan(late, per - early, color="C3", alpha=0.3)
    else:                       # the failing window holds d = 0 (and d = 80)
        a1.axvspan(0, -early, color="C3", alpha=0.3)
        a1.axvspan(per + late, per, color="C3", alpha=0.3)
    a1.set_xlabel("added delay on the 4:2 clock (ps)")
    a1.set_title(f"capture: late {late:.1f} ps, early {early:.1f} ps ({corner})", fontsize=9)
    a1.grid(alpha=0.3)
    names = list(slot)
    yy = np.arange(len(names))
    a2.barh(yy - 0.2, [slot[s][0] * 1e12 for s in names], height=0.4, color="C0", label="early")
    a2.barh(yy + 0.2, [slot[s][1] * 1e12 for s in names], height=0.4, color="C1", label="late")
    a2.set_yticks(yy, names)
    a2.axvline(10, color="k", lw=0.8, ls="--")      # the specification's 10 ps
    a2.set_xlabel("slot margin (ps)")
    a2.set_title(f"slot margins at the slices ({corner})", fontsize=9)
    a2.legend(fontsize=7)
    fig.suptitle(f"python3 bench/timing.py --corner {corner} (wire = {float(par['wire']):g}, "
                 f"wire_out = {float(par['wire_out']):g})", fontsize=9)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def prepare(tag: str, hdr: str, net: str, vdd: float, dcc_code: int) -> dict:
    """por time, clock pre-run, stimulus and operating point: what every run of the sweep shares."""
    wd = spice.workdir(f"timing/{tag}/clk")
    por_end = por_time(hdr, net, vdd, wd, dcc_code)
    print(f"# {tag}: por falls at {por_end * 1e12:.1f} ps", file=sys.stderr)
    fall6 = clock_prerun(hdr, net, vdd, wd, por_end, dcc_code)
    launch = fall6[:NPER6] + LAUNCH_PS * 1e-12
    sent = measure.prbs7(4 * NPER6)
    seq = {"E": sent[0::2], "O": sent[1::2]}
    tstop = np.ceil((launch[-1] + TAIL) / 1e-12) * 1e-12     # on the 1 ps grid the deck states
    vecs = "v(ck12p) v(ck12n) v(ckr_p) v(ckr_n) v(ck6) v(ep) v(en) v(op) v(on)"
    stim = stimulus(sent, launch, vdd)
    opwd = spice.workdir(f"timing/{tag}/op")
    ns = spice.nodesets(deck(hdr, net, vdd, stim, None, tstop, vecs, por_end, dcc_code), opwd)
    return dict(tag=tag, hdr=hdr, net=net, vdd=vdd, stim=stim, tstop=tstop, vecs=vecs, ns=ns,
                ns_light=light_nodesets(ns), ns_replay=replay_nodesets(ns),
                launch=launch, sent=sent, seq=seq, por=por_end, dcc=dcc_code)


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default=None)
    ap.add_argument("--plot", default=None, help="write the capture sweep and slot margins here")
    ap.add_argument("--jobs", type=int, default=2, help="ngspice runs at once (at most 2)")
    ap.add_argument("--wire", type=float, help="wire load factor, by hand (also wire_out unless given)")
    ap.add_argument("--wire-out", type=float, help="wire_out load factor, by hand")
    a = ap.parse_args()
    if a.corner:
        os.environ.setdefault("SPRTX_CORNER", a.corner)
    corner = a.corner or spice.corner_name()
    over = spice.load_overrides(a.wire, a.wire_out)
    p = spice.corner_params(a.corner, **over)
    vdd = float(p["vdd"])
    hdr = spice.header(a.corner, **over)
    net = spice.cells()
    tag = f"{corner}_w{float(p['wire']):g}_{float(p['wire_out']):g}" if over else corner
    print(f"# {corner}: wire {float(p['wire']):g}, wire_out {float(p['wire_out']):g}", file=sys.stderr)

    ph = spice.Phases("timing")

    # the duty code: where the duty loop settles on this clock path at this corner (clockfront's
    # flip_code: comparator decision per code from transistor runs, the loop's rule walked on it);
    # the taps: the tap search's nominal preset (lane review L3, L6)
    dcc_code, _ = clockfront.flip_code(hdr, net, vdd, spice.workdir(f"timing/{tag}/dcc"))
    ph.lap("duty code")
    print(f"# {corner}: dcc code {dcc_code}; taps main {PRESET['main']} pre {PRESET['pre']} "
          f"post {PRESET['post']}", file=sys.stderr)
    try:
        ctx = prepare(tag, hdr, net, vdd, dcc_code)
    except measure.NoClock as e:
        print(f"# {corner}: {e}: the clocks do not run, so no bit is captured: every margin reads "
              f"{NO_CLOCK_PS:.0f} ps", file=sys.stderr)
        for k in ("capture_late_ps", "capture_early_ps", "capture_margin_ps", "slot_early_ps",
                  "slot_late_ps", "slot_margin_ps"):
            spice.figure(k, NO_CLOCK_PS, "{:.2f}")
        spice.figure("bits_checked", 0, "{:d}")
        spice.figure("dcc_code", dcc_code, "{:d}")
        return 0
    ph.lap("pre-runs and operating point")
    with ThreadPoolExecutor(max_workers=max(1, min(a.jobs, 2))) as pool:
        late, early, pts, ps = capture_sweep(ctx, pool)
    ph.lap("capture and slot runs")
    runs = ", ".join(f"{RUNS[k]} {k}" for k in ("whole", "replay", "light"))
    print(f"# {corner}: deck runs: {runs}", file=sys.stderr)
    lats = sorted({p.base for p in pts.values() if p.ok})
    if len(lats) > 1:
        print(f"# {corner}: the passing delays carry two latencies {lats}: a second failing window lies "
              "between them (not searched)", file=sys.stderr)
    se, sl, who_e, who_l, per = slot_margins(ps)
    print(f"# {corner}: capture sweep " + " ".join(f"{d:.2f}:{sweep_label(pts, d)}" for d in sorted(pts))
          + f"; slot margins from the run at {ps.d_ps:.2f} ps", file=sys.stderr)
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
    spice.figure("bits_checked", sum(ps.checked.values()), "{:d}")
    # the whole d = 0 run and the search's runs count, not the check run at d = 0
    spice.figure("capture_runs", len(pts), "{:d}")
    spice.figure("dcc_code", dcc_code, "{:d}")
    for k in ("main", "pre", "post"):
        spice.figure(f"tap_{k}", PRESET[k], "{:d}")
    w = ps.wave
    spice.figure("ck12_duty_pct", measure.duty(w["t"], w["ck"], 0.0, w["rise"][0], w["next"][-1]),
                 "{:.3f}")
    if a.plot:
        plot(pts, late, early, per, a.plot, corner, p)
    ph.lap("figures")
    ph.report()
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimError, measure.MeasureError) as e:
        print(f"timing: FAILED: {e}", file=sys.stderr)
        sys.exit(1)
