#!/usr/bin/env python3
"""rx_des: the deserializer's bits, order, reset and capture margins, and cml2cmos_12's duty.

Prints des_bits_checked, des_bit_errors, des_capture_margin_ps (the first 1:2 stages' least
margin, ps, with each stage's late and early margins), the later stages' setup and hold, the
latencies, des_supply_ua and c2c12_<corner>_duty_{y,yb}_pct, then "rx_des: PASS" or the count of
failed checks. One corner a run; a part left out with --no-* is a failed check, not a pass.

    python3 bench/unit/rx_des.py [tt|ss|ff] [--no-main] [--no-sweep] [--no-duty]
"""
from __future__ import annotations

import argparse
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import spice  # noqa: E402

T12 = 80e-12              # sampler clock period
T0 = 100e-12              # first ckd rising edge (mid-swing)
EDGE = 10e-12             # clock and data edges, 0-100 %
TQ = 22e-12               # sampler clock rising to its q, the same at every corner
OFFSET = {"d0": 0.0, "e0": 20e-12, "d1": 40e-12, "e1": 60e-12}   # each stream's clock against ckd
CLOCK = {"d0": "ckd", "e0": "cke", "d1": "ckd_b", "e1": "cke_b"}
T1G = 16 * 40e-12         # ck1g56 period
RAMP = 50e-12             # supply ramp from 0 (the runs start from all nodes at 0 V, no operating point)
TPOR = T0 + 2 * T12       # por falls at a ckd rising edge, 40 ps from any ckd_b edge
FILL = 1.3e-9             # words launched this long after por are checked
WORDS = 4                 # words checked in the main run
RST_WAIT = 0.7e-9         # rst rises after the last word; every output must be low this long after
RST_HOLD = 0.75e-9        # rst high until the end of the run
QLOAD = 2e-15             # q/e pins: one logic input and its route
CKLOAD = 5e-15            # ck1g56_rx, ckword_rx: the logic's clock pins and route
SOUT = 0.5                # decision threshold, fraction of vdd
TSTEP = 5e-12             # .tran step (the largest ngspice takes)
# latency stated in lane/rx_des.sp: q0 is launched on the second ck1g56_rx rising edge after its
# sampler output
LAUNCH_EDGES = 2

# margin sweep: each stream 0101.., shifted one more STEP every two bits (one through each capture
# latch), later in one run and earlier in the other
STEP = 5e-12
SWEEP_MAX = 60e-12
SETTLE = 0.4e-9           # first 1:2 outputs are checked from this long after por

# cml2cmos_12 duty
DUTY_SWING = 0.3
DUTY_LOAD = 5e-15
DUTY_TSTOP = 1.2e-9
DUTY_FROM = 0.4e-9
DUTY_LIMIT = 2.0          # % from 50

STREAMS = ("d0", "e0", "d1", "e1")
FIRST_PORTS = ["data0", "data1", "edge0", "edge1", "ckd", "ckd_b", "cke", "cke_b", "por", "rst"]
INPUT = {"d0": "data0", "d1": "data1", "e0": "edge0", "e1": "edge1"}
C6 = {"d0": "xdes.c6d0", "d1": "xdes.c6d1", "e0": "xdes.c6e0", "e1": "xdes.c6e1"}
STAGE1 = {s: (f"xdes.{s}_a", f"xdes.{s}_b") for s in STREAMS}
STAGE2 = [f"xdes.{s}_{z}{x}" for s in STREAMS for z in "ab" for x in "ab"]


