"""lane: the whole transistor lane at one corner, trained on its own model, PRBS7 through the channel.

Prints bit_errors and bits_checked, eye_height_mv and eye_width_ui at the far end, channel_loss_db
(at 12.5 GHz), droop_mv (peak to peak), energy_pj (pJ/bit) and model_error_pct (%), with the trained
codes, each block's current and the decap's area. --far-end rx puts the receiver slice at the far
end and adds its figures: rx_bit_errors, rx_bits_checked, rx_eye_height_mv, rx_eye_width_ui,
rx_phase_margin_ui (with rx_d0_from_centre_ui and rx_d1_from_centre_ui), rx_energy_pj,
rx_model_error_pct, cdr_lock_failures and cdr_slips.

    python3 bench/lane.py [--corner tt] [--channel ch14|ch17] [--far-end ideal|rx] [--plot FILE.png]
"""
from __future__ import annotations

import argparse
import json
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent / "channel"))
import spice  # noqa: E402
import stimuli  # noqa: E402
from stimuli import UI, WORD16, POR_END, DPRST_END, LAUNCH_PS, CKIN_DUTY  # noqa: E402
import measure  # noqa: E402
import channel  # noqa: E402
import train  # noqa: E402
import rxlane  # noqa: E402


def _bench_module(name: str):
    """A bench script imported by path (bench/model.py would shadow the model/ package by name)."""
    import importlib.util
    spec = importlib.util.spec_from_file_location(f"sprtx_{name}_bench",
                                                  Path(__file__).resolve().parent / f"{name}.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod

RATE = 25e9

WORDS32 = 5                           # 32-bit PRBS7 words sent: 160 bits (a PRBS7 period and more)
DIE_LATENCY = 1.0e-9                  # the run ends this long after the last word plus the channel's
                                      # delay: the die's own latency from a word's launch to its first
                                      # bit at the far end, less the channel (0.70 ns at tt, lane17 run
                                      # of 2026-12-20), half a UI of eye fold, DECIDE_BEFORE_END and
                                      # about 2 UI to spare (with 0.9 ns that run had none: spare_ui 0)
RX_LATENCY = 1.2e-9                   # with the receiver as the far end the run ends this much later:
                                      # the deserializer's 1.4 ck1g56 periods from the samplers to
                                      # q[15:0] and a word's read; with 1.5 ns its last word was read
                                      # 0.69 to 0.74 ns before the run's end at tt, ss, ff and ss_rc
                                      # (CI run of 98cb197), so 1.2 ns leaves about 0.4 ns, ten bits
                                      # of the receiver's latency (74 to 75 bits); every figure of
                                      # that run read the same with its last 0.3 ns cut off
RX_PHASE = 0.0                        # the receiver's I against the transmitter's bench clock, s
DECIDE_BEFORE_END = 0.2e-9            # the last decision this long before the run's end
SENT_FROM = 0                         # the first sent bit that the lane's start-up lets through, at
                                      # either far end: every bit from it on is counted
# the transient's step control: at most 2 ps a step, truncation error at trtol 3 (ngspice's default 7)
# With the clock sources' breakpoints gone (stimuli.trapezoid_b) the default let the far-end eye at
# ss fall 1.2 mV below a 1 ps run; trtol 3 holds it within 0.3 mV at the same 6000 points, where 3 or
# 4 ps steps lose 0.7 to 1.2 mV whatever trtol (trial runs on the decks of e343d16, 2026-12-22).
TRAN = ".option trtol=3\n.tran 1p {tstop:.4e} 0 2p\n"
DECAP_DENSITY = 10e-15                # on-die decoupling, F per um2: 10 fF/um2 (architecture, Leaf blocks)
LEVELS = ("clk_front", "div_chain", "ser16to2", "retimer", "tx_out", "tx_lane")
RX_LEVELS = ("rx_clk", "rx_des", "rx_lane")
BLOCKS = {"ck": "12.5 GHz clock", "div": "dividers", "ser": "16:2 tree", "rt": "retimer",
          "out": "predrivers + output stage", "bia": "bias"}
BUDGET_MA = {"ck": 9.0, "div": None, "ser": None, "rt": 3.0, "out": 18.5, "bia": 0.5}
BEHAV = Path(__file__).resolve().parent / "behav" / "cells.sp"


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


def clock_prerun(hdr: str, net: str, vdd: float, wd: Path, dcc: int) -> tuple[np.ndarray, str]:
    """ck1g56 rising edges of the lane's own divider chain after por (clock path only; at most 2 ps
    a step, as the lane's own run), by launch_edges()."""
    tstop = 4.0e-9
    deck = (f"* lane clock pre-run\n{hdr}\n{net}\n{spice.levels('clk_front', 'div_chain')}"
            f"{stimuli.supplies(vdd)}{stimuli.clock_source(CKIN_DUTY, breaks=False)}"
            f"Xbias iref nb_ck nb_rt nb_pd nb_dac nb_dcc vdd vss bias\n"
            + stimuli.clk_front()
            + f"Xdiv ckd_p ckd_n por nb_rt ck6 ck6b ck3 ck3b ck1g56 ck1g56b ckword ckwordb vdd vss div_chain\n"
            f"Xdec vdd vss decap\n"
            + stimuli.dcc_lines(dcc) + stimuli.por_source(vdd)
            + ".option rshunt=1e9\n" + TRAN.format(tstop=tstop) + ".control\nsave v(ck1g56) v(vss)\nrun\n"
            f"write clk.raw v(ck1g56) v(vss)\n.endc\n.end\n")
    spice.run(deck, wd, "clk")
    w = spice.read_raw(wd / "clk.raw")
    t = w["time"]
    spice.require_end(t, tstop, "clock pre-run")
    return launch_edges(t, w["v(ck1g56)"] - w["v(vss)"], vdd)


def launch_edges(t, v, vdd: float) -> tuple[np.ndarray, str]:
    """ck1g56 rising edges after por and "", or, where ck1g56 does not run at 640 ps, a grid of edges
    every 640 ps from one period after dp_rst's release and the reason: the lane then launches its
    words on that grid and its figures show what its own clock does. A waveform that cannot be read
    raises."""
    try:
        return measure.clock_edges(t, v, vdd / 2, POR_END, WORD16, 5e-12, 3, what="ck1g56"), ""
    except measure.NoClock as e:
        return DPRST_END + WORD16 * np.arange(1, 4), str(e)


def prbs7_words(n: int) -> list[int]:
    """n 16-bit words of PRBS7, bit 0 first in time: what the lane sends when training gives none."""
    b = measure.prbs7(16 * n)
    return [int(sum(int(x) << i for i, x in enumerate(b[16 * k:16 * k + 16]))) for k in range(n)]


def far_end(t, vd, t0: float, n: int, sent, tstop: float) -> dict:
    """Bits decided at the far end against the transmitted sequence (R6) and the eye over the UIs
    that carry them. Decisions that lock to the sent sequence at no phase (a dead, stuck or
    scrambled lane) give a closed eye: height 0, width 0, every sent bit an error and none checked.
    Otherwise every sent bit from SENT_FROM on that the decisions hold is checked. Keys: errors,
    checked, latency and spare (None without lock), height (V), width (UI), phase, k0, k1 (the UIs
    of the eye) and why (the reason there was no lock, else "")."""
    try:
        phase, chk = measure.find_phase(t, vd, UI, t0, n, sent, tstop=tstop, start=SENT_FROM)
    except measure.NoLock as e:
        return dict(errors=len(sent), checked=0, latency=None, spare=None, height=0.0,
                    width=0.0, phase=UI / 2, k0=0, k1=min(n, len(sent)), why=str(e))
    k0 = max(chk.latency, 0)
    k1 = min(n, chk.latency + len(sent))
    lab = measure.labels(sent, chk.latency - k0, k1 - k0)
    te0 = t0 + k0 * UI
    eye = measure.eye(t, vd, UI, te0, te0 + (k1 - k0) * UI, lab, centre=phase, tstop=tstop)
    # decisions left after the last sent bit: the window's spare at the end (negative: bits lost)
    return dict(errors=chk.errors, checked=chk.bits_checked, latency=chk.latency,
                spare=n - (chk.latency + len(sent)), height=eye.height, width=eye.width,
                phase=phase, k0=k0, k1=k1, why="")


def model_eye_mv(mdl, sent, preset: dict, n: int) -> float | None:
    """The model's eye of the same pattern, codes and UIs, in mV; None (a closed eye) where there is
    no model (its output stage does not switch) or the model's decisions never lock."""
    if mdl is None:
        return None
    try:
        return float(mdl.pattern_eye(sent, **preset, n=n)["height_mv"])
    except measure.NoLock:
        return None


def model_error_pct(model_mv: float | None, lane_mv: float) -> float:
    """The model's eye height against the transistors', in % of the transistor eye. A closed
    transistor eye (height <= 0) leaves nothing to agree with: 100 % whatever the model reads. A
    closed model eye (None) counts as 0 mV: 100 % against an open transistor eye."""
    if lane_mv <= 0:
        return 100.0
    return abs((model_mv or 0.0) - lane_mv) / lane_mv * 100


def channel_delay(name: str, wd: Path) -> float:
    """The channel's delay in s, from a run: the peak of its one-UI pulse response between 50 ohm
    ports (bench/channel/channel.py, an ngspice transient), less the centre of the source pulse:
    about 0.92 ns for ch14 and 1.13 ns for ch17."""
    t0, tr = 20e-12, 2e-12
    t, p = channel.pulse_response(name, ui=UI, tr=tr, t0=t0, tstop=channel.line_delay(name) + 1.5e-9,
                                  wd=wd)
    c = channel.cursors(t, p, ui=UI)
    delay = c["t_peak"] - (t0 + (tr + UI) / 2)
    if not (np.isfinite(delay) and 0 < delay < t[-1] - 2 * UI and c["peak"] > 0):
        raise spice.SimError(f"{name}: no pulse-response peak inside the run (peak at "
                             f"{c['t_peak'] * 1e12:.1f} ps, {c['peak']:.4g})")
    return float(delay)


def plot_eye(t, vd, te0, nui, phase, path, title):
    """The far-end eye over two UIs around the decision phase (small PNG for doc/)."""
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


def decap_area_um2(net: str) -> float:
    """Area of the decap cell's capacitor at 10 fF/um2, from the netlist the lane runs (L2)."""
    m = re.search(r"^\.subckt\s+decap\b(.*?)^\.ends", net, re.S | re.M | re.I)
    if not m:
        raise spice.SimError("decap: no .subckt decap in the netlist")
    caps = re.findall(r"^C\w*\s+\S+\s+\S+\s+\{\s*([0-9.eE+-]+)\s*([a-zA-Z]*)\s*\*\s*cfac\s*\}",
                      m.group(1), re.M)
    if not caps:
        raise spice.SimError("decap: no capacitor of the form {C*cfac} in the cell")
    scale = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}
    total = 0.0
    for val, suf in caps:
        if suf.lower() not in scale:
            raise spice.SimError(f"decap: unit {suf!r} not read")
        total += float(val) * scale[suf.lower()]
    return total / DECAP_DENSITY


