"""lane: the whole sprtx transistor lane at one corner, PRBS7 through the channel to the far end.

Run by signoff as a command bench (every leaf cell listed in `cell`), or by hand:
    python3 bench/lane.py [--corner tt] [--channel ch14] [--behav ser_mux2,...] [--plot docs/eye_tt.png]

What it does, in order (benches share nothing, so each step is simulated here):
 1. the channel's insertion loss at 12.5 GHz from an .ac run of the channel subcircuit;
 2. a short clock-only run (bias, 12.5 GHz path, dividers, package, decap) to find the ck1g56 rising
    edges after por, so that the bench can launch d[15:0] on them as the logic does;
 3. the lane: package 0.3 nH + 0.1 ohm per rail, 12.5 GHz clock through 50 ohm at 45 % duty with a
    fixed dcc code, 100 uA iref, por and dp_rst from the bench, PRBS7 32-bit words from the reference
    generator folded lower half first into d[15:0], launched LAUNCH_PS after ck1g56 rising, a fixed
    tap preset, the channel, 150 fF and 50 ohm per side to 0.70 V at the far end;
 4. bits decided at the far end and compared with the transmitted sequence (latency by correlation,
    only bits after lock count; no lock, all-zero or a short run fails: design review R6), the eye,
    droop, energy from every supply (the far-end termination's too) and each block's supply current.
The model part (model_agreement) comes with the peak-distortion model and is pending.
"""
from __future__ import annotations

import argparse
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent / "channel"))
import spice  # noqa: E402
import measure  # noqa: E402
import channel  # noqa: E402

UI = 40e-12
RATE = 25e9
WORD16 = 16 * UI                      # one ck1g56 period, 640 ps

# Fixed tap preset (training by the logic is pending: lane_training). Chosen by the short
# driver-and-channel sweep `python3 bench/preset_sweep.py ch14` (ideal current driver, pads, channel
# and far end in ngspice; every code scored by peak distortion with the tail current <= 10.5 mA).
# Its run of 2026-12-19 ranked main 43 / pre 5 / post 25 first: 52.7 mV worst-case eye at 10.48 mA,
# from 1 mA pulse cursors -1: 0.85, 0: 9.78, +1: 4.41, +2: 1.98, +3: 1.16 mV.
PRESET = {"main": 43, "pre": 5, "post": 25}
DCC_CODE = 34                         # fixed duty code until the duty loop exists (pending): the
                                      # code that bench/unit/clk_front.py bisected to 50 % at tt
LAUNCH_PS = 120                       # ck1g56 rising to d, inside the 16:8 stage's window
CKIN_DUTY = 0.45                      # the bench's clock duty (the specification's 45 % input)
WORDS32 = 5                           # 32-bit PRBS7 words sent: 160 bits (a PRBS7 period and more)
POR_END = 0.40e-9                     # por high until then, released for good (design review R1)
DPRST_END = 0.90e-9                   # dp_rst released after the clocks run
LEVELS = ("clk_front", "div_chain", "ser16to2", "retimer", "tx_out", "tx_lane")
BLOCKS = {"ck": "12.5 GHz clock", "div": "dividers", "ser": "16:2 tree", "rt": "retimer",
          "out": "predrivers + output stage", "bia": "bias"}
BUDGET_MA = {"ck": 9.0, "div": None, "ser": None, "rt": 3.0, "out": 18.5, "bia": 0.5}
BEHAV = Path(__file__).resolve().parent / "behav" / "cells.sp"


def bits_to_code(value: int, n: int) -> list[int]:
    return [(value >> i) & 1 for i in range(n)]


def swap_behavioural(net: str, names: list[str]) -> str:
    """Replace the named leaf cells by their behavioural stand-ins (lane closure only)."""
    if not names:
        return net
    for n in names:
        pat = re.compile(rf"^\.subckt\s+{n}\b.*?^\.ends[^\n]*\n", re.S | re.M | re.I)
        net, k = pat.subn("", net)
        if k != 1:
            raise spice.SimError(f"--behav {n}: cell not found once in the netlist")
    text = BEHAV.read_text()
    keep = [".model bsw sw vt=0 vh=0 ron=100 roff=1e12\n"]
    for n in names:
        m = re.search(rf"^\.subckt\s+{n}\b.*?^\.ends[^\n]*\n", text, re.S | re.M)
        if not m:
            raise spice.SimError(f"--behav {n}: no behavioural stand-in")
        keep.append(m.group(0))
    return net + "\n" + "".join(keep)