# ---- WIRE LOADS ----
def check_wire_loads(path: Path, cell: str) -> int:
    """Recount diffusion (D) and gate (G) fins on every net of a cell against its wire-load lines;
    input pins may carry cgfin only (their cnet is the level's). Returns the nets checked."""
    text = path.read_text()
    body = text.split(f".subckt {cell}", 1)[1].split(".ends", 1)[0]
    lines = [ln.split("$")[0].strip() for ln in body.splitlines()]
    ports = lines[0].split()
    rails = {"vdd", "vss"}
    dcount: dict[str, int] = {}
    gcount: dict[str, int] = {}
    caps: dict[str, tuple[int, int, bool]] = {}
    for line in lines[1:]:
        if not line or line.startswith("*"):
            continue
        tok = line.split()
        if tok[0].upper().startswith("N"):
            m = re.search(r"nfin=(\d+)", line)
            if not m:
                raise spice.SimError(f"{cell}: no nfin in {line!r}")
            n = int(m.group(1))
            d, g, s = tok[1].lower(), tok[2].lower(), tok[3].lower()
            for net in (d, s):
                if net not in rails:
                    dcount[net] = dcount.get(net, 0) + n
            if g not in rails:
                gcount[g] = gcount.get(g, 0) + n
        elif tok[0].upper().startswith("C"):
            net = tok[1].lower()
            value = " ".join(tok[3:])
            m = re.fullmatch(r"\{\(cnet((?: \+ c[dg]fin\*\d+)*)\)\*wire\}", value)
            p = re.fullmatch(r"\{cgfin\*(\d+)\*wire\}", value)
            if m:
                terms = dict((k, int(v)) for k, v in re.findall(r"c([dg])fin\*(\d+)", m.group(1)))
                caps[net] = (terms.get("d", 0), terms.get("g", 0), True)
            elif p:
                caps[net] = (0, int(p.group(1)), False)
            else:
                raise spice.SimError(f"{cell}: unparsed wire load {line!r}")
        else:
            raise spice.SimError(f"{cell}: unexpected line {line!r}")
    nets = (set(dcount) | set(gcount) | {p.lower() for p in ports}) - rails
    bad = []
    for net in sorted(nets):
        want = (dcount.get(net, 0), gcount.get(net, 0))
        have = caps.get(net)
        if have is None or have[:2] != want or (not have[2] and (net not in ports or want[0])):
            bad.append(f"{net}: has {have}, fins give {want}")
    extra = set(caps) - nets
    if bad or extra:
        raise spice.SimError(f"{cell} wire loads wrong: " + "; ".join(bad + [f"{e}: no such net" for e in extra]))
    return len(nets)


# ---- STIMULUS ----
def prbs7(n: int) -> np.ndarray:
    """PRBS7, x^7 + x^6 + 1, seed all ones."""
    s = 0x7F
    out = np.empty(n, dtype=int)
    for i in range(n):
        b = ((s >> 6) ^ (s >> 5)) & 1
        s = ((s << 1) | b) & 0x7F
        out[i] = b
    return out


def clock(name: str, first_rise: float) -> str:
    td = first_rise - EDGE / 2
    pw = T12 / 2 - EDGE
    return f"V{name} {name}_src 0 PULSE(0 {{vdd}} {td:.6e} {EDGE:.3e} {EDGE:.3e} {pw:.6e} {T12:.6e})\n" \
           f"Vi{name} {name}_src {name} 0\n"


def pwl(times: list[float], vals: list[int]) -> str:
    """0 V until the first time, then vals[i] from times[i] on (mid-swing), EDGE ramps."""
    pts = [(0.0, 0)]
    for t, v in zip(times, vals):
        if v != pts[-1][1]:
            pts.append((t - EDGE / 2, pts[-1][1]))
            pts.append((t + EDGE / 2, v))
    return " ".join(f"{t:.6e} {'{vdd}' if v else 0}" for t, v in pts)


def sample_time(stream: str, k: int) -> float:
    """Mid-swing time of the k-th rising edge of a stream's sampler clock."""
    return T0 + OFFSET[stream] + k * T12


def stream_bits(seq: np.ndarray, stream: str) -> np.ndarray:
    """The combined sequence seq holds one sample every 20 ps, in the order D0 E0 D1 E1: data bit n
    is seq[2n], the edge sample after it seq[2n + 1]."""
    return seq[{"d0": 0, "e0": 1, "d1": 2, "e1": 3}[stream]::4]


def first_only() -> str:
    """rx_des cut after its first 1:2: the 6.25 GHz clocks, the four first 1:2 and the ck3 divider
    (a load on c6e0b), the lines of lane/rx_des.sp as they stand, under the name rx_des_first."""
    text = (spice.ROOT / "lane/rx_des.sp").read_text()
    body = text.split(".subckt rx_des ", 1)[1].split(".ends", 1)[0]
    lines = body.splitlines()
    head = [lines[0]]
    i = 1
    while i < len(lines) and lines[i].startswith("+"):
        head.append(lines[i])
        i += 1
    keep = [ln for ln in lines[i:] if re.match(r"X(p|c6|1|ck3 )", ln)]
    if len([k for k in keep if k.startswith("X1")]) != 4 or len([k for k in keep if k.startswith("Xc6")]) != 4:
        raise spice.SimError("lane/rx_des.sp: first 1:2 and its clocks not found as expected")
    ports = " ".join(head).replace("+", " ").split()
    if ports != FIRST_PORTS + [f"q{i}" for i in range(16)] + [f"e{i}" for i in range(16)] + ["ck1g56_rx", "ckword_rx", "vdd", "vss"]:
        raise spice.SimError("lane/rx_des.sp: ports not as the bench expects")
    return (".subckt rx_des_first " + " ".join(FIRST_PORTS + ["vdd", "vss"]) + "\n" + "\n".join(keep)
            + "\n.ends rx_des_first\n")


