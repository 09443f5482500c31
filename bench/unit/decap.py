"""decap: the die supply's droop against the decap cell's C and R, the lane's supply currents replayed.

Reads the lane bench's waveform, one a corner (build/runs/lane_ch14_<corner>/lane.raw), and replays
its block currents into the package and decap over a grid of C and R. Prints a table a corner and,
for the cell as it stands, droop_replay_<corner>_mv, sij_<corner>_ps, droop_step_<corner>_mv,
z_res_<corner>_mhz, z_res_<corner>_ohm, decap_pf and decap_area_um2. It fails when the replay and
the lane differ by more than 25 %, or the cell's droop is over 35 mV or its jitter over 3.5 ps.

    python3 bench/unit/decap.py --raw tt build/decap/lane_tt.raw --raw ff build/decap/lane_ff.raw
        [--lane-decap 1n,0.3] [--c 30p,50p,...] [--r 0.3,1,2,3] [--plot build/decap/decap_sweep.png]
"""
from __future__ import annotations

import argparse
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import spice  # noqa: E402
import measure  # noqa: E402

ROOT = spice.ROOT
CELL = ROOT / "cells" / "decap.sp"
BLOCKS = ("ck", "div", "ser", "rt", "out", "bia")      # the lane's supply senses, i(v.xlane.v<b>)
# the lane bench's timing (bench/lane.py): dp_rst released at 0.9 ns, words launched 120 ps after
# ck1g56 rising, 640 ps a 16-bit word, droop measured from 1 ns after the first launch to the data's end
DPRST_END = 0.90e-9
LAUNCH = 120e-12
WORD16 = 640e-12
# the lane's current lines: PRBS7's period (197 MHz) and the dividers' 781 MHz and 1.5625 GHz
LINES = {"prbs7": 25e9 / 127, "ck781m": 1.5625e9 / 2, "ck1g56": 1.5625e9}
PS_PER_MV = 0.1                                         # supply sensitivity of the budget (Timing)
SIJ_BUDGET_PS = 3.5
DROOP_ROW_MV = 35.0                                     # the specification's droop row, pk-pk
FF_PER_UM2 = 10.0
LPKG, RPKG = 0.3e-9, 0.1                                # per rail, as the lane bench


def eng(x: str) -> float:
    m = re.fullmatch(r"\s*([0-9.eE+-]+)\s*([pnuf]?)\s*", x)
    if not m:
        raise SystemExit(f"decap: cannot read {x!r} as a value")
    return float(m.group(1)) * {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}[m.group(2)]


def cell_template() -> tuple[str, float, float]:
    """The decap cell with Cd and Rd made parameters (cdec, rdec); its own values."""
    text = CELL.read_text()
    mc = re.findall(r"^(Cd\s+\S+\s+\S+\s+)\{([^}*]+)\*cfac\}", text, re.M)
    mr = re.findall(r"^(Rd\s+\S+\s+\S+\s+)\{([^}*]+)\*rfac\}", text, re.M)
    if len(mc) != 1 or len(mr) != 1:
        raise spice.SimError("decap.sp: expected one `Cd ... {C*cfac}` and one `Rd ... {R*rfac}`")
    c0, r0 = eng(mc[0][1]), eng(mr[0][1])
    text = re.sub(r"^(Cd\s+\S+\s+\S+\s+)\{[^}]+\}", r"\1{cdec*cfac}", text, flags=re.M)
    text = re.sub(r"^(Rd\s+\S+\s+\S+\s+)\{[^}]+\}", r"\1{rdec*rfac}", text, flags=re.M)
    return text, c0, r0