def supplies(vdd: float) -> str:
    return f"""
* package and bump, 0.3 nH + 0.1 ohm per rail
Vsup vdd_b 0 {vdd}
Lpv vdd_b vdd_p 0.3n
Rpv vdd_p vdd 0.1
Lps 0 vss_p 0.3n
Rps vss_p vss 0.1
* reference current from the bench's own supply
Vref vref_b 0 {vdd}
Iref vref_b iref 100u
"""


def clock_source(duty: float) -> str:
    """12.5 GHz through 50 ohm per side: each source swings 400 mV pk-pk about 0.5 V, so the pins see
    400 mVppd into the dcc's 50 ohm terminations; 25 ps trapezoid edges, close to a sine's slope."""
    per = 80e-12
    tr = 25e-12
    pw = duty * per - tr
    return f"""
* bench clock: 12.5 GHz, {duty*100:.0f} % duty, 400 mVppd at the pins, through 50 ohm per side
Vckp ckp_s 0 pulse(0.3 0.7 0 {tr} {tr} {pw} {per})
Vckn ckn_s 0 pulse(0.7 0.3 0 {tr} {tr} {pw} {per})
Rckp ckp_s ckin_p 50
Rckn ckn_s ckin_n 50
"""


def pwl_logic(name: str, node: str, times: list[float], levels: list[int], vdd: float,
              tr: float = 10e-12) -> str:
    """A CMOS input from the logic: a PWL source on die vss, low until its first launch, edges of tr."""
    pts = [(0.0, 0.0)]
    cur = 0
    for t, lv in zip(times, levels):
        if lv != cur:
            pts.append((t, cur * vdd))
            pts.append((t + tr, lv * vdd))
            cur = lv
    body = " ".join(f"{t:.4e} {v:.4g}" for t, v in pts)
    return f"V{name} {node} vss pwl({body})\n"


def static(node: str, level: int) -> str:
    return f"V{node} {node} vss {{vdd*{level}}}\n" if level else f"V{node} {node} vss 0\n"


def code_lines(p: dict) -> str:
    out = []
    for i, b in enumerate(bits_to_code(p["main"], 6)):
        out.append(static(f"main{i}", b))
    for i, b in enumerate(bits_to_code(p["pre"], 4)):
        out.append(static(f"pre{i}", b))
    for i, b in enumerate(bits_to_code(p["post"], 5)):
        out.append(static(f"post{i}", b))
    for i, b in enumerate(bits_to_code(DCC_CODE & 0x7F, 7)):
        out.append(static(f"dcc{i}", b))
    return "".join(out)


def clock_prerun(hdr: str, net: str, vdd: float, wd: Path) -> np.ndarray:
    """ck1g56 rising edges of the lane's own divider chain after por (clock path only)."""
    tstop = 4.0e-9
    deck = (f"* lane clock pre-run\n{hdr}\n{net}\n{spice.levels('clk_front', 'div_chain')}"
            f"{supplies(vdd)}{clock_source(CKIN_DUTY)}"
            f"Xbias iref nb_ck nb_rt nb_pd nb_dac nb_dcc vdd vss bias\n"
            f"Xck ckin_p ckin_n dcc0 dcc1 dcc2 dcc3 dcc4 dcc5 dcc6 nb_ck ck12p ck12n ckd_p ckd_n vdd vss clk_front\n"
            f"Xdiv ckd_p ckd_n por nb_ck ck6 ck6b ck3 ck3b ck1g56 ck1g56b ckword ckwordb vdd vss div_chain\n"
            f"Xdec vdd vss decap\n"
            + "".join(static(f"dcc{i}", b) for i, b in enumerate(bits_to_code(DCC_CODE & 0x7F, 7)))
            + f"Vpor por vss pwl(0 {vdd} {POR_END:.4e} {vdd} {POR_END + 10e-12:.4e} 0)\n"
            f".option rshunt=1e9\n.tran 1p {tstop:.4e} 0 1p\n.control\nsave v(ck1g56) v(vss)\nrun\n"
            f"write clk.raw v(ck1g56) v(vss)\n.endc\n.end\n")
    spice.run(deck, wd, "clk")
    w = spice.read_raw(wd / "clk.raw")
    t = w["time"]
    spice.require_end(t, tstop, "clock pre-run")
    v = w["v(ck1g56)"] - w["v(vss)"]
    rise, _ = measure.crossings(t, v, vdd / 2)
    rise = rise[rise > POR_END]
    if len(rise) < 3:
        raise spice.SimError(f"clock pre-run: ck1g56 has {len(rise)} rising edges after por")
    per = np.diff(rise)
    if np.max(np.abs(per - WORD16)) > 5e-12:
        raise spice.SimError(f"clock pre-run: ck1g56 period {per} is not 640 ps")
    return rise