def deck(streams: dict[str, tuple[list[float], list[int]]], tstop: float, rst_on: float | None,
         save: list[str], first: bool) -> str:
    s = ["* rx_des block bench (generated by bench/unit/rx_des.py)",
         spice.header().rstrip(), spice.cells().rstrip()]
    s.append(first_only().rstrip() if first else spice.levels("rx_des").rstrip())
    s += [f"Vdd vdd 0 PWL(0 0 {RAMP:.3e} {{vdd}})", "Vdes vdd vdes 0"]
    for st in STREAMS:
        s.append(clock(CLOCK[st], T0 + OFFSET[st]).rstrip())
    for st in STREAMS:
        times, vals = streams[st]
        s.append(f"V{INPUT[st]} {INPUT[st]} 0 PWL({pwl(times, vals)})")
    s.append(f"Vpor por 0 PWL(0 0 {RAMP:.3e} {{vdd}} {TPOR - 5e-12:.6e} {{vdd}} {TPOR + 5e-12:.6e} 0)")
    if rst_on is None:
        s.append("Vrst rst 0 0")
    else:
        s.append(f"Vrst rst 0 PWL(0 0 {rst_on - 5e-12:.6e} 0 {rst_on + 5e-12:.6e} {{vdd}})")
    qs = " ".join(f"q{i}" for i in range(16))
    es = " ".join(f"e{i}" for i in range(16))
    if first:
        s.append("Xdes " + " ".join(FIRST_PORTS) + " vdes 0 rx_des_first")
    else:
        s.append("Xdes " + " ".join(FIRST_PORTS) + f" {qs} {es} ck1g56_rx ckword_rx vdes 0 rx_des")
        for i in range(16):
            s.append(f"Clq{i} q{i} 0 {QLOAD:.3e}\nCle{i} e{i} 0 {QLOAD:.3e}")
        s.append(f"Cl1 ck1g56_rx 0 {CKLOAD:.3e}\nClw ckword_rx 0 {CKLOAD:.3e}")
    s.append(f".tran {TSTEP:.3e} {tstop:.6e} uic")
    s.append(".control\nset filetype=binary\nrun\nwrite out.raw " + " ".join(save) + "\n.endc\n.end\n")
    return "\n".join(s)


# ---- MEASUREMENT ----
def crossings(t: np.ndarray, v: np.ndarray, level: float, rising: bool | None = None) -> np.ndarray:
    a = v - level
    i = np.nonzero((a[:-1] < 0) != (a[1:] < 0))[0]
    tc = t[i] - a[i] * (t[i + 1] - t[i]) / (a[i + 1] - a[i])
    if rising is None:
        return tc
    up = a[i + 1] > a[i]
    return tc[up] if rising else tc[~up]


def sample(t: np.ndarray, v: np.ndarray, ts: np.ndarray) -> np.ndarray:
    if len(ts) == 0 or ts.min() < t[0] or ts.max() > t[-1]:
        raise spice.SimError("sample time outside the waveform")
    return np.interp(ts, t, v)


def trapz(y: np.ndarray, x: np.ndarray) -> float:
    return float(np.sum((y[1:] + y[:-1]) * np.diff(x)) / 2)


def simulate(corner: str, name: str, streams: dict, tstop: float, rst_on: float | None,
             save: list[str], first: bool = False) -> dict:
    wd = spice.workdir(f"rx_des/{corner}")
    (wd / "out.raw").unlink(missing_ok=True)
    spice.run(deck(streams, tstop, rst_on, save, first), wd, name)
    w = spice.read_raw(wd / "out.raw")
    spice.require_end(w["time"], tstop, f"rx_des {name}")
    return w


def prbs_streams(seq: np.ndarray, tstop: float) -> dict:
    """Each stream's bits from seq, changing TQ after each rising edge of its sampler clock."""
    nk = int(tstop / T12) + 2
    return {st: ([sample_time(st, k) + TQ for k in range(nk)], [int(b) for b in stream_bits(seq, st)[:nk]])
            for st in STREAMS}


def captured(st: str, c: float) -> int:
    """Index of the stream's bit that a capture edge at c takes when the stream changes TQ after its
    clock: the bit whose 80 ps lies around c."""
    return int(round((c - TQ - T12 / 2 - T0 - OFFSET[st]) / T12))