def load_lane(path: Path, words16: int) -> dict:
    w = spice.read_raw(path)
    need = ["time", "v(vdd)", "v(vss)", "v(ck1g56)", "i(vterm)", "i(vref)"] + \
        [f"i(v.xlane.v{b})" for b in BLOCKS]
    miss = [k for k in need if k not in w]
    if miss:
        raise spice.SimError(f"{path}: no vectors {miss}")
    t = w["time"]
    if np.any(np.diff(t) < 0):
        raise spice.SimError(f"{path}: time base runs backwards")
    keep = np.concatenate([[True], np.diff(t) > 0])        # a repeated time point is dropped
    w = {k: v[keep] for k, v in w.items()}
    t = w["time"]
    vdd = float(np.median(w["v(vdd)"] - w["v(vss)"]))
    rise, _ = measure.crossings(t, w["v(ck1g56)"] - w["v(vss)"], vdd / 2)
    rise = rise[rise > DPRST_END]
    if len(rise) < 2:
        raise spice.SimError(f"{path}: no ck1g56 edges after dp_rst")
    first = rise[0] + LAUNCH
    w0, w1 = first + 1.0e-9, first + words16 * WORD16
    if w1 > t[-1]:
        raise spice.SimError(f"{path}: the waveform ends at {t[-1]:.4g} s, before the data's end "
                             f"({w1:.4g} s)")
    iload = sum(w[f"i(v.xlane.v{b})"] for b in BLOCKS)          # vdd -> blocks -> vss
    iext = -(w["i(vterm)"] + w["i(vref)"])                        # into die vss from outside
    return {"t": t, "iload": iload, "iext": iext, "w0": w0, "w1": w1, "tstop": float(t[-1]),
            "droop_lane": measure.droop(t, w["v(vdd)"] - w["v(vss)"], w0, w1)}


def pwl(name: str, a: str, b: str, t: np.ndarray, i: np.ndarray) -> str:
    pts = " ".join(f"{x:.6e} {y:.6e}" for x, y in zip(t, i))
    body = "\n+ ".join(" ".join(pts.split()[k:k + 12]) for k in range(0, 2 * len(t), 12))
    return f"{name} {a} {b} pwl(\n+ {body})\n"


def package(k: str, ac: bool = False) -> str:
    """Copy k of the supply: vdd through 0.3 nH + 0.1 ohm per rail to the die nodes d{k} and s{k}
    (the caller puts its decap copy between them)."""
    return (f"Vs{k} vb{k} 0 {{vdd}}{' ac 0' if ac else ''}\nLpv{k} vb{k} vp{k} {LPKG}\n"
            f"Rpv{k} vp{k} d{k} {RPKG}\nLps{k} 0 sp{k} {LPKG}\nRps{k} sp{k} s{k} {RPKG}\n")


def replay(corner: str, lane: dict, cell: str, cs, rs, wd: Path, name: str = "replay") -> np.ndarray:
    """Droop (mV) for every (C, R), one deck: each value a separate copy of package + decap.

    The lane's block currents are drawn from die vdd into die vss, and the current that enters die
    vss from outside (the far-end termination through the pads, and iref) is added into vss. The
    droop is measured in the lane bench's own window."""
    hdr = spice.header(corner)
    # the lane's currents on a 1 ps grid (the lane's own steps are at most 2 ps; its first steps are
    # far finer, and PWL corners that close stop ngspice's time step)
    t = np.arange(0.0, lane["tstop"] + 0.5e-12, 1e-12)
    t[-1] = min(t[-1], lane["tstop"])
    il = np.interp(t, lane["t"], lane["iload"])
    ie = np.interp(t, lane["t"], lane["iext"])
    deck = [f"* decap replay, {corner}\n{hdr}\n{cell}\n"]
    # the load is drawn from die vdd into die vss; the outside current enters die vss: each source
    # drives a 0 V sense, and unit-gain current-controlled copies of it load every (C, R) copy
    deck.append(pwl("Iload", "0", "il", t, il) + pwl("Iext", "0", "ie", t, ie))
    deck.append("Vila il 0 0\nVile ie 0 0\n")
    vecs = []
    for i, c in enumerate(cs):
        for j, r in enumerate(rs):
            k = f"{i}_{j}"
            deck.append(
                package(k) +
                f"Xdec{k} d{k} s{k} decap cdec={c:.6e} rdec={r:.6g}\n"
                f"Fl{k} d{k} s{k} Vila 1\nFe{k} 0 s{k} Vile 1\n")
            vecs.append(k)
    tstop = lane["tstop"]
    save = " ".join(f"v(d{k}) v(s{k})" for k in vecs)
    # gear: the cell's wire capacitance behind Rd is a sub-fs pole, on which the trapezoidal rule rings
    # and stops the step ('timestep too small'); gear damps it and leaves the 0.2-2 GHz modes alone
    # at a 1 ps step. minbreak: a PWL corner every ps.
    deck.append(f".option method=gear minbreak=1e-14\n.tran 1p {tstop:.6e} 0 1p\n"
                f".control\nsave {save}\nrun\nwrite {name}.raw {save}\n.endc\n.end\n")
    text = "".join(deck)
    # cdec and rdec as subcircuit parameters of the cell
    text = text.replace(".subckt decap vdd vss", ".subckt decap vdd vss params: cdec=1n rdec=0.3", 1)
    spice.run(text, wd, name)
    d = spice.read_raw(wd / f"{name}.raw")
    tt = d["time"]
    spice.require_end(tt, tstop, "decap replay")
    keep = np.concatenate([[True], np.diff(tt) > 0])       # a repeated time point is dropped
    out = np.zeros((len(cs), len(rs)))
    for n, k in enumerate(vecs):
        if f"v(d{k})" not in d or f"v(s{k})" not in d:
            raise spice.SimError(f"{wd}/{name}.raw: no v(d{k}) or v(s{k})")
        out.flat[n] = measure.droop(tt[keep], (d[f"v(d{k})"] - d[f"v(s{k})"])[keep],
                                    lane["w0"], lane["w1"], tstop=tstop)
    return out


