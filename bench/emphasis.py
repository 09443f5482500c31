#!/usr/bin/env python3
"""emphasis: the output stage's de-emphasis per code over mismatch seeds, from DC operating points.

Prints post_de_db and pre_de_db (largest de-emphasis, dB), de_step_db (largest step between
adjacent codes, dB) and de_reversals (code steps that do not increase it), worst over the seeds,
with the DACs' carry steps, every code's levels and the lowest tail and pad voltages.

    python3 bench/emphasis.py [--corner tt|ss|ff] [--wire W [--wire-out W]] [--plot FILE.png]
"""
from __future__ import annotations

import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import clockfront  # noqa: E402
import measure  # noqa: E402
import mismatch  # noqa: E402
import spice  # noqa: E402
import stimuli  # noqa: E402

SWEEPS = {"post": 32, "pre": 16}
CODEBITS = stimuli.CODEBITS
PATTERNS = ((1, 1), (0, 0), (1, 0), (0, 1))      # (main bit, cursor bit) in the selected slot
SWITCH_V = 1e-3                 # a transition or steady level under 1 mV does not switch the output:
                                # its ratio is noise, so the code reads 0 dB (the least live level
                                # read 67.88 mV at tt, a dead predriver -0.07 to 0.43 mV)
PROBE = ("v(txp)", "v(txn)", "v(xdut.tail_m)", "v(xdut.tail_r)", "v(xdut.tail_p)")
SEEDS = (0, 1, 2)                # fixed mismatch seeds
MISMATCH_CELLS = ("tail_dac", "tx_slice", "predrv", "bias")
WORKERS = 2                      # ngspice runs at once
# one code's patterns in this order, one stream flipped at a time; Newton from the previous point
# fails on a whole 0.35 V step of a stream or a code bit, so ramp points lie between them
ORDER = ((0, 0), (0, 1), (1, 1), (1, 0))
RAMP_MAIN, RAMP_CURSOR, RAMP_CODE = 5, 4, 10
RETRY_FINE = 4                   # the second pass: each ramp step cut in four
GROUP = 4                        # codes a .dc run (a power of two)
# first pass: sparse solver, direct iteration, gmin and source stepping, no transient operating point
FIRST_OPTRAN = spice.NO_OPTRAN


# ---- BIAS LEVELS ----
# The sweeps hold nb_pd and nb_dac at the bias cell's own operating point per seed, which keeps the
# replica loops out of Newton's matrix. Against the whole deck every level agreed within 0.2 mV and
# every de-emphasis within 0.002 dB at tt and ff.


def bias_levels(hdr: str, net: str, seed: int, wd: Path) -> dict:
    """nb_pd and nb_dac at one mismatch seed: the bias cell's operating point, alone."""
    text = mismatch.apply(hdr + net + f"""
Vdd vdd 0 {{vdd}}
Vss vss 0 0
Iref vdd iref {stimuli.IREF}
Xbias iref nb_ck nb_rt nb_pd nb_dac nb_dcc vdd vss bias
""", seed, MISMATCH_CELLS)
    return spice.op_values(text, ("nb_pd", "nb_dac"), wd, "nb")


def held_deck(hdr: str, net: str, nb: dict) -> str:
    """Header, cells, tx_out, supplies, nb_pd and nb_dac held at one seed's bias levels, load."""
    return hdr + net + "\n" + spice.level_text("tx_out") + f"""
Vdd vdd 0 {{vdd}}
Vss vss 0 0
* nb_pd, nb_dac: the bias cell's levels at this seed (bias_levels)
Vnb_pd nb_pd 0 dc {nb['nb_pd']:.9g}
Vnb_dac nb_dac 0 dc {nb['nb_dac']:.9g}
* ideal far-end load
{stimuli.ideal_load()}Xdut {stimuli.TX_OUT_PORTS} tx_out
.option rshunt=1e9
"""


# ---- PREDRIVER LEVELS ----
# The predrivers drive only the slices' gates, so their DC outputs hardly depend on the codes or on
# the other streams. Each seed's two levels per stream come from two operating points of the whole
# tx_out; the sweeps then run on tx_out without its predrivers (tx_core), its slice inputs held at
# those levels, in 38 % of the CPU time. Against the whole tx_out at tt every level moved by at most
# 0.16 mV and every de-emphasis by at most 0.012 dB (the slices' gate current at other states),
# about what fewer ramp points alone move them under ngspice's default tolerances.


def slice_inputs() -> dict[str, str]:
    """Each stream's slice-input net pair, as tx_out's predriver lines wire them (main_e: me)."""
    out = {}
    for ln in spice.level_text("tx_out").splitlines():
        if ln.startswith("Xpd_"):
            f = ln.split()
            out[f[1].rsplit("_", 1)[0]] = f[3].rsplit("_", 1)[0]
    if sorted(out) != sorted(stimuli.STREAMS):
        raise spice.SimError(f"lane/tx_out.sp: predriver lines for {sorted(out)}")
    return out