def stage1_check(w: dict, bits: dict[str, np.ndarray], vh: float, t_from: float, t_to: float) -> dict:
    """Each first 1:2's qa and qb, read 110 ps after every rising edge of its clock after t_from,
    and before t_to, against the bits its falling and rising edges take. Returns {stream: [(k, right), ...]}, k the
    stream bit index of each capture."""
    t = w["time"]
    out = {}
    for st in STREAMS:
        rises = crossings(t, w[f"v({C6[st]})"], vh, True)
        rises = rises[(rises > t_from) & (rises < min(t_to, t[-1]) - 160e-12)]
        if len(rises) < 4:
            raise spice.SimError(f"{st}: its 6.25 GHz clock has {len(rises)} rising edges to check")
        res = []
        for r in rises:
            ts = np.array([r + 110e-12])
            for c, node in zip((r - T12, r), STAGE1[st]):     # qa from the falling edge, qb the rising
                k = captured(st, c)
                got = int(sample(t, w[f"v({node})"], ts)[0] > vh)
                res.append((k, got == int(bits[st][k])))
        out[st] = res
    return out


def window(t: np.ndarray, w: dict, clock_node: str, nodes: list[str], vh: float, t_from: float, t_to: float):
    """Least time from an input transition to the next clock edge (setup) and from a clock edge to
    the next input transition (hold), over both edges of the clock."""
    edges = crossings(t, w[f"v({clock_node})"], vh)
    edges = edges[(edges > t_from) & (edges < t_to)]
    setup, hold = np.inf, np.inf
    for node in nodes:
        tr = crossings(t, w[f"v({node})"], vh)
        tr = tr[(tr > t_from - 400e-12) & (tr < t_to + 400e-12)]
        for e in edges:
            before, after = tr[tr <= e], tr[tr > e]
            if len(before):
                setup = min(setup, e - before[-1])
            if len(after):
                hold = min(hold, after[0] - e)
    if not np.isfinite(setup) or not np.isfinite(hold):
        raise spice.SimError(f"no transitions around {clock_node}")
    return setup, hold