def plot_training(res: dict, path: str, title: str) -> None:
    """The tap search's scores per preset and the duty loop's code over time (small PNG)."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, (a1, a2) = plt.subplots(1, 2, figsize=(8, 3.0), dpi=90)
    tr = np.array(res["dcc_trace"], dtype=float)
    a1.step(tr[:, 0], tr[:, 1], where="post")
    a1.set_xlabel("time from power-up (ns)")
    a1.set_ylabel("dcc code")
    a1.set_title(f"duty loop: ends at {res['dcc']}", fontsize=9)
    a1.grid(alpha=0.3)
    sc = res["scores"]
    a2.bar(range(len(sc)), [r[4] / 10 for r in sc], color="C0")
    best = [i for i, r in enumerate(sc) if (r[1], r[2], r[3]) == (res["main"], res["pre"], res["post"])]
    for i in best:
        a2.bar([i], [sc[i][4] / 10], color="C3")
    a2.set_xlabel("score request (preset)")
    a2.set_ylabel("score: model eye height (mV)")
    a2.set_title(f"tap search: main {res['main']} pre {res['pre']} post {res['post']}", fontsize=9)
    a2.grid(alpha=0.3)
    fig.suptitle(title, fontsize=9)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def rx_nodesets(deck: str, far: str, ideal_far: str, hdr: str, net: str, vdd: float, codes: dict,
                wd: Path) -> str:
    """The whole lane's operating point from its two dies': gmin and source stepping fail on the
    lane with the receiver, so the transmitter's point is found with the ideal far end (the receiver's
    termination is the same at DC) and the receiver's with its pads held at the levels that gives.
    Both go in as .ic lines, which hold every node at its die's point while the lane's transient
    solves for the rest (branch currents, device nodes) and release it at t = 0; with KLU that holds
    (ngspice's default solver stepped gmin on the held deck for minutes and did not converge)."""
    tx = spice.nodesets(deck.replace(far, ideal_far, 1), wd, "lane_op_tx")
    lv = {}
    for ln in tx.splitlines():
        m = re.match(r"\.nodeset v\((rx[pn])\)\s*=\s*(\S+)", ln)
        if m:
            lv[m.group(1)] = float(m.group(2))
    if set(lv) != {"rxp", "rxn"}:
        raise spice.SimError("lane: the transmitter's operating point has no far-end pad levels")
    body = (f"* receiver alone, pads held\n{hdr}\n{net}\n{spice.levels(*RX_LEVELS)}"
            + rxlane.alone(vdd, codes, RX_PHASE, (lv["rxp"], lv["rxn"]))
            + ".option rshunt=1e9\n.tran 1p 1p\n.end\n")
    rxn = spice.nodesets(body, wd, "lane_op_rx", held=True)
    clocks = {f"xrx.{n}" for n in ("ckd", "ckd_b", "cke", "cke_b")}
    keep = []
    for ln in rxn.splitlines():
        m = re.match(r"\.nodeset v\((xrx\.[^)]+)\)", ln)
        if m and m.group(1) not in clocks:
            keep.append(ln.replace(".nodeset ", ".ic ", 1))
    tx_ic = [ln.replace(".nodeset ", ".ic ", 1) for ln in tx.splitlines() if ln.startswith(".nodeset ")]
    return ".option klu\n" + "\n".join(tx_ic + keep) + "\n"


def rx_training(mdl, preset: dict, hdr: str, net: str, vdd: float, a, corner: dict,
                wd: Path, ph: spice.Phases) -> tuple[dict, object]:
    """The receiver's model at this corner and its logic on it: the codes the transistor lane runs
    at, the rows cdr_lock and cdr_slips, and the model itself (None where there is none). Without a
    transmitter model, or where the receiver's training ends in ERROR, the lane runs at the codes
    given by hand (data PI 0 by default, the edge PI 16 codes later, CTLE 31) and says so."""
    import ctle as ctle_bench
    import rxclk
    import rxtrain
    pid = 0 if a.pi_code is None else a.pi_code
    codes = {"pid": pid, "pie": (pid + stimuli.EDGE_CODES) % stimuli.PI_CODES, "ctle": a.ctle_code}
    if mdl is None or a.pi_code is not None:
        print("lane: receiver: no training (" + ("no transmitter model" if mdl is None else
              "codes given by hand") + f"): codes {codes}", file=sys.stderr)
        return codes, None
    rx = _rx_model_module()
    name = a.corner or spice.corner_name()
    ac = ctle_bench.ac_run(ctle_bench.Deck(hdr, net, vdd), spice.workdir(f"{wd.name}/ctle"))
    ctle_bench.write_table(wd / "ctle.json", name, corner, ac["f"], ac["h"])
    ph.lap("ctle .ac")
    text, tstop = rxclk.deck(hdr, net, vdd, False)
    cwd = wd / "rxclk"
    spice.run(text, cwd, "rxclk")
    w = spice.read_raw(cwd / "rxclk.raw")
    spice.require_end(w["time"], tstop, "rxclk")
    (wd / "pi.json").write_text(json.dumps({"format": "sprtx-pi-1", "corner": name,
                                            "period_s": stimuli.PER12,
                                            **rxclk.phase_table(w["time"], w, vdd)}) + "\n")
    ph.lap("rx_clk 64-code run")
    rxm = rx.RxModel(tx=mdl, tx_preset=dict(preset), ctle=rx.Ctle.load(wd / "ctle.json"),
                     pi=rx.PhaseTable.load(wd / "pi.json"), rx_clock_s=RX_PHASE,
                     meta={"corner": name, "made_by": "python3 bench/lane.py (rx_training)"})
    rxm.save(wd / "rx_model.json", tx_model="model.json")
    ph.lap("receiver model")
    tr = rxtrain.train_rx(wd / "rx_model.json", wd / "rxtrain")
    ph.lap("receiver training")
    rows = rxtrain.cdr_rows(wd / "rx_model.json", wd / "rxcdr")
    ph.lap("cdr lock and track cases")
    spice.figure("cdr_lock_failures", rows["lock_failures"], "{:d}")
    spice.figure("cdr_slips", rows["slips"], "{:d}")
    for ln in rows["details"]["lock_misses"] + rows["details"]["track"]:
        print(f"lane: cdr: {ln}", file=sys.stderr)
    spice.figure("rx_train_state_mission", int(tr["state"] == "MISSION"), "{:d}")
    if tr["state"] != "MISSION":
        print(f"lane: receiver training ended in {tr['state']} (error code {tr['error_code']}): "
              f"the lane runs at codes {codes}", file=sys.stderr)
        return codes, rxm
    codes = {"pid": int(tr["data_code"]), "pie": int(tr["edge_code"]), "ctle": int(tr["ctle"])}
    spice.figure("rx_trained_offset", int(tr["offset"]), "{:d}")
    spice.figure("rx_model_phase_margin_ui", rxm.phase_margin(codes["ctle"], codes["pid"]), "{:.3f}")
    return codes, rxm


def _rx_model_module():
    """model/rx.py by its path, as the transmitter's pdm is loaded."""
    import importlib.util
    if "sprtx_rx" in sys.modules:
        return sys.modules["sprtx_rx"]
    spec = importlib.util.spec_from_file_location("sprtx_rx", spice.ROOT / "model" / "rx.py")
    mod = importlib.util.module_from_spec(spec)
    sys.modules["sprtx_rx"] = mod
    spec.loader.exec_module(mod)
    return mod


def rx_figures(t, w, vdd: float, sent, codes: dict, t0: float, n: int, tstop: float,
               w0: float, w1: float, rxm=None) -> None:
    """The receiver's rows from the lane run: bits at the deserializer, the eye at the sampler
    inputs and the sampling instant in it, energy and each block's current, its codes, and the
    model's eye of the same pattern at the samplers against the transistors'."""
    for k, v in codes.items():
        spice.figure(f"rx_{k}_code", v, "{:d}")
    got = rxlane.check_bits(t, w, vdd, sent, stimuli.DPRST_END, tstop, SENT_FROM)
    if got["why"]:
        print(f"lane: receiver: {got['why']}: every sent bit counts as an error, none as checked",
              file=sys.stderr)
    spice.figure("rx_bit_errors", got["errors"], "{:d}")
    spice.figure("rx_bits_checked", got["checked"], "{:d}")
    if got["latency"] is not None:
        spice.figure("rx_latency_bits", got["latency"], "{:d}")
    eye = rxlane.sampler_eye(t, w, vdd, sent, t0, n, tstop)
    if eye["why"]:
        print(f"lane: receiver: sampler-input eye {eye['why']}: height, width and margin read "
              "as closed, and D0's and D1's distances from its centre are not printed", file=sys.stderr)
    spice.figure("rx_eye_height_mv", eye["height"] * 1e3, "{:.2f}")
    meye = None
    if rxm is not None and eye.get("n_ui"):
        try:
            meye = float(rxm.pattern_eye(sent, codes["ctle"], n=eye["n_ui"])["height_mv"])
            spice.figure("rx_model_eye_height_mv", meye, "{:.2f}")
        except measure.NoLock:
            meye = None
    spice.figure("rx_model_error_pct", model_error_pct(meye, eye["height"] * 1e3), "{:.2f}")
    spice.figure("rx_eye_width_ui", eye["width"], "{:.3f}")
    spice.figure("rx_phase_margin_ui", eye["margin"], "{:.3f}")
    if "d0_from_centre_ui" in eye:
        spice.figure("rx_d0_from_centre_ui", eye["d0_from_centre_ui"], "{:.3f}")
        spice.figure("rx_d1_from_centre_ui", eye["d1_from_centre_ui"], "{:.3f}")
    en = rxlane.energy(t, w, vdd, w0, w1, RATE)
    print(f"lane: receiver supply: the sensed blocks {en['miss_pct']:+.2f} % against the die's "
          f"{en['total_ma']:.3f} mA", file=sys.stderr)
    spice.figure("rx_power_mw", en["power_mw"], "{:.3f}")
    spice.figure("rx_energy_pj", en["energy_pj"], "{:.4f}")
    for b, ma in en["i_ma"].items():
        spice.figure(f"rx_i_{b}_ma", ma, "{:.3f}")


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default=None)
    ap.add_argument("--channel", default="ch14")
    ap.add_argument("--behav", default="", help="leaf cells to replace by behavioural stand-ins")
    ap.add_argument("--words", type=int, default=WORDS32)
    ap.add_argument("--wire", type=float, default=None, help="every wire load times this (by hand)")
    ap.add_argument("--plot", default=None, help="write the far-end eye to this PNG")
    ap.add_argument("--plot-training", default=None, help="write the training trace to this PNG")
    ap.add_argument("--far-end", choices=("ideal", "rx"), default="ideal",
                    help="the channel's far end: 150 fF and 50 ohm a side, or the receiver slice")
    ap.add_argument("--pi-code", type=int, default=None,
                    help="by hand: the data PI's code (the edge PI 16 codes later)")
    ap.add_argument("--ctle-code", type=int, default=31, help="by hand: the CTLE's code")
    ap.add_argument("--launch-ps", type=float, default=LAUNCH_PS,
                    help="ck1g56 rising to d (by hand: the ends of the 16:8 stage's window)")
    a = ap.parse_args()
    ph = spice.Phases("lane")
    if a.corner:
        spice.os.environ.setdefault("SPRTX_CORNER", a.corner)
    over = {} if a.wire is None else {"wire": a.wire}
    corner = spice.corner_params(a.corner, **over)
    vdd = float(corner["vdd"])
    hdr = spice.header(a.corner, **over)
    net = swap_behavioural(spice.cells(), [n for n in a.behav.split(",") if n])
    wd = spice.workdir(f"lane_{a.channel}_{a.corner or spice.corner_name()}"
                       + (f"_wire{a.wire:g}" if a.wire is not None else "")
                       + (f"_launch{a.launch_ps:g}" if a.launch_ps != LAUNCH_PS else ""))

    # 1. the channel
    loss = channel.loss_db(a.channel, 12.5e9, wd=wd)
    spice.figure("channel_loss_db", loss, "{:.3f}")
    t_ch = channel_delay(a.channel, wd / "channel_pulse")
    spice.figure("channel_delay_ps", t_ch * 1e12, "{:.1f}")
    ph.lap("channel")

    # 2. the model at this corner, from its own transistor runs
    model_bench = _bench_module("model")
    try:
        mdl = model_bench.build(hdr, net, corner, wd / "model", chname=a.channel)
    except model_bench.DeadOutput as e:
        print(f"lane: model: {e}: its eye is closed, and there is nothing to train on", file=sys.stderr)
        mdl = None
    ph.lap("transmitter model build")

    # 3. training: the logic on the model, from power-up to MISSION; without a model, or where it
    # ends in ERROR, the lane runs at the nominal preset and dcc code 0 and prints what it gives
    preset, dcc, words16 = dict(stimuli.NOMINAL), 0, prbs7_words(2 * a.words)
    if mdl is not None:
        mpath = wd / "model.json"
        mdl.save(mpath)
        res = train.train(mpath, wd / "train", words=2 * a.words)
        if res["state"] == "MISSION":
            preset = {k: int(res[k]) for k in ("main", "pre", "post")}
            dcc = int(res["dcc"])
            for k in ("main", "pre", "post", "dcc"):
                spice.figure(f"trained_{k}", int(res[k]), "{:d}")
            spice.figure("trained_score_mv", max(r[4] for r in res["scores"]) / 10, "{:.1f}")
            spice.figure("dcc_locked", int(bool(res["dcc_locked"])), "{:d}")
            words16 = [int(x) for x in res["words16"]]
            if len(words16) != 2 * a.words:
                raise spice.SimError(f"training gave {len(words16)} words, not {2 * a.words}")
        else:
            print(f"lane: training ended in {res['state']} (error code {res['error_code']}): the lane "
                  "runs at the nominal preset and dcc code 0, sending PRBS7", file=sys.stderr)
        if a.plot_training:
            plot_training(res, a.plot_training,
                          f"python3 bench/lane.py --corner {a.corner or spice.corner_name()}: "
                          f"training on the model, {a.channel}")
    ph.lap("transmitter training")

    # 3b. the receiver: its model at this corner (the CTLE's .ac table, the PI's phase table from
    # rx_clk, on the transmitter's model at the trained preset) and its logic trained on it
    rx = a.far_end == "rx"
    rxm = None
    if rx:
        codes, rxm = rx_training(mdl, preset, hdr, net, vdd, a, corner, wd, ph)

    # 4. ck1g56 edges at the dcc code the lane runs with
    rise, why = clock_prerun(hdr, net, vdd, wd, dcc)
    ph.lap("clock pre-run")
    if why:
        print(f"lane: clock pre-run: {why}: the lane runs at the nominal preset and dcc code 0, its "
              f"words launched every 640 ps from {rise[0] * 1e9:.2f} ns", file=sys.stderr)
        preset, dcc = dict(stimuli.NOMINAL), 0
    if mdl is not None:
        spice.figure("model_duty_pct", mdl.duty_pct(dcc), "{:.3f}")
    # the transmitted sequence: the words, bit 0 first in time
    sent = np.array([(w >> i) & 1 for w in words16 for i in range(16)], dtype=np.int8)
    t_first = rise[rise > DPRST_END][0]
    per = WORD16

    # 5. the lane, the logic's words on d[15:0]
    # The run ends the channel's delay plus DIE_LATENCY after the last word's period, so that the
    # last bit reaches the far end however long the channel.
    launch = [t_first + k * per + a.launch_ps * 1e-12 for k in range(len(words16))]
    dlines = "".join(
        stimuli.pwl_logic(f"d{i}", f"d{i}", launch, [(w >> i) & 1 for w in words16], vdd) for i in range(16))
    t_data_end = launch[-1] + per
    tstop = float(f"{t_data_end + t_ch + DIE_LATENCY + (RX_LATENCY if rx else 0.0):.4e}")
    stim = (stimuli.supplies(vdd) + stimuli.clock_source(CKIN_DUTY, breaks=False) + stimuli.code_lines(preset, dcc)
            + dlines + stimuli.por_source(vdd) + stimuli.dprst_source(vdd))
    if rx:
        far = rxlane.far_end(a.channel, vdd, codes, RX_PHASE, breaks=False)
    else:
        far = stimuli.far_end(a.channel)
    lane = ("Xlane d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 ck1g56 ckword ckin_p ckin_n iref por "
            "dp_rst main0 main1 main2 main3 main4 main5 pre0 pre1 pre2 pre3 post0 post1 post2 post3 post4 "
            "dcc0 dcc1 dcc2 dcc3 dcc4 dcc5 dcc6 dcc_up txp txn vdd vss tx_lane\n")
    sense = " ".join(f"i(v.xlane.v{b})" for b in BLOCKS)
    vecs = (f"v(rxp) v(rxn) v(txp) v(txn) v(vdd) v(vss) v(ck1g56) v(ckword) v(xlane.ck12p) v(xlane.ck12n) "
            f"i(vsup) i(vref) {sense} " + (rxlane.vectors() if rx else "i(vterm)"))
    deck = (f"* sprtx lane, {a.channel}\n{hdr}\n{net}\n{spice.levels(*LEVELS, *(RX_LEVELS if rx else ()))}{stim}{lane}{far}"
            ".option rshunt=1e9\n" + TRAN.format(tstop=tstop)
            + f".control\nsave {vecs}\nrun\nwrite lane.raw {vecs}\n.endc\n.end\n")
    if rx:
        deck = deck.replace(".tran", rx_nodesets(deck, far, stimuli.far_end(a.channel), hdr, net,
                                                 vdd, codes, wd) + ".tran", 1)
    else:
        deck = deck.replace(".tran", spice.nodesets(deck, wd, "lane_op") + ".tran", 1)
    # the operating points above at ngspice's own tolerances, the transient at spice.NEWTON's. The
    # transient's own operating point from the .ic lines: ngspice's plain Newton failed there at every
    # corner (at ss about 100 of its 130 iterations) before gmin stepping found the point; noopiter
    # starts with the stepping (at ss the same initial solution to the printed digit, 30 against 119
    # CPU-s; trial on the deck of 3e4bb68, 2026-12-22)
    deck = deck.replace(".tran", spice.NEWTON + ".option noopiter\n.tran", 1)
    ph.lap("operating points")
    dev = spice.device_count(deck)
    log = spice.run(deck.replace("\nrun\n", "\nrun\nrusage all\n", 1), wd, "lane")
    ru = spice.rusage(log)
    ph.lap("transient")
    print(f"lane: transient: {tstop * 1e9:.3f} ns, {ru['timepoints']:.0f} time points "
          f"({ru['accepted']:.0f} accepted, {ru['rejected']:.0f} rejected), {ru['iterations']:.0f} "
          f"iterations, {ru['equations']:.0f} equations, {ru['tran_s']:.1f} s of analysis; devices "
          + ", ".join(f"{k} {v}" for k, v in sorted(dev.items())), file=sys.stderr, flush=True)
    w = spice.read_raw(wd / "lane.raw")
    t = w["time"]
    spice.require_end(t, tstop, "lane")

    # 6. figures: bits decided at the far end against the transmitted sequence (R6)
    vd = w["v(rxp)"] - w["v(rxn)"]
    t0 = t_first + 0.5e-9            # decisions start inside the serializer and channel latency
    n = int((tstop - DECIDE_BEFORE_END - t0) / UI)
    fe = far_end(t, vd, t0, n, sent, tstop)
    if fe["why"]:
        print(f"lane: {fe['why']}: every sent bit counts as an error, none as checked, and the eye "
              "as closed", file=sys.stderr)
    spice.figure("bit_errors", fe["errors"], "{:d}")
    spice.figure("bits_checked", fe["checked"], "{:d}")
    if fe["latency"] is not None:
        spice.figure("latency_ui", fe["latency"], "{:d}")
        spice.figure("spare_ui", fe["spare"], "{:d}")
    spice.figure("eye_height_mv", fe["height"] * 1e3, "{:.2f}")
    spice.figure("eye_width_ui", fe["width"], "{:.3f}")
    w0, w1 = launch[0] + 1.0e-9, t_data_end
    win = (t >= w0) & (t <= w1)
    spice.figure("droop_mv", measure.droop(t, w["v(vdd)"] - w["v(vss)"], w0, w1), "{:.2f}")
    dur = t[win][-1] - t[win][0]
    mean = {k: -np.trapezoid(w[k][win], t[win]) / dur for k in ("i(vsup)", "i(vref)")}
    # the far end's termination: a bench source into it, or the receiver's own sense out of its vdd
    mean["i(vterm)"] = (np.trapezoid(w["i(v.xrx.vtrm)"][win], t[win]) / dur if rx
                        else -np.trapezoid(w["i(vterm)"][win], t[win]) / dur)
    blocks = {b: np.trapezoid(w[f"i(v.xlane.v{b})"][win], t[win]) / dur for b in BLOCKS}
    miss = measure.supply_sum(mean["i(vsup)"], blocks, "tx energy")
    measure.loads({"the reference": mean["i(vref)"], "the far end's termination": mean["i(vterm)"]},
                  "tx energy")
    print(f"lane: transmitter supply: the sensed blocks {miss * 100:+.2f} % against the die's "
          f"{mean['i(vsup)'] * 1e3:.3f} mA", file=sys.stderr)
    power = mean["i(vsup)"] * vdd + mean["i(vterm)"] * (vdd if rx else 0.70) + mean["i(vref)"] * vdd
    spice.figure("power_mw", power * 1e3, "{:.3f}")
    spice.figure("energy_pj", power / RATE * 1e12, "{:.4f}")
    for b in BLOCKS:
        spice.figure(f"i_{b}_ma", blocks[b] * 1e3, "{:.3f}")
    spice.figure("i_term_ma", mean["i(vterm)"] * 1e3, "{:.3f}")
    spice.figure("decap_area_um2", decap_area_um2(net), "{:.0f}")
    # ck12's duty at the select buffer, over the same window (L3); a select clock that does not
    # run has no duty to print (the bits and the eye above show it)
    ck12 = w["v(xlane.ck12p)"] - w["v(xlane.ck12n)"]
    if measure.crossings(t[win], ck12[win])[0].size >= 2:
        spice.figure("ck12_duty_pct", measure.duty(t, ck12, 0.0, w0, w1), "{:.3f}")
    else:
        print("lane: ck12 does not run in the lane: no ck12_duty_pct", file=sys.stderr)
    # the model's eye of the same pattern, codes and window against the transistors' (same decisions)
    # (the same UIs: from the first sent bit on, as many as the transistor eye above took)
    meye = model_eye_mv(mdl, sent, preset, fe["k1"] - fe["k0"])
    if meye is not None:
        spice.figure("model_eye_height_mv", meye, "{:.2f}")
    spice.figure("model_error_pct", model_error_pct(meye, fe["height"] * 1e3), "{:.2f}")
    if rx:
        rx_figures(t, w, vdd, sent, codes, t0, n, tstop, w0, w1, rxm)
    if a.plot:
        plot_eye(t, vd, t0 + fe["k0"] * UI, fe["k1"] - fe["k0"], fe["phase"], a.plot,
                 f"python3 bench/lane.py --corner {a.corner or spice.corner_name()}\nfar-end eye, "
                 f"{a.channel}, taps {preset['main']}/{preset['pre']}/{preset['post']}, "
                 f"{fe['checked']} bits checked")
    ph.lap("figures")
    ph.report()
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimError, measure.MeasureError) as e:
        print(f"lane: FAILED: {e}", file=sys.stderr)
        sys.exit(1)