SLICE = slice_inputs()
CORE_PORTS = (" ".join(f"{SLICE[st]}_{p}" for st in stimuli.STREAMS for p in "pn")
              + " ck12p ck12n main0 main1 main2 main3 main4 main5 pre0 pre1 pre2 pre3 "
                "post0 post1 post2 post3 post4 nb_dac txp txn vdd vss")


def core_text() -> str:
    """tx_out without its predrivers, its slice inputs brought out: subckt tx_core."""
    lines = spice.level_text("tx_out").splitlines()
    head = next(i for i, ln in enumerate(lines) if ln.lower().startswith(".subckt"))
    body = head + 1
    while lines[body].startswith("+"):
        body += 1
    keep = [ln for ln in lines[body:] if not ln.startswith("Xpd_") and not ln.startswith("*")]
    return "\n".join([f".subckt tx_core {CORE_PORTS}", *keep]) + "\n"


def predriver_levels(hdr: str, net: str, nb: dict, lv: dict, seed: int, wd: Path) -> dict:
    """{stream: {bit: (p, n)}}: every slice input with all streams high, then all low."""
    nodes = [f"xdut.{SLICE[st]}_{p}" for st in stimuli.STREAMS for p in "pn"]
    out: dict = {st: {} for st in stimuli.STREAMS}
    for bit in (1, 0):
        deck = (held_deck(hdr, net, nb) + stimuli.tap_sources(stimuli.MAIN_CODE, 0, 0)
                + stimuli.stream_sources({st: bit for st in stimuli.STREAMS})
                + stimuli.select_sources(lv, "e"))
        v = spice.op_values(mismatch.apply(deck, seed, MISMATCH_CELLS), nodes, wd, f"pd{bit}")
        for st in stimuli.STREAMS:
            out[st][bit] = (v[f"xdut.{SLICE[st]}_p"], v[f"xdut.{SLICE[st]}_n"])
    return out


def core_deck(hdr: str, net: str, nb: dict) -> str:
    """Header, cells, tx_core, supplies, nb_dac held at one seed's bias level, load."""
    return hdr + net + "\n" + core_text() + f"""
Vdd vdd 0 {{vdd}}
Vss vss 0 0
* nb_dac: the bias cell's level at this seed (bias_levels)
Vnb_dac nb_dac 0 dc {nb['nb_dac']:.9g}
* ideal far-end load
{stimuli.ideal_load()}Xdut {CORE_PORTS} tx_core
.option rshunt=1e9
"""


def slice_sources(pd: dict) -> str:
    """Every slice input at its stream's low level."""
    return "".join(f"V{SLICE[st]}_{p} {SLICE[st]}_{p} 0 dc {pd[st][0][i]:.6f}\n"
                   for st in stimuli.STREAMS for i, p in enumerate("pn"))


# ---- OPERATING POINTS ----


def sweep_rows(tap: str, slot: str, vdd: float, pd: dict, fine: int = 1) -> tuple[list[dict], list]:
    """The source levels of one .dc sweep over a group of GROUP codes (GROUP a power of two, the
    group's first code a multiple of it): one row a sweep point (the code bits below GROUP, which
    alone change inside a group, and the two streams of the slot), and the point (code offset in
    the group, b, c) measured at it (None on a ramp point). The patterns run in ORDER for the
    group's first code, reversed for the next, and so on, so that one stream or the code moves at a
    time; ramp points between the measured ones (Newton from the previous point fails on a whole
    step of a stream or a code bit). The same rows serve every group of a sweep; a stream's slice
    inputs take the predriver levels pd of its bit."""
    nlow = GROUP.bit_length() - 1

    def levels(r: int, b: int, c: int) -> dict:
        d = {f"{tap}{i}": vdd * ((r >> i) & 1) for i in range(nlow)}
        for st, x in ((f"main_{slot}", b), (f"{tap}_{slot}", c)):
            d[f"{SLICE[st]}_p"], d[f"{SLICE[st]}_n"] = pd[st][x]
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