def step(corner: str, lane: dict, cell: str, cs, rs, wd: Path) -> tuple[np.ndarray, float]:
    """Droop (mV pk-pk) for a load step as large as the lane's own pk-pk load current in the window
    (20 ps edge, 1 ns in, 15 ns after): how far each (C, R) rings, whatever the pattern."""
    win = (lane["t"] >= lane["w0"]) & (lane["t"] <= lane["w1"])
    di = float(np.ptp(lane["iload"][win]))
    t = np.array([0.0, 1e-9, 1.02e-9, 16e-9])
    fake = {"t": t, "iload": np.array([0.0, 0.0, di, di]), "iext": np.zeros(4),
            "w0": 0.9e-9, "w1": 16e-9, "tstop": 16e-9}
    return replay(corner, fake, cell, cs, rs, wd, name="step"), di


def ac(corner: str, cell: str, cs, rs, wd: Path):
    """|Z(f)| of the supply seen by the lane (vdd to vss) for every (C, R)."""
    hdr = spice.header(corner)
    deck = [f"* decap supply impedance, {corner}\n{hdr}\n{cell}\n"]
    vecs = []
    for i, c in enumerate(cs):
        for j, r in enumerate(rs):
            k = f"{i}_{j}"
            deck.append(
                package(k, ac=True) +
                f"Xdec{k} d{k} s{k} decap cdec={c:.6e} rdec={r:.6g}\nIac{k} d{k} s{k} dc 0 ac 1\n")
            vecs.append(k)
    lets = "".join(f"let z{k} = mag(v(d{k})-v(s{k}))\n" for k in vecs)
    deck.append(f".ac dec 400 10meg 10g\n.control\nrun\n{lets}wrdata zac.txt "
                + " ".join(f"z{k}" for k in vecs) + "\n.endc\n.end\n")
    text = "".join(deck).replace(".subckt decap vdd vss",
                                 ".subckt decap vdd vss params: cdec=1n rdec=0.3", 1)
    spice.run(text, wd, "zac")
    d = np.loadtxt(wd / "zac.txt")
    if d.ndim != 2 or d.shape[1] != 2 * len(vecs) or d.shape[0] < 1000:
        raise spice.SimError(f"{wd}/zac.txt: {d.shape}, expected {2 * len(vecs)} columns")
    f = d[:, 0]
    if abs(f[0] - 10e6) > 1 or abs(f[-1] - 10e9) > 1e3:
        raise spice.SimError(f"{wd}/zac.txt: frequency {f[0]:.4g} to {f[-1]:.4g}")
    z = np.stack([d[:, 2 * n + 1] for n in range(len(vecs))]).reshape(len(cs), len(rs), -1)
    return f, z


def zat(f, z, fx):
    return float(np.interp(np.log(fx), np.log(f), z))


def resonance(f, z, fmax=3e9):
    """The frequency and |Z| of the highest local peak of |Z| below fmax, or (None, None)."""
    m = f <= fmax
    fz, zz = f[m], z[m]
    pk = np.flatnonzero((zz[1:-1] > zz[:-2]) & (zz[1:-1] >= zz[2:])) + 1
    if len(pk) == 0:
        return None, None
    k = pk[np.argmax(zz[pk])]
    return float(fz[k]), float(zz[k])


