#!/usr/bin/env python3
"""driver: the signoff bench of the output stage (tx_out: predrivers, slices, tail DACs, pads).

Set-up (architecture, Benches: driver). tx_out drives an ideal 50 ohm per side to a supply at vdd
with 150 fF per side (the far end's load, ideal: no rfac, no cfac). nb_pd and nb_dac come from the
project's `bias` cell fed by an ideal 100 uA into iref. The select clock ck12 is an ideal CML source
(high = vdd, 0.45 V single-ended swing); the six tap streams are ideal CML sources (high = vdd,
0.35 V swing); the tap codes are static CMOS levels (0 or vdd). `.option rshunt=1e9` (1 Gohm, under
1 nA a node) lets the operating point converge with the idle slot's source nodes nearly floating.

De-emphasis (design review R4) comes from DC operating points, one ngspice deck for each point, each
in its own folder: per code, per slot (ck12p held high selects the even slot, low the odd slot), the
four data patterns of the main bit b and the cursor bit c in that slot. The pre and post slices
cross their drains, so with b != c both taps push the pads the same way:
    transition = (Vd(b=1, c=0) - Vd(b=0, c=1)) / 2,   steady = (Vd(1, 1) - Vd(0, 0)) / 2,
    de-emphasis = 20 log10(transition / steady)          (bench/measure.py de_db)
where Vd = v(txp) - v(txn). These are settled levels: the edge shape is not in them.
Sweeps: post 0..31 at main 45, pre 0; pre 0..15 at main 45, post 0; both slots.

Return loss and pad capacitance (R7) come from one .ac deck at main 45, pre 0, post 0, even slot
selected, main bit 1: a differential 1 A test current into the pads, Zd = v(txp) - v(txn); the
bench's ideal load (50 ohm || 150 fF per side, (1/50 + jw 150f) / 2 differential) is taken out of
1/Zd, leaving the driver's own differential admittance. The same deck carries a reference port,
57.5 ohm || 300 fF per side behind the same ideal load, whose de-embedded return loss must match
its closed form (10.2 dB, design review R7) or the bench fails.

Figures printed (name = number, nothing else on stdout):
  post_de_db, pre_de_db  largest de-emphasis of each sweep; the lesser of the two slots
  de_step_db             largest step between adjacent codes, both sweeps, both slots
  de_reversals           code steps at which de-emphasis does not increase, both sweeps and slots
  return_loss_db         worst differential return loss 0.1 .. 6.25 GHz at the pad
  return_loss_ghz        the frequency of that worst point
  pad_cap_ff             pad capacitance per side, 2 Im(Yd) / omega at 6.25 GHz
  tail_min_v             lowest tail-node voltage (main, pre, post slices) over every sweep point
  pad_low_min_v          lowest single-ended pad voltage over every sweep point (headroom, R4)
  {post,pre}_{e,o}_{code}_{tr,st}_mv, _de_db   every code's transition and steady levels (half
                         the differential swing, mV) and de-emphasis, per slot (e even, o odd)

Any simulation or measurement that fails (spice.SimError, measure.MeasureError) ends the bench with
a message on stderr and exit 1, and no figure is printed.

Usage: python3 bench/driver.py [--corner tt|ss|ff] [--wire W [--wire-out W]] [--plot FILE.png]
Under signoff the corner, its header and netlist come from $SIGNOFF_*; by hand, --wire W sets
wire = W and wire_out = W (or --wire-out) through spice.header(). --plot writes the de-emphasis
sweeps of this run (docs/deemphasis.png is made that way; its title names the run).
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
import measure  # noqa: E402

STREAM_SWING = 0.35              # ideal CML streams: high = vdd, low = vdd - 0.35 V
CK_SWING = 0.45                  # ideal select clock: high = vdd, low = vdd - 0.45 V
IREF = 100e-6                    # into the bias cell
R_LOAD, C_LOAD = 50.0, 150e-15   # ideal far-end load per side
R_REF, C_REF = 57.5, 300e-15     # reference port per side: R7's known answer, 10.2 dB
MAIN = 45
SWEEPS = {"post": 32, "pre": 16}
CODEBITS = stimuli.CODEBITS
STREAMS = ("main_e", "main_o", "pre_e", "pre_o", "post_e", "post_o")
PORTS = ("main_e_p main_e_n main_o_p main_o_n pre_e_p pre_e_n pre_o_p pre_o_n post_e_p post_e_n "
         "post_o_p post_o_n ck12p ck12n main0 main1 main2 main3 main4 main5 pre0 pre1 pre2 pre3 "
         "post0 post1 post2 post3 post4 nb_pd nb_dac txp txn vdd 0")
PATTERNS = ((1, 1), (0, 0), (1, 0), (0, 1))      # (main bit, cursor bit) in the selected slot
AC_POINTS = 124                                  # 0.1 .. 6.25 GHz in 50 MHz steps
F_LO, F_HI = 0.1e9, 6.25e9
PROBE = ("v(txp)", "v(txn)", "v(xdut.tail_m)", "v(xdut.tail_r)", "v(xdut.tail_p)")


def base_deck(hdr: str) -> str:
    """Header, cells, tx_out, supplies, bias, load. Levels use the header's {vdd}."""
    return hdr + spice.cells() + spice.levels("tx_out") + f"""
Vdd vdd 0 {{vdd}}
Vfe vfe 0 {{vdd}}
* bias: the project's bias cell from an ideal 100 uA reference
Iref vdd iref {IREF}
Xbias iref nb_ck nb_rt nb_pd nb_dac nb_dcc vdd 0 bias
* ideal far-end load: 50 ohm and 150 fF per side, to a supply at vdd
Rlp txp vfe {R_LOAD}
Rln txn vfe {R_LOAD}
Clp txp 0 {C_LOAD}
Cln txn 0 {C_LOAD}
Xdut {PORTS} tx_out
.option rshunt=1e9
"""


