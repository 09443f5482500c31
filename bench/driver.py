#!/usr/bin/env python3
"""driver: the pad's return loss and capacitance, at the select levels the clock front gives tx_out.

Prints return_loss_db (worst from 0.1 to 6.25 GHz, dB), return_loss_ghz, pad_cap_ff (Im(Y) / omega
per side at 6.25 GHz), each T-coil's inductance and the two coils' area (tcoil_nh, tcoil_area_um2)
and the select levels (ck12_high_v, ck12_low_v, ck12_swing_mv, ck12_{e,o}_{p,n}_v).

    python3 bench/driver.py [--corner tt|ss|ff] [--wire W [--wire-out W]]
"""
from __future__ import annotations

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402
import stimuli  # noqa: E402
import measure  # noqa: E402

STREAM_SWING = 0.35              # ideal CML streams: high = vdd, low = vdd - 0.35 V
IREF = 100e-6                    # into the bias cell
R_LOAD, C_LOAD = 50.0, 150e-15   # ideal far-end load per side
R_REF, C_REF = 57.5, 300e-15     # reference port per side: R7's known answer, 10.2 dB
MAIN = 45
STREAMS = ("main_e", "main_o", "pre_e", "pre_o", "post_e", "post_o")
PORTS = ("main_e_p main_e_n main_o_p main_o_n pre_e_p pre_e_n pre_o_p pre_o_n post_e_p post_e_n "
         "post_o_p post_o_n ck12p ck12n main0 main1 main2 main3 main4 main5 pre0 pre1 pre2 pre3 "
         "post0 post1 post2 post3 post4 nb_pd nb_dac txp txn vdd vss")
AC_POINTS = 124                  # 0.1 .. 6.25 GHz in 50 MHz steps
F_LO, F_HI = 0.1e9, 6.25e9
# the select clock's transient
FRONT_CELLS = ("bias", "dcc", "dcc_dac", "ck_buf", "dcc_cmp")
DCC_CODE = 0
CK_DUTY = stimuli.CKIN_DUTY      # the specification's 45 % input
C_RETIMER = 21e-15               # per side on ckr: the retimer's nine latch clocks (dcc bench)
T12 = stimuli.PER12
NSKIP, NMEAS = 3, 5              # periods to settle, periods measured
TSTEP = 1e-12                    # largest time step of the clock run
PERIOD_TOL = 0.05                # a measured period off 80 ps by more than this fails the run


def param(hdr: str, name: str) -> float:
    m = re.search(rf"^\s*\.param\s+{name}\s*=\s*([-+0-9.eE]+)", hdr, re.MULTILINE | re.IGNORECASE)
    if not m:
        raise spice.SimError(f"corner header has no .param {name}")
    return float(m.group(1))


def level(name: str) -> str:
    return (spice.ROOT / "lane" / f"{name}.sp").read_text() + "\n"


def need_cells(net: str, names) -> None:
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
    return hdr + net + "\n" + level("tx_out") + f"""
Vdd vdd 0 {{vdd}}
Vss vss 0 0
* bias: the project's bias cell from an ideal 100 uA reference
Iref vdd iref {IREF}
Xbias iref nb_ck nb_rt nb_pd nb_dac nb_dcc vdd vss bias
* ideal far-end load
{load_lines()}Xdut {PORTS} tx_out
.option rshunt=1e9
"""


# ---- T-COIL AREA ----


def spiral_l(turns: float, d_out: float, width: float, space: float) -> float:
    """Square spiral inductance by the modified Wheeler formula (Mohan et al., 1999), in H."""
    d_in = d_out - 2 * turns * width - 2 * (turns - 1) * space
    if d_in <= 0:
        return 0.0
    d_avg, rho = (d_out + d_in) / 2, (d_out - d_in) / (d_out + d_in)
    return 2.34 * 4e-7 * np.pi * turns ** 2 * d_avg / (1 + 2.75 * rho)


def tcoil_area(net: str) -> tuple[float, float]:
    """The two T-coils' area in um2 and each coil's end-to-end inductance in H, from the tcoil
    cell's own parameters: each is one centre-tapped spiral of L1 + L2 + 2M."""
    m = re.search(r"^\.subckt\s+tcoil\b(.*)$", net, re.M | re.I)
    if not m:
        raise spice.SimError("tcoil: no .subckt tcoil in the netlist")
    unit = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}
    p = {}
    for k, v, suf in re.findall(r"(\w+)\s*=\s*([0-9.eE+-]+)([a-zA-Z]?)", m.group(1)):
        if suf.lower() not in unit:
            raise spice.SimError(f"tcoil: unit {suf!r} of {k} not read")
        p[k.lower()] = float(v) * unit[suf.lower()]
    need = ("l", "k", "turns", "width", "space")
    if any(k not in p for k in need):
        raise spice.SimError(f"tcoil: parameters {need} not all given")
    l_total = 2 * p["l"] * (1 + p["k"])
    lo, hi = 10e-6, 1e-3
    if spiral_l(p["turns"], hi, p["width"], p["space"]) < l_total:
        raise spice.SimError("tcoil: no spiral of that geometry reaches its inductance")
    for _ in range(60):
        mid = (lo + hi) / 2
        lo, hi = (mid, hi) if spiral_l(p["turns"], mid, p["width"], p["space"]) < l_total else (lo, mid)
    return 2 * hi * hi * 1e12, l_total