def sweep_deck(base: str, seed: int, tap: str, slot: str, lv: dict, pd: dict, vdd: float, starts,
               first: bool) -> str:
    """The codes of a sweep from the group starts given: a .control loop over the groups of GROUP
    codes, each one .dc run over an index that E sources turn into the group's lower code bits and
    the slot's two streams (the upper bits are static sources altered per group). A run's first
    point is a full operating point; the others start from their neighbour's solution."""
    rows, _ = sweep_rows(tap, slot, vdd, pd, 1 if first else RETRY_FINE)
    top = ""
    static = (stimuli.tap_sources(stimuli.MAIN_CODE, 0, 0) + slice_sources(pd)
              + stimuli.select_sources(lv, slot))
    for ln in static.splitlines():
        name = ln.split()[0][1:]
        if name in rows[0]:
            ln = (f"E{name} {name} 0 TABLE {{v(idx)}} = "
                  + " ".join(f"({i}, {r[name]:.6g})" for i, r in enumerate(rows)))
        top += ln + "\n"
    top += "Vidx idx 0 0\n"
    text = mismatch.apply(base + top, seed, MISMATCH_CELLS)
    if mismatch.count_devices(text) < 60:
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

    A sweep is post 0..31 or pre 0..15 at main 45; every code's settled pad levels are taken for the
    four patterns of the main and cursor bits, with the select pairs held at the levels the clock
    front gives them at this corner.

    First without ngspice's transient operating point; a group whose .dc aborts there (its file is
    missing or short) runs again in a second ngspice run with ngspice's whole operating-point
    search, which must then pass in full. Anything else that fails
    fails the bench."""
    key, base, lv, pd, vdd, wd = job
    seed, tap, slot = key
    grid = {True: sweep_rows(tap, slot, vdd, pd), False: sweep_rows(tap, slot, vdd, pd, RETRY_FINE)}
    starts = list(range(0, SWEEPS[tap], GROUP))
    for f in [*wd.glob("g*.txt"), wd / "dc_retry.sp", wd / "dc_retry.log"]:
        f.unlink(missing_ok=True)
    try:
        spice.run(sweep_deck(base, seed, tap, slot, lv, pd, vdd, starts, True), wd, "dc")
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
        print(f"emphasis: {wd.name}: the groups from codes {missing} rerun with the whole "
              "operating-point search (the first pass found no operating point)", file=sys.stderr)
        spice.run(sweep_deck(base, seed, tap, slot, lv, pd, vdd, missing, False), wd, "dc_retry")
    else:
        missing = []
    got: dict = {}
    for g0 in starts:
        rows, keys = grid[g0 not in missing]
        n = len(rows)
        # wrdata: (sweep, value) per vector: v(idx), then the probes
        out = wd / f"g{g0:02d}.txt"
        a = spice.read_wrdata(out, (n, 2 * (1 + len(PROBE))),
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


# ---- FIGURES ----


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
    ap = clockfront.parser("emphasis bench (DC levels of the output stage)")
    ap.add_argument("--plot", type=Path)
    a = ap.parse_args()
    try:
        run = clockfront.start("emphasis", a)
        if run is None:
            return 2
        corner, p, tag, hdr, net, vdd, lv = (run[k] for k in ("corner", "p", "tag", "hdr", "net",
                                                               "vdd", "lv"))
        jobs = []
        for seed in SEEDS:
            wd = spice.workdir(f"emphasis/{tag}/nb_s{seed}")
            nb = bias_levels(hdr, net, seed, wd)
            pd = predriver_levels(hdr, net, nb, lv, seed, wd)
            core = core_deck(hdr, net, nb)
            for tap in SWEEPS:
                for slot in ("e", "o"):
                    wd = spice.workdir(f"emphasis/{tag}/s{seed}_{tap}_{slot}")
                    jobs.append(((seed, tap, slot), core, lv, pd, vdd, wd))
        # the longest runs first
        jobs.sort(key=lambda j: -SWEEPS[j[0][1]])
        ex = ThreadPoolExecutor(WORKERS)
        try:
            ops = dict(ex.map(run_sweep, jobs))
        finally:
            # on a failure the runs not yet started are dropped, not run
            ex.shutdown(wait=True, cancel_futures=True)
        order = sorted(ops, key=lambda k: (k[0], k[1] != "post", k[2]))
        tables = {k: de_table(ops[k], k[1]) for k in order}
    except (spice.SimError, measure.MeasureError, mismatch.MismatchError) as e:
        print(f"emphasis: FAIL: {e}", file=sys.stderr)
        return 1
    dead = sum(int(np.sum(np.minimum(t[:, 1], t[:, 2]) < SWITCH_V)) for t in tables.values())
    if dead:
        print(f"emphasis: {dead} of {sum(len(t) for t in tables.values())} codes (every sweep, slot "
              f"and seed) do not switch the output: their de-emphasis reads 0 dB", file=sys.stderr)

    figs = clockfront.select_figures(lv)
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
        ("tail_min_v", float(allv[:, 2:5].min()), "{:.4g}"),
        ("pad_low_min_v", float(allv[:, 0:2].min()), "{:.4g}"),
    ]
    for (seed, tap, slot), t in tables.items():
        for code, tr, st, de in t:
            figs += [(f"{tap}_{slot}_{int(code)}_s{seed}_tr_mv", tr * 1e3, "{:.2f}"),
                     (f"{tap}_{slot}_{int(code)}_s{seed}_st_mv", st * 1e3, "{:.2f}"),
                     (f"{tap}_{slot}_{int(code)}_s{seed}_de_db", de, "{:.3f}")]
    if not spice.print_figures(figs, "emphasis"):
        return 1
    if a.plot:
        plot(a.plot, tables,
             f"python3 bench/emphasis.py {' '.join(sys.argv[1:])}\n"
             f"corner {corner}, wire {float(p['wire']):g}, wire_out {float(p['wire_out']):g}; "
             f"DC operating points, ngspice 45; mismatch seeds {', '.join(map(str, SEEDS))} "
             f"(seed {SEEDS[0]} solid)\n"
             f"ck12p/ck12n from the clock front: {lv['e_p']:.3f}/{lv['e_n']:.3f} V even slot, "
             f"{lv['o_p']:.3f}/{lv['o_n']:.3f} V odd slot")
    return 0


if __name__ == "__main__":
    sys.exit(main())