def line_amplitude(t, i, w0, w1, f):
    """Amplitude (A) of i on line f: a DFT over the whole periods of f that end at w1 and start
    after the first word's launch (w0 - 1 ns)."""
    n = int(np.floor((w1 - w0 + 1e-9) * f + 1e-9))
    if n < 1:
        raise spice.SimError(f"data window is shorter than a period of {f:.4g} Hz")
    tt = np.linspace(w1 - n / f, w1, 64 * n + 1)
    ii = np.interp(tt, t, i)
    ph = np.exp(-2j * np.pi * f * tt)
    return float(2 * abs(np.trapezoid(ii * ph, tt)) / (n / f))


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--raw", nargs=2, action="append", metavar=("CORNER", "FILE"), required=True,
                    help="a lane waveform and the corner it ran at (repeat per corner)")
    ap.add_argument("--words", type=int, default=10, help="16-bit words the lane sent (10 = 160 bits)")
    ap.add_argument("--lane-decap", default=None,
                    help="C,R of the decap the lane ran with (default: the cell's own values)")
    ap.add_argument("--c", default="30p,50p,75p,100p,150p,200p,300p,500p,1n")
    ap.add_argument("--r", default="0.3,1,2,3")
    ap.add_argument("--plot", default=None, help="write droop and |Z| plots to this PNG")
    a = ap.parse_args()
    cell, c0, r0 = cell_template()
    cl, rl = (c0, r0) if a.lane_decap is None else tuple(eng(x) for x in a.lane_decap.split(","))
    cs = sorted(set([eng(x) for x in a.c.split(",")] + [c0]))
    rs = sorted(set([float(x) for x in a.r.split(",")] + [r0]))
    fails = 0
    zs = {}
    droops = {}
    print(f"decap cell: Cd = {c0 * 1e12:g} pF, Rd = {r0:g} ohm; lane ran with C = {cl * 1e12:g} pF, "
          f"R = {rl:g} ohm")
    for corner, path in a.raw:
        wd = spice.workdir(f"decap_{corner}")
        lane = load_lane(Path(path), a.words)
        p = spice.corner_params(corner)
        print(f"\n== {corner} (cfac {p['cfac']}, rfac {p['rfac']}), window {lane['w0'] * 1e9:.3f} to "
              f"{lane['w1'] * 1e9:.3f} ns, {path}")
        win = (lane["t"] >= lane["w0"]) & (lane["t"] <= lane["w1"])
        il = lane["iload"][win]
        print(f"load current: mean {il.mean() * 1e3:.2f} mA, pk-pk {np.ptp(il) * 1e3:.2f} mA; "
              f"into vss from outside: mean {lane['iext'][win].mean() * 1e3:.2f} mA")
        amp = {k: line_amplitude(lane["t"], lane["iload"], lane["w0"], lane["w1"], f)
               for k, f in LINES.items()}
        print("load current on the lines: " + ", ".join(
            f"{k} {LINES[k] / 1e6:.0f} MHz {amp[k] * 1e6:.1f} uA" for k in LINES))
        # the check: the replay at the lane's own decap against the lane
        chk = replay(corner, lane, cell, [cl], [rl], wd)[0, 0]
        err = abs(chk - lane["droop_lane"]) / lane["droop_lane"]
        ok = err <= 0.25
        fails += not ok
        print(f"check at {cl * 1e12:g} pF, {rl:g} ohm: lane {lane['droop_lane']:.3f} mV, replay "
              f"{chk:.3f} mV ({err * 100:.1f} % apart) {'ok' if ok else 'FAIL (more than 25 %)'}")
        dr = replay(corner, lane, cell, cs, rs, wd)
        st, di = step(corner, lane, cell, cs, rs, wd)
        f, z = ac(corner, cell, cs, rs, wd)
        droops[corner], zs[corner] = dr, (f, z)
        print("resonance: the peak of |Z| below 3 GHz ('none' where |Z| rises to Rd without a peak); "
              f"|Z| in ohm; step: droop pk-pk for a {di * 1e3:.2f} mA load step (the load's pk-pk)")
        print(f"{'C pF':>6} {'area um2':>9} {'R ohm':>6} {'droop mV':>9} {'SIJ ps':>7} {'res MHz':>8} "
              f"{'|Z|res':>7} " + " ".join(f"{'|Z|' + k:>11}" for k in LINES) + f" {'|Z|12.5G':>9}"
              f" {'step mV':>8}")
        for i, c in enumerate(cs):
            for j, r in enumerate(rs):
                fr, zr = resonance(f, z[i, j])
                zl = [zat(f, z[i, j], LINES[k]) for k in LINES]
                mark = " <- cell" if (c == c0 and r == r0) else ""
                print(f"{c * 1e12:6.0f} {c * 1e15 / FF_PER_UM2:9.0f} {r:6.2f} {dr[i, j]:9.3f} "
                      f"{dr[i, j] * PS_PER_MV:7.3f} "
                      + (f"{fr / 1e6:8.0f} {zr:7.3f} " if fr else f"{'none':>8} {'':>7} ")
                      + " ".join(f"{x:11.3f}" for x in zl)
                      + f" {zat(f, z[i, j], 12.5e9):9.3f} {st[i, j]:8.3f}{mark}")
        i0, j0 = cs.index(c0), rs.index(r0)
        spice.figure(f"droop_replay_{corner}_mv", dr[i0, j0], "{:.3f}")
        spice.figure(f"sij_{corner}_ps", dr[i0, j0] * PS_PER_MV, "{:.3f}")
        spice.figure(f"droop_step_{corner}_mv", st[i0, j0], "{:.3f}")
        if dr[i0, j0] > DROOP_ROW_MV or dr[i0, j0] * PS_PER_MV > SIJ_BUDGET_PS:
            fails += 1
            print(f"FAIL: the cell's droop {dr[i0, j0]:.2f} mV at {corner} is over the "
                  f"{DROOP_ROW_MV:g} mV row, or its {dr[i0, j0] * PS_PER_MV:.2f} ps over the "
                  f"{SIJ_BUDGET_PS:g} ps budget")
        fr, zr = resonance(f, z[i0, j0])
        if fr:
            spice.figure(f"z_res_{corner}_mhz", fr / 1e6, "{:.0f}")
            spice.figure(f"z_res_{corner}_ohm", zr, "{:.3f}")
        else:
            print(f"z_res_{corner}: none below 3 GHz (|Z| rises to Rd without a peak)")
    spice.figure("decap_pf", c0 * 1e12, "{:g}")
    spice.figure("decap_area_um2", c0 * 1e15 / FF_PER_UM2, "{:.0f}")
    if a.plot:
        plot(a.plot, cs, rs, droops, zs, c0, r0)
    if fails:
        print(f"decap: FAIL: {fails} check(s) failed (above)", file=sys.stderr)
        return 1
    return 0