def code_sources(main: int, pre: int, post: int) -> str:
    return stimuli.tap_lines({"main": main, "pre": pre, "post": post}, ref="0")


def stream_sources(bits: dict) -> str:
    s = ""
    for st in STREAMS:
        b = bits.get(st, 0)
        hi, lo = "{vdd}", f"{{vdd-{STREAM_SWING}}}"
        s += f"V{st}_p {st}_p 0 {hi if b else lo}\nV{st}_n {st}_n 0 {lo if b else hi}\n"
    return s


def clock_sources(even: bool) -> str:
    hi, lo = "{vdd}", f"{{vdd-{CK_SWING}}}"
    return (f"Vck12p ck12p 0 dc {hi if even else lo}\n"
            f"Vck12n ck12n 0 dc {lo if even else hi}\n")


# ---------------------------------------------------------------------------------------------
# Operating points


def op_deck(base: str, tap: str, slot: str, code: int, b: int, c: int) -> str:
    d = base + code_sources(MAIN, code if tap == "pre" else 0, code if tap == "post" else 0)
    d += stream_sources({f"main_{slot}": b, f"{tap}_{slot}": c})
    d += clock_sources(slot == "e")
    d += (".control\nop\necho RES " + " ".join(f"$&{p}" for p in PROBE) +
          "\n.endc\n.end\n")
    return d


def run_op(job) -> tuple[tuple, np.ndarray]:
    key, deck, wd = job
    text = spice.run(deck, wd, "op")
    res = [l.split()[1:] for l in text.splitlines() if l.startswith("RES ")]
    if len(res) != 1 or len(res[0]) != len(PROBE):
        raise spice.SimError(f"{wd.name}: result line missing or garbled: {res}")
    try:
        vals = np.array([float(x) for x in res[0]])
    except ValueError as e:
        raise spice.SimError(f"{wd.name}: unparsed result {res[0]}") from e
    if not np.all(np.isfinite(vals)):
        raise spice.SimError(f"{wd.name}: non-finite result {res[0]}")
    return key, vals


def sweeps(base: str, tag: str) -> dict:
    """{(tap, slot, code, b, c): [v(txp), v(txn), tail_m, tail_r, tail_p]}, two runs at a time."""
    jobs = []
    for tap, n in SWEEPS.items():
        for slot in ("e", "o"):
            for code in range(n):
                for b, c in PATTERNS:
                    key = (tap, slot, code, b, c)
                    wd = spice.workdir(f"driver/{tag}/{tap}_{slot}_{code:02d}_{b}{c}")
                    jobs.append((key, op_deck(base, *key), wd))
    ex = ThreadPoolExecutor(2)
    try:
        return dict(ex.map(run_op, jobs))
    finally:
        # on a failure the points not yet started are dropped, not run
        ex.shutdown(wait=True, cancel_futures=True)


def de_table(ops: dict, tap: str, slot: str) -> np.ndarray:
    """Rows (code, transition V, steady V, de-emphasis dB) of one sweep in one slot."""
    rows = []
    for code in range(SWEEPS[tap]):
        vd = {bc: ops[(tap, slot, code) + bc][0] - ops[(tap, slot, code) + bc][1]
              for bc in PATTERNS}
        trans = (vd[(1, 0)] - vd[(0, 1)]) / 2
        steady = (vd[(1, 1)] - vd[(0, 0)]) / 2
        rows.append((code, trans, steady, measure.de_db(trans, steady)))
    return np.array(rows)


# ---------------------------------------------------------------------------------------------
# Return loss and pad capacitance