def plot_eye(t, vd, te0, nui, phase, path, title):
    """The far-end eye over two UIs around the decision phase (small PNG for docs/)."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(5, 3.2), dpi=90)
    x = np.linspace(-UI, UI, 161)
    for k in range(nui):
        ax.plot(x * 1e12, np.interp(te0 + k * UI + phase + x, t, vd) * 1e3, color="C0", lw=0.5,
                alpha=0.4)
    ax.set_xlabel("time from decision point (ps)")
    ax.set_ylabel("far-end differential (mV)")
    ax.set_title(title, fontsize=9)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default=None)
    ap.add_argument("--channel", default="ch14")
    ap.add_argument("--behav", default="", help="leaf cells to replace by behavioural stand-ins")
    ap.add_argument("--words", type=int, default=WORDS32)
    ap.add_argument("--wire", type=float, default=None, help="every wire load times this (by hand)")
    ap.add_argument("--plot", default=None, help="write the far-end eye to this PNG")
    a = ap.parse_args()
    if a.corner:
        spice.os.environ.setdefault("SPRTX_CORNER", a.corner)
    over = {} if a.wire is None else {"wire": a.wire}
    corner = spice.corner_params(a.corner, **over)
    vdd = float(corner["vdd"])
    hdr = spice.header(a.corner, **over)
    net = swap_behavioural(spice.cells(), [n for n in a.behav.split(",") if n])
    wd = spice.workdir(f"lane_{a.channel}_{a.corner or spice.corner_name()}"
                       + (f"_wire{a.wire:g}" if a.wire is not None else ""))

    # 1. the channel
    loss = channel.loss_db(a.channel, 12.5e9, wd=wd)
    spice.figure("channel_loss_db", loss, "{:.3f}")

    # 2. ck1g56 edges
    rise = clock_prerun(hdr, net, vdd, wd)
    t_first = rise[rise > DPRST_END][0]
    per = WORD16

    # 3. the data: 32-bit PRBS7 words, folded lower half first to 16 bits on ck1g56
    nbits = 32 * a.words
    sent = measure.prbs7(nbits)
    words32 = [int("".join(str(b) for b in sent[32 * w:32 * w + 32][::-1]), 2) for w in range(a.words)]
    words16 = []
    for w in words32:
        words16 += [w & 0xFFFF, (w >> 16) & 0xFFFF]     # the fold: lower half first
    launch = [t_first + k * per + LAUNCH_PS * 1e-12 for k in range(len(words16))]
    dlines = "".join(
        pwl_logic(f"d{i}", f"d{i}", launch, [(w >> i) & 1 for w in words16], vdd) for i in range(16))
    t_data_end = launch[-1] + per
    tstop = float(f"{t_data_end + 1.8e-9:.4e}")   # as written in the deck
    stim = (supplies(vdd) + clock_source(CKIN_DUTY) + code_lines(PRESET) + dlines
            + f"Vpor por vss pwl(0 {vdd} {POR_END:.4e} {vdd} {POR_END + 10e-12:.4e} 0)\n"
            + f"Vdprst dp_rst vss pwl(0 {vdd} {DPRST_END:.4e} {vdd} {DPRST_END + 10e-12:.4e} 0)\n")
    far = f"""