def main_run(corner: str, vdd: float, seq: np.ndarray) -> tuple[dict, list[str]]:
    fails: list[str] = []
    r: dict = {}
    vh = SOUT * vdd
    rst_on = TPOR + FILL + (WORDS + 0.5) * T1G + 60e-12   # after the last checked word is read
    tstop = rst_on + RST_HOLD
    outs = [f"q{i}" for i in range(16)] + [f"e{i}" for i in range(16)]
    save = ([f"v({n})" for n in outs + ["ck1g56_rx", "ckword_rx", "xdes.x2d0a.ck_i", "xdes.x3d0aa.ck_i",
                                         "ckd", "cke", "ckd_b", "cke_b"]]
            + [f"v({C6[s]})" for s in STREAMS] + [f"v({n})" for s in STREAMS for n in STAGE1[s]]
            + [f"v({n})" for n in STAGE2]
            + ["i(vdes)"] + [f"i(vi{CLOCK[s]})" for s in STREAMS])
    w = simulate(corner, "main", prbs_streams(seq, tstop), tstop, rst_on, save)
    t = w["time"]
    bits = {st: stream_bits(seq, st) for st in STREAMS}

    # ck1g56_rx and ckword_rx, through rst
    l_r = crossings(t, w["v(ck1g56_rx)"], vh, True)
    l_f = crossings(t, w["v(ck1g56_rx)"], vh, False)
    w_r = crossings(t, w["v(ckword_rx)"], vh, True)
    w_all = crossings(t, w["v(ckword_rx)"], vh)
    late = TPOR + 1.0e-9
    per = np.diff(l_r[l_r > late])
    perw = np.diff(w_all[w_all > late])
    if len(per) < 3 or np.max(np.abs(per - T1G)) > 2e-12:
        fails.append("ck1g56_rx: not 640 ps periods" + (f" ({per.min() * 1e12:.1f}..{per.max() * 1e12:.1f} ps)"
                                                        if len(per) else ""))
    if len(perw) < 3 or np.max(np.abs(perw - T1G)) > 2e-12:
        fails.append("ckword_rx: not 640 ps half periods")
    if not np.any((l_r > rst_on + 100e-12) & (l_r < rst_on + T1G + 100e-12)) \
            or not np.any((w_all > rst_on + 100e-12) & (w_all < rst_on + T1G + 100e-12)):
        fails.append("ck1g56_rx or ckword_rx stopped under rst")
    dw = [e - l_f[l_f < e][-1] for e in w_all[w_all > late] if np.any(l_f < e)]
    r["ckword_delay"] = np.array(dw) if dw else np.array([np.nan])
    if not dw or max(dw) > 100e-12:
        fails.append("ckword_rx edges do not follow ck1g56_rx falling edges within 100 ps")

    # words, read mid-period
    launches = l_r[(l_r > TPOR + FILL) & (l_r + T1G / 2 < rst_on)][:WORDS]
    if len(launches) < WORDS:
        fails.append(f"only {len(launches)} words to check")
    if len(launches) == 0:
        raise spice.SimError("no word launched")
    got = np.array([[int(v > vh) for v in sample(t, w[f"v({n})"], launches + T1G / 2)] for n in outs]).T
    # q0 of a word is data bit n0, seq[2 n0], sampled at T0 + 40 ps x n0. Every n0 up to 8 words
    # before the first launch is tried; the fewest errors win.
    best = None
    n_last = int((launches[0] - T0) / 40e-12)
    for n0 in range(max(0, n_last - 128), n_last + 1):
        errs = 0
        for wi in range(len(launches)):
            base = n0 + 16 * wi
            want = np.array([seq[2 * (base + i)] for i in range(16)] + [seq[2 * (base + i) + 1] for i in range(16)])
            errs += int(np.sum(got[wi] != want))
        if best is None or errs < best[1]:
            best = (n0, errs)
    n0, errs = best
    r["bits"] = got.size
    r["errors"] = errs
    r["n0"] = n0
    if errs:
        fails.append(f"{errs} of {got.size} bits wrong at the best alignment")
    if n0 % 2:
        fails.append("q0 carries a D1 bit, not a D0 bit")
    q0_out = T0 + 40e-12 * n0 + TQ
    e15_out = T0 + 40e-12 * (n0 + 15) + 20e-12 + TQ
    r["lat_q0"] = (launches[0] - q0_out) / T1G
    r["lat_e15"] = (launches[0] - e15_out) / T1G
    edges_between = int(np.sum((l_r > q0_out) & (l_r <= launches[0] + 1e-12)))
    r["launch_edges"] = edges_between
    if edges_between != LAUNCH_EDGES:
        fails.append(f"q0 launched on ck1g56 rising edge {edges_between} after its sampler output, "
                     f"stated {LAUNCH_EDGES}")

    # launch by ck1g56_rx rising
    dl = []
    for n in outs:
        for x in crossings(t, w[f"v({n})"], vh):
            if x < TPOR + FILL - T1G or x > rst_on:
                continue
            k = np.searchsorted(l_r, x) - 1
            if k < 0 or x - l_r[k] > T1G / 2:
                fails.append(f"{n}: a transition at {x * 1e12:.0f} ps is not launched by ck1g56_rx rising")
                break
            dl.append(x - l_r[k])
    r["launch"] = np.array(dl) if dl else np.array([np.nan])

    # rst clears every output
    r["high_at_rst"] = int(sum(w[f"v({n})"][np.searchsorted(t, rst_on)] > vh for n in outs))
    m = t > rst_on + RST_WAIT
    hi = max(w[f"v({n})"][m].max() for n in outs)
    r["rst_high_v"] = hi
    if hi > 0.1 * vdd:
        fails.append(f"rst: an output at {hi:.3f} V {RST_WAIT * 1e12:.0f} ps after rst")
    if r["high_at_rst"] == 0:
        fails.append("rst: no output was high when rst rose, so clearing is not shown")

    # first 1:2
    s1 = stage1_check(w, bits, vh, TPOR + SETTLE, rst_on)
    r["stage1"] = {st: (sum(not ok for _, ok in v), len(v)) for st, v in s1.items()}
    for st, (e, n) in r["stage1"].items():
        if e:
            fails.append(f"first 1:2 of {st}: {e} of {n} wrong")
    # second and third 1:2 windows, against the latch clock (ck_i) of one cell each
    r["win2"] = window(t, w, "xdes.x2d0a.ck_i", [n for s in STREAMS for n in STAGE1[s]], vh, TPOR + 0.8e-9, rst_on)
    r["win3"] = window(t, w, "xdes.x3d0aa.ck_i", STAGE2, vh, TPOR + 1.0e-9, rst_on)
    # order of the 6.25 GHz clocks
    rises = {st: crossings(t, w[f"v({C6[st]})"], vh, True) for st in STREAMS}
    rises = {st: v[v > TPOR + 0.6e-9] for st, v in rises.items()}
    r0 = rises["d0"][0]
    r["c6_order"] = {}
    for st in STREAMS:
        off = float(((rises[st][0] - r0) % 160e-12))
        r["c6_order"][st] = off
        if abs(off - OFFSET[st]) > 10e-12:
            fails.append(f"6.25 GHz clock of {st} rises {off * 1e12:.0f} ps after D0's (mod 160 ps), "
                         f"not {OFFSET[st] * 1e12:.0f} ps")
    # 6.25 GHz clock delays
    r["c6_delay"] = {}
    for st in STREAMS:
        mover = {"d0": "ckd_b", "e0": "cke_b", "d1": "ckd", "e1": "cke"}[st]
        ce = crossings(t, w[f"v({mover})"], vh, True)
        x = crossings(t, w[f"v({C6[st]})"], vh)
        x = x[x > TPOR + 0.5e-9]
        r["c6_delay"][st] = np.array([v - ce[ce < v][-1] for v in x])

    # sampler clock pin loads
    r["c_clk"] = {}
    for st in STREAMS:
        ck = CLOCK[st]
        edges = sample_time(st, 0) + T12 * np.arange(int(tstop / T12) + 1)
        edges = edges[(edges > TPOR + 1e-9) & (edges + T12 / 2 < rst_on)]
        i = w[f"i(vi{ck})"]
        q = [trapz(i[(t >= e - EDGE) & (t <= e + T12 / 4)], t[(t >= e - EDGE) & (t <= e + T12 / 4)])
             for e in edges]
        r["c_clk"][ck] = float(np.mean(q)) / vdd
    # supply current
    wr = w_r[(w_r > TPOR + 1e-9) & (w_r < rst_on)]
    if len(wr) < 2:
        fails.append("ckword_rx: fewer than two rising edges for the supply current")
        r["i_des"] = np.nan
    else:
        mm = (t >= wr[0]) & (t <= wr[-1])
        r["i_des"] = trapz(w["i(vdes)"][mm], t[mm]) / (wr[-1] - wr[0])
    return r, fails