def plot(path, cs, rs, droops, zs, c0, r0):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import matplotlib.ticker  # noqa: F401
    fig, (a1, a2) = plt.subplots(1, 2, figsize=(10, 3.8), dpi=90)
    styles = ["-", "--", ":", "-."]
    for n, (corner, dr) in enumerate(droops.items()):
        for j, r in enumerate(rs):
            a1.loglog(np.array(cs) * 1e12, dr[:, j], marker="o", ms=2.5, color=f"C{j}",
                      ls=styles[n % 4], lw=1, label=f"{corner}, Rd {r:g} ohm")
        a1.plot([c0 * 1e12], [dr[cs.index(c0), rs.index(r0)]], "k*", ms=8)
    a1.yaxis.set_major_formatter(matplotlib.ticker.ScalarFormatter())
    a1.set_xlabel("decap (pF)")
    a1.set_ylabel("droop pk-pk (mV)")
    a1.set_title(f"PRBS7 lane load replayed (* the cell: {c0 * 1e12:g} pF, {r0:g} ohm)", fontsize=9)
    a1.grid(alpha=0.3, which="both")
    a1.legend(fontsize=5.5, ncol=2)
    corner = next(iter(zs))
    f, z = zs[corner]
    j0 = rs.index(r0)
    for i, c in enumerate(cs):
        a2.loglog(f / 1e6, z[i, j0], lw=1.2 if c == c0 else 0.6, label=f"{c * 1e12:g} pF")
    for k, fl in LINES.items():
        a2.axvline(fl / 1e6, color="k", lw=0.5, ls=":")
    a2.set_xlabel("frequency (MHz)")
    a2.set_ylabel("|Z| vdd-vss (ohm)")
    a2.set_title(f"supply impedance, {corner}, Rd {r0:g} ohm; lines 197/781/1563 MHz", fontsize=9)
    a2.grid(alpha=0.3, which="both")
    a2.legend(fontsize=6)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimError, measure.MeasureError) as e:
        print(f"decap: FAILED: {e}", file=sys.stderr)
        sys.exit(1)