* channel, one per side, then the far end: 150 fF of pad and ESD, 50 ohm per side to 0.70 V
{channel.include(a.channel).strip()}
Xchp txp rxp {a.channel}
Xchn txn rxn {a.channel}
Cfp rxp 0 150f
Cfn rxn 0 150f
Vterm vterm 0 0.70
Rfp rxp vterm 50
Rfn rxn vterm 50
"""
    lane = ("Xlane d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 ck1g56 ckword ckin_p ckin_n iref por "
            "dp_rst main0 main1 main2 main3 main4 main5 pre0 pre1 pre2 pre3 post0 post1 post2 post3 post4 "
            "dcc0 dcc1 dcc2 dcc3 dcc4 dcc5 dcc6 txp txn vdd vss tx_lane\n")
    sense = " ".join(f"i(v.xlane.v{b})" for b in BLOCKS)
    vecs = f"v(rxp) v(rxn) v(txp) v(txn) v(vdd) v(vss) v(ck1g56) v(ckword) i(vsup) i(vterm) i(vref) {sense}"
    deck = (f"* sprtx lane, {a.channel}\n{hdr}\n{net}\n{spice.levels(*LEVELS)}{stim}{lane}{far}"
            f".option rshunt=1e9\n.tran 1p {tstop:.4e} 0 2p\n.control\nsave {vecs}\nrun\nwrite lane.raw {vecs}\n.endc\n.end\n")
    deck = deck.replace(".tran", spice.nodesets(deck, wd, "lane_op") + ".tran", 1)
    spice.run(deck, wd, "lane")
    w = spice.read_raw(wd / "lane.raw")
    t = w["time"]
    spice.require_end(t, tstop, "lane")

    # 4. figures: bits decided at the far end against the transmitted sequence (R6)
    vd = w["v(rxp)"] - w["v(rxn)"]
    t0 = t_first + 0.5e-9            # decisions start inside the serializer and channel latency
    n = int((t_data_end + 1.6e-9 - t0) / UI)
    phase, chk = measure.find_phase(t, vd, UI, t0, n, sent, tstop=tstop)
    spice.figure("bit_errors", chk.errors, "{:d}")
    spice.figure("bits_checked", chk.bits_checked, "{:d}")
    spice.figure("latency_ui", chk.latency, "{:d}")
    # the eye over the UIs that carry sent bits
    k0 = max(chk.latency, 0)
    k1 = min(n, chk.latency + len(sent))
    lab = measure.labels(sent, chk.latency - k0, k1 - k0)
    te0 = t0 + k0 * UI
    eye = measure.eye(t, vd, UI, te0, te0 + (k1 - k0) * UI, lab, centre=phase, tstop=tstop)
    spice.figure("eye_height_mv", eye.height * 1e3, "{:.2f}")
    spice.figure("eye_width_ui", eye.width, "{:.3f}")
    w0, w1 = launch[0] + 1.0e-9, t_data_end
    win = (t >= w0) & (t <= w1)
    spice.figure("droop_mv", measure.droop(t, w["v(vdd)"] - w["v(vss)"], w0, w1), "{:.2f}")
    dur = t[win][-1] - t[win][0]
    mean = {k: -np.trapezoid(w[k][win], t[win]) / dur for k in ("i(vsup)", "i(vterm)", "i(vref)")}
    power = mean["i(vsup)"] * vdd + mean["i(vterm)"] * 0.70 + mean["i(vref)"] * vdd
    spice.figure("power_mw", power * 1e3, "{:.3f}")
    spice.figure("energy_pj", power / RATE * 1e12, "{:.4f}")
    for b in BLOCKS:
        spice.figure(f"i_{b}_ma", np.trapezoid(w[f"i(v.xlane.v{b})"][win], t[win]) / dur * 1e3, "{:.3f}")
    spice.figure("i_term_ma", mean["i(vterm)"] * 1e3, "{:.3f}")
    if a.plot:
        plot_eye(t, vd, te0, k1 - k0, phase, a.plot,
                 f"far-end eye, {a.channel}, {a.corner or spice.corner_name()}, "
                 f"{chk.bits_checked} bits checked")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimError, measure.MeasureError) as e:
        print(f"lane: FAILED: {e}", file=sys.stderr)
        sys.exit(1)