# ---- SELECT LEVELS ----


def front_deck(hdr: str, net: str, vdd: float) -> str:
    tstop = (NSKIP + NMEAS) * T12
    return (hdr + net + "\n" + level("clk_front") + level("tx_out")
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


def front_run(hdr: str, net: str, vdd: float, wd: Path) -> dict:
    raw = wd / "out.raw"
    raw.unlink(missing_ok=True)
    spice.run(front_deck(hdr, net, vdd), wd, "ck12")
    r = spice.read_raw(raw)
    tstop = (NSKIP + NMEAS) * T12
    if "v(ck12p)" not in r or "v(ck12n)" not in r:
        raise spice.SimError(f"{raw}: no ck12 waveform")
    spice.require_end(r["time"], tstop, "ck12 run")
    return select_levels(r["time"], r["v(ck12p)"], r["v(ck12n)"], NSKIP * T12, tstop)

# ---- RETURN LOSS ----


def ac_run(base: str, lv: dict, tag: str) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    """Frequencies, the driver's de-embedded differential impedance, and the reference port's.

    ck12 is held at the levels the clock front on transistors gave the select pairs. Behind the
    T-coils the drains no longer add to the pad's capacitance one for one."""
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



def select_figures(lv: dict) -> list:
    """The select levels a bench ran with: the lower high, the higher low, the swing between."""
    hi = min(lv["e_p"], lv["o_n"])
    lo = max(lv["o_p"], lv["e_n"])
    figs = [("ck12_high_v", hi, "{:.4f}"), ("ck12_low_v", lo, "{:.4f}"),
            ("ck12_swing_mv", (hi - lo) * 1e3, "{:.1f}")]
    return figs + [(f"ck12_{k}_v", v, "{:.4f}") for k, v in lv.items()]


def print_figures(figs: list, bench: str) -> bool:
    """Every figure, or none where one is not a number."""
    bad = [k for k, v, _ in figs if not np.isfinite(v)]
    if bad:
        print(f"{bench}: FAIL: not a number: {', '.join(bad)}", file=sys.stderr)
        return False
    for k, v, fm in figs:
        spice.figure(k, v, fm)
    return True


def parser(description: str) -> argparse.ArgumentParser:
    ap = argparse.ArgumentParser(description=description)
    ap.add_argument("--corner", choices=("tt", "ss", "ff"))
    ap.add_argument("--wire", type=float, help="wire load factor (also wire_out unless given)")
    ap.add_argument("--wire-out", type=float)
    return ap


def start(bench: str, a: argparse.Namespace) -> dict | None:
    """The corner, its header, cells and vdd, and the clock front's select levels there: where the
    driver and emphasis benches begin. None where --corner contradicts signoff's corner."""
    corner = a.corner or spice.corner_name()
    over = spice.load_overrides(a.wire, a.wire_out)
    if a.corner and os.environ.get("SIGNOFF_HEADER") and a.corner != spice.corner_name():
        print(f"{bench}: --corner {a.corner} contradicts SIGNOFF_CORNER", file=sys.stderr)
        return None
    p = spice.corner_params(corner, **over)
    tag = f"{corner}_w{float(p['wire']):g}_{float(p['wire_out']):g}"
    hdr = spice.header(corner, **over)
    net = spice.cells()
    vdd = param(hdr, "vdd")
    need_cells(net, FRONT_CELLS)
    lv = front_run(hdr, net, vdd, spice.workdir(f"{bench}/{tag}/ck12"))
    return {"corner": corner, "p": p, "tag": tag, "hdr": hdr, "net": net, "vdd": vdd, "lv": lv}


def main() -> int:
    a = parser("driver bench (select clock and pad)").parse_args()
    try:
        run = start("driver", a)
        if run is None:
            return 2
        f, z_dut, z_ref = ac_run(base_deck(run["hdr"], run["net"]), run["lv"], run["tag"])
        check_reference(f, z_ref)
        rl, f_rl = measure.worst_return_loss(f, z_dut, 100.0, F_LO, F_HI)
        cpad = 2 * measure.pad_cap(f, z_dut, F_HI)
        area, l_coil = tcoil_area(run["net"])
    except (spice.SimError, measure.MeasureError) as e:
        print(f"driver: FAIL: {e}", file=sys.stderr)
        return 1
    figs = select_figures(run["lv"]) + [
        ("return_loss_db", rl, "{:.4g}"),
        ("return_loss_ghz", f_rl / 1e9, "{:.4g}"),
        ("pad_cap_ff", cpad * 1e15, "{:.4g}"),
        ("tcoil_nh", l_coil * 1e9, "{:.4g}"),
        ("tcoil_area_um2", area, "{:.0f}"),
    ]
    return 0 if print_figures(figs, "driver") else 1


if __name__ == "__main__":
    sys.exit(main())