def ac_run(base: str, tag: str) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    """Frequencies, the driver's de-embedded differential impedance, and the reference port's."""
    d = base + code_sources(MAIN, 0, 0) + stream_sources({"main_e": 1}) + clock_sources(True)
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
    if not out.exists():
        raise spice.SimError(f"{out}: the .ac run wrote no data")
    try:
        a = np.loadtxt(out, ndmin=2)
    except ValueError as e:
        raise spice.SimError(f"{out}: unparsed ({e})") from e
    # wrdata of complex vectors: freq re im, per vector
    if a.shape != (AC_POINTS, 6) or not np.all(np.isfinite(a)):
        raise spice.SimError(f"{out}: garbled .ac data, shape {a.shape}")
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
    fig, ax = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    styles = {("post", "e"): "C0-o", ("post", "o"): "C0--x", ("pre", "e"): "C1-o",
              ("pre", "o"): "C1--x"}
    for (tap, slot), t in tables.items():
        ax.plot(t[:, 0], t[:, 3], styles[(tap, slot)], ms=3, lw=1,
                label=f"{tap} ({'even' if slot == 'e' else 'odd'} slot)")
    ax.axhline(6, color="C0", lw=0.6, ls=":", label="post-cursor limit, 6 dB")
    ax.axhline(3, color="C1", lw=0.6, ls=":", label="pre-cursor limit, 3 dB")
    ax.set_xlabel("cursor code (main 45)")
    ax.set_ylabel("de-emphasis (dB)")
    ax.set_title(title, fontsize=8)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def main() -> int:
    ap = argparse.ArgumentParser(description="driver bench (output stage)")
    ap.add_argument("--corner", choices=("tt", "ss", "ff"))
    ap.add_argument("--wire", type=float, help="wire load factor (also wire_out unless given)")
    ap.add_argument("--wire-out", type=float)
    ap.add_argument("--plot", type=Path)
    a = ap.parse_args()

    corner = a.corner or spice.corner_name()
    over = {}
    if a.wire is not None:
        over["wire"] = a.wire
        over["wire_out"] = a.wire if a.wire_out is None else a.wire_out
    elif a.wire_out is not None:
        over["wire_out"] = a.wire_out
    if a.corner and os.environ.get("SIGNOFF_HEADER") and a.corner != spice.corner_name():
        print(f"driver: --corner {a.corner} contradicts SIGNOFF_CORNER", file=sys.stderr)
        return 2
    try:
        p = spice.corner_params(corner, **over)
        tag = f"{corner}_w{float(p['wire']):g}_{float(p['wire_out']):g}"
        base = base_deck(spice.header(corner, **over))
        f, z_dut, z_ref = ac_run(base, tag)
        check_reference(f, z_ref)
        rl, f_rl = measure.worst_return_loss(f, z_dut, 100.0, F_LO, F_HI)
        cpad = 2 * measure.pad_cap(f, z_dut, F_HI)
        ops = sweeps(base, tag)
        tables = {(tap, slot): de_table(ops, tap, slot)
                  for tap in SWEEPS for slot in ("e", "o")}
    except (spice.SimError, measure.MeasureError) as e:
        print(f"driver: FAIL: {e}", file=sys.stderr)
        return 1

    steps = np.concatenate([np.diff(t[:, 3]) for t in tables.values()])
    allv = np.array(list(ops.values()))
    figs = [
        # the largest of each slot's sweep (its last code only if the sweep is monotonic),
        # then the lesser of the two slots
        ("post_de_db", min(float(tables[("post", s)][:, 3].max()) for s in "eo"), "{:.4g}"),
        ("pre_de_db", min(float(tables[("pre", s)][:, 3].max()) for s in "eo"), "{:.4g}"),
        ("de_step_db", float(steps.max()), "{:.4g}"),
        ("de_reversals", int(np.sum(steps <= 0)), "{:d}"),
        ("return_loss_db", rl, "{:.4g}"),
        ("return_loss_ghz", f_rl / 1e9, "{:.4g}"),
        ("pad_cap_ff", cpad * 1e15, "{:.4g}"),
        ("tail_min_v", float(allv[:, 2:5].min()), "{:.4g}"),
        ("pad_low_min_v", float(allv[:, 0:2].min()), "{:.4g}"),
    ]
    for (tap, slot), t in tables.items():
        for code, tr, st, de in t:
            figs += [(f"{tap}_{slot}_{int(code)}_tr_mv", tr * 1e3, "{:.2f}"),
                     (f"{tap}_{slot}_{int(code)}_st_mv", st * 1e3, "{:.2f}"),
                     (f"{tap}_{slot}_{int(code)}_de_db", de, "{:.3f}")]
    bad = [k for k, v, _ in figs if not np.isfinite(v)]
    if bad:                      # checked before any figure is printed
        print(f"driver: FAIL: not a number: {', '.join(bad)}", file=sys.stderr)
        return 1
    for k, v, fmt in figs:
        spice.figure(k, v, fmt)
    if a.plot:
        plot(a.plot, tables, f"python3 bench/driver.py {' '.join(sys.argv[1:])}\n"
             f"corner {corner}, wire {float(p['wire']):g}, wire_out {float(p['wire_out']):g}; "
             "DC operating points, ngspice 45")
    return 0


if __name__ == "__main__":
    sys.exit(main())