def sweep(corner: str, vdd: float) -> tuple[dict, list[str], int]:
    """Capture margin of each first 1:2, on the level cut after it (first_only): each stream 0101..,
    its data shifted by one more STEP every two of its bits from SETTLE after por on. A side's margin
    is the last shift before the first wrong bit; no wrong bit within SWEEP_MAX leaves it undecided."""
    vh = SOUT * vdd
    save = [f"v({C6[s]})" for s in STREAMS] + [f"v({n})" for s in STREAMS for n in STAGE1[s]]
    k0 = int((TPOR + SETTLE - T0) / T12)              # first stream bit index that is shifted
    nsteps = int(round(SWEEP_MAX / STEP))
    nk = k0 + 2 * (nsteps + 2)
    tstop = T0 + nk * T12 + 2 * T12
    margin = {st: {} for st in STREAMS}
    fails: list[str] = []
    for sign, side in ((1, "late"), (-1, "early")):
        shift = {k: sign * STEP * max(0, (k - k0) // 2) for k in range(nk + 2)}
        streams, bits = {}, {}
        for st in STREAMS:
            b = [(k + (st in ("d1", "e1"))) % 2 for k in range(nk + 2)]
            bits[st] = np.array(b)
            streams[st] = ([sample_time(st, k) + TQ + shift[k] for k in range(nk + 2)], b)
        w = simulate(corner, f"sweep_{side}", streams, tstop, None, save, first=True)
        res = stage1_check(w, bits, vh, TPOR + SETTLE - T12, tstop)
        for st in STREAMS:
            # the data of capture k moved by shift[k] (a bit and its capture share k)
            # a late shift moves the start of bit k past its capture, an early one the start of bit k + 1
            wrong = [abs(shift[k] if sign > 0 else shift[k + 1]) for k, ok in res[st] if not ok and k >= k0]
            early_wrong = [k for k, ok in res[st] if not ok and k < k0]
            if early_wrong:
                fails.append(f"{st}: wrong bits before the sweep starts ({side} run)")
            if wrong:
                margin[st][side] = min(wrong) - STEP
            else:
                fails.append(f"{st}: no wrong bit within {SWEEP_MAX * 1e12:.0f} ps {side}: margin undecided")
            tested = max(abs(shift[k]) for k, _ in res[st])
            print(f"{corner}: {st} {side}: wrong from {min(wrong) * 1e12:.0f} ps" if wrong else
                  f"{corner}: {st} {side}: none wrong up to {tested * 1e12:.0f} ps", flush=True)
    return margin, fails, 2


def duty(corner: str, over: dict, tag: str) -> dict:
    """cml2cmos_12 from an ideal CML sine through the bias cell's nb_ck, DUTY_LOAD on each output."""
    hdr = spice.header(corner, **over) if over else spice.header()
    half = DUTY_SWING / 2
    d = (hdr + spice.cells() + f"""
Vdd vdd 0 {{vdd}}
Vref vref 0 {{vdd}}
Iref vref iref 100u
Xbias iref nb_ck nb_rt nb_pd nb_dac nb_dcc vref 0 bias
Vsup vdd vdds 0
Vp inp 0 sin({{vdd-{half}}} {half} 12.5g 0 0 0)
Vn inn 0 sin({{vdd-{half}}} {-half} 12.5g 0 0 0)
X1 inp inn y yb nb_ck vdds 0 cml2cmos_12
Cy y 0 {DUTY_LOAD:.3e}
Cyb yb 0 {DUTY_LOAD:.3e}
.tran 0.25p {DUTY_TSTOP:.4e} 0 0.25p
.control
set filetype=binary
run
write duty.raw v(y) v(yb) i(vsup)
.endc
.end
""")
    wd = spice.workdir(f"rx_des/{tag}")
    (wd / "duty.raw").unlink(missing_ok=True)
    spice.run(d, wd, "duty")
    w = spice.read_raw(wd / "duty.raw")
    t = w["time"]
    spice.require_end(t, DUTY_TSTOP, "cml2cmos_12 duty")
    vdd = float(spice.corner_params(corner, **over)["vdd"])
    res = {}
    for n in ("y", "yb"):
        v = w[f"v({n})"][t > DUTY_FROM]
        if v.max() < 0.95 * vdd or v.min() > 0.05 * vdd:
            raise spice.SimError(f"cml2cmos_12 {n}: not rail to rail ({v.min():.3f}..{v.max():.3f} V)")
        r = crossings(t, w[f"v({n})"], vdd / 2, True)
        f = crossings(t, w[f"v({n})"], vdd / 2, False)
        r = r[r > DUTY_FROM]
        f = f[f > r[0]] if len(r) else f[:0]
        k = min(len(r) - 1, len(f))
        if k < 5:
            raise spice.SimError(f"cml2cmos_12 {n}: {k} periods after {DUTY_FROM * 1e9:.1f} ns")
        res[n] = 100 * float(np.mean((f[:k] - r[:k]) / np.diff(r[:k + 1])))
    ry = crossings(t, w["v(y)"], vdd / 2, True)
    fyb = crossings(t, w["v(yb)"], vdd / 2, False)
    ry = ry[ry > DUTY_FROM]
    res["skew"] = float(np.mean([fyb[np.argmin(np.abs(fyb - x))] - x for x in ry]))
    m = t > DUTY_FROM
    res["i"] = trapz(w["i(vsup)"][m], t[m]) / (t[m][-1] - t[m][0])
    return res


def cpu() -> float:
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


def fmt(a: np.ndarray) -> str:
    return f"{a.min() * 1e12:.1f}..{a.max() * 1e12:.1f} ps"


def main() -> int:
    ap = argparse.ArgumentParser()
    ap.add_argument("corner", nargs="?", default=None)
    ap.add_argument("--no-sweep", action="store_true", help="skip the margin sweep (not a pass of it)")
    ap.add_argument("--no-duty", action="store_true", help="skip the cml2cmos_12 duty check (not a pass of it)")
    ap.add_argument("--no-main", action="store_true", help="skip the whole-tree run (not a pass of it)")
    a = ap.parse_args()
    if a.corner:
        os.environ["SPRTX_CORNER"] = a.corner
    corner = spice.corner_name()
    vdd = float(spice.corner_params(corner)["vdd"])
    start = cpu()
    fails: list[str] = []

    # ---- WIRE LOADS ----
    for cell in ("des_demux2", "cml2cmos_12"):
        n = check_wire_loads(spice.ROOT / f"cells/{cell}.sp", cell)
        print(f"wire loads: {n} nets of {cell} match their fin counts")

    # ---- DESERIALIZER ----
    if a.no_main:
        print("whole-tree run: not run (--no-main)")
        fails.append("whole-tree run not run")
    else:
        c0 = cpu()
        seq = prbs7(4 * (int((TPOR + FILL + (WORDS + 4) * T1G + RST_HOLD) / T12) + 8))
        r, f = main_run(corner, vdd, seq)
        fails += f
        print(f"corner {corner}, vdd {vdd} V; streams change {TQ * 1e12:.0f} ps after their clocks, "
              f"edges {EDGE * 1e12:.0f} ps; whole-tree run {cpu() - c0:.0f} CPU-s")
        spice.figure("des_bits_checked", r["bits"], "{:d}")
        spice.figure("des_bit_errors", r["errors"], "{:d}")
        spice.figure("des_rst_high_v", r["rst_high_v"], "{:.3f}")
        print(f"rst: {r['high_at_rst']} of 32 outputs high when it rose, all low {RST_WAIT * 1e12:.0f} ps later")
        print(f"bit order: q0..q15 = data bits n0..n0+15 in time, e_i between q_i and q_(i+1); "
              f"n0 = {r['n0']} ({'D0' if r['n0'] % 2 == 0 else 'D1'} bit)")
        spice.figure("des_launch_edges", r["launch_edges"], "{:d}")
        spice.figure("des_latency_q0_cycles", r["lat_q0"], "{:.3f}")
        spice.figure("des_latency_e15_cycles", r["lat_e15"], "{:.3f}")
        print(f"ck1g56_rx rising to q/e: {fmt(r['launch'])}; ck1g56_rx falling to ckword_rx: "
              f"{fmt(r['ckword_delay'])}")
        print("6.25 GHz clocks after D0's (mod 160 ps): "
              + ", ".join(f"{st} {v * 1e12:.1f} ps" for st, v in r["c6_order"].items()))
        for st in STREAMS:
            print(f"6.25 GHz clock of {st}: {fmt(r['c6_delay'][st])} after its sampler-clock edge; "
                  f"first 1:2 {r['stage1'][st][0]} of {r['stage1'][st][1]} wrong")
        print(f"second 1:2 inputs against its latches' clock: setup {r['win2'][0] * 1e12:.1f} ps, "
              f"hold {r['win2'][1] * 1e12:.1f} ps")
        print(f"third 1:2 inputs against its latches' clock: setup {r['win3'][0] * 1e12:.1f} ps, "
              f"hold {r['win3'][1] * 1e12:.1f} ps")
        spice.figure("des_join_setup_ps", r["win2"][0] * 1e12, "{:.1f}")
        spice.figure("des_join_hold_ps", r["win2"][1] * 1e12, "{:.1f}")
        print("sampler clock pins (charge per rising edge / vdd): "
              + ", ".join(f"{k} {v * 1e15:.2f} fF" for k, v in r["c_clk"].items()))
        spice.figure("des_supply_ua", r["i_des"] * 1e6, "{:.0f}")

    # ---- CAPTURE MARGIN OF THE FIRST 1:2 ----
    if a.no_sweep:
        print("margin sweep: not run (--no-sweep)")
        fails.append("margin sweep not run")
    else:
        c0 = cpu()
        margin, f, runs = sweep(corner, vdd)
        fails += f
        for st in STREAMS:
            for side in ("late", "early"):
                if side in margin[st]:
                    spice.figure(f"des_margin_{st}_{side}_ps", margin[st][side] * 1e12, "{:.0f}")
        done = [m[s] for m in margin.values() for s in m]
        if len(done) == 2 * len(STREAMS):
            spice.figure("des_capture_margin_ps", min(done) * 1e12, "{:.0f}")
        print(f"margin sweep: {runs} runs, {STEP * 1e12:.0f} ps steps, bound {SWEEP_MAX * 1e12:.0f} ps, "
              f"{cpu() - c0:.0f} CPU-s")

    # ---- CML2CMOS_12 DUTY ----
    if a.no_duty:
        print("cml2cmos_12 duty: not run (--no-duty)")
        fails.append("duty check not run")
    else:
        points = [(corner, {}, corner)]
        if corner == "ss":
            points.append(("ss", {"rfac": 0.85, "cfac": 0.90}, "ss_rc"))
        for c, over, tag in points:
            d = duty(c, over, tag)
            for n in ("y", "yb"):
                spice.figure(f"c2c12_{tag}_duty_{n}_pct", d[n], "{:.2f}")
                if abs(d[n] - 50) > DUTY_LIMIT:
                    fails.append(f"cml2cmos_12 {tag}: {n} duty {d[n]:.2f} % beyond 50 +- {DUTY_LIMIT} %")
            spice.figure(f"c2c12_{tag}_skew_ps", d["skew"] * 1e12, "{:.2f}")
            spice.figure(f"c2c12_{tag}_supply_ua", d["i"] * 1e6, "{:.0f}")

    spice.figure("cpu_s", cpu() - start, "{:.1f}")
    for f in fails:
        print(f"FAIL {corner}: {f}")
    print("rx_des: " + ("PASS" if not fails else f"{len(fails)} failed check(s)"))
    return 1 if fails else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except spice.SimError as e:
        print(f"FAIL: {e}", file=sys.stderr)
        sys.exit(1)
